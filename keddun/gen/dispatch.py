"""`keddun cell` dispatch: which generator draws a cell is decided from its netlist before
anything is drawn (path()): cells of up to SMALL transistors and the physical cells come from
this generator, always (a cell it cannot route is an error, not a second generator tried
behind it); the others from keddun.layout, in one channel or in pieces (keddun.layout.path),
until the next steps of the one-generator plan (issues 23-29) move them here."""
from __future__ import annotations

from pathlib import Path

from .. import KeddunError
from .. import layout
from ..netlist import parse_file
from .cell import build, build_filler

SMALL = 12
FILLERS = {"TAP": 1, "FILL1": 1, "FILL2": 2, "FILL4": 4}


def device_count(sub) -> int:
    return sum(t.ng * t.m for t in sub.mos)


def path(sub) -> str:
    """'gen' (this generator), else keddun.layout's 'flat' or 'partitioned'."""
    if device_count(sub) <= SMALL:
        return "gen"
    return layout.path(sub)


def make(name: str, netlist: Path | None, R) -> tuple[layout.Built, str | None]:
    if name.upper() in FILLERS:
        b = build_filler(name, FILLERS[name.upper()], R)
        b.path = "gen"
        return b, None
    if netlist is None:
        netlist = layout.find_netlist(name)
    if not Path(netlist).exists():
        raise KeddunError(f"netlist not found: {netlist}")
    sub = parse_file(netlist).flatten(name)
    if path(sub) != "gen":
        return layout.make(name, netlist, R)
    for p in layout.POWER:
        if p not in sub.ports:
            raise KeddunError(f"{name}: port {p} missing (cells use VDD/VSS)")
    try:
        b = build(name, sub.ports, sub.mos, R)
    except layout.RoutingError as e:
        # no fall-back: a small cell this generator cannot route is a generator to fix
        raise layout.RoutingError(f"{e}; {device_count(sub)} devices <= {SMALL}: no other "
                                  f"generator draws it") from e
    b.path = "gen"
    return b, layout._spice_for_lvs(sub)


def uses_gen(name: str, netlist: Path | None = None) -> bool:
    """Drawn by this generator (the netlist rule's choice)."""
    if name.upper() in FILLERS:
        return True
    return path(parse_file(netlist or layout.find_netlist(name)).flatten(name)) == "gen"


def small(name: str, netlist: Path | None = None) -> bool:
    """Of the size this generator is meant to draw (UNMET.md gen-fallback: all of them)."""
    if name.upper() in FILLERS:
        return True
    return device_count(parse_file(netlist or layout.find_netlist(name)).flatten(name)) <= SMALL
