"""Consistency checks of Liberty files.

    python3 -m haburst.libcheck COMMITTED REGENERATED        # two .lib files or two folders
    python3 -m haburst.libcheck --recheck lib/hb_typ_1p20V_25C.lib [--cell NAME --netlist PATH]
    python3 -m haburst.libcheck --bench          # every cell's kit peer, every corner

compare(): every numeric figure of the two files must agree within 1 %, times
(cell_rise/cell_fall/*_transition tables, ns) within 1 % or 0.5 ps, whichever is
larger; strings must be equal (comments excepted).

recheck_arc(): re-simulates a cell's first combinational arc (output falling) at slew
0.174 ns and the cell's mid load on a netlist and checks it is within 5 % or 2 ps (the larger)
of the table value.

bench_check(): the leakage bench (charlib.deck_leak) on each cell's kit peer's CDL must
give every leakage state the kit's own Liberty lists within 10 % at a corner; the same
bench gives the kit's states its Liberty omits (Hi-Z), for reports/NAME.md and GAPS.md.
bench_reference(): where the kit ships no Liberty (typ 125 C), the same bench against
figures measured there before (BENCH_REFERENCE, within 1 %) and above every state the
kit's Liberty lists at the kit corners that bound it below (no hotter, no higher VDD, no
faster process); the bench then supplies every kit leakage figure at that corner.

--recheck takes the cells with a combinational arc and --bench the cells with a kit peer
(a switch cell has neither; haburst.xcheck checks its Liberty entries).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from haburst import libread, tech
from haburst.charlib import MID_SLEW

REL = 0.01
TIME_ABS = 0.0005        # ns = 0.5 ps
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECHECK_REL = 0.05
RECHECK_ABS = 0.002      # ns = 2 ps
BENCH_REL = 0.10
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _tokens(value) -> list:
    items = value if isinstance(value, list) else [value]
    out = []
    for it in items:
        for tok in re.split(r"[,\s]+", str(it).strip('"').strip()):
            if tok == "":
                continue
            out.append(float(tok) if NUM.match(tok) else tok)
    return out


def flatten(group, prefix: str = "") -> dict[str, object]:
    """{path: value} for every attribute token of a parsed Liberty group."""
    out: dict[str, object] = {}
    for a in group.attributes:
        if a.name == "comment":
            continue
        for k, tok in enumerate(_tokens(a.value)):
            out[f"{prefix}{a.name}[{k}]"] = tok
    seen: dict[str, int] = {}
    for g in group.groups:
        tag = f"{g.group_name}({','.join(map(str, g.args))})"
        extra = [f"{n}={str(g[n]).strip(chr(34))}" for n in
                 ("related_pin", "timing_type", "when") if g[n] is not None]
        if extra:
            tag += "[" + ",".join(extra) + "]"
        n = seen.get(tag, 0)
        seen[tag] = n + 1
        out.update(flatten(g, f"{prefix}{tag}#{n}/"))
    return out


def _is_time(path: str) -> bool:
    parts = path.split("/")
    return len(parts) >= 2 and parts[-1].startswith("values[") and \
        parts[-2].split("(")[0] in TIME_TABLES


def compare(a: Path | str, b: Path | str, rel: float = REL,
            time_abs: float = TIME_ABS) -> list[str]:
    """Differences between two Liberty files (empty list: consistent)."""
    fa, fb = flatten(libread.load(a)), flatten(libread.load(b))
    diffs = []
    for k in sorted(set(fa) | set(fb)):
        if k not in fa or k not in fb:
            diffs.append(f"{k}: only in {'first' if k in fa else 'second'}")
            continue
        x, y = fa[k], fb[k]
        if k.startswith("library(") and k.endswith("comment[0]"):
            continue
        if isinstance(x, float) and isinstance(y, float):
            tol = max(rel * max(abs(x), abs(y)), time_abs if _is_time(k) else 1e-12)
            if abs(x - y) > tol:
                unit = " ns" if _is_time(k) else ""
                diffs.append(f"{k}: {x:g} vs {y:g}{unit} (|diff| {abs(x - y):.3g} > {tol:.3g})")
        elif x != y:
            diffs.append(f"{k}: {x!r} vs {y!r}")
    return diffs


def compare_dirs(a: Path, b: Path) -> dict[str, list[str]]:
    out = {}
    for c in tech.CORNERS:
        name = f"hb_{tech.CORNERS[c]['lib']}.lib"
        pa, pb = Path(a) / name, Path(b) / name
        if pa.exists() or pb.exists():
            out[name] = compare(pa, pb) if pa.exists() and pb.exists() else [f"{name} missing"]
    return out


def recheck_arc(lib_path: Path | str, cell: str, netlist: Path | str | None = None,
                slew: float = MID_SLEW, load: float | None = None,
                reference: bool = False) -> tuple[float, float, bool]:
    """Re-simulate the cell's first combinational arc, output falling, at the corner of
    the Liberty, at one point (default: the mid point), at the characterizer's step or
    (reference) at its reference's forced step; (simulated ns, table ns, ok)."""
    from haburst import charlib
    from haburst.cells import spec as cell_spec
    load = cell_spec(cell).mid_load if load is None else load
    netlist = Path(netlist) if netlist else charlib.extracted_netlist(cell)
    lib = libread.load(lib_path)
    corner = corner_of(lib)
    arc = next(a for a in cell_spec(cell).arcs() if a.kind == "combinational")
    sim = charlib.table_points(cell, netlist, arc, "fall", corner, [slew], [load],
                               reference)["d"][0][0]
    tab = libread.lookup(libread.arc(libread.cell_of(lib, cell), arc.out, arc.pin, arc.kind)
                         .get_groups("cell_fall")[0], slew, load)
    ok = abs(sim - tab) <= max(RECHECK_REL * abs(tab), RECHECK_ABS)
    return sim, tab, ok


def corner_of(lib) -> str:
    name = str(lib.args[0]).strip('"')
    for c in tech.CORNERS:
        if name == f"hb_{tech.CORNERS[c]['lib']}":
            return c
    raise ValueError(f"library {name} is of no corner in tech.CORNERS")


def bench_check(cell: str, corner: str, netlist: Path | str | None = None,
                sim: dict | None = None, rel: float = BENCH_REL):
    """[(kit when, bench pW, kit Liberty pW, ok)] for every leakage state of the cell that
    the kit peer's Liberty lists (the einvn cells list their enabled states only).  At a
    corner the kit ships no Liberty for there is none to read: libread.NoKitLiberty
    (bench_reference checks the bench there).

    sim: the bench's result on the kit netlist if already run (charlib.kit_leakage)."""
    from haburst import charlib
    from haburst.cells import spec as cell_spec
    from haburst.spec import CellSpec
    spec = cell_spec(cell)
    libread.kit_lib(corner)                 # NoKitLiberty before any simulation
    if sim is None:
        sim = charlib.kit_leakage(cell, corner, Path(netlist) if netlist else None)
    kit = libread.kit_cell(corner, spec.peer.cell)
    out = []
    for env, levels in spec.leakage_states():
        p = sim[CellSpec.when(env, levels)]
        # the kit names a state with its output level (einvn_2) or, where the output is
        # driven, by its inputs alone (einvn_4, einvn_8)
        driven = all(spec.value(spec.pin(o), env) != "z" for o in levels)
        for w in [CellSpec.when(env, levels)] + ([CellSpec.when(env)] if driven else []):
            lib = libread.leakage(kit, spec.peer.kit_when(w))
            if lib is not None:
                out.append((spec.peer.kit_when(w), p, lib, abs(p - lib) <= rel * lib))
                break
    if not out:
        raise LookupError(f"{spec.peer.cell}: its Liberty lists none of {sorted(sim)}")
    return out


# The leakage bench on a kit peer's CDL at a corner the kit ships no Liberty for, against
# figures measured there before (issue 17: "Measured here on the kit's einvn_2 CDL, its
# released states at tt 125 C"), by our when; within REF_REL.
BENCH_REFERENCE = {
    ("sg13g2_einvn_2", "typ125"): {"!A&!EN&!Y": 8683.0, "!A&!EN&Y": 2769.0,
                                   "A&!EN&!Y": 4539.0, "A&!EN&Y": 4441.0},
}
REF_REL = 0.01
PROCESS_ORDER = {"mos_ss": 0, "mos_tt": 1, "mos_ff": 2}


def bounding_corners(corner: str) -> list[str]:
    """The kit corners (with a kit Liberty) whose leakage lies below this corner's in
    every state: no hotter, no higher VDD, no faster process, and not the corner itself
    (typ 125 C: typ 25 C and slow 125 C; ff 1.32 V 125 C: all three)."""
    c = tech.corner(corner)
    out = []
    for k, x in tech.CORNERS.items():
        if k == corner or not x["kit"]:
            continue
        if x["temp"] <= c["temp"] and x["vdd"] <= c["vdd"] and \
                PROCESS_ORDER[x["mos"]] <= PROCESS_ORDER[c["mos"]]:
            out.append(k)
    return out


def bench_reference(cell: str, corner: str, sim: dict | None = None) -> list[tuple]:
    """The leakage bench on the kit peer's CDL at a corner without a kit Liberty
    (tech.CORNERS[corner]["kit"] false, or a leakage-only corner): [(what, bench pW,
    reference pW, relation, ok)]:
      * "=": each state of BENCH_REFERENCE for the peer and corner, within REF_REL;
      * ">": each state the kit's Liberty lists at every bounding corner
        (bounding_corners: no hotter, no higher VDD, no faster process) lies below the
        bench's figure for that state here.
    A peer with neither raises LookupError (nothing to check is a failure)."""
    from haburst import charlib
    from haburst.cells import spec as cell_spec
    from haburst.spec import CellSpec
    spec = cell_spec(cell)
    c = tech.corner(corner)
    if corner in tech.CORNERS and c["kit"]:
        raise ValueError(f"{corner}: the kit ships a Liberty here; use bench_check")
    if sim is None:
        sim = charlib.kit_leakage(cell, corner)
    out = []
    for w, ref in BENCH_REFERENCE.get((spec.peer.cell, corner), {}).items():
        out.append((f"{w} (issue 17)", sim[w], ref, "=", abs(sim[w] - ref) <= REF_REL * ref))
    for k in bounding_corners(corner):
        kit = libread.kit_cell(k, spec.peer.cell)
        for env, levels in spec.leakage_states():
            w = CellSpec.when(env, levels)
            driven = all(spec.value(spec.pin(o), env) != "z" for o in levels)
            for kw in [w] + ([CellSpec.when(env)] if driven else []):
                lib = libread.leakage(kit, spec.peer.kit_when(kw))
                if lib is not None:
                    out.append((f"{w} above the kit's {tech.CORNERS[k]['lib']}", sim[w], lib,
                                ">", sim[w] > lib))
                    break
    if not out:
        raise LookupError(f"{spec.peer.cell} at {corner}: no reference and no bounding "
                          "kit corner for the leakage bench")
    return out


def main(argv=None) -> int:
    from haburst import cells
    ap = argparse.ArgumentParser(prog="python3 -m haburst.libcheck")
    ap.add_argument("paths", nargs="*", type=Path)
    ap.add_argument("--recheck", type=Path, help="Liberty to re-simulate one arc of, per cell")
    ap.add_argument("--cell", action="append", help="with --recheck/--bench: only these cells")
    ap.add_argument("--netlist", type=Path, default=None, help="with --recheck and one --cell")
    ap.add_argument("--bench", action="store_true",
                    help="leakage bench on each kit peer's CDL vs its Liberty, every corner")
    a = ap.parse_args(argv)
    names = cells.select(a.cell)
    if a.netlist and len(names) != 1:
        ap.error("--netlist takes one --cell")
    bad = 0
    if a.bench:
        for cell in (c for c in names if cells.spec(c).peer):
            for corner in tech.CORNERS:
                if not tech.CORNERS[corner]["kit"]:
                    # no kit Liberty here: the bench against its reference and bounds
                    for what, sim, ref, rel, ok in bench_reference(cell, corner):
                        print(f"{corner} leakage {cells.spec(cell).peer.cell} {what}: bench "
                              f"{sim:.4g} pW {rel} {ref:.4g} pW: {'ok' if ok else 'FAILED'}")
                        bad += not ok
                    continue
                for when, sim, lib, ok in bench_check(cell, corner):
                    print(f"{corner} leakage {cells.spec(cell).peer.cell} {when}: bench {sim:.4g} pW, "
                          f"Liberty {lib:.4g} pW: {'ok' if ok else 'OUT OF TOLERANCE'}")
                    bad += not ok
    if a.recheck:
        for cell in (c for c in names if any(x.kind == "combinational"
                                             for x in cells.spec(c).arcs())):
            sim, tab, ok = recheck_arc(a.recheck, cell, a.netlist)
            print(f"{cell} first combinational arc, output fall, slew {MID_SLEW} "
                  f"load {cells.spec(cell).mid_load}: "
                  f"simulated {sim:.5f} ns, table {tab:.5f} ns: {'ok' if ok else 'OUT OF TOLERANCE'}")
            bad += not ok
    if a.paths:
        if len(a.paths) != 2:
            ap.error("give two Liberty files or two folders")
        x, y = a.paths
        res = compare_dirs(x, y) if x.is_dir() else {x.name: compare(x, y)}
        for name, diffs in res.items():
            print(f"{name}: {'consistent' if not diffs else f'{len(diffs)} differences'}")
            for d in diffs:
                print("  " + d)
            bad += bool(diffs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
