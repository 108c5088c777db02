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
