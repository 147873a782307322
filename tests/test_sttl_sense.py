"""sttl_sense: both reset variants build; the reset switches counted on the drawn layout (MOS
devices extracted by KLayout, gate net named by the RB pin); pins against PINS, each with room
for a Via1 landing; whole sites and one row; a reset value the cell does not draw is refused."""

from pathlib import Path

import klayout.db as db
import pytest

import ratioweight
from ratioweight import catalogue, tech, template
from ratioweight.pcells import sttl_sense

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = {"both": 2, "i2": 1}      # reset -> PMOS devices whose gate is RB


@pytest.fixture(scope="module")
def drawn():
    """reset -> (layout, cell) through ratioweight.create_cell, as make_cell.py builds it."""
    cells = {}
    for reset in VARIANTS:
        layout = db.Layout()
        layout.dbu = tech.DBU
        variant = ratioweight.create_cell(layout, "sttl_sense", {"reset": reset})
        cells[reset] = (layout, variant)
    return cells


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def texts(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return {}
    return {s.text.string: s.text.trans.disp.to_p() for s in cell.shapes(index).each(db.Shapes.STexts)}


def mos_devices(layout, cell):
    """(kind, gate net name) of every transistor finger extracted from the drawn layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    get = lambda name: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)  # noqa: E731
    activ, poly, cont, metal1 = get("Activ"), get("GatPoly"), get("Cont"), get("Metal1")
    nwell, psd = get("NWell"), get("pSD")
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal1.text"]), "labels")
    p_activ = activ & nwell & psd
    n_activ = activ - nwell - psd
    p_diff, n_diff = p_activ - poly, n_activ - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": p_diff, "G": p_activ & poly, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": n_diff, "G": n_activ & poly, "P": poly})
    for reg in (poly, cont, metal1, p_diff, n_diff):
        l2n.connect(reg)
    for lower in (poly, p_diff, n_diff):
        l2n.connect(lower, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()
    found = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            gate = device.net_for_terminal("G")
            found.append((device.device_class().name, gate.name if gate else None))
    return found


@pytest.mark.parametrize("reset", VARIANTS)
def test_variant_builds_one_row_of_whole_sites(drawn, reset):
    layout, cell = drawn[reset]
    box = region(layout, cell, "prBoundary").bbox()
    assert box.left == 0 and box.bottom == 0
    assert box.height() == round(template.ROW_H / tech.DBU)
    sites = box.width() / round(template.SITE_W / tech.DBU)
    assert sites == int(sites) == sttl_sense.SITES


@pytest.mark.parametrize("reset, switches", VARIANTS.items())
def test_reset_switches_counted_on_the_layout(drawn, reset, switches):
    devices = mos_devices(*drawn[reset])
    assert sum(1 for kind, gate in devices if kind == "PMOS" and gate == "RB") == switches
    assert sum(1 for kind, gate in devices if kind == "NMOS" and gate == "RB") == 0
    # Fingers of the circuit: 16 pair, 1 tail, 4 latch, 3 E, 2 inverter NMOS; 32 load and
    # mirror, 2 inverter PMOS and the switches.
    assert sum(1 for kind, _ in devices if kind == "NMOS") == 26
    assert sum(1 for kind, _ in devices if kind == "PMOS") == 34 + switches
    assert sum(1 for kind, gate in devices if gate == "I1") == 8
    assert sum(1 for kind, gate in devices if gate == "I2") == 8


@pytest.mark.parametrize("name", ["sttl_sense", "sttl_sense_i2"])
def test_schematic_has_the_same_switches(name):
    entry = catalogue.lookup(name)
    lines = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    rb_pmos = [ln for ln in lines if ln.startswith("X") and " RB " in ln and "sg13_lv_pmos" in ln]
    assert len(rb_pmos) == VARIANTS[entry["params"]["reset"]]
    header = next(ln for ln in lines if ln.startswith(".subckt"))
    assert header.split()[2:] == list(sttl_sense.PORTS) == list(entry["ports"])


@pytest.mark.parametrize("reset", VARIANTS)
def test_pins_agree_with_PINS(drawn, reset):
    layout, cell = drawn[reset]
    labels = texts(layout, cell, "Metal1.text")
    assert set(labels) == set(sttl_sense.PORTS)
    pins = region(layout, cell, "Metal1.pin")
    metal1 = region(layout, cell, "Metal1")
    for name, (x1, y1, x2, y2) in sttl_sense.PINS.items():
        box = db.DBox(x1, y1, x2, y2).to_itype(tech.DBU)
        assert box.contains(labels[name]), name
        assert (db.Region(box) - pins).is_empty(), f"{name}: PINS box not all pin shape"
        assert (db.Region(box) - metal1).is_empty(), f"{name}: pin not on Metal1"
    # The pin shapes are exactly the PINS boxes and the two rails.
    rails = [(0, *template.VSS_RAIL), (0, *template.VDD_RAIL)]
    boxes = [db.DBox(*b).to_itype(tech.DBU) for b in sttl_sense.PINS.values()]
    boxes += [db.DBox(x, y1, sttl_sense.W, y2).to_itype(tech.DBU) for x, y1, y2 in rails]
    assert (pins ^ db.Region(boxes).merged()).is_empty()


def landing_spots(pin_box, metal2):
    """Centres (on a 0.01 um grid) where a 0.19 um Via1 with V1.c1 end caps fits inside the pin
    and a router's Metal2 pad over it (the same box) keeps M2.b from the cell's Metal2."""
    cut, cap, side = tech.RULES["V1.a"], 0.05, 0.01
    space = round(tech.RULES["M2.b"] / tech.DBU)
    x1, y1, x2, y2 = pin_box
    spots = []
    for ex, ey in ((cut / 2 + cap, cut / 2 + side), (cut / 2 + side, cut / 2 + cap)):
        for i in range(round((x2 - x1 - 2 * ex) / 0.01) + 1):
            for j in range(round((y2 - y1 - 2 * ey) / 0.01) + 1):
                cx, cy = x1 + ex + 0.01 * i, y1 + ey + 0.01 * j
                pad = db.DBox(cx - ex, cy - ey, cx + ex, cy + ey).to_itype(tech.DBU)
                if (db.Region(pad).sized(space - 1) & metal2).is_empty():
                    spots.append((round(cx, 3), round(cy, 3)))
    return spots


@pytest.mark.parametrize("reset", VARIANTS)
def test_every_pin_takes_a_via1_landing(drawn, reset):
    layout, cell = drawn[reset]
    metal2 = region(layout, cell, "Metal2")
    for name, box in sttl_sense.PINS.items():
        assert landing_spots(box, metal2), name


def test_landing_needs_room():
    """A pin narrower than a landing, or one under Metal2, has no spot."""
    assert not landing_spots((0, 0, 0.20, 0.28), db.Region())
    assert landing_spots((0, 0, 0.21, 0.29), db.Region())
    over = db.Region(db.DBox(-1, 0.49, 1, 0.7).to_itype(tech.DBU))     # 0.20 um above the pad
    assert not landing_spots((0, 0, 0.21, 0.29), over)
    assert landing_spots((0, 0, 0.21, 0.29), over.moved(0, 10))          # M2.b exactly


@pytest.mark.parametrize("reset", VARIANTS)
def test_internal_nets_named_on_metal1_not_as_pins(drawn, reset):
    layout, cell = drawn[reset]
    named = texts(layout, cell, "Metal1")
    assert set(named) == {"SA", "SB"}
    assert not {"SA", "SB"} & set(texts(layout, cell, "Metal1.text"))


@pytest.mark.parametrize("bad", ["nokit", "", "BOTH", "i1", None, 2])
def test_bad_reset_is_refused(bad):
    layout = db.Layout()
    with pytest.raises(ValueError, match="reset"):
        ratioweight.create_cell(layout, "sttl_sense", {"reset": bad})
    cell = layout.create_cell("x")
    with pytest.raises(ValueError, match="reset"):
        sttl_sense.draw(cell, bad)


def test_catalogue_entries():
    for name, reset in (("sttl_sense", "both"), ("sttl_sense_i2", "i2")):
        entry = catalogue.lookup(name)
        assert entry["pcell"] == "sttl_sense" and entry["params"] == {"reset": reset}
        assert entry["row"] is False and entry["function"] == {}
