"""`keddun logic`: switch-level SNU/DNU upset enumeration on latch and flip-flop netlists (hold mode).

Model (built from the flattened transistor netlist, no gate-level description):
- A MOS is a switch: NMOS on when its gate is 1, PMOS when 0; a gate at X gives a switch
  that may or may not conduct, and every on/off choice of such switches is tried (results
  that disagree give X).
- An on switch is a conductance G = K * W_total / L, K_N/K_P = 2.0. The ratio is measured on
  the kit: sg13_lv tt, W=1u L=0.13u, |Vgs|=1.2 V, |Vds|=0.6 V gives 352 uA (n) vs 173 uA (p).
- Nodes joined by on switches to a driven node (VDD, VSS, D, GATE, or a node being forced)
  get the voltage of that resistor network (series stacks are weaker automatically). A ratio
  fight reads 1 at >= 2/3 VDD and 0 at <= 1/3 VDD: the winner needs at least RATIO = 2x the
  conductance of the loser. A fight inside that band (neither side 2x stronger):
    fight="hold" (default): a node that held a clean value keeps it - it is pulled towards
      mid-rail, not flipped ("the strong value neutralizes the weak value", Yan et al. 3.1);
      a node that held X stays X.
    fight="x": the node becomes X (pessimistic; balanced P/N cells then show X waves).
- Nodes with no path to a driver keep their charge; a floating group that mixes values
  shares charge, weighted by a capacitance estimate (gate area + drain/source width).
- Time is unit-delay: every channel-connected group is evaluated from the previous state
  at once, until nothing changes. Nodes that keep oscillating become X. (Writes are
  settled group by group in order first, which avoids symmetric write-time ring
  oscillations that a unit-delay model invents.)

An experiment writes 1-v then v (GATE=1 with D, then GATE=0), turns D over so a leaky input
would show, forces the struck node(s) to the flipped value for `strike_steps` unit delays
(default 1: long enough for the struck node's fan-out to react - a strike with "sufficient
charge"; 0 = the node's own driver fights back at once; None = held until everything
settles), releases them and settles. Tolerant = Q ends correct; recoverable = every storage
node ends correct (Table 1 sense of Yan et al. 2022: a latch that outputs the right value but
keeps a node error is tolerant, not recoverable). A Q glitch during the strike is recorded,
not held against tolerance: the paper counts HRLD DNU-tolerant although <I5,I7> drives CE4
wrong while held. Every run also reports the long-strike (held until settled) verdicts.

Flip-flops (pins D CLK RESET_B Q, RESET_B held at 1) are studied in both clock phases: CLK=1
(the master holds, the slave is transparent and copies it) and CLK=0 (the slave holds, the
master is transparent and follows D, turned over after the edge). The storage nodes are those
of both rings, and every pair of them (within and across the rings) is struck in each phase;
recovered = every ring node of both latches back to its value before the strike.
"""
from __future__ import annotations

import itertools
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import KeddunError
from .kit import atomic_write
from .netlist import Library, parse_file, union_find

X = 2
KN_OVER_KP = 2.0          # measured, see module doc
RATIO = 2.0               # winner/loser conductance needed for a clean 0/1
V_LO, V_HI = 1.0 / (1.0 + RATIO), RATIO / (1.0 + RATIO)
C_GATE = 1e-2             # F/m^2 (about 10 fF/um^2) - relative weights only
C_DIFF = 1e-9             # F/m   (about 1 fF/um of drain/source width)
MAX_X_SWITCHES = 10       # more unknown switches in one group -> whole group X
MAX_STEPS = 400

SUPPLY_NAMES = {"vdd": 1, "vdd!": 1, "vpwr": 1, "vss": 0, "vss!": 0, "gnd": 0, "gnd!": 0, "vgnd": 0, "0": 0}
LATCHES = ("hrld", "rfc", "dice", "tmr", "hrldf")
FLOPS = ("dffr",)
# pins a flop's study holds at a constant (inactive) level
INACTIVE_PINS = {"reset_b": 1, "set_b": 1}

# Yan et al., GLSVLSI'22, TABLE 1: (SNU tolerant, SNU recoverable, DNU tolerant, DNU recoverable)
PAPER = {"hrld": (True, True, True, True), "rfc": (True, True, False, False)}
# Latches the paper has no row for: expectation and where it comes from.
EXPECT = {
    "dice": ((True, True, False, False),
             "Calin, Nicolaidis, Velazco, IEEE TNS 43(6) 1996: DICE is SNU immune; "
             "DNU on a sensitive pair flips it (the reason HRLD/DeltaDICE exist)"),
    "tmr": ((True, False, False, False),
            "TMR voting (textbook): one bad copy is outvoted at Q but the copy keeps its "
            "error until the next write; two bad copies win the vote"),
    "hrldf": ((True, True, True, True),
              "design intent: HRLD core holds the state; the SET filter is in the "
              "transparent path only, so hold-mode rows equal HRLD's"),
    "dffr": ((True, True, True, True),
             "design intent: in each clock phase the holding latch is an HRLD ring and the "
             "transparent one is driven from it (CLK=1) or from D (CLK=0)"),
}
PROPS = ("SNU tolerant", "SNU recoverable", "DNU tolerant", "DNU recoverable")


def _yn(b):
    return "Yes" if b else "No"


# ----------------------------------------------------------------- switch network

def is_flop(ports) -> bool:
    """Pins (lower case) of a flip-flop as the library builds them: CLK and RESET_B, no GATE.
    Anything else is read as a latch (and must have a GATE pin)."""
    return "gate" not in ports and "clk" in ports and "reset_b" in ports


@dataclass
class Group:
    """A channel-connected group: nodes joined by transistor channels (drivers excluded)."""
    nodes: list[int]
    fets: list[int]
    keys: list[int] = field(default_factory=list)   # nets whose value decides this group


class Network:
    def __init__(self, flat, path="<netlist>", fight="hold"):
        self.name = flat.name
        self.fight = fight
        self.path = path
        ports = {p.lower(): p for p in flat.ports}
        # a latch is clocked by GATE, a flip-flop by CLK (its reset held inactive)
        self.flop = is_flop(ports)
        clock = "clk" if self.flop else "gate"
        for pin in ("d", clock, "q"):
            if pin not in ports:
                raise KeddunError(f"{path}:{flat.line}: subckt {flat.name} has no {pin.upper()} pin "
                                  f"(ports: {' '.join(flat.ports)})")
        nets: dict[str, int] = {}

        def nid(n):
            return nets.setdefault(n, len(nets))
        for t in flat.mos:
            for n in (t.d, t.g, t.s):
                nid(n)
        for p in flat.ports:
            nid(p)
        self.nets = nets
        self.names = [None] * len(nets)
        for n, i in nets.items():
            self.names[i] = n
        self.d, self.gate, self.q = nets[ports["d"]], nets[ports[clock]], nets[ports["q"]]
        self.inactive = {nets[ports[p]]: v for p, v in INACTIVE_PINS.items() if p in ports}
        self.supply = {nets[n]: SUPPLY_NAMES[n.lower()] for n in nets if n.lower() in SUPPLY_NAMES}
        if 1 not in self.supply.values() or 0 not in self.supply.values():
            raise KeddunError(f"{path}:{flat.line}: subckt {flat.name} needs a VDD and a VSS net")
        self.drivers = set(self.supply) | {self.d, self.gate} | set(self.inactive)
        # transistor arrays
        self.fd = [nets[t.d] for t in flat.mos]
        self.fs = [nets[t.s] for t in flat.mos]
        self.fg = [nets[t.g] for t in flat.mos]
        self.fn = [t.kind == "n" for t in flat.mos]
        self.gcond = [(KN_OVER_KP if t.kind == "n" else 1.0) * t.total_w / t.l for t in flat.mos]
        cap = [0.0] * len(nets)
        for i, t in enumerate(flat.mos):
            cap[self.fg[i]] += C_GATE * t.total_w * t.l
            cap[self.fd[i]] += C_DIFF * t.total_w
            cap[self.fs[i]] += C_DIFF * t.total_w
        self.cap = [c or 1e-18 for c in cap]
        self._groups()
        self._memo = {}

    def _groups(self):
        parent = list(range(len(self.nets)))

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for d, s in zip(self.fd, self.fs):
            if d not in self.drivers and s not in self.drivers:
                parent[find(d)] = find(s)
        by_root: dict[int, Group] = {}
        self.group_of = [-1] * len(self.nets)
        for n in range(len(self.nets)):
            if n in self.drivers:
                continue
            by_root.setdefault(find(n), Group([], [])).nodes.append(n)
        self.groups = list(by_root.values())
        for gi, g in enumerate(self.groups):
            for n in g.nodes:
                self.group_of[n] = gi
        for i, (d, s) in enumerate(zip(self.fd, self.fs)):
            n = d if d not in self.drivers else s
            if n in self.drivers:
                continue          # a switch between two drivers changes nothing
            self.groups[self.group_of[n]].fets.append(i)
        for g in self.groups:
            keys = set(g.nodes)
            for i in g.fets:
                keys |= {self.fg[i], self.fd[i], self.fs[i]}
            g.keys = sorted(keys)

    # one group, one state -> new values of its nodes
    def eval_group(self, gi, state, forced):
        g = self.groups[gi]
        key = (gi, tuple(state[k] for k in g.keys), tuple(n in forced for n in g.nodes))
        hit = self._memo.get(key)
        if hit is None:
            hit = self._memo[key] = self._solve(g, state, forced)
        return hit

    def _solve(self, g, state, forced):
        fixed = {n: state[n] for n in g.keys if n in self.drivers or n in forced}
        sure, maybe = [], []
        for i in g.fets:
            gv = state[self.fg[i]]
            if gv == X:
                maybe.append(i)
            elif (gv == 1) == self.fn[i]:
                sure.append(i)
        free = [n for n in g.nodes if n not in fixed]
        if len(maybe) > MAX_X_SWITCHES:
            return tuple(state[n] if n in fixed else X for n in g.nodes)
        out = None
        for pick in itertools.product((False, True), repeat=len(maybe)):
            on = sure + [i for i, p in zip(maybe, pick) if p]
            vals = self._resolve(on, free, fixed, state)
            out = vals if out is None else [a if a == b else X for a, b in zip(out, vals)]
        res = dict(zip(free, out))
        return tuple(res.get(n, state[n]) for n in g.nodes)

    def _resolve(self, on, free, fixed, state):
        parent, find = union_find()
        for n in free:
            find(n)
        for i in on:
            parent[find(self.fd[i])] = find(self.fs[i])
        comps: dict[int, list[int]] = {}
        for n in list(parent):
            comps.setdefault(find(n), []).append(n)
        val = {}
        for members in comps.values():
            src = [n for n in members if n in fixed]
            fr = [n for n in members if n not in fixed]
            if not fr:
                continue
            if src:
                levels = {fixed[n] for n in src}
                if len(levels) == 1:
                    v = levels.pop()
                    for n in fr:
                        val[n] = v
                    continue
                idx = {n: k for k, n in enumerate(fr)}
                A = np.zeros((len(fr), len(fr)))
                b = np.zeros(len(fr))
                mset = set(members)
                for i in on:
                    a, c = self.fd[i], self.fs[i]
                    if a not in mset:
                        continue
                    G = self.gcond[i]
                    for p, q in ((a, c), (c, a)):
                        if p in idx:
                            A[idx[p], idx[p]] += G
                            if q in idx:
                                A[idx[p], idx[q]] -= G
                            else:
                                b[idx[p]] += G * fixed[q]
                volts = np.linalg.solve(A, b)
                for n, v in zip(fr, volts):
                    if v >= V_HI - 1e-9:
                        val[n] = 1
                    elif v <= V_LO + 1e-9:
                        val[n] = 0
                    else:
                        # in-band fight: pulled towards mid-rail but not flipped
                        val[n] = state[n] if self.fight == "hold" else X
            else:
                # charge sharing among floating nodes; X charge taken as both 0 and 1
                tot = sum(self.cap[n] for n in fr)
                lo = sum(self.cap[n] for n in fr if state[n] == 1) / tot
                hi = sum(self.cap[n] for n in fr if state[n] != 0) / tot
                v = 1 if lo >= V_HI else 0 if hi <= V_LO else X
                for n in fr:
                    val[n] = v
        return [val[n] for n in free]

    def settle(self, state, forced=None, steps=None, trace=None, sequential=False):
        """Unit-delay relaxation to a fixed point (or for `steps` steps); nodes that keep
        oscillating become X."""
        forced = forced or {}
        state = list(state)
        for n, v in forced.items():
            state[n] = v
        seen = {}
        for step in range(MAX_STEPS if steps is None else steps):
            new = list(state)
            for gi, g in enumerate(self.groups):
                # sequential (each group sees the ones before it) only for writes: it
                # breaks the symmetric ring oscillations a unit-delay write from a
                # made-up start state can fall into
                for n, v in zip(g.nodes, self.eval_group(gi, new if sequential else state, forced)):
                    new[n] = v
            if trace is not None:
                trace.append(new[self.q])
            if new == state:
                return state, True
            key = tuple(new)
            if key in seen:
                # a cycle: everything that differs somewhere in it is unknown
                cyc = [k for k, s in seen.items() if s >= seen[key]]
                for n in range(len(new)):
                    if len({c[n] for c in cyc}) > 1:
                        new[n] = X
                seen.clear()
            else:
                seen[key] = step
            state = new
        return state, steps is not None

    def initial(self, d, gate):
        st = [X] * len(self.nets)
        for n, v in self.supply.items():
            st[n] = v
        st[self.d], st[self.gate] = d, gate
        for n, v in self.inactive.items():
            st[n] = v
        return st


# ----------------------------------------------------------------- experiments

def hold_state(net: Network, v: int):
    """Write 1-v then v (each: GATE=1 with D, then GATE=0), then turn D over so a leaky
    input would show. Starting from all-0 rather than all-X: a write has to overpower
    whatever the cell held, and an all-X start only measures X pessimism."""
    st = net.initial(0, 0)
    st = [0 if x == X else x for x in st]
    for w in (1 - v, v):
        for d, gate in ((w, 1), (w, 0), (1 - w, 0)):
            st[net.d], st[net.gate] = d, gate
            st, ok = net.settle(st, sequential=True)
            st, ok2 = net.settle(st)
            if not (ok and ok2):
                raise KeddunError(f"{net.path}: {net.name} does not settle while writing {w}")
    return st


def hold_state_ff(net: Network, v: int, clock: int):
    """A flip-flop holding v with CLK at `clock`: write 1-v then v, each by D then a rising
    CLK edge; end with CLK low for clock=0 (the slave holds, the master follows D) and D
    turned over in either case, so a leaky holding latch would show."""
    st = net.initial(0, 0)
    st = [0 if x == X else x for x in st]
    seq = []
    for w in (1 - v, v):
        seq += [(w, 0), (w, 1)]
    seq += [(v, 1), (1 - v, 1)] if clock else [(v, 0), (1 - v, 0)]
    for d, ck in seq:
        st[net.d], st[net.gate] = d, ck
        st, ok = net.settle(st, sequential=True)
        st, ok2 = net.settle(st)
        if not (ok and ok2):
            raise KeddunError(f"{net.path}: {net.name} does not settle at D={d} CLK={ck} writing {v}")
    return st


def find_storage(net: Network, holds):
    """Nets on a feedback loop (gate -> channel group graph) that hold the stored value."""
    succ = {n: set() for n in range(len(net.nets))}
    for gi, g in enumerate(net.groups):
        for i in g.fets:
            succ[net.fg[i]].update(g.nodes)
    gated = set(net.fg) | {net.q}
    sccs = _tarjan(succ)
    loop = set()
    for comp in sccs:
        if len(comp) > 1 or comp[0] in succ[comp[0]]:
            loop.update(comp)
    h0, h1 = holds
    nodes = [n for n in loop if n in gated and n not in net.drivers
             and h0[n] != X and h1[n] != X and h0[n] != h1[n]]
    return sorted(nodes, key=lambda n: _natural(net.names[n]))


def _natural(s):
    return [int(t) if t.isdigit() else t.lower() for t in re.split(r"(\d+)", s)]


def _tarjan(succ):
    index, low, on, stack, out = {}, {}, set(), [], []
    counter = [0]
    for root in succ:
        if root in index:
            continue
        work = [(root, iter(succ[root]))]
        index[root] = low[root] = counter[0]
        counter[0] += 1
        stack.append(root)
        on.add(root)
        while work:
            v, it = work[-1]
            advanced = False
            for w in it:
                if w not in index:
                    index[w] = low[w] = counter[0]
                    counter[0] += 1
                    stack.append(w)
                    on.add(w)
                    work.append((w, iter(succ[w])))
                    advanced = True
                    break
                if w in on:
                    low[v] = min(low[v], index[w])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[v])
            if low[v] == index[v]:
                comp = []
                while True:
                    w = stack.pop()
                    on.discard(w)
                    comp.append(w)
                    if w == v:
                        break
                out.append(comp)
    return out


def strike(net: Network, hold, nodes, storage, hold_steps=None):
    """Flip `nodes`; keep them forced for `hold_steps` unit delays (None: until the rest
    settles), then release and settle. 0 = the charge is deposited and the node's own
    driver fights back from the first delay on."""
    flip = {n: 1 - hold[n] for n in nodes}
    if hold_steps == 0:
        st = list(hold)
        for n, v in flip.items():
            st[n] = v
        glitch = st[net.q] != hold[net.q]
    else:
        st, _ = net.settle(hold, flip, hold_steps)
        glitch = st[net.q] != hold[net.q]
    trace_q = []
    st, settled = net.settle(st, trace=trace_q)
    glitch = glitch or any(v != hold[net.q] for v in trace_q)
    wrong = [net.names[n] for n in storage if st[n] != hold[n]]
    return {"nodes": [net.names[n] for n in nodes], "q_glitch": glitch,
            "tolerant": st[net.q] == hold[net.q], "recovered": not wrong,
            "wrong_after": wrong, "settled": settled}


def analyse(lib: Library, cell: str, storage_names=None, hold_steps=1, fight="hold", clock=None):
    """Every SNU and DNU of the storage nodes in hold mode, both stored values. For a
    flip-flop `clock` is the CLK level of the hold (1: master holds, 0: slave holds)."""
    t0 = time.time()
    sub = lib.get(cell)
    net = Network(lib.flatten(cell), f"{lib.path}", fight)
    if net.flop and clock not in (0, 1):
        raise KeddunError(f"{lib.path}:{sub.line}: {cell} is a flip-flop: give the CLK level (0 or 1) of the hold")
    if net.flop:
        holds = [hold_state_ff(net, 0, clock), hold_state_ff(net, 1, clock)]
    else:
        holds = [hold_state(net, 0), hold_state(net, 1)]
    for v, h in enumerate(holds):
        if h[net.q] == X:
            raise KeddunError(f"{lib.path}:{sub.line}: {cell} holds no value at Q after writing {v}")
    if holds[0][net.q] == holds[1][net.q]:
        raise KeddunError(f"{lib.path}:{sub.line}: {cell} cannot be written: Q holds {holds[0][net.q]} "
                          f"after writing 0 and after writing 1")
    if storage_names:
        low = {n.lower(): i for n, i in net.nets.items()}
        storage = []
        for s in storage_names:
            if s.lower() not in low:
                raise KeddunError(f"{lib.path}:{sub.line}: {cell} has no net '{s}'")
            storage.append(low[s.lower()])
    else:
        storage = find_storage(net, holds)
    if not storage:
        raise KeddunError(f"{lib.path}:{sub.line}: {cell}: no storage node found (no feedback loop holds a value)")
    for v, h in enumerate(holds):
        bad = [net.names[n] for n in storage if h[n] == X]
        if bad:
            raise KeddunError(f"{lib.path}:{sub.line}: {cell} holds X on {', '.join(bad)} after writing {v}")
    res = {"cell": cell, "file": str(lib.path), "storage": [net.names[n] for n in storage],
           "transistors": len(net.fd), "snu": [], "dnu": []}
    if net.flop:
        res["clock"] = clock
        res["label"] = f"{cell} CLK={clock}"
    for v, h in enumerate(holds):
        for n in storage:
            res["snu"].append({"value": v, **strike(net, h, [n], storage, hold_steps)})
        for a, b in itertools.combinations(storage, 2):
            res["dnu"].append({"value": v, **strike(net, h, [a, b], storage, hold_steps)})
    res["summary"] = summarise(res)
    res["strike_steps"] = hold_steps
    res["fight"] = fight
    if hold_steps is not None:
        # sensitivity: the same upsets held until everything else has settled
        long = {"snu": [], "dnu": []}
        for v, h in enumerate(holds):
            for n in storage:
                long["snu"].append({"value": v, **strike(net, h, [n], storage, None)})
            for a, b in itertools.combinations(storage, 2):
                long["dnu"].append({"value": v, **strike(net, h, [a, b], storage, None)})
        res["long_strike"] = {"summary": summarise(long),
                              "dnu_not_recovered": failing(long, "dnu", "recovered"),
                              "snu_not_recovered": failing(long, "snu", "recovered")}
    res["seconds"] = round(time.time() - t0, 3)
    return res


def summarise(res):
    return {
        "SNU tolerant": all(c["tolerant"] for c in res["snu"]),
        "SNU recoverable": all(c["recovered"] for c in res["snu"]),
        "DNU tolerant": all(c["tolerant"] for c in res["dnu"]),
        "DNU recoverable": all(c["recovered"] for c in res["dnu"]),
    }


def failing(res, kind, prop):
    return [f"<{','.join(c['nodes'])}>@{c['value']}" for c in res[kind] if not c[prop]]


# ----------------------------------------------------------------- text output

def summary_text(res):
    s = res["summary"]
    lines = [f"{res.get('label', res['cell'])} ({res['file']}, {res['transistors']} transistors)"
             + (f", {'master' if res['clock'] else 'slave'} holds" if "clock" in res else ""),
             f"  storage nodes: {' '.join(res['storage'])}",
             "  " + "  ".join(f"{p}: {_yn(s[p])}" for p in PROPS),
             f"  Q glitched while struck (then judged at the end): {sum(c['q_glitch'] for c in res['snu'])}"
             f"/{len(res['snu'])} SNU, {sum(c['q_glitch'] for c in res['dnu'])}/{len(res['dnu'])} DNU"]
    for kind, prop, label in (("snu", "tolerant", "SNU not tolerant"), ("snu", "recovered", "SNU not recovered"),
                              ("dnu", "tolerant", "DNU not tolerant"), ("dnu", "recovered", "DNU not recovered")):
        f = failing(res, kind, prop)
        if f:
            lines.append(f"  {label} ({len(f)}): {' '.join(f)}")
    if "long_strike" in res:
        ls = res["long_strike"]
        lines.append("  long strike (held until settled): " +
                     "  ".join(f"{p}: {_yn(ls['summary'][p])}" for p in PROPS))
        f = ls["dnu_not_recovered"]
        if f:
            lines.append(f"    DNU not recovered ({len(f)}): {' '.join(f)}")
    return "\n".join(lines)


def pair_table(res):
    """Every DNU pair with tolerant/recoverable for both stored values."""
    rows = {}
    for c in res["dnu"]:
        rows.setdefault(tuple(c["nodes"]), {})[c["value"]] = c
    out = [f"| pair | tol Q=0 | rec Q=0 | tol Q=1 | rec Q=1 | left wrong |", "|---|---|---|---|---|---|"]
    for pair, by in rows.items():
        wrong = sorted({w for c in by.values() for w in c["wrong_after"]}, key=_natural)
        out.append(f"| <{','.join(pair)}> | {_yn(by[0]['tolerant'])} | {_yn(by[0]['recovered'])} | "
                   f"{_yn(by[1]['tolerant'])} | {_yn(by[1]['recovered'])} | {' '.join(wrong) or '-'} |")
    return "\n".join(out)


# ----------------------------------------------------------------- CLI

def add_arguments(p):
    p.add_argument("--all", action="store_true", help="every latch in --cells-dir, compared with the paper's Table 1")
    p.add_argument("--netlist", help="a latch netlist (SPICE/CDL subckts)")
    p.add_argument("--cell", help="subckt name inside --netlist")
    p.add_argument("--storage-nodes", help="comma-separated storage nets (default: found automatically)")
    p.add_argument("--expect", help="four yes/no for SNU tol, SNU rec, DNU tol, DNU rec; mismatch exits 1")
    p.add_argument("--strike-steps", type=int, default=1,
                   help="unit delays a struck node stays forced before release (default 1; 0: its "
                        "driver fights back at once; -1: held until everything settles)")
    p.add_argument("--fight", choices=("hold", "x"), default="hold",
                   help="a ratio fight inside the 2x band keeps the node's value (hold, default) or gives X")
    p.add_argument("--cells-dir", default="cells", help="where --all looks (default: cells)")
    p.add_argument("--json", help="write the results here")
    p.add_argument("--report", help="write a markdown report here (make: build/views/report/logic.md)")


def _find_cell(cells_dir: Path, name: str):
    """The file and subckt of latch `name`, size X1 and X2 when present."""
    files = [cells_dir / f"{name}.sp"] if (cells_dir / f"{name}.sp").exists() else sorted(cells_dir.glob("*.sp"))
    found = []
    for f in files:
        lib = parse_file(f)
        for size in ("x1", "x2"):
            if f"{name}_{size}" in lib.subckts:
                found.append((lib, f"{name}_{size}"))
    return found


def _clocks(lib, cell):
    """The hold phases to study: (None,) for a latch, (1, 0) for a flip-flop."""
    return (1, 0) if is_flop({p.lower() for p in lib.get(cell).ports}) else (None,)


def ring_of(node: str, storage: list[str]) -> str:
    """'M' or 'S' for a flop's master/slave ring node (by its name's first letter)."""
    return node[:1].upper()


def flop_pair_counts(res) -> dict[str, tuple[int, int]]:
    """(recovered, total) DNU cases within the master, within the slave and across the rings."""
    out = {}
    for c in res["dnu"]:
        a, b = (ring_of(n, res["storage"]) for n in c["nodes"])
        key = {"MM": "master", "SS": "slave"}.get(a + b, "across")
        r, t = out.get(key, (0, 0))
        out[key] = (r + bool(c["recovered"]), t + 1)
    return out


def _steps(args):
    if args.strike_steps < -1:
        raise KeddunError("--strike-steps must be >= 0, or -1 for 'until settled'")
    return None if args.strike_steps == -1 else args.strike_steps


def _parse_expect(text):
    vals = [t.strip().lower() for t in text.split(",")]
    if len(vals) != 4 or any(v not in ("yes", "no", "y", "n") for v in vals):
        raise KeddunError("--expect needs four comma-separated yes/no (SNU tol, SNU rec, DNU tol, DNU rec)")
    return tuple(v.startswith("y") for v in vals)


def compare(summary, expect):
    got = tuple(summary[p] for p in PROPS)
    return got == tuple(expect), got


def run(args) -> int:
    t0 = time.time()
    if args.all == bool(args.netlist):
        raise KeddunError("give either --all or --netlist FILE --cell NAME")
    results, verdicts, errors, bad = [], [], [], False
    if args.netlist:
        if not args.cell:
            raise KeddunError("--netlist needs --cell NAME")
        lib = parse_file(args.netlist)
        nodes = [s for s in (args.storage_nodes or "").split(",") if s.strip()]
        for clock in _clocks(lib, args.cell):
            res = analyse(lib, args.cell, nodes or None, _steps(args), args.fight, clock)
            results.append(res)
            print(summary_text(res))
            if args.expect:
                ok, got = compare(res["summary"], _parse_expect(args.expect))
                verdicts.append((res.get("label", res["cell"]), got, _parse_expect(args.expect), "--expect", ok))
                bad |= not ok
    else:
        cells_dir = Path(args.cells_dir)
        if not cells_dir.is_dir():
            raise KeddunError(f"cells directory not found: {cells_dir}")
        jobs, missing = [], []
        for name in LATCHES + FLOPS:
            got = _find_cell(cells_dir, name)
            if not got:
                missing.append(name)
            jobs += [(name, lib, cell) for lib, cell in got]
        if not jobs:
            raise KeddunError(f"no latch subckts ({', '.join(f'{n}_x1' for n in LATCHES)}) in {cells_dir}")
        jobs = [(name, lib, cell, clock) for name, lib, cell in jobs for clock in
                (((1, 0) if name in FLOPS else (None,)))]
        for k, (name, lib, cell, clock) in enumerate(jobs, 1):
            label = cell if clock is None else f"{cell} CLK={clock}"
            print(f"[{k}/{len(jobs)}] {label}", file=sys.stderr)
            try:
                res = analyse(lib, cell, None, _steps(args), args.fight, clock)
            except KeddunError as e:
                print(f"ERROR {label}: {e}")
                verdicts.append((label, None, PAPER.get(name, EXPECT.get(name, ((),))[0]),
                                 "paper Table 1" if name in PAPER else EXPECT[name][1].split(":")[0], False))
                errors.append(f"{label}: {e}")
                bad = True
                continue
            res["latch"] = name
            results.append(res)
            print(summary_text(res))
            if name in PAPER:
                exp, src = PAPER[name], "paper Table 1"
            else:
                exp, src = EXPECT[name][0], EXPECT[name][1].split(":")[0]
            ok, got = compare(res["summary"], exp)
            verdicts.append((label, got, exp, src, ok))
            bad |= not ok
        for m in missing:
            print(f"MISSING {m}: no {m}_x1/{m}_x2 subckt in {cells_dir}")
            bad = True
        hr = [r for r in results if r["cell"] == "hrld_x1"]
        if hr:
            print("\nHRLD hold-mode DNU pairs (hrld_x1):\n" + pair_table(hr[0]))
    if verdicts:
        print("\n" + verdict_table(verdicts))
        if args.all:
            print("\nExpectations not from the paper:")
            for k, (_, src) in EXPECT.items():
                print(f"  {k}: {src}")
    dt = time.time() - t0
    print(f"\nlogic: {len(results)} cell(s), "
          f"{sum(len(r['snu']) + len(r['dnu']) for r in results)} upsets, {dt:.2f} s")
    if args.json:
        atomic_write(args.json, json.dumps({"results": results, "verdicts": [
            {"cell": c, "got": dict(zip(PROPS, g)) if g else None, "expected": dict(zip(PROPS, e)),
             "source": s, "match": ok} for c, g, e, s, ok in verdicts],
            "errors": errors, "seconds": round(dt, 3),
            "model": {"kn_over_kp": KN_OVER_KP, "ratio": RATIO, "fight": args.fight,
                      "strike_steps": _steps(args)}}, indent=1) + "\n")
    if args.report:
        atomic_write(args.report, report_md(results, verdicts, errors, args))
    return 1 if bad else 0


def verdict_table(verdicts):
    out = ["| cell | " + " | ".join(PROPS) + " | expected from | verdict |",
           "|---|---|---|---|---|---|---|"]
    for cell, got, exp, src, ok in verdicts:
        if got is None:
            cols = [f"- (exp {_yn(e)})" for e in exp]
            out.append(f"| {cell} | " + " | ".join(cols) + f" | {src} | ERROR |")
            continue
        cols = [f"{_yn(g)} (exp {_yn(e)})" for g, e in zip(got, exp)]
        out.append(f"| {cell} | " + " | ".join(cols) + f" | {src} | {'MATCH' if ok else 'MISMATCH'} |")
    return "\n".join(out)


def command(args) -> str:
    """This run's command line, as the report names it (what decides its contents)."""
    c = ["python -m keddun logic", "--all" if args.all else f"--netlist {args.netlist} --cell {args.cell}"]
    for opt, val, dflt in (("--storage-nodes", args.storage_nodes, None), ("--expect", args.expect, None),
                           ("--strike-steps", args.strike_steps, 1), ("--fight", args.fight, "hold"),
                           ("--cells-dir", args.cells_dir, "cells"), ("--json", args.json, None),
                           ("--report", args.report, None)):
        if val != dflt:
            c.append(f"{opt} {val}")
    return " ".join(c)


def report_md(results, verdicts, errors, args):
    """The report (make: build/views/report/logic.md, committed as report/logic.md by make
    views-commit): verdicts and model details only, no run time (that goes to stdout)."""
    steps = _steps(args)
    out = ["# Switch-level upset enumeration (`keddun logic`)", "",
           f"Generated by `{command(args)}` (`make`; `make views-commit` copies it to report/logic.md); "
           "do not edit.", "",
           "Hold mode (GATE=0), both stored values (1-v written first, then v; D then turned over), every "
           "storage node (SNU) and storage-node pair (DNU) forced to the flipped value for "
           f"{'all of the settling' if steps is None else f'{steps} unit delay(s)'}, released, settled. "
           "Tolerant = Q ends correct; recoverable = every storage node ends correct. Switch model: "
           f"conductance K*W/L with K_N/K_P = {KN_OVER_KP} (measured on sg13_lv tt), a fight resolves "
           f"when one side has >= {RATIO:g}x the conductance; inside that band fight mode "
           f"'{args.fight}' ({'node keeps its value' if args.fight == 'hold' else 'node goes X'}). "
           "Model details: docstring of keddun/logic.py.", "",
           "## Verdicts", "", verdict_table(verdicts), "",
           "Expectations not from the paper's Table 1:", ""]
    out += [f"- {k}: {src}" for k, (_, src) in EXPECT.items()]
    if errors:
        out += ["", "## Errors", ""] + [f"- {e}" for e in errors]
    out += ["", "## Model sensitivity", "",
            "Y/N for SNU tol, SNU rec, DNU tol, DNU rec under other model choices (same netlists). "
            "Strike 0 lets a struck node's own driver fight back before its fan-out sees it; fight x "
            "makes every in-band ratio fight X (pessimistic ternary).", "",
            "| cell | default | strike 0 | held until settled | fight x, strike 1 | fight x, held |",
            "|---|---|---|---|---|---|"]
    for r in results:
        lib = parse_file(r["file"])
        codes = []
        for steps, fight in ((steps, args.fight), (0, "hold"), (None, "hold"), (1, "x"), (None, "x")):
            try:
                sm = analyse(lib, r["cell"], r["storage"], steps, fight, r.get("clock"))["summary"]
            except KeddunError:
                # e.g. under fight x the write itself ends X: no verdict for that model
                codes.append("no write")
                continue
            codes.append("".join("Y" if sm[p] else "N" for p in PROPS))
        out.append(f"| {r.get('label', r['cell'])} | " + " | ".join(codes) + " |")
    flops = [r for r in results if "clock" in r]
    if flops:
        out += ["", "## Flip-flops, both clock phases", "",
                "CLK=1: the master ring holds, the slave is transparent (written from the master "
                "through its TGs); CLK=0: the slave ring holds, the master is transparent and follows "
                "D (turned over after the edge). RESET_B held at 1. Every node of both rings is a "
                "storage node; every pair within and across the rings is struck, both stored values; "
                "recovered = all 16 ring nodes back to their values.", "",
                "| cell | holds | SNU rec | DNU tol | DNU rec | master pairs rec | slave pairs rec | "
                "across pairs rec |", "|---|---|---|---|---|---|---|---|"]
        for r in flops:
            cnt = flop_pair_counts(r)
            cols = [f"{cnt.get(k, (0, 0))[0]}/{cnt.get(k, (0, 0))[1]}" for k in ("master", "slave", "across")]
            sm = r["summary"]
            out.append(f"| {r['cell']} | {'master (CLK=1)' if r['clock'] else 'slave (CLK=0)'} | "
                       f"{_yn(sm['SNU recoverable'])} | {_yn(sm['DNU tolerant'])} | "
                       f"{_yn(sm['DNU recoverable'])} | " + " | ".join(cols) + " |")
    for r in results:
        out += ["", f"## {r.get('label', r['cell'])}", "", "```", summary_text(r), "```"]
        if r["cell"].startswith("hrld_"):
            out += ["", "All 28 hold-mode DNU pairs:", "", pair_table(r)]
    out += [""]
    return "\n".join(out)
