"""Shared fixtures: a catalogue cell built fresh into a temporary folder, once a session."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(*args, **kw):
    return subprocess.run([*args], cwd=ROOT, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """build(cell) -> (gds, lef): make_cell.py and make_lef.py into a fresh folder."""
    out = tmp_path_factory.mktemp("built")
    done = {}

    def build(cell):
        if cell not in done:
            made = run(sys.executable, "scripts/make_cell.py", cell, str(out))
            assert made.returncode == 0, made.stderr
            gds = out / "gds" / f"{cell}.gds"
            lef = out / "lef" / f"{cell}.lef"
            wrote = run(sys.executable, "scripts/make_lef.py", cell, str(gds), str(lef))
            assert wrote.returncode == 0, wrote.stderr
            done[cell] = (gds, lef)
        return done[cell]

    return build
