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


# ---------------------------------------------------------------- what `make` built
# A test of an undamaged cell reads the layout `make` built in this clone (the sign-off runs after
# make): laying a latch out again costs minutes of CPU. Missing or older than the sources of its
# make rule (the Makefile's build/cells/%/cell.ok), it is a failure naming the command, never a skip
# and never a silent second layout.
BUILT = ROOT / "build/cells"


def _layout_sources():
    return [*(ROOT / "cells").glob("*.sp"), ROOT / "keddun/layout.py", ROOT / "keddun/lef.py",
            ROOT / "keddun/lvs.py",
            *(ROOT / "keddun/gen").glob("*.py")]


def made_dir(name: str) -> Path:
    """build/cells/NAME as make left it (NAME.gds, NAME.lef, NAME.lvs.sp, lvs.txt, lvs/, ...)."""
    ok = BUILT / name / "cell.ok"
    if not ok.is_file():
        pytest.fail(f"build/cells/{name} not built: run `make` first (`make test` does)", pytrace=False)
    newest = max(_layout_sources(), key=lambda p: p.stat().st_mtime)
    if ok.stat().st_mtime < newest.stat().st_mtime:
        pytest.fail(f"build/cells/{name} is older than {newest.relative_to(ROOT)}: run `make` again",
                    pytrace=False)
    return BUILT / name


def made_built(name: str):
    """The layout.Built of a cell make laid out, read back from its GDS and LEF: the drawn cell, the
    width (LEF SIZE), each pin's Metal1 (LEF PORT, what keddun.lef grew from the generator's seeds)
    and DIRECTION. Read back right only if it gives make's LEF again, which is checked here."""
    import re

    import klayout.db as kdb

    from keddun import layout, lef
    d = made_dir(name)
    text = (d / f"{name}.lef").read_text()
    src = kdb.Layout()
    src.read(str(d / f"{name}.gds"))
    cell = layout.Cell(name)
    cell.top.copy_tree(src.top_cell())
    width = round(float(re.search(rf"MACRO {name}\n.*?SIZE ([\d.]+) BY", text, re.S).group(1)) * 1000)
    b = layout.Built(cell, width)
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        b.direction[pin] = re.search(r"DIRECTION (\w+) ;", body).group(1)
        m1 = re.search(r"LAYER Metal1 ;\n((?:\s*RECT [^\n]*\n)*)", body)
        b.pins[pin] = [tuple(round(float(v) * 1000) for v in r.split()[1:5])
                       for r in m1.group(1).strip().splitlines()] if m1 else []
    if lef.lef_text(b, name) != text:
        pytest.fail(f"build/cells/{name}: the layout read back does not give make's LEF again", pytrace=False)
    return b
