"""The committed Liberty of every cell: read-checks, consistency tooling, reports.

Reads lib/*.lib as committed; never re-characterizes (`make test` regenerates
build/lib first, and test_consistency compares the two).  The leakage bench runs on
the kit peers' CDL only, to check it against the kit's Liberty.
"""
from __future__ import annotations

import re

import pytest

from haburst import cells, charlib, gaps, libcheck, libread, report, tech
from haburst.charlib import lib_name
from haburst.spec import CellSpec

CORNERS = list(tech.CORNERS)
# the corners the kit ships a Liberty for, and those it does not (typ 125 C): there every
# kit figure comes from the decks on the kit peer's CDL
KIT_CORNERS = [c for c in CORNERS if tech.CORNERS[c]["kit"]]
NOKIT_CORNERS = [c for c in CORNERS if not tech.CORNERS[c]["kit"]]
LEAK_CORNERS = list(tech.LEAK_CORNERS)
CELLS = cells.CELLS
# the cells with a timing arc (the arc checks), with a kit peer (the leakage bench), and
# the switch cells (no output, no arc, no peer)
LOGIC = [c for c in CELLS if any(a.kind == "combinational" for a in cells.spec(c).arcs())]
PEERED = [c for c in CELLS if cells.spec(c).peer]
SWITCH = [c for c in CELLS if cells.spec(c).is_switch]


def lib(corner):
    return tech.ROOT / "lib" / f"{lib_name(corner)}.lib"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_parser_reads(corner):
    libread.check(lib(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads(corner):
    libread.check_sta(lib(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_and_leakage_state(corner):
    """One file per corner holds every cell of the list; a tri-state inverter lists six
    leakage states (a released output held at 0 and at 1)."""
    lc = libread.load(lib(corner))
    assert sorted(str(g.args[0]).strip('"') for g in lc.get_groups("cell")) == sorted(CELLS)
    for cell in CELLS:
        s = cells.spec(cell)
        whens = [str(g["when"]).strip('"') for g in libread.cell_of(lc, cell).get_groups("leakage_power")]
        assert sorted(whens) == sorted(CellSpec.when(*st) for st in s.leakage_states())
        if any(o.three_state for o in s.outputs):
            assert len(whens) == 2 ** len(s.inputs) + 2 ** (len(s.inputs) - 1)
        if s.is_switch:                       # one state per input state, inputs only
            assert len(set(whens)) == len(whens) == 2 ** len(s.inputs)


@pytest.mark.parametrize("corner", CORNERS)
def test_switch_cells_have_no_timing_and_inout_terminals(corner):
    """A switch cell: its inputs with capacitances and pin energy tables, its terminals
    inout, no other pin, no timing group."""
    lc = libread.load(lib(corner))
    assert SWITCH
    for cell in SWITCH:
        s = cells.spec(cell)
        c = libread.cell_of(lc, cell)
        pins = {str(g.args[0]).strip('"'): g for g in c.get_groups("pin")}
        assert sorted(pins) == sorted(s.inputs + s.terminals), cell
        for t in s.terminals:
            assert str(pins[t]["direction"]).strip('"') == "inout", (cell, t)
            assert libread.attr(pins[t], "capacitance") > 0, (cell, t)
        for p in s.inputs:
            assert libread.attr(pins[p], "capacitance") > 0
            ip = pins[p].get_groups("internal_power")
            assert ip and ip[0].get_groups("rise_power") and ip[0].get_groups("fall_power")
        assert not any(g.get_groups("timing") for g in pins.values()), cell


def _switch_copy(text: str, cell: str, old: str, new: str, after: str = "") -> str:
    """The committed text with the first `old` after `after` inside the cell replaced."""
    c0 = text.index(f"cell ({cell})")
    i = text.index(old, text.index(after, c0) if after else c0)
    return text[:i] + new + text[i + len(old):]


@pytest.mark.parametrize("damage", ["terminal_output", "timing_added", "state_missing",
                                    "terminal_missing", "pin_power_missing",
                                    "terminal_cap_missing"])
def test_read_check_catches_a_broken_switch_cell(tmp_path, damage):
    """libread.check on a switch cell: a terminal made an output, a timing group on a
    terminal, a leakage state renamed, a terminal dropped, an input's energy tables gone,
    a terminal's capacitance gone."""
    cell = SWITCH[0]
    s = cells.spec(cell)
    text = lib("typ").read_text()
    t, p = s.terminals[0], s.inputs[0]
    if damage == "terminal_output":
        bad = _switch_copy(text, cell, 'direction : "inout";', 'direction : "output";')
    elif damage == "timing_added":
        bad = _switch_copy(text, cell, 'direction : "inout";',
                           'direction : "inout";\n      timing () {\n        related_pin : '
                           f'"{p}";\n        timing_type : combinational;\n      }}')
    elif damage == "state_missing":
        w = CellSpec.when(*s.leakage_states()[0])
        bad = _switch_copy(text, cell, f'when : "{w}";', 'when : "!Q";')
    elif damage == "terminal_missing":
        c0 = text.index(f"cell ({cell})")
        i = text.index(f"    pin ({t}) {{", c0)
        block = text[i:text.index("    }\n", i) + len("    }\n")]
        bad = _switch_copy(text, cell, block, "")
    elif damage == "terminal_cap_missing":
        bad = _switch_copy(text, cell, "      capacitance :", "      capacitance_x :",
                           after=f"pin ({t})")
    else:
        bad = _switch_copy(text, cell, "internal_power () {", "internal_power_x () {",
                           after=f"pin ({p})")
    assert bad != text
    path = tmp_path / "bad.lib"
    path.write_text(bad)
    libread.check(lib("typ"))
    with pytest.raises(libread.LibertyCheckError):
        libread.check(path)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_negative_transition_and_disable_tables(corner):
    lc = libread.load(lib(corner))
    for cell in CELLS:
        for a in cells.spec(cell).arcs():
            t = libread.arc(libread.cell_of(lc, cell), a.out, a.pin, a.kind)
            for tb in ("rise_transition", "fall_transition") + (
                    ("cell_rise", "cell_fall") if a.kind == "three_state_disable" else ()):
                _, _, v = libread.table(t.get_groups(tb)[0])
                assert min(min(r) for r in v) > 0, (cell, a.tag, tb)


def test_read_check_catches_a_missing_state(tmp_path):
    text = lib("typ").read_text()
    cell = CELLS[0]
    w = CellSpec.when(*cells.spec(cell).leakage_states()[0])
    start = text.index(f"cell ({cell})")
    i = text.index(f'when : "{w}";', start)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:i] + 'when : "!Q";' + text[i + len(f'when : "{w}";'):])
    with pytest.raises(libread.LibertyCheckError):
        libread.check(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_header_follows_kit(corner):
    """The thresholds of the kit's Liberty at the corner; where the kit ships none
    (typ 125 C), those of every kit Liberty it ships (the same in each)."""
    ours = libread.load(lib(corner))
    for k in ([corner] if corner in KIT_CORNERS else KIT_CORNERS):
        kit_head = libread.kit_lib(k).read_text()[:6000]
        for a in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library"):
            kv = float(re.search(rf"\b{a}\s*:\s*([\d.]+)", kit_head).group(1))
            assert float(ours.get_attribute(a)) == kv, (k, a)
    c = tech.CORNERS[corner]
    assert str(ours.args[0]) == f"hb_{c['lib']}"
    assert float(ours.get_attribute("nom_voltage")) == c["vdd"]
    assert float(ours.get_attribute("nom_temperature")) == c["temp"]


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("corner", CORNERS)
def test_tables_use_tech_indices(cell, corner):
    lc = libread.cell_of(libread.load(lib(corner)), cell)
    a = next(a for a in cells.spec(cell).arcs() if a.kind == "combinational")
    t = libread.arc(lc, a.out, a.pin, a.kind).get_groups("cell_fall")[0]
    i1, i2, v = libread.table(t)
    assert tuple(i1) == tech.SLEW_INDEX and tuple(i2) == cells.spec(cell).load_index
    assert len(v) == 7 and all(len(r) == 7 for r in v)
    # delay grows with load in every row
    assert all(r[k] < r[k + 1] for r in v for k in range(6))


def test_libcheck_consistent_with_itself():
    assert all(not d for d in libcheck.compare_dirs(tech.ROOT / "lib", tech.ROOT / "lib").values())


def _scaled_value(text: str, cell: str, table: str, factor: float, row: int = 3, col: int = 3) -> str:
    """One value of a cell's first combinational arc table times factor."""
    a = next(a for a in cells.spec(cell).arcs() if a.kind == "combinational")
    c0 = text.index(f"cell ({cell})")
    start = text.index(f"{table} (", text.index(f'related_pin : "{a.pin}"', c0))
    rows_at = text.index("values (", start)
    lines = text[rows_at:].split("\n")
    vals = re.findall(r"[-\d.e+]+", lines[row])
    vals[col] = f"{float(vals[col]) * factor:.6g}"
    r = lines[row]
    lines[row] = r[:r.index('"')] + '"' + ", ".join(vals) + r[r.rindex('"'):]
    return text[:rows_at] + "\n".join(lines)


@pytest.mark.parametrize("factor,caught", [(1.011, True), (0.989, True), (1.009, False),
                                           (0.991, False), (0.5, True)])
def test_libcheck_compare_bounds(tmp_path, factor, caught):
    """A delay at 1.011x or 0.989x fails the 1 % compare, 1.009x passes."""
    src = lib("typ")
    cell = LOGIC[-1]
    text = _scaled_value(src.read_text(), cell, "cell_rise", factor, row=6, col=6)
    bad = tmp_path / src.name
    bad.write_text(text)
    diffs = libcheck.compare(src, bad)
    assert bool(diffs) == caught, diffs
    if caught:
        assert len(diffs) == 1 and "cell_rise" in diffs[0] and f"cell({cell})" in diffs[0]


@pytest.mark.parametrize("cell", LOGIC)
def test_recheck_catches_a_halved_arc(cell, tmp_path):
    """The table halved at the point re-simulated: it no longer agrees."""
    text = lib("typ").read_text()
    for r in (2, 3):
        for c in (3, 4):
            text = _scaled_value(text, cell, "cell_fall", 0.5, row=r, col=c)
    bad = tmp_path / lib("typ").name
    bad.write_text(text)
    _, _, ok = libcheck.recheck_arc(bad, cell)
    assert not ok


def test_gaps_reproducible():
    assert (tech.ROOT / "reports" / "GAPS.md").read_text() == gaps.render(tech.ROOT / "lib")


@pytest.mark.parametrize("cell", CELLS)
def test_report_reproducible(cell):
    assert report.report_path(cell).read_text() == report.render(cell, tech.ROOT / "lib")


def test_readme_cell_table_reproducible():
    text = (tech.ROOT / "README.md").read_text()
    assert report.readme_with_table(text, report.table(tech.ROOT / "lib")) == text


def test_read_checks_catch_a_broken_liberty(tmp_path):
    text = lib("typ").read_text()
    no3 = tmp_path / "no_three_state.lib"
    no3.write_text(text.replace('three_state : "!EN";', "", 1))
    with pytest.raises(Exception):
        libread.check(no3)
    cut = tmp_path / "truncated.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        libread.check_sta(cut)


@pytest.mark.parametrize("cell", PEERED)
@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_leakage_bench_reproduces_kit_liberty(cell, corner):
    """The leakage bench on the kit peer's CDL gives every state its Liberty lists (at
    every corner the kit ships a Liberty for; the others: the next test)."""
    res = libcheck.bench_check(cell, corner)
    assert len(res) >= 2 and all(ok for *_, ok in res), res


@pytest.mark.parametrize("cell", PEERED)
@pytest.mark.parametrize("corner", NOKIT_CORNERS + LEAK_CORNERS)
def test_leakage_bench_where_the_kit_ships_no_liberty(cell, corner):
    """Where the kit ships no Liberty (typ 125 C, and the leakage-only ff 1.32 V 125 C)
    the bench on the kit peer's CDL lies above every state the kit's Liberty lists at the
    kit corners that bound it below, and reproduces the figures measured there before
    (issue 17: sg13g2_einvn_2 at tt 125 C) within 1 %; bench_check refuses the corner."""
    res = libcheck.bench_reference(cell, corner)
    assert len(res) >= 2 and all(ok for *_, ok in res), res
    assert {r[3] for r in res} >= {">"}
    ref = libcheck.BENCH_REFERENCE.get((cells.spec(cell).peer.cell, corner))
    if ref:
        assert sorted(r[0] for r in res if r[3] == "=") == sorted(f"{w} (issue 17)" for w in ref)
    if corner in NOKIT_CORNERS:
        with pytest.raises(libread.NoKitLiberty):
            libcheck.bench_check(cell, corner)


def test_issue17_reference_is_held():
    """The issue's measurement on the kit's einvn_2 CDL at tt 125 C (A, Z = 00, 01, 10,
    11) is a reference of the typ 125 C corner."""
    assert "typ125" in NOKIT_CORNERS
    peer = next(cells.spec(c).peer.cell for c in PEERED
                if cells.spec(c).peer.cell == "sg13g2_einvn_2")
    assert libcheck.BENCH_REFERENCE[(peer, "typ125")] == {
        "!A&!EN&!Y": 8683.0, "!A&!EN&Y": 2769.0, "A&!EN&!Y": 4539.0, "A&!EN&Y": 4441.0}


def test_bench_reference_catches_a_wrong_bench():
    """A bench 2 % off the issue's figure, or at the kit's own typ 25 C figure, fails."""
    cell = next(c for c in PEERED if cells.spec(c).peer.cell == "sg13g2_einvn_2")
    sim = dict(charlib.kit_leakage(cell, "typ125"))
    assert all(ok for *_, ok in libcheck.bench_reference(cell, "typ125", sim=sim))
    off = dict(sim, **{"!A&!EN&!Y": sim["!A&!EN&!Y"] * 1.02})
    assert not all(ok for *_, ok in libcheck.bench_reference(cell, "typ125", sim=off))
    cold = charlib.kit_leakage(cell, "typ")          # the bench at 25 C: below the bounds
    assert not all(ok for w, *_, rel, ok in libcheck.bench_reference(cell, "typ125", sim=cold)
                   if rel == ">")


# --------------------------------------------------------------------------
# a corner the kit ships no Liberty for: nothing reads one, every kit figure is the bench's
# --------------------------------------------------------------------------
def test_kit_corner_flags_match_the_kit():
    """tech.CORNERS says which corners the kit ships a Liberty for: exactly the files
    that exist (a corner marked without one could otherwise hide a kit figure)."""
    d = tech.stdcell() / "lib"
    for corner, c in tech.CORNERS.items():
        assert (d / f"sg13g2_stdcell_{c['lib']}.lib").is_file() == c["kit"], corner
    assert NOKIT_CORNERS == ["typ125"]


@pytest.mark.parametrize("corner", NOKIT_CORNERS)
def test_reading_a_kit_liberty_that_does_not_exist_fails_in_one_line(corner):
    with pytest.raises(libread.NoKitLiberty) as e:
        libread.kit_lib(corner)
    assert "\n" not in str(e.value) and tech.CORNERS[corner]["lib"] in str(e.value)
    with pytest.raises(libread.NoKitLiberty):
        libread.kit_cell(corner, cells.spec(PEERED[0]).peer.cell)


@pytest.mark.parametrize("corner", NOKIT_CORNERS)
def test_kit_figures_come_from_the_bench_where_the_kit_ships_no_liberty(corner):
    """report.figures, report.disable_rows and gaps.rows at the corner read no kit
    Liberty (libread.kit_lib would raise NoKitLiberty); every kit figure but the area is
    the bench's (charlib.kit_leakage, kit_pins, kit_tables on the kit's CDL), and each
    GAPS row of the corner names the bench."""
    for cell in PEERED:
        spec = cells.spec(cell)
        figs = report.figures(cell, corner)
        assert figs and all(f.kit is not None for f in figs)
        assert [f.key for f in figs if not f.kit_from_bench] == ["area"]
        assert figs[0].kit == pytest.approx(report.kit_area(spec.peer.cell))
        leak = charlib.kit_leakage(cell, corner)
        for f in figs:
            if f.kind in ("leak_enabled", "leak_hiz"):
                assert f.kit == leak[f.key.split(" ", 1)[1]], f.key
        a = next(a for a in spec.arcs() if a.kind == "combinational")
        mid = report.kit_mid(cell, corner, "combinational", a.pin)
        d = {f.key: f.kit for f in figs}
        assert d[f"{a.pin}->{a.out} cell_fall"] == mid["fall"]["d"]
        rows = report.disable_rows(cell, corner)
        assert rows and all(r["kit"] is None and r["kit_range"] is None and r["bench"]
                            for r in rows)
    rows = [r for r in gaps.rows() if r["corner"] == corner]
    assert rows and all("bench" in r["measured"] for r in rows if r["what"].split()[-1] != "area")


@pytest.mark.parametrize("cell", PEERED)
def test_leakage_bench_check_catches_a_wrong_netlist(cell, tmp_path):
    """The kit's CDL with its output stacks doubled in width no longer matches its Liberty."""
    text = charlib.kit_netlist(cells.spec(cell).peer.cell).read_text()

    def wider(m):
        return f"w={float(m.group(1)) * 2:.3f}u" if float(m.group(1)) > 1.0 else m.group(0)
    wide = re.sub(r"w=([\d.]+)u", wider, text)
    assert wide != text
    bad = tmp_path / "wide.spice"
    bad.write_text(wide)
    try:
        res = libcheck.bench_check(cell, "typ", bad)
    except RuntimeError as e:
        # the widened x8 stacks: an operating point that only ngspice's transient
        # fallback finds is refused (charlib.FALLBACK), so the check does not pass
        assert "transient fallback" in str(e), e
        return
    assert not all(ok for *_, ok in res), res


# --------------------------------------------------------------------------
# the three-state conventions (docs/characterization.md): disable by the current the
# cell carries into its held output, enable on the driven edge
# --------------------------------------------------------------------------
TRISTATE = [c for c in CELLS if any(a.kind == "three_state_disable" for a in cells.spec(c).arcs())]
DIS_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the disable convention holds the output, so the load is not in the circuit: every row of
# a disable table is one figure (written at 6 significant digits)
DIS_FLAT = 1e-5
# a pulled bus (10 kOhm to the opposite rail, the table's load, the same current meter)
# beside the held figure, at the mid slew, loads from index 1 up (0.0468 pF per drive
# unit and more; at 1 fF, below the pin's own capacitance, the pull must charge the pin
# itself: 43-383 ps later): never earlier (the held figure is its heavy-load limit), at
# most 12 % later (measured +0.1 to +12.1 % at the mid slew over the three corners), and
# flat over those loads within PULL_FLAT of the held figure (measured <= 9 % at typ)
PULL_BAND = (-0.01, 0.12)
PULL_FLAT = 0.10


@pytest.mark.parametrize("corner", CORNERS)
def test_disable_tables_positive_and_flat_in_load(corner):
    """Every disable table (delays and transitions) is positive at every point and the
    same at every load of a row."""
    assert TRISTATE
    lc = libread.load(lib(corner))
    for cell in TRISTATE:
        for a in (a for a in cells.spec(cell).arcs() if a.kind == "three_state_disable"):
            t = libread.arc(libread.cell_of(lc, cell), a.out, a.pin, a.kind)
            for tb in DIS_TABLES:
                _, _, v = libread.table(t.get_groups(tb)[0])
                assert min(map(min, v)) > 0, (cell, corner, tb)
                for row in v:
                    assert max(row) - min(row) <= DIS_FLAT * max(row), (cell, corner, tb, row)


@pytest.mark.parametrize("cell", TRISTATE)
def test_disable_convention_is_what_a_pulled_bus_sees(cell):
    """At typ and the mid slew: the held figure is the committed Liberty's; a pulled bus
    with the table's loads (index 1 up) releases within PULL_BAND of it, and is flat in
    load within PULL_FLAT."""
    spec = cells.spec(cell)
    got = charlib.disable_vs_pull(cell, "typ", [charlib.MID_SLEW])
    a = next(a for a in spec.arcs() if a.kind == "three_state_disable")
    t = libread.arc(libread.cell_of(libread.load(lib("typ")), cell), a.out, a.pin, a.kind)
    for edge, ((held,), (pulled,)) in got.items():
        lv = libread.lookup(t.get_groups(f"cell_{edge}")[0], charlib.MID_SLEW, spec.mid_load)
        assert abs(lv - held) <= 0.01 * held, (cell, edge, lv, held)
        heavy = pulled[1:]
        for d in heavy:
            assert PULL_BAND[0] <= d / held - 1 <= PULL_BAND[1], (cell, edge, held, pulled)
        assert max(heavy) - min(heavy) <= PULL_FLAT * held, (cell, edge, heavy)


def _stand_in(spec, feed_through: bool) -> str:
    """A stand-in netlist with the cell's ports: the output follows the inverse of the
    function's input through a switch that closes once the enable pin, delayed by an RC,
    passes VDD/2; a bleed holds the released output at 0 until then; with feed_through,
    the enable pin couples into the output (a bump to 27 % of VDD that decays under 20 %
    before the driven edge), else the same capacitor goes to ground."""
    en = next(a.pin for a in spec.arcs() if a.kind == "three_state_enable").lower()
    a = next(a.pin for a in spec.arcs() if a.kind == "combinational").lower()
    y = spec.outputs[0].name.lower()
    vdd = next(p.name for p in spec.pins if p.use == "power").lower()
    vss = next(p.name for p in spec.pins if p.use == "ground").lower()
    return "\n".join([
        f".subckt {spec.name} {' '.join(spec.port_order)}",
        f"einv na {vss} {vdd} {a} 1",
        f"rd {en} end 10k", f"cd end {vss} 30f",
        f"s1 {y} na end {vss} swon",
        f"s2 {y} {vss} {vss} end swoff",
        f"cy {y} {vss} 10f",
        f"cf {en if feed_through else vss} {y} 4f",
        ".model swon sw vt=0.6 vh=0.01 ron=5k roff=1e12",
        ".model swoff sw vt=-0.6 vh=0.01 ron=20k roff=1e12",
        ".ends", ""])


def test_enable_transition_is_taken_on_the_driven_edge(tmp_path):
    """A feed-through bump of the enable ramp that crosses 20 % and falls back is not
    taken for the start of the edge: the enable deck reads the same transition with and
    without it, and the first crossings would have read the bump."""
    import shutil
    cell = TRISTATE[0]
    spec = cells.spec(cell)
    arc = next(a for a in spec.arcs() if a.kind == "three_state_enable")
    shutil.copy(tech.kit() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    got = {}
    for bump in (False, True):
        net = tmp_path / f"stand_in_{int(bump)}.spice"
        net.write_text(_stand_in(spec, bump))
        deck = charlib.deck_table(charlib.Dut(spec, net), arc, "rise", "typ",
                                  [tech.SLEW_INDEX[0]], [spec.load_index[0]])
        assert "rise=LAST" in deck
        for first in (False, True):
            d = deck.replace("rise=LAST", "rise=1") if first else deck
            (fields,) = charlib.ngspice(d, tmp_path)
            got[(bump, first)] = charlib._vals(fields)[1]
    ref = got[(False, False)]
    assert 0.05e-9 < ref["t"] < 0.2e-9, ref
    assert got[(False, True)]["t"] == pytest.approx(ref["t"], rel=1e-3)   # no bump: the same
    assert got[(True, False)]["t"] == pytest.approx(ref["t"], rel=0.02)   # the driven edge
    assert got[(True, True)]["t"] > 2 * ref["t"]                          # the bump, if first


@pytest.mark.parametrize("cell", [c for c in PEERED if c in TRISTATE])
def test_report_sets_the_disable_bench_on_the_kit_cdl_beside_its_liberty(cell):
    """Each corner of the report has the disable table: our deck on the kit's CDL beside
    the kit's Liberty at the mid point and over the table."""
    text = report.report_path(cell).read_text()
    kit = cells.spec(cell).peer.cell
    heads = [ln for ln in text.splitlines() if ln.startswith("Disable arc, our disable deck on")]
    assert len(heads) == len(CORNERS) and all(kit in h for h in heads)
    for corner in NOKIT_CORNERS:
        # no kit Liberty there: the bench alone, and the report says so
        rows = report.disable_rows(cell, corner)
        assert {r["table"] for r in rows} == set(DIS_TABLES)
        assert all(r["kit"] is None and r["kit_range"] is None and r["bench_range"]
                   for r in rows)
        assert sum("the kit ships no Liberty at this corner" in h for h in heads) == 1
    for corner in KIT_CORNERS:
        rows = report.disable_rows(cell, corner)
        assert {r["table"] for r in rows} == set(DIS_TABLES)
        # the kit's Liberty lists the 0->Z delay: both figures there, and in the text
        r = next(r for r in rows if r["table"] == "cell_rise")
        assert r["kit"] and r["bench"] > 0 and r["kit_range"][0] > 0
        assert r["ours_range"][0] > 0


# ---------------------------------------------------------------------------
# the preceding edge (docs/characterization.md, "Preceding edge")
# ---------------------------------------------------------------------------
def _memory_stand_in(spec) -> str:
    """A stand-in with the cell's ports and a memory of the input's last level: Y is the
    inverse of the function's input behind 10 kOhm, and through a second 10 kOhm path
    while the node m is above VDD/2; m follows the input through an RC of 1 s, so it
    holds the level the input had before its last edge.  From a DC start m sits at the
    input's start level; after a preceding edge, at the other one."""
    a = next(a.pin for a in spec.arcs() if a.kind == "combinational").lower()
    en = next((a.pin for a in spec.arcs() if a.kind != "combinational"), None)
    y = spec.outputs[0].name.lower()
    vdd = next(p.name for p in spec.pins if p.use == "power").lower()
    vss = next(p.name for p in spec.pins if p.use == "ground").lower()
    return "\n".join([
        f".subckt {spec.name} {' '.join(spec.port_order)}",
        f"b1 yi {vss} v = 0.5 * v({vdd}, {vss}) * "
        f"(1 - tanh(40 * (v({a}, {vss}) - 0.5 * v({vdd}, {vss}))))",
        f"r1 yi {y} 10k",
        f"s1 {y} yi m {vss} swm",
        f"rm {a} m 1e9", f"cm m {vss} 1e-9",
        *([f"ren {en.lower()} {vss} 1e9"] if en else []),
        ".model swm sw vt=0.6 vh=0.01 ron=10k roff=1e12",
        ".ends", ""])


def _own_delay(tmp_path, spec, net, preceding: bool) -> float:
    """The test's own deck and measurement: A rises (Y falls) at the mid slew into the
    cell's mid load, from a DC start or 5 ns after A fell; delay 50 % -> 50 % (s)."""
    import shutil
    a = next(x.pin for x in spec.arcs() if x.kind == "combinational").lower()
    en = next((x.pin for x in spec.arcs() if x.kind != "combinational"), None)
    y = spec.outputs[0].name.lower()
    vdd = tech.CORNERS["typ"]["vdd"]
    r = tech.SLEW_INDEX[2] * 1e-9 / 0.6
    t1 = 5e-9 if preceding else 0.1e-9
    wave = (f"0 {vdd} 0.1n {vdd} {0.1e-9 + r:.6g} 0 {t1:.6g} 0 {t1 + r:.6g} {vdd}"
            if preceding else f"0 0 {t1:.6g} 0 {t1 + r:.6g} {vdd}")
    src = {p.name: (f"pwl({wave})" if p.name.lower() == a else
                    f"{vdd if (en and p.name == en) or p.use == 'power' else 0}")
           for p in spec.pins if p.direction == "input" or p.use in ("power", "ground")}
    deck = "\n".join([f"* own deck", f'.include "{net}"',
                      *[f"v_{n.lower()} {n.lower()} 0 {v}" for n, v in src.items()],
                      f"x1 {' '.join(p.lower() for p in spec.port_order)} {spec.name}",
                      f"cl {y} 0 {spec.load_index[3]}p",
                      f".tran 1p {t1 + 8e-9:.6g}",
                      f".meas tran d trig v({a}) val={vdd / 2} rise=1 targ v({y}) val={vdd / 2} "
                      f"fall=1 td={t1 - 0.05e-9:.6g}", ".end", ""])
    d = tmp_path / ("pre" if preceding else "dc")
    d.mkdir()
    (d / "deck.sp").write_text(deck)
    import subprocess
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    m = re.search(r"^d\s*=\s*([-+\d.eE]+)", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-800:] + p.stderr[-800:]
    return float(m.group(1))


def test_the_characterizer_reports_the_edge_after_a_preceding_one(tmp_path, monkeypatch):
    """On a stand-in that remembers its input's last level, a DC start and a preceding
    edge give different delays (the test's own decks), and the characterizer's table
    holds the second."""
    cell = LOGIC[0]
    spec = cells.spec(cell)
    net = tmp_path / "memory.spice"
    net.write_text(_memory_stand_in(spec))
    dc, pre = (_own_delay(tmp_path, spec, net, p) for p in (False, True))
    assert pre < 0.8 * dc, (dc, pre)             # two paths after the edge, one from DC
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    arc = next(a for a in spec.arcs() if a.kind == "combinational")
    edge = "rise" if arc.rise_up else "fall"     # the output's edge when the pin rises
    tab = charlib._table_job(charlib.Dut(spec, net), arc, edge, "typ",
                             [tech.SLEW_INDEX[2]], [spec.load_index[3]])
    got = tab["d"][0][0] * 1e-9
    assert got == pytest.approx(pre, rel=0.02), (got, pre, dc)
    assert got != pytest.approx(dc, rel=0.1)


def test_libdiff_counts_and_orders_the_moves(tmp_path):
    """haburst.libdiff on the committed Liberty and a copy with one enable delay up 3 %
    and another down 2 %: two moved, the most down and the most up each where planted,
    and in the other order the signs change places; a figure under the floor is not
    counted however many percent it moves."""
    from haburst import libdiff
    src = lib("typ").read_text()
    cell = next(c for c in CELLS if any(a.kind == "three_state_enable" for a in cells.spec(c).arcs()))
    at = src.index("values (", src.index("timing_type : three_state_enable;", src.index(f"cell ({cell})")))
    row = src[at:].split("\n")[1]
    vals = [float(x) for x in row.strip().strip(',\\ "').split(",")]
    new = list(vals)
    new[0], new[1] = vals[0] * 1.03, vals[1] * 0.98
    edited = src.replace(row, row.replace(
        ", ".join(f"{v:g}" for v in vals[:2]), ", ".join(f"{v:g}" for v in new[:2]), 1), 1)
    assert edited != src
    (tmp_path / "a").mkdir(), (tmp_path / "b").mkdir()
    (tmp_path / "a" / lib("typ").name).write_text(edited)
    (tmp_path / "b" / lib("typ").name).write_text(src)
    r = libdiff.moved(tmp_path / "a" / lib("typ").name, tmp_path / "b" / lib("typ").name, CELLS)
    hit = {k: v for k, v in r.items() if v["moved"]}
    assert list(hit) == ["three_state_enable cell_rise"] or list(hit) == ["three_state_enable cell_fall"]
    (h,) = hit.values()
    assert h["moved"] == 2 and h["up"] == pytest.approx(3, abs=0.01) and h["down"] == pytest.approx(-2, abs=0.01)
    r2 = libdiff.moved(tmp_path / "b" / lib("typ").name, tmp_path / "a" / lib("typ").name, CELLS)
    (h2,) = (v for v in r2.values() if v["moved"])
    assert h2["up"] == pytest.approx(100 * (1 / 0.98 - 1), abs=0.01)
    assert h2["down"] == pytest.approx(100 * (1 / 1.03 - 1), abs=0.01)
    assert libdiff.floor("input pin rise_power") == 2e-5 and libdiff.floor("x cell_rise") == 0.0005


# --------------------------------------------------------------------------
# every corner in every committed Liberty set, GAPS and report; the leakage-only corner
# --------------------------------------------------------------------------
def test_committed_liberty_set_is_every_corner():
    """lib/ holds one Liberty per corner of tech.CORNERS (typ 125 C among them), nothing
    else; GAPS has figures of every corner."""
    assert "typ125" in CORNERS and tech.CORNERS["typ125"]["lib"] == "typ_1p20V_125C"
    have = sorted(p.name for p in (tech.ROOT / "lib").glob("hb_*.lib"))
    assert have == sorted(lib(c).name for c in CORNERS)
    md = (tech.ROOT / "reports" / "GAPS.md").read_text()
    got = {r["corner"] for r in gaps.rows() if r["corner"]}
    assert got == set(CORNERS)
    for c in NOKIT_CORNERS:
        assert f"At {tech.CORNERS[c]['lib']}, where the kit ships no Liberty" in md


def test_leak_corners_are_not_liberty_corners():
    assert LEAK_CORNERS == ["ff125"]
    c = tech.LEAK_CORNERS["ff125"]
    assert (c["mos"], c["vdd"], c["temp"]) == ("mos_ff", 1.32, 125.0)
    assert not set(LEAK_CORNERS) & set(CORNERS)


@pytest.mark.parametrize("cell", CELLS)
def test_report_has_every_corner_and_the_ff125_leakage(cell):
    """Each committed report has a section per Liberty corner and per leakage-only corner,
    the latter with every leakage state (ours, and the kit peer's where it has one)."""
    assert report.missing_sections(cell, report.report_path(cell).read_text()) == []


@pytest.mark.parametrize("how", ["section", "row", "kit column"])
def test_a_report_lacking_the_ff125_leakage_fails(how):
    cell = PEERED[0]
    text = report.report_path(cell).read_text()
    head = report.heading("ff125") + "\n"
    a, rest = text.split(head, 1)
    if how == "section":
        bad = a + (rest.split("\n## ", 1)[1] if "\n## " in rest else "")
    elif how == "row":
        w = CellSpec.when(*cells.spec(cell).leakage_states()[0])
        bad = a + head + "\n".join(ln for ln in rest.splitlines() if not ln.startswith(f"| {w} |"))
    else:
        bad = a + head + "\n".join(ln.rsplit(" |", 2)[0] + " |" if ln.startswith("| ") else ln
                                   for ln in rest.splitlines())
    assert bad != text
    assert report.missing_sections(cell, bad)
