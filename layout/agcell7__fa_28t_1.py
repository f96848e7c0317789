from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell, across, column

WN = 430
WP = 630
WP_OUT = 860

# COLUMNS
COUT_X = 260
GATE_COUT_X = 510
SUPPLY_COUT_X = 760
CARRY_LEFT_X = 1280  # carry_shared
GATE_CIN_CARRY_X = 1530
COUT_BAR_X = 1780
GATE_A_SERIES_X = 2030
GATE_B_SERIES_X = 2540
CARRY_VGND_X = 2770
GATE_B_CARRY_X = 3000
CARRY_RIGHT_X = 3250  # carry_shared
GATE_A_CARRY_X = 3480
SUM_VGND_LEFT_X = 3710
GATE_A_SUM_X = 3940
SUM_LEFT_X = 4190  # sum_shared
GATE_CIN_SUM_X = 4440
SUM_VGND_X = 4690
GATE_B_SUM_X = 4940
SUM_MID_X = 5190  # sum_shared
GATE_COUT_BAR_X = 5510
SUM_BAR_X = 5760
GATE_CIN_SERIES_X = 6010
GATE_B_SUM_SERIES_X = 6560
GATE_A_SUM_SERIES_X = 7100
SUPPLY_SUM_X = 7385
GATE_SUM_X = 7670
SUM_X = 7920

# DIFFUSION
N_STRIPS = ((135, 885), (1155, 8045))
P_STRIPS = ((135, 885), (1155, 8045))
STEP_X = 7300

# CONTACT ROWS
SUPPLY_N = (295, 465)
SIGNAL_N = (335, 505)
SUPPLY_P = (1935, 2105)
SUPPLY_P_END = (1915, 2085)
SIGNAL_P = (1865, 2035)
OUT_P = (1535, 2045)
LOW_CONTACT_Y = 940
HIGH_CONTACT_Y = 1190

# GATE CONTACTS
# Pads beside a column that joins n to p in li1 sit 0.09 off their gates.
CONTACT_COUT_BAR = (600, LOW_CONTACT_Y)
CONTACT_CIN_CARRY = (1440, HIGH_CONTACT_Y)
CONTACT_A_SERIES = (2120, HIGH_CONTACT_Y)
CONTACT_B_BAR = (CARRY_VGND_X, HIGH_CONTACT_Y)  # on the block of the two B gates
CONTACT_A_BAR = (SUM_VGND_LEFT_X, HIGH_CONTACT_Y)  # on the block of the two A gates
CONTACT_CIN_SUM = (GATE_CIN_SUM_X, HIGH_CONTACT_Y)
CONTACT_B_SUM = (GATE_B_SUM_X, HIGH_CONTACT_Y)
CONTACT_COUT_BAR_SUM = (5420, HIGH_CONTACT_Y)
CONTACT_CIN_SERIES = (6100, HIGH_CONTACT_Y)
CONTACT_B_SUM_SERIES = (6580, HIGH_CONTACT_Y)
CONTACT_A_SUM_SERIES = (GATE_A_SUM_SERIES_X, LOW_CONTACT_Y)
CONTACT_SUM_BAR = (7580, LOW_CONTACT_Y)
GATE_BLOCK = (775, 1355)


# ROUTES
# Wiring of each net beyond its contacts and their covers, as (x0, y0, x1, y1).
LI1 = {
    "A": [(2035, 1105, 2415, 1275), (6495, 765, 7265, 935)],
    "B": [(2605, 1105, 3335, 1275), (3165, 1105, 3335, 1445), (3165, 1445, 5025, 1615), (4855, 1275, 5025, 1445), (6495, 1275, 6665, 1445)],
    "CIN": [(935, 1105, 1105, 1445), (935, 1105, 1525, 1275), (6015, 1025, 6185, 1955)],
    "cout_bar": [(515, 765, 845, 935), (2685, 765, 5505, 935), (5335, 765, 5505, 1355)],
}

MET1 = {
    "A": [(2260, 1120, 4010, 1260), (3565, 1075, 4010, 1305), (3870, 780, 4010, 1260), (3870, 780, 6650, 920)],
    "B": [(4870, 1120, 6650, 1260), (6510, 1120, 6650, 1600)],
    "CIN": [(1210, 1120, 1850, 1260), (1710, 1120, 1850, 1600), (1710, 1460, 6170, 1600), (4370, 1120, 4510, 1600), (6030, 1460, 6170, 1940)],
    "carry_shared_n": [(1210, 440, 3320, 580)],
    "carry_shared_p": [(1210, 1800, 3320, 1940)],
    "cout_bar": [(690, 780, 2840, 920)],
    "sum_bar": [(5690, 440, 7650, 580), (7510, 440, 7650, 920)],
    "sum_shared_n": [(4120, 440, 5260, 580)],
    "sum_shared_p": [(4120, 1800, 5260, 1940)],
}

MCON = {
    "A": [(2330, 1190), (3710, 1190), (6580, 850)],
    "B": [(4940, 1190), (6580, 1530)],
    "CIN": [(1280, 1190), (4440, 1190), (6100, 1870)],
    "carry_shared_n": [(1280, 510), (3250, 510)],
    "carry_shared_p": [(1280, 1870), (3250, 1870)],
    "cout_bar": [(760, 850), (1780, 850), (2770, 850)],
    "sum_bar": [(5760, 510), (7580, 850)],
    "sum_shared_n": [(4190, 510), (5190, 510)],
    "sum_shared_p": [(4190, 1870), (5190, 1870)],
}

# Each input's li1 box that holds its free track crossing.
PIN_BOXES = {
    "A": (6935, 765, 7265, 1025),
    "B": (6495, 1445, 7470, 1615),
    "CIN": (515, 1445, 1105, 1615),
}

LI_RUN_LOW = (765, 935)
LI_PAD = (1105, 1275)
INPUTS = ("A", "B", "CIN")


def pad_li(cell, box, net):
    cell.li(box, net)
    if net in INPUTS:
        cell.label("li1", box, net)


def build():
    cell = Cell("agcell7__fa_28t_1", sites=18, inputs=("A", "B", "CIN"), outputs=("COUT", "SUM"))
    if t.PDIFF_TOP - WP < HIGH_CONTACT_Y + rules.LICON_SIZE // 2 + rules.POLY_LICON_TO_PDIFF:
        raise rules.RuleError(f"{cell.name}: inner pfets of {WP} nm come within licon.9 of the track 4 contacts")

    # DEVICES
    gates = [(GATE_CIN_CARRY_X, "CIN"), (GATE_A_SERIES_X, "A"), (GATE_B_SERIES_X, "B"), (GATE_B_CARRY_X, "B"),
             (GATE_A_CARRY_X, "A"), (GATE_A_SUM_X, "A"), (GATE_CIN_SUM_X, "CIN"), (GATE_B_SUM_X, "B"),
             (GATE_COUT_BAR_X, "cout_bar"), (GATE_CIN_SERIES_X, "CIN"), (GATE_B_SUM_SERIES_X, "B"),
             (GATE_A_SUM_SERIES_X, "A")]
    cell.nfets(*N_STRIPS[0], WN, [(GATE_COUT_X, "cout_bar")])
    cell.nfets(*N_STRIPS[1], WN, gates + [(GATE_SUM_X, "sum_bar")])
    cell.pfets(*P_STRIPS[0], WP_OUT, [(GATE_COUT_X, "cout_bar")])
    cell.pfets(P_STRIPS[1][0], STEP_X, WP, gates)
    cell.pfets(STEP_X, P_STRIPS[1][1], WP_OUT, [(GATE_SUM_X, "sum_bar")])
    for x, net in [(GATE_COUT_X, "cout_bar")] + gates + [(GATE_SUM_X, "sum_bar")]:
        cell.gate_through(x, net)

    # SUPPLIES
    for x in (SUPPLY_COUT_X, CARRY_VGND_X, SUM_VGND_LEFT_X, SUM_VGND_X, SUPPLY_SUM_X):
        cell.contacts("ndiffc", x, *SUPPLY_N, "VGND")
        cell.li(across(x, *SUPPLY_N), "VGND")
        cell.li(column(x, 0, SUPPLY_N[1]), "VGND")
        # A contact at a diffusion end takes licon.5c from the top edge instead.
        rows = SUPPLY_P_END if x == SUPPLY_COUT_X else SUPPLY_P
        cell.contacts("pdiffc", x, *rows, "VPWR")
        cell.li(across(x, *rows), "VPWR")
        cell.li(column(x, rows[0], cell.height), "VPWR")

    # SIGNAL CONTACTS
    end = rules.LI_ENCLOSE_LICON_END
    for x, n_net, p_net in ((CARRY_LEFT_X, "carry_shared_n", "carry_shared_p"),
                            (CARRY_RIGHT_X, "carry_shared_n", "carry_shared_p"),
                            (SUM_LEFT_X, "sum_shared_n", "sum_shared_p"), (SUM_MID_X, "sum_shared_n", "sum_shared_p"),
                            (COUT_BAR_X, "cout_bar", "cout_bar"), (SUM_BAR_X, "sum_bar", "sum_bar")):
        cell.contacts("ndiffc", x, *SIGNAL_N, n_net)
        cell.li(column(x, SIGNAL_N[0] - end, 595), n_net)
        cell.contacts("pdiffc", x, *SIGNAL_P, p_net)
        cell.li(column(x, 1785, 2115), p_net)

    # OUTPUTS
    for x, net in ((COUT_X, "COUT"), (SUM_X, "SUM")):
        cell.contacts("ndiffc", x, *SIGNAL_N, net)
        cell.contacts("pdiffc", x, *OUT_P, net)
    cell.pin((145, SIGNAL_N[0] - end, COUT_X + 85, OUT_P[1] + end), "COUT")
    cell.pin((SUM_X - 85, SIGNAL_N[0] - end, 8135, OUT_P[1] + end), "SUM")

    # GATE CONTACTS
    # Each pair of B and A gates around a supply column shares one poly block that holds its contact.
    cell.add("poly", (GATE_B_SERIES_X - 75, GATE_BLOCK[0], GATE_B_CARRY_X + 75, GATE_BLOCK[1]), "B")
    cell.add("poly", (GATE_A_CARRY_X - 75, GATE_BLOCK[0], GATE_A_SUM_X + 75, GATE_BLOCK[1]), "A")
    for centre, gate_x, net in ((CONTACT_COUT_BAR, GATE_COUT_X, "cout_bar"),
                                (CONTACT_CIN_CARRY, GATE_CIN_CARRY_X, "CIN"),
                                (CONTACT_A_SERIES, GATE_A_SERIES_X, "A"), (CONTACT_B_BAR, CARRY_VGND_X, "B"),
                                (CONTACT_A_BAR, SUM_VGND_LEFT_X, "A"), (CONTACT_CIN_SUM, GATE_CIN_SUM_X, "CIN"),
                                (CONTACT_B_SUM, GATE_B_SUM_X, "B"),
                                (CONTACT_COUT_BAR_SUM, GATE_COUT_BAR_X, "cout_bar"),
                                (CONTACT_CIN_SERIES, GATE_CIN_SERIES_X, "CIN"),
                                (CONTACT_B_SUM_SERIES, GATE_B_SUM_SERIES_X, "B"),
                                (CONTACT_A_SUM_SERIES, GATE_A_SUM_SERIES_X, "A"),
                                (CONTACT_SUM_BAR, GATE_SUM_X, "sum_bar")):
        cell.gate_contact_to(centre, gate_x, net)

    # CONTACT COVERS
    for centre, net in ((CONTACT_B_BAR, "B"), (CONTACT_A_BAR, "A"), (CONTACT_CIN_SUM, "CIN"),
                        (CONTACT_B_SUM, "B"), (CONTACT_B_SUM_SERIES, "B")):
        pad_li(cell, across(centre[0], *LI_PAD), net)
    for centre, net in ((CONTACT_CIN_CARRY, "CIN"), (CONTACT_A_SERIES, "A"), (CONTACT_COUT_BAR_SUM, "cout_bar"),
                        (CONTACT_CIN_SERIES, "CIN")):
        pad_li(cell, column(centre[0], 1025, 1355), net)
    pad_li(cell, across(CONTACT_A_SUM_SERIES[0], LI_RUN_LOW[0], 1025), "A")
    for centre, net in ((CONTACT_COUT_BAR, "cout_bar"), (CONTACT_SUM_BAR, "sum_bar")):
        pad_li(cell, column(centre[0], LI_RUN_LOW[0], 1105), net)

    # JOINS
    for x, net in ((COUT_BAR_X, "cout_bar"), (SUM_BAR_X, "sum_bar")):
        cell.li(column(x, 595, 1785), net)

    # ROUTES
    for net, boxes in LI1.items():
        for box in boxes:
            pad_li(cell, box, net)
    for net, boxes in MET1.items():
        for box in boxes:
            cell.add("met1", box, net)
    for net, points in MCON.items():
        for x, y in points:
            cell.via(x, y, net)

    # PIN CROSSINGS
    for net, box in PIN_BOXES.items():
        cell.pin(box, net)
    return cell
