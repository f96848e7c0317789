import importlib.util
from pathlib import Path

from agcell7.magic import LayoutError

PREFIX = "agcell7__"
ROW_CELLS = ["inv_1", "and2_1", "buf_2", "ha_1", "fa_28t_1", "tie_1"]
PHYSICAL_CELLS = ["tap_1", "fill_1", "fill_2", "fill_4", "fill_8"]
CELLS = [PREFIX + name for name in ROW_CELLS + PHYSICAL_CELLS]

# Output functions in Liberty syntax
FUNCTIONS = {
    "inv_1": {"Y": "!A"},
    "and2_1": {"X": "A&B"},
    "buf_2": {"X": "A"},
    "ha_1": {"COUT": "A&B", "SUM": "A^B"},
    "fa_28t_1": {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"},
    "tie_1": {"HI": "1", "LO": "0"},
}
LOGIC_CELLS = [PREFIX + name for name in FUNCTIONS]


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def drive(cell):
    """The drive is the number after the last underscore: buf_2 is 2."""
    return int(short_name(cell).rsplit("_", 1)[1])


def description_path(root, cell):
    return Path(root) / "layout" / f"{cell}.py"


def load(root, cell):
    """Build a cell from its layout description; a missing or broken one raises."""
    path = description_path(root, cell)
    if not path.exists():
        raise LayoutError(f"{cell}: no layout description at {path}")
    spec = importlib.util.spec_from_file_location(f"agcell7_layout_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise LayoutError(f"{cell}: {path} does not parse: {error}") from error
    except Exception as error:
        raise LayoutError(f"{cell}: {path} fails on loading: {error!r}") from error
    build = getattr(module, "build", None)
    if build is None:
        raise LayoutError(f"{cell}: {path} has no build()")
    try:
        layout = build()
    except LayoutError:
        raise
    except Exception as error:
        raise LayoutError(f"{cell}: build() in {path} fails: {error!r}") from error
    if getattr(layout, "name", None) != cell:
        raise LayoutError(f"{cell}: {path} builds {getattr(layout, 'name', None)!r}, not {cell}")
    return layout
