import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from agcell7 import characterise, functions, spice
from agcell7.characterise import CharacterisationError
from agcell7.spice import SimulationError
from benches.compare import area, bench, drive, figures
from benches.compare.area import AreaError
from benches.compare.drive import DriveError
from benches.compare.bench import BenchError

OUT = "build/compare"
RESULTS = "compare.json"
TABLE = "compare.txt"


# ITEMS

def read_items(words):
    """Cells in the order given, and (ours, kit) pairs from words written OURS=KIT."""
    cells, pairs = [], []
    for word in words:
        names = word.split("=")
        if len(names) > 2 or not all(names):
            raise BenchError(f"{word!r}: give a cell, or ours=kit")
        cells += [name for name in names if name not in cells]
        if len(names) == 2:
            pairs.append(tuple(names))
    return cells, pairs


def read_netlists(words, cells, extracted):
    netlists = {cell: extracted.format(cell=cell) for cell in cells}
    for word in words or []:
        cell, _, path = word.partition("=")
        if cell not in netlists or not path:
            raise BenchError(f"--netlist {word!r}: give CELL=PATH for one of the cells compared")
        netlists[cell] = path
    return netlists


# RUNS

def run_corner(cells, corner, waveform, folder, extracted, steps, config):
    """[(measured transitions, misses, leakage of each state, misses of states)] of each cell.

    The leakage has its own deck, since its fixtures hold the cells alone.
    """
    driver = bench.fixture_netlist(bench.DRIVER, extracted)
    load = bench.fixture_netlist(bench.LOAD, extracted)
    found = bench.simulate(cells, corner, waveform, folder, driver, load, steps, config)
    leakages = bench.simulate_leakage(cells, corner, folder / "leakage", config)
    return [transient + leakage for transient, leakage in zip(found, leakages)]


def compare(cells, corners, netlists, out, workers, extracted=bench.EXTRACTED, lef=area.OURS, kit_lef=None,
            config=characterise.CONFIG, steps=bench.STEPS_PER_EDGE, libs=drive.OURS, kit_libs=None):
    """Figures of every cell at every corner, with every miss and error; a corner that fails leaves the others.

    With libs None, no drive is read from Liberty, for netlists that have none.
    """
    errors, areas, described = [], {}, []
    for name in cells:
        try:
            areas[name] = area.area_um2(name, lef, kit_lef)
        except AreaError as error:
            areas[name] = figures.ERROR
            errors.append(f"area: {error}")
        try:
            described.append(bench.describe_cell(name, netlists[name]))
        except (BenchError, functions.FunctionError) as error:
            errors.append(str(error))
    try:
        waveform = characterise.read_waveform(config)
    except (CharacterisationError, SimulationError) as error:
        return {}, [], errors + [str(error)]
    if len(described) < len(cells):
        return {}, [], errors

    def one(corner):
        started = time.monotonic()
        try:
            found = run_corner(described, corner, waveform, Path(out) / "runs" / corner.name, extracted, steps, config)
        except (BenchError, SimulationError, CharacterisationError) as error:
            return corner, None, str(error), time.monotonic() - started
        return corner, found, None, time.monotonic() - started

    results, misses = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for corner, found, error, seconds in pool.map(one, corners):
            if error:
                errors.append(f"{corner.name}: {error}")
                continue
            print(f"compare: {len(described)} cells at {corner.name} in {seconds:.1f} s", file=sys.stderr)
            for cell, (measured, missed, states, state_missed) in zip(described, found):
                figure = figures.cell_figures(cell, corner, measured, missed, areas[cell.name], states, state_missed)
                if libs:
                    try:
                        figure["drive_kohm"] = drive.drive(cell.name, corner.name, libs, kit_libs)
                    except DriveError as error:
                        figure["drive_kohm"] = figures.ERROR
                        errors.append(f"drive: {error}")
                results.setdefault(cell.name, {})[corner.name] = figure
                misses += missed + state_missed
    return results, misses, errors


# REPORT

def shown(value, digits=1):
    if isinstance(value, (int, float)):
        return f"{value:.{digits}f}"
    return str(value)


def capacitance_text(figure):
    return ", ".join(f"{pin} {shown(edges['rise'], 2)}/{shown(edges['fall'], 2)}"
                     for pin, edges in figure["capacitance_ff"].items())


def drive_text(figure):
    return f"{shown(figures.resistance(figure, 'fall'), 2)}/{shown(figures.resistance(figure, 'rise'), 2)}"


def table(results, pairs, corners, misses, errors):
    lines = []
    for corner in corners:
        rows = [(cell, by_corner[corner.name]) for cell, by_corner in results.items() if corner.name in by_corner]
        if not rows:
            continue
        lines += [f"{corner.name}", ""]
        header = ("cell", "area um2", "worst delay ps", "energy fJ", "input fF rise/fall", "kohm fall/rise",
                  "leakage pW", "worst arc")
        body = [(cell, shown(f["area_um2"], 3), shown(f["worst_delay_ps"]), shown(f["energy_fj"], 2),
                 capacitance_text(f), drive_text(f), shown(f["leakage_pw"], 3), f["worst_arc"]) for cell, f in rows]
        widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
        for row in [header] + body:
            lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
        for ours, kit in pairs:
            if ours in results and kit in results and corner.name in results[ours] and corner.name in results[kit]:
                found = figures.ratios(results[ours][corner.name], results[kit][corner.name])
                lines.append(f"{ours} over {kit}: " + ", ".join(
                    f"{name.replace('_', ' ')} {shown(value, 3)}" for name, value in found.items()))
        lines.append("")
    if misses:
        lines += ["Misses", ""] + [miss.describe() for miss in misses] + [""]
    if errors:
        lines += ["Errors", ""] + errors + [""]
    return "\n".join(lines)


def report(results, pairs, corners, misses, errors, settings):
    found = {"settings": settings, "corners": [corner.name for corner in corners], "cells": results,
             "pairs": [], "misses": [miss.record() for miss in misses], "errors": errors}
    for ours, kit in pairs:
        entry = {"ours": ours, "kit": kit, "ratios": {}}
        for corner in corners:
            if corner.name in results.get(ours, {}) and corner.name in results.get(kit, {}):
                entry["ratios"][corner.name] = figures.ratios(results[ours][corner.name], results[kit][corner.name])
        found["pairs"].append(entry)
    return found


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.compare",
                                     description="Our cells against the kit's on one bench, at every locked corner.")
    parser.add_argument("items", nargs="+", metavar="CELL or OURS=KIT")
    parser.add_argument("--corner", action="append", help="a locked corner's name; default: all of them")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", default=bench.EXTRACTED, help="netlist of each cell, {cell} standing for its name")
    parser.add_argument("--netlist", action="append", metavar="CELL=PATH", help="another netlist for one cell")
    parser.add_argument("--lef", default=area.OURS, help="our LEF, {cell} standing for the cell's name")
    parser.add_argument("--kit-lef", help="the kit's LEF; default: the one under $PDK_ROOT")
    parser.add_argument("--config", default=characterise.CONFIG,
                        help="configuration holding [models] waveform and the [spice] options")
    parser.add_argument("--steps", type=int, default=bench.STEPS_PER_EDGE, help="steps on the driver's input edge")
    parser.add_argument("--lib", default=drive.OURS, help="our Liberty, {corner} standing for the corner's name")
    parser.add_argument("--kit-lib", help="the kit's Liberty, {corner} standing for the corner's name")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        cells, pairs = read_items(arguments.items)
        netlists = read_netlists(arguments.netlist, cells, arguments.extracted)
        corners = ([spice.corner(name) for name in arguments.corner] if arguments.corner else spice.corners())
    except (BenchError, SimulationError) as error:
        print(f"error: compare: {error}", file=sys.stderr)
        return 1
    results, misses, errors = compare(cells, corners, netlists, arguments.out, arguments.workers, arguments.extracted,
                                      arguments.lef, arguments.kit_lef, arguments.config, arguments.steps,
                                      arguments.lib, arguments.kit_lib)
    settings = {"driver": bench.DRIVER, "load": f"{bench.LOAD_COUNT} x {bench.LOAD} A", "netlists": netlists,
                "source_slew_ns": bench.SOURCE_SLEW_NS, "window_ns": bench.WINDOW_NS,
                "steps_per_edge": arguments.steps}
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / RESULTS).write_text(json.dumps(report(results, pairs, corners, misses, errors, settings), indent=1) + "\n")
    text = table(results, pairs, corners, misses, errors)
    (out / TABLE).write_text(text)
    print(text, end="")
    for miss in misses:
        print(f"miss: {miss.describe()}", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    print(f"compare: {len(cells)} cells, {len(corners)} corners, {len(misses)} misses, {len(errors)} errors, "
          f"{time.monotonic() - started:.1f} s; see {out / TABLE}", file=sys.stderr)
    return 1 if misses or errors else 0
