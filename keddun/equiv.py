"""Circuit vs model: ngspice on a cell netlist and the Verilog model, same vectors, same answers.

The user's check: "ngspice on a netlist with parasitics matches the Verilog model at a typical
and a slow corner"; the library's fast corner (spice.CORNERS) is checked the same way. A random walk flips one input per period (so a latch never sees D and
GATE move together, which would be a race in both worlds), CLK/NCK move as a pair as they do
in the latch. Each period the output is sampled just before the next change and read as 1
above 0.8 VDD, 0 below 0.2 VDD, else X; X never matches.
"""
from __future__ import annotations

import itertools
import random
import re
import shutil
import tempfile
from pathlib import Path

import numpy as np

from . import KeddunError, kit
from .catalog import drives, family_of, ports
from .spice import corner, deck_cell_text, model_lines, run_batch, run_dir
from .views import module

PERIOD_NS = 2.0       # long against any cell delay here at the slow corner (< 0.5 ns)
EDGE_PS = 50.0
LOAD_FF = 5.0
TRAN_STEP_PS = 50


def _inputs(cell, cells_dir):
    fam = family_of(cell)
    sig = [p for p in ports(cell, cells_dir) if p not in ("VDD", "VSS")]
    return fam, sig, [p for p in sig if p != fam.output]


def vectors(cell, cells_dir="cells", n=40, seed=None) -> list[dict[str, int]]:
    fam, _, ins = _inputs(cell, cells_dir)
    free = [p for p in ins if p != "NCK"]
    rnd = random.Random(seed or cell)
    start = None
    for bits in itertools.product((0, 1), repeat=len(free)):
        v = dict(zip(free, bits))
        if "NCK" in ins:
            v["NCK"] = 1 - v["CLK"]
        if drives(fam, v):
            start = v
            break
    out = [start]
    for _ in range(n - 1):
        v = dict(out[-1])
        if free:
            p = rnd.choice(free)
            v[p] ^= 1
            if p == "CLK" and "NCK" in v:
                v["NCK"] = 1 - v["CLK"]
        out.append(v)
    return out


def verilog_outputs(cell, vecs, cells_dir="cells", models: str | None = None) -> list[str]:
    fam, sig, ins = _inputs(cell, cells_dir)
    models = models if models is not None else module(cell, cells_dir)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    if ins:
        tb.append(f"  reg {', '.join(ins)};")
    tb += [f"  wire {fam.output};", f"  {cell} dut ({', '.join(f'.{p}({p})' for p in sig)});",
           "  initial begin"]
    for v in vecs:
        tb += [f"    {p} = {v[p]};" for p in ins]
        tb.append(f'    #1 $display("%b", {fam.output});')
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "m.v").write_text(models)
        (Path(d) / "tb.v").write_text("\n".join(tb) + "\n")
        # kit.run_child: an interrupt ends the tool's whole process group
        r = kit.run_child(["iverilog", "-g2012", "-o", f"{d}/a.out", f"{d}/m.v", f"{d}/tb.v"], "iverilog")
        if r.returncode:
            raise KeddunError(f"iverilog failed on {cell}: {r.stderr.strip().splitlines()[0]}")
        r = kit.run_child(["vvp", "-n", f"{d}/a.out"], "vvp")
    return [s for s in r.stdout.split() if s in ("0", "1", "x", "z")]


def _pwl(values, vdd):
    T, e = PERIOD_NS * 1e-9, EDGE_PS * 1e-12
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts += [(k * T, values[k - 1] * vdd), (k * T + e, values[k] * vdd)]
    return " ".join(f"{t:.4g} {v:g}" for t, v in pts)


def spice_outputs(cell, vecs, netlist: Path, subckt: str | None = None, corner_name="typ",
                  cells_dir="cells", build: Path = Path("build"), pdk_root=None) -> list[str]:
    fam, sig, ins = _inputs(cell, cells_dir)
    c = corner(corner_name)
    subckt = subckt or cell
    # connect by name: an extracted subckt may list its ports in another order than cells/*.sp
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise KeddunError(f"{netlist}: no subckt {subckt}")
    cell_ports = [t for t in m.group(1).split() if "=" not in t]
    wd = run_dir(build, f"equiv-{cell}-{c.name}", pdk_root)
    T = PERIOD_NS * 1e-9
    deck = [f"* {cell} vs its Verilog model, {c.name}", model_lines(c, pdk_root),
            deck_cell_text(text),
            f"VDD VDD 0 {c.vdd}", "VSS VSS 0 0",
            f"XDUT {' '.join(cell_ports)} {subckt}", f"CL {fam.output} 0 {LOAD_FF}f"]
    for p in ins:
        deck.append(f"V{p} {p} 0 PWL({_pwl([v[p] for v in vecs], c.vdd)})")
    # print step 50 ps: ngspice caps its internal step at the print step, and truncation-error
    # control already puts the points on the 50 ps edges. Against 5 ps, every sampled output of
    # every cell at all 3 corners moved by at most 12 mV (ce2_x2 fast; the levels are read at
    # 0.2 / 0.8 VDD) for 1/6 of the CPU (dffr_x1 typ 19.2 -> 3.0 CPU-s)
    deck += [".control", f"tran {TRAN_STEP_PS}p {len(vecs) * T:.4g}",
             f"wrdata out.txt v({fam.output.lower()})", ".endc", ".end"]
    run_batch("\n".join(deck) + "\n", wd, pdk_root=pdk_root)
    data = np.loadtxt(wd / "out.txt")
    shutil.rmtree(wd)       # read: no scratch left behind (a failed run keeps it, run_batch names it)
    t, y = data[:, 0], data[:, 1]
    got = []
    for k in range(len(vecs)):
        v = float(np.interp((k + 1) * T - 0.05e-9, t, y))
        got.append("1" if v > 0.8 * c.vdd else "0" if v < 0.2 * c.vdd else "x")
    return got


def compare(cell, netlist: Path, subckt=None, corner_name="typ", cells_dir="cells",
            build=Path("build"), models=None, n=40):
    """(ok, mismatches): mismatches are (period, inputs, spice, verilog)."""
    vecs = vectors(cell, cells_dir, n)
    ver = verilog_outputs(cell, vecs, cells_dir, models)
    spi = spice_outputs(cell, vecs, netlist, subckt, corner_name, cells_dir, build)
    bad = [(k, v, s, m) for k, (v, s, m) in enumerate(zip(vecs, spi, ver)) if s != m or s not in "01"]
    return not bad, bad
