"""Issue 21: one timing arc per sensitising side-input state (`when`) plus a default arc
holding the slowest, as the kit's sg13g2_mux2_1 pin X has them.

A quick characterisation (mux2_1, aoi21_1, xor2_1, typ, 2x2 grid, schematic netlists) is read
back: the when arcs are exactly the catalog's sensitising states with their own senses, the
default is the entry-wise max, OpenSTA times max delay from the default and min delay from the
fastest when arc, and every reader of the arcs (compare, recheck, datasheet, gate table)
still works. liberty.when_problems, the file-level check, must catch a writer that puts the
fastest state in the default and a file that lost a when arc.
"""
import re
from pathlib import Path

import numpy as np
import pytest

from keddun import catalog, characterize as C, datasheet, liberty, table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CELLS = ["mux2_1", "aoi21_1", "xor2_1"]
DELAY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _run(d, *extra):
    return C.main(["--cells", *CELLS, "--corner", "typ", "--grid", "2", "--jobs", "2",
                   "--out", str(d / "lib"), "--build", str(d / "build"), *extra])


@pytest.fixture(scope="module")
def when_lib(tmp_path_factory):
    d = tmp_path_factory.mktemp("when")
    assert _run(d) == 0
    return d / "lib" / f"{C.LIB_NAME['typ']}.lib", d / "build"


def _by_pin(path):
    """{(cell, related pin): [(when, tables)]} of the combinational arcs."""
    out = {}
    for cell, arcs in liberty.timing_tables(liberty.read(path), with_when=True).items():
        for _o, rel, tt, tabs, wh in arcs:
            if tt == "combinational":
                out.setdefault((cell, rel), []).append((wh, tabs))
    return out


def _senses(path):
    """{(cell, related pin, when): timing_sense} read with liberty-parser."""
    out = {}
    for cell in liberty.read(path).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                key = (str(cell.args[0]), str(tg["related_pin"]).strip('"'),
                       str(tg["when"] or "").strip('"'))
                out[key] = str(tg["timing_sense"])
    return out


def test_cell_table_has_one_arc_per_state():
    t = C.cell_table()
    mux = [(a.related, a.when, a.sense) for a in t["mux2_1"].arcs]
    assert ("S", "A0&!A1", "negative_unate") in mux and ("S", "!A0&A1", "positive_unate") in mux
    assert [a.when for a in t["aoi21_1"].arcs if a.related == "A1"] == [""]
    assert len([a for a in t["aoi21_1"].arcs if a.related == "B1"]) == 3
    # maj3 from the catalog too; ce2/cgce2/setf keep their explicit arcs (side state fixed)
    assert len(t["maj3_x1"].arcs) == 6 and all(a.when for a in t["maj3_x1"].arcs)
    for n in ("ce2_x1", "cgce2_x1", "setf_x1"):
        assert all(not a.when for a in t[n].arcs) and len({a.related for a in t[n].arcs}) == len(t[n].arcs)


def test_every_state_has_its_when_arc_and_one_default(when_lib):
    path, _ = when_lib
    arcs, senses = _by_pin(path), _senses(path)
    for cell in CELLS:
        fam = catalog.family_of(cell)
        for pin in fam.inputs:
            states = catalog.sensitising(fam, pin)
            whens = sorted(wh for wh, _ in arcs[(cell, pin)])
            if len(states) == 1:
                assert whens == [""], (cell, pin)
                continue
            want = {liberty.when_expr(s, list(fam.inputs)): sense for s, sense in states}
            assert whens == sorted(["", *want]), (cell, pin, whens)
            for wh, sense in want.items():
                assert senses[(cell, pin, wh)] == sense
            common = set(want.values())
            assert senses[(cell, pin, "")] == (common.pop() if len(common) == 1 else "non_unate")
    assert senses[("mux2_1", "S", "")] == "non_unate" and senses[("mux2_1", "A0", "")] == "positive_unate"
    assert liberty.when_problems(path) == []


def test_default_is_the_max_over_the_when_arcs(when_lib):
    path, _ = when_lib
    faster = set()
    for (cell, pin), arcs in _by_pin(path).items():
        whens = [tb for wh, tb in arcs if wh]
        if not whens:
            continue
        default = next(tb for wh, tb in arcs if not wh)
        for key in DELAY:
            want = np.max([tb[key][2] for tb in whens], axis=0)
            assert np.array_equal(default[key][2], want), (cell, pin, key)
            if key.startswith("cell") and any(np.any(tb[key][2] < want) for tb in whens):
                faster.add((cell, pin))
    # the point of issue 21: mux2 S's states differ (1.3x), so a when arc is faster
    assert ("mux2_1", "S") in faster
    # max_capacitance covers every state's transitions (typ limits itself in a typ-only run)
    assert liberty.limit_problems(path, path) == []


def _reduce_with_min(tabs):
    return {k: np.min([tb[k] for tb in tabs], axis=0) for k in tabs[0]}


def test_when_check_catches_a_fast_default_and_a_lost_state(when_lib, tmp_path, monkeypatch):
    path, build = when_lib
    # damage 1: the writer puts the FAST state in the default (min instead of max), written
    # again from the same simulation results
    monkeypatch.setattr(liberty, "_slowest", _reduce_with_min)
    assert C.main(["--rewrite", "--cells", *CELLS, "--corner", "typ", "--out", str(tmp_path),
                   "--build", str(build)]) == 0
    msgs = liberty.when_problems(tmp_path / path.name)
    assert any(m.startswith("mux2_1 S->Y combinational cell_rise: default is not the largest")
               for m in msgs), msgs
    assert any(m.startswith("mux2_1 S->Y internal_power") for m in msgs), msgs
    assert not any("aoi21_1 A1" in m for m in msgs)     # a one-state pin has no default
    # damage 2: aoi21_1 B1 loses its when arc for A1=1 A2=0
    text = path.read_text()
    k = text.index('when : "A1&!A2";', text.index("cell (aoi21_1)"))
    i = text.rindex("      timing () {", 0, k)
    j = text.index("\n      }\n", k) + len("\n      }\n")
    bad = tmp_path / "lost.lib"
    bad.write_text(text[:i] + text[j:])
    msgs = liberty.when_problems(bad)
    assert "aoi21_1 B1->Y: no when arc for the sensitising state {'A1': 1, 'A2': 0}" in msgs, msgs


def _arrival(out, which):
    rep = out.split("Startpoint")[1 if which == "max" else 2]
    return float(re.search(r"([-\d.]+)\s+data arrival time", rep).group(1))


def test_opensta_times_max_from_default_and_min_from_when_arcs(when_lib):
    path, _ = when_lib
    out = liberty.sta_check([path], CASES / "when_sta.tcl")      # raises on any warning
    s = _by_pin(path)[("mux2_1", "S")]
    at = lambda tb: [tb[k][2][0][0] for k in ("cell_rise", "cell_fall")]   # 0.0186 ns, 1 fF
    default = next(tb for wh, tb in s if not wh)
    fastest = min(v for wh, tb in s if wh for v in at(tb))
    assert _arrival(out, "max") == pytest.approx(max(at(default)), abs=2e-6)
    assert _arrival(out, "min") == pytest.approx(fastest, abs=2e-6)
    assert _arrival(out, "min") < _arrival(out, "max")


def test_compare_reads_when_arcs(when_lib):
    text = when_lib[0].read_text()
    args = (C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES)
    assert liberty.compare(text, text, *args) == []
    # damage 1: one value of mux2_1's S when arc A0&!A1 10 % off: named by its when
    k = text.index('when : "A0&!A1";', text.index("cell (mux2_1)"))
    v = text.index('"', text.index("values", text.index("cell_rise", k)))
    e = text.index(",", v)
    bad = text[:v + 1] + f"{float(text[v + 1:e]) * 1.1:.6g}" + text[e:]
    msgs = liberty.compare(text, bad, *args)
    assert len(msgs) == 1 and "related_pin S when A0&!A1 cell_rise" in msgs[0], msgs
    # damage 2: a when arc of another state (structure, compared exactly)
    msgs = liberty.compare(text, text[:k] + text[k:].replace('"A0&!A1"', '"A0&A1"', 1), *args)
    assert msgs[0].startswith("structure differs")


def test_recheck_simulates_a_when_arc(when_lib, tmp_path):
    path, build = when_lib
    assert C.recheck(path, "typ", ROOT, build, jobs=2) == []
    # damage: the first timing group of mux2_1 is A0's when arc !A1&!S; its cell_rise at
    # the point recheck re-simulates (the middle of the 2x2 grid: [1][1]) halved
    text = path.read_text()
    k = text.index('when : "!A1&!S";', text.index("cell (mux2_1)"))
    v = text.index("values", text.index("cell_rise", k))
    a = text.index('"', text.index('"', text.index('"', v) + 1) + 1)     # row [1] opens
    b = text.index('"', a + 1)
    row = text[a + 1:b].split(", ")
    row[1] = f"{float(row[1]) / 2:.6g}"
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a + 1] + ", ".join(row) + text[b:])
    msgs = C.recheck(bad, "typ", ROOT, build, jobs=2, cells={"mux2_1"})
    assert len(msgs) == 1 and msgs[0].startswith("mux2_1 A0->cell_rise[1][1]"), msgs


def test_bench_arc_skips_defaults_and_reads_old_files():
    c = C.cell_table()["mux2_1"]
    new = [("Y", "S", "combinational", {}, ""), ("Y", "S", "combinational", {}, "!A0&A1")]
    ai, e = C._bench_arc(c, new)
    assert e[4] == "!A0&A1" and (c.arcs[ai].related, c.arcs[ai].when) == ("S", "!A0&A1")
    # a Liberty from before the when arcs: its one arc per pin was measured at the first state
    ai, e = C._bench_arc(c, [("Y", "A0", "combinational", {}, "")])
    assert e[1] == "A0" and c.arcs[ai].when == "!A1&!S"
    # ...its first positive_unate state where there is one (xnor2 A: B=1, not B=0)
    c = C.cell_table()["xnor2_1"]
    ai, _ = C._bench_arc(c, [("Y", "A", "combinational", {}, ""), ("Y", "B", "combinational", {}, "")])
    assert c.arcs[ai].when == "B" and c.arcs[ai].sense == "positive_unate"


def test_datasheet_and_gate_table_read_when_arcs(when_lib):
    path, _ = when_lib
    lines = datasheet.timing_lines("mux2_1", {"typ": liberty.read(path)})
    assert sum("| S -> Y | combinational when " in ln for ln in lines) == 2
    assert sum("| S -> Y | combinational (default: slowest state) |" in ln for ln in lines) == 1
    # the gate table's delay (slowest pin, mean of rise and fall) is the default's
    text = path.read_text()
    got = table.gate_figures(table.liberty_cells(text)["mux2_1"])["delay_ns"]
    pt = (table.GATE_SLEW_NS, table.GATE_LOAD_FF * 1e-3)
    want = max(np.mean([datasheet._interp(tb[k], *pt) for k in ("cell_rise", "cell_fall")])
               for (cell, _p), arcs in _by_pin(path).items() if cell == "mux2_1"
               for wh, tb in arcs if not wh)
    assert got == pytest.approx(want, rel=1e-12)
