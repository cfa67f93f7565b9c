"""Post-extraction function check: ngspice on the R/C netlist against the truth table.

    python3 -m haburst.sim [CELL ...] [--corner typ slow]   (default: every cell of the list)

For every row of tests/cases/CELL_truth.txt with 0/1 inputs, the extracted cell is solved
with each output pulled weakly (1 MOhm) to VDD, and again to VSS.  A driven row must give
its value both ways (within 10 % of the rail); a `z` row must follow the pull both ways,
which shows the high-impedance state.  One ngspice run per cell and corner, one thread.
The truth table's columns are pin names; which are inputs and which outputs comes from
the cell's description.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import cells
from . import tech as t

PULL = "1meg"


def truth_path(cell: str) -> Path:
    return t.ROOT / "tests" / "cases" / f"{cell}_truth.txt"


def outputs_of(spec) -> list[str]:
    """The truth table's result columns: the outputs, or a switch cell's switches (its
    conduction table: 1 = conducts, 0 = off)."""
    if spec.is_switch:
        return [sw.name for sw in spec.switches]
    return [o.name for o in spec.outputs]


def truth(cell: str) -> tuple[list[str], list[str], list[tuple[dict[str, str], dict[str, str]]]]:
    """(inputs, outputs, rows of ({input: value}, {output: value})), values 0 1 x z."""
    spec = cells.spec(cell)
    path = truth_path(cell)
    if not path.is_file():
        raise SystemExit(f"{cell}: no truth table {path}")
    rows = [l.split("#")[0].split() for l in path.read_text().splitlines()]
    rows = [r for r in rows if r]
    head, body = rows[0], rows[1:]
    names = outputs_of(spec)
    ins = [n for n in head if n in spec.inputs]
    outs = [n for n in head if n in names]
    if sorted(ins + outs) != sorted(head) or sorted(ins) != sorted(spec.inputs) \
            or sorted(outs) != sorted(names):
        raise SystemExit(f"{path}: columns {head}, the description has inputs {spec.inputs} "
                         f"and {'switches' if spec.is_switch else 'outputs'} {names}")
    cases = []
    for r in body:
        if len(r) != len(head) or any(v not in "01xz" for v in r):
            raise SystemExit(f"{path}: bad row {r}")
        row = dict(zip(head, r))
        cases.append(({n: row[n] for n in ins}, {n: row[n] for n in outs}))
    return ins, outs, cases


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def spice_env(run: Path) -> dict:
    shutil.copyfile(t.kit() / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    return dict(os.environ, PDK_ROOT=str(t.pdk_root()), PDK="ihp-sg13g2")


def deck(cell: str, netlist: Path, corner: str, ins, outs, cases) -> str:
    c = t.CORNERS[corner]
    vdd = c["vdd"]
    spec = cells.spec(cell)
    L = [f"* {cell} function at {corner}",
         f".lib cornerMOSlv.lib {c['mos']}",
         f".include {netlist}",
         f".temp {c['temp']}"]
    conn = {}
    for p in spec.pins:
        if p.use in ("power", "ground"):
            L.append(f"V{p.name} {p.name.lower()} 0 {vdd if p.use == 'power' else 0}")
            conn[p.name] = p.name.lower()
    for n in ins:
        L.append(f"V{n} in_{n} 0 0")
        conn[n] = f"in_{n}"
    for o in outs:
        L += [f"VPULL_{o} pull_{o} 0 {vdd}", f"RPULL_{o} out_{o} pull_{o} {PULL}"]
        conn[o] = f"out_{o}"
    ports = subckt_ports(netlist, cell)
    L.append(f"X1 {' '.join(conn[p] for p in ports)} {cell}")
    L += [".control", "set num_threads=1"]
    for i, (vals, _) in enumerate(cases):
        for n, v in vals.items():
            L.append(f"alter V{n} dc={vdd * int(v)}")
        for pull in (1, 0):
            for o in outs:
                L.append(f"alter VPULL_{o} dc={vdd * pull}")
            L.append("op")
            L.append(f"echo RESULT {i} {pull} " + " ".join(f"$&v(out_{o})" for o in outs))
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


ON_MAX, OFF_MIN = 2.0, 1e4     # a conducting switch: R <= 2 x its R_on; an off one >= 1e4 x


def run_switches(cell: str, netlist: Path, corner: str) -> list[str]:
    """A switch cell's conduction table: in each row, each switch's resistance at
    |Vds| = 20 mV (haburst.dc's set-up with the row's inputs) against its R_on."""
    from . import dc
    spec = cells.spec(cell)
    ins, outs, rows = truth(cell)
    vdd = t.CORNERS[corner]["vdd"]
    ron = dc.measure(cell, netlist, corner)
    errs = []
    lv_rows = []
    for vals, want in rows:
        if any(v not in "01" for v in vals.values()):
            continue
        env = {k: int(v) for k, v in vals.items()}
        for sw in spec.switches:
            case = next(c for c in dc.cases(spec, vdd) if c[0] == sw.name and c[1] == "r20")
            lv = {**case[3], **{p: vdd * env[p] for p in spec.inputs}}
            lv_rows.append((vals, sw, want[sw.name], lv, case[4], case[2]))
    got = dc.solve(cell, netlist, corner, [(lv, end) for *_, lv, end, _ in lv_rows], "truth")
    for (vals, sw, w, _, _, vds), i in zip(lv_rows, got):
        r = vds / i if i > 0 else float("inf")
        ref = ron[sw.name]["r20"]
        ok = r <= ON_MAX * ref if w == "1" else r >= OFF_MIN * ref
        if not ok:
            errs.append(f"{corner} {vals}: {sw.name} R = {r:.4g} ohm (R_on {ref:.4g}), want "
                        + ("conducting" if w == "1" else "off"))
    return errs


def run(cell: str, netlist: Path, corner: str) -> list[str]:
    """Mismatches, [] is the pass."""
    if cells.spec(cell).is_switch:
        return run_switches(cell, netlist, corner)
    ins, outs, rows = truth(cell)
    cases = [r for r in rows if all(v in "01" for v in r[0].values())]
    run_dir = t.BUILD / "sim" / f"{cell}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    env = spice_env(run_dir)
    (run_dir / "func.sp").write_text(deck(cell, Path(netlist).resolve(), corner, ins, outs, cases))
    p = subprocess.run(["ngspice", "-b", "func.sp"], cwd=run_dir, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "func.out").write_text(p.stdout + p.stderr)
    got = {(int(m[0]), int(m[1])): [float(v) for v in m[2].split()] for m in
           re.findall(r"^RESULT (\d+) (\d) ((?:\s*[-\d.eE+]+)+)\s*$", p.stdout, re.M)}
    vdd = t.CORNERS[corner]["vdd"]
    errs = []
    for i, (vals, want) in enumerate(cases):
        for pull in (1, 0):
            v = got.get((i, pull))
            if v is None or len(v) != len(outs):
                errs.append(f"{corner} {vals}: no result (see {run_dir}/func.out)")
                continue
            for o, vo in zip(outs, v):
                w = want[o]
                if w == "x":
                    continue
                exp = pull if w == "z" else int(w)
                if abs(vo - exp * vdd) > 0.1 * vdd:
                    errs.append(f"{corner} {vals} pull {'VDD' if pull else 'VSS'}: "
                                f"{o} = {vo:.3f} V, want {w}")
    if not got:
        errs.append(f"{corner}: ngspice gave no results (see {run_dir}/func.out)")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--netlist", type=Path, help="with one cell: this netlist instead of build/cells/")
    ap.add_argument("--corner", nargs="+", default=["typ", "slow"], choices=list(t.CORNERS))
    a = ap.parse_args(argv)
    names = cells.select(a.cells)
    if a.netlist and len(names) != 1:
        ap.error("--netlist takes one cell")
    errs = []
    for cell in names:
        net = a.netlist or t.BUILD / "cells" / f"{cell}.pex.spice"
        if not net.is_file():
            raise SystemExit(f"no such netlist: {net}")
        for c in a.corner:
            e = run(cell, net, c)
            errs += e
            ok = ("every switch conducts or not as its table" if cells.spec(cell).is_switch
                  else "every row as the truth table, Hi-Z follows the pull both ways")
            print(f"SIM {cell} {c}: " + (ok if not e else f"{len(e)} mismatches"))
    for e in errs:
        print("FAIL", e)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
