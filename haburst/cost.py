"""The cost ledger: where CI's time goes, written by the run it belongs to (docs/cost.md).

    python3 -m haburst.cost run STEP -- CMD ...   # CMD as one build step: one ledger line
    python3 -m haburst.cost report [--run RUN]    # reports/ci_cost.md (+ .json) from a run

build/cost/ledger.jsonl: a line per build step, per test (tests/conftest.py) and per pytest
session; build/cost/jobs.jsonl: a line per job of the steps that run per cell and corner
(record_job, job, run).  Each names its run (HB_RUN) and make goal (HB_GOAL).  The report
fails in one line on a missing, empty or garbled ledger, or a step, test file or job line
that the run should have had; it never writes a zero for missing data.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager, nullcontext
from datetime import datetime, timezone
from pathlib import Path

from . import tech

LIMIT_MIN = 60.0      # issue 16: the mission's library rebuilt and re-checked in 60 min...
CI_CORES = 2          # ...on 2 cores
CHARLIB_BASE = 167.0  # issue 16: characterizer core-s per cell and corner at 6aaea3b
LEDGER, JOBS = "ledger.jsonl", "jobs.jsonl"

# the mission's library (issue 16): 3 pre-drivers, 12 switch cells, the register bit, the
# break-before-make pair, the replica leg (a switch leg: switch=13), 6 tie, enable and spare
# cells; the kit's six corners and typ 125 C; the switch row and the slice (as two switch
# rows); the sweep at the same corners; hb_block and the calibration controller block
MISSION = dict(cells=25, switch=13, corners=7, row_units=3, sweep_corners=7, blocks=2)

# growth laws: formula, factor(today, mission).  n: cells, s: switch cells, k: Liberty
# corners, R: kit row cells (fixed), u: row units, q: sweep corners, b: blocks; capitals
# the mission's.
def _ratio(*keys):
    return lambda a, m: math.prod(m[k] for k in keys) / math.prod(a[k] for k in keys)


def _abut(n: int, r: int) -> float:
    """Placements in the abutment array: n cells x r kit row cells, n(n+1)/2 pairs twice."""
    return n * r + n * (n + 1)


LAWS = {
    "fixed": ("1", _ratio()),
    "cells": ("N/n", _ratio("cells")),
    "switch": ("S/s", _ratio("switch")),
    "corners": ("K/k", _ratio("corners")),
    "cells_corners": ("N K / n k", _ratio("cells", "corners")),
    "abut": ("(N R + N(N+1)) / (n R + n(n+1))", lambda a, m: _abut(m["cells"], a["kit_row_cells"])
             / _abut(a["cells"], a["kit_row_cells"])),
    "rows": ("U/u", _ratio("row_units")),
    "rows_sweep": ("U Q / u q", _ratio("row_units", "sweep_corners")),
    "block": ("B N / b n", _ratio("blocks", "cells")),
}

# each build step (the name after `cost run` in the Makefile): its law and why
STEP_LAWS = {
    "setup": ("fixed", "pip installs two pinned packages; no cell enters"),
    "cells": ("cells", "Magic builds and extracts each cell once"),
    "drc": ("cells", "one kit DRC run over every cell placed apart: area grows with them"),
    "abut": ("abut", "each cell beside each kit row cell and each haburst cell: its area"),
    "lvs": ("cells", "both LVS runs per cell"),
    "xor": ("cells", "each cell against the R kit cells in four orientations (R fixed)"),
    "lefcheck": ("cells", "each cell's LEF against its GDS"),
    "sim": ("cells", "each cell's truth table at two fixed corners (typ, slow)"),
    "dc": ("switch", "the switch cells at three fixed corners (typ, slow, fast)"),
    "em": ("switch", "the bridge nets of each switch cell"),
    "damaged": ("cells", "each damage kind per cell (the kinds held fixed)"),
    "lib": ("cells_corners", "the characterizer: one pool of jobs over cells x corners"),
    "xcheck": ("cells_corners", "one bench per cell and corner"),
    "bench": ("corners", "the 3 pre-drivers' kit peers (today's and the mission's) per corner"),
    "rowviews": ("rows", "each row built and extracted once"),
    "rows": ("rows", "each row signed off once (DRC, both LVS)"),
    "sweep": ("rows_sweep", "the bridge bench on each extracted row at each sweep corner"),
    "verilog": ("cells", "one model and one Icarus run per cell"),
    "flow": ("block", "ORFS per block, its instances grow with the cells (an upper bound)"),
}
PYTEST_STEP = "pytest"      # the pytest step: its tests apart, the rest (collection) fixed
# each test: the first entry whose prefix its id (parameters dropped) starts with
TEST_LAWS = [
    ("tests/test_cells.py::test_drc_abutment_clean", "abut", "the abutment array's DRC"),
    ("tests/test_cells.py::test_drc_m1_space_bound", "fixed", "two fixed shapes"),
    ("tests/test_cells.py::test_dc_after_extraction", "switch", "switch cells x the Liberty corners"),
    ("tests/test_cells.py", "cells", "DRC, LVS, LEF, XOR, sim per cell and damaged copy"),
    ("tests/test_consistency.py::test_committed_liberty", "cells_corners", "cells x corners"),
    ("tests/test_consistency.py", "cells", "one arc per cell re-simulated at typ, slow and typ 125 C"),
    ("tests/test_flow.py::test_block_flow_signoff_clean", "block", "ORFS, DRC, LVS, STA"),
    ("tests/test_flow.py", "fixed", "parsers and the block's text"),
    ("tests/test_liberty.py::test_leakage_bench", "corners", "kit peers at each corner"),
    ("tests/test_liberty.py", "cells_corners", "the Liberty of every cell at every corner"),
    ("tests/test_xcheck.py", "cells_corners", "the bench at every cell and corner"),
    ("tests/test_verilog.py", "cells", "Icarus per cell"),
    ("tests/test_celllist.py", "cells", "each description"),
    ("tests/test_row.py::test_sweep", "rows_sweep", "the sweep on each row at each corner"),
    ("tests/test_row.py", "rows", "each row built, signed off, damaged"),
    ("tests/test_bridge.py", "fixed", "synthetic amplitudes and one short deck"),
    ("tests/test_nokit.py", "fixed", "make without the kit"),
    ("tests/test_gaps.py", "fixed", "the mission's list and planted cases"),
    ("tests/test_cost.py", "fixed", "synthetic ledgers"),
    ("tests/test_steperr.py", "fixed", "one cell's spot check at the reference step"),
    ("tests/test_ids.py", "fixed", "one collection of the test IDs"),
]
# build steps whose work runs per cell and corner: the `step` their job lines carry
JOB_STEPS = {"lib": "charlib", "xcheck": "xcheck", "dc": "dc", "sweep": "sweep"}

NEED = {"step": ("run", "goal", "step", "start", "end", "wall_s", "cpu_s", "rc", "commit",
                 "dirty", "nproc", "affinity", "cpu_count"),
        "test": ("run", "group", "test", "start", "end", "wall_s", "cpu_s", "outcome"),
        "session": ("run", "goal", "start", "files", "items"),
        "session_end": ("run", "end", "exitstatus"),
        "job": ("run", "within", "step", "cell", "corner", "job", "cpu_s", "wall_s")}


class CostError(Exception):
    """A ledger that cannot give a true report: one line, non-zero exit."""


# ---- writing the ledger ------------------------------------------------------
def cost_dir() -> Path:
    return Path(os.environ.get("HB_COST_DIR") or tech.BUILD / "cost")


def append(name: str, rec: dict, folder: Path | None = None) -> None:
    """One JSON line, one write(2) on an O_APPEND file: safe with concurrent writers."""
    d = Path(folder or cost_dir())
    d.mkdir(parents=True, exist_ok=True)
    data = (json.dumps(rec, sort_keys=True) + "\n").encode()
    fd = os.open(d / name, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        n = os.write(fd, data)
    finally:
        os.close(fd)
    if n != len(data):
        raise CostError(f"{d / name}: wrote {n} of {len(data)} bytes")


def run_id() -> str:
    """This run's id (HB_RUN, set by make); a process outside make gets one of its own."""
    if not os.environ.get("HB_RUN"):
        os.environ["HB_RUN"] = f"manual-{datetime.now(timezone.utc):%Y%m%dT%H%M%SZ}-{os.getpid()}"
        os.environ.setdefault("HB_GOAL", "manual")
    return os.environ["HB_RUN"]


def record_job(step: str, cell: str, corner: str, job: str, cpu_s: float,
               wall_s: float) -> None:
    """One line in jobs.jsonl: a job of `step` (charlib, xcheck, dc, sweep) on one cell
    (or row) at one corner; cpu_s its core-seconds, wall_s its wall seconds."""
    for what, x in (("cpu_s", cpu_s), ("wall_s", wall_s)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
            raise CostError(f"record_job {step} {cell} {corner} {job}: {what} = {x!r}")
    append(JOBS, dict(kind="job", run=os.environ.get("HB_RUN", ""),
                      within=os.environ.get("HB_COST_STEP", ""), step=step, cell=cell,
                      corner=corner, job=job, cpu_s=float(cpu_s), wall_s=float(wall_s),
                      pid=os.getpid(), t=time.time()))


def _cpu(who: int) -> float:
    r = resource.getrusage(who)
    return r.ru_utime + r.ru_stime


def cpu_here() -> float:
    """This process's CPU and that of every child it has reaped (for the test hook)."""
    return _cpu(resource.RUSAGE_SELF) + _cpu(resource.RUSAGE_CHILDREN)


class _Job:
    children, used_run, overlapped = 0.0, False, False


_tls, _lock, _open = threading.local(), threading.Lock(), set()


@contextmanager
def job(step: str, cell: str, corner: str, name: str):
    """Record a job (record_job) that ends without an exception: this thread's CPU plus
    its subprocesses'; alone in its process (a pool worker, a loop) the RUSAGE_CHILDREN
    difference, overlapping others (threads) only what ran through `run` (a job that
    reaped other children then fails)."""
    j = _Job()
    with _lock:
        for o in _open:
            o.overlapped = j.overlapped = True
        _open.add(j)
    prev = getattr(_tls, "job", None)
    _tls.job = j
    t0, th0, ch0 = time.monotonic(), time.thread_time(), _cpu(resource.RUSAGE_CHILDREN)
    try:
        yield j
    finally:
        wall, own = time.monotonic() - t0, time.thread_time() - th0
        ch = _cpu(resource.RUSAGE_CHILDREN) - ch0
        _tls.job = prev
        with _lock:
            _open.discard(j)
    if j.overlapped and not j.used_run and ch > 0:
        raise CostError(f"{step} {cell} {corner} {name}: jobs overlap in this process and "
                        "its subprocess did not run through haburst.cost.run")
    record_job(step, cell, corner, name, own + (j.children if j.overlapped else ch), wall)


def run(args, *, cwd=None, env=None, input=None, text=False, capture_output=True,
        stdin=None, check=False) -> subprocess.CompletedProcess:
    """subprocess.run with the child's own CPU: reaped by os.wait4, its rusage (the
    child and every descendant it waited for) is `cpu_s` of the result, its wall
    seconds `wall_s`, and it is added to the enclosing `job` of this thread."""
    tmp = (lambda: tempfile.TemporaryFile()) if capture_output else nullcontext
    with tmp() as fo, tmp() as fe, \
            (tempfile.TemporaryFile() if input is not None else nullcontext()) as fi:
        if input is not None:
            fi.write(input.encode() if isinstance(input, str) else input)
            fi.seek(0)
        t0 = time.monotonic()
        p = subprocess.Popen(args, cwd=cwd, env=env, stdout=fo, stderr=fe,
                             stdin=fi if input is not None else stdin)
        try:
            _, status, ru = os.wait4(p.pid, 0)
        except BaseException:
            p.kill()
            p.wait()
            raise
        p.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
        out = err = None
        if capture_output:
            out, err = (f.seek(0) or f.read() for f in (fo, fe))
            if text:
                out, err = out.decode(errors="replace"), err.decode(errors="replace")
    cp = subprocess.CompletedProcess(args, p.returncode, out, err)
    cp.cpu_s, cp.wall_s = ru.ru_utime + ru.ru_stime, wall
    j = getattr(_tls, "job", None)
    if j is not None:
        j.children += cp.cpu_s
        j.used_run = True
    if check:
        cp.check_returncode()
    return cp


def _git(*args: str) -> str | None:
    try:
        p = subprocess.run(["git", *args], cwd=tech.ROOT, capture_output=True, text=True)
        return p.stdout if p.returncode == 0 else None
    except OSError:
        return None


def machine() -> dict:
    """The commit and the cores of this machine, as each ledger line records them."""
    head, status = _git("rev-parse", "--short", "HEAD"), _git("status", "--porcelain")
    try:
        nproc = int(subprocess.run(["nproc"], capture_output=True, text=True).stdout)
    except (OSError, ValueError):
        nproc = None
    return dict(commit=head.strip() if head else None,
                dirty=None if status is None else bool(status.strip()),
                nproc=nproc, cpu_count=os.cpu_count(), affinity=len(os.sched_getaffinity(0)))


def run_step(step: str, cmd: list[str]) -> int:
    """Run CMD as build step STEP; append its ledger line; return its exit status."""
    if step not in STEP_LAWS and step != PYTEST_STEP:
        raise CostError(f"step {step!r} has no growth law in haburst.cost.STEP_LAWS")
    rid = run_id()
    env = dict(os.environ, HB_RUN=rid, HB_GOAL=os.environ.get("HB_GOAL", "manual"),
               HB_COST_STEP=step)
    start, t0 = time.time(), time.monotonic()
    try:
        p = subprocess.Popen(cmd, env=env)
    except OSError as e:
        print(f"cost run {step}: {e}", file=sys.stderr)
        status, ru = None, None
    else:
        old = signal.signal(signal.SIGINT, signal.SIG_IGN)   # the child gets it, we record
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            signal.signal(signal.SIGINT, old)
    rc = 127 if status is None else os.waitstatus_to_exitcode(status)
    user, sys_ = (ru.ru_utime, ru.ru_stime) if ru else (0.0, 0.0)
    append(LEDGER, dict(kind="step", run=rid, goal=env["HB_GOAL"], step=step, cmd=cmd,
                        start=start, end=time.time(), wall_s=time.monotonic() - t0,
                        cpu_s=user + sys_, user_s=user, sys_s=sys_, rc=rc, **machine()))
    return 128 - rc if rc < 0 else rc


# ---- reading the ledger ------------------------------------------------------
def read(path: Path) -> list[dict]:
    """Every line of a ledger file, each checked; a missing, empty or garbled file fails."""
    if not path.is_file():
        raise CostError(f"{path}: no ledger (run `make test` or `make`)")
    lines = path.read_text().splitlines()
    if not lines:
        raise CostError(f"{path}: empty ledger")
    out = []
    for i, ln in enumerate(lines, 1):
        try:
            rec = json.loads(ln)
        except ValueError:
            raise CostError(f"{path}:{i}: garbled line {ln[:60]!r}") from None
        need = NEED.get(rec.get("kind")) if isinstance(rec, dict) else None
        if need is None:
            raise CostError(f"{path}:{i}: garbled line {ln[:60]!r}")
        lacks = [k for k in need if k not in rec]
        if lacks:
            raise CostError(f"{path}:{i}: garbled line: a {rec['kind']} line lacks {lacks}")
        for k in ("wall_s", "cpu_s"):
            x = rec.get(k, 0.0)
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
                raise CostError(f"{path}:{i}: garbled line: {k} = {x!r}")
        out.append(rec)
    return out


def latest_run(recs: list[dict]) -> str:
    """The run of the record that ended last (file order does not matter)."""
    ended = [r for r in recs if "end" in r]
    if not ended:
        raise CostError("no record of the ledger has ended")
    return max(ended, key=lambda r: r["end"])["run"]


def make_steps(goal: str) -> set[str]:
    """The steps that `make GOAL` runs from this tree, from its dry run (`make -n`)."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    p = subprocess.run(["make", "-n", *goal.split()], cwd=tech.ROOT, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise CostError(f"make -n {goal}: exit {p.returncode}: {p.stderr.strip()[:200]}")
    return set(re.findall(r"-m haburst\.cost run (\S+) --", p.stdout))


def law_of_test(nodeid: str) -> tuple[str, str, str]:
    """(prefix, law, why) of a test id; a test file without a law fails."""
    bare = nodeid.split("[", 1)[0]
    for prefix, law, why in TEST_LAWS:
        if bare == prefix or bare.startswith(prefix + ("" if "::" in prefix else "::")):
            return prefix, law, why
    raise CostError(f"{nodeid}: no growth law in haburst.cost.TEST_LAWS")


def gather(recs: list[dict], jobs: list[dict], run: str, expected: set[str] | None) -> dict:
    """The run's steps, tests and jobs, checked: every expected step, every collected
    test file, the job lines of every per-cell-and-corner step."""
    mine = [r for r in recs if r["run"] == run]
    if not mine:
        raise CostError(f"no ledger line of run {run}")
    steps: dict[str, dict] = {}
    for r in (r for r in mine if r["kind"] == "step"):
        s = steps.setdefault(r["step"], dict(wall_s=0.0, cpu_s=0.0, rc=0, lines=[]))
        s.update(wall_s=s["wall_s"] + r["wall_s"], cpu_s=s["cpu_s"] + r["cpu_s"],
                 rc=s["rc"] or r["rc"], lines=s["lines"] + [r])
    missing = sorted((expected or set()) - set(steps))
    if missing:
        raise CostError(f"run {run}: lacks step(s) {', '.join(missing)} that make ran")
    tests = [r for r in mine if r["kind"] == "test"]
    sessions = [r for r in mine if r["kind"] == "session"]
    if PYTEST_STEP in steps or tests or sessions:
        ends = [r for r in mine if r["kind"] == "session_end"]
        if len(sessions) != 1 or len(ends) != 1:
            raise CostError(f"run {run}: {len(sessions)} pytest session(s), {len(ends)} "
                            "end(s): not one session that did finish")
        ses = sessions[0]
        groups = {t["group"] for t in tests}
        lost = [f for f in ses["files"] if f not in groups]
        if lost or len(tests) != ses["items"]:
            raise CostError(f"run {run}: {len(tests)} of {ses['items']} collected tests "
                            f"recorded; no line for {', '.join(lost) or 'some tests'}")
    myjobs = [j for j in jobs if j["run"] == run]
    for step, src in JOB_STEPS.items():
        if step in steps:
            js = [j for j in myjobs if j["within"] == step and j["step"] == src]
            if not js:
                raise CostError(f"run {run}: step {step} ran but wrote no job line "
                                f"(haburst.cost.record_job({src!r}, ...))")
            if sum(j["cpu_s"] for j in js) > 1.05 * steps[step]["cpu_s"] + 1.0:
                raise CostError(f"run {run}: the jobs of {step} exceed the step's core-s")
    first = sorted((r for s in steps.values() for r in s["lines"]), key=lambda r: r["start"])
    head = first[0] if first else sessions[0] if sessions else None
    if head is None or head.get("commit") is None:
        raise CostError(f"run {run}: no commit recorded (not a git checkout?)")
    return dict(run=run, goal=head["goal"], steps=steps, tests=tests, jobs=myjobs, head=head,
                commits=list(dict.fromkeys(r["commit"] for r in first or [head])),
                checked=expected is not None,
                start=min(r["start"] for r in mine if "start" in r),
                end=max(r["end"] for r in mine if "end" in r))


# ---- the projection ----------------------------------------------------------
def projected_s(wall_s: float, cpu_s: float, factor: float, cores: int = CI_CORES) -> float:
    """Seconds on `cores` cores: the step's work spread over them, but never faster
    than it ran (a serial step, cpu <= wall, gets no division), times its growth."""
    return factor * max(wall_s, cpu_s / cores)


def projection(run: dict, today: dict, mission: dict = MISSION) -> list[dict]:
    """One item per build step and per (test file, law), and pytest's own part."""
    items: dict[tuple, dict] = {}

    def add(name, law, why, wall, cpu):
        f = LAWS[law][1](today, mission)
        it = items.setdefault((name, law), dict(name=name, law=law, why=why, factor=f,
                                                wall_s=0.0, cpu_s=0.0, proj_s=0.0))
        it["wall_s"], it["cpu_s"] = it["wall_s"] + wall, it["cpu_s"] + cpu
        it["proj_s"] += projected_s(wall, cpu, f)

    for name, s in run["steps"].items():
        if name == PYTEST_STEP:
            tw = sum(t["wall_s"] for t in run["tests"])
            tc = sum(t["cpu_s"] for t in run["tests"])
            add("pytest (collection, start-up)", "fixed", "imports and collection",
                s["wall_s"] - tw, s["cpu_s"] - tc)
            continue
        if name not in STEP_LAWS:
            raise CostError(f"step {name!r} has no growth law in haburst.cost.STEP_LAWS")
        add(name, *STEP_LAWS[name], s["wall_s"], s["cpu_s"])
    for t in run["tests"]:
        prefix, law, why = law_of_test(t["test"])
        add(prefix, law, why, t["wall_s"], t["cpu_s"])
    return sorted(items.values(), key=lambda it: -it["proj_s"])


def verdict(items: list[dict], limit_min: float = LIMIT_MIN) -> dict:
    """Total minutes, over the limit or not, and the dominant items: the fewest,
    largest first, that make up at least half of the total."""
    ranked = sorted(items, key=lambda it: -it["proj_s"])
    total = sum(it["proj_s"] for it in ranked)
    dom = [it for i, it in enumerate(ranked) if sum(x["proj_s"] for x in ranked[:i]) < total / 2]
    minutes = total / 60
    return dict(projection_min=minutes, limit_min=limit_min, over=minutes > limit_min,
                dominant=[dict(step=it["name"], law=it["law"], minutes=it["proj_s"] / 60)
                          for it in dom])


def tree_scale() -> dict:
    """Today's counts from this tree (the laws' lower-case letters)."""
    from . import bridge, cells
    from .cells import rows
    lef = (tech.stdcell() / "lef" / "sg13g2_stdcell.lef").read_text()
    macros = re.findall(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", lef, re.M | re.S)
    sizes = [m.group(1) for _, body in macros
             if (m := re.search(r"SIZE\s+\S+\s+BY\s+(\S+)\s*;", body))]
    return dict(cells=len(cells.CELLS), switch=sum(cells.spec(c).is_switch for c in cells.CELLS),
                corners=len(tech.CORNERS), corner_names=list(tech.CORNERS),
                kit_row_cells=sum(abs(float(h) - tech.ROW_H) < 1e-3 for h in sizes),
                row_units=len(rows.ROWS), sweep_corners=len(bridge.DEFAULT_CORNERS), blocks=1)


# ---- the report --------------------------------------------------------------
def _g(x: float) -> str:
    return f"{x:.1f}" if abs(x) >= 10 else f"{x:.2f}"


def _table(head: list[str], rows: list[list]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head),
            *("| " + " | ".join(str(c) for c in r) + " |" for r in rows), ""]


def _grid(title: str, recs: list[dict], rk: str, ck: str) -> list[str]:
    """Core-seconds by row (cell) and column (corner or file), with totals."""
    rows, cols = (list(dict.fromkeys(r[k] for r in recs)) for k in (rk, ck))
    val: dict[tuple, float] = {}
    for r in recs:
        val[r[rk], r[ck]] = val.get((r[rk], r[ck]), 0.0) + r["cpu_s"]
    body = [[x, *(_g(val[x, c]) if (x, c) in val else "-" for c in cols),
             _g(sum(v for (a, _), v in val.items() if a == x))] for x in rows]
    body.append(["**total**", *(_g(sum(v for (_, b), v in val.items() if b == c))
                                for c in cols), _g(sum(val.values()))])
    return [title, "", *_table([rk, *cols, "total"], body)]


def _by_param(tests: list[dict], key: str, keep) -> list[dict]:
    """One record per test and parameter of its id that `keep` accepts."""
    return [dict(t, **{key: p}) for t in tests
            for p in (re.findall(r"\[(.*)\]$", t["test"]) or [""])[0].split("-") if keep(p)]


def render(run: dict, today: dict, items: list[dict], v: dict) -> str:
    h, commits, st = run["head"], run["commits"], run["steps"]
    when = datetime.fromtimestamp(run["start"], timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    dirty = {True: "dirty", False: "clean"}.get(h["dirty"], "unknown")
    moved = f"; it moved to {', '.join(commits[1:])} during the run" if commits[1:] else ""
    L = ["# CI cost ledger", "",
         f"Written by `python3 -m haburst.cost report` from the ledger (build/cost/) of run "
         f"`{run['run']}` (`make {run['goal']}`), started {when}, "
         f"{_g(run['end'] - run['start'])} s from its first start to its last end.", "",
         f"Commit {commits[0]} (tree {dirty} at its first step{moved}).  Cores: nproc "
         f"{h['nproc']}, CPU affinity {h['affinity']} (len(os.sched_getaffinity(0))), the "
         f"machine's {h['cpu_count']}.", ""]
    if not run["checked"]:
        L += ["This run was made outside make: no list of expected steps was checked.", ""]
    L += ["## Build steps", "", "Core-seconds: user + system CPU of the step's process and "
          "every descendant it waited for (os.wait4).", ""]
    L += _table(["step", "wall s", "core-s", "cores used", "exit"],
                [[n, _g(s["wall_s"]), _g(s["cpu_s"]), _g(s["cpu_s"] / s["wall_s"])
                  if s["wall_s"] else "-", s["rc"]] for n, s in st.items()]
                + [["**total**", _g(sum(s["wall_s"] for s in st.values())),
                    _g(sum(s["cpu_s"] for s in st.values())), "", ""]])
    if run["tests"]:
        groups: dict[str, list] = {}
        for t in run["tests"]:
            groups.setdefault(t["group"], []).append(t)
        L += ["## Test groups", "", "Per test file: CPU of the pytest process and its reaped "
              "children around each test (tests/conftest.py).", ""]
        L += _table(["test file", "tests", "failed", "wall s", "core-s"],
                    [[g, len(ts), sum(t["outcome"] == "failed" for t in ts),
                      _g(sum(t["wall_s"] for t in ts)), _g(sum(t["cpu_s"] for t in ts))]
                     for g, ts in groups.items()])
        costly = sorted((t for t in run["tests"] if t["cpu_s"] >= 20 or t["wall_s"] >= 20),
                        key=lambda t: -t["cpu_s"])
        L += ["### Costly tests (20 s or more)", "", *_table(["test", "wall s", "core-s"], [
            [f"`{t['test']}`", _g(t["wall_s"]), _g(t["cpu_s"])] for t in costly])] \
            if costly else ["### Costly tests (20 s or more)", "", "None.", ""]
        for key, keep in (("cell", lambda p: p.startswith("hb_")),
                          ("corner", lambda p: p in today.get("corner_names", ()))):
            per = _by_param(run["tests"], key, keep)
            if per:
                L += _grid(f"### Tests per {key} named in their id (core-s)", per, key, "group")
    scopes: dict[tuple, list] = {}
    for j in run["jobs"]:
        scopes.setdefault((j["step"], j["within"]), []).append(j)
    if scopes:
        L += ["## Per cell and corner", "", "Job lines (haburst.cost.record_job) of the "
              "steps that run per cell and corner, by where they ran.", ""]
    for (src, within), js in scopes.items():
        L += _grid(f"### {src} in `{within or '?'}`: {len(js)} jobs (core-s)", js, "cell",
                   "corner")
        if src == "charlib":
            pairs = {(j["cell"], j["corner"]) for j in js}
            L += [f"Characterizer: {_g(sum(j['cpu_s'] for j in js) / len(pairs))} core-s per "
                  f"cell and corner over {len(pairs)} (issue 16 measured {CHARLIB_BASE:g} at "
                  f"6aaea3b on a busier machine; its verdict is the side-by-side run of "
                  f"`python3 -m haburst.costab`, reports/charlib_ab.json, in GAPS).", ""]
        L += ["Longest jobs: " + ", ".join(f"{j['cell']} {j['corner']} {j['job']} "
                                           f"{_g(j['cpu_s'])} core-s" for j in
                                           sorted(js, key=lambda j: -j["cpu_s"])[:5]), ""]
    L += ["## Projection to the mission's library", "",
          "Mission (haburst.cost.MISSION): " + ", ".join(f"{k} {x}" for k, x in MISSION.items())
          + f"; kit row cells R = {today['kit_row_cells']} throughout.  Today (this tree): "
          + ", ".join(f"{k} {today[k]}" for k in MISSION) + ".", "",
          f"Each item's projected time on {CI_CORES} cores is growth x max(wall, core-s / "
          f"{CI_CORES}): parallel work spread over the {CI_CORES} cores, never faster than the "
          "step ran here (a serial step, core-s <= wall, gets no division).  Each test is "
          "projected on its own and summed by file and law (docs/cost.md).", ""]
    L += _table(["step or tests", "law", "factor", "why", "wall s", "core-s",
                 f"projected min on {CI_CORES} cores"],
                [[f"`{it['name']}`", LAWS[it["law"]][0], f"{it['factor']:.3g}", it["why"],
                  _g(it["wall_s"]), _g(it["cpu_s"]), _g(it["proj_s"] / 60)] for it in items])
    dom = ", ".join(f"{d['step']} ({_g(d['minutes'])} min)" for d in v["dominant"])
    L += [f"**Projection: {v['projection_min']:.2f} min on {CI_CORES} cores, "
          f"{'OVER' if v['over'] else 'within'} issue 16's limit of {v['limit_min']:g} min.**"
          f"  Dominant (half of it): {dom}.", "",
          "The verdict is in reports/ci_cost.json for reports/GAPS.md." if is_ci(run["goal"])
          else f"This run was `make {run['goal']}`, not CI's `make test`: the projection "
          "covers its steps only, and reports/ci_cost.json was not written.", ""]
    return "\n".join(L)


def is_ci(goal: str) -> bool:
    """A run of CI's command (`make test`): the one whose projection is the verdict."""
    return bool({"test", "test-kit"} & set(goal.split()))


def report(folder: Path, run: str | None, out: Path | None, json_out: Path | None,
           today: dict | None = None, expected: set[str] | None = None) -> dict:
    recs = read(folder / LEDGER)
    jobs = read(folder / JOBS) if (folder / JOBS).is_file() else []
    run = run or latest_run(recs)
    goal = next((r["goal"] for r in recs if r["run"] == run and "goal" in r), None)
    if goal is None:
        raise CostError(f"no ledger line of run {run}")
    if expected is None and goal not in ("manual", "pytest"):
        expected = make_steps(goal)
    r = gather(recs, jobs, run, expected)
    today = today or tree_scale()
    items = projection(r, today)
    v = dict(verdict(items), run=run, goal=goal, commit=r["head"]["commit"],
             dirty=r["head"]["dirty"], cores=CI_CORES)
    ci = is_ci(goal)
    out = out or (tech.ROOT / "reports" / "ci_cost.md" if ci else folder / "cost.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(r, today, items, v) + "\n")
    if ci:
        (json_out or tech.ROOT / "reports" / "ci_cost.json").write_text(
            json.dumps(v, indent=1, sort_keys=True) + "\n")
    print(f"cost: {out}: {v['projection_min']:.1f} min projected on {CI_CORES} cores "
          f"({'OVER' if v['over'] else 'within'} {LIMIT_MIN:g})")
    return v


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["run"]:
            if len(argv) < 4 or argv[2] != "--":
                raise CostError("usage: python3 -m haburst.cost run STEP -- CMD ...")
            return run_step(argv[1], argv[3:])
        ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
        ap.add_argument("what", choices=["report"])
        ap.add_argument("--run", help="the run's id (default: the run that ended last)")
        ap.add_argument("--dir", type=Path, help="ledger folder (default build/cost)")
        ap.add_argument("--out", type=Path, help="default reports/ci_cost.md (CI's run)")
        ap.add_argument("--json", type=Path, help="default reports/ci_cost.json")
        a = ap.parse_args(argv)
        report(a.dir or cost_dir(), a.run, a.out, a.json)
        return 0
    except CostError as e:
        print(f"cost: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
