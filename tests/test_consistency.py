"""The committed views agree with views regenerated from source in this run.

`make test` first rebuilds build/cells (Magic) and build/lib (the characterizer on the
extracted netlists), so these compare fresh results with what is committed.
"""
from __future__ import annotations

import pytest

from haburst import cells, libcheck, tech
from haburst.charlib import extracted_netlist, lib_name


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_committed_liberty_matches_regenerated(corner):
    name = f"{lib_name(corner)}.lib"
    fresh = tech.BUILD / "lib" / name
    assert fresh.is_file(), f"{fresh} missing: run `make lib`"
    diffs = libcheck.compare(tech.ROOT / "lib" / name, fresh)
    assert diffs == [], "\n".join(diffs[:20])


@pytest.mark.parametrize("cell", [c for c in cells.CELLS if cells.spec(c).arcs()])
@pytest.mark.parametrize("corner", ["typ", "slow", "typ125"])
def test_arc_on_extracted_netlist(cell, corner):
    """The first combinational arc re-simulated on the extracted R/C netlist, at the
    characterizer's reference step (not the step the build used: no repeat of its
    work), lies within 5 % or 2 ps of the committed table."""
    sim, tab, ok = libcheck.recheck_arc(tech.ROOT / "lib" / f"{lib_name(corner)}.lib", cell,
                                        extracted_netlist(cell), reference=True)
    assert ok, (sim, tab)
