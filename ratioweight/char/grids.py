"""Index grids, thresholds, run lengths and step counts of the characterisation.

Every number that the decks and measures use lives here. Times in ns, capacitances in pF,
voltages as a share of the corner's vdd. The driver is sign-off's default: a straight ramp
whose 20-80 % time is the table's input slew, so the full swing takes slew / 0.6.
"""

import re

# Liberty index_1: input transition (20-80 %), ns; the kit's range, 0.0186 to 2.5074 ns.
SLEWS_NS = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]

# Liberty index_2: total output net capacitance, pF, by drive (the cell name's _xN or _N).
# The last load is the output's max_capacitance, as the kit's mux2_1 (0.3 pF) and ebufn_2 (0.6 pF).
LOADS_PF = {
    1: [0.001, 0.0234, 0.0648, 0.18, 0.3],
    2: [0.001, 0.0512, 0.1341, 0.3645, 0.6],
}

# Thresholds as the kit's Liberty: delay at 50 %, slew from 20 to 80 % of vdd.
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# The input ramp of a timing run starts here; the DC operating point holds before it.
EDGE_AT_NS = 0.1
# Run length after the ramp ends: SETTLE_NS plus SETTLE_NS_PER_PF x load / drive.
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 40.0
# At the end of a run every output lies within this share of vdd of its final level, or the
# run fails (stop time too short for the energy and the 20-80 % points).
SETTLED_WITHIN = 0.05
# An output left floating in high impedance (no pull) keeps its level within this share.
FLOATING_WITHIN = 0.25
# At the ramp's start every output lies within this share of vdd of its starting level.
STARTS_WITHIN = 0.05

# Steps: ngspice's tran TSTEP is the run's stop time over PRINT_STEPS, and its largest
# internal step TMAX is MAX_STEP_TSTEPS x TSTEP (as sign-off's arcs decks); no run has a
# wall-clock limit.
PRINT_STEPS = 200
MAX_STEP_TSTEPS = 10

# Transient options of sign-off's arcs decks; abstol there is 1e-9 A per volt of vdd.
TRAN_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
ABSTOL_A_PER_V = 1e-9
# Operating points of the leakage states: ngspice's default tolerances, more iterations.
OP_OPTIONS = "klu itl1=1000"

# A three-state output that starts in high impedance floats at its DC level, is pulled to
# a rail through PULL_SIEMENS from PULL_ON_NS to PULL_END_NS (rising and fading over
# PULL_FADE_NS), then floats PULL_GAP_NS plus half the input's full swing before the input
# ramp starts: the order of sign-off's enable runs, which fixes the charge left on the
# driver's inner nodes. An output that stays in high impedance is pulled throughout.
PULL_SIEMENS = 0.01
PULL_ON_NS = 0.4
PULL_END_NS = 1.95
PULL_FADE_NS = 0.05
PULL_GAP_NS = 0.04

# Pin capacitance (charge over swing): input ramp of CAP_SLEW_NS, the smallest load.
CAP_SLEW_NS = 0.05

# Disable arcs (sign-off does not simulate them): the output is held by a source
# DISABLE_HOLD of vdd away from its driven rail; the delay runs from the input's 50 % to the
# driver's current falling under DISABLE_OFF of its start (the driver is off), the
# transition from 80 % to 20 % of that current. A start under DISABLE_MIN_CURRENT_A fails.
DISABLE_HOLD = 0.5
DISABLE_OFF = 0.1
DISABLE_MIN_CURRENT_A = 1e-6

_DRIVE = re.compile(r"_x?(\d+)$")


def full_swing_ns(slew_ns: float) -> float:
    """Time of the straight ramp from rail to rail whose 20-80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def drive(cell: str) -> int:
    """The drive strength in a cell's name: mux2_x1 -> 1, sg13g2_ebufn_2 -> 2."""
    found = _DRIVE.search(cell)
    if not found:
        raise ValueError(f"{cell}: no drive strength (_xN) at the end of the name")
    return int(found.group(1))


def loads_pf(cell: str) -> list[float]:
    """The load grid of a cell, by its drive strength."""
    strength = drive(cell)
    if strength not in LOADS_PF:
        raise ValueError(f"{cell}: no load grid for drive {strength} in grids.LOADS_PF")
    return list(LOADS_PF[strength])


def settle_ns(cell: str, load_pf: float) -> float:
    """Time a run goes on after its input ramp ends."""
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf / drive(cell)


def steps(stop_ns: float) -> tuple[float, float]:
    """ngspice's (TSTEP, TMAX) in ns for a run that stops at stop_ns."""
    tstep = stop_ns / PRINT_STEPS
    return tstep, MAX_STEP_TSTEPS * tstep
