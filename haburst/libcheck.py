"""Consistency checks of Liberty files.

    python3 -m haburst.libcheck COMMITTED REGENERATED        # two .lib files or two folders
    python3 -m haburst.libcheck --recheck lib/hb_typ_1p20V_25C.lib [--netlist PATH]

compare(): every numeric figure of the two files must agree within 1 %, times
(cell_rise/cell_fall/*_transition tables, ns) within 1 % or 0.5 ps, whichever is
larger; strings must be equal (comments excepted).

recheck_arc(): re-simulates A->Y fall at slew 0.174 ns / load 0.0648 pF, typ, on a
netlist and checks it is within 5 % or 2 ps (the larger) of the table value.

bench_check(): the leakage bench (charlib.deck_leak) on the kit's sg13g2_einvn_2 CDL must
give the two enabled-state leakages of the kit's own Liberty within 10 % at a corner; the
same bench gives the kit's Hi-Z leakage, which its Liberty omits (reports/hb_tinv_2.md).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from haburst import libread, tech

REL = 0.01
TIME_ABS = 0.0005        # ns = 0.5 ps
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECHECK_REL = 0.05
RECHECK_ABS = 0.002      # ns = 2 ps
BENCH_REL = 0.10
KIT_ENABLED = {(0, 1): "!A&!TE_B&Z", (1, 1): "A&!TE_B&!Z"}   # (a, enabled): kit when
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


def source_netlist(lib_path: Path | str) -> Path:
    """The netlist a Liberty was made from (named in its header comment)."""
    from haburst import charlib
    m = re.search(r"\) from (\S+)\.\s*\n", Path(lib_path).read_text()[:2000])
    name = m.group(1) if m else ""
    if name == f"{charlib.CELL}.sch.spice":
        return charlib.schematic_netlist()
    p = tech.BUILD / "cells" / name
    if not name or not p.exists():
        raise FileNotFoundError(f"{lib_path}: source netlist {name or '?'} not in {p.parent}")
    return p


def recheck_arc(lib_path: Path | str, netlist: Path | str | None = None,
                slew: float = 0.174, load: float = 0.0648) -> tuple[float, float, bool]:
    """Re-simulate A->Y fall (typ) at one point; (simulated ns, table ns, ok)."""
    from haburst import charlib
    netlist = Path(netlist) if netlist else source_netlist(lib_path)
    sim, _ = charlib.simulate_point(netlist, "ay_fall", "typ", slew, load)
    cell = libread.cell_of(libread.load(lib_path), charlib.CELL)
    tab = libread.lookup(libread.arc(cell, "Y", "A", "combinational")
                         .get_groups("cell_fall")[0], slew, load)
    ok = abs(sim - tab) <= max(RECHECK_REL * abs(tab), RECHECK_ABS)
    return sim, tab, ok


def bench_check(corner: str, netlist: Path | str | None = None, sim: dict | None = None,
                rel: float = BENCH_REL) -> list[tuple[str, float, float, bool]]:
    """(when, bench pW, kit Liberty pW, ok) for the kit's two enabled states.

    sim: the bench's by-state result if already run (charlib.by_state of kit_leakage)."""
    from haburst import charlib
    if sim is None:
        sim = charlib.by_state(charlib.kit_leakage(corner, Path(netlist) if netlist else None))
    kit = libread.kit_cell(corner)
    out = []
    for state, when in KIT_ENABLED.items():
        lib = libread.leakage(kit, when)
        out.append((when, sim[state], lib, abs(sim[state] - lib) <= rel * lib))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.libcheck")
    ap.add_argument("paths", nargs="*", type=Path)
    ap.add_argument("--recheck", type=Path, help="typ Liberty to re-simulate one arc of")
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--bench", action="store_true",
                    help="leakage bench on the kit's einvn_2 CDL vs its Liberty, every corner")
    a = ap.parse_args(argv)
    bad = 0
    if a.bench:
        for corner in tech.CORNERS:
            for when, sim, lib, ok in bench_check(corner):
                print(f"{corner} leakage {libread.KIT_CELL} {when}: bench {sim:.4g} pW, "
                      f"Liberty {lib:.4g} pW: {'ok' if ok else 'OUT OF TOLERANCE'}")
                bad += not ok
    if a.recheck:
        sim, tab, ok = recheck_arc(a.recheck, a.netlist)
        print(f"A->Y fall typ slew 0.174 load 0.0648: simulated {sim:.5f} ns, "
              f"table {tab:.5f} ns: {'ok' if ok else 'OUT OF TOLERANCE'}")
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
