"""What the layout tests share: um to database units, a GDS's top cell, a layer's merged
region, and a cell as `signoff extract` writes it."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from ratioweight import tech

ROOT = Path(__file__).resolve().parents[1]


def um(x: float) -> int:
    return int(round(x / tech.DBU))


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def extract(cell: str) -> str:
    """CELL made by make_cell.py and extracted by `signoff extract`: its netlist's text."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    made = subprocess.run([sys.executable, "scripts/make_cell.py", cell, "build"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    done = subprocess.run([signoff, "extract", "signoff/ratioweight.toml", cell],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
