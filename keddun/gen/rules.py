"""Template and guard-ring dimensions of the new small-cell generator (nm), all from the kit deck.

The deck values come from keddun.layout.Rules (the same reader `keddun tech` uses); this module
only derives the ring template from them. Each number says which rule sets it.

Vertical structure (y, bottom to top), one cell 12 x 0.42 um tall:
  VSS rail (Metal1 on track 0) over the ptap rail bar | NMOS row, bottom-aligned |
  ptap mid bar | --- NWell / pSD edge at mid-height --- | ntap mid bar |
  PMOS row, top-aligned | ntap rail bar under the VDD rail (track 12).
Horizontally each half has a side bar on each cell edge, so every half has a closed tap ring.

The side bars sit ON the cell edge (issue 22): each bar's Activ is Act.a = 0.15 um wide and
centred on the edge (0.075 um either side), its pSD band (ptap) pSD.a = 0.31 um wide and centred
too, the NWell around the ntap bar NW.e = 0.24 um beyond it. A cell alone is clean; two abutted
cells' bars, bands and wells coincide and merge into one shared bar, whichever way either cell is
flipped. The rail and mid bars reach the bar's outer edge, so the merged rings of a row are one
polygon with one hole per cell half.

What a neighbour's edge column asks of the devices (keddun.layout.Rules, the numbers shared with
keddun/layout.py, whose cells keep their devices as far in and draw no side bars):
  NMOS Activ: pSD.d = 0.18 from the ptap band (0.155 inside the edge), Act.b from the bar:
    0.335 um inside the edge (n_act_in);
  PMOS pSD: pSD.b = 0.31 from the neighbour's PMOS pSD, kept as far in: 0.155 um (pSD.d1 from
    the ntap bar asks only 0.105) (pmos_psd_in); PMOS Activ pSD.c = 0.18 inside it: 0.335 um;
  poly pads: Gat.d and Cnt.e from the bar: 0.145 um (keddun.gen.route keeps them clear of the
    drawn bars anyway).
The ptap band's top corner meets a layout.py neighbour's PMOS pSD (from mid-height, 0.155 um in)
corner to corner: pSD.b sets the band's top 0.31 um below mid-height, and with it the ptap mid
bar (pSD.c1 inside it, NW.f from the NWell) and the NMOS row's top (pSD.j below the mid band).
The old placement (bars 0.185 um inside, devices 0.645 um in) spent 0.65 um more per cell.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..layout import GRID, HEIGHT, SITE, Rules

G = 170           # routing grid pitch: Metal1 width + space (M1.a + M1.b = 0.34) is two pitches
HG = G // 2       # the GatPoly grid lies half a pitch right of the Metal1 grid (see route.py)


def up(n: float) -> int:
    """Round up to the 5 nm manufacturing grid."""
    n = int(-(-n // 1))
    return -(-n // GRID) * GRID


@dataclass
class Template:
    R: Rules
    H: int
    rail_half: int        # Metal1 rails: 0.32 um, so Metal1 track 1 stays free (keddun.tech)
    tap_half: int         # rail bar Activ half height: one Cont + Cnt.c on both sides
    psd_ext: int          # the VSS rail's pSD band reaches this far past the edge
    bar_half: int         # side bar Activ half width, centred on the edge (Act.a / 2)
    band_half: int        # ptap side band pSD half width, centred on the edge (pSD.a / 2)
    nw_side: int          # NWell past the edge (around the ntap side bar: NW.e)
    band_w: int           # pSD mid band height (pSD.a)
    bar_w: int            # side / mid bar Activ width (Act.a)
    p_mid_bar: tuple      # ptap mid bar Activ y0, y1
    p_mid_band: tuple     # its pSD band y0, y1
    n_mid_bar: tuple      # ntap mid bar Activ y0, y1
    n_act_in: int         # NMOS Activ at least this far inside the edge
    p_act_in: int         # PMOS Activ at least this far inside the edge
    pmos_psd_in: int      # the PMOS pSD starts this far inside the edge
    pmos_psd: tuple       # its y0, y1
    n_y0: int             # NMOS Activ bottom
    n_ymax: int           # NMOS Activ top limit
    p_y1: int             # PMOS Activ top
    p_ymin: int           # PMOS Activ bottom limit
    nwell: tuple          # NWell y0, y1

    @property
    def act_in(self) -> int:
        return max(self.n_act_in, self.p_act_in)

    @property
    def bar_in(self) -> int:
        """Where the left side bar's Activ starts, from the edge inwards (negative: outside)."""
        return -self.bar_half


def template(R: Rules) -> Template:
    H, mid = HEIGHT, HEIGHT // 2
    tap_half = R.cnt // 2 + R.cnt_act                       # Cnt.a / 2 + Cnt.c
    rail_half = 160                                          # keddun.tech.rail_width / 2
    bar_half, band_half = R.bar_half, R.band_half            # Act.a / 2; pSD.a / 2 (>= pSD.c1)
    psd_ext = band_half                                      # the rail band meets the side band
    nw_side = bar_half + R.nw_enc_tap                        # NW.e around the ntap side bar
    bar_w = up(R.raw["Act_a"] * 1000)
    band_w = up(R.raw["pSD_a"] * 1000)
    sp = up(R.raw["pSD_b"] * 1000)
    # ptap mid band's top: pSD.b from a layout.py neighbour's PMOS pSD, which starts at mid-height
    # R.side_psd past our edge while our band ends band_half past it (corner to corner)
    dx = max(R.side_psd - band_half, 0)
    band_top = mid - up((max(sp * sp - dx * dx, 0)) ** 0.5)
    # ptap mid bar: NW.f from the NWell edge, pSD.c1 inside the band
    bar_top = min(mid - up(R.raw["NW_f"] * 1000), band_top - R.psd_enc_ptap)
    p_mid_bar = (bar_top - bar_w, bar_top)
    p_mid_band = (min(p_mid_bar[0] - R.psd_enc_ptap, band_top - band_w), band_top)
    n_mid_bar = (mid + R.nw_enc_tap, mid + R.nw_enc_tap + bar_w)      # NW.e
    # device Activ and PMOS pSD: the edge column's keep-outs (keddun.layout.Rules.side_*)
    n_act_in = max(bar_half + R.act_sp, band_half + up(R.raw["pSD_d"] * 1000))
    pmos_psd_in = R.side_psd
    p_act_in = max(bar_half + R.act_sp, pmos_psd_in + R.psd_enc_p)
    pmos_psd = (n_mid_bar[1] + R.psd_sp_ntap, H - tap_half - R.psd_sp_ntap)
    n_y0 = R.psd_bot_top + R.psd_sp_ngate                   # pSD.j from the rail band
    n_ymax = p_mid_band[0] - R.psd_sp_ngate                  # pSD.j from the mid band
    p_y1 = pmos_psd[1] - R.psd_enc_pgate                     # pSD.i
    p_ymin = pmos_psd[0] + R.psd_enc_pgate
    nwell = (mid, H + tap_half + R.nw_enc_tap)
    return Template(R, H, rail_half, tap_half, psd_ext, bar_half, band_half, nw_side, band_w,
                    bar_w, p_mid_bar, p_mid_band, n_mid_bar, n_act_in, p_act_in, pmos_psd_in,
                    pmos_psd, n_y0, n_ymax, p_y1, p_ymin, nwell)


def sites_for(width: int) -> int:
    return -(-width // SITE)
