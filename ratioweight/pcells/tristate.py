"""ebufn: Z = A while TE_B = 0, high impedance while TE_B = 1 (12 transistors).

Two inverters (TE_B -> ten, A -> an) and a clocked inverter of an with two fingers,
its enable devices next to Z. One diffusion row of six gates at the contacted pitch in
each band, 8 sites wide:

    PMOS  ten |TE_B| VDD |an| pa |TE_B| Z |TE_B| pb |an| VDD |A| an
    NMOS  ten |TE_B| VSS |an| na |ten | Z |ten | nb |an| VSS |A| an

The enable columns g2 and g3 are split between the bands: GatPoly bars join their NMOS
halves (ten) on the lower contact row L and their PMOS halves (TE_B) on the upper row U,
both under Z's Metal1. The data columns g1 and g4 (an) are joined in Metal2 over Z on
the middle row M. The widths leave three Metal1 rows between the bands (L, M, and U on
the 2.10 track); a Via1 on the 2.10 track clears row M's Metal1 by M1.b and the an strap's
Metal2 by M2.b, so that TE_B and A each offer the router an access point on the track grid
(tests/test_pin_access.py). Every number below is a position in um against the row
template and the rule values in tech.py (Cnt.e, Cnt.d, M1.b, M1.c1, V1.c, M2.b, M2.c1,
Gat.b, Gat.d).
"""

import klayout.db as db

from .. import template
from ..place import draw_row_frame, pin, place_chain
from ..route import gate_contact, metal, via1
from ..tech import CONTACTED_PITCH
from .family import DriveFamily

SITES = {"2": 8}

# Device widths per finger (um, on Magic's 0.01 um grid): the widest that keep three Metal1
# rows between the bands (L, M, U below), row M's Metal1 0.2 um and its Metal2 0.21 um from
# a Via1 on the 2.10 track. The output stack is two fingers of each in series.
W_N = 0.62
W_P = 0.98
N_BOTTOM = template.NMOS_BAND[0]                 # 0.48
P_BOTTOM = round(template.PMOS_BAND[1] - W_P, 3)  # 2.32, top at the band's top 3.30
X_LEFT = 0.24
GATES = 6

C = [round(X_LEFT + 0.15 + j * CONTACTED_PITCH, 3) for j in range(GATES + 1)]
G = [round(X_LEFT + 0.405 + i * CONTACTED_PITCH, 3) for i in range(GATES)]
HALF_L = 0.065

# Contact rows between the bands: L (Cnt.e 0.14 above the NMOS Activ), U (Cnt.e below the
# PMOS Activ) and M between them, M1.b apart with a Via1 landing on M (V1.c 0.01 above and
# below the cut): M's Metal1 ends M1.b under a Via1 landing on the 2.10 track, its Metal2
# M2.b under that via's Metal2.
Y_L = 1.32
Y_M = 1.685
Y_U = 2.09

N_POLY_TOP = round(N_BOTTOM + W_N + 0.18, 3)     # 1.28, end of the NMOS end caps
P_POLY_BOTTOM = round(P_BOTTOM - 0.18, 3)        # 2.14
N_PAD_TOP = round(N_BOTTOM + W_N - 0.07, 3)      # 1.03, top of the NMOS source/drain Metal1
P_PAD_BOTTOM = round(P_BOTTOM + 0.07, 3)         # 2.39
P_PAD_TOP = round(P_BOTTOM + W_P - 0.07, 3)      # 3.23

# Metal1 rows: L and U are contact-high lines, M a Via1 landing (V1.c round a 0.19 via).
ROW_L = (round(Y_L - 0.08, 3), round(Y_L + 0.08, 3))      # 1.24 .. 1.40
ROW_U = (round(Y_U - 0.08, 3), round(Y_U + 0.08, 3))      # 2.01 .. 2.17
ROW_M = (round(Y_M - 0.105, 3), round(Y_M + 0.105, 3))    # 1.58 .. 1.79

# Verticals that join the drains of both bands, moved off their contact columns so that
# the rows clear them (M1.b): ten at c0 to the left, Z at c3 and an at c6 to the right.
TEN_X = (0.20, 0.36)
Z_X = (1.96, 2.12)
AN_X = (3.47, 3.63)

TE_B_PIN = (0.54, ROW_U[0], 1.78, ROW_U[1])
TE_B_CONT_X = 0.67                               # on g0, M1.c1 inside the pin's left end
BAR_CONT_X = 1.65                                # on g2, M1.c1 inside the rows' right ends
A_PIN = (2.72, ROW_U[0], 3.29, ROW_U[1])
A_CONT_X = 3.16                                  # on g5, M1.c1 inside the pin's right end


def draw(cell: db.Cell, drive: str) -> None:
    """Draw ebufn of DRIVE into CELL (empty, dbu 0.001)."""
    if drive not in SITES:
        raise ValueError(f"ebufn: drive '{drive}' is not drawn; drives: {', '.join(SITES)}")
    w = draw_row_frame(cell, SITES[drive])
    place_chain(cell, "sg13_lv_nmos", W_N, X_LEFT, N_BOTTOM, GATES)
    place_chain(cell, "sg13_lv_pmos", W_P, X_LEFT, P_BOTTOM, GATES)

    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731
    m2 = lambda *b: metal(cell, "Metal2", b)         # noqa: E731

    # Whole gate columns: g0 (TE_B), g1 and g4 (an), g5 (A).
    for i in (0, 1, 4, 5):
        poly(G[i] - HALF_L, N_POLY_TOP, G[i] + HALF_L, P_POLY_BOTTOM)

    # ten: the TE_B inverter's drains (c0) joined left of c0; row L to the NMOS enable bar.
    m1(TEN_X[0], 0.85, TEN_X[1], 2.59)
    m1(TEN_X[0], ROW_L[0], BAR_CONT_X + 0.13, ROW_L[1])
    poly(BAR_CONT_X - 0.15, Y_L - 0.15, G[3] + HALF_L, Y_L + 0.15)
    gate_contact(cell, BAR_CONT_X, Y_L, pad=(BAR_CONT_X - 0.15, Y_L - 0.15, BAR_CONT_X + 0.15, Y_L + 0.15))

    # TE_B: g0's contact on row U, which runs to the PMOS enable bar; the row is the pin.
    gate_contact(cell, TE_B_CONT_X, Y_U,
                 pad=(TE_B_CONT_X - 0.15, 1.94, TE_B_CONT_X + 0.15, 2.24))
    m1(*TE_B_PIN)
    poly(BAR_CONT_X - 0.15, 1.94, G[3] + HALF_L, 2.24)
    gate_contact(cell, BAR_CONT_X, Y_U, pad=(BAR_CONT_X - 0.15, 1.94, BAR_CONT_X + 0.15, 2.24))

    # an: the A inverter's drains (c6) joined right of c6; row M to g4, Metal2 over Z to g1.
    m1(AN_X[0], 0.85, AN_X[1], 2.59)
    m1(G[4] - 0.145, ROW_M[0], AN_X[1], ROW_M[1])
    gate_contact(cell, G[4], Y_M, pad=(G[4] - 0.15, Y_M - 0.15, G[4] + 0.15, Y_M + 0.15))
    gate_contact(cell, G[1], Y_M, pad=(G[1] - 0.15, Y_M - 0.15, G[1] + 0.15, Y_M + 0.15))
    m1(0.90, ROW_M[0], 1.41, ROW_M[1])
    via1(cell, G[1], Y_M)
    via1(cell, G[4], Y_M)
    m2(round(G[1] - 0.145, 3), round(Y_M - 0.1, 3), round(G[4] + 0.145, 3), round(Y_M + 0.1, 3))

    # A: g5's contact on row U, widened to the pin.
    gate_contact(cell, A_CONT_X, Y_U, pad=(A_CONT_X - 0.15, 1.94, A_CONT_X + 0.15, 2.24))
    m1(*A_PIN)

    # Z: the output drains (c3) joined right of c3.
    m1(Z_X[0], 0.85, Z_X[1], 2.59)

    # Supplies: sources at c1 and c5 to the rails.
    for j in (1, 5):
        m1(C[j] - 0.13, P_PAD_TOP, C[j] + 0.13, template.VDD_RAIL[0])
        m1(C[j] - 0.13, template.VSS_RAIL[1], C[j] + 0.13, round(N_BOTTOM + 0.07, 3))

    pin(cell, "A", A_PIN)
    pin(cell, "TE_B", TE_B_PIN)
    pin(cell, "Z", (C[3] - 0.08, P_PAD_BOTTOM, C[3] + 0.08, P_PAD_TOP))
    pin(cell, "VDD", (0, template.VDD_RAIL[0], w, template.VDD_RAIL[1]))
    pin(cell, "VSS", (0, template.VSS_RAIL[0], w, template.VSS_RAIL[1]))


class Ebufn(DriveFamily):
    """The ebufn family: Z = A while TE_B = 0, else high impedance."""

    FAMILY = "ebufn"
    SITES = SITES
    DEFAULT = "2"
    draw = staticmethod(draw)
