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


def test_a_write_run_that_stops_early_is_an_error_not_a_failed_write(monkeypatch):
    # damage: the run ends before its reads (as ngspice's "timestep too small" ends one). Read
    # as "not written", such a run made min_write_pulse infinite and passed the old hrld_x1's
    # check above without simulating it
    import pytest
    b = _bench()
    monkeypatch.setattr(b, "tran", lambda step, stop, tmax: f".tran {step} 0.5n")
    with pytest.raises(RuntimeError, match="missing"):
        b.write_ok("hrld_x1", ["inv.sp", "hrld.sp"], 300.0, "inv_1")
