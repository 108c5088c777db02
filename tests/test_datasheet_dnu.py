"""The datasheets' radiation section: each sequential cell's stated figures at typ and slow
(Qcrit, ceiling with its pair and spacing, Q-only, permanent upset, Q's wrong time at 48 fC, the
pairs failing at 10/20/30 fC, per clock phase for a flip-flop), the ceiling picture linked; a cell
or corner not measured reads n/a with the reason; a missing or garbled data file is one line."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from keddun import KeddunError, datasheet

ROOT = Path(__file__).parents[1]
FIXTURE = Path(__file__).parent / "cases" / "table28" / "dnu_ceiling.json"


def _section(cell, table=FIXTURE):
    return datasheet.inject_lines(cell, Path("build"), table)


def test_latch_figures_at_typ_and_slow():
    lines = _section("hrld_x1")
    text = "\n".join(lines)
    assert "| typ | 12.11 (I4) | 21.61 | I2+I6 (hold/1) | 3.38 | 26.61 | 48.93 | 21.61 |" in text, text
    assert "| slow | 8.14 (I4) | 17.64 | I2+I6 (hold/1) | 3.38 | 22.64 | 40.50 | 17.64 |" in text, text
    # Q's wrong time at 48 fC and the failing pairs, per corner
    assert "| typ | I2+I6 | hold/1 | 10.50 ns wrong, back for good 10.60 ns after the strike |" in text
    assert "| typ | none | none | I2+I6, I4+QI |" in text and "| slow | none | I2+I6 | I2+I6, I4+QI |" in text
    # the ceiling picture stays linked
    assert "[`build/cells/hrld_x1/dnu_ceiling.png`](../build/cells/hrld_x1/dnu_ceiling.png)" in text
    # the kit latch stays wrong at 48 fC: said so, not a number of ns
    dl = "\n".join(_section("sg13g2_dlhq_1"))
    assert "| typ | qint+qint_b | hold/1 | still wrong 100 ns after the strike |" in dl, dl


def test_flip_flop_phases_and_an_unmeasured_corner():
    text = "\n".join(_section("dffr_x1"))
    assert "| typ | 11.50 (SI2) | 10.99 | MI2+MI6 (clk1/0) | n/a |" in text, text
    assert "| slow | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |" in text, text
    assert "slow: not measured (data/dnu_ceiling.json has no entry)." in text
    assert "| typ | clk1 | 10.99 | MI2+MI6 (clk1/0) |" in text and "| typ | clk0 | 11.75 | SI2+SI6 (clk0/1) |" in text
    # a cell the file does not state at all
    assert "No stated DNU ceiling" in "\n".join(_section("tmr_x1"))


def test_entry_before_issue_28_says_why(tmp_path):
    data = json.loads(FIXTURE.read_text())
    e = data["cells"]["hrld_x1"]["typ"]
    for k in ("nodes", "permanent_fc", "qcrit_fc", "q_wrong", "failing_at"):
        e.pop(k)
    p = tmp_path / "old.json"
    p.write_text(json.dumps(data))
    text = "\n".join(_section("hrld_x1", p))
    assert "| typ | n/a | 21.61 | I2+I6 (hold/1) | 3.38 | 26.61 | n/a |" in text, text
    assert "typ: recorded before issue 28" in text


def test_missing_or_garbled_file_is_one_line_error(tmp_path):
    with pytest.raises(KeddunError, match="missing"):
        _section("hrld_x1", tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    data = json.loads(FIXTURE.read_text())
    data["cells"]["hrld_x1"]["slow"]["q_only_fc"] = None
    bad.write_text(json.dumps(data))
    with pytest.raises(KeddunError, match="hrld_x1 slow: q_only_fc = None is not a number"):
        _section("hrld_x1", bad)
    # the stage: one line, exit 2, no sheet written (not even the gates' before the latch)
    for table, words in ((tmp_path / "none.json", "missing"), (bad, "q_only_fc")):
        out = tmp_path / "doc"
        p = subprocess.run([sys.executable, "-m", "keddun.datasheet", "--cells", "inv_1,hrld_x1", "--table",
                            str(table), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        err = p.stderr.strip().splitlines()
        assert p.returncode == 2 and len(err) == 1 and words in err[0], p.stderr
        assert not out.exists()


def test_ceiling_plots_from_the_stated_table(tmp_path):
    """`make` draws the linked picture from the stated table, no simulation: a cell the file
    states gets one, a cell it does not state none; a malformed table is a one-line error."""
    assert datasheet.ceiling_plots(["hrld_x1", "inv_1"], tmp_path / "b", FIXTURE) == 0
    assert (tmp_path / "b" / "cells" / "hrld_x1" / "dnu_ceiling.png").stat().st_size > 0
    assert not (tmp_path / "b" / "cells" / "inv_1").exists()
    bad = tmp_path / "bad.json"
    bad.write_text("[1, 2]")
    with pytest.raises(KeddunError, match="not a ceiling table"):
        datasheet.ceiling_plots(["hrld_x1"], tmp_path / "b", bad)
    with pytest.raises(KeddunError, match="missing"):
        datasheet.ceiling_plots(["hrld_x1"], tmp_path / "b", tmp_path / "none.json")


def test_q_wrong_text():
    assert datasheet._wrong_text({"wrong_ns": 0.0, "back_ns": 0.0}, 100) == "never wrong"
    assert datasheet._wrong_text({"wrong_ns": 99.98, "back_ns": None}, 100) == "still wrong 100 ns after the strike"
    assert datasheet._wrong_text({"wrong_ns": 10.72, "back_ns": 10.75}, 100) == \
        "10.72 ns wrong, back for good 10.75 ns after the strike"
