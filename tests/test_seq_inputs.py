"""Every data, clock and reset input of every sequential cell is MOS gates only (issue 21).

keddun.writecheck and the Liberty benches drive these pins with a ramp (ideal, or a driver's
edge measured at the pin) and read the cell's timing against it. That is an honest Liberty
convention only when the pin is a pure gate load: a pin that is also a source/drain (or a bulk)
is driven by the cell itself, and what the cell sees is no longer the ramp at the pin. The rule
is checked here on the netlists, flattened, independently of keddun.writecheck; the planted
damage is rfc_x1 with its input stage's drain on D (tests/cases/seqpins_rfc_d_on_drain.sp)."""
from pathlib import Path

import pytest

from keddun import netlist

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

# family -> its inputs (every port but the output and the rails, checked below)
SEQUENTIAL = {**{f: ("D", "GATE") for f in ("hrld", "rfc", "dice", "tmr", "hrldf")},
              "dffr": ("D", "CLK", "RESET_B")}
NOT_INPUTS = {"Q", "VDD", "VSS"}


def input_problems(sub: netlist.Subckt, pins) -> list[str]:
    """Each pin: no source, drain or bulk of any device, and the gate of at least one."""
    bad = []
    for pin in pins:
        for m in sub.mos:
            for role, net in (("drain", m.d), ("source", m.s), ("bulk", m.b)):
                if net == pin:
                    bad.append(f"{pin} is the {role} of {m.name}")
        if not any(m.g == pin for m in sub.mos):
            bad.append(f"{pin} is the gate of no device")
    return bad


def sequential_cells():
    for fam in SEQUENTIAL:
        for name in netlist.parse_file(CELLS / f"{fam}.sp").subckts:
            if name.startswith(f"{fam}_x"):
                yield fam, name


def test_every_family_has_cells():
    # an empty parametrisation would pass on nothing: x1 and x2 of each family
    assert sorted(n for _, n in sequential_cells()) == sorted(f"{f}_x{d}" for f in SEQUENTIAL for d in (1, 2))


@pytest.mark.parametrize("fam,name", list(sequential_cells()))
def test_inputs_are_gates_only(fam, name):
    sub = netlist.parse_file(CELLS / f"{fam}.sp").flatten(name)
    # the inputs checked are every port but Q and the rails: a new or renamed pin is seen here
    assert tuple(p for p in sub.ports if p.upper() not in NOT_INPUTS) == SEQUENTIAL[fam]
    assert input_problems(sub, SEQUENTIAL[fam]) == []


def test_d_on_a_drain_is_caught():
    sub = netlist.parse_file(CASES / "seqpins_rfc_d_on_drain.sp").flatten("rfc_x1")
    assert input_problems(sub, SEQUENTIAL["rfc"]) == ["D is the drain of MNIN3_a"]
