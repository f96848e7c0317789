import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from agcell7 import functions, liberty, library, netlist, spice

OUT = "build/verilog"
NETLIST = "netlist/{cell}.spice"
LIBRARY_FILE = "agcell7.v"
COMMAND = "python3 -m agcell7.verilog"
DELAY_ENTRY = (3, 3)  # index_1 and index_2 counted from 0, the 4th input slew and the 4th load
SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))
OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class VerilogError(Exception):
    pass


@dataclass
class PathDelay:
    related: str
    output: str
    rise: float
    fall: float


@dataclass
class Model:
    cell: str
    inputs: list
    outputs: list
    trees: dict = field(default_factory=dict)  # output pin: parsed function
    paths: list = field(default_factory=list)
    entry: str = ""  # where the delays come from, for the specify comment
    both_senses: bool = False  # an input reaches an output with either sense
    sources: list = field(default_factory=list)


def default_lib():
    return f"lib/{liberty.library_name(spice.corners()[0].name)}.lib"


# CELL DESCRIPTION

def describe(cell, netlist_path):
    try:
        schematic = netlist.read_netlist(netlist_path, cell)
    except (OSError, netlist.NetlistError) as error:
        raise VerilogError(f"{cell}: no ports from {netlist_path}: {error}") from error
    inputs = [p for p in schematic.ports if schematic.directions[p] == "I"]
    outputs = [p for p in schematic.ports if schematic.directions[p] == "O"]
    model = Model(cell, inputs, outputs, sources=[str(netlist_path)])

    texts = library.FUNCTIONS.get(library.short_name(cell))
    if texts is None:
        if inputs or outputs:
            raise VerilogError(f"{cell}: signal ports {inputs + outputs} but no function in agcell7.library.FUNCTIONS")
        return model
    if sorted(texts) != sorted(outputs):
        raise VerilogError(f"{cell}: functions for {sorted(texts)}, but {netlist_path} has outputs {outputs}")
    for pin in outputs:
        try:
            tree = functions.parse(texts[pin])
        except functions.FunctionError as error:
            raise VerilogError(f"{cell}: function of {pin}: {error}") from error
        unknown = functions.pins(tree) - set(inputs)
        if unknown:
            raise VerilogError(f"{cell}: function {texts[pin]!r} of {pin} names {sorted(unknown)}, "
                               f"which are not inputs in {netlist_path}")
        model.trees[pin] = tree
    return model


def used_inputs(model, output):
    pins = functions.pins(model.trees[output])
    return [p for p in model.inputs if p in pins]


# LIBERTY

def same_function(first, second, names):
    return all(functions.evaluate(first, values) == functions.evaluate(second, values)
               for values in functions.states(names))


def check_function(model, group, output, lib_path):
    text = group.attributes.get("function")
    if text is None:
        raise VerilogError(f"{model.cell}: pin {output} in {lib_path} has no function")
    try:
        tree = functions.parse(text)
    except functions.FunctionError as error:
        raise VerilogError(f"{model.cell}: function of {output} in {lib_path}: {error}") from error
    names = sorted(functions.pins(tree) | functions.pins(model.trees[output]))
    if not same_function(tree, model.trees[output], names):
        raise VerilogError(f"{model.cell}: function of {output} in {lib_path} is {text!r}, "
                           f"agcell7.library.FUNCTIONS has {library.FUNCTIONS[library.short_name(model.cell)][output]!r}")


def entry_delay(model, related, output, key, table):
    i, j = DELAY_ENTRY
    where = f"{model.cell} {related} to {output} {key}"
    if len(table.index_1) <= i or len(table.index_2) <= j:
        raise VerilogError(f"{where}: table is {len(table.index_1)} by {len(table.index_2)}, "
                           f"too small for entry {DELAY_ENTRY}")
    value = table.values[i][j]
    if not math.isfinite(value) or round(value, 3) <= 0:
        raise VerilogError(f"{where}: entry {DELAY_ENTRY} is {value:g} ns, not a positive delay")
    return value


def add_timing(model, lib, lib_path):
    groups = [g for g in lib.all("cell") if g.arguments[:1] == [model.cell]]
    if not groups:
        raise VerilogError(f"{model.cell}: not in {lib_path}")
    if len(groups) > 1:
        raise VerilogError(f"{model.cell}: {len(groups)} cell groups in {lib_path}, expected 1")
    cell_group = groups[0]

    for output in model.outputs:
        pins = [g for g in cell_group.all("pin") if g.arguments[:1] == [output]]
        if not pins:
            raise VerilogError(f"{model.cell}: no pin {output} in {lib_path}")
        if len(pins) > 1:
            raise VerilogError(f"{model.cell}: {len(pins)} pin groups {output} in {lib_path}, expected 1")
        check_function(model, pins[0], output, lib_path)

        # Every arc the function implies, and no other
        related = [g.attributes.get("related_pin") for g in pins[0].all("timing")]
        expected = used_inputs(model, output)
        for pin in expected:
            if pin not in related:
                raise VerilogError(f"{model.cell}: {lib_path} has no timing arc from {pin} to {output}")
        for pin in related:
            if pin not in expected:
                raise VerilogError(f"{model.cell}: {lib_path} has a timing arc from {pin} to {output}, "
                                   f"which its function does not use")

        # An exclusive or has a timing group of each sense, and the path takes the slower of the two.
        for pin in expected:
            senses = list(dict.fromkeys(g.attributes.get("timing_sense") for g in pins[0].all("timing")
                                        if g.attributes.get("related_pin") == pin))
            delays = {"cell_rise": [], "cell_fall": []}
            for sense in senses:
                tables = liberty.timing_tables(lib, model.cell, pin, output, sense if len(senses) > 1 else None)
                rise, fall = tables["cell_rise"], tables["cell_fall"]
                if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                    raise VerilogError(f"{model.cell} {pin} to {output}: cell_rise and cell_fall have different indices")
                for key, table in (("cell_rise", rise), ("cell_fall", fall)):
                    delays[key].append(entry_delay(model, pin, output, key, table))
            model.paths.append(PathDelay(pin, output, max(delays["cell_rise"]), max(delays["cell_fall"])))
            i, j = DELAY_ENTRY
            model.entry = (f"cell_rise and cell_fall of {lib.arguments[0]} at {rise.index_1[i]:g} ns "
                           f"input slew and {rise.index_2[j]:g} pF load")
            if len(senses) > 1:
                model.both_senses = True
    model.sources.insert(0, str(lib_path))


def read_lib(lib_path):
    if not Path(lib_path).is_file():
        raise VerilogError(f"no Liberty file at {lib_path}")
    lib = liberty.read(lib_path)
    if not lib.arguments:
        raise VerilogError(f"{lib_path}: library group has no name")
    return lib


# VERILOG

def expression(tree, top=True):
    kind = tree[0]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "~" + expression(tree[1], False)
    text = f"{expression(tree[1], False)} {OPERATORS[kind]} {expression(tree[2], False)}"
    return text if top else f"({text})"


def generated_line(sources):
    return f"// Generated by {COMMAND} from {' and '.join(sources)}; do not edit"


def separated(items):
    return [item + "," for item in items[:-1]] + items[-1:]


def module_text(model):
    signals = [f"    input  {pin}" for pin in model.inputs] + [f"    output {pin}" for pin in model.outputs]
    supplies = [f"    inout  {name}" for name, _ in SUPPLIES]

    # The supplies continue the signal list, so the first one carries its comma
    if signals:
        supplies[0] = "  , " + supplies[0].lstrip()
    lines = ["`celldefine", f"module {model.cell} (", *separated(signals),
             "`ifdef USE_POWER_PINS", *separated(supplies), "`endif", ");", "",
             "`ifndef USE_POWER_PINS", *[f"    {kind} {name};" for name, kind in SUPPLIES], "`endif"]

    if model.trees:
        lines += [""]
        lines += [f"    assign {pin} = {expression(model.trees[pin])};" for pin in model.outputs]
    if model.paths:
        lines += ["", f"    // {model.entry}"]
        if model.both_senses:
            lines += ["    // Where an input has an arc of each sense, the path takes the slower of the two."]
        lines += ["    specify"]
        lines += [f"        ({p.related} => {p.output}) = ({p.rise:.3f}, {p.fall:.3f});" for p in model.paths]
        lines += ["    endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def cell_file(model):
    return "\n".join([generated_line(model.sources), "`timescale 1ns / 1ps", "", module_text(model)])


def library_file(models, lib_path, netlist_template):
    sources = [str(lib_path), netlist_template.format(cell="*")]
    return "\n".join([generated_line(sources), "`timescale 1ns / 1ps", ""] + [module_text(m) for m in models])


# MAIN

def build_models(cells, lib_path, netlist_template=NETLIST):
    models = [describe(cell, netlist_template.format(cell=cell)) for cell in cells]
    if any(model.trees for model in models):
        lib = read_lib(lib_path)
        for model in models:
            if model.trees:
                add_timing(model, lib, lib_path)
    return models


def write_all(cells, lib_path, out=OUT, netlist_template=NETLIST):
    """Every model is built before any file is written, so a refusal leaves the folder as it was."""
    models = build_models(cells, lib_path, netlist_template)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for model in models:
        path = out / f"{model.cell}.v"
        path.write_text(cell_file(model))
        written.append(path)
    path = out / LIBRARY_FILE
    path.write_text(library_file(models, lib_path, netlist_template))
    written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--lib", help="Liberty file for the path delays; default: the first corner's, "
                                      "lib/agcell7_tt_025C_1v80.lib")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    try:
        lib_path = arguments.lib or default_lib()
        paths = write_all(library.CELLS, lib_path, arguments.out)
    except (VerilogError, liberty.LibertyError, spice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(paths) - 1} models and {paths[-1]} from {lib_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
