import json
import os
import re
import shutil
from pathlib import Path

import pytest

from agcell7 import functions, spice
from benches.compare import area, bench, figures, run
from benches.compare.area import AreaError
from agcell7.spice import SimulationError
from benches.compare.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = str(ROOT / "signoff" / "agcell7.toml")
EXTRACTED = str(ROOT / "build" / "extracted" / "{cell}.spice")
CORNER = "tt_025C_1v80"
VDD = 1.8
FA = "sky130_fd_sc_hd__fa_1"
HA = "sky130_fd_sc_hd__ha_1"
INV = "agcell7__inv_1"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def extracted(cell):
    path = Path(EXTRACTED.format(cell=cell))
    if not path.exists():
        pytest.fail(f"no extracted {cell} at {path}; make extract runs before the tests")
    return path


def compare(tmp_path, *items, netlists=()):
    for cell in (bench.DRIVER, bench.LOAD):
        extracted(cell)
    out = tmp_path / "compare"
    arguments = ["--corner", CORNER, "--workers", "1", "--config", CONFIG, "--extracted", EXTRACTED,
                 "--out", str(out), *items]
    for netlist in netlists:
        arguments += ["--netlist", netlist]
    code = run.main(arguments)
    return code, json.loads((out / run.RESULTS).read_text()), (out / run.TABLE).read_text()


# TRANSITIONS

@pytest.mark.parametrize("inputs", [["A"], ["A", "B"], ["A", "B", "CIN"]])
def test_tour_steps_through_every_transition_once(inputs):
    states, found = bench.transitions(inputs)
    assert len(found) == len(inputs) * 2 ** len(inputs)
    assert len(set(found)) == len(found)
    assert states[0] == states[-1] == {pin: 0 for pin in inputs}
    for before, after, transition in zip(states, states[1:], found):
        assert [pin for pin in inputs if before[pin] != after[pin]] == [transition.pin]
        assert transition.before() == before and transition.after() == after


# WORST ARC

SLOW = figures.Arc("CIN", "A=0 B=1", "fall", "SUM", "rise", 612.5)
FAST = figures.Arc("A", "B=0 CIN=0", "rise", "SUM", "rise", 199.9)


@pytest.mark.parametrize("found", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_arc_in_either_order(found):
    assert figures.worst_arc(found) == SLOW


def test_worst_arc_keeps_the_first_of_equal_delays():
    twin = figures.Arc("B", "A=1", "rise", "COUT", "rise", SLOW.delay_ps)
    assert figures.worst_arc([SLOW, twin]) == SLOW
    assert figures.worst_arc([twin, SLOW]) == twin


def test_no_arc_is_no_worst_arc():
    with pytest.raises(ValueError, match="no arc"):
        figures.worst_arc([])


# RATIOS

def made_up_figures(area, delay, energy, capacitance, leakage, drive):
    return {"area_um2": area, "worst_delay_ps": delay, "energy_fj": energy, "capacitance_ff": capacitance,
            "leakage_pw": leakage, "drive_kohm": drive}


OURS = made_up_figures(12.0428, 150.0, 30.0, {"A": {"rise": 2.0, "fall": 2.4}, "B": {"rise": 1.9, "fall": 2.2}},
                       765.0, {"X fall": 3.0, "X rise": 4.5})
KIT = made_up_figures(12.512, 200.0, 24.0, {"A": {"rise": 1.6, "fall": 2.0}, "B": {"rise": 1.8, "fall": 1.7}},
                      8.5, {"X fall": 2.0, "X rise": 5.0})


@pytest.mark.parametrize("rise, fall", [(1.7, 2.3), (2.3, 1.7)])
def test_largest_capacitance_in_either_order(rise, fall):
    found = {"capacitance_ff": {"A": {"rise": rise, "fall": fall}, "B": {"rise": 2.1, "fall": 1.9}}}
    assert figures.largest_capacitance(found) == 2.3


def test_ratios_of_ours_over_the_kit():
    # 12.0428 / 12.512 um2, 150 / 200 ps, 30 / 24 fJ, 2.4 / 2.0 fF, 765 / 8.5 pW, 3.0 / 2.0 and 4.5 / 5.0 kohm
    assert figures.ratios(OURS, KIT) == {"area": pytest.approx(0.9625), "worst_delay": pytest.approx(0.75),
                                         "energy": pytest.approx(1.25), "largest_capacitance": pytest.approx(1.2),
                                         "leakage": pytest.approx(90.0), "fall_resistance": pytest.approx(1.5),
                                         "rise_resistance": pytest.approx(0.9)}


@pytest.mark.parametrize("swap", [False, True])
def test_figure_missing_on_either_side_reads_as_its_reason(swap):
    ours = dict(OURS, worst_delay_ps=figures.MISS, capacitance_ff={"A": {"rise": 2.0, "fall": figures.MISS}})
    kit = dict(KIT, energy_fj=figures.MISS, leakage_pw=figures.MISS)
    del kit["drive_kohm"]
    if swap:
        ours, kit = kit, ours
    found = figures.ratios(ours, kit)
    assert found.pop("area") == pytest.approx(1.039 if swap else 0.9625)
    assert found == {"worst_delay": figures.MISS, "energy": figures.MISS, "largest_capacitance": figures.MISS,
                     "leakage": figures.MISS, "fall_resistance": figures.ERROR, "rise_resistance": figures.ERROR}


# AREA

def test_areas_from_each_lef():
    assert area.area_um2(FA) == pytest.approx(7.36 * 2.72)
    assert area.area_um2(HA) == pytest.approx(4.6 * 2.72)
    assert area.area_um2("agcell7__and2_1", str(ROOT / "lef" / "{cell}.lef")) == pytest.approx(2.3 * 2.38)


@pytest.mark.parametrize("cell, says", [("sky130_fd_sc_hd__nokit_1", "0 complete MACRO sky130_fd_sc_hd__nokit_1"),
                                        ("agcell7__nokit_1", "no such LEF file"),
                                        ("nokit__inv_1", "neither one of ours")])
def test_area_of_an_unknown_cell_fails(cell, says):
    with pytest.raises(AreaError, match=says):
        area.area_um2(cell, str(ROOT / "lef" / "{cell}.lef"))


def test_kit_lef_with_two_sizes_fails():
    text = "MACRO sky130_fd_sc_hd__fa_1\n  SIZE 7.360 BY 2.720 ;\n  SIZE 7.360 BY 2.720 ;\nEND sky130_fd_sc_hd__fa_1\n"
    with pytest.raises(AreaError, match="2 SIZE statements"):
        area.macro_size(text, FA, "made-up LEF")


# PORTS

def test_ports_other_than_the_function_are_refused(tmp_path):
    netlist = tmp_path / "fa_1.spice"
    netlist.write_text(extracted(FA).read_text().replace(" CIN VGND", " C VGND", 1))
    with pytest.raises(BenchError, match=r"ports .* are not \['A', 'B', 'CIN', 'COUT', 'SUM', 'VGND'"):
        bench.describe_cell(FA, netlist)


def test_pairs_and_cells_from_the_command_line():
    cells, pairs = run.read_items(["agcell7__ha_1=" + HA, FA])
    assert cells == ["agcell7__ha_1", HA, FA]
    assert pairs == [("agcell7__ha_1", HA)]
    with pytest.raises(BenchError, match="ours=kit"):
        run.read_items(["agcell7__ha_1=" + HA + "=" + FA])


# MADE-UP RESULTS

AND2 = bench.Cell("agcell7__and2_1", ["A", "B", "X", "VGND", "VNB", "VPB", "VPWR"], ["A", "B"],
                  {"X": functions.parse("A&B")}, Path("made-up"))
CORNER_TT = spice.Corner(CORNER, "tt", VDD, 25.0)
AND2_LEAKAGE = {"A=0 B=0": 18.0, "A=0 B=1": 18.0, "A=1 B=0": 18.0, "A=1 B=1": 18.0}  # pW


def made_up_values(cell):
    """Every value that the deck echoes, with 15 fC from the supplies and 9 fC into a rising output's load."""
    states, found = bench.transitions(cell.inputs)
    values = {f"c0_start_{pin.lower()}": VDD * functions.evaluate(tree, states[0]) for pin, tree in cell.outputs.items()}
    for k, transition in enumerate(found):
        name = f"c0_w{k}"
        moves = dict(bench.output_moves(cell, transition))
        values.update({f"{name}_in": (2e-15 if transition.rises else -2e-15),
                       f"{name}_dut": -10e-15, f"{name}_drive": -5e-15})
        for pin, tree in cell.outputs.items():
            low = pin.lower()
            values[f"{name}_{low}_end"] = VDD * functions.evaluate(tree, transition.after())
            values[f"{name}_{low}_load"] = {True: 9e-15, False: -9e-15}.get(moves.get(pin), 0.0)
            if pin in moves:
                values[f"{name}_{low}_delay"] = (100 + k) * 1e-12
    return values


def window_of(cell, pin, side, rises):
    _, found = bench.transitions(cell.inputs)
    return next(k for k, t in enumerate(found) if (t.pin, t.side, t.rises) == (pin, side, rises))


def test_energy_of_made_up_charges():
    results, misses = bench.measured(AND2, CORNER_TT, made_up_values(AND2))
    assert not misses
    rising = results[window_of(AND2, "A", (("B", 1),), True)]
    quiet = results[window_of(AND2, "A", (("B", 0),), True)]

    # 1.8 V * (10 + 5 fC from the supplies - 9 fC into the rising output's load) = 10.8 fJ
    assert rising.energy_fj == pytest.approx(10.8)
    # no output rises: 1.8 V * 15 fC = 27 fJ
    assert quiet.energy_fj == pytest.approx(27.0)
    figure = figures.cell_figures(AND2, CORNER_TT, results, misses, 5.474, AND2_LEAKAGE)
    # two of the eight transitions raise X
    assert figure["energy_fj"] == pytest.approx((2 * 10.8 + 6 * 27.0) / 8)
    assert figure["load_cv2_fj"] == pytest.approx(1.8 * 9)
    assert figure["capacitance_ff"]["A"] == {"rise": pytest.approx(2 / 1.8, abs=1e-4),
                                             "fall": pytest.approx(2 / 1.8, abs=1e-4)}
    assert figure["worst_delay_ps"] == pytest.approx(100 + max(
        window_of(AND2, pin, side, rises) for pin, side, rises in
        (("A", (("B", 1),), True), ("A", (("B", 1),), False), ("B", (("A", 1),), True), ("B", (("A", 1),), False))))


def test_output_that_stays_is_a_named_miss():
    values = made_up_values(AND2)
    k = window_of(AND2, "B", (("A", 1),), True)
    del values[f"c0_w{k}_x_delay"]
    values[f"c0_w{k}_x_missed"] = 1.0
    values[f"c0_w{k}_x_end"] = 0.0
    results, misses = bench.measured(AND2, CORNER_TT, values)
    assert [miss.describe() for miss in misses][0] == (
        "agcell7__and2_1 at tt_025C_1v80: B rise with A=1, X rise: "
        "no 50% crossing inside the window (from 0.000 V to 0.000 V)")
    figure = figures.cell_figures(AND2, CORNER_TT, results, misses, 5.474, AND2_LEAKAGE)
    assert figure["worst_delay_ps"] == figure["energy_fj"] == figure["worst_arc"] == figures.MISS
    assert figure["capacitance_ff"]["B"]["rise"] == figures.MISS
    assert figure["capacitance_ff"]["A"]["rise"] == pytest.approx(2 / 1.8, abs=1e-4)
    assert figure["misses"][0] == {"cell": "agcell7__and2_1", "corner": CORNER, "input": "B", "side": "A=1",
                                   "edge": "rise", "output": "X", "output_edge": "rise", "reason": misses[0].reason}


def test_output_that_should_hold_and_moves_is_a_named_miss():
    values = made_up_values(AND2)
    k = window_of(AND2, "A", (("B", 0),), True)
    values[f"c0_w{k}_x_end"] = 0.2
    _, misses = bench.measured(AND2, CORNER_TT, values)
    assert [miss.describe() for miss in misses] == [
        "agcell7__and2_1 at tt_025C_1v80: A rise with B=0, X hold: "
        "at 0.200 V at the end of the window, where it should hold 0 V"]


def test_missing_and_doubled_results_fail():
    values = made_up_values(AND2)
    del values["c0_w3_x_end"]
    with pytest.raises(BenchError, match="no value for c0_w3_x_end"):
        bench.measured(AND2, CORNER_TT, values)
    values = made_up_values(AND2)
    k = window_of(AND2, "A", (("B", 1),), True)
    values[f"c0_w{k}_x_missed"] = 1.0
    with pytest.raises(BenchError, match=f"X has both c0_w{k}_x_delay and c0_w{k}_x_missed"):
        bench.measured(AND2, CORNER_TT, values)


def test_input_charge_of_the_wrong_sign_fails():
    values = made_up_values(AND2)
    values["c0_w0_in"] = -values["c0_w0_in"]
    with pytest.raises(BenchError, match="input charge -2 fC has the wrong sign"):
        bench.measured(AND2, CORNER_TT, values)


# LEAKAGE

def made_up_operating_point(cell, currents):
    """Every value that the leakage deck echoes, with each state's supply current in A and each output on its rail."""
    values = {}
    for k, (state, current) in enumerate(zip(functions.states(cell.inputs), currents)):
        values[f"c0_s{k}_supply"] = current
        values.update({f"c0_s{k}_{pin.lower()}_level": VDD * functions.evaluate(tree, state)
                       for pin, tree in cell.outputs.items()})
    return values


def test_leakage_deck_holds_every_input_state_once():
    text = bench.leakage_deck([AND2], CORNER_TT, CONFIG)
    assert len(re.findall(r"^xc0_s\d_dut ", text, re.M)) == 4
    assert re.findall(r"^vc0_s\d_in_a \S+ 0 (\S+)$", text, re.M) == ["0", "0", "1.8", "1.8"]
    assert re.findall(r"^vc0_s\d_in_b \S+ 0 (\S+)$", text, re.M) == ["0", "1.8", "0", "1.8"]
    assert "let c0_s3_supply = -i(vc0_s3_dut)" in text
    assert ".option gmin=1e-15" in text


def test_leakage_deck_without_gmin_is_refused(tmp_path):
    config = tmp_path / "plain.toml"
    config.write_text('[spice]\noptions = ""\n')
    with pytest.raises(BenchError, match="set no gmin"):
        bench.leakage_deck([AND2], CORNER_TT, str(config))


@pytest.mark.parametrize("currents", [(10e-12, 20e-12, 30e-12, 100e-12), (100e-12, 30e-12, 20e-12, 10e-12)])
def test_leakage_is_the_mean_over_every_input_state(currents):
    states, misses = bench.leakage(AND2, CORNER_TT, made_up_operating_point(AND2, currents))
    assert not misses
    assert list(states) == ["A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"]
    assert states["A=1 B=1"] == pytest.approx(VDD * currents[3] * 1e12)

    # 1.8 V * (10 + 20 + 30 + 100 pA) / 4 = 72 pW, where any three of the states give 36 to 90 pW
    assert figures.leakage(states) == pytest.approx(72.0)
    results, _ = bench.measured(AND2, CORNER_TT, made_up_values(AND2))
    figure = figures.cell_figures(AND2, CORNER_TT, results, [], 5.474, states)
    assert figure["leakage_pw"] == pytest.approx(72.0)
    assert len(figure["leakage_states_pw"]) == 4


def test_leakage_with_a_state_dropped_fails(monkeypatch):
    values = made_up_operating_point(AND2, (10e-12, 20e-12, 30e-12, 100e-12))
    del values["c0_s3_supply"]
    with pytest.raises(BenchError, match="A=1 B=1: no value for c0_s3_supply"):
        bench.leakage(AND2, CORNER_TT, values)

    values = made_up_operating_point(AND2, (10e-12, 20e-12, 30e-12, 100e-12))
    every = functions.states
    monkeypatch.setattr(functions, "states", lambda names: every(names)[1:])
    with pytest.raises(BenchError, match="leakage of 3 input states, not 4"):
        bench.leakage(AND2, CORNER_TT, values)


def test_output_off_its_rail_in_the_operating_point_is_a_named_miss():
    values = made_up_operating_point(AND2, (10e-12, 20e-12, 30e-12, 100e-12))
    values["c0_s3_x_level"] = 0.9
    states, misses = bench.leakage(AND2, CORNER_TT, values)
    assert [miss.describe() for miss in misses] == [
        "agcell7__and2_1 at tt_025C_1v80: A=1 B=1, X at 0.900 V in the operating point, off its 1.8 V rail"]
    results, _ = bench.measured(AND2, CORNER_TT, made_up_values(AND2))
    figure = figures.cell_figures(AND2, CORNER_TT, results, [], 5.474, states, misses)
    assert figure["leakage_pw"] == figures.MISS
    assert figure["energy_fj"] == pytest.approx((2 * 10.8 + 6 * 27.0) / 8)
    assert figure["misses"] == [{"cell": "agcell7__and2_1", "corner": CORNER, "state": "A=1 B=1", "output": "X",
                                 "output_edge": "hold",
                                 "reason": "at 0.900 V in the operating point, off its 1.8 V rail"}]


# INV_1 LEAKAGE AGAINST ITS OFF DEVICES

def test_leakage_of_inv_1_against_its_two_off_devices(tmp_path):
    corner = spice.corner(CORNER)
    folder = tmp_path / "devices"
    folder.mkdir()
    (folder / "header.spice").write_text("\n".join(spice.header(corner, CONFIG)) + "\n")
    off = spice.run((CASES / "compare_leakage_inv_1_off.sp").read_text(), folder, "inv_1 off devices")
    assert 0 < off["ioff_n"] < off["ioff_p"]

    # A low leaves the nfet off and A high the pfet: 1.8 V * (0.05 pA + 220 pA) / 2 = 198 pW
    expected = VDD * (off["ioff_n"] + off["ioff_p"]) / 2 * 1e12
    cell = bench.describe_cell(INV, extracted(INV))
    [(states, misses)] = bench.simulate_leakage([cell], corner, tmp_path / "cell", CONFIG)
    assert not misses
    assert list(states) == ["A=0", "A=1"]
    assert figures.leakage(states) == pytest.approx(expected, rel=0.25)
    assert states["A=1"] == pytest.approx(VDD * off["ioff_p"] * 1e12, rel=0.25)


# KIT FA_1 AGAINST A HAND CALCULATION

@pytest.fixture(scope="module")
def fa_1(tmp_path_factory):
    extracted(FA)
    code, found, _ = compare(tmp_path_factory.mktemp("fa_1"), FA)
    assert code == 0, found["errors"] + found["misses"]
    return found["cells"][FA][CORNER]


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Charges of the A rise with B and CIN low, from tests/cases/compare_fa_1_edge.sp, in fC."""
    folder = tmp_path_factory.mktemp("hand")
    (folder / "header.spice").write_text("\n".join(spice.header(spice.corner(CORNER))) + "\n")
    (folder / "cells.spice").write_text("".join(extracted(cell).read_text() for cell in (FA, bench.DRIVER, bench.LOAD)))
    values = spice.run((CASES / "compare_fa_1_edge.sp").read_text(), folder, "fa_1 hand deck")
    assert values["sum_end"] == pytest.approx(VDD, abs=0.02)
    return {name: value * 1e15 for name, value in values.items() if name.startswith("q_")}


def kit_capacitance_pf(cell, pin):
    text = (Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY).read_text()
    start = text.index(f'cell ("{cell}")')
    pin_start = text.index(f'pin ("{pin}")', start)
    return float(re.search(r"\n\s*capacitance : ([\d.]+);", text[pin_start:]).group(1))


def first_transition(fa_1):
    transition = fa_1["transitions"][0]
    assert (transition["input"], transition["side"], transition["edge"]) == ("A", "B=0 CIN=0", "rise")
    return transition


def test_load_cv2_against_the_small_simulation_and_the_kit_liberty(fa_1, hand):
    # C = 17.41 fC / 1.8 V = 9.67 fF from the ideal ramp; CV2 = 9.67 fF * 1.8 V * 1.8 V = 31.3 fJ
    capacitance = hand["q_ramp"] / VDD
    cv2 = capacitance * VDD ** 2
    transition = first_transition(fa_1)
    assert VDD * transition["rising_load_charge_fc"]["SUM"] == pytest.approx(cv2, rel=0.02)
    assert fa_1["load_cv2_fj"] == pytest.approx(cv2, rel=0.02)

    # the kit's Liberty gives 2.302 fF at each inv_1 input, to 50% of its edge
    liberty = 4 * kit_capacitance_pf(bench.LOAD, "A") * 1000
    assert 0.95 < capacitance / liberty < 1.2


def test_energy_of_one_transition_against_charge_times_vdd(fa_1, hand):
    # 1.8 V * (19.27 fC from VPWR of fa_1 + 19.34 fC from the drivers' VPWR) - 1.8 V * 17.45 fC into SUM's loads
    expected = VDD * (-hand["q_dut"] - hand["q_drive"]) - VDD * hand["q_sum_load"]
    assert 30 < expected < 45
    transition = first_transition(fa_1)
    assert transition["energy_fj"] == pytest.approx(expected, rel=0.03)


def test_fa_1_figures_cover_every_transition(fa_1):
    assert fa_1["transition_count"] == 24 and fa_1["arc_count"] == 36
    assert fa_1["energy_fj"] == pytest.approx(sum(t["energy_fj"] for t in fa_1["transitions"]) / 24, abs=1e-3)
    delays = [delay for t in fa_1["transitions"] for delay in t["delays_ps"].values()]
    assert fa_1["worst_delay_ps"] == pytest.approx(max(delays), abs=0.01)
    for pin in ("A", "B", "CIN"):
        for edge in ("rise", "fall"):
            assert 0.8 < fa_1["capacitance_ff"][pin][edge] / (1000 * kit_capacitance_pf(FA, pin)) < 1.35
    assert len(fa_1["leakage_states_pw"]) == 8
    assert fa_1["leakage_pw"] == pytest.approx(sum(fa_1["leakage_states_pw"].values()) / 8, abs=1e-3)
    assert fa_1["misses"] == []


# FAILURES

def stand_in_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")

def test_output_that_never_crosses_fails_with_each_miss_named(tmp_path, capsys):
    netlist = tmp_path / "ha_1_stuck.spice"
    text = extracted(HA).read_text()
    stuck = text.replace(f".ends {HA}", f"rstuck SUM VGND 1\n.ends {HA}")
    assert stuck != text
    netlist.write_text(stuck)
    code, found, table = compare(tmp_path, HA, netlists=[f"{HA}={netlist}"])
    assert code == 1
    figure = found["cells"][HA][CORNER]
    assert figure["area_um2"] == pytest.approx(12.512)
    assert figure["worst_delay_ps"] == figure["energy_fj"] == figure["leakage_pw"] == figures.MISS
    assert len(found["misses"]) == 10 and {miss["output"] for miss in found["misses"]} == {"SUM"}
    assert [miss["state"] for miss in found["misses"] if "state" in miss] == ["A=0 B=1", "A=1 B=0"]
    assert {"cell": HA, "corner": CORNER, "input": "A", "side": "B=0", "edge": "rise", "output": "SUM",
            "output_edge": "rise"}.items() <= found["misses"][0].items()
    error = capsys.readouterr().err
    assert f"miss: {HA} at {CORNER}: A rise with B=0, SUM rise: no 50% crossing inside the window" in error
    assert re.search(rf"{HA} +12\.512 +miss +miss", table)
    assert "Misses" in table


@pytest.mark.parametrize("printed, says", [
    ('echo "@ c0_start_cout = 1.8"; echo "@ c0_start_sum = 0,0"', "unparsed result line '@ c0_start_sum = 0,0'"),
    ('echo "@ c0_start_cout = 1.8"', "no value for c0_start_sum in the ngspice output"),
    ('echo "Error: unknown subckt: xc0_dut"', "ngspice reports 'Error: unknown subckt: xc0_dut'"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys, printed, says):
    extracted(FA)
    stand_in_ngspice(tmp_path, monkeypatch, printed)
    code, found, table = compare(tmp_path, FA)
    assert code == 1
    assert found["cells"] == {}
    assert says in found["errors"][0] and found["errors"][0].startswith(CORNER)
    assert says in capsys.readouterr().err
    assert "Errors" in table


OFF = 'echo "@ c0_s0_supply = 1e-13"; echo "@ c0_s0_y_level = 1.8"'


@pytest.mark.parametrize("printed, says", [
    (OFF + '; echo "@ c0_s1_supply = 2,2e-10"', "unparsed result line '@ c0_s1_supply = 2,2e-10'"),
    (OFF, "agcell7__inv_1 at tt_025C_1v80, A=1: no value for c0_s1_supply in the ngspice output"),
    (OFF + '; echo "@ c0_s1_supply = 0"; echo "@ c0_s1_y_level = 0"', "A=1: supply current 0 A is not positive"),
    (OFF + '; echo "@ c0_s1_supply = -2.2e-10"; echo "@ c0_s1_y_level = 0"',
     "A=1: supply current -2.2e-10 A is not positive"),
    (OFF + '; echo "Warning: source stepping failed"', "ngspice reports 'Warning: source stepping failed'"),
    (OFF + "; exit 1", "ngspice exit 1"),
])
def test_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch, printed, says):
    cell = bench.describe_cell(INV, ROOT / "netlist" / f"{INV}.spice")
    stand_in_ngspice(tmp_path, monkeypatch, printed)
    with pytest.raises((BenchError, SimulationError), match=re.escape(says)):
        bench.simulate_leakage([cell], spice.corner(CORNER), tmp_path / "run", CONFIG)


def test_leakage_run_that_stops_fails_its_corner(tmp_path, monkeypatch, capsys):
    extracted(HA)
    real = shutil.which("ngspice")
    assert real, "ngspice is not installed"
    stand_in_ngspice(tmp_path, monkeypatch, f'grep -qx op run.sp || exec {real} "$@"\n{OFF}\nexit 1')
    code, found, table = compare(tmp_path, HA)
    assert code == 1
    assert found["cells"] == {}
    assert found["errors"][0].startswith(f"{CORNER}: leakage of 1 cells at {CORNER}: ngspice exit 1")
    assert "ngspice exit 1" in capsys.readouterr().err
    assert "Errors" in table
