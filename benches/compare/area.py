import os
import re
from pathlib import Path

from agcell7 import library, liberty
from agcell7.liberty import LibertyError

OURS = "lef/{cell}.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


class AreaError(Exception):
    pass


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set")
    return Path(root) / KIT_LEF


def macro_size(text, cell, where):
    """Width and height in um of the one MACRO cell in LEF text."""
    sizes, inside, found = [], False, 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if words == ["MACRO", cell]:
            inside, found = True, found + 1
        elif inside and words == ["END", cell]:
            inside = False
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE.match(raw.strip())
            try:
                sizes.append((float(match.group(1)), float(match.group(2))))
            except (AttributeError, ValueError):
                raise AreaError(f"{where}:{number}: SIZE not read: {raw.strip()}") from None
    if found != 1 or inside:
        raise AreaError(f"{where}: {found} complete MACRO {cell}, not one")
    if len(sizes) != 1 or min(sizes[0]) <= 0:
        raise AreaError(f"{where}: MACRO {cell} has {len(sizes)} SIZE statements, not one positive size")
    return sizes[0]


def area_um2(cell, ours=OURS, kit=None):
    if cell.startswith(library.PREFIX):
        try:
            return liberty.area_um2(cell, ours)
        except LibertyError as error:
            raise AreaError(str(error)) from error
    if cell.startswith(KIT_PREFIX):
        path = Path(kit) if kit else kit_lef()
        try:
            text = path.read_text()
        except OSError as error:
            raise AreaError(f"{cell}: the kit's LEF {path} is not readable: {error}") from error
        width, height = macro_size(text, cell, path)
        return round(width * height, 6)
    raise AreaError(f"{cell}: neither one of ours nor one of the kit's sky130_fd_sc_hd cells")
