"""Checks the kit DRC does not make, read from a drawn layout (a layout.Built or a GDS file).

- metal_above: drawn metal/via layers above the one a cell may use (small cells: Metal1 only);
- rail_keepout: any metal or via above Metal1 within 0.50 um of a rail's centre line (so a power
  strap's via stack can land anywhere on a rail) -- this one applies to every cell;
- access: signal pins with fewer than two on-grid Via1 access points inside their Metal1;
- rings: the ntap ring around the PMOS and the ptap ring around the NMOS are closed;
- rings_merge: two cells abutted share one side bar: each of the pair's rings is one polygon;
- antenna: every signal pin of a LEF macro carries its antenna entry;
- um per transistor (issue 22): every cell's width over its transistor count (sum of ng x m over
  its flattened netlist) beside the kit cell of the same function (keddun.table.kit_same), whose
  width comes from the kit's LEF and whose count from the kit's CDL; `--readme README.md` writes
  the table between the README's UMT_BEGIN/UMT_END markers from lef/keddun_tall.lef, `--check`
  reports every row that differs instead.
"""
from __future__ import annotations

import re

import klayout.db as db

from ..layout import HEIGHT, L, POWER, SITE
from .pins import PITCH_X, PITCH_Y

ABOVE_M1 = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
# layers klayout.layout.L does not list (GDS numbers of the kit's layers_def.drc)
EXTRA = {"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
KEEPOUT = 500      # nm from a rail's centre line (issue 16)


def _layer(top, name):
    ly = top.layout()
    ln, dt = L.get(name) or EXTRA[name]
    li = ly.find_layer(ln, dt)
    return None if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def top_of(x):
    """A layout.Built, a layout.Cell, a klayout Cell or a GDS path -> its top cell."""
    if isinstance(x, db.Cell):
        return x
    if hasattr(x, "cell"):
        return x.cell.top
    if hasattr(x, "top"):
        return x.top
    ly = db.Layout()
    ly.read(str(x))
    _READ.append(ly)            # the Layout must outlive its top cell
    return ly.top_cell()


_READ: list = []


def metal_above(x, highest: str = "Metal1") -> list[str]:
    """Layers above `highest` that carry shapes."""
    top = top_of(x)
    order = ("Metal1",) + ABOVE_M1
    banned = order[order.index(highest) + 1:]
    return [n for n in banned if (r := _layer(top, n)) is not None and not r.is_empty()]


def rail_keepout(x) -> list[str]:
    """'LAYER at y=...' for every shape above Metal1 closer than KEEPOUT to y=0 or y=HEIGHT."""
    top = top_of(x)
    bb = top.bbox()
    out = []
    for n in ABOVE_M1:
        r = _layer(top, n)
        if r is None or r.is_empty():
            continue
        for y in (0, HEIGHT):
            band = db.Region(db.Box(bb.left - 1, y - KEEPOUT + 1, bb.right + 1, y + KEEPOUT - 1))
            hit = r & band
            if not hit.is_empty():
                b = hit.bbox()
                out.append(f"{n} {b.top - y if b.top < y else b.bottom - y:+d} nm from the rail at "
                           f"y={y / 1000:.2f} um (x {b.left / 1000:.2f}..{b.right / 1000:.2f})")
    return out


def access(built, R) -> dict[str, int]:
    """Signal pin -> number of track crossings (x = k * 0.48, y = k * 0.42 um) where a Via1 with
    its Metal1 enclosures (0.21 x 0.29 um, either way) lies inside the pin's drawn Metal1."""
    from ..lef import net_metal
    pins, _ = net_metal(built)
    out = {}
    for net, lay in pins.items():
        if net in POWER:
            continue
        out[net] = _crossings(db.Region([db.Box(*b) for b in lay["Metal1"]]).merged(), R)
    return out


def _crossings(reg, R) -> int:
    """Track crossings (x = k * 0.48, y = k * 0.42 um) where a Via1 with its Metal1 enclosures
    (0.21 x 0.29 um, either way round) lies inside the Metal1 region reg."""
    a = R.v1 // 2 + R.v1_m1
    e = R.v1 // 2 + R.v1_m1_end
    bb = reg.bbox()
    n = 0
    for x in range(-(-bb.left // PITCH_X) * PITCH_X, bb.right + 1, PITCH_X):
        for y in range(-(-bb.bottom // PITCH_Y) * PITCH_Y, bb.top + 1, PITCH_Y):
            if any((db.Region(db.Box(x - wx, y - wy, x + wx, y + wy)) - reg).is_empty()
                   for wx, wy in ((a, e), (e, a))):
                n += 1
    return n


def access_lef(lef_text: str, name: str, R) -> dict[str, int]:
    """Signal pin -> track crossings inside its LEF PORT rectangles on Metal1 (what a router
    reads: the pin as the block sees it)."""
    m = re.search(rf"^MACRO {re.escape(name)}\b(.*?)^END {re.escape(name)}\b", lef_text, re.S | re.M)
    out = {}
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", m.group(1) if m else "", re.S | re.M):
        if pm.group(1) in POWER:
            continue
        boxes = []
        for lm in re.finditer(r"LAYER (\S+) ;\n((?:\s+RECT [^;]+;\n)+)", pm.group(2)):
            if lm.group(1) == "Metal1":
                for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", lm.group(2)):
                    x0, y0, x1, y1 = (round(float(v) * 1000) for v in r)
                    boxes.append(db.Box(x0, y0, x1, y1))
        out[pm.group(1)] = _crossings(db.Region(boxes).merged(), R) if boxes else 0
    return out


LAYOUT_CPU_MAX = 60.0   # CPU-s of `keddun cell` layout for a cell of this generator (issue 22)


def over_cpu(cpu: float | None, limit: float = LAYOUT_CPU_MAX) -> list[str]:
    """The layout-time gate: a problem when a cell's layout took more than `limit` CPU-s (or
    its time was never written)."""
    if cpu is None:
        return ["layout CPU-s not recorded"]
    return [f"layout {cpu:.1f} CPU-s > {limit:g}"] if cpu > limit else []


def short_access(built, R) -> list[str]:
    """Signal pins with fewer than two access points (the `keddun cell` pin check)."""
    return sorted(p for p, n in access(built, R).items() if n < 2)


def _ring_parts(top) -> dict:
    """kind -> (its tap ring Activ, merged; the device Activ it must enclose)."""
    act, poly, psd, nw = (_layer(top, n) or db.Region() for n in ("Activ", "GatPoly", "pSD", "NWell"))
    gate = poly & act
    dev = act.interacting(gate)
    taps = act - dev
    return {"ntap": (((taps & nw) - psd).merged(), dev & nw),
            "ptap": (((taps & psd) - nw).merged(), dev - nw)}


def _holes(ring) -> list:
    """The holes of a ring region, as polygons."""
    out = []
    for p in ring.each():
        for h in range(p.holes()):
            out.append(db.Polygon(list(p.each_point_hole(h))))
    return out


def rings(x) -> list[str]:
    """Problems with the tap rings: a device Activ not inside a hole of its well's tap ring, or
    a ring without a hole (TAP and FILL1 included: their rings close too)."""
    top = top_of(x)
    out = []
    for kind, (ring, devs) in _ring_parts(top).items():
        holes = db.Region(_holes(ring))
        loose = devs - holes
        if not loose.is_empty():
            b = loose.bbox()
            out.append(f"{kind} ring open: device Activ at x {b.left / 1000:.2f}..{b.right / 1000:.2f}"
                       f" y {b.bottom / 1000:.2f}..{b.top / 1000:.2f} um is not enclosed")
        if devs.is_empty() and holes.is_empty():
            out.append(f"{kind} ring open: no closed ring")
    return out


def width(x) -> int:
    """A cell's width (nm): its prBoundary, else its bounding box."""
    top = top_of(x)
    bnd = _layer(top, "prBoundary")
    return (bnd.bbox() if bnd is not None and not bnd.is_empty() else top.bbox()).width()


def pair(a, b):
    """The top cell of a new layout holding a at x=0 and b abutted on its right (x = width(a))."""
    ta, tb = top_of(a), top_of(b)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("PAIR")
    wa = width(ta)
    for k, (t, x) in enumerate(((ta, 0), (tb, wa))):
        c = ly.create_cell(f"{t.name}_{k}")
        c.copy_tree(t)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    _READ.append(ly)            # the Layout must outlive its top cell
    return top


def rings_merge(a, b) -> list[str]:
    """Problems with the tap rings of a and b abutted (a at x=0, b at x=width(a)); none when each
    of the pair's two rings (ntap, ptap) is ONE polygon, closed around both cells' devices, whose
    shared side bar is one bar: the pair's ring has exactly the holes of a's and b's rings alone
    (a bar of each cell side by side adds a hole, or a notch, between them), and the ring covers
    everything between a's last hole and b's first one."""
    top = pair(a, b)
    wa = width(a)
    out = [f"pair: {p}" for p in rings(top)]
    alone = [_ring_parts(top_of(x)) for x in (a, b)]
    for kind, (ring, _) in _ring_parts(top).items():
        n = ring.count()
        if n != 1:
            out.append(f"{kind} ring: {n} polygons, not one")
            continue
        holes = [h.bbox() for h in _holes(ring)]
        want = sum(len(_holes(parts[kind][0])) for parts in alone)
        if len(holes) != want:
            out.append(f"{kind} ring: {len(holes)} holes where the two cells have {want}: the "
                       f"side bars at x={wa / 1000:.3f} um are not one")
            continue
        ha = [h for h in holes if h.center().x < wa]
        hb = [h for h in holes if h.center().x > wa]
        if not ha or not hb:
            out.append(f"{kind} ring: no hole on the {'left' if not ha else 'right'} of x={wa / 1000:.3f}")
            continue
        l, r = max(ha, key=lambda h: h.right), min(hb, key=lambda h: h.left)
        y0, y1 = max(l.bottom, r.bottom), min(l.top, r.top)
        gap = db.Region(db.Box(l.right, y0, r.left, y1)) - ring if y1 > y0 else None
        if gap is None or not gap.is_empty():
            out.append(f"{kind} ring: not one bar between x={l.right / 1000:.3f} and "
                       f"{r.left / 1000:.3f} um (the shared edge x={wa / 1000:.3f})")
    return out


def antenna_missing(lef_text: str, name: str, inputs, outputs) -> list[str]:
    """Signal pins of MACRO name without ANTENNAGATEAREA (inputs) / ANTENNADIFFAREA (outputs)."""
    m = re.search(rf"^MACRO {re.escape(name)}\b(.*?)^END {re.escape(name)}\b", lef_text, re.S | re.M)
    if not m:
        return [f"no MACRO {name}"]
    body = m.group(1)
    out = []
    for pins, key in ((inputs, "ANTENNAGATEAREA"), (outputs, "ANTENNADIFFAREA")):
        for p in pins:
            pm = re.search(rf"^  PIN {re.escape(p)}\n(.*?)^  END {re.escape(p)}\n", body, re.S | re.M)
            if not pm or not re.search(rf"{key} [0-9.]+ LAYER Metal1 ;", pm.group(1)):
                out.append(f"{p}: no {key}")
    return out


# ---------------------------------------------------------------- um per transistor (issue 22)
LIB_LEF = "lef/keddun_tall.lef"
UMT_BEGIN = "<!-- um-per-t begin -->"
UMT_END = "<!-- um-per-t end -->"
UMT_COLS = ("cell", "generator", "sites", "width um", "transistors", "um per T", "kit cell",
            "kit width", "kit T", "kit um per T")


def lef_widths(lef_text: str) -> dict[str, float]:
    """MACRO name -> its SIZE width (um), for a LEF file (ours or the kit's)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*\n(.*?)^END \1\b", lef_text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
        if size:
            out[m.group(1)] = float(size.group(1))
    return out


def transistors(name: str, cells_dir="cells") -> int:
    """Sum of ng x m over the MOS of our cell's flattened netlist (0 for TAP and FILLn)."""
    from ..catalog import PHYSICAL, netlist_cells
    from ..netlist import parse_file
    from .dispatch import device_count
    if name in PHYSICAL:
        return 0
    return device_count(parse_file(netlist_cells(cells_dir)[name]).flatten(name))


def generator(name: str, cells_dir="cells") -> str:
    """Which generator keddun.gen.dispatch sends the cell to: 'gen' (keddun/gen), else
    keddun/layout.py's 'flat' or 'partitioned'."""
    from ..catalog import PHYSICAL, netlist_cells
    from ..netlist import parse_file
    from .dispatch import path
    if name in PHYSICAL:
        return "gen"
    return path(parse_file(netlist_cells(cells_dir)[name]).flatten(name))


_KIT: dict = {}


def kit_figures(kit: str) -> tuple[float | None, int]:
    """The kit cell's LEF width (um) and its transistor count (sum of ng x m in the kit's CDL,
    read at run time, never copied)."""
    from ..kit import kit_path
    from ..table import KIT_CDL, KIT_LEF, kit_cell
    from .dispatch import device_count
    if "lef" not in _KIT:
        _KIT["lef"] = lef_widths(kit_path(KIT_LEF).read_text())
    if kit not in _KIT:
        _KIT[kit] = device_count(kit_cell(kit_path(KIT_CDL), kit).flatten(kit))
    return _KIT["lef"].get(kit), _KIT[kit]


def _per(w, t) -> str:
    return "-" if w is None or not t else f"{w / t:.2f}"


def um_row(name: str, width_um: float | None, cells_dir="cells") -> dict:
    """One cell's row: ours (width, sites, transistors, um per T) beside the kit cell of the
    same function ('-' in every kit column when the kit has none), each value a string."""
    from ..table import kit_same
    t = transistors(name, cells_dir)
    kit = kit_same(name)
    kw, kt = kit_figures(kit) if kit else (None, 0)
    w = "n/a" if width_um is None else f"{width_um:.2f}"
    sites = "n/a" if width_um is None else f"{round(width_um * 1000) / SITE:g}"
    return dict(zip(UMT_COLS, (
        name, generator(name, cells_dir), sites, w, str(t), _per(width_um, t),
        kit or "-", "-" if kw is None else f"{kw:.2f}", str(kt) if kit else "-", _per(kw, kt))))


def um_rows(lef_text: str, cells_dir="cells") -> list[dict]:
    """Every cell of the catalog, widths from our merged LEF (lef/keddun_tall.lef)."""
    from ..catalog import all_cells
    widths = lef_widths(lef_text)
    return [um_row(n, widths.get(n), cells_dir) for n in all_cells(cells_dir)]


def um_markdown(rows: list[dict]) -> str:
    L = ["| " + " | ".join(UMT_COLS) + " |", "|" + "---|" * len(UMT_COLS)]
    L += ["| " + " | ".join(r[c] for c in UMT_COLS) + " |" for r in rows]
    return "\n".join(L) + "\n"


def readme_section(readme: str) -> str:
    """The text between the um-per-T markers (KeddunError when they are missing)."""
    from .. import KeddunError
    i, j = readme.find(UMT_BEGIN), readme.find(UMT_END)
    if i < 0 or j < i:
        raise KeddunError(f"README: no '{UMT_BEGIN}' ... '{UMT_END}' section")
    return readme[i + len(UMT_BEGIN):j]


def write_readme(readme: str, rows: list[dict]) -> str:
    """The README with its um-per-T section replaced by the table of `rows`."""
    readme_section(readme)
    i, j = readme.find(UMT_BEGIN) + len(UMT_BEGIN), readme.find(UMT_END)
    return readme[:i] + "\n" + um_markdown(rows) + readme[j:]


def readme_rows(readme: str) -> tuple[list[str], dict[str, dict]]:
    """The README table's header and its rows, cell -> {column: value}."""
    lines = [ln.strip() for ln in readme_section(readme).splitlines() if ln.strip().startswith("|")]
    split = lambda ln: [c.strip() for c in ln.strip("|").split("|")]
    if not lines:
        return [], {}
    head = split(lines[0])
    rows = {}
    for ln in lines[2:]:
        r = dict(zip(head, split(ln)))
        rows[r.get("cell", "")] = r
    return head, rows


def readme_diff(readme: str, rows: list[dict]) -> list[str]:
    """Every difference between the README's table and `rows` (what this command computes):
    header, missing or extra cells, and each value that differs, 'cell: column README x, now y'."""
    head, have = readme_rows(readme)
    out = []
    if head != list(UMT_COLS):
        out.append(f"header: README {' | '.join(head)}, now {' | '.join(UMT_COLS)}")
    want = {r["cell"]: r for r in rows}
    for n, r in want.items():
        if n not in have:
            out.append(f"{n}: no README row")
            continue
        out += [f"{n}: {c} README {have[n].get(c)}, now {r[c]}" for c in UMT_COLS
                if have[n].get(c) != r[c]]
    out += [f"{n}: README row for a cell not in the library" for n in have if n not in want]
    return out


def main(argv=None) -> int:
    """`python -m keddun.gen.check`: every built cell's checks in one table. Exit 1 when a cell of
    up to 12 transistors not named in dispatch.NOT_YET (those print NOTYET) fails one: drawn by
    gen, Metal1 only, rings closed and merging, two access points per pin (from the LEF),
    antenna entries, at most 60 CPU-s of layout; or when any cell has metal inside the rail
    keep-out and --strict is given. "rings merge": for a
    cell this generator draws, its rings merge abutted with itself and with FILL1 and TAP on
    either side (rings_merge); "-" for the cells of keddun/layout.py, which draw no side bars.
    Each line ends with the cell's width (GDS), transistors and um per transistor beside the kit
    cell of the same function's. --readme FILE: no GDS read; write FILE's um-per-T table from
    --lef (lef/keddun_tall.lef), or with --check print every row that differs (exit 1 if any)."""
    import argparse
    import sys
    from pathlib import Path

    from .. import catalog, layout
    from .dispatch import NOT_YET
    from .dispatch import small as small_cell
    from .dispatch import uses_gen
    ap = argparse.ArgumentParser(prog="python -m keddun.gen.check", description=main.__doc__)
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--strict", action="store_true", help="a rail keep-out hit fails too")
    ap.add_argument("--readme", metavar="FILE", help="write FILE's um-per-T table from --lef")
    ap.add_argument("--lef", default=LIB_LEF, help=f"widths for --readme (default {LIB_LEF})")
    ap.add_argument("--check", action="store_true",
                    help="with --readme: write nothing, print every row that differs, exit 1 if any")
    a = ap.parse_args(argv)
    if a.readme:
        from ..kit import atomic_write
        rows = um_rows(Path(a.lef).read_text())
        text = Path(a.readme).read_text()
        if a.check:
            diff = readme_diff(text, rows)
            for d in diff:
                print(d)
            print(f"{a.readme}: um-per-T table {'differs from' if diff else 'equals'} {a.lef}"
                  + (f" ({len(diff)} differences)" if diff else ""), file=sys.stderr)
            return 1 if diff else 0
        new = write_readme(text, rows)
        if new != text:
            atomic_write(a.readme, new)
        print(um_markdown(rows), end="")
        return 0
    R = layout.Rules(layout.load_rules())
    bad = 0
    phys = {n: Path(a.cells_dir) / n / f"{n}.gds" for n in ("FILL1", "TAP")}
    for name in catalog.all_cells("cells"):
        gds = Path(a.cells_dir) / name / f"{name}.gds"
        lefp = gds.with_suffix(".lef")
        if not gds.exists() or not lefp.exists():
            print(f"{name}: not built", file=sys.stderr)
            bad += 1
            continue
        probs = []
        # a small cell named in dispatch.NOT_YET is drawn by keddun/layout.py by rule, each with
        # its reason (UNMET.md gen-fallback): listed, not failed; any other small cell must be gen
        small = small_cell(name) and name not in NOT_YET
        above = metal_above(gds)
        keep = rail_keepout(gds)
        rng = rings(gds)
        merge = "-"
        if uses_gen(name):
            pairs = [(gds, gds)] + [p for f in phys.values() for p in ((gds, f), (f, gds))]
            mp = [f"{Path(x).stem}|{Path(y).stem}: {m}" for x, y in pairs
                  for m in (rings_merge(x, y) if Path(y).exists() and Path(x).exists()
                            else ["not built"])]
            merge = "no" if mp else "yes"
            probs += mp
        built = (Path(a.cells_dir) / name / "layout.path")
        drawn = built.read_text().strip() if built.exists() else "?"
        acc = "-"
        if small:
            probs += [f"drawn by {drawn}, not gen"] if drawn != "gen" else []
            probs += [f"metal above Metal1: {','.join(above)}"] if above else []
            probs += rng
            text = lefp.read_text()
            pins = access_lef(text, name, R)
            acc = str(min(pins.values())) if pins else "-"
            probs += [f"pin {p}: {n} access point(s)" for p, n in sorted(pins.items()) if n < 2]
            cpuf = Path(a.cells_dir) / name / "layout.cpu"
            if name.upper() not in ("TAP", "FILL1", "FILL2", "FILL4"):
                probs += over_cpu(float(cpuf.read_text()) if cpuf.exists() else None)
            fam_in = [p for p in catalog.ports(name) if p not in POWER]
            ins = [p for p in fam_in if re.search(rf"PIN {p}\n    DIRECTION INPUT", text)]
            outs = [p for p in fam_in if p not in ins]
            probs += antenna_missing(text, name, ins, outs) if fam_in else []
        if a.strict:
            probs += keep
        u = um_row(name, width(gds) / 1000)
        size = "<=12T" if small else "NOTYET" if name in NOT_YET else ">12T"
        print(f"{name:10s} {size:6s} {drawn:11s} access {acc:>2s}  "
              f"above M1: {','.join(above) or '-':38s} "
              f"rail keep-out: {len(keep)}  rings: {'closed' if not rng else 'open':6s}  "
              f"rings merge: {merge:3s}  {u['width um']:>6s} um {u['transistors']:>3s} T "
              f"{u['um per T']:>5s} um/T  kit: "
              + (f"{u['kit cell']} {u['kit width']} um {u['kit T']} T {u['kit um per T']} um/T"
                 if u['kit cell'] != "-" else "-")
              + (f"  FAIL: {'; '.join(probs)}" if probs else ""))
        bad += bool(probs)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
