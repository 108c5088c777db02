"""No wall-clock limit decides a result (issue 20): a simulator run is bounded by a safety limit in
its own CPU seconds, far above any measured run, so a run that a loaded machine starves of CPU still
ends with its result; a run that never ends fails with an error naming it, never an empty result."""
import os
import signal
import sys
import threading
import time
from pathlib import Path

import pytest

from keddun import KeddunError, kit, spice

ROOT = Path(__file__).resolve().parent.parent


def _bench():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


def _children(name: str) -> list[int]:
    """pids of this process's children running `name` (read from /proc)."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        comm, rest = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if comm == name and int(rest[1]) == os.getpid():
            out.append(int(d.name))
    return out


class Starve(threading.Thread):
    """Holds every ngspice child of this process stopped 85 % of the time (SIGSTOP/SIGCONT), as a
    machine whose other jobs take most of the core would: the run's wall time grows, its CPU not."""

    def __init__(self):
        super().__init__(daemon=True)
        self.done = threading.Event()

    def run(self):
        while not self.done.is_set():
            pids = _children("ngspice")
            for p in pids:
                os.kill(p, signal.SIGSTOP)
            time.sleep(0.17)
            for p in pids:
                os.kill(p, signal.SIGCONT)
            time.sleep(0.03)


def test_starved_bench_run_still_passes(monkeypatch):
    """The sizing bench's inv_1 check with its ngspice starved: it takes longer in wall time than
    the safety limit's number of seconds, and still returns every figure (the old wall-clock
    timeout returned an empty result here, which the dffr bench read as nan)."""
    monkeypatch.setattr(kit, "SAFETY_CPU_S", 3)
    bench = _bench()
    st = Starve()
    st.start()
    t0 = time.time()
    try:
        rows = bench.check_inv()
    finally:
        st.done.set()
        st.join()
    wall = time.time() - t0
    assert wall > 3, f"the starved run took {wall:.1f} s: not starved, the test shows nothing"
    assert len(rows) == 4 and all(ok is not False for _, _, ok in rows), rows


HUNG = """* a deck that never ends: a control loop that counts for ever
.control
let i = 0
while i >= 0
  let i = i + 1
end
.endc
.end
"""


def test_hung_bench_run_fails_naming_the_run():
    bench = _bench()
    t0 = time.process_time()
    with pytest.raises(KeddunError, match=r"sizing bench hung_loop: ngspice stopped at its safety limit of 2 CPU-s"):
        bench.run_deck("hung_loop", HUNG.split("\n", 1)[1].rsplit(".end", 1)[0], [], cpu_limit=2)
    assert time.process_time() - t0 < 2      # the limit is the child's CPU, not this process's


def test_hung_batch_run_fails_naming_the_run(tmp_path):
    d = spice.run_dir(tmp_path, "hung")
    with pytest.raises(KeddunError, match=r"hung.*safety limit of 2 CPU-s"):
        spice.run_batch(HUNG, d, name="hung.cir", cpu_limit=2)


def test_idle_hang_hits_the_wall_backstop(tmp_path):
    """A run that waits without using CPU never reaches its CPU limit: the backstop, SAFETY_WALL_PER_CPU
    times the limit, ends it with the same kind of error (here 0.1 CPU-s -> 3 s of wall)."""
    with pytest.raises(KeddunError, match=r"idle: sleep hung: no result after 3 s"):
        kit.run_tool(["sleep", "60"], "idle", cpu_limit=0.1, cwd=tmp_path)


def test_limit_is_far_above_the_longest_measured_run():
    """The stated safety limit stays >= 20x the longest deck the harness runs (measured: the
    comment in keddun/kit.py), and the wall backstop above it."""
    assert kit.SAFETY_CPU_S >= 20 * 60
    assert kit.SAFETY_WALL_PER_CPU >= 10
