"""keddun table, logic-gate section: figures read from Liberty (ours and the kit's), each gate
beside the kit's cell of the same function. Every figure has a damaged Liberty it must follow."""
from __future__ import annotations

import re

import pytest

from keddun import KeddunError
from keddun.cli import main
from keddun.kit import kit_path
from keddun.table import (GATE_LOAD_FF, GATE_SLEW_NS, KIT_LIB, KIT_SAME, gate_figures, gate_markdown,
                          gate_rows, liberty_cells)

TABLE = """cell_rise (T) {
  index_1 ("0.1, 0.2");
  index_2 ("0.001, 0.021");
  values ( \\
    "1.0, 3.0", \\
    "2.0, 4.0" \\
  );
}"""


def lib_text(name="nand2_1", delay_scale=1.0, energy=0.002, area=12.096):
    """A two-arc Liberty cell; arc B is slower than arc A by 0.1 ns everywhere."""
    def arc(pin, extra):
        k = delay_scale
        vals = lambda b: f'"{b * k:g}, {(b + 0.02) * k:g}", "{(b + 0.01) * k:g}, {(b + 0.03) * k:g}"'
        return (f'timing () {{ related_pin : "{pin}"; timing_sense : negative_unate;\n'
                f'cell_rise (T) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.021"); '
                f'values ({vals(0.05 + extra)}); }}\n'
                f'cell_fall (T) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.021"); '
                f'values ({vals(0.03 + extra)}); }}\n}}\n'
                f'internal_power () {{ related_pin : "{pin}";\n'
                f'rise_power (P) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.021"); '
                f'values ("{energy:g}, {energy:g}", "{energy:g}, {energy:g}"); }}\n'
                f'fall_power (P) {{ index_1 ("0.05, 0.2"); index_2 ("0.001, 0.021"); '
                f'values ("{energy:g}, {energy:g}", "{energy:g}, {energy:g}"); }}\n}}\n')
    return (f"library (t) {{\n  cell ({name}) {{\n    area : {area};\n    cell_leakage_power : 50;\n"
            f'    pin (Y) {{\n      direction : output;\n      function : "!(A&B)";\n'
            + arc("A", 0.0) + arc("B", 0.1) + "    }\n  }\n}\n")


def test_table_interpolation_by_hand():
    from keddun.table import _table_at
    assert _table_at(TABLE, 0.1, 0.001) == pytest.approx(1.0)
    assert _table_at(TABLE, 0.2, 0.021) == pytest.approx(4.0)
    assert _table_at(TABLE, 0.15, 0.011) == pytest.approx(2.5)     # centre of the four


def test_figures_take_the_slowest_pin_and_follow_damage():
    good = gate_figures(liberty_cells(lib_text())["nand2_1"])
    # at slew 0.0966 / 10 fF: arc B = 0.15/0.13 + interpolation; its mean beats arc A's by 0.1 ns
    a_only = gate_figures(liberty_cells(lib_text().split("timing () { related_pin : \"B\"")[0]
                                        + "}\n}\n}\n")["nand2_1"])
    assert good["delay_ns"] == pytest.approx(a_only["delay_ns"] + 0.1, abs=1e-9)
    assert good["area_um2"] == pytest.approx(12.096)
    # power: 0.002 pJ per edge at 100 MHz = 0.2 uW, plus 50 pW leakage
    assert good["power_uw"] == pytest.approx(0.2 + 50e-6)
    slow = gate_figures(liberty_cells(lib_text(delay_scale=2.0))["nand2_1"])
    assert slow["delay_ns"] == pytest.approx(2 * good["delay_ns"])
    hot = gate_figures(liberty_cells(lib_text(energy=0.004))["nand2_1"])
    assert hot["power_uw"] > 1.9 * good["power_uw"]


def test_kit_figures_are_sane():
    kit = liberty_cells(kit_path(KIT_LIB["typ"]).read_text())
    for c, k in KIT_SAME.items():
        f = gate_figures(kit[k])
        assert 5 < f["area_um2"] < 25, (k, f)
        assert 0.01 < f["delay_ns"] < 0.5, (k, f)
        assert 0.01 < f["power_uw"] < 5, (k, f)
    # the slower kit cell really is slower: nand3_1 against nand2_1
    assert gate_figures(kit["sg13g2_nand3_1"])["delay_ns"] > gate_figures(kit["sg13g2_nand2_1"])["delay_ns"]


def test_rows_and_markdown():
    kit = kit_path(KIT_LIB["typ"]).read_text()
    rs = gate_rows(lib_text(), kit, ["nand2_1", "xor2_1"])
    md = gate_markdown(rs, "t.lib")
    assert re.search(r"\| nand2_1 \| sg13g2_nand2_1 \| 12\.10 \| 7\.26 \| 1\.67 \|", md), md
    assert "| xor2_1 | sg13g2_xor2_1 | not in our Liberty |" in md
    assert f"{GATE_SLEW_NS:g} ns" in md and f"{GATE_LOAD_FF:g} fF" in md
    with pytest.raises(KeddunError, match="no kit cell"):
        gate_rows(lib_text(), kit, ["hrld_x1"])
    with pytest.raises(KeddunError, match="not in the kit"):
        gate_rows(lib_text(), lib_text(), ["nand2_1"])


def test_cli_gates_only(tmp_path, capsys):
    lib = tmp_path / "ours.lib"
    lib.write_text(lib_text())
    out = tmp_path / "gates.md"
    assert main(["table", "--gates-only", "--gates-lib", str(lib), "--out", str(out)]) == 0
    assert "| nand2_1 | sg13g2_nand2_1 | 12.10 |" in out.read_text()
    assert main(["table", "--gates-only", "--gates-lib", str(tmp_path / "none.lib")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "none.lib" in err[0]
