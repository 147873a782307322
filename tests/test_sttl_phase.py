"""sttl_phase, the STTL gate's event-order generator: it builds as a block of whole sites, the
fewest its two diffusion chains fit; its pins lie on Metal1 with labels where PINS says, each
holding a Via1 at its access points; it takes no parameter; the catalogue's functions and the
schematic agree with the circuit (RB = !E, R = E, ES = E; d0 and ES inverters long-channel)."""

import re
from pathlib import Path

import klayout.db as db
import pytest

import ratioweight
from ratioweight import catalogue, template, tech
from ratioweight.char import expr
from ratioweight.pcells import sttl_phase
from gdsread import read, region, um  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "sttl_phase"
DBU = tech.DBU
SIGNALS = ("E", "RB", "R", "ES")


def labelled_pins(layout, cell):
    """{label: [Metal1.pin boxes holding its point]} and every Metal1.pin box of the top cell."""
    boxes = [s.bbox() for s in cell.shapes(layout.find_layer(*tech.LAYERS["Metal1.pin"])).each()]
    found = {}
    for s in cell.shapes(layout.find_layer(*tech.LAYERS["Metal1.text"])).each(db.Shapes.STexts):
        point = s.text.trans.disp.to_p()
        found.setdefault(s.text.string, []).extend(b for b in boxes if b.contains(point))
    return found, boxes


def box(b):
    return db.Box(*(um(v) for v in b))


# ---------------------------------------------------------------- the built cell

def test_builds_as_one_flat_block_of_whole_sites(built):
    gds, lef = built(CELL)
    layout, top = read(gds)
    assert [c.name for c in layout.each_cell()] == [CELL]
    frame = region(layout, top, "prBoundary")
    assert frame.count() == 1
    frame = frame.bbox()
    assert (frame.left, frame.bottom, frame.height()) == (0, 0, um(template.ROW_H))
    assert frame.width() % um(template.SITE_W) == 0, f"width {frame.width()} dbu"
    assert frame.width() == um(template.width(sttl_phase.SITES))
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert f"SIZE {template.width(sttl_phase.SITES):g} BY {template.ROW_H:g} ;" in text
    assert catalogue.lookup(CELL)["row"] is False


def test_twelve_transistors_and_no_metal2(built):
    """Routing inside is GatPoly and Metal1 only; twelve gates over Activ (R in two fingers)."""
    gds, _ = built(CELL)
    layout, top = read(gds)
    assert region(layout, top, "Metal2").is_empty()
    assert region(layout, top, "Via1").is_empty()
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    assert gates.count() == 12


def test_pins_on_metal1_as_pins_says(built):
    gds, _ = built(CELL)
    layout, top = read(gds)
    assert set(sttl_phase.PINS) == set(catalogue.lookup(CELL)["ports"])
    found, boxes = labelled_pins(layout, top)
    assert set(found) == set(sttl_phase.PINS), f"labels {sorted(found)}"
    assert len(boxes) == len(sttl_phase.PINS), "a pin shape without its label, or a label too few"
    metal1 = region(layout, top, "Metal1")
    for name, b in sttl_phase.PINS.items():
        assert found[name] == [box(b)], f"{name}: drawn {found[name]}, PINS {b}"
        assert (db.Region(box(b)) - metal1).is_empty(), f"{name}: pin box not all Metal1"


def holds_via1(pin_box, x, y) -> bool:
    """A 0.19 um Via1 centred at (x, y) with V1.c (0.01) round it and M1.c1 (0.05) at two
    opposite ends lies inside PIN_BOX."""
    pin = db.Region(box(pin_box))
    half, side, end = um(tech.RULES["V1.a"]) // 2, um(0.01), um(tech.RULES["M1.c1"])
    across = db.Box(um(x) - half - end, um(y) - half - side, um(x) + half + end, um(y) + half + side)
    along = db.Box(um(x) - half - side, um(y) - half - end, um(x) + half + side, um(y) + half + end)
    return any((db.Region(b) - pin).is_empty() for b in (across, along))


@pytest.mark.parametrize("name", SIGNALS)
def test_each_signal_pin_holds_a_via1_at_its_access_points(name):
    """Each access point is on x = 0.48 k and a 0.42 um track, and holds a Via1 in its pin."""
    points = sttl_phase.ACCESS[name]
    assert points, f"{name}: no access point"
    for x, y in points:
        assert um(x) % um(template.PIN_X_PITCH) == 0 and um(x) > 0, f"{name}: x {x} off the 0.48 um grid"
        assert um(y) % um(template.PIN_Y_PITCH) == 0, f"{name}: y {y} off the 0.42 um tracks"
        assert holds_via1(sttl_phase.PINS[name], x, y), f"{name}: no Via1 landing at ({x}, {y})"


@pytest.mark.parametrize("name, dx, dy", [("ES", 0, -0.005), ("RB", 0.01, 0)])
def test_a_via1_landing_just_past_a_pin_edge_is_refused(name, dx, dy):
    """ES's lowest landing ends at its pin's lower edge and RB's 5 nm inside its right edge;
    moved past that edge, each is refused."""
    x, y = sttl_phase.ACCESS[name][0]
    assert holds_via1(sttl_phase.PINS[name], x, y)
    assert not holds_via1(sttl_phase.PINS[name], round(x + dx, 3), round(y + dy, 3))


def test_eleven_sites_are_the_fewest():
    """The two chains with Act.b between them and the d0 line's descent at the left (Gat.b,
    Gat.a, Gat.d) end Act.b / 2 inside 11 sites and do not fit 10."""
    need = sttl_phase.RIGHT_END + tech.RULES["Act.b"] / 2
    assert need <= template.width(sttl_phase.SITES) + 1e-9
    assert need > template.width(sttl_phase.SITES - 1)


def test_draw_refuses_a_cell_one_site_short(monkeypatch):
    layout = db.Layout()
    layout.dbu = DBU
    monkeypatch.setattr(sttl_phase, "SITES", sttl_phase.SITES - 1)
    with pytest.raises(RuntimeError, match="sttl_phase: the rows end at 5.08 um, past 4.8 um"):
        sttl_phase.draw(layout.create_cell("p"))


def test_gate_pitch_steps_where_widths_differ():
    """Contacted pitch 0.51 um for equal widths at l = 0.13; STEP (0.03) more where the width
    changes; 0.725 um from a long-channel gate to a wide one."""
    assert sttl_phase.STEP == pytest.approx(0.03)
    g = sttl_phase.G_A
    assert [round(b - a, 3) for a, b in zip(g, g[1:])] == [0.725, 0.51, 0.54]
    assert round(sttl_phase.G_B[1] - sttl_phase.G_B[0], 3) == 0.725
    assert round(sttl_phase.X_B - sttl_phase.chain_end(sttl_phase.CHAIN_A, g), 3) == tech.RULES["Act.b"]


# ---------------------------------------------------------------- parameters and catalogue

def test_takes_no_parameter():
    with pytest.raises(ValueError, match="sttl_phase: unknown parameter 'drive'"):
        ratioweight.create_cell(db.Layout(), "sttl_phase", {"drive": "1"})


def test_create_cell_draws_it():
    layout = db.Layout()
    layout.dbu = DBU
    cell = ratioweight.create_cell(layout, "sttl_phase", {})
    assert region(layout, cell, "prBoundary").bbox().width() == um(template.width(sttl_phase.SITES))


def test_functions_give_the_events():
    entry = catalogue.lookup(CELL)
    inputs = [p for p, d in entry["ports"].items() if d == "INPUT"]
    assert inputs == ["E"]
    want = {"RB": lambda e: 1 - e, "R": lambda e: e, "ES": lambda e: e}
    assert set(entry["function"]) == set(want)
    for out, text in entry["function"].items():
        tree = expr.parse_over(text, inputs)
        for e in (0, 1):
            assert expr.evaluate(tree, {"E": e}) == want[out](e), f"{out} = {text} at E = {e}"


def test_a_garbled_function_is_refused():
    with pytest.raises(expr.ExprError):
        expr.parse_over("!E&", ["E"])
    with pytest.raises(expr.ExprError):
        expr.parse_over("!EN", ["E"])


def _devices(text):
    """(name, d, g, s, b, model, w, l) of each device line of a subckt."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(p.split("=") for p in words[6:])
            found.append((*words[:6], float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))))
    return found


def test_schematic_is_the_circuit():
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    assert head and head.group(1) == CELL
    assert head.group(2).split() == list(catalogue.lookup(CELL)["ports"])
    by_output = {}
    for name, d, g, s, b, model, w, l in _devices(text):
        supply = "VDD" if model == "sg13_lv_pmos" else "VSS"
        assert (s, b) == (supply, supply), f"{name}: source or bulk not on {supply}"
        by_output.setdefault((d, g, model), []).append((w, l))
    want = {("RB", "E", "sg13_lv_nmos"): [(0.50, 0.13)], ("RB", "E", "sg13_lv_pmos"): [(0.84, 0.13)],
            ("r0", "E", "sg13_lv_nmos"): [(0.30, 0.13)], ("r0", "E", "sg13_lv_pmos"): [(0.50, 0.13)],
            ("R", "r0", "sg13_lv_nmos"): [(0.50, 0.13)] * 2, ("R", "r0", "sg13_lv_pmos"): [(0.84, 0.13)] * 2,
            ("d0", "R", "sg13_lv_nmos"): [(0.30, 0.50)], ("d0", "R", "sg13_lv_pmos"): [(0.50, 0.50)],
            ("ES", "d0", "sg13_lv_nmos"): [(0.30, 0.50)], ("ES", "d0", "sg13_lv_pmos"): [(0.50, 0.50)]}
    assert by_output == want


def test_drawn_devices_are_the_schematics():
    """Each device column of the PCell has the schematic's widths and length."""
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    drawn = sorted((w, l) for _, w_n, w_p, l in sttl_phase.CHAIN_A + sttl_phase.CHAIN_B for w in (w_n, w_p))
    assert drawn == sorted((w, l) for *_, w, l in _devices(text))
