import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from agcell7 import access, lef, library, views
from agcell7.layout import Cell
from agcell7.magic import LayoutError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
MISNAMED = '''from agcell7.layout import Cell


def build():
    return Cell("agcell7__fill_1", sites=1)
'''


def build_views(root, cell, tmp_path):
    return views.build_cell(root, cell, tmp_path / "build", tmp_path / "lef")


def assert_nothing_written(tmp_path, cell):
    assert not (tmp_path / "lef" / f"{cell}.lef").exists()
    assert not (tmp_path / "build" / "mag" / f"{cell}.mag").exists()


# REFUSALS

def test_missing_description(tmp_path):
    with pytest.raises(LayoutError, match=r"agcell7__nand9_1: no layout description at .*layout/agcell7__nand9_1\.py"):
        build_views(tmp_path, "agcell7__nand9_1", tmp_path)
    assert_nothing_written(tmp_path, "agcell7__nand9_1")


def test_garbled_description(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(CASES / "garbled_layout.py", tmp_path / "layout" / "garbled_layout.py")
    with pytest.raises(LayoutError, match=r"garbled_layout: .*layout/garbled_layout\.py does not parse"):
        build_views(tmp_path, "garbled_layout", tmp_path)
    assert_nothing_written(tmp_path, "garbled_layout")


def test_description_building_another_cell(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "agcell7__fill_3.py").write_text(MISNAMED)
    with pytest.raises(LayoutError, match=r"agcell7__fill_3: .* builds 'agcell7__fill_1', not agcell7__fill_3"):
        build_views(tmp_path, "agcell7__fill_3", tmp_path)
    assert_nothing_written(tmp_path, "agcell7__fill_3")


def test_pin_without_li1_refused():
    cell = Cell("agcell7__inv_1", sites=3, inputs=("A",), outputs=("Y",))
    with pytest.raises(LayoutError, match="agcell7__inv_1: pin A has no li1 shape"):
        lef.cell_lef(cell, "case")


def test_unlabelled_pin_li1_refused():
    cell = library.load(REPOSITORY, "agcell7__inv_1")
    cell.li((1235, 1020, 1295, 1190), "Y")
    with pytest.raises(LayoutError, match="agcell7__inv_1: pin Y li1 differs from its labelled boxes"):
        lef.cell_lef(cell, "case")


# INVERTER AND SITE

def test_inverter_lef(tmp_path):
    cell = library.load(REPOSITORY, "agcell7__inv_1")
    text = lef.write_cell(cell, "layout/agcell7__inv_1.py", tmp_path).read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert "  SIZE 1.38 BY 2.38 ;\n" in text
    assert "  SITE agcell7_site ;\n" in text


def test_site_lef(tmp_path):
    text = lef.write_site(tmp_path).read_text()
    assert "SITE agcell7_site\n" in text
    assert "  SIZE 0.46 BY 2.38 ;\n" in text
    assert "  SYMMETRY Y ;\n" in text


def test_views_written_twice_hold_the_same_text(tmp_path):
    cell = library.load(REPOSITORY, "agcell7__inv_1")
    folder = tmp_path / "build" / "lef"
    texts = []
    for _ in range(2):
        site = lef.write_site(folder)
        macro = lef.write_cell(cell, "layout/agcell7__inv_1.py", folder)
        texts.append((site.read_text(), macro.read_text()))
    assert texts[1] == texts[0]


# SCHEMATIC AND GDS CONVENTIONS
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
KIND = {"I": "input", "O": "output", "B": "inout"}
SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
DRAWING = {"li1": (67, 20), "met1": (68, 20)}
PIN_SHAPE = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}

# Magic writes the pwell pin shape on 122/16 but its label on 64/59.
PIN_LABEL = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}



# LEF READER

def read_lef(text, cell):
    """The macro of a one-cell LEF, read by the project's strict reader, or the problem."""
    try:
        macros = access.parse_lef(text, f"{cell} LEF")
    except access.AccessError as error:
        return None, [str(error)]
    if [macro.name for macro in macros] != [cell]:
        return None, [f"{cell}: LEF holds MACRO {' '.join(macro.name for macro in macros)}"]
    return macros[0], []


def obstruction_rects(macro, layer):
    return [shape.box for shape in macro.obstructions if shape.layer == layer]


def boxes_region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


def microns(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"


# SCHEMATIC AND GDS READERS

def read_pininfo(text, cell):
    """Pin kinds, I, O or B, from the *.PININFO line of the cell's netlist."""
    problems = []
    if not re.search(rf"^\.subckt {re.escape(cell)}(\s|$)", text, re.M):
        problems.append(f"{cell}: netlist has no .subckt {cell}")
    lines = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["*.PININFO"]]
    if not lines:
        return {}, problems + [f"{cell}: netlist has no *.PININFO line"]
    if len(lines) > 1:
        return {}, problems + [f"{cell}: netlist has {len(lines)} *.PININFO lines"]

    kinds = {}
    for word in lines[0]:
        pin, _, kind = word.rpartition(":")
        if not pin or kind not in DIRECTION or pin in kinds:
            problems.append(f"{cell}: *.PININFO entry {word!r} not understood")
        else:
            kinds[pin] = kind
    if not kinds:
        problems.append(f"{cell}: *.PININFO lists no pins")
    return kinds, problems


def read_gds(path, cell):
    path = Path(path)
    if not path.is_file():
        return None, [f"{cell}: no GDS at {path}"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, [f"{cell}: {path} does not read ({error})"]
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        return None, [f"{cell}: {path} has top cells {tops}, expected {cell} alone"]
    if abs(layout.dbu - 0.001) > 1e-9:
        return None, [f"{cell}: {path} has a database unit of {layout.dbu} um, expected 0.001"]
    return layout, []


def placed(layout, layer):
    """Each shape on a GDS layer, flattened, with its transformation."""
    index = layout.find_layer(*layer)
    if index is None:
        return
    shapes = layout.top_cell().begin_shapes_rec(index)
    while not shapes.at_end():
        yield shapes.shape(), shapes.trans()
        shapes.next()


# CHECKS

def direction_problems(cell, lef_text, netlist_text):
    """Each LEF pin's DIRECTION and USE against the schematic's pin kind, one problem per mismatch."""
    kinds, problems = read_pininfo(netlist_text, cell)
    macro, lef_problems = read_lef(lef_text, cell)
    problems += lef_problems
    if macro is None or not kinds:
        return problems

    for name, kind in kinds.items():
        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"{cell} pin {name}: LEF has no PIN, schematic {KIND[kind]}")
            continue
        if pin.direction != DIRECTION[kind]:
            problems.append(f"{cell} pin {name}: LEF DIRECTION {pin.direction}, schematic {KIND[kind]}")
        use = "SIGNAL" if kind in ("I", "O") else SUPPLY_USE.get(name)
        if use is None:
            problems.append(f"{cell} pin {name}: schematic inout, but {name} is no supply")
        elif pin.use != use:
            problems.append(f"{cell} pin {name}: LEF USE {pin.use}, schematic {KIND[kind]} needs USE {use}")
    for name in sorted(macro.pins.keys() - kinds.keys()):
        problems.append(f"{cell} pin {name}: LEF PIN, schematic has no such pin")
    return problems


def obstruction_problems(cell, lef_text, gds_path):
    """li1 and met1 of the GDS that lie under no LEF PIN or OBS rectangle of their layer."""
    macro, problems = read_lef(lef_text, cell)
    layout, gds_problems = read_gds(gds_path, cell)
    problems += gds_problems
    if macro is None or layout is None:
        return problems

    for layer, drawing in DRAWING.items():
        metal = db.Region()
        for shape, trans in placed(layout, drawing):
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                metal.insert(shape.polygon.transformed(trans))
        if metal.is_empty():
            problems.append(f"{cell} {layer}: GDS has no {drawing[0]}/{drawing[1]} drawing")
            continue
        pins = boxes_region(box for pin in macro.pins.values() for box in pin.rects(layer))
        obstructions = boxes_region(obstruction_rects(macro, layer))
        bare = metal - pins - obstructions
        if not bare.is_empty():
            problems.append(f"{cell} {layer}: metal under no PIN or OBS within {microns(bare.bbox())}")
    return problems


def pin_shape_problems(cell, lef_text, gds_path):
    """Each LEF PIN's rectangles against the GDS pin shapes that carry the pin's label, layer by layer."""
    macro, problems = read_lef(lef_text, cell)
    layout, gds_problems = read_gds(gds_path, cell)
    problems += gds_problems
    if macro is None or layout is None:
        return problems

    # LABELS TO PIN SHAPES
    drawn = {}
    for layer, pin_layer in PIN_SHAPE.items():
        shapes = [shape.polygon.transformed(trans) for shape, trans in placed(layout, pin_layer)
                  if shape.is_box() or shape.is_polygon() or shape.is_path()]
        nets = [set() for _ in shapes]
        for shape, trans in placed(layout, PIN_LABEL[layer]):
            if not shape.is_text():
                continue
            text = shape.text.transformed(trans)
            point = db.Point(text.x, text.y)
            inside = [i for i, polygon in enumerate(shapes) if polygon.inside(point)]
            if not inside:
                problems.append(f"{cell} {layer}: label {text.string} at "
                                f"({text.x / 1000:g}, {text.y / 1000:g}) um sits in no pin shape")
            for i in inside:
                nets[i].add(text.string)
        for polygon, labels in zip(shapes, nets):
            if len(labels) != 1:
                problems.append(f"{cell} {layer}: pin shape {microns(polygon.bbox())} carries "
                                f"{len(labels)} labels {' '.join(sorted(labels))}".rstrip())
                continue
            drawn.setdefault((labels.pop(), layer), db.Region()).insert(polygon)

    # LEF AGAINST LAYOUT
    written = {}
    for name, pin in macro.pins.items():
        for shape in pin.shapes:
            written.setdefault((name, shape.layer), db.Region()).insert(db.Box(*shape.box))
    for name, layer in sorted(drawn.keys() | written.keys()):
        layout_pin = drawn.get((name, layer), db.Region())
        lef_pin = written.get((name, layer), db.Region())
        difference = layout_pin ^ lef_pin
        if lef_pin.is_empty():
            problems.append(f"{cell} pin {name} {layer}: LEF has no rectangle, "
                            f"layout has pin shapes within {microns(layout_pin.bbox())}")
        elif layout_pin.is_empty():
            problems.append(f"{cell} pin {name} {layer}: LEF rectangles within {microns(lef_pin.bbox())}, "
                            f"layout has no pin shape")
        elif not difference.is_empty():
            problems.append(f"{cell} pin {name} {layer}: LEF rectangles differ from the layout's pin shapes "
                            f"within {microns(difference.bbox())}")
    return problems


# Hand calculations in um2. A gate is W x 0.15. An output's diffusion runs from
# the poly edge of the gate beside it to the end of the diffusion, 0.43 tall in
# the n band and 0.86 tall in the p band.
HAND = {
    "agcell7__inv_1": {
        "A": ("ANTENNAGATEAREA", (0.43 + 0.86) * 0.15),
        "Y": ("ANTENNADIFFAREA", (1.045 - 0.765) * (0.43 + 0.86)),  # gate at 0.69
    },
    "agcell7__ha_1": {
        "A": ("ANTENNAGATEAREA", (2 * 0.43 + 2 * 0.63) * 0.15),  # XMNN1, XMNX2, XMPN1, XMPX2
        "B": ("ANTENNAGATEAREA", (2 * 0.43 + 2 * 0.63) * 0.15),  # XMNN2, XMNX3, XMPN2, XMPX3
        "COUT": ("ANTENNADIFFAREA", (4.425 - 4.125) * (0.43 + 0.86)),  # nand gate at 4.05
        "SUM": ("ANTENNADIFFAREA", (0.435 - 0.135) * (0.43 + 0.86)),  # xnor gate at 0.51
    },
}
AREA_ATTRIBUTE = {"ANTENNAGATEAREA": "gate_area", "ANTENNADIFFAREA": "diff_area"}


def antenna_problems(cell, lef_text):
    """Each signal pin's antenna area in the LEF against the hand calculation, to 0.001 um2."""
    macro, problems = read_lef(lef_text, cell)
    if macro is None:
        return problems

    for pin in macro.signal_pins():
        if pin.name not in HAND[cell]:
            problems.append(f"{cell} pin {pin.name}: no hand calculation")
    for name, (keyword, expected) in HAND[cell].items():
        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"{cell} pin {name}: LEF has no PIN")
            continue
        area = getattr(pin, AREA_ATTRIBUTE[keyword])
        if area is None:
            problems.append(f"{cell} pin {name}: LEF has no {keyword}, hand calculation {expected:g} um2")
        elif abs(float(area) - expected) > 0.0005:
            problems.append(f"{cell} pin {name}: LEF {keyword} {area} um2, hand calculation {expected:g} um2")
    return problems


# BUILT VIEWS

@dataclass
class Built:
    folder: Path
    errors: dict

    def views(self, cell):
        if cell in self.errors:
            pytest.fail(f"{cell} did not build: {self.errors[cell]}")
        lef_text = (self.folder / "lef" / f"{cell}.lef").read_text()
        return lef_text, self.folder / "build" / "gds" / f"{cell}.gds"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # A cell that fails to build fails its own tests only, so the others are still checked.
    folder = tmp_path_factory.mktemp("views")
    errors = {}
    for cell in library.CELLS:
        try:
            views.build_cell(REPOSITORY, cell, folder / "build", folder / "lef")
        except ValueError as error:
            errors[cell] = str(error)
    return Built(folder, errors)


def schematic(cell):
    return (REPOSITORY / "netlist" / f"{cell}.spice").read_text()


def written(cell):
    layout = library.load(REPOSITORY, cell)
    return lef.cell_lef(layout, library.description_path(".", cell).as_posix())


# EVERY CELL

@pytest.mark.parametrize("cell", library.CELLS)
def test_pin_directions_follow_schematic(cell):
    problems = direction_problems(cell, written(cell), schematic(cell))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", library.CELLS)
def test_obstructions_cover_other_metal(cell, built):
    problems = obstruction_problems(cell, *built.views(cell))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", library.CELLS)
def test_pin_rectangles_equal_layout_pins(cell, built):
    problems = pin_shape_problems(cell, *built.views(cell))
    assert not problems, "\n".join(problems)


def test_met1_on_a_signal_net_is_an_obstruction():
    cell = library.load(REPOSITORY, "agcell7__inv_1")
    assert not cell.boxes("met1", "A")
    cell.add("met1", (100, 1120, 900, 1260), "A")
    text = lef.cell_lef(cell, "tests/test_lef.py")
    obstruction = text.split("  OBS", 1)[1]
    assert "LAYER met1 ;" in obstruction and "RECT 0.1 1.12 0.9 1.26 ;" in obstruction
    pin = text.split("  PIN A", 1)[1].split("  END A", 1)[0]
    assert "met1" not in pin


# ANTENNA AREAS

@pytest.mark.parametrize("cell", HAND)
def test_antenna_areas_match_hand_calculation(cell):
    problems = antenna_problems(cell, written(cell))
    assert not problems, "\n".join(problems)


def test_antenna_areas_are_written_exactly():
    text = written("agcell7__inv_1")
    pin = text.split("  PIN A\n", 1)[1].split("  END A\n", 1)[0]
    assert pin.startswith("    ANTENNAGATEAREA 0.1935 ;\n    DIRECTION INPUT ;\n")
    assert "    ANTENNADIFFAREA 0.3612 ;\n    DIRECTION OUTPUT ;\n" in text
    assert "ANTENNA" not in text.split("  PIN VGND\n", 1)[1]


def case_cell(sites=3):
    """An inverter's frame and pins, with no devices yet."""
    cell = Cell("agcell7__inv_case", sites=sites, inputs=("A",), outputs=("Y",))
    cell.pin((145, 765, 315, 1025), "A")
    cell.pin((605, 765, 775, 1025), "Y")
    return cell


def test_piece_without_a_contact_is_left_out():
    # Two A gates in series leave a piece between them that no contact reaches.
    cell = case_cell(sites=4)
    cell.nfets(335, 1505, 430, [(690, "A"), (1150, "A")])
    for x in (690, 1150):
        cell.gate_through(x, "A", p=False)
    cell.add("ndiffc", (375, 295, 545, 465), "VGND")
    cell.add("ndiffc", (1295, 295, 1465, 465), "Y")
    pieces = lef.diffusion_pieces(cell)
    assert [(piece.net, piece.area) for piece in pieces] == [
        ("VGND", (615 - 335) * 430), (None, (1075 - 765) * 430), ("Y", (1505 - 1225) * 430)]
    text = lef.cell_lef(cell, "tests/test_lef.py")
    assert "    ANTENNAGATEAREA 0.129 ;\n" in text  # 2 x 0.43 x 0.15
    assert "    ANTENNADIFFAREA 0.1204 ;\n" in text  # (1.505 - 1.225) x 0.43


def test_stepped_diffusion_is_joined():
    # Y's contact sits in the wide part; the narrow part beyond the step has none of its own.
    cell = case_cell(sites=4)
    cell.pfets(335, 1200, 860, [(690, "A")])
    cell.pfets(1200, 1505, 430, [])
    cell.gate_through(690, "A", n=False)
    cell.add("pdiffc", (375, 1935, 545, 2105), "VPWR")
    cell.add("pdiffc", (835, 1935, 1005, 2105), "Y")
    text = lef.cell_lef(cell, "tests/test_lef.py")
    assert "    ANTENNADIFFAREA 0.50525 ;\n" in text  # (1.2 - 0.765) x 0.86 + (1.505 - 1.2) x 0.43


def two_nets_in_a_piece(cell):
    cell.nfets(335, 1045, 430, [(690, "A")])
    cell.gate_through(690, "A", p=False)
    cell.add("ndiffc", (845, 255, 1015, 425), "Y")
    cell.add("ndiffc", (845, 475, 1015, 645), "VGND")


def contact_on_the_gate(cell):
    cell.nfets(335, 1045, 430, [(690, "A")])
    cell.gate_through(690, "A", p=False)
    cell.add("ndiffc", (605, 255, 775, 425), "Y")


def gate_not_drawn(cell):
    cell.nfets(335, 1045, 430, [(690, "A")])
    cell.pfets(335, 1045, 860, [(690, "A")])
    cell.gate_through(690, "A", p=False)


def corner_touch(cell):
    cell.nfets(335, 1045, 430, [(690, "A")])
    cell.gate_through(690, "A", p=False)
    cell.add("ndiff", (1045, 665, 1200, 760))


UNRESOLVED = {
    "two nets in a piece": (two_nets_in_a_piece,
                            "ndiff piece (0.765, 0.235, 1.045, 0.665) holds contacts of Y and VGND"),
    "contact on the gate": (contact_on_the_gate,
                            "ndiffc (0.605, 0.255, 0.775, 0.425) of Y does not lie within ndiff clear of poly"),
    "gate not drawn": (gate_not_drawn, "gate area in um2 of A 0.0645 drawn, 0.1935 in its devices"),
    "corner touch": (corner_touch, "ndiff touches itself only at the corner (1.045, 0.665)"),
}


@pytest.mark.parametrize("case", UNRESOLVED)
def test_unresolved_antenna_area_is_refused(tmp_path, case):
    draw, message = UNRESOLVED[case]
    cell = case_cell()
    draw(cell)
    with pytest.raises(LayoutError, match="^" + re.escape(f"agcell7__inv_case: {message}") + "$"):
        lef.write_cell(cell, "tests/test_lef.py", tmp_path)
    assert not (tmp_path / "agcell7__inv_case.lef").exists()


# PLANTED BUGS

WRITER = """
import sys
from pathlib import Path
from agcell7 import lef, library
root, out = sys.argv[1], sys.argv[2]
print(Path(lef.__file__).resolve())
for cell in library.CELLS:
    lef.write_cell(library.load(root, cell), library.description_path(".", cell).as_posix(), out)
"""


def patched_writer_lef(tmp_path, patch_name):
    """LEF of every cell, by cell, from a copy of agcell7/ with a planted bug applied."""
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on PATH, so the planted bug can't be applied")
    copy = tmp_path / "copy"
    shutil.copytree(REPOSITORY / "agcell7", copy / "agcell7", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(
        [patch, "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULTS / patch_name)],
        cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if applied.returncode != 0:
        pytest.fail(f"{patch_name} does not apply to agcell7/: {applied.stdout}{applied.stderr}")

    # -B keeps bytecode of the layout descriptions out of the real repository.
    out = tmp_path / "lef"
    search = os.pathsep.join(filter(None, [str(copy), os.environ.get("PYTHONPATH")]))
    run = subprocess.run(
        [sys.executable, "-B", "-c", WRITER, str(REPOSITORY), str(out)],
        cwd=copy, env=dict(os.environ, PYTHONPATH=search),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if run.returncode != 0:
        pytest.fail(f"the writer patched with {patch_name} fails:\n{run.stderr}")
    writer = run.stdout.splitlines()[0] if run.stdout else "nothing"
    if writer != str((copy / "agcell7" / "lef.py").resolve()):
        pytest.fail(f"the subprocess ran {writer}, not the patched copy in {copy}")
    return {cell: (out / f"{cell}.lef").read_text() for cell in library.CELLS}


def test_swapped_directions_are_found(tmp_path):
    lefs = patched_writer_lef(tmp_path, "lef_direction_swapped.patch")
    swapped = {"I": "OUTPUT", "O": "INPUT"}
    found = []
    for cell in library.CELLS:
        kinds, _ = read_pininfo(schematic(cell), cell)
        expected = [f"{cell} pin {pin}: LEF DIRECTION {swapped[kind]}, schematic {KIND[kind]}"
                    for pin, kind in kinds.items() if kind in swapped]
        problems = direction_problems(cell, lefs[cell], schematic(cell))
        assert problems == expected
        found += problems
    assert "agcell7__inv_1 pin A: LEF DIRECTION OUTPUT, schematic input" in found


def test_dropped_obstructions_are_found(tmp_path, built):
    lefs = patched_writer_lef(tmp_path, "lef_obs_dropped.patch")
    for cell in library.CELLS:
        assert not re.search(r"^\s*OBS$", lefs[cell], re.M)
        _, gds = built.views(cell)
        problems = obstruction_problems(cell, lefs[cell], gds)
        bare_li1 = f"{cell} li1: metal under no PIN or OBS"
        assert any(problem.startswith(bare_li1) for problem in problems), problems


def test_dropped_gate_area_is_found(tmp_path):
    lefs = patched_writer_lef(tmp_path, "lef_gate_area_dropped.patch")
    assert antenna_problems("agcell7__inv_1", lefs["agcell7__inv_1"]) == [
        "agcell7__inv_1 pin A: LEF has no ANTENNAGATEAREA, hand calculation 0.1935 um2"]
    assert antenna_problems("agcell7__ha_1", lefs["agcell7__ha_1"]) == [
        "agcell7__ha_1 pin A: LEF has no ANTENNAGATEAREA, hand calculation 0.318 um2"]


# REFUSALS OF THE CHECKS

def test_netlist_without_pininfo_is_refused():
    cell = "agcell7__inv_1"
    netlist = re.sub(r"^\*\.PININFO.*\n", "", schematic(cell), flags=re.M)
    assert netlist != schematic(cell)
    assert direction_problems(cell, written(cell), netlist) == [f"{cell}: netlist has no *.PININFO line"]


def test_lef_without_a_pin_is_refused(built):
    cell = "agcell7__inv_1"
    lef_text, gds = built.views(cell)
    missing = re.sub(r"^  PIN VPB\n.*?^  END VPB\n", "", lef_text, flags=re.M | re.S)
    assert missing != lef_text
    problems = direction_problems(cell, missing, schematic(cell))
    assert problems == [f"{cell} pin VPB: LEF has no PIN, schematic inout"]
    problems = pin_shape_problems(cell, missing, gds)
    assert problems == [f"{cell} pin VPB nwell: LEF has no rectangle, "
                        f"layout has pin shapes within (0, 1.04) to (1.38, 2.57) um"]


def test_renamed_pin_is_refused():
    cell = "agcell7__inv_1"
    renamed = written(cell).replace("  PIN A\n", "  PIN B\n").replace("  END A\n", "  END B\n")
    assert direction_problems(cell, renamed, schematic(cell)) == [
        f"{cell} pin A: LEF has no PIN, schematic input",
        f"{cell} pin B: LEF PIN, schematic has no such pin",
    ]


def test_wrong_use_is_found():
    cell = "agcell7__inv_1"
    text = written(cell)
    power = "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;"
    grounded = text.replace(power, power.replace("POWER", "GROUND"))
    assert grounded != text
    assert direction_problems(cell, grounded, schematic(cell)) == [
        f"{cell} pin VPB: LEF USE GROUND, schematic inout needs USE POWER"]


def test_unread_lef_is_refused():
    cell = "agcell7__inv_1"
    text = written(cell)
    garbled = text.replace("    USE SIGNAL ;\n", "    USE SIGNAL\n", 1)
    line = garbled.splitlines().index("    USE SIGNAL") + 1
    problems = direction_problems(cell, garbled, schematic(cell))
    assert problems == [f"{cell} LEF:{line}: USE takes 1 field and ;: USE SIGNAL"]
    truncated = text[:text.index("  OBS\n")]
    assert direction_problems(cell, truncated, schematic(cell)) == [
        f"{cell} LEF: ends in MACRO {cell} without its END"]


def test_missing_gds_is_refused(tmp_path):
    cell = "agcell7__inv_1"
    gds = tmp_path / "none.gds"
    for check in (obstruction_problems, pin_shape_problems):
        assert check(cell, written(cell), gds) == [f"{cell}: no GDS at {gds}"]


def test_shrunk_pin_is_found(built):
    cell = "agcell7__inv_1"
    lef_text, gds = built.views(cell)
    shrunk = lef_text.replace("RECT 0.145 0.765 0.605 1.105 ;", "RECT 0.145 0.765 0.545 1.105 ;")
    assert shrunk != lef_text
    within = "within (0.545, 0.765) to (0.605, 1.105) um"
    assert pin_shape_problems(cell, shrunk, gds) == [
        f"{cell} pin A li1: LEF rectangles differ from the layout's pin shapes {within}"]
    assert obstruction_problems(cell, shrunk, gds) == [f"{cell} li1: metal under no PIN or OBS {within}"]
