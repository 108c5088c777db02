"""keddun cell: generator output is kit-DRC clean and LVS-matched, and the checks catch damage."""
import hashlib
from pathlib import Path

import klayout.db as db
import pytest

from keddun import drc, layout, lef
from keddun.drc import run_drc
from keddun.lvs import run_lvs

from conftest import made_built, made_dir

CASES = Path(__file__).parent / "cases"



@pytest.fixture(scope="module")
def rules():
    return layout.Rules(layout.load_rules())


@pytest.fixture(scope="module")
def inv(rules, tmp_path_factory):
    d = tmp_path_factory.mktemp("inv_1")
    b, spice = layout.make("inv_1", CASES / "layout_inv_1.sp", rules)
    gds = d / "inv_1.gds"
    b.cell.write(gds)
    sp = d / "inv_1.sp"
    sp.write_text(spice)
    return b, gds, sp, d


def _layer(ly, name):
    return ly.layer(*layout.L[name])


# ---- one kit DRC run for every layout of this module
# The deck costs ~20 CPU-s to start and a fraction of a second per small cell: the layouts the
# tests below put to it (each one's own, the damaged ones too) go in one GDS, each flattened into
# one cell and placed apart from the others, and each test reads the markers of its cell
# (keddun.drc.attribute). Flat, because the deck reports a fault between two instances inside one
# of them, in that instance's coordinates: an array's overlap would not be found under its name.
def _apart(layouts: dict, out: Path) -> dict:
    """One GDS holding every layout (name -> GDS file) flat in a row, GAP apart; name -> region."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("LAYOUT_TESTS")
    regions, x = {}, 0
    for name, path in layouts.items():
        src = db.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.top_cell())
        c.flatten(True)
        bb = c.bbox()
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, 0)))
        regions[name] = db.Box(x - drc.GAP // 2, bb.bottom - drc.GAP // 2,
                               x + bb.width() + drc.GAP // 2, bb.top + drc.GAP // 2)
        x += bb.width() + drc.GAP
    ly.write(str(out))
    return regions


@pytest.fixture(scope="module")
def drc_of(inv, hrld, rules, tmp_path_factory):
    """name -> DrcResult of its own markers, for the layouts the tests below build."""
    d = tmp_path_factory.mktemp("drc")
    gds = {"inv_1": inv[1], "inv_1_m1b": _m1_stub(inv, rules, d), "ABUT": _inv_fill_rows(inv, rules, d),
           "ABUT_overlap": _overlap(inv, d), "ABUT_hrld": _hrld_rows(hrld, d)}
    regions = _apart(gds, d / "layouts.gds")
    return drc.attribute(run_drc(d / "layouts.gds", "LAYOUT_TESTS", d / "run"), regions)


def test_inv_1_drc_clean_and_lvs_match(inv, drc_of):
    b, gds, sp, d = inv
    assert b.width % layout.SITE == 0
    r = drc_of["inv_1"]
    assert r.count == 0, r.report()
    v = run_lvs(gds, sp, "inv_1", d / "lvs")
    assert v.verdict == "match", v.report()


def test_output_is_deterministic(rules, tmp_path):
    digests = []
    for k in range(2):
        b, _ = layout.make("inv_1", CASES / "layout_inv_1.sp", rules)
        p = tmp_path / f"a{k}.gds"
        b.cell.write(p)
        digests.append(hashlib.sha256(p.read_bytes()).hexdigest())
    assert digests[0] == digests[1]


def test_lef_has_site_pins_and_obs(inv, rules):
    b = inv[0]
    text = lef.lef_text(b, "inv_1", rules)
    assert "SITE keddun_tall" in text and "SIZE 0.480 BY 5.040" in text
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"PIN {pin}\n" in text
    # every metal of inv_1 belongs to a pin (lef reads pins back from the layout): no OBS here;
    # OBS is checked on the partitioned hrld_x1 below
    assert "LAYER Metal1" in text


def _m1_stub(inv, rules, d):
    """A Metal1 stub placed one grid step closer to the VSS rail than M1.b allows."""
    b, gds, sp, _ = inv
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("inv_1")
    rail_top = rules.rail_half
    y0 = rail_top + rules.m1_sp - layout.GRID
    # at the cell's left edge, clear of every strip; short enough not to be a wide-line case
    top.shapes(_layer(ly, "Metal1")).insert(db.Box(rules.edge_m1, y0, rules.edge_m1 + rules.m1_w,
                                                  y0 + 2 * rules.m1_w))
    bad = d / "inv_1_bad.gds"
    ly.write(str(bad))
    return bad


def test_spacing_below_rule_fails_drc(drc_of):
    """The damaged copy of _m1_stub: a Metal1 stub one grid step inside M1.b of the VSS rail."""
    r = drc_of["inv_1_m1b"]
    assert "M1.b" in r.by_rule, r.report()


def test_removed_contact_fails_lvs(inv, tmp_path):
    """Remove the Cont(s) joining the NMOS drain to the output strip: Y loses the NMOS."""
    b, gds, sp, d = inv
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("inv_1")
    vias = [s.bbox().center().x for s in top.shapes(_layer(ly, "Via1")).each()]
    conts = top.shapes(_layer(ly, "Cont"))
    rules = layout.Rules(layout.load_rules())
    victims = [s for s in conts.each()
               if s.bbox().center().x in vias and rules.n_y0 < s.bbox().center().y < layout.HEIGHT // 2]
    assert victims, "no NMOS signal contact found"
    for s in victims:
        conts.erase(s)
    bad = tmp_path / "inv_1_nocont.gds"
    ly.write(str(bad))
    v = run_lvs(bad, sp, "inv_1", tmp_path / "lvs")
    assert v.verdict == "mismatch", v.report()


def test_swapped_inputs_fail_lvs(rules, tmp_path):
    """aoi21 (Y = !(A&B | C)) lays out LVS clean; with the A and C labels swapped it must not."""
    b, spice = layout.make("aoi21", CASES / "layout_aoi21.sp", rules)
    gds = tmp_path / "aoi21.gds"
    b.cell.write(gds)
    sp = tmp_path / "aoi21.sp"
    sp.write_text(spice)
    assert run_lvs(gds, sp, "aoi21", tmp_path / "ok").verdict == "match"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("aoi21")
    li = _layer(ly, "Metal1.text")
    for s in list(top.shapes(li).each()):
        t = s.text
        if t.string in ("A", "C"):
            s.text = db.Text("C" if t.string == "A" else "A", t.trans)
    bad = tmp_path / "aoi21_swap.gds"
    ly.write(str(bad))
    assert run_lvs(bad, sp, "aoi21", tmp_path / "bad").verdict == "mismatch"


def _inv_fill_rows(inv, rules, d):
    parts = [inv[0]] + [layout.build_filler(n, layout.FILLERS[n][0], rules, layout.FILLERS[n][1])
                        for n in ("TAP", "FILL1", "FILL2", "FILL4")] + [inv[0]]
    arr = layout.abut_array(parts, rows=2)
    gds = d / "abut.gds"
    arr.write(gds)
    return gds


def test_abutted_rows_drc_clean(drc_of):
    """inv_1, fillers and a tap abutted in a normal and a mirrored row: rings, wells, implants
    and rails merge without a single violation."""
    r = drc_of["ABUT"]
    assert r.count == 0, r.report()


def _overlap(inv, d):
    """The same array with one cell pushed half a site into its neighbour."""
    parts = [inv[0], inv[0]]
    arr = layout.abut_array(parts, rows=1)
    inst = list(arr.top.each_inst())[1]
    inst.transform(db.Trans(-layout.SITE // 2, 0))
    gds = d / "abut_bad.gds"
    arr.write(gds)
    return gds


def test_abutment_check_catches_overlap(drc_of):
    """The damaged copy of _overlap (one cell pushed into its neighbour) is not clean."""
    assert drc_of["ABUT_overlap"].count > 0


def test_cli_filler(tmp_path):
    from keddun.cli import main
    assert main(["cell", "FILL2", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "FILL2" / "FILL2.lef").exists()
    assert "DRC CLEAN" in (tmp_path / "FILL2" / "drc.txt").read_text()


# ---- partitioned cells (HRLD): pieces + over-the-cell Metal3/Metal4 routing

CELLS = Path(__file__).parent.parent / "cells"


@pytest.mark.parametrize("name", ["ce2_x2", "cgce2_x2", "maj3_x1"])
def test_gate_inputs_keep_a_via1_landing(rules, name):
    """Every Metal1-only input keeps a Via1 landing the block router takes (issue #7: these
    three had none); damaged: another net's Metal2 over each input pin must be caught.
    A cell that `make` lays out with this generator (more devices than keddun.gen takes: cgce2_x2,
    two minutes of layout) is read from build/; the small ones are laid out here with it."""
    from keddun import flow
    from keddun.gen import dispatch
    if dispatch.uses_gen(name, layout.find_netlist(name, CELLS)):
        b, _ = layout.make(name, layout.find_netlist(name, CELLS), rules)
    else:
        b = made_built(name)
    assert layout.open_inputs(b, rules) == []
    text = lef.lef_text(b, name, rules)
    assert flow.via_access(name, text) == []
    inputs = [p for p, d in b.direction.items() if d == "INPUT"]
    assert inputs
    for p in inputs:
        x0 = min(bx[0] for bx in b.pins[p])
        x1 = max(bx[2] for bx in b.pins[p])
        y0 = min(bx[1] for bx in b.pins[p])
        y1 = max(bx[3] for bx in b.pins[p])
        b.cell.top.shapes(b.cell.li["Metal2"]).insert(db.Box(x0 - 300, y0 - 300, x1 + 300, y1 + 300))
    assert sorted(layout.open_inputs(b, rules)) == sorted(inputs)


def test_landing_is_refused_when_boxed_in_and_reached_by_extension(rules):
    R = rules
    W = 4800
    track = (1000, 1095, 1500, 1305)
    empty = {"Metal1": [], "Metal2": [], "Via1": []}
    got = layout._landing("A", track, W, R, {}, empty)
    assert got is not None and got[0] is None
    assert (got[1][0] + got[1][2]) // 2 % layout.M2_TRACK == 0
    # another net's Metal2 over the whole track and 1 um around it: no landing on the track;
    # the Metal1 track may grow past it to a free spot
    placed = {"Metal2": [("B", (0, 0, 2500, 2400))]}
    got = layout._landing("A", track, W, R, placed, empty)
    assert got is not None and got[0] is not None and got[0][2] > 2500
    # and with another net's Metal1 in the way of the extension, none at all
    placed["Metal1"] = [("C", (2600, 1095, 4700, 1305))]
    assert layout._landing("A", track, W, R, placed, empty) is None
    # a landing that fits but is closed in by Metal2 above and below (no wire can leave)
    placed = {"Metal2": [("B", (0, 1200 + 105 + 250, W, 1200 + 105 + 450)),
                         ("B", (0, 1200 - 105 - 450, W, 1200 - 105 - 250))]}
    assert layout._landing("A", track, W, R, placed, empty) is None


@pytest.fixture(scope="module")
def hrld():
    """hrld_x1 as `make` laid it out from cells/hrld.sp (minutes of layout, not done again here):
    (Built read back, GDS, the CDL its kit LVS matched, build/cells/hrld_x1)."""
    b = made_built("hrld_x1")
    d = made_dir("hrld_x1")
    return b, d / "hrld_x1.gds", d / "hrld_x1.lvs.sp", d


def test_partition_covers_every_device_once(rules):
    from keddun.netlist import parse_file
    sub = parse_file(CELLS / "hrld.sp").flatten("hrld_x1")
    groups = layout._partition(sub.mos)
    flat = sorted(i for g in groups for i in g)
    assert flat == list(range(len(sub.mos)))
    assert all(len(g) <= layout.PART_LIMIT for g in groups) and len(groups) > 1


def _hrld_rows(hrld, d):
    arr = layout.abut_array([hrld[0], hrld[0]], rows=2)
    gds = d / "abut_hrld.gds"
    arr.write(gds)
    return gds


def test_hrld_x1_partitioned_clean_and_abuts(hrld, drc_of):
    """hrld_x1 (22 nets, beyond one channel) is laid out in pieces; the cell is LVS-matched
    and, abutted with itself in a normal and a mirrored row, kit-DRC clean."""
    b, gds, sp, d = hrld
    assert b.width % layout.SITE == 0
    ly = db.Layout()
    ly.read(str(gds))
    assert ly.cell("hrld_x1").shapes(_layer(ly, "Metal4")).size() > 0   # routed over the cell
    r = drc_of["ABUT_hrld"]
    assert r.count == 0, r.report()
    # the kit LVS `make` ran on this very GDS against this CDL (keddun cell writes lvs.txt)
    verdict = (d / "lvs.txt").read_text()
    assert verdict.startswith("LVS MATCH"), verdict


def test_hrld_missing_via3_fails_lvs(hrld, tmp_path):
    """Drop one Via3 (a stub's landing on its Metal4 track): a shared net splits, LVS must fail."""
    b, gds, sp, d = hrld
    ly = db.Layout()
    ly.read(str(gds))
    shapes = ly.cell("hrld_x1").shapes(_layer(ly, "Via3"))
    victim = sorted(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().bottom))[0]
    shapes.erase(victim)
    bad = tmp_path / "hrld_novia3.gds"
    ly.write(str(bad))
    assert run_lvs(bad, sp, "hrld_x1", tmp_path / "lvs").verdict == "mismatch"


def test_hrld_layout_is_deterministic(hrld, rules, tmp_path):
    """Laid out again here, in another process than make's: the same bytes as make's GDS."""
    b2, _ = layout.make("hrld_x1", CELLS / "hrld.sp", rules)
    p = tmp_path / "again.gds"
    b2.cell.write(p)
    assert hashlib.sha256(p.read_bytes()).hexdigest() == \
        hashlib.sha256(hrld[1].read_bytes()).hexdigest()


def test_hrld_lef_lists_over_the_cell_metal(hrld, rules):
    """The Metal3 stubs and Metal4 tracks are OBS (a router must not cross them); a copy with
    the Metal4 erased has none, so the check can tell."""
    b = hrld[0]
    text = lef.lef_text(b, "hrld_x1", rules)
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal3" in obs and "LAYER Metal4" in obs
    for p in ("D", "GATE", "Q"):
        assert f"PIN {p}\n" in text
    b.cell.top.shapes(b.cell.li["Metal4"]).clear()
    try:
        assert "LAYER Metal4" not in lef.lef_text(b, "hrld_x1", rules)
    finally:
        ly = db.Layout()      # restore the fixture's Metal4 for later tests
        ly.read(str(hrld[1]))
        b.cell.top.shapes(b.cell.li["Metal4"]).insert(
            ly.cell("hrld_x1").shapes(ly.layer(*layout.L["Metal4"])))


def test_no_metal_above_metal1_in_the_rail_keepout(hrld, inv, rules):
    """A strap PDN's via stack may land anywhere on a rail: no Metal2..Metal4 within
    RAIL_KEEPOUT of a rail's centre, in a whole cell (inv_1) and a partitioned one (hrld_x1,
    Metal3/Metal4 over the cell). Damage: a Metal2 box 0.30 um above VSS, a Metal4 box 0.40 um
    below VDD."""
    for b in (inv[0], hrld[0]):
        assert layout.keepout_violations(b.cell) == []
    # damage on a copy of inv_1's metal (the fixture stays as built)
    dmg = layout.Cell("inv_1_dmg")
    for name in layout.UPPER_METALS + ("Metal1",):
        dmg.top.shapes(dmg.li[name]).insert(inv[0].cell.top.shapes(inv[0].cell.li[name]))
    assert layout.keepout_violations(dmg) == []
    dmg.box("Metal2", 200, 300, 400, 1100)
    bad = layout.keepout_violations(dmg)
    assert len(bad) == 1 and "Metal2" in bad[0], bad
    dmg.box("Metal4", 200, 4000, 1000, 4640)
    assert len(layout.keepout_violations(dmg)) == 2
    assert layout.in_keepout("Metal3", (0, 480, 100, 900))
    assert not layout.in_keepout("Metal1", (0, 0, 100, 900))
