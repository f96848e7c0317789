import re
import shutil
from pathlib import Path

import pytest

from agcell7 import lef, library, views
from agcell7.layout import Cell
from agcell7.magic import LayoutError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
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
