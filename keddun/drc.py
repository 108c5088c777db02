"""Run the kit's KLayout DRC (run_drc.py, extra rules on, density off) and count violations."""
from __future__ import annotations

import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import KeddunError, kit

DECK = "libs.tech/klayout/tech/drc/run_drc.py"


@dataclass
class DrcResult:
    count: int
    by_rule: dict = field(default_factory=dict)      # rule -> [marker text]
    seconds: float = 0.0
    rundir: Path | None = None

    def report(self) -> str:
        lines = [f"DRC {'CLEAN' if self.count == 0 else 'FAIL'}: {self.count} errors "
                 f"({self.seconds:.1f} s, kit run_drc.py --no_density)"]
        for rule in sorted(self.by_rule):
            marks = self.by_rule[rule]
            lines.append(f"  {rule}: {len(marks)}  e.g. {marks[0]}")
        return "\n".join(lines) + "\n"


def read_lyrdb(path: Path) -> dict:
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("drc")
    r.load(str(path))
    out: dict[str, list[str]] = {}
    for it in r.each_item():
        name = r.category_by_id(it.category_id()).name()
        vals = [v.to_s()[:120] for v in it.each_value()]
        out.setdefault(name, []).append(vals[0] if vals else "")
    return out


def run_drc(gds: Path, top: str, rundir: Path, pdk_root=None) -> DrcResult:
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    cmd = [sys.executable, str(kit.kit_path(DECK, pdk_root)), f"--path={Path(gds).resolve()}",
           f"--topcell={top}", f"--run_dir={rundir.resolve()}", "--no_density"]
    t0 = time.time()
    p = kit.run_child(cmd, "kit DRC", cwd=rundir, env=kit.tool_env(pdk_root))
    dt = time.time() - t0
    (rundir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(rundir.glob("*.lyrdb"))
    if not dbs:
        raise KeddunError(f"kit DRC produced no report (exit {p.returncode}); see {rundir}/run_drc.out")
    by_rule: dict[str, list[str]] = {}
    for d in dbs:
        for k, v in read_lyrdb(d).items():
            by_rule.setdefault(k, []).extend(v)
    return DrcResult(sum(len(v) for v in by_rule.values()), by_rule, dt, rundir)


# ---------------------------------------------------------------- one run for the whole library
# The kit deck takes ~14 s to start for a cell that it then checks in a fraction of a second, so the
# library is checked in one run: every cell once on its own (placed apart, so no neighbour can hide or
# cause a fault) and every cell again in an abutted row plus a mirrored row above it (VDD to VDD).
ROW_H = 5040          # dbu; one row of the template
SITE = 480
GAP = 9600            # dbu between lone cells: far beyond every spacing rule of the deck
ABUT = "abutment"     # the name markers in the abutted rows are counted under


def _width(ly: "kdb.Layout", cell) -> int:
    """A cell's width from its prBoundary (the abutment pitch), else its bbox rounded to sites."""
    li = ly.find_layer(189, 4)
    w = cell.bbox_per_layer(li).width() if li is not None else 0
    return w or round(cell.bbox().width() / SITE) * SITE


def library_gds(gds: dict, out: Path, top: str = "KEDDUN_LIB") -> dict:
    """Write one GDS holding every cell alone and every cell abutted; return name -> region (dbu)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    regions, x, cells = {}, 0, {}
    for name, path in gds.items():
        if not Path(path).is_file():
            raise KeddunError(f"no layout for {name}: {path} missing")
        src = kdb.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.top_cell())
        cells[name] = (c, _width(src, src.top_cell()))
    for name, (c, w) in cells.items():     # lone cells, one row
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x, 0)))
        regions[name] = kdb.Box(x - GAP // 2, -GAP // 2, x + w + GAP // 2, ROW_H + GAP // 2)
        x += w + GAP
    y0, x = ROW_H + 2 * GAP, 0             # the abutted rows above them
    for name, (c, w) in cells.items():
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, False, x, y0)))
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, True, x, y0 + 2 * ROW_H)))
        x += w
    regions[ABUT] = kdb.Box(-GAP // 2, y0 - GAP // 2, x + GAP // 2, y0 + 2 * ROW_H + GAP // 2)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return regions


def _markers(path: Path):
    """(rule, cell the deck found it in, centre in that cell's um, text) of every marker of a lyrdb.

    The deck runs hierarchically: a fault inside one cell is reported once, in that cell's own
    coordinates; a fault between cells (abutment) in the top cell's."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("drc")
    r.load(str(path))
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cell = r.cell_by_id(it.cell_id()).name()
        for v in it.each_value():
            g = v.box() if v.is_box() else v.polygon().bbox() if v.is_polygon() else \
                v.edge_pair().bbox() if v.is_edge_pair() else v.edge().bbox() if v.is_edge() else None
            yield rule, cell, (g.center() if g is not None else None), v.to_s()[:120]
            break


def run_library(gds: dict, rundir: Path, pdk_root=None) -> dict:
    """One kit DRC run over the library GDS; name (or ABUT) -> DrcResult of the markers it owns."""
    rundir = Path(rundir)
    lib = rundir.parent / f"{rundir.name}.gds"
    regions = library_gds(gds, lib)
    whole = run_drc(lib, "KEDDUN_LIB", rundir, pdk_root)
    return attribute(whole, regions)


def attribute(whole: DrcResult, regions: dict) -> dict:
    """Share the markers of one run out: a marker in a cell is that cell's; a marker in the top cell
    belongs to the region it lies in; one outside every region (there should be none) is counted
    under every cell, so it can never vanish."""
    import klayout.db as kdb
    out = {n: DrcResult(0, {}, whole.seconds, whole.rundir) for n in regions}
    for d in sorted(Path(whole.rundir).glob("*.lyrdb")):
        for rule, cell, centre, text in _markers(d):
            p = None if centre is None else kdb.Point(round(centre.x * 1000), round(centre.y * 1000))
            hit = [cell] if cell in regions else \
                [n for n, b in regions.items() if p is not None and b.contains(p)] or list(regions)
            for n in hit:
                out[n].count += 1
                out[n].by_rule.setdefault(rule, []).append(text)
    return out


def main(argv=None) -> int:
    """`python -m keddun.drc`: the library check above; each cell's verdict lands in its drc.txt."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m keddun.drc", description="kit DRC of every cell, one run")
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--cells", help="comma list (default: every cell of cells/*.sp and the physical ones)")
    ap.add_argument("--out", default="build/drc_lib")
    a = ap.parse_args(argv)
    from .cli import guarded
    return guarded("keddun drc", lambda: _library(a))


def _library(a) -> int:
    from . import catalog
    names = a.cells.split(",") if a.cells else catalog.all_cells("cells")
    gds = {n: Path(a.cells_dir) / n / f"{n}.gds" for n in names}
    kit.out_dir(Path(a.out).parent, "--out")
    res = run_library(gds, Path(a.out))
    bad = 0
    for k, (n, r) in enumerate(res.items(), 1):
        target = Path(a.out) / "abutment.txt" if n == ABUT else Path(a.cells_dir) / n / "drc.txt"
        kit.atomic_write(target, r.report())
        bad += r.count > 0
        print(f"drc: {k}/{len(res)} {n}: {r.count} errors", file=sys.stderr)
    print(f"drc: {len(res) - bad}/{len(res)} clean (one kit run, {next(iter(res.values())).seconds:.0f} s)",
          file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
