"""CI's budget (issue 20): both README commands on a fresh 2-core clone within 60 minutes of wall
time and 100 CPU-minutes (user + sys), reported stage by stage.

Reads what the run left in build/: `ci.tsv` (.ci/run: wall, CPU and exit code of `make` and of
`make test`), `cpu.tsv` (the Makefile: user, sys, wall and target of every recipe, through
/usr/bin/time) and `signoff/stages.tsv` (keddun.signoff: verdict, wall and CPU of every stage).
Prints one table and the verdict. A budget that is not met is printed and named as the unmet row
`ci-time`; it never skips or fails anything (the figure is a goal of UNMET.md, not a gate on CI).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

WALL_LIMIT_S = 60 * 60
CPU_LIMIT_S = 100 * 60
ROW = "ci-time"

# make's recipes grouped into the stages of the README's table (target pattern -> stage)
MAKE_STAGES = [
    (r"build/cells/[^/]+/cell\.ok", "make: layout + kit LVS per cell"),
    (r"build/cells/[^/]+/pex\.ok", "make: extraction (klayout-pex)"),
    (r"build/drc\.ok", "make: kit DRC, every cell alone and abutted"),
    (r"build/pictures\.ok", "make: pictures"),
    (r"\.venv/\.keddun-installed", "make: set-up (venvs from the registry)"),
    (r"cells", "make: merged LEF"),
    (r"tech|views|logic", "make: tech, Verilog, switch level"),
    (r"build/views/report/compare\.md", "make: report/compare.md (keddun table)"),
    (r"build/ref/[^/]+/pex\.ok", "make: the kit's dlhq_1 extracted (for keddun table)"),
    (r"doc|readme", "make: datasheets, README view"),
    (r"setup|tracked", "make: snapshot of the clone and its check"),
]


@dataclass
class Stage:
    name: str
    cpu: float      # s, user + sys
    wall: float     # s
    count: int = 1


def verdict(wall_s: float, cpu_s: float, cores: int) -> tuple[bool, str]:
    """(met, one line): both limits at once; over either is unmet, and says which."""
    over = []
    if wall_s > WALL_LIMIT_S:
        over.append(f"wall {wall_s / 60:.1f} min > {WALL_LIMIT_S / 60:.0f}")
    if cpu_s > CPU_LIMIT_S:
        over.append(f"CPU {cpu_s / 60:.1f} CPU-min > {CPU_LIMIT_S / 60:.0f}")
    figs = f"wall {wall_s / 60:.1f} min, CPU {cpu_s / 60:.1f} CPU-min on {cores} core(s)"
    if cores != 2:      # the wall limit is stated for 2 cores: say so beside a run on another count
        figs += "; the limits are stated for 2 cores"
    if over:
        return False, f"budget: UNMET {ROW}: {'; '.join(over)} ({figs})"
    return True, (f"budget: met ({figs}; limits {WALL_LIMIT_S / 60:.0f} min, "
                  f"{CPU_LIMIT_S / 60:.0f} CPU-min)")


def make_stages(path: Path) -> list[Stage]:
    """cpu.tsv lines `user sys wall target` summed per MAKE_STAGES group (a target matched by none
    keeps its own name, so nothing is lost)."""
    out: dict[str, Stage] = {}
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) != 4:
            continue
        user, sys_, wall, target = float(f[0]), float(f[1]), float(f[2]), f[3]
        name = next((n for pat, n in MAKE_STAGES if re.fullmatch(pat, target)), f"make: {target}")
        st = out.setdefault(name, Stage(name, 0.0, 0.0, 0))
        st.cpu += user + sys_
        st.wall += wall
        st.count += 1
    return list(out.values())


def signoff_stages(path: Path) -> list[Stage]:
    out = []
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) == 4 and f[0] != "stage":
            out.append(Stage(f"sign-off: {f[0]}", float(f[3]), float(f[2])))
    return out


def read_ci(path: Path) -> dict[str, tuple[float, float, int]]:
    """.ci/run's `command wall cpu rc` lines."""
    out = {}
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) == 4:
            out[f[0]] = (float(f[1]), float(f[2]), int(f[3]))
    return out


def table(stages: list[Stage], total_wall: float, total_cpu: float) -> str:
    rows = ["| stage | CPU-s | CPU-min | wall-s (summed) |", "|---|---:|---:|---:|"]
    for s in sorted(stages, key=lambda s: -s.cpu):
        n = f" ({s.count} runs)" if s.count > 1 else ""
        rows.append(f"| {s.name}{n} | {s.cpu:.0f} | {s.cpu / 60:.1f} | {s.wall:.0f} |")
    rows.append(f"| **both commands** | {total_cpu:.0f} | {total_cpu / 60:.1f} | {total_wall:.0f} (wall) |")
    return "\n".join(rows) + "\n"


def record(stages: Path, out: Path) -> int:
    """The sign-off's scheduling costs from a measured run, costliest first."""
    if not stages.exists():
        print(f"budget: {stages} missing (run the sign-off first)", file=sys.stderr)
        return 2
    rows = sorted(((s.name.removeprefix("sign-off: "), s.cpu) for s in signoff_stages(stages)), key=lambda r: -r[1])
    out.write_text(f"# CPU-s of each sign-off stage as measured ({stages}); python -m keddun.budget --record\n"
                   + "".join(f"{n}\t{c:.0f}\n" for n, c in rows))
    print(f"budget: wrote {out} ({len(rows)} stages)")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keddun.budget", description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--cores", type=int, default=0, help="cores of the run (default: this machine's)")
    ap.add_argument("--record", metavar="FILE", help="write each sign-off stage's measured CPU-s to FILE "
                    "(data/signoff_cost.tsv: the sign-off starts the costliest first) and stop")
    a = ap.parse_args(argv)
    import os
    b = Path(a.build)
    if a.record:
        return record(b / "signoff" / "stages.tsv", Path(a.record))
    cores = a.cores or len(os.sched_getaffinity(0))
    if not (b / "ci.tsv").exists():
        print(f"budget: {b / 'ci.tsv'} missing (written by .ci/run): no figure to report", file=sys.stderr)
        return 2
    ci = read_ci(b / "ci.tsv")
    stages = []
    for f, reader in ((b / "cpu.tsv", make_stages), (b / "signoff" / "stages.tsv", signoff_stages)):
        if f.exists():
            stages += reader(f)
    wall = sum(v[0] for v in ci.values())
    cpu = sum(v[1] for v in ci.values())
    sys.stdout.write(table(stages, wall, cpu))
    print(verdict(wall, cpu, cores)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
