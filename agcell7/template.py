from dataclasses import dataclass

from agcell7 import rules

LIBRARY = "agcell7"
SITE_NAME = "agcell7_site"

# ROW AND SITE
TRACK_PITCH = 340  # met1 horizontal pitch
TRACK_OFFSET = 170
TRACKS_PER_ROW = 7
ROW_HEIGHT = TRACKS_PER_ROW * TRACK_PITCH  # 2380
SITE_WIDTH = 460  # contacted poly pitch

# RAILS
RAIL_WIDTH = 480
LI_RAIL_WIDTH = 170

# VERTICAL TRACKS
LI_X_OFFSET = 230
LI_X_PITCH = 460
MET1_X_OFFSET = 170
MET1_X_PITCH = 340

# VERTICAL BUDGET
DIFF_FROM_EDGE = rules.POLY_SPACE // 2 + rules.POLY_ENDCAP  # 235
GATE_CONTACT_TO_NDIFF = rules.POLY_LICON_TO_DIFF  # 190
GATE_CONTACT_TO_PDIFF = rules.POLY_LICON_TO_PDIFF  # 235
NP_GAP = GATE_CONTACT_TO_NDIFF + rules.LICON_SIZE + GATE_CONTACT_TO_PDIFF  # 595
FOLD_BUDGET = ROW_HEIGHT - 2 * DIFF_FROM_EDGE - NP_GAP  # 1315
WN_MAX = 430
WP_MAX = FOLD_BUDGET - WN_MAX  # 885

NDIFF_BOTTOM = DIFF_FROM_EDGE  # 235
NDIFF_TOP = NDIFF_BOTTOM + WN_MAX  # 665
PDIFF_BOTTOM = NDIFF_TOP + NP_GAP  # 1260
PDIFF_TOP = ROW_HEIGHT - DIFF_FROM_EDGE  # 2145
GATE_CONTACT_Y = NDIFF_TOP + GATE_CONTACT_TO_NDIFF + rules.LICON_SIZE // 2  # 940

# WELL AND IMPLANTS
# The n-well edge and the implant line sit inside the limits that the n and p
# bands set, with margin to both.
NWELL_Y_MIN = NDIFF_TOP + rules.NDIFF_TO_NWELL  # 1005
NWELL_Y_MAX = PDIFF_BOTTOM - rules.NWELL_ENCLOSE_PDIFF  # 1080
NWELL_Y = 1040
NWELL_OVERHANG = 190  # beyond the sides for the tap's difftap.10, beyond the top to merge
IMPLANT_Y = 960
IMPLANT_OVERHANG = 190  # beyond the rails, overlapping the mirrored row's own

# The tap swaps the implants between two strips, one implant space tall, that
# keep the row's own across each rail. Its psdm reaches above IMPLANT_Y to merge
# with the neighbours' psdm and its nsdm starts one space above their nsdm
# corner, so no two implant corners touch at a point, whatever sits beside,
# above or below.
TAP_IMPLANT_Y = IMPLANT_Y + rules.IMPLANT_SPACE + 20  # 1360
TAP_IMPLANT_MARGIN = rules.IMPLANT_SPACE // 2  # 190


def track_y(k):
    """Centre of horizontal track k, counted from 1 at the VGND rail."""
    return TRACK_OFFSET + (k - 1) * TRACK_PITCH


def li_track_x(k):
    return LI_X_OFFSET + k * LI_X_PITCH


def free_met1_tracks(rail_width, wire_width=rules.MET1_WIDTH, space=rules.MET1_SPACE):
    """Horizontal met1 tracks that a wire of wire_width can use beside rails of rail_width."""
    free = []
    for k in range(1, TRACKS_PER_ROW + 1):
        low = track_y(k) - wire_width / 2
        high = track_y(k) + wire_width / 2
        clear_of_vgnd = low - rail_width / 2 >= space
        clear_of_vpwr = ROW_HEIGHT - rail_width / 2 - high >= space
        if clear_of_vgnd and clear_of_vpwr:
            free.append(k)
    return free


@dataclass(frozen=True)
class Fold:
    """One column of transistors: an nfet below the gap and a pfet above."""

    wn: int
    wp: int

    def check(self):
        rules.check_fold(self.wn, self.wp, FOLD_BUDGET)
        if self.wn > WN_MAX:
            raise rules.RuleError(f"nfet {self.wn} nm is wider than the n band ({WN_MAX} nm)")
        if self.wp > WP_MAX:
            raise rules.RuleError(f"pfet {self.wp} nm is wider than the p band ({WP_MAX} nm)")


def width_of(sites):
    return sites * SITE_WIDTH


def check_template():
    rules.check_diffusion_edge(NDIFF_BOTTOM)
    rules.check_diffusion_edge(ROW_HEIGHT - PDIFF_TOP)
    if not NWELL_Y_MIN <= NWELL_Y <= NWELL_Y_MAX:
        raise rules.RuleError(f"n-well edge {NWELL_Y} outside {NWELL_Y_MIN}..{NWELL_Y_MAX}")
    implant_low = NDIFF_TOP + rules.IMPLANT_ENCLOSE_DIFF
    implant_high = PDIFF_BOTTOM - rules.IMPLANT_ENCLOSE_DIFF
    if not implant_low <= IMPLANT_Y <= implant_high:
        raise rules.RuleError(f"implant line {IMPLANT_Y} outside {implant_low}..{implant_high}")
    if free_met1_tracks(RAIL_WIDTH) != [2, 3, 4, 5, 6]:
        raise rules.RuleError(f"rails of {RAIL_WIDTH} nm leave tracks {free_met1_tracks(RAIL_WIDTH)}")
