"""Made-up injection-study results in the shape keddun.inject.run_corner returns (charges in C,
times in s), recorded by keddun.inject.record into dnu_ceiling.json beside this file: the
fixture the table and datasheet tests read, in the format the study writes. The numbers are
invented (never a measurement), chosen so that the cells rank differently at 10, 20 and 30 fC.

Regenerate: .venv/bin/python tests/cases/table28/fake_results.py  (tests/test_table.py checks the
committed file equals a fresh recording, so a change of record()'s format shows there).
"""
import sys
from pathlib import Path

FC = 1e-15
HERE = Path(__file__).resolve().parent


def result(cell, corner, flips, pairs, kind="latch", spacing=None, phases=None):
    """flips: node -> flip charge fC (None: no flip up to the top); pairs: 'A+B' -> {case:
    (ceiling fC, first fail fC or None, long-window ceiling fC, its fail or None)}."""
    top = 64.0
    cases = sorted({c for v in pairs.values() for c in v})
    prow = []
    for name, per in pairs.items():
        r = {"pair": name.split("+"), "spacing_um": (spacing or {}).get(name),
             "ceiling": {c: v[0] * FC for c, v in per.items()},
             "fail_at": {c: None if v[1] is None else v[1] * FC for c, v in per.items()},
             "permanent": {c: v[2] * FC for c, v in per.items()},
             "permanent_fail": {c: None if v[3] is None else v[3] * FC for c, v in per.items()}}
        r["q_ceiling"] = dict(r["ceiling"])
        r["q_end_ceiling"] = {c: min(top * FC, v + 5 * FC) for c, v in r["ceiling"].items()}
        prow.append(r)
    from keddun import inject
    prow = [inject.pair_minima(r) for r in prow]
    ce = inject.ceiling_summary(prow, top * FC, phases)
    ce["spacing_um"] = (spacing or {}).get("+".join(ce["pair"]))
    ce["q_wrong"] = [{"pair": ce["pair"], "case": c, "q_fc": 48.0,
                      "wrong_ns": 99.98 if ce["fail_fc"] is not None and ce["fail_fc"] < 10 else 10.5,
                      "back_ns": None if ce["fail_fc"] is not None and ce["fail_fc"] < 10 else 10.6,
                      "recovered": ce["fail_fc"] is None or ce["fail_fc"] >= 10} for c in cases]
    nodes = [{"node": n, "flip_min": None if f is None else f * FC, "ceiling_min": top * FC, "fail_min": None}
             for n, f in flips.items()]
    single = inject.node_summary(nodes)
    return {"cell": cell, "corner": corner, "kind": kind, "ceiling": ce, "ceil_qmax": top * FC,
            "single": single, "window": inject.WINDOW, "long_window": inject.LONG_WINDOW,
            "resolution": inject.RESOLUTION, "tau_rise": 5e-12, "tau_fall": 50e-12,
            "netlist_kind": "extracted", "runs": 100, "seconds": 1.0, "cpu_s": 1.0,
            "nodes": nodes, "pairs": prow}


def results() -> list[dict]:
    h = ("hold/0", "hold/1")
    big = (64.0, None, 64.0, None)
    out = []
    # hrld_x1: weakest pair I2+I6, 21.61 typ / 17.64 slow; Qcrit at I4 (listed after a larger I2)
    for corner, c, perm in (("typ", 21.607, 48.931), ("slow", 17.64, 40.5)):
        out.append(result("hrld_x1", corner, {"I2": c - 8, "I4": c - 9.5, "QI": c - 4},
                          {"I2+I6": {h[0]: big, h[1]: (c, c + 0.15, perm, perm + 0.2)},
                           "I2+I3": {h[0]: big, h[1]: big},
                           "I4+QI": {h[0]: big, h[1]: (c + 6, c + 6.2, 64.0, None)}},
                          spacing={"I2+I6": 3.38, "I2+I3": 5.1, "I4+QI": 1.2}))
    # sg13g2_dlhq_1: one pair, fails at a few fC, stays wrong
    for corner, c in (("typ", 6.25), ("slow", 5.5)):
        out.append(result("sg13g2_dlhq_1", corner, {"qint": 6.961, "qint_b": 20.8},
                          {"qint+qint_b": {h[0]: (c + 1.4, c + 1.6, c + 1.4, c + 1.6), h[1]: (c, c + 0.2, c, c + 0.2)}},
                          spacing={"qint+qint_b": 0.795}))
    # rfc_x1: no pair fails up to the top at typ; slow only up to 12 fC
    out.append(result("rfc_x1", "typ", {"A": 9.0, "B": 10.0}, {"A+B": {h[0]: big, h[1]: big}}))
    out.append(result("rfc_x1", "slow", {"A": 8.0, "B": 9.5}, {"A+B": {h[0]: big, h[1]: (12.0, 12.2, 64.0, None)}}))
    # dffr_x1 at typ only: two clock phases, the master's pair weakest
    k = ("clk0/0", "clk0/1", "clk1/0", "clk1/1")
    out.append(result("dffr_x1", "typ", {"MI2": 12.0, "SI2": 11.5},
                      {"MI2+MI6": {k[0]: big, k[1]: big, k[2]: (10.986, 11.139, 64.0, None), k[3]: big},
                       "SI2+SI6": {k[0]: big, k[1]: (11.749, 11.902, 64.0, None), k[2]: big, k[3]: big}},
                      kind="ff", phases=("clk1", "clk0")))
    return out


def record(path: Path) -> Path:
    from keddun import inject
    path.unlink(missing_ok=True)
    return inject.record(path, results())


if __name__ == "__main__":
    sys.path.insert(0, str(HERE.parents[2]))
    print(record(HERE / "dnu_ceiling.json"))
