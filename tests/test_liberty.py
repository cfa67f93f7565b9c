"""The committed Liberty of hb_tinv_2: read-checks, consistency tooling, reports.

Reads lib/*.lib as committed; never re-characterizes (CI does that in its own step
with `python3 -m haburst.charlib` and `python3 -m haburst.libcheck`).  The leakage bench
runs on the kit's einvn_2 CDL only, to check it against the kit's Liberty.
"""
from __future__ import annotations

import re

import pytest

from haburst import gaps, libcheck, libread, report, tech
from haburst.charlib import lib_name

CORNERS = list(tech.CORNERS)


def lib(corner):
    return tech.ROOT / "lib" / f"{lib_name(corner)}.lib"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_parser_reads(corner):
    libread.check(lib(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads(corner):
    libread.check_sta(lib(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_header_follows_kit(corner):
    ours = libread.load(lib(corner))
    kit_head = libread.kit_lib(corner).read_text()[:6000]
    for a in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        kv = float(re.search(rf"\b{a}\s*:\s*([\d.]+)", kit_head).group(1))
        assert float(ours.get_attribute(a)) == kv, a
    c = tech.CORNERS[corner]
    assert str(ours.args[0]) == f"hb_{c['lib']}"
    assert float(ours.get_attribute("nom_voltage")) == c["vdd"]
    assert float(ours.get_attribute("nom_temperature")) == c["temp"]


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_use_tech_indices(corner):
    cell = libread.cell_of(libread.load(lib(corner)), "hb_tinv_2")
    t = libread.arc(cell, "Y", "A", "combinational").get_groups("cell_fall")[0]
    i1, i2, v = libread.table(t)
    assert tuple(i1) == tech.SLEW_INDEX and tuple(i2) == tech.LOAD_INDEX
    assert len(v) == 7 and all(len(r) == 7 for r in v)
    # delay grows with load in every row
    assert all(r[k] < r[k + 1] for r in v for k in range(6))


def test_libcheck_consistent_with_itself():
    assert all(not d for d in libcheck.compare_dirs(tech.ROOT / "lib", tech.ROOT / "lib").values())


def test_libcheck_catches_halved_delay(tmp_path):
    src = lib("typ")
    text = src.read_text()
    # halve the mid value (row 3, column 4) of the A->Y cell_fall table
    start = text.index("cell_fall (", text.index('related_pin : "A"'))
    rows_at = text.index("values (", start)
    lines = text[rows_at:].split("\n")
    row = lines[3]
    vals = re.findall(r"[-\d.e+]+", row)
    vals[3] = f"{float(vals[3]) / 2:.6g}"
    new_row = row[:row.index('"')] + '"' + ", ".join(vals) + row[row.rindex('"'):]
    lines[3] = new_row
    bad = tmp_path / src.name
    bad.write_text(text[:rows_at] + "\n".join(lines))
    diffs = libcheck.compare(src, bad)
    assert len(diffs) == 1 and "cell_fall" in diffs[0] and "related_pin=A" in diffs[0]
    assert libcheck.main([str(tech.ROOT / "lib" / src.name), str(bad)]) == 1


def test_recheck_one_arc():
    sim, tab, ok = libcheck.recheck_arc(lib("typ"))
    assert ok, (sim, tab)


def test_gaps_reproducible():
    assert (tech.ROOT / "GAPS.md").read_text() == gaps.render(tech.ROOT / "lib")


def test_report_reproducible():
    assert (tech.ROOT / "reports" / "hb_tinv_2.md").read_text() == report.render(tech.ROOT / "lib")


def test_read_checks_catch_a_broken_liberty(tmp_path):
    text = lib("typ").read_text()
    no3 = tmp_path / "no_three_state.lib"
    no3.write_text(text.replace('three_state : "!EN";', ""))
    with pytest.raises(Exception):
        libread.check(no3)
    cut = tmp_path / "truncated.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        libread.check_sta(cut)


def test_recheck_catches_a_halved_arc(tmp_path):
    """The A->Y fall table halved: the re-simulated arc no longer agrees with it."""
    text = lib("typ").read_text()
    start = text.index("cell_fall (", text.index('related_pin : "A"'))
    end = text.index("}", start)
    block = text[start:end]
    halved = re.sub(r"\d+\.\d+(e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.6g}",
                    block[block.index("values"):])
    bad = tmp_path / lib("typ").name
    bad.write_text(text[:start] + block[:block.index("values")] + halved + text[end:])
    _, _, ok = libcheck.recheck_arc(bad, tech.BUILD / "cells" / "hb_tinv_2.pex.spice")
    assert not ok


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_bench_reproduces_kit_liberty(corner):
    """The leakage bench on the kit's einvn_2 CDL gives its Liberty's enabled states."""
    res = libcheck.bench_check(corner)
    assert len(res) == 2 and all(ok for *_, ok in res), res


def test_leakage_bench_check_catches_a_wrong_netlist(tmp_path):
    """The kit's CDL with its output stacks doubled in width no longer matches its Liberty."""
    from haburst import charlib
    text = charlib.kit_netlist().read_text()
    wide = text.replace("w=1.48u", "w=2.96u").replace("w=2.24u", "w=4.48u")
    assert wide != text
    bad = tmp_path / "einvn_2_wide.spice"
    bad.write_text(wide)
    res = libcheck.bench_check("typ", bad)
    assert not all(ok for *_, ok in res), res
