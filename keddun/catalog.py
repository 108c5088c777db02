"""What each cell does, by family: pins in netlist order, the logic function, the kind.

The transistor netlists in cells/*.sp are the truth for structure; this table is the
truth for intent (the Liberty `function`, the Verilog model), and the tests check one
against the other at switch level so the two cannot drift apart.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import KeddunError
from .netlist import parse_file

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Family:
    kind: str                       # comb | hold (output keeps its value) | latch | ff | tie | phys
    inputs: tuple[str, ...]
    output: str | None
    function: str = ""              # Liberty syntax, combinational part
    hold_when: str = ""             # Verilog condition under which the output is driven
    verilog: str = ""               # Verilog expression driven onto the output
    doc: str = ""
    # flip-flops (kind "ff"): the Liberty ff group; next_state/clear are Liberty expressions
    clocked_on: str = ""
    next_state: str = ""
    clear: str = ""


def _gate(ins: str, function: str, verilog: str, doc: str) -> Family:
    return Family("comb", tuple(ins.split()), "Y", function, "", verilog, doc)


GATES = {
    "nand2": _gate("A B", "!(A&B)", "~(A&B)", "2-input NAND"),
    "nand3": _gate("A B C", "!(A&B&C)", "~(A&B&C)", "3-input NAND"),
    "nor2": _gate("A B", "!(A|B)", "~(A|B)", "2-input NOR"),
    "nor3": _gate("A B C", "!(A|B|C)", "~(A|B|C)", "3-input NOR"),
    "and2": _gate("A B", "A&B", "A&B", "2-input AND"),
    "or2": _gate("A B", "A|B", "A|B", "2-input OR"),
    "aoi21": _gate("A1 A2 B1", "!((A1&A2)|B1)", "~((A1&A2)|B1)", "AND-OR-invert 2-1"),
    "oai21": _gate("A1 A2 B1", "!((A1|A2)&B1)", "~((A1|A2)&B1)", "OR-AND-invert 2-1"),
    "aoi22": _gate("A1 A2 B1 B2", "!((A1&A2)|(B1&B2))", "~((A1&A2)|(B1&B2))", "AND-OR-invert 2-2"),
    "xor2": _gate("A B", "A^B", "A^B", "2-input exclusive OR"),
    "xnor2": _gate("A B", "!(A^B)", "~(A^B)", "2-input exclusive NOR"),
    "mux2": _gate("A0 A1 S", "(A0&!S)|(A1&S)", "S ? A1 : A0", "2-to-1 multiplexer, Y = S ? A1 : A0"),
    "clkbuf": _gate("A", "A", "A", "clock-tree buffer (balanced rise/fall)"),
}

FAMILIES = {
    "inv": Family("comb", ("A",), "Y", "!A", "", "~A", "inverter"),
    "buf": Family("comb", ("A",), "Y", "A", "", "A", "buffer"),
    "maj3": Family("comb", ("A", "B", "C"), "Y", "(A&B)|(B&C)|(A&C)", "",
                   "(A&B)|(B&C)|(A&C)", "3-input majority voter"),
    "ce2": Family("hold", ("A", "B"), "Y", "", "A == B", "~A",
                  "2-input C-element: Y = !A when A == B, else Y holds"),
    "cgce2": Family("hold", ("A", "B", "CLK", "NCK"), "Y", "", "A == B && !CLK && NCK", "~A",
                    "clock-gated C-element: Y = !A when A == B while CLK=0/NCK=1, else Y holds"),
    "setf": Family("hold", ("A", "CLK", "NCK"), "Y", "", "CLK && !NCK", "A",
                   "SET filter: Y = A while CLK=1/NCK=0, else Y holds"),
    "tiehi": Family("tie", (), "L_HI", "1", "", "1'b1", "tie-high"),
    "tielo": Family("tie", (), "L_LO", "0", "", "1'b0", "tie-low"),
    "hrld": Family("latch", ("D", "GATE"), "Q", "", "GATE", "D", "HRLD DNU-recoverable latch (the HRLD paper, Fig. 2)"),
    "rfc": Family("latch", ("D", "GATE"), "Q", "", "GATE", "D", "RFC SNU-recoverable latch"),
    "dice": Family("latch", ("D", "GATE"), "Q", "", "GATE", "D", "DICE latch"),
    "tmr": Family("latch", ("D", "GATE"), "Q", "", "GATE", "D", "three latches + MAJ3 voter"),
    "hrldf": Family("latch", ("D", "GATE"), "Q", "", "GATE", "D", "SET filter + HRLD latch"),
    # logic gates for synthesis (issue 15): pins as the kit's cell of the same function
    # (sg13g2_nand2_1 A B, sg13g2_a21oi_1 A1 A2 B1, sg13g2_mux2_1 A0 A1 S), output always Y
    **GATES,
    "dffr": Family("ff", ("D", "CLK", "RESET_B"), "Q", "", "", "D",
                   "HRLD master-slave D flip-flop, positive edge, active-low async reset (Q=0)",
                   clocked_on="CLK", next_state="D", clear="!RESET_B"),
    "tap": Family("phys", (), None, doc="well tap (every cell has its own ring; for row ends)"),
    "fill": Family("phys", (), None, doc="filler"),
}
PHYSICAL = ("TAP", "FILL1", "FILL2", "FILL4")      # cells without devices or netlist


def _py(expr: str) -> str:
    """Liberty/Verilog condition or function -> a Python expression over 0/1 pin values."""
    return (expr.replace("&&", " and ").replace("&", " and ").replace("|", " or ")
            .replace("!", " not ").replace("not =", "!="))


def drives(fam: Family, vec: dict) -> bool:
    """Does this input vector drive the output (rather than leave it holding)? For a flop:
    only the asynchronous clear does (a clock edge is an event, not a level)."""
    if fam.kind in ("comb", "tie", "phys"):
        return True
    if fam.kind == "ff":
        return bool(eval(_py(fam.clear), {}, dict(vec)))
    return bool(eval(_py(fam.hold_when), {}, dict(vec)))


def expected_ff(fam: Family, vec: dict, prev: int | None, prev_vec: dict | None) -> int | None:
    """A flop's Q after `vec` follows `prev_vec`: clear wins; a rising clocked_on edge (with
    clear inactive) loads next_state as it was before the edge (one input changes at a time,
    so D is not moving at the edge); otherwise Q holds."""
    if eval(_py(fam.clear), {}, dict(vec)):
        return 0
    ck = fam.clocked_on
    if prev_vec is not None and prev_vec[ck] == 0 and vec[ck] == 1:
        return int(bool(eval(_py(fam.next_state), {}, dict(prev_vec))))
    return prev


def expected(fam: Family, vec: dict, prev: int | None, prev_vec: dict | None = None) -> int | None:
    """The output the intent asks for after `vec`, given the previous output `prev` (and for
    a flop the previous input vector `prev_vec`, to see a clock edge)."""
    if fam.kind == "ff":
        return expected_ff(fam, vec, prev, prev_vec)
    if fam.kind == "tie":
        return int(fam.function)
    if fam.kind == "comb":
        return int(bool(eval(_py(fam.function), {}, dict(vec))))
    if not drives(fam, vec):
        return prev
    return 1 - vec["A"] if fam.verilog == "~A" else vec[fam.verilog]


def sensitising(fam: Family, pin: str) -> list[tuple[dict, str]]:
    """Every assignment of the other inputs under which `pin` alone moves the output of a
    combinational family, each with its sense ('positive_unate': the output follows the pin,
    'negative_unate': it follows the inverse)."""
    others = [p for p in fam.inputs if p != pin]
    out = []
    for k in range(1 << len(others)):
        side = {p: (k >> i) & 1 for i, p in enumerate(others)}
        lo, hi = (expected(fam, {**side, pin: v}, None) for v in (0, 1))
        if lo != hi:
            out.append((side, "positive_unate" if hi else "negative_unate"))
    return out


def unateness(fam: Family, pin: str) -> str:
    """Liberty timing_sense of pin -> output: one sense under every sensitising side, else
    non_unate (xor2's A, mux2's S)."""
    senses = {s for _, s in sensitising(fam, pin)}
    if not senses:
        raise KeddunError(f"{fam.doc}: output does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def family_of(cell: str) -> Family:
    base = re.sub(r"(_x?\d+|\d+)$", "", cell.lower())
    if base not in FAMILIES:
        raise KeddunError(f"unknown cell '{cell}'")
    return FAMILIES[base]


def netlist_cells(cells_dir: str | Path = "cells") -> dict[str, Path]:
    """Every subckt in cells/*.sp -> the file it lives in."""
    out = {}
    for sp in sorted(Path(cells_dir).glob("*.sp")):
        for name in parse_file(sp).subckts:
            out[name] = sp
    return out


def all_cells(cells_dir: str | Path = "cells") -> list[str]:
    return sorted(netlist_cells(cells_dir)) + list(PHYSICAL)


def ports(cell: str, cells_dir: str | Path = "cells") -> list[str]:
    if cell in PHYSICAL:
        return list(SUPPLIES)
    src = netlist_cells(cells_dir).get(cell)
    if src is None:
        raise KeddunError(f"unknown cell '{cell}' (not in {cells_dir}/*.sp)")
    return parse_file(src).get(cell).ports
