"""Where the IHP SG13G2 kit lives, and the environment every tool we run gets.

The machine's default PDK is sky130A; the kit's ngspice .spiceinit and KLayout decks
only find their files with PDK=ihp-sg13g2, so every subprocess gets it from here.
"""
import os
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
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


# ---------------------------------------------------------------- output paths

def out_dir(path: str | os.PathLike, what: str = "--out") -> Path:
    """An output folder that takes files, checked before a stage's work so that a path it cannot
    write (a regular file on the way, a read-only folder) is a one-line error naming it, never a
    traceback at the end of a long run. Nothing is made here: the stage makes the folder as it
    writes, so a run refused later leaves none. A probe file is written and removed in the
    folder, or in the nearest one on the way that exists (where the stage will make it):
    permission bits alone do not say it (root ignores them)."""
    p = Path(path)
    near = p
    while not near.exists() and near.parent != near:
        near = near.parent
    if near == p and not p.is_dir():
        raise KeddunError(f"{what} {p}: not a folder (a file of that name exists)")
    if not near.is_dir():
        raise KeddunError(f"{what} {p}: cannot write there ({near} is a file, not a folder)")
    try:
        fd, probe = tempfile.mkstemp(prefix=".keddun-probe-", dir=near)
        os.close(fd)
        os.unlink(probe)
    except OSError as e:
        raise KeddunError(f"{what} {p}: cannot write there ({e.strerror})") from None
    return p


def out_file(path: str | os.PathLike, what: str = "--out") -> Path:
    """An output file's path, checked before a stage's work: its folder takes files (out_dir)
    and the path itself is not a folder."""
    p = Path(path)
    if p.is_dir():
        raise KeddunError(f"{what} {p}: is a folder, not a file")
    out_dir(p.parent, what)
    return p


def atomic_write(path: str | os.PathLike, text: str) -> None:
    """Write via temp file + rename so a failed run never leaves half a view behind; a path that
    cannot be written is a one-line error naming it."""
    path = Path(path)
    # pid and thread: threads of one process (the sizing bench's parallel decks) write the same file
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        raise KeddunError(f"cannot write {path}: {e.strerror or e}") from None
    finally:
        if tmp.exists():
            tmp.unlink()


HELD = (signal.SIGINT, signal.SIGTERM)


@contextmanager
def staged(final: str | os.PathLike, owned=()):
    """A fresh hidden folder beside `final` (same file system) that a run writes its outputs
    into; as the run ends they are moved into `final` (folder made if missing), replacing the
    last run's, and each name in `owned` that this run did not write is removed there (a verdict
    must not outlive its layout). The move holds SIGINT/SIGTERM back (they act after it), so
    `final` has the whole set of one run or of the other. An interrupt removes the folder (no
    GDS without its verdict is left anywhere); a failure removes it when empty, else keeps it
    (a deck's run directory is in it) and its one line says where."""
    final = Path(final)
    try:
        final.parent.mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix=f".{final.name}.", suffix=".partial", dir=final.parent))
    except OSError as e:
        raise KeddunError(f"cannot write in {final.parent}: {e.strerror}") from None
    os.chmod(stage, 0o777 & ~_umask())      # mkdtemp's 0700 would become final's mode
    try:
        yield stage
    except BaseException as e:
        keep = isinstance(e, Exception) and any(stage.iterdir())    # a failure's evidence
        if not keep:
            shutil.rmtree(stage, ignore_errors=True)
        elif isinstance(e, KeddunError):
            raise KeddunError(f"{e} (this run's partial outputs are kept in {stage})") from e
        raise
    _publish(stage, final, owned)


def _umask() -> int:
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("Umask:"):
            return int(line.split()[1], 8)
    return 0o022


def _publish(stage: Path, final: Path, owned) -> None:
    old = signal.pthread_sigmask(signal.SIG_BLOCK, HELD)
    try:
        if not final.exists():
            os.rename(stage, final)
            return
        names = [p.name for p in stage.iterdir()]
        for name in set(owned) - set(names):
            _remove(final / name)
        for name in names:
            dst = final / name
            if dst.is_dir() and not dst.is_symlink():
                _remove(dst)
            os.replace(stage / name, dst)
        stage.rmdir()
    except OSError as e:
        raise KeddunError(f"cannot move this run's outputs into {final} ({e.strerror}); "
                          f"they are in {stage}") from None
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, old)


def _remove(p: Path) -> None:
    if p.is_dir() and not p.is_symlink():
        shutil.rmtree(p)
    elif p.exists() or p.is_symlink():
        p.unlink()


@contextmanager
def scratch(base: str | os.PathLike, tag: str):
    """A folder of this run's own under `base` for the decks and logs of its tools: removed as
    the run ends well or is interrupted; on a failure kept, and the failure's one line says
    where (its files are the evidence)."""
    base = Path(base)
    try:
        base.mkdir(parents=True, exist_ok=True)
        d = Path(tempfile.mkdtemp(prefix=f"{tag}-", dir=base))
    except OSError as e:
        raise KeddunError(f"cannot make a scratch folder in {base} ({e.strerror})") from None
    try:
        yield d
    except KeddunError as e:
        raise KeddunError(f"{e} (this run's scratch is kept in {d})") from e
    except Exception:
        raise               # a bug: its traceback, the scratch kept as it is
    except BaseException:
        shutil.rmtree(d, ignore_errors=True)
        raise
    shutil.rmtree(d)


# ---------------------------------------------------------------- child processes
# Every tool starts in a session (process group) of its own, so that ending a run ends all of it:
# the kit's run_drc.py and run_lvs.py start klayout as their own child, kpex starts klayout too.
# _LIVE: the groups this process started and has not seen end. An interrupt (SIGINT, SIGTERM:
# on_signals) kills every live group and lets no new child start (STOPPING); a run that is left
# through an exception (KeyboardInterrupt included) kills its own group first.
_LIVE: dict[int, subprocess.Popen] = {}
STOPPING = [0]          # the signal that stops this process, 0 while none did
GONE_POLLS = 500        # polls (10 ms apart) for a killed group's last member to be gone


def _group_members(pgid: int) -> list[int]:
    """Live (not zombie) processes of process group pgid, read from /proc."""
    out = []
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            stat = Path(f"/proc/{d}/stat").read_text()
        except OSError:
            continue
        f = stat.rsplit(")", 1)[1].split()      # after the command name: state, ppid, pgrp, ...
        if int(f[2]) == pgid and f[0] not in "ZX":
            out.append(int(d))
    return out


def _kill_group(p: subprocess.Popen) -> None:
    """SIGKILL to p's whole process group, then wait until none of it is left (a grandchild
    being killed may still be inside a write), by a count of polls."""
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    try:
        p.wait()
    except BaseException:       # a second interrupt while reaping: the kill is already sent
        pass
    for _ in range(GONE_POLLS):
        if not _group_members(p.pid):
            break
        time.sleep(0.01)
    _LIVE.pop(p.pid, None)


def start(cmd: list[str], name: str, cwd=None, env=None, stdout=subprocess.PIPE,
          stderr=subprocess.PIPE) -> subprocess.Popen:
    """Popen in a new session, registered in _LIVE; refused once this process is stopping."""
    if STOPPING[0]:
        raise KeddunError(f"{name}: not started, {signal.Signals(STOPPING[0]).name} received")
    p = subprocess.Popen(cmd, cwd=cwd, env=env, text=True, stdout=stdout, stderr=stderr,
                         stdin=subprocess.DEVNULL, start_new_session=True)
    _LIVE[p.pid] = p
    if STOPPING[0]:         # the signal came while it started: on_signals' sweep may have missed it
        _kill_group(p)
        raise KeddunError(f"{name}: stopped, {signal.Signals(STOPPING[0]).name} received")
    return p


def run_child(cmd: list[str], name: str, cwd=None, env=None, stdout=subprocess.PIPE,
              stderr=subprocess.PIPE, cpu_limit: float | None = None,
              wall: float | None = None) -> subprocess.CompletedProcess:
    """Run a tool to its end in its own process group (start) and return the CompletedProcess
    (text stdout/stderr when piped). Whatever leaves this early (an interrupt, an exception,
    the wall backstop) kills the tool's whole group first. cpu_limit: RLIMIT_CPU of the tool,
    set after it starts (thread-safe, unlike preexec_fn; its children inherit it)."""
    p = start(cmd, name, cwd, env, stdout, stderr)
    try:
        if cpu_limit:
            s = max(1, int(cpu_limit))
            try:
                resource.prlimit(p.pid, resource.RLIMIT_CPU, (s, s + 5))
            except ProcessLookupError:      # already gone: nothing left to limit
                pass
        out, err = p.communicate(timeout=wall)
    except subprocess.TimeoutExpired:
        _kill_group(p)
        raise KeddunError(f"{name}: {Path(cmd[0]).name} hung: no result after {wall:.0f} s wall"
                          f"{f' (run directory {cwd})' if cwd else ''}") from None
    except BaseException:
        _kill_group(p)
        raise
    _LIVE.pop(p.pid, None)
    if STOPPING[0]:
        raise KeddunError(f"{name}: ended by {signal.Signals(STOPPING[0]).name}")
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def stop_children(signum: int = signal.SIGTERM) -> None:
    """Kill every live child group of this process, let no new one start, and end the worker
    processes of its multiprocessing pools with SIGTERM: a forked worker inherits on_signals'
    handler and kills its own tools' groups before it ends; a spawned one (the Liberty and
    injection pools: libngspice in the worker itself, no tool of its own) just ends, and its
    pool fails at once instead of running the queue to its end."""
    STOPPING[0] = signum
    for p in list(_LIVE.values()):
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    mp = sys.modules.get("multiprocessing")      # not imported: no pool to end
    for c in mp.active_children() if mp else ():
        try:
            os.kill(c.pid, signal.SIGTERM)
        except (ProcessLookupError, TypeError):
            pass


def end_children() -> None:
    """After an interrupt: every child group reaped and gone, the pool workers ended."""
    for p in list(_LIVE.values()):
        _kill_group(p)
    mp = sys.modules.get("multiprocessing")
    for c in mp.active_children() if mp else ():
        c.join(1)
        if c.is_alive():
            c.kill()
            c.join(1)


_HANDLER_PID = [0]      # the process that took the signals (on_signals); a forked pool worker
                        # inherits the handler and is not it


def _on_signal(signum, frame):
    stop_children(signum)
    if os.getpid() != _HANDLER_PID[0]:
        os._exit(128 + signum)      # a forked worker: its tools are killed, it ends here, quietly
    raise KeyboardInterrupt


@contextmanager
def on_signals():
    """SIGINT and SIGTERM stop the run (stop_children) and raise KeyboardInterrupt in the main
    thread, so that every `with`/`finally` on the way out runs (staged outputs are removed);
    the handlers in force before come back after. Yields nothing; the caller reads STOPPING."""
    STOPPING[0] = 0
    _HANDLER_PID[0] = os.getpid()
    try:
        old = {s: signal.signal(s, _on_signal) for s in HELD}
    except ValueError:      # not the main thread: signals are not ours to take
        old = {}
    try:
        yield
    finally:
        for s, h in old.items():
            signal.signal(s, h)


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
    p = run_child(cmd, name, cwd, env, cpu_limit=cpu_limit, wall=cpu_limit * SAFETY_WALL_PER_CPU)
    if p.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise KeddunError(f"{name}: {Path(cmd[0]).name} stopped at its safety limit of {s} CPU-s "
                          f"(a hung run{f'; run directory {cwd}' if cwd else ''})")
    return p
