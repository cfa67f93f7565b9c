"""Post-extraction function check: ngspice on the R/C netlist against the truth table.

    python3 -m haburst.sim CELL [--corner typ slow]

For every row of tests/cases/CELL_truth.txt with 0/1 inputs, the extracted cell is solved
with its output pulled weakly (1 MOhm) to VDD, and again to VSS.  A driven row must give
its value both ways (within 10 % of the rail); a `z` row must follow the pull both ways,
which shows the high-impedance state.  One ngspice run per corner, one thread.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import tech as t

PULL = "1meg"


def truth(cell: str) -> tuple[list[str], str, list[tuple[dict[str, int], str]]]:
    rows = [l.split() for l in (t.ROOT / "tests" / "cases" / f"{cell}_truth.txt").read_text().splitlines()
            if l.strip() and not l.startswith("#")]
    head, body = rows[0], rows[1:]
    ins, out = head[:-1], head[-1]
    cases = []
    for r in body:
        if any(v not in "01" for v in r[:-1]):
            continue
        cases.append(({n: int(v) for n, v in zip(ins, r[:-1])}, r[-1]))
    return ins, out, cases


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def spice_env(run: Path) -> dict:
    import os
    shutil.copyfile(t.kit() / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(t.pdk_root()), PDK="ihp-sg13g2")
    return env


def deck(cell: str, netlist: Path, corner: str, ins, out, cases) -> str:
    c = t.CORNERS[corner]
    vdd = c["vdd"]
    ports = subckt_ports(netlist, cell)
    L = [f"* {cell} function at {corner}",
         f".lib cornerMOSlv.lib {c['mos']}",
         f".include {netlist}",
         f".temp {c['temp']}",
         f"VVDD vdd 0 {vdd}", "VVSS vss 0 0"]
    for n in ins:
        L.append(f"V{n} in_{n} 0 0")
    L.append(f"VPULL pull 0 {vdd}")
    L.append(f"RPULL out pull {PULL}")
    conn = {"VDD": "vdd", "VSS": "vss", out: "out", **{n: f"in_{n}" for n in ins}}
    L.append(f"X1 {' '.join(conn[p] for p in ports)} {cell}")
    L += [".control", "set num_threads=1"]
    for i, (vals, _) in enumerate(cases):
        for n, v in vals.items():
            L.append(f"alter V{n} dc={vdd * v}")
        for pull in (1, 0):
            L.append(f"alter VPULL dc={vdd * pull}")
            L.append("op")
            L.append(f"echo RESULT {i} {pull} $&v(out)")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def run(cell: str, netlist: Path, corner: str) -> list[str]:
    """Mismatches, [] is the pass."""
    ins, out, cases = truth(cell)
    run_dir = t.BUILD / "sim" / f"{cell}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    env = spice_env(run_dir)
    (run_dir / "func.sp").write_text(deck(cell, Path(netlist).resolve(), corner, ins, out, cases))
    p = subprocess.run(["ngspice", "-b", "func.sp"], cwd=run_dir, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "func.out").write_text(p.stdout + p.stderr)
    got = {(int(i), int(pl)): float(v) for i, pl, v in
           re.findall(r"^RESULT (\d+) (\d) ([-\d.eE+]+)", p.stdout, re.M)}
    vdd = t.CORNERS[corner]["vdd"]
    errs = []
    for i, (vals, want) in enumerate(cases):
        for pull in (1, 0):
            v = got.get((i, pull))
            if v is None:
                errs.append(f"{corner} {vals}: no result (see {run_dir}/func.out)")
                continue
            exp = pull if want == "z" else int(want)
            if abs(v - exp * vdd) > 0.1 * vdd:
                errs.append(f"{corner} {vals} pull {'VDD' if pull else 'VSS'}: Y = {v:.3f} V, want {want}")
    if not got:
        errs.append(f"{corner}: ngspice gave no results (see {run_dir}/func.out)")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--corner", nargs="+", default=["typ", "slow"])
    a = ap.parse_args(argv)
    net = a.netlist or t.BUILD / "cells" / f"{a.cell}.pex.spice"
    errs = []
    for c in a.corner:
        e = run(a.cell, net, c)
        errs += e
        print(f"SIM {a.cell} {c}: " + ("every row as the truth table, Hi-Z follows the pull both ways" if not e else f"{len(e)} mismatches"))
    for e in errs:
        print("FAIL", e)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
