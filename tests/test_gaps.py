"""The one list of the mission's parts (haburst/mission.py) against what is built, and
reports/GAPS.md against both: a part neither built nor listed fails, a part listed but
built fails, a row no mission entry holds fails.  Planted cases (tests/cases/gaps/) show
each direction; the cost ledger's row from reports/ci_cost.json (docs/gaps.md)."""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import pytest

from haburst import cells, gaps, mission, tech
from haburst.mission import Corner, Damage, Module, Part, Role, RowOf, View, World

CASES = tech.ROOT / "tests" / "cases" / "gaps"


# ---- the list itself ----------------------------------------------------------------
def test_mission_list_is_judgeable():
    assert mission.check(mission.PARTS, cells.CELLS) == mission.PARTS


def test_mission_list_names_what_the_issue_names():
    """Every part issue 16 (item 5) and the brief name is an entry of the list."""
    want = [ln.strip() for ln in (CASES / "issue16_parts.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    assert len(want) >= 30
    have = {p.what for p in mission.PARTS}
    assert [w for w in want if w not in have] == []


def test_every_declared_role_is_a_mission_role():
    """A cell's role is one the list names (a misspelt role would match nothing)."""
    roles = {p.rule.role for p in mission.PARTS if isinstance(p.rule, Role)}
    bad = {c: r for c in cells.CELLS if (r := cells.spec(c).role) and r not in roles}
    assert bad == {}


def _garbled(i: int, how: str) -> list:
    parts = list(mission.PARTS)
    kind = {"rowof": "row", "view": "view", "regex": "view", "corner": "corner",
            "damage": "damage kind"}.get(how, "cell")
    p = next(x for x in parts if x.kind == kind)
    k = parts.index(p)
    bad = {
        "kind": lambda: dataclasses.replace(p, kind="cel"),
        "rule kind": lambda: dataclasses.replace(p, kind="row"),
        "no name": lambda: dataclasses.replace(p, name=" "),
        "no source": lambda: dataclasses.replace(p, source=""),
        "role": lambda: dataclasses.replace(p, rule=Role("")),
        "cell name": lambda: dataclasses.replace(p, rule=Role(cells.CELLS[i % len(cells.CELLS)])),
        "rowof": lambda: dataclasses.replace(p, rule=RowOf(("a role nobody names",))),
        "view": lambda: dataclasses.replace(p, rule=View("lef/all.lef")),
        "regex": lambda: dataclasses.replace(p, rule=View("lef/{cell}.lef", ("MACRO ({cell}",))),
        "corner": lambda: dataclasses.replace(p, rule=Corner("typ_1.2V")),
        "damage": lambda: dataclasses.replace(p, rule=Damage("two ports")),
        "rule": lambda: dataclasses.replace(p, rule="Role('comparator')"),
        "not a part": lambda: ("cell", "comparator", Role("comparator")),
    }[how]()
    parts[k] = bad
    return parts


@pytest.mark.parametrize("how", ["kind", "rule kind", "no name", "no source", "role",
                                 "cell name", "rowof", "view", "regex", "corner", "damage",
                                 "rule", "not a part"])
def test_a_garbled_entry_fails(how):
    with pytest.raises(ValueError):
        mission.check(_garbled(3, how), cells.CELLS)


def test_a_repeated_or_removed_list_fails():
    with pytest.raises(ValueError):
        mission.check(mission.PARTS + mission.PARTS[:1])
    with pytest.raises(ValueError):
        mission.check([])


@pytest.mark.parametrize("entry", [
    {"kind": "cell", "name": "x", "source": "s"},
    {"kind": "cell", "name": "x", "source": "s", "rule": ["Nope", {}]},
    {"kind": "cell", "name": "x", "source": "s", "rule": ["Role", {"rol": "x"}]},
    {"kind": "cell", "name": "x", "source": "s", "rule": "Role"},
])
def test_a_garbled_plain_entry_fails(entry):
    with pytest.raises(ValueError):
        mission.parse(entry)


# ---- the list against what is built, and GAPS.md against both ------------------------
def test_gaps_lists_exactly_the_parts_not_built():
    md = (tech.ROOT / "reports" / "GAPS.md").read_text()
    assert gaps.mission_mismatch(md) == []


def test_the_built_parts_today():
    """What the rules find built in this tree (the switch cells, pre-drivers, their row,
    the views but the datasheet, the kit's 1.2 V corners and typ 125 C) and the issue's
    unbuilt parts."""
    why = {p.what: w for p, w in mission.judge(mission.PARTS, World.here())}
    for w in ("cell: pre-driver x8", "cell: keeper", "cell: thermometer leg",
              "row: switch row", "view: LEF", "view: CDL", "corner: typ_1p20V_25C",
              "corner: typ_1p20V_125C"):
        assert why[w] == "", (w, why[w])
    for w in ("cell: comparator", "row: slice", "block: calibration controller",
              "view: datasheet", "corner: typ_1p50V_25C"):
        assert why[w], w


def test_damage_rule_reads_the_damage_module_and_the_tests():
    w = World.here()
    assert Damage("cdl_swapped").missing(w) == ""
    assert "writes no such copy" in Damage("no_such_copy").missing(w)


# ---- planted cases ----------------------------------------------------------------
def planted(tmp_path: Path, **change) -> World:
    d = json.loads((CASES / "planted_world.json").read_text())
    for rel, text in d["tree"].items():
        f = tmp_path / rel
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
    w = World(tmp_path, tmp_path / "build", dict(d["cells"]),
              {r: tuple(c) for r, c in d["rows"].items()}, dict(d["corners"]), d["block"])
    return dataclasses.replace(w, **change)


def planted_parts() -> tuple[list[Part], dict[str, bool]]:
    entries = json.loads((CASES / "planted_mission.json").read_text())
    parts = mission.check([mission.parse(e) for e in entries])
    return parts, {p.what: e["built"] for p, e in zip(parts, entries)}


def test_planted_parts_are_judged(tmp_path):
    parts, built = planted_parts()
    assert len(parts) >= 10 and True in built.values() and False in built.values()
    got = {p.what: why == "" for p, why in mission.judge(parts, planted(tmp_path))}
    assert got == built


def test_a_cell_declaring_a_role_removes_its_row(tmp_path):
    parts, _ = planted_parts()
    w = planted(tmp_path)
    assert "cell: comparator" not in gaps.listed_parts("\n".join(gaps.mission_section(w, parts)))
    w = planted(tmp_path, cells={**w.cells, "hb_fake_cmp": ""})
    listed = gaps.listed_parts("\n".join(gaps.mission_section(w, parts)))
    assert "cell: comparator" in listed and "row: fake row" in listed


def test_an_entry_with_no_way_to_be_built_stays_listed(tmp_path):
    parts, _ = planted_parts()
    every = {c: r for c, r in zip(planted(tmp_path).cells, ("comparator", "thermometer leg",
                                                            "scheduler"))}
    for w in (planted(tmp_path), planted(tmp_path, cells=every)):
        listed = gaps.listed_parts("\n".join(gaps.mission_section(w, parts)))
        assert "cell: oracle" in listed and "row: row with an oracle" in listed


def test_a_row_not_swept_after_extraction_is_not_built(tmp_path):
    rule = RowOf(("comparator", "thermometer leg"))
    w = planted(tmp_path)
    assert rule.missing(w) == ""
    f = tmp_path / "reports" / "fake_sweep.json"
    d = json.loads(f.read_text())
    f.write_text(json.dumps({**d, "netlist": "hb_fake_row.spice"}))
    assert "extracted" in rule.missing(w)
    d["dc"]["ss125"]["p"]["amp_mv"] = d["dc"]["ss125"]["p"]["amp_mv"][:-1]
    f.write_text(json.dumps(d))
    assert "codes" in rule.missing(w)
    f.unlink()
    assert "names" in rule.missing(w)


def test_a_view_without_its_build_is_not_built(tmp_path):
    w = planted(tmp_path, build=tmp_path / "nobuild")
    assert "cannot be judged" in View("cells/{cell}.gds", build=True).missing(w)
    w = planted(tmp_path)
    (tmp_path / "lef" / "hb_fake_inv.lef").write_text("MACRO hb_other\n")
    assert View("lef/{cell}.lef", (r"^MACRO {cell}\b",)).missing(w) == "lacking for hb_fake_inv"


def test_a_block_that_cannot_be_written_holds_no_controller(tmp_path):
    w = planted(tmp_path, block=None, block_error="ValueError: planted")
    assert "cannot be written" in Module("calibration controller").missing(w)
    w = planted(tmp_path, block="module b;\nendmodule\n")
    assert "instantiates no fake_ctl" in Module("calibration controller").missing(w)


@pytest.mark.parametrize("case, wrong", [
    ("gaps_ok.md", []),
    ("gaps_missing_row.md", ["view: datasheet: neither built nor listed"]),
    ("gaps_built_listed.md", ["cell: comparator: listed, but built"]),
    ("gaps_stray_row.md", ["cell: unicorn: listed, but no mission entry"]),
    ("gaps_no_table.md", ["GAPS.md has no table of the mission's parts"]),
])
def test_gaps_check_catches_each_direction(tmp_path, case, wrong):
    parts, _ = planted_parts()
    text = (CASES / case).read_text()
    assert gaps.mission_mismatch(text, planted(tmp_path), parts) == wrong


# ---- the cost ledger's row ----------------------------------------------------------
@pytest.mark.parametrize("case, met, says", [
    ("ci_cost_over.json", False, "84.5 min; dominant: charlib, xcheck, flow"),
    ("ci_cost_under.json", True, "41.0 min"),
    ("ci_cost_raised_limit.json", False, "75.0 min"),
    ("ci_cost_garbled.json", False, "unreadable"),
    ("no_such_ci_cost.json", False, "not run"),
])
def test_cost_row(case, met, says):
    (row,) = gaps.cost_rows(CASES / case)
    assert row["met"] is met and says in row["measured"], row
    assert "60 min" in row["target"]


def test_cost_row_reaches_gaps(monkeypatch):
    """The row in the figures' table of GAPS.md (the cells' figures left out here: they
    run the kit bench)."""
    monkeypatch.setattr(gaps, "figures", lambda *a, **k: [])
    monkeypatch.setattr(gaps, "COST_JSON", CASES / "ci_cost_over.json")
    assert "| CI cost: projection to the mission's library on 2 cores | <= 60 min | 84.5 min" \
        in gaps.render()
    monkeypatch.setattr(gaps, "COST_JSON", CASES / "ci_cost_under.json")
    assert "CI cost" not in gaps.render()


# ---- the characterizer against 6aaea3b, side by side (haburst.costab) ------------------
@pytest.mark.parametrize("case, met, says", [
    ("charlib_ab_past.json", False, "20.0 core-s at abc1234 against 120.0 at 6aaea3b: 1/5.99"),
    ("charlib_ab_inside.json", True, "1/6.01"),
    ("charlib_ab_loose_target.json", False, "unreadable"),    # a target looser than 1/6
    ("charlib_ab_garbled.json", False, "unreadable"),
    ("no_such_charlib_ab.json", False, "not run"),
])
def test_charlib_cost_row(case, met, says):
    """Just past 1/6 of the base's core-seconds per cell and corner (issue 16's target)
    is a row, just inside is not; a file that cannot be read, or that states a looser
    target, is never a pass."""
    (row,) = gaps.charlib_rows(CASES / case)
    assert row["met"] is met and says in row["measured"], row
    assert "1/6" in row["target"]


def test_charlib_cost_row_reaches_gaps(monkeypatch):
    monkeypatch.setattr(gaps, "figures", lambda *a, **k: [])
    monkeypatch.setattr(gaps, "CHARLIB_AB", CASES / "charlib_ab_past.json")
    assert "| characterizer: core-seconds per cell and corner, against 6aaea3b's | <= 1/6" \
        in gaps.render()
    monkeypatch.setattr(gaps, "CHARLIB_AB", CASES / "charlib_ab_inside.json")
    assert "characterizer: core-seconds" not in gaps.render()


@pytest.mark.parametrize("ours, kit, met", [(1e-10, -8.2e-10, False), (-1e-12, 3e-10, False),
                                            (0.0, 3e-10, False), (0.99e-10, 3e-10, True),
                                            (1.01e-10, 3e-10, False)])
def test_a_figure_that_is_not_positive_is_never_met(monkeypatch, ours, kit, met):
    """A Hi-Z state whose kit bench solved to a negative power made ours / kit negative,
    below every limit: such a figure is a row, 'not measured'.  Positive figures are
    judged by their ratio (1/3 of 3e-10 is 1e-10: 0.99e-10 is inside, 1.01e-10 past it)."""
    from haburst.report import Fig
    cell = next(c for c in gaps.cells.CELLS if gaps.cells.spec(c).targets.get("hiz_leakage"))
    fig = Fig("leakage A&!EN&!Y", "leak_hiz", "pW", ours, kit, True)
    monkeypatch.setattr(gaps, "figures", lambda c, k, d=None: [fig] if c == cell else [])
    rows = [r for r in gaps.rows() if r["what"] == f"{cell} typ leakage A&!EN&!Y"]
    assert len(rows) == 1 and rows[0]["met"] is met, rows
    if ours <= 0 or kit <= 0:
        assert rows[0]["measured"].startswith("not measured")


def test_every_helper_finding_is_a_row_of_gaps():
    """Each open entry of haburst/found.py is a row of the committed GAPS.md, and a GAPS
    without the section or without one entry's row is caught."""
    from haburst import found
    text = (tech.ROOT / "reports" / "GAPS.md").read_text()
    assert gaps.FOUND_HEAD in text
    part = text.split(gaps.FOUND_HEAD, 1)[1]
    for f in found.FOUND:
        assert f"| {gaps._cell(f['file'])} | {gaps._cell(f['found'])} |" in part, f["file"]
    first = found.FOUND[0]
    dropped = "\n".join(ln for ln in part.splitlines() if not ln.startswith(f"| {gaps._cell(first['file'])} |"))
    assert f"| {gaps._cell(first['file'])} | {gaps._cell(first['found'])} |" not in dropped
