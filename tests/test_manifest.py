"""Issue 37: the Liberty manifest (lib/manifest.tsv, keddun/manifest.py) proves the committed
Liberty against this clone's build without regenerating it whole.

Each damaged copy is made here, in tmp_path, from the committed lib/ and this build's extracted
netlists, and must fail on its own: a cell-corner hand-edited (a hold table doubled) with its
fingerprint unchanged; a manifest row removed, garbled, duplicated, or the manifest missing; a
library header edited; a cell missing from one corner; an extracted netlist that no longer
matches the manifest (regenerated and compared: its Liberty moved). The canonical netlist is
held to what the bench sees: port order, comments, blank lines and number spelling do not
move a fingerprint, a value does.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from keddun import characterize as C, manifest as M

ROOT = Path(__file__).resolve().parent.parent
NET = """* extracted by klayout-pex (2.5D) mode=CC from x.gds:x
.subckt inv_1 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=1 pre_layout=0
XM2 Y A VDD VDD sg13_lv_pmos w=9.4e-07 l=1.3e-07 ng=1 m=1 pre_layout=0
C1 A Y 1.26905e-16
.ends inv_1
"""


def test_canonical_netlist_is_what_the_bench_sees():
    base = M.canonical_netlist(NET)
    same = (NET.replace(".subckt inv_1 A Y VDD VSS", ".subckt inv_1 Y VDD A VSS")   # port order
            .replace("C1 A Y 1.26905e-16", "* a comment\n\nC1   A  Y  0.126905f")       # spelling
            .replace("w=9.4e-07", "w=0.94u"))
    assert M.canonical_netlist(same) == base
    assert M.canonical_netlist(NET.replace("1.26905e-16", "1.26906e-16")) != base     # a value
    assert M.canonical_netlist(NET.replace("w=1e-06", "w=1.1e-06")) != base
    assert M.canonical_netlist(NET.replace("XM1 Y A VSS", "XM1 A Y VSS")) != base     # a connection
    # a continuation line joins its element: the same element either way
    assert M.canonical_netlist(NET.replace(" ng=1 m=1 pre_layout=0\nXM2", "\n+ ng=1 m=1 pre_layout=0\nXM2", 1)) == base


def test_the_sample_is_one_cell_per_family_as_the_issue_names():
    assert M.SAMPLE == ("inv_1", "mux2_1", "hrld_x1", "dice_x1")
    assert set(M.SAMPLE) <= set(M.expected_cells())


@pytest.fixture
def lib_copy(tmp_path):
    d = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", d)
    return d


def _verify(lib_dir, build="build"):
    probs, stale, _ = M.verify(lib_dir, ROOT, build)
    return probs, stale


def test_the_committed_liberty_verifies_against_this_build(lib_copy):
    assert _verify(lib_copy) == ([], [])


def _edit_group(lib_dir, corner, cell, fn):
    f = M.lib_path(lib_dir, corner)
    text = f.read_text()
    _, groups = M.split_library(text)
    new = fn(groups[cell])
    assert new != groups[cell]
    f.write_text(text.replace(groups[cell], new))


def _double_hold(group):
    """Every value of the first hold_falling table doubled: a plausible hand edit."""
    m = re.search(r"timing_type : hold_falling;.*?values \((.*?)\);", group, re.S)
    vals = m.group(1)
    doubled = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda n: f"{2 * float(n.group(0)):.6g}", vals)
    return group[:m.start(1)] + doubled + group[m.end(1):]


def test_a_hand_edited_hold_table_fails_with_its_fingerprint_unchanged(lib_copy):
    _edit_group(lib_copy, "slow", "hrld_x1", _double_hold)
    probs, stale = _verify(lib_copy)
    assert probs == ["slow hrld_x1: Liberty text differs from its recorded hash (edited by hand?)"]
    assert stale == []


def test_one_digit_changed_in_one_cell_corner_fails_alone(lib_copy):
    _edit_group(lib_copy, "fast", "inv_1", lambda g: g.replace("0.", "1.", 1))
    probs, _ = _verify(lib_copy)
    assert probs == ["fast inv_1: Liberty text differs from its recorded hash (edited by hand?)"]


def test_a_header_edit_fails(lib_copy):
    f = M.lib_path(lib_copy, "typ")
    f.write_text(f.read_text().replace("default_max_transition", "default_max_transition ", 1))
    probs, _ = _verify(lib_copy)
    assert [p.split(":")[0] for p in probs] == [f"typ {M.LIBRARY}"]


def _rows(lib_dir):
    return (lib_dir / M.NAME).read_text().splitlines(keepends=True)


@pytest.mark.parametrize("damage, expect", [
    ("drop", "typ mux2_1: no manifest row"),
    ("garble", "not a manifest row"),
    ("short", "not a manifest row"),
    ("twice", "listed twice"),
    ("header", "header is not the manifest's"),
    ("missing", "manifest.tsv: missing"),
    ("extra", "manifest row for a cell-corner the library does not have"),
])
def test_a_damaged_manifest_fails(lib_copy, damage, expect):
    p = lib_copy / M.NAME
    rows = _rows(lib_copy)
    k = next(i for i, r in enumerate(rows) if r.startswith("typ\tmux2_1\t"))
    if damage == "drop":
        del rows[k]
    elif damage == "garble":
        rows[k] = rows[k].replace("\t", "\tzz", 2)
    elif damage == "short":
        rows[k] = rows[k].rsplit("\t", 1)[0] + "\n"
    elif damage == "twice":
        rows.insert(k, rows[k])
    elif damage == "header":
        rows[1] = rows[1].replace("fingerprint", "fp")
    elif damage == "extra":
        rows.append(rows[k].replace("mux2_1", "nokit_1"))
    if damage == "missing":
        p.unlink()
    else:
        p.write_text("".join(rows))
    probs, _ = _verify(lib_copy)
    assert any(expect in m for m in probs), probs


def test_a_cell_missing_from_one_corner_fails(lib_copy):
    f = M.lib_path(lib_copy, "fast")
    f.write_text(C._only_cells(f.read_text(), [c for c in M.expected_cells() if c != "nor2_1"]))
    probs, _ = _verify(lib_copy)
    assert any(m.startswith("fast: the Liberty's cells are not the library's; missing nor2_1") for m in probs), probs
    assert not any(m.startswith(("typ", "slow")) for m in probs), probs


def test_a_missing_corner_file_fails(lib_copy):
    M.lib_path(lib_copy, "slow").unlink()
    probs, _ = _verify(lib_copy)
    assert any(m.endswith(f"{C.LIB_NAME['slow']}.lib: missing") for m in probs), probs


def _build_copy(tmp_path):
    """This build's extracted netlists (all the fingerprints read) in a build folder of their own."""
    b = tmp_path / "build"
    for c in M.expected_cells():
        src = ROOT / "build" / "cells" / c / f"{c}.pex.spice"
        if src.exists():
            (b / "cells" / c).mkdir(parents=True)
            shutil.copy(src, b / "cells" / c / src.name)
    return b


def test_a_damaged_netlist_moves_its_fingerprint_and_its_regenerated_liberty(lib_copy, tmp_path):
    b = _build_copy(tmp_path)
    net = b / "cells" / "inv_1" / "inv_1.pex.spice"
    text = net.read_text()
    # the output node's largest capacitance to a rail x 20: the cell's delay must move
    caps = [(float(m.group(2)), m) for m in re.finditer(r"^(C\S+ (?:Y \S+|\S+ Y)) (\S+)$", text, re.M)]
    _, m = max(caps, key=lambda t: t[0])
    net.write_text(text.replace(m.group(0), f"{m.group(1)} {20 * float(m.group(2)):g}"))
    probs, notes = M.check(lib_copy, ROOT, str(b), str(tmp_path / "regen"), jobs=2, sample=())
    moved = [m for m in probs if "fingerprint differs" in m]
    assert [m.split(":")[0] for m in moved] == ["typ inv_1", "slow inv_1", "fast inv_1"]
    assert all("(netlist moved)" in m for m in moved)
    for co in C.CORNERS:
        assert any(m.startswith(f"{co} inv_1: regenerated differs") for m in probs), (co, probs)
    assert notes[-1].startswith("3 cell-corners regenerated (inv_1)")


def test_regenerated_groups_compare_within_one_print_digit_and_one_grid_step():
    g = ('  cell (x) {\n    a : 1.00000;\n    rise_constraint (t) {\n      values ("0.5, 0.7");\n'
         '    }\n  }\n')
    assert M.compare_group(g, g) == []
    assert M.compare_group(g, g.replace("1.00000", "1.00001")) == []          # one print digit
    assert M.compare_group(g, g.replace("1.00000", "1.00003")) != []
    assert M.compare_group(g, g.replace("0.7\"", "0.706\"")) == []            # one 6 ps step
    assert M.compare_group(g, g.replace("0.7\"", "0.7075\"")) != []
    assert M.compare_group(g, g.replace("0.7\"", "0.6925\"")) != []           # and below
    assert M.compare_group(g, g.replace("a : ", "b : ")) != []                 # structure


def test_the_cli_fails_on_a_missing_library_with_problems_not_a_crash(tmp_path):
    r = subprocess.run([sys.executable, "-m", "keddun.manifest", "check", str(tmp_path / "nolib"),
                        "--sample", "", "--out", str(tmp_path / "o")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "Traceback" not in r.stderr
    assert "manifest.tsv: missing" in r.stdout


def test_write_then_verify_round_trips(tmp_path, lib_copy):
    (lib_copy / M.NAME).unlink()
    M.write(lib_copy, ROOT)
    assert (lib_copy / M.NAME).read_text() == (ROOT / "lib" / M.NAME).read_text()
