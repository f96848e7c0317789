import argparse
import sys
from pathlib import Path

from agcell7 import netlist, spice
from agcell7.netlist import NetlistError
from benches.compare import bench, run

CELLS = ("agcell7__ha_1", "agcell7__fa_28t_1")
WIDTHS = (0.43, 0.64, 0.86)
OUT = "build/core_width"


class StudyError(Exception):
    pass


def variant(text, cell, width):
    """The schematic netlist with every pfet that drives no output at width um."""
    parsed = netlist.parse_netlist(text, cell, f"netlist of {cell}")
    outputs = {port for port, kind in parsed.directions.items() if kind == "O"}
    core = {d.name for d in parsed.devices if d.model.endswith("pfet_01v8") and d.drain not in outputs}
    if not core:
        raise StudyError(f"{cell}: no pfet drives an inner node")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in core:
            words = [f"W={width:g}" if word.startswith("W=") else word for word in words]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", len(core)


def study(cells, widths, corner, out, workers):
    rows = []
    for cell in cells:
        text = Path(f"netlist/{cell}.spice").read_text()
        for width in widths:
            body, count = variant(text, cell, width)
            path = Path(out) / f"{cell}_{width:g}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(body)
            results, misses, errors = run.compare([cell], [corner], {cell: str(path)},
                                                  Path(out) / f"{cell}_{width:g}", workers, libs=None)
            # The study reads no area, and a cell not yet drawn has no LEF.
            errors = [error for error in errors if not error.startswith("area:")]
            if misses or errors:
                found = [m.describe() for m in misses] + errors
                raise StudyError(f"{cell} at {width:g} um: {found[0]}")
            figures = results[cell][corner.name]
            delay, energy = figures["worst_delay_ps"], figures["energy_fj"]
            rows.append((cell, width, count, delay, energy, delay * energy / 1000))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.core_width",
                                     description="Worst delay and energy of each adder's schematic netlist "
                                                 "with its inner pfets at each width, on the comparison bench.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    try:
        rows = study(arguments.cells, WIDTHS, spice.corner(arguments.corner), arguments.out, arguments.workers)
    except (StudyError, NetlistError, OSError, bench.BenchError, spice.SimulationError) as error:
        print(f"error: core width: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':20} {'pfet um':>8} {'pfets':>6} {'worst ps':>9} {'energy fJ':>10} {'product fJ ns':>14}")
    for cell, width, count, delay, energy, product in rows:
        print(f"{cell:20} {width:8.2f} {count:6d} {delay:9.1f} {energy:10.2f} {product:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
