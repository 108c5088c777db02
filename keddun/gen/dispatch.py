"""`keddun cell` dispatch: which generator draws a cell is decided from its netlist before
anything is drawn (path()): cells of up to SMALL transistors and the physical cells come from
this generator unless a row of theirs holds a node it cannot link (crossing_nodes), the others
from keddun.layout, in one channel or in pieces (keddun.layout.path)."""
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


def crossing_nodes(sub) -> list[str]:
    """Internal nodes (no port, no gate) with more than two source/drain terminals in one row,
    in a row where another signal net has two or more: 'node (N row, beside Y)'.

    A diffusion joins at most two devices, so such a node has contacts in two places of its
    row, linked through the channel; so has the other net (or one strip between the node's),
    and this generator links them in Metal1 and GatPoly only, across gate columns that wall the
    channel. Measured, not proved: the library's 13 cells with such a node (nand2_2, nor2_1,
    or2_1, aoi21_1, xnor2_1, ...) each failed the generator's whole search (36 placements x 10
    pin plans x 8 net orders, 50-100 CPU-s), and its other 27 cells up to SMALL devices route.
    A node without such a neighbour routes (tests/cases/gen_split_*.sp)."""
    gates = {t.g for t in sub.mos}
    out = []
    for kind in ("n", "p"):
        count: dict[str, int] = {}
        for t in sub.mos:
            if t.kind == kind:
                for net in (t.d, t.s):
                    count[net] = count.get(net, 0) + t.ng * t.m
        signal = {n: k for n, k in count.items() if n not in layout.POWER}
        for n in sorted(signal):
            if signal[n] <= 2 or n in gates or n in sub.ports:
                continue
            beside = sorted(m for m, k in signal.items() if m != n and k >= 2)
            if beside:
                out.append(f"{n} ({kind.upper()} row, beside {', '.join(beside)})")
    return out


def path(sub) -> str:
    """'gen' (this generator), else keddun.layout's 'flat' or 'partitioned'."""
    if device_count(sub) <= SMALL and not crossing_nodes(sub):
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
        # the rule said this generator routes the cell: a wrong rule is an error, not a
        # second generator tried behind it
        raise layout.RoutingError(f"{e}; the netlist rule (keddun.gen.dispatch.path: "
                                  f"{device_count(sub)} devices, no crossing node) chose it") from e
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
