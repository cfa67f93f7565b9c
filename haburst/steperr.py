"""The characterizer's time-step error: its Liberty against the accuracy reference.

    python3 -m haburst.steperr [CELL ...] [--corner typ|slow|fast|all] [--jobs N]
                               [--ref-dir DIR] [--write FILE.md]
    python3 -m haburst.steperr --compare A.lib REF.lib [CELL ...]

The characterizer (haburst.charlib) lets ngspice control its step (docs/
characterization.md, "Time step and window"); its reference (`charlib --reference`)
runs every transient of the same decks at a step forced to window / 8000, 4x finer than
the step the characterizer forced before.  Every numeric entry of the cells' groups is
compared; the limit (the characterizer issue's) is 0.5 % of the reference, or 0.5 ps
for a time, or 2e-5 pJ for an energy, whichever is larger.  A cell, corner or entry
missing from either file is an error, never a pass.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from haburst import libcheck, libread, tech

REL = 0.005          # 0.5 % of the reference
ABS_TIME = 0.0005    # ns (0.5 ps)
ABS_ENERGY = 2e-5    # pJ

_TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_ENERGY = ("rise_power", "fall_power")


def kind(key: str) -> str:
    """The entry type of a flattened key: time, energy, capacitance, leakage, other."""
    leaf = [p.split("(")[0] for p in key.split("/")]
    if any(p in _TIME for p in leaf):
        return "time"
    if any(p in _ENERGY for p in leaf):
        return "energy"
    if any("capacitance" in p for p in leaf):
        return "capacitance"
    if any("leakage" in p for p in leaf):
        return "leakage"
    return "other"


def limit(k: str, ref: float) -> float:
    ab = {"time": ABS_TIME, "energy": ABS_ENERGY}.get(k, 0.0)
    return max(REL * abs(ref), ab)


@dataclass
class Worst:
    cell: str
    kind: str
    key: str
    value: float
    ref: float

    @property
    def err(self) -> float:
        return abs(self.value - self.ref)

    @property
    def of_limit(self) -> float:
        """The error as a fraction of its limit (> 1: over the limit)."""
        lim = limit(self.kind, self.ref)
        return self.err / lim if lim else (0.0 if self.err == 0 else float("inf"))


def _cell(key: str) -> str | None:
    m = re.match(r"cell\(([^)]*)\)", key)
    return m.group(1) if m else None


def compare(lib: Path, ref: Path, names: list[str]) -> dict[tuple[str, str], Worst]:
    """{(cell, kind): the worst entry relative to its limit} over every numeric entry of
    the named cells (index entries included: they must agree exactly)."""
    a = libcheck.flatten(libread.load(lib))
    b = libcheck.flatten(libread.load(ref))
    out: dict[tuple[str, str], Worst] = {}
    seen = set()
    for key, vb in b.items():
        cell = _cell(key)
        if cell not in names:
            continue
        seen.add(cell)
        if key not in a:
            raise SystemExit(f"{lib}: no {key} (in {ref})")
        va = a[key]
        if isinstance(vb, str) or isinstance(va, str):
            if va != vb:
                raise SystemExit(f"{key}: {va!r} in {lib}, {vb!r} in {ref}")
            continue
        k = kind(key)
        w = Worst(cell, k, key, float(va), float(vb))
        if (cell, k) not in out or w.of_limit > out[(cell, k)].of_limit:
            out[(cell, k)] = w
    missing = sorted(set(names) - seen)
    if missing:
        raise SystemExit(f"{ref}: no cell {', '.join(missing)}")
    extra = [k for k in a if _cell(k) in names and k not in b]
    if extra:
        raise SystemExit(f"{lib}: {extra[0]} is not in {ref}")
    return out


def table(rows: dict[tuple[str, str], Worst], corner: str) -> list[str]:
    out = []
    for (cell, k), w in sorted(rows.items()):
        if k == "other":
            continue
        entry = re.sub(r"\[\d+\]$", "", w.key.split("/", 1)[1])
        out.append(f"| {cell} | {corner} | {k} | {w.value:.6g} | {w.ref:.6g} | "
                   f"{w.err / abs(w.ref) * 100 if w.ref else 0:.3f} % | {w.of_limit:.2f} | "
                   f"`{entry}` |")
    return out


HEAD = ["| cell | corner | entry type | value | reference | error | of the limit | worst entry |",
        "| --- | --- | --- | ---: | ---: | ---: | ---: | --- |"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.steperr",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", choices=list(tech.CORNERS) + ["all"], default="all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--compare", nargs=2, type=Path, metavar=("LIB", "REF"))
    ap.add_argument("--lib-dir", type=Path, default=tech.BUILD / "lib",
                    help="the characterizer's Liberty (default build/lib)")
    ap.add_argument("--ref-dir", type=Path,
                    help="a reference already run (charlib --reference --out DIR): compare "
                         "with it instead of running one")
    ap.add_argument("--write", type=Path, help="write the error table (markdown) here")
    a = ap.parse_args(argv)
    from haburst import cells, charlib
    names = cells.select(a.cells)
    if a.compare:
        pairs = [("?", *a.compare)]
    else:
        corners = list(tech.CORNERS) if a.corner == "all" else [a.corner]
        ref_dir = a.ref_dir or tech.BUILD / "lib_ref"
        if not a.ref_dir:
            args = names + ["--out", str(ref_dir), "--jobs", str(a.jobs), "--reference",
                            "--no-check"]
            for c in corners:
                charlib.main(args + ["--corner", c])
        pairs = [(c, charlib.lib_path(a.lib_dir, c), charlib.lib_path(ref_dir, c))
                 for c in corners]
    lines = list(HEAD)
    bad = 0
    for corner, lib, ref in pairs:
        rows = compare(lib, ref, names)
        lines += table(rows, corner)
        bad += sum(w.of_limit > 1 for w in rows.values())
    print("\n".join(lines))
    if a.write:
        a.write.write_text("\n".join(lines) + "\n")
    print(f"step error: {bad} entry types over the limit" if bad else
          "step error: every entry within the limit")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
