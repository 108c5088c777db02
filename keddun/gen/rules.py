"""Template and guard-ring dimensions of the new small-cell generator (nm), all from the kit deck.

The deck values come from keddun.layout.Rules (the same reader `keddun tech` uses); this module
only derives the ring template from them. Each number says which rule sets it.

Vertical structure (y, bottom to top), one cell 12 x 0.42 um tall:
  VSS rail (Metal1 on track 0) over the ptap rail bar | NMOS row, bottom-aligned |
  ptap mid bar | --- NWell / pSD edge at mid-height --- | ntap mid bar |
  PMOS row, top-aligned | ntap rail bar under the VDD rail (track 12).
Horizontally each half has a side bar near each cell edge, so every half has a closed tap ring.

Why the side bars sit 0.185 um inside the edge instead of on it: the old generator's cells keep
their NMOS Activ 0.105 um from the cell edge (Act.b / 2). A ptap side bar needs pSD around it,
and pSD must stay pSD.d = 0.18 um from a neighbour's NMOS Activ, so the pSD band starts at
>= 0.075 um inside our edge; two of our cells abutted must then keep their bands pSD.b = 0.31 um
apart (or merge them), which sets the band 0.155 um inside each edge. Once every cell is drawn by
this generator the bars can move onto the edge and merge with the neighbour's.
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
    psd_ext: int          # pSD beyond the cell edge at the rails (as the old template: merges)
    band_in: int          # pSD side band starts this far inside the edge
    band_w: int           # pSD band width (pSD.a)
    bar_in: int           # side bar Activ starts this far inside the edge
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


def template(R: Rules) -> Template:
    H, mid = HEIGHT, HEIGHT // 2
    tap_half = R.cnt // 2 + R.cnt_act                       # Cnt.a / 2 + Cnt.c
    rail_half = 160                                          # keddun.tech.rail_width / 2
    psd_ext = max(R.psd_enc_ptap, R.psd_enc_p - R.edge_act)  # as layout.template
    # old neighbours keep NMOS Activ edge_act from the edge: our pSD >= pSD.d - edge_act inside;
    # two of ours abutted: 2 * band_in >= pSD.b
    band_in = max(up(R.raw["pSD_d"] * 1000) - R.edge_act, up(R.raw["pSD_b"] * 1000 / 2))
    band_w = up(R.raw["pSD_a"] * 1000)
    bar_in = band_in + R.psd_enc_ptap                        # pSD.c1 around the ptap bar
    bar_w = up(R.raw["Act_a"] * 1000)
    # ptap mid bar: NW.f from the NWell edge; its pSD band must clear an old neighbour's PMOS
    # pSD (which starts at mid-height, psd_ext into our cell) by pSD.b, corner to corner
    dx = band_in - psd_ext
    sp = up(R.raw["pSD_b"] * 1000)
    dy = up((max(sp * sp - dx * dx, 0)) ** 0.5)
    band_top = min(mid - dy, mid)
    bar_top = min(mid - up(R.raw["NW_f"] * 1000), band_top - R.psd_enc_ptap)
    p_mid_bar = (bar_top - bar_w, bar_top)
    p_mid_band = (min(p_mid_bar[0] - R.psd_enc_ptap, band_top - band_w), band_top)
    n_mid_bar = (mid + R.nw_enc_tap, mid + R.nw_enc_tap + bar_w)      # NW.e
    # device Activ: Act.b from the side bars; NMOS pSD.d from the band, PMOS inside its pSD
    n_act_in = max(bar_in + bar_w + R.act_sp, band_in + band_w + up(R.raw["pSD_d"] * 1000))
    # the PMOS pSD clears a neighbour's (old) PMOS pSD by pSD.b and our ntap bar by pSD.d1
    pmos_psd_in = max(psd_ext + sp, bar_in + bar_w + R.psd_sp_ntap)
    p_act_in = max(bar_in + bar_w + R.act_sp, pmos_psd_in + R.psd_enc_p)
    pmos_psd = (n_mid_bar[1] + R.psd_sp_ntap, H - tap_half - R.psd_sp_ntap)
    n_y0 = R.psd_bot_top + R.psd_sp_ngate                   # pSD.j from the rail band
    n_ymax = p_mid_band[0] - R.psd_sp_ngate                  # pSD.j from the mid band
    p_y1 = pmos_psd[1] - R.psd_enc_pgate                     # pSD.i
    p_ymin = pmos_psd[0] + R.psd_enc_pgate
    nwell = (mid, H + tap_half + R.nw_enc_tap)
    return Template(R, H, rail_half, tap_half, psd_ext, band_in, band_w, bar_in, bar_w, p_mid_bar,
                    p_mid_band, n_mid_bar, n_act_in, p_act_in, pmos_psd_in, pmos_psd, n_y0, n_ymax,
                    p_y1, p_ymin, nwell)


def sites_for(width: int) -> int:
    return -(-width // SITE)
