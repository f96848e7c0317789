import re
from pathlib import Path

import pytest

from agcell7 import access, rules
from agcell7 import template as t
from agcell7.access import AccessError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
JUMPER = CASES / "buf_2_met1_jumper.lef"
LANDING = CASES / "access_landing.lef"
TRACKS = CASES / "access_tracks.lef"
CROSSINGS = CASES / "access_two_crossings.lef"
COMMITTED = sorted((REPOSITORY / "lef").glob("agcell7__*.lef"))

SIDE = rules.MCON_SIZE // 2 + rules.MET1_ENCLOSE_MCON  # 115
END = rules.MCON_SIZE // 2 + rules.MET1_ENCLOSE_MCON_END  # 145
X, Y = t.li_track_x(0), t.track_y(3)  # the landing case's only crossing


def edited(tmp_path, case, *changes):
    """A copy of case with each (old, new) text change made once."""
    text = case.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / case.name
    path.write_text(text)
    return path


def line_of(path, fragment):
    return next(n for n, line in enumerate(path.read_text().splitlines(), 1) if fragment in line)


def at(path, fragment):
    """The start of an error message naming the line of path that holds fragment."""
    return rf"^{re.escape(str(path))}:{line_of(path, fragment)}: "


# COMMITTED CELLS

@pytest.mark.parametrize("path", COMMITTED, ids=[p.stem for p in COMMITTED])
def test_committed_lef_passes(path):
    assert access.check([path]).startswith("access: 1 cell in 1 LEF file, ")


def test_buf_2_jumper_blocks_pin_a_and_the_tracks():
    with pytest.raises(AccessError) as caught:
        access.check([JUMPER])
    message = str(caught.value)
    assert ("agcell7__buf_2: pin A has no free crossing: (0.23, 0.85) blocked by "
            "OBS met1 0.115 0.395 0.405 0.825") in message
    assert "agcell7__buf_2: 0 of met1 tracks 2 to 6 free, fewer than 3: track 2 (y = 0.51)" in message
    assert "pin X" not in message


# LANDING LIMIT

def test_upright_landing_at_space_passes():
    assert 485 - (X + SIDE) == rules.MET1_SPACE and 485 - (X + END) == 110
    assert access.check([LANDING]).startswith("access: 1 cell in 1 LEF file, 1 signal pin ")


def test_upright_landing_under_space_fails(tmp_path):
    assert 475 - (X + SIDE) == 130 and 475 - (X + END) == 100
    path = edited(tmp_path, LANDING, ("RECT 0.485 ", "RECT 0.475 "))
    with pytest.raises(AccessError, match=r"^landing_case: pin A has no free crossing: "
                       r"\(0\.23, 0\.85\) blocked by OBS met1 0\.475 0\.765 0\.655 0\.935$"):
        access.check([path])


def test_flat_landing_at_space_passes(tmp_path):
    assert 1105 - (Y + SIDE) == rules.MET1_SPACE and 1105 - (Y + END) == 110
    path = edited(tmp_path, LANDING, ("0.485 0.765 0.655 0.935", "0.145 1.105 0.315 1.275"))
    assert access.check([path])


def test_flat_landing_under_space_fails(tmp_path):
    assert 1095 - (Y + SIDE) == 130 and 1095 - (Y + END) == 100
    path = edited(tmp_path, LANDING, ("0.485 0.765 0.655 0.935", "0.145 1.095 0.315 1.275"))
    with pytest.raises(AccessError, match=r"blocked by OBS met1 0\.145 1\.095 0\.315 1\.275$"):
        access.check([path])


def test_other_pin_li1_over_the_mcon_blocks(tmp_path):
    path = edited(tmp_path, LANDING, ("  PIN VGND\n", "  PIN B\n    USE SIGNAL ;\n    PORT\n"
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
    return edited(tmp_path, LANDING, ("  OBS\n", f"  OBS\n    LAYER li1 ;\n      RECT {box} ;\n"))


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
    assert access.check([edited(tmp_path, LANDING, ("RECT 0.145 0.765 0.315 0.935 ;", halves))])


def test_pin_without_a_whole_mcon_on_a_crossing(tmp_path):
    notched = "RECT 0.145 0.765 0.315 0.85 ;\n        RECT 0.145 0.855 0.315 0.935 ;"
    path = edited(tmp_path, LANDING, ("RECT 0.145 0.765 0.315 0.935 ;", notched))
    with pytest.raises(AccessError, match="landing_case: pin A holds no li1 track crossing"):
        access.check([path])


# TRACK LIMIT

def test_track_at_space_is_free():
    assert t.track_y(4) - rules.MET1_WIDTH // 2 - 980 == rules.MET1_SPACE
    assert access.track_blockers(access.read_lef(TRACKS)[0])[4] is None
    assert access.check([TRACKS]).endswith("at least 3 of met1 tracks 2 to 6 free in every cell")


def test_track_under_space_is_blocked(tmp_path):
    assert t.track_y(4) - rules.MET1_WIDTH // 2 - 990 == 130
    path = edited(tmp_path, TRACKS, ("0.34 0.98 ;", "0.34 0.99 ;"))
    with pytest.raises(AccessError, match=r"^tracks_case: 2 of met1 tracks 2 to 6 free, fewer than 3: "
                       r".*; track 4 \(y = 1\.19\) blocked by OBS met1 0\.17 0\.44 0\.34 0\.99$"):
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
    path = edited(tmp_path, LANDING, ("RECT 0.485 0.765 0.655 0.935 ;", "\n      ".join(pair)))
    with pytest.raises(AccessError, match=r"\(0\.23, 0\.85\) blocked by OBS met1 0\.465 0\.6 0\.655 0\.7$"):
        access.check([path])


@pytest.mark.parametrize("nearer_first", [True, False])
def test_nearest_track_blocker_named_whatever_the_order(tmp_path, nearer_first):
    nearer, farther = "RECT 0.575 1.31 0.745 1.4 ;", "RECT 0.17 0.44 0.34 0.99 ;"
    pair = [nearer, farther] if nearer_first else [farther, nearer]
    path = edited(tmp_path, TRACKS, ("RECT 0.17 0.44 0.34 0.98 ;", "\n      ".join(pair)))
    with pytest.raises(AccessError,
                       match=r"track 4 \(y = 1\.19\) blocked by OBS met1 0\.575 1\.31 0\.745 1\.4;"):
        access.check([path])


# REFUSALS

def test_missing_lef(tmp_path):
    with pytest.raises(AccessError, match=r"nothing\.lef: no such LEF file"):
        access.check([tmp_path / "nothing.lef"])


@pytest.mark.parametrize("old, new, reason", [
    ("RECT 0.485 0.765 0.655 0.935 ;", "RECT 0.485 0.765 0.655 ;", "RECT takes 4 fields and ;"),
    ("SYMMETRY X Y ;", "PROPERTY height 2.38 ;", r"not understood in MACRO landing_case"),
    ("RECT 0.485 0.765", "RECT 0,485 0.765", "0,485 is not a number"),
    ("ORIGIN 0 0 ;", "ORIGIN 0 -0.24 ;", "ORIGIN other than 0 0 is refused"),
    ('BUSBITCHARS "[]" ;', 'BUSBITCHARS "[] ;', "BUSBITCHARS takes a quoted string"),
    ("RECT 0.485 0.765 0.655 0.935 ;", "RECT 0.655 0.765 0.485 0.935 ;", "RECT is not lower left then upper right"),
    ("RECT 0.485 0.765 0.655 0.935 ;", "RECT 0.485 0.765 0.485 0.935 ;", "RECT is not lower left then upper right"),
], ids=["three numbers", "unknown statement", "comma", "origin", "unclosed quote", "corners swapped", "no width"])
def test_garbled_lef(tmp_path, old, new, reason):
    path = edited(tmp_path, LANDING, (old, new))
    with pytest.raises(AccessError, match=at(path, new) + reason + ": "):
        access.check([path])


def test_macro_without_size(tmp_path):
    path = edited(tmp_path, LANDING, ("  SIZE 0.92 BY 2.38 ;\n", ""))
    with pytest.raises(AccessError, match=at(path, "MACRO") + "MACRO landing_case has no SIZE$"):
        access.check([path])


def test_signal_pin_without_li1(tmp_path):
    path = edited(tmp_path, LANDING, ("LAYER li1 ;", "LAYER met1 ;"))
    with pytest.raises(AccessError, match=at(path, "PIN A") + "signal PIN A has no li1 RECT$"):
        access.check([path])


def test_lef_without_macro():
    with pytest.raises(AccessError, match=r"agcell7_site\.lef: holds no MACRO"):
        access.check([REPOSITORY / "lef" / "agcell7_site.lef"])


# COMMAND LINE

def test_main_passes_a_good_file(capsys):
    assert access.main([str(LANDING), str(TRACKS)]) == 0
    assert capsys.readouterr().out == (
        "access: 2 cells in 2 LEF files, 1 signal pin each with a free crossing; "
        "at least 3 of met1 tracks 2 to 6 free in every cell, fewest in tracks_case\n")


def test_main_fails_the_jumper(capsys):
    assert access.main([str(JUMPER)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2 and all(e.startswith("error: agcell7__buf_2: ") for e in errors)


def test_main_without_built_lef(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert access.main([]) == 1
    assert capsys.readouterr().err == "error: no LEF file matches build/lef/agcell7__*.lef\n"
