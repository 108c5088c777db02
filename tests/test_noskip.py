"""The conftest hook turns any skip into a failure: a damaged copy (a skipping test) must go red."""
import shutil
import subprocess
import sys
from pathlib import Path


def test_a_skipped_test_fails_the_run(tmp_path):
    shutil.copy(Path(__file__).with_name("conftest.py"), tmp_path / "conftest.py")
    # the damaged copy: one test that skips itself, one skipped by a marker (tests/cases, not collected)
    shutil.copy(Path(__file__).with_name("cases") / "noskip_damaged.py.txt", tmp_path / "test_s.py")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 1, r.stdout
    last = r.stdout.splitlines()[-1]
    assert "1 failed, 1 error" in last and "skipped" not in last, r.stdout   # the marker skips at setup
