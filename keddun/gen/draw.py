"""Geometry: the ring template, the devices of a placement, and the routed grid, into a layout.Cell."""
from __future__ import annotations

from ..layout import SITE, Cell
from .place import Placement
from .route import M1, PO, Grid
from .rules import G, HG, Template


def rails_and_rings(c: Cell, T: Template, W: int, devices: bool = True):
    """Rails, the ntap ring (PMOS half) and ptap ring (NMOS half), NWell, pSD, boundary.

    The side bars straddle the cell edges (rules.py): an abutted neighbour's bar lands on the
    same place, so the two rings share it. devices=False (TAP, FILLn): the NMOS half's pSD stays
    whole (no hole: nothing in it needs pSD.d), which closes the ring of a one-site cell too."""
    R, H = T.R, T.H
    h = T.bar_half
    c.box("prBoundary", 0, 0, W, H)
    for y in (0, H):
        c.box("Activ", -h, y - T.tap_half, W + h, y + T.tap_half)
        c.box("Metal1", 0, y - T.rail_half, W, y + T.rail_half)
        for k in range(W // SITE):
            c.cbox("Cont", k * SITE + SITE // 2, y, R.cnt, R.cnt)
    # ntap ring: rail bar (above), mid bar, side bars; NWell over the whole top half
    y0, y1 = T.n_mid_bar
    c.box("Activ", -h, y0, W + h, y1)
    for x in (0, W):
        c.box("Activ", x - h, y0, x + h, H)
    c.box("NWell", -T.nw_side, T.nwell[0], W + T.nw_side, T.nwell[1])
    # ptap ring: rail bar, mid bar, side bars, in pSD: the rail band (as wide as the side bands;
    # the ring's pSD is one polygon, far above the minimum pSD area), the side and mid bands
    c.box("pSD", -T.psd_ext, -R.psd_bot_top, W + T.psd_ext, R.psd_bot_top)
    y0, y1 = T.p_mid_bar
    c.box("Activ", -h, y0, W + h, y1)
    for x in (0, W):
        c.box("Activ", x - h, 0, x + h, y1)
    s0, s1 = T.band_half, T.band_half
    z0, z1 = T.p_mid_band
    c.box("pSD", -s0, 0, W + s0, z1)
    # the hole over the NMOS row is cut later (cut_psd_hole) when the cell has devices
    c._psd_band = (s0, s1, z0, z1)


def cut_psd_hole(c: Cell, T: Template, W: int):
    """Redraw the NMOS-half pSD as a ring: bands at the sides and at mid-height, none over NMOS."""
    import klayout.db as db
    s0, s1, z0, z1 = c._psd_band
    li = c.li["pSD"]
    reg = db.Region(c.top.shapes(li))
    hole = db.Region(db.Box(s1, T.R.psd_bot_top, W - s1, z0))
    reg -= hole
    c.top.shapes(li).clear()
    c.top.shapes(li).insert(reg)


def devices(c: Cell, T: Template, P: Placement, rows: dict):
    """Activ, GatPoly and pSD of the device rows. rows: 'n'|'p' -> (Activ y0 of a width w)."""
    R = T.R
    end = R.cnt // 2 + R.cnt_act
    for row in ("n", "p"):
        devs = [(col.x, getattr(col, row)) for col in P.cols if getattr(col, row)]
        diffs = sorted((d for d in P.diffs if d.row == row), key=lambda d: d.x)
        for x, d in devs:
            left = max(dd.x for dd in diffs if dd.x < x)
            right = min(dd.x for dd in diffs if dd.x > x)
            ld = next(dd for dd in diffs if dd.x == left)
            rd = next(dd for dd in diffs if dd.x == right)
            xl = left * HG - (end if ld.w[0] == 0 else 0)
            xr = right * HG + (end if rd.w[1] == 0 else 0)
            # a diffusion shared with a device of another width: the wider one's Activ reaches
            # past the contact to Act.c beyond its gate (the contact sits 0.255 um from each
            # gate, 0.19 um of Activ past the gate edge); Gat.d to the other gate still holds
            gx, ext = x * HG, R.gat_l // 2 + R.act_ext
            if ld.w[0] and ld.w[0] != d.w:
                xl = min(xl, gx - ext)
            if rd.w[1] and rd.w[1] != d.w:
                xr = max(xr, gx + ext)
            ya, yb = rows[row](d.w)
            c.box("Activ", xl, ya, xr, yb)
    if any(col.p for col in P.cols):
        xs = [d.x for d in P.diffs if d.row == "p"]
        lo = max(min(xs) * HG - end - R.psd_enc_p, T.pmos_psd_in)
        hi = min(max(xs) * HG + end + R.psd_enc_p, P.width - T.pmos_psd_in)
        c.box("pSD", lo, T.pmos_psd[0], hi, T.pmos_psd[1])


def grid_shapes(c: Cell, g: Grid, fixed_poly: list):
    """Wires from the routed grid: node squares, bars between same-net 4-neighbours, 2x2 fills.
    GatPoly nodes and the poly contacts sit half a pitch right of the Metal1 nodes."""
    R = g.R
    for layer, half, dx in ((M1, R.m1_w // 2, 0), (PO, R.gat_l // 2, HG)):
        occ = g.occ[layer]
        for (i, j), net in occ.items():
            x, y = i * G + dx, j * G
            c.box(layer, x - half, y - half, x + half, y + half)
            if occ.get((i + 1, j)) == net:
                c.box(layer, x - half, y - half, x + G + half, y + half)
            if occ.get((i, j + 1)) == net:
                c.box(layer, x - half, y - half, x + half, y + G + half)
            if all(occ.get(m) == net for m in ((i + 1, j), (i, j + 1), (i + 1, j + 1))):
                c.box(layer, x - half, y - half, x + G + half, y + G + half)
    for n in g.vias:
        x, y = n[0] * G + HG, n[1] * G
        c.cbox("GatPoly", x, y, R.pad, R.pad)
        c.cbox("Cont", x, y, R.cnt, R.cnt)
    for _, bx in fixed_poly:
        c.box("GatPoly", *bx)
