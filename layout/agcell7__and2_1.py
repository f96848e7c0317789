from agcell7 import template as t
from agcell7.layout import Cell

WN = 430
WP_NAND = 430
WP_OUT = 860

# COLUMNS
NAND_N_X = 460  # nand output on n, VPWR on p
GATE_A_X = 690
NAND_P_X = 920
GATE_B_X = 1150
SUPPLY_X = 1380
SUPPLY_P_X = 1425  # inside the wide p diffusion, so both contacts fit
GATE_OUT_X = 1635  # off the li1 track so the step fits both poly.4 and poly.7
OUT_X = 1925
STEP_X = 1300  # the p diffusion widens one poly.7 overhang before the output gate

# ROUTING
NAND_STRAP_X = 260  # nand rises left of its contact to clear the A pin
RUN_LOW, RUN_HIGH = 1195, 1365  # nand run above the input pins
CONTACT_A_X = 680
CONTACT_B_X = 1190
CONTACT_OUT_X = 1675
OUT_STRAP_X = 2070
PIN_LOW, PIN_HIGH = 765, 1025


def build():
    cell = Cell("agcell7__and2_1", sites=5, inputs=("A", "B"), outputs=("X",))
    n_band = (t.NDIFF_BOTTOM + 60, t.NDIFF_BOTTOM + WN - 60)
    narrow_band = (t.PDIFF_TOP - WP_NAND + 60, t.PDIFF_TOP - 60)
    wide_band = (t.PDIFF_TOP - WP_OUT + 60, t.PDIFF_TOP - 60)
    right = OUT_X + 125

    # DEVICES
    cell.nfets(335, right, WN, [(GATE_A_X, "A"), (GATE_B_X, "B"), (GATE_OUT_X, "nand")])
    cell.pfets(335, STEP_X, WP_NAND, [(GATE_A_X, "A"), (GATE_B_X, "B")])
    cell.pfets(STEP_X, right, WP_OUT, [(GATE_OUT_X, "nand")])
    for x, net in ((GATE_A_X, "A"), (GATE_B_X, "B"), (GATE_OUT_X, "nand")):
        cell.gate_through(x, net)

    # SUPPLIES
    box = cell.terminal("ndiffc", SUPPLY_X, *n_band, "VGND", "low")
    cell.li((box[0], 0, box[2], box[3]), "VGND")
    box = cell.terminal("pdiffc", NAND_N_X, *narrow_band, "VPWR", "high")
    cell.li((box[0], box[1], box[2], cell.height), "VPWR")
    cell.terminal("pdiffc", SUPPLY_P_X, *wide_band, "VPWR", "high", across=True)
    cell.li((SUPPLY_P_X - 85, wide_band[1] - 170, SUPPLY_P_X + 85, cell.height), "VPWR")

    # NAND OUTPUT
    box = cell.terminal("ndiffc", NAND_N_X, *n_band, "nand", across=True)
    cell.li((NAND_STRAP_X - 85, box[1], box[0], box[3]), "nand")
    cell.li((NAND_STRAP_X - 85, box[1], NAND_STRAP_X + 85, RUN_HIGH), "nand")
    box = cell.terminal("pdiffc", NAND_P_X, *narrow_band, "nand", count=1)
    cell.li((box[0], RUN_LOW, box[2], box[1]), "nand")
    cell.li((NAND_STRAP_X - 85, RUN_LOW, CONTACT_OUT_X + 85, RUN_HIGH), "nand")
    cell.gate_contact(CONTACT_OUT_X, t.GATE_CONTACT_Y, "nand")
    cell.li((CONTACT_OUT_X - 85, t.GATE_CONTACT_Y - 165, CONTACT_OUT_X + 85, RUN_HIGH), "nand")

    # OUTPUT
    n_box = cell.terminal("ndiffc", OUT_X, *n_band, "X", across=True)
    p_box = cell.terminal("pdiffc", OUT_X, *wide_band, "X", "high", across=True)
    cell.pin((OUT_STRAP_X - 85, n_box[1], OUT_STRAP_X + 85, p_box[3]), "X")
    for box in (n_box, p_box):
        cell.label("li1", box, "X")

    # INPUTS
    # Each pin covers its gate contact with the li.5 margin across the column,
    # which keeps its top low enough for the nand run to pass above.
    for contact_x, net in ((CONTACT_A_X, "A"), (CONTACT_B_X, "B")):
        cell.gate_contact(contact_x, t.GATE_CONTACT_Y, net)
        cell.pin((contact_x - 165, PIN_LOW, contact_x + 165, PIN_HIGH), net)
    return cell
