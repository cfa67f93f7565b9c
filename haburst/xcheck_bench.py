"""haburst.xcheck's bench: its probes (one copy of the cell per measurement), its decks,
its window and its step (one ngspice start per cell and corner).

Nothing here is shared with haburst.charlib (docs/xcheck.md, "What the bench shares").
Running ngspice and reading its files are haburst.xcheck_run's, the measurements on the
waveforms haburst.xcheck_measure's, the comparison with the Liberty and the command line
haburst.xcheck's.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from haburst import tech
from haburst.spec import CellSpec, evaluate

# --------------------------------------------------------------------------
# what is compared
# --------------------------------------------------------------------------
# (slew index, load index) of the timing and internal-power points: interior points,
# neither the mid point (2, 3) that recheck_arc and the reports use nor an edge of the
# grid.  (1, 5): fast input, heavy load; (4, 2): slow input, light load.
TIMING_POINTS = ((1, 5), (4, 2))
PIN_POWER_SLEWS = (1, 4)             # slew indices of the input-pin energy tables (7x1)
CAP_SLEW, CAP_LOAD = 0.174, 0.0648   # the input-capacitance convention (ns, pF)
PIN_POWER_LOAD = tech.LOAD_INDEX[0]  # pin energy: output load 0.001 pF (convention)
R_PULL = 10e3                        # three_state_disable: the pull that sets the level
                                     # the output is held at (convention), on a twin of
                                     # the cell (enabled, static) whose output a unity
                                     # VCVS copies onto the probe's held output
G_KEEP = 1.0                         # three_state_enable: the bus keeper (convention: an
                                     # ideal source at the level behind 1 ohm), here a
                                     # behavioural conductance of G_KEEP S to that level
T_LETGO = 1e-12                      # ... that falls to 0 in this long as the measured
                                     # enable edge's ramp starts (convention: in 1 ps)
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (convention)

# --------------------------------------------------------------------------
# the window: this bench's own, checked (docs/xcheck.md, "Window and settling")
# --------------------------------------------------------------------------
T_EV = 0.2e-9                        # an event starts this long after its slot starts
T_SET = 3e-9                         # slot = T_EV + the longest ramp + T_SET
K_SET = 50e-9 / 1e-12                # + K_SET x the largest load: 50 ns per pF of load,
                                     # the same for every cell (no drive scale): the
                                     # weakest pre-driver's (drive 2) settling at slow with a
                                     # margin; a stronger cell's slot is longer than it
                                     # needs, which costs little with a controlled step
V_SETTLE = 20e-6                     # settled: at the end of each part every output the
                                     # cell drives within 20 uV of its rail, and
I_SETTLE = 1e-10                     # ... every energy probe's supplies' mean current
                                     # over the slot's last tenth within 0.1 nA of their
                                     # static current (10 ns more of that: 1.3e-6 pJ, a
                                     # fifteenth of the energy floor)
TAIL = 0.1                           # that last tenth
# An edge after which the cell drives no output (a released output: A toggling with
# EN = 0, EN falling) does not settle: the released stack's internal node relaxes by
# subthreshold current that falls as 1/t, so its supply energy and its input charge grow
# as the log of the window.  Those figures are the convention's window's: REL_K x ramp +
# REL_T + REL_KL x the output load after the ramp starts (docs/characterization.md; the
# pin energy's load is 0.001 pF, the capacitance's 0.0648 pF), and nothing about them
# is checked for settling.
REL_K, REL_T, REL_KL = 1.2, 1.5e-9, 40e-9 / 1e-12
SETTLE_TRIES = 3                     # otherwise the slot doubles, at most twice; then the
                                     # run fails
DIS_SETTLE = 1.5e-9                  # the disable copies' slot: T_EV + ramp + this (it
                                     # doubles with the main slot)
DIS_END = 0.02                       # ... their pin current under 2 % of its value before
                                     # the measured edge at the end (convention), and
                                     # within 2 % of the enabled cell's DC current (the
                                     # twin's pull current) at the end of the enable
                                     # before it (convention)

# --------------------------------------------------------------------------
# the step: ngspice's own, controlled by the truncation error of every charge
# --------------------------------------------------------------------------
# The default chgtol (1e-14 C) is above a gate's charge here, so the default control
# lets an edge go by in a few steps; 1e-18 C puts every charge of the cell under
# control, and trtol 1 (default 7) takes the truncation error at its estimate.  The
# matrix is solved by KLU (ngspice's default, Sparse, spends most of the upper switch pair's time
# factoring 14 copies of its R/C netlist).  Accuracy against the reference (the same
# bench with the step forced 4x finer than this bench's former 10 ps, and Sparse):
# docs/xcheck.md, "Time step and its reference".
LEAK_OPTS = "gmin=1e-15 abstol=1e-16 reltol=1e-6"
STATIC_OPTS = "gmin=1e-12 abstol=1e-14 reltol=1e-6"   # the static currents: the
                                     # transient's gmin (a released output floats; at
                                     # abstol 1e-16 their op does not converge)
TRAN_OPTS = "gmin=1e-12 abstol=1e-12 reltol=1e-3 chgtol=1e-18 trtol=1"
TRAN_OPTS_APART = "gmin=1e-12 abstol=1e-12 reltol=2e-5 chgtol=1e-18 trtol=1"   # a
                                     # transient whose probes' edges fall apart in time
                                     # (a probe with a part of the convention's window:
                                     # every logic cell): an edge with nothing else moving
                                     # is resolved by the control alone.  At 1e-3 the
                                     # drive-2 pre-driver at fast read an enable transition
                                     # 2.3x and a slow input's fall energy 3.2x STEP_TOL
                                     # from its reference; at 5e-5 the drive-4 one's slow-
                                     # input fall energy at fast 1.38x, at 2e-5 0.73x
                                     # (docs/xcheck.md); the switch cells' edges all fall
                                     # together, 1e-3 holds them (0.32)
DIS_OPTS = "gmin=1e-12 abstol=1e-12 reltol=1e-4 chgtol=1e-18 trtol=1"   # the disable
                                     # copies (their pin current falls in 20-130 ps)
SOLVER = "klu"                       # the bench's transients (the reference: Sparse)
TMAX_DIV = 100                       # maximum step: the slot / 100
DIS_TMAX_DIV = 400                   # the disable window / 400
TSTEP_DIV = 2000                     # ngspice's tstep (its first step): window / 2000
PRE_EDGE = 20e-12                    # a breakpoint 20 ps before every ramp: after a quiet
                                     # slot the step enters the ramp at 20 ps at most, and
                                     # ngspice's first step after the ramp's own breakpoint
                                     # is a tenth of that (without it, the second edge of
                                     # the drive-4 pre-driver at fast read A's fall charge 0.08 % low)
# the reference: the same bench with the step forced
TMAX_REF = 2.5e-12                   # 4x finer than the former 10 ps
DIS_TMAX_REF = 0.4e-12               # 5x finer than the disable copies' former 2 ps
# The reference's ramps have no PRE_EDGE point (a device of the step control): with it,
# at a forced step of 0.4-2.5 ps ngspice 45 stalls right after a breakpoint in about one
# disable deck in six (the same time point printed for minutes); without it none did.
class XcheckError(RuntimeError):
    pass


class Unsettled(XcheckError):
    """A probe had not settled by the end of a slot (the bench doubles the slot)."""


# --------------------------------------------------------------------------
# the probes: one copy of the cell each
# --------------------------------------------------------------------------
@dataclass
class Probe:
    """One copy of the cell.  Its run is a sequence of parts, each with one edge T_EV
    into it (ramps): seq[0] is the input state of the operating point, seq[n + 1] the
    state after part n's edge (every input whose level differs ramps in part n, at the
    probe's ramp).  A part lasts the bench's slot, or the convention's window after an
    edge that releases every output (`short`).  Every measured edge of a timing or power
    figure follows an opposite edge of the same pin one part before it
    (docs/characterization.md, "Preceding edge"): `measured` names the measured parts."""
    key: str
    kind: str                      # comb, enable, disable, cap, pin_power, term_cap, leak
    dc: dict[str, int]             # the other inputs (logic levels); leak: every input
    pin: str | None = None         # the pin whose edges are measured
    out: str | None = None         # the output observed
    seq: list[dict[str, int]] = field(default_factory=list)   # input states (above)
    measured: tuple[int, ...] = ()  # the parts whose edges are measured
    slew: float = 0.0              # ns (20-80 %)
    load: float = 0.0              # pF on every output
    level: int | None = None       # enable: the level reached; disable: the level left
    hold: dict[str, int] = field(default_factory=dict)   # leak: outputs held
    info: dict = field(default_factory=dict)
    scale: float = 1.0             # the load scale of the convention's window (enable:
                                   # the cell's load index over tech's)

    @property
    def ramp(self) -> float:       # s, full-swing time of the linear ramp
        return self.slew * 1e-9 / (SLEW_HI - SLEW_LO)

    @property
    def edges(self) -> int:        # parts (each with an edge)
        return max(0, len(self.seq) - 1)

    @property
    def energy(self) -> bool:      # its supplies' energy is measured
        return self.kind in ("comb", "pin_power")

    @property
    def keep(self) -> int | None:
        """enable: the part at whose edge the keeper lets go (it holds the output at
        the opposite level until then)."""
        return self.measured[0] if self.kind == "enable" else None

    def pin_up(self, n: int) -> bool:
        """Whether the pin rises in part n."""
        return self.seq[n + 1][self.pin] > self.seq[n][self.pin]

    def released(self, spec: CellSpec, n: int) -> bool:
        """Whether the cell drives none of its outputs after part n - 1's edge (n >= 1)
        while it has outputs: its energy and charge over the convention's window."""
        return bool(spec.outputs) and all(spec.value(o, self.state(n)) == "z"
                                          for o in spec.outputs)

    @property
    def rel_window(self) -> float:
        """s: the convention's window after the ramp starts, for a released edge (the
        arc's formula with the cell's load scale for an enable probe; the pins deck's,
        without it, for an input probe)."""
        return REL_K * self.ramp + REL_T + REL_KL * self.load * 1e-12 / self.scale

    def short(self, spec: CellSpec, n: int) -> bool:
        """Whether part n lasts the convention's window instead of the bench's slot: an
        edge after which the cell drives no output (nothing settles) of a probe in the
        main transient.  The next edge starts one window after it, as the convention
        times every edge after the one before it (docs/characterization.md, "Preceding
        edge"): the released nodes relax as log t, so the next edge's figure depends on
        that time (the x8 pre-driver at slow: A's rise energy with EN = 0 15 % apart after 2.6 and
        76 ns)."""
        return self.kind in ("cap", "pin_power", "enable") and self.released(spec, n + 1)

    def ramps(self, spec: CellSpec, slot: float) -> list[float]:
        """s: the start of each part's ramp: T_EV into the run, then one slot after a
        settled part's ramp, one convention's window after a released one's."""
        r = [T_EV]
        for n in range(self.edges - 1):
            r.append(r[-1] + (self.rel_window if self.short(spec, n) else slot))
        return r

    def window(self, spec: CellSpec, n: int, slot: float) -> tuple[float, float]:
        """(start, end) of part n: T_EV before its ramp (at its ramp after a released
        part, so that the parts tile) to one slot after that (settled, checked), or for an
        edge that releases every output to one convention's window after its ramp."""
        r = self.ramps(spec, slot)[n] if self.edges else T_EV
        a = r if n and self.short(spec, n - 1) else r - T_EV
        return a, (r + self.rel_window if self.short(spec, n) else r - T_EV + slot)

    def end(self, spec: CellSpec, slot: float) -> float:
        """s: the end of its last part."""
        return self.window(spec, max(0, self.edges - 1), slot)[1]

    def state(self, n: int) -> dict[str, int]:
        """The inputs after part n - 1's edge (n = 0: the operating point's)."""
        if not self.seq or self.kind == "term_cap":
            return dict(self.dc)
        return dict(self.seq[min(n, len(self.seq) - 1)])


def toggles(dc: dict[str, int], pin: str, start: int, edges: int) -> list[dict[str, int]]:
    """The pin from `start`, reversed in each of `edges` parts; the other inputs held."""
    return [{**dc, pin: start if n % 2 == 0 else 1 - start} for n in range(edges + 1)]


def _enabled_value(spec: CellSpec, out: str, pin: str, side: dict[str, int]) -> int:
    """The level of `pin` at which `out` is driven (from three_state, side held)."""
    ts = spec.pin(out).three_state
    vals = [v for v in (0, 1) if not evaluate(ts, {**side, pin: v})]
    if len(vals) != 1:
        raise XcheckError(f"{spec.name}: {pin} does not enable {out} with {side}")
    return vals[0]


def pin_start(spec: CellSpec, p: str, dc: dict[str, int]) -> int:
    """An input probe's first level: where the outputs are driven (a pin whose 0
    releases every output that its 1 drives starts at 1), else 0."""
    v0 = [spec.value(o, {**dc, p: 0}) for o in spec.outputs]
    v1 = [spec.value(o, {**dc, p: 1}) for o in spec.outputs]
    return 1 if all(v == "z" for v in v0) and any(v != "z" for v in v1) else 0


def plan(spec: CellSpec) -> list[Probe]:
    """Every probe of a cell, from its description.  Each measured edge follows an
    opposite edge of its pin one part before it (the preceding edge)."""
    out: list[Probe] = []
    low = spec.load_index[0]
    for arc in spec.arcs():
        for (i, j) in TIMING_POINTS:
            s, c = tech.SLEW_INDEX[i], spec.load_index[j]
            base = f"{arc.kind}:{arc.pin}:{arc.out}:{i},{j}"
            if arc.kind == "combinational":
                # the pin falls (the preceding edge), rises, falls: both output edges
                # measured, each after an opposite edge of the pin
                out.append(Probe(base, "comb", dict(arc.side), arc.pin, arc.out,
                                 toggles(dict(arc.side), arc.pin, 1, 3), (1, 2), s, c,
                                 info=dict(arc=arc, point=(i, j))))
                continue
            en = _enabled_value(spec, arc.out, arc.pin, dict(arc.side))
            for level in (0, 1):
                # enable: the output leaves Hi-Z for `level` (cell_rise for 1);
                # disable: it leaves `level` for Hi-Z (cell_rise for 0)
                env = spec.level_inputs(arc.out, {**arc.side, arc.pin: en}, level)
                dc = {k: v for k, v in env.items() if k != arc.pin}
                if arc.kind == "three_state_enable":
                    # enabled with the function's inputs for the opposite level, the
                    # output there and a keeper holding it; the pin disables (part 0),
                    # the function's inputs move to `level`'s (part 1), the keeper lets
                    # go and the pin enables (part 2, measured)
                    opp = spec.level_inputs(arc.out, {**arc.side, arc.pin: en}, 1 - level)
                    seq = [opp, {**opp, arc.pin: 1 - en}, {**env, arc.pin: 1 - en}, env]
                    p = Probe(f"{base}:{level}", "enable", dc, arc.pin, arc.out, seq, (2,), s, c,
                              level=level, info=dict(arc=arc, point=(i, j),
                                                     edge="rise" if level else "fall"),
                              scale=spec.load_index[-1] / tech.LOAD_INDEX[-1])
                else:
                    # disabled, the output held at its level; the pin enables (part 0:
                    # the cell takes over the held pin's current), then disables (part
                    # 1, measured); the output held at the level where the cell holds it
                    # against the pull (its twin's, _copy)
                    seq = toggles(dc, arc.pin, 1 - en, 2)
                    p = Probe(f"{base}:{level}", "disable", dc, arc.pin, arc.out, seq, (1,), s, c,
                              level=level, info=dict(arc=arc, point=(i, j),
                                                     edge="fall" if level else "rise"))
                out.append(p)
    for p in spec.inputs:
        # a -> b, b -> a, a -> b (a: where the outputs are driven); the last two measured
        for env in (e for e in spec.states() if e[p] == 0):
            dc = {k: v for k, v in env.items() if k != p}
            out.append(Probe(f"cap:{p}:{CellSpec.when(dc)}", "cap", dc, p, None,
                             toggles(dc, p, pin_start(spec, p, dc), 3), (1, 2),
                             CAP_SLEW, CAP_LOAD, info=dict(state=dc)))
        for env in (e for e in spec.states() if e[p] == 0):
            dc = {k: v for k, v in env.items() if k != p}
            v0 = [spec.value(o, {**dc, p: 0}) for o in spec.outputs]
            v1 = [spec.value(o, {**dc, p: 1}) for o in spec.outputs]
            if any({a, b} == {"0", "1"} for a, b in zip(v0, v1)):
                continue          # the output switches: that energy is the arc's
            for i in PIN_POWER_SLEWS:
                out.append(Probe(f"pin_power:{p}:{CellSpec.when(dc)}:{i}", "pin_power", dc, p,
                                 None, toggles(dc, p, pin_start(spec, p, dc), 3), (1, 2),
                                 tech.SLEW_INDEX[i], PIN_POWER_LOAD,
                                 info=dict(state=dc, slew_index=i)))
    if spec.terminals:
        # a switch cell's terminal: every switch open, the terminal ramped to where its
        # switches hold their working voltage and back (a passive charge: no preceding
        # edge; the inputs do not move)
        off = {q: int(v > 0) for q, v in spec.off_inputs(1.0).items()}
        for t in spec.terminals:
            out.append(Probe(f"term_cap:{t}", "term_cap", dict(off), t, None,
                             [dict(off)] * 3, (0, 1), CAP_SLEW, 0.0))
    for env, levels in spec.leakage_states():
        out.append(Probe(f"leak:{CellSpec.when(env, levels)}", "leak", dict(env), hold=dict(levels),
                         load=low, info=dict(when=CellSpec.when(env, levels), env=env)))
    return out


def slot_length(probes: list[Probe]) -> float:
    """This bench's first slot (s): T_EV + the longest ramp + T_SET + K_SET x the largest
    load of the transient probes (the disable copies have a window of their own; a
    switch cell has no output to load).  The same formula for every cell; the settling
    is checked on the waveforms."""
    tr = [p for p in probes if p.kind not in ("leak", "disable")]
    load = max(p.load for p in tr) if any(p.out for p in tr) else 0.0
    return T_EV + max(p.ramp for p in tr) + T_SET + K_SET * load * 1e-12


def dis_length(probes: list[Probe]) -> float:
    return max((T_EV + p.ramp + DIS_SETTLE for p in probes if p.kind == "disable"), default=0.0)


# --------------------------------------------------------------------------
# the deck
# --------------------------------------------------------------------------
def netlist_path(cell: str) -> Path:
    return tech.BUILD / "cells" / f"{cell}.pex.spice"


def ports(netlist: Path, cell: str) -> list[str]:
    """Ports on the .subckt line of `cell` (continuations joined)."""
    lines: list[str] = []
    for ln in netlist.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1].lower() == cell.lower():
            return [x for x in f[2:] if "=" not in x]
    raise XcheckError(f"{netlist}: no .subckt {cell}")


def node(k: int, pin: str) -> str:
    return f"p{k}_{pin.lower()}"


def bias(spec: CellSpec, p: Probe, vdd: float) -> dict[str, float]:
    """A switch cell's probe: the level of every non-input pin.  A leakage copy holds
    each at its level in that input state (CellSpec.terminal_levels: the bias pins at
    their own level, a terminal joined to a bias pin or holding its switches' working
    voltage); a transient copy (and its static copies) holds each where no switch
    carries DC current (CellSpec.pin_deck_levels)."""
    if p.kind == "leak":
        return spec.terminal_levels(p.dc, vdd)
    return spec.pin_deck_levels(vdd)


def supplies(spec: CellSpec, k: int, p: Probe, vdd: float) -> list[tuple[str, float]]:
    """(current vector, level) of every source of copy k that holds a non-input pin
    away from 0 V: VDD's (VS<k>) for a logic cell; for a switch cell one source per pin
    not at 0 V (VB<k>_<pin>; a pin at 0 V is the ground node itself)."""
    if not spec.is_switch:
        return [(f"i(vs{k})", vdd)]
    return [(f"i(vb{k}_{q.lower()})", v) for q, v in bias(spec, p, vdd).items() if v != 0]


def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def _edge(t0: float, v0: float, v1: float, ramp: float, pre: float) -> list[tuple[float, float]]:
    """A linear ramp from v0 at t0 to v1, with a point `pre` before it at v0: a
    breakpoint that brings the step down from the quiet slot's before the ramp starts
    (pre = 0: none, the reference's forced step)."""
    before = [(t0 - pre, v0)] if pre and t0 - pre > 0 else []
    return before + [(t0, v0), (t0 + ramp, v1)]


def _copy(spec: CellSpec, k: int, p: Probe, vdd: float, sub: list[str], slot: float,
          inputs: dict[str, int] | None = None, pre: float = PRE_EDGE,
          twin: int | None = None) -> list[str]:
    """The netlist lines of copy k of the cell for probe p.  inputs: a static copy of a
    transient probe (every input held at these levels, nothing moves), or a disable
    probe's twin (enabled at these levels, its output on the pull alone).  twin: a
    disable probe's twin's copy index, whose output level holds the probe's."""
    power = [q.name for q in spec.pins if q.use == "power"]
    ground = [q.name for q in spec.pins if q.use == "ground"]
    nodes = {x.lower(): node(k, x) for x in sub}
    L = []
    if spec.is_switch:
        # every non-input pin held: at 0 V it is the ground node, else its own source;
        # a terminal probe's terminal by a ramp of its own
        held = {q: v for q, v in bias(spec, p, vdd).items()
                if not (p.kind == "term_cap" and q == p.pin)}
        nodes.update({q.lower(): "0" for q, v in held.items() if v == 0})
    else:
        nodes[ground[0].lower()] = "0"
    is_twin = p.kind == "disable" and inputs is not None
    if p.kind == "disable" and not is_twin:
        # the output pin on a node of its own: a 0 V meter to the held node
        nodes[p.out.lower()] = node(k, p.out) + "_pin"
    L.append(f"X{k} {' '.join(nodes[x.lower()] for x in sub)} {spec.name}")
    vp = None
    if spec.is_switch:
        L += [f"VB{k}_{q.lower()} {node(k, q)} 0 {v:.6g}" for q, v in held.items() if v != 0]
        if p.kind == "term_cap":
            a, b = spec.terminal_swing(p.pin, vdd)
            pts = [(0.0, a)] if inputs is not None else \
                [(0.0, a)] + _edge(T_EV, a, b, p.ramp, pre) + _edge(slot + T_EV, b, a, p.ramp, pre)
            L.append(f"VT{k} {node(k, p.pin)} 0 {_pwl(pts)}")
    else:
        vp = node(k, power[0])
        L.append(f"VS{k} {vp} 0 {vdd}")
    for q in spec.inputs:
        n = node(k, q)
        levels = [inputs[q]] if inputs is not None else [e[q] for e in p.seq] or [p.dc[q]]
        if len(set(levels)) == 1:
            L.append(f"VI{k}_{q.lower()} {n} 0 {levels[0] * vdd:.6g}")
            continue
        # a ramp in every part whose edge changes this input
        pts = [(0.0, levels[0] * vdd)]
        at = p.ramps(spec, slot)
        for e, (u, v) in enumerate(zip(levels, levels[1:])):
            if u != v:
                pts += _edge(at[e], u * vdd, v * vdd, p.ramp, pre)
        L.append(f"VI{k}_{q.lower()} {n} 0 {_pwl(pts)}")
    for o in spec.outputs:
        n = node(k, o.name)
        if p.kind == "leak":
            L.append(f"VO{k}_{o.name.lower()} {n} 0 {p.hold[o.name] * vdd:.6g}")
        elif is_twin and o.name == p.out:
            # the twin: the enabled cell against the pull toward the opposite rail of the
            # level it holds (the convention's V0); nothing else on its output
            L.append(f"RP{k} {n} {vp if p.level == 0 else '0'} {R_PULL:g}")
        elif p.kind == "disable" and o.name == p.out:
            # held at the twin's level by an ideal source (a unity VCVS; the load is not
            # in the circuit); VM<k> reads the current out of the cell's pin
            L.append(f"VM{k} {n}_pin {n} 0")
            L.append(f"EH{k} {n} 0 {node(twin, o.name)} 0 1")
        else:
            L.append(f"CL{k}_{o.name.lower()} {n} 0 {p.load:.6g}p")
            if p.kind == "enable" and o.name == p.out and inputs is None:
                # the keeper: G_KEEP S to the opposite level until the measured edge,
                # falling to 0 in T_LETGO as its ramp starts (a behavioural current
                # scaled by a PWL control node)
                t0 = p.ramps(spec, slot)[p.keep]
                g = [(0.0, G_KEEP), (t0, G_KEEP), (t0 + T_LETGO, 0.0)]
                L.append(f"VK{k} {n}_keep 0 {_pwl(g)}")
                L.append(f"BK{k} {n} 0 I=(V({n})-{(1 - p.level) * vdd:.6g})*V({n}_keep)")
    return L


def _state_key(env: dict[str, int]) -> tuple:
    return tuple(sorted(env.items()))


def deck(spec: CellSpec, corner: str, netlist: Path, probes: list[Probe], slot: float,
         reference: bool = False, dslot: float | None = None) -> tuple[dict, dict]:
    """The bench files and what they write.

    bench.sp holds the leakage copies, solved by ``op`` (LEAK_OPTS), currents printed;
    its control block then sources static.cir (a copy per input state an energy probe
    passes through, nothing moving) and prints the supplies' currents of an ``op`` at
    STATIC_OPTS (the transient's gmin): the static currents; then tran.cir (every
    transient probe but the disable ones) and runs its one transient (three slots),
    written with ``wrdata``; then dis.cir (the disable copies, whose current falls in
    tens of ps, and their twins) in a short transient of its own, two slots of dslot
    (default dis_length).  One ngspice start; the idle copies cost no time steps.
    reference: every transient at a forced step (TMAX_REF, DIS_TMAX_REF) instead of the
    controlled one.
    Returns ({file name: text}, {'tran', 'dis', 'op', 'static': vectors, 'static_of':
    {(probe index, n): static copy index}, 'slot', 'tstop', 'dslot', 'dstop', 'twin_of':
    {disable probe index: its twin's copy index}})."""
    c = tech.CORNERS[corner]
    vdd = c["vdd"]
    sub = ports(netlist, spec.name)
    want = {p.name.lower() for p in spec.pins}
    if sorted(x.lower() for x in sub) != sorted(want):
        raise XcheckError(f"{netlist}: ports {sub}, the description has {sorted(want)}")
    if not spec.is_switch and (len([p for p in spec.pins if p.use == "power"]) != 1 or
                               len([p for p in spec.pins if p.use == "ground"]) != 1):
        raise XcheckError(f"{spec.name}: one power and one ground pin expected")
    head = [f".lib cornerMOSlv.lib {c['mos']}",
            f'.include "{netlist.resolve()}"',
            f".temp {c['temp']}"]
    dcl = [f"* haburst.xcheck {spec.name} {corner}: leakage copies"] + head
    sta = [f"* haburst.xcheck {spec.name} {corner}: static copies"] + head
    tran = [f"* haburst.xcheck {spec.name} {corner}: transient copies"] + head
    dis = [f"* haburst.xcheck {spec.name} {corner}: disable copies"] + head
    tran_vecs: list[str] = []
    dis_vecs: list[str] = []
    op_vecs: list[str] = []
    static_vecs: list[str] = []
    static_of: dict[tuple[int, int], int] = {}
    statics: dict[tuple, int] = {}
    twins: dict[tuple, int] = {}
    twin_of: dict[int, int] = {}
    dslot = dslot or dis_length(probes)
    pre = 0.0 if reference else PRE_EDGE
    k_next = len(probes)
    for k, p in enumerate(probes):
        L = {"leak": dcl, "disable": dis}.get(p.kind, tran)
        twin = None
        if p.kind == "disable":
            # its twin: the cell enabled in the state before the measured edge, against
            # the pull (shared by the probes of the same state and level)
            env = p.state(p.measured[0])
            tk = (_state_key(env), p.out, p.level)
            if tk not in twins:
                twin = twins[tk] = k_next
                k_next += 1
                dis.append(f"* {twin}: twin {CellSpec.when(env)} {p.out} at {p.level} "
                           f"against {R_PULL:g} ohm (of {p.key})")
                dis += _copy(spec, twin, p, vdd, sub, dslot, inputs=env)
                dis_vecs.append(f"v({node(twin, p.out)})")
            twin = twin_of[k] = twins[tk]
        L.append(f"* {k}: {p.key}")
        L += _copy(spec, k, p, vdd, sub, dslot if p.kind == "disable" else slot, pre=pre,
                   twin=twin)
        # what is written
        if p.kind == "leak":
            op_vecs += [vec for vec, _ in supplies(spec, k, p, vdd)]
            op_vecs += [f"i(vi{k}_{q.lower()})" for q in spec.inputs]
            op_vecs += [f"i(vo{k}_{o.name.lower()})" for o in spec.outputs]
            continue
        if p.kind == "disable":
            dis_vecs += [f"v({node(k, p.pin)})", f"v({node(k, p.out)})", f"i(vm{k})"]
            continue
        tran_vecs.append(f"v({node(k, p.pin)})")
        tran_vecs += [f"v({node(k, o.name)})" for o in spec.outputs]
        if p.energy:
            tran_vecs += [vec for vec, _ in supplies(spec, k, p, vdd)]
            # a static copy per input state the probe passes through (shared by the
            # probes in the same state)
            for n in range(p.edges + 1):
                env = p.state(n)
                key = _state_key(env)
                if key not in statics:
                    j = statics[key] = k_next
                    k_next += 1
                    sta.append(f"* {j}: static {CellSpec.when(env)} (of {p.key})")
                    sta += _copy(spec, j, p, vdd, sub, slot, inputs=env)
                    static_vecs += [vec for vec, _ in supplies(spec, j, p, vdd)]
                static_of[(k, n)] = statics[key]
        if p.kind == "cap":
            tran_vecs.append(f"i(vi{k}_{p.pin.lower()})")
        if p.kind == "term_cap":
            tran_vecs.append(f"i(vt{k})")
    tran.append(".end")
    dis.append(".end")
    sta.append(".end")
    tstop = max(p.end(spec, slot) for p in probes if p.kind not in ("leak", "disable"))
    dstop = max((p.edges for p in probes if p.kind == "disable"), default=0) * dslot
    if reference:
        tmax, dtmax, solver = TMAX_REF, DIS_TMAX_REF, ""
    else:
        tmax, dtmax, solver = slot / TMAX_DIV, dslot / DIS_TMAX_DIV, " " + SOLVER
    ctl = [".control",
           "set num_threads=1",
           "set wr_singlescale",
           "set wr_vecnames",
           "set numdgt=12",
           f"option {LEAK_OPTS}",
           "op"]
    ctl += [f"print {v}" for v in op_vecs]
    files = {"bench.sp": "", "tran.cir": "\n".join(tran) + "\n"}
    if static_vecs:
        # the static copies' outputs are free (a released one floats): solved in a
        # circuit of their own at the transient's gmin (at the leakage's 1e-15 S an op
        # holding them does not converge)
        ctl += ["source static.cir", f"option {STATIC_OPTS}", "op"]
        ctl += [f"print {v}" for v in static_vecs]
        files["static.cir"] = "\n".join(sta) + "\n"
    apart = any(p.short(spec, n) for p in probes if p.kind not in ("leak", "disable")
                for n in range(p.edges))
    ctl += ["source tran.cir",
            f"option {TRAN_OPTS_APART if apart else TRAN_OPTS}{solver}",
            f"tran {min(tmax, tstop / TSTEP_DIV):.6g} {tstop:.9g} 0 {tmax:.6g}",
            "wrdata tran.txt " + " ".join(tran_vecs)]
    if dis_vecs:
        ctl += ["source dis.cir",
                f"option {DIS_OPTS}{solver}",
                f"tran {min(dtmax, dstop / TSTEP_DIV):.6g} {dstop:.9g} 0 {dtmax:.6g}",
                "wrdata dis.txt " + " ".join(dis_vecs)]
        files["dis.cir"] = "\n".join(dis) + "\n"
    ctl += ["quit", ".endc", ".end"]
    files["bench.sp"] = "\n".join(dcl + ctl) + "\n"
    return files, dict(tran=tran_vecs, dis=dis_vecs, op=op_vecs, static=static_vecs,
                       static_of=static_of, slot=slot, tstop=tstop, dslot=dslot, dstop=dstop,
                       twin_of=twin_of,
                       reference=reference)
