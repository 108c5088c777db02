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


def _cli(f, *args):
    return subprocess.run([sys.executable, "-m", "keddun.unmet", "--file", str(f), *args],
                          capture_output=True, text=True)


def test_cli_exit_each_side_of_an_empty_list(tmp_path):
    """`python -m keddun.unmet` on no rows and on one row. Printing the list never fails (CI
    prints it after every run; only a list it cannot read sets CI's exit, `|| rc=1`): exit 0
    both, the row named. The release gate: exit 0 with no rows (would tag), exit 1 with one row,
    naming it. Kills the mutants `if rows` -> `if not rows` / `len(rows) > 1` in release (one row
    would tag), release's refusal returning 0, and a summary that drops the row."""
    empty, one = tmp_path / "empty.md", tmp_path / "one.md"
    empty.write_text(HEAD)
    one.write_text(HEAD + "| w-x | #16 | width | <= 1 um | 2 um | `make` |\n")
    r = _cli(empty)
    assert (r.returncode, r.stdout, r.stderr) == (0, "unmet figures: none\n", ""), r
    r = _cli(one)
    assert r.returncode == 0 and r.stdout.startswith("unmet figures: 1 row(s)") and "  w-x [#16] width" in r.stdout, r
    r = _cli(empty, "--release", "9.9", "--dry-run")
    assert (r.returncode, r.stdout, r.stderr) == (0, "release: would tag v9.9\n", ""), r
    r = _cli(one, "--release", "9.9", "--dry-run")
    assert r.returncode == 1 and r.stdout == "", r
    assert r.stderr == "release: refused, 1 unmet figure(s) hold it: w-x\n", r


@pytest.mark.parametrize("args", [(), ("--release", "9.9", "--dry-run")])
def test_cli_garbled_or_missing_list_is_an_error_exit(tmp_path, args):
    """A garbled table (a cell short, the separator gone) or no file at all: exit 2 and one line
    `keddun unmet: error: ...`, never a silent empty list (which would read as "none" and let a
    release tag). Kills the mutants error exit 2 -> 0 and a read that skips a bad row."""
    short = tmp_path / "short.md"
    short.write_text(HEAD + "| a | #1 | w | g | m |\n")
    nosep = tmp_path / "nosep.md"
    nosep.write_text(HEAD.split("\n")[0] + "\n| a | #1 | w | g | m | c |\n")
    for f in (short, nosep, tmp_path / "missing.md"):
        r = _cli(f, *args)
        assert r.returncode == 2 and r.stdout == "", (f, r)
        err = r.stderr.strip().splitlines()
        assert len(err) == 1 and err[0].startswith("keddun unmet: error: "), (f, r)
