"""Reference documents are cited by title and section ("the HRLD paper, Fig. 2", "the QNU-tolerant
latch paper, Fig. 2(a)"), never by the name they were handed over under: no tracked file may
name a reference document's file or cite it as a numbered seed. The patterns are assembled from
pieces so that this file does not match them itself."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SEED = "se" + "ed"
FILES = ["-".join(("hrld", "dnu", "recovery", "latch")) + ".txt",
         "-".join(("qnu", "tolerant", "d", "latch")) + ".txt"]
PATTERN = re.compile(rf"\b{SEED}[ _-]?\d{{3}}|" + "|".join(re.escape(f) for f in FILES), re.I)


def offenders(files: dict[str, str]) -> list[str]:
    """'path:line: text' of every line that cites a document by file name or seed number."""
    return [f"{path}:{n}: {line.strip()[:100]}" for path, text in files.items()
            for n, line in enumerate(text.splitlines(), 1) if PATTERN.search(line)]


def tracked() -> dict[str, str]:
    """Every file git tracks in this clone, by path (a tracked file that cannot be read fails)."""
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"git ls-files failed: {r.stderr}"
    paths = [p for p in r.stdout.split("\0") if p]
    assert len(paths) > 100, f"git ls-files listed only {len(paths)} files"
    return {p: (ROOT / p).read_bytes().decode("utf-8", errors="replace") for p in paths}


def test_no_tracked_file_cites_a_document_by_seed_or_file_name():
    files = tracked()
    assert "README.md" in files and "cells/hrld.sp" in files
    assert offenders(files) == []
    # this file too, tracked or not yet
    assert offenders({"tests/test_citations.py": Path(__file__).read_text()}) == []


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("(the HRLD paper, Fig. 2)", f"({SEED} 000, Fig. 2)", 1),
    lambda t: t.replace("(the HRLD paper, Fig. 2)", f"({SEED.capitalize()} 000, Fig. 2)", 1),
    lambda t: t.replace("(the HRLD paper, Fig. 2)", f"({SEED}_001)", 1),
    lambda t: t.replace("(the HRLD paper, Fig. 2)", f"(see {FILES[0]})", 1),
    lambda t: t.replace("(the HRLD paper, Fig. 2)", f"(see seeds/{FILES[1].upper()})", 1),
])
def test_a_damaged_copy_citing_a_seed_is_caught(damage):
    """Damaged copies of cells/hrld.sp, each with one citation by seed number or file name."""
    path = "cells/hrld.sp"
    good = (ROOT / path).read_text()
    bad = damage(good)
    assert bad != good, "the damage did not apply"
    found = offenders({path: bad})
    assert len(found) == 1 and found[0].startswith(f"{path}:"), found


def test_the_pattern_does_not_catch_other_seeds():
    """A random seed ("a seed 50 ps early", "seed=15") is not a citation."""
    assert offenders({"x": f"a {SEED} 50 ps early\n{SEED}=15\n{SEED}s: 1234\n"}) == []
