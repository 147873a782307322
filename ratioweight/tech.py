"""SG13G2 layer numbers and the rule values that ratioweight draws to.

Every layout number that is a process fact lives here; template.py derives the row
template from these. Rule names are the kit's (libs.tech/klayout/tech/drc/docs/main_rules.md).
Lengths in um.
"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit, as the kit's GDS

# (layer, datatype) of the kit's GDS layers that we draw or read.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
}

# Metal layers that a LEF abstract reports, bottom up (name, drawing layer key).
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# The cut that joins each metal of METALS to the next one up, as the kit's LVS connects them.
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Rule values (um, or um2 where named so).
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont width (exact)
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 end-cap enclosure of Cont
    "M2.a": 0.20,
    "M2.b": 0.21,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
    "M5.a": 0.20,
    "M5.b": 0.21,
    "M5.e": 0.24,    # Metal5 space where a line is wider than 0.39 over a run of 1.0 or more
    "MIM.a": 1.14,   # MIM width
    "MIM.b": 0.60,   # MIM space
    "MIM.c": 0.60,   # Metal5 enclosure of MIM
    "MIM.d": 0.36,   # MIM enclosure of TopVia1 (Magic's cap_cmim keeps it round its Vmim)
    "MIM.f": 1.30,   # MIM area, um2
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
}

# The kit's cap_cmim model at the typical corner (libs.tech/ngspice/models: cmim_core in
# capacitors_mod.lib, CJ = cap_carea of cornerCAP.lib's cap_typ and CJSW): capacitance per
# um2 of MIM and per um of its perimeter, in fF. cap_wcs scales the area term by 1.1.
MIM_AREA_FF = 1.5
MIM_PERIMETER_FF = 0.04

# Contacted poly pitch of two devices that share an end contact (Cnt.a + 2 Cnt.f + l).
LMIN = 0.13
CONTACTED_PITCH = round(RULES["Cnt.a"] + 2 * RULES["Cnt.f"] + LMIN, 3)  # 0.51

# Magic's device generators.
MAGIC = os.environ.get("MAGIC", "magic")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path} is missing: PDK_ROOT must hold {KIT}")
    return path


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def magic_tech() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.tech"


# Layers a generated device must carry, or the run fails (R5).
EXPECTED_LAYERS = {
    "sg13_lv_nmos": ["Activ", "GatPoly", "Cont", "Metal1"],
    "sg13_lv_pmos": ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"],
    "cap_cmim": ["MIM", "Vmim", "Metal5", "TopMetal1"],
}

# Magic's cap_cmim check clamps w and l to 2 um; below that the device comes from
# ratioweight/devices/. This is the only fallback the build accepts.
CMIM_MAGIC_MIN = 2.0


def expected_fallback(device: str, params: dict) -> str | None:
    """The reason a fallback is allowed for these parameters, or None if it is not."""
    if device == "cap_cmim":
        w = float(params.get("w", CMIM_MAGIC_MIN))
        l = float(params.get("l", CMIM_MAGIC_MIN))
        if min(w, l) < CMIM_MAGIC_MIN:
            return f"cap_cmim under {CMIM_MAGIC_MIN} um: Magic's check clamps it to {CMIM_MAGIC_MIN} um"
    return None
