"""Grid router on Metal1 and GatPoly (the only layers a small cell uses), with Cont as the via,
negotiating congestion (PathFinder).

Grid: Metal1 nodes every rules.G = 0.17 um in x and y; GatPoly nodes on the same rows, half a
pitch (rules.HG) to the right, where the placer puts the gates (between the contact columns, at
the 0.51 um contacted pitch). A wire is a 0.16 um Metal1 (or 0.13 um GatPoly) square on each
node it uses, with bars between 4-neighbours of the same net, so two nets two nodes apart keep
exactly M1.b = 0.18 um (GatPoly: 0.21 >= Gat.b). Hence the one spacing rule between nets: no node
within one node (8-neighbourhood) of another net's node on the same layer. A poly contact sits on
a GatPoly node (pad 0.30 um, Cnt.d: other nets' poly and contacts keep three nodes away) and
carries Metal1 on the two Metal1 nodes either side of it (their wire covers the Cont with the
M1.c1 end caps). Fixed geometry (rails, gate poly, Activ, diffusion contacts, pin bars) blocks
nodes by measured distance. Two same-net nodes touching only at a corner would leave a 10 nm
notch: a step may not create one.

Routing (negotiate): every net is routed on the fixed geometry alone by A*, and may come too
close to other nets' wires at a price; after each round the states where two nets are too close
gain a history cost, the price grows, and every net is ripped up and routed again, until no two
nets are too close or the round count is spent. Metal2 is not offered here yet (UNMET gen-router).
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .rules import G, HG

M1, PO = "Metal1", "GatPoly"
COST = {M1: 1, PO: 1.5}
VIA_COST = 6
POWER_NETS = ("VDD", "VSS")
_FIXED_SHUT: dict = {}   # (id of a block dict, layer, net) -> (the dict, its shut nodes)
LAST_FAIL = [""]         # the net the last routing attempt could not connect (for messages)
ROUNDS = 16             # PathFinder rounds of rip-up and reroute (a count, never a clock)
PRES_START, PRES_GROW = 0.5, 1.8   # price of one too-close state, and its growth per round
STALL = 4               # rounds without fewer conflicts after which a negotiation gives up
                        # (3 lost ce2_x2; measured)
HIST_STEP = 3.0         # history cost a state gains in each round that ends with it too close
                        # (1.0 routed ce2_x2 in no placement; measured)


def rect_dist(a, b) -> float:
    """Euclidean distance between two boxes (x0, y0, x1, y1); 0 if they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def node_box(n, half):
    x, y = n[0] * G, n[1] * G
    return (x - half, y - half, x + half, y + half)


def po_box(n, half):
    """A box around GatPoly node n (half a pitch right of Metal1 node n)."""
    x, y = n[0] * G + HG, n[1] * G
    return (x - half, y - half, x + half, y + half)


def via_m1(n) -> tuple:
    """The Metal1 nodes of a poly contact on GatPoly node n: the pair left and right of it
    (their wire covers the Cont with the M1.c1 end caps on both sides)."""
    return ((n[0], n[1]), (n[0] + 1, n[1]))


@dataclass
class Grid:
    nx: int
    ny: int
    R: object
    width: int
    m1_fixed: list = field(default_factory=list)      # (net, box)
    po_fixed: list = field(default_factory=list)      # (net, box) gate poly
    activ: list = field(default_factory=list)         # box
    conts: list = field(default_factory=list)         # box (diffusion contacts)
    occ: dict = field(default_factory=lambda: {M1: {}, PO: {}})
    vias: dict = field(default_factory=dict)          # node -> net
    _m1_block: dict = field(default_factory=dict)
    _po_block: dict = field(default_factory=dict)
    _via_block: dict = field(default_factory=dict)
    _m1_near: dict = field(default_factory=dict)      # node -> own fixed Metal1 closer than M1.b

    def prepare(self):
        """Blocking sets from the fixed geometry (None in a set = blocked for every net)."""
        R = self.R
        # a shape farther in x than the largest spacing below from the widest box (the pad)
        # blocks nothing in this column: each column looks at the shapes near it only
        reach = max(R.m1_sp, R.gat_act, R.gat_sp, R.pcnt_act, R.cnt_sp) + HG
        half = max(R.pad // 2, R.m1_w // 2, R.gat_l // 2, R.cnt // 2)
        for i in range(self.nx):
            x = i * G

            def near(shapes, box=lambda t: t):
                return [t for t in shapes
                        if max(box(t)[0] - (x + half), (x - half) - box(t)[2], 0) < reach]
            m1_fixed = near(self.m1_fixed, lambda t: t[1])
            po_fixed = near(self.po_fixed, lambda t: t[1])
            activ, conts = near(self.activ), near(self.conts)
            for j in range(self.ny):
                n = (i, j)
                b1 = node_box(n, R.m1_w // 2)
                s = set()
                if x - R.m1_w // 2 < R.edge_m1 or x + R.m1_w // 2 > self.width - R.edge_m1:
                    s.add(None)
                for net, bx in m1_fixed:
                    dd = rect_dist(b1, bx)
                    if dd < R.m1_sp:
                        s.add(net)
                    if 0 < dd < R.m1_sp:
                        self._m1_near.setdefault(n, []).append((net, bx))
                self._m1_block[n] = s
                # GatPoly node i and a poly contact on it sit at x = i * G + HG
                xp = x + HG
                bp = po_box(n, R.gat_l // 2)
                s = set()
                if xp - R.gat_l // 2 < R.edge_poly or xp + R.gat_l // 2 > self.width - R.edge_poly:
                    s.add(None)
                if any(rect_dist(bp, a) < R.gat_act for a in activ):
                    s.add(None)
                for net, bx in po_fixed:
                    if rect_dist(bp, bx) < R.gat_sp:
                        s.add(net)
                self._po_block[n] = s
                pad = po_box(n, R.pad // 2)
                cb = po_box(n, R.cnt // 2)
                s = set(self._po_block[n])
                if xp - R.pad // 2 < R.edge_poly or xp + R.pad // 2 > self.width - R.edge_poly:
                    s.add(None)
                if any(rect_dist(cb, a) < R.pcnt_act or rect_dist(pad, a) < R.gat_act
                       for a in activ):
                    s.add(None)
                if any(rect_dist(cb, c) < R.cnt_sp for c in conts):
                    s.add(None)
                for net, bx in po_fixed:
                    dd = rect_dist(pad, bx)
                    if dd < R.gat_sp:
                        s.add(net)
                    if 0 < dd < R.gat_sp and (bx[0] + bx[2]) // 2 != xp:
                        s.add("!" + net)    # the pad would leave a notch beside its own gate
                self._via_block[n] = s

    def inside(self, n):
        return 0 <= n[0] < self.nx and 0 <= n[1] < self.ny

    def others(self, layer, net) -> set:
        """The nodes within one node (8-neighbourhood) of another net's node on `layer`, and on
        GatPoly those a via's pad shuts (see free()): what free() refuses for those reasons,
        found once for a search on an unchanging grid."""
        out = set()
        for (i, j), o in self.occ[layer].items():
            if o != net:
                out.update(((i - 1, j - 1), (i - 1, j), (i - 1, j + 1), (i, j - 1), (i, j),
                            (i, j + 1), (i + 1, j - 1), (i + 1, j), (i + 1, j + 1)))
        if layer == PO:
            for m, vn in self.vias.items():
                for di in range(-2, 3):
                    for dj in range(-2, 3):
                        k = (m[0] + di, m[1] + dj)
                        if vn != net or _notch(m, k):
                            out.add(k)
        return out

    def free(self, layer, n, net, pred=None, halo=None) -> bool:
        """May `net` use node n on `layer` (reached from pred)? halo: others(layer, net) of
        the grid as it is, if the caller has it."""
        if not self.inside(n):
            return False
        blk = (self._m1_block if layer == M1 else self._po_block)[n]
        if len(blk) > (net in blk):         # another net (or None) blocks it
            return False
        occ = self.occ[layer]
        i, j = n
        if layer == M1:
            # beside its own pin bar a node leaves a notch, unless it continues a wire that
            # overlaps the bar in line (the wire between fills the gap)
            h = self.R.m1_w // 2
            for fnet, bx in self._m1_near.get(n, ()):
                if fnet != net:
                    continue
                if pred is None:
                    return False
                if rect_dist(node_box(pred, h), bx) == 0:
                    continue
                nb = node_box(n, h)
                in_x = min(nb[2], bx[2]) > max(nb[0], bx[0])     # above or below the bar
                in_y = min(nb[3], bx[3]) > max(nb[1], bx[1])     # beside it
                # a wire heading at the bar in line fills the gap; one running past it does not
                if not ((in_x and pred[0] == i) or (in_y and pred[1] == j)):
                    return False
        if halo is not None:
            if n in halo:
                return False
        else:
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    o = occ.get((i + di, j + dj))
                    if o is not None and o != net:
                        return False
        if layer == PO and halo is None:
            for m, vn in self.vias.items():
                d = max(abs(m[0] - i), abs(m[1] - j))
                if d <= 2 and (vn != net or _notch(m, (i, j))):
                    return False
        # a same-net node touching n only at a corner leaves a notch
        for di in (-1, 1):
            for dj in (-1, 1):
                m = (i + di, j + dj)
                if occ.get(m) == net:
                    c1, c2 = (i, j + dj), (i + di, j)
                    if not (occ.get(c1) == net or occ.get(c2) == net or pred in (c1, c2)):
                        return False
        return True

    def search_view(self, net, halos) -> dict:
        """For one search of `net` on the grid as it is: per layer, the nodes free() would
        refuse whatever the step (off the grid, blocked, inside another net's halo), and the
        nodes whose verdict depends on the step (beside the net's own pin bar or diagonal to
        one of its nodes), for which free() is asked; every other node is free. Per layer:
        (blocked by the fixed geometry, inside another net's halo, risky)."""
        out = {}
        for layer, blocks in ((M1, self._m1_block), (PO, self._po_block)):
            # the fixed geometry's verdict per net, found once per placement (the block sets
            # are shared by every grid of one placement, see keddun.gen.cell._route)
            key = (id(blocks), layer, net)
            if key not in _FIXED_SHUT:
                if len(_FIXED_SHUT) > 512:
                    _FIXED_SHUT.clear()
                _FIXED_SHUT[key] = (blocks, {n for n, blk in blocks.items() if len(blk) > (net in blk)})
            shut = _FIXED_SHUT[key][1]
            risky = set()
            for (i, j), o in self.occ[layer].items():
                if o == net:
                    risky.update(((i - 1, j - 1), (i - 1, j + 1), (i + 1, j - 1), (i + 1, j + 1)))
            if layer == M1:
                risky.update(n for n, near in self._m1_near.items() if any(f == net for f, _ in near))
            out[layer] = (shut, halos[layer], risky)
        return out

    def via_free(self, n, net, halos=None) -> bool:
        """halos: {layer: others(layer, net)} of the grid as it is, if the caller has them."""
        if not self.inside(n):
            return False
        blk = self._via_block[n]
        if len(blk) > (net in blk):
            return False
        i, j = n
        for m in self.vias:      # pads 0.30 um: two vias closer than 3 nodes leave a notch
            if m != n and max(abs(m[0] - i), abs(m[1] - j)) <= 2:
                return False
        po = self.occ[PO]
        for di in range(-2, 3):      # the poly nodes within two nodes of the pad
            for dj in range(-2, 3):
                m = (i + di, j + dj)
                o = po.get(m)
                if o is not None and (o != net or _notch(n, m)):
                    return False
        hp, hm = (halos[PO], halos[M1]) if halos else (None, None)
        if not self.free(PO, n, net, halo=hp):
            return False
        return all(self.free(M1, m, net, halo=hm) or self.occ[M1].get(m) == net
                   for m in via_m1(n))

    def take(self, layer, n, net):
        self.occ[layer][n] = net

    def add_via(self, n, net):
        self.vias[n] = net
        self.take(PO, n, net)
        for m in via_m1(n):
            self.take(M1, m, net)


def _route_one(g: Grid, net: str, terms: list[set], cost=None) -> bool:
    """Connect the terminals (sets of (layer, node)) of one net: grow a tree by Dijkstra.
    cost: the negotiated extra cost of a state ((layer, node), or ('via', node)), see negotiate."""
    extra = cost or (lambda s: 0)
    tree = _owned(g, terms[0], net)
    if not tree:
        return False
    todo = [set(t) for t in terms[1:]]
    while todo:
        targets = {}
        for k, t in enumerate(todo):
            for s in t:
                targets[s] = k
        if any(s in tree for s in targets):
            k = next(targets[s] for s in targets if s in tree)
            tree |= _owned(g, todo.pop(k), net)
            continue
        # the grid does not change while one connection is searched: the halos and the
        # poly-contact verdicts hold for the whole search; A* towards the targets' bounding
        # box (every step costs at least 1, so the distance to it is a lower bound)
        halos = {M1: g.others(M1, net), PO: g.others(PO, net)}
        view = g.search_view(net, halos)
        nx, ny = g.nx, g.ny
        vfree: dict = {}
        tx = [s[1][0] for s in targets]
        ty = [s[1][1] for s in targets]
        x0, x1, y0, y1 = min(tx), max(tx), min(ty), max(ty)

        def h(n):
            return max(x0 - n[0], 0, n[0] - x1) + max(y0 - n[1], 0, n[1] - y1)
        dist = {s: 0 for s in tree}
        prev = {}
        heap = [(h(s[1]), 0, s) for s in sorted(tree)]
        heapq.heapify(heap)
        hit = None
        while heap:
            _, d, s = heapq.heappop(heap)
            if d > dist.get(s, 1e18):
                continue
            if s in targets:
                hit = s
                break
            layer, n = s
            steps = []
            back = _recent(prev, s) if layer == PO or g.vias else _NO_BACK
            shut, halo, risky = view[layer]
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                m = (n[0] + dx, n[1] + dy)
                if layer == PO and any(_notch(v, m) for v in back["via"]):
                    continue
                if (layer, m) in targets or (
                        0 <= m[0] < nx and 0 <= m[1] < ny and m not in shut and m not in halo
                        and (m not in risky or g.free(layer, m, net, pred=n, halo=halo))):
                    steps.append(((layer, m), COST[layer] + extra((layer, m))))
            # a poly contact on GatPoly node v joins Metal1 nodes v and v + (1, 0)
            if layer == M1:
                hops = (((n[0] - 1, n[1]), (PO, (n[0] - 1, n[1]))), (n, (PO, n)))
            else:
                hops = ((n, (M1, n)), (n, (M1, (n[0] + 1, n[1]))))
            for v, t in hops:
                if g.vias.get(v) == net:
                    steps.append((t, VIA_COST))
                    continue
                ok = vfree.get(v)
                if ok is None:
                    ok = vfree[v] = g.via_free(v, net, halos)
                if ok and not any(_notch(v, p) for p in back["poly"]):
                    steps.append((t, VIA_COST + extra(("via", v))))
            for t, c in steps:
                nd = d + c
                if nd < dist.get(t, 1e18):
                    dist[t] = nd
                    prev[t] = s
                    heapq.heappush(heap, (nd + h(t[1]), nd, t))
        if hit is None:
            return False
        k = targets[hit]
        path = [hit]
        while path[-1] not in tree:
            path.append(prev[path[-1]])
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                v = a[1] if a[0] == PO else b[1]
                g.add_via(v, net)
                tree |= {(PO, v)} | {(M1, m) for m in via_m1(v)}
        for s in path:
            g.take(s[0], s[1], net)
            tree.add(s)
        tree |= _owned(g, todo.pop(k), net)
    return True


def _halo(nodes: set, vias: set) -> dict:
    """The states one net's wires make too close for any other net: a Metal1 or GatPoly node
    within one node (8-neighbourhood) of the net's node on its layer; a GatPoly node or a via
    within two nodes of its poly-contact pad (0.30 um); a via within two nodes of its GatPoly,
    or whose Metal1 (n, n +- 1) would come within one node of its Metal1. Keys (layer, node)
    and ('via', node), values how many of the net's shapes make it so."""
    out: dict = {}

    def add(key):
        out[key] = out.get(key, 0) + 1

    for layer, (i, j) in nodes:
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                add((layer, (i + di, j + dj)))
        if layer == PO:
            for di in range(-2, 3):
                for dj in range(-2, 3):
                    add(("via", (i + di, j + dj)))
        else:                  # a via on v takes Metal1 v and v + (1, 0)
            for di in range(-2, 2):
                for dj in (-1, 0, 1):
                    add(("via", (i + di, j + dj)))
    for i, j in vias:
        for di in range(-2, 3):
            for dj in range(-2, 3):
                add((PO, (i + di, j + dj)))
                add(("via", (i + di, j + dj)))
    return out


def negotiate(fresh, nets: dict[str, list[set]], ports: set, rounds: int | None = None):
    """PathFinder (McMurchie and Ebeling): route every net on the fixed geometry alone, letting
    nets come too close to each other at a price; after each round, every state where two nets
    are too close gets a history cost, the price of closeness grows, and every net is ripped up
    and routed again in the same order, until no two nets are too close or `rounds` is spent.
    Returns the routed grid, or None (LAST_FAIL names the net that the fixed geometry walls in,
    or the nets still too close). Deterministic: fixed net order, sorted heaps, no clock."""
    rounds = ROUNDS if rounds is None else rounds
    names = sorted(nets, key=lambda n: (-len(nets[n]), n not in ports, n))
    g0 = fresh()
    hist: dict = {}
    routes: dict = {}
    halos: dict = {}           # net -> its _halo
    total: dict = {}           # the sum of every routed net's _halo
    pres = PRES_START

    def account(halo, sign):
        for k, v in halo.items():
            total[k] = total.get(k, 0) + sign * v

    bad: set = set()
    best, since = None, 0
    for _ in range(rounds):
        for net in names:
            g = fresh()
            own = halos.pop(net, {})
            account(own, -1)

            def cost(s):
                return hist.get(s, 0) + pres * total.get(s, 0)
            if not _route_one(g, net, nets[net], cost):
                LAST_FAIL[0] = net          # walled in by the fixed geometry: no price helps
                return None
            nodes = {(layer, n) for layer in (M1, PO) for n, o in g.occ[layer].items()
                     if o == net and g0.occ[layer].get(n) != net}
            vias = {n for n, o in g.vias.items() if o == net and n not in g0.vias}
            routes[net] = (nodes, vias)
            halos[net] = _halo(nodes, vias)
            account(halos[net], 1)
        bad = set()
        for net, (nodes, vias) in routes.items():
            own = halos[net]
            bad |= {s for s in nodes if total.get(s, 0) > own.get(s, 0)}
            bad |= {("via", n) for n in vias if total.get(("via", n), 0) > own.get(("via", n), 0)}
        if not bad:
            g = fresh()
            for net in names:
                nodes, vias = routes[net]
                for n in sorted(vias):
                    g.add_via(n, net)
                for layer, n in sorted(nodes):
                    g.take(layer, n, net)
            LAST_FAIL[0] = ""
            return g
        # a placement that cannot be routed shows as conflicts that stop shrinking
        if best is None or len(bad) < best:
            best, since = len(bad), 0
        else:
            since += 1
            if since >= STALL:
                break
        for s in bad:
            hist[s] = hist.get(s, 0) + HIST_STEP
        pres *= PRES_GROW
    LAST_FAIL[0] = "congestion: " + ", ".join(
        sorted(n for n, (nodes, vias) in routes.items()
               if nodes & bad or {("via", v) for v in vias} & bad))
    return None


def fill_area(g: Grid) -> bool:
    """Grow every Metal1 island below M1.d (a lone via's 3 nodes: 0.08 um^2) by a node at an end;
    False if one cannot grow."""
    need = g.R.m1_area * 1e6
    occ = g.occ[M1]
    seen = set()
    for start in sorted(occ):
        if start in seen:
            continue
        net, comp, todo = occ[start], set(), [start]
        while todo:
            n = todo.pop()
            if n in comp or occ.get(n) != net:
                continue
            comp.add(n)
            todo += [(n[0] + 1, n[1]), (n[0] - 1, n[1]), (n[0], n[1] + 1), (n[0], n[1] - 1)]
        seen |= comp
        if any(nn in POWER_NETS for nn in (net,)) or _area(comp, g.R) >= need:
            continue
        for _ in range(4):     # a node at a time, up to four
            m = next(((n, m) for n in sorted(comp, key=lambda n: (n[1], n[0]))
                      for m in ((n[0], n[1] + 1), (n[0], n[1] - 1), (n[0] + 1, n[1]),
                                (n[0] - 1, n[1]))
                      if m not in comp and g.free(M1, m, net, pred=n)), None)
            if m is None:
                return False
            g.take(M1, m[1], net)
            comp.add(m[1])
            if _area(comp, g.R) >= need:
                break
        else:
            return False
    return True


def _area(comp: set, R) -> float:
    """Area of a node set drawn as grid_shapes draws it (nodes + bars), close enough for a column."""
    w = R.m1_w
    a = len(comp) * w * w
    a += sum(w * (G - w) for n in comp if (n[0] + 1, n[1]) in comp)
    a += sum(w * (G - w) for n in comp if (n[0], n[1] + 1) in comp)
    return a


_NO_BACK = {"via": (), "poly": ()}


def _recent(prev: dict, s, depth: int = 6) -> dict:
    """Vias and poly nodes on the last few steps of the path that reaches state s."""
    out = {"via": [], "poly": []}
    for _ in range(depth):
        p = prev.get(s)
        if p is None:
            break
        if p[0] != s[0]:
            out["via"].append(s[1] if s[0] == PO else p[1])
        if s[0] == PO:
            out["poly"].append(s[1])
        s = p
    return out


def _owned(g: Grid, term: set, net: str) -> set:
    """The nodes of a reached terminal that the net already holds (a contact strip is held whole
    from the start; of a pin bar's nodes only the one the path ends on)."""
    return {s for s in term if g.occ[s[0]].get(s[1]) == net}


def _notch(v, m) -> bool:
    """An own poly node two nodes from a pad (0.30 um) leaves a 0.125 um notch beside the pad,
    unless it continues the pad's row or column (the wire between fills the gap)."""
    dx, dy = abs(v[0] - m[0]), abs(v[1] - m[1])
    return max(dx, dy) == 2 and dx != 0 and dy != 0
