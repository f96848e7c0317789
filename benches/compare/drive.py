import os
import re
from pathlib import Path

from agcell7 import library, liberty
from agcell7.liberty import LibertyError

OURS = "build/lib/agcell7_{corner}.lib"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"

# Both libraries' tables hold these points, and the pair lies beyond the loads
# where the inner stages still set the delay.
SLEW_NS = 0.1
LOADS_PF = (0.02, 0.08)


class DriveError(Exception):
    pass


def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DriveError("PDK_ROOT is not set")
    return Path(root) / KIT.format(corner=corner)


def cell_block(text, cell, where):
    """The text of one cell group, braces balanced, from a whole library."""
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not match:
        raise DriveError(f"{where}: no cell {cell}")
    depth = 0
    for k in range(match.end() - 1, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():k + 1]
    raise DriveError(f"{where}: cell {cell} is not closed")


def read_cell(path, cell):
    """The library group holding only this cell, so that the kit's large files parse quickly."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriveError(f"{cell}: Liberty {path} not readable: {error}") from error
    try:
        return liberty.parse(f'library ("{cell}") {{\n{cell_block(text, cell, path)}\n}}\n', str(path))
    except LibertyError as error:
        raise DriveError(f"{cell}: {error}") from error


def resistance(lib, cell):
    """The largest delay slope in kohm, ns per pF, of each output and edge over its arcs."""
    found = {}
    try:
        for pin in lib.one("cell", cell).all("pin"):
            for timing in pin.all("timing"):
                for key, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    table = liberty.table(timing.one(key), f"{cell} {pin.arguments[0]} {key}")
                    low, high = (table.lookup(SLEW_NS, load) for load in LOADS_PF)
                    slope = (high - low) / (LOADS_PF[1] - LOADS_PF[0])
                    name = f"{pin.arguments[0]} {edge}"
                    found[name] = max(found.get(name, slope), slope)
    except LibertyError as error:
        raise DriveError(f"{cell}: {error}") from error
    if not found:
        raise DriveError(f"{cell}: no timing arc to take a drive from")
    return {name: round(value, 3) for name, value in sorted(found.items())}


def drive(cell, corner, ours=OURS, kit=None):
    if cell.startswith(library.PREFIX):
        path = ours.format(corner=corner)
    else:
        path = kit.format(corner=corner) if kit else kit_path(corner)
    return resistance(read_cell(path, cell), cell)
