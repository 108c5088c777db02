"""keddun table: the benches agree with the kit's Liberty on the kit's own latch and flip-flop;
the radiation figures come from the stated table only; the ranked answer picks the smallest and
the fastest cell that recovers at typ AND slow; a row without figures prints n/a; bad input is
a one-line error."""
import importlib.util
import json
import re
from pathlib import Path

import pytest

from keddun import KeddunError, table
from keddun.cli import main
from keddun.kit import kit_path
from keddun.table import KIT_CDL, KIT_FF, REF, _bench, kit_cell, kit_lib_delay

CASES = Path(__file__).parent / "cases" / "table28"
FIXTURE = CASES / "dnu_ceiling.json"


def within(a, b, tol):
    return abs(a - b) <= tol * b


def test_bench_matches_kit_liberty_on_dlhq_1(tmp_path):
    lib = kit_cell(kit_path(KIT_CDL), REF)
    r = _bench((REF, lib.text, "latch", "typ", str(tmp_path)))
    ref = kit_lib_delay("typ")
    assert 100 < ref < 300
    # schematic netlist (no wiring parasitics) against the kit's characterised layout:
    # within 25 %; a halved Liberty value must fall outside
    assert within(r["delay_ps"], ref, 0.25), (r, ref)
    assert not within(r["delay_ps"], ref / 2, 0.25)
    assert 0.1 < r["power_uw"] < 50


def test_flop_bench_matches_kit_liberty_on_dfrbp_1(tmp_path):
    """The flip-flop bench (CLK->Q, RESET_B released before the first edge) on the kit's
    dfrbp_1 schematic against CLK->Q of pin Q in the kit's Liberty (not Q_N's arcs): within
    25 %, a halved or doubled Liberty value outside."""
    lib = kit_cell(kit_path(KIT_CDL), KIT_FF)
    r = _bench((KIT_FF, lib.text, "ff", "typ", str(tmp_path)))
    ref = kit_lib_delay("typ", KIT_FF, "CLK")
    assert 100 < ref < 300
    assert within(r["delay_ps"], ref, 0.25), (r, ref)
    assert not within(r["delay_ps"], ref / 2, 0.25) and not within(r["delay_ps"], ref * 2, 0.25)
    assert 0.1 < r["power_uw"] < 50
    # a latch's bench on a flip-flop has no GATE to drive: refused by name
    with pytest.raises(KeddunError, match="CLK"):
        _bench((KIT_FF, lib.text, "latch", "typ", str(tmp_path)))


def test_unknown_cell_is_one_line_error(capsys):
    assert main(["table", "--cells", "nosuch_x1", "--corners", "typ"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nosuch_x1" in err[0]
    # a gate is neither a latch nor a flip-flop
    assert main(["table", "--cells", "nand2_1", "--corners", "typ"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "not a latch or flip-flop" in err[0]


def test_unknown_corner(capsys):
    assert main(["table", "--corners", "hot"]) == 2
    assert "hot" in capsys.readouterr().err


def _fake():
    """tests/cases/table28/fake_results.py, the fixture's generator."""
    spec = importlib.util.spec_from_file_location("fake_results", CASES / "fake_results.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_fixture_is_what_inject_record_writes(tmp_path):
    """The committed fixture is keddun.inject.record's output on the made-up results: a change of
    the study's format (a key renamed or dropped) shows here before the table reads it wrong."""
    got = _fake().record(tmp_path / "ceil.json")
    assert json.loads(got.read_text()) == json.loads(FIXTURE.read_text()), \
        "tests/cases/table28/dnu_ceiling.json is stale: rerun .venv/bin/python tests/cases/table28/fake_results.py"


def test_figures_come_from_the_stated_table_only(tmp_path):
    """Every radiation column of the table is what the table file states (a damaged copy of it
    changes the figure), never a study's build/cells/NAME/inject_*.json."""
    data = table.dnu_data(FIXTURE)
    f = table.dnu_figures(data, "hrld_x1", "typ")
    assert table.dnu_cells(f) == ["12.11 (I4)", "21.61", "I2+I6 (hold/1)", "3.38", "26.61", "48.93"]
    slow = table.dnu_cells(table.dnu_figures(data, "hrld_x1", "slow"))
    assert slow[:2] == ["8.14 (I4)", "17.64"], slow
    # nothing failed up to the top: '>=' and no weakest pair, no spacing
    assert table.dnu_cells(table.dnu_figures(data, "rfc_x1", "typ"))[1:6] == [
        ">=64.00", "none failed", "-", ">=64.00", ">=64.00"]
    stated = json.loads(FIXTURE.read_text())
    stated["cells"]["hrld_x1"]["typ"]["ceiling_fc"] = 12.0           # a damaged copy of the data
    bad = tmp_path / "dnu_ceiling.json"
    bad.write_text(json.dumps(stated))
    assert table.dnu_cells(table.dnu_figures(table.dnu_data(bad), "hrld_x1", "typ"))[1] == "12.00"
    # a cell or corner the file does not state: n/a with the reason
    assert table.dnu_figures(data, "dffr_x1", "slow") == {"why": "not measured"}
    assert table.dnu_cells({"why": "not measured"}) == ["n/a"] * 6


@pytest.mark.parametrize("order", [1, -1])
def test_qcrit_is_the_min_over_nodes(order):
    """Qcrit = the smallest flip charge of any storage node, whatever the order the nodes come in
    (kills max for min, and the first or last node taken); a node that never flipped is skipped."""
    nodes = dict(list({"I1": 13.5, "I2": 11.7, "I3": None, "I4": 12.4}.items())[::order])
    assert table.qcrit(nodes) == (11.7, "I2")
    assert table.qcrit({"A": None}) == (None, None)
    # the fixture lists hrld_x1's nodes I2, I4, QI with I4 the smallest, in the middle
    data = table.dnu_data(FIXTURE)
    e = data["cells"]["hrld_x1"]["typ"]
    e["nodes"] = dict(list(e["nodes"].items())[::order])
    f = table.dnu_figures(data, "hrld_x1", "typ")
    assert (f["qcrit_fc"], f["qcrit_node"]) == (12.107, "I4")


def _garble(tmp_path, change):
    data = json.loads(FIXTURE.read_text())
    change(data)
    p = tmp_path / "ceil.json"
    p.write_text(json.dumps(data))
    return p


def test_missing_or_garbled_table_is_one_line_error(tmp_path, capsys):
    """No figures from a file that is not there or not a ceiling table: `keddun table` stops with
    one line naming it, before any bench runs and writing nothing."""
    out = tmp_path / "compare.md"
    cases = [(tmp_path / "none.json", "missing"),
             (tmp_path / "text.json", "not a ceiling table"),
             (_garble(tmp_path, lambda d: d.__setitem__("cells", [1, 2])), "not a ceiling table")]
    cases[1][0].write_text("not json {")
    for path, words in cases:
        rc = main(["table", "--cells", "rfc_x1", "--corners", "typ", "--table", str(path), "--out", str(out),
                   "--build", str(tmp_path / "b")])
        err = capsys.readouterr().err.strip().splitlines()
        assert rc == 2 and len(err) == 1 and words in err[0] and str(path) in err[0], err
        assert not out.exists() and not (tmp_path / "b" / "spice").exists()
    # a garbled figure names the cell, corner and key
    for key, val, words in (("ceiling_fc", "21.6", "ceiling_fc = '21.6' is not a number"),
                            ("pair", ["I2"], "pair = ['I2'] is not a pair"),
                            ("qcrit_fc", 30.0, "not the smallest node flip charge"),
                            ("nodes", [1], "nodes is not node -> figures"),
                            ("q_wrong", [{"pair": ["I2", "I6"], "wrong_ns": "long"}], "q_wrong[0].wrong_ns"),
                            ("failing_at", {"10": "I2+I6"}, "failing_at is not charge -> pairs")):
        p = _garble(tmp_path, lambda d: d["cells"]["hrld_x1"]["typ"].__setitem__(key, val))
        with pytest.raises(KeddunError, match=re.escape(words)) as ex:
            table.dnu_figures(table.dnu_data(p), "hrld_x1", "typ")
        assert "hrld_x1 typ" in str(ex.value) and "\n" not in str(ex.value)
    # a flip-flop's phase without its ceiling
    p = _garble(tmp_path, lambda d: d["cells"]["dffr_x1"]["typ"]["phases"]["clk0"].pop("fc"))
    with pytest.raises(KeddunError, match=re.escape("dffr_x1 typ: phases.clk0.fc = None is not a number")):
        table.dnu_data(p)


def _row(cell, corner="typ", kind="latch", **figures):
    """A table row as table.rows makes it, every figure missing unless given."""
    r = {"cell": cell, "kind": kind, "ref": REF if kind == "latch" else KIT_FF, "corner": corner,
         "netlist": "extracted", "area_um2": None, "delay_ps": None, "power_uw": None, "dapp": None,
         "dnu": {"why": "not measured"}, "logic": {}, "kit_lib_delay_ps": None}
    return {**r, **figures}


def _dnu(ceiling, window=10.0):
    return {"why": None, "ceiling_fc": ceiling, "window_ns": window}


def _ranked_rows():
    """Unequal latches: each pick below is wrong under one swap (largest for smallest, typ alone
    for typ and slow, the typ delay for the slower corner's)."""
    cells = {  # name: (area, delay typ, delay slow, ceiling typ, ceiling slow)
        "a_x1": (100.0, 300.0, 500.0, 25.0, 21.0),
        "b_x1": (50.0, 200.0, 350.0, 40.0, 15.0),      # qualifies at typ only above 15 fC
        "c_x1": (200.0, 250.0, 450.0, 35.0, 31.0),
        "e_x1": (150.0, 100.0, 600.0, 64.0, 64.0),     # fastest at typ, slowest at slow
        "f_x1": (400.0, 800.0, 950.0, 30.0, 29.99),    # just under 30 fC at slow
        "g_x1": (300.0, 700.0, 900.0, 30.0, 30.0),     # exactly 30 fC at both
    }
    rs = []
    for c, (area, dt, ds, ct, cs) in cells.items():
        rs += [_row(c, "typ", area_um2=area, delay_ps=dt, dnu=_dnu(ct)),
               _row(c, "slow", area_um2=area, delay_ps=ds, dnu=_dnu(cs))]
    # the smallest and fastest of all, without a measured ceiling at slow; one stated for
    # another window: neither can qualify
    rs += [_row("d_x1", "typ", area_um2=10.0, delay_ps=50.0, dnu=_dnu(64.0)),
           _row("d_x1", "slow", area_um2=10.0, delay_ps=60.0),
           _row("h_x1", "typ", area_um2=11.0, delay_ps=50.0, dnu=_dnu(64.0, 5.0)),
           _row("h_x1", "slow", area_um2=11.0, delay_ps=60.0, dnu=_dnu(64.0, 5.0)),
           _row("ff_x1", "typ", kind="ff", area_um2=5.0, delay_ps=10.0),
           _row("ff_x1", "slow", kind="ff", area_um2=5.0, delay_ps=10.0)]
    return rs


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_picks_the_smallest_and_fastest_that_recover_at_typ_and_slow(order):
    rk = table.ranking(_ranked_rows()[::order])
    got = {g["charge_fc"]: g for g in rk["latch"]["charges"]}
    assert list(got) == [10, 20, 30]
    assert got[10]["qualify"] == ["a_x1", "b_x1", "c_x1", "e_x1", "f_x1", "g_x1"]
    assert (got[10]["smallest"], got[10]["fastest"]) == ("b_x1", "b_x1")
    # b_x1 recovers at typ only: never picked at 20 fC though it is the smallest and fastest
    assert got[20]["qualify"] == ["a_x1", "c_x1", "e_x1", "f_x1", "g_x1"]
    assert (got[20]["smallest"], got[20]["fastest"]) == ("a_x1", "c_x1")
    # the limit: a ceiling equal to the charge qualifies (g), 0.01 fC under at one corner not (f);
    # e is faster at typ but slower at slow than c: the slower corner decides
    assert got[30]["qualify"] == ["c_x1", "e_x1", "g_x1"]
    assert (got[30]["smallest"], got[30]["fastest"]) == ("e_x1", "c_x1")
    # no ceiling at slow, or one for another window: cannot qualify, with the reason
    assert rk["latch"]["missing"] == {"d_x1": ["slow not measured"], "h_x1": [
        "typ stated for a 5 ns window", "slow stated for a 5 ns window"]}
    # the flip-flops: none measured, so none qualifies at any charge
    assert [(g["qualify"], g["smallest"], g["fastest"]) for g in rk["ff"]["charges"]] == [([], None, None)] * 3
    assert rk["ff"]["missing"] == {"ff_x1": ["typ not measured", "slow not measured"]}
    md = "\n".join(table.ranking_markdown(_ranked_rows()[::order], ["typ", "slow"]))
    assert "| 20 | a_x1, c_x1, e_x1, f_x1, g_x1 | a_x1 | 100.00 | c_x1 | 250.0 / 450.0 |" in md, md
    assert "| 30 | none | none |  | none |  |" in md and "ff_x1 (typ not measured, slow not measured)" in md, md


def test_ranking_needs_typ_and_slow():
    md = "\n".join(table.ranking_markdown([r for r in _ranked_rows() if r["corner"] == "typ"], ["typ"]))
    assert "Not ranked" in md and "| 10 |" not in md


def test_markdown_from_the_fixture(tmp_path):
    """The report's rows carry the stated figures beside the bench's, each latch beside dlhq_1
    and each flip-flop beside dfrbp_1, n/a with its reason where not measured, and the ranked
    answer against the HRLD paper's."""
    data = table.dnu_data(FIXTURE)
    bench = {"hrld_x1": (217.73, 332.6, 545.9), "rfc_x1": (118.54, 234.0, 380.0),
             REF: (30.84, 161.4, 254.0), "dffr_x1": (300.0, 337.0, 560.0), KIT_FF: (52.6, 184.0, 290.0)}
    rs = []
    for c, (area, dt, ds) in bench.items():
        kind = "ff" if c in ("dffr_x1", KIT_FF) else "latch"
        for k, d in (("typ", dt), ("slow", ds)):
            rs.append(_row(c, k, kind, area_um2=area, delay_ps=d, power_uw=2.0, dapp=d * area * 2.0,
                           dnu=table.dnu_figures(data, c, k)))
    md = table.markdown(rs, ["typ", "slow"])
    lines = md.splitlines()
    row = lambda c, k: next(ln for ln in lines[lines.index(f"## {k}"):] if ln.startswith(f"| {c} |"))  # noqa: E731
    assert row("hrld_x1", "typ").split(" | ")[3] == f"{332.6 / 161.4:.2f}"            # beside dlhq_1
    assert row("dffr_x1", "typ").split(" | ")[3] == f"{337.0 / 184.0:.2f}"            # beside dfrbp_1
    assert "| 12.11 (I4) | 21.61 | I2+I6 (hold/1) | 3.38 | 26.61 | 48.93 |" in row("hrld_x1", "typ")
    assert "| 8.14 (I4) | 17.64 | I2+I6 (hold/1) | 3.38 | 22.64 | 40.50 |" in row("hrld_x1", "slow")
    assert "| 11.50 (SI2) | 10.99 | MI2+MI6 (clk1/0) | n/a |" in row("dffr_x1", "typ")
    assert "| n/a | n/a | n/a | n/a | n/a | n/a |" in row("dffr_x1", "slow")
    assert f"n/a, not measured: dffr_x1, {KIT_FF} -- data/dnu_ceiling.json states no slow" in md
    # the ranking: at 10 fC hrld_x1 and rfc_x1 recover at both corners, rfc_x1 smaller and faster;
    # at 20 fC rfc_x1 fails at slow (12 fC) and hrld_x1 at slow (17.64); dlhq_1 never
    assert "| 10 | hrld_x1, rfc_x1 | rfc_x1 | 118.54 | rfc_x1 | 234.0 / 380.0 |" in md, md
    assert "| 20 | none | none |  | none |  |" in md
    assert "| 10 | hrld / hrld | hrld_x1, rfc_x1 | rfc_x1 | rfc_x1 | differs |" in md
    assert "dffr_x1 (slow not measured)" in md and f"{KIT_FF} (typ not measured, slow not measured)" in md


def test_entry_before_issue_28_prints_na_for_the_new_figures():
    """An entry with the first table's keys only: its ceiling, pair and Q-only print, Qcrit and
    the permanent-upset charge read n/a with the reason, nothing raises."""
    data = table.dnu_data(FIXTURE)
    old = {"ceiling_fc", "fail_fc", "pair", "case", "spacing_um", "q_only_fc", "q_only_pair", "q_glitch_fc",
           "q_glitch_pair", "window_ns", "tau_ps", "qmax_fc", "netlist", "runs", "seconds", "pairs"}
    e = data["cells"]["hrld_x1"]["typ"]
    data["cells"]["hrld_x1"]["typ"] = {k: v for k, v in e.items() if k in old}
    f = table.dnu_figures(data, "hrld_x1", "typ")
    assert table.dnu_cells(f) == ["n/a", "21.61", "I2+I6 (hold/1)", "3.38", "26.61", "n/a"]
    md = table.markdown([_row(REF, dnu=f)], ["typ"])
    assert f"{REF}: Qcrit and the permanent-upset charge n/a, recorded before issue 28" in md


def test_row_without_figures_prints_na_never_raises():
    """A row (ours or the kit's reference) without figures prints n/a in every figure and ratio
    column and in the paper comparison, and never raises. Kills the mutants n/a -> str(None) / a
    format of None (TypeError), the reference's own delay formatted bare beside the kit's
    Liberty delay (TypeError), and a DAPP without an area printed as 'nan'."""
    rs = [_row(REF, kit_lib_delay_ps=150.0), _row("hrld_x1", logic={"error": "no subckt"}),
          _row("rfc_x1", delay_ps=100.0, power_uw=1.0, dapp=float("nan")),     # no area: DAPP NaN
          _row("dffr_x1", kind="ff", dnu={}), _row(KIT_FF, kind="ff", dnu=None)]  # no reference figures
    md = table.markdown(rs, ["typ"])
    rows = {ln.split(" | ")[0].strip("| "): ln.split(" | ") for ln in md.splitlines()
            if ln.startswith(("| sg13g2_", "| hrld_x1 |", "| rfc_x1 |", "| dffr_x1 |"))}
    assert rows[REF][2:16] == ["n/a"] * 14 and rows["hrld_x1"][2:16] == ["n/a"] * 14, rows
    assert rows["dffr_x1"][2:16] == ["n/a"] * 14 and rows[KIT_FF][2:16] == ["n/a"] * 14, rows
    assert rows["hrld_x1"][16:] == ["err", "err |"], rows
    assert rows["rfc_x1"][2] == "100.0" and rows["rfc_x1"][4:6] == ["n/a", "n/a"], rows
    assert rows["rfc_x1"][8:10] == ["n/a", "n/a"], rows          # DAPP and its ratio
    assert "nan" not in md.lower().replace("nand", ""), md
    assert "150.0 ps against our bench's n/a ps." in md, md
    for key in ("delay_ps", "area_um2", "power_uw", "dapp"):
        assert f"| {key} | " in md and any(ln.startswith(f"| {key} | ") and ln.endswith("| n/a | |")
                                          for ln in md.splitlines()), key
    assert "Not ranked" in md


def test_gate_row_without_figures_prints_na():
    """A gate whose Liberty figures are missing (or whose cell is not in our Liberty) prints n/a
    / says so; a kit figure of 0 gives no ratio. Kills the mutants n/a -> a format of None
    (TypeError) and the ratio's zero guard dropped (ZeroDivisionError)."""
    from keddun import table
    none = {"area_um2": None, "delay_ns": None, "power_uw": None}
    md = table.gate_markdown([
        {"cell": "inv_1", "kit": "sg13g2_inv_1", "ours": none, "kit_fig": dict(none, area_um2=0.0)},
        {"cell": "inv_4", "kit": "sg13g2_inv_4", "ours": dict(none, area_um2=2.0), "kit_fig": dict(none, area_um2=0.0)},
        {"cell": "inv_2", "kit": "sg13g2_inv_2", "ours": None, "kit_fig": none}], "x.lib")
    lines = md.splitlines()
    assert lines[-3] == "| inv_1 | sg13g2_inv_1 | n/a | 0.00 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |", lines
    assert lines[-2] == "| inv_4 | sg13g2_inv_4 | 2.00 | 0.00 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |", lines
    assert lines[-1] == "| inv_2 | sg13g2_inv_2 | not in our Liberty | | | | | | | | |", lines
