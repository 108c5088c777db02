"""Yosys maps real RTL onto our Liberty only (issue 15): abc with our typ Liberty, dfflibmap
(no flip-flop yet: nothing to map), tie cells for constants; every cell of the result must be
one of ours. Damage: a netlist holding a kit cell or an unmapped Yosys gate is flagged."""
from __future__ import annotations

import json
from pathlib import Path

from keddun import kit
from keddun.catalog import all_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIB_TYP = ROOT / "lib" / "keddun_tall_typ_1p20V_25C.lib"
RTL = CASES / "gates_addmux.v"
TOP = "gates_addmux"


def synthesise(rtl: Path, top: str, liberty: Path, out: Path) -> tuple[dict, str]:
    """Yosys + abc onto `liberty`; returns (cell type -> count, yosys log)."""
    script = "\n".join([
        f"read_verilog {rtl}",
        f"synth -flatten -top {top}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell tiehi L_HI -locell tielo L_LO",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {out}",
    ]) + "\n"
    (out.parent / "map.ys").write_text(script)
    p = kit.run_tool(["yosys", "-q", "-l", str(out.parent / "yosys.log"), str(out.parent / "map.ys")],
                     "yosys map", 600)
    log = (out.parent / "yosys.log").read_text() if (out.parent / "yosys.log").exists() else ""
    assert p.returncode == 0, (p.stdout + p.stderr)[-2000:]
    return cell_counts(json.loads(out.read_text()), top), log


def cell_counts(netlist: dict, top: str) -> dict[str, int]:
    counts: dict[str, int] = {}
    for c in netlist["modules"][top]["cells"].values():
        counts[c["type"]] = counts.get(c["type"], 0) + 1
    return counts


def foreign(counts: dict[str, int], ours: set[str]) -> list[str]:
    """Cell types of a mapped netlist that are not cells of our library."""
    return sorted(t for t in counts if t not in ours)


def test_rtl_maps_onto_our_cells_only(tmp_path):
    counts, _ = synthesise(RTL, TOP, LIB_TYP, tmp_path / "mapped.json")
    ours = set(all_cells(ROOT / "cells"))
    assert counts, "empty netlist"
    assert foreign(counts, ours) == []
    # the adder, the mux and the compare need more than inverters and buffers
    assert len(set(counts) - {"inv_1", "inv_2", "inv_4", "buf_2", "buf_4"}) >= 3, counts


def test_foreign_cells_are_flagged():
    ours = set(all_cells(ROOT / "cells"))
    mapped = {"modules": {TOP: {"cells": {
        "u1": {"type": "nand2_1"}, "u2": {"type": "sg13g2_nand2_1"}, "u3": {"type": "$_AND_"},
        "u4": {"type": "nand2_1"}}}}}
    counts = cell_counts(mapped, TOP)
    assert counts == {"nand2_1": 2, "sg13g2_nand2_1": 1, "$_AND_": 1}
    assert foreign(counts, ours) == ["$_AND_", "sg13g2_nand2_1"]
