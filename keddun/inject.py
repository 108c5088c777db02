"""`keddun inject`: critical charge of a latch's storage nodes, alone (SNU) and in pairs (DNU).

Strike model. A particle strike is a current pulse at the struck drain,

    I(t) = I0 * (exp(-t/tau_f) - exp(-t/tau_r)),   Q = I0 * (tau_f - tau_r),

the double-exponential of G. C. Messenger, "Collection of charge on junction nodes from
ion tracks", IEEE Trans. Nucl. Sci. NS-29(6), 2024-2031, 1982. ngspice's `exp` source with
td1 = td2 is exactly this shape. Default tau_r = 5 ps, tau_f = 50 ps: the rise/fall pair used
for 130 nm-class bulk CMOS in SEU/SET studies (collection time constants of tens of ps and a
rise of a few ps); the HRLD paper's own injections use the same order. Default Qmax = 100 fC,
far above 130 nm single-node flip charges (~7-15 fC here) and the ~20 fC that double-node
recovery of a hardened latch is expected to hold.

What is measured, in hold mode (GATE=0, D driven to the opposite value after closing), for
both stored values:
- flip charge of a node: the smallest charge that drives that node across VDD/2;
- critical charge of a node: the smallest charge after which the latch ends wrong (any
  storage node or Q on the wrong side of VDD/2 at the end) OR Q glitches past VDD/2;
- per pair: recovery when both nodes get >= 1.2 x the larger flip charge of the two, and the
  pair's upset charge (ends wrong) and critical charge (ends wrong or Q glitch).
A node that stores 1 is discharged, one that stores 0 charged.

All injections of a corner run in ONE libngspice session (keddun.spice.Session) in a worker
process: sources on every storage node are `alter`ed between transients, and Python drives the
bisection. Corners run in parallel processes.
"""
from __future__ import annotations

import itertools
import json
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

from . import KeddunError, kit, netlist, spice

PINS = ["D", "GATE", "Q", "VDD", "VSS"]
SUPPLIES = {"vdd", "vss", "vpwr", "vgnd", "gnd", "0"}
# latches whose netlists are documented as recovering from every double-node upset
DNU_RECOVERABLE = {"hrld", "hrldf"}

# hold-mode stimulus (s): gate closes, D then turns to the other value, then the strike.
# D turns 0.55 ns after the GATE edge (hrld_x2's slowest glitch-free hold is 0.22 ns at
# slow; at 0.2 ns its unbuffered Q still dipped to 0.37 V), and every watched node must sit
# within SETTLED_FRAC of a rail when the strike comes (Sim.baseline checks it)
T_CLOSE, T_DATA, T_INJ, T_AFTER = 0.6e-9, 1.2e-9, 1.8e-9, 1.5e-9
SETTLED_FRAC = 0.05
TOL_REL, TOL_ABS = 0.01, 0.1e-15
INST = "x1"
THREAD_VARS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")

# ---------------------------------------------------------------- netlist side


def add_arguments(p):
    p.add_argument("name", help="cell subckt, e.g. hrld_x1 (netlist cells/hrld.sp by default)")
    p.add_argument("--netlist", help="netlist file instead of cells/<name>.sp (e.g. an extracted .pex.sp)")
    p.add_argument("--cell", help="subckt in --netlist (default: NAME)")
    p.add_argument("--pairs", choices=["all", "none"], default="all", help="double-node pairs (default all)")
    p.add_argument("--corner", choices=["typ", "slow", "all"], default="typ",
                   help="typ: mos_tt 1.2 V 27 C; slow: mos_ss 1.08 V 125 C; all: both in parallel")
    p.add_argument("--tau-rise", default="5p", help="rise time constant (default 5p)")
    p.add_argument("--tau-fall", default="50p", help="fall time constant (default 50p)")
    p.add_argument("--qmax", default="100f", help="largest charge tried (default 100f)")
    p.add_argument("--nodes", help="comma list of storage nodes (default: found from the netlist)")
    p.add_argument("--pair-charge", help="fixed charge per node for the pair check (default 1.2 x flip)")
    p.add_argument("--flips", help="inject_<corner>.json of an earlier run: node flip charges for "
                   "the pair check (1.2 x the larger flip of the pair)")
    p.add_argument("--check-only", action="store_true",
                   help="only the pair recovery check: no critical-charge bisection (flip charges "
                   "still bisected unless --pair-charge or --flips)")
    dnu = p.add_mutually_exclusive_group()
    dnu.add_argument("--expect-dnu", dest="expect_dnu", action="store_true", default=None,
                     help="fail (exit 1) unless every pair recovers (default: on for hrld, hrldf)")
    dnu.add_argument("--no-expect-dnu", dest="expect_dnu", action="store_false")
    p.add_argument("--gds", help="layout GDS for the node-spacing column "
                   "(default build/cells/NAME/NAME.gds when present)")
    p.add_argument("--lvsdb", help="LVS database of --gds for net names (default: lvs/*.lvsdb beside it)")
    p.add_argument("--schematic", action="store_true",
                   help="use cells/<name>.sp even when an extracted netlist exists")
    p.add_argument("--out", help="report folder (default build/cells/NAME)")
    p.add_argument("--build", default="build", help="build folder for run directories (default build)")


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
    have = {p.lower() for p in sub.ports}
    missing = [p for p in PINS if p.lower() not in have]
    if missing:
        raise KeddunError(f"{path}: {sub.name} lacks pins {', '.join(missing)} (need {' '.join(PINS)})")
    return sub


def storage_nodes(sub: netlist.Subckt) -> list[str]:
    """Nets that hold state, or are driven from state only; each drives a gate.

    Nets joined through transistor channels (drain/source, not through a supply) form one
    channel-connected group; a transistor's gate net drives its group. A group holds state
    when it reaches itself again through the gate -> group graph; a group whose drivers are
    all state groups counts too (TMR's voter node QB: a strike there reaches Q). Clock
    inverters, D buffers and a clocked filter stage in front of the latch (hrldf's X1: fed
    from D and the clock, rewritten every time the latch opens) fall out, and so do stack
    nodes and an output that drives no gate. D, GATE and the supplies are never storage.
    """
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
    inputs = {find("d"), find("gate")}
    grow = True
    while grow:
        grow = False
        for grp, srcs in driven_by.items():
            if grp not in state and grp not in inputs and srcs <= state:
                state.add(grp)
                grow = True
    out = [names[n] for n in gates
           if n not in rails and n not in ("d", "gate") and find(n) in state]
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
               tau_r: float, tau_f: float, pdk_root=None) -> None:
    v = c.vdd
    stop = T_INJ + T_AFTER
    ports = " ".join(p.lower() for p in sub.ports)
    src = "\n".join(f"Iinj{k} {r} 0 exp(0 0 {T_INJ:g} {tau_r:g} {T_INJ:g} {tau_f:g})"
                    for k, r in enumerate(refs))
    deck = f"""* keddun inject: {sub.name} corner {c.name} ({c.lib}, {c.vdd} V, {c.temp:g} C)
{spice.model_lines(c, pdk_root)}
{spice.deck_cell_text(cell_text)}
Vdd vdd 0 {v}
Vss vss 0 0
* hold mode: GATE closes at {T_CLOSE:g} s; D = kd_s XOR step(T_DATA), so D turns to the
* opposite of the stored value once the latch is closed
Vgate gate 0 pwl(0 {v} {T_CLOSE:g} {v} {T_CLOSE + 50e-12:g} 0)
Vkds kd_s 0 dc {v}
Vkdst kd_st 0 pwl(0 0 {T_DATA:g} 0 {T_DATA + 50e-12:g} {v})
Bkdd d 0 V = v(kd_s) + v(kd_st) - 2*v(kd_s)*v(kd_st)/{v}
{INST} {ports} {sub.name}
{src}
* stop {stop:g}
.end
"""
    kit.atomic_write(path, deck)


class Sim:
    """Injections on a loaded deck: one transient per call, outcome judged against the baseline."""

    def __init__(self, sess: spice.Session, refs: list[str], vdd: float, tau_r: float, tau_f: float):
        self.s, self.refs, self.vdd = sess, refs, vdd
        self.tau_r, self.tau_f = tau_r, tau_f
        self.watch = sorted(set(refs) | {"q"})
        self.amp = [0.0] * len(refs)
        self.state = 1
        self.level: dict[int, dict[str, int]] = {}
        self.runs = 0

    def _set(self, state: int, amps: list[float]) -> None:
        if state != self.state:
            self.s.cmd(f"alter vkds dc = {self.vdd if state else 0}")
            self.state = state
        for k, a in enumerate(amps):
            if a != self.amp[k]:
                self.s.cmd(f"alter @iinj{k}[exp] = [ 0 {a:.6e} {T_INJ:g} {self.tau_r:g} "
                           f"{T_INJ:g} {self.tau_f:g} ]")
                self.amp[k] = a

    def _tran(self):
        self.runs += 1
        # step = tau_rise (<= 5 ps): on the test latch 5 ps gives the same charges as 0.5 ps
        # to one bisection step, at a tenth of the time; 10 ps is off by ~2 %
        step = min(self.tau_r, 5e-12)
        try:
            return self.s.tran(f"{step:g}", f"{T_INJ + T_AFTER:g}", self.watch)
        except KeddunError:
            # a hard strike can stall the step control ("timestep too small"): one retry finer
            self.s.cmd("destroy all")
            return self.s.tran(f"{step / 5:g}", f"{T_INJ + T_AFTER:g}", self.watch)

    def baseline(self, state: int) -> dict[str, int]:
        self._set(state, [0.0] * len(self.refs))
        w = self._tran()
        i = int((w["time"] <= T_INJ).sum()) - 1
        lv = {n: int(w[n][i] > self.vdd / 2) for n in self.watch}
        end = {n: int(w[n][-1] > self.vdd / 2) for n in self.watch}
        off = {n: w[n][i] for n in self.watch
               if SETTLED_FRAC * self.vdd < w[n][i] < (1 - SETTLED_FRAC) * self.vdd}
        if off:
            n, v = next(iter(off.items()))
            raise KeddunError(f"stored {state}: {n} sits at {v:.3f} V when the strike comes "
                              f"({T_INJ * 1e9:g} ns): the hold state has not settled")
        if lv != end or lv["q"] != state:
            raise KeddunError(f"latch does not hold a {state} with no strike "
                              f"(Q={w['q'][i]:.3f} V before, {w['q'][-1]:.3f} V at the end)")
        self.level[state] = lv
        return lv

    def run(self, state: int, charges: dict[int, float]) -> dict:
        lv = self.level[state]
        amps = [0.0] * len(self.refs)
        for k, q in charges.items():
            sign = 1.0 if lv[self.refs[k]] else -1.0    # a 1 is discharged, a 0 charged
            amps[k] = sign * q / (self.tau_f - self.tau_r)
        self._set(state, amps)
        w = self._tran()
        after = w["time"] >= T_INJ
        h = self.vdd / 2

        def crossed(n):
            x = w[n][after]
            return bool(x.min() < h) if lv[n] else bool(x.max() > h)
        wrong = any(int(w[n][-1] > h) != lv[n] for n in self.watch)
        glitch = crossed("q")
        return {"flip": all(crossed(self.refs[k]) for k in charges), "wrong": wrong,
                "crit": wrong or glitch}


LADDER = 1.5        # ratio of the upward scan
Q_START = 1e-15     # first charge of the scan


def bisect(probe, qmax: float, names: list[str], known=()) -> dict[str, float | None]:
    """Smallest charge at which each criterion in `names` turns true.

    Upsets are not monotone in charge (a pair may upset at 30 fC and recover at 100 fC, seen
    on HRLD), so a single probe at qmax is not trusted: the scan climbs from Q_START by
    LADDER until every criterion has tripped or qmax is reached, then each first tripping
    step is bisected (assumed monotone within one step) to 1 % or 0.1 fC, whichever is
    looser. One probe answers every criterion, so the criteria share runs. Returns the
    upper bracket, or None when nothing up to qmax trips it. `known` holds (q, result) pairs
    already simulated; they are reused when the scan lands on them.
    """
    seen = {q: r for q, r in known}
    lo = {n: 0.0 for n in names}
    br: dict[str, list[float] | None] = {n: None for n in names}
    q = min(Q_START, qmax)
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
        q = min(q * LADDER, qmax)

    def width(n):
        a, b = br[n]
        return b - a - max(TOL_REL * b, TOL_ABS)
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
    return {n: (br[n][1] if br[n] else None) for n in names}


def run_corner(cfg: dict) -> dict:
    """Worker: every injection of one corner in one ngspice session."""
    c = spice.corner(cfg["corner"])
    t0 = time.time()
    wd = spice.run_dir(Path(cfg["build"]), f"inject-{cfg['cell']}-{c.name}", cfg.get("pdk_root"))
    sub = read_cell(Path(cfg["netlist"]), cfg["cell"])
    nodes = cfg["nodes"]
    refs = [spice.node_ref(INST, n, sub.ports) for n in nodes]
    deck = wd / "inject.cir"
    write_deck(deck, Path(cfg["netlist"]).read_text(), sub, refs, c, cfg["tau_r"], cfg["tau_f"],
               cfg.get("pdk_root"))
    sess = spice.Session(wd, cfg.get("pdk_root"))
    sess.load(deck)
    sim = Sim(sess, refs, c.vdd, cfg["tau_r"], cfg["tau_f"])
    qmax = cfg["qmax"]
    states = (1, 0)
    levels = {s: sim.baseline(s) for s in states}
    pairs = list(itertools.combinations(range(len(nodes)), 2)) if cfg["pairs"] == "all" else []
    bisect_on = not cfg["check_only"]
    # the pair check needs flip charges: measured here unless given (--flips) or fixed
    snu = ["flip", "crit"] if bisect_on else [] if (cfg["pair_charge"] or cfg["flips"]) else ["flip"]
    n_tasks = (len(nodes) if snu else 0) + len(pairs)
    done = 0

    def tick(what):
        nonlocal done
        done += 1
        print(f"inject {cfg['cell']} {c.name}: {done}/{n_tasks} {what} "
              f"({sim.runs} runs, {time.time() - t0:.0f} s)", file=sys.stderr, flush=True)

    res_nodes = []
    for k, n in enumerate(nodes):
        row = {"node": n, "level": {s: levels[s][refs[k]] for s in states}, "flip": {}, "crit": {}}
        if snu:
            for s in states:
                b = bisect(lambda q: sim.run(s, {k: q}), qmax, snu)
                for key in snu:
                    row[key][s] = b[key]
            tick(n)
        res_nodes.append(row)

    def worst(d):   # the weaker stored value decides; None = nothing up to qmax
        v = [x for x in d.values() if x is not None]
        return min(v) if v else None

    def surely_flips(k):   # charge that flips the node in both states (qmax if none does)
        v = list(res_nodes[k]["flip"].values()) if snu else cfg["flips"].get(nodes[k])
        return qmax if not v or None in v else max(v)

    res_pairs = []
    for a, b in pairs:
        if cfg["pair_charge"]:
            qc = cfg["pair_charge"]
        else:
            qc = 1.2 * max(surely_flips(a), surely_flips(b))
        row = {"pair": [nodes[a], nodes[b]], "q_check": qc, "recovered": {}, "upset": {}, "crit": {}}
        for s in states:
            r = sim.run(s, {a: qc, b: qc})
            row["recovered"][s] = not r["wrong"]
            if bisect_on:
                bb = bisect(lambda q: sim.run(s, {a: q, b: q}), qmax, ["wrong", "crit"], [(qc, r)])
                row["upset"][s], row["crit"][s] = bb["wrong"], bb["crit"]
        tick(f"{nodes[a]}+{nodes[b]}")
        res_pairs.append(row)

    for row in res_nodes:
        row["flip_min"], row["crit_min"] = worst(row["flip"]), worst(row["crit"])
    for row in res_pairs:
        row["upset_min"], row["crit_min"] = worst(row["upset"]), worst(row["crit"])
        row["recovered_all"] = all(row["recovered"].values())
    return {"cell": cfg["cell"], "corner": c.name, "model": c.lib, "vdd": c.vdd, "temp": c.temp,
            "netlist": str(cfg["netlist"]), "tau_rise": cfg["tau_r"], "tau_fall": cfg["tau_f"],
            "qmax": qmax, "nodes": res_nodes, "pairs": res_pairs, "runs": sim.runs,
            "seconds": round(time.time() - t0, 1), "rundir": str(wd)}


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


def write_report(res: dict, out: Path, stem: str, spacing: dict) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    qmax = fc(res["qmax"])
    md = [f"# Charge injection: {res['cell']} at {res['corner']}",
          "",
          f"Netlist ({res.get('netlist_kind', 'schematic')}) `{res['netlist']}`; "
          f"pair spacing from {('`' + res['layout'] + '`') if res.get('layout') else 'no layout'}; "
          f"{res['model']}, {res['vdd']} V, {res['temp']:g} C; "
          f"double-exponential current, tau_rise {res['tau_rise'] * 1e12:g} ps, "
          f"tau_fall {res['tau_fall'] * 1e12:g} ps; charges in fC, searched up to {qmax} fC "
          f"('none' = nothing up to that). Hold mode, stored 1 and stored 0. "
          f"{res['runs']} transients in {res['seconds']} s.",
          "",
          "## Single nodes",
          "",
          "| node | flip (1) | flip (0) | crit (1) | crit (0) |",
          "| --- | --- | --- | --- | --- |"]
    for r in res["nodes"]:
        f, c = r["flip"], r["crit"]
        md.append(f"| {r['node']} | {fc(f.get(1), 1 in f)} | {fc(f.get(0), 0 in f)} | "
                  f"{fc(c.get(1), 1 in c)} | {fc(c.get(0), 0 in c)} |")
    if res["pairs"]:
        md += ["", "## Pairs", "",
               "Each node of the pair gets `q_check` (1.2 x the larger flip charge of the two unless "
               "fixed); recovered = latch ends right for both stored values. upset = ends wrong; "
               "crit = ends wrong or Q glitches past VDD/2 (min over stored values).", "",
               "| pair | spacing um | q_check | recovered | upset | crit |",
               "| --- | --- | --- | --- | --- | --- |"]
        for r in res["pairs"]:
            sp = spacing.get(tuple(r["pair"]))
            md.append(f"| {'+'.join(r['pair'])} | {'' if sp is None else f'{sp:.2f}'} | "
                      f"{fc(r['q_check'])} | {'yes' if r['recovered_all'] else 'NO'} | "
                      f"{fc(r['upset_min'], bool(r['upset']))} | {fc(r['crit_min'], bool(r['crit']))} |")
    paths = [out / f"{stem}.md", out / f"{stem}.json"]
    kit.atomic_write(paths[0], "\n".join(md) + "\n")
    kit.atomic_write(paths[1], json.dumps(res, indent=1) + "\n")
    if res["pairs"]:
        paths.append(_plot(res, out / f"{stem}.png"))
    return paths


def _plot(res: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pairs = res["pairs"]
    qmax = res["qmax"] * 1e15
    x = range(len(pairs))

    def vals(key):
        return [qmax if r[key] is None else r[key] * 1e15 for r in pairs]
    fig, ax = plt.subplots(figsize=(max(6, 0.35 * len(pairs) + 2), 4))
    for off, key, label in ((-0.2, "upset_min", "upset (ends wrong)"),
                            (0.2, "crit_min", "crit (wrong or Q glitch)")):
        bars = ax.bar([i + off for i in x], vals(key), 0.4, label=label)
        for bar, r in zip(bars, pairs):
            if r[key] is None:      # nothing up to qmax: hatched, not a measured value
                bar.set_hatch("//")
                bar.set_alpha(0.45)
    ax.plot(list(x), [r["q_check"] * 1e15 for r in pairs], "k_", ms=12, label="check charge")
    for i, r in enumerate(pairs):
        if not r["recovered_all"]:
            ax.plot(i, r["q_check"] * 1e15, "rx", ms=9)
    ax.axhline(qmax, color="grey", lw=0.8, ls="--")
    ax.set_xticks(list(x), ["+".join(r["pair"]) for r in pairs], rotation=90, fontsize=7)
    ax.set_ylabel("charge per node (fC)")
    ax.set_title(f"{res['cell']} {res['corner']}: pair critical charge (hatched = none up to Qmax)",
                 fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def summary(res: dict) -> str:
    lines = [f"{res['cell']} {res['corner']} ({res['runs']} runs, {res['seconds']} s)",
             f"  {'node':<10} {'flip fC':>8} {'crit fC':>8}"]
    for r in res["nodes"]:
        # --check-only bisects flips but not crit: '-' then, not 'none'
        lines.append(f"  {r['node']:<10} {fc(r['flip_min'], bool(r['flip'])):>8} "
                     f"{fc(r['crit_min'], bool(r['crit'])):>8}")
    if res["pairs"]:
        bad = [r for r in res["pairs"] if not r["recovered_all"]]
        ups = [r["upset_min"] for r in res["pairs"] if r["upset_min"] is not None]
        lines.append(f"  pairs: {len(res['pairs']) - len(bad)}/{len(res['pairs'])} recovered"
                     + (f"; not: {', '.join('+'.join(r['pair']) for r in bad)}" if bad else "")
                     + (f"; lowest pair upset {fc(min(ups))} fC" if ups else ""))
    return "\n".join(lines)


# ---------------------------------------------------------------- stage


def load_flips(path: str) -> dict[str, list]:
    """node -> flip charges (per stored value) from an earlier inject_<corner>.json."""
    try:
        data = json.loads(Path(path).read_text())
        return {r["node"]: list(r["flip"].values()) for r in data["nodes"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise KeddunError(f"--flips {path}: not an inject report ({e})") from None


def run(args) -> int:
    tau_r = _charge(args.tau_rise, "--tau-rise")
    tau_f = _charge(args.tau_fall, "--tau-fall")
    if tau_f <= tau_r:
        raise KeddunError("--tau-fall must be longer than --tau-rise")
    qmax = _charge(args.qmax, "--qmax")
    pair_q = _charge(args.pair_charge, "--pair-charge") if args.pair_charge else None
    flips = load_flips(args.flips) if args.flips else {}
    build = Path(args.build).resolve()
    pex = build / "cells" / args.name / f"{args.name}.pex.spice"
    if args.netlist or args.schematic or not pex.is_file():
        path = find_netlist(args.name, args.netlist)
        if not args.netlist and not args.schematic:
            gds0 = build / "cells" / args.name / f"{args.name}.gds"
            hint = (f"keddun extract {gds0} {args.name} {gds0.parent} --schematic "
                    f"{gds0.parent / (args.name + '.lvs.sp')}") if gds0.is_file() else "keddun cell, then keddun extract"
            print(f"inject {args.name}: no extracted netlist ({pex}), using the schematic; "
                  f"to extract: {hint}", file=sys.stderr)
    else:
        path = pex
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
    kit.pdk_root()
    base = re.sub(r"_x\d+$", "", sub.name.lower())
    expect = args.expect_dnu if args.expect_dnu is not None else base in DNU_RECOVERABLE
    corners = ["typ", "slow"] if args.corner == "all" else [args.corner]
    cfgs = [{"corner": c, "cell": sub.name, "netlist": str(path.resolve()), "nodes": nodes,
             "pairs": args.pairs, "tau_r": tau_r, "tau_f": tau_f, "qmax": qmax,
             "pair_charge": pair_q, "flips": flips, "check_only": args.check_only, "build": str(build)}
            for c in corners]
    missing = [n for n in nodes if flips and n not in flips]
    if missing:
        raise KeddunError(f"--flips {args.flips}: no flip charge for {', '.join(missing)}")
    print(f"inject {sub.name}: storage nodes {', '.join(nodes)}; corners {', '.join(corners)}",
          file=sys.stderr)
    # libngspice is a process-wide singleton that chdirs: every corner gets its own process
    ctx = multiprocessing.get_context("spawn")
    # one thread per session: parallel single-threaded ngspice beats its own threads, and
    # idle BLAS threads of numpy only burn CPU next to it (the children read this at start)
    saved = {k: os.environ.get(k) for k in THREAD_VARS}
    os.environ.update({k: "1" for k in THREAD_VARS})
    try:
        with ctx.Pool(len(cfgs)) as pool:
            results = pool.map(_in_worker, cfgs)
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    for r in results:
        if "error" in r:
            raise KeddunError(r["error"])
    out = Path(args.out) if args.out else build / "cells" / sub.name
    # one report name whatever the netlist (keddun table reads inject_<corner>.json); the
    # report says which netlist it used
    stem = "inject"
    if args.gds:
        gds = Path(args.gds)
        if not gds.is_file():
            raise KeddunError(f"--gds: no such file {gds}")
        lvsdb = Path(args.lvsdb) if args.lvsdb else find_lvsdb(gds)
    else:
        gds, lvsdb = default_layout(sub.name, build)
        if args.lvsdb:
            lvsdb = Path(args.lvsdb)
    spacing = node_spacing(gds, sub.name, lvsdb, nodes)
    status = 0
    for res in results:
        res["netlist_kind"] = "extracted" if ".pex." in path.name else "schematic"
        res["layout"] = str(gds) if spacing else None
        for r in res["pairs"]:
            r["spacing_um"] = spacing.get(tuple(r["pair"]))
        files = write_report(res, out, f"{stem}_{res['corner']}", spacing)
        print(summary(res))
        print(f"  report: {files[0]}")
        bad = [r for r in res["pairs"] if not r["recovered_all"]]
        if expect and bad:
            print(f"keddun inject: {sub.name} is documented DNU-recoverable but {len(bad)} pair(s) "
                  f"did not recover at {res['corner']}", file=sys.stderr)
            status = 1
    return status


# ---------------------------------------------------------------- summary over cells


def summary_rows(report: Path) -> dict:
    """The headline numbers of one inject_<corner>.json (charges in fC, spacing in um)."""
    res = json.loads(Path(report).read_text())

    def low(vals):
        v = [x for x in vals if x is not None]
        return min(v) if v else None
    pairs = res["pairs"]
    sp = [(r.get("spacing_um"), "+".join(r["pair"])) for r in pairs if r.get("spacing_um") is not None]
    return {"cell": res["cell"], "corner": res["corner"],
            "netlist": res.get("netlist_kind", "extracted" if ".pex." in res["netlist"] else "schematic"),
            "flip": low(r["flip_min"] for r in res["nodes"]),
            "node_crit": low(r["crit_min"] for r in res["nodes"]),
            "pair_crit": low(r["crit_min"] for r in pairs),
            "recovered": f"{sum(r['recovered_all'] for r in pairs)}/{len(pairs)}",
            "spacing": min(sp) if sp else None,
            "searched": bool(res["nodes"] and res["nodes"][0]["crit"]),
            "qmax": res["qmax"], "seconds": res["seconds"]}


def summary_table(reports: list[Path]) -> str:
    """Markdown table of summary_rows over reports (one row per cell and corner)."""
    lines = ["| cell | corner | netlist | min flip fC | min node Qcrit fC | min pair Qcrit fC | "
             "pairs recovered | closest pair um | run s |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for p in reports:
        r = summary_rows(p)
        ran = r["searched"]
        sp = "-" if r["spacing"] is None else f"{r['spacing'][0]:.2f} ({r['spacing'][1]})"
        lines.append(f"| {r['cell']} | {r['corner']} | {r['netlist']} | {fc(r['flip'])} | "
                     f"{fc(r['node_crit'], ran)} | {fc(r['pair_crit'], ran)} | {r['recovered']} | "
                     f"{sp} | {r['seconds']} |")
    return "\n".join(lines) + "\n"
