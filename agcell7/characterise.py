import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from agcell7 import functions, library, netlist, spice
from agcell7.spice import SimulationError

CONFIG = "signoff/agcell7.toml"
NGSPICE_GMIN = 1e-12  # ngspice's default, where [spice] options give none
EXTRACTED = "build/extracted/{cell}.spice"
SCHEMATIC = "netlist/{cell}.spice"
OUT = "build/characterisation"

# GRID
SLEWS_NS = (0.01, 0.023, 0.053, 0.122, 0.28, 0.65, 1.5)
LOADS_PF = (0.0005, 0.0012, 0.0029, 0.007, 0.0168, 0.0404, 0.097)  # per unit of drive
SCREEN_POINTS = ((0, 0), (3, 3), (6, 6))
CAPACITANCE_POINT = (3, 3)

# THRESHOLDS
DELAY_SHARE = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# TRANSIENT
STEPS_PER_EDGE = 500
OUTPUT_EDGE_NS_PER_PF = 40.0  # per unit of drive

# A step of exactly 1 ps falls on the input edges' breakpoints within rounding,
# where ngspice aborts with its time step too small, so the least step and the
# reference's largest sit just under 1 ps.
LEAST_STEP_NS = 0.00099
START_NS = 0.1
SETTLE_NS = 0.3
SETTLE_NS_PER_PF = 60.0  # per unit of drive, four time constants at ss_n40C_1v60
SETTLED_SHARE = 0.02

# A run whose outputs have not crossed or settled by the end of a window runs
# again with every window doubled, at most this often, and then fails. Once
# grown, it is taken only where its delays, slews and input charges agree with
# those of the window before within a tenth of signoff's tolerance, because an
# internal node can still move after the outputs have settled.
WINDOW_GROWTHS = 5
WINDOW_AGREEMENT = 0.1
TOLERANCE_SHARE = 0.05  # signoff's arcs: 5% or 2 ps
TOLERANCE_FLOOR_NS = 0.002

QUANTITIES = "dsqchv"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class CharacterisationError(Exception):
    pass


# WAVEFORM

@dataclass(frozen=True)
class Waveform:
    points: tuple  # (time, share of swing), time in any unit

    def __post_init__(self):
        times = [t for t, _ in self.points]
        shares = [v for _, v in self.points]
        if len(self.points) < 2 or shares[0] != 0 or shares[-1] != 1:
            raise CharacterisationError(f"waveform {self.points}: must run from share 0 to share 1")
        if any(b <= a for a, b in zip(times, times[1:])) or any(b < a for a, b in zip(shares, shares[1:])):
            raise CharacterisationError(f"waveform {self.points}: times must rise and shares must not fall")

    def crossing(self, share):
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if v0 <= share <= v1 and v1 > v0:
                return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
        raise CharacterisationError(f"waveform never reaches {share}")

    def scale(self, lower=SLEW_LOWER, upper=SLEW_UPPER):
        """Factors of the slew at which each point lies, the edge starting at 0."""
        span = self.crossing(upper) - self.crossing(lower)
        start = self.points[0][0]
        return [((t - start) / span, v) for t, v in self.points]

    def crossing_factor(self, share):
        """Where the edge crosses share, as a factor of the slew from its start."""
        span = self.crossing(SLEW_UPPER) - self.crossing(SLEW_LOWER)
        return (self.crossing(share) - self.points[0][0]) / span

    def duration(self, slew):
        return self.scale()[-1][0] * slew


WAVEFORM_SHARES = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98)
WAVEFORM_SETTLE_NS = 2.0
WAVEFORM_STEPS = 400


def waveform_deck(corner, inv):
    """inv_1 driving inv_1, which drives four inv_1 inputs, from a ramp of each grid slew.

    The middle inv_1's output is read.
    """
    vdd = corner.vdd
    cell = library.PREFIX + "inv_1"
    lines = [f"* inv_1 edges for the library waveform at {corner.name}"] + spice.header(corner)
    lines += [f".include {Path(inv).resolve()}", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
              ".param ramp=0.1n t1=0.2n t2=2.5n",
              "vin a 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)",
              f"xdriver a b vgnd vgnd vpwr vpwr {cell}",
              f"xcell b y vgnd vgnd vpwr vpwr {cell}"]
    lines += [f"xload{k} y load{k} vgnd vgnd vpwr vpwr {cell}" for k in range(4)]
    lines.append(".control")
    for i, slew in enumerate(SLEWS_NS):
        ramp = slew / (SLEW_UPPER - SLEW_LOWER)
        t1 = 0.2
        t2 = t1 + ramp + WAVEFORM_SETTLE_NS
        stop = t2 + ramp + WAVEFORM_SETTLE_NS
        step = max(ramp, 0.1) / WAVEFORM_STEPS
        lines += [f"alterparam ramp={number(ramp * 1e-9)}", f"alterparam t1={number(t1 * 1e-9)}",
                  f"alterparam t2={number(t2 * 1e-9)}", "reset",
                  f"tran {number(step * 1e-9)} {number(stop * 1e-9)} 0 {number(step * 1e-9)}"]
        for edge, start, direction in (("r", t1, "rise"), ("f", t2, "fall")):
            for k, share in enumerate(WAVEFORM_SHARES):
                level = share if direction == "rise" else 1 - share
                name = f"{edge}{i}_{k}"
                lines.append(f"meas tran {name} when v(y)={level * vdd:g} td={number(start * 1e-9)} {direction}=1")
                lines.append(f'echo "@ {name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_waveform(folder=OUT, extracted=EXTRACTED):
    """The library's input edge: the mean shape of inv_1's output edges over the grid's slews.

    Each edge is scaled to its own 20% to 80% time; the result is in hundredths of that time.
    """
    corner = spice.corners()[0]
    inv = Path(extracted.format(cell=library.PREFIX + "inv_1"))
    if not inv.exists():
        raise CharacterisationError(f"no extracted inv_1 at {inv}; run signoff extract first")
    values = spice.run(waveform_deck(corner, inv), Path(folder) / "waveform", f"inv_1 edges at {corner.name}")
    lower, upper = WAVEFORM_SHARES.index(SLEW_LOWER), WAVEFORM_SHARES.index(SLEW_UPPER)
    shapes = []
    for i in range(len(SLEWS_NS)):
        for edge in "rf":
            names = [f"{edge}{i}_{k}" for k in range(len(WAVEFORM_SHARES))]
            missing = [n for n in names if n not in values]
            if missing:
                raise CharacterisationError(f"inv_1 edges at {corner.name}: no crossing for {missing[0]}")
            times = [values[n] for n in names]
            span = times[upper] - times[lower]
            shapes.append([(t - times[0]) / span for t in times])
    mean = [round(100 * sum(shape[k] for shape in shapes) / len(shapes), 1) for k in range(len(WAVEFORM_SHARES))]
    shares = [0] + list(WAVEFORM_SHARES[1:-1]) + [1]
    return Waveform(tuple(zip(mean, shares)))


def read_waveform(config=CONFIG):
    points = spice.settings(config).get("models", {}).get("waveform")
    if not points:
        raise CharacterisationError(f"{config}: no [models] waveform")
    return Waveform(tuple((float(t), float(v)) for t, v in points))


# CELLS

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict  # output pin: (text, tree)
    drive: int
    netlist: Path

    def loads(self):
        return [round(load * self.drive, 7) for load in LOADS_PF]


def subckt_ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise CharacterisationError(f"{cell}: {path} has no .subckt {cell}")


def describe_cell(cell, extracted=EXTRACTED, schematic=SCHEMATIC):
    path = Path(extracted.format(cell=cell))
    if not path.exists():
        raise CharacterisationError(f"{cell}: no extracted netlist at {path}; run signoff extract first")
    ports = subckt_ports(path, cell)
    try:
        source = netlist.read_netlist(schematic.format(cell=cell), cell)
    except (OSError, netlist.NetlistError) as error:
        raise CharacterisationError(f"{cell}: {error}") from error
    if sorted(ports) != sorted(source.ports):
        raise CharacterisationError(f"{cell}: extracted ports {ports} differ from the schematic's {source.ports}")
    texts = library.FUNCTIONS.get(library.short_name(cell))
    if texts is None:
        raise CharacterisationError(f"{cell}: no function in agcell7.library.FUNCTIONS")
    inputs = [p for p in source.ports if source.directions.get(p) == "I"]
    outputs = [p for p in source.ports if source.directions.get(p) == "O"]
    if sorted(texts) != sorted(outputs):
        raise CharacterisationError(f"{cell}: functions for {sorted(texts)}, outputs {outputs}")
    trees = {}
    for pin, text in texts.items():
        tree = functions.parse(text)
        if not functions.pins(tree) <= set(inputs):
            raise CharacterisationError(f"{cell}: function of {pin} names pins that are not inputs")
        trees[pin] = (text, tree)
    others = set(ports) - set(inputs) - set(outputs)
    if not others <= set(SUPPLIES):
        raise CharacterisationError(f"{cell}: ports {sorted(others - set(SUPPLIES))} are neither signals nor supplies")
    return Cell(cell, ports, inputs, outputs, trees, library.drive(cell), path)


# ARCS

@dataclass(frozen=True)
class State:
    values: tuple  # (pin, value) of the side inputs

    @property
    def key(self):
        return functions.when(dict(self.values)) or "-"


@dataclass
class Arc:
    related: str
    output: str
    states: list  # side states in which the output follows the input
    senses: dict  # state key: True where the output rises with the input

    @property
    def key(self):
        return (self.related, self.output, sense(self))


def arcs(cell):
    found = []
    for output in cell.outputs:
        _, tree = cell.functions[output]
        for related in cell.inputs:
            side = [p for p in cell.inputs if p != related]
            states, senses = [], {}
            for values in functions.states(side):
                low = functions.evaluate(tree, {**values, related: 0})
                high = functions.evaluate(tree, {**values, related: 1})
                if low != high:
                    state = State(tuple(values.items()))
                    states.append(state)
                    senses[state.key] = high
            # An exclusive or gives one arc of each sense, as the kit's xor2 does.
            for rising in (True, False):
                chosen = [s for s in states if senses[s.key] == rising]
                if chosen:
                    found.append(Arc(related, output, chosen, {s.key: rising for s in chosen}))
    return found


def quiet_states(cell, pin):
    """States of the other inputs in which no output moves when pin toggles."""
    side = [p for p in cell.inputs if p != pin]
    found = []
    for values in functions.states(side):
        if all(functions.evaluate(tree, {**values, pin: 0}) == functions.evaluate(tree, {**values, pin: 1})
               for _, tree in cell.functions.values()):
            found.append(State(tuple(values.items())))
    return found


def sense(arc):
    rising = set(arc.senses.values())
    if rising == {True}:
        return "positive_unate"
    if rising == {False}:
        return "negative_unate"
    return "non_unate"


def slowest(delays):
    """The side state whose delays, summed over the screening points, are largest.

    delays maps a state key to its delays at each point; equal sums keep the first key.
    """
    if not delays:
        raise CharacterisationError("no side state to choose from")
    best = None
    for key, values in delays.items():
        if not values or any(v is None or v <= 0 for v in values):
            raise CharacterisationError(f"side state {key}: delays {values} are not all positive")
        if best is None or sum(values) > sum(delays[best]):
            best = key
    return best


# DECK

@dataclass
class Run:
    name: str
    arc: Arc
    state: State
    point: tuple  # slew index, load index
    slew: float  # ns
    load: float  # pF
    window: float  # ns, from one input edge to the next
    edges: tuple = (1, 2)  # input edges simulated: 1 rises, 2 falls


@dataclass
class QuietRun:
    name: str
    pin: str
    state: State
    slew: float  # ns
    load: float  # pF, the least, on every output
    window: float  # ns


@dataclass
class Job:
    cell: Cell
    corner: spice.Corner
    waveform: Waveform
    folder: Path
    runs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)  # input states
    quiet: list = field(default_factory=list)  # input edges that move no output
    steps: int = STEPS_PER_EDGE
    output_floor: float = OUTPUT_EDGE_NS_PER_PF
    least_step: float = LEAST_STEP_NS
    most_step: float = None  # ns, a ceiling for reference runs
    regrown: int = 0  # runs simulated again in a longer window or on their falling edge alone

    def label(self):
        return f"{self.cell.name} at {self.corner.name}"


def plan_run(name, cell, arc, state, point, waveform, input_edges=(1, 2)):
    slew = SLEWS_NS[point[0]]
    load = cell.loads()[point[1]]
    window = waveform.duration(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load / cell.drive
    return Run(name, arc, state, point, slew, load, round(window, 6), tuple(input_edges))


def input_edge(arc, key, direction):
    """The input edge, 1 rising or 2 falling, that moves the output in direction with side state key."""
    return 1 if (direction == "rise") == arc.senses[key] else 2


def output_rises(run, edge):
    """True where the run's output rises on input edge 1 (rising) or 2 (falling)."""
    rises_first = run.arc.senses[run.state.key]
    return rises_first if edge == 1 else not rises_first


def edge_points(waveform, t1, t2, slew, swing):
    """Times and levels in s and V of an edge that rises by swing at t1 and falls back at t2."""
    points = [(0.0, 0.0)]
    for start, rising in ((t1, True), (t2, False)):
        for factor, share in waveform.scale():
            points.append(((start + factor * slew) * 1e-9, swing * (share if rising else 1 - share)))
    return points


def circuit(job):
    """The cell, its supplies, a DC and an edge source on each input and a load on each output.

    Each run sets the sources and loads with alter, which takes effect without the
    reset that alterparam needs; a reset costs a full adder 0.25 s.
    """
    cell = job.cell
    lines = [f"* {job.label()}"] + spice.header(job.corner)
    lines.append(f".include {cell.netlist.resolve()}")
    lines += ["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    still = " ".join(f"{k}p 0" for k in range(len(edge_points(job.waveform, 0, 1, 1, 0))))
    for pin in cell.inputs:
        lines.append(f"vdc_{pin} {pin} e_{pin} 0")
        lines.append(f"vedge_{pin} e_{pin} 0 pwl({still})")
    nodes = [SUPPLIES.get(port, port) for port in cell.ports]
    lines.append(f"xcell {' '.join(nodes)} {cell.name}")
    for pin in cell.outputs:
        lines.append(f"cl_{pin} {pin} 0 1f")
    return lines


def source_lines(pin, level, points):
    values = " ".join(f"{number(t)} {number(v)}" for t, v in points)
    return [f"alter @vdc_{pin}[dc] = {number(level)}", f"alter @vedge_{pin}[pwl] = [ {values} ]"]


def number(value):
    return f"{value:.6e}"


def time_step(job, run):
    """A fixed share of the longer of the input edge and an output edge set by the load, and no less than least_step.

    A step bound to a fast input edge alone would hold the whole settling window to
    a fraction of a picosecond. At 40 ns/pF and 500 steps, the fastest 20% to 80%
    edge at the largest load (inv_1 falling at ff_n40C_1v95, 0.45 ns) still takes
    over 50 steps, and 0.99 ps is an eighth of the fastest edge in the library.
    """
    edge = max(job.waveform.duration(run.slew), job.output_floor * run.load / job.cell.drive)
    step = max(edge / job.steps, job.least_step)
    return step if job.most_step is None else min(step, job.most_step)


def stimulus_lines(job, title, switching, side, loads, slew, window, falling_first=False):
    """Parameters of one transient, both input edges and their windows; returns the lines and the times.

    With falling_first, the switching input starts high and falls at t1 with the
    shape of the usual falling edge.
    """
    t1 = START_NS
    t2 = t1 + window
    t3 = t2 + window
    vdd = job.corner.vdd
    lines = [f"* {title}"]
    for pin in job.cell.inputs:
        level = (1 if falling_first else 0) if pin == switching else side[pin]
        swing = (-1 if falling_first else 1) if pin == switching else 0
        lines += source_lines(pin, level * vdd, edge_points(job.waveform, t1, t2, slew, swing * vdd))
    for pin in job.cell.outputs:
        lines.append(f"alter @cl_{pin}[capacitance] = {number(loads[pin] * 1e-12)}")
    return lines, (t1, t2, t3)


# ngspice keeps every transient's vectors; a full adder's reference runs reached
# 12 GB before the system stopped them, so each run's are dropped once printed.
FREE = ["destroy all"]


def transient(step, stop):
    # The run goes one step past the last window, where a find at its very end would fail.
    return [f"tran {number(step * 1e-9)} {number((stop + step) * 1e-9)} 0 {number(step * 1e-9)}"]


def run_lines(job, run):
    cell, vdd = job.cell, job.corner.vdd
    loads = {pin: run.load if pin == run.arc.output else cell.loads()[0] for pin in cell.outputs}
    lines, (t1, t2, t3) = stimulus_lines(
        job, f"{run.name}: {run.arc.related} to {run.arc.output}, {run.state.key}, point {run.point}",
        run.arc.related, dict(run.state.values), loads, run.slew, run.window, falling_first=run.edges == (2,))
    windows = {1: (t1, t2), 2: (t2, t3)} if run.edges == (1, 2) else {run.edges[0]: (t1, t2)}
    lines += transient(time_step(job, run), max(end for _, end in windows.values()))

    related, output = run.arc.related, run.arc.output
    half = job.waveform.crossing_factor(DELAY_SHARE) * run.slew
    for edge, (start, end) in windows.items():
        input_edge = "rise" if edge == 1 else "fall"
        rises = output_rises(run, edge)
        direction = "rise" if rises else "fall"
        first, second = (SLEW_LOWER, SLEW_UPPER) if rises else (SLEW_UPPER, SLEW_LOWER)
        td = number(start * 1e-9)
        name = f"{run.name}_{edge}"
        lines += [
            f"meas tran {name}_d trig v({related}) val={DELAY_SHARE * vdd:g} td={td} {input_edge}=1 "
            f"targ v({output}) val={DELAY_SHARE * vdd:g} td={td} {direction}=1",
            f"meas tran {name}_s trig v({output}) val={first * vdd:g} td={td} {direction}=1 "
            f"targ v({output}) val={second * vdd:g} td={td} {direction}=1",
            f"meas tran {name}_q integ i(vpwr) from={td} to={number(end * 1e-9)}",
            f"meas tran {name}_c integ i(vdc_{related}) from={td} to={number(end * 1e-9)}",
            f"meas tran {name}_h integ i(vdc_{related}) from={td} to={number((start + half) * 1e-9)}",
            f"meas tran {name}_v find v({output}) at={number(end * 1e-9)}",
        ]
        for k in other_outputs(job.cell, run):
            lines.append(f"meas tran {name}_o{k} find v({job.cell.outputs[k]}) at={number(end * 1e-9)}")
        for quantity in run_quantities(job.cell, run):
            lines.append(f'echo "@ {name}_{quantity} = $&{name}_{quantity}"')
    return lines + FREE


def other_outputs(cell, run):
    """Indices of the outputs other than the arc's, each read at the end of every window."""
    return [k for k, pin in enumerate(cell.outputs) if pin != run.arc.output]


def run_quantities(cell, run):
    return list(QUANTITIES) + [f"o{k}" for k in other_outputs(cell, run)]


def quiet_lines(job, run):
    cell = job.cell
    lines, (t1, t2, t3) = stimulus_lines(
        job, f"{run.name}: {run.pin} with {run.state.key}, slew {run.slew} ns", run.pin,
        dict(run.state.values), {pin: run.load for pin in cell.outputs}, run.slew, run.window)
    lines += transient(time_step(job, run), t3)
    for edge, (start, end) in enumerate(((t1, t2), (t2, t3)), start=1):
        name = f"{run.name}_{edge}"
        lines.append(f"meas tran {name}_q integ i(vpwr) from={number(start * 1e-9)} to={number(end * 1e-9)}")
        lines.append(f'echo "@ {name}_q = $&{name}_q"')
        for k, pin in enumerate(cell.outputs):
            lines.append(f"meas tran {name}_v{k} find v({pin}) at={number(end * 1e-9)}")
            lines.append(f'echo "@ {name}_v{k} = $&{name}_v{k}"')
    return lines + FREE


def quiet_names(job, run):
    return [f"{run.name}_{edge}_{q}" for edge in (1, 2)
            for q in ["q"] + [f"v{k}" for k in range(len(job.cell.outputs))]]


def leakage_lines(job, index, values):
    lines = [f"* leakage {functions.when(values)}"]
    for pin in job.cell.inputs:
        lines += source_lines(pin, values[pin] * job.corner.vdd, edge_points(job.waveform, START_NS, 10, 1, 0))
    lines += ["op", f"let leak{index} = -i(vpwr)", f'echo "@ leak{index} = $&leak{index}"']
    return lines


def deck(job):
    lines = circuit(job) + [".control"]
    for run in job.runs:
        lines += run_lines(job, run)
    for run in job.quiet:
        lines += quiet_lines(job, run)
    for index, values in enumerate(job.leakage):
        lines += leakage_lines(job, index, values)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def describer(job):
    runs = {run.name: run for run in job.runs}
    quantities = {"d": "50% delay", "s": "20% to 80% slew", "q": "supply charge", "c": "input charge",
                  "h": "input charge to 50%", "v": "settled output"}

    quiet = {run.name: run for run in job.quiet}

    def describe(measure):
        parts = measure.split("_")
        if parts[0] in quiet:
            run = quiet[parts[0]]
            edge = "rise" if parts[1:2] == ["1"] else "fall"
            return f"input {run.pin} {edge} with {run.state.key}, slew {run.slew} ns, no output moving"
        run = runs.get(parts[0])
        if run is None or len(parts) != 3:
            return measure
        edge = "input rise" if parts[1] == "1" else "input fall"
        quantity = quantities.get(parts[2], parts[2])
        if parts[2][:1] == "o" and parts[2][1:].isdigit() and int(parts[2][1:]) < len(job.cell.outputs):
            quantity = f"settled {job.cell.outputs[int(parts[2][1:])]}"
        return (f"arc {run.arc.related} to {run.arc.output} ({run.state.key}), {edge}, "
                f"slew {run.slew} ns, load {run.load} pF: {quantity}")
    return describe


def crossings(runs):
    """The measures of each run that find a crossing, which fail where the window is too short."""
    return {f"{run.name}_{edge}_{q}" for run in runs for edge in run.edges for q in "ds"}


def off_rail(level, rail, vdd):
    return abs(level - rail) > SETTLED_SHARE * vdd


def unsettled(job, run, edge, values):
    """Why the outputs of one edge of a run have not settled by its window's end, or None."""
    cell, vdd = job.cell, job.corner.vdd
    name = f"{run.name}_{edge}"
    missing = [q for q in run_quantities(cell, run) if f"{name}_{q}" not in values]
    if missing:
        return f"no value of {name}_{missing[0]}"
    rail = vdd if output_rises(run, edge) else 0.0
    if off_rail(values[f"{name}_v"], rail, vdd):
        return f"{run.arc.output} at {values[name + '_v']:.3f} V, not settled to {rail} V"
    state = {**dict(run.state.values), run.arc.related: 1 if edge == 1 else 0}
    for k in other_outputs(cell, run):
        pin = cell.outputs[k]
        rail = vdd if functions.evaluate(cell.functions[pin][1], state) else 0.0
        if off_rail(values[f"{name}_o{k}"], rail, vdd):
            return f"{pin} at {values[f'{name}_o{k}']:.3f} V, not settled to {rail} V"
    return None


def settled(job, run, values):
    return all(unsettled(job, run, edge, values) is None for edge in run.edges)


def figures_of(run, values):
    """The run's delays, slews and input charges to 50%, which a longer window must not change."""
    return {f"{run.name}_{edge}_{q}": values[f"{run.name}_{edge}_{q}"] for edge in run.edges for q in "dsh"}


def agree(earlier, later):
    """True where each figure of the later window lies within WINDOW_AGREEMENT of signoff's tolerance of the earlier."""
    for name, value in later.items():
        before = earlier[name]
        if name.endswith("_h"):
            allowed = TOLERANCE_SHARE * abs(before)
        else:
            allowed = max(TOLERANCE_FLOOR_NS * 1e-9, TOLERANCE_SHARE * abs(before))
        if abs(value - before) > WINDOW_AGREEMENT * allowed:
            return False
    return True


def first_edge_agrees(run, earlier, values):
    """True where the rising edge's figures of the last window agree with those of the window before."""
    before = earlier.get(run.name)
    if before is None:
        return False
    first = f"{run.name}_1_"
    later = figures_of(run, values)
    return agree({k: v for k, v in before.items() if k.startswith(first)},
                 {k: v for k, v in later.items() if k.startswith(first)})


def simulate(job):
    """The values of every run, each in a window long enough for its outputs to settle.

    A run that misses a crossing or ends off a rail runs again, with the others
    that did, in a window twice as long, until it settles in two windows in a
    row with figures that agree. After WINDOW_GROWTHS growths a run whose
    falling edge alone still moves runs that edge alone, and any other fails.
    """
    describe = describer(job)
    folder = job.folder
    values = spice.run(deck(job), folder, job.label(), describe, crossings(job.runs))
    growing = [run for run in job.runs if not settled(job, run, values)]
    earlier = {}
    for growth in range(1, WINDOW_GROWTHS + 1):
        if not growing:
            break
        earlier = {run.name: figures_of(run, values) if settled(job, run, values) else None for run in growing}
        for run in growing:
            run.window = round(2 * run.window, 6)
        job.regrown += len(growing)
        values = {name: value for name, value in values.items() if name.split("_")[0] not in earlier}
        folder = job.folder / f"window{growth}"
        again = replace(job, folder=folder, runs=growing, leakage=[], quiet=[])
        values.update(spice.run(deck(again), folder, job.label(), describe, crossings(growing)))
        growing = [run for run in growing if not settled(job, run, values) or earlier[run.name] is None
                   or not agree(earlier[run.name], figures_of(run, values))]

    # A falling edge can start where the rising edge left a node floating, and
    # then reads later in each longer window while the node leaks. Where only
    # that second edge still moves, it runs once more alone, from the DC
    # operating point of its starting state, which is that state long after.
    alone = [replace(run, edges=(2,)) for run in growing
             if run.edges == (1, 2) and settled(job, run, values) and first_edge_agrees(run, earlier, values)]
    if alone:
        job.regrown += len(alone)
        folder = job.folder / "alone"
        again = replace(job, folder=folder, runs=alone, leakage=[], quiet=[])
        values.update(spice.run(deck(again), folder, job.label(), describe, crossings(alone)))
        names = {run.name for run in alone}
        growing = [run for run in growing if run.name not in names] + [
            run for run in alone if not settled(job, run, values)]

    for run in growing:
        for edge in run.edges:
            name = f"{run.name}_{edge}"
            where = f"{job.label()}: {describe(name + '_d').rsplit(': ', 1)[0]}"
            lost = [q for q in "ds" if f"{name}_{q}" not in values]
            if lost:
                raise SimulationError(f"{job.label()}: {describe(f'{name}_{lost[0]}')}: the measure finds no "
                                      f"crossing in a {run.window} ns window; see {folder / 'run.log'}")
            reason = unsettled(job, run, edge, values)
            if reason:
                raise CharacterisationError(f"{where}: {reason} within the {run.window} ns window")
        first = f"{run.name}_{run.edges[0]}_d"
        raise CharacterisationError(f"{job.label()}: {describe(first).rsplit(': ', 1)[0]}: delays, "
                                    f"slews or input charges still move between the {run.window / 2:g} and "
                                    f"{run.window:g} ns windows")

    expected = [f"{run.name}_{edge}_{q}" for run in job.runs for edge in run.edges for q in run_quantities(job.cell, run)]
    expected += [name for run in job.quiet for name in quiet_names(job, run)]
    expected += [f"leak{i}" for i in range(len(job.leakage))]
    missing = [name for name in expected if name not in values]
    if missing:
        raise CharacterisationError(f"{job.label()}: {describe(missing[0])}: no value in {folder / 'run.log'}")
    return values


# MEASURES

@dataclass
class Edge:
    delay: float  # ns
    slew: float  # ns
    energy: float  # pJ, internal
    charge: float  # pC into the switching input
    half_charge: float  # pC into it until it crosses 50%
    output_rises: bool
    input_rises: bool = True


def edges(job, run, values, leakage):
    """The edges of one run, checked, with the internal energy of each."""
    vdd = job.corner.vdd
    side = dict(run.state.values)
    found = []
    for edge in run.edges:
        rises = output_rises(run, edge)
        input_level = 1 if edge == 1 else 0
        name = f"{run.name}_{edge}"
        where = f"{job.label()}: {describer(job)(name + '_d').rsplit(':', 1)[0]}"
        delay = values[f"{name}_d"] * 1e9
        slew = abs(values[f"{name}_s"]) * 1e9
        reason = unsettled(job, run, edge, values)
        if reason:
            raise CharacterisationError(f"{where}: {reason} within the {run.window} ns window")
        if slew <= 0:
            raise CharacterisationError(f"{where}: slew {slew} ns must be positive")
        state = {**side, run.arc.related: input_level}
        leak = leakage[functions.when({p: state[p] for p in job.cell.inputs})]
        supply = -values[f"{name}_q"] * vdd * 1e12
        energy = supply - leak * 1e-9 * run.window * 1e-9 * 1e12
        if rises:
            energy -= run.load * vdd * vdd
        charge = values[f"{name}_c"] * 1e12
        if (charge < 0) != (input_level == 1):
            raise CharacterisationError(f"{where}: input charge {charge:.4g} pC has the wrong sign")
        found.append(Edge(delay, slew, energy, abs(charge), abs(values[f"{name}_h"] * 1e12), rises,
                          input_level == 1))
    return found


def quiet_energies(job, run, values, leakage):
    """Supply energy of the input's rise and fall, less leakage, in pJ, with every output checked still."""
    vdd = job.corner.vdd
    side = dict(run.state.values)
    found = []
    for edge, level in ((1, 1), (2, 0)):
        name = f"{run.name}_{edge}"
        state = {**side, run.pin: level}
        for k, (pin, (_, tree)) in enumerate(job.cell.functions.items()):
            rail = vdd if functions.evaluate(tree, state) else 0.0
            settled = values[f"{name}_v{k}"]
            if off_rail(settled, rail, vdd):
                raise CharacterisationError(f"{job.label()}: {describer(job)(name + '_q')}: {pin} at "
                                            f"{settled:.3f} V, not {rail} V")
        leak = leakage[functions.when({p: state[p] for p in job.cell.inputs})]
        supply = -values[f"{name}_q"] * vdd * 1e12
        found.append(supply - leak * 1e-9 * run.window * 1e-9 * 1e12)
    return found


def leakage_floor_nw(corner, config=CONFIG):
    """gmin across the supply, the least leakage the simulation can tell from none."""
    found = re.search(r"\bgmin\s*=\s*(\S+)", spice.options(config))
    gmin = float(found.group(1)) if found else NGSPICE_GMIN
    return gmin * corner.vdd ** 2 * 1e9


def leakage_values(job, values):
    found = {}
    floor = leakage_floor_nw(job.corner)
    for index, state in enumerate(job.leakage):
        power = values[f"leak{index}"] * job.corner.vdd * 1e9

        # A cell with no inputs may have no path between its supplies at all, as
        # a tie cell has; its leakage is then taken at the floor, as the kit
        # takes conb_1's.
        if not job.cell.inputs and abs(power) < floor:
            power = floor
        if power <= 0:
            raise CharacterisationError(f"{job.label()}: leakage {functions.when(state)} reads {power:.4g} nW")
        found[functions.when(state)] = power
    return found


# CHARACTERISATION

def screen(cell, corner, waveform, folder, stepping):
    """The slowest side state of each arc and output edge, from three grid points.

    Returns the choices, the count of screening runs, the screened delays and the
    count of runs simulated again in a longer window.
    """
    choices = {}
    job = Job(cell, corner, waveform, Path(folder) / "screen", **stepping)
    for arc in arcs(cell):
        if len(arc.states) == 1:
            key = arc.states[0].key
            choices[arc.key] = {"rise": key, "fall": key}
            continue
        for state in arc.states:
            for point in SCREEN_POINTS:
                name = f"s{len(job.runs)}"
                job.runs.append(plan_run(name, cell, arc, state, point, waveform))
    if not job.runs:
        return choices, 0, {}, 0
    job.leakage = functions.states(cell.inputs)
    values = simulate(job)
    leakage = leakage_values(job, values)
    delays = {}
    for run in job.runs:
        for edge in edges(job, run, values, leakage):
            direction = "rise" if edge.output_rises else "fall"
            key = run.arc.key
            delays.setdefault(key, {}).setdefault(direction, {}).setdefault(run.state.key, []).append(edge.delay)
    for key, by_edge in delays.items():
        choices[key] = {direction: slowest(by_state) for direction, by_state in by_edge.items()}
    screened = {" ".join(key): by_edge for key, by_edge in delays.items()}
    return choices, len(job.runs), screened, job.regrown


def grid(values):
    return [[values[(i, j)] for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]


def characterise(cell_name, corner, waveform, out=OUT, extracted=EXTRACTED, schematic=SCHEMATIC, stepping=None):
    """Tables, capacitance, energy and leakage of one cell at one corner; stepping overrides Job's step fields."""
    started = time.monotonic()
    cell = describe_cell(cell_name, extracted, schematic)
    folder = Path(out) / corner.name / cell.name
    stepping = stepping or {}
    choices, screened, screened_delays, regrown = screen(cell, corner, waveform, folder, stepping)

    job = Job(cell, corner, waveform, folder / "grid", **stepping)
    job.leakage = functions.states(cell.inputs)
    chosen = {}
    for arc in arcs(cell):
        wanted = choices[arc.key]
        for key in dict.fromkeys(wanted.values()):
            state = next(s for s in arc.states if s.key == key)

            # A state that is slowest for one output edge only is run on that edge alone.
            needed = sorted({input_edge(arc, key, direction) for direction in wanted if wanted[direction] == key})
            for i in range(len(SLEWS_NS)):
                for j in range(len(LOADS_PF)):
                    run = plan_run(f"g{len(job.runs)}", cell, arc, state, (i, j), waveform, needed)
                    job.runs.append(run)
                    chosen[(*arc.key, key, (i, j))] = run
    for pin in cell.inputs:
        for state in quiet_states(cell, pin):
            for i, slew in enumerate(SLEWS_NS):
                window = waveform.duration(slew) + SETTLE_NS
                job.quiet.append(QuietRun(f"p{len(job.quiet)}", pin, state, slew, cell.loads()[0], round(window, 6)))
    values = simulate(job)
    leakage = leakage_values(job, values)

    input_power = {}
    for run in job.quiet:
        rise, fall = quiet_energies(job, run, values, leakage)
        entry = input_power.setdefault(run.pin, {}).setdefault(run.state.key, {"rise_power": [], "fall_power": []})
        entry["rise_power"].append(rise)
        entry["fall_power"].append(fall)

    timing, capacitance = [], {}
    for arc in arcs(cell):
        wanted = choices[arc.key]
        tables = {}
        for direction in ("rise", "fall"):
            key = wanted[direction]
            found = {}
            for i in range(len(SLEWS_NS)):
                for j in range(len(LOADS_PF)):
                    run = chosen[(*arc.key, key, (i, j))]
                    edge = next(e for e in edges(job, run, values, leakage) if e.output_rises == (direction == "rise"))
                    found[(i, j)] = edge
            tables[f"cell_{direction}"] = grid({p: e.delay for p, e in found.items()})
            tables[f"{direction}_transition"] = grid({p: e.slew for p, e in found.items()})
            tables[f"{direction}_power"] = grid({p: e.energy for p, e in found.items()})
        timing.append({"related_pin": arc.related, "pin": arc.output, "timing_sense": sense(arc),
                       "states": wanted, "tables": tables})
        if arc.related not in capacitance:
            found = {}
            for key in dict.fromkeys([wanted["rise"], wanted["fall"]]):
                for edge in edges(job, chosen[(*arc.key, key, CAPACITANCE_POINT)], values, leakage):
                    found.setdefault("rise" if edge.input_rises else "fall", edge)
            capacitance[arc.related] = {direction: found[direction].half_charge / (corner.vdd * DELAY_SHARE)
                                        for direction in ("rise", "fall")}

    missing = set(cell.inputs) - set(capacitance)
    if missing:
        raise CharacterisationError(f"{cell.name}: inputs {sorted(missing)} reach no output")
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "drive": cell.drive,
        "slews_ns": list(SLEWS_NS),
        "loads_pf": cell.loads(),
        "inputs": cell.inputs,
        "outputs": {pin: cell.functions[pin][0] for pin in cell.outputs},
        "capacitance_pf": capacitance,
        "leakage_nw": leakage,
        "timing": timing,
        "input_power": input_power,
        "screening_ns": screened_delays,
        "runs": {"screen": screened, "grid": len(job.runs), "quiet": len(job.quiet), "leakage": len(job.leakage),
                 "regrown": regrown + job.regrown},
        "seconds": round(time.monotonic() - started, 1),
    }


# STEP CHECK

# The reference takes 1000 steps on the input edge alone and never a step over 0.99 ps.
REFERENCE = {"steps": 1000, "output_floor": 0.0, "least_step": 0.0, "most_step": LEAST_STEP_NS}


def table_error(table, reference):
    """Worst difference over signoff's tolerance, the larger of 5% and 2 ps."""
    return max(abs(x - y) / max(TOLERANCE_FLOOR_NS, TOLERANCE_SHARE * abs(y))
               for row, reference_row in zip(table, reference) for x, y in zip(row, reference_row))


def step_check(cell, corner, waveform, out=OUT, extracted=EXTRACTED):
    """The delay and slew tables at the library's step against the reference step."""
    found = characterise(cell, corner, waveform, Path(out) / "steps" / "library", extracted)
    reference = characterise(cell, corner, waveform, Path(out) / "steps" / "reference", extracted, stepping=REFERENCE)
    errors = {}
    for arc, reference_arc in zip(found["timing"], reference["timing"]):
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            name = f"{arc['related_pin']}-{arc['pin']} {key}"
            errors[name] = table_error(arc["tables"][key], reference_arc["tables"][key])
    return errors, found["seconds"], reference["seconds"]


def result_path(out, corner, cell):
    return Path(out) / corner / f"{cell}.json"


def characterise_all(cells, corners, workers, out=OUT, config=CONFIG, extracted=EXTRACTED):
    waveform = read_waveform(config)
    jobs = [(cell, corner) for corner in corners for cell in cells]

    def one(item):
        cell, corner = item
        result = characterise(cell, corner, waveform, out, extracted)
        path = result_path(out, corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agcell7.characterise")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--extracted", default=EXTRACTED,
                        help="netlist of each cell, {cell} standing for its name; default: signoff extract's")
    parser.add_argument("--corner", action="append", help="a corner's name; default: every locked corner")
    parser.add_argument("--waveform", action="store_true",
                        help="measure inv_1's edge and print it as [models] waveform")
    parser.add_argument("--step-check", action="store_true",
                        help="compare each cell's tables with a reference of 1000 steps on the input edge, none over 0.99 ps")
    parser.add_argument("cells", nargs="*", default=library.LOGIC_CELLS)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.step_check:
            corners = [spice.corner(name) for name in arguments.corner or [spice.corners()[0].name]]
            waveform = read_waveform()
            for corner in corners:
                for cell in arguments.cells:
                    errors, seconds, reference_seconds = step_check(cell, corner, waveform, arguments.out,
                                                                    arguments.extracted)
                    worst = max(errors, key=errors.get)
                    print(f"{cell} {corner.name}: worst {worst}, {errors[worst]:.3f} of signoff's tolerance; "
                          f"{seconds} s against {reference_seconds} s")
            return 0
        if arguments.waveform:
            shape = measure_waveform(arguments.out)
            print("waveform = [" + ", ".join(f"[{t:g}, {v:g}]" for t, v in shape.points) + "]")
            return 0
        corners = spice.corners()
        if arguments.corner:
            corners = [spice.corner(name) for name in arguments.corner]
        results = characterise_all(arguments.cells, corners, arguments.workers, arguments.out,
                                   extracted=arguments.extracted)
    except (CharacterisationError, SimulationError, functions.FunctionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        runs = result["runs"]
        print(f"{result['cell']} {result['corner']}: {runs['screen']} screening, {runs['grid']} grid, "
              f"{runs['quiet']} quiet-output and {runs['leakage']} leakage runs, {runs['regrown']} run again "
              f"in a longer window or on their falling edge alone, in {result['seconds']} s")
    total = sum(r["runs"]["screen"] + r["runs"]["grid"] + r["runs"]["quiet"] + r["runs"]["regrown"] for r in results)
    print(f"characterisation: {len(results)} jobs, {total} transients, {arguments.workers} workers, "
          f"{time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
