"""`keddun cell` dispatch: which generator draws a cell is decided from its netlist before
anything is drawn (path()): cells of up to SMALL transistors and the physical cells come from
this generator, but for the few it does not route yet (NOT_YET, named with the reason); a cell
it is given and cannot route is an error, never a second generator tried behind it. The others
come from keddun.layout, in one channel or in pieces (keddun.layout.path), until the next
steps of the one-generator plan (issues 23-29) move them here."""
from __future__ import annotations

from pathlib import Path

from .. import KeddunError
from .. import layout
from ..netlist import parse_file
from .cell import build, build_filler
from .rules import template

SMALL = 12
FILLERS = {"TAP": 1, "FILL1": 1, "FILL2": 2, "FILL4": 4}


def device_count(sub) -> int:
    return sum(t.ng * t.m for t in sub.mos)


# Small cells this generator does not route yet, each with what its search measured (one
# build, all 27 small cells; UNMET.md gen-fallback): keddun/layout.py draws them, by this rule,
# decided before anything is drawn. Every other cell of up to SMALL devices is drawn here.
NOT_YET = {
    "maj3_x1": "no placement routes (M_n2: three terminals in the N row beside YB's two)",
    "nand3_1": "no placement routes (n0_1 three times and n0_2 twice in the N row)",
    "nor3_1": "no placement routes (p0_1 and p0_2 split over the P row's three fingers)",
    "xnor2_1": "no placement routes",
    "oai21_1": "routes at 5.76 um in 57 CPU-s, at the 60 CPU-s limit (keddun/layout.py: 3.84 um)",
    "or2_2": "routes at 6.72 um in 131 CPU-s (keddun/layout.py: 4.80 um)",
    "setf_x2": "routes at 6.72 um in 53-77 CPU-s, over the 60 CPU-s limit under make -j8 "
               "(keddun/layout.py: 5.76 um in 0.6 CPU-s)",
}


def path(sub) -> str:
    """'gen' (this generator), else keddun.layout's 'flat' or 'partitioned'."""
    if device_count(sub) <= SMALL and sub.name not in NOT_YET:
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
    T = template(R)     # the widest devices its rows hold (no folding here)
    layout.check_devices(sub, R, {"n": T.n_ymax - T.n_y0, "p": T.p_y1 - T.p_ymin})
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
