"""Row-based layout generator for static CMOS cells on the Keddun template, and `keddun cell`.

Template (all numbers derived from the kit's DRC deck values, nothing typed by hand except the
template itself): height 5.04 um, width a multiple of the 0.48 um site, Metal1 rails VSS at y=0 and
VDD at y=H (centred on the boundary so abutted/mirrored rows share them), a continuous ptap ring
under VSS and ntap ring under VDD in every cell, NWell and pSD edges at mid-height. These cells
draw no tap-ring side bars, but abut keddun.gen cells whose side bars straddle the shared edge:
devices, poly pads and the PMOS pSD keep the edge column's distances (Rules.side_act, side_poly,
side_psd), which clear such a bar and another cell of this module alike.

Cells that one channel cannot hold (path(): more than PART_NETS signal nets, or vertical
constraint cycles that need more than DOGLEGS doglegs) are built in pieces routed over the cell
(build_partitioned, below). Cell structure, bottom to top:
  ptap ring | NMOS row (Activ bottom-aligned) | routing channel | PMOS row (top-aligned) | ntap ring
Devices are paired into gate columns (one NMOS + one PMOS on the same gate net share a poly column),
the columns ordered greedily for diffusion sharing. In the channel every signal net owns one
horizontal Metal1 track; gates reach it through a poly pad + Cont, source/drain contact strips
reach it through Via1 + a vertical Metal2 line. Power contacts go straight to their rail in Metal1.
All geometry is integer nm on the 5 nm grid; output is deterministic (no GDS timestamps).
"""
from __future__ import annotations

import bisect
import functools
import itertools
import json
import math
import os
import resource
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import KeddunError
from . import kit
from .catalog import SUPPLIES, family_of
from .netlist import Mos, parse_file

# kit layers (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "prBoundary": (189, 4),
}

# horizontal channel tracks, in order of preference (pins only on Metal1)
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")

BUDGET = [3000]   # router search nodes per placement attempt
HEIGHT = 5040     # template (keddun.tech.Template): 12 tracks x 0.42 um
SITE = 480
GRID = 5
POWER = ("VDD", "VSS")
# Rail keep-out: no metal above Metal1 within this distance (nm) of a rail's centre line (VSS at
# y=0, VDD at y=HEIGHT). A block's strap PDN drops via stacks (Via1..TopVia1 with Metal2..Metal5
# pads as tall as the 0.40 um rail) anywhere on a rail; a cell's Metal2 0.055-0.32 um from the
# centre gave kit-DRC errors and a stack on a dice_x1 Metal2 shorted a storage node to VDD.
RAIL_KEEPOUT = 500
# A cell whose over-the-cell nets need more Metal4 tracks than fit outside that keep-out (10 at
# the minimum pitch) is drawn again with this one (11 tracks): its metal then still clears a
# vertically abutted cell's (M2.b/M3.b/M4.b across the shared rail), but a strap stack may not
# land on its rails, and flow.merge_lef refuses it in a strap-PDN block (UNMET.md rail-keepout)
RAIL_KEEPOUT_TIGHT = 250
UPPER_METALS = ("Metal2", "Metal3", "Metal4")


@contextmanager
def keepout(nm: int):
    """Draw with another rail keep-out (module-wide: every router function reads it)."""
    global RAIL_KEEPOUT
    old, RAIL_KEEPOUT = RAIL_KEEPOUT, nm
    try:
        yield
    finally:
        RAIL_KEEPOUT = old


def in_keepout(layer: str, bx) -> bool:
    """A box (x0, y0, x1, y1, nm) of a metal above Metal1 that reaches into a rail keep-out."""
    return layer in UPPER_METALS and (bx[1] < RAIL_KEEPOUT or bx[3] > HEIGHT - RAIL_KEEPOUT)


def keepout_violations(cell: "Cell") -> list[str]:
    """Drawn Metal2..Metal4 of a finished cell inside a rail keep-out, read from its shapes."""
    out = []
    for lname in UPPER_METALS:
        reg = db.Region(cell.top.begin_shapes_rec(cell.li[lname])).merged()
        for poly in reg.each():
            bb = poly.bbox()
            if in_keepout(lname, (bb.left, bb.bottom, bb.right, bb.top)):
                out.append(f"{cell.top.name}: {lname} at ({bb.left / 1000:.3f} {bb.bottom / 1000:.3f} "
                           f"{bb.right / 1000:.3f} {bb.top / 1000:.3f}) within "
                           f"{RAIL_KEEPOUT / 1000:.2f} um of a rail's centre")
    return out


def load_rules(pdk_root=None) -> dict[str, float]:
    """The kit's DRC rule values (um) from sg13g2_tech_default.json ["drc_rules"].

    keddun.tech.load_rules reads the same deck but keeps only the rules the router needs;
    the template needs well/implant/enclosure rules too, so read the whole table here."""
    p = kit.kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", pdk_root)
    out = {}
    for k, v in json.loads(p.read_text())["drc_rules"].items():
        try:
            out[k] = float(v)
        except (TypeError, ValueError):
            pass
    return out


def _up(v: float) -> int:
    """um -> nm, rounded up to the manufacturing grid (a rule is a minimum)."""
    n = round(v * 1000)
    return -(-n // GRID) * GRID


class Rules:
    """Derived template dimensions (nm). Every number comes from the deck."""

    def __init__(self, r: dict[str, float]):
        g = lambda k: _up(r[k])
        self.raw = r
        self.gat_l = g("Gat_a")                 # 1.2 V channel length we draw
        self.gat_sp = g("Gat_b")
        self.gat_end = g("Gat_c")               # poly end cap over Activ
        self.gat_act = g("Gat_d")
        self.act_sp = g("Act_b")
        self.act_ext = g("Act_c")               # Activ beyond gate without contact
        self.cnt = g("Cnt_a")
        self.cnt_sp = g("Cnt_b")
        self.cnt_act = g("Cnt_c")               # Activ enclosure of Cont
        self.cnt_poly = g("Cnt_d")              # GatPoly enclosure of Cont
        self.pcnt_act = g("Cnt_e")              # Cont on poly to Activ
        self.cnt_gat = g("Cnt_f")               # Cont on Activ to gate
        self.cnt_g1 = g("Cnt_g1")
        self.cnt_g2 = g("Cnt_g2")
        self.m1_w = g("M1_a")
        self.m1_sp = g("M1_b")
        self.m1_end = g("M1_c1")
        self.m1_wide_sp = g("M1_e")
        self.m1_area = r["M1_d"]
        self.v1 = g("V1_a")
        self.v1_sp = g("V1_b")
        self.v1_m1 = g("V1_c")
        self.v1_m1_end = g("V1_c1")
        self.m2_w = g("Mn_a")
        self.m2_sp = g("Mn_b")
        self.v1_m2 = g("Mn_c")
        # M2.c1 (Metal2 end-cap over Via1) is not in the json table; the maximal deck uses the
        # same value as V1.c1, the Metal1 end-cap over Via1
        self.v1_m2_end = g("V1_c1")
        self.m2_area = r["Mn_d"]
        self.nw_enc_p = g("NW_c")               # NWell enclosure of P+Activ
        self.nw_sp_n = g("NW_d")                # NWell space to N+Activ
        self.nw_enc_tap = g("NW_e")             # NWell enclosure of ntap
        self.psd_enc_p = g("pSD_c")             # pSD enclosure of P+Activ in NWell
        self.psd_enc_ptap = g("pSD_c1")
        self.psd_sp_ntap = g("pSD_d1")
        self.psd_enc_pgate = g("pSD_i")
        self.psd_sp_ngate = g("pSD_j")
        self.psd_area = r["pSD_k"]
        # --- template derived ---
        self.tap_half = self.cnt // 2 + self.cnt_act            # tap Activ half height
        # rail: covers the tap contacts with the Metal1 end-cap margin on both sides
        self.rail_half = self.tap_half + self.m1_end
        self.mid = HEIGHT // 2
        psd_bot_top = max(self.tap_half + self.psd_enc_ptap, self.cnt // 2 + self.cnt_g2)
        self.psd_bot_top = psd_bot_top
        self.n_y0 = psd_bot_top + self.psd_sp_ngate                  # NMOS Activ bottom
        self.n_ymax = self.mid - max(self.nw_sp_n, self.psd_sp_ngate)  # NMOS Activ top limit
        self.p_ymin = self.mid + max(self.nw_enc_p, self.psd_enc_p, self.psd_enc_pgate)
        self.psd_top = HEIGHT - max(self.tap_half + self.psd_sp_ntap, self.cnt // 2 + self.cnt_g1)
        self.p_y1 = self.psd_top - max(self.psd_enc_pgate, self.psd_enc_p)  # PMOS Activ top
        # horizontal
        self.edge_act = _grid_up(self.act_sp / 2)
        self.edge_m1 = _grid_up(self.m1_sp / 2)
        self.edge_m2 = _grid_up(self.m2_sp / 2)
        self.edge_poly = _grid_up(self.gat_sp / 2)
        # --- the edge column every cell shares with its neighbour (issue 22). A keddun.gen cell
        # draws its tap rings' side bars centred on its edges (an ntap bar in the top half under
        # NWell, a ptap bar in pSD in the bottom half), so two abutted cells share one bar and
        # every cell, gen or this module's, keeps its devices clear of a neighbour's bar:
        self.bar_half = _grid_up(r["Act_a"] * 1000 / 2)          # side bar Activ: Act.a wide
        # the ptap bar's pSD band, symmetric about the edge: pSD.a wide, pSD.c1 around the bar
        self.band_half = max(_grid_up(r["pSD_a"] * 1000 / 2), self.bar_half + self.psd_enc_ptap)
        # a PMOS pSD starts this far inside an edge: pSD.b from the neighbour's PMOS pSD (kept
        # as far from its side), pSD.d1 from the ntap bar
        self.side_psd = max(_grid_up(g("pSD_b") / 2), self.bar_half + self.psd_sp_ntap)
        # device Activ this far inside an edge: Act.b from the bar, pSD.d from the ptap band
        # (NMOS), pSD.c inside the PMOS pSD (PMOS)
        self.side_act = max(self.bar_half + self.act_sp, self.band_half + g("pSD_d"),
                            self.side_psd + self.psd_enc_p)
        # a poly pad (GatPoly + Cont) this far inside an edge: Gat.d from the bar's Activ, and
        # Cnt.e (its Cont to Activ) less the pad's Cnt.d enclosure; Gat.b / 2 to the neighbour's
        self.side_poly = max(self.bar_half + self.gat_act,
                             self.bar_half + self.pcnt_act - self.cnt_poly, self.edge_poly)
        self.ext_c = self.cnt_gat + self.cnt + self.cnt_act      # Activ beyond gate with contact
        self.pad = self.cnt + 2 * self.cnt_poly                  # poly pad square
        self.pitch_contacted = self.gat_l + 2 * self.cnt_gat + self.cnt
        self.pitch_min = max(self.pad + self.gat_sp, self.gat_l + self.gat_sp)
        # channel wires
        self.trk_w = max(self.v1 + 2 * self.v1_m1, self.cnt, self.m1_w)
        self.trk_pitch = self.trk_w + self.m1_sp
        self.strip_w = max(self.v1 + 2 * self.v1_m1, self.cnt, self.m1_w)   # M1 over S/D contacts
        self.m2_line = max(self.v1 + 2 * self.v1_m2, self.m2_w)
        self.m2_pitch = self.m2_line + self.m2_sp
        # Metal3 channel tracks (Metaln rules) over Via2 (Vian rules); the deck's M3.c1/V2.c1
        # end caps are not in the json table, the maximal deck uses the V1.c1 value
        self.v2 = g("Vn_a")
        self.v2_sp = g("Vn_b")
        self.v2_m3_end = g("V1_c1")
        self.m3_line = max(self.v2 + 2 * g("Vn_c"), self.m2_w)
        self.m3_pitch = self.m3_line + self.m2_sp
        self.m3_area = r["Mn_d"]


def _min_len(x0, x1, area, w, W, edge):
    """Stretch a horizontal wire [x0, x1] of width w to the layer's minimum area, in the cell."""
    minlen = _grid_up(area * 1e6 / w)
    if x1 - x0 < minlen:
        grow = minlen - (x1 - x0)
        x0 -= grow // 2
        x1 += grow - grow // 2
    x0, x1 = x0 // GRID * GRID, _grid_up(x1)
    if x0 < edge:
        x1 += edge - x0
        x0 = edge
    if x1 > W - edge:
        x0 -= x1 - (W - edge)
        x1 = W - edge
    return x0, x1


def _grid_up(n) -> int:
    n = int(-(-n // 1))
    return -(-n // GRID) * GRID


def _snap(n) -> int:
    """Centre coordinates: nearest grid point (half sizes are on grid, so edges stay on grid)."""
    return int(round(n / GRID)) * GRID


# ---------------------------------------------------------------- placement

@dataclass
class Dev:
    name: str
    kind: str
    g: str
    l: str          # left diffusion net
    r: str          # right diffusion net
    w: int          # nm
    lch: int


@dataclass
class Column:
    g: str
    n: Dev | None = None
    p: Dev | None = None
    x: int = 0


def _devices(mos: list[Mos], R: Rules, fold: dict | None = None) -> tuple[list[Dev], list[Dev]]:
    """One Dev per finger. fold = {'n'|'p': max width nm}: wider devices are split into equal
    parallel fingers (on the grid) to leave the routing channel more height."""
    ns, ps = [], []
    for t in mos:
        lch = round(t.l * 1e9)
        if lch != R.gat_l:
            raise KeddunError(f"{t.name}: L={lch} nm; the generator draws only L={R.gat_l} nm")
        w = round(t.w * 1e9)
        nf = 1
        lim = (fold or {}).get(t.kind)
        if lim and w > lim:
            nf = -(-w // lim)
            while nf > 1 and ((w // nf) % GRID or w % nf or w // nf < R.cnt + 2 * R.cnt_act):
                nf -= 1
        for k in range(t.ng * t.m * nf):
            d = Dev(f"{t.name}.{k}", t.kind, t.g, t.s, t.d, w // nf, lch)
            (ns if t.kind == "n" else ps).append(d)
    return ns, ps


def _pair(ns: list[Dev], ps: list[Dev]) -> list[Column]:
    cols: list[Column] = []
    pool = list(ps)
    for n in ns:
        mate = next((p for p in pool if p.g == n.g), None)
        if mate:
            pool.remove(mate)
        cols.append(Column(n.g, n, mate))
    cols += [Column(p.g, None, p) for p in pool]
    return cols


def _flip(d: Dev | None) -> Dev | None:
    return None if d is None else Dev(d.name, d.kind, d.g, d.r, d.l, d.w, d.lch)


def _shares(a: Dev | None, b: Dev | None) -> int:
    return 1 if (a and b and a.r == b.l) else 0


def _order(cols: list[Column]) -> list[Column]:
    """Greedy Euler-like ordering: from every start/orientation, chain columns that share
    diffusion (score 2 per shared row, penalty for a break); keep the best chain. Deterministic."""
    def variants(c):
        out = [Column(c.g, c.n, c.p)]
        out.append(Column(c.g, _flip(c.n), _flip(c.p)))
        return out

    def breaks(seq):
        b = 0
        for row in ("n", "p"):
            devs = [getattr(c, row) for c in seq if getattr(c, row)]
            b += sum(1 for a, c in zip(devs, devs[1:]) if a.r != c.l)
        return b

    best = None
    n = len(cols)
    for s in range(n):
        for v0 in variants(cols[s]):
            seq, left = [v0], [c for i, c in enumerate(cols) if i != s]
            while left:
                last_n = next((c.n for c in reversed(seq) if c.n), None)
                last_p = next((c.p for c in reversed(seq) if c.p), None)
                cand = []
                for i, c in enumerate(left):
                    for v in variants(c):
                        sc = 0
                        if v.n and last_n:
                            sc += 2 if last_n.r == v.n.l else -1
                        if v.p and last_p:
                            sc += 2 if last_p.r == v.p.l else -1
                        cand.append((-sc, i, v))
                cand.sort(key=lambda t: (t[0], t[1]))
                _, i, v = cand[0]
                seq.append(v)
                left.pop(i)
            key = breaks(seq)
            if best is None or key < best[0]:
                best = (key, seq)
    return best[1] if best else []


def _place(cols: list[Column], R: Rules, needs_contact, sides=(True, True)) -> int:
    """Set gate centres c.x left to right; return the right edge the cell must reach.

    sides (left, right): True where the edge is a cell edge, which a keddun.gen neighbour's
    tap-ring side bar straddles: device Activ keeps R.side_act and poly pads R.side_poly from
    it; False where it only meets another piece of the same cell (build_partitioned): Act.b / 2
    and Gat.b / 2 then, as the piece beyond keeps the same."""
    act = [R.side_act if s else R.edge_act for s in sides]
    poly = [R.side_poly if s else R.edge_poly for s in sides]
    last = {"n": None, "p": None}     # row -> (x, dev)
    prev_x = None
    for c in cols:
        x = 0 if prev_x is None else prev_x + R.pitch_min
        for row in ("n", "p"):
            d = getattr(c, row)
            if d is None:
                continue
            if last[row] is None:
                x = max(x, act[0] + R.ext_c + R.gat_l // 2)
            else:
                px, pd = last[row]
                if pd.r == d.l:
                    need = R.pitch_contacted if needs_contact(d.l, row) else R.gat_l + R.gat_sp
                    if pd.w != d.w:   # Activ steps between gates: both sides keep Act.c
                        need = max(need, R.gat_l + 2 * R.act_ext)
                else:
                    need = R.gat_l + 2 * R.ext_c + R.act_sp
                x = max(x, px + need)
        x = _grid_up(max(x, poly[0] + R.pad // 2))
        for row in ("n", "p"):
            if getattr(c, row):
                last[row] = (x, getattr(c, row))
        c.x = x
        prev_x = x
    right = 0
    for row in ("n", "p"):
        if last[row]:
            right = max(right, last[row][0] + R.gat_l // 2 + R.ext_c + act[1])
    if cols:
        right = max(right, cols[-1].x + R.pad // 2 + poly[1])
    return right


def _spans(cols: list[Column]) -> dict[str, tuple[int, int]]:
    sp: dict[str, list[int]] = {}
    for c in cols:
        sp.setdefault(c.g, []).append(c.x)
        for d in (c.n, c.p):
            if d:
                for n in (d.l, d.r):
                    if n not in POWER:
                        sp.setdefault(n, []).append(c.x)
    return {n: (min(v), max(v)) for n, v in sp.items()}


def _cost(cols, R, needs_contact) -> float:
    right = _place(cols, R, needs_contact)
    spans = _spans(cols)
    dens = max((sum(1 for a, b in spans.values() if a <= c.x <= b) for c in cols), default=0)
    return right + 600 * dens + 0.1 * sum(b - a for a, b in spans.values())


def _optimize(cols: list[Column], R: Rules, needs_contact, iters: int = 6000,
              seed: int = 0) -> list[Column]:
    """Anneal the column order (swap, segment reversal, flip) for width + channel density.
    Fixed seed: the same netlist always gives the same placement."""
    import math
    import random
    if len(cols) < 3:
        return cols
    rng = random.Random(len(cols) * 7919 + seed)
    cur = list(cols)
    cur_c = _cost(cur, R, needs_contact)
    best, best_c = list(cur), cur_c
    t0 = 400.0
    for k in range(iters):
        t = t0 * (1 - k / iters) + 1
        cand = list(cur)
        i, j = sorted(rng.sample(range(len(cand)), 2))
        mv = rng.random()
        if mv < 0.4:
            cand[i], cand[j] = cand[j], cand[i]
        elif mv < 0.8:
            seg = [Column(c.g, _flip(c.n), _flip(c.p)) for c in reversed(cand[i:j + 1])]
            cand[i:j + 1] = seg
        else:
            c = cand[i]
            cand[i] = Column(c.g, _flip(c.n), _flip(c.p))
        cc = _cost(cand, R, needs_contact)
        if cc <= cur_c or rng.random() < math.exp((cur_c - cc) / t):
            cur, cur_c = cand, cc
            if cc < best_c:
                best, best_c = list(cand), cc
    _place(best, R, needs_contact)
    return best


# the anneal's answers in this process: a partitioned cell lays the same piece out again (its
# second piece size, its second rail keep-out), and the anneal depends on nothing else
_PLACEMENTS: dict = {}


def _placement(cols: list[Column], R: Rules, needs_contact, seed: int, ports) -> list[Column]:
    """_optimize(cols, ...) for these columns, ports (needs_contact reads nothing else) and
    seed, annealed once per process; a fresh copy each time (the caller moves the columns)."""
    dev = lambda d: None if d is None else (d.name, d.kind, d.g, d.l, d.r, d.w, d.lch)
    key = (tuple((c.g, dev(c.n), dev(c.p)) for c in cols), tuple(ports), seed,
           tuple(sorted((k, v) for k, v in vars(R).items() if isinstance(v, int))))
    if key not in _PLACEMENTS:
        _PLACEMENTS[key] = _optimize(cols, R, needs_contact, seed=seed)
    return [Column(c.g, c.n, c.p, c.x) for c in _PLACEMENTS[key]]


# ---------------------------------------------------------------- geometry

class Cell:
    def __init__(self, name: str):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.top.shapes(self.li[layer]).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    def cbox(self, layer, cx, cy, wx, wy):
        self.box(layer, cx - wx // 2, cy - wy // 2, cx + wx - wx // 2, cy + wy - wy // 2)

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(db.Text(s, db.Trans(int(x), int(y))))

    def merge(self):
        """Merge each drawing layer so output is canonical (and equal inputs -> equal bytes)."""
        for k, li in self.li.items():
            if k.endswith(".text"):
                continue
            sh = self.top.shapes(li)
            reg = db.Region(sh)
            reg.merge()
            sh.clear()
            for p in sorted(reg.each(), key=lambda p: (p.bbox().bottom, p.bbox().left, str(p))):
                sh.insert(p)

    def write(self, path):
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        self.ly.write(str(path), opt)


def template(c: Cell, R: Rules, width: int, contacts: bool = True):
    """Rails, tap strips under them, wells, implant, boundary: what every cell has. The PMOS pSD
    stops R.side_psd inside the edges (see Rules.side_psd)."""
    W = width
    H = HEIGHT
    c.box("prBoundary", 0, 0, W, H)
    for y in (0, H):
        c.box("Activ", 0, y - R.tap_half, W, y + R.tap_half)
        c.box("Metal1", 0, y - R.rail_half, W, y + R.rail_half)
        if contacts:
            for k in range(W // SITE):
                c.cbox("Cont", k * SITE + SITE // 2, y, R.cnt, R.cnt)
    # ptap: pSD over the VSS ring (P+ Activ); ntap is Activ without pSD under NWell.
    # The rail band reaches as far past the edge as a keddun.gen neighbour's ptap side band
    # (R.band_half), so the two meet without a step.
    ext = R.band_half
    # the ptap pSD must meet the minimum pSD area even in a one-site cell: widen it sideways,
    # over the neighbours' own ptap pSD band. Never downwards: below the rail sits a mirrored
    # row's NMOS, and its gates need pSD.j from exactly the band every cell draws.
    bot = R.psd_bot_top
    ext_b = max(ext, _grid_up((R.psd_area * 1e6 / (2 * bot) - W) / 2))
    c.box("pSD", -ext_b, -bot, W + ext_b, R.psd_bot_top)
    # the PMOS pSD stops R.side_psd inside each edge (it no longer merges with the
    # neighbour's: a gen neighbour's ntap side bar sits on the edge between them). A one-site
    # filler has no room for pSD.a between the two keep-outs, and no PMOS: it draws none.
    if W - 2 * R.side_psd >= _up(R.raw["pSD_a"]):
        c.box("pSD", R.side_psd, R.mid, W - R.side_psd, R.psd_top)
    c.box("NWell", -R.nw_enc_tap, R.mid, W + R.nw_enc_tap, H + R.tap_half + R.nw_enc_tap)


def _contact_ys(y0, y1, R: Rules) -> list[int]:
    """Centres of a Cont column inside Activ span [y0, y1]."""
    lo, hi = y0 + R.cnt_act, y1 - R.cnt_act
    if hi - lo < R.cnt:
        raise KeddunError(f"Activ {y1 - y0} nm too narrow for a contact")
    n = (hi - lo - R.cnt) // (R.cnt + R.cnt_sp) + 1
    span = n * R.cnt + (n - 1) * R.cnt_sp
    start = lo + (hi - lo - span) // 2
    start = start // GRID * GRID
    return [start + R.cnt // 2 + i * (R.cnt + R.cnt_sp) for i in range(n)]


@dataclass
class Region:
    """A diffusion region between (or beside) gates in one row."""
    row: str
    net: str
    x: int              # centre
    contacted: bool
    y0: int = 0
    y1: int = 0


@dataclass
class Built:
    cell: Cell
    width: int
    pins: dict = field(default_factory=dict)     # net -> list of (layer, box) on Metal1
    obs: list = field(default_factory=list)
    folded: bool = False        # devices split into fingers: LVS must combine parallel devices
    direction: dict = field(default_factory=dict)   # port -> LEF DIRECTION
    tracks: dict = field(default_factory=dict)      # net -> (layer, box) of its channel track
    landing: dict = field(default_factory=dict)     # input -> (Via1, M1 pad, M2 pad, M2 wire) kept free
    path: str = ""              # how it was laid out: gen, flat or partitioned (see path())


class RoutingError(KeddunError):
    pass


def build(name: str, ports: list[str], mos: list[Mos], R: Rules, attempts: int = 4,
          leaf: bool = False, ygrid=(), access=None, sides=(True, True)) -> Built:
    """Lay out a cell; if the channel cannot be routed, try other placements (fixed seeds).

    A whole cell whose routing failed where inputs' Via1 landings refused track options (see
    _build_once) is tried again with an empty site on its right, then on its left, then on
    both sides: room for a pin's Metal1 track to reach past the last Metal2 lines."""
    err = None
    # first as drawn; then with wide devices folded into fingers (a taller channel). A whole
    # cell whose crossings folding removes is folded first (fold_first: rfc, whose 4 unfolded
    # attempts never routed); the pieces of a partitioned cell keep the plain order
    plans = [(seed, None, 0) for seed in range(attempts)] + \
            [(seed, FOLD, 0) for seed in range(attempts)]
    if not leaf and fold_first(mos, ports, R):
        plans = plans[attempts:] + plans[:attempts]
    tried, landing = 0, False
    for extra in ((0, 0),) + (() if leaf else PIN_ROOM):
        if extra != (0, 0) and not landing:
            break
        for seed, fold, _ in plans:
            tried += 1
            try:
                b = _build_once(name, ports, mos, R, seed, fold, leaf, ygrid, access, extra,
                                sides)
                b.folded = fold is not None and b.folded
                return b
            except RoutingError as e:
                err = e
                landing = landing or getattr(e, "landing", False)
    raise RoutingError(f"{err} after {tried} placements")


# empty sites (left, right) a whole cell may add for its input pins' Via1 landings (build)
PIN_ROOM = ((0, 1), (1, 0), (1, 1))


# folding limits (nm) for the second round of attempts: half the template's PMOS row
FOLD = {"p": 600, "n": 400}


def _build_once(name: str, ports: list[str], mos: list[Mos], R: Rules, seed: int,
                fold: dict | None = None, leaf: bool = False, ygrid=(), access=None,
                extra: tuple[int, int] = (0, 0), sides=(True, True)) -> Built:
    """sides: which edges are cell edges (see _place).

    leaf=True: a piece of a partitioned cell (see build_partitioned): channel tracks on
    Metal1 only and no Metal3 doglegs, so Metal3 above the piece stays free for the
    inter-piece routing.

    access: the input pins that must keep a Via1 landing for the block router (default: every
    input port of a whole cell; none for a piece unless given). Of these, each net that only
    drives gates (no Metal2 of its own in the pin) gets a Metal1 track, and on it (or on a
    Metal1 extension of it) one Via1 position on the 0.24 um Metal2 track grid whose Via1,
    Metal1 pad, Metal2 pad and Metal2 wire to the cell edge keep their spacing from every other
    net's Metal1 and from all Metal2 and Via1 of the cell (see _landing); the router drops a
    track option that would take the last such position, and backtracks."""
    ns, ps = _devices(mos, R, fold)
    folded = len(ns) + len(ps) != sum(t.ng * t.m for t in mos)
    for d in ns + ps:
        if d.g in POWER:
            raise KeddunError(f"{d.name}: gate on {d.g}; tie cells must drive gates through a device")
    cols = _order(_pair(ns, ps))
    # net usage, to find internal series nodes that need no contact
    use: dict[str, int] = {}
    for d in ns + ps:
        for n in (d.l, d.r, d.g):
            use[n] = use.get(n, 0) + 1
    gates = {d.g for d in ns + ps}

    def needs_contact(net, row):
        if net in POWER or net in ports or net in gates:
            return True
        return use.get(net, 0) != 2 or any(net in (d.l, d.r) for d in (ps if row == "n" else ns))

    cols = _placement(cols, R, needs_contact, seed, ports)
    right = _place(cols, R, needs_contact, sides)
    W = max(SITE, -(-right // SITE) * SITE)
    # centre the devices in the cell
    shift = (_snap((W - right) / 2) if cols else 0) + extra[0] * SITE
    W += (extra[0] + extra[1]) * SITE
    for c in cols:
        c.x += shift

    cell = Cell(name)
    template(cell, R, W)
    b = Built(cell, W, folded=folded)
    sig = [p for p in ports if p not in POWER]

    # ---- diffusion rows and regions
    regions: list[Region] = []
    wmax = {"n": max([d.w for d in ns] or [0]), "p": max([d.w for d in ps] or [0])}
    if R.n_y0 + wmax["n"] > R.n_ymax or R.p_y1 - wmax["p"] < R.p_ymin:
        raise KeddunError(f"{name}: device wider than the template row "
                          f"(N <= {R.n_ymax - R.n_y0} nm, P <= {R.p_y1 - R.p_ymin} nm)")

    def yspan(row, w):
        return (R.n_y0, R.n_y0 + w) if row == "n" else (R.p_y1 - w, R.p_y1)

    for row in ("n", "p"):
        seq = [(c.x, getattr(c, row)) for c in cols if getattr(c, row)]
        for i, (x, d) in enumerate(seq):
            y0, y1 = yspan(row, d.w)
            hl = R.gat_l // 2
            # left edge of this device's Activ
            if i > 0 and seq[i - 1][1].r == d.l:
                px = seq[i - 1][0]
                xl = _snap((px + x) / 2)
            else:
                xl = x - hl - R.ext_c
                regions.append(Region(row, d.l, x - hl - R.cnt_gat - R.cnt // 2, True, y0, y1))
            if i + 1 < len(seq) and seq[i + 1][1].l == d.r:
                nx = seq[i + 1][0]
                xr = _snap((nx + x) / 2)
                cont = needs_contact(d.r, row)
                regions.append(Region(row, d.r, _snap((nx + x) / 2), cont,
                                      *yspan(row, min(d.w, seq[i + 1][1].w))))
            else:
                xr = x + hl + R.ext_c
                regions.append(Region(row, d.r, x + hl + R.cnt_gat + R.cnt // 2, True, y0, y1))
            cell.box("Activ", xl, y0, xr, y1)
            # gate poly with end caps
            cell.box("GatPoly", x - hl, y0 - R.gat_end, x + R.gat_l - hl, y1 + R.gat_end)

    # ---- contacts and Metal1 strips
    terms: dict[str, list[tuple[str, int, int]]] = {}   # net -> (kind, x, y_end) kind 'n','p','g'
    strips = []                                          # signal strips: (row, x, y0, y1)
    strip_boxes, strip_vias = [], []
    for rg in regions:
        if not rg.contacted:
            continue
        ys = _contact_ys(rg.y0, rg.y1, R)
        for y in ys:
            cell.cbox("Cont", rg.x, y, R.cnt, R.cnt)
        sy0, sy1 = ys[0] - R.cnt // 2 - R.m1_end, ys[-1] + R.cnt // 2 + R.m1_end
        if rg.net == "VSS" and rg.row == "n":
            cell.box("Metal1", rg.x - R.strip_w // 2, 0, rg.x + R.strip_w - R.strip_w // 2, sy1)
            continue
        if rg.net == "VDD" and rg.row == "p":
            cell.box("Metal1", rg.x - R.strip_w // 2, sy0, rg.x + R.strip_w - R.strip_w // 2, HEIGHT)
            continue
        if rg.net in POWER:
            raise KeddunError(f"{name}: {rg.net} on the {rg.row.upper()}MOS row is not supported")
        # via at the channel end of the strip
        vy = ys[-1] if rg.row == "n" else ys[0]
        # the via's Metal2 (and a Metal3 dogleg's Via2/Metal3) end caps stay out of the rail
        # keep-out: a short strip grows towards the channel to carry the via
        if rg.row == "n":
            vy = max(vy, RAIL_KEEPOUT + R.v1 // 2 + max(R.v1_m2_end, R.v2_m3_end))
        else:
            vy = min(vy, HEIGHT - RAIL_KEEPOUT - (R.v1 - R.v1 // 2) - max(R.v1_m2_end, R.v2_m3_end))
        vy0 = vy - R.v1 // 2
        sy0 = min(sy0, vy0 - R.v1_m1_end)
        sy1 = max(sy1, vy0 + R.v1 + R.v1_m1_end)
        minlen = _grid_up(R.m1_area * 1e6 / R.strip_w)
        if sy1 - sy0 < minlen:
            # Metal1 minimum area: grow away from the channel as far as the rail allows,
            # the rest towards the channel (the tracks keep clear of the strip ends below)
            grow = minlen - (sy1 - sy0)
            if rg.row == "n":
                room = max(0, sy0 - (R.rail_half + R.m1_wide_sp))
                sy0 -= min(room, grow)
                sy1 += grow - min(room, grow)
            else:
                room = max(0, HEIGHT - R.rail_half - R.m1_wide_sp - sy1)
                sy1 += min(room, grow)
                sy0 -= grow - min(room, grow)
        cell.box("Metal1", rg.x - R.strip_w // 2, sy0, rg.x + R.strip_w - R.strip_w // 2, sy1)
        cell.cbox("Via1", rg.x, vy, R.v1, R.v1)
        terms.setdefault(rg.net, []).append((rg.row, rg.x, vy))
        b.obs.append((rg.x - R.strip_w // 2, sy0, rg.x + R.strip_w - R.strip_w // 2, sy1))
        strips.append((rg.row, rg.x, sy0, sy1))
        strip_boxes.append((rg.net, (rg.x - R.strip_w // 2, sy0, rg.x + R.strip_w - R.strip_w // 2, sy1)))
        strip_vias.append((rg.net, (rg.x - R.v1 // 2, vy - R.v1 // 2, rg.x + R.v1 - R.v1 // 2,
                                    vy + R.v1 - R.v1 // 2)))
    for c in cols:
        terms.setdefault(c.g, []).append(("g", c.x, 0))
    if access is None:
        access = () if leaf else sig[:-1]
    # an input on source/drain strips has Metal2 of its own in the pin (the router can take it
    # there); an input that only drives gates has nothing but Metal1
    access = sorted(n for n in set(access) & set(sig)
                    if all(k == "g" for k, _, _ in terms.get(n, ())))

    # ---- channel routing
    # Every signal net owns one horizontal track in the channel, on Metal1 (preferred; pins
    # live there) or on Metal3 (extra capacity for internal nets). S/D strips reach the track
    # with a vertical Metal2 line; gates with a poly pad (+ Via1/Metal2/Via2 for Metal3 nets).
    n_top = R.n_y0 + wmax["n"] if ns else R.psd_bot_top
    p_bot = R.p_y1 - wmax["p"] if ps else R.psd_top
    n_strip = max([s_[3] for s_ in strips if s_[0] == "n"] or [n_top])
    p_strip = min([s_[2] for s_ in strips if s_[0] == "p"] or [p_bot])
    lo = max(n_strip + R.m1_sp + R.trk_w // 2,
             n_top + R.pcnt_act + R.cnt // 2, n_top + R.gat_act + R.pad // 2)
    hi = min(p_strip - R.m1_sp - R.trk_w // 2,
             p_bot - R.pcnt_act - R.cnt // 2, p_bot - R.gat_act - R.pad // 2)
    # a one-row piece has no strips on the other side: keep the tracks off the wide rails
    lo = max(lo, R.rail_half + R.m1_wide_sp + R.trk_w // 2)
    hi = min(hi, HEIGHT - R.rail_half - R.m1_wide_sp - (R.trk_w - R.trk_w // 2))
    lo, hi = _grid_up(lo), hi // GRID * GRID
    options = []
    if hi >= lo:
        options += [("Metal1", y) for y in range(lo, hi + 1, R.trk_pitch)]
        for extra in (() if leaf else TRACK_LAYERS[1:]):
            options += [(extra, y) for y in range(lo, hi + 1, R.m3_pitch)]
    nets = sorted(terms, key=lambda n: (min(t[1] for t in terms[n]), n))
    fixed = [("Metal1", net, bx) for net, bx in strip_boxes] + \
            [("Via1", net, bx) for net, bx in strip_vias]
    shapes_of = {n: {} for n in nets}

    def half(w):
        return w // 2, w - w // 2

    def seg(cx0, cx1, y, w):
        a, b_ = half(w)
        return (cx0, y - a, cx1, y + b_)

    def sq(x, y, wx, wy):
        a, b_ = half(wx)
        c_, d_ = half(wy)
        return (x - a, y - c_, x + b_, y + d_)

    def net_shapes(n, layer, y):
        """(track shapes, per-terminal alternatives) connecting net n on track (layer, y).

        Track layers: Metal1..Metal4. Every terminal rises to the track at its own x: a gate
        from its poly pad (GatPoly+Cont+Metal1); a source/drain strip along a vertical Metal2
        line from the strip's Via1, or, when that line would cross another net's, along a
        vertical Metal3 line (a dogleg in layer that breaks N/P vertical-constraint cycles).
        """
        k = TRACK_LAYERS.index(layer) + 1        # 1..4
        ts = terms[n]
        xs_ = [t[1] for t in ts]
        w = {1: R.trk_w, 2: R.m2_line, 3: R.m3_line, 4: R.m3_line}[k]
        area = {1: R.m1_area, 2: R.m2_area, 3: R.m3_area, 4: R.m3_area}[k]
        e = max(R.v1 // 2 + R.v1_m1_end, R.cnt // 2 + R.m1_end)
        x0, x1 = _min_len(min(xs_) - e, max(xs_) + e, area, w, W, R.edge_m2)
        if leaf and n in ports:
            # a piece's shared net runs edge to edge: the over-the-cell stub can land on it
            # beside the piece, in padding sites added on its right
            x0, x1 = R.edge_m2, W - R.edge_m2
        track = [(layer, seg(x0, x1, y, w))]
        pad = {1: (_grid_up(max(R.cnt + 2 * R.m1_end, R.m1_area * 1e6 / R.trk_w)), R.trk_w),
               2: (R.m2_line, _grid_up(max(R.v1 + 2 * R.v1_m2_end, R.m2_area * 1e6 / R.m2_line))),
               3: (R.m3_line, _grid_up(max(R.v2 + 2 * R.v2_m3_end, R.m3_area * 1e6 / R.m3_line)))}
        vias = {1: ("Via1", R.v1), 2: ("Via2", R.v2), 3: ("Via3", R.v2)}

        def climb(x, frm, to, skip):
            """Pads and vias at (x, y) from layer level frm up to level to."""
            out = []
            for lv in range(frm, to):
                if lv not in skip:
                    out.append((TRACK_LAYERS[lv - 1], sq(x, y, *pad[lv])))
                vname, vw = vias[lv]
                out.append((vname, sq(x, y, vw, vw)))
            return out

        def vline(lname, x, vy, kind, width, cap, v, area_):
            ya, yb = sorted((vy, y))
            m0 = ya - v // 2 - cap
            m1 = yb + v - v // 2 + cap
            minlen = _grid_up(area_ * 1e6 / width)
            if m1 - m0 < minlen:   # grow away from the channel, over the own strip
                if kind == "n":
                    m0 = max(m1 - minlen, RAIL_KEEPOUT)
                    m1 = m0 + minlen
                else:
                    m1 = min(m0 + minlen, HEIGHT - RAIL_KEEPOUT)
                    m0 = m1 - minlen
            a, b_ = half(width)
            return (lname, (x - a, m0, x + b_, m1))

        alts = []
        for kind, x, vy in sorted(ts, key=lambda t: (t[0] == "g", t[1])):
            if kind == "g":
                alts.append([[("GatPoly", sq(x, y, R.pad, R.pad)), ("Cont", sq(x, y, R.cnt, R.cnt))]
                             + climb(x, 1, k, ())])
                continue
            # (a) Metal2 line from the strip via to the track
            a = [vline("Metal2", x, vy, kind, R.m2_line, R.v1_m2_end, R.v1, R.m2_area)]
            bridge = None
            if k == 1:
                near = [t[1] for t in ts if t[0] != "g" and t[1] < x and x - t[1] < R.v1 + R.v1_sp]
                if near:
                    # share the neighbour's track via: bridge the two Metal2 lines with a box
                    # as tall as their end caps, so the union has no notch
                    bridge = a + [("Metal2", seg(near[-1] - R.m2_line // 2,
                                                 x + R.m2_line - R.m2_line // 2,
                                                 y, R.v1 + 2 * R.v1_m2_end))]
                a.append(("Via1", sq(x, y, R.v1, R.v1)))
            else:
                a += climb(x, 2, k, (2,))
            # (b) Metal2 pad on the strip via, Via2, Metal3 line to the track. The pad (Metal2
            # minimum area) reaches away from the channel as a line, but not into the rail
            # keep-out: a pad that would is drawn square instead (0.38 um, as much area), or
            # as the line pushed towards the channel
            m2pad = pad[2][1]
            if kind == "n":
                p0 = vy + R.v1 - R.v1 // 2 + R.v1_m2_end - m2pad
                clipped = p0 < RAIL_KEEPOUT
                p0 = max(p0, RAIL_KEEPOUT)
            else:
                p0 = vy - R.v1 // 2 - R.v1_m2_end
                clipped = p0 + m2pad > HEIGHT - RAIL_KEEPOUT
                p0 = min(p0, HEIGHT - RAIL_KEEPOUT - m2pad)
            side = _grid_up(max(R.m2_area * 1e6, 0) ** 0.5)
            s0 = max(vy - R.v1 // 2 - R.v1_m2_end, RAIL_KEEPOUT) if kind == "n" else \
                min(vy + R.v1 - R.v1 // 2 + R.v1_m2_end, HEIGHT - RAIL_KEEPOUT) - side
            pads = [(x - R.m2_line // 2, p0, x + R.m2_line - R.m2_line // 2, p0 + m2pad),
                    (x - side // 2, s0, x + side - side // 2, s0 + side)]
            if clipped:
                pads.reverse()
            up = [("Via2", sq(x, vy, R.v2, R.v2)),
                  vline("Metal3", x, vy, kind, R.m3_line, R.v2_m3_end, R.v2, R.m3_area)]
            if k == 1:
                up += [("Via2", sq(x, y, R.v2, R.v2)), ("Metal2", sq(x, y, *pad[2])),
                       ("Via1", sq(x, y, R.v1, R.v1))]
            elif k == 2:
                up.append(("Via2", sq(x, y, R.v2, R.v2)))
            elif k == 4:
                up.append(("Via3", sq(x, y, R.v2, R.v2)))
            bbs = [[("Metal2", pd)] + up for pd in pads]
            if leaf:
                alts.append([a] if bridge is None else [a, bridge])
            else:
                alts.append(([a] if bridge is None else [a, bridge]) + bbs)
        return track, alts

    shape_cache: dict = {}

    def realize(n, layer, y):
        key = (n, layer, y)
        if key not in shape_cache:
            shape_cache[key] = net_shapes(n, layer, y)
        track, alts = shape_cache[key]
        if not fits(n, track):
            return None
        out = list(track)
        for choices in alts:
            for ch in choices:
                ch = ch + _bridges(out, ch)
                if fits(n, ch) and fits_self(out, ch):
                    out += ch
                    break
            else:
                return None
        return out

    def _bridges(mine, ch):
        """Same-net pads side by side on one track level (equal y extent) too close to leave a
        legal gap: join them into one bar instead."""
        out = []
        for l_, bx in ch:
            if l_.startswith("Via") or l_ in ("GatPoly", "Cont"):
                continue
            for l2, b2 in mine:
                if l2 == l_ and b2[1] == bx[1] and b2[3] == bx[3] and b2 != bx \
                        and clash(bx, b2, space[l_]):
                    out.append((l_, (min(bx[0], b2[0]), bx[1], max(bx[2], b2[2]), bx[3])))
        return out

    def fits_self(mine, ch):
        """Same-net shapes: vias must not sit closer than their spacing unless they coincide,
        and Metal lines of one net must not leave a notch."""
        def touch(p_, q):
            return not (p_[2] < q[0] or q[2] < p_[0] or p_[3] < q[1] or q[3] < p_[1])

        allb = mine + ch
        for l_, bx in ch:
            for l2, b2 in allb:
                if l2 != l_ or b2 == bx or not clash(bx, b2, space[l_]):
                    continue
                if l_.startswith("Via"):
                    return False    # partly overlapping cuts merge into a non-square cut
                if touch(bx, b2):
                    continue
                # two lines joined by a bridge that covers their end caps leave no notch
                if not l_.startswith("Via") and any(
                        l3 == l_ and b3 not in (bx, b2) and touch(b3, bx) and touch(b3, b2)
                        for l3, b3 in allb):
                    continue
                return False
        return True

    space = {"Metal1": R.m1_sp, "Metal2": R.m2_sp, "Metal3": R.m2_sp, "Metal4": R.m2_sp,
             "Via1": R.v1_sp, "Via2": R.v2_sp, "Via3": R.v2_sp, "GatPoly": R.gat_sp,
             "Cont": R.cnt_sp}

    def clash(a, b_, sp):
        dx = max(0, b_[0] - a[2], a[0] - b_[2])
        dy = max(0, b_[1] - a[3], a[1] - b_[3])
        return dx * dx + dy * dy < sp * sp

    placed = _Placed()      # layer -> [(net, box)]
    for l_, net_, bx in fixed:
        placed.put(l_, (net_, bx))

    def fits(n, shp):
        for layer, bx in shp:
            if in_keepout(layer, bx):
                return False
            sp = space[layer]
            x0, y0, x1, y1 = bx[0] - sp, bx[1] - sp, bx[2] + sp, bx[3] + sp
            via = layer.startswith("Via")
            for pn, pb in placed.near(layer, x0, y0, x1, y1):
                if pb[0] >= x1 or pb[2] <= x0 or pb[1] >= y1 or pb[3] <= y0:
                    continue            # farther than the spacing in x or y
                if pn == n and (not via or pb == bx):
                    continue    # same-net vias must coincide exactly or keep their spacing
                if clash(bx, pb, sp):
                    return False
        # same-net vias within this option
        vias = [bx for l_, bx in shp if l_ in ("Via1",)]
        for i_ in range(len(vias)):
            for j_ in range(i_ + 1, len(vias)):
                if vias[i_] != vias[j_] and clash(vias[i_], vias[j_], R.v1_sp):
                    return False
        return True

    def prefer(n):
        kinds = [t[0] for t in terms[n]]
        down = kinds.count("n") >= kinds.count("p")
        opts = options
        if n in ygrid:
            # a cell pin in a piece: on the template's horizontal routing grid (y = k*0.42 um)
            opts = [("Metal1", y) for y in range(-(-lo // M3_PITCH) * M3_PITCH, hi + 1, M3_PITCH)]
        if leaf and n in ports:
            # a shared net's over-the-cell stub (Via1+Via2, Metal3 up or down) starts on this
            # track: its Via2's Metal3 end cap stays out of the rail keep-out
            ecap = R.v2 // 2 + R.v2_m3_end
            opts = [o for o in opts if RAIL_KEEPOUT + ecap <= o[1] <= HEIGHT - RAIL_KEEPOUT - ecap]
        xs_ = [t[1] for t in terms[n]]
        if max(xs_) - min(xs_) > W // 2:    # long nets first try the upper layers
            rank = {"Metal3": 0, "Metal4": 1, "Metal1": 2, "Metal2": 3}
        else:
            rank = {"Metal1": 0, "Metal3": 1, "Metal2": 2, "Metal4": 3}
        return sorted(opts, key=lambda o: (rank[o[0]], o[1] if down else -o[1]))

    assign: dict[str, tuple[str, int]] = {}
    budget = [BUDGET[0]]
    land_cache: dict = {}
    pruned = [False]        # a track option was refused for an input's landing
    # the last complete answer of landings() and the tracks it was found on: the placed shapes
    # were a superset of the current ones then (every assignment re-runs landings()), so it
    # still holds unless a new net's shapes come too close to it
    last_ok: list = [None]

    def landings():
        """{port: (track extension or None, Via1, Metal1 pad, Metal2 pad, Metal2 wire)} for
        every assigned access port, or None when one has no landing left (see _landing)."""
        taken = {"Metal1": [], "Metal2": [], "Via1": []}
        out = {}
        for p in access:
            if p not in assign:
                continue
            if assign[p][0] != "Metal1":
                return None
            got = _landing(p, shapes_of[p][0][1], W, R, placed, taken, land_cache.get(p))
            if got is None:
                return None
            land_cache[p] = got
            out[p] = got
            ext, v, m1, m2, wire = got
            taken["Metal1"] += [(p, bx) for bx in (ext, m1) if bx]
            taken["Metal2"] += [(p, m2), (p, wire)]
            taken["Via1"].append((p, v))
        return out

    def landings_kept():
        got = landings()
        last_ok[0] = None if got is None else \
            ({p: shapes_of[p][0][1] for p in got}, got)
        return got is not None

    def still_fine(n, shp):
        """The last answer of landings() stands with net n's shapes shp added."""
        if last_ok[0] is None or n in access:
            return False
        trk, got = last_ok[0]
        if set(trk) != {p for p in access if p in assign} or \
                any(shapes_of[p][0][1] != t for p, t in trk.items()):
            return False
        for p, (ext, v, m1, m2, wire) in got.items():
            for l_, bx in shp:
                if l_ == "Metal1":
                    mine = [] if p == n else [m1] + ([ext] if ext else [])
                elif l_ == "Metal2":
                    mine = [m2, wire]
                elif l_ == "Via1":
                    mine = [v]
                else:
                    continue
                if any(clash(bx, o, space[l_]) for o in mine):
                    return False
        return True

    def keeps_landings(n, layer, y, shp):
        """Would net n on (layer, y) leave every assigned input its Via1 landing?"""
        if not access or still_fine(n, shp):
            return True
        assign[n] = (layer, y)
        old = shapes_of[n]
        shapes_of[n] = shp
        for l_, bx in shp:
            placed.put(l_, (n, bx))
        ok = landings_kept()
        pruned[0] = pruned[0] or not ok
        for l_, bx in reversed(shp):
            placed.unput(l_)
        shapes_of[n] = old
        del assign[n]
        return ok

    def realize_after(n, layer, y, prev):
        """realize(n, layer, y) now, from its answer before the last net's shapes were placed
        (prev: those answers and the shapes): an answer none of whose shapes comes too close to
        the new ones stands (fits() only refuses more with more shapes, so every choice refused
        before is refused again and the ones taken still fit); anything else is realized anew."""
        if prev is not None:
            before, delta = prev
            out = before.get((n, layer, y))
            if out and not any(
                    bb[0] < bx[2] and bx[0] < bb[2] and bb[1] < bx[3] and bx[1] < bb[3]
                    and any(clash(bx, pb, space[l_]) for pb in delta[l_][1])
                    for l_, bx in out if l_ in delta for bb in (delta[l_][0],)):
                return out
        return realize(n, layer, y)

    prefs: dict = {}

    def solve(prev=None):
        """Backtracking with most-constrained-net-first; deterministic tie-breaks."""
        left = [n for n in nets if n not in assign]
        if not left:
            return True
        budget[0] -= 1
        if budget[0] < 0:
            return False
        best, answers = None, {}
        for n in sorted(left, key=lambda n: (n not in ports, n)):
            cands = []
            if n not in prefs:
                prefs[n] = prefer(n)
            for layer, y in prefs[n]:
                shp = answers[(n, layer, y)] = realize_after(n, layer, y, prev)
                if shp is not None and keeps_landings(n, layer, y, shp):
                    cands.append((layer, y, shp))
            if best is None or len(cands) < len(best[1]):
                best = (n, cands)
            if not cands:
                return False
        n, cands = best
        for layer, y, shp in cands:
            assign[n] = (layer, y)
            for l_, bx in shp:
                placed.put(l_, (n, bx))
            shapes_of[n] = shp
            # the new shapes by layer, each layer's with their box grown by its spacing
            delta: dict = {}
            for l_, bx in shp:
                delta.setdefault(l_, []).append(bx)
            delta = {l_: ((min(b[0] for b in bs) - space[l_], min(b[1] for b in bs) - space[l_],
                           max(b[2] for b in bs) + space[l_], max(b[3] for b in bs) + space[l_]), bs)
                     for l_, bs in delta.items()}
            if landings_kept() and solve((answers, delta)):
                return True
            for l_, bx in reversed(shp):
                placed.unput(l_)
            del assign[n]
        return False

    if not solve():
        e = RoutingError(f"{name}: channel routing failed ({len(nets)} nets, "
                         f"{len(options)} track options"
                         + (", inputs kept a Via1 landing" if pruned[0] else "") + ")")
        e.landing = pruned[0]
        raise e
    land = landings()
    for p, (ext, v, m1, m2, wire) in land.items():
        if ext:
            # the pin's Metal1 track grows to reach its landing
            shapes_of[p] = [("Metal1", ext)] + shapes_of[p][1:]
        b.landing[p] = (v, m1, m2, wire)

    for n in nets:
        layer, y = assign[n]
        for l_, bx in shapes_of[n]:
            cell.box(l_, *bx)
            if l_ in ("Metal2", "Metal3", "Metal4"):
                b.obs.append((l_,) + bx)
        b.tracks[n] = shapes_of[n][0]
        # gate poly columns reach their pads
        for c in cols:
            if c.g != n:
                continue
            hl = R.gat_l // 2
            ys_ = [y]
            if c.n:
                ys_.append(R.n_y0 + c.n.w + R.gat_end)
            if c.p:
                ys_.append(R.p_y1 - c.p.w - R.gat_end)
            cell.box("GatPoly", c.x - hl, min(ys_), c.x + R.gat_l - hl, max(ys_))
        m1 = [bx for l_, bx in shapes_of[n] if l_ == "Metal1"]
        if n in ports:
            # the pin is the Metal1 track, or else the net's Metal1 gate pads and S/D strips
            b.pins[n] = m1 if layer == "Metal1" else m1 + [bx for net_, bx in strip_boxes
                                                             if net_ == n]
        else:
            b.obs += m1
    cell.merge()
    for n in sorted(b.pins):
        for (x0, y0, x1, y1) in b.pins[n]:
            cell.box("Metal1.pin", x0, y0, x1, y1)
            cell.text("Metal1.text", n, (x0 + x1) // 2, (y0 + y1) // 2)
    _power_pins(cell, R, W, b)
    # cells/*.sp convention: inputs..., output, VDD, VSS (a pass-gate input sits on S/D too,
    # so the order, not the device terminal, decides)
    for p in sig:
        b.direction[p] = "OUTPUT" if p == sig[-1] else "INPUT"
    missing = [p for p in ports if p not in b.pins]
    if missing:
        raise KeddunError(f"{name}: ports without a shape: {', '.join(missing)}")
    return b


# Metal2 tracks of the block run every 0.24 um from x = 0 of the die; the core origin and every
# site are on that grid, so a cell-local x on it is a Metal2 track in either orientation
M2_TRACK = 240


@functools.lru_cache(maxsize=4096)
def _landing_order(x0: int, x1: int, W: int) -> tuple:
    """The 0.24 um Metal2 track x a landing tries on a track from x0 to x1: on the track first,
    the nearest to its centre first."""
    c0 = (x0 + x1) // 2
    return tuple(sorted(range(M2_TRACK, W, M2_TRACK),
                        key=lambda x: (not x0 <= x <= x1, abs(x - c0), x)))


class _Placed(dict):
    """layer -> [(net, box)]: the shapes placed so far, put and taken back as a stack, with a
    grid of BIN nm cells over them so that a spacing probe reads the shapes near it only (the
    channel router probes hundreds of thousands of times per cell)."""
    BIN = 1000

    def __init__(self):
        super().__init__()
        self.grid: dict = {}

    @classmethod
    def of(cls, shapes: dict) -> "_Placed":
        out = cls()
        for layer, items in shapes.items():
            for item in items:
                out.put(layer, item)
        return out

    def _cells(self, bx):
        B = self.BIN
        return [(kx, ky) for kx in range(bx[0] // B, bx[2] // B + 1)
                for ky in range(bx[1] // B, bx[3] // B + 1)]

    def put(self, layer, item):
        self.setdefault(layer, []).append(item)
        g = self.grid.setdefault(layer, {})
        for c in self._cells(item[1]):
            g.setdefault(c, []).append(item)

    def unput(self, layer):
        """Take back the shape put last on the layer (it is the last in each of its cells)."""
        item = self[layer].pop()
        g = self.grid[layer]
        for c in self._cells(item[1]):
            g[c].pop()

    def near(self, layer, x0, y0, x1, y1):
        """The shapes in the cells the box (x0, y0, x1, y1) touches, some more than once."""
        g = self.grid.get(layer)
        if not g:
            return
        B = self.BIN
        for kx in range(x0 // B, x1 // B + 1):
            for ky in range(y0 // B, y1 // B + 1):
                yield from g.get((kx, ky), ())


def _landing(net, track, W, R: Rules, placed, taken, hint=None):
    """One Via1 position for the block router on the Metal1 track `track` (a box) of input `net`:
    centre on the track's y and on the 0.24 um Metal2 grid; either Via1 orientation (Metal1 and
    Metal2 pads 0.29 x 0.21 / 0.2 x 0.29 um or turned by 90 degrees); the Metal1 pad on the
    track or beside it on a Metal1 extension of the track; Metal1 pad and extension at M1.b from
    other nets' Metal1, the Metal2 pad at M2.b from all Metal2, the Via1 at V1.b from all Via1
    (placed: layer -> [(net, box)], taken: the landings of other pins), pads inside the cell
    less half a spacing. And the via must lead somewhere: a landing boxed in by Metal2 lines
    left and right, a Metal2 bridge above and a drain line below was refused by OpenROAD's pin
    access, and one in a Metal2 pocket 0.7 um tall was accepted but left a short the detailed
    router never fixed. So a Metal2 wire (Mn.a wide) from the via centre straight up to the
    cell's top edge or straight down to its bottom edge (Metal2 runs vertically) keeps M2.b from
    all Metal2 too: the block router can always come in from outside the cell. Returns
    (extension or None, via, m1 pad, m2 pad, escape wire) or None; the nearest to the track's centre first, `hint` (the last
    answer) before everything else."""
    y = (track[1] + track[3]) // 2
    v = R.v1
    m1a, m1b = v + 2 * R.v1_m1_end, v + 2 * R.v1_m1
    m2a, m2b = v + 2 * R.v1_m2, v + 2 * R.v1_m2_end
    variants = (((m1a, m1b), (m2a, m2b)), ((m1b, m1a), (m2b, m2a)))
    sp = {"Metal1": R.m1_sp, "Metal2": R.m2_sp, "Via1": R.v1_sp}
    ew = R.m2_w

    def box(x, wx, wy):
        return (x - wx // 2, y - wy // 2, x + wx - wx // 2, y + wy - wy // 2)

    if not isinstance(placed, _Placed):
        placed = _Placed.of(placed)

    def clear(layer, bx, own_ok):
        s = sp[layer]
        # a shape closer than s reaches into the box grown by s: only those are read
        for src in (placed.near(layer, bx[0] - s, bx[1] - s, bx[2] + s, bx[3] + s), taken[layer]):
            for pn, pb in src:
                if own_ok and pn == net:
                    continue
                dx = max(0, pb[0] - bx[2], bx[0] - pb[2])
                dy = max(0, pb[1] - bx[3], bx[1] - pb[3])
                if dx * dx + dy * dy < s * s:
                    return False
        return True

    def try_at(x, m1s, m2s):
        m1, m2, via = box(x, *m1s), box(x, *m2s), box(x, v, v)
        if m1[0] < R.edge_m1 or m1[2] > W - R.edge_m1 or m2[0] < R.edge_m2 or m2[2] > W - R.edge_m2:
            return None
        ext = None
        if m1[0] < track[0] or m1[2] > track[2]:
            ext = (min(track[0], m1[0]), track[1], max(track[2], m1[2]), track[3])
            if not clear("Metal1", ext, True):
                return None
        if not (clear("Metal1", m1, True) and clear("Metal2", m2, False) and clear("Via1", via, False)):
            return None
        for wire in ((x - ew // 2, y, x + ew - ew // 2, HEIGHT), (x - ew // 2, 0, x + ew - ew // 2, y)):
            if clear("Metal2", wire, False):
                return ext, via, m1, m2, wire
        return None

    if hint is not None:
        x = (hint[1][0] + hint[1][2]) // 2
        for m1s, m2s in variants:
            got = try_at(x, m1s, m2s)
            if got is not None:
                return got
    xs = _landing_order(track[0], track[2], W)
    if not xs:
        return None

    def refused(layer, bx, own_ok):
        """The x of xs where clear(layer, bx moved right by x, own_ok) is False, found at once:
        a shape dy away refuses the x where the box's dx to it is at most t, t * t < s * s - dy * dy."""
        s = sp[layer]
        out = set()
        y0, y1 = bx[1] - s, bx[3] + s
        for src in (placed.get(layer, ()), taken[layer]):     # the whole width: every shape
            for pn, pb in src:
                if pb[1] >= y1 or pb[3] <= y0 or (own_ok and pn == net):
                    continue
                dy = max(0, pb[1] - bx[3], bx[1] - pb[3])
                t = math.isqrt(s * s - dy * dy - 1)
                k0 = max(1, -(-(pb[0] - bx[2] - t) // M2_TRACK))
                k1 = (pb[2] - bx[0] + t) // M2_TRACK
                out.update(range(k0 * M2_TRACK, k1 * M2_TRACK + 1, M2_TRACK))
        return out

    def ext_limits(a0, a1):
        """A Metal1 pad from x + a0 to x + a1 sticking out of the track on one side only grows
        the track that way as x moves out: (the largest x refused on the left, the smallest
        refused on the right), None where nothing refuses."""
        s, left, right = sp["Metal1"], None, None
        for src in (placed.get("Metal1", ()), taken["Metal1"]):
            for pn, pb in src:
                if pn == net or pb[1] >= track[3] + s or pb[3] <= track[1] - s:
                    continue
                dy = max(0, pb[1] - track[3], track[1] - pb[3])
                t = math.isqrt(s * s - dy * dy - 1)
                if pb[0] - track[2] <= t:
                    left = max(left, pb[2] - a0 + t) if left is not None else pb[2] - a0 + t
                if track[0] - pb[2] <= t:
                    right = min(right, pb[0] - a1 - t) if right is not None else pb[0] - a1 - t
        return left, right

    def ext_refused(x, m1, m1s, limits):
        ext = (min(track[0], m1[0]), track[1], max(track[2], m1[2]), track[3])
        if m1[0] < track[0] and m1[2] > track[2]:
            return ext, not clear("Metal1", ext, True)
        if m1s not in limits:
            b0 = box(0, *m1s)
            limits[m1s] = ext_limits(b0[0], b0[2])
        left, right = limits[m1s]
        if m1[0] < track[0]:
            return ext, left is not None and x <= left
        return ext, right is not None and x >= right

    pads = [(refused("Metal1", box(0, *m1s), True) | refused("Metal2", box(0, *m2s), False))
            for m1s, m2s in variants]
    limits: dict = {}
    via_no = refused("Via1", box(0, v, v), False)
    wires = [(refused("Metal2", (-(ew // 2), y0, ew - ew // 2, y1), False), y0, y1)
             for y0, y1 in ((y, HEIGHT), (0, y))]
    for x in xs:
        if x in via_no:
            continue
        for (m1s, m2s), no in zip(variants, pads):
            if x in no:
                continue
            m1, m2 = box(x, *m1s), box(x, *m2s)
            if m1[0] < R.edge_m1 or m1[2] > W - R.edge_m1 or m2[0] < R.edge_m2 or m2[2] > W - R.edge_m2:
                continue
            ext = None
            if m1[0] < track[0] or m1[2] > track[2]:
                ext, no_ext = ext_refused(x, m1, m1s, limits)
                if no_ext:
                    continue
            wire = next(((x - ew // 2, y0, x + ew - ew // 2, y1) for no_w, y0, y1 in wires
                         if x not in no_w), None)
            if wire is not None:
                return ext, box(x, v, v), m1, m2, wire
    return None


def _power_pins(cell: Cell, R: Rules, W: int, b: Built):
    for net, y in (("VSS", 0), ("VDD", HEIGHT)):
        bx = (0, y - R.rail_half, W, y + R.rail_half)
        cell.box("Metal1.pin", *bx)
        cell.text("Metal1.text", net, W // 2, y)
        b.pins[net] = [bx]


def build_filler(name: str, sites: int, R: Rules, tap: bool) -> Built:
    cell = Cell(name)
    W = sites * SITE
    template(cell, R, W, contacts=tap)
    cell.merge()
    b = Built(cell, W)
    _power_pins(cell, R, W, b)
    return b


# fillers carry the same ptap/ntap contacts as TAP: a run of fillers between wide latches never
# leaves Activ more than LU.d1 from a tie, so the block needs no tap column cutting its rows
FILLERS = {"TAP": (1, True), "FILL1": (1, True), "FILL2": (2, True), "FILL4": (4, True)}


# ---------------------------------------------------------------- partitioned cells
#
# Big cells whose single routing channel runs out of tracks (the HRLD latches) are cut into
# pieces (channel-connected device groups), each laid out by the row generator above with
# Metal1-only channel tracks, abutted left to right and flattened into one cell (LVS compares
# the flat layout with the flat schematic). A net shared by pieces runs over the cell on one
# horizontal Metal4 track (y = k * 0.42 um); in every piece its Metal1 track (edge to edge of the
# piece) carries Via1 + Metal2 pad + Via2, and a vertical Metal3 line climbs to the Metal4 track
# (Via3). The pieces keep Metal3/Metal4 free; a piece short of room for its stubs gets empty
# sites on its right. Cell pins stay on Metal1, on the 0.42 um y grid.

PART_LIMIT = 16     # devices per piece


def _partition(mos: list[Mos], limit: int = PART_LIMIT) -> list[list[int]]:
    """Channel-connected groups (devices joined through signal source/drain nets); a group
    larger than `limit` is cut at its busiest source/drain net until it fits. One-kind groups
    (all NMOS or all PMOS) are paired with a complementary group sharing a net when the pair
    still fits, so a piece uses both rows. Deterministic (sorted everywhere)."""
    def comps(devs, cut):
        par = {i: i for i in devs}

        def f(i):
            while par[i] != i:
                par[i] = par[par[i]]
                i = par[i]
            return i
        by: dict[str, list[int]] = {}
        for i in devs:
            for n in (mos[i].d, mos[i].s):
                if n not in POWER and n not in cut:
                    by.setdefault(n, []).append(i)
        for n in sorted(by):
            for j in by[n][1:]:
                par[f(j)] = f(by[n][0])
        out: dict[int, list[int]] = {}
        for i in devs:
            out.setdefault(f(i), []).append(i)
        return sorted(out.values())

    res, work = [], [(list(range(len(mos))), frozenset())]
    while work:
        devs, cut = work.pop(0)
        for c in comps(devs, cut):
            if len(c) <= limit:
                res.append(c)
                continue
            deg: dict[str, int] = {}
            for i in c:
                for n in (mos[i].d, mos[i].s):
                    if n not in POWER and n not in cut:
                        deg[n] = deg.get(n, 0) + 1
            n = max(sorted(deg), key=lambda k: deg[k])
            work.append((c, cut | {n}))
    res.sort()
    kinds = lambda g: {mos[i].kind for i in g}
    nets = lambda g: {n for i in g for n in (mos[i].d, mos[i].g, mos[i].s)} - set(POWER)
    merged = True
    while merged:
        merged = False
        for a in range(len(res)):
            for b in range(a + 1, len(res)):
                ka, kb = kinds(res[a]), kinds(res[b])
                if len(ka) == len(kb) == 1 and ka != kb and nets(res[a]) & nets(res[b]) \
                        and len(res[a]) + len(res[b]) <= limit:
                    res[a] = sorted(res[a] + res[b])
                    del res[b]
                    merged = True
                    break
            if merged:
                break
    return res


def _order_pieces(widths: list[int], pnets: list[set], shared: set, seed: int) -> list[int]:
    """Order pieces to keep the overlap of shared-net spans (Metal4 tracks needed) low; each
    question answered once per process (the tight rail keep-out asks the same again)."""
    key = (tuple(widths), tuple(tuple(sorted(p)) for p in pnets), tuple(sorted(shared)), seed)
    if key not in _ORDERS:
        _ORDERS[key] = _anneal_pieces(widths, pnets, shared, seed)
    return list(_ORDERS[key])


_ORDERS: dict = {}


def _anneal_pieces(widths: list[int], pnets: list[set], shared: set, seed: int) -> list[int]:
    import random
    n = len(widths)
    members = [[k for k in range(n) if net in pnets[k]] for net in sorted(shared)]

    def cost(order):
        x, start, end = 0, [0] * n, [0] * n
        for k in order:
            start[k] = x
            x += widths[k]
            end[k] = x
        spans = [(min(start[k] for k in m), max(end[k] for k in m)) for m in members]
        dens = max(sum(1 for a, b in spans if a <= start[k] < b) for k in order)
        return dens * 10 ** 9 + sum(b - a for a, b in spans)

    rng = random.Random(n * 104729 + seed)
    cur = list(range(n))
    cc = cost(cur)
    for _ in range(4000):
        cand = list(cur)
        i, j = sorted(rng.sample(range(n), 2))
        if rng.random() < 0.5:
            cand[i], cand[j] = cand[j], cand[i]
        else:
            cand[i:j + 1] = reversed(cand[i:j + 1])
        c2 = cost(cand)
        if c2 <= cc:
            cur, cc = cand, c2
    return cur


M3_PITCH = 420      # template horizontal track pitch


def build_partitioned(name: str, ports: list[str], mos: list[Mos], R: Rules) -> Built:
    """Pieces of at most 16 and of at most 8 devices, four piece orders each: the narrowest
    routed result wins (ties: the first tried), so the output stays deterministic. The same
    pieces in the same order assemble to the same cell: such a repeat is not assembled again
    (the latches' pieces are all under 8 devices, so both limits give the same pieces)."""
    best, err, cache, done = None, None, {}, set()
    for limit in (PART_LIMIT, PART_LIMIT // 2):
        try:
            pieces, groups, pnets, shared = _build_pieces(name, ports, mos, R,
                                                          _partition(mos, limit), cache)
        except RoutingError as e:
            err = e
            continue
        gkey = tuple(map(tuple, groups))
        if gkey in done:
            continue            # the pieces decide the orders too
        done.add(gkey)
        for seed in range(4):
            order = _order_pieces([p.width for p in pieces], pnets, shared, seed)
            if (gkey, tuple(order)) in done:
                continue
            done.add((gkey, tuple(order)))
            try:
                ends = _with_ends(name, ports, mos, R, groups, order, cache)
                b = _pad_and_assemble(name, ports, ends, order, shared, R)
            except RoutingError as e:
                err = e
                continue
            if best is None or b.width < best.width:
                best = b
    if best is None:
        raise err
    return best


def _with_ends(name, ports, mos, R, groups, order, cache) -> list:
    """The pieces for this order, the first and last laid out again with R.side_act /
    R.side_poly on their outer edge (a cell edge), the inner ones as built."""
    sides = {order[0]: (True, len(order) == 1), order[-1]: (len(order) == 1, True)}
    pieces, *_ = _build_pieces(name, ports, mos, R, groups, cache, PART_SPLITS, sides)
    return pieces


def _pad_and_assemble(name, ports, pieces, order, shared, R) -> Built:
    # a piece whose shared nets find no free spot for their stubs gets an empty site added on
    # its right (its Metal1 tracks extend into it) and the assembly is retried
    pad = {k: 0 for k in order}
    for _ in range(8 * len(pieces)):
        try:
            return _assemble(name, ports, pieces, order, pad, shared, R)
        except _StubError as e:
            for k in e.pieces:
                pad[k] += 1
    raise RoutingError(f"{name}: over-the-cell routing failed ({len(pieces)} pieces, "
                       f"{sum(pad.values())} padding sites)")


# a cell that cannot be routed in pieces gives up after this many piece splits: a count, not
# a time, so that a loaded machine (CI on 2 cores) draws the same layout as an idle one
PART_SPLITS = 8


def _build_pieces(name, ports, mos, R, groups, cache=None, splits=0, sides=None):
    """Lay out every piece (leaf mode); a piece that cannot route makes all pieces of its size
    split further. Pieces already built (or failed) are not laid out again.

    sides: piece index -> (left, right) cell edges (see _place); a piece not named keeps
    Act.b / 2 from both its edges, which meet other pieces (the ends are drawn again for
    their order: _with_ends)."""
    cache = {} if cache is None else cache
    pnets = [{n for i in g for n in (mos[i].d, mos[i].g, mos[i].s)} - set(POWER) for g in groups]
    uses: dict[str, int] = {}
    for ns_ in pnets:
        for n in ns_:
            uses[n] = uses.get(n, 0) + 1
    shared = {n for n, k in uses.items() if k > 1}
    pieces = []
    for k, g in enumerate(groups):
        pp = sorted(n for n in pnets[k] if n in shared or n in ports) + list(POWER)
        sd = (sides or {}).get(k, (False, False))
        key = (tuple(g), tuple(pp), sd)
        if key not in cache:
            try:
                cache[key] = build(f"{name}_p{k}", pp, [mos[i] for i in g], R, attempts=2,
                                   leaf=True, ygrid=set(ports) - set(POWER),
                                   access=[p for p in ports if p not in POWER][:-1], sides=sd)
            except RoutingError as e:
                cache[key] = e
        if isinstance(cache[key], RoutingError):
            if len(g) <= 2 or splits >= PART_SPLITS:
                raise cache[key]
            # too many shared nets for one channel: cut this piece smaller and start over
            sub = [[g[i] for i in h] for h in _partition([mos[i] for i in g], len(g) - 1)]
            rest = [h for h in groups if h is not g]
            return _build_pieces(name, ports, mos, R, sorted(rest + sub), cache, splits + 1)
        pieces.append(cache[key])
    return pieces, groups, pnets, shared


class _StubError(RoutingError):
    def __init__(self, msg, pieces):
        super().__init__(msg)
        self.pieces = pieces


class _Near:
    """One layer's obstacles for _assemble's spacing probes. A probe's answer is the one of
    `region & probe (- own)` on the whole layer, but only the shapes whose bounding boxes reach
    into the probe take part: the others cannot add area inside it (a cell has thousands of
    shapes, a probe touches a few; _assemble asks millions of probes)."""
    BIN = 2000      # nm of x per bucket

    def __init__(self, region: "db.Region"):
        self.bins: dict[int, list] = {}
        for p in region.each():
            self.add(p)

    def add(self, poly: "db.Polygon"):
        bb = poly.bbox()
        item = ((bb.left, bb.bottom, bb.right, bb.top), poly, poly.is_box())
        for k in range(bb.left // self.BIN, bb.right // self.BIN + 1):
            self.bins.setdefault(k, []).append(item)

    def clear(self, pb, own=None) -> bool:
        """No obstacle area inside box pb (x0, y0, x1, y1), own's area excepted."""
        hits, seen = [], set()
        for k in range(pb[0] // self.BIN, pb[2] // self.BIN + 1):
            for item in self.bins.get(k, ()):
                b = item[0]
                if b[0] >= pb[2] or b[2] <= pb[0] or b[1] >= pb[3] or b[3] <= pb[1] or id(item) in seen:
                    continue
                if own is None and item[2]:
                    return False        # a box overlapping the probe: area inside it
                seen.add(id(item))
                hits.append(item[1])
        if not hits:
            return True
        hit = db.Region(hits) & db.Region(db.Box(*pb))
        if own is not None:
            hit -= own
        return hit.is_empty()

    def along(self, pb, xlo, xhi) -> tuple[list, list]:
        """clear() of box pb moved right by x, for integer x in [xlo, xhi]: the closed x
        intervals where a box obstacle overlaps it, and (x interval, polygon, pb) for each
        other obstacle, to be tested exactly where its bounding box overlaps (_Along)."""
        spans, polys, seen = [], [], set()
        for k in range((xlo + pb[0]) // self.BIN, (xhi + pb[2]) // self.BIN + 1):
            for item in self.bins.get(k, ()):
                b = item[0]
                if b[1] >= pb[3] or b[3] <= pb[1] or id(item) in seen:
                    continue
                seen.add(id(item))
                # overlap in x: b.left < x + pb.right and b.right > x + pb.left
                s, e = b[0] - pb[2] + 1, b[2] - pb[0] - 1
                if s > xhi or e < xlo:
                    continue
                if item[2]:
                    spans.append((s, e))
                else:
                    polys.append((s, e, item[1], pb))
        return spans, polys


class _Along:
    """Several probes moved along x together (a via stack, a pad): x passes when none is
    blocked. The box obstacles' intervals are merged once; a polygon is tested exactly."""

    def __init__(self, parts):
        spans = sorted(sp for part, _ in parts for sp in part)
        self.polys = [p for _, ps in parts for p in ps]
        self.starts, self.ends = _merged(spans)
        self.pstarts, self.pends = _merged(sorted(p[:2] for p in self.polys))

    def unblocked(self, xs: list) -> list:
        """The x of xs (ascending) that no box obstacle blocks, in one sweep."""
        out, i, n = [], 0, len(self.starts)
        for x in xs:
            while i < n and self.ends[i] < x:
                i += 1
            if i == n or x < self.starts[i]:
                out.append(x)
        return out

    def ok(self, x) -> bool:
        i = bisect.bisect_right(self.starts, x) - 1
        if i >= 0 and x <= self.ends[i]:
            return False
        return self.ok_polygons(x)

    def ok_polygons(self, x) -> bool:
        """No polygon obstacle (not a box) overlaps the probes at x."""
        i = bisect.bisect_right(self.pstarts, x) - 1
        if i < 0 or x > self.pends[i]:
            return True
        for s, e, poly, pb in self.polys:
            if s <= x <= e and not (db.Region(poly) & db.Region(
                    db.Box(pb[0] + x, pb[1], pb[2] + x, pb[3]))).is_empty():
                return False
        return True


def _merged(spans: list) -> tuple[list, list]:
    """Sorted closed integer intervals -> (starts, ends) of their union."""
    starts, ends = [], []
    for s, e in spans:
        if ends and s <= ends[-1] + 1:
            ends[-1] = max(ends[-1], e)
        else:
            starts.append(s)
            ends.append(e)
    return starts, ends


def _outward(xs: list, c0: int):
    """xs (ascending) by distance from c0, the smaller x first on a tie."""
    i = bisect.bisect_left(xs, c0)
    a, b = i - 1, i
    while a >= 0 or b < len(xs):
        if b >= len(xs) or (a >= 0 and c0 - xs[a] <= xs[b] - c0):
            yield xs[a]
            a -= 1
        else:
            yield xs[b]
            b += 1


def _assemble(name, ports, pieces, order, pad, shared, R: Rules) -> Built:
    x, off, wid = 0, {}, {}
    for k in order:
        off[k] = x
        wid[k] = pieces[k].width + pad[k] * SITE
        x += wid[k]
    W = x
    cell = Cell(name)
    # pins/labels are redrawn for the cell's ports only; wells, implant and boundary come from
    # the full-width template (a narrow piece's own pSD is widened past its edges)
    skip = {"Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "pSD", "NWell",
            "prBoundary"}
    for k in order:
        src = pieces[k].cell
        for lname, li in src.li.items():
            if lname in skip:
                continue
            cell.top.shapes(cell.li[lname]).insert(src.top.shapes(li), db.Trans(db.Vector(off[k], 0)))
    template(cell, R, W)
    b = Built(cell, W, folded=any(p.folded for p in pieces))
    for k in order:
        for o in pieces[k].obs:
            if len(o) == 4:
                b.obs.append((o[0] + off[k], o[1], o[2] + off[k], o[3]))
            else:
                b.obs.append((o[0], o[1] + off[k], o[2], o[3] + off[k], o[4]))

    def mv(bx, dx):
        return (bx[0] + dx, bx[1], bx[2] + dx, bx[3])

    # each shared net: its Metal1 tracks (one per piece)
    tracks = {n: [(mv(pieces[k].tracks[n][1], off[k]), k) for k in order if n in pieces[k].tracks]
              for n in sorted(shared)}
    for n in tracks:
        if any(pieces[k].tracks[n][0] != "Metal1" for k in order if n in pieces[k].tracks):
            raise RoutingError(f"{name}: net {n} not on a Metal1 track in a piece")
    exts: dict[str, list] = {}
    # Metal4 track assignment (left edge) over the hull of the net's pieces; hulls on one y may
    # touch: the wires inside keep edge_m2 from their piece's edges
    # out of the rail keep-out, with the Metal3 end cap below/above each track's Via3 out of it
    # too: 10 tracks at the Metal4 minimum pitch (the template's y = k * 0.42 grid kept 9 of 11)
    ecap = R.v2 // 2 + R.v2_m3_end
    ys = list(range(RAIL_KEEPOUT + ecap, HEIGHT - RAIL_KEEPOUT - ecap + 1, R.m3_pitch))
    mid = HEIGHT // 2
    ys.sort(key=lambda y: (abs(y - mid), y))      # near the channels first: short stubs
    # a stub may move anywhere in its piece (Metal1 extension), so the hull spans the pieces
    hull = {n: (min(off[k] for _, k in tl), max(off[k] + wid[k] for _, k in tl))
            for n, tl in tracks.items()}
    busy: dict[int, list[tuple[int, int]]] = {y: [] for y in ys}
    ytrk = {}
    for n in sorted(hull, key=lambda n: (hull[n][0] - hull[n][1], n)):   # long nets first
        a, c = hull[n]
        for y in ys:
            if all(c <= p or q <= a for p, q in busy[y]):
                busy[y].append((a, c))
                ytrk[n] = y
                break
        else:
            raise RoutingError(f"{name}: over-the-cell Metal4 tracks exhausted at net {n}")

    # obstacles: the pieces' Metal1/Metal2/Via1, then our own shapes as they are placed
    obst = {l_: db.Region(cell.top.shapes(cell.li[l_])) for l_ in ("Metal1", "Metal2", "Via1")}
    for l_ in ("Via2", "Metal3", "Via3"):
        obst[l_] = db.Region()
    obst["Metal1"].merge()
    near = {l_: _Near(r) for l_, r in obst.items()}
    space = {"Metal1": R.m1_sp, "Metal2": R.m2_sp, "Via1": R.v1_sp, "Via2": R.v2_sp,
             "Metal3": R.m2_sp, "Via3": R.v2_sp}

    def free(l_, bx, own=None):
        if in_keepout(l_, bx):
            return False
        sp = space[l_]
        pb = (bx[0] - sp + 1, bx[1] - sp + 1, bx[2] + sp - 1, bx[3] + sp - 1)
        return near[l_].clear(pb, own)

    def along(shapes):
        """free() of every (layer, box) moved right by x, as one test of x, for the stub
        candidates of one piece (the obstacles do not change while they are tried)."""
        parts = []
        for l_, bx in shapes:
            if in_keepout(l_, bx):       # only y decides it
                parts.append(([(plo, phi)], []))
                continue
            sp = space[l_]
            parts.append(near[l_].along((bx[0] - sp + 1, bx[1] - sp + 1, bx[2] + sp - 1,
                                         bx[3] + sp - 1), plo, phi))
        return _Along(parts)

    def sq(x_, y_, w_):
        return (x_ - w_ // 2, y_ - w_ // 2, x_ + w_ - w_ // 2, y_ + w_ - w_ // 2)

    e = R.v1 // 2 + R.v1_m1_end       # Via1 end enclosure on the Metal1 track
    m2len = _grid_up(max(R.v1 + 2 * R.v1_m2_end, R.m2_area * 1e6 / R.m2_line))
    m3len = _grid_up(R.m3_area * 1e6 / R.m3_line)
    failed: set[int] = set()
    for n in sorted(tracks, key=lambda n: (ytrk[n], n)):
        yt = ytrk[n]
        xs = []
        for tb, k in tracks[n]:
            yp = (tb[1] + tb[3]) // 2
            lo, hi = tb[0] + e, tb[2] - e
            # the stub may also sit beside the track, on a Metal1 extension of it (free of
            # other nets' Metal1), anywhere in the piece
            own = obst["Metal1"].interacting(db.Region(db.Box(*tb)))
            plo, phi = off[k] + R.edge_m1 + e, off[k] + wid[k] - R.edge_m1 - e
            grid = range(_grid_up(plo), phi + 1, 2 * GRID)
            c0 = (lo + hi) // 2
            # Via1+Via2 stacked on a Metal2 pad (vertical or horizontal), then a vertical
            # Metal3 line to the net's Metal4 track
            y0 = min(yp, yt) - R.v2 // 2 - R.v2_m3_end
            y1 = max(yp, yt) + R.v2 - R.v2 // 2 + R.v2_m3_end
            if y1 - y0 < m3len:
                if yt >= yp:
                    y1 = y0 + m3len
                else:
                    y0 = y1 - m3len
            # a line grown to its minimum area turns back from a rail keep-out
            if y0 < RAIL_KEEPOUT:
                y0, y1 = RAIL_KEEPOUT, y1 + RAIL_KEEPOUT - y0
            if y1 > HEIGHT - RAIL_KEEPOUT:
                y0, y1 = y0 - (y1 - HEIGHT + RAIL_KEEPOUT), HEIGHT - RAIL_KEEPOUT
            # the stack's shapes at x = 0; every candidate is the same stack moved along x
            v1, v2, v3 = sq(0, yp, R.v1), sq(0, yp, R.v2), sq(0, yt, R.v2)
            m3 = (-(R.m3_line // 2), y0, R.m3_line - R.m3_line // 2, y1)
            # the pad centred on the vias, else reaching up or down from them (near a rail
            # keep-out), else lying horizontally
            cap = R.v1 // 2 + R.v1_m2_end
            m2s = ((-(R.m2_line // 2), yp - m2len // 2, R.m2_line - R.m2_line // 2, yp + m2len - m2len // 2),
                   (-(R.m2_line // 2), yp - cap, R.m2_line - R.m2_line // 2, yp - cap + m2len),
                   (-(R.m2_line // 2), yp + cap - m2len, R.m2_line - R.m2_line // 2, yp + cap),
                   (-(m2len // 2), yp - R.m2_line // 2, m2len - m2len // 2, yp + R.m2_line - R.m2_line // 2))
            stack = along([("Via1", v1), ("Via2", v2), ("Via3", v3), ("Metal3", m3)])
            pads = [along([("Metal2", bx)]) for bx in m2s]
            # on the track first, then beside it; the nearest to the track's centre first; the
            # x a box obstacle blocks for the via stack are left out at once
            cands = itertools.chain(
                _outward(stack.unblocked([x_ for x_ in grid if lo <= x_ <= hi]), c0),
                _outward(stack.unblocked([x_ for x_ in grid if not lo <= x_ <= hi]), c0))
            # a Metal1 extension only grows as the stub moves away from the track: one that is
            # blocked stays blocked further out, one that is free is free nearer in
            side = {-1: [None, None], 1: [None, None]}     # side -> [blocked x, free x]

            def ext_free(x_, ext):
                d = -1 if x_ < lo else 1
                grows = x_ + e <= tb[2] if d < 0 else x_ - e >= tb[0]
                bl, fr = side[d]
                if grows and bl is not None and (x_ - bl) * d >= 0:
                    return False
                if grows and fr is not None and (fr - x_) * d >= 0:
                    return True
                ok = free("Metal1", ext, own)
                if grows:
                    if not ok and (bl is None or (x_ - bl) * d < 0):
                        side[d][0] = x_
                    if ok and (fr is None or (fr - x_) * d < 0):
                        side[d][1] = x_
                return ok

            found = None
            for x_ in cands:
                if not stack.ok_polygons(x_):
                    continue
                ext = None
                if not lo <= x_ <= hi:
                    ext = (min(tb[0], x_ - e), tb[1], max(tb[2], x_ + e), tb[3])
                    if not ext_free(x_, ext):
                        continue
                for m2, f in zip(m2s, pads):
                    if f.ok(x_):
                        found = (x_, ext) + tuple(mv(bx, x_) for bx in (v1, v2, v3, m2, m3))
                        break
                if found:
                    break
            if found is None:
                failed.add(k)      # try the other stubs too: pad all such pieces at once
                continue
            x_, ext, v1, v2, v3, m2, m3 = found
            for l_, bx in (("Via1", v1), ("Via2", v2), ("Via3", v3), ("Metal2", m2),
                           ("Metal3", m3), ("Metal1", ext)):
                if bx is None:
                    continue
                obst[l_].insert(db.Box(*bx))
                near[l_].add(db.Polygon(db.Box(*bx)))
                cell.box(l_, *bx)
                if l_.startswith("Metal"):
                    if l_ == "Metal1":
                        exts.setdefault(n, []).append(bx)
                    else:
                        b.obs.append((l_,) + bx)
            xs.append(x_)
        if failed:
            continue
        ev = R.v2 // 2 + R.v2_m3_end
        x0, x1 = _min_len(min(xs) - ev, max(xs) + ev, R.m3_area, R.m3_line, W, R.edge_m2)
        if x0 < hull[n][0] + R.edge_m2 or x1 > hull[n][1] - R.edge_m2:
            raise RoutingError(f"{name}: Metal4 of net {n} leaves its pieces")
        m4 = (x0, yt - R.m3_line // 2, x1, yt + R.m3_line - R.m3_line // 2)
        cell.box("Metal4", *m4)
        b.obs.append(("Metal4",) + m4)

    if failed:
        raise _StubError(f"{name}: no stub room in pieces {sorted(failed)}", sorted(failed))
    cell.merge()
    for k in order:
        for n, boxes in pieces[k].pins.items():
            if n in POWER:
                continue
            moved = [mv(bx, off[k]) for bx in boxes]
            if n in ports:
                b.pins.setdefault(n, []).extend(moved)
            else:
                b.obs += moved
    for n in sorted(exts):
        if n in ports:
            b.pins.setdefault(n, []).extend(exts[n])
        else:
            b.obs += exts[n]
    for n in sorted(b.pins):
        for bx in b.pins[n]:
            cell.box("Metal1.pin", *bx)
            cell.text("Metal1.text", n, (bx[0] + bx[2]) // 2, (bx[1] + bx[3]) // 2)
    _power_pins(cell, R, W, b)
    sig = [p for p in ports if p not in POWER]
    for p in sig:
        b.direction[p] = "OUTPUT" if p == sig[-1] else "INPUT"
    missing = [p for p in ports if p not in b.pins]
    if missing:
        raise KeddunError(f"{name}: ports without a shape: {', '.join(missing)}")
    # the stubs may have taken the Via1 landings the pieces kept for an input: pad its pieces
    shut = open_inputs(b, R)
    if shut:
        ks = sorted(k for k in order if any(p in pieces[k].tracks for p in shut))
        raise _StubError(f"{name}: no Via1 landing left on {', '.join(shut)}", ks)
    return b


def open_inputs(b: Built, R: Rules) -> list[str]:
    """Inputs of a finished cell that have only Metal1 (no Metal2 of their own) and no Via1
    landing in the sense of _landing, read from the drawn layout: the pin is all Metal1 joined
    to its label shapes (keddun.lef.net_metal), every other drawn Metal1 another net's, every
    Metal2 and Via1 an obstacle. The Via1 Metal1 pad has to touch a 0.21 um tall part of the
    pin (the block's Metal1 tracks run through their centres) and may stick out of it."""
    from .lef import net_metal
    pins, obs = net_metal(b)
    others = {l_: [] for l_ in ("Metal1", "Metal2", "Via1")}
    for l_ in others:
        others[l_] += [("", bx) for bx in obs.get(l_, [])]
    for n, lay in pins.items():
        for l_ in ("Metal1", "Metal2"):
            others[l_] += [(n, bx) for bx in lay[l_]]
    bad = []
    for p, dirn in sorted(b.direction.items()):
        if dirn != "INPUT" or pins[p]["Metal2"]:
            continue
        ok = False
        for bx in pins[p]["Metal1"]:
            if bx[3] - bx[1] != R.trk_w:
                continue
            # the pad may reach R.v1/2 + end cap beyond the box: search as if the track were longer
            reach = R.v1 // 2 + R.v1_m1_end
            trk = (bx[0] - reach, bx[1], bx[2] + reach, bx[3])
            got = _landing(p, trk, b.width, R, others, {"Metal1": [], "Metal2": [], "Via1": []})
            if got is not None and got[0] is None:     # on the pin as drawn, no extension
                ok = True
                break
        if not ok:
            bad.append(p)
    return bad


def find_netlist(name: str, root: Path = Path("cells")) -> Path:
    """cells/NAME.sp, else the cells/*.sp file that defines subckt NAME."""
    direct = root / f"{name}.sp"
    if direct.exists():
        return direct
    for p in sorted(root.glob("*.sp")):
        for line in p.read_text().splitlines():
            tok = line.split()
            if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
                return p
    raise KeddunError(f"no netlist in {root}/ defines subckt {name} (use --netlist)")


def make(name: str, netlist: Path | None, R: Rules) -> tuple[Built, str | None]:
    """Build a cell; returns (Built, spice text for LVS or None)."""
    if name.upper() in FILLERS:
        sites, tap = FILLERS[name.upper()]
        b = build_filler(name, sites, R, tap)
        b.path = "filler"
        return b, None
    if netlist is None:
        netlist = find_netlist(name)
    if not Path(netlist).exists():
        raise KeddunError(f"netlist not found: {netlist}")
    lib = parse_file(netlist)
    sub = lib.flatten(name)
    for p in POWER:
        if p not in sub.ports:
            raise KeddunError(f"{name}: port {p} missing (cells use VDD/VSS)")
    b = build_path(name, sub, R, path(sub))
    return b, _spice_for_lvs(sub)


# the most fingers (ng x m) one cell may ask for, per device and summed: twice the largest cell
# of the library (dffr_x2, 126); every placement and routing search grows with the count
MAX_FINGERS = 256


def check_devices(sub, R: Rules, rows: dict[str, int]) -> None:
    """Refuse, before anything is drawn, a device the generator cannot draw: one line naming the
    cell, the device, its value and the limit. rows: the widest device (nm) each row ('n', 'p')
    of the drawing generator's template holds; wider devices are not folded (build raises
    before its folded attempts)."""
    if not sub.mos:
        raise KeddunError(f"{sub.name}: no devices (M lines) to lay out")
    wmin = max(_up(R.raw["Act_a"]), R.cnt + 2 * R.cnt_act)
    for t in sub.mos:
        at = f"{sub.name}: {t.name}"
        lch, w = round(t.l * 1e9), round(t.w * 1e9)
        if lch != R.gat_l:
            raise KeddunError(f"{at}: L={lch} nm; the generator draws only L={R.gat_l} nm (the kit's "
                              f"Gat.a)")
        if w < wmin:
            raise KeddunError(f"{at}: W={w} nm is below {wmin} nm, the narrowest diffusion that holds "
                              f"a contact (Cnt.a + 2 x Cnt.c; the kit's Act.a is {_up(R.raw['Act_a'])} nm)")
        if w > rows[t.kind]:
            raise KeddunError(f"{at}: W={w} nm is above {rows[t.kind]} nm, the widest {t.kind.upper()}MOS "
                              f"the template's row holds (use fingers: ng= or m=)")
        if w % GRID:
            raise KeddunError(f"{at}: W={w} nm is off the {GRID} nm grid")
    check_fingers(sub)


def check_fingers(sub) -> None:
    """At most MAX_FINGERS fingers per device and per cell (path() and the placers make one
    object per finger: a count read before any of them runs)."""
    total = 0
    for t in sub.mos:
        if t.ng * t.m > MAX_FINGERS:
            raise KeddunError(f"{sub.name}: {t.name}: ng={t.ng} x m={t.m} fingers is above "
                              f"{MAX_FINGERS}, the most one cell may have")
        total += t.ng * t.m
    if total > MAX_FINGERS:
        raise KeddunError(f"{sub.name}: {total} fingers (ng x m summed) is above {MAX_FINGERS}, the "
                          f"most one cell may have")


def rows_of(R: Rules) -> dict[str, int]:
    """The widest NMOS and PMOS (nm) this module's template rows hold."""
    return {"n": R.n_ymax - R.n_y0, "p": R.p_y1 - R.p_ymin}


def build_path(name, sub, R: Rules, how: str) -> Built:
    """Lay the cell out the way path() chose; a channel that does not route is an error that
    names the rule, never a silent second try in pieces."""
    check_devices(sub, R, rows_of(R))
    if how == "partitioned":
        b = _partitioned_or_tight(name, sub, R)
    else:
        try:
            b = build(name, sub.ports, sub.mos, R)
        except RoutingError as e:
            raise RoutingError(f"{e}; the netlist rule (layout.path: {_why(sub)}) chose one "
                               f"channel for {name}") from e
    b.path = how
    return b


def _partitioned_or_tight(name, sub, R: Rules) -> Built:
    try:
        return build_partitioned(name, sub.ports, sub.mos, R)
    except RoutingError as e:
        if "Metal4 tracks exhausted" not in str(e):
            raise
    print(f"keddun cell: {name}: over-the-cell tracks exhausted outside the "
          f"{RAIL_KEEPOUT / 1000:.2f} um rail keep-out; drawn with {RAIL_KEEPOUT_TIGHT / 1000:.2f} um",
          file=sys.stderr)
    with keepout(RAIL_KEEPOUT_TIGHT):
        return build_partitioned(name, sub.ports, sub.mos, R)


# above this many signal nets (internal series nodes included) one channel is not tried: the
# latches with input/output stages that route flat (tmr 21, rfc 22 nets: 17.76 / 23.04 um flat
# against 47.52 / 35.52 um in pieces) are at or below it, the HRLD latches (26, 30) and the
# flip-flops (49) above, and a flat attempt that fails costs ~75 s before the pieces start
PART_NETS = 22
# nets whose strips one channel lifts onto Metal3 doglegs (see path()): tmr (DI) and rfc (N1 or
# QI) need one and route flat; dice needs two (its storage nodes face each other crosswise:
# X1/X3 and X2/X4) and none of the 32 flat attempts build() makes ever routed it (issue 20:
# 500-700 CPU-s before the pieces started); the HRLD latches and the flip-flops need two too
DOGLEGS = 1


def fold_first(mos: list[Mos], ports, R: Rules) -> bool:
    """Fold the wide devices before the first attempt when that leaves fewer nets needing a
    dogleg (dogleg_nets): the fingers pair up in other gate columns, and a crossing may go
    (rfc: N1 over QI and QI over N1 as drawn, none folded)."""
    return _dogleg_nets_of(_devices(mos, R, FOLD), ports) < _dogleg_nets_of(_devices(mos, R), ports)


def vertical_constraints(mos: list[Mos], ports) -> set[tuple[str, str]]:
    """(upper, lower) net pairs of the one-channel layout, read from the netlist. Every gate
    column pairs an NMOS and a PMOS on one gate net (_pair); whichever way the column is turned,
    its PMOS diffusion on one side faces its NMOS diffusion on the same side, at the same x
    (a shared diffusion sits half way between the gates in both rows, an unshared one at
    the same contact offset). When both are contacted signal nets, the PMOS strip's line runs
    down to its net's track and the NMOS strip's line up to its own at that x: on one layer the
    PMOS net's track must lie above the NMOS net's."""
    ns, ps = [], []
    for t in mos:        # one Dev per finger, unfolded, as _devices (no geometry needed)
        for k in range(t.ng * t.m):
            (ns if t.kind == "n" else ps).append(Dev(f"{t.name}.{k}", t.kind, t.g, t.s, t.d, 0, 0))
    return _constraints(ns, ps, ports)


def _dogleg_nets_of(devs, ports) -> int:
    return dogleg_nets(_constraints(*devs, ports))


def _constraints(ns: list[Dev], ps: list[Dev], ports) -> set[tuple[str, str]]:
    use: dict[str, int] = {}
    rows: dict[str, set] = {}
    for d in ns + ps:
        for n in (d.l, d.r):
            use[n] = use.get(n, 0) + 1
            rows.setdefault(n, set()).add(d.kind)
    gates = {d.g for d in ns + ps}

    def strip(n):       # as _build_once's needs_contact: a bare series node has no strip
        return n not in POWER and (n in ports or n in gates or use[n] != 2 or len(rows[n]) > 1)

    out = set()
    for c in _pair(ns, ps):
        if c.n and c.p:
            for up, low in ((c.p.l, c.n.l), (c.p.r, c.n.r)):
                if up != low and strip(up) and strip(low):
                    out.add((up, low))
    return out


def dogleg_nets(edges: set[tuple[str, str]], limit: int = DOGLEGS + 1) -> int:
    """How many nets must leave the Metal2 lines (climb to their track on Metal3 instead,
    _build_once's dogleg) before the others' tracks can be stacked in one order: the size of
    the smallest net set whose removal leaves the constraints without a cycle, counted up
    to `limit` (past that the answer is `limit`)."""
    def acyclic(es):
        succ: dict[str, list] = {}
        deg: dict[str, int] = {}
        for a, b in es:
            succ.setdefault(a, []).append(b)
            deg[b] = deg.get(b, 0) + 1
            deg.setdefault(a, 0)
        todo = [n for n, k in deg.items() if k == 0]
        seen = 0
        while todo:
            n = todo.pop()
            seen += 1
            for m in succ.get(n, ()):
                deg[m] -= 1
                if deg[m] == 0:
                    todo.append(m)
        return seen == len(deg)

    nets = sorted({n for e in edges for n in e})
    for k in range(limit):
        for cut in itertools.combinations(nets, k):
            if acyclic([e for e in edges if e[0] not in cut and e[1] not in cut]):
                return k
    return limit


def _why(sub) -> str:
    nets = {n for t in sub.mos for n in (t.d, t.g, t.s)} - set(POWER)
    return (f"{len(nets)} signal nets (pieces above {PART_NETS}), "
            f"{dogleg_nets(vertical_constraints(sub.mos, sub.ports))} dogleg nets "
            f"(pieces above {DOGLEGS})")


def path(sub) -> str:
    """'flat' (one channel, build) or 'partitioned' (pieces, build_partitioned), from the
    netlist alone: pieces when the cell has more signal nets than one channel holds
    (PART_NETS) or when its vertical constraints (vertical_constraints) form cycles that only
    more than DOGLEGS nets on Metal3 doglegs can break (dogleg_nets)."""
    check_fingers(sub)
    nets = {n for t in sub.mos for n in (t.d, t.g, t.s)} - set(POWER)
    if len(nets) > PART_NETS:
        return "partitioned"
    if dogleg_nets(vertical_constraints(sub.mos, sub.ports)) > DOGLEGS:
        return "partitioned"
    return "flat"


def library_ports(name: str, netlist) -> list[str]:
    """The cell's pins in the library's order (keddun.catalog: inputs, output, VDD VSS; the
    order of the Verilog model and of every instance a netlister writes), after checking that
    the netlist's `.subckt` line has that order: the kit LVS pairs pins by name, so a line in
    another order would pass it while every positional instance connects the wrong nets."""
    fam = family_of(name)
    want = [*fam.inputs, *([fam.output] if fam.output else []), *SUPPLIES]
    path = Path(netlist) if netlist else find_netlist(name)
    if not path.exists():
        raise KeddunError(f"netlist not found: {path}")
    got = parse_file(path).get(name).ports
    if got != want:
        raise KeddunError(f"{name}: {path}: .subckt ports {' '.join(got)} are not in the "
                          f"library's order {' '.join(want)} (inputs, output, VDD VSS)")
    return want


def _spice_for_lvs(sub) -> str:
    out = [f".SUBCKT {sub.name} {' '.join(sub.ports)}"]
    for t in sub.mos:
        out.append(f"M{t.name.replace('/', '_')} {t.d} {t.g} {t.s} {t.b} {t.model} "
                   f"w={t.w * 1e6:.4f}u l={t.l * 1e6:.4f}u ng={t.ng} m={t.m}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- abutment check

def abut_array(cells: list[Built], rows: int = 2, name: str = "ABUT") -> Cell:
    """Place the given cells side by side in `rows` rows, every other row mirrored (VDD to VDD)."""
    top = Cell(name)
    y = 0
    for r in range(rows):
        x = 0
        for b in cells:
            ci = top.ly.create_cell(b.cell.top.name + f"_r{r}_{x}")
            ci.copy_shapes(b.cell.top)
            if r % 2 == 0:
                t = db.Trans(0, False, x, y)
            else:   # mirrored about the x axis: VDD meets the row below's VDD
                t = db.Trans(0, True, x, y + HEIGHT)
            top.top.insert(db.CellInstArray(ci.cell_index(), t))
            x += b.width
        y += HEIGHT
    return top


# ---------------------------------------------------------------- CLI stage

def add_arguments(p):
    p.add_argument("name", help="cell name (subckt in the netlist), or TAP/FILL1/FILL2/FILL4")
    p.add_argument("--netlist", help="schematic netlist (default cells/NAME.sp)")
    p.add_argument("--out", default="build/cells", help="output root (default build/cells)")
    p.add_argument("--pdk-root", help="override $PDK_ROOT")
    p.add_argument("--no-check", action="store_true", help="write GDS/LEF only, skip DRC and LVS")
    p.add_argument("--no-drc", action="store_true",
                   help="skip the kit DRC (make checks every cell in one run: python -m keddun.drc)")


def cpu_seconds(children: bool = False) -> float:
    """User + system CPU seconds of this process (or of its finished children) so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN if children else resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def cell_outputs(name: str) -> tuple[str, ...]:
    """What `keddun cell NAME` writes in OUT/NAME (a run that writes fewer removes the others)."""
    return (f"{name}.gds", f"{name}.lef", "layout.cpu", "layout.path", "drc", "drc.txt",
            f"{name}.lvs.sp", "lvs", "lvs.txt", "lvs.cpu")


def run(args, make_cell=None, unreachable=None) -> int:
    """make_cell / unreachable: the generator and its pin-access check (keddun.gen.cli passes the
    small-cell generator's; default this module's). The output folder is checked before the
    layout starts; the run writes into a staging folder (kit.staged) whose files replace
    OUT/NAME's only as the run ends: a failed or interrupted run leaves no GDS or LEF without its
    verdict, and a refused netlist leaves nothing."""
    if not args.name or "/" in args.name or args.name.startswith("."):
        raise KeddunError(f"'{args.name}' is not a cell name")
    # the pin order first: a netlist in another order is refused before anything is drawn or made
    ports = None if args.name.upper() in FILLERS else library_ports(args.name, args.netlist)
    root = kit.out_dir(args.out, "--out")
    with kit.staged(root / args.name, cell_outputs(args.name)) as out:
        return _run(args, out, ports, make_cell, unreachable)


def _run(args, out: Path, ports, make_cell, unreachable) -> int:
    from . import drc, lef, lvs
    R = Rules(load_rules(args.pdk_root))
    t0, c0 = time.time(), cpu_seconds()
    b, spice = (make_cell or make)(args.name, Path(args.netlist) if args.netlist else None, R)
    gds = out / f"{args.name}.gds"
    b.cell.write(gds)
    kit.atomic_write(out / f"{args.name}.lef", lef.lef_text(b, args.name, R))
    # process CPU, not wall: the figure scripts/order_cells.py orders the Makefile by, the
    # same on a loaded machine; the path says which generator the netlist rule chose
    cpu = cpu_seconds() - c0
    kit.atomic_write(out / "layout.cpu", f"{cpu:.1f}\n")
    kit.atomic_write(out / "layout.path", f"{b.path}\n")
    print(f"{args.name}: {b.width / 1000:.2f} x {HEIGHT / 1000:.2f} um ({b.path}), layout "
          f"{cpu:.1f} CPU-s ({time.time() - t0:.1f} s wall)", file=sys.stderr)
    # the block router needs a Via1 landing on every Metal1-only input (see _landing)
    shut = (unreachable or open_inputs)(b, R)
    if shut:
        print(f"{args.name}: no Via1 landing on input {', '.join(shut)}", file=sys.stderr)
    if args.no_check:
        return 1 if shut else 0
    if args.no_drc:
        d = drc.DrcResult(0)
        (out / "drc.txt").unlink(missing_ok=True)     # a stale verdict must not outlive its layout
    else:
        d = drc.run_drc(gds, args.name, out / "drc", args.pdk_root)
        kit.atomic_write(out / "drc.txt", d.report())
        print(f"{args.name}: DRC {d.count} errors ({d.seconds:.1f} s)", file=sys.stderr)
    if spice is None:   # fillers: no devices, the kit LVS has nothing to compare
        kit.atomic_write(out / "lvs.txt", "LVS N/A (no devices)\n")
        return 0 if d.count == 0 and not shut else 1
    sp = out / f"{args.name}.lvs.sp"
    kit.atomic_write(sp, spice)
    c0 = cpu_seconds() + cpu_seconds(children=True)
    v = lvs.run_lvs(gds, sp, args.name, out / "lvs", args.pdk_root, combine=b.folded, ports=ports)
    kit.atomic_write(out / "lvs.txt", v.report())
    cpu = cpu_seconds() + cpu_seconds(children=True) - c0
    kit.atomic_write(out / "lvs.cpu", f"{cpu:.1f}\n")
    print(f"{args.name}: LVS {v.verdict} ({cpu:.1f} CPU-s, {v.seconds:.1f} s wall)", file=sys.stderr)
    return 0 if (d.count == 0 and v.ok and not shut) else 1
