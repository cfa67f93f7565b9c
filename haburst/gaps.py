"""Targets of hb_tinv_2 against the kit's sg13g2_einvn_2; write GAPS.md.

    python3 -m haburst.gaps            # writes GAPS.md from the committed lib/*.lib
    python3 -m haburst.gaps --print    # prints it

Targets, at each corner:
  * leakage in each enabled state (A=0 and A=1, EN=1) <= 1/3 of sg13g2_einvn_2's;
  * A->Y cell_rise and cell_fall at the mid point (slew 0.174 ns, load 0.0648 pF)
    <= 1.10 x sg13g2_einvn_2's (its table read at 0.0648 pF + C(Z));
  * area <= 1.0 x sg13g2_einvn_2's.
GAPS.md has one row per unmet figure.  It depends only on the committed Liberty and
the kit Liberty, so it is reproducible.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from haburst import tech
from haburst.report import figures, our_lib

LEAK_MAX = 1 / 3
DELAY_MAX = 1.10
AREA_MAX = 1.0


def rows(lib_dir: Path | str = tech.ROOT / "lib") -> list[dict]:
    """Every target figure: file, what, target, measured, met."""
    out = []
    for corner in tech.CORNERS:
        f = figures(corner, lib_dir)
        lib = our_lib(Path("lib"), corner).as_posix()
        if corner == "typ":
            o, k = f["area"]
            out.append(dict(file=lib, what="area (hb_tinv_2 / sg13g2_einvn_2)",
                            target=f"<= {AREA_MAX:.2f}x ({k * AREA_MAX:.4g} um^2)",
                            measured=f"{o / k:.3f}x ({o:.4g} um^2)", met=o <= k * AREA_MAX))
        for st in ("A=0, enabled (Y=1)", "A=1, enabled (Y=0)"):
            o, k = f[f"leakage {st}"]
            out.append(dict(file=lib, what=f"{corner} leakage {st}",
                            target=f"<= 1/3 of kit ({k * LEAK_MAX:.4g} pW)",
                            measured=f"{o:.4g} pW ({o / k:.3f}x kit {k:.4g} pW)",
                            met=o <= k * LEAK_MAX))
        for edge in ("rise", "fall"):
            o, k = f[f"A->Y {edge}"]
            out.append(dict(file=lib, what=f"{corner} A->Y cell_{edge}, slew 0.174 ns, load 0.0648 pF",
                            target=f"<= {DELAY_MAX:.2f}x kit ({k * DELAY_MAX * 1e3:.4g} ps)",
                            measured=f"{o * 1e3:.4g} ps ({o / k:.3f}x kit {k * 1e3:.4g} ps)",
                            met=o <= k * DELAY_MAX))
    return out


def render(lib_dir: Path | str = tech.ROOT / "lib") -> str:
    r = rows(lib_dir)
    unmet = [x for x in r if not x["met"]]
    out = ["# GAPS: hb_tinv_2 targets not met",
           "",
           "Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib` and the kit's "
           "`sg13g2_einvn_2`. Targets: leakage in each enabled state <= 1/3 of the kit's, "
           "A->Y delay at slew 0.174 ns / load 0.0648 pF <= 1.10x, area <= 1.0x; at each corner. "
           f"{len(unmet)} of {len(r)} figures unmet.",
           "",
           "| file | what | target | measured |",
           "| --- | --- | --- | --- |"]
    out += [f"| {x['file']} | {x['what']} | {x['target']} | {x['measured']} |" for x in unmet]
    if not unmet:
        out.append("| — | all targets met | — | — |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.gaps")
    ap.add_argument("--print", action="store_true", help="print GAPS.md instead of writing it")
    ap.add_argument("--lib-dir", type=Path, default=tech.ROOT / "lib")
    ap.add_argument("--out", type=Path, default=tech.ROOT / "GAPS.md")
    a = ap.parse_args(argv)
    text = render(a.lib_dir)
    if a.print:
        print(text, end="")
    else:
        a.out.write_text(text)
        print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
