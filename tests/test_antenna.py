"""keddun.gen.antenna against the netlist: every input's ANTENNAGATEAREA is the gate area of the
devices it gates (W*L*ng*m), every output has source/drain area, whatever the router draws; and a
copy with one gate cut off from its pin (one poly contact's Cont deleted) is caught."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from keddun import layout, lef
from keddun.gen import antenna
from keddun.gen.cell import build
from keddun.layout import POWER
from keddun.netlist import parse_file
from test_gen import _copy     # the same fresh copy of a built cell that damage goes to

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"inv_1": ROOT / "cells/inv.sp", "gen_nand2": ROOT / "tests/cases/gen_nand2.sp",
         "gen_nand2_wide": ROOT / "tests/cases/gen_nand2_wide.sp",
         "ce2_x1": ROOT / "cells/ce2.sp",          # A reaches its second gate through a chain
         "and2_1": ROOT / "cells/gates.sp"}
TOL = 1e-3                                         # um^2


@pytest.fixture(scope="module")
def R():
    return layout.Rules(layout.load_rules())


_BUILT = {}


def _gen(name, R):
    """(Built, mos, inputs, outputs) of a gen cell, built once per module; a cell the router
    cannot draw fails its own tests only."""
    if name not in _BUILT:
        sub = parse_file(CELLS[name]).flatten(name)
        try:
            b = build(name, sub.ports, sub.mos, R)
        except layout.RoutingError as e:          # kept, so the next test fails without a rebuild
            _BUILT[name] = e
            raise
        ins = {p for p, d in b.direction.items() if d == "INPUT"}
        outs = {p for p, d in b.direction.items() if d == "OUTPUT"}
        _BUILT[name] = (b, sub.mos, ins, outs)
    if isinstance(_BUILT[name], Exception):
        raise _BUILT[name]
    return _BUILT[name]


def _without(b, layer, poly):
    """A copy of b with the `layer` shape under `poly` deleted."""
    nb = _copy(b)
    sh = nb.cell.top.shapes(nb.cell.li[layer])
    reg = db.Region(sh) - db.Region(poly)
    sh.clear()
    sh.insert(reg)
    return nb


def _extracted(b, net):
    """(gate area, source/drain area) of a pin's net as KLayout's own netlist extraction
    (LayoutToNetlist) finds it: a second opinion on the walk of keddun.gen.antenna."""
    c = b.cell
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(c.ly, c.top, []))
    activ, poly = l2n.make_layer(c.li["Activ"], "activ"), l2n.make_layer(c.li["GatPoly"], "poly")
    cont, m1 = l2n.make_layer(c.li["Cont"], "cont"), l2n.make_layer(c.li["Metal1"], "m1")
    sd = activ - poly
    pc, dc = cont.overlapping(poly - activ), cont.overlapping(sd)
    for r, n in ((sd, "sd"), (pc, "pc"), (dc, "dc")):
        l2n.register(r, n)
    for a, cut, z in ((m1, pc, poly), (m1, dc, sd)):
        l2n.connect(a)
        l2n.connect(cut)
        l2n.connect(z)
        l2n.connect(a, cut)
        l2n.connect(cut, z)
    l2n.extract_netlist()
    x0, y0, x1, y1 = b.pins[net][0]
    n = l2n.probe_net(m1, db.Point((x0 + x1) // 2, (y0 + y1) // 2))
    gate = db.Region(c.top.begin_shapes_rec(c.li["GatPoly"])) & db.Region(
        c.top.begin_shapes_rec(c.li["Activ"]))
    return ((l2n.shapes_of_net(n, poly, True) & gate).area() / 1e6,
            l2n.shapes_of_net(n, sd, True).area() / 1e6)


def _pin(text, net):
    """The `PIN net ... END net` block of a LEF macro."""
    m = re.search(rf"^  PIN {net}\n.*?^  END {net}\n", text, re.S | re.M)
    assert m, net
    return m.group(0)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_antenna_matches_netlist(R, name):
    b, mos, ins, outs = _gen(name, R)
    assert ins and outs
    assert antenna.against_netlist(b, mos, ins, outs, TOL) == []
    assert b.antenna == antenna.areas(b, ins, outs)
    text = lef.lef_text(b, name, R)
    for net in sorted(ins | outs):
        gate, diff = _extracted(b, net)
        kind, got = b.antenna[net]
        if net in ins:
            want = antenna.gate_area(mos, net)
            assert kind == "ANTENNAGATEAREA" and got == pytest.approx(want, abs=TOL), (net, got)
            assert got == pytest.approx(gate, abs=1e-6), (net, got, gate)
            m = re.search(r"ANTENNAGATEAREA (\S+) LAYER Metal1", _pin(text, net))
            assert m and float(m.group(1)) == pytest.approx(want, abs=TOL), net
        else:
            assert kind == "ANTENNADIFFAREA" and got > 0, (net, got)
            assert got == pytest.approx(diff, abs=1e-6), (net, got, diff)
            assert re.search(r"ANTENNADIFFAREA \S+ LAYER Metal1", _pin(text, net)), net
    assert not set(POWER) & set(b.antenna)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_antenna_gate_cut_off_is_caught(R, name):
    """Each poly contact's Cont of each input deleted in turn: never more area than the netlist,
    and for every input at least one cut leaves a gate off the pin, which against_netlist names."""
    b, mos, ins, outs = _gen(name, R)
    reg = antenna.regions(b.cell)
    for net in sorted(ins):
        want = antenna.gate_area(mos, net)
        seed = db.Region([db.Box(*bx) for bx in b.pins[net]])
        conts = list(reg["pcont"].overlapping(antenna.connected(reg, seed)["Metal1"]).each())
        assert conts, net
        caught = 0
        for p in conts:
            bad = _without(b, "Cont", p)
            got = antenna.areas(bad, ins, outs)[net][1]
            assert got <= want + TOL, (net, p, got, want)
            if got < want - TOL:
                caught += 1
                probs = antenna.against_netlist(bad, mos, ins, outs, TOL)
                assert [q for q in probs if q.startswith(f"{net}:")], (net, probs)
        assert caught, (name, net, "no single Cont cut changes the gate area")
    # an output cut off from its drains: no diff area left, named
    for net in sorted(outs):
        seed = db.Region([db.Box(*bx) for bx in b.pins[net]])
        m1 = antenna.connected(reg, seed)["Metal1"]
        bad = _copy(b)
        sh = bad.cell.top.shapes(bad.cell.li["Cont"])
        left = db.Region(sh) - reg["dcont"].overlapping(m1)
        sh.clear()
        sh.insert(left)
        assert f"{net}: ANTENNADIFFAREA 0.0000" in antenna.against_netlist(bad, mos, ins, outs)


def _chain_cell():
    """A hand-drawn net, no router: pin A's Metal1 -> Cont -> poly 1 (gate 1) -> Cont -> a Metal1
    bridge -> Cont -> poly 2 (gate 2); pin Y's Metal1 -> Cont -> Activ island 2 -> Cont -> a Metal1
    bridge -> Cont -> Activ island 3. Gates 0.13 x 0.5 um; islands 1.0 x 0.5 and 0.6 x 0.5 um."""
    c = layout.Cell("chain")
    c.box("Activ", 0, 0, 2000, 500)
    for x in (400, 1400):                          # gate strips with a pad below
        c.box("GatPoly", x, -500, x + 130, 700)
        c.box("GatPoly", x - 85, -500, x + 215, -200)
        c.box("Cont", x - 15, -430, x + 145, -270)
    c.box("GatPoly", 315, 700, 615, 1000)          # poly 1's pad above, under pin A
    c.box("Cont", 385, 770, 545, 930)
    c.box("Metal1", 300, 700, 700, 1000)           # pin A
    c.box("Metal1", 300, -480, 1700, -220)         # poly bridge
    c.box("Activ", 3000, 0, 4000, 500)
    c.box("Activ", 4400, 0, 5000, 500)
    for x in (3100, 3740, 4440):
        c.box("Cont", x, 170, x + 160, 330)
    c.box("Metal1", 3050, 120, 3310, 380)          # pin Y
    c.box("Metal1", 3690, 120, 4650, 380)          # diff bridge
    return layout.Built(c, 5000, pins={"A": [(300, 700, 700, 1000)], "Y": [(3050, 120, 3310, 380)]},
                        direction={"A": "INPUT", "Y": "OUTPUT"})


def test_antenna_follows_chain_hand_drawn():
    b = _chain_cell()
    got = antenna.areas(b, {"A"}, {"Y"})
    assert got["A"] == ("ANTENNAGATEAREA", pytest.approx(2 * 0.13 * 0.5, abs=1e-9))
    assert got["Y"] == ("ANTENNADIFFAREA", pytest.approx(0.5 + 0.3, abs=1e-9))
    # damage: gate 2's Cont deleted -> gate 1 only; the diff bridge's far Cont -> island 2 only
    cut = _without(b, "Cont", db.Box(1385, -430, 1545, -270))
    assert antenna.areas(cut, {"A"}, {"Y"})["A"][1] == pytest.approx(0.065, abs=1e-9)
    cut = _without(b, "Cont", db.Box(4440, 170, 4600, 330))
    assert antenna.areas(cut, {"A"}, {"Y"})["Y"][1] == pytest.approx(0.5, abs=1e-9)
