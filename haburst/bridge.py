"""The bridge bench: the switch row as the H-bridge of a voltage-mode line driver.

    python3 -m haburst.bridge [--netlist PATH --subckt NAME | --extracted]
                              [--corners tt25 ss125 ...] [--what dc tran pause drift]
                              [--jobs N] [--json OUT] [--report OUT] [--write]
                              [--reference] [--accuracy REF.json [--table OUT.md]]

The row is haburst.cells.rows.ROWS[0] (its name, and its pins from the .SUBCKT line of
its hand-written CDL cdl/ROW.cdl; no cell is named here).  Without --netlist the bench
runs on the schematic: the row's CDL with its .INCLUDE files inlined (resolved beside
it) and every device line turned to X-form (the kit's models are subcircuits), written
to build/bridge/ROW.sch.spice.  An extracted netlist (X-form, `.subckt ROW ...`) may list
the ports in any order: the instance's nodes always follow its .subckt line (names
compared case-insensitively); its ports must be exactly the declared pins.

The bench (every run: 100 ohm between OUTP and OUTN through a 0 V source that reads its
current, VS = 0.40 V and GR = 0 V ideal sources, VSS = 0, VDD at the corner's VDD):
  dc     keepers off (PAUSE = 0, PAUSE_B = VDD); for code k = 0..16, C1..Ck at VDD and
         the rest at 0, both data directions: "p" (G1, D2 at VDD, G2, D1 at 0: current
         VS -> OUTP -> R -> OUTN -> GR, V(OUTP) > V(OUTN)) and "n" (G2, D1 on).
         Amplitude A(k) = |V(OUTP) - V(OUTN)| (mV) and the current delivered by VS.
         One ngspice run per corner (alter + op for each of the 34 points).
  tran   500 Mb/s Manchester (1 ns chips, bit 1 = chips p n, bit 0 = n p) from ideal
         gate drivers: PWL sources on G1/G2 with the edges of the kit's sg13g2_einvn_8
         and on D1/D2 with those of sg13g2_einvn_4 (see "edges" below).  The code steps
         0..16 in windows of 12 chips: at the start of window k, Ck steps (1 ps) to VDD; 2
         bits (4 chips, 4 ns) settle, then 4 bits (1 1 0 0: chips p n p n n p n p) are
         measured: V(OUTP) - V(OUTN) 0.1 ns before the end of each chip.  The positive
         (p chips) and negative (n chips, signed) amplitudes of a code are the means of
         its samples.  One run per corner, 204 ns, ngspice's step control under a
         maximum step TRAN_TMAX_NS (25 ps).
  pause  PAUSE = VDD, PAUSE_B = 0, every code gate at VDD, and no source on G1, G2, D1,
         D2: only the keepers hold them (their levels are printed; a port of the row is
         a node of the deck, so V(G1) etc. are read directly).  Figures: V(OUTP) - VS,
         V(OUTN) - VS (limit PAUSE_V_MAX), the current through the 100 ohm with its sign
         (limit PAUSE_I_MAX, every corner), and the currents delivered by VS and VDD
         (reported; the default corner set adds tt125 for the pause, so they are
         there at tt25, ss125 and tt125 among others).
  drift  at tt (mos_tt, 1.20 V), the code calibrated at 25 C (the best code of the
         tt25 DC sweep, direction p), over DRIFT_TEMPS in one run (`option temp=` before
         each op; that it takes effect shows as the amplitude moving, and is checked
         against separate runs in tests).  At each temperature A1 at R1 = 100 ohm and
         A2 at R2 = 110 ohm; the Thevenin model A = Voc R / (R + Z) gives the driver's
         differential output impedance Z = R1 R2 (A2 - A1) / (A1 R2 - A2 R1) (the
         incremental one: the switches are not linear, so the fit's Voc is not VS;
         R static = R1 (VS / A1 - 1) is reported beside it).  Drift is the % change
         from 0 to 80 C and from -40 to 125 C (the 0.35 um reference design reports
         16 % from 0 to 80 C).

Edges (tran): the kit Liberty of the corner's process (typ_1p20V_25C for tt, slow_1p08V_125C
for ss, fast_1p32V_m40C for ff), the Z pin's rise/fall_transition of the A -> Z
(combinational) arc, interpolated bilinearly at input slew 0.1 ns and at the total net
capacitance (the kit's template variable): the load the net puts on the driver plus the
driver's own Z capacitance.  The load is taken from haburst's committed Liberty in lib/
(the same process corner, charlib.lib_path): each instance of the row that connects
the gate net adds its pin's rise (fall) capacitance; the sum is per edge.  These
capacitances are measured on the extracted cells, so they include the cells' wiring;
the row's own straps between cells are not in them.  The stimulus therefore does not
depend on the netlist under test (schematic and extracted see the same sources).  The
transition is between the kit's slew_lower/upper_threshold_pct (20/80 %), so the linear
full-swing ramp lasts transition x 100 / (upper - lower); each ramp starts at the chip
edge.

Judgement (judge(), a pure function): on the DC amplitudes of each corner and direction,
with the target 200 mV: a step A(k) - A(k-1) <= 0 fails (not rising), a step above
STEP_MAX_PCT = 4 % of the target fails, and the best code must be within BEST_MAX_PCT
= 2 % of the target.  With the pause limits these make the exit status (1 = a failure,
each printed on one line).  The transient amplitudes, the pause currents and the drift
are reported, not judged.  The 0.35 um reference design's 5 % amplitude error is shown
beside the steps as a comparison only.

Numerics and the accuracy reference (docs/switch_row.md, "Numerics, cost and the
accuracy reference"): the decks set their own (haburst.bridge_bench: OP_OPTS, TRAN_OPTS,
TRAN_TMAX_NS, KLU for dc, tran and drift).  --reference runs every job of the same decks
at the reference's numerics (REF_*: for the transient a maximum step 4x finer than the
50 ps the bench forced before, 2x finer than the method's, under chgtol 1e-18, trtol 1,
reltol 1e-5; reltol 1e-7 for the operating points; ngspice's default solver) into
KIND_CORNER_ref folders; --accuracy REF.json compares this run's figures with such a
reference run's JSON, each within its stated tolerance (haburst.bridge_judge.TOLERANCE),
prints the error table (and writes it with --table) and exits 1 on any figure beyond it,
missing or garbled.

Every ngspice run sits in its own folder build/bridge/runs/NETLIST_HASH/KIND_CORNER
(HASH of the netlist's path: a damaged copy has the row's file name) with a copy of the
kit's .spiceinit, runs `ngspice -b deck.sp` with one thread
(haburst.spicerun: a line in the cost ledger per run) and is read from its echoed RES
lines (or its wrdata file), never from its exit code alone.  Runs go to a process pool
of --jobs workers (default 3).  The code is in four modules: haburst.bridge_bench (the
numbers, the stimulus, the decks), bridge_run (running and reading), bridge_judge (the
limits, the committed figures, the reference), bridge_report (the markdown, the
committed files and decks); this one is the command and re-exports their names.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from haburst import tech
from haburst.bridge_bench import (  # noqa: F401  (the bench's names, as before the split)
    BEST_MAX_PCT, CHIP_NS, CODE_EDGE_NS, CORNERS, DATA_NETS, DEFAULT_CORNERS, DRIFT_CORNER,
    DRIFT_TEMPS, DRIVER_SLEW_NS, FORCED_STEP_BEFORE_NS, KINDS, KLU_JOBS, LOWER_DRIVER,
    MEAS_BITS, NEEDED, OP_OPTS, PAUSE_EXTRA, PAUSE_I_MAX, PAUSE_V_MAX, R_ALT, R_LOAD,
    REF_035_DRIFT_PCT, REF_035_PCT, REF_OP_OPTS, REF_TRAN_OPTS, REF_TRAN_TMAX_NS,
    SAMPLE_BEFORE_NS, SETTLE_BITS,
    STEP_MAX_PCT, TARGET_MV, TRAN_OPTS, TRAN_TMAX_NS, UPPER_DRIVER, VS, code_pins, deck_dc,
    deck_drift, deck_pause, deck_tran, edges, gate_loads, gate_pwl, header, inline,
    manchester, numerics, row_cdl, row_name, row_pins, sample_times, schematic_netlist,
    tran_line, window_chips)
from haburst.bridge_judge import (  # noqa: F401
    COMPARE_FLOOR, COMPARE_REL, TOLERANCE, accuracy, best_code, committed_form, compare,
    failures, gap_rows, judge, judge_pause, steps_pct, verdicts)
from haburst.bridge_report import (  # noqa: F401
    REPORT_JSON, REPORT_MD, _i, _s, _v, accuracy_table, case_decks, cases_dir, render_md,
    write_cases, write_committed, write_report)
from haburst.bridge_run import (  # noqa: F401
    interp, ngspice, pct, read_wrdata, run, run_dc, run_drift, run_folder, run_pause,
    run_tran, tran_amplitudes, zdiff)


# --------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, help="default: the schematic (X-form row CDL)")
    ap.add_argument("--subckt", help="default: the row's name")
    ap.add_argument("--corners", nargs="+", help=f"of {' '.join(CORNERS)}; default "
                    f"{' '.join(DEFAULT_CORNERS)} (the pause also {' '.join(PAUSE_EXTRA)})")
    ap.add_argument("--what", nargs="+", default=list(KINDS), help=" ".join(KINDS))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--json", type=Path)
    ap.add_argument("--report", type=Path)
    ap.add_argument("--extracted", action="store_true",
                    help="the row's extracted netlist, build/rows/ROW.pex.spice")
    ap.add_argument("--write", action="store_true",
                    help="write reports/switch_row.json and .md (the committed figures)")
    ap.add_argument("--reference", action="store_true",
                    help="the accuracy reference: every job at the reference's numerics")
    ap.add_argument("--accuracy", type=Path, metavar="REF.json",
                    help="compare this run's figures with a reference run's JSON")
    ap.add_argument("--table", type=Path, help="with --accuracy: write the error table here")
    a = ap.parse_args(argv)
    if a.reference and (a.write or a.accuracy):
        ap.error("--reference runs the reference; --write and --accuracy take the method's run")
    ref = None
    if a.accuracy is not None:
        try:
            ref = json.loads(a.accuracy.read_text())
        except (OSError, ValueError) as e:
            print(f"haburst.bridge: no reference figures in {a.accuracy}: {e}", file=sys.stderr)
            return 2
    if a.extracted:
        if a.netlist is not None:
            ap.error("--extracted and --netlist exclude each other")
        a.netlist = tech.BUILD / "rows" / f"{row_name()}.pex.spice"
        if not a.netlist.is_file():
            print(f"haburst.bridge: no {a.netlist}: build the row first (python3 -m haburst.row)",
                  file=sys.stderr)
            return 2
    for c in a.corners or []:
        if c not in CORNERS:
            print(f"haburst.bridge: unknown corner {c!r} (known: {' '.join(CORNERS)})",
                  file=sys.stderr)
            return 2
    for w in a.what:
        if w not in KINDS:
            print(f"haburst.bridge: unknown run {w!r} (known: {' '.join(KINDS)})",
                  file=sys.stderr)
            return 2
    if a.netlist is not None and not a.netlist.is_file():
        print(f"haburst.bridge: no such netlist: {a.netlist}", file=sys.stderr)
        return 2
    tech.kit()
    row = row_name()
    netlist = a.netlist or schematic_netlist(row)
    subckt = a.subckt or row
    corners = a.corners or list(DEFAULT_CORNERS)
    pause_corners = corners if a.corners else list(DEFAULT_CORNERS) + list(PAUSE_EXTRA)
    res = run(netlist, subckt, corners, a.what, a.jobs, pause_corners, reference=a.reference)
    for c, r in res.get("dc", {}).items():
        for d in ("p", "n"):
            amp = r[d]["amp_mv"]
            s = steps_pct(amp)
            k, e = best_code(amp)
            print(f"DC {c} {d}: A(0) {amp[0]:.1f} mV, A({len(amp) - 1}) {amp[-1]:.1f} mV, "
                  f"steps {min(s):.2f}..{max(s):.2f} %, best code {k} ({e:+.2f} %), "
                  f"{_s(r['wall_s'])}")
    for c, r in res.get("tran", {}).items():
        line = f"TRAN {c}: "
        if c in res.get("dc", {}):
            dp = max(abs(x - y) for x, y in zip(r["pos_mv"], res["dc"][c]["p"]["amp_mv"]))
            dn = max(abs(-x - y) for x, y in zip(r["neg_mv"], res["dc"][c]["n"]["amp_mv"]))
            line += f"max |tran - DC| {dp:.2f} / {dn:.2f} mV (p / n), "
        print(line + f"A(0) {r['pos_mv'][0]:.1f} / {r['neg_mv'][0]:.1f} mV, "
              f"{r.get('points', 0)} points, {_s(r['wall_s'])}")
    for c, p in res.get("pause", {}).items():
        print(f"PAUSE {c}: OUTP-VS {_v(p['outp_minus_vs_v'])}, OUTN-VS "
              f"{_v(p['outn_minus_vs_v'])}, I(R) {_i(p['i_r_a'])}, I(VS) "
              f"{_i(p['i_vs_a'])}, I(VDD) {_i(p['i_vdd_a'])}, {_s(p['wall_s'])}")
    if "drift" in res:
        dr = res["drift"]
        print(f"DRIFT code {dr['code']}: A {dr['amp_drift_0_80_pct']:+.2f} % (0..80 C), "
              f"{dr['amp_drift_m40_125_pct']:+.2f} % (-40..125 C); Zdiff "
              f"{dr['z_drift_0_80_pct']:+.2f} % / {dr['z_drift_m40_125_pct']:+.2f} %, "
              f"{_s(dr['wall_s'])}")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    if a.report:
        write_report(res, a.report)
    if a.write:
        for p in write_committed(res):
            print(f"wrote {p}")
        if "drift" in res:
            print(f"wrote {write_cases(netlist, subckt, res['drift']['code'])}")
    acc_errs = []
    if ref is not None:
        figs, acc_errs = accuracy(res, ref)
        table = accuracy_table(figs, acc_errs)
        print("\n".join(table))
        if a.table:
            a.table.parent.mkdir(parents=True, exist_ok=True)
            a.table.write_text("\n".join(table) + "\n")
    for e in res["failures"]:
        print("FAIL", e)
    if acc_errs:
        print(f"ACCURACY: {len(acc_errs)} figures not within their tolerance of the reference "
              f"{a.accuracy}")
        return 1
    if a.write and res["failures"]:
        print(f"{len(res['failures'])} figures not met: rows of reports/GAPS.md "
              "(python3 -m haburst.gaps)")
        return 0
    return 1 if res["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
