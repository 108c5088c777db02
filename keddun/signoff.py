"""The user's whole check, stage by stage, with PASS/FAIL and time, ending in one summary table.

`make` builds the library from source into build/ of the same clone (layouts with their kit LVS,
one kit DRC run over every cell alone and abutted, the merged LEF, the extractions); sign-off
(`make test`, which runs `make` first) reads those verdicts and checks everything else against
the committed views. Every stage runs even after an earlier one failed; the exit code is
non-zero when any stage failed.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import KeddunError
from .catalog import PHYSICAL, all_cells, netlist_cells

PY = sys.executable


def sh(cmd, log: Path, env=None) -> bool:
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    return r.returncode == 0


def verdicts_built(cells) -> tuple[bool, str]:
    """Every cell laid out from cells/*.sp by make in this clone (build/cells/NAME/cell.ok)."""
    miss = [c for c in cells if not Path(f"build/cells/{c}/cell.ok").exists()]
    return not miss, f"{len(cells) - len(miss)}/{len(cells)} laid out" + (f"; missing: {' '.join(miss)}" if miss else "")


def verdicts(cells, kind: str) -> tuple[bool, str]:
    """Read each cell's drc.txt (python -m keddun.drc) / lvs.txt (keddun cell)."""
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
        f = Path("build/drc_lib/abutment.txt")
        first = f.read_text().splitlines()[0] if f.exists() else "missing: run make drc"
        return first.startswith("DRC CLEAN"), f"{len(cells)} cells x 2 rows (normal + mirrored): {first[:60]}"

    def extracted():
        """make extract leaves one klayout-pex netlist per logic cell; none may be missing."""
        miss = [c for c in logic_cells if not Path(f"build/cells/{c}/pex.ok").exists()]
        return not miss, f"{len(logic_cells) - len(miss)}/{len(logic_cells)} extracted by make" + (
            f"; missing: {' '.join(miss)}" if miss else "")

    stage("1 cells built by make", lambda: verdicts_built(cells))
    stage("1 LEF = lef/keddun_tall.lef", lambda: run("lef", [PY, "-m", "keddun.views", "--check-lef",
                                                           "lef/keddun_tall.lef"]))
    stage("2 kit DRC per cell", lambda: verdicts(cells, "drc"))
    stage("2 kit DRC abutment", drc_abut)
    stage("3 kit LVS per cell", lambda: verdicts(cells, "lvs"))
    stage("4 extraction (kpex CC)", extracted)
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
    # every pair struck at the ABSOLUTE ceiling the datasheet states (data/dnu_ceiling.json),
    # every corner, and the stated weakest pair at its stated failing charge: a fixed-charge check
    stage("8 inject hrld_x1 28 pairs at the stated ceiling", lambda: run("inject", [
        PY, "-m", "keddun", "inject", "hrld_x1", "--pairs", "all", "--corner", "all", "--check-only",
        "--jobs", str(min(a.jobs, 3))]))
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
