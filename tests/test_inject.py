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
    r = inject.bisect(probe, 100e-15, ["a", "b", "c"])
    assert 7.3e-15 <= r["a"] <= 7.3e-15 + 0.1e-15
    assert 12e-15 <= r["b"] <= 12e-15 * 1.011
    assert r["c"] is None
    assert len(calls) < 30


def test_bisect_rejects_nonmonotone_guess():
    # a probe that never trips reports None, not qmax: 'none up to Qmax' is a result
    assert inject.bisect(lambda q: {"x": False}, 50e-15, ["x"]) == {"x": None}


def test_ceiling_brackets():
    # fails from 19.2 fC on: the ceiling is the last charge seen to recover, within 1 %
    r = inject.ceiling(lambda q: {"fail": q >= 19.2e-15, "qfail": q >= 28e-15}, 50e-15, ["fail", "qfail"])
    lo, hi = r["fail"]
    assert lo < 19.2e-15 <= hi and hi - lo <= 0.01 * hi + 1e-18
    assert r["qfail"][0] < 28e-15 <= r["qfail"][1]
    # nothing fails up to the top: [top, None] ('>= 50 fC'), never a made-up failure
    assert inject.ceiling(lambda q: {"fail": False}, 50e-15, ["fail"]) == {"fail": [50e-15, None]}
    # non-monotone (fails only between 20 and 35 fC, recovers above): the scan still finds it
    lo, hi = inject.ceiling(lambda q: {"fail": 20e-15 <= q <= 35e-15}, 50e-15, ["fail"])["fail"]
    assert lo < 20e-15 <= hi


class _FakeSession:
    """Stands in for spice.Session: Q at `q_strike` around the strike, at `q_end` at the end of
    the transient, and node m at `m_end` at the end (all else at VDD)."""
    def __init__(self, q_strike=1.2, q_end=1.2, m_end=1.2):
        self.q, self.q_end, self.m_end = q_strike, q_end, m_end

    def cmd(self, text):
        pass

    def tran(self, step, stop, vectors):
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
    nodes = {r["node"]: r for r in res["nodes"]}
    # an unhardened latch: a few fC flip M
    assert 2e-15 < nodes["M"]["flip_min"] < 12e-15
    pair = res["pairs"][0]
    assert pair["pair"] == ["M", "MB"] and not pair["recovered_all"]
    ce = res["ceiling"]
    # the pair ceiling: recovers at it, fails just above it, and lies below M's own ceiling
    assert ce["pair"] == ["M", "MB"] and ce["fc"] < ce["fail_fc"] <= ce["fc"] * 1.02 + 0.1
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
    # intact: every pair recovers at the stated ceiling, the weakest pair fails at its stated fail
    assert _check(tmp_path, _table(tmp_path, res)) == 0
    chk = json.loads((tmp_path / "chk" / "inject_check_typ.json").read_text())
    assert chk["q_check"] == pytest.approx(e["ceiling_fc"] * 1e-15) and chk["tight"]["failed"]
    # damage: a stated ceiling above the real one -- the pair does not recover
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=e["fail_fc"] * 1.2)) == 1
    assert "did not recover" in capsys.readouterr().err
    # damage: a stated ceiling below the real one -- the weakest pair recovers at its 'fail'
    low = e["ceiling_fc"] * 0.8
    assert _check(tmp_path, _table(tmp_path, res, ceiling_fc=low * 0.99, fail_fc=low)) == 1
    assert "stated ceiling is too low" in capsys.readouterr().err
    # damage: a ceiling stated for a 1.5 ns window is not checked against a 10 ns one
    assert _check(tmp_path, _table(tmp_path, res, window_ns=1.5)) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "1.5 ns window" in err[0]
    # no stated ceiling for the cell at all: one-line error naming the command
    assert _check(tmp_path, tmp_path / "none.json") == 2
    assert "no stated ceiling for inject_latch" in capsys.readouterr().err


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
    assert f"| typ | {e['ceiling_fc']:.1f} | M+MB (" in lines and "10 ns after the strike" in lines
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
    assert table._ceiling("inject_latch", "typ") == f"{res['ceiling']['fc']:.1f} @10ns"
    # damaged: a cell the table does not state has no ceiling, whatever reports lie in build/
    assert table._ceiling("inject_latch", "slow") is None and table._ceiling("hrld_x1", "typ") is None
