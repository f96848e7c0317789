import re
from pathlib import Path

import pytest

from agcell7 import characterise, liberty, spice
from benches import whole_path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = ROOT / "signoff" / "agcell7.toml"
CORNER = spice.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
HELD_AND = ("m4 X nand VPWR VPB pch w=0.84u l=0.15u\nm5 X nand VGND VNB nch w=0.42u l=0.15u\n",
            "r0 X VGND 1\n")


# MADE-UP LIBERTY

def linear(base, per_slew, per_load, loads):
    return [[base + per_slew * s + per_load * c for c in loads] for s in characterise.SLEWS_NS]


def made_up_result(cell, drive, inputs, output, function, sense, capacitance, rise, fall):
    """rise and fall: (delay, transition) coefficients (base ns, per ns of slew, per pF of load)."""
    loads = [load * drive for load in characterise.LOADS_PF]
    tables = {"cell_rise": linear(*rise[0], loads), "rise_transition": linear(*rise[1], loads),
              "cell_fall": linear(*fall[0], loads), "fall_transition": linear(*fall[1], loads),
              "rise_power": linear(0.001, 0, 0, loads), "fall_power": linear(0.001, 0, 0, loads)}
    return {
        "cell": cell, "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp, "drive": drive,
        "slews_ns": list(characterise.SLEWS_NS), "loads_pf": loads, "inputs": inputs,
        "outputs": {output: function}, "capacitance_pf": capacitance, "leakage_nw": {"-": 0.1}, "input_power": {},
        "timing": [{"related_pin": pin, "pin": output, "timing_sense": sense, "tables": tables}
                   for pin in inputs],
    }


def made_up_library(path):
    results = [
        made_up_result("agcell7__inv_1", 1, ["A"], "Y", "!A", "negative_unate",
                       {"A": {"rise": 0.002, "fall": 0.0025}},
                       ((0.010, 0.5, 4.0), (0.020, 0.2, 8.0)), ((0.008, 0.3, 3.0), (0.015, 0.1, 6.0))),
        made_up_result("agcell7__and2_1", 1, ["A", "B"], "X", "A&B", "positive_unate",
                       {"A": {"rise": 0.0015, "fall": 0.0018}, "B": {"rise": 0.0016, "fall": 0.0017}},
                       ((0.040, 0.4, 5.0), (0.025, 0.05, 7.0)), ((0.050, 0.6, 4.0), (0.022, 0.04, 5.0))),
        made_up_result("agcell7__buf_2", 2, ["A"], "X", "A", "positive_unate",
                       {"A": {"rise": 0.003, "fall": 0.0035}},
                       ((0.060, 0.2, 2.0), (0.030, 0.02, 3.0)), ((0.070, 0.25, 1.5), (0.028, 0.03, 2.5))),
    ]
    return liberty.write_library(CORNER, results, path, "tests", lef=str(ROOT / "lef" / "{cell}.lef"))


@pytest.fixture
def made_up(tmp_path):
    return made_up_library(tmp_path / "lib" / f"agcell7_{CORNER.name}.lib")


# LIBERTY SUM

def test_source_slews_are_the_second_and_sixth_index_entries(made_up):
    lib = liberty.read(made_up)
    assert [(case.name, case.slew) for case in whole_path.cases(lib, whole_path.PATH)] == [
        ("rise_slew2", 0.023), ("fall_slew2", 0.023), ("rise_slew6", 0.65), ("fall_slew6", 0.65)]


def test_sum_for_a_rising_input_at_the_second_slew(made_up):
    steps = whole_path.liberty_steps(liberty.read(made_up), whole_path.PATH, whole_path.LOAD, 0.023, True)

    # inv_1 falls into and2_1 A fall, 1.8 fF
    # delay 0.008 + 0.3 * 0.023 + 3 * 0.0018 = 0.0203, slew 0.015 + 0.1 * 0.023 + 6 * 0.0018 = 0.0281
    # and2_1 falls into buf_2 A fall, 3.5 fF
    # delay 0.05 + 0.6 * 0.0281 + 4 * 0.0035 = 0.08086, slew 0.022 + 0.04 * 0.0281 + 5 * 0.0035 = 0.040624
    # buf_2 falls into four inv_1 A fall, 10 fF
    # delay 0.07 + 0.25 * 0.040624 + 1.5 * 0.01 = 0.095156
    assert [step.output_rises for step in steps] == [False, False, False]
    assert [step.load for step in steps] == pytest.approx([0.0018, 0.0035, 0.01], abs=1e-9)
    assert [step.delay for step in steps] == pytest.approx([0.0203, 0.08086, 0.095156], abs=1e-9)
    assert [step.output_slew for step in steps[:2]] == pytest.approx([0.0281, 0.040624], abs=1e-9)
    assert sum(step.delay for step in steps) == pytest.approx(0.196316, abs=1e-9)


def test_sum_for_a_falling_input_at_the_sixth_slew(made_up):
    steps = whole_path.liberty_steps(liberty.read(made_up), whole_path.PATH, whole_path.LOAD, 0.65, False)

    # inv_1 rises into and2_1 A rise, 1.5 fF
    # delay 0.01 + 0.5 * 0.65 + 4 * 0.0015 = 0.341, slew 0.02 + 0.2 * 0.65 + 8 * 0.0015 = 0.162
    # and2_1 rises into buf_2 A rise, 3 fF
    # delay 0.04 + 0.4 * 0.162 + 5 * 0.003 = 0.1198, slew 0.025 + 0.05 * 0.162 + 7 * 0.003 = 0.0541
    # buf_2 rises into four inv_1 A rise, 8 fF
    # delay 0.06 + 0.2 * 0.0541 + 2 * 0.008 = 0.08682
    assert [step.output_rises for step in steps] == [True, True, True]
    assert [step.load for step in steps] == pytest.approx([0.0015, 0.003, 0.008], abs=1e-9)
    assert [step.delay for step in steps] == pytest.approx([0.341, 0.1198, 0.08682], abs=1e-9)
    assert [step.output_slew for step in steps[:2]] == pytest.approx([0.162, 0.0541], abs=1e-9)
    assert sum(step.delay for step in steps) == pytest.approx(0.54762, abs=1e-9)


def test_timing_sense_of_a_single_arc():
    lib = liberty.read(CASES / "whole_path_timing_groups.lib")
    assert whole_path.timing_sense(lib, whole_path.Stage("agcell7__ha_1", "A", "COUT")) == "positive_unate"


@pytest.mark.parametrize("related, count", [("A", 2), ("B", 0)])
def test_timing_sense_needs_exactly_one_timing_group(related, count):
    lib = liberty.read(CASES / "whole_path_timing_groups.lib")
    with pytest.raises(liberty.LibertyError, match=f"agcell7__ha_1 {related} to SUM: {count} timing groups"):
        whole_path.timing_sense(lib, whole_path.Stage("agcell7__ha_1", related, "SUM"))


def test_point_outside_the_tables_names_the_stage(made_up):
    with pytest.raises(whole_path.BenchError, match=r"stage 1, agcell7__inv_1 A to Y: 2 is outside index_1"):
        whole_path.liberty_steps(liberty.read(made_up), whole_path.PATH, whole_path.LOAD, 2.0, True)


# WINDOW

def test_window_from_the_fastest_edge_and_the_summed_delays():
    waveform = characterise.Waveform(((0, 0), (10, 0.2), (30, 0.8), (40, 1)))
    case = whole_path.Case(True, 2, 0.1)
    steps = [whole_path.Step(whole_path.PATH[0], True, 0.1, 0.0018, 0.03, 0.04, False),
             whole_path.Step(whole_path.PATH[1], False, 0.04, 0.0035, 0.07, 0.2, False)]
    time_step, stop = whole_path.window(case, steps, waveform)

    # Each edge lasts two slews, 0.2, 0.08 and 0.4 ns, and the fastest sets the step.
    # The stop is 0.1 + 0.2 + 3 x (0.03 + 0.07 + 0.4) + 0.3 = 2.1 ns.
    assert time_step * characterise.STEPS_PER_EDGE == pytest.approx(0.08)
    assert stop == pytest.approx(2.1)


# ERROR RATIO

@pytest.mark.parametrize("results", [[(100.0, 103.0), (100.0, 110.0)], [(100.0, 110.0), (100.0, 103.0)]])
def test_worst_ratio_is_the_largest_in_either_order(results):
    assert whole_path.worst_ratio(results) == pytest.approx(2.0)


def test_small_delays_are_judged_against_two_ps():
    assert whole_path.worst_ratio([(20.0, 23.0), (200.0, 205.0)]) == pytest.approx(1.5)


def test_no_case_is_no_ratio():
    with pytest.raises(whole_path.BenchError, match="no case"):
        whole_path.worst_ratio([])


# BENCH

def bench_environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER.name)
    monkeypatch.setenv("SIGNOFF_VDD", f"{CORNER.vdd:g}")
    monkeypatch.setenv("SIGNOFF_TEMP", f"{CORNER.temp:g}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "whole_path_models.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def run_bench(library):
    return whole_path.main(["--liberty", str(library), "--config", str(CONFIG)])


def test_bench_prints_every_case_and_the_ratio(monkeypatch, tmp_path, made_up, capsys):
    bench_environment(monkeypatch, tmp_path, CASES / "whole_path_cells.spice")
    assert run_bench(made_up) == 0
    printed = capsys.readouterr().out.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in printed)
    names = [line.split(" = ")[0] for line in printed]
    assert names == [f"{case}_{kind}_ps" for case in ("rise_slew2", "fall_slew2", "rise_slew6", "fall_slew6")
                     for kind in ("measured", "summed")] + ["error_ratio"]
    values = dict(line.split(" = ") for line in printed)
    assert float(values["rise_slew2_summed_ps"]) == pytest.approx(196.316, abs=1e-3)
    assert float(values["fall_slew6_summed_ps"]) == pytest.approx(547.62, abs=1e-3)
    assert (tmp_path / "run" / "stages.csv").read_text().count("\n") == 13


def test_held_last_stage_input_fails_naming_corner_and_case(monkeypatch, tmp_path, made_up, capsys):
    cells = (CASES / "whole_path_cells.spice").read_text()
    held = cells.replace(*HELD_AND)
    assert held != cells
    netlist = tmp_path / "held.spice"
    netlist.write_text(held)
    bench_environment(monkeypatch, tmp_path, netlist)
    assert run_bench(made_up) == 1
    error = capsys.readouterr().err
    assert "whole_path at tt_025C_1v80: input rise at slew entry 2 (0.023 ns)" in error
    assert "source 50% to agcell7__buf_2 X 50%: the measure finds no crossing" in error


def test_missing_liberty_fails_naming_corner(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, CASES / "whole_path_cells.spice")
    assert run_bench(tmp_path / "agcell7_tt_025C_1v80.lib") == 1
    assert re.search(r"whole_path at tt_025C_1v80: no Liberty file at .*agcell7_tt_025C_1v80\.lib",
                     capsys.readouterr().err)


def test_liberty_of_another_corner_is_refused(monkeypatch, tmp_path, made_up, capsys):
    bench_environment(monkeypatch, tmp_path, CASES / "whole_path_cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert run_bench(made_up) == 1
    assert "has nom_voltage 1.8, the corner 1.6" in capsys.readouterr().err
