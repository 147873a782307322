"""scripts/cnt73_trim.py's rounding of the I2 ballast: halves of a unit, never below 0."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("cnt73_trim", ROOT / "scripts" / "cnt73_trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


def test_ballast_rounds_to_halves_both_ways():
    assert trim.ballast_after(6.5, 2.56) == 9.0       # 9.06
    assert trim.ballast_after(6.5, 2.24) == 8.5       # 8.74, just under 8.75
    assert trim.ballast_after(6.5, 2.26) == 9.0       # 8.76, just over
    assert trim.ballast_after(9.0, -0.65) == 8.5
    assert trim.ballast_after(9.0, -2.23) == 7.0      # 6.77


def test_ballast_never_below_zero():
    assert trim.ballast_after(0.5, -3.0) == 0.0
