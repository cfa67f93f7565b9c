"""The bridge bench's judgement, pure functions of its results: the limits on the DC
amplitudes and on the pause, the committed figures (reports/switch_row.json) against a
fresh run, and a run against its accuracy reference (docs/switch_row.md).
"""
from __future__ import annotations

import re
from pathlib import Path

from haburst import refcheck
from haburst.bridge_bench import (BEST_MAX_PCT, PAUSE_I_MAX, PAUSE_V_MAX, R_LOAD,
                                  STEP_MAX_PCT, TARGET_MV)

def steps_pct(amps_mv, target_mv: float = TARGET_MV) -> list[float]:
    """Step k (1..n) = A(k) - A(k-1) in % of the target."""
    return [100.0 * (b - a) / target_mv for a, b in zip(amps_mv, amps_mv[1:])]


def best_code(amps_mv, target_mv: float = TARGET_MV) -> tuple[int, float]:
    """(the code nearest the target, its error in % of the target)."""
    k = min(range(len(amps_mv)), key=lambda i: abs(amps_mv[i] - target_mv))
    return k, 100.0 * (amps_mv[k] - target_mv) / target_mv


def judge(amps_mv, target_mv: float = TARGET_MV, step_max_pct: float = STEP_MAX_PCT,
          best_max_pct: float = BEST_MAX_PCT) -> list[str]:
    """One-line failures of one corner and direction's amplitudes A(0..n) (mV); [] = pass."""
    errs = []
    for k, s in enumerate(steps_pct(amps_mv, target_mv), start=1):
        if s <= 0:
            errs.append(f"code {k}: step {s:+.2f} % of {target_mv:g} mV (the amplitude does "
                        f"not rise)")
        elif s > step_max_pct:
            errs.append(f"code {k}: step {s:.2f} % of {target_mv:g} mV exceeds "
                        f"{step_max_pct:g} %")
    k, e = best_code(amps_mv, target_mv)
    if abs(e) > best_max_pct:
        errs.append(f"best code {k}: {amps_mv[k]:.1f} mV, error {e:+.2f} % of "
                    f"{target_mv:g} mV exceeds {best_max_pct:g} %")
    return errs


def judge_pause(p: dict) -> list[str]:
    errs = []
    for k, name in (("outp_minus_vs_v", "V(OUTP) - VS"), ("outn_minus_vs_v", "V(OUTN) - VS")):
        if not abs(p[k]) <= PAUSE_V_MAX:
            errs.append(f"{name} = {p[k] * 1e3:+.3g} mV exceeds {PAUSE_V_MAX * 1e3:g} mV")
    if not abs(p["i_r_a"]) < PAUSE_I_MAX:
        errs.append(f"current through {R_LOAD:g} ohm {p['i_r_a']:+.3g} A is not below "
                    f"{PAUSE_I_MAX:g} A")
    return errs


def failures(results: dict) -> list[str]:
    errs = []
    for corner, r in results.get("dc", {}).items():
        for d in ("p", "n"):
            errs += [f"dc {corner} {d}: {e}" for e in judge(r[d]["amp_mv"])]
    for corner, p in results.get("pause", {}).items():
        errs += [f"pause {corner}: {e}" for e in judge_pause(p)]
    return errs


# --------------------------------------------------------------------------
# the committed figures against a fresh run
# --------------------------------------------------------------------------
COMPARE_REL = 0.01            # a fresh figure within 1 % of the committed one
# below these a figure is at the simulator's noise floor and compared absolutely
COMPARE_FLOOR = {"_spread_mv": 1e-2, "_a": 1e-15, "_v": 1e-9, "_mv": 1e-3, "_pct": 1e-2,
                 "_ns": 1e-4, "_pf": 1e-6}   # the spread of a code's chip-end samples: the
                 # settling left at the chip's end (0 at tt, up to 0.06 mV at ss -40 C, the
                 # accuracy reference's figure); 0.01 mV is 0.005 % of the amplitude


def committed_form(results: dict) -> dict:
    """The results without what varies from run to run (wall times, paths, point counts)
    or names the numerics (always the method's in the committed figures)."""
    def clean(x):
        if isinstance(x, dict):
            return {k: clean(v) for k, v in x.items()
                    if not k.startswith("wall") and k not in ("points", "numerics")}
        if isinstance(x, list):
            return [clean(v) for v in x]
        return x
    out = clean(results)
    out["netlist"] = Path(results.get("netlist", "")).name
    return out


def compare(fresh: dict, ref: dict, rel: float = COMPARE_REL, path: str = "") -> list[str]:
    """Every figure of ref against fresh: numbers within rel (or under the key's noise
    floor), everything else equal; one line per difference."""
    out = []
    if isinstance(ref, dict):
        if not isinstance(fresh, dict):
            return [f"{path}: {fresh!r} is not a table"]
        for k in sorted(set(ref) | set(fresh)):
            if k not in fresh or k not in ref:
                out.append(f"{path}/{k}: only in the " + ("committed" if k in ref else "fresh")
                           + " figures")
                continue
            out += compare(fresh[k], ref[k], rel, f"{path}/{k}")
        return out
    if isinstance(ref, list):
        if not isinstance(fresh, list) or len(fresh) != len(ref):
            return [f"{path}: {len(fresh) if isinstance(fresh, list) else fresh!r} items, "
                    f"committed {len(ref)}"]
        for i, (a, b) in enumerate(zip(fresh, ref)):
            out += compare(a, b, rel, f"{path}[{i}]")
        return out
    if isinstance(ref, bool) or not isinstance(ref, (int, float)):
        return [] if fresh == ref else [f"{path}: {fresh!r}, committed {ref!r}"]
    if not isinstance(fresh, (int, float)):
        return [f"{path}: {fresh!r}, committed {ref}"]
    key = path.rsplit("/", 1)[-1].split("[")[0]
    floor = next((f for suf, f in COMPARE_FLOOR.items() if key.endswith(suf)), 0.0)
    if abs(fresh - ref) <= max(rel * abs(ref), floor):
        return []
    return [f"{path}: {fresh:.6g}, committed {ref:.6g} ({(fresh - ref) / ref * 100 if ref else float('inf'):+.2f} %)"]


def gap_rows(results: dict) -> list[dict]:
    """One GAPS row (what, target, measured) for each judged figure not met."""
    rows = []
    name = results.get("row", "")
    for corner, r in results.get("dc", {}).items():
        for d in ("p", "n"):
            for e in judge(r[d]["amp_mv"]):
                code, msg = e.split(":", 1)
                kind = ("best code" if code.startswith("best") else
                        "step" if "exceeds" in msg else "monotonic step")
                target = {"best code": f"within {BEST_MAX_PCT:g} % of {TARGET_MV:g} mV",
                          "step": f"<= {STEP_MAX_PCT:g} % of {TARGET_MV:g} mV",
                          "monotonic step": "> 0"}[kind]
                rows.append(dict(what=f"{name} extracted, {corner} {d}: {kind}",
                                 target=target, measured=e.strip()))
    for corner, p in results.get("pause", {}).items():
        for e in judge_pause(p):
            target = (f"below {PAUSE_I_MAX:g} A" if "current" in e else
                      f"within {PAUSE_V_MAX * 1e3:g} mV of VS")
            rows.append(dict(what=f"{name} extracted, pause {corner}", target=target,
                             measured=e))
    return rows


# --------------------------------------------------------------------------
# a run against its accuracy reference (python3 -m haburst.bridge --accuracy REF.json)
# --------------------------------------------------------------------------
# Each figure's tolerance against the reference, (absolute, relative): within it when
# |run - reference| <= max(absolute, relative x |reference|).
TOLERANCE = {
    # mV: 1 % of the 1 mV within which the transient must meet DC, and the resolution
    # of the report's |tran - DC| column; a step of the judgement moves by 0.005 %
    "amp_mv": (0.01, 0.0), "pos_mv": (0.01, 0.0), "neg_mv": (0.01, 0.0),
    "pos_spread_mv": (0.01, 0.0), "neg_spread_mv": (0.01, 0.0),
    "i_vs_ma": (1e-4, 0.0), "i_r_ma": (1e-4, 0.0),      # mA: 0.01 mV across 100 ohm
    # the pause: 1 %, and 10 pV / 10 fA, above the round-off floor of the solve (two
    # linear solvers differ by 1.3 pV and 2.5 fA at ss -40 C)
    "outp_minus_vs_v": (1e-11, 0.01), "outn_minus_vs_v": (1e-11, 0.01),
    "i_r_a": (1e-14, 0.01), "i_vs_a": (1e-14, 0.01), "i_vdd_a": (1e-14, 0.01),
    "gates_v": (1e-6, 0.0),
    # the drift: Zdiff from two amplitudes 5 % apart magnifies their error 20x
    "zdiff_ohm": (0.0, 1e-3), "r_static_ohm": (0.01, 0.0),
    "amp_drift_0_80_pct": (0.01, 0.0), "amp_drift_m40_125_pct": (0.01, 0.0),
    "z_drift_0_80_pct": (0.1, 0.0), "z_drift_m40_125_pct": (0.1, 0.0),
}
EXACT = ("row", "subckt", "netlist", "corners", "what", "code", "temps_c", "edges",
         "failures")
IGNORE = ("wall_s", "wall_total_s", "points", "numerics")


FIGURE = re.compile(r"[-+]?(?:\d+\.\d*(?:e[-+]?\d+)?|\d+e[-+]?\d+)")


def verdicts(fails: list[str]) -> list[str]:
    """The failure lines, sorted, their measured figures (the numbers with a point or an
    exponent) as #: which figures fail (corner, direction, code, limit), not by how much."""
    return sorted(FIGURE.sub("#", f) for f in fails)


def accuracy(fresh: dict, ref: dict) -> tuple[list[refcheck.Figure], list[str]]:
    """Every figure of a run (numerics "method") against the same run at the reference's
    numerics: (the figures, one line per figure beyond its tolerance, missing or
    garbled, and per verdict that differs)."""
    errs = refcheck.numerics(fresh, ref)
    if errs:
        return [], errs
    a, b = dict(fresh), dict(ref)
    for r in (a, b):
        if isinstance(r.get("failures"), list):
            r["failures"] = verdicts(r["failures"])
    return refcheck.check(a, b, TOLERANCE, EXACT, IGNORE)


def accuracy_rows(figs: list[refcheck.Figure]) -> dict:
    """{(job, figure): the figure of that kind nearest its tolerance}."""
    return refcheck.worst(figs, lambda f: (f.path.split("/")[0], f.name))
