"""DC test of the switch cells after extraction (their check instead of a logic truth table).

    python3 -m haburst.dc [CELL ...] [--corner typ slow fast] [--netlist PATH]
                          [--json OUT] [--reference] [--accuracy REF.json [--table OUT.md]]

For every switch of a cell (haburst.spec.Switch), at each corner, on the extracted R/C
netlist and on the schematic (an X-form copy of the hand-written CDL), one ngspice run
each:
  * on-resistance: its gates on at the rail (Vgs = VDD: the source end b at 0 V for an
    NMOS switch, at VDD for a PMOS one), a at |Vds| = 20 mV and 150 mV from b;
    R = |Vds| / |I|;
  * off current: every input off, a at the switch's working voltage from b (Switch.vds:
    the bridge's Vs, a keeper's VDD).
Every other input is off; VDD and VSS sit at their rails, every other pin at b's level,
so the current is read at the end of the switch that no other switch of the cell shares.

Verdict (stated bands): the extracted R_on within R_BAND of the schematic's at both
|Vds|, the extracted off current within IOFF_BAND of the schematic's; and in a family of
cells whose switches differ only in width (the legs), R_on falls as the width grows,
cell by cell, at every corner.  The conduction table tests/cases/NAME_truth.txt (inputs,
then each switch 1 = conducts, 0 = off) is checked by haburst.sim.

Numerics and the accuracy reference (docs/switches.md, "Numerics, cost and the accuracy
reference"): each run solves its operating points at OPTS; --reference runs the same
decks at REF_OPTS (reltol 10x tighter; every point must converge without gmin or source
stepping) into their own folders and --json writes the figures.  --accuracy REF.json
compares this run's figures (extracted and schematic) with a reference run's, each
within TOLERANCE, prints the error table (--table writes it) and exits 1 on any figure
beyond it, missing or garbled.  The job is cheap (36 ngspice runs, about 7 core-seconds
for every cell at the three kit corners; typ 125 C adds a quarter), so its numerics are
those it always had.

Each run is one ngspice start in build/dc/CELL/CORNER/ (haburst.spicerun: a line in the
cost ledger per start; with reuse=True, as the tests ask, the kept result of the same
deck on the same netlist is read instead of running it again).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import cells, refcheck, spicerun
from . import tech as t
from .spec import CellSpec, Switch

VDS_ON = (0.020, 0.150)        # |Vds| of the on-resistance (V)
R_BAND = (0.98, 1.30)          # extracted / schematic on-resistance: the extraction adds the
                               # contacts, vias and straps (from the middle of each net's contact columns, where the
                               # pins' labels sit) that the schematic leaves out
IOFF_BAND = (0.5, 2.0)         # extracted / schematic off current
CORNERS = tuple(t.CORNERS)      # every Liberty corner (typ 125 C among them)
OPTS = "gmin=1e-15 abstol=1e-16 reltol=1e-6"
REF_OPTS = "gmin=1e-15 abstol=1e-16 reltol=1e-7"     # the accuracy reference: the tightest
                        # at which every point converges without stepping (abstol 1e-17
                        # needs source stepping on 4 of the 36 runs)
# each figure within max(absolute, relative x |reference|) of the reference's
TOLERANCE = {"r20": (0.0, 1e-4), "r150": (0.0, 1e-4),    # 0.01 %: the README prints 4 digits
             "ioff": (0.0, 1e-3)}                         # 0.1 % (the band is 0.5x..2x)


def unique_end(spec: CellSpec, s: Switch) -> str:
    """The end of s that no other switch of the cell touches (where its current is read)."""
    for end in (s.a, s.b):
        if not any(end in (o.a, o.b) for o in spec.switches if o is not s):
            return end
    raise ValueError(f"{spec.name}: both ends of {s.name} are shared")


def cases(spec: CellSpec, vdd: float) -> list[tuple[str, str, float, dict[str, float], str]]:
    """(switch, figure, |Vds|, every pin's level, the pin whose current is read)."""
    rails = {p.name: (vdd if p.use == "power" else 0.0)
             for p in spec.pins if p.use in ("power", "ground") and p.level is None}
    out = []
    for s in spec.switches:
        b = vdd if s.kind == "pmos" else 0.0
        sign = -1.0 if s.kind == "pmos" else 1.0
        base = {p.name: b for p in spec.pins if p.direction != "input"}
        base.update(rails)
        off = spec.off_inputs(vdd)
        on = dict(off)
        on.update({g: (0.0 if s.kind == "pmos" else vdd) for g in s.gates})
        for vds in VDS_ON:
            lv = {**base, **on, s.b: b, s.a: b + sign * vds}
            out.append((s.name, f"r{round(vds * 1000)}", vds, lv, unique_end(spec, s)))
        vds = s.held(vdd)
        lv = {**base, **off, s.b: b, s.a: b + sign * vds}
        out.append((s.name, "ioff", vds, lv, unique_end(spec, s)))
    return out


def deck(spec: CellSpec, netlist: Path, corner: str, points, reference: bool = False) -> str:
    """One op per point (every pin's level, the pin whose current is echoed)."""
    from .charlib import subckt_ports
    c = t.CORNERS[corner]
    ports = subckt_ports(netlist, spec.name)
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in spec.port_order):
        raise SystemExit(f"{netlist}: ports {ports}, the description has {spec.port_order}")
    L = [f"* haburst dc {spec.name} {corner}", f".lib cornerMOSlv.lib {c['mos']}",
         f".include \"{Path(netlist).resolve()}\"", f".temp {c['temp']}"]
    L += [f"V{p.lower()} n_{p.lower()} 0 0" for p in spec.port_order]
    L.append(f"XDUT {' '.join('n_' + p.lower() for p in ports)} {spec.name}")
    L += [".control", "set num_threads=1", f"option {REF_OPTS if reference else OPTS}"]
    for k, (lv, end) in enumerate(points):
        L += [f"alter v{p.lower()} dc = {v:.6g}" for p, v in lv.items()]
        L += ["op", f"echo \"DC {k} $&i(v{end.lower()})\""]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def netlist_kind(cell: str, netlist: Path) -> str:
    """The job's name in the cost ledger: extracted, schematic, or the netlist's file."""
    from .charlib import schematic_netlist
    n = Path(netlist).resolve()
    if n == (t.BUILD / "cells" / f"{cell}.pex.spice").resolve():
        return "extracted"
    if n == schematic_netlist(cell).resolve():
        return "schematic"
    return Path(netlist).name


def solve(cell: str, netlist: Path, corner: str, points, tag: str, reference: bool = False,
          reuse: bool = False) -> list[float]:
    """|I| at each point, from one ngspice run in build/dc/CELL/CORNER/TAG_NETLIST_HASH."""
    spec = cells.spec(cell)
    safe = spicerun.folder_name(netlist)
    d = t.BUILD / "dc" / cell / corner / (f"{tag}_ref_{safe}" if reference else f"{tag}_{safe}")
    job = netlist_kind(cell, netlist) + ("_ref" if reference else "")
    p = spicerun.run(deck(spec, Path(netlist), corner, points, reference), d,
                     deck_name="dc.sp", log_name="dc.out", reuse=reuse,
                     cost=("dc", cell, corner, job))
    if reference and spicerun.stepped(p.stdout + p.stderr):
        raise RuntimeError(f"{cell} {corner} reference: ngspice needed gmin or source "
                           f"stepping (see {d}/dc.out)")
    got = {}
    for f in (ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("DC ")):
        try:
            got[int(f[0])] = abs(float(f[1]))
        except (IndexError, ValueError):
            continue                       # an op that failed echoes no number
    if sorted(got) != list(range(len(points))):
        raise RuntimeError(f"{cell} {corner}: ngspice gave {len(got)} of {len(points)} points "
                           f"(see {d}/dc.out)")
    return [got[k] for k in range(len(points))]


def measure(cell: str, netlist: Path, corner: str, reference: bool = False,
            reuse: bool = False) -> dict[str, dict[str, float]]:
    """{switch: {"r20": ohm, "r150": ohm, "ioff": A}} on one netlist at one corner."""
    spec = cells.spec(cell)
    cs = cases(spec, t.CORNERS[corner]["vdd"])
    got = solve(cell, netlist, corner, [(lv, end) for _, _, _, lv, end in cs], "dc",
                reference, reuse)
    out: dict[str, dict[str, float]] = {}
    for (sw, fig, vds, _, _), i in zip(cs, got):
        if fig.startswith("r"):
            out.setdefault(sw, {})[fig] = vds / i if i > 0 else float("inf")
        else:
            out.setdefault(sw, {})[fig] = i
    return out


def compare(ext: dict, sch: dict, cell: str, corner: str) -> list[str]:
    errs = []
    for sw, figs in sch.items():
        for fig, ref in figs.items():
            got = ext[sw][fig]
            lo, hi = R_BAND if fig.startswith("r") else IOFF_BAND
            ratio = got / ref if ref else float("inf")
            if not lo <= ratio <= hi:
                unit = "ohm" if fig.startswith("r") else "A"
                errs.append(f"{cell} {corner} {sw} {fig}: {got:.4g} {unit} is {ratio:.3f}x the "
                            f"schematic's {ref:.4g} (band {lo}x..{hi}x)")
    return errs


def families(names) -> dict[tuple, list[str]]:
    """Cells whose switches differ only in width, keyed by their switches' shape."""
    out: dict[tuple, list[str]] = {}
    for c in names:
        s = cells.spec(c)
        if not s.is_switch:
            continue
        key = tuple((x.name, x.a, x.b, x.gates, x.kind) for x in s.switches)
        out.setdefault(key, []).append(c)
    return {k: v for k, v in out.items() if len(v) > 1}


def falls_with_width(r: dict[str, dict], names: list[str]) -> list[str]:
    """In a family, each switch's R_on (both |Vds|) strictly falls as its width grows."""
    errs = []
    order = sorted(names, key=lambda c: cells.spec(c).switches[0].w)
    for a, b in zip(order, order[1:]):
        for sw in r[a]:
            for fig in ("r20", "r150"):
                if not r[b][sw][fig] < r[a][sw][fig]:
                    errs.append(f"{b} ({cells.spec(b).switches[0].w} um) {sw} {fig} "
                                f"{r[b][sw][fig]:.4g} ohm does not fall below {a}'s "
                                f"{r[a][sw][fig]:.4g} ohm")
    return errs


def run(cell: str, corner: str, netlist: Path | None = None, reference: bool = False,
        reuse: bool = False, schematic: dict | None = None) -> tuple[list[str], dict]:
    """(failures, extracted figures) of one cell at one corner; `schematic`, if given, is
    filled with the schematic's figures."""
    from .charlib import schematic_netlist
    net = Path(netlist or t.BUILD / "cells" / f"{cell}.pex.spice")
    if not net.is_file() or net.stat().st_size == 0:
        raise SystemExit(f"no such netlist: {net}")
    ext = measure(cell, net, corner, reference, reuse)
    sch = measure(cell, schematic_netlist(cell), corner, reference, reuse)
    if schematic is not None:
        schematic.update(sch)
    return compare(ext, sch, cell, corner), ext


def accuracy(fresh: dict, ref: dict) -> tuple[list[refcheck.Figure], list[str]]:
    """Every figure of a DC test run ({"numerics": "method", "figures": {corner: {cell:
    {"extracted"|"schematic": {switch: {r20, r150, ioff}}}}}}) against the same run at
    the reference's numerics: (the figures, one line per figure beyond its tolerance,
    missing or garbled)."""
    errs = refcheck.numerics(fresh, ref)
    if errs:
        return [], errs
    return refcheck.check(fresh.get("figures"), ref.get("figures"), TOLERANCE,
                          path="figures")


def accuracy_table(figs, errs: list[str]) -> list[str]:
    """Markdown: per figure, the one nearest its tolerance, and the errors."""
    L = ["| figure | tolerance | worst at | run | reference | error | of the tolerance |",
         "| --- | --- | --- | ---: | ---: | ---: | ---: |"]
    for name, f in sorted(refcheck.worst(figs).items()):
        r = TOLERANCE[name][1]
        where = f.path.split("/", 1)[1]
        L.append(f"| {name} | {r * 100:g} % | {where} | {f.value:.6g} | {f.ref:.6g} | "
                 f"{f.err / abs(f.ref) * 100 if f.ref else 0:.2g} % | {f.of_limit:.2f} |")
    L += ["", f"{len(figs)} figures compared; " + (
        f"{len(errs)} not within tolerance, missing or garbled:" if errs else
        "every one within its tolerance.")]
    return L + [f"- {e}" for e in errs]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", nargs="+", default=list(CORNERS), choices=list(t.CORNERS))
    ap.add_argument("--netlist", type=Path, help="with one cell: this netlist instead of build/cells/")
    ap.add_argument("--json", type=Path, help="write the figures (extracted and schematic)")
    ap.add_argument("--reference", action="store_true",
                    help="the accuracy reference: the same decks at REF_OPTS")
    ap.add_argument("--accuracy", type=Path, metavar="REF.json",
                    help="compare this run's figures with a reference run's --json")
    ap.add_argument("--table", type=Path, help="with --accuracy: write the error table here")
    a = ap.parse_args(argv)
    t.kit()
    names = [c for c in cells.select(a.cells) if cells.spec(c).is_switch]
    if a.netlist and len(names) != 1:
        ap.error("--netlist takes one switch cell")
    if a.reference and a.accuracy:
        ap.error("--accuracy takes the method's run, not --reference")
    ref = None
    if a.accuracy is not None:
        try:
            ref = json.loads(a.accuracy.read_text())
        except (OSError, ValueError) as e:
            print(f"haburst.dc: no reference figures in {a.accuracy}: {e}", file=sys.stderr)
            return 2
    errs = []
    out = {"numerics": "reference" if a.reference else "method", "figures": {}}
    for corner in a.corner:
        figs = {}
        for c in names:
            sch: dict = {}
            e, figs[c] = run(c, corner, a.netlist, reference=a.reference, schematic=sch)
            out["figures"].setdefault(corner, {})[c] = {"extracted": figs[c], "schematic": sch}
            errs += e
            for sw, f in figs[c].items():
                print(f"DC {c} {corner} {sw}: R_on {f['r20']:.4g} / {f['r150']:.4g} ohm "
                      f"(20 / 150 mV), off {f['ioff']:.4g} A" + ("" if not e else "  FAIL"))
        for fam in families(names).values():
            errs += [f"{corner} {e}" for e in falls_with_width(figs, fam)]
    for e in errs:
        print("FAIL", e)
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    if ref is not None:
        figs_, acc_errs = accuracy(out, ref)
        table = accuracy_table(figs_, acc_errs)
        print("\n".join(table))
        if a.table:
            a.table.parent.mkdir(parents=True, exist_ok=True)
            a.table.write_text("\n".join(table) + "\n")
        if acc_errs:
            print(f"ACCURACY: {len(acc_errs)} figures not within their tolerance of the "
                  f"reference {a.accuracy}")
            return 1
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
