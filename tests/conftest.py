"""Shared test set-up: without the kit a test says `nokit` and is skipped (the only skip);
a module that needs no kit says so (NEEDS_KIT = False).  Every test's wall and core
seconds go to the cost ledger (haburst.cost): the pytest process's own CPU and that of
the children it reaped, measured around the test's set-up, call and tear-down."""
from __future__ import annotations

import os
import time

import pytest

from haburst import cost, tech


@pytest.fixture(autouse=True)
def kit_guard(request):
    if request.module.__name__.endswith("test_nokit") or \
            getattr(request.module, "NEEDS_KIT", True) is False:
        return
    if not tech.have_kit():
        print("nokit")
        pytest.skip("nokit")


_OUTCOME = {}     # nodeid: the worst outcome of its set-up, call and tear-down
_RANK = {"passed": 0, "skipped": 1, "failed": 2}


def pytest_collection_finish(session):
    if session.config.getoption("collectonly"):
        return          # a collection alone (test_ids's) runs nothing: no session of a run
    os.environ.setdefault("HB_GOAL", "pytest")        # pytest outside make
    cost.run_id()
    files = sorted({item.nodeid.split("::")[0] for item in session.items})
    cost.append(cost.LEDGER, dict(kind="session", run=os.environ["HB_RUN"],
                                  goal=os.environ["HB_GOAL"], start=time.time(), files=files,
                                  items=len(session.items), **cost.machine()))


def pytest_sessionfinish(session, exitstatus):
    if os.environ.get("HB_RUN") and not session.config.getoption("collectonly"):
        cost.append(cost.LEDGER, dict(kind="session_end", run=os.environ["HB_RUN"],
                                      end=time.time(), exitstatus=int(exitstatus)))


def pytest_runtest_logreport(report):
    o = _OUTCOME.get(report.nodeid, "passed")
    if _RANK.get(report.outcome, 2) > _RANK[o]:
        _OUTCOME[report.nodeid] = report.outcome


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    before = os.environ.get("HB_COST_STEP")
    os.environ["HB_COST_STEP"] = item.nodeid       # per-job lines name the test they ran in
    start, t0, c0 = time.time(), time.monotonic(), cost.cpu_here()
    try:
        yield
    finally:
        wall, cpu = time.monotonic() - t0, cost.cpu_here() - c0
        if before is None:
            os.environ.pop("HB_COST_STEP", None)
        else:
            os.environ["HB_COST_STEP"] = before
        cost.append(cost.LEDGER, dict(kind="test", run=os.environ.get("HB_RUN", ""),
                                      group=item.nodeid.split("::")[0], test=item.nodeid,
                                      start=start, end=time.time(), wall_s=wall, cpu_s=cpu,
                                      outcome=_OUTCOME.pop(item.nodeid, "passed")))
