"""`keddun` on PATH from a fresh clone: the README's set-up section states the one line that puts
it there; this runs that line, as written, in bash in the repo root, then `keddun --version` and
`keddun cell --help` (CI runs the tests in a fresh clone after `make`, so this is that clone's
check). The ambient PATH is stripped of every `keddun` first, so only the README's line can find
it."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SECTION = "## Set-up on a fresh machine"
PATH_LINE = re.compile(r"^(export PATH=.*\.venv/bin|source \.venv/bin/activate\b)")


def path_line(readme: str) -> str:
    """The one line of the README's set-up section, inside a ``` block, that puts .venv/bin on
    PATH; none or more than one is a failure."""
    start = readme.find(f"\n{SECTION}\n")
    assert start >= 0, f"README has no '{SECTION}' section"
    end = readme.find("\n## ", start + 1)
    body = readme[start:end if end > 0 else len(readme)]
    blocks = re.findall(r"^```[^\n]*\n(.*?)^```", body, re.S | re.M)
    lines = [ln.strip() for b in blocks for ln in b.splitlines() if PATH_LINE.match(ln.strip())]
    assert len(lines) == 1, f"the set-up section must state one PATH line in a code block, found {lines}"
    return lines[0]


def bare_env() -> dict:
    """The environment with every PATH directory that holds a `keddun` removed."""
    env = dict(os.environ)
    env["PATH"] = os.pathsep.join(d for d in env.get("PATH", "").split(os.pathsep)
                                  if d and not Path(d, "keddun").exists())
    env.pop("VIRTUAL_ENV", None)
    return env


def run_after(line: str) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", "-c", f"set -e\n{line}\nkeddun --version\nkeddun cell --help\n"],
                          cwd=ROOT, env=bare_env(), capture_output=True, text=True)


def test_readme_line_puts_keddun_on_path():
    assert (ROOT / ".venv/bin/keddun").exists(), "no .venv/bin/keddun: run make (scripts/setup.sh) first"
    bare = subprocess.run(["bash", "-c", "command -v keddun"], cwd=ROOT, env=bare_env(),
                          capture_output=True, text=True)
    assert bare.returncode != 0, f"keddun found without the README's line: {bare.stdout}"
    line = path_line((ROOT / "README.md").read_text())
    r = run_after(line)
    assert r.returncode == 0, f"{line!r}: exit {r.returncode}\n{r.stdout}\n{r.stderr}"
    assert re.match(r"keddun \d+\.\d+\.\d+\n", r.stdout), r.stdout
    assert "usage: keddun cell" in r.stdout, r.stdout


@pytest.mark.parametrize("damage, why", [
    (lambda t: t.replace('export PATH="$PWD/.venv/bin:$PATH"\n', ""), "the line dropped"),
    (lambda t: t.replace('export PATH="$PWD/.venv/bin:$PATH"\n',
                         'export PATH="$PWD/.venv/bin:$PATH"\nsource .venv/bin/activate\n'), "two lines"),
])
def test_damaged_readme_without_one_line_fails(damage, why):
    text = (ROOT / "README.md").read_text()
    bad = damage(text)
    assert bad != text, f"damage '{why}' did not apply"
    with pytest.raises(AssertionError, match="one PATH line"):
        path_line(bad)


def test_a_wrong_path_line_does_not_find_keddun():
    """Damaged: the line names a folder without keddun (venv/ instead of .venv/): exit 127."""
    r = run_after('export PATH="$PWD/venv/bin:$PATH"')
    assert r.returncode == 127 and "keddun" in r.stderr, (r.returncode, r.stderr)
