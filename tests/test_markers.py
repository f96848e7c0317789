import random
from pathlib import Path

import klayout.db as db
import pytest

from agcell7 import markers, views
from agcell7.markers import MarkerError

REPOSITORY = Path(__file__).resolve().parent.parent
KINDS = ["agcell7__inv_1", "agcell7__tap_1", "agcell7__fill_1"]


def write_case(path, layers, top_cells=("case",)):
    """A GDS whose first top cell holds one box per (layer, datatype, box) entry."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in top_cells]
    for layer, datatype, box in layers:
        cells[0].shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


# BUILT CELLS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    for cell in KINDS:
        views.build_cell(REPOSITORY, cell, root / "build", root / "lef")
    return [root / "build" / "gds" / f"{cell}.gds" for cell in KINDS]


@pytest.mark.parametrize("index", range(len(KINDS)), ids=KINDS)
def test_built_gds_passes(built, index):
    assert markers.check_gds(built[index]) == KINDS[index]


def test_build_stops_on_missing_marker(tmp_path, monkeypatch):
    def bare_gds(cell, mag_dir, gds_path):
        Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
        write_case(gds_path, [(235, 4, (0, 0, 460, 2380))], top_cells=(cell,))

    monkeypatch.setattr(views.magic, "write_gds", bare_gds)
    with pytest.raises(MarkerError, match=r"agcell7__fill_1\.gds: areaid\.standardc \(81/4\) absent"):
        views.build_cell(REPOSITORY, "agcell7__fill_1", tmp_path / "build", tmp_path / "lef")
    assert not (tmp_path / "lef" / "agcell7__fill_1.lef").exists()


# REFUSALS

def test_boundary_without_areaid(tmp_path):
    path = write_case(tmp_path / "bare.gds", [(235, 4, (0, 0, 460, 2380))])
    with pytest.raises(MarkerError, match=r"bare\.gds: areaid\.standardc \(81/4\) absent"):
        markers.check_gds(path)


def test_areaid_without_boundary(tmp_path):
    path = write_case(tmp_path / "unbounded.gds", [(81, 4, (0, 0, 460, 2380))])
    with pytest.raises(MarkerError, match=r"unbounded\.gds: prBoundary \(235/4\) absent"):
        markers.check_gds(path)


def test_areaid_covering_part(tmp_path):
    path = write_case(tmp_path / "part.gds", [
        (235, 4, (0, 0, 1380, 2380)),
        (81, 4, (0, 0, 1380, 2000)),
    ])
    with pytest.raises(MarkerError, match=r"part\.gds: .* uncovered, within \(0, 2\) to \(1\.38, 2\.38\) um"):
        markers.check_gds(path)


def test_two_top_cells(tmp_path):
    path = write_case(tmp_path / "two.gds", [
        (235, 4, (0, 0, 460, 2380)),
        (81, 4, (0, 0, 460, 2380)),
    ], top_cells=("first", "second"))
    with pytest.raises(MarkerError, match=r"two\.gds: expected one top cell, found 2"):
        markers.check_gds(path)


def test_missing_file(tmp_path):
    with pytest.raises(MarkerError, match=r"absent\.gds: no GDS file"):
        markers.check_gds(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(MarkerError, match=r"garbled\.gds: unreadable GDS"):
        markers.check_gds(path)

