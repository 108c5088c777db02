"""`keddun cell NAME`: keddun.layout's stage with the small-cell dispatch (keddun.gen.dispatch)."""
from __future__ import annotations

from .. import layout
from . import check, dispatch

add_arguments = layout.add_arguments


def _unreachable(b, R) -> list[str]:
    """Pins without access: the new generator's cells need two on-grid Via1 points per signal
    pin; the old generator's cells keep their own Via1-landing check."""
    if getattr(b, "generator", "") == "gen":
        return check.short_access(b, R)
    return layout.open_inputs(b, R)


def run(args) -> int:
    return layout.run(args, make_cell=dispatch.make, unreachable=_unreachable)
