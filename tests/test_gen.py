"""keddun.gen, the small-cell generator: kit DRC/LVS clean cells, and every check of
keddun.gen.check with a damaged copy that it must catch."""
from pathlib import Path

import klayout.db as db
import pytest

from keddun import drc, layout, lef
from keddun.gen import cell as gen_cell
from keddun.gen import check, dispatch
from keddun.gen.cell import build, build_filler
from keddun.lvs import run_lvs
from keddun.netlist import parse_file

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def R():
    return layout.Rules(layout.load_rules())


def _gen(name, R, path=None):
    sub = parse_file(path or CASES / f"{name}.sp").flatten(name)
    return build(name, sub.ports, sub.mos, R), layout._spice_for_lvs(sub)


@pytest.fixture(scope="module")
def cells(R):
    out = {"inv_1": _gen("inv_1", R, Path("cells/inv.sp")), "gen_nand2": _gen("gen_nand2", R),
           "gen_nand2_wide": _gen("gen_nand2_wide", R)}
    out["FILL2"] = (build_filler("FILL2", 2, R), None)
    out["TAP"] = (build_filler("TAP", 1, R), None)
    return out


@pytest.fixture(scope="module")
def old(R):
    """An inverter drawn by keddun/layout.py (no side bars): the neighbour a gen cell abuts in a
    block next to every cell of more than 12 transistors."""
    return layout.make("inv_1", CASES / "layout_inv_1.sp", R)


def _copy(b):
    """A fresh layout.Built whose cell is a copy of b's (damage goes to the copy only)."""
    c = layout.Cell(b.cell.top.name)
    c.top.copy_shapes(b.cell.top)
    nb = layout.Built(c, b.width, pins=dict(b.pins), direction=dict(b.direction))
    nb.generator = "gen"
    return nb


def test_kit_drc_alone_and_abutted_and_lvs(cells, old, tmp_path):
    """Every cell alone, and abutted in the order below (a normal and a mirrored row): gen | gen,
    gen | keddun/layout.py (both sides), layout.py | layout.py, gen | FILL2 | TAP."""
    gds = {}
    order = ["inv_1", "old_a", "old_b", "gen_nand2", "old_c", "gen_nand2_wide", "FILL2", "TAP",
             "inv_1_again"]
    got = dict(cells, old_a=old, old_b=old, old_c=old, inv_1_again=cells["inv_1"])
    for n in order:
        b, spice = got[n]
        d = tmp_path / n
        d.mkdir()
        b.cell.write(d / f"{n}.gds")
        gds[n] = d / f"{n}.gds"
        if spice and n not in ("old_b", "old_c", "inv_1_again"):     # LVS once per layout
            top = b.cell.top.name
            (d / f"{n}.sp").write_text(spice)
            v = run_lvs(gds[n], d / f"{n}.sp", top, d / "lvs")
            assert v.verdict == "match", (n, v.report())
    res = drc.run_library(gds, tmp_path / "drc")
    for n, r in res.items():
        assert r.count == 0, (n, r.report())


def test_metal1_only_and_damage(cells):
    b = cells["inv_1"][0]
    assert check.metal_above(b) == []
    bad = _copy(b)
    bad.cell.box("Metal2", 600, 2000, 800, 2600)
    assert check.metal_above(bad) == ["Metal2"]


def test_rail_keepout_and_damage(cells):
    b = cells["inv_1"][0]
    assert check.rail_keepout(b) == []
    bad = _copy(b)
    bad.cell.box("Metal2", 600, 300, 800, 900)        # 0.30 um from the VSS rail's centre line
    hits = check.rail_keepout(bad)
    assert len(hits) == 1 and hits[0].startswith("Metal2")
    bad2 = _copy(b)
    bad2.cell.box("Metal2", 600, 3000, 800, 4600)     # 0.44 um below VDD's centre line
    assert check.rail_keepout(bad2)


def test_two_access_points_and_damage(cells, R):
    for name in ("inv_1", "gen_nand2"):
        b = cells[name][0]
        n = check.access(b, R)
        assert set(n) == {p for p in b.direction}, n
        assert min(n.values()) >= 2, (name, n)
    # damage: cut the input's pin bar down to a plain wire width; it keeps no Via1 point
    b = cells["inv_1"][0]
    bad = _copy(b)
    bar = next(bx for bx in b.pins["A"])
    li = bad.cell.li["Metal1"]
    reg = db.Region(bad.cell.top.shapes(li))
    x0, y0, x1, y1 = bar
    reg -= db.Region(db.Box(x0, y0, x0 + (x1 - x0) // 2 - 40, y1))
    reg -= db.Region(db.Box(x0 + (x1 - x0) // 2 + 40, y0, x1, y1))
    bad.cell.top.shapes(li).clear()
    bad.cell.top.shapes(li).insert(reg)
    assert "A" in check.short_access(bad, R)


def test_access_read_from_the_lef_and_damage(cells, R):
    """gen.check reads each pin's access points from the LEF as a router sees it; damaged: pin A
    cut to one crossing's pad (one access point), and to a plain 0.16 um wire (none)."""
    import re
    b = cells["inv_1"][0]
    text = lef.lef_text(b, "inv_1", R)
    got = check.access_lef(text, "inv_1", R)
    assert set(got) == {"A", "Y"} and min(got.values()) >= 2, got
    (x0, y0, x1, y1), = [bx for bx in b.pins["A"]]
    one = f"      RECT {x0 / 1000:.3f} {y0 / 1000:.3f} {x1 / 1000:.3f} {(y0 + 300) / 1000:.3f} ;\n"
    thin = f"      RECT 1.110 1.110 1.270 3.480 ;\n"
    body = re.search(r"(  PIN A\n.*?LAYER Metal1 ;\n)(.*?)(    END\n)", text, re.S)
    for rect, want in ((one, 1), (thin, 0)):
        bad = text[:body.start(2)] + rect + text[body.end(2):]
        assert check.access_lef(bad, "inv_1", R)["A"] == want


def test_router_negotiates_and_repeats_itself(R, monkeypatch):
    """gen_split_c (n0_1 split beside Y in its N row): the negotiated router routes it in 6 sites;
    damaged: with one round (every net routed once, nothing ripped up) the narrowest placement
    that routes is 8 sites. Twice the same routing, shape for shape (fixed order, no clock)."""
    from keddun.gen import route
    a, _ = _gen("gen_split_c", R)
    b, _ = _gen("gen_split_c", R)
    assert a.width == 6 * layout.SITE
    shapes = [sorted(str(p) for p in db.Region(x.cell.top.shapes(x.cell.li[layer])).each())
              for x in (a, b) for layer in ("Metal1", "GatPoly", "Cont")]
    assert shapes[:3] == shapes[3:]
    monkeypatch.setattr(route, "ROUNDS", 1)
    one, _ = _gen("gen_split_c", R)
    assert one.width == 8 * layout.SITE


def test_layout_cpu_gate_on_both_sides():
    """No cell of this generator over 60 CPU-s of layout: just under passes, just over fails, an
    unrecorded time fails."""
    assert check.over_cpu(59.9) == [] and check.over_cpu(60.0) == []
    assert check.over_cpu(60.1) and check.over_cpu(None)
    assert check.over_cpu(30.1, limit=30) and check.over_cpu(29.9, limit=30) == []


def test_lef_antenna_and_damage(cells, R):
    b = cells["gen_nand2"][0]
    text = lef.lef_text(b, "gen_nand2", R)
    assert check.antenna_missing(text, "gen_nand2", ["A", "B"], ["Y"]) == []
    assert "SYMMETRY Y ;" in text
    # gate area of A: one NMOS 0.5 + one PMOS 0.8 um wide, L = 0.13 um
    assert b.antenna["A"] == ("ANTENNAGATEAREA", pytest.approx((0.5 + 0.8) * 0.13, abs=1e-4))
    assert b.antenna["Y"][0] == "ANTENNADIFFAREA" and b.antenna["Y"][1] > 0
    cut = "\n".join(l for l in text.splitlines() if "ANTENNAGATEAREA" not in l or "PIN B" in l)
    assert check.antenna_missing(cut, "gen_nand2", ["A", "B"], ["Y"]) == ["A: no ANTENNAGATEAREA",
                                                                          "B: no ANTENNAGATEAREA"]


@pytest.mark.parametrize("bar", ["ntap_mid", "ptap_mid", "ntap_side", "ptap_side"])
def test_rings_closed_and_one_bar_cut(cells, R, bar):
    from keddun.gen.rules import template
    T = template(R)
    b = cells["inv_1"][0]
    assert check.rings(b) == []
    assert check.rings(cells["FILL2"][0]) == []
    assert check.rings(cells["TAP"][0]) == []          # one site: closed too
    bad = _copy(b)
    x = b.width // 2
    cut = {"ntap_mid": (x - 100, T.n_mid_bar[0] - 10, x + 100, T.n_mid_bar[1] + 10),
           "ptap_mid": (x - 100, T.p_mid_bar[0] - 10, x + 100, T.p_mid_bar[1] + 10),
           "ntap_side": (T.bar_in - 10, 3800, T.bar_in + T.bar_w + 10, 4000),
           "ptap_side": (T.bar_in - 10, 800, T.bar_in + T.bar_w + 10, 1000)}[bar]
    li = bad.cell.li["Activ"]
    reg = db.Region(bad.cell.top.shapes(li)) - db.Region(db.Box(*cut))
    bad.cell.top.shapes(li).clear()
    bad.cell.top.shapes(li).insert(reg)
    got = check.rings(bad)
    assert got and got[0].startswith(bar[:4]), got


def test_rings_merge_abutted(cells, old):
    """Abutted, two gen cells (or a gen cell and a filler / tap, either side) share one side bar:
    each of the pair's rings is one polygon with one hole per cell. A keddun/layout.py cell draws
    no side bars, so a pair with one has no closed ring to merge."""
    b, fill, tap = cells["inv_1"][0], cells["FILL2"][0], cells["TAP"][0]
    nand = cells["gen_nand2"][0]
    for x, y in ((b, b), (b, nand), (nand, b), (b, fill), (fill, b), (b, tap), (tap, b), (tap, tap)):
        assert check.rings_merge(x, y) == [], (x.cell.top.name, y.cell.top.name)
    assert check.rings_merge(b, old[0])


def _bar_moved_in(b, T, by=100):
    """A copy of b whose left ntap side bar (between the mid bar and the rail bar) is drawn from
    `by` inside the cell edge, Act.a wide, instead of centred on the edge."""
    bad = _copy(b)
    y0, y1 = T.n_mid_bar[1], T.H - T.tap_half
    li = bad.cell.li["Activ"]
    reg = db.Region(bad.cell.top.shapes(li)) - db.Region(db.Box(-T.bar_half, y0, T.bar_half, y1))
    reg += db.Region(db.Box(by, y0, by + T.bar_w, y1))
    bad.cell.top.shapes(li).clear()
    bad.cell.top.shapes(li).insert(reg.merged())
    bad.cell.top.name = "inv_bad"
    return bad


def test_bar_moved_in_does_not_merge_and_fails_drc(cells, R, tmp_path):
    """Damaged copy: inv_1 with its left ntap side bar 0.1 um inside the edge. Abutted right of
    an undamaged inv_1, the two bars stand 0.025 um apart: the pair's ntap ring gains a slot (not
    one bar; rings_merge says so, the ptap ring still merges) and the kit DRC of the pair fails
    Act.b."""
    from keddun.gen.rules import template
    T = template(R)
    b = cells["inv_1"][0]
    bad = _bar_moved_in(b, T)
    got = check.rings_merge(b, bad)
    assert got and all(g.startswith("ntap") for g in got), got
    assert check.rings_merge(b, b) == []
    gds = {}
    for n, x in (("inv_1", b), ("inv_bad", bad)):
        gds[n] = tmp_path / f"{n}.gds"
        x.cell.write(gds[n])
    res = drc.run_library(gds, tmp_path / "drc")       # alone, then inv_1 | inv_bad abutted
    assert res["inv_1"].count == 0, res["inv_1"].report()
    assert "Act.b" in res[drc.ABUT].by_rule, res[drc.ABUT].report()


def test_strip_trim():
    # (power, signal): VSS strips lose their top contacts, VDD strips their bottom ones; signal
    # strips lose those nearest their rail (NMOS: the lowest, PMOS: the highest); one is always kept
    assert gen_cell._trim([3, 5, 7, 9], "VSS", (2, 0)) == [3, 5]
    assert gen_cell._trim([20, 22, 24], "VDD", (2, 0)) == [24]
    assert gen_cell._trim([4], "VSS", (2, 1)) == [4]
    assert gen_cell._trim([3, 5, 7], "Y", (2, 0)) == [3, 5, 7]
    assert gen_cell._trim([3, 5, 7], "Y", (0, 1), "n") == [5, 7]
    assert gen_cell._trim([20, 22, 24], "Y", (0, 1), "p") == [20, 22]
    assert gen_cell._trim([20], "Y", (0, 1), "p") == [20]


def test_wide_nand2_needs_the_trimmed_strips(cells, R, monkeypatch):
    # routed (and kit DRC/LVS clean in the test above) with 5 sites (7 while the ring side bars
    # sat 0.185 um inside the edges); without the trimmed strips the same netlist does not route:
    # the channel is what the trim adds
    b, _ = cells["gen_nand2_wide"]
    assert b.width == 5 * layout.SITE
    monkeypatch.setattr(gen_cell, "TRIMS", ((0, 0),))
    with pytest.raises(layout.RoutingError):
        _gen("gen_nand2_wide", R)


def test_dispatch_small_to_gen_big_to_layout():
    assert dispatch.uses_gen("inv_1") and dispatch.uses_gen("TAP")
    assert dispatch.uses_gen("aoi22_1")                 # 12 devices
    assert dispatch.uses_gen("nor2_1")                  # p0_1 split beside Y
    assert not dispatch.uses_gen("maj3_x1")             # 12 devices, named in NOT_YET
    assert not dispatch.uses_gen("maj3_x2")             # 14 devices
    assert not dispatch.uses_gen("hrld_x1")


def test_bad_input_is_one_line_error(tmp_path, R):
    from keddun import KeddunError
    p = tmp_path / "bad.sp"
    p.write_text(".subckt bad A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u\n.ends bad\n")
    with pytest.raises(KeddunError, match="L=500 nm"):
        dispatch.make("bad", p, R)


def test_flow_accepts_gen_pins_and_catches_a_thin_one(cells, R):
    """flow.via_access (the block's pre-check) takes a Via1 inside the pin at a track crossing;
    damaged: pin A reduced to one 0.16 um wire, where no Via1 pad fits."""
    import re

    from keddun import flow
    b = cells["inv_1"][0]
    text = lef.lef_text(b, "inv_1", R)
    assert flow.via_access("inv_1", text) == []
    body = re.search(r"(  PIN A\n.*?LAYER Metal1 ;\n)(.*?)(    END\n)", text, re.S)
    thin = text[:body.start(2)] + "      RECT 1.110 1.110 1.270 3.480 ;\n" + text[body.end(2):]
    assert flow.via_access("inv_1", thin) == ["inv_1/A"]
