"""klayout.db drawers for devices that Magic's generators cannot draw (architecture section 4).

dev.py calls draw() only for the fallbacks that tech.expected_fallback allows.
"""

from pathlib import Path

DRAWERS = {"cap_cmim": "cap_cmim"}


class DrawError(Exception):
    """The drawer cannot draw a device that passes the kit's rules at these parameters."""


def draw(device: str, params: dict, cell: str, path: Path) -> Path:
    """Write a GDS at PATH holding one top cell CELL: DEVICE drawn at PARAMS (um)."""
    import importlib

    if device not in DRAWERS:
        raise DrawError(f"no klayout.db drawer for {device}")
    module = importlib.import_module(f"{__name__}.{DRAWERS[device]}")
    return module.write(params, cell, Path(path))
