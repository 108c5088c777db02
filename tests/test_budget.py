"""CI's budget (issue 20): 60 min wall and 100 CPU-min for both README commands on 2 cores. The
figure is printed and named as the unmet row ci-time when over either limit, just past each; it is
never used to skip or fail anything."""
import subprocess
import sys

import pytest

from keddun import budget, unmet

MIN = 60.0


@pytest.mark.parametrize("wall, cpu, met, says", [
    (60 * MIN - 1, 100 * MIN - 1, True, "budget: met"),
    (60 * MIN + 1, 100 * MIN - 1, False, "wall 60.0 min > 60"),      # wall just over
    (60 * MIN - 1, 100 * MIN + 1, False, "CPU 100.0 CPU-min > 100"),  # CPU just over
    (60 * MIN + 1, 100 * MIN + 1, False, "wall 60.0 min > 60; CPU 100.0 CPU-min > 100"),
])
def test_verdict_just_past_each_limit(wall, cpu, met, says):
    ok, line = budget.verdict(wall, cpu, 2)
    assert ok is met and says in line
    assert ("UNMET ci-time" in line) is not met


def _made_up_run(tmp_path, make_cpu, test_cpu, make_wall, test_wall):
    """A build/ as .ci/run, the Makefile and the sign-off leave it, with made-up figures."""
    b = tmp_path / "build"
    (b / "signoff").mkdir(parents=True)
    (b / "ci.tsv").write_text(f"make\t{make_wall}\t{make_cpu}\t0\nmake test\t{test_wall}\t{test_cpu}\t0\n")
    (b / "cpu.tsv").write_text(
        f"{make_cpu * 0.6:.2f}\t{make_cpu * 0.1:.2f}\t900\tbuild/cells/dice_x1/cell.ok\n"
        "Command exited with non-zero status 1\n"                 # what time(1) adds on a failure
        f"{make_cpu * 0.2:.2f}\t0\t300\tbuild/cells/dice_x1/pex.ok\n"
        f"{make_cpu * 0.1:.2f}\t0\t100\tbuild/drc.ok\n")
    (b / "signoff" / "stages.tsv").write_text(
        "stage\tverdict\twall_s\tcpu_s\n"
        f"6 Liberty = lib/ (manifest; moved cells and the sample regenerated)\tPASS\t{test_wall}\t{test_cpu * 0.7}\n"
        f"9 tests + damaged copies\tPASS\t{test_wall * 0.5}\t{test_cpu * 0.3}\n")
    return b


@pytest.mark.parametrize("make_cpu, test_cpu, make_wall, test_wall, unmet_says", [
    (2400, 3601, 1500, 1500, "CPU 100.0 CPU-min > 100"),     # 6001 CPU-s, 50 min wall
    (2000, 3000, 1800, 1801, "wall 60.0 min > 60"),          # 83 CPU-min, 3601 s wall
    (2000, 3999, 1800, 1799, None),                          # 5999 CPU-s, 3599 s: met
])
def test_made_up_stage_table_is_reported(tmp_path, capsys, make_cpu, test_cpu, make_wall, test_wall, unmet_says):
    b = _made_up_run(tmp_path, make_cpu, test_cpu, make_wall, test_wall)
    assert budget.main(["--build", str(b), "--cores", "2"]) == 0     # reported, never a gate
    out = capsys.readouterr().out
    assert "| make: layout + kit LVS per cell |" in out and "| sign-off: 9 tests + damaged copies |" in out
    assert f"| **both commands** | {make_cpu + test_cpu} |" in out
    if unmet_says:
        assert "budget: UNMET ci-time" in out and unmet_says in out
    else:
        assert "budget: met" in out and "UNMET" not in out


def test_missing_figures_are_a_one_line_error(tmp_path):
    r = subprocess.run([sys.executable, "-m", "keddun.budget", "--build", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "ci.tsv" in r.stderr


def test_ci_time_row_names_issue_20_and_a_measured_figure():
    """While the budget is not met the committed list holds its row, naming issue 20 and the last
    measured figures (wall and CPU-min); once met the row is gone and nothing else names it."""
    rows = {r.id: r for r in unmet.read()}
    if budget.ROW in rows:
        r = rows[budget.ROW]
        assert r.issue == "#20" and "min" in r.measured and "CPU" in r.measured, r


def test_record_writes_the_signoff_costs_costliest_first(tmp_path):
    from keddun import signoff
    b = _made_up_run(tmp_path, 2000, 3000, 1500, 1500)
    out = tmp_path / "cost.tsv"
    assert budget.main(["--build", str(b), "--record", str(out)]) == 0
    cost = signoff.stage_costs(out)
    assert list(cost) == ["6 Liberty = lib/ (manifest; moved cells and the sample regenerated)", "9 tests + damaged copies"]
    assert cost["6 Liberty = lib/ (manifest; moved cells and the sample regenerated)"] == 2100


def test_committed_costs_name_real_stages(root):
    """data/signoff_cost.tsv (what the scheduler orders by) names only stages the sign-off has, costliest
    first, as --record writes it."""
    from keddun import signoff
    src = (root / "keddun/signoff.py").read_text()
    cost = signoff.stage_costs()
    assert cost and all(f'"{n}"' in src for n in cost), cost
    assert list(cost.values()) == sorted(cost.values(), reverse=True)
