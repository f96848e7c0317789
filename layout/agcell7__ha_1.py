from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell, across, column

WN = 430
WP = 630
WP_OUT = 860

# COLUMNS
SUM_X = 260
GATE_XNOR_X = 510
SUPPLY_LEFT_X = 760
GATE_NAND_LEFT_X = 1030
XS_LEFT_X = 1270  # xs on n, xnor on p
GATE_A_LEFT_X = 1520
XNOR_N_X = 1770  # xnor on n, the uncontacted xnor_series on p
GATE_B_LEFT_X = 2020
XS_RIGHT_X = 2270
SUPPLY_P_X = 2530  # VPWR over the break in the n diffusion
NAND_N_X = 2790
GATE_A_RIGHT_X = 3040
NAND_P_X = 3290  # nand on p, the uncontacted nand_series on n
GATE_B_RIGHT_X = 3540
SUPPLY_RIGHT_X = 3790
GATE_NAND_RIGHT_X = 4050
COUT_X = 4300

# DIFFUSION
N_STRIPS = ((135, 2395), (2665, 4425))
P_LEFT, P_RIGHT = 135, 4425
STEP_LEFT_X = 850
STEP_RIGHT_X = 3700

# CONTACT ROWS
SUPPLY_N = (295, 465)
SIGNAL_N = (335, 505)
SUPPLY_P = (1935, 2105)
SIGNAL_P = (1865, 2035)
OUT_P = (1535, 2045)
LOW_CONTACT_Y = 940
HIGH_CONTACT_Y = 1190  # on track 4, between the li1 runs on tracks 3 and 5

# GATE CONTACTS
# The pads beside an output column sit 0.09 off their gates, li.3 clear of
# the column, and the pads next to them step along to keep poly.2.
CONTACT_XNOR = (600, LOW_CONTACT_Y)
CONTACT_NAND_LEFT = (1080, LOW_CONTACT_Y)
CONTACT_A_LEFT = (1560, HIGH_CONTACT_Y)
CONTACT_B_LEFT = (2060, HIGH_CONTACT_Y)
CONTACT_A_RIGHT = (3000, HIGH_CONTACT_Y)
CONTACT_B_RIGHT = (3480, LOW_CONTACT_Y)
CONTACT_NAND_RIGHT = (3960, LOW_CONTACT_Y)

# LI1 LEVELS
N_TOP = 595  # n contact li1 reaches track 2
LI_RUN_LOW = (765, 935)  # track 3
LI_PAD = (1105, 1275)  # track 4
LI_RUN_HIGH = (1445, 1615)  # track 5
P_BOTTOM = 1785  # p contact li1 reaches track 6
P_TOP = 2115

# MET1 TRACKS
TRACK_2 = 510
TRACK_3 = 850
TRACK_4 = 1190
TRACK_5 = 1530
TRACK_6 = 1870


def build():
    cell = Cell("agcell7__ha_1", sites=10, inputs=("A", "B"), outputs=("COUT", "SUM"))
    if t.PDIFF_TOP - WP < HIGH_CONTACT_Y + rules.LICON_SIZE // 2 + rules.POLY_LICON_TO_PDIFF:
        raise rules.RuleError(f"{cell.name}: inner pfets of {WP} nm come within licon.9 of the track 4 contacts")

    # DEVICES
    cell.nfets(*N_STRIPS[0], WN, [(GATE_XNOR_X, "xnor"), (GATE_NAND_LEFT_X, "nand"),
                                  (GATE_A_LEFT_X, "A"), (GATE_B_LEFT_X, "B")])
    cell.nfets(*N_STRIPS[1], WN, [(GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B"), (GATE_NAND_RIGHT_X, "nand")])
    cell.pfets(P_LEFT, STEP_LEFT_X, WP_OUT, [(GATE_XNOR_X, "xnor")])
    cell.pfets(STEP_LEFT_X, STEP_RIGHT_X, WP, [
        (GATE_NAND_LEFT_X, "nand"), (GATE_A_LEFT_X, "A"), (GATE_B_LEFT_X, "B"),
        (GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B")])
    cell.pfets(STEP_RIGHT_X, P_RIGHT, WP_OUT, [(GATE_NAND_RIGHT_X, "nand")])
    for x, net in ((GATE_XNOR_X, "xnor"), (GATE_NAND_LEFT_X, "nand"), (GATE_A_LEFT_X, "A"),
                   (GATE_B_LEFT_X, "B"), (GATE_A_RIGHT_X, "A"), (GATE_B_RIGHT_X, "B"),
                   (GATE_NAND_RIGHT_X, "nand")):
        cell.gate_through(x, net)

    # SUPPLIES
    for x in (SUPPLY_LEFT_X, SUPPLY_RIGHT_X):
        cell.contacts("ndiffc", x, *SUPPLY_N, "VGND")
        cell.li(across(x, *SUPPLY_N), "VGND")
        cell.li(column(x, 0, SUPPLY_N[1]), "VGND")
    for x in (SUPPLY_LEFT_X, SUPPLY_P_X, SUPPLY_RIGHT_X):
        cell.contacts("pdiffc", x, *SUPPLY_P, "VPWR")
        cell.li(across(x, *SUPPLY_P), "VPWR")
        cell.li(column(x, SUPPLY_P[0], cell.height), "VPWR")

    # OUTPUTS
    end = rules.LI_ENCLOSE_LICON_END
    for x, net in ((SUM_X, "SUM"), (COUT_X, "COUT")):
        cell.contacts("ndiffc", x, *SIGNAL_N, net)
        cell.contacts("pdiffc", x, *OUT_P, net)
    # Each output column widens outwards over the cell's first or last li1 track.
    cell.pin((145, SIGNAL_N[0] - end, SUM_X + 85, OUT_P[1] + end), "SUM")
    cell.pin((COUT_X - 85, SIGNAL_N[0] - end, 4455, OUT_P[1] + end), "COUT")

    # XNOR
    cell.gate_contact_to(CONTACT_XNOR, GATE_XNOR_X, "xnor")
    x = CONTACT_XNOR[0]
    cell.li(column(x, LI_RUN_LOW[0], LI_PAD[1]), "xnor")
    cell.contacts("ndiffc", XNOR_N_X, *SIGNAL_N, "xnor")
    cell.li(column(XNOR_N_X, SIGNAL_N[0] - end, LI_RUN_LOW[1]), "xnor")
    cell.contacts("pdiffc", XS_LEFT_X, *SIGNAL_P, "xnor")
    cell.li(column(XS_LEFT_X, P_BOTTOM, P_TOP), "xnor")
    cell.via(x, TRACK_4, "xnor")
    cell.via(XNOR_N_X, TRACK_3, "xnor")
    cell.via(XS_LEFT_X, TRACK_6, "xnor")
    cell.wire(x, TRACK_3, x, TRACK_5, "xnor")
    cell.wire(x, TRACK_3, XNOR_N_X, TRACK_3, "xnor")
    cell.wire(x, TRACK_5, SUPPLY_LEFT_X, TRACK_5, "xnor")
    cell.wire(SUPPLY_LEFT_X, TRACK_5, SUPPLY_LEFT_X, TRACK_6, "xnor")
    cell.wire(SUPPLY_LEFT_X, TRACK_6, XS_LEFT_X, TRACK_6, "xnor")

    # XS
    for x in (XS_LEFT_X, XS_RIGHT_X):
        cell.contacts("ndiffc", x, *SIGNAL_N, "xs")
        cell.li(column(x, SIGNAL_N[0] - end, N_TOP), "xs")
        cell.via(x, TRACK_2, "xs")
    cell.wire(XS_LEFT_X, TRACK_2, XS_RIGHT_X, TRACK_2, "xs")

    # NAND
    cell.gate_contact_to(CONTACT_NAND_LEFT, GATE_NAND_LEFT_X, "nand")
    cell.gate_contact_to(CONTACT_NAND_RIGHT, GATE_NAND_RIGHT_X, "nand")
    left, right = CONTACT_NAND_LEFT[0], CONTACT_NAND_RIGHT[0]
    cell.li(column(left, LI_RUN_LOW[0], LI_PAD[1]), "nand")
    cell.li(column(right, LI_RUN_LOW[0], LI_PAD[1]), "nand")
    cell.contacts("ndiffc", NAND_N_X, *SIGNAL_N, "nand")
    cell.li(column(NAND_N_X, SIGNAL_N[0] - end, N_TOP), "nand")
    cell.contacts("pdiffc", NAND_P_X, *SIGNAL_P, "nand")
    cell.li(column(NAND_P_X, P_BOTTOM, P_TOP), "nand")
    cell.via(left, TRACK_4, "nand")
    cell.via(right, TRACK_4, "nand")
    cell.via(NAND_N_X, TRACK_2, "nand")
    cell.via(NAND_P_X, TRACK_6, "nand")
    cell.wire(left, TRACK_4, XS_LEFT_X, TRACK_4, "nand")
    cell.wire(XS_LEFT_X, TRACK_4, XS_LEFT_X, TRACK_5, "nand")
    cell.wire(XS_LEFT_X, TRACK_5, right, TRACK_5, "nand")
    cell.wire(right, TRACK_5, right, TRACK_4, "nand")
    # The n drain rises at XS_RIGHT_X, clear of the landing over A's right pad.
    cell.wire(NAND_N_X, TRACK_2, NAND_N_X, TRACK_3, "nand")
    cell.wire(XS_RIGHT_X, TRACK_3, NAND_N_X, TRACK_3, "nand")
    cell.wire(XS_RIGHT_X, TRACK_3, XS_RIGHT_X, TRACK_5, "nand")
    cell.wire(NAND_P_X, TRACK_6, NAND_P_X, TRACK_5, "nand")

    # INPUT A
    cell.gate_contact_to(CONTACT_A_LEFT, GATE_A_LEFT_X, "A")
    cell.gate_contact_to(CONTACT_A_RIGHT, GATE_A_RIGHT_X, "A")
    a_left, a_right = CONTACT_A_LEFT[0], CONTACT_A_RIGHT[0]
    for box in (across(a_left, *LI_PAD), column(a_left, LI_PAD[1], LI_RUN_HIGH[0]),
                (a_left - 85, LI_RUN_HIGH[0], a_right + 85, LI_RUN_HIGH[1]),
                column(a_right, LI_PAD[1], LI_RUN_HIGH[0])):
        cell.li(box, "A")
        cell.label("li1", box, "A")
    cell.pin(across(a_right, *LI_PAD), "A")

    # INPUT B
    cell.gate_contact_to(CONTACT_B_LEFT, GATE_B_LEFT_X, "B")
    cell.gate_contact_to(CONTACT_B_RIGHT, GATE_B_RIGHT_X, "B")
    b_left, b_right = CONTACT_B_LEFT[0], CONTACT_B_RIGHT[0]
    for box in ((b_left - 165, LI_PAD[0], XS_RIGHT_X + 85, LI_PAD[1]),
                column(XS_RIGHT_X, LI_RUN_LOW[1], LI_PAD[0]),
                column(b_right, LI_RUN_LOW[0], LI_PAD[0])):
        cell.li(box, "B")
        cell.label("li1", box, "B")
    cell.pin((XS_RIGHT_X - 85, LI_RUN_LOW[0], b_right + 85, LI_RUN_LOW[1]), "B")
    return cell
