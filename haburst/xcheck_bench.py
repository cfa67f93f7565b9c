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
                                     # the output is held at (convention)
C_HOLD = 10e-9                       # ... held there by a heavy load of this bench's own
                                     # (charlib: an ideal source at the operating point):
                                     # 0.5 mA for 2 ns moves 10 nF by 0.1 mV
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
V_SETTLE = 20e-6                     # settled: at the end of each slot every output the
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
DIS_SETTLE = 1.5e-9                  # the disable copies' window: T_EV + ramp + this
DIS_END = 0.02                       # ... their pin current under 2 % of its first value
                                     # at the end (convention)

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
    key: str
    kind: str                      # comb, enable, disable, cap, pin_power, term_cap, leak
    dc: dict[str, int]             # held inputs (logic levels)
    pin: str | None = None         # moving input
    out: str | None = None         # the output observed
    start: int = 0                 # moving pin's first level
    edges: int = 0                 # pin edges (0, 1 or 2), one per slot
    slew: float = 0.0              # ns (20-80 %)
    load: float = 0.0              # pF on every output
    level: int | None = None       # enable: the level reached; disable: the level left
    hold: dict[str, int] = field(default_factory=dict)   # leak: outputs held
    info: dict = field(default_factory=dict)

    @property
    def ramp(self) -> float:       # s, full-swing time of the linear ramp
        return self.slew * 1e-9 / (SLEW_HI - SLEW_LO)

    @property
    def energy(self) -> bool:      # its supplies' energy is measured
        return self.kind in ("comb", "pin_power")

    def released(self, spec: CellSpec, n: int) -> bool:
        """Whether the cell drives none of its outputs after the pin's n-th edge (n >=
        1) while it has outputs: its energy and charge over the convention's window."""
        return bool(spec.outputs) and all(spec.value(o, self.state(n)) == "z"
                                          for o in spec.outputs)

    @property
    def rel_window(self) -> float:
        """s: the convention's window after the ramp starts, for a released edge."""
        return REL_K * self.ramp + REL_T + REL_KL * self.load * 1e-12

    def window(self, spec: CellSpec, n: int, slot: float) -> tuple[float, float]:
        """(start, end) of slot n's measurement: the whole slot (settled, checked), or
        for an edge that releases every output the convention's window."""
        a, b = n * slot, (n + 1) * slot
        if self.released(spec, n + 1):
            b = min(b, a + T_EV + self.rel_window)
        return a, b

    def state(self, n: int) -> dict[str, int]:
        """The inputs after the pin's n-th edge (n = 0: before any)."""
        if self.pin is None or self.kind == "term_cap":
            return dict(self.dc)
        return {**self.dc, self.pin: self.start if n % 2 == 0 else 1 - self.start}


def _enabled_value(spec: CellSpec, out: str, pin: str, side: dict[str, int]) -> int:
    """The level of `pin` at which `out` is driven (from three_state, side held)."""
    ts = spec.pin(out).three_state
    vals = [v for v in (0, 1) if not evaluate(ts, {**side, pin: v})]
    if len(vals) != 1:
        raise XcheckError(f"{spec.name}: {pin} does not enable {out} with {side}")
    return vals[0]


def plan(spec: CellSpec) -> list[Probe]:
    """Every probe of a cell, from its description."""
    out: list[Probe] = []
    low = spec.load_index[0]
    for arc in spec.arcs():
        for (i, j) in TIMING_POINTS:
            s, c = tech.SLEW_INDEX[i], spec.load_index[j]
            base = f"{arc.kind}:{arc.pin}:{arc.out}:{i},{j}"
            if arc.kind == "combinational":
                # the pin rises, then falls; the output's moves are observed
                out.append(Probe(base, "comb", dict(arc.side), arc.pin, arc.out, 0, 2, s, c,
                                 info=dict(arc=arc, point=(i, j))))
                continue
            en = _enabled_value(spec, arc.out, arc.pin, dict(arc.side))
            for level in (0, 1):
                # enable: the output leaves Hi-Z for `level` (cell_rise for 1);
                # disable: it leaves `level` for Hi-Z (cell_rise for 0)
                env = spec.level_inputs(arc.out, {**arc.side, arc.pin: en}, level)
                dc = {k: v for k, v in env.items() if k != arc.pin}
                if arc.kind == "three_state_enable":
                    p = Probe(f"{base}:{level}", "enable", dc, arc.pin, arc.out, 1 - en, 1, s, c,
                              level=level, info=dict(arc=arc, point=(i, j),
                                                     edge="rise" if level else "fall"))
                else:
                    p = Probe(f"{base}:{level}", "disable", dc, arc.pin, arc.out, en, 1, s, c,
                              level=level, info=dict(arc=arc, point=(i, j),
                                                     edge="fall" if level else "rise"))
                out.append(p)
    for p in spec.inputs:
        for env in (e for e in spec.states() if e[p] == 0):
            dc = {k: v for k, v in env.items() if k != p}
            out.append(Probe(f"cap:{p}:{CellSpec.when(dc)}", "cap", dc, p, None, 0, 2,
                             CAP_SLEW, CAP_LOAD, info=dict(state=dc)))
        for env in (e for e in spec.states() if e[p] == 0):
            dc = {k: v for k, v in env.items() if k != p}
            v0 = [spec.value(o, {**dc, p: 0}) for o in spec.outputs]
            v1 = [spec.value(o, {**dc, p: 1}) for o in spec.outputs]
            if any({a, b} == {"0", "1"} for a, b in zip(v0, v1)):
                continue          # the output switches: that energy is the arc's
            # start where the outputs are driven (a released output keeps its level)
            start = 1 if all(v == "z" for v in v0) and any(v != "z" for v in v1) else 0
            for i in PIN_POWER_SLEWS:
                out.append(Probe(f"pin_power:{p}:{CellSpec.when(dc)}:{i}", "pin_power", dc, p,
                                 None, start, 2, tech.SLEW_INDEX[i], PIN_POWER_LOAD,
                                 info=dict(state=dc, slew_index=i)))
    if spec.terminals:
        # a switch cell's terminal: every switch open, the terminal ramped to where its
        # switches hold their working voltage and back
        off = {q: int(v > 0) for q, v in spec.off_inputs(1.0).items()}
        for t in spec.terminals:
            out.append(Probe(f"term_cap:{t}", "term_cap", dict(off), t, None, 0, 2,
                             CAP_SLEW, 0.0))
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
          inputs: dict[str, int] | None = None, pre: float = PRE_EDGE) -> list[str]:
    """The netlist lines of copy k of the cell for probe p.  inputs: a static copy of a
    transient probe (every input held at these levels, nothing moves)."""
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
    if p.kind == "disable":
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
        if inputs is not None:
            L.append(f"VI{k}_{q.lower()} {n} 0 {inputs[q] * vdd:.6g}")
        elif q == p.pin:
            a, b = p.start * vdd, (1 - p.start) * vdd
            pts = [(0.0, a)]
            lv = a
            for e in range(p.edges):
                t0 = e * slot + T_EV
                nxt = b if lv == a else a
                pts += _edge(t0, lv, nxt, p.ramp, pre)
                lv = nxt
            L.append(f"VI{k}_{q.lower()} {n} 0 {_pwl(pts)}")
        else:
            L.append(f"VI{k}_{q.lower()} {n} 0 {p.dc[q] * vdd:.6g}")
    for o in spec.outputs:
        n = node(k, o.name)
        if p.kind == "leak":
            L.append(f"VO{k}_{o.name.lower()} {n} 0 {p.hold[o.name] * vdd:.6g}")
        elif p.kind == "disable" and o.name == p.out:
            # pulled toward the opposite rail of the level it leaves, and held where
            # the cell holds it (the transient's operating point) by a heavy load;
            # VM<k> reads the current into the cell's pin
            L.append(f"VM{k} {n}_pin {n} 0")
            L.append(f"RP{k} {n} {vp if p.level == 0 else '0'} {R_PULL:g}")
            L.append(f"CH{k} {n} 0 {C_HOLD:g}")
        else:
            L.append(f"CL{k}_{o.name.lower()} {n} 0 {p.load:.6g}p")
    return L


def _state_key(env: dict[str, int]) -> tuple:
    return tuple(sorted(env.items()))


def deck(spec: CellSpec, corner: str, netlist: Path, probes: list[Probe], slot: float,
         reference: bool = False) -> tuple[dict, dict]:
    """The bench files and what they write.

    bench.sp holds the leakage copies, solved by ``op`` (LEAK_OPTS), currents printed;
    its control block then sources static.cir (a copy per input state an energy probe
    passes through, nothing moving) and prints the supplies' currents of an ``op`` at
    STATIC_OPTS (the transient's gmin): the static currents; then tran.cir (every
    transient probe but the disable ones) and runs its one transient of two slots,
    written with ``wrdata``; then dis.cir (the disable copies, whose current falls in
    tens of ps) in a short transient of its own.  One ngspice start; the idle copies
    cost no time steps.  reference: every transient at a forced step (TMAX_REF,
    DIS_TMAX_REF) instead of the controlled one.
    Returns ({file name: text}, {'tran', 'dis', 'op', 'static': vectors, 'static_of':
    {(probe index, n): static copy index}, 'slot', 'tstop', 'dslot'})."""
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
    ics: list[str] = []
    k_next = len(probes)
    for k, p in enumerate(probes):
        L = {"leak": dcl, "disable": dis}.get(p.kind, tran)
        L.append(f"* {k}: {p.key}")
        L += _copy(spec, k, p, vdd, sub, slot, pre=0.0 if reference else PRE_EDGE)
        if p.kind == "enable":
            ics.append(f"v({node(k, p.out)})={(1 - p.level) * vdd:.6g}")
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
            for n in (0, 1):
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
    if ics:
        tran.append(".ic " + " ".join(ics))
    tran.append(".end")
    dis.append(".end")
    sta.append(".end")
    tstop = max(p.edges for p in probes if p.kind not in ("leak", "disable")) * slot
    dslot = dis_length(probes)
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
    ctl += ["source tran.cir",
            f"option {TRAN_OPTS}{solver}",
            f"tran {min(tmax, tstop / TSTEP_DIV):.6g} {tstop:.9g} 0 {tmax:.6g}",
            "wrdata tran.txt " + " ".join(tran_vecs)]
    if dis_vecs:
        ctl += ["source dis.cir",
                f"option {DIS_OPTS}{solver}",
                f"tran {min(dtmax, dslot / TSTEP_DIV):.6g} {dslot:.9g} 0 {dtmax:.6g}",
                "wrdata dis.txt " + " ".join(dis_vecs)]
        files["dis.cir"] = "\n".join(dis) + "\n"
    ctl += ["quit", ".endc", ".end"]
    files["bench.sp"] = "\n".join(dcl + ctl) + "\n"
    return files, dict(tran=tran_vecs, dis=dis_vecs, op=op_vecs, static=static_vecs,
                       static_of=static_of, slot=slot, tstop=tstop, dslot=dslot,
                       reference=reference)
