"""mux2: X = S ? A1 : A0, two clocked inverters into an output inverter (12 transistors).

One diffusion row of six gates at the contacted pitch in each band, 8 sites wide:

    PMOS  Sb |S| VDD |S|  n4 |A0| n6 |A1| n5 |Sb| VDD |n6| X
    NMOS  Sb |S| VSS |S|  n3 |A1| n6 |A0| n1 |Sb| VSS |n6| X

The NMOS row takes the two branches in the other order, so the enable gates are whole
columns (S, S, Sb) and the data gates cross instead: A1 in GatPoly under the n6 wall,
A0 in Metal2 over it. Sb reaches its gate column in Metal2 over the NMOS row, which leaves
the Metal2 tracks above the contact rows open, so that the router reaches A0, A1 and S
from above (tests/test_pin_access.py). Every
number below is a position in um, placed against the row template and the rule values
(Cnt.d, Cnt.e, Cnt.f, Gat.b, Gat.d, M1.b, M1.c1, V1.c1, M2.c1 in tech.py).
"""

import klayout.db as db

from .. import template
from ..place import draw_row_frame, pin, place_chain
from ..route import gate_contact, metal, via1
from ..tech import CONTACTED_PITCH
from .family import DriveFamily

SITES = {"1": 8}

# Device widths per finger (um) and where each row's Activ lies.
W_N = 0.60
W_P = 0.96
N_BOTTOM = template.NMOS_BAND[0]                 # 0.48
P_BOTTOM = template.PMOS_BAND[1] - W_P           # 2.34, top at the band's top 3.30
X_LEFT = 0.24                                    # Activ of the first device
GATES = 6

# Contact columns c0..c6 and gate columns g0..g5.
C = [round(X_LEFT + 0.15 + j * CONTACTED_PITCH, 3) for j in range(GATES + 1)]
G = [round(X_LEFT + 0.405 + i * CONTACTED_PITCH, 3) for i in range(GATES)]
HALF_L = 0.065

# Rows of gate contacts between the bands: L under the NMOS (Cnt.e from its Activ), the
# n6 line, and U over the PMOS with its pins on the 0.42 track at y = 2.10.
Y_L = 1.30
Y_N6 = 1.70
Y_U = 2.10

N_PAD_TOP = round(N_BOTTOM + W_N - 0.07, 3)      # top of the NMOS source/drain Metal1, 1.01
P_PAD_BOTTOM = round(P_BOTTOM + 0.07, 3)         # bottom of the PMOS source/drain Metal1, 2.41
P_PAD_TOP = round(P_BOTTOM + W_P - 0.07, 3)      # 3.23

# Sb's Metal2 strap over the NMOS row, on c0's drain Metal1 (0.55 .. 1.01).
SB_Y = 0.78

# Input pins on the U row; each holds a Via1 landing at (0.48 k, 2.10) and M1.d's 0.09 um2.
A0_PIN = (1.27, 1.97, 1.63, 2.23)
A1_PIN = (2.21, 1.96, 2.60, 2.23)


def draw(cell: db.Cell, drive: str) -> None:
    """Draw mux2 of DRIVE into CELL (empty, dbu 0.001)."""
    if drive not in SITES:
        raise ValueError(f"mux2: drive '{drive}' is not drawn; drives: {', '.join(SITES)}")
    w = draw_row_frame(cell, SITES[drive])
    place_chain(cell, "sg13_lv_nmos", W_N, X_LEFT, N_BOTTOM, GATES)
    place_chain(cell, "sg13_lv_pmos", W_P, X_LEFT, P_BOTTOM, GATES)

    n_poly_top = round(N_BOTTOM + W_N + 0.18, 3)     # 1.26, end of the NMOS end caps
    p_poly_bottom = round(P_BOTTOM - 0.18, 3)        # 2.16
    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731
    m2 = lambda *b: metal(cell, "Metal2", b)         # noqa: E731

    # Whole gate columns: g0 and g1 (S), g4 (Sb), g5 (n6).
    for i in (0, 1, 4, 5):
        poly(G[i] - HALF_L, n_poly_top, G[i] + HALF_L, p_poly_bottom)

    # S: g0 and g1 joined under the PMOS gates' level, one contact between them.
    poly(G[0] - HALF_L, 1.15, G[1] + HALF_L, 1.45)
    gate_contact(cell, C[1], Y_L, pad=(G[0] - HALF_L, 1.15, G[1] + HALF_L, 1.45))
    m1(0.77, 1.22, 1.065, 1.79)

    # A0: PMOS g2 on the U row (pin), NMOS g3 on the L row, joined in Metal2.
    gate_contact(cell, 1.55, Y_U, pad=(1.40, 1.95, G[2] + HALF_L, 2.25))
    m1(*A0_PIN)
    gate_contact(cell, 2.29, Y_L, pad=(G[3] - HALF_L, 1.15, 2.44, 1.45))
    m1(2.09, 1.19, 2.49, 1.44)
    via1(cell, 1.48, Y_U)
    via1(cell, 2.29, Y_L)
    m2(1.38, 1.20, 1.58, 2.245)
    m2(1.38, 1.20, 2.435, 1.40)

    # A1: NMOS g2 and PMOS g3 joined by a GatPoly Z under the n6 wall; pin on the U row.
    poly(G[2] - HALF_L, n_poly_top, G[2] + HALF_L, 1.765)
    poly(G[2] - HALF_L, 1.635, G[3] + HALF_L, 1.765)
    poly(G[3] - HALF_L, 1.635, G[3] + HALF_L, p_poly_bottom)
    gate_contact(cell, 2.29, Y_U, pad=(G[3] - HALF_L, 1.95, 2.44, 2.25))
    m1(*A1_PIN)

    # Sb: the S inverter's drains (c0) joined; Metal2 over the NMOS row to g4's contact.
    m1(0.26, N_PAD_TOP, 0.42, P_PAD_BOTTOM)
    gate_contact(cell, 2.80, Y_L, pad=(G[4] - HALF_L, 1.15, 2.95, 1.45))
    m1(2.67, 1.19, 3.045, 1.44)
    via1(cell, C[0], SB_Y)
    via1(cell, 2.88, Y_L)
    m2(0.245, SB_Y - 0.1, 2.98, SB_Y + 0.1)
    m2(2.78, SB_Y - 0.1, 2.98, 1.445)

    # n6: the shared drains (c3) joined by a wall with a jog, then to g5's contact.
    m1(1.75, 0.85, 1.91, 1.76)
    m1(1.75, 0.85, C[3] + 0.13, N_PAD_TOP)
    m1(1.75, 1.60, 2.00, 1.76)
    m1(1.84, 1.60, 2.00, P_PAD_BOTTOM)
    m1(1.84, Y_N6 - 0.08, 3.34, Y_N6 + 0.08)
    gate_contact(cell, 3.26, Y_N6)
    m1(3.18, Y_N6 - 0.13, 3.34, Y_N6 + 0.13)

    # X: the output drains (c6) joined; the PMOS drain widened to the x = 3.36 track.
    m1(3.52, 0.85, 3.68, 2.57)
    m1(3.32, 0.85, 3.68, N_PAD_TOP)
    m1(3.255, P_PAD_BOTTOM, 3.68, 2.57)
    m1(3.255, P_PAD_BOTTOM, 3.58, P_PAD_TOP)

    # Supplies: sources at c1 and c5 to the rails.
    for j in (1, 5):
        m1(C[j] - 0.13, P_PAD_TOP, C[j] + 0.13, template.VDD_RAIL[0])
        m1(C[j] - 0.13, template.VSS_RAIL[1], C[j] + 0.13, round(N_BOTTOM + 0.07, 3))

    pin(cell, "A0", A0_PIN)
    pin(cell, "A0", (1.38, 1.20, 1.58, 1.90), metal="Metal2")
    pin(cell, "A1", A1_PIN)
    pin(cell, "S", (0.77, 1.22, 1.065, 1.79))
    pin(cell, "X", (3.255, P_PAD_BOTTOM, 3.58, P_PAD_TOP))
    pin(cell, "VDD", (0, template.VDD_RAIL[0], w, template.VDD_RAIL[1]))
    pin(cell, "VSS", (0, template.VSS_RAIL[0], w, template.VSS_RAIL[1]))


class Mux2(DriveFamily):
    """The mux2 family: X = S ? A1 : A0."""

    FAMILY = "mux2"
    SITES = SITES
    DEFAULT = "1"
    draw = staticmethod(draw)
