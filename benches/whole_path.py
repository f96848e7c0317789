import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from agcell7 import characterise, liberty, spice
from agcell7.characterise import CharacterisationError
from agcell7.liberty import LibertyError
from agcell7.spice import SimulationError

LIBERTY = "lib/agcell7_{corner}.lib"
STAGES_CSV = "stages.csv"


@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    held: tuple = ()  # (pin, net) of side inputs


@dataclass(frozen=True)
class Load:
    cell: str
    pin: str
    count: int


# PATH
PATH = (
    Stage("agcell7__inv_1", "A", "Y"),
    Stage("agcell7__and2_1", "A", "X", (("B", "vpwr"),)),
    Stage("agcell7__buf_2", "A", "X"),
)
LOAD = Load("agcell7__inv_1", "A", 4)
SLEW_ENTRIES = (2, 6)  # of the first stage's index_1, counted from 1

# COMPARISON
ERROR_SHARE = 0.05
ERROR_FLOOR_PS = 2.0

# TRANSIENT
START_NS = 0.1
SETTLE_FACTOR = 3.0  # times the Liberty path delay and output edge
SETTLE_NS = 0.3
SETTLED_SHARE = 0.02


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    input_rises: bool
    entry: int
    slew: float  # ns, 20% to 80% at the source

    @property
    def name(self):
        return f"{'rise' if self.input_rises else 'fall'}_slew{self.entry}"

    def describe(self):
        edge = "input rise" if self.input_rises else "input fall"
        return f"{edge} at slew entry {self.entry} ({self.slew:g} ns)"


@dataclass
class Step:
    stage: Stage
    input_rises: bool
    slew: float  # ns, at the stage's input
    load: float  # pF
    delay: float  # ns
    output_slew: float  # ns
    output_rises: bool


def edge_name(rises):
    return "rise" if rises else "fall"


# LIBERTY SUM

def timing_sense(lib, stage):
    pin = lib.one("cell", stage.cell).one("pin", stage.output)
    arcs = [g for g in pin.all("timing") if g.attributes.get("related_pin") == stage.input]
    if len(arcs) != 1:
        raise LibertyError(f"{stage.cell} {stage.input} to {stage.output}: {len(arcs)} timing groups")
    return arcs[0].attributes.get("timing_sense")


def load_capacitance(lib, path, index, load, rises):
    edge = edge_name(rises)
    if index + 1 < len(path):
        after = path[index + 1]
        return liberty.pin_capacitance(lib, after.cell, after.input, edge)
    return load.count * liberty.pin_capacitance(lib, load.cell, load.pin, edge)


def liberty_steps(lib, path, load, slew, input_rises):
    """Each stage's delay and output slew from its tables, as a static timing tool chains them."""
    steps = []
    rises = input_rises
    for index, stage in enumerate(path):
        where = f"stage {index + 1}, {stage.cell} {stage.input} to {stage.output}"
        try:
            tables = liberty.timing_tables(lib, stage.cell, stage.input, stage.output)
            sense = timing_sense(lib, stage)
            if sense not in ("positive_unate", "negative_unate"):
                raise LibertyError(f"timing_sense {sense}; the path needs unate arcs")
            output_rises = rises if sense == "positive_unate" else not rises
            capacitance = load_capacitance(lib, path, index, load, output_rises)
            edge = edge_name(output_rises)
            delay = tables[f"cell_{edge}"].lookup(slew, capacitance)
            output_slew = tables[f"{edge}_transition"].lookup(slew, capacitance)
        except LibertyError as error:
            raise BenchError(f"{where}: {error}") from error
        steps.append(Step(stage, rises, slew, capacitance, delay, output_slew, output_rises))
        slew, rises = output_slew, output_rises
    return steps


def source_slews(lib, path, entries=SLEW_ENTRIES):
    first = path[0]
    try:
        index = liberty.timing_tables(lib, first.cell, first.input, first.output)["cell_rise"].index_1
    except LibertyError as error:
        raise BenchError(f"{first.cell}: {error}") from error
    if max(entries) > len(index):
        raise BenchError(f"{first.cell} index_1 has {len(index)} entries, not {max(entries)}")
    return [(entry, index[entry - 1]) for entry in entries]


def cases(lib, path):
    return [Case(rises, entry, slew) for entry, slew in source_slews(lib, path) for rises in (True, False)]


def read_library(path, vdd, temp):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no Liberty file at {path}")
    lib = liberty.read(path)
    for key, value in (("nom_voltage", vdd), ("nom_temperature", temp)):
        text = lib.attributes.get(key)
        try:
            found = float(text)
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: {key} is {text!r}, not a number") from error
        if not abs(found - value) < 1e-6:
            raise BenchError(f"{path} has {key} {found:g}, the corner {value:g}")
    return lib


# ERROR RATIO

def error_ratio(measured_ps, summed_ps):
    return abs(measured_ps - summed_ps) / max(ERROR_SHARE * measured_ps, ERROR_FLOOR_PS)


def worst_ratio(results):
    """The largest error ratio over (measured ps, summed ps) pairs."""
    if not results:
        raise BenchError("no case to compare")
    return max(error_ratio(measured, summed) for measured, summed in results)


# DECK

def subckt_ports(netlist, cell):
    try:
        return characterise.subckt_ports(Path(netlist), cell)
    except (OSError, CharacterisationError) as error:
        raise BenchError(str(error)) from error


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell}: ports {missing} have no net in the path")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def node(index):
    return f"n{index}"


def circuit(path, load, netlist):
    lines = []
    for index, stage in enumerate(path):
        nets = dict(characterise.SUPPLIES)
        nets.update(stage.held)
        nets[stage.input] = node(index)
        nets[stage.output] = node(index + 1)
        lines.append(instance(f"xstage{index + 1}", stage.cell, subckt_ports(netlist, stage.cell), nets))
    ports = subckt_ports(netlist, load.cell)
    for k in range(1, load.count + 1):
        nets = {port: f"load{k}_{port.lower()}" for port in ports}
        nets.update(characterise.SUPPLIES)
        nets[load.pin] = node(len(path))
        lines.append(instance(f"xload{k}", load.cell, ports, nets))
    return lines


def number(value):
    return f"{value:.6e}"


def source(case, waveform, vdd):
    start, end = (0.0, vdd) if case.input_rises else (vdd, 0.0)
    points = [f"0 {start:g}"]
    for factor, share in waveform.scale():
        time = (START_NS + factor * case.slew) * 1e-9
        points.append(f"{number(time)} {start + share * (end - start):.6g}")
    return f"vsource {node(0)} 0 pwl({' '.join(points)})"


def window(case, steps, waveform):
    """Time step and stop time in ns, both from the Liberty's own edges.

    The step is a fixed share of the fastest edge on the path, so a slow source
    does not coarsen the steps on the fast edges behind it.
    """
    edges = [case.slew] + [step.output_slew for step in steps]
    time_step = min(waveform.duration(slew) for slew in edges) / characterise.STEPS_PER_EDGE
    summed = sum(step.delay for step in steps)
    stop = (START_NS + waveform.duration(case.slew)
            + SETTLE_FACTOR * (summed + waveform.duration(steps[-1].output_slew)) + SETTLE_NS)
    return time_step, stop


def crossing(net, share, rises, vdd):
    return f"v({net}) val={share * vdd:.6g} {edge_name(rises)}=1"


def measure_names(stages):
    return (["path_delay"] + [f"delay{k}" for k in range(1, stages + 1)]
            + [f"slew{k}" for k in range(stages + 1)] + ["settled"])


def measures(case, steps, vdd, stop):
    edges = [case.input_rises] + [step.output_rises for step in steps]
    half, lower, upper = characterise.DELAY_SHARE, characterise.SLEW_LOWER, characterise.SLEW_UPPER
    lines = [f"meas tran path_delay trig {crossing(node(0), half, edges[0], vdd)} "
             f"targ {crossing(node(len(steps)), half, edges[-1], vdd)}"]
    for k in range(1, len(edges)):
        lines.append(f"meas tran delay{k} trig {crossing(node(k - 1), half, edges[k - 1], vdd)} "
                     f"targ {crossing(node(k), half, edges[k], vdd)}")
    for k, rises in enumerate(edges):
        first, second = (lower, upper) if rises else (upper, lower)
        lines.append(f"meas tran slew{k} trig {crossing(node(k), first, rises, vdd)} "
                     f"targ {crossing(node(k), second, rises, vdd)}")
    lines.append(f"meas tran settled find v({node(len(steps))}) at={number(stop * 1e-9)}")
    lines += [f'echo "@ {name} = $&{name}"' for name in measure_names(len(steps))]
    return lines


def deck(case, steps, corner, vdd, header, netlist, waveform, path=PATH, load=LOAD):
    time_step, stop = window(case, steps, waveform)
    lines = [f"* whole path at {corner}, {case.describe()}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"vpwr vpwr 0 {vdd:g}",
             "vgnd vgnd 0 0",
             source(case, waveform, vdd)]
    lines += circuit(path, load, netlist)
    lines.append(".control")
    # The run goes one step past the stop time, where a find at its very end would fail.
    lines.append(f"tran {number(time_step * 1e-9)} {number((stop + time_step) * 1e-9)} 0 "
                 f"{number(time_step * 1e-9)}")
    lines += measures(case, steps, vdd, stop)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def describer(path):
    def describe(measure):
        if measure == "path_delay":
            last = path[-1]
            return f"source 50% to {last.cell} {last.output} 50%"
        if measure.startswith("delay"):
            stage = path[int(measure[5:]) - 1]
            return f"{stage.cell} {stage.input} to {stage.output} 50% delay"
        if measure.startswith("slew"):
            index = int(measure[4:])
            where = "the source" if index == 0 else f"{path[index - 1].cell} {path[index - 1].output}"
            return f"20% to 80% slew of {where}"
        return measure
    return describe


# SIMULATION

@dataclass
class Result:
    case: Case
    steps: list
    measured_ps: float
    summed_ps: float
    stage_delays_ps: list
    slews_ps: list  # the source's, then each stage output's


def simulate(case, steps, corner, vdd, header, netlist, waveform, folder, path=PATH, load=LOAD):
    label = case.describe()
    text = deck(case, steps, corner, vdd, header, netlist, waveform, path, load)
    values = spice.run(text, Path(folder) / case.name, label, describer(path))
    missing = [name for name in measure_names(len(steps)) if name not in values]
    if missing:
        raise BenchError(f"{label}: {describer(path)(missing[0])}: no value in {Path(folder) / case.name / 'run.log'}")
    rail = vdd if steps[-1].output_rises else 0.0
    if abs(values["settled"] - rail) > SETTLED_SHARE * vdd:
        raise BenchError(f"{label}: path output at {values['settled']:.3f} V, not settled to {rail:g} V")
    measured = values["path_delay"] * 1e12
    if measured <= 0:
        raise BenchError(f"{label}: measured delay {measured:.4g} ps is not positive")
    return Result(case, steps, measured, sum(step.delay for step in steps) * 1e3,
                  [values[f"delay{k + 1}"] * 1e12 for k in range(len(steps))],
                  [abs(values[f"slew{k}"]) * 1e12 for k in range(len(steps) + 1)])


def write_stages(results, path):
    rows = ["case,stage,cell,arc,input_edge,input_slew_ps,load_ff,liberty_delay_ps,measured_delay_ps,"
            "liberty_output_slew_ps,measured_output_slew_ps"]
    for result in results:
        for index, step in enumerate(result.steps):
            stage = step.stage
            rows.append(",".join([
                result.case.name, str(index + 1), stage.cell, f"{stage.input}-{stage.output}",
                edge_name(step.input_rises), f"{step.slew * 1e3:.2f}", f"{step.load * 1e3:.3f}",
                f"{step.delay * 1e3:.2f}", f"{result.stage_delays_ps[index]:.2f}",
                f"{step.output_slew * 1e3:.2f}", f"{result.slews_ps[index + 1]:.2f}"]))
    Path(path).write_text("\n".join(rows) + "\n")


def run_corner(corner, vdd, temp, header, netlist, folder, liberty_path, waveform, path=PATH, load=LOAD):
    for name, given in (("header", header), ("netlist", netlist)):
        if not Path(given).exists():
            raise BenchError(f"no {name} at {given}")
    lib = read_library(liberty_path, vdd, temp)
    results = []
    for case in cases(lib, path):
        try:
            steps = liberty_steps(lib, path, load, case.slew, case.input_rises)
        except BenchError as error:
            raise BenchError(f"{case.describe()}: {error}") from error
        results.append(simulate(case, steps, corner, vdd, header, netlist, waveform, folder, path, load))
    write_stages(results, Path(folder) / STAGES_CSV)
    return results


def figures(results):
    lines = []
    for result in results:
        lines.append(f"{result.case.name}_measured_ps = {result.measured_ps:.3f}")
        lines.append(f"{result.case.name}_summed_ps = {result.summed_ps:.3f}")
    ratio = worst_ratio([(result.measured_ps, result.summed_ps) for result in results])
    lines.append(f"error_ratio = {ratio:.4f}")
    return lines


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def number_from(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError as error:
        raise BenchError(f"{name} is {text!r}, not a number") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.whole_path")
    parser.add_argument("--liberty", default=LIBERTY, help="Liberty file, {corner} standing for the corner's name")
    parser.add_argument("--config", default=characterise.CONFIG, help="configuration holding [models] waveform")
    arguments = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or "no corner"
    try:
        corner = environment("SIGNOFF_CORNER")
        vdd, temp = number_from("SIGNOFF_VDD"), number_from("SIGNOFF_TEMP")
        results = run_corner(corner, vdd, temp, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                             environment("SIGNOFF_DIR"), arguments.liberty.format(corner=corner),
                             characterise.read_waveform(arguments.config))
        lines = figures(results)
    except (BenchError, CharacterisationError, LibertyError, SimulationError) as error:
        print(f"error: whole_path at {corner}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
