"""Verilog specify = Liberty arcs: every path and timing check of each cell's specify block has a
Liberty timing arc of the same pins, edges and sense, and every Liberty timing arc its specify entry.

The simulation check (tests/test_equiv.py) runs the zero-delay function only, so a specify block
naming the wrong pins, edges or checks passes it; an SDF written from the Liberty then annotates
nothing onto the Verilog or meets a path that is not there. Both sides are brought to one set of
keys, one per pin and edge:

  Liberty (timing group, on pin P)              specify entry
  combinational A -> Y, timing_sense            (A => Y) positive/non_unate, (A -=> Y) negative_unate
                                                (the kit's form: (posedge A => (Y : A)) and negedge)
  rising_edge / falling_edge CLK -> Q           (posedge|negedge CLK => (Q +: D)), D the data_in /
                                                next_state of the latch or ff group
  clear / preset RESET_B -> Q                   (negedge RESET_B => (Q +: 1'b0)): the edge from the
                                                sense, 1'b0 for a clear, 1'b1 for a preset
  setup_/hold_rising|falling P, related CLK     $setuphold(posedge|negedge CLK, posedge|negedge P)
                                                (or $setup / $hold): rise_constraint = P rising
  recovery_/removal_rising|falling P, rel. CLK  $recrem(edge P, edge CLK) (or $recovery / $removal)
  min_pulse_width P                             $width(posedge P) for rise_constraint, negedge fall

Conditional paths (if / ifnone) and any other specify statement are not compared: such a line is
an error, never a pass. A Liberty arc with `when` is the same pin pair's arc as its default
beside it (SDF's unconditional IOPATH, which the unconditional specify path takes).
A Verilog module without its Liberty cell fails, except a cell UNMET.md's row dffr-lib names as
left out of the Liberty: that cell is reported as not checked, by name.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import KeddunError

UNMET_ROW = "dffr-lib"      # the UNMET.md row naming the cells not in the Liberty yet
EDGES = ("posedge", "negedge")
_OTHER = {"posedge": "negedge", "negedge": "posedge"}
_ID = r"[A-Za-z_]\w*"


# ---------------------------------------------------------------- Verilog
@dataclass
class Module:
    name: str
    line: int
    specify: list[tuple[int, str]] = field(default_factory=list)    # (line, statement without ';')
    has_specify: bool = False


def _blank(m: re.Match) -> str:
    """a comment replaced by spaces, its newlines kept, so line numbers stay right"""
    return re.sub(r"[^\n]", " ", m.group(0))


def verilog_modules(text: str, where: str) -> dict[str, Module]:
    """Every module of a Verilog file with the statements of its specify block (not yet parsed);
    a module or specify block left open, nested or repeated is a one-line error."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", _blank, text, flags=re.S)
    text = re.sub(r"(?m)^[ \t]*`.*$", "", text)      # `celldefine, `ifdef USE_POWER_PINS, `timescale
    mods: dict[str, Module] = {}
    cur, spec_at = None, None
    for m in re.finditer(r"\b(module|endmodule|specify|endspecify)\b", text):
        kw, line = m.group(1), text.count("\n", 0, m.start()) + 1
        if kw == "module":
            if cur is not None:
                raise KeddunError(f"{where}:{line}: module inside module {cur.name} (no endmodule)")
            n = re.compile(rf"\s+({_ID})").match(text, m.end())
            if not n:
                raise KeddunError(f"{where}:{line}: module without a name")
            name = n.group(1)
            if name in mods:
                raise KeddunError(f"{where}:{line}: module {name} defined twice")
            cur = mods[name] = Module(name, line)
        elif cur is None:
            raise KeddunError(f"{where}:{line}: {kw} outside a module")
        elif kw == "specify":
            if spec_at is not None or cur.has_specify:
                raise KeddunError(f"{where}:{line}: {cur.name}: a second specify block")
            spec_at, cur.has_specify = m.end(), True
        elif kw == "endspecify":
            if spec_at is None:
                raise KeddunError(f"{where}:{line}: {cur.name}: endspecify without specify")
            cur.specify = _statements(text, spec_at, m.start(), where, cur.name)
            spec_at = None
        else:       # endmodule
            if spec_at is not None:
                raise KeddunError(f"{where}:{line}: {cur.name}: specify block not closed before endmodule")
            cur = None
    if cur is not None:
        raise KeddunError(f"{where}: module {cur.name} (line {cur.line}) has no endmodule")
    return mods


def _statements(text: str, a: int, b: int, where: str, name: str) -> list[tuple[int, str]]:
    out = []
    body = text[a:b]
    parts = body.split(";")
    if parts[-1].strip():
        line = text.count("\n", 0, a + body.rfind(parts[-1].strip())) + 1
        raise KeddunError(f"{where}:{line}: {name}: specify statement without ';': {parts[-1].strip()[:80]}")
    pos = a
    for p in parts[:-1]:
        s = p.strip()
        if s:
            out.append((text.count("\n", 0, pos + p.index(s)) + 1, " ".join(s.split())))
        pos += len(p) + 1
    return out


# one key per pin and edge (see the table in the module doc):
#   ("comb", from, to, from_edge)  ("edge", clock, to, clock_edge)  ("async", pin, to, pin_edge)
#   ("setup"|"hold", reference, reference_edge, data, data_edge)
#   ("recovery"|"removal", control, control_edge, clock, clock_edge)   ("width", pin, edge)
_DELAY = r"\s*=\s*(?:\([^()]*\)|[\w.]+)$"     # path delays (zero placeholders: not compared)
_SIMPLE = re.compile(rf"^\(\s*({_ID})\s*([+-]?)=>\s*({_ID})\s*\){_DELAY}")
_EDGE = re.compile(rf"^\(\s*(?:(posedge|negedge)\s+)?({_ID})\s*=>\s*\(\s*({_ID})\s*([+-]?):\s*"
                   rf"([~!]?)\s*({_ID}|1'b[01])\s*\)\s*\){_DELAY}")
_CHECK = re.compile(r"^\$(setuphold|setup|hold|recrem|recovery|removal|width)\s*\((.*)\)$")
_EVENT = re.compile(rf"^(?:(posedge|negedge)\s+)?({_ID})$")
# timing check -> (its key kinds, argument index of the reference and of the data event, fewest args)
# (IEEE 1364-2005 15.3: $setup(data, reference, ...), every other one (reference, data, ...);
# for $recovery/$removal/$recrem the reference is the asynchronous control, the data the clock)
_CHECKS = {"setuphold": (("setup", "hold"), 0, 1, 4), "setup": (("setup",), 1, 0, 3),
           "hold": (("hold",), 0, 1, 3), "recrem": (("recovery", "removal"), 0, 1, 4),
           "recovery": (("recovery",), 0, 1, 3), "removal": (("removal",), 0, 1, 3),
           "width": (("width",), 0, None, 2)}


def _edges(e: str | None) -> tuple[str, ...]:
    return (e,) if e else EDGES


def _event(arg: str, what: str) -> tuple[str | None, str]:
    m = _EVENT.match(arg.strip())
    if not m:
        raise KeddunError(f"{what}: event '{arg.strip()}' is not [posedge|negedge] PIN")
    return m.group(1), m.group(2)


def parse_entry(stmt: str, what: str) -> dict[tuple, dict]:
    """One specify statement -> {key: attributes}; anything this check does not know is an error."""
    if m := _SIMPLE.match(stmt):
        src, pol, dst = m.groups()
        return {("comb", src, dst, e): {"polarity": pol} for e in EDGES}
    if m := _EDGE.match(stmt):
        edge, src, dst, pol, neg, data = m.groups()
        if data.startswith("1'b"):
            return {("async", src, dst, e): {"value": data[-1]} for e in _edges(edge)}
        if data == src and not neg:         # the kit's form of a combinational path
            return {("comb", src, dst, e): {"polarity": pol} for e in _edges(edge)}
        # the polarity the path states: '-:' or a negated data inverts, both together do not
        p = {"": "-", "+": "-", "-": "+"}[pol] if neg else pol
        return {("edge", src, dst, e): {"data": data, "polarity": p} for e in _edges(edge)}
    if m := _CHECK.match(stmt):
        name, args = m.group(1), [a.strip() for a in m.group(2).split(",")]
        kinds, ref, dat, least = _CHECKS[name]
        if "&&&" in m.group(2) or len(args) < least or any(not a for a in args[:least]):
            raise KeddunError(f"{what}: ${name} needs {least} arguments without conditions: {stmt}")
        if name == "width":
            e, p = _event(args[0], what)
            if e is None:
                raise KeddunError(f"{what}: $width needs posedge or negedge: {stmt}")
            return {("width", p, e): {}}
        (re_, rp), (de, dp) = _event(args[ref], what), _event(args[dat], what)
        return {(k, rp, a, dp, b): {} for k in kinds for a in _edges(re_) for b in _edges(de)}
    if re.match(r"^(if\b|ifnone\b)", stmt):
        raise KeddunError(f"{what}: conditional path (if/ifnone): this check does not compare a "
                          f"condition with a Liberty `when`: {stmt[:80]}")
    raise KeddunError(f"{what}: unrecognised specify statement: {stmt[:80]}")


# ---------------------------------------------------------------- Liberty
def _q(v) -> str:
    return "" if v is None else str(v).strip().strip('"').strip()


@dataclass
class LibCell:
    name: str
    pins: dict[str, str]                        # pin -> direction
    function: dict[str, str]                    # output pin -> function
    state: tuple[tuple[str, ...], str] | None   # (ff/latch variables, next_state/data_in)
    timing: list[tuple[str, dict]]              # (pin, {related, type, sense, when, tables})


def liberty_cells(path: Path) -> dict[str, LibCell]:
    """The cells of a Liberty file with their pins, state group and timing groups."""
    from .liberty import read
    path = Path(path)
    if not path.is_file():
        raise KeddunError(f"{path}: Liberty file missing")
    out = {}
    for cell in read(path).get_groups("cell"):
        pins, func, timing = {}, {}, []
        for pin in cell.get_groups("pin"):
            for pname in map(_q, pin.args):
                pins[pname] = _q(pin["direction"])
                if pin["function"] is not None:
                    func[pname] = _q(pin["function"])
                for tg in pin.get_groups("timing"):
                    timing.append((pname, {
                        "related": _q(tg["related_pin"]).split(), "type": _q(tg["timing_type"]) or "combinational",
                        "sense": _q(tg["timing_sense"]), "when": _q(tg["when"]),
                        "tables": {g.group_name for g in tg.groups}}))
        state = None
        for kind, data in (("ff", "next_state"), ("latch", "data_in")):
            for g in cell.get_groups(kind):
                state = (tuple(map(_q, g.args)), _q(g[data]))
        out[_q(cell.args[0])] = LibCell(_q(cell.args[0]), pins, func, state, timing)
    return out


def _edge_data(cell: LibCell, out: str) -> tuple[str | None, str, str]:
    """(data pin, polarity '+'/'-', problem) of an edge arc onto `out`, from the ff or latch group:
    Q = IQ of next_state D is '+'; IQN, or !D, is '-'. No state group: (None, '', '')."""
    if cell.state is None:
        return None, "", ""
    (var, *rest), data = cell.state
    fn = cell.function.get(out, "").replace(" ", "")
    pol = {var: "+", f"!{var}": "-"}
    if rest:
        pol |= {rest[0]: "-", f"!{rest[0]}": "+"}
    m = re.fullmatch(rf"(!?)({_ID})", data.replace(" ", ""))
    if fn not in pol or not m:
        return None, "", (f"edge arc onto {out}: its data cannot be read from function '{fn}' and "
                          f"next_state/data_in '{data}' (a single pin, maybe negated, is compared)")
    return m.group(2), "+" if (pol[fn] == "+") != bool(m.group(1)) else "-", ""


def liberty_entries(cell: LibCell) -> tuple[dict[tuple, dict], list[str]]:
    """{key: attributes and the Liberty group it comes from} of one cell, and the problems that
    keep a group from being compared (an unknown timing_type, a check without its table)."""
    keys: dict[tuple, dict] = {}
    problems = []
    defaults = {}       # (pin, related, type) -> a group without `when` seen
    for pin, t in cell.timing:
        ty, sense, tabs = t["type"], t["sense"], t["tables"]
        where = f"pin {pin} timing ({ty}, related {' '.join(t['related']) or '-'}" + \
            (f", when {t['when']})" if t["when"] else ")")
        if not t["related"]:
            problems.append(f"{where}: no related_pin")
            continue
        for rel in t["related"]:
            new = {}
            if ty in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
                defaults.setdefault((pin, rel, ty), False)
                defaults[(pin, rel, ty)] |= not t["when"]
                if t["when"]:       # the default arc beside it stands for the pin pair
                    continue
                if sense not in ("positive_unate", "negative_unate", "non_unate") and not ty.endswith("_edge"):
                    problems.append(f"{where}: timing_sense '{sense}' is not a unateness")
                    continue
                if ty == "combinational":
                    new = {("comb", rel, pin, e): {"sense": sense} for e in EDGES}
                elif ty.endswith("_edge"):
                    data, pol, why = _edge_data(cell, pin)
                    if why:
                        problems.append(f"{where}: {why}")
                        continue
                    new = {("edge", rel, pin, "posedge" if ty == "rising_edge" else "negedge"):
                           {"data": data, "polarity": pol}}
                else:
                    # a clear drives the output low, a preset high; the related pin's edge that
                    # does it follows from the sense (non_unate: either edge)
                    falls = ty == "clear"
                    edge = {"positive_unate": "negedge" if falls else "posedge",
                            "negative_unate": "posedge" if falls else "negedge"}.get(sense)
                    new = {("async", rel, pin, e): {"value": "0" if falls else "1"} for e in _edges(edge)}
            elif ty == "min_pulse_width":
                new = {("width", pin, e): {} for tab, e in (("rise_constraint", "posedge"),
                                                             ("fall_constraint", "negedge")) if tab in tabs}
            elif re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", ty):
                kind, clk = ty.split("_")
                ce = "posedge" if clk == "rising" else "negedge"
                ends = [e for tab, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
                        if tab in tabs]
                if kind in ("setup", "hold"):
                    new = {(kind, rel, ce, pin, e): {} for e in ends}
                else:
                    new = {(kind, pin, e, rel, ce): {} for e in ends}
            else:
                problems.append(f"{where}: timing_type {ty} has no specify counterpart this check knows")
                continue
            if not new:
                problems.append(f"{where}: no rise_constraint or fall_constraint table")
            for k, v in new.items():
                keys[k] = {**v, "from": where}
    problems += [f"pin {p} timing ({ty}, related {r}): only arcs with `when`, no default arc for the "
                 "unconditional specify path" for (p, r, ty), has in defaults.items() if not has]
    return keys, problems


# ---------------------------------------------------------------- comparison
def show(keys: list[tuple]) -> str:
    """The specify entries keys ask for, as views.py writes them; a path on both edges of its
    input is shown without an edge."""
    out = []
    for key in keys:
        k = key[0]
        if k in ("comb", "edge", "async"):
            both = all((k, key[1], key[2], e) in keys for e in EDGES)
            if both and key[3] == "negedge":
                continue
            src = key[1] if both else f"{key[3]} {key[1]}"
            out.append({"comb": f"({src} => {key[2]})", "edge": f"({src} => ({key[2]} : data))",
                        "async": f"({src} => ({key[2]} : const))"}[k])
        elif k == "width":
            out.append(f"$width({key[2]} {key[1]})")
        else:
            check = {"setup": "$setuphold/$setup", "hold": "$setuphold/$hold",
                     "recovery": "$recrem/$recovery", "removal": "$recrem/$removal"}[k]
            out.append(f"{check}({key[2]} {key[1]}, {key[4]} {key[3]})")
    return ", ".join(out)


def _attr_problem(key: tuple, lib: dict, ver: dict) -> str:
    """'' when the specify entry says what the Liberty arc says, else what differs."""
    if key[0] == "comb":
        ok = {"positive_unate": ("", "+"), "negative_unate": ("-",), "non_unate": ("",)}[lib["sense"]]
        if ver["polarity"] not in ok:
            return (f"polarity '{ver['polarity'] or 'none'}' but the Liberty arc is {lib['sense']} "
                    f"(write {' or '.join(repr(p + '=>') for p in ok)})")
    elif key[0] == "edge":
        data = ver["data"]
        if lib["data"] is not None and data != lib["data"]:
            return f"data {data} but the cell's next_state/data_in is {lib['data']}"
        if lib["data"] is not None and ver["polarity"] and ver["polarity"] != lib["polarity"]:
            return f"data polarity '{ver['polarity']}' but the Liberty's output follows its data with '{lib['polarity']}'"
    elif key[0] == "async" and ver["value"] != lib["value"]:
        return f"value 1'b{ver['value']} but the Liberty arc drives the output to {lib['value']}"
    return ""


def compare_cell(mod: Module, cell: LibCell, where: str) -> list[str]:
    """Every difference between one module's specify block and its Liberty cell's timing arcs,
    both ways, one line per specify statement or Liberty group; statements this check cannot read
    raise KeddunError."""
    lib, problems = liberty_entries(cell)
    out = [f"Liberty {p}" for p in problems]
    ver: dict[tuple, int] = {}
    for line, stmt in mod.specify:
        entries = parse_entry(stmt, f"{where}:{line}: {mod.name}")
        head = f"line {line}: `{stmt}`"
        again = [k for k in entries if k in ver]
        if again:
            out.append(f"{head} repeats {show(again)} of line {ver[again[0]]}")
        ver.update({k: line for k in entries if k not in ver})
        missing = [k for k in entries if k not in lib]
        if missing:
            out.append(f"{head}: no Liberty arc for {show(missing)}")
        whys = dict.fromkeys(f"{why} ({lib[k]['from']})" for k, a in entries.items()
                             if k in lib and (why := _attr_problem(k, lib[k], a)))
        out += [f"{head}: {w}" for w in whys]
    by_group: dict[str, list[tuple]] = {}
    for k, v in lib.items():
        if k not in ver:
            by_group.setdefault(v["from"], []).append(k)
    out += [f"Liberty {grp}: no specify entry {show(ks)}" for grp, ks in by_group.items()]
    return [f"{mod.name}: {m}" for m in out]


def left_out(unmet_path: Path) -> str:
    """The text of UNMET.md's dffr-lib row (what it measures now), where the cells left out of the
    Liberty are named; '' when the row is gone."""
    from .unmet import read
    row = next((r for r in read(unmet_path) if r.id == UNMET_ROW), None)
    return row.measured if row else ""


def check(verilog: Path, libs: list[Path], unmet_path: Path,
          cells: list[str] | None = None) -> tuple[list[str], list[str], int]:
    """(findings, cells not checked because UNMET names them as left out of the Liberty, number of
    module-Liberty cell pairs compared). `cells` limits both sides to those names."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise KeddunError(f"{verilog}: Verilog file missing")
    mods = verilog_modules(verilog.read_text(), str(verilog))
    named = left_out(unmet_path)
    # every statement in scope is read first, so a line this check does not know fails even in a
    # module that has no Liberty cell to compare with
    for name, mod in mods.items():
        if cells is None or name in cells:
            for line, stmt in mod.specify:
                parse_entry(stmt, f"{verilog}:{line}: {name}")
    findings, skipped, pairs = [], set(), 0
    for lp in libs:
        lcells = liberty_cells(lp)
        want = cells or sorted(set(mods) | set(lcells))
        for name in want:
            mod, cell = mods.get(name), lcells.get(name)
            if mod is None:
                findings.append(f"{lp}: {name}: a Liberty cell with no Verilog module in {verilog}"
                                if cell else f"{name}: in neither {verilog} nor {lp}")
            elif cell is None:
                if re.search(rf"(?<!\w){re.escape(name)}(?!\w)", named):
                    skipped.add(name)
                else:
                    findings.append(f"{lp}: {name}: Verilog module (line {mod.line}) with no Liberty cell "
                                    f"(and UNMET.md row {UNMET_ROW} does not name it)")
            else:
                pairs += 1
                findings += [f"{lp}: {m}" for m in compare_cell(mod, cell, str(verilog))]
    return findings, sorted(skipped), pairs


# ---------------------------------------------------------------- stage
def default_libs(lib_dir: Path) -> list[Path]:
    """One Liberty file per corner of the library (keddun.characterize's names)."""
    from .characterize import LIB_NAME
    return [Path(lib_dir) / f"{n}.lib" for n in LIB_NAME.values()]


def add_arguments(ap) -> None:
    ap.add_argument("--verilog", default="verilog/keddun_tall.v", help="Verilog view (default: the committed one)")
    ap.add_argument("--lib", action="append", metavar="FILE",
                    help="Liberty file (repeatable; default: every corner under --lib-dir)")
    ap.add_argument("--lib-dir", default="lib")
    ap.add_argument("--unmet", default="UNMET.md", help=f"unmet-figures list (its row {UNMET_ROW})")
    ap.add_argument("--cells", help="comma list: compare only these cells (each must be on both sides)")


def run(args) -> int:
    libs = [Path(p) for p in args.lib] if args.lib else default_libs(Path(args.lib_dir))
    cells = [c for c in args.cells.split(",") if c] if args.cells else None
    findings, skipped, pairs = check(Path(args.verilog), libs, Path(args.unmet), cells)
    for f in findings:
        print(f)
    if skipped:
        print(f"not checked (UNMET.md {UNMET_ROW}: not in the Liberty): {' '.join(skipped)}")
    verdict = f"FAIL: {len(findings)} finding(s) above" if findings else "every specify entry has its Liberty arc and back"
    print(f"keddun specify: {pairs} module/cell pairs over {len(libs)} Liberty file(s); {verdict}"
          + (f"; not checked: {' '.join(skipped)}" if skipped else ""), file=sys.stderr)
    return 1 if findings else 0


def main(argv=None) -> int:
    from .cli import module_main
    return module_main("specify", argv)


if __name__ == "__main__":
    sys.exit(main())
