"""One-page datasheet per cell, doc/<cell>.md, from what `make` builds and committed data only.

`make` writes them to build/views/doc/ (`make views-commit` copies them to doc/, the sign-off
compares the two). Numbers are read, never typed: size from the cell's LEF, devices from
cells/*.sp, timing, caps and leakage from our Liberty (typ and slow) at a stated slew and load,
a latch's or flip-flop's radiation figures at typ and slow (Qcrit, the all-pair DNU ceiling with
its weakest pair and that pair's spacing, the Q-only ceiling, the permanent-upset charge, Q's wrong
time at 48 fC, the pairs failing at 10/20/30 fC, per clock phase for a flip-flop) from the
committed data/dnu_ceiling.json (`keddun inject --record`, read through keddun.table), upset
verdicts from `keddun logic`; never a study output that a clean clone's `make` does not make
(build/cells/NAME/inject_*.json), so the same clone gives the same sheets. A missing input shows
as "not built" rather than a guess; a missing or garbled data/dnu_ceiling.json is a one-line
error. The layout picture is written to build/cells/<cell>/<cell>.png and the charge-ceiling plot
to build/cells/<cell>/dnu_ceiling.png (from the committed data/dnu_ceiling.json), neither
committed, both linked and drawn by `make`.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

from . import KeddunError
from .catalog import PHYSICAL, all_cells, family_of, netlist_cells, ports
from .kit import atomic_write
from .netlist import parse_file

LIBS = {"typ": "lib/keddun_tall_typ_1p20V_25C.lib", "slow": "lib/keddun_tall_slow_1p08V_125C.lib"}
SLEW_NS = 0.05     # stated operating point for the delay lines
LOAD_PF = 0.005
PREFIX = ""  # Liberty cell names are the subckt names, as in every other view


def layout_png(gds: Path, png: Path, width=800) -> Path | None:
    """A picture of the layout with KLayout's own renderer (kit layer colours when available)."""
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    from .kit import kit_dir
    view = lay.LayoutView()
    view.load_layout(str(gds))
    lyp = kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    box = view.cellview(0).layout().top_cell().dbbox()
    # the picture takes the cell's own aspect (a 30 um latch is a strip, an inverter a column)
    height = max(160, min(width, int(width * box.height() / max(box.width(), 1e-3) * 1.1)))
    view.save_image(str(png), width, height)
    return png


def _lef_size(cell: str, build: Path):
    lef = build / "cells" / cell / f"{cell}.lef"
    if not lef.exists():
        return None
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return (float(m.group(1)), float(m.group(2))) if m else None


def _interp(tab, slew, load):
    i1, i2, vals = tab
    vals = np.atleast_2d(vals)
    if i2 is None:
        return float(np.interp(slew, i1, vals[0]))
    row = [np.interp(load, i2, r) for r in vals]
    return float(np.interp(slew, i1, row))


def _lib_cell(lib, name):
    for c in lib.get_groups("cell"):
        if str(c.args[0]) == name:
            return c
    return None


def timing_lines(cell: str, libs: dict) -> list[str]:
    from .liberty import timing_tables
    out = []
    for corner, lib in libs.items():
        arcs = timing_tables(lib, with_when=True).get(PREFIX + cell, [])
        for pin, rel, kind, tabs, wh in arcs:
            # a pin with when arcs (one per side-input state) also has a default holding
            # the slowest: the type column says which row is which
            if wh:
                kind = f"{kind} when {wh}"
            elif any(a[1] == rel and a[2] == kind and a[4] for a in arcs):
                kind = f"{kind} (default: slowest state)"
            vals = []
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_constraint", "fall_constraint"):
                if t in tabs:
                    vals.append(f"{t} {_interp(tabs[t], SLEW_NS, LOAD_PF) * 1e3:.1f} ps")
            if vals:
                out.append(f"| {corner} | {rel} -> {pin} | {kind} | {', '.join(vals)} |")
    return out


def pin_lines(cell: str, libs: dict) -> list[str]:
    out = []
    lib = libs.get("typ")
    lc = _lib_cell(lib, PREFIX + cell) if lib is not None else None
    for p in ports(cell):
        cap, direction = "", ""
        if lc is not None:
            for pg in lc.get_groups("pin"):
                if str(pg.args[0]) == p:
                    direction = str(pg["direction"] or "")
                    cap = f"{float(pg['capacitance']) * 1e3:.2f} fF" if pg["capacitance"] is not None else ""
        if p in ("VDD", "VSS"):
            direction = "power" if p == "VDD" else "ground"
        out.append(f"| {p} | {direction} | {cap} |")
    return out


def _order(corners) -> list[str]:
    """typ and slow always (the study's two corners: a missing one reads n/a), then any other
    recorded corner."""
    return ["typ", "slow"] + sorted(c for c in corners if c not in ("typ", "slow"))


def _top(f: dict, key: str) -> bool:
    """A figure at the search's top (nothing failed up to it)."""
    return f.get(key) is not None and f.get("qmax_fc") is not None and f[key] >= f["qmax_fc"] * 0.999


def _wrong_text(w: dict, long_ns: float) -> str:
    if w.get("back_ns") == 0 and w.get("wrong_ns") == 0:
        return "never wrong"
    if w.get("back_ns") is None:
        return f"still wrong {long_ns:g} ns after the strike"
    return f"{w['wrong_ns']:.2f} ns wrong, back for good {w['back_ns']:.2f} ns after the strike"


def inject_lines(cell: str, build: Path, table: Path | None = None) -> list[str]:
    """The radiation section, at typ and slow (and any other recorded corner): the figures the
    library states in data/dnu_ceiling.json (the one place sign-off checks them from) -- Qcrit,
    the all-pair DNU ceiling with its window, weakest pair and that pair's spacing, the Q-only
    ceiling, the permanent-upset charge, Q's wrong time at 48 fC, the pairs failing at 10/20/30
    fC, a flip-flop's per clock phase -- and the plot `make` draws from it. A missing or garbled
    file is a one-line error (table.dnu_data)."""
    from . import inject
    from .table import dnu_cells, dnu_data, dnu_figures, fmt_fc
    data = dnu_data(table)
    stated = data["cells"].get(cell, {})
    if not stated:
        return [f"No stated DNU ceiling: `keddun inject {cell} --pairs all --corner typ,slow --record` "
                "has not been run on its extracted netlist; every radiation figure n/a.", ""]
    figs = {k: dnu_figures(data, cell, k) for k in _order(stated)}
    e0 = next(f for f in figs.values() if f.get("ceiling_fc") is not None)
    png = build / "cells" / cell / "dnu_ceiling.png"
    out = [f"From data/dnu_ceiling.json (`keddun inject {cell} --pairs all --corner typ,slow --record`, "
           f"{e0['netlist']} netlist, strike tau {e0['tau_ps'][0]:g}/{e0['tau_ps'][1]:g} ps, charges per node "
           f"at {inject.RESOLUTION * 1e15:g} fC resolution). Qcrit = smallest charge that drives a storage "
           "node across VDD/2. DNU ceiling = largest charge per node at which every pair of storage nodes, "
           "struck together, recovers for both stored values"
           + (" and both clock phases" if e0.get("phases") else "")
           + f", every storage node and Q back at its value {e0['window_ns']:g} ns after the strike "
           "(checked by sign-off at this charge); Q-only = the same judged on Q alone; permanent upset "
           f"= largest charge per node at which every pair is back {inject.LONG_WINDOW * 1e9:g} ns after "
           "the strike; Q glitch-free = largest charge per node at which Q never crosses VDD/2. '>=' = nothing "
           "failed up to the search's top.", "",
           "| corner | Qcrit fC (node) | DNU ceiling fC | weakest pair (case) | spacing um | Q-only fC "
           "| permanent upset fC | Q glitch-free fC | LET at ceiling MeV cm2/mg "
           + " / ".join(f"{d:g} um" for d in inject.DEPTHS_UM) + " | study |", "|" + "---|" * 10]
    for k, f in figs.items():
        lets = ("n/a" if f.get("ceiling_fc") is None else
                " / ".join(f"{f['ceiling_fc'] / (inject.FC_PER_UM_PER_LET * d):.2f}" for d in inject.DEPTHS_UM))
        runs = f"{f['runs']} runs" if f.get("runs") is not None else "n/a"
        out.append(f"| {k} | {' | '.join(dnu_cells(f))} | {fmt_fc(f.get('q_glitch_fc'), _top(f, 'q_glitch_fc'))} | {lets} | {runs} |")
    out.append("")
    why: dict[str, list[str]] = {}
    for k, f in figs.items():
        if f.get("why"):
            why.setdefault(f["why"], []).append(k)
    out += [f"{', '.join(ks)}: {w}" + (" (data/dnu_ceiling.json has no entry)" if w == "not measured" else "")
            + "." for w, ks in why.items()] + ([""] if why else [])
    # Q's wrong time at 48 fC, and which pairs fail at 10, 20, 30 fC
    wrong = [(k, w, f["long_window_ns"]) for k, f in figs.items() for w in f.get("q_wrong") or []]
    if wrong:
        out += [f"Q struck through the weakest pair (and the Q-only weakest) with {inject.Q_WRONG_AT * 1e15:g} "
                f"fC per node, judged over {wrong[0][2]:g} ns:", "",
                "| corner | pair | case | Q |", "|---|---|---|---|"]
        out += [f"| {k} | {'+'.join(w['pair'])} | {w['case']} | {_wrong_text(w, lw)} |" for k, w, lw in wrong]
        out.append("")
    fails = {k: f["failing_at"] for k, f in figs.items() if f.get("failing_at")}
    if fails:
        xs = list(next(iter(fails.values())))
        out += ["Pairs that do not recover from every charge up to each stated charge per node:", "",
                "| corner | " + " | ".join(f"{x} fC" for x in xs) + " |", "|---|" + "---|" * len(xs)]
        out += [f"| {k} | " + " | ".join(", ".join(fa.get(x) or []) or "none" for x in xs) + " |"
                for k, fa in fails.items()]
        out.append("")
    phased = {k: f["phases"] for k, f in figs.items() if f.get("phases")}
    if phased:
        out += ["Per clock phase (clk1: CLK high, the master holds; clk0: CLK low, the slave holds):", "",
                "| corner | phase | DNU ceiling fC | weakest pair (case) | Q-only fC | permanent upset fC |",
                "|---|---|---|---|---|---|"]
        for k, ph in phased.items():
            for name, p in ph.items():
                top = p.get("fail_fc") is None
                out.append(f"| {k} | {name} | {fmt_fc(p.get('fc'), top)} | "
                           f"{'none failed' if top else '+'.join(p['pair']) + ' (' + p['case'] + ')'} | "
                           f"{fmt_fc(p.get('q_only_fc'), _top({**p, 'qmax_fc': figs[k]['qmax_fc']}, 'q_only_fc'))} | "
                           f"{fmt_fc(p.get('permanent_fc'), p.get('permanent_fail_fc') is None)} |")
        out.append("")
    out += [f"Charge ceiling per pair: [`{png}`](../{png}) (`make` draws it from "
            "data/dnu_ceiling.json; not committed). " + inject.LET_NOTE + ".", ""]
    return out


def sheet(cell: str, build: Path, libs: dict, logic: dict, table: Path | None = None) -> str:
    fam = family_of(cell)
    L = [f"# {cell}", "", f"{fam.doc}.", ""]
    if fam.function:
        L.append(f"Function: `{fam.output} = {fam.function}`")
    elif fam.hold_when:
        L.append(f"Function: `{fam.output} = {fam.verilog}` while `{fam.hold_when}`, else holds")
    L.append("")
    size = _lef_size(cell, build)
    if cell in PHYSICAL:
        devices = 0
    else:
        devices = len(parse_file(netlist_cells("cells")[cell]).flatten(cell).mos)
    L += ["| size | area | transistors |", "|---|---|---|",
          f"| {f'{size[0]:.2f} x {size[1]:.2f} um' if size else 'not built'} | "
          f"{f'{size[0] * size[1]:.2f} um2' if size else ''} | {devices} |", ""]
    png = build / "cells" / cell / f"{cell}.png"
    L += [f"Layout: [`{png}`](../{png}) (`make` draws it; not committed)", ""]
    L += ["## Pins", "", "| pin | direction | capacitance (typ) |", "|---|---|---|", *pin_lines(cell, libs), ""]
    t = timing_lines(cell, libs)
    if t:
        L += [f"## Timing at {SLEW_NS * 1e3:g} ps input slew, {LOAD_PF * 1e3:g} fF load", "",
              "| corner | arc | type | values |", "|---|---|---|---|", *t, ""]
    leak = []
    for corner, lib in libs.items():
        lc = _lib_cell(lib, PREFIX + cell)
        if lc is not None and lc["cell_leakage_power"] is not None:
            leak.append(f"{corner} {float(lc['cell_leakage_power']):.1f} pW")
    if leak:
        L += [f"Leakage (mean over states): {', '.join(leak)}", ""]
    if fam.kind in ("latch", "ff"):
        L += ["## Radiation", ""]
        r = logic.get(cell)
        if r:
            s = r["summary"]
            L.append("Switch level (`keddun logic`): " + ", ".join(f"{k} {'yes' if v else 'no'}" for k, v in s.items()))
            L.append("")
        L += inject_lines(cell, build, table) + [""]
    return "\n".join(L)


def pictures(cells: list[str], build: Path, table: Path | None = None) -> int:
    """The layout picture every datasheet links; a cell without a GDS is a one-line error."""
    for k, c in enumerate(cells, 1):
        gds = build / "cells" / c / f"{c}.gds"
        if not gds.is_file():
            print(f"keddun datasheet: error: {gds} missing: run make cells first", file=sys.stderr)
            return 2
        if layout_png(gds, gds.with_suffix(".png")) is None:
            print("keddun datasheet: error: klayout.lay (the renderer) is not importable", file=sys.stderr)
            return 2
        print(f"picture {k}/{len(cells)} {c}", file=sys.stderr)
    return ceiling_plots(cells, build, table)


def ceiling_plots(cells: list[str], build: Path, table: Path | None = None) -> int:
    """build/cells/<cell>/dnu_ceiling.png from the committed ceiling table: no simulation, so
    `make` draws every datasheet's charge plot in a second."""
    from . import inject
    from .table import dnu_data
    stated = dnu_data(table)["cells"]
    for c in cells:
        if c in stated:
            inject.plot_ceiling(c, stated[c], build / "cells" / c / "dnu_ceiling.png")
            print(f"charge ceiling plot {c}", file=sys.stderr)
    return 0


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="write doc/<cell>.md for every cell")
    ap.add_argument("--cells", help="comma list (default: all)")
    ap.add_argument("--out", default="build/views/doc")
    ap.add_argument("--build", default="build")
    ap.add_argument("--table", help="the stated DNU figures (default: data/dnu_ceiling.json)")
    ap.add_argument("--pictures", action="store_true",
                    help="only draw build/cells/<cell>/<cell>.png from each built GDS (what `make` runs)")
    a = ap.parse_args(argv)
    if a.pictures:
        try:
            return pictures(a.cells.split(",") if a.cells else all_cells("cells"), Path(a.build), a.table)
        except KeddunError as e:
            print(f"keddun datasheet: error: {e}", file=sys.stderr)
            return 2
    from .liberty import read
    try:
        from .table import dnu_data
        dnu_data(a.table)       # a missing or garbled file stops before any sheet is written
        libs = {k: read(v) for k, v in LIBS.items() if Path(v).exists()}
        logic = {}
        lj = Path(a.build) / "logic.json"
        if lj.exists():
            data = json.loads(lj.read_text())
            for r in (data if isinstance(data, list) else data.get("results", [])):
                # a flip-flop has one result per clock phase: each verdict must hold in both
                if r["cell"] in logic:
                    s0 = logic[r["cell"]]["summary"]
                    r = {**r, "summary": {k: v and s0.get(k, False) for k, v in r["summary"].items()}}
                logic[r["cell"]] = r
        cells = a.cells.split(",") if a.cells else all_cells("cells")
        for k, c in enumerate(cells, 1):
            print(f"datasheet {k}/{len(cells)} {c}", file=sys.stderr)
            atomic_write(Path(a.out) / f"{c}.md", sheet(c, Path(a.build), libs, logic, a.table))
    except KeddunError as e:
        print(f"keddun datasheet: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
