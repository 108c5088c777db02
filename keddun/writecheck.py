"""`keddun writecheck`: does a latch write at its own Liberty figures when real cells drive it?

A Liberty min_pulse_width and setup are only worth what the bench behind them drove the
pins with. An ideal voltage source on D hides a write that a real driver cannot make
(issue 17: the old hrld_x1 wrote from an ideal source in 0.17-0.21 ns of GATE, but from the
kit's sg13g2_inv_1 needed 0.36-0.77 ns while its Liberty said 0.212 ns). This check drives
D and GATE through a real cell and asks for the Liberty's own figures:

- drivers: our inv_1 (cells/inv.sp), the kit's sg13g2_inv_1 (its CDL from
  libs.ref/sg13g2_stdcell/cdl), or an ideal source (reference: what the Liberty was
  characterised with); each driver output loaded with its Liberty max_capacitance (read
  from the driver's Liberty: ours, or the kit's of the same corner; when a pin has none,
  the largest load index of its delay table, and the report says so);
- a calibration run (long writes) measures each driver's delay and the 20-80 % slews it
  gives at the latch pins, and the value every storage node holds after a safe write;
- the check run gives GATE one pulse of exactly the latch's Liberty min_pulse_width at
  the pin (50 %-50 %, looked up at the GATE rise slew) and moves D so that its 50 % point
  leads the closing GATE edge by the Liberty setup (looked up at the D slew and the GATE
  fall slew), 0 -> 1 and then 1 -> 0; both are measured at the pins and the sources moved
  until width and lead land within 2 ps (a D pin that is a source/drain in the cell, which
  the latch fights, is placed open-loop from its calibrated delay instead, and said so); the
  search starts where a deck of GATE's driver and load alone lands the width (Bench.gate_search:
  only a starting point, the landing and the verdict are the full bench's);
- pass: 1.5 ns + 1.5 slews after each closing edge, Q and every storage node sit within
  10 % of VDD of the value they hold after the safe write (10 % or more off fails: off_band);
- --scale-setup / --scale-mpw F scale the looked-up figures first (the setup's margin:
  F x a positive setup, (2 - F) x a negative one, so F < 1 always gives D less time);
- --tight (F = 0.9) also runs a copy of every case, with F x setup (from inv_1) or F x mpw
  (from sg13g2_inv_1), and each cell must FAIL at least one of its copies somewhere with
  its timing landed at the pins (a check the latch still passes with 10 % less than its
  Liberty asks shows nothing): else it is reported vacuous and the run fails.

Storage nodes are keddun.inject.storage_nodes (nets on feedback loops that drive a gate).
Looked-up figures are bilinear in the table and extrapolated linearly outside it, as STA
tools do.

    python -m keddun.writecheck [--cells hrld_x1,...] [--corners typ,slow,fast]
                                [--drivers inv_1,sg13g2_inv_1] [--lib-dir lib] [--jobs 2]
                                [--scale-setup F] [--scale-mpw F] [--tight [F]]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import KeddunError, kit, netlist, spice
from .characterize import header_netlists

LATCHES = ("hrld", "rfc", "dice", "tmr", "hrldf")
DRIVERS = ("inv_1", "sg13g2_inv_1")
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{stem}.lib"
LIB_NAME = "keddun_tall_{stem}.lib"
RAMP = 50e-12          # driver input ramp (0-100 %), as in the issue's measurement
IDEAL_SLEW = None      # ideal source: the first slew index of the latch's own table
Q_LOAD = 10e-15        # on Q: about four inv_1 gates
TOL = 0.1              # pass band, fraction of VDD
SETTLE = 1.5e-9
STEP = 10e-12          # largest time step (ngspice's TMAX = the print step): the PWL corners and
                       # its error control place the points of the race, as in keddun.resim's
                       # pass/fail runs (10 ps there: edges within 2.2 ps of 10x finer runs)
TIGHT = 0.9            # --tight: the copies' factor on the setup, then on the mpw
GATE_TRIES = 6         # runs of GATE's driver alone that pick where a check's search starts


# ---------------------------------------------------------------- Liberty
def cell_group(path: Path, cell: str):
    """The cell's group of a Liberty file, parsed alone (the kit's files are 10+ MB: cut
    the cell out by brace matching instead of parsing everything)."""
    from . import liberty
    text = Path(path).read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not m:
        raise KeddunError(f"{path}: no cell {cell}")
    depth, i = 0, m.end() - 1
    for i in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    lib = liberty_parse(f"library (cut) {{\n{text[m.start():i + 1]}\n}}\n", path)
    return lib.get_groups("cell")[0]


def liberty_parse(text: str, path):
    try:
        from liberty.parser import parse_liberty
    except ImportError:
        raise KeddunError("python package liberty-parser is not installed") from None
    try:
        return parse_liberty(text)
    except Exception as e:
        raise KeddunError(f"{path}: Liberty does not parse: {e}") from None


def _table(tab):
    i1 = np.ravel(tab.get_array("index_1")).astype(float)
    i2 = np.ravel(tab.get_array("index_2")).astype(float) if tab.get_attributes("index_2") else None
    v = np.array(tab.get_array("values"), dtype=float)
    return i1, i2, v.reshape(len(i1), -1) if i2 is not None else v.ravel()


def _lin(x, xs, ys):
    """np.interp with linear extrapolation at both ends."""
    if len(xs) == 1:
        return float(ys[0])
    if x <= xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


def lookup(tab, x1, x2=None) -> float:
    i1, i2, v = tab
    if i2 is None:
        return _lin(x1, i1, v)
    col = [_lin(x2, i2, row) for row in v]
    return _lin(x1, i1, np.array(col))


def latch_figures(cell_grp) -> dict:
    """{'mpw': table, 'setup_r': table, 'setup_f': table} (ns) of a latch's Liberty cell."""
    out = {}
    for pin in cell_grp.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for tg in pin.get_groups("timing"):
            tt = str(tg["timing_type"]).strip('"')
            tabs = {t.group_name: t for t in tg.groups}
            if name == "GATE" and tt == "min_pulse_width" and "rise_constraint" in tabs:
                out["mpw"] = _table(tabs["rise_constraint"])
            if name == "D" and tt == "setup_falling":
                out["setup_r"] = _table(tabs["rise_constraint"])
                out["setup_f"] = _table(tabs["fall_constraint"])
    missing = {"mpw", "setup_r", "setup_f"} - set(out)
    if missing:
        raise KeddunError(f"Liberty cell {cell_grp.args[0]}: no {', '.join(sorted(missing))}")
    return out


def max_cap(cell_grp, pin="Y") -> tuple[float, str]:
    """(pF, where it came from) of a driver's output pin."""
    for p in cell_grp.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        if p.get_attributes("max_capacitance"):
            return float(p["max_capacitance"]), "max_capacitance"
        for tg in p.get_groups("timing"):
            for t in tg.groups:
                if t.get_attributes("index_2"):
                    return float(np.ravel(t.get_array("index_2"))[-1]), "largest load index (no max_capacitance)"
    raise KeddunError(f"Liberty cell {cell_grp.args[0]}: no pin {pin} with a load")


# ---------------------------------------------------------------- netlists
def subckt_text(path: Path, name: str) -> tuple[str, list[str]]:
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b.*?$", text, re.S | re.M | re.I)
    if not m:
        raise KeddunError(f"{path}: no subckt {name}")
    return m.group(0), m.group(1).split()


def driver_text(driver: str, root: Path, netlist_path=None, pdk_root=None) -> tuple[str, str, str]:
    """(subckt text, input port, output port) of a driver cell; our inv_1 from netlist_path
    (the extracted one the Liberty names) when given, else its schematic."""
    if driver == "inv_1":
        p = Path(netlist_path) if netlist_path else root / "cells" / "inv.sp"
        text, _ = subckt_text(p if p.is_absolute() else root / p, "inv_1")
        return text, "A", "Y"
    if driver == "sg13g2_inv_1":
        text, _ = subckt_text(kit.kit_path(KIT_CDL, pdk_root), "sg13g2_inv_1")
        return text, "A", "Y"
    raise KeddunError(f"unknown driver '{driver}' (have: ideal, {', '.join(DRIVERS)})")


def _inst(name, ports, wiring):
    return f"{name} {' '.join(wiring[p] for p in ports)}"


# ---------------------------------------------------------------- one latch, corner, driver
class Bench:
    def __init__(self, job):
        self.job = job
        self.c = spice.corner(job["corner"])
        self.vdd = self.c.vdd

    def deck(self, src: dict[str, list[tuple[float, float]]], tstop, meas, gate_only=False) -> str:
        """The bench: latch, drivers, loads. gate_only: GATE's driver and its load alone (no
        latch, no D): the starting-point search of `gate_search`, never a verdict."""
        j = self.job
        lines = [f"* keddun writecheck: {j['cell']} {j['corner']} {j['driver']}"
                 + (" GATE driver alone" if gate_only else ""),
                 spice.model_lines(self.c, j.get("pdk_root")).rstrip(),
                 ".options reltol=1e-4 method=gear"]
        if not gate_only:
            lines.append(spice.deck_cell_text(j["latch_text"]).rstrip())
        lines += [f"VVDD VDD 0 {self.vdd}", "VVSS VSS 0 0"]
        if j["driver"] != "ideal":
            text, a, y = j["driver_text"]
            lines.append(spice.deck_cell_text(text).rstrip())
            dname, dports = text.split()[1], text.splitlines()[0].split()[2:]
            for pin in (("GATE",) if gate_only else ("D", "GATE")):
                wiring = {a: f"in_{pin.lower()}", y: pin, "VDD": "VDD", "VSS": "VSS"}
                lines.append(_inst(f"XDRV_{pin}", dports, wiring) + f" {dname}")
                lines.append(f"CDRV_{pin} {pin} 0 {j['load_pf']}p")
        for node, pts in src.items():
            lines.append(f"V{node} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
        if not gate_only:
            lines.append(f"X1 {' '.join(j['ports'])} {j['subckt']}")
            lines.append(f"CQ Q 0 {Q_LOAD}")
        lines.append(f".tran {STEP:.3e} {tstop:.6e}")
        lines += meas
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self, tag, src, tstop, meas, gate_only=False) -> dict[str, float]:
        d = spice.run_dir(Path(self.job["build"]), f"wc-{self.job['cell']}-{tag}", self.job.get("pdk_root"))
        return spice.meas_results(spice.run_batch(self.deck(src, tstop, meas, gate_only), d,
                                                  pdk_root=self.job.get("pdk_root")))

    # a source node for each pin: the driver's input (inverting driver) or the pin itself
    def pin_source(self, pin):
        return pin if self.job["driver"] == "ideal" else f"in_{pin.lower()}"

    def pin_level(self, pin, v):
        """source level that puts `v` (0/1) on the pin."""
        return (v if self.job["driver"] == "ideal" else 1 - v) * self.vdd

    def pwl(self, pin, v0, edges, ramp):
        """edges: [(t_start, new pin value)] -> PWL points of the source node."""
        pts, cur = [(0.0, self.pin_level(pin, v0))], v0
        for t, v in edges:
            pts.append((t, self.pin_level(pin, cur)))
            pts.append((t + ramp, self.pin_level(pin, v)))
            cur = v
        return pts

    def probes(self):
        """Q and every storage node (an old-style latch's storage node may be Q itself)."""
        refs = [spice.node_ref("x1", n, self.job["ports"]) for n in self.job["storage"]]
        return ["q"] + [r for r in refs if r != "q"]

    def _edge_meas(self, pin, n_r, n_f, t_from):
        """50 % times and 20-80 % slews of the n-th rise/fall of a pin after t_from."""
        v = self.vdd
        p = pin.lower()
        return [f".meas tran {p}_t50r when v({p})={v / 2} rise={n_r} td={t_from}",
                f".meas tran {p}_t50f when v({p})={v / 2} fall={n_f} td={t_from}",
                f".meas tran {p}_sr trig v({p}) val={0.2 * v} rise={n_r} td={t_from} "
                f"targ v({p}) val={0.8 * v} rise={n_r} td={t_from}",
                f".meas tran {p}_sf trig v({p}) val={0.8 * v} fall={n_f} td={t_from} "
                f"targ v({p}) val={0.2 * v} fall={n_f} td={t_from}"]

    def calibrate(self):
        """Long writes of 1 then 0 (GATE 6 ns wide, D settled 4 ns before): driver delays,
        pin slews, and every probed node's value after each safe write (in hold)."""
        ramp, ns = self.job["ramp"], 1e-9
        g_edges = [(1 * ns, 0), (8 * ns, 1), (14 * ns, 0), (24 * ns, 1), (30 * ns, 0)]
        d_edges = [(4 * ns, 1), (20 * ns, 0)]
        src = {self.pin_source("GATE"): self.pwl("GATE", 1, g_edges, ramp),
               self.pin_source("D"): self.pwl("D", 0, d_edges, ramp)}
        # counted after td: GATE's first rise/fall = the 8/14 ns edges, D's = 4/20 ns
        meas = self._edge_meas("GATE", 1, 1, 6 * ns) + self._edge_meas("D", 1, 1, 3.5 * ns)
        for i, t in enumerate((19.5 * ns, 35.5 * ns)):
            meas += [f".meas tran ref{i}_{k} find v({n}) at={t}" for k, n in enumerate(self.probes())]
        r = self.run("cal", src, 36 * ns, meas)
        need = ["gate_t50r", "gate_t50f", "gate_sr", "gate_sf", "d_t50r", "d_t50f", "d_sr", "d_sf"]
        if any(k not in r for k in need):
            raise KeddunError(f"{self.job['cell']} {self.job['corner']} {self.job['driver']}: "
                              f"calibration run lacks {[k for k in need if k not in r]}")
        half = ramp / 2
        return {"delay": {"gate_r": r["gate_t50r"] - (8 * ns + half),
                          "gate_f": r["gate_t50f"] - (14 * ns + half),
                          "d_r": r["d_t50r"] - (4 * ns + half), "d_f": r["d_t50f"] - (20 * ns + half)},
                "slew": {k: r[k] for k in ("gate_sr", "gate_sf", "d_sr", "d_sf")},
                "ref": [[r.get(f"ref{i}_{k}") for k in range(len(self.probes()))] for i in (0, 1)]}

    def timeline(self, cal, mpw, setup, adj):
        """Source edges for one write of 1 and one of 0, and when to read. Pin targets:
        GATE open for `mpw` (50 %-50 %), D's 50 % point `setup` before the close; source
        times = pin times minus the driver's delay and half the ramp. adj per write, from the
        previous run: [0] the GATE close source's shift (from its width miss), [1] where that
        run saw the close land against where it was meant to (D follows the real close),
        [2] how much longer than calibrated D's driver took to reach 50 % at the pin (the
        GATE edges couple into D through the input stage's Miller capacitance: a few ps)."""
        ramp, dl, sl = self.job["ramp"], cal["delay"], cal["slew"]
        ns, half = 1e-9, ramp / 2
        slow = max(sl.values())
        g_edges, d_edges, reads, closes = [(1 * ns, 0)], [], [], []
        t = 1 * ns + dl["gate_f"] + 2 * slow + 0.5 * ns + max(dl.values())
        for i, v in enumerate((1, 0)):
            opened = t + max(setup[v] - mpw, 0.0) + 2 * slow
            closed = opened + mpw
            closes.append(closed)
            g_open = opened - dl["gate_r"] - half
            g_close = max(closed - dl["gate_f"] - half + adj[i][0], g_open + 1e-12)
            d_start = closed + adj[i][1] - setup[v] - dl["d_r" if v else "d_f"] - adj[i][2] - half
            g_edges += [(g_open, 1), (g_close, 0)]
            d_edges.append((d_start, v))
            read = max(g_close + dl["gate_f"] + half, d_start + ramp) + SETTLE + 1.5 * slow
            reads.append(read)
            t = read + 0.2 * ns
        return g_edges, d_edges, reads, t, closes

    def targets(self, cal, figs, scale):
        """(mpw, {1: setup rise, 0: setup fall}) in s: the Liberty's figures looked up at the
        slews calibration measured AT THE PINS (GATE rise for the mpw; D and GATE fall for the
        setup), then scaled (scale = (setup factor, mpw factor); see `tighten`)."""
        sl, ns = cal["slew"], 1e-9
        mpw = lookup(figs["mpw"], sl["gate_sr"] / ns) * ns
        setup = {1: lookup(figs["setup_r"], sl["d_sr"] / ns, sl["gate_sf"] / ns) * ns,
                 0: lookup(figs["setup_f"], sl["d_sf"] / ns, sl["gate_sf"] / ns) * ns}
        return tighten(mpw, scale[1]), {v: tighten(x, scale[0]) for v, x in setup.items()}

    def check_meas(self, names, reads, d_edges):
        """Probe reads after each write, and where the edges landed at the pins: GATE's i-th
        pulse width, its close, D's 50 % crossing and D's lead to the close."""
        meas, h, ns = [], self.vdd / 2, 1e-9
        for i, tr in enumerate(reads):
            meas += [f".meas tran got{i}_{k} find v({n}) at={tr}" for k, n in enumerate(names)]
        for i, v in enumerate((1, 0)):
            edge = f"{'rise' if v else 'fall'}=1 td={d_edges[i][0] - 0.5 * ns}"
            meas.append(f".meas tran width{i} trig v(gate) val={h} rise={i + 1} "
                        f"targ v(gate) val={h} fall={i + 2}")
            meas.append(f".meas tran lead{i} trig v(d) val={h} {edge} targ v(gate) val={h} fall={i + 2}")
            meas.append(f".meas tran close{i} when v(gate)={h} fall={i + 2}")
            meas.append(f".meas tran dx{i} when v(d)={h} {edge}")
        return meas

    @staticmethod
    def _width_step(hist, a, w, want, slope0):
        """(source shift of the close, slope used) that moves a pulse of width `w` (close
        source shifted by `a`) to `want`: a secant on width(close shift) over the last two
        runs, else slope0; near a runt the width moves ~1.4-1.65x the shift."""
        hist.append((a, w))
        (a0, w0), (a1, w1) = (hist[-2:] if len(hist) > 1 else [(None, None)] * 2)
        slope = (w1 - w0) / (a1 - a0) if a0 is not None and a1 != a0 and w1 != w0 else slope0
        slope = min(max(slope, 0.2), 5.0)
        return (want - w) / slope, slope

    def gate_search(self, cal, mpw, setup, tol=0.5e-12, tries=GATE_TRIES):
        """Where the check's search starts (never a verdict): the same timeline with GATE's
        driver and its load alone (no latch, no D; a deck of two MOS, ~0.3 CPU-s, most of it
        loading the models, against 2-5 s with the latch), its close source moved until the
        pin's width is `mpw` within `tol`. Per write: ([close source shift, close landing -
        intended, 0], slope of width over shift at the landing). Measured on the committed
        lib/ (60 cases, 283 full base runs): the first full run missed the width by 0.1-0.6 ns
        (a runt: the pin never reaches the rail before it falls), and the search took 3-4 full
        runs to land the width and one more for the lead; from here the first full run misses
        by the latch's own load on GATE and D's Miller shift, and the second lands."""
        ramp = self.job["ramp"]
        # first step's slope 1.5: the base lib's first steps saw 1.38-1.64 (runt pulses)
        adj, hist, slope = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]], [[], []], [1.5, 1.5]
        h = self.vdd / 2
        for _ in range(tries):
            g_edges, _d, _r, tend, closes = self.timeline(cal, mpw, setup, adj)
            src = {self.pin_source("GATE"): self.pwl("GATE", 1, g_edges, ramp)}
            meas = []
            for i in (0, 1):
                meas += [f".meas tran width{i} trig v(gate) val={h} rise={i + 1} "
                         f"targ v(gate) val={h} fall={i + 2}",
                         f".meas tran close{i} when v(gate)={h} fall={i + 2}"]
            # read to the later of the second close's intent and its source edge + 2 slews
            # (a width that overshoots closes late), not through the settle the check waits
            stop = max(closes[1], g_edges[-1][0]) + 2 * max(cal["slew"].values()) + ramp
            r = self.run("gate", src, min(tend, stop), meas, gate_only=True)
            done = True
            for i in (0, 1):
                w, tc = r.get(f"width{i}"), r.get(f"close{i}")
                if w is None or tc is None:
                    adj[i][0] += mpw
                    done = False
                    continue
                step, used = 0.0, slope[i]
                if abs(mpw - w) > tol:
                    step, used = self._width_step(hist[i], adj[i][0], w, mpw, slope[i])
                    slope[i] = used
                    done = False
                adj[i][1] = tc + used * step - closes[i]
                adj[i][0] += step
            if done:
                break
        return adj, slope

    def check(self, cal, figs, scale=(1.0, 1.0), start=None, tol=2e-12, tries=8, start_pre=None):
        """One write of 1 then one of 0 at the Liberty's mpw and setup (times `scale`); the
        verdict. A slow driver's pulse is not its input pulse shifted (a runt pulse crosses
        VDD/2 late and early), and the GATE edges pull on D, so the pin's width and lead are
        measured and the sources moved until both land within `tol` of the targets. `start`:
        the source shifts another check of this bench ended with (only where the search
        begins: a scaled copy lands in fewer runs, on the same criterion). The search begins
        where `gate_search` (GATE's driver alone) lands the width; a copy begins at `start`
        moved by how far the GATE-alone landing moved between the two (start_pre: that of
        the check `start` came from). The landing criterion (`tol`, `tries`) is the same."""
        ramp, dl, ns, half = self.job["ramp"], cal["delay"], 1e-9, self.job["ramp"] / 2
        mpw, setup = self.targets(cal, figs, scale)
        names, steer = self.probes(), self.job.get("d_gates_only", True)
        pre, slope = None, [1.0, 1.0]
        if start and start_pre and start_pre["mpw"] == mpw:
            # a setup copy: the same GATE pulse as the check it starts from (its landing is
            # where this one's search begins, as before), so no GATE-alone search again
            pre, slope = start_pre["adj"], list(start_pre["slope"])
        elif self.job["driver"] != "ideal":    # an ideal source's pin is its source: no search
            pre, slope = self.gate_search(cal, mpw, setup)
        if start:
            adj = [list(a) for a in start]
            if pre and start_pre:
                for i in (0, 1):
                    adj[i][0] += pre[i][0] - start_pre["adj"][i][0]
        elif pre:
            adj = [list(a) for a in pre]
        else:
            adj = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
        hist = [[], []]
        for it in range(tries):
            g_edges, d_edges, reads, tend, closes = self.timeline(cal, mpw, setup, adj)
            src = {self.pin_source("GATE"): self.pwl("GATE", 1, g_edges, ramp),
                   self.pin_source("D"): self.pwl("D", 0, d_edges, ramp)}
            r = self.run("chk", src, tend, self.check_meas(names, reads, d_edges))
            miss = []
            for i, v in enumerate((1, 0)):
                w, tc, dx, lead = (r.get(f"{k}{i}") for k in ("width", "close", "dx", "lead"))
                if w is None or tc is None:   # a runt: never crossed VDD/2
                    adj[i][0] += mpw
                    miss.append(i)
                    continue
                step, used = 0.0, slope[i]
                if abs(mpw - w) > tol:
                    # secant on width(close shift): near a runt the width moves ~1.6x the shift
                    step, used = self._width_step(hist[i], adj[i][0], w, mpw, slope[i])
                    slope[i] = used
                    miss.append(i)
                # D's driver delay as this run saw it (a full edge: the next run's D edge,
                # placed with it, lands where meant as long as the delay holds still). A D pin
                # that is a source/drain in the cell is fought by the latch while GATE is open:
                # its crossing is the fight's, not the driver's, and D stays placed open-loop
                if steer and dx is not None:
                    adj[i][2] = dx - d_edges[i][0] - half - dl["d_r" if v else "d_f"]
                if steer and (lead is None or abs(lead - setup[v]) > tol):
                    miss.append(i)
                # the close lands at tc now and moves by the width it adds in the next run
                # (slope x step: the open edge stays; D is placed for that close). It was
                # `step`, which put D (slope - 1) x step off and cost a run per case to
                # land the lead after the width had (27 + 3 of the 60 base checks)
                adj[i][1] = tc + used * step - closes[i]
                adj[i][0] += step
            if not miss:
                break
        miss = sorted(set(miss))
        out = {"scale": {"setup": scale[0], "mpw": scale[1]},
               "mpw_ns": mpw / ns, "setup_ns": {"rise": setup[1] / ns, "fall": setup[0] / ns},
               "pin_width_ns": [r.get(f"width{i}", float("nan")) / ns for i in (0, 1)],
               "pin_lead_ns": [r.get(f"lead{i}", float("nan")) / ns for i in (0, 1)],
               "runs": it + 1, "landed": not miss, "lead_steered": steer, "writes": [], "adj": adj,
               "pre": pre and {"adj": pre, "mpw": mpw, "slope": slope}}
        for i, v in enumerate((1, 0)):
            wrong = [] if i not in miss else [f"pin timing not reached in {tries} runs"]
            wrong += off_band(names, cal["ref"][i], [r.get(f"got{i}_{k}") for k in range(len(names))],
                              self.vdd)
            out["writes"].append({"to": v, "ok": not wrong, "wrong": wrong})
        out["ok"] = all(w["ok"] for w in out["writes"])
        # a copy "fails" only as a cell: timing landed at the pins and a node ended wrong
        out["cell_failed"] = out["landed"] and not out["ok"]
        return out


def off_band(names, want, got, vdd: float) -> list[str]:
    """The nodes of one write that did not land: a node TOL x VDD or more off the value it holds
    after the safe write (or not measured at all, either side) is wrong; just inside is written."""
    return [f"{n}={'?' if g is None else f'{g:.2f}'}V(want {'?' if w is None else f'{w:.2f}'})"
            for n, w, g in zip(names, want, got, strict=True)
            if w is None or g is None or abs(g - w) >= TOL * vdd]


def tighten(x: float, f: float) -> float:
    """A Liberty figure with its margin scaled by f: x - (1 - f)|x|. For a positive figure that
    is f*x; a negative setup (D may move after the close) at f < 1 becomes more negative, so
    f < 1 always asks for less time than the Liberty does, never more (a plain 0.9*x of a
    negative setup would give D more time and could never show the check is not vacuous)."""
    return x - (1.0 - f) * abs(x)


# --tight: which copy each driver's case gets (the issue asks for "a copy at 0.9x setup or 0.9x
# mpw" per case): our inv_1 the setup copy, the kit's sg13g2_inv_1 the mpw copy, so every cell
# and corner has one of each; an ideal source (a reference run) both
TIGHT_COPY = {"inv_1": ("setup",), "sg13g2_inv_1": ("mpw",)}


def copies(scale, tight, driver="ideal") -> list[tuple[str, tuple[float, float]]]:
    """(name, (setup factor, mpw factor)) of the runs a job makes: the write at `scale` and, in
    tight mode, the driver's copies (TIGHT_COPY) with the setup or the mpw cut to `tight` x."""
    if tight is None:
        return [("base", scale)]
    cut = {"setup": (scale[0] * tight, scale[1]), "mpw": (scale[0], scale[1] * tight)}
    return [("base", scale)] + [(f"{tight:g}x {k}", cut[k])
                                for k in TIGHT_COPY.get(driver, ("setup", "mpw"))]


def run_job(job) -> dict:
    """One calibration, then the write at the job's scale and (tight mode) its copies; the
    result is the base run's, with the copies under "copies"."""
    b = Bench(job)
    cal = b.calibrate()
    runs = []
    for name, sc in copies(job["scale"], job.get("tight"), job["driver"]):
        runs.append(dict(b.check(cal, job["figs"], sc, start=runs[0]["adj"] if runs else None,
                                 start_pre=runs[0]["pre"] if runs else None), copy=name))
    for r in runs:
        del r["adj"], r["pre"]
    res = runs[0]
    res["copies"] = runs[1:]
    res.update({k: job[k] for k in ("cell", "corner", "driver", "load_pf", "load_from")})
    res["slews_ns"] = {k: v * 1e9 for k, v in cal["slew"].items()}
    res["driver_delay_ns"] = {k: v * 1e9 for k, v in cal["delay"].items()}
    return res


def tight_verdicts(results) -> list[dict]:
    """Per cell, in run order: the tight copies that failed as a cell (timing landed at the
    pins, a node wrong), and `vacuous` when none did: a check that a latch passes also with
    10 % less setup or mpw than its Liberty states at every corner and on every driver shows
    nothing (issue 21: "each with a copy at 0.9x setup or 0.9x mpw that must fail somewhere";
    per cell and corner the fast corner's small setups sit within the 20 ps guard band, and
    an mpw that is the widest over the D slews has more than 10 % over one driver's D edge).
    A copy whose timing never landed neither shows nor refutes it: listed apart."""
    out = {}
    for r in results:
        v = out.setdefault(r["cell"], {"cell": r["cell"], "corners": [], "failed": [],
                                       "unlanded": [], "n": 0, "beside_pass": 0})
        if r["corner"] not in v["corners"]:
            v["corners"].append(r["corner"])
        v["corner"] = ",".join(v["corners"])
        for c in r.get("copies", []):
            v["n"] += 1
            tag = f"{c['copy']} {r['corner']} {r['driver']}"
            if c["cell_failed"]:
                bad = [f"{1 - w['to']}->{w['to']}" for w in c["writes"] if not w["ok"]]
                # a copy failing where the full-figure write fails too shows the Liberty is
                # optimistic there, not that it is tight: said beside it (the run fails anyway)
                v["failed"].append(f"{tag} ({', '.join(bad)})" + ("" if r["ok"] else " [1.0x fails too]"))
                v["beside_pass"] += r["ok"]
            elif not c["landed"]:
                v["unlanded"].append(tag)
    for v in out.values():
        v["vacuous"] = not v["failed"]
    return list(out.values())


# ---------------------------------------------------------------- planning and CLI
def gates_only(sub, pin: str) -> bool:
    """The pin is only MOS gates in the flat cell (no source, drain or bulk): what makes a ramp
    at the pin, and the lead measured there, the driver's alone."""
    return not any(pin in (m.d, m.s, m.b) for m in sub.mos)


def latch_names(cells_dir: Path) -> list[str]:
    out = []
    for fam in LATCHES:
        f = cells_dir / f"{fam}.sp"
        if f.exists():
            out += [n for n in netlist.parse_file(f).subckts if n.startswith(f"{fam}_x")]
    return out


def plan(args, root: Path) -> list[dict]:
    from .inject import storage_nodes
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    for c in corners:
        spice.corner(c)
    drivers = [d.strip() for d in args.drivers.split(",") if d.strip()]
    if args.netlist:
        if not args.cells or "," in args.cells:
            raise KeddunError("--netlist needs exactly one --cells NAME")
        cells = [(args.cells, Path(args.netlist))]
    else:
        names = [n.strip() for n in args.cells.split(",")] if args.cells else latch_names(root / "cells")
        cells = [(n, root / "cells" / f"{n.split('_')[0]}.sp") for n in names]
    jobs = []
    for corner in corners:
        stem = spice.corner(corner).stem
        lib = Path(args.lib) if args.lib else Path(args.lib_dir) / LIB_NAME.format(stem=stem)
        if not lib.is_file():
            raise KeddunError(f"no Liberty for corner {corner}: {lib} (make lib, or --lib-dir)")
        # the netlists the Liberty was characterised on (its header: the extracted ones in
        # lib/), so the check asks the Liberty about the circuit it describes; storage nodes
        # and the D pin's connections come from the schematic (the extraction keeps its names)
        heads = {} if args.netlist else header_netlists(lib.read_text())
        for name, path in cells:
            if not path.is_file():
                raise KeddunError(f"netlist not found: {path}")
            deck = Path(heads[name]) if name in heads else path
            deck = deck if deck.is_absolute() else root / deck
            if not deck.is_file():
                raise KeddunError(f"netlist not found: {deck} (named by {lib}; make extract)")
            text, ports = subckt_text(deck, name)
            if sorted(p.upper() for p in ports) != ["D", "GATE", "Q", "VDD", "VSS"]:
                raise KeddunError(f"{deck}: {name} ports {' '.join(ports)}, want D GATE Q VDD VSS")
            figs = latch_figures(cell_group(lib, name))
            flat = netlist.parse_file(path).flatten(name)
            storage = storage_nodes(flat)
            for drv in drivers:
                job = {"cell": name, "subckt": name, "corner": corner, "driver": drv,
                       "latch_text": text, "ports": ports, "figs": figs, "storage": storage,
                       "build": str(Path(args.build).resolve()), "ramp": RAMP, "lib": str(lib),
                       "load_pf": 0.0, "load_from": "-", "tight": args.tight,
                       "d_gates_only": gates_only(flat, "D"),
                       "scale": (args.scale_setup, args.scale_mpw)}
                job["netlist"] = str(deck)
                if drv != "ideal":
                    job["driver_text"] = driver_text(drv, root, heads.get("inv_1"))
                    dlib = (lib if drv == "inv_1" else kit.kit_path(KIT_LIB.format(stem=stem)))
                    job["load_pf"], job["load_from"] = max_cap(cell_group(dlib, drv))
                jobs.append(job)
    return jobs


def add_arguments(p):
    p.add_argument("--cells", help="comma list of latch subckts (default: every latch in cells/)")
    p.add_argument("--netlist", help="a netlist holding the one cell in --cells (e.g. a damaged copy)")
    p.add_argument("--corners", default="typ,slow,fast", help="comma list (default typ,slow,fast)")
    p.add_argument("--drivers", default=",".join(DRIVERS),
                   help=f"comma list of inv_1, sg13g2_inv_1, ideal (default {','.join(DRIVERS)})")
    p.add_argument("--lib-dir", default="lib", help="where keddun_tall_<corner>.lib are (default lib)")
    p.add_argument("--lib", help="one Liberty file for every corner given (instead of --lib-dir)")
    p.add_argument("--build", default="build", help="scratch directory (default build)")
    p.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default 2)")
    p.add_argument("--json", help="write the results here")
    p.add_argument("--report", help="write the report as markdown here (sign-off: build/views/report/writecheck.md)")
    p.add_argument("--scale-setup", type=float, default=1.0, metavar="F",
                   help="give each write the Liberty setup with its margin scaled by F: F x setup, "
                        "or (2-F) x a negative one, so F < 1 is always tighter (default 1)")
    p.add_argument("--scale-mpw", type=float, default=1.0, metavar="F",
                   help="give each write F x the Liberty min_pulse_width (default 1)")
    p.add_argument("--tight", type=float, nargs="?", const=TIGHT, default=None, metavar="F",
                   help=f"also run every case with F x setup and with F x mpw (default F {TIGHT}); "
                        "each cell must fail one of them at some corner, else it is vacuous")


def _row(r) -> str:
    s = r["slews_ns"]
    return (f"| {r['cell']} | {r['corner']} | {r['driver']} | {r['load_pf'] * 1000:.0f} | "
            f"{s['gate_sr']:.3f}/{s['gate_sf']:.3f} | {s['d_sr']:.3f}/{s['d_sf']:.3f} | {r['mpw_ns']:.3f} | "
            f"{r['setup_ns']['rise']:.3f}/{r['setup_ns']['fall']:.3f} | "
            f"{r['pin_width_ns'][0]:.3f}, {r['pin_width_ns'][1]:.3f} / {r['pin_lead_ns'][0]:.3f}, "
            f"{r['pin_lead_ns'][1]:.3f} | {' | '.join('ok' if w['ok'] else 'FAIL' for w in r['writes'])} |")


def _fails(r, what) -> list[str]:
    return [f"FAIL {r['cell']} {r['corner']} {r['driver']} {what}write {1 - w['to']}->{w['to']}: "
            f"{' '.join(w['wrong'])}" for w in r["writes"] if not w["ok"]]


def report(results, args) -> tuple[list[str], bool]:
    """The report's lines (deterministic: no times) and whether the run passed."""
    sc = (args.scale_setup, args.scale_mpw)
    at = "1.0x" if sc == (1.0, 1.0) else f"setup x{sc[0]:g} mpw x{sc[1]:g}"
    head = ("| cell | corner | driver | load fF | GATE slew r/f ns | D slew r/f ns | mpw ns | setup r/f ns "
            "| at the pins: width / lead r, f ns | 0->1 | 1->0 |\n|---|---|---|---|---|---|---|---|---|---|---|")
    lines = [f"writes at {at}:", head] + [_row(r) for r in results]
    bad = [r for r in results if not r["ok"]]
    for r in bad:
        lines += _fails(r, "")
    lines += sorted({f"note: {r['driver']} load {r['load_pf'] * 1000:.0f} fF: {r['load_from']}"
                     for r in results if r["driver"] != "ideal"})
    lines += sorted({f"note: {r['cell']}: D is a source/drain in the cell (the latch fights the driver): "
                     "D placed open-loop from its calibrated delay, its lead at the pin not steered"
                     for r in results if not r["lead_steered"]})
    summary = f"writecheck: {len(results) - len(bad)}/{len(results)} write at {at}"
    vac = []
    if args.tight is not None:
        cp = [dict(c, **{k: r[k] for k in ("cell", "corner", "driver", "load_pf", "slews_ns")})
              for r in results for c in r["copies"]]
        lines += ["", f"copies at {args.tight:g}x setup (inv_1) and at {args.tight:g}x mpw (sg13g2_inv_1; "
                  "one of them must fail somewhere for each cell):", head.replace("| cell |", "| copy | cell |", 1)
                  .replace("|---|", "|---|---|", 1)]
        lines += [f"| {c['copy']} " + _row(c) for c in cp]
        for c in cp:
            lines += [f for f in _fails(c, f"{c['copy']} ") if c["cell_failed"]]
        for v in tight_verdicts(results):
            what = "; ".join(v["failed"]) if v["failed"] else f"VACUOUS: every copy writes ({v['n']})"
            un = f" (timing not landed, counted as neither: {'; '.join(v['unlanded'])})" if v["unlanded"] else ""
            lines.append(f"tight {v['cell']} {v['corner']}: {'fails at ' if v['failed'] else ''}{what}{un}")
        vac = [f"{v['cell']} {v['corner']}" for v in tight_verdicts(results) if v["vacuous"]]
        nf = len(tight_verdicts(results)) - len(vac)
        beside = sum(v["beside_pass"] > 0 for v in tight_verdicts(results))
        summary += (f"; {args.tight:g}x copies fail somewhere for {nf}/{nf + len(vac)} cells "
                    f"({beside} of them on a driver whose 1.0x write passes)"
                    + (f", vacuous: {', '.join(vac)}" if vac else ""))
    return lines + [summary], not bad and not vac


def command(args) -> str:
    """This run's command line as the report names it: every option that decides its figures (not
    --jobs, --build, --json or --report)."""
    c = ["python -m keddun.writecheck"]
    c += ["--tight" if args.tight == TIGHT else f"--tight {args.tight:g}"] if args.tight is not None else []
    for opt, val, dflt in (("--cells", args.cells, None), ("--netlist", args.netlist, None),
                           ("--corners", args.corners, "typ,slow,fast"), ("--drivers", args.drivers, ",".join(DRIVERS)),
                           ("--lib-dir", args.lib_dir, "lib"), ("--lib", args.lib, None),
                           ("--scale-setup", args.scale_setup, 1.0), ("--scale-mpw", args.scale_mpw, 1.0)):
        if val != dflt:
            c.append(f"{opt} {val:g}" if isinstance(val, float) else f"{opt} {val}")
    return " ".join(c)


def report_md(lines: list[str], cmd: str) -> str:
    """The committed view (report/writecheck.md, through build/views): report()'s lines, which hold
    no time, under a head naming the command; a blank line around each table, as markdown wants."""
    body = []
    for k, ln in enumerate(lines):
        table, before = ln.startswith("|"), k > 0 and lines[k - 1].startswith("|")
        if table != before and k > 0 and body[-1] != "":
            body.append("")
        body.append(ln)
    return "\n".join(["# Latch writes at the Liberty's own setup and min pulse width (keddun.writecheck)", "",
                      f"Generated by `{cmd}` (sign-off stage 6; `make views-commit` copies it to "
                      "report/writecheck.md); do not edit.", "", *body]) + "\n"


def run(args) -> int:
    t0 = time.time()
    root = Path.cwd()
    jobs = plan(args, root)
    # every deck in a folder of this run's own, gone when it ends well (kept and named on a failure)
    with kit.scratch(Path(args.build) / "spice", "writecheck") as tmp:
        for job in jobs:
            job["build"] = str(tmp)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(run_job, jobs))
    lines, ok = report(results, args)
    print("\n".join(lines))
    if args.report:
        kit.atomic_write(args.report, report_md(lines, command(args)))
    # the time goes to stderr: stdout is the same on every run of the same inputs
    print(f"writecheck: {len(jobs)} cases, {time.time() - t0:.1f} s", file=sys.stderr)
    if args.json:
        kit.atomic_write(args.json, json.dumps({"results": results, "ok": ok,
                                                "tight": tight_verdicts(results) if args.tight else None},
                                               indent=1) + "\n")
    return 0 if ok else 1


def main(argv=None) -> int:
    """`python -m keddun.writecheck ...`: its own parser, the CLI's one-line error path (exit 2)."""
    from .cli import module_main
    return module_main("writecheck", argv)


if __name__ == "__main__":
    sys.exit(main())
