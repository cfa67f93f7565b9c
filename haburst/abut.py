"""Abutment array: every haburst cell beside every other, beside itself and beside every
kit row cell, R0 and mirrored, in rows flipped so that they share their rails.

    python3 -m haburst.abut [GDS ...]     (default: every cell of the list)

Each kit cell K gets a row  K | H | H(MY) | K(MY) | H  for every haburst cell H; each
haburst cell H gets a row  H | G | H(MY) | G(MY) | H | G(MY) | H(MY) | G  for every
haburst cell G (so each pair meets in all four mirror combinations, both ways round).
Every row is repeated flipped in X on top of itself, so the two share their VDD rail
and the next pair shares VSS.  Placement is on the 0.48 um site grid.  The array is
written as one GDS (haburst and kit cells as references) for the kit's DRC.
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

    rows = []
    for k in kit:
        seq = []
        for H in hb:
            seq += [(k, False), (H, False), (H, True), (k, True), (H, False)]
        rows.append(seq)
    for H in hb:
        seq = []
        for G in hb:
            seq += [(H, False), (G, False), (H, True), (G, True),
                    (H, False), (G, True), (H, True), (G, False)]
        rows.append(seq)
    row = 0
    for seq in rows:
        for flip in (False, True):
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
