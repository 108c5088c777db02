"""`keddun tech`: the cell template and lclayout's technology file, from the kit's DRC deck.

Every rule value comes from the kit at run time: numbers from
rule_decks/sg13g2_tech_default.json, GDS layer numbers from rule_decks/layers_def.drc, and
each rule must be one that a .drc file of the deck actually checks (drc_rules['Cnt_a']),
so a renamed or dropped rule stops us instead of silently drifting. The template itself
(track pitch, track count, site width) is ours and comes from options.

Grid convention shared by every later stage (layout, LEF, OpenROAD):
  horizontal tracks at y = k * track_pitch, k = 0..tracks (VSS rail on k=0, VDD on k=tracks);
  vertical tracks at x = k * site (gates and Metal2 on them, as lclayout and the kit's
  platform place them);  NWell and pSD edge at height/2.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import KeddunError
from .kit import atomic_write, kit_dir

DECK_REL = "libs.tech/klayout/tech/drc"
TECH_LEF_REL = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SITE_NAME = "keddun_tall"

# Rules the template and the generators depend on (kit spelling with '_' for '.').
RULES = [
    "grid", "Act_a", "Act_b", "Act_d", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f",
    "M1_a", "M1_b", "M1_c1", "M1_d", "V1_a", "V1_b", "V1_c1", "Mn_a", "Mn_b", "Mn_d",
]
# Drawing layers the cells use: our name -> variable in layers_def.drc
LAYERS = {
    "Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw", "nSD": "nsd_drw",
    "pSD": "psd_drw", "NWell": "nwell_drw", "Metal1": "metal1_drw", "Metal1.pin": "metal1_pin",
    "Metal1.text": "metal1_text", "Via1": "via1_drw", "Metal2": "metal2_drw",
    "Metal2.pin": "metal2_pin", "Metal2.text": "metal2_text",
    "prBoundary": "prboundary_drw",
}


@dataclass(frozen=True)
class Template:
    track_pitch: float = 0.42
    tracks: int = 12
    site: float = 0.48

    @property
    def height(self) -> float:
        return round(self.tracks * self.track_pitch, 6)

    @property
    def mid(self) -> float:
        """NWell / pSD edge: PMOS above, NMOS below."""
        return round(self.height / 2, 6)


class Deck:
    """Rule values, descriptions and layer numbers read out of the kit's KLayout DRC deck."""

    def __init__(self, deck_dir: Path):
        self.dir = Path(deck_dir)
        rd = self.dir / "rule_decks"
        js = rd / "sg13g2_tech_default.json"
        if not js.is_file():
            raise KeddunError(f"DRC deck not found: {js}")
        try:
            self.values = json.loads(js.read_text())["drc_rules"]
        except (ValueError, KeyError) as e:
            raise KeddunError(f"{js}: unreadable rule table ({e})") from None
        drc_text = "\n".join(p.read_text(errors="replace") for p in sorted(rd.rglob("*.drc")))
        # main rules read their value as drc_rules['Cnt_a']; the extra rules of
        # sg13g2_maximal.drc carry it inline and name the check in .output("Act.d", ...)
        self.checked = set(re.findall(r"drc_rules\['([^']+)'\]", drc_text)) | {
            n.replace(".", "_") for n in re.findall(r"output\(\s*\"([A-Za-z0-9]+\.[\w.]+)\"", drc_text)}
        self.layers = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in re.finditer(
            r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", drc_text, re.M)}
        self.descr = {n.replace(".", "_"): d.rsplit(" = ", 1)[0] for n, d in re.findall(
            r'output\(\s*"([A-Za-z0-9]+\.[\w.]+)",\s*"([^"]*)"', drc_text)}
        for n, d in re.findall(r"#\s*Rule ([A-Za-z0-9]+\.[\w.]+):\s*(.*)", drc_text):
            self.descr.setdefault(n.replace(".", "_"), re.split(r"\s+is\s+[\d.]+", d.strip())[0].rstrip(". "))
        self.descr.update({k.replace("M2_", "Mn_"): d for k, d in self.descr.items() if k.startswith("M2_")})
        for md in sorted((self.dir / "docs").glob("*_rules.md")):
            for row in md.read_text(errors="replace").splitlines():
                cells = [c.strip() for c in row.strip().strip("|").split("|")]
                if len(cells) >= 2 and re.fullmatch(r"[A-Za-z0-9]+\.[\w.]+", cells[0]):
                    text = re.sub(r"^[\d.]+\s+\S+\s+", "", cells[1]) if cells[1][:1].isdigit() else cells[1]
                    self.descr[cells[0].replace(".", "_")] = text

    def rule(self, name: str) -> float:
        if name not in self.values:
            raise KeddunError(f"rule {name} missing from {self.dir}/rule_decks/sg13g2_tech_default.json")
        # the json's generic Metal(n) rules (Mn_d) are checked per layer (M2.d ...)
        aliases = {name, name.replace("Mn_", "M2_"), name.replace("Vn_", "V2_")}
        if name != "grid" and not aliases & self.checked:
            raise KeddunError(f"rule {name} is not checked by any .drc file in {self.dir}/rule_decks")
        v = self.values[name]
        if not isinstance(v, (int, float)):
            raise KeddunError(f"rule {name} has no numeric value ({v!r})")
        return float(v)

    def layer(self, name: str) -> tuple[int, int]:
        var = LAYERS[name]
        if var not in self.layers:
            raise KeddunError(f"layer {name} ({var}) not defined in {self.dir}/rule_decks/layers_def.drc")
        return self.layers[var]


def load_deck(pdk_root=None, deck_dir=None) -> Deck:
    return Deck(Path(deck_dir) if deck_dir else kit_dir(pdk_root) / DECK_REL)


def load_rules(pdk_root=None, deck_dir=None) -> dict[str, float]:
    """All rules the generators need, in um (µm² for areas), checked against the deck."""
    deck = load_deck(pdk_root, deck_dir)
    return {r: deck.rule(r) for r in RULES}


def min_height(r: dict[str, float]) -> float:
    """Smallest cell height that holds tap ring + one contacted device per half (um).

    Per half: half the guard-ring Activ (contact + enclosure), Activ space, a contacted
    device (contact + enclosure both sides), NWell enclosure of the PMOS Activ to mid-height.
    """
    tap_half = r["Cnt_a"] / 2 + r["Cnt_c"]
    device = r["Cnt_a"] + 2 * r["Cnt_c"]
    return 2 * (tap_half + r["Act_b"] + device + r["NW_c"])


def rail_width(r: dict[str, float], t: Template) -> float:
    """Widest rail that still leaves track 1 (and tracks-1) free for a min-width Metal1 wire."""
    return round(2 * (t.track_pitch - r["M1_a"] / 2 - r["M1_b"]), 6)


# --- lclayout technology file -------------------------------------------------------------

def _nm(um: float) -> int:
    return int(round(um * 1000))


def lclayout_tech(deck: Deck, t: Template) -> str:
    r = {k: deck.rule(k) for k in RULES}
    if t.height < min_height(r):
        raise KeddunError(f"{t.tracks} tracks x {t.track_pitch} um = {t.height} um is below the "
                          f"minimum cell height {min_height(r):.3f} um for the kit's rules")
    rail = rail_width(r, t)
    if rail < r["M1_a"]:
        raise KeddunError(f"track pitch {t.track_pitch} um leaves no room for a Metal1 rail")

    def v(rule, scale=1000, sep=","):
        """'<value in nm><sep>  # Rule: description' -- sep is ',' inside dicts, '' for scalars."""
        return f"{int(round(r[rule] * scale))}{sep}  # {rule}: {deck.descr.get(rule, '')}".rstrip(": ")

    def s(rule):
        return v(rule, sep="")

    L = []
    w = L.append
    w('"""lclayout technology file for the Keddun tall template on IHP SG13G2.')
    w("")
    w("Generated by `keddun tech` from the kit's KLayout DRC deck; do not edit by hand.")
    w(f"Template: {t.tracks} tracks x {t.track_pitch} um = {t.height} um high, site {t.site} um,")
    w("rails and pins on Metal1, NWell/pSD edge at mid-height, ntap/ptap ring under the rails.")
    w('"""')
    w("from lclayout.layout.layers import *")
    w("from lclayout.writer.gds_writer import GdsWriter")
    w("from lclayout.writer.lef_writer import LefWriter")
    w("")
    w("db_unit = 1e-9  # lengths below are in nm")
    w("")
    w("# GDS layer/datatype, from the kit's rule_decks/layers_def.drc")
    lm = {
        "l_nwell": "NWell", "l_ndiffusion": "Activ", "l_pdiffusion": "Activ", "l_nplus": "nSD",
        "l_pplus": "pSD", "l_poly": "GatPoly", "l_pdiff_contact": "Cont", "l_ndiff_contact": "Cont",
        "l_poly_contact": "Cont", "l_metal1": "Metal1", "l_metal1_pin": "Metal1.pin",
        "l_via1": "Via1", "l_metal2": "Metal2", "l_metal2_pin": "Metal2.pin",
        "l_abutment_box": "prBoundary", "l_metal1_label": "Metal1.text",
        "l_metal2_label": "Metal2.text",
    }
    w("output_map = {")
    for k, name in lm.items():
        w(f"    {k}: {deck.layer(name)},  # {name}")
    w("}")
    w("")
    w("# Template (options of `keddun tech`)")
    w(f"unit_cell_width = {_nm(t.site)}  # site width")
    w(f"unit_cell_height = {_nm(t.height)}  # {t.tracks} tracks x {t.track_pitch} um")
    w(f"routing_grid_pitch_x = {_nm(t.site)}  # vertical tracks: one per site")
    w(f"routing_grid_pitch_y = {_nm(t.track_pitch)}  # horizontal tracks")
    w("grid_offset_x = 0  # vertical tracks (and gates) on multiples of the site width")
    w("grid_offset_y = routing_grid_pitch_y  # track 0 and the top track carry the rails")
    w("grid_ys = list(range(grid_offset_y, unit_cell_height - grid_offset_y + 1, routing_grid_pitch_y))")
    w(f"power_rail_width = {_nm(rail)}  # 2*(track pitch - M1_a/2 - M1_b): track 1 stays free")
    w("power_layer = [l_metal1]")
    w("pin_layer = l_metal1")
    w("")
    w("# Devices")
    w(f"gate_length = {s('Gat_a')}")
    w("gate_length_nmos = gate_length")
    w("gate_length_pmos = gate_length")
    w(f"gate_extension = {s('Gat_c')}")
    w(f"minimum_gate_width_nfet = {s('Act_a')}")
    w(f"minimum_gate_width_pfet = {s('Act_a')}")
    w("transistor_channel_width_sizing = 1.0  # widths come from cells/*.sp as they are")
    # gate end cap plus half the GatPoly space, so poly of abutted cells keeps Gat_b
    off = max(r["Act_b"] / 2, r["Gat_c"] + r["Gat_b"] / 2)
    w(f"transistor_offset_y = {_nm(off)}  # Gat_c+Gat_b/2 (>= Act_b/2): end cap + half GatPoly space")
    w("")
    w("routing_layers = {l_pdiffusion: 'h', l_ndiffusion: 'h', l_poly: 'v', l_metal1: 'hv', l_metal2: 'v'}")
    w("connectable_layers = {l_nwell, l_pplus, l_nplus}")
    w("")
    w("via_size = {")
    for k in ("l_pdiff_contact", "l_ndiff_contact", "l_poly_contact"):
        w(f"    {k}: {v('Cnt_a')}")
    w(f"    l_via1: {v('V1_a')}")
    w("}")
    w("minimum_width = {")
    w(f"    l_ndiffusion: {v('Act_a')}")
    w(f"    l_pdiffusion: {v('Act_a')}")
    w(f"    l_poly: {v('Gat_a')}")
    w(f"    l_pplus: {v('pSD_a')}")
    w(f"    l_metal1: {v('M1_a')}")
    w(f"    l_metal2: {v('Mn_a')}")
    w("}")
    w("wire_width = {")
    w(f"    l_ndiffusion: {v('Act_a')}")
    w(f"    l_pdiffusion: {v('Act_a')}")
    w(f"    l_poly: {v('Gat_a')}")
    w(f"    l_metal1: {v('M1_a')}")
    w(f"    l_metal2: {v('Mn_a')}")
    w("}")
    w("wire_width_horizontal = dict(wire_width)")
    w("minimum_pin_width = wire_width[l_metal1]")
    w("min_spacing = {")
    w("    (l_nwell, l_pwell): 0,  # template: NWell and (undrawn) PWell meet at mid-height")
    for pair, rule in [(("l_ndiffusion", "l_ndiffusion"), "Act_b"), (("l_pdiffusion", "l_pdiffusion"), "Act_b"),
                       (("l_ndiffusion", "l_pdiffusion"), "Act_b"), (("l_poly", "l_poly"), "Gat_b"),
                       (("l_poly", "l_ndiffusion"), "Gat_d"), (("l_poly", "l_pdiffusion"), "Gat_d"),
                       (("l_pdiff_contact", "l_pdiff_contact"), "Cnt_b"),
                       (("l_ndiff_contact", "l_ndiff_contact"), "Cnt_b"),
                       (("l_poly_contact", "l_poly_contact"), "Cnt_b"),
                       (("l_pdiff_contact", "l_ndiff_contact"), "Cnt_b"),
                       (("l_pdiff_contact", "l_poly_contact"), "Cnt_b"),
                       (("l_ndiff_contact", "l_poly_contact"), "Cnt_b"),
                       (("l_poly", "l_pdiff_contact"), "Cnt_f"), (("l_poly", "l_ndiff_contact"), "Cnt_f"),
                       (("l_poly_contact", "l_ndiffusion"), "Cnt_e"), (("l_poly_contact", "l_pdiffusion"), "Cnt_e"),
                       (("l_pplus", "l_pplus"), "pSD_b"), (("l_nwell", "l_nwell"), "NW_b"),
                       (("l_metal1", "l_metal1"), "M1_b"), (("l_via1", "l_via1"), "V1_b"),
                       (("l_metal2", "l_metal2"), "Mn_b")]:
        w(f"    ({pair[0]}, {pair[1]}): {v(rule)}")
    w("}")
    w("minimum_enclosure = {")
    for pair, rule in [(("l_ndiffusion", "l_ndiff_contact"), "Cnt_c"), (("l_pdiffusion", "l_pdiff_contact"), "Cnt_c"),
                       (("l_poly", "l_poly_contact"), "Cnt_d"), (("l_metal1", "l_ndiff_contact"), "M1_c1"),
                       (("l_metal1", "l_pdiff_contact"), "M1_c1"), (("l_metal1", "l_poly_contact"), "M1_c1"),
                       (("l_metal1", "l_via1"), "V1_c1"), (("l_metal2", "l_via1"), "V1_c1"),
                       (("l_nwell", "l_pdiffusion"), "NW_c"), (("l_pplus", "l_pdiffusion"), "pSD_c"),
                       (("l_pplus", "l_pdiff_contact"), "Cnt_g2"), (("l_nplus", "l_ndiff_contact"), "Cnt_c")]:
        w(f"    ({pair[0]}, {pair[1]}): {v(rule)}")
    w("}")
    w("minimum_notch = {")
    w(f"    l_ndiffusion: {v('Act_b')}")
    w(f"    l_pdiffusion: {v('Act_b')}")
    w(f"    l_poly: {v('Gat_b')}")
    w(f"    l_metal1: {v('M1_b')}")
    w(f"    l_metal2: {v('Mn_b')}")
    w("}")
    w("min_area = {  # nm^2")
    w(f"    l_ndiffusion: {v('Act_d', 1e6)}")
    w(f"    l_pdiffusion: {v('Act_d', 1e6)}")
    w(f"    l_poly: {v('Gat_e', 1e6)}")
    w(f"    l_metal1: {v('M1_d', 1e6)}")
    w(f"    l_metal2: {v('Mn_d', 1e6)}")
    w("}")
    w("")
    w("# Router costs: prefer Metal1, avoid diffusion and poly as wires")
    w("weights_horizontal = {l_ndiffusion: 10000, l_pdiffusion: 10000, l_poly: 2, l_metal1: 1, l_metal2: 2}")
    w("weights_vertical = {l_ndiffusion: 10000, l_pdiffusion: 10000, l_poly: 1, l_metal1: 1, l_metal2: 2}")
    w("via_weights = {(l_metal1, l_ndiffusion): 500, (l_metal1, l_pdiffusion): 500,")
    w("               (l_metal1, l_poly): 500, (l_metal1, l_metal2): 400}")
    w("multi_via = {(l_metal1, l_poly): 1, (l_metal1, l_metal2): 1}")
    w("orientation_change_penalty = 100")
    w("")
    w("output_writers = [")
    w("    GdsWriter(db_unit=db_unit, output_map=output_map),")
    w(f"    LefWriter(output_map={{l_metal1: 'Metal1', l_metal1_pin: 'Metal1', l_metal2: 'Metal2'}},")
    w(f"              obstruction_layers=[l_metal1, l_metal2], site={SITE_NAME!r},")
    w("              db_unit=1e-6),  # lclayout's LEF writer scales by db_unit*1e3: this gives um")
    w("]")
    return "\n".join(L) + "\n"


# --- the same template for OpenROAD -------------------------------------------------------

def site_lef(t: Template) -> str:
    return (f"# Keddun template site: {t.tracks} tracks of {t.track_pitch} um; written by `keddun tech`\n"
            f"VERSION 5.8 ;\nSITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {t.site:.3f} BY {t.height:.3f} ;\nEND {SITE_NAME}\n\nEND LIBRARY\n")


def _lef_pitches(tech_lef: Path) -> dict[str, tuple[str, float]]:
    out, layer = {}, None
    for line in tech_lef.read_text().splitlines():
        tok = line.split()
        if tok[:1] == ["LAYER"] and len(tok) >= 2:
            layer = tok[1]
        elif tok[:1] == ["DIRECTION"] and layer:
            out.setdefault(layer, [None, None])[0] = tok[1]
        elif tok[:1] == ["PITCH"] and layer:
            out.setdefault(layer, [None, None])[1] = float(tok[1])
    return {k: (d, p) for k, (d, p) in out.items() if d and p}


def tracks_tcl(t: Template, tech_lef: Path) -> str:
    """make_tracks for every routing layer of the kit's tech LEF, on our grid.

    The kit's pitches are kept; a layer whose pitch disagrees with the template
    (horizontal = track pitch, vertical = site) would route off our pins, so stop.
    """
    lines = [f"# Keddun routing tracks ({t.tracks} x {t.track_pitch} um, site {t.site} um); "
             "written by `keddun tech`"]
    for layer, (direction, pitch) in _lef_pitches(tech_lef).items():
        if layer.startswith("Metal"):
            want = t.track_pitch if direction == "HORIZONTAL" else t.site
            if not math.isclose(pitch, want, abs_tol=1e-6):
                raise KeddunError(f"{tech_lef}: {layer} pitch {pitch} um disagrees with the template ({want} um)")
            lines.append(f"make_tracks {layer} -x_offset 0.000 -x_pitch {t.site:.3f} "
                         f"-y_offset 0.000 -y_pitch {t.track_pitch:.3f}")
        else:
            lines.append(f"make_tracks {layer} -x_offset {pitch / 2:.3f} -x_pitch {pitch:.3f} "
                         f"-y_offset {pitch / 2:.3f} -y_pitch {pitch:.3f}")
    return "\n".join(lines) + "\n"


# --- stage --------------------------------------------------------------------------------

def add_arguments(p):
    p.add_argument("--height-tracks", type=int, default=12, help="cell height in tracks (default 12)")
    p.add_argument("--track-pitch", type=float, default=0.42, help="horizontal track pitch, um")
    p.add_argument("--site-width", type=float, default=0.48, help="site width = vertical track pitch, um")
    p.add_argument("--out", default="build/views/tech/sg13g2_tall.py",
                   help="lclayout tech file to write, the SITE LEF and tracks beside it (default under "
                        "build/views, where `make` writes them; make views-commit copies them to tech/)")
    p.add_argument("--pdk-root", help="override $PDK_ROOT")
    p.add_argument("--deck", help="DRC deck folder (default: the kit's libs.tech/klayout/tech/drc)")


def run(args) -> int:
    t = Template(args.track_pitch, args.height_tracks, args.site_width)
    if t.tracks < 1:
        raise KeddunError("--height-tracks must be positive")
    deck = load_deck(args.pdk_root, args.deck)
    tech = lclayout_tech(deck, t)          # all checks before anything is written
    tech_lef = kit_dir(args.pdk_root) / TECH_LEF_REL
    if not tech_lef.is_file():
        raise KeddunError(f"kit tech LEF missing: {tech_lef}")
    tracks = tracks_tcl(t, tech_lef)
    out = Path(args.out)
    atomic_write(out, tech)
    atomic_write(out.with_name(f"{SITE_NAME}_site.lef"), site_lef(t))
    atomic_write(out.with_name(f"{SITE_NAME}_tracks.tcl"), tracks)
    print(f"wrote {out}, {SITE_NAME}_site.lef, {SITE_NAME}_tracks.tcl: "
          f"height {t.height} um ({t.tracks} x {t.track_pitch}), site {t.site} um")
    return 0
