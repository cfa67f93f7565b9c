"""LEF checks: every pin shape lies on the GDS Metal1 of its own labelled net; row rules.

    python3 -m haburst.lefcheck [LEF GDS [--committed LEF]]
    python3 -m haburst.lefcheck --write       # lef/NAME.lef from build/cells (make views)

Without arguments: every cell of the list, build/cells/NAME.{lef,gds} against the
committed lef/NAME.lef.

- SIZE is a whole number of CoreSites by the row height, SITE CoreSite, CLASS CORE.
- VDD/VSS are USE POWER/GROUND and hold the 0.44 um Metal1 rails centred on y = 3.78 / 0.
- Each pin RECT is covered by one GDS Metal1 polygon that carries the pin's label.
- Each signal pin holds a Metal1 track crossing (x and y on the 0.48 um grid).
- With --committed: the committed LEF equals the generated one, byte for byte.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tech as t


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    size: tuple[float, float] = (0.0, 0.0)
    site: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)


def parse(lef: Path) -> dict[str, LefMacro]:
    macros: dict[str, LefMacro] = {}
    mac = pin = None
    layer = ""
    in_obs = False
    for raw in Path(lef).read_text().splitlines():
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            mac = macros.setdefault(tok[1], LefMacro(tok[1]))
        elif mac is None:
            continue
        elif k == "CLASS" and pin is None and not in_obs:
            mac.cls = tok[1]
        elif k == "SIZE":
            mac.size = (float(tok[1]), float(tok[3]))
        elif k == "SITE":
            mac.site = tok[1]
        elif k == "PIN":
            pin = mac.pins.setdefault(tok[1], LefPin(tok[1]))
        elif k == "OBS":
            in_obs = True
        elif k == "END" and len(tok) > 1 and pin is not None and tok[1] == pin.name:
            pin = None
        elif k == "END" and len(tok) == 1 and in_obs:
            in_obs = False
        elif pin is not None and k == "DIRECTION":
            pin.direction = tok[1]
        elif pin is not None and k == "USE":
            pin.use = tok[1]
        elif k == "LAYER":
            layer = tok[1]
        elif k == "RECT" and pin is not None:
            pin.rects.append((layer, *map(float, tok[1:5])))
        elif k == "END" and len(tok) > 1 and tok[1] == mac.name:
            mac = None
    return macros


def check(lef: Path, gds: Path) -> list[str]:
    """Problems found; [] is the pass."""
    import klayout.db as db
    errs: list[str] = []
    ly = db.Layout()
    ly.read(str(gds))
    for m in parse(lef).values():
        cell = ly.cell(m.name)
        if cell is None:
            errs.append(f"{m.name}: not in {gds}")
            continue
        w, h = m.size
        if m.cls != "CORE" or m.site != "CoreSite":
            errs.append(f"{m.name}: CLASS {m.cls} SITE {m.site}, want CORE / CoreSite")
        if abs(h - t.ROW_H) > 1e-6 or abs(w / t.SITE_W - round(w / t.SITE_W)) > 1e-6:
            errs.append(f"{m.name}: SIZE {w} BY {h} is not whole sites by {t.ROW_H}")
        m1 = db.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
        labels = {}
        for s in cell.shapes(ly.layer(8, 25)).each():
            if s.is_text():
                labels.setdefault(s.text_string, []).append(s.text.trans.disp)
        for want, use, yc in (("VDD", "POWER", t.ROW_H), ("VSS", "GROUND", 0.0)):
            p = m.pins.get(want)
            rail = (0.0, yc - t.RAIL_W / 2, w, yc + t.RAIL_W / 2)
            if p is None or p.use != use:
                errs.append(f"{m.name}: pin {want} missing or not USE {use}")
            elif not any(abs(r[1] - rail[0]) + abs(r[2] - rail[1]) + abs(r[3] - rail[2]) + abs(r[4] - rail[3]) < 1e-6
                         for r in p.rects):
                errs.append(f"{m.name}: pin {want} has no Metal1 rail {rail}")
        for p in m.pins.values():
            if not p.rects:
                errs.append(f"{m.name}/{p.name}: no shapes")
            pts = labels.get(p.name, [])
            if not pts:
                errs.append(f"{m.name}/{p.name}: no label in the GDS")
                continue
            for layer, x1, y1, x2, y2 in p.rects:
                if layer != "Metal1":
                    errs.append(f"{m.name}/{p.name}: shape on {layer}")
                    continue
                box = db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
                owner = [poly for poly in m1.each() if poly.bbox().contains(box.p1)
                         and (db.Region(box) - db.Region(poly)).is_empty()]
                if not owner:
                    errs.append(f"{m.name}/{p.name}: RECT {x1} {y1} {x2} {y2} is off the GDS Metal1")
                elif not any(owner[0].inside(pt) or db.Region(owner[0]).interacting(
                        db.Region(db.Box(pt, pt).enlarged(1))).count() for pt in pts):
                    errs.append(f"{m.name}/{p.name}: RECT {x1} {y1} {x2} {y2} is on Metal1 of another net")
            if p.use not in ("POWER", "GROUND"):
                g = t.M1_PITCH
                hit = any(
                    any(x1 <= i * g <= x2 for i in range(int(x1 // g), int(x2 // g) + 2)) and
                    any(y1 <= j * g <= y2 for j in range(int(y1 // g), int(y2 // g) + 2))
                    for _, x1, y1, x2, y2 in p.rects)
                if not hit:
                    errs.append(f"{m.name}/{p.name}: holds no Metal1 track crossing")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lef", type=Path, nargs="?")
    ap.add_argument("gds", type=Path, nargs="?")
    ap.add_argument("--committed", type=Path)
    ap.add_argument("--write", action="store_true",
                    help="copy every cell's generated LEF to lef/ (make views)")
    a = ap.parse_args(argv)
    if a.write:
        from .cells import CELLS
        for c in CELLS:
            src = t.BUILD / "cells" / f"{c}.lef"
            if not src.is_file():
                raise SystemExit(f"no such file: {src} (make cells)")
            (t.ROOT / "lef" / src.name).write_text(src.read_text())
            print(f"wrote lef/{src.name}")
        return 0
    if (a.lef is None) != (a.gds is None):
        ap.error("give LEF and GDS, or neither")
    from .cells import CELLS
    jobs = [(a.lef, a.gds, a.committed)] if a.lef else [
        (t.BUILD / "cells" / f"{c}.lef", t.BUILD / "cells" / f"{c}.gds", t.ROOT / "lef" / f"{c}.lef")
        for c in CELLS]
    bad = 0
    for lef, gds, committed in jobs:
        for p in (lef, gds):
            if not p.is_file():
                raise SystemExit(f"no such file: {p}")
        errs = check(lef, gds)
        if committed and (not committed.is_file() or committed.read_text() != lef.read_text()):
            errs.append(f"{committed} differs from the generated {lef} (run `make views`)")
        for e in errs:
            print("FAIL", e)
        if not errs:
            print(f"LEF {lef.name}: pins on their shapes, rows and tracks OK")
        bad += bool(errs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
