"""cnt73's layout: its leaves are the schematic's instances, its networks counter73's, the
capnets' shelves and the rows by hand at their limits, the router's Metal4 joins and its
limit of tries, and the drawn block: whole sites and rows, its ports on Metal2 at the edge,
every leaf and capnet placed, the MIMs under each sheet equal to counter73.networks(), and
nothing past the outline but the edge rails' halves."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import catalogue, counter73, lef, tech, template
from ratioweight.pcells import capnet, cnt73
from ratioweight.pcells import sttl_gate as gate
from gdsread import um  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DBU = tech.DBU


def subckt_lines(path: Path, name: str) -> list[str]:
    """The instance lines of subcircuit NAME in PATH, continuation lines joined."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("*")[0].rstrip() if not raw.startswith("+") else raw
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == name
            if inside:
                lines.append(line)
            continue
        if inside and line.lower().startswith(".ends"):
            break
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line.strip():
            lines.append(line)
    return lines


def schematic_leaves() -> dict:
    """{instance: (cell, {pin: net})} of cells/cnt73.spice, pins named by each leaf's own
    schematic cells/CELL.spice."""
    found = {}
    for line in subckt_lines(ROOT / "cells" / "cnt73.spice", "cnt73")[1:]:
        words = line.split()
        if not words[0].lower().startswith("x") or "cap_cmim" in words:
            continue
        cell, nets = words[-1], words[1:-1]
        pins = subckt_lines(ROOT / "cells" / f"{cell}.spice", cell)[0].split()[2:]
        found[words[0]] = (cell, dict(zip(pins, nets)))
    return found


def catalogue_cell(pcell: str, params: dict) -> str:
    return next(name for name, e in catalogue.CELLS.items()
                if e["pcell"] == pcell and e["params"] == params)


# ---------------------------------------------------------------- leaves and networks

def test_leaves_are_the_schematics_instances():
    """Every leaf instance with its cell and each pin's net as cells/cnt73.spice has it; only
    the pins that the schematic leaves on a net of their own (xesb's EN) are left out."""
    want = schematic_leaves()
    got = cnt73.leaves()
    assert sorted(got) == sorted(want)
    for name, (pcell, params, nets) in got.items():
        cell, pins = want[name]
        assert catalogue_cell(pcell, params) == cell, name
        assert {p: pins[p] for p in nets} == nets, name
        left_out = set(pins) - set(nets) - {"VDD", "VSS"}
        assert left_out <= {"EN"} and (not left_out or name == "xesb"), name


def test_plates_are_counter73s_networks_one_plate_a_net():
    for node, network in counter73.networks().items():
        plates = cnt73.plates(network)
        assert {net: w for w, net in plates} == network
        assert len({net for _, net in plates}) == len(plates), node


@pytest.mark.parametrize("network, message", [
    ({"VSS": 0.0}, "not whole units"),
    ({"VSS": 1.25}, "not whole units"),
    ({"VSS": -1.0}, "not whole units"),
])
def test_bad_units_are_refused(network, message):
    with pytest.raises(cnt73.CounterError, match=message):
        cnt73.plates(network)


@pytest.mark.parametrize("text", ["", None, "-1", "a", "3.5", "1 2"])
def test_bad_sites_or_rows_are_refused_before_drawing(text):
    import ratioweight

    layout = db.Layout()
    for name in ("sites", "rows"):
        with pytest.raises(ValueError, match=f"{name} .* is not a whole number"):
            ratioweight.create_cell(layout, "cnt73", {name: text})
    assert layout.cells() == 0
    assert cnt73.parse_count("rows", " 3 ") == 3 and cnt73.parse_count("sites", "0") == 0


def test_routing_order_holds_every_net_once():
    nets = {n for _, _, pins in cnt73.leaves().values() for n in pins.values()} | set(counter73.networks())
    got = cnt73.order(nets)
    assert sorted(got) == sorted(nets) and len(got) == len(set(got))
    assert cnt73.order({"Y0", "Q_Y1", "RB"}) == ["Q_Y1", "RB", "Y0"]


# ---------------------------------------------------------------- capnets and rows by hand

# Two networks of one unit: each capnet 2.85 + 1.18 (tap) = 4.03 um wide, 2.85 tall, its sheet
# from 0.60 to 2.25. Side by side: 0.82 + 4.03 + 1.64 + 4.03 + 0.82 = 11.34 um wide, and
# from 0.22 (the sheet 0.82 up) to 2.85 + 0.22 under the top: 3.29 um tall. One above the
# other: 0.82 + 4.03 + 0.82 = 5.67 wide, the upper one 2.25 + 1.64 - 0.60 = 3.29 above the
# lower: 0.22 + 3.29 + 3.07 = 6.58 tall.
PAIR = {"A": {"x": 1.0}, "B": {"y": 1.0}}


def test_shelves_side_by_side_just_fit():
    spots = cnt73.shelves(PAIR, 11.34, 3.29)
    assert spots == {"A": (8, (0.82, 0.22)), "B": (8, (6.49, 0.22))}
    assert cnt73.shelves(PAIR, 11.335, 3.29) is None


def test_shelves_stacked_just_fit():
    spots = cnt73.shelves(PAIR, 5.67, 6.58)
    assert sorted(y for _, (_, y) in spots.values()) == [0.22, 3.51]
    assert all(x == 0.82 for _, (x, _) in spots.values())
    assert cnt73.shelves(PAIR, 5.665, 6.58) is None
    assert cnt73.shelves(PAIR, 5.67, 6.575) is None


def test_shelves_share_the_slack():
    """A wider and taller footprint puts the slack between the capnets and the edges alike."""
    spots = cnt73.shelves(PAIR, 12.34, 3.29)
    (_, (xa, _)), (_, (xb, _)) = spots["A"], spots["B"]
    assert xa == pytest.approx(0.82 + 1 / 3, abs=0.005)
    assert xb - (xa + 4.03) == pytest.approx(1.64 + 1 / 3, abs=0.01)


class FakeLeaf:
    def __init__(self, sites):
        self.sites, self.rows, self.kind = sites, 1, "fake"
        self.nets = {}


def fake(widths):
    table = {f"x{k}": ("fake", {}, {}) for k in range(len(widths))}
    kinds = {f"x{k}": FakeLeaf(w) for k, w in enumerate(widths)}
    return kinds, table


def test_rows_hold_the_widest_first_staggered_and_inside():
    """Two leaves of 50 sites and one of 5 in 2 rows of 58 sites: row 0 from site 1, row 1 from
    site 6, the small one beside the first up to a site from the edge; at 57 sites it does not
    fit, nor does a leaf of 57 sites at 58."""
    kinds, table = fake([50, 50, 5])
    places = cnt73.place_rows(kinds, table, 58, 2)
    assert [(p.name, p.row, p.x) for p in places] == [("x0", 0, 1), ("x1", 1, 6), ("x2", 0, 52)]
    assert all(p.x + p.leaf.sites <= 58 - cnt73.EDGE_SITES for p in places)
    with pytest.raises(cnt73.CounterError, match="x2 .5 sites. does not fit 2 rows of 57 sites"):
        cnt73.place_rows(kinds, table, 57, 2)
    kinds, table = fake([50, 57, 5])
    with pytest.raises(cnt73.CounterError, match="x1 .57 sites. does not fit"):
        cnt73.place_rows(kinds, table, 58, 2)


def test_floorplan_that_cannot_fit_is_an_error():
    """Rows too narrow, or too few, for the leaves fail; left free, the least bounding box is
    58 sites x 2 rows (27.84 x 8.00 um), under one row of 109 sites (52.32 x 4.39)."""
    kinds, table = fake([50, 50, 5])
    with pytest.raises(cnt73.CounterError, match="fit no outline of 40 sites x 2 rows"):
        cnt73.floorplan(kinds, table, PAIR, sites=40, rows=2)
    with pytest.raises(cnt73.CounterError, match="fit no outline of 57 sites x 1 rows"):
        cnt73.floorplan(kinds, table, PAIR, sites=57, rows=1)
    sites, rows, places, spots = cnt73.floorplan(kinds, table, PAIR)
    assert (sites, rows) == (58, 2) and sorted(spots) == ["A", "B"]
    assert cnt73.floorplan(kinds, table, PAIR, rows=1)[:2] == (109, 1)


def test_extent_by_hand():
    """Even rows: the VSS rails' halves, 0.22 um, below and above; odd: the top row's NWell
    0.39 um above (4.17 - 3.78)."""
    assert cnt73.extent(10, 2) == (0.0, -0.22, 4.8, 7.78)
    assert cnt73.extent(10, 3) == (0.0, -0.22, 4.8, 11.73)
    assert cnt73.extent_area(10, 3) == pytest.approx(4.8 * 11.95)


# ---------------------------------------------------------------- the router's joins

def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def test_pins_that_no_metal2_leaves_join_by_metal4():
    """Two pins with Metal2 lines of a leaf between them, each on a Metal3 pad: no Metal2 riser
    joins them; with joins, a trunk of Metal3 and Metal4 risers with Via3 does."""
    def setup():
        wiring = gate.Wiring()
        wiring.obstacle("Metal2", db.Region(box(0, 2.4, 20, 2.6)))
        terms = [gate.Terminal("N", "pin", [(um(2), um(1))], name="a.N"),
                 gate.Terminal("N", "pin", [(um(12), um(4))], name="b.N")]
        return wiring, terms

    wiring, terms = setup()
    with pytest.raises(gate.RouteError, match="no route for net N"):
        gate.Router(wiring, um(6)).route("N", terms)
    wiring, terms = setup()
    router = gate.Router(wiring, um(6), {}, joins=True)
    router.route("N", terms)
    layers = {name for name, _ in router.routes["N"]}
    assert {"Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"} <= layers
    assert all(not b.overlaps(box(0, 2.4, 20, 2.6)) for name, b in router.routes["N"] if name == "Metal2")


def test_route_all_stops_after_its_tries():
    """A net with no room fails after one order with tries=1, as it does with no limit."""
    wiring = gate.Wiring()
    wiring.obstacle("Metal2", db.Region(box(0, 0, 10, 10)))
    terms = {"N": [gate.Terminal("N", "pin", [(um(2), um(2))], name="a.N"),
                   gate.Terminal("N", "pin", [(um(8), um(8))], name="b.N")]}
    for tries in (1, None):
        with pytest.raises(gate.RouteError, match="no route for net N"):
            gate.route_all(wiring, terms, um(10), order=["N"], shielded={}, joins=True, tries=tries)


# ---------------------------------------------------------------- the drawn block

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """cnt73 at the catalogue's parameters, drawn once: (layout, cell, Drawn, LEF text)."""
    import ratioweight

    params = catalogue.lookup("cnt73")["params"]
    ratioweight.create_cell(db.Layout(), "cnt73", dict(params))        # the parameters pass
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("cnt73")
    found = cnt73.draw(cell, int(params.get("sites", 0)), int(params.get("rows", 0)))
    out = tmp_path_factory.mktemp("cnt73")
    gds, abstract = out / "cnt73.gds", out / "cnt73.lef"
    layout.write(str(gds))
    lef.write_lef(str(gds), "cnt73", str(abstract), catalogue.lookup("cnt73")["ports"], row=False)
    return layout, cell, found, abstract.read_text()


def holds(outer: db.Box, inner: db.Box) -> bool:
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def layer_region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def layer_texts(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return [(s.text.string, s.text.trans.disp.to_p()) for s in cell.shapes(index).each(db.Shapes.STexts)]


def test_block_of_whole_sites_and_rows(drawn):
    layout, cell, found, text = drawn
    frame = layer_region(layout, cell, "prBoundary").bbox()
    assert (frame.left, frame.bottom) == (0, 0)
    assert frame.width() == found.sites * um(template.SITE_W) == um(found.width)
    assert frame.height() == found.rows * um(template.ROW_H) == um(found.height)
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    for name in ("Metal5", "TopMetal1"):
        assert re.search(rf"OBS\n(.*\n)*\s+LAYER {name} ;", text), name


def test_rails_full_width_on_the_row_grid(drawn):
    layout, cell, found, _ = drawn
    metal1 = layer_region(layout, cell, "Metal1")
    labels = layer_texts(layout, cell, "Metal1.text")
    for r in range(found.rows + 1):
        y = r * um(template.ROW_H)
        rail = db.Box(0, y - um(template.RAIL_HALF), um(found.width), y + um(template.RAIL_HALF))
        assert (db.Region(rail) - metal1).is_empty(), f"rail {r}"
        assert [n for n, p in labels if rail.contains(p)] == ["VSS" if r % 2 == 0 else "VDD"]


def test_ports_on_metal2_at_the_edge(drawn):
    layout, cell, found, text = drawn
    metal2 = layer_region(layout, cell, "Metal2")
    pins = list(layer_region(layout, cell, "Metal2.pin").each())
    labels = dict(layer_texts(layout, cell, "Metal2.text"))
    assert sorted(labels) == sorted(counter73.PORTS[:-2])
    for name, point in labels.items():
        holding = [p.bbox() for p in pins if p.bbox().contains(point)]
        assert len(holding) == 1, name
        assert holding[0].bottom == 0 or holding[0].top == um(found.height), name
        assert (db.Region(holding[0]) - metal2).is_empty(), name
        assert f"PIN {name}\n" in text
    assert len(pins) == len(labels)


def test_every_leaf_placed_in_the_rows(drawn):
    """Each instance once, inside its row and EDGE_SITES from the sides, none overlapping."""
    _, _, found, _ = drawn
    assert sorted(p.name for p in found.places) == sorted(cnt73.leaves())
    for p in found.places:
        assert 0 <= p.row < found.rows
        assert cnt73.EDGE_SITES <= p.x and p.x + p.leaf.sites <= found.sites - cnt73.EDGE_SITES, p.name
    for a in found.places:
        for b in found.places:
            if a is not b and a.row == b.row:
                assert a.x + a.leaf.sites <= b.x or b.x + b.leaf.sites <= a.x, (a.name, b.name)


def test_capnets_placed_apart_inside(drawn):
    """Six TopMetal1 sheets, each over its own network's MIMs, TM1.b apart and TM1.b / 2 inside."""
    layout, cell, found, _ = drawn
    sheets = list(layer_region(layout, cell, "TopMetal1").each())
    assert len(sheets) == len(counter73.networks()) == len(found.origin)
    space = um(tech.RULES["TM1.b"])
    assert layer_region(layout, cell, "TopMetal1").space_check(space).is_empty()
    inner = db.Box(0, 0, um(found.width), um(found.height)).enlarged(-space // 2, -space // 2)
    assert all(holds(inner, s.bbox()) for s in sheets)


def test_mims_are_counter73s_networks(drawn):
    """Each drawn MIM counted under its sheet (the node) and on its Metal5 plate (the plate net
    the router joined): a unit of 1.65 um is 1, a half of 1.15 um 0.5."""
    layout, cell, found, _ = drawn
    unit, half = um(capnet.DEFAULT_UNIT), um(capnet.half_side(capnet.DEFAULT_UNIT))
    plates = []
    for node, plan in found.plans.items():
        dx, dy = (um(v) for v in found.origin[node])
        sheet = db.Box(*(um(v) for v in plan["sheet"])).moved(dx, dy)
        for (_, net), column in zip(found.networks[node], plan["columns"]):
            plates.append((node, net, db.Box(*(um(v) for v in column["plate"])).moved(dx, dy), sheet))
    joined = {(t.net, t.name.split(".")[0]) for ts in found.terminals.values() for t in ts
              if t.kind == "plate" and getattr(t, "chosen", None)}
    got = {}
    for mim in layer_region(layout, cell, "MIM").each():
        b = mim.bbox()
        assert b.width() == b.height() and b.width() in (unit, half)
        holders = [(node, net) for node, net, plate, sheet in plates
                   if holds(plate, b) and holds(sheet, b)]
        assert len(holders) == 1, b
        node, net = holders[0]
        assert (net, node) in joined
        got.setdefault(node, {}).setdefault(net, 0.0)
        got[node][net] += 1.0 if b.width() == unit else 0.5
    assert got == counter73.networks()


def test_summing_nodes_labelled_on_metal3(drawn):
    layout, cell, _, _ = drawn
    metal3 = layer_region(layout, cell, "Metal3")
    inner = dict(layer_texts(layout, cell, "Metal3"))
    assert sorted(inner) == sorted(counter73.networks())
    for name, point in inner.items():
        assert metal3.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name
    assert layer_texts(layout, cell, "Metal1") == []              # no sense amplifier's SA, SB


def test_nothing_past_the_outline_but_the_edge_rails(drawn):
    """Every layer's shapes lie within the outline left and right, and within extent() below
    and above (the edge rails' halves and their taps, or the top row's NWell)."""
    layout, cell, found, _ = drawn
    x1, y1, x2, y2 = (um(v) for v in cnt73.extent(found.sites, found.rows))
    assert cell.bbox() == db.Box(x1, y1, x2, y2)
    outline = db.Box(0, 0, um(found.width), um(found.height))
    band = um(template.NWELL[1] - template.ROW_H)
    texts = {tech.LAYERS[name] for name in tech.LAYERS if name.endswith(".text")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in texts:
            continue                                  # labels, no shapes
        region = db.Region(cell.begin_shapes_rec(index))
        past = region - db.Region(outline)
        assert (past - db.Region(db.Box(0, -band, outline.right, outline.top + band))).is_empty(), \
            layout.get_info(index)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"):
        assert (layer_region(layout, cell, name) - db.Region(outline)).is_empty(), name
