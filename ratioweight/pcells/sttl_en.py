"""sttl_en: the STTL completion detector over one gate (gates "1") or three (gates "3").

sttl_en1 (6 transistors, 5 sites): ENB = NAND2(Q0, QB0), EN = !ENB.

    PMOS  EN |ENB| VDD |Q0| ENB |QB0| VDD     inverter 0.84, NAND2 0.60 in parallel
    NMOS  EN |ENB| VSS |Q0| s   |QB0| ENB     inverter 0.50, NAND2 0.60 in series

sttl_en3 (20 transistors, 14 sites): dk = NAND2(Qk, QBk), EN = NAND3(d0, d1, d2), ENB = !EN,
in three diffusion rows a band:

    PMOS  VDD |QB0| d0 |Q0| VDD |Q1| d1 |QB1| VDD     (first two NAND2s)
    NMOS  d0  |QB0| s0 |Q0| VSS |Q1| s1 |QB1| d1
    PMOS  VDD |d1| EN |d0| VDD |d2| EN                 (NAND3)
    NMOS  VSS |d1| t1 |d0| t2  |d2| EN
    PMOS  VDD |QB2| d2 |Q2| VDD |EN| ENB               (third NAND2, inverter)
    NMOS  d2  |QB2| s2 |Q2| VSS |EN| ENB

NAND2s 0.60 (series NMOS), NAND3 NMOS 0.80 in series and PMOS 0.60, inverter 0.50 and 0.84.
Where an inverter meets a NAND2 the widths change and the gates stand STEP_PITCH apart
(leafrow.py). d0 and d1 join their NMOS and PMOS drains in Metal1, and d0 crosses to the
NAND3 in Metal2 over the NMOS band. d2's drains meet only through its NAND3 gate: two
GatPoly bridges under EN's strip, one to each band's drain, so that EN's row passes
between them to the inverter.
Every pin is a Metal1 box that holds a Via1 with free Metal2 above it. Every number below is
a position in um against the row template and the rule values in tech.py (Cnt.d, Cnt.e,
Gat.b, Gat.d, M1.b, M1.c1, M1.d, V1.c, M2.c, M2.c1).
"""

import klayout.db as db

from .. import template
from ..place import draw_row_frame, pin
from ..route import gate_contact, metal, via1
from ..tech import CONTACTED_PITCH
from .leafrow import BREAK_PITCH, HALF_ACTIV, STEP_PITCH, place_band

SITES = {"1": 5, "3": 14}
HALF_L = 0.065
N_BOTTOM = template.NMOS_BAND[0]                 # 0.48
P_TOP = template.PMOS_BAND[1]                    # 3.30


def _gates(x_left: float, pitches) -> list[float]:
    """Gate centres from the first device's Activ at X_LEFT and the pitches between them."""
    gates = [round(x_left + HALF_ACTIV, 3)]
    for p in pitches:
        gates.append(round(gates[-1] + p, 3))
    return gates


# sttl_en1: inverter (g0), Q0 (g1), QB0 (g2).
G1 = _gates(0.27, [STEP_PITCH, CONTACTED_PITCH])                 # 0.675, 1.215, 1.725
W1_N = [0.50, 0.60, 0.60]
W1_P = [0.84, 0.60, 0.60]

# sttl_en3: QB0 Q0 Q1 QB1 (g0..g3), break, d1 d0 d2 (g4..g6), break, QB2 Q2 EN (g7..g9).
G3 = _gates(0.135, [CONTACTED_PITCH] * 3 + [BREAK_PITCH] + [CONTACTED_PITCH] * 2
            + [BREAK_PITCH, CONTACTED_PITCH, STEP_PITCH])
W3_N = [0.60] * 4 + [0.80] * 3 + [0.60, 0.60, 0.50]
W3_P = [0.60] * 7 + [0.60, 0.60, 0.84]


def _rails(sites: int) -> dict:
    w = template.width(sites)
    return {"VDD": (0.0, template.VDD_RAIL[0], w, template.VDD_RAIL[1]),
            "VSS": (0.0, template.VSS_RAIL[0], w, template.VSS_RAIL[1])}


# Each pin's Metal1 box by gates; each holds a Via1 (V1.c round a 0.19 cut, M1.c1 at its ends).
PINS = {
    "1": {"Q0": (0.73, 1.69, 1.21, 1.90),
          "QB0": (1.73, 2.10, 2.25, 2.31),
          "EN": (0.29, 0.91, 0.55, 2.53),
          "ENB": (1.85, 1.01, 2.11, 1.45),
          **_rails(SITES["1"])},
    "3": {"Q0": (0.88, 1.66, 1.24, 1.92),
          "QB0": (0.545, 1.19, 0.86, 1.48),
          "Q1": (1.40, 1.19, 1.72, 1.48),
          "QB1": (1.70, 1.66, 2.065, 1.92),
          "Q2": (5.60, 1.19, 5.90, 1.58),
          "QB2": (5.135, 1.19, 5.42, 1.58),
          "EN": (4.175, 1.21, 4.395, 1.58),
          "ENB": (6.305, 2.10, 6.565, 2.53),
          **_rails(SITES["3"])},
}


def _gate_columns(cell, gates, w_n, w_p) -> None:
    """GatPoly from each NMOS end cap (Gat.c 0.18 past its Activ) to the PMOS one."""
    for g, wn, wp in zip(gates, w_n, w_p):
        metal(cell, "GatPoly", (g - HALF_L, round(N_BOTTOM + wn + 0.18, 3),
                                g + HALF_L, round(P_TOP - wp - 0.18, 3)))


def _supplies(cell, n_cols, p_cols) -> None:
    """Risers from the NMOS source pads at N_COLS to VSS and the PMOS ones at P_COLS to VDD."""
    for x in n_cols:
        metal(cell, "Metal1", (x - 0.13, template.VSS_RAIL[1], x + 0.13, round(N_BOTTOM + 0.07, 3)))
    for x in p_cols:
        metal(cell, "Metal1", (x - 0.13, round(P_TOP - 0.07, 3), x + 0.13, template.VDD_RAIL[0]))


def draw_en1(cell: db.Cell) -> None:
    """sttl_en1: ENB = NAND2(Q0, QB0), EN = !ENB."""
    pins = PINS["1"]
    draw_row_frame(cell, SITES["1"])
    cn = place_band(cell, "sg13_lv_nmos", W1_N, G1, bottom=N_BOTTOM)   # 0.42, 0.96, 1.47, 1.98
    cp = place_band(cell, "sg13_lv_pmos", W1_P, G1, top=P_TOP)         # 0.42, 0.93, 1.47, 1.98
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731
    _gate_columns(cell, G1, W1_N, W1_P)

    # EN: c0 of both bands joined; the strip is the pin.
    m1(*pins["EN"])

    # ENB: the lower row from g0's contact to NMOS c3, with PMOS c2 dropping onto it.
    m1(0.74, 1.19, cn[3] + 0.13, 1.45)
    gate_contact(cell, 0.82, 1.32, pad=(G1[0] - HALF_L, 1.17, 0.97, 1.47))
    m1(cp[2] - 0.08, 1.45, cp[2] + 0.08, 2.77)
    m1(*pins["ENB"])

    # Q0: g1's contact moved left of the ENB riser, on the middle row.
    gate_contact(cell, 1.08, 1.80, pad=(0.93, 1.65, G1[1] + HALF_L, 1.95))
    m1(*pins["Q0"])

    # QB0: g2's contact moved right of the ENB riser, on the upper row.
    gate_contact(cell, 1.88, 2.20, pad=(G1[2] - HALF_L, 2.05, 2.03, 2.35))
    m1(*pins["QB0"])

    _supplies(cell, [cn[1]], [cp[1], cp[3]])
    for name, box in pins.items():
        pin(cell, name, box)


def draw_en3(cell: db.Cell) -> None:
    """sttl_en3: dk = NAND2(Qk, QBk), EN = NAND3(d0, d1, d2), ENB = !EN."""
    pins = PINS["3"]
    draw_row_frame(cell, SITES["3"])
    cn = place_band(cell, "sg13_lv_nmos", W3_N, G3, bottom=N_BOTTOM)
    cp = place_band(cell, "sg13_lv_pmos", W3_P, G3, top=P_TOP)
    # cn: 0.285 0.795 1.305 1.815 2.325 | 2.835 3.345 3.855 4.365 | 4.875 5.385 5.895 6.435
    # cp: the same but c11 at 5.925 (the inverter's PMOS is the wider there).
    g = G3                                           # 0.54 1.05 1.56 2.07 3.09 3.60 4.11 5.13 5.64 6.18
    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731
    m2 = lambda *b: metal(cell, "Metal2", b)         # noqa: E731
    _gate_columns(cell, G3, W3_N, W3_P)

    # d0: NMOS c0 rises to a jog under the PMOS row and PMOS c1 drops onto it; Metal2 from
    # the NMOS c0 pad over the NMOS band to g5's contact.
    m1(cn[0] - 0.08, 1.01, cn[0] + 0.08, 2.26)
    m1(cn[0] - 0.08, 2.10, cp[1] + 0.08, 2.26)
    m1(cp[1] - 0.08, 2.26, cp[1] + 0.08, 2.77)
    via1(cell, cn[0], 0.72)
    m2(0.14, 0.62, 3.70, 0.82)
    m2(3.50, 0.62, 3.70, 1.935)
    via1(cell, g[5], 1.79)
    gate_contact(cell, g[5], 1.79, pad=(g[5] - 0.15, 1.64, g[5] + 0.15, 1.94))
    m1(3.455, 1.58, 3.745, 1.92)

    # d1: NMOS c4 rises and PMOS c3 drops onto a row that runs to g4's contact, moved left
    # of EN's PMOS row.
    m1(cn[4] - 0.08, 1.01, cn[4] + 0.08, 2.26)
    m1(cp[3] - 0.08, 2.10, 3.085, 2.26)
    m1(cp[3] - 0.08, 2.26, cp[3] + 0.08, 2.77)
    gate_contact(cell, 2.955, 2.18, pad=(2.805, 2.03, g[4] + HALF_L, 2.33))

    # Pins of the first two NAND2s: QB0 and Q1 on the lower row, Q0 and QB1 on the middle one.
    gate_contact(cell, 0.625, 1.32, pad=(g[0] - HALF_L, 1.17, 0.775, 1.47))
    gate_contact(cell, g[1], 1.80, pad=(g[1] - 0.15, 1.65, g[1] + 0.15, 1.95))
    gate_contact(cell, 1.56, 1.30, pad=(1.41, 1.15, 1.71, 1.45))
    gate_contact(cell, 1.955, 1.79, pad=(1.805, 1.64, g[3] + HALF_L, 1.94))
    for name in ("QB0", "Q0", "Q1", "QB1"):
        m1(*pins[name])

    # EN: the strip on c8 (moved left of d2's contacts), PMOS c6 on the upper row, and the
    # middle row from the strip to the inverter's gate (g9), its contact left of ENB.
    strip = (round(cn[8] - 0.13, 3), round(cn[8] + 0.03, 3))          # 4.235 .. 4.395
    m1(strip[0], 1.21, strip[1], 2.77)
    m1(cp[6] - 0.08, 2.10, strip[1], 2.26)
    m1(cp[6] - 0.08, 2.26, cp[6] + 0.08, 2.77)
    m1(*pins["EN"])
    m1(strip[0], 1.76, 6.175, 1.92)
    gate_contact(cell, 6.045, 1.84, pad=(5.895, 1.69, g[9] + HALF_L, 1.99))

    # d2: GatPoly bridges from g6 under EN's strip, one to NMOS c9 (lower) and one to
    # PMOS c10 (upper).
    for y in (1.50, 2.18):
        poly(g[6] - HALF_L, y - 0.15, 4.885, y + 0.15)
        gate_contact(cell, 4.735, y)
    m1(4.605, 1.42, cn[9] + 0.08, 1.58)
    m1(cn[9] - 0.08, 1.01, cn[9] + 0.08, 1.58)
    m1(4.605, 2.10, cp[10] + 0.08, 2.26)
    m1(cp[10] - 0.08, 2.26, cp[10] + 0.08, 2.77)

    # QB2 and Q2 on the lower row, right of d2's NMOS riser.
    gate_contact(cell, 5.215, 1.32, pad=(g[7] - HALF_L, 1.17, 5.365, 1.47))
    gate_contact(cell, 5.695, 1.32, pad=(5.545, 1.17, 5.845, 1.47))
    m1(*pins["QB2"])
    m1(*pins["Q2"])

    # ENB: c12 of both bands joined, widened to the pin above EN's row.
    m1(cn[12] - 0.08, 0.91, cn[12] + 0.08, 2.53)
    m1(*pins["ENB"])

    _supplies(cell, [cn[2], cn[5], cn[11]], [cp[0], cp[2], cp[4], cp[5], cp[7], cp[9], cp[11]])
    for name, box in pins.items():
        pin(cell, name, box)


DRAW = {"1": draw_en1, "3": draw_en3}


def check_gates(gates) -> str:
    """The gates value as drawn ("1" or "3"); a ValueError names the drawn ones otherwise."""
    if gates not in DRAW:
        raise ValueError(f"sttl_en: gates {gates!r} is not drawn; gates: {', '.join(DRAW)}")
    return gates


def draw(cell: db.Cell, gates: str) -> None:
    """Draw sttl_en over GATES gates into CELL (empty, dbu 0.001)."""
    DRAW[check_gates(gates)](cell)


class SttlEn(db.PCellDeclarationHelper):
    """The STTL completion detector; parameter gates, "1" or "3"."""

    def __init__(self):
        super().__init__()
        self.param("gates", self.TypeString, "Gates watched (1 or 3)", default="1")

    @staticmethod
    def validate(params: dict) -> None:
        """ratioweight.create_cell's check of the one free value before KLayout draws."""
        check_gates(params.get("gates"))

    def display_text_impl(self):
        return f"sttl_en{self.gates}"

    def produce_impl(self):
        draw(self.cell, str(self.gates))
