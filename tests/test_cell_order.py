"""data/cell_order.mk (written by scripts/order_cells.py from measured CPU-s, included by the
Makefile): every cell of cells/*.sp once, in descending order of the figures it states; and
damaged copies of it that the same check must catch."""
import importlib.util
from pathlib import Path

from keddun import catalog

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("order_cells", ROOT / "scripts" / "order_cells.py")
order_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(order_cells)

CELLS = sorted(catalog.netlist_cells(ROOT / "cells"))
TEXT = (ROOT / "data" / "cell_order.mk").read_text()


def test_committed_order_lists_every_cell_once_in_descending_cpu():
    assert order_cells.check(TEXT, CELLS) == []
    assert sorted(order_cells.order(TEXT)) == CELLS
    assert "include data/cell_order.mk" in (ROOT / "Makefile").read_text()


def test_damaged_orders_are_caught():
    got = order_cells.order(TEXT)
    figs = order_cells.figures(TEXT)
    # the two longest: their figures exchanged (the list no longer descends), or the list
    # exchanged under the figures (the figures no longer follow the list)
    a, b = got[0], got[1]
    assert "CELL_ORDER is not in descending CPU-s" in order_cells.check(
        _with_figures(TEXT, {a: figs[b] - 1, b: figs[a] + 1}), CELLS)
    assert "the figures are not stated in the order of CELL_ORDER" in order_cells.check(
        _listed(TEXT, [b, a] + got[2:]), CELLS)
    # a cell dropped, one listed twice, a name that is no cell
    assert f"{got[-1]}: not listed" in order_cells.check(_listed(TEXT, got[:-1]), CELLS)
    assert f"{got[0]}: listed 2 times" in order_cells.check(_listed(TEXT, got + [got[0]]), CELLS)
    assert "nand9_1: not a cell of cells/*.sp" in order_cells.check(_listed(TEXT, got + ["nand9_1"]), CELLS)


def test_render_orders_by_figure():
    text = order_cells.render({"a": 1.0, "b": 30.0, "c": 2.5})
    assert order_cells.order(text) == ["b", "c", "a"]
    assert order_cells.check(text, ["a", "b", "c"]) == []


def _listed(text, cells):
    """The same file with another CELL_ORDER line."""
    lines = [ln for ln in text.splitlines() if not ln.startswith("CELL_ORDER :=")]
    return "\n".join(lines + ["CELL_ORDER := " + " ".join(cells)]) + "\n"


def _with_figures(text, new):
    """The same file with some cells' stated figures changed."""
    out = []
    for ln in text.splitlines():
        for c, f in new.items():
            if ln.startswith(f"#   {c} "):
                ln = f"#   {c} {f:.1f} CPU-s"
        out.append(ln)
    return "\n".join(out) + "\n"
