import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_KIT = "sky130A"
WORKERS = 2
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
BODY = {
    "sky130_fd_pr__nfet_01v8": "VNB",
    "sky130_fd_pr__pfet_01v8": "VPB",
}
LENGTH = 0.15
MIN_WIDTH = 0.42
DEVICE_PARAMETERS = ("L", "W", "nf", "m")

# The kit's xschemrc opens a TCP server on port 2022, which parallel batch runs would fight over,
# so it is switched off. lvs_netlist selects the kit's short device format (L, W, nf, m only).
XSCHEM_SETTINGS = "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}"

LOG_PROBLEMS = re.compile(r"SKIP RECORD|SKIPPING|malformed|not found|Error")
MALFORMED = re.compile(r"SKIP|malformed")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    length: float
    width: float
    fingers: int
    multiplier: int


@dataclass
class Netlist:
    name: str
    ports: list[str] = field(default_factory=list)
    directions: dict[str, str] = field(default_factory=dict)
    devices: list[Device] = field(default_factory=list)


# KIT

def kit_rcfile(kit):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise NetlistError(f"kit {kit}: PDK_ROOT is not set")
    xschem_dir = Path(pdk_root) / kit / "libs.tech" / "xschem"
    if not xschem_dir.is_dir():
        raise NetlistError(f"kit {kit}: no xschem setup at $PDK_ROOT/{kit}/libs.tech/xschem")
    rcfile = xschem_dir / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"kit {kit}: $PDK_ROOT/{kit}/libs.tech/xschem has no xschemrc")
    return rcfile


# PARSER

def _number(text, cell, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{cell}: {where}: value {text!r} is not a number") from None


def _device(words, cell, where):
    if len(words) != 10:
        raise NetlistError(f"{cell}: {where}: device line has {len(words)} fields, expected 10")
    name, drain, gate, source, body, model = words[:6]
    if model not in BODY:
        raise NetlistError(f"{cell}: {where}: device {name} uses {model}, "
                           f"only {' and '.join(BODY)} are allowed")

    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or key not in DEVICE_PARAMETERS or key in parameters:
            raise NetlistError(f"{cell}: {where}: device {name} has unexpected parameter {word!r}")
        parameters[key] = _number(value, cell, where)

    device = Device(name, model, drain, gate, source, body,
                    length=parameters["L"], width=parameters["W"],
                    fingers=int(parameters["nf"]), multiplier=int(parameters["m"]))
    if abs(device.length - LENGTH) > 1e-9:
        raise NetlistError(f"{cell}: {where}: device {name} has L={device.length}, expected {LENGTH}")
    if device.width < MIN_WIDTH - 1e-9:
        raise NetlistError(f"{cell}: {where}: device {name} has W={device.width}, below {MIN_WIDTH}")
    if parameters["nf"] != 1 or parameters["m"] != 1:
        raise NetlistError(f"{cell}: {where}: device {name} must have nf=1 and m=1, "
                           f"draw folds as separate devices")
    if body != BODY[model]:
        raise NetlistError(f"{cell}: {where}: device {name} has its body on {body}, expected {BODY[model]}")
    return device


def _check_ports(netlist, source):
    cell = netlist.name
    ports = netlist.ports
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{cell}: {source}: repeated port in {' '.join(ports)}")
    signals = ports[:-len(SUPPLIES)]
    if tuple(ports[-len(SUPPLIES):]) != SUPPLIES or any(port in SUPPLIES for port in signals):
        raise NetlistError(f"{cell}: {source}: ports are '{' '.join(ports)}', expected the signals "
                           f"then {' '.join(SUPPLIES)}")

    # .subckt takes its order from the symbol and *.PININFO from the schematic
    if list(netlist.directions) != ports:
        raise NetlistError(f"{cell}: {source}: *.PININFO lists '{' '.join(netlist.directions)}', "
                           f"so the schematic's pins differ from the symbol's '{' '.join(ports)}'")
    kinds = [netlist.directions[port] for port in signals]
    if any(kind not in "IO" for kind in kinds) or kinds != sorted(kinds):
        order = " ".join(f"{port}:{netlist.directions[port]}" for port in signals)
        raise NetlistError(f"{cell}: {source}: signal ports are '{order}', expected inputs then outputs")
    if any(netlist.directions[port] != "B" for port in SUPPLIES):
        raise NetlistError(f"{cell}: {source}: supply ports must be inout pins")


def parse_netlist(text, cell, source):
    netlist = Netlist(cell)
    state = "before"
    names = set()

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source} line {number}"
        words = line.split()
        if not words or (state == "before" and line.startswith("* ")):
            continue
        keyword = words[0]

        if state == "before" and keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise NetlistError(f"{cell}: {where}: .subckt is for {words[1:2]}, expected {cell}")
            netlist.ports = words[2:]
            state = "inside"
        elif state == "inside" and keyword == "*.PININFO" and not netlist.directions:
            for word in words[1:]:
                pin, colon, kind = word.rpartition(":")
                if not colon or pin in netlist.directions:
                    raise NetlistError(f"{cell}: {where}: *.PININFO entry {word!r} not understood")
                netlist.directions[pin] = kind
        elif state == "inside" and keyword.upper().startswith("X") and len(keyword) > 1:
            device = _device(words, cell, where)
            if device.name in names:
                raise NetlistError(f"{cell}: {where}: device {device.name} appears twice")
            names.add(device.name)
            netlist.devices.append(device)
        elif state == "inside" and line.strip() == ".ends":
            state = "after"
        elif state == "after" and line.strip() == ".end":
            state = "end"
        else:
            raise NetlistError(f"{cell}: {where}: line not understood: {line.strip()!r}")

    if state == "before":
        raise NetlistError(f"{cell}: {source}: no .subckt {cell}")
    if state == "inside":
        raise NetlistError(f"{cell}: {source}: .subckt {cell} has no .ends")
    _check_ports(netlist, source)
    return netlist


def read_netlist(path, cell):
    return parse_netlist(Path(path).read_text(), cell, str(path))


# XSCHEM

def _run_xschem(schematic, rcfile, kit, root, scratch, cell):
    home = scratch / "home"
    (home / ".xschem").mkdir(parents=True)
    raw_dir = scratch / "raw"
    raw_dir.mkdir()

    environment = dict(os.environ)
    environment.update(HOME=str(home), PDK=kit, XSCHEM_USER_LIBRARY_PATH=str(root / "cells"))
    command = ["xschem", "-n", "-s", "-q", "-x", "-r",
               "--rcfile", str(rcfile),
               "--tcl", XSCHEM_SETTINGS,
               "-o", str(raw_dir), "-N", f"{cell}.spice",
               str(schematic)]
    try:
        result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError(f"{cell}: xschem is not installed or not on PATH") from None

    log = (result.stdout + result.stderr).splitlines()
    problems = [line.strip() for line in log if LOG_PROBLEMS.search(line)]
    if result.returncode != 0 or problems:
        reading = any(MALFORMED.search(line) for line in problems)
        reason = "the schematic is malformed" if reading else f"exit status {result.returncode}"
        detail = "; ".join(problems[:6]) or "no message"
        raise NetlistError(f"{cell}: xschem could not netlist {schematic.relative_to(root)}, "
                           f"{reason}: {detail}")

    raw = raw_dir / f"{cell}.spice"
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NetlistError(f"{cell}: xschem wrote no netlist for {schematic.relative_to(root)}")
    return raw.read_text()


def _clean(text, cell, root, scratch):
    # xschem writes the absolute schematic path in a comment, dropped here with the blank lines
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith("** sch_path:"):
            continue
        lines.append(line)
    for line in lines:
        if str(root) in line or str(scratch) in line or re.search(r"(^|[\s=])/", line):
            raise NetlistError(f"{cell}: absolute path left in netlist line {line!r}")
    return lines


def netlist_cell(name, root, out_dir, kit=DEFAULT_KIT, build_dir=None):
    root = Path(root).resolve()
    out_dir = Path(out_dir)
    schematic_name = f"cells/{name}/{name}.sch"
    schematic = root / schematic_name
    if not schematic.is_file():
        raise NetlistError(f"{name}: schematic {schematic_name} not found under {root}")
    rcfile = kit_rcfile(kit)

    build_dir = Path(build_dir) if build_dir else root / "build"
    scratch_parent = build_dir / "xschem"
    scratch_parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=scratch_parent)).resolve()
    try:
        raw = _run_xschem(schematic, rcfile, kit, root, scratch, name)
        lines = _clean(raw, name, root, scratch)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    header = [f"* Generated by agcell7.netlist from {schematic_name}; do not edit",
              f"* xschem LVS netlist, kit {kit}"]
    text = "\n".join(header + lines) + "\n"
    parse_netlist(text, name, f"netlist of {schematic_name}")

    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.spice"
    path.write_text(text)
    return path


def netlist_all(names, root, out_dir, workers=WORKERS, kit=DEFAULT_KIT, build_dir=None):
    def one(name):
        try:
            return netlist_cell(name, root, out_dir, kit=kit, build_dir=build_dir), None
        except NetlistError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, names))

    errors = [error for _, error in results if error]
    if errors:
        raise NetlistError("\n".join(errors))
    return [path for path, _ in results]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agcell7.netlist",
                                     description="Write netlist/CELL.spice from cells/CELL/CELL.sch with xschem.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--out", type=Path)
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    out_dir = arguments.out or arguments.root / "netlist"
    try:
        paths = netlist_all(arguments.cells, arguments.root, out_dir,
                            workers=arguments.workers, kit=arguments.kit)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
