"""One-page datasheet per cell, doc/<cell>.md, from what `make` builds and committed data only.

`make` writes them to build/views/doc/ (`make views-commit` copies them to doc/, the sign-off
compares the two). Numbers are read, never typed: size from the cell's LEF, devices from
cells/*.sp, timing, caps and leakage from our Liberty (typ and slow) at a stated slew and load,
the DNU ceiling, its weakest pair and that pair's spacing from the committed
data/dnu_ceiling.json (`keddun inject --record`), upset verdicts from `keddun logic`; never a
study output that a clean clone's `make` does not make (build/cells/NAME/inject_*.json), so the
same clone gives the same sheets. A missing input shows as "not built" rather than a guess. The layout picture is written to
build/cells/<cell>/<cell>.png and the charge-ceiling plot to build/cells/<cell>/dnu_ceiling.png
(from the committed data/dnu_ceiling.json), neither committed, both linked and drawn by `make`.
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


def inject_lines(cell: str, build: Path, table: Path | None = None) -> list[str]:
    """The radiation section: the all-pair DNU ceiling the library states (data/dnu_ceiling.json,
    the one place sign-off checks it from) per corner, with its window, weakest pair, Q-only
    ceiling and LET, its study's run count, and the plot `make` draws from it."""
    from . import inject
    stated = inject.load_table(table or inject.TABLE)["cells"].get(cell, {})
    out = []
    if stated:
        png = build / "cells" / cell / "dnu_ceiling.png"
        e0 = next(iter(stated.values()))
        out += [f"All-pair DNU ceiling (`keddun inject {cell} --pairs all --corner all`, "
                f"{e0['netlist']} netlist, strike tau {e0['tau_ps'][0]:g}/{e0['tau_ps'][1]:g} ps): the "
                "largest charge per node at which every pair of storage nodes, struck together, "
                "recovers for both stored values, every storage node back at its value "
                f"{e0['window_ns']:g} ns after the strike. Checked by sign-off at this charge.", "",
                "| corner | ceiling fC | weakest pair (case) | spacing um | Q-only fC | Q glitch-free fC | LET MeV cm2/mg "
                + " / ".join(f"{d:g} um" for d in inject.DEPTHS_UM) + " | study |",
                "|---|---|---|---|---|---|---|---|"]
        for corner, e in sorted(stated.items(), key=lambda kv: ["typ", "slow", "fast"].index(kv[0])
                                if kv[0] in ("typ", "slow", "fast") else 9):
            q = e["ceiling_fc"]
            top = e["fail_fc"] is None
            weak = (f"none failed up to {e['qmax_fc']:g} fC" if top else f"{'+'.join(e['pair'])} ({e['case']})")
            qo = f"{'>=' if e['q_only_fc'] >= e['qmax_fc'] else ''}{e['q_only_fc']:.1f}"
            lets = " / ".join(f"{q / (inject.FC_PER_UM_PER_LET * d):.2f}" for d in inject.DEPTHS_UM)
            sp = "" if e.get("spacing_um") is None else f"{e['spacing_um']:.2f}"
            sp = "" if top else sp
            out.append(f"| {corner} | {'>=' if top else ''}{q:.1f} | {weak} | "
                       f"{sp} | {qo} ({'+'.join(e['q_only_pair'])}) | "
                       f"{e['q_glitch_fc']:.1f} ({'+'.join(e['q_glitch_pair'])}) | {lets} | "
                       f"{e['runs']} runs |")
        out += ["", f"Charge ceiling per pair: [`{png}`](../{png}) (`make` draws it from "
                "data/dnu_ceiling.json; not committed). " + inject.LET_NOTE + ".", ""]
    else:
        out += [f"No stated DNU ceiling: `keddun inject {cell} --pairs all --corner all --record` "
                "has not been run on its extracted netlist.", ""]
    out.append("Single-node flip charges: the injection study (`make inject`, report/inject.md), not "
               "rerun by `make`.")
    return out


def sheet(cell: str, build: Path, libs: dict, logic: dict) -> str:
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
        L += inject_lines(cell, build) + [""]
    return "\n".join(L)


def pictures(cells: list[str], build: Path) -> int:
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
    return ceiling_plots(cells, build)


def ceiling_plots(cells: list[str], build: Path, table: Path | None = None) -> int:
    """build/cells/<cell>/dnu_ceiling.png from the committed ceiling table: no simulation, so
    `make` draws every datasheet's charge plot in a second."""
    from . import inject
    stated = inject.load_table(table or inject.TABLE)["cells"]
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
    ap.add_argument("--pictures", action="store_true",
                    help="only draw build/cells/<cell>/<cell>.png from each built GDS (what `make` runs)")
    a = ap.parse_args(argv)
    if a.pictures:
        try:
            return pictures(a.cells.split(",") if a.cells else all_cells("cells"), Path(a.build))
        except KeddunError as e:
            print(f"keddun datasheet: error: {e}", file=sys.stderr)
            return 2
    from .liberty import read
    try:
        libs = {k: read(v) for k, v in LIBS.items() if Path(v).exists()}
        logic = {}
        lj = Path(a.build) / "logic.json"
        if lj.exists():
            data = json.loads(lj.read_text())
            for r in (data if isinstance(data, list) else data.get("results", [])):
                logic[r["cell"]] = r
        cells = a.cells.split(",") if a.cells else all_cells("cells")
        for k, c in enumerate(cells, 1):
            print(f"datasheet {k}/{len(cells)} {c}", file=sys.stderr)
            atomic_write(Path(a.out) / f"{c}.md", sheet(c, Path(a.build), libs, logic))
    except KeddunError as e:
        print(f"keddun datasheet: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
