"""Seeded timing-check searches (`keddun lib --seed DIR`) and the lifted step of a settling run.

A seed only says where a setup/hold/mpw search probes first. These checks hold it to that: a
seed at the edge costs two runs, a seed off the edge on either side (too early, too late) still
ends at the bench's own edge, a latch job seeded from a damaged table lands where the unseeded
job does (so the sign-off's regeneration still reports the damage), and the seeds read back
from a Liberty file are its tables less the guard band.
"""
import subprocess
import sys
from pathlib import Path

import pytest

from keddun import characterize as C, liberty

ROOT = Path(__file__).resolve().parent.parent
TOL = C.CHECK_TOL


def _counted(edge):
    runs = []

    def passes(x):
        runs.append(x)
        return x >= edge
    return passes, runs


@pytest.mark.parametrize("off_ps", [0.0, -50.0, 50.0, -1.0, 1.0])
def test_a_seed_only_sets_the_first_probe(off_ps):
    edge = 0.3137e-9
    # the committed passing end of this edge's bracket, as the characteriser leaves it
    lo, hi = C._search(_counted(edge)[0], 0.2e-9, 8 * TOL, TOL)
    assert lo < edge <= hi and hi - lo <= TOL * (1 + 1e-9)
    passes, runs = _counted(edge)
    c, step = C._seeded([hi + off_ps * 1e-12], 0)
    lo2, hi2 = C._search(passes, c, step, TOL)
    assert lo2 < edge <= hi2 and hi2 - lo2 <= TOL * (1 + 1e-9)   # the bench's own edge
    # every probe on the absolute 6 ps grid: the same end wherever the search starts
    assert hi2 == hi and lo2 == lo
    if off_ps == 0.0:
        assert len(runs) == 2


def test_the_widest_pulse_seeded_from_its_own_result_is_a_fixed_point():
    """The GATE mpw is searched at the first D slew, then widened where another D slew needs
    more; seeded from its own (widened) result it must land on the same widths (it went
    0.713 -> 0.710 -> 0.713 ns on hrld_x1 before the searches probed a fixed grid)."""
    d1, d2, d3, g1, g2 = 0.05e-9, 0.2e-9, 0.6e-9, 0.1e-9, 0.5e-9     # slews, s
    pts = [(d, g) for d in (d1, d2, d3) for g in (g1, g2)]
    need = {(d1, g1): 0.3137e-9, (d2, g1): 0.3301e-9, (d3, g1): 0.322e-9,
            (d1, g2): 0.5011e-9, (d2, g2): 0.4987e-9, (d3, g2): 0.5123e-9}

    def works(i, ps, x):
        return x >= need[pts[i]]
    free = C._widest_pulse(pts, [g1, g2], works, TOL)
    # the narrowest on the grid that works at every D slew
    assert free == pytest.approx([0.336e-9, 0.516e-9], abs=1e-21)
    for seed in (free, [w + 30e-12 for w in free], [w - 30e-12 for w in free]):
        assert C._widest_pulse(pts, [g1, g2], works, TOL, seed) == free


def test_no_seed_no_guess():
    assert C._seeded(None, 0) is None
    assert C._seeded([None, 1e-10], 0) is None
    assert C._seeded([None, 1e-10], 1) == (1e-10 - TOL / 2, TOL)


def test_seeds_are_the_tables_less_the_guard_band(tmp_path):
    lib = ROOT / "lib" / f"{C.LIB_NAME['typ']}.lib"
    table = C.cell_table()
    grid = C.kit_grid()
    seeds = C.lib_seeds(lib, [table["hrld_x1"], table["nand2_1"]], grid)
    assert "nand2_1" not in seeds                      # no timing check to seed
    s = seeds["hrld_x1"]
    assert sorted(s) == ["hold_f", "hold_r", "mpw", "setup_open_f", "setup_open_r"]
    tabs = {(p, tt): t for p, rel, tt, t in liberty.timing_tables(liberty.read(lib))["hrld_x1"]}
    su = tabs[("D", "setup_falling")]["rise_constraint"][2]
    mp = tabs[("GATE", "min_pulse_width")]["rise_constraint"][2]
    n = len(grid["cslew"])
    assert len(s["setup_open_r"]) == n * n and len(s["mpw"]) == n
    # [D slew][GATE slew] in the table = plan's point order
    assert s["setup_open_r"][1] + C.LEAD_MARGIN + liberty.GUARD == pytest.approx(su[0][1] * 1e-9, abs=1e-15)
    assert s["mpw"][2] + liberty.GUARD == pytest.approx(mp.ravel()[2] * 1e-9, abs=1e-15)
    # a file without the latch: no seed for it (its searches start from the neighbours)
    text = lib.read_text()
    cut = tmp_path / lib.name
    cut.write_text(C._only_cells(text, ["nand2_1"]))
    assert C.lib_seeds(cut, [table["hrld_x1"]], grid) == {}


# One point of a latch's open bench (D rising, both first slews), unseeded and seeded from a
# table 50 ps off on either side: the seeded job must end where the unseeded one does, and a
# seed on the edge must cost fewer runs. tmr_x1's schematic: the smallest latch bench.
SEEDED_JOB = """
import json, sys
from pathlib import Path
from keddun import characterize as C
root, build, shift = Path(sys.argv[1]), sys.argv[2], float(sys.argv[3])
c = C.cell_table()["tmr_x1"]
job = [j for j in C.plan([c], "typ", C.kit_grid(), {c.name: root / "cells" / c.file}, root)
       if j.get("kind") == "edge_r"][0]
job["points"] = job["points"][:1]
C._worker_init(build, None)
runs = [0]
sim = C._sim
def counted(*a, **k):
    runs[0] += 1
    return sim(*a, **k)
C._sim = counted
free = C.job_constraint(job)
n_free = runs[0]
seed = {"setup_open_r": [free["setup_open_r"][0] + shift], "hold_r": [free["hold_r"][0] - shift]}
runs[0] = 0
seeded = C.job_constraint({**job, "seed": seed})
print(json.dumps({"free": free, "seeded": seeded, "n_free": n_free, "n_seeded": runs[0]}))
"""


@pytest.mark.parametrize("shift_ps", [0.0, 50.0, -50.0])
def test_a_latch_job_seeded_off_its_edges_ends_on_them(tmp_path, shift_ps):
    import json
    r = subprocess.run([sys.executable, "-c", SEEDED_JOB, str(ROOT), str(tmp_path), str(shift_ps * 1e-12)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    got = json.loads(r.stdout.strip().splitlines()[-1])
    for key in ("setup_open_r", "hold_r"):
        a, b = got["free"][key][0], got["seeded"][key][0]
        assert a == b, (key, a, b)          # the grid: the seed moves no value
    if shift_ps == 0.0:
        assert got["n_seeded"] < got["n_free"], got        # 2 runs a search at the edge
        assert got["seeded"]["setup_open_r"] == got["free"]["setup_open_r"]


# A run that lifts the step limit where its circuit only settles: the same end values, fewer
# points, and the limit back in place for the next run
QUIET_RUN = """
import json, sys
from pathlib import Path
from keddun import spice
d = spice.run_dir(Path(sys.argv[1]), "quiet")
(d / "rc.cir").write_text(
    "* rc\\nV1 a 0 PWL(0 0 1n 0 1.05n 1)\\nR1 a b 1k\\nC1 b 0 0.1p\\n.end\\n")
s = spice.Session(d)
s.load(d / "rc.cir")
out = {}
for tag, quiet in (("fine", ()), ("quiet", [(1.6e-9, 10e-9)]), ("again", ())):
    o = s.tran("5e-12", "8e-9", ["b"], quiet)
    t, b = o["time"], o["b"]
    out[tag] = {"n": len(t), "end": float(b[-1]), "at2n": float(b[abs(t - 1.3e-9).argmin()]),
                "maxstep": float(max(t[1:] - t[:-1]))}
print(json.dumps(out))
"""


def test_quiet_intervals_lift_the_step_limit_only_there(tmp_path):
    import json
    r = subprocess.run([sys.executable, "-c", QUIET_RUN, str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    got = json.loads(r.stdout.strip().splitlines()[-1])
    fine, quiet, again = got["fine"], got["quiet"], got["again"]
    assert quiet["n"] < fine["n"] / 2                  # 1.6-8 ns: the RC has settled
    assert quiet["maxstep"] > 10 * fine["maxstep"]
    assert quiet["end"] == pytest.approx(fine["end"], abs=1e-6)
    assert quiet["at2n"] == pytest.approx(fine["at2n"], abs=1e-3)   # before the interval: unchanged
    assert again == fine                               # the limit is back for the next run
