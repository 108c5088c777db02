"""Block flow checks: each one is run on a good input and on a damaged copy it must catch."""
import re
from pathlib import Path

import pytest

from keddun import KeddunError, catalog, flow, layout

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build/cells"
LATCH_PINS = {"D", "GATE", "Q"}

def have(*names):
    return all((CELLS / n / f"{n}.lef").exists() and (CELLS / n / f"{n}.gds").exists() for n in names)


# ---------------------------------------------------------------- netlist

CATALOG = ["hrld_x1", "rfc_x1", "dice_x1", "dice_x2", "inv_1", "inv_2", "buf_2", "tiehi", "tielo",
           "ce2_x1", "ce2_x2", "cgce2_x1", "maj3_x1", "setf_x1", "TAP", "FILL1", "FILL2", "FILL4"]


def test_shiftreg_uses_every_cell_and_alternates_phases():
    b = flow.shiftreg(CATALOG)
    assert len(b.stages) == 16
    assert set(b.stages) == {"hrld_x1", "rfc_x1", "dice_x1", "dice_x2"}
    assert set(b.used) == set(CATALOG) - set(flow.PHYSICAL)
    stages = [c for i, c, x in b.insts if i.startswith("st")]
    for (i, _, c) in [x for x in b.insts if x[0].startswith("st")]:
        k = int(i[2:4])
        assert c["GATE"] == ("ck1" if k % 2 == 0 else "ck2")
        # every latch is driven by a buffer (din_b, or the previous stage's qbuf) and drives one
        assert c["D"] == ("din_b" if k == 0 else f"q{k - 1}")
        assert c["Q"] == f"s{k}"
    drivers = {c["A"]: (cell, c["Y"]) for i, cell, c in b.insts if i.startswith(("qbuf", "dinbuf"))}
    for k in range(16):
        assert drivers[f"s{k}"] == ("buf_2", f"q{k}")
    assert len(stages) == 16


def test_cdl_follows_subckt_pin_order(tmp_path):
    b = flow.shiftreg(CATALOG)
    pins = flow.subckt_pins(ROOT / "cells")
    text = flow.cdl(b, pins, ROOT / "cells")
    line = next(l for l in text.splitlines() if l.startswith("Xst00_"))
    assert line.split()[1:] == ["din_b", "ck1", "s0", "VDD", "VSS", "hrld_x1"]
    # damaged: an instance missing a pin must be refused
    b.insts[-1][2].popitem()
    with pytest.raises(KeddunError):
        flow.cdl(b, pins, ROOT / "cells")


# ---------------------------------------------------------------- simulation

def test_sim_sees_the_shift_and_catches_overlapping_phases(tmp_path):
    b = flow.shiftreg(CATALOG)
    good = tmp_path / "good.v"
    good.write_text(flow.verilog(b))
    r = flow.simulate(b, good, ROOT / "verilog/keddun_tall.v", tmp_path / "g")
    assert r["mismatches"] == 0
    # damaged: stage 5 on phi1 like its neighbours -> transparent together, the bit races through
    for inst, cell, c in b.insts:
        if inst.startswith("st05_"):
            c["GATE"] = "ck1"
    bad = tmp_path / "bad.v"
    bad.write_text(flow.verilog(b))
    r = flow.simulate(b, bad, ROOT / "verilog/keddun_tall.v", tmp_path / "b")
    assert r["mismatches"] > 0


# ---------------------------------------------------------------- every logic cell in the block

# every cell `make cells` lays out (one per .subckt of cells/*.sp) plus the physical ones: the
# cell list shiftreg gets from build/cells on a complete build
LIBRARY = catalog.all_cells(ROOT / "cells")
PATTERN = [(0x5A3C >> (i % 16)) & 1 ^ (i // 16 & 1) for i in range(24)]     # flow.simulate's


def _base(cell):
    return re.sub(r"(_x?\d+|\d+)$", "", cell)


def _gate_insts(b):
    """cell -> (inst, pins) of the one-per-cell combinational taps (tap_<cell> -> y_<cell>)."""
    return {cell: (inst, c) for inst, cell, c in b.insts
            if inst == f"tap_{cell}" and catalog.family_of(cell).kind == "comb"}


def test_shiftreg_places_every_combinational_cell_of_the_catalog():
    b = flow.shiftreg(LIBRARY)
    gates = [c for c in LIBRARY if _base(c) in catalog.GATES]
    assert {"nand2_1", "aoi22_1", "mux2_1", "xnor2_1", "clkbuf_4"} <= set(gates)
    comb = [c for c in LIBRARY if c not in flow.PHYSICAL and catalog.family_of(c).kind == "comb"]
    assert set(gates) < set(comb) and "inv_2" in comb
    assert set(comb) <= set(b.used), sorted(set(comb) - set(b.used))
    assert flow.unused_logic(b, LIBRARY) == []
    # only the flip-flops are left, with their reason
    unused = [n for n in b.notes if n.startswith("cells with LEF not used")]
    assert unused == ["cells with LEF not used: dffr_x1, dffr_x2 (flip-flops: no flop Liberty yet)"]
    # each placed gate: the catalog's pins, inputs on distinct same-phase stage outputs, its own
    # port on that phase (the SDC samples it on the other one)
    placed = _gate_insts(b)
    taps = set()
    text = flow.sdc(b, 10.0)
    for c in set(comb) - {"buf_2", "buf_4", "inv_1", "inv_4", "maj3_x1", "maj3_x2"}:
        inst, conns = placed[c]
        fam = catalog.family_of(c)
        assert list(conns) == list(fam.inputs) + [fam.output]
        ins = [conns[p] for p in fam.inputs]
        assert len(set(ins)) == len(ins) and all(re.fullmatch(r"q\d+", n) for n in ins)
        phases = {b.phase[n] for n in ins}
        assert len(phases) == 1 and b.phase[f"y_{c}"] == phases.pop() and f"y_{c}" in b.outputs
        other = "phi2" if b.phase[f"y_{c}"] == "phi1" else "phi1"
        assert f"set_output_delay 1 -clock {other} [get_ports y_{c}]" in text
        taps |= set(ins)
    assert taps == {f"q{i}" for i in range(16)}
    # pin names as in cells/*.sp: the block CDL writes every instance
    cdl = flow.cdl(b, flow.subckt_pins(ROOT / "cells"), ROOT / "cells")
    assert "Xtap_aoi22_1 " in cdl and "Xtap_mux2_1 " in cdl


def test_shiftreg_places_only_the_logic_cells_it_is_given():
    cells = CATALOG + ["nand2_1", "xor2_1"]
    b = flow.shiftreg(cells)
    assert set(b.used) == set(cells) - set(flow.PHYSICAL)
    assert not any(n.startswith("cells with LEF not used") for n in b.notes)
    # a cell left out by the flow (no pin access) is not asked for
    b = flow.shiftreg(cells, excluded={"xor2_1": "router finds no access point on pin A"})
    assert "xor2_1" not in b.used and "xor2_1 left out: router finds no access point on pin A" in b.notes


def test_a_logic_cell_missing_from_the_block_is_caught(monkeypatch):
    good = flow.shiftreg(LIBRARY)
    # damaged block: nand2_1's instance removed
    dmg = flow.shiftreg(LIBRARY)
    dmg.insts[:] = [x for x in dmg.insts if x[1] != "nand2_1"]
    assert flow.unused_logic(good, LIBRARY) == [] and flow.unused_logic(dmg, LIBRARY) == ["nand2_1"]
    # damaged builder: the tap placer forgets one gate -> shiftreg refuses to return the block
    real = flow.gate_taps
    monkeypatch.setattr(flow, "gate_taps", lambda gates, q, ph: [t for t in real(gates, q, ph) if t[1] != "aoi21_1"])
    with pytest.raises(KeddunError, match="not placed: aoi21_1"):
        flow.shiftreg(LIBRARY)


def test_prediction_exercises_every_gate_input_and_catches_a_constant_pattern():
    b = flow.shiftreg(LIBRARY)
    gates = {inst for inst, c in _gate_insts(b).values()}
    preds = flow.predict(b, PATTERN)
    # every new gate's output is predicted from the catalog in most cycles, and each of its
    # inputs alone decides the output in some predicted cycle
    for inst, c in _gate_insts(b).values():
        assert sum(c["Y"] in v for v in preds) >= 16
    assert not [x for x in flow.unexercised(b, preds) if x.split("/")[0] in gates]
    # the predictions are the catalog's functions: nand2_1 on its taps, cycle by cycle
    inst, c = _gate_insts(b)["nand2_1"]
    for v in preds:
        if c["A"] in v and c["B"] in v:
            assert v[c["Y"]] == 1 - (v[c["A"]] & v[c["B"]])
    # the instance order does not matter (a holding cell's clock comes through a buffer)
    rev = flow.Block(b.name, b.inputs, b.outputs, list(reversed(b.insts)), b.stages, b.phase)
    assert flow.predict(rev, PATTERN) == preds
    # damaged: a constant din leaves the gates' inputs unexercised
    dead = flow.unexercised(b, flow.predict(b, [0] * 24))
    assert {"tap_nand2_1/A", "tap_aoi21_1/A1", "tap_mux2_1/S"} <= set(dead)


def test_sim_checks_every_gate_output_and_catches_wrong_logic(tmp_path):
    b = flow.shiftreg(LIBRARY)
    models = ROOT / "verilog/keddun_tall.v"
    good = tmp_path / "good.v"
    good.write_text(flow.verilog(b))
    r = flow.simulate(b, good, models, tmp_path / "g")
    assert r["mismatches"] == 0, r["port_mismatches"]
    assert r["ports"] == [p for p in b.outputs if not re.fullmatch(r"q\d+", p)]
    assert all(r["checks"][p] > 0 for p in r["ports"]), r["checks"]
    assert all(r["checks"][f"y_{c}"] >= 16 for c in _gate_insts(b) if f"y_{c}" in r["ports"])
    # damaged netlists, one at a time: nand2_1 drawn as and2_1, xor2_1 as xnor2_1, mux2_1's data
    # inputs swapped, aoi22_1's B2 moved to another tap; each shows on its own port only
    damages = {"y_nand2_1": lambda i, c, x: ("and2_1", x) if c == "nand2_1" else None,
               "y_xor2_1": lambda i, c, x: ("xnor2_1", x) if c == "xor2_1" else None,
               "y_mux2_1": lambda i, c, x: (c, {**x, "A0": x["A1"], "A1": x["A0"]}) if c == "mux2_1" else None,
               "y_aoi22_1": lambda i, c, x: (c, {**x, "B2": "q1" if x["B2"] != "q1" else "q3"}) if c == "aoi22_1" else None}
    for port, hurt in damages.items():
        d = flow.Block(b.name, b.inputs, b.outputs)
        for inst, cell, conns in b.insts:
            cell, conns = hurt(inst, cell, conns) or (cell, conns)
            d.add(inst, cell, conns)
        bad = tmp_path / f"{port}.v"
        bad.write_text(flow.verilog(d))
        r = flow.simulate(b, bad, models, tmp_path / port)
        assert r["port_mismatches"][port] > 0, port
        assert {p for p, n in r["port_mismatches"].items() if n} == {port}


# ---------------------------------------------------------------- LEF vs GDS

def _macro(name):
    return (CELLS / name / f"{name}.lef").read_text(), CELLS / name / f"{name}.gds"


def _pin_bbox(text, pin):
    """Bounding box of every RECT of one pin (a pin is one pad, or a Metal1 bar and its wires)."""
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    r = [[float(v) for v in m] for m in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]
    return min(b[0] for b in r), min(b[1] for b in r), max(b[2] for b in r), max(b[3] for b in r)


def test_pin_check_catches_a_moved_pin():
    text, gds = _macro("inv_1")
    assert flow.pin_check("inv_1", text, gds) == []
    # damaged: pin A's rectangle shifted 1.2 um to the right, off its drawn Metal1
    m = re.search(r"(PIN A\n.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = text[:m.start(2)] + f"{x0 + 1.2:.3f} {y0:.3f} {x1 + 1.2:.3f} {y1:.3f}" + text[m.end(5):]
    assert any("inv_1/A" in p for p in flow.pin_check("inv_1", moved, gds))


LABEL_LEF = """MACRO lbl
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.000 0.400 ;
    END
  END A
END lbl
"""


def _labelled(tmp_path, x, y):
    """A one-pin cell: Metal1 0..1000 x 0..400 nm (the LEF pin's rectangle) and its label A
    (8/25) at (x, y) nm."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("lbl")
    c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 400))
    c.shapes(ly.layer(8, 25)).insert(db.Text("A", db.Trans(x, y)))
    p = tmp_path / f"lbl_{x}_{y}.gds"
    ly.write(str(p))
    return p


@pytest.mark.parametrize("x, y, on", [
    (500, 200, True), (1000, 200, True),                 # inside, on the edge
    (1001, 200, True), (-1, 200, True), (500, 401, True), (1001, 401, True),   # 1 nm off: the label box touches
    (1002, 200, False), (-2, 200, False), (500, 402, False), (1001, 402, False)])  # 2 nm off: outside
def test_pin_label_box_is_one_nm(tmp_path, x, y, on):
    """pin_check finds a pin's label in a 1 nm box around the label point: a label up to 1 nm off
    the pin's Metal1 (either side, either axis) still names it, 2 nm off does not. Kills the
    mutants label box 1 -> 2 nm (2 nm off would pass) and 1 -> 0 nm (1 nm off would fail)."""
    bad = flow.pin_check("lbl", LABEL_LEF, _labelled(tmp_path, x, y))
    assert bad == ([] if on else ["lbl/A: LEF pin is not on the Metal1 labelled A in the GDS"]), bad


def test_lef_missing_the_rail_metal1_is_caught():
    """The Metal1 from a source contact down to the VSS rail must be in the LEF (it is part of
    the VSS pin): without it the router ran ck2_n through it."""
    text, gds = _macro("inv_1")
    vss = re.search(r"PIN VSS\n(.*?)END VSS", text, re.S).group(1)
    strips = [r for r in re.findall(r"RECT ([\d. -]+) ;", vss) if not r.startswith("0.000 -0.200")]
    assert strips, "the VSS pin carries the rail strips"
    dmg = text.replace(f"      RECT {strips[0]} ;\n", "", 1)
    assert dmg != text
    bad = flow.pin_check("inv_1", dmg, gds)
    assert any("drawn Metal1" in p and "not in the LEF" in p for p in bad), bad


def test_output_metal2_listed_as_obs_is_caught():
    # a cell of the old generator (keddun.layout): its output carries a Metal2 strap; the
    # small cells of keddun.gen draw Metal1 only
    text, gds = _macro("maj3_x2")
    y = re.search(r"PIN Y\n(.*?)END Y", text, re.S).group(1)
    m2 = re.search(r"LAYER Metal2 ;\n(\s*RECT [^\n]*\n)", y)
    assert m2, "the output pin carries its Metal2 strap"
    dmg = text.replace(m2.group(0), "", 1)
    dmg = dmg.replace("END maj3_x2", "  OBS\n    LAYER Metal2 ;\n" + m2.group(1) + "  END\nEND maj3_x2", 1)
    bad = flow.pin_check("maj3_x2", dmg, gds)
    assert any("maj3_x2/Y: Metal2 of the pin listed as OBS" in p for p in bad), bad


def test_drawn_metal_missing_from_lef_is_caught(tmp_path):
    import klayout.db as db
    text, gds = _macro("inv_1")
    ly = db.Layout()
    ly.read(str(gds))
    ly.cell("inv_1").shapes(ly.layer(8, 0)).insert(db.Box(0, 2500, 200, 2900))
    dmg = tmp_path / "inv_1.gds"
    ly.write(str(dmg))
    bad = flow.pin_check("inv_1", text, dmg)
    assert any("drawn Metal1 at (0.000 2.500 0.200 2.900)" in p for p in bad), bad


def test_pin_without_via_landing_is_found():
    text, _ = _macro("inv_1")
    assert flow.via_access("inv_1", text) == []
    # damaged: another net's Metal2 laid over the whole A pad
    x0, y0, x1, y1 = _pin_bbox(text, "A")
    cover = f"  OBS\n    LAYER Metal2 ;\n      RECT {x0 - 0.3:.3f} {y0 - 0.3:.3f} {x1 + 0.3:.3f} {y1 + 0.3:.3f} ;\n  END\n"
    dmg = text.replace("END inv_1", cover + "END inv_1", 1)
    assert "inv_1/A" in flow.via_access("inv_1", dmg)     # (Y's pin may sit under it too)


def test_pin_with_boxed_in_via_is_found():
    """A landing whose Metal2 pad fits but no Metal2 wire can leave it (the router refused
    exactly that on ce2_x2/B): a Metal2 ring 0.5-0.6 um around the A pad."""
    text, _ = _macro("inv_1")
    x0, y0, x1, y1 = _pin_bbox(text, "A")
    X0, Y0, X1, Y1 = x0 - 0.6, y0 - 0.5, x1 + 0.6, y1 + 0.5
    ring = [(X0 - 0.2, Y0 - 0.2, X1 + 0.2, Y0), (X0 - 0.2, Y1, X1 + 0.2, Y1 + 0.2),
            (X0 - 0.2, Y0, X0, Y1), (X1, Y0, X1 + 0.2, Y1)]
    cover = "  OBS\n    LAYER Metal2 ;\n" + "".join(
        f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in ring) + "  END\n"
    dmg = text.replace("END inv_1", cover + "END inv_1", 1)
    assert "inv_1/A" in flow.via_access("inv_1", dmg)     # (Y's pin may sit under it too)


def test_only_signed_off_cells_are_used(tmp_path):
    for name, drc, lvs in (("good", "DRC CLEAN: 0 errors", "LVS MATCH"), ("fill", "DRC CLEAN: 0", "LVS N/A (no devices)"),
                           ("bad", "DRC FAIL: 3 errors", "LVS MATCH"), ("nolvs", "DRC CLEAN: 0", None)):
        d = tmp_path / name
        d.mkdir()
        (d / f"{name}.lef").write_text("x")
        (d / f"{name}.gds").write_text("x")
        (d / "drc.txt").write_text(drc + "\n")
        if lvs:
            (d / "lvs.txt").write_text(lvs + "\n")
    skipped = {}
    assert set(flow.find_cells(tmp_path, skipped)) == {"good", "fill"}
    assert set(skipped) == {"bad", "nolvs"}
    assert set(flow.find_cells(tmp_path)) == {"good", "fill", "bad", "nolvs"}


def test_liberty_cells_carry_the_lef_macro_names(root):
    from keddun import catalog, characterize, unmet
    lef = (root / "lef/keddun_tall.lef").read_text()
    # the cells not characterised yet are untimed, and only those: each is named in UNMET.md
    untimed = sorted(c for c in catalog.all_cells(root / "cells") if c not in characterize.cell_table())
    row = next(r for r in unmet.read(root / "UNMET.md") if r.id == "dffr-lib")
    assert all(c in row.measured for c in untimed), untimed
    for lib in (flow.LIB_TYP, flow.LIB_SLOW, flow.LIB_FAST):
        text = (root / lib).read_text()
        assert sorted(flow.liberty_macro_mismatch(text, lef)) == untimed
        # damage: a prefixed cell name leaves that macro untimed
        bad = text.replace("cell (hrld_x1)", "cell (keddun_hrld_x1)")
        assert sorted(flow.liberty_macro_mismatch(bad, lef)) == sorted(untimed + ["hrld_x1"])


# ---------------------------------------------------------------- physical cells

def test_one_site_fillers_keep_psd_in_the_common_band():
    """TAP/FILL1 must meet pSD.k (area) without reaching below the band every cell draws under
    VSS: a mirrored row's NMOS gate sits pSD.j from that band (the old FILL1/TAP gave pSD.j 33)."""
    import klayout.db as db
    from keddun import layout
    R = layout.Rules(layout.load_rules())

    def psd_bottom(b):
        reg = db.Region(b.cell.top.begin_shapes_rec(b.cell.li["pSD"])).merged()
        low = min(p.bbox().bottom for p in reg.each())
        small = min(p.area() for p in reg.each()) * 1e-6
        return low, small

    ref = layout.build_filler("FILL4", 4, R, True)
    band = psd_bottom(ref)[0]
    for name, sites in (("TAP", 1), ("FILL1", 1), ("FILL2", 2)):
        low, small = psd_bottom(layout.build_filler(name, sites, R, True))
        assert low >= band, name
        assert small >= R.psd_area - 1e-9, name
    # damaged: the old way, grown below the rail to make the area
    b = layout.build_filler("TAP", 1, R, True)
    b.cell.box("pSD", -75, -220, 555, 180)
    assert psd_bottom(b)[0] < band


def test_fillers_are_ties():
    """Every filler carries the ptap/ntap contacts (LU.d1 between wide latches without tap columns)."""
    import klayout.db as db
    from keddun import layout
    R = layout.Rules(layout.load_rules())
    for name, (sites, _) in layout.FILLERS.items():
        b, _ = layout.make(name, None, R)
        cont = db.Region(b.cell.top.begin_shapes_rec(b.cell.li["Cont"]))
        assert cont.count() == 2 * sites, name
    # damaged: a filler built without contacts has none
    b = layout.build_filler("FILL2", 2, R, False)
    assert db.Region(b.cell.top.begin_shapes_rec(b.cell.li["Cont"])).count() == 0


# ---------------------------------------------------------------- site

def _floorplan(tmp_path, site_lef, capsys):
    """`keddun flow shiftreg16 --stop-after floorplan` with `site_lef`: (exit code, stdout, stderr)."""
    rc = flow.main(["shiftreg16", "--out", str(tmp_path / "out"), "--threads", "1", "--cells", str(CELLS),
                    "--site-lef", str(site_lef), "--report", str(tmp_path / "shiftreg16.md"),
                    "--stop-after", "floorplan"])
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def test_wrong_site_size_fails_loudly(tmp_path, capsys):
    rc, out, err = _floorplan(tmp_path / "g", ROOT / "tech/keddun_tall_site.lef", capsys)
    assert rc == 0 and "shiftreg16: stopped after the floorplan" in out, out + err
    bad_site = tmp_path / "bad_site.lef"
    bad_site.write_text((ROOT / "tech/keddun_tall_site.lef").read_text()
                        .replace("SIZE 0.480 BY 5.040", "SIZE 0.480 BY 3.780"))
    rc, out, err = _floorplan(tmp_path / "b", bad_site, capsys)
    errors = [ln for ln in err.splitlines() if ln.startswith("keddun flow: error:")]
    assert rc == 2 and len(errors) == 1 and "does not fit site" in errors[0], out + err

# The whole block (route, kit DRC/LVS, STA, simulation) is sign-off stage 5, `keddun flow shiftreg16`,
# which exits non-zero when flow.verdict lists anything; running it again here would double its time.


def test_block_verdict_catches_each_damage():
    good = {"drt_violations": 0, "drc": (0, ""), "lvs": ("match", 1.0, ""), "sim": {"mismatches": 0},
            "sta": True, "or": {"wns_setup_typ": "2.5", "wns_setup_slow": "1.7",
                                "wns_hold_typ": "1.1", "wns_hold_slow": "1.2"}}
    assert flow.verdict(good) == []
    damages = [("drc", (3, "")), ("lvs", ("mismatch", 1.0, "")), ("sim", {"mismatches": 2}),
               ("drt_violations", 4)]
    for key, val in damages:
        assert flow.verdict({**good, key: val}), key
    assert flow.verdict({**good, "or": {**good["or"], "wns_hold_slow": "-0.01"}})
    assert flow.verdict({**good, "or": {k: v for k, v in good["or"].items() if k != "wns_hold_typ"}})


# ---------------------------------------------------------------- rail keep-out and strap stacks

def _obs_into_keepout(text):
    """The LEF with its first Metal2 OBS rectangle moved down to 0.30 um above the VSS rail."""
    obs = re.search(r"^  OBS\n(.*?)^  END", text, re.S | re.M).group(0)
    m = re.search(r"LAYER Metal2 ;\n(\s*)RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", obs)
    assert m, "the cell has Metal2 OBS"
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = f"LAYER Metal2 ;\n{m.group(1)}RECT {x0:.3f} 0.300 {x1:.3f} {0.3 + y1 - y0:.3f} ;"
    return text.replace(obs, obs.replace(m.group(0), moved, 1), 1)


def _tight_keepout_cells() -> set[str]:
    """Cells that UNMET.md's rail-keepout row names: drawn with layout.RAIL_KEEPOUT_TIGHT."""
    from keddun import unmet
    row = next((r for r in unmet.read(ROOT / "UNMET.md") if r.id == "rail-keepout"), None)
    return set(re.findall(r"\b[a-z][a-z0-9]*_x\d\b", row.measured)) if row else set()


def test_every_cell_lef_keeps_the_rail_keepout():
    lefs = sorted(p for p in CELLS.glob("*/*.lef") if p.stem == p.parent.name)
    assert len(lefs) >= 20, "build the cells first (make cells)"
    tight = _tight_keepout_cells()
    for lef in lefs:
        text = lef.read_text()
        if lef.stem in tight:
            # an unmet figure, not a waiver: the cell must still clear the tight keep-out, and
            # the row goes stale (this fails) the day the cell meets the full one
            with pytest.MonkeyPatch.context() as mp:
                mp.setattr(flow, "RAIL_KEEPOUT", layout.RAIL_KEEPOUT_TIGHT / 1000)
                assert flow.rail_keepout(lef.stem, text) == [], lef.stem
            assert flow.rail_keepout(lef.stem, text), f"{lef.stem} meets the keep-out: drop it from UNMET.md"
        else:
            assert flow.rail_keepout(lef.stem, text) == [], lef.stem
    # damaged: a Metal2 OBS rectangle of dice_x1 moved to 0.30 um above the VSS rail's centre
    bad = flow.rail_keepout("dice_x1", _obs_into_keepout((CELLS / "dice_x1/dice_x1.lef").read_text()))
    assert len(bad) == 1 and "Metal2" in bad[0], bad


def test_merge_lef_refuses_a_cell_inside_the_rail_keepout(tmp_path):
    """The flow stops before OpenROAD on a LEF with metal above Metal1 in a rail keep-out."""
    import shutil
    text = (CELLS / "dice_x1/dice_x1.lef").read_text()
    shutil.copy(CELLS / "dice_x1/dice_x1.gds", tmp_path / "dice_x1.gds")
    (tmp_path / "dice_x1.lef").write_text(text)
    cells = {"dice_x1": (tmp_path / "dice_x1.lef", tmp_path / "dice_x1.gds")}
    flow.merge_lef(cells, tmp_path / "ok.lef")
    (tmp_path / "dice_x1.lef").write_text(_obs_into_keepout(text))
    with pytest.raises(KeddunError, match="rail's centre"):
        flow.merge_lef(cells, tmp_path / "bad.lef")


# kit layers of a strap PDN's via stack (sg13g2.map)
STACK = [("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)),
         ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)), ("TopVia1", (125, 0))]


def _stack(ly, top, x, y, via1=True):
    """A via stack as pdngen drops it on a rail (nm): Via1 (on Metal1) .. TopVia1, 0.40 um pads
    on Metal2..Metal4 (the rail's height), a 0.62 um Metal5 pad around the 0.42 um TopVia1."""
    import klayout.db as db

    def sq(lay, half):
        top.shapes(ly.layer(*lay)).insert(db.Box(x - half, y - half, x + half, y + half))
    if via1:
        sq((19, 0), 95)
    for name, lay in STACK:
        half = {"Metal5": 310, "TopVia1": 210}.get(name, 95 if name.startswith("Via") else 200)
        sq(lay, half)


def _stack_block(tmp_path, name, stacks, straps):
    """dice_x1 with VDD/VSS labels on its rails, via stacks and TopMetal1 straps (nm) over it;
    returns (gds, cdl)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(CELLS / "dice_x1/dice_x1.gds"))
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(ly.cell("dice_x1").cell_index(), db.Trans()))
    for x, y, via1 in stacks:
        _stack(ly, top, x, y, via1)
    for x, y0, y1 in straps:
        top.shapes(ly.layer(126, 0)).insert(db.Box(x - 820, y0, x + 820, y1))
    for net, y in (("VSS", 0), ("VDD", 5040)):
        top.shapes(ly.layer(8, 25)).insert(db.Text(net, db.Trans(240, y)))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    pins = flow.subckt_pins(ROOT / "cells")["dice_x1"]
    nets = [p if p in ("VDD", "VSS") else p.lower() for p in pins]
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(flow.subckt_text(ROOT / "cells", {"dice_x1"})
                   + f".subckt {name} VDD VSS\nX0 {' '.join(nets)} dice_x1\n.ends {name}\n")
    return gds, cdl


def test_strap_stacks_on_the_rails_are_clean_and_a_stack_on_inner_metal2_is_caught(tmp_path):
    """Stacks anywhere on the rails of a cell are kit-DRC clean and LVS match (the keep-out);
    a stack dropped on the cell's inner Metal2 and strapped to VDD is caught by the kit's decks.
    The kit DRC runs as for a cell (keddun.drc: one KLayout run of the whole deck), not as the
    block flow runs it (--mp: one KLayout per rule table, ~40 start-ups, 7x the CPU on a block this
    small); both gave the same markers on the damaged block (17 Dec: 46, M2.b M3.b M4.b and off-grid)."""
    import klayout.db as db
    from keddun import drc
    # good: three stacks on each rail, each under its own TopMetal1 strap piece
    xs = (1000, 4600, 8200)
    stacks = [(x, y, True) for x in xs for y in (0, 5040)]
    straps = [(x, y - 900, y + 900) for x in xs for y in (0, 5040)]
    (tmp_path / "g").mkdir()
    gds, cdl = _stack_block(tmp_path / "g", "STK", stacks, straps)
    r = drc.run_drc(gds, "STK", tmp_path / "g/drc")
    assert r.count == 0, r.report()
    verdict, _, detail = flow.run_lvs(gds, cdl, "STK", tmp_path / "g/lvs")
    assert verdict == "match", detail
    # damaged: a stack on dice_x1's largest inner Metal2 shape, strapped up to a VDD rail stack
    ly = db.Layout()
    ly.read(str(CELLS / "dice_x1/dice_x1.gds"))
    m2 = db.Region(ly.cell("dice_x1").begin_shapes_rec(ly.layer(10, 0))).merged()
    big = max(m2.each(), key=lambda p: p.area()).bbox()
    xd, yd = big.center().x, big.center().y
    (tmp_path / "b").mkdir()
    gds, cdl = _stack_block(tmp_path / "b", "STK", [(xd, 5040, True), (xd, yd, False)],
                            [(xd, yd - 900, 5040 + 900)])
    r = drc.run_drc(gds, "STK", tmp_path / "b/drc")
    verdict, _, _ = flow.run_lvs(gds, cdl, "STK", tmp_path / "b/lvs")
    assert verdict != "match" or r.count > 0, (verdict, r.report())
    assert verdict == "mismatch"


# ---------------------------------------------------------------- kit-cell reference, corners

def test_kit_block_has_the_shiftreg_structure_on_kit_cells():
    b = flow.kit_shiftreg()
    assert b.used == sorted({flow.KIT_LATCH, flow.KIT_BUF})
    ours = flow.shiftreg(CATALOG)
    core = [i for i, _, _ in ours.insts if i.startswith(("st", "qbuf", "dinbuf", "clkbuf"))]
    assert len(b.insts) == len(core) == 35
    for i, cell, c in b.insts:
        if i.startswith("st"):
            k = int(i[2:4])
            assert c["GATE"] == f"ck{k % 2 + 1}" and c["D"] == ("din_b" if k == 0 else f"q{k - 1}")
    assert [b.phase[f"q{k}"] for k in range(4)] == ["phi1", "phi2", "phi1", "phi2"]
    assert "create_clock -name phi2" in flow.sdc(b, 10.0)


def test_kit_platform_needs_the_orfs_tracks(monkeypatch, tmp_path):
    env = flow.kit_platform()
    assert Path(env["KD_TRACKS"]).exists() and env["KD_LIB_FAST"].endswith("fast_1p32V_m40C.lib")
    # damaged: FLOW_HOME without the ihp-sg13g2 platform -> one clear error
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(KeddunError, match="make_tracks.tcl"):
        flow.kit_platform()


def test_fast_liberty_is_read_only_when_it_exists(tmp_path):
    """The hold corner joins the STA when lib/keddun_tall_fast_1p32V_m40C.lib exists (here a
    stand-in copy of the typ file); a missing one leaves typ+slow alone."""
    cells = flow.find_cells(CELLS)
    b = flow.shiftreg(list(cells))
    # the block's platform merges the cells it places (flow.build does the same)
    cells = {n: v for n, v in cells.items() if n in set(b.used) | set(flow.PHYSICAL)}
    typ = ROOT / flow.LIB_TYP
    fast = tmp_path / "fast.lib"
    fast.write_text(typ.read_text())
    res = {"lib_fast": str(fast)}
    env = flow.our_platform(b, cells, tmp_path, ROOT / "tech/keddun_tall_site.lef", res)
    assert env["KD_LIB_FAST"] == str(fast) and env["KD_LIB_TYP"] and env["KD_LIB_SLOW"]
    res = {"lib_fast": str(tmp_path / "missing.lib")}
    env = flow.our_platform(b, cells, tmp_path, ROOT / "tech/keddun_tall_site.lef", res)
    assert env["KD_LIB_FAST"] == "" and env["KD_LIB_TYP"]


def test_times_give_both_openroad_times_and_their_ratio_and_the_report_none():
    """The OpenROAD times move from run to run: they go to build/flow/BLOCK/times.tsv (flow.times),
    never into the committed report, whose kit lines hold the kit block's figures only."""
    m = {"seconds": 90.0, "log": "", "time_droute": "80"}
    km = {"seconds": 30.0, "log": "", "die_um": "1 1", "rows": "3", "time_droute": "20"}
    res = {"block": flow.shiftreg(CATALOG), "or": m, "kit": {"block": flow.kit_shiftreg(), "or": km, "corners": []},
           "drc": (0, {}, 12.0), "lvs": ("match", 7.0, ""), "seconds": 140.0}
    t = dict(flow.times(res))
    assert t["openroad ours"] == 90.0 and t["openroad kit cells"] == 30.0
    assert t["ratio ours / kit cells"] == pytest.approx(3.0)
    assert t["openroad ours droute"] == 80.0 and t["kit DRC"] == 12.0 and t["whole flow"] == 140.0
    text = "\n".join(flow.kit_lines(res, m))
    assert "90.0" not in text and "30.0" not in text and "ratio" not in text, text
    # damaged: no kit run -> no ratio, and the report says the reference was not run
    del res["kit"]
    assert "ratio ours / kit cells" not in dict(flow.times(res))
    assert "not run" in flow.kit_lines(res, m)[0]
