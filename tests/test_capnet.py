"""capnet: weights and unit parsed or refused, the footprint budget against hand arithmetic,
and the drawn cell held to that budget and to its structure (one Metal5 plate a plate net,
one TopMetal1 node over every MIM)."""

import math

import klayout.db as db
import pytest

import ratioweight
from ratioweight import catalogue, dev, tech
from ratioweight.pcells import capnet


def draw(weights, unit=f"{capnet.DEFAULT_UNIT:g}"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("capnet")
    capnet.draw(cell, weights, unit)
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    found = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return found.merged()


def labels(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return {s.text.string: s.text.trans.disp.to_p() for s in cell.shapes(index).each(db.Shapes.STexts)}


# ---------------------------------------------------------------- parameters

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   ", "empty"),
    (None, "empty"),
    ("1,,1", "is not a number"),
    ("1;1", "is not a number"),
    ("a,b", "is not a number"),
    ("1,-1", "not negative"),
    ("-0.5", "not negative"),
    ("1.3", "whole units or halves"),
    ("nan", "finite"),
    ("inf", "finite"),
    ("0,0", "all zero"),
    ("64.5", "at most 64"),
    (",".join(["1"] * 65), "at most 64 plates"),
])
def test_bad_weights_are_a_clear_error(text, message):
    with pytest.raises(capnet.CapnetError, match=message):
        capnet.parse_weights(text)


def test_weights_parsed():
    assert capnet.parse_weights(" 1, 2.5 ,0,64 ") == (1.0, 2.5, 0.0, 64.0)


@pytest.mark.parametrize("text, message", [
    ("1.64", "under 1.65"),          # just under the least unit
    ("1.655", "off the 0.01"),       # off the step of a centred MIM
    ("abc", "not a length"),
    ("-2", "not a positive"),
    ("0", "not a positive"),
])
def test_bad_unit_is_a_clear_error(text, message):
    with pytest.raises(capnet.CapnetError, match=message):
        capnet.parse_unit(text)


def test_unit_takes_um_with_or_without_u():
    assert capnet.parse_unit("1.65") == capnet.parse_unit("1.65u") == 1.65


def test_create_cell_refuses_bad_weights_before_drawing():
    layout = db.Layout()
    with pytest.raises(ValueError, match="not negative"):
        ratioweight.create_cell(layout, "capnet", {"weights": "1,-1"})
    with pytest.raises(ValueError, match="under 1.65"):
        ratioweight.create_cell(layout, "capnet", {"unit": "1.2"})


# ---------------------------------------------------------------- sizes by hand

def test_smallest_mim_and_unit_by_hand():
    """1.14 um (MIM.a) squared is 1.2996 um2, under MIM.f 1.30: the least square is 1.15 um,
    2.16775 fF (1.5 fF/um2 x 1.3225 + 0.04 fF/um x 4.6). Twice that is 4.3355 fF: 1.64 um
    gives 4.2968 fF, 1.65 um gives 4.34775 fF."""
    assert capnet.smallest_side() == 1.15
    assert capnet.mim_ff(1.15) == pytest.approx(2.16775)
    assert capnet.mim_ff(1.64) == pytest.approx(4.2968)
    assert capnet.mim_ff(1.65) == pytest.approx(4.34775)
    assert capnet.smallest_unit() == 1.65
    assert capnet.mim_ff(1.65, area_scale=1.1) == pytest.approx(1.65 * 2.7225 + 0.264)


def test_half_unit_by_hand():
    """Half of 1.65 um's 4.34775 fF is 2.1739: 1.15 um (2.16775) is nearer than 1.16 um
    (2.2040). Half of 2.0 um's 6.32 fF is 3.16: 1.40 um (3.164) beats 1.39 um (3.1206)."""
    assert capnet.half_side(1.65) == 1.15
    assert capnet.half_side(2.0) == 1.40


def test_budget_by_hand_shared_network():
    """Seven plates of one 1.65 um unit: each column 1.65 + 2 x 0.60 (MIM.c) = 2.85 um wide,
    six gaps of 0.24 (M5.e): 7 x 2.85 + 6 x 0.24 = 21.39 um; height 2.85 um."""
    assert capnet.footprint_budget(capnet.parse_weights("1,1,1,1,1,1,1"), 1.65) == (21.39, 2.85)


def test_budget_by_hand_threshold_network_at_2um():
    """Plates 5.5 and 1.5 units of 2.0 um, half 1.40 um: column 0 holds five units and the
    half, 5 x 2.0 + 1.40 + 5 x 0.60 (MIM.b) + 2 x 0.60 = 15.6 um high; column 1 one unit and
    the half, 2.0 + 1.40 + 0.60 + 1.20 = 5.2 um; both 2.0 + 1.20 = 3.2 um wide, 0.24 apart."""
    assert capnet.footprint_budget(capnet.parse_weights("5.5,1.5"), 2.0) == (6.64, 15.6)


def test_budget_half_alone_and_empty_plate():
    """A half alone: 1.15 + 1.20 = 2.35 um wide (above TM1.a 1.64), 2.35 high; an empty plate
    is a unit square of Metal5, 2.85 um."""
    assert capnet.footprint_budget((0.5,), 1.65) == (2.35, 2.35)
    assert capnet.footprint_budget((0.5, 0.0), 1.65) == (round(2.35 + 0.24 + 2.85, 3), 2.85)


# ---------------------------------------------------------------- the drawing

@pytest.mark.parametrize("weights, unit", [
    ("1,1,1,1,1,1,1", "1.65"),
    ("5.5,1.5", "1.65"),
    ("0.5,3", "1.65"),
    ("2,0,1", "1.65"),
    ("1.5,2", "2.0"),
])
def test_drawn_footprint_is_the_budget(weights, unit):
    layout, cell = draw(weights, unit)
    box = cell.dbbox()
    width, height = capnet.footprint_budget(capnet.parse_weights(weights), float(unit))
    assert (box.left, box.bottom) == (0, 0)
    assert (round(box.width(), 3), round(box.height(), 3)) == (width, height)
    boundary = region(layout, cell, "prBoundary").bbox()
    assert boundary == cell.bbox()


@pytest.mark.parametrize("weights", ["1,1,1,1,1,1,1", "5.5,1.5", "0.5,2,2,2"])
def test_one_plate_a_net_and_one_top_node(weights):
    values = capnet.parse_weights(weights)
    layout, cell = draw(weights)
    metal5 = region(layout, cell, "Metal5")
    plates = labels(layout, cell, "Metal5.text")
    assert sorted(plates) == sorted(f"P{k}" for k in range(len(values)))
    assert metal5.count() == len(values)
    for name, point in plates.items():
        touched = [p for p in metal5.each() if p.inside(point)]
        assert len(touched) == 1, name
    top = region(layout, cell, "TopMetal1")
    assert top.count() == 1
    assert list(labels(layout, cell, "TopMetal1.text")) == ["T"]
    mims = region(layout, cell, "MIM")
    expected = sum(math.ceil(w) for w in values)
    assert mims.count() == expected
    assert (mims - top).is_empty()                       # T covers every MIM
    assert (region(layout, cell, "Vmim") - mims).is_empty()
    assert (mims - metal5).is_empty()                    # every MIM on a plate


def test_each_plate_holds_its_weight():
    """Plate k's MIM area is its weight in unit areas, a half as the half-unit MIM."""
    values = capnet.parse_weights("1,2.5,0.5,0")
    layout, cell = draw("1,2.5,0.5,0")
    metal5 = list(region(layout, cell, "Metal5").each())
    mims = region(layout, cell, "MIM")
    plates = labels(layout, cell, "Metal5.text")
    unit, half = capnet.DEFAULT_UNIT, capnet.half_side(capnet.DEFAULT_UNIT)
    for k, weight in enumerate(values):
        plate = next(p for p in metal5 if p.inside(plates[f"P{k}"]))
        area = (mims & db.Region(plate)).area() * tech.DBU ** 2
        whole = int(weight)
        assert area == pytest.approx(whole * unit ** 2 + (weight - whole) * 2 * half ** 2), k


def test_mims_come_from_the_device_cache():
    """At 2 um Magic's generator draws the unit; under it the listed fallback does."""
    assert dev.make("cap_cmim", {"w": 2.0, "l": 2.0}).status == "magic"
    small = dev.make("cap_cmim", {"w": 1.65, "l": 1.65})
    assert small.status == "fallback" and "under 2.0 um" in small.reason


def test_catalogue_capnet_is_the_shared_network():
    """The library's capnet carries the (7,3) counter's input weights from minnick.py."""
    entry = catalogue.lookup("capnet")
    assert entry["params"]["weights"] == "1,1,1,1,1,1,1"
    assert not entry["row"] and not entry["function"]
    assert list(entry["ports"]) == [f"P{k}" for k in range(7)] + ["T"]


# ---------------------------------------------------------------- the T tap

def draw_tapped(weights, tap, unit=f"{capnet.DEFAULT_UNIT:g}"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("capnet")
    capnet.draw(cell, weights, unit, tap)
    return layout, cell


@pytest.mark.parametrize("tap", ["", "up", "Left", None])
def test_bad_tap_is_a_clear_error(tap):
    with pytest.raises(capnet.CapnetError, match="is not one of none, left, right"):
        capnet.parse_tap(tap)


def test_create_cell_refuses_a_bad_tap():
    with pytest.raises(ValueError, match="tap 'up' is not drawn"):
        ratioweight.create_cell(db.Layout(), "capnet", {"tap": "up"})


def test_tap_budget_by_hand():
    """The tap adds M5.e 0.24, TV1.c 0.10, TV1.a 0.42 and TV1.d 0.42: 1.18 um, so seven unit
    plates are 21.39 + 1.18 = 22.57 um wide; the height stays 2.85 um."""
    assert capnet.TAP_LENGTH == 1.18 and capnet.LANDING_SIDE == 0.62
    values = capnet.parse_weights("1,1,1,1,1,1,1")
    for tap in ("left", "right"):
        assert capnet.footprint_budget(values, 1.65, tap) == (22.57, 2.85)
    assert capnet.footprint_budget(values, 1.65, "none") == (21.39, 2.85)


def test_no_tap_draws_what_the_library_cell_draws():
    plain_layout, plain = draw("1,1,1,1,1,1,1")
    layout, cell = draw_tapped("1,1,1,1,1,1,1", "none")
    for name in ("Metal5", "MIM", "Vmim", "TopMetal1", "TopMetal1.pin", "Metal5.pin"):
        assert (region(layout, cell, name) ^ region(plain_layout, plain, name)).is_empty(), name
    assert region(layout, cell, "TopVia1").is_empty()
    assert capnet.landing_box("1,1,1,1,1,1,1", tap="none") is None


@pytest.mark.parametrize("weights", ["1,1,1,1,1,1,1,1,1,1,1,0.5", "5.5,1.5"])
@pytest.mark.parametrize("tap", ["left", "right"])
def test_tap_lands_on_metal5_under_the_sheet(weights, tap):
    values = capnet.parse_weights(weights)
    layout, cell = draw_tapped(weights, tap)
    box = cell.dbbox()
    assert (round(box.width(), 3), round(box.height(), 3)) == \
        capnet.footprint_budget(values, capnet.DEFAULT_UNIT, tap)
    landing = db.DBox(*capnet.landing_box(weights, tap=tap))
    dbu = tech.DBU
    metal5 = region(layout, cell, "Metal5")
    assert metal5.count() == len(values) + 1                     # the landing stands alone
    pad = db.Region(landing.to_itype(dbu))
    assert (pad - metal5).is_empty()
    plates = metal5 - metal5.interacting(pad)
    gap = min(pad.bbox().left - p.bbox().right if tap == "right" else p.bbox().left - pad.bbox().right
              for p in plates.each())
    assert gap * dbu == pytest.approx(tech.RULES["M5.e"])
    via = region(layout, cell, "TopVia1")
    assert via.count() == 1
    vbox = via.bbox()
    assert vbox.width() * dbu == pytest.approx(tech.RULES["TV1.a"]) == vbox.height() * dbu
    assert (via - pad.sized(-round(tech.RULES["TV1.c"] / dbu))).is_empty()
    top = region(layout, cell, "TopMetal1")
    assert top.count() == 1
    assert (via.sized(round(tech.RULES["TV1.d"] / dbu)) - top).is_empty()
    assert (via & region(layout, cell, "MIM")).is_empty()
    assert labels(layout, cell, "Metal5.text")["T"] == landing.center().to_itype(dbu)
    end = box.left if tap == "left" else box.right
    assert min(abs(landing.left - end), abs(landing.right - end)) == \
        pytest.approx(tech.RULES["TV1.d"] - tech.RULES["TV1.c"])     # the sheet's TV1.d past the via


def test_left_tap_moves_the_plates_right():
    layout, cell = draw_tapped("5.5,1.5", "left")
    plates = sorted(p.bbox().left for p in region(layout, cell, "MIM").each())
    before = sorted(p.bbox().left for p in region(*draw("5.5,1.5"), "MIM").each())
    assert [a - b for a, b in zip(plates, before)] == [round(capnet.TAP_LENGTH / tech.DBU)] * len(before)


# ---------------------------------------------------------------- columns of a plate

@pytest.mark.parametrize("text", ["-1", "a", "", None, "1.5", "2 2"])
def test_bad_column_is_a_clear_error(text):
    with pytest.raises(capnet.CapnetError, match="not a whole number of MIMs"):
        capnet.parse_column(text)


def test_column_plan_by_hand():
    """5.5 and 8 units at 2 MIMs a column: plates of 3 and 4 MIM columns, 3 x 1.65 + 2 x 0.60
    + 2 x 0.60 = 7.35 um and 9.60 um wide, M5.e 0.24 apart, 2 x 1.65 + 0.60 + 1.20 = 5.10 um
    tall, the half MIM atop the last column; one MIM a column more (3) is one column less."""
    two = capnet.plan((5.5, 8.0), 1.65, "none", 2)
    assert [c["plate"] for c in two["columns"]] == [(0.0, 0.0, 7.35, 5.1), (7.59, 0.0, 17.19, 5.1)]
    assert two["size"] == (17.19, 5.1)
    mims = two["columns"][0]["mims"]
    assert len(mims) == 6 and mims[-1] == (5.35, 2.85, 6.5, 4.0)
    three = capnet.plan((5.5, 8.0), 1.65, "none", 3)
    assert [c["plate"][2] - c["plate"][0] for c in three["columns"]] == pytest.approx([5.1, 7.35])
    assert three["size"][1] == pytest.approx(7.35)


@pytest.mark.parametrize("weights", ["1,1,1,1,1,1,1", "5.5,1.5", "0,2.5"])
def test_column_zero_and_a_column_tall_enough_are_one_column(weights):
    values = capnet.parse_weights(weights)
    one = capnet.plan(values, 1.65, "right")
    assert capnet.plan(values, 1.65, "right", 0) == one
    assert capnet.plan(values, 1.65, "right", 6) == one


def test_drawn_columns_hold_the_weights():
    """Drawn at 2 MIMs a column: each plate's MIMs are its weight, MIM.b 0.60 apart at least."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("capnet")
    capnet.draw(cell, "5.5,8", f"{capnet.DEFAULT_UNIT:g}", "right", "2")
    mims = region(layout, cell, "MIM")
    plates = list(region(layout, cell, "Metal5").each())
    unit, half = capnet.DEFAULT_UNIT, capnet.half_side(capnet.DEFAULT_UNIT)
    areas = sorted((mims & db.Region(p)).area() * tech.DBU ** 2 for p in plates)
    assert areas == pytest.approx(sorted([0.0, 5 * unit ** 2 + half ** 2, 8 * unit ** 2]))
    assert mims.space_check(round(tech.RULES["MIM.b"] / tech.DBU) - 1).is_empty()
