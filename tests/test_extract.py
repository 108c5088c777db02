"""keddun.extract: kpex netlist rewrite and its check; end to end on the kit's sg13g2_dlhq_1.

The end-to-end tests need .venv-kpex (scripts/setup_kpex.sh, which `make` runs first); without
it they fail.
"""
import re
from pathlib import Path

import pytest

from keddun import KeddunError
from keddun.extract import (kpex_exe, check_extracted, cdl_to_ngspice, dq_delay, extract,
                            kit_lvs, lvs_verdict, net_map, rewrite, schematic_net_names)
from keddun.kit import kit_dir

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dlhq_1"


def strip_pre_layout(text, n=1):
    """Damage: drop pre_layout=0 from the first n device lines."""
    lines = text.splitlines()
    dev = [i for i, l in enumerate(lines) if l.startswith("XM")][:n]
    for i in dev:
        lines[i] = lines[i].replace(" pre_layout=0", "")
    return "\n".join(lines) + "\n"


def strip_coupling(text, supplies=("VDD", "VSS")):
    """Damage: keep only caps to a supply (what a 'grounded C' extraction would give)."""
    keep = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "cC" and not ({t.split("__")[0] for t in tok[1:3]} & set(supplies)):
            continue
        keep.append(line)
    return "\n".join(keep) + "\n"


# ---------------------------------------------------------------- rewrite, no kpex needed

def test_rewrite_small_case():
    text = rewrite((CASES / "kpex_inv_cc.spice").read_text(), {"$3": "mid"}, ports=("A", "Y", "VDD", "VSS"))
    assert ".subckt inv2 A Y VDD VSS" in text
    dev = [l for l in text.splitlines() if l.startswith("XM")]
    assert len(dev) == 4
    assert all(" pre_layout=0" in l and " ng=1 m=1 " in l for l in dev)
    assert dev[3].startswith("XM4 mid A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07")   # sorted
    assert "$" not in text.split("\n", 2)[2]          # no escaped layout names left
    caps = {tuple(l.split()[1:3]): float(l.split()[3]) for l in text.splitlines() if l[0] == "C"}
    assert caps[("VSS", "mid")] == pytest.approx(0.3e-15)   # parallel VSS+VSUBS caps summed
    assert ("Y", "mid") in caps                              # coupling kept
    assert check_extracted(text) == []


def test_rewrite_unmapped_net_gets_legal_name():
    text = rewrite((CASES / "kpex_inv_cc.spice").read_text(), {})
    assert "XM2 Y n3 VSS VSS" in text


def test_rewrite_is_the_same_whatever_order_kpex_lists_things_in():
    """kpex listed one hrld_x1 GDS's devices in three orders and its ports in two over three
    runs; the netlist the benches read must not follow it (element order moves ngspice's last
    digits, and the Liberty manifest fingerprints the netlist)."""
    lines = (CASES / "kpex_inv_cc.spice").read_text().splitlines()
    base = rewrite("\n".join(lines), {"$3": "mid"}, ports=("A", "Y", "VDD", "VSS"))
    head = next(i for i, l in enumerate(lines) if l.startswith(".SUBCKT"))
    body = "\n".join(lines[head + 1:-1])
    devs = body.split("\nCext_1")[0].replace("\n+", " +").split("\n")
    caps = ["Cext_1" + body.split("\nCext_1")[1]]
    shuffled = "\n".join([*lines[:head], ".SUBCKT inv2 VSS Y A VDD", *reversed(devs),
                          *reversed(caps[0].split("\n")), ".ENDS inv2"]).replace(" +", "\n+")
    assert rewrite(shuffled, {"$3": "mid"}, ports=("A", "Y", "VDD", "VSS")) == base
    # without the schematic's order the ports are sorted, the same for either kpex order
    assert rewrite(shuffled, {"$3": "mid"}) == rewrite("\n".join(lines), {"$3": "mid"})
    assert ".subckt inv2 A VDD VSS Y" in rewrite(shuffled, {"$3": "mid"})


def test_check_catches_damage_small_case():
    good = rewrite((CASES / "kpex_inv_cc.spice").read_text(), {"$3": "mid"})
    assert any("pre_layout" in p for p in check_extracted(strip_pre_layout(good)))
    assert any("coupling" in p for p in check_extracted(strip_coupling(good)))


def test_rewrite_rejects_unknown_device():
    bad = (CASES / "kpex_inv_cc.spice").read_text().replace("sg13_lv_pmos", "sg13_hv_pmos", 1)
    with pytest.raises(KeddunError):
        rewrite(bad, {})


# ---------------------------------------------------------------- end to end on the kit cell



def _ref():
    lib = kit_dir() / "libs.ref" / "sg13g2_stdcell"
    return lib / "gds" / "sg13g2_stdcell.gds", lib / "cdl" / "sg13g2_stdcell.cdl"


@pytest.fixture(scope="module")
def dlhq(tmp_path_factory):
    gds, cdl = _ref()
    out = tmp_path_factory.mktemp("dlhq")
    return extract(gds, CELL, out, "CC", cdl), out


def test_dlhq_extracted_netlist(dlhq):
    path, out = dlhq
    text = path.read_text()
    assert check_extracted(text) == []
    dev = [l for l in text.splitlines() if l.startswith("XM")]
    assert len(dev) == 18
    assert all(l.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and "pre_layout=0" in l for l in dev)
    # schematic names came back, case as in the CDL
    nets = {t for l in dev for t in l.split()[1:5]}
    assert {"qint", "qint_b", "GATE_B", "GATE_BB", "Db", "Q", "D", "GATE"} <= nets
    assert not any(n.startswith("n") and n[1:].isdigit() for n in nets)
    # the same check catches damaged copies of the real output
    assert check_extracted(strip_pre_layout(text))
    assert check_extracted(strip_coupling(text))


def test_dlhq_net_map(dlhq):
    _, out = dlhq
    _, cdl = _ref()
    lvsdb = next(out.glob(f"kpex/*/{CELL}.lvsdb.gz"))
    m = net_map(lvsdb, CELL, schematic_net_names(cdl, CELL))
    assert m["Q"] == "Q" and sorted(m.values()) == sorted(
        ["D", "GATE", "Q", "VDD", "VSS", "Db", "GATE_B", "GATE_BB", "net4", "net7", "net8",
         "net9", "qint", "qint_b"])


def test_dlhq_delay_plausible(dlhq, tmp_path):
    path, _ = dlhq
    d = dq_delay(path.read_text(), CELL, tmp_path / "b")
    assert 100e-12 < d["tr"] < 250e-12 and 100e-12 < d["tf"] < 250e-12


def test_kit_lvs_verdict_catches_mismatch(tmp_path):
    """The kit LVS verdict as read from the lvsdb: clean on the kit cell, not on a rewired schematic."""
    gds, cdl = _ref()
    sub = re.search(rf"^\.SUBCKT {CELL}\b.*?^\.ENDS", cdl.read_text(), re.M | re.S).group(0)
    good = tmp_path / "good.cdl"
    good.write_text(sub + "\n")
    assert lvs_verdict(kit_lvs(gds, CELL, good, tmp_path / "g")) == []
    bad = tmp_path / "bad.cdl"      # output stage gate moved from qint_b to qint
    bad.write_text(sub.replace("MN8 Q qint_b VSS", "MN8 Q qint VSS") + "\n")
    assert lvs_verdict(kit_lvs(gds, CELL, bad, tmp_path / "b"))


def test_cdl_to_ngspice_form():
    _, cdl = _ref()
    text = cdl_to_ngspice(cdl, CELL)
    assert "XMN8 Q qint_b VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 ng=1 m=1" in text
