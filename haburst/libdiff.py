"""What moved between two Liberty sets, by corner and entry type (a release note).

    python3 -m haburst.libdiff NEW_DIR OLD_DIR [CELL ...]

For every corner of tech.CORNERS, the cells' numeric entries of NEW_DIR/hb_CORNER.lib
against OLD_DIR's: per entry type (the arc's timing_type, or an input pin's energy or
capacitance), how many figures, how many moved by more than 1 % and by more than the
step-error floor of their kind (0.5 ps for a time, 2e-5 pJ for an energy: a figure
near zero moves by many percent without meaning), and the largest move down and up
among those above the floor.  A cell or entry in one set and not the other is an error.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from haburst import cells, libcheck, libread, tech

_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
           "fall_power")


def entry_type(key: str) -> str | None:
    """'three_state_enable cell_rise', 'A internal_power rise_power', 'rise_capacitance'
    ...; None for what is not a cell's figure (index, area, leakage, limits)."""
    m = re.match(r"cell\(([^)]*)\)", key)
    leaf = [p.split("(")[0].split("[")[0].split("#")[0] for p in key.split("/")]
    if not m or "index_1" in key or "index_2" in key or "leakage" in key:
        return None
    table = next((p for p in leaf if p in _TABLES), None)
    if table:
        t = re.search(r"timing_type=(\w+)", key)
        if t:
            return f"{t.group(1)} {table}"
        rp = re.search(r"related_pin=(\w+)", key)
        return f"{rp.group(1)}->output {table}" if rp else f"input pin {table}"
    cap = next((p for p in leaf if p.endswith("capacitance") or p.endswith("capacitance_range")), None)
    if cap and not cap.startswith("max"):
        return f"input pin {cap}{'[' + key.rsplit('[', 1)[1] if cap.endswith('range') else ''}"
    return None


def floor(etype: str) -> float:
    return 2e-5 if etype.endswith("_power") else 0.0 if "capacitance" in etype else 0.0005


def moved(new: Path, old: Path, names: list[str]) -> dict[str, dict]:
    a = libcheck.flatten(libread.load(new))
    b = libcheck.flatten(libread.load(old))
    keys = {k for k in set(a) | set(b) if re.match(r"cell\(([^)]*)\)", k)
            and re.match(r"cell\(([^)]*)\)", k).group(1) in names}
    lost = sorted(k for k in keys if (k in a) != (k in b))
    if lost:
        raise SystemExit(f"libdiff: {lost[0]} is in one set only ({new}, {old})")
    out: dict[str, dict] = defaultdict(lambda: dict(n=0, moved=0, down=0.0, up=0.0))
    for k in sorted(keys):
        et = entry_type(k)
        if et is None or isinstance(b[k], str):
            continue
        va, vb = float(a[k]), float(b[k])
        r = out[et]
        r["n"] += 1
        if vb == 0 or abs(va - vb) <= floor(et):
            continue
        pct = (va - vb) / abs(vb) * 100
        r["moved"] += abs(pct) > 1
        r["down"], r["up"] = min(r["down"], pct), max(r["up"], pct)
    return dict(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.libdiff", description=__doc__.split("\n")[0])
    ap.add_argument("new", type=Path)
    ap.add_argument("old", type=Path)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = cells.select(a.cells)
    print("| corner | entry type | figures | moved > 1 % | most down | most up |")
    print("| --- | --- | ---: | ---: | ---: | ---: |")
    for c, corner in tech.CORNERS.items():
        f = f"hb_{corner['lib']}.lib"
        for et, r in sorted(moved(a.new / f, a.old / f, names).items()):
            print(f"| {c} | {et} | {r['n']} | {r['moved']} | {r['down']:+.2f} % | {r['up']:+.2f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
