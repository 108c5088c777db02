"""Liberty text for keddun cells (our own writer) and a reader for checks (liberty-parser).

The writer follows the kit's sg13g2_stdcell files: same units, thresholds, template
shapes and group layout, so a flow that reads the kit's Liberty reads ours the same way.
"""
from __future__ import annotations

import re
import textwrap
from pathlib import Path

import numpy as np

from . import KeddunError, kit

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
# Every timing check (setup, hold, recovery, removal, min pulse width) is written as the pass
# end of its searched bracket plus this guard band: the pass/fail edge of a race moves with
# the time step (hrld_x1 and dice_x1 typ holds: up to 6 ps between the characteriser's step
# and 1 ps steps) and between benches that place the same edges differently (hrldf_x1/x2 slow
# fall setup at D 0.516 / GATE 1.263 ns: a table 10 ps over the edge failed keddun.resim's
# pulse bench), so a table at the bare edge fails a re-simulation that is as right as it. The
# header states it; the re-simulations ask for a pass at the table and a fail GUARD + 12 ps
# (or 3 %) tighter.
GUARD = 20e-12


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
    # no date: the same inputs must give the same text (manifest.tsv beside this file records
    # what each cell was made from and the hash of its text; keddun/manifest.py)
    w.lines.append(" Written by `keddun lib` (keddun/characterize.py) with ngspice; what each cell"
                   " was made from: manifest.tsv beside this file.")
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
        " driver fight is hidden); a write counts when Q and every storage node reach their"
        " safe-write values. Hold: the latch open from the start, GATE closing, D moving after"
        " it (Q must not cross VDD/2). Setup: the D lead to the closing GATE edge that a latch"
        " open from the start captures, plus one search step. min_pulse_width: the narrowest"
        " GATE pulse that, in a closed latch, writes 1 and then 0 in one run and each value as a"
        " single write, with D's edge arriving 10 ps after that setup and 10 and 20 ps earlier,"
        " the widest over the D slews of the index: so a write that meets both"
        " checks writes. Each timing check is the pass end of its"
        f" {CHECK_TOL * 1e12:.0f} ps search bracket plus a {GUARD * 1e12:.0f} ps guard band.", 96)]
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
    for idx in _by_related(c.arcs):
        arcs = [c.arcs[ai] for ai in idx]
        tabs = [_arc_tables(r["arcs"][ai]) for ai in idx]
        if len(idx) == 1 and not arcs[0].when:
            _timing_group(w, t, g, arcs[0], tabs[0], arcs[0].sense)
            _power_group(w, t, g, arcs[0].related, tabs[0])
            continue
        # one arc per sensitising state (`when`), then the default the kit writes beside
        # them: STA without the side pins' state (max delay, and max transition for the slew
        # it propagates) reads the default, so it holds the slowest state at every entry;
        # min-delay analysis also sees the when arcs, the fastest state among them
        senses = {a.sense for a in arcs}
        default = _slowest(tabs)
        for a, tb in zip(arcs, tabs):
            _timing_group(w, t, g, a, tb, a.sense, a.when)
        _timing_group(w, t, g, arcs[0], default,
                      senses.pop() if len(senses) == 1 else "non_unate", note=DEFAULT_NOTE)
        for a, tb in zip(arcs, tabs):
            _power_group(w, t, g, a.related, tb, a.when)
        _power_group(w, t, g, arcs[0].related, default, note=DEFAULT_NOTE)
    w.close()


DEFAULT_NOTE = "default (no when): each entry the largest over the when groups of this pin above"
_DELAY_KEYS = (("cell_rise", "r", 0), ("rise_transition", "r", 1),
               ("cell_fall", "f", 0), ("fall_transition", "f", 1))
_POWER_KEYS = (("rise_power", "r"), ("fall_power", "f"))


def _slowest(tabs: list[dict]) -> dict:
    """the default arc's tables beside a pin's when arcs: every entry (delay, transition,
    energy) the largest over the states, so the default bounds each of them."""
    return {k: np.max([tb[k] for tb in tabs], axis=0) for k in tabs[0]}


def _by_related(arcs) -> list[list[int]]:
    """arc indices grouped by related pin and timing type, in the order they first appear."""
    groups: dict = {}
    for ai, a in enumerate(arcs):
        groups.setdefault((a.related, a.ttype), []).append(ai)
    return list(groups.values())


def _arc_tables(ar) -> dict:
    """{Liberty table: [slew][load] values} of one measured arc, for the output edges it
    measures (a flip-flop's clear: only the falling one); ns and pJ."""
    marks = [m for m in "rf" if m in ar[min(ar)][0]]
    out = {key: _grid_vals(ar, mark, k, NS) for key, mark, k in _DELAY_KEYS if mark in marks}
    out.update({key: _grid_vals(ar, mark, 2, PJ) for key, mark in _POWER_KEYS if mark in marks})
    return out


def sdf_cond(when: str) -> str:
    """the kit's sdf_cond for a when_expr conjunction: "A0&!A1" -> "A0 == 1'b1 && A1 == 1'b0"."""
    return " && ".join(f"{p.lstrip('!')} == 1'b{0 if p.startswith('!') else 1}"
                       for p in when.split("&"))


def _timing_group(w, t, g, a, tabs, sense, when="", note=""):
    w.open("timing")
    if note:
        w.comment(note)
    w.attr("related_pin", a.related, True)
    if when:
        w.attr("sdf_cond", sdf_cond(when), True)
    if a.ttype == "rising_edge":
        w.attr("sdf_edges", "start_edge")
    w.attr("timing_sense", sense)
    w.attr("timing_type", a.ttype)
    if when:
        w.attr("when", when, True)
    for key, _m, _k in _DELAY_KEYS:
        if key in tabs:
            w.table(key, t["delay"], g["slew"], g["load"], tabs[key])
    w.close()


def _power_group(w, t, g, related, tabs, when="", note=""):
    w.open("internal_power")
    if note:
        w.comment(note)
    w.attr("related_pin", related, True)
    if when:
        w.attr("when", when, True)
    for key, _m in _POWER_KEYS:
        if key in tabs:
            w.table(key, t["power"], g["slew"], g["load"], tabs[key])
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
                v = (np.array(r["constraints"][kind]).reshape(n, n) + GUARD) * NS   # [D slew][GATE slew]
                w.table(key, t["constraint"], cs, cs, v)
            w.close()
    if c.kind == "ff":
        _ff_checks(w, c, p, r, g, t)
    if c.kind == "latch" and p == "GATE":
        w.open("timing")
        w.attr("related_pin", "GATE", True)
        w.attr("timing_type", "min_pulse_width")
        w.table("rise_constraint", t["mpw"], g["mpw"], None,
                [(x + GUARD) * NS for x in r["constraints"]["mpw"]])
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
        return (np.array(k[key]).reshape(n, n) + GUARD) * NS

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
        check("min_pulse_width", FF_RB, [("fall_constraint", [(x + GUARD) * NS for x in k["mpw_rb"]])])
    elif p == FF_CLK:
        check("min_pulse_width", FF_CLK, [("rise_constraint", [(x + GUARD) * NS for x in k["mpw_hi"]]),
                                          ("fall_constraint", [(x + GUARD) * NS for x in k["mpw_lo"]])])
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


def _unquote(v) -> str:
    return "" if v is None else str(v).strip('"')


def _group_tables(tg) -> dict:
    """{table: (idx1, idx2, values)} of one timing or internal_power group (an index that
    only its template gives, as in the kit's files: None)."""
    tabs = {}
    for tab in tg.groups:
        i1, i2 = (np.ravel(tab.get_array(k)) if tab.get_attributes(k) else None
                  for k in ("index_1", "index_2"))
        tabs[tab.group_name] = (i1, i2, tab.get_array("values"))
    return tabs


def timing_tables(lib, with_when: bool = False) -> dict:
    """{cell: [(output pin, related pin, timing_type, {table: (idx1, idx2, values)})]}; with
    with_when each entry has a 5th element, its `when` ("" for an arc without one: a pin's
    only arc, or the default beside its when arcs). A pin with when arcs has several entries
    of one related pin and timing type; the 4-tuples keep the callers that predate them."""
    out = {}
    for cell in lib.get_groups("cell"):
        arcs = []
        for pin in cell.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                arc = (str(pin.args[0]), _unquote(tg["related_pin"]), str(tg["timing_type"]),
                       _group_tables(tg))
                arcs.append(arc + (_unquote(tg["when"]),) if with_when else arc)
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
    """'cell (x) pin (y) related_pin z when w <group>' around line k of a skeleton, for a
    readable message (a pin's when arcs share one related pin: the when tells them apart)."""
    names = {}
    for ln in lines[:k + 1]:
        m = re.match(r"\s*(cell|pin|timing|internal_power|leakage_power)\s*\(([^)]*)\)", ln)
        if m:
            names[m.group(1)] = m.group(2)
            if m.group(1) == "cell":
                names = {"cell": m.group(2)}
            for key in ("related_pin", "when"):     # a new group: not the last one's
                names.pop(key, None)
        m = re.match(r'\s*(related_pin|when)\s*:\s*"([^"]*)"', ln)
        if m:
            names[m.group(1)] = m.group(2)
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


# ---------------------------------------------------------------- when arcs (issue 21)
def _when_state(expr: str) -> dict | None:
    """{pin: 0/1} of a conjunction of literals ("A0&!A1", the kit's "(A0 * !A1)"), else None."""
    out = {}
    for lit in re.split(r"[&*]", expr.replace("(", "").replace(")", "")):
        lit = lit.strip()
        m = re.fullmatch(r"(!?)(\w+)", lit)
        if not m:
            return None
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def _default_problems(where, groups, keys, sense=False) -> list[str]:
    """groups: [(when, group)] of one related pin (timing or internal_power). When any has a
    `when`: exactly one default, every table of it the entry-wise max over the when groups
    (the 6 printed digits of a max are the max of the printed digits: compared exactly), and
    (timing) its timing_sense the when arcs' common one, else non_unate."""
    whens = [(wh, tg) for wh, tg in groups if wh]
    if not whens:
        return []
    bad = []
    names = [wh for wh, _ in whens]
    if len(set(names)) != len(names):
        bad.append(f"{where}: a when written twice ({', '.join(names)})")
    defaults = [tg for wh, tg in groups if not wh]
    if len(defaults) != 1:
        return bad + [f"{where}: {len(defaults)} default groups (no when) beside the when groups, want 1"]
    d = _group_tables(defaults[0])
    tabs = [_group_tables(tg) for _, tg in whens]
    for key in keys:
        if any(key not in tb for tb in tabs) or key not in d:
            if any(key in tb for tb in tabs) or key in d:
                bad.append(f"{where} {key}: not in every when group and the default")
            continue
        vals = [np.asarray(tb[key][2], dtype=float) for tb in tabs]
        if len({v.shape for v in vals}) != 1:
            bad.append(f"{where} {key}: the when groups' tables differ in shape")
            continue
        want = np.max(vals, axis=0)
        got = np.asarray(d[key][2], dtype=float)
        if got.shape != want.shape or np.any(got != want):
            k = np.unravel_index(np.argmax(np.abs(got - want)), want.shape) \
                if got.shape == want.shape else ()
            bad.append(f"{where} {key}: default is not the largest over the when arcs"
                       + (f" (at {list(map(int, k))}: {got[k]:g}, max {want[k]:g})" if k else ""))
    if sense:
        senses = {str(tg["timing_sense"]) for _, tg in whens}
        want_s = senses.pop() if len(senses) == 1 else "non_unate"
        if str(defaults[0]["timing_sense"]) != want_s:
            bad.append(f"{where}: default timing_sense {defaults[0]['timing_sense']}, want {want_s}")
    return bad


def _state_problems(name, pin, timing) -> list[str]:
    """A combinational catalog cell: per input pin the when arcs are exactly its sensitising
    states, each with the state's own sense and sdf_cond; a one-state pin one arc, no when."""
    from . import catalog
    try:
        fam = catalog.family_of(name)
    except KeddunError:
        return []
    if fam.kind != "comb" or fam.output != pin:
        return []
    bad = []
    for rel in fam.inputs:
        states = catalog.sensitising(fam, rel)
        arcs = [(wh, tg) for r, wh, tg in timing if r == rel]
        whens = [(wh, tg) for wh, tg in arcs if wh]
        where = f"{name} {rel}->{pin}"
        if len(states) == 1:
            if len(arcs) != 1 or whens:
                bad.append(f"{where}: one sensitising state, want one arc without when, "
                           f"got {len(arcs)} ({len(whens)} with when)")
            continue
        want = {tuple(sorted(s.items())): sense for s, sense in states}
        got = {}
        for wh, tg in whens:
            st = _when_state(wh)
            key = tuple(sorted(st.items())) if st is not None else wh
            got[key] = str(tg["timing_sense"])
            cond = _unquote(tg["sdf_cond"])
            if st is None or set(st) != set(fam.inputs) - {rel}:
                bad.append(f"{where}: when \"{wh}\" is not a state of the other inputs")
            elif cond and cond != " && ".join(f"{p} == 1'b{v}" for p, v in _when_state(wh).items()):
                bad.append(f"{where} when \"{wh}\": sdf_cond \"{cond}\" is another state")
        for k in sorted(set(want) - set(got), key=str):
            bad.append(f"{where}: no when arc for the sensitising state {dict(k)}")
        for k in sorted(set(got) - set(want), key=str):
            bad.append(f"{where}: when arc {k} is not a sensitising state")
        bad += [f"{where} {dict(k)}: timing_sense {got[k]}, want {want[k]}"
                for k in want if k in got and got[k] != want[k]]
    return bad


def when_problems(path) -> list[str]:
    """The when-arc rule of issue 21, read back from a Liberty file: for every output pin and
    related pin with `when` groups, one default timing group and one default internal_power
    group holding the entry-wise max over the when groups (delay, transition, energy), the
    default's timing_sense the common one or non_unate; for every combinational cell of the
    catalog, one when arc per sensitising state of each multi-state pin with the state's own
    sense (and a one-state pin one arc without when). One message per problem."""
    bad = []
    for cell in read(path).get_groups("cell"):
        name = str(cell.args[0])
        for pin in cell.get_groups("pin"):
            pn = str(pin.args[0])
            timing = [(_unquote(tg["related_pin"]), _unquote(tg["when"]), tg)
                      for tg in pin.get_groups("timing")]
            power = [(_unquote(tg["related_pin"]), _unquote(tg["when"]), tg)
                     for tg in pin.get_groups("internal_power")]
            for rel in dict.fromkeys(r for r, _, _ in timing):
                for tt in dict.fromkeys(str(tg["timing_type"]) for r, _, tg in timing if r == rel):
                    bad += _default_problems(
                        f"{name} {rel}->{pn} {tt}",
                        [(wh, tg) for r, wh, tg in timing
                         if r == rel and str(tg["timing_type"]) == tt],
                        [k for k, _m, _k in _DELAY_KEYS], sense=True)
            for rel in dict.fromkeys(r for r, _, _ in power):
                bad += _default_problems(f"{name} {rel}->{pn} internal_power",
                                         [(wh, tg) for r, wh, tg in power if r == rel],
                                         [k for k, _m in _POWER_KEYS])
            # the energy of a state sits beside its delay: the same when groups in both
            for rel in dict.fromkeys(r for r, _, _ in timing + power):
                tw, pw = ({wh for r, wh, _ in grp if r == rel and wh} for grp in (timing, power))
                if tw != pw:
                    bad.append(f"{name} {rel}->{pn}: internal_power whens {sorted(pw)}, "
                               f"timing whens {sorted(tw)}")
            bad += _state_problems(name, pn, timing)
    return bad
