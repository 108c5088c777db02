"""Which generator lays a cell out is a rule on its netlist (keddun.gen.dispatch.path,
keddun.layout.path), decided before anything is drawn: no failing attempt first. Checked
without laying out, against what make built (build/cells/NAME/layout.path and the drawn
layers), and with damaged netlists the rule must read differently."""
import dataclasses
from pathlib import Path

import pytest

from keddun import catalog, layout
from keddun.gen import check, dispatch
from keddun.netlist import parse_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BUILT = ROOT / "build" / "cells"            # built by make (make test runs make first)

# what the rules say for the library today (any change to a cell or a rule shows up here)
PARTITIONED = {"dice_x1", "dice_x2", "hrld_x1", "hrld_x2", "hrldf_x1", "hrldf_x2",
               "dffr_x1", "dffr_x2"}
# every cell of up to 12 transistors but those gen does not route yet (dispatch.NOT_YET, issue 22)
SMALL = {"and2_1", "and2_2", "aoi21_1", "aoi22_1", "buf_2", "buf_4", "ce2_x1", "ce2_x2",
         "clkbuf_4", "inv_1", "inv_2", "inv_4", "maj3_x1", "nand2_1", "nand2_2", "nand3_1",
         "nor2_1", "nor2_2", "nor3_1", "oai21_1", "or2_1", "or2_2", "setf_x1", "setf_x2", "tiehi",
         "tielo", "xnor2_1"}
GEN = SMALL - set(dispatch.NOT_YET)


def _sub(name, path=None):
    return parse_file(path or layout.find_netlist(name, ROOT / "cells")).flatten(name)


def test_every_cell_takes_the_path_its_netlist_gives():
    for name in catalog.netlist_cells(ROOT / "cells"):
        want = "gen" if name in GEN else "partitioned" if name in PARTITIONED else "flat"
        assert dispatch.path(_sub(name)) == want, name


def test_dice_goes_to_pieces_and_a_cut_ring_would_not():
    """dice_x1: 12 signal nets (one channel holds 22) but two dogleg nets (X1/X3 and X2/X4
    face each other crosswise); damaged: without the pair of devices gated by X1 one crossing
    (X2 over X4) is gone, one dogleg net is left, and the rule sends it to one channel."""
    sub = _sub("dice_x1")
    assert layout.dogleg_nets(layout.vertical_constraints(sub.mos, sub.ports)) == 2
    assert layout.path(sub) == "partitioned"
    cut = dataclasses.replace(sub, mos=[t for t in sub.mos if t.name not in ("MPX2", "MNX4")])
    assert layout.dogleg_nets(layout.vertical_constraints(cut.mos, cut.ports)) == 1
    assert layout.path(cut) == "flat"
    # tmr and rfc: one net (DI, N1/QI) breaks every cycle: they route in one channel
    for name in ("tmr_x1", "rfc_x1"):
        s = _sub(name)
        assert layout.dogleg_nets(layout.vertical_constraints(s.mos, s.ports)) == 1, name


def test_rfc_is_folded_first(R):
    """rfc: as drawn, N1 and QI cross (one dogleg net) and none of the 4 unfolded attempts ever
    routed; folded, the fingers pair up in other columns and no net needs a dogleg, so the
    folded attempt comes first. tmr (its crossing stays) and cgce2 (none) keep the plain order;
    damaged: rfc with no device wide enough to fold keeps it too."""
    sub = _sub("rfc_x1")
    assert layout.fold_first(sub.mos, sub.ports, R)
    for name in ("tmr_x1", "cgce2_x2"):
        s = _sub(name)
        assert not layout.fold_first(s.mos, s.ports, R), name
    narrow = [dataclasses.replace(t, w=min(t.w, layout.FOLD[t.kind] * 1e-9)) for t in sub.mos]
    assert not layout.fold_first(narrow, sub.ports, R)


def test_small_is_a_device_count_and_a_named_list():
    """The rule reads the device count and dispatch.NOT_YET, the small cells gen does not route
    yet, each named with its measured reason: nor2_1 (p0_1 with four terminals in the P row,
    once sent to keddun.layout) and gen_split_c (a node split beside Y) go to gen; damaged: a
    13th device, or a name added to the list, sends a small cell to keddun.layout."""
    assert set(dispatch.NOT_YET) <= SMALL and all(dispatch.NOT_YET.values())
    assert len(dispatch.NOT_YET) <= 7
    assert dispatch.path(_sub("nor2_1")) == "gen"
    for case in ("gen_split_a", "gen_split_b", "gen_split_c"):
        assert dispatch.path(_sub(case, CASES / f"{case}.sp")) == "gen", case
    sub = _sub("aoi22_1")
    assert dispatch.device_count(sub) == dispatch.SMALL and dispatch.path(sub) == "gen"
    more = dataclasses.replace(sub, mos=sub.mos + [dataclasses.replace(sub.mos[0], name="MX")])
    assert dispatch.path(more) != "gen"
    named = dict(dispatch.NOT_YET, nor2_1="damaged")
    import unittest.mock
    with unittest.mock.patch.dict(dispatch.NOT_YET, named):
        assert dispatch.path(_sub("nor2_1")) != "gen"


@pytest.mark.parametrize("name", sorted(catalog.all_cells(ROOT / "cells")))
def test_rule_and_build_agree(name):
    """What make built took the path the rule gives, and the drawn layers say which generator
    drew it: the small-cell generator's cells are Metal1 only, keddun.layout's carry Via1 and
    Metal2 on every signal strip."""
    d = BUILT / name
    assert (d / "layout.path").exists(), f"{name}: not built by this branch's make"
    got = (d / "layout.path").read_text().strip()
    want = "gen" if name in catalog.PHYSICAL else dispatch.path(_sub(name))
    assert got == want, name
    above = check.metal_above(d / f"{name}.gds")
    assert (above == []) == (got == "gen"), (name, above)
    assert float((d / "layout.cpu").read_text()) >= 0


def test_gen_routes_a_split_node_and_never_falls_back(R, monkeypatch):
    """gen_split_c (a node split beside Y, which the old rule sent to keddun.layout) routes on
    gen, Metal1 only; damaged: with no negotiation round left gen cannot route it, and dispatch
    raises instead of handing the cell to a second generator."""
    from keddun.gen import route
    sp = CASES / "gen_split_c.sp"
    b, _ = dispatch.make("gen_split_c", sp, R)
    assert b.path == "gen" and check.metal_above(b) == []
    monkeypatch.setattr(route, "ROUNDS", 0)
    with pytest.raises(layout.RoutingError, match="no other generator"):
        dispatch.make("gen_split_c", sp, R)


@pytest.fixture(scope="module")
def R():
    return layout.Rules(layout.load_rules())
