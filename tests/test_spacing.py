"""keddun.spacing: closest source/drain diffusion of two storage nodes, from GDS + lvsdb."""
from pathlib import Path

import klayout.db as kdb
import pytest

from keddun import KeddunError, spacing

from conftest import made_dir

ROOT = Path(__file__).parents[1]
RFC = ROOT / "build" / "cells" / "rfc_x1"
RFC_NODES = ["M1", "M2", "M3", "N1", "N2", "QI"]   # QI: the gate-written node (Q is the output stage)
DICE = ROOT / "build" / "cells" / "dice_x1"


@pytest.fixture(scope="module")
def made():
    """rfc_x1 and dice_x1 built by make in this clone: missing or stale is a failure naming make."""
    return made_dir("rfc_x1"), made_dir("dice_x1")


def _box(x1, y1, x2, y2):
    return kdb.Region(kdb.Box(x1, y1, x2, y2))


def test_region_distance_small_cases():
    a = _box(0, 0, 100, 100)
    assert spacing.region_distance(a, _box(130, 0, 200, 100)) == pytest.approx(30)
    # corner to corner: 3-4-5
    assert spacing.region_distance(a, _box(130, 140, 200, 200)) == pytest.approx(50)
    assert spacing.region_distance(a, _box(100, 0, 200, 100)) == 0       # touching
    assert spacing.region_distance(a, _box(50, 50, 200, 200)) == 0       # overlapping
    with pytest.raises(KeddunError):
        spacing.region_distance(a, kdb.Region())


def test_sd_region_split_by_gate(tmp_path):
    # one Activ strip crossed by a 130 nm GatPoly: two S/D pieces 0.13 um apart
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("two")
    top.shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, 1000, 400))
    top.shapes(ly.layer(5, 0)).insert(kdb.Box(435, -180, 565, 580))
    gds = tmp_path / "two.gds"
    ly.write(str(gds))
    sd, cont, dbu = spacing.sd_region(gds, "two")
    pieces = list(sd.each())
    assert len(pieces) == 2 and cont.is_empty() and dbu == 0.001
    a, b = (kdb.Region(p) for p in pieces)
    assert spacing.region_distance(a, b) * dbu == pytest.approx(0.13)
    with pytest.raises(KeddunError, match="no cell"):
        spacing.sd_region(gds, "nope")




def test_rfc_spacing_real_cell(made):
    sp = spacing.node_spacing(RFC / "rfc_x1.gds", "rfc_x1", RFC / "lvs" / "rfc_x1.lvsdb", RFC_NODES)
    assert len(sp) == 15                      # every node has a contacted drain
    assert all(0 < v < 20 for v in sp.values())
    # nodes of one transistor stack share an Activ strip, split only by a gate
    assert min(sp.values()) < 0.5
    with pytest.raises(KeddunError, match="no layout net for ZZ"):
        spacing.node_spacing(RFC / "rfc_x1.gds", "rfc_x1", RFC / "lvs" / "rfc_x1.lvsdb", ["M1", "ZZ"])


def _movable_pair(gds, lvsdb, diff):
    """Two nodes a, b whose diffusions lie apart in x, a's on Activ polygons that carry no b:
    moving those polygons away from b widens a-b by exactly the move."""
    ly = kdb.Layout()
    ly.read(str(gds))
    acts = [kdb.Region(sh.polygon) for sh in ly.top_cell().shapes(ly.find_layer(1, 0)).each()]
    for a in RFC_NODES:
        own = [r for r in acts if not r.interacting(diff[a]).is_empty()]
        for b in RFC_NODES:
            ba, bb = diff[a].bbox(), diff[b].bbox()
            apart = ba.right < bb.left or bb.right < ba.left
            if a != b and apart and own and all(r.interacting(diff[b]).is_empty() for r in own):
                return a, b, (-100 if ba.right < bb.left else 100)
    raise AssertionError("no node pair on separate Activ polygons: test needs another damage")


def test_rfc_moved_activ_changes_spacing(made, tmp_path):
    """Damaged copy: the Activ polygons carrying node a moved 100 nm away from node b's (the
    generator shares diffusion, so a and b are chosen on separate polygons). a-b must widen by
    that; a pair of two nodes that did not move must not change."""
    gds, lvsdb = RFC / "rfc_x1.gds", RFC / "lvs" / "rfc_x1.lvsdb"
    before = spacing.node_spacing(gds, "rfc_x1", lvsdb, RFC_NODES)
    diff, _ = spacing.net_diffusion(gds, "rfc_x1", lvsdb, RFC_NODES)
    a, b, away = _movable_pair(gds, lvsdb, diff)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("rfc_x1")
    moved = [kdb.Region(sh.polygon) for sh in top.shapes(ly.find_layer(1, 0)).each()
             if not diff[a].interacting(kdb.Region(sh.polygon)).is_empty()]
    for sh in list(top.shapes(ly.find_layer(1, 0)).each()):
        if not diff[a].interacting(kdb.Region(sh.polygon)).is_empty():
            sh.transform(kdb.Trans(away, 0))
    out = tmp_path / "rfc_x1.gds"
    ly.write(str(out))
    after = spacing.node_spacing(out, "rfc_x1", lvsdb, RFC_NODES)
    key = tuple(sorted((a, b), key=RFC_NODES.index))
    assert after[key] == pytest.approx(before[key] + 0.1, abs=0.002), (a, b)
    still = [(c, d) for (c, d) in before
             if all(diff[x].interacting(m).is_empty() for x in (c, d) for m in moved)]
    assert still and all(after[p] == before[p] for p in still)


def test_names_by_devices_agrees_with_kpex_compare(made):
    from keddun import extract
    kpex_db = sorted((DICE / "kpex").glob("*/dice_x1.lvsdb.gz"))[0]
    by_dev = spacing.names_by_devices(kpex_db, DICE / "lvs" / "dice_x1.lvsdb", "dice_x1")
    # where kpex's own compare matched, device pairing must give the same names
    assert {k: v.upper() for k, v in by_dev.items()} == \
        {k: v.upper() for k, v in extract.net_map(kpex_db, "dice_x1").items()}
    # damaged: another cell's kit LVS -> refused, not a silent wrong map
    with pytest.raises(KeddunError):
        spacing.names_by_devices(kpex_db, RFC / "lvs" / "rfc_x1.lvsdb", "dice_x1")
