"""Build one small cell: place, fix the device geometry on the grid, route, draw, add pin access."""
from __future__ import annotations

import os

import klayout.db as db

from .. import KeddunError
from ..layout import HEIGHT, POWER, SITE, Built, Cell, RoutingError
from ..netlist import Mos
from . import antenna, draw, pins, place, route
from .route import M1, PO, Grid
from .rules import G, GRID, HG, Template, template

SPREADS = (0, 1, 2, 3)  # extra grid nodes at every gate step when a placement does not route
TRIMS = ((0, 0), (2, 0), (0, 1), (2, 1))   # Conts dropped from the power and the signal strips
                       # when the full strips do not route (channels over the row, see _trim)
ORDERS = 8             # column orders tried (best first; or2_1 routes in its 7th)
PLANS = 4              # pin-bar plans tried per placement when the bars do not fit the wires


def _row_frames(T: Template, P: place.Placement):
    """Row y frames: NMOS bottom-aligned, PMOS top-aligned, each moved (at most a few nodes) so
    that every contacted diffusion has a grid node for its Cont column."""
    R = T.R
    end = R.cnt // 2 + R.cnt_act

    def widths(row):
        out = []
        for d in P.diffs:
            if d.row == row and d.contacted:
                out.append(min(w for w in d.w if w))
        return out

    def fits(y0, y1):
        lo, hi = y0 + end, y1 - end
        return -(-lo // G) * G <= hi

    def shift(ok, row):
        """The first shift (nm, a multiple of 5 away from the row's edge) that gives every
        contacted diffusion of the row its node: the nodes repeat every G, so G // GRID shifts
        try every offset, and a row that none of them fits (a device narrower than a contact
        needs) is refused, not searched for ever."""
        for k in range(G // GRID):
            if ok(k * GRID):
                return k * GRID
        raise KeddunError(f"{row} row: no Cont node fits its narrowest diffusion "
                          f"({min(widths(row[0].lower()))} nm)")
    nw = widths("n")
    base = T.n_y0 + shift(lambda d: all(fits(T.n_y0 + d, T.n_y0 + d + w) for w in nw), "NMOS")
    pw = widths("p")
    top = T.p_y1 - shift(lambda d: all(fits(T.p_y1 - d - w, T.p_y1 - d) for w in pw), "PMOS")
    for c in P.cols:
        if c.n and base + c.n.w > T.n_ymax:
            raise KeddunError(f"NMOS {c.n.name} W={c.n.w} nm does not fit the row")
        if c.p and top - c.p.w < T.p_ymin:
            raise KeddunError(f"PMOS {c.p.name} W={c.p.w} nm does not fit the row")
    return {"n": lambda w: (base, base + w), "p": lambda w: (top - w, top)}


def _cont_nodes(y0, y1, R, row):
    end = R.cnt // 2 + R.cnt_act
    js = [j for j in range(0, HEIGHT // G + 1) if y0 + end <= j * G <= y1 - end]
    a, b = js[0::2], js[1::2]
    if row == "p":
        a, b = js[::-1][0::2], js[::-1][1::2]
    return sorted(a if len(a) >= len(b) else b)


def _trim(js: list, net: str, trim, row: str = "n") -> list:
    """A strip without some of its contacts (one always kept). trim = (power, signal):
    a VDD/VSS strip drops its `power` innermost contacts, so that it ends short of the row's
    inner edge and leaves a Metal1 channel over the device for a net that must pass the rail's
    contact (a wide device's full strip walls it in); a signal strip drops its `signal`
    contacts nearest the rail, which leaves a channel between the row and the rail for a net
    that must pass it in the row (a series node split over two places of its row)."""
    power, signal = (trim, 0) if isinstance(trim, int) else trim
    if net in POWER:
        k = min(power, len(js) - 1)
        return (js[:-k] if net == "VSS" else js[k:]) if k else js
    k = min(signal, len(js) - 1)
    if not k:
        return js
    return js[k:] if row == "n" else js[:-k]


def _fixed(T: Template, P: place.Placement, rows, W, trim=(0, 0)):
    """Activ of rings and devices, gate poly, diffusion contacts, pre-occupied nodes, terminals."""
    R = T.R
    probe = Cell("probe")
    draw.rails_and_rings(probe, T, W)
    draw.devices(probe, T, P, rows)
    activ = _boxes(probe, "Activ")
    ny = HEIGHT // G + 1        # the top node row overlaps the VDD rail
    fixed = {"m1": [("VSS", (0, -T.rail_half, W, T.rail_half)),
                    ("VDD", (0, HEIGHT - T.rail_half, W, HEIGHT + T.rail_half))],
             "poly": [], "conts": [], "pre": [], "terms": {}}
    for d in P.diffs:
        if not d.contacted:
            continue
        ws = [w for w in d.w if w]
        y0, y1 = rows[d.row](min(ws))
        js = _cont_nodes(y0, y1, R, d.row)
        if not js:
            raise KeddunError(f"no contact room in {d.row} diffusion {d.net}")
        js = _trim(js, d.net, trim, d.row)
        i = d.x // 2           # contacts sit on even half-nodes: Metal1 column d.x / 2
        for j in js:
            fixed["conts"].append((i * G - R.cnt // 2, j * G - R.cnt // 2,
                                   i * G + R.cnt // 2, j * G + R.cnt // 2))
        lo, hi = js[0] - 1, js[-1] + 1
        if d.net == "VSS":
            lo = 0
        if d.net == "VDD":
            hi = ny - 1
        nodes = {(M1, (i, j)) for j in range(lo, hi + 1)}
        fixed["pre"] += [(d.net, s) for s in nodes]
        if d.net not in POWER:
            fixed["terms"].setdefault(d.net, []).append(nodes)
    for c in P.cols:
        for row in ("n", "p"):
            dv = getattr(c, row)
            if dv is None:
                continue
            y0, y1 = rows[row](dv.w)
            x = c.x * HG
            k = (c.x - 1) // 2     # gates sit on odd half-nodes: GatPoly column k (route.py)
            if row == "n":
                jt = -(-(y1 + R.gat_end) // G)
                box = (x - R.gat_l // 2, y0 - R.gat_end, x + R.gat_l // 2, jt * G + R.gat_l // 2)
            else:
                jt = (y0 - R.gat_end) // G
                box = (x - R.gat_l // 2, jt * G - R.gat_l // 2, x + R.gat_l // 2, y1 + R.gat_end)
            fixed["poly"].append((dv.g, box))
            fixed["pre"].append((dv.g, (PO, (k, jt))))
            if dv.g in POWER:
                raise KeddunError(f"{dv.name}: gate on a rail ({dv.g}) is not drawn by this generator")
            fixed["terms"].setdefault(dv.g, []).append({(PO, (k, jt))})
    return activ, fixed, ny


def _boxes(c: Cell, layer):
    reg = db.Region(c.top.shapes(c.li[layer])).merged()
    out = []
    for poly in reg.each():
        for tz in poly.decompose_trapezoids():
            b = tz.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return out


def _self_check(c: Cell, R, where: bool = False) -> list[str]:
    """Metal1 and GatPoly width/space/notch/area on the drawn cell (the kit DRC signs off; this
    only rejects a routing early so that the next net order is tried)."""
    bad = []
    for layer, w, sp, area in (("Metal1", R.m1_w, R.m1_sp, R.m1_area),
                               ("GatPoly", R.gat_l, R.gat_sp, R.raw["Gat_e"])):
        reg = db.Region(c.top.shapes(c.li[layer])).merged()
        if not reg.space_check(sp).is_empty() or not reg.notch_check(sp).is_empty():
            bad.append(f"{layer} space" + (f" {list(reg.space_check(sp).each())[:2]} "
                                           f"{list(reg.notch_check(sp).each())[:2]}" if where else ""))
        if not reg.width_check(w).is_empty():
            bad.append(f"{layer} width")
        for p in reg.each():
            if p.area() < area * 1e6 - 1:
                bad.append(f"{layer} area {p.area() / 1e6:.3f}")
    # M1.e: Metal1 wider than M1.e_w (the rails) keeps M1.e from a line running beside it
    # for more than M1.e_cr
    m1 = db.Region(c.top.shapes(c.li["Metal1"])).merged()
    half = round(R.raw["M1_e_w"] * 1000) // 2
    wide = m1.sized(-half).sized(half)
    if not wide.is_empty():
        near = wide.separation_check(m1 - wide, R.m1_wide_sp, False, db.Metrics.Euclidian,
                                     None, round(R.raw["M1_e_cr"] * 1000) + 1)
        if not near.is_empty():
            bad.append("Metal1 wide space (M1.e)")
    return bad


def _grid(T, W, ny, fixed, activ, bars, occ=None, vias=None):
    """The routing grid of a placement: fixed shapes (rails, pin bars, gate poly, Activ,
    contacts) prepared, and the given occupancy (default: the contact strips alone)."""
    R = T.R
    m1 = fixed["m1"] + [(n, bx) for n, bx in sorted(bars.items())]
    g = Grid(W // G + 1, ny, R, W, m1, fixed["poly"], activ, fixed["conts"])
    g.prepare()
    o, v = fixed["start"] if occ is None else (occ, vias)
    g.occ = {k: dict(d) for k, d in o.items()}
    g.vias = dict(v)
    return g


def _route(T, W, ny, fixed, activ, bars, ports):
    """Negotiated routing of every net to its terminals and to the given pin bars: the grid,
    or None and why."""
    base = _grid(T, W, ny, fixed, activ, bars)
    terms = {n: list(t) for n, t in fixed["terms"].items()}
    for n, bx in bars.items():
        t = pins.bar_terminal(base, n, bx)
        if not t:
            return None, "pin bar unreachable"
        terms.setdefault(n, []).append(t)

    def fresh():
        g = Grid(base.nx, base.ny, T.R, W, base.m1_fixed, base.po_fixed, base.activ, base.conts)
        g._m1_block, g._po_block, g._via_block = base._m1_block, base._po_block, base._via_block
        g._m1_near = base._m1_near
        occ, vias = fixed["start"]
        g.occ = {k: dict(d) for k, d in occ.items()}
        g.vias = dict(vias)
        return g

    g = route.negotiate(fresh, terms, set(ports))
    if g is None:
        return None, f"net {route.LAST_FAIL[0]} not routed"
    return g, ""


def _draw(name, ports, inputs, T, P, rows, W, fixed, g, bars):
    """The cell from a routed grid and its pin bars (Metal1 areas grown first), or None and
    the self-check's complaint."""
    R = T.R
    if bars:
        # the bars become fixed Metal1 of their nets, so that growing an island keeps off them
        g = _grid(T, W, g.ny, fixed, g.activ, bars, g.occ, g.vias)
    if not route.fill_area(g):
        return None, "Metal1 area"
    c = Cell(name)
    draw.rails_and_rings(c, T, W)
    draw.devices(c, T, P, rows)
    draw.cut_psd_hole(c, T, W)
    for bx in fixed["conts"]:
        c.box("Cont", *bx)
    draw.grid_shapes(c, g, fixed["poly"])
    for bx in bars.values():
        c.box("Metal1", *bx)
    bad = _self_check(c, R)
    if bad and os.environ.get("KEDDUN_GEN_DEBUG"):
        c.write(f"{os.environ['KEDDUN_GEN_DEBUG']}/{name}_reject.gds")
        print(name, bad, _self_check(c, R, where=True))
    if bad:
        return None, ", ".join(sorted(set(bad)))
    c.merge()
    b = Built(c, W)
    pins.label(c, b, g, ports, bars, T)
    b.direction = {p: ("INPUT" if p in inputs else "OUTPUT") for p in ports if p not in POWER}
    b.access = {n: pins.access_points(bx) for n, bx in bars.items()}
    b.placement = P
    b.generator = "gen"
    outputs = {p for p in ports if p not in POWER and p not in inputs}
    b.antenna = antenna.areas(b, inputs, outputs)
    return b, ""


def _debug(name, spread, trim, W, bars, err):
    if os.environ.get("KEDDUN_GEN_DEBUG"):
        print(name, "spread", spread, "trim", trim, "W", W, "bars", bars, err)


def _attempt(name, ports, inputs, T, P, rows, W, activ, fixed, ny, base, trace):
    """One placement routed: the wires alone with pin bars laid over them; else the bars the
    fewest other wires come near, everything routed again around them; else bar plans chosen
    before routing. The Built, or None and the last complaint."""
    sig = [p for p in ports if p not in POWER]
    g, err = _route(T, W, ny, fixed, activ, {}, ports)
    if g is None:
        trace({}, err)
        return None, err        # pin bars only add obstacles: no plan routes what this did not
    bars = pins.fit(g, sig, W)
    if len(bars) == len(sig):
        b, err = _draw(name, ports, inputs, T, P, rows, W, fixed, g, bars)
        if b is not None:
            return b, ""
    else:
        err = "no pin bar over " + ", ".join(n for n in sig if n not in bars)
    trace({}, err)

    def around(bars):
        """Everything routed again with the bars fixed, and drawn."""
        g2, why = _route(T, W, ny, fixed, activ, bars, ports)
        if g2 is not None:
            b2, why = _draw(name, ports, inputs, T, P, rows, W, fixed, g2, bars)
            if b2 is not None:
                return b2, ""
        trace(bars, why)
        return None, why
    bars = pins.fit(g, sig, W, relaxed=True)
    plans = [bars] if len(bars) == len(sig) else []
    taken = [(net, (M1, n)) for n, net in base.occ[M1].items()]
    for bars in plans + list(pins.plans(base, fixed["terms"], taken, ports, limit=PLANS)):
        b, err = around(bars)
        if b is not None:
            return b, ""
    return None, err


def build(name: str, ports: list[str], mos: list[Mos], R) -> Built:
    """Placements in order of width (spreads, then column orders), each with the strip trims,
    until one routes; the router places the gates' poly contacts itself (a contact placed
    before routing, as route.escapes once did, walled nets in: measured, it never routed a
    placement the negotiation could not)."""
    T = template(R)
    ns, ps = place.devices(mos, R)
    candidates = place.orders(place.pair(ns, ps), set(ports), ORDERS)
    inputs = {t.g for t in mos} & set(ports)
    err = "no placement"
    for spread, cols, trim in ((s, c, t) for s in SPREADS for c in candidates for t in TRIMS):
        P = place.place([place.Column(c.g, c.n, c.p) for c in cols], T, set(ports), spread)
        W = P.width
        rows = _row_frames(T, P)
        activ, fixed, ny = _fixed(T, P, rows, W, trim)
        base = Grid(W // G + 1, ny, R, W, fixed["m1"], fixed["poly"], activ, fixed["conts"])
        base.prepare()
        for net, (layer, n) in fixed["pre"]:
            base.take(layer, n, net)
        fixed["start"] = ({k: dict(d) for k, d in base.occ.items()}, dict(base.vias))

        def trace(bars, why):
            _debug(name, spread, trim, W, bars, why)
        b, err = _attempt(name, ports, inputs, T, P, rows, W, activ, fixed, ny, base, trace)
        if b is not None:
            trace({}, f"routed (order {candidates.index(cols)})")
            return b
    raise RoutingError(f"{name}: the small-cell generator found no clean routing ({err})")


def build_filler(name: str, sites: int, R) -> Built:
    """TAP / FILLn: rails and tap rings (with Cont under each rail in every site), no devices."""
    T = template(R)
    W = sites * SITE
    c = Cell(name)
    draw.rails_and_rings(c, T, W, devices=False)
    c.merge()
    b = Built(c, W)
    b.generator = "gen"
    for net, y in (("VSS", 0), ("VDD", HEIGHT)):
        bx = (0, y - T.rail_half, W, y + T.rail_half)
        c.box("Metal1.pin", *bx)
        c.text("Metal1.text", net, W // 2, y)
        b.pins[net] = [bx]
    return b
