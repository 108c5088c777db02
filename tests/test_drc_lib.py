"""One kit DRC run over the library: each marker is counted under the cell it lies in."""
from pathlib import Path

import klayout.db as kdb

from keddun import drc

ROOT = Path(__file__).resolve().parent.parent
INV = ROOT / "build/cells/inv_1/inv_1.gds"      # built by make (make test runs make first)


def _damaged(tmp_path) -> Path:
    """inv_1 with a Metal1 sliver 0.05 um wide (M1.a asks 0.16 um), inside the cell."""
    ly = kdb.Layout()
    ly.read(str(INV))
    top = ly.top_cell()
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(200, 2400, 250, 2900))
    top.name = "inv_bad"
    out = tmp_path / "inv_bad.gds"
    ly.write(str(out))
    return out


def test_markers_land_on_the_damaged_cell_only(tmp_path):
    res = drc.run_library({"inv_1": INV, "inv_bad": _damaged(tmp_path)}, tmp_path / "lib")
    assert res["inv_1"].count == 0, res["inv_1"].report()
    assert res["inv_bad"].count >= 1 and any(r.startswith("M1") for r in res["inv_bad"].by_rule)
    # a fault inside a cell is reported once, in that cell; abutting adds none here
    assert res[drc.ABUT].count == 0


def test_a_fault_between_abutted_cells_lands_on_the_abutment(tmp_path):
    """A Metal1 sliver drawn in the top cell across two abutted cells' boundary."""
    regions = drc.library_gds({"a": INV, "b": INV}, tmp_path / "l.gds")
    box = regions[drc.ABUT]
    ly = kdb.Layout()
    ly.read(str(tmp_path / "l.gds"))
    y = box.bottom + drc.GAP // 2 + 2400
    x = drc._width(ly, ly.cell("a"))        # the boundary between the two abutted copies
    ly.top_cell().shapes(ly.layer(8, 0)).insert(kdb.Box(x - 25, y, x + 25, y + 500))
    ly.write(str(tmp_path / "l.gds"))
    res = drc.attribute(drc.run_drc(tmp_path / "l.gds", "KEDDUN_LIB", tmp_path / "run"), regions)
    assert res[drc.ABUT].count >= 1 and res["a"].count == res["b"].count == 0


def test_library_layout_places_cells_apart_and_abutted(tmp_path):
    regions = drc.library_gds({"a": INV, "b": INV}, tmp_path / "l.gds")
    assert not regions["a"].overlaps(regions["b"]) and set(regions) == {"a", "b", drc.ABUT}
    ly = kdb.Layout()
    ly.read(str(tmp_path / "l.gds"))
    assert len(list(ly.top_cell().each_inst())) == 2 + 4
