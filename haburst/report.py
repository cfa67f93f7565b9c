"""Write reports/hb_tinv_2.md: hb_tinv_2 beside the kit's sg13g2_einvn_2.

    python3 -m haburst.report [--lib-dir lib] [--out reports/hb_tinv_2.md]

Figures come from the committed Liberty (lib/) and the kit Liberty.  Delays are read at
the mid table point: input slew 0.174 ns, external load 0.0648 pF.  Our load index is
the external load; the kit's einvn_2 index is the external load plus Z's own
capacitance, so the kit table is read at 0.0648 pF + C(Z) (rise_capacitance for rise
tables, fall_capacitance for fall tables), bilinear as STA does.

sg13g2_einvn_2 has TE_B, active low: state "enabled" is our EN=1 and its TE_B=0,
"Hi-Z" is our EN=0 and its TE_B=1.  Its leakage lists only the two enabled states; its
Hi-Z leakage comes from the project's leakage bench on the kit's CDL, which is checked
against the two states the kit does list (haburst.libcheck.bench_check).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from haburst import charlib, libcheck, libread, tech
from haburst.charlib import CELL, MID_LOAD, MID_SLEW, lib_name

KIT = libread.KIT_CELL


def our_lib(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{lib_name(corner)}.lib"


def _kit_delay(kcell, related, ttype, table, load):
    t = libread.arc(kcell, "Z", related, ttype)
    if t is None or not t.get_groups(table):
        return None
    zpin = kcell.get_group("pin", "Z")
    off = libread.attr(zpin, "rise_capacitance" if "rise" in table else "fall_capacitance")
    return libread.lookup(t.get_groups(table)[0], MID_SLEW, load + off)


def figures(corner: str, lib_dir: Path | str = tech.ROOT / "lib") -> dict:
    """Our and the kit's figures at one corner (ns, pF, pW, um^2)."""
    ours = libread.cell_of(libread.load(our_lib(lib_dir, corner)), CELL)
    kit = libread.kit_cell(corner)
    od = lambda rel, tt, tb: libread.lookup(
        libread.arc(ours, "Y", rel, tt).get_groups(tb)[0], MID_SLEW, MID_LOAD)
    f = {"area": (libread.attr(ours, "area"), libread.attr(kit, "area"))}
    f["A->Y rise"] = (od("A", "combinational", "cell_rise"),
                      _kit_delay(kit, "A", "combinational", "cell_rise", MID_LOAD))
    f["A->Y fall"] = (od("A", "combinational", "cell_fall"),
                      _kit_delay(kit, "A", "combinational", "cell_fall", MID_LOAD))
    f["A->Y rise_transition"] = (od("A", "combinational", "rise_transition"),
                                 _kit_delay(kit, "A", "combinational", "rise_transition", MID_LOAD))
    f["A->Y fall_transition"] = (od("A", "combinational", "fall_transition"),
                                 _kit_delay(kit, "A", "combinational", "fall_transition", MID_LOAD))
    f["enable, Y rise"] = (od("EN", "three_state_enable", "cell_rise"),
                           _kit_delay(kit, "TE_B", "three_state_enable_rise", "cell_rise", MID_LOAD))
    f["enable, Y fall"] = (od("EN", "three_state_enable", "cell_fall"), None)
    f["disable, Y 0->Z"] = (od("EN", "three_state_disable", "cell_rise"),
                            _kit_delay(kit, "TE_B", "three_state_disable_rise", "cell_rise", MID_LOAD))
    f["disable, Y 1->Z"] = (od("EN", "three_state_disable", "cell_fall"), None)
    for ours_pin, kit_pin in (("A", "A"), ("EN", "TE_B")):
        op, kp = ours.get_group("pin", ours_pin), kit.get_group("pin", kit_pin)
        for a in ("rise_capacitance", "fall_capacitance"):
            f[f"C({ours_pin}) {a.split('_')[0]}"] = (libread.attr(op, a), libread.attr(kp, a))
    # leakage by state: (label, our when, kit when)
    states = [("A=0, enabled (Y=1)", "!A&EN", "!A&!TE_B&Z"),
              ("A=1, enabled (Y=0)", "A&EN", "A&!TE_B&!Z"),
              ("A=0, Hi-Z", "!A&!EN", None),
              ("A=1, Hi-Z", "A&!EN", None)]
    for label, ow, kw in states:
        f[f"leakage {label}"] = (libread.leakage(ours, ow), libread.leakage(kit, kw) if kw else None)
    f["cell_leakage_power"] = (libread.attr(ours, "cell_leakage_power"),
                               libread.attr(kit, "cell_leakage_power"))
    return f




def _unit_scale(key: str) -> tuple[str, float]:
    if key == "area":
        return "um^2", 1.0
    if key.startswith("C("):
        return "fF", 1e3
    if "leakage" in key:
        return "pW", 1.0
    return "ps", 1e3


def _fmt(x, scale):
    return "—" if x is None else f"{x * scale:.4g}"


def render(lib_dir: Path | str = tech.ROOT / "lib") -> str:
    out = [f"# {CELL} beside the kit's {KIT}", "",
           "Written by `python3 -m haburst.report` from the committed Liberty "
           f"(`lib/hb_*.lib`) and the kit Liberty (`sg13g2_stdcell_*.lib`, cell `{KIT}`).",
           "",
           f"* Delays at the mid table point: input slew {MID_SLEW} ns (20-80 %), "
           f"external load {MID_LOAD} pF. The kit's load index includes Z's own "
           f"capacitance, so its table is read at {MID_LOAD} pF + C(Z).",
           f"* {KIT}'s TE_B is active low: 'enabled' = our EN=1 / its TE_B=0; "
           "'Hi-Z' = our EN=0 / its TE_B=1. The kit lists leakage only for the two "
           "enabled states; our Hi-Z leakage is the mean of Y held at VSS and at VDD.",
           "* The kit Liberty gives only the rise forms of its enable/disable arcs; "
           "its disable convention is not stated (its table is flat in load), ours uses "
           "a 10 kOhm pull (docs/characterization.md), so those rows compare loosely.",
           "* The kit's Hi-Z leakage (rows marked 'kit: bench') is simulated: the project's "
           "leakage bench (docs/characterization.md) on the kit's sg13g2_einvn_2 CDL, which "
           "carries no diffusion areas. The line under each table checks that bench "
           "against the two states the kit's Liberty lists (within 10 %).",
           "* The kit's cell_leakage_power is the mean of its two enabled states; ours is "
           "the mean of all four.",
           "* Ratio = ours / kit.",
           "* What limits the enabled-state leakage, and the orderings tried: docs/leakage.md.", ""]
    for corner in tech.CORNERS:
        f = figures(corner, lib_dir)
        kit_hiz = charlib.by_state(charlib.kit_leakage(corner))
        bench = libcheck.bench_check(corner, sim=kit_hiz)
        for a in (0, 1):
            o, _ = f.pop(f"leakage A={a}, Hi-Z")
            f[f"leakage A={a}, Hi-Z (kit: bench)"] = (o, kit_hiz[(a, 0)])
        f["cell_leakage_power"] = f.pop("cell_leakage_power")
        c = tech.CORNERS[corner]
        out += [f"## {corner}: {c['lib']} ({c['mos']}, {c['vdd']} V, {c['temp']:g} C)", "",
                f"| figure | unit | {CELL} | {KIT} | ratio |", "| --- | --- | ---: | ---: | ---: |"]
        for k, (o, kv) in f.items():
            unit, sc = _unit_scale(k)
            ratio = f"{o / kv:.3f}" if (o is not None and kv) else "—"
            out.append(f"| {k} | {unit} | {_fmt(o, sc)} | {_fmt(kv, sc)} | {ratio} |")
        out += ["", f"Leakage bench on the kit's CDL against its Liberty, enabled states: " +
                "; ".join(f"`{w}` {b:.4g} pW vs {lib:.4g} pW ({b / lib:.3f}, "
                          f"{'within' if ok else 'OUTSIDE'} 10 %)" for w, b, lib, ok in bench), ""]
    return "\n".join(out)


def write(lib_dir=None, out=None) -> Path:
    out = Path(out or tech.ROOT / "reports" / f"{CELL}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(lib_dir or tech.ROOT / "lib"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.report")
    ap.add_argument("--lib-dir", type=Path, default=tech.ROOT / "lib")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    print(f"wrote {write(a.lib_dir, a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
