"""The STTL leaf cells sttl_drv, sttl_en1 and sttl_en3: each builds as a block of whole
sites, its pins lie on Metal1 with labels where the PINS dicts say and each holds a Via1
under free Metal2; gates other than "1" and "3" are refused; the stepped diffusion rows of
leafrow.py keep their pitches; the catalogue's functions and the schematics agree with the
circuits."""

import itertools
import re
from pathlib import Path

import klayout.db as db
import pytest

import ratioweight
from ratioweight import catalogue, template, tech
from ratioweight.char import expr
from ratioweight.pcells import leafrow, sttl_drv, sttl_en
from gdsread import read, region, um  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"sttl_drv": sttl_drv.PINS, "sttl_en1": sttl_en.PINS["1"], "sttl_en3": sttl_en.PINS["3"]}
DBU = tech.DBU


def pin_shapes(layout, cell):
    """{label: [pin box]} of the top cell's Metal1.pin shapes, by the Metal1.text inside each."""
    pins = [s.bbox() for s in cell.shapes(layout.find_layer(*tech.LAYERS["Metal1.pin"])).each()]
    found = {}
    for s in cell.shapes(layout.find_layer(*tech.LAYERS["Metal1.text"])).each(db.Shapes.STexts):
        point = s.text.trans.disp.to_p()
        found[s.text.string] = [b for b in pins if b.contains(point)]
    return found, pins


def box(b):
    return db.Box(*(um(v) for v in b))


# ---------------------------------------------------------------- the built cells

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_block_of_whole_sites(built, cell):
    gds, lef = built(cell)
    layout, top = read(gds)
    assert top.name == cell
    outline = region(layout, top, "prBoundary")
    assert outline.count() == 1
    frame = outline.bbox()
    assert (frame.left, frame.bottom, frame.height()) == (0, 0, um(template.ROW_H))
    assert frame.width() % um(template.SITE_W) == 0, f"{cell}: width {frame.width()} dbu"
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert catalogue.lookup(cell)["row"] is False


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_pins_on_metal1_as_the_pins_dict_says(built, cell):
    gds, _ = built(cell)
    layout, top = read(gds)
    pins = CELLS[cell]
    assert set(pins) == set(catalogue.lookup(cell)["ports"])
    found, shapes = pin_shapes(layout, top)
    assert set(found) == set(pins), f"labels {sorted(found)}"
    assert len(shapes) == len(pins), "a pin shape without its label, or one label too few"
    metal1 = region(layout, top, "Metal1")
    for name, b in pins.items():
        assert found[name] == [box(b)], f"{name}: drawn {found[name]}, PINS {b}"
        assert (db.Region(box(b)) - metal1).is_empty(), f"{name}: pin box not all Metal1"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_signal_pin_holds_a_via1_under_free_metal2(built, cell):
    """A 0.19 um Via1 at the pin box's centre with V1.c (0.01) round it and M1.c1's 0.05 at
    two opposite ends, and a Metal2 pad round it (M2.c1) M2.b from the cell's own Metal2."""
    gds, _ = built(cell)
    layout, top = read(gds)
    metal2 = region(layout, top, "Metal2")
    via, enc, end = tech.RULES["V1.a"], 0.01, 0.05
    for name, (x1, y1, x2, y2) in CELLS[cell].items():
        if name in ("VDD", "VSS"):
            continue
        w, h = x2 - x1, y2 - y1
        assert min(w, h) >= via + 2 * enc - 1e-9 and max(w, h) >= via + 2 * end - 1e-9, \
            f"{name}: {w:.3f} x {h:.3f} um holds no Via1"
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        pad = db.Box(um(cx - via / 2 - end), um(cy - via / 2 - 0.005),
                     um(cx + via / 2 + end), um(cy + via / 2 + 0.005))
        near = metal2.interacting(db.Region(pad.enlarged(um(tech.RULES["M2.b"]) - 1)))
        assert near.is_empty(), f"{name}: the cell's Metal2 is within M2.b of its Via1 pad"


def test_en3_is_the_narrowest_of_its_rows():
    """14 sites: the NMOS needs three diffusion rows (every unit has VSS at one end), and
    their Activ with Act.b to a neighbour does not fit 13."""
    span = sttl_en.G3[-1] - sttl_en.G3[0] + 2 * leafrow.HALF_ACTIV + tech.RULES["Act.b"]
    assert span <= template.width(sttl_en.SITES["3"]) + 1e-9
    assert span > template.width(sttl_en.SITES["3"] - 1)


# ---------------------------------------------------------------- parameters

@pytest.mark.parametrize("gates", ["2", "", "03", "3 ", "13"])
def test_undrawn_gates_are_a_clear_error(gates):
    with pytest.raises(ValueError, match=r"sttl_en: gates '.*' is not drawn; gates: 1, 3$"):
        ratioweight.create_cell(db.Layout(), "sttl_en", {"gates": gates})


def test_sttl_en_draw_refuses_undrawn_gates():
    layout = db.Layout()
    layout.dbu = DBU
    with pytest.raises(ValueError, match="gates '2' is not drawn"):
        sttl_en.draw(layout.create_cell("e"), "2")


def test_sttl_drv_takes_no_parameter():
    with pytest.raises(ValueError, match="sttl_drv: unknown parameter 'gates'"):
        ratioweight.create_cell(db.Layout(), "sttl_drv", {"gates": "1"})


@pytest.mark.parametrize("gates, sites", [("1", 5), ("3", 14)])
def test_create_cell_draws_each_gates(gates, sites):
    layout = db.Layout()
    layout.dbu = DBU
    cell = ratioweight.create_cell(layout, "sttl_en", {"gates": gates})
    boundary = region(layout, cell, "prBoundary").bbox()
    assert boundary.width() == um(template.width(sites))


# ---------------------------------------------------------------- leafrow

def band(widths, gates, **where):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("b")
    cols = leafrow.place_band(cell, "sg13_lv_nmos", widths, gates, **where)
    return layout, cell, cols


def contact_columns(layout, cell):
    """Cont boxes grouped by their x centre (dbu)."""
    out = {}
    for s in cell.shapes(layout.find_layer(*tech.LAYERS["Cont"])).each():
        b = s.bbox()
        out.setdefault(b.center().x, []).append(b)
    return out


@pytest.mark.parametrize("widths, kept", [((0.50, 0.60), 1), ((0.60, 0.50), 0)])
def test_a_step_keeps_the_wider_devices_contacts(widths, kept):
    gates = [1.0, round(1.0 + leafrow.STEP_PITCH, 3)]
    layout, cell, cols = band(list(widths), gates, bottom=0.48)
    shared = gates[0] + leafrow.COLUMN if kept == 0 else gates[1] - leafrow.COLUMN
    assert cols == [round(gates[0] - leafrow.COLUMN, 3), round(shared, 3),
                    round(gates[1] + leafrow.COLUMN, 3)]
    columns = contact_columns(layout, cell)
    assert sorted(columns) == [um(c) for c in cols], "the narrower device's contacts stayed"
    # The wide Activ keeps Gat.d from the narrow gate and holds every contact by Cnt.c.
    activ = region(layout, cell, "Activ")
    assert activ.count() == 1
    narrow = 1 - kept
    top = um(0.48 + min(widths))
    wide_part = (activ & db.Region(db.Box(0, top, um(10), um(2)))).bbox()
    edge = um(gates[narrow] + tech.LMIN / 2) if narrow == 0 else um(gates[narrow] - tech.LMIN / 2)
    gap = wide_part.left - edge if narrow == 0 else edge - wide_part.right
    assert gap == um(tech.RULES["Gat.d"])
    cont = region(layout, cell, "Cont")
    assert (cont.sized(um(tech.RULES["Cnt.c"])) - activ).is_empty()


def test_equal_widths_at_a_step_keep_the_right_devices_contacts():
    gates = [1.0, round(1.0 + leafrow.STEP_PITCH, 3)]
    _, _, cols = band([0.60, 0.60], gates, bottom=0.48)
    assert cols[1] == round(gates[1] - leafrow.COLUMN, 3)


@pytest.mark.parametrize("widths, pitch, ok", [
    ((0.6, 0.6), tech.CONTACTED_PITCH, True),
    ((0.6, 0.5), tech.CONTACTED_PITCH, False),        # unequal at the contacted pitch
    ((0.5, 0.6), leafrow.STEP_PITCH - 0.001, False),
    ((0.5, 0.6), leafrow.STEP_PITCH, True),
    ((0.5, 0.6), leafrow.STEP_PITCH + 0.001, False),
    ((0.6, 0.6), leafrow.BREAK_PITCH - 0.001, False),
    ((0.6, 0.6), leafrow.BREAK_PITCH, True),
])
def test_pitches_just_past_each_limit(widths, pitch, ok):
    gates = [1.0, round(1.0 + pitch, 3)]
    if ok:
        band(list(widths), gates, bottom=0.48)
    else:
        with pytest.raises(ValueError, match="apart"):
            band(list(widths), gates, bottom=0.48)


@pytest.mark.parametrize("widths, gates, where, message", [
    ([0.6], [1.0, 1.51], {"bottom": 0.48}, "1 widths for 2 gates"),
    ([], [], {"bottom": 0.48}, "0 widths for 0 gates"),
    ([0.6], [1.0], {}, "bottom or its top"),
    ([0.6], [1.0], {"bottom": 0.48, "top": 3.3}, "bottom or its top"),
])
def test_garbled_band_is_refused(widths, gates, where, message):
    with pytest.raises(ValueError, match=message):
        band(widths, gates, **where)


def test_constants_from_the_rules():
    assert leafrow.STEP_PITCH == pytest.approx(0.54)
    assert leafrow.HALF_ACTIV == pytest.approx(0.405)
    assert leafrow.BREAK_PITCH == pytest.approx(1.02)
    assert leafrow.COLUMN == pytest.approx(0.255)


# ---------------------------------------------------------------- functions and schematics

def truth(cell):
    entry = catalogue.lookup(cell)
    inputs = [p for p, d in entry["ports"].items() if d == "INPUT"]
    trees = {o: expr.parse_over(f, inputs) for o, f in entry["function"].items()}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        yield values, {o: expr.evaluate(t, values) for o, t in trees.items()}


def test_drv_function_is_x_or_r():
    for v, out in truth("sttl_drv"):
        assert out == {"P": v["X"] | v["R"]}


def test_en1_function():
    for v, out in truth("sttl_en1"):
        done = 1 - (v["Q0"] & v["QB0"])
        assert out == {"ENB": done, "EN": 1 - done}


def test_en3_function_falls_once_all_three_are_done():
    for v, out in truth("sttl_en3"):
        done = [1 - (v[f"Q{k}"] & v[f"QB{k}"]) for k in range(3)]
        assert out["EN"] == 1 - (done[0] & done[1] & done[2])
        assert out["ENB"] == 1 - out["EN"]
    precharge = {p: 1 for p in ("Q0", "QB0", "Q1", "QB1", "Q2", "QB2")}
    tree = expr.parse(catalogue.lookup("sttl_en3")["function"]["EN"])
    assert expr.evaluate(tree, precharge) == 1


DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=1$")


def schematic(cell, folder=ROOT / "cells"):
    """(ports, [(d, g, s, b, model, w, l)]) of FOLDER/CELL.spice; an unparsed line fails."""
    ports, devices = None, []
    for line in (folder / f"{cell}.spice").read_text().splitlines():
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            _, name, *ports = line.split()
            assert name == cell
        elif line.startswith(".ends"):
            assert line.split()[1:] == [cell]
        else:
            match = DEVICE.match(line)
            assert match, f"unparsed line: {line}"
            d, g, s, b, model, w, l = match.groups()
            devices.append((d, g, s, b, model, float(w), float(l)))
    return ports, devices


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_schematic_ports_and_sizes(cell):
    ports, devices = schematic(cell)
    assert ports == list(catalogue.lookup(cell)["ports"])
    assert all(l == pytest.approx(tech.LMIN) for *_, l in devices)
    for d, g, s, b, model, w, l in devices:
        assert b == ("VDD" if model == "sg13_lv_pmos" else "VSS")
    module = sttl_drv if cell == "sttl_drv" else sttl_en
    if cell == "sttl_drv":
        w_n, w_p = module.W_N, module.W_P
    elif cell == "sttl_en1":
        w_n, w_p = module.W1_N, module.W1_P
    else:
        w_n, w_p = module.W3_N, module.W3_P
    drawn = sorted([("sg13_lv_nmos", w) for w in w_n] + [("sg13_lv_pmos", w) for w in w_p])
    assert sorted((m, w) for _, _, _, _, m, w, _ in devices) == drawn


@pytest.mark.parametrize("old, new", [("ng=1", "ng="), ("w=0.84u", "w=0.84"), ("XP1 m X", "XP1 m")])
def test_garbled_schematic_line_fails(tmp_path, old, new):
    text = (ROOT / "cells" / "sttl_drv.spice").read_text().replace(old, new, 1)
    (tmp_path / "sttl_drv.spice").write_text(text)
    with pytest.raises(AssertionError, match="unparsed line"):
        schematic("sttl_drv", tmp_path)
