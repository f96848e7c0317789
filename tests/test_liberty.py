from pathlib import Path

import pytest

from agcell7 import characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
LEF = str(ROOT / "lef" / "{cell}.lef")
CORNER = spice.Corner("tt_025C_1v80", "tt", 1.8, 25)
SIZE = len(characterise.SLEWS_NS)


def grid(scale):
    return [[scale * (1 + i) * (1 + 0.5 * j) for j in range(SIZE)] for i in range(SIZE)]


def made_up():
    tables = {"cell_rise": grid(0.03), "rise_transition": grid(0.02), "cell_fall": grid(0.02),
              "fall_transition": grid(0.015), "rise_power": grid(0.004), "fall_power": grid(0.001)}
    return {
        "cell": "agcell7__and2_1", "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp, "drive": 1,
        "slews_ns": list(characterise.SLEWS_NS), "loads_pf": list(characterise.LOADS_PF),
        "inputs": ["A", "B"], "outputs": {"X": "A&B"},
        "capacitance_pf": {"A": {"rise": 0.0016, "fall": 0.0014}, "B": {"rise": 0.0017, "fall": 0.0015}},
        "leakage_nw": {"!A&!B": 0.1, "!A&B": 0.2, "A&!B": 0.3, "A&B": 0.4},
        "timing": [{"related_pin": pin, "pin": "X", "timing_sense": "positive_unate",
                    "states": {"rise": "-", "fall": "-"}, "tables": tables} for pin in ("A", "B")],
        "input_power": {"A": {"!B": {"rise_power": [-0.002] * SIZE, "fall_power": [0.0025] * SIZE}}},
    }


def written(tmp_path, result):
    return liberty.read(liberty.write_library(CORNER, [result], tmp_path / "made_up.lib", "tests", LEF))


def test_tables_read_back(tmp_path):
    lib = written(tmp_path, made_up())
    tables = liberty.timing_tables(lib, "agcell7__and2_1", "B", "X")
    assert tables["cell_rise"].lookup(0.01, 0.0005) == pytest.approx(0.03)
    assert tables["cell_fall"].lookup(1.5, 0.097) == pytest.approx(0.02 * 7 * 4)
    assert liberty.pin_capacitance(lib, "agcell7__and2_1", "A") == pytest.approx(0.0015)
    assert liberty.pin_capacitance(lib, "agcell7__and2_1", "B", "fall") == pytest.approx(0.0015)


def test_area_and_leakage(tmp_path):
    cell = written(tmp_path, made_up()).one("cell", "agcell7__and2_1")
    assert float(cell.attributes["area"]) == pytest.approx(5.474)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.25)
    assert {g.attributes["when"] for g in cell.all("leakage_power")} == {"!A&!B", "!A&B", "A&!B", "A&B"}


def tie():
    return {
        "cell": "agcell7__tie_1", "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp, "drive": 1,
        "slews_ns": list(characterise.SLEWS_NS), "loads_pf": list(characterise.LOADS_PF),
        "inputs": [], "outputs": {"HI": "1", "LO": "0"}, "capacitance_pf": {},
        "leakage_nw": {"": 3.24e-6}, "timing": [], "input_power": {},
    }


def test_tie_cell_has_constant_outputs_and_no_arcs(tmp_path):
    cell = written(tmp_path, tie()).one("cell", "agcell7__tie_1")
    assert cell.one("pin", "HI").attributes["function"] == "1"
    assert cell.one("pin", "LO").attributes["function"] == "0"
    assert all(not pin.all("timing") for pin in cell.all("pin"))
    assert float(cell.attributes["area"]) == pytest.approx(3.2844)


def test_tie_cell_leakage_has_no_condition(tmp_path):
    cell = written(tmp_path, tie()).one("cell", "agcell7__tie_1")
    (group,) = cell.all("leakage_power")
    assert "when" not in group.attributes
    assert float(group.attributes["value"]) == pytest.approx(3.24e-6)


def test_quiet_input_energy_has_its_state(tmp_path):
    cell = written(tmp_path, made_up()).one("cell", "agcell7__and2_1")
    (group,) = cell.one("pin", "A").all("internal_power")
    assert group.attributes["when"] == "!B"
    values = liberty.numbers(group.one("rise_power").attributes["values"][0][0], "rise_power")
    assert values == [-0.002] * SIZE
    assert cell.one("pin", "B").all("internal_power") == []


def test_energy_of_both_senses_takes_the_larger(tmp_path):
    result = made_up()
    result["outputs"] = {"X": "A^B"}
    negative = {key: [[v * 2 for v in row] for row in table] for key, table in result["timing"][0]["tables"].items()}
    result["timing"].insert(1, {"related_pin": "A", "pin": "X", "timing_sense": "negative_unate",
                                "states": {"rise": "B", "fall": "B"}, "tables": negative})
    pin = written(tmp_path, result).one("cell", "agcell7__and2_1").one("pin", "X")
    groups = [g for g in pin.all("internal_power") if g.attributes["related_pin"] == "A"]
    assert len(groups) == 1
    table = liberty.table(groups[0].one("rise_power"), "rise_power")
    assert table.values[0][0] == pytest.approx(0.008)
    senses = [g.attributes["timing_sense"] for g in pin.all("timing") if g.attributes["related_pin"] == "A"]
    assert senses == ["positive_unate", "negative_unate"]
    with pytest.raises(liberty.LibertyError, match="2 timing groups"):
        liberty.timing_tables(written(tmp_path, result), "agcell7__and2_1", "A", "X")


@pytest.mark.parametrize("change, complaint", [
    (lambda r: r.pop("input_power"), "no input_power"),
    (lambda r: r["timing"][0]["tables"]["cell_rise"].pop(), "table cell_rise of A to X is not"),
    (lambda r: r["leakage_nw"].update({"A&B": 0.0}), "leakage A&B is 0.0"),
    (lambda r: r["capacitance_pf"]["B"].update({"fall": 0}), "capacitance of B"),
    (lambda r: r.update({"vdd": 1.6}), "characterised at tt_025C_1v80, 1.6 V"),
])
def test_broken_result_is_refused(tmp_path, change, complaint):
    result = made_up()
    change(result)
    with pytest.raises(liberty.LibertyError, match=complaint):
        written(tmp_path, result)


def test_garbled_liberty_names_its_line(tmp_path):
    path = liberty.write_library(CORNER, [made_up()], tmp_path / "made_up.lib", "tests", LEF)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace(";", "} }")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(liberty.LibertyError, match="line"):
        liberty.read(path)


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "none.lib")


# TRUNCATED TEXT

@pytest.mark.parametrize("text, complaint", [
    ("library (agcell7_tt_025C_1v80) {\n  area :\n", r"expected 'value', found 'the end'"),
    ("library (agcell7_tt_025C_1v80) {\n  area\n", r"expected '\(', found 'the end'"),
    ("library (agcell7_tt_025C_1v80) {\n  area : 5.474\n", r"expected '}', found 'the end'"),
    ("library (agcell7_tt_025C_1v80\n", r"expected '\)', found 'the end'"),
    ('library (agcell7_tt_025C_1v80) {\n  capacitive_load_unit (1, "pf")\n', r"expected '}', found 'the end'"),
], ids=["inside expect", "after a name", "after a value", "inside arguments", "after arguments"])
def test_truncated_liberty_is_refused(text, complaint):
    with pytest.raises(liberty.LibertyError, match=r"^truncated\.lib line end: " + complaint + "$"):
        liberty.parse(text, "truncated.lib")
