"""The one cell list: every description has its CDL and truth table, they agree with
what it declares, and no step names a cell."""
from __future__ import annotations

import re
import subprocess

import pytest

from haburst import cells, lvs, sim, tech
from haburst.spec import CellSpec, PinSpec, evaluate, parse, support, to_verilog

CELLS = cells.CELLS


def test_list_is_not_empty_and_sorted():
    assert CELLS and list(CELLS) == sorted(CELLS)
    assert all(c.startswith("hb_") for c in CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_description_names_itself(cell):
    assert cells.spec(cell).name == cell
    assert cells.module(cell).build().name == cell


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_pins_are_the_declared_pins(cell):
    s = cells.spec(cell)
    text = (tech.ROOT / "cdl" / f"{cell}.cdl").read_text()
    assert lvs.subckt_pins(text, cell) == s.port_order
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M).group(1).split()
    code = {"input": "I", "output": "O", "inout": "B"}
    assert info == [f"{p.name}:{code[p.direction]}" for p in s.pins]


@pytest.mark.parametrize("cell", CELLS)
def test_truth_table_agrees_with_function(cell):
    """The hand-written truth table and the declared function / three_state agree (a
    switch cell's conduction table and its switches' gates)."""
    s = cells.spec(cell)
    ins, outs, rows = sim.truth(cell)
    seen = set()
    for vals, want in rows:
        if any(v == "x" for v in vals.values()):
            continue
        env = {k: int(v) for k, v in vals.items()}
        seen.add(tuple(sorted(env.items())))
        for o in outs:
            got = (str(int(next(w for w in s.switches if w.name == o).on(env)))
                   if s.is_switch else s.value(s.pin(o), env))
            assert got == want[o], (vals, o, want[o])
    assert len(seen) == 2 ** len(ins), "every input state has a row"


def test_truth_table_check_catches_a_wrong_function(monkeypatch):
    cell = next(c for c in CELLS if not cells.spec(c).is_switch)
    s = cells.spec(cell)
    o = s.outputs[0]
    bad = CellSpec(s.name, tuple(PinSpec(p.name, p.direction, p.use,
                                         f"!({p.function})" if p is o else p.function,
                                         p.three_state) for p in s.pins), s.peer)
    monkeypatch.setattr(cells.module(cell), "SPEC", bad)
    with pytest.raises(AssertionError):
        test_truth_table_agrees_with_function(cell)


def test_conduction_table_check_catches_a_wrong_gate(monkeypatch):
    """A switch declared on the wrong gate disagrees with the hand-written table."""
    import dataclasses
    cell = next(c for c in CELLS if cells.spec(c).is_switch)
    s = cells.spec(cell)
    sw = s.switches[0]
    other = next(p for p in s.inputs if p not in sw.gates)
    bad = dataclasses.replace(s, switches=(dataclasses.replace(sw, gates=(other,)),)
                              + s.switches[1:])
    monkeypatch.setattr(cells.module(cell), "SPEC", bad)
    with pytest.raises(AssertionError):
        test_truth_table_agrees_with_function(cell)


def test_switch_levels():
    """The leakage convention: an off switch holds its whole voltage, an on one joins
    its terminal to the bias; the pin deck puts no DC across any switch."""
    from haburst.spec import Switch
    s = CellSpec("t", (PinSpec("G", "input"), PinSpec("O", "inout"),
                       PinSpec("VS", "inout", "power", level=0.4),
                       PinSpec("VDD", "inout", "power"), PinSpec("VSS", "inout", "ground")),
                 switches=(Switch("S", "VS", "O", ("G",), 1.0, vds=0.4),))
    assert s.is_switch and s.terminals == ["O"]
    assert s.terminal_levels({"G": 1}, 1.2)["O"] == 0.4
    assert s.terminal_levels({"G": 0}, 1.2)["O"] == 0.0
    assert s.pin_deck_levels(1.2) == {"O": 0.0, "VS": 0.0, "VDD": 1.2, "VSS": 0.0}
    k = CellSpec("k", (PinSpec("P", "input"), PinSpec("N", "inout"),
                       PinSpec("VDD", "inout", "power"), PinSpec("VSS", "inout", "ground")),
                 switches=(Switch("K", "N", "VDD", ("P",), 0.3, kind="pmos"),))
    assert k.terminal_levels({"P": 0}, 1.2)["N"] == 1.2
    assert k.terminal_levels({"P": 1}, 1.2)["N"] == 0.0
    assert k.pin_deck_levels(1.2)["N"] == 1.2


def test_unknown_cell_is_one_line_error():
    with pytest.raises(SystemExit) as e:
        cells.module("nosuchcell")
    assert "unknown cell 'nosuchcell'" in str(e.value)


def test_no_step_names_a_cell():
    """Cell names live only in the descriptions, CDL, cases and generated views."""
    files = subprocess.run(["git", "ls-files"], cwd=tech.ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    # tests/fixtures/: files from elsewhere (the test IDs pytest collected at an earlier
    # commit, parametrized by cell), not steps
    allowed = ("haburst/cells/", "cdl/", "tests/cases/", "tests/fixtures/", "lef/", "lib/",
               "verilog/", "reports/", "docs/", "README.md")
    names = re.compile("|".join(re.escape(c) for c in CELLS))
    bad = []
    for f in files:
        if f.startswith(allowed) or (f.startswith("flow/") and f.endswith(".v")):
            continue
        p = tech.ROOT / f
        if p.is_file() and names.search(p.read_text(errors="replace")):
            bad.append(f)
    assert bad == [], f"these files name a cell: {bad}"


# ---- Liberty expressions ------------------------------------------------------
def test_expressions():
    assert evaluate("!A", {"A": 0}) == 1
    assert evaluate("A&B | C", {"A": 1, "B": 0, "C": 1}) == 1
    assert evaluate("A B", {"A": 1, "B": 0}) == 0
    assert evaluate("(A+B)'", {"A": 0, "B": 0}) == 1
    assert evaluate("A^B", {"A": 1, "B": 1}) == 0
    assert support("!(A&B)|C") == ["A", "B", "C"]
    assert to_verilog("!(A&B)") == "~(A & B)"
    for bad in ("A&", "(A", "A)", "&A", "A $ B"):
        with pytest.raises(ValueError):
            parse(bad)


def test_arcs_and_states_of_a_tristate_inverter():
    s = CellSpec("t", (PinSpec("A", "input"), PinSpec("EN", "input"),
                       PinSpec("Y", "output", function="!A", three_state="!EN")))
    kinds = [(a.pin, a.kind, a.sense) for a in s.arcs()]
    assert kinds == [("A", "combinational", "negative_unate"),
                     ("EN", "three_state_enable", "positive_unate"),
                     ("EN", "three_state_disable", "negative_unate")]
    assert [CellSpec.when(*st) for st in s.leakage_states()] == [
        "!A&!EN&!Y", "!A&!EN&Y", "!A&EN&Y", "A&!EN&!Y", "A&!EN&Y", "A&EN&!Y"]
    # an active-low enable flips the enable and disable senses
    s2 = CellSpec("t", (PinSpec("A", "input"), PinSpec("TE_B", "input"),
                        PinSpec("Z", "output", function="!A", three_state="TE_B")))
    assert [(a.kind, a.sense) for a in s2.arcs()][1:] == [
        ("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")]
    # a buffer is positive unate, a xor is refused (not unate)
    s3 = CellSpec("b", (PinSpec("A", "input"), PinSpec("X", "output", function="A")))
    assert s3.arcs()[0].sense == "positive_unate" and len(s3.leakage_states()) == 2
    s4 = CellSpec("x", (PinSpec("A", "input"), PinSpec("B", "input"),
                        PinSpec("X", "output", function="A^B")))
    with pytest.raises(ValueError):
        s4.arcs()
