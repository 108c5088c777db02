"""Verilog view: fresh, compiles in Icarus, and each model behaves as its family says."""
import random
from pathlib import Path

import pytest

from keddun.catalog import PHYSICAL, all_cells, expected, family_of, ports
from keddun.equiv import verilog_outputs
from keddun.views import module, verilog


def test_committed_verilog_is_fresh(root):
    assert (root / "verilog/keddun_tall.v").read_text() == verilog(root / "cells"), \
        "verilog/keddun_tall.v is stale: rerun `make views-commit`"


def test_every_cell_has_a_model(root):
    text = (root / "verilog/keddun_tall.v").read_text()
    for c in all_cells(root / "cells"):
        assert f"module {c} (" in text


def check(tmp_path, models, cell, cells_dir):
    fam = family_of(cell)
    sig = [p for p in ports(cell, cells_dir) if p not in ("VDD", "VSS")]
    ins = [p for p in sig if p != fam.output]
    rnd = random.Random(cell)
    # start from a state that drives the output, then random vectors
    vectors = [{p: rnd.randint(0, 1) for p in ins} for _ in range(48)]
    if fam.kind == "ff":
        # one input at a time: D never moves with the clock edge (that would be a setup
        # violation, decided by the simulator's event order rather than by the model)
        from keddun.equiv import vectors as walk
        vectors = walk(cell, cells_dir, 48)
    if fam.kind in ("hold", "latch", "ff"):
        # open with a vector that drives the output, so the model leaves X at once
        import itertools
        for bits in itertools.product((0, 1), repeat=len(ins)):
            v = dict(zip(ins, bits))
            if expected(fam, v, None) is not None:
                vectors.insert(0, v)
                break
    got = verilog_outputs(cell, vectors, cells_dir, models)
    want, prev, pv = [], None, None
    for v in vectors:
        prev = expected(fam, v, prev, pv)     # a flop also needs the vector before (an edge)
        pv = v
        want.append(str(prev))
    return got == want, (got, want)


@pytest.mark.parametrize("cell", [c for c in all_cells("cells") if c not in PHYSICAL])
def test_model_behaves_as_family(root, tmp_path, cell):
    ok, detail = check(tmp_path, verilog(root / "cells"), cell, root / "cells")
    assert ok, detail


def test_damaged_model_is_caught(root, tmp_path):
    good = module("maj3_x1", root / "cells")
    bad = good.replace("assign Y = (A&B)|(B&C)|(A&C);", "assign Y = (A&B)|(B&C);")
    assert bad != good
    assert not check(tmp_path, bad, "maj3_x1", root / "cells")[0]
    latch = module("hrld_x1", root / "cells").replace("if (GATE)", "if (!GATE)")
    assert not check(tmp_path, latch, "hrld_x1", root / "cells")[0]


def _fake_lef(name, x1="1.440"):
    return (f"VERSION 5.8 ;\n\nMACRO {name}\n  CLASS CORE ;\n  SIZE {x1} BY 5.040 ;\n"
            f"  PIN A\n    PORT\n      LAYER Metal1 ;\n      RECT 0.095 1.095 0.935 1.305 ;\n"
            f"    END\n  END A\nEND {name}\n\nEND LIBRARY\n")


def test_merged_lef_and_damage(tmp_path):
    """The merge writes every cell's MACRO from build/cells; a fresh inv_2 one site wider than the
    committed merge is a difference the views check names (tests/test_views_proof.py holds the
    check itself); a cell never built is a one-line error and nothing written."""
    from keddun import views as V
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "inv.sp").write_text((Path(__file__).parent.parent / "cells/inv.sp").read_text())
    build = tmp_path / "build"
    for n in all_cells(cells):          # inv_1, inv_2 and the physical TAP/FILL cells
        (build / n).mkdir(parents=True)
        (build / n / f"{n}.lef").write_text(_fake_lef(n))
    out = tmp_path / "keddun_tall.lef"
    args = ["--cells-dir", str(cells), "--build-cells", str(build)]
    assert V.main(["--lef", str(out), *args]) == 0
    text = out.read_text()
    assert text.count("\nMACRO ") == len(all_cells(cells)) and text.endswith("END LIBRARY\n")
    fresh = tmp_path / "fresh.lef"
    assert V.main(["--lef", str(fresh), *args]) == 0
    assert V.file_diff("lef/keddun_tall.lef", out, fresh) == []
    # damage: a fresh inv_2 one site wider than the committed file says
    (build / "inv_2" / "inv_2.lef").write_text(_fake_lef("inv_2", "1.920"))
    assert V.main(["--lef", str(fresh), *args]) == 0
    msgs = V.file_diff("lef/keddun_tall.lef", out, fresh)
    assert msgs[0].startswith("lef/keddun_tall.lef: 1 line(s) differ") and "1.920" in msgs[1], msgs
    # a cell never built: one-line error, exit 2, nothing written
    (build / "inv_1" / "inv_1.lef").unlink()
    assert V.main(["--lef", str(tmp_path / "new.lef"), *args]) == 2
    assert not (tmp_path / "new.lef").exists()


def test_intent_evaluation_by_hand():
    """catalog.expected against truth values written out by hand (the Verilog check and the
    ngspice equivalence check both lean on it)."""
    ce2, cg, setf, maj = (family_of(n) for n in ("ce2_x1", "cgce2_x1", "setf_x1", "maj3_x1"))
    assert expected(ce2, {"A": 1, "B": 1}, None) == 0
    assert expected(ce2, {"A": 1, "B": 0}, 1) == 1
    assert expected(cg, {"A": 0, "B": 0, "CLK": 0, "NCK": 1}, 0) == 1
    assert expected(cg, {"A": 0, "B": 0, "CLK": 1, "NCK": 0}, 0) == 0
    assert expected(setf, {"A": 1, "CLK": 1, "NCK": 0}, 0) == 1
    assert expected(setf, {"A": 1, "CLK": 0, "NCK": 1}, 0) == 0
    assert [expected(maj, {"A": a, "B": b, "C": c}, None)
            for a, b, c in ((1, 1, 0), (1, 0, 0), (0, 1, 1), (0, 0, 1))] == [1, 0, 1, 0]
    assert expected(family_of("tielo"), {}, None) == 0
