from agcell7 import rules
from agcell7.layout import Cell

WN = 430
WP = 640
WP_OUT = 860

# COLUMNS
SUM_X = 260
GATE_XNOR_X = 470
SUPPLY_LEFT_X = 680
XNOR_N_X = 1290
GATE_NAND_LEFT_X = 1500
XNOR_P_X = 1710  # xs on n, xnor on p
GATE_B_LEFT_X = 1920
SUPPLY_MID_X = 2130  # VGND on n, the uncontacted xnor_series on p
GATE_A_LEFT_X = 2340
XS_RIGHT_X = 2550
SUPPLY_P_X = 2760  # VPWR between the A gates
NAND_N_X = 3070
GATE_A_RIGHT_X = 3280
NAND_P_X = 3490  # nand on p, the uncontacted nand_series on n
GATE_B_RIGHT_X = 3700
SUPPLY_RIGHT_X = 3910
GATE_NAND_RIGHT_X = 4350
COUT_X = 4560

# DIFFUSION
N_STRIPS = ((135, 805), (1165, 2675), (2945, 4685))
STEP_LEFT_X = 800
# The COUT pfet's wide diffusion starts one poly.7 overhang before its gate,
# which keeps it a licon.9 space clear of the B contact on the gate beside it.
STEP_RIGHT_X = 4025

# CONTACT ROWS
SUPPLY_N = (295, 465)
SIGNAL_N = (335, 505)
SUPPLY_P = (1935, 2105)
OUT_P = (1535, 2045)
XNOR_P = (1655, 1825)
NAND_P = (1545, 1715)

# GATE CONTACTS
CONTACT_XNOR = (600, 940)
CONTACT_NAND_LEFT = (1440, 1140)  # pad ends at the gate's right edge, poly.2 from the B pad
CONTACT_B_LEFT = (1920, 1060)
CONTACT_A = (2970, 940)
CONTACT_B_RIGHT = (3700, 1185)
CONTACT_NAND_RIGHT = (4220, 940)  # left of its gate, li.3 clear of the COUT column

# ROUTING
XNOR_RUN = (855, 1025)
XNOR_DROP_X = 1100
XNOR_TOP = (1655, 1825)
XS_RUN = (635, 805)
B_LOW = (975, 1145)
B_HIGH = (1195, 1365)
B_RISE_X = 2530
NAND_LOW = (1315, 1485)
NAND_HIGH = (1535, 1705)
NAND_RISE_X = 2130
NAND_N_RISE_X = 3490
NAND_DROP_X = 4220
A_BAR = (775, 925)
A_PIN = (2905, 765, 3075, 935)
COUT_ARM = (4475, 1785, 4915, 1955)


def column(x, low, high):
    return (x - 85, low, x + 85, high)


def across(x, low, high):
    """li1 over a contact with the li.5 margin on both sides of the column."""
    end = rules.LI_ENCLOSE_LICON_END
    return (x - 85 - end, low, x + 85 + end, high)


def pin_li(cell, boxes, net):
    for box in boxes:
        cell.li(box, net)
        cell.label("li1", box, net)


def gate_contact(cell, centre, gate_x, net):
    """A polycont with its pad reaching across to the gate it drives."""
    x, y = centre
    half = rules.LICON_SIZE // 2
    side = half + rules.POLY_ENCLOSE_LICON
    end = half + rules.POLY_ENCLOSE_LICON_END
    gate_half = rules.POLY_WIDTH // 2
    cell.gate_contact(x, y, net, pad=(
        min(x - side, gate_x - gate_half), y - end, max(x + side, gate_x + gate_half), y + end))


def build():
    cell = Cell("agcell7__ha_1", sites=11, inputs=("A", "B"), outputs=("COUT", "SUM"))
    left, right = N_STRIPS[0][0], N_STRIPS[-1][1]

    # DEVICES
    cell.nfets(*N_STRIPS[0], WN, [(GATE_XNOR_X, "xnor")])
    cell.nfets(*N_STRIPS[1], WN, [(GATE_NAND_LEFT_X, "nand"), (GATE_B_LEFT_X, "B"), (GATE_A_LEFT_X, "A")])
    cell.nfets(*N_STRIPS[2], WN, [(GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B"), (GATE_NAND_RIGHT_X, "nand")])
    cell.pfets(left, STEP_LEFT_X, WP_OUT, [(GATE_XNOR_X, "xnor")])
    cell.pfets(STEP_LEFT_X, STEP_RIGHT_X, WP, [
        (GATE_NAND_LEFT_X, "nand"), (GATE_B_LEFT_X, "B"), (GATE_A_LEFT_X, "A"),
        (GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B")])
    cell.pfets(STEP_RIGHT_X, right, WP_OUT, [(GATE_NAND_RIGHT_X, "nand")])
    for x, net in ((GATE_XNOR_X, "xnor"), (GATE_NAND_LEFT_X, "nand"), (GATE_B_LEFT_X, "B"),
                   (GATE_A_LEFT_X, "A"), (GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B"),
                   (GATE_NAND_RIGHT_X, "nand")):
        cell.gate_through(x, net)

    # SUPPLIES
    for x in (SUPPLY_LEFT_X, SUPPLY_MID_X, SUPPLY_RIGHT_X):
        cell.contacts("ndiffc", x, *SUPPLY_N, "VGND")
        cell.li(across(x, *SUPPLY_N), "VGND")
        cell.li(column(x, 0, SUPPLY_N[1]), "VGND")
    for x in (SUPPLY_LEFT_X, SUPPLY_P_X, SUPPLY_RIGHT_X):
        cell.contacts("pdiffc", x, *SUPPLY_P, "VPWR")
        cell.li(across(x, *SUPPLY_P), "VPWR")
        cell.li(column(x, SUPPLY_P[0], cell.height), "VPWR")

    # OUTPUTS
    end = rules.LI_ENCLOSE_LICON_END
    cell.contacts("ndiffc", SUM_X, *SIGNAL_N, "SUM")
    cell.contacts("pdiffc", SUM_X, *OUT_P, "SUM")
    cell.pin((145, SIGNAL_N[0] - end, SUM_X + 85, OUT_P[1] + end), "SUM")
    cell.contacts("ndiffc", COUT_X, *SIGNAL_N, "COUT")
    cell.contacts("pdiffc", COUT_X, *OUT_P, "COUT")
    pin_li(cell, [column(COUT_X, SIGNAL_N[0] - end, OUT_P[1] + end)], "COUT")
    cell.pin(COUT_ARM, "COUT")

    # XNOR
    gate_contact(cell, CONTACT_XNOR, GATE_XNOR_X, "xnor")
    x, y = CONTACT_XNOR
    cell.li(column(x, y - 165, y + 165), "xnor")
    cell.li((x - 85, XNOR_RUN[0], XNOR_DROP_X + 85, XNOR_RUN[1]), "xnor")
    cell.li(column(XNOR_DROP_X, XS_RUN[0], XNOR_TOP[1]), "xnor")
    cell.contacts("ndiffc", XNOR_N_X, *SIGNAL_N, "xnor")
    cell.li(column(XNOR_N_X, SIGNAL_N[0] - end, XS_RUN[1]), "xnor")
    cell.li((XNOR_DROP_X - 85, XS_RUN[0], XNOR_N_X + 85, XS_RUN[1]), "xnor")
    cell.contacts("pdiffc", XNOR_P_X, *XNOR_P, "xnor")
    cell.li((XNOR_DROP_X - 85, XNOR_TOP[0], XNOR_P_X + 85 + end, XNOR_TOP[1]), "xnor")

    # XS
    for x in (XNOR_P_X, XS_RIGHT_X):
        cell.contacts("ndiffc", x, *SIGNAL_N, "xs")
        cell.li(column(x, SIGNAL_N[0] - end, XS_RUN[1]), "xs")
    cell.li((XNOR_P_X - 85, XS_RUN[0], XS_RIGHT_X + 85, XS_RUN[1]), "xs")

    # NAND
    gate_contact(cell, CONTACT_NAND_LEFT, GATE_NAND_LEFT_X, "nand")
    x, y = CONTACT_NAND_LEFT
    cell.li(column(x, y - 165, NAND_LOW[1]), "nand")
    cell.li((x - 85, NAND_LOW[0], NAND_RISE_X + 85, NAND_LOW[1]), "nand")
    cell.li(column(NAND_RISE_X, NAND_LOW[0], NAND_HIGH[1]), "nand")
    cell.li((NAND_RISE_X - 85, NAND_HIGH[0], NAND_DROP_X + 85, NAND_HIGH[1]), "nand")
    cell.contacts("pdiffc", NAND_P_X, *NAND_P, "nand")
    cell.li(across(NAND_P_X, *NAND_P), "nand")
    cell.contacts("ndiffc", NAND_N_X, *SIGNAL_N, "nand")
    cell.li((NAND_N_X - 85 - end, SIGNAL_N[0], NAND_N_RISE_X + 85, SIGNAL_N[1]), "nand")
    cell.li(column(NAND_N_RISE_X, SIGNAL_N[0], XS_RUN[1]), "nand")
    cell.li((NAND_N_RISE_X - 85, XS_RUN[0], NAND_DROP_X + 85, XS_RUN[1]), "nand")
    gate_contact(cell, CONTACT_NAND_RIGHT, GATE_NAND_RIGHT_X, "nand")
    cell.li(column(NAND_DROP_X, XS_RUN[0], NAND_HIGH[1]), "nand")

    # INPUT B
    gate_contact(cell, CONTACT_B_LEFT, GATE_B_LEFT_X, "B")
    gate_contact(cell, CONTACT_B_RIGHT, GATE_B_RIGHT_X, "B")
    x, y = CONTACT_B_RIGHT
    pin_li(cell, [
        across(CONTACT_B_LEFT[0], *B_LOW),
        (CONTACT_B_LEFT[0] - 165, B_LOW[0], B_RISE_X + 85, B_LOW[1]),
        (B_RISE_X - 85, B_HIGH[0], x + 85, B_HIGH[1]),
        column(x, y - 165, B_HIGH[1]),
    ], "B")
    cell.pin(column(B_RISE_X, B_LOW[0], B_HIGH[1]), "B")

    # INPUT A
    # One contact serves both A gates, which a poly bar joins under the B
    # and xs wiring.
    cell.add("poly", (GATE_A_LEFT_X - 75, A_BAR[0], GATE_A_RIGHT_X + 75, A_BAR[1]), "A")
    gate_contact(cell, CONTACT_A, GATE_A_RIGHT_X, "A")
    x, y = CONTACT_A
    pin_li(cell, [across(x, y - 85, y + 85)], "A")
    cell.pin(A_PIN, "A")
    return cell
