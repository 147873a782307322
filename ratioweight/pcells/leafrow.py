"""Diffusion rows of devices of unequal widths, for the STTL leaf cells.

Neighbours of one width share their end contact at the contacted pitch (0.51 um). Where the
width changes, the wide Activ must keep Gat.d from the narrow device's gate and still hold
its contacts by Cnt.c, so the gates stand STEP_PITCH apart and the shared column keeps only
the wider device's contacts. Gates BREAK_PITCH or more apart stand in separate Activ (Act.b).
All lengths in um.
"""

import klayout.db as db

from ..place import layer, place_fet
from ..tech import CONTACTED_PITCH, LMIN, RULES

STEP_PITCH = round(CONTACTED_PITCH + RULES["Gat.d"] + RULES["Cnt.c"] - RULES["Cnt.f"], 3)  # 0.54
HALF_ACTIV = round(RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"] + LMIN / 2, 3)        # 0.405
BREAK_PITCH = round(2 * HALF_ACTIV + RULES["Act.b"], 3)                                    # 1.02
COLUMN = round(HALF_ACTIV - RULES["Cnt.c"] - RULES["Cnt.a"] / 2, 3)   # gate to contact centre, 0.255


def _um(value: float) -> int:
    return int(round(value * 1000))


def band_columns(gates, widths) -> list[float]:
    """Contact column centres of one band, left to right: one per shared junction (the
    wider device's), two at a break, one at each end of a chain."""
    cols = [round(gates[0] - COLUMN, 3)]
    for i in range(len(gates) - 1):
        pitch = round(gates[i + 1] - gates[i], 3)
        if pitch >= BREAK_PITCH:
            cols += [round(gates[i] + COLUMN, 3), round(gates[i + 1] - COLUMN, 3)]
        elif widths[i] > widths[i + 1]:
            cols.append(round(gates[i] + COLUMN, 3))
        else:
            cols.append(round(gates[i + 1] - COLUMN, 3))
    cols.append(round(gates[-1] + COLUMN, 3))
    return cols


def place_band(cell: db.Cell, device: str, widths, gates, bottom=None, top=None) -> list[float]:
    """Devices of WIDTHS with their gates centred at GATES, Activ from BOTTOM up (NMOS) or
    down to TOP (PMOS); returns the contact column centres (band_columns)."""
    if len(widths) != len(gates) or not gates:
        raise ValueError(f"{device}: {len(widths)} widths for {len(gates)} gates")
    if (bottom is None) == (top is None):
        raise ValueError(f"{device}: give the band's bottom or its top, not both or neither")
    for i in range(len(gates) - 1):
        pitch = round(gates[i + 1] - gates[i], 3)
        same = abs(widths[i] - widths[i + 1]) < 1e-9
        if not (pitch >= BREAK_PITCH or abs(pitch - STEP_PITCH) < 1e-9
                or (same and abs(pitch - CONTACTED_PITCH) < 1e-9)):
            raise ValueError(f"{device}: gates {gates[i]} and {gates[i + 1]} are {pitch} um apart; "
                             f"widths {widths[i]} and {widths[i + 1]} take {STEP_PITCH} um, "
                             f"{CONTACTED_PITCH} um if equal, or {BREAK_PITCH} um and more")
    boxes = []
    for g, w in zip(gates, widths):
        y = bottom if bottom is not None else round(top - w, 3)
        boxes.append(place_fet(cell, device, w, round(g - HALF_ACTIV, 3), y))
    # At a step the narrower device's contacts (the left one's if equal) give way.
    cont = cell.shapes(layer(cell.layout(), "Cont"))
    for i in range(len(gates) - 1):
        if abs(round(gates[i + 1] - gates[i], 3) - STEP_PITCH) > 1e-9:
            continue
        drop = i if widths[i] <= widths[i + 1] else i + 1
        x = gates[i] + COLUMN if drop == i else gates[i + 1] - COLUMN
        lo, hi = _um(x - RULES["Cnt.a"] / 2), _um(x + RULES["Cnt.a"] / 2)
        act = boxes[drop]
        area = db.Box(lo, _um(act.bottom), hi, _um(act.top))
        doomed = [s for s in cont.each_overlapping(area)
                  if s.bbox().left == lo and s.bbox().right == hi]
        if not doomed:
            raise RuntimeError(f"{device}: no contacts of the device at {gates[drop]} in its "
                               f"column at {x:.3f} um")
        for shape in doomed:
            cont.erase(shape)
    return band_columns(gates, widths)
