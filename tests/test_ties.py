import shutil
from pathlib import Path

import pytest

from agcell7 import ties, views

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tap_ties.sp"
GOOD = """.subckt agcell7__tap_1 VGND VNB VPB VPWR
R0 VPB VPWR 0.000000
R1 VNB VGND 0.000000
.ends
"""


def build_tap(root, build_dir):
    views.build_cell(root, ties.TAP, build_dir, build_dir / "lef")
    return build_dir / "mag"


def test_good_tap_is_tied(tmp_path):
    mag = build_tap(ROOT, tmp_path / "build")
    netlist = ties.extract(ties.TAP, mag, tmp_path / "ties")
    assert ties.check_tap(netlist.read_text()) == [{"VPB", "VPWR"}, {"VNB", "VGND"}]


def test_tap_without_well_contact_is_refused(tmp_path):
    root = tmp_path / "root"
    (root / "layout").mkdir(parents=True)
    description = (ROOT / "layout" / f"{ties.TAP}.py").read_text()
    broken = description.replace('cell.contacts("ntapc"', 'cell.contacts("ntap"')
    assert broken != description
    (root / "layout" / f"{ties.TAP}.py").write_text(broken)
    mag = build_tap(root, tmp_path / "build")
    netlist = ties.extract(ties.TAP, mag, tmp_path / "ties")
    with pytest.raises(ties.TieError, match="VPB and VPWR are not tied"):
        ties.check_tap(netlist.read_text())


def test_rails_shorted_are_refused():
    with pytest.raises(ties.TieError, match="VPWR and VGND are shorted"):
        ties.check_tap(GOOD.replace(".ends", "R2 VPWR VGND 0\n.ends"))


def test_garbled_netlist_is_refused():
    with pytest.raises(ties.TieError, match="not understood"):
        ties.check_tap(GOOD.replace("R1 VNB VGND 0.000000", "R1 VNB VGND zero ohm"))


def test_netlist_of_another_cell_is_refused():
    with pytest.raises(ties.TieError, match="outside the subcircuit"):
        ties.check_tap(GOOD.replace("agcell7__tap_1", "agcell7__fill_1"))


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(ties.TieError, match="no layout"):
        ties.extract(ties.TAP, tmp_path, tmp_path / "ties")


def test_bench_matches_the_divider_by_hand(tmp_path):
    # ngspice raises a zero-ohm resistor to 1e-12 ohm, so the 1 Mohm pull moves
    # the tied well by vdd x 1e-18, lost in the subtraction from VPWR.
    netlist = tmp_path / "tap.spice"
    netlist.write_text(GOOD)
    figures = ties.run_bench(DECK, netlist, tmp_path / "run", vdd=1.8)
    assert figures["vpb_drop_v"] == pytest.approx(0.0, abs=1e-15)
    assert figures["vnb_rise_v"] == pytest.approx(1.8e-18, abs=1e-19)
    assert ties.judge(figures) == figures


def test_untied_well_reads_the_opposite_rail(tmp_path):
    netlist = tmp_path / "tap.spice"
    netlist.write_text(GOOD.replace("R0 VPB VPWR 0.000000\n", ""))
    figures = ties.run_bench(DECK, netlist, tmp_path / "run", vdd=1.6)
    assert figures["vpb_drop_v"] == pytest.approx(1.6, rel=1e-6)
    with pytest.raises(ties.TieError, match="out of bounds"):
        ties.judge(figures)


def test_limit_itself_passes_and_just_past_fails():
    assert ties.judge({"vpb_drop_v": 0.01, "vnb_rise_v": 0.0})
    with pytest.raises(ties.TieError):
        ties.judge({"vpb_drop_v": 0.0101, "vnb_rise_v": 0.0})


def test_missing_deck_is_refused(tmp_path):
    netlist = tmp_path / "tap.spice"
    netlist.write_text(GOOD)
    with pytest.raises(FileNotFoundError):
        ties.run_bench(tmp_path / "nothing.sp", netlist, tmp_path / "run")


def test_empty_netlist_is_refused():
    with pytest.raises(ties.TieError, match="no subcircuit"):
        ties.check_tap("* nothing extracted\n")
