"""The XOR check finds a kit cell dressed up as ours (renamed, moved, mirrored), and passes ours."""
import klayout.db as kdb

from keddun.kit import kit_path
from keddun.xor import KIT_GDS, equal_pairs

from conftest import made_dir


def kit_copy(tmp_path, name, trans):
    """A damaged input made at test time: a kit cell flattened, renamed and moved (never committed)."""
    src = kdb.Layout()
    src.read(str(kit_path(KIT_GDS)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell("keddun_" + name)
    top.copy_tree(src.cell(name))
    top.flatten(True)
    top.transform(trans)
    out = tmp_path / f"copy_{name}.gds"
    ly.write(str(out))
    return out


def test_renamed_moved_kit_cell_is_caught(tmp_path):
    gds = kit_copy(tmp_path, "sg13g2_inv_1", kdb.Trans(kdb.Trans.R0, 12345, -678))
    assert equal_pairs([gds], kit_path(KIT_GDS)) == [("keddun_sg13g2_inv_1", "sg13g2_inv_1")]


def test_mirrored_kit_cell_is_caught(tmp_path):
    gds = kit_copy(tmp_path, "sg13g2_dlhq_1", kdb.Trans(kdb.Trans.M90, 0, 0))
    assert ("keddun_sg13g2_dlhq_1", "sg13g2_dlhq_1") in equal_pairs([gds], kit_path(KIT_GDS))


def test_our_inverter_is_not_a_kit_cell(root, tmp_path):
    made_dir("inv_1")       # every cell `make` laid out in this clone; none: a failure naming make
    gds = sorted((root / "build/cells").glob("*/*.gds"))
    assert any(g.stem == "inv_1" for g in gds)
    assert equal_pairs(gds, kit_path(KIT_GDS)) == []
