"""The Liberty manifest (lib/manifest.tsv): what each cell-corner of lib/ was made from, and a
hash of its own Liberty text, so that CI proves the committed Liberty without regenerating it.

One row per corner and cell. Its fingerprint is a hash over five parts, each also kept in its own
column so that a mismatch names what moved:
- netlist: the extracted netlist the characteriser simulated (build/cells/NAME/NAME.pex.spice as
  built), in a canonical form: the text the bench loads (spice.deck_cell_text), comment lines
  dropped, continuation lines joined, blanks collapsed, the .subckt ports sorted (the bench
  connects them by name, and two extractions of one GDS list them in different orders), every
  number read as ngspice reads it and written with the 6 significant digits klayout-pex writes;
- cell: the cell's bench description (characterize.Cell: pins, arcs, leakage states, function,
  the note written into its group), its catalog family but its doc line, its width (the area
  written) and, for a latch, the storage nodes whose write is checked;
- code: the characteriser's sources (keddun/characterize.py, liberty.py, spice.py) as parsed
  code (docstrings and comments do not count, every constant does) and numpy's version; what
  it reads through other modules is hashed as read (the storage nodes, the model files, the
  .spiceinit, the cell descriptions), so an edit elsewhere in keddun/ moves no fingerprint;
- kit: the kit's MOS model files (cornerMOSlv.lib and every file it includes), the OSDI models
  and the .spiceinit the benches load, the libngspice binary, the corner definitions and the
  kit Liberty's index values (the tables' grid). Every corner's text depends on the slow
  corner's too (max_capacitance), so one kit part serves all corners;
- corner: the corner's name, model section, supply and temperature.
The `liberty` column is the hash of the cell's group (`  cell (NAME) { ... }`) in that corner's
file; a `(library)` row per corner holds the hash of everything outside the cell groups.

`python -m keddun.manifest write DIR` writes DIR/manifest.tsv for the Liberty files in DIR (the
Makefile runs it right after `keddun lib`); `check DIR` (sign-off) recomputes every fingerprint
from this clone's build, regenerates each cell whose fingerprint differs and the determinism
sample (SAMPLE, every corner, on every run), compares them with the committed text, and checks
every other cell's committed text against its recorded hash (a hand edit fails).
"""
from __future__ import annotations

import argparse
import ast
import hashlib
import re
import subprocess
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy

from . import KeddunError, catalog, characterize, kit, liberty, spice

NAME = "manifest.tsv"
COLUMNS = ("corner", "cell", "netlist", "cell_in", "code", "kit", "fingerprint", "liberty")
LIBRARY = "(library)"     # the row of a corner's text outside its cell groups
NONE = "-"                # a part a row does not have (a physical cell has no netlist)
HASH_LEN = 16             # hex digits kept of each sha256: 64 bits, no accidental collision here
# One cell per family, regenerated at every corner on every CI run whatever the fingerprints
# say: the proof that the same inputs still give the committed text (dffr_x1 joins once the
# flip-flops are in lib/, UNMET.md dffr-lib)
SAMPLE = ("inv_1", "mux2_1", "hrld_x1", "dice_x1")
CODE = ("characterize", "liberty", "spice")
ROOT = Path(__file__).resolve().parent.parent


def _h(*parts: str) -> str:
    d = hashlib.sha256()
    for p in parts:
        d.update(p.encode())
        d.update(b"\0")
    return d.hexdigest()[:HASH_LEN]


def _file_h(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:HASH_LEN]


# ---------------------------------------------------------------- canonical netlist
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def _number(tok: str) -> str:
    """A SPICE value as ngspice reads it (suffix, trailing unit letters ignored), written with
    6 significant digits; any other token unchanged."""
    m = _VALUE.match(tok)
    if not m:
        return tok
    return f"{float(m.group(1)) * _SUFFIX.get(m.group(2) or '', 1.0):.6g}"


def _token(tok: str) -> str:
    """A token with its value (alone, or after `name=`) written as _number does."""
    key, eq, val = tok.partition("=")
    return f"{key}={_number(val)}" if eq else _number(tok)


def canonical_netlist(text: str) -> str:
    """The text the benches load, in the canonical form described in the module docstring."""
    lines: list[str] = []
    for raw in spice.deck_cell_text(text).splitlines():
        s = raw.strip().lower()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
            continue
        lines.append(s)
    out = []
    for ln in lines:
        toks = ln.split()
        if toks[0] == ".subckt":
            pins = sorted(t for t in toks[2:] if "=" not in t)
            toks = toks[:2] + pins + [t for t in toks[2:] if "=" in t]
        out.append(" ".join(_token(t) for t in toks))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the parts
def code_part() -> str:
    """The characteriser's modules as parsed code (docstrings dropped, comments never parsed)."""
    chunks = []
    for mod in CODE:
        tree = ast.parse((ROOT / "keddun" / f"{mod}.py").read_text())
        for node in ast.walk(tree):
            body = getattr(node, "body", None)
            if (isinstance(body, list) and body and isinstance(body[0], ast.Expr)
                    and isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str)):
                node.body = body[1:] or [ast.Pass()]
        chunks.append(f"{mod}\n{ast.dump(tree, annotate_fields=False)}")
    return _h(*chunks, f"numpy {numpy.__version__}")


def _named_files(text: str) -> list[str]:
    """Files a model file names: `.include FILE`, `.lib FILE SECTION` (a `.lib SECTION` line
    alone opens a section of this file)."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and (t[0].lower() in (".include", ".inc") or (t[0].lower() == ".lib" and len(t) >= 3)):
            out.append(t[1].strip("'\""))
    return out


def model_files(pdk_root=None) -> list[Path]:
    """cornerMOSlv.lib and every file it includes, recursively, in the order first named."""
    first = kit.kit_path(spice.MOS_LIB, pdk_root)
    seen, todo = [], [first]
    while todo:
        f = todo.pop(0)
        if f in seen:
            continue
        if not f.exists():
            raise KeddunError(f"model file {f} (named by {seen[-1] if seen else 'spice.MOS_LIB'}) missing")
        seen.append(f)
        for name in _named_files(f.read_text(errors="replace")):
            p = Path(name)
            todo.append(p if p.is_absolute() else f.parent / p)
    return seen


def _libngspice() -> Path:
    """The libngspice the benches load (spice.Session: the loader's libngspice.so)."""
    import ctypes
    ctypes.CDLL("libngspice.so")
    for line in Path("/proc/self/maps").read_text().splitlines():
        if "libngspice" in line and "/" in line:
            return Path(line[line.index("/"):].strip())
    raise KeddunError("libngspice.so loaded but not found in /proc/self/maps")


def kit_part(pdk_root=None) -> str:
    init = spice.spiceinit_text(pdk_root)
    root = str(kit.kit_dir(pdk_root).parent)
    osdi = [Path(p.replace("$PDK_ROOT", root).replace("$PDK", kit.PDK))
            for p in re.findall(r"^\s*osdi\s+'([^']+)'", init, re.M)]
    if not osdi:
        raise KeddunError("the kit's .spiceinit names no OSDI model")
    files = model_files(pdk_root) + osdi + [_libngspice()]
    grid = characterize.kit_grid(pdk_root)
    return _h(init, repr(sorted(spice.CORNERS.items())), repr(sorted(grid.items())),
              *[f"{f.name} {_file_h(f)}" for f in files])


def cell_part(c, root: Path, netlist) -> str:
    # the family's doc line is documentation (Verilog comment, datasheet), never read by the
    # characteriser: a reworded doc must not call for a new Liberty
    fam = replace(catalog.family_of(c.name), doc="")
    width = characterize.cell_width(root, c, netlist)
    store = characterize.latch_storage(c, root, netlist) if c.kind == "latch" else []
    desc = repr({f.name: getattr(c, f.name) for f in fields(c)})
    return _h(desc, repr(fam), repr(width), repr(store))


@dataclass
class Row:
    corner: str
    cell: str
    netlist: str
    cell_in: str
    code: str
    kit: str
    fingerprint: str
    liberty: str

    def line(self) -> str:
        return "\t".join(getattr(self, k) for k in COLUMNS)


def fingerprints(names, corners, root: Path, code: str, kit_h: str, build: str = "build") -> dict:
    """{(corner, cell): Row without its liberty hash} of every named cell, from this build; code
    and kit_h: code_part() and kit_part(), the same for every row."""
    table = characterize.cell_table()
    out = {}
    for n in names:
        c = table[n]
        net = None if c.kind == "phys" else characterize.netlist_for(root, c, {}, True, build)
        net_h = NONE if net is None else _h(canonical_netlist((root / net).read_text()))
        cell_h = cell_part(c, root, None if net is None else root / net)
        for co in corners:
            corner_h = _h(repr(characterize.CORNERS[co]))
            out[(co, n)] = Row(co, n, net_h, cell_h, code, kit_h,
                               _h(net_h, cell_h, code, kit_h, corner_h), "")
    return out


# ---------------------------------------------------------------- Liberty text
_GROUP = re.compile(r"^  cell \((\S+)\) \{$", re.M)


def split_library(text: str) -> tuple[str, dict[str, str]]:
    """(everything outside the cell groups, {cell: its group text}) of one Liberty file."""
    outside, groups, i = [], {}, 0
    for m in _GROUP.finditer(text):
        end = text.find("\n  }\n", m.start())
        if end < 0:
            raise KeddunError(f"cell ({m.group(1)}) group is not closed")
        outside.append(text[i:m.start()])
        if m.group(1) in groups:
            raise KeddunError(f"cell ({m.group(1)}) twice")
        groups[m.group(1)] = text[m.start():end + 5]
        i = end + 5
    outside.append(text[i:])
    return "".join(outside), groups


def lib_path(lib_dir, corner: str) -> Path:
    return Path(lib_dir) / f"{characterize.LIB_NAME[corner]}.lib"


def library_fingerprint(code: str, kit_h: str, corner: str, names) -> str:
    """The text outside the cell groups: the header (its netlist list) and library attributes."""
    return _h(code, kit_h, repr(characterize.CORNERS[corner]), repr(list(names)))


def rows_for(lib_dir, root: Path, build="build", pdk_root=None) -> list[Row]:
    """The manifest of the Liberty files in lib_dir, from this build (every corner file there)."""
    texts = {co: split_library(lib_path(lib_dir, co).read_text())
             for co in characterize.CORNERS if lib_path(lib_dir, co).exists()}
    if not texts:
        raise KeddunError(f"{lib_dir}: no Liberty file of any corner")
    code, kit_h = code_part(), kit_part(pdk_root)
    names = list(dict.fromkeys(n for _, groups in texts.values() for n in groups))
    fp = fingerprints(names, list(texts), root, code, kit_h, build)
    rows = []
    for co, (head, groups) in texts.items():
        rows.append(Row(co, LIBRARY, NONE, NONE, code, kit_h,
                        library_fingerprint(code, kit_h, co, groups), _h(head)))
        for n, g in groups.items():
            r = fp[(co, n)]
            r.liberty = _h(g)
            rows.append(r)
    return rows


HEADER = ("# Keddun Liberty manifest: written by `python -m keddun.manifest write` after `keddun lib`, "
          "checked by `python -m keddun.manifest check` (keddun/manifest.py says what each column "
          "hashes); never edited by hand\n" + "\t".join(COLUMNS) + "\n")


def write(lib_dir, root: Path, build="build", pdk_root=None) -> Path:
    rows = rows_for(lib_dir, root, build, pdk_root)
    out = Path(lib_dir) / NAME
    kit.atomic_write(out, HEADER + "".join(r.line() + "\n" for r in rows))
    return out


_HEX = re.compile(rf"^[0-9a-f]{{{HASH_LEN}}}$")


def read(path: Path) -> tuple[dict, list[str]]:
    """({(corner, cell): Row}, problems): every line that is not a well-formed row is a problem."""
    if not path.exists():
        return {}, [f"{path}: missing"]
    lines = path.read_text().splitlines()
    head = HEADER.splitlines()
    probs = [] if lines[:2] == head else [f"{path}: header is not the manifest's"]
    rows: dict = {}
    for k, ln in enumerate(lines[2:], 3):
        f = ln.split("\t")
        ok = (len(f) == len(COLUMNS) and f[0] in characterize.CORNERS and f[1]
              and all(_HEX.match(x) or (x == NONE and i in (2, 3)) for i, x in enumerate(f[2:], 2)))
        if not ok:
            probs.append(f"{path}:{k}: not a manifest row: '{ln[:80]}'")
            continue
        r = Row(*f)
        if (r.corner, r.cell) in rows:
            probs.append(f"{path}:{k}: {r.corner} {r.cell} listed twice")
        rows[(r.corner, r.cell)] = r
    return rows, probs


# ---------------------------------------------------------------- the check
def expected_cells() -> list[str]:
    """Every cell the characteriser writes into a full library (characterize.cell_table)."""
    return list(characterize.cell_table())


def _moved(old: Row, new: Row) -> str:
    parts = [k for k in ("netlist", "cell_in", "code", "kit") if getattr(old, k) != getattr(new, k)]
    return ", ".join(parts) or "corner"


def verify(lib_dir, root: Path, build="build", pdk_root=None) -> tuple[list[str], list[str], list[str]]:
    """(problems, cells to regenerate because their fingerprint moved, notes), without simulating:
    every row present and well formed, every fingerprint equal to this build's, every committed
    cell group and library header equal to its recorded hash."""
    lib_dir = Path(lib_dir)
    rows, probs = read(lib_dir / NAME)
    want = expected_cells()
    texts = {}
    for co in characterize.CORNERS:
        f = lib_path(lib_dir, co)
        if not f.exists():
            probs.append(f"{f}: missing")
            continue
        try:
            texts[co] = split_library(f.read_text())
        except KeddunError as e:
            probs.append(f"{f}: {e}")
    code, kit_h = code_part(), kit_part(pdk_root)
    fresh = fingerprints(want, list(texts), root, code, kit_h, build)
    stale, notes = set(), []
    for co, (head, groups) in texts.items():
        if list(groups) != want:
            miss = [n for n in want if n not in groups]
            extra = [n for n in groups if n not in want]
            probs.append(f"{co}: the Liberty's cells are not the library's"
                         + (f"; missing {' '.join(miss)}" if miss else "")
                         + (f"; not in the library {' '.join(extra)}" if extra else "")
                         + ("" if miss or extra else "; order differs"))
        lib_row = rows.get((co, LIBRARY))
        if lib_row is None:
            probs.append(f"{co} {LIBRARY}: no manifest row")
        else:
            if lib_row.fingerprint != library_fingerprint(code, kit_h, co, groups):
                probs.append(f"{co} {LIBRARY}: fingerprint differs from this build's (code, kit or "
                             f"cell list moved): run make lib")
            if lib_row.liberty != _h(head):
                probs.append(f"{co} {LIBRARY}: the text outside the cell groups differs from its "
                             f"recorded hash (edited by hand?)")
        for n in want:
            r, f = rows.get((co, n)), fresh[(co, n)]
            if r is None:
                probs.append(f"{co} {n}: no manifest row")
                stale.add(n)
            elif r.fingerprint != f.fingerprint:
                probs.append(f"{co} {n}: fingerprint differs from this build's ({_moved(r, f)} "
                             f"moved): the committed Liberty was not made from these inputs; run make lib")
                stale.add(n)
            elif n in groups and r.liberty != _h(groups[n]):
                probs.append(f"{co} {n}: Liberty text differs from its recorded hash (edited by hand?)")
    extra = [k for k in rows if k[1] != LIBRARY and (k[0] not in texts or k[1] not in want)]
    probs += [f"{co} {n}: manifest row for a cell-corner the library does not have" for co, n in extra]
    notes.append(f"{len(want)} cells x {len(texts)} corners fingerprinted; {len(stale)} moved")
    return probs, sorted(stale, key=want.index), notes


def regenerate(cells, lib_dir, out, build="build", jobs=2) -> None:
    """`keddun lib` on the extracted netlists of `cells`, every corner, seeded from lib_dir, into out."""
    cmd = [sys.executable, "-m", "keddun", "lib", "--extracted", "--cells", *cells, "--seed",
           str(lib_dir), "--out", str(out), "--jobs", str(jobs), "--build", str(build)]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = Path(out) / "regenerate.log"
    kit.atomic_write(log, p.stdout)
    if p.returncode != 0:
        tail = p.stdout.strip().splitlines()[-1:] or ["no output"]
        raise KeddunError(f"keddun lib exit {p.returncode} ({log}): {tail[0]}")


# A regenerated cell group against the committed one. Measured: the determinism sample
# regenerated unseeded on 2 workers and seeded from another library on 5 gave byte-identical
# text (every search probe on the 6 ps grid, one thread per ngspice). The tolerance allows only
# what another CPU's last-bit arithmetic could move: one unit of the 6 printed digits, and for a
# timing check one step of its 6 ps search grid (a run right at its edge may flip).
REGEN_RTOL = 1e-5
REGEN_ATOL = 1e-6                     # file units (ns, pF, pJ, pW, uA)
REGEN_ATOL_TABLES = {k: characterize.CHECK_TOL * 1e9 + 1e-6 for k in ("rise_constraint", "fall_constraint")}


def compare_group(old: str, new: str) -> list[str]:
    """[] when equal within REGEN_*; else liberty.compare's messages (structure or values)."""
    if old == new:
        return []
    return liberty.compare(old, new, REGEN_RTOL, REGEN_ATOL, REGEN_ATOL_TABLES)


def compare_regenerated(cells, lib_dir, out) -> tuple[list[str], list[str]]:
    """(problems, notes): each regenerated cell group against the committed one (compare_group);
    how many were byte-identical goes into the notes."""
    probs, notes, same, n = [], [], 0, 0
    for co in characterize.CORNERS:
        _, old = split_library(lib_path(lib_dir, co).read_text())
        f = lib_path(out, co)
        if not f.exists():
            probs.append(f"{co}: regenerated {f} missing")
            continue
        _, new = split_library(f.read_text())
        for c in cells:
            if c not in new:
                probs.append(f"{co} {c}: not in the regenerated {f}")
                continue
            if c not in old:
                probs.append(f"{co} {c}: regenerated, but the committed Liberty has no such cell")
                continue
            n += 1
            same += old[c] == new[c]
            probs += [f"{co} {c}: regenerated differs: {m}" for m in compare_group(old[c], new[c])]
    notes.append(f"{n} cell-corners regenerated ({', '.join(cells)}), {same} byte-identical to the committed text")
    return probs, notes


def check(lib_dir, root: Path, build="build", out="build/lib_check", jobs=2, sample=SAMPLE,
          pdk_root=None) -> tuple[list[str], list[str]]:
    probs, stale, notes = verify(lib_dir, root, build, pdk_root)
    regen = list(dict.fromkeys([*stale, *sample]))
    if regen:
        regenerate(regen, lib_dir, out, build, jobs)
        p, n = compare_regenerated(regen, lib_dir, out)
        probs += p
        notes += n
    return probs, notes


def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("action", choices=("write", "check"),
                   help="write: DIR/manifest.tsv for the Liberty in DIR from this build; check: the "
                        "committed Liberty in DIR against this build (exit 1 on any problem)")
    p.add_argument("lib_dir", help="directory of the Liberty files (lib, or build/views/lib)")
    p.add_argument("--build", default="build")
    p.add_argument("--out", default="build/lib_check", help="check: where regenerated cells go")
    p.add_argument("--jobs", "-j", type=int, default=2)
    p.add_argument("--sample", default=",".join(SAMPLE),
                   help="check: cells regenerated at every corner whatever their fingerprint")
    p.add_argument("--pdk-root")


def run(args) -> int:
    root = Path.cwd()
    if args.action == "write":
        print(f"wrote {write(args.lib_dir, root, args.build, args.pdk_root)}")
        return 0
    sample = [s for s in args.sample.split(",") if s]
    probs, notes = check(args.lib_dir, root, args.build, args.out, args.jobs, sample, args.pdk_root)
    for m in notes:
        print(f"manifest: {m}")
    for m in probs:
        print(f"manifest: FAIL {m}")
    print(f"manifest: {args.lib_dir}: {'FAIL, ' + str(len(probs)) + ' problem(s)' if probs else 'every cell-corner proved'}")
    return 1 if probs else 0


def main(argv=None) -> int:
    from .cli import module_main
    return module_main("manifest", argv)


if __name__ == "__main__":
    sys.exit(main())
