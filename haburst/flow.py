"""ORFS block flow and sign-off of the routed hb_block (flow/).

    python3 -m haburst.flow run    # ORFS: synth .. final GDS   (build/flow/)
    python3 -m haburst.flow drc    # kit DRC (run_drc.py, full deck, no density)
    python3 -m haburst.flow lvs    # kit LVS (run_lvs.py, deep) + own pin check
    python3 -m haburst.flow sta    # OpenSTA through every pin of every haburst instance
    python3 -m haburst.flow all    # all four, timed; exit 1 unless all clean
    python3 -m haburst.flow block  # write the block's Verilog only

The block (build/flow/block.v, written from the cell list by block_verilog()) holds
INSTANCES of every haburst cell, each input driven by a kit flop and each output
captured by one.

Verdicts never rest on an exit code: DRC counts <item> elements in every
.lyrdb the run wrote, LVS reads the comparison lines of the log (run_lvs.py
exits 0 on a failed compare) and checks the top-level pin lists itself.

`run` needs every cell's files (build/cells, lib/, cdl/; `status` lists any
that are missing) and stops with their names if one is absent.
"""
from __future__ import annotations

import argparse
import contextlib
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from haburst import cells, drc, lvs, tech

FLOW_DIR = tech.ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
TOP = "hb_block"
PLATFORM = "ihp-sg13g2"
INSTANCES = 2                 # of each haburst cell
FLOP = "sg13g2_dfrbp_1"
SUMMARY = tech.ROOT / "reports" / "block_sta.txt"


def block_v() -> Path:
    return Path(os.environ.get("HB_BLOCK_V") or tech.BUILD / "flow" / "block.v")


def block_cells() -> list[str]:
    """The cells the block holds: every logic cell of the list.  The switch cells join
    it with the switch row (an abutted row on its own straps, the next step); until then
    GAPS names them (haburst.gaps)."""
    return [c for c in cells.CELLS if not cells.spec(c).is_switch]


def block_verilog() -> str:
    """hb_block: INSTANCES of every logic cell of the list between kit flops."""
    ins, outs, body = [], [], []
    for cell in block_cells():
        spec = cells.spec(cell)
        for k in range(INSTANCES):
            inst = f"u_{cell}_{k}"
            conn = []
            for p in spec.signal_pins:
                net = f"{inst}_{p}"
                if p in spec.inputs:
                    i = len(ins)
                    ins.append(net)
                    body.append(f"  {FLOP} u_fi{i} (.CLK(clk), .D(din[{i}]), .RESET_B(rst_n), "
                                f".Q({net}), .Q_N(qn_i{i}));")
                else:
                    i = len(outs)
                    outs.append(net)
                    body.append(f"  {FLOP} u_fo{i} (.CLK(clk), .D({net}), .RESET_B(rst_n), "
                                f".Q(q[{i}]), .Q_N(qn_o{i}));")
                conn.append(f".{p}({net})")
            body.append(f"  {cell} {inst} ({', '.join(conn)});")
    head = ["// hb_block: written by haburst.flow from the cell list; do not edit.",
            f"// {INSTANCES} instances of every haburst cell; each input is driven by a kit flop",
            "// and each output captured by one, so STA sees a path through every pin.",
            "module hb_block (",
            "  input  wire clk,", "  input  wire rst_n,",
            f"  input  wire [{len(ins) - 1}:0] din,",
            f"  output wire [{len(outs) - 1}:0] q", ");",
            "  wire " + ", ".join(ins + outs) + ";",
            "  wire " + ", ".join([f"qn_i{i}" for i in range(len(ins))] +
                                  [f"qn_o{i}" for i in range(len(outs))]) + ";"]
    return "\n".join(head + body + ["endmodule"]) + "\n"


def write_block() -> Path:
    p = block_v()
    p.parent.mkdir(parents=True, exist_ok=True)
    text = block_verilog()
    if not p.exists() or p.read_text() != text:
        p.write_text(text)
    return p


# --------------------------------------------------------------------------
# paths
# --------------------------------------------------------------------------
def work_home() -> Path:
    """ORFS WORK_HOME; HB_FLOW_WORK overrides it (e.g. for a second, parallel run)."""
    if os.environ.get("HB_FLOW_WORK"):
        return Path(os.environ["HB_FLOW_WORK"]) / "block"
    return tech.BUILD / "flow" / "block"


@contextlib.contextmanager
def locked():
    """One run at a time per WORK_HOME: a second one waits instead of
    deleting the results the first one is about to sign off."""
    wh = work_home()
    wh.mkdir(parents=True, exist_ok=True)
    with open(wh / ".lock", "w") as fh:
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"waiting for another haburst.flow run in {wh}", flush=True)
            fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def results() -> Path:
    return work_home() / "results" / PLATFORM / TOP / "base"


def signoff_dir() -> Path:
    return work_home() / "signoff"


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def cell_files() -> dict[str, list[Path]]:
    """Files of every cell of the list that the block needs."""
    from haburst.charlib import lib_path
    b = tech.BUILD / "cells"
    return {
        "lef": [b / f"{c}.lef" for c in block_cells()],
        "gds": [b / f"{c}.gds" for c in block_cells()],
        "lib": [lib_path(lib_dir(), k) for k in tech.CORNERS],
        "cdl": [tech.ROOT / "cdl" / f"{c}.cdl" for c in block_cells()],
    }


def lib_dir() -> Path:
    """haburst Liberty directory; HB_LIB_DIR overrides it (development only,
    passed on to config.mk too). The committed STA summary is written only
    for the default lib/."""
    return Path(os.environ.get("HB_LIB_DIR", tech.ROOT / "lib"))


def missing_cell_files() -> list[Path]:
    return [p for ps in cell_files().values() for p in ps if not p.is_file()]


def kit_cdl() -> Path:
    return tech.stdcell() / "cdl" / "sg13g2_stdcell.cdl"


def kit_typ_lib() -> Path:
    return tech.stdcell() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def num_cores() -> str:
    return os.environ.get("HB_NUM_CORES") or os.environ.get("NUM_CORES") or "2"


# --------------------------------------------------------------------------
# verdict parsers (pure: tested on known-bad text)
# --------------------------------------------------------------------------
def verilog_ports(text: str, module: str = TOP) -> list[str]:
    """Bit-blasted port names of a module header in ANSI style."""
    m = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    if not m:
        raise KeyError(f"module {module} not found")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    ports = []
    for decl in body.split(","):
        d = re.match(r"\s*(?:input|output|inout)\s+(?:wire\s+|reg\s+)?"
                     r"(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*$", decl)
        if not d:
            raise ValueError(f"cannot read port declaration {decl!r}")
        msb, lsb, name = d.groups()
        if msb is None:
            ports.append(name)
        else:
            lo, hi = sorted((int(msb), int(lsb)))
            ports += [f"{name}[{i}]" for i in range(lo, hi + 1)]
    return ports


def pin_check(expected: list[str], schematic: list[str],
              layout: list[str]) -> list[str]:
    """Problems with the top-level pins; empty when all three lists agree."""
    problems = []
    exp, sch, lay = set(expected), set(schematic), set(layout)
    for label, got in (("schematic CDL", sch), ("extracted layout", lay)):
        if got - exp:
            problems.append(f"{label} has extra pins: {sorted(got - exp)}")
        if exp - got:
            problems.append(f"{label} lacks pins: {sorted(exp - got)}")
    for label, lst in (("schematic CDL", schematic), ("extracted layout", layout)):
        dup = sorted({p for p in lst if lst.count(p) > 1})
        if dup:
            problems.append(f"{label} repeats pins: {dup}")
    return problems


# --------------------------------------------------------------------------
# steps
# --------------------------------------------------------------------------
def _run(cmd: list[str], log: Path, cwd: Path | None = None,
         env: dict | None = None) -> int:
    log.parent.mkdir(parents=True, exist_ok=True)
    print("+", " ".join(str(c) for c in cmd), f"> {log}", flush=True)
    with open(log, "w") as fh:
        return subprocess.run([str(c) for c in cmd], stdout=fh,
                              stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def run_flow(fresh: bool = True) -> tuple[bool, float]:
    tech.kit()
    wh = work_home()
    missing = missing_cell_files()
    if missing:
        raise SystemExit("missing cell files (build them with `make cells` or "
                         "`python3 -m haburst.magic`): " + ", ".join(map(str, missing)))
    if fresh:
        for sub in ("results", "logs", "objects", "reports", "signoff"):
            shutil.rmtree(wh / sub, ignore_errors=True)
    wh.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=num_cores())
    files = cell_files()
    cmd = ["make", "-f", flow_home() / "Makefile", f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={wh}",
           f"HB_LIB_DIR={lib_dir()}",
           f"HB_BLOCK_V={write_block()}",
           f"HB_LEFS={' '.join(map(str, files['lef']))}",
           f"HB_GDS={' '.join(map(str, files['gds']))}",
           f"NUM_CORES={num_cores()}", "finish"]
    t0 = time.monotonic()
    rc = _run(cmd, wh / "make.log", env=env)
    dt = time.monotonic() - t0
    gds = results() / "6_final.gds"
    ok = rc == 0 and gds.is_file()
    if ok:
        # every hand instance must have survived to the routed netlist
        v = (results() / "6_final.v").read_text()
        for cell in block_cells():
            pat = rf"^\s*{cell}\s+u_{cell}_\d+\b"
            n = len(re.findall(pat, v, re.M))
            want = len(re.findall(pat, block_v().read_text(), re.M))
            if n != want or not want:
                print(f"FLOW: {n} of {want} {cell} instances in 6_final.v")
                ok = False
    print(f"FLOW: {'OK' if ok else 'FAILED'} rc={rc} in {dt:.1f} s (log {wh/'make.log'})")
    return ok, dt


def run_drc() -> tuple[int, dict[str, int], float]:
    """The kit DRC on the merged GDS: (violations, per rule, seconds); the count is of
    <item>s over its lyrdb files, -1 when no complete report was written."""
    t0 = time.monotonic()
    try:
        total, per, cmd = drc.run(results() / "6_final.gds", TOP, signoff_dir() / "drc",
                                  int(num_cores()))
    except RuntimeError as e:          # no or truncated report: a failed run
        total, per, cmd = -1, {}, str(e)
    dt = time.monotonic() - t0
    clean = total == 0
    print(f"DRC: {'CLEAN' if clean else 'FAILED'}: {total} violations {per} ({cmd}, {dt:.1f} s)")
    return total, per, dt


def write_cdl() -> Path:
    """Block CDL from the final odb (fillers included), kit + haburst CDL prepended."""
    d = signoff_dir() / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    masters = [kit_cdl()] + cell_files()["cdl"]
    block = d / f"{TOP}_block.cdl"
    tcl = d / "write_cdl.tcl"
    tcl.write_text(
        f"read_db {{{results() / '6_final.odb'}}}\n"
        f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} "
        f"{{{block}}}\nexit\n")
    rc = _run(["openroad", "-no_init", "-exit", tcl], d / "write_cdl.log")
    if rc or not block.is_file():
        raise SystemExit(f"write_cdl failed (see {d / 'write_cdl.log'})")
    full = d / f"{TOP}.cdl"
    full.write_text("".join(p.read_text() + "\n" for p in masters + [block]))
    return full


@dataclass
class LvsVerdict:
    compare: bool
    pin_problems: list[str]

    @property
    def clean(self) -> bool:
        return self.compare and not self.pin_problems


def run_lvs() -> tuple[LvsVerdict, float]:
    k = tech.kit()
    t0 = time.monotonic()
    cdl = write_cdl()
    run_dir = signoff_dir() / "lvs" / "run"
    shutil.rmtree(run_dir, ignore_errors=True)
    log = signoff_dir() / "lvs.log"
    cmd = [tech.kit_python(), k / "libs.tech/klayout/tech/lvs/run_lvs.py",
           f"--layout={results() / '6_final.gds'}", f"--netlist={cdl}",
           f"--topcell={TOP}", "--run_mode=deep", f"--run_dir={run_dir}"]
    rc = _run(cmd, log)
    dt = time.monotonic() - t0
    text = log.read_text(errors="replace")
    for extra in run_dir.glob("*.log"):
        text += "\n" + extra.read_text(errors="replace")
    compare, _ = lvs.klayout_verdict(text)
    expected = verilog_ports(block_v().read_text()) + ["VDD", "VSS"]
    try:
        sch = lvs.subckt_pins(cdl.read_text(), TOP)
        ext = next(run_dir.glob("*_extracted.cir"))
        lay = lvs.subckt_pins(ext.read_text(), TOP)
        problems = pin_check(expected, sch, lay)
    except (KeyError, StopIteration) as e:
        problems = [f"pin lists unreadable: {e}"]
    v = LvsVerdict(compare, problems)
    print(f"LVS: {'CLEAN' if v.clean else 'FAILED'}: compare "
          f"{'match' if compare else 'MISMATCH'}, pins "
          f"{'ok (%d)' % len(expected) if not problems else problems} "
          f"(exit {rc}, {dt:.1f} s)")
    return v, dt


_STA_TCL = """\
read_liberty {{{kit_lib}}}
{hb_lib}
read_verilog {{{netlist}}}
link_design {top}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set rpt [open {{{report}}} w]
set sum [open {{{summary}}} w]
puts $rpt "hb_block routed, typ corner, SPEF from the flow"
puts $sum "hb_block (routed, SPEF, typ 1.20 V 25 C): paths through each pin of each haburst instance"
puts $sum "liberty: {libnames}; SDC: 6_final.sdc (propagated clocks)"
puts $sum [format "%-22s %-4s %10s %10s  %s" pin kind slack_ns arrival_ns endpoint]
set pins_of [dict create {pins_of}]
set insts {{}}
foreach c [get_cells {{u_hb_*}}] {{ lappend insts [get_full_name $c] }}
if {{[llength $insts] != {n_insts}}} {{ puts $sum "INSTANCES [llength $insts] of {n_insts}: NO PATH" }}
foreach inst [lsort -dictionary $insts] {{
  set ref [get_property [get_cells $inst] ref_name]
  foreach pin [dict get $pins_of $ref] {{
    set p [get_pins $inst/$pin]
    foreach kind {{max min}} {{
      puts $rpt "\\n===== $inst/$pin ($kind) ====="
      set ends [find_timing_paths -through $p -path_delay $kind -group_path_count 1]
      if {{[llength $ends] == 0}} {{
        puts $rpt "no path"
        puts $sum [format "%-22s %-4s %10s %10s  %s" $inst/$pin $kind - - "NO PATH"]
        continue
      }}
      set e [lindex $ends 0]
      set slack [$e slack]
      set arr [[$e path] arrival]
      puts $sum [format "%-22s %-4s %10.3f %10.3f  %s" $inst/$pin $kind \\
        [sta::time_sta_ui $slack] [sta::time_sta_ui $arr] [get_full_name [[$e vertex] pin]]]
      close $rpt
      report_checks -through $p -path_delay $kind -fields {{slew cap input_pins}} \\
        -digits 3 >> {{{report}}}
      set rpt [open {{{report}}} a]
    }}
  }}
}}
puts $sum [format "worst setup slack %.3f ns, worst hold slack %.3f ns" \\
  [sta::time_sta_ui [sta::worst_slack_cmd max]] [sta::time_sta_ui [sta::worst_slack_cmd min]]]
close $sum
close $rpt
report_checks -path_delay min_max -digits 3 >> {{{report}}}
exit
"""


def _parse_sta_summary(text: str) -> tuple[bool, list[str]]:
    bad = []
    for line in text.splitlines():
        tok = line.split()
        if "NO PATH" in line:
            bad.append(line)
        elif len(tok) >= 4 and tok[1] in ("max", "min") and "/" in tok[0]:
            try:
                if float(tok[2]) < 0:
                    bad.append(line)
            except ValueError:
                bad.append(line)
    return not bad, bad


def run_sta() -> tuple[bool, float]:
    tech.kit()
    d = signoff_dir() / "sta"
    d.mkdir(parents=True, exist_ok=True)
    r = results()
    report = d / "block_sta.rpt"
    summary = d / "block_sta_summary.txt"
    from haburst.charlib import lib_path
    typ = lib_path(lib_dir(), "typ")
    hb_lib = f"read_liberty {{{typ}}}"
    pins_of = " ".join(f"{c} {{{' '.join(cells.spec(c).signal_pins)}}}" for c in block_cells())
    tcl = d / "sta.tcl"
    tcl.write_text(_STA_TCL.format(
        kit_lib=kit_typ_lib(), hb_lib=hb_lib, netlist=r / "6_final.v", top=TOP,
        sdc=r / "6_final.sdc", spef=r / "6_final.spef", report=report,
        summary=summary, pins_of=pins_of, n_insts=INSTANCES * len(block_cells()),
        libnames=", ".join([kit_typ_lib().name, typ.name])))
    report.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)
    t0 = time.monotonic()
    rc = _run(["sta", "-no_init", "-no_splash", "-exit", tcl], d / "sta.log")
    dt = time.monotonic() - t0
    if rc or not summary.is_file():
        print(f"STA: FAILED to run (exit {rc}, see {d / 'sta.log'})")
        return False, dt
    text = summary.read_text()
    log = (d / "sta.log").read_text(errors="replace")
    warn = [l for l in log.splitlines() if re.search(r"^(Error|Warning)", l)]
    ok, bad = _parse_sta_summary(text)
    if lib_dir().resolve() == (tech.ROOT / "lib").resolve():
        SUMMARY.parent.mkdir(parents=True, exist_ok=True)
        SUMMARY.write_text(text + ("\nSTA log warnings/errors:\n" + "\n".join(warn) + "\n"
                                   if warn else ""))
    print(text.rstrip())
    if warn:
        print("STA log:", *warn, sep="\n  ")
    print(f"STA: {'OK' if ok else 'FAILED'} ({dt:.1f} s, report {report})")
    return ok, dt


def run_all() -> bool:
    ok_f, t_f = run_flow()
    if not ok_f:
        return False
    drc_n, _, t_d = run_drc()
    drc_ok = drc_n == 0
    lvs_v, t_l = run_lvs()
    ok_s, t_s = run_sta()
    times = {"flow": round(t_f, 1), "drc": round(t_d, 1), "lvs": round(t_l, 1),
             "sta": round(t_s, 1), "total": round(t_f + t_d + t_l + t_s, 1),
             "num_cores": num_cores()}
    verdict = {"drc_clean": drc_ok, "lvs_compare": lvs_v.compare,
               "lvs_pins": lvs_v.pin_problems, "sta_ok": ok_s}
    (signoff_dir() / "times.json").write_text(
        json.dumps({"times_s": times, "verdict": verdict}, indent=1))
    print("TIMES:", times)
    return drc_ok and lvs_v.clean and ok_s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=["run", "drc", "lvs", "sta", "all", "status", "block"])
    ap.add_argument("--keep", action="store_true",
                    help="run: keep earlier results (incremental make)")
    a = ap.parse_args(argv)
    try:
        if a.step == "block":
            print(f"wrote {write_block()}")
            return 0
        if a.step == "status":
            miss = missing_cell_files()
            print("missing:", *miss, sep="\n  ") if miss else print("all cell files present")
            return 0 if not miss else 1
        with locked():
            if a.step == "run":
                return 0 if run_flow(fresh=not a.keep)[0] else 1
            if a.step == "drc":
                return 0 if run_drc()[0] == 0 else 1
            if a.step == "lvs":
                return 0 if run_lvs()[0].clean else 1
            if a.step == "sta":
                return 0 if run_sta()[0] else 1
            return 0 if run_all() else 1
    except tech.NoKit:
        return 0


if __name__ == "__main__":
    sys.exit(main())
