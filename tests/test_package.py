"""The package imports and registers the PCell library "ratioweight" in each Python that
the project names: python3, $PYTHON_EXE and KLayout's own (klayout -zz)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = """
import klayout.db as db
import ratioweight
ly = db.Layout()
ly.dbu = 0.001
cell = ly.create_cell("mux2", "ratioweight", {"drive": "1"})
print("cell", cell.name, cell.bbox().width())
"""


def interpreter(kind, script):
    env = dict(os.environ)
    if kind == "python3":
        return [sys.executable, str(script)], dict(env, PYTHONPATH=str(ROOT))
    if kind == "PYTHON_EXE":
        exe = os.environ.get("PYTHON_EXE")
        assert exe, "PYTHON_EXE is not set"
        return [exe, str(script)], dict(env, PYTHONPATH=str(ROOT))
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    return [klayout, "-zz", "-r", str(script)], dict(env, KLAYOUT_PYTHONPATH=str(ROOT))


@pytest.mark.parametrize("kind", ["python3", "PYTHON_EXE", "klayout"])
def test_library_in_each_python(tmp_path, kind):
    script = tmp_path / "use.py"
    script.write_text(SCRIPT)
    cmd, env = interpreter(kind, script)
    done = subprocess.run(cmd, cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    # The mux2 variant drawn through the library: 8 sites plus NWell 0.24 um past each side.
    assert "cell mux2 4320" in done.stdout, done.stdout + done.stderr


def test_undrawn_drive_is_an_error():
    import klayout.db as db

    from ratioweight.pcells import mux

    layout = db.Layout()
    with pytest.raises(ValueError, match="drive '7'"):
        mux.draw(layout.create_cell("m"), "7")


@pytest.mark.parametrize("pcell, module", [("mux2", "mux"), ("ebufn", "tristate")])
def test_drive_choices_are_the_drawn_drives(pcell, module):
    import importlib

    import ratioweight

    family = importlib.import_module(f"ratioweight.pcells.{module}")
    declaration = ratioweight.register().layout().pcell_declaration(pcell)
    drive = next(p for p in declaration.get_parameters() if p.name == "drive")
    assert drive.choice_values() == list(family.SITES)
    assert drive.choice_descriptions() == [f"x{d}" for d in family.SITES]


def test_ebufn_refuses_an_undrawn_drive():
    import klayout.db as db

    from ratioweight.pcells import tristate

    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match="ebufn: drive '1' is not drawn; drives: 2"):
        tristate.draw(layout.create_cell("e"), "1")


def test_create_cell_draws_a_drawn_drive():
    import klayout.db as db

    import ratioweight

    layout = db.Layout()
    layout.dbu = 0.001
    cell = ratioweight.create_cell(layout, "mux2", {"drive": "1"})
    assert cell.bbox().width() == 4320          # 8 sites plus NWell 0.24 um past each side


@pytest.mark.parametrize("drive", ["3", "1 ", "01"])
def test_create_cell_rejects_an_undrawn_drive(drive):
    import klayout.db as db

    import ratioweight

    with pytest.raises(ValueError, match=r"mux2: drive '.*' is not drawn; drives: 1$"):
        ratioweight.create_cell(db.Layout(), "mux2", {"drive": drive})


@pytest.mark.parametrize("pcell, params, message", [
    ("mux2", {"nokit_param": "1"}, "mux2: unknown parameter 'nokit_param'; parameters: drive"),
    ("nokit_cell", {"drive": "1"}, "unknown PCell 'nokit_cell' in ratioweight; PCells: capnet, cnt73, ebufn, mux2, sttl_drv, sttl_en"),
])
def test_create_cell_rejects_unknown_names(pcell, params, message):
    import klayout.db as db

    import ratioweight

    with pytest.raises(ValueError, match=message):
        ratioweight.create_cell(db.Layout(), pcell, params)


def test_klayout_create_cell_hides_an_undrawn_drive(capfd):
    """KLayout's own create_cell prints an ERROR line and returns a cell with no shapes on
    any drawn layer, hence ratioweight.create_cell."""
    import klayout.db as db

    import ratioweight

    layout = db.Layout()
    drawn = ratioweight.create_cell(layout, "mux2", {"drive": "1"})
    empty = layout.create_cell("mux2", "ratioweight", {"drive": "3"})
    assert "ERROR: ValueError: mux2: drive '3' is not drawn" in capfd.readouterr().err
    assert any(not drawn.shapes(li).is_empty() for li in layout.layer_indexes())
    assert all(empty.shapes(li).is_empty() for li in layout.layer_indexes())
