"""verilog/hb_cells.v: up to date with the typ Liberty; truth table under iverilog."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from haburst import tech, verilog

MODEL = tech.ROOT / "verilog" / "hb_cells.v"
TRUTH = tech.ROOT / "tests" / "cases" / "hb_tinv_2_truth.txt"


def truth_rows():
    rows = []
    for line in TRUTH.read_text().splitlines():
        f = line.split("#")[0].split()
        if len(f) == 3 and f != ["A", "EN", "Y"]:
            rows.append(tuple(f))
    return rows


def run_tb(tmp_path, body: str, model=MODEL) -> str:
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n  reg A, EN;\n  wire Y;\n"
                  "  hb_tinv_2 dut (.Y(Y), .A(A), .EN(EN));\n" + body + "endmodule\n")
    exe = tmp_path / "sim.vvp"
    subprocess.run([shutil.which("iverilog") or "iverilog", "-gspecify", "-o", str(exe),
                    str(model), str(tb)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True,
                          text=True).stdout


def test_model_is_up_to_date():
    assert MODEL.read_text() == verilog.model(verilog.default_lib())


def truth_table_failures(tmp_path, model=MODEL) -> list[str]:
    rows = truth_rows()
    body = "  initial begin\n"
    for k, (a, en, y) in enumerate(rows):
        body += (f"    A = 1'b{a}; EN = 1'b{en}; #5;\n"
                 f"    if (Y === 1'b{y}) $display(\"ROW {k} ok\");\n"
                 f"    else $display(\"ROW {k} FAIL A={a} EN={en} Y=%b want {y}\", Y);\n")
    body += "    $finish;\n  end\n"
    out = run_tb(tmp_path, body, model)
    lines = [ln for ln in out.splitlines() if ln.startswith("ROW")]
    assert len(lines) == len(rows), out
    return [ln for ln in lines if not ln.endswith(" ok")]


def test_truth_table(tmp_path):
    assert {("0", "1", "1"), ("1", "1", "0"), ("0", "0", "z"), ("1", "0", "z")} <= set(truth_rows())
    assert truth_table_failures(tmp_path) == []


def test_truth_table_catches_a_wrong_model(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(MODEL.read_text().replace("notif1 (Y, A, EN)", "bufif1 (Y, A, EN)"))
    assert bad.read_text() != MODEL.read_text()
    assert truth_table_failures(tmp_path, bad) != []


def test_specify_delays_from_liberty(tmp_path):
    d = verilog.delays(verilog.default_lib())
    body = ("  real t0;\n  initial begin\n    EN = 1; A = 0; #5;\n"
            "    t0 = $realtime; A = 1; @(Y); $display(\"FALL %0.4f\", $realtime - t0);\n"
            "    #5; t0 = $realtime; A = 0; @(Y); $display(\"RISE %0.4f\", $realtime - t0);\n"
            "    $finish;\n  end\n")
    out = run_tb(tmp_path, body)
    got = {k: float(v) for k, v in re.findall(r"(FALL|RISE) ([\d.]+)", out)}
    assert got["FALL"] == pytest.approx(d["a_fall"], abs=0.0011)
    assert got["RISE"] == pytest.approx(d["a_rise"], abs=0.0011)
