import argparse
import glob
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from agcell7 import rules
from agcell7 import template as t
from agcell7.lef import um

DEFAULT_LEF = "build/lef/agcell7__*.lef"
PREFIX = f"{t.LIBRARY}__"
ADDER_FAMILIES = ("ha", "fa", "cmpr42")
SIMPLE_FAMILIES = ("inv", "buf", "and2", "tie", "tap", "fill")
CROSSING_TRACKS = range(2, t.TRACKS_PER_ROW)  # horizontal tracks clear of the rails
THROUGH_TRACKS = (2, 4, 6)  # the set maps onto itself in a flipped row
EDGE_CLEARANCE = rules.MET1_SPACE // 2  # 70, half of m1.2 on each side of an abutment
LAYERS = ("li1", "met1", "nwell", "pwell")
USES = ("SIGNAL", "POWER", "GROUND")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
SYMMETRIES = ("X", "Y", "R90")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
ANTENNA = {"ANTENNAGATEAREA": "gate_area", "ANTENNADIFFAREA": "diff_area"}

# The landing is sized for m1.6 (0.32 x 0.26 is 0.0832 um2), which also gives
# the mcon more than the m1.4 and m1.5 enclosures.
HALF_MCON = rules.MCON_SIZE // 2
HALF_LANDING_LONG = 160
HALF_LANDING_SHORT = 130


class AccessError(ValueError):
    pass


# SHAPES

@dataclass(frozen=True)
class Shape:
    layer: str
    owner: str  # OBS or the pin name
    box: tuple  # nm

    def __str__(self):
        return f"{self.owner} {self.layer} " + " ".join(um(v) for v in self.box)


@dataclass
class Pin:
    name: str
    line: int
    direction: str = None
    use: str = None
    gate_area: Decimal = None  # um2
    diff_area: Decimal = None  # um2
    shapes: list = field(default_factory=list)

    def rects(self, layer):
        return [s.box for s in self.shapes if s.layer == layer]


@dataclass
class Macro:
    name: str
    line: int
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    def shapes(self):
        return [s for pin in self.pins.values() for s in pin.shapes] + self.obstructions

    def signal_pins(self):
        return [pin for pin in self.pins.values() if pin.use == "SIGNAL"]


def centred(x, y, half_width, half_height):
    return (x - half_width, y - half_height, x + half_width, y + half_height)


def overlaps(a, b):
    """True when a and b share area; touching edges do not count."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def distance_squared(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def uncovered(box, cover):
    """The parts of box that no rectangle in cover reaches."""
    pieces = [box]
    for c in cover:
        remaining = []
        for p in pieces:
            if not overlaps(p, c):
                remaining.append(p)
                continue
            x0, y0, x1, y1 = p
            if y0 < c[1]:
                remaining.append((x0, y0, x1, c[1]))
            if c[3] < y1:
                remaining.append((x0, c[3], x1, y1))
            low, high = max(y0, c[1]), min(y1, c[3])
            if x0 < c[0]:
                remaining.append((x0, low, c[0], high))
            if c[2] < x1:
                remaining.append((c[2], low, x1, high))
        pieces = remaining
    return pieces


def shape_order(shape):
    return (shape.layer, shape.owner, shape.box)


def nearest(shapes, box):
    """The shape of shapes nearest box and its squared distance, ties broken by name and place."""
    return min(((distance_squared(s.box, box), shape_order(s), s) for s in shapes), default=None)


# READING

class Reader:
    """A strict reader for the LEF that agcell7.lef writes, line by line."""

    def __init__(self, path):
        self.path = str(path)
        self.macros = []
        self.blocks = []  # open blocks, innermost last, as (keyword, name)
        self.macro = None
        self.pin = None
        self.layer = None
        self.ended = False
        self.number = 0
        self.line = ""

    def fail(self, reason):
        raise AccessError(f"{self.path}:{self.number}: {reason}: {self.line}")

    def read(self):
        path = Path(self.path)
        if path.is_dir():
            raise AccessError(f"{self.path}: a folder, not a LEF file")
        if not path.is_file():
            raise AccessError(f"{self.path}: no such LEF file")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise AccessError(f"{self.path}: unreadable ({error})") from None
        return self.parse(text)

    def parse(self, text):
        for self.number, raw in enumerate(text.splitlines(), 1):
            self.line = raw.strip()
            if not self.line or self.line.startswith("#"):
                continue
            if self.ended:
                self.fail("statement after END LIBRARY")
            words = self.line.split()
            where = self.blocks[-1][0] if self.blocks else "TOP"
            if not getattr(self, f"in_{where.lower()}")(words[0], words):
                self.fail(f"not understood {self.where()}")

        if self.blocks:
            raise AccessError(f"{self.path}: ends {self.where()} without its END")
        if not self.ended:
            raise AccessError(f"{self.path}: no END LIBRARY")
        if not self.macros:
            raise AccessError(f"{self.path}: holds no MACRO")
        return self.macros

    def where(self):
        if not self.blocks:
            return "at the top level"
        return "in " + " of ".join(" ".join(filter(None, b)) for b in reversed(self.blocks))

    # FIELDS
    def fields(self, words, count):
        if len(words) != count or words[-1] != ";":
            self.fail(f"{words[0]} takes {count - 2} field{'' if count == 3 else 's'} and ;")
        return words[1:-1]

    def nm(self, text):
        if not NUMBER.match(text):
            self.fail(f"{text} is not a number")
        value = Decimal(text) * 1000
        if value != value.to_integral_value():
            self.fail(f"{text} is not a whole number of nm")
        return int(value)

    def size(self, words):
        width, by, height = self.fields(words, 5)
        if by != "BY":
            self.fail("SIZE is written SIZE width BY height ;")
        width, height = self.nm(width), self.nm(height)
        if width <= 0 or height <= 0:
            self.fail("SIZE is not positive")
        return width, height

    def cell_class(self, words):
        if len(words) not in (3, 4) or words[1] != "CORE" or words[-1] != ";":
            self.fail("CLASS takes CORE, at most one more word and ;")

    def symmetry(self, words):
        if len(words) < 3 or words[-1] != ";" or not set(words[1:-1]) <= set(SYMMETRIES):
            self.fail(f"SYMMETRY takes some of {' '.join(SYMMETRIES)} and ;")

    def open(self, keyword, name=None):
        self.blocks.append((keyword, name))

    def close(self, words):
        name = self.blocks[-1][1]
        if words[1:] != ([name] if name else []):
            self.fail(f"END {name or ''} expected".replace("  ", " "))
        self.blocks.pop()

    # STATEMENTS
    def in_top(self, keyword, words):
        if keyword == "VERSION":
            if not NUMBER.match(self.fields(words, 3)[0]):
                self.fail("VERSION takes a number")
        elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
            text = self.fields(words, 3)[0]
            if len(text) < 3 or text[0] != '"' or text[-1] != '"':
                self.fail(f"{keyword} takes a quoted string")
        elif keyword == "MACRO" and len(words) == 2:
            if any(m.name == words[1] for m in self.macros):
                self.fail(f"second MACRO {words[1]}")
            self.macro = Macro(words[1], self.number)
            self.macros.append(self.macro)
            self.open("MACRO", words[1])
        elif keyword == "SITE" and len(words) == 2:
            self.open("SITE", words[1])
        elif words == ["END", "LIBRARY"]:
            self.ended = True
        else:
            return False
        return True

    def in_site(self, keyword, words):
        if keyword == "CLASS":
            self.cell_class(words)
        elif keyword == "SYMMETRY":
            self.symmetry(words)
        elif keyword == "SIZE":
            self.size(words)
        elif keyword == "END":
            self.close(words)
        else:
            return False
        return True

    def in_macro(self, keyword, words):
        macro = self.macro
        if keyword == "CLASS":
            self.cell_class(words)
        elif keyword == "SYMMETRY":
            self.symmetry(words)
        elif keyword == "SIZE":
            if macro.width is not None:
                self.fail("second SIZE")
            macro.width, macro.height = self.size(words)
        elif keyword in ("FOREIGN", "SITE"):
            self.fields(words, 3)
        elif keyword == "ORIGIN":
            if tuple(self.nm(v) for v in self.fields(words, 4)) != (0, 0):
                self.fail("ORIGIN other than 0 0 is refused")
        elif keyword == "PIN" and len(words) == 2:
            if words[1] in macro.pins:
                self.fail(f"second PIN {words[1]}")
            if words[1] == "OBS":
                self.fail("a PIN named OBS would read as the obstruction")
            self.pin = Pin(words[1], self.number)
            macro.pins[words[1]] = self.pin
            self.open("PIN", words[1])
        elif words == ["OBS"]:
            self.layer = None
            self.open("OBS")
        elif keyword == "END":
            self.close(words)
            if macro.width is None:
                raise AccessError(f"{self.path}:{macro.line}: MACRO {macro.name} has no SIZE")
        else:
            return False
        return True

    def in_pin(self, keyword, words):
        pin = self.pin
        if keyword == "DIRECTION":
            direction = self.fields(words, 3)[0]
            if direction not in DIRECTIONS:
                self.fail(f"DIRECTION takes one of {' '.join(DIRECTIONS)}")
            if pin.direction is not None:
                self.fail("second DIRECTION")
            pin.direction = direction
        elif keyword == "USE":
            use = self.fields(words, 3)[0]
            if use not in USES:
                self.fail(f"USE takes one of {' '.join(USES)}")
            if pin.use is not None:
                self.fail("second USE")
            pin.use = use
        elif keyword in ANTENNA:
            value = self.fields(words, 3)[0]
            if not NUMBER.match(value) or Decimal(value) <= 0:
                self.fail(f"{keyword} takes a positive area in um2")
            attribute = ANTENNA[keyword]
            if getattr(pin, attribute) is not None:
                self.fail(f"second {keyword}")
            setattr(pin, attribute, Decimal(value))
        elif words == ["PORT"]:
            self.layer = None
            self.open("PORT")
        elif keyword == "END":
            self.close(words)
            if pin.use is None:
                raise AccessError(f"{self.path}:{pin.line}: PIN {pin.name} has no USE")
            if pin.use == "SIGNAL" and not any(s.layer == "li1" for s in pin.shapes):
                raise AccessError(f"{self.path}:{pin.line}: signal PIN {pin.name} has no li1 RECT")
        else:
            return False
        return True

    def in_port(self, keyword, words):
        if keyword == "LAYER":
            self.layer = self.fields(words, 3)[0]
            if self.layer not in LAYERS:
                self.fail(f"layer {self.layer} is none of {' '.join(LAYERS)}")
        elif keyword == "RECT":
            if self.layer is None:
                self.fail("RECT before any LAYER")
            box = tuple(self.nm(v) for v in self.fields(words, 6))
            if not (box[0] < box[2] and box[1] < box[3]):
                self.fail("RECT is not lower left then upper right")
            if self.blocks[-1][0] == "OBS":
                self.macro.obstructions.append(Shape(self.layer, "OBS", box))
            else:
                self.pin.shapes.append(Shape(self.layer, self.pin.name, box))
        elif words == ["END"]:
            self.close(words)
        else:
            return False
        return True

    in_obs = in_port


def read_lef(path):
    """The macros of one cell LEF; anything the reader does not know raises AccessError."""
    return Reader(path).read()


def parse_lef(text, name):
    """The macros of LEF text, with errors named after name."""
    return Reader(name).parse(text)


# CHECKS

def listed(items, conjunction="and"):
    words = [str(item) for item in items]
    return ", ".join(words[:-1]) + f" {conjunction} " + words[-1] if len(words) > 1 else "".join(words)


def classify(name):
    """adder or simple, from the family in the cell's name; AccessError when the name gives neither."""
    family, _, variant = name.removeprefix(PREFIX).partition("_")
    if not name.startswith(PREFIX) or not family or not variant:
        raise AccessError(f"{name}: cannot class the cell, its name is not {PREFIX}<family>_<variant>")
    if family in ADDER_FAMILIES:
        return "adder"
    if family in SIMPLE_FAMILIES:
        return "simple"
    raise AccessError(f"{name}: cannot class the cell, family {family} is neither an adder "
                      f"({listed(ADDER_FAMILIES, 'or')}) nor a simple cell ({listed(SIMPLE_FAMILIES, 'or')})")


def crossings(macro):
    """Crossings of the vertical li1 tracks inside the cell with tracks 2 to 6, by x then y."""
    return [(x, t.track_y(k)) for x in range(t.LI_X_OFFSET, macro.width, t.LI_X_PITCH)
            for k in CROSSING_TRACKS]


def landings(x, y):
    return (centred(x, y, HALF_LANDING_LONG, HALF_LANDING_SHORT),
            centred(x, y, HALF_LANDING_SHORT, HALF_LANDING_LONG))


def crossing_blocker(macro, pin, x, y):
    """None when an mcon and its met1 landing fit at (x, y), else the shape in the way.

    When both landings are blocked, the shape named is the one nearest the
    landing that comes closer to fitting.
    """
    mcon = centred(x, y, HALF_MCON, HALF_MCON)

    # OBS blocks even where it is the pin's own strap, because the router
    # sees only OBS there and cannot land under it.
    others = [s for s in macro.shapes() if s.owner != pin.name]

    li1 = [s for s in others if s.layer == "li1" and overlaps(s.box, mcon)]
    if li1:
        return min(li1, key=shape_order)

    met1 = [s for s in others if s.layer == "met1"]
    best = None
    for landing in landings(x, y):
        closest = nearest(met1, landing)
        if closest is None or closest[0] >= rules.MET1_SPACE ** 2:
            return None
        if best is None or closest[0] > best[0]:
            best = closest
    return best[2]


def pin_fault(macro, pin):
    cover = [s.box for s in pin.shapes if s.layer == "li1"]
    inside = [(x, y) for x, y in crossings(macro)
              if not uncovered(centred(x, y, HALF_MCON, HALF_MCON), cover)]
    if not inside:
        return f"{macro.name}: pin {pin.name} holds no li1 track crossing with room for an mcon"

    blocked = []
    for x, y in inside:
        blocker = crossing_blocker(macro, pin, x, y)
        if blocker is None:
            return None
        blocked.append(f"({um(x)}, {um(y)}) blocked by {blocker}")
    return f"{macro.name}: pin {pin.name} has no free crossing: " + "; ".join(blocked)


def is_rail(macro, shape):
    half = t.RAIL_WIDTH // 2
    rails = ((0, -half, macro.width, half), (0, t.ROW_HEIGHT - half, macro.width, t.ROW_HEIGHT + half))
    pin = macro.pins.get(shape.owner)
    return pin is not None and pin.use in ("POWER", "GROUND") and shape.box in rails


def edge_faults(macro):
    """Cell met1 other than the rails that comes nearer a side edge than EDGE_CLEARANCE."""
    faults = []
    cell_met1 = [s for s in macro.shapes() if s.layer == "met1" and not is_rail(macro, s)]
    for shape in sorted(cell_met1, key=shape_order):
        for side, gap in (("left", shape.box[0]), ("right", macro.width - shape.box[2])):
            if gap < EDGE_CLEARANCE:
                where = f"{um(gap)} from" if gap >= 0 else f"{um(-gap)} beyond"
                faults.append(f"{macro.name}: {shape} lies {where} the {side} edge, "
                              f"under {um(EDGE_CLEARANCE)}")
    return faults


def track_blockers(macro):
    """For each of tracks 2, 4 and 6, the shape nearest a full-width met1 wire on it, or None if free."""
    met1 = [s for s in macro.shapes() if s.layer == "met1"]
    half = rules.MET1_WIDTH // 2
    blockers = {}
    for k in THROUGH_TRACKS:
        wire = (0, t.track_y(k) - half, macro.width, t.track_y(k) + half)
        closest = nearest(met1, wire)
        blocked = closest is not None and closest[0] < rules.MET1_SPACE ** 2
        blockers[k] = closest[2] if blocked else None
    return blockers


def track_fault(macro):
    blocked = [f"track {k} (y = {um(t.track_y(k))}) blocked by {shape}"
               for k, shape in track_blockers(macro).items() if shape is not None]
    if not blocked:
        return None
    return (f"{macro.name}: met1 tracks {listed(THROUGH_TRACKS)} must stay free in a simple cell: "
            + "; ".join(blocked))


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def check(paths):
    """Check every macro in paths; returns the summary line or raises AccessError listing every fault."""
    paths = list(paths)
    if not paths:
        raise AccessError("no LEF files given")

    faults = []
    macros = []
    for path in paths:
        try:
            macros += read_lef(path)
        except AccessError as error:
            faults.append(str(error))

    classes = []
    pins = 0
    for macro in macros:
        try:
            classes.append(classify(macro.name))
        except AccessError as error:
            faults.append(str(error))
            classes.append(None)
        for pin in macro.signal_pins():
            pins += 1
            faults.append(pin_fault(macro, pin))
        faults += edge_faults(macro)
        if classes[-1] == "simple":
            faults.append(track_fault(macro))

    faults = [fault for fault in faults if fault]
    if faults:
        raise AccessError("\n".join(faults))

    return (f"access: {plural(len(macros), 'cell')} in {plural(len(paths), 'LEF file')} "
            f"({classes.count('simple')} simple, {plural(classes.count('adder'), 'adder')}), "
            f"{plural(pins, 'signal pin')} each with a free crossing; "
            f"met1 tracks {listed(THROUGH_TRACKS)} free in every simple cell; "
            f"no cell met1 within {um(EDGE_CLEARANCE)} of a side edge")


# COMMAND LINE

def default_paths():
    paths = sorted(glob.glob(DEFAULT_LEF))
    if not paths:
        raise AccessError(f"no LEF file matches {DEFAULT_LEF}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agcell7.access",
        description="Pin access, through met1 tracks and side-edge clearance of every cell "
                    "in the given LEF files.")
    parser.add_argument("lef", nargs="*", help=f"cell LEF files, {DEFAULT_LEF} if none")
    arguments = parser.parse_args(argv)
    try:
        print(check(arguments.lef or default_paths()))
    except AccessError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
