"""R4 after extraction: every transistor of mux2_x1 and ebufn_x2, as `signoff extract`
writes it, has the width per finger that the cell asked Magic's generator for (w is per
finger)."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight.pcells import mux, tristate

FAMILY = {"mux2_x1": mux, "ebufn_x2": tristate}

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$")


def widths(netlist: str):
    """(model, w in um, l in um) of each transistor line; a garbled line fails."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        assert match, f"unparsed device line: {line}"
        params = dict(p.split("=", 1) for p in match.group(2).split())
        assert params["w"].endswith("u") and params["l"].endswith("u"), line
        found.append((match.group(1), float(params["w"][:-1]), float(params["l"][:-1])))
    return found


def extract(cell: str) -> str:
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    made = subprocess.run([sys.executable, "scripts/make_cell.py", cell, "build"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    done = subprocess.run([signoff, "extract", "signoff/ratioweight.toml", cell],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("cell", sorted(FAMILY))
def test_each_finger_has_the_asked_width(cell):
    family = FAMILY[cell]
    found = widths(extract(cell))
    assert sorted(m for m, _, _ in found) == ["sg13_lv_nmos"] * 6 + ["sg13_lv_pmos"] * 6
    for model, w, l in found:
        assert w == pytest.approx(family.W_N if model == "sg13_lv_nmos" else family.W_P, abs=1e-6)
        assert l == pytest.approx(0.13, abs=1e-6)


def test_garbled_device_line_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        widths("X0 a b sg13_lv_nmos w=0.6u\n")
