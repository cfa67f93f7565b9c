"""Every check that ran before still runs: the test IDs collected at the commit before
the characterizer-cost issue (tests/fixtures/test_ids_6aaea3b.txt, `pytest
--collect-only -q` on 6aaea3b) are all collected now, or tests/fixtures/test_ids_moved.txt
names, for each one that is gone, the test that now holds its check (a line: old ID,
then the new ID, tab-separated)."""
from __future__ import annotations

import os
import subprocess
import sys

from haburst import tech

NEEDS_KIT = False
FIX = tech.ROOT / "tests" / "fixtures"


def _read(path):
    out = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]
    if not out:
        raise AssertionError(f"{path}: empty")
    return out


def collected() -> set[str]:
    env = {k: v for k, v in os.environ.items() if k not in ("HB_RUN", "HB_COST_STEP")}
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"],
                       cwd=tech.ROOT, capture_output=True, text=True, env=env)
    ids = {ln.strip() for ln in p.stdout.splitlines() if "::" in ln}
    if p.returncode != 0 or not ids:
        raise AssertionError(f"pytest --collect-only failed (rc {p.returncode}): {p.stdout[-500:]}")
    return ids


def moved() -> dict[str, str]:
    path = FIX / "test_ids_moved.txt"
    out = {}
    for ln in _read(path) if path.is_file() else []:
        if ln.startswith("#"):
            continue
        parts = ln.split("\t")
        if len(parts) != 2 or "::" not in parts[0] or "::" not in parts[1]:
            raise AssertionError(f"{path}: not 'old ID<TAB>new ID': {ln!r}")
        out[parts[0]] = parts[1]
    return out


def test_every_earlier_test_id_is_collected_or_names_its_successor():
    before = _read(FIX / "test_ids_6aaea3b.txt")
    assert len(before) == 475
    now = collected()
    succ = moved()
    gone = [t for t in before if t not in now and t not in succ]
    assert not gone, f"{len(gone)} test IDs of 6aaea3b neither collected nor moved: {gone[:5]}"
    dangling = {o: n for o, n in succ.items() if n not in now}
    assert not dangling, f"successors not collected: {dangling}"
