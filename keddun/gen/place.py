"""Placement: P and N rows with shared gate columns, ordered for diffusion sharing.

Devices are paired into gate columns (the NMOS and PMOS driven by the same net share one column,
as in the kit's cells). The column order is searched exhaustively (all permutations up to
MAX_PERM columns); for each order the orientation of every device (which diffusion faces left) is
chosen by dynamic programming per row, so the search is exact for Euler-trail sharing: the cost
is the cell width the order needs, then the number of diffusion breaks.

All x positions are in half routing-grid nodes (rules.HG = 0.085 um): the diffusion contacts sit
on the Metal1 grid (even half-nodes, Metal1 node x / 2), the gates half-way between (odd
half-nodes, where the GatPoly grid lies, see route.py). A contacted shared diffusion puts the
gates six half-nodes apart (Cont to gate Cnt.f on both sides: 0.51 um), an uncontacted one four
(GatPoly space Gat.b: 0.34 um), a break twelve (Cont, Activ end, Act.b, Activ, Cont).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from .. import KeddunError
from ..layout import POWER
from ..netlist import Mos
from .rules import HG, Template, up

MAX_PERM = 8          # columns searched exhaustively (8! = 40320 orders)
STEP_CONTACT = 6      # half-nodes gate -> gate across a contacted shared diffusion
STEP_SERIES = 6       # half-nodes gate -> gate across an uncontacted one: room for both
                      # gates' poly contacts side by side in their one row (pads 0.30 + Gat.b)
STEP_BREAK = 12       # half-nodes gate -> gate across a diffusion break
TO_CONT = 3           # half-nodes gate -> its end contact


@dataclass
class Dev:
    name: str
    kind: str        # 'n' | 'p'
    g: str
    l: str           # left diffusion net
    r: str           # right diffusion net
    w: int           # nm

    def flipped(self) -> "Dev":
        return Dev(self.name, self.kind, self.g, self.r, self.l, self.w)


@dataclass
class Column:
    g: str
    n: Dev | None = None
    p: Dev | None = None
    x: int = 0       # gate centre, half-nodes (odd)


@dataclass
class Diff:
    """A diffusion region of one row: a contact column (or an uncontacted series node)."""
    row: str
    net: str
    x: int                      # half-node of its contact column (even; the midpoint if none)
    contacted: bool
    w: tuple[int, int]          # the Activ widths on its left and right (0 = row end)


@dataclass
class Placement:
    cols: list[Column]
    diffs: list[Diff] = field(default_factory=list)
    width: int = 0              # nm, a multiple of the site
    breaks: int = 0


def devices(mos: list[Mos], R) -> tuple[list[Dev], list[Dev]]:
    ns, ps = [], []
    for t in mos:
        lch = round(t.l * 1e9)
        if lch != R.gat_l:
            raise KeddunError(f"{t.name}: L={lch} nm; the generator draws only L={R.gat_l} nm")
        w = round(t.w * 1e9)
        if w % 5:
            raise KeddunError(f"{t.name}: W={w} nm is off the 5 nm grid")
        for k in range(t.ng * t.m):
            d = Dev(f"{t.name}.{k}", t.kind, t.g, t.s, t.d, w)
            (ns if t.kind == "n" else ps).append(d)
    return ns, ps


def pair(ns: list[Dev], ps: list[Dev]) -> list[Column]:
    """One column per NMOS, with a PMOS of the same gate net when there is one left."""
    cols, pool = [], list(ps)
    for n in ns:
        mate = next((p for p in pool if p.g == n.g), None)
        if mate:
            pool.remove(mate)
        cols.append(Column(n.g, n, mate))
    # the gates cross between the halves on Metal1, so an NMOS and a PMOS on different gate nets
    # may share an x column too; pair the leftovers that touch a common diffusion net first
    lone = [c for c in cols if c.p is None]
    for c in lone:
        if not pool:
            break
        mate = max(pool, key=lambda p: len({p.l, p.r} & {c.n.l, c.n.r} - set(POWER)))
        pool.remove(mate)
        c.p = mate
    return cols + [Column(p.g, None, p) for p in pool]


def _needs_contact(net: str, count: dict) -> bool:
    """A diffusion net needs a contact unless it is an internal series node seen exactly twice."""
    return net in POWER or count.get(net, 0) != 2


def _row_dp(devs: list[Dev | None], count: dict, ports: set) -> tuple[int, list]:
    """Orient every device of one row (None = empty slot) to minimise the gaps; returns
    (total gap in nodes, oriented devices). Gap between slots k-1 and k: see STEP_*."""
    INF = 10 ** 9
    # state: orientation of the last device; value (cost, choice list)
    states = {None: (0, [])}
    for d in devs:
        new = {}
        for prev, (c, ch) in states.items():
            opts = [None] if d is None else ([d] if d.l == d.r else [d, d.flipped()])
            for o in opts:
                step = 0
                if ch and ch[-1] is not None and o is not None:
                    a = ch[-1]
                    if a.r == o.l:
                        step = STEP_CONTACT if _contacted(a, o, count, ports) else STEP_SERIES
                    else:
                        step = STEP_BREAK
                elif ch and o is not None:
                    step = STEP_BREAK
                key = None if o is None else (o.l, o.r)
                cand = (c + step, ch + [o])
                if key not in new or cand[0] < new[key][0]:
                    new[key] = cand
        states = new
    best = min(states.values(), key=lambda v: v[0]) if states else (INF, [])
    return best


def net_count(cols: list[Column]) -> dict[str, int]:
    """Terminals per net (a gate counts twice: a gate net is never a bare series node)."""
    count: dict[str, int] = {}
    for c in cols:
        for d in (c.n, c.p):
            if d:
                for net in (d.l, d.r):
                    count[net] = count.get(net, 0) + 1
                count[d.g] = count.get(d.g, 0) + 2
    return count


def _spread(devs: list, count: dict) -> int:
    """Routing burden of a row: every extra contact region of a signal net must be joined
    across the wires in between (Metal1 cannot cross Metal1)."""
    seen: dict[str, int] = {}
    for k, d in enumerate(devs):
        if d is None:
            continue
        for net in (d.l, d.r):
            if net not in POWER and _needs_contact(net, count):
                seen.setdefault(net, set()).add((k, net == d.r))
    return sum(len(v) - 1 for v in seen.values())


def _span(ns: list, ps: list) -> float:
    """Sum over signal nets of the x span of their gates and diffusions (in columns): every net
    that spans other columns must cross their wires somewhere."""
    pos: dict[str, list[float]] = {}
    for row in (ns, ps):
        for k, d in enumerate(row):
            if d is None:
                continue
            pos.setdefault(d.g, []).append(k)
            pos.setdefault(d.l, []).append(k - 0.5)
            pos.setdefault(d.r, []).append(k + 0.5)
    return sum(max(v) - min(v) for n, v in pos.items() if n not in POWER)


def order(cols: list[Column], ports: set) -> list[Column]:
    return orders(cols, ports, 1)[0]


def orders(cols: list[Column], ports: set, k: int = 3) -> list[list[Column]]:
    """The k best column orders (width, routing burden, net spans), best first."""
    count = net_count(cols)
    ranked = []
    n = len(cols)
    perms = itertools.permutations(range(n)) if n <= MAX_PERM else [tuple(range(n))]
    for perm in perms:
        seq = [cols[i] for i in perm]
        if n > 1 and perm[0] > perm[-1]:
            continue                       # a mirror image costs the same
        cn, on = _row_dp([c.n for c in seq], count, ports)
        cp, op = _row_dp([c.p for c in seq], count, ports)
        key = (max(cn, cp), _spread(on, count) + _spread(op, count), _span(on, op), cn + cp)
        ranked.append((key, perm, [Column(c.g, a, b) for c, a, b in zip(seq, on, op)]))
    ranked.sort(key=lambda t: (t[0], t[1]))
    out, keys = [], set()
    for key, _, seq in ranked:
        if key in keys:
            continue            # an order that scores the same routes much the same
        keys.add(key)
        out.append(seq)
        if len(out) >= k:
            break
    return out


def _contacted(a: Dev, b: Dev, count: dict, ports: set) -> bool:
    """Shared diffusion between a and b needs a contact column (and so 4 nodes)."""
    return _needs_contact(a.r, count) or a.w != b.w or a.r in ports


def place(cols: list[Column], T: Template, ports: set, spread: int = 0) -> Placement:
    """Gate x positions (half-nodes) and the diffusion regions; spread adds nodes (two
    half-nodes each) between columns (a retry when the routing does not fit)."""
    count = net_count(cols)
    R = T.R
    # the row's end contact on an even half-node, its Activ 150 nm beyond the contact and
    # act_in from the cell edge; the first gate TO_CONT half-nodes right of it
    end = R.cnt // 2 + R.cnt_act
    c0 = -(-(T.act_in + end) // HG)
    first = c0 + c0 % 2 + TO_CONT
    last: dict = {"n": None, "p": None}        # row -> (x, dev, column index)
    diffs, breaks, x = [], 0, first
    for k, c in enumerate(cols):
        if k:
            x = cols[k - 1].x + STEP_SERIES + 2 * spread
            for row in ("n", "p"):
                d, prev = getattr(c, row), last[row]
                if d is None or prev is None:
                    continue
                px, pd, pk = prev
                if pk == k - 1 and pd.r == d.l:
                    s = STEP_CONTACT if _contacted(pd, d, count, ports) else STEP_SERIES
                else:
                    s = STEP_BREAK
                x = max(x, px + s + 2 * spread)
        c.x = x
        for row in ("n", "p"):
            d, prev = getattr(c, row), last[row]
            if d is None:
                continue
            if prev is not None and prev[2] == k - 1 and prev[1].r == d.l:
                pd = prev[1]
                con = _contacted(pd, d, count, ports)
                mid = (prev[0] + x) // 2
                diffs.append(Diff(row, d.l, mid + mid % 2 if con else mid, con, (pd.w, d.w)))
            else:
                if prev is not None:
                    diffs.append(Diff(row, prev[1].r, prev[0] + TO_CONT, True, (prev[1].w, 0)))
                    breaks += 1
                diffs.append(Diff(row, d.l, x - TO_CONT, True, (0, d.w)))
            last[row] = (x, d, k)
    for row in ("n", "p"):
        if last[row]:
            px, pd, _ = last[row]
            diffs.append(Diff(row, pd.r, px + TO_CONT, True, (pd.w, 0)))
    right = max(d.x for d in diffs) * HG + end + T.act_in
    from ..layout import SITE
    width = -(-right // SITE) * SITE
    return Placement(cols, diffs, width, breaks)
