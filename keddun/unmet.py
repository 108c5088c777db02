"""The one unmet-figures list (UNMET.md): every goal of an open issue not yet met, one row each.

CI prints it at the end of every run; `make release` tags a version only when it holds no row.
A row is: id | issue | what | goal | measured now | command. The id is a short slug that other
files may name; the command is what a reader runs to measure the figure again.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import KeddunError

COLUMNS = ("id", "issue", "what", "goal", "measured now", "command")
DEFAULT = Path("UNMET.md")


@dataclass(frozen=True)
class Row:
    id: str
    issue: str
    what: str
    goal: str
    measured: str
    command: str


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read(path: Path = DEFAULT) -> list[Row]:
    """Every row of the table; a malformed table is a one-line error, never a silent empty list."""
    path = Path(path)
    if not path.is_file():
        raise KeddunError(f"unmet-figures list missing: {path}")
    lines = [l for l in path.read_text().splitlines() if l.lstrip().startswith("|")]
    if len(lines) < 2 or tuple(_cells(lines[0])) != COLUMNS:
        raise KeddunError(f"{path}: table header must be | {' | '.join(COLUMNS)} |")
    if not re.fullmatch(r"[\s|:-]+", lines[1]):
        raise KeddunError(f"{path}: second table line must be the |---| separator")
    rows, seen = [], set()
    for n, line in enumerate(lines[2:], 3):
        c = _cells(line)
        if len(c) != len(COLUMNS) or not all(c):
            raise KeddunError(f"{path}: table row {n} needs {len(COLUMNS)} non-empty cells: {line.strip()[:80]}")
        if not re.fullmatch(r"[a-z0-9][a-z0-9_.-]*", c[0]) or c[0] in seen:
            raise KeddunError(f"{path}: row {n}: id '{c[0]}' must be a unique lower-case slug")
        if not re.fullmatch(r"#\d+", c[1]):
            raise KeddunError(f"{path}: row {n}: issue must read #N, not '{c[1]}'")
        seen.add(c[0])
        rows.append(Row(*c))
    return rows


def summary(rows: list[Row]) -> str:
    if not rows:
        return "unmet figures: none\n"
    out = [f"unmet figures: {len(rows)} row(s) (UNMET.md)"]
    for r in rows:
        out.append(f"  {r.id} [{r.issue}] {r.what}: goal {r.goal}; now {r.measured}  ($ {r.command})")
    return "\n".join(out) + "\n"


def release(rows: list[Row], version: str, tag: bool = True) -> int:
    """Tag vVERSION only when no figure is unmet; otherwise name the rows that hold it."""
    if rows:
        print(f"release: refused, {len(rows)} unmet figure(s) hold it: "
              + ", ".join(r.id for r in rows), file=sys.stderr)
        return 1
    if tag:
        subprocess.run(["git", "tag", "-a", f"v{version}", "-m", f"keddun {version}"], check=True)
    # a dry run says what it would do, never that it tagged
    print(f"release: {'tagged' if tag else 'would tag'} v{version}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keddun.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=str(DEFAULT))
    ap.add_argument("--release", metavar="VERSION", help="tag vVERSION if the list is empty, else refuse")
    ap.add_argument("--dry-run", action="store_true", help="with --release: say what would happen, tag nothing")
    a = ap.parse_args(argv)
    try:
        rows = read(Path(a.file))
    except KeddunError as e:
        print(f"keddun unmet: error: {e}", file=sys.stderr)
        return 2
    if a.release:
        return release(rows, a.release, tag=not a.dry_run)
    sys.stdout.write(summary(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
