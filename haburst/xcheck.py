"""Independent cross-check of the Liberty files against a bench of its own.

    python3 -m haburst.xcheck [CELL ...] [--corner typ|slow|fast|all] [--lib-dir lib] [--jobs 2]
    python3 -m haburst.xcheck [CELL ...] [--corner ...] --step-error   # against its reference

House rule: every reported figure and every Liberty entry type is compared with a
simulation that shares no deck code with the characterizer (haburst.charlib).  Nothing
here imports charlib: what a cell is comes from its CellSpec (haburst.cells /
haburst.spec), the corners and table indices from haburst.tech, and the Liberty is read
through haburst.libread.  Four modules, no import circle:

  haburst.xcheck_bench    the probes (one copy of the cell per measurement), the decks,
                          the window and the step;
  haburst.xcheck_run      running ngspice (lock, watch, work done once) and reading its
                          files;
  haburst.xcheck_measure  crossings, delays, slews, charges and energies measured in
                          Python on the simulator's time points, and the settling checks;
  haburst.xcheck          (this) one cell and corner end to end, the comparison with the
                          Liberty, the step-error check against the reference, the CLI.

How the bench differs from charlib (so that a bug they share is unlikely):
  * one ngspice start per cell and corner: the deck holds one copy of the cell per
    measurement (a "probe"), each with its own VDD source, input sources, load or
    output hold, all simulated at once in ONE transient (charlib: one cell, one table
    point at a time, ``alter`` loops);
  * the preceding edge (docs/characterization.md): every measured edge follows an
    opposite edge of its pin; a probe that needs both output edges gets both from one
    pin that moves three times (falls, rises, falls; an input probe a -> b -> a -> b),
    the last two measured; an enable probe starts enabled at the opposite level with a
    keeper of its own (a behavioural conductance that lets go as the measured edge
    starts), disables, moves the function's inputs, enables; a disable probe starts
    disabled, enables, disables;
  * its own window: a slot from its own formula (the same for every cell), checked on
    the waveforms (at the end of each part every driven output within V_SETTLE of its
    rail, every energy probe's supplies within I_SETTLE of their static current over
    the slot's last tenth), doubled and run again if not, failing after SETTLE_TRIES
    starts; an edge that releases every output does not settle (its released node
    relaxes as log t): it is measured over the convention's window, and the pin's next
    edge comes one such window after it, as the convention times it;
  * ngspice controls its step (chgtol 1e-18, trtol 1, KLU); crossings are read on the
    monotone cubic through the simulator's points, integrals end on its points;
  * the waveforms are written with ``wrdata`` (simulator time points, no
    interpolation) and every crossing, delay, slew, charge and energy is measured here
    in Python (charlib: ngspice ``meas``);
  * the leakage states are separate copies of the cell in a first circuit of the same
    ngspice start, all solved in one ``op``; the static currents that the energy
    convention subtracts come from further copies there, one per input state an
    energy probe passes through, in a second ``op`` (charlib: ``alter`` and an ``op``
    per state on its one DUT);
  * three_state_disable: the output is held at the level where the cell holds it
    against the 10 kOhm pull by a unity VCVS that copies a twin of the cell, enabled
    against that pull in the same transient (charlib: an operating point, then an ideal
    source altered to that level), behind a 0 V meter (``VM<k>``); the meter's current
    is normalised in Python by its own value just before the measured edge (charlib:
    the meter oriented so the current is positive, thresholds computed in ngspice); an
    enable probe's crossings are searched backwards from the end of the waveform
    (charlib: ``meas ... rise=LAST``).
  * a switch cell's copies hold every non-input pin: a pin at 0 V is the ground node
    itself, every other one has a source of its own (charlib: a source on every pin,
    altered per state); the levels are the description's (CellSpec.terminal_levels for
    the leakage copies, CellSpec.pin_deck_levels for the transient ones).

Conventions are those of docs/characterization.md (delays 50-50, slews 20-80,
linear ramp lasting slew/0.6, load = external C; enable: delay and transition on the
driven edge, the output's last crossings; disable: the output held where the cell holds
it against a 10 kOhm pull to the opposite rail, delay to the cell's pin current at half
its value before the edge, transition 80-20 % of that current; energies in pJ, less the
leakage (static currents) and a rising output's load charge x VDD; leakage in pW, caps
in pF).  Tolerances, the window, the step and its reference, the measured agreement:
docs/xcheck.md.
"""
from __future__ import annotations

import argparse
import importlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from haburst import cells, libread, tech
from haburst.spec import CellSpec
from haburst.xcheck_bench import (PIN_POWER_SLEWS, SETTLE_TRIES, TIMING_POINTS,  # noqa: F401
                                  Unsettled, XcheckError, deck, dis_length, netlist_path,
                                  plan, slot_length)
from haburst.xcheck_run import (TIMEOUT, TIMEOUT_REF, locked, read_op, read_wrdata,
                                remember, run, run_folder)
from haburst.xcheck_measure import (Sim, check_settled, check_statics, crossing,  # noqa: F401
                                    integral, last_crossing, measure, value_at)

# tolerances: (relative to the simulated value, absolute), pass if within the larger.
# Each catches a factor of 2 and a rise/fall swap at the compared points; the measured
# agreement with the Liberty and why each is what it is: docs/xcheck.md.
TOL = {
    "delay": (0.03, 0.002),          # ns; measured <= 0.17 %
    "transition": (0.03, 0.002),     # ns; measured <= 0.45 %
    "energy": (0.10, 0.00002),       # pJ, internal_power of an arc
    "pin_energy": (0.10, 0.00002),   # pJ, internal_power of an input pin
    "cap": (0.01, 0.0),              # pF; measured <= 0.48 % (the narrowest range wider
                                     # than this, a leg's gate, is 2.3 % wide)
    "leakage": (0.03, 0.0),          # pW; measured <= 0.2 % (op round-off up to 1 %)
}
# this bench's own step error: every figure of the bench within these of its reference
# (the same bench at a forced step, TMAX_REF), a tenth of TOL or less
STEP_TOL = {
    "delay": (0.003, 0.0002),
    "transition": (0.003, 0.0002),
    "energy": (0.01, 0.000002),
    "pin_energy": (0.01, 0.000002),
    "cap": (0.001, 0.0),
    "leakage": (0.0, 0.0),           # the same op in both: equal
}


# --------------------------------------------------------------------------
# one cell at one corner
# --------------------------------------------------------------------------
def _record(cell: str, corner: str, job: str, cpu: float, wall: float) -> None:
    """One line of the cost ledger (haburst.cost.record_job) per cell and corner: its
    ngspice starts' CPU (their own rusage) and wall seconds.  A failure of the ledger is
    reported on stderr and goes no further; xcheck's own failures are not caught here."""
    try:
        cost = importlib.import_module("haburst.cost")
    except ImportError:
        return
    try:
        cost.record_job("xcheck", cell, corner, job, cpu, wall)
    except Exception as ex:                       # the ledger must not stop the check
        print(f"xcheck: cost.record_job failed: {ex}", file=sys.stderr)


def simulate(cell: str, corner: str, netlist: Path | None = None, reference: bool = False,
             slot: float | None = None, dslot: float | None = None) -> Sim:
    """Every probe of the cell at the corner: one ngspice start, again with the slots
    doubled while a probe has not settled (at most SETTLE_TRIES starts), in the run
    folder under its lock; a start run before with the same input is taken from
    runs/ (xcheck_run.run).  reference: the step forced (TMAX_REF), in build/xcheck_ref;
    slot, dslot: start from these slots (the reference takes the fast bench's)."""
    spec = cells.spec(cell)
    netlist = Path(netlist) if netlist else netlist_path(cell)
    if not netlist.is_file():
        raise SystemExit(f"xcheck: no netlist {netlist} (make cells, or python3 -m haburst.magic)")
    probes = plan(spec)
    folder = run_folder(cell, corner, reference)
    used = dict(cpu=0.0, wall=0.0, starts=0, kept=0)
    try:
        with locked(folder):
            return _settle(spec, corner, netlist, probes, slot or slot_length(probes),
                           dslot or dis_length(probes), reference, folder, used)
    finally:
        if used["starts"]:
            _record(cell, corner, "reference" if reference else "bench", used["cpu"],
                    used["wall"])


def _settle(spec, corner, netlist, probes, slot, dslot, reference, folder, used) -> Sim:
    for tries in range(1, SETTLE_TRIES + 1):
        files, meta = deck(spec, corner, netlist, probes, slot, reference, dslot)
        log, cpu, wall, key = run(files, folder, TIMEOUT_REF if reference else TIMEOUT)
        used["cpu"] += cpu
        used["wall"] += wall
        used["starts"] += 1
        used["kept"] += key is None
        opv = read_op(log, meta["op"] + meta["static"])
        w = read_wrdata(folder / "tran.txt", meta["tran"], meta["tstop"])
        wd = read_wrdata(folder / "dis.txt", meta["dis"], meta["dstop"]) if meta["dis"] else {}
        check_statics(spec, corner, probes, w, opv, meta)
        if key:
            remember(folder, key)
        try:
            check_settled(spec, corner, probes, w, opv, meta, wd)
        except Unsettled as ex:
            if tries == SETTLE_TRIES:
                raise XcheckError(f"{ex} (after {tries} starts, the slot doubled each "
                                  f"time)") from None
            slot *= 2
            dslot *= 2
            continue
        sim = measure(spec, corner, probes, w, opv, meta, wd)
        sim.seconds, sim.cpu, sim.tries, sim.kept = used["wall"], used["cpu"], tries, used["kept"]
        sim.dslot = dslot
        return sim
    raise AssertionError("unreachable")


def simulate_all(names: list[str], corners: list[str], jobs: int = 2,
                 reference: bool = False) -> dict:
    """{(cell, corner): Sim}, at most `jobs` ngspice processes at once (capped at 2)."""
    tasks = [(c, k) for c in names for k in corners]
    # the largest netlists first, so that the two workers finish together
    order = sorted(tasks, key=lambda a: -netlist_path(a[0]).stat().st_size
                   if netlist_path(a[0]).is_file() else 0)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
        res = dict(zip(order, ex.map(lambda a: simulate(*a, reference=reference), order)))
    return {t: res[t] for t in tasks}


# --------------------------------------------------------------------------
# the step error: the bench against its reference
# --------------------------------------------------------------------------
def figure_kind(key: tuple) -> str:
    """The tolerance class of a Sim.figures() key."""
    g, name = key[0], key[-1]
    if g == "timing":
        return "transition" if "transition" in name else "delay"
    return {"energy": "energy", "pin_power": "pin_energy", "caps": "cap",
            "term_caps": "cap", "leakage": "leakage"}[g]


def step_error(fast: Sim, ref: Sim) -> list[tuple[str, tuple, float, float, float]]:
    """(kind, key, fast, reference, error as a fraction of its STEP_TOL limit) for every
    figure; a figure missing from either is an error."""
    a, b = fast.figures(), ref.figures()
    if set(a) != set(b):
        raise XcheckError(f"{fast.cell} {fast.corner}: the bench and its reference measured "
                          f"different figures: {sorted(set(a) ^ set(b))[:3]}")
    out = []
    for key in sorted(a, key=str):
        k = figure_kind(key)
        rel, ab = STEP_TOL[k]
        lim = max(rel * abs(b[key]), ab)
        err = abs(a[key] - b[key])
        out.append((k, key, a[key], b[key], err / lim if lim else (0.0 if err == 0 else math.inf)))
    return out


# --------------------------------------------------------------------------
# comparison with the Liberty
# --------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    corner: str
    entry: str
    kind: str                  # tolerance class, or "sense"
    lib: object
    sim: object
    ok: bool

    @property
    def ratio(self) -> float:
        if isinstance(self.lib, str) or not self.sim:
            return math.nan
        return self.lib / self.sim

    def line(self) -> str:
        if isinstance(self.lib, str):
            return (f"{self.cell} {self.corner} {self.entry} lib={self.lib} sim={self.sim} "
                    f"ratio=- {'ok' if self.ok else 'FAIL'}")
        return (f"{self.cell} {self.corner} {self.entry} lib={self.lib:.6g} sim={self.sim:.6g} "
                f"ratio={self.ratio:.4f} {'ok' if self.ok else 'FAIL'}")


def within(kind: str, lib: float, sim: float) -> bool:
    rel, ab = TOL[kind]
    return abs(lib - sim) <= max(rel * abs(sim), ab)


def lib_file(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"hb_{tech.CORNERS[corner]['lib']}.lib"


def _at(group, i: int, j: int | None, loads=tech.LOAD_INDEX) -> float:
    """The table value at grid point (i, j) by bilinear look-up (= the grid value)."""
    if j is None:
        i1, _, v = libread.table(group)
        if len(i1) != len(tech.SLEW_INDEX) or abs(i1[i] - tech.SLEW_INDEX[i]) > 1e-9:
            raise XcheckError(f"1-D table index {i1} is not tech.SLEW_INDEX")
        return v[0][i]
    return libread.lookup(group, tech.SLEW_INDEX[i], loads[j])


def compare(sim: Sim, lib) -> list[Row]:
    """Rows for every compared figure of the cell; lib: a path or a parsed library."""
    if not hasattr(lib, "get_groups"):
        lib = libread.load(lib)
    spec = cells.spec(sim.cell)
    c = libread.cell_of(lib, sim.cell)
    rows: list[Row] = []

    def add(entry, kind, lv, sv):
        if lv is None:
            rows.append(Row(sim.cell, sim.corner, entry, kind, "missing", sv, False))
        elif kind == "sense":
            rows.append(Row(sim.cell, sim.corner, entry, kind, lv, sv, lv == sv))
        else:
            rows.append(Row(sim.cell, sim.corner, entry, kind, lv, sv, within(kind, lv, sv)))

    if c is None:
        add("cell", "sense", None, "present")
        return rows
    for arc in spec.arcs():
        t = libread.arc(c, arc.out, arc.pin, arc.kind)
        name = f"{arc.pin}->{arc.out}:{arc.kind}"
        if t is None:
            add(name, "sense", None, "present")
            continue
        add(f"{name}:timing_sense", "sense", str(t["timing_sense"]).strip('"'),
            sim.sense[(arc.kind, arc.pin, arc.out)])
        for (i, j) in TIMING_POINTS:
            got = sim.timing[(arc.kind, arc.pin, arc.out, i, j)]
            where = f"@{tech.SLEW_INDEX[i]:g}ns,{spec.load_index[j]:g}pF"
            for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = t.get_groups(tb)
                add(f"{name}:{tb}{where}", "transition" if "transition" in tb else "delay",
                    _at(g[0], i, j, spec.load_index) if g else None, got[tb])
        if arc.kind == "combinational":
            y = c.get_group("pin", arc.out)
            ip = [g for g in y.get_groups("internal_power")
                  if str(g["related_pin"]).strip('"') == arc.pin]
            for (i, j) in TIMING_POINTS:
                got = sim.energy[(arc.pin, arc.out, i, j)]
                where = f"@{tech.SLEW_INDEX[i]:g}ns,{spec.load_index[j]:g}pF"
                for tb in ("rise_power", "fall_power"):
                    g = ip[0].get_groups(tb) if ip else []
                    add(f"{name}:internal_power:{tb}{where}", "energy",
                        _at(g[0], i, j, spec.load_index) if g else None, got[tb])
    for p in spec.inputs:
        pin = c.get_group("pin", p)
        d = sim.caps[p]
        rise, fall = sum(d["rise"]) / len(d["rise"]), sum(d["fall"]) / len(d["fall"])

        def attr(name):
            if pin is None or pin[name] is None:
                return None
            v = pin[name]
            return [float(x) for x in v] if isinstance(v, list) else float(str(v).strip('"'))
        add(f"{p}:capacitance", "cap", attr("capacitance"), (rise + fall) / 2)
        add(f"{p}:rise_capacitance", "cap", attr("rise_capacitance"), rise)
        add(f"{p}:fall_capacitance", "cap", attr("fall_capacitance"), fall)
        for edge, vals in (("rise", d["rise"]), ("fall", d["fall"])):
            r = attr(f"{edge}_capacitance_range")
            add(f"{p}:{edge}_capacitance_range:min", "cap", r[0] if r else None, min(vals))
            add(f"{p}:{edge}_capacitance_range:max", "cap", r[1] if r else None, max(vals))
        keys = [key for key in sim.pin_power if key[0] == p]
        if keys:
            ip = pin.get_groups("internal_power") if pin is not None else []
            for (_, i) in keys:
                for tb in ("rise_power", "fall_power"):
                    g = ip[0].get_groups(tb) if ip else []
                    add(f"{p}:internal_power:{tb}@{tech.SLEW_INDEX[i]:g}ns", "pin_energy",
                        _at(g[0], i, None) if g else None, sim.pin_power[(p, i)][tb])
    for tname, d in sim.term_caps.items():
        pin = c.get_group("pin", tname)

        def tattr(name):
            return None if pin is None or pin[name] is None else float(str(pin[name]).strip('"'))
        add(f"{tname}:capacitance", "cap", tattr("capacitance"), (d["rise"] + d["fall"]) / 2)
        add(f"{tname}:rise_capacitance", "cap", tattr("rise_capacitance"), d["rise"])
        add(f"{tname}:fall_capacitance", "cap", tattr("fall_capacitance"), d["fall"])
    for when, v in sim.leakage.items():
        add(f"leakage_power[{when}]", "leakage", libread.leakage(c, when), v)
    # cell_leakage_power: the mean over input states, a released output's two levels averaged
    by_state: dict[str, list[float]] = {}
    for env, levels in spec.leakage_states():
        by_state.setdefault(CellSpec.when(env), []).append(sim.leakage[CellSpec.when(env, levels)])
    mean = sum(sum(v) / len(v) for v in by_state.values()) / len(by_state)
    clp = c["cell_leakage_power"]
    add("cell_leakage_power", "leakage", float(clp) if clp is not None else None, mean)
    return rows


def entry_type(row: Row) -> str:
    """The Liberty entry type of a row (for the agreement table)."""
    e = row.entry
    if e.startswith("leakage_power["):
        return "leakage_power"
    if e == "cell_leakage_power":
        return e
    parts = e.split("@")[0].split(":")
    if "->" in parts[0]:
        kind = parts[1]
        rest = parts[2:]
        return ":".join([kind] + rest)
    return "pin:" + ":".join(parts[1:])


def of_tolerance(row: Row) -> float:
    """|lib - sim| as a fraction of the row's tolerance (1.00 would fail)."""
    rel, ab = TOL[row.kind]
    lim = max(rel * abs(row.sim), ab)
    err = abs(row.lib - row.sim)
    return err / lim if lim else (0.0 if err == 0 else math.inf)


def agreement(rows: list[Row]) -> dict[str, tuple[float, float, Row]]:
    """{entry type: (worst fraction of its tolerance, lib/sim there, its row)} of the
    numeric rows."""
    out: dict[str, tuple[float, float, Row]] = {}
    for r in rows:
        if isinstance(r.lib, str):
            continue
        frac = of_tolerance(r)
        k = entry_type(r)
        if k not in out or frac > out[k][0]:
            out[k] = (frac, r.ratio, r)
    return out


def _step_error_main(names, corners, jobs) -> int:
    t0 = time.monotonic()
    fast = simulate_all(names, corners, jobs)
    tasks = list(fast)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
        ref = dict(zip(tasks, ex.map(lambda a: simulate(*a, reference=True, slot=fast[a].slot,
                                                         dslot=fast[a].dslot), tasks)))
    worst: dict[str, tuple] = {}
    n = bad = 0
    for t in tasks:
        for kind, key, f, r, frac in step_error(fast[t], ref[t]):
            n += 1
            bad += frac > 1
            rel = abs(f - r) / abs(r) if r else (0.0 if f == r else math.inf)
            if kind not in worst or frac > worst[kind][0]:
                worst[kind] = (frac, rel, abs(f - r), f"{t[0]} {t[1]} {':'.join(map(str, key))}")
        print(f"run {t[0]} {t[1]}: bench {fast[t].cpu:.1f} CPU-s ({fast[t].tries} start(s), "
              f"slot {fast[t].slot * 1e9:.4g} ns), reference {ref[t].cpu:.1f} CPU-s")
    print("| class | limit (rel, abs) | worst error, of its limit | worst rel. error | worst abs. error | where |")
    print("| --- | --- | ---: | ---: | ---: | --- |")
    for kind, (frac, rel, ab, where) in sorted(worst.items()):
        print(f"| {kind} | {STEP_TOL[kind][0]:g}, {STEP_TOL[kind][1]:g} | {frac:.3f} | "
              f"{rel * 100:.4f} % | {ab:.3g} | {where} |")
    print(f"xcheck --step-error: {n} figures, {bad} beyond STEP_TOL, {len(tasks)} cells x corners, "
          f"{time.monotonic() - t0:.1f} s")
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.xcheck", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="default: every cell of the list")
    ap.add_argument("--corner", choices=list(tech.CORNERS) + ["all"], default="all")
    ap.add_argument("--lib-dir", type=Path, default=tech.ROOT / "lib")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--summary", action="store_true",
                    help="also print the worst lib/sim ratio per entry type and the runs' cost")
    ap.add_argument("--step-error", action="store_true",
                    help="run the bench and its reference (the step forced to TMAX_REF) and "
                         "compare every figure (STEP_TOL); no Liberty is read")
    a = ap.parse_args(argv)
    tech.kit()
    names = cells.select(a.cells)
    corners = list(tech.CORNERS) if a.corner == "all" else [a.corner]
    for n in names:
        if not netlist_path(n).is_file():
            raise SystemExit(f"xcheck: no netlist {netlist_path(n)} (make cells, or python3 -m haburst.magic)")
    if a.step_error:
        return _step_error_main(names, corners, a.jobs)
    for k in corners:
        if not lib_file(a.lib_dir, k).is_file():
            raise SystemExit(f"xcheck: no Liberty {lib_file(a.lib_dir, k)}")
    t0 = time.monotonic()
    sims = simulate_all(names, corners, a.jobs)
    rows: list[Row] = []
    libs = {k: libread.load(lib_file(a.lib_dir, k)) for k in corners}
    for (cell, k), s in sims.items():
        rows += compare(s, libs[k])
    for r in rows:
        print(r.line())
    bad = [r for r in rows if not r.ok]
    if a.summary:
        for (cell, k), s in sims.items():
            print(f"run {cell} {k}: {s.cpu:.1f} CPU-s, {s.seconds:.1f} s, {s.tries} start(s), "
                  f"slot {s.slot * 1e9:.4g} ns")
        for k, (frac, ratio, r) in sorted(agreement(rows).items()):
            print(f"worst {k}: {frac:.2f} of its tolerance, lib/sim {ratio:.4f} "
                  f"({r.lib:.6g} / {r.sim:.6g}, {r.cell} {r.corner} {r.entry})")
    print(f"xcheck: {len(rows)} figures, {len(bad)} failed, {len(sims)} cells x corners, "
          f"{sum(s.tries for s in sims.values())} ngspice starts "
          f"({sum(s.kept for s in sims.values())} of them kept from an earlier run), "
          f"{sum(s.cpu for s in sims.values()):.1f} ngspice CPU-s, {time.monotonic() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
