"""verilog/hb_cells.v: up to date with the typ Liberty; every logic cell's truth table and
every switch cell's conduction under iverilog."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from haburst import cells, sim, tech, verilog

MODEL = tech.ROOT / "verilog" / "hb_cells.v"
CELLS = cells.CELLS
LOGIC = [c for c in CELLS if not cells.spec(c).is_switch]
TIMED = [c for c in CELLS if any(a.kind == "combinational" for a in cells.spec(c).arcs())]
SWITCH = [c for c in CELLS if cells.spec(c).is_switch]


def run_tb(tmp_path, cell: str, body: str, model=MODEL) -> str:
    s = cells.spec(cell)
    outs = [o.name for o in s.outputs]
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n"
                  f"  reg {', '.join(s.inputs)};\n  wire {', '.join(outs)};\n"
                  f"  {cell} dut ({', '.join(f'.{p}({p})' for p in outs + s.inputs)});\n"
                  + body + "endmodule\n")
    exe = tmp_path / "sim.vvp"
    subprocess.run([shutil.which("iverilog") or "iverilog", "-gspecify", "-o", str(exe),
                    str(model), str(tb)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True,
                          text=True).stdout


def test_model_is_up_to_date():
    assert MODEL.read_text() == verilog.model(verilog.default_lib())


def truth_table_failures(tmp_path, cell, model=MODEL) -> list[str]:
    _, outs, rows = sim.truth(cell)
    body = "  initial begin\n"
    for k, (vals, want) in enumerate(rows):
        body += "    " + " ".join(f"{p} = 1'b{v};" for p, v in vals.items()) + " #5;\n"
        cond = " && ".join(f"{o} === 1'b{want[o]}" for o in outs)
        body += (f"    if ({cond}) $display(\"ROW {k} ok\");\n"
                 f"    else $display(\"ROW {k} FAIL {vals} {want}\");\n")
    body += "    $finish;\n  end\n"
    out = run_tb(tmp_path, cell, body, model)
    lines = [ln for ln in out.splitlines() if ln.startswith("ROW")]
    assert len(lines) == len(rows), out
    return [ln for ln in lines if not ln.endswith(" ok")]


@pytest.mark.parametrize("cell", LOGIC)
def test_truth_table(cell, tmp_path):
    assert truth_table_failures(tmp_path, cell) == []


@pytest.mark.parametrize("cell", LOGIC)
def test_truth_table_catches_a_wrong_model(cell, tmp_path):
    """The cell's function inverted in the model: its truth table fails."""
    text = MODEL.read_text()
    start = text.index(f"module {cell} ")
    i = text.index("assign ", start)
    j = text.index(";", i)
    lhs, rhs = text[i:j].split(" = ", 1)
    bad_rhs = re.sub(r"1'bz : (.*)$", lambda m: f"1'bz : ~({m.group(1)})", rhs) if "1'bz" in rhs \
        else f"~({rhs})"
    bad = tmp_path / "bad.v"
    bad.write_text(text[:i] + lhs + " = " + bad_rhs + text[j:])
    assert bad.read_text() != text
    assert truth_table_failures(tmp_path, cell, bad) != []


@pytest.mark.parametrize("cell", TIMED)
def test_specify_delays_from_liberty(cell, tmp_path):
    """The first combinational arc's rise and fall, as iverilog applies them."""
    s = cells.spec(cell)
    a = next(a for a in s.arcs() if a.kind == "combinational")
    d = verilog.delays(verilog.default_lib(), cell)[(a.pin, a.out, a.kind)]
    side = " ".join(f"{p} = 1'b{v};" for p, v in a.side.items())
    lo, hi = (0, 1) if a.sense == "positive_unate" else (1, 0)   # pin level for out 0 / 1
    body = (f"  real t0;\n  initial begin\n    {side} {a.pin} = 1'b{lo}; #5;\n"
            f"    t0 = $realtime; {a.pin} = 1'b{hi}; @({a.out}); $display(\"RISE %0.4f\", $realtime - t0);\n"
            f"    #5; t0 = $realtime; {a.pin} = 1'b{lo}; @({a.out}); $display(\"FALL %0.4f\", $realtime - t0);\n"
            "    $finish;\n  end\n")
    out = run_tb(tmp_path, cell, body)
    got = {k: float(v) for k, v in re.findall(r"(FALL|RISE) ([\d.]+)", out)}
    assert got["FALL"] == pytest.approx(d["cell_fall"], abs=0.0011)
    assert got["RISE"] == pytest.approx(d["cell_rise"], abs=0.0011)
    assert abs(d["cell_rise"] - d["cell_fall"]) > 0.002, "rise and fall must be told apart"


# ---- switch cells: switch-level models ---------------------------------------------
def reached(spec, env, start: str) -> set[str]:
    """The pins joined to `start` through the switches that conduct in `env` (Switch.on)."""
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for w in spec.switches:
            if w.on(env) and n in (w.a, w.b):
                m = w.b if n == w.a else w.a
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
    return seen


def conduction_failures(tmp_path, cell, model=MODEL) -> list[str]:
    """In every input state, each switch end driven to 0 and to 1 in turn, every other
    non-input pin released: a pin must read the driven value exactly where the switches
    that conduct (Switch.on) join it to the driven end, else z."""
    s = cells.spec(cell)
    pins = [p for p in s.port_order if p not in s.inputs]
    ends = [p for p in pins if any(p in (w.a, w.b) for w in s.switches)]
    decl = [f"  reg {', '.join(s.inputs)};",
            f"  reg {', '.join(f'en_{p}, val_{p}' for p in pins)};",
            f"  wire {', '.join(pins)};"]
    decl += [f"  assign {p} = en_{p} ? val_{p} : 1'bz;" for p in pins]
    decl.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in s.port_order)});")
    body, want = ["  initial begin"], {}
    for env in s.states():
        for d in ends:
            joined = reached(s, env, d)
            for v in (0, 1):
                k = len(want)
                want[k] = " ".join(str(v) if p in joined else "z" for p in pins)
                body.append("    " + " ".join(f"{p} = 1'b{env[p]};" for p in s.inputs) + " "
                            + " ".join(f"en_{p} = 1'b{int(p == d)}; val_{p} = 1'b{v};" for p in pins)
                            + " #1;")
                body.append(f'    $display("CASE {k} {" ".join("%b" for _ in pins)}", '
                            f"{', '.join(pins)});")
    body += ["    $finish;", "  end"]
    tb = tmp_path / "tb_sw.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n" + "\n".join(decl + body) + "\nendmodule\n")
    exe = tmp_path / "sw.vvp"
    subprocess.run([shutil.which("iverilog") or "iverilog", "-o", str(exe), str(model), str(tb)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    got = {int(f[1]): " ".join(f[2:]) for f in (ln.split() for ln in out.splitlines())
           if f[:1] == ["CASE"]}
    assert sorted(got) == sorted(want), out
    return [f"case {k}: {pins} = {got[k]}, want {want[k]}" for k in want if got[k] != want[k]]


@pytest.mark.parametrize("cell", SWITCH)
def test_switch_model_conducts_as_described(cell, tmp_path):
    """Icarus compiles the switch-level model; each switch conducts exactly in the input
    states where Switch.on is true, and no pin is joined otherwise."""
    assert conduction_failures(tmp_path, cell) == []


@pytest.mark.parametrize("cell", SWITCH)
def test_switch_model_check_catches_a_wrong_model(cell, tmp_path):
    """The cell's first switch primitive of the opposite kind (tranif1 <-> tranif0): the
    conduction check fails."""
    text = MODEL.read_text()
    start = text.index(f"module {cell} ")
    i = min(k for k in (text.find("tranif1 ", start), text.find("tranif0 ", start)) if k >= 0)
    flip = {"tranif1": "tranif0", "tranif0": "tranif1"}[text[i:i + 7]]
    bad = tmp_path / "bad.v"
    bad.write_text(text[:i] + flip + text[i + 7:])
    assert conduction_failures(tmp_path, cell, bad) != []
