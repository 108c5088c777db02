"""Run lclayout 0.0.18 on our tech file for the small cells it can finish.

lclayout routes 2-4 transistor cells on this template in about a second but did not finish
a 12T cell at the 0.48 um pitch, and draws no pSD and no guard ring, so the library's
layouts come from keddun.layout; this engine stays runnable for comparison. It needs two
things this module supplies: device models named n*/p* (it infers the channel type from
the model's first letter) and a shim for klayout 0.30, whose Region += no longer accepts a
PolygonWithProperties.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

from . import KeddunError, kit
from .netlist import parse_file

SHIM = """
import sys
import klayout.db as db
_iadd = db.Region.__iadd__
def _region_iadd(self, other):
    if isinstance(other, db.PolygonWithProperties):
        other = db.Polygon(other)
    return _iadd(self, other)
db.Region.__iadd__ = _region_iadd
from lclayout.standalone import main
sys.exit(main())
"""


def lclayout_netlist(netlist: Path, cell: str) -> str:
    """The flat cell with kit models renamed to the nmos/pmos lclayout expects."""
    sub = parse_file(netlist).flatten(cell)
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for m in sub.mos:
        name = m.name.replace("/", "_")
        model = "nmos" if m.kind == "n" else "pmos"
        lines.append(f"{name} {m.d} {m.g} {m.s} {m.b} {model} w={m.w * m.ng * 1e6:g}u l={m.l * 1e6:g}u")
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n"


def build(cell: str, netlist: Path, outdir: Path, tech: Path, cpu_limit: float = 600) -> Path:
    outdir.mkdir(parents=True, exist_ok=True)
    src = outdir / f"{cell}.lclayout.sp"
    src.write_text(lclayout_netlist(netlist, cell))
    env = dict(os.environ, PYTHONHASHSEED="0")   # lclayout output depends on set order
    # a safety limit in lclayout's own CPU-s (inv_1 takes ~1 s), never a wall-clock cut
    r = kit.run_tool([sys.executable, "-c", SHIM, "--cell", cell, "--netlist", str(src), "--tech", str(tech),
                      "--output-dir", str(outdir)], f"lclayout {cell}", cpu_limit, env=env)
    gds = outdir / f"{cell}.gds"
    if r.returncode != 0 or not gds.exists():
        last = (r.stderr.strip().splitlines() or ["no output"])[-1]
        raise KeddunError(f"lclayout failed on {cell}: {last}")
    return gds
