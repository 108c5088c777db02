"""Logic gates for synthesis (issue 15): netlists, intent, Liberty function, Yosys mapping.

Every check here has a damaged input it must reject:
- switch level: tests/cases/gates_nand2_pdn_parallel.sp (nand2_1 with its NMOS stack turned
  into a parallel pair, the pull-down of a nor2) must show a fight against the catalog;
- Liberty function: tests/cases/gates_nand2_as_nor2.lib (nand2_1 described as nor2, the
  planted damage of issue 15) must fail ngspice on the real nand2_1 netlist;
- Yosys: a netlist holding a cell that is not ours must be flagged.
"""
from __future__ import annotations

import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from keddun import netlist
from keddun.catalog import GATES, expected, family_of, netlist_cells, ports, unateness
from keddun.equiv import spice_outputs
from test_cells import device_problems, drive_at

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GATES_SP = ROOT / "cells" / "gates.sp"
LIB_TYP = ROOT / "lib" / "keddun_tall_typ_1p20V_25C.lib"

# name -> pins (inputs..., Y, VDD, VSS), kit pin names (sg13g2_stdcell Liberty)
EXPECTED = {
    **{f"nand2_{d}": "A B" for d in (1, 2)}, "nand3_1": "A B C",
    **{f"nor2_{d}": "A B" for d in (1, 2)}, "nor3_1": "A B C",
    **{f"and2_{d}": "A B" for d in (1, 2)}, **{f"or2_{d}": "A B" for d in (1, 2)},
    "aoi21_1": "A1 A2 B1", "oai21_1": "A1 A2 B1", "aoi22_1": "A1 A2 B1 B2",
    "xor2_1": "A B", "xnor2_1": "A B", "mux2_1": "A0 A1 S",
    "inv_4": "A", "buf_4": "A", "clkbuf_4": "A",
}
CELLS = sorted(EXPECTED)


def test_gates_file_holds_exactly_the_gates():
    assert sorted(netlist.parse_file(GATES_SP).subckts) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_gate_ports_and_devices(cell):
    sub = netlist.parse_file(GATES_SP).flatten(cell)
    assert sub.ports == EXPECTED[cell].split() + ["Y", "VDD", "VSS"]
    assert sub.mos and not sub.insts
    assert device_problems(sub) == []
    fam = family_of(cell)
    assert fam.kind == "comb" and list(fam.inputs) == EXPECTED[cell].split() and fam.output == "Y"


@pytest.mark.parametrize("pair", [("nand2_1", "nand2_2"), ("nor2_1", "nor2_2"), ("and2_1", "and2_2"),
                                  ("or2_1", "or2_2"), ("inv_1", "inv_4"), ("buf_2", "buf_4")])
def test_stronger_drive_is_stronger_at_y(pair):
    subs = {**{n: netlist.parse_file(p).flatten(n) for n, p in netlist_cells(ROOT / "cells").items()
               if n in pair}}
    w1, w2 = (drive_at(subs[n], "Y") for n in pair)
    assert w2["n"] > w1["n"] and w2["p"] > w1["p"], (w1, w2)


# ---------------------------------------------------------------- switch level
def switch_value(sub: netlist.Subckt, vec: dict) -> tuple[dict, list[str]]:
    """Static CMOS at switch level: each net is 1 when ON devices join it to VDD only, 0 to VSS
    only. Devices whose gate is still unknown are tried all-on and all-off (the result must
    agree); rounds repeat until no net changes (one round per logic stage). Returns the net
    values and the fights (a net joined to both rails, which static CMOS never has)."""
    val = {"VDD": 1, "VSS": 0, **vec}
    fixed = set(val)
    free = {n for m in sub.mos for n in (m.d, m.s)} - fixed
    fights = []
    for _ in range(len(free) + 2):
        new = dict(val)
        for n in free:
            seen = set()
            for xs_on in (False, True):
                reach, stack = {n}, [n]
                while stack:
                    a = stack.pop()
                    for m in sub.mos:
                        if a not in (m.d, m.s):
                            continue
                        g = val.get(m.g)
                        on = xs_on if g is None else (g == 1) == (m.kind == "n")
                        b = m.s if m.d == a else m.d
                        if on and b not in reach:
                            reach.add(b)
                            if b not in fixed:
                                stack.append(b)
                rails = reach & {"VDD", "VSS"}
                if rails == {"VDD", "VSS"} and not xs_on:
                    fights.append(f"{n} joined to VDD and VSS at {vec}")
                seen.add(1 if rails == {"VDD"} else 0 if rails == {"VSS"} else None)
            new[n] = seen.pop() if len(seen) == 1 else None
        if new == val:
            break
        val = new
    return val, sorted(set(fights))


def intent_problems(sub: netlist.Subckt, cell: str) -> list[str]:
    fam = family_of(cell)
    bad = []
    for bits in itertools.product((0, 1), repeat=len(fam.inputs)):
        vec = dict(zip(fam.inputs, bits))
        val, fights = switch_value(sub, vec)
        bad += fights
        want = expected(fam, vec, None)
        if val.get(fam.output) != want:
            bad.append(f"{cell} {vec}: switch level {val.get(fam.output)}, catalog {want}")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_switch_level_matches_catalog(cell):
    assert intent_problems(netlist.parse_file(GATES_SP).flatten(cell), cell) == []


def test_switch_level_catches_damaged_nand2():
    sub = netlist.parse_file(CASES / "gates_nand2_pdn_parallel.sp").flatten("nand2_1")
    probs = intent_problems(sub, "nand2_1")
    assert any("joined to VDD and VSS" in p for p in probs), probs
    assert any("switch level 0, catalog 1" in p for p in probs) or \
        any("switch level None" in p for p in probs), probs


# ---------------------------------------------------------------- Liberty function vs ngspice
def _tokens(expr: str):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'()&|*+^]", expr)


def liberty_eval(expr: str, vec: dict) -> int:
    """A Liberty boolean function (! ' & * | + ^, juxtaposition = AND) on 0/1 pin values.
    Precedence as the Liberty reference: NOT, then XOR, then AND, then OR."""
    toks = _tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = p_or()
            assert take() == ")", expr
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = int(vec[t])
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_xor():
        v = atom()
        while peek() == "^":
            take()
            v ^= atom()
        return v

    def p_and():
        v = p_xor()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", ")", "^")):
            if peek() in ("&", "*"):
                take()
            v &= p_xor()
        return v

    def p_or():
        v = p_and()
        while peek() in ("|", "+"):
            take()
            v |= p_and()
        return v
    v = p_or()
    assert pos[0] == len(toks), f"trailing tokens in '{expr}'"
    return v


def liberty_functions(text: str) -> dict[str, tuple[str, str]]:
    """cell -> (output pin, function) for every cell of a Liberty text with a function."""
    out = {}
    for m in re.finditer(r"^\s*cell \((\S+)\) \{$(.*?)(?=^\s*cell \(|\Z)", text, re.M | re.S):
        for pm in re.finditer(r'pin \((\w+)\) \{\s*direction : "?output"?;(.*?)\}', m.group(2), re.S):
            f = re.search(r'function : "([^"]+)"', pm.group(2))
            if f:
                out[m.group(1)] = (pm.group(1), f.group(1))
    return out


def walk(inputs) -> list[dict]:
    """Every input state, one input moving at a time (Gray order), then back the other way."""
    states = []
    for k in range(1 << len(inputs)):
        g = k ^ (k >> 1)
        states.append({p: (g >> i) & 1 for i, p in enumerate(inputs)})
    return states + states[-2::-1]


def function_mismatches(cell, function, sp_netlist, build, corner="typ") -> list:
    """ngspice on the cell against a Liberty function over every input state."""
    fam = family_of(cell)
    vecs = walk(list(fam.inputs))
    got = spice_outputs(cell, vecs, sp_netlist, corner_name=corner, cells_dir=ROOT / "cells",
                        build=build)
    want = [str(liberty_eval(function, v)) for v in vecs]
    return [(v, s, w) for v, s, w in zip(vecs, got, want) if s != w]


def test_liberty_eval_by_hand():
    assert [liberty_eval("!(A&B)", {"A": a, "B": b}) for a, b in ((0, 0), (1, 1))] == [1, 0]
    assert liberty_eval("(A0&!S)|(A1&S)", {"A0": 0, "A1": 1, "S": 1}) == 1
    assert liberty_eval("!A^B", {"A": 1, "B": 1}) == 1          # (!A)^B
    assert liberty_eval("A B + C'", {"A": 1, "B": 0, "C": 1}) == 0
    assert liberty_eval("(A1*A2)+B1", {"A1": 1, "A2": 1, "B1": 0}) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_function_matches_ngspice(cell, tmp_path):
    """The function the Liberty writer puts on Y (characterize.cell_table, from the catalog)
    against the transistor netlist at typ, every input state."""
    from keddun.characterize import cell_table
    c = cell_table()[cell]
    assert c.function == family_of(cell).function
    assert function_mismatches(cell, c.function, GATES_SP, tmp_path) == []


def test_liberty_file_functions(tmp_path):
    """A Liberty file's functions: the healthy case file passes, the planted damage of issue 15
    (nand2_1 described as nor2) fails on the real nand2_1 netlist."""
    good = liberty_functions((CASES / "gates_nand2.lib").read_text())
    bad = liberty_functions((CASES / "gates_nand2_as_nor2.lib").read_text())
    assert good == {"nand2_1": ("Y", "!(A&B)")} and bad == {"nand2_1": ("Y", "!(A|B)")}
    assert function_mismatches("nand2_1", good["nand2_1"][1], GATES_SP, tmp_path) == []
    mism = function_mismatches("nand2_1", bad["nand2_1"][1], GATES_SP, tmp_path)
    # NOR and NAND differ exactly where A != B
    assert mism and all(v["A"] != v["B"] for v, _, _ in mism), mism


def test_damaged_verilog_model_is_caught(tmp_path):
    """The same swap in the Verilog model: the equivalence walk of tests/test_equiv.py fails."""
    from keddun.equiv import compare
    from keddun.views import module
    good = module("nand2_1", ROOT / "cells")
    bad = good.replace("assign Y = ~(A&B);", "assign Y = ~(A|B);")
    assert bad != good
    ok, mism = compare("nand2_1", GATES_SP, cells_dir=ROOT / "cells", build=tmp_path, models=bad, n=16)
    assert not ok and mism
    ok, _ = compare("nand2_1", GATES_SP, cells_dir=ROOT / "cells", build=tmp_path, models=good, n=16)
    assert ok


def test_committed_liberty_functions(tmp_path):
    """Every combinational cell of the committed typ Liberty that is a gate: its function
    against ngspice (the integrator regenerates lib/ after the merge; until then it holds none
    of the gates and this checks inv/buf/maj3 only)."""
    funcs = liberty_functions(LIB_TYP.read_text())
    assert "inv_1" in funcs
    bad = {}
    for cell, (pin, fn) in funcs.items():
        if cell in netlist_cells(ROOT / "cells") and family_of(cell).kind == "comb":
            src = netlist_cells(ROOT / "cells")[cell]
            m = function_mismatches(cell, fn, src, tmp_path)
            if m:
                bad[cell] = m[:2]
    assert not bad


# ---------------------------------------------------------------- unateness (Liberty timing_sense)
def test_unateness_by_hand():
    assert unateness(GATES["nand2"], "A") == "negative_unate"
    assert unateness(GATES["and2"], "B") == "positive_unate"
    assert unateness(GATES["xor2"], "A") == "non_unate"
    assert unateness(GATES["mux2"], "A0") == "positive_unate"
    assert unateness(GATES["mux2"], "S") == "non_unate"


# ---------------------------------------------------------------- sizing bench (bench/sizing/run.py gates)
def _bench():
    import sys
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


def test_sizing_bench_gates():
    """FO4-per-drive rise/fall balance of every gate and clkbuf_4's duty-cycle skew (~1 min)."""
    failed = [(label, value) for label, value, ok in _bench().check_gates() if ok is False]
    assert not failed, failed


def test_sizing_bench_catches_weak_pullup():
    """nand2_1 with its PMOS at a third of their width: tplh/tphl leaves the balance window."""
    bench = _bench()
    text = GATES_SP.read_text()
    weak = re.sub(r"sg13_lv_pmos w=[0-9.]+u", "sg13_lv_pmos w=0.3u", text)
    assert weak != text                 # the damage took (it once matched no width: vacuous)
    tr, tf = bench.gate_pin("nand2_1", "A", weak)
    lo, hi = bench.GATE_BALANCE
    assert not lo <= tr / tf <= hi, tr / tf
    tr, tf = bench.gate_pin("nand2_1", "A")
    assert lo <= tr / tf <= hi
