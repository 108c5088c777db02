"""bench/sizing/run.py 'cgce2': the keeper on Y of the standalone cgce2 cells holds Y at fast
and still lets the C-element switch at slow; each half of the check gets a damaged copy."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _bench():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


def _failed(rows, word):
    return [(label, value) for label, value, ok in rows if ok is False and word in label]


def test_cgce2_keeper_holds_and_switches():
    rows = _bench().check_cgce2()
    assert not [r for r in rows if r[2] is False], rows


def test_missing_keeper_is_caught():
    bench = _bench()
    rows = bench.check_cgce2(bench.strip_keeper(bench.sim_text("cgce2.sp")), tag="_nokeeper")
    assert len(_failed(rows, "fast hold")) == 2, rows


def test_strong_keeper_is_caught():
    # feedback stacks cut to one device each: the keeper then out-fights the x1 stack at slow
    bench = _bench()
    text = "\n".join(l for l in bench.sim_text("cgce2.sp").splitlines()
                     if not l.startswith(("XMNKF2", "XMNKF3", "XMNKF4", "XMNKF5", "XMPKF2", "XMPKF3")))
    text = text.replace(" K_n1 VSS sg13", " VSS VSS sg13").replace(" K_p1 VDD sg13", " VDD VDD sg13")
    rows = bench.check_cgce2(text, tag="_strong")
    assert _failed(rows, "cgce2_x1 slow"), rows
