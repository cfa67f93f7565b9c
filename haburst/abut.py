"""Abutment array: every haburst cell beside every other, beside itself and beside every
kit row cell, R0 and mirrored, in rows flipped so that they share their rails.

    python3 -m haburst.abut [GDS ...]     (default: every cell of the list)

Each kit cell K gets a row  K | H | K(MY) | H(MY)  for every haburst cell H, closed by K:
each H meets K in the four ways two edges can meet (K's right edge against H's left and
against its right, K's left edge against H's left and against its right; a pair seen in
a mirror is the same pair).  The kit rows are stacked once each, every other one flipped
in X, so that rows share their rails and cells meet the cells of the next row.  Each
haburst cell H gets a row  H | G | H(MY) | G(MY)  for itself and every haburst cell G after
it in the list, closed by H (each pair meets in its four ways, each cell meets itself),
repeated flipped in X on top of itself, so every haburst cell also meets itself across a
shared rail.  Placement is on the 0.48 um site grid.  The array is written as one GDS (haburst
and kit cells as references) for the kit's DRC.
"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from . import tech as t


def _boundary_width(cell: db.Cell, layout: db.Layout) -> float:
    li = layout.find_layer(189, 4)
    box = cell.bbox_per_layer(li)
    return box.width() * layout.dbu


def build(hb_gds: list[Path], out: Path, kit_cells: list[str] | None = None) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(t.stdcell() / "gds" / "sg13g2_stdcell.gds"))
    for g in hb_gds:
        ly.read(str(g))
    hb = [ly.cell(Path(g).stem) for g in hb_gds]
    kit = [c for c in ly.each_cell() if c.name.startswith("sg13g2_")]
    if kit_cells:
        kit = [c for c in kit if c.name in kit_cells]
    h = t.ROW_H
    bnd = ly.find_layer(189, 4)
    kit = [c for c in kit if abs(c.bbox_per_layer(bnd).height() * ly.dbu - h) < 1e-3]
    top = ly.create_cell("hb_abut")
    um = lambda v: int(round(v / ly.dbu))

    def place(cell, x, y, mirror_y=False, flip_x=False):
        w = _boundary_width(cell, ly)
        # MY: mirror about the y axis, then shift by the width; MX: mirror about x axis
        if mirror_y and flip_x:
            tr = db.Trans(db.Trans.R180, um(x + w), um(y))
        elif mirror_y:
            tr = db.Trans(db.Trans.M90, um(x + w), um(y))
        elif flip_x:
            tr = db.Trans(db.Trans.M0, um(x), um(y))
        else:
            tr = db.Trans(db.Trans.R0, um(x), um(y))
        top.insert(db.CellInstArray(cell.cell_index(), tr))
        return w

    rows = []        # (sequence, how many times: kit rows once, haburst rows twice)
    for k in kit:
        seq = []
        for H in hb:
            seq += [(k, False), (H, False), (k, True), (H, True)]
        rows.append((seq + [(k, False)], 1))
    for i, H in enumerate(hb):
        seq = []
        for G in hb[i:]:
            seq += [(H, False), (G, False), (H, True), (G, True)]
        rows.append((seq + [(H, False)], 2))
    row = 0
    for seq, times in rows:
        for _ in range(times):
            flip = row % 2 == 1          # every other row flipped: shared rails
            y = (row + 1) * h if flip else row * h
            x = 0.0
            for cell, my in seq:
                x += place(cell, x, y, mirror_y=my, flip_x=flip)
            row += 1
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", type=Path)
    ap.add_argument("--out", type=Path, default=t.BUILD / "abut" / "hb_abut.gds")
    a = ap.parse_args(argv)
    from .cells import CELLS
    print(build(a.gds or [t.BUILD / "cells" / f"{c}.gds" for c in CELLS], a.out))


if __name__ == "__main__":
    main()
