from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell

LOW = t.TAP_IMPLANT_MARGIN + rules.IMPLANT_ENCLOSE_DIFF
HIGH = t.ROW_HEIGHT - t.TAP_IMPLANT_MARGIN - rules.IMPLANT_ENCLOSE_DIFF
PTAP = (145, LOW, 315, LOW + 450)
NTAP = (145, t.TAP_IMPLANT_Y + rules.IMPLANT_ENCLOSE_DIFF, 315, HIGH)


def build():
    cell = Cell("agcell7__tap_1", sites=1, well_tap=True)
    x = t.li_track_x(0)
    enclosure = rules.TAP_ENCLOSE_LICON

    # SUBSTRATE TAP
    cell.add("ptap", PTAP, "VGND")
    _, top = cell.contacts("ptapc", x, PTAP[1] + enclosure, PTAP[3] - enclosure, "VGND")
    cell.li((x - 85, 0, x + 85, top + 80), "VGND")

    # WELL TAP
    cell.add("ntap", NTAP, "VPWR")
    bottom, _ = cell.contacts("ntapc", x, NTAP[1] + enclosure, NTAP[3] - enclosure, "VPWR")
    cell.li((x - 85, bottom - 80, x + 85, cell.height), "VPWR")
    return cell
