"""Damaged copies of a cell's views, each made to be caught by one sign-off step.

    python3 -m haburst.damage [CELL ...] [--out DIR]     (default: every cell of the list)

Writes into build/damaged/CELL/ (from build/cells/CELL.* and cdl/CELL.cdl):
  m1_space.gds       a Metal1 shape widened to 0.10 um from its neighbour (< M1.b 0.18)  -> DRC
  no_contact.gds     the only Cont of the input pin's net removed                        -> LVS
  labels_swapped.gds the labels (and pins) of the two inputs exchanged                    -> LVS
  cdl_swapped.cdl    the two inputs exchanged in the CDL body                              -> LVS
  inner_cut.gds      the Metal1 strap of an inner node cut (a switch cell: a contact
                     column's Metal2 under its band, or a keeper's source column)           -> LVS
  pin_moved.lef      a LEF pin rectangle moved off its Metal1 shape                        -> LEF check
  gate_cut.gds       (a leg) the poly contact of one code gate finger removed, so that
                     finger's gate floats                                  -> DC test after extraction
The Liberty copy (a delay halved) is made by haburst.libcheck.
"""
from __future__ import annotations

import argparse
import re
import shutil
from pathlib import Path

import klayout.db as db

from . import tech as t
from . import cells

M1, M1_PIN, M1_LBL, CONT = (8, 0), (8, 2), (8, 25), (6, 0)


def _load(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _um(ly, v):
    return int(round(v / ly.dbu))


def m1_space(gds: Path, out: Path, pin: str, gap: float = 0.10) -> Path:
    """Widen the pin's Metal1 rectangle to the right until `gap` from the next Metal1."""
    ly, top = _load(gds)
    m1 = db.Region(top.shapes(ly.layer(*M1))).merged()
    desc = cells.module(top.name).build()
    r = next(p.rect for p in desc.pins if p.name == pin)
    box = db.DBox(r.x1, r.y1, r.x2, r.y2).to_itype(ly.dbu)
    own = m1.interacting(db.Region(box))
    others = m1 - own
    probe = db.Region(db.Box(box.right, box.bottom, box.right + _um(ly, 2.0), box.top))
    hits = others & probe
    if hits.is_empty():
        raise RuntimeError(f"no Metal1 right of pin {pin}")
    right = min(b.bbox().left for b in hits.each())
    top.shapes(ly.layer(*M1)).insert(db.Box(box.right, box.bottom, right - _um(ly, gap), box.top))
    ly.write(str(out))
    return out


def _erase(gds: Path, out: Path, layer: tuple[int, int], hit, what: str) -> Path:
    """Write gds without the shapes of `layer` for which hit(layout, centre) holds."""
    ly, top = _load(gds)
    li = ly.layer(*layer)
    gone = [s for s in top.shapes(li).each() if hit(ly, top, s.bbox().center())]
    if not gone:
        raise RuntimeError(f"no {what}")
    for s in gone:
        top.shapes(li).erase(s)
    ly.write(str(out))
    return out


def no_contact(gds: Path, out: Path, pin: str) -> Path:
    """Remove every Cont under the pin's Metal1 shape (the pin net's only contact)."""
    def under(ly, top, c):
        r = next(p.rect for p in cells.module(top.name).build().pins if p.name == pin)
        return db.DBox(r.x1, r.y1, r.x2, r.y2).to_itype(ly.dbu).contains(c)
    return _erase(gds, out, CONT, under, f"Cont under pin {pin}")


def labels_swapped(gds: Path, out: Path, a: str, b: str) -> Path:
    ly, top = _load(gds)
    n = 0
    for spec in (M1_LBL, M1_PIN):
        for s in top.shapes(ly.layer(*spec)).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    if n < 2:
        raise RuntimeError(f"labels {a}, {b} not found")
    ly.write(str(out))
    return out


def cdl_swapped(cdl: Path, out: Path, a: str, b: str) -> Path:
    """Exchange two nets in the device lines of the CDL (the pin list is kept)."""
    text = Path(cdl).read_text()
    lines = []
    for line in text.splitlines():
        if line.upper().startswith("M"):
            words = line.split()
            words = [b if w == a else a if w == b else w for w in words]
            line = " ".join(words)
        lines.append(line)
    new = "\n".join(lines) + "\n"
    if new == text:
        raise RuntimeError("nothing swapped")
    Path(out).write_text(new)
    return out


LAYERS = {"Metal1": M1, "Via1": (19, 0)}


def inner_cut(gds: Path, out: Path, x: float, y: float, w: float = 0.20,
              layer: str = "Metal1") -> Path:
    """Cut the shape of `layer` at (x, y) across its short side with a slot w wide: a
    vertical slot through a shape wider than tall, a horizontal one through a column.
    Via1: remove every Via1 of the column at x (a switch cell's contact column, which
    then reaches its strap no more)."""
    if layer == "Via1":
        return _erase(gds, out, LAYERS[layer],
                      lambda ly, _, c: abs(c.x - _um(ly, x)) < _um(ly, w / 2), f"Via1 at x = {x}")
    ly, top = _load(gds)
    li = ly.layer(*LAYERS[layer])
    reg = db.Region(top.shapes(li)).merged()
    pt = db.DPoint(x, y).to_itype(ly.dbu)
    hit = [p for p in reg.each() if p.inside(pt)]
    if not hit:
        raise RuntimeError(f"no {layer} at ({x}, {y})")
    bb = hit[0].bbox()
    h = _um(ly, w / 2)
    if bb.height() > bb.width():
        slot = db.Region(db.Box(bb.left, pt.y - h, bb.right, pt.y + h))
    else:
        slot = db.Region(db.Box(pt.x - h, bb.bottom, pt.x + h, bb.top))
    keep = reg - (slot & db.Region(hit[0]))
    top.shapes(li).clear()
    top.shapes(li).insert(keep)
    ly.write(str(out))
    return out


def gate_cut(gds: Path, out: Path, x: float, y: float) -> Path:
    """Remove the Cont of the poly contact at (x, y): the gate finger it fed floats."""
    def at(ly, _, c):
        return c.distance(db.DPoint(x, y).to_itype(ly.dbu)) < _um(ly, 0.08)
    return _erase(gds, out, CONT, at, f"Cont at ({x}, {y})")


def pin_moved(lef: Path, out: Path, pin: str, dy: float = 1.0) -> Path:
    text = Path(lef).read_text()
    m = re.search(rf"(PIN {pin}\b.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", text, re.S)
    if not m:
        raise RuntimeError(f"no RECT for pin {pin}")
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    new = f"{m.group(1)}{x1:.3f} {y1 + dy:.3f} {x2:.3f} {y2 + dy:.3f}"
    Path(out).write_text(text[:m.start()] + new + text[m.end():])
    return out


# What each cell's damaged copies touch: read from its description (CellSpec.damage).
def make_all(name: str, out: Path | None = None) -> dict[str, Path]:
    plan = cells.spec(name).damage
    src = t.BUILD / "cells"
    out = Path(out or t.BUILD / "damaged" / name)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    gds, lef = src / f"{name}.gds", src / f"{name}.lef"
    cdl = t.ROOT / "cdl" / f"{name}.cdl"
    a, b = plan["swap"]
    return {
        "m1_space": m1_space(gds, out / "m1_space.gds", plan["m1_space_pin"]),
        "no_contact": no_contact(gds, out / "no_contact.gds", plan["only_contact_pin"]),
        "labels_swapped": labels_swapped(gds, out / "labels_swapped.gds", a, b),
        "cdl_swapped": cdl_swapped(cdl, out / "cdl_swapped.cdl", a, b),
        "inner_cut": inner_cut(gds, out / "inner_cut.gds", *plan["inner_cut_at"],
                               layer=plan.get("inner_cut_layer", "Metal1")),
        "pin_moved": pin_moved(lef, out / "pin_moved.lef", plan["lef_pin"]),
    } | ({"gate_cut": gate_cut(gds, out / "gate_cut.gds", *plan["gate_cut_at"])}
         if "gate_cut_at" in plan else {})


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", type=Path, help="with one cell: write here")
    a = ap.parse_args(argv)
    names = cells.select(a.cells)
    if a.out and len(names) != 1:
        ap.error("--out takes one cell")
    for n in names:
        for k, p in make_all(n, a.out).items():
            print(n, k, p)


if __name__ == "__main__":
    main()
