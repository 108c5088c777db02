"""keddun.spice: corner decks, kit MOS as subckt calls, ngspice runs in a build/ directory."""
import pytest

from keddun import KeddunError, spice


def test_corners_pick_kit_sections():
    typ, slow = spice.corner("typ"), spice.corner("slow")
    assert (typ.lib, typ.vdd, typ.temp) == ("mos_tt", 1.2, 25.0)
    assert (slow.lib, slow.vdd, slow.temp) == ("mos_ss", 1.08, 125.0)
    text = spice.model_lines(slow)
    assert "cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    fast = spice.corner("fast")
    assert (fast.lib, fast.vdd, fast.temp) == ("mos_ff", 1.32, -40.0)
    assert [c.stem for c in (typ, slow, fast)] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    with pytest.raises(KeddunError, match="unknown corner"):
        spice.corner("ff")


def test_mos_lines_become_subckt_calls():
    text = ".subckt a D Q VDD VSS\nMN1 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n  mp1 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n.end\n"
    out = spice.deck_cell_text(text)
    assert "XMN1 Q D VSS VSS sg13_lv_nmos" in out
    assert "  Xmp1 Q D VDD" in out
    assert ".ends" in out and "\n.end\n" not in out


def test_node_ref():
    assert spice.node_ref("x1", "Q", ["D", "GATE", "Q"]) == "q"
    assert spice.node_ref("x1", "I1", ["D", "GATE", "Q"]) == "x1.i1"
    assert spice.node_ref("x1", "XA/n2", ["D"]) == "x1.xa.n2"


INV = """* inverter dc
{models}
.subckt inv A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP Y A VDD VDD {pmodel} w=1u l=0.13u
.ends
Vdd vdd 0 1.2
Va a 0 0
X1 a y vdd 0 inv
.control
op
print v(y)
.endc
.end
"""


def _deck(pmodel):
    return INV.format(models=spice.model_lines(spice.corner("typ")), pmodel=pmodel)


def test_batch_run_in_build_dir(tmp_path):
    d = spice.run_dir(tmp_path, "inv")
    assert (d / ".spiceinit").is_file() and d.parent == tmp_path / "spice"
    log = spice.run_batch(spice.deck_cell_text(_deck("sg13_lv_pmos")), d)
    y = float(log.split("v(y) =")[1].split()[0])
    assert y > 1.1          # input low: output at VDD


def test_batch_run_reports_error(tmp_path):
    d = spice.run_dir(tmp_path, "bad")
    with pytest.raises(KeddunError, match="ngspice failed"):
        spice.run_batch(spice.deck_cell_text(_deck("no_such_pmos")), d)


def test_first_error():
    assert spice.first_error("ok\nstderr Error: unknown subckt xyz\n") == "Error: unknown subckt xyz"
    assert spice.first_error("all fine\n") is None


def test_clean_names_of_extracted_netlists():
    out = spice.clean_names("X$1 \\$3 A VSS VSS sg13_lv_nmos w=1u l=0.13u $ [nmos]\nC1 \\$3 Y 1f\n")
    assert out == "X_1 kdn3 A VSS VSS sg13_lv_nmos w=1u l=0.13u\nC1 kdn3 Y 1f\n"


SESSION_ERRORS = """
import sys
from pathlib import Path
from keddun import KeddunError, spice
d = spice.run_dir(Path(sys.argv[1]), "sess")
s = spice.Session(d)
for k in range(spice.LOG_KEEP + 50):     # fill the session's window of kept lines
    s.cmd(f"echo line {k}")
try:
    s.tran("1p", "1n", [])                # no circuit loaded: ngspice says so and goes on
except KeddunError as e:
    print("caught:", e)
"""


def test_session_sees_errors_after_its_window_is_full(root, tmp_path):
    # a mark taken as the window's length once it is full read no line at all: every later
    # error of a long session (a characterisation worker runs thousands of transients) was missed
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-c", SESSION_ERRORS, str(tmp_path)], cwd=root,
                       capture_output=True, text=True)
    assert "caught: ngspice transient failed" in r.stdout, r.stdout[-500:] + r.stderr[-500:]
