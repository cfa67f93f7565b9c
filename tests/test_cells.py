"""Cell sign-off: each check passes on the built cell and fails on its damaged copy.

Reads build/cells/ and build/damaged/ (made by `make cells damaged`, which `make test`
runs first).
"""
from __future__ import annotations

import json

import pytest

from haburst import abut, dc, drc, em, lefcheck, lvs, sim, tech, xor
from haburst.cells import CELLS, spec

B = tech.BUILD


def views(cell):
    return {e: B / "cells" / f"{cell}.{e}" for e in ("gds", "lef", "spice", "pex.spice")}


def damaged(cell, what):
    return B / "damaged" / cell / what


def cdl(cell):
    return tech.ROOT / "cdl" / f"{cell}.cdl"


# ---- DRC ---------------------------------------------------------------------
# Every cell in one run of the deck, and every damaged copy in another (drc.run_batch:
# each placed apart, each marker traced back to its cell).
@pytest.fixture(scope="module")
def drc_cells():
    return drc.run_batch([(c, views(c)["gds"], c) for c in CELLS], B / "drc" / "batch_cells")


BOUND = ((0.175, True), (0.18, False))     # Metal1 space just past M1.b (0.18 um), and at it


@pytest.fixture(scope="module")
def drc_damaged(tmp_path_factory):
    """Every cell's damaged copy (Metal1 space 0.10 um) and the first cell's copies at
    the rule's edge (BOUND) in one run of the deck."""
    from haburst import damage
    cell, d = CELLS[0], tmp_path_factory.mktemp("m1_bound")
    bound = [(f"bound_{gap}", damage.m1_space(views(cell)["gds"], d / f"m1_{gap}.gds",
                                              spec(cell).damage["m1_space_pin"], gap=gap), cell)
             for gap, _ in BOUND]
    return drc.run_batch([(c, damaged(c, "m1_space.gds"), c) for c in CELLS] + bound,
                         B / "drc" / "batch_m1_space")


@pytest.mark.parametrize("cell", CELLS)
def test_drc_cell_clean(cell, drc_cells):
    res, cmd = drc_cells
    total, per = res[cell]
    assert total == 0, f"{per} from {cmd}"


def test_drc_abutment_clean(tmp_path):
    g = abut.build([views(c)["gds"] for c in CELLS], B / "abut" / "hb_abut.gds")
    total, per, cmd = drc.run(g)
    assert total == 0, f"{per} from {cmd}"


@pytest.mark.parametrize("gap,caught", BOUND)
def test_drc_m1_space_bound(gap, caught, drc_damaged):
    """The DRC gate at its limit: Metal1 at 0.175 um from its neighbour fails M1.b,
    at 0.18 um (the rule) the cell stays clean (in the damaged copies' run of the deck)."""
    res, cmd = drc_damaged
    total, per = res[f"bound_{gap}"]
    assert (per.get("M1.b", 0) > 0) == caught and (total == 0) != caught, f"{per} from {cmd}"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_catches_m1_space(cell, drc_damaged):
    res, _ = drc_damaged
    total, per = res[cell]
    assert per.get("M1.b", 0) > 0 and total == per["M1.b"], per


# ---- LVS ---------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean_both_ways(cell, tmp_path):
    v = views(cell)
    vs = lvs.run(v["gds"], cdl(cell), cell, v["spice"], tmp_path)
    assert len(vs) == 2 and all(vs), [x.why for x in vs]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("what", ["no_contact.gds", "labels_swapped.gds", "inner_cut.gds"])
def test_lvs_catches_damaged_layout(cell, what, tmp_path):
    v = lvs.run_klayout(damaged(cell, what), cdl(cell), cell, tmp_path / "k")
    assert not v, v.why


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_swapped_cdl(cell, tmp_path):
    v = views(cell)
    vs = lvs.run(v["gds"], damaged(cell, "cdl_swapped.cdl"), cell, v["spice"], tmp_path)
    assert not any(vs), [x.why for x in vs]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_extra_pin(cell, tmp_path):
    """The kit deck passes a CDL with an extra unconnected pin; our pin check must not."""
    text = cdl(cell).read_text().replace(f".SUBCKT {cell} ", f".SUBCKT {cell} SPARE ", 1)
    bad = tmp_path / "extra_pin.cdl"
    bad.write_text(text)
    v = lvs.run_klayout(views(cell)["gds"], bad, cell, tmp_path / "k")
    assert not v, v.why


def test_lvs_verdict_parsers():
    ok = ("INFO : Congratulations! Netlists match.\n"
          "| Outcome | Comparison mode: PASS (netlists match). |\n")
    assert lvs.klayout_verdict(ok)[0]
    assert not lvs.klayout_verdict("| Outcome | Comparison mode: PASS (netlists match). |")[0]
    assert not lvs.klayout_verdict("| Outcome | Comparison mode: FAIL (netlists do not match). |")[0]
    assert not lvs.klayout_verdict(ok + "ERROR : Netlists don't match\n")[0]
    assert not lvs.klayout_verdict("finished with exit code 0")[0]
    assert lvs.netgen_verdict("Final result: Circuits match uniquely.\n")[0]
    assert not lvs.netgen_verdict("Final result: Netlists do not match.\n")[0]
    assert not lvs.netgen_verdict("")[0]


# ---- LEF ---------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_shapes_and_committed(cell):
    v = views(cell)
    assert lefcheck.check(v["lef"], v["gds"]) == []
    assert (tech.ROOT / "lef" / f"{cell}.lef").read_text() == v["lef"].read_text(), \
        "committed LEF differs from the regenerated one: run `make views`"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_compare_catches_a_stale_committed_copy(cell, tmp_path):
    v = views(cell)
    stale = tmp_path / "stale.lef"
    stale.write_text(v["lef"].read_text().replace("SIZE", "SIZE ", 1))
    assert lefcheck.main([str(v["lef"]), str(v["gds"]), "--committed", str(stale)]) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_lef_catches_a_wrong_use(cell, tmp_path):
    """Each pin's USE is the description's: a bias pin (Vs) made a signal, or a signal
    made power, fails."""
    import re
    lef = views(cell)["lef"].read_text()
    pin = [p for p in spec(cell).pins if p.name not in ("VDD", "VSS")][-1]
    other = "SIGNAL" if pin.use != "signal" else "POWER"
    bad = re.sub(rf"(PIN {pin.name}\b.*?USE )\w+", rf"\g<1>{other}", lef, count=1, flags=re.S)
    assert bad != lef
    (tmp_path / "bad.lef").write_text(bad)
    errs = lefcheck.check(tmp_path / "bad.lef", views(cell)["gds"])
    assert any(f"/{pin.name}: DIRECTION" in e for e in errs), errs


@pytest.mark.parametrize("cell", CELLS)
def test_lef_catches_moved_pin(cell):
    errs = lefcheck.check(damaged(cell, "pin_moved.lef"), views(cell)["gds"])
    assert any("off the GDS Metal1" in e for e in errs), errs


# ---- not a kit cell ---------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_not_a_kit_cell(cell):
    assert xor.equal_kit_cells(views(cell)["gds"]) == []


def test_xor_finds_a_moved_kit_cell(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(tech.stdcell() / "gds" / "sg13g2_stdcell.gds"))
    out = db.Layout()
    out.dbu = ly.dbu
    c = out.create_cell("renamed")
    c.copy_tree(ly.cell("sg13g2_einvn_2"))
    c.transform(db.Trans(2, False, 5000, 7000))
    out.write(str(tmp_path / "renamed.gds"))
    assert any(e.startswith("sg13g2_einvn_2") for e in xor.equal_kit_cells(tmp_path / "renamed.gds"))


# ---- extraction and simulation ---------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_has_parasitics(cell):
    text = views(cell)["pex.spice"].read_text()
    assert any(l.startswith("R") for l in text.splitlines()), "no resistors"
    assert any(l.startswith("C") for l in text.splitlines()), "no capacitors"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sim_function_after_extraction(cell, corner):
    assert sim.run(cell, views(cell)["pex.spice"], corner) == []


@pytest.mark.parametrize("cell", CELLS)
def test_sim_catches_swapped_inputs(cell, tmp_path):
    """The two inputs the damaged copies swap, exchanged inside the extracted netlist
    (its .subckt line kept)."""
    a, b = spec(cell).damage["swap"]

    def swap(tok):
        for x, y in ((a, b), (b, a)):
            if tok == x or tok.startswith(x + "."):
                return y + tok[len(x):]
        return tok
    lines = views(cell)["pex.spice"].read_text().splitlines()
    out = [l if l.lower().startswith((".subckt", "*")) else " ".join(swap(w) for w in l.split())
           for l in lines]
    bad = tmp_path / "swapped.spice"
    bad.write_text("\n".join(out) + "\n")
    assert sim.run(cell, bad, "typ") != []


# ---- switch cells: DC test after extraction, EM check ------------------------------
SWITCH = [c for c in CELLS if spec(c).is_switch]
EM_CELLS = [c for c in CELLS if spec(c).em]
# reuse=True: each ngspice run of the DC test is made once per deck and netlist content
# (haburst.spicerun) and read back by whichever test asks for it again: the legs' width
# order reads test_dc_after_extraction's runs, the cut gate's check its schematic run


@pytest.mark.parametrize("cell", SWITCH)
@pytest.mark.parametrize("corner", dc.CORNERS)
def test_dc_after_extraction(cell, corner):
    errs, figs = dc.run(cell, corner, reuse=True)
    assert errs == [], errs
    assert set(figs) == {s.name for s in spec(cell).switches}


@pytest.mark.parametrize("corner", dc.CORNERS)
def test_dc_legs_fall_with_width(corner):
    fams = dc.families(SWITCH)
    for fam in fams.values():
        figs = {c: dc.measure(c, views(c)["pex.spice"], corner, reuse=True) for c in fam}
        assert dc.falls_with_width(figs, fam) == []


def test_dc_width_order_bites():
    """Two legs of the family with the same R (or the wider one higher) fail."""
    fams = list(dc.families(SWITCH).values())
    if not fams:
        pytest.fail("no leg family in the cell list")
    a, b = sorted(fams[0], key=lambda c: spec(c).switches[0].w)[:2]
    r = {"SWP": {"r20": 100.0, "r150": 110.0}, "SWN": {"r20": 100.0, "r150": 110.0}}
    assert dc.falls_with_width({a: r, b: r}, [a, b])
    lower = {k: {f: v * 0.999 for f, v in d.items()} for k, d in r.items()}
    assert dc.falls_with_width({a: r, b: lower}, [a, b]) == []


@pytest.mark.parametrize("ratio,fig,ok", [
    (1.301, "r20", False), (1.299, "r20", True), (0.979, "r150", False), (0.981, "r150", True),
    (2.01, "ioff", False), (1.99, "ioff", True), (0.49, "ioff", False), (0.51, "ioff", True)])
def test_dc_band_limits(ratio, fig, ok):
    """The DC test's bands, just past and just inside each edge."""
    sch = {"S": {"r20": 10.0, "r150": 12.0, "ioff": 1e-9}}
    ext = {"S": dict(sch["S"])}
    ext["S"][fig] = sch["S"][fig] * ratio
    assert (dc.compare(ext, sch, "c", "typ") == []) == ok


@pytest.mark.parametrize("cell", [c for c in SWITCH if "gate_cut_at" in spec(c).damage])
def test_dc_catches_cut_code_gate(cell, tmp_path):
    """A leg whose code gate finger lost its poly contact, extracted again, fails."""
    from haburst import magic
    net = magic.extract_gds(damaged(cell, "gate_cut.gds"), cell, tmp_path)
    errs, _ = dc.run(cell, "typ", net, reuse=True)
    assert any(" r20:" in e for e in errs), errs


# ---- the DC test against its accuracy reference -----------------------------------
def test_dc_within_tolerance_of_reference():
    """Every figure of the DC test at typ (every switch cell, extracted and schematic)
    within its stated tolerance (dc.TOLERANCE) of the same decks at the reference's
    numerics (dc.REF_OPTS: reltol 10x tighter, converged without stepping).  The other
    corners' table is in docs/switches.md."""
    out = {}
    for numerics, ref in (("method", False), ("reference", True)):
        figs = {}
        for c in SWITCH:
            sch: dict = {}
            _, ext = dc.run(c, "typ", reference=ref, reuse=True, schematic=sch)
            figs[c] = {"extracted": ext, "schematic": sch}
        out[numerics] = {"numerics": numerics, "figures": {"typ": figs}}
    figs, errs = dc.accuracy(out["method"], out["reference"])
    assert errs == [], errs
    assert len(figs) == 3 * sum(2 * len(spec(c).switches) for c in SWITCH)


def _dc_runs():
    f = {"r20": 100.0, "r150": 110.0, "ioff": 2e-12}
    figs = {"typ": {"hb_x": {"extracted": {"S": dict(f)}, "schematic": {"S": dict(f)}}}}
    return ({"numerics": "method", "figures": figs},
            {"numerics": "reference", "figures": json.loads(json.dumps(figs))})


@pytest.mark.parametrize("fig", ["r20", "r150", "ioff"])
@pytest.mark.parametrize("factor,ok", [(1.01, False), (0.99, True)])
def test_dc_reference_tolerance_bites(fig, factor, ok):
    """A figure 1.01x its stated tolerance from the reference fails, naming it; 0.99x
    passes; either side."""
    for sign in (1, -1):
        m, ref = _dc_runs()
        r = ref["figures"]["typ"]["hb_x"]["schematic"]["S"][fig]
        m["figures"]["typ"]["hb_x"]["schematic"]["S"][fig] = \
            r * (1 + sign * factor * dc.TOLERANCE[fig][1])
        _, errs = dc.accuracy(m, ref)
        assert (errs == []) == ok, errs
        if not ok:
            assert len(errs) == 1 and f"hb_x/schematic/S/{fig}:" in errs[0]


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "extra", "numerics"])
def test_dc_reference_missing_or_garbled_fails(damage):
    m, ref = _dc_runs()
    sw = m["figures"]["typ"]["hb_x"]["extracted"]["S"]
    if damage == "missing":
        del sw["ioff"]
    elif damage == "garbled":
        sw["r20"] = "100 ohm"
    elif damage == "nan":
        sw["r150"] = float("nan")
    elif damage == "extra":
        m["figures"]["slow"] = m["figures"]["typ"]
    elif damage == "numerics":
        m = ref
    assert dc.accuracy(m, ref)[1], damage


@pytest.mark.parametrize("cell", EM_CELLS)
def test_em_paths_within_rules(cell):
    assert em.check(views(cell)["gds"], cell, spec(cell).em) == []


def _kind(e) -> str:
    w = e.what.split()
    return "strap" if w[0] == "strap" else w[0] if w[0].startswith("Metal") else w[1]


@pytest.mark.parametrize("cell", EM_CELLS)
def test_em_bites_at_each_limit(cell):
    """Every kind of element the check judges (strap, Cont, Via1..Via4, Metal1 and
    Metal2 columns) fails with the current just past its limit; just inside, all pass."""
    g, cur = views(cell)["gds"], spec(cell).em
    els = em.elements(g, cell, cur)
    kinds = {}
    for e in els:
        kinds[_kind(e)] = min(kinds.get(_kind(e), 1e9), e.capacity / e.need)
    assert {"strap", "Cont", "Via1", "Via2", "Via3", "Via4", "Metal1", "Metal2"} <= set(kinds)
    k = min(kinds.values())
    assert k >= 1.0
    inside = em.check(g, cell, {n: i * k * 0.999 for n, i in cur.items()}, tech.I_STRAP * k * 0.999)
    assert inside == [], inside
    for kind, lim in kinds.items():
        past = em.elements(g, cell, {n: i * lim * 1.001 for n, i in cur.items()},
                           tech.I_STRAP * lim * 1.001)
        assert any(not e.ok and _kind(e) == kind for e in past), kind
