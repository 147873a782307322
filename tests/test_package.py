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
