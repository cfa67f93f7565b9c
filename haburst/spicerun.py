"""One ngspice batch run in its own folder, for the DC test (haburst.dc) and the bridge
bench (haburst.bridge): the kit's .spiceinit beside the deck, one thread, the output
kept, the run's core-seconds in the cost ledger, and its result reusable by whoever
asks for the same run again.

    res = spicerun.run(deck_text, folder, outputs=("tran.dat",), reuse=True,
                       cost=("sweep", "hb_swrow", "tt25", "tran"))

Reuse (work done once): after a run that exits 0, its folder holds `run.key`, the
SHA-256 of everything the run reads: the deck's text, the content of every file the
deck names in an .include, the kit's .spiceinit, model files and OSDI models (each
file's size and time), the ngspice executable (path, size, time) and PDK_ROOT.  A later run
with reuse=True and the same key in that folder reads the kept stdout (and its output
files) instead of starting ngspice again.  The build's steps always run (reuse=False:
their ledger lines are real work); the tests pass reuse=True, so a test that asks for
a simulation the build or another test has already run with the same inputs reads its
result (a damaged netlist or another corner is another key).  HB_SPICE_REUSE=0 turns
reuse off everywhere.

Cost: each ngspice start is one line of haburst.cost.record_job(step, cell, corner,
job, cpu_s, wall_s), cpu_s the RUSAGE_CHILDREN difference around the subprocess (each
caller runs one ngspice at a time per process: the bridge's pool workers, the DC test's
loop).  A run read back from its folder ran nothing and writes no line.  The recording
sits in a try of its own, after the run and before its output is read: a ledger that
cannot be written is one line on stderr, and never hides or replaces a failure of the
run itself.
"""
from __future__ import annotations

import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import tech

KEY = "run.key"
STDOUT, STDERR = "stdout.txt", "stderr.txt"


@dataclass
class Result:
    stdout: str
    stderr: str
    returncode: int
    cpu_s: float          # the ngspice child's core-seconds (0 when reused)
    wall_s: float
    reused: bool
    folder: Path


def _stamp(p: Path) -> str:
    try:
        st = p.stat()
        return f"{p} {st.st_size} {st.st_mtime_ns}"
    except OSError:
        return f"{p} missing"


def _includes(deck: str, folder: Path) -> list[Path]:
    out = []
    for m in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', deck, re.I | re.M):
        p = Path(m.group(1))
        out.append(p if p.is_absolute() else folder / p)
    return out


def key(deck: str, folder: Path) -> str:
    """The SHA-256 of everything a run of `deck` in `folder` reads."""
    h = hashlib.sha256()
    h.update(deck.encode())
    for p in _includes(deck, folder):
        h.update(f"\0include {p}\0".encode())
        h.update(p.read_bytes() if p.is_file() else b"missing")
    ng = tech.kit() / "libs.tech" / "ngspice"
    kit_files = [ng / ".spiceinit"] + sorted((ng / "models").glob("*")) + \
        sorted((ng / "osdi").glob("*"))
    for p in kit_files + [Path(shutil.which("ngspice") or "ngspice")]:
        h.update(f"\0{_stamp(p)}".encode())
    h.update(f"\0PDK_ROOT={tech.pdk_root()}".encode())
    return h.hexdigest()


def folder_name(netlist: Path) -> str:
    """A folder name for the runs on a netlist: its file name made safe and a short hash
    of its full path (a damaged copy has the same file name as the netlist it copies)."""
    p = Path(netlist)
    h = hashlib.sha256(str(p.resolve()).encode()).hexdigest()[:8]
    return re.sub(r"\W", "_", p.name) + "_" + h


def reuse_allowed(reuse: bool) -> bool:
    return reuse and os.environ.get("HB_SPICE_REUSE", "1") != "0"


def record(cost, cpu_s: float, wall_s: float) -> None:
    """One line in the cost ledger, if haburst.cost is there; never raises."""
    if not cost:
        return
    try:
        from . import cost as ledger
        ledger.record_job(*cost, cpu_s, wall_s)
    except Exception as e:          # the ledger's failure is not the run's
        print(f"haburst.spicerun: cost line not written for {' '.join(map(str, cost))}: "
              f"{type(e).__name__}: {e}", file=sys.stderr)


def run(deck: str, folder: Path, *, deck_name: str = "deck.sp", log_name: str = "ngspice.out",
        outputs=(), reuse: bool = False, cost: tuple | None = None) -> Result:
    """Run `deck` with `ngspice -b` in `folder` (created; the kit's .spiceinit copied in),
    or read the kept result of the same run (reuse).  cost: (step, cell, corner, job)
    for haburst.cost.record_job.  The caller reads and judges the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(tech.kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    k = key(deck, folder)
    kf, so, se = folder / KEY, folder / STDOUT, folder / STDERR
    if reuse_allowed(reuse) and kf.is_file() and kf.read_text().strip() == k and so.is_file() \
            and se.is_file() and all((folder / o).is_file() for o in outputs):
        return Result(so.read_text(), se.read_text(), 0, 0.0, 0.0, True, folder)
    for f in [kf, so, se] + [folder / o for o in outputs]:
        if f.exists():
            f.unlink()
    (folder / deck_name).write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(tech.pdk_root()), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    record(cost, cpu, wall)
    (folder / log_name).write_text(p.stdout + p.stderr)
    if p.returncode == 0:
        so.write_text(p.stdout)
        se.write_text(p.stderr)
        kf.write_text(k + "\n")
    return Result(p.stdout, p.stderr, p.returncode, cpu, wall, False, folder)


def stepped(text: str) -> int:
    """How many times ngspice fell back to gmin or source stepping in an output."""
    return len(re.findall(r"Starting (?:dynamic gmin|true gmin|source) stepping", text))
