"""Not a kit cell: XOR of Activ, GatPoly and Metal1 against every cell of sg13g2_stdcell.

    python3 -m haburst.xor [GDS ...]        (default: every cell of the list)

Each haburst cell is moved so that its prBoundary starts at (0, 0) and compared in the
four orientations (R0, MX, MY, R180, each re-normalised to the origin) with every kit
cell, normalised the same way.  A cell equal to a kit cell on all three layers (an
empty XOR) fails.  Exit 0 when no haburst cell equals any kit cell.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import tech as t

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (1, True), "R180": (2, False)}  # (rotation, mirror)


def _regions(ly: db.Layout, cell: db.Cell) -> tuple[db.Box, dict[str, db.Region]]:
    bnd = ly.find_layer(189, 4)
    box = cell.bbox_per_layer(bnd) if bnd is not None else cell.bbox()
    if box.empty():
        box = cell.bbox()
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        regs[name] = r.merged()
    return box, regs


def _normalise(box: db.Box, regs: dict[str, db.Region], rot) -> dict[str, db.Region]:
    tr = db.Trans(rot[0], rot[1], 0, 0)
    b = box.transformed(tr)
    shift = db.Trans(-b.left, -b.bottom)
    return {k: r.transformed(shift * tr) for k, r in regs.items()}


def equal_kit_cells(gds: Path, top: str | None = None) -> list[str]:
    """The kit cells (with orientation) that the cell in gds equals; [] is the pass."""
    kly = db.Layout()
    kly.read(str(t.stdcell() / "gds" / "sg13g2_stdcell.gds"))
    hly = db.Layout()
    hly.read(str(gds))
    if abs(kly.dbu - hly.dbu) > 1e-12:
        raise ValueError("database units differ")
    hcell = hly.cell(top or Path(gds).stem)
    hbox, hregs = _regions(hly, hcell)
    hnorm = {o: _normalise(hbox, hregs, rot) for o, rot in ORIENT.items()}
    equal = []
    for kc in kly.each_cell():
        kbox, kregs = _regions(kly, kc)
        kn = _normalise(kbox, kregs, ORIENT["R0"])
        for o, hn in hnorm.items():
            if all((hn[n] ^ kn[n]).is_empty() for n in LAYERS):
                equal.append(f"{kc.name} ({o})")
    return equal


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", type=Path)
    a = ap.parse_args(argv)
    from .cells import CELLS
    bad = 0
    for g in a.gds or [t.BUILD / "cells" / f"{c}.gds" for c in CELLS]:
        eq = equal_kit_cells(g)
        print(f"XOR {g.stem}: " + ("equal to " + ", ".join(eq) if eq else "differs from every kit cell"))
        bad += bool(eq)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
