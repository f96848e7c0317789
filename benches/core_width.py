import argparse
import importlib.util
import subprocess
import sys
from pathlib import Path

from agcell7 import library, magic, netlist, spice
from agcell7.magic import LayoutError
from agcell7.netlist import NetlistError
from agcell7.rules import RuleError
from benches.compare import bench, run

CELLS = ("agcell7__ha_1", "agcell7__fa_28t_1")
WIDTHS = (0.43, 0.64, 0.86)
# ha_1's layout refuses inner pfets wider than 0.63 um, which would bring pdiff within licon.9 of its gate contacts on track 4.
DRAWN_WIDTHS = (0.42, 0.52, 0.63)
OUT = "build/core_width"
EXTRACT_CONFIG = """name = "core_width"
kind = "cells"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "{gds_dir}/{{cell}}.gds"
schematic = "{netlist_dir}/{{cell}}.spice"
"""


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


def drawn_variant(cell, width):
    """The cell's layout description built with its inner pfets, WP, at width um."""
    path = library.description_path(".", cell)
    if not path.exists():
        raise StudyError(f"{cell}: no layout description at {path}")
    spec = importlib.util.spec_from_file_location(f"core_width_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "WP", None), int):
        raise StudyError(f"{cell}: {path} sets no inner pfet width WP")
    module.WP = round(width * 1000)
    try:
        layout = module.build()
    except (LayoutError, RuleError) as error:
        raise StudyError(f"{cell} at {width:g} um: {error}") from error
    inner = [w for kind, _, w, _ in layout.devices if kind == "pfet" and w == module.WP]
    if not inner:
        raise StudyError(f"{cell}: no pfet of {path} takes WP")
    return layout, len(inner)


def extract_variant(cell, text, width, out):
    """GDS of the drawn variant and signoff's extraction of it against the edited schematic."""
    layout, count = drawn_variant(cell, width)
    body, edited = variant(text, cell, width)
    if edited != count:
        raise StudyError(f"{cell}: the layout draws {count} pfets at WP, the schematic has {edited} inner pfets")
    base = (Path(out) / f"{cell}_{width:g}").resolve()
    (base / "netlist").mkdir(parents=True, exist_ok=True)
    (base / "netlist" / f"{cell}.spice").write_text(body)
    magic.write_mag(layout, base / "mag" / f"{cell}.mag")
    magic.write_gds(cell, base / "mag", base / "gds" / f"{cell}.gds")
    config = base / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(cell=cell, gds_dir=(base / "gds").as_posix(),
                                            netlist_dir=(base / "netlist").as_posix()))
    done = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(base / "extracted"),
                           "--out", str(base / "log")], capture_output=True, text=True)
    extracted = base / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not extracted.exists():
        last = (done.stderr or done.stdout).strip().splitlines()
        raise StudyError(f"{cell} at {width:g} um: extraction failed: {last[-1] if last else done.returncode}")
    return extracted, count


def measure(cell, width, path, corner, out, workers):
    results, misses, errors = run.compare([cell], [corner], {cell: str(path)},
                                          Path(out) / f"{cell}_{width:g}", workers, libs=None)
    # The study reads no area, and a cell not yet drawn has no LEF.
    errors = [error for error in errors if not error.startswith("area:")]
    if misses or errors:
        found = [m.describe() for m in misses] + errors
        raise StudyError(f"{cell} at {width:g} um: {found[0]}")
    figures = results[cell][corner.name]
    return figures["worst_delay_ps"], figures["energy_fj"]


def study(cells, widths, corner, out, workers, drawn=False):
    rows = []
    for cell in cells:
        text = Path(f"netlist/{cell}.spice").read_text()
        for width in widths:
            if drawn:
                path, count = extract_variant(cell, text, width, out)
            else:
                body, count = variant(text, cell, width)
                path = Path(out) / f"{cell}_{width:g}.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(body)
            delay, energy = measure(cell, width, path, corner, out, workers)
            rows.append((cell, width, count, delay, energy, delay * energy / 1000))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.core_width",
                                     description="Worst delay and energy of each adder with its inner pfets "
                                                 "at each width, on the comparison bench.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--drawn", action="store_true",
                        help=f"extract the layout drawn at each of {', '.join(map(str, DRAWN_WIDTHS))} um "
                             "instead of editing the schematic netlist")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    try:
        widths = DRAWN_WIDTHS if arguments.drawn else WIDTHS
        rows = study(arguments.cells, widths, spice.corner(arguments.corner), arguments.out, arguments.workers,
                     drawn=arguments.drawn)
    except (StudyError, NetlistError, LayoutError, OSError, bench.BenchError, spice.SimulationError) as error:
        print(f"error: core width: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':20} {'pfet um':>8} {'pfets':>6} {'worst ps':>9} {'energy fJ':>10} {'product fJ ns':>14}")
    for cell, width, count, delay, energy, product in rows:
        print(f"{cell:20} {width:8.2f} {count:6d} {delay:9.1f} {energy:10.2f} {product:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
