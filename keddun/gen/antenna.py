"""Antenna areas of the signal pins, measured on the drawn layout (for the LEF).

A pin's net is followed across every conductor the generator draws, to a fixed point: Metal1
(and Metal2 through Via1, should a cell carry any), GatPoly through a Cont that lands on GatPoly
outside Activ, and a source/drain region (Activ outside the gates) through a Cont that lands on
it. So gate poly reached through a chain (pin Metal1 -> Cont -> GatPoly -> Cont -> Metal1 -> Cont
-> GatPoly ...) counts, as it does in the netlist.

ANTENNAGATEAREA of an input: the gate area (GatPoly over Activ) of the net's GatPoly.
ANTENNADIFFAREA of an output: the net's source/drain Activ. Both in um^2, as the kit's LEF gives
them. `against_netlist` compares them with the netlist (gate area = sum of W*L*ng*m over the
devices a net gates)."""
from __future__ import annotations

import klayout.db as db

from ..layout import POWER

# conductor -- cut -- conductor; "poly" is GatPoly, "sd" the Activ outside GatPoly
LINKS = (("Metal1", "pcont", "poly"), ("Metal1", "dcont", "sd"), ("Metal1", "Via1", "Metal2"))
CONDUCTORS = ("Metal1", "Metal2", "poly", "sd")


def regions(cell) -> dict[str, db.Region]:
    """The conductors (merged, one polygon per connected piece) and the cuts of a drawn cell."""
    def get(k):
        if k not in cell.li:
            return db.Region()
        return db.Region(cell.top.begin_shapes_rec(cell.li[k])).merged()
    activ, poly, cont = get("Activ"), get("GatPoly"), get("Cont")
    sd = (activ - poly).merged()
    return {"Metal1": get("Metal1"), "Metal2": get("Metal2"), "Via1": get("Via1"),
            "poly": poly, "sd": sd, "gate": (poly & activ).merged(),
            "pcont": cont.overlapping(poly - activ), "dcont": cont.overlapping(sd)}


def connected(reg: dict[str, db.Region], seed: db.Region) -> dict[str, db.Region]:
    """Every conductor piece connected to the Metal1 the seed touches, per conductor."""
    net = {k: db.Region() for k in CONDUCTORS}
    net["Metal1"] = reg["Metal1"].interacting(seed)
    size = -1
    while size != sum(net[k].count() for k in CONDUCTORS):
        size = sum(net[k].count() for k in CONDUCTORS)
        grow = {k: db.Region() for k in CONDUCTORS}
        for a, cut, b in LINKS:
            cuts = reg[cut].overlapping(net[a]) + reg[cut].overlapping(net[b])
            grow[a] += cuts
            grow[b] += cuts
        # each conductor is taken afresh from its merged layer: no piece is counted twice
        net = {k: reg[k].interacting(net[k] + grow[k]) if k == "Metal1"
               else reg[k].overlapping(net[k] + grow[k]) for k in CONDUCTORS}
    return net


def areas(built, inputs, outputs) -> dict[str, tuple[str, float]]:
    from ..lef import net_metal
    reg = regions(built.cell)
    pins, _ = net_metal(built)
    out = {}
    for net, lay in sorted(pins.items()):
        if net in POWER or (net not in inputs and net not in outputs):
            continue
        seed = db.Region([db.Box(*b) for b in lay["Metal1"]])
        got = connected(reg, seed)
        if net in inputs:
            out[net] = ("ANTENNAGATEAREA", (reg["gate"] & got["poly"]).area() / 1e6)
        else:
            out[net] = ("ANTENNADIFFAREA", got["sd"].area() / 1e6)
    return out


def gate_area(mos, net: str) -> float:
    """The netlist's gate area of `net` in um^2: W*L*ng*m summed over the devices it gates."""
    return sum(m.w * m.l * m.ng * m.m for m in mos if m.g == net) * 1e12


def against_netlist(built, mos, inputs, outputs, tol: float = 1e-3) -> list[str]:
    """Complaints where the drawn antenna data disagree with the netlist: an input whose
    ANTENNAGATEAREA is not its netlist gate area (within tol um^2), an output without a positive
    ANTENNADIFFAREA."""
    ant = areas(built, inputs, outputs)
    bad = []
    for net in sorted(inputs):
        want = gate_area(mos, net)
        kind, got = ant.get(net, ("", 0.0))
        if kind != "ANTENNAGATEAREA" or abs(got - want) > tol:
            bad.append(f"{net}: ANTENNAGATEAREA {got:.4f}, netlist {want:.4f}")
    for net in sorted(outputs):
        kind, got = ant.get(net, ("", 0.0))
        if kind != "ANTENNADIFFAREA" or got <= 0:
            bad.append(f"{net}: ANTENNADIFFAREA {got:.4f}")
    return bad
