"""haburst.xcheck's measurements: crossings, delays, slews, charges and energies, taken
in Python from the simulator's own time points (wrdata), and the settling checks.

Pure functions of waveforms and of the bench's plan (haburst.xcheck_bench); nothing here
runs ngspice.  Conventions: docs/characterization.md; this bench's: docs/xcheck.md.
"""
from __future__ import annotations

import bisect
from dataclasses import dataclass, field

from haburst import tech
from haburst.spec import CellSpec
from haburst.xcheck_bench import (DIS_END, I_SETTLE, R_PULL, SLEW_HI, SLEW_LO, T_EV, TAIL,
                                  V_SETTLE, Probe, Unsettled, XcheckError, node, supplies)

DIS_HALF, DIS_HI, DIS_LO = 0.5, 0.8, 0.2   # disable: its pin current, delay to half, 80-20 %
DIS_RING = 2e-12         # s: a crossing on the points and on their pairs' means further apart
                         # than this is a ringing meter current (otherwise they are 0.4 ps
                         # apart at most)


# --------------------------------------------------------------------------
# on one waveform
# --------------------------------------------------------------------------
def _slope(t, v, k) -> float:
    """PCHIP's derivative at point k (Fritsch-Carlson: the weighted harmonic mean of the
    two neighbouring secants, 0 where they differ in sign; one-sided at an end)."""
    n = len(t)
    if k == 0 or k == n - 1:
        j = 1 if k == 0 else n - 1
        return (v[j] - v[j - 1]) / (t[j] - t[j - 1])
    h0, h1 = t[k] - t[k - 1], t[k + 1] - t[k]
    d0, d1 = (v[k] - v[k - 1]) / h0, (v[k + 1] - v[k]) / h1
    if d0 * d1 <= 0:
        return 0.0
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    return (w0 + w1) / (w0 / d0 + w1 / d1)


def _root(t, v, k, level) -> float:
    """The time in [t[k-1], t[k]] where the monotone cubic (PCHIP) through the
    simulator's points crosses level (v[k-1] and v[k] on either side of it): a step
    that the truncation-error control lets grow along a smooth edge is not read as a
    straight line."""
    a, b = k - 1, k
    h = t[b] - t[a]
    ya, yb = v[a] - level, v[b] - level
    ma, mb = _slope(t, v, a) * h, _slope(t, v, b) * h

    def p(s):
        s2, s3 = s * s, s * s * s
        return ((2 * s3 - 3 * s2 + 1) * ya + (s3 - 2 * s2 + s) * ma +
                (-2 * s3 + 3 * s2) * yb + (s3 - s2) * mb)
    lo, hi = 0.0, 1.0
    if ya == 0:
        return t[a]
    for _ in range(50):
        mid = (lo + hi) / 2
        if (p(mid) < 0) == (ya < 0):
            lo = mid
        else:
            hi = mid
    return t[a] + h * (lo + hi) / 2


def crossing(t: list[float], v: list[float], level: float, rising: bool, t_from: float) -> float:
    """First time after t_from that v crosses level in the direction (the monotone
    cubic through the simulator's points)."""
    k0 = max(1, bisect.bisect_left(t, t_from))
    for k in range(k0, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return _root(t, v, k, level)
    raise XcheckError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {t_from:.4g}")


def last_crossing(t: list[float], v: list[float], level: float, rising: bool) -> float:
    """The last time v crosses level in the direction (as crossing)."""
    for k in range(len(t) - 1, 0, -1):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return _root(t, v, k, level)
    raise XcheckError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def pairs(t: list[float], v: list[float]) -> tuple[list[float], list[float]]:
    """Each two neighbouring points as one at their middle time with their mean value:
    the trapezoidal rule's point-to-point ringing of a current cancels."""
    return ([(a + b) / 2 for a, b in zip(t, t[1:])],
            [(a + b) / 2 for a, b in zip(v, v[1:])])


def value_at(t: list[float], v: list[float], x: float) -> float:
    k = min(max(1, bisect.bisect_left(t, x)), len(t) - 1)
    f = (x - t[k - 1]) / (t[k] - t[k - 1])
    return v[k - 1] + f * (v[k] - v[k - 1])


def snap(t: list[float], x: float) -> float:
    """The simulator's time point nearest to x."""
    k = bisect.bisect_left(t, x)
    if k == 0:
        return t[0]
    if k == len(t):
        return t[-1]
    return t[k] if t[k] - x < x - t[k - 1] else t[k - 1]


def integral(t: list[float], y: list[float], a: float, b: float) -> float:
    """Trapezoid integral of y from the simulator's point nearest to a to the one
    nearest to b.  A source's current rings from step to step under the trapezoidal
    rule (a held pin on a capacitance), but the mean of two neighbouring points does
    not: a window that ends between two points would take a part of the ringing, one
    that ends on a point does not, and windows that meet still tile."""
    a, b = snap(t, a), snap(t, b)
    ka, kb = bisect.bisect_left(t, a), bisect.bisect_left(t, b)
    return sum((t[k + 1] - t[k]) * (y[k + 1] + y[k]) / 2 for k in range(ka, kb))


def excess_energy(t: list[float], drawn: list[tuple[list[float], float]], a: float, b: float,
                  t_edge: float, before: list[float], after: list[float]) -> float:
    """pJ: the energy drawn from the supplies over [a, b] less its static part.

    drawn: (current, level) per supply, the current as ngspice gives a source's (into
    its + node from the circuit: negative while the supply delivers); before, after:
    each supply's static (DC) current in the input state before the edge and after it.
    The static part is each supply's current before the edge times the time from a to
    t_edge (the start of the pin's ramp) plus its current after the edge times the rest
    of the window: the leakage, which cell_leakage_power holds.  The window's ends are
    the simulator's points nearest to a and b (integral)."""
    if not (len(drawn) == len(before) == len(after)):
        raise XcheckError("one static current before and after the edge per supply")
    if not a <= t_edge <= b:
        raise XcheckError(f"edge at {t_edge:.4g} s outside its window [{a:.4g}, {b:.4g}]")
    a, b = snap(t, a), snap(t, b)
    t_edge = min(max(t_edge, a), b)
    q = 0.0
    for (i, lv), i_b, i_a in zip(drawn, before, after):
        q += lv * (integral(t, i, a, b) - i_b * (t_edge - a) - i_a * (b - t_edge))
    return -q * 1e12


def rail_miss(v_end: float, vdd: float) -> float:
    """V: how far a level is from the nearer rail."""
    return min(abs(v_end), abs(vdd - v_end))


# --------------------------------------------------------------------------
# the settling checks
# --------------------------------------------------------------------------
def check_settled(spec: CellSpec, corner: str, probes: list[Probe], w: dict, statics: dict,
                  meta: dict, wd: dict | None = None) -> None:
    """Raise Unsettled naming every probe that has not settled by the end of a slot (each
    part of a probe, the preceding edges' too): an output the cell drives (in the state
    after the slot's edge) more than V_SETTLE from its rail, an output the keeper holds
    more than V_SETTLE from the keeper's level, or an energy probe whose supplies' mean
    current over the slot's last TAIL is more than I_SETTLE from their static current
    (an edge that releases every output excepted: it does not settle); a disable
    probe whose pin current is not within DIS_END of the enabled cell's DC current (its
    twin's pull current) at the end of the enabling slot, or still DIS_END of its value
    before the measured edge at the end of the run."""
    vdd = tech.CORNERS[corner]["vdd"]
    slot = meta["slot"]
    t = w["time"]
    bad: list[str] = []
    for k, p in enumerate(probes):
        if p.kind == "leak":
            continue
        if p.kind == "disable":
            bad += _disable_settled(k, p, wd, meta, vdd)
            continue
        for n in range(max(1, p.edges)):
            b = p.window(spec, n, slot)[1]
            env = p.state(n + 1 if p.edges else 0)
            for o in spec.outputs:
                y = value_at(t, w[f"v({node(k, o.name)})"], b)
                if spec.value(o, env) == "z":
                    if p.keep is not None and o.name == p.out and n < p.keep:
                        miss = abs(y - (1 - p.level) * vdd)
                        if miss > V_SETTLE:
                            bad.append(f"{p.key}: {o.name} {miss * 1e6:.3g} uV from the "
                                       f"keeper's level at the end of part {n}")
                    continue
                miss = rail_miss(y, vdd)
                if miss > V_SETTLE:
                    bad.append(f"{p.key}: {o.name} {miss * 1e6:.3g} uV from its rail "
                               f"at the end of part {n}")
            if p.energy and not p.released(spec, n + 1):
                i = tail_current(spec, k, p, w, statics, meta, n, vdd)
                if abs(i) > I_SETTLE:
                    bad.append(f"{p.key}: its supplies {i * 1e9:.3g} nA beyond their static "
                               f"current over the last {TAIL:g} of part {n}")
    if bad:
        raise Unsettled(f"{spec.name} {corner}: not settled in a slot of "
                        f"{slot * 1e9:.4g} ns (disable: {meta['dslot'] * 1e9:.4g} ns): " +
                        "; ".join(bad[:4]) +
                        (f" (and {len(bad) - 4} more)" if len(bad) > 4 else ""))


def twin_current(p: Probe, v0: float, vdd: float) -> float:
    """A: the current out of the enabled cell's pin into its twin's pull, from the
    twin's output level v0 (the DC current a disable probe's held pin must reach)."""
    return (v0 - (vdd if p.level == 0 else 0.0)) / R_PULL


def _disable_settled(k: int, p: Probe, wd: dict, meta: dict, vdd: float) -> list[str]:
    """A disable probe's settling: the enabling slot and the measured one (above)."""
    dslot = meta["dslot"]
    m = p.measured[0]
    td, cur = pairs(wd["time"], wd[f"i(vm{k})"])
    bad = []
    # the preceding edge: the cell has taken over the held pin's current by the end of
    # its slot
    i_dc = twin_current(p, value_at(wd["time"], wd[f"v({node(meta['twin_of'][k], p.out)})"],
                                    m * dslot), vdd)
    i_on = value_at(td, cur, m * dslot)
    if abs(i_on - i_dc) > DIS_END * abs(i_dc):
        bad.append(f"{p.key}: pin current {i_on / i_dc:.4g} of the enabled cell's DC current "
                   f"at the end of part {m - 1}")
    i0 = value_at(td, cur, m * dslot + 0.9 * T_EV)
    if i0 and abs(cur[-1] / i0) > DIS_END:
        bad.append(f"{p.key}: pin current {cur[-1] / i0:.3g} of its value before the edge "
                   f"at the end of part {m}")
    return bad


STATIC_REL, STATIC_ABS = 0.01, 2e-12    # static op vs the transient's own at t = 0


def check_statics(spec: CellSpec, corner: str, probes: list[Probe], w: dict, statics: dict,
                  meta: dict) -> None:
    """Each energy probe's supplies at t = 0 (the transient's own operating point, the
    state before its first edge) against the static copy of that state: within 1 % or
    2 pA, else XcheckError (the static op is not the DC solution of that state)."""
    vdd = tech.CORNERS[corner]["vdd"]
    for k, p in enumerate(probes):
        if not p.energy:
            continue
        static = _statics(spec, p, statics, meta, k, 0, vdd)
        for (vec, _), st in zip(supplies(spec, k, p, vdd), static):
            i0 = w[vec][0]
            if abs(i0 - st) > max(STATIC_REL * abs(i0), STATIC_ABS):
                raise XcheckError(f"{spec.name} {corner} {p.key}: static current {st:.4g} A, "
                                  f"the transient's at t = 0 {i0:.4g} A ({vec})")


def _drawn(spec, k, p, w, vdd):
    return [(w[vec], lv) for vec, lv in supplies(spec, k, p, vdd)]


def _statics(spec, p, statics, meta, k, n, vdd) -> list[float]:
    """The supplies' static currents of probe k in its state after n edges."""
    j = meta["static_of"][(k, n)]
    return [statics[vec] for vec, _ in supplies(spec, j, p, vdd)]


def tail_current(spec, k, p, w, statics, meta, n, vdd) -> float:
    """A: the mean current the supplies of probe k drew beyond their static currents
    over the last TAIL of the bench's slot at the end of part n (the energy over VDD:
    sum of V x I over the supplies' levels, divided by the largest level)."""
    t = w["time"]
    slot = meta["slot"]
    b = p.window(spec, n, slot)[1]
    a = b - TAIL * slot
    after = _statics(spec, p, statics, meta, k, n + 1, vdd)
    drawn = _drawn(spec, k, p, w, vdd)
    e = excess_energy(t, drawn, a, b, a, after, after) * 1e-12
    return -e / (max(lv for _, lv in drawn) * (snap(t, b) - snap(t, a)))


# --------------------------------------------------------------------------
# the figures
# --------------------------------------------------------------------------
@dataclass
class Sim:
    """Simulated figures of one cell at one corner (ns, pF, pJ, pW)."""
    cell: str
    corner: str
    timing: dict = field(default_factory=dict)  # (kind, pin, out, i, j) -> {cell_rise: ..}
    sense: dict = field(default_factory=dict)   # (kind, pin, out) -> sense seen
    energy: dict = field(default_factory=dict)  # (pin, out, i, j) -> {rise_power:, fall_power:}
    caps: dict = field(default_factory=dict)    # pin -> {rise: [...], fall: [...]}
    term_caps: dict = field(default_factory=dict)  # terminal -> {rise: , fall: } (pF)
    pin_power: dict = field(default_factory=dict)  # (pin, i) -> {rise_power: , fall_power: }
    leakage: dict = field(default_factory=dict)  # when -> pW
    seconds: float = 0.0          # wall seconds of the run(s)
    cpu: float = 0.0              # ngspice's CPU seconds (user + system)
    slot: float = 0.0             # s, the slot that settled
    dslot: float = 0.0            # s, the disable copies' slot that settled
    tries: int = 1                # ngspice starts (the slot doubled tries - 1 times)
    kept: int = 0                 # ... of them taken from runs/ (run before, same input)

    def figures(self) -> dict[tuple, float]:
        """Every simulated figure, flat: {(group, key..., name): value} (the senses
        excluded)."""
        out = {}
        for g in ("timing", "energy", "term_caps", "pin_power"):
            for key, d in getattr(self, g).items():
                for name, v in d.items():
                    out[(g, *(key if isinstance(key, tuple) else (key,)), name)] = v
        for p, d in self.caps.items():
            for edge in ("rise", "fall"):
                for n, v in enumerate(d[edge]):
                    out[("caps", p, edge, d["states"][n])] = v
        for when, v in self.leakage.items():
            out[("leakage", when)] = v
        return out


def measure(spec: CellSpec, corner: str, probes: list[Probe], w: dict, opv: dict,
            meta: dict, wd: dict | None = None) -> Sim:
    """Every figure of the cell from the waveforms (w: the transient's, wd: the disable
    copies') and the printed operating points (opv: leakage and static currents)."""
    vdd = tech.CORNERS[corner]["vdd"]
    slot = meta["slot"]
    t = w["time"]
    sim = Sim(spec.name, corner, slot=slot)
    pin_acc: dict = {}
    for k, p in enumerate(probes):
        if p.kind == "leak":
            # power delivered by every source: the supplies, the inputs, the outputs held
            pw = sum(v * opv[vec] for vec, v in supplies(spec, k, p, vdd))
            pw += sum(p.dc[q] * vdd * opv[f"i(vi{k}_{q.lower()})"] for q in spec.inputs)
            pw += sum(p.hold[o.name] * vdd * opv[f"i(vo{k}_{o.name.lower()})"] for o in spec.outputs)
            sim.leakage[p.info["when"]] = -pw * 1e12
            continue
        try:
            if p.kind == "disable":
                _measure_tristate(sim, k, p, wd, wd["time"], wd[f"v({node(k, p.pin)})"], vdd,
                                  p.ramps(spec, meta["dslot"])[p.measured[0]],
                                  on_pairs=meta.get("reference", False))
                continue
            vin = w[f"v({node(k, p.pin)})"]
            if p.kind == "comb":
                _measure_comb(sim, spec, k, p, w, opv, meta, t, vin, vdd, slot)
            elif p.kind == "enable":
                _measure_tristate(sim, k, p, w, t, vin, vdd, p.ramps(spec, slot)[p.measured[0]])
            elif p.kind == "cap":
                # the charge the pin's source delivers on a rising edge (its current is
                # negative then) and takes back on a falling one, over each measured slot
                i = w[f"i(vi{k}_{p.pin.lower()})"]
                q = {}
                for n in p.measured:
                    up = p.pin_up(n)
                    q["rise" if up else "fall"] = \
                        (-1 if up else 1) * integral(t, i, *p.window(spec, n, slot))
                d = sim.caps.setdefault(p.pin, dict(rise=[], fall=[], states=[]))
                d["rise"].append(q["rise"] / vdd * 1e12)
                d["fall"].append(q["fall"] / vdd * 1e12)
                d["states"].append(CellSpec.when(p.info["state"]))
            elif p.kind == "term_cap":
                a, b = spec.terminal_swing(p.pin, vdd)
                i = w[f"i(vt{k})"]
                q1 = abs(integral(t, i, 0.0, slot))          # the ramp away from the start
                q2 = abs(integral(t, i, slot, 2 * slot))      # and back
                c1, c2 = q1 / abs(b - a) * 1e12, q2 / abs(b - a) * 1e12
                sim.term_caps[p.pin] = dict(rise=c1, fall=c2) if b > a else dict(rise=c2, fall=c1)
            elif p.kind == "pin_power":
                # energy drawn from the supplies (VDD; a switch cell: every held source)
                # per edge, less its static part
                e = {("rise" if p.pin_up(n) else "fall"): slot_energy(spec, k, p, w, opv, meta,
                                                                      n, vdd)
                     for n in p.measured}
                acc = pin_acc.setdefault((p.pin, p.info["slew_index"]), [])
                acc.append((e["rise"], e["fall"]))
        except XcheckError as ex:
            raise XcheckError(f"{spec.name} {corner} {p.key}: {ex}") from None
    for key, acc in pin_acc.items():
        sim.pin_power[key] = dict(rise_power=sum(a for a, _ in acc) / len(acc),
                                  fall_power=sum(b for _, b in acc) / len(acc))
    return sim


def slot_energy(spec, k, p, w, statics, meta, n, vdd) -> float:
    """pJ: the energy probe k drew from its supplies over part n, less the static part
    (its state before the edge until the ramp starts, the state after it thereafter);
    after an edge that releases every output, over the convention's window only."""
    a, b = p.window(spec, n, meta["slot"])
    return excess_energy(w["time"], _drawn(spec, k, p, w, vdd), a, b,
                         max(a, p.ramps(spec, meta["slot"])[n]),
                         _statics(spec, p, statics, meta, k, n, vdd),
                         _statics(spec, p, statics, meta, k, n + 1, vdd))


def _measure_comb(sim, spec, k, p, w, statics, meta, t, vin, vdd, slot):
    y = w[f"v({node(k, p.out)})"]
    arc = p.info["arc"]
    i, j = p.info["point"]
    tab = sim.timing.setdefault((arc.kind, arc.pin, arc.out, i, j), {})
    en = sim.energy.setdefault((arc.pin, arc.out, i, j), {})
    senses = []
    for n in p.measured:
        a, b = p.window(spec, n, slot)
        pin_up = p.pin_up(n)
        y0, y1 = value_at(t, y, a + 0.5 * T_EV), value_at(t, y, b)
        if abs(y1 - y0) < 0.9 * vdd:
            raise XcheckError(f"output moved {y0:.3g} -> {y1:.3g} V in part {n}")
        out_up = y1 > y0
        senses.append("positive_unate" if out_up == pin_up else "negative_unate")
        edge = "rise" if out_up else "fall"
        t_in = crossing(t, vin, vdd / 2, pin_up, a)
        t_out = crossing(t, y, vdd / 2, out_up, a)
        lo, hi = (SLEW_LO, SLEW_HI) if out_up else (SLEW_HI, SLEW_LO)
        t_lo = crossing(t, y, lo * vdd, out_up, a)
        t_hi = crossing(t, y, hi * vdd, out_up, a)
        tab[f"cell_{edge}"] = (t_out - t_in) * 1e9
        tab[f"{edge}_transition"] = (t_hi - t_lo) * 1e9
        e = slot_energy(spec, k, p, w, statics, meta, n, vdd)
        if out_up:
            # the load's share: the charge that went into it, times VDD
            e -= p.load * 1e-12 * (value_at(t, y, b) - value_at(t, y, a)) * vdd * 1e12
        en[f"{edge}_power"] = e
    if senses[0] != senses[1]:
        raise XcheckError(f"{arc.pin}->{arc.out} is not unate in simulation: {senses}")
    sim.sense[(arc.kind, arc.pin, arc.out)] = senses[0]


def _measure_tristate(sim, k, p, w, t, vin, vdd, r, on_pairs: bool = False):
    """The measured edge of an enable or disable probe (its part p.measured[0]), whose
    ramp starts at r.
    on_pairs (the reference): the disable current's crossings on the means of
    neighbouring points.  At the reference's uniform forced step they cancel the
    trapezoidal rule's point-to-point ringing exactly and read the crossings within
    0.01 ps of the points where nothing rings; at the bench's controlled step they
    would read them up to 0.4 ps late, so the bench reads the points and refuses a
    ringing current."""
    arc = p.info["arc"]
    i, j = p.info["point"]
    edge = p.info["edge"]
    tab = sim.timing.setdefault((arc.kind, arc.pin, arc.out, i, j), {})
    m = p.measured[0]
    a = r - T_EV
    pin_up = p.pin_up(m)
    t_in = crossing(t, vin, vdd / 2, pin_up, a)
    if p.kind == "enable":
        y = w[f"v({node(k, p.out)})"]
        up = p.level == 1
        y0 = value_at(t, y, r - 0.5 * T_EV)
        if abs(y0 - (1 - p.level) * vdd) > 0.05 * vdd:
            raise XcheckError(f"output at {y0:.3g} V before the enable, not the opposite rail")
        if abs(y[-1] - p.level * vdd) > 0.02 * vdd:
            raise XcheckError(f"output not driven to {p.level} ({y[-1]:.3g} V)")
        # the driven edge: the output settles at the rail, so the last passage of each
        # threshold (in the edge's direction) is on the edge that takes it there, not on
        # a feed-through bump of the enable ramp
        lo, hi = (SLEW_LO, SLEW_HI) if up else (SLEW_HI, SLEW_LO)
        t_out = last_crossing(t, y, vdd / 2, up)
        tab[f"cell_{edge}"] = (t_out - t_in) * 1e9
        tab[f"{edge}_transition"] = (last_crossing(t, y, hi * vdd, up) -
                                     last_crossing(t, y, lo * vdd, up)) * 1e9
        # observed: the edge of the pin after which the output is driven
        sim.sense[(arc.kind, arc.pin, arc.out)] = "positive_unate" if pin_up else "negative_unate"
    else:
        # the output held off the rail it leaves; the current out of the cell's pin,
        # made positive by the sign it has before the pin moves
        y0 = value_at(t, w[f"v({node(k, p.out)})"], r - 0.1 * T_EV)
        # the driver against the 10 kOhm pull: a clear logic level, not a rail
        if abs(y0 - p.level * vdd) > 0.4 * vdd:
            raise XcheckError(f"output not driven at {p.level} before release ({y0:.3g} V)")
        cur = w[f"i(vm{k})"]
        i0 = value_at(t, cur, r - 0.1 * T_EV)
        if abs(i0) < 1e-6:
            raise XcheckError(f"the cell carries {i0:.3g} A into its held output before release")
        # the crossings on the simulator's points (the monotone cubic); the same on the
        # means of neighbouring points must agree: the 10 nF hold under the trapezoidal
        # rule keeps any disturbance (a step cut to femtoseconds at a breakpoint) ringing
        # from point to point, undamped (the reference's rang up to 8x the first current,
        # after the crossings), and the pairs' mean does not ring
        tp, cp = pairs(t, cur)
        if abs(cp[-1] / i0) > DIS_END:
            raise XcheckError(f"output current still {cp[-1] / i0:.3g} of its first value at the end")
        at = {}
        for lv in (DIS_HI, DIS_HALF, DIS_LO):
            x = crossing(t, [c / i0 for c in cur], lv, False, a)
            xp = crossing(tp, [c / i0 for c in cp], lv, False, a)
            if on_pairs:
                x = xp
            elif abs(x - xp) > DIS_RING:
                raise XcheckError(f"the meter current rings: its {lv:g} crossing at {x * 1e12:.4g} "
                                  f"ps, {xp * 1e12:.4g} ps on the means of neighbouring points")
            at[lv] = x
        tab[f"cell_{edge}"] = (at[DIS_HALF] - t_in) * 1e9
        tab[f"{edge}_transition"] = (at[DIS_LO] - at[DIS_HI]) * 1e9
        sim.sense[(arc.kind, arc.pin, arc.out)] = "positive_unate" if pin_up else "negative_unate"
