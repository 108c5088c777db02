"""gcd on Keddun cells (keddun/rtl.py, keddun/gcd.py): each check on a good input and on a damaged
copy it must catch. Uses the real Liberty when it has a flip-flop, else the stand-in library."""
import json
import re
from pathlib import Path

import pytest

from keddun import KeddunError, gcd, rtl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
TYP = ROOT / "lib/keddun_tall_typ_1p20V_25C.lib"


def planted_swap_function(lib_text: str, cell: str) -> str:
    """Deliberate test bug (issue 15), made here and never in keddun/: a copy of a Liberty text in
    which `cell`'s output function has & and | exchanged (nand2 described as nor2)."""
    cells = rtl.lib_cells(lib_text)
    if cell not in cells:
        raise ValueError(f"no cell {cell} in the Liberty to damage")
    g = cells[cell]
    out = [p for p, d in rtl.cell_pins(g).items() if d == "output"][0]
    f = rtl.cell_function(g, out)
    dual = f.translate(str.maketrans("&|", "|&"))
    if dual == f:
        raise ValueError(f"{cell}: function {f} has no & or | to swap")
    return lib_text.replace(g, g.replace(f'"{f}"', f'"{dual}"', 1))


def planted_inverted_link(netlist_text: str) -> tuple[str, int]:
    """Deliberate test bug, made here and never in keddun/: a copy of an expanded stand-in netlist
    (rtl.expand_standins) in which the buf_2 between each stand-in flop's master and slave latch
    (instance NAME.mbuf) is an inv_1, so every slave stores the complement. -> (text, instances
    changed); buf_2 and inv_1 have the same pins (A, Y)."""
    return re.subn(r"^(\s*)buf_2(\s+\\\S+\.mbuf\s)", r"\1inv_1\2", netlist_text, flags=re.M)


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """(Liberty path, the 2-input gate planted_swap_function swaps)."""
    text = TYP.read_text()
    if re.search(r"\bff\s*\(", text) and "nand2_1" in rtl.lib_cells(text):
        return TYP, "nand2_1"
    p = tmp_path_factory.mktemp("lib") / "standin.lib"
    p.write_text(rtl.standin_liberty(TYP))
    return p, "standin_and2"


@pytest.fixture(scope="module")
def good(lib, tmp_path_factory):
    return rtl.synthesize(rtl.gcd_rtl(), "gcd", lib[0], tmp_path_factory.mktemp("syn"))


@pytest.fixture(scope="module")
def damaged(lib, tmp_path_factory):
    """gcd synthesised on a Liberty whose 2-input gate claims the dual function (nand2 as nor2)."""
    d = tmp_path_factory.mktemp("bad")
    bad = d / "bad.lib"
    bad.write_text(planted_swap_function(lib[0].read_text(), lib[1]))
    return rtl.synthesize(rtl.gcd_rtl(), "gcd", bad, d)


def test_synthesis_uses_only_liberty_cells(lib, good):
    text = lib[0].read_text()
    assert rtl.foreign_cells(good.json, text, "gcd") == []
    flops = [c for c, g in rtl.lib_cells(text).items() if re.search(r"\bff\s*\(", g)]
    assert sum(good.cells.get(f, 0) for f in flops) == 34       # 2 state + 16 a + 16 b registers
    assert sum(good.cells.values()) > 100


def test_foreign_cell_is_caught(lib, good, tmp_path):
    """Damage: one instance renamed to a kit cell, one to a cell the Liberty lacks."""
    j = json.loads(good.json.read_text())
    cells = list(j["modules"]["gcd"]["cells"].values())
    cells[0]["type"] = "sg13g2_nand2_1"
    cells[1]["type"] = "nand5_9"
    p = tmp_path / "bad.json"
    p.write_text(json.dumps(j))
    assert rtl.foreign_cells(p, lib[0].read_text(), "gcd") == ["nand5_9", "sg13g2_nand2_1"]


def test_equivalence_and_simulation_pass(lib, good, tmp_path):
    models = rtl.models_for(lib[0].read_text())
    e = rtl.equivalence(rtl.gcd_rtl(), "gcd", good.netlist, models, tmp_path / "eq")
    assert e["equivalent"], e
    s = rtl.simulate(rtl.gcd_rtl(), "gcd", good.netlist, models, tmp_path / "sim", cycles=1500)
    assert s["mismatches"] == 0 and s["results"] > 20, s


def test_swapped_gate_function_fails_both(lib, damaged, tmp_path):
    """Planted damage (issue 15): nand2 described as nor2 in the Liberty. abc trusts the Liberty;
    the models come from the catalog, so the proof and the simulation must both fail."""
    assert damaged.cells.get(lib[1], 0) > 0, "the damaged cell is not used: the damage proves nothing"
    models = rtl.models_for(lib[0].read_text())
    e = rtl.equivalence(rtl.gcd_rtl(), "gcd", damaged.netlist, models, tmp_path / "eq")
    assert not e["equivalent"], e
    assert "NOT EQUIVALENT" in e["dsec"].upper() and "not equivalent" in e["dprove"].lower()
    s = rtl.simulate(rtl.gcd_rtl(), "gcd", damaged.netlist, models, tmp_path / "sim", cycles=300)
    assert s["mismatches"] > 0


def test_swap_function_changes_only_that_cell(lib):
    """The planted bug itself: one line of the copy changes, and a cell it cannot damage is
    refused (never a silent copy of the good Liberty)."""
    text = lib[0].read_text()
    bad = planted_swap_function(text, lib[1])
    diff = [(a, b) for a, b in zip(text.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and "&" in diff[0][0] and "|" in diff[0][1]
    with pytest.raises(ValueError, match="no cell"):
        planted_swap_function(text, "nand9_1")
    with pytest.raises(ValueError, match=re.escape("has no & or | to swap")):
        planted_swap_function(text, "inv_1")


def test_library_without_flop_is_refused():
    """The committed Liberty before the dffr: a clear error, not a netlist of latches."""
    text = (CASES / "gcd_noflop.lib").read_text()
    with pytest.raises(KeddunError, match="flip-flop"):
        rtl.mapping(text)


def test_missing_rtl_is_one_line_error(lib, tmp_path):
    with pytest.raises(KeddunError, match="RTL not found"):
        rtl.synthesize(tmp_path / "nope.v", "gcd", lib[0], tmp_path)


def test_block_needs_scalar_ports_and_no_constants():
    ok = gcd.block_from_json(CASES / "gcd_block_ok.json", "top")
    assert ok.inputs == ["a", "b"] and ok.outputs == ["y"]
    assert ok.insts[0][1] == "nand2_1" and ok.insts[0][2] == {"A": "a", "B": "b", "Y": "n5"}
    with pytest.raises(KeddunError, match="bus"):
        gcd.block_from_json(CASES / "gcd_block_bus.json", "top")
    with pytest.raises(KeddunError, match="constant"):
        gcd.block_from_json(CASES / "gcd_block_const.json", "top")


def test_sdc_matches_kit_constraint_shape():
    s = gcd.sdc(5.0)
    assert "-period 5.0 [get_ports clk]" in s
    assert "set_input_delay 1.0000" in s and "set_output_delay 1.0000" in s
    assert "[get_ports clk]]" in s          # clk itself carries no input delay


def test_verdict_lists_every_failure():
    good = {"eq": {"equivalent": True}, "sim_synth": {"mismatches": 0}, "sim_routed": {"mismatches": 0},
            "drt_violations": 0, "drc": (0, {}, 1.0), "lvs": ("match", 1.0, ""), "util": ("1", "61"),
            "corners": list(gcd.CORNERS), "sta": {**{f"{k}_{c}": 0.1 for k in ("setup", "hold") for c in gcd.CORNERS},
                                                  "unconstrained": 0}}
    assert gcd.verdict(good) == []
    bad = dict(good, eq={"equivalent": False}, lvs=("mismatch", 1.0, ""), util=("1", "59"),
               sta=dict(good["sta"], hold_slow=-0.01), corners=["typ", "slow"])
    v = " | ".join(gcd.verdict(bad))
    for part in ("NOT equivalent", "LVS mismatch", "hold slack at", "< 60", "corner(s) fast"):
        assert part in v, v


def test_standin_expansion_is_real_cells_and_simulates(tmp_path):
    """The stand-in netlist for place and route: only real cells, ports split, still gcd;
    damage (planted_inverted_link): an inverter instead of the buffer between master and slave
    in every one of the 34 flops must mismatch."""
    lib = tmp_path / "standin.lib"
    lib.write_text(rtl.standin_liberty(TYP))
    s = rtl.synthesize(rtl.gcd_rtl(), "gcd", lib, tmp_path / "syn")
    real = set(rtl.lib_cells(TYP.read_text()))
    out = tmp_path / "expand"
    out.mkdir()
    b = gcd.block_from_json(rtl.expand_standins(s.netlist, lib, "gcd", out), "gcd")
    assert {c for _, c, _ in b.insts} <= real
    assert "req_msg_31_" in b.inputs and "resp_msg_0_" in b.outputs
    links = [n for n, c, _ in b.insts if n.endswith("_mbuf")]   # NAME.mbuf, sanitised
    assert len(links) == 34 and {c for n, c, _ in b.insts if n in links} == {"buf_2"}, links
    good = out / "gcd_pnr.v"
    bad_text, n = planted_inverted_link(good.read_text())
    assert n == 34, n                   # every flop's link, none missed, nothing else touched
    bad = tmp_path / "bad" / "gcd_pnr.v"
    bad.parent.mkdir()
    bad.write_text(bad_text)
    for netlist, damaged in ((good, False), (bad, True)):
        r = rtl.simulate(rtl.gcd_rtl(), "gcd", netlist, rtl.MODELS.read_text(), netlist.parent / "sim", cycles=600)
        assert (r["mismatches"] > 0) == damaged, r


def test_kit_cells_counts_masters(tmp_path):
    v = tmp_path / "6_final.v"
    v.write_text("module gcd (a);\n  sg13g2_nand2_1 _1_ (.A(a));\n  sg13g2_nand2_1 _2_ (.A(a));\n"
                 "  sg13g2_dfrbpq_1 r (.D(a));\n  keddun_like x (.A(a));\nendmodule\n")
    assert gcd.kit_cells(v) == {"sg13g2_nand2_1": 2, "sg13g2_dfrbpq_1": 1}
    assert gcd.kit_cells(tmp_path / "missing.v") == {}
