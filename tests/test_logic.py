"""keddun logic: switch-level SNU/DNU enumeration. Every verdict has a damaged netlist it must catch."""
import json
import re
import time
from pathlib import Path

import pytest

from keddun import KeddunError
from keddun.cli import main
from keddun.logic import X, Network, analyse, failing
from keddun.netlist import parse_file, parse_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
REAL = ("hrld", "rfc", "dice", "tmr", "hrldf")


def run_cli(capsys, *argv):
    rc = main(["logic", *argv])
    out, err = capsys.readouterr()
    return rc, out, err


def lib(name):
    return parse_file(CASES / name)


# ---------------------------------------------------------------- switch model

def _net(body, ports="D GATE Q VDD VSS"):
    return Network(parse_text(f".subckt t {ports}\n{body}\n.ends\n", "t.sp").flatten("t"), "t.sp")


def _dc(net, d, gate=0):
    st, ok = net.settle(net.initial(d, gate))
    assert ok
    return st[net.q]


def test_ratio_fight_stronger_side_wins_or_x():
    # NMOS (gate D) against an always-on PMOS (gate VSS). K_N/K_P = 2: equal W -> ratio 2 -> 0
    fight = "Mp Q VSS VDD VDD sg13_lv_pmos w={wp} l=0.13u\nMn Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u"
    assert _dc(_net(fight.format(wp="0.5u")), 1) == 0
    assert _dc(_net(fight.format(wp="0.5u")), 0) == 1
    assert _dc(_net(fight.format(wp="1u")), 1) == X          # 1:1 fight: unknown
    assert _dc(_net(fight.format(wp="3u")), 1) == 1          # PMOS 3:1 wins


def test_series_stack_is_weaker():
    # two NMOS in series (each 1:1 with the PMOS alone would be 2:1) -> 1:1 -> X
    body = ("Mp Q VSS VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
            "Mn1 Q D m VSS sg13_lv_nmos w=1u l=0.13u\nMn2 m D VSS VSS sg13_lv_nmos w=1u l=0.13u")
    assert _dc(_net(body), 1) == X
    single = "Mp Q VSS VDD VDD sg13_lv_pmos w=1u l=0.13u\nMn1 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u"
    assert _dc(_net(single), 1) == 0


def test_in_band_fight_keeps_clean_value_or_goes_x():
    # Q held at 1 by a PMOS; an NMOS of equal conductance turns on: inside the 2x band
    body = "Mp Q GATE VDD VDD sg13_lv_pmos w=1u l=0.13u\nMn Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u"
    for fight, want in (("hold", 1), ("x", X)):
        net = Network(parse_text(f".subckt t D GATE Q VDD VSS\n{body}\n.ends\n", "t.sp").flatten("t"),
                      "t.sp", fight)
        st, _ = net.settle(net.initial(0, 0))
        assert st[net.q] == 1
        st[net.d] = 1
        st, _ = net.settle(st)
        assert st[net.q] == want, fight


def test_undriven_node_keeps_charge():
    # Q only through an NMOS pass switch from D, gated by GATE
    net = _net("Mn D GATE Q VSS sg13_lv_nmos w=0.5u l=0.13u\nMc VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u")
    st, _ = net.settle(net.initial(1, 1))
    assert st[net.q] == 1
    st[net.gate], st[net.d] = 0, 0
    st, _ = net.settle(st)
    assert st[net.q] == 1


# ---------------------------------------------------------------- test latches (tests/cases)

def test_hrld_case_is_fully_dnu_recoverable():
    r = analyse(lib("logic_hrld.sp"), "logic_hrld")
    assert r["storage"] == ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "Q"]
    assert len(r["dnu"]) == 2 * 28 and len(r["snu"]) == 2 * 8
    assert all(r["summary"].values()), r["summary"]


def test_hrld_cut_ce2_input_is_caught():
    r = analyse(lib("logic_hrld_cut.sp"), "logic_hrld")
    assert not r["summary"]["DNU recoverable"]
    bad = failing(r, "dnu", "recovered")
    assert "<I1,I3>@0" in bad


def test_hrld_cut_check_mode_exits_nonzero_and_names_pairs(capsys):
    rc, out, _ = run_cli(capsys, "--netlist", str(CASES / "logic_hrld_cut.sp"), "--cell", "logic_hrld",
                         "--expect", "yes,yes,yes,yes")
    assert rc == 1
    assert "MISMATCH" in out and re.search(r"DNU not recovered \(\d+\): <I1,I3>@0", out)
    rc, out, _ = run_cli(capsys, "--netlist", str(CASES / "logic_hrld.sp"), "--cell", "logic_hrld",
                         "--expect", "yes,yes,yes,yes")
    assert rc == 0 and "MATCH" in out


def test_hrld_unbalanced_sizing_is_caught():
    # NMOS 2x stronger everywhere: the stored-0 fights go the wrong way
    r = analyse(lib("logic_hrld_nstrong.sp"), "logic_hrld")
    assert r["summary"]["SNU recoverable"] and not r["summary"]["DNU recoverable"]
    assert all(c.endswith("@0") for c in failing(r, "dnu", "recovered"))


def test_unwritable_latch_is_an_error():
    # every input TG stuck off: nothing can write the cell
    text = (CASES / "logic_hrld.sp").read_text()
    text = re.sub(r"^(Mt\dn D) GATE", r"\1 VSS", text, flags=re.M)
    text = re.sub(r"^(Mt\dp D) nck", r"\1 VDD", text, flags=re.M)
    with pytest.raises(KeddunError, match="cannot be written|holds no value"):
        analyse(parse_text(text, "stuck.sp"), "logic_hrld")


def test_dice_snu_only():
    s = analyse(lib("logic_dice.sp"), "logic_dice")["summary"]
    assert (s["SNU tolerant"], s["SNU recoverable"], s["DNU tolerant"], s["DNU recoverable"]) == \
        (True, True, False, False)


def test_tmr_and_tied_voter_input():
    r = analyse(lib("logic_tmr.sp"), "logic_tmr")
    assert r["summary"]["SNU tolerant"] and not r["summary"]["SNU recoverable"]
    assert not any("nck" in n for n in r["storage"])        # clock nets are not storage
    d = analyse(lib("logic_tmr_vdd.sp"), "logic_tmr")
    assert not d["summary"]["SNU tolerant"]


def test_storage_nodes_given_and_unknown(capsys):
    rc, out, _ = run_cli(capsys, "--netlist", str(CASES / "logic_dice.sp"), "--cell", "logic_dice",
                         "--storage-nodes", "n0,n2")
    assert rc == 0 and "storage nodes: n0 n2" in out
    rc, _, err = run_cli(capsys, "--netlist", str(CASES / "logic_dice.sp"), "--cell", "logic_dice",
                         "--storage-nodes", "n0,nope")
    assert rc == 2 and "nope" in err


def test_json_for_one_netlist(tmp_path, capsys):
    js = tmp_path / "sub" / "o.json"
    rc, _, _ = run_cli(capsys, "--netlist", str(CASES / "logic_dice.sp"), "--cell", "logic_dice",
                       "--json", str(js), "--strike-steps", "-1", "--fight", "x")
    assert rc == 0
    data = json.loads(js.read_text())
    r = data["results"][0]
    assert r["storage"] == ["n0", "n1", "n2", "n3"] and len(r["dnu"]) == 12
    assert data["model"]["fight"] == "x" and data["model"]["strike_steps"] is None


def test_long_strike_is_reported():
    r = analyse(lib("logic_hrld.sp"), "logic_hrld")
    assert "long_strike" in r
    held = analyse(lib("logic_hrld.sp"), "logic_hrld", hold_steps=None)
    assert held["summary"] == r["long_strike"]["summary"]


@pytest.mark.parametrize("case,msg", [
    ("logic_bad_device.sp", r"logic_bad_device\.sp:4: unknown device 'R1'"),
    ("logic_bad_ends.sp", r"logic_bad_ends\.sp:2: .*no \.ends"),
    ("logic_bad_subckt.sp", r"logic_bad_subckt\.sp:3: unknown subckt"),
    ("logic_bad_pin.sp", r"logic_bad_pin\.sp:2: .*no GATE pin"),
])
def test_bad_input_one_line_exit_2(capsys, case, msg):
    rc, _, err = run_cli(capsys, "--netlist", str(CASES / case), "--cell", "logic_bad")
    assert rc == 2
    assert len(err.strip().splitlines()) == 1 and re.search(msg, err), err


def _fake_cells(tmp_path, hrld_case="logic_hrld.sp"):
    """A cells dir holding our test latches under the real names (hrld_x1, dice_x1, tmr_x1)."""
    d = tmp_path / "cells"
    d.mkdir()
    for name, case, sub in (("hrld", hrld_case, "logic_hrld"), ("dice", "logic_dice.sp", "logic_dice"),
                            ("tmr", "logic_tmr.sp", "logic_tmr")):
        text = (CASES / case).read_text()
        (d / f"{name}.sp").write_text(re.sub(rf"\b{sub}\b", f"{name}_x1", text))
    return d


def test_all_on_test_latches(tmp_path, capsys):
    cells = _fake_cells(tmp_path)
    js, md = tmp_path / "o.json", tmp_path / "r.md"
    rc, out, _ = run_cli(capsys, "--all", "--cells-dir", str(cells), "--json", str(js), "--report", str(md))
    assert rc == 1                                    # rfc and hrldf missing
    assert "MISSING rfc" in out and "MISSING hrldf" in out
    assert re.search(r"\| hrld_x1 \|.*paper Table 1 \| MATCH \|", out)
    assert re.search(r"\| dice_x1 \|.*\| MATCH \|", out)
    assert re.search(r"\| tmr_x1 \|.*\| MATCH \|", out)
    assert len(re.findall(r"^\| <I\d|^\| <Q", out, re.M)) + out.count("| <I") >= 28
    data = json.loads(js.read_text())
    assert {v["cell"] for v in data["verdicts"]} == {"hrld_x1", "dice_x1", "tmr_x1"}
    text = md.read_text()
    assert "## hrld_x1" in text
    # the report is a committed view: the command that wrote it, and no run time (stdout has it)
    assert f"Generated by `python -m keddun logic --all --cells-dir {cells} --json {js} --report {md}`" in text
    assert "Run time" not in text and not re.search(r"\d s\b", text), text[-300:]


def test_all_catches_damaged_hrld(tmp_path, capsys):
    cells = _fake_cells(tmp_path, "logic_hrld_cut.sp")
    rc, out, _ = run_cli(capsys, "--all", "--cells-dir", str(cells))
    assert rc == 1 and re.search(r"\| hrld_x1 \|.*\| MISMATCH \|", out)


# ---------------------------------------------------------------- the real cells (cells/*.sp)

def _real(name):
    p = CELLS / f"{name}.sp"
    return p


def _latch_name(path, stem):
    names = list(parse_file(path).subckts)
    pick = [n for n in names if n == f"{stem}_x1"] or [n for n in names if n.startswith(stem)]
    assert pick, f"{path}: no {stem}* subckt in {names}"
    return pick[0]


def test_real_all_matches_table_and_is_fast(tmp_path, capsys, monkeypatch):
    for n in REAL:
        _real(n)
    monkeypatch.chdir(ROOT)
    # fast in this process's own CPU seconds (about 1 measured), never in wall time: a loaded
    # machine must not decide the verdict
    t0 = time.process_time()
    rc, out, _ = run_cli(capsys, "--all", "--json", str(tmp_path / "o.json"))
    assert time.process_time() - t0 < 10
    assert rc == 0, out
    assert "MISMATCH" not in out and "MISSING" not in out


def test_real_strike_length_matters_for_rfc():
    # a strike that its own CE undoes within one delay never reaches the inverters:
    # RFC then looks DNU-recoverable. The default (1 delay) must not.
    p = _real("rfc")
    assert analyse(parse_file(p), "rfc_x1", hold_steps=0)["summary"]["DNU recoverable"]
    assert not analyse(parse_file(p), "rfc_x1")["summary"]["DNU recoverable"]


def test_real_hrld_pairs_all_recover():
    p = _real("hrld")
    r = analyse(parse_file(p), "hrld_x1")
    assert r["storage"] == ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "QI"]  # QI: the paper's Q (pin Q is the output stage)
    assert len(r["dnu"]) == 56 and not failing(r, "dnu", "recovered")


def test_real_hrld_damage(capsys):
    _real("hrld")
    p = CASES / "hrld_cut_i1_ce2.sp"
    rc, out, _ = run_cli(capsys, "--netlist", str(p), "--cell", _latch_name(p, "hrld"),
                         "--expect", "yes,yes,yes,yes")
    assert rc == 1 and "DNU recoverable: No" in out and "DNU not recovered" in out


def test_real_tmr_damage(capsys):
    _real("tmr")
    p = CASES / "tmr_maj3_vdd.sp"
    rc, out, _ = run_cli(capsys, "--netlist", str(p), "--cell", _latch_name(p, "tmr"))
    assert rc == 0 and "SNU tolerant: No" in out


def test_all_reports_unwritable_cell_and_goes_on(tmp_path, capsys):
    cells = _fake_cells(tmp_path)
    text = (CASES / "logic_hrld.sp").read_text()
    text = re.sub(r"^(Mt\dn D) GATE", r"\1 VSS", text, flags=re.M)
    text = re.sub(r"^(Mt\dp D) nck", r"\1 VDD", text, flags=re.M)
    (cells / "hrldf.sp").write_text(re.sub(r"\blogic_hrld\b", "hrldf_x1", text))
    rc, out, _ = run_cli(capsys, "--all", "--cells-dir", str(cells))
    assert rc == 1 and "ERROR hrldf_x1" in out and re.search(r"\| hrldf_x1 \|.*\| ERROR \|", out)
    assert re.search(r"\| hrld_x1 \|.*\| MATCH \|", out)
