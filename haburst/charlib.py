"""haburst's own cell characterizer (ngspice in batch mode), for every cell of the list.

    python3 -m haburst.charlib [CELL ...] [--corner typ|slow|fast|all] [--out build/lib] [--jobs N]

Each cell is characterized from its extracted netlist build/cells/NAME.pex.spice (an
X-form netlist: devices as ``X... sg13_lv_nmos`` subcircuit calls) and its area from
build/cells/NAME.lef; ``--schematic`` uses an X-form copy of cdl/NAME.cdl instead.  All
cells go into one Liberty file per corner.

The arcs follow from each output's function and three_state (haburst.spec.CellSpec.arcs):
a combinational arc for each input of the function (unateness from the function, side
inputs that sensitise it), and an enable and a disable arc for each input of three_state.
The leakage states are every input state, a released output held at 0 and at 1.

A switch cell (CellSpec.switches: no output, no arc) gets its area, its leakage per input
state with every non-input pin held by an ideal source at CellSpec.terminal_levels (the
bias pins at their own level, a terminal where its switches put it in use), and its
input pins (capacitance, pin energy) from the same pins deck with every non-input pin
held at CellSpec.pin_deck_levels instead of output loads; its terminals are written as
inout pins without timing.

Conventions (see docs/characterization.md):
  * delays 50 % input -> 50 % output; slews 20-80 %, slew_derate_from_library 1
    (as the kit's sg13g2_stdcell Liberty); the input ramp is linear rail to rail and
    lasts slew/0.6, so its measured 20-80 % time equals the index value;
  * load index = external capacitance on the output (the cell's own output capacitance
    is inside the netlist), so output pins carry no capacitance attribute;
  * three_state_enable: the output starts at the opposite rail; delay and transition on
    the driven edge: the output's last crossings of 50 %, 20 % and 80 % in the edge's
    direction (a feed-through bump during the enable ramp that crosses a threshold and
    falls back is not the edge);
  * three_state_disable: the output pin held by an ideal source at V0, the level where
    the cell holds it against a weak 10 kOhm pull to the opposite rail (an operating
    point first: 121.6 mV for the drive-2 inverter at typ, A=1); I = the current the
    cell carries into it, read by a 0 V source in series with the pin; delay = enable
    pin 50 % -> I falls to half its value before the edge; transition = I falls from
    80 % to 20 % of that value.  The load is not in the circuit, so both are
    load-independent (one point per slew, written at every load; a pulled bus with a
    heavy load gives the same figures) and, for our cells, positive: their enable
    devices let go after the enable pin's 50 % (a table point fails if its current has
    not fallen under 2 %);
  * energies in pJ (1V x 1pF x 1V): internal = E(VDD) - C_load*VDD^2 for a rising
    output, = E(VDD) for a falling output;
  * leakage in pW = power delivered by all sources in DC, every output held by an
    ideal source at its level (a released output at 0 and at 1: two states);
  * pin energy = energy drawn from the held sources not at 0 V (VDD for a logic cell).

Every ngspice run sits in its own folder under build/charlib/CELL/CORNER/JOB, with a
copy of the kit's .spiceinit beside the deck.  Each deck loads the models once and loops
a whole table with ``alter`` (no reset), so a run costs one model load.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from haburst import cells, cost, spicerun, tech
from haburst.spec import Arc, CellSpec, KitPeer

SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (fraction of VDD)
SLEW_SPAN = SLEW_HI - SLEW_LO        # linear ramp: full-swing time = slew / 0.6
# three_state_disable: the output pin held by an ideal source at V0, the level where the
# cell holds it against a weak pull (R_PULL) to the opposite rail (an operating point
# first); the current the cell carries into it, read by a 0 V source in series with the pin
R_PULL = 10e3                        # the pull that sets V0, ohm
DIS_HALF = 0.5                       # delay: enable pin 50 % -> that current at half its
                                     # value before the edge
DIS_HI, DIS_LO = 0.8, 0.2            # transition: that current from 80 % to 20 %
DIS_END = 0.02                       # ... and under 2 % of it at the end of the transient
T0 = 0.05e-9                         # start of the input ramp
# The transient's time step and window (docs/characterization.md, "Time step and window").
# The step is ngspice's own, controlled by the local truncation error of every charge
# with a charge tolerance far below the cells' charges (the default chgtol, 1e-14 C, is
# larger than a gate's charge, so the default control lets the edges go by in a few
# steps), capped at window / TMAX_DIV.  The window starts at a formula (_tstop) and
# doubles, up to SETTLE_TRIES runs, until every output the cell drives is within
# SETTLE_V of its rail; a point that has not settled then fails.
TRAN_OPTS = "chgtol=1e-18 trtol=1 reltol=1e-4"
DIS_OPTS = "chgtol=1e-18 trtol=1 reltol=1e-5"   # a disable table: the current into the
                                     # held pin falls in 20-400 ps while no charge of the
                                     # circuit moves much (7 transients a table)
EN_OPTS = TRAN_OPTS                  # an enable table: times only
PIN_OPTS = TRAN_OPTS                 # the pins deck
TMAX_DIV = 100                       # maximum step = window / TMAX_DIV (a further cap of
                                     # 40 ps where a short-circuit current flows moved no
                                     # entry against the reference once the ramps are cut
                                     # in pieces, RAMP_PIECE, and cost a tenth more steps)
PRINT_DIV = 2000                     # ngspice's tstep (sets its first step) = window / 2000
REF_DIV = 8000                       # the accuracy reference (--reference): the step forced
                                     # to window / 8000, 4x finer than the forced step of
                                     # the characterizer before (window / 2000)
LEAK_OPTS = "gmin=1e-15 abstol=1e-16 reltol=3e-6"   # the leakage decks: operating points
                                     # (at reltol 1e-6 one Hi-Z state of the kit's einvn_4
                                     # at typ converged only by ngspice's transient fallback,
                                     # to -823 pW; at 3e-6 every state of every cell and
                                     # kit peer converges, within 1.3e-4 of 1e-6 elsewhere)
LEAK_REF_OPTS = "gmin=1e-16 abstol=1e-16 reltol=1e-7 itl1=500"   # ... their reference
KLU_MIN = 1000                       # element lines from which a netlist is solved with KLU
RAMP_SEGMENTS = 1                    # an input ramp as one PWL piece (its corners are
                                     # breakpoints), except where fine:
RAMP_PIECE = 60e-12                  # equal pieces of at most 60 ps (the x8 pre-driver at
                                     # fast, A rising in 1.07 ns into 0.19 pF: fall_power
                                     # 0.53 % from the reference with 10 pieces of 107 ps,
                                     # 0.43 % with 18 of 60 ps)
SETTLE_V = 1e-4                      # settled: every driven output within 0.1 mV of its rail
SETTLE_TRIES = 4                     # the window doubles at most SETTLE_TRIES - 1 times
REFERENCE = False                    # the fine reference instead of the controlled step
MID_SLEW = 0.174                     # mid table point (ns) for caps, checks, reports
MID_LOAD = 0.0648                    # the input-capacitance convention's load (pF); a
                                     # cell's own mid load is CellSpec.mid_load

TEMPLATE_DELAY = "hb_delay_7x7"
TEMPLATE_POWER = "hb_energy_7x7"
TEMPLATE_PIN = "hb_energy_7x1"
EDGES = ("rise", "fall")             # of the output: cell_rise / cell_fall tables


def lib_name(corner: str) -> str:
    return "hb_" + tech.CORNERS[corner]["lib"]


def lib_path(out: Path, corner: str) -> Path:
    return Path(out) / f"{lib_name(corner)}.lib"


# --------------------------------------------------------------------------
# netlists
# --------------------------------------------------------------------------
def _write_xform(lines: list[str], out: Path) -> Path:
    """Write CDL lines as an X-form netlist (leading M of each device -> X)."""
    text = "\n".join("X" + ln[1:] if ln[:1] in ("M", "m") else ln for ln in lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def schematic_netlist(cell: str, out: Path | None = None) -> Path:
    """X-form copy of cdl/CELL.cdl."""
    cdl = tech.ROOT / "cdl" / f"{cell}.cdl"
    return _write_xform(cdl.read_text().splitlines(),
                        out or tech.BUILD / "charlib" / f"{cell}.sch.spice")


def extracted_netlist(cell: str) -> Path:
    return tech.BUILD / "cells" / f"{cell}.pex.spice"


def kit_netlist(cell: str, out: Path | None = None) -> Path:
    """X-form copy of the kit CDL's .SUBCKT cell."""
    cdl = tech.stdcell() / "cdl" / "sg13g2_stdcell.cdl"
    lines, inside = [], False
    for line in cdl.read_text().splitlines():
        f = line.split()
        inside = inside or f[:2] == [".SUBCKT", cell]
        if inside:
            lines.append(line)
            if f[:1] == [".ENDS"]:
                break
    if not lines:
        raise SystemExit(f"{cdl}: no .SUBCKT {cell}")
    return _write_xform(lines, out or tech.BUILD / "charlib" / f"{cell}.sch.spice")


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port names of .subckt in a netlist, continuation lines joined, case kept."""
    text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == subckt.lower():
            return [p for p in f[2:] if "=" not in p]
    raise SystemExit(f"{netlist}: no .subckt {subckt}")


class Dut:
    """A netlist's subcircuit seen through our pin names: nodes are our pins in lower
    case; an inverted kit pin (KitPeer '!TE_B') is driven with the opposite level."""

    def __init__(self, spec: CellSpec, netlist: Path, subckt: str | None = None,
                 peer: KitPeer | None = None):
        self.spec, self.netlist = spec, Path(netlist)
        self.subckt = subckt or spec.name
        to_ours = {p: (p, False) for p in spec.port_order}
        if peer:
            to_ours = {}
            for ours in spec.port_order:
                if ours in peer.pins:
                    k, inv = peer.kit_pin(ours)
                    to_ours[k] = (ours, inv)
                else:
                    to_ours[ours] = (ours, False)
        ports = subckt_ports(self.netlist, self.subckt)
        low = {k.lower(): v for k, v in to_ours.items()}
        if sorted(p.lower() for p in ports) != sorted(low):
            raise SystemExit(f"{self.netlist}: ports {ports}, expected {sorted(to_ours)}")
        self.nodes = [low[p.lower()][0].lower() for p in ports]
        self.inverted = {low[p.lower()][0] for p in ports if low[p.lower()][1]}

    def opts(self, opts: str) -> str:
        """The transient options for this netlist: with KLU as the linear solver when it
        has KLU_MIN element lines or more (an extracted strip of wide switches: the same
        figures, a third less time; the default sparse solver below)."""
        lines = [ln for ln in self.netlist.read_text().splitlines()
                 if ln[:1].upper() in ("R", "C", "X", "M")]
        return opts + " klu" if len(lines) >= KLU_MIN else opts

    def level(self, pin: str, v: float, vdd: float) -> float:
        """Voltage at the netlist port for our pin at logic voltage v."""
        return vdd - v if pin in self.inverted else v


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def ramp_pieces(r: float, fine: bool = True) -> int:
    """The equal pieces a ramp lasting r (s) is written as: RAMP_SEGMENTS; fine (the
    decks whose energies carry a short-circuit current): none longer than RAMP_PIECE."""
    return max(RAMP_SEGMENTS, math.ceil(r / RAMP_PIECE - 1e-9)) if fine else RAMP_SEGMENTS


def _ramp(v0: float, v1: float, t0: float, slew_ns: float, fine: bool = True):
    """The linear rail-to-rail ramp from t0, lasting r = slew / 0.6, as PWL points: its
    equal pieces (ramp_pieces) are breakpoints, so that ngspice steps through the ramp
    at least that finely (the short-circuit current an input ramp drives has no charge
    of its own for the step control to see, and its energy is integrated over the
    simulator's points)."""
    r = slew_ns * 1e-9 / SLEW_SPAN
    n = ramp_pieces(r, fine)
    return [(0.0, v0)] + [(t0 + r * k / n, v0 + (v1 - v0) * k / n) for k in range(n + 1)], r


def _ramp_at(var: str, v0: float, v1: float, r: float,
             fine: bool = True) -> tuple[list[str], str]:
    """The same ramp from the time in the vector `var` (a second edge whose time the
    window sets): (let lines, PWL text with $& references)."""
    n = ramp_pieces(r, fine)
    lets = [f"let {var}_{k} = {var} + {r * k / n:.6g}" for k in range(1, n + 1)]
    pts = [f"$&{var} {v0:.6g}"] + [f"$&{var}_{k} {v0 + (v1 - v0) * k / n:.6g}"
                                   for k in range(1, n + 1)]
    return lets, " ".join(pts)


def _tstop(r: float, cl_pf: float, extra: float = 0.0, scale: float = 1.0) -> float:
    """Generous stop time: ramp + 1.5 ns + 40 ns/pF of load (+ extra); scale: the
    cell's load index over tech's (a stronger cell settles its larger loads as fast)."""
    return T0 + 1.2 * r + 1.5e-9 + 40e-9 * cl_pf / scale + extra


def _supplies(spec: CellSpec) -> tuple[str, str]:
    """The rails of a cell with timing arcs: its one power and one ground pin (lower case)."""
    pw = [p.name for p in spec.pins if p.use == "power"]
    gd = [p.name for p in spec.pins if p.use == "ground"]
    if len(pw) != 1 or len(gd) != 1:
        raise SystemExit(f"{spec.name}: one power and one ground pin expected")
    return pw[0].lower(), gd[0].lower()


def _rails(spec: CellSpec, vdd: float) -> dict[str, float]:
    """Every power and ground pin at its level (spec.fixed_levels: VDD and VSS at the
    rails, a bias pin at its own level), the power pins first."""
    fixed = spec.fixed_levels(vdd)
    return {p.name: fixed[p.name] for use in ("power", "ground")
            for p in spec.pins if p.use == use}


def _pin_deck_held(spec: CellSpec, vdd: float) -> dict[str, float]:
    """The pins the pins deck holds by an ideal source: the rails; for a switch cell
    every non-input pin, at its pin-deck level (no DC path whatever the gates do)."""
    return spec.pin_deck_levels(vdd) if spec.is_switch else _rails(spec, vdd)


def _drawing(held: dict[str, float]) -> list[tuple[str, float, str]]:
    """(pin, level, suffix of its energy measurements) of every held source that is not
    at 0 V: the energy drawn from the supplies is -sum(V x charge) over these (VDD alone
    for a logic cell, whose measurements keep their plain names e1, e2)."""
    src = [(p, v) for p, v in held.items() if v != 0]
    return [(p, v, "" if k == 0 else f"_{k}") for k, (p, v) in enumerate(src)]


def _header(dut: Dut, job: str, corner: str, held: dict[str, float] | None = None) -> list[str]:
    """Models, netlist, and an ideal source on every held pin (default: the rails at
    their levels)."""
    c = tech.corner(corner)         # a Liberty corner, or a leakage-only one (deck_leak)
    held = _rails(dut.spec, c["vdd"]) if held is None else held
    return [
        f"* haburst charlib {dut.subckt} {corner} {job}",
        f".lib cornerMOSlv.lib {c['mos']}",
        f".include \"{dut.netlist.resolve()}\"",
        f".temp {c['temp']}",
        *[f"V{p.lower()} {p.lower()} 0 {v:.6g}" for p, v in held.items()],
        f"XDUT {' '.join(dut.nodes)} {dut.subckt}",
    ]


def _control(body: list[str], opts: str = TRAN_OPTS, save: list[str] | None = None) -> list[str]:
    """The control block; save: the only vectors the analyses keep (those the
    measurements read: a large netlist's every node at every point costs time)."""
    out = [".control", "set num_threads=1"]
    if opts:
        out.append(f"option {opts}")
    if save:
        out.append("save " + " ".join(dict.fromkeys(save)))
    return out + body + ["quit", ".endc", ".end"]


def _meas_block(tag: str, lines: list[str], names: list[str],
                keep: tuple[str, ...] | list[str] = ()) -> list[str]:
    """Reset each result to a sentinel so a failed meas is seen, then echo; `keep`:
    names already measured (the settling checks), not reset."""
    out = [f"let {n} = -1e30" for n in names if n not in keep]
    out += lines
    out.append("echo \"RES " + tag + " " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    return out


def _tran(end: str) -> list[str]:
    """A transient from 0 to the vector `end` (s): ngspice's controlled step, capped at
    end / TMAX_DIV; with REFERENCE, the step forced to end / REF_DIV."""
    if REFERENCE:
        return [f"let tstep_ = {end} / {REF_DIV}", f"tran $&tstep_ $&{end}"]
    return [f"let tstep_ = {end} / {PRINT_DIV}", f"let tmax_ = {end} / {TMAX_DIV}",
            f"tran $&tstep_ $&{end} 0 $&tmax_"]


def _static_ops(pin: str, levels: list[tuple[float, str]], srcs: list[str]) -> list[str]:
    """Operating points with `pin`'s source at each level: the current of each held
    source in src (lower-case pin names) into the string variable SRC_TAG (read back
    with $SRC_TAG), the static current of that state."""
    out = []
    for v, tag in levels:
        out += [f"alter @v{pin}[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]", "op"]
        for src in srcs:
            out += [f"let s_ = i(v{src})", f'set {src}_{tag} = "$&s_"']
    return out


def _settled(window: float, stim: list[str], checks: list[tuple[str, str]],
             end: str = "tw") -> list[str]:
    """One transient whose window, the vector tw, starts at `window` (s) and doubles,
    up to SETTLE_TRIES runs, until every check holds.  stim: lines run before each run
    (they may use $&tw and derive vectors from it); end: the vector the run stops at;
    checks: (measurement line, condition) after each run, the conditions ngspice
    expressions (lt, gt, and), "" for a measurement a later condition uses.  Leaves the
    vectors tw and settled (1 when every check held) for the measurements."""
    conds = [c for _, c in checks if c]
    names = [m.split()[2] if m.startswith("meas ") else m.split()[1] for m, _ in checks]
    # the loop's vectors in the const plot, which every later plot sees (a vector made
    # while an op's plot is current is not seen from the transient's plot)
    out = ["setplot const"] + [f"let {n} = -1e30" for n in names]
    out += [f"let tw = {window:.6g}", "let try_ = 0", "let settled = 0",
            f"dowhile try_ lt {SETTLE_TRIES}"]
    out += ["  " + ln for ln in stim + _tran(end) + [m for m, _ in checks]]
    out += ["  let settled = " + (" and ".join(f"({c})" for c in conds) if conds else "1"),
            "  if settled", "    break", "  end", "  let try_ = try_ + 1",
            f"  if try_ lt {SETTLE_TRIES}", "    let tw = tw * 2", "  end", "end"]
    return out


def _sources(dut: Dut, vdd: float, dc: dict[str, int], moving=()) -> list[str]:
    """A source per input: DC levels, the moving ones as PWLs altered per point."""
    out = []
    for p in dut.spec.inputs:
        n = p.lower()
        if p in moving:
            out.append(f"V{n} {n} 0 pwl(0 0 1 0)")
        else:
            out.append(f"V{n} {n} 0 {dut.level(p, dc[p] * vdd, vdd):.6g}")
    return out


def _parts(n: int) -> tuple[list[str], list[tuple[str, str]]]:
    """A run of n parts ("Preceding edge"): the lets of the later parts' ends (tw2 = 2 tw
    - T0, tw3 = 3 tw - 2 T0, from the window tw), and the settling checks' times, each
    part's end just before it (twe, tw2e, ...)."""
    ends = ["tw"] + [f"tw{k}" for k in range(2, n + 1)]
    lets = [f"let tw{k} = {k} * tw - {(k - 1) * T0:.6g}" for k in range(2, n + 1)]
    return lets, [(f"let {e}e = {e} * 0.9999", "") for e in ends]


def table_stimulus(spec: CellSpec, arc: Arc, edge: str) -> tuple[dict[str, int], int]:
    """(other inputs, start level of the moving pin) for one table of an arc.

    combinational: the output moves `edge`; the pin moves with (positive) or against
    (negative unate) it.  three_state_enable: the output leaves Hi-Z for 1 (rise) or 0
    (fall).  three_state_disable: the output leaves 0 (rise) or 1 (fall) for Hi-Z."""
    out_rise = edge == "rise"
    if arc.kind == "combinational":
        up = arc.rise_up == out_rise
        return dict(arc.side), 0 if up else 1
    enable = arc.kind == "three_state_enable"
    level = int(out_rise) if enable else int(not out_rise)   # the driven level
    start = 0 if arc.rise_up else 1
    # the function's inputs that make the output drive `level` while enabled
    fixed = dict(arc.side)
    fixed[arc.pin] = 1 - start if enable else start
    env = spec.level_inputs(arc.out, fixed, level)
    return {k: v for k, v in env.items() if k != arc.pin}, start


def enable_inputs(spec: CellSpec, arc: Arc, edge: str) -> tuple[dict[str, int], dict[str, int]]:
    """An enable table's function inputs (besides its pin): (for the opposite level O,
    where the output starts, for the level L it is driven to), the pin enabled."""
    side, start = table_stimulus(spec, arc, edge)
    level = int(edge == "rise")
    fixed = dict(arc.side)
    fixed[arc.pin] = 1 - start
    env = spec.level_inputs(arc.out, fixed, 1 - level)
    return {k: v for k, v in env.items() if k != arc.pin}, side


def deck_table(dut: Dut, arc: Arc, edge: str, corner: str, slews=None, loads=None,
               pull: bool = False) -> str:
    """7x7 table deck for one arc and one output edge (a disable table: 7x1, below).

    Every point is measured on an edge that follows an opposite edge of the same pin
    (docs/characterization.md, "Preceding edge"): each part of a point's transient lasts
    its window (tw - 0 for the first, whose ramp starts at T0; tw - T0 for each later
    one, whose ramp starts at the part's start), the parts' windows doubled together
    until each part has settled.

    combinational: the pin starts at the level the measured edge ends at, moves the other
    way at T0 and back at tw; delay between the first 50 % crossings after tw, transition
    20-80 % (first crossings after tw); energy over [tw, tw2].  three_state_enable: the
    cell starts enabled, its function's inputs set for the opposite level O, the output
    driven at O and held there by a keeper (an ideal source at O behind 1 ohm); the pin
    disables at T0, the function's inputs move to the values for the driven level at tw,
    and at tw2 the keeper lets go (in 1 ps) and the pin enables; delay and transition on
    the driven edge: the output's LAST crossings of 50 %, 20 % and 80 % in the edge's
    direction.  The output ends settled at the driven rail (checked), so these lie on
    the edge that takes it there; a feed-through bump during the enable ramp that crosses
    a threshold and falls back is not taken for the edge.  three_state_disable: the
    output is pulled to the opposite rail by R_PULL and an operating point with the cell
    enabled gives V0, where the cell holds it, and the current it carries then; the output
    is then held at V0 by an ideal source (the load is not in the circuit: the table is
    one point per slew, written at every load); a 0 V source in series with the pin reads
    the current I the cell carries into it, oriented so that I > 0 (the cell sinks it
    for 0->Z, sources it for 1->Z).  The cell starts disabled; the pin enables at T0 (I
    must come within DIS_END of its operating-point value by tw) and disables at tw; I0 =
    I at tw; delay = pin 50 % -> I falls through DIS_HALF x I0; transition = I from
    DIS_HI x I0 to DIS_LO x I0 (first crossings after tw); I must end under DIS_END x
    I0.  Its stop time has no load term.

    pull (disable only, a check of the convention, not the Liberty): the output on its
    load with a weak pull (R_PULL) to the opposite rail instead of the holding source,
    the same meter, every load of the index (disable_vs_pull)."""
    slews = slews or tech.SLEW_INDEX
    loads = loads or dut.spec.load_index
    scale = dut.spec.load_index[-1] / tech.LOAD_INDEX[-1]
    vdd = tech.CORNERS[corner]["vdd"]
    h = vdd / 2
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    pw, gd = _supplies(dut.spec)
    side, start = table_stimulus(dut.spec, arc, edge)
    pin, y = arc.pin.lower(), arc.out.lower()
    dis = arc.kind == "three_state_disable"
    enable = arc.kind == "three_state_enable"
    rail = vdd if edge == "rise" else 0.0          # where the measured edge takes the output
    opp = vdd - rail
    moving = [arc.pin]
    if enable:
        side_o, side_l = enable_inputs(dut.spec, arc, edge)
        moving += [k for k in side_l if side_l[k] != side_o[k]]
        dc_side = side_o
    else:
        dc_side = side
    net = _header(dut, f"{arc.tag} {edge}", corner) + _sources(dut, vdd, dc_side, moving)
    # the output's level before the first edge as the operating points' first guess
    # (their solution is the cell's own; without the hint each took ~140 Newton
    # iterations, a sixth of a table's)
    if enable:
        # the keeper: an ideal source at O behind 1 ohm while vkeep is 1 (until tw2)
        net += [f".nodeset v({y})={opp:.6g}", "vkeep kctl 0 pwl(0 1 1 1)",
                f"bkeep_{y} {y} 0 i = v(kctl) * (v({y}) - {opp:.6g})"]
    elif arc.kind == "combinational":
        net.append(f".nodeset v({y})={rail:.6g}")
    iy = f"vout_{y}"                   # the output pin's series 0 V source (disable)
    if dis:
        # the cell's output pin on a node of its own, joined to the held node by iy
        xdut = next(k for k, ln in enumerate(net) if ln.startswith("XDUT "))
        nodes = [f"{n}_pin" if n == y else n for n in dut.nodes]
        net[xdut] = f"XDUT {' '.join(nodes)} {dut.subckt}"
        net.append(f"{iy} {y} {y}_pin 0" if edge == "rise" else f"{iy} {y}_pin {y} 0")
        net.append(f"rpull_{y} {y} {pw if edge == 'rise' else gd} {R_PULL:g}")
        if not pull:
            # the holding source, open (1 Tohm) for the operating point that finds V0
            net += [f"rhold_{y} {y} {y}_hold 1e12", f"vhold_{y} {y}_hold 0 0"]
            loads = loads[:1]
    for o in dut.spec.outputs:
        n = o.name.lower()
        if dis and not pull and n == y:
            continue
        if n == y and arc.kind == "combinational":
            # the load behind a 0 V meter: the charge it takes (the load's share of the
            # energy drawn from VDD)
            net += [f"vl_{n} {n} {n}_load 0", f"CL_{n} {n}_load 0 1f"]
        else:
            net.append(f"CL_{n} {n} 0 1f")
    # the measured edge of the pin: v0 -> v1; the preceding one v1 -> v0 (an enable
    # table's pin: disable then enable, starting enabled)
    v0, v1 = (0.0, vdd) if start == 0 else (vdd, 0.0)
    v0, v1 = dut.level(arc.pin, v0, vdd), dut.level(arc.pin, v1, vdd)
    pin_edge = "rise" if v1 > v0 else "fall"
    body = []
    if arc.kind == "combinational":
        # VDD's static current (the leakage) after the measured edge, from an operating
        # point at the pin's end level (a transient's current at one time point rings)
        body += _static_ops(pin, [(v1, "sb")], [pw])
    if dis:
        # with the cell enabled: V0 (against the pull) and the pin current I_dc there;
        # then (unless pull) the output held at V0
        body += [f"alter @v{pin}[pwl] = [ 0 {v0:.6g} 1 {v0:.6g} ]", "op", f"let vy0 = v({y})",
                 f"let idc_ = i({iy})", "set idc = $&idc_"]
        if not pull:
            body += ["set vhold = $&vy0", f"alter vhold_{y} dc = $&vy0", f"alter rhold_{y} 1m"]
    # a combinational table's energies carry the short-circuit current: its ramp in
    # fine pieces (RAMP_PIECE); an enable or disable table has no energy, its times are
    # resolved by the step control alone
    fine = arc.kind == "combinational"
    parts = 3 if enable else 2
    end = f"tw{parts}"
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            pts, r = _ramp(v1, v0, T0, s, fine)          # the preceding edge from T0
            tstop = _tstop(r, 0.0) if dis else _tstop(r, c, 0.0, scale)
            ends, part_checks = _parts(parts)
            stim = list(ends)
            at = "tw2" if enable else "tw"               # the measured edge's start
            lets, back = _ramp_at(at, v0, v1, r, fine)
            if enable:
                stim += lets + [f"alter @v{pin}[pwl] = [ {_pwl(pts)} {back} ]",
                                        "let twk = tw2 + 1e-12",
                                        "alter @vkeep[pwl] = [ 0 1 $&tw2 1 $&twk 0 ]"]
                for q in moving[1:]:
                    a_ = dut.level(q, side_o[q] * vdd, vdd)
                    b_ = dut.level(q, side_l[q] * vdd, vdd)
                    lq, mv = _ramp_at("tw", a_, b_, r, fine)
                    stim += lq + [f"alter @v{q.lower()}[pwl] = [ 0 {a_:.6g} {mv} ]"]
            else:
                stim += lets + [f"alter @v{pin}[pwl] = [ {_pwl(pts)} {back} ]"]
            if not dis or pull:
                stim.append(f"alter cl_{y} {c * 1e-12:.6g}")
            trig = f"trig v({pin}) val={h:.6g} {pin_edge}=1 td=$&{at}"
            if dis:
                cur = f"i({iy})"
                # settled: the current within DIS_END of its operating-point value
                # before the measured edge (with the pull too: the output has reached
                # where the cell holds it on its load), and under DIS_END of it at the
                # end (no check with the pull: disable_vs_pull)
                checks = part_checks + [
                          (f"meas tran i0 find {cur} at=$&twe",
                           f"abs(i0 - $idc) lt {DIS_END:g} * abs($idc)"),
                          (f"meas tran iend find {cur} at=$&tw2e",
                           "" if pull else f"abs(iend) lt {DIS_END:g} * abs(i0)")]
                body += _settled(tstop, stim, checks, end=end)
                lines = [f"let ih = i0 * {DIS_HALF:g}",
                         f"let ia = i0 * {DIS_HI:g}",
                         f"let ib = i0 * {DIS_LO:g}",
                         f"meas tran d {trig} targ {cur} val=$&ih fall=1 td=$&tw",
                         f"meas tran t trig {cur} val=$&ia fall=1 td=$&tw "
                         f"targ {cur} val=$&ib fall=1 td=$&tw"]
                if not pull:
                    lines.append("let vh = $vhold")
                body += _meas_block(f"{i} {j}", lines,
                                    ["i0", "d", "t", "iend", "settled", "tw"] +
                                    ([] if pull else ["vh"]), keep=["i0", "iend", "settled", "tw"])
                continue
            # settled: the output within SETTLE_V of the rail each driven part takes it to
            checks = list(part_checks)
            if arc.kind == "combinational":
                checks.append((f"meas tran ypre find v({y}) at=$&twe",
                               f"abs(ypre - {opp:.6g}) lt {SETTLE_V:g}"))
            checks.append((f"meas tran yend find v({y}) at=$&{end}e",
                           f"abs(yend - {rail:.6g}) lt {SETTLE_V:g}"))
            body += _settled(tstop, stim, checks, end=end)
            a_, b_ = (lo, hi) if edge == "rise" else (hi, lo)
            if enable:
                lines = [f"meas tran d {trig} targ v({y}) val={h:.6g} {edge}=LAST",
                         f"meas tran t trig v({y}) val={a_:.6g} {edge}=LAST "
                         f"targ v({y}) val={b_:.6g} {edge}=LAST"]
                names = ["d", "t", "yend", "settled", "tw"]
                keep = ["yend", "settled", "tw"]
            else:
                lines = [f"meas tran d {trig} targ v({y}) val={h:.6g} {edge}=1 td=$&tw",
                         f"meas tran t trig v({y}) val={a_:.6g} {edge}=1 td=$&tw "
                         f"targ v({y}) val={b_:.6g} {edge}=1 td=$&tw",
                         # the charge from VDD and the charge into the load
                         f"meas tran q integ i(v{pw}) from=$&tw to=$&tw2",
                         f"meas tran ql integ i(vl_{y}) from=$&tw to=$&tw2",
                         f"let ib = ${pw}_sb"]
                names = ["d", "t", "q", "ql", "ib", "ypre", "yend", "settled", "tw", "tw2"]
                keep = ["ypre", "yend", "settled", "tw", "tw2"]
            body += _meas_block(f"{i} {j}", lines, names, keep=keep)
    if dis:
        save = [f"v({pin})", f"v({y})", f"i({iy})"]
    elif enable:
        save = [f"v({pin})", f"v({y})"]
    else:
        save = [f"v({pin})", f"v({y})", f"i(v{pw})", f"i(vl_{y})"]
    opts = DIS_OPTS if dis else EN_OPTS if enable else TRAN_OPTS
    return "\n".join(net + _control(body, dut.opts(opts), save)) + "\n"


def _state_held(spec: CellSpec, env: dict[str, int], levels: dict[str, int],
                vdd: float) -> dict[str, float]:
    """The pins held per leakage state besides the rails and the inputs: a logic cell's
    outputs at their levels; a switch cell's terminals at spec.terminal_levels."""
    if spec.is_switch:
        lv = spec.terminal_levels(env, vdd)
        return {t: lv[t] for t in spec.terminals}
    return {o: levels[o] * vdd for o in levels}


def deck_leak(dut: Dut, corner: str) -> str:
    """DC leakage in every leakage state of the cell: every non-input pin held by an
    ideal source at its level (outputs at their level; a switch cell's terminals at
    spec.terminal_levels, its bias pins at theirs); power delivered by all sources.
    corner: of tech.CORNERS or tech.LEAK_CORNERS (operating points only)."""
    vdd = tech.corner(corner)["vdd"]
    spec = dut.spec
    rails = _rails(spec, vdd)
    states = spec.leakage_states()
    moving = spec.terminals if spec.is_switch else [o.name for o in spec.outputs]
    net = _header(dut, "leak", corner, rails) + _sources(dut, vdd, states[0][0])
    net += [f"V{n.lower()} {n.lower()} 0 0" for n in moving]
    body = []
    for k, (env, levels) in enumerate(states):
        volts = {p: dut.level(p, env[p] * vdd, vdd) for p in spec.inputs}
        volts.update(_state_held(spec, env, levels, vdd))
        body += [f"alter v{p.lower()} dc = {v:.6g}" for p, v in volts.items()]
        terms = [f"{v}*i(v{p.lower()})" for p, v in rails.items() if v != 0]
        terms += [f"{v:.6g}*i(v{p.lower()})" for p, v in volts.items()]
        lines = ["op", "let p = -(" + " + ".join(terms) + ")"]
        body += _meas_block(str(k), lines, ["p"])
    return "\n".join(net + _control(body, LEAK_REF_OPTS if REFERENCE else LEAK_OPTS)) + "\n"


def pin_plan(spec: CellSpec) -> list[tuple[str, str, dict[str, int], int]]:
    """(kind, pin, other inputs, start level) of each pin-deck measurement.

    cap: every state of the other inputs (mean and range are reported).
    pwr: the states in which the pin toggles without the output moving between 0 and 1
    (a Hi-Z level counts as held); the pin starts where the output is driven."""
    out = []
    for p in spec.inputs:
        others = [env for env in spec.states() if env[p] == 0]
        for env in others:
            side = {k: v for k, v in env.items() if k != p}
            out.append(("cap", p, side, 0))
        for env in others:
            side = {k: v for k, v in env.items() if k != p}
            vals = [[spec.value(o, {**side, p: b}) for o in spec.outputs] for b in (0, 1)]
            if any({a, b} == {"0", "1"} for a, b in zip(*vals)):
                continue
            start = 1 if all(v == "z" for v in vals[0]) and not all(v == "z" for v in vals[1]) else 0
            out.append(("pwr", p, side, start))
    return out


def deck_pins(dut: Dut, corner: str) -> str:
    """Input capacitances (mid slew/load) and input-pin (passive) energies."""
    vdd = tech.CORNERS[corner]["vdd"]
    spec = dut.spec
    held = _pin_deck_held(spec, vdd)
    net = _header(dut, "pins", corner, held)
    net += [f"V{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in spec.inputs]
    net += [f"CL_{o.name.lower()} {o.name.lower()} 0 1f" for o in spec.outputs]
    body = []
    for k, (kind, p, side, start) in enumerate(pin_plan(spec)):
        points = [(MID_SLEW, MID_LOAD, f"{k} 0")] if kind == "cap" else \
            [(s, tech.LOAD_INDEX[0], f"{k} {i}") for i, s in enumerate(tech.SLEW_INDEX)]
        a, b = (0.0, vdd) if start == 0 else (vdd, 0.0)
        a, b = dut.level(p, a, vdd), dut.level(p, b, vdd)
        if kind == "pwr":
            # the held sources' static currents with the pin at its two levels
            body += [f"alter @v{q.lower()}[pwl] = [ 0 {lv:.6g} 1 {lv:.6g} ]"
                     for q, v in side.items() for lv in [dut.level(q, v * vdd, vdd)]]
            body += _static_ops(p.lower(), [(a, "sa"), (b, "sb")],
                                [src.lower() for src, _, _ in _drawing(held)])
        for s, cl, tag in points:
            # the capacitance points' ramps in fine pieces (RAMP_PIECE); the pin
            # energies (no output moves between 0 and 1) by the step control alone
            fine = kind == "cap"
            pts1, r = _ramp(a, b, T0, s, fine)
            # three edges (docs/characterization.md, "Preceding edge"): a -> b at T0
            # (the preceding one), b -> a at tw, a -> b at tw2 = 2 tw - T0, the window's
            # end at tw3 = 3 tw - 2 T0; settled: every output the cell drives after each
            # edge within SETTLE_V of its rail at its part's end
            stim = [f"alter @v{q.lower()}[pwl] = [ 0 {lv:.6g} 1 {lv:.6g} ]"
                    for q, v in side.items() for lv in [dut.level(q, v * vdd, vdd)]]
            ends, checks = _parts(3)
            stim += ends
            back, pts2 = _ramp_at("tw", b, a, r, fine)
            fwd, pts3 = _ramp_at("tw2", a, b, r, fine)
            stim += back + fwd + [
                f"alter @v{p.lower()}[pwl] = [ {_pwl(pts1)} {pts2} {pts3} ]",
                *[f"alter cl_{o.name.lower()} {cl * 1e-12:.6g}" for o in spec.outputs]]
            for n, (lvl, at) in enumerate(((1 - start, "twe"), (start, "tw2e"),
                                           (1 - start, "tw3e"))):
                for o in spec.outputs:
                    val = spec.value(o, {**side, p: lvl})
                    if val in ("0", "1"):
                        name = f"y{n}_{o.name.lower()}"
                        checks.append((f"meas tran {name} find v({o.name.lower()}) at=$&{at}",
                                       f"abs({name} - {int(val) * vdd:.6g}) lt {SETTLE_V:g}"))
            body += _settled(_tstop(r, cl), stim, checks, end="tw3")
            # q1, e1: the a -> b edge (the third part); q2, e2: b -> a (the second)
            lines = ["meas tran q1 integ i(v" + p.lower() + ") from=$&tw2 to=$&tw3",
                     "meas tran q2 integ i(v" + p.lower() + ") from=$&tw to=$&tw2"]
            names = ["q1", "q2"]
            for src, _, sfx in _drawing(held) if kind == "pwr" else []:
                # the charge from each held source per measured edge, and its static
                # current in the state after that edge: sb after a -> b, sa after b -> a
                i = f"i(v{src.lower()})"
                lines += [f"meas tran e1{sfx} integ {i} from=$&tw2 to=$&tw3",
                          f"meas tran e2{sfx} integ {i} from=$&tw to=$&tw2",
                          f"let sa{sfx} = ${src.lower()}_sa", f"let sb{sfx} = ${src.lower()}_sb"]
                names += [f"{m}{sfx}" for m in ("e1", "e2", "sa", "sb")]
            body += _meas_block(tag, lines, names + ["settled", "tw", "tw2", "tw3"],
                                keep=["settled", "tw", "tw2", "tw3"])
    save = [f"i(v{p.lower()})" for p in spec.inputs] + \
        [f"v({o.name.lower()})" for o in spec.outputs] + \
        [f"i(v{src.lower()})" for src, _, _ in _drawing(held)]
    return "\n".join(net + _control(body, dut.opts(PIN_OPTS), save)) + "\n"


def deck_terms(dut: Dut, corner: str) -> str:
    """A switch cell's terminal capacitances: every input off (every switch open), each
    terminal in turn ramped at the mid slew from its pin-deck level to where its
    switches hold their working voltage, and back; C = charge / swing per edge."""
    vdd = tech.CORNERS[corner]["vdd"]
    spec = dut.spec
    held = {p: v for p, v in spec.pin_deck_levels(vdd).items() if p not in spec.terminals}
    net = _header(dut, "terms", corner, held)
    net += [f"V{p.lower()} {p.lower()} 0 {v:.6g}" for p, v in spec.off_inputs(vdd).items()]
    net += [f"V{t.lower()} {t.lower()} 0 pwl(0 {a:.6g} 1 {a:.6g})"
            for t in spec.terminals for a in [spec.terminal_swing(t, vdd)[0]]]
    body = []
    for k, t in enumerate(spec.terminals):
        a, b = spec.terminal_swing(t, vdd)
        pts1, r = _ramp(a, b, T0, MID_SLEW, False)
        # two edges, the second at tw; the terminal is held by its source, every
        # switch open: nothing to settle but the charges, one window
        back, pts2 = _ramp_at("tw", b, a, r, False)
        stim = back + _parts(2)[0] + [f"alter @v{t.lower()}[pwl] = [ {_pwl(pts1)} {pts2} ]"]
        body += _settled(_tstop(r, 0.0), stim, [], end="tw2")
        lines = [f"meas tran q1 integ i(v{t.lower()}) from=0 to=$&tw",
                 f"meas tran q2 integ i(v{t.lower()}) from=$&tw to=$&tw2"]
        body += _meas_block(str(k), lines, ["q1", "q2"])
        body.append(f"alter @v{t.lower()}[pwl] = [ 0 {a:.6g} 1 {a:.6g} ]")
    return "\n".join(net + _control(body, dut.opts(TRAN_OPTS),
                                     [f"i(v{t.lower()})" for t in spec.terminals])) + "\n"


def _terms_job(dut: Dut, corner: str) -> dict:
    """{terminal: {rise, fall, cap} pF}: rise for the edge that raises the terminal."""
    vdd = tech.CORNERS[corner]["vdd"]
    out = {}
    d = run_dir(dut.subckt, corner, "terms")
    for keys, v in map(_vals, ngspice(deck_terms(dut, corner), d)):
        t = dut.spec.terminals[int(keys[0])]
        a, b = dut.spec.terminal_swing(t, vdd)
        c1, c2 = abs(v["q1"]) / abs(b - a) * 1e12, abs(v["q2"]) / abs(b - a) * 1e12
        rise, fall = (c1, c2) if b > a else (c2, c1)
        out[t] = dict(rise=rise, fall=fall, cap=(rise + fall) / 2)
    return out


# --------------------------------------------------------------------------
# running
# --------------------------------------------------------------------------
def run_dir(cell: str, corner: str, job: str) -> Path:
    """A run's own folder (spicerun copies the kit's .spiceinit beside its deck)."""
    return tech.BUILD / "charlib" / cell / corner / job


FALLBACK = "source stepping failed"     # ngspice's last DC method failed: transient op next


def ngspice(deck: str, folder: Path) -> list[list[str]]:
    """Run a deck in batch in its own folder (haburst.spicerun); return the RES lines'
    fields.  A deck whose inputs (the deck, the netlist it includes, the kit's models and
    .spiceinit) were run before in that folder is read back, not run again (work done
    once: the reports, GAPS and the tests ask for the same kit benches several times)."""
    r = spicerun.run(deck, folder, reuse=True)
    res = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("RES ")]
    if r.returncode != 0 or not res:
        raise RuntimeError(f"ngspice failed in {folder} (rc {r.returncode})")
    if FALLBACK in r.stdout + r.stderr:
        # Newton, gmin and source stepping all failed and ngspice took its transient
        # fallback for an operating point: a solution it found that way is not trusted
        raise RuntimeError(f"{folder}: an operating point converged only by ngspice's "
                           f"transient fallback ('{FALLBACK}')")
    return res


def _vals(fields: list[str]) -> tuple[list[str], dict[str, float]]:
    keys, vals = [], {}
    for f in fields:
        if "=" in f:
            k, v = f.split("=", 1)
            x = float(v)
            if x <= -1e29:
                raise RuntimeError(f"measurement {k} failed: {fields}")
            vals[k] = x
        else:
            keys.append(f)
    return keys, vals


def leakage(dut: Dut, corner: str, job: str = "leak") -> dict[str, float]:
    """{when (our pin names): pW} from one ngspice run."""
    states = dut.spec.leakage_states()
    out = {}
    for keys, v in map(_vals, ngspice(deck_leak(dut, corner), run_dir(dut.subckt, corner, job))):
        out[CellSpec.when(*states[int(keys[0])])] = v["p"] * 1e12
    return out


def kit_leakage(cell: str, corner: str, netlist: Path | None = None) -> dict[str, float]:
    """The cell's leakage states measured on its kit peer's CDL (or a given netlist of it)."""
    spec = cells.spec(cell)
    netlist = netlist or kit_netlist(spec.peer.cell)
    return leakage(Dut(spec, netlist, spec.peer.cell, spec.peer), corner, job="kit_leak")


def kit_pins(cell: str, corner: str) -> dict:
    """pin_figures of the cell's kit peer, its CDL run through the same pins deck: the
    input capacitance in our convention, which reads the kit's own circuit above the
    capacitance its Liberty lists (docs/characterization.md)."""
    spec = cells.spec(cell)
    dut = Dut(spec, kit_netlist(spec.peer.cell), spec.peer.cell, spec.peer)
    return pin_figures(spec, _pins_job(dut, corner))


def disable_vs_pull(cell: str, corner: str, slews=None, netlist: Path | None = None
                    ) -> dict[str, tuple[list[float], list[list[float]]]]:
    """{edge: ([held delay ns per slew], [[delay ns with a pull and the load, per load of
    the index] per slew])} of the cell's disable arc: the convention (output held)
    against a physical bus (the output on its load, pulled to the opposite rail by
    R_PULL), with the same current meter on the pin."""
    spec = cells.spec(cell)
    slews = list(slews or tech.SLEW_INDEX)
    m = len(spec.load_index)
    dut = Dut(spec, Path(netlist) if netlist else extracted_netlist(cell))
    arc = next(a for a in spec.arcs() if a.kind == "three_state_disable")
    out = {}
    for e in EDGES:
        d = run_dir(cell, corner, f"pull_{arc.tag}_{e}")
        held = [_vals(f)[1]["d"] * 1e9 for f in ngspice(deck_table(dut, arc, e, corner, slews), d)]
        pulled = [_vals(f)[1] for f in ngspice(deck_table(dut, arc, e, corner, slews, pull=True), d)]
        if any(v["settled"] != 1 for v in pulled):
            raise RuntimeError(f"{cell} {corner} pulled {arc.tag} {e}: the output had not reached "
                               "where the cell holds it before the disable edge")
        flat = [v["d"] * 1e9 for v in pulled]
        out[e] = (held, [flat[i * m:(i + 1) * m] for i in range(len(slews))])
    return out


def kit_tables(cell: str, corner: str, kind: str = "three_state_disable",
               slews=None, loads=None, pin: str | None = None) -> dict:
    """{edge: {"d": delays, "t": transitions}} (ns, 7x7, our load index) of the cell's
    arc of `kind`, from the same table decks run on its kit peer's CDL (our pin names,
    the kit pin's sense: our EN is the kit's !TE_B); slews, loads: a sub-grid (the mid
    point, where the kit ships no Liberty at the corner), in run folders of its own;
    pin: the arc's input pin (default: the first arc of the kind)."""
    spec = cells.spec(cell)
    dut = Dut(spec, kit_netlist(spec.peer.cell), spec.peer.cell, spec.peer)
    arc = next(a for a in spec.arcs() if a.kind == kind and pin in (None, a.pin))
    sub = slews is not None or loads is not None
    return {e: {k: v for k, v in _table_job(dut, arc, e, corner, slews, loads,
                                            job=f"points_{arc.tag}_{e}" if sub else None
                                            ).items() if k in ("d", "t")}
            for e in EDGES}


def internal_energy(v: dict[str, float], vdd: float, edge: str) -> float:
    """pJ: the energy drawn from VDD over the measured edge's part of the window, [tw,
    tw2] (charge q, negative when drawn), less the static part (VDD's DC current ib in
    the state after the edge, over the part: the leakage, which cell_leakage_power
    holds) and, for a rising output, less the energy that went into the load (its charge
    ql x VDD: C_load x VDD^2 once the output has settled)."""
    q = v["q"] - v["ib"] * (v["tw2"] - v["tw"])
    e = -q * vdd
    if edge == "rise":
        e -= v["ql"] * vdd
    return e * 1e12


def _table_job(dut: Dut, arc: Arc, edge: str, corner: str, slews=None, loads=None,
               job: str | None = None) -> dict:
    """{"d", "t", "e": [[value per load] per slew]} (ns, ns, pJ) of one table; slews,
    loads: a sub-grid of the indices (the step-error spot check), default all."""
    vdd = tech.CORNERS[corner]["vdd"]
    slews = list(slews or tech.SLEW_INDEX)
    loads = list(loads or dut.spec.load_index)
    n, m = len(slews), len(loads)
    tab = {k: [[math.nan] * m for _ in range(n)] for k in ("d", "t", "e")}
    d = run_dir(dut.subckt, corner, job or f"{arc.tag}_{edge}")
    for keys, v in map(_vals, ngspice(deck_table(dut, arc, edge, corner, slews, loads), d)):
        i, j = int(keys[0]), int(keys[1])
        if arc.kind == "three_state_disable":
            # the cell drove its level against the pull (a clear logic level, not a
            # rail), carried a current into the held output, and has let go; the load
            # is not in the circuit: the slew's one point at every load
            driven = v["vh"] < 0.4 * vdd if edge == "rise" else v["vh"] > 0.6 * vdd
            if not driven or not v["i0"] > 0 or v["settled"] != 1 or \
                    not abs(v["iend"]) < DIS_END * v["i0"]:
                raise RuntimeError(f"{dut.subckt} {corner} {arc.tag} {edge} {i}: output held "
                                   f"at {v['vh']:.3g} V, current {v['i0']:.3g} A before, "
                                   f"{v['iend']:.3g} A at the end")
            tab["d"][i] = [v["d"] * 1e9] * m
            tab["t"][i] = [v["t"] * 1e9] * m
            continue
        tab["d"][i][j] = v["d"] * 1e9
        if v["settled"] != 1:
            raise RuntimeError(f"{dut.subckt} {corner} {arc.tag} {edge} {i},{j}: output not "
                               f"within {SETTLE_V * 1e3:g} mV of its rail after a window of "
                               f"{v['tw'] * 1e9:.4g} ns ({v['yend']:.6g} V)")
        tab["t"][i][j] = v["t"] * 1e9
        if arc.kind == "combinational":
            tab["e"][i][j] = internal_energy(v, vdd, edge)
    return tab


def _pins_job(dut: Dut, corner: str) -> dict:
    vdd = tech.CORNERS[corner]["vdd"]
    src = _drawing(_pin_deck_held(dut.spec, vdd))
    out = {}
    d = run_dir(dut.subckt, corner, "pins" if dut.subckt == dut.spec.name else "kit_pins")

    def drawn(v, edge):                                                  # pJ
        """The energy drawn from the held sources over one measured edge's part of the
        window (e1: a -> b over [tw2, tw3]; e2: b -> a over [tw, tw2]), less each
        source's static current over it in the state after that edge: the leakage."""
        e = None
        for _, lv, sfx in src:
            if edge == "e1":
                q = v[f"e1{sfx}"] - v[f"sb{sfx}"] * (v["tw3"] - v["tw2"])
            else:
                q = v[f"e2{sfx}"] - v[f"sa{sfx}"] * (v["tw2"] - v["tw"])
            x = -q * lv * 1e12
            e = x if e is None else e + x
        return e

    for keys, v in map(_vals, ngspice(deck_pins(dut, corner), d)):
        if v["settled"] != 1:
            raise RuntimeError(f"{dut.subckt} {corner} pins {keys}: an output not within "
                               f"{SETTLE_V * 1e3:g} mV of its rail after a window of "
                               f"{v['tw'] * 1e9:.4g} ns per edge")
        out[(int(keys[0]), int(keys[1]))] = dict(
            c1=abs(v["q1"]) / vdd * 1e12, c2=abs(v["q2"]) / vdd * 1e12,   # pF
            **({} if "sa" not in v else dict(e1=drawn(v, "e1"), e2=drawn(v, "e2"))))  # pJ
    return out


def jobs_of(spec: CellSpec) -> list[str]:
    return [f"{a.tag}_{e}" for a in spec.arcs() for e in EDGES] + ["pins", "leak"] + \
        (["terms"] if spec.terminals else [])


def _job(args) -> tuple[str, str, str, object]:
    """One job of one cell at one corner (a pool worker runs one at a time), its
    core-seconds in the cost ledger (haburst.cost)."""
    cell, corner, job, netlist = args
    with cost.job("charlib", cell, corner, job):
        return _run_job(cell, corner, job, netlist)


def _run_job(cell: str, corner: str, job: str, netlist: str) -> tuple[str, str, str, object]:
    spec = cells.spec(cell)
    dut = Dut(spec, Path(netlist))
    if job == "leak":
        return cell, corner, job, leakage(dut, corner)
    if job == "pins":
        return cell, corner, job, _pins_job(dut, corner)
    if job == "terms":
        return cell, corner, job, _terms_job(dut, corner)
    for a in spec.arcs():
        for e in EDGES:
            if job == f"{a.tag}_{e}":
                return cell, corner, job, _table_job(dut, a, e, corner)
    raise ValueError(job)


def characterize(netlists: dict[str, Path], corners: list[str], jobs: int) -> dict:
    """{cell: {corner: {job: result}}}; jobs of all cells and corners on one pool."""
    tasks = [(c, k, j, str(n)) for c, n in netlists.items()
             for j in jobs_of(cells.spec(c)) for k in corners]
    res: dict = {c: {k: {} for k in corners} for c in netlists}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        for cell, corner, job, out in ex.map(_job, tasks):
            res[cell][corner][job] = out
    return res


def table_points(cell: str, netlist: Path, arc: Arc, edge: str, corner: str, slews,
                 loads, reference: bool = False) -> dict:
    """A sub-grid of one table (_table_job's dict), at the characterizer's controlled
    step or (reference) at the reference's forced step, in a run folder of its own."""
    global REFERENCE
    was, REFERENCE = REFERENCE, reference
    try:
        return _table_job(Dut(cells.spec(cell), netlist), arc, edge, corner, slews, loads,
                          job=f"points_{'ref_' if reference else ''}{arc.tag}_{edge}")
    finally:
        REFERENCE = was


# --------------------------------------------------------------------------
# Liberty writer (text, full precision)
# --------------------------------------------------------------------------
def _f(x: float) -> str:
    return f"{x:.6g}"


def _idx(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def _table(name: str, template: str, values, ind: str, one_d=False, loads=None) -> list[str]:
    out = [f"{ind}{name} ({template}) {{", f"{ind}  index_1 ({_idx(tech.SLEW_INDEX)});"]
    if one_d:
        out.append(f"{ind}  values ({_idx(values)});")
    else:
        out.append(f"{ind}  index_2 ({_idx(loads or tech.LOAD_INDEX)});")
        rows = [f"{ind}    {_idx(r)}" for r in values]
        out.append(f"{ind}  values ( \\")
        out += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def pin_figures(spec: CellSpec, pins: dict) -> dict:
    """{pin: cap (pF: rise, fall, ranges, cap) and pin power (rise, fall per slew, pJ)}."""
    out = {}
    plan = pin_plan(spec)
    n = len(tech.SLEW_INDEX)
    for p in spec.inputs:
        caps = [k for k, (kind, q, _, _) in enumerate(plan) if kind == "cap" and q == p]
        r = [pins[(k, 0)]["c1"] for k in caps]
        f = [pins[(k, 0)]["c2"] for k in caps]
        d = dict(rise=sum(r) / len(r), fall=sum(f) / len(f),
                 rise_range=(min(r), max(r)), fall_range=(min(f), max(f)))
        d["cap"] = (d["rise"] + d["fall"]) / 2
        pw = [(k, plan[k][3]) for k, (kind, q, _, _) in enumerate(plan) if kind == "pwr" and q == p]
        if pw:
            # e1 is the first edge: a rise when the pin starts low
            rise = [sum(pins[(k, i)]["e1" if st == 0 else "e2"] for k, st in pw) / len(pw)
                    for i in range(n)]
            fall = [sum(pins[(k, i)]["e2" if st == 0 else "e1"] for k, st in pw) / len(pw)
                    for i in range(n)]
            d["power"] = (rise, fall)
        out[p] = d
    return out


def by_input_state(spec: CellSpec, leak: dict[str, float]) -> dict[str, float]:
    """{input-state when: pW}, a released output's two levels averaged."""
    out: dict[str, list[float]] = {}
    for env, levels in spec.leakage_states():
        out.setdefault(CellSpec.when(env), []).append(leak[CellSpec.when(env, levels)])
    return {k: sum(v) / len(v) for k, v in out.items()}


def cell_lines(spec: CellSpec, res: dict, width: float) -> list[str]:
    """The Liberty cell group of one cell at one corner."""
    leak = res["leak"]
    states = by_input_state(spec, leak)
    L = [f"  cell ({spec.name}) {{",
         f"    area : {_f(width * tech.ROW_H)};",
         f'    cell_footprint : "{spec.name}";',
         f"    cell_leakage_power : {_f(sum(states.values()) / len(states))};"]
    for env, levels in spec.leakage_states():
        w = CellSpec.when(env, levels)
        L += ["    leakage_power () {", f"      value : {_f(leak[w])};",
              f'      when : "{w}";', "    }"]
    ind = "        "
    arcs = spec.arcs()
    for o in spec.outputs:
        L += [f"    pin ({o.name}) {{", '      direction : "output";',
              f'      function : "{o.function}";']
        if o.three_state:
            L.append(f'      three_state : "{o.three_state}";')
        L.append(f"      max_capacitance : {_f(spec.load_index[-1])};")
        for a in (a for a in arcs if a.out == o.name):
            L += ["      timing () {", f'        related_pin : "{a.pin}";',
                  f"        timing_sense : {a.sense};", f"        timing_type : {a.kind};"]
            for edge in EDGES:
                r = res[f"{a.tag}_{edge}"]
                # a disable arc's transition: the fall time (80-20 %) of the current the
                # cell carries into its held output (a released output has no slew of its own)
                L += _table(f"cell_{edge}", TEMPLATE_DELAY, r["d"], ind, loads=spec.load_index)
                L += _table(f"{edge}_transition", TEMPLATE_DELAY, r["t"], ind, loads=spec.load_index)
            L.append("      }")
        for a in (a for a in arcs if a.out == o.name and a.kind == "combinational"):
            L += ["      internal_power () {", f'        related_pin : "{a.pin}";']
            for edge in EDGES:
                L += _table(f"{edge}_power", TEMPLATE_POWER, res[f"{a.tag}_{edge}"]["e"], ind,
                            loads=spec.load_index)
            L.append("      }")
        L.append("    }")
    for p, d in pin_figures(spec, res["pins"]).items():
        L += [f"    pin ({p}) {{", '      direction : "input";',
              f"      max_transition : {_f(tech.SLEW_INDEX[-1])};",
              f"      capacitance : {_f(d['cap'])};",
              f"      rise_capacitance : {_f(d['rise'])};",
              f"      rise_capacitance_range ({_f(d['rise_range'][0])}, {_f(d['rise_range'][1])});",
              f"      fall_capacitance : {_f(d['fall'])};",
              f"      fall_capacitance_range ({_f(d['fall_range'][0])}, {_f(d['fall_range'][1])});"]
        if "power" in d:
            L.append("      internal_power () {")
            L += _table("rise_power", TEMPLATE_PIN, d["power"][0], ind, one_d=True)
            L += _table("fall_power", TEMPLATE_PIN, d["power"][1], ind, one_d=True)
            L.append("      }")
        L.append("    }")
    for t in spec.terminals:
        # a switch terminal: a signal pin both ways, no function, no timing; its
        # capacitance with every switch open (deck_terms)
        c = res["terms"][t]
        L += [f"    pin ({t}) {{", '      direction : "inout";',
              f"      capacitance : {_f(c['cap'])};",
              f"      rise_capacitance : {_f(c['rise'])};",
              f"      fall_capacitance : {_f(c['fall'])};", "    }"]
    return L + ["  }"]


def header_lines(corner: str, sources: str, switches: bool = False) -> list[str]:
    """The library header; switches: the file holds switch cells (a comment says how
    they are characterized)."""
    c = tech.CORNERS[corner]
    name = lib_name(corner)
    tail = ["   at 1 (its level is part of the state). See docs/characterization.md. */"]
    if switches:
        tail = ["   at 1 (its level is part of the state).  Switch cells (no output, no timing",
                "   arc; terminals inout): leakage per input state with every non-input pin held",
                "   at its level in use (bias pins at their own level); input pins with every",
                "   non-input pin held where no switch carries DC current, energies drawn from",
                "   every held source. See docs/characterization.md. */"]
    return [
        f"/* {name}: haburst cells, characterized by haburst.charlib (ngspice, models",
        f"   cornerMOSlv.lib {c['mos']}) from {sources}.",
        "   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).",
        "   Load index = external load on the output (its own capacitance is in the tables).",
        "   Every table point and pin energy is measured on an edge that follows an opposite",
        "   edge of the same pin, at the same slew and load, one settled window earlier (an",
        "   enable: disabled from the opposite level, held there by a keeper while the data",
        "   inputs move; a disable: enabled first).",
        "   three_state_enable: delay and transition on the driven edge (the output's last",
        "   crossings of 20/50/80%).  three_state_disable: the output held at the level",
        f"   where the cell holds it against a {R_PULL / 1e3:g} kOhm pull to the opposite rail;"
        " I = the",
        "   current the cell carries into it; delay from the enable pin's 50% to I at",
        f"   {DIS_HALF * 100:g}% of its value before the edge, transition = I from "
        f"{DIS_HI * 100:g}% to {DIS_LO * 100:g}%; neither",
        "   depends on the load.  Every transient runs until each driven output is within",
        f"   {SETTLE_V * 1e3:g} mV of its rail; energies: drawn from the supplies over the measured",
        "   edge's window, less the leakage (DC current of the state after the edge) and,",
        "   for a rising output, less the load's charge x VDD.  Leakage: every input state, a released",
        "   output held at 0 and",
        *tail,
        f"library ({name}) {{",
        '  comment : "haburst, own characterization";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {_f(tech.LOAD_INDEX[-1])};",
        f"  default_max_transition : {_f(tech.SLEW_INDEX[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {_f(c['temp'])};",
        f"  nom_voltage : {_f(c['vdd'])};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {_f(c['temp'])};",
        f"    voltage : {_f(c['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({TEMPLATE_DELAY}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(tech.SLEW_INDEX)});",
        f"    index_2 ({_idx(tech.LOAD_INDEX)});",
        "  }",
        f"  power_lut_template ({TEMPLATE_POWER}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(tech.SLEW_INDEX)});",
        f"    index_2 ({_idx(tech.LOAD_INDEX)});",
        "  }",
        f"  power_lut_template ({TEMPLATE_PIN}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_idx(tech.SLEW_INDEX)});",
        "  }",
    ]


def write_liberty(corner: str, res: dict, widths: dict[str, float], path: Path,
                  sources: str) -> None:
    """res: {cell: {job: result}} at this corner."""
    L = header_lines(corner, sources, any(cells.spec(c).is_switch for c in res))
    for cell in res:
        L += cell_lines(cells.spec(cell), res[cell], widths[cell])
    L.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def cell_width(cell: str) -> float:
    lef = tech.BUILD / "cells" / f"{cell}.lef"
    m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()) if lef.exists() else None
    if not m:
        raise SystemExit(f"{cell}: no SIZE in {lef}; build the cell first (make cells)")
    return float(m.group(1))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.charlib", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="default: every cell of the list")
    ap.add_argument("--corner", choices=list(tech.CORNERS) + ["all"], default="all")
    ap.add_argument("--out", type=Path, default=tech.BUILD / "lib")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--schematic", action="store_true",
                    help="characterize the X-form copies of cdl/NAME.cdl, not the extracted netlists")
    ap.add_argument("--no-check", action="store_true", help="skip the read-check")
    ap.add_argument("--reference", action="store_true",
                    help="the accuracy reference: every transient at a forced step of "
                         "window / REF_DIV (docs/characterization.md)")
    a = ap.parse_args(argv)
    global REFERENCE
    REFERENCE = a.reference
    tech.kit()
    names = cells.select(a.cells)
    if a.schematic:
        nets = {c: schematic_netlist(c) for c in names}
    else:
        nets = {c: extracted_netlist(c) for c in names}
        missing = [str(p) for p in nets.values() if not p.is_file()]
        if missing:
            raise SystemExit("no extracted netlist (make cells): " + ", ".join(missing))
    widths = {c: cell_width(c) for c in names}
    corners = list(tech.CORNERS) if a.corner == "all" else [a.corner]
    t0 = time.monotonic()
    res = characterize(nets, corners, a.jobs)
    sources = ", ".join(p.name for p in nets.values())
    for c in corners:
        p = lib_path(a.out, c)
        if p.resolve().parent == (tech.ROOT / "lib").resolve() and set(names) != set(cells.CELLS):
            raise SystemExit(f"{p}: the committed Liberty holds every cell; characterize them all")
        write_liberty(c, {n: res[n][c] for n in names}, widths, p, sources)
        if not a.no_check:
            from haburst import libread
            libread.check(p, names)
            libread.check_sta(p)
        print(f"wrote {p}")
    print(f"characterized {', '.join(names)} at {', '.join(corners)} in "
          f"{time.monotonic() - t0:.1f} s with --jobs {a.jobs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
