"""Sign-off runs independent stages side by side: order, waits and verdicts checked on stand-in
stages, and the XOR stage fails when a cell's GDS is missing (the stage gets its own inputs)."""
import shutil
import subprocess
import sys
import threading
import time

import pytest

from keddun import KeddunError
from keddun.signoff import pick, schedule


def _runner(log):
    lock = threading.Lock()

    def run_stage(name, fn):
        with lock:
            log.append(("start", name))
        fn()
        with lock:
            log.append(("end", name))
    return run_stage


def test_waits_for_its_stages_and_keeps_two_busy():
    log = []
    nap = lambda: time.sleep(0.2)
    stages = [("a", nap, ()), ("b", nap, ()), ("c", nap, ("a", "b")), ("d", lambda: None, ())]
    schedule(stages, 2, _runner(log))
    pos = {e: i for i, e in enumerate(log)}
    assert pos[("start", "c")] > pos[("end", "a")] and pos[("start", "c")] > pos[("end", "b")]
    assert {n for _, n in log} == {"a", "b", "c", "d"} and len(log) == 8
    # a and b start before either ends: two at a time
    assert pos[("start", "b")] < pos[("end", "a")]
    # damaged: one at a time, b cannot start before a ends
    log.clear()
    schedule(stages, 1, _runner(log))
    assert log.index(("start", "b")) > log.index(("end", "a"))


def test_costliest_ready_stage_starts_first(monkeypatch):
    import keddun.signoff as S
    monkeypatch.setattr(S, "COST", {"long": 100})
    log = []
    schedule([("short", lambda: None, ()), ("long", lambda: None, ())], 1, _runner(log))
    assert log[0] == ("start", "long")


def test_stages_that_wait_on_each_other_are_refused():
    with pytest.raises(KeddunError, match="wait on each other"):
        schedule([("a", lambda: None, ("b",)), ("b", lambda: None, ("a",))], 2, lambda n, f: f())


def test_only_picks_whole_names_with_commas_in_them():
    st = [("1 a", None, ()), ("6 writecheck every latch, both drivers, every corner", None, ()), ("7 b", None, ())]
    assert [n for n, _, _ in pick(st, "7 b,6 writecheck every latch, both drivers, every corner")] == \
        ["6 writecheck every latch, both drivers, every corner", "7 b"]
    # damaged: a piece of a name is no stage
    assert pick(st, "both drivers") == [] and pick(st, "6 writecheck every latch") == []


def test_only_naming_no_stage_is_an_error(root):
    r = subprocess.run([sys.executable, "-m", "keddun.signoff", "-j", "1", "--only", "no such stage"],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 2 and "names no stage" in r.stderr, r.stdout + r.stderr


def test_xor_stage_fails_when_a_cell_was_not_laid_out(root, tmp_path):
    # a clone whose build/ holds no GDS: the stage must not pass on an empty list of inputs
    shutil.copytree(root / "cells", tmp_path / "cells")
    r = subprocess.run([sys.executable, "-m", "keddun.signoff", "-j", "1", "--only", "7 XOR vs kit cells"],
                       cwd=tmp_path, capture_output=True, text=True,
                       env={**__import__("os").environ, "PYTHONPATH": str(root)})
    assert r.returncode == 1, r.stdout + r.stderr
    row = next(l for l in r.stdout.splitlines() if l.startswith("| 7 XOR"))
    assert "FAIL" in row and "missing:" in row and "build/cells/inv_1/inv_1.gds" in row, row
