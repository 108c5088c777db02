"""keddun inject: storage nodes, searches, the recovery verdict, the stated-ceiling check, and real
injections on small latches, a stand-in flip-flop and HRLD."""
import json
from pathlib import Path

import numpy as np
import pytest

from keddun import cli, datasheet, inject, table

from conftest import made_dir

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
LATCH = str(CASES / "inject_latch.sp")
FF = str(CASES / "inject_ff.sp")


def test_storage_nodes_of_small_latch():
    sub = inject.read_cell(Path(LATCH), "inject_latch")
    # GB (clock inverter), FN/FP (stack nodes) and Q (drives no gate) are not storage
    assert inject.storage_nodes(sub) == ["M", "MB"]
    assert inject.bench_kind(sub) == "latch"


def test_storage_nodes_of_hrld():
    sub = inject.read_cell(ROOT / "cells" / "hrld.sp", "hrld_x1")
    assert inject.storage_nodes(sub) == ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "QI"]


def test_storage_nodes_follow_the_loops():
    # hrldf: the SET filter's X1 (fed from D and the clock only) is not storage; the ring is
    sub = inject.read_cell(ROOT / "cells" / "hrldf.sp", "hrldf_x1")
    assert inject.storage_nodes(sub) == ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "QI"]
    # TMR: the voter node QB is driven from the three latches only, so a strike there counts
    sub = inject.read_cell(ROOT / "cells" / "tmr.sp", "tmr_x1")
    assert inject.storage_nodes(sub) == ["B1", "B2", "B3", "QB", "S1", "S2", "S3"]
    # damage: the small latch with its feedback stack removed holds nothing
    cut = inject.netlist.parse_text("\n".join(
        ln for ln in Path(LATCH).read_text().splitlines() if not ln.startswith(("MN5", "MP5"))))
    assert inject.storage_nodes(cut.get("inject_latch")) == []


def test_flip_flop_bench_kind_and_nodes(tmp_path):
    # a cell with CLK (no GATE) and no catalog family is benched as a flip-flop; its reset is an
    # input pin (never storage) tied inactive (RESET_B high)
    sub = inject.read_cell(Path(FF), "inject_ff")
    assert inject.bench_kind(sub) == "ff"
    assert inject.storage_nodes(sub) == ["M", "MB", "S", "SB"]
    assert inject.input_pins(sub) == ["D", "CLK", "RESET_B"]
    assert inject.inactive_level("RESET_B") == 1 and inject.inactive_level("SET") == 0
    # damage: the flip-flop with its clock pin renamed has neither GATE nor CLK: refused, naming
    # the pins it lacks, before any simulation
    bad = tmp_path / "ff_ck.sp"
    bad.write_text(Path(FF).read_text().replace("inject_ff D CLK RESET_B", "inject_ff D CK RESET_B")
                   .replace(" CLK ", " CK "))
    with pytest.raises(inject.KeddunError, match="lacks pins GATE"):
        inject.read_cell(bad, "inject_ff")


def test_bisect_finds_threshold_and_none():
    calls = []

    def probe(q):
        calls.append(q)
        return {"a": q >= 7.3e-15, "b": q >= 12e-15, "c": False}
    r = inject.bisect(probe, 64e-15, ["a", "b", "c"])
    assert 7.3e-15 <= r["a"] <= 7.3e-15 + inject.RESOLUTION
    assert 12e-15 <= r["b"] <= 12e-15 + inject.RESOLUTION
    assert r["c"] is None
    assert len(calls) < 30


def test_bisect_rejects_nonmonotone_guess():
    # a probe that never trips reports None, not qmax: 'none up to Qmax' is a result
    assert inject.bisect(lambda q: {"x": False}, 50e-15, ["x"]) == {"x": None}


def test_ceiling_brackets():
    # fails from 19.2 fC on: the ceiling is the last charge seen to recover, within the resolution
    r = inject.ceiling(lambda q: {"fail": q >= 19.2e-15, "qfail": q >= 28e-15}, 50e-15, ["fail", "qfail"])
    lo, hi = r["fail"]
    assert lo < 19.2e-15 <= hi and hi - lo <= inject.RESOLUTION * (1 + 1e-6)
    assert r["qfail"][0] < 28e-15 <= r["qfail"][1]
    # nothing fails up to the top: [top, None] ('>= 50 fC'), never a made-up failure
    assert inject.ceiling(lambda q: {"fail": False}, 50e-15, ["fail"]) == {"fail": [50e-15, None]}
    # non-monotone (fails only between 20 and 35 fC, recovers above): the scan still finds it
    lo, hi = inject.ceiling(lambda q: {"fail": 20e-15 <= q <= 35e-15}, 50e-15, ["fail"])["fail"]
    assert lo < 20e-15 <= hi


class _Driven:
    """The part of spice.Session that Sim._settling drives (tran, stop when, resume, vec), over
    the whole waveforms a subclass's tran() makes: a stop shows them up to the first time point
    past it, as ngspice does."""
    lines = 0
    _w = _stop = _at = None

    def errors(self, since=0):
        return None

    def cmd(self, text):
        if text.startswith("stop when time >"):
            self._stop = float(text.split(">")[1])
        elif text.startswith("tran "):
            self._w = self.tran(text.split()[1], text.split()[2], [])
            self._at = self._stop if self._stop is not None else np.inf
        elif text == "resume":
            self._at = self._stop if self._stop is not None else np.inf
        elif text == "delete all":
            self._stop = None
        else:
            self.on_cmd(text)

    def on_cmd(self, text):
        pass

    def vec(self, name):
        k = int(np.searchsorted(self._w["time"], self._at, side="right"))
        return self._w[name][:k + 1]


class _FakeSession(_Driven):
    """Stands in for spice.Session: Q at `q_strike` around the strike, at `q_end` at the end of
    the transient, and node m at `m_end` at the end (all else at VDD)."""
    def __init__(self, q_strike=1.2, q_end=1.2, m_end=1.2):
        self.q, self.q_end, self.m_end = q_strike, q_end, m_end

    def tran(self, step, stop, vectors, quiet=()):
        t = np.linspace(0, float(stop), 400)
        q = np.where(t < inject.T_INJ - 0.1e-9, 1.2, self.q)
        q[-1] = self.q_end
        m = np.full_like(t, 1.2)
        m[-1] = self.m_end
        return {"time": t, "q": q, "m": m}


def _sim(**kw):
    return inject.Sim(_FakeSession(**kw), ["m"], 1.2, 5e-12, 50e-12)


def test_baseline_wants_a_settled_hold_state():
    # intact: Q at the rail when the strike comes, and still there at the window's end
    assert _sim().baseline("hold/1")["q"] == 1
    # damage: Q still at 0.9 V (a D change through a closing latch, hrld_x2 at slow with D
    # turning 0.2 ns after GATE) -- the strike would land on a node that is not there yet
    with pytest.raises(inject.KeddunError, match="q sits at 0.900 V.*not settled"):
        _sim(q_strike=0.9, q_end=0.9).baseline("hold/1")
    # damage: with no strike at all Q sags to 0.9 V by the window's end -- a 'recovery' judged
    # there would mean nothing
    with pytest.raises(inject.KeddunError, match="does not hold a 1 with no strike"):
        _sim(q_end=0.9).baseline("hold/1")


def test_unsettled_end_is_not_a_recovery():
    # a window too short for the cell to settle: node m (stores 1) ends at 0.9 V, on the right
    # side of VDD/2 but not back at its rail -- judged not recovered ('unsettled'), where a
    # VDD/2 test alone would have passed it
    sim = _sim()
    sim.baseline("hold/1")
    sim.s.m_end = 0.9
    r = sim.run("hold/1", {0: 10e-15})
    assert r == {**r, "wrong": False, "unsettled": True, "fail": True}
    sim.s.m_end = 1.19
    assert not sim.run("hold/1", {0: 10e-15})["fail"]


@pytest.fixture(scope="module")
def small_study(tmp_path_factory):
    out = tmp_path_factory.mktemp("small")
    rc = cli.main(["inject", "inject_latch", "--netlist", LATCH, "--qmax", "40f",
                   "--out", str(out), "--build", str(out / "build")])
    return rc, out, json.loads((out / "inject_typ.json").read_text())


def test_small_latch_end_to_end(small_study, capsys):
    rc, out, res = small_study
    assert rc == 0
    # a run that ends leaves no deck folder behind and no half-drawn picture beside its reports
    assert list((out / "build" / "spice").iterdir()) == []
    assert sorted(p.name for p in out.iterdir() if p.name != "build") == [
        "inject_typ.json", "inject_typ.md", "inject_typ.png"]
    nodes = {r["node"]: r for r in res["nodes"]}
    # an unhardened latch: a few fC flip M
    assert 2e-15 < nodes["M"]["flip_min"] < 12e-15
    pair = res["pairs"][0]
    assert pair["pair"] == ["M", "MB"] and not pair["recovered_all"]
    ce = res["ceiling"]
    # the pair ceiling: recovers at it, fails within the resolution above it, and lies below M's
    # own ceiling
    assert ce["pair"] == ["M", "MB"] and ce["fc"] < ce["fail_fc"] <= ce["fc"] + inject.RESOLUTION * 1e15 + 1e-9
    assert ce["fc"] * 1e-15 <= nodes["M"]["ceiling_min"]
    assert res["window"] == inject.WINDOW == 10e-9
    md = (out / "inject_typ.md").read_text()
    assert "10 ns after the strike" in md and "MeV cm2/mg" in md and "Dodd" in md
    assert (out / "inject_typ.png").stat().st_size > 0


def _table(tmp_path, res, **change):
    t = tmp_path / "ceil.json"
    inject.record(t, [res])
    data = json.loads(t.read_text())
    data["cells"]["inject_latch"]["typ"].update(change)
    t.write_text(json.dumps(data))
    return t


def _check(tmp_path, table_path, *extra):
    return cli.main(["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--table", str(table_path),
                     "--out", str(tmp_path / "chk"), "--build", str(tmp_path / "b"), *extra])


def test_check_at_the_stated_ceiling(small_study, tmp_path, capsys):
    res = small_study[2]
    e = inject.table_entry(res)
    # intact: every pair recovers at the stated ceiling; the weakest pair recovers the resolution
    # under it and fails the resolution over its stated fail
    assert _check(tmp_path, _table(tmp_path, res)) == 0
    chk = json.loads((tmp_path / "chk" / "inject_check_typ.json").read_text())
    b = chk["bounds"]
    assert chk["q_check"] == pytest.approx(e["ceiling_fc"] * 1e-15) and b["under"]["recovered"] and b["over"]["failed"]
    assert b["under"]["q"] == pytest.approx((e["ceiling_fc"] - 0.25) * 1e-15)
    assert b["over"]["q"] == pytest.approx((e["fail_fc"] + 0.25) * 1e-15)
    # damage: a stated ceiling above the real one -- the pair does not recover
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=e["fail_fc"] * 1.2, fail_fc=e["fail_fc"] * 1.3)) == 1
    assert "did not recover" in capsys.readouterr().err
    # damage: a stated ceiling below the real one -- the weakest pair recovers at its 'fail'
    # (a fail charge at or under the ceiling is no bracket: refused, one line)
    assert _check(tmp_path, _table(tmp_path, res, fail_fc=e["ceiling_fc"])) == 2
    assert "no usable stated figure: fail_fc" in capsys.readouterr().err
    low = e["ceiling_fc"] * 0.8
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=low * 0.99, fail_fc=low)) == 1
    assert "stated ceiling is too low" in capsys.readouterr().err
    # the tolerance is the resolution: the over strike is RESOLUTION over the stated fail. Just
    # inside: a fail stated 0.01 fC over the measured ceiling (the real threshold lies at most the
    # resolution above that) still fails there; just past: stated 0.05 fC more below, the weakest
    # pair recovers at the strike and the check fails
    r = inject.RESOLUTION * 1e15
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=e["ceiling_fc"] - 0.01, fail_fc=e["ceiling_fc"])) == 0
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=e["ceiling_fc"] - r - 0.1,
                                   fail_fc=e["ceiling_fc"] - r - 0.05)) == 1
    assert "stated ceiling is too low" in capsys.readouterr().err
    # damage: a ceiling stated for a 1.5 ns window is not checked against a 10 ns one
    assert _check(tmp_path, _table(tmp_path, res, window_ns=1.5)) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "1.5 ns window" in err[0]
    # no stated ceiling for the cell at all: one-line error naming the command
    (tmp_path / "other.json").write_text(json.dumps({"cells": {"hrld_x1": {}}}))
    assert _check(tmp_path, tmp_path / "other.json") == 2
    assert "no stated ceiling for inject_latch at typ: run keddun inject" in capsys.readouterr().err
    # no table at all: one line, never an empty table checked
    assert _check(tmp_path, tmp_path / "none.json") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "none.json: no such file" in err[0]


def test_expect_dnu_fails_on_plain_latch(tmp_path):
    rc = cli.main(["inject", "inject_latch", "--netlist", LATCH, "--expect-dnu", "--check-only",
                   "--pair-charge", "20f", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 1


def test_every_corner(tmp_path):
    # --corner all: typ, slow and fast, each in its own process and report
    rc = cli.main(["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--pair-charge", "1f",
                   "--corner", "all", "--jobs", "2", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 0
    got = {c: json.loads((tmp_path / f"inject_check_{c}.json").read_text()) for c in ("typ", "slow", "fast")}
    assert [got[c]["vdd"] for c in ("typ", "slow", "fast")] == [1.2, 1.08, 1.32]
    assert got["fast"]["model"] == "mos_ff" and all(p["recovered_all"] for p in got["fast"]["pairs"])


def test_flip_flop_both_phases(tmp_path):
    # every pair of the stand-in flip-flop, in both phases (CLK=1: master holds; CLK=0: slave
    # holds) and both stored values, at a charge every case survives
    argv = ["--netlist", FF, "--build", str(tmp_path / "b")]
    assert cli.main(["inject", "inject_ff", *argv, "--check-only", "--pair-charge", "1f",
                     "--out", str(tmp_path / "all")]) == 0
    res = json.loads((tmp_path / "all" / "inject_check_typ.json").read_text())
    assert res["kind"] == "ff" and res["phases"] == ["clk1", "clk0"]
    assert len(res["pairs"]) == 6 and all(len(p["recovered"]) == 4 and p["recovered_all"] for p in res["pairs"])
    # the master pair is upset (~5 fC) while the master holds (CLK=1) and recovers up to the top
    # of the search while CLK=0, where the master follows D; the slave pair the other way round
    # (a transparent slave struck with ~24 fC back-drives the master: the top stays below that)
    for nodes, weak, strong in (("M,MB", "clk1", "clk0"), ("S,SB", "clk0", "clk1")):
        out = tmp_path / nodes.replace(",", "")
        assert cli.main(["inject", "inject_ff", *argv, "--nodes", nodes, "--no-singles", "--ceil-qmax", "20f",
                         "--out", str(out)]) == 0
        p = json.loads((out / "inject_typ.json").read_text())["pairs"][0]
        assert p["ceiling_case"].startswith(weak) and p["fail_min"] is not None
        assert all(p["fail_at"][f"{strong}/{v}"] is None for v in (0, 1))


@pytest.mark.parametrize("argv, msg", [
    (["inject", "no_such_cell"], "unknown cell 'no_such_cell'"),
    (["inject", "inject_latch", "--netlist", LATCH, "--nodes", "M,ZZ"], "has no net 'ZZ'"),
    (["inject", "inject_latch", "--netlist", LATCH, "--qmax", "lots"], "not a number"),
    (["inject", "inject_latch", "--netlist", LATCH, "--window", "0"], "--window must be > 0"),
    (["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--table", LATCH], "not a ceiling table"),
    (["inject", "inject_latch", "--netlist", LATCH, "--record"], "extracted netlist only"),
])
def test_bad_input_one_line_exit_2(argv, msg, capsys, tmp_path):
    assert cli.main(argv + ["--build", str(tmp_path / "b"), "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0]


def test_extracted_netlist_shape(tmp_path):
    # klayout-pex shape: X$ calls, \$N nets, continuations, caps; the report (inject_<corner>,
    # the name keddun table reads) says the netlist was an extracted one
    pex = CASES / "inject_latch.pex.sp"
    sub = inject.read_cell(pex, "inject_latch")
    assert inject.storage_nodes(sub) == ["M", "MB"]
    assert len(sub.mos) == 12
    rc = cli.main(["inject", "inject_latch", "--netlist", str(pex), "--check-only", "--pair-charge", "1f",
                   "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 0
    res = json.loads((tmp_path / "inject_check_typ.json").read_text())
    assert res["netlist_kind"] == "extracted" and res["pairs"][0]["recovered_all"]


def test_extracted_netlist_picked_up_and_hint(tmp_path, capsys):
    # build/cells/NAME/NAME.pex.spice is used without --netlist, and the report says so
    cell = tmp_path / "b" / "cells" / "inject_latch"
    cell.mkdir(parents=True)
    (cell / "inject_latch.pex.spice").write_text((CASES / "inject_latch.pex.sp").read_text())
    argv = ["--check-only", "--pair-charge", "1f", "--build", str(tmp_path / "b")]
    assert cli.main(["inject", "inject_latch", *argv]) == 0
    res = json.loads((cell / "inject_check_typ.json").read_text())
    assert res["netlist_kind"] == "extracted" and res["netlist"].endswith("inject_latch.pex.spice")
    assert "no extracted netlist" not in capsys.readouterr().err
    # damaged: no extraction -> the schematic, with a one-line hint, not a failure
    rc = cli.main(["inject", "hrld_x1", *argv, "--nodes", "I1,I2", "--out", str(tmp_path / "h")])
    assert rc == 0
    err = capsys.readouterr().err
    assert "no extracted netlist" in err and "keddun" in err
    assert json.loads((tmp_path / "h" / "inject_check_typ.json").read_text())["netlist_kind"] == "schematic"


def test_stated_hrld_ceiling_and_the_cut_lowers_it(tmp_path):
    # the committed table states hrld_x1's ceiling at every corner, 10 ns window, extracted
    stated = inject.load_table(inject.TABLE)["cells"]["hrld_x1"]
    assert set(stated) == {"typ", "slow", "fast"}
    for e in stated.values():
        assert e["window_ns"] == 10 and e["netlist"] == "extracted" and len(e["pairs"]) == 28
        assert e["ceiling_fc"] == min(p["ceiling_fc"] for p in e["pairs"].values())
    # damage: CE2's I1 input cut. The all-pair ceiling is a min over pairs, so one pair of the
    # cut cell below the intact cell's stated ceiling lowers the reported ceiling; I4+Q (which
    # stays upset at 6 fC in the cut cell) is searched alone
    rc = cli.main(["inject", "hrld_x1", "--netlist", str(CASES / "hrld_cut_i1_ce2.sp"), "--nodes", "I4,Q",
                   "--no-singles", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 0
    cut = json.loads((tmp_path / "inject_typ.json").read_text())["ceiling"]
    assert cut["fc"] < 0.5 * stated["typ"]["ceiling_fc"], (cut, stated["typ"])


def test_damaged_hrld_fails_the_stated_check(tmp_path, capsys):
    # the sign-off check itself (every pair at the stated typ ceiling) on the cut cell fails
    rc = cli.main(["inject", "hrld_x1", "--netlist", str(CASES / "hrld_cut_i1_ce2.sp"), "--check-only",
                   "--nodes", "I1,I2,I3,I4,I5,I6,I7,Q", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    res = json.loads((tmp_path / "inject_check_typ.json").read_text())
    assert rc == 1 and not all(p["recovered_all"] for p in res["pairs"])
    assert "did not recover" in capsys.readouterr().err


def test_spacing_column_from_layout(tmp_path, capsys):
    from keddun import spacing
    RFC = made_dir("rfc_x1")
    argv = ["inject", "rfc_x1", "--schematic", "--check-only", "--pair-charge", "20f",
            "--nodes", "M1,M2,N1", "--gds", str(RFC / "rfc_x1.gds"),
            "--out", str(tmp_path), "--build", str(tmp_path / "b")]
    assert cli.main(argv) in (0, 1)
    res = json.loads((tmp_path / "inject_check_typ.json").read_text())
    want = spacing.node_spacing(RFC / "rfc_x1.gds", "rfc_x1", RFC / "lvs" / "rfc_x1.lvsdb",
                                ["M1", "M2", "N1"])
    assert {tuple(r["pair"]): r["spacing_um"] for r in res["pairs"]} == want
    verdicts = {tuple(r["pair"]): r["recovered"] for r in res["pairs"]}
    assert f"| M1+M2 | {want[('M1', 'M2')]:.2f} |" in (tmp_path / "inject_check_typ.md").read_text()
    # damaged: another cell's LVS database -> no column, said on stderr, charges still there.
    # dice_x1's, which `make` always leaves (the kit dlhq_1's of `make inject` was read here only
    # when it existed, so a plain make + sign-off never ran this damage)
    other = made_dir("dice_x1") / "lvs" / "dice_x1.lvsdb"
    capsys.readouterr()
    assert cli.main(argv + ["--lvsdb", str(other)]) in (0, 1)
    res = json.loads((tmp_path / "inject_check_typ.json").read_text())
    assert all(r["spacing_um"] is None for r in res["pairs"])
    assert {tuple(r["pair"]): r["recovered"] for r in res["pairs"]} == verdicts
    assert "no node spacing" in capsys.readouterr().err


def test_datasheet_radiation_section_and_plot(small_study, tmp_path, capsys):
    # the datasheet quotes the stated table (window, weakest pair, Q-only, LET) and links the
    # plot that `make` draws from that same table without simulating
    t = _table(tmp_path, small_study[2])
    lines = "\n".join(datasheet.inject_lines("inject_latch", tmp_path / "b", t))
    e = inject.table_entry(small_study[2])
    assert f"| {e['ceiling_fc']:.2f} | M+MB (" in lines and "10 ns after the strike" in lines
    assert "dnu_ceiling.png" in lines and "MeV cm2/mg" in lines
    assert datasheet.ceiling_plots(["inject_latch", "inv_1"], tmp_path / "b", t) == 0
    assert (tmp_path / "b" / "cells" / "inject_latch" / "dnu_ceiling.png").stat().st_size > 0
    assert not (tmp_path / "b" / "cells" / "inv_1").exists()
    # damaged: a cell the table does not state says so instead of a number
    assert "No stated DNU ceiling" in "\n".join(datasheet.inject_lines("rfc_x1", tmp_path / "b", t))
    # damaged: a malformed table is a one-line error of `python -m keddun.datasheet --pictures`
    bad = tmp_path / "bad.json"
    bad.write_text("[1, 2]")
    with pytest.raises(inject.KeddunError, match="not a ceiling table"):
        datasheet.ceiling_plots(["inject_latch"], tmp_path / "b", bad)


def test_compare_table_reads_the_stated_ceiling(small_study, tmp_path, monkeypatch):
    # keddun table's DNU column is the stated table's (data/dnu_ceiling.json), with its window,
    # never a study's inject_typ.json (a clean clone's make has none, so the view would differ)
    res = small_study[2]
    monkeypatch.setattr(inject, "TABLE", _table(tmp_path, res))
    data = table.dnu_data()
    assert table.dnu_cells(table.dnu_figures(data, "inject_latch", "typ"))[1] == f"{res['ceiling']['fc']:.2f}"
    # damaged: a cell the table does not state has no ceiling, whatever reports lie in build/
    assert table.dnu_figures(data, "inject_latch", "slow") == {"why": "not measured"}
    assert table.dnu_figures(data, "hrld_x1", "typ") == {"why": "not measured"}


# ---------------------------------------------------------------- issue 28: resolution, min, long window


@pytest.mark.parametrize("thr_fc", [3.33, 13.37, 21.61, 47.91, 63.9])
def test_bisection_lands_both_sides_of_a_known_threshold(thr_fc):
    # a probe that fails from thr on: the ceiling recovers, the first fail fails, and the two are
    # at most RESOLUTION (0.25 fC, absolute: 1 % would leave 0.6 fC at 60 fC) apart
    thr = thr_fc * 1e-15
    lo, hi = inject.ceiling(lambda q: {"fail": q >= thr}, 64e-15, ["fail"])["fail"]
    assert lo < thr <= hi and hi - lo <= inject.RESOLUTION * (1 + 1e-6)
    flip = inject.bisect(lambda q: {"flip": q >= thr}, 64e-15, ["flip"])["flip"]
    assert thr <= flip <= thr + inject.RESOLUTION * (1 + 1e-6)
    # nothing fails up to 64 fC: the ceiling is the top, with no failing charge
    assert inject.ceiling(lambda q: {"fail": q > 64e-15}, 64e-15, ["fail"])["fail"] == [64e-15, None]


def test_resolution_is_a_quarter_fc():
    assert inject.RESOLUTION == 0.25e-15 and inject.CEIL_QMAX == 64e-15
    assert inject.WINDOW == 10e-9 and inject.LONG_WINDOW == 100e-9 and inject.Q_WRONG_AT == 48e-15


def _row(pair, ceil, fail, q_end=None, perm=None, perm_fail=None):
    """A pair row as _pair_row leaves it, from per-case figures in fC (None = nothing failed)."""
    f = 1e-15
    cases = list(ceil)
    row = {"pair": list(pair),
           "ceiling": {c: ceil[c] * f for c in cases},
           "fail_at": {c: None if fail[c] is None else fail[c] * f for c in cases},
           "q_ceiling": {c: 64 * f for c in cases},
           "q_end_ceiling": {c: (q_end or ceil)[c] * f for c in cases},
           "permanent": {c: (perm or ceil)[c] * f for c in cases},
           "permanent_fail": {c: None if (perm_fail or fail)[c] is None else (perm_fail or fail)[c] * f
                              for c in cases}}
    return inject.pair_minima(row)


def _assert_min_over_pairs(mod):
    """The all-pair ceiling, Q-only and permanent figures are MINIMA over pairs and cases, whatever
    the order the pairs come in."""
    weak = ("I2", "I6")
    rows = lambda: [  # noqa: E731
        _row(("I1", "I2"), {"hold/1": 30.0, "hold/0": 40.0}, {"hold/1": 30.25, "hold/0": 40.25},
             q_end={"hold/1": 19.0, "hold/0": 45.0}, perm={"hold/1": 64.0, "hold/0": 64.0},
             perm_fail={"hold/1": None, "hold/0": None}),
        _row(weak, {"hold/1": 21.5, "hold/0": 64.0}, {"hold/1": 21.75, "hold/0": None},
             q_end={"hold/1": 64.0, "hold/0": 64.0}, perm={"hold/1": 33.0, "hold/0": 64.0},
             perm_fail={"hold/1": 33.25, "hold/0": None})]
    for order in (rows(), rows()[::-1]):
        for r in order:
            mod.pair_minima(r)
        ce = mod.ceiling_summary(order, 64e-15)
        assert (ce["fc"], ce["pair"], ce["case"], ce["fail_fc"]) == (pytest.approx(21.5), list(weak), "hold/1",
                                                                   pytest.approx(21.75))
        assert (ce["q_only_fc"], ce["q_only_pair"]) == (pytest.approx(19.0), ["I1", "I2"])
        assert (ce["permanent_fc"], ce["permanent_pair"]) == (pytest.approx(33.0), list(weak))
        assert ce["failing_at"] == {"10": [], "20": [], "30": ["I2+I6"]}
        pair = {tuple(r["pair"]): r for r in order}[weak]
        assert pair["ceiling_min"] == pytest.approx(21.5e-15) and pair["ceiling_case"] == "hold/1"


def test_all_pair_ceiling_is_the_min_over_pairs_and_cases():
    _assert_min_over_pairs(inject)


@pytest.mark.parametrize("good, bad", [
    ("if best is None or k < best[0]:", "if best is None or k > best[0]:"),     # min over pairs
    ("return min(v) if v else (None, None)", "return max(v) if v else (None, None)"),  # min over cases
])
def test_min_for_max_swapped_fails(tmp_path, good, bad):
    # planted bug: a copy of keddun/inject.py with one min turned into a max must fail the check
    import importlib.util
    src = (ROOT / "keddun" / "inject.py").read_text()
    assert src.count(good) == 1
    path = tmp_path / "inject_planted.py"
    path.write_text("# DELIBERATE TEST BUG (tests/test_inject.py): a min over pairs/cases turned into a max\n"
                    + src.replace(good, bad))
    spec = importlib.util.spec_from_file_location("keddun.inject_planted", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    with pytest.raises(AssertionError):
        _assert_min_over_pairs(mod)


class _RecoverySession(_Driven):
    """Stands in for spice.Session with a known answer. Struck nodes m and n both with Q (the
    smaller of the two charges), both and Q go wrong 0.1 ns after the strike when Q >= 2 fC and
    come back Q x 0.5 ns/fC after the strike (10 ns at 20 fC), or never when Q >= 30 fC."""
    def __init__(self):
        self.amp, self.state = [0.0, 0.0], 1

    def on_cmd(self, text):
        if text.startswith("alter vkds"):
            self.state = int(float(text.split("=")[1]) > 0)
        elif text.startswith("alter @iinj"):
            self.amp[int(text[len("alter @iinj")])] = float(text.split("[")[2].split()[1])

    def tran(self, step, stop, vectors, quiet=()):
        t = np.linspace(0, float(stop), 40001)
        q_fc = min(abs(a) for a in self.amp) * 45e-12 * 1e15
        good, bad = (1.2, 0.0) if self.state else (0.0, 1.2)
        wrong = np.zeros_like(t, bool)
        if q_fc >= 2:
            back = np.inf if q_fc >= 30 else q_fc * 0.5e-9
            wrong = (t >= inject.T_INJ + 0.1e-9) & (t < inject.T_INJ + back)
        x = np.where(wrong, bad, good)
        return {"time": t, "q": x, "m": x.copy(), "n": x.copy()}


def test_permanent_upset_and_q_wrong_time_on_a_known_case():
    sim = inject.Sim(_RecoverySession(), ["m", "n"], 1.2, 5e-12, 50e-12)
    for c in sim.cases():
        sim.baseline(c)
    row = inject._pair_row(sim, 0, 1, ["M", "N"], 64e-15)
    res = inject.RESOLUTION * (1 + 1e-6)
    for c in sim.cases():
        # back at the 10 ns window up to 20 fC; back at the 100 ns one up to 30 fC (permanent above)
        lo, hi = row["ceiling"][c], row["fail_at"][c]
        assert lo <= 20e-15 < hi and hi - lo <= res
        lo, hi = row["permanent"][c], row["permanent_fail"][c]
        assert lo < 30e-15 <= hi and hi - lo <= res
    ce = inject.ceiling_summary([row], 64e-15)
    assert ce["permanent_fail_fc"] == pytest.approx(30, abs=0.26) and ce["fc"] == pytest.approx(20, abs=0.26)
    # 25 fC: wrong from 0.1 ns to 12.5 ns after the strike; 48 fC: never back
    for w in inject.q_wrong(sim, ["M", "N"], ce, 25e-15):
        assert w["wrong_ns"] == pytest.approx(12.4, abs=0.01) and w["back_ns"] == pytest.approx(12.5, abs=0.01)
        assert w["recovered"] is True       # back at the long window's end
    for w in inject.q_wrong(sim, ["M", "N"], ce):
        assert w["q_fc"] == 48 and w["back_ns"] is None and w["recovered"] is False and w["wrong_ns"] == pytest.approx(99.9, abs=0.01)


def test_small_latch_permanent_and_single_node(small_study):
    # the plain latch never recovers once flipped: its permanent-upset charge is its window
    # ceiling, and at 48 fC Q stays wrong to the end of the long window, in both stored values
    res = small_study[2]
    ce = res["ceiling"]
    assert (ce["permanent_fc"], ce["permanent_fail_fc"]) == (ce["fc"], ce["fail_fc"])
    assert len(ce["q_wrong"]) == 2 and all(w["back_ns"] is None and w["wrong_ns"] > 99 for w in ce["q_wrong"])
    # Qcrit = the smallest flip charge over the storage nodes; a single node upsets it too
    one = res["single"]
    assert one["qcrit_fc"] == pytest.approx(min(r["flip_min"] for r in res["nodes"]) * 1e15)
    assert one["snu_fc"] is not None and one["snu_fc"] >= one["node_ceiling_fc"]
    e = inject.table_entry(res)
    assert e["resolution_fc"] == 0.25 and e["long_window_ns"] == 100 and e["failing_at"]["10"] == ["M+MB"]
    assert e["pairs"]["M+MB"]["cases"]["hold/1"]["ceiling_fc"] >= e["ceiling_fc"]
    assert e["cpu_s"] > 0 and e["qcrit_node"] in ("M", "MB")


@pytest.mark.parametrize("argv, msg", [
    (["inject", "inject_latch", "--netlist", str(CASES / "no_such.sp")], "netlist not found"),
    (["inject", "inject_latch", "--netlist", LATCH, "--corner", "typ,hot"], "unknown corner 'hot'"),
    (["inject", "inject_latch", "--netlist", LATCH, "--record", "--no-singles"], "--record needs a full study"),
])
def test_bad_input_issue28_one_line_exit_2(argv, msg, capsys, tmp_path):
    assert cli.main(argv + ["--build", str(tmp_path / "b"), "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0]


def test_progress_names_pair_k_of_n(tmp_path, capfd):
    # one session per corner prints its progress as 'pair k of n' (the worker's own stderr)
    assert cli.main(["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--pair-charge", "1f",
                     "--out", str(tmp_path), "--build", str(tmp_path / "b")]) == 0
    err = capfd.readouterr().err
    assert "inject inject_latch typ: pair 1 of 1 M+MB" in err and "CPU-s" in err


def test_summary_table_reads_new_and_old_reports(small_study, tmp_path):
    # report/inject.md's table (scripts/inject_latches.py): the new figures from a new report, '-'
    # from a report written before them (no single-node summary, permanent, Q-wrong or 10/20/30)
    new = small_study[1] / "inject_typ.json"
    res = json.loads(new.read_text())
    old = dict(res, single=None, ceiling={k: v for k, v in res["ceiling"].items()
                                          if k not in ("permanent_fc", "permanent_fail_fc", "q_wrong", "failing_at")})
    (tmp_path / "old.json").write_text(json.dumps(old))
    rows = inject.summary_table([new, tmp_path / "old.json"]).splitlines()[2:]
    cells = [[c.strip() for c in r.split("|")[1:-1]] for r in rows]
    assert cells[0][4] != "-" and cells[0][10] == f"{res['ceiling']['permanent_fail_fc']:.2f}"
    assert cells[0][11].startswith(">100 (stays)") and cells[0][13] == "1 / 1 / 1"
    assert cells[1][4] == cells[1][10] == cells[1][11] == cells[1][13] == "-"
    assert cells[0][5] == cells[1][5] == f"{res['ceiling']['fc']:.2f}"
    assert "M+MB" in inject.failing_list([new]) and inject.failing_list([tmp_path / "old.json"]) == ""


# ---------------------------------------------------------------- issue 28: the check of every stated cell


@pytest.fixture(scope="module")
def two_cells(tmp_path_factory):
    """A build tree with two small extracted latches where make puts them: inject_latch under
    cells/ and a renamed copy, inject_ref, under ref/ (where the kit's sg13g2_dlhq_1 goes), and
    the table both are stated in at typ and slow, from one pair study of the first."""
    root = tmp_path_factory.mktemp("two")
    b = root / "b"
    text = (CASES / "inject_latch.pex.sp").read_text()
    for sub, name in (("cells", "inject_latch"), ("ref", "inject_ref")):
        (b / sub / name).mkdir(parents=True)
        (b / sub / name / f"{name}.pex.spice").write_text(text.replace("inject_latch", name))
    assert cli.main(["inject", "inject_latch", "--no-singles", "--corner", "typ,slow", "--jobs", "2",
                     "--out", str(root / "study"), "--build", str(b)]) == 0
    res = [json.loads((root / "study" / f"inject_{c}.json").read_text()) for c in ("typ", "slow")]
    assert all(r["netlist_kind"] == "extracted" for r in res)
    table = root / "table.json"
    inject.record(table, res + [dict(r, cell="inject_ref") for r in res])
    return b, json.loads(table.read_text())


def _stated_copy(tmp_path, data, cell=None, corner=None, **change):
    """The two-cell table with one cell-corner's figures changed (a damaged copy)."""
    data = json.loads(json.dumps(data))
    if cell:
        data["cells"][cell][corner].update(change)
    t = tmp_path / "stated.json"
    t.write_text(json.dumps(data))
    return t


def _check_all(b, table, out, *extra):
    return cli.main(["inject", "all", "--check-only", "--corner", "typ,slow", "--table", str(table),
                     "--out", str(out), "--build", str(b), "--jobs", "2", *extra])


def _fail_lines(err):
    return [ln for ln in err.splitlines() if ln.startswith("keddun inject: ")]


def test_check_all_cells_as_stated(two_cells, tmp_path, capsys):
    # intact: every cell at every corner it states, each its weakest pair just under its ceiling
    # (recovers) and just over its fail charge (does not); each cell's reports in its own folder,
    # and no deck folder left behind
    b, data = two_cells
    assert _check_all(b, _stated_copy(tmp_path, data), tmp_path / "out") == 0
    assert "inject all: 4 of 4 cell-corners of 2 cells" in capsys.readouterr().out
    for cell in ("inject_latch", "inject_ref"):
        for c in ("typ", "slow"):
            e = data["cells"][cell][c]
            res = json.loads((tmp_path / "out" / cell / f"inject_check_{c}.json").read_text())
            bd = res["bounds"]
            assert res["pairs"] == [] and bd["pair"] == e["pair"] and bd["case"] == e["case"]
            assert bd["under"]["q"] == pytest.approx((e["ceiling_fc"] - 0.25) * 1e-15) and bd["under"]["recovered"]
            assert bd["over"]["q"] == pytest.approx((e["fail_fc"] + 0.25) * 1e-15) and bd["over"]["failed"]
            assert res["runs"] == 3     # the stated case's no-strike run and the two strikes
    assert list((b / "spice").iterdir()) == []
    # --every-pair: that cell's every pair at the stated ceiling too, at every corner
    assert _check_all(b, _stated_copy(tmp_path, data), tmp_path / "ev", "--every-pair", "inject_ref") == 0
    for cell, n in (("inject_latch", 0), ("inject_ref", 1)):
        res = json.loads((tmp_path / "ev" / cell / "inject_check_slow.json").read_text())
        assert len(res["pairs"]) == n and all(p["recovered_all"] for p in res["pairs"])


@pytest.mark.parametrize("past", [True, False])
def test_check_all_one_ceiling_too_high(two_cells, tmp_path, capsys, past):
    # one cell of many stated too high at one corner. The study's threshold T lies in (c, f].
    # Just past: stated c' = f + 0.25 + 0.02, so the strike at c' - 0.25 lies over T: the pair does
    # not recover and that cell-corner alone fails. Just inside: c' = c + 0.25 - 0.02 (a drift under
    # the resolution), the strike at c - 0.02 lies under T: passes
    b, data = two_cells
    e = data["cells"]["inject_ref"]["slow"]
    c2 = e["fail_fc"] + 0.27 if past else e["ceiling_fc"] + 0.23
    t = _stated_copy(tmp_path, data, "inject_ref", "slow", ceiling_fc=c2, fail_fc=max(e["fail_fc"], c2 + 0.01))
    assert _check_all(b, t, tmp_path / "out") == (1 if past else 0)
    cap = capsys.readouterr()
    bad = _fail_lines(cap.err)
    if past:
        assert len(bad) == 1 and "inject_ref at slow" in bad[0] and "does not recover" in bad[0] \
            and "too high" in bad[0]
        assert "3 of 4 cell-corners" in cap.out and "FAIL: inject_ref slow" in cap.out
    else:
        assert bad == [] and "4 of 4 cell-corners" in cap.out


@pytest.mark.parametrize("past", [True, False])
def test_check_all_one_fail_charge_too_low(two_cells, tmp_path, capsys, past):
    # one cell of many with its fail charge stated too low at one corner (the pair now recovers
    # above it). Just past: f' = c - 0.25 - 0.02, the strike at f' + 0.25 lies under T: the pair
    # recovers and that cell-corner alone fails. Just inside: f' = f - 0.25 + 0.02, the strike at
    # f + 0.02 lies over T: passes
    b, data = two_cells
    e = data["cells"]["inject_latch"]["typ"]
    f2 = e["ceiling_fc"] - 0.27 if past else e["fail_fc"] - 0.23
    t = _stated_copy(tmp_path, data, "inject_latch", "typ", fail_fc=f2, ceiling_fc=min(e["ceiling_fc"], f2 - 0.01))
    assert _check_all(b, t, tmp_path / "out") == (1 if past else 0)
    cap = capsys.readouterr()
    bad = _fail_lines(cap.err)
    if past:
        assert len(bad) == 1 and "inject_latch at typ" in bad[0] and "recovers at" in bad[0] \
            and "too low" in bad[0]
        assert "3 of 4 cell-corners" in cap.out and "FAIL: inject_latch typ" in cap.out
    else:
        assert bad == [] and "4 of 4 cell-corners" in cap.out


def test_check_all_nothing_failed_up_to_the_top(two_cells, tmp_path, capsys):
    # 'nothing failed up to the top' (fail null, ceiling = qmax) stated for a latch that fails at a
    # few fC: the strike just under the top does not recover, and that cell-corner fails
    b, data = two_cells
    top = data["cells"]["inject_ref"]["typ"]["qmax_fc"]
    t = _stated_copy(tmp_path, data, "inject_ref", "typ", ceiling_fc=top, fail_fc=None)
    assert _check_all(b, t, tmp_path / "out") == 1
    cap = capsys.readouterr()
    bad = _fail_lines(cap.err)
    assert len(bad) == 1 and "inject_ref at typ" in bad[0] and "too high" in bad[0]
    assert "nothing to strike over" in (tmp_path / "out" / "inject_ref" / "inject_check_typ.md").read_text()


def _ghost(data):
    d = json.loads(json.dumps(data))
    d["cells"]["ghost_x1"] = d["cells"]["inject_latch"]
    return d


@pytest.mark.parametrize("damage, extra, msg", [
    ("missing", [], "no such file"),
    ("text", [], "not a ceiling table"),
    ({"cells": []}, [], "not a ceiling table"),
    ({"cells": {"inject_latch": [1]}}, [], "not a ceiling table"),
    ({"cells": {}}, [], "states no cell"),
    # a cell the table holds whose netlist is missing: never skipped, never another netlist
    (_ghost, [], "ghost_x1: no extracted netlist"),
    # a corner asked for that a cell does not state
    (None, ["--corner", "typ,slow,fast"], "no stated ceiling for inject_latch at fast"),
    # a stated corner without its figures, or with figures that cannot be struck
    (("inject_ref", "slow", {"ceiling_fc": None}), [], "inject_ref at slow: no usable stated figure: ceiling_fc"),
    (("inject_ref", "typ", {"fail_fc": "x"}), [], "inject_ref at typ: no usable stated figure: fail_fc"),
    # a fail charge nulled ('nothing failed') under the search's top would leave the over side unstruck
    (("inject_ref", "typ", {"fail_fc": None}), [], "fail_fc null with ceiling_fc"),
    (("inject_latch", "slow", {"pair": ["M"]}), [], "inject_latch at slow: no usable stated figure: pair"),
    (("inject_latch", "slow", {"pair": ["M", "ZZ"]}), [], "not among the storage nodes"),
    (("inject_latch", "slow", {"case": "clk1/1"}), [], "not one of the latch bench's"),
    (("inject_latch", "slow", {"window_ns": 1.5}), [], "1.5 ns window"),
    (("inject_latch", "slow", {"netlist": "schematic"}), [], "different netlists"),
    (None, ["--every-pair", "nope_x1"], "--every-pair: nope_x1 not in"),
    (None, ["--netlist", LATCH], "--netlist is for one cell"),
])
def test_check_all_refuses_what_it_cannot_check(two_cells, tmp_path, capsys, damage, extra, msg):
    # found before any simulation, in one line, exit 2; no report and no deck folder written
    b, data = two_cells
    t = tmp_path / "stated.json"
    if damage == "text":
        t.write_text('{"cells": {"inject_latch": ')
    elif isinstance(damage, dict):
        t.write_text(json.dumps(damage))
    elif callable(damage):
        t.write_text(json.dumps(damage(data)))
    elif isinstance(damage, tuple):
        _stated_copy(tmp_path, data, damage[0], damage[1], **damage[2])
    elif damage is None:
        _stated_copy(tmp_path, data)
    before = sorted((b / "spice").iterdir()) if (b / "spice").exists() else []
    assert _check_all(b, t, tmp_path / "out", *extra) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0], err
    assert not (tmp_path / "out").exists()
    assert (sorted((b / "spice").iterdir()) if (b / "spice").exists() else []) == before


@pytest.mark.parametrize("argv, msg", [
    (["inject", "all", "--table", "x.json"], "add --check-only"),
    (["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--every-pair", "inject_latch"],
     "--every-pair is for keddun inject all"),
])
def test_check_all_bad_options(argv, msg, capsys, tmp_path):
    assert cli.main(argv + ["--build", str(tmp_path / "b"), "--out", str(tmp_path / "o")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0]


def test_single_check_refuses_the_schematic_for_extracted_figures(two_cells, tmp_path, capsys):
    # figures stated for the extracted netlist, which is missing: the check refuses (one line)
    # instead of striking the schematic in its place
    b, data = two_cells
    t = _stated_copy(tmp_path, {"cells": {"rfc_x1": {"typ": dict(data["cells"]["inject_latch"]["typ"],
                                                                 pair=["M1", "M2"])}}})
    assert cli.main(["inject", "rfc_x1", "--check-only", "--table", str(t), "--out", str(tmp_path / "o"),
                     "--build", str(tmp_path / "nobuild")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no extracted netlist" in err[0] and "stated ceilings are the extracted" in err[0]


def test_failed_run_keeps_and_names_its_scratch(tmp_path, capsys):
    # a deck ngspice refuses (an R line with one node, which the topology reader drops): one line
    # naming the kept scratch folder, which holds the deck; no report written
    bad = tmp_path / "bad.sp"
    bad.write_text(Path(LATCH).read_text().replace("MP6 Q MB VDD VDD sg13_lv_pmos w=0.8u l=0.13u",
                                                   "MP6 Q MB VDD VDD sg13_lv_pmos w=0.8u l=0.13u\nRbad M"))
    assert cli.main(["inject", "inject_latch", "--netlist", str(bad), "--check-only", "--pair-charge", "1f",
                     "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b")]) == 2
    err = [ln for ln in capsys.readouterr().err.splitlines() if ln.startswith("keddun inject: error")]
    assert len(err) == 1 and "too few nodes" in err[0] and "scratch is kept in" in err[0]
    kept = [p for p in (tmp_path / "b" / "spice").iterdir()]
    assert len(kept) == 1 and str(kept[0]) in err[0] and (kept[0] / "inject_latch-typ" / "inject.cir").is_file()
    assert not (tmp_path / "o").exists()


def test_interrupted_publish_leaves_the_last_reports(tmp_path, monkeypatch, capsys):
    # the reports of a run move into the report folder together: a run interrupted while writing
    # them (SIGINT as its JSON is written) leaves the last run's reports whole and no partial folder
    argv = ["inject", "inject_latch", "--netlist", LATCH, "--check-only", "--pair-charge", "1f",
            "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b")]
    assert cli.main(argv) == 0
    last = {p.name: p.read_bytes() for p in (tmp_path / "o").iterdir()}
    assert sorted(last) == ["inject_check_typ.json", "inject_check_typ.md"]
    real = inject.kit.atomic_write

    def interrupted(path, text):
        if str(path).endswith(".json"):
            raise KeyboardInterrupt
        real(path, text.replace("1.00 fC", "9.99 fC"))
    monkeypatch.setattr(inject.kit, "atomic_write", interrupted)
    assert cli.main(argv) == 130
    assert {p.name: p.read_bytes() for p in (tmp_path / "o").iterdir()} == last
    assert sorted(p.name for p in tmp_path.iterdir()) == ["b", "o"]
    assert list((tmp_path / "b" / "spice").iterdir()) == []
