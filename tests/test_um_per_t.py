"""Issue 22: the README's um-per-transistor table is what `python -m keddun.gen.check --readme`
computes from the committed library LEF (lef/keddun_tall.lef, which the sign-off holds equal to a
fresh build: `python -m keddun.views --check`), and a damaged copy is reported row by row."""
import os
import re
import subprocess
import sys

import pytest

from keddun.gen import check
from keddun.layout import SITE


@pytest.fixture(scope="module")
def lef(root):
    return (root / check.LIB_LEF).read_text()


@pytest.fixture(scope="module")
def rows(root, lef):
    return check.um_rows(lef, root / "cells")


@pytest.fixture(scope="module")
def readme(root):
    return (root / "README.md").read_text()


def _cmd(root, *args):
    env = dict(os.environ, PYTHONPATH=str(root), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "keddun.gen.check", *args], cwd=root, env=env,
                          capture_output=True, text=True)


def _damage(readme, cell, col, value):
    """The README with one value of one row of the um-per-T table replaced."""
    head, have = check.readme_rows(readme)
    old = "| " + " | ".join(have[cell][c] for c in head) + " |"
    new = "| " + " | ".join(value if c == col else have[cell][c] for c in head) + " |"
    assert readme.count(old) == 1
    return readme.replace(old, new)


def test_readme_table_is_the_lef(readme, rows):
    assert check.readme_diff(readme, rows) == []
    # and the table is exactly what --readme writes (no hand edit between the markers)
    assert check.write_readme(readme, rows) == readme


def test_every_cell_has_a_row_with_figures(root, rows, lef):
    from keddun.catalog import all_cells
    assert [r["cell"] for r in rows] == all_cells(root / "cells")
    widths = check.lef_widths(lef)
    for r in rows:
        w = widths[r["cell"]]
        assert r["width um"] == f"{w:.2f}" and int(r["sites"]) * SITE == round(w * 1000)
        if int(r["transistors"]):
            assert r["um per T"] == f"{w / int(r['transistors']):.2f}"
    by = {r["cell"]: r for r in rows}
    # the kit's own figures: its LEF SIZE and its CDL devices counted with ng x m
    assert (by["inv_4"]["kit cell"], by["inv_4"]["kit width"], by["inv_4"]["kit T"]) == \
        ("sg13g2_inv_4", "2.88", "8")          # MP0/MN0 ng=4
    assert (by["buf_4"]["kit cell"], by["buf_4"]["kit T"]) == ("sg13g2_buf_4", "11")
    assert by["hrld_x1"]["kit cell"] == "sg13g2_dlhq_1" and by["hrld_x1"]["kit T"] == "18"
    assert by["dffr_x1"]["kit cell"] == "sg13g2_dfrbp_1"
    for c in ("ce2_x1", "cgce2_x1", "setf_x1", "maj3_x1", "TAP"):
        assert [by[c][k] for k in check.UMT_COLS[6:]] == ["-"] * 4


def test_command_check_passes_on_the_readme(root):
    r = _cmd(root, "--readme", "README.md", "--check")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "equals" in r.stderr


def test_damaged_readme_is_reported(root, tmp_path, readme, rows):
    by = {r["cell"]: r for r in rows}
    wider = f"{float(by['nand2_1']['width um']) + SITE / 1000:.2f}"        # one site wider
    swapped = "sg13g2_nor2_1"     # same width and transistor count as sg13g2_nand2_1 in the kit
    assert by["nor2_1"]["kit cell"] == swapped and by["inv_2"]["kit cell"] != swapped
    bad = _damage(_damage(readme, "nand2_1", "width um", wider), "inv_2", "kit cell", swapped)
    diff = check.readme_diff(bad, rows)
    assert diff == [f"inv_2: kit cell README {swapped}, now {by['inv_2']['kit cell']}",
                    f"nand2_1: width um README {wider}, now {by['nand2_1']['width um']}"]
    # the same through the command, which exits 1 and writes nothing
    p = tmp_path / "README.md"
    p.write_text(bad)
    r = _cmd(root, "--readme", str(p), "--check")
    assert r.returncode == 1 and r.stdout.splitlines() == diff, r.stdout + r.stderr
    assert p.read_text() == bad
    # without --check the command rewrites the table back to the LEF's
    r = _cmd(root, "--readme", str(p))
    assert r.returncode == 0, r.stderr
    assert p.read_text() == readme


def test_kit_swap_with_the_same_figures_is_reported(readme, rows):
    # nand2_1 beside sg13g2_nor2_1: width 1.92 and 4 transistors like sg13g2_nand2_1, so only the
    # name tells; it still differs
    bad = _damage(readme, "nand2_1", "kit cell", "sg13g2_nor2_1")
    assert check.readme_diff(bad, rows) == ["nand2_1: kit cell README sg13g2_nor2_1, now sg13g2_nand2_1"]


def test_wider_lef_macro_is_reported(root, tmp_path, readme, lef):
    # a LEF whose nand2_1 is one site wider: the README no longer equals it (width, sites, um per T)
    m = re.search(r"^MACRO nand2_1\n.*?^  SIZE ([\d.]+) BY", lef, re.S | re.M)
    w = float(m.group(1))
    bad_lef = lef[:m.start(1)] + f"{w + SITE / 1000:.3f}" + lef[m.end(1):]
    p = tmp_path / "keddun_tall.lef"
    p.write_text(bad_lef)
    diff = check.readme_diff(readme, check.um_rows(bad_lef, root / "cells"))
    assert [d.split(" README")[0] for d in diff] == ["nand2_1: sites", "nand2_1: width um",
                                                      "nand2_1: um per T"]
    r = _cmd(root, "--readme", "README.md", "--lef", str(p), "--check")
    assert r.returncode == 1 and r.stdout.splitlines() == diff, r.stdout + r.stderr


def test_missing_markers_are_an_error(rows):
    from keddun import KeddunError
    with pytest.raises(KeddunError, match="um-per-t begin"):
        check.readme_diff("# no table here\n", rows)
