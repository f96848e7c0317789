import re
from decimal import Decimal
from pathlib import Path

import pytest

from agcell7 import access, rules
from agcell7 import template as t
from agcell7.access import AccessError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
JUMPER = CASES / "buf_2_met1_jumper.lef"
OLD_LANDING = CASES / "access_landing.lef"
UPRIGHT = CASES / "access_landing_upright.lef"
FLAT = CASES / "access_landing_flat.lef"
OWN_STRAP = CASES / "access_own_strap.lef"
TRACKS = CASES / "access_tracks.lef"
TRACK_4 = CASES / "access_track_4.lef"
TRACKS_3_5 = CASES / "access_tracks_3_5.lef"
ADDER_TRACKS = CASES / "access_adder_tracks.lef"
EDGES = CASES / "access_edges.lef"
UNCLASSED = CASES / "access_unclassed.lef"
CROSSINGS = CASES / "access_two_crossings.lef"
COMMITTED = sorted((REPOSITORY / "lef").glob("agcell7__*.lef"))

LONG, SHORT = 160, 130  # half sides of the 0.32 x 0.26 landing
X, Y = t.li_track_x(0), t.track_y(3)  # the landing cases' only crossing
WIRE = rules.MET1_WIDTH // 2
ONE_ADDER = "access: 1 cell in 1 LEF file (0 simple, 1 adder), "
TRACK_RULE = "met1 tracks 2, 4 and 6 must stay free in a simple cell: "


def edited(tmp_path, case, *changes):
    """A copy of case with each (old, new) text change made once."""
    text = case.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / case.name
    path.write_text(text)
    return path


def renamed(tmp_path, case, old, new, *changes):
    """A copy of case with MACRO old called new, and any further changes made."""
    names = [(f"{word} {old}", f"{word} {new}") for word in ("MACRO", "FOREIGN", "END")]
    return edited(tmp_path, case, *names, *changes)


def line_of(path, fragment):
    return next(n for n, line in enumerate(path.read_text().splitlines(), 1) if fragment in line)


def at(path, fragment):
    """The start of an error message naming the line of path that holds fragment."""
    return rf"^{re.escape(str(path))}:{line_of(path, fragment)}: "


# COMMITTED CELLS

@pytest.mark.parametrize("path", COMMITTED, ids=[p.stem for p in COMMITTED])
def test_committed_lef_passes(path):
    assert access.check([path]).startswith("access: 1 cell in 1 LEF file (")


def test_buf_2_jumper_blocks_pin_a_and_the_tracks():
    with pytest.raises(AccessError) as caught:
        access.check([JUMPER])
    message = str(caught.value)
    assert ("agcell7__buf_2: pin A has no free crossing: (0.23, 0.85) blocked by "
            "OBS met1 0.115 0.395 0.405 0.825") in message
    assert ("agcell7__buf_2: " + TRACK_RULE +
            "track 2 (y = 0.51) blocked by OBS met1 0.115 0.395 0.405 0.825; track 4 (y = 1.19)") in message
    assert "pin X" not in message


# Cases drawn at the limits of the rule before tracks 2, 4 and 6 and the
# 0.32 x 0.26 landing, kept to show what the rule now refuses.
MISSES = {
    "old landing": (OLD_LANDING, "agcell7__inv_old_landing: pin A has no free crossing: "
                    "(0.23, 0.85) blocked by OBS met1 0.485 0.765 0.655 0.935"),
    "tracks 4 to 6": (TRACKS, "agcell7__inv_tracks_4_to_6: " + TRACK_RULE +
                      "track 2 (y = 0.51) blocked by OBS met1 0.17 0.44 0.34 0.98"),
}


@pytest.mark.parametrize("case", MISSES)
def test_case_of_the_old_rule_now_fails(case):
    path, message = MISSES[case]
    with pytest.raises(AccessError, match="^" + re.escape(message) + "$"):
        access.check([path])


# CLASSES

@pytest.mark.parametrize("name", ["agcell7__ha_1", "agcell7__fa_28t_1", "agcell7__fa_serf_1",
                                  "agcell7__fa_10t_2", "agcell7__cmpr42_1"])
def test_adders(name):
    assert access.classify(name) == "adder"


@pytest.mark.parametrize("name", ["agcell7__inv_1", "agcell7__and2_1", "agcell7__buf_2", "agcell7__tie_1",
                                  "agcell7__tap_1", "agcell7__fill_8"])
def test_simple_cells(name):
    assert access.classify(name) == "simple"


def test_unknown_family_fails():
    with pytest.raises(AccessError, match=r"^agcell7__xor2_1: cannot class the cell, family xor2 is "
                       r"neither an adder \(ha, fa or cmpr42\) nor a simple cell "
                       r"\(inv, buf, and2, tie, tap or fill\)$"):
        access.check([UNCLASSED])


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "inv_1", "agcell7__inv", "agcell7___1",
                                  "agcell7_inv_1", "xagcell7__inv_1"])
def test_name_outside_the_pattern_fails(tmp_path, name):
    path = renamed(tmp_path, UNCLASSED, "agcell7__xor2_1", name)
    with pytest.raises(AccessError, match="^" + re.escape(f"{name}: cannot class the cell, its name is "
                                                          "not agcell7__<family>_<variant>") + "$"):
        access.check([path])


def test_unclassed_geometry_passes_once_named(tmp_path):
    assert access.check([renamed(tmp_path, UNCLASSED, "agcell7__xor2_1", "agcell7__inv_1")])


def test_unclassed_cell_is_still_checked(tmp_path):
    path = edited(tmp_path, UNCLASSED, ("  PIN VGND\n", "  OBS\n    LAYER met1 ;\n"
                                        "      RECT 0.06 1.4 0.38 1.66 ;\n  END\n  PIN VGND\n"))
    with pytest.raises(AccessError) as caught:
        access.check([path])
    assert str(caught.value).splitlines() == [
        "agcell7__xor2_1: cannot class the cell, family xor2 is neither an adder (ha, fa or cmpr42) "
        "nor a simple cell (inv, buf, and2, tie, tap or fill)",
        "agcell7__xor2_1: OBS met1 0.06 1.4 0.38 1.66 lies 0.06 from the left edge, under 0.07"]


# LANDING LIMIT

def test_landing_meets_met1_minimum_area():
    assert 4 * LONG * SHORT >= rules.MET1_MIN_AREA
    assert LONG - rules.MCON_SIZE // 2 >= rules.MET1_ENCLOSE_MCON_END
    assert SHORT - rules.MCON_SIZE // 2 >= rules.MET1_ENCLOSE_MCON
    assert (access.HALF_LANDING_LONG, access.HALF_LANDING_SHORT) == (LONG, SHORT)


def test_upright_landing_at_space_passes():
    assert 500 - (X + SHORT) == rules.MET1_SPACE and 500 - (X + LONG) == 110
    assert access.check([UPRIGHT]).startswith(ONE_ADDER + "1 signal pin ")


def test_upright_landing_under_space_fails(tmp_path):
    assert 490 - (X + SHORT) == 130
    path = edited(tmp_path, UPRIGHT, ("RECT 0.5 ", "RECT 0.49 "))
    with pytest.raises(AccessError, match=r"^agcell7__fa_landing_upright: pin A has no free crossing: "
                       r"\(0\.23, 0\.85\) blocked by OBS met1 0\.49 0\.44 0\.67 1\.94$"):
        access.check([path])


def test_flat_landing_at_space_passes():
    assert 1120 - (Y + SHORT) == rules.MET1_SPACE and 1120 - (Y + LONG) == 110
    assert access.check([FLAT]).startswith(ONE_ADDER + "1 signal pin ")


def test_flat_landing_under_space_fails(tmp_path):
    assert 1110 - (Y + SHORT) == 130
    path = edited(tmp_path, FLAT, ("RECT 0.145 1.12 ", "RECT 0.145 1.11 "))
    with pytest.raises(AccessError, match=r"^agcell7__fa_landing_flat: pin A has no free crossing: "
                       r"\(0\.23, 0\.85\) blocked by OBS met1 0\.145 1\.11 0\.775 1\.29$"):
        access.check([path])


def test_other_pin_li1_over_the_mcon_blocks(tmp_path):
    path = edited(tmp_path, UPRIGHT, ("  PIN VGND\n", "  PIN B\n    USE SIGNAL ;\n    PORT\n"
                  "      LAYER li1 ;\n        RECT 0.3 0.765 0.6 0.935 ;\n    END\n  END B\n"
                  "  PIN VGND\n"))
    with pytest.raises(AccessError, match=r"pin A has no free crossing: \(0\.23, 0\.85\) "
                       r"blocked by B li1 0\.3 0\.765 0\.6 0\.935"):
        access.check([path])


# The mcon square at (0.23, 0.85) runs from 0.145 to 0.315 each way.
BESIDE_MCON = {"right": "0.315 0.765 0.4 0.935", "left": "0.06 0.765 0.145 0.935",
               "top": "0.145 0.935 0.315 1.02", "bottom": "0.145 0.68 0.315 0.765"}
INTO_MCON = {"right": "0.31 0.765 0.4 0.935", "left": "0.06 0.765 0.15 0.935",
             "top": "0.145 0.93 0.315 1.02", "bottom": "0.145 0.68 0.315 0.77"}


def with_obs_li1(tmp_path, box):
    return edited(tmp_path, UPRIGHT, ("  OBS\n", f"  OBS\n    LAYER li1 ;\n      RECT {box} ;\n"))


@pytest.mark.parametrize("side", BESIDE_MCON)
def test_obs_li1_touching_the_mcon_leaves_the_crossing(tmp_path, side):
    assert access.check([with_obs_li1(tmp_path, BESIDE_MCON[side])])


@pytest.mark.parametrize("side", INTO_MCON)
def test_obs_li1_into_the_mcon_blocks(tmp_path, side):
    box = INTO_MCON[side]
    with pytest.raises(AccessError, match=r"\(0\.23, 0\.85\) blocked by OBS li1 " + re.escape(box) + "$"):
        access.check([with_obs_li1(tmp_path, box)])


def test_mcon_may_span_pin_rectangles(tmp_path):
    halves = "RECT 0.145 0.765 0.315 0.85 ;\n        RECT 0.145 0.85 0.315 0.935 ;"
    assert access.check([edited(tmp_path, UPRIGHT, ("RECT 0.145 0.765 0.315 0.935 ;", halves))])


def test_pin_without_a_whole_mcon_on_a_crossing(tmp_path):
    notched = "RECT 0.145 0.765 0.315 0.85 ;\n        RECT 0.145 0.855 0.315 0.935 ;"
    path = edited(tmp_path, UPRIGHT, ("RECT 0.145 0.765 0.315 0.935 ;", notched))
    with pytest.raises(AccessError, match="agcell7__fa_landing_upright: pin A holds no li1 track crossing"):
        access.check([path])


# OWN STRAP

def test_pin_under_its_own_strap_fails():
    with pytest.raises(AccessError, match=r"^agcell7__fa_own_strap: pin A has no free crossing: "
                       r"\(0\.23, 0\.85\) blocked by OBS met1 0\.115 0\.72 1\.265 0\.98; "
                       r"\(1\.15, 0\.85\) blocked by OBS met1 0\.115 0\.72 1\.265 0\.98$"):
        access.check([OWN_STRAP])


def test_pin_with_a_crossing_away_from_its_strap_passes(tmp_path):
    path = edited(tmp_path, OWN_STRAP, ("RECT 1.065 0.765 1.235 0.935", "RECT 1.065 0.765 1.235 1.615"))
    assert access.check([path])


# TRACK LIMIT

def test_track_4_blocked_fails():
    with pytest.raises(AccessError, match="^agcell7__inv_track_4: " + TRACK_RULE +
                       r"track 4 \(y = 1\.19\) blocked by OBS met1 0\.17 1\.06 0\.75 1\.32$"):
        access.check([TRACK_4])


def test_adder_may_block_track_4(tmp_path):
    assert access.check([renamed(tmp_path, TRACK_4, "agcell7__inv_track_4", "agcell7__fa_track_4")])


def test_tracks_3_and_5_blocked_passes():
    macro = access.read_lef(TRACKS_3_5)[0]
    assert t.track_y(2) + WIRE + rules.MET1_SPACE == 720 and t.track_y(4) - WIRE - rules.MET1_SPACE == 980
    assert t.track_y(4) + WIRE + rules.MET1_SPACE == 1400 and t.track_y(6) - WIRE - rules.MET1_SPACE == 1660
    assert access.track_blockers(macro) == {2: None, 4: None, 6: None}
    assert access.check([TRACKS_3_5]).startswith("access: 1 cell in 1 LEF file (1 simple, 0 adders), ")


@pytest.mark.parametrize("old, new, track", [
    ("0.17 0.72 0.75 0.98 ;", "0.17 0.71 0.75 0.98 ;", 2),
    ("0.17 0.72 0.75 0.98 ;", "0.17 0.72 0.75 0.99 ;", 4),
    ("0.17 1.4 0.75 1.66 ;", "0.17 1.39 0.75 1.66 ;", 4),
    ("0.17 1.4 0.75 1.66 ;", "0.17 1.4 0.75 1.67 ;", 6),
], ids=["track 3 down", "track 3 up", "track 5 down", "track 5 up"])
def test_tracks_3_and_5_one_step_closer_fails(tmp_path, old, new, track):
    path = edited(tmp_path, TRACKS_3_5, (old, new))
    blocker = "OBS met1 " + new.removesuffix(" ;")
    with pytest.raises(AccessError, match="^agcell7__inv_tracks_3_5: " + TRACK_RULE +
                       rf"track {track} \(y = [\d.]+\) blocked by {re.escape(blocker)}$"):
        access.check([path])


def test_adder_with_every_track_blocked_passes():
    macro = access.read_lef(ADDER_TRACKS)[0]
    assert all(access.track_blockers(macro).values())
    assert access.check([ADDER_TRACKS]).startswith(ONE_ADDER + "2 signal pins each with a free crossing; ")


def test_simple_cell_with_every_track_blocked_fails(tmp_path):
    path = renamed(tmp_path, ADDER_TRACKS, "agcell7__fa_every_track", "agcell7__inv_every_track")
    blocker = "blocked by OBS met1 0.5 0.44 1.8 1.94"
    message = (f"agcell7__inv_every_track: {TRACK_RULE}track 2 (y = 0.51) {blocker}; "
               f"track 4 (y = 1.19) {blocker}; track 6 (y = 1.87) {blocker}")
    with pytest.raises(AccessError, match="^" + re.escape(message) + "$"):
        access.check([path])


def test_track_at_space_is_free():
    assert t.track_y(4) - WIRE - 980 == rules.MET1_SPACE
    assert access.track_blockers(access.read_lef(TRACKS)[0])[4] is None


def test_track_under_space_is_blocked(tmp_path):
    assert t.track_y(4) - WIRE - 990 == 130
    path = edited(tmp_path, TRACKS, ("0.34 0.98 ;", "0.34 0.99 ;"))
    with pytest.raises(AccessError, match="^agcell7__inv_tracks_4_to_6: " + TRACK_RULE +
                       r".*; track 4 \(y = 1\.19\) blocked by OBS met1 0\.17 0\.44 0\.34 0\.99$"):
        access.check([path])


# SIDE EDGES

@pytest.mark.parametrize("name", ["agcell7__fa_met1_at_edges", "agcell7__inv_met1_at_edges"])
def test_met1_at_the_edge_limit_passes(tmp_path, name):
    assert access.check([renamed(tmp_path, EDGES, "agcell7__fa_met1_at_edges", name)])


@pytest.mark.parametrize("name", ["agcell7__fa_met1_at_edges", "agcell7__inv_met1_at_edges"])
@pytest.mark.parametrize("old, new, side", [
    ("RECT 0.07 0.72 0.39 0.98", "RECT 0.06 0.72 0.38 0.98", "left"),
    ("RECT 0.53 1.4 0.85 1.66", "RECT 0.54 1.4 0.86 1.66", "right"),
])
def test_met1_past_the_edge_limit_fails(tmp_path, name, old, new, side):
    path = renamed(tmp_path, EDGES, "agcell7__fa_met1_at_edges", name, (old, new))
    shape = "OBS met1 " + new.removeprefix("RECT ")
    with pytest.raises(AccessError, match="^" + re.escape(
            f"{name}: {shape} lies 0.06 from the {side} edge, under 0.07") + "$"):
        access.check([path])


def test_met1_beyond_the_edge_fails(tmp_path):
    path = edited(tmp_path, EDGES, ("RECT 0.07 0.72 0.39 0.98", "RECT -0.01 0.72 0.31 0.98"))
    with pytest.raises(AccessError, match=r"OBS met1 -0\.01 0\.72 0\.31 0\.98 lies 0\.01 beyond the left "):
        access.check([path])


def test_supply_pin_met1_beside_the_rail_is_held(tmp_path):
    path = edited(tmp_path, EDGES, ("RECT 0 -0.24 0.92 0.24 ;", "RECT 0 -0.24 0.92 0.24 ;\n"
                                    "        RECT 0.78 0.24 0.92 0.38 ;"))
    with pytest.raises(AccessError, match=r"^agcell7__fa_met1_at_edges: VGND met1 0\.78 0\.24 0\.92 0\.38 "
                       r"lies 0 from the right edge, under 0\.07$"):
        access.check([path])


def test_signal_pin_met1_is_held(tmp_path):
    path = edited(tmp_path, UPRIGHT, ("        RECT 0.145 0.765 0.315 0.935 ;\n",
                                      "        RECT 0.145 0.765 0.315 0.935 ;\n      LAYER met1 ;\n"
                                      "        RECT 0.05 0.72 0.36 0.98 ;\n"))
    with pytest.raises(AccessError, match=r"^agcell7__fa_landing_upright: A met1 0\.05 0\.72 0\.36 0\.98 "
                       r"lies 0\.05 from the left edge, under 0\.07$"):
        access.check([path])


# FILE ORDER

@pytest.mark.parametrize("blocked", ["left", "right"])
@pytest.mark.parametrize("listed", ["left first", "right first"])
def test_one_free_crossing_is_enough(tmp_path, blocked, listed):
    changes = []
    if blocked == "right":
        changes.append(("RECT 0.145 0.765 0.315 0.935", "RECT 0.605 0.765 0.775 0.935"))
    if listed == "right first":
        changes.append(("RECT 0.145 0.765 0.46 0.935 ;\n        RECT 0.46 0.765 0.775 0.935 ;",
                        "RECT 0.46 0.765 0.775 0.935 ;\n        RECT 0.145 0.765 0.46 0.935 ;"))
    assert access.check([edited(tmp_path, CROSSINGS, *changes)])


@pytest.mark.parametrize("nearer_first", [True, False])
def test_nearest_blocker_named_whatever_the_order(tmp_path, nearer_first):
    nearer, farther = "RECT 0.465 0.6 0.655 0.7 ;", "RECT 0.475 0.765 0.655 0.935 ;"
    pair = [nearer, farther] if nearer_first else [farther, nearer]
    path = edited(tmp_path, UPRIGHT, ("RECT 0.5 0.44 0.67 1.94 ;", "\n      ".join(pair)))
    with pytest.raises(AccessError, match=r"\(0\.23, 0\.85\) blocked by OBS met1 0\.465 0\.6 0\.655 0\.7$"):
        access.check([path])


@pytest.mark.parametrize("nearer_first", [True, False])
def test_nearest_track_blocker_named_whatever_the_order(tmp_path, nearer_first):
    nearer, farther = "RECT 0.575 1.31 0.745 1.4 ;", "RECT 0.17 0.44 0.34 0.99 ;"
    pair = [nearer, farther] if nearer_first else [farther, nearer]
    path = edited(tmp_path, TRACKS, ("RECT 0.17 0.44 0.34 0.98 ;", "\n      ".join(pair)))
    with pytest.raises(AccessError,
                       match=r"track 4 \(y = 1\.19\) blocked by OBS met1 0\.575 1\.31 0\.745 1\.4$"):
        access.check([path])


# REFUSALS

def test_missing_lef(tmp_path):
    with pytest.raises(AccessError, match=r"nothing\.lef: no such LEF file"):
        access.check([tmp_path / "nothing.lef"])


@pytest.mark.parametrize("old, new, reason", [
    ("RECT 0.5 0.44 0.67 1.94 ;", "RECT 0.5 0.44 0.67 ;", "RECT takes 4 fields and ;"),
    ("SYMMETRY X Y ;", "PROPERTY height 2.38 ;", r"not understood in MACRO agcell7__fa_landing_upright"),
    ("RECT 0.5 0.44", "RECT 0,5 0.44", "0,5 is not a number"),
    ("ORIGIN 0 0 ;", "ORIGIN 0 -0.24 ;", "ORIGIN other than 0 0 is refused"),
    ('BUSBITCHARS "[]" ;', 'BUSBITCHARS "[] ;', "BUSBITCHARS takes a quoted string"),
    ("RECT 0.5 0.44 0.67 1.94 ;", "RECT 0.67 0.44 0.5 1.94 ;", "RECT is not lower left then upper right"),
    ("RECT 0.5 0.44 0.67 1.94 ;", "RECT 0.5 0.44 0.5 1.94 ;", "RECT is not lower left then upper right"),
], ids=["three numbers", "unknown statement", "comma", "origin", "unclosed quote", "corners swapped", "no width"])
def test_garbled_lef(tmp_path, old, new, reason):
    path = edited(tmp_path, UPRIGHT, (old, new))
    with pytest.raises(AccessError, match=at(path, new) + reason + ": "):
        access.check([path])


# ANTENNA AREAS

def before_direction(tmp_path, *statements):
    """The upright case with statements written into PIN A before its DIRECTION."""
    lines = "".join(f"    {statement}\n" for statement in statements)
    return edited(tmp_path, UPRIGHT, ("    DIRECTION INPUT ;\n", lines + "    DIRECTION INPUT ;\n"))


def test_antenna_areas_are_read(tmp_path):
    path = before_direction(tmp_path, "ANTENNAGATEAREA 0.1935 ;", "ANTENNADIFFAREA 0.0000225 ;")
    pin = access.read_lef(path)[0].pins["A"]
    assert (pin.gate_area, pin.diff_area) == (Decimal("0.1935"), Decimal("0.0000225"))
    assert access.check([path]).startswith(ONE_ADDER + "1 signal pin ")


def test_pin_without_antenna_areas_reads_none():
    pin = access.read_lef(UPRIGHT)[0].pins["A"]
    assert (pin.gate_area, pin.diff_area) == (None, None)


@pytest.mark.parametrize("statement, reason", [
    ("ANTENNAGATEAREA ;", "ANTENNAGATEAREA takes 1 field and ;"),
    ("ANTENNADIFFAREA ;", "ANTENNADIFFAREA takes 1 field and ;"),
    ("ANTENNAGATEAREA 0.1935", "ANTENNAGATEAREA takes 1 field and ;"),
    ("ANTENNADIFFAREA 0.3612", "ANTENNADIFFAREA takes 1 field and ;"),
    ("ANTENNAGATEAREA 0.1935 LAYER met1 ;", "ANTENNAGATEAREA takes 1 field and ;"),
    ("ANTENNAGATEAREA 0,1935 ;", "ANTENNAGATEAREA takes a positive area in um2"),
    ("ANTENNADIFFAREA one ;", "ANTENNADIFFAREA takes a positive area in um2"),
    ("ANTENNAGATEAREA 1e-3 ;", "ANTENNAGATEAREA takes a positive area in um2"),
    ("ANTENNAGATEAREA -0.1935 ;", "ANTENNAGATEAREA takes a positive area in um2"),
    ("ANTENNADIFFAREA 0 ;", "ANTENNADIFFAREA takes a positive area in um2"),
], ids=["gate no value", "diff no value", "gate no semicolon", "diff no semicolon", "layer option",
        "comma", "word", "exponent", "negative", "zero"])
def test_garbled_antenna_area(tmp_path, statement, reason):
    path = before_direction(tmp_path, statement)
    with pytest.raises(AccessError, match=at(path, statement) + re.escape(reason + ": " + statement) + "$"):
        access.check([path])


@pytest.mark.parametrize("keyword", ["ANTENNAGATEAREA", "ANTENNADIFFAREA"])
def test_repeated_antenna_area(tmp_path, keyword):
    path = before_direction(tmp_path, f"{keyword} 0.1935 ;", f"{keyword} 0.2 ;")
    with pytest.raises(AccessError, match=at(path, f"{keyword} 0.2 ;") + f"second {keyword}: "):
        access.check([path])


def test_antenna_area_outside_a_pin_is_refused(tmp_path):
    path = edited(tmp_path, UPRIGHT, ("      LAYER li1 ;\n", "      ANTENNAGATEAREA 0.1935 ;\n      LAYER li1 ;\n"))
    with pytest.raises(AccessError, match=at(path, "ANTENNAGATEAREA") +
                       "not understood in PORT of PIN A of MACRO agcell7__fa_landing_upright: "):
        access.check([path])


def test_macro_without_size(tmp_path):
    path = edited(tmp_path, UPRIGHT, ("  SIZE 0.92 BY 2.38 ;\n", ""))
    reason = "MACRO agcell7__fa_landing_upright has no SIZE$"
    with pytest.raises(AccessError, match=at(path, "MACRO") + reason):
        access.check([path])


def test_signal_pin_without_li1(tmp_path):
    path = edited(tmp_path, UPRIGHT, ("LAYER li1 ;", "LAYER met1 ;"))
    with pytest.raises(AccessError, match=at(path, "PIN A") + "signal PIN A has no li1 RECT$"):
        access.check([path])


def test_lef_without_macro():
    with pytest.raises(AccessError, match=r"agcell7_site\.lef: holds no MACRO"):
        access.check([REPOSITORY / "lef" / "agcell7_site.lef"])


# COMMAND LINE

def test_main_passes_good_files(capsys):
    assert access.main([str(UPRIGHT), str(TRACKS_3_5)]) == 0
    assert capsys.readouterr().out == (
        "access: 2 cells in 2 LEF files (1 simple, 1 adder), 1 signal pin each with a free crossing; "
        "met1 tracks 2, 4 and 6 free in every simple cell; no cell met1 within 0.07 of a side edge\n")


def test_main_fails_the_jumper(capsys):
    assert access.main([str(JUMPER)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2 and all(e.startswith("error: agcell7__buf_2: ") for e in errors)


def test_main_names_every_failing_cell(capsys):
    assert access.main([str(OWN_STRAP), str(TRACK_4), str(UNCLASSED), str(UPRIGHT)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert [e.split(":")[1].strip() for e in errors] == [
        "agcell7__fa_own_strap", "agcell7__inv_track_4", "agcell7__xor2_1"]


def test_main_without_built_lef(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert access.main([]) == 1
    assert capsys.readouterr().err == "error: no LEF file matches build/lef/agcell7__*.lef\n"
