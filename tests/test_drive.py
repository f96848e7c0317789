import pytest

from benches.compare import drive
from benches.compare.drive import DriveError

TEMPLATE = '''library ("made_up") {{
  cell ("made_up_ha") {{
    area : 1.0;
    pin ("SUM") {{
      direction : "output";
{arcs}
    }}
  }}
  cell ("made_up_other") {{
    area : 2.0;
  }}
}}
'''

ARC = '''      timing () {{
        related_pin : "{related}";
        cell_rise ("delay_template") {{
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.0, 0.02, 0.08, 0.2");
          values ("0.1, 0.2, 0.5, 1.0", "0.1, {rise_low}, {rise_high}, 1.0", "0.1, 0.2, 0.5, 1.0");
        }}
        cell_fall ("delay_template") {{
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.0, 0.02, 0.08, 0.2");
          values ("0.1, 0.2, 0.5, 1.0", "0.1, {fall_low}, {fall_high}, 1.0", "0.1, 0.2, 0.5, 1.0");
        }}
      }}'''


def library(tmp_path, arcs):
    text = TEMPLATE.format(arcs="\n".join(ARC.format(**arc) for arc in arcs))
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    return path


A = {"related": "A", "rise_low": 0.20, "rise_high": 0.56, "fall_low": 0.15, "fall_high": 0.39}
B = {"related": "B", "rise_low": 0.22, "rise_high": 0.46, "fall_low": 0.10, "fall_high": 0.40}


def test_slope_between_the_two_loads(tmp_path):
    lib = drive.read_cell(library(tmp_path, [A]), "made_up_ha")
    # (0.56 - 0.20) / 0.06 pF = 6 kohm rising, (0.39 - 0.15) / 0.06 = 4 kohm falling
    assert drive.resistance(lib, "made_up_ha") == {"SUM fall": pytest.approx(4.0), "SUM rise": pytest.approx(6.0)}


@pytest.mark.parametrize("order", [[A, B], [B, A]], ids=["a_first", "b_first"])
def test_largest_slope_over_the_arcs_in_either_order(tmp_path, order):
    lib = drive.read_cell(library(tmp_path, order), "made_up_ha")
    # B falls at 5 kohm, above A's 4; A rises at 6, above B's 4
    assert drive.resistance(lib, "made_up_ha") == {"SUM fall": pytest.approx(5.0), "SUM rise": pytest.approx(6.0)}


def test_only_the_named_cell_is_read(tmp_path):
    lib = drive.read_cell(library(tmp_path, [A]), "made_up_ha")
    assert [cell.arguments[0] for cell in lib.all("cell")] == ["made_up_ha"]


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(DriveError, match="no cell nokit_fa_1"):
        drive.read_cell(library(tmp_path, [A]), "nokit_fa_1")


def test_a_cell_without_arcs_fails(tmp_path):
    lib = drive.read_cell(library(tmp_path, [A]), "made_up_other")
    with pytest.raises(DriveError, match="no timing arc"):
        drive.resistance(lib, "made_up_other")


def test_a_table_short_of_the_loads_fails(tmp_path):
    path = library(tmp_path, [A])
    path.write_text(path.read_text().replace("0.0, 0.02, 0.08, 0.2", "0.0, 0.02, 0.05, 0.07"))
    with pytest.raises(DriveError, match="made_up_ha"):
        drive.resistance(drive.read_cell(path, "made_up_ha"), "made_up_ha")


def test_an_unclosed_cell_fails(tmp_path):
    path = library(tmp_path, [A])
    path.write_text(path.read_text().rsplit("cell (\"made_up_other\")", 1)[0].rstrip().rstrip("}"))
    with pytest.raises(DriveError, match="not closed"):
        drive.read_cell(path, "made_up_ha")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DriveError, match="not readable"):
        drive.read_cell(tmp_path / "none.lib", "made_up_ha")


def test_the_kit_fa_1_against_its_own_table_at_tt():
    found = drive.drive("sky130_fd_sc_hd__fa_1", "tt_025C_1v80")
    assert set(found) == {"COUT fall", "COUT rise", "SUM fall", "SUM rise"}
    # The kit's 0.65 um nfet pulls down faster than its 1.0 um hvt pfet pulls up
    assert all(found[f"{pin} fall"] < found[f"{pin} rise"] for pin in ("COUT", "SUM"))
