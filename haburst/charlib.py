"""haburst's own cell characterizer for hb_tinv_2 (ngspice in batch mode).

    python3 -m haburst.charlib --netlist PATH --corner typ|slow|fast|all --out lib/ [--jobs N]

The netlist is an X-form SPICE netlist (devices as ``X... sg13_lv_nmos`` subcircuit
calls, as from extraction) with ``.subckt hb_tinv_2`` and the ports A EN Y VDD VSS in
any order.  Without ``--netlist`` the extracted netlist build/cells/hb_tinv_2.pex.spice
is used if it exists, else a schematic X-form netlist is made in build/charlib/ from
cdl/hb_tinv_2.cdl.

Conventions (see docs/characterization.md):
  * delays 50 % input -> 50 % output; slews 20-80 %, slew_derate_from_library 1
    (as the kit's sg13g2_stdcell Liberty); the input ramp is linear rail to rail and
    lasts slew/0.6, so its measured 20-80 % time equals the index value;
  * load index = external capacitance on Y (the cell's own Y capacitance is inside
    the netlist), so pin Y carries no capacitance attribute;
  * three_state_disable: weak 10 kOhm pull to the opposite rail, delay from EN 50 %
    to Y moving 10 % of VDD away from its settled level;
  * energies in pJ (1V x 1pF x 1V): internal = E(VDD) - C_load*VDD^2 for a rising
    output, = E(VDD) for a falling output;
  * leakage in pW = power delivered by all sources in DC; Hi-Z states: mean of Y held
    at VSS and Y held at VDD by an ideal source.

Every ngspice run sits in its own folder under build/charlib/, with a copy of the kit's
.spiceinit beside the deck.  Each deck loads the models once and loops a whole table
with ``alter`` (no reset), so a run costs one model load.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from haburst import tech
from haburst.libread import KIT_CELL

CELL = "hb_tinv_2"
PORTS = ("a", "en", "y", "vdd", "vss")
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (fraction of VDD)
SLEW_SPAN = SLEW_HI - SLEW_LO        # linear ramp: full-swing time = slew / 0.6
R_PULL = 10e3                        # three_state_disable pull resistor, ohm
DIS_FRAC = 0.10                      # disable: Y moves 10 % of VDD from its level
T0 = 0.05e-9                         # start of the input ramp
NPTS = 2000                          # transient print step = tstop / NPTS
MID_SLEW = 0.174                     # mid table point (ns) for caps, checks, reports
MID_LOAD = 0.0648                    # mid table point (pF)
DEFAULT_WIDTH = 3.84

TEMPLATE_DELAY = "hb_delay_7x7"
TEMPLATE_POWER = "hb_energy_7x7"
TEMPLATE_PIN = "hb_energy_7x1"


def lib_name(corner: str) -> str:
    return "hb_" + tech.CORNERS[corner]["lib"]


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


def schematic_netlist(out: Path | None = None) -> Path:
    """X-form copy of cdl/hb_tinv_2.cdl."""
    cdl = tech.ROOT / "cdl" / f"{CELL}.cdl"
    return _write_xform(cdl.read_text().splitlines(),
                        out or tech.BUILD / "charlib" / f"{CELL}.sch.spice")


def default_netlist() -> Path:
    pex = tech.BUILD / "cells" / f"{CELL}.pex.spice"
    return pex if pex.exists() else schematic_netlist()


def subckt_ports(netlist: Path, cell: str = CELL, rename: dict | None = None) -> list[str]:
    """Port names (lower case, renamed onto PORTS) of .subckt cell, continuation lines joined."""
    text = netlist.read_text()
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == cell.lower():
            ports = [(rename or {}).get(p.lower(), p.lower()) for p in f[2:] if "=" not in p]
            if sorted(ports) != sorted(PORTS):
                raise SystemExit(f"{netlist}: ports {ports}, expected {PORTS}")
            return ports
    raise SystemExit(f"{netlist}: no .subckt {cell}")


def cell_width(width: float | None = None) -> float:
    if width:
        return width
    lef = tech.BUILD / "cells" / f"{CELL}.lef"
    if lef.exists():
        m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text())
        if m:
            return float(m.group(1))
    return DEFAULT_WIDTH


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _ramp(v0: float, v1: float, t0: float, slew_ns: float):
    r = slew_ns * 1e-9 / SLEW_SPAN
    return [(0.0, v0), (t0, v0), (t0 + r, v1)], r


def _tstop(r: float, cl_pf: float, extra: float = 0.0) -> float:
    """Generous stop time: ramp + 1.5 ns + 40 ns/pF of load (+ extra)."""
    return T0 + 1.2 * r + 1.5e-9 + 40e-9 * cl_pf + extra


def _header(job: str, corner: str, netlist: Path, ports: list[str],
            cell: str = CELL) -> list[str]:
    c = tech.CORNERS[corner]
    return [
        f"* haburst charlib {cell} {corner} {job}",
        f".lib cornerMOSlv.lib {c['mos']}",
        f".include \"{netlist.resolve()}\"",
        f".temp {c['temp']}",
        f"VDD vdd 0 {c['vdd']}",
        "VSS vss 0 0",
        f"XDUT {' '.join(ports)} {cell}",
    ]


def _control(body: list[str], opts: str = "") -> list[str]:
    out = [".control", "set num_threads=1"]
    if opts:
        out.append(f"option {opts}")
    return out + body + ["quit", ".endc", ".end"]


def _meas_block(tag: str, lines: list[str], names: list[str]) -> list[str]:
    """Reset each result to a sentinel so a failed meas is seen, then echo."""
    out = [f"let {n} = -1e30" for n in names]
    out += lines
    out.append("echo \"RES " + tag + " " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    return out


def deck_table(kind: str, corner: str, netlist: Path, ports: list[str],
               slews=None, loads=None) -> str:
    """7x7 table deck for one arc family.

    kind: ay_fall (A rise -> Y fall), ay_rise (A fall -> Y rise),
          en_rise / en_fall (EN rise, Y from Hi-Z to 1 / 0),
          dis_rise / dis_fall (EN fall, Y from 0 / 1 to Hi-Z, weak pull).
    """
    slews = slews or tech.SLEW_INDEX
    loads = loads or tech.LOAD_INDEX
    vdd = tech.CORNERS[corner]["vdd"]
    h = vdd / 2
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    net = _header(kind, corner, netlist, ports)
    y_out = None  # output direction for energy
    if kind in ("ay_fall", "ay_rise"):
        a_up = kind == "ay_fall"
        net += [f"VEN en 0 {vdd}", "VA a 0 pwl(0 0 1 0)"]
        src, edge = "va", ("rise" if a_up else "fall")
        y_out = "fall" if a_up else "rise"
        v0, v1 = (0.0, vdd) if a_up else (vdd, 0.0)
    elif kind in ("en_rise", "en_fall"):
        a = 0.0 if kind == "en_rise" else vdd
        net += [f"VA a 0 {a}", "VEN en 0 pwl(0 0 1 0)",
                f".ic v(y)={0.0 if kind == 'en_rise' else vdd}"]
        src, edge = "ven", "rise"
        y_out = "rise" if kind == "en_rise" else "fall"
        v0, v1 = 0.0, vdd
    elif kind in ("dis_rise", "dis_fall"):
        # dis_rise: Y 0 -> Z (A = 1), pull-up; dis_fall: Y 1 -> Z (A = 0), pull-down
        a = vdd if kind == "dis_rise" else 0.0
        rail = "vdd" if kind == "dis_rise" else "vss"
        net += [f"VA a 0 {a}", "VEN en 0 pwl(0 1 1 1)", f"RPULL y {rail} {R_PULL:g}"]
        src, edge = "ven", "fall"
        v0, v1 = vdd, 0.0
    else:
        raise ValueError(kind)
    net.append("CL y 0 1f")
    body = []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            pts, r = _ramp(v0, v1, T0, s)
            extra = 0.5 * R_PULL * c * 1e-12 if kind.startswith("dis") else 0.0
            tstop = _tstop(r, c, extra)
            body += [f"alter @{src}[pwl] = [ {_pwl(pts)} ]",
                     f"alter cl {c * 1e-12:.6g}",
                     f"tran {tstop / NPTS:.6g} {tstop:.6g}"]
            trig = f"trig v({'a' if src == 'va' else 'en'}) val={h:.6g} {edge}=1"
            if kind.startswith("dis"):
                sign = "+" if kind == "dis_rise" else "-"
                ydir = "rise" if kind == "dis_rise" else "fall"
                lines = [f"meas tran v0 find v(y) at={T0:.6g}",
                         f"let th = v0 {sign} {DIS_FRAC * vdd:.6g}",
                         f"meas tran d {trig} targ v(y) val=$&th {ydir}=1"]
                body += _meas_block(f"{i} {j}", lines, ["v0", "d"])
            else:
                a_, b_ = (lo, hi) if y_out == "rise" else (hi, lo)
                lines = [f"meas tran d {trig} targ v(y) val={h:.6g} {y_out}=1",
                         f"meas tran t trig v(y) val={a_:.6g} {y_out}=1 "
                         f"targ v(y) val={b_:.6g} {y_out}=1",
                         f"meas tran q integ i(vdd) from=0 to={tstop:.6g}",
                         f"meas tran yend find v(y) at={0.999 * tstop:.6g}"]
                body += _meas_block(f"{i} {j}", lines, ["d", "t", "q", "yend"])
    return "\n".join(net + _control(body)) + "\n"


def deck_leak(corner: str, netlist: Path, ports: list[str], cell: str = CELL,
              en_low: bool = False) -> str:
    """DC leakage in every state; en is 'enabled' (with en_low the pin is active low)."""
    vdd = tech.CORNERS[corner]["vdd"]
    net = _header("leak", corner, netlist, ports, cell)
    net += ["VA a 0 0", "VEN en 0 0", "VY y 0 0"]
    body = []
    for a in (0, 1):
        for en in (0, 1):
            ys = [1 - a] if en else [0, 1]
            v_en = (1 - en if en_low else en) * vdd
            for y in ys:
                body += [f"alter va dc = {a * vdd}", f"alter ven dc = {v_en}",
                         f"alter vy dc = {y * vdd}"]
                lines = ["op", f"let p = -({vdd}*i(vdd) + {a * vdd}*i(va) + "
                         f"{v_en}*i(ven) + {y * vdd}*i(vy))"]
                body += _meas_block(f"{a} {en} {y}", lines, ["p"])
    return "\n".join(net + _control(body, "gmin=1e-15 abstol=1e-16 reltol=1e-6")) + "\n"


def leakage(corner: str, netlist: Path, ports: list[str], cell: str = CELL,
            en_low: bool = False, job: str = "leak") -> dict:
    """{(a, enabled, y): pW} from one ngspice run in build/charlib/<corner>/<job>/."""
    out = {}
    deck = deck_leak(corner, netlist, ports, cell, en_low)
    for keys, v in map(_vals, ngspice(deck, run_dir(corner, job))):
        out[tuple(int(k) for k in keys)] = v["p"] * 1e12
    return out


def by_state(leak: dict) -> dict:
    """{(a, enabled): pW}: Hi-Z states are the mean of Y held at VSS and at VDD."""
    out = {}
    for (a, en, _y), p in leak.items():
        out.setdefault((a, en), []).append(p)
    return {k: sum(v) / len(v) for k, v in sorted(out.items())}


# The kit's sg13g2_einvn_2 on the same leakage bench: its CDL ports mapped onto our nodes
# (Z -> y, TE_B -> en, active low).  It gives the kit's Hi-Z leakage, which its Liberty
# omits, and checks the bench against the enabled states its Liberty does list.
KIT_NODES = {"z": "y", "te_b": "en"}


def kit_netlist(cell: str = KIT_CELL, out: Path | None = None) -> Path:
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


def kit_leakage(corner: str, netlist: Path | None = None) -> dict:
    """{(a, enabled, y): pW} of the kit's einvn_2 (or a netlist of it) on deck_leak."""
    netlist = netlist or kit_netlist()
    ports = subckt_ports(netlist, KIT_CELL, KIT_NODES)
    return leakage(corner, netlist, ports, KIT_CELL, en_low=True, job="kit_leak")


def deck_pins(corner: str, netlist: Path, ports: list[str]) -> str:
    """Input capacitances (mid slew/load) and input-pin (passive) energies."""
    vdd = tech.CORNERS[corner]["vdd"]
    net = _header("pins", corner, netlist, ports)
    net += ["VA a 0 pwl(0 0 1 0)", "VEN en 0 pwl(0 0 1 0)", "CL y 0 1f"]
    body = []

    def updown(src, other, other_v, s, cl, tag, up_first=True):
        pts1, r = _ramp(0.0, vdd, T0, s) if up_first else _ramp(vdd, 0.0, T0, s)
        t1 = _tstop(r, cl)
        v_a, v_b = (0.0, vdd) if up_first else (vdd, 0.0)
        pts = pts1 + [(t1, v_b), (t1 + r, v_a)]
        t2 = t1 + _tstop(r, cl) - T0
        nonlocal body
        body += [f"alter @{src}[pwl] = [ {_pwl(pts)} ]",
                 f"alter @{other}[pwl] = [ 0 {other_v:.6g} 1 {other_v:.6g} ]",
                 f"alter cl {cl * 1e-12:.6g}",
                 f"tran {t2 / NPTS:.6g} {t2:.6g}"]
        lines = [f"meas tran q1 integ i({src}) from=0 to={t1:.6g}",
                 f"meas tran q2 integ i({src}) from={t1:.6g} to={t2:.6g}",
                 f"meas tran e1 integ i(vdd) from=0 to={t1:.6g}",
                 f"meas tran e2 integ i(vdd) from={t1:.6g} to={t2:.6g}"]
        body += _meas_block(tag, lines, ["q1", "q2", "e1", "e2"])

    # capacitance: A with EN = 1 / 0; EN with A = 0 / 1; mid slew, mid load
    for en in (1, 0):
        updown("va", "ven", en * vdd, MID_SLEW, MID_LOAD, f"capA {en}")
    for a in (0, 1):
        updown("ven", "va", a * vdd, MID_SLEW, MID_LOAD, f"capEN {a}")
    # pin energies: A toggling while Hi-Z (EN = 0); EN toggling 1 -> 0 -> 1 with Y
    # keeping its level (no output transition), A = 0 and 1; smallest load
    for i, s in enumerate(tech.SLEW_INDEX):
        updown("va", "ven", 0.0, s, tech.LOAD_INDEX[0], f"pwrA {i}")
        for a in (0, 1):
            updown("ven", "va", a * vdd, s, tech.LOAD_INDEX[0], f"pwrEN {i} {a}",
                   up_first=False)
    return "\n".join(net + _control(body)) + "\n"


# --------------------------------------------------------------------------
# running
# --------------------------------------------------------------------------
def run_dir(corner: str, job: str) -> Path:
    d = tech.BUILD / "charlib" / corner / job
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.kit() / "libs.tech" / "ngspice" / ".spiceinit", d / ".spiceinit")
    return d


def ngspice(deck: str, folder: Path) -> list[list[str]]:
    """Run a deck in batch in its own folder; return the RES lines' fields."""
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(tech.pdk_root()), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                       capture_output=True, text=True)
    (folder / "ngspice.out").write_text(p.stdout + p.stderr)
    res = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("RES ")]
    if p.returncode != 0 or not res:
        raise RuntimeError(f"ngspice failed in {folder} (rc {p.returncode})")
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


def _job(args) -> tuple[str, str, object]:
    corner, job, netlist, ports = args
    netlist = Path(netlist)
    if job == "leak":
        return corner, job, leakage(corner, netlist, ports)
    d = run_dir(corner, job)
    vdd = tech.CORNERS[corner]["vdd"]
    if job == "pins":
        out = {}
        for keys, v in map(_vals, ngspice(deck_pins(corner, netlist, ports), d)):
            out[tuple(keys)] = dict(
                c1=abs(v["q1"]) / vdd * 1e12, c2=abs(v["q2"]) / vdd * 1e12,   # pF
                e1=-v["e1"] * vdd * 1e12, e2=-v["e2"] * vdd * 1e12)          # pJ
        return corner, job, out
    n, m = len(tech.SLEW_INDEX), len(tech.LOAD_INDEX)
    tab = {k: [[math.nan] * m for _ in range(n)] for k in ("d", "t", "e")}
    for keys, v in map(_vals, ngspice(deck_table(job, corner, netlist, ports), d)):
        i, j = int(keys[0]), int(keys[1])
        tab["d"][i][j] = v["d"] * 1e9
        if "t" in v:
            settled = v["yend"] > 0.98 * vdd if job.endswith("rise") else v["yend"] < 0.02 * vdd
            if not settled:
                raise RuntimeError(f"{corner} {job} {i},{j}: Y not settled ({v['yend']:.3g} V)")
            tab["t"][i][j] = v["t"] * 1e9
            e = -v["q"] * vdd * 1e12                                     # pJ
            if job in ("ay_rise", "en_rise"):
                e -= tech.LOAD_INDEX[j] * vdd * vdd                       # pF*V^2=pJ
            tab["e"][i][j] = e
    return corner, job, tab


TABLE_JOBS = ("ay_fall", "ay_rise", "en_rise", "en_fall", "dis_rise", "dis_fall")
ALL_JOBS = TABLE_JOBS + ("pins", "leak")


def characterize(netlist: Path, corners: list[str], jobs: int) -> dict:
    ports = subckt_ports(netlist)
    tasks = [(c, j, str(netlist), ports) for j in ALL_JOBS for c in corners]
    res: dict = {c: {} for c in corners}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        for corner, job, out in ex.map(_job, tasks):
            res[corner][job] = out
    return res


def simulate_point(netlist: Path, kind: str, corner: str, slew: float, load: float):
    """One table point (delay ns, transition ns) of a table kind, for re-checks."""
    ports = subckt_ports(netlist)
    d = run_dir(corner, f"check_{kind}")
    (fields,) = ngspice(deck_table(kind, corner, netlist, ports, [slew], [load]), d)
    _, v = _vals(fields)
    return v["d"] * 1e9, v.get("t", math.nan) * 1e9


# --------------------------------------------------------------------------
# Liberty writer (text, full precision)
# --------------------------------------------------------------------------
def _f(x: float) -> str:
    return f"{x:.6g}"


def _idx(xs) -> str:
    return '"' + ", ".join(_f(x) for x in xs) + '"'


def _table(name: str, template: str, values, ind: str, one_d=False) -> list[str]:
    out = [f"{ind}{name} ({template}) {{", f"{ind}  index_1 ({_idx(tech.SLEW_INDEX)});"]
    if one_d:
        out.append(f"{ind}  values ({_idx(values)});")
    else:
        out.append(f"{ind}  index_2 ({_idx(tech.LOAD_INDEX)});")
        rows = [f"{ind}    {_idx(r)}" for r in values]
        out.append(f"{ind}  values ( \\")
        out += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def summarize(res_corner: dict) -> dict:
    """Scalar figures of one corner from the raw results."""
    pins, leak = res_corner["pins"], res_corner["leak"]
    cap = {}
    for pin, states in (("A", ("1", "0")), ("EN", ("0", "1"))):
        r = [pins[(f"cap{pin}", s)]["c1"] for s in states]
        f = [pins[(f"cap{pin}", s)]["c2"] for s in states]
        cap[pin] = dict(rise=sum(r) / 2, fall=sum(f) / 2, rise_range=(min(r), max(r)),
                        fall_range=(min(f), max(f)))
        cap[pin]["cap"] = (cap[pin]["rise"] + cap[pin]["fall"]) / 2
    lk = by_state(leak)
    hiz = {k: v for k, v in leak.items() if k[1] == 0}
    n = len(tech.SLEW_INDEX)
    pin_pwr = {
        "A": ([pins[("pwrA", str(i))]["e1"] for i in range(n)],
              [pins[("pwrA", str(i))]["e2"] for i in range(n)]),
        # EN sequence is fall first (e1) then rise (e2); mean over A = 0, 1
        "EN": ([sum(pins[("pwrEN", str(i), a)]["e2"] for a in "01") / 2 for i in range(n)],
               [sum(pins[("pwrEN", str(i), a)]["e1"] for a in "01") / 2 for i in range(n)]),
    }
    return dict(cap=cap, leak=lk, leak_hiz_raw=hiz, pin_power=pin_pwr)


def write_liberty(corner: str, res_corner: dict, path: Path, width: float,
                  source: str) -> None:
    c = tech.CORNERS[corner]
    name = lib_name(corner)
    s = summarize(res_corner)
    L = [
        f"/* {name}: haburst cells, characterized by haburst.charlib (ngspice, models",
        f"   cornerMOSlv.lib {c['mos']}) from {source}.",
        "   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).",
        "   Load index = external load on Y (Y's own capacitance is in the tables).",
        f"   three_state_disable: {R_PULL / 1e3:g} kOhm pull to the opposite rail,",
        f"   delay EN 50% -> Y {DIS_FRAC * 100:g}% of VDD away from its level.",
        "   Hi-Z leakage: mean of Y held at VSS and at VDD. See docs/characterization.md. */",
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
    lk = s["leak"]
    L += [f"  cell ({CELL}) {{",
          f"    area : {_f(width * tech.ROW_H)};",
          f'    cell_footprint : "{CELL}";',
          f"    cell_leakage_power : {_f(sum(lk.values()) / 4)};"]
    for (a, en), p in sorted(lk.items()):
        when = ("A" if a else "!A") + "&" + ("EN" if en else "!EN")
        L += ["    leakage_power () {", f"      value : {_f(p)};",
              f'      when : "{when}";', "    }"]
    ind = "        "
    t = res_corner
    L += ["    pin (Y) {", '      direction : "output";', '      function : "!A";',
          '      three_state : "!EN";', f"      max_capacitance : {_f(tech.LOAD_INDEX[-1])};"]
    # (related pin, sense, type, result key, transitions = delays): a released output
    # has no slew of its own; OpenSTA wants transition tables, so (as the kit's
    # sg13g2_einvn cells do) the disable arc repeats its delays there.
    arcs = (("A", "negative_unate", "combinational", "ay", False),
            ("EN", "positive_unate", "three_state_enable", "en", False),
            ("EN", "negative_unate", "three_state_disable", "dis", True))
    for k, (rel, sense, ttype, key, repeat) in enumerate(arcs):
        L += (["      }"] if k else []) + [
            "      timing () {", f'        related_pin : "{rel}";',
            f"        timing_sense : {sense};", f"        timing_type : {ttype};"]
        for edge in ("rise", "fall"):
            r = t[f"{key}_{edge}"]
            L += _table(f"cell_{edge}", TEMPLATE_DELAY, r["d"], ind)
            L += _table(f"{edge}_transition", TEMPLATE_DELAY, r["d"] if repeat else r["t"], ind)
    L += ["      }", "      internal_power () {", '        related_pin : "A";']
    L += _table("rise_power", TEMPLATE_POWER, t["ay_rise"]["e"], ind)
    L += _table("fall_power", TEMPLATE_POWER, t["ay_fall"]["e"], ind)
    L += ["      }", "    }"]
    for pin in ("A", "EN"):
        cp = s["cap"][pin]
        rp, fp = s["pin_power"][pin]
        L += [f"    pin ({pin}) {{", '      direction : "input";',
              f"      max_transition : {_f(tech.SLEW_INDEX[-1])};",
              f"      capacitance : {_f(cp['cap'])};",
              f"      rise_capacitance : {_f(cp['rise'])};",
              f"      rise_capacitance_range ({_f(cp['rise_range'][0])}, {_f(cp['rise_range'][1])});",
              f"      fall_capacitance : {_f(cp['fall'])};",
              f"      fall_capacitance_range ({_f(cp['fall_range'][0])}, {_f(cp['fall_range'][1])});",
              "      internal_power () {"]
        L += _table("rise_power", TEMPLATE_PIN, rp, ind, one_d=True)
        L += _table("fall_power", TEMPLATE_PIN, fp, ind, one_d=True)
        L += ["      }", "    }"]
    L += ["  }", "}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def lib_path(out: Path, corner: str) -> Path:
    return Path(out) / f"{lib_name(corner)}.lib"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.charlib", description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--corner", choices=list(tech.CORNERS) + ["all"], default="all")
    ap.add_argument("--out", type=Path, default=tech.ROOT / "lib")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--width", type=float, default=None, help="cell width, um")
    ap.add_argument("--no-check", action="store_true", help="skip the read-check")
    a = ap.parse_args(argv)
    tech.kit()
    netlist = a.netlist or default_netlist()
    corners = list(tech.CORNERS) if a.corner == "all" else [a.corner]
    width = cell_width(a.width)
    t0 = time.monotonic()
    res = characterize(netlist, corners, a.jobs)
    for c in corners:
        p = lib_path(a.out, c)
        write_liberty(c, res[c], p, width, netlist.name)
        if not a.no_check:
            from haburst import libread
            libread.check(p)
            libread.check_sta(p)
        print(f"wrote {p}")
    print(f"characterized {', '.join(corners)} from {netlist} in "
          f"{time.monotonic() - t0:.1f} s with --jobs {a.jobs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
