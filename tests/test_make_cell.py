"""scripts/make_cell.py: one flat top cell named as the catalogue cell; bad names fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import catalogue

ROOT = Path(__file__).resolve().parents[1]


def make(*args, cwd=ROOT):
    return subprocess.run(args, cwd=cwd, capture_output=True, text=True)


@pytest.mark.parametrize("cell", sorted(catalogue.CELLS))
def test_one_flat_top_cell(built, cell):
    gds, _ = built(cell)
    layout = db.Layout()
    layout.read(str(gds))
    names = [c.name for c in layout.each_cell()]
    assert names == [cell]
    assert layout.dbu == pytest.approx(0.001)


def test_klayout_entry_writes_the_cell(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    done = make(klayout, "-zz", "-r", "scripts/make_cell.py", "-rd", "cell=mux2_x1", "-rd", f"out={tmp_path}")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "gds" / "mux2_x1.gds").stat().st_size > 0


@pytest.mark.parametrize("runner", ["python", "klayout"])
def test_unknown_cell_is_a_clear_error(tmp_path, runner):
    if runner == "python":
        done = make(sys.executable, "scripts/make_cell.py", "nokit_cell", str(tmp_path))
    else:
        done = make(shutil.which("klayout"), "-zz", "-r", "scripts/make_cell.py",
                    "-rd", "cell=nokit_cell", "-rd", f"out={tmp_path}")
    assert done.returncode != 0
    assert "unknown cell 'nokit_cell'" in done.stderr
    assert "mux2_x1" in done.stderr          # names what the catalogue has
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())


def test_no_cell_given_fails(tmp_path):
    done = make(shutil.which("klayout"), "-zz", "-r", "scripts/make_cell.py", "-rd", f"out={tmp_path}")
    assert done.returncode != 0


def test_lookup_error_names_the_cell():
    with pytest.raises(KeyError, match="nokit_cell"):
        catalogue.lookup("nokit_cell")
