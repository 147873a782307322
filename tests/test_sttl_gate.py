"""sttl_gate and the library gates gate2p, gate4p and gate6p: the two networks by hand and
against minnick.py's capacitor table (t = n - T + 1/2 units on R, I1 and I2 with equal MIM),
weights and thresholds refused past their limits, the capnets' stacking and spreading by
hand, the VSS lines beside the summing nodes' trunks, and each
built gate: a block of whole sites and rows with full-width rails, its ports on Metal2 at its
edge, I1, I2 and ES labelled as inner nets, no leaf's label left over, 24 MIMs in two equal
networks."""

import math

import klayout.db as db
import pytest

import ratioweight
from ratioweight import catalogue, minnick, tech, template
from ratioweight.pcells import capnet, sttl_gate
from gdsread import read, region, um  # noqa: E402

GATES = {"gate2p": 2, "gate4p": 4, "gate6p": 6}
UNITS = "1,1,1,1,1,1,1"
DBU = tech.DBU


def texts(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return [(s.text.string, s.text.trans.disp.to_p()) for s in cell.shapes(index).each(db.Shapes.STexts)]


# ---------------------------------------------------------------- parameters

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (None, "empty"),
    ("1,1,1,1,1,1", "6 weights"),                 # one input short
    ("1,1,1,1,1,1,1,1", "8 weights"),             # one input over
    ("1,1,1,1,1,1,2", "only unit weights"),
    ("1,1,1,1,1,1,0.5", "only unit weights"),
    ("1,1,1,1,1,1,a", "is not a number"),
])
def test_bad_weights_are_a_clear_error(text, message):
    with pytest.raises(sttl_gate.GateError, match=message):
        sttl_gate.parse_weights(text)


@pytest.mark.parametrize("text, message", [
    ("0", "outside 1..7"),                        # just under
    ("8", "outside 1..7"),                        # just over
    ("-1", "outside 1..7"),
    ("2.5", "not an integer"),
    ("", "not an integer"),
    (None, "not an integer"),
    ("four", "not an integer"),
    (2.5, "not an integer"),
    (True, "not an integer"),
])
def test_bad_threshold_is_a_clear_error(text, message):
    with pytest.raises(sttl_gate.GateError, match=message):
        sttl_gate.parse_threshold(text)


def test_threshold_limits_are_drawable():
    """T = 1: 6.5 units on R, 5 on VSS; T = 7: 0.5 on R, 11 on VSS."""
    assert sttl_gate.parse_threshold(" 7 ") == sttl_gate.parse_threshold(7) == 7
    for threshold, on_r, on_vss in (("1", 6.5, 5.0), ("7", 0.5, 11.0)):
        i2 = sttl_gate.networks(UNITS, threshold)["I2"]
        assert sum(w for w, net in i2 if net == "R") == on_r
        assert sum(w for w, net in i2 if net == "VSS") == on_vss


def test_create_cell_refuses_before_drawing():
    layout = db.Layout()
    with pytest.raises(ValueError, match="outside 1..7"):
        ratioweight.create_cell(layout, "sttl_gate", {"threshold": "8"})
    with pytest.raises(ValueError, match="only unit weights"):
        ratioweight.create_cell(layout, "sttl_gate", {"weights": "2,1,1,1,1,1,1"})
    assert layout.cells() == 0


# ---------------------------------------------------------------- the networks

def test_networks_by_hand():
    """I1: seven input plates and 4.5 units of ballast as 1,1,1,1,0.5; I2 at T = 2: 5.5 units
    on R (1,1,1,1,1,0.5) and 7 - 5.5 + 4.5 = 6 on VSS; T = 4: 3.5 and 8; T = 6: 1.5 and 10."""
    nets = sttl_gate.networks(UNITS, "2")
    assert sttl_gate.weights_text(nets["I1"]) == "1,1,1,1,1,1,1,1,1,1,1,0.5"
    assert [net for _, net in nets["I1"]] == [f"P{k}" for k in range(7)] + ["VSS"] * 5
    assert sttl_gate.weights_text(nets["I2"]) == "1,1,1,1,1,0.5,1,1,1,1,1,1"
    assert [net for _, net in nets["I2"]] == ["R"] * 6 + ["VSS"] * 6
    assert sttl_gate.weights_text(sttl_gate.networks(UNITS, "4")["I2"]) == "1,1,1,0.5" + ",1" * 8
    assert sttl_gate.weights_text(sttl_gate.networks(UNITS, "6")["I2"]) == "1,0.5" + ",1" * 10


@pytest.mark.parametrize("gate, threshold", sorted(GATES.items()))
def test_networks_are_minnicks_table(gate, threshold):
    """Each net's units are those of minnick.py's table for gate T+ with BALLAST units on VSS."""
    table = minnick.capacitor_table(minnick.counter(7), unit_ff=1.0, ballast_ff=sttl_gate.BALLAST)
    nets = sttl_gate.networks(UNITS, str(threshold))
    for node, name in (("I1", "I1"), (f"I2:{threshold}+", "I2")):
        want = {}
        for cap in table:
            if cap.node == node:
                plate = f"P{cap.plate[1:]}" if cap.plate.startswith("X") else cap.plate
                want[plate] = want.get(plate, 0) + cap.units
        got = {}
        for w, net in nets[name]:
            got[net] = got.get(net, 0) + w
        assert got == pytest.approx(want)
    assert catalogue.lookup(gate)["params"] == {"weights": UNITS, "threshold": str(threshold)}


@pytest.mark.parametrize("threshold", range(1, 8))
def test_i1_and_i2_carry_equal_mim(threshold):
    """Both nodes hold n + BALLAST = 11.5 units as eleven unit MIMs and one half: equal MIM area,
    equal plate counts, so the two capnets are one width."""
    nets = sttl_gate.networks(UNITS, str(threshold))
    unit, half = capnet.DEFAULT_UNIT, capnet.half_side(capnet.DEFAULT_UNIT)
    area = {name: sum(unit ** 2 if w == 1 else half ** 2 for w, _ in plates) for name, plates in nets.items()}
    assert sum(w for w, _ in nets["I1"]) == sum(w for w, _ in nets["I2"]) == 7 + sttl_gate.BALLAST
    assert area["I1"] == pytest.approx(area["I2"])
    assert len(nets["I1"]) == len(nets["I2"]) == 12
    widths = {capnet.footprint_budget(tuple(w for w, _ in p), unit, "right") for p in nets.values()}
    assert len(widths) == 1


def test_split_units():
    assert sttl_gate.split_units(4.5) == [1.0, 1.0, 1.0, 1.0, 0.5]
    assert sttl_gate.split_units(3.0) == [1.0, 1.0, 1.0]
    assert sttl_gate.split_units(0.5) == [0.5]


def test_stack_by_hand():
    """I1's sheet reaches down to 0.355 um under its half MIM and up to 2.25 um; a capnet of whole
    units has its sheet from 0.60 to 2.25 um. Above I1's sheet by TM1.b 1.64: 2.25 + 1.64 - 0.355
    = 3.535 um (the sheets bind, not the plates' 2.85 + 0.24); the other way round 2.25 + 1.64
    - 0.60 = 3.29 um."""
    halfway = capnet.plan(capnet.parse_weights("1,1,0.5"), 1.65, "right")
    whole = capnet.plan(capnet.parse_weights("1,1,1"), 1.65, "right")
    assert halfway["sheet"][1] == 0.355 and whole["sheet"][1] == 0.6
    assert sttl_gate.stack([whole, halfway]) == [0.0, 3.535]
    assert sttl_gate.stack([halfway, whole]) == [0.0, 3.29]


def test_spread_by_hand():
    """Each sheet TM1.b / 2 = 0.82 um inside its edge, each plate M5.e / 2 = 0.12: a half-unit
    capnet (sheet 0.355..2.25 of 2.85) lies at 0.82 - 0.355 = 0.465 and, above, at 7.56 -
    (0.82 + 2.25) = 4.49; a whole-unit one (sheet from 0.60) at 0.22. A block 7.07 um tall
    just holds two half-unit capnets 3.535 apart; 7.065 does not."""
    halfway = capnet.plan(capnet.parse_weights("1,1,0.5"), 1.65, "right")
    whole = capnet.plan(capnet.parse_weights("1,1,1"), 1.65, "right")
    assert sttl_gate.spread(halfway, halfway, 7.56) == (0.465, 4.49)
    assert sttl_gate.spread(whole, halfway, 7.56) == (0.22, 4.49)
    assert sttl_gate.spread(halfway, whole, 7.56) == (0.465, 4.49)
    assert sttl_gate.spread(halfway, halfway, 7.07) == (0.465, 4.0)
    with pytest.raises(sttl_gate.GateError, match="do not fit"):
        sttl_gate.spread(halfway, halfway, 7.065)


def test_shield_lies_beside_the_trunk_and_floats_nowhere():
    """The VSS line lies M3.b 0.21 under I1's trunk (above I2's) to its right end and takes a
    Via3 from a VSS riser that crosses it; a line no riser crosses is not drawn, and one with
    no room is not made."""
    router = sttl_gate.Router(sttl_gate.Wiring(), um(8))
    router._commit("I1", [("Metal3", box(1, 2, 9, 2.2))])
    router._commit("I2", [("Metal3", box(1, 4, 9, 4.2))])
    assert router.shield("I1") and router.shield("I2")
    assert router.shields == [box(1, 1.59, 9, 1.79), box(1, 4.41, 9, 4.61)]
    router._commit("VSS", [("Metal4", box(5, 0.5, 5.2, 3))])         # crosses I1's line only
    router.ground_shields()
    vss = router.routes["VSS"]
    assert ("Metal3", box(1, 1.59, 9, 1.79)) in vss
    assert ("Metal3", box(1, 4.41, 9, 4.61)) not in vss
    assert [b for name, b in vss if name == "Via3"] == [box(5.005, 1.595, 5.195, 1.785)]
    blocked = sttl_gate.Router(sttl_gate.Wiring(), um(8))
    blocked._commit("I1", [("Metal3", box(1, 2, 9, 2.2))])
    blocked._commit("ES", [("Metal3", box(0, 1.2, 10, 1.75))])      # under the trunk, no room
    assert not blocked.shield("I1") and blocked.shields == []


@pytest.mark.parametrize("threshold", ["2", "6"])
def test_es_passes_i1_beyond_its_shield(threshold):
    """ES's Metal3 runs beside I1's trunk no nearer than a shield and its spaces (0.62 um)."""
    layout = db.Layout()
    layout.dbu = DBU
    drawn = sttl_gate.draw(layout.create_cell("g"), UNITS, threshold)
    trunk = next(b for name, b in drawn.routes["I1"] if name == "Metal3")
    es = [b for name, b in drawn.routes["ES"] if name == "Metal3"]
    beside = [b for b in es if min(b.right, trunk.right) > max(b.left, trunk.left)]
    assert beside and all(trunk.bottom - b.top >= um(0.62) or b.bottom - trunk.top >= um(0.62)
                          for b in beside)
    assert any(name == "Metal3" and b.top == trunk.bottom - um(0.21) for name, b in drawn.routes["VSS"])


# ---------------------------------------------------------------- the built gates

@pytest.mark.parametrize("gate", sorted(GATES))
def test_gate_is_a_block_of_whole_sites_and_rows(built, gate):
    gds, lef = built(gate)
    layout, top = read(gds)
    assert top.name == gate
    outline = region(layout, top, "prBoundary")
    assert outline.count() == 1
    frame = outline.bbox()
    assert (frame.left, frame.bottom) == (0, 0)
    assert frame.width() % um(template.SITE_W) == 0
    assert frame.height() % um(template.ROW_H) == 0 and frame.height() >= 2 * um(template.ROW_H)
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert catalogue.lookup(gate)["row"] is False and catalogue.lookup(gate)["function"] == {}


@pytest.mark.parametrize("gate", sorted(GATES))
def test_rails_full_width_and_shared(built, gate):
    """Every rail is Metal1 across the whole width and carries its pin: VSS at rows 0, 2, ...,
    VDD between, as the flipped odd rows share them."""
    gds, _ = built(gate)
    layout, top = read(gds)
    frame = region(layout, top, "prBoundary").bbox()
    metal1 = region(layout, top, "Metal1")
    labels = texts(layout, top, "Metal1.text")
    rows = frame.height() // um(template.ROW_H)
    for r in range(rows + 1):
        y = r * um(template.ROW_H)
        rail = db.Box(0, y - um(template.RAIL_HALF), frame.width(), y + um(template.RAIL_HALF))
        assert (db.Region(rail) - metal1).is_empty(), f"rail {r}"
        assert [name for name, p in labels if rail.contains(p)] == ["VSS" if r % 2 == 0 else "VDD"]
    assert sorted({name for name, _ in labels}) == ["VDD", "VSS"]


@pytest.mark.parametrize("gate", sorted(GATES))
def test_ports_on_metal2_at_the_edge(built, gate):
    gds, lef = built(gate)
    layout, top = read(gds)
    frame = region(layout, top, "prBoundary").bbox()
    metal2 = region(layout, top, "Metal2")
    pins = list(region(layout, top, "Metal2.pin").each())
    labels = dict(texts(layout, top, "Metal2.text"))
    signals = [p for p in catalogue.lookup(gate)["ports"] if p not in ("VDD", "VSS")]
    assert sorted(labels) == sorted(signals)
    for name in signals:
        holding = [p for p in pins if p.bbox().contains(labels[name])]
        assert len(holding) == 1, name
        box = holding[0].bbox()
        assert box.bottom == frame.bottom or box.top == frame.top, f"{name} at {box}"
        assert (db.Region(box) - metal2).is_empty(), name
        assert f"PIN {name}\n" in lef.read_text()
    assert len(pins) == len(signals)


@pytest.mark.parametrize("gate", sorted(GATES))
def test_no_leaf_label_left_and_inner_nets_named(built, gate):
    """The leaves' port labels are gone; I1, I2 and ES carry a label on their Metal3 trunks and
    SA, SB on the sense amplifier's Metal1, all on the drawing layers (names, not pins)."""
    gds, _ = built(gate)
    layout, top = read(gds)
    for name in ("Metal1.text", "Metal2.text", "Metal5.text", "TopMetal1.text"):
        assert {t for t, _ in texts(layout, top, name)} <= set(catalogue.lookup(gate)["ports"]), name
    for name in ("Metal5.pin", "TopMetal1.pin"):
        assert region(layout, top, name).is_empty()
    metal3 = region(layout, top, "Metal3")
    inner = dict(texts(layout, top, "Metal3"))
    assert sorted(inner) == sorted(sttl_gate.PROBES)
    for name, point in inner.items():
        assert metal3.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name
    assert {t for t, _ in texts(layout, top, "Metal1")} == set(sttl_gate.KEPT_LABELS)


@pytest.mark.parametrize("gate", sorted(GATES))
def test_two_equal_networks_of_mim(built, gate):
    """24 MIMs under two TopMetal1 sheets, each sheet over eleven units and one half."""
    gds, _ = built(gate)
    layout, top = read(gds)
    mims = region(layout, top, "MIM")
    sheets = list(region(layout, top, "TopMetal1").each())
    assert mims.count() == 24 and len(sheets) == 2
    unit, half = capnet.DEFAULT_UNIT, capnet.half_side(capnet.DEFAULT_UNIT)
    for sheet in sheets:
        under = mims & db.Region(sheet)
        assert under.count() == 12
        assert under.area() * DBU ** 2 == pytest.approx(11 * unit ** 2 + half ** 2)
    assert not math.isclose(sheets[0].bbox().bottom, sheets[1].bbox().bottom)


# ---------------------------------------------------------------- the router's rules

def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def test_wire_space_just_past_the_limit():
    """Two nets' Metal2 wires M2.b 0.21 apart pass, 0.205 apart do not, whichever came first;
    a leaf's line wider than 0.39 keeps them M2.e 0.24 away, one of 0.39 M2.b; one net's wires
    may touch but not nearly touch."""
    for first, second in (("a", "b"), ("b", "a")):
        wiring = sttl_gate.Wiring()
        wiring.add("Metal2", box(0, 0, 0.2, 2), first)
        assert wiring.clear("Metal2", box(0.41, 0, 0.61, 2), second)
        assert not wiring.clear("Metal2", box(0.405, 0, 0.605, 2), second)
    wiring = sttl_gate.Wiring()
    wiring.obstacle("Metal2", db.Region(box(0, 0, 0.4, 2)))           # wider than 0.39: M2.e
    assert wiring.clear("Metal2", box(0.64, 0, 0.84, 2), "a")
    assert not wiring.clear("Metal2", box(0.635, 0, 0.835, 2), "a")
    wiring = sttl_gate.Wiring()
    wiring.obstacle("Metal2", db.Region(box(0, 0, 0.39, 2)))          # a line of 0.39: M2.b
    assert wiring.clear("Metal2", box(0.6, 0, 0.8, 2), "a")
    assert not wiring.clear("Metal2", box(0.595, 0, 0.795, 2), "a")
    wiring = sttl_gate.Wiring()
    wiring.add("Metal2", box(0, 0, 0.2, 2), "a")
    assert wiring.clear("Metal2", box(0.2, 0, 0.4, 2), "a")          # touching: one wire
    assert not wiring.clear("Metal2", box(0.3, 0, 0.5, 2), "a")      # a 0.10 notch
    wiring.add("Via1", box(0, 0, 0.19, 0.19), "a")
    assert wiring.clear("Via1", box(0.41, 0, 0.6, 0.19), "b")        # V1.b 0.22
    assert not wiring.clear("Via1", box(0.405, 0, 0.595, 0.19), "b")


def test_a_pin_keeps_room_for_its_via_until_wired():
    """Another net's Metal2 may pass a pin not yet wired only where one of the pin's Via1
    landings stays M2.b clear; the pin's own net may cover it, and once wired anyone may."""
    pin = sttl_gate.Terminal("X0", "pin", [(um(0.2), um(0.2)), (um(0.2), um(1.0))], name="x.X")
    wiring = sttl_gate.Wiring()
    wiring.expect(pin)
    across = box(0.1, -1, 0.3, 2)                                    # over both landings
    low = box(0.1, -1, 0.3, 0.6)                                     # the upper one stays free
    assert wiring.clear("Metal2", across, "X0")
    assert not wiring.clear("Metal2", across, "R")
    assert wiring.clear("Metal2", low, "R")
    assert wiring.clear("Metal2", box(0.1, -1, 0.3, 0.645), "R")     # 0.21 under the landing
    assert not wiring.clear("Metal2", box(0.1, -1, 0.3, 0.65), "R")  # 0.205
    wiring.settle("X0")
    assert wiring.clear("Metal2", across, "R")


def test_segments_keep_endcap_and_area():
    """A wire 0.20 wide reaches ENDCAP 0.05 past the cut at each end and at least M2.d's
    0.144 um2 (0.72 um long); a port's wire stops at the edge; a point is a 0.38 um pad."""
    wire = sttl_gate._segment(0, 0, 0, um(2.0))
    assert (wire.width(), wire.bottom, wire.top) == (um(0.2), -um(0.145), um(2.145))
    short = sttl_gate._segment(0, 0, 0, um(0.1))
    assert short.width() * short.height() * DBU ** 2 >= sttl_gate.MIN_AREA - 1e-9
    assert short.bottom <= -um(0.145) and short.top >= um(0.245)
    port = sttl_gate._segment(0, 0, 0, um(0.2), fixed=0)
    assert port.bottom == 0 and port.height() >= um(0.72)
    top = sttl_gate._segment(0, um(5.0), 0, um(4.9), fixed=um(5.0))
    assert top.top == um(5.0) and top.height() >= um(0.72)
    pad = sttl_gate._segment(0, 0, 0, 0)
    assert pad.width() == pad.height() == um(0.38)
    for b in (wire, short, port, top, pad):
        assert all(v % 5 == 0 for v in (b.left, b.bottom, b.right, b.top)), b


def test_pin_points_hold_a_via():
    """Every Via1 centre in a pin box keeps ENDCAP along one axis and V1.c along the other; a
    box too small for either gives none."""
    pin = box(0.73, 1.38, 1.21, 1.59)
    metal1 = db.Region(pin)
    points = sttl_gate.pin_points(pin)
    assert points and all(sttl_gate._landing(metal1, p) for p in points)
    assert sttl_gate.pin_points(box(0, 0, 0.2, 0.2)) == []
    assert not sttl_gate._landing(metal1, (um(0.80), um(1.485)))      # 0.025 endcap only


def test_a_net_with_no_room_names_itself():
    wiring = sttl_gate.Wiring()
    wiring.obstacle("Metal2", db.Region(box(0, 0, 10, 10)))
    router = sttl_gate.Router(wiring, um(10))
    terms = [sttl_gate.Terminal("ES", "pin", [(um(2), um(2))], name="a.ES"),
             sttl_gate.Terminal("ES", "pin", [(um(8), um(8))], name="b.E")]
    with pytest.raises(sttl_gate.RouteError, match="no route for net ES .a.ES, b.E.") as err:
        router.route("ES", terms)
    assert err.value.net == "ES"


class FakeLeaf:
    def __init__(self, sites, rows=1):
        self.sites, self.rows, self.kind = sites, rows, "fake"


def test_floorplan_rows_grow_and_overflow_fails():
    """Seven drivers of 5 sites, a phase generator of 11 and a detector of 5 beside a sense
    amplifier of 50 fit two rows of 79 sites; at 50 sites (the sense amplifier's own width)
    they take three; a block narrower than the sense amplifier fits none."""
    leaves = {"sense": FakeLeaf(50), "drv": FakeLeaf(5), "phase": FakeLeaf(11), "en": FakeLeaf(5)}
    rows, places = sttl_gate.floorplan(leaves, 79)
    assert rows == 2 and len(places) == 10
    for r in range(rows):
        spans = sorted((p.x, p.x + p.leaf.sites) for p in places if p.row == r)
        assert all(a[1] < b[0] for a, b in zip(spans, spans[1:])) and spans[-1][1] <= 79
    assert sttl_gate.floorplan(leaves, 50)[0] == 3
    with pytest.raises(sttl_gate.GateError, match="do not fit 49 sites"):
        sttl_gate.floorplan(leaves, 49)
