"""keddun.specify: every specify path and timing check of the Verilog view against the Liberty's
timing arcs of the same cell, both ways (sign-off stage 4 "Verilog specify = Liberty arcs").

Each check kind passes on the committed views; every damaged copy is made here from a copy of the
committed view (its first line says it is a deliberate test bug) and must fail. The flip-flop is
checked against tests/cases/specify/dffr_x1_arcs.lib, a HAND-WRITTEN Liberty (not characterised:
dffr_x1/x2 are not in lib/, UNMET.md dffr-lib) with the arcs keddun/liberty.py writes for a flop.
The kit's own pair (sg13g2_dlhq_1, sg13g2_dfrbp_1) is read where it lies and its differences named.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keddun import KeddunError, specify
from keddun.signoff import pick, stage_list

from conftest import KIT

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "verilog/keddun_tall.v"
LIBS = specify.default_libs(ROOT / "lib")
TYP, SLOW, FAST = LIBS
UNMET = ROOT / "UNMET.md"
DFFR_LIB = ROOT / "tests/cases/specify/dffr_x1_arcs.lib"      # hand-written, not characterised
DFFR_NO_ARCS = ROOT / "tests/cases/dffr_ff_only.lib"          # hand-written for test_dffr: no timing
STAGE = "4 Verilog specify = Liberty arcs"
BUG_V = "// deliberate test bug (tests/test_specify.py): {}\n"
BUG_LIB = "/* deliberate test bug (tests/test_specify.py): {} */\n"


def in_module(text: str, cell: str, old: str, new: str) -> str:
    """text with `old` replaced by `new` once, inside module `cell` only (hrld_x2 keeps hrld_x1's lines)."""
    a = text.index(f"module {cell} (")
    b = text.index("endmodule", a) + len("endmodule")
    assert text[a:b].count(old) == 1, (cell, old)
    return text[:a] + text[a:b].replace(old, new) + text[b:]


def damaged_view(tmp_path: Path, why: str, *edits: tuple[str, str, str]) -> Path:
    """A copy of the committed Verilog view with each (cell, old, new) edit; its first line (the
    header comment) says why instead, so every other line keeps its number."""
    text = VIEW.read_text()
    for cell, old, new in edits:
        text = in_module(text, cell, old, new)
    out = tmp_path / "damaged_keddun_tall.v"
    out.write_text(BUG_V.format(why) + text.split("\n", 1)[1])
    return out


def findings(verilog: Path, libs=(TYP,), cells=None, unmet=UNMET) -> list[str]:
    return specify.check(verilog, list(libs), unmet, cells)[0]


def cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "keddun.specify", *args], cwd=ROOT,
                          capture_output=True, text=True)


def by_cell(found: list[str]) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for f in found:
        cell = f.split(": ")[1]
        out.setdefault(cell, []).append(f)
    return out


# ---------------------------------------------------------------- the committed views

def test_committed_verilog_matches_every_liberty_corner():
    """The sign-off stage's own question: every corner, every cell; the flops are named as not
    checked (UNMET.md dffr-lib), never passed in silence."""
    found, skipped, pairs = specify.check(VIEW, LIBS, UNMET)
    assert skipped == ["dffr_x1", "dffr_x2"]
    assert pairs == 3 * 46
    assert found == [], "\n".join(found)


# each check kind on a real cell that has it: the committed view against the committed Liberty
KINDS = [
    ("inv_1", TYP, {"comb"}, "negative_unate (A -=> Y)"),
    ("and2_1", TYP, {"comb"}, "positive_unate (A => Y)"),
    ("xor2_1", TYP, {"comb"}, "non_unate (A => Y), when arcs and their default"),
    ("mux2_1", SLOW, {"comb"}, "when arcs of S, non_unate default"),
    ("hrld_x1", TYP, {"comb", "edge", "setup", "hold", "width"}, "latch: D -> Q, GATE rising_edge, "
     "setup/hold_falling both D edges, min_pulse_width high"),
    ("tmr_x2", FAST, {"comb", "edge", "setup", "hold", "width"}, "another latch, another corner"),
    ("dffr_x1", DFFR_LIB, {"async", "edge", "setup", "hold", "recovery", "removal", "width"},
     "flop against the hand-written Liberty: clear, CLK rising_edge, setup/hold_rising, "
     "recovery/removal_rising, mpw of CLK high and low and of RESET_B low"),
]


@pytest.mark.parametrize("cell, lib, kinds, what", KINDS, ids=[k[0] for k in KINDS])
def test_each_check_kind_passes_on_the_real_views(cell, lib, kinds, what):
    mods = specify.verilog_modules(VIEW.read_text(), str(VIEW))
    lc = specify.liberty_cells(lib)[cell]
    keys, problems = specify.liberty_entries(lc)
    assert problems == []
    assert {k[0] for k in keys} == kinds, what      # not a vacuous pass: the kinds are there
    assert specify.compare_cell(mods[cell], lc, str(VIEW)) == []


def test_every_latch_has_both_setuphold_edges_and_the_high_width():
    """What the Liberty's tables give (rise_/fall_constraint = D rising/falling, setup/hold_falling
    = the closing GATE edge, an mpw rise_constraint = a high pulse), the keys the views must meet."""
    lcells = specify.liberty_cells(TYP)
    latches = [c for c in lcells if re.fullmatch(r"(hrld|rfc|dice|tmr|hrldf)_x[12]", c)]
    assert len(latches) == 10
    for c in latches:
        keys, _ = specify.liberty_entries(lcells[c])
        assert {k for k in keys if k[0] in ("setup", "hold", "width")} == {
            ("setup", "GATE", "negedge", "D", "posedge"), ("setup", "GATE", "negedge", "D", "negedge"),
            ("hold", "GATE", "negedge", "D", "posedge"), ("hold", "GATE", "negedge", "D", "negedge"),
            ("width", "GATE", "posedge")}, c


# ---------------------------------------------------------------- damaged Verilog copies

DAMAGED = [
    ("path from the wrong pin", "hrld_x1", "(D => Q)", "(GATE => Q)", ["no Liberty arc for (GATE => Q)",
                                                                   "no specify entry (D => Q)"]),
    ("clock edge of the path swapped", "hrld_x1", "(posedge GATE => (Q +: D))", "(negedge GATE => (Q +: D))",
     ["no Liberty arc for (negedge GATE => (Q : data))", "no specify entry (posedge GATE => (Q : data))"]),
    ("clock edge of a $setuphold swapped", "hrld_x1", "$setuphold(negedge GATE, posedge D",
     "$setuphold(posedge GATE, posedge D", ["$setuphold/$setup(posedge GATE, posedge D)",
                                           "no specify entry $setuphold/$hold(negedge GATE, posedge D)"]),
    ("$width edge swapped", "hrld_x1", "$width(posedge GATE", "$width(negedge GATE",
     ["no Liberty arc for $width(negedge GATE)", "no specify entry $width(posedge GATE)"]),
    ("a $setuphold missing", "hrld_x1", "    $setuphold(negedge GATE, negedge D, 0.0, 0.0, notifier);\n", "",
     ["no specify entry $setuphold/$hold(negedge GATE, negedge D)", "$setuphold/$setup(negedge GATE, negedge D)"]),
    ("the $width missing", "hrld_x1", "    $width(posedge GATE, 0.0, 0, notifier);\n", "",
     ["min_pulse_width, related GATE): no specify entry $width(posedge GATE)"]),
    ("an extra path with no Liberty arc (the closing edge)", "hrld_x1", "(posedge GATE => (Q +: D)) = (0.0, 0.0);",
     "(posedge GATE => (Q +: D)) = (0.0, 0.0);\n    (negedge GATE => (Q +: D)) = (0.0, 0.0);",
     ["no Liberty arc for (negedge GATE => (Q : data))"]),
    ("inverted data on the latch's edge path", "hrld_x1", "(Q +: D)", "(Q -: D)",
     ["data polarity '-' but the Liberty's output follows its data with '+'"]),
    ("negative polarity on a positive_unate arc", "and2_1", "(A => Y)", "(A -=> Y)",
     ["polarity '-' but the Liberty arc is positive_unate"]),
    ("polarity dropped from a negative_unate arc", "inv_1", "(A -=> Y)", "(A => Y)",
     ["polarity 'none' but the Liberty arc is negative_unate"]),
    ("polarity stated on a non_unate arc", "xor2_1", "(A => Y)", "(A -=> Y)",
     ["polarity '-' but the Liberty arc is non_unate"]),
    ("a path repeated", "inv_1", "(A -=> Y) = (0.0, 0.0);", "(A -=> Y) = (0.0, 0.0);\n    (A -=> Y) = (0.0, 0.0);",
     ["repeats (A => Y) of line"]),
]


@pytest.mark.parametrize("why, cell, old, new, says", DAMAGED, ids=[d[0] for d in DAMAGED])
def test_damaged_verilog_copy_fails(tmp_path, why, cell, old, new, says):
    bad = damaged_view(tmp_path, why, (cell, old, new))
    found = findings(bad, cells=[cell])
    assert found and all(f": {cell}: " in f for f in found), found
    for s in says:
        assert any(s in f for f in found), (s, found)


def test_dffr_with_d_and_reset_b_exchanged_fails(tmp_path):
    """dffr_x1's specify with D and RESET_B exchanged (the equivalence walk, zero-delay, passes it)
    against the hand-written dffr_x1 Liberty: every entry that names either pin fails."""
    text = VIEW.read_text()
    a = text.index("specify", text.index("module dffr_x1 ("))
    b = text.index("endspecify", a)
    swapped = re.sub(r"\b(D|RESET_B)\b", lambda m: {"D": "RESET_B", "RESET_B": "D"}[m.group(1)], text[a:b])
    bad = tmp_path / "dffr_swapped.v"
    bad.write_text(BUG_V.format("D and RESET_B exchanged in dffr_x1's specify") + text[:a] + swapped + text[b:])
    found = findings(bad, libs=(DFFR_LIB,), cells=["dffr_x1"])
    for s in ["(negedge D => (Q : const))", "$recrem/$recovery(posedge D, posedge CLK)",
              "$width(negedge D)", "$setuphold/$setup(posedge CLK, posedge RESET_B)",
              "data RESET_B but the cell's next_state/data_in is D",
              "no specify entry (negedge RESET_B => (Q : const))"]:
        assert any(s in f for f in found), (s, found)
    # the same unswapped view passes against it (test_each_check_kind_passes_on_the_real_views),
    # and fails against the hand-written Liberty of test_dffr, which holds no timing group at all
    assert findings(VIEW, libs=(DFFR_LIB,), cells=["dffr_x1"]) == []
    assert len(findings(VIEW, libs=(DFFR_NO_ARCS,), cells=["dffr_x1"])) == 8


def test_one_cell_of_many_fails_alone(tmp_path):
    """xor2_1's B path given a polarity in the whole view: xor2_1 fails, every other cell keeps its
    verdict of the committed view."""
    bad = damaged_view(tmp_path, "xor2_1 (B -=> Y) on a non_unate arc", ("xor2_1", "(B => Y)", "(B -=> Y)"))
    found, skipped, pairs = specify.check(bad, [TYP], UNMET)
    before = by_cell(specify.check(VIEW, [TYP], UNMET)[0])
    after = by_cell(found)
    assert pairs == 46 and skipped == ["dffr_x1", "dffr_x2"]
    assert "xor2_1" not in before and len(after["xor2_1"]) == 1
    assert {c: f for c, f in after.items() if c != "xor2_1"} == before


# ---------------------------------------------------------------- damaged Liberty copies

def _group_end(text: str, i: int) -> int:
    depth = 0
    for j in range(text.index("{", i), len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return j
    raise AssertionError("unbalanced group")


def cut_timing(text: str, cell: str, pin: str, related: str, ttype: str) -> str:
    """text without cell/pin's timing group of that related pin and type."""
    a = text.index(f"cell ({cell})")
    end = _group_end(text, a)
    p = text.index(f"pin ({pin})", a)
    i = p
    while True:
        i = text.index("timing () {", i)
        assert i < end, (cell, pin, related, ttype)
        j = _group_end(text, i)
        if f'related_pin : "{related}";' in text[i:j] and f"timing_type : {ttype};" in text[i:j]:
            return text[:text.rindex("\n", 0, i) + 1] + text[j + 2:]
        i = j


@pytest.mark.parametrize("pin, related, ttype, n, says", [
    ("Q", "D", "combinational", 1, "`(D => Q) = (0.0, 0.0)`: no Liberty arc"),
    # the hold group holds both D edges: both $setuphold lines lose their hold arc
    ("D", "GATE", "hold_falling", 2, "`$setuphold(negedge GATE, posedge D, 0.0, 0.0, notifier)`: no Liberty arc "
                                     "for $setuphold/$hold(negedge GATE, posedge D)"),
    ("GATE", "GATE", "min_pulse_width", 1, "`$width(posedge GATE, 0.0, 0, notifier)`: no Liberty arc"),
])
def test_liberty_arc_removed_fails(tmp_path, pin, related, ttype, n, says):
    """A copy of the slow corner without one of hrld_x1's arcs: its specify entry has no arc left.
    Only that corner's file is damaged, so every corner is read."""
    bad = tmp_path / SLOW.name
    bad.write_text(BUG_LIB.format(f"hrld_x1 {pin} {ttype} removed") + cut_timing(
        SLOW.read_text(), "hrld_x1", pin, related, ttype))
    found = findings(VIEW, libs=(TYP, bad, FAST), cells=["hrld_x1"])
    assert len(found) == n and all(f.startswith(f"{bad}: hrld_x1: ") for f in found), found
    assert says in found[0], found


def test_liberty_with_a_timing_type_the_check_does_not_know_fails(tmp_path):
    text = TYP.read_text()
    a = text.index("timing_type : min_pulse_width;", text.index("cell (hrld_x1)"))
    bad = tmp_path / TYP.name
    bad.write_text(BUG_LIB.format("hrld_x1's mpw group retyped") + text[:a] + "timing_type : minimum_period;"
                   + text[a + len("timing_type : min_pulse_width;"):])
    found = findings(VIEW, libs=(bad,), cells=["hrld_x1"])
    assert any("timing_type minimum_period has no specify counterpart" in f for f in found), found


# ---------------------------------------------------------------- cells on one side only

def test_cell_left_out_of_the_liberty_fails_unless_unmet_names_it(tmp_path):
    row = next(l for l in UNMET.read_text().splitlines() if l.startswith("| dffr-lib |"))
    assert "dffr_x1" in row and "dffr_x2" in row
    # the row without the flops' names, then without the row: both flops fail
    for why, new in (("dffr-lib names no flop", re.sub(r"\bdffr_x[12]\b", "the flop", row)), ("no dffr-lib row", "")):
        un = tmp_path / "UNMET.md"
        un.write_text(UNMET.read_text().replace(row + "\n", new + "\n" if new else ""))
        found = [f for f in findings(VIEW, unmet=un) if "with no Liberty cell" in f]
        assert [f.split(": ")[1] for f in found] == ["dffr_x1", "dffr_x2"], (why, found)


def test_renamed_module_fails_both_ways(tmp_path):
    bad = tmp_path / "renamed.v"
    bad.write_text(BUG_V.format("inv_1 renamed inv_9") + VIEW.read_text().replace("module inv_1 (", "module inv_9 ("))
    found = findings(bad)
    assert any("inv_9: Verilog module" in f and "no Liberty cell" in f for f in found), found
    assert any("inv_1: a Liberty cell with no Verilog module" in f for f in found), found


def test_cli_names_the_cells_not_checked():
    r = cli()
    assert "not checked (UNMET.md dffr-lib: not in the Liberty): dffr_x1 dffr_x2" in r.stdout
    assert "not checked: dffr_x1 dffr_x2" in r.stderr


def test_cli_passes_a_matching_pair():
    r = cli("--lib", str(DFFR_LIB), "--cells", "dffr_x1")
    assert r.returncode == 0 and r.stdout == "", r.stdout + r.stderr


# ---------------------------------------------------------------- inputs that cannot be read: one-line errors

def _garbled(tmp_path, why, old, new, cell="hrld_x1") -> Path:
    return damaged_view(tmp_path, why, (cell, old, new))


def _cut_lib(tmp_path) -> Path:
    """The typ corner cut off in the middle of a group."""
    out = tmp_path / TYP.name
    out.write_text(BUG_LIB.format("cut off after 40000 characters") + TYP.read_text()[:40000])
    return out


@pytest.mark.parametrize("make, says", [
    (lambda t: ["--verilog", str(t / "none.v")], "Verilog file missing"),
    (lambda t: ["--lib", str(t / "none.lib")], "Liberty file missing"),
    (lambda t: ["--unmet", str(t / "none.md")], "unmet-figures list missing"),
    (lambda t: ["--lib", str(_cut_lib(t))], "Liberty does not parse"),
    (lambda t: ["--verilog", str(_garbled(t, "an unknown check", "$width(posedge GATE, 0.0, 0, notifier);",
                                          "$period(posedge GATE, 0.0, notifier);"))],
     "unrecognised specify statement: $period(posedge GATE, 0.0, notifier)"),
    (lambda t: ["--verilog", str(_garbled(t, "a conditional path", "(D => Q) = (0.0, 0.0);",
                                          "if (GATE) (D => Q) = (0.0, 0.0);"))], "conditional path (if/ifnone)"),
    (lambda t: ["--verilog", str(_garbled(t, "a path without its delay", "(D => Q) = (0.0, 0.0);", "(D => Q);"))],
     "unrecognised specify statement: (D => Q)"),
    (lambda t: ["--verilog", str(_garbled(t, "a $setuphold without its hold limit",
                                          "$setuphold(negedge GATE, posedge D, 0.0, 0.0, notifier);",
                                          "$setuphold(negedge GATE, posedge D, 0.0);"))], "$setuphold needs 4 arguments"),
    (lambda t: ["--verilog", str(_garbled(t, "endspecify lost", "  endspecify\n", ""))],
     "hrld_x1: specify block not closed before endmodule"),
    (lambda t: ["--verilog", str(_garbled(t, "endmodule lost", "endmodule", "", cell="xor2_1"))],
     "module inside module xor2_1"),
    (lambda t: ["--verilog", str(_garbled(t, "a ';' lost", "(D => Q) = (0.0, 0.0);", "(D => Q) = (0.0, 0.0)"))],
     "unrecognised specify statement: (D => Q) = (0.0, 0.0) (posedge GATE => (Q +: D))"),
    (lambda t: ["--verilog", str(_garbled(t, "two specify blocks", "(D => Q) = (0.0, 0.0);",
                                          "(D => Q) = (0.0, 0.0);\n  endspecify\n  specify"))],
     "hrld_x1: a second specify block"),
], ids=["no-verilog", "no-lib", "no-unmet", "lib-cut", "period", "if", "no-delay", "short-setuphold",
        "no-endspecify", "no-endmodule", "no-semicolon", "two-specify"])
def test_unreadable_input_is_a_one_line_error(tmp_path, make, says):
    r = cli(*make(tmp_path))
    assert r.returncode == 2 and r.stdout == "", r.stdout + r.stderr
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("keddun specify: error: ") and says in r.stderr, r.stderr


def test_statement_without_semicolon_is_an_error():
    with pytest.raises(KeddunError, match="without ';'"):
        specify.verilog_modules("module m (A, Y);\n specify\n (A => Y) = (0.0, 0.0)\n endspecify\nendmodule\n", "x.v")


# ---------------------------------------------------------------- the kit's own pair

def test_kit_dlhq_and_dfrbp_differ_only_where_the_kit_writes_more():
    """The kit's sg13g2_stdcell Verilog and typ Liberty, read where they lie. Its style (both edges
    of every edge path, (posedge D => (Q : D)) for a combinational one, no polarity) is read; what
    differs, each for a reason of the kit's own files:
    - a closing/falling clock edge path for every edge arc (dlhq_1 negedge GATE, dfrbp_1 negedge
      CLK onto Q and Q_N): the Liberty has rising_edge arcs only, so SDF annotates nothing there;
    - dfrbp_1's Q_N reset path carries data 1'b0 where its Liberty arc is a preset (Q_N goes to 1).
    Everything else matches: D -> Q, both $setuphold edges, $recrem, $width of each edge, clear."""
    v = KIT / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    lib = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    found = findings(v, libs=(lib,), cells=["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
    got = sorted(f.split(f"{lib}: ")[1].split(": ", 1)[0] + " " + f.split("`")[1] for f in found)
    assert got == ["sg13g2_dfrbp_1 (negedge CLK => (Q : D)) = (0.0,0.0)",
                   "sg13g2_dfrbp_1 (negedge CLK => (Q_N : D)) = (0.0,0.0)",
                   "sg13g2_dfrbp_1 (negedge RESET_B => (Q_N :1'b0)) = (0.0,0.0)",
                   "sg13g2_dlhq_1 (negedge GATE => (Q : D)) = (0.0,0.0)"], found
    assert any("value 1'b0 but the Liberty arc drives the output to 1" in f for f in found)


# ---------------------------------------------------------------- the sign-off stage

def test_signoff_stage_runs_the_check_on_the_clone(tmp_path):
    """The stage reads the clone's verilog/, lib/ and UNMET.md: a clone whose view has a path
    from the wrong pin fails it, and so does one with a Liberty corner missing."""
    names = [n for n, _, _ in pick(stage_list(1, lambda n, c: (True, ""), ["inv_1"]), STAGE)]
    assert names == [STAGE]
    for sub in ("cells", "lib"):
        (tmp_path / sub).symlink_to(ROOT / sub)
    (tmp_path / "UNMET.md").write_text(UNMET.read_text())
    (tmp_path / "verilog").mkdir()
    bad = damaged_view(tmp_path, "path from the wrong pin", ("inv_1", "(A -=> Y)", "(Y -=> Y)"))
    (tmp_path / "verilog/keddun_tall.v").write_text(bad.read_text())
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    cmd = [sys.executable, "-m", "keddun.signoff", "-j", "1", "--only", STAGE]
    r = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, env=env)
    row = next(l for l in r.stdout.splitlines() if l.startswith(f"| {STAGE}"))
    assert r.returncode == 1 and "FAIL" in row, r.stdout + r.stderr
    assert "inv_1: line" in (tmp_path / "build/signoff/specify.log").read_text()
    # a corner's Liberty missing: the check cannot run, the stage fails
    (tmp_path / "lib").unlink()
    (tmp_path / "lib").mkdir()
    for p in (TYP, FAST):
        (tmp_path / "lib" / p.name).symlink_to(p)
    r = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, env=env)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"{SLOW.name}: Liberty file missing" in (tmp_path / "build/signoff/specify.log").read_text()
