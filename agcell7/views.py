import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from agcell7 import lef, library, magic, markers


def build_cell(root, cell, build_dir, lef_dir):
    layout = library.load(root, cell)
    mag_dir = Path(build_dir) / "mag"
    magic.write_mag(layout, mag_dir / f"{cell}.mag")
    magic.write_gds(cell, mag_dir, Path(build_dir) / "gds" / f"{cell}.gds")
    markers.check_gds(Path(build_dir) / "gds" / f"{cell}.gds")
    source = library.description_path(".", cell).as_posix()
    lef.write_cell(layout, source, lef_dir)
    return cell


def build_all(root, cells, build_dir, lef_dir, workers):
    """Layouts, GDS and LEF of every cell; Magic runs in up to workers processes."""
    start = time.monotonic()
    lef.write_site(lef_dir)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        built = list(pool.map(lambda c: build_cell(root, c, build_dir, lef_dir), cells))
    return built, time.monotonic() - start
