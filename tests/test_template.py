from agcell7 import rules
from agcell7 import template as t


# HORIZONTAL TRACKS

def test_widest_rail_keeps_five_tracks():
    assert t.free_met1_tracks(600) == [2, 3, 4, 5, 6]


def test_wider_rail_takes_tracks_2_and_6():
    assert t.free_met1_tracks(620) == [3, 4, 5]


def test_template_rails_free_tracks_2_to_6():
    assert t.RAIL_WIDTH == 480
    assert t.free_met1_tracks(t.RAIL_WIDTH) == [2, 3, 4, 5, 6]


def test_check_template_passes():
    t.check_template()


# VERTICAL BUDGET

def test_diffusion_from_edge():
    assert t.DIFF_FROM_EDGE == rules.POLY_SPACE / 2 + rules.POLY_ENDCAP == 235


def test_np_gap():
    gap = rules.POLY_LICON_TO_DIFF + rules.LICON_SIZE + rules.POLY_LICON_TO_PDIFF
    assert t.NP_GAP == gap == 595


def test_fold_budget():
    budget = t.ROW_HEIGHT - 2 * t.DIFF_FROM_EDGE - t.NP_GAP
    assert t.ROW_HEIGHT == 7 * t.TRACK_PITCH == 2380
    assert t.FOLD_BUDGET == budget == 1315
    assert t.WN_MAX + t.WP_MAX == t.FOLD_BUDGET


def test_bands_fill_the_row():
    assert t.NDIFF_BOTTOM == t.DIFF_FROM_EDGE
    assert t.PDIFF_BOTTOM - t.NDIFF_TOP == t.NP_GAP
    assert t.ROW_HEIGHT - (t.PDIFF_BOTTOM + t.WP_MAX) == t.DIFF_FROM_EDGE
