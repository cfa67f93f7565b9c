"""Shared test set-up: without the kit a test says `nokit` and is skipped (the only skip)."""
from __future__ import annotations

import pytest

from haburst import tech


@pytest.fixture(autouse=True)
def kit_guard(request):
    if request.module.__name__.endswith("test_nokit"):
        return
    if not tech.have_kit():
        print("nokit")
        pytest.skip("nokit")
