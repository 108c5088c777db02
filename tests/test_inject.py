"""keddun inject: storage nodes, bisection, and real injections on small latches and HRLD."""
import json
from pathlib import Path

import pytest

from keddun import cli, inject

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
LATCH = str(CASES / "inject_latch.sp")


def test_storage_nodes_of_small_latch():
    sub = inject.read_cell(Path(LATCH), "inject_latch")
    # GB (clock inverter), FN/FP (stack nodes) and Q (drives no gate) are not storage
    assert inject.storage_nodes(sub) == ["M", "MB"]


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


class _FakeSession:
    """Stands in for spice.Session: every transient returns Q (and node m) as given."""
    def __init__(self, q_at_strike):
        self.q = q_at_strike

    def cmd(self, text):
        pass

    def tran(self, step, stop, vectors):
        import numpy as np
        t = np.linspace(0, inject.T_INJ + inject.T_AFTER, 200)
        q = np.where(t < inject.T_INJ - 0.1e-9, 1.2, self.q)
        q[-1] = 1.2
        return {"time": t, "q": q, "m": np.full_like(t, 1.2)}


def test_baseline_wants_a_settled_hold_state():
    # intact: Q at the rail when the strike comes
    assert inject.Sim(_FakeSession(1.2), ["m"], 1.2, 5e-12, 50e-12).baseline(1)["q"] == 1
    # damage: Q still at 0.9 V (a D change through a closing latch, hrld_x2 at slow with D
    # turning 0.2 ns after GATE) -- the strike would land on a node that is not there yet
    with pytest.raises(inject.KeddunError, match="q sits at 0.900 V.*not settled"):
        inject.Sim(_FakeSession(0.9), ["m"], 1.2, 5e-12, 50e-12).baseline(1)


def test_small_latch_end_to_end(tmp_path, capsys):
    rc = cli.main(["inject", "inject_latch", "--netlist", LATCH, "--qmax", "40f",
                   "--out", str(tmp_path), "--build", str(tmp_path / "build")])
    assert rc == 0
    res = json.loads((tmp_path / "inject_typ.json").read_text())
    nodes = {r["node"]: r for r in res["nodes"]}
    # an unhardened latch: a few fC flip M; crit >= flip on the struck node
    assert 2e-15 < nodes["M"]["flip_min"] < 12e-15
    assert nodes["M"]["crit_min"] >= nodes["M"]["flip_min"] * 0.99
    pair = res["pairs"][0]
    assert pair["pair"] == ["M", "MB"] and not pair["recovered_all"]
    assert pair["q_check"] >= 1.2 * nodes["MB"]["flip"]["1"] * 0.999
    for ext in ("md", "png"):
        assert (tmp_path / f"inject_typ.{ext}").stat().st_size > 0
    out = capsys.readouterr().out
    assert "inject_latch typ" in out and "0/1 recovered" in out


def test_expect_dnu_fails_on_plain_latch(tmp_path):
    rc = cli.main(["inject", "inject_latch", "--netlist", LATCH, "--expect-dnu", "--check-only",
                   "--pair-charge", "20f", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 1


@pytest.fixture(scope="module")
def hrld_check(tmp_path_factory):
    """Intact HRLD: flips bisected, then every pair struck at 1.2 x the larger flip of the two."""
    out = tmp_path_factory.mktemp("hrld")
    rc = cli.main(["inject", "hrld_x1", "--check-only", "--out", str(out), "--build", str(out / "b")])
    return rc, out / "inject_typ.json"


def test_hrld_recovers_all_pairs(hrld_check):
    rc, report = hrld_check
    res = json.loads(report.read_text())
    assert len(res["pairs"]) == 28
    for p in res["pairs"]:
        flips = [max(n["flip"].values()) for n in res["nodes"] if n["node"] in p["pair"]]
        assert p["q_check"] >= 1.2 * max(flips) * 0.999
    assert [p["pair"] for p in res["pairs"] if not p["recovered_all"]] == []
    assert rc == 0


def test_damaged_hrld_does_not_recover(hrld_check, tmp_path, capsys):
    # CE2's I1 input cut: at the intact cell's pair charges some pair must stay upset
    rc = cli.main(["inject", "hrld_x1", "--netlist", str(CASES / "hrld_cut_i1_ce2.sp"),
                   "--check-only", "--flips", str(hrld_check[1]),
                   "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    res = json.loads((tmp_path / "inject_typ.json").read_text())
    assert rc == 1
    assert not all(p["recovered_all"] for p in res["pairs"])
    assert "DNU-recoverable" in capsys.readouterr().err


@pytest.mark.parametrize("argv, msg", [
    (["inject", "no_such_cell"], "unknown cell 'no_such_cell'"),
    (["inject", "inject_latch", "--netlist", LATCH, "--nodes", "M,ZZ"], "has no net 'ZZ'"),
    (["inject", "inject_latch", "--netlist", LATCH, "--qmax", "lots"], "not a number"),
    (["inject", "inject_latch", "--netlist", LATCH, "--flips", LATCH], "not an inject report"),
])
def test_bad_input_one_line_exit_2(argv, msg, capsys):
    assert cli.main(argv) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and msg in err[0]


def test_extracted_netlist_shape(tmp_path):
    # klayout-pex shape: X$ calls, \$N nets, continuations, caps; the report (inject_<corner>,
    # the name keddun table reads) says the netlist was an extracted one
    pex = CASES / "inject_latch.pex.sp"
    sub = inject.read_cell(pex, "inject_latch")
    assert inject.storage_nodes(sub) == ["M", "MB"]
    assert len(sub.mos) == 12
    rc = cli.main(["inject", "inject_latch", "--netlist", str(pex), "--pairs", "none",
                   "--qmax", "20f", "--out", str(tmp_path), "--build", str(tmp_path / "b")])
    assert rc == 0
    res = json.loads((tmp_path / "inject_typ.json").read_text())
    assert res["netlist_kind"] == "extracted"
    m = res["nodes"][0]
    assert m["node"] == "M" and 2e-15 < m["flip_min"] < 12e-15
    assert res["pairs"] == []


def test_extracted_netlist_picked_up_and_hint(tmp_path, capsys):
    # build/cells/NAME/NAME.pex.spice is used without --netlist, and the report says so
    cell = tmp_path / "b" / "cells" / "inject_latch"
    cell.mkdir(parents=True)
    (cell / "inject_latch.pex.spice").write_text((CASES / "inject_latch.pex.sp").read_text())
    argv = ["--pairs", "none", "--check-only", "--pair-charge", "20f", "--build", str(tmp_path / "b")]
    assert cli.main(["inject", "inject_latch", *argv]) == 0
    res = json.loads((cell / "inject_typ.json").read_text())
    assert res["netlist_kind"] == "extracted" and res["netlist"].endswith("inject_latch.pex.spice")
    assert "no extracted netlist" not in capsys.readouterr().err
    # damaged: no extraction -> the schematic, with a one-line hint, not a failure
    rc = cli.main(["inject", "hrld_x1", *argv, "--out", str(tmp_path / "h")])
    assert rc == 0
    err = capsys.readouterr().err
    assert "no extracted netlist" in err and "keddun" in err
    assert json.loads((tmp_path / "h" / "inject_typ.json").read_text())["netlist_kind"] == "schematic"


RFC = ROOT / "build" / "cells" / "rfc_x1"


def test_spacing_column_from_layout(tmp_path, capsys):
    from keddun import spacing
    argv = ["inject", "rfc_x1", "--schematic", "--check-only", "--pair-charge", "20f",
            "--nodes", "M1,M2,N1", "--gds", str(RFC / "rfc_x1.gds"),
            "--out", str(tmp_path), "--build", str(tmp_path / "b")]
    assert cli.main(argv) in (0, 1)
    res = json.loads((tmp_path / "inject_typ.json").read_text())
    want = spacing.node_spacing(RFC / "rfc_x1.gds", "rfc_x1", RFC / "lvs" / "rfc_x1.lvsdb",
                                ["M1", "M2", "N1"])
    assert {tuple(r["pair"]): r["spacing_um"] for r in res["pairs"]} == want
    assert f"| M1+M2 | {want[('M1', 'M2')]:.2f} |" in (tmp_path / "inject_typ.md").read_text()
    # damaged: another cell's LVS database -> no column, said on stderr, charges still there
    dl = ROOT / "build" / "ref" / "sg13g2_dlhq_1" / "lvs" / "sg13g2_stdcell.lvsdb"
    if dl.is_file():
        capsys.readouterr()
        assert cli.main(argv + ["--lvsdb", str(dl)]) in (0, 1)
        res = json.loads((tmp_path / "inject_typ.json").read_text())
        assert all(r["spacing_um"] is None for r in res["pairs"])
        assert "no node spacing" in capsys.readouterr().err
