"""Checks on the cell netlists cells/*.sp (schematic truth and LVS CDL).

Each structural check runs on the real cells and on a damaged copy it must reject:
tests/cases/hrld_cut_i1_ce2.sp (CE2 loses its I1 input) and tests/cases/tmr_maj3_vdd.sp
(one voter input tied to VDD). The HRLD connection table is derived here from the
paper's section 3.1 rule, independently of bench/sizing/cellgen.py.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from keddun import netlist

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

LATCH = ["D", "GATE", "Q", "VDD", "VSS"]
# file -> {subckt: ports}
EXPECTED = {
    "inv.sp": {"inv_1": ["A", "Y", "VDD", "VSS"], "inv_2": ["A", "Y", "VDD", "VSS"]},
    "buf.sp": {"buf_2": ["A", "Y", "VDD", "VSS"]},
    "tie.sp": {"tiehi": ["L_HI", "VDD", "VSS"], "tielo": ["L_LO", "VDD", "VSS"]},
    "ce2.sp": {f"ce2_x{d}": ["A", "B", "Y", "VDD", "VSS"] for d in (1, 2)},
    "cgce2.sp": {f"cgce2_x{d}": ["A", "B", "CLK", "NCK", "Y", "VDD", "VSS"] for d in (1, 2)},
    "maj3.sp": {f"maj3_x{d}": ["A", "B", "C", "Y", "VDD", "VSS"] for d in (1, 2)},
    "setf.sp": {f"setf_x{d}": ["A", "CLK", "NCK", "Y", "VDD", "VSS"] for d in (1, 2)},
    **{f"{n}.sp": {f"{n}_x{d}": LATCH for d in (1, 2)}
       for n in ("hrld", "hrldf", "rfc", "dice", "tmr")},
}
# the net each cell drives out (X2 must be at least as strong there)
OUTPUT = {"inv": "Y", "buf": "Y", "ce2": "Y", "cgce2": "Y", "maj3": "Y", "setf": "Y",
          "hrld": "Q", "hrldf": "Q", "rfc": "Q", "dice": "Q", "tmr": "Q"}


def all_cells():
    for f, subs in EXPECTED.items():
        for name, ports in subs.items():
            yield f, name, ports


# ---------------------------------------------------------------- generic checks
def device_problems(sub: netlist.Subckt) -> list[str]:
    """Kit models only, L=0.13u, widths on the 5 nm grid and >= 0.15 um, bulks on rails."""
    bad = []
    for m in sub.mos:
        if m.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            bad.append(f"{m.name}: model {m.model}")
        if abs(m.l - 0.13e-6) > 1e-12:
            bad.append(f"{m.name}: l={m.l}")
        w_nm = m.w * 1e9
        if w_nm < 150 - 1e-6 or abs(w_nm / 5 - round(w_nm / 5)) > 1e-6:
            bad.append(f"{m.name}: w={w_nm:.1f} nm off grid or < 150 nm")
        if m.w > 1.0e-6 + 1e-12:
            bad.append(f"{m.name}: single finger wider than 1.0 um")
        if (m.ng, m.m) != (1, 1):
            bad.append(f"{m.name}: ng={m.ng} m={m.m} (we write parallel lines instead)")
        if m.b != ("VDD" if m.kind == "p" else "VSS"):
            bad.append(f"{m.name}: bulk {m.b}")
    return bad


@pytest.mark.parametrize("fname,name,ports", list(all_cells()))
def test_cell_parses_with_ports_and_kit_devices(fname, name, ports):
    lib = netlist.parse_file(CELLS / fname)
    sub = lib.flatten(name)
    assert sub.ports == ports
    assert sub.mos, "no devices"
    assert not sub.insts
    assert device_problems(sub) == []
    nets = {n for m in sub.mos for n in (m.d, m.g, m.s)}
    assert set(ports) <= nets, f"unused ports {set(ports) - nets}"


def test_each_file_has_only_expected_subckts():
    for f, subs in EXPECTED.items():
        assert set(netlist.parse_file(CELLS / f).subckts) == set(subs), f


def test_device_check_catches_bad_device():
    bad = netlist.parse_text(".subckt t A Y VDD VSS\n"
                             "M0 Y A VSS VSS sg13_lv_nmos w=0.153u l=0.15u ng=2 m=1\n"
                             "M1 Y A VDD VSS sg13_hv_pmos w=0.4u l=0.13u\n.ends\n").get("t")
    probs = " ".join(device_problems(bad))
    for frag in ("l=", "off grid", "ng=2", "model sg13_hv_pmos", "bulk VSS"):
        assert frag in probs


def drive_at(sub: netlist.Subckt, net: str) -> dict[str, float]:
    """Total width of the devices whose drain or source is the output net, per type."""
    out = {"n": 0.0, "p": 0.0}
    for m in sub.mos:
        if net in (m.d, m.s):
            out[m.kind] += m.total_w
    return out


@pytest.mark.parametrize("topo", sorted(set(OUTPUT) - {"buf"}))    # buf has one drive (buf_2)
def test_x2_at_least_x1_at_output(topo):
    lib = netlist.parse_file(CELLS / f"{topo}.sp")
    names = ("inv_1", "inv_2") if topo == "inv" else (f"{topo}_x1", f"{topo}_x2")
    w1, w2 = (drive_at(lib.flatten(n), OUTPUT[topo]) for n in names)
    assert w2["n"] >= w1["n"] and w2["p"] >= w1["p"], (w1, w2)
    assert w2["n"] + w2["p"] > w1["n"] + w1["p"], "X2 is not stronger at the output"


def test_x2_check_catches_weaker_output():
    lib = netlist.parse_file(CELLS / "inv.sp")
    strong, weak = drive_at(lib.flatten("inv_2"), "Y"), drive_at(lib.flatten("inv_1"), "Y")
    assert not (weak["n"] >= strong["n"] and weak["p"] >= strong["p"])


# ---------------------------------------------------------------- HRLD connection rule
RING = ["INV1", "CE1", "INV2", "CE2", "INV3", "CE3", "INV4", "CE4"]
# the paper's node Q is net QI in our cells (the pin Q is the output stage behind it)
RING_OUT = ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "QI"]


def expected_hrld_inputs() -> dict[str, set[str]]:
    """Section 3.1: the output of element k feeds the next element and the element three
    places on; so element j's inputs are the outputs of elements j-1 and j-3."""
    exp: dict[str, set[str]] = {e: set() for e in RING}
    for k, out in enumerate(RING_OUT):
        exp[RING[(k + 1) % 8]].add(out)
        exp[RING[(k + 3) % 8]].add(out)
    return exp


def test_rule_reproduces_paper_example():
    exp = expected_hrld_inputs()
    assert "I1" in exp["CE1"] and "I1" in exp["CE2"]      # the paper's own example
    assert exp["CE4"] == {"I7", "I5"} and exp["INV1"] == {"QI", "I6"}


def hrld_connectivity(sub: netlist.Subckt) -> dict[str, dict]:
    """For each ring node, the gate nets of the devices that drive it, split P/N, leaving
    out the TGs (gates CLK/NCK, source DI or DF: the input stage) and the CE4 clock devices."""
    got = {}
    for node in RING_OUT:
        g = {"p": set(), "n": set()}
        stack = {node}
        # walk series stacks from the node to the rails through internal (non-ring) nets
        frontier = [node]
        seen = set()
        while frontier:
            net = frontier.pop()
            for m in sub.mos:
                if m.name in seen or net not in (m.d, m.s):
                    continue
                other = m.s if m.d == net else m.d
                if m.g in ("CLK", "NCK") or other in ("DI", "DF"):
                    if other not in ("DI", "DF"):     # CE4's clock device: look through it
                        seen.add(m.name)
                        frontier.append(other)
                    continue
                seen.add(m.name)
                g[m.kind].add(m.g)
                if other not in ("VDD", "VSS") and other not in RING_OUT:
                    frontier.append(other)
                    stack.add(other)
        got[node] = g
    return got


def hrld_problems(sub: netlist.Subckt) -> list[str]:
    exp = expected_hrld_inputs()
    got = hrld_connectivity(sub)
    bad = []
    for k, el in enumerate(RING):
        node = RING_OUT[k]
        first, second = RING_OUT[(k - 1) % 8], RING_OUT[(k - 3) % 8]
        g = got[node]
        if el.startswith("INV"):
            # first input (from the preceding CE) = PMOS gate, second = NMOS gate
            want = {"p": {first}, "n": {second}}
        else:
            want = {"p": exp[el], "n": exp[el]}
        if g != want:
            bad.append(f"{el} -> {node}: gates {g} want {want}")
    return bad


@pytest.mark.parametrize("name", ["hrld_x1", "hrld_x2", "hrldf_x1", "hrldf_x2"])
def test_hrld_matches_connection_rule(name):
    lib = netlist.parse_file(CELLS / ("hrldf.sp" if "hrldf" in name else "hrld.sp"))
    assert hrld_problems(lib.flatten(name)) == []


def test_hrld_tgs_and_clocking():
    sub = netlist.parse_file(CELLS / "hrld.sp").flatten("hrld_x1")
    tgs = [m for m in sub.mos if "DI" in (m.d, m.s) and not {m.d, m.s} & {"VDD", "VSS"}]
    assert {m.d if m.s == "DI" else m.s for m in tgs} == {"I2", "I4", "I6", "QI"}
    for m in tgs:
        assert m.g == ("CLK" if m.kind == "n" else "NCK")
    # DI is the input stage's output: D -> IN1 -> DN -> IN2 -> DM -> IN3 -> DI (= NOT D)
    assert {m.g for m in sub.mos if "DI" in (m.d, m.s) and m not in tgs} == {"DM"}
    assert {m.d for m in sub.mos if m.g == "D"} == {"DN"}
    # CE4 is the clock-gated one: CLK on a PMOS, NCK on an NMOS, both at QI
    at_q = [m for m in sub.mos if "QI" in (m.d, m.s) and "DI" not in (m.d, m.s)]
    assert {(m.kind, m.g) for m in at_q if m.g in ("CLK", "NCK")} == {("p", "CLK"), ("n", "NCK")}
    # GATE -> NCK -> CLK
    assert {(m.g, m.d) for m in sub.mos if m.g == "GATE"} == {("GATE", "NCK")}
    assert {(m.g, m.d) for m in sub.mos if m.g == "NCK" and m.d == "CLK"}


# ---------------------------------------------------------------- latch stages (issue 17)
def stage_problems(sub: netlist.Subckt) -> list[str]:
    """D must be one small gate load (gates only, <= 1.9 um of gate width: ~3 fF) and Q an
    inverter output whose input is not Q itself and that no storage loop runs through."""
    bad = []
    on_d = [m for m in sub.mos if "D" in (m.d, m.s)]
    if on_d:
        bad.append(f"D is a drain/source of {' '.join(m.name for m in on_d)}")
    gw = sum(m.total_w for m in sub.mos if m.g == "D") * 1e6
    if gw > 1.9 + 1e-9:
        bad.append(f"D gate width {gw:.2f} um > 1.9")
    at_q = [m for m in sub.mos if "Q" in (m.d, m.s)]
    gates = {m.g for m in at_q}
    rails = {m.s if m.d == "Q" else m.d for m in at_q}
    if len(gates) != 1 or rails != {"VDD", "VSS"} or {m.kind for m in at_q} != {"n", "p"}:
        bad.append(f"Q is not an inverter output: {' '.join(sorted(m.name for m in at_q))}")
    elif gates & {"Q"} or any(m.g == "Q" for m in sub.mos):
        bad.append("Q feeds back into the cell")
    return bad


@pytest.mark.parametrize("name", [f"{n}_x{d}" for n in ("hrld", "hrldf", "rfc", "dice", "tmr")
                                  for d in (1, 2)])
def test_latch_input_and_output_stages(name):
    sub = netlist.parse_file(CELLS / f"{name.split('_')[0]}.sp").flatten(name)
    assert stage_problems(sub) == []


def test_stage_check_catches_old_hrld():
    # hrld_x1 before the stages: D drives the four write TGs, Q is the ring's node
    sub = netlist.parse_file(CASES / "writecheck_hrld_old.sp").flatten("hrld_x1")
    probs = " ".join(stage_problems(sub))
    assert "D is a drain/source" in probs and "Q is not an inverter output" in probs


def test_damaged_hrld_is_caught():
    sub = netlist.parse_file(CASES / "hrld_cut_i1_ce2.sp").flatten("hrld_x1")
    probs = hrld_problems(sub)
    assert len(probs) == 1 and probs[0].startswith("CE2 -> I4"), probs
    assert "I1_CUT" in probs[0]


# ---------------------------------------------------------------- TMR voter
def tmr_problems(sub: netlist.Subckt) -> list[str]:
    """Voter must see the three latch nodes S1, S2, S3 and nothing else (no rails)."""
    voter = [m for m in sub.mos if m.name.startswith(("MNV", "MPV")) and not
             m.name.startswith(("MNVO", "MPVO"))]
    gates = {m.g for m in voter}
    bad = []
    if gates != {"S1", "S2", "S3"}:
        bad.append(f"voter gates {sorted(gates)} want S1 S2 S3")
    for i in (1, 2, 3):
        if not any(m.g == "CLK" and m.s == "DI" and m.d == f"S{i}" for m in sub.mos):
            bad.append(f"S{i} not written from DI (the input stage)")
    return bad


@pytest.mark.parametrize("name", ["tmr_x1", "tmr_x2"])
def test_tmr_voter(name):
    assert tmr_problems(netlist.parse_file(CELLS / "tmr.sp").flatten(name)) == []


def test_damaged_tmr_is_caught():
    sub = netlist.parse_file(CASES / "tmr_maj3_vdd.sp").flatten("tmr_x1")
    probs = tmr_problems(sub)
    assert probs and "VDD" in probs[0]


# ---------------------------------------------------------------- generator / bench
def test_cells_match_generator():
    p = subprocess.run([sys.executable, str(ROOT / "bench/sizing/cellgen.py"), "--check"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_sizing_bench_fast_checks():
    """inv/ce2/maj3/setf balance and the latch write/hold decks (~15 s on a quiet machine).
    The SNU/DNU strike sweep (32 decks x 12 ns, ~30 CPU-s) is the next test."""
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    rows = bench.run(["tie", "inv", "ce2", "maj3", "setf", "hrld", "latches"])
    failed = [(label, value) for label, value, ok in rows if ok is False]
    assert not failed, failed


def test_sizing_bench_strikes():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    failed = [(label, value) for label, value, ok in bench.check_hrld_strike() if ok is False]
    assert not failed, failed
