"""bench/sizing/run.py 'stages': the sizing checks behind the latch input/output stages (D pin
cap, write from an inv_1 at speed), on hrld_x1 and on the old hrld_x1 (the damage it must see)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OLD_SP = ROOT / "tests" / "cases" / "writecheck_hrld_old.sp"


def _bench():
    sys.path.insert(0, str(ROOT / "bench" / "sizing"))
    import run as bench
    return bench


def test_stage_rows_hrld_x1_pass():
    rows = _bench().stage_rows("hrld_x1")
    failed = [(label, value) for label, value, ok in rows if ok is False]
    assert not failed, failed
    cap = next(v for label, v, _ in rows if "D pin cap" in label)
    assert 1.0 < cap <= 3.0


def test_stage_checks_catch_the_old_hrld():
    b = _bench()
    # sim_text joins cells/ with the path given: an absolute path reads the test case
    files = [str(OLD_SP)]
    assert b.min_write_pulse("hrld_x1", files, "inv_1") > b.AT_SPEED.get("hrld_x1", 300.0)
    assert b.d_pin_cap("hrld_x1", files) > 3.0
