"""keddun.writecheck: a latch must write at its own Liberty mpw and setup when real cells drive
D and GATE. The planted damage is the old hrld_x1 (D on the write TGs, Q = storage node) with
the Liberty it was characterised with from an ideal source: from an ideal source it passes,
from an inv_1 at its max_capacitance it must fail."""
import json
from pathlib import Path

import numpy as np
import pytest

from keddun import writecheck as wc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OLD_SP = CASES / "writecheck_hrld_old.sp"
OLD_LIB = CASES / "writecheck_hrld_old_typ.lib"
NEW_LIB = CASES / "writecheck_hrld_x1_typ.lib"


def _run(tmp_path, monkeypatch, *argv):
    monkeypatch.chdir(ROOT)
    js = tmp_path / "wc.json"
    rc = wc.main([*argv, "--build", str(tmp_path / "b"), "--json", str(js), "--jobs", "2"])
    return rc, (json.loads(js.read_text()) if js.exists() else None)


# ---------------------------------------------------------------- Liberty side
def test_lookup_bilinear_and_extrapolated():
    tab = (np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[0.0, 2.0], [1.0, 5.0]]))
    assert wc.lookup(tab, 0.5, 1.0) == pytest.approx(2.0)      # (0+1)/2 rows, then mid column
    assert wc.lookup(tab, 2.0, 0.0) == pytest.approx(2.0)      # extrapolated along index_1
    assert wc.lookup((np.array([1.0, 3.0]), None, np.array([10.0, 30.0])), 0.0) == pytest.approx(0.0)


def test_figures_and_load_from_the_old_liberty():
    figs = wc.latch_figures(wc.cell_group(OLD_LIB, "hrld_x1"))
    assert wc.lookup(figs["mpw"], 0.0186) == pytest.approx(0.212)
    cap, src = wc.max_cap(wc.cell_group(OLD_LIB, "inv_1"))
    assert cap == pytest.approx(0.3) and src == "max_capacitance"
    # damaged: a Liberty cell without the min_pulse_width is refused, not guessed
    with pytest.raises(wc.KeddunError, match="no mpw"):
        wc.latch_figures(wc.cell_group(OLD_LIB, "inv_1"))


def test_kit_driver_netlist_and_load():
    text, a, y = wc.driver_text("sg13g2_inv_1", ROOT)
    assert text.split()[1] == "sg13g2_inv_1" and (a, y) == ("A", "Y")
    cap, _ = wc.max_cap(wc.cell_group(wc.kit.kit_path(wc.KIT_LIB.format(stem="typ_1p20V_25C")),
                                      "sg13g2_inv_1"))
    assert 0.05 < cap < 1.0


# ---------------------------------------------------------------- the planted damage
def test_old_hrld_passes_ideal_fails_from_inv_1(tmp_path, monkeypatch, capsys):
    rc, data = _run(tmp_path, monkeypatch, "--cells", "hrld_x1", "--netlist", str(OLD_SP),
                    "--lib", str(OLD_LIB), "--corners", "typ", "--drivers", "ideal,inv_1")
    out = capsys.readouterr().out
    assert rc == 1, out
    by = {r["driver"]: r for r in data["results"]}
    assert by["ideal"]["ok"], by["ideal"]
    assert by["ideal"]["mpw_ns"] == pytest.approx(0.221, abs=0.01)   # first index, 30 ps slew
    assert not by["inv_1"]["ok"]
    assert by["inv_1"]["load_pf"] == pytest.approx(0.3)
    # the pulse reached the pin at the Liberty width (the failure is the cell's, not the bench's)
    assert by["inv_1"]["landed"]
    assert by["inv_1"]["pin_width_ns"][0] == pytest.approx(by["inv_1"]["mpw_ns"], abs=0.003)
    assert "FAIL hrld_x1 typ inv_1 write 0->1" in out


def test_new_hrld_writes_from_both_inverters(tmp_path, monkeypatch, capsys):
    rc, data = _run(tmp_path, monkeypatch, "--cells", "hrld_x1", "--lib", str(NEW_LIB),
                    "--corners", "typ", "--drivers", "inv_1,sg13g2_inv_1")
    out = capsys.readouterr().out
    assert rc == 0, out
    assert all(r["ok"] and r["landed"] for r in data["results"])
    assert {r["driver"] for r in data["results"]} == {"inv_1", "sg13g2_inv_1"}


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("argv,msg", [
    (["--cells", "nope_x1", "--lib", str(OLD_LIB)], "nope"),
    (["--cells", "hrld_x1", "--lib-dir", "/nonexistent"], "no Liberty for corner"),
    (["--cells", "hrld_x1", "--lib", str(OLD_LIB), "--drivers", "buf_9"], "unknown driver"),
    (["--cells", "hrld_x1", "--lib", str(OLD_LIB), "--corners", "hot"], "unknown corner"),
    (["--netlist", str(OLD_SP), "--lib", str(OLD_LIB)], "--netlist needs exactly one"),
])
def test_bad_input_one_line_exit_2(tmp_path, monkeypatch, capsys, argv, msg):
    rc, _ = _run(tmp_path, monkeypatch, "--corners", "typ", *argv) if "--corners" not in argv else \
        _run(tmp_path, monkeypatch, *argv)
    err = capsys.readouterr().err
    assert rc == 2 and len(err.strip().splitlines()) == 1 and msg in err, err
