from pathlib import Path

import pytest

from benches import core_width

ROOT = Path(__file__).resolve().parent.parent


def widths(text):
    return {line.split()[0]: line.split()[-3] for line in text.splitlines() if line.startswith("XM")}


def test_inner_pfets_take_the_width_and_output_pfets_keep_theirs():
    cell = "agcell7__ha_1"
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    body, count = core_width.variant(text, cell, 0.86)
    found = widths(body)
    assert count == 5
    assert all(found[name] == "W=0.86" for name in ("XMPN1", "XMPN2", "XMPX1", "XMPX2", "XMPX3"))
    assert found["XMPO1"] == "W=0.86" and found["XMPO2"] == "W=0.86"
    assert all(found[name] == "W=0.43" for name in found if name.startswith("XMN"))
    body, _ = core_width.variant(text, cell, 0.43)
    assert widths(body)["XMPO1"] == "W=0.86" and widths(body)["XMPN1"] == "W=0.43"


def test_a_cell_without_inner_pfets_is_refused():
    cell = "agcell7__inv_1"
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    with pytest.raises(core_width.StudyError, match="no pfet drives an inner node"):
        core_width.variant(text, cell, 0.64)


def test_the_drawn_variant_sets_only_the_inner_pfets():
    layout, count = core_width.drawn_variant("agcell7__ha_1", 0.52)
    pfets = sorted(w for kind, _, w, _ in layout.devices if kind == "pfet")
    assert count == 5
    assert pfets == [520] * 5 + [860] * 2


def test_the_drawn_variant_stops_at_the_widest_pfet_the_layout_allows():
    core_width.drawn_variant("agcell7__ha_1", 0.63)
    with pytest.raises(core_width.StudyError, match="licon.9"):
        core_width.drawn_variant("agcell7__ha_1", 0.64)


def test_a_cell_without_a_drawn_width_or_a_layout_is_refused(tmp_path, monkeypatch):
    with pytest.raises(core_width.StudyError, match="sets no inner pfet width WP"):
        core_width.drawn_variant("agcell7__tap_1", 0.52)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(core_width.StudyError, match="no layout description"):
        core_width.drawn_variant("agcell7__ha_1", 0.52)
