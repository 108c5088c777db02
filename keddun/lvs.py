"""Run the kit's KLayout LVS (run_lvs.py) and read the verdict from its log.

run_lvs.py exits 0 on a mismatch too, so the verdict comes from the log text the deck writes
("Congratulations! Netlists match." / "ERROR : Netlists don't match").
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import KeddunError, kit

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"


@dataclass
class LvsResult:
    verdict: str        # 'match' | 'mismatch' | 'unknown'
    seconds: float
    rundir: Path
    detail: str = ""

    @property
    def ok(self) -> bool:
        return self.verdict == "match"

    def report(self) -> str:
        s = f"LVS {self.verdict.upper()} ({self.seconds:.1f} s, kit run_lvs.py)\n"
        return s + (self.detail + "\n" if self.detail else "")


def run_lvs(gds: Path, netlist: Path, top: str, rundir: Path, pdk_root=None,
            combine: bool = False) -> LvsResult:
    """combine: let the deck merge parallel devices (for cells whose wide devices the
    generator drew as several fingers)."""
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    cmd = [sys.executable, str(kit.kit_path(DECK, pdk_root)), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist).resolve()}", f"--topcell={top}", f"--run_dir={rundir.resolve()}"]
    if combine:
        cmd.append("--combine_devices")
    t0 = time.time()
    p = kit.run_child(cmd, "kit LVS", cwd=rundir, env=kit.tool_env(pdk_root))
    dt = time.time() - t0
    (rundir / "run_lvs.out").write_text(p.stdout + p.stderr)
    text = ""
    for log in sorted(rundir.glob("*.log")):
        text += log.read_text(errors="replace")
    text += p.stdout + p.stderr
    if "Congratulations! Netlists match." in text:
        verdict = "match"
    elif "Netlists don't match" in text:
        verdict = "mismatch"
    else:
        verdict = "unknown"
    detail = ""
    if verdict != "match":
        detail = "\n".join(l for l in text.splitlines()
                           if "ERROR" in l or "WARN" in l or "mismatch" in l.lower())[:3000]
    if not any(rundir.glob("*.lvsdb")) and verdict == "unknown":
        raise KeddunError(f"kit LVS produced no result (exit {p.returncode}); see {rundir}/run_lvs.out")
    return LvsResult(verdict, dt, rundir, detail)
