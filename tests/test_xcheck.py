"""The independent bench (haburst.xcheck) against the committed Liberty, and the damaged
copies it must catch.

The bench runs once per session (module fixture: every cell at every corner, one
ngspice start each, 2 at a time); the damaged copies are edited Liberty texts compared
with the same simulated numbers, so they cost no simulation.
"""
from __future__ import annotations

import re

import pytest

from haburst import cells, tech, xcheck
from haburst.spec import CellSpec, support

CELLS = list(cells.CELLS)
CORNERS = list(tech.CORNERS)
# the cells with a combinational arc, and the switch cells (no output, no arc: leakage by
# state, input capacitances and input-pin energy are their Liberty entries)
LOGIC = [c for c in CELLS if any(a.kind == "combinational" for a in cells.spec(c).arcs())]
SWITCH = [c for c in CELLS if cells.spec(c).is_switch]
PIN_FLOOR = xcheck.TOL["pin_energy"][1]


def resolved(name: str, r) -> bool:
    """Whether the tolerance resolves the figure to a factor of 2: every figure but a
    switch cell's input-pin energy at or below twice the pin-energy floor.  An NMOS
    gate's channel charge goes to pins held at 0 V, so its energy is only its coupling
    to VDD (0.00005 pJ for a 6.5 um gate, 1e-8 pJ for a keeper's): the bench reads it
    as zero within the floor (docs/xcheck.md)."""
    return not (cells.spec(name).is_switch and r.kind == "pin_energy"
                and abs(r.sim) <= 2 * PIN_FLOOR)


@pytest.fixture(scope="module")
def sims():
    if not tech.have_kit():
        pytest.skip("nokit")
    missing = [c for c in CELLS if not xcheck.netlist_path(c).is_file()]
    assert not missing, f"no extracted netlist for {missing}: make cells"
    return xcheck.simulate_all(CELLS, CORNERS, jobs=2)


def committed(corner):
    return xcheck.lib_file(tech.ROOT / "lib", corner)


def failed(rows):
    return [r for r in rows if not r.ok]


def show(rows):
    return "\n".join(r.line() for r in rows)


# --------------------------------------------------------------------------
# Liberty text edits (the committed file is written by charlib, one group per line)
# --------------------------------------------------------------------------
def _close(text: str, i: int) -> int:
    """Index after the brace matching the '{' at i."""
    depth = 0
    for k in range(i, len(text)):
        depth += text[k] == "{"
        depth -= text[k] == "}"
        if depth == 0:
            return k + 1
    raise ValueError("unbalanced braces")


def groups(text: str, span: tuple[int, int], head: str) -> list[tuple[int, int]]:
    """Spans of the groups whose header matches `head` (up to its '{') inside span,
    outermost only."""
    out, pos = [], span[0]
    rx = re.compile(head + r"\s*\{")
    while True:
        m = rx.search(text, pos, span[1])
        if not m:
            return out
        end = _close(text, m.end() - 1)
        out.append((m.start(), end))
        pos = end


def one(text, span, head, inside=()):
    """The one group matching head whose text holds every regex of `inside`."""
    hits = [g for g in groups(text, span, head)
            if all(re.search(x, text[g[0]:g[1]]) for x in inside)]
    assert len(hits) == 1, (head, inside, len(hits))
    return hits[0]


def cell(text, name):
    return one(text, (0, len(text)), rf"\bcell\s*\(\s*{name}\s*\)")


def pin(text, name, p):
    return one(text, cell(text, name), rf"\bpin\s*\(\s*{p}\s*\)")


def timing(text, name, arc):
    return one(text, pin(text, name, arc.out), r"\btiming\s*\(\s*\)",
               (rf'related_pin\s*:\s*"{arc.pin}"', rf"timing_type\s*:\s*{arc.kind}\s*;"))


def table(text, span, tb):
    return one(text, span, rf"\b{tb}\s*\([^)]*\)")


def values(text, span):
    m = re.compile(r"values\s*\((.*?)\)\s*;", re.S).search(text, span[0], span[1])
    return m.start(1), m.end(1)


def scale(text, span, f):
    """Every number of the span's values (...) times f."""
    a, b = values(text, span)
    body = re.sub(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?",
                  lambda m: f"{float(m.group(0)) * f:.6g}", text[a:b])
    return text[:a] + body + text[b:]


def swap(text, s1, s2):
    """Exchange the values (...) of two tables (s1 before s2)."""
    a1, b1 = values(text, s1)
    a2, b2 = values(text, s2)
    assert b1 < a2
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def attr(text, span, name, f):
    """A simple attribute `name : x;` inside span times f."""
    rx = re.compile(rf"(\b{name}\s*:\s*)([-+0-9.eE]+)(\s*;)")
    m = rx.search(text, span[0], span[1])
    return text[:m.start(2)] + f"{float(m.group(2)) * f:.6g}" + text[m.end(2):]


def comb_arc(name):
    return next(a for a in cells.spec(name).arcs() if a.kind == "combinational")


def tri_arc(name, kind):
    return next(a for a in cells.spec(name).arcs() if a.kind == kind)


def check_copy(tmp_path, sims, name, text, corner="typ"):
    p = tmp_path / f"{name}_{corner}.lib"
    p.write_text(text)
    return xcheck.compare(sims[(name, corner)], p)


# --------------------------------------------------------------------------
# the committed Liberty
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_committed_lib_passes(sims, name):
    rows = []
    for corner in CORNERS:
        rows += xcheck.compare(sims[(name, corner)], committed(corner))
    assert rows and not failed(rows), show(failed(rows))
    # every entry type of the description is there
    spec = cells.spec(name)
    kinds = {xcheck.entry_type(r) for r in rows}
    for a in spec.arcs():
        for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert f"{a.kind}:{tb}" in kinds
    if any(a.kind == "combinational" for a in spec.arcs()):
        assert "combinational:internal_power:rise_power" in kinds
    assert {"leakage_power", "cell_leakage_power", "pin:capacitance",
            "pin:rise_capacitance_range:min", "pin:fall_capacitance_range:max",
            "pin:internal_power:rise_power", "pin:internal_power:fall_power"} <= kinds
    for p in spec.inputs:            # every input pin, each of its seven capacitance figures
        assert sum(r.entry.startswith(f"{p}:") and r.kind == "cap" for r in rows) == 7 * len(CORNERS)
    for t in spec.terminals:         # every switch terminal, its three capacitance figures
        assert sum(r.entry.startswith(f"{t}:") and r.kind == "cap" for r in rows) == 3 * len(CORNERS)
    assert sum(r.entry.startswith("leakage_power[") for r in rows) == \
        len(CORNERS) * len(spec.leakage_states())


def test_every_figure_catches_a_factor_of_2(sims):
    """Each compared figure: the Liberty value doubled, halved or negated fails; 0.5 %
    off passes.  Not resolved (`resolved`): a switch cell's gate energy at or below twice
    the pin-energy floor, and nothing else (every figure of a logic cell, every other
    figure of a switch cell)."""
    below = []
    for corner in CORNERS:
        for name in CELLS:
            for r in xcheck.compare(sims[(name, corner)], committed(corner)):
                if r.kind == "sense":
                    continue
                assert xcheck.within(r.kind, r.sim * 1.005, r.sim), r.line()
                if not resolved(name, r):
                    below.append(r)
                    continue
                for f in (2.0, 0.5, -1.0):
                    assert not xcheck.within(r.kind, f * r.lib, r.sim), (r.line(), f)
    assert all(r.kind == "pin_energy" and cells.spec(r.cell).is_switch for r in below)


def test_rise_fall_swaps_are_distinguishable(sims):
    """At one compared point at least, each rise table swapped with its fall table fails
    (for every arc and input pin of every cell, at every corner)."""
    pairs = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
    for corner in CORNERS:
        for name in CELLS:
            s = sims[(name, corner)]
            for a in cells.spec(name).arcs():
                for r_, f_ in pairs:
                    kind = "transition" if "transition" in r_ else "delay"
                    pts = [s.timing[(a.kind, a.pin, a.out, i, j)] for i, j in xcheck.TIMING_POINTS]
                    assert any(not xcheck.within(kind, t[f_], t[r_]) for t in pts), (name, corner, a.tag, r_)
                if a.kind == "combinational":
                    pts = [s.energy[(a.pin, a.out, i, j)] for i, j in xcheck.TIMING_POINTS]
                    assert any(not xcheck.within("energy", e["fall_power"], e["rise_power"])
                               for e in pts), (name, corner, a.tag)
            for (p, i), e in s.pin_power.items():
                if cells.spec(name).is_switch and abs(e["rise_power"]) <= 2 * PIN_FLOOR:
                    continue      # below the floor: read as zero (`resolved`)
                assert not xcheck.within("pin_energy", e["fall_power"], e["rise_power"]), (name, p, i)
            # a range whose min and max are equal within the tolerance (C(EN), which sees
            # only the first enable inverter whatever A is) has no swap to catch; the
            # function's inputs' ranges must be told apart
            fn = {q for o in cells.spec(name).outputs for q in support(o.function)}
            for p, d in s.caps.items():
                for edge in ("rise", "fall"):
                    lo, hi = min(d[edge]), max(d[edge])
                    if p in fn:
                        assert not xcheck.within("cap", hi, lo), (name, corner, p, edge, lo, hi)


# --------------------------------------------------------------------------
# damaged copies: each caught, at the entry damaged; a small change passes
# --------------------------------------------------------------------------
def only(rows, *needles):
    """The failing rows, each of them at one of the entries named by needles."""
    bad = failed(rows)
    assert bad, "the damage was not caught"
    assert all(any(n in r.entry for n in needles) for r in bad), show(bad)
    return bad


@pytest.mark.parametrize("name", LOGIC)
def test_delay_doubled_is_caught(sims, tmp_path, name):
    text = committed("typ").read_text()
    a = comb_arc(name)
    text = scale(text, table(text, timing(text, name, a), "cell_rise"), 2.0)
    bad = only(check_copy(tmp_path, sims, name, text), f"{a.pin}->{a.out}:combinational:cell_rise@")
    assert len(bad) == len(xcheck.TIMING_POINTS)


@pytest.mark.parametrize("name", LOGIC)
@pytest.mark.parametrize("kind", ["combinational", "three_state_enable", "three_state_disable"])
def test_rise_fall_tables_swapped_are_caught(sims, tmp_path, name, kind):
    text = committed("typ").read_text()
    a = comb_arc(name) if kind == "combinational" else tri_arc(name, kind)
    t = timing(text, name, a)
    text = swap(text, table(text, t, "cell_rise"), table(text, t, "cell_fall"))
    only(check_copy(tmp_path, sims, name, text),
         f"{a.pin}->{a.out}:{kind}:cell_rise@", f"{a.pin}->{a.out}:{kind}:cell_fall@")


@pytest.mark.parametrize("name", LOGIC)
@pytest.mark.parametrize("kind", ["combinational", "three_state_enable", "three_state_disable"])
def test_timing_sense_flipped_is_caught(sims, tmp_path, name, kind):
    text = committed("typ").read_text()
    a = comb_arc(name) if kind == "combinational" else tri_arc(name, kind)
    t = timing(text, name, a)
    block = text[t[0]:t[1]]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    new = re.sub(r"(timing_sense\s*:\s*)(\w+)", lambda m: m.group(1) + flip[m.group(2)], block, count=1)
    assert new != block
    text = text[:t[0]] + new + text[t[1]:]
    bad = only(check_copy(tmp_path, sims, name, text), f"{a.pin}->{a.out}:{kind}:timing_sense")
    assert len(bad) == 1


@pytest.mark.parametrize("name", LOGIC)
def test_capacitance_range_min_max_swapped_is_caught(sims, tmp_path, name):
    """The widest range (min, max) -> (max, min); the narrowest range that is still
    wider than the tolerance, min replaced by its max."""
    text = committed("typ").read_text()
    caps = sims[(name, "typ")].caps
    spread = {(p, e): max(d[e]) / min(d[e]) - 1 for p, d in caps.items() for e in ("rise", "fall")
              if not xcheck.within("cap", max(d[e]), min(d[e]))}
    (p0, e0), (p1, e1) = max(spread, key=spread.get), min(spread, key=spread.get)
    s = pin(text, name, p0)
    m = re.compile(rf"({e0}_capacitance_range\s*\(\s*)([^,]+),\s*([^)]+)\)").search(text, s[0], s[1])
    text = text[:m.start(2)] + f"{m.group(3)}, {m.group(2)}" + text[m.end(3):]
    s = pin(text, name, p1)
    m = re.compile(rf"({e1}_capacitance_range\s*\(\s*)([^,]+),\s*([^)]+)\)").search(text, s[0], s[1])
    text = text[:m.start(2)] + f"{m.group(3)}, {m.group(3)}" + text[m.end(3):]
    bad = only(check_copy(tmp_path, sims, name, text),
               f"{p0}:{e0}_capacitance_range:", f"{p1}:{e1}_capacitance_range:min")
    want = {f"{p0}:{e0}_capacitance_range:min", f"{p0}:{e0}_capacitance_range:max",
            f"{p1}:{e1}_capacitance_range:min"}
    assert {r.entry for r in bad} == want


@pytest.mark.parametrize("name", CELLS)
def test_leakage_halved_is_caught(sims, tmp_path, name):
    text = committed("typ").read_text()
    spec = cells.spec(name)
    when = CellSpec.when(*spec.leakage_states()[-1])
    g = one(text, cell(text, name), r"\bleakage_power\s*\(\s*\)", (re.escape(f'"{when}"'),))
    text = attr(text, g, "value", 0.5)
    only(check_copy(tmp_path, sims, name, text), f"leakage_power[{when}]")
    text = committed("typ").read_text()
    c = cell(text, name)
    text = attr(text, (c[0], c[0] + text[c[0]:c[1]].index("pin (")), "cell_leakage_power", 0.5)
    only(check_copy(tmp_path, sims, name, text), "cell_leakage_power")


@pytest.mark.parametrize("name", LOGIC)
def test_internal_power_doubled_is_caught(sims, tmp_path, name):
    text = committed("typ").read_text()
    a = comb_arc(name)
    ip = one(text, pin(text, name, a.out), r"\binternal_power\s*\(\s*\)",
             (rf'related_pin\s*:\s*"{a.pin}"',))
    text = scale(text, table(text, ip, "rise_power"), 2.0)
    bad = only(check_copy(tmp_path, sims, name, text),
               f"{a.pin}->{a.out}:combinational:internal_power:rise_power@")
    assert len(bad) == len(xcheck.TIMING_POINTS)
    # an input pin's own energy table
    text = committed("typ").read_text()
    p = cells.spec(name).inputs[0]
    ip = one(text, pin(text, name, p), r"\binternal_power\s*\(\s*\)")
    text = scale(text, table(text, ip, "fall_power"), 2.0)
    only(check_copy(tmp_path, sims, name, text), f"{p}:internal_power:fall_power@")


@pytest.mark.parametrize("name", LOGIC)
def test_small_change_within_tolerance_passes(sims, tmp_path, name):
    """1 % on the delays and energies, 1 % on a leakage, 0.3 % on the capacitances:
    well inside the tolerances, so the copy passes."""
    text = committed("typ").read_text()
    a = comb_arc(name)
    for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        text = scale(text, table(text, timing(text, name, a), tb), 1.01)
    ip = one(text, pin(text, name, a.out), r"\binternal_power\s*\(\s*\)",
             (rf'related_pin\s*:\s*"{a.pin}"',))
    text = scale(text, table(text, ip, "rise_power"), 1.01)
    p = cells.spec(name).inputs[0]
    for at in ("capacitance", "rise_capacitance", "fall_capacitance"):
        text = attr(text, pin(text, name, p), at, 1.003)
    c = cell(text, name)
    text = attr(text, (c[0], c[0] + text[c[0]:c[1]].index("pin (")), "cell_leakage_power", 1.01)
    rows = check_copy(tmp_path, sims, name, text)
    assert not failed(rows), show(failed(rows))
    # and the copy did change what is compared
    ref = {r.entry: r.lib for r in xcheck.compare(sims[(name, "typ")], committed("typ"))}
    moved = [r for r in rows if not isinstance(r.lib, str) and r.lib != ref[r.entry]]
    assert len(moved) >= 4 * len(xcheck.TIMING_POINTS) + 4


# --------------------------------------------------------------------------
# damaged copies of the switch cells: their entries are leakage by state, the input
# capacitances and the input-pin energies
# --------------------------------------------------------------------------
def reference(sims, name, corner="typ"):
    return {r.entry: r for r in xcheck.compare(sims[(name, corner)], committed(corner))}


def expect(ref, entries, lib_of):
    """The entries a damage must fail: those whose damaged Liberty value (lib_of(row))
    lies outside the tolerance of the simulated one."""
    return {e for e in entries if not xcheck.within(ref[e].kind, lib_of(ref[e]), ref[e].sim)}


def caught_as_expected(tmp_path, sims, name, text, want):
    got = {r.entry for r in failed(check_copy(tmp_path, sims, name, text))}
    assert got == want, (name, sorted(got), sorted(want))
    return bool(got)


@pytest.mark.parametrize("name", SWITCH)
def test_switch_capacitance_doubled_is_caught(sims, tmp_path, name):
    """Each input's capacitance, rise_capacitance and fall_capacitance x2: each caught
    at that entry alone."""
    for p in cells.spec(name).inputs:
        for at in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = committed("typ").read_text()
            text = attr(text, pin(text, name, p), at, 2.0)
            bad = only(check_copy(tmp_path, sims, name, text), f"{p}:{at}")
            assert {r.entry for r in bad} == {f"{p}:{at}"}


@pytest.mark.parametrize("name", SWITCH)
def test_switch_leakage_halved_and_doubled_is_caught(sims, tmp_path, name):
    """Every leakage state x0.5 and x2, one at a time: caught at that state."""
    for env, _ in cells.spec(name).leakage_states():
        when = CellSpec.when(env)
        for f in (0.5, 2.0):
            text = committed("typ").read_text()
            g = one(text, cell(text, name), r"\bleakage_power\s*\(\s*\)", (re.escape(f'"{when}"'),))
            text = attr(text, g, "value", f)
            bad = only(check_copy(tmp_path, sims, name, text), f"leakage_power[{when}]")
            assert len(bad) == 1


def test_switch_pin_power_doubled_is_caught(sims, tmp_path):
    """Each input's fall_power table x2: caught at every compared slew where the doubled
    figure leaves the tolerance (a gate energy above the floor), and at one switch cell's
    input at least."""
    seen = False
    for name in SWITCH:
        ref = reference(sims, name)
        for p in cells.spec(name).inputs:
            text = committed("typ").read_text()
            ip = one(text, pin(text, name, p), r"\binternal_power\s*\(\s*\)")
            text = scale(text, table(text, ip, "fall_power"), 2.0)
            want = expect(ref, [e for e in ref if e.startswith(f"{p}:internal_power:fall_power@")],
                          lambda r: 2 * r.lib)
            seen |= caught_as_expected(tmp_path, sims, name, text, want)
    assert seen, "no switch cell has a gate energy the bench resolves"


def test_switch_rise_fall_swapped_is_caught(sims, tmp_path):
    """An input's rise_power and fall_power tables swapped; its rise and fall
    capacitances (values and ranges) swapped: caught wherever rise and fall differ by
    more than the tolerance; the energies at one switch cell's input at least, the
    capacitances too unless no switch input's rise and fall differ by that much."""
    seen_e = seen_c = False
    for name in SWITCH:
        ref = reference(sims, name)
        for p in cells.spec(name).inputs:
            text = committed("typ").read_text()
            ip = one(text, pin(text, name, p), r"\binternal_power\s*\(\s*\)")
            text = swap(text, table(text, ip, "rise_power"), table(text, ip, "fall_power"))
            other = {"rise_power": "fall_power", "fall_power": "rise_power"}
            entries = [e for e in ref if e.startswith(f"{p}:internal_power:")]
            want = expect(ref, entries, lambda r: ref[r.entry.replace(
                r.entry.split(":")[2].split("@")[0],
                other[r.entry.split(":")[2].split("@")[0]])].lib)
            seen_e |= caught_as_expected(tmp_path, sims, name, text, want)
            # capacitances: rise_* <-> fall_*, the mean unchanged
            text = committed("typ").read_text()
            s0, s1 = pin(text, name, p)
            block = text[s0:s1]
            new = re.sub(r"\b(rise|fall)(_capacitance)",
                         lambda m: ("fall" if m.group(1) == "rise" else "rise") + m.group(2), block)
            text = text[:s0] + new + text[s1:]
            flip = lambda e: e.replace("rise_", "@").replace("fall_", "rise_").replace("@", "fall_")
            entries = [e for e in ref if e.startswith(f"{p}:") and ("rise_cap" in e or "fall_cap" in e)]
            want = expect(ref, entries, lambda r: ref[flip(r.entry)].lib)
            seen_c |= caught_as_expected(tmp_path, sims, name, text, want)
    assert seen_e, "no switch cell has gate energies the bench tells apart"
    if not seen_c:
        # Each swap above is caught wherever the two differ by more than the tolerance.
        # After a preceding edge a gate's rise and fall charge are equal (the legs' were
        # 2.2-2.4 % apart from a DC start, their series node left where the operating
        # point put it): then no swap can be caught, and none changes a figure by more
        # than the tolerance, at any corner
        for name in SWITCH:
            for corner in CORNERS:
                for p, d in sims[(name, corner)].caps.items():
                    for r, f in zip(d["rise"], d["fall"]):
                        assert xcheck.within("cap", r, f) and xcheck.within("cap", f, r), \
                            (name, corner, p, r, f)


def test_switch_capacitance_range_min_for_max_is_caught(sims, tmp_path):
    """Each range's min replaced by its max: caught wherever the range is wider than the
    tolerance (a gate whose capacitance depends on the other inputs), and at one switch
    cell's input at least."""
    seen = False
    for name in SWITCH:
        ref = reference(sims, name)
        for p in cells.spec(name).inputs:
            for edge in ("rise", "fall"):
                text = committed("typ").read_text()
                s0, s1 = pin(text, name, p)
                m = re.compile(rf"({edge}_capacitance_range\s*\(\s*)([^,]+),\s*([^)]+)\)").search(text, s0, s1)
                text = text[:m.start(2)] + f"{m.group(3)}, {m.group(3)}" + text[m.end(3):]
                e = f"{p}:{edge}_capacitance_range:min"
                want = expect(ref, [e], lambda r: ref[f"{p}:{edge}_capacitance_range:max"].lib)
                seen |= caught_as_expected(tmp_path, sims, name, text, want)
    assert seen, "no switch cell has a capacitance range the bench tells from its ends"


@pytest.mark.parametrize("name", SWITCH)
def test_switch_small_change_within_tolerance_passes(sims, tmp_path, name):
    """1 % on every leakage state and the cell's, 0.3 % on the capacitances, 1 % on the
    gate energies: inside the tolerances, so the copy passes."""
    text = committed("typ").read_text()
    spec = cells.spec(name)
    for env, _ in spec.leakage_states():
        g = one(text, cell(text, name), r"\bleakage_power\s*\(\s*\)",
                (re.escape(f'"{CellSpec.when(env)}"'),))
        text = attr(text, g, "value", 1.01)
    c = cell(text, name)
    text = attr(text, (c[0], c[0] + text[c[0]:c[1]].index("pin (")), "cell_leakage_power", 1.01)
    for p in spec.inputs:
        for at in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = attr(text, pin(text, name, p), at, 1.003)
        ip = one(text, pin(text, name, p), r"\binternal_power\s*\(\s*\)")
        text = scale(text, table(text, ip, "rise_power"), 1.01)
    rows = check_copy(tmp_path, sims, name, text)
    assert not failed(rows), show(failed(rows))
    ref = {r.entry: r.lib for r in xcheck.compare(sims[(name, "typ")], committed("typ"))}
    moved = [r for r in rows if not isinstance(r.lib, str) and r.lib != ref[r.entry]]
    assert len(moved) >= len(spec.leakage_states()) + 1 + len(spec.inputs) * (3 + 2)


def test_cli_one_line_errors(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as e:
        xcheck.main(["hb_no_such_cell"])
    assert "unknown cell" in str(e.value) and "\n" not in str(e.value)
    monkeypatch.setattr(xcheck, "netlist_path", lambda c: tmp_path / f"{c}.pex.spice")
    with pytest.raises(SystemExit) as e:
        xcheck.main([CELLS[0], "--corner", "typ"])
    assert "no netlist" in str(e.value) and "\n" not in str(e.value)


def test_enable_crossings_are_on_the_driven_edge():
    """The enable probe's crossings are the last ones: a feed-through bump to 27 % that
    falls back under 20 % before the driven edge is not taken (the first crossing is)."""
    pts = [(0.0, 0.0), (20e-12, 0.0), (30e-12, 0.27), (150e-12, 0.10), (200e-12, 0.10),
           (300e-12, 1.0), (400e-12, 1.0)]
    t = [k * 1e-12 for k in range(401)]

    def at(x):
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= x <= t1:
                return v0 + (v1 - v0) * (x - t0) / (t1 - t0)
    v = [at(x) for x in t]
    lo, hi = xcheck.last_crossing(t, v, 0.2, True), xcheck.last_crossing(t, v, 0.8, True)
    assert lo == pytest.approx(200e-12 + 100e-12 * 0.1 / 0.9)
    assert hi - lo == pytest.approx(100e-12 * 0.6 / 0.9)
    assert xcheck.crossing(t, v, 0.2, True, 0.0) < 30e-12          # the bump, if first
    with pytest.raises(xcheck.XcheckError):
        xcheck.last_crossing(t, v, 1.5, True)


# --------------------------------------------------------------------------
# the bench's own parts on synthetic waveforms (no ngspice): the settling check, the
# static subtraction, the released window, the wrdata reader, the doubling slot and the
# cost ledger
# --------------------------------------------------------------------------
from haburst import xcheck_bench as bench, xcheck_measure as meas, xcheck_run as xrun  # noqa: E402

SYN_CELL = LOGIC[0]
VDD = tech.CORNERS["typ"]["vdd"]
SLOT = 4e-9
DT = 2e-12
Q_EDGE = 1e-14          # C: the dynamic charge each edge draws from VDD (synthetic)


def comb_probe():
    """The first combinational probe of the first logic cell, alone (copy 0)."""
    spec = cells.spec(SYN_CELL)
    p = next(q for q in bench.plan(spec) if q.kind == "comb")
    return spec, p


def pulse(x, t0, q, width=50e-12):
    """A current pulse of charge q centred at t0 (Gaussian)."""
    import math
    return q / (width * math.sqrt(2 * math.pi)) * math.exp(-0.5 * ((x - t0) / width) ** 2)


def synthetic(p, i_st, y_tau=0.1e-9):
    """Waveforms of a comb probe of an inverting cell over its slots: the pin follows
    p.seq (a ramp at T_EV into each slot), the output lagging to the opposite rail with
    y_tau; VDD's current is the static current of the state the pin is in (i_st[0] in
    the probe's first state, i_st[1] in the other; the point on an edge takes their
    mean, so the trapezoid gives each its exact share) with a pulse drawing Q_EDGE after
    each edge (ngspice's sign: negative while VDD delivers).  Returns (w, meta,
    statics)."""
    import math
    ns, je = int(round(SLOT / DT)), int(round(bench.T_EV / DT))
    t, vin, y, i = [], [], [], []
    lag = 1 - math.exp(-DT / y_tau)
    lv = [e[p.pin] for e in p.seq]
    yv = (1 - lv[0]) * VDD
    for k in range(p.edges * ns + 1):
        s, j = divmod(k, ns)
        if s == p.edges:
            s, j = p.edges - 1, ns
        x = k * DT
        u = j * DT
        f = min(max((u - bench.T_EV) / p.ramp, 0.0), 1.0)
        t.append(x)
        vin.append(VDD * (lv[s] + (lv[s + 1] - lv[s]) * f))
        if j > je:
            yv += ((1 - lv[s + 1]) * VDD - yv) * lag
        y.append(yv)
        before, after = (i_st[0], i_st[1]) if s % 2 == 0 else (i_st[1], i_st[0])
        st = before if j < je else after if j > je else (before + after) / 2
        i.append(st - pulse(u, bench.T_EV + 0.2e-9, Q_EDGE))
    w = {"time": t, "v(p0_a)": vin, "v(p0_y)": y, "i(vs0)": i}
    meta = dict(slot=SLOT, dslot=SLOT, static_of={(0, n): 1 + n % 2 for n in range(p.edges + 1)})
    return w, meta, {"i(vs1)": i_st[0], "i(vs2)": i_st[1]}


@pytest.mark.parametrize("i_st", [(-1e-7, -4e-7), (-4e-7, -1e-7)])
def test_static_subtraction_before_and_after(i_st):
    """Unequal static currents before and after each edge, in both orders: each slot's
    energy is the pulse's alone, V x Q_EDGE, only if the current of the state before
    the edge is taken until the edge and the other one after it (swapped, the slot reads
    V x (I1 - I0) x (slot - 2 T_EV) off, 1.3e-3 pJ here)."""
    spec, p = comb_probe()
    w, meta, st = synthetic(p, i_st)
    want = VDD * Q_EDGE * 1e12
    swap = VDD * abs(i_st[1] - i_st[0]) * (SLOT - 2 * bench.T_EV) * 1e12
    assert swap > 1000 * 1e-7
    for n in range(p.edges):
        e = meas.slot_energy(spec, 0, p, w, st, meta, n, VDD)
        assert e == pytest.approx(want, abs=1e-7), (n, e, want)
    # the same through excess_energy directly, and its two static currents swapped
    t, drawn = w["time"], [(w["i(vs0)"], VDD)]
    e = meas.excess_energy(t, drawn, 0.0, SLOT, bench.T_EV, [i_st[0]], [i_st[1]])
    assert e == pytest.approx(want, abs=1e-7)
    wrong = meas.excess_energy(t, drawn, 0.0, SLOT, bench.T_EV, [i_st[1]], [i_st[0]])
    assert abs(wrong - want) > 0.5 * swap
    # and the arc's figures, from the measured slots: the rising output's slot less the
    # load's charge x VDD
    sim = meas.measure(spec, "typ", [p], w, st, meta)
    e = sim.energy[(p.pin, p.out, *p.info["point"])]
    assert e["fall_power"] == pytest.approx(want, abs=1e-7)
    y = w["v(p0_y)"]
    up = next(n for n in p.measured if not p.pin_up(n))      # the output rises
    a, b = (meas.value_at(w["time"], y, x * SLOT) for x in (up, up + 1))
    assert b - a > 0.99 * VDD
    assert e["rise_power"] == pytest.approx(want - p.load * (b - a) * VDD, abs=1e-7)


def test_released_edge_uses_the_convention_window():
    """An edge after which every output is released: its energy is taken over the
    convention's window (REL_K x ramp + REL_T + REL_KL x load after the ramp starts),
    not the slot, and the pin's next edge starts one such window after it (the
    convention's timing: the released nodes relax as log t, so the next edge's figure
    depends on it); the parts tile the run.  A driven edge: over its whole slot."""
    spec = cells.spec(SYN_CELL)
    rel = [q for q in bench.plan(spec) if q.kind == "pin_power" and q.released(spec, 1)]
    assert rel, "a three-state cell has a pin-energy probe whose edge releases the output"
    p = rel[0]
    w = bench.T_EV + 1.2 * p.ramp + 1.5e-9 + 40e-9 * p.load
    assert p.window(spec, 0, SLOT) == (0.0, pytest.approx(w))
    at = p.ramps(spec, SLOT)
    for n in range(p.edges):
        a, b = p.window(spec, n, SLOT)
        if p.released(spec, n + 1):
            assert b == pytest.approx(at[n] + w - bench.T_EV)
            if n + 1 < p.edges:
                assert at[n + 1] == pytest.approx(at[n] + w - bench.T_EV)
                assert p.window(spec, n + 1, SLOT)[0] == pytest.approx(at[n + 1])
        else:
            assert b == pytest.approx(a + SLOT)
    # an input probe whose driven and released parts alternate (EN: released, driven,
    # released) tiles too
    en = next(q for q in bench.plan(spec) if q.kind == "pin_power" and q.pin != p.pin)
    ws = [en.window(spec, n, SLOT) for n in range(en.edges)]
    assert all(x[1] == pytest.approx(y[0]) for x, y in zip(ws, ws[1:]))
    assert [en.released(spec, n + 1) for n in range(en.edges)] == [True, False, True]
    c = next(q for q in bench.plan(spec) if q.kind == "comb")
    assert c.window(spec, 0, SLOT) == (0.0, SLOT) and c.window(spec, 1, SLOT) == (SLOT, 2 * SLOT)


@pytest.mark.parametrize("name", SWITCH[:1])
def test_a_switch_cell_transient_keeps_the_looser_control(name):
    """A switch cell has no output, so no part of the convention's window: its probes'
    edges all fall at the slots' starts, and its transient keeps TRAN_OPTS."""
    spec = cells.spec(name)
    probes = bench.plan(spec)
    assert not any(q.short(spec, n) for q in probes for n in range(q.edges))
    files, _ = bench.deck(spec, "typ", bench.netlist_path(name), probes, bench.slot_length(probes))
    assert f"option {bench.TRAN_OPTS} {bench.SOLVER}" in files["bench.sp"]


@pytest.mark.parametrize("name", CELLS)
def test_every_measured_edge_follows_an_opposite_edge(name):
    """The preceding edge (docs/characterization.md): every measured edge of a timing
    or power probe is an edge of its pin, alone in its slot, after an edge of the same
    pin the other way in an earlier slot.  Enable: enabled at the opposite level, the
    pin disables, the function's inputs move to the level's (the output released), then
    the pin enables; disable: released, the pin enables, then disables.  Combinational,
    capacitance and pin-energy probes measure both edges of a pin that moves three
    times (a -> b, b -> a, a -> b; a: where the outputs are driven)."""
    spec = cells.spec(name)
    probes = [q for q in bench.plan(spec) if q.kind not in ("leak", "term_cap")]
    assert probes
    for q in probes:
        assert q.measured, q.key
        for n in q.measured:
            moved = {x for x in spec.inputs if q.seq[n][x] != q.seq[n + 1][x]}
            assert moved == {q.pin}, (q.key, n, moved)
            before = [m for m in range(n) if q.seq[m][q.pin] != q.seq[m + 1][q.pin]]
            assert before and q.pin_up(before[-1]) != q.pin_up(n), (q.key, n)
        if q.kind in ("comb", "cap", "pin_power"):
            assert q.measured == (1, 2) and q.edges == 3
            assert {q.pin_up(n) for n in q.measured} == {True, False}
        if q.kind in ("cap", "pin_power") and spec.outputs:
            start = q.seq[0]
            if all(spec.value(o, start) == "z" for o in spec.outputs):
                assert all(spec.value(o, e) == "z" for o in spec.outputs for e in q.seq), q.key
        out = spec.pin(q.out) if q.out else None
        if q.kind == "enable":
            m = q.measured[0]
            assert spec.value(out, q.seq[0]) == str(1 - q.level)         # driven at O
            assert all(spec.value(out, q.seq[k]) == "z" for k in range(1, m + 1))
            assert spec.value(out, q.seq[m + 1]) == str(q.level)         # enabled at L
            assert q.keep == m
        if q.kind == "disable":
            assert [spec.value(out, e) for e in q.seq] == ["z", str(q.level), "z"], q.key


def test_the_keeper_and_the_twin_in_the_decks():
    """The enable probes' keeper holds the output at the opposite level until the
    measured edge's ramp starts and lets go in T_LETGO; no output starts from an .ic.
    Each disable probe's held output follows (a unity VCVS) its twin, the cell enabled
    in the state before the measured edge against the pull to the opposite rail; the
    probe itself has no pull and no load."""
    spec = cells.spec(SYN_CELL)
    probes = bench.plan(spec)
    slot = bench.slot_length(probes)
    files, meta = bench.deck(spec, "typ", bench.netlist_path(SYN_CELL), probes, slot)
    assert ".ic" not in files["tran.cir"]
    # its edges fall apart in time (parts of the convention's window): the tighter control
    assert f"option {bench.TRAN_OPTS_APART} {bench.SOLVER}" in files["bench.sp"]
    tran, dis = files["tran.cir"].splitlines(), files["dis.cir"].splitlines()
    for k, q in enumerate(probes):
        n = bench.node(k, q.out) if q.out else None
        if q.kind == "enable":
            # the released parts last the convention's window (the arc's, with the
            # cell's load scale), the measured edge one window after the inputs moved
            at = q.ramps(spec, slot)
            w = 1.2 * q.ramp + 1.5e-9 + 40e-9 * q.load / (spec.load_index[-1] / tech.LOAD_INDEX[-1])
            assert at == pytest.approx([bench.T_EV, bench.T_EV + w, bench.T_EV + 2 * w])
            t0 = at[q.keep]
            vk = next(ln for ln in tran if ln.startswith(f"VK{k} "))
            pts = [float(x) for x in vk.split("PWL(")[1].rstrip(")").split()]
            assert pts[-4:] == pytest.approx([t0, bench.G_KEEP, t0 + bench.T_LETGO, 0.0])
            bk = next(ln for ln in tran if ln.startswith(f"BK{k} "))
            assert f"V({n})-{(1 - q.level) * VDD:.6g}" in bk and f"V({n}_keep)" in bk
            vi = next(ln for ln in tran if ln.startswith(f"VI{k}_{q.pin.lower()} "))
            assert float(vi.split("PWL(")[1].split()[-2]) == pytest.approx(t0 + q.ramp)
        if q.kind == "disable":
            j = meta["twin_of"][k]
            assert f"EH{k} {n} 0 {bench.node(j, q.out)} 0 1" in dis
            assert not any(ln.startswith((f"RP{k} ", f"CL{k}_")) for ln in dis)
            rail = bench.node(j, "vdd") if q.level == 0 else "0"
            assert f"RP{j} {bench.node(j, q.out)} {rail} {bench.R_PULL:g}" in dis
            on = q.state(q.measured[0])
            for x in spec.inputs:
                assert f"VI{j}_{x.lower()} {bench.node(j, x)} 0 {on[x] * VDD:.6g}" in dis


def test_settle_check_fails_on_unsettled_waveforms():
    """A settled synthetic probe passes; its output left 1 mV from the rail at a slot's
    end, or VDD still drawing 1 nA beyond the static current over the last tenth, is
    Unsettled (the bench then doubles the slot), naming the probe and the slot."""
    spec, p = comb_probe()
    w, meta, st = synthetic(p, (-1e-9, -2e-9))
    meas.check_settled(spec, "typ", [p], w, st, meta)
    slow, _, _ = synthetic(p, (-1e-9, -2e-9), y_tau=SLOT / 4)     # 1.2 V e^-3.6: 33 mV
    with pytest.raises(bench.Unsettled, match=rf"{re.escape(p.key)}: {p.out} .* part 0"):
        meas.check_settled(spec, "typ", [p], slow, st, meta)
    tail = dict(w, **{"i(vs0)": [i - (1e-9 if x % SLOT > 0.85 * SLOT else 0.0)
                                 for x, i in zip(w["time"], w["i(vs0)"])]})
    with pytest.raises(bench.Unsettled, match=r"nA beyond their static current"):
        meas.check_settled(spec, "typ", [p], tail, st, meta)
    # 1 mV off at the end of the last slot only
    y = list(w["v(p0_y)"])
    y[-1] = VDD - 1e-3 if y[-1] > VDD / 2 else 1e-3
    with pytest.raises(bench.Unsettled, match=rf"part {p.edges - 1}"):
        meas.check_settled(spec, "typ", [p], dict(w, **{"v(p0_y)": y}), st, meta)
    # the preceding edge's slot is checked too: 1 mV off at the end of slot 0
    y = list(w["v(p0_y)"])
    k0 = min(range(len(y)), key=lambda k: abs(w["time"][k] - SLOT))
    y[k0] += -1e-3 if y[k0] > VDD / 2 else 1e-3
    with pytest.raises(bench.Unsettled, match=r"part 0"):
        meas.check_settled(spec, "typ", [p], dict(w, **{"v(p0_y)": y}), st, meta)


def test_static_copy_must_match_the_transient_at_t0():
    """The static copy of the state before the first edge must read the transient's own
    operating point (t = 0): an op that is not the DC solution (150x, as ngspice's
    fallback gave) fails the run."""
    spec, p = comb_probe()
    w, meta, st = synthetic(p, (-1e-9, -2e-9))
    meas.check_statics(spec, "typ", [p], w, st, meta)
    with pytest.raises(bench.XcheckError, match="static current"):
        meas.check_statics(spec, "typ", [p], w, dict(st, **{"i(vs1)": -1.5e-7}), meta)


def test_crossings_and_integrals_on_the_simulators_points():
    """A crossing is read on the monotone cubic through the points (a smooth edge
    sampled at 40 ps is read within 0.1 ps at its half; a straight line through them is
    off by 1.5 ps); an integral ends on the simulator's points, so a current that rings from
    point to point (the trapezoidal rule on a held pin) adds nothing to it."""
    import math
    tau = 100e-12
    t = [k * 40e-12 for k in range(40)]
    v = [1 - math.exp(-x / tau) for x in t]
    exact = -tau * math.log(1 - 0.5)
    assert abs(meas.crossing(t, v, 0.5, True, 0.0) - exact) < 0.1e-12
    k = next(k for k, x in enumerate(v) if x >= 0.5)
    linear = t[k - 1] + (t[k] - t[k - 1]) * (0.5 - v[k - 1]) / (v[k] - v[k - 1])
    assert abs(linear - exact) > 1e-12
    ring = [(-1) ** k * 1e-6 for k in range(len(t))]
    assert abs(meas.integral(t, ring, 0.0, t[-1])) <= 1e-6 * 40e-12
    for a, b in ((10e-12, 300e-12), (30e-12, 310e-12)):      # between points: snapped
        assert abs(meas.integral(t, ring, a, b)) <= 1e-6 * 40e-12 / 2 + 1e-30


WRDATA = "time v(p0_a) i(vs0)\n0 0 -1e-9\n1e-12 0.5 -2e-9\n2e-12 1.2 -1e-9\n"


@pytest.mark.parametrize("name,text,err", [
    ("missing", None, "missing"),
    ("empty", "", "empty"),
    ("header", "v(p0_a) i(vs0)\n0 0\n", "header"),
    ("column", "time v(p0_a)\n0 0\n1e-12 0\n2e-12 0\n", "no column"),
    ("short line", WRDATA.replace("1e-12 0.5 -2e-9", "1e-12 0.5"), "fields"),
    ("long line", WRDATA.replace("1e-12 0.5 -2e-9", "1e-12 0.5 -2e-9 7"), "fields"),
    ("not a number", WRDATA.replace("0.5", "0.5x"), "not a number"),
    ("nan", WRDATA.replace("0.5", "nan"), "finite"),
    ("time", WRDATA.replace("2e-12 1.2", "0.5e-12 1.2"), "time goes back"),
    ("truncated", WRDATA.rsplit("2e-12", 1)[0], "short of"),
])
def test_wrdata_garbled_or_missing_fails(tmp_path, name, text, err):
    vecs = ["v(p0_a)", "i(vs0)"]
    path = tmp_path / "tran.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.XcheckError, match=err):
        xrun.read_wrdata(path, vecs, 2e-12)
    path.write_text(WRDATA)
    w = xrun.read_wrdata(path, vecs, 2e-12)
    assert w["i(vs0)"] == [-1e-9, -2e-9, -1e-9] and w["time"][-1] == 2e-12
    # steps below the printed resolution: the points of one printed time become one
    path.write_text(WRDATA.replace("2e-12 1.2 -1e-9\n", "1e-12 0.7 -4e-9\n2e-12 1.2 -1e-9\n"))
    w = xrun.read_wrdata(path, vecs, 2e-12)
    assert w["time"] == [0.0, 1e-12, 2e-12] and w["i(vs0)"] == pytest.approx([-1e-9, -3e-9, -1e-9])


def _fake_bench(monkeypatch, tmp_path, unsettled: int, ledger):
    """simulate() with ngspice, its files and the measurements replaced: the check is
    Unsettled for the first `unsettled` starts; ledger: the fake haburst.cost's calls."""
    import sys
    import types
    spec = cells.spec(SYN_CELL)
    net = tmp_path / f"{SYN_CELL}.pex.spice"
    net.write_text(f".subckt {SYN_CELL} " + " ".join(p.name for p in spec.pins) + "\n.ends\n")
    slots = []
    monkeypatch.setattr(xcheck, "run_folder", lambda *a: tmp_path)
    monkeypatch.setattr(xcheck, "run", lambda files, folder, timeout: ("", 1.5, 2.0, None))
    monkeypatch.setattr(xcheck, "read_op", lambda log, names: {})
    monkeypatch.setattr(xcheck, "read_wrdata", lambda *a: {})
    monkeypatch.setattr(xcheck, "check_statics", lambda *a: None)

    def settled(spec, corner, probes, w, opv, meta, wd):
        slots.append(meta["slot"])
        if len(slots) <= unsettled:
            raise bench.Unsettled("planted")
    monkeypatch.setattr(xcheck, "check_settled", settled)
    monkeypatch.setattr(xcheck, "measure", lambda spec, corner, *a: xcheck.Sim(spec.name, corner))
    fake = types.ModuleType("haburst.cost")
    fake.record_job = ledger
    monkeypatch.setitem(sys.modules, "haburst.cost", fake)
    return net, slots


def test_slot_doubles_until_settled_then_fails(monkeypatch, tmp_path):
    """An unsettled start runs again with the slot doubled; SETTLE_TRIES unsettled starts
    fail loudly.  Each (cell, corner) run is one line of the cost ledger with the
    ngspice starts' CPU and wall seconds summed, the failing run's too."""
    calls = []
    net, slots = _fake_bench(monkeypatch, tmp_path, 1, lambda *a: calls.append(a))
    s = xcheck.simulate(SYN_CELL, "typ", netlist=net)
    assert s.tries == 2 and len(slots) == 2 and slots[1] == pytest.approx(2 * slots[0])
    assert s.cpu == pytest.approx(3.0) and s.seconds == pytest.approx(4.0)
    assert calls == [("xcheck", SYN_CELL, "typ", "bench", 3.0, 4.0)]
    calls.clear()
    net, slots = _fake_bench(monkeypatch, tmp_path, xcheck.SETTLE_TRIES, lambda *a: calls.append(a))
    with pytest.raises(xcheck.XcheckError, match="not settled|planted"):
        xcheck.simulate(SYN_CELL, "slow", netlist=net)
    assert len(slots) == xcheck.SETTLE_TRIES
    assert slots == [pytest.approx(slots[0] * 2 ** k) for k in range(xcheck.SETTLE_TRIES)]
    assert len(calls) == 1 and calls[0][4] == pytest.approx(1.5 * xcheck.SETTLE_TRIES)


def test_a_failing_ledger_does_not_stop_xcheck(monkeypatch, tmp_path, capsys):
    def broken(*a):
        raise RuntimeError("ledger full")
    net, _ = _fake_bench(monkeypatch, tmp_path, 0, broken)
    assert xcheck.simulate(SYN_CELL, "typ", netlist=net).tries == 1
    assert "record_job failed: ledger full" in capsys.readouterr().err


def test_the_bench_shares_no_code_with_the_characterizer():
    """xcheck and its modules import nothing from haburst.charlib."""
    import ast
    for mod in (xcheck, bench, meas, xrun):
        tree = ast.parse(open(mod.__file__).read())
        names = {a.name for n in ast.walk(tree) if isinstance(n, (ast.Import, ast.ImportFrom))
                 for a in n.names} | {n.module or "" for n in ast.walk(tree)
                                      if isinstance(n, ast.ImportFrom)}
        assert not any("charlib" in x for x in names), (mod.__name__, names)


def test_a_run_folder_is_held_by_one_run_at_a_time(tmp_path):
    """Two runs of the same cell and corner (a build step and a test at once) take the
    folder's lock in turn instead of writing over each other's files."""
    import threading
    import time
    held = threading.Event()

    def first():
        with xrun.locked(tmp_path):
            held.set()
            time.sleep(0.3)
    th = threading.Thread(target=first)
    th.start()
    held.wait()
    t0 = time.monotonic()
    with xrun.locked(tmp_path):
        waited = time.monotonic() - t0
    th.join()
    assert waited > 0.2


def test_a_stuck_ngspice_is_stopped(monkeypatch, tmp_path):
    """ngspice 45 can stall at one time point (it did in the reference's disable copies
    at a 0.5 ps step): a start past its time limit is killed and fails the run."""
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nsleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setattr(xrun, "NGSPICE", str(fake))
    (tmp_path / "hb_x" / "typ").mkdir(parents=True)
    (tmp_path / "hb_x" / "typ" / ".spiceinit").write_text("")
    with pytest.raises(bench.XcheckError, match="ran past 0.5 s"):
        xrun.run({"bench.sp": "* nothing\n"}, tmp_path / "hb_x" / "typ", timeout=0.5)


def test_a_start_run_before_is_taken_from_runs(monkeypatch, tmp_path):
    """Work done once: a start whose files (and netlist, .spiceinit, kit models and
    ngspice) were run and remembered before is not run again (the tests after the
    build); a changed deck runs."""
    count = tmp_path / "count"
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho run >> {count}\necho 'i(vs0) = 1e-9'\n"
                    "printf 'time x\\n0 0\\n1 1\\n' > tran.txt\n")
    fake.chmod(0o755)
    monkeypatch.setattr(xrun, "NGSPICE", str(fake))
    folder = tmp_path / "xcheck" / "hb_x" / "typ"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("")
    files = {"bench.sp": "* a deck\n"}
    log, cpu, wall, key = xrun.run(files, folder)
    assert key and "i(vs0)" in log and count.read_text().count("run") == 1
    xrun.remember(folder, key)
    log2, cpu2, wall2, key2 = xrun.run(files, folder)
    assert (key2, cpu2, wall2) == (None, 0.0, 0.0) and log2 == log
    assert (folder / "tran.txt").read_text() == "time x\n0 0\n1 1\n"
    assert count.read_text().count("run") == 1
    xrun.run({"bench.sp": "* another deck\n"}, folder)
    assert count.read_text().count("run") == 2


def test_a_stalled_transient_is_stopped(monkeypatch, tmp_path):
    """ngspice 45 can loop right after a breakpoint, printing the same time point over
    and over without advancing or giving up: stopped within seconds, not at the time
    limit; a progressing log is not taken for a stall."""
    log = tmp_path / "log"
    log.write_text("".join(f" Reference value :  {k * 1e-11:.5e}" for k in range(300)))
    assert not xrun.stalled(log)
    log.write_text(log.read_text() + " Reference value :  3.61001e-10" * 100)
    assert xrun.stalled(log)
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nwhile true; do printf ' Reference value :  3.61001e-10'; "
                    "sleep 0.002; done\n")
    fake.chmod(0o755)
    monkeypatch.setattr(xrun, "NGSPICE", str(fake))
    folder = tmp_path / "xcheck" / "hb_x" / "typ"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("")
    import time
    t0 = time.monotonic()
    with pytest.raises(bench.XcheckError, match="stalled"):
        xrun.run({"bench.sp": "* stalls\n"}, folder, timeout=60)
    assert time.monotonic() - t0 < 10


def _disable_waves(p, dslot, ring_from=1.0, settled=1.0):
    """A disable probe's waveforms over its two slots: the pin enables in slot 0 and the
    cell's pin current reaches `settled` x the twin's pull current when the ramp ends;
    the pin disables in slot 1 and the current falls linearly to 0 over 0.2 ns after the
    ramp ends; from ring_from on, 8 x that current alternates in sign from point to
    point (the trapezoidal rule's ringing)."""
    t = [k * 1e-12 for k in range(int(round(2 * dslot / 1e-12)) + 1)]
    v0 = 0.1 if p.level == 0 else VDD - 0.1
    i_dc = meas.twin_current(p, v0, VDD)
    end0, end1 = bench.T_EV + p.ramp, dslot + bench.T_EV + p.ramp

    def cur_at(x):
        if x < dslot:
            return settled * i_dc * min(max((x - bench.T_EV) / p.ramp, 0.0), 1.0)
        return i_dc * (1.0 if x < end1 else max(0.0, 1 - (x - end1) / 0.2e-9))
    cur = [cur_at(x) + (8 * i_dc * (-1) ** k if x > ring_from else 0.0) for k, x in enumerate(t)]
    lv = [e[p.pin] for e in p.seq]

    def vin_at(x):
        s = min(int(x // dslot), 1)
        f = min(max((x - s * dslot - bench.T_EV) / p.ramp, 0.0), 1.0)
        return VDD * (lv[s] + (lv[s + 1] - lv[s]) * f)
    twin = 99
    w = {"time": t, f"v({bench.node(0, p.pin)})": [vin_at(x) for x in t],
         f"v({bench.node(0, p.out)})": [v0] * len(t), f"v({bench.node(twin, p.out)})": [v0] * len(t),
         "i(vm0)": cur}
    return w, dict(slot=4 * dslot, dslot=dslot, twin_of={0: twin})


def test_a_ringing_meter_current():
    """The disable copies' meter current can ring from point to point (the
    trapezoidal rule on a held node; the reference's 10 nF hold rang up to 8x its first
    value after the crossings): ringing after the release leaves the figures and the end
    check alone (read on the means of neighbouring points); ringing across the crossings
    is refused.  The measured edge is the second (slot 1), after the enabling one."""
    spec = cells.spec(SYN_CELL)
    p = next(q for q in bench.plan(spec) if q.kind == "disable")
    assert p.measured == (1,)
    dslot = 1.6e-9
    got = []
    for ring_from in (1.0, dslot + 1.3e-9):
        w, meta = _disable_waves(p, dslot, ring_from)
        assert meas._disable_settled(0, p, w, meta, VDD) == []
        sim = meas.Sim(SYN_CELL, "typ")
        meas._measure_tristate(sim, 0, p, w, w["time"], w[f"v({bench.node(0, p.pin)})"], VDD, dslot)
        got.append(sim.timing[next(iter(sim.timing))])
    assert got[0] == got[1]
    edge = p.info["edge"]
    assert got[0][f"{edge}_transition"] == pytest.approx(0.12, abs=1e-4)
    # the delay from the measured edge's pin crossing, not the enabling one's
    assert got[0][f"cell_{edge}"] == pytest.approx((p.ramp / 2 + 0.1e-9) * 1e9, abs=1e-4)
    w, _ = _disable_waves(p, dslot, dslot + bench.T_EV + p.ramp + 0.05e-9)
    with pytest.raises(bench.XcheckError, match="rings"):
        meas._measure_tristate(meas.Sim(SYN_CELL, "typ"), 0, p, w, w["time"],
                               w[f"v({bench.node(0, p.pin)})"], VDD, dslot)


def test_disable_preceding_enable_must_settle():
    """A disable probe's enabling slot: the cell's pin current within 2 % of the
    enabled cell's DC current (its twin's pull current) at the slot's end, else
    Unsettled; and under 2 % of its value before the measured edge at the run's end."""
    spec = cells.spec(SYN_CELL)
    p = next(q for q in bench.plan(spec) if q.kind == "disable")
    dslot = 1.6e-9
    w, meta = _disable_waves(p, dslot)
    assert meas._disable_settled(0, p, w, meta, VDD) == []
    w, meta = _disable_waves(p, dslot, settled=0.9)
    bad = meas._disable_settled(0, p, w, meta, VDD)
    assert len(bad) == 1 and "DC current at the end of part 0" in bad[0]
    w, meta = _disable_waves(p, 0.5e-9)        # the current still falling at the end
    assert any("before the edge at the end of part 1" in b for b in meas._disable_settled(
        0, p, w, meta, VDD))
