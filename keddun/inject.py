"""`keddun inject`: critical charge of a latch's storage nodes, alone (SNU) and in pairs (DNU).

Strike model. A particle strike is a current pulse at the struck drain,

    I(t) = I0 * (exp(-t/tau_f) - exp(-t/tau_r)),   Q = I0 * (tau_f - tau_r),

the double-exponential of G. C. Messenger, "Collection of charge on junction nodes from
ion tracks", IEEE Trans. Nucl. Sci. NS-29(6), 2024-2031, 1982. ngspice's `exp` source with
td1 = td2 is exactly this shape. Default tau_r = 5 ps, tau_f = 50 ps: the rise/fall pair used
for 130 nm-class bulk CMOS in SEU/SET studies (collection time constants of tens of ps and a
rise of a few ps); the HRLD paper's own injections use the same order. Default Qmax = 64 fC,
far above 130 nm single-node flip charges (~5-15 fC here) and the ~20 fC that double-node
recovery of a hardened latch is expected to hold.

What is measured, for both stored values, in every hold phase of the bench (a latch: GATE=0;
a flip-flop: CLK=1, the master holds and the slave follows it, and CLK=0, the slave holds and
the master follows D), with D turned to the opposite value once the cell holds:
- flip charge of a node: the smallest charge that drives that node across VDD/2 (judged
  FLIP_AFTER after the strike); its minimum over the storage nodes is the cell's Qcrit. Beside
  it, the single-node upset: the smallest charge on one node that leaves the cell not recovered
  at the window's end (none up to Qmax for a cell that tolerates every single-node upset);
- the recovery ceiling of a node and of every pair of storage nodes: the largest charge per
  node (the same charge on both nodes of a pair, each struck with the polarity that upsets
  its stored value: a 1 is discharged, a 0 charged) at which the cell RECOVERS, i.e. every
  storage node and Q sits within SETTLED_FRAC x VDD of its no-strike rail at the end of the
  recovery window (default 10 ns after the strike; the window is stated with every ceiling,
  because a ceiling depends on it: hrld_x1's I2+I6 at 20 fC clears by itself at ~18.7 ns).
  A node on the right side of VDD/2 but outside that band at the end is 'unsettled', which
  is not recovered: a window too short for the cell to settle cannot pass as a recovery;
- the Q-only ceiling: the largest charge at which Q alone is back at its value at the end of
  the window (the other nodes not judged; issue 17's hrld_x1 figure 28.0 / 19.6 fC), and beside
  it the largest charge at which Q never crosses VDD/2 after the strike (glitch-free);
- the all-pair DNU ceiling = min over pairs, stored values and phases, with its weakest pair
  (and for a flip-flop the same per phase), and the pairs failing at or below 10, 20, 30 fC;
- the permanent-upset charge: the same search judged at the end of LONG_WINDOW (100 ns) after
  the strike, above each pair's failing window ceiling (below it the cell is back already), so a
  slow recovery and a permanent upset are told apart; and for the weakest pair (and the Q-only
  weakest) struck with Q_WRONG_AT (48 fC) per node, how long Q sits on the wrong side of VDD/2.
Every ceiling is searched by an upward scan (CEIL_START, x CEIL_LADDER, up to the ceiling
Qmax) and a bisection of the first failing step to RESOLUTION (0.25 fC); the reported ceiling
is the last charge seen to recover (the first seen to fail is kept beside it).

Cost. A transient holds the 5 ps step limit only from GUARD before the strike until the cell
has settled again (Sim._settling): the hold set-up before it and a settled cell after it are
stepped by ngspice's truncation-error control alone, and a run that lingers between
recovering and flipping keeps the limit to the end. On hrld_x1 extracted a full study of every
node and pair takes 6.2 CPU-minutes at typ (1347 transients) instead of 23 (the 5 ps limit
over every whole run, searched the same way to 64 fC), 7.3 at slow; no pair ceiling of either
stored value moved by more than 0.19 fC at typ.

The sign-off check (`--check-only`) strikes at ABSOLUTE charges read from the committed table
data/dnu_ceiling.json (which the datasheet quotes): one cell's check strikes every pair at the
stated ceiling; `keddun inject all --check-only` checks every cell of the table at every corner
it states, the cells of --every-pair (sign-off: hrld_x1) with every pair at the ceiling too.
Each cell-corner's stated weakest pair, in its stated case, is struck RESOLUTION under its
stated ceiling (must recover) and RESOLUTION over its stated first failing charge (must not):
a stated figure that drifts by more than the resolution fails, either way (issue 28; _bounds
says why the resolution). A figure stated with the 1 % brackets before issue 28, hrld_x1's slow
I2+I6 17.64 / 17.76 fC, measures 17.64 / 17.88 with the stepping of issue 28: inside.

LET. A charge Q per node corresponds to LET = Q / (k x L), with k = 10.3 fC per um of track
per MeV cm2/mg in silicon (3.6 eV per electron-hole pair, 2.32 g/cm3; the figure of P. E. Dodd
and L. W. Massengill, "Basic mechanisms and modeling of single-event upset in digital
microelectronics", IEEE Trans. Nucl. Sci. 50(3), 583-602, 2003: 1 pC/um ~ 97 MeV cm2/mg)
and L the collection depth along the track, stated as 1 um and 2 um for 130 nm bulk.

All injections of a corner run in ONE libngspice session (keddun.spice.Session) in a worker
process: sources on every storage node are `alter`ed between transients, and Python drives the
searches. Corners run in parallel processes (--jobs).
"""
from __future__ import annotations

import itertools
import json
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import KeddunError, catalog, kit, netlist, spice

# pins each bench kind needs; any further input (a reset) is tied to its inactive level
PINS = {"latch": ["D", "GATE", "Q", "VDD", "VSS"], "ff": ["D", "CLK", "Q", "VDD", "VSS"]}
# hold phases per bench kind: a latch holds with GATE=0; a flip-flop holds in its master
# while CLK=1 and in its slave while CLK=0, and a strike may come in either
PHASES = {"latch": ("hold",), "ff": ("clk1", "clk0")}
SUPPLIES = {"vdd", "vss", "vpwr", "vgnd", "gnd", "0"}
# latches whose netlists are documented as recovering from every double-node upset
DNU_RECOVERABLE = {"hrld", "hrldf"}

# hold-mode stimulus (s): gate closes, D then turns to the other value, then the strike.
# D turns 0.55 ns after the GATE edge (hrld_x2's slowest glitch-free hold is 0.22 ns at
# slow; at 0.2 ns its unbuffered Q still dipped to 0.37 V), and every watched node must sit
# within SETTLED_FRAC of a rail when the strike comes (Sim.baseline checks it)
# (flip-flop, phase clk0: CLK rises at T_CAPTURE so the slave takes the value, falls at T_CLOSE)
T_CAPTURE, T_CLOSE, T_DATA, T_INJ = 0.2e-9, 0.6e-9, 1.2e-9, 1.8e-9
# recovery window after the strike: issue 17 judges a recovery 10 ns after it; the long window
# tells a slow recovery from a permanent upset (issue 28)
WINDOW = 10e-9
LONG_WINDOW = 100e-9
FLIP_AFTER = 1.5e-9     # a flip (crossing VDD/2) is over well within this after the strike
SETTLED_FRAC = 0.05
# every search brackets its threshold to this (absolute: 0.25 fC at 5 fC and at 60 fC alike)
RESOLUTION = 0.25e-15
# ceiling scan: from CEIL_START up by CEIL_LADDER to the ceiling Qmax (issue 17 saw pairs of
# hrld_x1 recover up to 48 fC); a fail window narrower than one 25 % step can be missed
CEIL_START, CEIL_LADDER, CEIL_QMAX = 4e-15, 1.25, 64e-15
# the charge per node at which the weakest pair's Q-wrong time is measured (issue 28), and the
# charges at which the failing pairs are listed
Q_WRONG_AT = 48e-15
FAIL_LIST_FC = (10, 20, 30)
# time stepping (Sim._settling). Every transient holds the step limit (tau_rise, <= 5 ps), as
# every transient did before issue 28, from GUARD before the strike until the cell has settled
# (every watched node within SETTLED_FRAC of its rail, all right or all wrong: the latch holds a
# value again), looked at SETTLE_CHECKS after the strike; before GUARD (the inputs are still)
# and once settled, ngspice's truncation-error control alone sets the step. Time points are
# forced at the strike's start and through its rise (STRIKE_MARKS x tau_rise): with the 5 ps
# limit alone the strike started between two time points, which left hrld_x1's I4+I6
# threshold 0.19 fC below the one with a 1 ps limit. A run that lingers between recovering and flipping
# never settles and keeps the limit to the end: lifting it after a fixed 0.5 ns instead moved
# hrld_x1's I2+I3 threshold by 1.5 fC.
GUARD = 50e-12
# when a run looks whether the cell has settled (s after the strike): often while most
# recoveries end (1-3 ns), then seldom (each look is a stop and resume)
SETTLE_CHECKS = tuple(x * 1e-9 for x in (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 5.0,
                                         6.5, 8.0))
# time points forced through the strike's rise, in units of tau_rise after its start
STRIKE_MARKS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4, 2.8, 3.2, 3.6, 4.0, 5.0, 6.0,
                7.0, 8.0, 10.0, 12.0, 16.0, 20.0)
# breakpoint spacing after the window: the long window's lifted step stays below it (on
# hrld_x1 at 48 fC: Q's wrong time 10.72 ns against 10.74 ns with 5 ps steps throughout, at a
# fifth of the time points; lifted without it, steps of up to 2 ns left I2+I6 struck with
# 48 fC upset where 5 ps steps saw it back 31 ns after the strike)
LONG_STEP = 0.2e-9
# charge per um of track per MeV cm2/mg in silicon (Dodd & Massengill 2003: 1 pC/um ~ 97
# MeV cm2/mg; 3.6 eV per pair, 2.32 g/cm3) and the collection depths stated with every LET
FC_PER_UM_PER_LET = 10.3
DEPTHS_UM = (1.0, 2.0)
TABLE = Path(__file__).resolve().parents[1] / "data" / "dnu_ceiling.json"
INST = "x1"
THREAD_VARS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")

# ---------------------------------------------------------------- netlist side


def add_arguments(p):
    p.add_argument("name", help="cell subckt, e.g. hrld_x1 (netlist cells/hrld.sp by default); "
                   f"'{ALL}' with --check-only: every cell of --table on the netlist it was stated for")
    p.add_argument("--netlist", help="netlist file instead of cells/<name>.sp (e.g. an extracted .pex.sp)")
    p.add_argument("--cell", help="subckt in --netlist (default: NAME)")
    p.add_argument("--pairs", choices=["all", "none"], default="all", help="double-node pairs (default all)")
    p.add_argument("--corner", default="typ",
                   help="typ: mos_tt 1.2 V 25 C; slow: mos_ss 1.08 V 125 C; fast: mos_ff 1.32 V "
                   "-40 C; a comma list (typ,slow) or all: each corner in its own process (--jobs)")
    p.add_argument("--jobs", type=int, default=None, help="corner processes at once (default: one per corner)")
    p.add_argument("--window", default="10n", help="recovery window after the strike (default 10n)")
    p.add_argument("--ceil-qmax", default="64f", help="largest charge per node of the ceiling and "
                   "permanent-upset searches (default 64f)")
    p.add_argument("--tau-rise", default="5p", help="rise time constant (default 5p)")
    p.add_argument("--tau-fall", default="50p", help="fall time constant (default 50p)")
    p.add_argument("--qmax", default="64f", help="largest charge of the flip search (default 64f)")
    p.add_argument("--nodes", help="comma list of storage nodes (default: found from the netlist)")
    p.add_argument("--pair-charge", help="--check-only at this charge per node instead of the "
                   "stated ceiling of the table")
    p.add_argument("--no-singles", action="store_true",
                   help="skip the single-node searches (flip charge, node ceilings): pairs only")
    p.add_argument("--check-only", action="store_true",
                   help="no search: strike every pair at the ceiling stated in --table (or "
                   "--pair-charge), and the stated weakest pair the resolution under its stated "
                   "ceiling and over its stated first failing charge")
    p.add_argument("--every-pair", metavar="CELLS",
                   help=f"with NAME {ALL}: these cells (comma list) get every pair struck at the stated "
                   "ceiling too; the others their stated weakest pair only")
    p.add_argument("--table", default=str(TABLE), help="stated ceilings (default data/dnu_ceiling.json)")
    p.add_argument("--record", action="store_true",
                   help="write this run's ceilings into --table (a full study on the extracted netlist)")
    dnu = p.add_mutually_exclusive_group()
    dnu.add_argument("--expect-dnu", dest="expect_dnu", action="store_true", default=None,
                     help="--check-only with --pair-charge: fail (exit 1) unless every pair recovers "
                     "(default: on for hrld, hrldf; a check at the stated ceiling always fails on it)")
    dnu.add_argument("--no-expect-dnu", dest="expect_dnu", action="store_false")
    p.add_argument("--gds", help="layout GDS for the node-spacing column "
                   "(default build/cells/NAME/NAME.gds when present)")
    p.add_argument("--lvsdb", help="LVS database of --gds for net names (default: lvs/*.lvsdb beside it)")
    p.add_argument("--schematic", action="store_true",
                   help="use cells/<name>.sp even when an extracted netlist exists")
    p.add_argument("--out", help="report folder (default build/cells/NAME)")
    p.add_argument("--build", default="build", help="build folder for run directories (default build)")


def corner_list(text: str) -> list[str]:
    """'all' or a comma list of corner names, in the order given, each once."""
    if text == "all":
        return list(spice.CORNERS)
    names = list(dict.fromkeys(n.strip() for n in text.split(",") if n.strip()))
    bad = [n for n in names if n not in spice.CORNERS]
    if bad or not names:
        raise KeddunError(f"--corner: unknown corner '{','.join(bad) or text}' (have: "
                          f"{', '.join(spice.CORNERS)}, all, or a comma list)")
    return names


def _charge(text: str, what: str) -> float:
    try:
        v = netlist.spice_number(text)
    except ValueError:
        raise KeddunError(f"{what}: not a number: '{text}'") from None
    if v <= 0:
        raise KeddunError(f"{what} must be > 0, got '{text}'")
    return v


def repo_root() -> Path:
    return Path(__file__).resolve().parents[1]


def find_netlist(name: str, netlist_arg: str | None) -> Path:
    if netlist_arg:
        p = Path(netlist_arg)
        if not p.is_file():
            raise KeddunError(f"netlist not found: {p}")
        return p
    base = re.sub(r"_x\d+$", "", name, flags=re.I)
    for root in (Path.cwd(), repo_root()):
        for stem in (name, base):
            p = root / "cells" / f"{stem}.sp"
            if p.is_file():
                return p
    raise KeddunError(f"unknown cell '{name}': no cells/{base}.sp")


_DROP = re.compile(r"^\s*[rcdlvi]", re.I)


def _joined(text: str) -> list[str]:
    """Physical lines with '+' continuations joined, so dropping a line drops all of it."""
    out: list[str] = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def read_cell(path: Path, cell: str) -> netlist.Subckt:
    """Flattened cell; parasitic R/C lines of an extracted netlist are dropped for the topology."""
    lines = []
    for line in _joined(spice.clean_names(path.read_text())):
        if _DROP.match(line):
            continue
        tok = line.split()
        # extractors may call the kit device as a subckt: read it as a MOS for the topology
        if tok and tok[0][0] in "xX":
            nets = [t for t in tok[1:] if "=" not in t]
            if nets and spice.is_mos_model(nets[-1]):
                line = "M" + line.lstrip()
        lines.append(line)
    sub = netlist.parse_text("\n".join(lines), path).flatten(cell)
    need = PINS[bench_kind(sub)]
    have = {p.lower() for p in sub.ports}
    missing = [p for p in need if p.lower() not in have]
    if missing:
        raise KeddunError(f"{path}: {sub.name} lacks pins {', '.join(missing)} (need {' '.join(need)})")
    return sub


def bench_kind(sub: netlist.Subckt) -> str:
    """'latch' or 'ff': the catalog kind of the cell, else (a stand-in) read from its pins."""
    try:
        kind = catalog.family_of(sub.name).kind
    except KeddunError:
        kind = None
    if kind in PHASES:
        return kind
    ports = {p.upper() for p in sub.ports}
    return "ff" if "CLK" in ports and "GATE" not in ports else "latch"


def input_pins(sub: netlist.Subckt) -> list[str]:
    """Ports that are neither Q nor a supply: D, the clock and any reset/set."""
    return [p for p in sub.ports if p.lower() not in SUPPLIES and p.upper() != "Q"]


def inactive_level(pin: str) -> int:
    """A reset/set the bench does not use, at its inactive level: active-low names end in _B/N."""
    p = pin.upper()
    return 1 if p.endswith(("_B", "_N", "B", "N")) else 0


def storage_nodes(sub: netlist.Subckt) -> list[str]:
    """Nets that hold state, or are driven from state only; each drives a gate.

    Nets joined through transistor channels (drain/source, not through a supply) form one
    channel-connected group; a transistor's gate net drives its group. A group holds state
    when it reaches itself again through the gate -> group graph; a group whose drivers are
    all state groups counts too (TMR's voter node QB: a strike there reaches Q). Clock
    inverters, D buffers and a clocked filter stage in front of the latch (hrldf's X1: fed
    from D and the clock, rewritten every time the latch opens) fall out, and so do stack
    nodes and an output that drives no gate. Input pins (D, GATE/CLK, a reset) and the
    supplies are never storage.
    """
    pins = {p.lower() for p in input_pins(sub)}
    parent, find = netlist.union_find()
    rails = SUPPLIES
    for t in sub.mos:
        d, s_ = t.d.lower(), t.s.lower()
        for n in (d, s_, t.g.lower()):
            find(n)
        if d not in rails and s_ not in rails:
            parent[find(d)] = find(s_)
    drives: dict[str, set] = {}
    for t in sub.mos:
        ch = [n for n in (t.d.lower(), t.s.lower()) if n not in rails]
        if ch:
            drives.setdefault(find(t.g.lower()), set()).add(find(ch[0]))

    def on_loop(start):
        seen, todo = set(), list(drives.get(start, ()))
        while todo:
            g = todo.pop()
            if g == start:
                return True
            if g not in seen:
                seen.add(g)
                todo.extend(drives.get(g, ()))
        return False
    names = {}
    for t in sub.mos:
        for n in (t.d, t.g, t.s):
            names.setdefault(n.lower(), n)
    gates = {t.g.lower() for t in sub.mos}
    state = {g for g in drives if on_loop(g)}
    # groups driven only from state (TMR's voter node QB): a strike there corrupts Q too
    driven_by: dict[str, set] = {}
    for g, groups in drives.items():
        for grp in groups:
            driven_by.setdefault(grp, set()).add(g)
    inputs = {find(p.lower()) for p in input_pins(sub)}
    grow = True
    while grow:
        grow = False
        for grp, srcs in driven_by.items():
            if grp not in state and grp not in inputs and srcs <= state:
                state.add(grp)
                grow = True
    out = [names[n] for n in gates
           if n not in rails and n not in pins and find(n) in state]
    return sorted(out, key=_natural)


def _natural(s: str):
    return [int(x) if x.isdigit() else x.lower() for x in re.split(r"(\d+)", s)]


def default_layout(name: str, build: Path) -> tuple[Path | None, Path | None]:
    """build/cells/NAME/NAME.gds and its kit-LVS database, when they exist."""
    d = build / "cells" / name
    gds = d / f"{name}.gds"
    return (gds if gds.is_file() else None), find_lvsdb(gds)


def find_lvsdb(gds: Path | None) -> Path | None:
    """The lvsdb of a layout's LVS run: <dir>/lvs/<stem>.lvsdb, else the only one there."""
    if gds is None:
        return None
    own = gds.parent / "lvs" / f"{gds.stem}.lvsdb"
    if own.is_file():
        return own
    dbs = sorted((gds.parent / "lvs").glob("*.lvsdb"))
    return dbs[0] if len(dbs) == 1 else None


def node_spacing(gds, topcell, lvsdb, nodes) -> dict[tuple[str, str], float]:
    """{(a, b): um} closest S/D diffusion of each node pair (keddun.spacing); {} without a
    layout. A layout that cannot be read is said on stderr and leaves the column empty:
    the charges are still worth reporting."""
    if not gds or not lvsdb:
        return {}
    from . import spacing
    try:
        return spacing.node_spacing(gds, topcell, lvsdb, nodes)
    except KeddunError as e:
        print(f"inject {topcell}: no node spacing ({e})", file=sys.stderr)
        return {}


# ---------------------------------------------------------------- simulator side


def write_deck(path: Path, cell_text: str, sub: netlist.Subckt, refs: list[str], c: spice.Corner,
               tau_r: float, tau_f: float, window: float = WINDOW, pdk_root=None) -> None:
    v = c.vdd
    kind = bench_kind(sub)
    stop = T_INJ + window
    ports = " ".join(p.lower() for p in sub.ports)
    src = "\n".join(f"Iinj{k} {r} 0 exp(0 0 {T_INJ:g} {tau_r:g} {T_INJ:g} {tau_f:g})"
                    for k, r in enumerate(refs))
    ramp = 50e-12
    if kind == "latch":
        clock = (f"* hold: GATE closes at {T_CLOSE:g} s\n"
                 f"Vgate gate 0 pwl(0 {v} {T_CLOSE:g} {v} {T_CLOSE + ramp:g} 0)")
    else:
        # phase selector kph (altered): v = clk1 (CLK rises at T_CLOSE: the master holds, the
        # slave follows it), 0 = clk0 (CLK pulses high from T_CAPTURE to T_CLOSE: the slave
        # takes the value and holds it, the master follows D)
        clock = (f"Vkph kph 0 dc {v}\n"
                 f"Vkc1 kc1 0 pwl(0 0 {T_CLOSE:g} 0 {T_CLOSE + ramp:g} {v})\n"
                 f"Vkc0 kc0 0 pwl(0 0 {T_CAPTURE:g} 0 {T_CAPTURE + ramp:g} {v} {T_CLOSE:g} {v} "
                 f"{T_CLOSE + ramp:g} 0)\n"
                 f"Bkclk clk 0 V = (v(kph)*v(kc1) + ({v} - v(kph))*v(kc0))/{v}")
    clk = "gate" if kind == "latch" else "clk"
    ties = "\n".join(f"Vtie_{p.lower()} {p.lower()} 0 dc {v * inactive_level(p)}"
                     for p in input_pins(sub) if p.lower() not in ("d", clk))
    marks = "".join(f" {T_INJ + m * tau_r:.6e} 0" for m in STRIKE_MARKS)
    deck = f"""* keddun inject: {sub.name} ({kind}) corner {c.name} ({c.lib}, {c.vdd} V, {c.temp:g} C)
{spice.model_lines(c, pdk_root)}
{spice.deck_cell_text(cell_text)}
Vdd vdd 0 {v}
Vss vss 0 0
{clock}
{ties}
* D = kd_s XOR step(T_DATA): D turns to the opposite of the stored value once the cell holds
Vkds kd_s 0 dc {v}
Vkdst kd_st 0 pwl(0 0 {T_DATA:g} 0 {T_DATA + ramp:g} {v})
Bkdd d 0 V = v(kd_s) + v(kd_st) - 2*v(kd_s)*v(kd_st)/{v}
{INST} {ports} {sub.name}
{src}
* no source: time points exactly at T_INJ - GUARD, at T_INJ and through the strike's rise (a
* PWL corner is a breakpoint; the exp source sets none), and every LONG_STEP after the window,
* which bounds the lifted step of the long window (Sim.quiet)
Vkbrk kbrk 0 pwl(0 0 {T_INJ - GUARD:g} 0 {T_INJ:g} 0{marks}{_grid(T_INJ + window, T_INJ + LONG_WINDOW)})
* stop {stop:g}
.end
"""
    kit.atomic_write(path, deck)


def _grid(t0: float, t1: float) -> str:
    """PWL corners (value 0) every LONG_STEP from t0 to t1, as '+' continuation lines."""
    n = int(round((t1 - t0) / LONG_STEP))
    pts = [f"{t0 + k * LONG_STEP:.6e} 0" for k in range(n + 1)] if n > 0 else []
    return "".join(("\n+ " if k % 8 == 0 else " ") + x for k, x in enumerate(pts))


def case_key(phase: str, state: int) -> str:
    """'hold/1': the phase the cell holds in and the stored value (JSON keys are strings)."""
    return f"{phase}/{state}"


class Sim:
    """Injections on a loaded deck: one transient per call, outcome judged against the baseline.

    A case is (phase, stored value): phase index into `phases` (the bench kind's PHASES)."""

    def __init__(self, sess: spice.Session, refs: list[str], vdd: float, tau_r: float, tau_f: float,
                 window: float = WINDOW, phases=("hold",)):
        self.s, self.refs, self.vdd = sess, refs, vdd
        self.tau_r, self.tau_f, self.window = tau_r, tau_f, window
        self.phases = tuple(phases)
        self.watch = sorted(set(refs) | {"q"})
        self.amp = [0.0] * len(refs)
        self.state, self.phase = 1, 0
        self.level: dict[str, dict[str, int]] = {}
        self.runs = 0

    def cases(self) -> list[str]:
        return [case_key(p, s) for p in self.phases for s in (1, 0)]

    def _set(self, case: str, amps: list[float]) -> None:
        ph, st = case.split("/")
        phase, state = self.phases.index(ph), int(st)
        if state != self.state:
            self.s.cmd(f"alter vkds dc = {self.vdd if state else 0}")
            self.state = state
        if phase != self.phase:
            self.s.cmd(f"alter vkph dc = {0 if phase else self.vdd}")
            self.phase = phase
        for k, a in enumerate(amps):
            if a != self.amp[k]:
                self.s.cmd(f"alter @iinj{k}[exp] = [ 0 {a:.6e} {T_INJ:g} {self.tau_r:g} "
                           f"{T_INJ:g} {self.tau_f:g} ]")
                self.amp[k] = a

    def quiet(self, stop: float) -> list[tuple[float, float]]:
        """Where the step limit is lifted when the cell's levels are not known (the no-strike
        baseline; spice.Session.tran): the hold set-up before the strike, up to the breakpoint
        at T_INJ - GUARD, and after the window, where the breakpoints every LONG_STEP bound
        the step."""
        q = [(0.0, T_INJ - GUARD - 1e-12)]
        if stop > T_INJ + self.window * (1 + 1e-9):
            q.append((T_INJ + self.window, stop))
        return q

    def _tran(self, stop: float, level: dict | None = None):
        self.runs += 1
        step = min(self.tau_r, 5e-12)
        try:
            if level:
                return self._settling(stop, step, level)
            return self.s.tran(f"{step:g}", f"{stop:g}", self.watch, self.quiet(stop))
        except KeddunError:
            # a hard strike can stall the step control ("timestep too small"): once more with a
            # finer limit held over the whole run
            self.s.cmd("destroy all")
            return self.s.tran(f"{step / 5:g}", f"{stop:g}", self.watch)

    def _settling(self, stop: float, step: float, level: dict) -> dict:
        """A transient that lifts the step limit once the cell has settled: at each of
        SETTLE_CHECKS after the strike the watched nodes are read, and when each sits within
        SETTLED_FRAC of a rail, all on their no-strike rails or all on the opposite ones (the
        latch holding either value), the rest is stepped lifted: a settled latch only relaxes.
        Until then it is the run with the limit held throughout (driven here through stop and
        resume, as spice.Session.tran drives its quiet intervals; the limit is unset again on
        the way out, so the Session's own bookkeeping of it stays true)."""
        s, mark = self.s, self.s.lines
        end = min(stop, T_INJ + self.window)
        lo, hi = SETTLED_FRAC * self.vdd, (1 - SETTLED_FRAC) * self.vdd
        try:
            s.cmd("set nostepsizelimit")
            s.cmd(f"stop when time > {T_INJ - GUARD - 1e-12:.6e}")
            s.cmd(f"tran {step:g} {stop:g}")
            s.cmd("delete all")
            s.cmd("unset nostepsizelimit")
            lift = False
            for t in (T_INJ + d for d in SETTLE_CHECKS):
                if lift or t >= end * (1 - 1e-9):
                    break
                s.cmd(f"stop when time > {t:.6e}")
                s.cmd("resume")
                s.cmd("delete all")
                x = {n: s.vec(n)[-1] for n in self.watch}
                right = [x[n] > hi if level[n] else x[n] < lo for n in self.watch]
                wrong = [x[n] < lo if level[n] else x[n] > hi for n in self.watch]
                lift = all(right) or all(wrong)
            if not lift and stop > end * (1 + 1e-9):
                # the long window: lifted after the window's end, bounded by the LONG_STEP marks
                s.cmd(f"stop when time > {end:.6e}")
                s.cmd("resume")
                s.cmd("delete all")
                lift = True
            if lift:
                s.cmd("set nostepsizelimit")
            s.cmd("resume")
        finally:
            s.cmd("unset nostepsizelimit")
        err = s.errors(mark)
        if err:
            raise KeddunError(f"ngspice transient failed: {err}")
        out = {"time": s.vec("time"), **{n: s.vec(n) for n in self.watch}}
        s.cmd("destroy all")
        return out

    def _off(self, w, i, target=None) -> dict[str, float]:
        """Watched nodes not within SETTLED_FRAC x VDD of a rail (of their target rail) at sample i."""
        lo, hi = SETTLED_FRAC * self.vdd, (1 - SETTLED_FRAC) * self.vdd
        out = {}
        for n in self.watch:
            x = w[n][i]
            bad = (lo < x < hi) if target is None else (x < hi if target[n] else x > lo)
            if bad:
                out[n] = float(x)
        return out

    def baseline(self, case: str) -> dict[str, int]:
        """No strike: every node settled at the strike and still there at the end of the long
        window (a permanent upset is judged there)."""
        self._set(case, [0.0] * len(self.refs))
        w = self._tran(T_INJ + max(self.window, LONG_WINDOW))
        i = int((w["time"] <= T_INJ).sum()) - 1
        lv = {n: int(w[n][i] > self.vdd / 2) for n in self.watch}
        state = int(case.split("/")[1])
        off = self._off(w, i)
        if off:
            n, v = next(iter(off.items()))
            raise KeddunError(f"{case}: {n} sits at {v:.3f} V when the strike comes "
                              f"({T_INJ * 1e9:g} ns): the hold state has not settled")
        end = self._off(w, -1, lv)
        if end or lv["q"] != state:
            raise KeddunError(f"{case}: the cell does not hold a {state} with no strike "
                              f"(Q={w['q'][i]:.3f} V before, {w['q'][-1]:.3f} V at the end of the "
                              f"{max(self.window, LONG_WINDOW) * 1e9:g} ns window)")
        self.level[case] = lv
        return lv

    def run(self, case: str, charges: dict[int, float], stop: float | None = None) -> dict:
        """Strike nodes {index: charge}; verdicts at the end of the window (or of `stop`).

        flip: every struck node crossed VDD/2; wrong: a node ends on the wrong side of VDD/2;
        unsettled: a node ends on the right side but outside the settled band; fail = wrong
        or unsettled (not recovered); qend: Q alone is not back at its rail at the end (the
        other nodes not judged); qfail: Q crossed VDD/2 after the strike; crit = fail or qfail."""
        lv = self.level[case]
        amps = [0.0] * len(self.refs)
        for k, q in charges.items():
            sign = 1.0 if lv[self.refs[k]] else -1.0    # a 1 is discharged, a 0 charged
            amps[k] = sign * q / (self.tau_f - self.tau_r)
        self._set(case, amps)
        w = self._tran(stop or T_INJ + self.window, lv)
        after = w["time"] >= T_INJ
        h = self.vdd / 2

        def crossed(n):
            x = w[n][after]
            return bool(x.min() < h) if lv[n] else bool(x.max() > h)
        wrong = any(int(w[n][-1] > h) != lv[n] for n in self.watch)
        off = self._off(w, -1, lv)
        unsettled = not wrong and bool(off)
        qfail = crossed("q")
        q_wrong, q_back = wrong_time(w["time"], w["q"], h, lv["q"])
        return {"flip": all(crossed(self.refs[k]) for k in charges), "wrong": wrong,
                "unsettled": unsettled, "fail": wrong or unsettled, "qfail": qfail,
                "qend": int(w["q"][-1] > h) != lv["q"] or "q" in off,
                "crit": wrong or unsettled or qfail, "q_wrong": q_wrong, "q_back": q_back}


def wrong_time(t, x, h: float, level: int) -> tuple[float, float | None]:
    """(time x spends on the wrong side of h after the strike, time after the strike at which it
    is back for good: None when it ends wrong). Crossings are interpolated linearly between
    time points, so a lifted step does not round the figure to the step."""
    t, x = np.asarray(t), np.asarray(x)
    keep = t >= T_INJ
    t, d = t[keep], (x[keep] - h) * (1 if level else -1)     # d < 0: wrong side
    if len(t) < 2:
        return 0.0, 0.0
    d0, d1, dt = d[:-1], d[1:], np.diff(t)
    with np.errstate(divide="ignore", invalid="ignore"):
        # wrong part of a step that crosses: up to the crossing when it starts wrong, after it
        # when it ends wrong (the crossing at d0 / (d0 - d1) of the step)
        frac = np.where(d0 < 0, d0 / (d0 - d1), d1 / (d1 - d0))
    part = np.where((d0 < 0) & (d1 < 0), 1.0, np.where((d0 < 0) != (d1 < 0), frac, 0.0))
    wrong = float((part * dt).sum())
    if d[-1] < 0:
        return wrong, None
    ups = np.nonzero((d0 < 0) & (d1 >= 0))[0]
    if not len(ups):
        return wrong, 0.0
    i = ups[-1]
    return wrong, float(t[i] + frac[i] * dt[i] - T_INJ)


LADDER = 1.5        # ratio of the upward scan of the flip search
Q_START = 1e-15     # first charge of that scan


def _brackets(probe, qmax, names, known, start, ladder, lo0=0.0):
    """[last charge not tripping, first tripping] per criterion (None: nothing up to qmax).

    The scan climbs from `start` by `ladder` until every criterion has tripped or qmax is
    reached, then each first tripping step is bisected (assumed monotone within one step) until
    it is RESOLUTION wide. One probe answers every criterion, so the criteria share runs;
    `known` holds (q, result) pairs already simulated; `lo0` is a charge already known not to
    trip (the scan then starts above it)."""
    seen = {q: r for q, r in known}
    lo = {n: lo0 for n in names}
    br: dict[str, list[float] | None] = {n: None for n in names}
    q = min(start, qmax)
    while True:
        r = seen.get(q) or probe(q)
        for n in names:
            if br[n] is None:
                if r[n]:
                    br[n] = [lo[n], q]
                else:
                    lo[n] = q
        if all(br[n] is not None for n in names) or q >= qmax:
            break
        q = min(q * ladder, qmax)

    def width(n):
        a, b = br[n]
        return b - a - RESOLUTION * (1 + 1e-9)
    while True:
        open_ = [n for n in names if br[n] and width(n) > 0]
        if not open_:
            break
        n = max(open_, key=width)
        q = sum(br[n]) / 2
        r = probe(q)
        for m in names:
            if br[m] and br[m][0] < q < br[m][1]:
                br[m][1 if r[m] else 0] = q
    return {n: (br[n] if br[n] else [lo[n], None]) for n in names}


def bisect(probe, qmax: float, names: list[str], known=()) -> dict[str, float | None]:
    """Smallest charge at which each criterion in `names` turns true (None: nothing up to qmax).

    Upsets are not monotone in charge (a pair may upset at 30 fC and recover at 100 fC, seen
    on HRLD), so a single probe at qmax is not trusted: see _brackets."""
    return {n: b[1] for n, b in _brackets(probe, qmax, names, known, Q_START, LADDER).items()}


def ceiling(probe, qmax: float, names: list[str]) -> dict[str, list]:
    """[largest charge seen not to trip, smallest seen to trip or None] per criterion."""
    return _brackets(probe, qmax, names, (), CEIL_START, CEIL_LADDER)


def permanent(probe_long, bracket: list, qmax: float) -> list:
    """[largest charge seen back at the end of the long window, smallest seen not] from the
    window's [ceiling, first fail]: the cell is back at the window's end up to its ceiling, so
    it is there after the long window too; above, the scan climbs from the first fail."""
    ceil, fail = bracket
    if fail is None:
        return [ceil, None]
    return _brackets(probe_long, qmax, ["fail"], (), fail, CEIL_LADDER, lo0=ceil)["fail"]


def _low(d: dict):
    """(value, key) of the smallest non-None value, or (None, None)."""
    v = [(x, k) for k, x in d.items() if x is not None]
    return min(v) if v else (None, None)


def _node_row(sim: Sim, k: int, node: str, cqmax: float, qmax: float) -> dict:
    """One node struck alone, every case: flip charge (the node crosses VDD/2 within
    FLIP_AFTER) and recovery ceilings."""
    cases = sim.cases()
    row = {"node": node, "level": {c: sim.level[c][sim.refs[k]] for c in cases},
           "flip": {}, "ceiling": {}, "fail_at": {}, "q_ceiling": {}, "q_end_ceiling": {}, "crit": {}}
    for c in cases:
        row["flip"][c] = bisect(lambda q: sim.run(c, {k: q}, T_INJ + FLIP_AFTER), qmax, ["flip"])["flip"]
        b = ceiling(lambda q: sim.run(c, {k: q}), cqmax, ["fail", "qfail", "qend"])
        row["ceiling"][c], row["fail_at"][c] = b["fail"]
        row["q_ceiling"][c] = b["qfail"][0]
        row["q_end_ceiling"][c] = b["qend"][0]
        row["crit"][c] = _low({0: b["fail"][1], 1: b["qfail"][1]})[0]
    row["flip_min"], row["flip_case"] = _low(row["flip"])
    row["crit_min"] = _low(row["crit"])[0]
    row["ceiling_min"], row["ceiling_case"] = _low(row["ceiling"])
    row["fail_min"] = _low(row["fail_at"])[0]
    return row


def _pair_row(sim: Sim, a: int, b: int, names: list[str], cqmax: float) -> dict:
    """A pair struck with the same charge on both nodes, every case: recovery ceilings at the
    window, and above a failing window ceiling the long window's (permanent upset)."""
    row = {"pair": names, "ceiling": {}, "fail_at": {}, "q_ceiling": {}, "q_end_ceiling": {},
           "permanent": {}, "permanent_fail": {}}
    for c in sim.cases():
        br = ceiling(lambda q: sim.run(c, {a: q, b: q}), cqmax, ["fail", "qfail", "qend"])
        row["ceiling"][c], row["fail_at"][c] = br["fail"]
        row["q_ceiling"][c] = br["qfail"][0]
        row["q_end_ceiling"][c] = br["qend"][0]
        row["permanent"][c], row["permanent_fail"][c] = permanent(
            lambda q: sim.run(c, {a: q, b: q}, T_INJ + LONG_WINDOW), br["fail"], cqmax)
    return pair_minima(row)


def pair_minima(row: dict) -> dict:
    """A pair's figures over its cases: each the MIN over stored values and phases (the pair
    recovers only up to its weakest case), with the case it comes from."""
    row["ceiling_min"], row["ceiling_case"] = _low(row["ceiling"])
    row["fail_min"] = row["fail_at"][row["ceiling_case"]]
    row["q_ceiling_min"], row["q_ceiling_case"] = _low(row["q_ceiling"])
    row["q_end_ceiling_min"], row["q_end_ceiling_case"] = _low(row["q_end_ceiling"])
    row["permanent_min"], row["permanent_case"] = _low(row["permanent"])
    row["recovered_all"] = row["fail_min"] is None      # nothing failed up to the ceiling Qmax
    return row


def _study(sim: Sim, nodes: list[str], pairs, cqmax: float, qmax: float, tick,
           singles: bool = True) -> tuple[list, list]:
    """Flip charge and recovery ceilings of every node (unless not `singles`), then every
    pair's ceilings."""
    res_nodes = []
    for k, n in enumerate(nodes if singles else []):
        res_nodes.append(_node_row(sim, k, n, cqmax, qmax))
        tick("node", k + 1, len(nodes), n)
    res_pairs = []
    for j, (a, b) in enumerate(pairs):
        res_pairs.append(_pair_row(sim, a, b, [nodes[a], nodes[b]], cqmax))
        tick("pair", j + 1, len(pairs), f"{nodes[a]}+{nodes[b]}")
    return res_nodes, res_pairs


def q_wrong(sim: Sim, nodes: list[str], ce: dict | None, q: float = Q_WRONG_AT) -> list[dict]:
    """How long Q is wrong when the weakest pair (and the Q-only weakest, when another) is
    struck with q per node, in every case, judged over the long window."""
    if not ce:
        return []
    out = []
    for pair in dict.fromkeys((tuple(ce["pair"]), tuple(ce["q_only_pair"]))):
        a, b = (nodes.index(n) for n in pair)
        for c in sim.cases():
            r = sim.run(c, {a: q, b: q}, T_INJ + LONG_WINDOW)
            out.append({"pair": list(pair), "case": c, "q_fc": q * 1e15,
                        "wrong_ns": r["q_wrong"] * 1e9,
                        "back_ns": None if r["q_back"] is None else r["q_back"] * 1e9,
                        "recovered": not r["fail"]})
    return out


def node_summary(nodes: list[dict]) -> dict | None:
    """The cell's single-node figures: Qcrit = the smallest charge that flips a storage node
    (crosses VDD/2), with its node; SNU = the smallest charge on one node that leaves the cell
    not recovered at the window (None: no node up to the search's top)."""
    if not nodes:
        return None
    flip = _low({r["node"]: r["flip_min"] for r in nodes})
    snu = _low({r["node"]: r["fail_min"] for r in nodes})
    ceil = _low({r["node"]: r["ceiling_min"] for r in nodes})
    return {"qcrit_fc": None if flip[0] is None else flip[0] * 1e15, "qcrit_node": flip[1],
            "snu_fc": None if snu[0] is None else snu[0] * 1e15, "snu_node": snu[1],
            "node_ceiling_fc": None if ceil[0] is None else ceil[0] * 1e15, "node_ceiling_node": ceil[1]}


def _weakest(pairs: list[dict], key: str, cases=None) -> tuple:
    """(value, pair row, case) of the smallest per-case figure `key` over pairs, restricted to
    `cases`; a pair that never failed ranks after one at the same value that did."""
    best = None
    for r in pairs:
        for c, v in r[key].items():
            if v is None or (cases and c not in cases):
                continue
            never = r["fail_at"].get(c) is None if key == "ceiling" else False
            k = (v, never)
            if best is None or k < best[0]:
                best = (k, r, c)
    return (None, None, None) if best is None else (best[0][0], best[1], best[2])


def _phase_summary(pairs: list[dict], cases: list[str]) -> dict:
    v, r, c = _weakest(pairs, "ceiling", cases)
    qv, qr, qc = _weakest(pairs, "q_end_ceiling", cases)
    pv, pr, pc = _weakest(pairs, "permanent", cases)
    fail = r["fail_at"][c]
    pfail = pr["permanent_fail"][pc]
    return {"fc": v * 1e15, "fail_fc": None if fail is None else fail * 1e15, "pair": r["pair"], "case": c,
            "q_only_fc": qv * 1e15, "q_only_pair": qr["pair"], "q_only_case": qc,
            "permanent_fc": pv * 1e15, "permanent_fail_fc": None if pfail is None else pfail * 1e15,
            "permanent_pair": pr["pair"], "permanent_case": pc}


def ceiling_summary(pairs: list[dict], cqmax: float, phases=None) -> dict | None:
    """The all-pair DNU ceiling (min over pairs, stored values, phases), its weakest pair, and
    beside it the Q-only ceiling (Q back at its value at the window's end, the other nodes not
    judged), the glitch-free one (Q never crosses VDD/2) and the permanent-upset charge (the
    largest at which every pair is back at the end of the long window); the same per phase,
    and the pairs that fail at or below each of FAIL_LIST_FC."""
    if not pairs or "ceiling_min" not in pairs[0]:
        return None
    all_cases = list(pairs[0]["ceiling"])
    head = _phase_summary(pairs, all_cases)
    qweak = min(pairs, key=lambda r: r["q_ceiling_min"])
    out = {**head, "q_glitch_fc": qweak["q_ceiling_min"] * 1e15, "q_glitch_pair": qweak["pair"],
           "q_glitch_case": qweak["q_ceiling_case"], "qmax_fc": cqmax * 1e15,
           "failing_pairs": ["+".join(r["pair"]) for r in pairs if r["fail_min"] is not None],
           "failing_at": {str(x): ["+".join(r["pair"]) for r in pairs
                                   if (f := _low(r["fail_at"])[0]) is not None and f <= x * 1e-15 * (1 + 1e-9)]
                          for x in FAIL_LIST_FC}}
    if phases and len(phases) > 1:
        out["phases"] = {ph: _phase_summary(pairs, [c for c in all_cases if c.split("/")[0] == ph])
                         for ph in phases}
    return out


def _check(sim: Sim, nodes: list[str], pairs, q: float, stated: dict | None, tick) -> tuple[list, dict]:
    """Every pair of `pairs` at charge q, every case; then, with stated figures, the stated weakest
    pair just under its stated ceiling and just over its stated fail charge (_bounds)."""
    res_pairs = []
    for j, (a, b) in enumerate(pairs):
        row = {"pair": [nodes[a], nodes[b]], "q_check": q, "recovered": {}, "q_ok": {}, "unsettled": {}}
        for c in sim.cases():
            r = sim.run(c, {a: q, b: q})
            row["recovered"][c] = not r["fail"]
            row["unsettled"][c] = r["unsettled"]
            row["q_ok"][c] = not r["qfail"]
        row["recovered_all"] = all(row["recovered"].values())
        tick("pair", j + 1, len(pairs), f"{nodes[a]}+{nodes[b]}")
        res_pairs.append(row)
    return res_pairs, (_bounds(sim, nodes, stated) if stated else None)


def _bounds(sim: Sim, nodes: list[str], stated: dict) -> dict:
    """The stated weakest pair, in its stated case, struck RESOLUTION under its stated ceiling
    (it must recover) and RESOLUTION over its stated fail charge (it must not).

    Why the resolution on both sides: the study brackets the pair's threshold T to RESOLUTION,
    stated ceiling c < T <= stated fail f, f - c <= RESOLUTION. The two strikes pass exactly when
    a fresh threshold T' lies in (c - RESOLUTION, f + RESOLUTION]: it may move past either stated
    figure by up to the resolution (the ceiling down by it, the fail charge up by it) and no
    more, on either side alike (issue 28: a stated figure that drifts by more than the
    resolution fails). A strike at c itself would fail a threshold 0.01 fC under it, inside the
    resolution; one at f a threshold 0.01 fC over it. (hrld_x1's every-pair strike at c is the
    datasheet's own claim, 'every pair recovers up to c', struck as stated.) A fail stated as
    null (nothing failed up to the search's top, c = the top) has no figure to be over: the
    under strike alone, said so in the report."""
    a, b = (nodes.index(n) for n in stated["pair"])
    case = stated["case"]
    qu = max(stated["ceiling_fc"] * 1e-15 - RESOLUTION, 0.0)
    out = {"pair": stated["pair"], "case": case, "ceiling_fc": stated["ceiling_fc"],
           "fail_fc": stated["fail_fc"], "under": {"q": qu, "recovered": not sim.run(case, {a: qu, b: qu})["fail"]},
           "over": None}
    if stated["fail_fc"] is not None:
        qo = stated["fail_fc"] * 1e-15 + RESOLUTION
        out["over"] = {"q": qo, "failed": sim.run(case, {a: qo, b: qo})["fail"]}
    return out


def run_corner(cfg: dict) -> dict:
    """Worker: every injection of one corner in one ngspice session."""
    c = spice.corner(cfg["corner"])
    t0, cpu0 = time.time(), _cpu()
    # this session's deck folder in the run's scratch folder (run(): gone when the run ends)
    wd = Path(cfg["scratch"]) / f"{cfg['cell']}-{c.name}"
    wd.mkdir()
    (wd / ".spiceinit").write_text(spice.spiceinit_text(cfg.get("pdk_root")))
    sub = read_cell(Path(cfg["netlist"]), cfg["cell"])
    kind = bench_kind(sub)
    nodes = cfg["nodes"]
    refs = [spice.node_ref(INST, n, sub.ports) for n in nodes]
    deck = wd / "inject.cir"
    write_deck(deck, Path(cfg["netlist"]).read_text(), sub, refs, c, cfg["tau_r"], cfg["tau_f"],
               cfg["window"], cfg.get("pdk_root"))
    sess = spice.Session(wd, cfg.get("pdk_root"))
    sess.load(deck)
    sim = Sim(sess, refs, c.vdd, cfg["tau_r"], cfg["tau_f"], cfg["window"], PHASES[kind])
    pairs = list(itertools.combinations(range(len(nodes)), 2)) if cfg["pairs"] == "all" else []
    stated = cfg.get("stated")
    # a check of the stated weakest pair alone needs the no-strike levels of its case only
    for case in [stated["case"]] if cfg["check_only"] and not pairs else sim.cases():
        sim.baseline(case)

    def tick(what, k, n, name):
        print(f"inject {cfg['cell']} {c.name}: {what} {k} of {n} {name} "
              f"({sim.runs} runs, {_cpu() - cpu0:.0f} CPU-s)", file=sys.stderr, flush=True)

    out = {"cell": cfg["cell"], "kind": kind, "phases": list(PHASES[kind]), "corner": c.name,
           "stem": c.stem, "model": c.lib, "vdd": c.vdd, "temp": c.temp, "netlist": str(cfg["netlist"]),
           "tau_rise": cfg["tau_r"], "tau_fall": cfg["tau_f"], "window": cfg["window"],
           "long_window": LONG_WINDOW, "resolution": RESOLUTION,
           "qmax": cfg["qmax"], "ceil_qmax": cfg["ceil_qmax"], "check_only": cfg["check_only"]}
    if cfg["check_only"]:
        q = cfg["pair_charge"] or stated["ceiling_fc"] * 1e-15
        res_pairs, bounds = _check(sim, nodes, pairs, q, stated if not cfg["pair_charge"] else None, tick)
        out.update(nodes=[], pairs=res_pairs, q_check=q, bounds=bounds, ceiling=None,
                   charge_from="--pair-charge" if cfg["pair_charge"] else cfg["table"])
    else:
        res_nodes, res_pairs = _study(sim, nodes, pairs, cfg["ceil_qmax"], cfg["qmax"], tick, cfg["singles"])
        ce = ceiling_summary(res_pairs, cfg["ceil_qmax"], PHASES[kind])
        if ce:
            ce["q_wrong"] = q_wrong(sim, nodes, ce)
        out.update(nodes=res_nodes, pairs=res_pairs, ceiling=ce, single=node_summary(res_nodes))
    out.update(runs=sim.runs, seconds=round(time.time() - t0, 1), cpu_s=round(_cpu() - cpu0, 1))
    return out


def _cpu() -> float:
    """CPU seconds of this process (libngspice runs inside it), user + system."""
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def _in_worker(cfg):
    try:
        return run_corner(cfg)
    except KeddunError as e:
        return {"error": str(e)}


# ---------------------------------------------------------------- reports


def fc(q, ran=True):
    """fC text; 'none' = searched and nothing up to qmax, '-' = not searched (--check-only)."""
    if not ran:
        return "-"
    return "none" if q is None else f"{q * 1e15:.2f}"


def let_text(q_fc: float) -> str:
    """The LET that deposits q_fc per node along each stated collection depth."""
    return ", ".join(f"{q_fc / (FC_PER_UM_PER_LET * d):.2f} MeV cm2/mg at {d:g} um"
                     for d in DEPTHS_UM)


LET_NOTE = (f"LET = Q / ({FC_PER_UM_PER_LET:g} fC/um per MeV cm2/mg x collection depth), silicon: "
            "3.6 eV per pair, 2.32 g/cm3 (Dodd and Massengill, IEEE TNS 50(3) 583, 2003: "
            "1 pC/um ~ 97 MeV cm2/mg); depth " + " or ".join(f"{d:g} um" for d in DEPTHS_UM) +
            " assumed for 130 nm bulk; each node of a pair is taken to collect Q")


def _ceil_fc(q, cqmax):
    """A ceiling in fC; '>= Qmax' when nothing failed up to the search's top."""
    return f">={cqmax * 1e15:g}" if q is not None and q >= cqmax * 0.999 else fc(q)


def ceiling_line(res: dict) -> str:
    """One sentence: the all-pair DNU ceiling with its window, weakest pair, Q-only and LET."""
    ce = res.get("ceiling")
    if not ce:
        return ""
    w = res["window"] * 1e9
    q = ce["fc"]
    top = "no pair failed up to the search's top" if ce["fail_fc"] is None else \
        f"weakest pair {'+'.join(ce['pair'])} ({ce['case']}, fails at {ce['fail_fc']:.2f} fC)"
    sp = ce.get("spacing_um")
    return (f"All-pair DNU ceiling {q:.2f} fC per node, recovery judged {w:g} ns after the strike; "
            f"{top}" + (f", {sp:.2f} um apart in the GDS" if sp is not None else "") +
            f"; Q-only ceiling (Q back at its value at the window's end) {ce['q_only_fc']:.2f} fC "
            f"({'+'.join(ce['q_only_pair'])}); Q never crossing VDD/2 up to {ce['q_glitch_fc']:.2f} fC "
            f"({'+'.join(ce['q_glitch_pair'])}); LET {let_text(q)}." + _long_text(res))


def _long_text(res: dict) -> str:
    """The permanent-upset charge and Q's wrong time (empty for a report without them)."""
    ce = res["ceiling"]
    if "permanent_fc" not in ce:
        return ""
    lw = res.get("long_window", LONG_WINDOW) * 1e9
    pf = ce["permanent_fail_fc"]
    out = (f" Permanent upset (not back {lw:g} ns after the strike): "
           + (f"none up to {res['ceil_qmax'] * 1e15:g} fC" if pf is None else
              f"from {pf:.2f} fC ({'+'.join(ce['permanent_pair'])}, {ce['permanent_case']}); back up to "
              f"{ce['permanent_fc']:.2f} fC") + ".")
    for w in ce.get("q_wrong", []):
        back = (f"Q wrong for {w['wrong_ns']:.2f} ns, back for good {w['back_ns']:.2f} ns after the strike"
                if w["back_ns"] is not None else f"Q still wrong at {lw:g} ns ({w['wrong_ns']:.2f} ns wrong)")
        out += f" {'+'.join(w['pair'])} {w['case']} at {w['q_fc']:g} fC: {back}."
    return out


def single_line(res: dict) -> str:
    """The cell's Qcrit (smallest charge that flips a storage node) and its single-node upset."""
    one = res.get("single")
    if not one:
        return ""
    top = res["ceil_qmax"] * 1e15
    snu = (f"no single node up to {top:g} fC leaves it unrecovered" if one["snu_fc"] is None else
           f"a strike on {one['snu_node']} alone leaves it unrecovered from {one['snu_fc']:.2f} fC")
    q = one["qcrit_fc"]
    return (f"Qcrit (smallest charge per strike that drives a storage node across VDD/2): "
            + (f"{q:.2f} fC ({one['qcrit_node']})" if q is not None else f"none up to {res['qmax'] * 1e15:g} fC")
            + f"; {snu}.")


def failing_line(res: dict) -> str:
    """Which pairs do not recover from every charge up to 10, 20 and 30 fC."""
    fa = (res.get("ceiling") or {}).get("failing_at")
    if not fa:
        return ""
    return "Pairs failing at or below " + "; ".join(
        f"{x} fC: {', '.join(v) if v else 'none'}" for x, v in fa.items()) + "."


def _bounds_lines(b: dict | None) -> list[str]:
    """The stated weakest pair's two strikes (_bounds), one line each, and an empty line."""
    if not b:
        return []
    p, r = f"{'+'.join(b['pair'])} ({b['case']})", RESOLUTION * 1e15
    out = [f"Stated weakest pair {p} at {fc(b['under']['q'])} fC, {r:g} fC under its stated ceiling "
           f"{b['ceiling_fc']:.2f} fC: {'recovers, as stated' if b['under']['recovered'] else 'does NOT recover'}."]
    out.append(f"Stated weakest pair {p} at {fc(b['over']['q'])} fC, {r:g} fC over its stated first failing "
               f"charge {b['fail_fc']:.2f} fC: {'fails, as stated' if b['over']['failed'] else 'RECOVERS'}."
               if b["over"] else "No failing charge stated (none up to the search's top): nothing to strike over.")
    return out + [""]


def write_report(res: dict, out: Path, stem: str, spacing: dict) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    cq = res["ceil_qmax"]
    md = [f"# Charge injection: {res['cell']} at {res['corner']} ({res.get('stem', '')})",
          "",
          f"Netlist ({res.get('netlist_kind', 'schematic')}) `{res['netlist']}`; "
          f"pair spacing from {('`' + res['layout'] + '`') if res.get('layout') else 'no layout'}; "
          f"{res['model']}, {res['vdd']} V, {res['temp']:g} C; "
          f"double-exponential current, tau_rise {res['tau_rise'] * 1e12:g} ps, "
          f"tau_fall {res['tau_fall'] * 1e12:g} ps; charges per node in fC. Bench {res['kind']}, "
          f"cases phase/stored value ({', '.join(res['phases'])}). Recovered = every storage node "
          f"and Q within {SETTLED_FRAC:.0%} of VDD of its no-strike rail {res['window'] * 1e9:g} ns "
          f"after the strike. {res['runs']} transients, {res.get('cpu_s', res['seconds'])} CPU-s.", ""]
    if res["check_only"]:
        md += [f"Check only: every pair struck at {fc(res['q_check'])} fC per node "
               f"(from {res['charge_from']})." if res["pairs"] else
               f"Check only: the stated weakest pair (from {res['charge_from']}).", ""]
        md += _bounds_lines(res.get("bounds"))
        if res["pairs"]:
            md += ["| pair | spacing um | recovered | unsettled | Q never crossed |",
                   "| --- | --- | --- | --- | --- |"]
        for r in res["pairs"]:
            sp = spacing.get(tuple(r["pair"]))
            md.append(f"| {'+'.join(r['pair'])} | {'' if sp is None else f'{sp:.2f}'} | "
                      f"{'yes' if r['recovered_all'] else 'NO'} | "
                      f"{', '.join(k for k, v in r['unsettled'].items() if v) or '-'} | "
                      f"{'yes' if all(r['q_ok'].values()) else 'no'} |")
    else:
        md += [ceiling_line(res), "", single_line(res), "", failing_line(res), "", LET_NOTE + ".", "",
               "## Single nodes", "",
               "| node | flip fC (min) | ceiling fC | case | first fail fC | Q-only fC | Q glitch-free fC |",
               "| --- | --- | --- | --- | --- | --- | --- |"]
        for r in res["nodes"]:
            c = r["ceiling_case"]
            md.append(f"| {r['node']} | {fc(r['flip_min'])} | {_ceil_fc(r['ceiling_min'], cq)} | {c} | "
                      f"{fc(r['fail_at'][c])} | {_ceil_fc(_low(r['q_end_ceiling'])[0], cq)} | "
                      f"{_ceil_fc(_low(r['q_ceiling'])[0], cq)} |")
        if res["pairs"]:
            md += ["", "## Pairs", "",
                   "Ceiling = largest charge per node (both nodes) seen to recover, min over cases; "
                   f"first fail = smallest seen to fail ('none' up to {cq * 1e15:g} fC); Q-only = "
                   "largest charge at which Q alone is back at its value at the window's end; Q "
                   "glitch-free = largest at which Q never crosses VDD/2.", "",
                   "| pair | spacing um | ceiling fC | case | first fail fC | Q-only fC | Q glitch-free fC "
                   f"| back at {res.get('long_window', LONG_WINDOW) * 1e9:g} ns fC | per case |",
                   "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
            for r in res["pairs"]:
                sp = spacing.get(tuple(r["pair"]))
                per = ", ".join(f"{k} {_ceil_fc(v, cq)}" for k, v in r["ceiling"].items())
                md.append(f"| {'+'.join(r['pair'])} | {'' if sp is None else f'{sp:.2f}'} | "
                          f"{_ceil_fc(r['ceiling_min'], cq)} | {r['ceiling_case']} | {fc(r['fail_min'])} | "
                          f"{_ceil_fc(r['q_end_ceiling_min'], cq)} | {_ceil_fc(r['q_ceiling_min'], cq)} | "
                          f"{_ceil_fc(r.get('permanent_min'), cq)} | {per} |")
    paths = [out / f"{stem}.md", out / f"{stem}.json"]
    kit.atomic_write(paths[0], "\n".join(md) + "\n")
    kit.atomic_write(paths[1], json.dumps(res, indent=1) + "\n")
    if res["pairs"] and not res["check_only"]:
        entry = table_entry(res)
        paths.append(plot_ceiling(res["cell"], {res["corner"]: entry}, out / f"{stem}.png"))
    return paths


def plot_ceiling(cell: str, entries: dict, path: Path) -> Path:
    """Bar plot 'charge ceiling per pair': one bar per corner (hatched = nothing failed up to
    the search's top), the Q-only ceiling as a dot, each corner's all-pair ceiling as a line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = list(spice.CORNERS)
    entries = dict(sorted(entries.items(), key=lambda kv: order.index(kv[0]) if kv[0] in order else 99))
    corners = list(entries)
    names = list(next(iter(entries.values()))["pairs"])
    width = 0.8 / len(corners)
    fig, ax = plt.subplots(figsize=(max(6, 0.4 * len(names) + 2), 4.2))
    for j, (corner, e) in enumerate(entries.items()):
        x = [i - 0.4 + width * (j + 0.5) for i in range(len(names))]
        vals = [e["pairs"][n]["ceiling_fc"] for n in names]
        top = ">=" if e["fail_fc"] is None else ""
        bars = ax.bar(x, vals, width, label=f"{corner}: ceiling {top}{e['ceiling_fc']:.1f} fC")
        col = bars[0].get_facecolor()
        for bar, n in zip(bars, names):
            if e["pairs"][n]["fail_fc"] is None:
                bar.set_hatch("//")
                bar.set_alpha(0.45)
        ax.plot(x, [e["pairs"][n]["q_only_fc"] for n in names], ".", color="k", ms=4)
        ax.plot(x, [e["pairs"][n]["q_glitch_fc"] for n in names], "x", color="grey", ms=3)
        ax.axhline(e["ceiling_fc"], color=col, lw=0.8, ls="--")
    ax.plot([], [], ".", color="k", label="Q-only ceiling (Q right at the end)")
    ax.plot([], [], "x", color="grey", label="Q never crosses VDD/2")
    w = next(iter(entries.values()))["window_ns"]
    ax.set_xticks(range(len(names)), names, rotation=90, fontsize=7)
    ax.set_ylabel("charge per node (fC)")
    ax.set_title(f"{cell}: charge ceiling per pair, recovery judged {w:g} ns after the strike "
                 "(hatched = none failed up to the top)", fontsize=8)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # drawn beside it and renamed over it: an interrupted run never leaves half a picture
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        fig.savefig(tmp, dpi=110, format="png")
        os.replace(tmp, path)
    finally:
        plt.close(fig)
        if tmp.exists():
            tmp.unlink()
    return path


def summary(res: dict) -> str:
    lines = [f"{res['cell']} {res['corner']} ({res['runs']} runs, {res.get('cpu_s')} CPU-s)"]
    if res["check_only"] and res["pairs"]:
        bad = [r for r in res["pairs"] if not r["recovered_all"]]
        lines.append(f"  check at {fc(res['q_check'])} fC per node: {len(res['pairs']) - len(bad)}/"
                     f"{len(res['pairs'])} pairs recovered"
                     + (f"; not: {', '.join('+'.join(r['pair']) for r in bad)}" if bad else ""))
    if res["check_only"]:
        lines += ["  " + x for x in _bounds_lines(res.get("bounds")) if x]
        return "\n".join(lines)
    lines.append(f"  {'node':<10} {'flip fC':>8} {'ceiling':>8}")
    for r in res["nodes"]:
        lines.append(f"  {r['node']:<10} {fc(r['flip_min']):>8} {_ceil_fc(r['ceiling_min'], res['ceil_qmax']):>8}")
    if res.get("single"):
        lines.append("  " + single_line(res))
    if res.get("ceiling"):
        lines += ["  " + ceiling_line(res), "  " + failing_line(res)]
    return "\n".join(lines)


# ---------------------------------------------------------------- the stated ceilings


def _r(q, scale=1e15):
    """A charge (C) in fC, 3 decimals; None stays None."""
    return None if q is None else round(q * scale, 3)


def table_entry(res: dict) -> dict:
    """What the committed table keeps of one full study: enough to check, plot and rank.

    The keys of the first table (ceiling_fc, fail_fc, pair, case, spacing_um, q_only_*, q_glitch_*,
    window_ns, tau_ps, qmax_fc, netlist, runs, seconds, pairs.*.{ceiling,fail,q_only,q_glitch}_fc)
    keep their meaning; the rest is issue 28's: single-node figures, the permanent-upset charge
    over the long window, Q's wrong time at Q_WRONG_AT, the failing pairs at FAIL_LIST_FC, a
    flip-flop's phases, and every pair's per-case brackets."""
    ce = res["ceiling"]
    cq = res["ceil_qmax"]
    one = res.get("single") or {}
    e = {"ceiling_fc": round(ce["fc"], 3), "fail_fc": None if ce["fail_fc"] is None else round(ce["fail_fc"], 3),
         "pair": ce["pair"], "case": ce["case"], "spacing_um": ce.get("spacing_um"),
         "q_only_fc": round(ce["q_only_fc"], 3), "q_only_pair": ce["q_only_pair"],
         "q_glitch_fc": round(ce["q_glitch_fc"], 3), "q_glitch_pair": ce["q_glitch_pair"],
         "window_ns": res["window"] * 1e9, "tau_ps": [res["tau_rise"] * 1e12, res["tau_fall"] * 1e12],
         "qmax_fc": cq * 1e15, "netlist": res.get("netlist_kind", "schematic"),
         "runs": res["runs"], "seconds": res["seconds"], "cpu_s": res.get("cpu_s"),
         "resolution_fc": _r(res.get("resolution", RESOLUTION)),
         "qcrit_fc": _r(one.get("qcrit_fc"), 1), "qcrit_node": one.get("qcrit_node"),
         "snu_fc": _r(one.get("snu_fc"), 1), "snu_node": one.get("snu_node"),
         "permanent_fc": round(ce["permanent_fc"], 3), "permanent_fail_fc": _r(ce["permanent_fail_fc"], 1),
         "permanent_pair": ce["permanent_pair"], "permanent_case": ce["permanent_case"],
         "long_window_ns": res.get("long_window", LONG_WINDOW) * 1e9,
         "q_wrong": [{**w, "wrong_ns": round(w["wrong_ns"], 3),
                      "back_ns": None if w["back_ns"] is None else round(w["back_ns"], 3)}
                     for w in ce.get("q_wrong", [])],
         "failing_at": ce.get("failing_at", {}),
         "nodes": {r["node"]: {"flip_fc": _r(r["flip_min"]), "ceiling_fc": _r(r["ceiling_min"]),
                               "fail_fc": _r(r.get("fail_min"))} for r in res["nodes"]},
         "pairs": {"+".join(r["pair"]): {
             "ceiling_fc": _r(r["ceiling_min"]), "fail_fc": _r(r["fail_min"]),
             "q_only_fc": _r(r["q_end_ceiling_min"]), "q_glitch_fc": _r(r["q_ceiling_min"]),
             "spacing_um": r.get("spacing_um"), "permanent_fc": _r(r.get("permanent_min")),
             "cases": {c: {"ceiling_fc": _r(v), "fail_fc": _r(r["fail_at"][c]),
                           "permanent_fc": _r(r.get("permanent", {}).get(c)),
                           "permanent_fail_fc": _r(r.get("permanent_fail", {}).get(c))}
                       for c, v in r["ceiling"].items()}}
             for r in res["pairs"]}}
    if ce.get("phases"):
        e["phases"] = {ph: {k: (round(v, 3) if isinstance(v, float) else v) for k, v in x.items()}
                       for ph, x in ce["phases"].items()}
    return e


def load_table(path) -> dict:
    """The stated table ({"cells": {cell: {corner: entry}}}); {"cells": {}} when there is no file
    (a study records into it; a check refuses a missing file itself: _table_cells)."""
    p = Path(path)
    if not p.is_file():
        return {"cells": {}}
    try:
        data = json.loads(p.read_text())
        if not isinstance(data["cells"], dict) or \
                not all(isinstance(v, dict) for v in data["cells"].values()):
            raise TypeError("'cells' is not a table of cells by corner")
        return data
    except (ValueError, KeyError, TypeError) as e:
        raise KeddunError(f"{p}: not a ceiling table ({e})") from None


def stated_table(path) -> dict:
    """The stated table that a check, the comparison table or a datasheet reads: a missing file
    is an error, never an empty table that would leave every figure unchecked or n/a, and every
    entry is a cell -> corner -> figures mapping."""
    p = Path(path)
    if not p.is_file():
        raise KeddunError(f"{p}: no such file; every stated DNU figure is missing (keddun inject "
                          "NAME --corner typ,slow --record writes them)")
    data = load_table(p)
    if not all(isinstance(e, dict) for v in data["cells"].values() for e in v.values()):
        raise KeddunError(f"{p}: not a ceiling table (cells is not cell -> corner -> figures)")
    return data


def _table_cells(path) -> dict:
    return stated_table(path)["cells"]


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _entry(cells: dict, cell: str, corner: str, window: float, tau: tuple[float, float]) -> dict:
    """The figures stated for cell at corner, each there and of its kind: a corner without one is
    refused (one line), never checked at a made-up charge; refused too when measured with another
    recovery window or strike (the check would then test a different claim)."""
    e = cells.get(cell, {}).get(corner)
    if not e:
        raise KeddunError(f"no stated ceiling for {cell} at {corner}: run keddun inject {cell} "
                          f"--corner {corner} --record (or give --pair-charge)")
    bad = None
    if not isinstance(e, dict):
        bad = "not an entry"
    elif not _number(e.get("ceiling_fc")) or e["ceiling_fc"] < 0:
        bad = f"ceiling_fc {e.get('ceiling_fc', 'missing')!r}"
    elif "fail_fc" not in e or not (e["fail_fc"] is None or _number(e["fail_fc"])
                                    and e["fail_fc"] > e["ceiling_fc"]):
        # the first charge seen to fail; null: nothing failed up to the search's top
        bad = f"fail_fc {e.get('fail_fc', 'missing')!r} (null or above ceiling_fc {e['ceiling_fc']!r})"
    elif e["fail_fc"] is None and not (_number(e.get("qmax_fc")) and e["ceiling_fc"] >= e["qmax_fc"] - 1e-6):
        # a null fail is a claim only at the top: under it, a fail charge nulled would go unstruck
        bad = f"fail_fc null with ceiling_fc {e['ceiling_fc']!r} under the search's top qmax_fc {e.get('qmax_fc')!r}"
    elif not (isinstance(e.get("pair"), list) and len(e["pair"]) == 2
              and all(isinstance(n, str) for n in e["pair"])):
        bad = f"pair {e.get('pair', 'missing')!r}"
    elif not (isinstance(e.get("case"), str) and re.fullmatch(r"\w+/[01]", e["case"])):
        bad = f"case {e.get('case', 'missing')!r}"
    elif not _number(e.get("window_ns")) or not (isinstance(e.get("tau_ps"), list) and len(e["tau_ps"]) == 2
                                                 and all(map(_number, e["tau_ps"]))):
        bad = f"window_ns {e.get('window_ns', 'missing')!r} / tau_ps {e.get('tau_ps', 'missing')!r}"
    if bad:
        raise KeddunError(f"{cell} at {corner}: no usable stated figure: {bad}")
    if abs(e["window_ns"] - window * 1e9) > 1e-6 or \
            any(abs(a - b * 1e12) > 1e-6 for a, b in zip(e["tau_ps"], tau)):
        raise KeddunError(f"{cell} {corner} was stated for a {e['window_ns']:g} ns window and "
                          f"tau {e['tau_ps'][0]:g}/{e['tau_ps'][1]:g} ps, not {window * 1e9:g} ns and "
                          f"{tau[0] * 1e12:g}/{tau[1] * 1e12:g} ps")
    return e


def stated(path, cell: str, corner: str, window: float, tau: tuple[float, float]) -> dict:
    """The figures the datasheet states for cell at corner (_entry), from the table at path."""
    try:
        return _entry(_table_cells(path), cell, corner, window, tau)
    except KeddunError as e:
        raise KeddunError(str(e) if str(e).startswith(str(path)) else f"{path}: {e}") from None


def record(path, results: list[dict]) -> Path:
    data = load_table(path)
    data["about"] = ("All-pair DNU ceilings stated by the datasheets and checked by sign-off "
                     "(keddun inject NAME --corner all --record writes them; --check-only reads them). "
                     "fC per node; window_ns = recovery judged that long after the strike. Since issue 28 "
                     "also: qcrit_fc = smallest charge driving a storage node across VDD/2 (qcrit_node); "
                     "snu_fc = smallest charge on one node leaving the cell unrecovered (null: none up to "
                     "qmax_fc); permanent_fc = largest charge per node at which every pair is back "
                     "long_window_ns after the strike (permanent_fail_fc the smallest not); q_wrong = how "
                     "long Q is wrong when the weakest pairs are struck with q_fc; failing_at = pairs not "
                     "recovering from every charge up to 10/20/30 fC; phases = a flip-flop's per clock "
                     "phase; pairs.*.cases = per phase/stored value; resolution_fc = every bracket's width.")
    for res in results:
        data["cells"].setdefault(res["cell"], {})[res["corner"]] = table_entry(res)
    data["cells"] = {k: dict(sorted(v.items())) for k, v in sorted(data["cells"].items())}
    kit.atomic_write(Path(path), json.dumps(data, indent=1) + "\n")
    return Path(path)


# ---------------------------------------------------------------- stage

ALL = "all"     # NAME of the check of every cell in --table (with --check-only)


def _pick_netlist(args, build: Path, stated_kind: str | None = None) -> Path:
    pex = build / "cells" / args.name / f"{args.name}.pex.spice"
    if not (args.netlist or args.schematic) and pex.is_file():
        return pex
    if stated_kind == "extracted" and not (args.netlist or args.schematic):
        # the stated figures are the extracted netlist's: a check on the schematic in its place
        # would test another claim and pass or fail for that reason
        raise KeddunError(f"no extracted netlist {pex}: the stated ceilings are the extracted "
                          f"netlist's (make extract)")
    path = find_netlist(args.name, args.netlist)
    if not args.netlist and not args.schematic:
        gds0 = build / "cells" / args.name / f"{args.name}.gds"
        hint = (f"keddun extract {gds0} {args.name} {gds0.parent} --schematic "
                f"{gds0.parent / (args.name + '.lvs.sp')}") if gds0.is_file() else "keddun cell, then keddun extract"
        print(f"inject {args.name}: no extracted netlist ({pex}), using the schematic; "
              f"to extract: {hint}", file=sys.stderr)
    return path


def stated_netlist(cell: str, kind: str, build: Path) -> Path:
    """The netlist a table entry was measured on: 'extracted' = make's build/cells/NAME/NAME.pex.spice,
    or build/ref/NAME/NAME.pex.spice for a kit cell (sg13g2_dlhq_1, extracted from the kit GDS);
    'schematic' = cells/*.sp. Missing: an error, never another netlist in its place."""
    if kind == "extracted":
        where = [build / sub / cell / f"{cell}.pex.spice" for sub in ("cells", "ref")]
        for p in where:
            if p.is_file():
                return p
        raise KeddunError(f"no extracted netlist ({' or '.join(map(str, where))}): make extract")
    if kind == "schematic":
        return find_netlist(cell, None)
    raise KeddunError(f"stated for netlist {kind!r}, neither 'extracted' nor 'schematic'")


def _fits(e: dict, nodes: list[str], kind: str) -> None:
    """The stated weakest pair is two storage nodes of the netlist, its case one of the bench's."""
    miss = [n for n in e["pair"] if n not in nodes]
    if miss:
        raise KeddunError(f"stated weakest pair {'+'.join(e['pair'])} is not among the storage "
                          f"nodes {', '.join(nodes)}")
    cases = [case_key(p, s) for p in PHASES[kind] for s in (1, 0)]
    if e["case"] not in cases:
        raise KeddunError(f"stated case {e['case']} is not one of the {kind} bench's ({', '.join(cases)})")


def _plan_one(args, build: Path, window: float, tau: tuple) -> dict:
    """One cell: the netlist, storage nodes, corners and (for a check) the stated figures."""
    corners = corner_list(args.corner)
    check_stated = args.check_only and not args.pair_charge
    kind0 = None
    if check_stated:
        # the kind of netlist the figures were stated for, looked up before the netlist is picked
        kind0 = next((e.get("netlist") for e in _table_cells(args.table).get(args.cell or args.name, {}).values()
                      if isinstance(e, dict)), None)
    path = _pick_netlist(args, build, kind0)
    cell = args.cell or args.name
    sub = read_cell(path, cell)
    flat = {n.lower(): n for t in sub.mos for n in (t.d, t.g, t.s)}
    if args.nodes:
        nodes = []
        for n in args.nodes.split(","):
            if n.strip().lower() not in flat:
                raise KeddunError(f"--nodes: {sub.name} has no net '{n.strip()}'")
            nodes.append(flat[n.strip().lower()])
    else:
        nodes = storage_nodes(sub)
    if len(nodes) < (2 if args.pairs == "all" else 1):
        raise KeddunError(f"{sub.name}: found storage nodes {nodes or 'none'}; give --nodes")
    stated_by = {}
    for c in corners if check_stated else ():
        stated_by[c] = stated(args.table, sub.name, c, window, tau)
        try:
            _fits(stated_by[c], nodes, bench_kind(sub))
        except KeddunError as e:
            raise KeddunError(f"{args.table}: {sub.name} at {c}: {e}") from None
    if args.gds:
        gds = Path(args.gds)
        if not gds.is_file():
            raise KeddunError(f"--gds: no such file {gds}")
        lvsdb = Path(args.lvsdb) if args.lvsdb else find_lvsdb(gds)
    else:
        gds, lvsdb = default_layout(sub.name, build)
        if args.lvsdb:
            lvsdb = Path(args.lvsdb)
    return {"cell": sub.name, "sub": sub, "path": path, "nodes": nodes, "corners": corners,
            "stated": stated_by, "every_pair": args.pairs == "all",
            "out": Path(args.out) if args.out else build / "cells" / sub.name, "layout": (gds, lvsdb)}


def _plan_all(args, build: Path, window: float, tau: tuple) -> list[dict]:
    """Every cell of --table, each at every corner it states and at every corner of --corner
    (a corner of --corner it does not state fails), on the netlist it was stated for. Every
    cell-corner that cannot be checked (no netlist, no figure, a pair that is not two storage
    nodes) is found before any simulation and named in one line."""
    for opt in ("netlist", "cell", "nodes", "pair_charge", "gds", "lvsdb", "schematic", "record", "no_singles"):
        if getattr(args, opt):
            raise KeddunError(f"keddun inject {ALL} checks each cell of --table on the netlist it was "
                              f"stated for: --{opt.replace('_', '-')} is for one cell")
    if not args.check_only:
        raise KeddunError(f"NAME '{ALL}' is the check of every cell of --table: add --check-only "
                          "(a study runs one cell at a time: scripts/inject_latches.py runs them all)")
    cells = _table_cells(args.table)
    if not cells:
        raise KeddunError(f"{args.table}: states no cell")
    every = [c.strip() for c in (args.every_pair or "").split(",") if c.strip()]
    odd = [c for c in every if c not in cells]
    if odd:
        raise KeddunError(f"--every-pair: {', '.join(odd)} not in {args.table}")
    want, order = corner_list(args.corner), list(spice.CORNERS)
    jobs, problems = [], []
    for cell, entries in cells.items():
        try:
            corners = corner_list(",".join(dict.fromkeys([*want, *sorted(entries, key=lambda c: (
                order.index(c) if c in order else len(order), c))])))
        except KeddunError as e:
            problems.append(f"{cell}: {e}")
            continue
        st = {}
        for c in corners:
            try:
                st[c] = _entry(cells, cell, c, window, tau)
            except KeddunError as e:
                problems.append(str(e))
        kinds = sorted({str(e.get("netlist")) for e in st.values()})
        try:
            if len(kinds) > 1:
                raise KeddunError(f"corners stated on different netlists ({', '.join(kinds)})")
            path = stated_netlist(cell, kinds[0] if kinds else "extracted", build)
            sub = read_cell(path, cell)
            nodes = storage_nodes(sub)
        except KeddunError as e:
            problems.append(f"{cell}: {e}")
            continue
        for c, e in list(st.items()):
            try:
                _fits(e, nodes, bench_kind(sub))
            except KeddunError as x:
                problems.append(f"{cell} at {c}: {x}")
                del st[c]
        out = Path(args.out) / cell if args.out else path.parent if ".pex." in path.name else build / "cells" / cell
        jobs.append({"cell": cell, "sub": sub, "path": path, "nodes": nodes, "corners": list(st),
                     "stated": st, "every_pair": cell in every, "out": out,
                     "layout": default_layout(cell, build)})
    if problems:
        raise KeddunError(f"{args.table}: cannot check {len(problems)} cell-corner(s): " + "; ".join(problems))
    return jobs


def _run_corners(cfgs: list[dict], jobs: int | None) -> list[dict]:
    # libngspice is a process-wide singleton that chdirs: every corner gets its own process
    ctx = multiprocessing.get_context("spawn")
    # one thread per session: parallel single-threaded ngspice beats its own threads, and
    # idle BLAS threads of numpy only burn CPU next to it (the children read this at start)
    saved = {k: os.environ.get(k) for k in THREAD_VARS}
    os.environ.update({k: "1" for k in THREAD_VARS})
    try:
        # a fresh process per corner (maxtasksperchild=1): a second session in a worker that
        # already ran one fails to load its deck (libngspice keeps the first circuit's models)
        with ctx.Pool(max(1, min(jobs or len(cfgs), len(cfgs))), maxtasksperchild=1) as pool:
            results = pool.map(_in_worker, cfgs, chunksize=1)
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    for r in results:
        if "error" in r:
            raise KeddunError(r["error"])
    return results


def verdicts(res: dict, expect: bool, pair_q) -> list[str]:
    """The failure lines of one cell-corner's check (none: it passes)."""
    out, where = [], f"keddun inject: {res['cell']} at {res['corner']}"
    bad = [r for r in res["pairs"] if not r["recovered_all"]]
    if bad and (expect or not pair_q):
        out.append(f"{where}: {len(bad)} pair(s) did not recover at {fc(res['q_check'])} fC per node "
                   f"({'the stated ceiling' if not pair_q else '--pair-charge'}"
                   f"{'; documented DNU-recoverable' if expect else ''})")
    b = res.get("bounds")
    if b and not b["under"]["recovered"]:
        out.append(f"{where}: the stated weakest pair {'+'.join(b['pair'])} ({b['case']}) does not recover "
                   f"at {fc(b['under']['q'])} fC, {RESOLUTION * 1e15:g} fC under its stated ceiling "
                   f"{b['ceiling_fc']:.2f} fC: the stated ceiling is too high, rerun the study with --record")
    if b and b["over"] and not b["over"]["failed"]:
        out.append(f"{where}: the stated weakest pair {'+'.join(b['pair'])} ({b['case']}) recovers at "
                   f"{fc(b['over']['q'])} fC, {RESOLUTION * 1e15:g} fC over its stated failing charge "
                   f"{b['fail_fc']:.2f} fC: the stated ceiling is too low, rerun the study with --record")
    return out


def _publish(job: dict, results: list[dict]) -> list[Path]:
    """One cell's reports, every corner of the run, moved into its report folder together
    (kit.staged): an interrupted or failed run leaves the last run's set, never half of one."""
    gds, lvsdb = job["layout"]
    # the spacing column of the pairs struck (a check of the weakest pair alone strikes none)
    spacing = node_spacing(gds, job["cell"], lvsdb, job["nodes"]) if any(r["pairs"] for r in results) else {}
    kind = "extracted" if ".pex." in job["path"].name else "schematic"
    stems = {res["corner"]: f"inject_check_{res['corner']}" if res["check_only"] else f"inject_{res['corner']}"
             for res in results}
    owned = [f"{s}.{x}" for s in stems.values() for x in ("md", "json", "png")]
    files = []
    with kit.staged(job["out"], owned) as st:
        for res in results:
            res["netlist_kind"] = kind
            res["layout"] = str(gds) if spacing else None
            for r in res["pairs"]:
                r["spacing_um"] = spacing.get(tuple(r["pair"]))
            if res.get("ceiling"):
                res["ceiling"]["spacing_um"] = spacing.get(tuple(res["ceiling"]["pair"]))
            # one report name whatever the netlist (keddun table reads inject_<corner>.json); the
            # report says which netlist it used. A check writes inject_check_<corner>: sign-off's
            # fixed-charge check never overwrites the study the datasheet and tables read
            files.append([job["out"] / p.name for p in write_report(res, st, stems[res["corner"]], spacing)])
    return files


def run(args) -> int:
    tau_r = _charge(args.tau_rise, "--tau-rise")
    tau_f = _charge(args.tau_fall, "--tau-fall")
    if tau_f <= tau_r:
        raise KeddunError("--tau-fall must be longer than --tau-rise")
    qmax = _charge(args.qmax, "--qmax")
    cqmax = _charge(args.ceil_qmax, "--ceil-qmax")
    window = _charge(args.window, "--window")
    pair_q = _charge(args.pair_charge, "--pair-charge") if args.pair_charge else None
    build = Path(args.build).resolve()
    if args.check_only and args.pairs != "all":
        raise KeddunError("--check-only checks pairs: use --pairs all")
    if args.record and (args.check_only or args.nodes or args.pairs != "all" or args.no_singles):
        raise KeddunError("--record needs a full study of every node and pair (no --check-only, "
                          "--nodes, --no-singles)")
    if args.every_pair and args.name != ALL:
        raise KeddunError(f"--every-pair is for keddun inject {ALL} (one cell's check strikes every pair)")
    kit.pdk_root()
    plans = _plan_all(args, build, window, (tau_r, tau_f)) if args.name == ALL else \
        [_plan_one(args, build, window, (tau_r, tau_f))]
    if args.record and ".pex." not in plans[0]["path"].name:
        raise KeddunError("--record states ceilings of the extracted netlist only (run make extract)")
    cfgs = []
    for p in plans:
        cfgs += [{"corner": c, "cell": p["cell"], "netlist": str(p["path"].resolve()), "nodes": p["nodes"],
                  "pairs": "all" if p["every_pair"] else "none", "tau_r": tau_r, "tau_f": tau_f,
                  "qmax": qmax, "ceil_qmax": cqmax, "window": window, "pair_charge": pair_q,
                  "stated": p["stated"].get(c), "table": args.table, "check_only": args.check_only,
                  "singles": not args.no_singles} for c in p["corners"]]
        print(f"inject {p['cell']} ({bench_kind(p['sub'])}): storage nodes {', '.join(p['nodes'])}; corners "
              f"{', '.join(p['corners'])}; recovery window {window * 1e9:g} ns", file=sys.stderr)
    # the decks of every session in a folder of this run's own: gone when the run ends, kept and
    # named on a failure (its decks and logs are the evidence)
    with kit.scratch(build / "spice", "inject") as tmp:
        for cfg in cfgs:
            cfg["scratch"] = str(tmp)
        results = _run_corners(cfgs, args.jobs)
    status, failed = 0, []
    for p in plans:
        base = re.sub(r"_x\d+$", "", p["cell"].lower())
        expect = args.expect_dnu if args.expect_dnu is not None else base in DNU_RECOVERABLE
        mine = [r for r in results if r["cell"] == p["cell"]]
        for res, files in zip(mine, _publish(p, mine)):
            print(summary(res))
            print(f"  report: {files[0]}")
            if res["check_only"]:
                bad = verdicts(res, expect, pair_q)
                for line in bad:
                    print(line, file=sys.stderr)
                if bad:
                    status = 1
                    failed.append(f"{res['cell']} {res['corner']}")
    if args.name == ALL:
        n = len(results)
        print(f"inject {ALL}: {n - len(failed)} of {n} cell-corners of {len(plans)} cells in {args.table} "
              f"as stated" + (f"; FAIL: {', '.join(failed)}" if failed else ""))
    if args.record:
        print(f"  recorded: {record(args.table, results)}")
    return status


# ---------------------------------------------------------------- summary over cells


def summary_rows(report: Path) -> dict:
    """The headline numbers of one inject_<corner>.json (charges in fC, spacing in um). Reports
    written before issue 28 lack the single-node upset, permanent-upset and Q-wrong figures:
    those read None."""
    res = json.loads(Path(report).read_text())
    ce = res.get("ceiling") or {}
    flips = [r["flip_min"] for r in res["nodes"] if r.get("flip_min") is not None]
    nceil = [r["ceiling_min"] for r in res["nodes"] if r.get("ceiling_min") is not None]
    sp = [(r.get("spacing_um"), "+".join(r["pair"])) for r in res["pairs"] if r.get("spacing_um") is not None]
    one = res.get("single") or {}
    wrong = ce.get("q_wrong", [])
    worst = max(wrong, key=lambda w: (w["back_ns"] is None, w["wrong_ns"])) if wrong else None
    return {"cell": res["cell"], "corner": res["corner"], "kind": res.get("kind", "latch"),
            "netlist": res.get("netlist_kind", "schematic"), "check_only": res.get("check_only", False),
            "flip": min(flips) if flips else None, "node_ceiling": min(nceil) if nceil else None,
            "snu": one.get("snu_fc"), "has_single": bool(one), "ceiling": ce.get("fc"), "fail": ce.get("fail_fc"), "pair": ce.get("pair"),
            "case": ce.get("case"), "pair_spacing": ce.get("spacing_um"), "q_only": ce.get("q_only_fc"),
            "q_glitch": ce.get("q_glitch_fc"), "permanent": ce.get("permanent_fc"),
            "permanent_fail": ce.get("permanent_fail_fc"), "q_wrong": worst,
            "failing": ce.get("failing_pairs"), "failing_at": ce.get("failing_at"), "pairs": len(res["pairs"]),
            "window_ns": res.get("window", 0) * 1e9, "ceil_qmax": res.get("ceil_qmax", CEIL_QMAX),
            "long_window_ns": res.get("long_window", LONG_WINDOW) * 1e9,
            "spacing": min(sp) if sp else None, "seconds": res["seconds"], "runs": res["runs"]}


def _wrong_text(w: dict | None, long_ns: float) -> str:
    if not w:
        return "-"
    t = f"{w['wrong_ns']:.1f}" if w["back_ns"] is not None else f">{long_ns:g} (stays)"
    return f"{t} ({'+'.join(w['pair'])} {w['case']})"


def summary_table(reports: list[Path]) -> str:
    """Markdown table of summary_rows over full-study reports (one row per cell and corner); no
    time (report/inject.md is committed: the same reports give the same table)."""
    lines = ["| cell | corner | netlist | Qcrit (min flip) fC | single-node upset fC | all-pair DNU ceiling fC "
             "| weakest pair (case) | its spacing um | Q-only ceiling fC | Q glitch-free fC | permanent upset "
             "from fC | Q wrong ns at 48 fC (longest: weakest and Q-only weakest pair) | LET at 1 / 2 um "
             "| pairs failing at 10 / 20 / 30 fC "
             "| pairs failing up to the top | closest pair um | runs |",
             "|" + " --- |" * 17]
    for p in reports:
        r = summary_rows(p)
        if r["check_only"] or r["ceiling"] is None:
            continue
        cq = r["ceil_qmax"]
        psp = "-" if r["pair_spacing"] is None else f"{r['pair_spacing']:.2f}"
        top = r["ceiling"] >= cq * 1e15 * 0.999
        lets = "/".join(f"{r['ceiling'] / (FC_PER_UM_PER_LET * d):.2f}" for d in DEPTHS_UM)
        sp = "-" if r["spacing"] is None else f"{r['spacing'][0]:.2f} ({r['spacing'][1]})"
        snu = "-" if not r["has_single"] else (f">={cq * 1e15:g}" if r["snu"] is None else f"{r['snu']:.2f}")
        perm = "-" if r["permanent"] is None else (f"none to {cq * 1e15:g}" if r["permanent_fail"] is None
                                                   else f"{r['permanent_fail']:.2f}")
        fa = "-" if not r["failing_at"] else " / ".join(str(len(v)) for v in r["failing_at"].values())
        lines.append(
            f"| {r['cell']} | {r['corner']} | {r['netlist']} | {fc(r['flip'])} | {snu} | "
            f"{'>=' if top else ''}{r['ceiling']:.2f} | "
            f"{'+'.join(r['pair'])} ({r['case']}) | "
            f"{psp} | {r['q_only']:.2f} | {r['q_glitch']:.2f} | {perm} | "
            f"{_wrong_text(r['q_wrong'], r['long_window_ns'])} | "
            f"{lets} | {fa} | {len(r['failing'])}/{r['pairs']} | {sp} | {r['runs']} |")
    return "\n".join(lines) + "\n"


def failing_list(reports: list[Path]) -> str:
    """Per cell and corner, the pairs that do not recover from every charge up to each of
    FAIL_LIST_FC (from the full-study reports that carry them)."""
    lines = []
    for p in reports:
        r = summary_rows(p)
        if r["check_only"] or not r["failing_at"]:
            continue
        lines.append(f"- {r['cell']} {r['corner']}: " + "; ".join(
            f"{x} fC: {', '.join(v) if v else 'none'}" for x, v in r["failing_at"].items()))
    return ("Pairs failing at or below 10, 20 and 30 fC per node:\n\n" + "\n".join(lines) + "\n") if lines else ""
