"""LEF checks: every pin shape lies on the GDS Metal1 of its own labelled net; row rules.

    python3 -m haburst.lefcheck [LEF GDS [--committed LEF]]
    python3 -m haburst.lefcheck --write       # lef/NAME.lef from build/cells (make views)

Without arguments: every cell of the list, build/cells/NAME.{lef,gds} against the
committed lef/NAME.lef.

- SIZE is a whole number of CoreSites by the row height, SITE CoreSite, CLASS CORE.
- The pins are the description's, each with its DIRECTION and USE (Vs USE POWER).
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


METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
STRAP_LEF = ("Metal3", "Metal4", "Metal5")


class Nets:
    """The cell's metal nets (Metal1..Metal5 joined through Via1..Via4), named by the
    pin labels (datatype 25 of each metal)."""

    def __init__(self, ly, cell):
        import klayout.db as db
        self.db, self.ly = db, ly
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        self.layers, self.labels = {}, {}
        for name, (l, d) in METALS.items():
            self.layers[name] = self.l2n.make_layer(ly.layer(l, d), name)
            self.labels[name] = self.l2n.make_text_layer(ly.layer(l, 25), name + "_lbl")
            self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[name], self.labels[name])
        order = list(METALS)
        for (vn, (l, d)), lo, hi in zip(VIAS.items(), order, order[1:]):
            v = self.l2n.make_layer(ly.layer(l, d), vn)
            self.l2n.connect(v)
            self.l2n.connect(self.layers[lo], v)
            self.l2n.connect(v, self.layers[hi])
        self.l2n.extract_netlist()
        self.texts = {}
        for name, (l, d) in METALS.items():
            for s in cell.shapes(ly.layer(l, 25)).each():
                if s.is_text():
                    self.texts.setdefault(s.text_string, name)

    def label_layer(self, pin: str) -> str | None:
        return self.texts.get(pin)

    def net_under(self, layer: str, x1, y1, x2, y2) -> str | None:
        """The name of the net whose shapes on `layer` cover the rectangle; None if no
        one shape covers it.  An unnamed net reads '?'."""
        db = self.db
        box = db.DBox(x1, y1, x2, y2).to_itype(self.ly.dbu)
        net = self.l2n.probe_net(self.layers[layer], db.DPoint((x1 + x2) / 2, (y1 + y2) / 2))
        if net is None:
            return None
        shapes = self.l2n.shapes_of_net(net, self.layers[layer], True).merged()
        if not (db.Region(box) - shapes).is_empty():
            return None
        return net.name or "?"


def declared(m: LefMacro) -> list[str]:
    """The macro's pins are the description's, each with its DIRECTION and USE (Vs is
    USE POWER, GR USE GROUND); a macro of no cell of the list is not judged here."""
    from . import cells
    if m.name not in cells.CELLS:
        return []
    spec = cells.spec(m.name)
    errs = []
    if sorted(m.pins) != sorted(spec.port_order):
        errs.append(f"{m.name}: LEF pins {sorted(m.pins)}, the description has {sorted(spec.port_order)}")
    for ps in spec.pins:
        lp = m.pins.get(ps.name)
        if lp is None:
            continue
        if (lp.direction, lp.use) != (ps.direction.upper(), ps.use.upper()):
            errs.append(f"{m.name}/{ps.name}: DIRECTION {lp.direction} USE {lp.use}, the "
                        f"description has {ps.direction.upper()} {ps.use.upper()}")
    return errs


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
        nets = Nets(ly, cell)
        for want, use, yc in (("VDD", "POWER", t.ROW_H), ("VSS", "GROUND", 0.0)):
            p = m.pins.get(want)
            rail = (0.0, yc - t.RAIL_W / 2, w, yc + t.RAIL_W / 2)
            if p is None or p.use != use:
                errs.append(f"{m.name}: pin {want} missing or not USE {use}")
            elif not any(r[0] == "Metal1" and abs(r[1] - rail[0]) + abs(r[2] - rail[1]) + abs(r[3] - rail[2]) + abs(r[4] - rail[3]) < 1e-6
                         for r in p.rects):
                errs.append(f"{m.name}: pin {want} has no Metal1 rail {rail}")
        errs += declared(m)
        for p in m.pins.values():
            if not p.rects:
                errs.append(f"{m.name}/{p.name}: no shapes")
            lab = nets.label_layer(p.name)
            if lab is None:
                errs.append(f"{m.name}/{p.name}: no label in the GDS")
                continue
            for layer, x1, y1, x2, y2 in p.rects:
                if layer not in METALS:
                    errs.append(f"{m.name}/{p.name}: shape on {layer}")
                    continue
                on = nets.net_under(layer, x1, y1, x2, y2)
                if on is None:
                    errs.append(f"{m.name}/{p.name}: RECT {x1} {y1} {x2} {y2} is off the GDS {layer}")
                elif on != p.name:
                    errs.append(f"{m.name}/{p.name}: RECT {x1} {y1} {x2} {y2} is on {layer} "
                                f"of another net ({on})")
            band = t.BANDS.get(p.name)
            if lab != "Metal1" and band is not None:
                # a bridge strap: on its band, every strap layer, the full cell width
                for layer in STRAP_LEF:
                    if not any(r[0] == layer and abs(r[1]) < 1e-6 and abs(r[3] - w) < 1e-6
                               and abs(r[2] - band[0]) < 1e-6 and abs(r[4] - band[1]) < 1e-6
                               for r in p.rects):
                        errs.append(f"{m.name}/{p.name}: no {layer} strap 0 {band[0]} {w} {band[1]}")
                continue
            if lab != "Metal1":
                errs.append(f"{m.name}/{p.name}: labelled on {lab}, which is no strap's band")
                continue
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
