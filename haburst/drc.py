"""Sign-off DRC: the kit's run_drc.py, full rule set, no density; verdict from the lyrdb.

    python3 -m haburst.drc [GDS ...] [--top CELL] [--run-dir DIR] [--mp N]

Without GDS: every cell of the list, build/cells/NAME.gds, in one run of the deck (a
batch: each cell placed apart in one GDS, each marker traced back to its cell).

The count is the number of <item> elements over every .lyrdb the run wrote; the exit
code of run_drc.py is never taken as the verdict.  Exit 0 only for a count of 0.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import tech as t


def count_items(run_dir: Path) -> tuple[int, dict[str, int]]:
    """Violations over all lyrdb files in run_dir: (total, per rule)."""
    dbs = sorted(Path(run_dir).rglob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"no .lyrdb in {run_dir}: the DRC did not run")
    per: dict[str, int] = {}
    total = 0
    for db in dbs:
        text = db.read_text(errors="replace")
        if "</report-database>" not in text:
            raise RuntimeError(f"{db} is truncated")
        for item in re.findall(r"<item>(.*?)</item>", text, re.S):
            m = re.search(r"<category>'?([^<']*)'?</category>", item)
            rule = m.group(1) if m else "?"
            per[rule] = per.get(rule, 0) + 1
            total += 1
    return total, per


def markers(run_dir: Path) -> list[tuple[str, str, float, float]]:
    """(rule, cell, x, y) of every <item>: the cell it is reported in and its first
    coordinate pair there (um)."""
    out = []
    for db_ in sorted(Path(run_dir).rglob("*.lyrdb")):
        for item in re.findall(r"<item>(.*?)</item>", db_.read_text(errors="replace"), re.S):
            m = re.search(r"<category>'?([^<']*)'?</category>", item)
            c = re.search(r"<cell>([^<]*)</cell>", item)
            v = re.search(r"<value>[^(]*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)", item)
            if not v or not c:
                raise RuntimeError(f"{db_}: a marker without its cell or coordinates")
            out.append((m.group(1) if m else "?", c.group(1), float(v.group(1)), float(v.group(2))))
    return out


GAP = 10.0        # um between the cells of a batch: far beyond any rule's reach


def batch(items: list[tuple[str, Path, str]], out: Path) -> dict[str, tuple[float, float, float, float]]:
    """One GDS with the top cell `top` of each (label, gds, top) copied in, each under
    its own name, placed left to right GAP apart; returns {label: its box (um)}."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    root = ly.create_cell("hb_drc_batch")
    boxes, x = {}, 0.0
    for k, (label, gds, top) in enumerate(items):
        src = kdb.Layout()
        src.read(str(gds))
        sc = src.cell(top)
        if sc is None:
            raise SystemExit(f"{gds}: no cell {top}")
        c = ly.create_cell(f"b{k}_{top}")
        c.copy_tree(sc)
        b = c.dbbox()
        root.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x - b.left, -b.bottom)))
        boxes[label] = (x, 0.0, x + b.width(), b.height())
        x += b.width() + GAP
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return boxes


def run_batch(items: list[tuple[str, Path, str]], run_dir: Path | None = None,
              mp: int | None = None) -> tuple[dict[str, tuple[int, dict[str, int]]], str]:
    """DRC of many cells in one run of the deck: ({label: (violations, per rule)}, the
    command).  A marker outside every cell's box (it cannot be traced) is a failure."""
    run_dir = Path(run_dir or t.BUILD / "drc" / "batch").resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    boxes = batch(items, run_dir / "hb_drc_batch.gds")
    total, _, cmd = run(run_dir / "hb_drc_batch.gds", "hb_drc_batch", run_dir / "deck", mp)
    res: dict[str, tuple[int, dict[str, int]]] = {label: (0, {}) for label in boxes}
    names = {f"b{k}_{top}": label for k, (label, _, top) in enumerate(items)}
    lost = 0
    for rule, cell, x, y in markers(run_dir / "deck"):
        # reported in a cell of the batch (its own coordinates) or in the batch's top
        where = [names[cell]] if cell in names else [
            lb for lb, (x1, y1, x2, y2) in boxes.items()
            if cell == "hb_drc_batch" and x1 - 1 <= x <= x2 + 1 and y1 - 1 <= y <= y2 + 1]
        if not where:
            lost += 1
            continue
        n, per = res[where[0]]
        per[rule] = per.get(rule, 0) + 1
        res[where[0]] = (n + 1, per)
    if lost or sum(n for n, _ in res.values()) != total:
        raise RuntimeError(f"{lost} of {total} markers in {run_dir} lie outside every cell")
    return res, cmd


def command(gds: Path, top: str, run_dir: Path, mp: int) -> list[str]:
    return [t.kit_python(), str(t.klayout_tech() / "drc" / "run_drc.py"),
            f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
            "--no_density", f"--mp={mp}"]


def run(gds: Path, top: str | None = None, run_dir: Path | None = None, mp: int | None = None):
    gds = Path(gds).resolve()
    top = top or gds.stem
    run_dir = Path(run_dir or t.BUILD / "drc" / gds.stem).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    mp = mp or int(os.environ.get("HB_MP", "2"))
    cmd = command(gds, top, run_dir, mp)
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "run_drc.stdout.log").write_text(p.stdout + p.stderr)
    total, per = count_items(run_dir)
    return total, per, " ".join(cmd)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path, nargs="*")
    ap.add_argument("--top")
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--mp", type=int)
    a = ap.parse_args(argv)
    from .cells import CELLS
    if not a.gds:
        items = [(c, t.BUILD / "cells" / f"{c}.gds", c) for c in CELLS]
        for _, g, _ in items:
            if not g.is_file():
                raise SystemExit(f"no such GDS: {g}")
        res, cmd = run_batch(items, a.run_dir, a.mp)
        for c, (n, per) in res.items():
            print(f"DRC {c}: {n} violations  (one batch: {cmd})")
            for rule, k in sorted(per.items()):
                print(f"  {rule}: {k}")
        return 0 if not any(n for n, _ in res.values()) else 1
    paths = a.gds
    if len(paths) > 1 and (a.top or a.run_dir):
        ap.error("--top and --run-dir take one GDS")
    bad = 0
    for g in paths:
        if not g.is_file():
            raise SystemExit(f"no such GDS: {g}")
        total, per, cmd = run(g, a.top, a.run_dir, a.mp)
        print(f"DRC {g.name}: {total} violations  ({cmd})")
        for rule, n in sorted(per.items()):
            print(f"  {rule}: {n}")
        bad += total != 0
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
