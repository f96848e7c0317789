from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell

WN = 430
WP = 860

# COLUMNS
# Three gates and four terminals on a 0.44 um pitch fit four sites with each
# outer diffusion half a difftap.3 space from the cell side.
NB_X = 260
GATE_A_X = 480
SUPPLY_LEFT_X = 700
GATE_B_LEFT_X = 920
OUT_X = 1140
GATE_B_RIGHT_X = 1360
SUPPLY_RIGHT_X = 1580

# ROUTING
CONTACT_A_X = 400
CONTACT_B_X = 1490
PAD_LOW, PAD_HIGH = 765, 1105
PIN_A_LEFT = 145
NB_LOW_MCON_Y = t.track_y(2)
NB_HIGH_MCON_Y = t.track_y(6)


def build():
    cell = Cell("agcell7__buf_2", sites=4, inputs=("A",), outputs=("X",))
    n_band = (t.NDIFF_BOTTOM + 60, t.NDIFF_BOTTOM + WN - 60)
    p_band = (t.PDIFF_TOP - WP + 60, t.PDIFF_TOP - 60)
    left, right = NB_X - 125, SUPPLY_RIGHT_X + 125

    # DEVICES
    gates = [(GATE_A_X, "A"), (GATE_B_LEFT_X, "nb"), (GATE_B_RIGHT_X, "nb")]
    cell.nfets(left, right, WN, gates)
    cell.pfets(left, right, WP, gates)
    for x, net in gates:
        cell.gate_through(x, net)

    # SUPPLIES
    for x in (SUPPLY_LEFT_X, SUPPLY_RIGHT_X):
        box = cell.terminal("ndiffc", x, *n_band, "VGND", "low")
        cell.li((box[0], 0, box[2], box[3]), "VGND")
        box = cell.terminal("pdiffc", x, *p_band, "VPWR", "high")
        cell.li((box[0], box[1], box[2], cell.height), "VPWR")

    # INPUT STAGE OUTPUT
    # nb crosses the A pad and the X strap in met1, the only crossing in the cell.
    box = cell.terminal("ndiffc", NB_X, *n_band, "nb", count=1, across=True)
    cell.li((NB_X - 85, box[1], NB_X + 85, NB_LOW_MCON_Y + 85), "nb")
    cell.terminal("pdiffc", NB_X, PAD_HIGH + rules.LI_SPACE + 80, p_band[1], "nb", count=2)
    cell.gate_contact(CONTACT_B_X, t.GATE_CONTACT_Y, "nb", pad=(
        GATE_B_LEFT_X - 75, PAD_LOW + 10, CONTACT_B_X + 135, PAD_HIGH))
    cell.li((CONTACT_B_X - 85, PAD_LOW + 10, CONTACT_B_X + 85, PAD_HIGH), "nb")
    for x, y in ((NB_X, NB_LOW_MCON_Y), (NB_X, NB_HIGH_MCON_Y), (CONTACT_B_X, t.GATE_CONTACT_Y)):
        cell.mcon(x, y, "nb")
    cell.add("met1", (NB_X - 145, NB_LOW_MCON_Y - 115, NB_X + 145, NB_HIGH_MCON_Y + 115), "nb")
    cell.add("met1", (NB_X - 145, t.GATE_CONTACT_Y - 115, CONTACT_B_X + 145, t.GATE_CONTACT_Y + 115), "nb")

    # OUTPUT
    n_box = cell.terminal("ndiffc", OUT_X, *n_band, "X", count=1)
    p_box = cell.terminal("pdiffc", OUT_X, *p_band, "X", count=2)
    cell.pin((OUT_X - 85, n_box[1], OUT_X + 95, p_box[3]), "X")

    # INPUT
    cell.gate_contact(CONTACT_A_X, t.GATE_CONTACT_Y, "A")
    cell.pin((PIN_A_LEFT, PAD_LOW, CONTACT_A_X + 85, PAD_HIGH), "A")
    return cell
