"""The rows (haburst.row, haburst/cells/rows/): built by abutment with their channel,
signed off in the kit's DRC and both LVS, their straps continuous, their LEF; the bridge
bench on the extracted row against the committed figures (reports/switch_row.json); and
the damaged rows (a leg's data gate cut, a leg's code gate cut) failing the sweep, naming
their code.  Reads build/rows/ (made by `make rowviews`, which `make test` runs first)."""
from __future__ import annotations

import json
import os
import re

import klayout.db as db
import pytest

from haburst import bridge, gaps, row, tech
from haburst.cells import rows

ROWS = rows.ROWS
JOBS = int(os.environ.get("HB_JOBS", "2"))


@pytest.fixture(scope="module", params=ROWS)
def built(request):
    """The row's views as the build made them (make rowviews, which make test runs
    first): not built and extracted again here unless one is missing."""
    name = request.param
    v = row.views(name)
    if not all(v[k].is_file() for k in ("gds", "flat.gds", "lef", "spice", "pex.spice")):
        v = row.build(name)
    return name, v


def test_every_row_is_described():
    assert ROWS, "no row in haburst/cells/rows/"
    for name in ROWS:
        spec = rows.spec(name)
        assert spec.name == name and (tech.ROOT / "cdl" / f"{name}.cdl").is_file()


def test_unknown_row_is_one_line_error():
    with pytest.raises(SystemExit) as e:
        rows.module("nosuchrow")
    assert "unknown row 'nosuchrow'" in str(e.value)


def test_row_signoff(built):
    """Kit DRC (full deck, no density) zero, KLayout and netgen LVS matched, and the pin
    lists of the description, CDL, GDS labels and LEF equal (read from the reports)."""
    name, _ = built
    lines = row.signoff(name)
    assert len(lines) == 6
    bad = [line for ok, line in lines if not ok]
    assert bad == [], bad
    assert "DRC" in lines[0][1] and " 0 violations" in lines[0][1]


def test_straps_continuous_by_abutment(built):
    """Each band is one shape on Metal3, Metal4 and Metal5 from the switch row's left edge
    to its right edge, at its height (the cells' bands meet; the row draws none)."""
    name, v = built
    ly = db.Layout()
    ly.read(str(v["flat.gds"]))
    top = ly.top_cell()
    width = row.row_width(rows.spec(name))
    for net, (lo, hi) in tech.BANDS.items():
        band = db.DBox(0, tech.ROW_H + lo, width, tech.ROW_H + hi).to_itype(ly.dbu)
        for layer in ((30, 0), (50, 0), (67, 0)):
            reg = (db.Region(top.shapes(ly.find_layer(*layer))) & db.Region(band)).merged()
            assert reg.count() == 1, f"{net} on {layer}: {reg.count()} pieces"
            assert reg.bbox() == band, f"{net} on {layer}: {reg.bbox()} is not the band {band}"


def test_row_drawn_from_cells_only(built):
    """The hierarchy holds only cells of the list; the top cell adds wiring (Metal1 rail,
    Metal2, Metal3, Via1, Via2), labels and the boundary, and no device layer."""
    name, v = built
    ly = db.Layout()
    ly.read(str(v["gds"]))
    top = ly.cell(name)
    from haburst.cells import CELLS
    kids = {ly.cell(i).name for i in top.each_child_cell()}
    assert kids and kids <= set(CELLS)
    device = [(1, 0), (5, 0), (6, 0), (31, 0), (14, 0)]      # Activ GatPoly Cont NWell pSD
    for l, d in device:
        li = ly.find_layer(l, d)
        assert li is None or top.shapes(li).is_empty(), f"{l}/{d} drawn in the row itself"


def test_row_lef(built):
    name, v = built
    spec = rows.spec(name)
    text = v["lef"].read_text()
    w = row.row_width(spec)
    assert re.search(rf"SIZE {w:.3f} BY {2 * tech.ROW_H:.3f} ;", text)
    assert "CLASS BLOCK" in text
    for p in spec.pins:
        m = re.search(rf"PIN {p.name}\n\s*DIRECTION (\w+) ;\n\s*USE (\w+) ;(.*?)END {p.name}\n",
                      text, re.S)
        assert m, p.name
        assert m.group(1) == p.direction.upper() and m.group(2) == p.use.upper()
        if p.name in tech.BANDS:
            lo, hi = tech.BANDS[p.name]
            for lay in ("Metal3", "Metal4", "Metal5"):
                assert re.search(rf"LAYER {lay} ;\n\s*RECT 0.000 {tech.ROW_H + lo:.3f} {w:.3f} "
                                 rf"{tech.ROW_H + hi:.3f} ;", m.group(3)), (p.name, lay)


# ---- the bridge bench on the extracted row ---------------------------------------
# reuse=True: a run the build (make sweep) or an earlier session already made with the
# same deck on the same netlist, kit and ngspice is read back (haburst.spicerun), not
# run again
@pytest.fixture(scope="module")
def sweep(built):
    name, v = built
    return bridge.run(v["pex.spice"], name, bridge.DEFAULT_CORNERS, bridge.KINDS, JOBS,
                      list(bridge.DEFAULT_CORNERS) + list(bridge.PAUSE_EXTRA), reuse=True)


def test_sweep_matches_committed_figures(sweep):
    """Every figure of reports/switch_row.json within 1 % of a fresh run (make sweep)."""
    ref = json.loads(bridge.REPORT_JSON.read_text())
    fresh = bridge.committed_form(sweep)
    assert bridge.compare(fresh, ref) == []


def test_sweep_report_is_rendered_from_committed_figures(tmp_path):
    ref = json.loads(bridge.REPORT_JSON.read_text())
    out = bridge.render_md(ref, tmp_path / "switch_row.md")
    assert out.read_text() == bridge.REPORT_MD.read_text()


def test_sweep_covers_the_corners_and_codes(sweep):
    assert list(sweep["dc"]) == list(bridge.DEFAULT_CORNERS)
    assert list(sweep["tran"]) == list(bridge.DEFAULT_CORNERS)
    assert set(sweep["pause"]) >= {"tt25", "ss125", "tt125"}
    for c, r in sweep["dc"].items():
        for d in ("p", "n"):
            assert len(r[d]["amp_mv"]) == 17, (c, d)
        # the transient's amplitude agrees with the DC one (settled chips)
        t = sweep["tran"][c]
        assert max(abs(a - b) for a, b in zip(t["pos_mv"], r["p"]["amp_mv"])) < 1.0
        assert max(abs(-a - b) for a, b in zip(t["neg_mv"], r["n"]["amp_mv"])) < 1.0
    assert "drift" in sweep and sweep["drift"]["temps_c"][0] == -40 and sweep["drift"]["temps_c"][-1] == 125


def test_sweep_ops_within_tolerance_of_reference(built, sweep):
    """The sweep's operating points (the pause at every corner, the DC sweep at tt 25 C
    and the drift) each within its stated tolerance (bridge.TOLERANCE) of the accuracy
    reference: the same decks at reltol 1e-7 with ngspice's default solver, converged
    without stepping.  (The transient's reference, a 4x finer step, costs about 25
    core-minutes a corner: its table is in docs/switch_row.md.)"""
    name, v = built
    pz = list(bridge.DEFAULT_CORNERS) + list(bridge.PAUSE_EXTRA)
    what = ["dc", "pause", "drift"]
    ref = bridge.run(v["pex.spice"], name, ["tt25"], what, JOBS, pz, reference=True,
                     reuse=True)
    fresh = {k: sweep[k] for k in ("row", "netlist", "subckt", "numerics", "drift",
                                   "drift_dc_best")}
    fresh.update(corners=["tt25"], what=what, dc={"tt25": sweep["dc"]["tt25"]},
                 pause=sweep["pause"])
    fresh["failures"] = bridge.failures(fresh)
    figs, errs = bridge.accuracy(fresh, ref)
    assert errs == [], errs
    assert {f.path.split("/")[0] for f in figs} == {"dc", "pause", "drift", "drift_dc_best"}


def test_every_unmet_figure_is_a_gaps_row(sweep):
    """The judged figures not met by the fresh run are exactly GAPS's rows for the row."""
    fresh = {r["what"] for r in bridge.gap_rows(sweep)}
    listed = {r["what"] for r in gaps.bridge_rows()}
    assert fresh == listed
    md = (tech.ROOT / "reports" / "GAPS.md").read_text()
    for w in fresh:
        assert f"| {w} |" in md


def _code_of(spec, inst: str) -> int:
    i = next(x for x in spec.row if x.name == inst)
    return int(re.sub(r"\D", "", i.net("C")))


@pytest.mark.parametrize("name", ROWS)
def test_damaged_rows_fail_the_sweep_naming_the_code(name):
    """A leg's data gate cut (one side of that leg never conducts) and a leg's code gate
    cut (neither side does): extracted again, the sweep fails with a flat step at that
    leg's code, and the intact direction (data cut) keeps passing its steps."""
    spec = rows.spec(name)
    nets = row.damaged(name)
    assert set(nets) == set(spec.damage)
    for kind, (inst, gate) in spec.damage.items():
        res = bridge.run(nets[kind], name, ["tt25"], ["dc"], 1, reuse=True)
        k = _code_of(spec, inst)
        flat = [e for e in res["failures"] if f": code {k}: step" in e and "does not rise" in e]
        assert flat, (kind, res["failures"])
        dirs = {e.split(":")[0].split()[-1] for e in flat}
        # D1 conducts OUTP -> GR: used by direction n; D2 by p; the code gate by both
        want = {"D1": {"n"}, "D2": {"p"}}.get(gate, {"p", "n"})
        assert dirs == want, (kind, dirs)


def test_cut_of_unknown_instance_is_one_line_error(tmp_path):
    spec = rows.spec(ROWS[0])
    with pytest.raises(SystemExit) as e:
        row.cut_gate(spec, "NOSUCH", "D1", tmp_path / "x.gds", tmp_path / "y.gds")
    assert "no instance 'NOSUCH'" in str(e.value)


def test_bench_decks_are_the_committed_cases(built):
    """tests/cases/ROW_bench holds the bench as it runs on the extracted row: every deck
    the default run writes equals its committed copy (netlist named by its file name)."""
    name, v = built
    ref = json.loads(bridge.REPORT_JSON.read_text())
    decks = bridge.case_decks(v["pex.spice"], name, ref["drift"]["code"])
    d = bridge.cases_dir(name)
    assert sorted(p.name for p in d.glob("*.sp")) == sorted(decks)
    for f, text in decks.items():
        assert (d / f).read_text() == text, f
