#!/usr/bin/env python3
"""Extract every latch and flip-flop with an LVS-clean layout, run the injection study (Qcrit,
all-pair DNU ceiling, permanent upset, Q-wrong time; keddun.inject) at typ and slow (--corner),
and write report/inject.md from the reports (numbers are read from the JSON, never typed).

    python3 scripts/inject_latches.py [CELL ...] [--table-only] [--force] [--record] [--jobs N]
                                      [--corner typ,slow]

--record also writes each cell's ceilings into data/dnu_ceiling.json (the committed table the
datasheets quote and sign-off checks).

Stages are skipped when their output is newer than their input. sg13g2_dlhq_1 (the kit's
latch, extracted by keddun.extract into build/ref/sg13g2_dlhq_1/) is injected beside.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from keddun import KeddunError, extract, inject, spacing, spice  # noqa: E402
from keddun.kit import atomic_write, kit_path  # noqa: E402

LATCHES = ["rfc_x1", "rfc_x2", "dice_x1", "dice_x2", "tmr_x1", "tmr_x2",
           "hrld_x1", "hrld_x2", "hrldf_x1", "hrldf_x2"]
# flip-flops: the bench holds each clock phase (master holding, slave holding)
FLOPS = ["dffr_x1", "dffr_x2"]
REF = "sg13g2_dlhq_1"
BUILD = ROOT / "build"


def newer(out: Path, *inputs: Path) -> bool:
    return out.is_file() and all(out.stat().st_mtime >= i.stat().st_mtime for i in inputs if i.is_file())


def clean_layout(cell: str) -> bool:
    d = BUILD / "cells" / cell
    lvs = d / "lvs.txt"
    return ((d / f"{cell}.gds").is_file() and lvs.is_file() and "LVS MATCH" in lvs.read_text()
            and newer(lvs, d / f"{cell}.gds"))


def extract_cell(cell: str, force: bool) -> Path:
    d = BUILD / "cells" / cell
    gds, sch, pex = d / f"{cell}.gds", d / f"{cell}.lvs.sp", d / f"{cell}.pex.spice"
    if not force and newer(pex, gds, sch):
        return pex
    try:
        return extract.extract(gds, cell, d, "CC", sch)
    except KeddunError as e:
        if "kpex LVS" not in str(e):
            raise
        print(f"{cell}: {e}; naming kpex nets through the kit LVS by device position", file=sys.stderr)
    # kpex's own compare failed while the kit's matched (lvs.txt): pair nets by device
    raws = sorted((d / "kpex").glob(f"*/{cell}_k25d_pex_netlist.spice"))
    dbs = sorted((d / "kpex").glob(f"*/{cell}.lvsdb.gz"))
    kit_db = d / "lvs" / f"{cell}.lvsdb"
    if not raws or not dbs or not kit_db.is_file():
        raise KeddunError(f"{cell}: no kpex output or kit lvsdb to pair nets with")
    case = {n.upper(): n for n in extract.schematic_net_names(sch, cell)}
    names = {k: case.get(v.upper(), v)
             for k, v in spacing.names_by_devices(dbs[0], kit_db, cell).items()}
    text = extract.rewrite(raws[0].read_text(), names, f"mode=CC from {gds.name}:{cell}")
    text = text.replace("\n", "\n* net names: kpex LVS did not match (fingers kept apart); names paired "
                        "with the kit LVS by device position\n", 1)
    bad = extract.check_extracted(text)
    if bad:
        raise KeddunError(f"{cell}: {bad[0]}")
    atomic_write(pex, text)
    return pex


def run_inject(argv: list[str], out: Path, inputs: list[Path], force: bool, corners: list[str]) -> None:
    if not force and all(newer(out / f"inject_{c}.json", *inputs) for c in corners):
        return
    t0 = time.time()
    r = subprocess.run([sys.executable, "-m", "keddun", "inject", *argv, "--corner", ",".join(corners)],
                       cwd=ROOT)
    print(f"inject {argv[0]}: rc {r.returncode} in {time.time() - t0:.0f} s (wall)", file=sys.stderr)
    if r.returncode not in (0, 1):     # 1 = ran, but a documented-DNU pair did not recover
        raise KeddunError(f"inject {argv[0]} failed (rc {r.returncode})")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help=f"default: every latch with a clean layout and {REF}")
    ap.add_argument("--table-only", action="store_true")
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--record", action="store_true", help="write the ceilings into data/dnu_ceiling.json")
    ap.add_argument("--jobs", type=int, default=2, help="corner processes per cell (default 2)")
    ap.add_argument("--corner", default="typ,slow", help="corners, a comma list or all (default typ,slow)")
    a = ap.parse_args()
    try:
        corners = inject.corner_list(a.corner)
    except KeddunError as e:
        print(f"inject_latches: error: {e}", file=sys.stderr)
        return 2
    extra = ["--jobs", str(a.jobs)] + (["--record"] if a.record else [])
    cells = a.cells or [c for c in LATCHES + FLOPS if clean_layout(c)] + [REF]
    if not a.table_only:
        for cell in cells:
            try:
                if cell == REF:
                    d = BUILD / "ref" / REF
                    pex = d / f"{REF}.pex.spice"
                    gds = kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
                    # the kit LVS database of `make build/ref/...` (extract_lvs/), else lvs/
                    dbs = [d / sub / "sg13g2_stdcell.lvsdb" for sub in ("extract_lvs", "lvs")]
                    db = next((x for x in dbs if x.is_file()), dbs[0])
                    run_inject([REF, "--netlist", str(pex), "--cell", REF, "--gds", str(gds),
                                "--lvsdb", str(db), "--out", str(d), *extra],
                               d, [pex], a.force, corners)
                    continue
                pex = extract_cell(cell, a.force)
                run_inject([cell, *extra], BUILD / "cells" / cell, [pex], a.force, corners)
            except KeddunError as e:
                print(f"{cell}: {e}", file=sys.stderr)
    reports, plots = [], []
    for cell in LATCHES + FLOPS + [REF]:
        d = BUILD / ("ref" if cell == REF else "cells") / cell
        reports += [d / f"inject_{c}.json" for c in spice.CORNERS if (d / f"inject_{c}.json").is_file()]
        plots += [f"[{cell}]({d.relative_to(ROOT) / 'dnu_ceiling.png'})"] if (d / "dnu_ceiling.png").is_file() else []
    w, lw = inject.WINDOW * 1e9, inject.LONG_WINDOW * 1e9
    text = ["# Charge injection on the extracted latches and flip-flops", "",
            "Generated by `make inject` (scripts/inject_latches.py) from build/cells/*/inject_<corner>.json "
            "(keddun.inject.summary_table); corners typ (mos_tt 1.2 V 25 C), slow (mos_ss 1.08 V 125 C), "
            "fast (mos_ff 1.32 V -40 C) where run. Hold mode (a flip-flop: both clock phases, master "
            "holding and slave holding), both stored values, double-exponential strike tau 5/50 ps on "
            "each struck node with the polarity that upsets its stored value.", "",
            "Qcrit: the smallest charge that drives a storage node across VDD/2 (min over nodes); "
            "single-node upset: the smallest charge on one node that leaves the cell not recovered at "
            f"the window ('>=' the top: none). All-pair DNU ceiling: for every pair of storage nodes, the "
            f"largest charge per node (the same on both) at which the cell recovers (every storage node "
            f"and Q within 5 % of VDD of its no-strike rail {w:g} ns after the strike), searched upward "
            f"from {inject.CEIL_START * 1e15:g} fC in {inject.CEIL_LADDER:g}x steps to "
            f"{inject.CEIL_QMAX * 1e15:g} fC and bisected to {inject.RESOLUTION * 1e15:g} fC; the ceiling "
            "is the min over pairs, stored values and phases, with its weakest pair and that pair's "
            "distance in the GDS (closest source/drain diffusions, keddun.spacing). The window is part "
            "of the figure: a pair still wrong at 10 ns may clear later, so the permanent-upset charge "
            f"is searched apart: the smallest charge per node at which some pair is not back {lw:g} ns "
            f"after the strike ('none to' the top: every pair clears by then). Q wrong: how long Q "
            f"sits on the wrong side of VDD/2 when the weakest pair is struck with "
            f"{inject.Q_WRONG_AT * 1e15:g} fC per node (worst stored value; '>{lw:g} (stays)': not back "
            "by the end of the long window). Q-only ceiling: the largest charge at which Q alone is back "
            "at its value at the window's end (the other nodes not judged); Q glitch-free: the largest "
            "at which Q never crosses VDD/2. Pairs failing at 10 / 20 / 30 fC: how many pairs do not "
            "recover from every charge up to that (named below). The ceilings the datasheets state and "
            "sign-off checks are the committed data/dnu_ceiling.json (`--record`). runs: transients of "
            "the whole study of that cell and corner (its CPU time is in the JSON report, not here).", "",
            inject.LET_NOTE + ".", "",
            inject.summary_table(reports), "", inject.failing_list(reports)]
    if plots:
        text += ["", "Charge ceiling per pair (drawn by `make` from data/dnu_ceiling.json): " + ", ".join(plots), ""]
    atomic_write(ROOT / "report" / "inject.md", "\n".join(text))
    print(ROOT / "report" / "inject.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
