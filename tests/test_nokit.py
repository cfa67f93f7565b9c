"""Without the kit, the test command says `nokit` and stops (the only skip)."""
from __future__ import annotations

import os
import subprocess

from haburst import tech


def test_make_test_says_nokit_without_kit():
    env = dict(os.environ, PDK_ROOT="/nonexistent-pdk-root")
    p = subprocess.run(["make", "-s", "test"], cwd=tech.ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == "nokit"


def test_kit_lookup_says_nokit(capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent-pdk-root")
    assert not tech.have_kit()
    try:
        tech.kit()
    except tech.NoKit:
        pass
    else:
        raise AssertionError("kit() found a kit under a missing PDK_ROOT")
    assert capsys.readouterr().out.strip() == "nokit"
