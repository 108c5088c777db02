"""keddun table: the bench agrees with the kit's Liberty on the kit's own latch; bad input is clean."""
from pathlib import Path

from keddun.cli import main
from keddun.kit import kit_path
from keddun.table import KIT_CDL, REF, _bench, kit_cell, kit_lib_delay


def within(a, b, tol):
    return abs(a - b) <= tol * b


def test_bench_matches_kit_liberty_on_dlhq_1(tmp_path):
    lib = kit_cell(kit_path(KIT_CDL), REF)
    r = _bench((REF, lib.text, lib.get(REF).ports, "typ", str(tmp_path)))
    ref = kit_lib_delay("typ")
    assert 100 < ref < 300
    # schematic netlist (no wiring parasitics) against the kit's characterised layout:
    # within 25 %; a halved Liberty value must fall outside
    assert within(r["delay_ps"], ref, 0.25), (r, ref)
    assert not within(r["delay_ps"], ref / 2, 0.25)
    assert 0.1 < r["power_uw"] < 50


def test_unknown_cell_is_one_line_error(capsys):
    assert main(["table", "--cells", "nosuch_x1", "--corners", "typ"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nosuch_x1" in err[0]


def test_unknown_corner(capsys):
    assert main(["table", "--corners", "hot"]) == 2
    assert "hot" in capsys.readouterr().err


def test_dnu_ceiling_comes_from_committed_data_only(tmp_path, monkeypatch):
    """report/compare.md is a view `make` writes in any clone: its DNU column is what
    data/dnu_ceiling.json states, never a study's build/cells/NAME/inject_*.json (a damaged copy of
    such a report, left where the old table read it, changes nothing), and no Qcrit column."""
    import json
    from keddun import inject, table
    assert table._ceiling("hrld_x1", "typ") == "21.6 @10ns" and table._ceiling("hrld_x1", "fast") == ">=50.0 @10ns"
    assert table._ceiling("rfc_x1", "typ") is None
    stated = json.loads(inject.TABLE.read_text())
    stated["cells"]["hrld_x1"]["typ"]["ceiling_fc"] = 12.0         # a damaged copy of the data
    bad = tmp_path / "dnu_ceiling.json"
    bad.write_text(json.dumps(stated))
    monkeypatch.setattr(inject, "TABLE", bad)
    assert table._ceiling("hrld_x1", "typ") == "12.0 @10ns"
    row = {"cell": REF, "corner": "typ", "netlist": "extracted", "area_um2": 30.84, "delay_ps": 161.4,
           "power_uw": 2.56, "dapp": 12734.0, "dnu_ceiling": None, "logic": {}, "kit_lib_delay_ps": None}
    md = table.markdown([row], ["typ"])
    assert "Qcrit" not in md.split("## typ")[1] and "| DNU ceiling fC |" in md


def _row(cell, **figures):
    """A latch-table row as table.rows makes it, every figure missing unless given."""
    r = {"cell": cell, "corner": "typ", "netlist": "extracted", "area_um2": None, "delay_ps": None,
         "power_uw": None, "dapp": None, "dnu_ceiling": None, "logic": {}, "kit_lib_delay_ps": None}
    return {**r, **figures}


def test_row_without_figures_prints_na_never_raises():
    """A row (ours or the kit's reference) without figures prints n/a in every figure and ratio
    column and in the paper comparison, and never raises. Kills the mutants n/a -> str(None) / a
    format of None (TypeError), the reference's own delay formatted bare beside the kit's
    Liberty delay (TypeError), and a DAPP without an area printed as 'nan'."""
    from keddun import table
    rs = [_row(REF, kit_lib_delay_ps=150.0), _row("hrld_x1", logic={"error": "no subckt"}),
          _row("rfc_x1", delay_ps=100.0, power_uw=1.0, dapp=float("nan"))]    # no area: DAPP NaN
    md = table.markdown(rs, ["typ"])
    rows = {ln.split(" | ")[0].strip("| "): ln.split(" | ") for ln in md.splitlines()
            if ln.startswith(("| sg13g2_dlhq_1 |", "| hrld_x1 |", "| rfc_x1 |"))}
    assert rows[REF][2:11] == ["n/a"] * 9 and rows["hrld_x1"][2:11] == ["n/a"] * 9, rows
    assert rows["hrld_x1"][11:] == ["err", "err |"], rows
    assert rows["rfc_x1"][2] == "100.0" and rows["rfc_x1"][4:6] == ["n/a", "n/a"], rows
    assert rows["rfc_x1"][8:10] == ["n/a", "n/a"], rows          # DAPP and its ratio
    assert "nan" not in md.lower().replace("nand", ""), md
    assert "150.0 ps against our bench's n/a ps." in md, md
    for key in ("delay_ps", "area_um2", "power_uw", "dapp"):
        assert f"| {key} | " in md and any(ln.startswith(f"| {key} | ") and ln.endswith("| n/a | |")
                                          for ln in md.splitlines()), key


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
