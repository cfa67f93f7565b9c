"""The characterizer's time step and window (docs/characterization.md, "Time step and
window"): its figures against the reference at a forced step 4x finer, the settling of
every table point, the static (leakage) part of its energies, and the step-error
comparison itself at its limits.

The spot check re-simulates a fixed set of table points (the corners and the middle of
the grid, both output edges of the first cell with a combinational arc, at slow: the
corner where the old window was short) at the reference step and holds the fresh
Liberty (build/lib, written by `make test` before pytest) to the issue's limit there.
The whole grid of every cell at every corner against the reference is the table in
docs/characterization.md (`python3 -m haburst.steperr`).
"""
from __future__ import annotations

import re
import shutil

import pytest

from haburst import cells, charlib, libread, steperr, tech
from haburst.spec import CellSpec, PinSpec

LOGIC = [c for c in cells.CELLS if any(a.kind == "combinational" for a in cells.spec(c).arcs())]
SPOT = (0, 3, 6)                     # slew and load indices of the spot check


def _fresh(corner: str):
    p = charlib.lib_path(tech.BUILD / "lib", corner)
    if not p.is_file():
        pytest.fail(f"{p}: no fresh Liberty (make lib); the spot check cannot run")
    return p


_REF: dict = {}


def _spot_reference(edge: str) -> dict:
    """The spot points of one edge at the reference step (simulated once a session)."""
    if edge not in _REF:
        cell, corner = LOGIC[0], "slow"
        spec = cells.spec(cell)
        arc = next(a for a in spec.arcs() if a.kind == "combinational")
        _REF[edge] = charlib.table_points(
            cell, charlib.extracted_netlist(cell), arc, edge, corner,
            [tech.SLEW_INDEX[i] for i in SPOT], [spec.load_index[j] for j in SPOT],
            reference=True)
    return _REF[edge]


def _spot_tables(path, edge: str) -> dict:
    """{"d", "t", "e": the Liberty's table} of the spot check's arc and edge."""
    cell = LOGIC[0]
    arc = next(a for a in cells.spec(cell).arcs() if a.kind == "combinational")
    lib = libread.load(path)
    group = next(g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    pin = next(g for g in group.get_groups("pin") if str(g.args[0]).strip('"') == arc.out)
    timing = libread._timing(pin, arc.pin, arc.kind)
    power = next(g for g in pin.get_groups("internal_power")
                 if str(g["related_pin"]).strip('"') == arc.pin)
    return {"d": libread.table(timing.get_groups(f"cell_{edge}")[0])[2],
            "t": libread.table(timing.get_groups(f"{edge}_transition")[0])[2],
            "e": libread.table(power.get_groups(f"{edge}_power")[0])[2]}


def spot_misses(path, edge: str) -> list[str]:
    """Every spot point of the Liberty at `path` farther from the reference than the
    issue's limit (0.5 %, or 0.5 ps for a time, 2e-5 pJ for an energy)."""
    ref, tab = _spot_reference(edge), _spot_tables(path, edge)
    bad = []
    for key, kind in (("d", "time"), ("t", "time"), ("e", "energy")):
        for a, i in enumerate(SPOT):
            for b, j in enumerate(SPOT):
                got, want = tab[key][i][j], ref[key][a][b]
                if abs(got - want) > steperr.limit(kind, want):
                    bad.append(f"{key}[{i}][{j}] {got:.6g} vs reference {want:.6g}")
    return bad


@pytest.mark.parametrize("edge", charlib.EDGES)
def test_spot_check_against_the_reference(edge):
    """The fresh Liberty at the corners and middle of the grid within the limit of the
    same points simulated at the reference's forced step."""
    bad = spot_misses(_fresh("slow"), edge)
    assert not bad, f"{LOGIC[0]} slow {edge}: " + "; ".join(bad)


@pytest.mark.parametrize("key,kind,row,col", [("d", "time", 6, 6), ("t", "time", 0, 0),
                                              ("e", "energy", 3, 3)])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_spot_check_bites_just_past_the_limit(tmp_path, key, kind, row, col, side, past):
    """A fresh Liberty with one spot value moved to the reference's value +- 1.02x (or
    0.98x) the limit: the spot check fails (passes) on that point alone."""
    edge = "fall"
    ref = _spot_reference(edge)
    want = ref[key][SPOT.index(row)][SPOT.index(col)]
    moved = want + side * steperr.limit(kind, want) * (1.02 if past else 0.98)
    table = {"d": f"cell_{edge}", "t": f"{edge}_transition", "e": f"{edge}_power"}[key]
    src = _fresh("slow")
    lib = _lib_with(tmp_path, "spot.lib", {(table, row, col): moved}, src)
    bad = spot_misses(lib, edge)
    hit = [b for b in bad if b.startswith(f"{key}[{row}][{col}]")]
    assert bool(hit) == past, bad
    assert len(bad) == len(hit), bad


def test_reference_forces_the_step_and_the_characterizer_does_not(monkeypatch):
    spec = cells.spec(LOGIC[0])
    arc = next(a for a in spec.arcs() if a.kind == "combinational")
    dut = charlib.Dut(spec, charlib.extracted_netlist(LOGIC[0]))
    deck = charlib.deck_table(dut, arc, "rise", "typ", [tech.SLEW_INDEX[0]], [spec.load_index[0]])
    # a table point's run ends at tw2: the preceding edge's part, then the measured one's
    assert f"let tstep_ = tw2 / {charlib.PRINT_DIV}" in deck
    assert "tran $&tstep_ $&tw2 0 $&tmax_" in deck and charlib.TRAN_OPTS in deck
    monkeypatch.setattr(charlib, "REFERENCE", True)
    ref = charlib.deck_table(dut, arc, "rise", "typ", [tech.SLEW_INDEX[0]], [spec.load_index[0]])
    assert f"let tstep_ = tw2 / {charlib.REF_DIV}" in ref and "tran $&tstep_ $&tw2\n" in ref
    assert charlib.REF_DIV == 4 * 2000          # 4x finer than the forced step before


# ---------------------------------------------------------------------------
# settling: a stand-in whose output settles with a time constant of our choosing
# ---------------------------------------------------------------------------
def _slow_inverter(spec: CellSpec, r_ohm: float) -> str:
    """A stand-in of the cell's ports: Y an ideal inverter of A behind r_ohm (EN held
    enabled in the deck), so Y settles with tau = r_ohm x the 1 fF load."""
    ports = [p.name for p in spec.pins]
    n = {p: p.lower() for p in ports}
    return "\n".join([
        f".subckt {spec.name} {' '.join(ports)}",
        f"b1 yi {n['VSS']} v = 0.5 * v({n['VDD']}, {n['VSS']}) * "
        f"(1 - tanh(40 * (v({n['A']}, {n['VSS']}) - 0.5 * v({n['VDD']}, {n['VSS']}))))",
        f"r1 yi {n['Y']} {r_ohm:g}",
        f"r2 {n['EN']} {n['VSS']} 1e9",
        ".ends", ""])


@pytest.mark.parametrize("r_ohm,tries", [(1e5, 1), (4e5, 3), (3e6, None)])
def test_a_point_settles_or_fails(tmp_path, monkeypatch, r_ohm, tries):
    """tau = 0.1 ns settles in the first window (1.61 ns); tau = 0.4 ns needs the
    window doubled twice (9.4 tau to 0.1 mV); tau = 3 ns does not settle within the
    fourth window (12.86 ns) and the point fails, naming the window."""
    cell = LOGIC[0]
    spec = cells.spec(cell)
    if not {"A", "EN", "Y", "VDD", "VSS"} <= {p.name for p in spec.pins}:
        pytest.fail(f"{cell}: the stand-in needs pins A, EN, Y, VDD, VSS")
    net = tmp_path / "stand_in.spice"
    net.write_text(_slow_inverter(spec, r_ohm))
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    arc = next(a for a in spec.arcs() if a.kind == "combinational")
    dut = charlib.Dut(spec, net)
    first = charlib._tstop(charlib._ramp(0, 1, charlib.T0, tech.SLEW_INDEX[0])[1],
                           spec.load_index[0], 0.0,
                           spec.load_index[-1] / tech.LOAD_INDEX[-1])
    if tries is None:
        last = first * 2 ** (charlib.SETTLE_TRIES - 1) * 1e9
        with pytest.raises(RuntimeError, match="not within 0.1 mV of its rail after a window "
                                               f"of {last:.4g} ns"):
            charlib._table_job(dut, arc, "rise", "typ", [tech.SLEW_INDEX[0]], [spec.load_index[0]])
        return
    tab = charlib._table_job(dut, arc, "rise", "typ", [tech.SLEW_INDEX[0]], [spec.load_index[0]])
    assert tab["d"][0][0] > 0
    out = (tmp_path / "charlib" / cell / "typ" / f"{arc.tag}_rise" / "ngspice.out").read_text()
    window = float(re.search(r"tw=([-+\d.eE]+)", out).group(1))
    assert window == pytest.approx(first * 2 ** (tries - 1), rel=1e-4)


# ---------------------------------------------------------------------------
# the energy's static part
# ---------------------------------------------------------------------------
def test_static_part_is_the_state_after_the_edge_over_its_part():
    """The measured edge's part is [tw, tw2] (docs/characterization.md, "Preceding
    edge"); VDD's DC current in the state after the edge (ib) counts over all of it, the
    state before the edge (ia) over none of it: unequal currents in both orders give
    the hand-computed energies, and ia changes nothing."""
    v = dict(q=-2e-15, ql=1e-15, tw=10e-9, tw2=19.95e-9)
    vdd = 1.2
    a = charlib.internal_energy({**v, "ia": -1e-9, "ib": -5e-9}, vdd, "rise")
    b = charlib.internal_energy({**v, "ia": -5e-9, "ib": -1e-9}, vdd, "rise")
    want_a = -(-2e-15 + 5e-9 * (19.95e-9 - 10e-9)) * vdd - 1e-15 * vdd
    want_b = -(-2e-15 + 1e-9 * (19.95e-9 - 10e-9)) * vdd - 1e-15 * vdd
    assert a == pytest.approx(want_a * 1e12, rel=1e-12)
    assert b == pytest.approx(want_b * 1e12, rel=1e-12)
    assert a != pytest.approx(b, rel=1e-3)
    assert charlib.internal_energy({**v, "ia": 0.0, "ib": -5e-9}, vdd, "rise") == a
    # a falling output: no load share
    f = charlib.internal_energy({**v, "ia": -1e-9, "ib": -5e-9}, vdd, "fall")
    assert f == pytest.approx(a + 1e-15 * vdd * 1e12, rel=1e-12)


# ---------------------------------------------------------------------------
# the comparison itself: its limits, each side, each kind; garbled and missing input
# ---------------------------------------------------------------------------
def _lib_with(tmp_path, name, edits, src_path=None):
    """A Liberty (default: the committed typ one) with table values replaced: edits
    {(table, row, col): value} in the first combinational arc of the first logic cell."""
    src = (src_path or tech.ROOT / "lib" / f"{charlib.lib_name('typ')}.lib").read_text()
    cell = LOGIC[0]
    a = next(a for a in cells.spec(cell).arcs() if a.kind == "combinational")
    c0 = src.index(f"cell ({cell})")
    for (table, row, col), value in edits.items():
        start = src.index(f"{table} (", src.index(f'related_pin : "{a.pin}"', c0))
        at = src.index("values (", start)
        lines = src[at:].split("\n")
        vals = re.findall(r"[-\d.e+]+", lines[row + 1])
        vals[col] = f"{value:.9g}"
        r = lines[row + 1]
        lines[row + 1] = r[:r.index('"')] + '"' + ", ".join(vals) + r[r.rindex('"'):]
        src = src[:at] + "\n".join(lines)
    p = tmp_path / name
    p.write_text(src)
    return p


def _value(table, row, col):
    lib = libread.load(tech.ROOT / "lib" / f"{charlib.lib_name('typ')}.lib")
    cell = LOGIC[0]
    a = next(a for a in cells.spec(cell).arcs() if a.kind == "combinational")
    g = next(g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    pin = next(p for p in g.get_groups("pin") if str(p.args[0]).strip('"') == a.out)
    if "power" in table:
        grp = next(x for x in pin.get_groups("internal_power")
                   if str(x["related_pin"]).strip('"') == a.pin)
    else:
        grp = libread._timing(pin, a.pin, a.kind)
    return libread.table(grp.get_groups(table)[0])[2][row][col]


# (table, row, col, kind): a large time (relative limit), a small time (0.5 ps), a large
# energy (relative), a small energy (2e-5 pJ)
CASES = [("cell_rise", 6, 6, "time"), ("cell_rise", 0, 0, "time"),
         ("rise_power", 0, 6, "energy"), ("fall_power", 3, 3, "energy")]


@pytest.mark.parametrize("table,row,col,kind", CASES)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_compare_bites_just_past_the_limit(tmp_path, table, row, col, kind, side, past):
    ref = tech.ROOT / "lib" / f"{charlib.lib_name('typ')}.lib"
    v = _value(table, row, col)
    lim = steperr.limit(kind, v)
    moved = v + side * lim * (1.02 if past else 0.98)
    lib = _lib_with(tmp_path, "moved.lib", {(table, row, col): moved})
    rows = steperr.compare(lib, ref, [LOGIC[0]])
    w = rows[(LOGIC[0], kind)]
    assert (w.of_limit > 1) == past, (v, moved, w.of_limit)
    if past:
        assert table in w.key


def test_the_limit_is_the_larger_of_relative_and_absolute():
    assert steperr.limit("time", 1.0) == pytest.approx(0.005)
    assert steperr.limit("time", 0.01) == pytest.approx(0.0005)
    assert steperr.limit("energy", 1.0) == pytest.approx(0.005)
    assert steperr.limit("energy", 0.001) == pytest.approx(2e-5)
    assert steperr.limit("capacitance", 0.001) == pytest.approx(5e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_entry_is_the_larger_error_in_either_order(tmp_path, order):
    """Two entries off by unequal amounts (2x and 4x the limit), planted in both orders
    of place: the worst reported is always the 4x one."""
    ref = tech.ROOT / "lib" / f"{charlib.lib_name('typ')}.lib"
    a, b = ("cell_rise", 6, 6), ("cell_rise", 5, 5)
    va, vb = _value(*a), _value(*b)
    big, small = (a, b) if order == 0 else (b, a)
    vbig, vsmall = (va, vb) if order == 0 else (vb, va)
    lib = _lib_with(tmp_path, "two.lib", {
        big: vbig + 4 * steperr.limit("time", vbig),
        small: vsmall + 2 * steperr.limit("time", vsmall)})
    w = steperr.compare(lib, ref, [LOGIC[0]])[(LOGIC[0], "time")]
    assert w.of_limit == pytest.approx(4, rel=1e-3)
    assert w.value == pytest.approx(vbig + 4 * steperr.limit("time", vbig), rel=1e-6)


def test_compare_fails_on_a_missing_cell_or_a_garbled_file(tmp_path):
    ref = tech.ROOT / "lib" / f"{charlib.lib_name('typ')}.lib"
    text = ref.read_text()
    cell = LOGIC[0]
    start = text.index(f"  cell ({cell})")
    end = text.index("\n  cell (", start + 1)
    gone = tmp_path / "gone.lib"
    gone.write_text(text[:start] + text[end + 1:])
    with pytest.raises(SystemExit, match="no"):
        steperr.compare(gone, ref, [cell])
    with pytest.raises(SystemExit, match="no cell"):
        steperr.compare(ref, gone, [cell])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        steperr.compare(garbled, ref, [cell])


# ---------------------------------------------------------------------------
# the leakage decks (the Liberty's leakage states and the leakage bench on the kit
# peers' CDL): operating points, their reference at far tighter tolerances
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kit", [False, True])
def test_leakage_within_its_reference(monkeypatch, kit):
    """Every leakage state of the first cell with a kit peer, at slow (the largest
    figures), on its extracted netlist and (the leakage bench) on its kit peer's CDL:
    LEAK_OPTS within 0.5 % of LEAK_REF_OPTS."""
    cell = next(c for c in cells.CELLS if cells.spec(c).peer)
    dut = charlib.Dut(cells.spec(cell), charlib.extracted_netlist(cell))
    get = (lambda: charlib.kit_leakage(cell, "slow")) if kit else \
        (lambda: charlib.leakage(dut, "slow"))
    fast = get()
    monkeypatch.setattr(charlib, "REFERENCE", True)
    ref = get()
    assert set(fast) == set(ref) and len(ref) >= 2
    bad = {w: (fast[w], ref[w]) for w in ref
           if abs(fast[w] - ref[w]) > steperr.limit("leakage", ref[w])}
    assert not bad, bad


def test_an_operating_point_from_the_transient_fallback_is_refused(tmp_path, monkeypatch):
    """ngspice that reports its DC methods all failed (and so took its transient
    fallback) fails the run, whatever RES lines it printed."""
    fake = tmp_path / "bin"
    fake.mkdir()
    for warn in (True, False):
        (fake / "ngspice").write_text(
            "#!/bin/sh\necho 'RES 0 p=1e-10'\n" +
            ("echo 'Warning: source stepping failed' >&2\necho 'Note: Transient op started' >&2\n"
             if warn else ""))
        (fake / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake}:{__import__('os').environ['PATH']}")
        folder = tmp_path / f"run{int(warn)}"
        if warn:
            with pytest.raises(RuntimeError, match="transient fallback"):
                charlib.ngspice("* fake deck\n.end\n", folder)
        else:
            assert charlib.ngspice("* fake deck\n.end\n", folder) == [["0", "p=1e-10"]]
