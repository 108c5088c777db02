"""Sizing bench: small ngspice decks that back the width choices written in cells/*.sp.

Each check builds a deck around the cell text of cells/*.sp (M lines turned into X calls,
because the kit's sg13_lv_* models are subcircuits), runs ngspice in build/sizing/ with
the kit's .spiceinit beside it, reads the .meas results and compares them with a limit.

    python3 bench/sizing/run.py            # all checks, table on stdout, exit 1 on a failure
    python3 bench/sizing/run.py inv hrld   # some checks

Typical corner, 1.2 V, 27 C. Input edges 30 ps. Loads: 4 x inv_1 (FO4) unless said.
"""
from __future__ import annotations

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from keddun import kit  # noqa: E402

BUILD = ROOT / "build" / "sizing"
VDD = 1.2


# ---------------------------------------------------------------- largest internal time step
# Every deck's TSTEP (print step) is 1 ps mostly, and without a TMAX ngspice never steps
# further than min(TSTEP, span/50): 1 ps, i.e. 12,000 points over a 12 ns strike run, most of
# them on flat holds. One constant per deck kind sets that largest step in ps (None: ngspice's
# default); the truncation-error control and the PULSE/PWL corners (breakpoints) still put
# small steps on every edge. Each value was chosen against runs at the default 1 ps: every
# deck of the kind and its damaged copies at TMAX 2, 5 and 10 ps, on every figure the kind
# reports and every verdict the tests read. The chosen TMAX changed no verdict; its largest
# move is stated beside it with the margin it is compared with. 10 ps moved more (gate ratios
# 0.0063, latch D->Q 0.9 ps, D pin cap -0.018 fF, the kit flop's CLK->Q 212/187 -> 213/188
# ps) for a few CPU-s less, so most kinds take 5 ps; the strikes need 2 ps.
TMAX_INV = None
# inv_1 vs the kit's inv_1 (FO4, 2 ns), kept at 1 ps: tests/test_safety_limits.py starves
# this deck (its ngspice stopped 85 % of the time) and asks that the run then last > 3 s of
# wall, or the test shows nothing. At 5 ps it took 0.4 CPU-s and 1.3 s starved, and that
# test failed its own premise; 1 ps takes 1.0 CPU-s (about 5 s starved). 5 ps saved 0.6 CPU-s.
TMAX_FO4 = 5.0
# ce2, cgce2 slow, maj3 (FO4 delays over 2 ns): delays move <= 0.27 ps (cgce2_x2 slow
# rise, 381 ps), limited ratios <= 0.0007 against margins >= 0.095 (cgce2_x1 tplh/tphl 1.155
# vs 1.25; cgce2_x1 slow keeper/no-keeper 1.503 vs 1.6); the strong-keeper copy still fails.
TMAX_CGCE2_HOLD = 10.0
# cgce2 fast hold walk (12 ns, 5 ps print step, so 5 ps was the default): Y at every step
# moves <= 0.00075 V against the 0.1 VDD (0.132 V) limit; worst kept 0.0005 VDD unchanged,
# the keeper-less copy 0.229 / 0.239 VDD unchanged (still fails both cells).
TMAX_SETF = 5.0
# setf glitch sweep: ymax moves <= 0.0017 V; the deciding width (100 ps, ymax 0.573 V) has
# 0.027 V to the 0.6 V limit; widest filtered glitch 100 ps unchanged; delays <= 0.18 ps.
TMAX_LATCH = 5.0
# latch_checks (6.2 ns): D->Q moves <= 0.18 ps (dice_x2 rise; hrld_x1 246.03/255.69 ps, the
# README's 246/256), hold levels <= 0.0003 V against margins >= 0.246 V (0.95 / 0.25 V),
# internal hold nodes <= 5e-6 V against the 0.1 / 0.2 V limits.
TMAX_STRIKE = 2.0
# hrld strikes (12 ns, 0.1 ps / 3 ps EXP at 1.5 ns): the end averages move <= 2e-5 V against
# the 0.1 V band (every node ends within 4e-5 V of its value, 32/32 cases recovered as at
# 1 ps); the strike itself: peak excursions move <= 0.072 V, node voltages at 1.52-9 ns
# <= 0.065 V, and the slowest case's (<I2,I6> stored 1) last crossing into the band
# 6.241 -> 6.287 ns, 5.5 ns before the 11.8 ns window. 5 and 10 ps keep the verdicts but not
# the strike: nodes 1.6-1.8 V off at 1.55-6 ns, <I2,I6> recovering ns earlier; not used.
TMAX_GATE = 5.0
# gate_pin (2 ns): delays move <= 0.14 ps, worst-pin ratios <= 0.0018 against the nearest
# margin 0.017 (aoi21_1 0.767 vs 0.75), clkbuf_4 skew 0.0004 -> 0.0005 (limit 0.02), the
# weak-pull-up copy 3.2951 -> 3.2955 (still out of 0.75..1.33).
TMAX_DFFR_WRITE = 5.0
# dffr write at 1 GHz: CLK->Q moves <= 0.10 ps (207/212, 200/209 and the kit's 212/187 ps
# unchanged as printed), Q every cycle <= 2e-7 V against the 0.1 VDD band, the hold minimum
# <= 2e-5 V against its 0.24 V margin (1.197 vs 0.96 V).
TMAX_DFFR_RESET = 5.0
# dffr reset, both CLK phases: node values under the 50 uA pull move <= 1e-6 V (worst 0.061 V
# against 0.15 V; the copy without MNRMI4 0.429 V, still caught), before/after values and Q
# <= 1e-6 V against 0.1 V; the reset times (reported, not judged) <= 0.31 ps.
TMAX_DFFR_SET = None
# dffr charge-on-reset-net bisection (information only, run by no test): not studied, kept.
TMAX_WRITE = 10.0
# write_ok (shortest GATE pulse bisection): every bisection, 6 cells from inv_1, hrld_x1 from
# an ideal source and the old hrld_x1, ends on the same width (175, 190, 145, 257.5, 137.5,
# 505, 167.5 ps, old: none up to 1000 ps), Q levels on the common decks <= 1e-6 V. (2 ps
# stopped at TSTOP on "timestep too small" on 7 of its 15 decks: not used.)
TMAX_DCAP = 5.0
# d_pin_cap charge integrals: <= 0.004 fF (hrldf_x1 2.294 -> 2.290; hrld_x1 2.294 -> 2.295)
# against 0.7 fF to the 3 fF limit; the old hrld_x1 49.18 -> 49.15 fF (still > 3).


def tran(step: str, stop: str, tmax_ps: float | None) -> str:
    """The .tran line: print step `step`, end `stop`, largest internal step tmax_ps (ps)."""
    return f".tran {step} {stop}" + ("" if tmax_ps is None else f" 0 {tmax_ps:g}p")


def sim_text(*files: str) -> str:
    """Cell files as ngspice text: 'M...' device lines become 'XM...' subckt calls."""
    out = []
    for f in files:
        for line in (ROOT / "cells" / f).read_text().splitlines():
            out.append("X" + line if line[:1] in ("M", "m") else line)
    return "\n".join(out)


def kit_cell(name: str) -> str:
    """One subckt of the kit's stdcell spice, as a reference point (not a cell of ours)."""
    text = kit.kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    return m.group(0)


def run_deck(name: str, body: str, meas: list[str], strict=True, corner=("mos_tt", 27, VDD),
             cpu_limit: float | None = None) -> dict[str, float]:
    """corner = (cornerMOSlv.lib section, temperature C, supply V); the default is the
    bench's typical corner. strict=False lets a .meas that finds no crossing be absent from the
    result (a node that never switched); a run that does not finish is always an error
    (kit.run_tool: a safety limit in the simulator's own CPU-s, never a wall-clock cut)."""
    from keddun.spice import spiceinit_text
    init = spiceinit_text()
    if not (BUILD / ".spiceinit").exists() or (BUILD / ".spiceinit").read_text() != init:
        kit.atomic_write(BUILD / ".spiceinit", init)   # parallel decks share it
    deck = BUILD / f"{name}.sp"
    lib, temp, vdd = corner
    deck.write_text(f"* sizing bench: {name}\n.lib cornerMOSlv.lib {lib}\n.temp {temp:g}\n"
                     f".param vdd={vdd:g}\n{body}\n" + "\n".join(meas) + "\n.end\n")
    env = dict(kit.tool_env(), OMP_NUM_THREADS="1")   # decks run in parallel threads
    p = kit.run_tool(["ngspice", "-b", deck.name], f"sizing bench {name}", cpu_limit, cwd=BUILD, env=env)
    res = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if m:
            res[m.group(1).lower()] = float(m.group(2))
    want = {m.split()[2].lower() for m in meas}
    if strict and not want <= set(res):
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise RuntimeError(f"{name}: missing {sorted(want - set(res))}\n{tail}")
    return res


SUPPLY = "VDD vdd 0 {vdd}\nVSS vss 0 0\n"
def fo4(n):
    """Four inv_1 loads on net n (their outputs are private nets)."""
    return "\n".join(f"XL_{n}{k} {n} l_{n}{k} vdd vss inv_1" for k in range(4))


def edges(out, inp="a", inv=True):
    """tphl/tplh (inverting) or tplh/tphl (non-inverting) from inp edges to out."""
    r1, r2 = ("fall", "rise") if inv else ("rise", "fall")
    return [f".meas tran t_out_{r1} trig v({inp}) val={{vdd/2}} rise=1 targ v({out}) val={{vdd/2}} {r1}=1",
            f".meas tran t_out_{r2} trig v({inp}) val={{vdd/2}} fall=1 targ v({out}) val={{vdd/2}} {r2}=1"]


# ---------------------------------------------------------------- checks
def check_inv():
    """inv_1 vs the kit's sg13g2_inv_1, both driving FO4 of our inv_1 (balance + drive)."""
    body = (SUPPLY + sim_text("inv.sp") + "\n" + kit_cell("sg13g2_inv_1") + "\n"
            + _pulse("a") + "\n"
            "X0 a y vdd vss inv_1\nXK y2 a vdd vss sg13g2_inv_1\n"
            + fo4("y") + "\n" + fo4("y2")
            + "\n" + tran("1p", "2n", TMAX_INV) + "\n")
    meas = edges("y") + [
        ".meas tran k_out_fall trig v(a) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1",
        ".meas tran k_out_rise trig v(a) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1"]
    r = run_deck("inv", body, meas)
    ratio = r["t_out_rise"] / r["t_out_fall"]
    kratio = r["k_out_rise"] / r["k_out_fall"]
    return [("inv_1 FO4 tphl ps", r["t_out_fall"] * 1e12, None),
            ("inv_1 FO4 tplh ps", r["t_out_rise"] * 1e12, None),
            ("inv_1 tplh/tphl (want 0.85..1.15)", ratio, 0.85 <= ratio <= 1.15),
            ("kit sg13g2_inv_1 tplh/tphl (reference)", kratio, None)]


def _pulse(node, td="100p", per="2n"):
    half = f"{{{per}/2-30p}}"
    return f"V{node} {node} 0 pulse(0 {{vdd}} {td} 30p 30p {half} {per})"


def check_ce2():
    body = (SUPPLY + sim_text("inv.sp", "ce2.sp", "cgce2.sp") + "\n" + _pulse("a") + "\n"
            "X0 a a y vdd vss ce2_x1\n"
            "Vclk clk 0 0\nVnck nck 0 {vdd}\nX1 a a clk nck y2 vdd vss cgce2_x1\n"
            + fo4("y") + "\n" + fo4("y2")
            + "\n" + tran("1p", "2n", TMAX_FO4) + "\n")
    meas = edges("y") + [
        ".meas tran g_out_fall trig v(a) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1",
        ".meas tran g_out_rise trig v(a) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1"]
    r = run_deck("ce2", body, meas)
    a = r["t_out_rise"] / r["t_out_fall"]
    b = r["g_out_rise"] / r["g_out_fall"]
    return [("ce2_x1 FO4 tphl ps", r["t_out_fall"] * 1e12, None),
            ("ce2_x1 FO4 tplh ps", r["t_out_rise"] * 1e12, None),
            ("ce2_x1 tplh/tphl (want 0.8..1.25)", a, 0.8 <= a <= 1.25),
            ("cgce2_x1 (hold-enabled) FO4 tphl ps", r["g_out_fall"] * 1e12, None),
            ("cgce2_x1 (hold-enabled) FO4 tplh ps", r["g_out_rise"] * 1e12, None),
            ("cgce2_x1 tplh/tphl (want 0.8..1.25)", b, 0.8 <= b <= 1.25)]


# cgce2 keeper: walk-like input sequences (2 ns per step, one input flipped per step, CLK/NCK
# as a pair). Hold: bring Y to v, make A != B, disable, discharge (charge) the far stack node
# by flipping B with A on, restore B, enable again: Y then shares charge with that node and
# sees both clock edges, which is where the un-kept cgce2_x2 dropped to 1.05 V at fast.
_HOLD_STEPS = {1: [(0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 0, 1), (1, 0, 0)],
               0: [(1, 1, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1), (0, 1, 1), (0, 1, 0)]}
CGCE2_HOLD_TOL = 0.1        # Y within 0.1 VDD of its rail at the end of every step
CGCE2_SLOWDOWN = 1.6        # keeper may cost at most 60 % of the un-kept FO4 delay at slow (x1 rise 1.56)


def _steps_pwl(node, vals, vdd, per=2e-9, edge=50e-12):
    pts = [(0.0, vals[0] * vdd)]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            pts += [(k * per, vals[k - 1] * vdd), (k * per + edge, vals[k] * vdd)]
    return f"V{node} {node} 0 PWL({' '.join(f'{t:.4g} {v:g}' for t, v in pts)})"


def strip_keeper(text: str) -> str:
    """cgce2 text without its keeper devices (M*K*): the un-kept reference."""
    return "\n".join(l for l in text.splitlines() if not re.match(r"^XM[NP]K", l))


def check_cgce2(text=None, tag=""):
    """cgce2_x1/x2 keeper: holds Y at fast (5 fF, the equivalence walk's load) and costs at
    most CGCE2_SLOWDOWN of the un-kept FO4 delay at slow (the C-element still wins)."""
    text = text or sim_text("cgce2.sp")
    rows = []
    fast, slow = ("mos_ff", -40, 1.32), ("mos_ss", 125, 1.08)
    for d in (1, 2):
        cell = f"cgce2_x{d}"
        body = [SUPPLY, text]
        meas = []
        for v, steps in _HOLD_STEPS.items():
            a, b, ck = zip(*steps)
            body += [_steps_pwl(f"a{v}", a, fast[2]), _steps_pwl(f"b{v}", b, fast[2]),
                     _steps_pwl(f"c{v}", ck, fast[2]), _steps_pwl(f"n{v}", [1 - c for c in ck], fast[2]),
                     f"X{v} a{v} b{v} c{v} n{v} y{v} vdd vss {cell}", f"C{v} y{v} 0 5f"]
            meas += [f".meas tran h{v}_{k} find v(y{v}) at={(k + 1) * 2 - 0.05:g}n" for k in range(len(steps))]
        body.append(tran("5p", f"{len(_HOLD_STEPS[1]) * 2}n", TMAX_CGCE2_HOLD))
        r = run_deck(f"cgce2_hold_{cell}{tag}", "\n".join(body), meas, corner=fast)
        worst = max(max(abs(r[f"h{v}_{k}"] - v * fast[2]) for k in range(len(s)))
                    for v, s in _HOLD_STEPS.items()) / fast[2]
        rows.append((f"{cell} fast hold: worst |Y - rail| / VDD (want <= {CGCE2_HOLD_TOL})",
                     worst, worst <= CGCE2_HOLD_TOL))
        body = (SUPPLY + sim_text("inv.sp") + "\n" + text + "\n"
                + strip_keeper(text).replace(f".subckt {cell} ", f".subckt {cell}_nk ").replace(
                    f".ends {cell}", f".ends {cell}_nk") + "\n" + _pulse("a") + "\n"
                f"Vclk clk 0 0\nVnck nck 0 {{vdd}}\nX1 a a clk nck y vdd vss {cell}\n"
                f"X2 a a clk nck y2 vdd vss {cell}_nk\n" + fo4("y") + "\n" + fo4("y2")
                + "\n" + tran("1p", "2n", TMAX_FO4) + "\n")
        meas = edges("y") + [
            ".meas tran g_out_fall trig v(a) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1",
            ".meas tran g_out_rise trig v(a) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1"]
        r = run_deck(f"cgce2_slow_{cell}{tag}", body, meas, strict=False, corner=slow)
        for e in ("fall", "rise"):
            t, t0 = r.get(f"t_out_{e}"), r.get(f"g_out_{e}")
            ratio = t / t0 if t and t0 else math.inf
            rows += [(f"{cell} slow FO4 t{'phl' if e == 'fall' else 'plh'} ps (keeper)",
                      t * 1e12 if t else math.inf, None),
                     (f"{cell} slow FO4 t{'phl' if e == 'fall' else 'plh'} ps (no keeper)",
                      t0 * 1e12 if t0 else math.inf, None),
                     (f"{cell} slow {e} delay keeper/no keeper (want <= {CGCE2_SLOWDOWN})",
                      ratio, ratio <= CGCE2_SLOWDOWN)]
    return rows


def check_maj3():
    body = (SUPPLY + sim_text("inv.sp", "maj3.sp") + "\n" + _pulse("a") + "\n"
            "Vb b 0 {vdd}\nVc c 0 0\nX0 a b c y vdd vss maj3_x1\n" + fo4("y")
            + "\n" + tran("1p", "2n", TMAX_FO4) + "\n")
    r = run_deck("maj3", body, edges("y", inv=False))
    a = r["t_out_rise"] / r["t_out_fall"]
    return [("maj3_x1 FO4 A->Y rise ps", r["t_out_rise"] * 1e12, None),
            ("maj3_x1 FO4 A->Y fall ps", r["t_out_fall"] * 1e12, None),
            ("maj3_x1 rise/fall (want 0.75..1.33)", a, 0.75 <= a <= 1.33)]


def check_setf():
    """Widest input glitch (during transparency) that the filter stops at Y (< 0.6 V)."""
    body = (SUPPLY + sim_text("inv.sp", "setf.sp") + "\n"
            "Vclk clk 0 {vdd}\nVnck nck 0 0\n"
            "Va a 0 pulse(0 {vdd} 200p 20p 20p {wg} 2n)\n"
            "X0 a clk nck y vdd vss setf_x1\nCL y 0 8f\n" + tran("1p", "1n", TMAX_SETF) + "\n")
    best = 0.0
    for wg in (20, 40, 60, 80, 100, 120, 150, 200):
        r = run_deck("setf", body.replace("{wg}", f"{wg}p"),
                     [".meas tran ymax max v(y) from=150p to=1n"])
        if r["ymax"] < VDD / 2:
            best = wg
    r = run_deck("setf_delay", body.replace("{wg}", "500p"),
                 [".meas tran tr trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1",
                  ".meas tran tf trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1"])
    return [("setf_x1 widest filtered glitch ps (8 fF load; want >= 20)", best, best >= 20),
            ("setf_x1 A->Y rise ps (8 fF)", r["tr"] * 1e12, None),
            ("setf_x1 A->Y fall ps (8 fF)", r["tf"] * 1e12, None)]


def check_tie():
    """Tie cells settle to the right rail from a cold start and hold it under a 10 uA pull."""
    body = (SUPPLY.replace("VDD vdd 0 {vdd}", "VDD vdd 0 pwl(0 0 1n {vdd})") + sim_text("tie.sp")
            + "\nX0 hi vdd vss tiehi\nX1 lo vdd vss tielo\nIh hi 0 10u\nIl vdd lo 10u\n"
            ".tran 10p 5n\n")
    r = run_deck("tie", body, [".meas tran vhi find v(hi) at=5n", ".meas tran vlo find v(lo) at=5n"])
    return [("tiehi L_HI V at 10 uA load (want > 1.15)", r["vhi"], r["vhi"] > 1.15),
            ("tielo L_LO V at 10 uA load (want < 0.05)", r["vlo"], r["vlo"] < 0.05)]


LATCH_LOAD = fo4("q")
# GATE high 0.13-1.0, 2.13-3.0, 4.13-5.0 ns. D: 0 (window 1 writes 0), rises 2.4 ns (write 1
# while transparent), drops 3.3-3.6 ns while holding (must not reach Q), falls 4.4 ns
# (write 0), rises 5.5 ns while holding. D comes from a driver cell, not an ideal source:
# the HRLD/RFC TGs fight C-elements that still drive the old value while D is written.
GATE_SRC = "Vg gate 0 pulse(0 {vdd} 100p 30p 30p 870p 2n)"
D_SRC = ("Vd dn 0 pwl(0 {vdd} 2.4n {vdd} 2.43n 0 3.3n 0 3.33n {vdd} 3.6n {vdd} 3.63n 0 "
         "4.4n 0 4.43n {vdd} 5.5n {vdd} 5.53n 0)")


def latch_body(cell, files, driver="inv_1", extra=""):
    return (SUPPLY + sim_text("inv.sp", *files) + "\n" + GATE_SRC + "\n" + D_SRC + "\n"
            f"XD dn d vdd vss {driver}\nX0 d gate q vdd vss {cell}\n" + LATCH_LOAD + "\n"
            + extra + "\n" + tran("1p", "6.2n", TMAX_LATCH) + "\n")


def latch_checks(cell, files, internal=(), driver="inv_1", prefix="x0."):
    """D->Q (transparent) delays, hold of both values against D moving, internal nodes."""
    meas = [".meas tran dq_rise trig v(d) val={vdd/2} td=2.3n rise=1 targ v(q) val={vdd/2} td=2.3n rise=1",
            ".meas tran dq_fall trig v(d) val={vdd/2} td=4.3n fall=1 targ v(q) val={vdd/2} td=4.3n fall=1",
            ".meas tran q_hold1 min v(q) from=3.1n to=4.1n",
            ".meas tran q_hold0 max v(q) from=5.1n to=6.2n"]
    for n in internal:
        meas.append(f".meas tran h1_{n} avg v({prefix}{n}) from=3.9n to=4.0n")
        meas.append(f".meas tran h0_{n} avg v({prefix}{n}) from=6.0n to=6.1n")
    r = run_deck(cell, latch_body(cell, files, driver), meas, strict=False)
    g = lambda k, s=1.0: r.get(k, float("nan")) * s  # noqa: E731
    rows = [(f"{cell} D->Q rise ps (D from {driver}, FO4)", g("dq_rise", 1e12), "dq_rise" in r),
            (f"{cell} D->Q fall ps (D from {driver}, FO4)", g("dq_fall", 1e12), "dq_fall" in r),
            (f"{cell} holds 1 vs D: min Q V (glitch; want > 0.95)", g("q_hold1"), g("q_hold1") > 0.95),
            (f"{cell} holds 0 vs D: max Q V (glitch; want < 0.25)", g("q_hold0"), g("q_hold0") < 0.25)]
    if internal:
        bad = [n for n in internal if not (f"h1_{n}" in r and f"h0_{n}" in r)
               or min(r[f"h1_{n}"], VDD - r[f"h1_{n}"]) > 0.1
               or abs(r[f"h1_{n}"] + r[f"h0_{n}"] - VDD) > 0.2]
        rows.append((f"{cell} internal nodes not full-swing/opposite in the holds: {' '.join(bad)}",
                     len(bad), not bad))
    return rows


HRLD_NODES = ("i1", "i2", "i3", "i4", "i5", "i6", "i7", "qi")


def check_hrld():
    return (latch_checks("hrld_x1", ["hrld.sp"], HRLD_NODES)
            + latch_checks("hrld_x2", ["hrld.sp"], HRLD_NODES))


def _stored_hi(n):
    """Does net n hold 1 when the latch stores 1? The input stage writes DI = NOT D, so
    QI (the paper's Q) and the even nodes I2 I4 I6 hold NOT D, the odd ones D; the pin
    Q = NOT QI = D."""
    return n == "q" or (n != "qi" and int(n[1]) % 2 == 1)


def check_hrld_strike(cell="hrld_x1", cases=None, charge_ma=10, t_end=12.0, workers=None):
    """SNU on every ring node and the paper's representative DNUs, both stored values, in
    hold. Double-exponential current (0.1 ps / 3 ps like the paper), peak charge_ma mA, i.e.
    ~3*charge_ma fC per node;
    pass = every ring node and the pin Q back within 0.1 V of its value at the end."""
    rows = []
    cases = cases or [(n,) for n in HRLD_NODES] + [
        ("i1", "i2"), ("i1", "i3"), ("i1", "i4"), ("i1", "i5"),
        ("i2", "i3"), ("i2", "i4"), ("i2", "i5"), ("i2", "i6")]
    watch = HRLD_NODES + ("q",)

    def probe(n):
        return "q" if n == "q" else f"x0.{n}"

    def one(job):
        stored, case = job
        inj = []
        for k, n in enumerate(case):
            val = _stored_hi(n) if stored else not _stored_hi(n)
            src, dst = (probe(n), "0") if val else ("0", probe(n))   # flip = pull the other way
            inj.append(f"Ij{k} {src} {dst} exp(0 {charge_ma}m 1.5n 0.1p 1.5n 3p)")
        d = "{vdd}" if stored else "0"
        body = (SUPPLY + sim_text("inv.sp", cell.split("_")[0] + ".sp") + "\n"
                "Vg gate 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)\n"
                f"Vd d 0 {d}\nX0 d gate q vdd vss {cell}\n" + LATCH_LOAD + "\n"
                + "\n".join(inj) + "\n" + tran("1p", f"{t_end}n", TMAX_STRIKE) + "\n")
        meas = [f".meas tran e_{n} avg v({probe(n)}) from={t_end - 0.2:g}n to={t_end:g}n"
                for n in watch]
        r = run_deck(f"strike_{cell}_{stored}_{'_'.join(case)}", body, meas, strict=False)
        for n in watch:
            if f"e_{n}" not in r:
                return "<" + ",".join(case) + ">(no result)"
            want = VDD if (_stored_hi(n) if stored else not _stored_hi(n)) else 0.0
            if abs(r[f"e_{n}"] - want) > 0.1:
                return "<" + ",".join(case) + ">"
        return None

    with ThreadPoolExecutor(max_workers=workers or min(2, os.cpu_count() or 2)) as pool:
        for stored in (1, 0):
            fails = [f for f in pool.map(one, [(stored, c) for c in cases]) if f]
            rows.append((f"{cell} stored {stored}, {charge_ma * 3} fC: "
                         f"{len(cases)} SNU/DNU cases, unrecovered {' '.join(fails)}".rstrip(),
                         len(fails), not fails))
    return rows


def check_latches():
    return (latch_checks("rfc_x1", ["rfc.sp"], ("n1", "n2", "m1", "m2", "m3"))
            + latch_checks("dice_x1", ["dice.sp"], ("x1", "x2", "x3", "x4"))
            + latch_checks("tmr_x1", ["tmr.sp"], ("s1", "s2", "s3"))
            + latch_checks("hrldf_x1", ["hrldf.sp"], HRLD_NODES, driver="inv_1"))


def check_latches_x2():
    return (latch_checks("rfc_x2", ["rfc.sp"], ("n1", "n2", "m1", "m2", "m3"))
            + latch_checks("dice_x2", ["dice.sp"], ("x1", "x2", "x3", "x4"))
            + latch_checks("tmr_x2", ["tmr.sp"], ("s1", "s2", "s3"))
            + latch_checks("hrldf_x2", ["hrldf.sp"], HRLD_NODES, driver="inv_1"))


# ---------------------------------------------------------------- logic gates (issue 15)
GATE_CELLS = ["nand2_1", "nand2_2", "nand3_1", "nor2_1", "nor2_2", "nor3_1", "and2_1", "and2_2",
              "or2_1", "or2_2", "aoi21_1", "oai21_1", "aoi22_1", "xor2_1", "xnor2_1", "mux2_1",
              "inv_4", "buf_4", "clkbuf_4"]
GATE_BALANCE = (0.75, 1.33)     # worst-pin tplh/tphl, as maj3's limit


def gate_pin(cell, pin, gates_text=None):
    """One input pulsed, the others at its first sensitising assignment (catalog), FO4 of
    inv_1 per unit of drive (a _2 cell drives FO8, _4 FO16). Returns (tplh, tphl) of Y in s.
    gates_text: another cells/gates.sp text (M lines), e.g. a damaged copy."""
    from keddun.catalog import family_of, sensitising
    fam = family_of(cell)
    side, sense = next((x for x in sensitising(fam, pin) if x[1] == "positive_unate"),
                       sensitising(fam, pin)[0])
    drive = int(cell.rsplit("_", 1)[1])
    nodes = " ".join("a" if p == pin else f"s_{p.lower()}" for p in fam.inputs)
    gates = sim_text("gates.sp") if gates_text is None else "\n".join(
        "X" + ln if ln[:1] in ("M", "m") else ln for ln in gates_text.splitlines())
    body = (SUPPLY + sim_text("inv.sp") + "\n" + gates + "\n" + _pulse("a")
            + "".join(f"\nVS_{p} s_{p.lower()} 0 {{vdd*{v}}}" for p, v in side.items())
            + f"\nX0 {nodes} y vdd vss {cell}\n"
            + "\n".join(f"XL{k} y l{k} vdd vss inv_1" for k in range(4 * drive))
            + "\n" + tran("1p", "2n", TMAX_GATE) + "\n")
    tag = "" if gates_text is None else "_alt"
    r = run_deck(f"gate_{cell}_{pin}{tag}", body, edges("y", inv=sense == "negative_unate"))
    return r["t_out_rise"], r["t_out_fall"]


def check_gates(workers=2):
    """Every gate's FO4 delays (worst input pin) and rise/fall balance; clkbuf_4's skew."""
    from keddun.catalog import family_of
    jobs = [(c, p) for c in GATE_CELLS for p in family_of(c).inputs]
    with ThreadPoolExecutor(workers) as ex:
        res = dict(zip(jobs, ex.map(lambda j: gate_pin(*j), jobs)))
    rows = []
    for c in GATE_CELLS:
        mine = [res[(c, p)] for p in family_of(c).inputs]
        tr, tf = max(r for r, _ in mine), max(f for _, f in mine)
        # the pin whose rise/fall is furthest from equal, either way
        ratio = max((r / f for r, f in mine), key=lambda x: abs(math.log(x)))
        lo, hi = GATE_BALANCE
        rows += [(f"{c} FO4/drive tplh ps (slowest pin)", tr * 1e12, None),
                 (f"{c} FO4/drive tphl ps (slowest pin)", tf * 1e12, None),
                 (f"{c} worst-pin tplh/tphl (want {lo}..{hi})", ratio, lo <= ratio <= hi)]
    ck, bf = res[("clkbuf_4", "A")], res[("buf_4", "A")]
    skew = abs(ck[0] - ck[1]) / (sum(ck) / 2)
    rows += [("clkbuf_4 |tplh-tphl| / delay (duty-cycle skew; want <= 0.02)", skew, skew <= 0.02),
             ("buf_4 |tplh-tphl| / delay (reference)", abs(bf[0] - bf[1]) / (sum(bf) / 2), None)]
    return rows


# ---------------------------------------------------------------- flip-flop (dffr)
# The flop's storage nodes, master then slave, and the value each holds in the reset state
# (Q=0): master MQ = D = 0 (even nodes 0, odd 1), slave SQ = NOT D = 1 (even 1, odd 0).
FF_RING = ("i1", "i2", "i3", "i4", "i5", "i6", "i7", "q")
FF_NODES = tuple(f"{r}{n}" for r in "ms" for n in FF_RING)
# nodes with their own reset device (cellgen FF_RESET_ODD=False: the even nodes, i.e. the TG
# nodes; the odd nodes are driven by split inverters whose two gates are even nodes)
FF_FORCED = tuple(n for n in FF_NODES if n[1:] == "q" or int(n[2]) % 2 == 0)


def ff_reset_value(node: str) -> int:
    even = node[1:] == "q" or int(node[2]) % 2 == 0
    return (0 if even else 1) if node[0] == "m" else (1 if even else 0)


def ff_text(netlist: Path | None = None) -> str:
    """inv.sp (drivers, loads) + the flop netlist (cells/dffr.sp or a damaged copy) as deck text."""
    src = (netlist or ROOT / "cells" / "dffr.sp").read_text()
    return sim_text("inv.sp") + "\n" + "\n".join(
        "X" + ln if ln[:1] in ("M", "m") else ln for ln in src.splitlines())


FF_NETS = {"D": "d", "CLK": "clk", "RESET_B": "rb", "Q": "q", "Q_N": "qn", "VDD": "vdd", "VSS": "vss"}


def ff_inst(cell: str, netlist: Path | None = None) -> str:
    """X0 of the flop, connected by pin name (an extracted subckt lists its ports in another
    order than cells/dffr.sp)."""
    text = (netlist or ROOT / "cells" / "dffr.sp").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise RuntimeError(f"{netlist}: no subckt {cell}")
    return f"X0 {' '.join(FF_NETS[p] for p in m.group(1).split() if '=' not in p)} {cell}\n"


# every pin through an inv_1 (our weakest cell), so a fight on a pin would show
FF_DRIVE = ("XDD dn d vdd vss inv_1\nXDC cn clk vdd vss inv_1\nXDR rn rb vdd vss inv_1\n")


KIT_FF = "sg13g2_dfrbp_1"


# the kit's slow Liberty corner (keddun.spice.CORNERS["slow"])
SLOW = ("mos_ss", 125, 1.08)


def check_dffr_write(cell="dffr_x1", period=1.0, netlist=None, tag="", corner=None):
    """Write at speed: CLK period `period` ns (50 %), D from inv_1 changes 0.45*period
    before each rising edge, and pulses once while CLK is high after edge 4 (the master must
    keep it out) before moving 1 -> 0 while CLK is low (the slave must hold Q=1 meanwhile).
    CLK->Q both edges, Q every cycle."""
    T = period
    # edges at 0.5T + kT (k = 1..6); driver inputs are inverted (inv_1 in front of each pin)
    dseq = [1, 0, 1, 1, 0, 0]                     # D captured at edges 1..6
    pts, t = ["0 {vdd}"], 0.0
    for k, dv in enumerate(dseq, 1):
        tchg = (0.5 + k) * T - 0.45 * T          # D moves just after CLK fell: 0.45T setup
        lvl = "0" if dv else "{vdd}"
        pts += [f"{tchg - 0.03:.4g}n {pts[-1].split()[1]}", f"{tchg:.4g}n {lvl}"]
    # D pulses against the held value in edge 4's high phase
    glitch = [((4.5 + 0.1) * T, (4.5 + 0.4) * T)]
    dpwl = " ".join(pts)
    # the kit's flop (Q Q_N CLK D RESET_B VDD VSS) on the same bench, as the reference
    if cell == KIT_FF and netlist is None:
        inst, cells = f"X0 q qn clk d rb vdd vss {KIT_FF}\n", ff_text() + "\n" + kit_cell(KIT_FF)
    elif cell == KIT_FF:           # its extracted netlist (keddun extract of the kit GDS)
        inst, cells = ff_inst(cell, netlist), ff_text() + "\n" + netlist.read_text()
    else:
        inst, cells = ff_inst(cell, netlist), ff_text(netlist)
    body = (SUPPLY + cells + "\n"
            f"Vcn cn 0 pulse({{vdd}} 0 {0.5 * T:.4g}n 30p 30p {0.5 * T - 0.03:.4g}n {T:.4g}n)\n"
            "Vrn rn 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)\n"
            f"Vdn dn0 0 pwl({dpwl})\n"
            f"Vgl dn dn0 pwl(0 0 {glitch[0][0]:.4g}n 0 {glitch[0][0] + 0.03:.4g}n {{vdd}} "
            f"{glitch[0][1]:.4g}n {{vdd}} {glitch[0][1] + 0.03:.4g}n 0)\n"
            + FF_DRIVE + inst + fo4("q") + "\n"
            + tran("1p", f"{7.5 * T:.4g}n", TMAX_DFFR_WRITE) + "\n")
    # D captured: 1,0,1,1,0,0 -> Q rises after edge 1, falls after 2, rises after 3, falls after 5
    # (the first CLK edge, at 0.5T, captures the D=0 the walk starts with)
    meas = [".meas tran clkq_rise trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1",
            ".meas tran clkq_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=1"]
    for k, dv in enumerate(dseq, 1):
        meas.append(f".meas tran q{k} find v(q) at={(1.5 + k) * T - 0.05:.4g}n")
    meas.append(f".meas tran q_min4 min v(q) from={(4.5 + 0.25) * T:.4g}n to={(5.5) * T:.4g}n")
    corner = corner or ("mos_tt", 27, VDD)
    vdd = corner[2]
    r = run_deck(f"dffr_write_{cell}_{int(T * 1000)}ps{tag}", body, meas, strict=False,
                 corner=corner)
    g = lambda k: r.get(k, float("nan"))  # noqa: E731
    wrong = [k for k, dv in enumerate(dseq, 1) if not abs(g(f"q{k}") - dv * vdd) < 0.1 * vdd]
    return [(f"{cell} CLK->Q rise ps (pins from inv_1, FO4)", g("clkq_rise") * 1e12, "clkq_rise" in r),
            (f"{cell} CLK->Q fall ps (pins from inv_1, FO4)", g("clkq_fall") * 1e12, "clkq_fall" in r),
            (f"{cell} writes at {1000 / T:.0f} MHz: cycles with Q wrong {' '.join(map(str, wrong))}",
             len(wrong), not wrong),
            (f"{cell} holds 1 vs D moving in both CLK phases: min Q V (want > {0.8 * vdd:.2f})",
             g("q_min4"), g("q_min4") > 0.8 * vdd)]


# "Reset forces every storage node": while RESET_B is low each even (TG) node is held at its
# reset value by its own reset device, stiff enough that RESET_TEST_UA pulled out of (or into)
# it moves it less than RESET_TOL_V, and every odd node (split inverter, both gates on forced
# nodes) stays at its reset value meanwhile. Without a disturbance a node that lost its reset
# device still ends right, carried by its ring (the rest is forced, and one wrong node is an
# SNU the ring repairs), only later; under the test current it is held by a 2-stack CE alone
# and gives way.
RESET_TEST_UA = 50.0
RESET_TOL_V = 0.15


def ff_reset_deck(cell, phase, netlist=None, tag=""):
    """Store Q=1 (D=1, one CLK edge at 1 ns), then RESET_B low 2.5-3.5 ns with CLK held at
    `phase` (1: master holds, slave transparent; 0: slave holds, master transparent with
    D=1 wanting 1). Per storage node: value before, time from its reset gate (RST rising /
    RBI falling) to 10 % / 90 %, value under the test current (2.9-3.4 ns), value after
    RESET_B rose again. Per node: time from RESET_B to 10 % / 90 % of the reset value."""
    clk = ("pwl(0 {vdd} 1n {vdd} 1.03n 0)" if phase == 1 else
           "pwl(0 {vdd} 1n {vdd} 1.03n 0 1.8n 0 1.83n {vdd})")
    pull = []
    for n in FF_FORCED:
        a, b = ("0", f"x0.{n}") if ff_reset_value(n) == 0 else (f"x0.{n}", "0")
        pull.append(f"It_{n} {a} {b} pwl(0 0 2.9n 0 2.95n {RESET_TEST_UA:g}u 3.35n {RESET_TEST_UA:g}u 3.4n 0)")
    body = (SUPPLY + ff_text(netlist) + "\n"
            f"Vcn cn 0 {clk}\nVdn dn 0 0\n"
            "Vrn rn 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 2.5n 0 2.53n {vdd} 3.5n {vdd} 3.53n 0)\n"
            + FF_DRIVE + ff_inst(cell, netlist) + fo4("q") + "\n"
            + "\n".join(pull) + "\n" + tran("1p", "5n", TMAX_DFFR_RESET) + "\n")
    meas = []
    for n in FF_NODES:
        v = ff_reset_value(n)
        meas.append(f".meas tran pre_{n} find v(x0.{n}) at=2.45n")
        meas.append(f".meas tran t_{n} trig v(rb) val={{vdd/2}} td=2.4n fall=1 "
                    f"targ v(x0.{n}) val={{vdd*{0.9 if v else 0.1}}} td=2.4n {'rise' if v else 'fall'}=1")
        meas.append(f".meas tran held_{n} find v(x0.{n}) at=3.35n")
        meas.append(f".meas tran end_{n} find v(x0.{n}) at=4.9n")
    meas.append(".meas tran q_end find v(q) at=4.9n")
    return run_deck(f"dffr_reset_{cell}_clk{phase}{tag}", body, meas, strict=False)


def reset_verdict(r: dict, phase: int, cell="dffr_x1"):
    """Rows: every node held its Q=1 value before; every node within RESET_TOL_V of its reset
    value while the test current pulls on each forced node; after RESET_B rose the latch that holds (both when
    CLK=1: the slave copies the master) is still at the reset values and Q = 0. Reset time
    per node from RESET_B is reported, not judged."""
    nan = float("nan")
    pre_bad = [n for n in FF_NODES if not abs(r.get(f"pre_{n}", -9) - (1 - ff_reset_value(n)) * VDD) < 0.1]
    soft = [n for n in FF_NODES if not abs(r.get(f"held_{n}", -9) - ff_reset_value(n) * VDD) < RESET_TOL_V]
    dev = max((abs(r.get(f"held_{n}", nan) - ff_reset_value(n) * VDD) for n in FF_NODES), default=nan)
    after = FF_NODES if phase else FF_NODES[8:]   # CLK=0 after release: the master follows D=1
    end_bad = [n for n in after if not abs(r.get(f"end_{n}", -9) - ff_reset_value(n) * VDD) < 0.1]
    slowest = max(FF_NODES, key=lambda n: r.get(f"t_{n}", 1.0))
    ph = "CLK=1 (master holds)" if phase else "CLK=0 (slave holds, D=1)"
    return [(f"{cell} stored Q=1 before reset, nodes wrong: {' '.join(pre_bad)}", len(pre_bad), not pre_bad),
            (f"{cell} reset {ph}: slowest node ps from RESET_B ({slowest})",
             r.get(f"t_{slowest}", nan) * 1e12, None),
            (f"{cell} reset {ph}: max |V - reset| under {RESET_TEST_UA:g} uA (want < {RESET_TOL_V}) "
             f"{' '.join(soft)}", dev, not soft),
            (f"{cell} reset {ph}: holding nodes off reset value after release {' '.join(end_bad)}",
             len(end_bad), not end_bad),
            (f"{cell} reset {ph}: Q V (want < 0.1)", r.get("q_end", nan), r.get("q_end", 9) < 0.1)]


def ff_set_deck(net, charge_fc, clk, netlist=None, tag=""):
    """Q=1 stored (D=1, edge at 1 ns, D back to 0 at 1.5 ns), CLK held at `clk`, one
    double-exponential strike (tau 5 ps / 50 ps, as keddun inject) on `net` at 3 ns, pulling
    it away from its resting value; Q at 7.9 ns."""
    ck = ("pwl(0 {vdd} 1n {vdd} 1.03n 0)" if clk == 1 else
          "pwl(0 {vdd} 1n {vdd} 1.03n 0 1.8n 0 1.83n {vdd})")
    i0 = charge_fc * 1e-15 / 45e-12                 # Q = I0 (tau_f - tau_r)
    rest_hi = {"rst": 0}.get(net, 1)               # RST rests at 0, RBIx and MI2 (Q=1) at 1
    a, b = (f"x0.{net}", "0") if rest_hi else ("0", f"x0.{net}")
    body = (SUPPLY + ff_text(netlist) + "\n" + f"Vcn cn 0 {ck}\n"
            "Vdn dn 0 pwl(0 0 1.5n 0 1.53n {vdd})\nVrn rn 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)\n"
            + FF_DRIVE + ff_inst("dffr_x1", netlist) + fo4("q") + "\n"
            f"Is {a} {b} exp(0 {i0:.4g} 3n 5p 3n 50p)\n" + tran("1p", "8n", TMAX_DFFR_SET) + "\n")
    r = run_deck(f"dffr_set_{net}_{clk}_{charge_fc:g}{tag}", body,
                 [".meas tran qend find v(q) at=7.9n"], strict=False)
    return r.get("qend", -1.0) > VDD / 2


def check_dffr_set(netlist=None):
    """Charge on the reset nets that upsets a stored 1 (bisection to 0.5 fC, up to 64 fC):
    RST (master reset NMOS, CLK=1: master holds) and RBIS (slave reset PMOS, CLK=0: slave
    holds); a ring node (MI2) beside them. Information, not a limit."""
    rows = []
    for net, clk in (("rst", 1), ("rbis", 0), ("mi2", 1)):
        lo, hi = 0.0, 64.0
        if ff_set_deck(net, hi, clk, netlist):
            rows.append((f"dffr_x1 charge on {net.upper()} (CLK={clk}) that upsets Q=1: > fC", hi, None))
            continue
        for _ in range(7):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if ff_set_deck(net, mid, clk, netlist) else (lo, mid)
        rows.append((f"dffr_x1 charge on {net.upper()} (CLK={clk}) that upsets Q=1: fC", hi, None))
    return rows


def check_dffr():
    ref = check_dffr_write(KIT_FF, 1.0)
    rows = [(label.replace(KIT_FF, f"kit {KIT_FF}") + " (reference)", v, None) for label, v, _ in ref[:2]]
    for cell in ("dffr_x1", "dffr_x2"):
        rows += check_dffr_write(cell, 1.0)
        for phase in (1, 0):
            rows += reset_verdict(ff_reset_deck(cell, phase), phase, cell)
    return rows


# ---------------------------------------------------------------- latch stages
LATCH_FILES = {n: f"{n.split('_')[0]}.sp" for n in
               ("hrld_x1", "hrld_x2", "rfc_x1", "dice_x1", "tmr_x1", "hrldf_x1")}


def write_ok(cell, files, width_ps, driver, lead_ps=50.0):
    """Closed and holding 0, D -> 1 `lead_ps` before one GATE pulse `width_ps` (50 %-50 %,
    30 ps ramps); then D -> 0 as late before the same pulse. Both writes must leave Q at
    the rail (within 10 %) 1.5 ns after the pulse. D comes from `driver` (a cell of ours,
    inverting) or an ideal source; its edge lands inside the pulse, as at speed."""
    w = width_ps * 1e-12
    t1 = 1.0e-9
    t1e = t1 + w + 1.5e-9
    t2 = t1e + 0.3e-9
    te = t2 + w + 1.5e-9
    ps = lambda t: f"{t * 1e12:.3f}p"  # noqa: E731
    g = (f"Vg gate 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.23n 0 {ps(t1 - 15e-12)} 0 {ps(t1 + 15e-12)} {{vdd}} "
         f"{ps(t1 + w - 15e-12)} {{vdd}} {ps(t1 + w + 15e-12)} 0 {ps(t2 - 15e-12)} 0 "
         f"{ps(t2 + 15e-12)} {{vdd}} {ps(t2 + w - 15e-12)} {{vdd}} {ps(t2 + w + 15e-12)} 0)")
    # D written 1 then 0; an inverting driver gets the opposite input
    lo, hi = ("{vdd}", "0") if driver else ("0", "{vdd}")
    a1, a2 = t1 - lead_ps * 1e-12 - 15e-12, t2 - lead_ps * 1e-12 - 15e-12
    d = (f"Vd {'dn' if driver else 'd'} 0 pwl(0 {lo} {ps(a1)} {lo} {ps(a1 + 30e-12)} {hi} "
         f"{ps(a2)} {hi} {ps(a2 + 30e-12)} {lo})")
    drv = f"XD dn d vdd vss {driver}\n" if driver else ""
    body = (SUPPLY + sim_text("inv.sp", *files) + "\n" + g + "\n" + d + "\n" + drv
            + f"X0 d gate q vdd vss {cell}\n" + LATCH_LOAD + "\n" + tran("1p", ps(te), TMAX_WRITE) + "\n")
    # strict: a run that stops before a read (ngspice's "timestep too small" ends it early) is an
    # error, never "not written" (read as not written, a dead run passed the old hrld_x1's check)
    r = run_deck(f"wr_{cell}_{driver or 'ideal'}_{width_ps:.0f}", body,
                 [f".meas tran q1 find v(q) at={ps(t1e - 1e-12)}", f".meas tran q2 find v(q) at={ps(te - 1e-12)}"])
    return r["q1"] > 0.9 * VDD and r["q2"] < 0.1 * VDD


def min_write_pulse(cell, files, driver, lo=40.0, hi=1000.0, tol=8.0):
    """Shortest GATE pulse (ps) that writes both values (bisection; monotone assumed)."""
    if not write_ok(cell, files, hi, driver):
        return float("inf")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if write_ok(cell, files, mid, driver):
            hi = mid
        else:
            lo = mid
    return hi


def d_pin_cap(cell, files):
    """Charge drawn from an ideal D source over a full 0 -> VDD ramp and back, GATE=0
    (hold) and GATE=1 (transparent): C = Q / VDD, the larger of rise and fall, fF."""
    caps = []
    for gate in ("0", "{vdd}"):
        body = (SUPPLY + sim_text("inv.sp", *files) + f"\nVg gate 0 {gate}\n"
                "Vd d 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)\n"
                f"X0 d gate q vdd vss {cell}\n" + LATCH_LOAD + "\n" + tran("1p", "5n", TMAX_DCAP) + "\n")
        r = run_deck(f"dcap_{cell}_{'open' if gate != '0' else 'hold'}", body,
                     [".meas tran qr integ i(vd) from=0.9n to=2.9n",
                      ".meas tran qf integ i(vd) from=2.9n to=4.9n"])
        caps += [abs(r["qr"]) / VDD * 1e15, abs(r["qf"]) / VDD * 1e15]
    return max(caps)


# shortest write pulse from an inv_1 that counts as "at speed" (ps, tt): the old hrld_x1's
# Liberty mpw was 212 ps; hrldf's SET filter delays D by design (its widest filtered glitch)
AT_SPEED = {"hrldf_x1": 700.0}


def stage_rows(cell):
    files = [LATCH_FILES[cell]]
    weak = min_write_pulse(cell, files, "inv_1")
    cap = d_pin_cap(cell, files)
    bound = AT_SPEED.get(cell, 300.0)
    rows = [(f"{cell} shortest GATE pulse writing 0->1, 1->0, D from inv_1 50 ps before, ps "
             f"(want <= {bound:g})", weak, weak <= bound),
            (f"{cell} D pin cap fF (want <= 3 on X1)", cap, cap <= 3.0 or cell.endswith("_x2"))]
    if cell == "hrld_x1":
        ideal = min_write_pulse(cell, files, None)
        rows.insert(1, (f"{cell} same from an ideal D source, ps (reference)", ideal, None))
    return rows


def check_stages(cells=tuple(LATCH_FILES), workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [row for rows in pool.map(stage_rows, cells) for row in rows]


CHECKS = {"tie": check_tie, "inv": check_inv, "ce2": check_ce2, "cgce2": check_cgce2, "maj3": check_maj3, "setf": check_setf,
          "hrld": check_hrld, "strike": check_hrld_strike, "latches": check_latches, "latches_x2": check_latches_x2,
          "gates": check_gates,
          "dffr": check_dffr, "dffr_set": check_dffr_set,
          "stages": check_stages}


def run(names=None):
    rows = []
    for name in names or CHECKS:
        rows += CHECKS[name]()
    return rows


def main(argv):
    names = argv or None
    bad = 0
    for label, value, ok in run(names):
        flag = "" if ok is None else ("ok" if ok else "FAIL")
        bad += ok is False
        print(f"{label:66s} {value:10.3f} {flag}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
