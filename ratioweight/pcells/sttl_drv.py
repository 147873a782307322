"""sttl_drv: the STTL gate's capacitor plate driver, P = X | R (6 transistors).

NOR2(X, R) -> n1 and an inverter n1 -> P, in one diffusion row of three gates a band,
5 sites wide:

    PMOS  P |n1| VDD |X| m  |R| n1        0.84 each, X and R in series
    NMOS  P |n1| VSS |X| n1 |R| VSS       inverter 0.50, X and R 0.42 in parallel

The inverter's NMOS is wider than the NOR's, so g0 and g1 stand STEP_PITCH apart
(leafrow.py). Between the bands three Metal1 rows: R's pin on the lower one, X's pin on the
middle one, n1 on the upper one from NMOS c2 and PMOS c3 to g0's contact. P is the strip
that joins c0 of both bands. Every number below is a position in um against the row
template and the rule values in tech.py (Cnt.d, Cnt.e, Gat.b, Gat.d, M1.b, M1.c1, V1.c).
"""

import klayout.db as db

from .. import template
from ..place import draw_row_frame, pin
from ..route import gate_contact, metal
from ..tech import CONTACTED_PITCH
from .leafrow import HALF_ACTIV, STEP_PITCH, place_band

SITES = 5
X_LEFT = 0.27                                    # Activ of the first device
G = [round(X_LEFT + HALF_ACTIV, 3)]              # gate centres g0..g2: 0.675, 1.215, 1.725
G.append(round(G[0] + STEP_PITCH, 3))
G.append(round(G[1] + CONTACTED_PITCH, 3))
HALF_L = 0.065

# Widths per finger (um): inverter, then the NOR's X and R devices.
W_N = [0.50, 0.42, 0.42]
W_P = [0.84, 0.84, 0.84]
N_BOTTOM = template.NMOS_BAND[0]                 # 0.48
P_TOP = template.PMOS_BAND[1]                    # 3.30
P_BOTTOM = round(P_TOP - W_P[0], 3)              # 2.46

N_PAD_TOP = [round(N_BOTTOM + w - 0.07, 3) for w in W_N]     # 0.91, 0.83, 0.83
P_PAD_BOTTOM = round(P_BOTTOM + 0.07, 3)                     # 2.53
N_PAD_BOTTOM = round(N_BOTTOM + 0.07, 3)                     # 0.55
P_PAD_TOP = round(P_TOP - 0.07, 3)                           # 3.23

# Pins: Metal1 boxes that each hold a Via1 (V1.c 0.01 round a 0.19 cut, M1.c1 at its ends).
PINS = {
    "X": (0.73, 1.38, 1.21, 1.59),
    "R": (1.73, 1.04, 2.25, 1.25),
    "P": (0.29, 0.91, 0.55, 2.53),
    "VDD": (0.0, template.VDD_RAIL[0], template.width(SITES), template.VDD_RAIL[1]),
    "VSS": (0.0, template.VSS_RAIL[0], template.width(SITES), template.VSS_RAIL[1]),
}


def draw(cell: db.Cell) -> None:
    """Draw sttl_drv into CELL (empty, dbu 0.001)."""
    draw_row_frame(cell, SITES)
    cn = place_band(cell, "sg13_lv_nmos", W_N, G, bottom=N_BOTTOM)   # 0.42, 0.93, 1.47, 1.98
    cp = place_band(cell, "sg13_lv_pmos", W_P, G, top=P_TOP)         # 0.42, 0.96, 1.47, 1.98

    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731

    # Gate columns from the NMOS end caps (Gat.c) to the PMOS ones.
    p_poly_bottom = round(P_BOTTOM - 0.18, 3)        # 2.28
    for g, w in zip(G, W_N):
        poly(g - HALF_L, round(N_BOTTOM + w + 0.18, 3), g + HALF_L, p_poly_bottom)

    # P: c0 of both bands joined; the strip is the pin.
    m1(*PINS["P"])

    # n1: NMOS c2 rises to the upper row, which runs from g0's contact to PMOS c3.
    m1(cn[2] - 0.08, N_PAD_TOP[2], cn[2] + 0.08, 2.05)
    m1(0.74, 2.05, cp[3] + 0.13, 2.31)
    m1(cp[3] - 0.13, 2.31, cp[3] + 0.13, P_PAD_BOTTOM)
    gate_contact(cell, 0.82, 2.18, pad=(G[0] - HALF_L, 2.03, 0.97, 2.33))

    # X: g1's contact moved left of the n1 riser on the middle row.
    gate_contact(cell, 1.08, 1.485, pad=(0.93, 1.335, G[1] + HALF_L, 1.635))
    m1(*PINS["X"])

    # R: g2's contact moved right of the n1 riser on the lower row.
    gate_contact(cell, 1.88, 1.145, pad=(G[2] - HALF_L, 0.995, 2.03, 1.295))
    m1(*PINS["R"])

    # Supplies: NMOS c1 and c3 to VSS, PMOS c1 to VDD.
    for x in (cn[1], cn[3]):
        m1(x - 0.13, template.VSS_RAIL[1], x + 0.13, N_PAD_BOTTOM)
    m1(cp[1] - 0.13, P_PAD_TOP, cp[1] + 0.13, template.VDD_RAIL[0])

    for name, box in PINS.items():
        pin(cell, name, box)


class SttlDrv(db.PCellDeclarationHelper):
    """The STTL plate driver P = X | R; it has no parameters."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return "sttl_drv"

    def produce_impl(self):
        draw(self.cell)
