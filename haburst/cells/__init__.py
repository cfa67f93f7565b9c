"""The one cell list: every module haburst/cells/hb_*.py is the description of one cell.

A description module defines
  SPEC     a haburst.spec.CellSpec: pins (direction, use, Liberty function and
           three_state), kit peer, targets, and what the damaged copies touch;
  build()  the layout, a haburst.geom.Cell.
Its hand-written CDL is cdl/NAME.cdl and its truth table tests/cases/NAME_truth.txt.
Every step takes its cells from CELLS; adding a cell adds a module here, nothing else.
"""
from __future__ import annotations

import importlib
import pkgutil

CELLS: tuple[str, ...] = tuple(sorted(
    m.name for m in pkgutil.iter_modules(__path__) if m.name.startswith("hb_")))


def module(name: str):
    if name not in CELLS:
        raise SystemExit(f"unknown cell {name!r}; known: {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}")


def spec(name: str):
    return module(name).SPEC


def select(names=None) -> list[str]:
    """The named cells (each checked against the list), or every cell."""
    if not names:
        return list(CELLS)
    for n in names:
        module(n)
    return list(names)
