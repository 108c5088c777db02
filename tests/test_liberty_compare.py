"""keddun.liberty.compare's cap: at most 20 messages, whatever the number of differences (the
caller says the run differs; 20 lines name where). Text only, no simulation."""
import pytest

from keddun import liberty

N = 30       # numbers in the table


def lib_text(values) -> str:
    return ("library (t) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n"
            '        related_pin : "A";\n        cell_rise (tab) {\n'
            '          index_1 ("0.1, 0.2");\n'
            f'          values ("{", ".join(f"{v:g}" for v in values)}");\n'
            "        }\n      }\n    }\n  }\n}\n")


def differ_in(k: int) -> str:
    """The table with its first k values doubled (far off any tolerance), the rest as committed."""
    return lib_text([2.0 * (i + 1) if i < k else float(i + 1) for i in range(N)])


COMMITTED = lib_text([float(i + 1) for i in range(N)])


@pytest.mark.parametrize("k, shown", [(0, 0), (1, 1), (19, 19), (20, 20), (21, 20), (N, 20)])
def test_at_most_20_messages(k, shown):
    """Kills the mutants cap 20 -> 21 or > 20 (21 differences would give 21 messages), cap
    20 -> 19 (20 would give 19) and the cap's break dropped (21 would give 21)."""
    msgs = liberty.compare(COMMITTED, differ_in(k), rtol=0.01, atol=0.0)
    assert len(msgs) == shown, msgs
    # the first `shown` differences, in file order, each naming its table and both values
    for i, m in enumerate(msgs):
        assert m.endswith(f"cell_rise: committed {i + 1:g}, fresh {2 * (i + 1):g}"), m
        assert "cell c" in m and "related_pin A" in m, m


def test_index_differences_count_toward_the_cap():
    """A difference in index_1 is a message too (the cap counts every number, not one table)."""
    fresh = differ_in(20).replace('index_1 ("0.1, 0.2")', 'index_1 ("0.3, 0.2")')
    msgs = liberty.compare(COMMITTED, fresh, rtol=0.01, atol=0.0)
    assert len(msgs) == 20 and "committed 0.1, fresh 0.3" in msgs[0], msgs
