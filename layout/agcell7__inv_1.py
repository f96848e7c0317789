from agcell7 import template as t
from agcell7.layout import Cell

WN = 430
WP = 860


def build():
    cell = Cell("agcell7__inv_1", sites=3, inputs=("A",), outputs=("Y",))
    gate_x = t.li_track_x(1)
    rail_x = 460
    out_x = 920

    # DEVICES
    cell.nfets(335, 1045, WN, [(gate_x, "A")])
    cell.pfets(335, 1045, WP, [(gate_x, "A")])
    cell.gate_through(gate_x, "A")

    # SUPPLY TERMINALS
    _, n_high = cell.contacts("ndiffc", rail_x, t.NDIFF_BOTTOM + 60, t.NDIFF_BOTTOM + WN - 60, "VGND", "low")
    cell.li((rail_x - 85, 0, rail_x + 85, n_high + 80), "VGND")
    p_low, _ = cell.contacts("pdiffc", rail_x, t.PDIFF_TOP - WP + 60, t.PDIFF_TOP - 60, "VPWR", "high")
    cell.li((rail_x - 85, p_low - 80, rail_x + 85, cell.height), "VPWR")

    # OUTPUT
    y_low, _ = cell.contacts("ndiffc", out_x, t.NDIFF_BOTTOM + 60, t.NDIFF_BOTTOM + WN - 60, "Y")
    _, y_high = cell.contacts("pdiffc", out_x, t.PDIFF_TOP - WP + 60, t.PDIFF_TOP - 60, "Y")
    cell.pin((out_x - 85, y_low - 80, 1235, y_high + 80), "Y")

    # INPUT
    contact_x = 520
    cell.gate_contact(contact_x, t.GATE_CONTACT_Y, "A", pad=(385, 775, gate_x + 75, 1105))
    cell.pin((145, 765, contact_x + 85, t.GATE_CONTACT_Y + 165), "A")
    return cell
