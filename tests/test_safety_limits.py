"""No wall-clock limit decides a result (issue 20): a simulator run is bounded by a safety limit in
its own CPU seconds, far above any measured run, so a run that a loaded machine starves of CPU still
ends with its result; a run that never ends fails with an error naming it, never an empty result."""
import os
import sys
import time
from pathlib import Path

import pytest

from keddun import KeddunError, kit, spice

ROOT = Path(__file__).resolve().parent.parent


def _bench():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


SLEEPS = """* a deck that waits longer than its CPU limit and uses no CPU meanwhile
V1 a 0 1
R1 a 0 1k
.control
shell sleep 3
op
print v(a)
.endc
.end
"""


def test_a_run_waiting_past_its_cpu_limit_in_seconds_still_passes(tmp_path):
    """A run whose wall time passes its safety limit's number of seconds, without using the CPU
    (here it sleeps 3 s by construction; on a loaded machine others take the core), returns its
    result: the limit counts the tool's own CPU seconds. Nothing here reads the clock: the old
    version asserted that a starved run took more than 3 s and failed on a quiet machine."""
    deck = tmp_path / "sleeps.cir"
    deck.write_text(SLEEPS)
    r = kit.run_tool(["ngspice", "-b", str(deck)], "sleeping deck", cpu_limit=1, cwd=tmp_path)
    assert r.returncode == 0 and "v(a) = 1.000000e+00" in r.stdout, r.stdout[-500:] + r.stderr[-500:]


def test_the_sizing_bench_runs_its_decks_under_the_cpu_limit(monkeypatch):
    """The sizing bench's inv_1 check sends each deck through kit.run_tool (so the test above
    holds for it) and returns every figure."""
    bench = _bench()
    calls = []
    real = kit.run_tool

    def counted(cmd, name, *a, **k):
        calls.append(name)
        return real(cmd, name, *a, **k)
    monkeypatch.setattr(kit, "run_tool", counted)
    rows = bench.check_inv()
    assert calls, "the bench ran no deck through kit.run_tool"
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
