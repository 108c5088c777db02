"""`make gcd`: the ORFS gcd on Keddun cells, signed off, beside the same gcd on the kit's ORFS platform.

Keddun side (build/gcd/keddun): synthesis onto one Liberty (keddun/rtl.py), the netlist proved
equal to the RTL (dsec + dprove) and simulated against it, place and route with
flow/platform/flow.tcl on our platform (flow/gcd/config.tcl), the merged GDS through the kit's
DRC and LVS, OpenSTA at every corner (flow/gcd/sta.tcl), the routed netlist simulated against
the RTL. Kit side (build/gcd/orfs): ORFS's own Makefile on its ihp-sg13g2 platform with a
config written into build/, then the same kit DRC/LVS and the same STA script. report/gcd.md
puts both side by side with ratios.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from pathlib import Path

from . import KeddunError, kit
from . import flow
from . import rtl

ROOT = rtl.ROOT
TOP = "gcd"
CORNERS = ("typ", "slow", "fast")
LIB = {c: ROOT / f"lib/keddun_tall_{s}.lib" for c, s in
       (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
KIT_LIB = {c: f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{s}.lib" for c, s in
           (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"))}
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlist -> block

def block_from_json(netlist_json: Path, top: str) -> flow.Block:
    """flow.Block from a yosys JSON netlist with scalar ports (every bit one port)."""
    mod = json.loads(Path(netlist_json).read_text())["modules"][top]
    names: dict[int, str] = {}
    ins, outs = [], []
    for name, p in mod["ports"].items():
        if len(p["bits"]) != 1:
            raise KeddunError(f"{netlist_json}: port {name} is a bus; split the ports first")
        names[p["bits"][0]] = name
        (ins if p["direction"] == "input" else outs).append(name)
    b = flow.Block(top, ins, outs)
    used = set()
    for cname, c in sorted(mod["cells"].items()):
        inst = re.sub(r"\W", "_", cname.lstrip("\\$")).strip("_")
        if not re.match(r"[A-Za-z]", inst):
            inst = "u" + inst                       # a Verilog/SPICE name starts with a letter
        while inst in used:
            inst += "_"
        used.add(inst)
        conns = {}
        for pin, bits in c["connections"].items():
            if len(bits) != 1 or isinstance(bits[0], str):
                raise KeddunError(f"{inst} ({c['type']}): pin {pin} is {bits} (constant or bus)")
            conns[pin] = names.get(bits[0], f"n{bits[0]}")
        b.add(inst, c["type"], conns)
    return b


def sdc(period: float, clock: str = "clk") -> str:
    """The kit design's constraints (ORFS designs/ihp-sg13g2/gcd/constraint.sdc: one clock on
    `clk`, inputs and outputs at 20 % of the period) at our period."""
    return "\n".join([
        f"# written by keddun/gcd.py: period {period} ns, I/O delay 0.2 x period (as the kit's gcd)",
        f"create_clock -name core_clock -period {period} [get_ports {clock}]",
        f"set_input_delay {0.2 * period:.4f} -clock core_clock [delete_from_list [all_inputs] [get_ports {clock}]]",
        f"set_output_delay {0.2 * period:.4f} -clock core_clock [all_outputs]", ""])


# ---------------------------------------------------------------- STA

def sta(odb: Path, sdc_file: Path, libs: dict[str, list[Path]], out: Path, propagated: bool,
        threads: int = 2) -> dict:
    """flow/gcd/sta.tcl: worst setup/hold slack and total power per corner."""
    env = kit.tool_env()
    env.update(KD_ODB=str(odb), KD_SDC=str(sdc_file), KD_CORNERS=" ".join(libs), KD_OUT=str(out),
               KD_PROPAGATED="1" if propagated else "0")
    for c, files in libs.items():
        env[f"KD_LIB_{c.upper()}"] = " ".join(str(f) for f in files)
    flow.openroad(env, ROOT / "flow/gcd/sta.tcl", out / "sta.log", threads)
    res = {}
    for c in libs:
        for d, key in (("max", "setup"), ("min", "hold")):
            f = out / f"sta_{c}_{d}.rpt"
            sl = re.findall(r"(-?[\d.]+)\s+slack\b", f.read_text()) if f.exists() else []
            res[f"{key}_{c}"] = min(map(float, sl)) if sl else None
        p = (out / f"power_{c}.rpt").read_text() if (out / f"power_{c}.rpt").exists() else ""
        m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", p, re.M)
        res[f"power_{c}"] = float(m.group(1)) if m else None
    cs = (out / "sta_check_setup.rpt").read_text() if (out / "sta_check_setup.rpt").exists() else ""
    u = re.search(r"(\d+) unconstrained endpoint", cs)
    res["unconstrained"] = int(u.group(1)) if u else 0
    return res


# ---------------------------------------------------------------- Keddun side

def libraries(args) -> tuple[Path, dict[str, Path], bool]:
    """(Liberty for synthesis, Liberty per STA corner, stand-in?)."""
    typ = Path(args.lib_typ or LIB["typ"])
    if not typ.exists():
        raise KeddunError(f"Liberty missing: {typ} (make lib)")
    corners = {c: Path(getattr(args, f"lib_{c}") or LIB[c]) for c in CORNERS}
    corners = {c: p for c, p in corners.items() if p.exists()}
    text = typ.read_text()
    has_flop = re.search(r"\bff\s*\(", text) is not None
    if has_flop and args.standin != "yes":
        return typ, corners, False
    if args.standin == "no":
        raise KeddunError(f"{typ} has no flip-flop (ff group): gcd cannot be mapped (use --standin auto)")
    out = Path(args.out) / "standin_typ.lib"
    kit.atomic_write(out, rtl.standin_liberty(typ))
    return out, corners, True


def keddun_side(args, res: dict) -> None:
    out = Path(args.out)
    lib, corners, standin = libraries(args)
    res.update(lib=str(lib), standin=standin, corners=sorted(corners, key=CORNERS.index), period=args.period)
    lib_text = lib.read_text()
    t0 = res["t0"] = time.time()
    log(f"[keddun 1] yosys: gcd onto {lib.name}")
    s = rtl.synthesize(rtl.gcd_rtl(), TOP, lib, out / "synth")
    res["synth"] = s
    foreign = rtl.foreign_cells(s.json, lib_text, TOP)
    if foreign:
        raise KeddunError(f"synthesis left cells not in {lib.name}: {', '.join(foreign)}")
    models = rtl.models_for(lib_text)
    log("[keddun 2] equivalence (dsec, dprove) and RTL simulation of the synthesised netlist")
    res["eq"] = rtl.equivalence(rtl.gcd_rtl(), TOP, s.netlist, models, out / "eq")
    res["sim_synth"] = rtl.simulate(rtl.gcd_rtl(), TOP, s.netlist, models, out / "sim_synth", args.cycles)
    pnr_json = (rtl.expand_standins if standin else rtl.split_ports)(s.netlist, lib, TOP, out / "synth")
    b = block_from_json(pnr_json, TOP)
    res["block"] = b
    log(f"[keddun 3] openroad on our platform ({len(b.insts)} cells)")
    place_route(b, out, args, res)
    res["seconds"] = time.time() - t0
    res["t_signoff"] = res["seconds"] - res["t_route"]


def place_route(b: flow.Block, out: Path, args, res: dict) -> None:
    snap = out / "cells"
    if snap.exists():
        shutil.rmtree(snap)
    unsigned: dict[str, str] = {}
    for name, (lef, gds) in flow.find_cells(Path(args.cells), unsigned).items():
        (snap / name).mkdir(parents=True)
        shutil.copy2(lef, snap / name / lef.name)
        shutil.copy2(gds, snap / name / gds.name)
    cells = flow.find_cells(snap)
    need = set(b.used) | set(flow.PHYSICAL)
    missing = sorted(need - set(cells))
    if missing:
        why = "; ".join(f"{m}: {unsigned[m]}" for m in missing if m in unsigned)
        raise KeddunError(f"no signed-off LEF+GDS in {args.cells} for {', '.join(missing)}" + (f" ({why})" if why else ""))
    cells = {n: v for n, v in cells.items() if n in need}
    pins = flow.subckt_pins(ROOT / "cells")
    kit.atomic_write(out / f"{TOP}_in.v", flow.verilog(b))
    kit.atomic_write(out / f"{TOP}.cdl", flow.cdl(b, pins, ROOT / "cells"))
    kit.atomic_write(out / f"{TOP}.sdc", sdc(args.period))
    flow.merge_lef(cells, out / "keddun_cells.lef")
    site_lef = ROOT / "tech/keddun_tall_site.lef"
    env = kit.tool_env()
    env["KD_PIN_YS"] = " ".join(f"{y:.3f}" for y in flow.pin_pad_ys(out / "keddun_cells.lef"))
    # no Liberty in the place-and-route run (flow.tcl is not timing driven); STA comes after,
    # at every corner, in flow/gcd/sta.tcl
    env.update(KD_PLATFORM=str(ROOT / "flow/platform"), KD_BLOCK_CONFIG=str(ROOT / "flow/gcd/config.tcl"),
               KD_TECH_LEF=str(kit.kit_path(flow.TECH_LEF)), KD_SITE_LEF=str(site_lef),
               KD_CELL_LEF=str(out / "keddun_cells.lef"), KD_LIB_TYP="", KD_LIB_SLOW="",
               KD_VERILOG=str(out / f"{TOP}_in.v"), KD_TOP=TOP, KD_TRACKS=str(ROOT / "tech/keddun_tall_tracks.tcl"),
               KD_SDC=str(out / f"{TOP}.sdc"), KD_OUT=str(out), KD_STOP_AFTER="")
    m = flow.openroad(env, ROOT / "flow/platform/flow.tcl", out / "openroad.log", args.threads)
    res["or"] = m
    res["t_route"] = time.time() - res["t0"]
    drt = (out / "drt.rpt").read_text() if (out / "drt.rpt").exists() else ""
    res["drt_violations"] = len(re.findall(r"violation type", drt, re.I))
    res["util"] = flow.utilisation(m["log"])
    res["wire"] = flow.wire_length(m["log"])
    libs = {c: [Path(res_lib)] for c, res_lib in ((c, (Path(getattr(args, f"lib_{c}") or LIB[c]))) for c in CORNERS)
            if Path(res_lib).exists()}
    log("[keddun 4] OpenSTA at " + ", ".join(libs))
    res["sta"] = sta(out / f"{TOP}.odb", out / f"{TOP}.sdc", libs, out, propagated=False, threads=args.threads)
    ox, oy = (float(v) for v in m["core_origin_um"].split())
    gds = out / f"{TOP}.gds"
    flow.def_to_gds(out / f"{TOP}.def", [kit.kit_path(flow.TECH_LEF), site_lef, out / "keddun_cells.lef"],
                    [g for _, g in cells.values()], kit.kit_path(flow.MAP), gds, TOP,
                    [("VSS", ox + 0.24, oy), ("VDD", ox + 0.24, oy + flow.ROW_H)])
    log("[keddun 5] kit DRC, kit LVS, routed-netlist simulation")
    res["drc"] = flow.run_drc(gds, TOP, out / "drc")
    res["first_drc"] = first_violations(out / "drc")
    res["lvs"] = flow.run_lvs(gds, out / f"{TOP}.cdl", TOP, out / "lvs")
    models = rtl.models_for(Path(res["lib"]).read_text()) if not res["standin"] else rtl.MODELS.read_text()
    res["sim_routed"] = rtl.simulate(rtl.gcd_rtl(), TOP, out / f"{TOP}.v", models, out / "sim_routed", args.cycles)


# ---------------------------------------------------------------- kit side

def kit_side(args, res: dict) -> None:
    """The same gcd through ORFS on the kit's ihp-sg13g2 platform, config written into build/."""
    fh = rtl.flow_home()
    out = (Path(args.out).parent / "orfs").resolve()
    cfg = fh / "designs/ihp-sg13g2/gcd/config.mk"
    if not cfg.exists():
        raise KeddunError(f"ORFS gcd config missing: {cfg}")
    if out.exists() and not args.kit_reuse:
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    # the kit design's own config, included where it lies; only the work area is ours
    kit.atomic_write(out / "config.mk", f"# written by keddun/gcd.py\ninclude {cfg}\n")
    make = ["make", "-f", str(fh / "Makefile"), "-C", str(fh), f"DESIGN_CONFIG={out / 'config.mk'}",
            f"WORK_HOME={out}", f"NUM_CORES={args.threads}"]
    t0 = time.time()
    log("[kit 1] ORFS make (synthesis .. final GDS) on ihp-sg13g2")
    base = out / "results/ihp-sg13g2/gcd/base"
    if not (args.kit_reuse and (base / "6_final.gds").exists()):
        # ORFS's Makefile run serially as its README does: under our `make -j` (MAKEFLAGS
        # inherited) it stopped on "No rule to make target 2_1_floorplan.sdc"
        env = kit.tool_env()
        for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
            env.pop(k, None)
        rtl.run(make, out / "make.log", env=env, cpu_limit=3600)
    res["kit_seconds"] = time.time() - t0
    t1 = time.time()
    if args.kit_reuse:
        # the time of the run that made the reused result, from ORFS's own stage log
        m = re.findall(r"^Total\s+(\d+)", (out / "make.log").read_text(), re.M)
        res["kit_seconds"] = float(m[-1]) if m else None
    gds, odb = base / "6_final.gds", base / "6_final.odb"
    rep = out / "reports/ihp-sg13g2/gcd/base"
    fin = out / "logs/ihp-sg13g2/gcd/base/6_report.log"
    fin = fin.read_text() if fin.exists() else ""
    res["kit_util"] = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", fin)[-1:] or [("?", "?")]
    syn = (rep / "synth_stat.txt").read_text() if (rep / "synth_stat.txt").exists() else ""
    # hierarchical synthesis (the kit config's OPENROAD_HIERARCHICAL): the last total is the top's
    tot = re.findall(r"^\s+(\d+)\s+\S+\s+cells\s*$", syn, re.M)
    res["kit_synth_cells"] = int(tot[-1]) if tot else None
    res["kit_final_cells"] = kit_cells(base / "6_final.v")
    sdc_file = fh / "designs/ihp-sg13g2/gcd/constraint.sdc"
    res["kit_period"] = float(re.search(r"set clk_period ([\d.]+)", sdc_file.read_text()).group(1))
    libs = {c: [kit.kit_path(KIT_LIB[c])] for c in CORNERS}
    log("[kit 2] OpenSTA at every corner (same script as ours)")
    sdir = out / "sta"
    sdir.mkdir(exist_ok=True)
    res["kit_sta"] = sta(odb, sdc_file, libs, sdir, propagated=True, threads=args.threads)
    log("[kit 3] kit DRC and LVS on ORFS's final GDS")
    res["kit_drc"] = flow.run_drc(gds, TOP, out / "drc")
    env = kit.tool_env()
    env.update(KD_ODB=str(odb), KD_MASTERS=str(kit.kit_path(KIT_CDL)), KD_CDL=str(out / "gcd_final.cdl"))
    flow.openroad(env, ROOT / "flow/gcd/kit_cdl.tcl", out / "kit_cdl.log", 1)
    cdl = out / "gcd_concat.cdl"
    kit.atomic_write(cdl, (out / "gcd_final.cdl").read_text() + "\n" + kit.kit_path(KIT_CDL).read_text())
    res["kit_lvs"] = flow.run_lvs(gds, cdl, TOP, out / "lvs")
    res["kit_first_drc"] = first_violations(out / "drc")
    res["kit_t_signoff"] = time.time() - t1


def first_violations(rundir: Path) -> dict[str, str]:
    """rule -> where its first violation lies (the lyrdb's first value), to find it in the GDS."""
    from .drc import read_lyrdb
    out: dict[str, str] = {}
    for d in sorted(Path(rundir).glob("*.lyrdb")):
        for rule, vals in read_lyrdb(d).items():
            if vals and rule not in out:
                out[rule] = str(vals[0])[:120]
    return out


def kit_cells(netlist: Path) -> dict[str, int]:
    """Instances per master in ORFS's final netlist, fill and tap included."""
    counts: dict[str, int] = {}
    if netlist.exists():
        for m in re.finditer(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist.read_text(), re.M):
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


# ---------------------------------------------------------------- report

def _f(v, fmt="{:.3f}"):
    return "?" if v is None else fmt.format(v)


def _ratio(a, b):
    try:
        return f"{float(a) / float(b):.2f}"
    except (TypeError, ValueError, ZeroDivisionError):
        return "-"


def worst(sta_res: dict, kind: str, corners) -> float | None:
    vals = [sta_res.get(f"{kind}_{c}") for c in corners]
    vals = [v for v in vals if v is not None]
    return min(vals) if vals else None


def verdict(res: dict) -> list[str]:
    """What keeps the Keddun gcd from signing off (empty: it signs off)."""
    bad = []
    if "eq" in res and not res["eq"]["equivalent"]:
        bad.append("synthesised netlist NOT equivalent to the RTL")
    for k in ("sim_synth", "sim_routed"):
        if k in res and res[k]["mismatches"]:
            bad.append(f"{k} {res[k]['mismatches']} mismatches")
    if res.get("drt_violations"):
        bad.append(f"detailed routing {res['drt_violations']} violations")
    if "drc" in res and res["drc"][0]:
        bad.append(f"kit DRC {res['drc'][0]} violations")
    if "lvs" in res and res["lvs"][0] != "match":
        bad.append(f"kit LVS {res['lvs'][0]}")
    st = res.get("sta")
    if st:
        for c in res["corners"]:
            for k in ("setup", "hold"):
                v = st.get(f"{k}_{c}")
                if v is None or v < 0:
                    bad.append(f"{k} slack at {c}: {v}")
        if st.get("unconstrained"):
            bad.append(f"{st['unconstrained']} unconstrained endpoints")
        missing = [c for c in CORNERS if c not in res["corners"]]
        if missing:
            bad.append(f"no Liberty for corner(s) {', '.join(missing)}")
    if res.get("standin"):
        bad.append("stand-in cells (no gates / no dffr in the Liberty yet)")
    if "util" in res:
        try:
            if float(res["util"][1]) < 60:
                bad.append(f"utilisation {res['util'][1]} % < 60 %")
        except ValueError:
            bad.append("utilisation not reported")
    return bad


def report(res: dict, path: Path, cmd: str) -> str:
    s = res.get("synth")
    b = res.get("block")
    st, kst = res.get("sta") or {}, res.get("kit_sta") or {}
    P, KP = res.get("period"), res.get("kit_period")
    ours_cells = len(b.insts) if b else None
    kit_logic = sum(v for k, v in (res.get("kit_final_cells") or {}).items()
                    if not re.match(r"sg13g2_(fill|decap|antennanp)", k))
    L = [f"# gcd on Keddun cells beside gcd on the kit's ORFS platform", "",
         f"Generated by `{cmd}` (keddun/gcd.py, keddun/rtl.py); every number measured in that run.", "",
         "RTL: ORFS `designs/src/gcd/gcd.v`, read where it lies ($FLOW_HOME); the kit side uses ORFS's "
         "own `designs/ihp-sg13g2/gcd/config.mk` and `constraint.sdc` (included from build/gcd/orfs/config.mk).", ""]
    if res.get("failed"):
        L += [f"**FAILED**: {res['failed']}", ""]
    if res.get("standin"):
        L += ["**STAND-IN RUN**: the Liberty has no flip-flop and no logic gates yet, so gcd is mapped onto "
              "the cells that exist (inv, buf, maj3, tie) plus stand-ins: AND2/OR2 = maj3_x1 with a tielo/tiehi "
              f"input, the flip-flop = two {rtl.STANDIN_LATCH} latches (master on !CLK, slave on CLK) each "
              "followed by buf_2. The pipeline is the real one; the cells are not.", ""]
    bad = verdict(res)
    L += [f"Keddun verdict: {'SIGNED OFF' if not bad else 'NOT signed off: ' + '; '.join(bad)}", ""]
    L += ["| | Keddun (our platform) | kit (ORFS ihp-sg13g2) | Keddun / kit |", "|---|---|---|---|"]
    ku = res.get("kit_util", [("?", "?")])[0]
    rows = [
        ("cells after synthesis (logic + flops)", sum(s.cells.values()) if s else None,
         res.get("kit_synth_cells")),
        ("cells placed (logic, no fill/tap/decap)", ours_cells, kit_logic or None),
        ("standard-cell area, um^2", res.get("util", ("?",))[0], ku[0]),
        ("utilisation, %", res.get("util", (None, "?"))[1], ku[1]),
        ("clock period, ns", P, KP),
        ("worst setup slack (all corners), ns", _f(worst(st, "setup", CORNERS)), _f(worst(kst, "setup", CORNERS))),
        ("worst hold slack (all corners), ns", _f(worst(st, "hold", CORNERS)), _f(worst(kst, "hold", CORNERS))),
        ("min period met (period - worst setup slack), ns",
         "n/a: the stand-in flop's latches borrow time" if res.get("standin") else
         _f(P - worst(st, "setup", CORNERS)) if P and worst(st, "setup", CORNERS) is not None else None,
         _f(KP - worst(kst, "setup", CORNERS)) if KP and worst(kst, "setup", CORNERS) is not None else None),
        ("total power typ at own period, mW", _f(st.get("power_typ") and st["power_typ"] * 1e3),
         _f(kst.get("power_typ") and kst["power_typ"] * 1e3)),
        ("energy per clock cycle typ (power x period), pJ", _f(st.get("power_typ") and P and st["power_typ"] * P * 1e3, "{:.2f}"),
         _f(kst.get("power_typ") and KP and kst["power_typ"] * KP * 1e3, "{:.2f}")),
        ("flow time, RTL to routed design, s", _f(res.get("t_route"), "{:.0f}"), _f(res.get("kit_seconds"), "{:.0f}")),
        ("sign-off time (STA, GDS, kit DRC + LVS; ours also proofs and simulations), s",
         _f(res.get("t_signoff"), "{:.0f}"), _f(res.get("kit_t_signoff"), "{:.0f}")),
        ("kit DRC (--no_density, extra rules)", _drc(res.get("drc")), _drc(res.get("kit_drc"))),
        ("kit LVS", res["lvs"][0].upper() if res.get("lvs") else None,
         res["kit_lvs"][0].upper() if res.get("kit_lvs") else None),
    ]
    for name, a, k in rows:
        ratio = _ratio(a, k) if not isinstance(a, str) or re.fullmatch(r"-?[\d.]+", a or "") else "-"
        if "slack" in name:
            ratio = "-"                         # a ratio of slacks means nothing
        L.append(f"| {name} | {a if a is not None else '?'} | {k if k is not None else '?'} | {ratio} |")
    L += ["", "Flow time to the routed design: ours = yosys, both equivalence proofs, the synthesised-netlist "
          "simulation and OpenROAD (floorplan .. detailed route); the kit's = ORFS `make` (yosys .. final GDS, "
          "with its resizer, clock tree and fill). Both with "
          f"{res.get('threads', '?')} threads on a shared, loaded machine: the times move by tens of percent from run to run.",
          "Power: OpenSTA's default activity at each side's own clock period, so the energy per cycle is the comparable figure.", ""]
    L += ["## STA per corner", "", "Same script for both (flow/gcd/sta.tcl): OpenSTA in OpenROAD on the routed "
          "database, placement-estimated Metal3 RC; our clock is ideal (our platform flow builds no clock tree), "
          "the kit's propagated through ORFS's tree.", "",
          "| corner | Keddun setup / hold slack, ns | Keddun power, mW | kit setup / hold slack, ns | kit power, mW |",
          "|---|---|---|---|---|"]
    for c in CORNERS:
        L.append(f"| {c} | {_f(st.get('setup_' + c))} / {_f(st.get('hold_' + c))} | "
                 f"{_f(st.get('power_' + c) and st['power_' + c] * 1e3)} | "
                 f"{_f(kst.get('setup_' + c))} / {_f(kst.get('hold_' + c))} | {_f(kst.get('power_' + c) and kst['power_' + c] * 1e3)} |")
    L += ["", "## Keddun side", ""]
    if s:
        L += [f"- Liberty for synthesis: {Path(res['lib']).relative_to(ROOT) if Path(res['lib']).is_relative_to(ROOT) else res['lib']}; "
              f"STA corners: {', '.join(res.get('corners', []))}",
              f"- yosys ({s.seconds:.1f} s): " + ", ".join(f"{c} {n}" for c, n in sorted(s.cells.items()))
              + f"; area {s.area:.0f} um^2 (Liberty areas); no kit cell, no cell outside the Liberty"]
    if "eq" in res:
        e = res["eq"]
        L.append(f"- equivalence, synthesised netlist vs RTL, all registers from 0 ({e['seconds']:.1f} s): "
                 f"dsec `{e['dsec']}`; dprove on the miter `{e['dprove']}`")
    for k, what in (("sim_synth", "synthesised"), ("sim_routed", "routed (OpenROAD's netlist)")):
        if k in res:
            r = res[k]
            L.append(f"- Icarus, {what} netlist vs RTL, random stimulus: {r['cycles']} cycles, "
                     f"{r['results']} GCD results taken, {r['mismatches']} mismatches")
    if "or" in res:
        m = res["or"]
        L += [f"- die {m['die_um'].replace(' ', ' x ')} um, {m['rows']} rows; utilisation {res['util'][1]} %; "
              f"wire {res['wire']} um; DRT violations {res['drt_violations']}; openroad {m['seconds']:.0f} s",
              "- power grid: flow/platform/flow.tcl as it is on this branch (Metal1 follow-pins to a Metal4/Metal5 ring)"]
    if res.get("drc"):
        L.append(f"- kit DRC on the merged GDS: {_drc(res['drc'])} ({res['drc'][2]:.0f} s)"
                 + ("; first of each rule: " + "; ".join(f"{k} {v}" for k, v in res.get("first_drc", {}).items())
                    if res.get("first_drc") else ""))
    if res.get("lvs"):
        L.append(f"- kit LVS (deep) merged GDS vs block CDL from cells/*.sp: {res['lvs'][0].upper()} ({res['lvs'][1]:.0f} s)")
    if b:
        L.append("- cells placed: " + ", ".join(f"{c} {sum(1 for _, x, _ in b.insts if x == c)}" for c in b.used))
    L += ["", "## Kit side", ""]
    if res.get("kit_final_cells"):
        L.append("- final netlist: " + ", ".join(f"{c} {n}" for c, n in sorted(res["kit_final_cells"].items())))
    if res.get("kit_drc"):
        L.append(f"- kit DRC on ORFS's 6_final.gds: {_drc(res['kit_drc'])}"
                 + ("; first of each rule: " + "; ".join(f"{k} {v}" for k, v in res.get("kit_first_drc", {}).items())
                    if res.get("kit_first_drc") else ""))
    if res.get("kit_lvs"):
        L.append(f"- kit LVS on ORFS's 6_final.gds vs its CDL written with decaps and fillers (flow/gcd/kit_cdl.tcl) + the kit's sg13g2_stdcell.cdl: {res['kit_lvs'][0].upper()}")
    L.append("")
    text = "\n".join(L)
    kit.atomic_write(path, text)
    return text


def _drc(d):
    if not d:
        return None
    n, by, _ = d
    return "CLEAN" if n == 0 else f"{n} ({', '.join(f'{k} {v}' for k, v in sorted(by.items())[:6])})"


# ---------------------------------------------------------------- CLI

def add_arguments(p):
    p.add_argument("--out", default=str(ROOT / "build/gcd/keddun"), help="Keddun-side build directory")
    p.add_argument("--period", type=float, default=10.0, help="our clock period in ns (default 10)")
    p.add_argument("--threads", type=int, default=2)
    p.add_argument("--cycles", type=int, default=3000,
                   help="cycles of each RTL-vs-netlist Icarus run (default 3000)")
    p.add_argument("--cells", default=str(ROOT / "build/cells"))
    for c in CORNERS:
        p.add_argument(f"--lib-{c}", help=f"{c} Liberty (default {LIB[c].relative_to(ROOT)})")
    p.add_argument("--standin", choices=("auto", "yes", "no"), default="auto",
                   help="stand-in cells for gates/flip-flop: auto = only when the Liberty has no flip-flop")
    p.add_argument("--no-kit", action="store_true", help="leave out the kit-platform run")
    p.add_argument("--kit-only", action="store_true", help="only the kit-platform run")
    p.add_argument("--kit-reuse", action="store_true", help="reuse an ORFS result already in build/gcd/orfs")
    p.add_argument("--report", default=str(ROOT / "report/gcd.md"))


def run(args) -> int:
    res: dict = {"threads": args.threads, "period": args.period}
    cmd = "make gcd"
    try:
        if not args.kit_only:
            keddun_side(args, res)
        if not args.no_kit:
            kit_side(args, res)
    except KeddunError as e:
        res["failed"] = str(e)
        print(report(res, Path(args.report), cmd))
        raise
    print(report(res, Path(args.report), cmd))
    bad = verdict(res) if not args.kit_only else []
    # a stand-in run proves the pipeline, not the library: it is reported, and not a failure
    bad = [x for x in bad if not x.startswith("stand-in") and not (res.get("standin") and x.startswith("no Liberty"))]
    if bad:
        raise KeddunError("gcd: " + "; ".join(bad))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keddun.gcd", description=__doc__.splitlines()[0])
    add_arguments(ap)
    args = ap.parse_args(argv)
    from .cli import guarded        # the CLI's one-line errors, and an interrupt ends every child
    return guarded("keddun gcd", lambda: run(args))


if __name__ == "__main__":
    sys.exit(main())
