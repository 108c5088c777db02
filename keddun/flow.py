"""Place and route a block of our cells with OpenROAD, then sign it off with the kit's tools.

`python -m keddun.flow shiftreg16` writes the block's structural Verilog, CDL and SDC from the cells
that exist (build/cells/NAME/NAME.lef + .gds), runs flow/platform/flow.tcl in openroad (strap PDN
of flow/platform/pdn.tcl, OpenSTA at typ and slow, and fast when its Liberty exists), runs the
same OpenROAD steps on a kit-cell block of the same structure (flow/kitcells) for the run-time
reference, streams the routed DEF to GDS with KLayout (our cell GDS as macro layouts), runs the
kit's DRC and LVS on it, an Icarus gate-level simulation of the routed netlist, a PNG, and writes
build/views/report/shiftreg16.md (the committed report/shiftreg16.md is its copy, made by
`make views-commit` and compared by the sign-off). The report holds what the same inputs give
again; the run times (OpenROAD per stage, ours against the kit-cell block's, DRC, LVS, the whole
flow) move from run to run and go to build/flow/BLOCK/times.tsv instead.

Reusable pieces for another block (a config + a netlist in, a signed-off GDS out):
  b = Block(name, inputs, outputs); b.add(inst, cell, {pin: net}) ...   (or build insts from a
      synthesised netlist); flow/<name>/config.tcl holds the floorplan/PDN/route settings
  env = our_platform(b, cells, out, site_lef, res)     merged+checked LEF, Liberty, CDL, tracks
  marks = place_route(b, out, period, threads, env, res[, config])        OpenROAD + STA
  _signoff(b, cells, out, threads, site_lef, res, marks, skip, t0)        GDS, kit DRC/LVS, ...
  verdict(res) -> list of failures (empty: signed off)
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import KeddunError, catalog, kit
from .lef import macro_text

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
MAP = "libs.tech/klayout/tech/sg13g2.map"
DRC_DECK = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
LIB_TYP = "lib/keddun_tall_typ_1p20V_25C.lib"
LIB_SLOW = "lib/keddun_tall_slow_1p08V_125C.lib"
LIB_FAST = "lib/keddun_tall_fast_1p32V_m40C.lib"     # hold corner: used when it exists
# the kit-cell reference block (same structure, same OpenROAD steps): the kit's own views
KIT_SC = "libs.ref/sg13g2_stdcell"
KIT_CELL_LEF = KIT_SC + "/lef/sg13g2_stdcell.lef"
KIT_LIBS = {c: f"{KIT_SC}/lib/sg13g2_stdcell_{s}.lib"
            for c, s in (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
KIT_LATCH, KIT_BUF = "sg13g2_dlhq_1", "sg13g2_buf_2"
# the kit platform's track file, read where ORFS keeps it (never copied)
KIT_TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"
PHYSICAL = ("TAP", "FILL1", "FILL2", "FILL4")
# latch families in the order the stages cycle through them
LATCHES = ("hrld", "rfc", "dice", "tmr", "hrldf")
STAGES = 16
ROW_H = 5.04
# metal above Metal1 keeps this far (um) from a rail's centre line in every cell LEF, so the strap
# PDN's via stacks may land anywhere on a rail (keddun.layout.RAIL_KEEPOUT, in nm, draws it)
RAIL_KEEPOUT = 0.50
UPPER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- cells

def find_cells(cells_dir: Path, skipped: dict | None = None) -> dict[str, tuple[Path, Path]]:
    """Cells that have both a LEF and a GDS: name -> (lef, gds).

    With `skipped` (a dict to fill), only cells whose own sign-off by `keddun cell` passed
    (drc.txt CLEAN, lvs.txt MATCH or N/A for fillers) are returned; the others land in skipped.
    """
    out = {}
    for lef in sorted(Path(cells_dir).glob("*/*.lef")):
        name = lef.stem
        gds = lef.with_suffix(".gds")
        if lef.parent.name != name or not gds.exists():
            continue
        if skipped is not None:
            d, v = lef.parent / "drc.txt", lef.parent / "lvs.txt"
            d = d.read_text() if d.exists() else ""
            v = v.read_text() if v.exists() else ""
            if not d.startswith("DRC CLEAN") or not (v.startswith("LVS MATCH") or v.startswith("LVS N/A")):
                skipped[name] = "cell not signed off (drc.txt/lvs.txt: " + \
                    (d.splitlines()[0] if d else "no DRC") + "; " + (v.splitlines()[0] if v else "no LVS") + ")"
                continue
        out[name] = (lef, gds)
    return out


def liberty_macro_mismatch(lib_text: str, lef_text: str) -> list[str]:
    """LEF macros without a Liberty cell of the same name (OpenSTA binds timing to instances
    by master name, so such a cell would be untimed in the block), filler/tap excepted."""
    cells = set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)', lib_text, re.M))
    macros = re.findall(r"^MACRO (\S+)", lef_text, re.M)
    phys = re.compile(r"^(TAP|FILL\d+)$")
    return [m for m in macros if m not in cells and not phys.match(m)]


def subckt_pins(sp_dir: Path) -> dict[str, list[str]]:
    """cell -> port order from the .subckt lines of cells/*.sp (the schematic truth)."""
    pins = {}
    for sp in sorted(Path(sp_dir).glob("*.sp")):
        for line in sp.read_text().splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt":
                pins[t[1]] = t[2:]
    return pins


def subckt_text(sp_dir: Path, names: set[str]) -> str:
    """The .subckt ... .ends blocks of the named cells, copied from cells/*.sp."""
    out, keep = [], False
    for sp in sorted(Path(sp_dir).glob("*.sp")):
        for line in sp.read_text().splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt":
                keep = t[1] in names
            if keep:
                out.append(line)
            if t and t[0].lower() == ".ends":
                keep = False
    return "\n".join(out) + "\n"


def _rects(lines):
    """(layer, (x0, y0, x1, y1)) for each RECT in a LEF PORT/OBS body."""
    layer, out = None, []
    for ln in lines:
        t = ln.replace(";", " ").split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            out.append((layer, tuple(float(v) for v in t[1:5])))
    return out


GDS_LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "label1": (8, 25)}


def _obs_rects(lef_text: str):
    """Every RECT of every OBS section of a macro (LEF allows more than one)."""
    return [r for om in re.finditer(r"^  OBS\n(.*?)^  END", lef_text, re.S | re.M)
            for r in _rects(om.group(1).splitlines())]


def pin_check(name: str, lef_text: str, gds: Path) -> list[str]:
    """LEF of one macro against its cell GDS; returns the problems found (empty: the LEF is true).

    - a pin's Metal1 must sit on drawn Metal1 carrying the pin's own label (8/25), or the LEF
      would send routes to a place that is not that net;
    - Metal2 joined to a pin's Metal1 through Via1 must be part of that pin, not OBS (an OBS
      strap over the pin stub leaves the router no via onto it);
    - every drawn Metal1/Metal2 shape must be in the LEF (pin or OBS): a rail strip missing from
      the LEF lets the router run a signal through the cell's supply.
    keddun/lef.py writes LEFs that pass; a failure means a stale or broken cell view.
    """
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    if top is None:
        raise KeddunError(f"{gds}: no cell {name}")
    reg = {k: db.Region(top.begin_shapes_rec(ly.layer(*v))).merged()
           for k, v in GDS_LAYERS.items() if k != "label1"}
    labels = {}
    it = top.begin_shapes_rec(ly.layer(*GDS_LAYERS["label1"]))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
        it.next()

    def box(r):
        return db.Box(*(round(v / ly.dbu) for v in r))

    problems = []
    obs = _obs_rects(lef_text)
    obs_m2 = db.Region([box(r) for lay, r in obs if lay == "Metal2"])
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", lef_text, re.S | re.M):
        pin = pm.group(1)
        m1 = db.Region([box(r) for lay, r in _rects(pm.group(2).splitlines()) if lay == "Metal1"])
        if m1.is_empty():
            problems.append(f"{name}/{pin}: no Metal1 in the LEF pin")
            continue
        drawn = reg["Metal1"].interacting(m1)
        if not (m1 - reg["Metal1"]).is_empty():
            problems.append(f"{name}/{pin}: LEF Metal1 not covered by drawn Metal1")
        pts = labels.get(pin, [])
        if not any(drawn.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count() for p in pts):
            problems.append(f"{name}/{pin}: LEF pin is not on the Metal1 labelled {pin} in the GDS")
            continue
        m2 = reg["Metal2"].interacting(reg["Via1"].interacting(drawn))
        if not (m2 & obs_m2).is_empty():
            problems.append(f"{name}/{pin}: Metal2 of the pin listed as OBS")
    lef_all = _rects(lef_text.splitlines())
    for lay in ("Metal1", "Metal2"):
        have = db.Region([box(r) for la, r in lef_all if la == lay])
        for poly in (reg[lay] - have).merged().each():
            bb = poly.bbox()
            problems.append(f"{name}: drawn {lay} at ({bb.left * ly.dbu:.3f} {bb.bottom * ly.dbu:.3f} "
                            f"{bb.right * ly.dbu:.3f} {bb.top * ly.dbu:.3f}) is not in the LEF")
    return problems


# Via1 as the kit's tech LEF draws it (Via1_XY / Via1_YX): Metal1 and Metal2 pads around the cut
V1_M1 = ((0.145, 0.105), (0.105, 0.145))     # half sizes (x, y) of the Metal1 pad, per variant
V1_M2 = ((0.100, 0.145), (0.145, 0.100))     # the matching Metal2 pad
M2_SPACE = 0.21                              # M2.b
M1_SPACE = 0.18                              # M1.b


V1_SPACE = 0.22                              # V1.b
M2_WIDTH = 0.20                              # M2.a
M2_GRID = 0.24                               # the block's Metal2 tracks (flow.tcl), cell-local
PAD_H = 0.21                                 # our pin pads: one Metal1 track tall


def via_access(name: str, lef_text: str) -> list[str]:
    """Signal pins of one macro on which the router's pin access finds no Via1.

    A pin with Metal2 of its own (outputs, inputs on source/drain strips): the via's Metal1 pad
    must touch the pin's Metal1 (it may stick out of it) and keep M1.b from every other net's
    Metal1, its Metal2 pad M2.b from every other net's Metal2 (pins and OBS of the LEF).

    A Metal1-only pin (an input that drives gates) is held to what OpenROAD's pin access needs
    there: the via centre on a Metal2 track (every 0.24 um from the cell origin) and on the centre
    line of a 0.21 um tall pad (the Metal1 tracks of the block); its pads keep their spacing
    (Euclidean) from every other net's Metal1, from all Metal2 and the cell's Via1 cuts, and stay
    inside the cell by half a spacing; and a Metal2 wire can run from the via straight up to the
    cell's top edge or down to its bottom edge with M2.b to all Metal2 (a landing boxed in by
    Metal2 was refused by the router: ce2_x2/B, cgce2_x2/B, cgce2_x1/CLK; one in a 0.7 um Metal2
    pocket was taken but left a Metal2 short that 64 detailed-routing iterations kept).

    The cure for a pin listed here is in the cell layout (keddun.layout._landing).
    """
    import klayout.db as db

    def nm(v):
        return round(v * 1000)

    def reg(rects, layer):
        return db.Region([db.Box(*(nm(v) for v in r)) for la, r in rects if la == layer])

    def boxes(rects, layer):
        return [tuple(nm(v) for v in r) for la, r in rects if la == layer]

    def clear(bx, obst, sp):
        s = nm(sp)
        for o in obst:
            dx = max(0, o[0] - bx[2], bx[0] - o[2])
            dy = max(0, o[1] - bx[3], bx[1] - o[3])
            if dx * dx + dy * dy < s * s:
                return False
        return True

    def cbox(x, y, hx, hy):
        return (x - nm(hx), y - nm(hy), x + nm(hx), y + nm(hy))

    width, height = (nm(float(v)) for v in re.findall(r"^  SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.M)[-1])
    pins = {pm.group(1): _rects(pm.group(2).splitlines())
            for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", lef_text, re.S | re.M)}
    obs = _obs_rects(lef_text)
    bad = []
    for pin, rects in pins.items():
        if pin in ("VDD", "VSS"):
            continue
        oth = {lay: reg(obs, lay) for lay in ("Metal1", "Metal2")}
        for q, r in pins.items():
            if q != pin:
                for lay in oth:
                    oth[lay] += reg(r, lay)
        own = reg(rects, "Metal1")
        ok = False
        if boxes(rects, "Metal2"):
            for (m1x, m1y), (m2x, m2y) in zip(V1_M1, V1_M2):
                cen = own.sized(nm(m1x) - 1, nm(m1y) - 1)          # the pad overlaps the pin
                cen -= oth["Metal1"].sized(nm(M1_SPACE + m1x) - 1, nm(M1_SPACE + m1y) - 1)
                cen -= oth["Metal2"].sized(nm(M2_SPACE + m2x) - 1, nm(M2_SPACE + m2y) - 1)
                if not cen.is_empty():
                    ok = True
                    break
        else:
            m1o = boxes(obs, "Metal1") + [bx for q, r in pins.items() if q != pin for bx in boxes(r, "Metal1")]
            m2o = boxes(obs, "Metal2") + [bx for q, r in pins.items() if q != pin for bx in boxes(r, "Metal2")]
            vo = boxes(obs, "Via1")
            hv, hw = nm(0.19) // 2, nm(M2_WIDTH) // 2
            # keddun.gen's pins: a Via1 with its Metal1 pad lies wholly inside the pin at a crossing
            # of the block's own tracks (Metal2 x = k * 0.48, Metal1 y = k * 0.42 um), with a
            # Metal2 escape to the cell's top or bottom edge
            for x in range(0, width + 1, nm(0.48)):
                for y in range(0, height + 1, nm(0.42)):
                    if not ok and any((db.Region(db.Box(*cbox(x, y, m1x, m1y))) - own).is_empty()
                                      and clear(cbox(x, y, m2x, m2y), m2o, M2_SPACE)
                                      for (m1x, m1y), (m2x, m2y) in zip(V1_M1, V1_M2)) and \
                            clear((x - hv, y - hv, x + hv, y + hv), vo, V1_SPACE) and \
                            (clear((x - hw, y, x + hw, height), m2o, M2_SPACE)
                             or clear((x - hw, 0, x + hw, y), m2o, M2_SPACE)):
                        ok = True
            for x0, y0, x1, y1 in boxes(rects, "Metal1"):
                if y1 - y0 != nm(PAD_H):
                    continue
                y = (y0 + y1) // 2
                for x in range(0, width + 1, nm(M2_GRID)):
                    for (m1x, m1y), (m2x, m2y) in zip(V1_M1, V1_M2):
                        m1, m2 = cbox(x, y, m1x, m1y), cbox(x, y, m2x, m2y)
                        if m1[2] <= x0 or m1[0] >= x1 or m1[0] < nm(M1_SPACE) // 2 \
                                or m1[2] > width - nm(M1_SPACE) // 2 or m2[0] < nm(M2_SPACE) // 2 \
                                or m2[2] > width - nm(M2_SPACE) // 2:
                            continue
                        if not (clear(m1, m1o, M1_SPACE) and clear(m2, m2o, M2_SPACE)
                                and clear((x - hv, y - hv, x + hv, y + hv), vo, V1_SPACE)):
                            continue
                        if clear((x - hw, y, x + hw, height), m2o, M2_SPACE) or \
                                clear((x - hw, 0, x + hw, y), m2o, M2_SPACE):
                            ok = True
                            break
                    if ok:
                        break
                if ok:
                    break
        if not ok:
            bad.append(f"{name}/{pin}")
    return bad


def rail_keepout(name: str, lef_text: str, height: float = ROW_H) -> list[str]:
    """Rectangles of a macro (pins and OBS) on a metal above Metal1 that reach within RAIL_KEEPOUT
    of a rail's centre line (y = 0 and y = height): a strap PDN's via stack dropped there would
    short or crowd the cell. Empty: every stack position on the rails is free."""
    keepout = RAIL_KEEPOUT
    bad = []
    for lay, (x0, y0, x1, y1) in _rects(lef_text.splitlines()):
        if lay in UPPER_METALS and (y0 < keepout - 1e-6 or y1 > height - keepout + 1e-6):
            bad.append(f"{name}: {lay} RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} within "
                       f"{keepout:.2f} um of a rail's centre")
    return bad


def merge_lef(cells: dict[str, tuple[Path, Path]], out: Path) -> None:
    """One LEF with every MACRO (the SITE comes from tech/keddun_tall_site.lef), each checked
    against its GDS; a LEF that does not tell the router the truth stops the flow."""
    body, problems = [], []
    for name, (lef, gds) in sorted(cells.items()):
        macro = macro_text(lef, name)
        problems += pin_check(name, macro, gds)
        problems += rail_keepout(name, macro)
        body.append(macro)
    if problems:
        raise KeddunError("LEF vs GDS (rebuild the cell with `keddun cell NAME`): " + "; ".join(problems[:6])
                          + (f"; ... {len(problems)} in all" if len(problems) > 6 else ""))
    kit.atomic_write(out, 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
                     + "\n\n".join(body) + "\n\nEND LIBRARY\n")


def pin_pad_ys(lef: Path, pad_h: float = 0.21) -> list[float]:
    """Cell-local y centres of the one-track-tall Metal1 rectangles of signal pins."""
    ys = set()
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", lef.read_text(), re.S | re.M):
        if "USE SIGNAL" not in pm.group(2):
            continue
        for lay, (x0, y0, x1, y1) in _rects(pm.group(2).splitlines()):
            if lay == "Metal1" and abs((y1 - y0) - pad_h) < 1e-6 and x1 - x0 > y1 - y0:
                ys.add(round((y0 + y1) / 2, 3))
    return sorted(ys)


# ---------------------------------------------------------------- the block

@dataclass
class Block:
    name: str
    inputs: list[str]
    outputs: list[str]
    insts: list[tuple[str, str, dict]] = field(default_factory=list)   # (inst, cell, pin->net)
    stages: list[str] = field(default_factory=list)                    # latch cell per stage
    phase: dict = field(default_factory=dict)                          # output port -> clock name
    notes: list[str] = field(default_factory=list)

    def add(self, inst, cell, conns):
        self.insts.append((inst, cell, conns))

    @property
    def used(self) -> list[str]:
        return sorted({c for _, c, _ in self.insts})


def family(cells, fam) -> list[str]:
    return sorted(c for c in cells if re.fullmatch(rf"{fam}(_x\d+|_\d+)", c))


def _kind(cell: str) -> str | None:
    """The catalog kind of a cell (comb, hold, latch, ff, tie, phys), None for a name it does not know."""
    try:
        return catalog.family_of(cell).kind
    except KeddunError:
        return None


def logic_cells(cells) -> list[str]:
    """The combinational cells of a cell list (catalog kind "comb": inv, buf, maj3 and the GATES
    families): each one the block must place, route and simulate."""
    return sorted(c for c in cells if _kind(c) == "comb")


def unused_logic(b: Block, cells) -> list[str]:
    """Combinational cells of `cells` that the block does not place."""
    return sorted(set(logic_cells(cells)) - set(b.used))


def gate_taps(gates: list[str], q: list[str], phase: dict) -> list[tuple[str, str, dict, str, str]]:
    """One instance per cell of `gates` on the chain's taps: (inst, cell, pin->net, port, phase).

    Gate j takes its inputs (the catalog's pins, in order) on consecutive same-phase taps, even
    stages (phi1) for even j, odd stages (phi2) for odd j, starting 3*(j//2) slots along, so the
    gates spread over all 16 stage outputs and every input of a gate sees a different bit of din
    (stage 2m and 2m+1 hold din of m cycles ago). Its output is the port y_<cell>, on the taps' phase.
    """
    out = []
    for j, c in enumerate(gates):
        fam = catalog.family_of(c)
        lane = [t for t in q if phase[t] == ("phi1", "phi2")[j % 2]]
        if len(fam.inputs) > len(lane):
            raise KeddunError(f"{c}: {len(fam.inputs)} inputs, only {len(lane)} same-phase taps")
        taps = [lane[(3 * (j // 2) + m) % len(lane)] for m in range(len(fam.inputs))]
        conns = dict(zip(fam.inputs, taps))
        conns[fam.output] = f"y_{c}"
        out.append((f"tap_{c}", c, conns, f"y_{c}", phase[taps[0]]))
    return out


def shiftreg(cells: list[str], stages: int = STAGES, excluded: dict | None = None) -> Block:
    """16 latch stages cycling through every latch cell, even stages on phi1, odd on phi2.

    phi1/phi2 are non-overlapping inputs (the testbench and the SDC make them so), buffered once
    each; neighbouring stages sit on opposite phases, so no two neighbours are transparent together
    and a bit moves two stages per period. The other cells hang off taps of the chain.
    """
    excluded = excluded or {}
    cells = [c for c in cells if c not in excluded]
    latches = [c for fam in LATCHES for c in family(cells, fam)]
    standin = not latches
    if standin:
        # until the latch layouts land, the clocked SET filter (a dynamic two-stage latch,
        # Y = A while CLK=1) stands in so the flow itself can be exercised; said in the report
        latches = family(cells, "setf")
        if not latches:
            raise KeddunError("no latch cell (nor setf) with LEF+GDS in build/cells")
    bufs, invs = family(cells, "buf"), family(cells, "inv")
    if not invs:
        raise KeddunError("need an inv_* cell in build/cells for the clock inverters")
    q = [f"q{i}" for i in range(stages)]
    b = Block("shiftreg16", ["din", "phi1", "phi2"], list(q))
    ck = {0: "ck1", 1: "ck2"}
    for k in (1, 2):
        if bufs:
            b.add(f"clkbuf{k}", bufs[k - 1] if len(bufs) > 1 else bufs[0], {"A": f"phi{k}", "Y": f"ck{k}"})
        else:
            # no usable buffer: two inverters in series do its job
            b.add(f"clkbuf{k}a", invs[0], {"A": f"phi{k}", "Y": f"phi{k}_n"})
            b.add(f"clkbuf{k}b", invs[-1], {"A": f"phi{k}_n", "Y": f"ck{k}"})
    # inverted phases for the clocked extras (CLK/NCK pairs); both inverter sizes get a job
    b.add("clkinv1", invs[-1], {"A": "ck1", "Y": "ck1_n"})
    b.add("clkinv2", invs[0], {"A": "ck2", "Y": "ck2_n"})
    def drive(inst, a, y):
        """A non-inverting driver a -> y: buf_2, else two inverters."""
        if bufs:
            b.add(inst, bufs[-1], {"A": a, "Y": y})
        else:
            b.add(inst + "a", invs[0], {"A": a, "Y": f"{a}_n"})
            b.add(inst + "b", invs[-1], {"A": f"{a}_n", "Y": y})

    if not standin:
        # our latches' Q is the storage node itself (no output buffer) and the hrld latch
        # needs an inv_2-class driver on D: every stage output goes through a driver, which
        # feeds the next stage, the taps and the port; din gets one too
        drive("dinbuf", "din", "din_b")
    for i in range(stages):
        cell = latches[i % len(latches)]
        b.stages.append(cell)
        if standin:
            d = "din" if i == 0 else q[i - 1]
            conns = {"A": d, "CLK": ck[i % 2], "NCK": ck[i % 2] + "_n", "Y": q[i]}
        else:
            d = "din_b" if i == 0 else q[i - 1]
            conns = {"D": d, "GATE": ck[i % 2], "Q": f"s{i}"}
        b.add(f"st{i:02d}_{cell}", cell, conns)
        if not standin:
            drive(f"qbuf{i:02d}", f"s{i}", q[i])
        b.phase[q[i]] = ("phi1", "phi2")[i % 2]

    if not standin:
        b.notes.append(f"each latch Q (its output stage) drives only a {bufs[-1] if bufs else invs[-1] + ' pair'} "
                       "(qbufNN), which drives the next stage's D, the taps and the port; din enters through dinbuf")
    if standin:
        b.notes.append("NO LATCH CELL HAS A LAYOUT YET: the stages are setf (clocked SET filter, "
                       "dynamic hold) standing in for the latches")

    def out(port, clk):
        b.outputs.append(port)
        b.phase[port] = clk

    # C-elements on neighbouring taps: once both stages hold the same bit, Y = its complement
    for j, c in enumerate(family(cells, "ce2")):
        a = (4 * j + 2) % stages
        b.add(f"tap_{c}", c, {"A": q[a], "B": q[a + 1], "Y": f"y_{c}"})
        out(f"y_{c}", "phi1")
    # SET filter after the last stage, transparent on phi1: a 17th, filtered sample of q15
    for j, c in enumerate(family(cells, "setf")):
        b.add(f"tap_{c}", c, {"A": q[stages - 1 - 2 * j], "CLK": "ck1", "NCK": "ck1_n", "Y": f"y_{c}"})
        out(f"y_{c}", "phi2")
    # clock-gated C-element, open while phi2 is low
    for j, c in enumerate(family(cells, "cgce2")):
        a = (4 * j + 5) % stages
        b.add(f"tap_{c}", c, {"A": q[a], "B": q[a + 1], "CLK": "ck2", "NCK": "ck2_n", "Y": f"y_{c}"})
        out(f"y_{c}", "phi2")
    # majority gates with one tied input: MAJ(a, b, 0) = AND, MAJ(a, b, 1) = OR
    maj = family(cells, "maj3")
    ties = [t for t in ("tielo", "tiehi") if t in cells]
    n = max(len(maj), len(ties)) if maj else 0
    for j in range(n):
        c = maj[j % len(maj)]
        if j < len(ties):
            tie = ties[j]
            pin = "L_LO" if tie == "tielo" else "L_HI"
            b.add(f"{tie}_0", tie, {pin: f"const_{tie}"})
            third = f"const_{tie}"
        else:
            third = q[(3 * j + 11) % stages]
        a = (3 * j + 8) % stages
        b.add(f"tap_maj{j}_{c}", c, {"A": q[a], "B": q[a + 1], "C": third, "Y": f"y_maj{j}"})
        out(f"y_maj{j}", "phi1")
    ce2 = family(cells, "ce2")
    if not maj and ties and ce2:
        # no majority gate: a C-element with one input tied is a sticky detector
        # (tiehi: Y falls when the tap first holds 1 and stays; tielo: Y rises on the first 0)
        for j, tie in enumerate(ties):
            c = ce2[j % len(ce2)]
            pin = "L_LO" if tie == "tielo" else "L_HI"
            b.add(f"{tie}_0", tie, {pin: f"const_{tie}"})
            b.add(f"seen_{tie}_{c}", c, {"A": q[(7 + 4 * j) % stages], "B": f"const_{tie}", "Y": f"y_seen_{tie}"})
            out(f"y_seen_{tie}", "phi1")
    elif not maj and ties:
        b.notes.append(f"no maj3/ce2 cell: {', '.join(ties)} left out (nothing to tie)")
    # every combinational cell not placed yet (the logic gates, the spare inverter/buffer sizes):
    # one instance each on same-phase taps, its output a port the simulation checks against the
    # catalog's function
    gates = unused_logic(b, cells)
    for inst, c, conns, port, ph in gate_taps(gates, q, b.phase):
        b.add(inst, c, conns)
        out(port, ph)
    if gates:
        b.notes.append(f"one instance of each logic cell on same-phase taps (tap_<cell> -> y_<cell>): {', '.join(gates)}")
    left = unused_logic(b, cells)
    if left:
        raise KeddunError(f"shiftreg: combinational cells with LEF not placed: {', '.join(left)}")
    for c, why in sorted(excluded.items()):
        b.notes.append(f"{c} left out: {why}")
    missing = sorted(set(cells) - set(b.used) - set(PHYSICAL))
    flops = [c for c in missing if _kind(c) == "ff"]
    if flops:
        b.notes.append(f"cells with LEF not used: {', '.join(flops)} (flip-flops: no flop Liberty yet)")
    other = [c for c in missing if c not in flops]
    if other:
        b.notes.append("cells with LEF not used: " + ", ".join(other))
    return b


def kit_shiftreg(stages: int = STAGES) -> Block:
    """shiftreg's 16-stage structure on the kit's cells: din, phi1 and phi2 through a buf_2 each,
    stage i a sg13g2_dlhq_1 on phi1 (even) or phi2 (odd) whose Q drives a buf_2 that drives the
    next stage and the port q<i>. The reference block for the OpenROAD run time."""
    q = [f"q{i}" for i in range(stages)]
    b = Block("shiftreg16_kit", ["din", "phi1", "phi2"], list(q))
    for k in (1, 2):
        b.add(f"clkbuf{k}", KIT_BUF, {"A": f"phi{k}", "X": f"ck{k}"})
    b.add("dinbuf", KIT_BUF, {"A": "din", "X": "din_b"})
    for i in range(stages):
        b.stages.append(KIT_LATCH)
        b.add(f"st{i:02d}", KIT_LATCH, {"D": "din_b" if i == 0 else q[i - 1], "GATE": f"ck{i % 2 + 1}", "Q": f"s{i}"})
        b.add(f"qbuf{i:02d}", KIT_BUF, {"A": f"s{i}", "X": q[i]})
        b.phase[q[i]] = ("phi1", "phi2")[i % 2]
    return b


def verilog(b: Block) -> str:
    ports = b.inputs + b.outputs
    lines = ["// written by keddun/flow.py; do not edit", f"module {b.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in b.inputs] + [f"  output {p};" for p in b.outputs]
    nets = sorted({n for _, _, c in b.insts for n in c.values()} - set(ports))
    lines += [f"  wire {n};" for n in nets]
    for inst, cell, conns in b.insts:
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        lines.append(f"  {cell} {inst} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def cdl(b: Block, pins: dict[str, list[str]], sp_dir: Path) -> str:
    """Block CDL: our cells' schematics plus one X line per instance, pins in .subckt order."""
    out = [f"* {b.name}: written by keddun/flow.py from the block netlist and cells/*.sp",
           subckt_text(sp_dir, set(b.used)),
           f".subckt {b.name} {' '.join(b.inputs + b.outputs)} VDD VSS"]
    for inst, cell, conns in b.insts:
        if cell not in pins:
            raise KeddunError(f"no .subckt {cell} in {sp_dir}/*.sp")
        nets = []
        for p in pins[cell]:
            if p in ("VDD", "VSS"):
                nets.append(p)
            elif p in conns:
                nets.append(conns[p])
            else:
                raise KeddunError(f"{inst}: pin {p} of {cell} unconnected")
        out.append(f"X{inst} {' '.join(nets)} {cell}")
    return "\n".join(out + [f".ends {b.name}", ""])


def sdc(b: Block, period: float) -> str:
    """Two non-overlapping phases: phi1 high 0..0.4T, phi2 high 0.5T..0.9T."""
    t = period
    s = [f"# written by keddun/flow.py: period {t} ns, phases non-overlapping by 0.1T",
         f"create_clock -name phi1 -period {t} -waveform {{0 {0.4 * t:g}}} [get_ports phi1]",
         f"create_clock -name phi2 -period {t} -waveform {{{0.5 * t:g} {0.9 * t:g}}} [get_ports phi2]",
         "set_propagated_clock [all_clocks]",
         # din comes from a phi2 latch outside, like every even stage's input
         f"set_input_delay {0.1 * t:g} -clock phi2 [get_ports din]",
         "set_input_transition 0.1 [all_inputs]",
         "set_load 0.005 [all_outputs]"]
    for p in b.outputs:
        # each output is sampled by a latch on the other phase outside the block
        other = "phi2" if b.phase[p] == "phi1" else "phi1"
        s.append(f"set_output_delay {0.1 * t:g} -clock {other} [get_ports {p}]")
    return "\n".join(s) + "\n"


class StopAfter(Exception):
    """Raised when a run was asked to stop early (--stop-after): carries the openroad marks."""


# ---------------------------------------------------------------- tools

def openroad(env: dict, script: Path, logf: Path, threads: int) -> dict:
    t0 = time.time()
    # the log is written as openroad runs (a long detailed route can be watched there)
    with open(logf, "w") as f:
        p = kit.run_child(["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit", str(script)],
                          "openroad", env=env, stdout=f, stderr=subprocess.STDOUT)
    text = logf.read_text()
    marks = {}
    for line in text.splitlines():
        if line.startswith("KD "):
            parts = line.split(None, 2)
            marks[parts[1]] = parts[2] if len(parts) > 2 else ""
    m = re.search(r"KD_FAIL (.*)", text)
    if m:
        raise KeddunError(f"openroad: {m.group(1)} (see {logf})")
    if p.returncode != 0 or "done" not in marks:
        err = [l for l in text.splitlines() if l.startswith("[ERROR") or "Error" in l][:3]
        raise KeddunError(f"openroad failed (exit {p.returncode}): {' | '.join(err) or 'see log'} ({logf})")
    marks["seconds"] = time.time() - t0
    marks["log"] = text
    return marks


def def_to_gds(defp: Path, lefs: list[Path], gds_files: list[Path], map_file: Path, out: Path,
               top: str, power_labels: list[tuple[str, float, float]]) -> None:
    """Stream the routed DEF out with KLayout; macros come from our cell GDS, not their LEF."""
    import klayout.db as db
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(map_file)
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.macro_layout_files = [str(p) for p in gds_files]
    cfg.macro_resolution_mode = 2       # never draw LEF geometry for a macro: GDS or nothing
    ly = db.Layout()
    ly.read(str(defp), opt)
    topc = ly.cell(top)
    if topc is None:
        raise KeddunError(f"{defp}: no top cell {top} after DEF read")
    for c in ly.each_cell():
        if c.is_ghost_cell():
            raise KeddunError(f"GDS stream-out: macro {c.name} has no GDS")
    # the supplies have no DEF pins: label them on the Metal1 follow-pin rails (text layer 8/25)
    li = ly.layer(8, 25)
    for name, x, y in power_labels:
        topc.shapes(li).insert(db.Text(name, db.Trans(round(x / ly.dbu), round(y / ly.dbu))))
    # shapes outside any cell that the kit's deck would see as stray text are not written
    ly.write(str(out))


def run_drc(gds: Path, top: str, rundir: Path) -> tuple[int, dict, float]:
    """The kit's DRC deck on a block's merged GDS in ONE KLayout run (as a cell's, keddun.drc):
    the deck's --mp mode starts one KLayout per rule table (~40 start-ups) and took 7x the CPU for
    the same markers (164 vs 22 CPU-s on tests/test_flow.py's strap-stack block, good and damaged)."""
    from .drc import read_lyrdb
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    cmd = [sys.executable, str(kit.kit_path(DRC_DECK)), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={rundir.resolve()}", "--no_density"]
    t0 = time.time()
    p = kit.run_child(cmd, "kit DRC", cwd=rundir, env=kit.tool_env())
    (rundir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(rundir.glob("*.lyrdb"))
    if not dbs:
        raise KeddunError(f"kit DRC produced no report (exit {p.returncode}); see {rundir}/run_drc.out")
    by_rule: dict[str, int] = {}
    for d in dbs:
        for k, v in read_lyrdb(d).items():
            by_rule[k] = by_rule.get(k, 0) + len(v)
    return sum(by_rule.values()), by_rule, time.time() - t0


def run_lvs(gds: Path, netlist: Path, top: str, rundir: Path) -> tuple[str, float, str]:
    """Kit LVS in deep (hierarchical) mode; the runner exits 0 on mismatch, so read its log."""
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    cmd = [sys.executable, str(kit.kit_path(LVS_DECK)), f"--layout={gds.resolve()}",
           f"--netlist={netlist.resolve()}", f"--topcell={top}", f"--run_dir={rundir.resolve()}",
           "--run_mode=deep"]
    t0 = time.time()
    p = kit.run_child(cmd, "kit LVS", cwd=rundir, env=kit.tool_env())
    text = p.stdout + p.stderr
    (rundir / "run_lvs.out").write_text(text)
    for f in sorted(rundir.glob("*.log")):
        text += f.read_text(errors="replace")
    if "Congratulations! Netlists match." in text:
        verdict = "match"
    elif "Netlists don't match" in text:
        verdict = "mismatch"
    else:
        verdict = "unknown"
    detail = "\n".join(l for l in text.splitlines() if "ERROR" in l or "mismatch" in l.lower())[:2000]
    return verdict, time.time() - t0, detail


def predict(b: Block, pattern: list[int]) -> list[dict[str, int]]:
    """The net values `simulate` should see after each cycle k (both phases low), from the shift
    model and keddun.catalog alone: din = pattern[k]; a stage's output holds din of cycle
    k - i//2 (before the bit arrives: unknown), and while phi1 is high the odd stages still hold
    the previous cycle's bit; every tie and combinational cell follows from its inputs by
    catalog.expected, a holding cell (ce2, cgce2, setf) takes catalog.expected where its inputs
    drive it (at the end of the phi1 pulse, of the phi2 pulse or after both) and keeps its value
    where they do not. A net missing from a cycle's dict is not predicted (an unknown input)."""
    cells = [(cell, catalog.family_of(cell), c) for _, cell, c in b.insts
             if _kind(cell) in ("comb", "tie", "hold")]
    stage_out = []
    for i, cell in enumerate(b.stages):
        c = next(c for n, _, c in b.insts if n.startswith(f"st{i:02d}_"))
        stage_out.append(c[catalog.family_of(cell).output])
    held: dict[str, int] = {}
    out = []
    for k in range(len(pattern)):
        for ph in ("phi1", "phi2", None):
            known = {"din": pattern[k], "phi1": int(ph == "phi1"), "phi2": int(ph == "phi2")}
            for i, net in enumerate(stage_out):
                src = k - i // 2 - (1 if ph == "phi1" and i % 2 else 0)
                if src >= 0:
                    known[net] = pattern[src]
            for _ in range(len(cells)):
                grew = False
                for cell, fam, c in cells:
                    y = c[fam.output]
                    if y in known:
                        continue
                    vec = {p: known[c[p]] for p in fam.inputs if c[p] in known}
                    if fam.kind == "hold":
                        try:
                            drive = catalog.drives(fam, vec)
                        except NameError:              # the condition reads an input not known (yet)
                            continue
                        if not drive:
                            if y in held:
                                known[y] = held[y]
                                grew = True
                            continue
                    if len(vec) < len(fam.inputs):
                        continue
                    known[y] = catalog.expected(fam, vec, None)
                    if fam.kind == "hold":
                        held[y] = known[y]
                    grew = True
                if not grew:
                    break
            # a holding cell whose drive or value the settled nets do not fix: unknown from here on
            for cell, fam, c in cells:
                if fam.kind == "hold" and c[fam.output] not in known:
                    held.pop(c[fam.output], None)
        out.append(known)
    return out


def unexercised(b: Block, preds: list[dict[str, int]]) -> list[str]:
    """inst/pin of every combinational cell on an output port whose pin never decides the output
    alone (the other inputs as predicted, that pin flipped) in a cycle where the port is predicted:
    the simulation's check of that port would not see that input's wiring or logic."""
    bad = []
    for inst, cell, c in b.insts:
        if _kind(cell) != "comb" or c[catalog.family_of(cell).output] not in b.outputs:
            continue
        fam = catalog.family_of(cell)
        vecs = [{p: v[c[p]] for p in fam.inputs} for v in preds
                if c[fam.output] in v and all(c[p] in v for p in fam.inputs)]
        for pin in fam.inputs:
            if not any(catalog.expected(fam, {**x, pin: 0}, None) != catalog.expected(fam, {**x, pin: 1}, None)
                       for x in vecs):
                bad.append(f"{inst}/{pin}")
    return bad


# cycles of the gate-level run: 24 pushes every din bit through all 8 stages 3 times
SIM_CYCLES = 24


def simulate(b: Block, netlist: Path, models: Path, rundir: Path) -> dict:
    """Icarus gate-level run of the routed netlist: a bit pattern pushed in on din, one phi1 pulse
    then one phi2 pulse per cycle; after cycle k, stages 2j and 2j+1 hold din of cycle k-j.
    Every other output (the taps) is checked after each cycle against `predict`: the catalog's
    function of the values the shift model puts on its inputs, wherever that predicts it."""
    cycles = SIM_CYCLES
    rundir.mkdir(parents=True, exist_ok=True)
    pattern = [(0x5A3C >> (i % 16)) & 1 ^ (i // 16 & 1) for i in range(cycles)]
    qs = [f"q{i}" for i in range(STAGES)]
    ys = [p for p in b.outputs if p not in qs]
    conns = ", ".join(f".{p}({p})" for p in b.inputs + b.outputs)
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg din = 0, phi1 = 0, phi2 = 0;",
          f"  wire {', '.join(b.outputs)};", f"  {b.name} dut ({conns});", "  initial begin"]
    fmt, args = "q %b" + (" y %b" if ys else ""), "{" + ", ".join(reversed(qs)) + "}"
    if ys:
        args += ", {" + ", ".join(ys) + "}"          # y bits in the order of ys
    for k, bit in enumerate(pattern):
        tb += [f"    din = {bit}; #1 phi1 = 1; #4 phi1 = 0; #1 phi2 = 1; #4 phi2 = 0; #1",
               f'    $display("cycle {k} din {bit} {fmt}", {args});']
    tb += ["    $finish;", "  end", "endmodule", ""]
    kit.atomic_write(rundir / "tb.v", "\n".join(tb))
    exe = rundir / "sim.vvp"
    p = kit.run_child(["iverilog", "-g2012", "-o", str(exe), str(rundir / "tb.v"), str(netlist), str(models)],
                      "iverilog")
    if p.returncode != 0:
        raise KeddunError(f"iverilog failed: {(p.stdout + p.stderr).strip().splitlines()[:3]}")
    p = kit.run_child(["vvp", "-n", str(exe)], "vvp", cwd=rundir)
    kit.atomic_write(rundir / "sim.log", p.stdout + p.stderr)
    found = re.findall(r"cycle (\d+) din (\d) q ([01xz]{%d})(?: y ([01xz]{%d}))?" % (STAGES, len(ys)), p.stdout)
    if len(found) != cycles or any(len(y) != len(ys) for *_, y in found):
        raise KeddunError(f"simulation printed {len(found)}/{cycles} cycles; see {rundir}/sim.log")
    rows = [(k, d, q) for k, d, q, _ in found]
    bad = 0
    checks = {p: 0 for p in ys}
    wrong = {p: 0 for p in ys}
    want_all = predict(b, pattern)
    for k, _, bits, ybits in found:
        k = int(k)
        got = bits[::-1]                   # got[i] = q_i
        for i in range(STAGES):
            src = k - i // 2
            if src >= 0 and got[i] != str(pattern[src]):
                bad += 1
        want = want_all[k]
        for p, g in zip(ys, ybits):
            if p in want:
                checks[p] += 1
                if g != str(want[p]):
                    wrong[p] += 1
    return {"cycles": cycles, "mismatches": bad + sum(wrong.values()), "shift_mismatches": bad,
            "rows": rows, "pattern": pattern, "ports": ys, "yrows": [y for *_, y in found],
            "checks": checks, "port_mismatches": wrong, "unexercised": unexercised(b, want_all)}


def snapshot(gds: Path, png: Path, top: str) -> None:
    """PNG of the routed block: klayout in batch mode with a LayoutView, the kit's layer colours."""
    lyp = kit.kit_path("libs.tech/klayout/tech/sg13g2.lyp")
    script = png.with_suffix(".py")
    kit.atomic_write(script, f"""import klayout.lay as lay
v = lay.LayoutView()
v.load_layout({str(gds)!r}, True)
v.load_layer_props({str(lyp)!r})
v.max_hier()
v.zoom_fit()
v.save_image({str(png)!r}, 1600, 1600)
""")
    p = kit.run_child(["klayout", "-zz", "-r", str(script)], "klayout snapshot", env=kit.tool_env())
    if p.returncode != 0 or not png.exists():
        raise KeddunError(f"klayout snapshot failed: {(p.stdout + p.stderr)[-300:]}")


# ---------------------------------------------------------------- driver

def build(block: str, out: Path, period: float, threads: int, cells_dir: Path, site_lef: Path,
          skip: set[str] = frozenset(), res: dict | None = None) -> dict:
    if block != "shiftreg16":
        raise KeddunError(f"unknown block {block} (known: shiftreg16)")
    t_all = time.time()
    res = {} if res is None else res
    res.update(period=period, threads=threads)
    out.mkdir(parents=True, exist_ok=True)
    # a private copy of the cell views: the generator may rewrite build/cells while we run
    snap = out / "cells"
    if snap.exists():
        shutil.rmtree(snap)
    unsigned: dict[str, str] = {}
    for name, (lef, gds) in find_cells(cells_dir, unsigned).items():
        (snap / name).mkdir(parents=True)
        shutil.copy2(lef, snap / name / lef.name)
        shutil.copy2(gds, snap / name / gds.name)
    cells = find_cells(snap)
    for p in PHYSICAL:
        if p not in cells:
            raise KeddunError(f"physical cell {p} has no LEF+GDS in {cells_dir}")
    excluded: dict[str, str] = dict(unsigned)
    for name, (lef, _) in cells.items():
        # a pin no Via1 can land on: leave the cell out before openroad says the same, slower
        bad = via_access(name, lef.read_text())
        if bad:
            excluded[name] = ("no Via1 landing on pin " + ", ".join(p.split("/")[1] for p in bad)
                              + " (cell layout: other nets' Metal1/Metal2 around the pad)")
    for attempt in range(4):
        b = shiftreg(list(cells), excluded=excluded)
        res["block"] = b
        # the block's platform holds the cells it places (and the fillers/taps): a library cell
        # it does not use (a flip-flop that breaks the rail keep-out) has no say in its LEF
        mine = {n: v for n, v in cells.items() if n in set(b.used) | set(PHYSICAL)}
        try:
            m = _place_route(b, mine, out, period, threads, site_lef, res)
            break
        except KeddunError as e:
            # a cell whose pin the router cannot reach is a cell-layout defect: say so, build without it
            text = (out / "openroad.log").read_text()
            kit.atomic_write(out / f"openroad_try{attempt}.log", text)
            bad = re.findall(r"No access point for \S+/(\S+) \((\S+)\)", text)
            bad += [("(all)", m) for m in re.findall(r"No valid pattern for unique instance \S+, master is (\S+)\.", text)]
            if not bad or attempt == 3:
                raise
            for pin, master in bad:
                excluded[master] = f"router finds no access point on pin {pin} (cell LEF/layout)"
            log(f"  excluding {', '.join(sorted({m for _, m in bad}))}: no pin access; rerun")
    if "kit" not in skip:
        # the same OpenROAD steps on the kit's cells, in the same run: the time reference
        try:
            res["kit"] = kit_block(out / "kit", period, threads)
        except KeddunError as e:      # the reference is a measurement, not our sign-off
            res["kit_failed"] = str(e)
    return _signoff(b, mine, out, threads, site_lef, res, m, skip, t_all)


def our_platform(b: Block, cells, out: Path, site_lef: Path, res: dict) -> dict:
    """Environment of flow/platform for a block of our cells: the merged, checked cell LEF
    (pins vs GDS, rail keep-out), Liberty per corner (fast only when it exists), our tracks."""
    kit.atomic_write(out / f"{b.name}.cdl", cdl(b, subckt_pins(ROOT / "cells"), ROOT / "cells"))
    merge_lef(cells, out / "keddun_cells.lef")
    libs = {"typ": Path(res.get("lib_typ") or ROOT / LIB_TYP), "slow": Path(res.get("lib_slow") or ROOT / LIB_SLOW),
            "fast": Path(res.get("lib_fast") or ROOT / LIB_FAST)}
    res["sta"] = libs["typ"].exists() and libs["slow"].exists()
    libs = {c: f for c, f in libs.items() if res["sta"] and f.exists()}
    if res["sta"]:   # Liberty cells carry the LEF macro names (characterize.PREFIX is "")
        lef_text = (out / "keddun_cells.lef").read_text()
        for lib in libs.values():
            miss = liberty_macro_mismatch(lib.read_text(), lef_text)
            if miss:
                raise KeddunError(f"{lib}: no Liberty cell for LEF macro(s) {', '.join(miss)}")
        res["libs"] = tuple(_rel(f) for f in libs.values())
    env = {f"KD_LIB_{c.upper()}": str(libs[c]) if c in libs else "" for c in ("typ", "slow", "fast")}
    env.update(KD_PLATFORM=str(ROOT / "flow/platform"), KD_TECH_LEF=str(kit.kit_path(TECH_LEF)),
               KD_SITE_LEF=str(site_lef), KD_CELL_LEF=str(out / "keddun_cells.lef"),
               KD_TRACKS=str(ROOT / "tech/keddun_tall_tracks.tcl"),
               KD_PIN_YS=" ".join(f"{y:.3f}" for y in pin_pad_ys(out / "keddun_cells.lef")))
    return env


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def kit_platform() -> dict:
    """Environment of flow/kitcells: the kit's tech and cell LEF, its Liberty (typ, slow, fast)
    and the ORFS ihp-sg13g2 platform's track file, all read where they lie."""
    import os
    flow_home = os.environ.get("FLOW_HOME", "")
    tracks = Path(flow_home) / KIT_TRACKS
    if not flow_home or not tracks.exists():
        raise KeddunError(f"kit-cell block: no ORFS platform tracks at $FLOW_HOME/{KIT_TRACKS} (set FLOW_HOME)")
    env = {f"KD_LIB_{c.upper()}": str(kit.kit_path(f)) for c, f in KIT_LIBS.items()}
    env.update(KD_PLATFORM=str(ROOT / "flow/kitcells"), KD_TECH_LEF=str(kit.kit_path(TECH_LEF)),
               KD_CELL_LEF=str(kit.kit_path(KIT_CELL_LEF)), KD_TRACKS=str(tracks), KD_PIN_YS="")
    return env


def place_route(b: Block, out: Path, period: float, threads: int, platform: dict, res: dict,
                config: Path | None = None) -> dict:
    """A block netlist through flow/platform/flow.tcl in OpenROAD: floorplan, taps, pins, strap
    PDN, placement, fill, global and detailed routing, OpenSTA at every corner the platform
    reads. `platform` is the environment of a platform (our_platform / kit_platform), `config`
    the block's Tcl settings (default flow/<b.name>/config.tcl). Writes <out>/<top>.def/.v/.odb
    and the STA reports; returns the KD marks (wns_setup_<corner>, wns_hold_<corner>, seconds,
    log, ...) and sets res["drt_violations"], res["unconstrained"], res["corners"]."""
    out.mkdir(parents=True, exist_ok=True)
    kit.atomic_write(out / f"{b.name}_in.v", verilog(b))
    kit.atomic_write(out / f"{b.name}.sdc", sdc(b, period))
    env = kit.tool_env()
    env.update(platform)
    env.update(KD_BLOCK_CONFIG=str(config or ROOT / f"flow/{b.name}/config.tcl"),
               KD_VERILOG=str(out / f"{b.name}_in.v"), KD_TOP=b.name, KD_SDC=str(out / f"{b.name}.sdc"),
               KD_OUT=str(out), KD_STOP_AFTER=res.get("stop_after", ""))
    m = openroad(env, ROOT / "flow/platform/flow.tcl", out / "openroad.log", threads)
    corners = [c for c in ("typ", "slow", "fast") if env.get(f"KD_LIB_{c.upper()}")] \
        if env.get("KD_LIB_TYP") and env.get("KD_LIB_SLOW") else []
    res["corners"] = corners
    for c in corners:
        for d, key in (("max", "wns_setup_"), ("min", "wns_hold_")):
            f = out / f"sta_{c}_{d}.rpt"
            sl = re.findall(r"(-?[\d.]+)\s+slack\b", f.read_text()) if f.exists() else []
            m[key + c] = min(sl, key=float) if sl else "none"
    if corners:
        cs = (out / "sta_check_setup.rpt")
        cs = cs.read_text() if cs.exists() else ""
        u = re.search(r"(\d+) unconstrained endpoint", cs)
        res["unconstrained"] = int(u.group(1)) if u else 0
    drt = (out / "drt.rpt").read_text() if (out / "drt.rpt").exists() else ""
    res["drt_violations"] = len(re.findall(r"violation type", drt, re.I))
    return m


def _place_route(b, cells, out, period, threads, site_lef, res) -> dict:
    env = our_platform(b, cells, out, site_lef, res)
    log(f"[1/7] openroad: floorplan, place, route ({len(b.insts)} cells)")
    m = place_route(b, out, period, threads, env, res)
    res["or"] = m
    if res.get("stop_after"):
        raise StopAfter(m)
    return m


def kit_block(out: Path, period: float, threads: int) -> dict:
    """The kit-cell reference: kit_shiftreg through the same OpenROAD steps (not signed off:
    only its OpenROAD time and numbers are compared with ours)."""
    b = kit_shiftreg()
    sub: dict = {}
    log(f"[2/7] openroad: the kit-cell reference block ({len(b.insts)} cells)")
    m = place_route(b, out, period, threads, kit_platform(), sub)
    return {"block": b, "or": m, **sub}


def _signoff(b, cells, out, threads, site_lef, res, m, skip, t_all) -> dict:
    if res["drt_violations"] and not res.get("keep_going"):
        raise KeddunError(f"detailed routing left {res['drt_violations']} violations ({out}/drt.rpt)")
    ox, oy = (float(v) for v in m["core_origin_um"].split())
    rows = int(m["rows"])
    # rails at core_y0 + k*5.04: k even VSS, odd VDD (row 0 is R0, rows alternate MX)
    labels = [("VSS", ox + 0.24, oy), ("VDD", ox + 0.24, oy + ROW_H)]
    log("[3/7] KLayout stream-out")
    gds = out / f"{b.name}.gds"
    def_to_gds(out / f"{b.name}.def", [kit.kit_path(TECH_LEF), site_lef, out / "keddun_cells.lef"],
               [g for _, g in cells.values()], kit.kit_path(MAP), gds, b.name, labels)
    res["rows"] = rows
    if "drc" not in skip:
        log("[4/7] kit DRC (--no_density)")
        res["drc"] = run_drc(gds, b.name, out / "drc")
    if "lvs" not in skip:
        log("[5/7] kit LVS (deep)")
        res["lvs"] = run_lvs(gds, out / f"{b.name}.cdl", b.name, out / "lvs")
    if "sim" not in skip:
        log("[6/7] Icarus gate-level simulation of the routed netlist")
        res["sim"] = simulate(b, out / f"{b.name}.v", ROOT / "verilog/keddun_tall.v", out / "sim")
    if "png" not in skip:
        log("[7/7] PNG")
        snapshot(gds, out / f"{b.name}.png", b.name)
    res["seconds"] = time.time() - t_all
    return res


def wire_length(text: str) -> str:
    m = re.findall(r"Total wire length = ([\d.]+) um", text)
    return m[-1] if m else "?"


def utilisation(text: str) -> tuple[str, str]:
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    return m[0] if m else ("?", "?")


def report(res: dict, path: Path, cmd: str) -> str:
    b: Block = res["block"]
    m = res.get("or") or {"log": "", "die_um": "? ?", "core_um": "? ?", "rows": "?", "seconds": 0.0}
    area, util = utilisation(m["log"])
    L = [f"# {b.name}: place, route, sign-off", "",
         f"Generated by `{cmd}` (keddun/flow.py); numbers measured on this run.", "",
         "## Block", "",
         f"- {len(b.stages)} latch stages, even on phi1, odd on phi2 (non-overlapping): "
         + ", ".join(f"{i}:{c}" for i, c in enumerate(b.stages)),
         f"- cells used ({len(b.used)}): {', '.join(b.used)}; physical from the flow: TAP, FILL1/2/4",
         f"- instances (logic): {len(b.insts)}; ports: {', '.join(b.inputs)} in, {', '.join(b.outputs)} out"]
    L += [f"- note: {n}" for n in b.notes]
    L += ["", "## Physical", "",
          f"- die: {m['die_um'].replace(' ', ' x ')} um; core {m['core_um'].replace(' ', ' x ')} um, {m['rows']} rows of keddun_tall (0.48 x 5.04)",
          f"- utilisation: {util}% (standard-cell area {area} um^2, fill excluded)",
          f"- wire length (detailed route): {wire_length(m['log'])} um; DRT violations: {res.get('drt_violations', '?')}",
          f"- openroad: {res['threads']} threads; its run times, and the ratio to the kit-cell block's, are not "
          f"in this report (they move from run to run): build/flow/{b.name}/times.tsv of the same command",
          "- cell LEFs as written by `keddun cell` (keddun/lef.py: pins and OBS read back from the drawn metal), "
          "checked against each GDS before use (pin on its label, rail strips in VDD/VSS, output Metal2 in the pin, "
          "no drawn Metal1/Metal2 missing); no repair in the flow",
          f"- power (flow/platform/pdn.tcl, drawn as the kit platform's pdn.tcl draws it): Metal1 follow-pins on the rails, "
          f"TopMetal1 straps (vertical) with via stacks Via1..TopVia1 down to every rail of their net they cross "
          f"({m.get('rail_stacks', '?')} stacks on the rails), TopMetal2 straps, TopMetal1/TopMetal2 ring; every cell "
          f"LEF keeps metal above Metal1 {RAIL_KEEPOUT:.2f} um from a rail's centre (checked before the run)",
          "- tracks: Metal2 every 0.24 um (pin pads lie off the 0.48 site grid), Metal1 tracks through the pin pad "
          "centres of both row orientations (a Via1 on a pin stays inside the 0.21 um pad: M1.b)",
          "- fillers FILL1/2/4 carry ptap/ntap ties like TAP (LU.d1 without tap columns cutting rows of wide latches)"]
    L += kit_lines(res, m) + [""]
    L += ["## Sign-off", ""]
    if res.get("failed"):
        L += [f"- **FAILED**: {res['failed']}", ""]
    if "drc" in res:
        n, by, dt = res["drc"]
        L.append(f"- kit DRC (run_drc.py --no_density, extra rules on): {'CLEAN' if n == 0 else 'FAIL'}, {n} violations"
                 + ("" if n == 0 else ": " + ", ".join(f"{k} {v}" for k, v in sorted(by.items()))))
    if "lvs" in res:
        v, dt, _ = res["lvs"]
        L.append(f"- kit LVS (run_lvs.py --run_mode=deep, merged GDS vs block CDL): {v.upper()}")
    if res.get("sta"):
        L.append(f"- Liberty: {', '.join(res.get('libs', ()))}")
        L.append(f"- OpenSTA, clock period {res['period']} ns (phi1 high 0-{0.4 * res['period']:g} ns, phi2 "
                 f"{0.5 * res['period']:g}-{0.9 * res['period']:g} ns), global-route parasitics:")
        if "fast" not in res.get("corners", ()):
            L.append(f"  - fast: not run, {LIB_FAST} does not exist yet (the flow reads it when it does)")
        for c in res.get("corners", ("typ", "slow")):
            L.append(f"  - {c}: worst setup slack {m.get('wns_setup_' + c, '?')} ns, worst hold slack {m.get('wns_hold_' + c, '?')} ns")
        L.append(f"  - unconstrained endpoints: {res.get('unconstrained', '?')}")
    else:
        L.append("- STA: not run, lib/keddun_tall_{typ,slow}*.lib do not exist yet")
    if res.get("rail_keepout"):
        L.append(f"- rail keep-out: {res['rail_keepout']}")
    if "sim" in res:
        s = res["sim"]
        L.append(f"- Icarus gate-level sim of the routed netlist with verilog/keddun_tall.v: {s['cycles']} cycles, "
                 f"{s.get('shift_mismatches', s['mismatches'])} mismatches against the shift model")
        ports, checks, wrong = s.get("ports", []), s.get("checks", {}), s.get("port_mismatches", {})
        if ports:
            L.append(f"  - the other {len(ports)} outputs against keddun.catalog's function of the shift model's "
                     f"tap values (flow.predict; a holding cell where its inputs drive it): "
                     f"{sum(checks.values())} checks, {sum(wrong.values())} mismatches")
            L.append("  - checks (mismatches) per output: "
                     + ", ".join(f"{p} {checks.get(p, 0)}" + (f" ({wrong[p]})" if wrong.get(p) else "") for p in ports))
            if s.get("unexercised"):
                L.append(f"  - inputs that never decide their output alone in the checked cycles: {', '.join(s['unexercised'])}")
            never = [p for p in ports if not checks.get(p)]
            if never:
                L.append(f"  - never predicted, so not checked: {', '.join(never)}")
        yrows = s.get("yrows") or [""] * len(s["rows"])
        L += ["", "```"] + [f"cycle {k:>2} din {d}  q15..q0 {q}" + (f"  y {y}" if y else "")
                            for (k, d, q), y in zip(s["rows"], yrows)] + ["```"]
        if ports:
            L.append(f"y bits, left to right: {', '.join(ports)}")
    L += ["", f"PNG: build/flow/{b.name}/{b.name}.png", ""]
    text = "\n".join(L)
    kit.atomic_write(path, text)
    return text


def kit_lines(res: dict, m: dict) -> list[str]:
    """The kit-cell reference block's lines: its OpenROAD figures (its time: times())."""
    k = res.get("kit")
    if not k:
        return [f"- kit-cell reference block: {'FAILED: ' + res['kit_failed'] if res.get('kit_failed') else 'not run'}"]
    km, kb = k["or"], k["block"]
    area, util = utilisation(km["log"])
    L = [f"- kit-cell reference block {kb.name} (the same 16 stages on {KIT_LATCH} + {KIT_BUF}, "
         f"{len(kb.insts)} instances; flow/kitcells, the kit's LEF/Liberty and the ORFS platform's tracks; "
         f"the same flow.tcl and PDN), same run: die {km['die_um'].replace(' ', ' x ')} um, {km['rows']} rows of CoreSite, "
         f"utilisation {util}%, wire length {wire_length(km['log'])} um, DRT violations {k.get('drt_violations', '?')}"]
    for c in k.get("corners", ()):
        L.append(f"  - kit {c}: worst setup slack {km.get('wns_setup_' + c, '?')} ns, worst hold slack {km.get('wns_hold_' + c, '?')} ns")
    return L


OR_STEPS = ("floorplan", "pdn", "place", "groute", "droute", "sta")


def times(res: dict) -> list[tuple[str, float]]:
    """Every wall time of the run (s), for build/flow/BLOCK/times.tsv: OpenROAD ours and the kit
    cells' whole and by stage, their ratio (UNMET shiftreg-time), DRC, LVS, the whole flow."""
    m, k = res.get("or") or {}, (res.get("kit") or {}).get("or") or {}
    out = [("openroad ours", m.get("seconds")), ("openroad kit cells", k.get("seconds"))]
    if m.get("seconds") and k.get("seconds"):
        out.append(("ratio ours / kit cells", m["seconds"] / k["seconds"]))
    out += [(f"openroad ours {s_}", float(m[f"time_{s_}"])) for s_ in OR_STEPS if f"time_{s_}" in m]
    out += [(f"openroad kit cells {s_}", float(k[f"time_{s_}"])) for s_ in OR_STEPS if f"time_{s_}" in k]
    out += [("kit DRC", res["drc"][2])] if "drc" in res else []
    out += [("kit LVS", res["lvs"][1])] if "lvs" in res else []
    out.append(("whole flow", res.get("seconds")))
    return [(n, v) for n, v in out if v is not None]


def write_times(res: dict, path: Path, cmd: str) -> None:
    rows = times(res)
    kit.atomic_write(path, f"# wall seconds of `{cmd}` (not a committed figure: they move from run to run)\n"
                     + "".join(f"{n}\t{v:.2f}\n" for n, v in rows))
    for n, v in rows:
        print(f"time: {n} {v:.2f}" + ("x (goal <= 2x, UNMET shiftreg-time)" if n.startswith("ratio") else " s"))


def add_arguments(p):
    p.add_argument("block", help="block to build (shiftreg16)")
    p.add_argument("--out", help="build directory (default build/flow/BLOCK)")
    p.add_argument("--period", type=float, default=10.0, help="clock period in ns (default 10)")
    p.add_argument("--threads", type=int, default=2)
    p.add_argument("--cells", default=str(ROOT / "build/cells"), help="cell views root (default build/cells)")
    p.add_argument("--site-lef", default=str(ROOT / "tech/keddun_tall_site.lef"))
    p.add_argument("--skip", default="", help="comma list of drc,lvs,sim,png,kit to leave out")
    p.add_argument("--lib-typ", help=f"typ Liberty (default {LIB_TYP})")
    p.add_argument("--lib-slow", help=f"slow Liberty (default {LIB_SLOW})")
    p.add_argument("--lib-fast", help=f"fast Liberty, hold (default {LIB_FAST} when it exists)")
    p.add_argument("--keep-going", action="store_true",
                   help="sign off (DRC/LVS/sim) even when routing left violations; the verdict still fails")
    p.add_argument("--report", default=None, help="write the report here (default build/views/report/BLOCK.md)")
    p.add_argument("--stop-after", choices=("floorplan",),
                   help="stop after the floorplan (the site and rows checked against the cells; no "
                        "placement, route, sign-off or report)")


def verdict(res: dict) -> list[str]:
    bad = []
    if res.get("drt_violations"):
        bad.append(f"detailed routing {res['drt_violations']} violations")
    if "drc" in res and res["drc"][0]:
        bad.append(f"DRC {res['drc'][0]} violations")
    if "lvs" in res and res["lvs"][0] != "match":
        bad.append(f"LVS {res['lvs'][0]}")
    if "sim" in res and res["sim"]["mismatches"]:
        bad.append(f"simulation {res['sim']['mismatches']} mismatches")
    if res.get("unconstrained"):
        bad.append(f"{res['unconstrained']} unconstrained endpoints")
    if res.get("sta"):
        for k in [f"wns_{d}_{c}" for c in res.get("corners") or ("typ", "slow") for d in ("setup", "hold")]:
            try:   # "none" (no path) and a missing report land in except
                if float(res["or"][k]) < 0:
                    bad.append(f"{k} negative")
            except (KeyError, ValueError):
                bad.append(f"{k} missing")
    return bad


def run(args) -> int:
    # absolute: KLayout reads the LEF files of the stream-out relative to the DEF's folder
    out = Path(args.out or ROOT / "build/flow" / args.block).resolve()
    skip = {s for s in args.skip.split(",") if s}
    rep = Path(args.report or ROOT / "build/views/report" / f"{args.block}.md")
    res: dict = {"keep_going": args.keep_going, "lib_typ": args.lib_typ, "lib_slow": args.lib_slow,
                 "lib_fast": args.lib_fast, "stop_after": args.stop_after or ""}
    cmd = f"python -m keddun.flow {args.block}" + (" --keep-going" if args.keep_going else "")
    t0 = time.time()
    try:
        build(args.block, out, args.period, args.threads, Path(args.cells), Path(args.site_lef), skip, res)
    except StopAfter:
        print(f"{args.block}: stopped after the {args.stop_after} ({out / 'openroad.log'})")
        return 0
    except KeddunError as e:
        # the report still says how far the block got and why it stopped
        res["failed"] = str(e)
        res.setdefault("seconds", time.time() - t0)
        if "block" in res:
            print(report(res, rep, cmd))
            write_times(res, out / "times.tsv", cmd)
        raise
    print(report(res, rep, cmd))
    write_times(res, out / "times.tsv", cmd)
    bad = verdict(res)
    if bad:
        raise KeddunError(f"{args.block}: " + "; ".join(bad))
    return 0


def main(argv=None) -> int:
    """`python -m keddun.flow ...` = `keddun flow ...` (one parser, one error path)."""
    from . import cli
    return cli.main(["flow", *(sys.argv[1:] if argv is None else argv)])

if __name__ == "__main__":
    sys.exit(main())
