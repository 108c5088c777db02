"""keddun.writecheck: a latch must write at its own Liberty mpw and setup when real cells drive
D and GATE. The planted damage is the old hrld_x1 (D on the write TGs, Q = storage node) with
the Liberty it was characterised with from an ideal source: from an ideal source it passes,
from an inv_1 at its max_capacitance it must fail. --tight (issue 21): on hrld_x1's own Liberty
a 0.9x copy must fail, and on a copy of it with the setup and mpw margins doubled every 0.9x copy
writes, so the check must call the cell vacuous and fail."""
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
WIDE_LIB = CASES / "writecheck_hrld_x1_typ_2x.lib"    # NEW_LIB, setup and mpw margins x2


def _run(tmp_path, monkeypatch, *argv):
    monkeypatch.chdir(ROOT)
    js = tmp_path / "wc.json"
    rc = wc.main([*argv, "--build", str(tmp_path / "b"), "--json", str(js), "--jobs", "2"])
    # a run that ended (pass or fail, not an error) leaves no deck folder behind
    left = list((tmp_path / "b/spice").glob("*")) if rc in (0, 1) else []
    assert not left, f"writecheck left scratch: {left}"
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


# ---------------------------------------------------------------- the pass band (no simulation)
NODES = ["q", "x1.n1"]       # q written high, the storage node n1 written low


@pytest.mark.parametrize("vdd", [1.2, 1.08, 1.32])      # typ, slow, fast
def test_pass_band_each_side_of_a_tenth_of_vdd(vdd):
    """A node 0.1 VDD or more off its written value fails, just inside passes, for the node meant
    high and the one meant low alike. Kills the mutants 0.1 -> 0.2 VDD band (0.15 and 0.1001 VDD
    off would pass), 0.1 -> 0.05 VDD band (0.0999 VDD off would fail), >= -> > (a low node exactly
    0.1 VDD up would pass) and a band checked on one node or one side only."""
    want = [vdd, 0.0]
    assert wc.off_band(NODES, want, [vdd - 0.0999 * vdd, 0.0999 * vdd], vdd) == []
    assert wc.off_band(NODES, want, [vdd, 0.0], vdd) == []
    for off in (0.1001, 0.15, 0.19):
        # the node meant high sags, the node meant low does not move; and the other way round
        assert [m.split("=")[0] for m in wc.off_band(NODES, want, [vdd - off * vdd, 0.0], vdd)] == ["q"], off
        assert [m.split("=")[0] for m in wc.off_band(NODES, want, [vdd, off * vdd], vdd)] == ["x1.n1"], off
        # overshoot past the written value counts the same
        assert len(wc.off_band(NODES, want, [vdd + off * vdd, -off * vdd], vdd)) == 2, off
    # exactly 0.1 VDD off (the low node: the difference is exactly 0.1 x VDD in floating point)
    assert wc.off_band(NODES, want, [vdd, 0.1 * vdd], vdd) == [f"x1.n1={0.1 * vdd:.2f}V(want 0.00)"]


def test_pass_band_unmeasured_node_fails():
    """A node ngspice did not measure, on either side, is never a pass."""
    assert wc.off_band(NODES, [1.2, 0.0], [None, 0.0], 1.2) == ["q=?V(want 1.20)"]
    assert wc.off_band(NODES, [1.2, None], [1.2, 0.0], 1.2) == ["x1.n1=0.00V(want ?)"]
    with pytest.raises(ValueError):       # a probe without its reference is a bench fault, not a pass
        wc.off_band(NODES, [1.2], [1.2, 0.0], 1.2)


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


# ---------------------------------------------------------------- --tight (issue 21)
def test_tighten_cuts_the_margin_of_either_sign():
    assert wc.tighten(0.5, 0.9) == pytest.approx(0.45)
    # a negative setup (D may come after the close) gets more negative: less time for D, not more
    assert wc.tighten(-0.1, 0.9) == pytest.approx(-0.11)
    assert wc.tighten(-0.1, 2.0) == pytest.approx(0.0) and wc.tighten(0.3, 1.0) == 0.3


def test_tight_verdicts_count_only_landed_failures():
    w = lambda to, ok: {"to": to, "ok": ok, "wrong": []}
    cp = lambda name, landed, ok: {"copy": name, "landed": landed, "cell_failed": landed and not ok,
                                   "writes": [w(1, ok), w(0, True)]}
    base = {"cell": "x_x1", "corner": "typ"}
    # a copy that failed only because its timing never landed shows nothing: still vacuous
    v = wc.tight_verdicts([dict(base, driver="inv_1", ok=True, copies=[cp("0.9x setup", False, False),
                                                                      cp("0.9x mpw", True, True)])])
    assert v[0]["vacuous"] and v[0]["unlanded"] == ["0.9x setup typ inv_1"]
    v = wc.tight_verdicts([dict(base, driver="inv_1", ok=True, copies=[cp("0.9x mpw", True, False)])])
    assert not v[0]["vacuous"] and v[0]["failed"] == ["0.9x mpw typ inv_1 (0->1)"] and v[0]["beside_pass"] == 1
    # where the 1.0x write fails too the copy's failure is said to show nothing about tightness
    v = wc.tight_verdicts([dict(base, driver="inv_1", ok=False, copies=[cp("0.9x mpw", True, False)])])
    assert v[0]["failed"] == ["0.9x mpw typ inv_1 (0->1) [1.0x fails too]"] and v[0]["beside_pass"] == 0
    # one failing copy at any corner is enough for the cell (it "must fail somewhere")
    v = wc.tight_verdicts([dict(base, driver="inv_1", ok=True, copies=[cp("0.9x setup", True, True)]),
                           dict(base, corner="fast", driver="inv_1", ok=True,
                                copies=[cp("0.9x setup", True, False)])])
    assert len(v) == 1 and not v[0]["vacuous"] and v[0]["corner"] == "typ,fast"


def test_tight_copy_of_hrld_liberty_fails(tmp_path, monkeypatch, capsys):
    # hrld_x1's own (tight) Liberty: writes at 1.0x, and its 1->0 write fails at 0.9x setup
    rc, data = _run(tmp_path, monkeypatch, "--cells", "hrld_x1", "--lib", str(NEW_LIB),
                    "--corners", "typ", "--drivers", "inv_1", "--tight")
    out = capsys.readouterr().out
    assert rc == 0, out
    r = data["results"][0]
    assert r["ok"] and r["landed"]
    by = {c["copy"]: c for c in r["copies"]}
    # inv_1's case gets the setup copy (wc.TIGHT_COPY), asking for 0.9x of the base setup,
    # landed at the pins within 2 ps
    assert set(by) == {"0.9x setup"} and all(c["landed"] for c in by.values())
    assert by["0.9x setup"]["mpw_ns"] == pytest.approx(r["mpw_ns"])
    assert by["0.9x setup"]["setup_ns"]["fall"] == pytest.approx(0.9 * r["setup_ns"]["fall"])
    assert by["0.9x setup"]["pin_lead_ns"][1] == pytest.approx(by["0.9x setup"]["setup_ns"]["fall"], abs=0.002)
    assert by["0.9x setup"]["cell_failed"] and not by["0.9x setup"]["writes"][1]["ok"]
    assert data["tight"][0]["failed"][0] == "0.9x setup typ inv_1 (1->0)" and not data["tight"][0]["vacuous"]
    assert "tight hrld_x1 typ: fails at 0.9x setup typ inv_1 (1->0)" in out
    assert ("writecheck: 1/1 write at 1.0x; 0.9x copies fail somewhere for 1/1 cells "
            "(1 of them on a driver whose 1.0x write passes)") in out


def test_tight_flags_a_vacuous_cell(tmp_path, monkeypatch, capsys):
    # damaged: the Liberty claims twice the margin it needs, so its 0.9x copies still write
    rc, data = _run(tmp_path, monkeypatch, "--cells", "hrld_x1", "--lib", str(WIDE_LIB),
                    "--corners", "typ", "--drivers", "inv_1", "--tight")
    out = capsys.readouterr().out
    assert rc == 1, out
    r = data["results"][0]
    assert r["ok"] and all(c["ok"] and c["landed"] for c in r["copies"]) and len(r["copies"]) == 1
    assert data["tight"][0]["vacuous"]
    assert "tight hrld_x1 typ: VACUOUS: every copy writes (1)" in out
    assert out.rstrip().endswith("vacuous: hrld_x1 typ")


def test_scale_options_scale_the_lookup(tmp_path, monkeypatch):
    # planning only (no simulation): the factors reach every job, and the bench applies them
    import argparse
    ap = argparse.ArgumentParser()
    wc.add_arguments(ap)
    monkeypatch.chdir(ROOT)
    a = ap.parse_args(["--cells", "hrld_x1", "--lib", str(NEW_LIB), "--corners", "typ",
                       "--drivers", "inv_1", "--scale-setup", "0.8", "--scale-mpw", "1.5", "--tight"])
    job = wc.plan(a, ROOT)[0]
    assert job["scale"] == (0.8, 1.5) and job["tight"] == wc.TIGHT and job["d_gates_only"]
    assert wc.copies(job["scale"], job["tight"]) == [
        ("base", (0.8, 1.5)), ("0.9x setup", (0.8 * 0.9, 1.5)), ("0.9x mpw", (0.8, 1.5 * 0.9))]
    # one copy per real driver, so a cell and corner gets one of each kind
    assert [n for n, _ in wc.copies(job["scale"], job["tight"], "inv_1")] == ["base", "0.9x setup"]
    assert [n for n, _ in wc.copies(job["scale"], job["tight"], "sg13g2_inv_1")] == ["base", "0.9x mpw"]
    cal = {"slew": {"gate_sr": 1e-9, "gate_sf": 1e-9, "d_sr": 1e-9, "d_sf": 1e-9}}
    mpw, setup = wc.Bench(job).targets(cal, job["figs"], job["scale"])
    assert mpw == pytest.approx(1.5 * wc.lookup(job["figs"]["mpw"], 1.0) * 1e-9)
    raw = wc.lookup(job["figs"]["setup_f"], 1.0, 1.0) * 1e-9
    assert setup[0] == pytest.approx(wc.tighten(raw, 0.8))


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


def test_report_view_names_its_command_and_holds_no_time():
    """report/writecheck.md (sign-off stage 6 writes it through build/views): report()'s lines under
    a head naming the options that decide them (not --jobs, --build, --json, --report), a blank
    line around each table; a run with other options names them."""
    import argparse
    p = argparse.ArgumentParser()
    wc.add_arguments(p)
    a = p.parse_args(["--tight", "--jobs", "3", "--report", "x.md", "--build", "b"])
    assert wc.command(a) == "python -m keddun.writecheck --tight"
    a2 = p.parse_args(["--cells", "hrld_x1", "--corners", "typ", "--scale-mpw", "0.9"])
    assert wc.command(a2) == "python -m keddun.writecheck --cells hrld_x1 --corners typ --scale-mpw 0.9"
    md = wc.report_md(["writes at 1.0x:", "| a | b |", "|---|---|", "| 1 | 2 |", "writecheck: 1/1 write"],
                      wc.command(a))
    assert md.endswith("writes at 1.0x:\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\nwritecheck: 1/1 write\n"), md
    assert "Generated by `python -m keddun.writecheck --tight`" in md
