"""The user's whole check, stage by stage, with PASS/FAIL and time, ending in one summary table.

Every stage runs even after an earlier one failed (a later stage that needs the earlier
one's output fails on its own); the exit code is non-zero when any stage failed.
Everything is rebuilt from source into build/ (no cached layout, LEF, Liberty or extraction).
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import KeddunError
from .catalog import PHYSICAL, all_cells, netlist_cells

PY = sys.executable
HEIGHT = 5040  # dbu; one row of the template


def sh(cmd, log: Path, env=None) -> bool:
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    return r.returncode == 0


def build_cells(cells, jobs, logs: Path) -> tuple[bool, str]:
    """keddun cell for every cell, in parallel; the per-cell DRC/LVS verdicts land in build/cells."""
    def one(c):
        return c, sh([PY, "-m", "keddun", "cell", c], logs / f"cell_{c}.log")
    bad = []
    with ThreadPoolExecutor(jobs) as ex:
        for k, (c, ok) in enumerate(ex.map(one, cells), 1):
            print(f"signoff: cell {k}/{len(cells)} {c}: {'ok' if ok else 'FAILED'}", file=sys.stderr)
            if not ok:
                bad.append(c)
    return not bad, f"{len(cells) - len(bad)}/{len(cells)} built clean" + (f"; failed: {' '.join(bad)}" if bad else "")


def verdicts(cells, kind: str) -> tuple[bool, str]:
    """Read each cell's drc.txt / lvs.txt written by keddun cell."""
    bad, n = [], 0
    for c in cells:
        f = Path("build/cells") / c / f"{kind}.txt"
        first = f.read_text().splitlines()[0] if f.exists() else "missing"
        ok = first.startswith("DRC CLEAN") if kind == "drc" else (
            first.startswith("LVS MATCH") or (c in PHYSICAL and "N/A" in first))
        n += ok
        if not ok:
            bad.append(f"{c} ({first[:40]})")
    return not bad, f"{n}/{len(cells)} clean" + (f"; {'; '.join(bad)}" if bad else "")


def abutment(cells, out: Path) -> Path:
    """Every cell side by side in a normal row and a mirrored row above it (VDD to VDD)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ABUT_ALL")
    x = 0
    for c in cells:
        gds = Path("build/cells") / c / f"{c}.gds"
        if not gds.exists():
            raise KeddunError(f"no layout for {c}")
        src = kdb.Layout()
        src.read(str(gds))
        ci = ly.create_cell(c)
        ci.copy_tree(src.top_cell())
        w = src.top_cell().bbox_per_layer(src.layer(189, 4)).width() if src.find_layer(189, 4) is not None else 0
        if not w:
            w = round(src.top_cell().bbox().width() / 480) * 480
        top.insert(kdb.CellInstArray(ci.cell_index(), kdb.Trans(0, False, x, 0)))
        top.insert(kdb.CellInstArray(ci.cell_index(), kdb.Trans(0, True, x, 2 * HEIGHT)))
        x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="sign-off: every stage of the user's check, one summary")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--only", help="comma list of stages to run")
    a = ap.parse_args(argv)
    logs = Path("build/signoff")
    cells = all_cells("cells")
    logic_cells = [c for c in cells if c not in PHYSICAL]
    results = []

    def stage(name, fn):
        if a.only and name not in a.only.split(","):
            return
        t0 = time.time()
        print(f"signoff: stage {name} ...", file=sys.stderr)
        try:
            ok, detail = fn()
        except (KeddunError, OSError, subprocess.SubprocessError) as e:
            ok, detail = False, f"error: {e}"
        results.append((name, ok, time.time() - t0, detail))
        print(f"signoff: stage {name}: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.0f} s) {detail}",
              file=sys.stderr)

    def run(name, cmd):
        ok = sh(cmd, logs / f"{name}.log")
        return ok, f"log build/signoff/{name}.log"

    def drc_abut():
        from .drc import run_drc
        gds = abutment(cells, Path("build/signoff/abut_all.gds"))
        r = run_drc(gds, "ABUT_ALL", Path("build/signoff/abut_drc"))
        return r.count == 0, f"{len(cells)} cells x 2 rows (normal + mirrored): {r.count} DRC errors"

    def extract_all():
        src = netlist_cells("cells")

        def one(c):
            gds = Path("build/cells") / c / f"{c}.gds"
            return c, sh([PY, "-m", "keddun", "extract", str(gds), c, str(gds.parent),
                          "--schematic", str(src[c])], logs / f"extract_{c}.log")
        bad = []
        with ThreadPoolExecutor(a.jobs) as ex:
            for k, (c, ok) in enumerate(ex.map(one, logic_cells), 1):
                print(f"signoff: extract {k}/{len(logic_cells)} {c}: {'ok' if ok else 'FAILED'}", file=sys.stderr)
                if not ok:
                    bad.append(c)
        return not bad, f"{len(logic_cells) - len(bad)}/{len(logic_cells)} cells extracted" + (
            f"; failed: {' '.join(bad)}" if bad else "")

    stage("1 rebuild cells", lambda: build_cells(cells, a.jobs, logs))
    stage("1 LEF = lef/keddun_tall.lef", lambda: run("lef", [PY, "-m", "keddun.views", "--check-lef",
                                                           "lef/keddun_tall.lef"]))
    stage("2 kit DRC per cell", lambda: verdicts(cells, "drc"))
    stage("2 kit DRC abutment", drc_abut)
    stage("3 kit LVS per cell", lambda: verdicts(cells, "lvs"))
    stage("4 extraction (kpex CC)", extract_all)
    stage("4 ngspice vs Verilog", lambda: run("equiv", [PY, "-m", "pytest", "-q", "-n", str(a.jobs),
                                                         "-p", "no:cacheprovider", "tests/test_equiv.py"]))
    stage("5 OpenROAD block + DRC/LVS", lambda: run("block", [PY, "-m", "keddun", "flow", "shiftreg16"]))
    # both corners regenerated whole on the fresh extraction (16 min on 2 cores) and compared
    # with the committed files; stage 6's tests re-simulate one arc and one setup per cell
    stage("6 Liberty typ + slow regenerated = lib/", lambda: run("lib_fresh", [
        PY, "-m", "keddun.characterize", "--extracted", "--jobs", str(a.jobs),
        "--out", "build/lib_fresh", "--compare", "lib"]))
    stage("6 Liberty checks + re-sim", lambda: run("lib", [PY, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                                        "tests/test_characterize.py"]))
    stage("7 XOR vs kit cells", lambda: run("xor", [PY, "-m", "keddun.xor",
                                                   *[str(p) for p in sorted(Path("build/cells").glob("*/*.gds"))
                                                     if p.stem == p.parent.name]]))
    stage("8 logic vs paper Table 1", lambda: run("logic", [PY, "-m", "keddun", "logic", "--all"]))
    stage("8 inject hrld_x1 28 pairs", lambda: run("inject", [PY, "-m", "keddun", "inject", "hrld_x1",
                                                            "--pairs", "all", "--corner", "all", "--check-only"]))
    stage("9 tests + damaged copies", lambda: run("pytest", [PY, "-m", "pytest", "-q", "-n", str(a.jobs),
                                                           "-p", "no:cacheprovider", "tests",
                                                           "--ignore=tests/test_equiv.py"]))
    w = max(len(r[0]) for r in results) if results else 10
    print("\n| stage | verdict | time | detail |\n|---|---|---|---|")
    for name, ok, dt, detail in results:
        print(f"| {name:<{w}} | {'PASS' if ok else 'FAIL'} | {dt:6.0f} s | {detail} |")
    passed = sum(r[1] for r in results)
    print(f"\nsignoff: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
