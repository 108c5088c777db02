"""The kit LVS as keddun runs it (keddun/lvs.py) and the pin-order gate of `keddun cell`.

The kit deck pairs a top cell's pins with the schematic's by NAME: a `.subckt` line with two
ports swapped passes it, while every positional instance of the cell (a netlister's, a
simulator's) connects the wrong nets. Two gates close that: `keddun cell` refuses a netlist whose
line is not in the library's order (layout.library_ports, before anything is drawn), and every
cell's LVS runs through a positional instance in that order (lvs.positional), so LVS alone also
fails such a line.

Device sizes: the kit's MOS class keeps KLayout's default parameter compare (the kit decks set no
tolerance: rule_decks/custom_reader.lvs create_mos is a plain DeviceClassMOS4Transistor, and
neither sg13g2.lvs nor rule_decks/ call `tolerance` or set equal_parameters on it): W and L are
KLayout's primary MOS parameters and must agree within a relative 1e-6 of their mean (KLayout's
LVS Compare manual, "Tolerances": "by default strict equivalence is required"; the figure is
KLayout's dbDeviceClass.cc, default_relative_tolerance = 1e-6). The built netlist writes sizes to
0.1 nm (`w=0.5000u`): one step of that grid is 2e-4 relative on a 0.5 um device, 200 times the
tolerance, so the copies below are written with 12 decimals, one just inside the limit and one
just past it (0.9 and 1.1 times it), and each test checks where its copy landed.

The damaged copies are made here from what `make` built (build/cells/NAME: a missing or stale
build fails, naming make; conftest.made_dir). Each kit LVS run costs 3-4 CPU-s.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from conftest import made_dir

from keddun import KeddunError, layout, lvs, netlist
from keddun.catalog import PHYSICAL, all_cells
from keddun.cli import main

ROOT = Path(__file__).resolve().parents[1]
FAKE_DECK = ROOT / "tests/cases/lvs/fake_run_lvs.py"
TOL = lvs.MOS_RELATIVE_TOLERANCE
BUG = "* deliberate test bug (tests/test_lvs.py): "


def _copy(src: Path, dst: Path, why: str, edit) -> Path:
    text = src.read_text()
    new = edit(text)
    assert new != text, f"{why}: the edit changed nothing"
    dst.write_text(BUG + why + "\n" + new)
    return dst


def _built(name: str):
    """make's GDS and LVS netlist of a cell, and whether make's run combined devices."""
    d = made_dir(name)
    log = (d / "lvs" / f"{name}.log").read_text()
    return d / f"{name}.gds", d / f"{name}.lvs.sp", "[layout_netlist] combine_devices: ENABLED" in log


def _resize(param: str, device: str, factor: float):
    """Scale one device's w= or l= by `factor`, written with 12 decimals (not the 4 of the
    built netlist, whose grid could not land inside the tolerance)."""
    def edit(text):
        def one(m):
            return f"{m.group(1)}{float(m.group(2)) * factor:.12f}u"
        lines = text.splitlines(keepends=True)
        i = next(i for i, l in enumerate(lines) if l.split()[:1] == [device])
        lines[i] = re.sub(rf"(\b{param}=)([\d.]+)u", one, lines[i], count=1)
        return "".join(lines)
    return edit


def _relative_change(orig: Path, bad: Path, cell: str, device: str, attr: str) -> float:
    """The relative difference KLayout compares (to the mean of the two), as the copy parses."""
    a = next(m for m in netlist.parse_file(orig).get(cell).mos if m.name == device)
    b = next(m for m in netlist.parse_file(bad).get(cell).mos if m.name == device)
    x, y = getattr(a, attr), getattr(b, attr)
    return abs(y - x) / (0.5 * (x + y))


def _swap_ports(cell: str, a: str, b: str):
    def edit(text):
        out = []
        for line in text.splitlines(keepends=True):
            tok = line.split()
            if tok[:2] and tok[0].lower() == ".subckt" and tok[1] == cell:
                ports = [b if p == a else a if p == b else p for p in tok[2:]]
                line = " ".join(tok[:2] + ports) + "\n"
            out.append(line)
        return "".join(out)
    return edit


def _pairs(rundir: Path, top: str) -> dict[str, list[tuple[str, str, str]]]:
    """What the kit's lvsdb paired: 'device' (schematic name, status) of every device pair that
    is not a plain Match, 'pin' (layout, schematic name, status) of every pin pair whose two
    names differ."""
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    db.read(str(rundir / f"{top}.lvsdb"))
    x = db.xref()
    out = {"device": [], "pin": []}
    name = lambda o: o.expanded_name() if o is not None else "-"      # noqa: E731
    for cp in x.each_circuit_pair():
        out["device"] += [(name(p.second()), str(p.status()))
                          for p in x.each_device_pair(cp) if p.status() != kdb.NetlistCrossReference.Match]
        out["pin"] += [(name(p.first()), name(p.second()), str(p.status()))
                       for p in x.each_pin_pair(cp) if name(p.first()) != name(p.second())]
    return out


# ---------------------------------------------------------------- device sizes, both sides

@pytest.mark.parametrize("param,attr,factor,verdict", [
    ("w", "w", 1 + 1.1 * TOL, "mismatch"),     # just past the tolerance
    ("w", "w", 1 + 0.9 * TOL, "match"),        # just inside it
    ("l", "l", 1 + 1.1 * TOL, "mismatch"),
    ("l", "l", 1 + 0.9 * TOL, "match"),
])
def test_mos_size_limit_both_sides(tmp_path, param, attr, factor, verdict):
    """inv_1's NMOS with W (or L) scaled just past / just inside KLayout's 1e-6 relative
    tolerance: the positional run (the one keddun cell makes) fails the first, passes the
    second, so it compares every device and the limit is where the module doc says."""
    gds, sp, combine = _built("inv_1")
    bad = _copy(sp, tmp_path / "inv_1.sp", f"MMN0 {param} x {factor!r}", _resize(param, "MMN0", factor))
    rel = _relative_change(sp, bad, "inv_1", "MMN0", attr)
    assert (rel > TOL) if verdict == "mismatch" else (0 < rel < TOL), rel
    v = lvs.run_lvs(gds, bad, "inv_1", tmp_path / "lvs", combine=combine,
                    ports=layout.library_ports("inv_1", None))
    assert v.verdict == verdict, v.report()
    # the mismatch is that device's parameters (KLayout pairs it and warns), every pin by name
    assert _pairs(tmp_path / "lvs", "inv_1") == {
        "device": [("MN0", "MatchWithWarning")] if verdict == "mismatch" else [], "pin": []}


# ---------------------------------------------------------------- pin order

def test_swapped_ports_fail_lvs_through_the_positional_instance(tmp_path):
    """tmr_x1's built netlist with D and VSS swapped in its .subckt line: the kit deck alone
    (pins by name) passes it; the positional run fails it."""
    gds, sp, combine = _built("tmr_x1")
    bad = _copy(sp, tmp_path / "tmr_x1.sp", "D and VSS swapped", _swap_ports("tmr_x1", "D", "VSS"))
    by_name = lvs.run_lvs(gds, bad, "tmr_x1", tmp_path / "plain", combine=combine)
    assert by_name.verdict == "match", by_name.report()      # why the positional run exists
    v = lvs.run_lvs(gds, bad, "tmr_x1", tmp_path / "pos", combine=combine,
                    ports=layout.library_ports("tmr_x1", None))
    assert v.verdict == "mismatch", v.report()
    # same devices, same nets; the layout's pin D lies on the net the instance calls VSS
    assert _pairs(tmp_path / "pos", "tmr_x1") == {
        "device": [], "pin": [("D", "VSS", "Match"), ("VSS", "D", "Match")]}
    assert "* of: .SUBCKT tmr_x1 VSS GATE Q VDD D" in (tmp_path / "pos/tmr_x1.pos.sp").read_text()


@pytest.mark.parametrize("swap,verdict", [(None, "match"), (("D", "VSS"), "mismatch")])
def test_the_decks_own_instance_agrees(tmp_path, swap, verdict):
    """lvs.positional expands the instance itself (the deck's would rename the inner nets);
    the deck's own expansion of an X line gives the verdict it gives: a schematic
    `.subckt tmr_x1 <library order>` / `X0 ... tmr_x1_core` over the built subckt (swapped or
    not), which the deck's align flattens because the layout has no such cell."""
    gds, sp, combine = _built("tmr_x1")
    text = sp.read_text()
    if swap:
        text = _swap_ports("tmr_x1", *swap)(text)
    pins = " ".join(layout.library_ports("tmr_x1", None))
    sch = tmp_path / "x.sp"
    sch.write_text((BUG + "D and VSS swapped\n" if swap else "") +
                   f".SUBCKT tmr_x1 {pins}\nX0 {pins} tmr_x1_core\n.ENDS\n" +
                   text.replace(".SUBCKT tmr_x1 ", ".SUBCKT tmr_x1_core "))
    v = lvs.run_lvs(gds, sch, "tmr_x1", tmp_path / "lvs", combine=combine)
    assert v.verdict == verdict, v.report()


def test_every_built_cell_was_checked_through_the_positional_instance():
    """make's LVS of every cell with devices matched through the positional instance, pins in
    the library's order (lvs.txt, as keddun cell wrote it); the physical cells have no LVS."""
    for c in all_cells(ROOT / "cells"):
        text = (made_dir(c) / "lvs.txt").read_text().splitlines()
        if c in PHYSICAL:
            assert text[0].startswith("LVS N/A"), (c, text)
            continue
        order = " ".join(layout.library_ports(c, layout.find_netlist(c, ROOT / "cells")))
        assert text[0].startswith("LVS MATCH"), (c, text)
        assert text[1] == f"through a positional instance, pins in the library's order: {order}", (c, text)


@pytest.mark.parametrize("a,b", [("D", "VSS"), ("D", "GATE")])
def test_keddun_cell_refuses_a_port_order_before_layout(tmp_path, capsys, a, b):
    """A copy of cells/tmr.sp with two ports of tmr_x1 swapped (an input and a supply; two
    inputs): one-line error, exit 2, nothing written."""
    bad = _copy(ROOT / "cells/tmr.sp", tmp_path / "tmr.sp", f"tmr_x1: {a} and {b} swapped",
                _swap_ports("tmr_x1", a, b))
    out = tmp_path / "out"
    assert main(["cell", "tmr_x1", "--netlist", str(bad), "--out", str(out)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("keddun cell: error: tmr_x1: ") and "\n" not in err, err
    assert "not in the library's order D GATE Q VDD VSS" in err, err
    assert not out.exists()


def test_library_order_of_every_cell_and_the_unswapped_copy(tmp_path):
    """The other side: every netlist in cells/ is in the library's order, and a copy of
    tmr.sp with tmr_x2's line touched instead leaves tmr_x1 accepted."""
    for c in all_cells(ROOT / "cells"):
        if c not in PHYSICAL:
            layout.library_ports(c, layout.find_netlist(c, ROOT / "cells"))
    ok = _copy(ROOT / "cells/tmr.sp", tmp_path / "tmr.sp", "tmr_x2: D and VSS swapped",
               _swap_ports("tmr_x2", "D", "VSS"))
    assert layout.library_ports("tmr_x1", ok) == ["D", "GATE", "Q", "VDD", "VSS"]
    with pytest.raises(KeddunError, match="not in the library's order"):
        layout.library_ports("tmr_x2", ok)
    with pytest.raises(KeddunError, match="netlist not found"):
        layout.library_ports("tmr_x1", tmp_path / "missing.sp")


def test_positional_schematic(tmp_path):
    """lvs.positional by itself: ports joined by position, an inner net named like a pin kept
    apart; a line it cannot instantiate is an error, never passed through."""
    src = tmp_path / "x.sp"
    pins = ["A", "Y", "VDD", "VSS"]
    src.write_text(BUG + "A and Y swapped\n.SUBCKT c Y A VDD VSS\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ENDS\n")
    text = lvs.positional(src, "c", pins, tmp_path).read_text().splitlines()
    assert text[0].startswith("* deliberate test bug") and text[3] == ".SUBCKT c A Y VDD VSS"
    assert text[4] == "MN0 A Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u" and text[5] == ".ENDS"
    src.write_text(".SUBCKT c B Y VDD VSS\nMN0 Y B A VSS sg13_lv_nmos w=0.5u l=0.13u\n.ENDS\n")
    text = lvs.positional(src, "c", pins, tmp_path).read_text()
    assert "MN0 Y A A__inner VSS sg13_lv_nmos" in text      # B's net is A; the inner A is not
    for body, why in [(".SUBCKT c A B VDD\n.ENDS\n", "distinct"),
                      (".SUBCKT c A A VDD VSS\n.ENDS\n", "distinct"),
                      (".SUBCKT c A B VDD VSS\nX1 A B VDD VSS inv\n.ENDS\n", "only MOS"),
                      (".SUBCKT c A B VDD VSS\nMN0 A B VSS VSS sg13_lv_nmos\n", "no .ends"),
                      (".SUBCKT other A B VDD VSS\n.ENDS\n", "no .subckt c")]:
        src.write_text(body)
        with pytest.raises(KeddunError, match=why):
            lvs.positional(src, "c", ["A", "B", "VDD", "VSS"], tmp_path)


# ---------------------------------------------------------------- a run without a verdict

@pytest.fixture
def fake_deck(monkeypatch):
    """The kit deck replaced by tests/cases/lvs/fake_run_lvs.py (no comparison, no verdict
    phrase unless KEDDUN_FAKE_SAYS gives one)."""
    monkeypatch.setattr(lvs, "deck", lambda pdk_root=None: FAKE_DECK)
    monkeypatch.delenv("KEDDUN_FAKE_SAYS", raising=False)
    monkeypatch.delenv("KEDDUN_FAKE_LVSDB", raising=False)
    return monkeypatch


def _inv(tmp_path):
    sp = tmp_path / "inv_1.sp"
    sp.write_text(".SUBCKT inv_1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ENDS\n")
    return sp


def test_no_verdict_with_an_lvsdb_is_unknown(tmp_path, fake_deck):
    fake_deck.setenv("KEDDUN_FAKE_LVSDB", "1")
    v = lvs.run_lvs(tmp_path / "x.gds", _inv(tmp_path), "inv_1", tmp_path / "lvs")
    assert v.verdict == "unknown" and not v.ok
    assert v.report().startswith("LVS UNKNOWN") and "not a pass" in v.report()


def test_no_verdict_and_no_lvsdb_is_an_error(tmp_path, fake_deck):
    with pytest.raises(KeddunError, match="kit LVS produced no result"):
        lvs.run_lvs(tmp_path / "x.gds", _inv(tmp_path), "inv_1", tmp_path / "lvs")


@pytest.mark.parametrize("says,verdict", [("INFO : Congratulations! Netlists match.", "match"),
                                          ("ERROR : Netlists don't match", "mismatch")])
def test_verdict_phrases(tmp_path, fake_deck, says, verdict):
    """The same fake deck with the kit's phrases: read from the log, lvsdb or not."""
    fake_deck.setenv("KEDDUN_FAKE_SAYS", says)
    v = lvs.run_lvs(tmp_path / "x.gds", _inv(tmp_path), "inv_1", tmp_path / "lvs",
                    ports=["A", "Y", "VDD", "VSS"])
    assert v.verdict == verdict and v.ok == (verdict == "match")


def test_unknown_is_never_a_pass(tmp_path, fake_deck, monkeypatch):
    """keddun cell on inv_1 with a deck that leaves an lvsdb and no verdict: exit 1, lvs.txt
    LVS UNKNOWN, and neither the sign-off's verdicts nor the flow's cell list count it; with no
    lvsdb either, exit 2."""
    from keddun import flow, signoff
    fake_deck.setenv("KEDDUN_FAKE_LVSDB", "1")
    cells = tmp_path / "build/cells"
    args = ["cell", "inv_1", "--netlist", str(ROOT / "cells/inv.sp"), "--out", str(cells), "--no-drc"]
    assert main(args) == 1
    assert (cells / "inv_1/lvs.txt").read_text().startswith("LVS UNKNOWN")
    (cells / "inv_1/drc.txt").write_text("DRC CLEAN\n")     # so LVS alone decides below
    skipped = {}
    assert "inv_1" not in flow.find_cells(cells, skipped) and "inv_1" in skipped
    monkeypatch.chdir(tmp_path)
    ok, why = signoff.verdicts(["inv_1"], "lvs")
    assert not ok and "LVS UNKNOWN" in why
    monkeypatch.chdir(ROOT)
    fake_deck.delenv("KEDDUN_FAKE_LVSDB")
    assert main(args) == 2
