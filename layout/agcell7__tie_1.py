from agcell7 import template as t
from agcell7.layout import Cell, column

WN = 430
WP = 430

# COLUMNS
HI_X = 260  # hi_gate on n, HI on p
GATE_HI_X = 470
SUPPLY_X = 680
GATE_LO_X = 890
LO_X = 1100  # LO on n, lo_gate on p

# CONTACTS
# The n contacts sit 0.03 below the band's middle so that the LO pin, raised
# to hold track 2, keeps li.3 from the lo_gate pad above it.
N_CONTACT = (335, 505)
P_CONTACT = (1845, 2015)

# Each pad is pushed away from the other gate so that it keeps poly.2 from it.
PAD_HI_X = 410
PAD_LO_X = 950


def build():
    cell = Cell("agcell7__tie_1", sites=3, outputs=("HI", "LO"))
    left, right = HI_X - 125, LO_X + 125

    # DEVICES
    cell.nfets(left, right, WN, [(GATE_HI_X, "hi_gate"), (GATE_LO_X, "lo_gate")])
    cell.pfets(left, right, WP, [(GATE_HI_X, "hi_gate"), (GATE_LO_X, "lo_gate")])
    cell.gate_through(GATE_HI_X, "hi_gate")
    cell.gate_through(GATE_LO_X, "lo_gate")

    # SUPPLIES
    cell.contacts("ndiffc", SUPPLY_X, *N_CONTACT, "VGND")
    cell.li(column(SUPPLY_X, 0, N_CONTACT[1] + 80), "VGND")
    cell.contacts("pdiffc", SUPPLY_X, *P_CONTACT, "VPWR")
    cell.li(column(SUPPLY_X, P_CONTACT[0] - 80, cell.height), "VPWR")

    # HI SIDE
    # hi_gate is held low by its own nfet, whose gate it drives, and turns the
    # HI pfet on.
    cell.contacts("ndiffc", HI_X, *N_CONTACT, "hi_gate")
    cell.gate_contact(PAD_HI_X, t.GATE_CONTACT_Y, "hi_gate", pad=(
        PAD_HI_X - 135, t.GATE_CONTACT_Y - 165, GATE_HI_X + 75, t.GATE_CONTACT_Y + 165))
    cell.li(column(HI_X, N_CONTACT[0] - 80, t.GATE_CONTACT_Y + 165), "hi_gate")
    cell.li(column(PAD_HI_X, t.GATE_CONTACT_Y - 165, t.GATE_CONTACT_Y + 165), "hi_gate")
    cell.contacts("pdiffc", HI_X, *P_CONTACT, "HI")
    cell.pin((145, P_CONTACT[0] - 80, HI_X + 85, P_CONTACT[1] + 80), "HI")

    # LO SIDE
    # lo_gate is held high by its own pfet and turns the LO nfet on.
    cell.contacts("pdiffc", LO_X, *P_CONTACT, "lo_gate")
    cell.gate_contact(PAD_LO_X, t.GATE_CONTACT_Y, "lo_gate", pad=(
        GATE_LO_X - 75, t.GATE_CONTACT_Y - 165, PAD_LO_X + 135, t.GATE_CONTACT_Y + 165))
    cell.li(column(PAD_LO_X, t.GATE_CONTACT_Y - 165, t.GATE_CONTACT_Y + 165), "lo_gate")
    cell.li(column(LO_X, t.GATE_CONTACT_Y - 165, P_CONTACT[1] + 80), "lo_gate")
    cell.contacts("ndiffc", LO_X, *N_CONTACT, "LO")
    cell.pin((LO_X - 85, N_CONTACT[0] - 80, 1235, 595), "LO")
    return cell
