import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from agcell7 import magic

TAP = "agcell7__tap_1"
TIES = ({"VPB", "VPWR"}, {"VNB", "VGND"})
RAILS = {"VPWR", "VGND"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BENCH_FIGURES = ("vpb_drop_v", "vnb_rise_v")
FIGURE_LIMIT_V = 0.01


class TieError(ValueError):
    pass


def extract(cell, mag_dir, out_dir):
    """Magic's own extraction, which writes shorted ports as zero-ohm resistors."""
    mag_dir = Path(mag_dir).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    if not (mag_dir / f"{cell}.mag").exists():
        raise TieError(f"{cell}: no layout at {mag_dir / (cell + '.mag')}")
    netlist = out_dir / f"{cell}.spice"
    if netlist.exists():
        netlist.unlink()
    script = "\n".join([
        f"cd {out_dir}",
        f"addpath {mag_dir}",
        f"load {cell}",
        "select top cell",
        "extract do local",
        "extract all",
        "ext2spice lvs",
        "ext2spice short resistor",
        f"ext2spice -o {netlist}",
    ])
    magic.run_magic(script, out_dir, f"{cell}.ties")
    if not netlist.exists():
        raise TieError(f"{cell}: Magic wrote no netlist")
    return netlist


def shorts(text, cell):
    """Port pairs joined by zero-ohm resistors in the subcircuit of cell."""
    found = []
    inside = False
    seen = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            raise TieError(f"{cell}: line {number} outside the subcircuit: {line.strip()}")
        if words[0][0].upper() == "R" and len(words) == 4:
            try:
                value = float(words[3])
            except ValueError:
                raise TieError(f"{cell}: line {number} has no resistance: {line.strip()}") from None
            if value == 0:
                found.append({words[1], words[2]})
                continue
        if words[0][0].upper() == "C" and len(words) == 4:
            continue
        raise TieError(f"{cell}: line {number} is not understood: {line.strip()}")
    if not seen:
        raise TieError(f"{cell}: the netlist holds no subcircuit {cell}")
    return found


def check_tap(text, cell=TAP):
    joined = shorts(text, cell)
    for pair in TIES:
        if pair not in joined:
            raise TieError(f"{cell}: {' and '.join(sorted(pair))} are not tied")
    if RAILS in joined:
        raise TieError(f"{cell}: VPWR and VGND are shorted")
    return joined


def run_bench(deck, netlist, out_dir, vdd=1.8):
    """The tap_ties deck in ngspice on one netlist; returns the figures it prints."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TieError("ngspice is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    body = [f".param vdd={vdd}", f".include {Path(netlist).resolve()}"] + lines[1:]
    run = out_dir / "tap_ties.sp"
    run.write_text("\n".join([lines[0]] + body) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", run.name], cwd=out_dir, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=environment)
    output = result.stdout + result.stderr
    (out_dir / "tap_ties.log").write_text(output)
    if result.returncode != 0 or "error" in output.lower():
        raise TieError(f"ngspice failed on {run}, see tap_ties.log")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in BENCH_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TieError(f"ngspice printed no number for {match.group(1)}: {line}") from None
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise TieError(f"the bench printed no {', '.join(missing)}")
    return figures


def judge(figures):
    over = {name: value for name, value in figures.items() if not abs(value) <= FIGURE_LIMIT_V}
    if over:
        raise TieError(f"tap bench out of bounds: {over}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agcell7.ties")
    parser.add_argument("--mag", default="build/mag")
    parser.add_argument("--out", default="build/ties")
    parser.add_argument("--deck", default="benches/tap_ties.sp")
    arguments = parser.parse_args(argv)

    netlist = extract(TAP, arguments.mag, arguments.out)
    text = netlist.read_text()
    check_tap(text)
    figures = judge(run_bench(arguments.deck, netlist, arguments.out))
    print(f"{TAP}: VPB and VPWR tied, VNB and VGND tied; " +
          ", ".join(f"{k} = {v:.3g}" for k, v in figures.items()) +
          "; 1 Magic extraction, 1 ngspice run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TieError, magic.LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
