"""Grid router on Metal1 and GatPoly (the only layers a small cell uses), with Cont as the via.

Grid: nodes every rules.G = 0.17 um in x and y. A wire is a 0.16 um Metal1 (or 0.13 um GatPoly)
square on each node it uses, with bars between 4-neighbours of the same net, so two nets two nodes
apart keep exactly M1.b = 0.18 um (GatPoly: 0.21 >= Gat.b). Hence the one dynamic rule: no node
within one node (8-neighbourhood) of another net's node on the same layer. A poly contact (pad
0.30 um, Cnt.d) keeps other nets' poly three nodes away and carries Metal1 on its node and the two
nodes above and below it (the Metal1 end cap over Cont, M1.c1, comes from the wire itself).
Fixed geometry (rails, gate poly, Activ, diffusion contacts) blocks nodes by measured distance.
Two same-net nodes touching only at a corner would leave a 10 nm notch: a step may not create one.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from .rules import G

M1, PO = "Metal1", "GatPoly"
COST = {M1: 1, PO: 3}
VIA_COST = 6


def rect_dist(a, b) -> float:
    """Euclidean distance between two boxes (x0, y0, x1, y1); 0 if they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def node_box(n, half):
    x, y = n[0] * G, n[1] * G
    return (x - half, y - half, x + half, y + half)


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

    def prepare(self):
        """Blocking sets from the fixed geometry (None in a set = blocked for every net)."""
        R = self.R
        for i in range(self.nx):
            for j in range(self.ny):
                n = (i, j)
                x = i * G
                b1 = node_box(n, R.m1_w // 2)
                s = set()
                if x - R.m1_w // 2 < R.edge_m1 or x + R.m1_w // 2 > self.width - R.edge_m1:
                    s.add(None)
                for net, bx in self.m1_fixed:
                    if rect_dist(b1, bx) < R.m1_sp:
                        s.add(net)
                self._m1_block[n] = s
                bp = node_box(n, R.gat_l // 2)
                s = set()
                if x - R.gat_l // 2 < R.edge_poly or x + R.gat_l // 2 > self.width - R.edge_poly:
                    s.add(None)
                if any(rect_dist(bp, a) < R.gat_act for a in self.activ):
                    s.add(None)
                for net, bx in self.po_fixed:
                    if rect_dist(bp, bx) < R.gat_sp:
                        s.add(net)
                self._po_block[n] = s
                pad = node_box(n, R.pad // 2)
                cb = node_box(n, R.cnt // 2)
                s = set(self._po_block[n])
                if x - R.pad // 2 < R.edge_poly or x + R.pad // 2 > self.width - R.edge_poly:
                    s.add(None)
                if any(rect_dist(cb, a) < R.pcnt_act or rect_dist(pad, a) < R.gat_act
                       for a in self.activ):
                    s.add(None)
                if any(rect_dist(cb, c) < R.cnt_sp for c in self.conts):
                    s.add(None)
                for net, bx in self.po_fixed:
                    if rect_dist(pad, bx) < R.gat_sp:
                        s.add(net)
                self._via_block[n] = s

    def inside(self, n):
        return 0 <= n[0] < self.nx and 0 <= n[1] < self.ny

    def free(self, layer, n, net, pred=None) -> bool:
        """May `net` use node n on `layer` (reached from pred)?"""
        if not self.inside(n):
            return False
        blk = (self._m1_block if layer == M1 else self._po_block)[n]
        if blk - {net}:
            return False
        occ = self.occ[layer]
        i, j = n
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                o = occ.get((i + di, j + dj))
                if o is not None and o != net:
                    return False
        if layer == PO:
            for m, vn in self.vias.items():
                if vn != net and max(abs(m[0] - i), abs(m[1] - j)) <= 2:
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

    def via_free(self, n, net) -> bool:
        if not self.inside(n) or self._via_block[n] - {net}:
            return False
        i, j = n
        for m in self.vias:      # pads 0.30 um: two vias closer than 3 nodes leave a notch
            if m != n and max(abs(m[0] - i), abs(m[1] - j)) <= 2:
                return False
        for m, o in self.occ[PO].items():
            if o != net and max(abs(m[0] - i), abs(m[1] - j)) <= 2:
                return False
        if not self.free(PO, n, net):
            return False
        return all(self.free(M1, (i, j + d), net) or self.occ[M1].get((i, j + d)) == net
                   for d in (-1, 0, 1))

    def take(self, layer, n, net):
        self.occ[layer][n] = net

    def add_via(self, n, net):
        self.vias[n] = net
        self.take(PO, n, net)
        for d in (-1, 0, 1):
            self.take(M1, (n[0], n[1] + d), net)


def _route_one(g: Grid, net: str, terms: list[set]) -> bool:
    """Connect the terminals (sets of (layer, node)) of one net: grow a tree by Dijkstra."""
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
        dist = {s: 0 for s in tree}
        prev = {}
        heap = [(0, s) for s in sorted(tree)]
        heapq.heapify(heap)
        hit = None
        while heap:
            d, s = heapq.heappop(heap)
            if d > dist.get(s, 1e18):
                continue
            if s in targets:
                hit = s
                break
            layer, n = s
            steps = []
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                m = (n[0] + dx, n[1] + dy)
                if (layer, m) in targets or g.free(layer, m, net, pred=n):
                    steps.append(((layer, m), COST[layer]))
            other = PO if layer == M1 else M1
            if g.vias.get(n) == net or g.via_free(n, net):
                steps.append(((other, n), VIA_COST))
            for t, c in steps:
                nd = d + c
                if nd < dist.get(t, 1e18):
                    dist[t] = nd
                    prev[t] = s
                    heapq.heappush(heap, (nd, t))
        if hit is None:
            return False
        k = targets[hit]
        path = [hit]
        while path[-1] not in tree:
            path.append(prev[path[-1]])
        for a, b in zip(path, path[1:]):
            if a[1] == b[1] and a[0] != b[0]:
                g.add_via(a[1], net)
                tree |= {(PO, a[1])} | {(M1, (a[1][0], a[1][1] + d)) for d in (-1, 0, 1)}
        for s in path:
            g.take(s[0], s[1], net)
            tree.add(s)
        tree |= _owned(g, todo.pop(k), net)
    return True


def _owned(g: Grid, term: set, net: str) -> set:
    """The nodes of a reached terminal that the net already holds (a contact strip is held whole
    from the start; of a pin bar's nodes only the one the path ends on)."""
    return {s for s in term if g.occ[s[0]].get(s[1]) == net}


def route_all(fresh, nets: dict[str, list[set]], ports: set, tries: int = 40):
    """Yield routed grids, one per net order that routes (deterministic order of orders)."""
    names = sorted(nets, key=lambda n: (-len(nets[n]), n not in ports, n))
    for order in itertools.islice(itertools.permutations(names), tries):
        g = fresh()
        if all(_route_one(g, n, nets[n]) for n in order):
            yield g
