"""`python -m keddun.resim`: an independent re-simulation of the Liberty, every table kind.

Per cell and corner, ONE entry of every table kind is simulated again with this module's own
plain ngspice batch decks (`.meas`, run through keddun.spice), at a grid point above the first
index that differs per corner (POINT), and compared with the table. Nothing of
keddun/characterize.py's benches, jobs or stimulus code is used: only its Liberty header
reader (header_netlists), so a wrong convention in the characteriser is not repeated here.

Conventions (the Liberty's own, as its header states them):
- delay / transition (cell_rise, cell_fall, rise_transition, fall_transition): an ideal linear
  ramp on the related pin whose 20-80 % time is the slew index (full ramp = slew / 0.6), delay
  50 %-50 %, output transition 20-80 %, the load index as a capacitor on the output. Side
  inputs: an arc with `when` at that state; a default arc of a pin that also has `when` arcs =
  the max over those states; an arc without `when` on a pin without `when` arcs = the max over
  every sensitising state of the other inputs (one value when there is one such state; a
  pin with several, such as mux2 S, is a default arc over all of them). Latches: D->Q with
  GATE = 1; GATE->Q (rising_edge) with D set to the new value while closed.
  Each table (delay, transition, power) takes its own max over the states.
- internal power (rise_power, fall_power, pJ): energy from VDD and from every input source
  over the output edge's window (the related ramp's start until the output has settled within
  SETTLED of the rail) above the static power just before the window, minus C_load x VDD^2
  for a rising output. The static power x the window must stay below STATIC_SHARE of the
  energy's tolerance: a cell with a slow internal node (hrldf_x1 after a write: 20 uW 1 ns
  later) gets longer quiet gaps until it does.
- clock power of a latch's GATE (internal_power without related_pin, by GATE slew): the same
  energy over a GATE edge that leaves Q alone (window: the ramp + PASSIVE_WINDOW), the mean
  of Q = 0 and Q = 1.
- pin capacitance (rise/fall_capacitance, capacitance) of one input per cell
  (inputs[corner's number]; a latch: D or GATE): the charge drawn from the pin's source over a
  FAST ramp and CAP_TAIL after it, / VDD, in every state of the other inputs (a latch's D
  with GATE = 0, its GATE with D = Q). The header states no side state for it and it moves
  with the state (Miller: nand2 A 2.1-3.6 fF), so the table must lie within the range of the
  states widened by the tolerance. An entry the Liberty leaves out is shown, not failed.
- latch setup (setup_falling, rise/fall_constraint) at [i][j]: ideal ramps at the pins; the
  latch starts transparent (DC point at GATE = 1, D = old) and closes (GATE falls FAST), then
  one GATE pulse whose width (50 %-50 %) is the cell's own min_pulse_width at the GATE slew
  index_2[j], both edges of that slew; D's edge (slew index_1[i], to the new value) has its
  50 % point `setup` before the closing GATE 50 % point; and the same D edge in a latch open
  from the start (DC point at GATE = 1), only closing: the table holds for any pulse from the
  mpw to always open. Pass: Q and every storage node at their value after a safe write of
  the new value, SETTLE after the last edge. At the table value both must pass; GUARD (the
  guard band the header states) + the larger of CHECK_STEP and TIGHT_REL of it less, at
  least one must fail (tight at one end).
- latch hold (hold_falling) at [i][j]: DC point at GATE = 1, D = old; GATE closes with slew
  index_2[j]; D moves to new (slew index_1[i]) with its 50 % point `hold` after the closing
  GATE 50 %. Pass: Q ends at old and never crosses VDD/2. At the table: pass; as much less
  as a setup: fail.
- latch min_pulse_width (GATE rise_constraint) at index k: the closed latch gets a pulse of
  the table width that writes 1 then 0, D's edges (each index_1 slew) arriving at the same
  corner's setup (rise then fall table, looked up at [i][k]): every D slew passes; a pulse
  the narrower of MPW_TIGHT x as wide and GUARD + CHECK_STEP narrower: at least one D slew fails.
- flip-flops (a cell with an ff group): not coded; such a cell is reported as a failure
  ("not re-simulated"), never passed silently.

Timing checks use the smallest load index on Q. Netlists are the ones the Liberty header
names (relative paths from --root); an extracted netlist must carry pre_layout=0 on every
device (keddun.extract.check_extracted), and spice.deck_cell_text keeps it.

Accuracy of the decks' own time steps (_tmax), against 10x finer steps (hrld_x1, inv_1,
mux2_1 schematics, typ): delays and transitions within 0.1 %, energies 0.35 %, pin
capacitances 0.8 %, clock energies 0.05 %, setup and hold edges (bisected to 1 ps) 2.2 ps.

    python -m keddun.resim --lib-dir lib --corners typ,slow,fast --jobs 2 [--cells a b]
                           [--kinds delay,transition,power,clock_power,cap,setup,hold,mpw]
                           [--lib FILE] [--root DIR] [--build DIR] [--json FILE]
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import KeddunError, catalog, kit, spice

# tolerances (relative to the re-simulated value, absolute in s / J / F): the characteriser's
# time step is validated to 2 % delay / 8 % transition against 10x finer runs; 25 % + 0.2 fJ
# on energy still catches a factor of 2 and a sign
TOL = {"delay": (0.05, 1e-12), "transition": (0.10, 2e-12), "power": (0.25, 0.2e-15),
       "cap": (0.10, 0.0)}
CHECK_STEP = 12e-12      # a timing check its guard band + the larger of CHECK_STEP and
TIGHT_REL = 0.03         # TIGHT_REL x its value tighter than its table value must fail: the
GUARD = 20e-12           # guard band the Liberty header states (checked); the characteriser's
                         # step (1/200 of its bench's span) leaves its edges up to 6 ps late
                         # at the 1.263 ns slews (hrldf_x1 typ fall setup, 0.88 ns), within 3 %
MPW_TIGHT = 0.9          # ...a min pulse width this fraction of it (widened where needed after
                         # its search with D one step early, it is not tight to a few ps)
SETTLE = 1.5e-9          # pass/fail read this long after the last edge
POINT = {"typ": (2, 1), "slow": (1, 2), "fast": (2, 2)}   # [index_1][index_2], clamped
CORNER_NO = {"typ": 0, "slow": 1, "fast": 2}               # which input's capacitance
FAST = 50e-12            # 20-80 % slew of the state-setting edges and of the capacitance ramps
REST = 0.2e-9            # from the DC point to the first edge
STATE_GAP = 1e-9         # after a state-setting edge (plus the output's RC, OUT_PER_F)
OUT_PER_F = 30e-9 / 1e-12      # 30 ns per pF: the output's settling time per load
SETTLED = 0.01           # an output edge's window ends within 1 % of VDD of the rail
WINDOW_TRIES = 4         # runs of a sequence whose windows or gaps had to grow (run_seq)
STATIC_SHARE = 0.1       # the static power x an energy window: at most this share of its tolerance
PASSIVE_WINDOW = 1e-9    # after a GATE ramp that leaves Q alone
CAP_TAIL = 1e-9          # charge counted this long after a capacitance ramp
LEVEL = 0.1              # a node "at" a value: within 10 % of VDD
KINDS = ("delay", "transition", "power", "clock_power", "cap", "setup", "hold", "mpw")


# ---------------------------------------------------------------- the Liberty
@dataclass
class Table:
    i1: np.ndarray
    i2: np.ndarray | None
    v: np.ndarray          # [i1][i2] (or [i1]) in the file's units


@dataclass
class Arc:
    related: str
    ttype: str
    when: str
    tables: dict = field(default_factory=dict)      # cell_rise ... and rise_power/fall_power


@dataclass
class LCell:
    name: str
    kind: str              # comb / latch / ff / tie / phys
    inputs: list
    output: str
    function: str = ""
    three_state: str = ""
    arcs: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)        # pin -> {rise_capacitance: pF, ...}
    checks: dict = field(default_factory=dict)      # (pin, timing_type) -> {table: Table}
    clock_power: dict = field(default_factory=dict)  # pin -> {rise_power: Table, ...}


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


def _table(g) -> Table:
    i1 = np.ravel(g.get_array("index_1")).astype(float)
    i2 = np.ravel(g.get_array("index_2")).astype(float) if g.get_attributes("index_2") else None
    v = np.array(g.get_array("values"), dtype=float)
    return Table(i1, i2, v.reshape(len(i1), -1) if i2 is not None else v.ravel())


def _cell(g) -> LCell:
    name = _s(g.args[0])
    kind = ("latch" if g.get_groups("latch") else "ff" if g.get_groups("ff") else "comb")
    c = LCell(name, kind, [], "")
    outs = []
    for pin in g.get_groups("pin"):
        p = _s(pin.args[0])
        if _s(pin["direction"]) == "output":
            outs.append(p)
            c.function, c.three_state = _s(pin["function"]), _s(pin["three_state"])
            for tg in pin.get_groups("timing"):
                c.arcs.append(Arc(_s(tg["related_pin"]), _s(tg["timing_type"]), _s(tg["when"]),
                                  {t.group_name: _table(t) for t in tg.groups}))
            for ip in pin.get_groups("internal_power"):
                rel, wh = _s(ip["related_pin"]), _s(ip["when"])
                arc = next((a for a in c.arcs if a.related == rel and a.when == wh), None)
                if arc is None:
                    raise KeddunError(f"cell {name}: internal_power of {rel} {wh} has no timing arc")
                arc.tables.update({t.group_name: _table(t) for t in ip.groups})
            continue
        c.inputs.append(p)
        c.caps[p] = {k: float(_s(pin[k])) for k in ("rise_capacitance", "fall_capacitance",
                                                    "capacitance") if pin[k] is not None}
        for tg in pin.get_groups("timing"):
            c.checks[(p, _s(tg["timing_type"]))] = {t.group_name: _table(t) for t in tg.groups}
        for ip in pin.get_groups("internal_power"):
            if not _s(ip["related_pin"]):
                c.clock_power[p] = {t.group_name: _table(t) for t in ip.groups}
    if len(outs) > 1:
        raise KeddunError(f"cell {name}: {len(outs)} output pins (one is handled)")
    c.output = outs[0] if outs else ""
    if not c.inputs and not outs:
        c.kind = "phys"
    elif not c.inputs:
        c.kind = "tie"
    return c


def read_lib(path: Path) -> tuple[str, dict, dict]:
    """(header comment, {cell: LCell}, library attributes) of a Liberty file."""
    from . import liberty
    if not Path(path).is_file():
        raise KeddunError(f"no Liberty file {path}")
    text = Path(path).read_text()
    lib = liberty.read(path)
    # the tables are read in ns / pF / pJ: a file in other units is refused, not misread
    if _s(lib["time_unit"]) != "1ns" or not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)",
                                                     text, re.I):
        raise KeddunError(f"{path}: units are not 1ns / 1pf")
    attrs = {k: float(_s(lib[k])) for k in ("nom_voltage", "nom_temperature")}
    head = text.split("*/", 1)[0]
    cells = {_s(g.args[0]): _cell(g) for g in lib.get_groups("cell")}
    # the timing checks' fail side sits GUARD below the table: the file must say it holds that
    g = re.search(r"plus\s+a\s+(\d+)\s+ps\s+guard\s+band", " ".join(head.split()))
    if any(c.kind == "latch" for c in cells.values()) and (not g or abs(float(g.group(1)) * 1e-12 - GUARD) > 1e-15):
        raise KeddunError(f"{path}: the header states no {GUARD * 1e12:.0f} ps guard band on its "
                          "timing checks")
    return head, cells, attrs


def read_head(path: Path) -> str:
    """the Liberty's header comment."""
    return Path(path).read_text().split("*/", 1)[0]


def lookup(t: Table, x1: float, x2: float | None = None) -> float:
    """bilinear inside the table (exact on a grid point), linear beyond its ends."""
    def lin(x, xs, ys):
        if len(xs) == 1:
            return float(ys[0])
        k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
        return float(ys[k] + (x - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]))
    if t.i2 is None:
        return lin(x1, t.i1, t.v)
    return lin(x1, t.i1, np.array([lin(x2, t.i2, row) for row in t.v]))


# ---------------------------------------------------------------- logic
def parse_expr(text: str):
    """A Liberty boolean expression -> f(state) -> 0/1. Precedence: ! and postfix ' (not),
    ^ (xor), & or a space (and), | or + (or); parentheses; 0 and 1."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!&|^+()']", text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def unary():
        t = take()
        if t == "!":
            f = unary()
            g = lambda s, f=f: 1 - f(s)
        elif t == "(":
            g = orr()
            if take() != ")":
                raise KeddunError(f"expression '{text}': unbalanced parentheses")
        elif t in ("0", "1"):
            g = lambda s, v=int(t): v
        elif re.match(r"[A-Za-z_]", t or ""):
            g = lambda s, n=t: int(s[n])
        else:
            raise KeddunError(f"expression '{text}': unexpected '{t}'")
        while peek() == "'":
            take()
            g = lambda s, f=g: 1 - f(s)
        return g

    def xor():
        f = unary()
        while peek() == "^":
            take()
            a, b = f, unary()
            f = lambda s, a=a, b=b: a(s) ^ b(s)
        return f

    def andd():
        f = xor()
        while peek() == "&" or (peek() is not None and peek() not in ("|", "+", ")", "^", "&")):
            if peek() == "&":
                take()
            a, b = f, xor()
            f = lambda s, a=a, b=b: a(s) & b(s)
        return f

    def orr():
        f = andd()
        while peek() in ("|", "+"):
            take()
            a, b = f, andd()
            f = lambda s, a=a, b=b: a(s) | b(s)
        return f
    f = orr()
    if peek() is not None:
        raise KeddunError(f"expression '{text}': unexpected '{peek()}'")
    return f


def output_value(c: LCell):
    """f(state, prev) -> the output's value (prev while the cell holds it): from the Liberty
    function (and three_state: disabled = holds on the bench), or for a cell the Liberty
    gives none (a C-element) from keddun.catalog's intent."""
    if c.function:
        f = parse_expr(c.function)
        ts = parse_expr(c.three_state) if c.three_state else None
        return lambda s, prev=None: prev if ts and ts(s) else f(s)
    fam = catalog.family_of(c.name)
    return lambda s, prev=None: catalog.expected(fam, dict(s), prev)


def parse_when(text: str) -> dict:
    """'A&!B' -> {'A': 1, 'B': 0} (a when state is a product of pin literals)."""
    out = {}
    for lit in re.split(r"\s*&\s*|\s+", text.strip()):
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)(')?", lit)
        if not m:
            raise KeddunError(f"when '{text}': only a product of pin literals is handled")
        out[m.group(2)] = 0 if bool(m.group(1)) != bool(m.group(3)) else 1
    return out


# ---------------------------------------------------------------- stimulus sequences
MEASURED = ("r", "f", "pr", "pf", "cr", "cf")


@dataclass
class Seq:
    """Input states in order from a DC point. A step's mark: '' sets state (FAST edges),
    'r'/'f' a measured output edge (rise/fall) from the related pin at the arc's slew,
    'pr'/'pf' a related-pin edge that leaves the output alone (clock power), 'cr'/'cf' a FAST
    ramp of the related pin whose charge is counted (capacitance)."""
    label: str
    start: dict
    steps: list
    related: str


def _label(side: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in side.items()) or "-"


def _prime(c: LCell, value, target: dict, want: int):
    """(start state, state-setting steps) that leave the output at `want` in `target` where
    the cell holds: from the nearest state that drives `want`, one pin at a time, every
    state on the way holding or driving `want`. None if there is no such path."""
    pins = list(target)
    cands = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
    cands.sort(key=lambda z: sum(z[p] != target[p] for p in pins))
    for z in cands:
        if value(z) != want:
            continue
        cur, steps, ok = dict(z), [], True
        for p in pins:
            if cur[p] != target[p]:
                cur[p] = target[p]
                if value(cur, want) != want:
                    ok = False
                    break
                steps.append(({p: target[p]}, ""))
        if ok:
            return z, steps
    return None


def comb_seqs(c: LCell, pin: str, sides: list[dict]) -> list[Seq]:
    """Sequences measuring the pin's output edges in each side state where it moves the
    output. A side that drives both values: the pin rises then falls in one deck. A side in
    which the cell holds one of them (a C-element): each edge in its own deck, primed."""
    value = output_value(c)
    out = []
    for side in sides:
        up, dn = (value({**side, pin: v}) for v in (1, 0))
        if up is not None and dn is not None:
            if up != dn:
                out.append(Seq(_label(side), {**side, pin: 0},
                               [({pin: 1}, "r" if up else "f"), ({pin: 0}, "f" if up else "r")], pin))
            continue
        for v1, after in ((1, up), (0, dn)):
            if after is None:
                continue
            prime = _prime(c, value, {**side, pin: 1 - v1}, 1 - after)
            if prime is not None:
                start, steps = prime
                out.append(Seq(_label(side), start, steps + [({pin: v1}, "r" if after else "f")], pin))
    return out


def arc_sides(c: LCell, arc: Arc) -> list[dict]:
    """The side states an arc stands for: its `when`; a default arc of a pin with `when`
    arcs: all of theirs; otherwise every state of the other inputs (comb_seqs keeps the
    sensitising ones). A `when` that leaves an input free stands for both of its values."""
    others = [p for p in c.inputs if p != arc.related]
    whens = [arc.when] if arc.when else \
        [a.when for a in c.arcs if a.related == arc.related and a.ttype == arc.ttype and a.when]
    if not whens:
        whens = [""]
    sides = []
    for w in whens:
        fixed = parse_when(w) if w else {}
        bad = set(fixed) - set(others)
        if bad:
            raise KeddunError(f"cell {c.name} arc {arc.related}: when '{w}' names {sorted(bad)}")
        free = [p for p in others if p not in fixed]
        for bits in itertools.product((0, 1), repeat=len(free)):
            s = {**fixed, **dict(zip(free, bits))}
            sides.append({p: s[p] for p in others})
    return sides


def latch_seqs(arc: Arc) -> list[Seq]:
    """D->Q through the open latch; GATE->Q: D set to the new value while closed, then GATE
    opens (the rising_edge arc)."""
    if arc.related == "D":
        return [Seq("GATE", {"D": 0, "GATE": 1}, [({"D": 1}, "r"), ({"D": 0}, "f")], "D")]
    if arc.related == "GATE":
        g = [({"GATE": 0}, ""), ({"D": 1}, ""), ({"GATE": 1}, "r"),
             ({"GATE": 0}, ""), ({"D": 0}, ""), ({"GATE": 1}, "f")]
        return [Seq("D set", {"D": 0, "GATE": 1}, g, "GATE")]
    raise KeddunError(f"latch arc from {arc.related} not handled")


def clock_power_seq() -> Seq:
    """GATE toggling with Q left alone, for Q = 0 and then Q = 1."""
    steps = [({"GATE": 0}, "pf"), ({"GATE": 1}, "pr"), ({"D": 1}, ""),
             ({"GATE": 0}, "pf"), ({"GATE": 1}, "pr")]
    return Seq("Q=0,Q=1", {"D": 0, "GATE": 1}, steps, "GATE")


def cap_seq(c: LCell, pin: str) -> Seq:
    """The pin ramps up and down (FAST) in every state of the other inputs; a latch's D with
    the latch closed (Q = 0, then Q = 1), its GATE with D = Q (no write)."""
    if c.kind == "latch" and pin == "D":
        steps = [({"GATE": 0}, ""), ({"D": 1}, "cr"), ({"D": 0}, "cf"), ({"D": 1}, ""),
                 ({"GATE": 1}, ""), ({"GATE": 0}, ""), ({"D": 0}, "cf"), ({"D": 1}, "cr")]
        return Seq("GATE=0", {"D": 0, "GATE": 1}, steps, "D")
    if c.kind == "latch":
        steps = [({"GATE": 0}, "cf"), ({"GATE": 1}, "cr"), ({"D": 1}, ""),
                 ({"GATE": 0}, "cf"), ({"GATE": 1}, "cr")]
        return Seq("D=Q", {"D": 0, "GATE": 1}, steps, "GATE")
    others = [p for p in c.inputs if p != pin]
    steps, prev = [], None
    for k in range(1 << len(others)):
        g = k ^ (k >> 1)          # Gray order: one side pin changes per state
        side = {p: (g >> i) & 1 for i, p in enumerate(others)}
        if prev is not None:
            steps.append(({p: v for p, v in side.items() if prev[p] != v}, ""))
        steps += [({pin: 1}, "cr"), ({pin: 0}, "cf")]
        prev = side
    return Seq("every state", {**{p: 0 for p in others}, pin: 0}, steps, pin)


@dataclass
class Edge:
    k: int
    mark: str
    pin: str
    to: int          # the pin's new value
    t0: float        # its ramp starts
    ramp: float      # full ramp (s)
    t1: float        # the window ends


def timeline(seq: Seq, slew: float, cl: float, stretch: float = 1.0, settle: float = 1.0):
    """(ramps per pin [(start, +-1, duration)], measured edges, stop time) of a sequence:
    measured output edges at the slew, everything else FAST. A state step lasts its ramp +
    STATE_GAP x settle + OUT_PER_F x load; an output edge's window its ramp + STATE_GAP +
    OUT_PER_F x load, x stretch; a clock edge's its ramp + PASSIVE_WINDOW; an energy window
    is followed by STATE_GAP x settle of quiet."""
    t, cur = REST, dict(seq.start)
    ramps = {p: [] for p in cur}
    edges = []
    for changes, mark in seq.steps:
        longest, to = 0.0, None
        for p, v in changes.items():
            if cur[p] == v:
                continue
            r = (slew if mark in ("r", "f", "pr", "pf") and p == seq.related else FAST) / 0.6
            ramps[p].append((t, v - cur[p], r))
            cur[p] = v
            longest = max(longest, r)
            if p == seq.related:
                to = v
        # a measured window keeps its length (the convention: the energy over the edge's
        # window) and is followed by STATE_GAP x settle of quiet before the next edge
        extra = STATE_GAP * settle
        if mark in ("r", "f"):
            w = (longest + STATE_GAP + OUT_PER_F * cl) * stretch
        elif mark in ("pr", "pf"):
            w = longest + PASSIVE_WINDOW
        elif mark in ("cr", "cf"):
            w, extra = longest + CAP_TAIL, 0.0
        else:
            w, extra = longest + STATE_GAP * settle + OUT_PER_F * cl, 0.0
        if mark:
            if to is None:
                raise KeddunError(f"sequence {seq.label}: a measured step does not move {seq.related}")
            edges.append(Edge(len(edges), mark, seq.related, to, t, longest, t + w))
        t += w + extra
    return ramps, edges, t


# ---------------------------------------------------------------- decks
def pwl_points(v0: float, ramps) -> list[tuple[float, float]]:
    """v0 + the sum of linear ramps (start, dv, duration): two edges that overlap (a runt
    pulse) add up, so a pulse's 50 %-50 % width is its edges' distance while it tops VDD/2."""
    ts = sorted({0.0, *[s for s, _, _ in ramps], *[s + d for s, _, d in ramps]})
    return [(t, v0 + sum(dv * min(max((t - s) / d, 0.0), 1.0) for s, dv, d in ramps)) for t in ts]


def _ports(text: str, name: str) -> list[str]:
    text = re.sub(r"\n\s*\+", " ", text)       # continuation lines
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    if not m:
        raise KeddunError(f"no .subckt {name} in its netlist")
    return [p for p in m.group(1).split() if "=" not in p]


@dataclass
class Bench:
    """One cell at one corner: its netlist as a deck block, ports, storage nodes."""
    cell: LCell
    corner: spice.Corner
    netlist: Path
    build: Path
    pdk_root: str | None = None
    storage: list = field(default_factory=list)      # ngspice names (x1.i1, ...)

    def __post_init__(self):
        text = self.netlist.read_text()
        self.block = spice.deck_cell_text(text).rstrip()
        self.ports = _ports(text, self.cell.name)
        known = {p.upper() for p in self.cell.inputs + [self.cell.output, "VDD", "VSS"]}
        odd = [p for p in self.ports if p.upper() not in known]
        if odd:
            raise KeddunError(f"{self.netlist}: {self.cell.name} port(s) {odd} not in the Liberty cell")
        self.vdd = self.corner.vdd

    def deck(self, start: dict, ramps: dict, cl: float, tstop: float, tmax: float,
             meas: list[str], title: str) -> str:
        """ideal PWL sources on every input (levels 0/1 x VDD), cl on the output, and a
        node `pwr` = the power delivered by VDD and every input source (for INTEG)."""
        v = self.vdd
        lines = [f"* keddun resim: {self.cell.name} {self.corner.name} {title}",
                 spice.model_lines(self.corner, self.pdk_root).rstrip(),
                 ".options reltol=1e-4 method=gear", self.block,
                 f"VVDD VDD 0 {v:g}", "VVSS VSS 0 0"]
        for p in self.cell.inputs:
            pts = pwl_points(start[p] * v, [(s, dv * v, d) for s, dv, d in ramps.get(p, [])])
            pts.append((max(tstop, pts[-1][0]) + 1e-9, pts[-1][1]))
            lines.append(f"V{p} {p} 0 PWL(" + " ".join(f"{t:.9e} {x:.6g}" for t, x in pts) + ")")
        lines.append(f"X1 {' '.join(self.ports)} {self.cell.name}")
        if self.cell.output:
            lines.append(f"CL {self.cell.output} 0 {max(cl, 1e-18):.6e}")
        lines.append("BPWR pwr 0 V=-v(vdd)*i(vvdd)" +
                     "".join(f"-v({p.lower()})*i(v{p.lower()})" for p in self.cell.inputs))
        lines.append(f".tran {tmax:.3e} {tstop:.9e}")
        lines += meas
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self, tag: str, deck: str) -> dict[str, float]:
        """ngspice -b in its own run directory; the .meas results by name."""
        d = spice.run_dir(self.build, f"rs-{self.cell.name}-{self.corner.name}-{tag}", self.pdk_root)
        return spice.meas_results(spice.run_batch(deck, d, pdk_root=self.pdk_root))


# (per ramp, smallest, largest) of the runs without an output edge to time: see _tmax
STEPS = {"charge": (20, 1e-12, 5e-12), "check": (20, 1e-12, 10e-12)}
STEP_SCALE = 1.0   # every largest time step x this (accuracy studies: 0.1 = 10x finer)


def _tmax(ramp: float, per: int = 100, lo: float = 0.5e-12, hi: float = 5e-12) -> float:
    """the largest time step: ramp / per within lo..hi (x STEP_SCALE). Output edges: 1/100 of
    the measured ramp, 0.5-5 ps; charge ramps and the pass/fail runs, where the PWL corners
    (ngspice steps onto them) and its error control place the points that matter: see
    STEPS."""
    return min(hi, max(lo, ramp / per)) * STEP_SCALE


def seq_measures(b: Bench, edges: list[Edge]) -> list[str]:
    """.meas lines of a sequence's measured edges (names carry the edge number k)."""
    v, out = b.vdd, b.cell.output.lower()
    m = []
    for e in edges:
        pin, k = e.pin.lower(), e.k
        pd = "rise" if e.to else "fall"
        if e.mark in ("cr", "cf"):
            m.append(f".meas tran q{k} INTEG i(v{pin}) FROM={e.t0:.9e} TO={e.t1:.9e}")
            continue
        m += [f".meas tran e{k} INTEG v(pwr) FROM={e.t0:.9e} TO={e.t1:.9e}",
              f".meas tran p{k} FIND v(pwr) AT={e.t0 - 1e-12:.9e}",
              f".meas tran a{k} FIND v({out}) AT={e.t0:.9e}",
              f".meas tran z{k} FIND v({out}) AT={e.t1:.9e}"]
        if e.mark in ("r", "f"):
            od = "rise" if e.mark == "r" else "fall"
            lo, hi = (0.2, 0.8) if e.mark == "r" else (0.8, 0.2)
            m += [f".meas tran d{k} TRIG v({pin}) VAL={v / 2:.6g} {pd}=1 TD={e.t0:.9e} "
                  f"TARG v({out}) VAL={v / 2:.6g} {od}=1 TD={e.t0:.9e}",
                  f".meas tran s{k} TRIG v({out}) VAL={lo * v:.6g} {od}=1 TD={e.t0:.9e} "
                  f"TARG v({out}) VAL={hi * v:.6g} {od}=1 TD={e.t0:.9e}"]
    return m


def run_seq(b: Bench, seq: Seq, slew: float, cl: float, tag: str) -> list[dict]:
    """Simulate a sequence; per measured edge a dict: delay/transition/energy (s, s, J) of
    an output edge, energy of a clock edge, capacitance (F) of a charge ramp. The deck runs
    again, with every window x2.5 when an output has not settled within SETTLED of the rail
    at its window's end, with every quiet gap x4 when the power before an energy window
    is not static enough for its baseline to be negligible (STATIC_SHARE of the tolerance: a
    slow internal node still drawing power would make the static power it starts from
    wrong; leakage alone x a window is far below that)."""
    stretch = settle = 1.0
    for _ in range(WINDOW_TRIES):
        ramps, edges, tstop = timeline(seq, slew, cl, stretch, settle)
        fast = min(e.ramp for e in edges)
        timed = any(e.mark in ("r", "f") for e in edges)
        tmax = _tmax(fast) if timed else _tmax(fast, *STEPS["charge"])
        r = b.run(tag, b.deck(seq.start, ramps, cl, tstop, tmax, seq_measures(b, edges),
                              f"{seq.related} {seq.label} {tag}"))
        late = [e for e in edges if e.mark in ("r", "f")
                and abs(r[f"z{e.k}"] - (b.vdd if e.mark == "r" else 0.0)) > SETTLED * b.vdd]
        rtol, atol = TOL["power"]
        moving = [e for e in edges if e.mark not in ("cr", "cf") and abs(r[f"p{e.k}"]) * (e.t1 - e.t0)
                  > STATIC_SHARE * (rtol * abs(r[f"e{e.k}"] - r[f"p{e.k}"] * (e.t1 - e.t0)) + atol)]
        if not late and not moving:
            break
        stretch *= 2.5 if late else 1.0
        settle *= 4.0 if moving else 1.0
    else:
        raise KeddunError(f"{b.cell.name} {seq.related} ({seq.label}): "
                          f"{'output' if late else 'static power'} not settled after {WINDOW_TRIES} runs")
    out = []
    for e in edges:
        k = e.k
        if e.mark in ("cr", "cf"):
            out.append({"mark": e.mark, "cap": -r[f"q{k}"] / ((1 if e.to else -1) * b.vdd)})
            continue
        energy = r[f"e{k}"] - r[f"p{k}"] * (e.t1 - e.t0)
        if e.mark in ("pr", "pf"):
            if abs(r[f"z{k}"] - r[f"a{k}"]) > LEVEL * b.vdd:
                raise KeddunError(f"{b.cell.name}: a {seq.related} edge meant to leave the "
                                  "output alone moved it")
            out.append({"mark": e.mark, "energy": energy})
            continue
        if e.mark == "r":
            energy -= cl * b.vdd ** 2
        out.append({"mark": e.mark, "delay": r[f"d{k}"],
                    "transition": r[f"s{k}"], "energy": energy})
    return out


# ---------------------------------------------------------------- latch timing checks
def node_meas(b: Bench, name: str, t: float) -> list[str]:
    """Q and every storage node at time t: .meas {name}_q, {name}_n0, ..."""
    return [f".meas tran {name}_q FIND v(q) AT={t:.9e}"] + \
        [f".meas tran {name}_n{i} FIND v({n}) AT={t:.9e}" for i, n in enumerate(b.storage)]


def reference_run(b: Bench, cl: float) -> dict[int, list[float]]:
    """Q and every storage node after a safe write of 0 and of 1 (held, GATE = 0): what a
    pass must reach. The latch closes from its DC point (transparent, D = 0), then D = 1 is
    written with a long pulse."""
    g = [(REST, -1, FAST / 0.6), (REST + 3e-9, 1, FAST / 0.6), (REST + 6e-9, -1, FAST / 0.6)]
    d = [(REST + 2e-9, 1, FAST / 0.6)]
    t0, t1 = REST + 2e-9 - 0.1e-9, REST + 8e-9
    meas = node_meas(b, "ref0", t0) + node_meas(b, "ref1", t1)
    r = b.run("ref", b.deck({"D": 0, "GATE": 1}, {"D": d, "GATE": g}, cl, t1 + 0.1e-9,
                            _tmax(FAST / 0.6, *STEPS["check"]), meas, "reference writes"))
    out = {v: [r[f"ref{v}_q"]] + [r[f"ref{v}_n{i}"] for i in range(len(b.storage))] for v in (0, 1)}
    if abs(out[0][0]) > LEVEL * b.vdd or abs(out[1][0] - b.vdd) > LEVEL * b.vdd:
        raise KeddunError(f"{b.cell.name}: a safe write does not set Q (0: {out[0][0]:.2f} V, "
                          f"1: {out[1][0]:.2f} V)")
    return out


def _at(ref: list[float], got: list[float], vdd: float) -> bool:
    return all(abs(g - w) <= LEVEL * vdd for g, w in zip(got, ref))


def setup_run(b: Bench, new: int, ds: float, gs: float, width: float, setup: float, cl: float):
    """The setup convention (module docstring), pulse end: closed latch holding !new, one GATE pulse
    of `width` (slew gs), D's edge (slew ds) 50 % `setup` before the closing 50 %. Returns
    [Q, storage nodes...] SETTLE after the last edge."""
    rd, rg, f = ds / 0.6, gs / 0.6, FAST / 0.6
    closed = REST + f + 0.5e-9                        # the first close has settled
    # the closing GATE 50 %: neither D's edge nor the pulse starts before `closed`
    tc = closed + max(setup + rd / 2, width + rg / 2, rg / 2)
    g = [(REST, -1, f), (tc - width - rg / 2, 1, rg), (tc - rg / 2, -1, rg)]
    d = [(tc - setup - rd / 2, 1 if new else -1, rd)]
    tend = max(tc + rg / 2, tc - setup + rd / 2) + SETTLE
    r = b.run(f"setup{new}", b.deck({"D": 1 - new, "GATE": 1}, {"D": d, "GATE": g}, cl, tend + 1e-12,
                                     _tmax(min(rd, rg), *STEPS["check"]), node_meas(b, "end", tend),
                                     f"setup new={new} ds={ds:.4g} gs={gs:.4g} w={width:.4g} su={setup:.4g}"))
    return [r["end_q"]] + [r[f"end_n{i}"] for i in range(len(b.storage))]


def open_setup_run(b: Bench, new: int, ds: float, gs: float, setup: float, cl: float):
    """The other end of the setup convention: the latch open from the DC point (GATE = 1,
    D = !new), GATE closes (slew gs), D's edge (slew ds) 50 % `setup` before GATE's 50 %.
    Returns [Q, storage nodes...] SETTLE after the last edge."""
    rd, rg = ds / 0.6, gs / 0.6
    tg = max(REST + rg / 2, REST + rd / 2 + setup)
    tend = max(tg + rg / 2, tg - setup + rd / 2) + SETTLE
    r = b.run(f"open{new}", b.deck({"D": 1 - new, "GATE": 1},
                                   {"D": [(tg - setup - rd / 2, 1 if new else -1, rd)],
                                    "GATE": [(tg - rg / 2, -1, rg)]}, cl, tend + 1e-12,
                                   _tmax(min(rd, rg), *STEPS["check"]), node_meas(b, "end", tend),
                                   f"open setup new={new} ds={ds:.4g} gs={gs:.4g} su={setup:.4g}"))
    return [r["end_q"]] + [r[f"end_n{i}"] for i in range(len(b.storage))]


def hold_run(b: Bench, new: int, ds: float, gs: float, hold: float, cl: float) -> tuple:
    """DC point transparent at D = !new, GATE closes (slew gs), D moves to new (slew ds) with
    its 50 % `hold` after GATE's 50 %. Returns (Q at the end, Q's min, Q's max)."""
    rd, rg = ds / 0.6, gs / 0.6
    tg = max(REST + rg / 2, REST + rd / 2 - hold)     # no edge starts before REST
    tend = max(tg + rg / 2, tg + hold + rd / 2) + SETTLE
    meas = [f".meas tran qend FIND v(q) AT={tend:.9e}",
            f".meas tran qmin MIN v(q) FROM=0 TO={tend:.9e}",
            f".meas tran qmax MAX v(q) FROM=0 TO={tend:.9e}"]
    r = b.run(f"hold{new}", b.deck({"D": 1 - new, "GATE": 1},
                                   {"D": [(tg + hold - rd / 2, 1 if new else -1, rd)],
                                    "GATE": [(tg - rg / 2, -1, rg)]}, cl, tend + 1e-12,
                                   _tmax(min(rd, rg), *STEPS["check"]), meas,
                                   f"hold new={new} ds={ds:.4g} gs={gs:.4g} hold={hold:.4g}"))
    return r["qend"], r["qmin"], r["qmax"]


def mpw_run(b: Bench, ds: float, gs: float, width: float, setups: dict, cl: float):
    """Closed latch holding 0; a GATE pulse of `width` (slew gs) writes 1 with D's rising edge
    (slew ds) `setups[1]` before its close, then another writes 0 (D falling, setups[0]).
    Returns ([Q, nodes] after the first write, [Q, nodes] after the second)."""
    rd, rg, f = ds / 0.6, gs / 0.6, FAST / 0.6
    t = REST + f + 0.5e-9
    g, d, reads = [(REST, -1, f)], [], []
    for new in (1, 0):
        su = setups[new]
        tc = t + max(su + rd / 2, width + rg / 2, rg / 2)     # nothing starts before t
        g += [(tc - width - rg / 2, 1, rg), (tc - rg / 2, -1, rg)]
        d.append((tc - su - rd / 2, 1 if new else -1, rd))
        reads.append(max(tc + rg / 2, tc - su + rd / 2) + SETTLE)
        t = reads[-1] + 0.2e-9
    meas = node_meas(b, "w1", reads[0]) + node_meas(b, "w0", reads[1])
    r = b.run("mpw", b.deck({"D": 0, "GATE": 1}, {"D": d, "GATE": g}, cl, reads[1] + 1e-12,
                            _tmax(min(rd, rg), *STEPS["check"]), meas, f"mpw ds={ds:.4g} gs={gs:.4g} w={width:.4g}"))
    n = len(b.storage)
    return ([r["w1_q"]] + [r[f"w1_n{i}"] for i in range(n)],
            [r["w0_q"]] + [r[f"w0_n{i}"] for i in range(n)])


# ---------------------------------------------------------------- checks and verdicts
@dataclass
class Row:
    cell: str
    corner: str
    kind: str
    where: str
    table: str
    sim: str
    ratio: str
    ok: bool
    note: str = ""
    states: dict = field(default_factory=dict)     # side state -> value (file units)


@dataclass
class Group:
    """Decks to run (name -> thunk) and how their results become rows."""
    cell: str
    corner: str
    kind: str
    jobs: dict
    judge: object


def point(corner: str, t: Table) -> tuple[int, int]:
    """the corner's grid point, clamped to the table (index 1 at least where it has two)."""
    i, j = POINT[corner]
    return min(i, len(t.i1) - 1), (min(j, len(t.i2) - 1) if t.i2 is not None else 0)


UNIT = {"delay": (1e-9, "ns"), "transition": (1e-9, "ns"), "power": (1e-12, "pJ"),
        "cap": (1e-12, "pF")}


def compare(cell, corner, kind, key, where, table, sim, note="") -> Row:
    """Row of a table value (file units) against the re-simulated one (SI), TOL[kind]."""
    scale, unit = UNIT[kind]
    rtol, atol = TOL[kind]
    tv = table * scale
    ok = abs(sim - tv) <= rtol * abs(sim) + atol
    ratio = f"{tv / sim:.3f}" if sim else "-"
    return Row(cell, corner, key, where, f"{table:.5g} {unit}", f"{sim / scale:.5g} {unit}", ratio,
               ok, note)


ARC_KEYS = (("cell_rise", "r", "delay", "delay"), ("rise_transition", "r", "transition", "transition"),
            ("cell_fall", "f", "delay", "delay"), ("fall_transition", "f", "transition", "transition"),
            ("rise_power", "r", "energy", "power"), ("fall_power", "f", "energy", "power"))


def arc_group(b: Bench, arc: Arc, corner: str, kinds=KINDS, whens=()) -> Group:
    """An arc's delay, transition and power tables at the corner's [slew][load] point: the max
    over the arc's side states (one deck per state, both output edges where the state allows).
    whens: the `when` arcs of a default arc's pin, each judged against its own state's decks
    of this group (the same runs: a default simulates every state it stands for)."""
    c = b.cell
    tabs = {k: t for k, t in arc.tables.items() if k in {a[0] for a in ARC_KEYS}}
    first = next(iter(tabs.values()))
    for k, t in tabs.items():
        if t.i2 is None or not (np.array_equal(t.i1, first.i1) and np.array_equal(t.i2, first.i2)):
            raise KeddunError(f"{c.name} arc {arc.related}: table {k} has its own indices")
    i, j = point(corner, first)
    slew, load = first.i1[i] * 1e-9, first.i2[j] * 1e-12
    seqs = latch_seqs(arc) if c.kind == "latch" else comb_seqs(c, arc.related, arc_sides(c, arc))
    if not seqs:
        raise KeddunError(f"{c.name}: no side state in which {arc.related} moves {c.output}")
    tag = f"{arc.related}{'-' + arc.when if arc.when else ''}"
    jobs = {n: (lambda s=s, n=n: run_seq(b, s, slew, load, f"{tag}{n}")) for n, s in enumerate(seqs)}
    where = (f"{arc.related}{' when ' + arc.when if arc.when else ''} [{i}][{j}] "
             f"slew {first.i1[i]:g} load {first.i2[j]:g}")

    def judge(res):
        rows = []
        for key, mark, q, kind in ARC_KEYS:
            if key not in tabs or kind not in kinds:
                continue
            got = [(seqs[n].label, e[q]) for n in res for e in res[n] if e["mark"] == mark]
            if not got:
                rows.append(Row(c.name, corner, key, where, "-", "no edge", "-", False,
                                "the benches never move the output that way"))
                continue
            lab, best = max(got, key=lambda x: x[1])
            scale, unit = UNIT[kind]
            note = "" if len(got) == 1 else \
                f"max over {len(got)} states ({lab}); " + "; ".join(f"{l}: {v / scale:.4g}" for l, v in got)
            row = compare(c.name, corner, kind, key, where, float(tabs[key].v[i][j]), best, note)
            row.states = {l: v / scale for l, v in got}
            rows.append(row)
            for w in whens:
                own = [v for l, v in got if parse_when(l) == parse_when(w.when)]
                if key not in w.tables:
                    continue
                ww = where.replace(arc.related, f"{arc.related} when {w.when}", 1)
                rows.append(compare(c.name, corner, kind, key, ww, float(w.tables[key].v[i][j]), own[0], "")
                            if own else Row(c.name, corner, key, ww, "-", "no state", "-", False,
                                            f"no deck of the default's states is {w.when}"))
        return rows
    return Group(c.name, corner, "arc " + tag, jobs, judge)


def cap_group(b: Bench, corner: str) -> Group | None:
    """rise/fall_capacitance (and capacitance) of one input: inputs[corner's number] (a latch:
    D or GATE). The header states no side state for a pin's capacitance and it moves with the
    state (Miller: mux2 A1 2.0-3.5 fF), so the table must lie within TOL of the range the
    states give (one state: of that value)."""
    c = b.cell
    pins = ["D", "GATE"] if c.kind == "latch" else c.inputs
    if not pins:
        return None
    pin = pins[CORNER_NO[corner] % len(pins)]
    seq = cap_seq(c, pin)
    where = f"{pin} ({seq.label})"
    rtol = TOL["cap"][0]

    def judge(res):
        rows = []
        for key, marks in (("rise_capacitance", ("cr",)), ("fall_capacitance", ("cf",)),
                           ("capacitance", ("cr", "cf"))):
            vals = [e["cap"] * 1e12 for e in res[0] if e["mark"] in marks]
            lo, hi = min(vals), max(vals)
            sim = f"{lo:.5g} pF" if hi - lo < 1e-3 * hi else f"{lo:.5g}-{hi:.5g} pF"
            if key not in c.caps.get(pin, {}):
                # an absent entry is shown, not compared (the writer leaves out a direction
                # its own sequence never ramped): nothing in the file can be wrong there
                rows.append(Row(c.name, corner, key, where, "absent", sim, "-", True, "not in the Liberty"))
                continue
            tv = c.caps[pin][key]
            ok = lo * (1 - rtol) <= tv <= hi * (1 + rtol)
            ratio = tv / (lo if tv < lo else hi if tv > hi else tv)
            rows.append(Row(c.name, corner, key, where, f"{tv:.5g} pF", sim, f"{ratio:.3f}", ok,
                            f"{len(vals)} ramps over the states; ratio to the nearer end of the range",
                            {"min": lo, "max": hi}))
        return rows
    return Group(c.name, corner, "cap " + pin, {0: lambda: run_seq(b, seq, FAST, 0.0, f"cap{pin}")},
                 judge)


def min_load(c: LCell) -> float:
    """the smallest load index of the cell's delay tables (F): the load of the timing checks."""
    for a in c.arcs:
        for t in a.tables.values():
            if t.i2 is not None:
                return float(t.i2[0]) * 1e-12
    raise KeddunError(f"{c.name}: no delay table to take a load from")


def clock_power_group(b: Bench, corner: str) -> Group | None:
    """a latch's GATE internal power with Q left alone (mean of Q = 0 and Q = 1)."""
    tabs = b.cell.clock_power.get("GATE")
    if not tabs:
        return None
    t = next(iter(tabs.values()))
    i = point(corner, t)[0]
    slew, cl = t.i1[i] * 1e-9, min_load(b.cell)
    where = f"GATE [{i}] slew {t.i1[i]:g}"

    def judge(res):
        rows = []
        for key, mark in (("rise_power", "pr"), ("fall_power", "pf")):
            if key not in tabs:
                continue
            vals = [e["energy"] for e in res[0] if e["mark"] == mark]
            rows.append(compare(b.cell.name, corner, "power", "GATE " + key, where, float(tabs[key].v[i]),
                                float(np.mean(vals)),
                                "Q=0: %.4g, Q=1: %.4g pJ" % tuple(v * 1e12 for v in vals)))
        return rows
    return Group(b.cell.name, corner, "clock power",
                 {0: lambda: run_seq(b, clock_power_seq(), slew, cl, "clk")}, judge)


def _check_tables(c: LCell) -> tuple[dict, dict, Table]:
    need = {("D", "setup_falling"): "setup", ("D", "hold_falling"): "hold",
            ("GATE", "min_pulse_width"): "min_pulse_width"}
    miss = [n for k, n in need.items() if k not in c.checks]
    if miss:
        raise KeddunError(f"latch {c.name}: no {', '.join(miss)} in the Liberty")
    su, ho = c.checks[("D", "setup_falling")], c.checks[("D", "hold_falling")]
    for k in ("rise_constraint", "fall_constraint"):
        if k not in su or k not in ho:
            raise KeddunError(f"latch {c.name}: setup/hold without {k}")
    mp = c.checks[("GATE", "min_pulse_width")].get("rise_constraint")
    if mp is None:
        raise KeddunError(f"latch {c.name}: min_pulse_width without rise_constraint")
    return su, ho, mp


def tighter(val: float) -> float:
    """how much tighter than its table value a setup or hold must fail (s)"""
    return GUARD + max(CHECK_STEP, TIGHT_REL * abs(val))


def tight_label(name: str, val: float = 0.0) -> str:
    if name == "mpw":
        return f"-{max((1 - MPW_TIGHT) * val, GUARD + CHECK_STEP) * 1e12:.0f} ps"
    return f"-{tighter(val) * 1e12:.0f} ps"


def latch_group(b: Bench, corner: str, kinds=KINDS) -> Group | None:
    """setup, hold and min pulse width of a latch at the corner's point (module docstring):
    each at its table value (must pass) and CHECK_STEP tighter (must fail); only the kinds
    asked for."""
    c, cl = b.cell, min_load(b.cell)
    su, ho, mp = _check_tables(c)
    jobs = {"ref": lambda: reference_run(b, cl)}
    cases = []        # (row key, where, table ns, [(job at, job short)], how to judge)
    for name, tabs in (("setup", su), ("hold", ho)):
        if name not in kinds:
            continue
        for key, new in (("rise_constraint", 1), ("fall_constraint", 0)):
            t = tabs[key]
            i, j = point(corner, t)
            ds, gs, val = t.i1[i] * 1e-9, t.i2[j] * 1e-9, float(t.v[i][j]) * 1e-9
            ja, js = f"{name}{new}", f"{name}{new}-"
            if name == "setup":
                # the table holds within one GATE pulse of the mpw and in a latch open from
                # the start (any pulse between): it must pass in both, and the edge 12 ps
                # later must fail in at least one (tight at one end)
                w = lookup(mp, t.i2[j]) * 1e-9
                jobs[ja] = lambda a=(new, ds, gs, w, val): setup_run(b, *a, cl)
                jobs[js] = lambda a=(new, ds, gs, w, val - tighter(val)): setup_run(b, *a, cl)
                jobs[ja + "o"] = lambda a=(new, ds, gs, val): open_setup_run(b, *a, cl)
                jobs[js + "o"] = lambda a=(new, ds, gs, val - tighter(val)): open_setup_run(b, *a, cl)
                where = f"D [{i}][{j}] ds {t.i1[i]:g} gs {t.i2[j]:g} pulse {w * 1e9:.4g} / open"
                pairs_ = [(ja, js), (ja + "o", js + "o")]
            else:
                jobs[ja] = lambda a=(new, ds, gs, val): hold_run(b, *a, cl)
                jobs[js] = lambda a=(new, ds, gs, val - tighter(val)): hold_run(b, *a, cl)
                where = f"D [{i}][{j}] ds {t.i1[i]:g} gs {t.i2[j]:g}"
                pairs_ = [(ja, js)]
            cases.append((f"{name} {key}", where, val, pairs_, (name, new)))
    if "mpw" in kinds:
        k = min(POINT[corner][1], len(mp.i1) - 1)       # the GATE slew index, as setup's j
        gs, w = mp.i1[k] * 1e-9, float(mp.v[k]) * 1e-9
        pairs = []
        for i, d in enumerate(su["rise_constraint"].i1):
            setups = {new: lookup(su[key], d, mp.i1[k]) * 1e-9
                      for key, new in (("rise_constraint", 1), ("fall_constraint", 0))}
            # (the narrower of 0.9x and the guard + 12 ps less: a small mpw's 0.9x is within
            # its guard band)
            for tag, width in (("", w), ("-", min(MPW_TIGHT * w, w - GUARD - CHECK_STEP))):
                jobs[f"mpw{i}{tag}"] = lambda a=(d * 1e-9, gs, width, setups): mpw_run(b, *a, cl)
            pairs.append((f"mpw{i}", f"mpw{i}-"))
        cases.append(("min_pulse_width", f"GATE [{k}] gs {mp.i1[k]:g}, D slews "
                      + ", ".join(f"{x:g}" for x in su["rise_constraint"].i1), w, pairs, ("mpw", None)))
    if not cases:
        return None

    def judge(res):
        ref, vdd = res["ref"], b.vdd

        def passed(how, got):
            name, new = how
            if name == "setup":
                return _at(ref[new], got, vdd)
            if name == "hold":
                q, lo, hi = got
                old = 1 - new
                return abs(q - old * vdd) <= LEVEL * vdd and (lo > vdd / 2 if old else hi < vdd / 2)
            return _at(ref[1], got[0], vdd) and _at(ref[0], got[1], vdd)
        rows = []
        for key, where, val, pairs_, how in cases:
            at = [passed(how, res[a]) for a, _ in pairs_]
            short = [passed(how, res[s]) for _, s in pairs_]
            ok = all(at) and not all(short)
            n = len(pairs_)
            unit = "benches" if how[0] == "setup" else "D slews"
            of = (lambda k: f" ({k}/{n} {unit})") if n > 1 else (lambda k: "")
            sim = (f"at table: {'pass' if all(at) else 'fail' + of(at.count(False))}; "
                   f"{tight_label(how[0], val)}: {'pass' if all(short) else 'fail' + of(short.count(False))}")
            rows.append(Row(c.name, corner, key, where, f"{val * 1e9:.5g} ns", sim, "-", ok,
                            f"storage nodes {', '.join(b.storage) or '(none found)'}"
                            if how[0] != "hold" else "Q only"))
        return rows
    return Group(c.name, corner, "latch checks", jobs, judge)


# ---------------------------------------------------------------- planning and CLI
def storage_refs(c: LCell, root: Path, text: str, ports: list[str]) -> list[str]:
    """ngspice names of the cell's storage nodes (keddun.inject.storage_nodes of its
    schematic in cells/) that the deck's netlist has (an extracted one keeps the names)."""
    from . import netlist
    from .inject import storage_nodes
    src = catalog.netlist_cells(root / "cells").get(c.name)
    if src is None:
        return []
    names = storage_nodes(netlist.parse_file(src).flatten(c.name))
    have = [n for n in names if re.search(rf"(?<![\w$]){re.escape(n)}(?![\w$])", text, re.I)]
    return [spice.node_ref("x1", n, ports) for n in have]


def cell_netlist(c: LCell, nets: dict, root: Path) -> Path:
    """the netlist the Liberty header names for the cell (relative paths from root); an
    extracted one must carry pre_layout=0 on every device."""
    if c.name not in nets:
        raise KeddunError(f"the Liberty header names no netlist for {c.name}")
    p = Path(nets[c.name])
    p = p if p.is_absolute() else root / p
    if not p.is_file():
        raise KeddunError(f"netlist of {c.name} not found: {p}")
    text = p.read_text()
    if ".pex." in p.name or "extracted by" in text[:300]:
        from .extract import check_extracted
        bad = check_extracted(text)
        if bad:
            raise KeddunError(f"{p}: not a usable extracted netlist: {bad[0]}")
    return p


def plan(cells: dict, names: list[str], corner: str, nets: dict, root: Path, build: Path,
         pdk_root=None, kinds=KINDS) -> tuple[list[Group], list[Row]]:
    """Every check of the named cells at one corner (groups of decks), and rows for cells
    that cannot be checked (a flip-flop)."""
    co = spice.corner(corner)
    groups, rows = [], []
    for name in names:
        c = cells[name]
        if c.kind in ("phys", "tie"):
            continue                  # no tables: nothing to re-simulate
        if c.kind == "ff":
            rows.append(Row(name, corner, "flip-flop", "-", "-", "not re-simulated", "-", False,
                            "keddun.resim has no flip-flop benches yet"))
            continue
        path = cell_netlist(c, nets, root)
        b = Bench(c, co, path, build, pdk_root)
        if c.kind == "latch":
            b.storage = storage_refs(c, root, path.read_text(), b.ports)
        try:
            if {"delay", "transition", "power"} & set(kinds):
                for a in c.arcs:
                    same = [d for d in c.arcs if d.related == a.related and d.ttype == a.ttype]
                    if a.when and any(not d.when for d in same):
                        continue      # judged in its default's group, from the same decks
                    groups.append(arc_group(b, a, corner, kinds,
                                            [] if a.when else [d for d in same if d.when]))
            more = [cap_group(b, corner) if "cap" in kinds else None,
                    clock_power_group(b, corner) if "clock_power" in kinds else None,
                    latch_group(b, corner, kinds) if c.kind == "latch" else None]
            groups += [g for g in more if g]
        except KeddunError as e:
            # a Liberty cell whose tables cannot be checked (one missing, a latch arc of an
            # unknown pin) fails the run, named, instead of stopping the other cells
            rows.append(Row(name, corner, "unchecked", "-", "-", "not re-simulated", "-", False, str(e)))
    return groups, rows


def execute(groups: list[Group], jobs: int) -> list[Row]:
    """Every deck in a pool of `jobs` threads (each ngspice in its own run directory); a
    group whose deck failed (ngspice error, an output that never crossed) is one failing row."""
    flat = [(n, k, f) for n, g in enumerate(groups) for k, f in g.jobs.items()]
    # the latch checks (many decks, the longest) first, so the pool does not end on them
    flat.sort(key=lambda x: groups[x[0]].kind != "latch checks")
    res: dict = {n: {} for n in range(len(groups))}
    err: dict = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [(n, k, ex.submit(f)) for n, k, f in flat]
        for n, k, fu in futs:
            try:
                res[n][k] = fu.result()
            except KeddunError as e:
                err.setdefault(n, str(e))
    rows = []
    for n, g in enumerate(groups):
        if n in err:
            rows.append(Row(g.cell, g.corner, g.kind, "-", "-", "error", "-", False, err[n]))
        else:
            rows += g.judge(res[n])
    return rows


def lib_for(args, corner: str) -> Path:
    if args.lib:
        return Path(args.lib)
    return Path(args.lib_dir) / f"keddun_tall_{spice.corner(corner).stem}.lib"


def report(rows: list[Row]) -> str:
    out = ["| cell | corner | kind | entry | table | re-simulated | ratio | verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.cell} | {r.corner} | {r.kind} | {r.where} | {r.table} | {r.sim} | "
                   f"{r.ratio} | {'ok' if r.ok else 'FAIL'} |")
    notes = [f"- {r.cell} {r.corner} {r.kind}: {r.note}" for r in rows if r.note]
    return "\n".join(out + ([""] + notes if notes else [])) + "\n"


def _number(text: str) -> float | None:
    """A row's ratio as a number; None for the '-' of a pass/fail or unjudged entry."""
    try:
        return float(text)
    except ValueError:
        return None


def report_md(rows: list[Row], corners: list[str], cmd: str, decks: int) -> str:
    """The committed view (report/resim.md, through build/views): a summary row per table kind and
    corner, then every failing entry whole. Deterministic: no times (they go to stdout)."""
    bad = [r for r in rows if not r.ok]
    L = ["# Independent re-simulation of lib/ (keddun.resim)", "",
         f"Generated by `{cmd}` (sign-off stage 6; `make views-commit` copies it to report/resim.md); "
         "do not edit. Its own ngspice decks, one entry of every table kind per cell and corner, at "
         + ", ".join(f"{c} [{POINT[c][0]}][{POINT[c][1]}]" for c in corners if c in POINT)
         + f" (clamped to the table): {len(rows)} entries, {len(bad)} failing, {decks} decks.", "",
         "| kind | corner | entries | failing | table / re-simulated (min - max) |",
         "|---|---|---|---|---|"]
    groups: dict[tuple[str, str], list[Row]] = {}
    for r in rows:
        groups.setdefault((r.kind, r.corner), []).append(r)
    for (kind, corner), rs in sorted(groups.items()):
        ratios = [x for x in map(_number, (r.ratio for r in rs)) if x is not None]
        span = f"{min(ratios):.3f} - {max(ratios):.3f}" if ratios else "pass/fail"
        L.append(f"| {kind} | {corner} | {len(rs)} | {sum(not r.ok for r in rs)} | {span} |")
    if bad:
        L += ["", "Failing entries:", "", *report(bad).rstrip("\n").split("\n")]
    return "\n".join(L) + "\n"


def command(args) -> str:
    """The command line of this run, as the report names it: what decides its figures (not
    --jobs, --build, --json or --report, which do not)."""
    c = ["python -m keddun.resim"]
    c += [f"--lib {args.lib}"] if args.lib else [f"--lib-dir {args.lib_dir}"]
    c += [f"--corners {args.corners}"]
    c += [f"--cells {' '.join(args.cells)}"] if args.cells else []
    c += [f"--kinds {args.kinds}"] if args.kinds != ",".join(KINDS) else []
    c += [f"--root {args.root}"] if args.root != "." else []
    return " ".join(c)


def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--lib-dir", default="lib", help="where keddun_tall_<corner>.lib are (default lib)")
    p.add_argument("--lib", help="one Liberty file (then --corners names its one corner)")
    p.add_argument("--corners", default="typ,slow,fast", help="comma list (default typ,slow,fast)")
    p.add_argument("--cells", nargs="*", help="cells to check (default: every cell of the Liberty)")
    p.add_argument("--kinds", default=",".join(KINDS),
                   help=f"comma list of table kinds to check (default all: {','.join(KINDS)})")
    p.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default 2)")
    p.add_argument("--root", default=".", help="what the header's relative netlist paths are "
                                               "relative to, and where cells/ is (default .)")
    p.add_argument("--build", default="build", help="scratch directory (default build)")
    p.add_argument("--pdk-root")
    p.add_argument("--json", help="write every row here")
    p.add_argument("--report", help="write the markdown summary here (sign-off: build/views/report/resim.md)")


def run(args) -> int:
    from .characterize import header_netlists
    t0, cpu0 = time.time(), time.process_time()
    ch0 = resource.getrusage(resource.RUSAGE_CHILDREN)     # this run's ngspice CPU is the rise
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    for c in corners:
        spice.corner(c)
    if args.lib and len(corners) != 1:
        raise KeddunError("--lib is one corner's file: give exactly one --corners")
    root, build = Path(args.root).resolve(), Path(args.build).resolve()
    want = [n for item in (args.cells or []) for n in item.split(",") if n]
    kinds = [k.strip() for k in args.kinds.split(",") if k.strip()]
    odd = [k for k in kinds if k not in KINDS]
    if odd or not kinds:
        raise KeddunError(f"unknown kind(s) {', '.join(odd) or '(none)'} (have: {', '.join(KINDS)})")
    # the decks in a folder of this run's own under build/spice: gone when the run ends well
    with kit.scratch(build / "spice", "resim") as scratch:
        groups, rows = [], []
        for corner in corners:
            path = lib_for(args, corner)
            head, cells, attrs = read_lib(path)
            co = spice.corner(corner)
            if abs(attrs["nom_voltage"] - co.vdd) > 1e-6 or abs(attrs["nom_temperature"] - co.temp) > 1e-6:
                raise KeddunError(f"{path} is for {attrs['nom_voltage']:g} V {attrs['nom_temperature']:g} C, "
                                  f"not the {corner} corner ({co.vdd:g} V {co.temp:g} C)")
            unknown = [n for n in want if n not in cells]
            if unknown:
                raise KeddunError(f"unknown cell(s) in {path}: {', '.join(unknown)}")
            g, r = plan(cells, want or list(cells), corner, header_netlists(head + "*/"), root, scratch,
                        args.pdk_root, kinds)
            groups += g
            rows += r
        rows += execute(groups, args.jobs)
    notes = []
    for corner in corners:
        if re.search(r"D driven by \S+ = ", read_head(lib_for(args, corner))):
            notes.append(f"note: {lib_for(args, corner)} measured its timing checks with D driven by a "
                         "cell; this re-simulation drives ideal ramps at the pins (the new convention)")
    order = {n: k for k, n in enumerate(corners)}
    rows.sort(key=lambda r: (r.cell, order[r.corner]))
    print(report(rows), end="")
    bad = [r for r in rows if not r.ok]
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_cpu = ch.ru_utime + ch.ru_stime - ch0.ru_utime - ch0.ru_stime
    own = time.process_time() - cpu0
    print(f"\nresim: {len(rows)} entries, {len(bad)} failing; {spice_cpu + own:.1f} CPU-s "
          f"(ngspice {spice_cpu:.1f}, python {own:.1f}), {time.time() - t0:.1f} s wall, "
          f"{sum(len(g.jobs) for g in groups)} decks")
    for n in notes:
        print(n)
    if args.json:
        kit.atomic_write(args.json, json.dumps({"rows": [{**r.__dict__, "ok": bool(r.ok)} for r in rows],
                                                "cpu_s": spice_cpu + own}, indent=1) + "\n")
    if args.report:
        kit.atomic_write(args.report, report_md(rows, corners, command(args), sum(len(g.jobs) for g in groups)))
    return 1 if bad else 0


def main(argv=None) -> int:
    """`python -m keddun.resim ...`: its own parser, the CLI's one-line error path (exit 2)."""
    from .cli import module_main
    return module_main("resim", argv)


if __name__ == "__main__":
    sys.exit(main())
