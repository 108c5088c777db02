"""Sizing bench: small ngspice decks that back the width choices written in cells/*.sp.

Each check builds a deck around the cell text of cells/*.sp (M lines turned into X calls,
because the kit's sg13_lv_* models are subcircuits), runs ngspice in build/sizing/ with
the kit's .spiceinit beside it, reads the .meas results and compares them with a limit.

    python3 bench/sizing/run.py            # all checks, table on stdout, exit 1 on a failure
    python3 bench/sizing/run.py inv hrld   # some checks

Typical corner, 1.2 V, 27 C. Input edges 30 ps. Loads: 4 x inv_1 (FO4) unless said.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from keddun import kit  # noqa: E402

BUILD = ROOT / "build" / "sizing"
VDD = 1.2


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


def run_deck(name: str, body: str, meas: list[str], strict=True, timeout=60) -> dict[str, float]:
    from keddun.spice import spiceinit_text
    init = spiceinit_text()
    if not (BUILD / ".spiceinit").exists() or (BUILD / ".spiceinit").read_text() != init:
        kit.atomic_write(BUILD / ".spiceinit", init)   # parallel decks share it
    deck = BUILD / f"{name}.sp"
    deck.write_text(f"* sizing bench: {name}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
                     f".param vdd={VDD}\n{body}\n" + "\n".join(meas) + "\n.end\n")
    env = dict(kit.tool_env(), OMP_NUM_THREADS="1")   # decks run in parallel threads
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=BUILD, env=env,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        if strict:
            raise RuntimeError(f"{name}: ngspice did not finish in {timeout} s") from None
        return {}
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
            + "\n.tran 1p 2n\n")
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
            + "\n.tran 1p 2n\n")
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


def check_maj3():
    body = (SUPPLY + sim_text("inv.sp", "maj3.sp") + "\n" + _pulse("a") + "\n"
            "Vb b 0 {vdd}\nVc c 0 0\nX0 a b c y vdd vss maj3_x1\n" + fo4("y")
            + "\n.tran 1p 2n\n")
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
            "X0 a clk nck y vdd vss setf_x1\nCL y 0 8f\n.tran 1p 1n\n")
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
            + extra + "\n.tran 1p 6.2n\n")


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
                + "\n".join(inj) + f"\n.tran 1p {t_end}n\n")
        meas = [f".meas tran e_{n} avg v({probe(n)}) from={t_end - 0.2:g}n to={t_end:g}n"
                for n in watch]
        r = run_deck(f"strike_{cell}_{stored}_{'_'.join(case)}", body, meas, strict=False,
                     timeout=300)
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
            + f"X0 d gate q vdd vss {cell}\n" + LATCH_LOAD + f"\n.tran 1p {ps(te)}\n")
    r = run_deck(f"wr_{cell}_{driver or 'ideal'}_{width_ps:.0f}", body,
                 [f".meas tran q1 find v(q) at={ps(t1e - 1e-12)}", f".meas tran q2 find v(q) at={ps(te - 1e-12)}"],
                 strict=False)
    return r.get("q1", 0) > 0.9 * VDD and r.get("q2", VDD) < 0.1 * VDD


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
                f"X0 d gate q vdd vss {cell}\n" + LATCH_LOAD + "\n.tran 1p 5n\n")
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


CHECKS = {"tie": check_tie, "inv": check_inv, "ce2": check_ce2, "maj3": check_maj3, "setf": check_setf,
          "hrld": check_hrld, "strike": check_hrld_strike, "latches": check_latches, "latches_x2": check_latches_x2,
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
