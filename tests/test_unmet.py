"""The unmet-figures list: the committed file parses, CI's summary names every row, release refuses."""
import subprocess
import sys

import pytest

from keddun import KeddunError, unmet

HEAD = "| id | issue | what | goal | measured now | command |\n|---|---|---|---|---|---|\n"


def test_committed_list_parses_and_names_open_issues():
    rows = unmet.read()
    assert all(r.issue.startswith("#") for r in rows)
    assert unmet.summary(rows).count("\n") == len(rows) + 1


def test_release_refuses_with_rows_and_names_them(tmp_path, capsys):
    f = tmp_path / "U.md"
    f.write_text(HEAD + "| w-x | #16 | width | <= 1 um | 2 um | `make` |\n")
    assert unmet.release(unmet.read(f), "9.9", tag=False) == 1
    assert "w-x" in capsys.readouterr().err


def test_release_tags_only_when_empty(tmp_path):
    f = tmp_path / "U.md"
    f.write_text(HEAD)
    assert unmet.read(f) == []
    assert unmet.release([], "9.9", tag=False) == 0


@pytest.mark.parametrize("bad", [
    "| id | issue | what | goal | command |\n|---|---|---|---|---|\n",                  # a column dropped
    HEAD + "| a | #1 | w | g | m |\n",                                                      # a cell short
    HEAD + "| a | #1 | w | g | m | c |\n| a | #2 | w | g | m | c |\n",                       # id twice
    HEAD + "| a | 13 | w | g | m | c |\n",                                                  # issue not #N
    HEAD + "| a | #1 | w |  | m | c |\n",                                                   # empty goal
])
def test_damaged_list_is_a_one_line_error(tmp_path, bad):
    f = tmp_path / "U.md"
    f.write_text(bad)
    with pytest.raises(KeddunError):
        unmet.read(f)


def test_cli_release_refuses_on_committed_rows():
    rows = unmet.read()
    r = subprocess.run([sys.executable, "-m", "keddun.unmet", "--release", "0.0.0-test", "--dry-run"],
                       capture_output=True, text=True)
    assert (r.returncode == 1) == bool(rows)
