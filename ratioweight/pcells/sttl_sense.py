"""sttl_sense: the sense amplifier of the self-timed threshold logic gate, as in "A Compact
(m,n) Parallel Counter Circuit Based on Self-Timed Threshold Logic" (Celinski et al.),
section 3 and Fig. 2, with PMOS reset switches on its summing inputs (architecture section 6).

One row of the template, 50 sites. Left to right, with the cell's vertical axis at x = 12.00:

    PMOS  QB |MQBp| VDD |M1 x8| |M8 x8| VDD |MR1| I1 : I2 |MR2| VDD |M9 x8| |M2 x8| VDD |MQp| Q
    NMOS  QB |MQBn| VSS |M3 x2| VSS |M12| cs |M10 x8| cs |M11 : x8| cs  VSS |M5|M7|M6| VSS |M4 x2| VSS |MQn| Q

The PMOS row is mirror-symmetric about the axis: M1 M8 | M9 M2 side by side, the diode loads
inside, MR1 and MR2 on the axis, their Activ up to the band's top. M3 and M4 are mirror images
about the axis at the two ends, each next to the output inverter that its drain drives; M10 and
M11 sit side by side in one diffusion strip, sharing cs, their centre 1.23 um left of the axis
(M12 on their left), so that the axis falls on M11's second finger. The discharge and
equaliser devices (M5, M7, M6) share one gate contact at the right end.
SA and SB each join their local half on Metal1 (M3's or M4's drain, the inverter's gate, the
mirror's first drains) and cross the cell on a Metal2 track over the PMOS row to a Metal2
riser down to the far latch gate; the tracks lie M2.b + 0.2 um apart to halve their coupling.
n8 and n9 are Metal1 rows between the bands; n9's first drain, under I1's path to MR1, joins
its second on Metal2. cs is Metal2 over the pair. I2 and RB are at the axis; I1 steps from MR1
to a riser 0.87 um left of it and on to its contact on M10's last finger. E is at the right end
and EB over M12. Each finger is a device from Magic's cache (ratioweight.dev) at its own width
and length.

reset = "both" draws MR1 and MR2; "i2" leaves MR1 out (I1 is then reset elsewhere) and keeps
the I1 pin. Every number below is a position in um against the row template (template.py)
and the rule values in tech.py.
"""

import klayout.db as db

from .. import template
from ..place import CELL_FET, DEVICE_LAYERS, device_regions, draw_row_frame, layer, pin
from ..route import gate_contact, metal, via1
from ..tech import RULES

RESETS = ("both", "i2")
SITES = 50
W = template.width(SITES)                        # 24.00
AXIS = round(W / 2, 3)                           # 12.00

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Device sizes (um): per finger width, length. Totals as the circuit: M10/M11 6.0, M8/M9/M1/M2
# 8.0, M3/M4 1.0; the NMOS band holds 0.96 um of Activ, the PMOS band 1.24 um.
PAIR = (0.75, 0.50)          # M10, M11: 8 fingers each
TAIL = (0.30, 0.60)          # M12
LOAD = (1.00, 0.25)          # M8, M9, M1, M2: 8 fingers each
LATCH = (0.50, 0.50)         # M3, M4: 2 fingers each
DISCHARGE = (0.30, 0.13)     # M5, M6
EQUALISER = (0.50, 0.13)     # M7
INV_N = (0.50, 0.13)         # MQBn, MQn
INV_P = (0.84, 0.13)         # MQBp, MQp
RESET = (0.60, 0.13)         # MR1, MR2
FINGERS = 8

CONT = RULES["Cnt.a"]                                        # 0.16
END = round(CONT / 2 + RULES["Cnt.c"], 3)                    # 0.15, Activ past a contact's centre
GAT_D = RULES["Gat.d"]                                       # 0.07


def pitch(l: float) -> float:
    """Contact-to-contact pitch of one gate of length l in a shared diffusion strip."""
    return round(CONT + 2 * RULES["Cnt.f"] + l, 3)


# ---------------------------------------------------------------- columns (x of contact centres)

# PMOS, left half; the right half is its mirror image about AXIS.
P_GAP = 0.23                                     # Activ gap on the axis (I1 | I2), Act.b and RB's via
P_LEFT = round(AXIS - P_GAP / 2 - (2 * END + pitch(INV_P[1]) + 2 * FINGERS * pitch(LOAD[1])
                                    + pitch(RESET[1])), 3)          # 0.485, Activ left end
QB_P = round(P_LEFT + END, 3)                    # 0.635, MQBp drain
Q0 = round(QB_P + pitch(INV_P[1]), 3)            # 1.145, first VDD column of the strip
Q = [round(Q0 + j * pitch(LOAD[1]), 3) for j in range(2 * FINGERS + 1)]   # q0 .. q16
I1_COL = round(Q[-1] + pitch(RESET[1]), 3)       # 11.735, MR1 drain


def mirror(x: float) -> float:
    return round(W - x, 3)


def gate_between(a: float, b: float) -> float:
    return round((a + b) / 2, 3)


# NMOS: one strip QB .. cs (MQBn, M3, M12, M10, M11), a gap, and the right group; both ends'
# Activ N_MARGIN inside the cell edges, so that M3 and M4 are mirror images about AXIS.
N_LEFT_LEN = round(2 * END + pitch(INV_N[1]) + 2 * pitch(LATCH[1]) + pitch(TAIL[1])
                   + 2 * FINGERS * pitch(PAIR[1]), 3)                             # 17.63
N_RIGHT_LEN = round(2 * END + pitch(DISCHARGE[1]) + pitch(EQUALISER[1]) + pitch(DISCHARGE[1])
                    + 2 * pitch(LATCH[1]) + pitch(INV_N[1]), 3)                   # 4.10
N_MARGIN = 0.33          # the strip and the right group then lie 1.61 um apart (Act.b 0.21)
C0 = round(N_MARGIN + END, 3)                    # 0.48, MQBn drain (QB)
C1 = round(C0 + pitch(INV_N[1]), 3)              # 0.99, VSS
C2 = round(C1 + pitch(LATCH[1]), 3)              # 1.87, SA (M3 drains)
C3 = round(C2 + pitch(LATCH[1]), 3)              # 2.75, VSS (M3, M12)
M1C = round(C3 + pitch(TAIL[1]), 3)              # 3.73, cs: M12 drain, first M10 source
PAIR_COLS = [round(M1C + j * pitch(PAIR[1]), 3) for j in range(2 * FINGERS + 1)]
R6 = mirror(C0)                                  # 23.52, MQn drain (Q)
R5 = mirror(C1)                                  # 23.01
R4 = mirror(C2)                                  # 22.13, SB (M4 drains)
R3 = mirror(C3)                                  # 21.25, VSS (M4, M6)
R2 = round(R3 - pitch(DISCHARGE[1]), 3)          # 20.74, SB (M6, M7)
R1 = round(R2 - pitch(EQUALISER[1]), 3)          # 20.23, SA (M7, M5)
R0 = round(R1 - pitch(DISCHARGE[1]), 3)          # 19.72, VSS (M5)

# Heights: the pair sits on the band's floor; M12, the latch groups and the inverters are
# centred on the pair's upper contact row so that the shared columns' contacts coincide.
N_FLOOR = template.NMOS_BAND[0]                  # 0.48
N_ROW = round(N_FLOOR + PAIR[0] / 2 + 0.17, 3)   # 1.025, contact row shared with M12 and the ends
P_TOP = template.PMOS_BAND[1]                    # 3.30
P_UPPER = round(P_TOP - LOAD[0] / 2 + 0.34, 3)   # 3.14, the loads' upper contact row, MR's source
RESET_CENTRE = round(P_TOP - RESET[0] / 2, 3)     # 3.00, MR1 and MR2 up to the band's top

# ---------------------------------------------------------------- wiring coordinates

ROW_Y = (2.00, 2.16)             # Metal1 rows between the bands: n8, n9, PMOS gate contacts, RB
GATE_TOP_Y = (1.37, 1.53)        # gate contacts over the pair (I1, I2), Cnt.e above its Activ
GATE_LOW_Y = (0.40, 0.56)        # gate contacts under the end groups (M3, M4, E), M1.b off VSS
LOCAL_Y = (1.60, 1.76)           # Metal1 of SA at the left end, SB at the right end
JOIN_Y = (1.95, 2.11)            # Metal1 from there to the mirror's second drain
POLY_BAR_P = (3.37, 3.56)        # GatPoly joining the loads' gates over the PMOS, Gat.d both ways
POLY_BAR_PAIR = (0.22, 0.41)     # GatPoly joining the pair's gates under their Activ
POLY_BAR_END = (0.33, 0.63)      # GatPoly joining M3, M4 and M5/M7/M6 gates under their Activ
RB_BAR_Y = (2.10, 2.23)          # GatPoly joining MR1 and MR2 under the PMOS row

CS_Y = 0.70                      # Metal2 track of cs, over the pair's contacts
SA_Y = 2.55                      # Metal2 track of SA, over the PMOS drains
SB_Y = 3.16                      # Metal2 track of SB, M2.b + 0.2 um above SA's (less coupling)
SA_LINK_Y = 1.93                 # Metal2 from the right group's SA drain to SA's riser
M2_HALF = RULES["M2.a"] / 2      # 0.10
V1_END = 0.05                    # Metal1 and Metal2 end caps round a Via1 (V1.c1, M2.c1)
V1_SIDE = 0.01                   # their side enclosure (V1.c)

QB_X = (0.255, 0.465)            # QB riser, 0.21 wide for a Via1 landing
SA_BOX_X = (1.745, 1.905)        # joins C2 to q1 (M1's first drain)
SB_RISER_X = (1.33, 1.53)        # Metal2: SB from its track down to M3's gate contact
SA_RISER_X = (mirror(1.53), mirror(1.33))        # Metal2: SA down to M4's gate contact
SB_CONT_X = gate_between(C1, C2)                 # 1.43, M3a's gate contact, under the strip
SA_CONT_X = mirror(SB_CONT_X)                    # 22.57, M4a's
I1_SW_X = (round(I1_COL - 0.11, 3), round(I1_COL + 0.10, 3))       # 11.625 .. 11.835, from MR1
I2_X = (round(mirror(I1_COL) - 0.125, 3), round(mirror(I1_COL) + 0.085, 3))   # 12.14 .. 12.35
# n9's first drain lies under I1's path from MR1 to M10's gate: it joins n9's second drain on a
# Metal2 hop (1.155 .. 1.365), clear of cs by more than M2.b and under the pins' Via1 landings.
N9_HOP = PAIR_COLS[FINGERS + 1]                  # 11.65
HOP_Y = 1.26
# I1's riser down to M10's last gate, 0.21 wide for a landing: midway between M8's last drain
# column (0.13 half width) and the hop's Via1 landing, more than M1.b from both.
I1_MID = round((Q[2 * FINGERS - 1] + 0.13 + N9_HOP - RULES["V1.a"] / 2 - V1_SIDE) / 2, 3)
I1_X = (round(I1_MID - 0.105, 3), round(I1_MID + 0.105, 3))       # 11.03 .. 11.24
M12_GATE = gate_between(C3, M1C)                 # 3.24

# Pins (um): each holds a Via1 landing (0.19 um cut, V1.c round it) with no Metal2 of the cell
# within M2.b of a landing pad over it.
PINS = {
    "I1": (I1_X[0], GATE_TOP_Y[0], I1_X[1], ROW_Y[1]),
    "I2": (I2_X[0], 1.60, I2_X[1], 2.40),
    "E": (20.08, 0.40, 20.89, 0.61),
    "EB": (round(M12_GATE - 0.145, 3), 1.28, round(M12_GATE + 0.145, 3), 1.65),
    "RB": (12.53, 1.935, 12.74, 2.40),
    "Q": (mirror(QB_X[1]), 1.00, mirror(QB_X[0]), 2.20),
    "QB": (QB_X[0], 1.00, QB_X[1], 2.20),
}
PORTS = ("I1", "I2", "E", "EB", "RB", "Q", "QB", "VDD", "VSS")


# ---------------------------------------------------------------- devices

class Strip:
    """Devices of one band drawn into Regions, then trimmed where a narrow gate meets a wider
    neighbour's diffusion (Gat.d) and stripped of contacts left without Cnt.c round them."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.dbu = cell.layout().dbu
        self.regions = {name: db.Region() for name in DEVICE_LAYERS}
        self.gates = []          # (gate box, Activ y range) of every finger, dbu

    def _um(self, v: float) -> int:
        return round(v / self.dbu)

    def fet(self, device: str, size: tuple, x_left: float, y_centre: float,
            drop_contacts_at: tuple = ()) -> None:
        """One finger of DEVICE (w, l) with its Activ's left end at x_left, centred at y_centre.
        drop_contacts_at: x of a column whose contacts another device draws there."""
        w, l = size
        regions = device_regions(device, dict(CELL_FET, w=w, l=l), DEVICE_LAYERS)
        activ = regions["Activ"].bbox()
        shift = db.Trans(self._um(x_left) - activ.left,
                         self._um(y_centre) - (activ.bottom + activ.top) // 2)
        placed = {name: reg.transformed(shift) for name, reg in regions.items()}
        for x in drop_contacts_at:
            column = db.Region(db.Box(self._um(x) - 100, -10**6, self._um(x) + 100, 10**6))
            placed["Cont"] -= placed["Cont"] & column
        box = placed["Activ"].bbox()
        gate = (placed["GatPoly"] & placed["Activ"]).bbox()
        self.gates.append((gate, (box.bottom, box.top)))
        for name, reg in placed.items():
            self.regions[name] += reg

    def chain(self, device: str, x_first: float, y_centre: float, sizes: list,
              drop: dict | None = None) -> list:
        """Devices of SIZES in one diffusion row from the column at x_first; returns the
        columns' x. drop maps a device's index to the columns whose contacts it leaves out."""
        cols = [x_first]
        for k, size in enumerate(sizes):
            self.fet(device, size, round(cols[-1] - END, 3), y_centre, (drop or {}).get(k, ()))
            cols.append(round(cols[-1] + pitch(size[1]), 3))
        return cols

    def cut(self, name: str, box) -> None:
        """Remove a box (um) from one layer of the strip before it is inserted."""
        self.regions[name] -= db.Region(db.Box(*(self._um(v) for v in box)))

    def finish(self) -> None:
        """Trim, check contacts and insert the shapes."""
        d = self._um(GAT_D)
        trim = db.Region()
        for gate, (y0, y1) in self.gates:
            around = db.Box(gate.left - d, -10**7, gate.right + d, 10**7)
            inside = db.Box(gate.left - d, y0, gate.right + d, y1)
            trim += db.Region(around) - db.Region(inside)
        activ = (self.regions["Activ"] - trim).merged()
        enclosure = self._um(RULES["Cnt.c"])
        kept = db.Region()
        for cont in self.regions["Cont"].merged().each():
            if (db.Region(cont).sized(enclosure) - activ).is_empty():
                kept.insert(cont)
        self.regions["Activ"] = activ
        self.regions["Cont"] = kept
        layout = self.cell.layout()
        for name, reg in self.regions.items():
            self.cell.shapes(layer(layout, name)).insert(reg.merged())


def place_devices(cell: db.Cell, reset: str) -> None:
    """Every transistor of the cell, with the trims of their shared columns."""
    nmos, pmos = Strip(cell), Strip(cell)

    # NMOS strip: MQBn, M3 x2, M12, M10 x8, M11 x8. The pair sits on the band's floor.
    nmos.chain(NMOS, C0, N_ROW, [INV_N, LATCH, LATCH])
    nmos.chain(NMOS, C3, N_ROW, [TAIL])
    pair_centre = round(N_FLOOR + PAIR[0] / 2, 3)
    nmos.chain(NMOS, M1C, pair_centre, [PAIR] * (2 * FINGERS))
    # Right group: M5, M7, M6, M4 x2, MQn.
    nmos.chain(NMOS, R0, N_ROW, [DISCHARGE, EQUALISER, DISCHARGE, LATCH, LATCH, INV_N])

    # PMOS: MQBp, M1 x8, M8 x8 (and MR1) on the left; the mirror image on the right.
    p_centre = round(P_TOP - LOAD[0] / 2, 3)
    inv_centre = round(P_TOP - INV_P[0] / 2, 3)
    pmos.fet(PMOS, INV_P, round(QB_P - END, 3), inv_centre, drop_contacts_at=(Q0,))
    pmos.chain(PMOS, Q0, p_centre, [LOAD] * (2 * FINGERS))
    right = [mirror(x) for x in Q][::-1]                    # s16 .. s0, left to right
    pmos.chain(PMOS, right[0], p_centre, [LOAD] * (2 * FINGERS))
    pmos.fet(PMOS, INV_P, round(mirror(Q0) - END, 3), inv_centre, drop_contacts_at=(mirror(Q0),))
    # A switch's source column is a load's: the load's upper contact serves both, the switch's
    # own (at RESET_CENTRE) is left out.
    shared = [mirror(Q[-1])]
    if reset == "both":
        pmos.fet(PMOS, RESET, round(Q[-1] - END, 3), RESET_CENTRE, drop_contacts_at=(Q[-1],))
        shared.append(Q[-1])
    pmos.fet(PMOS, RESET, round(mirror(I1_COL) - END, 3), RESET_CENTRE,
             drop_contacts_at=(mirror(Q[-1]),))
    # The loads' pads in a column shared with a switch keep only the upper contact row.
    for x in shared:
        pmos.cut("Metal1", (x - 0.2, template.PMOS_BAND[0], x + 0.2,
                            round(P_UPPER - CONT / 2 - 0.01, 3)))

    nmos.finish()
    pmos.finish()


# ---------------------------------------------------------------- wiring

def via_stack(cell, x: float, y: float, horizontal: bool = True) -> None:
    """A Via1 at (x, y) with its Metal1 landing, the end caps along x (or along y)."""
    h = RULES["V1.a"] / 2
    ex, ey = (h + V1_END, h + V1_SIDE) if horizontal else (h + V1_SIDE, h + V1_END)
    via1(cell, x, y)
    metal(cell, "Metal1", (x - ex, y - ey, x + ex, y + ey))


def draw(cell: db.Cell, reset: str) -> None:
    """Draw sttl_sense with reset switches RESET ("both" or "i2") into CELL (empty, dbu 0.001)."""
    if reset not in RESETS:
        raise ValueError(f"sttl_sense: reset '{reset}' is not drawn; resets: {', '.join(RESETS)}")
    draw_row_frame(cell, SITES)
    place_devices(cell, reset)

    poly = lambda *b: metal(cell, "GatPoly", b)      # noqa: E731
    m1 = lambda *b: metal(cell, "Metal1", b)         # noqa: E731
    m2 = lambda *b: metal(cell, "Metal2", b)         # noqa: E731
    vss_top = template.VSS_RAIL[1]
    vdd_bottom = template.VDD_RAIL[0]
    half_l = {l: round(l / 2, 3) for _, l in (PAIR, LOAD, LATCH, DISCHARGE, INV_N, RESET)}
    n_end_bottom = round(N_ROW - LATCH[0] / 2, 3)    # 0.775, end groups' Activ bottom
    n_end_pad = (round(N_ROW - 0.18, 3), round(N_ROW + 0.18, 3))   # 0.845 .. 1.205
    pair_pad_top = round(N_FLOOR + PAIR[0] - 0.07, 3)               # 1.16
    p_pad = (round(P_TOP - LOAD[0] + 0.07, 3), round(P_TOP - 0.07, 3))   # 2.37 .. 3.23

    # --- supplies: VSS columns to the rail, VDD columns to the rail.
    for x in (C1, C3, R0, R3, R5):
        m1(x - 0.08, vss_top - 0.1, x + 0.08, N_ROW)
    for j in range(0, 2 * FINGERS + 1, 2):
        for x in (Q[j], mirror(Q[j])):
            m1(x - 0.13, p_pad[1] - 0.01, x + 0.13, vdd_bottom + 0.1)

    # --- pair gates: one bar under M10's fingers (I1), one under M11's (I2); contacts over the
    # Activ on M10's last finger and on M11's second, the one under the axis.
    hp = half_l[PAIR[1]]
    m10 = [gate_between(PAIR_COLS[j], PAIR_COLS[j + 1]) for j in range(FINGERS)]
    m11 = [gate_between(PAIR_COLS[j], PAIR_COLS[j + 1]) for j in range(FINGERS, 2 * FINGERS)]
    for gates in (m10, m11):
        poly(gates[0] - hp, POLY_BAR_PAIR[0], gates[-1] + hp, POLY_BAR_PAIR[1])
    for x in (m10[-1], m11[1]):
        poly(x - hp, N_FLOOR + PAIR[0], x + hp, 1.60)
        gate_contact(cell, x, sum(GATE_TOP_Y) / 2, pad=(x - hp, 1.30, x + hp, 1.60))

    # --- cs: Metal2 over the pair's sources.
    cs_cols = PAIR_COLS[0::2]
    m2(cs_cols[0] - 0.095 - V1_END, CS_Y - M2_HALF, cs_cols[-1] + 0.095 + V1_END, CS_Y + M2_HALF)
    for x in cs_cols:
        via1(cell, x, CS_Y)

    # --- n8, n9: the pair's drains up to a Metal1 row, the loads' drains down to it, and the
    # loads' gates: joined by a bar over the PMOS, contacted on the row.
    n8_drains = PAIR_COLS[1:FINGERS:2]
    n9_drains = PAIR_COLS[FINGERS + 3::2]          # and N9_HOP, joined to the first on Metal2
    m8_drains = Q[FINGERS + 1::2]
    m9_drains = [mirror(x) for x in m8_drains]
    m8_gates = [round(Q[j] + pitch(LOAD[1]) / 2, 3) for j in range(FINGERS, 2 * FINGERS)]
    m9_gates = [mirror(x) for x in m8_gates]
    m1_gates = [round(Q[j] + pitch(LOAD[1]) / 2, 3) for j in range(FINGERS)]
    hl = half_l[LOAD[1]]
    for drains, loads, gates in ((n8_drains, m8_drains, m8_gates), (n9_drains, m9_drains, m9_gates)):
        # The fingers next to the axis keep clear of I1 and RB: no contact on the row.
        contacted = [x for x in gates if abs(x - AXIS) >= 1.2]
        lo = min(min(drains + loads) - 0.08, min(contacted) - 0.13)
        hi = max(max(drains + loads) + 0.08, max(contacted) + 0.13)
        m1(round(lo, 3), ROW_Y[0], round(hi, 3), ROW_Y[1])
        for x in drains:
            m1(x - 0.08, pair_pad_top - 0.01, x + 0.08, ROW_Y[0])
        for x in loads:
            m1(x - 0.13, ROW_Y[1], x + 0.13, p_pad[0] + 0.01)
        for x in contacted:
            gate_contact(cell, x, sum(ROW_Y) / 2, pad=(x - 0.15, 1.93, x + 0.15, 2.23))
    m1(N9_HOP - 0.08, pair_pad_top - 0.01, N9_HOP + 0.08, HOP_Y)
    for x in (N9_HOP, n9_drains[0]):
        via_stack(cell, x, HOP_Y, horizontal=False)
    m2(N9_HOP - 0.095 - V1_END, HOP_Y - 0.095 - V1_SIDE, n9_drains[0] + 0.095 + V1_END,
       HOP_Y + 0.095 + V1_SIDE)
    for gates in (m1_gates + m8_gates, [mirror(x) for x in m8_gates + m1_gates]):
        gates = sorted(gates)
        poly(gates[0] - hl, POLY_BAR_P[0], gates[-1] + hl, POLY_BAR_P[1])

    # --- I1, I2: Metal1 from the reset switches' drains down to the pair's gate contacts. I1
    # steps left on ROW_Y, over the hop, to its riser; I2 comes straight down.
    m1(round(m10[-1] - 0.13, 3), GATE_TOP_Y[0], I1_X[1], GATE_TOP_Y[1])
    m1(I1_X[0], GATE_TOP_Y[0], I1_X[1], ROW_Y[1])
    if reset == "both":
        m1(I1_X[0], ROW_Y[0], I1_SW_X[1], ROW_Y[1])
        m1(I1_SW_X[0], ROW_Y[0], I1_SW_X[1], p_pad[1] - 0.01)
    m1(I2_X[0], GATE_TOP_Y[0], I2_X[1], p_pad[1] - 0.01)
    m1(round(m11[1] - 0.13, 3), GATE_TOP_Y[0], I2_X[1], GATE_TOP_Y[1])

    # --- RB: the reset gates joined under the PMOS row, one contact right of I2.
    hr = half_l[RESET[1]]
    reset_bottom = round(RESET_CENTRE - RESET[0] / 2, 3)    # 2.70, the switches' Activ bottom
    mr2 = round(mirror(I1_COL) + pitch(RESET[1]) / 2, 3)
    mr1 = mirror(mr2)
    rb_x = round(PINS["RB"][0] + CONT / 2, 3)                 # 12.61
    if reset == "both":
        poly(mr1 - hr, RB_BAR_Y[0], mr1 + hr, reset_bottom)
        poly(mr1 - hr, RB_BAR_Y[0], mr2 + hr, RB_BAR_Y[1])
    poly(mr2 - hr, 1.93, mr2 + hr, reset_bottom)
    gate_contact(cell, rb_x, sum(ROW_Y) / 2, pad=(mr2 - hr, 1.93, rb_x + 0.15, 2.23))
    m1(*PINS["RB"])

    # --- EB: M12's gate contact over its Activ.
    poly(M12_GATE - 0.15, 1.175, M12_GATE + 0.15, 1.545)
    gate_contact(cell, M12_GATE, 1.395)
    m1(*PINS["EB"])

    # --- latch gates: M3's fingers (SB) and M4's (SA) joined under the strip, contacted there.
    hlat = half_l[LATCH[1]]
    m3 = [gate_between(C1, C2), gate_between(C2, C3)]
    m4 = [mirror(x) for x in m3]
    for gates in (m3, m4):
        poly(min(gates) - hlat, POLY_BAR_END[0], max(gates) + hlat, POLY_BAR_END[1])
    for x in (SB_CONT_X, SA_CONT_X):
        gate_contact(cell, x, sum(GATE_LOW_Y) / 2)
        via_stack(cell, x, 0.505)
        m1(x - 0.145, GATE_LOW_Y[0], x + 0.145, 0.75)      # M1.d, clear of the strip's pads
    # SB: Metal2 riser from M3's contact to SB's track; SA: from M4's contact to SA's track.
    m2(SB_RISER_X[0], 0.505 - 0.095 - V1_END, SB_RISER_X[1], SB_Y + M2_HALF)
    m2(SA_RISER_X[0], 0.505 - 0.095 - V1_END, SA_RISER_X[1], SA_Y + M2_HALF)

    # --- E: M5, M7, M6 gates joined under the right group, contacted under M7.
    m5 = gate_between(R0, R1)
    m7 = gate_between(R1, R2)
    m6 = gate_between(R2, R3)
    hd = half_l[DISCHARGE[1]]
    for x in (m5, m6):
        poly(x - hd, POLY_BAR_END[1] - 0.08, x + hd, N_ROW - DISCHARGE[0] / 2)
    poly(m5 - hd, POLY_BAR_END[0], m6 + hd, POLY_BAR_END[1])
    gate_contact(cell, m7, sum(GATE_LOW_Y) / 2)
    m1(*PINS["E"])

    # --- inverters: gate column from the NMOS finger up to the PMOS finger (a jog between
    # them), contacted between the bands; output from the NMOS drain up to the PMOS drain.
    mqbn = gate_between(C0, C1)
    mqbp = gate_between(QB_P, Q0)
    hi_ = half_l[INV_N[1]]
    for xn, xp in ((mqbn, mqbp), (mirror(mqbn), mirror(mqbp))):
        poly(xn - hi_, n_end_bottom + INV_N[0], xn + hi_, 1.96)
        poly(min(xn, xp) - hi_, 1.83, max(xn, xp) + hi_, 1.96)
        poly(xp - hi_, 1.83, xp + hi_, P_TOP - INV_P[0])
        gate_contact(cell, xn, sum(LOCAL_Y) / 2, pad=(xn - 0.15, 1.53, xn + 0.15, 1.83))
        m1(xn - 0.08, LOCAL_Y[0] - 0.05, xn + 0.08, LOCAL_Y[1] + 0.05)
    m1(QB_X[0], n_end_pad[0], QB_X[1], 2.60)
    m1(QB_X[0], 2.40, QB_P + 0.13, 2.60)
    m1(mirror(QB_X[1]), n_end_pad[0], mirror(QB_X[0]), 2.60)
    m1(mirror(QB_P + 0.13), 2.40, mirror(QB_X[0]), 2.60)

    # --- SA at the left end: M3's drain column up to M1's first drain, the inverter's gate
    # contact beside it; the other M1 drains on SA's Metal2 track. SB at the right end, the
    # mirror image, with the right group's SB drain (M7, M6) joined on the same Metal1.
    m1(SA_BOX_X[0], n_end_pad[1] - 0.1, SA_BOX_X[1], p_pad[0] + 0.08)
    m1(mqbn - 0.08, LOCAL_Y[0], SA_BOX_X[1], LOCAL_Y[1])
    sb_box = (mirror(SA_BOX_X[1]), mirror(SA_BOX_X[0]))
    m1(sb_box[0], n_end_pad[1] - 0.1, sb_box[1], p_pad[0] + 0.08)
    m1(R2 - 0.08, LOCAL_Y[0], mirror(mqbn) + 0.08, LOCAL_Y[1])
    m1(R2 - 0.08, n_end_pad[1] - 0.01, R2 + 0.08, LOCAL_Y[1])

    m1_drains = Q[1:FINGERS:2]                     # q1 q3 q5 q7
    m2_drains = [mirror(x) for x in m1_drains]     # the mirror: M2's drains
    # The local Metal1 joins the second drain, which carries the track's via.
    for lo, hi, x in ((SA_BOX_X[0], round(m1_drains[1] + 0.08, 3), m1_drains[1]),
                      (round(m2_drains[1] - 0.08, 3), sb_box[1], m2_drains[1])):
        m1(lo, JOIN_Y[0], hi, JOIN_Y[1])
        m1(x - 0.08, JOIN_Y[0], x + 0.08, p_pad[0] + 0.01)
    for drains, y in ((m1_drains, SA_Y), (m2_drains, SB_Y)):
        for x in drains[1:]:
            via1(cell, x, y)
            if y + 0.095 + V1_END > p_pad[1]:        # the pad grows up to hold the via
                m1(x - 0.13, p_pad[1] - 0.01, x + 0.13, round(y + 0.095 + V1_END, 3))
    sa_lo = m1_drains[1] - 0.095 - V1_END
    sb_hi = m2_drains[1] + 0.095 + V1_END
    m2(sa_lo, SA_Y - M2_HALF, SA_RISER_X[1], SA_Y + M2_HALF)
    m2(SB_RISER_X[0], SB_Y - M2_HALF, sb_hi, SB_Y + M2_HALF)

    # SA of the right group (M5, M7 drains): up to a via, Metal2 to SA's riser.
    m1(R1 - 0.08, n_end_pad[1] - 0.01, R1 + 0.08, SA_LINK_Y)
    via_stack(cell, R1, SA_LINK_Y, horizontal=False)
    m2(R1 - 0.095 - V1_END, SA_LINK_Y - M2_HALF, SA_RISER_X[1], SA_LINK_Y + M2_HALF)

    # --- SA and SB named for probes, not pins: on Metal1's drawing layer, which sign-off reads
    # for net names, as lef.py would make a pin of a Metal1.text label.
    for name, box in (("SA", (SA_BOX_X[0], 1.40, SA_BOX_X[1], 1.45)),
                      ("SB", (sb_box[0], 1.40, sb_box[1], 1.45))):
        text = db.DText(name, db.DTrans((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        text.size = 0.2
        cell.shapes(layer(cell.layout(), "Metal1")).insert(text)

    for name, box in PINS.items():
        pin(cell, name, box)
    pin(cell, "VDD", (0, template.VDD_RAIL[0], W, template.VDD_RAIL[1]))
    pin(cell, "VSS", (0, template.VSS_RAIL[0], W, template.VSS_RAIL[1]))


class SttlSense(db.PCellDeclarationHelper):
    """sttl_sense: the STTL sense amplifier; reset "both" (switches on I1 and I2) or "i2"."""

    def __init__(self):
        super().__init__()
        self.param("reset", self.TypeString, "Reset switches", default=RESETS[0],
                   choices=[(r, r) for r in RESETS])

    @staticmethod
    def validate(params: dict) -> None:
        """ValueError for a reset that the cell does not draw."""
        if params.get("reset") not in RESETS:
            raise ValueError(f"sttl_sense: reset {params.get('reset')!r} is not drawn; "
                             f"resets: {', '.join(RESETS)}")

    def display_text_impl(self):
        return f"sttl_sense(reset {self.reset})"

    def produce_impl(self):
        draw(self.cell, str(self.reset))
