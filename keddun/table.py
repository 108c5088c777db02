"""`keddun table`: every latch beside the kit's sg13g2_dlhq_1 -- delay, area, power, DAPP, Qcrit;
and every logic gate beside the kit's cell of the same function, from the two Liberty files.

One bench for all (ours and the kit's): transparent D->Q delay (50 %->50 %, mean of rise
and fall) at a stated input slew and load, and average supply power with GATE clocked at
FREQ and D changing every other cycle (activity 0.5), on the extracted netlist where one
exists (build/cells/NAME/NAME.pex.spice, build/ref/sg13g2_dlhq_1/...), else the schematic,
and the table says which. DAPP = delay x area x power (the paper's Table 2 metric).
The DNU ceiling comes from the committed data/dnu_ceiling.json (`keddun inject --record`), never
from a study output that `make` does not make, so a clean clone's `make` writes the same table
(build/views/report/compare.md, committed as report/compare.md by `make views-commit`);
recoverability from `keddun logic`.
The published ordering (the HRLD paper, Table 2) is printed beside ours, compared, never gated.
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
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIB = {"typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
           "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
SLEW_PS = 31.0      # 0-100 % ramp of D (~ the kit's first 20-80 % slew index, 18.6 ps)
LOAD_FF = 5.0
FREQ_MHZ = 100.0
# The HRLD paper, Table 2 (22 nm, 0.8 V, HSPICE): the rows of latches we also build.
# delay ps, area 1e4 nm2, power uW, DAPP x1e2 -- orderings only are compared.
PAPER_TABLE2 = {"rfc": {"delay_ps": 3.09, "area_um2": 4.64, "power_uw": 0.44, "dapp": 0.06},
                "hrld": {"delay_ps": 2.50, "area_um2": 6.62, "power_uw": 2.75, "dapp": 0.46}}


def _bench(job):
    name, text, _, corner_name, build = job
    # connect by name: an extracted subckt lists its ports in its own order
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise KeddunError(f"table bench: no subckt {name} in its netlist")
    ports = [t for t in m.group(1).split() if "=" not in t]
    c = corner(corner_name)
    wd = run_dir(Path(build), f"table-{name}-{c.name}")
    v = c.vdd
    T = 1e3 / FREQ_MHZ        # ns
    conn = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
    s = SLEW_PS * 1e-3
    # delay: GATE high, D rises at 1 ns and falls at 3 ns
    # power: from 6 ns, GATE period T; D toggles once per 2 periods while GATE is low
    g = ["0 {0}".format(v), f"6n {v}"]
    d = ["0 0", "1n 0", f"{1 + s:.4f}n {v}", f"3n {v}", f"{3 + s:.4f}n 0"]
    lvl, t = 0, 6.0
    for k in range(8):
        g += [f"{t + T / 2:.4f}n {v}", f"{t + T / 2 + s:.4f}n 0", f"{t + T:.4f}n 0", f"{t + T + s:.4f}n {v}"]
        if k % 2 == 0:
            tt = t + 0.75 * T
            d += [f"{tt:.4f}n {lvl * v}", f"{tt + s:.4f}n {(1 - lvl) * v}"]
            lvl = 1 - lvl
        t += T
    deck = [f"* table bench {name} {c.name}", model_lines(c), deck_cell_text(text),
            f"Vdd vdd 0 {v}", f"Vg gate 0 PWL({' '.join(g)})", f"Vd d 0 PWL({' '.join(d)})",
            f"Cl q 0 {LOAD_FF}f", f"Xdut {' '.join(conn[p.upper()] for p in ports)} {name}",
            ".option method=gear", f".tran 10p {t:.4f}n",
            f".measure tran tr trig v(d) val={v / 2} rise=1 targ v(q) val={v / 2} rise=1",
            f".measure tran tf trig v(d) val={v / 2} fall=1 targ v(q) val={v / 2} fall=1",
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


def kit_lib_delay(corner_name: str) -> float | None:
    """dlhq_1 D->Q from the kit's Liberty at its first slew index and the nearest load: ps."""
    text = kit_path(KIT_LIB[corner_name]).read_text()
    m = re.search(rf"cell\s*\(\s*\"?{REF}\"?\s*\)(.*?)\n\s*cell\s*\(", text, re.S)
    if not m:
        return None
    body = m.group(1)
    vals = []
    for arc in re.finditer(r"related_pin\s*:\s*\"D\"(.*?)(?=related_pin|\Z)", body, re.S):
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


def _ceiling(cell: str, corner_name: str) -> str | None:
    """The all-pair DNU ceiling data/dnu_ceiling.json states ("21.6 @10ns", ">=50.0 @10ns"), or None."""
    from . import inject
    e = inject.load_table(inject.TABLE)["cells"].get(cell, {}).get(corner_name)
    if not e:
        return None
    return f"{'>=' if e['fail_fc'] is None else ''}{e['ceiling_fc']:.1f} @{e['window_ns']:g}ns"


def rows(cells_dir="cells", build=Path("build"), corners=("typ",), jobs=None, cells=None):
    nc = netlist_cells(cells_dir)
    latches = cells or [c for c in sorted(nc) if family_of(c).kind == "latch"]
    entries = []
    for c in latches:
        pex = build / "cells" / c / f"{c}.pex.spice"
        text = pex.read_text() if pex.exists() else nc[c].read_text()
        entries.append((c, text, parse_file(nc[c]).get(c).ports, "extracted" if pex.exists() else "schematic",
                        _lef_area(build / "cells" / c / f"{c}.lef", c),
                        build / "cells" / c))
    rpex = build / "ref" / REF / f"{REF}.pex.spice"
    cdl = kit_path(KIT_CDL)
    rlib = kit_cell(cdl, REF)
    rtext = rpex.read_text() if rpex.exists() else rlib.text
    rports = rlib.get(REF).ports
    entries.append((REF, rtext, rports, "extracted" if rpex.exists() else "schematic",
                    _lef_area(kit_path(KIT_LEF), REF), build / "ref" / REF))
    # the benches' decks go to a folder of this run's own, removed when every bench has run
    # (kept, and named, when one fails)
    with scratch(build / "spice", "table") as tmp:
        res = _benches([(e[0], e[1], e[2], k, str(tmp)) for e in entries for k in corners], jobs)
    out = []
    for name, text, ports, src, area, _ in entries:
        lib = rlib if name == REF else parse_file(nc[name])
        try:
            summ = logic.analyse(lib, name)["summary"]
        except KeddunError as e:
            summ = {"error": str(e)}
        for k in corners:
            b = res[(name, k)]
            out.append({"cell": name, "corner": k, "netlist": src, "area_um2": area, **b,
                        "dapp": b["delay_ps"] * (area or float("nan")) * b["power_uw"],
                        "dnu_ceiling": _ceiling(name, k), "logic": summ,
                        "kit_lib_delay_ps": kit_lib_delay(k) if name == REF else None})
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


def markdown(rs, corners) -> str:
    def f(x, p=1):
        if isinstance(x, bool):
            return "yes" if x else "NO"
        # no figure (None) or none computable (NaN: a DAPP without an area) prints n/a
        return "n/a" if x is None or x != x else (x if isinstance(x, str) else f"{x:.{p}f}")
    L = ["# Latch comparison", "",
         f"Bench: D ramp {SLEW_PS:g} ps (0-100 %), load {LOAD_FF:g} fF, delay = mean of D->Q rise and fall "
         f"while transparent; power = average supply power with GATE at {FREQ_MHZ:g} MHz and D changing "
         "every other cycle (activity 0.5); DAPP = delay x area x power. Ratios are to sg13g2_dlhq_1 "
         "measured with the same bench. DNU ceiling = largest charge per node at which every pair of "
         "storage nodes recovers, both stored values, judged the stated time after the strike (`keddun "
         "inject`, tau 5/50 ps), as data/dnu_ceiling.json states it; `n/a` = no ceiling stated for that "
         "cell and corner. The single-node critical charges are the injection study's (`make inject`, "
         "report/inject.md), which `make` does not rerun, so they are not in this table.", ""]
    for k in corners:
        ref = next(r for r in rs if r["cell"] == REF and r["corner"] == k)
        L += [f"## {k}", "",
              "| cell | netlist | D->Q ps | x | area um2 | x | power uW | x | DAPP | x | DNU ceiling fC "
              "| SNU tol/rec | DNU tol/rec |", "|" + "---|" * 13]
        for r in (r for r in rs if r["corner"] == k):
            lg = r["logic"]
            yn = (lambda a, b: f"{'Y' if lg.get(a) else 'N'}/{'Y' if lg.get(b) else 'N'}") if "error" not in lg else (lambda a, b: "err")

            def ratio(key):
                return "n/a" if not r[key] or not ref[key] or r[key] != r[key] else f"{r[key] / ref[key]:.2f}"
            L.append(f"| {r['cell']} | {r['netlist']} | {f(r['delay_ps'])} | {ratio('delay_ps')} | {f(r['area_um2'], 2)} | "
                     f"{ratio('area_um2')} | {f(r['power_uw'], 2)} | {ratio('power_uw')} | {f(r['dapp'], 0)} | "
                     f"{ratio('dapp')} | {f(r['dnu_ceiling'])} | "
                     f"{yn('SNU tolerant', 'SNU recoverable')} | {yn('DNU tolerant', 'DNU recoverable')} |")
        L.append("")
        if ref["kit_lib_delay_ps"]:
            L.append(f"sg13g2_dlhq_1 in the kit's own Liberty ({k}, first slew index, {LOAD_FF:g} fF): "
                     f"{ref['kit_lib_delay_ps']:.1f} ps against our bench's {f(ref['delay_ps'])} ps.")
            L.append("")
        ours = {r["cell"].rsplit("_", 1)[0]: r for r in rs if r["corner"] == k and r["cell"].endswith("_x1")}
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
    return "\n".join(L)


def add_arguments(p):
    p.add_argument("--corners", default="typ,slow", help="comma list of corners (typ, slow)")
    p.add_argument("--cells", help="comma list of latch cells (default: every latch in cells/)")
    p.add_argument("--cells-dir", default="cells")
    p.add_argument("--build", default="build")
    p.add_argument("--out", help="write markdown here (default: stdout)")
    p.add_argument("--json", help="also write the rows as JSON")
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
        if c not in nc or family_of(c).kind != "latch":
            raise KeddunError(f"'{c}' is not a latch cell of {args.cells_dir}")
    gates_lib = Path(args.gates_lib)
    if not gates_lib.exists():
        raise KeddunError(f"{gates_lib} does not exist (make lib, or --gates-lib PATH)")
    gates_md = gate_markdown(gate_rows(gates_lib.read_text(), kit_path(KIT_LIB["typ"]).read_text()),
                             gates_lib.name)
    if args.gates_only:
        rs, md = [], "# Gate comparison\n\n" + gates_md
    else:
        rs = rows(args.cells_dir, Path(args.build), corners, args.jobs, cells)
        md = markdown(rs, corners) + "\n" + gates_md
    if args.out:
        atomic_write(args.out, md)
    else:
        print(md)
    if args.json:
        atomic_write(args.json, json.dumps(rs, indent=1, default=str))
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
KIT_FF = "sg13g2_dfrbp_1"     # every flip-flop stands beside it, as every latch beside REF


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
