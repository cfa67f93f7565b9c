"""haburst.xcheck's runs: ngspice in batch on a bench's files, in the run folder under
its lock, watched (a stall or the time limit stops it), its outputs kept by the key of
everything they depend on (work done once), and its files read back strictly.

Nothing here is shared with haburst.charlib or haburst.spicerun (docs/xcheck.md).
"""
from __future__ import annotations

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from haburst import tech
from haburst.xcheck_bench import XcheckError

NGSPICE = "ngspice"
STALL_REPEATS = 100                  # the same progress time point this many times: stalled
TIMEOUT = 1800.0                     # s per start: the bench's largest takes 30 s, so a
                                     # start past this is stuck, and fails
TIMEOUT_REF = 4 * 3600.0             # the reference (forced step, Sparse)


# --------------------------------------------------------------------------
# running and reading
# --------------------------------------------------------------------------
def run_folder(cell: str, corner: str, reference: bool = False) -> Path:
    d = tech.BUILD / ("xcheck_ref" if reference else "xcheck") / cell / corner
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.kit() / "libs.tech" / "ngspice" / ".spiceinit", d / ".spiceinit")
    return d


@contextmanager
def locked(folder: Path):
    """Hold the run folder's lock (another xcheck of the same cell and corner, a build
    step and a test at once, waits instead of writing over its files)."""
    with open(folder / ".lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


OUTPUTS = ("bench.log", "tran.txt", "dis.txt")


def run_key(files: dict[str, str], folder: Path) -> str:
    """What a start's outputs depend on: its files, the netlist they include, the
    .spiceinit beside them, the kit's model and OSDI files (name, size, time) and the
    ngspice binary."""
    h = hashlib.sha256()
    for name in sorted(files):
        h.update(f"{name}\0{files[name]}\0".encode())
        for inc in re.findall(r'^\.include\s+"([^"]+)"', files[name], re.M):
            h.update(inc.encode() + Path(inc).read_bytes())
    h.update((folder / ".spiceinit").read_bytes())
    ng = tech.kit() / "libs.tech" / "ngspice"
    for f in sorted([*(ng / "models").iterdir(), *(ng / "osdi").iterdir(),
                     Path(shutil.which(NGSPICE) or NGSPICE)]):
        st = f.stat() if f.exists() else None
        h.update(f"{f}\0{st.st_size if st else -1}\0{st.st_mtime_ns if st else -1}\0".encode())
    return h.hexdigest()


def _runs(folder: Path) -> Path:
    return folder.parent.parent / "runs"


def remember(folder: Path, key: str) -> None:
    """Keep a start's outputs under runs/KEY (after they were read and checked): the
    same start again (the tests after the build) takes them instead of running."""
    done = _runs(folder) / key
    if done.is_dir():
        return
    tmp = done.with_name(f"{key}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.mkdir(parents=True, exist_ok=True)
    for f in OUTPUTS:
        if (folder / f).is_file():
            shutil.copy(folder / f, tmp / f)
    try:
        tmp.rename(done)
    except OSError:                    # another run kept the same outputs first
        shutil.rmtree(tmp, ignore_errors=True)


def stalled(log: Path, repeats: int | None = None) -> bool:
    """Whether ngspice's progress line ("Reference value : T") has shown the same time
    point the last `repeats` (STALL_REPEATS) times: ngspice 45 can loop right after a
    breakpoint without advancing or giving up."""
    repeats = repeats or STALL_REPEATS
    try:
        with open(log, "rb") as f:
            f.seek(0, os.SEEK_END)
            f.seek(max(0, f.tell() - 64 * repeats))
            tail = f.read().decode(errors="replace")
    except OSError:
        return False
    ts = re.findall(r"Reference value\s*:\s*(\S+)", tail)
    return len(ts) >= repeats and len(set(ts[-repeats:])) == 1


def run(files: dict[str, str], folder: Path, timeout: float = TIMEOUT
        ) -> tuple[str, float, float, str | None]:
    """Write the files, run ngspice on bench.sp in the folder; (its log, its CPU
    seconds (user + system, from its own rusage), wall seconds, the key to remember
    its outputs by).  A start whose key (run_key) was remembered is not run again: its
    outputs are copied from runs/KEY, CPU and wall 0, key None.  A start that runs
    past `timeout` seconds is killed and fails the run."""
    for name, text in files.items():
        (folder / name).write_text(text)
    for f in OUTPUTS:
        (folder / f).unlink(missing_ok=True)
    key = run_key(files, folder)
    done = _runs(folder) / key
    if (done / "bench.log").is_file():
        for f in OUTPUTS:
            if (done / f).is_file():
                shutil.copy(done / f, folder / f)
        return (folder / "bench.log").read_text(errors="replace"), 0.0, 0.0, None
    env = dict(os.environ, PDK_ROOT=str(tech.pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with open(folder / "bench.log", "w") as log:
        p = subprocess.Popen([NGSPICE, "-b", "bench.sp"], cwd=folder, env=env,
                             stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        stopped: list[str] = []
        done_ev = threading.Event()

        def watch():
            """Kill the start past its time limit, or when its progress line has shown
            the same time point STALL_REPEATS times running (a stalled transient)."""
            while not done_ev.wait(1.0):
                if time.monotonic() - t0 > timeout:
                    stopped.append(f"ran past {timeout:g} s")
                elif stalled(folder / "bench.log"):
                    stopped.append("stalled (the same time point over and over)")
                else:
                    continue
                p.kill()
                return
        watcher = threading.Thread(target=watch, daemon=True)
        watcher.start()
        try:
            # the child's own rusage: exact per run, whatever else runs in other threads
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            done_ev.set()
            watcher.join()
        p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    if stopped:
        raise XcheckError(f"ngspice {stopped[0]} in {folder} and was stopped, see bench.log")
    text = (folder / "bench.log").read_text(errors="replace")
    if p.returncode != 0:
        raise XcheckError(f"ngspice failed in {folder} (rc {p.returncode}), see bench.log")
    if "source stepping failed" in text:
        # Newton, gmin stepping and source stepping all failed on an operating point and
        # ngspice took the end of a transient instead ("optran"): the static copies'
        # op at abstol 1e-16 did that for the drive-8 pre-driver at fast and read 150x their current
        raise XcheckError(f"an operating point did not converge in {folder} (ngspice fell "
                          f"back to a transient), see bench.log")
    return text, ru.ru_utime + ru.ru_stime, wall, key


def read_op(log: str, names: list[str]) -> dict[str, float]:
    """The values that the control block printed (``name = value``)."""
    out = {}
    for ln in log.splitlines():
        m = re.match(r"^\s*(i\([\w.]+\))\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in out]
    if missing:
        raise XcheckError(f"op: no value printed for {missing[:3]}")
    return out


def read_wrdata(path: Path, vectors: list[str], tstop: float) -> dict[str, list[float]]:
    """The columns of a wrdata file (one scale, names in its first line).  Fails on a
    missing file, a missing column, a line of the wrong width or a field that is not a
    finite number, a time that goes back, or a waveform that stops short of tstop:
    nothing garbled is measured.  Points whose times print equal become one."""
    if not path.is_file():
        raise XcheckError(f"{path}: missing (ngspice wrote no waveforms)")
    lines = [ln for ln in path.read_text(errors="replace").split("\n") if ln.strip()]
    if not lines:
        raise XcheckError(f"{path}: empty")
    head = [h.lower() for h in lines[0].split()]
    if not head or head[0] != "time":
        raise XcheckError(f"{path}: first line is not a header starting with 'time'")
    missing = [v for v in vectors if v.lower() not in head]
    if missing:
        raise XcheckError(f"{path}: no column {missing[0]}")
    cols: list[list[float]] = [[] for _ in head]
    for n, ln in enumerate(lines[1:], 2):
        f = ln.split()
        if len(f) != len(head):
            raise XcheckError(f"{path}:{n}: {len(f)} fields, the header has {len(head)}")
        try:
            xs = [float(x) for x in f]
        except ValueError:
            raise XcheckError(f"{path}:{n}: not a number: {ln[:60]!r}") from None
        if not all(math.isfinite(x) for x in xs):
            raise XcheckError(f"{path}:{n}: not a finite number: {ln[:60]!r}")
        for c, x in zip(cols, xs):
            c.append(x)
    t = cols[0]
    if any(b < a for a, b in zip(t, t[1:])):
        raise XcheckError(f"{path}: time goes back")
    if any(b == a for a, b in zip(t, t[1:])):
        # steps below the printed resolution (12 digits: ngspice's femtosecond steps
        # after a breakpoint): each run of equal times one point, the mean of its values
        merged: list[list[float]] = [[] for _ in cols]
        k = 0
        while k < len(t):
            j = k
            while j + 1 < len(t) and t[j + 1] == t[k]:
                j += 1
            for m, c in zip(merged, cols):
                m.append(sum(c[k:j + 1]) / (j + 1 - k))
            k = j + 1
        cols, t = merged, merged[0]
    if len(t) < 2:
        raise XcheckError(f"{path}: {len(t)} time points")
    if t[-1] < tstop * (1 - 1e-6):
        raise XcheckError(f"{path}: ends at {t[-1]:.4g} s, short of {tstop:.4g} s")
    return dict(zip(head, cols))
