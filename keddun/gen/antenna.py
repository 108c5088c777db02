"""Antenna areas of the signal pins, measured on the drawn layout (for the LEF).

ANTENNAGATEAREA of an input: the gate area (GatPoly over Activ) of every gate its Metal1 reaches
through Cont and GatPoly. ANTENNADIFFAREA of an output: the source/drain Activ (Activ outside
the gates) its Metal1 reaches through Cont. Both in um^2, as the kit's LEF gives them."""
from __future__ import annotations

import klayout.db as db

from ..layout import POWER


def areas(built, inputs, outputs) -> dict[str, tuple[str, float]]:
    from ..lef import net_metal
    c = built.cell
    reg = {k: db.Region(c.top.begin_shapes_rec(c.li[k])).merged()
           for k in ("Activ", "GatPoly", "Cont", "Metal1")}
    gates = reg["GatPoly"] & reg["Activ"]
    sd = reg["Activ"] - reg["GatPoly"]
    pins, _ = net_metal(built)
    out = {}
    for net, lay in sorted(pins.items()):
        if net in POWER:
            continue
        m1 = reg["Metal1"].interacting(db.Region([db.Box(*b) for b in lay["Metal1"]]))
        cont = reg["Cont"].interacting(m1)
        if net in inputs:
            poly = reg["GatPoly"].interacting(cont)
            out[net] = ("ANTENNAGATEAREA", (gates & poly).area() / 1e6)
        elif net in outputs:
            out[net] = ("ANTENNADIFFAREA", sd.interacting(cont).area() / 1e6)
    return out
