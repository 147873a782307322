"""capnet: a weighted network of cap_cmim on one floating top node T.

Plate Pi carries weight wi in units of the unit capacitor Cu: floor(wi) unit MIMs of
side `unit`, and one half-unit MIM where wi has a half. Each plate is one Metal5 column
holding its MIMs from the bottom up (whole units, then the half), MIM.b apart, with
MIM.c of Metal5 round them; the columns stand side by side, M5.e apart. With `column`
above 0 a plate holds at most that many MIMs a column, in as many columns as it needs,
MIM.b apart on the one plate (a block that packs its networks into a given height). The top plates
join through their Vmim on one TopMetal1 sheet, node T, which covers every MIM. Every
MIM comes from the device cache (ratioweight.dev): Magic's cap_cmim at 2 um and up, the
listed fallback of ratioweight/devices/ below that.

    P0 P1 ... Pk-1   Metal5 plates, labelled in the enclosure ring under their first MIM
    T                TopMetal1, the summing node

With tap "left" or "right" the sheet runs on past that end, M5.e beyond the end plate, over a
Metal5 landing that a TopVia1 joins to it: the landing (landing_box(), pin T on Metal5) is where
a block comes up to T from below through a Via4. Tap "none" draws no landing.

footprint_budget() gives the cell's size from the rule values alone (R3 of the design
review), before anything is drawn; tests/test_capnet.py holds the drawing to it.
"""

import math

import klayout.db as db

from .. import tech
from ..place import device_regions, layer, pin, rect

RULES = tech.RULES
GRID = 0.005                 # the kit's drawing grid, um; a MIM centred on it has even sides
SIDE_STEP = 2 * GRID         # sides of a centred MIM are multiples of this
WEIGHT_STEP = 0.5            # weights are whole units or halves
MAX_PLATES = 64
MAX_WEIGHT = 64
MIM_LAYERS = ("MIM", "Vmim", "Metal5", "TopMetal1")   # what capnet keeps of a cached cap_cmim
TAPS = ("none", "left", "right")

# The T tap: a TopVia1 (TV1.a) in TV1.c of Metal5 (the landing), M5.e from the end plate; the
# sheet covers the TopVia1 with TV1.d to spare. TAP_LENGTH is what the tap adds to the width.
LANDING_SIDE = round(RULES["TV1.a"] + 2 * RULES["TV1.c"], 3)                        # 0.62
TAP_LENGTH = round(RULES["M5.e"] + RULES["TV1.c"] + RULES["TV1.a"] + RULES["TV1.d"], 3)  # 1.18


class CapnetError(ValueError):
    """Weights or a unit that capnet cannot draw."""


def _on_grid(value: float, step: float) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


def mim_ff(side: float, area_scale: float = 1.0) -> float:
    """The kit's model capacitance of a square cap_cmim of SIDE um, in fF (tech.MIM_*)."""
    return area_scale * tech.MIM_AREA_FF * side * side + tech.MIM_PERIMETER_FF * 4 * side


def smallest_side() -> float:
    """The smallest square MIM on the grid that MIM.a and MIM.f allow (1.15 um)."""
    side = math.ceil(max(RULES["MIM.a"], math.sqrt(RULES["MIM.f"])) / SIDE_STEP - 1e-9) * SIDE_STEP
    return round(side, 3)


def smallest_unit() -> float:
    """The smallest unit side whose capacitance is at least two of the smallest MIMs, so that
    its half is drawable (review T4): 1.65 um."""
    target = 2 * mim_ff(smallest_side())
    side = smallest_side()
    while mim_ff(side) < target - 1e-9:
        side = round(side + SIDE_STEP, 3)
    return side


DEFAULT_UNIT = smallest_unit()
DEFAULT_WEIGHTS = "1,1,1,1,1,1,1"


def parse_weights(text) -> tuple[float, ...]:
    """Weights "a,b,c..." in units: whole numbers or halves, none negative, one at least above 0."""
    if not isinstance(text, str) or not text.strip():
        raise CapnetError("capnet: weights are empty; give them as \"a,b,c...\" in units")
    words = [w.strip() for w in text.split(",")]
    if len(words) > MAX_PLATES:
        raise CapnetError(f"capnet: {len(words)} weights; at most {MAX_PLATES} plates")
    weights = []
    for k, word in enumerate(words):
        try:
            value = float(word)
        except ValueError:
            raise CapnetError(f"capnet: weight {k} {word!r} in {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CapnetError(f"capnet: weight {k} {word!r} is not a finite number")
        if value < 0:
            raise CapnetError(f"capnet: weight {k} is {word}; weights are not negative")
        if value > MAX_WEIGHT:
            raise CapnetError(f"capnet: weight {k} is {word}; at most {MAX_WEIGHT} units a plate")
        if not _on_grid(value, WEIGHT_STEP):
            raise CapnetError(f"capnet: weight {k} is {word}; weights are whole units or halves")
        weights.append(round(value / WEIGHT_STEP) * WEIGHT_STEP)
    if not any(weights):
        raise CapnetError(f"capnet: weights {text!r} are all zero")
    return tuple(weights)


def parse_unit(text) -> float:
    """The unit MIM's side in um ("1.65", "1.65u" or "1.65e-6", as dev.py reads lengths): on
    the grid, and large enough that its half-unit MIM is drawable."""
    from .. import dev   # here, so that `python -m ratioweight.dev` finds it not yet loaded

    try:
        side = dev.length_um("unit", text)
    except dev.InputError as err:
        raise CapnetError(f"capnet: {err}") from None
    if side <= 0:
        raise CapnetError(f"capnet: unit {text!r} is not a positive length")
    if not _on_grid(side, SIDE_STEP):
        raise CapnetError(f"capnet: unit {side} um is off the {SIDE_STEP} um step of a centred MIM")
    if side < DEFAULT_UNIT - 1e-9:
        raise CapnetError(f"capnet: unit {side} um is under {DEFAULT_UNIT} um, the least whose "
                          f"half is a drawable MIM ({smallest_side()} um)")
    return round(side, 3)


def parse_tap(text) -> str:
    """The end of the sheet that carries the T tap: "none", "left" or "right"."""
    if text not in TAPS:
        raise CapnetError(f"capnet: tap {text!r} is not one of {', '.join(TAPS)}")
    return text


def half_side(unit: float) -> float:
    """Side of the half-unit MIM: on the grid, at least the smallest MIM, with the model
    capacitance nearest half of the unit's."""
    target = mim_ff(unit) / 2
    side = smallest_side()
    best = side
    while side <= unit:
        if abs(mim_ff(side) - target) < abs(mim_ff(best) - target) - 1e-12:
            best = side
        side = round(side + SIDE_STEP, 3)
    return best


def _column(weight: float, unit: float) -> list[float]:
    """The MIM sides of one plate, bottom up: whole units, then the half."""
    whole = int(weight)
    sides = [unit] * whole
    if weight - whole > 0:
        sides.append(half_side(unit))
    return sides


def _stacks(sides: list[float], column: int) -> list[list[float]]:
    """A plate's MIM sides as columns of at most COLUMN MIMs (0: all in one)."""
    if not column or not sides:
        return [sides]
    return [sides[i:i + column] for i in range(0, len(sides), column)]


def plan(weights, unit: float, tap: str = "none", column: int = 0) -> dict:
    """Where everything lies, in um, with the cell's lower left at the origin.

    Returns {"columns": [{"x": centre, "plate": box, "mims": [(box)]}], "sheet": box,
    "landing": box or None, "topvia": box or None, "size": (w, h)}: one entry of "columns" a
    plate. An empty plate (weight 0) is a unit-wide Metal5 square with no MIM. A left tap
    moves the plates right by TAP_LENGTH. COLUMN above 0: at most that many MIMs a column,
    a plate's columns MIM.b apart, each as wide as its widest MIM.
    """
    enc, space = RULES["MIM.c"], RULES["M5.e"]
    columns = []
    x = TAP_LENGTH if tap == "left" else 0.0
    for weight in weights:
        stacks = _stacks(_column(weight, unit), column)
        widths = [max(st) if st else unit for st in stacks]
        width = sum(widths) + RULES["MIM.b"] * (len(stacks) - 1)
        plate_w = width + 2 * enc
        mims, tops, left = [], [], x + enc
        for st, st_w in zip(stacks, widths):
            cx = round(x + plate_w / 2, 3) if len(stacks) == 1 else round(left + st_w / 2, 3)
            y = enc
            for s in st:
                mims.append((round(cx - s / 2, 3), round(y, 3), round(cx + s / 2, 3), round(y + s, 3)))
                y += s + RULES["MIM.b"]
            tops.append((y - RULES["MIM.b"] + enc) if st else (unit + 2 * enc))
            left += st_w + RULES["MIM.b"]
        columns.append({"x": round(x + plate_w / 2, 3),
                        "plate": (round(x, 3), 0.0, round(x + plate_w, 3), round(max(tops), 3)),
                        "mims": mims})
        x += plate_w + space
    plates_end = round(x - space, 3)
    width = round(plates_end + (TAP_LENGTH if tap == "right" else 0.0), 3)
    height = round(max(c["plate"][3] for c in columns), 3)
    every = [m for c in columns for m in c["mims"]]
    half_tm = RULES["TM1.a"] / 2
    boxes = every + [((m[0] + m[2]) / 2 - half_tm, (m[1] + m[3]) / 2 - half_tm,
                      (m[0] + m[2]) / 2 + half_tm, (m[1] + m[3]) / 2 + half_tm) for m in every]
    # Across the whole width, so that the end plates lie under TopMetal1 as the inner ones do.
    sheet = tuple(round(v, 3) for v in (0.0, min(b[1] for b in boxes),
                                        width, max(b[3] for b in boxes)))
    landing = topvia = None
    if tap != "none":
        cy = round((sheet[1] + sheet[3]) / 2 / GRID) * GRID        # on the grid, so the via is TV1.a
        x1 = RULES["TV1.d"] - RULES["TV1.c"] if tap == "left" else plates_end + RULES["M5.e"]
        landing = tuple(round(v, 3) for v in (x1, cy - LANDING_SIDE / 2, x1 + LANDING_SIDE,
                                              cy + LANDING_SIDE / 2))
        c = RULES["TV1.c"]
        topvia = tuple(round(v, 3) for v in (landing[0] + c, landing[1] + c,
                                             landing[2] - c, landing[3] - c))
    return {"columns": columns, "sheet": sheet, "landing": landing, "topvia": topvia,
            "size": (width, height)}


def parse_column(text) -> int:
    """The most MIMs in one column of a plate, a whole number from 0 (no limit) up."""
    value = str(text).strip() if text is not None else ""
    if not value.isdigit():
        raise CapnetError(f"capnet: column {text!r} is not a whole number of MIMs (0: no limit)")
    return int(value)


def landing_box(weights: str, unit: str = f"{DEFAULT_UNIT:g}", tap: str = "right"):
    """The Metal5 landing of T (x1, y1, x2, y2) in um in the cell, where a Via4 from below
    reaches the summing node; None for tap "none"."""
    return plan(parse_weights(weights), parse_unit(unit), parse_tap(tap))["landing"]


def footprint_budget(weights, unit: float, tap: str = "none") -> tuple[float, float]:
    """(width, height) in um of a capnet from the rule values alone: each plate a column of
    its MIMs (MIM.b apart) in MIM.c of Metal5, columns M5.e apart; the TopMetal1 sheet
    (TM1.a wide at least) lies inside; a tap adds M5.e, TV1.c, TV1.a and TV1.d to the width."""
    enc, gap, mim_space = RULES["MIM.c"], RULES["M5.e"], RULES["MIM.b"]
    half = half_side(unit)
    width = height = 0.0
    for weight in weights:
        whole, has_half = int(weight), weight != int(weight)
        column_w = max((unit if whole or not has_half else half) + 2 * enc, RULES["TM1.a"])
        if weight == 0:
            column_h = unit + 2 * enc
        else:
            count = whole + has_half
            column_h = whole * unit + has_half * half + (count - 1) * mim_space + 2 * enc
        width += column_w + gap
        height = max(height, column_h)
    if tap != "none":
        width += RULES["M5.e"] + RULES["TV1.c"] + RULES["TV1.a"] + RULES["TV1.d"]
    return round(width - gap, 3), round(height, 3)


def _mim_shapes(side: float) -> dict[str, db.Region]:
    """MIM, Vmim, Metal5 and TopMetal1 of one cached cap_cmim, centred on the origin."""
    regions = device_regions("cap_cmim", {"w": side, "l": side}, MIM_LAYERS)
    for name, region in regions.items():
        if region.is_empty():
            raise CapnetError(f"capnet: the cached cap_cmim of {side} um has no {name}")
    box = regions["MIM"].bbox()
    if box.center() != db.Point(0, 0):
        shift = db.Trans(-box.center().x, -box.center().y)
        regions = {k: r.transformed(shift) for k, r in regions.items()}
    return regions


def draw(cell: db.Cell, weights: str, unit: str, tap: str = "none", column: str = "0") -> None:
    """Draw capnet of WEIGHTS (string) and UNIT (side in um) into CELL (empty, dbu 0.001), with
    T's landing at the TAP end of the sheet and at most COLUMN MIMs a column (0: one column)."""
    values = parse_weights(weights)
    side = parse_unit(unit)
    layout = cell.layout()
    dbu = layout.dbu
    layout_plan = plan(values, side, parse_tap(tap), parse_column(column))
    devices = {}
    for k, column in enumerate(layout_plan["columns"]):
        rect(cell, "Metal5", *column["plate"])
        for box in column["mims"]:
            s = round(box[2] - box[0], 3)
            if s not in devices:
                devices[s] = _mim_shapes(s)
            move = db.Trans(round((box[0] + box[2]) / 2 / dbu), round((box[1] + box[3]) / 2 / dbu))
            for name, region in devices[s].items():
                cell.shapes(layer(layout, name)).insert(region.transformed(move))
        x1, y1, x2, _ = column["plate"]
        pin(cell, f"P{k}", (x1, y1, x2, round(y1 + RULES["MIM.c"], 3)), metal="Metal5")
    sheet = layout_plan["sheet"]
    rect(cell, "TopMetal1", *sheet)
    pin(cell, "T", sheet, metal="TopMetal1")
    if layout_plan["landing"] is not None:
        rect(cell, "Metal5", *layout_plan["landing"])
        rect(cell, "TopVia1", *layout_plan["topvia"])
        pin(cell, "T", layout_plan["landing"], metal="Metal5")
    width, height = layout_plan["size"]
    rect(cell, "prBoundary", 0, 0, width, height)


class Capnet(db.PCellDeclarationHelper):
    """capnet: plates P0.. on Metal5 with the given weights, top node T on TopMetal1."""

    def __init__(self):
        super().__init__()
        self.param("weights", self.TypeString, "Weights in units, \"a,b,c...\" (halves allowed)",
                   default=DEFAULT_WEIGHTS)
        self.param("unit", self.TypeString, "Side of the unit MIM (um)", default=f"{DEFAULT_UNIT:g}")
        self.param("tap", self.TypeString, "End of the sheet with T's Metal5 landing",
                   default="none", choices=[(t, t) for t in TAPS])
        self.param("column", self.TypeString, "MIMs in a plate's column at most (0: one column)",
                   default="0")

    @staticmethod
    def validate(params: dict) -> None:
        """CapnetError (a ValueError) for weights or a unit that capnet cannot draw."""
        parse_weights(params.get("weights"))
        parse_unit(params.get("unit"))
        parse_tap(params.get("tap", "none"))
        parse_column(params.get("column", "0"))

    def display_text_impl(self):
        tap = "" if self.tap == "none" else f"; tap {self.tap}"
        column = "" if str(self.column) == "0" else f"; {self.column} a column"
        return f"capnet({self.weights}; {self.unit} um{tap}{column})"

    def produce_impl(self):
        draw(self.cell, str(self.weights), str(self.unit), str(self.tap), str(self.column))
