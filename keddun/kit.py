"""Where the IHP SG13G2 kit lives, and the environment every tool we run gets.

The machine's default PDK is sky130A; the kit's ngspice .spiceinit and KLayout decks
only find their files with PDK=ihp-sg13g2, so every subprocess gets it from here.
"""
import os
import resource
import signal
import subprocess
import threading
from pathlib import Path

from . import KeddunError

PDK = "ihp-sg13g2"


def pdk_root(override: str | os.PathLike | None = None) -> Path:
    root = override or os.environ.get("PDK_ROOT")
    if not root:
        raise KeddunError("PDK_ROOT is not set and no --pdk-root given")
    root = Path(root)
    if not (root / PDK).is_dir():
        raise KeddunError(f"kit not found: {root / PDK} does not exist")
    return root


def kit_dir(override=None) -> Path:
    return pdk_root(override) / PDK


def kit_path(rel: str, override=None) -> Path:
    """A file inside the kit, or a one-line error naming what is missing."""
    p = kit_dir(override) / rel
    if not p.exists():
        raise KeddunError(f"kit file missing: {p}")
    return p


def tool_env(override=None) -> dict:
    """os.environ with PDK_ROOT kept and PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root(override))
    env["PDK"] = PDK
    return env


def atomic_write(path: str | os.PathLike, text: str) -> None:
    """Write via temp file + rename so a failed run never leaves half a view behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # pid and thread: threads of one process (the sizing bench's parallel decks) write the same file
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


# Safety limit of one tool run, in CPU seconds of the tool itself (RLIMIT_CPU, set on the child
# after it starts: thread-safe, unlike preexec_fn): a loaded or slower machine stretches a run's
# wall time, never its CPU time, so a slow run is never cut short; a run that loops for ever is
# stopped and named. The longest single simulator deck of the harness (bench/sizing's dffr_x1 write,
# 124 transistors at 1 GHz) measured 22 CPU-s; the default is 20x 60 CPU-s. A run that hangs
# without using CPU meets the wall-clock backstop, SAFETY_WALL_PER_CPU times its CPU limit.
SAFETY_CPU_S = 1200
SAFETY_WALL_PER_CPU = 30


def run_tool(cmd: list[str], name: str, cpu_limit: float | None = None, cwd=None,
             env=None) -> subprocess.CompletedProcess:
    """Run a tool to its end and return the CompletedProcess (text stdout/stderr). A run past its
    safety limit (cpu_limit, default SAFETY_CPU_S read at the call) raises a KeddunError naming
    it; it never returns an empty or partial result."""
    cpu_limit = cpu_limit or SAFETY_CPU_S
    s = max(1, int(cpu_limit))
    wall = cpu_limit * SAFETY_WALL_PER_CPU
    p = subprocess.Popen(cmd, cwd=cwd, env=env, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         stdin=subprocess.DEVNULL)
    try:
        resource.prlimit(p.pid, resource.RLIMIT_CPU, (s, s + 5))
    except ProcessLookupError:      # already gone: nothing left to limit
        pass
    try:
        out, err = p.communicate(timeout=wall)
    except subprocess.TimeoutExpired:
        p.kill()
        p.communicate()
        raise KeddunError(f"{name}: {Path(cmd[0]).name} hung: no result after {wall:.0f} s wall"
                          f"{f' (run directory {cwd})' if cwd else ''}") from None
    if p.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise KeddunError(f"{name}: {Path(cmd[0]).name} stopped at its safety limit of {s} CPU-s "
                          f"(a hung run{f'; run directory {cwd}' if cwd else ''})")
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)
