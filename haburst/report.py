"""Write reports/NAME.md for every cell (beside its kit peer) and the README's cell table.

    python3 -m haburst.report [CELL ...] [--lib-dir lib]

Figures come from the committed Liberty (lib/) and the kit Liberty.  Delays are read at
the cell's mid table point: input slew 0.174 ns, its load index_2[3] (the kit peer's
external mid load; it grows with the drive).  Our load index is the external load; the
kit's index is the external load plus its output pin's own capacitance, so the kit table
is read at that load + C(out) (rise_capacitance for rise tables, fall_capacitance for
fall tables), bilinear as STA does.

Leakage is compared state by state.  Where the kit's Liberty does not list a state (its
einvn cells omit every Hi-Z state), the kit figure comes from the project's leakage
bench run on the kit's CDL, which is checked against the states the kit does list
(haburst.libcheck.bench_check); such rows say "kit: bench".

The disable arc is compared twice: our Liberty beside the kit's at the mid point in the
main table, and, under it, our disable deck run on the kit peer's CDL
(charlib.kit_tables, our convention) beside the kit's Liberty disable tables and ours, at
the mid point and as min .. max over the 7x7 table (the kit's Liberty lists only some
disable tables; a missing one shows as a dash).

At a corner the kit ships no Liberty for (tech.CORNERS[corner]["kit"] false: typ 125 C)
nothing reads a kit Liberty (libread.kit_lib refuses): every kit figure there comes from
the project's decks run on the kit peer's CDL (delays, transitions, enable and disable at
the mid point: charlib.kit_tables; input capacitances: charlib.kit_pins; every leakage
state: charlib.kit_leakage) and its area from the kit's LEF; each such row says "kit:
bench", and the leakage bench is checked against libcheck.bench_reference instead.

Each report also gives, after the Liberty corners, the leakage by state at every
leakage-only corner (tech.LEAK_CORNERS: ff 1.32 V 125 C), ours from the Liberty's leakage
deck on our extracted netlist beside the kit peer's from the same deck on its CDL.

A switch cell (CellSpec.switches) has no kit peer: its report gives its area, each
switch's on-resistance (Vgs = VDD, |Vds| 20 and 150 mV) and off current at every corner
from the DC test (haburst.dc.measure on the extracted netlist), its gate capacitances
and its leakage by input state from the Liberty.  The README's cell table has a second
table for the switch cells.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import functools

from haburst import cells, charlib, libcheck, libread, tech
from haburst.charlib import MID_SLEW, lib_name
from haburst.spec import CellSpec

README_BEGIN = "<!-- cell table: written by python3 -m haburst.report -->"
README_END = "<!-- end of cell table -->"


def our_lib(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{lib_name(corner)}.lib"


@dataclass
class Fig:
    key: str            # e.g. "A->Y cell_rise", "leakage !A&!EN&Y"
    kind: str           # area, delay, transition, enable, disable, cap, leak_enabled, leak_hiz,
                        # leak_cell; a switch cell's: r20, r150, i_off, leak_state
    unit: str
    ours: float | None
    kit: float | None
    kit_from_bench: bool = False
    pin: str | None = None   # the input pin of a capacitance row (a switch's name in its rows)


@functools.lru_cache(maxsize=None)
def kit_pins(cell: str, corner: str) -> dict:
    """The kit peer's input capacitances from our pins deck on its CDL (cached: the kit
    does not change within a run)."""
    return charlib.kit_pins(cell, corner)


@functools.lru_cache(maxsize=None)
def kit_leakage(cell: str, corner: str) -> dict:
    return charlib.kit_leakage(cell, corner)


@functools.lru_cache(maxsize=None)
def kit_disable(cell: str, corner: str) -> dict:
    """The kit peer's three_state_disable tables from our disable deck on its CDL."""
    return charlib.kit_tables(cell, corner, "three_state_disable")


def kit_here(corner: str) -> bool:
    """The kit ships a Liberty at this corner (else its figures come from the bench)."""
    return bool(tech.CORNERS[corner]["kit"])


@functools.lru_cache(maxsize=None)
def kit_area(kit_cell: str) -> float:
    """um^2 from the kit's LEF (SIZE w BY h): the area where no kit Liberty is read."""
    import re
    lef = (tech.stdcell() / "lef" / "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"^MACRO\s+{re.escape(kit_cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                  lef, re.M | re.S)
    if not m:
        raise LookupError(f"kit LEF: no SIZE of {kit_cell}")
    return float(m.group(1)) * float(m.group(2))


@functools.lru_cache(maxsize=None)
def kit_mid(cell: str, corner: str, kind: str, pin: str) -> dict:
    """{edge: {"d": ns, "t": ns}} of the kit peer's arc at the mid point (slew MID_SLEW,
    the cell's mid load) from our table deck on its CDL: where the kit ships no Liberty."""
    spec = cells.spec(cell)
    t = charlib.kit_tables(cell, corner, kind, [MID_SLEW], [spec.mid_load], pin=pin)
    return {e: {k: v[0][0] for k, v in t[e].items()} for e in t}


@functools.lru_cache(maxsize=None)
def leak_only(cell: str, corner: str) -> dict:
    """{when: pW} of our cell at a leakage-only corner: the Liberty's leakage deck on the
    extracted netlist (operating points)."""
    spec = cells.spec(cell)
    return charlib.leakage(charlib.Dut(spec, charlib.extracted_netlist(cell)), corner)


DIS_TABLES = (("cell_rise", "rise", "d", "0->Z"), ("cell_fall", "fall", "d", "1->Z"),
              ("rise_transition", "rise", "t", "0->Z"), ("fall_transition", "fall", "t", "1->Z"))


def disable_rows(cell: str, corner: str, lib_dir: Path | str = tech.ROOT / "lib",
                 bench: dict | None = None) -> list[dict]:
    """The disable arc's four tables at the mid point and over the whole table (ns): ours
    (our Liberty), the bench on the kit peer's CDL (our disable deck) and the kit's
    Liberty (read at the load + C(out), as the other kit figures; None where it lists no
    such table)."""
    spec = cells.spec(cell)
    peer = spec.peer
    bench = kit_disable(cell, corner) if bench is None else bench
    ours = libread.cell_of(libread.load(our_lib(lib_dir, corner)), cell)
    kit = libread.kit_cell(corner, peer.cell) if kit_here(corner) else None
    i_mid = tech.SLEW_INDEX.index(MID_SLEW)
    j_mid = spec.load_index.index(spec.mid_load)
    out = []
    for a in (a for a in spec.arcs() if a.kind == "three_state_disable"):
        kpin, _ = peer.kit_pin(a.pin)
        kout, _ = peer.kit_pin(a.out)
        t = libread.arc(ours, a.out, a.pin, a.kind)
        kinds = (a.kind, a.kind + "_rise", a.kind + "_fall")
        for tb, edge, key, move in DIS_TABLES:
            _, _, ov = libread.table(t.get_groups(tb)[0])
            bv = bench[edge][key]
            kt = None if kit is None else next(
                (libread.arc(kit, kout, kpin, k) for k in kinds
                 if libread.arc(kit, kout, kpin, k) is not None
                 and libread.arc(kit, kout, kpin, k).get_groups(tb)), None)
            kv = libread.table(kt.get_groups(tb)[0])[2] if kt is not None else None
            out.append(dict(
                table=tb, label=f"{a.pin} disable {tb}, {a.out} {move}",
                ours=libread.lookup(t.get_groups(tb)[0], MID_SLEW, spec.mid_load),
                ours_range=(min(map(min, ov)), max(map(max, ov))),
                bench=bv[i_mid][j_mid], bench_range=(min(map(min, bv)), max(map(max, bv))),
                kit=None if kit is None else _kit_table(kit, kout, kpin, kinds, tb,
                                                        spec.mid_load),
                kit_range=(min(map(min, kv)), max(map(max, kv))) if kv else None))
    return out


@functools.lru_cache(maxsize=None)
def switch_dc(cell: str, corner: str) -> dict:
    """{switch: {"r20": ohm, "r150": ohm, "ioff": A}}: the DC test on the extracted
    netlist (haburst.dc, imported here only: the logic cells do not need it)."""
    from haburst import dc
    return dc.measure(cell, charlib.extracted_netlist(cell), corner)


def _kit_table(kcell, kout, related, kinds, table, load):
    zpin = kcell.get_group("pin", kout)
    off = libread.attr(zpin, "rise_capacitance" if "rise" in table else "fall_capacitance")
    for k in kinds:
        t = libread.arc(kcell, kout, related, k)
        if t is not None and t.get_groups(table):
            return libread.lookup(t.get_groups(table)[0], MID_SLEW, load + off)
    return None


def figures(cell: str, corner: str, lib_dir: Path | str = tech.ROOT / "lib",
            kit_bench: dict | None = None) -> list[Fig]:
    """Our and the kit peer's figures at one corner (ns, pF, pW, um^2).  Where the kit
    ships no Liberty (kit_here false) every kit figure is the bench's on its CDL (area:
    its LEF)."""
    spec = cells.spec(cell)
    peer = spec.peer
    ours = libread.cell_of(libread.load(our_lib(lib_dir, corner)), cell)
    here = kit_here(corner)
    kit = libread.kit_cell(corner, peer.cell) if here else None
    out = [Fig("area", "area", "um^2", libread.attr(ours, "area"),
               libread.attr(kit, "area") if here else kit_area(peer.cell))]
    i_mid = tech.SLEW_INDEX.index(MID_SLEW)
    j_mid = spec.load_index.index(spec.mid_load)
    for a in spec.arcs():
        kpin, _ = peer.kit_pin(a.pin)
        kout, _ = peer.kit_pin(a.out)
        t = libread.arc(ours, a.out, a.pin, a.kind)
        kinds = (a.kind, a.kind + "_rise", a.kind + "_fall")
        tables = {"combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                  "three_state_enable": ("cell_rise", "cell_fall"),
                  "three_state_disable": ("cell_rise", "cell_fall")}[a.kind]
        for tb in tables:
            kind = {"combinational": "delay" if tb.startswith("cell") else "transition",
                    "three_state_enable": "enable", "three_state_disable": "disable"}[a.kind]
            label = {"combinational": f"{a.pin}->{a.out} {tb}",
                     "three_state_enable": f"{a.pin} enable, {a.out} " + ("Z->1" if tb == "cell_rise" else "Z->0"),
                     "three_state_disable": f"{a.pin} disable, {a.out} " + ("0->Z" if tb == "cell_rise" else "1->Z")}[a.kind]
            if here:
                kv = _kit_table(kit, kout, kpin, kinds, tb, spec.mid_load)
            else:
                edge, key = ("rise" if "rise" in tb else "fall"), ("d" if tb.startswith("cell") else "t")
                kv = (kit_disable(cell, corner)[edge][key][i_mid][j_mid]
                      if a.kind == "three_state_disable"
                      else kit_mid(cell, corner, a.kind, a.pin)[edge][key])
            out.append(Fig(label, kind, "ps",
                           libread.lookup(t.get_groups(tb)[0], MID_SLEW, spec.mid_load),
                           kv, not here))
    kit_caps = kit_pins(cell, corner)
    for p in spec.inputs:
        kp, _ = peer.kit_pin(p)
        op = ours.get_group("pin", p)
        kpg = kit.get_group("pin", kp) if here else None
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            edge = attr.split("_")[0] if "_" in attr else "mean"
            if not here and edge == "mean":
                continue        # no kit Liberty: the mean is the bench's, the "cap" row below
            kv = libread.attr(kpg, attr) if here else \
                kit_caps[p][{"mean": "cap", "rise": "rise", "fall": "fall"}[edge]]
            out.append(Fig(f"C({p}) {edge}", "cap_lib", "fF", libread.attr(op, attr), kv,
                           not here))
        out.append(Fig(f"C({p}) mean", "cap", "fF", libread.attr(op, "capacitance"),
                       kit_caps[p]["cap"], True, p))
    if kit_bench is None:
        kit_bench = kit_leakage(cell, corner)
    chk = libcheck.bench_check(cell, corner, sim=kit_bench) if here else []
    for env, levels in spec.leakage_states():
        w = CellSpec.when(env, levels)
        hiz = any(spec.value(spec.pin(o), env) == "z" for o in levels)
        listed = [x for x in chk if x[0] in (peer.kit_when(w), peer.kit_when(CellSpec.when(env)))]
        kv, bench = (listed[0][2], False) if listed else (kit_bench[w], True)
        out.append(Fig(f"leakage {w}", "leak_hiz" if hiz else "leak_enabled", "pW",
                       libread.leakage(ours, w), kv, bench))
    if here:
        out.append(Fig("cell_leakage_power", "leak_cell", "pW",
                       libread.attr(ours, "cell_leakage_power"),
                       libread.attr(kit, "cell_leakage_power")))
    else:
        # the bench's states by our convention (the mean over input states, a released
        # output's two levels averaged), as ours
        st = charlib.by_input_state(spec, kit_bench)
        out.append(Fig("cell_leakage_power", "leak_cell", "pW",
                       libread.attr(ours, "cell_leakage_power"), sum(st.values()) / len(st),
                       True))
    return out


def _scale(unit: str) -> float:
    return {"ps": 1e3, "fF": 1e3, "nA": 1e9}.get(unit, 1.0)


def _fmt(x, unit):
    return "—" if x is None else f"{x * _scale(unit):.4g}"


def switch_figures(cell: str, corner: str, lib_dir: Path | str = tech.ROOT / "lib") -> list[Fig]:
    """A switch cell's figures at one corner (um^2, ohm, A, pF, pW); no kit figure."""
    spec = cells.spec(cell)
    ours = libread.cell_of(libread.load(our_lib(lib_dir, corner)), cell)
    out = [Fig("area", "area", "um^2", libread.attr(ours, "area"), None)]
    vdd = tech.CORNERS[corner]["vdd"]
    dc = switch_dc(cell, corner)
    for s in spec.switches:
        for k in ("r20", "r150"):
            out.append(Fig(f"{s.name} R_on at Vds {k[1:]} mV", k, "ohm", dc[s.name][k], None,
                           pin=s.name))
        out.append(Fig(f"{s.name} off current at Vds {s.held(vdd):g} V", "i_off", "nA",
                       dc[s.name]["ioff"], None, pin=s.name))
    for p in spec.inputs:
        op = ours.get_group("pin", p)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            edge = attr.split("_")[0] if "_" in attr else "mean"
            out.append(Fig(f"C({p}) {edge}", "cap" if edge == "mean" else "cap_lib", "fF",
                           libread.attr(op, attr), None, pin=p))
    for t in spec.terminals:
        out.append(Fig(f"C({t}) terminal, switches open", "cap_term", "fF",
                       libread.attr(ours.get_group("pin", t), "capacitance"), None, pin=t))
    for env, levels in spec.leakage_states():
        w = CellSpec.when(env, levels)
        out.append(Fig(f"leakage {w}", "leak_state", "pW", libread.leakage(ours, w), None))
    out.append(Fig("cell_leakage_power", "leak_cell", "pW",
                   libread.attr(ours, "cell_leakage_power"), None))
    return out


def render_switch(cell: str, lib_dir: Path | str = tech.ROOT / "lib") -> str:
    spec = cells.spec(cell)
    sw = "; ".join(f"{s.name} {s.a} -> {s.b}, {s.kind.upper()} {s.w:g} um, on when "
                   + " and ".join(f"{g} = {1 if s.kind == 'nmos' else 0}" for g in s.gates)
                   for s in spec.switches)
    out = [f"# {cell}: a switch cell", "",
           f"{cell}: {spec.what}.", "",
           "Written by `python3 -m haburst.report` from the committed Liberty "
           f"(`lib/hb_*.lib`) and the DC test (`haburst.dc.measure` on the extracted netlist "
           f"`build/cells/{cell}.pex.spice`). A switch cell has no kit peer.",
           "",
           f"* Switches: {sw}.",
           "* R_on: the switch's gates at the rail (Vgs = VDD), Vds = 20 mV and 150 mV "
           "(magnitudes); off current: every gate off, Vds = the voltage the switch holds "
           "in use (the bridge's Vs, or VDD); haburst.dc.",
           "* Gate capacitance and leakage by input state: from the Liberty "
           "(docs/characterization.md: leakage with every non-input pin held at its level in "
           "use; capacitance with every non-input pin held where no switch carries DC current; "
           "a terminal's with every switch open, ramped to its working voltage).",
           "* cell_leakage_power: the mean over the input states.", ""]
    for corner in tech.CORNERS:
        out += [heading(corner), "",
                f"| figure | unit | {cell} |", "| --- | --- | ---: |"]
        for f in switch_figures(cell, corner, lib_dir):
            out.append(f"| {f.key} | {f.unit} | {_fmt(f.ours, f.unit)} |")
        out.append("")
    out += _leak_only_sections(cell)
    return "\n".join(out)


def render(cell: str, lib_dir: Path | str = tech.ROOT / "lib") -> str:
    spec = cells.spec(cell)
    if spec.is_switch:
        return render_switch(cell, lib_dir)
    kit = spec.peer.cell
    out = [f"# {cell} beside the kit's {kit}", "",
           f"{cell}: {spec.what}.", "",
           "Written by `python3 -m haburst.report` from the committed Liberty "
           f"(`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `{kit}`).",
           "",
           f"* Delays at the mid table point: input slew {MID_SLEW} ns (20-80 %), "
           f"external load {spec.mid_load} pF (index_2[3], the kit peer's external mid load). "
           f"The kit's load index includes its output's own capacitance, so its table is "
           f"read at {spec.mid_load} pF + C(out).",
           "* Pins: " + ", ".join(f"our {o} = the kit's {k}" for o, k in spec.peer.pins.items())
           + " ('!': the kit pin has the opposite sense).",
           "* Leakage by state; a released output is held at 0 and at 1, so its level is part "
           "of the state. Rows marked 'kit: bench' take the kit's figure from the project's "
           f"own decks run on the kit's {kit} CDL: leakage states its Liberty omits, every "
           "kit figure at a corner where the kit ships no Liberty (typ 125 C), and the "
           "input capacitance in our convention (the same pins deck reads the kit's circuit "
           "about 1.28x above the capacitance its Liberty lists; the C rows without 'bench' "
           "set our Liberty beside the kit's Liberty). The line under each table checks the "
           "leakage bench against the states the kit's Liberty lists (within 10 %).",
           "* Disable arcs: ours follow our convention (docs/characterization.md: the output "
           "held where the cell holds it against a 10 kOhm pull to the opposite rail; delay "
           "= enable pin 50 % to the current the cell carries into it at half its value "
           "before the edge, transition = that current from 80 % to 20 %; neither depends "
           "on the load). The kit's "
           "Liberty states no convention and lists only some enable/disable tables, so the "
           "disable rows of the first table compare loosely; the disable table under it runs "
           f"our disable deck on the kit's {kit} CDL beside the kit's Liberty (its "
           "transitions repeat its delays), at the mid point and over the whole table.",
           "* cell_leakage_power: ours is the mean over input states (a released output's "
           "two levels averaged); the kit's is the mean of the states it lists.",
           "* Ratio = ours / kit. Targets and the figures not met: reports/GAPS.md.",
           "* After the Liberty corners: the leakage by state at each leakage-only corner "
           "(ff 1.32 V 125 C), ours and the kit's from the same leakage deck.", ""]
    for corner in tech.CORNERS:
        bench = kit_leakage(cell, corner)
        figs = figures(cell, corner, lib_dir, bench)
        out += [heading(corner), ""]
        if not kit_here(corner):
            out += [f"The kit ships no Liberty at {tech.CORNERS[corner]['lib']} (none in "
                    "libs.ref/sg13g2_stdcell/lib): every kit figure at this corner is from the "
                    f"project's decks run on the kit's {kit} CDL ('kit: bench': delays, "
                    "transitions, enable and disable at the mid point by the table decks, "
                    "input capacitances by the pins deck, every leakage state by the leakage "
                    "deck; cell_leakage_power by our convention), its area from the kit's "
                    "LEF. The CDL has no layout parasitics, which the kit's Liberty at its "
                    "own corners includes.", ""]
        out += [f"| figure | unit | {cell} | {kit} | ratio |", "| --- | --- | ---: | ---: | ---: |"]
        for f in figs:
            ratio = f"{f.ours / f.kit:.3f}" if (f.ours is not None and f.kit is not None
                                                 and f.kit > 0) else "—"
            key = f.key + (" (kit: bench)" if f.kit_from_bench else "")
            out.append(f"| {key} | {f.unit} | {_fmt(f.ours, f.unit)} | {_fmt(f.kit, f.unit)} | {ratio} |")
        out += ["", _bench_line(cell, corner, bench), ""]
        out += _disable_table(cell, corner, lib_dir)
    out += _leak_only_sections(cell)
    return "\n".join(out)


def heading(corner: str) -> str:
    """A corner's section heading in a report (a leakage-only corner says so)."""
    c = tech.corner(corner)
    tail = ", leakage only" if corner in tech.LEAK_CORNERS else ""
    return f"## {corner}: {c['lib']} ({c['mos']}, {c['vdd']} V, {c['temp']:g} C{tail})"


def _bench_line(cell: str, corner: str, bench: dict) -> str:
    """The leakage bench's check at a corner: against the kit's Liberty where it ships
    one, else against libcheck.bench_reference (a reference measurement, and the kit's
    Liberty at the corners that bound this one below)."""
    if corner in tech.CORNERS and kit_here(corner):
        chk = libcheck.bench_check(cell, corner, sim=bench)
        return ("Leakage bench on the kit's CDL against its Liberty: " +
                "; ".join(f"`{w}` {b:.4g} pW vs {lib:.4g} pW ({b / lib:.3f}, "
                          f"{'within' if ok else 'OUTSIDE'} 10 %)" for w, b, lib, ok in chk))
    chk = libcheck.bench_reference(cell, corner, sim=bench)
    return ("Leakage bench on the kit's CDL, no kit Liberty here (libcheck.bench_reference): " +
            "; ".join(f"`{w}` {_pw(b)} pW " + (
                f"vs {_pw(ref)} pW ({b / ref:.4f}, {'within' if ok else 'OUTSIDE'} "
                f"{libcheck.REF_REL * 100:g} %)" if rel == "=" else
                f"above {_pw(ref)} pW ({'yes' if ok else 'NO'})")
                      for w, b, ref, rel, ok in chk))


LEAK_ONLY_INTRO = ("Not a Liberty corner (tech.LEAK_CORNERS): operating points only, the "
                   "Liberty's leakage deck (docs/characterization.md) at this corner on our "
                   "extracted netlist (build/cells/{cell}.pex.spice){kit}. No kit Liberty "
                   "looks here.")


def leak_only_rows(cell: str, corner: str) -> list[tuple[str, float, float | None]]:
    """[(state or cell_leakage_power, ours pW, kit bench pW or None)] at a leakage-only
    corner; cell_leakage_power is the mean over input states (a released output's two
    levels averaged) for both."""
    spec = cells.spec(cell)
    ours = leak_only(cell, corner)
    kit = kit_leakage(cell, corner) if spec.peer else None
    out = []
    for env, levels in spec.leakage_states():
        w = CellSpec.when(env, levels)
        out.append((w, ours[w], kit[w] if kit else None))

    def mean(d):
        st = charlib.by_input_state(spec, d)
        return sum(st.values()) / len(st)
    out.append(("cell_leakage_power", mean(ours), mean(kit) if kit else None))
    return out


def _pw(x: float) -> str:
    """pW to 4 significant digits, without an exponent."""
    return f"{x:.4g}" if abs(x) < 1e4 else f"{x:.0f}"


def _leak_only_sections(cell: str) -> list[str]:
    spec = cells.spec(cell)
    out = []
    for corner in tech.LEAK_CORNERS:
        rows = leak_only_rows(cell, corner)
        peer = spec.peer.cell if spec.peer else None
        kit = (f" beside the kit's {peer} from the same deck on its CDL ('kit: bench')"
               if peer else "; a switch cell has no kit peer")
        out += [heading(corner), "", LEAK_ONLY_INTRO.format(cell=cell, kit=kit), ""]
        if peer:
            out += [f"| leakage state | unit | {cell} | {peer} (kit: bench) | ratio |",
                    "| --- | --- | ---: | ---: | ---: |"]
            out += [f"| {w} | pW | {_pw(o)} | {_pw(k)} | {o / k:.3f} |" for w, o, k in rows]
            out += ["", _bench_line(cell, corner, kit_leakage(cell, corner))]
        else:
            out += [f"| leakage state | unit | {cell} |", "| --- | --- | ---: |"]
            out += [f"| {w} | pW | {_pw(o)} |" for w, o, _ in rows]
        out.append("")
    return out


def missing_sections(cell: str, text: str) -> list[str]:
    """What a report lacks: a section for every Liberty corner and every leakage-only
    corner (its heading), and in each leakage-only section a row for every leakage
    state and cell_leakage_power, with the kit peer's figure where there is a peer."""
    spec = cells.spec(cell)
    out = []
    for corner in list(tech.CORNERS) + list(tech.LEAK_CORNERS):
        if heading(corner) + "\n" not in text:
            out.append(f"{cell}: no section {heading(corner)!r}")
    for corner in tech.LEAK_CORNERS:
        h = heading(corner) + "\n"
        if h not in text:
            continue
        body = text.split(h, 1)[1].split("\n## ", 1)[0]
        want = [CellSpec.when(*st) for st in spec.leakage_states()] + ["cell_leakage_power"]
        cols = 5 if spec.peer else 3
        for w in want:
            if not any(ln.startswith(f"| {w} | pW |") and ln.count("|") == cols + 1
                       for ln in body.splitlines()):
                out.append(f"{cell} {corner}: no row for {w}")
    return out


def _rng(r) -> str:
    return "—" if r is None else f"{r[0] * 1e3:.4g} .. {r[1] * 1e3:.4g}"


def _disable_table(cell: str, corner: str, lib_dir) -> list[str]:
    """Our disable deck on the kit peer's CDL beside the kit's Liberty (and ours)."""
    rows = disable_rows(cell, corner, lib_dir)
    if not rows:
        return []
    kit = cells.spec(cell).peer.cell
    none = "" if kit_here(corner) else \
        " (the kit ships no Liberty at this corner: its Liberty columns are empty)"
    out = [f"Disable arc, our disable deck on the kit's {kit} CDL (`charlib.kit_tables`) beside "
           f"the kit's Liberty and ours; ps, mid point (slew {MID_SLEW} ns, load "
           f"{cells.spec(cell).mid_load} pF) and min .. max over the 7x7 table{none}:", "",
           f"| table | {cell} mid | {cell} range | {kit} bench mid | {kit} bench range | "
           f"{kit} Liberty mid | {kit} Liberty range | bench / kit Liberty (mid) |",
           "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for r in rows:
        ratio = f"{r['bench'] / r['kit']:.3f}" if r["kit"] else "—"
        out.append(f"| {r['label']} | {_fmt(r['ours'], 'ps')} | {_rng(r['ours_range'])} | "
                   f"{_fmt(r['bench'], 'ps')} | {_rng(r['bench_range'])} | "
                   f"{_fmt(r['kit'], 'ps')} | {_rng(r['kit_range'])} | {ratio} |")
    neg = [r["label"] for r in rows if r["bench_range"][0] <= 0]
    if neg:
        out += ["", f"Bench figures at or below zero ({'; '.join(neg)}): the kit's cell lets go "
                "of its output before its enable pin reaches 50 % (the kit's CDL drives that "
                "enable device from the pin itself, with no inverter between). The kit's "
                "Liberty lists no such table."]
    return out + [""]


def table(lib_dir: Path | str = tech.ROOT / "lib", corner: str = "typ") -> str:
    """One row per cell: area, delay, idle and enabled leakage, C(in), each beside the kit's."""
    head = [f"Figures at {corner} ({tech.CORNERS[corner]['lib']}), ours / kit peer (ratio); "
            f"delays at slew {MID_SLEW} ns and each cell's mid load; idle = the worst Hi-Z state "
            "(kit: bench), enabled = the worst enabled state; per cell and corner in reports/NAME.md.",
            "",
            "| cell | kit peer | area um^2 | delay ps (worst edge) | idle leakage pW | "
            "enabled leakage pW | C(in) fF |",
            "| --- | --- | --- | --- | --- | --- | --- |"]
    rows = []
    for cell in (c for c in cells.CELLS if cells.spec(c).peer):
        figs = figures(cell, corner, lib_dir)

        def worst(kind):
            fs = [f for f in figs if f.kind == kind and f.kit]
            if not fs:
                return "—"
            f = max(fs, key=lambda f: f.ours / f.kit)
            return (f"{_fmt(f.ours, f.unit)} / {_fmt(f.kit, f.unit)} ({f.ours / f.kit:.2f}x)")
        rows.append(f"| {cell} | {cells.spec(cell).peer.cell} | {worst('area')} | {worst('delay')} | "
                    f"{worst('leak_hiz')} | {worst('leak_enabled')} | {worst('cap')} |")
    return "\n".join(head + rows + switch_table(lib_dir, corner)) + "\n"


def switch_table(lib_dir: Path | str = tech.ROOT / "lib", corner: str = "typ") -> list[str]:
    """The switch cells' rows (none: no table): area, R_on at 20 mV and off current per
    switch, C of each input, the worst leakage state."""
    names = [c for c in cells.CELLS if cells.spec(c).is_switch]
    if not names:
        return []
    out = ["", f"Switch cells at {corner} (no kit peer): R_on at Vgs = VDD and |Vds| 20 mV, "
           "off current at the |Vds| each switch holds in use (haburst.dc, extracted netlist); "
           "C and leakage from the Liberty; per cell and corner in reports/NAME.md.",
           "",
           "| cell | area um^2 | R_on ohm (20 mV) | off current nA | C(in) fF | worst leakage pW |",
           "| --- | --- | --- | --- | --- | --- |"]
    for cell in names:
        figs = switch_figures(cell, corner, lib_dir)

        def each(kind):
            return ", ".join(f"{f.pin} {_fmt(f.ours, f.unit)}" for f in figs if f.kind == kind)
        leak = max((f for f in figs if f.kind == "leak_state"), key=lambda f: f.ours)
        area = next(f for f in figs if f.kind == "area")
        out.append(f"| {cell} | {_fmt(area.ours, area.unit)} | {each('r20')} | {each('i_off')} | "
                   f"{each('cap')} | {_fmt(leak.ours, leak.unit)} (`{leak.key.split(' ', 1)[1]}`) |")
    return out


def readme_with_table(text: str, tab: str) -> str:
    if README_BEGIN not in text or README_END not in text:
        raise SystemExit(f"README.md has no {README_BEGIN} ... {README_END} block")
    a, rest = text.split(README_BEGIN, 1)
    _, b = rest.split(README_END, 1)
    return a + README_BEGIN + "\n" + tab + README_END + b


def report_path(cell: str) -> Path:
    return tech.ROOT / "reports" / f"{cell}.md"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.report")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--lib-dir", type=Path, default=tech.ROOT / "lib")
    a = ap.parse_args(argv)
    tech.kit()
    for cell in cells.select(a.cells):
        p = report_path(cell)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(render(cell, a.lib_dir))
        print(f"wrote {p}")
    readme = tech.ROOT / "README.md"
    readme.write_text(readme_with_table(readme.read_text(), table(a.lib_dir)))
    print(f"wrote the cell table in {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
