"""EM check of the bridge's current paths: wire widths and cut counts against the kit's
current-density rules (tech.J_WIRE, tech.I_CUT: the process specification, section 2.15).

    python3 -m haburst.em [CELL ...] [--gds GDS]      (default: every cell with `em` nets)

A cell's description names the current each bridge net carries through it
(CellSpec.em, mA).  The check reads the GDS (Metal1..Metal5, Cont, Via1..Via4, joined
into nets and named by the pin labels) and, for each such net, takes the current along
its path from the device contacts up to its strap:
  * contacts: (Cont on the net's Metal1) x 0.3 mA >= I;  Via1 and Via2 x 0.4 mA >= I;
    Via3 >= 2/3 I and Via4 >= 1/3 I (the strap's layers above Metal3 share the current);
  * each Metal1 column carries I x its share of the contacts, collected by its Via1s:
    width x 1 mA/um >= share / (its Via1s);
  * each Metal2 column carries I x its share of the Via1s: width x 2 mA/um >= share;
and every strap of the cell (the bands: Metal3 + Metal4 + Metal5 heights) carries the
row's current: sum of widths x 2 mA/um >= tech.I_STRAP (3 mA).
Each element's capacity is the current of the net (or strap) at which it reaches its
limit; a cell passes when every capacity is at least its current.  Exit 0 when every
cell passes.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells
from . import tech as t

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0)}
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
STRAPS = ("Metal3", "Metal4", "Metal5")
GATPOLY = (5, 0)


@dataclass
class Element:
    net: str
    what: str
    capacity: float      # mA of the net (or the strap) at which this element is at its limit
    need: float          # mA the net (or strap) carries

    @property
    def ok(self) -> bool:
        return self.capacity >= self.need - 1e-12


def _nets(gds: Path, top: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SystemExit(f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in LAYERS.items()}
    cut = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in CUTS.items()}
    for n, (l, _) in LAYERS.items():
        txt = l2n.make_text_layer(ly.layer(l, 25), n + "_lbl")
        l2n.connect(lay[n])
        l2n.connect(lay[n], txt)
    l2n.connect(cut["Cont"])
    l2n.connect(cut["Cont"], lay["Metal1"])
    names = list(LAYERS)
    for v, lo, hi in zip(list(CUTS)[1:], names, names[1:]):
        l2n.connect(cut[v])
        l2n.connect(lay[lo], cut[v])
        l2n.connect(cut[v], lay[hi])
    l2n.extract_netlist()
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*GATPOLY)))
    return db, ly, l2n, lay, cut, poly


def elements(gds: Path, top: str, currents: dict[str, float],
             strap: float = t.I_STRAP) -> list[Element]:
    """Every element of every named net's path with its capacity and need."""
    db, ly, l2n, lay, cut, poly = _nets(gds, top)
    dbu = ly.dbu
    circuit = l2n.netlist().circuit_by_name(top)
    by_name = {n.name: n for n in circuit.each_net() if n.name}
    out: list[Element] = []
    for net, band in t.BANDS.items():
        if net not in by_name:
            continue
        width = 0.0
        for layer in STRAPS:
            reg = l2n.shapes_of_net(by_name[net], lay[layer], True).merged()
            strips = [p.bbox() for p in reg.each() if p.bbox().width() * dbu > 1.0]
            width += max((b.height() * dbu for b in strips), default=0.0)
        out.append(Element(net, f"strap {'+'.join(STRAPS)} {width:.3f} um",
                           width * t.J_WIRE["Metal3"], strap))
    for net, need in currents.items():
        if net not in by_name:
            raise SystemExit(f"{top}: no net {net} in {gds}")
        n = by_name[net]
        shapes = {k: l2n.shapes_of_net(n, r, True) for k, r in {**lay, **cut}.items()}
        conts = shapes["Cont"] - shapes["Cont"].interacting(poly)
        count = {k: shapes[k].count() for k in ("Via1", "Via2", "Via3", "Via4")}
        count["Cont"] = conts.count()
        for k, frac in (("Cont", 1.0), ("Via1", 1.0), ("Via2", 1.0), ("Via3", 2 / 3), ("Via4", 1 / 3)):
            out.append(Element(net, f"{count[k]} {k}", count[k] * t.I_CUT[k] / frac, need))
        m1 = list(shapes["Metal1"].merged().each())
        total_c = max(count["Cont"], 1)
        for p in m1:
            pr = db.Region(p)
            c = conts.interacting(pr).count()
            if not c:
                continue
            v = shapes["Via1"].interacting(pr).count()
            b = p.bbox()
            w = min(b.width(), b.height()) * dbu
            frac = c / total_c / max(v, 1)
            cap = 0.0 if v == 0 else w * t.J_WIRE["Metal1"] / frac
            out.append(Element(net, f"Metal1 column at x {b.center().x * dbu:.3f} ({w:.3f} um, "
                                    f"{c} Cont, {v} Via1)", cap, need))
        total_v = max(count["Via1"], 1)
        for p in shapes["Metal2"].merged().each():
            pr = db.Region(p)
            v = shapes["Via1"].interacting(pr).count()
            if not v:
                continue
            b = p.bbox()
            w = min(b.width(), b.height()) * dbu
            out.append(Element(net, f"Metal2 column at x {b.center().x * dbu:.3f} ({w:.3f} um, "
                                    f"{v} Via1)", w * t.J_WIRE["Metal2"] / (v / total_v), need))
    return out


def capacity(gds: Path, top: str, currents: dict[str, float]) -> float:
    """The largest scale of the cell's currents (and the strap's) that still passes."""
    els = elements(gds, top, currents)
    return min(e.capacity / e.need for e in els)


def check(gds: Path, top: str, currents: dict[str, float], strap: float = t.I_STRAP) -> list[str]:
    return [f"{top} {e.net}: {e.what} carries {e.capacity:.3g} mA, the path needs {e.need:.3g} mA"
            for e in elements(gds, top, currents, strap) if not e.ok]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", type=Path, help="with one cell: this GDS instead of build/cells/")
    a = ap.parse_args(argv)
    names = [c for c in cells.select(a.cells) if cells.spec(c).em]
    if a.gds and len(names) != 1:
        ap.error("--gds takes one cell with em nets")
    bad = 0
    for c in names:
        g = a.gds or t.BUILD / "cells" / f"{c}.gds"
        if not g.is_file() or g.stat().st_size == 0:
            raise SystemExit(f"no such GDS: {g}")
        errs = check(g, c, cells.spec(c).em)
        margin = capacity(g, c, cells.spec(c).em)
        print(f"EM {c}: " + ("every path within the current-density rules" if not errs
                             else f"{len(errs)} elements over") + f" (margin {margin:.2f}x)")
        for e in errs:
            print("FAIL", e)
        bad += bool(errs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
