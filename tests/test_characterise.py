from pathlib import Path

import pytest

from agcell7 import characterise, functions, liberty, spice
from agcell7.characterise import CharacterisationError, Edge, Job, Run, State
from agcell7.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INV = "agcell7__inv_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{INV}.spice"
SCHEMATIC = str(ROOT / "netlist" / "{cell}.spice")
TYPICAL = ROOT / "lib" / "agcell7_tt_025C_1v80.lib"

# The kit's oxide thicknesses of the 1.8 V devices, from their BSIM4 toxe
OXIDE_M = {"nfet_01v8": 4.148e-9, "pfet_01v8": 4.23e-9}
EPSILON_OXIDE = 3.9 * 8.854e-12


def typical():
    return spice.corner("tt_025C_1v80", ROOT / "signoff" / "agcell7.limits.toml")


def extracted():
    if not EXTRACTED.exists():
        pytest.fail(f"no extracted inv_1 at {EXTRACTED}; make extract runs before the tests")
    return EXTRACTED


# SIDE STATES

def test_slowest_side_state_in_either_order():
    slow, fast = [0.30, 0.52, 0.91], [0.29, 0.50, 0.90]
    assert characterise.slowest({"B": slow, "!B": fast}) == "B"
    assert characterise.slowest({"!B": fast, "B": slow}) == "B"


def test_slowest_keeps_the_first_of_equal_states():
    assert characterise.slowest({"B": [0.1, 0.2], "!B": [0.2, 0.1]}) == "B"


@pytest.mark.parametrize("delays", [{}, {"B": []}, {"B": [0.1, None]}, {"B": [0.1, 0.0]}])
def test_slowest_refuses_missing_or_zero_delays(delays):
    with pytest.raises(CharacterisationError):
        characterise.slowest(delays)


def cell(outputs):
    trees = {pin: (text, functions.parse(text)) for pin, text in outputs.items()}
    inputs = sorted(set().union(*(functions.pins(tree) for _, tree in trees.values())))
    return characterise.Cell("test", inputs + list(outputs), inputs, list(outputs), trees, 1, Path("none"))


def test_and_has_one_state_per_arc():
    found = characterise.arcs(cell({"X": "A&B"}))
    assert [(a.related, [s.key for s in a.states]) for a in found] == [("A", ["B"]), ("B", ["A"])]
    assert {characterise.sense(a) for a in found} == {"positive_unate"}


def test_exclusive_or_has_an_arc_of_each_sense():
    found = characterise.arcs(cell({"S": "A^B"}))
    assert [(a.related, [s.key for s in a.states], characterise.sense(a)) for a in found] == [
        ("A", ["!B"], "positive_unate"), ("A", ["B"], "negative_unate"),
        ("B", ["!A"], "positive_unate"), ("B", ["A"], "negative_unate")]


def test_quiet_states_of_an_and():
    found = {pin: [s.key for s in characterise.quiet_states(cell({"X": "A&B"}), pin)] for pin in ("A", "B")}
    assert found == {"A": ["!B"], "B": ["!A"]}


def test_an_inverter_input_always_moves_its_output():
    assert characterise.quiet_states(cell({"Y": "!A"}), "A") == []


def test_inverter_falls_with_its_input():
    (arc,) = characterise.arcs(cell({"Y": "!A"}))
    assert characterise.sense(arc) == "negative_unate"


# INDEX LIMITS

TABLE = liberty.Table([0.01, 0.1, 1.5], [0.0005, 0.01, 0.097], [[1, 2, 3], [4, 5, 6], [7, 8, 9]])


@pytest.mark.parametrize("slew, load", [(0.01, 0.0005), (1.5, 0.097), (0.01, 0.097), (1.5, 0.0005)])
def test_lookup_at_the_index_limits(slew, load):
    expected = {(0.01, 0.0005): 1, (1.5, 0.097): 9, (0.01, 0.097): 3, (1.5, 0.0005): 7}
    assert TABLE.lookup(slew, load) == pytest.approx(expected[(slew, load)])


@pytest.mark.parametrize("slew, load", [(0.00999, 0.01), (1.50001, 0.01), (0.1, 0.00049), (0.1, 0.09701)])
def test_lookup_just_past_an_index_limit_is_refused(slew, load):
    with pytest.raises(liberty.LibertyError, match="outside index_"):
        TABLE.lookup(slew, load)


def test_lookup_between_points():
    # Halfway in both indices: the mean of the four corners
    assert TABLE.lookup(0.055, 0.00525) == pytest.approx((1 + 2 + 4 + 5) / 4)


# WAVEFORM

SAMPLED = characterise.Waveform(((0, 0), (10, 0.2), (30, 0.8), (40, 1)))


@pytest.mark.parametrize("share, time", [(0, 0), (0.2, 10), (0.8, 30), (1, 40), (0.5, 20)])
def test_crossing_that_falls_on_a_sample(share, time):
    assert SAMPLED.crossing(share) == pytest.approx(time)


def test_crossing_past_the_swing_is_refused():
    with pytest.raises(CharacterisationError, match="never reaches 1.01"):
        SAMPLED.crossing(1.01)


# TIME STEP

def step_job(**stepping):
    # A ramp whose 20% to 80% part takes 0.6 of its 1.5 time units, so the edge lasts 2.5 slews
    waveform = characterise.Waveform(((0, 0), (0.3, 0.2), (0.9, 0.8), (1.5, 1)))
    return Job(characterise.Cell(INV, ["A", "Y"], ["A"], ["Y"], {}, 2, Path("none")),
               spice.Corner("made_up", "tt", 1.8, 25), waveform, Path("none"), **stepping)


def step_run(slew, load):
    return Run("g0", None, None, (0, 0), slew, load, 2.0)


def test_step_follows_the_input_edge():
    # 2.5 x 1 ns over 500 steps; the 10 fF output edge at drive 2 is 0.2 ns
    assert characterise.time_step(step_job(), step_run(1.0, 0.01)) == pytest.approx(0.005)


def test_step_follows_the_load_when_its_edge_is_longer():
    # 40 ns/pF x 0.1 pF / drive 2 = 2 ns, against a 0.25 ns input edge
    assert characterise.time_step(step_job(), step_run(0.1, 0.1)) == pytest.approx(0.004)


def test_step_just_above_and_below_the_least_step():
    job = step_job()
    assert characterise.time_step(job, step_run(0.2, 0.0)) == pytest.approx(0.001)
    assert characterise.time_step(job, step_run(0.196, 0.0)) == pytest.approx(0.00099)


def test_reference_step_stays_under_1_ps():
    job = step_job(**characterise.REFERENCE)
    assert characterise.time_step(job, step_run(0.392, 0.1)) == pytest.approx(0.00098)
    assert characterise.time_step(job, step_run(0.4, 0.1)) == pytest.approx(0.00099)
    assert characterise.time_step(job, step_run(0.01, 0.1)) == pytest.approx(0.000025)


# ENERGY AND CHARGE

def one_edge_job(values_state):
    arc = characterise.Arc("A", "Y", [State(())], {"-": False})
    run = Run("g0", arc, State(()), (0, 0), 0.1, 0.01, 2.0)
    job = Job(characterise.Cell(INV, ["A", "Y"], ["A"], ["Y"], {}, 1, Path("none")),
              spice.Corner("made_up", "tt", 1.8, 25), None, Path("none"))
    job.runs = [run]
    return job, run


def test_internal_energy_less_the_load_cv2():
    job, run = one_edge_job(None)
    # Edge 1: input rises, Y falls. Edge 2: input falls, Y rises and the supply charges 10 fF.
    values = {"g0_1_d": 20e-12, "g0_1_s": 30e-12, "g0_1_q": -1.0e-15, "g0_1_c": -3.6e-15, "g0_1_h": -1.5e-15, "g0_1_v": 0.0,
              "g0_2_d": 25e-12, "g0_2_s": 35e-12, "g0_2_q": -22.0e-15, "g0_2_c": 3.6e-15, "g0_2_h": 1.4e-15, "g0_2_v": 1.8}
    leakage = {"A": 0.5, "!A": 0.5}  # nW, over the 2 ns window 1e-6 pJ
    fall, rise = characterise.edges(job, run, values, leakage)
    assert not fall.output_rises and rise.output_rises
    # 1 fC from 1.8 V is 1.8 fJ; 22 fC is 39.6 fJ, of which 10 fF x 1.8 V x 1.8 V = 32.4 fJ reach the load
    assert fall.energy == pytest.approx(1.8e-3 - 1e-6, abs=1e-9)
    assert rise.energy == pytest.approx(39.6e-3 - 32.4e-3 - 1e-6, abs=1e-9)
    assert fall.charge == pytest.approx(3.6e-3) and rise.charge == pytest.approx(3.6e-3)
    assert fall.half_charge == pytest.approx(1.5e-3) and rise.half_charge == pytest.approx(1.4e-3)
    assert fall.delay == pytest.approx(0.020) and rise.slew == pytest.approx(0.035)


def test_input_charge_of_the_wrong_sign_is_refused():
    job, run = one_edge_job(None)
    values = {"g0_1_d": 20e-12, "g0_1_s": 30e-12, "g0_1_q": -1.0e-15, "g0_1_c": 3.6e-15, "g0_1_h": 1.5e-15, "g0_1_v": 0.0,
              "g0_2_d": 25e-12, "g0_2_s": 35e-12, "g0_2_q": -22.0e-15, "g0_2_c": 3.6e-15, "g0_2_h": 1.4e-15, "g0_2_v": 1.8}
    with pytest.raises(CharacterisationError, match="wrong sign"):
        characterise.edges(job, run, values, {"A": 0.5, "!A": 0.5})


def test_unsettled_output_is_refused():
    job, run = one_edge_job(None)
    values = {"g0_1_d": 20e-12, "g0_1_s": 30e-12, "g0_1_q": -1.0e-15, "g0_1_c": -3.6e-15, "g0_1_h": -1.5e-15, "g0_1_v": 0.2,
              "g0_2_d": 25e-12, "g0_2_s": 35e-12, "g0_2_q": -22.0e-15, "g0_2_c": 3.6e-15, "g0_2_h": 1.4e-15, "g0_2_v": 1.8}
    with pytest.raises(CharacterisationError, match="not settled"):
        characterise.edges(job, run, values, {"A": 0.5, "!A": 0.5})


def test_output_settled_exactly_at_the_limit_is_taken():
    job, run = one_edge_job(None)
    limit = characterise.SETTLED_SHARE * 1.8
    values = {"g0_1_d": 20e-12, "g0_1_s": 30e-12, "g0_1_q": -1.0e-15, "g0_1_c": -3.6e-15, "g0_1_h": -1.5e-15,
              "g0_1_v": limit, "g0_2_d": 25e-12, "g0_2_s": 35e-12, "g0_2_q": -22.0e-15, "g0_2_c": 3.6e-15,
              "g0_2_h": 1.4e-15, "g0_2_v": 1.8}
    assert len(characterise.edges(job, run, values, {"A": 0.5, "!A": 0.5})) == 2
    values["g0_1_v"] = limit * (1 + 1e-9)
    with pytest.raises(CharacterisationError, match=r"Y at 0.036 V, not settled to 0.0 V within the 2.0 ns"):
        characterise.edges(job, run, values, {"A": 0.5, "!A": 0.5})


def test_typical_energy_has_the_load_taken_out():
    # Were the load's CV2 left in, the rise energy at the largest load would exceed it.
    tables = {}
    pin = liberty.read(TYPICAL).one("cell", INV).one("pin", "Y")
    power = pin.one("internal_power")
    for key in ("rise_power", "fall_power"):
        tables[key] = liberty.table(power.one(key), key)
    largest = tables["rise_power"].index_2[-1]
    cv2 = largest * 1.8 * 1.8
    assert 0 < tables["rise_power"].values[3][-1] < 0.1 * cv2
    assert abs(tables["fall_power"].values[3][-1]) < 0.1 * cv2


def quiet_job():
    and2 = characterise.Cell("agcell7__and2_1", ["A", "B", "X"], ["A", "B"], ["X"],
                             {"X": ("A&B", functions.parse("A&B"))}, 1, Path("none"))
    job = Job(and2, spice.Corner("made_up", "tt", 1.8, 25), None, Path("none"))
    run = characterise.QuietRun("p0", "A", State((("B", 0),)), 0.1, 0.0005, 1.0)
    job.quiet = [run]
    return job, run


def test_quiet_input_energy_less_leakage():
    job, run = quiet_job()
    # 1 fC back into VPWR as A rises, 1.5 fC out of it as A falls; 1 nW over 1 ns is 1e-6 pJ
    values = {"p0_1_q": 1.0e-15, "p0_1_v0": 0.0, "p0_2_q": -1.5e-15, "p0_2_v0": 0.0}
    rise, fall = characterise.quiet_energies(job, run, values, {"A&!B": 1.0, "!A&!B": 1.0})
    assert rise == pytest.approx(-1.8e-3 - 1e-6, abs=1e-9)
    assert fall == pytest.approx(2.7e-3 - 1e-6, abs=1e-9)


def test_quiet_input_that_moves_the_output_is_refused():
    job, run = quiet_job()
    values = {"p0_1_q": 1.0e-15, "p0_1_v0": 1.8, "p0_2_q": -1.5e-15, "p0_2_v0": 0.0}
    with pytest.raises(CharacterisationError, match="X at 1.800 V, not 0.0 V"):
        characterise.quiet_energies(job, run, values, {"A&!B": 1.0, "!A&!B": 1.0})


# HAND CALCULATIONS ON INV_1

def devices(path):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = dict(w.split("=") for w in words[6:])
            found.append((words, words[5].replace("sky130_fd_pr__", ""), float(sizes["w"]), float(sizes["l"])))
    return found


def test_input_capacitance_against_gate_area():
    netlist = extracted()
    gates = sum(w * l * 1e-12 * EPSILON_OXIDE / OXIDE_M[model] for _, model, w, l in devices(netlist))
    wiring = sum(float(line.split()[3]) for line in netlist.read_text().splitlines()
                 if line.startswith("Cw") and "A" in line.split()[1:3])
    calculated_pf = (gates + wiring) * 1e12
    lib = liberty.read(TYPICAL)
    for edge in ("rise", "fall"):
        measured = liberty.pin_capacitance(lib, INV, "A", edge)
        assert 0.8 < measured / calculated_pf < 1.25, f"{edge}: {measured} pF against {calculated_pf} pF from gate area"


def leakage_deck(corner, netlist):
    lines = [f"* inv_1 leakage from its two devices at {corner.name}"] + spice.header(
        corner, ROOT / "signoff" / "agcell7.toml")
    lines += ["vpwr vpwr 0 {vdd}", ".param level=0", "va a 0 {level*vdd}"]
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "A": "a", "Y": "y"}
    for words, *_ in devices(netlist):
        lines.append(" ".join([words[0]] + [nets[w] for w in words[1:5]] + words[5:]))
    lines += [".control"]
    for level in (0, 1):
        lines += [f"alterparam level={level}", "reset", "op", f"let leak{level} = -i(vpwr)",
                  f'echo "@ leak{level} = $&leak{level}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_leakage_against_its_two_devices(tmp_path):
    corner = typical()
    values = spice.run(leakage_deck(corner, extracted()), tmp_path, "inv_1 leakage")
    cell_group = liberty.read(TYPICAL).one("cell", INV)
    written = {g.attributes["when"]: float(g.attributes["value"]) for g in cell_group.all("leakage_power")}
    for level, state in ((0, "!A"), (1, "A")):
        two_devices = values[f"leak{level}"] * corner.vdd * 1e9
        assert written[state] == pytest.approx(two_devices, rel=0.02), state
    assert written["A"] > 10 * written["!A"]  # the wide pfet off leaks more than the nfet


def no_input_job(inputs=()):
    cell = characterise.Cell("agcell7__tie_1", [], list(inputs), ["HI", "LO"], {}, 1, Path("unused"))
    return Job(cell, typical(), None, Path("unused"), leakage=[{}])


def test_leakage_floor_is_gmin_across_the_supply():
    # 1e-15 S from the project's [spice] options, times 1.8 V squared
    assert characterise.leakage_floor_nw(typical()) == pytest.approx(3.24e-6, rel=1e-9)


def test_leakage_floor_without_gmin_matches_the_kits_tie(tmp_path):
    # ngspice's default gmin of 1e-12 S gives the kit's conb_1 its 0.0032400370 nW at tt
    config = tmp_path / "plain.toml"
    config.write_text('include = "limits.toml"\n[spice]\noptions = "reltol=1e-4"\n')
    assert characterise.leakage_floor_nw(typical(), config) == pytest.approx(0.0032400370, rel=1e-4)


def test_leakage_floor_of_an_unreadable_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="not readable"):
        characterise.leakage_floor_nw(typical(), tmp_path / "missing.toml")


@pytest.mark.parametrize("current", [-2.9924e-17, 1.56e-17, 0.0])
def test_tie_leakage_under_the_floor_is_taken_at_the_floor(current):
    assert characterise.leakage_values(no_input_job(), {"leak0": current}) == {"": pytest.approx(3.24e-6)}


def test_tie_leakage_over_the_floor_is_kept():
    # 1 nA from a 1.8 V supply
    assert characterise.leakage_values(no_input_job(), {"leak0": 1e-9}) == {"": pytest.approx(1.8)}


def test_tie_leakage_negative_past_the_floor_is_refused():
    with pytest.raises(CharacterisationError, match="reads -1.8 nW"):
        characterise.leakage_values(no_input_job(), {"leak0": -1e-9})


def test_leakage_of_a_cell_with_inputs_has_no_floor():
    job = no_input_job(inputs=["A"])
    job.leakage = [{"A": 0}]
    with pytest.raises(CharacterisationError, match="leakage !A reads"):
        characterise.leakage_values(job, {"leak0": -2.9924e-17})


def test_constant_functions():
    assert functions.parse("1") == ("constant", 1)
    assert functions.evaluate(functions.parse("0"), {}) is False
    assert functions.pins(functions.parse("A&1")) == {"A"}
    assert functions.evaluate(functions.parse("A|0"), {"A": 1}) is True


@pytest.mark.parametrize("text", ["2", "10", "1A"])
def test_garbled_constant_is_refused(text):
    with pytest.raises(functions.FunctionError):
        functions.parse(text)


def test_waveform_is_the_measured_inv_1_edge(tmp_path):
    measured = characterise.measure_waveform(tmp_path, str(extracted()))
    committed = characterise.read_waveform(ROOT / "signoff" / "agcell7.toml")
    assert len(measured.points) == len(committed.points)
    for (t0, v0), (t1, v1) in zip(measured.points, committed.points):
        assert v0 == v1 and t0 == pytest.approx(t1, abs=0.15)


# WINDOW

HALF_ADDER = characterise.Cell("agcell7__ha_1", ["A", "B", "COUT", "SUM"], ["A", "B"], ["COUT", "SUM"],
                               {"COUT": ("A&B", functions.parse("A&B")), "SUM": ("A^B", functions.parse("A^B"))},
                               1, Path("none"))


def sum_run_values(cout_after_rise):
    """A to SUM with B low: SUM rises and falls with A, and COUT stays low."""
    arc = characterise.Arc("A", "SUM", [State((("B", 0),))], {"!B": True})
    run = Run("g0", arc, State((("B", 0),)), (0, 0), 0.01, 0.0005, 0.35)
    job = Job(HALF_ADDER, spice.Corner("made_up", "tt", 1.8, 25), None, Path("none"))
    job.runs = [run]
    values = {"g0_1_d": 20e-12, "g0_1_s": 30e-12, "g0_1_q": -9e-15, "g0_1_c": -3e-15, "g0_1_h": -1e-15, "g0_1_v": 1.8,
              "g0_1_o0": cout_after_rise, "g0_2_d": 25e-12, "g0_2_s": 35e-12, "g0_2_q": -1e-15, "g0_2_c": 3e-15,
              "g0_2_h": 1e-15, "g0_2_v": 0.0, "g0_2_o0": 0.0}
    return job, run, values


def test_other_output_off_its_rail_is_unsettled():
    job, run, values = sum_run_values(0.0)
    assert characterise.settled(job, run, values)
    job, run, values = sum_run_values(0.2)
    assert not characterise.settled(job, run, values)
    assert characterise.unsettled(job, run, 1, values) == "COUT at 0.200 V, not settled to 0.0 V"
    with pytest.raises(CharacterisationError, match="input rise, .*: COUT at 0.200 V, not settled"):
        characterise.edges(job, run, values, {"A&B": 1, "A&!B": 1, "!A&B": 1, "!A&!B": 1})


def test_missing_crossing_is_unsettled():
    job, run, values = sum_run_values(0.0)
    del values["g0_2_d"]
    assert not characterise.settled(job, run, values)
    assert characterise.unsettled(job, run, 2, values) == "no value of g0_2_d"


# Signoff's tolerance is the larger of 2 ps and 5%; windows agree within a tenth of it.
@pytest.mark.parametrize("earlier, later, agrees", [
    (20e-12, 20.19e-12, True), (20e-12, 20.21e-12, False),  # 2 ps floor
    (20e-12, 19.81e-12, True), (20e-12, 19.79e-12, False),
    (1e-9, 1.0049e-9, True), (1e-9, 1.0051e-9, False),  # 5% share
    (1.0051e-9, 1e-9, False)])
def test_windows_agree_within_a_tenth_of_the_tolerance(earlier, later, agrees):
    assert characterise.agree({"g0_1_d": earlier}, {"g0_1_d": later}) is agrees


def test_input_charges_agree_within_half_a_percent():
    assert characterise.agree({"g0_1_h": 2e-15}, {"g0_1_h": 2.0099e-15})
    assert not characterise.agree({"g0_1_h": 2e-15}, {"g0_1_h": 2.0101e-15})
    assert not characterise.agree({"g0_1_h": 2.0101e-15}, {"g0_1_h": 2e-15})


def scripted_job(tmp_path):
    arc = characterise.Arc("A", "Y", [State(())], {"-": False})
    job = Job(characterise.Cell(INV, ["A", "Y"], ["A"], ["Y"], {}, 1, Path("none")), typical(), SAMPLED, tmp_path)
    job.runs = [Run("g0", arc, State(()), (0, 0), 0.1, 0.01, 2.0), Run("g1", arc, State(()), (0, 1), 0.1, 0.02, 2.0)]
    return job


def settled_values(name, delay):
    return {f"{name}_1_d": delay, f"{name}_1_s": 30e-12, f"{name}_1_q": -1e-15, f"{name}_1_c": -3.6e-15,
            f"{name}_1_h": -1.5e-15, f"{name}_1_v": 0.0, f"{name}_2_d": 25e-12, f"{name}_2_s": 35e-12,
            f"{name}_2_q": -22e-15, f"{name}_2_c": 3.6e-15, f"{name}_2_h": 1.4e-15, f"{name}_2_v": 1.8}


def script(monkeypatch, answers):
    """ngspice stands aside: each deck gets the next values in answers, and its runs are noted."""
    decks = []

    def run(deck, folder, label, describe=str, optional=()):
        decks.append((Path(folder).name, sorted({line.split()[2].split("_")[0] for line in deck.splitlines()
                                                 if line.startswith("meas tran")})))
        return answers[len(decks) - 1]
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_grown_run_is_taken_once_two_windows_agree(tmp_path, monkeypatch):
    unsettled = settled_values("g1", 100e-12)
    del unsettled["g1_1_d"]
    decks = script(monkeypatch, [
        {**settled_values("g0", 20e-12), **unsettled},
        settled_values("g1", 100e-12),
        settled_values("g1", 110e-12),  # 10 ps later: an internal node still moves
        settled_values("g1", 110.4e-12)])
    job = scripted_job(tmp_path)
    values = characterise.simulate(job)
    assert decks == [(tmp_path.name, ["g0", "g1"]), ("window1", ["g1"]), ("window2", ["g1"]), ("window3", ["g1"])]
    assert [run.window for run in job.runs] == [2.0, 16.0] and job.regrown == 3
    assert values["g0_1_d"] == 20e-12 and values["g1_1_d"] == 110.4e-12


def test_grown_run_whose_figures_keep_moving_fails(tmp_path, monkeypatch):
    unsettled = settled_values("g1", 100e-12)
    unsettled["g1_2_v"] = 1.0
    answers = [{**settled_values("g0", 20e-12), **unsettled}]
    answers += [settled_values("g1", (100 + 10 * k) * 1e-12) for k in range(characterise.WINDOW_GROWTHS)]
    script(monkeypatch, answers)
    with pytest.raises(CharacterisationError, match=r"load 0.02 pF: delays, slews or input charges still move "
                                                     r"between the 32 and 64 ns windows"):
        characterise.simulate(scripted_job(tmp_path))


def drifting_values(name, delay):
    """A run whose rising edge settles and whose falling edge reads delay."""
    return {**settled_values(name, 100e-12), f"{name}_2_d": delay}


def falling_values(name, delay, level=1.8):
    return {key: value for key, value in {**settled_values(name, 100e-12), f"{name}_2_d": delay,
                                          f"{name}_2_v": level}.items() if key.startswith(f"{name}_2_")}


def test_falling_edge_that_keeps_moving_runs_alone(tmp_path, monkeypatch):
    unsettled = settled_values("g1", 100e-12)
    unsettled["g1_2_v"] = 1.0
    answers = [{**settled_values("g0", 20e-12), **unsettled}]
    answers += [drifting_values("g1", (25 + 10 * k) * 1e-12) for k in range(characterise.WINDOW_GROWTHS)]
    answers += [falling_values("g1", 80e-12)]
    decks = script(monkeypatch, answers)
    job = scripted_job(tmp_path)
    values = characterise.simulate(job)
    assert decks[-1] == ("alone", ["g1"]) and job.regrown == characterise.WINDOW_GROWTHS + 1
    assert values["g1_2_d"] == 80e-12 and values["g1_1_d"] == 100e-12 and values["g0_1_d"] == 20e-12
    assert [run.edges for run in job.runs] == [(1, 2), (1, 2)]


def test_falling_edge_alone_that_never_settles_fails(tmp_path, monkeypatch):
    unsettled = settled_values("g1", 100e-12)
    unsettled["g1_2_v"] = 1.0
    answers = [{**settled_values("g0", 20e-12), **unsettled}]
    answers += [drifting_values("g1", (25 + 10 * k) * 1e-12) for k in range(characterise.WINDOW_GROWTHS)]
    answers += [falling_values("g1", 80e-12, level=1.0)]
    script(monkeypatch, answers)
    with pytest.raises(CharacterisationError, match=r"input fall, slew 0.1 ns, load 0.02 pF: Y at 1.000 V, not settled "
                                                     r"to 1.8 V within the 64.0 ns window"):
        characterise.simulate(scripted_job(tmp_path))


def test_grown_run_that_never_settles_fails(tmp_path, monkeypatch):
    unsettled = settled_values("g1", 100e-12)
    unsettled["g1_2_v"] = 1.0
    script(monkeypatch, [{**settled_values("g0", 20e-12), **unsettled}] + [unsettled] * characterise.WINDOW_GROWTHS)
    with pytest.raises(CharacterisationError, match=r"input fall, slew 0.1 ns, load 0.02 pF: Y at 1.000 V, not settled "
                                                     r"to 1.8 V within the 64.0 ns window"):
        characterise.simulate(scripted_job(tmp_path))


def slow_job(folder, window=None):
    cell = characterise.describe_cell(INV, str(CASES / "inv_1_slow.spice"), SCHEMATIC)
    waveform = characterise.read_waveform(ROOT / "signoff" / "agcell7.toml")
    job = Job(cell, typical(), waveform, folder)
    (arc,) = characterise.arcs(cell)
    job.runs = [characterise.plan_run("g0", cell, arc, arc.states[0], (0, 0), waveform)]
    if window:
        job.runs[0].window = window
    job.leakage = functions.states(cell.inputs)
    return job


def test_slow_cell_is_characterised_in_a_grown_window(tmp_path, monkeypatch):
    job = slow_job(tmp_path / "grown")
    first = job.runs[0].window
    values = characterise.simulate(job)
    assert job.regrown >= 2 and job.runs[0].window == pytest.approx(first * 2 ** job.regrown)
    grown = characterise.edges(job, job.runs[0], values, characterise.leakage_values(job, values))

    # A second simulation in one window eight times the grown one
    monkeypatch.setattr(characterise, "WINDOW_GROWTHS", 0)
    reference_job = slow_job(tmp_path / "reference", 8 * job.runs[0].window)
    reference_values = characterise.simulate(reference_job)
    reference = characterise.edges(reference_job, reference_job.runs[0], reference_values,
                                   characterise.leakage_values(reference_job, reference_values))
    for edge, expected in zip(grown, reference):
        assert edge.delay == pytest.approx(expected.delay, abs=1e-4)
        assert edge.slew == pytest.approx(expected.slew, abs=1e-4)
        assert edge.half_charge == pytest.approx(expected.half_charge, rel=1e-3)
        assert edge.energy == pytest.approx(expected.energy, abs=1e-5)


def test_slow_cell_fails_in_the_first_window(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "WINDOW_GROWTHS", 0)
    job = slow_job(tmp_path / "first")
    pattern = r"arc A to Y \(-\), input rise, slew 0.01 ns, load 0.0005 pF: Y at .* not settled to 0.0 V within the 0.35213 ns"
    with pytest.raises(CharacterisationError, match=pattern):
        characterise.simulate(job)


# SINGLE-EDGE RUNS

def test_single_edge_runs_equal_the_two_edge_run(tmp_path):
    cell = characterise.describe_cell(INV, str(extracted()), SCHEMATIC)
    waveform = characterise.read_waveform(ROOT / "signoff" / "agcell7.toml")
    job = Job(cell, typical(), waveform, tmp_path / "run")
    (arc,) = characterise.arcs(cell)
    for name, input_edges in (("g0", (1, 2)), ("g1", (1,)), ("g2", (2,))):
        job.runs.append(characterise.plan_run(name, cell, arc, arc.states[0], (2, 4), waveform, input_edges))
    job.leakage = functions.states(cell.inputs)
    values = characterise.simulate(job)
    leakage = characterise.leakage_values(job, values)
    both = characterise.edges(job, job.runs[0], values, leakage)
    (rise,) = characterise.edges(job, job.runs[1], values, leakage)
    (fall,) = characterise.edges(job, job.runs[2], values, leakage)
    assert rise.input_rises and not rise.output_rises and not fall.input_rises and fall.output_rises
    for single, pair in ((rise, both[0]), (fall, both[1])):
        assert single.delay == pytest.approx(pair.delay, abs=1e-5)
        assert single.slew == pytest.approx(pair.slew, abs=1e-5)
        assert single.energy == pytest.approx(pair.energy, rel=0.01)
        assert single.half_charge == pytest.approx(pair.half_charge, rel=0.01)


def test_input_edge_follows_the_sense():
    arc = characterise.Arc("A", "SUM", [State((("B", 0),)), State((("B", 1),))], {"!B": True, "B": False})
    assert characterise.input_edge(arc, "!B", "rise") == 1 and characterise.input_edge(arc, "!B", "fall") == 2
    assert characterise.input_edge(arc, "B", "rise") == 2 and characterise.input_edge(arc, "B", "fall") == 1


# FAILURES

def single_run_job(tmp_path, netlist):
    cell = characterise.describe_cell(INV, str(netlist), SCHEMATIC)
    waveform = characterise.read_waveform(ROOT / "signoff" / "agcell7.toml")
    job = Job(cell, typical(), waveform, tmp_path / "run")
    (arc,) = characterise.arcs(cell)
    job.runs = [characterise.plan_run("g0", cell, arc, arc.states[0], (2, 2), waveform)]
    job.leakage = functions.states(cell.inputs)
    return job


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        characterise.describe_cell(INV, str(tmp_path / "none.spice"), SCHEMATIC)


def test_netlist_of_another_cell_is_refused(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(extracted().read_text().replace(INV, "agcell7__nokit_1"))
    with pytest.raises(CharacterisationError, match="has no .subckt agcell7__inv_1"):
        characterise.describe_cell(INV, str(other), SCHEMATIC)


def test_garbled_netlist_fails_naming_cell_and_corner(tmp_path):
    job = single_run_job(tmp_path, CASES / "inv_1_garbled.spice")
    with pytest.raises(SimulationError, match=r"agcell7__inv_1 at tt_025C_1v80: ngspice"):
        characterise.simulate(job)


def test_output_that_never_crosses_fails_naming_the_arc(tmp_path, monkeypatch):
    # Each growth loads the models again for about 10 s, and one shows the path.
    monkeypatch.setattr(characterise, "WINDOW_GROWTHS", 1)
    job = single_run_job(tmp_path, CASES / "inv_1_stuck.spice")
    window = job.runs[0].window
    pattern = (r"agcell7__inv_1 at tt_025C_1v80: arc A to Y \(-\), input rise, .*50% delay: the measure finds "
               rf"no crossing in a {2 * window} ns window; see .*window1/run.log")
    with pytest.raises(SimulationError, match=pattern):
        characterise.simulate(job)


RC_DECK = """* RC whose output reaches 0.63 V but never 0.9 V
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 1n
meas tran high when v(b)=0.9 rise=1
echo "@ high = $&high"
meas tran low when v(b)=0.1 rise=1
echo "@ low = $&low"
.endc
.end
"""


def test_optional_measure_that_fails_is_left_out(tmp_path):
    values = spice.run(RC_DECK, tmp_path, "rc", optional={"high"})
    assert list(values) == ["low"] and values["low"] == pytest.approx(1.054e-10, rel=0.01)


@pytest.mark.parametrize("optional", [set(), {"low"}])
def test_measure_that_fails_and_is_not_optional_is_refused(tmp_path, optional):
    with pytest.raises(SimulationError, match=r"^rc: high: the measure finds no crossing"):
        spice.run(RC_DECK, tmp_path, "rc", optional=optional)


def test_other_errors_stand_beside_an_optional_measure(tmp_path):
    deck = RC_DECK.replace('echo "@ low = $&low"', 'echo "@ low = $&low"\nlet x = v(nowhere)')
    with pytest.raises(SimulationError, match=r"^rc: ngspice reports"):
        spice.run(deck, tmp_path, "rc", optional={"high"})


def test_unparsed_result_line_is_refused():
    with pytest.raises(SimulationError, match="unparsed result line"):
        spice.results("@ g0_1_d = 2.0E-11\n@ g0_1_s = \n", "test")


def test_result_with_junk_is_refused():
    with pytest.raises(SimulationError, match="unparsed result line"):
        spice.results("@ g0_1_d = 2.0E-11ps\n", "test")


def test_every_locked_corner_is_characterised():
    names = [c.name for c in spice.corners(ROOT / "signoff" / "agcell7.limits.toml")]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95"]
    for name in names:
        lib = liberty.read(ROOT / "lib" / f"agcell7_{name}.lib")
        conditions = lib.one("operating_conditions", name)
        corner = spice.corner(name, ROOT / "signoff" / "agcell7.limits.toml")
        assert float(conditions.attributes["voltage"]) == corner.vdd
        assert float(conditions.attributes["temperature"]) == corner.temp


def test_garbled_limits_are_refused(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = \n")
    with pytest.raises(SimulationError, match="corners not readable"):
        spice.corners(broken)


def test_garbled_configuration_is_refused(tmp_path):
    broken = tmp_path / "agcell7.toml"
    broken.write_text("[models]\nwaveform = [[0, 0], \n")
    with pytest.raises(SimulationError, match="not readable"):
        characterise.read_waveform(broken)
