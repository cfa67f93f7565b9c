"""The bridge bench's numbers, its stimulus and its decks (haburst.bridge describes the
bench; this module writes what ngspice runs, nothing here runs it).

Numerics (docs/switch_row.md, "Numerics, cost and the accuracy reference"): the
operating points (dc, pause, drift) at OP_OPTS, the transient with ngspice's own step
control at TRAN_OPTS and a maximum step TRAN_TMAX_NS; KLU for the jobs in KLU_JOBS,
ngspice's default solver (Sparse 1.3) for the pause, whose figures sit at the round-off
floor of the solve.  With reference=True every deck is the same circuit and stimulus at
the accuracy reference's numerics (REF_*), solved with the default solver.
"""
from __future__ import annotations

import re
from pathlib import Path

from haburst import tech

# --------------------------------------------------------------------------
# the bench's numbers
# --------------------------------------------------------------------------
CORNERS = {   # name: model section of cornerMOSlv.lib, temperature (C), VDD, Liberty corner
    "tt25": dict(mos="mos_tt", temp=25.0, vdd=1.20, lib="typ"),
    "ss125": dict(mos="mos_ss", temp=125.0, vdd=1.08, lib="slow"),
    "ff-40": dict(mos="mos_ff", temp=-40.0, vdd=1.32, lib="fast"),
    "ss-40": dict(mos="mos_ss", temp=-40.0, vdd=1.08, lib="slow"),
    "ff125": dict(mos="mos_ff", temp=125.0, vdd=1.32, lib="fast"),
    "tt125": dict(mos="mos_tt", temp=125.0, vdd=1.20, lib="typ"),
}
DEFAULT_CORNERS = ("tt25", "ss125", "ff-40", "ss-40", "ff125")
PAUSE_EXTRA = ("tt125",)                     # added to the default set for the pause
KINDS = ("dc", "tran", "pause", "drift")

VS = tech.VS                                 # 0.40 V
R_LOAD = 100.0                               # ohm, OUTP to OUTN
R_ALT = 110.0                                # ohm, the second termination (Zdiff)
TARGET_MV = 200.0
STEP_MAX_PCT = 4.0                           # of the target
BEST_MAX_PCT = 2.0                           # of the target
REF_035_PCT = 5.0                            # the 0.35 um design's amplitude error (comparison)
REF_035_DRIFT_PCT = 16.0                     # the 0.35 um design's drift, 0 to 80 C
PAUSE_V_MAX = 1e-3                           # V: |V(OUTx) - VS|
PAUSE_I_MAX = 1e-12                          # A: |I| through the 100 ohm
DRIFT_CORNER = "tt25"
DRIFT_TEMPS = (-40.0, -20.0, 0.0, 25.0, 50.0, 80.0, 100.0, 125.0)

UPPER_DRIVER = "sg13g2_einvn_8"              # drives G1, G2
LOWER_DRIVER = "sg13g2_einvn_4"              # drives D1, D2
DRIVER_SLEW_NS = 0.1                         # the drivers' input slew
CHIP_NS = 1.0                                # 500 Mb/s Manchester
SETTLE_BITS = (1, 0)
MEAS_BITS = (1, 1, 0, 0)
SAMPLE_BEFORE_NS = 0.1
CODE_EDGE_NS = 0.001

# --------------------------------------------------------------------------
# numerics, and the accuracy reference's (docs/switch_row.md)
# --------------------------------------------------------------------------
OP_OPTS = "reltol=1e-6 abstol=1e-15 gmin=1e-15"        # dc, pause, drift
TRAN_OPTS = "reltol=1e-3"     # ngspice's step control (local truncation error, trtol 7,
                              # chgtol 1e-14; reltol at ngspice's default: 1e-4 took 27 %
                              # more Newton iterations for the same figures) under
TRAN_TMAX_NS = 0.025          # the maximum step: at ss -40 C the outputs' common mode
                              # settles slowly after each chip edge and 60 uV of it is left
                              # in the difference at the chip's end; a 50 ps step missed
                              # 10 uV of that, 25 ps misses 2.3 uV
KLU_JOBS = ("dc", "tran", "drift")    # KLU: the same figures, a third of Sparse's
                                      # factoring time; the pause keeps ngspice's
                                      # default Sparse 1.3 (round-off floor)
REF_OP_OPTS = "reltol=1e-7 abstol=1e-15 gmin=1e-15"     # the tightest at which every op
                              # converges without gmin or source stepping
REF_TRAN_OPTS = "chgtol=1e-18 trtol=1 reltol=1e-5"     # a far tighter step control
FORCED_STEP_BEFORE_NS = 0.05  # the bench's maximum step before issue 16
REF_TRAN_TMAX_NS = FORCED_STEP_BEFORE_NS / 4            # 4x finer than that, 2x the method's

DATA_NETS = ("G1", "G2", "D1", "D2")
NEEDED = ("D1", "D2", "G1", "G2", "PAUSE", "PAUSE_B", "OUTP", "OUTN", "VS", "GR", "VDD", "VSS")


# --------------------------------------------------------------------------
# the row and its netlists
# --------------------------------------------------------------------------
def row_name() -> str:
    """The bridge's row: haburst.cells.rows.ROWS[0]."""
    from haburst.cells import rows
    if not rows.ROWS:
        raise SystemExit("haburst.bridge: no row is described (haburst/cells/rows/hb_*.py)")
    return rows.ROWS[0]


def row_cdl(row: str | None = None) -> Path:
    return tech.ROOT / "cdl" / f"{row or row_name()}.cdl"


def row_pins(row: str | None = None) -> list[str]:
    """The row's pins, from the .SUBCKT line of its CDL."""
    from haburst.lvs import subckt_pins
    row = row or row_name()
    pins = subckt_pins(row_cdl(row).read_text(), row)
    miss = [p for p in NEEDED if p not in pins]
    if miss or not code_pins(pins):
        raise SystemExit(f"{row_cdl(row)}: the row lacks {miss or 'code pins C1..'}")
    return pins


def code_pins(pins) -> list[str]:
    """C1..Cn in thermometer order."""
    return sorted((p for p in pins if re.fullmatch(r"C\d+", p)), key=lambda p: int(p[1:]))


def inline(cdl: Path) -> list[str]:
    """The CDL's lines with every .INCLUDE replaced by the included file, each once
    (haburst.lvs.resolve_includes); a missing include is a one-line error."""
    from haburst.lvs import resolve_includes
    try:
        return resolve_includes(cdl).splitlines()
    except FileNotFoundError as e:
        raise SystemExit(str(e))


def schematic_netlist(row: str | None = None) -> Path:
    """X-form netlist of the row's CDL, its includes inlined: build/bridge/ROW.sch.spice."""
    from haburst.charlib import _write_xform
    row = row or row_name()
    return _write_xform(inline(row_cdl(row)), tech.BUILD / "bridge" / f"{row}.sch.spice")


def gate_loads(corner: str, row: str | None = None) -> dict[str, dict[str, float]]:
    """{net: {"rise": pF, "fall": pF}} for G1, G2, D1, D2: the pin capacitances (committed
    Liberty of the corner's process) of every row instance that connects the net."""
    from haburst import charlib, libread
    from haburst.cells import rows
    from haburst.row import net_pin_caps
    spec = rows.spec(row or row_name())
    tc = {"typ": "typ", "slow": "slow", "fast": "fast"}[CORNERS[corner]["lib"]]
    lib = libread.load(charlib.lib_path(tech.ROOT / "lib", tc))
    caps = {e: net_pin_caps(spec, lib, f"{e}_capacitance") for e in ("rise", "fall")}
    return {n: {e: caps[e].get(n, 0.0) for e in caps} for n in DATA_NETS}


def _kit_thresholds(tc: str) -> dict[str, float]:
    from haburst import libread
    text = libread.kit_lib(tc).read_text()[:20000]
    out = {}
    for k in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        m = re.search(rf"\b{k}\s*:\s*([\d.]+)", text)
        if not m:
            raise SystemExit(f"{libread.kit_lib(tc)}: no {k}")
        out[k] = float(m.group(1))
    return out


def edges(corner: str, row: str | None = None) -> dict[str, dict[str, float]]:
    """{net: {rise/fall: full-swing ramp (ns), rise/fall_tr: 20-80 % transition (ns),
    load_rise/fall: external load (pF)}} of the ideal gate drivers."""
    from haburst import libread
    tc = CORNERS[corner]["lib"]
    th = _kit_thresholds(tc)
    loads = gate_loads(corner, row)
    out = {}
    for net in DATA_NETS:
        drv = UPPER_DRIVER if net.startswith("G") else LOWER_DRIVER
        cell = libread.kit_cell(tc, drv)
        z = cell.get_group("pin", "Z")
        arc = libread.arc(cell, "Z", "A", "combinational")
        d = {}
        for e in ("rise", "fall"):
            cl = loads[net][e] + libread.attr(z, f"{e}_capacitance")
            tr = libread.lookup(arc.get_group(f"{e}_transition"), DRIVER_SLEW_NS, cl)
            span = th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"]
            d[e] = tr * 100.0 / span
            d[f"{e}_tr"] = tr
            d[f"load_{e}"] = loads[net][e]
        d["driver"] = drv
        out[net] = d
    return out


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------
def _node(p: str) -> str:
    return "n_" + p.lower()


def _src(p: str) -> str:
    return "v" + p.lower()


def header(netlist: Path, subckt: str, corner: str, pins: list[str],
           driven: dict[str, str], title: str) -> list[str]:
    """Models, the netlist, the sources of the driven pins (value strings), the load and
    the instance with its nodes in the order of the netlist's .subckt line."""
    from haburst.charlib import subckt_ports
    c = CORNERS[corner]
    ports = subckt_ports(netlist, subckt)
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in pins):
        raise SystemExit(f"{netlist}: .subckt {subckt} has ports {' '.join(ports)}; the row "
                         f"declares {' '.join(pins)}")
    L = [f"* haburst bridge {title} {corner}", f".lib cornerMOSlv.lib {c['mos']}",
         f".include \"{Path(netlist).resolve()}\"", f".temp {c['temp']}"]
    L += [f"{_src(p)} {_node(p)} 0 {driven[p]}" for p in pins if p in driven]
    L += [f"rl {_node('OUTP')} n_rl {R_LOAD}", f"vrl n_rl {_node('OUTN')} 0"]
    L.append(f"xdut {' '.join(_node(p) for p in ports)} {subckt}")
    return L


def _rails(pins: list[str], vdd: float) -> dict[str, str]:
    return {"VDD": f"{vdd}", "VSS": "0", "VS": f"{VS}", "GR": "0"}


def _data_levels(d: str, vdd: float) -> dict[str, float]:
    on = ("G1", "D2") if d == "p" else ("G2", "D1")
    return {n: (vdd if n in on else 0.0) for n in DATA_NETS}


def numerics(job: str, reference: bool = False) -> list[str]:
    """The .control lines that set a job's numerics: one thread, its options, its solver."""
    opts = (REF_TRAN_OPTS if job == "tran" else REF_OP_OPTS) if reference else \
        (TRAN_OPTS if job == "tran" else OP_OPTS)
    out = ["set num_threads=1", f"option {opts}"]
    if job in KLU_JOBS and not reference:
        out.append("option klu")
    return out


def tran_line(tstop_ns: float, reference: bool = False) -> str:
    tmax = REF_TRAN_TMAX_NS if reference else TRAN_TMAX_NS
    return f"tran {tmax:.6g}n {tstop_ns:.6g}n 0 {tmax:.6g}n"


def deck_dc(netlist, subckt, corner, pins, reference: bool = False) -> str:
    vdd = CORNERS[corner]["vdd"]
    codes = code_pins(pins)
    driven = _rails(pins, vdd)
    driven.update({"PAUSE": "0", "PAUSE_B": f"{vdd}"})
    driven.update({p: "0" for p in codes + list(DATA_NETS)})
    L = header(netlist, subckt, corner, pins, driven, "dc")
    L += [".control"] + numerics("dc", reference)
    for d in ("p", "n"):
        L += [f"alter {_src(n)} dc = {v:.6g}" for n, v in _data_levels(d, vdd).items()]
        for k in range(len(codes) + 1):
            L += [f"alter {_src(c)} dc = {vdd if i < k else 0:.6g}" for i, c in enumerate(codes)]
            L += ["op", f"let a = v({_node('OUTP')}) - v({_node('OUTN')})",
                  f"echo \"RES {d} {k} $&a $&i({_src('VS')}) $&i(vrl)\""]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def manchester(n_windows: int) -> list[str]:
    """The chip states ("p"/"n") of the whole transient: per window the settle bits then
    the measured bits, bit 1 = p n, bit 0 = n p."""
    out = []
    for _ in range(n_windows):
        for b in SETTLE_BITS + MEAS_BITS:
            out += ["p", "n"] if b else ["n", "p"]
    return out


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def gate_pwl(net: str, chips: list[str], vdd: float, edge: dict[str, float]) -> list:
    """(t ns, V) of a gate net: high in the chips that turn it on, each ramp starting at
    the chip edge and lasting the full-swing time of its edge."""
    lv = [(_data_levels(c, vdd)[net]) for c in chips]
    pts = [(0.0, lv[0])]
    for i in range(1, len(chips)):
        if lv[i] != lv[i - 1]:
            t = i * CHIP_NS
            dur = edge["rise" if lv[i] > lv[i - 1] else "fall"]
            pts += [(t, lv[i - 1]), (t + dur, lv[i])]
    pts.append((len(chips) * CHIP_NS, lv[-1]))
    return pts


def window_chips() -> int:
    return 2 * len(SETTLE_BITS + MEAS_BITS)


def sample_times(n_codes: int) -> list[tuple[int, int, str, float]]:
    """(code, chip index, state, t ns) of every measured sample."""
    chips = manchester(n_codes)
    w = window_chips()
    out = []
    for k in range(n_codes):
        for j in range(2 * len(SETTLE_BITS), w):
            i = k * w + j
            out.append((k, i, chips[i], (i + 1) * CHIP_NS - SAMPLE_BEFORE_NS))
    return out


def deck_tran(netlist, subckt, corner, pins, edge, reference: bool = False) -> str:
    vdd = CORNERS[corner]["vdd"]
    codes = code_pins(pins)
    n = len(codes) + 1
    chips = manchester(n)
    w = window_chips() * CHIP_NS
    driven = _rails(pins, vdd)
    driven.update({"PAUSE": "0", "PAUSE_B": f"{vdd}"})
    for i, c in enumerate(codes):
        t = (i + 1) * w
        driven[c] = _pwl([(0, 0), (t, 0), (t + CODE_EDGE_NS, vdd)])
    for net in DATA_NETS:
        driven[net] = _pwl(gate_pwl(net, chips, vdd, edge[net]))
    L = header(netlist, subckt, corner, pins, driven, "tran")
    tstop = len(chips) * CHIP_NS
    L += [".control"] + numerics("tran", reference) + [tran_line(tstop, reference),
          f"let vd = v({_node('OUTP')}) - v({_node('OUTN')})",
          "set wr_singlescale", "wrdata tran.dat vd",
          "echo \"RES tran done\"", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def deck_pause(netlist, subckt, corner, pins, reference: bool = False) -> str:
    vdd = CORNERS[corner]["vdd"]
    driven = _rails(pins, vdd)
    driven.update({"PAUSE": f"{vdd}", "PAUSE_B": "0"})
    driven.update({c: f"{vdd}" for c in code_pins(pins)})     # G1 G2 D1 D2: no source
    L = header(netlist, subckt, corner, pins, driven, "pause")
    L += [".control"] + numerics("pause", reference) + [
          "op", f"let dp = v({_node('OUTP')}) - v({_node('VS')})",
          f"let dn = v({_node('OUTN')}) - v({_node('VS')})",
          "echo \"RES pause $&dp $&dn $&i(vrl) $&i(vvs) $&i(vvdd) "
          + " ".join(f"$&v({_node(n)})" for n in DATA_NETS) + "\"",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def deck_drift(netlist, subckt, pins, code: int, temps=DRIFT_TEMPS,
               reference: bool = False) -> str:
    corner = DRIFT_CORNER
    vdd = CORNERS[corner]["vdd"]
    codes = code_pins(pins)
    driven = _rails(pins, vdd)
    driven.update({"PAUSE": "0", "PAUSE_B": f"{vdd}"})
    driven.update({c: f"{vdd if i < code else 0}" for i, c in enumerate(codes)})
    driven.update({n: f"{v}" for n, v in _data_levels("p", vdd).items()})
    L = header(netlist, subckt, corner, pins, driven, "drift")
    L += [".control"] + numerics("drift", reference)
    for temp in temps:
        L.append(f"option temp={temp:g}")
        for r in (R_LOAD, R_ALT):
            L += [f"alter rl = {r:g}", "op",
                  f"let a = v({_node('OUTP')}) - v({_node('OUTN')})",
                  f"echo \"RES {temp:g} {r:g} $&a\""]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"
