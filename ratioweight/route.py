"""Wiring inside a cell: gate contacts on GatPoly pads, Via1 with its Metal1 and Metal2
landings, and plain boxes. Sizes are the rule values of tech.py.
"""

from .place import rect
from .tech import RULES

CONT = RULES["Cnt.a"]            # 0.16
POLY_ENC = RULES["Cnt.d"]        # 0.07
VIA1 = RULES["V1.a"]             # 0.19


def gate_contact(cell, x: float, y: float, pad=None) -> None:
    """A Cont centred at (x, y) on a GatPoly pad (default: Cnt.d round the contact)."""
    h = CONT / 2
    rect(cell, "Cont", x - h, y - h, x + h, y + h)
    if pad is None:
        e = h + POLY_ENC
        pad = (x - e, y - e, x + e, y + e)
    rect(cell, "GatPoly", *pad)


def via1(cell, x: float, y: float) -> None:
    """A Via1 centred at (x, y); the caller draws the Metal1 and Metal2 round it."""
    h = VIA1 / 2
    rect(cell, "Via1", x - h, y - h, x + h, y + h)


def metal(cell, name: str, *boxes) -> None:
    """Boxes (x1, y1, x2, y2) on one metal."""
    for box in boxes:
        rect(cell, name, *box)
