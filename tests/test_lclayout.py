"""lclayout stays runnable on the tech file `keddun tech` writes (small cells only)."""
import klayout.db as kdb
import pytest

from keddun import KeddunError
from keddun.lclayout_engine import build, lclayout_netlist



def test_inv_1_on_template(root, tmp_path):
    gds = build("inv_1", root / "cells/inv.sp", tmp_path, root / "tech/sg13g2_tall.py")
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox_per_layer(ly.find_layer(189, 0))   # prBoundary
    # rails straddle y=0 and y=5.04; the cell is a whole number of 0.48 um sites
    assert (box.bottom, box.top) == (0, 5.04)
    assert abs(box.width() / 0.48 - round(box.width() / 0.48)) < 1e-6
    lef = (tmp_path / "inv_1.lef").read_text()
    assert "SITE keddun_tall" in lef and "SIZE 0.96 BY 5.04" in lef


def test_models_renamed_for_lclayout(root):
    text = lclayout_netlist(root / "cells/inv.sp", "inv_1")
    assert " nmos " in text and " pmos " in text and "sg13_lv" not in text


def test_broken_tech_fails_cleanly(root, tmp_path):
    bad = tmp_path / "bad_tech.py"
    bad.write_text((root / "tech/sg13g2_tall.py").read_text().replace("power_layer = [l_metal1]", ""))
    with pytest.raises(KeddunError, match="lclayout failed on inv_1"):
        build("inv_1", root / "cells/inv.sp", tmp_path, bad)
