"""cap_cmim below Magic's 2 um minimum, drawn as Magic's generator draws it at 2 um.

Magic's cap_cmim at w = l = 2 um is, centred on the origin: MIM w x l; Metal5 bottom
plate MIM + MIM.c (0.60) on every side; one Vmim 0.42 square at the centre; a TopMetal1
top plate 1.64 square (TM1.a) at the centre; prBoundary on the Metal5 box; label C1 on
TopMetal1 at the centre, C2 on Metal5 0.1 um right of the MIM edge. No TopVia1: Vmim
joins MIM to TopMetal1. Below 2 um one Vmim is all that fits, and Magic's Vmim border
(0.36, MIM.d) leaves none at all, which is why this drawer exists.
"""

from pathlib import Path

from .. import tech
from . import DrawError

VMIM = tech.RULES["TV1.a"]          # Vmim cut, as TopVia1: 0.42 square
VMIM_ENCLOSURE = tech.RULES["MIM.d"]  # MIM enclosure of the cut, 0.36
TOP_PLATE = tech.RULES["TM1.a"]     # TopMetal1 square, 1.64
BOTTOM_ENCLOSURE = tech.RULES["MIM.c"]  # Metal5 round MIM, 0.60
LABEL_DX = 0.1                      # C2 label, right of the MIM edge (as Magic)
GRID = 0.005                        # the kit's drawing grid; half of w and l must lie on it


def check(w: float, l: float) -> None:
    """Raise DrawError unless w x l meets MIM.a, MIM.f, the Vmim enclosure and the grid."""
    if min(w, l) < tech.RULES["MIM.a"] - 1e-9:
        raise DrawError(f"cap_cmim w={w} l={l}: under MIM.a {tech.RULES['MIM.a']} um")
    if min(w, l) < VMIM + 2 * VMIM_ENCLOSURE - 1e-9:
        raise DrawError(f"cap_cmim w={w} l={l}: no room for a {VMIM} um Vmim with MIM.d {VMIM_ENCLOSURE} um")
    if w * l < tech.RULES["MIM.f"] - 1e-9:
        raise DrawError(f"cap_cmim w={w} l={l}: area {w * l:.4f} um2 under MIM.f {tech.RULES['MIM.f']} um2")
    for name, v in (("w", w), ("l", l)):
        half = v / 2 / GRID
        if abs(half - round(half)) > 1e-6:
            raise DrawError(f"cap_cmim {name}={v}: half of it is off the {GRID} um grid (centred device)")


def shapes(w: float, l: float) -> dict:
    """Layer name -> list of boxes (x1, y1, x2, y2) in um, and labels, for one cap_cmim."""
    check(w, l)
    hw, hl = w / 2, l / 2
    e, v, t = BOTTOM_ENCLOSURE, VMIM / 2, TOP_PLATE / 2
    return {
        "MIM": [(-hw, -hl, hw, hl)],
        "Metal5": [(-hw - e, -hl - e, hw + e, hl + e)],
        "Vmim": [(-v, -v, v, v)],
        "TopMetal1": [(-t, -t, t, t)],
        "prBoundary": [(-hw - e, -hl - e, hw + e, hl + e)],
        "labels": [("TopMetal1.text", "C1", 0.0, 0.0), ("Metal5.text", "C2", hw + LABEL_DX, 0.0)],
    }


def write(params: dict, cell: str, path: Path) -> Path:
    """Write cap_cmim at params["w"] x params["l"] (um) as top cell CELL of a GDS at PATH."""
    import klayout.db as db

    try:
        w, l = float(params["w"]), float(params["l"])
    except (KeyError, TypeError, ValueError):
        raise DrawError(f"cap_cmim needs numeric w and l, got {params!r}") from None
    # The drawer draws one plain device: one tile, not square-from-value, no dummy or contact.
    for key, plain in (("nx", 1), ("ny", 1), ("square", 0), ("dummy", 0), ("upcontact", 0)):
        if key in params and int(params[key]) != plain:
            raise DrawError(f"cap_cmim fallback draws {key}={plain} only, got {key}={params[key]}")
    geometry = shapes(w, l)
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell(cell)
    for name, boxes in geometry.items():
        if name == "labels":
            continue
        layer = ly.layer(*tech.LAYERS[name])
        for box in boxes:
            top.shapes(layer).insert(db.DBox(*box))
    for name, text, x, y in geometry["labels"]:
        top.shapes(ly.layer(*tech.LAYERS[name])).insert(db.DText(text, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
