"""Running the bridge bench: each deck of haburst.bridge_bench in its own folder
(haburst.spicerun: one thread, the kit's .spiceinit, the cost ledger, a kept result
reused on request), read from its echoed RES lines or its wrdata file, never from
ngspice's exit code alone; run() sends every job through a process pool.
"""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from haburst import spicerun, tech
from haburst.bridge_bench import (DATA_NETS, DRIFT_CORNER, DRIFT_TEMPS, R_ALT,
                                  R_LOAD, VS, code_pins, deck_dc, deck_drift, deck_pause,
                                  deck_tran, edges, row_name, row_pins, sample_times)
from haburst.bridge_judge import best_code, failures


def run_folder(netlist: Path, kind: str, corner: str, reference: bool = False) -> Path:
    """build/bridge/runs/NETLIST_HASH/KIND_CORNER (the reference's: KIND_CORNER_ref)."""
    return tech.BUILD / "bridge" / "runs" / spicerun.folder_name(netlist) / \
        (f"{kind}_{corner}" + ("_ref" if reference else ""))


def ngspice(deck: str, folder: Path, job: tuple, reference: bool = False,
            reuse: bool = False, outputs=()) -> tuple[list[list[str]], float]:
    """Run a deck in its folder (or read its kept result); (its RES lines' fields, wall
    seconds).  job: (step, row, corner, kind) for the cost ledger.  A reference run that
    needed gmin or source stepping is refused: the reference is a plain converged solve."""
    res = spicerun.run(deck, folder, outputs=outputs, reuse=reuse, cost=job)
    if reference and spicerun.stepped(res.stdout + res.stderr):
        raise RuntimeError(f"{' '.join(map(str, job[1:]))} reference: ngspice needed gmin or "
                           f"source stepping (see {folder}/ngspice.out)")
    return [ln.split()[1:] for ln in res.stdout.splitlines() if ln.startswith("RES ")], \
        res.wall_s


def _num(s: str, what: str, folder: Path) -> float:
    try:
        x = float(s)
    except ValueError:
        raise RuntimeError(f"{what}: ngspice printed {s!r} (see {folder}/ngspice.out)")
    if x != x or abs(x) > 1e29:
        raise RuntimeError(f"{what}: ngspice printed {s} (see {folder}/ngspice.out)")
    return x


def _cost(subckt: str, corner: str, kind: str, reference: bool) -> tuple:
    return ("sweep", subckt, corner, kind + ("_ref" if reference else ""))


def run_dc(netlist: Path, subckt: str, corner: str, pins, reference: bool = False,
           reuse: bool = False) -> dict:
    d = run_folder(netlist, "dc", corner, reference)
    res, wall = ngspice(deck_dc(netlist, subckt, corner, pins, reference), d,
                        _cost(subckt, corner, "dc", reference), reference, reuse)
    n = len(code_pins(pins)) + 1
    got = {(f[0], int(f[1])): f[2:] for f in res if len(f) == 5}
    out = {"wall_s": wall}
    for di in ("p", "n"):
        amp, ivs, ir = [], [], []
        for k in range(n):
            if (di, k) not in got:
                raise RuntimeError(f"dc {corner}: no result for direction {di} code {k} "
                                   f"(see {d}/ngspice.out)")
            a, i_vs, i_r = (_num(x, f"dc {corner} {di} {k}", d) for x in got[(di, k)])
            amp.append(abs(a) * 1e3)
            ivs.append(-i_vs * 1e3)
            ir.append(i_r * 1e3)
        out[di] = {"amp_mv": amp, "i_vs_ma": ivs, "i_r_ma": ir}
    return out


def read_wrdata(path: Path) -> tuple[list[float], list[float]]:
    ts, vs = [], []
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) >= 2:
            try:
                t, v = float(f[0]), float(f[1])
            except ValueError:
                continue
            ts.append(t)
            vs.append(v)
    return ts, vs


def interp(ts: list[float], vs: list[float], t: float) -> float:
    from bisect import bisect_left
    i = bisect_left(ts, t)
    if i <= 0 or i >= len(ts):
        raise RuntimeError(f"sample at {t:.4g} s outside the transient ({len(ts)} points)")
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else vs[i]


def tran_amplitudes(ts, vs, n_codes: int) -> dict:
    pos = [[] for _ in range(n_codes)]
    neg = [[] for _ in range(n_codes)]
    for k, _, state, t in sample_times(n_codes):
        v = interp(ts, vs, t * 1e-9) * 1e3
        (pos if state == "p" else neg)[k].append(v)
    return {"pos_mv": [sum(x) / len(x) for x in pos],
            "neg_mv": [sum(x) / len(x) for x in neg],
            "pos_spread_mv": [max(x) - min(x) for x in pos],
            "neg_spread_mv": [max(x) - min(x) for x in neg]}


def run_tran(netlist: Path, subckt: str, corner: str, pins, reference: bool = False,
             reuse: bool = False) -> dict:
    d = run_folder(netlist, "tran", corner, reference)
    dat = d / "tran.dat"
    edge = edges(corner)
    res, wall = ngspice(deck_tran(netlist, subckt, corner, pins, edge, reference), d,
                        _cost(subckt, corner, "tran", reference), reference, reuse,
                        outputs=("tran.dat",))
    if not res or not dat.is_file():
        raise RuntimeError(f"tran {corner}: no waveform (see {d}/ngspice.out)")
    ts, vs = read_wrdata(dat)
    out = tran_amplitudes(ts, vs, len(code_pins(pins)) + 1)
    out.update(wall_s=wall, points=len(ts), edges=edge)
    return out


def run_pause(netlist: Path, subckt: str, corner: str, pins, reference: bool = False,
              reuse: bool = False) -> dict:
    d = run_folder(netlist, "pause", corner, reference)
    res, wall = ngspice(deck_pause(netlist, subckt, corner, pins, reference), d,
                        _cost(subckt, corner, "pause", reference), reference, reuse)
    f = next((x[1:] for x in res if x[:1] == ["pause"]), None)
    if f is None or len(f) != 9:
        raise RuntimeError(f"pause {corner}: no result (see {d}/ngspice.out)")
    x = [_num(s, f"pause {corner}", d) for s in f]
    return {"outp_minus_vs_v": x[0], "outn_minus_vs_v": x[1], "i_r_a": x[2],
            "i_vs_a": -x[3], "i_vdd_a": -x[4],
            "gates_v": dict(zip(DATA_NETS, x[5:9])), "wall_s": wall}


def zdiff(a1: float, a2: float, r1: float = R_LOAD, r2: float = R_ALT) -> float:
    """Thevenin: A = Voc R / (R + Z) at two terminations -> Z."""
    return r1 * r2 * (a2 - a1) / (a1 * r2 - a2 * r1)


def pct(a: float, b: float) -> float:
    """% change from a to b."""
    return 100.0 * (b - a) / a


def run_drift(netlist: Path, subckt: str, pins, code: int, reference: bool = False,
              reuse: bool = False) -> dict:
    d = run_folder(netlist, "drift", DRIFT_CORNER, reference)
    res, wall = ngspice(deck_drift(netlist, subckt, pins, code, reference=reference), d,
                        _cost(subckt, DRIFT_CORNER, "drift", reference), reference, reuse)
    got = {(float(f[0]), float(f[1])): f[2] for f in res if len(f) == 3}
    amp, z, rs = [], [], []
    for temp in DRIFT_TEMPS:
        try:
            a1, a2 = (abs(_num(got[(temp, r)], f"drift {temp}", d)) * 1e3 for r in (R_LOAD, R_ALT))
        except KeyError:
            raise RuntimeError(f"drift: no result at {temp:g} C (see {d}/ngspice.out)")
        amp.append(a1)
        z.append(zdiff(a1, a2))
        rs.append(R_LOAD * (VS * 1e3 / a1 - 1.0))
    t = list(DRIFT_TEMPS)
    i0, i80, lo, hi = t.index(0.0), t.index(80.0), 0, len(t) - 1
    return {"code": code, "temps_c": t, "amp_mv": amp, "zdiff_ohm": z, "r_static_ohm": rs,
            "amp_drift_0_80_pct": pct(amp[i0], amp[i80]),
            "amp_drift_m40_125_pct": pct(amp[lo], amp[hi]),
            "z_drift_0_80_pct": pct(z[i0], z[i80]),
            "z_drift_m40_125_pct": pct(z[lo], z[hi]), "wall_s": wall}


def _job(args):
    kind, corner, netlist, subckt, pins, extra, reference, reuse = args
    netlist = Path(netlist)
    kw = dict(reference=reference, reuse=reuse)
    if kind == "dc":
        return kind, corner, run_dc(netlist, subckt, corner, pins, **kw)
    if kind == "tran":
        return kind, corner, run_tran(netlist, subckt, corner, pins, **kw)
    if kind == "pause":
        return kind, corner, run_pause(netlist, subckt, corner, pins, **kw)
    return kind, corner, run_drift(netlist, subckt, pins, extra, **kw)


# --------------------------------------------------------------------------
# the run
# --------------------------------------------------------------------------
def run(netlist: Path, subckt: str, corners, what, jobs: int = 3,
        pause_corners=None, reference: bool = False, reuse: bool = False) -> dict:
    """Every requested run through a pool of `jobs` workers; the results dict.
    reference: the accuracy reference's numerics (haburst.bridge_bench.REF_*);
    reuse: read a kept result of the same run (haburst.spicerun) instead of running it."""
    row = row_name()
    pins = row_pins(row)
    corners = list(corners)
    pause_corners = list(pause_corners or corners)
    work = []
    for kind in ("tran", "dc", "pause"):            # the longest first
        if kind in what:
            for c in (pause_corners if kind == "pause" else corners):
                work.append((kind, c, str(netlist), subckt, pins, None, reference, reuse))
    if "drift" in what:      # the tt25 DC sweep first: the drift needs its best code
        first = ("dc", DRIFT_CORNER, str(netlist), subckt, pins, None, reference, reuse)
        work = [first] + [w for w in work if w != first]
    results: dict = {"row": row, "netlist": str(netlist), "subckt": subckt,
                     "corners": corners, "what": list(what),
                     "numerics": "reference" if reference else "method"}
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(_job, w): (w[0], w[1]) for w in work}
        drift_fut = None
        for f in list(futs):
            kind, corner, r = f.result()
            if not (kind == "dc" and ("dc" not in what or corner not in corners)):
                results.setdefault(kind, {})[corner] = r
            if kind == "dc" and corner == DRIFT_CORNER and "drift" in what and drift_fut is None:
                code = best_code(r["p"]["amp_mv"])[0]
                drift_fut = pool.submit(_job, ("drift", DRIFT_CORNER, str(netlist), subckt,
                                               pins, code, reference, reuse))
                results["drift_dc_best"] = {"code": code, "amp_mv": r["p"]["amp_mv"][code]}
        if drift_fut is not None:
            results["drift"] = drift_fut.result()[2]
    for kind, cs in (("dc", corners), ("tran", corners), ("pause", pause_corners)):
        if kind in results:
            results[kind] = {c: results[kind][c] for c in cs if c in results[kind]}
    results["wall_total_s"] = time.monotonic() - t0
    results["failures"] = failures(results)
    return results
