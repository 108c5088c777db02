"""LEF macro for a generated cell: SITE keddun_tall, pins and OBS read back from the drawn layout.

The pins are not just the shapes the generator meant as pins: every drawn Metal1/Metal2 polygon
connected to a pin's Metal1 (through Via1) belongs to that pin. So the VSS/VDD pin carries the
Metal1 strips from source contacts down/up to the rail, and an output pin carries its Metal2 drain
straps, where the router may land a via. All other drawn routing metal, and every Via1..Via3
cut, is OBS. Nothing drawn on
Metal1..Metal4 is left out of the LEF, or the router would run wires through it.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from . import KeddunError

SITE_NAME = "keddun_tall"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Via1", "Via2", "Via3")


def _um(n: int) -> str:
    return f"{n / 1000:.3f}"


def _rect(b) -> str:
    x0, y0, x1, y1 = b
    return f"      RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;"


def _boxes(reg: db.Region) -> list[tuple[int, int, int, int]]:
    """Rectangles covering a (Manhattan) region, in a fixed order."""
    out = []
    for poly in reg.merged().each():
        for tz in poly.decompose_trapezoids():
            bb = tz.bbox()
            out.append((bb.left, bb.bottom, bb.right, bb.top))
    return sorted(out, key=lambda b: (b[1], b[0], b[3], b[2]))


def net_metal(built) -> tuple[dict[str, dict[str, list]], dict[str, list]]:
    """({pin: {layer: [box]}}, {layer: [box] OBS}) from the drawn layout of `built`.

    A pin is its seed Metal1 (built.pins) grown over connected Metal1 and, through Via1, Metal2.
    """
    c = built.cell
    reg = {k: db.Region(c.top.begin_shapes_rec(c.li[k])).merged() for k in METALS + ("Via1",)}
    pins, used = {}, {k: db.Region() for k in METALS}
    for net in sorted(built.pins):
        seed = db.Region([db.Box(*b) for b in built.pins[net]])
        m1 = reg["Metal1"].interacting(seed)
        m2 = db.Region()
        while True:
            m2n = reg["Metal2"].interacting(reg["Via1"].interacting(m1))
            m1n = m1 + reg["Metal1"].interacting(reg["Via1"].interacting(m2n))
            if m1n.merged().area() == m1.merged().area() and m2n.area() == m2.area():
                break
            m1, m2 = m1n.merged(), m2n
        pins[net] = {"Metal1": _boxes(m1), "Metal2": _boxes(m2)}
        used["Metal1"] += m1
        used["Metal2"] += m2
    obs = {k: _boxes(reg[k] - used[k]) for k in METALS}
    # the cuts too: without them the router dropped a Via1 15 nm off a cell's own Via1 on an
    # output pin, and the two merged into one non-square cut (V1.a). As OBS the router keeps
    # its cut spacing from them; the cell's cuts are not access points anyway.
    for k in CUTS:
        obs[k] = _boxes(db.Region(c.top.begin_shapes_rec(c.li[k])))
    return pins, {k: v for k, v in obs.items() if v}


def lef_text(built, name: str, R=None) -> str:
    from .layout import HEIGHT, POWER, SITE
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",      # as the kit's CoreSite
           f"  SIZE {_um(SITE)} BY {_um(HEIGHT)} ;", f"END {SITE_NAME}", "",
           f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", "  FOREIGN %s 0 0 ;" % name,
           f"  SIZE {_um(built.width)} BY {_um(HEIGHT)} ;", "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    pins, obs = net_metal(built)
    for net in sorted(pins):
        use = "POWER" if net == "VDD" else "GROUND" if net == "VSS" else "SIGNAL"
        dirn = built.direction.get(net, "INOUT")
        out += [f"  PIN {net}", f"    DIRECTION {dirn} ;", f"    USE {use} ;"]
        # antenna areas measured on the layout (keddun.gen.antenna); the kit's wording
        ant = getattr(built, "antenna", {}).get(net)
        if ant and ant[0] == "ANTENNAGATEAREA":
            out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {ant[1]:.4f} LAYER Metal1 ;"]
        elif ant:
            out.append(f"    ANTENNADIFFAREA {ant[1]:.4f} LAYER Metal1 ;")
        if net in POWER:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in ("Metal1", "Metal2"):
            if pins[net][layer]:
                out.append(f"      LAYER {layer} ;")
                out += [_rect(b) for b in pins[net][layer]]
        out += ["    END", f"  END {net}"]
    if obs:
        out.append("  OBS")
        for layer in METALS + CUTS:
            if layer in obs:
                out.append(f"    LAYER {layer} ;")
                out += ["  " + _rect(b) for b in obs[layer]]
        out.append("  END")
    out += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def macro_text(path, name: str) -> str:
    """The `MACRO name ... END name` block of a LEF file (one cell's, or a merged one)."""
    m = re.search(rf"^MACRO {re.escape(name)}\b.*?^END {re.escape(name)}\b", Path(path).read_text(),
                  re.S | re.M)
    if not m:
        raise KeddunError(f"{path}: no MACRO {name}")
    return m.group(0)

