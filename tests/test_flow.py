"""Sign-off verdict parsers on known-bad inputs, and the whole routed block (slow)."""
from __future__ import annotations

import re

import pytest

from haburst import drc, flow, lvs

LYRDB_ONE_ITEM = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <top-cell>hb_block</top-cell>
 <categories>
  <category><name>M1.b</name><description>M1.b : Min. Metal1 space = 0.18 um</description>
   <categories></categories></category>
 </categories>
 <cells><cell><name>hb_block</name><variant /><references></references></cell></cells>
 <items>
  <item>
   <tags />
   <category>'M1.b'</category>
   <cell>hb_block</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values><value>edge-pair: (1,1;1,2)|(1.1,2;1.1,1)</value></values>
  </item>
 </items>
</report-database>
"""

LYRDB_CLEAN = LYRDB_ONE_ITEM.split("<items>")[0] + "<items>\n </items>\n</report-database>\n"

LVS_LOG_MISMATCH = """\
2026-12-16 15:15:08 +0000: Memory Usage (383656K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-16 15:15:11 +0000: Memory Usage (413104K) : ERROR : Netlists don't match
16-Dec-2026 15:15:11 | INFO    | | Status           | FAIL                                                         |
16-Dec-2026 15:15:11 | INFO    | | Outcome          | Comparison mode: FAIL (netlists do not match).               |
"""

LVS_LOG_MATCH = """\
2026-12-16 15:15:03 +0000: Memory Usage (413944K) : INFO : Congratulations! Netlists match.
16-Dec-2026 15:15:04 | INFO    | | Status           | PASS                                                         |
16-Dec-2026 15:15:04 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).                      |
"""


def test_lyrdb_with_one_item_fails(tmp_path):
    (tmp_path / "a_full.lyrdb").write_text(LYRDB_CLEAN)
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "b.lyrdb").write_text(LYRDB_ONE_ITEM)
    total, per = drc.count_items(tmp_path)
    assert total == 1 and per == {"M1.b": 1}


def test_lyrdb_clean_and_missing(tmp_path):
    with pytest.raises(RuntimeError):               # no report: not clean
        drc.count_items(tmp_path)
    (tmp_path / "x.lyrdb").write_text(LYRDB_CLEAN)
    assert drc.count_items(tmp_path) == (0, {})
    (tmp_path / "x.lyrdb").write_text(LYRDB_ONE_ITEM[:200])   # truncated: not clean
    with pytest.raises(RuntimeError):
        drc.count_items(tmp_path)


def test_lvs_log_mismatch_fails():
    assert not lvs.klayout_verdict(LVS_LOG_MISMATCH)[0]
    # a pass line next to a failure line is still a failure
    assert not lvs.klayout_verdict(LVS_LOG_MATCH + LVS_LOG_MISMATCH)[0]
    assert not lvs.klayout_verdict("")[0]                # nothing said: not a pass
    assert lvs.klayout_verdict(LVS_LOG_MATCH)[0]


def test_block_from_the_cell_list():
    """Every logic cell of the list, INSTANCES times, each signal pin on its own flop;
    the switch cells wait for the switch row (GAPS names them)."""
    from haburst import cells
    v = flow.block_verilog()
    assert flow.block_cells() == [c for c in cells.CELLS if not cells.spec(c).is_switch]
    n_in = sum(len(cells.spec(c).inputs) for c in flow.block_cells()) * flow.INSTANCES
    n_out = sum(len(cells.spec(c).outputs) for c in flow.block_cells()) * flow.INSTANCES
    ports = flow.verilog_ports(v)
    assert ports == ["clk", "rst_n"] + [f"din[{i}]" for i in range(n_in)] + \
        [f"q[{i}]" for i in range(n_out)]
    for c in flow.block_cells():
        assert len(re.findall(rf"^\s*{c}\s+u_{c}_\d+ ", v, re.M)) == flow.INSTANCES
    assert len(re.findall(r"^\s*sg13g2_dfrbp_1 ", v, re.M)) == n_in + n_out


def test_pin_check_catches_extra_unconnected_pin():
    ports = flow.verilog_ports(flow.block_verilog())
    assert "clk" in ports and "q[0]" in ports
    expected = ports + ["VDD", "VSS"]
    cdl = (".SUBCKT hb_block " + " ".join(expected[:5]) + "\n+ "
           + " ".join(expected[5:]) + " spare\nX1 a b c\n.ENDS\n")
    sch = lvs.subckt_pins(cdl, "hb_block")
    assert "spare" in sch
    problems = flow.pin_check(expected, sch, list(expected))
    assert problems and "spare" in problems[0]
    assert flow.pin_check(expected, list(expected), list(reversed(expected))) == []
    assert flow.pin_check(expected, list(expected), expected[:-1])   # layout lacks VSS


def test_sta_summary_parser():
    ok, _ = flow._parse_sta_summary("u_hb_x_0/A      max       4.626      0.435  u_fo0/D\n")
    assert ok
    ok, bad = flow._parse_sta_summary("u_hb_x_0/A      min      -0.010      0.435  u_fo0/D\n"
                                      "u_hb_x_1/EN     max          -          -  NO PATH\n"
                                      "INSTANCES 3 of 4: NO PATH\n")
    assert not ok and len(bad) == 3


@pytest.mark.flow
def test_block_flow_signoff_clean():
    """ORFS flow + kit DRC + kit LVS + STA on the block of every cell."""
    missing = flow.missing_cell_files()
    assert not missing, f"cell files missing: {missing}"
    with flow.locked():
        _signoff()


def _signoff():
    ok, _ = flow.run_flow()
    assert ok, "ORFS flow failed"
    total, per, _ = flow.run_drc()
    assert total == 0, per
    lvs, _ = flow.run_lvs()
    assert lvs.compare, "kit LVS: netlists do not match"
    assert not lvs.pin_problems, lvs.pin_problems
    sta_ok, _ = flow.run_sta()
    assert sta_ok, "STA through the haburst instances failed (see build/flow/block/signoff/sta)"
