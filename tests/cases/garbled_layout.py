from agcell7 import template as t
from agcell7.layout import Cell


def build():
    cell = Cell("garbled_layout", sites=3, inputs=("A",), outputs=("Y",)
    cell.nfets(335, 1045, 430, [(t.li_track_x(1), "A")])
    return cell
