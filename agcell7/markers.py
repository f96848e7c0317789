from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)  # prBoundary
STANDARD_CELL = (81, 4)  # areaid.standardc


class MarkerError(ValueError):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MarkerError(f"{path}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MarkerError(f"{path}: unreadable GDS ({error})") from error
    return layout


def marker_region(layout, top, path, layer, name):
    """The merged shapes of layer under top; a layer without shapes raises."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise MarkerError(f"{path}: {name} ({layer[0]}/{layer[1]}) absent in {top.name}")
    return region.merged()


def check_gds(path):
    """Require areaid.standardc over the whole prBoundary of the single top cell."""
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise MarkerError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]

    boundary = marker_region(layout, top, path, BOUNDARY, "prBoundary")
    standard_cell = marker_region(layout, top, path, STANDARD_CELL, "areaid.standardc")
    uncovered = boundary - standard_cell
    if not uncovered.is_empty():
        box = uncovered.bbox()
        unit = layout.dbu
        raise MarkerError(
            f"{path}: areaid.standardc (81/4) leaves {uncovered.area() * unit * unit:.4f} um2 of "
            f"prBoundary (235/4) in {top.name} uncovered, within "
            f"({box.left * unit:g}, {box.bottom * unit:g}) to ({box.right * unit:g}, {box.top * unit:g}) um"
        )
    return top.name

