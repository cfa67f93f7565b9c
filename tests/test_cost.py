"""The cost ledger (haburst.cost) on synthetic ledgers (tests/cases/cost_*.jsonl): what
fails loudly, the projection's arithmetic, issue 16's 60-minute limit on both sides; the
wrapper, the per-job helpers and the test hook measured on tiny real processes."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from haburst import cost, tech

NEEDS_KIT = False                       # synthetic ledgers: runs without the kit
CASES = tech.ROOT / "tests" / "cases"
LEDGER = CASES / "cost_ledger.jsonl"    # run r-new (make test) after run r-old (make cells)
JOBS = CASES / "cost_jobs.jsonl"
# the counts the laws read: 2 cells (1 switch), 2 corners, 3 kit row cells
TODAY = dict(cells=2, switch=1, corners=2, corner_names=["typ", "slow"], kit_row_cells=3,
             row_units=1, sweep_corners=1, blocks=1)
EXPECTED = {"cells", "lib", "pytest"}
BUSY = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"


def folder(tmp_path: Path, ledger: str | None, jobs: str | None = None) -> Path:
    d = tmp_path / "cost"
    d.mkdir(parents=True)
    if ledger is not None:
        (d / cost.LEDGER).write_text(ledger)
    (d / cost.JOBS).write_text(JOBS.read_text() if jobs is None else jobs)
    return d


def report(d: Path, expected=EXPECTED, run=None) -> dict:
    return cost.report(d, run, d / "ci_cost.md", d / "ci_cost.json", today=TODAY,
                       expected=expected)


# ---- what fails loudly ---------------------------------------------------------
def test_planted_garbled_line_fails(tmp_path):
    d = folder(tmp_path, (CASES / "cost_ledger_garbled.jsonl").read_text())
    with pytest.raises(cost.CostError, match=r"ledger.jsonl:4: garbled line"):
        report(d)
    assert not (d / "ci_cost.md").exists()


def test_garbled_line_fails_the_command_in_one_line(tmp_path):
    d = folder(tmp_path, (CASES / "cost_ledger_garbled.jsonl").read_text())
    p = subprocess.run([sys.executable, "-m", "haburst.cost", "report", "--dir", str(d)],
                       cwd=tech.ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == ""
    assert p.stderr.count("\n") == 1 and "garbled line" in p.stderr


@pytest.mark.parametrize("text", [None, ""])
def test_missing_or_empty_ledger_fails(tmp_path, text):
    d = folder(tmp_path, text)
    with pytest.raises(cost.CostError, match="no ledger" if text is None else "empty"):
        report(d)


def test_a_line_lacking_a_field_fails(tmp_path):
    lines = LEDGER.read_text().splitlines(True)
    rec = json.loads(lines[2])
    del rec["cpu_s"]
    lines[2] = json.dumps(rec) + "\n"
    with pytest.raises(cost.CostError, match=r":3: garbled line: a step line lacks \['cpu_s'\]"):
        report(folder(tmp_path, "".join(lines)))


def test_missing_step_fails(tmp_path):
    with pytest.raises(cost.CostError, match="lacks step.s. verilog that make ran"):
        report(folder(tmp_path, LEDGER.read_text()), expected=EXPECTED | {"verilog"})


def test_missing_test_file_fails(tmp_path):
    text = "".join(ln for ln in LEDGER.read_text().splitlines(True)
                   if "test_xcheck.py::" not in ln)
    with pytest.raises(cost.CostError, match="2 of 3 collected tests recorded; no line for "
                                             "tests/test_xcheck.py"):
        report(folder(tmp_path, text))


def test_unfinished_session_fails(tmp_path):
    text = "".join(ln for ln in LEDGER.read_text().splitlines(True) if "session_end" not in ln)
    with pytest.raises(cost.CostError, match="1 pytest session.s., 0 end.s.: not one session that did finish"):
        report(folder(tmp_path, text))


def test_per_cell_step_without_job_lines_fails(tmp_path):
    others = "".join(ln for ln in JOBS.read_text().splitlines(True) if '"charlib"' not in ln)
    with pytest.raises(cost.CostError, match=r"step lib ran but wrote no job line"):
        report(folder(tmp_path, LEDGER.read_text(), jobs=others))


def test_jobs_exceeding_their_step_fail(tmp_path):
    doubled = JOBS.read_text() * 2          # 680 core-s of jobs in a 360 core-s step
    with pytest.raises(cost.CostError, match="jobs of lib exceed"):
        report(folder(tmp_path, LEDGER.read_text(), jobs=doubled))


def test_test_file_without_a_law_fails():
    with pytest.raises(cost.CostError, match="no growth law"):
        cost.law_of_test("tests/test_nosuchfile.py::test_x")


def test_every_test_file_and_makefile_step_has_a_law():
    for f in sorted((tech.ROOT / "tests").glob("test_*.py")):
        cost.law_of_test(f"tests/{f.name}::test_x")
    steps = set(re.findall(r"^\t.*?\$\(COST\) (\S+) --", (tech.ROOT / "Makefile").read_text(),
                           re.M))
    assert steps >= {"cells", "lib", "pytest"}
    assert steps - {cost.PYTEST_STEP} <= set(cost.STEP_LAWS), steps - set(cost.STEP_LAWS)


# ---- the arithmetic ----------------------------------------------------------------
@pytest.mark.parametrize("wall,cpu,want", [(100.0, 360.0, 180.0), (360.0, 100.0, 360.0)])
def test_projected_seconds_both_orders(wall, cpu, want):
    """Parallel work spread over 2 cores; serial work (cpu <= wall) not divided."""
    assert cost.projected_s(wall, cpu, 1.0) == want
    assert cost.projected_s(wall, cpu, 2.5) == 2.5 * want


def test_growth_laws_by_hand():
    m = cost.MISSION
    f = {law: fn(TODAY, m) for law, (_, fn) in cost.LAWS.items()}
    assert f["cells"] == 25 / 2 and f["switch"] == 13 / 1 and f["corners"] == 7 / 2
    assert f["cells_corners"] == 25 * 7 / (2 * 2)
    assert f["abut"] == pytest.approx((25 * 3 + 25 * 26) / (2 * 3 + 2 * 3))   # 60.42, not 1/60
    assert f["rows_sweep"] == 3 * 7 and f["block"] == 2 * 25 / 2 and f["fixed"] == 1


def test_projection_of_the_synthetic_run(tmp_path):
    """By hand: cells 12.5 x max(10, 8/2); lib 43.75 x max(100, 360/2); the abutment test
    60.42 x max(10, 4/2); the per-cell test 12.5 x max(20, 30/2); the xcheck test 43.75 x
    max(20, 12/2); pytest's own part (60-50 s wall, 50-46 core-s) x 1 x max(10, 2)."""
    v = report(folder(tmp_path, LEDGER.read_text()))
    want = 12.5 * 10 + 43.75 * 180 + (725 / 12) * 10 + 12.5 * 20 + 43.75 * 20 + 10
    assert v["projection_min"] == pytest.approx(want / 60, abs=1e-3)
    assert v["over"] and [d["step"] for d in v["dominant"]] == ["lib"]
    md = (tmp_path / "cost" / "ci_cost.md").read_text()
    assert "Commit abc1234 (tree clean" in md and "nproc 2, CPU affinity 2" in md
    assert "170.0 s from its first start to its last end" in md
    assert f"**Projection: {want / 60:.2f} min on 2 cores, OVER issue 16's limit" in md
    assert "| hb_a | 80.0 | 100.0 | 180.0 |" in md        # charlib: per cell and corner
    assert "Characterizer: 85.0 core-s per cell and corner over 4" in md
    assert "Longest jobs: hb_a slow pins 100.0 core-s, hb_b slow pins 90.0 core-s, " in md
    assert json.loads((tmp_path / "cost" / "ci_cost.json").read_text())["run"] == "r-new"


def test_order_of_the_ledger_does_not_matter(tmp_path):
    """The latest run (greatest end), the run's span (least start, greatest end) and the
    dominant steps are the same with the ledger's lines reversed."""
    lines = LEDGER.read_text().splitlines(True)
    v1 = report(folder(tmp_path / "a", "".join(lines)))
    v2 = report(folder(tmp_path / "b", "".join(reversed(lines))))
    assert v1 == v2 and v1["run"] == "r-new" and v1["dirty"] is False   # its first step
    md = (tmp_path / "b" / "cost" / "ci_cost.md").read_text()
    assert "170.0 s from its first start" in md
    assert md.index("| `lib` |") < md.index("| `cells` |")      # largest projection first
    costly = md[md.index("### Costly tests"):]
    assert costly.index("test_drc_cell_clean") < costly.index("test_committed_lib_passes")


@pytest.mark.parametrize("order", [1, -1])
def test_latest_run_is_the_one_that_ended_last(order):
    recs = [dict(run="old", end=512.0), dict(run="new", end=1170.0), dict(run="mid", end=900.0)]
    assert cost.latest_run(recs[::order]) == "new"


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_steps_largest_first(order):
    items = [dict(name="small", law="fixed", proj_s=600.0),
             dict(name="big", law="fixed", proj_s=3000.0),
             dict(name="mid", law="fixed", proj_s=1000.0)]
    v = cost.verdict(items[::order])
    assert [d["step"] for d in v["dominant"]] == ["big"]          # 3000 of 4600: over half
    items[1]["proj_s"] = 1500.0                                   # 1500 of 3100: under half
    assert [d["step"] for d in cost.verdict(items[::order])["dominant"]] == ["big", "mid"]


# ---- issue 16's limit: 60 minutes on 2 cores ---------------------------------------
def run_of_minutes(minutes: float) -> dict:
    """A run of one fixed, serial step of that many minutes."""
    s = dict(step="setup", wall_s=minutes * 60, cpu_s=1.0, rc=0, lines=[])
    return dict(steps={"setup": s}, tests=[])


def test_the_limit_is_issue16s():
    assert cost.LIMIT_MIN == 60 and cost.CI_CORES == 2


def test_just_past_issue16_limit_is_over():
    v = cost.verdict(cost.projection(run_of_minutes(60.01), TODAY))
    assert v["projection_min"] == pytest.approx(60.01) and v["over"] is True
    assert v["limit_min"] == 60 and v["dominant"][0]["step"] == "setup"


def test_just_inside_issue16_limit_passes():
    v = cost.verdict(cost.projection(run_of_minutes(59.99), TODAY))
    assert v["projection_min"] == pytest.approx(59.99) and v["over"] is False


# ---- measurement on tiny real processes ------------------------------------------
def test_step_wrapper_counts_grandchildren_and_keeps_the_exit_status(tmp_path):
    child = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BUSY!r}])\nsys.exit(3)"
    env = dict(os.environ, HB_COST_DIR=str(tmp_path), HB_RUN="t1", HB_GOAL="x")
    p = subprocess.run([sys.executable, "-m", "haburst.cost", "run", "cells", "--",
                        sys.executable, "-c", child], cwd=tech.ROOT, env=env)
    assert p.returncode == 3
    (rec,) = cost.read(tmp_path / cost.LEDGER)
    assert rec["step"] == "cells" and rec["run"] == "t1" and rec["rc"] == 3
    assert rec["cpu_s"] >= 0.3 and rec["wall_s"] >= 0.3
    assert rec["affinity"] >= 1 and rec["commit"]


def test_unknown_step_name_fails(tmp_path):
    env = dict(os.environ, HB_COST_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "haburst.cost", "run", "nosuchstep", "--", "true"],
                       cwd=tech.ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 1 and "no growth law" in p.stderr


def _append_many(args):
    d, k = args
    for i in range(50):
        cost.append(cost.JOBS, dict(kind="job", run="r", within="w", step="s", cell=f"c{k}",
                                    corner="typ", job=str(i), cpu_s=0.0, wall_s=0.0,
                                    pad="x" * 3000), folder=Path(d))


def test_concurrent_appends_stay_whole_lines(tmp_path):
    with ProcessPoolExecutor(4) as ex:
        list(ex.map(_append_many, [(str(tmp_path), k) for k in range(4)]))
    recs = cost.read(tmp_path / cost.JOBS)
    assert len(recs) == 200 and {r["cell"] for r in recs} == {"c0", "c1", "c2", "c3"}


def test_run_and_job_attribute_each_threads_child(tmp_path, monkeypatch):
    """Two jobs at once in one process (threads): each gets its own child's CPU through
    cost.run; with plain subprocess.run they cannot be told apart, and fail."""
    monkeypatch.setenv("HB_COST_DIR", str(tmp_path))
    monkeypatch.setenv("HB_RUN", "t2")
    both = threading.Barrier(2)
    errors = []

    def work(cell, runner):
        try:
            with cost.job("xcheck", cell, "typ", "bench"):
                both.wait()
                runner([sys.executable, "-c", BUSY], capture_output=True, text=True)
                both.wait()
        except cost.CostError as e:
            errors.append(str(e))

    for runner in (cost.run, subprocess.run):
        ts = [threading.Thread(target=work, args=(c, runner)) for c in ("a", "b")]
        [t.start() for t in ts]
        [t.join() for t in ts]
    recs = cost.read(tmp_path / cost.JOBS)
    assert sorted(r["cell"] for r in recs) == ["a", "b"]
    assert all(0.3 <= r["cpu_s"] < 0.55 for r in recs), recs     # one child each, not two
    assert len(errors) == 2 and all("did not run through haburst.cost.run" in e for e in errors)


def test_run_is_a_drop_in_for_subprocess_run():
    p = cost.run([sys.executable, "-c", "import sys; print(sys.stdin.read().upper()); "
                  "sys.stderr.write('e'); sys.exit(2)"], input="abc", text=True)
    assert (p.returncode, p.stdout, p.stderr) == (2, "ABC\n", "e")
    assert p.cpu_s > 0 and p.wall_s > 0
    with pytest.raises(subprocess.CalledProcessError):
        cost.run(["false"], check=True)


def test_record_job_refuses_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("HB_COST_DIR", str(tmp_path))
    with pytest.raises(cost.CostError, match="cpu_s = nan"):
        cost.record_job("charlib", "c", "typ", "pins", float("nan"), 1.0)


def test_a_collection_alone_writes_no_session(tmp_path):
    """`pytest --collect-only` (test_ids runs one inside `make test`) runs no test: with
    the run's HB_RUN inherited, its session line made CI's run show two sessions."""
    env = dict(os.environ, HB_RUN="r-collect-only", HB_COST_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "tests/test_cost.py"], cwd=tech.ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-500:]
    assert "test_a_collection_alone_writes_no_session" in p.stdout
    led = tmp_path / cost.LEDGER
    lines = led.read_text().splitlines() if led.exists() else []
    assert not [ln for ln in lines if '"r-collect-only"' in ln]
