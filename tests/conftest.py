import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def deck_copy(tmp_path):
    """A private copy of the kit's DRC deck (rule decks + docs) that a test may damage."""
    src = KIT / "libs.tech/klayout/tech/drc"
    dst = tmp_path / "drc"
    shutil.copytree(src / "rule_decks", dst / "rule_decks")
    shutil.copytree(src / "docs", dst / "docs")
    return dst


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """No test is skipped here: a skip (a missing tool, an unbuilt cell) is reported as a failure,
    so a check can never vanish without a red run. Figures not yet met live in UNMET.md instead."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        rep.outcome = "failed"
        rep.longrepr = f"skipped tests are not allowed (UNMET.md holds unmet figures): {rep.longrepr}"
