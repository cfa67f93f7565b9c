"""Every cell's targets against its kit peer, from its description; write reports/GAPS.md.

    python3 -m haburst.gaps            # writes reports/GAPS.md from the committed lib/*.lib
    python3 -m haburst.gaps --print    # prints it

A description's `targets` name ratios to the kit peer (haburst.cells.tinv.TARGETS):
  area             area at typ <= x the kit's;
  delay            each combinational cell_rise / cell_fall at the mid point (slew
                   0.174 ns, the cell's load index_2[3], the kit peer's external mid load)
                   <= x the kit's (its table read at load + C(out));
  input_cap        C (pin capacitance) of each input of a function <= x the kit's, from
                   the same pins deck run on the kit's CDL (our convention reads the
                   kit's own circuit about 1.28x above its Liberty's figure);
  enabled_leakage  each driven leakage state <= x the kit's (its Liberty);
  hiz_leakage      each released (Hi-Z) state, output held at 0 and at 1, <= x the kit's
                   from the same leakage bench on its CDL;
at every corner.  At a corner the kit ships no Liberty for (typ 125 C) every kit figure
comes from the decks on its CDL (report.figures), its area from its LEF.  reports/GAPS.md has one row per unmet figure: what, target, measured.  The
cells' figures depend only on the committed Liberty, the kit Liberty and the kit's CDL.

A switch cell has no kit peer and no targets, so it adds no figure; but while any switch
cell of the list is not instantiated in the routed block (haburst.flow.block_verilog),
one row says so.  The CI cost ledger adds one figure (cost_rows): reports/ci_cost.json's
projection to the mission's library against its limit (at most 60 min); a missing or
unreadable file is a row too (not run is not met).

A second table lists every part the mission names (haburst/mission.py: cells, rows, the
block, views, corners, damage kinds) that is not built, each judged by its rule
(mission_rows; docs/gaps.md).
"""
from __future__ import annotations

import argparse
import re
import sys
from fractions import Fraction
from pathlib import Path

from haburst import cells, tech
from haburst.report import figures, our_lib
from haburst.spec import support

KIND = {"area": "area", "delay": "delay", "input_cap": "cap",
        "enabled_leakage": "leak_enabled", "hiz_leakage": "leak_hiz"}


def _ratio(x: float) -> str:
    """1/3 as a fraction, 1.1 as 1.10x."""
    if abs(x * 100 - round(x * 100)) < 1e-9:
        return f"{x:.2f}x"
    f = Fraction(x).limit_denominator(12)
    return f"{f.numerator}/{f.denominator}"


def in_block(cell: str, block: str) -> bool:
    """An instance of the cell in the block's Verilog (`CELL INSTANCE (`)."""
    return re.search(rf"^\s*{re.escape(cell)}\s+\w+\s*\(", block, re.M) is not None


def block_row() -> dict | None:
    """The one row for the cells of the list missing from the routed block, or None.  A
    cell is in the block as an instance of its own or inside an instance of a row (a
    hard macro: its description lists its instances, spec.row and spec.channel)."""
    from haburst import flow
    block = flow.block_verilog()
    inside = {c for r in flow.block_rows() if in_block(r, block) for c in flow.row_cells(r)}
    missing = [c for c in cells.CELLS if not in_block(c, block) and c not in inside]
    if not missing:
        return None
    kinds = "switch cells" if all(cells.spec(c).is_switch for c in missing) else "cells"
    return dict(cell="", corner="", file="", what=f"routed block: {kinds}",
                target="every cell of the list in hb_block (directly or inside a row)",
                measured=f"lacks {', '.join(missing)}", met=False)


def rows(lib_dir: Path | str = tech.ROOT / "lib") -> list[dict]:
    """Every target figure: cell, corner, what, target, measured, met; and the routed
    block's row while a switch cell is missing from it."""
    out = []
    for cell in cells.CELLS:
        spec = cells.spec(cell)
        if not spec.targets:
            continue
        fn_inputs = {p for o in spec.outputs for p in support(o.function)}
        for corner in tech.CORNERS:
            figs = figures(cell, corner, lib_dir)
            lib = our_lib(Path("lib"), corner).as_posix()
            for target, limit in spec.targets.items():
                for f in figs:
                    if f.kind != KIND[target] or (target == "area" and corner != "typ"):
                        continue
                    if target == "input_cap" and f.pin not in fn_inputs:
                        continue
                    sc = 1e3 if f.unit in ("ps", "fF") else 1.0
                    if not (f.ours > 0 and f.kit > 0):
                        # a figure that is not positive was not measured (a leakage
                        # state solved to a negative power): never a pass
                        out.append(dict(cell=cell, corner=corner, file=lib,
                                        what=f"{cell} {corner} {f.key}",
                                        target=f"<= {_ratio(limit)} of {spec.peer.cell}",
                                        measured=f"not measured: ours {f.ours * sc:.4g} "
                                                 f"{f.unit}, kit {f.kit * sc:.4g} {f.unit}",
                                        met=False))
                        continue
                    ratio = f.ours / f.kit
                    src = ", bench" if f.kit_from_bench else ""
                    out.append(dict(
                        cell=cell, corner=corner, file=lib,
                        what=f"{cell} {corner} {f.key}",
                        target=f"<= {_ratio(limit)} of {spec.peer.cell} "
                               f"({f.kit * limit * sc:.4g} {f.unit})",
                        measured=f"{f.ours * sc:.4g} {f.unit} ({ratio:.3f}x kit "
                                 f"{f.kit * sc:.4g} {f.unit}{src})",
                        met=ratio <= limit))
    row = block_row()
    return out + ([row] if row else []) + bridge_rows() + cost_rows() + charlib_rows()


COST_JSON = tech.ROOT / "reports" / "ci_cost.json"
CHARLIB_AB = tech.ROOT / "reports" / "charlib_ab.json"   # haburst.costab
COST_LIMIT_MIN = 60.0           # the mission's hour of CI on 2 cores


def cost_rows(path: Path | str | None = None) -> list[dict]:
    """The cost ledger's figure: {"projection_min", "limit_min", "dominant": [steps]} from
    the cost step.  Unmet when the projection exceeds the limit (naming the dominant
    steps), or when the file is missing or unreadable (a check that did not run)."""
    import json
    path = Path(path or COST_JSON)
    limit = COST_LIMIT_MIN
    row = dict(cell="", corner="", file=f"reports/{path.name}",
               what="CI cost: projection to the mission's library on 2 cores", met=False)
    try:
        d = json.loads(path.read_text())
        proj = float(d["projection_min"])
        limit = min(float(d["limit_min"]), COST_LIMIT_MIN)
        dom = d.get("dominant", [])
        if not isinstance(dom, list):
            raise TypeError("dominant is not a list")
    except FileNotFoundError:
        return [row | dict(target=f"<= {limit:g} min (reports/{path.name}, the cost step)",
                           measured="not run: no cost projection")]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return [row | dict(target=f"<= {limit:g} min (reports/{path.name})",
                           measured=f"unreadable ({type(e).__name__}: {e})")]
    names = [str(x.get("step") or x.get("name") or x) if isinstance(x, dict) else str(x)
             for x in dom]
    return [row | dict(target=f"<= {limit:g} min", met=proj <= limit,
                       measured=f"{proj:.1f} min; dominant: "
                                f"{', '.join(names) or 'not named'}")]


def charlib_rows(path: Path | str | None = None) -> list[dict]:
    """The characterizer's cost against the one before issue 16, measured side by side
    on one machine (haburst.costab, reports/charlib_ab.json): unmet above 1/6 of the
    base's core-seconds per cell and corner, or when the file is missing or unreadable."""
    import json
    path = Path(path or CHARLIB_AB)
    row = dict(cell="", corner="", file=f"reports/{path.name}", met=False,
               what="characterizer: core-seconds per cell and corner, against 6aaea3b's",
               target="<= 1/6 (issue 16; python3 -m haburst.costab)")
    try:
        d = json.loads(path.read_text())
        new, old = float(d["head"]["per_cell_corner"]), float(d["base"]["per_cell_corner"])
        target = float(d["target"])
        if not (new > 0 and old > 0 and 0 < target <= 1 / 6):
            raise ValueError(f"figures {new}, {old}, target {target}")
    except FileNotFoundError:
        return [row | dict(measured="not run: no side-by-side measurement")]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return [row | dict(measured=f"unreadable ({type(e).__name__}: {e})")]
    ratio = new / old
    return [row | dict(met=ratio <= target,
                       measured=f"{new:.1f} core-s at {d['head']['commit']} against {old:.1f} "
                                f"at {d['base']['commit']}: 1/{1 / ratio:.2f}")]


def mission_rows(world=None, parts=None) -> list[dict]:
    """One row per part the mission names (haburst.mission.PARTS): met when its rule
    finds it built; `measured` says what is missing."""
    from haburst import mission
    parts = mission.PARTS if parts is None else parts
    w = world if world is not None else mission.World.here()
    return [dict(cell="", corner="", file="haburst/mission.py", what=p.what,
                 target=p.rule.shows(), measured=why or "built", met=not why)
            for p, why in mission.judge(parts, w)]


def _cell(text: str) -> str:
    return str(text).replace("|", "\\|")


MISSION_HEAD = "## Parts the mission names, not built"


def mission_section(world=None, parts=None) -> list[str]:
    m = mission_rows(world, parts)
    todo = [x for x in m if not x["met"]]
    out = ["", MISSION_HEAD, "",
           "From the one list `haburst/mission.py`: each cell, row, block, view, corner and "
           "damage kind the mission names, judged built by its rule (the target column; "
           f"docs/gaps.md). {len(todo)} of {len(m)} parts not built.",
           "",
           "| what | target | measured |",
           "| --- | --- | --- |"]
    out += [f"| {_cell(x['what'])} | {_cell(x['target'])} | {_cell(x['measured'])} |"
            for x in todo]
    if not todo:
        out.append("| — | every part built | — |")
    return out


def listed_parts(text: str) -> list[str] | None:
    """The first column of every row of GAPS.md's mission table (None: no such table)."""
    if MISSION_HEAD not in text:
        return None
    out = []
    for line in text.split(MISSION_HEAD, 1)[1].splitlines():
        if line.startswith("#"):
            break
        if line.startswith("| ") and not line.startswith(("| what |", "| --- |", "| — |")):
            out.append(re.split(r"(?<!\\) \| ", line[2:], maxsplit=1)[0].replace("\\|", "|"))
    return out


def mission_mismatch(text: str, world=None, parts=None) -> list[str]:
    """What GAPS.md's mission table gets wrong against the list judged now: a part
    neither built nor listed, a part listed but built, a row no mission entry holds."""
    rows = {r["what"]: r for r in mission_rows(world, parts)}
    listed = listed_parts(text)
    if listed is None:
        return ["GAPS.md has no table of the mission's parts"]
    out = [f"{w}: listed twice" for w in sorted({w for w in listed if listed.count(w) > 1})]
    for w in listed:
        if w not in rows:
            out.append(f"{w}: listed, but no mission entry")
        elif rows[w]["met"]:
            out.append(f"{w}: listed, but built")
    out += [f"{w}: neither built nor listed" for w, r in rows.items()
            if not r["met"] and w not in listed]
    return out


def bridge_rows() -> list[dict]:
    """The bridge bench's figures not met, from the committed reports/switch_row.json."""
    import json
    from haburst import bridge
    if not bridge.REPORT_JSON.is_file():
        return [dict(cell="", corner="", file="", what="switch row after extraction",
                     target="reports/switch_row.json (make sweep)", measured="not run",
                     met=False)]
    res = json.loads(bridge.REPORT_JSON.read_text())
    return [dict(cell=res.get("row", ""), corner="", file="reports/switch_row.json", met=False,
                 **r) for r in bridge.gap_rows(res)]


def _no_kit_note() -> str:
    """The corners the kit ships no Liberty for, and where their kit figures come from."""
    libs = [c["lib"] for c in tech.CORNERS.values() if not c["kit"]]
    if not libs:
        return ""
    return (f"At {', '.join(libs)}, where the kit ships no Liberty, every kit figure (delay, "
            "leakage, input capacitance) comes from those decks on the kit peer's CDL "
            "(\"bench\" in the measured column; libcheck.bench_reference checks the leakage "
            "bench there) and no kit Liberty is read. ")


FOUND_HEAD = "## Found in files a helper could not touch, not yet mended"


def found_section() -> list[str]:
    """haburst.found.FOUND, a row each."""
    from haburst.found import FOUND
    out = ["", FOUND_HEAD, "", f"From `haburst/found.py`: {len(FOUND)} entries.", "",
           "| file | found | by |", "| --- | --- | --- |"]
    out += [f"| {_cell(f['file'])} | {_cell(f['found'])} | {_cell(f['by'])} |" for f in FOUND]
    if not FOUND:
        out.append("| — | nothing open | — |")
    return out


def render(lib_dir: Path | str = tech.ROOT / "lib", world=None, parts=None) -> str:
    r = rows(lib_dir)
    unmet = [x for x in r if not x["met"]]
    groups: dict[tuple, list[str]] = {}
    for c in (c for c in cells.CELLS if cells.spec(c).targets):
        groups.setdefault(tuple(cells.spec(c).targets.items()), []).append(c)
    tgt = "; ".join(", ".join(names) + ": " + ", ".join(f"{k} <= {_ratio(v)}" for k, v in t)
                    for t, names in groups.items())
    out = ["# GAPS: targets not met",
           "",
           "Written by `python3 -m haburst.gaps` from the committed `lib/hb_*.lib` and each kit "
           "peer's Liberty; for the Hi-Z leakage states (which the kit's Liberty omits) and the "
           "input capacitance (which our convention reads differently) the kit's figure comes "
           "from the same decks run on the kit peer's CDL. " + _no_kit_note() + "Targets (each cell's description, "
           f"ratios to its kit peer, at every corner; area at typ): {tgt}. "
           f"{len(unmet)} of {len(r)} figures unmet.",
           "",
           "| what | target | measured |",
           "| --- | --- | --- |"]
    out += [f"| {x['what']} | {x['target']} | {x['measured']} |" for x in unmet]
    if not unmet:
        out.append("| — | all targets met | — |")
    out += mission_section(world, parts)
    out += found_section()
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m haburst.gaps")
    ap.add_argument("--print", action="store_true", help="print GAPS.md instead of writing it")
    ap.add_argument("--lib-dir", type=Path, default=tech.ROOT / "lib")
    ap.add_argument("--out", type=Path, default=tech.ROOT / "reports" / "GAPS.md")
    a = ap.parse_args(argv)
    tech.kit()
    text = render(a.lib_dir)
    if a.print:
        print(text, end="")
    else:
        a.out.write_text(text)
        print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
