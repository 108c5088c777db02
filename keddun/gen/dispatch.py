"""`keddun cell` dispatch: cells of up to SMALL transistors and the physical cells come from this
generator, bigger cells (the latches) still from keddun.layout until they move over."""
from __future__ import annotations

import sys
from pathlib import Path

from .. import KeddunError
from .. import layout
from ..netlist import parse_file
from .cell import build, build_filler

SMALL = 12
FILLERS = {"TAP": 1, "FILL1": 1, "FILL2": 2, "FILL4": 4}


def device_count(sub) -> int:
    return sum(t.ng * t.m for t in sub.mos)


def make(name: str, netlist: Path | None, R) -> tuple[layout.Built, str | None]:
    if name.upper() in FILLERS:
        return build_filler(name, FILLERS[name.upper()], R), None
    if netlist is None:
        netlist = layout.find_netlist(name)
    if not Path(netlist).exists():
        raise KeddunError(f"netlist not found: {netlist}")
    sub = parse_file(netlist).flatten(name)
    if device_count(sub) > SMALL:
        return layout.make(name, netlist, R)
    for p in layout.POWER:
        if p not in sub.ports:
            raise KeddunError(f"{name}: port {p} missing (cells use VDD/VSS)")
    try:
        b = build(name, sub.ports, sub.mos, R)
    except layout.RoutingError as e:
        # not routed yet by the small-cell generator: the old generator's layout, said loudly
        # (the Metal1-only and ring checks then name the cell)
        print(f"keddun cell: {e}; falling back to keddun.layout", file=sys.stderr)
        return layout.make(name, netlist, R)
    return b, layout._spice_for_lvs(sub)


def uses_gen(name: str, netlist: Path | None = None) -> bool:
    if name.upper() in FILLERS:
        return True
    sub = parse_file(netlist or layout.find_netlist(name)).flatten(name)
    return device_count(sub) <= SMALL
