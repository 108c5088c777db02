"""Pin access: every signal pin gets Metal1 where a Via1 fits on the block's routing grid.

An access point is a crossing of a Metal2 track (x = k * 0.48 um) and a Metal1 track
(y = k * 0.42 um) where a Via1 with the kit's Metal1 enclosures (V1.c on two sides, V1.c1 on the
other two: 0.21 x 0.29 um, either way round) lies inside the pin's Metal1. The routed wires are
0.16 um wide, so every signal pin gets a bar 0.21 um wide on one Metal2 track, long enough for two
such crossings, placed before routing (as fixed Metal1 of its net, which keeps the other nets'
wires M1.b away) and then reached by the router like any other terminal.
"""
from __future__ import annotations

import itertools

from ..layout import HEIGHT, POWER
from .route import M1, Grid, node_box, rect_dist
from .rules import G

PITCH_X, PITCH_Y = 480, 420     # the block's Metal2 / Metal1 track pitches (tech/keddun_tall_tracks.tcl)


def _beside(box, node, own: bool, R) -> bool:
    """May a bar and this Metal1 node coexist: another net's node keeps M1.b; an own node
    either keeps M1.b too or overlaps the bar by at least half a wire both ways (a node that
    only grazes the bar, or sits closer than M1.b, leaves a neck or a notch)."""
    nb = node_box(node, R.m1_w // 2)
    d = rect_dist(box, nb)
    if not own or d > 0:
        return d >= R.m1_sp
    ox = min(nb[2], box[2]) - max(nb[0], box[0])
    oy = min(nb[3], box[3]) - max(nb[1], box[1])
    return min(ox, oy) >= R.m1_w // 2


# combinations of bar options looked at per placement, a count whatever the port count: six
# options each for six signal ports (the library's small cells have at most five: 7776)
PLAN_COMBOS = 6 ** 6


def plans(g: Grid, terms: dict, pre: list, ports: list, limit: int = 12):
    """Pin bars chosen before routing: for every signal port one Metal1 bar on a Metal2 track
    (x = k * 0.48 um), 0.21 um wide (Via1 + V1.c), spanning two Metal1 tracks with the V1.c1 end
    caps: two access points in one rectangle. Yields {net: bar box} in order of preference:
    the track nearest the net's own terminals, the middle of the cell (where only the gate and
    output wires cross between the halves) first."""
    R = g.R
    half = R.m1_w // 2
    sig = [p for p in ports if p not in POWER]
    a = R.v1 // 2 + R.v1_m1
    b = R.v1 // 2 + R.v1_m1_end
    fixed = [(n, node) for n, (layer, node) in pre if layer == M1]
    opts = {}
    for net in sig:
        # next to one of the net's own terminals (a net whose terminals lie on both sides of
        # others would have its bar walled in between them)
        xs = [nd[1][0] * G for t in terms.get(net, []) for nd in t] or [g.width / 2]
        cand = []
        for k in range(1, g.width // PITCH_X + 1):
            px = k * PITCH_X
            if px - a < R.edge_m1 or px + a > g.width - R.edge_m1:
                continue
            for m in (5, 4, 6, 3, 7):
                box = (px - a, m * PITCH_Y - b, px + a, (m + 1) * PITCH_Y + b)
                if any(not _beside(box, nd, n == net, R) for n, nd in fixed):
                    continue
                cand.append((min(abs(px - x) for x in xs) + 60 * abs(m - 5), box))
        opts[net] = [bx for _, bx in sorted(cand)][:6]
    seen = 0
    for tried, combo in enumerate(itertools.product(*(range(len(opts[n])) for n in sig))):
        if tried >= PLAN_COMBOS:
            return
        boxes = {n: opts[n][k] for n, k in zip(sig, combo)}
        if any(rect_dist(boxes[x], boxes[y]) < R.m1_sp for x, y in itertools.combinations(sig, 2)):
            continue
        yield boxes
        seen += 1
        if seen >= limit:
            return


def fit(g: Grid, nets: list, width: int, relaxed: bool = False) -> dict:
    """Pin bars laid over wires already routed (the router ran without bars): for each net in
    turn, the first bar (same shape and tracks as plans()) that overlaps one of the net's Metal1
    nodes squarely, keeps M1.b from every other net's Metal1 (nodes, fixed shapes, bars chosen
    before) and leaves no notch against its own nodes. {net: box} for the nets it fits.
    relaxed: for a net where none fits, the bar over its wires that the fewest other nets'
    nodes come too close to (the wires are then routed again around it)."""
    R = g.R
    half = R.m1_w // 2
    a = R.v1 // 2 + R.v1_m1
    b = R.v1 // 2 + R.v1_m1_end
    occ = g.occ[M1]
    out: dict = {}
    for net in nets:
        own = [n for n, o in occ.items() if o == net]
        if not own:
            continue
        xs = sorted({n[0] * G for n in own})
        cand = []
        for k in range(1, width // PITCH_X + 1):
            px = k * PITCH_X
            if px - a < R.edge_m1 or px + a > width - R.edge_m1 or \
                    min(abs(px - x) for x in xs) > a + half:
                continue
            for m in range(1, HEIGHT // PITCH_Y - 1):
                cand.append((abs(m - 5), k, (px - a, m * PITCH_Y - b, px + a, (m + 1) * PITCH_Y + b)))
        best = None
        for _, _, box in sorted(cand):
            ok, touch = True, False
            near = sum(rect_dist(box, node_box(n, half)) < R.m1_sp for n, o in occ.items()
                       if o != net and o not in POWER)
            for n, o in occ.items():
                d = rect_dist(box, node_box(n, half))
                if o != net:
                    ok = d >= R.m1_sp or (relaxed and o not in POWER)
                elif d == 0:
                    nb = node_box(n, half)
                    ox = min(nb[2], box[2]) - max(nb[0], box[0])
                    oy = min(nb[3], box[3]) - max(nb[1], box[1])
                    # a node that only grazes the bar joins it through a neck thinner than M1.a
                    ok = min(ox, oy) >= half
                    touch = touch or (ok and max(ox, oy) >= 2 * half)
                else:
                    ok = d >= R.m1_sp
                if not ok:
                    break
            if ok and touch:
                ok = all(rect_dist(box, bx) >= R.m1_sp for o, bx in g.m1_fixed if o != net) and \
                    all(rect_dist(box, bx) >= R.m1_sp for bx in out.values())
            if ok and touch and not near:
                out[net] = box
                break
            if ok and touch and (best is None or near < best[0]):
                best = (near, box)
        if net not in out and best is not None and relaxed:
            out[net] = best[1]
    return out


def bar_terminal(g: Grid, net: str, box) -> set:
    """Grid nodes of `net` whose Metal1 square overlaps the bar (the router must reach one)."""
    half = g.R.m1_w // 2
    out = set()
    for i in range(g.nx):
        for j in range(g.ny):
            nb = node_box((i, j), half)
            ox = min(nb[2], box[2]) - max(nb[0], box[0])
            oy = min(nb[3], box[3]) - max(nb[1], box[1])
            # a node that only grazes the bar would join it through a neck thinner than M1.a
            if min(ox, oy) >= half and max(ox, oy) >= 2 * half and \
                    not (g._m1_block[(i, j)] - {net}):
                out.add((M1, (i, j)))
    return out


def access_points(box) -> list:
    """The (x, y) track crossings inside a bar."""
    x = (box[0] + box[2]) // 2
    return [(x, y) for y in range(0, HEIGHT + 1, PITCH_Y) if box[1] < y < box[3]]


def label(c, b, g: Grid, ports: list, got: dict, T):
    """Metal1 pin shapes and labels: the patches of each signal pin, the rails for VDD/VSS."""
    W = b.width
    for net, y in (("VSS", 0), ("VDD", HEIGHT)):
        bx = (0, y - T.rail_half, W, y + T.rail_half)
        c.box("Metal1.pin", *bx)
        c.text("Metal1.text", net, W // 2, y)
        b.pins[net] = [bx]
    for net, B in sorted(got.items()):
        c.box("Metal1.pin", *B)
        b.pins.setdefault(net, []).append(B)
    for net in b.pins:
        if net in POWER:
            continue
        B = b.pins[net][0]
        c.text("Metal1.text", net, (B[0] + B[2]) // 2, (B[1] + B[3]) // 2)
