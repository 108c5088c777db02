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
        # (a latch: to the closing GATE edge; a flip-flop: to the rising CLK edge)
        for edge in ("falling", "rising"):
            tt = {a[2]: a[3] for a in arcs if a[2] in (f"setup_{edge}", f"hold_{edge}")}
            for key in ("rise_constraint", "fall_constraint") if len(tt) == 2 else ():
                win = tt[f"setup_{edge}"][key][2] + tt[f"hold_{edge}"][key][2]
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


def test_max_load_rule():
    loads = [0.001, 0.1, 0.3]
    # crosses 2.5 halfway between 0.1 and 0.3; a row already above at the smallest load
    # (pass-gate output following a slow input) is skipped; nothing crossing -> last index
    assert liberty.max_load([[[0.1, 2.0, 3.0], [2.6, 2.7, 3.5]]], loads, 2.5) == pytest.approx(0.2)
    assert liberty.max_load([[[0.1, 1.0, 2.0]]], loads, 2.5) == 0.3
    assert liberty.max_load([[[0.1, 1.0, 2.0]], [[0.1, 3.0, 4.0]]], loads, 2.5) == \
        pytest.approx(0.001 + 2.4 / 2.9 * 0.099)
    # with the row indices: a row whose output follows a 2.4 ns input (2.3 ns at the smallest
    # load, a pass gate) is the input's doing and does not set it; without them it would
    rows = [[0.1, 1.0, 2.0], [2.3, 2.6, 3.0]]
    assert liberty.max_load([rows], loads, 2.5, [0.02, 2.4]) == 0.3
    assert liberty.max_load([rows], loads, 2.5) == pytest.approx(0.001 + 0.2 / 0.3 * 0.099)


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_pin_limits_follow_the_rule(corner):
    text = LIBS[corner].read_text()
    assert "max_capacitance (every output pin)" in text.split("*/")[0]
    assert liberty.limit_problems(LIBS[corner], LIBS[C.LIMIT_CORNER]) == []


def _drop_line(text, cell, pin, attr):
    i = text.index(f"pin ({pin})", text.index(f"cell ({cell})"))
    j = text.index(attr, i)
    return text[:text.rindex("\n", 0, j) + 1] + text[text.index("\n", j) + 1:]


def test_pin_limit_check_catches_damage(tmp_path):
    text = LIBS["typ"].read_text()
    bad = tmp_path / "bad.lib"
    # damage 1: inv_1's output without max_capacitance
    bad.write_text(_drop_line(text, "inv_1", "Y", "max_capacitance"))
    msgs = liberty.limit_problems(bad, LIBS[C.LIMIT_CORNER])
    assert len(msgs) == 1 and msgs[0].startswith("inv_1 pin Y max_capacitance None")
    # damage 2: hrld_x1's D without max_transition
    bad.write_text(_drop_line(text, "hrld_x1", "D", "max_transition"))
    msgs = liberty.limit_problems(bad, LIBS[C.LIMIT_CORNER])
    assert len(msgs) == 1 and msgs[0].startswith("hrld_x1 pin D max_transition None")
    # damage 3: maj3_x1's max_capacitance beyond what its slow transitions allow
    i = text.index("max_capacitance", text.index("cell (maj3_x1)"))
    e = text.index(";", i)
    bad.write_text(text[:i] + "max_capacitance : 0.5" + text[e:])
    msgs = liberty.limit_problems(bad, LIBS[C.LIMIT_CORNER])
    assert len(msgs) == 1 and msgs[0].startswith("maj3_x1 pin Y max_capacitance 0.5")
    # damage 4: no library default_max_transition
    i = text.index("  default_max_transition")
    bad.write_text(text[:i] + text[text.index("\n", i) + 1:])
    assert liberty.limit_problems(bad, LIBS[C.LIMIT_CORNER])[0].startswith(
        "library default_max_transition None")


def test_opensta_check_catches_damage(tmp_path):
    text = LIBS["typ"].read_text()
    # damage: one table row loses its closing quote -> the file no longer parses
    i = text.index("values ( \\", text.index("cell (inv_1)"))
    j = text.index('",', i)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:j] + text[j + 1:])
    with pytest.raises(KeddunError, match="OpenSTA"):
        liberty.sta_check([bad], CASES / "char_sta.tcl")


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


@pytest.mark.parametrize("key,dt", [("rise_constraint", 0.05), ("fall_constraint", -0.05)])
def test_resimulation_catches_wrong_setup(tmp_path, key, dt):
    # damage: a setup 50 ps too long (D captured with less lead: past the 20 ps guard band
    # + 12 ps fail side) or too short (not captured)
    bad = tmp_path / "bad.lib"
    bad.write_text(_shift_setup(LIBS["typ"].read_text(), "hrld_x1", key, dt))
    msgs = C.recheck(bad, "typ", ROOT, tmp_path / "build", jobs=2, cells={"hrld_x1"})
    # (the mpw re-check places D at the damaged setup too, so it may fail beside it)
    assert any(m.startswith(f"hrld_x1 D setup {key}") for m in msgs), msgs


def test_liberty_says_how_timing_checks_were_measured():
    # issue 21: ideal ramps of the index slew at the pins, and setup measured within a GATE
    # pulse of the cell's own min_pulse_width (which is measured with D at setup)
    for co in C.CORNERS:
        head = " ".join(LIBS[co].read_text().split("*/")[0].split())
        assert "every pin an ideal ramp whose 20-80 % time is the table index" in head
        assert "with D's edge arriving 10 ps after that setup" in head and "single write" in head
        assert "plus a 20 ps guard band" in head
        assert "driven by" not in head


def test_resimulation_catches_a_short_mpw(tmp_path):
    # damage: hrld_x1's first min pulse width 20 % short (as a pulse measured with D settled
    # long before, not arriving at setup, comes out): with D at its setup it does not write
    text = LIBS["typ"].read_text()
    i = text.index("min_pulse_width", text.index("cell (hrld_x1)"))
    k = text.index('"', text.index("values", i))
    e = text.index(",", k)
    w = float(text[k + 1:e])
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:k + 1] + f"{0.8 * w:.6g}" + text[e:])
    msgs = C.recheck(bad, "typ", ROOT, tmp_path / "build", jobs=2, cells={"hrld_x1"})
    # (the setup re-check opens GATE for the damaged mpw too, so it may fail beside it)
    assert any(m.startswith(f"hrld_x1 GATE min_pulse_width[0] {0.8 * w:.4g} ns: "
                            "a pulse that long does not write") for m in msgs), msgs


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
    # a searched setup (6 ps brackets) may move by less than the 7 ps its tables allow; a
    # setup 12 ps off and a delay 5 ps off are differences
    su = lambda dt: _shift_setup(text, "hrld_x1", "rise_constraint", dt)
    assert liberty.compare(text, su(0.005), C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES) == []
    msgs = liberty.compare(text, su(0.012), C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES)
    assert len(msgs) == 1 and "rise_constraint" in msgs[0] and "hrld_x1" in msgs[0]
    i = text.index("cell_rise", text.index("cell (hrld_x1)"))
    k = text.index('"', text.index("values", i))
    e = text.index(",", k)
    bad = text[:k + 1] + f"{float(text[k + 1:e]) + 0.005:.6g}" + text[e:]
    msgs = liberty.compare(text, bad, C.FRESH_RTOL, C.FRESH_ATOL, C.FRESH_ATOL_TABLES)
    assert len(msgs) == 1 and "cell_rise" in msgs[0]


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


# ---------------------------------------------------------------- flip-flop Liberty
# tests/cases/char_dffr.sp: our own static master-slave DFF with active-low reset, with the
# pins of the library's dffr (D CLK RESET_B Q), standing in for cells/dffr.sp; the catalog
# family is given here the way the flip-flop cells declare it (kind "ff")
FF_NET = CASES / "char_dffr.sp"


@pytest.fixture(scope="module")
def ff_lib(tmp_path_factory):
    from keddun import catalog
    mp = pytest.MonkeyPatch()
    if "dffr" not in catalog.FAMILIES:
        mp.setitem(catalog.FAMILIES, "dffr", catalog.Family("ff", ("D", "CLK", "RESET_B"), "Q"))
    d = tmp_path_factory.mktemp("ff")
    rc = C.main(["--cells", "dffr_x1", "--netlist", f"dffr_x1={FF_NET}", "--corner", "typ",
                 "--grid", "2", "--cgrid", "2", "--jobs", "2", "--out", str(d / "lib"),
                 "--build", str(d / "build")])
    assert rc == 0
    yield d / "lib" / f"{C.LIB_NAME['typ']}.lib", d / "build"
    mp.undo()


def _ff_problems(path):
    """the flip-flop groups STA needs, and each check pair's window (setup + hold, recovery +
    removal: one edge is captured or not, so no less than minus one search step)."""
    lib = liberty.read(path)
    cell = lib.get_group("cell", "dffr_x1")
    bad = []
    ff = cell.get_groups("ff")
    if not ff or str(ff[0]["clocked_on"]).strip('"') != "CLK" or \
            str(ff[0]["clear"]).strip('"') != "!RESET_B" or \
            str(ff[0]["next_state"]).strip('"') != "D":
        bad.append("ff group")
    arcs = liberty.timing_tables(lib)["dffr_x1"]
    got = {(o, r, tt) for o, r, tt, _ in arcs}
    for want in [("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"),
                 ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                 ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
                 ("CLK", "CLK", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")]:
        if want not in got:
            bad.append(f"missing {want}")
    tt = {(o, a[2]): a[3] for a in arcs for o in [a[0]]}
    for pin, a, b, keys in (("D", "setup_rising", "hold_rising", ("rise_constraint", "fall_constraint")),
                            ("RESET_B", "recovery_rising", "removal_rising", ("rise_constraint",))):
        for key in keys if (pin, a) in tt and (pin, b) in tt else ():
            win = tt[(pin, a)][key][2] + tt[(pin, b)][key][2]
            if np.any(win < -0.004):
                bad.append(f"{pin} {a} + {b} {key} {win.min():.4g} ns < 0")
    clr = next((t for o, r, ty, t in arcs if ty == "clear"), {})
    if "cell_fall" not in clr or "cell_rise" in clr:
        bad.append("clear arc: cell_fall only")
    return bad


def test_ff_liberty_groups_and_windows(ff_lib, tmp_path):
    path, _ = ff_lib
    assert _ff_problems(path) == []
    text = path.read_text()
    # damage 1: the ff group loses its clear
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('clear : "!RESET_B";', ""))
    assert _ff_problems(bad) == ["ff group"]
    # damage 2: removal written with the wrong sign where recovery + removal is ~0
    i = text.index("removal_rising")
    k = text.index('"', text.index("values", i))
    e = text.index(",", k)
    v = float(text[k + 1:e])
    bad.write_text(text[:k + 1] + f"{-abs(v) - 0.05:.6g}" + text[e:])
    assert any(m.startswith("RESET_B recovery_rising + removal_rising") for m in _ff_problems(bad))


def test_ff_resimulation_and_damaged_setup(ff_lib, tmp_path):
    path, build = ff_lib
    from keddun import catalog
    with pytest.MonkeyPatch.context() as mp:
        if "dffr" not in catalog.FAMILIES:
            mp.setitem(catalog.FAMILIES, "dffr",
                       catalog.Family("ff", ("D", "CLK", "RESET_B"), "Q"))
        assert C.recheck(path, "typ", ROOT, build, jobs=2) == []
        text = path.read_text()
        # 50 ps: past the recheck's fail side (the 20 ps guard band + 12 ps), so a table that
        # much too long is caught as not tight, and that much too short as not captured
        for key, dt in (("rise_constraint", 0.05), ("fall_constraint", -0.05)):
            i = text.index("setup_rising")
            k = text.index('"', text.index("values", text.index(key, i)))
            e = text.index(",", k)
            bad = tmp_path / f"bad_{key}.lib"
            bad.write_text(text[:k + 1] + f"{float(text[k + 1:e]) + dt:.6g}" + text[e:])
            msgs = C.recheck(bad, "typ", ROOT, build, jobs=2)
            assert len(msgs) == 1 and msgs[0].startswith(f"dffr_x1 D setup {key}"), msgs


def _ff_sta(path):
    out = liberty.sta_check([path], CASES / "char_ff_sta.tcl")
    return [w for w in ("library setup time", "library hold time", "library recovery time",
                        "library removal time") if w not in out] + \
        ([] if out.count("slack (MET)") == 4 and "VIOLATED" not in out else ["slacks"])


def test_ff_opensta_times_every_check(ff_lib, tmp_path):
    path, _ = ff_lib
    assert _ff_sta(path) == []
    # damage 1: without its ff group Q's function names an unknown port
    text = path.read_text()
    i = text.index("    ff (IQ,IQN) {")
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:i] + text[text.index("}\n", i) + 2:])
    with pytest.raises(KeddunError, match="unknown port IQ"):
        _ff_sta(bad)
    # damage 2: D's setup/hold tied to RESET_B instead of CLK: no register-to-register check
    bad.write_text(text.replace('related_pin : "CLK";\n        timing_type : setup_rising',
                                'related_pin : "RESET_B";\n        timing_type : setup_rising'))
    assert bad.read_text() != text and "slacks" in _ff_sta(bad)


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_committed_liberty_when_arcs(corner):
    # issue 21: every multi-state pin has a when arc per sensitising state and a default
    # holding the max of them entry by entry (tests/test_when_arcs.py damages one)
    assert liberty.when_problems(LIBS[corner]) == []
