"""Sign-off DRC: the kit's run_drc.py, full rule set, no density; verdict from the lyrdb.

    python3 -m haburst.drc [GDS ...] [--top CELL] [--run-dir DIR] [--mp N]

Without GDS: every cell of the list, build/cells/NAME.gds.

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
    paths = a.gds or [t.BUILD / "cells" / f"{c}.gds" for c in CELLS]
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
