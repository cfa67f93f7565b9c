"""The mission's parts: every cell, row, block, view, corner and damage kind it names,
each with the rule that shows it built.  reports/GAPS.md lists every part not built
(haburst.gaps); tests/test_gaps.py holds this list against what is built.

    python3 -m haburst.mission         # every part: built, or what is missing

A part is found by what it is, never by a cell's name:
  Role(role)        cell    a cell of the list whose description declares the role
                            (CellSpec.role);
  RowOf(roles)      row     a row of haburst.cells.rows holding (row or channel) a cell of
                            every role, and swept after extraction: a reports/*.json of the
                            bridge bench naming the row, run on its .pex.spice netlist, with
                            amplitudes at codes 0..16 (both sides) at every corner it ran;
  Module(role)      block   a module of rtl/*.v declaring `// role: ROLE` (the line before
                            its `module`) that the routed block's Verilog instantiates;
  View(path, needs) view    for every cell of the list the file PATH exists ({cell}; {lib}:
                            each corner's Liberty name; build=True: under tech.BUILD, made by
                            the build) and matches every regex of NEEDS (same fields);
  Corner(lib)       corner  tech.CORNERS holds it and lib/hb_LIB.lib holds every cell;
  Damage(kind)      damage  haburst.damage.make_all writes a copy of that kind (its key) and
                    kind    a test (tests/test_*.py) names it.
"""
from __future__ import annotations

import ast
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KINDS = ("cell", "row", "block", "view", "corner", "damage kind")
CODES = 16                      # the thermometer codes a row is swept over (plus code 0)


@dataclass
class World:
    """What is built, as the rules read it."""
    root: Path
    build: Path
    cells: dict[str, str]                   # cell -> the role its description declares
    rows: dict[str, tuple[str, ...]]        # row -> the cells it holds
    corners: dict[str, str]                 # corner -> its Liberty name
    block: str | None = None                # the routed block's Verilog (None: not written)
    block_error: str = ""

    @classmethod
    def here(cls) -> "World":
        from haburst import cells, tech
        from haburst.cells import rows
        held = {}
        for r in rows.ROWS:
            s = rows.spec(r)
            held[r] = tuple(sorted({i.cell for i in s.row + s.channel}))
        w = cls(tech.ROOT, tech.BUILD,
                {c: getattr(cells.spec(c), "role", "") for c in cells.CELLS}, held,
                {k: v["lib"] for k, v in tech.CORNERS.items()})
        try:
            from haburst import flow
            w.block = flow.block_verilog()
        except Exception as e:      # a block that cannot be written holds nothing
            w.block_error = f"{type(e).__name__}: {e}"
        return w

    def sweep(self, row: str) -> str:
        """"" when a reports/*.json sweeps the row after extraction, else why not."""
        why = f"no reports/*.json of the bridge bench names {row}"
        for f in sorted((self.root / "reports").glob("*.json")):
            try:
                d = json.loads(f.read_text())
            except (OSError, ValueError):
                continue
            if not isinstance(d, dict) or d.get("row") != row:
                continue
            dc = d.get("dc")
            if not str(d.get("netlist", "")).endswith(".pex.spice"):
                why = f"reports/{f.name}: not run on the extracted netlist"
            elif not isinstance(dc, dict) or not dc:
                why = f"reports/{f.name}: no DC sweep"
            elif all(len(c.get(s, {}).get("amp_mv", [])) >= CODES + 1
                     for c in dc.values() for s in ("n", "p")):
                return ""
            else:
                why = f"reports/{f.name}: fewer than codes 0..{CODES} at some corner"
        return why


def _fill(template: str, cell: str = "", lib: str = "", regex: bool = False) -> str:
    q = re.escape if regex else str
    return template.replace("{cell}", q(cell)).replace("{lib}", q(lib))


@dataclass(frozen=True)
class Role:
    role: str
    KIND = "cell"

    def shows(self) -> str:
        return f"a cell of the list declaring role '{self.role}'"

    def missing(self, w: World) -> str:
        if any(r == self.role for r in w.cells.values()):
            return ""
        return f"no cell declares role '{self.role}'"


@dataclass(frozen=True)
class RowOf:
    roles: tuple[str, ...]
    KIND = "row"

    def shows(self) -> str:
        return (f"a row holding a cell of each role ({', '.join(self.roles)}), swept "
                f"over codes 0..{CODES} after extraction")

    def missing(self, w: World) -> str:
        lacks = {r: [x for x in self.roles if x not in {w.cells.get(c, "") for c in cs}]
                 for r, cs in w.rows.items()}
        full = [r for r, x in lacks.items() if not x]
        if not full:
            if not lacks:
                return "no rows"
            r = min(lacks, key=lambda k: (len(lacks[k]), k))
            return f"no row holds every role; {r} lacks {', '.join(lacks[r])}"
        whys = [w.sweep(r) for r in full]
        return "" if "" in whys else "; ".join(whys)


@dataclass(frozen=True)
class Module:
    role: str
    KIND = "block"

    def shows(self) -> str:
        return f"a module of rtl/*.v declaring `// role: {self.role}`, in the routed block"

    def missing(self, w: World) -> str:
        pat = re.compile(rf"^\s*//\s*role:\s*{re.escape(self.role)}\s*\n\s*module\s+(\w+)",
                         re.M)
        mods = [m.group(1) for f in sorted((w.root / "rtl").glob("*.v"))
                for m in pat.finditer(f.read_text(errors="replace"))]
        if not mods:
            return f"no rtl/*.v module declares role '{self.role}'"
        if w.block is None:
            return f"the block's Verilog cannot be written ({w.block_error})"
        if any(re.search(rf"^\s*{m}\s+\w+\s*\(", w.block, re.M) for m in mods):
            return ""
        return f"the routed block instantiates no {', '.join(mods)}"


@dataclass(frozen=True)
class View:
    path: str
    needs: tuple[str, ...] = ()
    build: bool = False
    KIND = "view"

    def shows(self) -> str:
        where = "build/" if self.build else ""
        lib = " ({lib}: each corner's Liberty name)" if "{lib}" in self.path + "".join(
            self.needs) else ""
        return f"every cell: {where}{self.path}" + (
            f" matching {' and '.join(f'`{n}`' for n in self.needs)}" if self.needs else "") + lib

    def missing(self, w: World) -> str:
        base = w.build if self.build else w.root
        if not w.cells:
            return "no cells"
        if self.build and not base.is_dir():
            return f"no {base.name}/ (made by the build): cannot be judged"
        libs = list(w.corners.values()) or [""]
        lacks = []
        for c in sorted(w.cells):
            ok = True
            for lib in (libs if "{lib}" in self.path else [""]):
                f = base / _fill(self.path, c, lib)
                text = f.read_text(errors="replace") if f.is_file() else None
                needs = [_fill(n, c, x, regex=True) for n in self.needs
                         for x in (libs if "{lib}" in n else [lib])]
                ok = ok and text is not None and all(re.search(n, text, re.M) for n in needs)
            if not ok:
                lacks.append(c)
        if len(lacks) == len(w.cells) > 1:
            return f"lacking for every cell of the list ({len(lacks)})"
        return f"lacking for {', '.join(lacks)}" if lacks else ""


@dataclass(frozen=True)
class Corner:
    lib: str
    KIND = "corner"

    def shows(self) -> str:
        return f"in tech.CORNERS, lib/hb_{self.lib}.lib holding every cell"

    def missing(self, w: World) -> str:
        if self.lib not in w.corners.values():
            return "not in tech.CORNERS"
        f = w.root / "lib" / f"hb_{self.lib}.lib"
        if not f.is_file():
            return f"no lib/{f.name}"
        text = f.read_text(errors="replace")
        lacks = [c for c in sorted(w.cells)
                 if not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(c)}"?\s*\)', text, re.M)]
        return f"lib/{f.name} lacks {', '.join(lacks)}" if lacks else ""


@dataclass(frozen=True)
class Damage:
    kind: str
    KIND = "damage kind"

    def shows(self) -> str:
        return f"haburst.damage writes `{self.kind}` copies and a test applies them"

    def missing(self, w: World) -> str:
        src = w.root / "haburst" / "damage.py"
        try:
            tree = ast.parse(src.read_text())
        except (OSError, SyntaxError) as e:
            return f"haburst/damage.py unreadable ({type(e).__name__})"
        made = {k.value for f in ast.walk(tree)
                if isinstance(f, ast.FunctionDef) and f.name == "make_all"
                for d in ast.walk(f) if isinstance(d, ast.Dict)
                for k in d.keys if isinstance(k, ast.Constant)}
        if self.kind not in made:
            return "haburst.damage.make_all writes no such copy"
        pat = re.compile(rf"[\"']{re.escape(self.kind)}(\.\w+)?[\"']")
        tests = [t for t in sorted((w.root / "tests").glob("test_*.py"))
                 if t.name != "test_gaps.py"]
        if any(pat.search(t.read_text(errors="replace")) for t in tests):
            return ""
        return "no test applies it"


RULES = {r.__name__: r for r in (Role, RowOf, Module, View, Corner, Damage)}


@dataclass(frozen=True)
class Part:
    kind: str
    name: str
    rule: object
    source: str = field(default="", compare=False)

    @property
    def what(self) -> str:
        """Its GAPS row's first column."""
        return f"{self.kind}: {self.name}"


def parse(d: dict) -> Part:
    """A part from its plain form {"kind", "name", "source", "rule": [RULE, {args}]}."""
    try:
        kind, args = d["rule"]
        args = {k: tuple(v) if isinstance(v, list) else v for k, v in args.items()}
        return Part(d["kind"], d["name"], RULES[kind](**args), d.get("source", ""))
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise ValueError(f"mission entry cannot be read: {d!r} ({type(e).__name__})") from e


def _compiles(needs) -> bool:
    try:
        return all(re.compile(_fill(n, "c", "l", regex=True)) for n in needs)
    except re.error:
        return False


LIB = re.compile(r"^(typ|slow|fast)_\dp\d\dV_m?\d+C$")


def check(parts, cell_names=()) -> list[Part]:
    """The list itself, or ValueError on the first entry it cannot judge."""
    seen = set()
    roles = {p.rule.role for p in parts if isinstance(getattr(p, "rule", None), Role)}
    for p in parts:
        r = getattr(p, "rule", None)
        bad = (not isinstance(p, Part) or p.kind not in KINDS or type(r) not in RULES.values()
               or r.KIND != p.kind or not (isinstance(p.name, str) and p.name.strip())
               or not p.source or p.what in seen)
        strs = [s for v in vars(r).values() for s in (v if isinstance(v, tuple) else (v,))
                if isinstance(s, str)] if not bad else []
        bad = bad or not all(s.strip() for s in strs) or any(
            c in s for c in cell_names for s in strs + [p.name])
        if isinstance(r, RowOf):
            bad = bad or not r.roles or not set(r.roles) <= roles
        elif isinstance(r, View):
            bad = bad or "{cell}" not in r.path + "".join(r.needs) or not _compiles(r.needs)
        elif isinstance(r, Corner):
            bad = bad or not LIB.match(r.lib)
        elif isinstance(r, Damage):
            bad = bad or not re.fullmatch(r"[a-z][a-z0-9_]*", r.kind)
        if bad:
            raise ValueError(f"mission entry cannot be judged: {p!r}")
        seen.add(p.what)
    if not parts:
        raise ValueError("the mission list is empty")
    return list(parts)


def judge(parts, w: World) -> list[tuple[Part, str]]:
    """(part, "" when built else what is missing) for every part."""
    return [(p, p.rule.missing(w)) for p in parts]


SLICE = "the slice: SW1/SW2 pair, thermometer legs, pre-drivers x2/x4/x8, a bidirectional " \
        "shift-register bit, a NAND/NOR break-before-make pair, keepers"
NEXT = "next: comparator, receiver, pre-emphasis legs, replica leg, tie/enable/spare cells"
VIEWS = "views: GDS, LEF, Liberty, Verilog, CDL, extracted netlists, a datasheet per cell"
KIT = "the kit's six Liberty corners"
LVS = "LVS damaged copies"
_cells = [("pre-driver x2", SLICE), ("pre-driver x4", SLICE), ("pre-driver x8", SLICE),
          ("SW1/SW2 pair", SLICE), ("base switch", "the bridge's lower base beside the legs"),
          ("thermometer leg", SLICE), ("keeper", SLICE),
          ("bidirectional shift-register bit", SLICE), ("break-before-make pair", SLICE),
          ("comparator", NEXT), ("receiver", NEXT), ("pre-emphasis leg", NEXT),
          ("replica leg", NEXT), ("tie cell", NEXT), ("enable cell", NEXT),
          ("spare cell", NEXT)]
PARTS: list[Part] = check([Part("cell", n, Role(n), s) for n, s in _cells] + [
    Part("row", "switch row", RowOf(("SW1/SW2 pair", "base switch", "thermometer leg",
                                     "keeper")), "rows swept over 16 codes after extraction"),
    Part("row", "slice", RowOf(("SW1/SW2 pair", "thermometer leg", "pre-driver x2",
                                "pre-driver x4", "pre-driver x8",
                                "bidirectional shift-register bit", "break-before-make pair",
                                "keeper")), SLICE),
    Part("block", "calibration controller", Module("calibration controller"),
         "a calibration controller in Verilog routed with every cell"),
    Part("view", "GDS", View("cells/{cell}.gds", build=True), VIEWS),
    Part("view", "LEF", View("lef/{cell}.lef", (r"^MACRO {cell}\b",)), VIEWS),
    Part("view", "Liberty", View("lib/hb_{lib}.lib", (r"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)",)),
         VIEWS),
    Part("view", "Verilog", View("verilog/hb_cells.v", (r"^module {cell}\b",)), VIEWS),
    Part("view", "CDL", View("cdl/{cell}.cdl", (r"(?i)^\.SUBCKT {cell}\s",)), VIEWS),
    Part("view", "extracted netlist",
         View("cells/{cell}.pex.spice", (r"(?i)^\.subckt {cell}\s",), build=True), VIEWS),
    Part("view", "datasheet", View("docs/datasheets/{cell}.md", (r"^# {cell}\b", "{lib}")),
         VIEWS),
] + [Part("corner", lib, Corner(lib), KIT) for lib in (
    "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C",
    "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C")] + [
    Part("corner", "typ_1p20V_125C", Corner("typ_1p20V_125C"), "the mission adds typ 125 C"),
    Part("damage kind", "LVS: a device's W or L just past the deck's tolerance",
         Damage("size_past_tolerance"), LVS),
    Part("damage kind", "LVS: two ports swapped in the .SUBCKT line",
         Damage("subckt_ports_swapped"), LVS),
])


def main() -> int:
    for p, why in judge(PARTS, World.here()):
        print(f"{'built' if not why else 'MISSING':8} {p.what}" + (f": {why}" if why else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
