"""dffr_x1/x2 (issue 14): the HRLD master-slave flip-flop with asynchronous reset.

Every check here has a damaged input it must catch:
- netlist structure (both rings by the section 3.1 rule, reset devices, clock phases) against
  copies with a swapped gate, a lost reset device (tests/cases/dffr_no_reset_mi4.sp) and
  swapped clock phases;
- the sizing bench (bench/sizing/run.py 'dffr': write at 1 GHz, reset in both CLK phases,
  reset stiffness) against the lost reset device;
- the kit LVS of the damaged CDL against the good layout;
- the switch-level verdicts against a cut ring wire;
- the Verilog model and the ngspice/Verilog walk against a wrong edge and a wrong phase;
- Yosys dfflibmap against a Liberty whose ff has no clear.
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from keddun import netlist
from keddun.catalog import expected, family_of
from keddun.equiv import compare, vectors
from keddun.logic import analyse, flop_pair_counts
from keddun.views import module

from conftest import made_dir

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
DAMAGED = CASES / "dffr_no_reset_mi4.sp"
PORTS = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]
RING = ["INV1", "CE1", "INV2", "CE2", "INV3", "CE3", "INV4", "CE4"]
RING_OUT = ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "Q"]
# (prefix, TG data net, TG/CG clock nets: (on while 1, on while 0), Q value under reset)
RINGS = {"M": ("DM", ("CKB", "CKI"), 0), "S": ("SD", ("CKI", "CKB"), 1)}
CONTROL = {"CKB", "CKI", "RST", "RBIM", "RBIS"}


def sub(path=CELLS / "dffr.sp", name="dffr_x1") -> netlist.Subckt:
    return netlist.parse_file(path).flatten(name)


def damaged_text(old: str, new: str, name="dffr_x1") -> str:
    text = (CELLS / "dffr.sp").read_text()
    assert text.count(old) >= 1, old
    return text.replace(old, new)


# ---------------------------------------------------------------- structure
def rule_inputs() -> dict[str, tuple[str, str]]:
    """Section 3.1, derived here independently of cellgen: element k's first input is the
    output of element k-1, its second that of element k-3."""
    return {RING[k]: (RING_OUT[(k - 1) % 8], RING_OUT[(k - 3) % 8]) for k in range(8)}


def ring_problems(s: netlist.Subckt, pre: str) -> list[str]:
    """Gates of the devices that drive each ring node (through series stacks, leaving out
    the TGs from the data net, the CG-CE clock devices and the reset devices) against the
    rule; split inverters: first input on the PMOS, second on the NMOS."""
    data, _, _ = RINGS[pre]
    bad = []
    for k, el in enumerate(RING):
        node = pre + RING_OUT[k]
        got = {"p": set(), "n": set()}
        frontier, seen = [node], set()
        while frontier:
            net = frontier.pop()
            for m in s.mos:
                if m.name in seen or net not in (m.d, m.s):
                    continue
                seen.add(m.name)
                other = m.s if m.d == net else m.d
                if other == data or m.g in ("RST", "RBIM", "RBIS"):
                    continue                               # TG / reset device
                if m.g in ("CKB", "CKI"):
                    frontier.append(other)                 # CE4's clock device: look through
                    continue
                got[m.kind].add(m.g)
                if other not in ("VDD", "VSS") and other[len(pre):] not in RING_OUT:
                    frontier.append(other)
        first, second = (pre + x for x in rule_inputs()[el])
        want = ({"p": {first}, "n": {second}} if el.startswith("INV")
                else {"p": {first, second}, "n": {first, second}})
        if got != want:
            bad.append(f"{pre}{el} -> {node}: gates {got} want {want}")
    return bad


def reset_problems(s: netlist.Subckt) -> list[str]:
    """Every TG (even) node of both rings has its own reset device to the value it holds when
    Q=0 (NMOS gate RST to 0, PMOS gate RBIx to 1); every odd node is the output of a split
    inverter whose two gates are even nodes of its ring (so it follows forced nodes)."""
    bad = []
    for pre, (_, _, qv) in RINGS.items():
        for k, n in enumerate(RING_OUT):
            node = pre + n
            resets = [m for m in s.mos if node in (m.d, m.s) and m.g in ("RST", "RBIM", "RBIS")]
            if k % 2 == 1:                                 # I2 I4 I6 Q
                want = ("n", "RST", "VSS") if qv == 0 else ("p", f"RBI{pre}", "VDD")
                got = {(m.kind, m.g, m.s if m.d == node else m.d) for m in resets}
                if got != {want}:
                    bad.append(f"{node}: reset devices {sorted(got)} want {want}")
            else:
                drv = [m for m in s.mos if m.d == node and m.s in ("VDD", "VSS")]
                gates = {m.g for m in drv}
                evens = {pre + x for x in RING_OUT[1::2]}
                if not gates or not gates <= evens:
                    bad.append(f"{node}: driven by gates {sorted(gates)}, not only even nodes")
    return bad


@pytest.mark.parametrize("name", ["dffr_x1", "dffr_x2"])
def test_ports_devices_rings_reset(name):
    s = sub(name=name)
    assert s.ports == PORTS
    assert not s.insts
    for m in s.mos:
        assert m.model in ("sg13_lv_nmos", "sg13_lv_pmos") and abs(m.l - 0.13e-6) < 1e-12
        assert m.w <= 1.0e-6 + 1e-12 and (m.ng, m.m) == (1, 1)
        assert m.b == ("VDD" if m.kind == "p" else "VSS")
    assert ring_problems(s, "M") == [] and ring_problems(s, "S") == []
    assert reset_problems(s) == []


@pytest.mark.parametrize("name", ["dffr_x1", "dffr_x2"])
def test_clock_phases_and_stages(name):
    """Master TGs conduct while CLK=0 (NMOS gate CKB), slave TGs while CLK=1 (NMOS gate CKI);
    one clock pair CLK -> CKB -> CKI for both latches; D sees one small stage; Q is driven by
    an inverter from SQ, not by a ring node."""
    s = sub(name=name)
    for pre, (data, (on, onb), _) in RINGS.items():
        tgs = [m for m in s.mos if data in (m.d, m.s)
               and (m.d if m.s == data else m.s).startswith(pre)]
        assert {(m.d if m.s == data else m.s) for m in tgs} == {pre + n for n in ("I2", "I4", "I6", "Q")}
        assert {(m.kind, m.g) for m in tgs} == {("n", on), ("p", onb)}
    assert {m.d for m in s.mos if m.g == "CLK"} == {"CKB"}
    assert {m.d for m in s.mos if m.g == "CKB" and m.s in ("VDD", "VSS")} == {"CKI"}
    d_gates = [m for m in s.mos if m.g == "D"]
    assert len(d_gates) == 2 and sum(m.w for m in d_gates) <= 1.0e-6 + 1e-12   # one NAND input
    q_dev = [m for m in s.mos if "Q" in (m.d, m.s)]
    assert {m.g for m in q_dev} == {"SQ"} and all(m.s in ("VDD", "VSS") for m in q_dev)


def test_structure_checks_catch_damage(tmp_path):
    # the damaged case: MI4 lost its reset device
    assert reset_problems(sub(DAMAGED)) == ["MI4: reset devices [] want ('n', 'RST', 'VSS')"]
    # a swapped split-inverter input in the slave (INV3's NMOS on I4 instead of I2)
    p = tmp_path / "swap.sp"
    p.write_text(damaged_text("MNSINV3 SI5 SI2 VSS", "MNSINV3 SI5 SI4 VSS"))
    probs = ring_problems(sub(p), "S")
    assert len(probs) == 1 and probs[0].startswith("SINV3 -> SI5"), probs


# ---------------------------------------------------------------- sizing bench (ngspice)
def _bench():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


def test_sizing_bench_dffr():
    """Write at 1 GHz with every pin from inv_1, hold against D in both phases, reset in both
    CLK phases (every storage node at its reset value, stiff under 50 uA, Q = 0)."""
    rows = _bench().check_dffr()
    failed = [(label, value) for label, value, ok in rows if ok is False]
    assert not failed, failed


def test_reset_simulation_catches_lost_reset_device():
    """The copy without MNRMI4: with CLK=1 the master holds, MI4 is held only by CE2 and gives
    way to the test current (the intact cell: within 0.15 V). With CLK=0 the master's TG
    drives MI4, so that phase cannot see the damage; one phase failing is enough."""
    bench = _bench()
    good = bench.reset_verdict(bench.ff_reset_deck("dffr_x1", 1, tag="_good"), 1)
    bad = bench.reset_verdict(bench.ff_reset_deck("dffr_x1", 1, DAMAGED, "_dmg"), 1)
    assert all(ok is not False for _, _, ok in good), good
    soft = [(label, v) for label, v, ok in bad if ok is False]
    assert len(soft) == 1 and "mi4" in soft[0][0].split("0.15)")[1], bad


# ---------------------------------------------------------------- LVS of the damage
@pytest.fixture(scope="module")
def dffr_layout():
    """The dffr_x1 layout `make` built in this clone from cells/dffr.sp (build/cells/dffr_x1: GDS
    and the CDL its kit LVS matched); laying it out again costs minutes on one core, so a missing
    or stale one fails naming `make` (conftest.made_dir)."""
    d = made_dir("dffr_x1")
    return d / "dffr_x1.gds", (d / "dffr_x1.lvs.sp").read_text()


def test_lost_reset_device_fails_lvs(dffr_layout, tmp_path):
    from keddun.layout import _spice_for_lvs
    from keddun.lvs import run_lvs
    gds, spice = dffr_layout
    good = tmp_path / "good.sp"
    good.write_text(spice)
    assert run_lvs(gds, good, "dffr_x1", tmp_path / "good").verdict == "match"
    bad = tmp_path / "bad.sp"
    bad.write_text(_spice_for_lvs(sub(DAMAGED)))
    assert run_lvs(gds, bad, "dffr_x1", tmp_path / "bad").verdict == "mismatch"


# ---------------------------------------------------------------- switch level
@pytest.mark.parametrize("clock", [1, 0])
def test_logic_both_phases(clock):
    res = analyse(netlist.parse_file(CELLS / "dffr.sp"), "dffr_x1", clock=clock)
    assert res["storage"] == [f"MI{n}" for n in range(1, 8)] + ["MQ"] + \
        [f"SI{n}" for n in range(1, 8)] + ["SQ"]
    assert all(res["summary"].values()), res["summary"]
    cnt = flop_pair_counts(res)
    # 16 storage nodes: 28 pairs inside each ring, 64 across, both stored values
    assert cnt == {"master": (56, 56), "slave": (56, 56), "across": (128, 128)}, cnt


def test_logic_catches_cut_ring(tmp_path):
    """SCE2's second input (B) cut from SI1 onto a floating net: the slave ring, holding while
    CLK=0, no longer recovers every DNU; while CLK=1 (slave transparent) the damage hides."""
    p = tmp_path / "cut.sp"
    text = damaged_text("MPSCE2B SI4 SI1 ", "MPSCE2B SI4 SI1_CUT ")
    p.write_text(text.replace("MNSCE2B SI4 SI1 ", "MNSCE2B SI4 SI1_CUT "))
    res = analyse(netlist.parse_file(p), "dffr_x1", clock=0)
    assert not res["summary"]["DNU recoverable"]


def test_logic_cli_all_includes_flop(capsys):
    from keddun.cli import main
    rc = main(["logic", "--all"])
    out = capsys.readouterr().out
    assert rc == 0, out[-2000:]
    for clock in (1, 0):
        assert f"| dffr_x1 CLK={clock} | Yes (exp Yes) | Yes (exp Yes) | Yes (exp Yes) | Yes (exp Yes)" in out


# ---------------------------------------------------------------- views / equivalence
def test_intent_of_the_flop_by_hand():
    f = family_of("dffr_x1")
    assert (f.kind, f.next_state, f.clocked_on, f.clear) == ("ff", "D", "CLK", "!RESET_B")
    v = lambda d, c, r: {"D": d, "CLK": c, "RESET_B": r}  # noqa: E731
    assert expected(f, v(1, 1, 1), 0, v(1, 0, 1)) == 1        # rising edge loads D
    assert expected(f, v(1, 0, 1), 0, v(1, 1, 1)) == 0        # falling edge: hold
    assert expected(f, v(0, 1, 1), 1, v(1, 1, 1)) == 1        # D moves while CLK=1: hold
    assert expected(f, v(1, 1, 0), 1, v(1, 1, 1)) == 0        # clear, whatever the clock
    assert expected(f, v(1, 1, 0), 0, v(1, 0, 0)) == 0        # edge during clear: clear wins


def test_verilog_model_has_the_flop_checks():
    text = module("dffr_x1", CELLS)
    assert "always @(posedge CLK or negedge RESET_B)" in text
    for frag in ("(negedge RESET_B => (Q +: 1'b0))", "(posedge CLK => (Q +: D))",
                 "$setuphold(posedge CLK, posedge D", "$setuphold(posedge CLK, negedge D",
                 "$recrem(posedge RESET_B, posedge CLK", "$width(posedge CLK",
                 "$width(negedge CLK", "$width(negedge RESET_B"):
        assert frag in text, frag


def test_walk_exercises_the_flop():
    """The equivalence walk (tests/test_equiv.py) must load both values by a clock edge
    outside reset, clear a 1, and move D while the clock holds - or it could not fail."""
    vs = vectors("dffr_x1", CELLS, 24)
    f = family_of("dffr_x1")
    loads, clears, q = set(), 0, None
    for a, b in zip(vs, vs[1:]):
        nq = expected(f, b, q, a)
        if a["CLK"] == 0 and b["CLK"] == 1 and b["RESET_B"]:
            loads.add(b["D"])
        clears += q == 1 and nq == 0 and not b["RESET_B"]
        q = nq
    assert loads == {0, 1} and clears >= 1, (loads, clears)


def test_equivalence_catches_wrong_edge_and_phase(tmp_path):
    # model on the wrong edge
    bad = module("dffr_x1", CELLS).replace("posedge CLK or", "negedge CLK or")
    ok, mism = compare("dffr_x1", CELLS / "dffr.sp", cells_dir=CELLS, build=tmp_path, models=bad, n=24)
    assert not ok and mism
    # circuit with the slave clocked like the master (both transparent while CLK=0)
    text = (CELLS / "dffr.sp").read_text().split(".subckt dffr_x2")[0]
    swapped = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][:3] in ("MNS", "MPS") and t[2] in ("CKB", "CKI"):
            t[2] = {"CKB": "CKI", "CKI": "CKB"}[t[2]]
        swapped.append(" ".join(t) if t and t[0].startswith("M") else ln)
    p = tmp_path / "dffr_phase.sp"
    p.write_text("\n".join(swapped) + "\n")
    ok, mism = compare("dffr_x1", p, cells_dir=CELLS, build=tmp_path, n=24)
    assert not ok


# ---------------------------------------------------------------- Yosys
def _dfflibmap(lib: Path, tmp_path: Path):
    """(yosys exit code, the mapped module or None)."""
    out = tmp_path / "net.json"
    p = subprocess.run(["yosys", "-q", "-p",
                        f"read_verilog {CASES / 'dffr_yosys.v'}; synth -top dffr_yosys; "
                        f"dfflibmap -liberty {lib}; opt_clean; write_json {out}"],
                       capture_output=True, text=True)
    if p.returncode:
        return p.returncode, None
    return 0, json.loads(out.read_text())["modules"]["dffr_yosys"]


def test_dfflibmap_maps_reset_and_plain_flops(tmp_path):
    """$_DFF_PN0_ and $_DFF_P_ both land on dffr_x1 (no dff_x1 needed): the plain flops get
    RESET_B tied to constant 1, the reset ones get rst_n."""
    rc, m = _dfflibmap(CASES / "dffr_ff_only.lib", tmp_path)
    assert rc == 0
    cells = list(m["cells"].values())
    assert len(cells) == 4 and {c["type"] for c in cells} == {"dffr_x1"}
    rst_n = m["ports"]["rst_n"]["bits"]
    ties = sorted("1" if c["connections"]["RESET_B"] == ["1"] else
                  "rst_n" if c["connections"]["RESET_B"] == rst_n else "?" for c in cells)
    assert ties == ["1", "1", "rst_n", "rst_n"], ties


def test_dfflibmap_check_catches_a_flop_without_clear(tmp_path):
    lib = tmp_path / "noclear.lib"
    lib.write_text((CASES / "dffr_ff_only.lib").read_text().replace('clear : "!RESET_B" ;', ""))
    rc, m = _dfflibmap(lib, tmp_path)
    # yosys 0.69 stops ("dffs with async set or reset are not supported"); a version that
    # went on would leave $_DFF_PN0_ unmapped
    assert rc != 0 or {c["type"] for c in m["cells"].values()} != {"dffr_x1"}
