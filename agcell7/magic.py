import os
import shutil
import subprocess
from pathlib import Path

UNIT = 5  # nm in one Magic unit at magscale 1 2

# PLANES
# Each Magic plane holds one type per point, so drawn layers are combined here
# in order of precedence, the first match winning.
ACTIVE_TYPES = [
    ("ndiffc", lambda m: m["ndiffc"]),
    ("pdiffc", lambda m: m["pdiffc"]),
    ("polycont", lambda m: m["polycont"]),
    ("psubdiffcont", lambda m: m["ptapc"]),
    ("nsubdiffcont", lambda m: m["ntapc"]),
    ("scnmos", lambda m: m["ndiff"] & m["poly"]),
    ("scpmos", lambda m: m["pdiff"] & m["poly"]),
    ("ndiff", lambda m: m["ndiff"]),
    ("pdiff", lambda m: m["pdiff"]),
    ("poly", lambda m: m["poly"]),
    ("psubdiff", lambda m: m["ptap"]),
    ("nsubdiff", lambda m: m["ntap"]),
]
WELL_TYPES = [
    ("nwell", lambda m: m["nwell"]),
    ("pwell", lambda m: m["pwell"]),
]
LOCALI_TYPES = [
    ("viali", lambda m: m["mcon"]),
    ("locali", lambda m: m["li1"]),
]
METAL1_TYPES = [
    ("metal1", lambda m: m["met1"]),
]
PLANES = [WELL_TYPES, ACTIVE_TYPES, LOCALI_TYPES, METAL1_TYPES]
DRAWN = [
    "ndiff", "pdiff", "poly", "ndiffc", "pdiffc", "polycont", "ntap", "ptap",
    "ntapc", "ptapc", "nwell", "pwell", "li1", "mcon", "met1",
]
LABEL_LAYER = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}


class LayoutError(ValueError):
    pass


def to_units(value):
    if value % UNIT:
        raise LayoutError(f"{value} nm is off the {UNIT} nm grid")
    return value // UNIT


class Mask:
    """A layer as one bit row per grid line, over a frame that holds the cell."""

    def __init__(self, frame):
        self.frame = frame
        x0, y0, x1, y1 = frame
        self.rows = [0] * (y1 - y0)

    def paint(self, box):
        x0, y0, _, _ = self.frame
        bx0, by0, bx1, by1 = box
        bits = ((1 << (bx1 - bx0)) - 1) << (bx0 - x0)
        for row in range(by0 - y0, by1 - y0):
            self.rows[row] |= bits

    def combine(self, other, operation):
        result = Mask(self.frame)
        result.rows = [operation(a, b) for a, b in zip(self.rows, other.rows)]
        return result

    def __and__(self, other):
        return self.combine(other, lambda a, b: a & b)

    def __or__(self, other):
        return self.combine(other, lambda a, b: a | b)

    def without(self, other):
        return self.combine(other, lambda a, b: a & ~b)

    def empty(self):
        return not any(self.rows)

    def rectangles(self):
        """Maximal horizontal strips, merged with equal strips directly above."""
        x0, y0, _, _ = self.frame
        open_strips = {}
        done = []
        for row_index, bits in enumerate(self.rows + [0]):
            runs = set()
            position = 0
            while bits:
                if bits & 1:
                    start = position
                    while bits & 1:
                        bits >>= 1
                        position += 1
                    runs.add((start, position))
                else:
                    low = (bits & -bits).bit_length() - 1
                    bits >>= low
                    position += low
            for run in list(open_strips):
                if run not in runs:
                    start_row = open_strips.pop(run)
                    done.append((run[0] + x0, start_row + y0, run[1] + x0, row_index + y0))
            for run in runs:
                open_strips.setdefault(run, row_index)
        return sorted(done, key=lambda r: (r[1], r[0]))


def plane_types(masks, plane):
    claimed = None
    result = []
    for name, rule in plane:
        mask = rule(masks)
        if claimed is not None:
            mask = mask.without(claimed)
        claimed = mask if claimed is None else claimed | mask
        if not mask.empty():
            result.append((name, mask.rectangles()))
    return result


def write_mag(layout, path):
    """Write a layout.Cell as a Magic cell with its labels and properties."""
    boxes = [to_units_box(shape.box) for shape in layout.shapes]
    boxes.append((0, 0, to_units(layout.width), to_units(layout.height)))
    frame = (
        min(b[0] for b in boxes) - 1,
        min(b[1] for b in boxes) - 1,
        max(b[2] for b in boxes) + 1,
        max(b[3] for b in boxes) + 1,
    )
    masks = {layer: Mask(frame) for layer in DRAWN}
    for shape in layout.shapes:
        if shape.layer not in masks:
            raise LayoutError(f"{layout.name}: layer {shape.layer} is not drawn by the writer")
        masks[shape.layer].paint(to_units_box(shape.box))

    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for plane in PLANES:
        for name, rects in plane_types(masks, plane):
            lines.append(f"<< {name} >>")
            lines.extend("rect {} {} {} {}".format(*r) for r in rects)

    lines.append("<< labels >>")
    for label in layout.labels:
        x0, y0, x1, y1 = to_units_box(label.box)
        lines.append(
            f"flabel {LABEL_LAYER[label.layer]} s {x0} {y0} {x1} {y1} 0 FreeSans 200 0 0 0 {label.text}"
        )
        lines.append(f"port {label.port} nsew {label.use} {label.direction}")

    lines.append("<< properties >>")
    for key, value in layout.properties():
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def to_units_box(box):
    return tuple(to_units(v) for v in box)


def magicrc(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.exists():
        raise LayoutError(f"kit {kit}: no Magic start-up file at {path}")
    return path


def run_magic(script, work_dir, log_name, step_limit=None):
    """Run a Tcl script in batch Magic and return its output; any error raises."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    script_path = work_dir / f"{log_name}.tcl"
    script_path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path.name)],
        cwd=work_dir,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    output = result.stdout + result.stderr
    (work_dir / f"{log_name}.log").write_text(output)
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {script_path} (exit {result.returncode}), see {log_name}.log")
    return output


def write_gds(cell, mag_dir, gds_path):
    mag_dir = Path(mag_dir).resolve()
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    if gds_path.exists():
        gds_path.unlink()
    script = "\n".join([
        f"cd {mag_dir}",
        f"load {cell}",
        "select top cell",
        "gds library false",
        f"gds write {gds_path}",
    ])
    run_magic(script, mag_dir, f"{cell}.gds")
    if not gds_path.exists():
        raise LayoutError(f"magic wrote no GDS for {cell}")
