"""`keddun lib`: characterise every cell with ngspice and write Liberty (NLDM) per corner.

One bench shape serves every measurement: each input pin is a PWL source built as a sum
of linear ramps (so two edges may overlap, e.g. a runt GATE pulse), the output carries a
load capacitor, and VDD is a source whose current gives internal energy and leakage.
Arcs are sequences of input "phases"; a phase marked 'r'/'f' is one measured output edge.
Latch timing checks (setup/hold to the closing GATE edge, min pulse width) are bisected on
the final value of Q. Jobs run in worker processes, each with one libngspice Session.

Conventions (same as the kit's sg13g2_stdcell Liberty): slews are 20-80 % with
slew_derate_from_library 1 (a table slew is the 20-80 % time itself; our ramps are linear,
so the full 0-100 % ramp is slew / 0.6), delays 50 %-50 %, ns / pF / pJ / uA / pW.
"""
from __future__ import annotations

import argparse
import math
import os
import pickle
import re
import sys
import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from . import KeddunError, catalog, kit, liberty, spice

PREFIX = ""                  # Liberty cell name = subckt name = LEF/GDS/Verilog name
ROW_H = 5.04                 # um, our tall row
SITE_W = 0.48                # um
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# the kit's Liberty corners (keddun/spice.py: typ, slow, fast); the file and library names come
# from Corner.stem, the kit's own naming (sg13g2_stdcell_<stem>.lib), so there is one copy of it
CORNERS = dict(spice.CORNERS)
LIB_NAME = {k: f"keddun_tall_{c.stem}" for k, c in CORNERS.items()}

# A fresh run of the same netlists on this machine must land within these of the committed
# Liberty (liberty.compare): timing checks are searched to CHECK_TOL, table values carry 6 digits.
LIMIT_CORNER = "slow"   # the corner whose transition tables set every max_capacitance

FRESH_RTOL = 0.01
FRESH_ATOL = 1e-5       # in the file's units (ns, pF, pJ, pW): the last printed digits
CHECK_TOL = 6e-12       # setup/hold/mpw: the pass side of a bracket this wide (conservative)
FRESH_ATOL_TABLES = {k: CHECK_TOL * 1e9 + 0.001 for k in ("rise_constraint", "fall_constraint")}

SIDE_SLEW = 0.05e-9          # slew of non-related inputs (s): they only set state
LEAK_PHASE = 1e-6            # mid-stack nodes leak to their final level over ~1 us
STATIC_POINTS = 2000   # leakage within 0.3 % of 20000 points (hrld_x1, maj3_x1)


# ---------------------------------------------------------------- cell descriptions
@dataclass
class Arc:
    related: str
    sense: str                         # positive_unate / negative_unate / non_unate
    ttype: str                         # combinational / rising_edge / clear
    phases: list                       # [(changes dict, mark)], mark in '', 'r', 'f', 'pr', 'pf', 'w'
    when: str = ""
    later: list | None = None          # phases for every load but the first (see job_arc)


@dataclass
class Cell:
    name: str                          # subckt
    kind: str                          # comb / latch / ff / tie / phys
    file: str = ""                     # cells/*.sp
    inputs: list = field(default_factory=list)
    output: str = ""
    function: str | None = None
    three_state: str | None = None
    arcs: list = field(default_factory=list)
    leak: list = field(default_factory=list)   # phases visiting every state
    dont_use: bool = False
    note: str = ""


def _ph(*items):
    """phases from (changes, mark) tuples or bare dicts."""
    return [it if isinstance(it, tuple) else (it, "") for it in items]


def _unate(pin, sense, side=None):
    side = dict(side or {})
    r, f = ("r", "f") if sense == "positive_unate" else ("f", "r")
    return Arc(pin, sense, "combinational", _ph({pin: 0, **side}, ({pin: 1}, r), ({pin: 0}, f)))


def _ce_arc(a, b, fixed=None):
    # C-element: Y = !A only once A == B; prime B to the final value first
    fx = dict(fixed or {})
    return Arc(a, "negative_unate", "combinational",
               _ph({a: 1, b: 1, **fx}, {b: 0}, ({a: 0}, "r"), {b: 1}, ({a: 1}, "f")))


_CE_LEAK = lambda fx=None: _ph({"A": 0, "B": 0, **(fx or {})}, {"A": 1}, {"B": 1}, {"A": 0},
                               {"B": 0}, {"B": 1}, {"A": 1}, {"B": 0})


def _gray(pins, fixed=None):
    out, prev = [], None
    for k in range(1 << len(pins)):
        g = k ^ (k >> 1)
        st = {p: (g >> i) & 1 for i, p in enumerate(pins)}
        out.append(({**st, **(fixed or {})} if prev is None else
                    {p: v for p, v in st.items() if prev[p] != v}, ""))
        prev = st
    return out


def _cell(name, **kw) -> Cell:
    """A Cell whose pins, kind, netlist file and Liberty function come from keddun/catalog.py
    (the intent shared with the Verilog, datasheet and equivalence checks); kw adds what
    only characterisation needs: arcs, leakage sequence, dont_use, a note."""
    fam = catalog.family_of(name)
    kind = {"hold": "comb"}.get(fam.kind, fam.kind)
    f = _FILES.get(name)
    if f is None and fam.kind != "phys":
        _FILES.update({n: p.name for n, p in catalog.netlist_cells(_CELLS_DIR).items()})
        f = _FILES.get(name)
        if f is None:
            raise KeddunError(f"no .subckt {name} in {_CELLS_DIR}/*.sp")
    base = dict(kind=kind, file=f or "", inputs=list(fam.inputs), output=fam.output or "",
                function={"latch": "IQ", "ff": "IQ"}.get(fam.kind, fam.function or None))
    return Cell(name, **{**base, **kw})


_FILES: dict = {}
_CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"


def _latch(name):
    d_arc = Arc("D", "positive_unate", "combinational",
                _ph({"GATE": 1, "D": 0}, ({"D": 1}, "r"), ({"D": 0}, "f")))
    g_arc = Arc("GATE", "non_unate", "rising_edge",
                # (the empty phase after the write of 1: its window ends once Q has settled,
                # while the storage nodes still draw current for a while; the next energy's
                # baseline is taken just before its edge, so it waits one state phase)
                _ph({"GATE": 1, "D": 0}, ({"GATE": 0}, "pf"), {"D": 1}, ({"GATE": 1}, "r"), {},
                    ({"GATE": 0}, "pf"), ({"GATE": 1}, "pr"), {"GATE": 0}, {"D": 0},
                    ({"GATE": 1}, "f")),
                # the Liberty takes GATE's no-output-change energies ('pf', 'pr') from the
                # first load only (they do not see the load): the rest skip the extra toggle
                later=_ph({"GATE": 1, "D": 0}, {"GATE": 0}, {"D": 1}, ({"GATE": 1}, "r"),
                          {"GATE": 0}, {"D": 0}, ({"GATE": 1}, "f")))
    leak = _ph({"GATE": 1, "D": 0}, {"GATE": 0}, {"D": 1}, {"GATE": 1}, {"GATE": 0}, {"D": 0})
    return _cell(name, arcs=[d_arc, g_arc], leak=leak)


# flip-flop pins by role (the kit's sg13g2_dfrbp_1 naming, which catalog's "ff" family uses)
FF_D, FF_CLK, FF_RB = "D", "CLK", "RESET_B"


def _ff(name, **kw):
    """A positive-edge D flip-flop with active-low asynchronous reset (catalog kind "ff").
    Every bench starts from its DC point with RESET_B low (Q = 0, both latches reset), so no
    run depends on an undetermined initial state."""
    d, ck, rb = FF_D, FF_CLK, FF_RB
    reset = {ck: 0, d: 0, rb: 0}
    ck_arc = Arc(ck, "non_unate", "rising_edge",
                 _ph(reset, {rb: 1}, ({ck: 1}, "pr"), ({ck: 0}, "pf"), {d: 1}, ({ck: 1}, "r"),
                     {ck: 0}, {d: 0}, ({ck: 1}, "f")),
                 # CLK's no-output-change energies ('pr', 'pf') from the first load only
                 later=_ph(reset, {rb: 1}, {d: 1}, ({ck: 1}, "r"), {ck: 0}, {d: 0},
                           ({ck: 1}, "f")))
    # clear: Q = 1 clocked in (a 'w' phase: a full output window, nothing measured), then
    # RESET_B falls; Q falls with it, so positive_unate (as the kit's dfrbp: clear, fall only)
    clr = Arc(rb, "positive_unate", "clear",
              _ph({ck: 0, d: 1, rb: 0}, {rb: 1}, ({ck: 1}, "w"), {ck: 0}, ({rb: 0}, "f")))
    leak = _ph(reset, {rb: 1}, {ck: 1}, {d: 1}, {ck: 0}, {ck: 1}, {d: 0}, {ck: 0}, {rb: 0})
    try:
        return _cell(name, arcs=[ck_arc, clr], leak=leak, **kw)
    except KeddunError:
        # a test netlist given with --netlist before cells/ has the cell (see cell_table)
        return Cell(name, "ff", inputs=[d, ck, rb], output="Q", function="IQ",
                    arcs=[ck_arc, clr], leak=leak, **kw)


def cell_table(extra=()) -> dict[str, Cell]:
    """Every cell of the library; `extra` adds named cells of a sequential catalog family
    (kind "ff") whose netlist comes from --netlist (a test netlist before cells/ has one)."""
    c = {}
    for n in ("inv_1", "inv_2"):
        c[n] = _cell(n, arcs=[_unate("A", "negative_unate")], leak=_gray(["A"]))
    c["buf_2"] = _cell("buf_2", arcs=[_unate("A", "positive_unate")], leak=_gray(["A"]))
    c["tiehi"] = _cell("tiehi", leak=_ph({}))
    c["tielo"] = _cell("tielo", leak=_ph({}))
    for x in ("x1", "x2"):
        c[f"ce2_{x}"] = _cell(f"ce2_{x}", arcs=[_ce_arc("A", "B"), _ce_arc("B", "A")],
                              leak=_CE_LEAK(),
                              note="C-element: Y = !A when A == B, else holds (no Liberty function)")
        en = {"CLK": 0, "NCK": 1}
        c[f"cgce2_{x}"] = _cell(f"cgce2_{x}", arcs=[_ce_arc("A", "B", en), _ce_arc("B", "A", en)],
                                leak=_CE_LEAK(en), dont_use=True,
                                note="clock-gated C-element, arcs with CLK=0 NCK=1 only")
        c[f"maj3_{x}"] = _cell(f"maj3_{x}", arcs=_comb_arcs(catalog.family_of(f"maj3_{x}")),
                               leak=_gray(["A", "B", "C"]))
        # Liberty has no "holds" for a combinational cell: the filter is a buffer whose
        # output floats (three_state) outside its enable, which is what STA needs of it
        c[f"setf_{x}"] = _cell(f"setf_{x}", function="A", three_state="!CLK|NCK",
                               arcs=[_unate("A", "positive_unate", {"CLK": 1, "NCK": 0})],
                               leak=_ph({"A": 0, "CLK": 1, "NCK": 0}, {"A": 1},
                                        {"CLK": 0, "NCK": 1}, {"A": 0}), dont_use=True,
                               note="SET filter, enabled while CLK=1 NCK=0; no enable arcs")
        for lt in ("hrld", "rfc", "dice", "tmr", "hrldf"):
            c[f"{lt}_{x}"] = _latch(f"{lt}_{x}")
    _FILES.update({n: p.name for n, p in catalog.netlist_cells(_CELLS_DIR).items()})
    for n in sorted(set(_FILES) | set(extra)):
        try:
            kind = catalog.family_of(n).kind
        except KeddunError:
            continue
        # the flip-flops of cells/ are not characterised yet: on its extracted netlist the
        # setup search of dffr_x1 at typ found no passing point at one point of the kit's 4x4
        # grid (its schematic passes), UNMET.md dffr-lib; a test netlist given with --netlist
        # (extra) still goes through the flip-flop benches
        if kind == "ff" and n not in c and n in extra:
            c[n] = _ff(n)
        elif kind == "comb" and n not in c:
            # the issue 15 gates, inv_4, buf_4, clkbuf_4: arcs from the catalog function,
            # leakage over every input state
            fam = catalog.family_of(n)
            c[n] = _cell(n, arcs=_comb_arcs(fam), leak=_gray(list(fam.inputs)))
    for n in catalog.PHYSICAL:
        c[n] = _cell(n)
    return c


def _comb_arcs(fam) -> list[Arc]:
    """Every input -> output arc of a combinational family: one per sensitising assignment of
    the other inputs (catalog.sensitising), each with that state's own sense. One state
    measured alone stood for all of them before issue 21, and the state it picked was not the
    slow one (mux2_1 S with A0=1 A1=0 1.3x slower than its table, aoi21_1 B1 1.29x, xor2_1
    held the slow state, optimistic for min delay). A pin with one sensitising state keeps
    one arc without `when`; with more, each arc carries its state as `when` (the kit's
    sg13g2_mux2_1 S) and the Liberty writer adds the default arc holding the slowest."""
    arcs = []
    for pin in fam.inputs:
        sides = catalog.sensitising(fam, pin)
        for side, sense in sides:
            arc = _unate(pin, sense, side)
            if len(sides) > 1:
                arc.when = liberty.when_expr(side, list(fam.inputs))
            arcs.append(arc)
    return arcs


# ---------------------------------------------------------------- kit grid
def _index(text, template, which):
    m = re.search(r"template\s*\(\s*" + template + r"\s*\)\s*\{(.*?)\}", text, re.S)
    if not m:
        raise KeddunError(f"kit Liberty has no template {template}")
    v = re.search(which + r'\s*\(\s*"([^"]*)"', m.group(1))
    return [float(x) for x in v.group(1).split(",")]


def kit_grid(pdk_root=None) -> dict:
    """index values (ns, pF) of the kit's delay, constraint and mpw templates."""
    text = kit.kit_path(KIT_LIB, pdk_root).read_text()
    return {"slew": _index(text, "TIMING_DELAY_7x7ds1", "index_1"),
            "load": _index(text, "TIMING_DELAY_7x7ds1", "index_2"),
            "cslew": _index(text, "CONSTRAINT_4x4", "index_1"),
            "mpw": _index(text, "mpw_CONSTRAINT_4x4", "index_1")}


def reduce_grid(g: dict, n: int, nc: int = 0) -> dict:
    """n points of each delay index, nc of each constraint index (first, last, evenly
    between; 0 keeps the kit's): a stated shortcut for CI and quick runs."""
    def pick(v, k):
        k = min(k, len(v))
        return [v[round(i * (len(v) - 1) / (k - 1))] for i in range(k)] if k > 1 else [v[0]]
    n = n or len(g["slew"])
    nc = nc or len(g["cslew"])
    return {"slew": pick(g["slew"], n), "load": pick(g["load"], n),
            "cslew": pick(g["cslew"], nc), "mpw": pick(g["mpw"], nc)}


# ---------------------------------------------------------------- netlists and areas
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def subckt_ports(text: str, name: str) -> list[str]:
    for m in _SUBCKT.finditer(text):
        if m.group(1).lower() == name.lower():
            return [p for p in m.group(2).split() if "=" not in p]
    raise KeddunError(f"no .subckt {name} in netlist")


def cell_width(root: Path, cell: Cell, netlist=None) -> tuple[float, bool]:
    """(width um, measured?) from build/cells/NAME/NAME.lef, else a device-count estimate
    (from cells/*.sp, or from `netlist` for a cell that is not there yet)."""
    lef = root / "build/cells" / cell.name / f"{cell.name}.lef"
    if lef.exists():
        sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M)
        for w, h in sizes[::-1]:      # the MACRO's SIZE comes after the SITE's
            return float(w), True
    if cell.kind == "phys":
        n = {"TAP": 1, "FILL1": 1, "FILL2": 2, "FILL4": 4}[cell.name]
        return n * SITE_W, False
    # estimate: one gate column per P/N pair plus one contact column, on the site grid
    text = (root / "cells" / cell.file if cell.file else root / netlist).read_text()
    body = re.search(rf"\.subckt\s+{cell.name}\b(.*?)\.ends", text, re.S | re.I).group(1)
    nm = len(re.findall(r"^\s*M", body, re.M))
    cols = (nm + 1) // 2 + 1
    return round(cols * SITE_W * 2, 2), False


# ---------------------------------------------------------------- stimulus
def pwl(v0: float, ramps: list[tuple[float, float, float]]) -> list[tuple[float, float]]:
    """Points of v0 + sum of ramps (start, delta, duration): overlapping edges add up."""
    ts = sorted({0.0, *[s for s, _, _ in ramps], *[s + d for s, _, d in ramps]})
    def at(t):
        return v0 + sum(dv * min(max((t - s) / d, 0.0), 1.0) for s, dv, d in ramps)
    return [(t, at(t)) for t in ts]


def phase_ramps(phases, vdd, T, related, slew, short=None):
    """Phase list -> (initial values, ramps per pin, phase boundaries). A phase lasts T;
    with `short`, a phase without an output edge (it sets state, or measures the energy of
    an input edge that leaves the output alone: 'pr'/'pf') lasts its longest input ramp +
    short instead, since T is sized for the output's worst load."""
    init = dict(phases[0][0])
    cur = dict(init)
    ramps = {p: [] for p in init}
    def full(mark):     # only an output edge ('w': one that is not measured) needs the
        return short is None or mark in ("r", "f", "w")    # load-sized window
    bounds = [0.0, T if full(phases[0][1]) else short]
    for ch, mark in phases[1:]:
        t0, longest = bounds[-1], 0.0
        for p, v in ch.items():
            if cur.get(p) == v:
                continue
            r = (slew if p == related else SIDE_SLEW) / 0.6
            ramps.setdefault(p, []).append((t0, (v - cur.get(p, 0)) * vdd, r))
            cur[p] = v
            longest = max(longest, r)
        bounds.append(t0 + (T if full(mark) else longest + short))
    return {p: v * vdd for p, v in init.items()}, ramps, bounds


# ---------------------------------------------------------------- worker side
_W: dict = {}


def _worker_init(build: str, pdk_root):
    # one simulator per process: OpenMP threads inside libngspice would only fight the pool
    os.environ["OMP_NUM_THREADS"] = "1"
    d = spice.run_dir(Path(build).resolve(), f"char{os.getpid()}", pdk_root)
    _W["dir"] = d
    _W["sess"] = spice.Session(d, pdk_root)
    # ngspice's OpenMP device loop defaults to several threads that spin-wait; with a
    # process per core they only steal time (measured 8x slower wall on a loaded machine)
    _W["sess"].cmd("set num_threads=1")
    _W["key"] = None
    _W["trtol"] = None
    _W["pdk_root"] = pdk_root


def _deck(job) -> str:
    c = CORNERS[job["corner"]]
    text = Path(job["netlist"]).read_text()
    ports = subckt_ports(text, job["subckt"])
    lines = [f"* keddun characterisation bench: {job['subckt']} {c.name}",
             spice.model_lines(c, _W.get("pdk_root")).rstrip(), f".options reltol={DECK_RELTOL:g} method=gear",
             spice.deck_cell_text(text).rstrip(),
             f"VVDD VDD 0 {c.vdd}", "VVSS VSS 0 0"]
    for p in job["inputs"]:
        lines.append(f"V{p} {p} 0 PWL(0 0 1n 0)")
    lines.append(f"X1 {' '.join(ports)} {job['subckt']}")
    if job["output"]:
        lines.append(f"CL {job['output']} 0 1f")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _deck_key(job) -> tuple:
    return (job["netlist"], job["subckt"], job["corner"])


def _ensure_deck(job, nodeset=None):
    """the job's bench loaded in this worker's session; nodeset (state, [(node, V)]): the
    same bench with .nodeset at the DC operating point of that input state (_op_nodeset)."""
    key = _deck_key(job) + (nodeset and nodeset[0],)
    if _W["key"] == key:
        return
    s = _W["sess"]
    if _W["key"] is not None:
        s.cmd("remcirc")
    text = _deck(job)
    if nodeset:
        pairs = [f"v({n})={v:.9g}" for n, v in nodeset[1]]
        text = text.replace("\n.end\n", "".join(f"\n.nodeset {' '.join(pairs[i:i + 8])}"
                                                 for i in range(0, len(pairs), 8)) + "\n.end\n")
    path = _W["dir"] / "bench.cir"
    path.write_text(text)
    s.load(path)
    _W["key"] = key
    _W["trtol"] = None      # a new circuit starts from its deck's options


def _drop_deck():
    if _W["key"] is not None:
        _W["sess"].cmd("remcirc")
        _W["key"] = None


def _op_nodeset(job, start):
    """Give the bench the DC operating point of the input state `start` (source V) as
    .nodeset, once per job and state. The timing-check benches start every run from one DC
    state whose operating point ngspice's direct Newton does not find on these decks: it
    gives up after itl1 iterations and steps gmin from zero, about a fifth of a pass/fail run.
    From a nodeset at the solution the direct Newton converges in a few steps to the same
    point (node voltages within ~1e-9 V). The nodeset comes from that same gmin stepping from
    zero on the plain bench (noopiter skips only the attempt that fails), so it depends on
    the job alone, not on what the worker ran before."""
    state = tuple(sorted((p, round(v, 9)) for p, v in start.items()))
    if _W["key"] == _deck_key(job) + (state,):
        return
    _ensure_deck(job)
    _check_tol(job)
    s = _W["sess"]
    for p, v in start.items():
        s.cmd(f"alter @v{p.lower()}[pwl] = [ 0 {v:.9g} 1 {v:.9g} ]")
    s.cmd("option noopiter")
    mark = s.lines          # this op's own messages (Session.errors reads from a line count)
    s.cmd("op")
    err = s.errors(mark)
    if err:
        raise KeddunError(f"{job['subckt']} {job['corner']}: operating point failed: {err}")
    volts = [(n, float(s.vec(n)[0])) for n in s.vector_names() if "#" not in n]
    s.cmd("destroy all")
    _ensure_deck(job, (state, volts))
    _check_tol(job)


ALTER_MAX = 1024    # ngspice's command line (shared library): a longer `alter` is cut silently
                    # (measured: 1012 characters kept, 1037 cut to a vector of shifted pairs)


def _sim(job, init, ramps, cl, tstop, points=3000, step=None, quiet=()):
    """One transient: every input an ideal source at its pin; returns time, output, VDD
    current and every input source's voltage and current. quiet: intervals without an input
    edge where the time step may grow past `step` (spice.Session.tran)."""
    s = _W["sess"]
    if job.get("op_once"):
        _op_nodeset(job, {p: init.get(p, 0.0) for p in job["inputs"]})
    for p in job["inputs"]:
        pts = pwl(init.get(p, 0.0), ramps.get(p, []))
        if pts[-1][0] < tstop:
            pts.append((tstop, pts[-1][1]))
        # (levels rounded to 1 nV: a ramp's end is VDD plus rounding noise, 17 characters)
        cmd = f"alter @v{p.lower()}[pwl] = [ " + " ".join(f"{t:.6e} {round(v, 9):.6g}" for t, v in pts) + " ]"
        if len(cmd) >= ALTER_MAX:
            raise KeddunError(f"{job['subckt']}: the PWL of {p} needs {len(cmd)} characters; ngspice "
                              f"cuts a command at {ALTER_MAX} (a cut vector shifts time into voltage)")
        s.cmd(cmd)
    if job["output"]:
        s.cmd(f"alter cl = {max(cl, 1e-18):.6e}")
    step = step or max(10e-12, tstop / points)
    vecs = ([job["output"].lower()] if job["output"] else []) + job.get("storage", []) + ["vvdd#branch"] + \
        [f"v{p.lower()}#branch" for p in job["inputs"]] + [p.lower() for p in job["inputs"]]
    o = s.tran(f"{step:.3e}", f"{tstop:.4e}", vecs, quiet)
    return o


def _cross(t, v, level, t0, t1, rising):
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg = v[i0:i1 + 1] - level
    idx = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0) if rising else (seg[:-1] > 0) & (seg[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    k = i0 + idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _energy(o, pins, vdd, t0, t1):
    """Energy from VDD and from every input source in [t0, t1] above the static power
    just before t0 (J). Input sources count because a pass-gate output (hrld's TG2 to Q)
    is charged from D, not from the cell's VDD, also when GATE is the switching pin."""
    t = o["time"]
    p = -o["vvdd#branch"] * vdd
    for pin in pins:
        p = p - o[pin.lower()] * o[f"v{pin.lower()}#branch"]
    m = (t >= t0) & (t <= t1)
    base = np.interp(t0 - 1e-12, t, p)
    return float(np.trapezoid(p[m], t[m]) - base * (t[m][-1] - t[m][0]))


# Arc windows: a phase lasts T = full input ramp + ARC_T0 + load x ARC_T_PER_F and is
# lengthened (x2.5) until the output has settled within SETTLED x VDD, so T may start short.
# The time step comes from the window's settling part and the input ramp (_arc_step), not
# from a point count over a window sized for the worst load (see README, Liberty accuracy).
ARC_T0 = 0.4e-9
ARC_T_PER_F = 25e-9 / 1e-12
STEPS_PER_PHASE = 40
ARC_TRTOL = 1        # tight truncation-error control puts the time points on the edges, so
                     # the settling part of a window needs only STEPS_PER_PHASE of them
STEP_MIN = 1e-12
STATE_PHASE = 1e-9   # after its last input ramp, a phase without an output edge
STEPS_PER_RAMP = 300
SETTLED = 0.02


def _arc_step(T, slew):
    """the larger of: the settling part of the window / STEPS_PER_PHASE, the input ramp /
    STEPS_PER_RAMP (a slow input makes a slow output; 10x finer steps moved the delays
    under 2 %), and STEP_MIN."""
    ramp = slew / 0.6
    return max(STEP_MIN, (T - ramp) / STEPS_PER_PHASE, ramp / STEPS_PER_RAMP)


DECK_RELTOL = 1e-4     # arcs, leakage and pin caps
CHECK_RELTOL = 1e-4    # the pass/fail runs of the timing checks (see README, Liberty speed)


def _trtol(v, reltol=DECK_RELTOL):
    """ngspice's truncation-error factor and relative tolerance for the next runs (kept
    per session)."""
    if _W.get("trtol") != (v, reltol):
        _W["sess"].cmd(f"option trtol={v}")
        _W["sess"].cmd(f"option reltol={reltol:g}")
        _W["trtol"] = (v, reltol)


CHECK_TRTOL = 1     # the pass/fail runs: at trtol 7 (ngspice's default) and their step a
                    # glitch at dice_x1's typ hold edge was missed that 1 ps steps show, at
                    # trtol 1 the same step agrees with 1 ps at about the same CPU


def _check_tol(job):
    """the options of a timing-check job (job["reltol"] overrides, for accuracy studies)."""
    _trtol(CHECK_TRTOL, job.get("reltol", CHECK_RELTOL))


def job_arc(job):
    """One row of an arc's tables: fixed input slew, every load. Times in s."""
    _ensure_deck(job)
    _trtol(ARC_TRTOL)
    vdd = CORNERS[job["corner"]].vdd
    slew, rel, out = job["slew"], job["related"], job["output"]
    rows, extra = [], 0.0
    for k_load, cl in enumerate(job["loads"]):
        phases = job["phases"] if k_load == 0 or not job.get("later") else job["later"]
        # a window that had to grow for one load (a slow cell: hrldf's SET filter delays Q
        # ~0.5 ns) starts the next, larger load with the same extra time instead of failing again
        base = slew / 0.6 + ARC_T0 + cl * ARC_T_PER_F
        T = base + extra
        for _try in range(3):
            init, ramps, bounds = phase_ramps(phases, vdd, T, rel, slew, STATE_PHASE)
            o = _sim(job, init, ramps, cl, bounds[-1], step=_arc_step(T, slew))
            t, v = o["time"], o[out.lower()]
            res, ok = {}, True
            for k, (_, mark) in enumerate(phases):
                if not mark or mark == "w":
                    continue
                t0, t1 = bounds[k], bounds[k + 1]
                e = _energy(o, job["inputs"], vdd, t0, t1)
                if mark in ("pr", "pf"):
                    res.setdefault(mark, []).append(e)
                    continue
                rising = mark == "r"
                end = np.interp(t1 - 1e-12, t, v)
                if abs(end - (vdd if rising else 0.0)) > SETTLED * vdd:
                    ok = False
                    break
                t50 = _cross(t, v, 0.5 * vdd, t0, t1, rising)
                ta, tb = (_cross(t, v, f * vdd, t0, t1, rising) for f in ((0.2, 0.8) if rising else (0.8, 0.2)))
                if None in (t50, ta, tb):
                    raise KeddunError(f"{job['subckt']} {rel}: output never crossed in phase {k}")
                e_int = e - (cl * vdd * vdd if rising else 0.0)
                res[mark] = (t50 - (t0 + slew / 0.6 / 2), tb - ta, e_int)
            if ok:
                extra = max(extra, T - base)
                break
            T *= 2.5
        else:
            raise KeddunError(f"{job['subckt']} {job['corner']} arc {rel}: output did not reach "
                              f"its expected value (slew {slew:.3g}, load {cl:.3g}) - the arc "
                              "is not functional")
        rows.append(res)
    return rows


def job_static(job):
    """Leakage per visited state (1 us after each is set) and input pin capacitances
    (cap_phases, a run of its own at a fine step)."""
    _ensure_deck(job)
    _trtol(7)          # ngspice default: what the checks were validated with
    vdd = CORNERS[job["corner"]].vdd
    phases, T = job["phases"], LEAK_PHASE
    init, ramps, _ = phase_ramps(phases, vdd, T, None, SIDE_SLEW)
    o = _sim(job, init, ramps, job["cl"], T * len(phases), points=STATIC_POINTS)
    t = o["time"]
    states, cur = [], dict(phases[0][0])
    for k, (ch, _) in enumerate(phases):
        cur.update(ch)
        te = (k + 1) * T - 1e-12
        st = dict(cur)
        if job["output"]:
            st[job["output"]] = int(np.interp(te, t, o[job["output"].lower()]) > vdd / 2)
        # static power: from VDD and from the input sources (gate/junction leakage at D)
        pw = -np.interp(te, t, o["vvdd#branch"]) * vdd
        pw -= sum(np.interp(te, t, o[p.lower()]) * np.interp(te, t, o[f"v{p.lower()}#branch"])
                  for p in job["inputs"])
        states.append((st, float(pw)))
    return {"states": states, "caps": _pin_caps(job, vdd) if job.get("cap_phases") else {}}


CAP_PHASE = 1.2e-9   # pin caps: each ramp's phase (its 83 ps ramp and the 1 ns it is counted)
CAP_STEP = 5e-12     # ...at this step (1 ps moved nor2_1's caps under 0.2 %)


def cap_phases(c: Cell) -> list:
    """Phase lists (one run each) whose marked ('c') ramps give a cell's pin capacitances: each input
    rises and falls in every state of the other inputs (Gray order), so a pin's rise and fall
    capacitance are means over the side states (nor2_1 A falls with 2.5 fF beside B = 1 and
    4.1 fF beside B = 0, where Y follows it). A latch's D with the latch closed holding 0 and
    then 1; its GATE with D = Q (no write)."""
    if c.kind == "latch":
        return [_ph({"D": 0, "GATE": 1}, {"GATE": 0}, ({"D": 1}, "c"), ({"D": 0}, "c"), {"D": 1},
                    {"GATE": 1}, {"GATE": 0}, ({"D": 0}, "c"), ({"D": 1}, "c")),
                _ph({"D": 0, "GATE": 1}, ({"GATE": 0}, "c"), ({"GATE": 1}, "c"), {"D": 1},
                    ({"GATE": 0}, "c"), ({"GATE": 1}, "c"))]
    out = []
    for pin in c.inputs:
        seq = []
        others = [p for p in c.inputs if p != pin]
        for k, (st, _) in enumerate(_gray(others) if others else [({}, "")]):
            seq += [({**st, pin: 0}, "")] if k == 0 else [(st, "")]
            seq += [({pin: 1}, "c"), ({pin: 0}, "c")]
        out.append(seq)
    return out


def _pin_caps(job, vdd) -> dict:
    """{pin: (rise F, fall F)}: the charge each marked ramp of job["cap_phases"] draws from
    its source over the ramp and 1 ns after it, per volt, averaged per pin and direction."""
    got: dict = {}
    for phases in job["cap_phases"]:     # one run per pin: a PWL per run that ngspice takes whole
        init, ramps, bounds = phase_ramps(phases, vdd, CAP_PHASE, None, SIDE_SLEW)
        o = _sim(job, init, ramps, job["cl"], bounds[-1], step=CAP_STEP)
        t = o["time"]
        for k, (ch, mark) in enumerate(phases):
            if mark != "c":
                continue
            (p, v), = ch.items()
            s, d = bounds[k], SIDE_SLEW / 0.6
            m = (t >= s) & (t <= s + d + 1e-9)
            q = -float(np.trapezoid(o[f"v{p.lower()}#branch"][m], t[m]))
            got.setdefault(p, ([], []))[0 if v else 1].append(abs(q / vdd))
    return {p: tuple(float(np.mean(x)) if x else None for x in rf) for p, rf in got.items()}


# --- latch timing checks: Q's value 5 ns after the GATE edge decides pass/fail
def _latch_run(job, d_ramps, g_ramps, d0, g0, tend, step, quiet=()):
    """Q/VDD at tend, Q/VDD's extremes over the run, and every storage node (job["storage"])
    in V at tend."""
    vdd = CORNERS[job["corner"]].vdd
    o = _sim(job, {"D": d0 * vdd, "GATE": g0 * vdd}, {"D": d_ramps, "GATE": g_ramps}, job["cl"],
             tend, step=step, quiet=quiet)
    q = o["q"] / vdd
    nodes = [float(np.interp(tend - 1e-12, o["time"], o[n])) for n in job.get("storage", [])]
    return float(np.interp(tend - 1e-12, o["time"], q)), float(q.min()), float(q.max()), nodes


NODE_TOL = 0.1      # a storage node counts as written within this fraction of VDD of its value
                    # after a safe write (as keddun.writecheck and keddun.resim judge a write)


def storage_refs(job) -> dict:
    """{0: [V...], 1: [V...]}: every storage node (job["storage"]) after a safe write of D = 0
    and of 1: the DC point with the latch open at that D, then GATE closing fast, read 1.5 ns
    later. A write counts only when Q and every storage node reach these: a hardened latch
    can show the new Q with one redundant node still holding the old value."""
    if not job.get("storage"):
        return {0: [], 1: []}
    vdd = CORNERS[job["corner"]].vdd
    fast = SIDE_SLEW / 0.6
    refs = {}
    for v in (0, 1):
        o = _sim(job, {"D": v * vdd, "GATE": vdd}, {"GATE": [(0.1e-9, -vdd, fast)]}, job["cl"],
                 1.6e-9, step=10e-12)
        refs[v] = [float(np.interp(1.6e-9 - 1e-12, o["time"], o[n])) for n in job["storage"]]
    return refs


def _written(job, v, nodes) -> bool:
    vdd = CORNERS[job["corner"]].vdd
    return all(abs(a - b) <= NODE_TOL * vdd for a, b in zip(nodes, job["refs"][v]))


SEARCH_SPAN = 10e-9   # no timing-check edge or pulse width of these cells is 10 ns: a search
                      # that goes that far has a bench that never passes (and each run would
                      # grow with the width tried)


def _search(passes, c, step, tol, lo=None, hi=None):
    """the edge of a monotone passes(x) (fails below, passes above) as a bracket (lo, hi) no
    wider than tol: hi, its passing end, is the result. lo / hi given: an x already known
    to fail / pass. The first probe is just above the guess c of the edge (kept inside the
    known bracket), then steps outward double until the outcome changes, then bisection:
    an edge within tol / 2 of the guess costs 2 runs (with step = tol), one within `step`
    2 plus log2(step / tol), and each doubling one more."""
    def narrow_enough():
        # tol x (1 + 1e-9): brackets built from sums of steps are tol plus rounding
        return lo is not None and hi is not None and hi - lo <= tol * (1 + 1e-9)

    def on_grid(v):
        return round(v / tol) * tol
    # Every probe lies on the absolute grid k x tol, so the result is the smallest grid point
    # that passes above one that fails wherever the search starts: a library regenerated from
    # its own tables (--seed) lands on the same values, not a step away (before, a seeded
    # GATE mpw of hrld_x1 went 0.713 -> 0.710 -> 0.713 ns on three runs, and CI's
    # determinism sample could never equal the committed text). The first probe is the grid
    # point nearest c + tol / 2 (ties up: the 1e-6 keeps a rounded c on its side).
    x = math.floor(c / tol + 1 + 1e-6) * tol
    lo = None if lo is None else on_grid(lo)
    hi = None if hi is None else on_grid(hi)
    step = max(on_grid(step), tol)      # so x +- step stays on the grid
    for _ in range(40):
        if narrow_enough():
            return lo, hi
        x = on_grid(x)      # x +- step: the grid point itself, not a float a bit off it
        if lo is not None and hi is not None and not lo < x < hi:
            x = on_grid(0.5 * (lo + hi))     # a step past a known end: bisect what is left
        elif lo is not None and x <= lo:
            x = on_grid(lo + step)
        elif hi is not None and x >= hi:
            x = on_grid(hi - step)
        if abs(x) > SEARCH_SPAN:     # a bench that never passes (or never fails)
            break
        if passes(x):
            hi, x = x, x - step
        else:
            lo, x = x, x + step
        step *= 2
    raise KeddunError(f"search found no pass/fail edge within {SEARCH_SPAN * 1e9:g} ns")


SETTLE = 1.5e-9  # Q must sit at the right rail this long after the last input edge (a late
                 # settle counts as a fail: conservative; 3 ns gave the same values)
QUIET_AFTER = 0.3e-9   # a pass/fail run keeps its fine step this long after its last input edge
                       # ends; from there to the read no input moves and ngspice's error control
                       # alone sets the step (spice.Session.tran): 1/5 of a run's points sat
                       # there. Only after the edges: the same lift before them (a DC state)
                       # moves the time points on the edges, and it moved inv_1's arc slews 1-2 %


CHECK_POINTS = 200  # per pass/fail run: the step is 1/200 of the open bench's span, at least 10 ps


def _check_step(rd, rg, off) -> float:
    """The time step of a latch pass/fail run: 1/CHECK_POINTS of the open bench (D and one
    closing GATE edge, edge_outcome) at that D ramp, GATE ramp and D offset, at least 10 ps;
    a pulse bench takes the open bench's step (at a coarser one a marginal write at the setup
    edge came out 'x' in a pulse and 'new' open: hrld_x1 typ, 155 ps, 15 vs 10 ps). A fixed
    10 ps at every point moved edges by up to 6 ps (hrldf_x1's typ fall setup at D 1.263 /
    GATE 0.516 ns passed 6 ps earlier; hrld_x1's typ hold lost a glitch) but cost 2x (hrld_x1, 2x2 grid): the
    10 ps guard band covers the first kind, and keddun.resim's fail side allows the second."""
    tg = max(0.3e-9 + rd / 2 - off, 0.3e-9) + rg / 2
    return max(10e-12, (max(tg + rg / 2, tg + off + rd / 2) + SETTLE) / CHECK_POINTS)


PRE_CLOSE = 0.1e-9   # a pulse bench closes the latch (fast GATE fall) this early, then
PRE_SETTLE = 0.3e-9  # leaves it this long before the first edge under test


def edge_outcome(job, new, ds, gs, off, width=None) -> str:
    """D goes to `new` with 20-80 % slew ds, its 50 % point `off` after the 50 % point of the
    closing GATE edge (slew gs), from a latch primed at D = !new: Q ends at "new", keeps
    "old" without ever crossing VDD/2, or neither ("x": a glitch, or not settled SETTLE
    after the last edge).
    width None: the latch is open from the start (the DC point at GATE = 1) and only closes;
    the hold bench. width (s, 50 %-50 %): the latch is closed first and then opened by one
    GATE pulse of that width, both edges of slew gs; the setup bench, so that the Liberty
    setup is the lead a write needs when GATE is open for no longer than its own
    min_pulse_width (a D edge late in a short pulse needs more lead than in a long one)."""
    vdd = CORNERS[job["corner"]].vdd
    rd, rg = ds / 0.6, gs / 0.6
    if width is None:
        tg = max(0.3e-9 + rd / 2 - off, 0.3e-9) + rg / 2
        g_ramps = [(tg - rg / 2, -vdd, rg)]
    else:
        fast = SIDE_SLEW / 0.6
        ready = PRE_CLOSE + fast + PRE_SETTLE
        # the close where neither the opening edge nor D's edge starts before `ready`
        tg = ready + max(width + rg / 2, rd / 2 - off)
        g_ramps = [(PRE_CLOSE, -vdd, fast), (tg - width - rg / 2, vdd, rg), (tg - rg / 2, -vdd, rg)]
    td = tg + off - rd / 2
    tend = max(tg + rg / 2, td + rd) + SETTLE
    q, lo, hi, nodes = _latch_run(job, [(td, (1 if new else -1) * vdd, rd)], g_ramps, 1 - new, 1,
                                  tend, _check_step(rd, rg, off),
                                  [(tend - SETTLE + QUIET_AFTER, tend + 1e-9)])
    if abs(q - new) < 0.1:
        # captured: Q and every storage node (a Q alone, with a node left behind, is "x")
        return "new" if _written(job, new, nodes) else "x"
    # kept: only if Q never crossed VDD/2 on the way (a glitch through the logic threshold
    # reaches the next gate: hold is violated even though the latch restores its value)
    glitch = hi > 0.5 if new else lo < 0.5
    return "old" if abs(q - (1 - new)) < 0.1 and not glitch else "x"


def _seeded(vals, k):
    """(guess, first step) that puts _search's first probe on the committed table's passing end
    of point k (vals: one result key's values of job["seed"], from `--seed DIR`) and its second
    one search step below it:
    an edge that has not moved is bracketed in 2 runs (the neighbours' prediction, _predict,
    takes about 4). None without a seed. A seed only says where to look first: the search walks
    outward from it to wherever the outcome changes, so a table that is off (or a cell that
    changed) still ends at the bench's own edge, and --compare reports the difference."""
    if not vals or vals[k] is None:
        return None
    # (the file's 6 digits round the end by under 1 fs: a rerun lands on the same end, so a
    # library seeded from itself does not drift)
    return vals[k] - CHECK_TOL / 2, CHECK_TOL


def job_constraint(job):
    """One timing-check search job; values in s. Stages (job["stage"], chained per cell and
    corner by follow_up; see the Liberty header and README for what each table holds):
    - "open": setup and hold of one D edge ('edge_r'/'edge_f'; a flip-flop's 'ffd_*', or the
      RESET_B release 'ffrb_r': recovery/removal) to the closing GATE (rising CLK) edge of a
      cell open from the start (for RESET_B: held in reset from the start). The hold and the
      removal are the tables'; the setup plus one search step is the table's setup.
    - "mpw": the min pulse width ('mpw'; 'ffmpw_lo'/'ffmpw_hi'/'ffmpw_rb') with the other
      edge at exactly the table's setup (recovery) of every slew of it (mpw_writes,
      ff_pulse_writes; the widest over them, _widest_pulse). So a write that meets both
      Liberty checks writes: the setup is captured within a pulse of the mpw by construction,
      and in a cell open for longer (the open bench's edge lies a step later).

    A D edge at offset `off` from the closing GATE edge (50 % points) either is captured (Q
    ends at the new value), or is cleanly not (Q keeps the old one and never crosses VDD/2),
    or neither (edge_outcome). Setup is the smallest lead -off at which it is captured, hold
    the smallest lag off at which it is cleanly not: two edges of one outcome function.
    Every run is kept, so the hold search starts from the runs the setup search made and
    only adds runs where the window between the two (glitch or late Q) is wider than the
    tolerance.
    The DC operating point at t=0 (GATE=1, D=old) primes the latch.
    """
    job = {**job, "op_once": True}      # every run starts from one DC state (_op_nodeset)
    _drop_deck()                        # ...loaded anew: no state left from the last job
    _ensure_deck(job)
    _check_tol(job)
    job["refs"] = storage_refs(job)
    kind, tol = job["kind"], CHECK_TOL
    # the setup (recovery) kept is the open edge + a step: the lead less MPW_D_LEAD (the Liberty
    # adds its guard band, larger than MPW_D_LEAD, so D in the mpw bench is later than its setup)
    g = MPW_D_LEAD
    if kind == "mpw":
        return {"mpw": _mpw(job, tol), "setup_r": [x - g for x in job["lead"]["r"]],
                "setup_f": [x - g for x in job["lead"]["f"]]}
    if kind.startswith("ffmpw_"):
        out = {f"mpw_{kind[6:]}": _ff_mpw(job, tol)}
        if kind == "ffmpw_lo":
            out.update(setup_r=[a - g for a, _ in job["lead"]], setup_f=[b - g for _, b in job["lead"]])
        if kind == "ffmpw_rb":
            # the lead list is per (CLK slew, RESET_B slew) point: back to the recovery order
            pts = job["points"]
            rec = {(p, c): a - g for (c, p), (a, _) in zip(pts, job["lead"])}
            out["recovery_r"] = [rec[pc] for pc in sorted(rec, key=lambda pc: (pc[0], pc[1]))]
        return out
    new = 1 if kind.endswith("_r") else 0
    # latch: D to the closing GATE edge; ff: D (ffd_*) or RESET_B release (ffrb_r: recovery
    # = the "setup" edge, removal = the "hold" edge) to the rising CLK edge
    outcome_of = ff_edge_outcome if kind.startswith("ff") else edge_outcome
    setup, hold, s_mid, w_mid = [], [], [], []
    seed = job.get("seed") or {}          # lib_seeds: where each point's searches start
    for ds, gs in job["points"]:
        seen: dict = {}

        def outcome(off, ds=ds, gs=gs, seen=seen):
            key = round(off * 1e15)          # fs: bisection midpoints repeat exactly
            if key not in seen:
                seen[key] = outcome_of(job, new, ds, gs, off)
            return seen[key]

        c, step = _seeded(seed.get(f"setup_open_{kind[-1]}"), len(setup)) or \
            _predict(job["points"], s_mid, ds, gs, "setup")
        lo, hi = _search(lambda x: outcome(-x) == "new", c, step, tol)
        setup.append(hi)
        s_mid.append(0.5 * (lo + hi))
        # hold: the setup runs bound it already (an offset that left Q "old" is at or above
        # the hold edge, any other offset below that one is below it); the guess is the
        # window setup + hold of the points found so far (it hardly moves with D's slew)
        olds = [k * 1e-15 for k, v in seen.items() if v == "old"]
        h_hi = min(olds) if olds else None
        nots = [k * 1e-15 for k, v in seen.items() if v != "old" and (h_hi is None or k * 1e-15 < h_hi)]
        h_lo = max(nots) if nots else None
        seeded = _seeded(seed.get(f"hold_{kind[-1]}"), len(hold))
        c, step = seeded or _predict(job["points"], w_mid, ds, gs, "window")
        lo, hi = _search(lambda x: outcome(x) == "old", c if seeded else c - s_mid[-1], step, tol,
                         h_lo, h_hi)
        hold.append(hi)
        w_mid.append(s_mid[-1] + 0.5 * (lo + hi))
    e = kind[-1]
    if kind == "ffrb_r":
        return {"recovery_open_r": setup, "removal_r": hold}
    return {f"setup_open_{e}": setup, f"hold_{e}": hold}


# --- flip-flop benches (pins FF_D, FF_CLK, FF_RB): every run starts from the DC point with
# RESET_B low (Q = 0); a run that needs Q = 1 first clocks a 1 in with fast edges
FF_T0 = 0.1e-9       # RESET_B released
FF_CK = 0.4e-9       # priming CLK edge (rising), when Q = 1 is needed; falls 1 ns later
FF_READY = 2.4e-9    # the edges under test start no earlier than this


def _ff_wave(job, init, ramps, tend, step=None):
    """time and Q/VDD of one flip-flop run."""
    vdd = CORNERS[job["corner"]].vdd
    o = _sim(job, {p: v * vdd for p, v in init.items()},
             {p: [(s, dv * vdd, d) for s, dv, d in r] for p, r in ramps.items()}, job["cl"], tend,
             points=CHECK_POINTS, step=step)
    return o["time"], o[job["output"].lower()] / vdd


def _ff_run(job, init, ramps, tend, t_from, step=None):
    """Q/VDD at tend and Q/VDD's extremes from t_from on."""
    t, q = _ff_wave(job, init, ramps, tend, step)
    m = t >= t_from
    return float(np.interp(tend - 1e-12, t, q)), float(q[m].min()), float(q[m].max())


def _ff_open_step(rp, rc, off) -> float:
    """A flip-flop pass/fail run's time step: 1/CHECK_POINTS of its open bench's span, at
    least 10 ps (as _check_step)."""
    tc = max(FF_READY + rp / 2 - off, FF_READY) + rc / 2
    return max(10e-12, (max(tc + rc / 2, tc + off + rp / 2) + SETTLE) / CHECK_POINTS)


def ff_edge_outcome(job, new, ps, cs, off, pulse=None) -> str:
    """The constrained edge (job kind ffd_*: D to `new`; ffrb_r: RESET_B released with D = 1)
    with 20-80 % slew ps, its 50 % point `off` after the 50 % point of the rising CLK edge
    (slew cs). Q ends at the value the edge brings ("new": D's new value, or 1 clocked in
    after the release), keeps the old one without crossing VDD/2 ("old"), or neither ("x").
    pulse None: the open bench (D: the master open from long before; RESET_B: low from the
    DC point). pulse given (the re-check, recheck, of a setup within its mpw): D's capture within a CLK
    low pulse of `pulse` (the master open for the CLK low min pulse width, CLK high after
    the edge as long as the run lasts: a high pulse of its min width after the edge plateaus
    at mid-rail at the slow slews and passes a D that the open bench's hold rejects);
    RESET_B's release ending a low pulse of `pulse` (its min pulse width) that first resets
    a Q = 1, which must be seen at 0 before the clock brings the 1 back."""
    fast = SIDE_SLEW / 0.6
    rp, rc = ps / 0.6, cs / 0.6
    t0 = FF_READY
    w_lo = 0.0
    if pulse is not None:
        w_lo = pulse
    # CLK 50 %: the constrained edge (RESET_B: its whole low pulse) and CLK's low pulse
    # start no earlier than t0
    rb_pulse = w_lo if job["kind"] == "ffrb_r" else 0.0
    ck_pulse = w_lo + rc / 2 if pulse is not None and job["kind"] != "ffrb_r" else 0.0
    tc = t0 + max(rp / 2 - off + rb_pulse, ck_pulse, 0.0) + rc / 2
    tp = tc + off - rp / 2                            # constrained edge starts
    tend = max(tc + rc / 2, tp + rp) + SETTLE
    ck = [(tc - rc / 2, 1, rc)]
    prime = [(FF_CK, 1, fast), (FF_CK + 1e-9, -1, fast)]      # clocks a 1 in, master open
    if job["kind"] == "ffrb_r":
        init = {FF_D: 1, FF_CLK: 0, FF_RB: 0}
        if pulse is None:
            ramps = {FF_RB: [(tp, 1, rp)], FF_CLK: ck}
        else:
            ramps = {FF_RB: [(FF_T0, 1, fast), (tp - w_lo, -1, rp), (tp, 1, rp)],
                     FF_CLK: prime + ck}
        q_new = 1
    else:
        init = {FF_D: 1 - new, FF_CLK: 0, FF_RB: 0}
        if pulse is None:
            clk = ([(FF_CK, 1, fast), (FF_CK + 1e-9, -1, fast)] if new == 0 else []) + ck
        else:   # CLK high (Q = old clocked in), low for w_lo (the master open), the edge
            clk = [(FF_CK, 1, fast), (tc - w_lo - rc / 2, -1, rc), *ck]
        ramps = {FF_RB: [(FF_T0, 1, fast)], FF_D: [(tp, 1 if new else -1, rp)], FF_CLK: clk}
        q_new = new
    step = _ff_open_step(rp, rc, off)
    if job["kind"] == "ffrb_r" and pulse is not None:
        # the pulse must first take Q = 1 to 0; from then on Q ends at 1 ("new": recovered)
        # or stays at 0 without crossing VDD/2 ("old": the edge came before the release)
        t, q = _ff_wave(job, init, ramps, tend, step)
        down = np.nonzero((t >= t0) & (q < 0.1))[0]
        if not len(down):
            return "x"
        q_end = float(np.interp(tend - 1e-12, t, q))
        if abs(q_end - 1) < 0.1:
            return "new"
        return "old" if q_end < 0.1 and q[down[0]:].max() <= 0.5 else "x"
    q, lo, hi = _ff_run(job, init, ramps, tend, t0, step)
    if abs(q - q_new) < 0.1:
        return "new"
    glitch = hi > 0.5 if q_new else lo < 0.5
    return "old" if abs(q - (1 - q_new)) < 0.1 and not glitch else "x"


def ff_pulse_writes(job, which, ps, x, lead) -> bool:
    """Two pulses of width x (50 %-50 %, slew ps) of CLK high ('hi'), CLK low ('lo') or
    RESET_B low ('rb') must each do their job. lead = (slew of the other edge, its lead on
    pulse 1's CLK edge, on pulse 2's): hi/lo: D's edge (to 1, then to 0) that long before
    the rising CLK edge that starts the high pulse / ends the low pulse, so the pulse is
    measured with D arriving at setup; rb: the release that long before the CLK edge that
    clocks a 1 back in (the recovery), with CLK low and then high during the pulse."""
    vdd = CORNERS[job["corner"]].vdd
    fast, r, xw = SIDE_SLEW / 0.6, ps / 0.6, max(x, 0.0)
    o_slew, l1, l2 = lead
    ro = o_slew / 0.6
    init = {FF_D: 0, FF_CLK: 0, FF_RB: 0}
    rb, d, ck, reads = [(FF_T0, 1, fast)], [], [], []
    ready = FF_READY
    if which == "lo":
        ck.append((FF_CK, 1, fast))              # Q = 0 clocked in; CLK high
    if which == "rb":
        init[FF_D] = 1
        ck += [(FF_CK, 1, fast), (FF_CK + 1e-9, -1, fast)]    # Q = 1 clocked in, CLK low
    for k, lead_k in enumerate((l1, l2)):
        if which in ("hi", "lo"):
            # the CLK edge at te: after the low pulse ('lo'), or starting the high one ('hi')
            te = ready + max(lead_k + ro / 2, (xw if which == "lo" else 0.0) + r / 2) + r / 2
            d.append((te - lead_k - ro / 2, 1 if k == 0 else -1, ro))
            if which == "lo":
                ck += [(te - xw - r / 2, -1, r), (te - r / 2, 1, r)]
                end = te + r / 2
            else:
                ck += [(te - r / 2, 1, r), (te + xw - r / 2, -1, r)]
                end = te + xw + r / 2
            end = max(end, te - lead_k + ro / 2)
        else:
            # pulse k resets Q = 1: released `lead_k` before a CLK edge (pulse 1, CLK low) or
            # with CLK high (pulse 2, after that edge brought Q back to 1)
            tr = ready + xw + r + ro
            rb += [(tr - xw - r / 2, -1, r), (tr - r / 2, 1, r)]
            if k == 0:
                te = tr + lead_k
                ck.append((te - ro / 2, 1, ro))
                end = max(te, tr) + ro / 2
            else:
                end = tr + r / 2
        reads.append(end + SETTLE)
        ready = reads[-1] + 0.1e-9
    o = _sim(job, {p: v * vdd for p, v in init.items()},
             {FF_D: [(s, dv * vdd, w) for s, dv, w in d],
              FF_CLK: [(s, dv * vdd, w) for s, dv, w in ck],
              FF_RB: [(s, dv * vdd, w) for s, dv, w in rb]}, job["cl"], reads[-1] + 1e-12,
             step=min(_ff_open_step(ro, r, -lk) for lk in (l1, l2)))
    q = o[job["output"].lower()] / vdd
    q1, q2 = (float(np.interp(t - 1e-12, o["time"], q)) for t in reads)
    if which == "rb":
        # pulse 1 reset Q (seen low before the clock), the clock brought the 1 back, pulse 2
        # reset it again
        m = (o["time"] >= rb[1][0]) & (o["time"] <= reads[0] - SETTLE)
        return float(q[m].min()) < 0.1 and q1 > 0.9 and q2 < 0.1
    return q1 > 0.9 and q2 < 0.1


def _ff_mpw(job, tol):
    """CLK high/low or RESET_B low min pulse width per slew of the pulsed pin: a pulse that
    works with the other edge at its lead (ff_pulse_writes; job["lead"][i] for
    job["points"][i] = (other slew, pulsed slew)) at every other slew, _widest_pulse."""
    which, pts = job["kind"][6:], job["points"]
    pulsed = sorted({s for _, s in pts})
    return _widest_pulse(pts, pulsed, lambda i, ps, x: ff_pulse_writes(
        job, which, ps, x, (pts[i][0], *job["lead"][i])), tol)


def mpw_writes(job, gs, x, lead) -> bool:
    """A closed latch holding !D must be written by one GATE high pulse of width x (50 %-50 %,
    both edges of slew gs): D = 1 and then D = 0 in the same run (Q read SETTLE after each
    pulse). lead = (D slew, setup of D rising, setup of D falling): each D edge has its 50 %
    point that long before its pulse's closing 50 % point, so the pulse is measured with D
    arriving at setup (a D edge inside a short pulse needs more of it than a settled one).
    Starts from the DC point at GATE = 1, D = 0 (Q = 0) and closes the latch first."""
    vdd = CORNERS[job["corner"]].vdd
    ds, s_r, s_f = lead
    fast, rg, rd, xw = SIDE_SLEW / 0.6, gs / 0.6, ds / 0.6, max(x, 0.0)
    g_r, d_r, reads, quiet = [(PRE_CLOSE, -vdd, fast)], [], [], []
    ready = PRE_CLOSE + fast + PRE_SETTLE
    for dv, s in ((vdd, s_r), (-vdd, s_f)):
        tc = ready + max(xw + rg / 2, s + rd / 2)        # this pulse's closing 50 % point
        g_r += [(tc - xw - rg / 2, vdd, rg), (tc - rg / 2, -vdd, rg)]
        d_r.append((tc - s - rd / 2, dv, rd))
        if quiet:           # the settle after the first write ends where this write starts
            quiet[-1] = (quiet[-1][0], min(g_r[-2][0], d_r[-1][0]) - 1e-12)
        reads.append(max(tc + rg / 2, tc - s + rd / 2) + SETTLE)
        quiet.append((reads[-1] - SETTLE + QUIET_AFTER, reads[-1] + 1e-9))
        ready = reads[-1] + 0.1e-9
    o = _sim(job, {"D": 0.0, "GATE": vdd}, {"D": d_r, "GATE": g_r}, job["cl"], reads[-1] + 1e-12,
             step=min(_check_step(rd, rg, -s) for s in (s_r, s_f)), quiet=quiet)
    q1, q2 = (float(np.interp(r - 1e-12, o["time"], o["q"])) / vdd for r in reads)
    n1, n2 = ([float(np.interp(r - 1e-12, o["time"], o[n])) for n in job.get("storage", [])]
              for r in reads)
    return q1 > 0.9 and q2 < 0.1 and _written(job, 1, n1) and _written(job, 0, n2)


MPW_D_EARLIER = (10e-12, 20e-12)   # the mpw must also write with D this much earlier


def _mpw(job, tol):
    """GATE min pulse width per GATE slew (job["gates"]): a pulse that writes with D at the
    leads job["lead"] of every D slew, both as 1-then-0 in one run (mpw_writes) and as a
    single write of each value from a closed latch (edge_outcome's pulse bench: what a
    re-simulation of the setup does), _widest_pulse; then widened (searched upward) wherever
    it does not also write with D MPW_D_EARLIER earlier: a D edge earlier than its setup must
    write too. hrldf_x1/x2 at slow (D 0.516, GATE 1.263 ns) wrote 1-then-0 within their
    2.09 ns pulse with D 1.317 ns before the close, but not a single 0 at 1.327-1.357 ns."""
    pts, lead = job["points"], job["lead"]
    # the single writes start from their own DC points, found by each run (op_once would load
    # the bench anew with the other state's nodeset at every switch: 4x the CPU)
    single = {**job, "op_once": False}

    # The single write of 1 is the first write of mpw_writes' run: the same DC point (D = 0,
    # GATE = 1), the same fast close, PRE_SETTLE, pulse and D edge at the same times, read at the
    # same time with the same test (Q and every storage node), at a step no coarser; only the
    # single write of 0, from the DC point of D = 1, needs a run of its own.
    def writes(i, gs, x, extra=0.0):
        ds, lr, lf = pts[i][0], lead["r"][i] + extra, lead["f"][i] + extra
        return (mpw_writes(job, gs, x, (ds, lr, lf))
                and edge_outcome(single, 0, ds, gs, -lf, max(x, 0.0)) == "new")
    out = _widest_pulse(pts, job["gates"], writes, tol, (job.get("seed") or {}).get("mpw"))
    for k, gs in enumerate(job["gates"]):
        for i in (i for i, (_, g) in enumerate(pts) if g == gs):
            for extra in MPW_D_EARLIER:
                if not writes(i, gs, out[k], extra):
                    out[k] = _search(lambda x: writes(i, gs, x, extra), out[k], 2 * tol, tol,
                                     lo=out[k])[1]
    return out


def _widest_pulse(pts, pulsed, works, tol, seed=None):
    """Per pulsed slew, the narrowest width x at which works(i, slew, x) holds for every
    point i = (other edge's slew, that slew) of pts: searched at the first other slew, then
    one run at that width for each other slew, searched upward from it only where that run
    fails (the widths of the D slews of one GATE slew lie within 12 ps of each other on every
    latch, so this costs a quarter of four searches). The result works at every other slew
    and is tight for the one that set it. seed: the committed widths (per pulsed slew), where
    the search at the first other slew starts (_seeded)."""
    others = sorted({o for o, _ in pts})
    out, col0 = [], []
    for ps in pulsed:
        i0 = pts.index((others[0], ps))
        c, step = _seeded(seed, len(out)) or \
            _predict([(others[0], s) for s in pulsed], col0, others[0], ps, "width")
        lo, w = _search(lambda x: works(i0, ps, x), max(c, 0.0), step, tol)
        col0.append(0.5 * (lo + w))
        for o in others[1:]:
            i = pts.index((o, ps))
            if not works(i, ps, w):
                w = _search(lambda x, i=i: works(i, ps, x), w, 2 * tol, tol, lo=w)[1]
        out.append(w)
    return out


# Where a search starts when the grid gives less than a corner (from the committed tables of
# the five latch families at three corners): the first point of a job, and how far an edge
# moves per second of full D / GATE ramp from its one known neighbour
_FIRST = {"setup": 0.2e-9, "window": 48e-12, "width": 0.3e-9}
_SLOPE = {"setup": (0.04, -0.15), "window": (0.0, 0.0), "width": (0.0, 0.4)}


def _predict(points, done, ds, gs, kind):
    """(guess, first search step) for the edge of `kind` (setup, window = setup + hold, or
    width) at point (ds, gs) from the edges found before it: done[i] is the middle of
    points[i]'s final bracket (s).

    A grid corner with its three neighbours known is a + b - c (the D and GATE slews act
    nearly additively: half of those guesses land within 3 ps), searched from one search
    step away. A point with two found before it on its row or column is extrapolated: setup
    and window linearly in the grid index (they move by nearly equal steps per index of the
    kit's grid), a width linearly in the GATE ramp but by no less than half of each extra
    ramp (a slower pulse needs about that much more to reach full swing). Otherwise the
    nearest point moves by _SLOPE x the change of the full ramps, with a wider first step."""
    if not done:
        return _FIRST[kind], 8 * CHECK_TOL
    got = dict(zip(points, done))
    d_prev = sorted({d for d, g in got if d < ds and (d, gs) in got})
    g_prev = sorted({g for d, g in got if g < gs and (ds, g) in got})
    if d_prev and g_prev and (d_prev[-1], g_prev[-1]) in got:
        d0, g0 = d_prev[-1], g_prev[-1]
        return got[(d0, gs)] + got[(ds, g0)] - got[(d0, g0)], CHECK_TOL
    for prev, x, key in ((g_prev, gs, lambda v: (ds, v)), (d_prev, ds, lambda v: (v, gs))):
        if len(prev) >= 2:
            a, b = prev[-2], prev[-1]
            ya, yb = got[key(a)], got[key(b)]
            if kind == "width":
                slope = max((yb - ya) / (b - a), 0.5 / 0.6)
                return yb + slope * (x - b), 2 * CHECK_TOL
            index = sorted({p[0] if prev is d_prev else p[1] for p in points})
            ia, ib, ix = (index.index(v) for v in (a, b, x))
            return yb + (yb - ya) * (ix - ib) / (ib - ia), 2 * CHECK_TOL
    (d1, g1), v = min(got.items(), key=lambda kv: abs(kv[0][0] - ds) + abs(kv[0][1] - gs))
    sd, sg = _SLOPE[kind]
    return v + (sd * (ds - d1) + sg * (gs - g1)) / 0.6, 4 * CHECK_TOL


def job_edges(job):
    """edge_outcome at each (new, ds, gs, off[, GATE pulse width]) of job["tries"] (the
    setup re-check)."""
    _ensure_deck(job)
    _check_tol(job)
    f = ff_edge_outcome if job.get("kind", "").startswith("ff") else edge_outcome
    job = {**job, "refs": storage_refs(job)}
    return [f(job, *t) for t in job["tries"]]


def job_mpw_at(job):
    """mpw_writes at each (GATE slew, width, D lead) of job["tries"] (the min pulse width
    re-check)."""
    _ensure_deck(job)
    _check_tol(job)
    job = {**job, "refs": storage_refs(job)}
    return [mpw_writes(job, gs, x, ld) for gs, x, ld in job["tries"]]


_JOBS = {"mpw_at": job_mpw_at, "arc": job_arc, "static": job_static, "constraint": job_constraint,
         "edges": job_edges}


def _run_job(job):
    t0 = time.process_time()
    res = _JOBS[job["type"]](job)
    return res, time.process_time() - t0


# ---------------------------------------------------------------- planning
def plan(cells: list[Cell], corner: str, grid: dict, netlists: dict, root: Path,
         seeds: dict | None = None) -> list[dict]:
    """Every job of one corner that needs no other job's result (a latch's later timing-check
    stages are chained on by follow_up). Every input is an ideal ramp at its pin (the
    Liberty convention): every data, clock and reset pin of our sequential cells is a plain
    gate input (tests/test_cells.py), so no driver fight is hidden by it. seeds: {cell:
    {result key: values}} where each latch's searches start (lib_seeds)."""
    jobs = []
    for c in cells:
        if c.kind == "phys":
            continue
        # absolute: the workers run ngspice sessions that change directory
        base = {"corner": corner, "subckt": c.name, "netlist": str(Path(netlists[c.name]).resolve()),
                "inputs": c.inputs, "output": c.output, "cell": c.name}
        jobs.append({**base, "type": "static", "phases": c.leak, "cap_phases": cap_phases(c),
                     "cl": grid["load"][0] * 1e-12})
        for ai, a in enumerate(c.arcs):
            for si, sl in enumerate(grid["slew"]):
                jobs.append({**base, "type": "arc", "arc": ai, "si": si, "slew": sl * 1e-9,
                             "loads": [x * 1e-12 for x in grid["load"]], "phases": a.phases,
                             "later": a.later, "related": a.related})
        cs = grid["cslew"]
        pts = [(d * 1e-9, g * 1e-9) for d in cs for g in cs]
        if c.kind in ("latch", "ff") and grid["mpw"] != cs:
            raise KeddunError("the mpw index must be the constraint tables' index: each pulse "
                              "width is measured with the other edge at its setup/recovery")
        if c.kind == "latch":
            store = latch_storage(c, root, base["netlist"])
            for kind in ("edge_r", "edge_f"):
                jobs.append({**base, "type": "constraint", "kind": kind, "points": pts,
                             "gates": [g * 1e-9 for g in grid["mpw"]], "storage": store,
                             "cl": grid["load"][0] * 1e-12, "seed": (seeds or {}).get(c.name)})
        if c.kind == "ff":
            for kind in ("ffd_r", "ffd_f", "ffrb_r"):
                jobs.append({**base, "type": "constraint", "kind": kind, "points": pts,
                             "gates": [g * 1e-9 for g in grid["mpw"]],
                             "cl": grid["load"][0] * 1e-12})
    return jobs


def lib_seeds(path: Path, cells: list[Cell], grid: dict) -> dict:
    """{latch: {result key: [s]}} read back from a Liberty file this module wrote: the open setup
    (table less the guard band and LEAD_MARGIN), the hold and the GATE mpw (less the guard band),
    in the order of plan's points. A latch the file lacks, or whose tables are not on the
    grid's indices, gets no seed (its searches start from the neighbours' prediction)."""
    tabs = liberty.timing_tables(liberty.read(path))
    n = len(grid["cslew"])
    out = {}
    for c in cells:
        if c.kind != "latch" or c.name not in tabs:
            continue
        got = {}
        for pin, rel, ttype, t in tabs[c.name]:
            for key, (i1, i2, v) in t.items():
                if list(np.ravel(i1)) != list(grid["cslew"]) or (
                        i2 is not None and list(np.ravel(i2)) != list(grid["cslew"])):
                    continue
                vals = [x * 1e-9 - liberty.GUARD for x in np.ravel(v)]
                e = "r" if key == "rise_constraint" else "f"
                if (pin, ttype) == ("D", "setup_falling") and len(vals) == n * n:
                    got[f"setup_open_{e}"] = [x - LEAD_MARGIN for x in vals]
                elif (pin, ttype) == ("D", "hold_falling") and len(vals) == n * n:
                    got[f"hold_{e}"] = vals
                elif (pin, ttype) == ("GATE", "min_pulse_width") and len(vals) == n:
                    got["mpw"] = vals
        out[c.name] = got
    return out


def latch_storage(c: Cell, root: Path, net) -> list[str]:
    """ngspice vector names of a latch's storage nodes (keddun.inject.storage_nodes of its
    schematic), each of which must be in the netlist characterised (an extraction names
    its nets after the schematic's; a node it lost would silently weaken the write check)."""
    from .inject import storage_nodes
    from . import netlist as nl
    names = storage_nodes(nl.parse_file(Path(root) / "cells" / c.file).flatten(c.name))
    text = Path(net).read_text()
    lost = [n for n in names if not re.search(rf"(?<![\w$]){re.escape(n)}(?![\w$])", text, re.I)]
    if lost:
        raise KeddunError(f"{net}: no storage node {', '.join(lost)} of {c.name}")
    ports = subckt_ports(text, c.name)
    return [spice.node_ref("x1", n, ports) for n in names]


FOLLOW_UPS = {"latch": 1, "ff": 3}   # per cell and corner, the jobs follow_up adds
# The table's setup (recovery) is the open bench's edge plus one search step, and the min
# pulse width is measured with the other edge there: the open edge is the pass end of a 6 ps
# bracket, and right at it the outcome follows the time grid (rfc_x1 typ, D and GATE at
# 0.516 ns: D exactly at its open setup was captured in the open bench and not within a 1 ns
# GATE pulse, so no width wrote); one step earlier it is captured in both.
LEAD_MARGIN = CHECK_TOL
MPW_D_LEAD = 10e-12   # ...and 10 ps more: D in the mpw bench arrives this much after the table's
                      # setup less its guard band (liberty.GUARD, 20 ps), i.e. 10 ps LATER than
                      # the table setup: an mpw that writes with D there writes with D at it   # per cell and corner: the mpw job(s), then the final setups


def follow_up(job, r) -> list[dict]:
    """The timing-check jobs that `job`'s result makes possible (job_constraint's stages);
    r: the cell's constraint results so far at that corner. Latch: both open setups -> the
    GATE mpw. Flip-flop: both open setups -> the CLK low and high mpw; the open recovery ->
    the RESET_B mpw."""
    if job["type"] != "constraint" or job.get("stage", "open") != "open":
        return []
    kind, pts = job["kind"], job["points"]
    base = {k: v for k, v in job.items() if k not in ("kind", "stage", "lead", "points")}

    def lead(key):       # where D arrives in the mpw bench: the open edge one search step
        return [x + LEAD_MARGIN + MPW_D_LEAD for x in r[key]]     # earlier, plus MPW_D_LEAD
    if kind in ("edge_r", "edge_f") and "setup_open_r" in r and "setup_open_f" in r:
        return [{**base, "kind": "mpw", "stage": "mpw", "points": pts,
                 "lead": {e: lead(f"setup_open_{e}") for e in "rf"}}]
    if kind in ("ffd_r", "ffd_f") and "setup_open_r" in r and "setup_open_f" in r:
        ld = list(zip(lead("setup_open_r"), lead("setup_open_f")))
        return [{**base, "kind": k, "stage": "mpw", "points": pts, "lead": ld}
                for k in ("ffmpw_lo", "ffmpw_hi")]
    if kind == "ffrb_r":
        # RESET_B's slew is the pulsed one: its mpw job takes points (CLK slew, RESET_B slew)
        return [{**base, "kind": "ffmpw_rb", "stage": "mpw", "points": [(c, p) for p, c in pts],
                 "lead": [(x,) * 2 for x in lead("recovery_open_r")]}]
    return []


def characterize(cells, corners, grid, netlists, root, build, jobs=2, pdk_root=None, log=None,
                 seed_dir=None):
    """Run every job; returns {corner: {cell: results}} and per-cell CPU seconds. Each job's
    result depends on its own inputs only (a timing-check job loads its bench anew), so the
    tables do not depend on the number of workers or the order jobs finish in. seed_dir: a
    directory of Liberty files (the committed lib/) whose latch checks are where the searches
    start (lib_seeds); a corner whose file is missing there starts unseeded."""
    log = log or (lambda s: print(s, file=sys.stderr))
    ready: deque = deque()
    for corner in corners:
        f = seed_dir and Path(seed_dir) / f"{LIB_NAME[corner]}.lib"
        seeds = lib_seeds(f, cells, grid) if f and f.exists() else None
        ready += plan(cells, corner, grid, netlists, root, seeds)
    # long jobs first so the pool does not end on one straggler
    ready = deque(sorted(ready, key=lambda j: j["type"] != "constraint"))
    total = len(ready) + sum(FOLLOW_UPS.get(c.kind, 0) for c in cells) * len(corners)
    results: dict = {co: {} for co in corners}
    cpu: dict = {}
    n = 0
    with ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn"), initializer=_worker_init,
                             initargs=(str(build), pdk_root)) as ex:
        pending: dict = {}
        while ready or pending:
            # a short queue in the pool, so a follow-up (queued at the front) starts next
            while ready and len(pending) < 2 * jobs:
                j = ready.popleft()
                pending[ex.submit(_run_job, j)] = j
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                j = pending.pop(f)
                try:
                    res, dt = f.result()
                except Exception as e:
                    for g in pending:    # fail now, not after every queued job
                        g.cancel()
                    # a failed search or a worker crash names the job it was on
                    raise KeddunError(f"{j['cell']} {j['corner']} {j['type']} {j.get('kind', '')} "
                                      f"{j.get('stage', '')}: {e}") from None
                n += 1
                cpu[j["cell"]] = cpu.get(j["cell"], 0.0) + dt
                r = results[j["corner"]].setdefault(j["cell"], {"arcs": {}, "constraints": {}})
                if j["type"] == "static":
                    r["static"] = res
                elif j["type"] == "arc":
                    r["arcs"].setdefault(j["arc"], {})[j["si"]] = res
                else:
                    r["constraints"].update(res)
                    ready.extendleft(reversed(follow_up(j, r["constraints"])))
                log(f"({n}/{total}) {j['cell']} {j['corner']} {j['type']} "
                    f"{j.get('kind', j.get('si', ''))} {j.get('stage', '')} {dt:.1f} s cpu")
    return results, cpu


def extracted_path(c: Cell, build: str = "build") -> Path:
    """where `keddun extract` (klayout-pex CC, pre_layout=0) leaves a cell's netlist."""
    return Path(build) / "cells" / c.name / f"{c.name}.pex.spice"


def netlist_for(root: Path, c: Cell, overrides: dict, extracted: bool = False,
                build: str = "build") -> Path:
    if c.name in overrides:
        p = Path(overrides[c.name])
        if not p.exists():
            raise KeddunError(f"--netlist {c.name}: {p} does not exist")
        return p
    if extracted:
        p = extracted_path(c, build)
        if not (root / p).exists():
            raise KeddunError(f"--extracted: {p} missing (run `keddun cell {c.name}` and "
                              f"`keddun extract` first, or `make extract`)")
        return p
    return Path("cells") / c.file


def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--cells", nargs="*", help="subckt names (default: every cell)")
    p.add_argument("--corner", nargs="*", choices=list(CORNERS), default=list(CORNERS))
    p.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                   help="use this netlist (e.g. build/cells/CELL/CELL.pex.sp) instead of cells/*.sp")
    p.add_argument("--extracted", action="store_true",
                   help="characterise build/cells/CELL/CELL.pex.spice (klayout-pex) of every cell")
    p.add_argument("--grid", type=int, default=0,
                   help="points per delay/power index (0 = the kit's full 7x7)")
    p.add_argument("--cgrid", type=int, default=0,
                   help="points per setup/hold/mpw index (0 = the kit's full 4x4, the default; "
                        "2 = first and last slews only, a quick run)")
    p.add_argument("--jobs", "-j", type=int, default=os.cpu_count() or 2)
    p.add_argument("--out", default="lib", help="directory for the Liberty files")
    p.add_argument("--build", default="build")
    p.add_argument("--pdk-root")
    p.add_argument("--compare", metavar="DIR",
                   help="after writing, compare each Liberty with the one of the same name in DIR "
                        "(e.g. the committed lib/): exit 1 on a difference beyond the stated noise")
    p.add_argument("--seed", metavar="DIR",
                   help="start each latch's setup/hold/mpw search at the table of the Liberty of "
                        "the same name in DIR (e.g. the committed lib/): the same edges, found in "
                        "about half the runs; a moved edge is still searched out")
    p.add_argument("--rewrite", action="store_true",
                   help="only rewrite Liberty from build/lib/results.pkl of the last run")


def run(args) -> int:
    root = Path.cwd()
    over = {}
    for item in args.netlist:
        if "=" not in item:
            raise KeddunError(f"--netlist wants CELL=PATH, got '{item}'")
        k, v = item.split("=", 1)
        over[k] = v
    table = cell_table(extra=over)
    names = args.cells or list(table)
    unknown = [n for n in names if n not in table]
    if unknown:
        raise KeddunError(f"unknown cell(s): {', '.join(unknown)}")
    cells = [table[n] for n in names]
    grid = kit_grid(args.pdk_root)
    if args.grid or args.cgrid:
        grid = reduce_grid(grid, args.grid, args.cgrid)
    netlists = {c.name: netlist_for(root, c, over, args.extracted, args.build)
                for c in cells if c.kind != "phys"}
    t0 = time.time()
    saved = Path(args.build) / "lib" / "results.pkl"
    if args.rewrite:
        # writer-only rerun on the last simulation results (same cells, corners, grid)
        with open(saved, "rb") as f:
            res, cpu, grid, netlists = pickle.load(f)
    else:
        res, cpu = characterize(cells, args.corner, grid, netlists, root, Path(args.build),
                                args.jobs, args.pdk_root, seed_dir=args.seed)
        saved.parent.mkdir(parents=True, exist_ok=True)
        with open(saved, "wb") as f:
            pickle.dump((res, cpu, grid, netlists), f)
    wall = time.time() - t0
    # one max_capacitance per pin for every corner, from the corner that limits it most (slow)
    # when this run has it (liberty.LIMIT_RULE)
    ref = LIMIT_CORNER if LIMIT_CORNER in res else args.corner[0]
    max_loads = {c.name: liberty.cell_max_load(c, res[ref].get(c.name), grid) for c in cells}
    for corner in args.corner:
        text = liberty.write_library(LIB_NAME[corner], CORNERS[corner], cells, res[corner], grid,
                                     netlists, root, PREFIX, max_loads, ref)
        out = Path(args.out) / f"{LIB_NAME[corner]}.lib"
        kit.atomic_write(out, text)
        print(f"wrote {out}", file=sys.stderr)
    bad = []
    if args.compare:
        for corner in args.corner:
            ref = Path(args.compare) / f"{LIB_NAME[corner]}.lib"
            fresh = Path(args.out) / f"{LIB_NAME[corner]}.lib"
            if not ref.exists():
                raise KeddunError(f"--compare: {ref} does not exist")
            text = ref.read_text()
            if args.cells:      # a subset run compares only the cells it made
                text = _only_cells(text, names)
            msgs = liberty.compare(text, fresh.read_text(), FRESH_RTOL, FRESH_ATOL,
                                   FRESH_ATOL_TABLES)
            print(f"compare {fresh} with {ref}: {len(msgs)} difference(s)", file=sys.stderr)
            bad += [f"  {corner}: {m}" for m in msgs]
    for n in names:
        if n in cpu:
            print(f"  {n}: {cpu[n]:.1f} s cpu", file=sys.stderr)
    print(f"total {wall:.1f} s wall on {args.jobs} workers", file=sys.stderr)
    for m in bad:
        print(m, file=sys.stderr)
    return 1 if bad else 0


def _only_cells(text: str, names: list[str]) -> str:
    """the library text with only the named cells' groups (and everything outside cells)."""
    out, i = [], 0
    for m in re.finditer(r"^  cell \((\S+)\) \{$", text, re.M):
        end = text.index("\n  }\n", m.start()) + 5
        out.append(text[i:m.start()])
        if m.group(1) in names:
            out.append(text[m.start():end])
        i = end
    out.append(text[i:])
    return "".join(out)



# ---------------------------------------------------------------- re-simulation check

def w_ns(t) -> float:
    """the first value of a min_pulse_width timing group's rise_constraint, ns."""
    return float(np.ravel(t["rise_constraint"][2])[0])


def header_netlists(text: str) -> dict[str, str]:
    """cell (without prefix) -> netlist path, from the Liberty header comment."""
    head = text.split("*/", 1)[0]
    return {m.group(1): m.group(2) for m in
            re.finditer(rf"^\s+{PREFIX}(\S+): (\S+)\s*$", head, re.M)}


# the captured/not edge lies within CHECK_TOL below a table check's value less its guard band
SETUP_MARGIN = liberty.GUARD + 2 * CHECK_TOL


def i2_load(t) -> float:
    """the smallest load of an arc's tables, F (the latch timing checks drive that)."""
    return float(t["cell_rise"][1][0]) * 1e-12


def recheck(lib_path, corner: str, root: Path, build: Path, jobs: int = 2, cells=None,
            tol: float = 0.10, pdk_root=None) -> list[str]:
    """Re-simulate one arc per cell (its first timing group measured as one bench: not a
    default beside when arcs, which holds the max over them; middle slew and load) and
    return a message for every cell_rise/cell_fall that is off by more than tol; for a
    latch also its setup (D rising and falling, first grid point) from both sides."""
    text = Path(lib_path).read_text()
    tabs = liberty.timing_tables(liberty.read(lib_path), with_when=True)
    nets = header_netlists(text)
    table = cell_table(extra=nets)
    jobs_, picks = [], []
    for name, arcs in tabs.items():
        sub = name.removeprefix(PREFIX)
        if sub not in table or not arcs or (cells and sub not in cells):
            continue
        c = table[sub]
        ai, (out, rel, _tt, t, _wh) = _bench_arc(c, arcs)
        i1, i2, _ = t["cell_rise"]
        si, li = len(i1) // 2, len(i2) // 2
        net = Path(nets.get(sub, root / "cells" / c.file))
        if not net.is_absolute():
            net = root / net
        jobs_.append({"type": "arc", "corner": corner, "subckt": sub, "cell": sub,
                      "netlist": str(net), "inputs": c.inputs, "output": c.output,
                      "slew": i1[si] * 1e-9, "loads": [i2[li] * 1e-12],
                      "phases": c.arcs[ai].phases, "related": rel})
        picks.append((name, rel, t, si, li))
        if c.kind in ("latch", "ff"):
            # setup of D rising/falling at the first grid point: a D edge that leads the
            # closing GATE edge (a flip-flop: the rising CLK edge) by the table's setup is
            # captured, SETUP_MARGIN less is not; a latch's within one GATE pulse of its
            # own min pulse width at that GATE slew (the bench the table claims)
            st = next(a[3] for a in arcs if a[2] in ("setup_falling", "setup_rising"))
            # the pulse the table's setup was measured within: a latch's GATE high, a
            # flip-flop's CLK low min pulse width, at the first slew
            mp = next(a[3] for a in arcs if a[2] == "min_pulse_width"
                      and a[1] == ("GATE" if c.kind == "latch" else FF_CLK))
            w0 = float(np.ravel(mp["rise_constraint" if c.kind == "latch" else "fall_constraint"][2])[0]) * 1e-9
            tries, leads = [], {}
            for key, new in (("rise_constraint", 1), ("fall_constraint", 0)):
                i1, i2, v = st[key]
                su = float(v[0][0]) * 1e-9
                leads[new] = [float(row[0]) * 1e-9 for row in v]    # every D slew, first GATE slew
                tries += [(new, i1[0] * 1e-9, i2[0] * 1e-9, -su),
                          (new, i1[0] * 1e-9, i2[0] * 1e-9, -su + SETUP_MARGIN)]
            # within one pulse of the table's mpw, and in the open bench (the table holds for
            # any pulse from the mpw to always open, so it must be tight in one of the two)
            tries = [(*tr, w0) for tr in tries] + tries
            jobs_.append({**jobs_[-1], "type": "edges", "tries": tries, "cl": float(i2_load(t)),
                          "kind": "ffd" if c.kind == "ff" else "",
                          "storage": latch_storage(c, root, net) if c.kind == "latch" else []})
            picks.append((name, "setup", st, None, None))
        if c.kind == "latch":
            # the first min pulse width: a GATE pulse that long writes with D at the table's
            # setup for every D slew; SETUP_MARGIN shorter fails for at least one of them
            i1 = mp["rise_constraint"][0]
            gs = float(i1[0]) * 1e-9
            d_sl = [float(x) * 1e-9 for x in st["rise_constraint"][0]]
            lds = [(d, leads[1][k], leads[0][k]) for k, d in enumerate(d_sl)]
            jobs_.append({**jobs_[-1], "type": "mpw_at",
                          "tries": [(gs, w0, ld) for ld in lds] +
                                   [(gs, w0 - SETUP_MARGIN, ld) for ld in lds]})
            picks.append((name, "mpw", mp, None, None))
    bad = []
    with ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn"),
                             initializer=_worker_init, initargs=(str(build), pdk_root)) as ex:
        for (name, rel, t, si, li), (res, _) in zip(picks, ex.map(_run_job, jobs_)):
            if rel == "mpw":
                at, short = res[:len(res) // 2], res[len(res) // 2:]
                if not all(at) or all(short):
                    bad.append(f"{name} GATE min_pulse_width[0] {w_ns(t):.4g} ns: a pulse that "
                               f"long {'writes' if all(at) else 'does not write'} with D at "
                               f"setup, {SETUP_MARGIN * 1e12:.0f} ps shorter "
                               f"{'writes' if all(short) else 'does not'}")
                continue
            if rel == "setup":
                for k, key in enumerate(("rise_constraint", "fall_constraint")):
                    (at, short), (at_o, short_o) = res[2 * k:2 * k + 2], res[4 + 2 * k:6 + 2 * k]
                    if at != "new" or at_o != "new" or (short == "new" and short_o == "new"):
                        bad.append(f"{name} D setup {key}[0][0] {float(t[key][2][0][0]):.4g} ns: "
                                   f"D edge at that lead gives Q {at} within the mpw pulse, "
                                   f"{at_o} in the open cell; {SETUP_MARGIN * 1e12:.0f} ps later "
                                   f"{short} / {short_o}")
                continue
            for key, mark in (("cell_rise", "r"), ("cell_fall", "f")):
                want = float(t[key][2][si][li])
                got = res[0][mark][0] * 1e9
                if abs(got - want) > tol * abs(got) + 2e-3:
                    bad.append(f"{name} {rel}->{key}[{si}][{li}]: table {want:.4g} ns, "
                               f"simulated {got:.4g} ns")
    return bad


def _bench_arc(c: Cell, arcs: list) -> tuple[int, tuple]:
    """(index into c.arcs, timing_tables entry with when) of the first timing group that one
    Arc of the cell measured alone: same related pin and when (a default beside when arcs
    has none). A Liberty written before the when arcs (one arc per pin) may match none: then
    its first group, with the state that writer measured for it (the pin's first
    positive_unate state, else its first: xnor2 A with B=1)."""
    for e in arcs:
        ai = next((i for i, a in enumerate(c.arcs) if (a.related, a.when) == (e[1], e[4])), None)
        if ai is not None:
            return ai, e
    mine = [i for i, a in enumerate(c.arcs) if a.related == arcs[0][1]]
    return next((i for i in mine if c.arcs[i].sense == "positive_unate"), mine[0]), arcs[0]


def main(argv=None) -> int:
    """`python -m keddun.characterize ...` = `keddun lib ...` (one parser, one error path)."""
    from . import cli
    return cli.main(["lib", *(sys.argv[1:] if argv is None else argv)])

if __name__ == "__main__":
    sys.exit(main())
