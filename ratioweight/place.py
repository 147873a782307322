"""Device placement in template rows: Magic's devices copied flat into a cell, and the
row frame (rails, taps, wells, implants, boundary) that every row cell carries.

Devices of one diffusion row sit at the contacted pitch, so the end contacts of
neighbours coincide (shared diffusion). The template draws NWell and pSD for the whole
row, so the devices' own NWell and pSD, and their text labels, are left out.
"""

import klayout.db as db

from . import template
from .tech import CONTACTED_PITCH, LAYERS, RULES

# Layers of a generated transistor that a cell keeps; the rest the template draws.
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

# Parameters of every transistor inside a cell (architecture section 4): no guard ring,
# no Metal2 stubs; gate contacts are the cell's own, between the bands.
CELL_FET = {"l": 0.13, "nf": 1, "guard": 0, "viasrc": 0, "viadrn": 0, "viagate": 0,
            "topc": 0, "botc": 0}


def layer(layout: db.Layout, name: str) -> int:
    """Layer index of a kit layer by name (tech.LAYERS)."""
    num, dt = LAYERS[name]
    return layout.layer(num, dt)


def device_regions(device: str, params: dict, names) -> dict:
    """Layers NAMES of a cached device as merged Regions (dbu 0.001), copied out of its GDS."""
    from . import dev   # here, so that `python -m ratioweight.dev` finds it not yet loaded

    path = dev.device(device, **params)
    src = db.Layout()
    src.read(str(path))
    top = src.top_cell()
    if top is None:
        raise RuntimeError(f"{path}: no top cell")
    regions = {}
    for name in names:
        num, dt = LAYERS[name]
        li = src.find_layer(num, dt)
        reg = db.Region()          # a copy: the source layout goes when this returns
        if li is not None:
            for it in top.begin_shapes_rec(li).each():
                if it.shape().is_polygon() or it.shape().is_box() or it.shape().is_path():
                    reg.insert(it.shape().polygon.transformed(it.trans()))
        reg.merge()
        regions[name] = reg
    return regions


def _device_shapes(device: str, params: dict):
    """The kept layers of a cached transistor as Regions, and its Activ box."""
    regions = device_regions(device, params, DEVICE_LAYERS)
    if regions["Activ"].is_empty():
        raise RuntimeError(f"{device} {params}: the device has no Activ")
    return regions, regions["Activ"].bbox()


def place_fet(cell: db.Cell, device: str, w: float, x_left: float, y_bottom: float) -> db.DBox:
    """Copy DEVICE (width w per finger) into CELL with its Activ's lower left at (x_left, y_bottom)."""
    params = dict(CELL_FET, w=w)
    regions, activ = _device_shapes(device, params)
    layout = cell.layout()
    dbu = layout.dbu
    shift = db.Trans(round(x_left / dbu) - activ.left, round(y_bottom / dbu) - activ.bottom)
    for name, reg in regions.items():
        cell.shapes(layer(layout, name)).insert(reg.transformed(shift))
    moved = activ.transformed(shift)
    return db.DBox(moved.left * dbu, moved.bottom * dbu, moved.right * dbu, moved.top * dbu)


def place_chain(cell: db.Cell, device: str, w: float, x_left: float, y_bottom: float, count: int):
    """COUNT devices in one diffusion row at the contacted pitch (shared end contacts)."""
    return [place_fet(cell, device, w, round(x_left + i * CONTACTED_PITCH, 3), y_bottom)
            for i in range(count)]


def rect(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float) -> None:
    """One box on kit layer NAME, in um."""
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))


def draw_row_frame(cell: db.Cell, sites: int) -> float:
    """Rails, tap strips and their contacts, NWell, pSD and the boundary of a row cell."""
    t = template
    w = t.width(sites)
    rect(cell, "prBoundary", 0, 0, w, t.ROW_H)
    rect(cell, "Metal1", 0, t.VSS_RAIL[0], w, t.VSS_RAIL[1])
    rect(cell, "Metal1", 0, t.VDD_RAIL[0], w, t.VDD_RAIL[1])
    rect(cell, "Activ", 0, t.SUB_TAP[0], w, t.SUB_TAP[1])
    rect(cell, "Activ", 0, t.WELL_TAP[0], w, t.WELL_TAP[1])
    rect(cell, "pSD", -t.PSD_OVERHANG, t.TAP_PSD[0], w + t.PSD_OVERHANG, t.TAP_PSD[1])
    rect(cell, "pSD", -t.PSD_OVERHANG, t.PSD_PMOS[0], w + t.PSD_OVERHANG, t.PSD_PMOS[1])
    rect(cell, "NWell", -t.NWELL_OVERHANG, t.NWELL[0], w + t.NWELL_OVERHANG, t.NWELL[1])
    c = RULES["Cnt.a"]
    for k in range(sites):
        x = t.TAP_CONT_X0 + k * t.TAP_CONT_PITCH
        for rail_mid in (0.0, t.ROW_H):
            rect(cell, "Cont", x, rail_mid - c / 2, x + c, rail_mid + c / 2)
    return w


def pin(cell: db.Cell, name: str, box, metal: str = "Metal1") -> None:
    """A port: its pin shape and its label, both on METAL (the kit's pin and text layers)."""
    x1, y1, x2, y2 = box
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    text.size = 0.2
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(text)
