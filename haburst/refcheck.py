"""Every figure of a run against its accuracy reference (the same run at converged
numerics), each within its stated tolerance: for the DC test (haburst.dc) and the
bridge bench (haburst.bridge_judge).

check(fresh, ref, tolerance) walks both results together.  A number is named by the
nearest key on its path that `tolerance` states, {name: (absolute, relative)}, and is
within it when |fresh - ref| <= max(absolute, relative x |ref|).  Keys in `exact` must
be equal (the stimulus, the codes, the labels); keys in `ignore` (wall times, point
counts) are skipped.  A figure missing on either side, a list of another length, a
value that is not a finite number where the reference has one, and a number with no
stated tolerance are errors, never passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass
class Figure:
    path: str            # e.g. tran/ss-40/pos_mv[0]
    name: str            # the tolerance's key, e.g. pos_mv
    value: float
    ref: float
    limit: float

    @property
    def err(self) -> float:
        return abs(self.value - self.ref)

    @property
    def of_limit(self) -> float:
        return self.err / self.limit if self.limit else (0.0 if self.err == 0 else math.inf)


def numerics(fresh, ref) -> list[str]:
    """A run of the method and one of the reference, as their "numerics" say; else
    one line each."""
    errs = []
    for r, want in ((fresh, "method"), (ref, "reference")):
        if not isinstance(r, dict) or r.get("numerics") != want:
            got = r.get("numerics") if isinstance(r, dict) else type(r).__name__
            errs.append(f"numerics: {got!r} where the {want}'s are expected")
    return errs


def limit(tol: tuple[float, float], ref: float) -> float:
    absolute, relative = tol
    return max(absolute, relative * abs(ref))


def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def check(fresh, ref, tolerance: dict, exact=(), ignore=(), path: str = "",
          name: str | None = None) -> tuple[list[Figure], list[str]]:
    """(every compared figure, one line per error)."""
    figs: list[Figure] = []
    errs: list[str] = []
    if isinstance(ref, dict):
        if not isinstance(fresh, dict):
            return figs, [f"{path}: garbled ({type(fresh).__name__}, the reference has a table)"]
        for k in sorted(set(ref) | set(fresh), key=str):
            if k in ignore:
                continue
            p = f"{path}/{k}" if path else str(k)
            if k not in fresh or k not in ref:
                errs.append(f"{p}: missing in the " + ("run" if k in ref else "reference"))
                continue
            if k in exact:
                if fresh[k] != ref[k]:
                    errs.append(f"{p}: {fresh[k]!r}, the reference has {ref[k]!r}")
                continue
            f, e = check(fresh[k], ref[k], tolerance, exact, ignore, p,
                         k if k in tolerance else name)
            figs += f
            errs += e
        return figs, errs
    if isinstance(ref, list):
        if not isinstance(fresh, list) or len(fresh) != len(ref):
            n = len(fresh) if isinstance(fresh, list) else type(fresh).__name__
            return figs, [f"{path}: {n} items, the reference {len(ref)}"]
        for i, (a, b) in enumerate(zip(fresh, ref)):
            f, e = check(a, b, tolerance, exact, ignore, f"{path}[{i}]", name)
            figs += f
            errs += e
        return figs, errs
    if not _num(ref) or not math.isfinite(ref):
        return figs, [f"{path}: the reference has {ref!r}, not a figure"]
    if not _num(fresh) or not math.isfinite(fresh):
        return figs, [f"{path}: garbled ({fresh!r}), the reference has {ref:.6g}"]
    if name is None:
        return figs, [f"{path}: no stated tolerance"]
    fig = Figure(path, name, float(fresh), float(ref), limit(tolerance[name], ref))
    if fig.err > fig.limit:
        errs.append(f"{path}: {fig.value:.6g}, the reference {fig.ref:.6g}: off by "
                    f"{fig.err:.3g}, beyond its tolerance {fig.limit:.3g}")
    return [fig], errs


def worst(figs: list[Figure], group=lambda f: f.name) -> dict:
    """{group: the figure nearest its limit (the largest error / limit)}."""
    out: dict = {}
    for f in figs:
        g = group(f)
        if g not in out or f.of_limit > out[g].of_limit:
            out[g] = f
    return out
