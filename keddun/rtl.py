"""A real RTL block on Keddun cells: synthesis, equivalence, simulation (the logic half of `make gcd`).

The RTL is read where it lies ($FLOW_HOME/designs/src/gcd), never copied. Yosys maps it onto
the cells of one Liberty (abc for the logic, dfflibmap for the flops); nothing else may appear in
the result. Two checks tie the netlist to the RTL, each with cell models that do not come from
that Liberty (so a Liberty that lies about a cell is caught):
- `equivalence`: yosys-abc `dsec` on an AIGER miter of RTL and netlist, every register from 0;
- `simulate`: Icarus runs RTL and netlist side by side on random stimulus, outputs compared
  every cycle after reset.
Until the gates and the flip-flop exist, `standin_liberty` gives a library of the cells that do
exist plus stand-ins (AND2/OR2 = maj3 with a tie, a flip-flop = two latches) so the pipeline
runs end to end; `expand_standins` turns a stand-in netlist into real cells for place and route.
Place and route, sign-off and the kit-platform comparison are in keddun/gcd.py.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import KeddunError, kit

ROOT = Path(__file__).resolve().parent.parent
SYNTH_TCL = ROOT / "flow/gcd/synth.tcl"
MODELS = ROOT / "verilog/keddun_tall.v"
KIT_PREFIX = "sg13g2_"


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not Path(fh, "designs").is_dir():
        raise KeddunError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow/ directory")
    return Path(fh)


def gcd_rtl() -> Path:
    p = flow_home() / "designs/src/gcd/gcd.v"
    if not p.exists():
        raise KeddunError(f"ORFS gcd RTL missing: {p}")
    return p


def run(cmd: list[str], log: Path, env=None, cwd=None, cpu_limit: float = 1800) -> str:
    """Run a tool, keep its whole output in `log`, return it; a non-zero exit is a KeddunError, and so
    is a run past its safety limit in its own CPU-s (kit.run_tool: never a wall-clock cut)."""
    p = kit.run_tool(cmd, f"{Path(cmd[0]).name} (log dir {log.parent})", cpu_limit, cwd=cwd,
                     env=env or kit.tool_env())
    text = p.stdout + p.stderr
    kit.atomic_write(log, text)
    if p.returncode != 0:
        err = [ln for ln in text.splitlines() if "ERROR" in ln or "error" in ln][:2]
        raise KeddunError(f"{Path(cmd[0]).name} failed (exit {p.returncode}): "
                          f"{' | '.join(err) or text.strip()[-200:]} (log {log})")
    return text


# ---------------------------------------------------------------- Liberty

def lib_cells(text: str) -> dict[str, str]:
    """cell name -> its whole `cell (...) { ... }` group, by brace matching."""
    out = {}
    for m in re.finditer(r"^\s*cell\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{", text, re.M):
        depth, i = 1, m.end()
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        if depth:
            raise KeddunError(f"Liberty: cell {m.group(1)} has no closing brace")
        out[m.group(1)] = text[m.start():i]
    return out


def cell_pins(group: str) -> dict[str, str]:
    """pin -> direction of one Liberty cell group."""
    return dict(re.findall(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*\"?(\w+)", group))


def cell_function(group: str, pin: str) -> str:
    m = re.search(r"pin\s*\(\s*\"?%s\"?\s*\)\s*\{[^{}]*?function\s*:\s*\"([^\"]*)\"" % re.escape(pin), group)
    return m.group(1) if m else ""


@dataclass
class Mapping:
    """What the synthesis needs from a Liberty: tie cells, a buffer, the flip-flop."""
    tiehi: str
    tielo: str
    buf: str
    flop: str
    standin: bool


def mapping(lib_text: str) -> Mapping:
    """Find the tie cells, a buffer and a flip-flop in a Liberty (by function, not by name)."""
    cells = lib_cells(lib_text)
    tiehi = tielo = buf = flop = None
    for name, g in cells.items():
        pins = cell_pins(g)
        outs = [p for p, d in pins.items() if d == "output"]
        ins = [p for p, d in pins.items() if d == "input"]
        if re.search(r"\bff\s*\(", g):
            flop = flop or name
            continue
        if len(outs) != 1:
            continue
        f = cell_function(g, outs[0]).replace(" ", "")
        if not ins and f == "1":
            tiehi = tiehi or f"{name} {outs[0]}"
        elif not ins and f == "0":
            tielo = tielo or f"{name} {outs[0]}"
        elif len(ins) == 1 and f == ins[0]:
            buf = buf or f"{name} {ins[0]} {outs[0]}"
    missing = [k for k, v in (("tie-high", tiehi), ("tie-low", tielo), ("buffer", buf), ("flip-flop", flop)) if not v]
    if missing:
        raise KeddunError(f"Liberty has no {', '.join(missing)} cell: yosys cannot map gcd onto it")
    return Mapping(tiehi, tielo, buf, flop, any(n.startswith("standin_") for n in cells))


# The stand-ins: functions abc may use, and how each becomes real cells for place and route.
# AND/OR are maj3 with one input tied (MAJ(a,b,0) = a&b, MAJ(a,b,1) = a|b); the flip-flop is a
# master latch open while CLK=0 and a slave open while CLK=1, each latch's Q (its storage node)
# buffered. Only for running the pipeline before the gates and the dffr exist.
STANDIN_REAL = ("inv_1", "inv_2", "buf_2", "maj3_x1", "tiehi", "tielo")
STANDIN_LATCH = "rfc_x1"   # dice_x1/x2, setf_x2: Metal2 0.055 um from the cell bottom, M2.b when two stack across a rail
STANDIN_GATES = {"standin_and2": "(A&B)", "standin_or2": "(A|B)"}


def _scalar_timing(pins):
    t = "cell_rise (scalar) { values (\"0.2\"); } cell_fall (scalar) { values (\"0.2\"); } " \
        "rise_transition (scalar) { values (\"0.1\"); } fall_transition (scalar) { values (\"0.1\"); }"
    return " ".join(f'timing () {{ related_pin : "{p}"; {t} }}' for p in pins)


def standin_liberty(real_lib: Path) -> str:
    """Liberty of the existing cells abc can use (copied from `real_lib`) plus the stand-ins."""
    text = real_lib.read_text()
    cells = lib_cells(text)
    missing = [c for c in STANDIN_REAL + (STANDIN_LATCH,) if c not in cells]
    if missing:
        raise KeddunError(f"{real_lib}: no cell {', '.join(missing)} for the stand-in library")
    # the library header ends where its first cell begins (the cells come in any order)
    head = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    area = {c: float(re.search(r"area\s*:\s*([\d.]+)", cells[c]).group(1)) for c in cells if "area" in cells[c]}
    # the latch is not for abc (a latch group, which abc skips): it is here so the expansion
    # below knows its pin directions
    body = [cells[c] for c in STANDIN_REAL + (STANDIN_LATCH,)]
    gate_area = area["maj3_x1"] + area["tielo"] / 8          # one tie shared by several gates
    for name, fn in STANDIN_GATES.items():
        body.append(f"  cell ({name}) {{\n    area : {gate_area:.4f};\n"
                    "    pin (A) { direction : input; capacitance : 0.002; }\n"
                    "    pin (B) { direction : input; capacitance : 0.002; }\n"
                    f'    pin (Y) {{ direction : output; function : "{fn}"; {_scalar_timing("AB")} }}\n  }}')
    ff_area = 2 * area[STANDIN_LATCH] + 2 * area["buf_2"] + area["inv_1"]
    body.append(f"  cell (standin_dffr) {{\n    area : {ff_area:.4f};\n"
                '    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }\n'
                "    pin (CLK) { direction : input; clock : true; capacitance : 0.004; }\n"
                "    pin (D) { direction : input; capacitance : 0.004; }\n"
                "    pin (RESET_B) { direction : input; capacitance : 0.002; }\n"
                '    pin (Q) { direction : output; function : "IQ"; }\n  }')
    return head.replace("library (", "library (standin_", 1) + "\n".join(body) + "\n}\n"


def standin_models() -> str:
    """Verilog for the stand-ins, written from their definition here, not from the Liberty."""
    v = [f"module {n} (A, B, Y); input A, B; output Y; assign Y = {f.replace('(', '').replace(')', '')}; endmodule"
         for n, f in STANDIN_GATES.items()]
    v.append("module standin_dffr (D, CLK, RESET_B, Q); input D, CLK, RESET_B; output reg Q;\n"
             "  always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= D;\nendmodule")
    return "\n".join(v) + "\n"


def expand_map() -> str:
    """yosys techmap file: each stand-in as the real cells that do its job."""
    g = []
    for name, fn in STANDIN_GATES.items():
        tie, pin = ("tielo", "L_LO") if "&" in fn else ("tiehi", "L_HI")
        g.append(f"module {name} (A, B, Y); input A, B; output Y; wire t;\n"
                 f"  {tie} _TECHMAP_REPLACE_.tie (.{pin}(t));\n"
                 f"  maj3_x1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(t), .Y(Y));\nendmodule")
    g.append("module standin_dffr (D, CLK, RESET_B, Q); input D, CLK, RESET_B; output Q;\n"
             "  wire ckn, m, mb, s;\n"
             "  inv_1 _TECHMAP_REPLACE_.ckinv (.A(CLK), .Y(ckn));\n"
             f"  {STANDIN_LATCH} _TECHMAP_REPLACE_.master (.D(D), .GATE(ckn), .Q(m));\n"
             "  buf_2 _TECHMAP_REPLACE_.mbuf (.A(m), .Y(mb));\n"
             f"  {STANDIN_LATCH} _TECHMAP_REPLACE_ (.D(mb), .GATE(CLK), .Q(s));\n"
             "  buf_2 _TECHMAP_REPLACE_.sbuf (.A(s), .Y(Q));\nendmodule")
    return "\n".join(g) + "\n"


# ---------------------------------------------------------------- synthesis

@dataclass
class Synth:
    netlist: Path          # bus ports, as synthesised
    json: Path
    cells: dict            # cell -> count
    area: float
    seconds: float


def synthesize(rtl: Path, top: str, lib: Path, out: Path) -> Synth:
    import time
    out.mkdir(parents=True, exist_ok=True)
    if not Path(rtl).exists():
        raise KeddunError(f"RTL not found: {rtl}")
    m = mapping(Path(lib).read_text())
    env = kit.tool_env()
    env.update(KD_RTL=str(rtl), KD_TOP=top, KD_LIB=str(Path(lib).resolve()), KD_OUT=str(out.resolve()),
               KD_TIEHI=m.tiehi, KD_TIELO=m.tielo, KD_BUF=m.buf)
    t0 = time.time()
    run(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(SYNTH_TCL)], out / "yosys.out", env=env)
    stat = (out / "synth_stat.txt").read_text()
    cells = {c: int(n) for n, _, c in re.findall(r"^\s+(\d+)\s+([\d.E+-]+)\s+(\S+)\s*$", stat, re.M)
             if c in lib_cells(Path(lib).read_text())}
    area = float(re.search(r"Chip area for module '\\?%s': ([\d.]+)" % top, stat).group(1))
    return Synth(out / f"{top}_synth.v", out / f"{top}_synth.json", cells, area, time.time() - t0)


def foreign_cells(netlist_json: Path, lib_text: str, top: str) -> list[str]:
    """Instances whose cell is not in the Liberty, or is a kit cell (sg13g2_*): must be none."""
    mod = json.loads(Path(netlist_json).read_text())["modules"][top]
    ours = set(lib_cells(lib_text))
    return sorted({c["type"] for c in mod["cells"].values()
                   if c["type"] not in ours or c["type"].startswith(KIT_PREFIX)})


def expand_standins(netlist_v: Path, lib: Path, top: str, out: Path) -> Path:
    """The stand-in netlist with every stand-in replaced by real cells, ports split to bits
    (`req_msg_3`) for the block flow; written to out/TOP_pnr.v and .json."""
    mp = out / "standin_expand.v"
    kit.atomic_write(mp, expand_map())
    ys = out / "expand.ys"
    kit.atomic_write(ys, "\n".join([
        f"read_liberty -lib {lib}", f"read_verilog {netlist_v}", f"hierarchy -top {top}",
        f"techmap -map {mp}", "opt_clean -purge",
        # all stand-in tie cells of one kind are one net: keep one of each
        "opt_merge -share_all", "opt_clean -purge",
        "splitnets -ports -format __", "check -assert",
        f"write_verilog -noattr -noexpr {out / (top + '_pnr.v')}", f"write_json {out / (top + '_pnr.json')}", ""]))
    run(["yosys", "-q", "-s", str(ys)], out / "expand.log")
    return out / f"{top}_pnr.json"


def split_ports(netlist_v: Path, lib: Path, top: str, out: Path) -> Path:
    """A real-cell netlist with its ports split to bits (`req_msg_3`), for the block flow."""
    ys = out / "split.ys"
    kit.atomic_write(ys, "\n".join([
        f"read_liberty -lib {lib}", f"read_verilog {netlist_v}", f"hierarchy -top {top}",
        "splitnets -ports -format __", "check -assert",
        f"write_verilog -noattr -noexpr {out / (top + '_pnr.v')}", f"write_json {out / (top + '_pnr.json')}", ""]))
    run(["yosys", "-q", "-s", str(ys)], out / "split.log")
    return out / f"{top}_pnr.json"


# ---------------------------------------------------------------- checks against the RTL

def models_for(lib_text: str) -> str:
    """Cell models independent of the Liberty under test: verilog/keddun_tall.v (written from
    keddun/catalog.py) plus the stand-ins' own definitions; specify blocks dropped."""
    text = MODELS.read_text() if MODELS.exists() else ""
    text = re.sub(r"^\s*specify.*?endspecify\s*$", "", text, flags=re.S | re.M)
    have = set(re.findall(r"^module (\w+)", text, re.M))
    need = set(lib_cells(lib_text))
    extra = standin_models() if any(c.startswith("standin_") for c in need) else ""
    have |= set(re.findall(r"^module (\w+)", extra, re.M))
    missing = sorted(c for c in need if c not in have)
    if missing:
        raise KeddunError(f"no Verilog model for {', '.join(missing)} in {MODELS}")
    return text + "\n" + extra


# the tail of every AIGER script: registers from 0 (the flop's reset value), no sync-reset or
# enable flops left (aigmap knows neither), then AIGER with every latch initialised to 0
AIG_TAIL = ["async2sync", "dffunmap", "setundef -init -zero", "opt -fast -nosdff -nodffe",
            "setundef -undriven -zero", "techmap", "opt -fast -nosdff -nodffe", "aigmap"]


def equivalence(rtl: Path, top: str, netlist: Path, models: str, out: Path) -> dict:
    """RTL against netlist, every register starting at 0, two ways with yosys-abc:
    `dsec gold.aig gate.aig` (the two designs as AIGER, ports in the same order) and `dprove` on
    yosys's miter of the two (ports matched by name). Equivalent only when both say so.
    -> {'equivalent': bool, 'dsec': abc's line, 'dprove': abc's line, 'seconds'}"""
    import time
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    mv = out / "eq_models.v"
    kit.atomic_write(mv, models)
    gold = [f"read_verilog {rtl}", f"prep -flatten -top {top}"]
    # fill/tap cells carry no logic: none may reach the proof
    gate = [f"read_verilog {mv}", f"read_verilog {netlist}", f"hierarchy -top {top}", "proc", "flatten",
            "delete t:TAP t:FILL*", "opt_clean"]
    scripts = {
        "gold": gold + AIG_TAIL + [f"write_aiger -zinit {out / 'gold.aig'}"],
        "gate": gate + AIG_TAIL + [f"write_aiger -zinit {out / 'gate.aig'}"],
        "miter": gold + [f"rename {top} gold", "design -stash gold"] + gate
        + [f"rename {top} gate", "design -stash gate", "design -copy-from gold -as gold gold",
           "design -copy-from gate -as gate gate", "miter -equiv -flatten gold gate miter",
           "hierarchy -top miter"] + AIG_TAIL + [f"write_aiger -zinit {out / 'miter.aig'}"]}
    t0 = time.time()
    for name, lines in scripts.items():
        kit.atomic_write(out / f"{name}.ys", "\n".join(lines) + "\n")
        run(["yosys", "-q", "-s", str(out / f"{name}.ys")], out / f"{name}_yosys.log")
    res = {}
    for key, cmd in (("dsec", f"dsec {out / 'gold.aig'} {out / 'gate.aig'}"),
                     ("dprove", f"read_aiger {out / 'miter.aig'}; dprove")):
        text = run(["yosys-abc", "-c", cmd], out / f"{key}.log")
        line = next((ln.strip() for ln in text.splitlines() if "equivalent" in ln.lower()), "")
        if "Networks are equivalent" in text:
            res[key] = (True, line)
        elif "not equivalent" in text.lower() or "NOT EQUIVALENT" in text:
            res[key] = (False, line)
        else:
            raise KeddunError(f"yosys-abc {key} gave no verdict (log {out / (key + '.log')})")
    return {"equivalent": res["dsec"][0] and res["dprove"][0], "dsec": res["dsec"][1],
            "dprove": res["dprove"][1], "seconds": time.time() - t0}


def rtl_ports(rtl: Path, top: str) -> list[tuple[str, str, int]]:
    """(name, direction, width) of the RTL top's ports, from yosys."""
    j = Path(os.environ.get("TMPDIR", "/tmp")) / f"keddun_ports_{os.getpid()}.json"
    try:
        subprocess.run(["yosys", "-q", "-p", f"read_verilog {rtl}; hierarchy -top {top}; proc; write_json {j}"],
                       capture_output=True, text=True, check=True)
        ports = json.loads(j.read_text())["modules"][top]["ports"]
    except (subprocess.CalledProcessError, KeyError) as e:
        raise KeddunError(f"cannot read the ports of {top} in {rtl}: {e}") from None
    finally:
        j.unlink(missing_ok=True)
    return [(n, p["direction"], len(p["bits"])) for n, p in ports.items()]


def simulate(rtl: Path, top: str, netlist: Path, models: str, out: Path, cycles: int = 3000,
             seed: int = 15, clock: str = "clk", reset: str = "reset") -> dict:
    """Icarus: RTL and netlist on the same random inputs (reset held the first 3 cycles, then
    pulsed 1 cycle in 64), every output compared just before each rising clock edge after the
    first reset. Netlist ports may be buses or split bits (`req_msg_3`). -> {'mismatches', ...}"""
    out.mkdir(parents=True, exist_ok=True)
    ports = rtl_ports(rtl, top)
    ntext = Path(netlist).read_text()
    split = not re.search(r"^\s*input\s*\[", ntext, re.M) and any(w > 1 for _, _, w in ports)
    rtext = re.sub(rf"^(\s*module\s+){top}\b", r"\1rtl_ref", Path(rtl).read_text(), count=1, flags=re.M)
    kit.atomic_write(out / "rtl_ref.v", rtext)
    kit.atomic_write(out / "models.v", models + "\nmodule TAP(); endmodule\nmodule FILL1(); endmodule\n"
                     "module FILL2(); endmodule\nmodule FILL4(); endmodule\n"
                     if "module TAP" not in models else models)
    decl, conn_r, conn_g, cmp = [], [], [], []
    for n, d, w in ports:
        rng = f"[{w - 1}:0] " if w > 1 else ""
        if d == "input":
            decl.append(f"  reg {rng}{n} = 0;")
        else:
            decl.append(f"  wire {rng}r_{n}, g_{n};")
            cmp.append(n)
        conn_r.append(f".{n}({n if d == 'input' else 'r_' + n})")
        sig = n if d == "input" else "g_" + n
        if split and w > 1:
            conn_g += [f".{n}_{i}_({sig}[{i}])" for i in range(w)]
        else:
            conn_g.append(f".{n}({sig})")
    inputs = [(n, w) for n, d, w in ports if d == "input" and n != clock]
    tb = ["`timescale 1ns/1ps", "module tb;", *decl, f"  integer k, bad = 0, seen = 0, seed = {seed};",
          f"  rtl_ref r ({', '.join(conn_r)});", f"  {top} g ({', '.join(conn_g)});",
          f"  initial begin", "    k = $urandom(seed);",
          f"    for (k = 0; k < {cycles}; k = k + 1) begin"]
    for n, w in inputs:
        if n == reset:
            tb.append(f"      {n} = (k < 3) || ($urandom % 64 == 0);")
        elif w > 1:
            # narrow operands now and then, so the subtract loop ends often
            tb.append(f"      {n} = ($urandom % 4 == 0) ? $urandom : ($urandom & {{{w}{{1'b1}}}} & 32'h00ff00ff);")
        else:
            tb.append(f"      {n} = $urandom % 4 != 0;")
    tb += ["      #4;", "      if (k >= 3) begin"]
    for n in cmp:
        tb += [f"        if (r_{n} !== g_{n}) begin bad = bad + 1;",
               f'          if (bad <= 10) $display("MISMATCH cycle %0d {n} rtl %h net %h", k, r_{n}, g_{n}); end']
    tb += ["      end", "      if (r_resp_val === 1'b1 && resp_rdy) seen = seen + 1;" if "resp_val" in cmp else "",
           f"      #1 {clock} = 1; #5 {clock} = 0;", "    end",
           '    $display("DONE cycles %0d mismatches %0d results %0d", k, bad, seen);', "    $finish;", "  end",
           "endmodule", ""]
    kit.atomic_write(out / "tb.v", "\n".join(tb))
    exe = (out / "sim.vvp").resolve()
    run(["iverilog", "-g2012", "-o", str(exe), str(out / "tb.v"), str(out / "rtl_ref.v"), str(out / "models.v"),
         str(netlist)], out / "iverilog.log")
    # a netlist with a zero-delay loop never finishes: that is a failed simulation, not a hang
    text = run(["vvp", "-n", str(exe)], out / "sim.log", cwd=out, cpu_limit=120)
    m = re.search(r"DONE cycles (\d+) mismatches (\d+) results (\d+)", text)
    if not m:
        raise KeddunError(f"simulation did not finish; see {out / 'sim.log'}")
    return {"cycles": int(m.group(1)), "mismatches": int(m.group(2)), "results": int(m.group(3)),
            "first": [ln for ln in text.splitlines() if ln.startswith("MISMATCH")][:5]}


def main(argv=None) -> int:
    from .gcd import main as gcd_main
    return gcd_main(argv)


if __name__ == "__main__":
    sys.exit(main())
