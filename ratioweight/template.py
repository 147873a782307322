"""The row template: site, rails, taps, wells, implants and device bands, in um.

One place for these numbers (architecture section 3; drawing in doc/template.md). The
rails, taps, NWell and pSD match the kit's sg13g2_stdcell (tests/test_template.py measures
them again); the device bands follow from the rule values in tech.py.
"""

from .tech import RULES

SITE_NAME = "CoreSite"
SITE_W = 0.48
ROW_H = 3.78

# Metal1 rails, full width.
RAIL_HALF = 0.22
VSS_RAIL = (-RAIL_HALF, RAIL_HALF)
VDD_RAIL = (ROW_H - RAIL_HALF, ROW_H + RAIL_HALF)          # 3.56 .. 4.00

# Tap strips: Activ under each rail, contacts at x = 0.16 + 0.48 k.
TAP_HALF = 0.15
SUB_TAP = (-TAP_HALF, TAP_HALF)                            # Activ, in pSD
WELL_TAP = (ROW_H - TAP_HALF, ROW_H + TAP_HALF)            # 3.63 .. 3.93, nSD
TAP_PSD = (-0.18, 0.18)                                    # pSD of the substrate tap
TAP_CONT_X0 = 0.16                                         # lower-left x of the first tap Cont
TAP_CONT_PITCH = SITE_W

# Wells and implants; x overhang past each cell edge.
NWELL = (1.75, 4.17)
NWELL_OVERHANG = 0.24
PSD_PMOS = (1.76, 3.60)
PSD_OVERHANG = 0.07

# Device bands: where gate Activ may lie.
#   NMOS: pSD.j from the tap pSD below, NW.d from the NWell above.
#   PMOS: NW.c inside the NWell, pSD.i inside the pSD edge at 3.60.
NMOS_BAND = (round(TAP_PSD[1] + RULES["pSD.j"], 3), round(NWELL[0] - RULES["NW.d"], 3))     # 0.48 .. 1.44
PMOS_BAND = (round(NWELL[0] + RULES["NW.c"], 3), round(PSD_PMOS[1] - RULES["pSD.i"], 3))    # 2.06 .. 3.30

# Pin access: x on multiples of the site width (k >= 1), y on the 0.42 track grid.
PIN_X_PITCH = 0.48
PIN_Y_PITCH = 0.42


def width(sites: int) -> float:
    """Cell width for a whole number of sites."""
    if int(sites) != sites or sites < 1:
        raise ValueError(f"a cell is a whole number of sites, not {sites}")
    return round(sites * SITE_W, 3)


def area(sites: int) -> float:
    return round(width(sites) * ROW_H, 4)
