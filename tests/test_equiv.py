"""ngspice on each cell netlist matches its Verilog model at every corner of spice.CORNERS (typ,
slow, fast; schematic netlists, extracted netlists replace them where build/cells/NAME/NAME.pex.spice
exists)."""
import pytest

from keddun.catalog import PHYSICAL, netlist_cells
from keddun.equiv import compare
from keddun.spice import CORNERS
from keddun.views import module

CELLS = sorted(netlist_cells("cells"))


def netlist_for(root, cell):
    pex = root / "build/cells" / cell / f"{cell}.pex.spice"
    return pex if pex.exists() else netlist_cells(root / "cells")[cell]


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_spice_matches_verilog(root, tmp_path, cell, corner):
    ok, bad = compare(cell, netlist_for(root, cell), corner_name=corner, cells_dir=root / "cells",
                      build=tmp_path, n=24)
    assert ok, f"{cell} {corner}: period, inputs, spice, verilog: {bad[:3]}"
    assert not list((tmp_path / "spice").glob("*")), "the deck folder is left behind"


def test_damaged_model_is_caught(root, tmp_path):
    bad = module("maj3_x1", root / "cells").replace("(A&B)|(B&C)|(A&C)", "(A&B)|(B&C)")
    ok, mism = compare("maj3_x1", netlist_cells(root / "cells")["maj3_x1"], cells_dir=root / "cells",
                       build=tmp_path, models=bad, n=24)
    assert not ok and mism


def test_every_corner_is_checked():
    # the user's check names typ and slow; fast (mos_ff, 1.32 V, -40 C) is the library's third corner
    assert {"typ", "slow", "fast"} <= set(CORNERS)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_damaged_circuit_is_caught(root, tmp_path, corner):
    # the TMR whose voter has one input tied to VDD still matches a healthy write/read walk only
    # by luck; the inverter with its input cut is a plain circuit fault that must show
    src = (root / "cells/inv.sp").read_text().replace("MN0 Y A VSS VSS", "MN0 Y VSS VSS VSS", 1)
    assert src != (root / "cells/inv.sp").read_text()
    p = tmp_path / "inv_cut.sp"
    p.write_text(src)
    ok, mism = compare("inv_1", p, corner_name=corner, cells_dir=root / "cells", build=tmp_path, n=12)
    assert not ok
