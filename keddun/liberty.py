"""Liberty text for keddun cells (our own writer) and a reader for checks (liberty-parser).

The writer follows the kit's sg13g2_stdcell files: same units, thresholds, template
shapes and group layout, so a flow that reads the kit's Liberty reads ours the same way.
"""
from __future__ import annotations

import re
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import KeddunError, kit

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def _clock_power(w, c, r, t, g, clock: str) -> None:
    """internal_power of a clock pin toggling with Q unchanged ('pr'/'pf' phases of the arc
    related to `clock`), per input slew: a latch's GATE, a flip-flop's CLK."""
    ar = r["arcs"][next(i for i, a in enumerate(c.arcs) if a.related == clock)]
    w.open("internal_power")
    for key, mark in (("rise_power", "pr"), ("fall_power", "pf")):
        w.table(key, t["passive"], g["slew"], None,
                [float(np.mean(ar[si][0][mark])) * PJ for si in sorted(ar)])
    w.close()


def _f(x: float) -> str:
    return f"{x:.6g}"


def _row(vals) -> str:
    return '"' + ", ".join(_f(v) for v in vals) + '"'


class _W:
    """Indented Liberty text builder."""

    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def attr(self, k, v, quote=False):
        v = f'"{v}"' if quote else v
        self.lines.append("  " * self.ind + f"{k} : {v};")

    def cattr(self, k, *args):
        self.lines.append("  " * self.ind + f"{k} ({', '.join(args)});")

    def open(self, k, arg=""):
        self.lines.append("  " * self.ind + f"{k} ({arg}) {{")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self.lines.append("  " * self.ind + "}")

    def comment(self, text):
        self.lines.append("  " * self.ind + "/* " + text.replace("*/", "* /") + " */")

    def table(self, k, template, idx1, idx2, values):
        self.open(k, template)
        self.cattr("index_1", _row(idx1))
        if idx2 is not None:
            self.cattr("index_2", _row(idx2))
            rows = [_row(r) for r in values]
            pad = "  " * (self.ind + 1)
            self.lines.append("  " * self.ind + "values ( \\")
            self.lines.append(",\\\n".join(pad + r for r in rows) + " \\")
            self.lines.append("  " * self.ind + ");")
        else:
            self.cattr("values", _row(values))
        self.close()


def when_expr(state: dict, order: list[str]) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in order if p in state)


LIMIT_RULE = ("max_transition (every input pin, and default_max_transition) = the largest slew"
              " index characterised; max_capacitance (every output pin) = the largest load at"
              " which every rise/fall transition of every arc stays within max_transition in the"
              " {ref} corner's tables (linear between load indices), at most the largest load"
              " index; an input-slew row whose transition at the smallest load is already above"
              " max_transition or at least 90 % of the input's own (the output follows its"
              " input through a pass gate: the input sets it, not the load) does not set it")
FOLLOWS = 0.9      # see LIMIT_RULE


def max_load(transitions, loads, max_tran, slews=None) -> float:
    """The largest load (same unit as `loads`) at which every [slew][load] transition table
    in `transitions` stays within max_tran, linear between load indices, at most loads[-1].
    Rows the input sets rather than the load are skipped (LIMIT_RULE; slews: the row
    index values, same unit)."""
    best = float(loads[-1])
    for tab in transitions:
        for i, row in enumerate(np.atleast_2d(np.asarray(tab, dtype=float))):
            if row[0] > max_tran or (slews is not None and row[0] >= FOLLOWS * slews[i]):
                continue
            over = np.nonzero(row > max_tran)[0]
            if len(over):
                k = over[0]
                x0, x1, y0, y1 = loads[k - 1], loads[k], row[k - 1], row[k]
                best = min(best, x0 + (max_tran - y0) * (x1 - x0) / (y1 - y0))
    return best


def cell_max_load(c, r, g) -> float | None:
    """max_capacitance of a cell's output pin (pF) from its results r (s, F), or None for a
    cell without output arcs (tie cells: a static output, no transition to bound)."""
    if r is None or not c.arcs:
        return None
    tabs = [_grid_vals(ar, mark, 1, NS) for ar in (r["arcs"][ai] for ai in range(len(c.arcs)))
            for mark in "rf" if mark in ar[min(ar)][0]]
    return max_load(tabs, g["load"], g["slew"][-1], g["slew"])


def _templates(w: _W, g: dict) -> dict:
    n, m, k = len(g["slew"]), len(g["load"]), len(g["cslew"])
    names = {"delay": f"TIMING_DELAY_{n}x{m}", "power": f"POWER_{n}x{m}",
             "constraint": f"CONSTRAINT_{k}x{k}", "mpw": f"mpw_CONSTRAINT_{len(g['mpw'])}",
             "passive": f"passive_POWER_{n}x1"}
    w.open("lu_table_template", names["constraint"])
    w.attr("variable_1", "constrained_pin_transition")
    w.attr("variable_2", "related_pin_transition")
    w.cattr("index_1", _row(g["cslew"]))
    w.cattr("index_2", _row(g["cslew"]))
    w.close()
    w.open("power_lut_template", names["power"])
    w.attr("variable_1", "input_transition_time")
    w.attr("variable_2", "total_output_net_capacitance")
    w.cattr("index_1", _row(g["slew"]))
    w.cattr("index_2", _row(g["load"]))
    w.close()
    w.open("lu_table_template", names["delay"])
    w.attr("variable_1", "input_net_transition")
    w.attr("variable_2", "total_output_net_capacitance")
    w.cattr("index_1", _row(g["slew"]))
    w.cattr("index_2", _row(g["load"]))
    w.close()
    w.open("lu_table_template", names["mpw"])
    w.attr("variable_1", "constrained_pin_transition")
    w.cattr("index_1", _row(g["mpw"]))
    w.close()
    w.open("power_lut_template", names["passive"])
    w.attr("variable_1", "input_transition_time")
    w.cattr("index_1", _row(g["slew"]))
    w.close()
    return names


def write_library(name, corner, cells, res, grid, netlists, root, prefix, max_loads=None,
                  limits_from="") -> str:
    """Liberty text of one corner. max_loads: {cell: max_capacitance pF} (cell_max_load of
    the corner named limits_from); a cell missing from it gets the largest load index."""
    from .characterize import cell_width, CHECK_TOL, ROW_H, STEPS_PER_PHASE, STEPS_PER_RAMP
    w = _W()
    root = Path(root)
    w.lines.append("/*")
    w.lines.append(f" {name}: Keddun radiation-hardened latch library for IHP SG13G2, tall row"
                   f" ({ROW_H} um).")
    w.lines.append(f" Written by `keddun lib` (keddun/characterize.py) with ngspice,"
                   f" {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC.")
    w.lines.append(f" Corner: {corner.lib} {corner.vdd:g} V {corner.temp:g} C."
                   f" Grid: {len(grid['slew'])}x{len(grid['load'])} delay/power,"
                   f" {len(grid['cslew'])}x{len(grid['cslew'])} setup/hold,"
                   f" {len(grid['mpw'])} mpw points (index values taken from the kit's"
                   " sg13g2_stdcell Liberty;")
    w.lines.append(" a reduced index keeps the kit's first and last values and evenly spaced ones"
                   " between).")
    w.lines.append(" Inputs are linear ramps (table slew = 20-80 % time). Setup/hold/mpw: the passing"
                   f" end of a {CHECK_TOL * 1e12:.0f} ps bracket on Q's final value (pass = Q settled"
                   " to the right rail).")
    w.lines.append(f" Time step: the larger of 1/{STEPS_PER_PHASE} of a phase's settling window and"
                   f" 1/{STEPS_PER_RAMP} of the input ramp (against 10x finer steps on hrld_x1,"
                   " inv_1, maj3_x1: delay within 2 %, transition 8 %, energy 8 %).")
    w.lines.append(" Setup/hold: delay push-out is not used. Internal energy = energy from VDD and the input"
                   " sources - C_load*VDD^2 (rising output), above static power;")
    w.lines.append(" it can be negative on a pass-gate output (charged from D). Leakage: 1 us"
                   " after each state is set, VDD and input sources.")
    rule = LIMIT_RULE.format(ref=limits_from or corner.name)
    w.lines += [" " + ln for ln in textwrap.wrap(rule + ".", 96)]
    w.lines += [" " + ln for ln in textwrap.wrap(
        "Timing checks (latches): every pin an ideal ramp whose 20-80 % time is the table"
        " index (each data, clock and reset pin of these cells is a plain gate input, so no"
        " driver fight is hidden). Hold: the latch open from the start, GATE closing, D"
        " moving after it. min_pulse_width: the narrowest GATE pulse that writes 1 and then 0"
        " with D's edge arriving at the setup of a latch that is open from the start, the"
        " widest over every D slew of the index. Setup: the D lead to the closing GATE edge"
        " that is captured within one GATE pulse of exactly that min_pulse_width (from a"
        " closed latch): a write that meets both checks writes.", 96)]
    w.lines.append(" Netlists used:")
    for c in cells:
        if c.name in netlists:
            w.lines.append(f"   {prefix}{c.name}: {_rel(netlists[c.name], root)}")
    w.lines.append("*/")
    w.open("library", name)
    for k, v, q in [("comment", "Keddun, characterised with ngspice on the kit's PSP models", True),
                    ("delay_model", "table_lookup", False)]:
        w.attr(k, v, q)
    w.cattr("capacitive_load_unit", "1", "pf")
    for k, v in [("current_unit", "1uA"), ("leakage_power_unit", "1pW"),
                 ("pulling_resistance_unit", "1kohm"), ("time_unit", "1ns"), ("voltage_unit", "1V")]:
        w.attr(k, v, True)
    gmax = grid["slew"][-1]
    for k, v in [("default_cell_leakage_power", 0), ("default_fanout_load", 1),
                 ("default_inout_pin_cap", 0.006), ("default_input_pin_cap", 0.006),
                 ("default_leakage_power_density", 0), ("default_max_capacitance", grid["load"][-1]),
                 ("default_max_transition", gmax), ("default_output_pin_cap", 0),
                 ("in_place_swap_mode", "match_footprint"),
                 ("input_threshold_pct_fall", 50), ("input_threshold_pct_rise", 50),
                 ("nom_process", 1), ("nom_temperature", _f(corner.temp)),
                 ("nom_voltage", _f(corner.vdd)),
                 ("output_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
                 ("slew_derate_from_library", 1),
                 ("slew_lower_threshold_pct_fall", 20), ("slew_lower_threshold_pct_rise", 20),
                 ("slew_upper_threshold_pct_fall", 80), ("slew_upper_threshold_pct_rise", 80)]:
        w.attr(k, v)
    w.open("operating_conditions", name)
    w.attr("process", 1)
    w.attr("temperature", _f(corner.temp))
    w.attr("voltage", _f(corner.vdd))
    w.close()
    w.attr("default_operating_conditions", name)
    t = _templates(w, grid)
    for c in cells:
        width, measured = cell_width(root, c, netlists.get(c.name))
        ml = (max_loads or {}).get(c.name)
        _cell(w, c, res.get(c.name), grid, t, prefix, width * ROW_H, measured,
              grid["load"][-1] if ml is None else ml)
    w.close()
    return "\n".join(w.lines) + "\n"


def _rel(p, root) -> Path:
    p = Path(p)
    try:
        return p.resolve().relative_to(Path(root).resolve())
    except ValueError:
        return p


def _cell(w, c, r, g, t, prefix, area, measured, max_cap):
    w.open("cell", prefix + c.name)
    if not measured:
        w.comment("area estimated from the device count: no build/cells LEF yet")
    if c.note:
        w.comment(c.note)
    w.attr("area", _f(area))
    # one footprint per function so x1/x2 swap in place (kit: "inv" for every inv_N)
    fp = {"TAP": "tap", "FILL1": "fill", "FILL2": "fill", "FILL4": "fill"}.get(
        c.name, re.sub(r"_x?\d+$", "", c.name))
    w.attr("cell_footprint", fp, True)
    if c.kind == "phys":
        # like the kit's sg13g2_fill_*: no pins, never used by synthesis, never touched
        w.attr("cell_leakage_power", 0)
        w.attr("dont_touch", "true")
        w.attr("dont_use", "true")
        if c.name.startswith("FILL"):
            w.attr("is_filler_cell", "true")
        w.close()
        return
    st = r["static"]
    order = c.inputs + ([c.output] if c.output else [])
    leak: dict = {}
    for state, pw in st["states"]:
        leak.setdefault(when_expr(state, order), []).append(pw)
    w.attr("cell_leakage_power", _f(np.mean([np.mean(v) for v in leak.values()]) * PW))
    if c.dont_use:
        w.attr("dont_use", "true")
    if c.kind != "tie":
        for wh, v in leak.items():
            w.open("leakage_power")
            w.attr("value", _f(np.mean(v) * PW))
            w.attr("when", wh, True)
            w.close()
    _output_pin(w, c, r, g, t, max_cap)
    for p in c.inputs:
        _input_pin(w, c, p, r, g, t)
    if c.kind == "latch":
        w.open("latch", "IQ,IQN")
        w.attr("data_in", "D", True)
        w.attr("enable", "GATE", True)
        w.close()
    if c.kind == "ff":
        from .characterize import FF_D, FF_CLK, FF_RB
        w.open("ff", "IQ,IQN")
        w.attr("clear", f"!{FF_RB}", True)
        w.attr("clocked_on", FF_CLK, True)
        w.attr("next_state", FF_D, True)
        w.close()
    w.close()


def _grid_vals(arc_res, mark, k, scale):
    """[slew][load] table of one measured quantity (k: 0 delay, 1 transition, 2 energy)."""
    return [[row[mark][k] * scale for row in arc_res[si]] for si in sorted(arc_res)]


def _output_pin(w, c, r, g, t, max_cap):
    w.open("pin", c.output)
    w.attr("direction", "output")
    if c.kind == "tie":
        # as the kit's sg13g2_tiehi/tielo; a static output: no transition to bound, so the
        # largest load index characterised
        w.attr("driver_type", "open_drain" if c.function == "1" else "open_source")
        w.attr("function", c.function, True)
        w.attr("max_capacitance", _f(g["load"][-1]))
        w.close()
        return
    if c.function:
        w.attr("function", c.function, True)
    if c.three_state:
        w.attr("three_state", c.three_state, True)
    w.attr("min_capacitance", _f(g["load"][0]))
    w.attr("max_capacitance", _f(max_cap))
    for ai, a in enumerate(c.arcs):
        ar = r["arcs"][ai]
        # the output edges this arc measures (a flip-flop's clear: only the falling one)
        marks = [m for m in "rf" if m in ar[min(ar)][0]]
        w.open("timing")
        w.attr("related_pin", a.related, True)
        if a.ttype == "rising_edge":
            w.attr("sdf_edges", "start_edge")
        w.attr("timing_sense", a.sense)
        w.attr("timing_type", a.ttype)
        for key, mark, k in (("cell_rise", "r", 0), ("rise_transition", "r", 1),
                             ("cell_fall", "f", 0), ("fall_transition", "f", 1)):
            if mark in marks:
                w.table(key, t["delay"], g["slew"], g["load"], _grid_vals(ar, mark, k, NS))
        w.close()
        w.open("internal_power")
        w.attr("related_pin", a.related, True)
        for key, mark in (("rise_power", "r"), ("fall_power", "f")):
            if mark in marks:
                w.table(key, t["power"], g["slew"], g["load"], _grid_vals(ar, mark, 2, PJ))
        w.close()
    w.close()


def _input_pin(w, c, p, r, g, t):
    from .characterize import FF_CLK
    w.open("pin", p)
    w.attr("direction", "input")
    if (c.kind == "latch" and p == "GATE") or (c.kind == "ff" and p == FF_CLK):
        w.attr("clock", "true")
    w.attr("max_transition", _f(g["slew"][-1]))
    rise, fall = r["static"]["caps"].get(p, (None, None))
    vals = [v for v in (rise, fall) if v is not None]
    if vals:
        w.attr("capacitance", _f(np.mean(vals) * PF))
        if rise is not None:
            w.attr("rise_capacitance", _f(rise * PF))
        if fall is not None:
            w.attr("fall_capacitance", _f(fall * PF))
    if c.kind == "latch" and p == "D":
        cs = g["cslew"]
        n = len(cs)
        for ttype, pre in (("hold_falling", "hold"), ("setup_falling", "setup")):
            w.open("timing")
            w.attr("related_pin", "GATE", True)
            w.attr("timing_type", ttype)
            for key, kind in (("rise_constraint", f"{pre}_r"), ("fall_constraint", f"{pre}_f")):
                v = np.array(r["constraints"][kind]).reshape(n, n) * NS   # [D slew][GATE slew]
                w.table(key, t["constraint"], cs, cs, v)
            w.close()
    if c.kind == "ff":
        _ff_checks(w, c, p, r, g, t)
    if c.kind == "latch" and p == "GATE":
        w.open("timing")
        w.attr("related_pin", "GATE", True)
        w.attr("timing_type", "min_pulse_width")
        w.table("rise_constraint", t["mpw"], g["mpw"], None,
                [x * NS for x in r["constraints"]["mpw"]])
        w.close()
        # clock toggling with Q unchanged: the cell's clock power (from the GATE arc bench)
        _clock_power(w, c, r, t, g, "GATE")
    w.close()


def _ff_checks(w, c, p, r, g, t):
    """A flip-flop input pin's timing checks (tables [constrained slew][CLK slew], ns) and the
    clock pin's no-output-change power."""
    from .characterize import FF_D, FF_CLK, FF_RB
    cs, n, k = g["cslew"], len(g["cslew"]), r["constraints"]

    def grid(key):
        return np.array(k[key]).reshape(n, n) * NS

    def check(ttype, related, tables):
        w.open("timing")
        w.attr("related_pin", related, True)
        w.attr("timing_type", ttype)
        for key, vals in tables:
            if np.ndim(vals) == 2:
                w.table(key, t["constraint"], cs, cs, vals)
            else:
                w.table(key, t["mpw"], g["mpw"], None, vals)
        w.close()

    if p == FF_D:
        check("hold_rising", FF_CLK, [("rise_constraint", grid("hold_r")),
                                      ("fall_constraint", grid("hold_f"))])
        check("setup_rising", FF_CLK, [("rise_constraint", grid("setup_r")),
                                       ("fall_constraint", grid("setup_f"))])
    elif p == FF_RB:
        check("recovery_rising", FF_CLK, [("rise_constraint", grid("recovery_r"))])
        check("removal_rising", FF_CLK, [("rise_constraint", grid("removal_r"))])
        check("min_pulse_width", FF_RB, [("fall_constraint", [x * NS for x in k["mpw_rb"]])])
    elif p == FF_CLK:
        check("min_pulse_width", FF_CLK, [("rise_constraint", [x * NS for x in k["mpw_hi"]]),
                                          ("fall_constraint", [x * NS for x in k["mpw_lo"]])])
        _clock_power(w, c, r, t, g, FF_CLK)


# ---------------------------------------------------------------- reading
def read(path):
    """Parsed library (liberty-parser Group); a one-line error if it does not parse."""
    try:
        from liberty.parser import parse_liberty
    except ImportError:
        raise KeddunError("python package liberty-parser is not installed") from None
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as e:
        raise KeddunError(f"{path}: Liberty does not parse: {e}") from None


def _arr(attr_vals):
    return np.array([[float(x) for x in str(s).strip('"').split(",")] for s in attr_vals])


def timing_tables(lib) -> dict:
    """{cell: [(output pin, related pin, timing_type, {table: (idx1, idx2, values)})]}"""
    out = {}
    for cell in lib.get_groups("cell"):
        arcs = []
        for pin in cell.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                tabs = {}
                for tab in tg.groups:
                    i1 = tab.get_array("index_1")
                    i2 = tab.get_array("index_2") if tab.get_attributes("index_2") else None
                    tabs[tab.group_name] = (np.ravel(i1), None if i2 is None else np.ravel(i2),
                                            tab.get_array("values"))
                arcs.append((str(pin.args[0]), str(tg["related_pin"]).strip('"'),
                             str(tg["timing_type"]), tabs))
        out[str(cell.args[0])] = arcs
    return out


def sta_check(libs, tcl: Path, cpu_limit: float = 600) -> str:
    """Run OpenSTA (`sta -no_init -exit`) reading `libs` then the script `tcl`; return
    its output, or raise on any Warning/Error line (OpenSTA exits 0 on both)."""
    import shutil
    import tempfile
    if not shutil.which("sta"):
        raise KeddunError("OpenSTA (sta) not found on PATH")
    tcl = Path(tcl).resolve()
    body = "".join(f"read_liberty {Path(p).resolve()}\n" for p in libs) + tcl.read_text()
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=tcl.parent, delete=False) as f:
        f.write(body)
    try:
        p = kit.run_tool(["sta", "-no_init", "-exit", f.name], "OpenSTA", cpu_limit)
    finally:
        Path(f.name).unlink()
    out = p.stdout + p.stderr
    bad = [ln for ln in out.splitlines() if ln.lstrip().startswith(("Warning", "Error"))]
    if bad or p.returncode != 0:
        raise KeddunError(f"OpenSTA: {bad[0] if bad else f'exit {p.returncode}'}")
    return out


# ---------------------------------------------------------------- fresh-build equality
_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def _skeleton(text: str) -> tuple[str, list[float]]:
    """The file without its header comment, numbers replaced by '#', and the numbers."""
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    nums = [float(m.group(0)) for m in _NUM.finditer(body)]
    return _NUM.sub("#", body), nums


# lines that hold a table's numbers, not its name: a number's table is the group around them
_DATA_LINES = ("values", "index_1", "index_2", "index_3")


def compare(committed: str, fresh: str, rtol: float, atol: float, atol_by_table=None) -> list[str]:
    """Differences between two Liberty texts: everything but numbers must match exactly
    (cells, pins, arcs, attributes, table shapes, in order), each number within
    rtol x |value| + atol (atol_by_table overrides atol inside the named tables, e.g.
    bisected constraints). Returns one message per difference (at most 20)."""
    sa, na = _skeleton(committed)
    sb, nb = _skeleton(fresh)
    if sa != sb:
        la, lb = sa.splitlines(), sb.splitlines()
        k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
        got = lb[k].strip() if k < len(lb) else "<end>"
        want = la[k].strip() if k < len(la) else "<end>"
        return [f"structure differs at line {k + 1} of the body: '{want}' vs '{got}'"]
    bad = []
    lines = sa.splitlines()
    table, tab_of = "", []
    for ln in lines:
        # the table a number belongs to is the group around its index/values lines
        m = re.match(r"\s*(\w+)\s*\(", ln)
        if m and m.group(1) not in _DATA_LINES:
            table = m.group(1)
        tab_of.append(table)
    pos = [i for i, ln in enumerate(lines) for _ in range(ln.count("#"))]
    for i, (a, b) in enumerate(zip(na, nb)):
        tol = (atol_by_table or {}).get(tab_of[pos[i]], atol)
        if abs(a - b) > rtol * max(abs(a), abs(b)) + tol:
            bad.append(f"{_context(lines, pos[i])}: committed {a:g}, fresh {b:g}")
            if len(bad) >= 20:
                break
    return bad


def _context(lines: list[str], k: int) -> str:
    """'cell (x) pin (y) <group>' around line k of a skeleton, for a readable message."""
    names = {}
    for ln in lines[:k + 1]:
        m = re.match(r"\s*(cell|pin|timing|internal_power|leakage_power)\s*\(([^)]*)\)", ln)
        if m:
            names[m.group(1)] = m.group(2)
            if m.group(1) == "cell":
                names = {"cell": m.group(2)}
    tab = next((m.group(1) for ln in reversed(lines[:k + 1])
                if (m := re.match(r"\s*(\w+)\s*\(", ln))
                and m.group(1) not in _DATA_LINES), "")
    return " ".join(f"{g} {v}" for g, v in names.items() if v) + f" {tab}"


# ---------------------------------------------------------------- pin limits
def limit_problems(path, ref_path) -> list[str]:
    """Every pin limit LIMIT_RULE promises, read back: default_max_transition and each input
    pin's max_transition = the largest slew index, each output pin's max_capacitance = the
    load that max_load() derives from the transition tables of ref_path (the limiting
    corner's library), within the 6 printed digits. One message per problem."""
    lib, ref = read(path), timing_tables(read(ref_path))
    bad = []
    tmpl = [g for g in lib.get_groups("lu_table_template") if str(g.args[0]).startswith("TIMING")]
    if not tmpl:
        return [f"{path}: no delay template"]
    slews = np.ravel(tmpl[0].get_array("index_1"))
    loads = np.ravel(tmpl[0].get_array("index_2"))
    if lib["default_max_transition"] is None or \
            abs(float(lib["default_max_transition"]) - slews[-1]) > 1e-6:
        bad.append(f"library default_max_transition {lib['default_max_transition']}, "
                   f"want {slews[-1]:g}")
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0])
        for pin in cell.get_groups("pin"):
            where = f"{name} pin {pin.args[0]}"
            if str(pin["direction"]) == "input":
                v = pin["max_transition"]
                if v is None or abs(float(v) - slews[-1]) > 1e-6:
                    bad.append(f"{where} max_transition {v}, want {slews[-1]:g}")
                continue
            v = pin["max_capacitance"]
            tabs = [t[k][2] for _o, _r, tt, t in ref.get(name, []) for k in
                    ("rise_transition", "fall_transition") if k in t]
            want = max_load(tabs, loads, slews[-1], slews) if tabs else loads[-1]
            # the tables are printed to 6 digits; a crossing between two far load indices
            # amplifies that (rfc_x1 on a 2-point grid: 0.08 %)
            if v is None or abs(float(v) - want) > 1e-3 * want + 1e-6:
                bad.append(f"{where} max_capacitance {v}, want {want:.6g}")
    return bad
