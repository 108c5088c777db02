"""keddun.resim: an independent re-simulation of one entry of every Liberty table kind.

A small Liberty is characterised here (inv_1, mux2_1, hrld_x1, typ, 3x3 delay grid, 2x2
constraint grid, schematic netlists) and re-simulated; damaged copies of it must each be
caught, and the same entry of the undamaged file must pass (so the catch is the damage's).

The latch tables follow the Liberty's setup convention (ideal ramps; a setup that holds
within one GATE pulse of the cell's own min_pulse_width and in a latch open from the start;
the mpw measured with D at that setup), and a pin with several side states has when arcs
and a default holding the max over them.
"""
import fcntl
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from keddun import resim as R

ROOT = Path(__file__).resolve().parent.parent
LIB = "keddun_tall_typ_1p20V_25C.lib"
CPU: dict = {}         # test -> CPU-s of its subprocesses and ngspice runs (printed at the end)


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@pytest.fixture(scope="module", autouse=True)
def cpu_report(request):
    """the CPU of this module's subprocesses and ngspice runs, per step, after its tests."""
    yield
    tr = request.config.pluginmanager.get_plugin("terminalreporter")
    if tr:
        tr.write_line("test_resim CPU-s: " + ", ".join(f"{k} {v:.1f}" for k, v in CPU.items()))


def _shared(tmp_path_factory, name, make) -> Path:
    """A directory made once per test run by make(dir), also under pytest-xdist (the sign-off
    runs tests/ with -n): the workers share the run's base directory and take turns on a
    lock, so the characterisation and the whole-file re-simulation run once, not per worker."""
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent
    d = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (d / "done").exists():
            d.mkdir(exist_ok=True)
            make(d)
            (d / "done").write_text("")
    return d


def _characterise(out: Path):
    c0 = _children_cpu()
    p = subprocess.run([sys.executable, "-m", "keddun.characterize", "--cells", "inv_1", "mux2_1",
                        "hrld_x1", "--corner", "typ", "--grid", "3", "--cgrid", "2", "--out",
                        str(out), "--build", str(out / "build"), "--jobs", "2"],
                       cwd=ROOT, capture_output=True, text=True)
    CPU["characterize"] = _children_cpu() - c0
    assert p.returncode == 0, p.stderr[-2000:]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """the small Liberty, from the characteriser itself (schematic netlists)."""
    return _shared(tmp_path_factory, "resim_lib", _characterise) / LIB


def _resim(monkeypatch, tmp, path, *argv):
    """resim's CLI in this process: (exit code, rows by (cell, kind, related pin), stdout)."""
    monkeypatch.chdir(ROOT)
    js = tmp / f"rows{time.monotonic_ns()}.json"
    rc = R.main(["--lib", str(path), "--corners", "typ", "--build", str(tmp / "build"),
                 "--jobs", "2", "--json", str(js), *argv])
    # a run that ended (pass or fail, not an error) leaves no deck folder behind
    left = list((tmp / "build/spice").glob("*")) if rc in (0, 1) else []
    assert not left, f"resim left scratch: {left}"
    rows = json.loads(js.read_text())["rows"] if js.exists() else []
    return rc, {(r["cell"], r["kind"], _pin(r["where"])): r for r in rows}


def _pin(where):
    """'S when A0&!A1 [2][1] ...' -> 'S when A0&!A1'; a default arc's 'S [2][1] ...' -> 'S'."""
    w = where.split()
    return f"{w[0]} when {w[2]}" if len(w) > 2 and w[1] == "when" else w[0]


@pytest.fixture(scope="module")
def good(lib, tmp_path_factory):
    """every row of the undamaged file."""
    def make(d):
        mp = pytest.MonkeyPatch()
        c0 = _children_cpu()
        try:
            _, rows = _resim(mp, d, lib)
        finally:
            mp.undo()
        CPU["resim whole file"] = _children_cpu() - c0
        (d / "rows.json").write_text(json.dumps([[list(k), r] for k, r in rows.items()]))
    d = _shared(tmp_path_factory, "resim_good", make)
    return {tuple(k): r for k, r in json.loads((d / "rows.json").read_text())}


# ---------------------------------------------------------------- damaging a Liberty copy
def _cell_span(text, cell):
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{$", text, re.M)
    return m.start(), text.index("\n  }\n", m.start())


def edit_table(text, cell, anchor, table, fn):
    """text with `table`'s values (the first after `anchor` inside `cell`) replaced by
    fn(values as an array)."""
    a, b = _cell_span(text, cell)
    i = text.index(anchor, a)
    i = text.index(f"{table} (", i)
    assert i < b, (cell, anchor, table)
    v0 = text.index("values (", i)
    v1 = text.index(");", v0) + 2
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    vals = np.array([[float(x) for x in r.split(",")] for r in rows])
    new = np.atleast_2d(fn(vals.copy()))
    body = ", ".join('"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in new)
    return text[:v0] + f"values ({body});" + text[v1:]


def edit_attr(text, cell, anchor, attr, fn):
    a, b = _cell_span(text, cell)
    i = text.index(anchor, a)
    m = re.compile(rf"{attr} : ([-\d.e+]+);").search(text, i)
    assert m and m.start() < b
    return text[:m.start(1)] + f"{fn(float(m.group(1))):.6g}" + text[m.end(1):]


def _damaged(tmp, lib, text) -> Path:
    p = tmp / LIB
    p.write_text(text)
    return p


def _timed(name, f):
    c0 = _children_cpu()
    try:
        return f()
    finally:
        CPU[name] = _children_cpu() - c0


# ---------------------------------------------------------------- the undamaged file
def test_single_state_tables_of_the_good_file_pass(good):
    """inv_1's and hrld_x1's delay, transition, power, pin and clock-pin power tables, and
    mux2_1's pin capacitance: the characteriser's conventions hold at the corner's point."""
    rows = [r for (cell, kind, _), r in good.items()
            if (cell in ("inv_1", "hrld_x1") and not kind.startswith(("setup", "hold", "min_pulse")))
            or (cell == "mux2_1" and "capacitance" in kind)]
    assert len(rows) >= 12
    assert [r for r in rows if not r["ok"]] == []
    kinds = {k for (_, k, _) in good}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "rise_capacitance", "GATE rise_power", "setup rise_constraint", "hold fall_constraint",
            "min_pulse_width"} <= kinds


def test_default_arcs_of_the_good_file_are_the_max_over_side_states(good):
    """mux2_1: A0, A1 and S each have two sensitising side states: a when arc per state
    holds that state's values, and the default the slower state's."""
    bad = [(k, p, r["table"], r["sim"]) for (c, k, p), r in good.items()
           if c == "mux2_1" and "capacitance" not in k and not r["ok"]]
    assert bad == []


def test_latch_checks_of_the_good_file_pass(good):
    """hrld_x1 setup, hold and min_pulse_width under the Liberty's convention (ideal ramps,
    the setup within the GATE pulse of the cell's own mpw and open, the mpw with D at it)."""
    bad = [(k, r["sim"]) for (c, k, _), r in good.items()
           if c == "hrld_x1" and k.startswith(("setup", "hold", "min_pulse")) and not r["ok"]]
    assert bad == []


# ---------------------------------------------------------------- damaged copies
def test_a_halved_delay_is_caught(lib, good, tmp_path, monkeypatch):
    text = edit_table(lib.read_text(), "inv_1", 'related_pin : "A"', "cell_fall", lambda v: v / 2)
    rc, rows = _timed("delay halved", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                     "--cells", "inv_1", "--kinds", "delay"))
    assert good[("inv_1", "cell_fall", "A")]["ok"]
    assert rc == 1 and not rows[("inv_1", "cell_fall", "A")]["ok"]
    assert float(rows[("inv_1", "cell_fall", "A")]["ratio"]) == pytest.approx(0.5, abs=0.02)
    assert rows[("inv_1", "cell_rise", "A")]["ok"]


def test_rise_and_fall_swapped_are_caught(lib, good, tmp_path, monkeypatch):
    """inv_1 at the typ point (slowest slew): rise and fall differ by 12 %."""
    text = lib.read_text()
    rise = {}
    text = edit_table(text, "inv_1", 'related_pin : "A"', "cell_rise", lambda v: rise.setdefault("v", v))
    fall = {}
    text = edit_table(text, "inv_1", 'related_pin : "A"', "cell_fall", lambda v: fall.setdefault("v", v))
    text = edit_table(text, "inv_1", 'related_pin : "A"', "cell_rise", lambda v: fall["v"])
    text = edit_table(text, "inv_1", 'related_pin : "A"', "cell_fall", lambda v: rise["v"])
    rc, rows = _timed("rise/fall swapped", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                          "--cells", "inv_1", "--kinds", "delay"))
    assert good[("inv_1", "cell_rise", "A")]["ok"] and good[("inv_1", "cell_fall", "A")]["ok"]
    assert rc == 1
    assert not rows[("inv_1", "cell_rise", "A")]["ok"] and not rows[("inv_1", "cell_fall", "A")]["ok"]


def test_a_setup_row_shifted_down_is_caught(lib, good, tmp_path, monkeypatch):
    """row k holds row k-1's values (the mislabelling found in issue 21), both tables; the
    undamaged rows pass."""
    text = lib.read_text()
    for key in ("rise_constraint", "fall_constraint"):
        text = edit_table(text, "hrld_x1", "timing_type : setup_falling", key,
                          lambda v: np.vstack([v[:1], v[:-1]]))
    rc, rows = _timed("setup row shifted", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                          "--cells", "hrld_x1", "--kinds", "setup"))
    assert rc == 1
    assert not rows[("hrld_x1", "setup rise_constraint", "D")]["ok"] or \
        not rows[("hrld_x1", "setup fall_constraint", "D")]["ok"]
    assert good[("hrld_x1", "setup rise_constraint", "D")]["ok"]
    assert good[("hrld_x1", "setup fall_constraint", "D")]["ok"]


def test_a_default_arc_with_the_fast_side_state_is_caught(lib, good, tmp_path, monkeypatch):
    """mux2_1 S (side states !A0&A1 and A0&!A1): its default arc's delay tables at the point
    hold the faster state's values (a default of min instead of max); the undamaged one
    passes."""
    i, j = R.POINT["typ"]
    text = lib.read_text()
    for key in ("cell_rise", "cell_fall"):
        fast = min(good[("mux2_1", key, "S")]["states"].values())

        def put(v, fast=fast):
            v[i][j] = fast
            return v
        # S is mux2_1's only non-unate pin: its default arc (the when arcs have a sense each)
        text = edit_table(text, "mux2_1", "timing_sense : non_unate", key, put)
    rc, rows = _timed("fast side state", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                        "--cells", "mux2_1", "--kinds", "delay"))
    assert rc == 1 and not rows[("mux2_1", "cell_fall", "S")]["ok"]
    assert len(rows[("mux2_1", "cell_fall", "S")]["states"]) == 2
    assert good[("mux2_1", "cell_fall", "S")]["ok"] and good[("mux2_1", "cell_rise", "S")]["ok"]


def test_a_doubled_pin_capacitance_is_caught(lib, good, tmp_path, monkeypatch):
    text = lib.read_text()
    for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
        text = edit_attr(text, "mux2_1", "pin (A0)", f" {attr}", lambda x: 2 * x)
    rc, rows = _timed("pin cap doubled", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                        "--cells", "mux2_1", "--kinds", "cap"))
    assert rc == 1
    for k in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert good[("mux2_1", k, "A0")]["ok"]
        assert not rows[("mux2_1", k, "A0")]["ok"]


def test_a_power_table_with_its_sign_flipped_is_caught(lib, good, tmp_path, monkeypatch):
    text = edit_table(lib.read_text(), "inv_1", "internal_power", "rise_power", lambda v: -v)
    rc, rows = _timed("power sign flipped", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                           "--cells", "inv_1", "--kinds", "power"))
    assert good[("inv_1", "rise_power", "A")]["ok"]
    assert rc == 1 and not rows[("inv_1", "rise_power", "A")]["ok"]
    assert rows[("inv_1", "fall_power", "A")]["ok"]


def test_a_min_pulse_width_20_percent_low_is_caught(lib, good, tmp_path, monkeypatch):
    """hrld_x1's GATE mpw 20 % low (the pulse is checked with D at the table setup); the
    undamaged one passes."""
    text = edit_table(lib.read_text(), "hrld_x1", "timing_type : min_pulse_width", "rise_constraint",
                      lambda v: 0.8 * v)
    rc, rows = _timed("mpw 20 % low", lambda: _resim(monkeypatch, tmp_path, _damaged(tmp_path, lib, text),
                                                     "--cells", "hrld_x1", "--kinds", "mpw"))
    assert rc == 1 and not rows[("hrld_x1", "min_pulse_width", "GATE")]["ok"]
    assert good[("hrld_x1", "min_pulse_width", "GATE")]["ok"]


# ---------------------------------------------------------------- bad input
def test_bad_input_is_one_line_exit_2(lib, tmp_path, monkeypatch, capsys):
    gone = tmp_path / "gone" / LIB
    gone.parent.mkdir()
    gone.write_text(lib.read_text().replace("   inv_1: cells/inv.sp", "   inv_1: cells/no_such.sp"))
    cases = [(["--lib", str(lib), "--corners", "typ", "--cells", "nand9_1"], "unknown cell"),
             (["--lib", str(tmp_path / "none.lib"), "--corners", "typ"], "no Liberty file"),
             (["--lib-dir", str(tmp_path), "--corners", "slow"], "no Liberty file"),
             (["--lib", str(gone), "--corners", "typ", "--cells", "inv_1"], "netlist of inv_1 not found"),
             (["--lib", str(lib), "--corners", "slow"], "not the slow corner"),
             (["--lib", str(lib), "--corners", "typ,fast"], "exactly one --corners"),
             (["--lib", str(lib), "--corners", "typ", "--kinds", "speed"], "unknown kind")]
    monkeypatch.chdir(ROOT)
    for argv, msg in cases:
        rc = R.main([*argv, "--build", str(tmp_path / "b")])
        err = capsys.readouterr().err
        assert rc == 2 and len(err.strip().splitlines()) == 1 and msg in err, (argv, err)


# ---------------------------------------------------------------- pieces without ngspice
def test_expressions_and_when_states():
    f = R.parse_expr("(A0&!S)|(A1&S)")
    assert [f({"A0": a, "A1": b, "S": s}) for a, b, s in [(1, 0, 0), (1, 0, 1), (0, 1, 1)]] == [1, 0, 1]
    assert R.parse_expr("!(A^B)")({"A": 1, "B": 1}) == 1
    assert R.parse_expr("A B'")({"A": 1, "B": 0}) == 1          # space = and, postfix not
    assert R.parse_when("A1&!B1") == {"A1": 1, "B1": 0}
    with pytest.raises(R.KeddunError):
        R.parse_when("A|B")


def test_side_states_and_a_c_element_primed():
    mux = R.LCell("mux2_1", "comb", ["A0", "A1", "S"], "Y", "(A0&!S)|(A1&S)")
    arc = R.Arc("S", "combinational", "")
    seqs = R.comb_seqs(mux, "S", R.arc_sides(mux, arc))
    assert sorted(s.label for s in seqs) == ["!A0&A1", "A0&!A1"]
    # a `when` arc of S: its one state; the default arc of S beside it: every when state
    mux.arcs = [R.Arc("S", "combinational", "A0&!A1"), R.Arc("S", "combinational", "!A0&A1"), arc]
    assert R.arc_sides(mux, mux.arcs[0]) == [{"A0": 1, "A1": 0}]
    assert len(R.arc_sides(mux, arc)) == 2
    # a C-element (no Liberty function: catalog's intent): each output edge primed through
    # a state that drives the opposite value, then held
    ce = R.LCell("ce2_x1", "comb", ["A", "B"], "Y")
    seqs = R.comb_seqs(ce, "A", R.arc_sides(ce, R.Arc("A", "combinational", "")))
    marks = {s.steps[-1][1]: s for s in seqs}
    assert set(marks) == {"r", "f"}
    assert marks["f"].start == {"A": 0, "B": 0} and marks["f"].steps[0] == ({"B": 1}, "")


def test_runt_pulse_width_is_the_edge_distance():
    pts = R.pwl_points(0.0, [(1e-9, 1.0, 1e-9), (1.7e-9, -1.0, 1e-9)])
    assert max(v for _, v in pts) == pytest.approx(0.7)
    t50 = [t for t, v in zip(np.linspace(0, 4e-9, 40001), np.interp(np.linspace(0, 4e-9, 40001),
                                                                    *zip(*pts))) if v >= 0.5]
    assert t50[-1] - t50[0] == pytest.approx(0.7e-9, abs=2e-13)


def test_report_view_summarises_every_kind_and_lists_each_failure():
    """report/resim.md (sign-off stage 6 writes it through build/views): one row per kind and
    corner with the range of its numeric ratios ('-' rows, pass/fail checks, count but give no
    ratio), every failing entry whole, and no time."""
    rows = [R.Row("inv_1", "typ", "cell_rise", "A->Y [2][1]", "0.05 ns", "0.05 ns", "0.998", True),
            R.Row("inv_1", "typ", "cell_rise", "A->Y [2][1]", "0.05 ns", "0.06 ns", "0.830", False, "off"),
            R.Row("inv_1", "typ", "rise_capacitance", "A", "absent", "0.002 pF", "-", True, "not in the Liberty"),
            R.Row("hrld_x1", "typ", "setup", "D [2][1]", "0.3 ns", "at table: pass", "-", True)]
    md = R.report_md(rows, ["typ"], "python -m keddun.resim --lib-dir lib --corners typ", 3)
    assert "| cell_rise | typ | 2 | 1 | 0.830 - 0.998 |" in md
    assert "| rise_capacitance | typ | 1 | 0 | pass/fail |" in md and "| setup | typ | 1 | 0 | pass/fail |" in md
    assert "4 entries, 1 failing, 3 decks" in md and "| inv_1 | typ | cell_rise | A->Y [2][1] | 0.05 ns | 0.06 ns | 0.830 | FAIL |" in md
    assert not re.search(r"\d+(\.\d+)? (s|CPU-s|min) ", md), md
