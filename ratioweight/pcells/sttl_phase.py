"""sttl_phase: the STTL gate's three evaluation events from its enable E (12 transistors).

RB = !E (one inverter) opens the reset switches first; R = E through two inverters (E -> r0,
then r0 -> R in two fingers) drives the threshold plates next; ES = R through two long-channel
inverters (R -> d0 -> ES, l = 0.50 um) is the sense enable, last. Two diffusion chains in each
band, 11 sites wide:

    PMOS  d0 |R| VDD |r0| R |r0| VDD |E| r0   RB |E| VDD |d0| ES
    NMOS  d0 |R| VSS |r0| R |r0| VSS |E| r0   RB |E| VSS |d0| ES

Gates of unequal width stand STEP apart, so that the wide Activ keeps Gat.d from the narrow
gate; the wider device's contacts hold the shared column. Between the bands R runs in Metal1
over an r0 gate to the d0 inverter's gate, r0 in Metal1 over the E gate to the R fingers
(joined in GatPoly under R), and E in GatPoly under r0 and RB to the RB inverter. d0 reaches
the ES inverter's gate in GatPoly above the PMOS row (whose Activ ends Gat.c + Gat.b under
it) and down past the left end of the rows. Every number below is a position in um against
the row template and the rule values in tech.py (Cnt.c, Cnt.d, Cnt.e, Cnt.f, Gat.b, Gat.c,
Gat.d, M1.b, M1.c1, Act.b).
"""

import klayout.db as db

from .. import template
from ..place import CELL_FET, device_regions, draw_row_frame, layer, pin
from ..route import gate_contact, metal
from ..tech import LMIN, RULES

SITES = 11

L_LONG = 0.50    # the d0 and ES inverters' channel length: the delay before the sense enable

# One device column: its gate net, NMOS and PMOS width per finger, channel length.
CHAIN_A = [("R", 0.30, 0.50, L_LONG),    # d0 = !R
           ("r0", 0.50, 0.84, LMIN),     # R = !r0, first finger
           ("r0", 0.50, 0.84, LMIN),     # R = !r0, second finger
           ("E", 0.30, 0.50, LMIN)]      # r0 = !E
CHAIN_B = [("E", 0.50, 0.84, LMIN),      # RB = !E
           ("d0", 0.30, 0.50, L_LONG)]   # ES = !d0

CONT = RULES["Cnt.a"]
# Extra gate pitch where the width changes: the wide Activ ends Gat.d from the narrow gate.
STEP = round(RULES["Gat.d"] + RULES["Cnt.c"] - RULES["Cnt.f"], 3)            # 0.03


def half_activ(l: float) -> float:
    """Gate centre to the Activ end of a device with its end contact (0.405 at l = 0.13)."""
    return round(RULES["Cnt.c"] + CONT + RULES["Cnt.f"] + l / 2, 3)


def contact_offset(l: float) -> float:
    """Gate centre to the centre of its end contact column (0.255 at l = 0.13)."""
    return round(l / 2 + RULES["Cnt.f"] + CONT / 2, 3)


def gate_centres(chain, x_left: float) -> list[float]:
    """Gate centres of one chain whose Activ starts at X_LEFT; neighbours share a contact."""
    gates = [round(x_left + half_activ(chain[0][3]), 3)]
    for left, right in zip(chain, chain[1:]):
        pitch = contact_offset(left[3]) + contact_offset(right[3])
        if left[1] != right[1]:
            pitch += STEP
        gates.append(round(gates[-1] + pitch, 3))
    return gates


def chain_end(chain, gates) -> float:
    """Right end of a chain's Activ."""
    return round(gates[-1] + half_activ(chain[-1][3]), 3)


# Rows: NMOS Activ from the band's bottom; PMOS Activ up to P_TOP, which leaves GatPoly's
# end caps (Gat.c) Gat.b under the d0 line, which keeps Gat.d from the well tap's Activ.
N_BOTTOM = template.NMOS_BAND[0]                                              # 0.48
D0_LINE = (round(template.WELL_TAP[0] - RULES["Gat.d"] - RULES["Gat.a"], 3),
           round(template.WELL_TAP[0] - RULES["Gat.d"], 3))                   # 3.43 .. 3.56
P_TOP = round(D0_LINE[0] - RULES["Gat.b"] - RULES["Gat.c"], 3)                # 3.07

# Chain A starts where the d0 line passes its left end: Gat.b from the cell edge, Gat.a
# wide, Gat.d from the Activ. Chain B starts Act.b after chain A.
D0_DOWN = (RULES["Gat.b"], round(RULES["Gat.b"] + RULES["Gat.a"], 3))         # 0.18 .. 0.31
X_A = round(D0_DOWN[1] + RULES["Gat.d"], 3)                                   # 0.38
G_A = gate_centres(CHAIN_A, X_A)                                              # 0.97 1.695 2.205 2.745
X_B = round(chain_end(CHAIN_A, G_A) + RULES["Act.b"], 3)                      # 3.36
G_B = gate_centres(CHAIN_B, X_B)                                              # 3.765 4.49
G = G_A + G_B
RIGHT_END = chain_end(CHAIN_B, G_B)                                           # 5.08

# Contact columns: d0, R, r0 (chain A), RB, ES (chain B), and the sources (VSS and VDD).
C_D0 = round(G_A[0] - contact_offset(L_LONG), 3)                              # 0.53
C_SOURCE = [round(G_A[1] - contact_offset(LMIN), 3),                          # 1.44
            round(G_A[2] + contact_offset(LMIN), 3),                          # 2.46
            round(G_B[0] + contact_offset(LMIN), 3)]                          # 4.02
C_R = round(G_A[1] + contact_offset(LMIN), 3)                                 # 1.95
C_R0 = round(G_A[3] + contact_offset(LMIN), 3)                                # 3.00
C_RB = round(G_B[0] - contact_offset(LMIN), 3)                                # 3.51
C_ES = round(G_B[1] + contact_offset(L_LONG), 3)                              # 4.93

# Source/drain Metal1 of the wide (0.50 / 0.84) and narrow (0.30 / 0.50) devices.
PAD = 0.13                                                   # half width of a contact column's Metal1
N_PAD_BOTTOM = round(N_BOTTOM + 0.07, 3)                                      # 0.55
N_PAD_TOP = {0.50: round(N_BOTTOM + 0.50 - 0.07, 3), 0.30: round(N_BOTTOM + 0.30 - 0.07, 3)}   # 0.91, 0.71
P_PAD_TOP = round(P_TOP - 0.07, 3)                                            # 3.00
P_PAD_BOTTOM = {0.84: round(P_TOP - 0.84 + 0.07, 3), 0.50: round(P_TOP - 0.50 + 0.07, 3)}      # 2.30, 2.64
LINE = 0.08                                                  # half width of a Metal1 line

# Gate contacts between the bands (x, y): R on the d0 inverter's gate, r0 on the R fingers'
# bar, E beside the r0 inverter's gate, d0 left of chain A. Each keeps Cnt.e from the Activ
# and its pads keep M1.b and Gat.b from their neighbours.
R_CONT = (1.00, 1.68)
R0_CONT = (2.34, 1.26)
E_CONT = (2.62, 1.95)
D0_CONT = (0.38, 2.10)

# Pins, each holding a Via1 landing (V1.c1 on two sides) at the access points ACCESS, on the
# 0.42 um tracks at x = 0.48 k. RB and ES widen their drain columns into the space between the
# bands, M1.b clear of the source columns' pads.
E_PIN = (round(C_R + LINE + RULES["M1.b"], 3), 1.57, round(C_R0 - LINE - RULES["M1.b"], 3), 2.08)
R_PIN = (round(R_CONT[0] - CONT / 2 - RULES["M1.c1"], 3), 1.575, round(C_R + LINE, 3), 1.785)
RB_PIN = (round(C_RB - PAD, 3), 1.115, 3.95, 2.12)
ES_PIN = (4.69, 1.115, round(C_ES + PAD, 3), 2.245)
ACCESS = {"E": [(2.40, 1.68)], "R": [(1.44, 1.68)], "RB": [(3.84, 1.26), (3.84, 1.68)],
          "ES": [(4.80, 1.26), (4.80, 1.68), (4.80, 2.10)]}
PINS = {"E": E_PIN, "RB": RB_PIN, "R": R_PIN, "ES": ES_PIN,
        "VDD": (0, template.VDD_RAIL[0], template.width(SITES), template.VDD_RAIL[1]),
        "VSS": (0, template.VSS_RAIL[0], template.width(SITES), template.VSS_RAIL[1])}


def place_device(cell: db.Cell, device: str, w: float, l: float, gate_x: float, y_bottom: float) -> db.DBox:
    """Copy DEVICE (w, l) from the cache into CELL, its gate centred on GATE_X, Activ from Y_BOTTOM."""
    regions = device_regions(device, dict(CELL_FET, w=w, l=l), ("Activ", "GatPoly", "Cont", "Metal1"))
    activ = regions["Activ"].bbox()
    if activ.empty():
        raise RuntimeError(f"{device} w={w} l={l}: the device has no Activ")
    dbu = cell.layout().dbu
    x_left = round((gate_x - half_activ(l)) / dbu)
    shift = db.Trans(x_left - activ.left, round(y_bottom / dbu) - activ.bottom)
    for name, reg in regions.items():
        cell.shapes(layer(cell.layout(), name)).insert(reg.transformed(shift))
    moved = activ.transformed(shift)
    return db.DBox(moved.left * dbu, moved.bottom * dbu, moved.right * dbu, moved.top * dbu)


def place_band(cell: db.Cell, device: str, chain, gates, nmos: bool) -> None:
    """One chain in one band; where widths differ, the narrower device's shared contacts go."""
    boxes = []
    for (_, w_n, w_p, l), g in zip(chain, gates):
        w = w_n if nmos else w_p
        y = N_BOTTOM if nmos else round(P_TOP - w, 3)
        boxes.append(place_device(cell, device, w, l, g, y))
    cont = cell.shapes(layer(cell.layout(), "Cont"))
    dbu = cell.layout().dbu
    for i in range(len(chain) - 1):
        if chain[i][1] == chain[i + 1][1]:
            continue
        narrow = i if chain[i][1] < chain[i + 1][1] else i + 1
        l = chain[narrow][3]
        x = gates[narrow] + contact_offset(l) if narrow == i else gates[narrow] - contact_offset(l)
        lo, hi = round((x - CONT / 2) / dbu), round((x + CONT / 2) / dbu)
        act = boxes[narrow]
        area = db.Box(lo, round(act.bottom / dbu), hi, round(act.top / dbu))
        doomed = [s for s in cont.each_overlapping(area) if s.bbox().left == lo and s.bbox().right == hi]
        if not doomed:
            raise RuntimeError(f"{device}: no contact of the device at {gates[narrow]} in its column at {x:.3f}")
        for shape in doomed:
            cont.erase(shape)


def draw(cell: db.Cell) -> None:
    """Draw sttl_phase into CELL (empty, dbu 0.001)."""
    w = draw_row_frame(cell, SITES)
    if RIGHT_END + RULES["Act.b"] / 2 > w:
        raise RuntimeError(f"sttl_phase: the rows end at {RIGHT_END} um, past {w} um less Act.b/2")
    for chain, gates in ((CHAIN_A, G_A), (CHAIN_B, G_B)):
        place_band(cell, "sg13_lv_nmos", chain, gates, nmos=True)
        place_band(cell, "sg13_lv_pmos", chain, gates, nmos=False)

    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731

    # Whole gate columns: each device's NMOS and PMOS gates joined from end cap to end cap.
    for (_, w_n, w_p, l), g in zip(CHAIN_A + CHAIN_B, G):
        poly(round(g - l / 2, 3), round(N_BOTTOM + w_n + RULES["Gat.c"], 3),
             round(g + l / 2, 3), round(P_TOP - w_p - RULES["Gat.c"], 3))

    # Supplies: the shared source columns to the rails.
    for c in C_SOURCE:
        m1(c - PAD, template.VSS_RAIL[1], c + PAD, N_PAD_BOTTOM)
        m1(c - PAD, P_PAD_TOP, c + PAD, template.VDD_RAIL[0])

    # d0: the d0 inverter's drains (left end of chain A) joined; a contact left of the column
    # takes d0 into GatPoly, up past the left end, along the D0_LINE over the PMOS row and
    # down onto the ES inverter's gate.
    m1(C_D0 - PAD, N_PAD_BOTTOM, C_D0 + PAD, P_PAD_TOP)
    x, y = D0_CONT
    gate_contact(cell, x, y, pad=(round(x - 0.15, 3), round(y - 0.15, 3), round(x + 0.15, 3), round(y + 0.15, 3)))
    m1(round(x - CONT / 2 - RULES["M1.c1"], 3), round(y - CONT / 2, 3), C_D0, round(y + CONT / 2, 3))
    poly(D0_DOWN[0], round(y - 0.15, 3), D0_DOWN[1], D0_LINE[1])
    poly(D0_DOWN[0], D0_LINE[0], round(G_B[1] + L_LONG / 2, 3), D0_LINE[1])
    poly(round(G_B[1] - L_LONG / 2, 3), round(P_TOP + RULES["Gat.c"], 3),
         round(G_B[1] + L_LONG / 2, 3), D0_LINE[1])

    # R: the finger drains joined (the R column), then along the pin row over the first r0
    # gate to a contact on the d0 inverter's gate.
    m1(C_R - LINE, N_PAD_TOP[0.50], C_R + LINE, P_PAD_BOTTOM[0.84])
    gate_contact(cell, *R_CONT, pad=(G_A[0] - L_LONG / 2, R_CONT[1] - 0.15, G_A[0] + L_LONG / 2, R_CONT[1] + 0.15))
    m1(*R_PIN)

    # r0: the r0 inverter's drains (right end of chain A) joined, then over the E gate to a
    # contact on the bar that joins both R fingers' gates under the R column.
    m1(C_R0 - LINE, N_PAD_TOP[0.30], C_R0 + LINE, P_PAD_BOTTOM[0.50])
    x, y = R0_CONT
    poly(round(G_A[1] - LMIN / 2, 3), round(y - 0.15, 3), round(x + 0.15, 3), round(y + 0.15, 3))
    gate_contact(cell, x, y, pad=(round(x - 0.15, 3), round(y - 0.15, 3), round(x + 0.15, 3), round(y + 0.15, 3)))
    m1(round(x - CONT / 2 - RULES["M1.c1"], 3), round(y - CONT / 2, 3), C_R0 + LINE, round(y + CONT / 2, 3))

    # E: a contact beside the r0 inverter's gate (the pin), and a GatPoly bar under the r0 and
    # RB columns to the RB inverter's gate.
    x, y = E_CONT
    gate_contact(cell, x, y, pad=(round(x - 0.15, 3), round(y - 0.15, 3), round(G_A[3] + LMIN / 2, 3), round(y + 0.15, 3)))
    poly(round(G_A[3] - LMIN / 2, 3), round(y - 0.065, 3), round(G_B[0] + LMIN / 2, 3), round(y + 0.065, 3))
    m1(*E_PIN)

    # RB and ES: their drains joined by 0.26 um columns, widened to the pins.
    m1(C_RB - PAD, N_PAD_BOTTOM, C_RB + PAD, P_PAD_TOP)
    m1(*RB_PIN)
    m1(C_ES - PAD, N_PAD_BOTTOM, C_ES + PAD, P_PAD_TOP)
    m1(*ES_PIN)

    for name, box in PINS.items():
        pin(cell, name, box)


class SttlPhase(db.PCellDeclarationHelper):
    """sttl_phase: RB = !E, R = E delayed, ES = R delayed further (the STTL gate's events)."""

    def display_text_impl(self):
        return "sttl_phase"

    def produce_impl(self):
        draw(self.cell)
