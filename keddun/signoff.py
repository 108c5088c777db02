"""The user's whole check, stage by stage, with PASS/FAIL and time, ending in one summary table.

`make` builds the library from source into build/ of the same clone (layouts with their kit LVS,
one kit DRC run over every cell alone and abutted, the extractions, and every generated view under
build/views/); sign-off (`make test`, which runs `make` first) reads those verdicts, runs every
other check, writes its own reports under build/views/report/, and then compares every committed
view with build/views byte for byte. Every stage runs even after an earlier one failed; the exit
code is non-zero when any stage failed.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import KeddunError
from .catalog import PHYSICAL, all_cells, netlist_cells

PY = sys.executable
# CPU seconds of the children a stage ran, per stage thread (stages run side by side, so the
# process-wide RUSAGE_CHILDREN would mix them): for the budget table (keddun.budget)
_STAGE = threading.local()


def sh(cmd, log: Path, env=None) -> tuple[bool, float]:
    """Run cmd with its output in log; (exit 0, CPU seconds user+sys of cmd and the children it
    waited for). The CPU figure is the one to compare between runs on a loaded machine: wall time
    also counts what other work took from our cores."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
        # wait4 gives this child's own rusage; RUSAGE_CHILDREN would mix the stages running beside it
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    _STAGE.cpu = getattr(_STAGE, "cpu", 0.0) + cpu
    return p.returncode == 0, cpu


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


# Sign-off stages, costliest first: the scheduler starts them in this order so the long ones never
# wait behind short ones. The CPU-s of each stage as last measured, written by
# `python -m keddun.budget --record` from a run's build/signoff/stages.tsv (never typed by hand).
COST_FILE = Path(__file__).resolve().parent.parent / "data" / "signoff_cost.tsv"


def stage_costs(path: Path = COST_FILE) -> dict[str, float]:
    if not path.exists():
        return {}
    out = {}
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) == 2 and not line.startswith("#"):
            out[f[0]] = float(f[1])
    return out


COST = stage_costs()

# the stages that write a report view under build/views (the views check waits for them)
BLOCK = "5 OpenROAD block + DRC/LVS"
RESIM = "6 Liberty re-simulated, every cell and corner"
WRITECHECK = "6 writecheck every latch, both drivers, every corner (+0.9x copies)"
WRITERS = {"report/shiftreg16.md": BLOCK, "report/resim.md": RESIM, "report/writecheck.md": WRITECHECK}
VIEWS = "1 committed views = build/views, no repo file written"


def schedule(stages, jobs: int, run_stage) -> None:
    """Run stages [(name, fn, after)] at most `jobs` at a time, each once every stage named in its
    `after` has finished (pass or fail: a failed stage never hides the verdict of another); among
    the ready ones the costliest starts first. Many stages are one process on one core (KLayout,
    the inject check, XOR, logic): beside a two-core stage they fill the core it leaves idle."""
    names = {n for n, _, _ in stages}
    pending = sorted(stages, key=lambda s: -COST.get(s[0], 0))
    done, running = set(), {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        while pending or running:
            for st in list(pending):
                if len(running) >= max(1, jobs):
                    break
                if all(d in done or d not in names for d in st[2]):
                    pending.remove(st)
                    running[ex.submit(run_stage, st[0], st[1])] = st[0]
            if not running:
                raise KeddunError(f"sign-off stages wait on each other: {[s[0] for s in pending]}")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in finished:
                done.add(running.pop(fut))
                fut.result()


def pick(stages, only: str) -> list:
    """The stages --only names: each whole stage name that is an item of the comma list. A name
    may hold commas itself ("6 writecheck every latch, both drivers, ..."), so it is matched
    whole, never split."""
    return [s for s in stages if f",{s[0]}," in f",{only},"]


def stage_list(jobs: int, run, cells: list[str]) -> list:
    """(name, check, stages it must wait for) of every sign-off stage; run(name, cmd) runs one
    command with its log in build/signoff/NAME.log and returns (passed, detail)."""
    logic_cells = [c for c in cells if c not in PHYSICAL]

    def drc_abut():
        f = Path("build/drc_lib/abutment.txt")
        first = f.read_text().splitlines()[0] if f.exists() else "missing: run make drc"
        return first.startswith("DRC CLEAN"), f"{len(cells)} cells x 2 rows (normal + mirrored): {first[:60]}"

    def extracted():
        """make extract leaves one klayout-pex netlist per logic cell; none may be missing."""
        miss = [c for c in logic_cells if not Path(f"build/cells/{c}/pex.ok").exists()]
        return not miss, f"{len(logic_cells) - len(miss)}/{len(logic_cells)} extracted by make" + (
            f"; missing: {' '.join(miss)}" if miss else "")

    def xor():
        """Every GDS that make laid out (one per cell of cells/*.sp and PHYSICAL) against the kit."""
        gds = [Path(f"build/cells/{c}/{c}.gds") for c in cells]
        miss = [str(g) for g in gds if not g.exists()]
        if miss:
            return False, f"missing: {' '.join(miss)}"
        ok, detail = run("xor", [PY, "-m", "keddun.xor", *map(str, gds)])
        return ok, f"{len(gds)} cells; {detail}"

    def views():
        """The views check; its table row names the first findings (all of them are in its log)."""
        ok, detail = run("views", [PY, "-m", "keddun.views", "--check"])
        log = Path("build/signoff/views.log")
        heads = [l for l in (log.read_text().splitlines() if log.exists() else []) if l and not l.startswith(" ")]
        return ok, detail + ("" if ok else "; " + "; ".join(h[:100] for h in heads[:3]))

    j = str(jobs)
    pytest = [PY, "-m", "pytest", "-q", "-p", "no:cacheprovider"]
    # only the views check reads another stage's output: the reports the writers leave in build/views
    return [
        ("1 cells built by make", lambda: verdicts_built(cells), ()),
        # every committed generated view (LEF, Verilog, tech, datasheets, README, reports) against
        # what make and the writer stages wrote under build/views, byte for byte, and no file of
        # the clone written since make started (build/tracked.json)
        (VIEWS, views, tuple(WRITERS.values())),
        # every cell of <= 12 transistors drawn by keddun/gen: Metal1 only, rings closed and
        # merging, two access points per pin, antenna on every pin, <= 60 CPU-s of layout
        ("1 keddun.gen.check (small cells on gen)", lambda: run("gencheck", [
            PY, "-m", "keddun.gen.check"]), ()),
        ("2 kit DRC per cell", lambda: verdicts(cells, "drc"), ()),
        ("2 kit DRC abutment", drc_abut, ()),
        ("3 kit LVS per cell", lambda: verdicts(cells, "lvs"), ()),
        ("4 extraction (kpex CC)", extracted, ()),
        ("4 ngspice vs Verilog", lambda: run("equiv", [*pytest, "-n", j, "tests/test_equiv.py"]), ()),
        # the committed Verilog's specify blocks against lib/*.lib's timing arcs, both ways (no simulation)
        ("4 Verilog specify = Liberty arcs", lambda: run("specify", [PY, "-m", "keddun.specify"]), ()),
        # report/shiftreg16.md into build/views/report (keddun.flow's default)
        (BLOCK, lambda: run("block", [PY, "-m", "keddun", "flow", "shiftreg16"]), ()),
        # the committed Liberty proved against this build (keddun/manifest.py): every cell-corner's
        # fingerprint recomputed from the fresh extraction, a moved one regenerated and compared;
        # every other committed cell text against its recorded hash; the determinism sample (one
        # cell per family) regenerated at every corner on every run and compared with lib/
        ("6 Liberty = lib/ (manifest; moved cells and the sample regenerated)", lambda: run(
            "lib_manifest", [PY, "-m", "keddun.manifest", "check", "lib", "--jobs", j,
                             "--out", "build/lib_check"]), ()),
        ("6 Liberty checks + re-sim", lambda: run("lib", [*pytest, "tests/test_characterize.py"]), ()),
        # one entry of every table kind per cell and corner from keddun.resim's own decks
        (RESIM, lambda: run("resim", [
            PY, "-m", "keddun.resim", "--lib-dir", "lib", "--corners", "typ,slow,fast",
            "--jobs", j, "--report", "build/views/report/resim.md"]), ()),
        # each latch written at exactly its Liberty setup and mpw (at the pins) from our inv_1 and the
        # kit's sg13g2_inv_1 at their max_capacitance, every corner; and the 0.9x setup / 0.9x mpw
        # copies, of which each cell and corner must fail one (else the check is vacuous)
        (WRITECHECK, lambda: run("writecheck", [
            PY, "-m", "keddun.writecheck", "--tight", "--jobs", j,
            "--report", "build/views/report/writecheck.md"]), ()),
        ("7 XOR vs kit cells", xor, ()),
        ("8 logic vs paper Table 1", lambda: run("logic", [PY, "-m", "keddun", "logic", "--all"]), ()),
        # fixed-charge checks of what data/dnu_ceiling.json (the datasheets' table) states, every
        # cell it holds, on the extracted netlist make left (sg13g2_dlhq_1's in build/ref), at every
        # corner it states and at typ and slow whether stated or not (a cell or corner that cannot
        # be checked fails): each stated weakest pair the resolution under its stated ceiling
        # (recovers) and over its stated fail charge (does not); hrld_x1's 28 pairs at its stated
        # ceiling too. One ngspice session per cell and corner, `jobs` at a time
        ("8 inject every stated cell at its weakest pair (hrld_x1 every pair)", lambda: run("inject", [
            PY, "-m", "keddun", "inject", "all", "--check-only", "--corner", "typ,slow",
            "--every-pair", "hrld_x1", "--jobs", j]), ()),
        # the rest of tests/: test_equiv and test_characterize ran above as stages 4 and 6
        ("9 tests + damaged copies", lambda: run("pytest", [*pytest, "-n", j, "tests",
                                                          "--ignore=tests/test_equiv.py",
                                                          "--ignore=tests/test_characterize.py"]), ()),
    ]


def clear_reports(stages, views: Path = Path("build/views")) -> list[str]:
    """Remove the report view of every writer stage among `stages` before any stage runs: the
    stage writes it again, or, when it crashes, leaves it missing, a failure of the views check
    naming it, never an earlier run's report compared in its place. (A writer that is not among
    `stages`, with --only, leaves the report of its last run, which the views check compares.)"""
    names = {n for n, _, _ in stages}
    gone = []
    for rel, stage in WRITERS.items():
        if stage in names and (views / rel).exists():
            (views / rel).unlink()
            gone.append(rel)
    return gone


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="sign-off: every stage of the user's check, one summary")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--only", help="comma list of stages to run")
    a = ap.parse_args(argv)
    logs = Path("build/signoff")
    results, cpus = {}, {}
    lock = threading.Lock()

    def run_stage(name, fn):
        t0 = time.time()
        _STAGE.cpu = 0.0
        with lock:
            print(f"signoff: stage {name} ...", file=sys.stderr, flush=True)
        try:
            ok, detail = fn()
        except Exception as e:      # a stage that crashes is a FAIL in the table, never a lost row
            ok, detail = False, f"error: {type(e).__name__}: {e}"
        dt = time.time() - t0
        with lock:
            results[name] = (ok, dt, detail)
            cpus[name] = _STAGE.cpu
            print(f"signoff: stage {name}: {'PASS' if ok else 'FAIL'} ({dt:.0f} s) {detail}",
                  file=sys.stderr, flush=True)

    def run(name, cmd):
        ok, cpu = sh(cmd, logs / f"{name}.log")
        return ok, f"log build/signoff/{name}.log, cpu {cpu:.0f} s"

    stages = stage_list(a.jobs, run, all_cells("cells"))
    if a.only:
        stages = pick(stages, a.only)
        if not stages:
            print(f"signoff: --only names no stage: {a.only}", file=sys.stderr)
            return 2
    for rel in clear_reports(stages):
        print(f"signoff: removed build/views/{rel} (its stage writes it again in this run)", file=sys.stderr)
    t0 = time.time()
    schedule(stages, a.jobs, run_stage)
    rows = [(n, *results[n]) for n, _, _ in stages]
    w = max(len(r[0]) for r in rows) if rows else 10
    print("\n| stage | verdict | time | detail |\n|---|---|---|---|")
    for name, ok, dt, detail in rows:
        print(f"| {name:<{w}} | {'PASS' if ok else 'FAIL'} | {dt:6.0f} s | {detail} |")
    passed = sum(r[1] for r in rows)
    logs.mkdir(parents=True, exist_ok=True)
    with open(logs / "stages.tsv", "w") as f:     # CI's budget table reads it (keddun.budget)
        f.write("stage\tverdict\twall_s\tcpu_s\n")
        for name, ok, dt, _ in rows:
            f.write(f"{name}\t{'PASS' if ok else 'FAIL'}\t{dt:.1f}\t{cpus.get(name, 0.0):.1f}\n")
    print(f"\nsignoff: {passed} passed, {len(rows) - passed} failed, {time.time() - t0:.0f} s wall "
          f"with {a.jobs} stage(s) at a time")
    return 0 if passed == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
