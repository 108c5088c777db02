"""keddun lib: Liberty from ngspice, read by OpenSTA and re-simulated.

The committed lib/*.lib are checked (parse, cells, shapes, OpenSTA, re-simulation at one
point per cell); a tiny inv_1 run checks the writer, the --netlist record and that a
failed run leaves no Liberty behind. Every check has a damaged input it must catch.
"""
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from keddun import KeddunError, characterize as C, liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LIBS = {co: ROOT / "lib" / f"{C.LIB_NAME[co]}.lib" for co in C.CORNERS}


def test_kit_grid_read_from_kit():
    g = C.kit_grid()
    assert len(g["slew"]) == 7 and len(g["load"]) == 7 and len(g["cslew"]) == 4
    assert g["slew"][0] == pytest.approx(0.0186) and g["load"][-1] == pytest.approx(0.3)
    r = C.reduce_grid(g, 3, 2)
    assert r["slew"] == [g["slew"][0], g["slew"][3], g["slew"][6]]
    assert r["cslew"] == [g["cslew"][0], g["cslew"][-1]]


def test_pwl_overlapping_edges_make_a_runt():
    # a 0.1 ns pulse on 1 ns ramps must peak at 0.1 of the swing, not jump to the rail
    pts = C.pwl(0.0, [(1e-9, 1.2, 1e-9), (1.1e-9, -1.2, 1e-9)])
    assert max(v for _, v in pts) == pytest.approx(0.12)
    assert pts[-1][1] == pytest.approx(0.0)


def _check_shapes(path):
    """every cell present, areas > 0, delays grow with load; returns a list of problems.

    A pass-gate output (hrld/rfc D->Q) at the slowest input follows D, so its transition
    is flat in load: 1 % dips are accepted, a real decrease is not."""
    lib = liberty.read(path)
    tabs = liberty.timing_tables(lib)
    want = {C.PREFIX + n for n in C.cell_table()}
    bad = [f"missing {n}" for n in sorted(want - set(tabs))]
    for cell in lib.get_groups("cell"):
        if float(cell["area"]) <= 0:
            bad.append(f"{cell.args[0]} area")
    for name, arcs in tabs.items():
        for out, rel, tt, t in arcs:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                v = t[key][2] if key in t else None
                if v is not None and np.any(np.diff(v, axis=1) < -0.01 * np.abs(v[:, 1:]) - 1e-4):
                    bad.append(f"{name} {rel}->{out} {key} not increasing with load")
        # one D edge is either captured or not: setup + hold (the window in which it is
        # neither, or Q is late) can be no less than minus one bisection step
        tt = {a[2]: a[3] for a in arcs if a[2] in ("setup_falling", "hold_falling")}
        for key in ("rise_constraint", "fall_constraint") if len(tt) == 2 else ():
            win = tt["setup_falling"][key][2] + tt["hold_falling"][key][2]
            if np.any(win < -0.004):
                bad.append(f"{name} D {key}: setup + hold {win.min():.4g} ns < 0")
    return bad


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_committed_liberty_is_complete(corner):
    text = LIBS[corner].read_text()
    assert f"library ({C.LIB_NAME[corner]})" in text
    assert _check_shapes(LIBS[corner]) == []
    lib = liberty.read(LIBS[corner])
    hr = lib.get_group("cell", "hrld_x1")
    assert hr.get_groups("latch") and hr.get_groups("leakage_power")
    types = {str(t["timing_type"]) for p in hr.get_groups("pin") for t in p.get_groups("timing")}
    assert {"setup_falling", "hold_falling", "min_pulse_width", "rising_edge"} <= types


def test_shape_check_catches_damage(tmp_path):
    text = LIBS["typ"].read_text()
    # damage: inv_1's cell_rise first row reversed (delay falling with load)
    i = text.index("cell (inv_1)")
    j = text.index("values", text.index("cell_rise", i))
    k = text.index('"', j)
    e = text.index('"', k + 1)
    row = ", ".join(reversed(text[k + 1:e].split(", ")))
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:k + 1] + row + text[e:])
    assert any("inv_1" in b for b in _check_shapes(bad))
    # damage: hrld_x1's setup for D rising written with the wrong sign
    i = text.index("setup_falling", text.index("cell (hrld_x1)"))
    k = text.index('"', text.index("values", text.index("rise_constraint", i)))
    bad.write_text(text[:k + 1] + "-" + text[k + 1:])
    assert any("hrld_x1 D rise_constraint: setup + hold" in b for b in _check_shapes(bad))


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_opensta_reads_without_warnings(corner):
    out = liberty.sta_check([LIBS[corner]], CASES / "char_sta.tcl")
    # every report met; the last one is the path through hrld_x1 (l1)
    assert "VIOLATED" not in out and out.count("slack (MET)") == 3
    assert "hrld_x1" in out.split("Startpoint")[-1]


def test_opensta_check_catches_damage(tmp_path):
    text = LIBS["typ"].read_text()
    # damage: one table row loses its closing quote -> the file no longer parses
    i = text.index("values ( \\", text.index("cell (inv_1)"))
    j = text.index('",', i)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:j] + text[j + 1:])
    with pytest.raises(KeddunError, match="OpenSTA"):
        liberty.sta_check([bad], CASES / "char_sta.tcl")


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_resimulation_matches_tables(tmp_path, corner):
    # sign-off stage 6 also regenerates both corners whole and compares them with lib/
    assert C.recheck(LIBS[corner], corner, ROOT, tmp_path / "build", jobs=2) == []


def _halve_checked_delay(text, cell):
    """halve cell_rise of the cell's first arc at the point recheck() re-simulates."""
    i = text.index(f"cell ({cell})")
    j = text.index("cell_rise", i)
    end = text.index("}", j)
    rows = re.findall(r'"([^"]*)"', text[text.index("values", j):end])
    mid = len(rows) // 2
    vals = rows[mid].split(", ")
    vals[len(vals) // 2] = f"{float(vals[len(vals) // 2]) / 2:.6g}"
    k = text.index(rows[mid], text.index("values", j))
    return text[:k] + ", ".join(vals) + text[k + len(rows[mid]):]


def test_resimulation_catches_halved_delay(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(_halve_checked_delay(LIBS["typ"].read_text(), "inv_1"))
    msgs = C.recheck(bad, "typ", ROOT, tmp_path / "build", jobs=2, cells={"inv_1", "buf_2"})
    assert len(msgs) == 1 and msgs[0].startswith("inv_1 A->cell_rise")


def _shift_setup(text, cell, key, dt):
    """add dt ns to the first value of the cell's setup_falling `key` table."""
    i = text.index("setup_falling", text.index(f"cell ({cell})"))
    k = text.index('"', text.index("values", text.index(key, i)))
    e = text.index(",", k)
    return text[:k + 1] + f"{float(text[k + 1:e]) + dt:.6g}" + text[e:]


@pytest.mark.parametrize("key,dt", [("rise_constraint", 0.03), ("fall_constraint", -0.03)])
def test_resimulation_catches_wrong_setup(tmp_path, key, dt):
    # damage: a setup 30 ps too long (D captured with less lead) or too short (not captured)
    bad = tmp_path / "bad.lib"
    bad.write_text(_shift_setup(LIBS["typ"].read_text(), "hrld_x1", key, dt))
    msgs = C.recheck(bad, "typ", ROOT, tmp_path / "build", jobs=2, cells={"hrld_x1"})
    assert len(msgs) == 1 and msgs[0].startswith(f"hrld_x1 D setup {key}")


def _run(tmp_path, *extra):
    return C.main(["--cells", "inv_1", "FILL1", "--corner", "typ", "--grid", "2", "--jobs", "1",
                   "--out", str(tmp_path / "lib"), "--build", str(tmp_path / "build"), *extra])


def test_netlist_override_recorded_and_failed_run_writes_nothing(tmp_path):
    pex = CASES / "char_inv_1_pex.sp"
    assert _run(tmp_path, "--netlist", f"inv_1={pex}") == 0
    out = tmp_path / "lib" / f"{C.LIB_NAME['typ']}.lib"
    text = out.read_text()
    assert C.header_netlists(text)["inv_1"].endswith("tests/cases/char_inv_1_pex.sp")
    assert "FILL1" in text and "is_filler_cell : true" in text
    # damaged netlist (Y cannot fall): the run fails and the good Liberty stays untouched
    assert _run(tmp_path, "--netlist", f"inv_1={CASES / 'char_inv_1_open.sp'}") == 2
    assert out.read_text() == text
    assert not [p for p in out.parent.iterdir() if p.name.startswith(".")]


def test_extracted_without_extraction_is_one_line_error(tmp_path, capsys):
    # --extracted on a build folder that holds no klayout-pex netlist: exit 2, one line, no file
    assert _run(tmp_path, "--extracted") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "inv_1.pex.spice missing" in err[0]
    assert not (tmp_path / "lib").exists()


def _first_value_scaled(text, cell, key, factor):
    i = text.index(f"cell ({cell})")
    k = text.index('"', text.index("values", text.index(key, i)))
    e = text.index(",", k)
    return text[:k + 1] + f"{float(text[k + 1:e]) * factor:.6g}" + text[e:]


def test_fresh_build_compare_catches_damage():
    text = LIBS["typ"].read_text()
    assert liberty.compare(text, text, C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES) == []
    # a new date in the header comment is not a difference
    assert liberty.compare(text, text.replace("UTC", "UTC (rerun)", 1), C.FRESH_RTOL,
                           C.FRESH_ATOL, C.FRESH_ATOL_TABLES) == []
    # damage 1: one delay 10 % off (beyond the stated noise)
    msgs = liberty.compare(text, _first_value_scaled(text, "hrld_x1", "cell_rise", 1.1),
                           C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES)
    assert len(msgs) == 1 and msgs[0].startswith("cell hrld_x1")
    # damage 2: an arc's timing_sense changed (structure, compared exactly)
    i = text.index("timing_sense", text.index("cell (inv_1)"))
    bad = text[:i] + text[i:].replace("negative_unate", "positive_unate", 1)
    msgs = liberty.compare(text, bad, C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES)
    assert msgs[0].startswith("structure differs")


def test_compare_with_committed_passes_fresh_and_catches_damage(tmp_path):
    # a run compared with its own earlier output passes; with one delay 10 % off it fails
    assert _run(tmp_path / "a") == 0
    ref = tmp_path / "a" / "lib" / f"{C.LIB_NAME['typ']}.lib"
    assert _run(tmp_path / "b", "--compare", str(ref.parent)) == 0
    ref.write_text(_first_value_scaled(ref.read_text(), "inv_1", "cell_rise", 1.1))
    assert _run(tmp_path / "c", "--compare", str(ref.parent)) == 1


def test_compare_from_the_command_line(tmp_path):
    # as sign-off runs it (python -m, where module-level names after main() do not exist yet)
    import subprocess
    args = [sys.executable, "-m", "keddun.characterize", "--cells", "inv_1", "--corner", "typ",
            "--grid", "2", "--jobs", "1", "--build", str(tmp_path / "build")]
    assert subprocess.run(args + ["--out", str(tmp_path / "a")], cwd=ROOT).returncode == 0
    r = subprocess.run(args + ["--out", str(tmp_path / "b"), "--compare", str(tmp_path / "a")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "0 difference(s)" in r.stderr
