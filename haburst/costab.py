"""The characterizer against the one before issue 16, on the same machine at the same time.

    python3 -m haburst.costab [--base 6aaea3b] [--cores 0,1 2,3] [--out reports/charlib_ab.json]

Clones the repository at the base commit and at HEAD under build/ab/, builds the cells in
each (Magic), then runs both characterizers at once (every cell of each list, every
corner, --jobs 2), each pinned to its own cores (taskset), and writes their wall and
core-seconds (os.wait4: the characterizer and every process it waited for), per cell
and corner, and their ratio to --out.  haburst.gaps reads it: issue 16 asks for the
characterizer at <= 1/6 of the base's core-seconds per cell and corner.

Core-seconds depend on the machine and on what else runs: the two run side by side, on
disjoint cores, so that both see the same machine.  A side that fails fails the command.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from haburst import tech

TARGET = 1 / 6          # issue 16: the characterizer at <= 1/6 of the base's core-seconds


def _git(*args: str, cwd: Path = tech.ROOT) -> str:
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True,
                          check=True).stdout.strip()


def _clone(rev: str, where: Path) -> str:
    if where.exists():
        subprocess.run(["rm", "-rf", str(where)], check=True)
    subprocess.run(["git", "clone", "-q", str(tech.ROOT), str(where)], check=True)
    subprocess.run(["git", "checkout", "-q", rev], cwd=where, check=True)
    return _git("rev-parse", "--short", "HEAD", cwd=where)


def _start(where: Path, cores: str, log: Path) -> subprocess.Popen:
    env = dict(os.environ, HB_BUILD=str(where / "build"), HB_RUN=f"ab-{where.name}",
               HB_GOAL="ab")
    cmd = ["taskset", "-c", cores, sys.executable, "-m", "haburst.charlib", "--corner", "all",
           "--out", str(where / "build" / "lib"), "--jobs", "2"]
    return subprocess.Popen(cmd, cwd=where, env=env, stdout=log.open("w"),
                            stderr=subprocess.STDOUT)


def measure(base: str, cores: tuple[str, str], top: Path) -> dict:
    sides = {"base": base, "head": "HEAD"}
    info: dict = {}
    for name, rev in sides.items():
        where = top / name
        info[name] = dict(commit=_clone(_git("rev-parse", rev), where))
        subprocess.run([sys.executable, "-m", "haburst.magic"], cwd=where, check=True,
                       env=dict(os.environ, HB_BUILD=str(where / "build")),
                       capture_output=True)
    procs = {}
    for (name, c) in zip(sides, cores):
        info[name]["cores"] = c
        info[name]["t0"] = time.monotonic()
        procs[name] = _start(top / name, c, top / f"{name}.log")
    by_pid = {p.pid: n for n, p in procs.items()}
    while by_pid:
        pid, status, ru = os.wait4(-1, 0)
        name = by_pid.pop(pid, None)
        if name is None:
            continue
        rc = os.waitstatus_to_exitcode(status)
        if rc != 0:
            raise SystemExit(f"costab: the {name} characterizer failed (rc {rc}): "
                             f"{top / (name + '.log')}")
        info[name].update(wall_s=time.monotonic() - info[name].pop("t0"),
                          core_s=ru.ru_utime + ru.ru_stime)
    for name in sides:
        log = (top / f"{name}.log").read_text()
        line = [ln for ln in log.splitlines() if ln.startswith("characterized ")]
        if not line:
            raise SystemExit(f"costab: no 'characterized' line in {top / (name + '.log')}")
        cells = line[-1].split(" at ")[0].removeprefix("characterized ").split(", ")
        corners = line[-1].split(" at ")[1].split(" in ")[0].split(", ")
        info[name].update(cells=len(cells), corners=len(corners),
                          per_cell_corner=info[name]["core_s"] / (len(cells) * len(corners)))
    return info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.costab", description=__doc__.split("\n")[0])
    ap.add_argument("--base", default="6aaea3b")
    ap.add_argument("--cores", nargs=2, default=["0,1", "2,3"], metavar=("BASE", "HEAD"))
    ap.add_argument("--out", type=Path, default=tech.ROOT / "reports" / "charlib_ab.json")
    a = ap.parse_args(argv)
    tech.kit()
    info = measure(a.base, tuple(a.cores), tech.BUILD / "ab")
    ratio = info["head"]["per_cell_corner"] / info["base"]["per_cell_corner"]
    out = dict(base=info["base"], head=info["head"], ratio=ratio, target=TARGET,
               date=datetime.now(timezone.utc).strftime("%Y-%m-%d"), nproc=os.cpu_count(),
               command="python3 -m haburst.costab " + " ".join(argv or sys.argv[1:]))
    a.out.write_text(json.dumps(out, indent=1) + "\n")
    print(f"characterizer: {info['head']['per_cell_corner']:.1f} core-s per cell and corner "
          f"at {info['head']['commit']}, {info['base']['per_cell_corner']:.1f} at "
          f"{info['base']['commit']}: 1/{1 / ratio:.2f} (target 1/6); wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
