import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import area_table  # noqa: E402

KIT = """MACRO sky130_fd_sc_hd__and2_2
  SIZE 2.760 BY 2.720 ;
END sky130_fd_sc_hd__and2_2
MACRO sky130_fd_sc_hd__or2_2
  SIZE 2.300 BY 2.720 ;
END sky130_fd_sc_hd__or2_2
"""


def write_view(folder, template, function, size):
    lef = folder / template / "lef"
    lef.mkdir(parents=True, exist_ok=True)
    (lef / f"{template}__{function}.lef").write_text(f"MACRO {template}__{function}\n  SIZE {size} ;\nEND {template}__{function}\n")


def test_the_and_stands_against_the_kit_pair(tmp_path):
    # by hand: 2.76 x 2.72 + 2.30 x 2.72 = 13.7632 um2, and 23.92 x 5.44 = 130.1248 um2, 52 sites
    write_view(tmp_path, "elbow16", "awp_and2_dr_2", "23.920 BY 5.440")
    (tmp_path / "elbow8" / "lef").mkdir(parents=True)
    table = area_table.rows(tmp_path, area_table.macro_sizes(KIT, "kit.lef"))
    assert len(table) == 1
    function, template, width, sites, area, kit, kit_area = table[0]
    assert (function, template, sites, kit) == ("awp_and2_dr_2", "elbow16", 52, "and2_2 + or2_2")
    assert area == pytest.approx(130.1248)
    assert kit_area == pytest.approx(13.7632)
    assert "9.5" in area_table.render(table, "abc1234")


@pytest.mark.parametrize("size", ["23.920 5.440", "23.9x BY 5.440", "BY 5.440"])
def test_a_garbled_size_fails(tmp_path, size):
    write_view(tmp_path, "elbow16", "awp_and2_dr_2", size)
    with pytest.raises(area_table.AreaError, match="garbled SIZE"):
        area_table.cell_size(tmp_path / "elbow16/lef/elbow16__awp_and2_dr_2.lef")


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(area_table.AreaError, match="no such LEF"):
        area_table.cell_size(tmp_path / "none.lef")


def test_a_missing_kit_cell_fails(tmp_path):
    write_view(tmp_path, "elbow16", "awp_buf_dr_8", "24.840 BY 5.440")
    (tmp_path / "elbow8" / "lef").mkdir(parents=True)
    with pytest.raises(area_table.AreaError, match="no sky130_fd_sc_hd__buf_8"):
        area_table.rows(tmp_path, area_table.macro_sizes(KIT, "kit.lef"))


def test_a_cell_with_no_kit_cell_named_fails(tmp_path):
    write_view(tmp_path, "elbow16", "nand3_1", "1.380 BY 5.440")
    (tmp_path / "elbow8" / "lef").mkdir(parents=True)
    with pytest.raises(area_table.AreaError, match="no kit cell is named for nand3_1"):
        area_table.rows(tmp_path, area_table.macro_sizes(KIT, "kit.lef"))


def test_the_committed_table_is_the_generators(tmp_path):
    out = tmp_path / "area.rst"
    assert area_table.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "doc/area.rst").read_text()
