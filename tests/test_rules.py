import pytest

from agcell7 import rules
from agcell7 import template as t
from agcell7.layout import Cell
from agcell7.rules import RuleError


# NFET WIDTH

def test_nfet_under_420_refused():
    with pytest.raises(RuleError, match="nfet width 410 nm is under 420 nm"):
        rules.check_nfet(410)


def test_nfet_of_420_accepted():
    rules.check_nfet(420)


# DIFFUSION TO ROW EDGE

def test_diffusion_234_from_edge_refused():
    with pytest.raises(RuleError, match="diffusion 234 nm from the row edge"):
        rules.check_diffusion_edge(234)


def test_diffusion_235_from_edge_accepted():
    rules.check_diffusion_edge(235)


# FOLD BUDGET

def test_fold_of_1315_accepted():
    t.Fold(430, 885).check()


def test_fold_of_1320_refused():
    with pytest.raises(RuleError, match="Wn \\+ Wp = 1320 nm exceeds the fold budget of 1315 nm"):
        t.Fold(430, 890).check()


# LAYOUT CELL

def test_cell_refuses_narrow_nfet():
    cell = Cell("agcell7__inv_1", sites=3, inputs=("A",), outputs=("Y",))
    with pytest.raises(RuleError, match="nfet width 410 nm"):
        cell.nfets(335, 1045, 410, [(690, "A")])
    assert cell.devices == []


def test_cell_refuses_diffusion_near_side():
    cell = Cell("agcell7__inv_1", sites=3, inputs=("A",), outputs=("Y",))
    with pytest.raises(RuleError, match="too near the cell side"):
        cell.nfets(130, 1045, 430, [(690, "A")])
    with pytest.raises(RuleError, match="too near the cell side"):
        cell.pfets(335, 1250, 860, [(690, "A")])


def test_cell_accepts_diffusion_at_half_space():
    cell = Cell("agcell7__inv_1", sites=3, inputs=("A",), outputs=("Y",))
    cell.nfets(135, 1245, 430, [(690, "A")])
    assert cell.devices == [("nfet", 690, 430, "A")]
