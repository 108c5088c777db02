"""Issue 37, the views proof: every committed generated view against what the build wrote under
build/views, byte for byte, and no file of the clone written by the build (keddun.views --check).

Each test builds a clone in tmp_path from the fixtures under tests/cases/views (a merged LEF with
nand2_1, the Verilog of aoi21_1, dffr_x1 and nand2_1, a report/compare.md, the netlist of the one
logic cell whose datasheet is a view) and a stand-in line for every other view, copies them to
build/views as a fresh build would leave them, damages the committed side, commits it and takes
make's snapshot: the undamaged clone passes, each damaged one fails naming the file and line."""
import re
import shutil
import subprocess
import sys

import pytest

from keddun import signoff
from keddun import views as V

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"
GIT = ["git", "-c", "user.name=keddun tests", "-c", "user.email=tests@keddun.invalid",
       "-c", "commit.gpgsign=false", "-c", "core.hooksPath=/dev/null"]


def _git(root, *args):
    subprocess.run([*GIT, *args], cwd=root, check=True, capture_output=True)


def clone(tmp_path, damage=None):
    """A clone whose build/views holds the fixtures as a fresh build writes them; `damage(root)`
    edits the committed side before it is committed and make's snapshot is taken."""
    root = tmp_path / "clone"
    shutil.copytree(CASES, root)
    (root / ".gitignore").write_text("build/\n")
    views = root / V.VIEWS_DIR
    for rel in V.view_list(root, views):
        f = root / rel
        if not f.exists():
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(f"stand-in for {rel}\n")
        (views / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(f, views / rel)
    if damage:
        damage(root)
    _git(root, "init", "-q")
    _git(root, "add", "-A")
    _git(root, "commit", "-qm", "fixture clone")
    V.snapshot(root, V.SNAPSHOT)
    return root


def edit(rel, old, new, count=1):
    """A damage: in the committed file `rel`, `old` replaced by `new` (`count` times, asserted)."""
    def apply(root):
        text = (root / rel).read_text()
        assert text.count(old) >= count, (rel, old)
        (root / rel).write_text(text.replace(old, new, count))
    return apply


def line_of(rel, text):
    """1-based line number of the first line of the fixture `rel` holding `text`."""
    return next(n for n, ln in enumerate((CASES / rel).read_text().split("\n"), 1) if text in ln)


def cli(root, *args):
    return subprocess.run([sys.executable, "-m", "keddun.views", "--root", str(root), *args],
                          capture_output=True, text=True, cwd=root,
                          env={**__import__("os").environ, "PYTHONPATH": str(CASES.parent.parent.parent)})


def test_undamaged_clone_passes(tmp_path):
    root = clone(tmp_path)
    assert V.check(root) == []
    r = cli(root, "--check")
    assert r.returncode == 0 and "every committed view equals its build view" in r.stderr, r.stdout + r.stderr


def test_lef_pin_moved_by_one_site_fails_naming_file_and_lines(tmp_path):
    """nand2_1 pin A, every RECT of its port 0.48 um (one site) to the right in the committed LEF."""
    rel = "lef/keddun_tall.lef"
    text = (CASES / rel).read_text()
    port = re.search(r"  PIN A\n.*?  END A\n", text, re.S).group(0)
    moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", lambda m: "RECT {:.3f} {} {:.3f} {} ;".format(
        float(m.group(1)) + 0.48, m.group(2), float(m.group(3)) + 0.48, m.group(4)), port)
    root = clone(tmp_path, edit(rel, port, moved))
    r = cli(root, "--check")
    assert r.returncode == 1, r.stdout + r.stderr
    n = line_of(rel, "RECT 1.450 1.450 1.780 1.620 ;")
    assert f"{rel}: 6 line(s) differ" in r.stdout, r.stdout
    assert (f"  {rel}:{n}: committed '      RECT 1.930 1.450 2.260 1.620 ;', "
            f"fresh '      RECT 1.450 1.450 1.780 1.620 ;'") in r.stdout, r.stdout


def test_verilog_function_with_two_inputs_exchanged_fails(tmp_path):
    rel = "verilog/keddun_tall.v"
    root = clone(tmp_path, edit(rel, "assign Y = ~((A1&A2)|B1);", "assign Y = ~((B1&A2)|A1);"))
    out = V.check(root)
    n = line_of(rel, "assign Y = ~((A1&A2)|B1);")
    assert out == [f"{rel}: 1 line(s) differ from the build view {root / V.VIEWS_DIR / rel} (written by make)",
                   f"  {rel}:{n}: committed '  assign Y = ~((B1&A2)|A1);', fresh '  assign Y = ~((A1&A2)|B1);'"], out


def test_specify_path_from_the_wrong_pin_fails(tmp_path):
    """dffr_x1's specify block with D and RESET_B exchanged: every line of it that names either."""
    rel = "verilog/keddun_tall.v"
    text = (CASES / rel).read_text()
    block = re.search(r"module dffr_x1 .*?  specify\n(.*?)  endspecify", text, re.S).group(1)
    swapped = block.replace("RESET_B", "@").replace("D,", "RESET_B,").replace("Q +: D", "Q +: RESET_B") \
        .replace("@", "D")
    root = clone(tmp_path, edit(rel, block, swapped))
    out = V.check(root)
    changed = sum(a != b for a, b in zip(block.split("\n"), swapped.split("\n")))
    assert changed == 6 and out[0].startswith(f"{rel}: {changed} line(s) differ"), out
    n = line_of(rel, "$setuphold(posedge CLK, posedge D,")
    assert (f"  {rel}:{n}: committed '    $setuphold(posedge CLK, posedge RESET_B, 0.0, 0.0, notifier);', "
            f"fresh '    $setuphold(posedge CLK, posedge D, 0.0, 0.0, notifier);'") in out, out
    assert len(out) == 1 + changed     # under the cap: every differing line listed


def test_stale_report_with_one_figure_changed_fails(tmp_path):
    rel = "report/compare.md"
    row = next(ln for ln in (CASES / rel).read_text().split("\n") if ln.startswith("| mux2_1 |"))
    fig = row.split(" | ")[5]                     # D->Q ps of our mux2_1
    stale = row.replace(f" | {fig} | ", " | 148.2 | ", 1)
    assert stale != row
    root = clone(tmp_path, edit(rel, row, stale))
    out = V.check(root)
    assert out == [f"{rel}: 1 line(s) differ from the build view {root / V.VIEWS_DIR / rel} (written by make)",
                   f"  {rel}:{line_of(rel, row)}: committed {stale!r}, fresh {row!r}"], out


def test_missing_build_view_fails_naming_who_writes_it(tmp_path):
    root = clone(tmp_path)
    (root / V.VIEWS_DIR / "report/resim.md").unlink()
    (root / V.VIEWS_DIR / "doc/nand2_1.md").unlink()
    out = V.check(root)
    assert out == [
        f"report/resim.md: build view {root / V.VIEWS_DIR / 'report/resim.md'} missing "
        f"(written by sign-off stage '{signoff.RESIM}')",
        f"doc/nand2_1.md: build view {root / V.VIEWS_DIR / 'doc/nand2_1.md'} missing (written by make (keddun.datasheet))"], out
    # no build views at all: every view missing, and the check says why
    shutil.rmtree(root / V.VIEWS_DIR)
    out = V.check(root)
    assert out[0].endswith("no build views (run make)") and len(out) == 1 + len(V.view_list(root, root / V.VIEWS_DIR))


def test_unreadable_or_garbled_build_view_fails(tmp_path):
    root = clone(tmp_path)
    lef = root / V.VIEWS_DIR / "lef/keddun_tall.lef"
    lef.unlink()
    lef.mkdir()                                   # a folder where the file should be
    (root / V.VIEWS_DIR / "tech/keddun_tall_tracks.tcl").write_bytes(b"make_tracks \xff\n")
    out = V.check(root)
    assert any(m.startswith("lef/keddun_tall.lef: build view") and "unreadable" in m for m in out), out
    assert any(m.startswith("tech/keddun_tall_tracks.tcl: build view") and "not UTF-8 at byte 12" in m
               for m in out), out


def test_tracked_file_written_by_the_build_fails(tmp_path):
    """The old make: it wrote the fresh LEF over the committed one, so the comparison read the
    file it had just written and passed. The views are then equal; the snapshot says who wrote."""
    root = clone(tmp_path, edit("lef/keddun_tall.lef", "SIZE 2.400 BY 5.040", "SIZE 2.880 BY 5.040"))
    shutil.copyfile(root / V.VIEWS_DIR / "lef/keddun_tall.lef", root / "lef/keddun_tall.lef")
    (root / "report/gcd.md").write_text("a new file in the clone\n")
    out = V.check(root)
    assert out == [f"lef/keddun_tall.lef: was written since make started ({root / V.SNAPSHOT}): the build wrote into the repo",
                   f"report/gcd.md: appeared since make started ({root / V.SNAPSHOT}): the build wrote into the repo"], out
    r = cli(root, "--tracked")
    assert r.returncode == 1 and "lef/keddun_tall.lef: was written" in r.stdout, r.stdout + r.stderr
    # no snapshot: the check cannot run, so it fails
    (root / V.SNAPSHOT).unlink()
    assert "no readable snapshot" in V.tracked_changes(root, V.SNAPSHOT)[0]


def test_every_differing_line_counted_the_list_capped(tmp_path):
    rel = "lef/keddun_tall.lef"
    root = clone(tmp_path, edit(rel, " ;\n", " ; \n", count=20))
    out = V.check(root, cap=3)
    assert out[0].startswith(f"{rel}: 20 line(s) differ") and out[0].endswith("the first 3 listed"), out
    assert len(out) == 4


def test_stray_build_view_fails(tmp_path):
    root = clone(tmp_path)
    (root / V.VIEWS_DIR / "report/gcd.md").write_text("not a view\n")
    out = V.check(root)
    assert len(out) == 1 and "build/views/report/gcd.md: not a view keddun.views knows" in out[0], out


def test_commit_copies_the_build_views_into_place(tmp_path):
    rel = "verilog/keddun_tall.v"
    root = clone(tmp_path, edit(rel, "assign Y = ~((A1&A2)|B1);", "assign Y = ~((B1&A2)|A1);"))
    (root / V.VIEWS_DIR / "report/shiftreg16.md").unlink()        # its stage did not run
    done = V.commit(root)
    assert f"wrote {rel}" in done and any(d.startswith("kept report/shiftreg16.md as committed") for d in done)
    assert (root / rel).read_text() == (CASES / rel).read_text()
    # a view make writes is missing: nothing copied
    root2 = clone(tmp_path / "2", edit(rel, "assign Y = ~((A1&A2)|B1);", "assign Y = ~((B1&A2)|A1);"))
    (root2 / V.VIEWS_DIR / "lef/keddun_tall.lef").unlink()
    with pytest.raises(V.KeddunError, match="nothing copied: .*lef/keddun_tall.lef missing"):
        V.commit(root2)
    assert "~((B1&A2)|A1)" in (root2 / rel).read_text()


def test_liberty_views_are_compared_and_committed_only_when_make_lib_wrote_them(tmp_path):
    """`make` does not regenerate lib/ (the sign-off proves it through its manifest); a developer's
    `make lib` leaves build/views/lib, which the check then compares byte for byte and
    views-commit copies."""
    views = tmp_path / "views"
    views.mkdir()
    names = V.view_list(ROOT, views)
    assert not any(n.startswith("lib/") for n in names)
    rel = V.lib_views()[0]
    (views / rel).parent.mkdir(parents=True)
    (views / rel).write_text((ROOT / rel).read_text().replace("0.", "1.", 1))
    assert rel in V.view_list(ROOT, views)
    diff = V.file_diff(rel, ROOT / rel, views / rel, V.writers()[rel])
    assert diff[0].startswith(f"{rel}: 1 line(s) differ") and "make lib" in diff[0]


def test_no_git_clone_is_a_one_line_error(tmp_path):
    (tmp_path / V.SNAPSHOT).parent.mkdir(parents=True)
    (tmp_path / V.SNAPSHOT).write_text('{"head": "0", "files": {}}\n')
    r = cli(tmp_path, "--tracked")           # no git clone here: the check cannot run, so it fails
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and r.stderr.startswith("keddun views: error: git"), r.stderr


def test_signoff_views_stage_waits_for_every_report_writer():
    stages = signoff.stage_list(1, lambda name, cmd: (True, ""), ["inv_1"])
    names = [n for n, _, _ in stages]
    after = next(a for n, _, a in stages if n == signoff.VIEWS)
    assert set(after) == set(signoff.WRITERS.values()) and all(w in names for w in after)
    assert not any(n.startswith("1 LEF") for n in names)       # replaced by the views check
    assert set(signoff.WRITERS) | set(V.MADE) | set(V.lib_views()) == set(V.writers())


def test_signoff_removes_a_writers_report_before_the_writer_runs(tmp_path):
    """A writer stage that runs writes its report anew: its earlier report is removed first, so a
    crash leaves it missing (a failure of the views check), never the earlier one compared."""
    views = tmp_path / "views"
    for rel in signoff.WRITERS:
        (views / rel).parent.mkdir(parents=True, exist_ok=True)
        (views / rel).write_text("an earlier run's report\n")
    stages = signoff.stage_list(1, lambda name, cmd: (True, ""), ["inv_1"])
    only_views = [s for s in stages if s[0] == signoff.VIEWS]
    assert signoff.clear_reports(only_views, views) == []          # --only the check: kept
    block = [s for s in stages if s[0] == signoff.BLOCK]
    assert signoff.clear_reports(block, views) == ["report/shiftreg16.md"]
    assert sorted(signoff.clear_reports(stages, views)) == ["report/resim.md", "report/writecheck.md"]
    assert not any((views / rel).exists() for rel in signoff.WRITERS)
