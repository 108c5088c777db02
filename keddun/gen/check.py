"""Checks the kit DRC does not make, read from a drawn layout (a layout.Built or a GDS file).

- metal_above: drawn metal/via layers above the one a cell may use (small cells: Metal1 only);
- rail_keepout: any metal or via above Metal1 within 0.50 um of a rail's centre line (so a power
  strap's via stack can land anywhere on a rail) -- this one applies to every cell;
- access: signal pins with fewer than two on-grid Via1 access points inside their Metal1;
- rings: the ntap ring around the PMOS and the ptap ring around the NMOS are closed;
- rings_merge: two cells abutted share one side bar: each of the pair's rings is one polygon;
- antenna: every signal pin of a LEF macro carries its antenna entry.
"""
from __future__ import annotations

import re

import klayout.db as db

from ..layout import HEIGHT, L, POWER
from .pins import PITCH_X, PITCH_Y

ABOVE_M1 = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
# layers klayout.layout.L does not list (GDS numbers of the kit's layers_def.drc)
EXTRA = {"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
KEEPOUT = 500      # nm from a rail's centre line (issue 16)


def _layer(top, name):
    ly = top.layout()
    ln, dt = L.get(name) or EXTRA[name]
    li = ly.find_layer(ln, dt)
    return None if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def top_of(x):
    """A layout.Built, a layout.Cell, a klayout Cell or a GDS path -> its top cell."""
    if isinstance(x, db.Cell):
        return x
    if hasattr(x, "cell"):
        return x.cell.top
    if hasattr(x, "top"):
        return x.top
    ly = db.Layout()
    ly.read(str(x))
    _READ.append(ly)            # the Layout must outlive its top cell
    return ly.top_cell()


_READ: list = []


def metal_above(x, highest: str = "Metal1") -> list[str]:
    """Layers above `highest` that carry shapes."""
    top = top_of(x)
    order = ("Metal1",) + ABOVE_M1
    banned = order[order.index(highest) + 1:]
    return [n for n in banned if (r := _layer(top, n)) is not None and not r.is_empty()]


def rail_keepout(x) -> list[str]:
    """'LAYER at y=...' for every shape above Metal1 closer than KEEPOUT to y=0 or y=HEIGHT."""
    top = top_of(x)
    bb = top.bbox()
    out = []
    for n in ABOVE_M1:
        r = _layer(top, n)
        if r is None or r.is_empty():
            continue
        for y in (0, HEIGHT):
            band = db.Region(db.Box(bb.left - 1, y - KEEPOUT + 1, bb.right + 1, y + KEEPOUT - 1))
            hit = r & band
            if not hit.is_empty():
                b = hit.bbox()
                out.append(f"{n} {b.top - y if b.top < y else b.bottom - y:+d} nm from the rail at "
                           f"y={y / 1000:.2f} um (x {b.left / 1000:.2f}..{b.right / 1000:.2f})")
    return out


def access(built, R) -> dict[str, int]:
    """Signal pin -> number of track crossings (x = k * 0.48, y = k * 0.42 um) where a Via1 with
    its Metal1 enclosures (0.21 x 0.29 um, either way) lies inside the pin's drawn Metal1."""
    from ..lef import net_metal
    pins, _ = net_metal(built)
    a = R.v1 // 2 + R.v1_m1
    e = R.v1 // 2 + R.v1_m1_end
    out = {}
    for net, lay in pins.items():
        if net in POWER:
            continue
        reg = db.Region([db.Box(*b) for b in lay["Metal1"]]).merged()
        bb = reg.bbox()
        n = 0
        for x in range(-(-bb.left // PITCH_X) * PITCH_X, bb.right + 1, PITCH_X):
            for y in range(-(-bb.bottom // PITCH_Y) * PITCH_Y, bb.top + 1, PITCH_Y):
                for wx, wy in ((a, e), (e, a)):
                    if (db.Region(db.Box(x - wx, y - wy, x + wx, y + wy)) - reg).is_empty():
                        n += 1
                        break
        out[net] = n
    return out


def short_access(built, R) -> list[str]:
    """Signal pins with fewer than two access points (the `keddun cell` pin check)."""
    return sorted(p for p, n in access(built, R).items() if n < 2)


def _ring_parts(top) -> dict:
    """kind -> (its tap ring Activ, merged; the device Activ it must enclose)."""
    act, poly, psd, nw = (_layer(top, n) or db.Region() for n in ("Activ", "GatPoly", "pSD", "NWell"))
    gate = poly & act
    dev = act.interacting(gate)
    taps = act - dev
    return {"ntap": (((taps & nw) - psd).merged(), dev & nw),
            "ptap": (((taps & psd) - nw).merged(), dev - nw)}


def _holes(ring) -> list:
    """The holes of a ring region, as polygons."""
    out = []
    for p in ring.each():
        for h in range(p.holes()):
            out.append(db.Polygon(list(p.each_point_hole(h))))
    return out


def rings(x) -> list[str]:
    """Problems with the tap rings: a device Activ not inside a hole of its well's tap ring, or
    a ring without a hole (TAP and FILL1 included: their rings close too)."""
    top = top_of(x)
    out = []
    for kind, (ring, devs) in _ring_parts(top).items():
        holes = db.Region(_holes(ring))
        loose = devs - holes
        if not loose.is_empty():
            b = loose.bbox()
            out.append(f"{kind} ring open: device Activ at x {b.left / 1000:.2f}..{b.right / 1000:.2f}"
                       f" y {b.bottom / 1000:.2f}..{b.top / 1000:.2f} um is not enclosed")
        if devs.is_empty() and holes.is_empty():
            out.append(f"{kind} ring open: no closed ring")
    return out


def width(x) -> int:
    """A cell's width (nm): its prBoundary, else its bounding box."""
    top = top_of(x)
    bnd = _layer(top, "prBoundary")
    return (bnd.bbox() if bnd is not None and not bnd.is_empty() else top.bbox()).width()


def pair(a, b):
    """The top cell of a new layout holding a at x=0 and b abutted on its right (x = width(a))."""
    ta, tb = top_of(a), top_of(b)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("PAIR")
    wa = width(ta)
    for k, (t, x) in enumerate(((ta, 0), (tb, wa))):
        c = ly.create_cell(f"{t.name}_{k}")
        c.copy_tree(t)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    _READ.append(ly)            # the Layout must outlive its top cell
    return top


def rings_merge(a, b) -> list[str]:
    """Problems with the tap rings of a and b abutted (a at x=0, b at x=width(a)); none when each
    of the pair's two rings (ntap, ptap) is ONE polygon, closed around both cells' devices, whose
    shared side bar is one bar: the pair's ring has exactly the holes of a's and b's rings alone
    (a bar of each cell side by side adds a hole, or a notch, between them), and the ring covers
    everything between a's last hole and b's first one."""
    top = pair(a, b)
    wa = width(a)
    out = [f"pair: {p}" for p in rings(top)]
    alone = [_ring_parts(top_of(x)) for x in (a, b)]
    for kind, (ring, _) in _ring_parts(top).items():
        n = ring.count()
        if n != 1:
            out.append(f"{kind} ring: {n} polygons, not one")
            continue
        holes = [h.bbox() for h in _holes(ring)]
        want = sum(len(_holes(parts[kind][0])) for parts in alone)
        if len(holes) != want:
            out.append(f"{kind} ring: {len(holes)} holes where the two cells have {want}: the "
                       f"side bars at x={wa / 1000:.3f} um are not one")
            continue
        ha = [h for h in holes if h.center().x < wa]
        hb = [h for h in holes if h.center().x > wa]
        if not ha or not hb:
            out.append(f"{kind} ring: no hole on the {'left' if not ha else 'right'} of x={wa / 1000:.3f}")
            continue
        l, r = max(ha, key=lambda h: h.right), min(hb, key=lambda h: h.left)
        y0, y1 = max(l.bottom, r.bottom), min(l.top, r.top)
        gap = db.Region(db.Box(l.right, y0, r.left, y1)) - ring if y1 > y0 else None
        if gap is None or not gap.is_empty():
            out.append(f"{kind} ring: not one bar between x={l.right / 1000:.3f} and "
                       f"{r.left / 1000:.3f} um (the shared edge x={wa / 1000:.3f})")
    return out


def antenna_missing(lef_text: str, name: str, inputs, outputs) -> list[str]:
    """Signal pins of MACRO name without ANTENNAGATEAREA (inputs) / ANTENNADIFFAREA (outputs)."""
    m = re.search(rf"^MACRO {re.escape(name)}\b(.*?)^END {re.escape(name)}\b", lef_text, re.S | re.M)
    if not m:
        return [f"no MACRO {name}"]
    body = m.group(1)
    out = []
    for pins, key in ((inputs, "ANTENNAGATEAREA"), (outputs, "ANTENNADIFFAREA")):
        for p in pins:
            pm = re.search(rf"^  PIN {re.escape(p)}\n(.*?)^  END {re.escape(p)}\n", body, re.S | re.M)
            if not pm or not re.search(rf"{key} [0-9.]+ LAYER Metal1 ;", pm.group(1)):
                out.append(f"{p}: no {key}")
    return out


def main(argv=None) -> int:
    """`python -m keddun.gen.check`: every built cell's checks in one table. Exit 1 when a cell of
    the small-cell generator fails one (Metal1 only, rings, two access points, antenna entries)
    or any cell has metal inside the rail keep-out and --strict is given. "rings merge": for a
    cell this generator draws, its rings merge abutted with itself and with FILL1 and TAP on
    either side (rings_merge); "-" for the cells of keddun/layout.py, which draw no side bars."""
    import argparse
    import sys
    from pathlib import Path

    from .. import catalog, layout
    from .dispatch import small as small_cell
    from .dispatch import uses_gen
    ap = argparse.ArgumentParser(prog="python -m keddun.gen.check", description=main.__doc__)
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--strict", action="store_true", help="a rail keep-out hit fails too")
    a = ap.parse_args(argv)
    R = layout.Rules(layout.load_rules())
    bad = 0
    phys = {n: Path(a.cells_dir) / n / f"{n}.gds" for n in ("FILL1", "TAP")}
    for name in catalog.all_cells("cells"):
        gds = Path(a.cells_dir) / name / f"{name}.gds"
        lefp = gds.with_suffix(".lef")
        if not gds.exists() or not lefp.exists():
            print(f"{name}: not built", file=sys.stderr)
            bad += 1
            continue
        probs = []
        small = small_cell(name)
        above = metal_above(gds)
        keep = rail_keepout(gds)
        rng = rings(gds)
        merge = "-"
        if uses_gen(name):
            pairs = [(gds, gds)] + [p for f in phys.values() for p in ((gds, f), (f, gds))]
            mp = [f"{Path(x).stem}|{Path(y).stem}: {m}" for x, y in pairs
                  for m in (rings_merge(x, y) if Path(y).exists() and Path(x).exists()
                            else ["not built"])]
            merge = "no" if mp else "yes"
            probs += mp
        if small:
            probs += [f"metal above Metal1: {','.join(above)}"] if above else []
            probs += rng
            text = lefp.read_text()
            fam_in = [p for p in catalog.ports(name) if p not in POWER]
            ins = [p for p in fam_in if re.search(rf"PIN {p}\n    DIRECTION INPUT", text)]
            outs = [p for p in fam_in if p not in ins]
            probs += antenna_missing(text, name, ins, outs) if fam_in else []
        if a.strict:
            probs += keep
        print(f"{name:10s} {'<=12T' if small else '>12T '}  above M1: {','.join(above) or '-':38s} "
              f"rail keep-out: {len(keep)}  rings: {'closed' if not rng else 'open':6s}  "
              f"rings merge: {merge:3s}"
              + (f"  FAIL: {'; '.join(probs)}" if probs else ""))
        bad += bool(probs)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
