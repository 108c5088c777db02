"""`keddun table`: every latch beside the kit's sg13g2_dlhq_1 and every flip-flop beside its
sg13g2_dfrbp_1 -- delay, area, power, DAPP, Qcrit and the DNU figures -- then which cell is the
smallest and which the fastest that recovers from every DNU at a required charge; and every logic
gate beside the kit's cell of the same function, from the two Liberty files.

One bench for all (ours and the kit's): delay at a stated input slew and load -- D->Q
(50 %->50 %, mean of rise and fall) of a transparent latch, CLK->Q of a flip-flop -- and average
supply power with the clock at FREQ and D changing every other cycle (activity 0.5), on the
extracted netlist where one exists (build/cells/NAME/NAME.pex.spice, build/ref/KIT/KIT.pex.spice),
else the schematic, and the table says which. DAPP = delay x area x power (the paper's Table 2
metric). The radiation figures (Qcrit, the all-pair DNU ceiling with its weakest pair and that
pair's spacing in the GDS, the Q-only ceiling, the permanent-upset charge) come from the committed
data/dnu_ceiling.json (`keddun inject --record`), never from a study output that `make` does not
make, so a clean clone's `make` writes the same table (build/views/report/compare.md, committed as
report/compare.md by `make views-commit`); recoverability from `keddun logic`.
The published ordering (the HRLD paper, Tables 1 and 2) is printed beside ours, compared, never
gated.
"""
from __future__ import annotations

import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import KeddunError
from . import logic
from .catalog import family_of, netlist_cells
from .kit import atomic_write, kit_path, scratch
from .netlist import parse_file, parse_text, subckt_block
from .spice import corner, deck_cell_text, model_lines, run_batch, run_dir

REF = "sg13g2_dlhq_1"
KIT_FF = "sg13g2_dfrbp_1"     # every flip-flop stands beside it, as every latch beside REF
REFS = {"latch": REF, "ff": KIT_FF}
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIB = {"typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
           "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
SLEW_PS = 31.0      # 0-100 % ramp of D and the clock (~ the kit's first 20-80 % slew index, 18.6 ps)
LOAD_FF = 5.0
FREQ_MHZ = 100.0
# the corners the ranked answer needs: a cell recovers from every DNU at both, or it does not qualify
RANK_CORNERS = ("typ", "slow")
# The HRLD paper, Table 2 (22 nm, 0.8 V, HSPICE): the rows of latches we also build.
# delay ps, area 1e4 nm2, power uW, DAPP x1e2 -- orderings only are compared.
PAPER_TABLE2 = {"rfc": {"delay_ps": 3.09, "area_um2": 4.64, "power_uw": 0.44, "dapp": 0.06},
                "hrld": {"delay_ps": 2.50, "area_um2": 6.62, "power_uw": 2.75, "dapp": 0.46}}
# The HRLD paper, Table 1: DNU recoverable, for the same rows
PAPER_DNU_RECOVERABLE = {"rfc": False, "hrld": True}


def _stimulus(kind: str, v: float, s: float, T: float):
    """(clock PWL, D PWL, RESET_B PWL, end ns, the delay's trigger node, its rise and fall
    occurrences). A latch: GATE high, D rises at 1 ns and falls at 3 ns (D->Q). A flip-flop:
    RESET_B low until 0.3 ns (Q starts at 0), D rises at 0.5 ns, CLK rises at 1.5 ns (Q rises),
    D falls at 3 ns, CLK rises at 4 ns (Q falls). Power, from 6 ns on: the clock with period T,
    D toggling once per two periods half a period away from the capturing edge."""
    if kind == "latch":
        ck = ["0 {0}".format(v), f"6n {v}"]
        d = ["0 0", "1n 0", f"{1 + s:.4f}n {v}", f"3n {v}", f"{3 + s:.4f}n 0"]
        trig, occ = "d", (1, 1)
    else:
        ck = ["0 0", "1.5n 0", f"{1.5 + s:.4f}n {v}", f"2.5n {v}", f"{2.5 + s:.4f}n 0",
              f"4n 0", f"{4 + s:.4f}n {v}", f"5n {v}", f"{5 + s:.4f}n 0", "6n 0"]
        d = ["0 0", "0.5n 0", f"{0.5 + s:.4f}n {v}", f"3n {v}", f"{3 + s:.4f}n 0"]
        trig, occ = "ck", (1, 2)
    rb = ["0 0", "0.3n 0", f"{0.3 + s:.4f}n {v}"]
    # a latch's GATE falls at t + T/2 (it holds) and rises at t + T (transparent); a flip-flop's
    # CLK rises (captures) at t + T/2 and falls at t + T; D moves at t + 0.75 T either way
    hi, lo = (0, v) if kind == "latch" else (v, 0)
    lvl, t = 0, 6.0
    for k in range(8):
        ck += [f"{t + T / 2:.4f}n {lo}", f"{t + T / 2 + s:.4f}n {hi}", f"{t + T:.4f}n {hi}",
               f"{t + T + s:.4f}n {lo}"]
        if k % 2 == 0:
            tt = t + 0.75 * T
            d += [f"{tt:.4f}n {lvl * v}", f"{tt + s:.4f}n {(1 - lvl) * v}"]
            lvl = 1 - lvl
        t += T
    return ck, d, rb, t, trig, occ


def _bench(job):
    name, text, kind, corner_name, build = job
    # connect by name: an extracted subckt lists its ports in its own order
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise KeddunError(f"table bench: no subckt {name} in its netlist")
    ports = [t for t in m.group(1).split() if "=" not in t]
    conn = {"D": "d", "GATE" if kind == "latch" else "CLK": "ck", "Q": "q", "Q_N": "qn",
            "RESET_B": "rb", "VDD": "vdd", "VSS": "0"}
    odd = [p for p in ports if p.upper() not in conn]
    if odd:
        raise KeddunError(f"table bench: {name} ({kind}) has pins {', '.join(odd)} the bench does not drive")
    c = corner(corner_name)
    wd = run_dir(Path(build), f"table-{name}-{c.name}")
    v = c.vdd
    ck, d, rb, t, trig, (nr, nf) = _stimulus(kind, v, SLEW_PS * 1e-3, 1e3 / FREQ_MHZ)
    deck = [f"* table bench {name} {c.name}", model_lines(c), deck_cell_text(text),
            f"Vdd vdd 0 {v}", f"Vck ck 0 PWL({' '.join(ck)})", f"Vd d 0 PWL({' '.join(d)})",
            *([f"Vrb rb 0 PWL({' '.join(rb)})"] if any(p.upper() == "RESET_B" for p in ports) else []),
            f"Cl q 0 {LOAD_FF}f", f"Xdut {' '.join(conn[p.upper()] for p in ports)} {name}",
            ".option method=gear", f".tran 10p {t:.4f}n",
            f".measure tran tr trig v({trig}) val={v / 2} rise={nr} targ v(q) val={v / 2} rise=1",
            f".measure tran tf trig v({trig}) val={v / 2} {'fall' if kind == 'latch' else 'rise'}={nf} "
            f"targ v(q) val={v / 2} fall=1",
            f".measure tran iavg avg i(Vdd) from=6n to={t:.4f}n", ".end"]
    log = run_batch("\n".join(deck) + "\n", wd)
    out = {}
    for k in ("tr", "tf", "iavg"):
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise KeddunError(f"table bench of {name} ({c.name}) measured no {k}: see {wd}")
        out[k] = float(m.group(1))
    return {"delay_ps": (out["tr"] + out["tf"]) / 2 * 1e12, "power_uw": -out["iavg"] * v * 1e6}


def _lef_area(lef: Path, cell: str) -> float | None:
    if not lef.exists():
        return None
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return float(m.group(1)) * float(m.group(2)) if m else None


def kit_lib_delay(corner_name: str, cell: str = REF, related: str = "D") -> float | None:
    """A kit cell's `related`->Q delay from the kit's Liberty (mean of cell_rise and cell_fall
    at its first slew index and LOAD_FF): ps. D for dlhq_1, CLK for dfrbp_1."""
    text = kit_path(KIT_LIB[corner_name]).read_text()
    m = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)(.*?)\n\s*cell\s*\(", text, re.S)
    if not m:
        return None
    # pin Q only (dfrbp_1 has Q_N with arcs of its own)
    pq = re.search(r"\bpin\s*\(\s*\"?Q\"?\s*\)(.*?)(?=\bpin\s*\(|\Z)", m.group(1), re.S)
    body = pq.group(1) if pq else ""
    vals = []
    for arc in re.finditer(rf"related_pin\s*:\s*\"{related}\"(.*?)(?=related_pin|\Z)", body, re.S):
        for kind in ("cell_rise", "cell_fall"):
            t = re.search(kind + r".*?index_2\s*\(\"([^\"]+)\"\).*?values\s*\(\s*\\?\s*\"([^\"]+)\"",
                          arc.group(1), re.S)
            if t:
                loads = [float(x) for x in t.group(1).split(",")]
                row = [float(x) for x in t.group(2).split(",")]
                vals.append(float(np.interp(LOAD_FF * 1e-3, loads, row)) * 1e3)
        if vals:
            break
    return sum(vals) / len(vals) if len(vals) == 2 else None


def kit_cell(cdl: Path, cell: str):
    """One subckt of the kit's CDL, read at run time (never copied), as a Library with .text."""
    block = subckt_block(cdl, cell)
    lib = parse_text(block, cdl)
    lib.text = block + "\n"
    return lib


# ---------------------------------------------------------------- the stated DNU figures


def dnu_data(path=None) -> dict:
    """data/dnu_ceiling.json (or `path`) read and checked for shape: a missing or garbled file is
    a one-line error (never an empty table that would print every figure n/a)."""
    from . import inject
    p = Path(path or inject.TABLE)
    data = inject.stated_table(p)
    data["path"] = str(p)
    # every entry read once here, so a garbled figure stops a stage before it writes anything
    for cell, per in data["cells"].items():
        for k in per:
            dnu_figures(data, cell, k)
    return data


def qcrit(nodes: dict) -> tuple[float | None, str | None]:
    """The cell's Qcrit: the smallest flip charge over its storage nodes, with its node
    ((None, None): no node flipped up to the search's top)."""
    flips = [(v, n) for n, v in nodes.items() if v is not None]
    return min(flips) if flips else (None, None)


def _num(where: str, key: str, x, none_ok=False):
    if x is None and none_ok:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)) or x != x:
        raise KeddunError(f"{where}: {key} = {x!r} is not a number")
    return float(x)


def _pair(where: str, key: str, x) -> list[str]:
    if not (isinstance(x, list) and len(x) == 2 and all(isinstance(n, str) for n in x)):
        raise KeddunError(f"{where}: {key} = {x!r} is not a pair of nodes")
    return x


def _check_parts(where: str, e: dict) -> None:
    """Q's wrong times and a flip-flop's per-phase figures: the shape the report reads."""
    wrong = e.get("q_wrong") or []
    if not isinstance(wrong, list) or not all(isinstance(w, dict) for w in wrong):
        raise KeddunError(f"{where}: q_wrong is not a list of strikes")
    for i, w in enumerate(wrong):
        _pair(where, f"q_wrong[{i}].pair", w.get("pair"))
        _num(where, f"q_wrong[{i}].wrong_ns", w.get("wrong_ns"))
        _num(where, f"q_wrong[{i}].back_ns", w.get("back_ns"), True)
    phases = e.get("phases") or {}
    if not isinstance(phases, dict) or not all(isinstance(p, dict) for p in phases.values()):
        raise KeddunError(f"{where}: phases is not phase -> figures")
    for ph, p in phases.items():
        for k in ("fc", "q_only_fc", "permanent_fc"):
            _num(where, f"phases.{ph}.{k}", p.get(k))
        for k in ("fail_fc", "permanent_fail_fc"):
            _num(where, f"phases.{ph}.{k}", p.get(k), True)
        _pair(where, f"phases.{ph}.pair", p.get("pair"))


def dnu_figures(data: dict, cell: str, corner_name: str) -> dict:
    """One cell's radiation figures at one corner as data/dnu_ceiling.json states them, each
    None when not stated, with `why` the reason (None: every figure there). A figure of the
    wrong type is a one-line error naming the file, cell, corner and key."""
    e = data["cells"].get(cell, {}).get(corner_name)
    if e is None:
        return {"why": "not measured"}
    where = f"{data.get('path', 'data/dnu_ceiling.json')}: {cell} {corner_name}"
    n = lambda k, none_ok=False: _num(where, k, e.get(k), none_ok)     # noqa: E731
    f = {"why": None, "ceiling_fc": n("ceiling_fc"), "fail_fc": n("fail_fc", True),
         "window_ns": n("window_ns"), "qmax_fc": n("qmax_fc"), "pair": _pair(where, "pair", e.get("pair")),
         "case": e.get("case"), "spacing_um": n("spacing_um", True), "q_only_fc": n("q_only_fc"),
         "q_only_pair": _pair(where, "q_only_pair", e.get("q_only_pair")),
         "q_glitch_fc": n("q_glitch_fc", True), "netlist": e.get("netlist"), "runs": e.get("runs"),
         "tau_ps": e.get("tau_ps")}
    f["ceiling_top"] = f["fail_fc"] is None          # no pair failed up to the search's top
    f["q_only_top"] = f["q_only_fc"] >= f["qmax_fc"] * 0.999
    # issue 28's figures: absent from an entry recorded before it
    new = "nodes" in e and "permanent_fc" in e
    if not new:
        f.update(qcrit_fc=None, qcrit_node=None, permanent_fc=None, permanent_top=None,
                 permanent_pair=None, q_wrong=[], failing_at={}, phases={},
                 why="recorded before issue 28 (no single-node, long-window or Q-wrong figures)")
        return f
    nodes = e["nodes"]
    if not isinstance(nodes, dict) or not all(isinstance(v, dict) for v in nodes.values()):
        raise KeddunError(f"{where}: nodes is not node -> figures")
    flips = {k: _num(where, f"nodes.{k}.flip_fc", v.get("flip_fc"), True) for k, v in nodes.items()}
    q, node = qcrit(flips)
    stated = n("qcrit_fc", True)
    # the entry states Qcrit beside the node figures it is the minimum of: a file where the two
    # disagree (beyond their common 3-decimal rounding) is damaged
    if (stated is None) != (q is None) or (q is not None and abs(stated - q) > 1.5e-3):
        raise KeddunError(f"{where}: qcrit_fc = {stated!r} is not the smallest node flip charge "
                          f"({q!r}, {node}): the file is damaged")
    fa = e.get("failing_at") or {}
    if not isinstance(fa, dict) or not all(isinstance(v, list) and all(isinstance(x, str) for x in v)
                                           for v in fa.values()):
        raise KeddunError(f"{where}: failing_at is not charge -> pairs")
    _check_parts(where, e)
    f.update(qcrit_fc=q, qcrit_node=node, nodes_studied=bool(nodes),
             permanent_fc=n("permanent_fc"), permanent_fail_fc=n("permanent_fail_fc", True),
             permanent_pair=e.get("permanent_pair"), long_window_ns=n("long_window_ns"),
             q_wrong=e.get("q_wrong") or [], failing_at=fa, phases=e.get("phases") or {})
    f["permanent_top"] = f["permanent_fail_fc"] is None
    if not nodes:
        f["why"] = "no single-node study recorded"
    return f


def fmt_fc(x, top=False) -> str:
    """A charge in fC at the 0.25 fC resolution's precision ('>=' when nothing failed up to the
    search's top); n/a when not stated."""
    return "n/a" if x is None else f"{'>=' if top else ''}{x:.2f}"


def dnu_cells(f: dict) -> list[str]:
    """The radiation columns of a table row: Qcrit (node), DNU ceiling, weakest pair (case), its
    spacing, Q-only ceiling, permanent-upset charge."""
    if f.get("ceiling_fc") is None:
        return ["n/a"] * 6
    if f.get("qcrit_fc") is not None:
        qc = f"{f['qcrit_fc']:.2f} ({f['qcrit_node']})"
    else:
        qc = "none flipped" if f.get("nodes_studied") else "n/a"
    from . import inject
    ceil = fmt_fc(f["ceiling_fc"], f["ceiling_top"])
    if abs(f["window_ns"] - inject.WINDOW * 1e9) > 1e-6:
        ceil += f" @{f['window_ns']:g}ns"
    top = f["ceiling_top"]
    return [qc, ceil, "none failed" if top else f"{'+'.join(f['pair'])} ({f['case']})",
            "-" if top else ("n/a" if f["spacing_um"] is None else f"{f['spacing_um']:.2f}"),
            fmt_fc(f["q_only_fc"], f["q_only_top"]), fmt_fc(f["permanent_fc"], f["permanent_top"])]


# ---------------------------------------------------------------- benches and rows


def _logic_summary(lib, name: str, kind: str) -> dict:
    """`keddun logic`'s verdicts; a flip-flop's in both hold phases (each must hold)."""
    try:
        if kind == "ff":
            ss = [logic.analyse(lib, name, clock=ck)["summary"] for ck in (1, 0)]
            return {k: all(s[k] for s in ss) for k in ss[0]}
        return logic.analyse(lib, name)["summary"]
    except KeddunError as e:
        return {"error": str(e)}


def rows(cells_dir="cells", build=Path("build"), corners=("typ",), jobs=None, cells=None, table=None):
    """One row per cell and corner: our latches, sg13g2_dlhq_1, our flip-flops, sg13g2_dfrbp_1
    (a kit cell only when one of ours of its kind is in the table)."""
    data = dnu_data(table)          # first: a missing or garbled file costs no simulation
    nc = netlist_cells(cells_dir)
    ours = cells or [c for c in sorted(nc) if family_of(c).kind in REFS]
    cdl = kit_path(KIT_CDL)
    entries = []                    # (name, kind, netlist text, which netlist, area, Library)
    for kind, ref in REFS.items():
        mine = [c for c in ours if family_of(c).kind == kind]
        if not mine:
            continue
        for c in mine:
            pex = build / "cells" / c / f"{c}.pex.spice"
            entries.append((c, kind, pex.read_text() if pex.exists() else nc[c].read_text(),
                            "extracted" if pex.exists() else "schematic",
                            _lef_area(build / "cells" / c / f"{c}.lef", c), parse_file(nc[c])))
        rpex = build / "ref" / ref / f"{ref}.pex.spice"
        rlib = kit_cell(cdl, ref)
        entries.append((ref, kind, rpex.read_text() if rpex.exists() else rlib.text,
                        "extracted" if rpex.exists() else "schematic", _lef_area(kit_path(KIT_LEF), ref), rlib))
    # the benches' decks go to a folder of this run's own, removed when every bench has run
    # (kept, and named, when one fails)
    with scratch(build / "spice", "table") as tmp:
        res = _benches([(e[0], e[2], e[1], k, str(tmp)) for e in entries for k in corners], jobs)
    out = []
    for name, kind, _, src, area, lib in entries:
        summ = _logic_summary(lib, name, kind)
        for k in corners:
            b = res[(name, k)]
            kit_delay = (kit_lib_delay(k, name, "D" if kind == "latch" else "CLK")
                         if name == REFS[kind] and k in KIT_LIB else None)
            out.append({"cell": name, "kind": kind, "ref": REFS[kind], "corner": k, "netlist": src,
                        "area_um2": area, **b, "dapp": b["delay_ps"] * (area or float("nan")) * b["power_uw"],
                        "dnu": dnu_figures(data, name, k), "logic": summ, "kit_lib_delay_ps": kit_delay})
    return out


def _benches(work: list, jobs) -> dict:
    """(cell, corner) -> _bench's figures, the benches run in a process pool. A failure or an
    interrupt cancels the benches not started and waits for the running ones (kit.on_signals
    has their simulators killed on an interrupt) before the scratch folder is judged."""
    res = {}
    ex = ProcessPoolExecutor(max_workers=jobs)
    try:
        for i, (w, r) in enumerate(zip(work, ex.map(_bench, work)), 1):
            print(f"table: bench {i}/{len(work)} {w[0]} {w[3]}", file=sys.stderr)
            res[(w[0], w[3])] = r
    finally:
        ex.shutdown(wait=True, cancel_futures=True)
    return res


# ---------------------------------------------------------------- the ranked answer


def ranking(rs: list[dict], charges=None) -> dict:
    """Per kind (latch, ff) and required charge per node: the cells that recover from every DNU
    at every RANK_CORNERS corner (all-pair ceiling, recovery window inject.WINDOW, at least the
    charge at each), the smallest of them (area) and the fastest (the slower of its delays over
    those corners); and per cell that cannot qualify, the corners without a measured ceiling."""
    from . import inject
    by: dict[str, dict] = {}
    for r in rs:
        by.setdefault(r["cell"], {})[r["corner"]] = r
    out = {}
    for kind in REFS:
        cells = sorted(c for c, per in by.items() if next(iter(per.values())).get("kind") == kind)
        if not cells:
            continue
        missing = {}
        for c in cells:
            why = []
            for k in RANK_CORNERS:
                f = (by[c].get(k) or {}).get("dnu") or {}
                if k not in by[c]:
                    why.append(f"{k} not benched")
                elif f.get("ceiling_fc") is None:
                    why.append(f"{k} not measured")
                elif abs(f["window_ns"] - inject.WINDOW * 1e9) > 1e-6:
                    why.append(f"{k} stated for a {f['window_ns']:g} ns window")
            if why:
                missing[c] = why
        per_q = []
        for q in charges or inject.FAIL_LIST_FC:
            ok = [c for c in cells if c not in missing
                  and all(by[c][k]["dnu"]["ceiling_fc"] >= q for k in RANK_CORNERS)]
            sized = [c for c in ok if by[c][RANK_CORNERS[0]]["area_um2"] is not None]
            timed = [c for c in ok if all(by[c][k]["delay_ps"] is not None for k in RANK_CORNERS)]
            per_q.append({"charge_fc": q, "qualify": ok,
                          "smallest": min(sized, key=lambda c: (by[c][RANK_CORNERS[0]]["area_um2"], c), default=None),
                          "fastest": min(timed, key=lambda c: (max(by[c][k]["delay_ps"] for k in RANK_CORNERS), c),
                                         default=None)})
        out[kind] = {"charges": per_q, "missing": missing}
    return out


def ranking_markdown(rs: list[dict], corners) -> list[str]:
    from . import inject
    L = ["## Which cell recovers from every DNU at a required charge", "",
         "A cell qualifies at a charge per node when its all-pair DNU ceiling (every pair of storage "
         "nodes, both stored values, every clock phase, recovery judged "
         f"{inject.WINDOW * 1e9:g} ns after the strike, as data/dnu_ceiling.json states it) is at least "
         f"that charge at {' and at '.join(RANK_CORNERS)}. Of the qualifying cells: the smallest by "
         "area and the fastest by the slower of its delays at those corners (the bench above). A cell "
         "without a measured ceiling at either corner cannot qualify.", ""]
    if not all(k in corners for k in RANK_CORNERS):
        return L + [f"Not ranked: the ranking needs the benches at {' and '.join(RANK_CORNERS)}; this "
                    f"table ran {', '.join(corners)}.", ""]
    rk = ranking(rs)
    row = {(r["cell"], r["corner"]): r for r in rs}
    names = {"latch": f"Latches (and {REF})", "ff": f"Flip-flops (and {KIT_FF})"}
    for kind, got in rk.items():
        L += [f"### {names[kind]}", "",
              "| charge per node fC | recover at " + " and ".join(RANK_CORNERS) + " | smallest | area um2 "
              "| fastest | delay ps " + " / ".join(RANK_CORNERS) + " |", "|---|---|---|---|---|---|"]
        for g in got["charges"]:
            s, t = g["smallest"], g["fastest"]
            area = "" if s is None else f"{row[(s, RANK_CORNERS[0])]['area_um2']:.2f}"
            dl = "" if t is None else " / ".join(f"{row[(t, k)]['delay_ps']:.1f}" for k in RANK_CORNERS)
            # 'none': no cell qualifies; n/a: some do, but none has the figure to rank it by
            na = "n/a" if g["qualify"] else "none"
            L.append(f"| {g['charge_fc']:g} | {', '.join(g['qualify']) or 'none'} | {s or na} | {area} "
                     f"| {t or na} | {dl} |")
        L.append("")
        if got["missing"]:
            L += ["Cannot qualify (no measured all-pair ceiling): " + "; ".join(
                f"{c} ({', '.join(w)})" for c, w in got["missing"].items()) + ".", ""]
    if "latch" in rk:
        L += _paper_ranking(rs)
    return L


def _paper_ranking(rs: list[dict]) -> list[str]:
    """The ranked answer beside the HRLD paper's: of the latches we also build (RFC, HRLD), its
    Table 1 has only HRLD recovering from every DNU, so its pick is HRLD at any charge (it states
    none); Table 2 has RFC smaller and HRLD faster. Ours: the same ranking over our X1 of those
    two. Compared, never gated."""
    rec = [c for c, v in PAPER_DNU_RECOVERABLE.items() if v]
    size = lambda c: PAPER_TABLE2[c]["area_um2"]        # noqa: E731
    fast = lambda c: PAPER_TABLE2[c]["delay_ps"]        # noqa: E731
    pick_s, pick_f = min(rec, key=size), min(rec, key=fast)
    ours = [f"{c}_x1" for c in PAPER_TABLE2]
    L = ["Against the HRLD paper (compared, not gated): of the latches we also build, its Table 1 has "
         f"only {', '.join(c.upper() for c in rec)} recovering from every DNU, so it would pick "
         f"{pick_s.upper()} as the smallest and {pick_f.upper()} as the fastest at any charge (it states "
         f"none); its Table 2 has {min(PAPER_TABLE2, key=size).upper()} smaller and "
         f"{min(PAPER_TABLE2, key=fast).upper()} faster. Ours, the same ranking over {' and '.join(ours)}:", "",
         "| charge per node fC | paper: smallest / fastest | ours: recover | smallest | fastest | |",
         "|---|---|---|---|---|---|"]
    got = ranking([r for r in rs if r["cell"] in ours]).get("latch")
    if not got:
        return []
    for g in got["charges"]:
        if any(c in got["missing"] or c not in {r["cell"] for r in rs} for c in ours):
            L.append(f"| {g['charge_fc']:g} | {pick_s} / {pick_f} | n/a (not measured) | n/a | n/a | |")
            continue
        s, f = g["smallest"], g["fastest"]
        agree = (s or "").removesuffix("_x1") == pick_s and (f or "").removesuffix("_x1") == pick_f
        L.append(f"| {g['charge_fc']:g} | {pick_s} / {pick_f} | {', '.join(g['qualify']) or 'none'} "
                 f"| {s or 'none'} | {f or 'none'} | {'agrees' if agree else 'differs'} |")
    return L + [""]


# ---------------------------------------------------------------- the report


def _why_lines(here: list[dict], corner_name: str) -> list[str]:
    """Why a row's radiation figures read n/a, one line per reason."""
    why: dict[str, list[str]] = {}
    for r in here:
        w = (r.get("dnu") or {}).get("why")
        if w:
            why.setdefault(w, []).append(r["cell"])
    out = []
    for w, cs in why.items():
        if w == "not measured":
            out.append(f"n/a, not measured: {', '.join(cs)} -- data/dnu_ceiling.json states no {corner_name} "
                       "figures for them (`keddun inject NAME --pairs all --corner typ,slow --record` not run "
                       "on their extracted netlists).")
        else:
            out.append(f"{', '.join(cs)}: Qcrit and the permanent-upset charge n/a, {w}.")
    return out + [""] if out else []


def markdown(rs, corners) -> str:
    from . import inject

    def f(x, p=1):
        if isinstance(x, bool):
            return "yes" if x else "NO"
        # no figure (None) or none computable (NaN: a DAPP without an area) prints n/a
        return "n/a" if x is None or x != x else (x if isinstance(x, str) else f"{x:.{p}f}")
    L = ["# Latch and flip-flop comparison", "",
         f"Bench: D and clock ramps {SLEW_PS:g} ps (0-100 %), load {LOAD_FF:g} fF; delay = mean of rise and "
         f"fall, D->Q of a transparent latch, CLK->Q of a flip-flop (RESET_B high); power = average supply "
         f"power with the clock (GATE, CLK) at {FREQ_MHZ:g} MHz and D changing every other cycle (activity "
         f"0.5); DAPP = delay x area x power. Ratios (x) are to {REF} for a latch and to {KIT_FF} for a "
         f"flip-flop, measured with the same bench ({KIT_FF} drives Q_N as well, unloaded).", "",
         "Radiation figures, as data/dnu_ceiling.json states them (`keddun inject NAME --pairs all --corner "
         "typ,slow --record`, the extracted netlist, strike tau 5/50 ps, charges per node at 0.25 fC "
         "resolution): Qcrit = smallest charge that drives a storage node across VDD/2 (its node); DNU "
         "ceiling = largest charge per node at which every pair of storage nodes, struck together, recovers "
         f"(every storage node and Q back on its rail {inject.WINDOW * 1e9:g} ns after the strike), both "
         "stored values and every clock phase, with the weakest pair (phase/stored value) and that pair's "
         "spacing in the GDS; Q-only = the same judged on Q alone; permanent upset = largest charge per node "
         f"at which every pair is back {inject.LONG_WINDOW * 1e9:g} ns after the strike. '>=' = nothing failed "
         "up to the search's top; '-' = no weakest pair.", ""]
    for k in corners:
        here = [r for r in rs if r["corner"] == k]
        refs = {r["cell"]: r for r in here if r["cell"] == r.get("ref", REF)}
        L += [f"## {k}", "",
              "| cell | netlist | delay ps | x | area um2 | x | power uW | x | DAPP | x | Qcrit fC (node) "
              "| DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC | permanent upset fC "
              "| SNU tol/rec | DNU tol/rec |", "|" + "---|" * 18]
        for r in here:
            lg, ref = r["logic"], refs.get(r.get("ref", REF), {})
            yn = (lambda a, b: f"{'Y' if lg.get(a) else 'N'}/{'Y' if lg.get(b) else 'N'}") if "error" not in lg else (lambda a, b: "err")

            def ratio(key):
                a, b = r[key], ref.get(key)
                return "n/a" if not a or not b or a != a or b != b else f"{a / b:.2f}"
            L.append(f"| {r['cell']} | {r['netlist']} | {f(r['delay_ps'])} | {ratio('delay_ps')} | {f(r['area_um2'], 2)} | "
                     f"{ratio('area_um2')} | {f(r['power_uw'], 2)} | {ratio('power_uw')} | {f(r['dapp'], 0)} | "
                     f"{ratio('dapp')} | {' | '.join(dnu_cells(r.get('dnu') or {}))} | "
                     f"{yn('SNU tolerant', 'SNU recoverable')} | {yn('DNU tolerant', 'DNU recoverable')} |")
        L.append("")
        L += _why_lines(here, k)
        for ref in refs.values():
            if ref["kit_lib_delay_ps"]:
                arc = "D->Q" if ref.get("kind", "latch") == "latch" else "CLK->Q"
                L += [f"{ref['cell']} in the kit's own Liberty ({k}, {arc}, first slew index, {LOAD_FF:g} fF): "
                      f"{ref['kit_lib_delay_ps']:.1f} ps against our bench's {f(ref['delay_ps'])} ps.", ""]
        ours = {r["cell"].rsplit("_", 1)[0]: r for r in here if r["cell"].endswith("_x1")}
        L += ["Against the HRLD paper, Table 2 (22 nm): which of RFC and HRLD is smaller "
              "(compared, not gated).", "", "| metric | paper | ours (X1) | |", "|---|---|---|---|"]
        for key in ("delay_ps", "area_um2", "power_uw", "dapp"):
            pap = min(PAPER_TABLE2, key=lambda c: PAPER_TABLE2[c][key])
            if all(c in ours and ours[c][key] == ours[c][key] and ours[c][key] for c in PAPER_TABLE2):
                mine = min(PAPER_TABLE2, key=lambda c: ours[c][key])
                L.append(f"| {key} | {pap} | {mine} | {'agrees' if mine == pap else 'differs'} |")
            else:
                L.append(f"| {key} | {pap} | n/a | |")
        L.append("")
    L += ranking_markdown(rs, corners)
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("--corners", default="typ,slow", help="comma list of corners (typ, slow)")
    p.add_argument("--cells", help="comma list of latch and flip-flop cells (default: every one in cells/)")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--build", default="build")
    p.add_argument("--table", help="the stated DNU figures (default: data/dnu_ceiling.json)")
    p.add_argument("--out", help="write markdown here (default: stdout)")
    p.add_argument("--json", help="also write the rows and the ranking as JSON")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes")
    p.add_argument("--gates-lib", default="lib/keddun_tall_typ_1p20V_25C.lib",
                   help="our typ Liberty for the logic-gate section (beside the kit's typ Liberty)")
    p.add_argument("--gates-only", action="store_true",
                   help="only the logic-gate section (no latch benches: it reads Liberty only)")


def run(args) -> int:
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    for c in corners:
        corner(c)
    cells = [c.strip() for c in args.cells.split(",")] if args.cells else None
    nc = netlist_cells(args.cells_dir)
    for c in cells or []:
        if c not in nc or family_of(c).kind not in REFS:
            raise KeddunError(f"'{c}' is not a latch or flip-flop cell of {args.cells_dir}")
    gates_lib = Path(args.gates_lib)
    if not gates_lib.exists():
        raise KeddunError(f"{gates_lib} does not exist (make lib, or --gates-lib PATH)")
    gates_md = gate_markdown(gate_rows(gates_lib.read_text(), kit_path(KIT_LIB["typ"]).read_text()),
                             gates_lib.name)
    if args.gates_only:
        rs, rk, md = [], {}, "# Gate comparison\n\n" + gates_md
    else:
        rs = rows(args.cells_dir, Path(args.build), corners, args.jobs, cells, args.table)
        rk = ranking(rs) if all(k in corners for k in RANK_CORNERS) else {}
        md = markdown(rs, corners) + "\n" + gates_md
    if args.out:
        atomic_write(args.out, md)
    else:
        print(md)
    if args.json:
        atomic_write(args.json, json.dumps({"rows": rs, "ranking": rk}, indent=1, default=str))
    return 0
# ---------------------------------------------------------------- logic gates (issue 15)
# Each gate beside the kit's cell of the same function, both read from Liberty (ours: our
# ngspice benches on the extracted netlists; the kit's: its own typ file, never simulated here).
# The kit has no clock buffer: clkbuf_4 stands beside sg13g2_buf_4.
KIT_SAME = {
    "nand2_1": "sg13g2_nand2_1", "nand2_2": "sg13g2_nand2_2", "nand3_1": "sg13g2_nand3_1",
    "nor2_1": "sg13g2_nor2_1", "nor2_2": "sg13g2_nor2_2", "nor3_1": "sg13g2_nor3_1",
    "and2_1": "sg13g2_and2_1", "and2_2": "sg13g2_and2_2", "or2_1": "sg13g2_or2_1",
    "or2_2": "sg13g2_or2_2", "aoi21_1": "sg13g2_a21oi_1", "oai21_1": "sg13g2_o21ai_1",
    "aoi22_1": "sg13g2_a22oi_1", "xor2_1": "sg13g2_xor2_1", "xnor2_1": "sg13g2_xnor2_1",
    "mux2_1": "sg13g2_mux2_1", "inv_1": "sg13g2_inv_1", "inv_2": "sg13g2_inv_2",
    "inv_4": "sg13g2_inv_4", "buf_2": "sg13g2_buf_2", "buf_4": "sg13g2_buf_4",
    "clkbuf_4": "sg13g2_buf_4",
}


def kit_same(cell: str) -> str | None:
    """The kit cell of the same function as our `cell`, or None when the kit has none: a gate's
    KIT_SAME entry, REF for every latch, KIT_FF for every flip-flop, the kit's own tie cells
    (sg13g2_tiehi/tielo) and fillers (FILLn: sg13g2_fill_n). None for ce2, cgce2, setf, maj3
    (the kit has no C-element, SET filter or majority gate) and TAP (every kit cell ties its own
    wells)."""
    if cell in KIT_SAME:
        return KIT_SAME[cell]
    try:
        kind = family_of(cell).kind
    except KeddunError:
        return None
    if kind == "latch":
        return REF
    if kind == "ff":
        return KIT_FF
    if kind == "tie":
        return f"sg13g2_{cell}"
    m = re.fullmatch(r"FILL(\d+)", cell)
    return f"sg13g2_fill_{m.group(1)}" if m else None


GATE_SLEW_NS = 0.0966     # the kit's second slew index (20-80 %): an edge from a loaded gate
GATE_LOAD_FF = 10.0       # ~ three inv_1 inputs
GATE_FREQ_MHZ = 100.0     # one output edge per 10 ns, rise and fall alternating


def liberty_cells(text: str) -> dict[str, str]:
    """cell name -> its group text, for a Liberty file (ours or the kit's)."""
    heads = list(re.finditer(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{", text, re.M))
    return {m.group(1): text[m.end():(heads[i + 1].start() if i + 1 < len(heads) else len(text))]
            for i, m in enumerate(heads)}


def _table_at(group: str, slew: float, load: float) -> float:
    """Bilinear value of one 2-D Liberty table (index_1 slew, index_2 load) at (slew, load)."""
    i1 = [float(x) for x in re.search(r'index_1\s*\(\s*"([^"]+)"', group).group(1).split(",")]
    i2 = [float(x) for x in re.search(r'index_2\s*\(\s*"([^"]+)"', group).group(1).split(",")]
    body = re.search(r"values\s*\((.*?)\)\s*;", group, re.S).group(1)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', body)]
    at_load = [float(np.interp(load, i2, r)) for r in rows]
    return float(np.interp(slew, i1, at_load))


def gate_figures(body: str, slew=GATE_SLEW_NS, load=GATE_LOAD_FF * 1e-3) -> dict:
    """Area (um2), delay (ns: mean of cell_rise and cell_fall of the slowest input pin), the
    mean internal energy of an output edge (pJ), leakage (pW) and the function."""
    out = {"area_um2": float(re.search(r"^\s*area\s*:\s*([\d.]+)", body, re.M).group(1)),
           "leak_pw": float(re.search(r"cell_leakage_power\s*:\s*([\d.eE+-]+)", body).group(1))}
    f = re.search(r'function\s*:\s*"([^"]+)"', body)
    out["function"] = f.group(1) if f else None
    delays = []
    for tm in re.finditer(r"timing\s*\(\s*\)\s*\{(.*?)(?=timing\s*\(\s*\)\s*\{|internal_power|\Z)", body, re.S):
        t = tm.group(1)
        rf = [_table_at(g.group(1), slew, load) for k in ("cell_rise", "cell_fall")
              for g in [re.search(k + r"\s*\([^)]*\)\s*\{(.*?)\}", t, re.S)] if g]
        if len(rf) == 2:
            delays.append(sum(rf) / 2)
    energies = [_table_at(g.group(1), slew, load)
                for g in re.finditer(r"(?:rise|fall)_power\s*\([^)]*\)\s*\{(.*?)\}", body, re.S)
                if "index_2" in g.group(1)]
    out["delay_ns"] = max(delays) if delays else None
    out["energy_pj"] = float(np.mean(energies)) if energies else None
    # the cell's own power at GATE_FREQ_MHZ output edges per second; the load's C V^2 is the
    # same for both cells and left out
    out["power_uw"] = (None if out["energy_pj"] is None else
                       out["energy_pj"] * 1e-12 * GATE_FREQ_MHZ * 1e6 * 1e6 + out["leak_pw"] * 1e-6)
    return out


def gate_rows(ours_lib: str, kit_lib: str, cells=None) -> list[dict]:
    ours, kit = liberty_cells(ours_lib), liberty_cells(kit_lib)
    out = []
    for c in cells or KIT_SAME:
        k = KIT_SAME.get(c)
        if k is None:
            raise KeddunError(f"no kit cell of the same function known for '{c}'")
        if k not in kit:
            raise KeddunError(f"{k} not in the kit's Liberty")
        out.append({"cell": c, "kit": k, "ours": gate_figures(ours[c]) if c in ours else None,
                    "kit_fig": gate_figures(kit[k])})
    return out


def gate_markdown(rs: list[dict], lib_name: str) -> str:
    def f(x, p):
        return "n/a" if x is None else f"{x:.{p}f}"

    def ratio(a, b):
        return "n/a" if a is None or b in (None, 0) else f"{a / b:.2f}"
    L = ["## Logic gates beside the kit's cell of the same function (typ)", "",
         f"From Liberty, ours ({lib_name}, our ngspice benches on the extracted netlists) and the "
         "kit's (sg13g2_stdcell_typ_1p20V_25C.lib, as shipped). Delay = mean of cell_rise and "
         f"cell_fall of the slowest input pin at input slew {GATE_SLEW_NS:g} ns (20-80 %) and load "
         f"{GATE_LOAD_FF:g} fF; power = the cell's own power with an output edge every "
         f"{1e3 / GATE_FREQ_MHZ:g} ns (mean internal energy of all arcs at the same slew/load, plus "
         "leakage; the load's C V^2 is the same for both and left out). Area: ours on the 5.04 um "
         "guard-ringed row, the kit's on its 3.78 um row. x = ours / kit. The kit has no clock "
         "buffer: clkbuf_4 stands beside sg13g2_buf_4.", "",
         "| cell | kit cell | area um2 | kit | x | delay ps | kit | x | power uW | kit | x |",
         "|" + "---|" * 11]
    for r in rs:
        o, k = r["ours"] or {}, r["kit_fig"]
        if not o:
            L.append(f"| {r['cell']} | {r['kit']} | not in our Liberty | | | | | | | | |")
            continue
        dl = lambda d: None if d.get("delay_ns") is None else d["delay_ns"] * 1e3
        L.append(f"| {r['cell']} | {r['kit']} | {f(o['area_um2'], 2)} | {f(k['area_um2'], 2)} | "
                 f"{ratio(o['area_um2'], k['area_um2'])} | {f(dl(o), 1)} | {f(dl(k), 1)} | "
                 f"{ratio(dl(o), dl(k))} | {f(o['power_uw'], 3)} | {f(k['power_uw'], 3)} | "
                 f"{ratio(o['power_uw'], k['power_uw'])} |")
    return "\n".join(L) + "\n"
