from dataclasses import dataclass, field
from pathlib import Path

from agcell7 import characterise, functions, spice
from agcell7.characterise import CharacterisationError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
EXTRACTED = "build/extracted/{cell}.spice"

# FIXTURE
DRIVER = "sky130_fd_sc_hd__inv_2"
LOAD = "sky130_fd_sc_hd__inv_1"
LOAD_COUNT = 4
FIXTURE_PINS = ("A", "Y")  # input and output of both kit inverters

# FUNCTIONS
HALF_ADDER = {"COUT": "A&B", "SUM": "A^B"}
FULL_ADDER = {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}
FUNCTIONS = {
    "agcell7__ha_1": HALF_ADDER,
    "agcell7__fa_28t_1": FULL_ADDER,
    "agcell7__and2_1": {"X": "A&B"},
    "agcell7__inv_1": {"Y": "!A"},
    "sky130_fd_sc_hd__ha_1": HALF_ADDER,
    "sky130_fd_sc_hd__fa_1": FULL_ADDER,
    "sky130_fd_sc_hd__and2_1": {"X": "A&B"},
}

# TRANSIENT
SOURCE_SLEW_NS = 0.1  # 20% to 80% of the library waveform at each driver's input
START_NS = 0.2
WINDOW_NS = 2.5
STEPS_PER_EDGE = 20  # ngspice refines each edge itself; 500 moved no figure by 0.4%
SETTLED_SHARE = 0.02
HALF = 0.5


class BenchError(Exception):
    pass


# CELLS

@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict  # output pin: parsed function
    netlist: Path


def subckt_ports(netlist, cell):
    try:
        return characterise.subckt_ports(Path(netlist), cell)
    except OSError as error:
        raise BenchError(f"{cell}: netlist {netlist} not readable: {error}") from error
    except CharacterisationError as error:
        raise BenchError(str(error)) from error


def describe_cell(name, netlist):
    texts = FUNCTIONS.get(name)
    if texts is None:
        raise BenchError(f"{name}: the bench knows no function for it")
    if not Path(netlist).exists():
        raise BenchError(f"{name}: no netlist at {netlist}")
    ports = subckt_ports(netlist, name)
    outputs = {pin: functions.parse(text) for pin, text in texts.items()}
    named = set().union(*(functions.pins(tree) for tree in outputs.values()))
    inputs = [port for port in ports if port in named]
    expected = sorted(named | set(outputs) | set(SUPPLIES))
    if sorted(ports) != expected:
        raise BenchError(f"{name}: ports {ports} of {netlist} are not {expected}")
    return Cell(name, ports, inputs, outputs, Path(netlist))


def fixture_netlist(cell, extracted):
    path = Path(extracted.format(cell=cell))
    ports = subckt_ports(path, cell) if path.exists() else None
    if ports is None:
        raise BenchError(f"{cell}: no netlist at {path}; run signoff extract first")
    if sorted(ports) != sorted(FIXTURE_PINS + SUPPLIES):
        raise BenchError(f"{cell}: ports {ports} of {path} are not an inverter's")
    return path, ports


# TRANSITIONS

@dataclass(frozen=True)
class Transition:
    pin: str
    side: tuple  # (pin, value) of the other inputs
    rises: bool

    def before(self):
        return {**dict(self.side), self.pin: int(not self.rises)}

    def after(self):
        return {**dict(self.side), self.pin: int(self.rises)}

    def side_text(self):
        return " ".join(f"{pin}={value}" for pin, value in self.side) or "no side input"

    def describe(self):
        return f"{self.pin} {'rise' if self.rises else 'fall'} with {self.side_text()}"


def tour(inputs):
    """Input states that step through every single-input transition once, from all inputs low and back.

    Each state has as many transitions out as in, so the walk is an Euler circuit of the
    directed cube (Hierholzer), and one transient holds every transition.
    """
    count = len(inputs)
    if not count:
        raise BenchError("a cell with no input has no transition")
    unused = {state: [state ^ (1 << bit) for bit in reversed(range(count))] for state in range(1 << count)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [{pin: (state >> (count - 1 - k)) & 1 for k, pin in enumerate(inputs)} for state in walk]


def transitions(inputs):
    states = tour(inputs)
    found = []
    for before, after in zip(states, states[1:]):
        pin = next(p for p in inputs if before[p] != after[p])
        side = tuple((p, before[p]) for p in inputs if p != pin)
        found.append(Transition(pin, side, bool(after[pin])))
    return states, found


def output_moves(cell, transition):
    """(output, rises) for each output that the transition moves."""
    before, after = transition.before(), transition.after()
    moves = []
    for pin, tree in cell.outputs.items():
        old, new = functions.evaluate(tree, before), functions.evaluate(tree, after)
        if old != new:
            moves.append((pin, new))
    return moves


# DECK

def number(value):
    return f"{value:.6e}"


def window_start(k):
    return START_NS + k * WINDOW_NS


def source(prefix, pin, states, waveform, vdd):
    """The ideal edge at a driver's input, the inverse of the pin's level in each state."""
    level = vdd * (1 - states[0][pin])
    points = [f"0 {level:g}"]
    for k, (before, after) in enumerate(zip(states, states[1:])):
        if before[pin] == after[pin]:
            continue
        start, end = level, vdd * (1 - after[pin])
        for factor, share in waveform.scale():
            time = (window_start(k) + factor * SOURCE_SLEW_NS) * 1e-9
            points.append(f"{number(time)} {start + share * (end - start):.6g}")
        level = end
    return f"v{prefix}_source_{pin.lower()} {prefix}_source_{pin.lower()} 0 pwl({' '.join(points)})"


def instance(name, cell, ports, nets):
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def supply_nets(supply):
    return {"VPWR": supply, "VPB": supply, "VGND": "vgnd", "VNB": "vgnd"}


def fixture(prefix, cell, states, vdd, waveform, driver_ports, load_ports):
    """One cell with its own drivers, loads and supplies; every net and source starts with prefix."""
    lines = [f"* {prefix}: {cell.name}"]
    lines += [f"v{prefix}_{part} {prefix}_{part} 0 {vdd:g}" for part in ("dut", "drive", "load")]

    # drivers, with an ammeter into each input pin
    for pin in cell.inputs:
        low = pin.lower()
        lines.append(source(prefix, pin, states, waveform, vdd))
        nets = {**supply_nets(f"{prefix}_drive"), "A": f"{prefix}_source_{low}", "Y": f"{prefix}_drive_{low}"}
        lines.append(instance(f"x{prefix}_drive_{low}", DRIVER, driver_ports, nets))
        lines.append(f"v{prefix}_in_{low} {prefix}_drive_{low} {prefix}_in_{low} 0")

    nets = supply_nets(f"{prefix}_dut")
    nets.update({pin: f"{prefix}_in_{pin.lower()}" for pin in cell.inputs})
    nets.update({pin: f"{prefix}_out_{pin.lower()}" for pin in cell.outputs})
    lines.append(instance(f"x{prefix}_dut", cell.name, cell.ports, nets))

    # loads, with an ammeter from each output
    for pin in cell.outputs:
        low = pin.lower()
        lines.append(f"v{prefix}_out_{low} {prefix}_out_{low} {prefix}_load_{low} 0")
        for k in range(1, LOAD_COUNT + 1):
            nets = {**supply_nets(f"{prefix}_load"), "A": f"{prefix}_load_{low}", "Y": f"{prefix}_load_{low}_{k}"}
            lines.append(instance(f"x{prefix}_load_{low}_{k}", LOAD, load_ports, nets))
    return lines


def fixture_prefix(index):
    return f"c{index}"


def time_step(waveform, steps=STEPS_PER_EDGE):
    return waveform.duration(SOURCE_SLEW_NS) / steps


def crossing(net, rises, vdd, at):
    return f"v({net}) val={HALF * vdd:g} td={number(at * 1e-9)} {'rise' if rises else 'fall'}=1"


def window_lines(prefix, cell, k, transition, vdd):
    start, end = window_start(k), window_start(k + 1)
    span = f"from={number(start * 1e-9)} to={number(end * 1e-9)}"
    name = f"{prefix}_w{k}"
    pin = transition.pin.lower()
    lines = [f"* {name}: {cell.name}, {transition.describe()}",
             f"meas tran {name}_dut integ i(v{prefix}_dut) {span}",
             f"meas tran {name}_drive integ i(v{prefix}_drive) {span}",
             f"meas tran {name}_in integ i(v{prefix}_in_{pin}) {span}"]
    echoed = [f"{name}_dut", f"{name}_drive", f"{name}_in"]
    for output in cell.outputs:
        low = output.lower()
        lines += [f"meas tran {name}_{low}_load integ i(v{prefix}_out_{low}) {span}",
                  f"meas tran {name}_{low}_end find v({prefix}_out_{low}) at={number(end * 1e-9)}"]
        echoed += [f"{name}_{low}_load", f"{name}_{low}_end"]
    lines += [f'echo "@ {item} = $&{item}"' for item in echoed]

    # A delay is measured only where the output crossed 50% inside its window,
    # so that a miss neither fails a measure nor finds a later window's crossing.
    for output, rises in output_moves(cell, transition):
        low = output.lower()
        before = f"{prefix}_w{k - 1}_{low}_end" if k else f"{prefix}_start_{low}"
        item = f"{name}_{low}"
        half = f"{HALF * vdd:g}"
        test = (f"({before} lt {half}) and ({item}_end gt {half})" if rises
                else f"({before} gt {half}) and ({item}_end lt {half})")
        lines += [f"if {test}",
                  f"meas tran {item}_delay trig {crossing(f'{prefix}_in_{pin}', transition.rises, vdd, start)} "
                  f"targ {crossing(f'{prefix}_out_{low}', rises, vdd, start)}",
                  f'echo "@ {item}_delay = $&{item}_delay"',
                  "else",
                  f'echo "@ {item}_missed = 1"',
                  "end"]
    return lines


def deck(cells, corner, waveform, driver, load, steps=STEPS_PER_EDGE, config=spice.CONFIG):
    """Every cell in its own fixture in one transient, which loads the models once."""
    vdd = corner.vdd
    driver_path, driver_ports = driver
    load_path, load_ports = load
    tours = [transitions(cell.inputs) for cell in cells]
    includes = dict.fromkeys(str(Path(p).resolve()) for p in [driver_path, load_path] + [c.netlist for c in cells])
    lines = [f"* {', '.join(cell.name for cell in cells)} at {corner.name}, every single-input transition"]
    lines += spice.header(corner, config)
    lines += [f".include {path}" for path in includes]
    lines.append("vgnd vgnd 0 0")
    for index, (cell, (states, _)) in enumerate(zip(cells, tours)):
        lines += fixture(fixture_prefix(index), cell, states, vdd, waveform, driver_ports, load_ports)

    step = time_step(waveform, steps)
    stop = window_start(max(len(found) for _, found in tours))
    lines.append(".control")
    # The run goes one step past the last window, where a find at its very end would fail.
    lines.append(f"tran {number(step * 1e-9)} {number((stop + step) * 1e-9)} 0 {number(step * 1e-9)}")
    for index, (cell, (_, found)) in enumerate(zip(cells, tours)):
        prefix = fixture_prefix(index)
        for output in cell.outputs:
            item = f"{prefix}_start_{output.lower()}"
            lines += [f"meas tran {item} find v({prefix}_out_{output.lower()}) at={number(START_NS * 1e-9)}",
                      f'echo "@ {item} = $&{item}"']
        for k, transition in enumerate(found):
            lines += window_lines(prefix, cell, k, transition, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def describer(cells, corner):
    tours = [transitions(cell.inputs)[1] for cell in cells]

    def describe(measure):
        parts = measure.split("_")
        if len(parts) > 1 and parts[0][1:].isdigit() and int(parts[0][1:]) < len(cells):
            index = int(parts[0][1:])
            where = f"{cells[index].name} at {corner.name}"
            window = parts[1]
            if window[0] == "w" and window[1:].isdigit() and int(window[1:]) < len(tours[index]):
                where += f", {tours[index][int(window[1:])].describe()}"
            return f"{where}: {measure}"
        return f"at {corner.name}: {measure}"
    return describe


# RESULTS

OUTPUT_EDGES = {True: "rise", False: "fall", None: "hold"}


@dataclass
class Miss:
    cell: str
    corner: str
    transition: Transition
    output: str
    output_rises: object  # None where the output should hold
    reason: str

    def describe(self):
        return (f"{self.cell} at {self.corner}: {self.transition.describe()}, "
                f"{self.output} {OUTPUT_EDGES[self.output_rises]}: {self.reason}")

    def record(self):
        return {"cell": self.cell, "corner": self.corner, "input": self.transition.pin,
                "side": self.transition.side_text(), "edge": "rise" if self.transition.rises else "fall",
                "output": self.output, "output_edge": OUTPUT_EDGES[self.output_rises], "reason": self.reason}


@dataclass
class Measured:
    transition: Transition
    input_charge_fc: float  # into the switching pin from its driver
    supply_charge_fc: float  # from the cell's and drivers' VPWR
    rising_loads: dict  # output that rises: fC into its load inputs
    energy_fj: float
    delays: list = field(default_factory=list)  # (output, rises, ps)
    missed: bool = False

    @property
    def load_charge_fc(self):
        return sum(self.rising_loads.values())


def value(values, name, label):
    if name not in values:
        raise BenchError(f"{label}: no value for {name} in the ngspice output")
    return values[name]


def measured(cell, corner, values, prefix=fixture_prefix(0)):
    """Each transition's charges, energy and delays, with the misses named; missing output raises."""
    vdd = corner.vdd
    label = f"{cell.name} at {corner.name}"
    _, found = transitions(cell.inputs)
    levels = {pin: value(values, f"{prefix}_start_{pin.lower()}", label) for pin in cell.outputs}
    results, misses = [], []
    for k, transition in enumerate(found):
        name = f"{prefix}_w{k}"
        where = f"{label}, {transition.describe()}"
        input_charge = value(values, f"{name}_in", where) * 1e15
        if (input_charge > 0) != transition.rises:
            raise BenchError(f"{where}: input charge {input_charge:.4g} fC has the wrong sign")
        supply = -(value(values, f"{name}_dut", where) + value(values, f"{name}_drive", where)) * 1e15
        moves = dict(output_moves(cell, transition))
        after = transition.after()
        rising_loads, delays, missed = {}, [], False
        for pin, tree in cell.outputs.items():
            low = pin.lower()
            end = value(values, f"{name}_{low}_end", where)
            charge = value(values, f"{name}_{low}_load", where) * 1e15
            rail = vdd if functions.evaluate(tree, after) else 0.0
            if pin not in moves:
                if abs(end - rail) > SETTLED_SHARE * vdd:
                    misses.append(Miss(cell.name, corner.name, transition, pin, None,
                                       f"at {end:.3f} V at the end of the window, where it should hold {rail:g} V"))
                    missed = True
                levels[pin] = end
                continue
            rises = moves[pin]
            delay, flag = f"{name}_{low}_delay", f"{name}_{low}_missed"
            if (delay in values) == (flag in values):
                raise BenchError(f"{where}: {pin} has {'both' if delay in values else 'neither'} "
                                 f"{delay} and {flag} in the ngspice output")
            if flag in values:
                misses.append(Miss(cell.name, corner.name, transition, pin, rises,
                                   f"no 50% crossing inside the window (from {levels[pin]:.3f} V to {end:.3f} V)"))
                missed = True
            elif abs(end - rail) > SETTLED_SHARE * vdd:
                misses.append(Miss(cell.name, corner.name, transition, pin, rises,
                                   f"at {end:.3f} V at the end of the window, not settled to {rail:g} V"))
                missed = True
            else:
                delays.append((pin, rises, values[delay] * 1e12))
            if rises:
                rising_loads[pin] = charge
            levels[pin] = end
        energy = vdd * (supply - sum(rising_loads.values()))
        results.append(Measured(transition, input_charge, supply, rising_loads, energy, delays, missed))
    return results, misses


def simulate(cells, corner, waveform, folder, driver, load, steps=STEPS_PER_EDGE, config=spice.CONFIG):
    """[(measured transitions, misses)] of each cell, in the order given."""
    text = deck(cells, corner, waveform, driver, load, steps, config)
    values = spice.run(text, folder, f"{len(cells)} cells at {corner.name}", describer(cells, corner))
    return [measured(cell, corner, values, fixture_prefix(index)) for index, cell in enumerate(cells)]


# LEAKAGE

def leakage_prefix(index, k):
    return f"c{index}_s{k}"


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def leakage_fixture(prefix, cell, state, vdd):
    """The cell alone with its inputs held by ideal sources and its outputs open."""
    lines = [f"* {prefix}: {cell.name}, {state_text(state)}",
             f"v{prefix}_dut {prefix}_dut 0 {vdd:g}"]
    lines += [f"v{prefix}_in_{pin.lower()} {prefix}_in_{pin.lower()} 0 {vdd * value:g}" for pin, value in state.items()]
    nets = supply_nets(f"{prefix}_dut")
    nets.update({pin: f"{prefix}_in_{pin.lower()}" for pin in cell.inputs})
    nets.update({pin: f"{prefix}_out_{pin.lower()}" for pin in cell.outputs})
    lines.append(instance(f"x{prefix}_dut", cell.name, cell.ports, nets))
    return lines


def leakage_deck(cells, corner, config=spice.CONFIG):
    """One operating point of every cell in every input state."""
    # The deck refuses a configuration without a gmin option, because ngspice's
    # default of 1e-12 S passes more current than an off device at the cold corners.
    if "gmin" not in spice.options(config):
        raise BenchError(f"{config}: [spice] options set no gmin, which leakage needs")
    vdd = corner.vdd
    includes = dict.fromkeys(str(Path(cell.netlist).resolve()) for cell in cells)
    lines = [f"* {', '.join(cell.name for cell in cells)} at {corner.name}, supply current in every input state"]
    lines += spice.header(corner, config)
    lines += [f".include {path}" for path in includes]
    lines.append("vgnd vgnd 0 0")
    for index, cell in enumerate(cells):
        for k, state in enumerate(functions.states(cell.inputs)):
            lines += leakage_fixture(leakage_prefix(index, k), cell, state, vdd)

    lines += [".control", "op"]
    for index, cell in enumerate(cells):
        for k, _ in enumerate(functions.states(cell.inputs)):
            prefix = leakage_prefix(index, k)
            items = {f"{prefix}_supply": f"-i(v{prefix}_dut)"}
            items.update({f"{prefix}_{pin.lower()}_level": f"v({prefix}_out_{pin.lower()})" for pin in cell.outputs})
            lines += [f"let {item} = {expression}" for item, expression in items.items()]
            lines += [f'echo "@ {item} = $&{item}"' for item in items]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class StateMiss:
    cell: str
    corner: str
    state: dict
    output: str
    level: float
    rail: float

    def describe(self):
        return (f"{self.cell} at {self.corner}: {state_text(self.state)}, {self.output} at {self.level:.3f} V "
                f"in the operating point, off its {self.rail:g} V rail")

    def record(self):
        return {"cell": self.cell, "corner": self.corner, "state": state_text(self.state), "output": self.output,
                "output_edge": OUTPUT_EDGES[None],
                "reason": f"at {self.level:.3f} V in the operating point, off its {self.rail:g} V rail"}


def leakage(cell, corner, values, index=0):
    """Supply power in pW of each input state, drawn through VPWR and VPB, and each output off its rail.

    A current that is not positive or a state without a value raises.
    """
    vdd = corner.vdd
    label = f"{cell.name} at {corner.name}"
    found, misses = {}, []
    for k, state in enumerate(functions.states(cell.inputs)):
        prefix = leakage_prefix(index, k)
        where = f"{label}, {state_text(state)}"
        current = value(values, f"{prefix}_supply", where)
        if current <= 0:
            raise BenchError(f"{where}: supply current {current:.4g} A is not positive")
        for pin, tree in cell.outputs.items():
            level = value(values, f"{prefix}_{pin.lower()}_level", where)
            rail = vdd if functions.evaluate(tree, state) else 0.0
            if abs(level - rail) > SETTLED_SHARE * vdd:
                misses.append(StateMiss(cell.name, corner.name, state, pin, level, rail))
        found[state_text(state)] = vdd * current * 1e12
    if len(found) != 1 << len(cell.inputs):
        raise BenchError(f"{label}: leakage of {len(found)} input states, not {1 << len(cell.inputs)}")
    return found, misses


def simulate_leakage(cells, corner, folder, config=spice.CONFIG):
    """({input state: pW}, misses) of each cell, in the order given."""
    text = leakage_deck(cells, corner, config)
    values = spice.run(text, folder, f"leakage of {len(cells)} cells at {corner.name}")
    return [leakage(cell, corner, values, index) for index, cell in enumerate(cells)]
