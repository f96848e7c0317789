from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell

WN = 430
WP = 860
WP_INPUT = 420

# COLUMNS
# The input gate sits one poly.4 space plus one poly.7 overhang before the
# first output gate, so the p diffusion can step down to the narrow input pfet
# between them.
NB_X = 260
GATE_A_X = 470
SUPPLY_LEFT_X = 740
STEP_X = 620
GATE_B_LEFT_X = 950
OUT_X = 1160
GATE_B_RIGHT_X = 1370
SUPPLY_RIGHT_X = 1580

# ROUTING
# A is contacted above its narrow pfet, so the contact row is left to nb,
# which runs from its terminal to the first output gate in li1.
CONTACT_A_X = 300
CONTACT_A_Y = 2025
PIN_A = (135, 1785, 465, 2110)
CONTACT_NB_X = 890
NB_RUN = (855, 1025)
X_LINK = (1145, 1315)
X_ARM_LEFT = 1065


def build():
    cell = Cell("agcell7__buf_2", sites=4, inputs=("A",), outputs=("X",))
    n_band = (t.NDIFF_BOTTOM + 60, t.NDIFF_BOTTOM + WN - 60)
    p_bottom = t.PDIFF_TOP - WP
    narrow_band = (p_bottom + 60, p_bottom + WP_INPUT - 60)
    p_band = (p_bottom + 60, t.PDIFF_TOP - 60)
    left, right = NB_X - 125, SUPPLY_RIGHT_X + 125
    output_gates = [(GATE_B_LEFT_X, "nb"), (GATE_B_RIGHT_X, "nb")]

    # DEVICES
    cell.nfets(left, right, WN, [(GATE_A_X, "A")] + output_gates)
    cell.pfets(left, STEP_X, WP_INPUT, [(GATE_A_X, "A")], bottom=p_bottom)
    cell.pfets(STEP_X, right, WP, output_gates)
    for x, net in output_gates:
        cell.gate_through(x, net)

    # SUPPLIES
    for x in (SUPPLY_LEFT_X, SUPPLY_RIGHT_X):
        box = cell.terminal("ndiffc", x, *n_band, "VGND", "low")
        cell.li((box[0], 0, box[2], box[3]), "VGND")
    box = cell.terminal("pdiffc", SUPPLY_LEFT_X, *narrow_band, "VPWR", "high")
    cell.li((box[0], box[1], box[2], cell.height), "VPWR")
    box = cell.terminal("pdiffc", SUPPLY_RIGHT_X, *p_band, "VPWR", "high")
    cell.li((box[0], box[1], box[2], cell.height), "VPWR")

    # INPUT
    half = rules.LICON_SIZE // 2
    contact_low = CONTACT_A_Y - half
    pad_low = contact_low - rules.POLY_ENCLOSE_LICON_END
    pad_high = CONTACT_A_Y + half + rules.POLY_ENCLOSE_LICON_END
    cell.gate(GATE_A_X, t.NDIFF_BOTTOM - rules.POLY_ENDCAP, pad_high, "A")
    cell.gate_contact(CONTACT_A_X, CONTACT_A_Y, "A", pad=(
        CONTACT_A_X - half - rules.POLY_ENCLOSE_LICON, pad_low, GATE_A_X + 75, pad_high))
    cell.pin(PIN_A, "A")

    # Magic grows NPC 0.1 around the contact, which would lie closer than npc.2
    # to the same cell mirrored beside it. The hint carries it to the side, where
    # the two merge.
    npc = rules.NPC_ENCLOSE_LICON
    cell.hint("NPC", (0, contact_low - npc, CONTACT_A_X + half + npc, CONTACT_A_Y + half + npc))

    # INPUT STAGE OUTPUT
    n_box = cell.terminal("ndiffc", NB_X, *n_band, "nb", count=1)
    p_box = cell.terminal("pdiffc", NB_X, *narrow_band, "nb", "low", count=1)
    cell.li((NB_X - 85, n_box[1], NB_X + 85, p_box[3]), "nb")
    cell.li((NB_X - 85, NB_RUN[0], CONTACT_NB_X + 85, NB_RUN[1]), "nb")
    cell.gate_contact(CONTACT_NB_X, t.GATE_CONTACT_Y, "nb")
    cell.li((CONTACT_NB_X - 85, t.GATE_CONTACT_Y - 165, CONTACT_NB_X + 85, t.GATE_CONTACT_Y + 165), "nb")
    bar_low = t.GATE_CONTACT_Y - 165
    cell.add("poly", (GATE_B_LEFT_X - 75, bar_low, GATE_B_RIGHT_X + 75, bar_low + rules.POLY_WIDTH), "nb")

    # OUTPUT
    n_box = cell.terminal("ndiffc", OUT_X, *n_band, "X", count=1)
    p_box = cell.terminal("pdiffc", OUT_X, *p_band, "X", "high", across=True)
    low_arm = (X_ARM_LEFT, n_box[1], n_box[2], n_box[3])
    link = (X_LINK[0], n_box[3] - 170, X_LINK[1], p_box[1] + 170)
    cell.pin(low_arm, "X")
    cell.pin(p_box, "X")
    cell.label("li1", link, "X")
    cell.li(link, "X")
    return cell
