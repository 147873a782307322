"""cnt73: the shared-capacitor (7,3) counter as a block, Y2 Y1 Y0 = the number of ones on
X0..X6 ("A Compact (m,n) Parallel Counter Circuit Based on Self-Timed Threshold Logic",
sections 3 and 4).

The leaves and their nets are cells/cnt73.spice's, named from ratioweight/counter73.py:
sttl_phase (RB, R, ES from E), sttl_en1 as ESB = NAND(ES, ES), seven plate drivers, the
layer-1 sense amplifiers on I1 (the one named by counter73.I1_RESET resets I1 too), sttl_en3
(EN, ENB from the layer-1 outputs), the layer-2 sense amplifiers, and three plate drivers as
output buffers with R on VSS. The six capacitor networks are counter73.networks().

Layout: the leaves in template rows (odd rows flipped, each row STAGGER_SITES right of the
one below), the six capnets over them on Metal5/TopMetal1 in shelves: one Metal5 plate a
plate net, its MIMs in columns of at most the shelf's count, the sheets TM1.b apart and
TM1.b / 2 inside the outline, each I2's T landing over its sense amplifier and I1's plates
over the drivers. The wiring is sttl_gate's router (Metal2, Metal3 trunks, Metal4 to the
plates and T landings, and Metal4 joins between trunks); the sense amplifiers' I1, I2 and RB
pins first get Metal3 pads of their own. I1 and every I2 carry a label on their Metal3
trunk. The floorplan is the least bounding box of all layers (extent) where the leaves fit
the rows and the capnets the footprint.
"""

import itertools
import math

import klayout.db as db

from .. import counter73, tech, template
from ..place import draw_row_frame, rect
from . import capnet
from . import sttl_gate as gate
from .sttl_gate import GateError, Leaf, Place, _copy, _copy_all, _d

RULES = tech.RULES
PORTS = counter73.PORTS
SIGNALS = PORTS[:-2]
TAP = "right"
UNIT = capnet.DEFAULT_UNIT

GAP_SITES = 1                       # free sites between neighbouring leaves in a row
# How far each row starts right of the one below, in sites: the sense amplifier's pads of
# I1, I2 and RB stand at x 11.135, 12.245 and 12.635 um in it, so a row moved by 5 sites
# (2.40 um) puts its pads' Metal4 risers at least M4.a + M4.b (0.41 um) from those below.
STAGGER_SITES = 5
# Free sites at each end of a row, so that the leaves' NWell (0.24 um past their sides) stays
# inside the outline; the row frame's wells and taps end at the outline (draw_rows).
EDGE_SITES = 1
# The row frame's tap Activ ends this far inside the outline: NWell's enclosure of the
# N+ well tap (NW.e of the kit, 0.24 um) once NWell ends at the outline; its contacts keep
# Cnt.c inside the Activ.
TAP_INSET = 0.24
ROUTE_TRIES = 40                    # routing orders tried before the drawing fails
MAX_ROWS = 12
MAX_SITES = 160
MAX_SHELVES = 3
MAX_MIMS = 8                        # MIMs in one plate column, at most
# Where a sheet may lie: TM1.b / 2 inside the outline, and TM1.b from another capnet's sheet.
EDGE_TM1 = gate.EDGE_TM1            # 0.82
EDGE_M5 = gate.EDGE_M5              # 0.12
SHEET_SPACE = RULES["TM1.b"]        # 1.64


class CounterError(GateError):
    """A floorplan or a network that cnt73 cannot draw."""


# ---------------------------------------------------------------- leaves and networks

def _layer(number: int) -> list[str]:
    return [g.name for g in counter73.COUNTER.gates if g.layer == number]


def leaves() -> dict:
    """{instance: (PCell, parameters, pin -> net)} as cells/cnt73.spice instantiates them; the
    pins left open there (xesb's EN) are left out."""
    first, second = _layer(1), _layer(2)
    table = {
        "xphase": ("sttl_phase", {}, {"E": "E", "RB": "RB", "R": "R", "ES": "ES"}),
        "xes": ("sttl_drv", {}, {"X": "ES", "R": "E", "P": "ESE"}),
        "xesb": ("sttl_en", {"gates": "1"}, {"Q0": "ESE", "QB0": "ESE", "ENB": "ESB"}),
    }
    for k in range(counter73.M):
        table[f"xdrv{k}"] = ("sttl_drv", {}, {"X": f"X{k}", "R": "R", "P": f"P{k}"})
    for g in first + second:
        reset = "both" if g == counter73.I1_RESET else "i2"
        enable, enable_b = counter73.ENABLES[1 if g in first else 2]
        table[counter73.INSTANCE[g]] = (
            "sttl_sense", {"reset": reset},
            {"I1": "I1", "I2": counter73.I2_NET[g], "E": enable, "EB": enable_b, "RB": "RB",
             "Q": counter73.Q_NET[g], "QB": counter73.QB_NET[g]})
    done = {}
    for k, g in enumerate(first):
        done[f"Q{k}"], done[f"QB{k}"] = counter73.Q_NET[g], counter73.QB_NET[g]
    table["xen"] = ("sttl_en", {"gates": str(len(first))}, {**done, "EN": "EN", "ENB": "ENB"})
    for out in sorted(counter73.OUTPUT_OF):
        table[f"xbuf{out[1:]}"] = ("sttl_drv", {}, {"X": counter73.Q_NET[counter73.OUTPUT_OF[out]],
                                                    "R": "VSS", "P": out})
    return table


def plates(network: dict) -> list[tuple[float, str]]:
    """A network {plate net: units} as capnet's plates [(weight, net)], one plate a net."""
    for net, units in network.items():
        if units <= 0 or units * 2 != int(units * 2):
            raise CounterError(f"cnt73: {units} units on {net} are not whole units and halves")
    return [(units, net) for net, units in network.items()]


def capnet_cell(scratch: db.Layout, network: dict, mims: int) -> db.Cell:
    """The capnet of NETWORK with at most MIMS MIMs in a column of each plate."""
    import ratioweight

    weights = ",".join(f"{w:g}" for w, _ in plates(network))
    return ratioweight.create_cell(scratch, "capnet", {"weights": weights, "tap": TAP,
                                                       "column": str(mims)})


# ---------------------------------------------------------------- floorplan

def place_rows(kinds: dict, table: dict, sites: int, rows: int) -> list[Place]:
    """The leaves in ROWS rows of SITES: the widest first, each into the lowest row with room,
    from the left, GAP_SITES apart, row r from site EDGE_SITES + r * STAGGER_SITES (so that
    the sense amplifiers' pads of different rows stand in different Metal4 columns) up to
    EDGE_SITES from the right edge. CounterError where one does not fit."""
    left = [EDGE_SITES + r * STAGGER_SITES for r in range(rows)]
    places = []
    order = sorted(table, key=lambda name: (-kinds[name].sites, list(table).index(name)))
    for name in order:
        leaf = kinds[name]
        for r in range(rows):
            if left[r] + leaf.sites <= sites - EDGE_SITES:
                places.append(Place(name, leaf, r, left[r], nets=table[name][2]))
                left[r] += leaf.sites + GAP_SITES
                break
        else:
            raise CounterError(f"cnt73: leaf {name} ({leaf.sites} sites) does not fit "
                               f"{rows} rows of {sites} sites")
    return sorted(places, key=lambda p: list(table).index(p.name))


def _fits_rows(widths: list[int], sites: int, rows: int) -> bool:
    left = [EDGE_SITES + r * STAGGER_SITES for r in range(rows)]
    for w in sorted(widths, reverse=True):
        r = next((r for r in range(rows) if left[r] + w <= sites - EDGE_SITES), None)
        if r is None:
            return False
        left[r] += w + GAP_SITES
    return True


def _plan(network: dict, mims: int) -> dict:
    return capnet.plan(tuple(w for w, _ in plates(network)), UNIT, TAP, mims)


def capnet_plans(networks: dict) -> dict:
    """{(node, mims): capnet.plan} for every network at every MIM count a column."""
    return {(n, m): _plan(networks[n], m) for n in networks for m in range(1, MAX_MIMS + 1)}


def shelves(networks: dict, width: float, height: float, plans=None, cost=None):
    """Where the capnets lie in a WIDTH x HEIGHT um footprint: {node: (mims, (x, y))}, or None.
    Capnets stand in shelves from the bottom, left to right, each shelf of one MIM count a
    column; sheets TM1.b apart and TM1.b / 2 inside the edges; the slack is shared out evenly
    between shelves and between the capnets of a shelf. COST(spots): the shelves' order and
    each shelf's order of capnets are those of least cost (the first found without one)."""
    names = list(networks)
    plans = capnet_plans(networks) if plans is None else plans
    for count in range(1, MAX_SHELVES + 1):
        for mims in itertools.combinations_with_replacement(range(MAX_MIMS, 0, -1), count):
            found = _assign(names, plans, mims, width)
            if found is None:
                continue
            spots = _stack(found, plans, mims, width, height)
            if spots is None:
                continue
            if cost is None:
                return spots
            levels = [(m, shelf) for m, shelf in zip(mims, found) if shelf]
            best = None
            for ordered in itertools.permutations(levels):
                for shelves_ in itertools.product(*(itertools.permutations(sh) for _, sh in ordered)):
                    trial = _stack([list(sh) for sh in shelves_], plans, [m for m, _ in ordered],
                                   width, height)
                    if trial is not None and (best is None or cost(trial) < cost(best) - 1e-9):
                        best = trial
            return best
    return None


def _assign(names, plans, mims, width):
    """Each capnet to a shelf (shelf k holds MIMS[k] a column) so that every shelf's capnets,
    TM1.b apart, fit WIDTH less TM1.b; a list of shelves of names, or None."""
    room = width - 2 * EDGE_TM1 + SHEET_SPACE
    order = sorted(names, key=lambda n: -plans[(n, 1)]["size"][0])
    used = [0.0] * len(mims)
    where = {}

    def place(i):
        if i == len(order):
            return True
        n = order[i]
        tried = set()
        for s, m in enumerate(mims):
            w = plans[(n, m)]["size"][0] + SHEET_SPACE
            if (m, used[s]) in tried or used[s] + w > room + 1e-9:
                continue
            tried.add((m, used[s]))
            used[s] += w
            where[n] = s
            if place(i + 1):
                return True
            used[s] -= w
        return False

    if not place(0):
        return None
    return [[n for n in names if where[n] == s] for s in range(len(mims))]


def _stack(found, plans, mims, width, height):
    """The shelves of FOUND stacked from the bottom; {node: (mims, (x, y))} or None when they
    are taller than HEIGHT. An empty shelf is left out."""
    levels = [(m, shelf) for m, shelf in zip(mims, found) if shelf]
    lows, y = [], 0.0
    for k, (m, shelf) in enumerate(levels):
        if k == 0:
            y = max(max(EDGE_M5, EDGE_TM1 - plans[(n, m)]["sheet"][1]) for n in shelf)
        else:
            pm, below = levels[k - 1]
            y = max(max(lows[-1] + plans[(a, pm)]["size"][1] + RULES["M5.e"],
                        lows[-1] + plans[(a, pm)]["sheet"][3] + SHEET_SPACE - plans[(b, m)]["sheet"][1])
                    for a in below for b in shelf)
        lows.append(_grid(y, up=True))
    m, top = levels[-1]
    ceiling = height - max(max(EDGE_M5 + plans[(n, m)]["size"][1], EDGE_TM1 + plans[(n, m)]["sheet"][3])
                           for n in top)
    slack = ceiling - lows[-1]
    if slack < -1e-9:
        return None
    spots = {}
    for k, (m, shelf) in enumerate(levels):
        y = _grid(lows[k] + slack * k / max(1, len(levels) - 1), up=False) if len(levels) > 1 else lows[k]
        widths = [plans[(n, m)]["size"][0] for n in shelf]
        free = width - 2 * EDGE_TM1 - sum(widths) - SHEET_SPACE * (len(shelf) - 1)
        share = _grid(free / (len(shelf) + 1), up=False)
        x = _grid(EDGE_TM1 + share, up=True)
        for n, w in zip(shelf, widths):
            spots[n] = (m, (x, y))
            x = _grid(x + w + SHEET_SPACE + share, up=True)
    return spots


def _grid(value: float, up: bool) -> float:
    step = 0.005
    n = math.ceil(value / step - 1e-9) if up else math.floor(value / step + 1e-9)
    return round(n * step, 3)


def _distance(places, table, networks, plans):
    """COST(spots) for shelves(): how far, along x (um), each I2 node's T landing lies from its
    sense amplifier's I2 pin, and I1's plates' middle from the plate drivers' P pins."""
    site = template.SITE_W
    targets = {}
    for place in places:
        nets = table[place.name][2]
        for pin_name, net in nets.items():
            if net in networks and pin_name == "I2":
                targets[net] = [place.x * site + place.leaf.pins[pin_name].center().x * tech.DBU]
            elif net.startswith("P") and net in networks.get("I1", {}):
                targets.setdefault("I1", []).append(place.x * site
                                                    + place.leaf.pins[pin_name].center().x * tech.DBU)

    def cost(spots):
        total = 0.0
        for node, (m, (x, _)) in spots.items():
            plan = plans[(node, m)]
            here = x + ((plan["landing"][0] + plan["landing"][2]) / 2 if node != "I1"
                        else plan["size"][0] / 2)
            xs = targets.get(node, [])
            total += abs(here - sum(xs) / len(xs)) if xs else 0.0
        return total

    return cost


def extent(sites: int, rows: int) -> tuple[float, float, float, float]:
    """The bounding box of every layer of a block of SITES x ROWS (um): the outline, and below
    and above it the half of each edge rail (RAIL_HALF), or where the top rail is VDD (an odd
    row count) the top row's NWell round its well tap."""
    height = round(rows * template.ROW_H, 3)
    top = template.RAIL_HALF if rows % 2 == 0 else round(template.NWELL[1] - template.ROW_H, 3)
    return (0.0, -template.RAIL_HALF, template.width(sites), round(height + top, 3))


def extent_area(sites: int, rows: int) -> float:
    x1, y1, x2, y2 = extent(sites, rows)
    return round((x2 - x1) * (y2 - y1), 4)


def floorplan(kinds: dict, table: dict, networks: dict, sites: int = 0, rows: int = 0):
    """(sites, rows, places, spots): the block of whole sites and rows with the least
    bounding box of all layers (extent) that holds the leaves in its rows and the capnets
    over them; SITES or ROWS above 0 fix that side. CounterError when none up to MAX_SITES x
    MAX_ROWS does."""
    widths = [kinds[name].sites for name in table]
    plans = capnet_plans(networks)
    site_range = [sites] if sites else range(max(widths), MAX_SITES + 1)
    row_range = [rows] if rows else range(1, MAX_ROWS + 1)
    sizes = sorted(((s, r) for s in site_range for r in row_range),
                   key=lambda sr: (extent_area(*sr), sr[1]))
    for s, r in sizes:
        if s < max(widths) or not _fits_rows(widths, s, r):
            continue
        places = place_rows(kinds, table, s, r)
        spots = shelves(networks, template.width(s), round(r * template.ROW_H, 3), plans,
                        _distance(places, table, networks, plans))
        if spots is not None:
            return s, r, places, spots
    raise CounterError(f"cnt73: the leaves and capnets fit no outline of {sites or 'any'} sites "
                       f"x {rows or 'any'} rows (up to {MAX_SITES} x {MAX_ROWS})")


# ---------------------------------------------------------------- routing order

# The nets that route_all brought to the front, in the order it ended with, at the catalogue's
# floorplan (136 sites x 3 rows): from this order the first try there routes every net. At
# another floorplan route_all moves the nets that fail to the front as ever.
FOUND_FIRST = ("Q_Y1", "Q_G4", "Q_G6", "QB_G4", "I2_Y0", "QB_G2", "ENB", "I1", "ES", "ESB",
               "I2_Y1", "Q_G2", "QB_G6")


def order(nets) -> list[str]:
    """The routing order: FOUND_FIRST, then the sense amplifiers' crowded pins (RB, the I2
    nodes, I1), the inputs and plate nets, R, the supplies, the enables, then the rest by name."""
    first = (list(FOUND_FIRST) + ["RB"] + [counter73.I2_NET[g] for g in _layer(1) + _layer(2)]
             + ["I1"] + [f"X{k}" for k in range(counter73.M)] + [f"P{k}" for k in range(counter73.M)]
             + ["R", "VSS", "VDD", "ES", "ESB", "EN", "ENB"])
    first = list(dict.fromkeys(first))
    return [n for n in first if n in nets] + sorted(set(nets) - set(first))


# ---------------------------------------------------------------- routing

# Pins that no Metal2 riser leaves: the sense amplifier's I1, I2 and RB lie between its Metal2
# lines, so a Metal3 trunk would have to run at their own heights across the row. Their pads
# are drawn in this order (RB between I2 and its Metal2 first, as the gate routes them).
TRAPPED = {"sttl_sense": ("RB", "I2", "I1")}


def _pads(point) -> list[list[tuple[str, db.Box]]]:
    """The ways to stack Via1, Via2 and (later) Via3 at POINT: Metal2 and Metal3 each a flat
    line of M2.d's least area (0.20 x 0.72 um) to either side, or Metal2 a PAD square."""
    x, y = point
    v, half, cap = _d(gate.VIA), _d(gate.WIRE) // 2, _d(gate.VIA) // 2 + _d(gate.ENDCAP)
    least = math.ceil(gate.MIN_AREA / gate.WIRE / tech.DBU / 10) * 10
    flats = [db.Box(x - cap, y - half, x - cap + least, y + half),
             db.Box(x + cap - least, y - half, x + cap, y + half)]
    ways = []
    for metal3 in flats:
        for metal2 in flats + [gate._centred(x, y, _d(gate.PAD))]:
            ways.append([("Via1", gate._centred(x, y, v)), ("Metal2", metal2),
                         ("Via2", gate._centred(x, y, v)), ("Metal3", metal3)])
    return ways


def escape(wiring: gate.Wiring, terms: dict, height: int, pcell_of: dict) -> gate.Router:
    """Each TRAPPED pin onto a Metal3 pad of its own (Via1, Metal2, Via2 at its height), drawn
    into WIRING; in TERMS the pin becomes a terminal of kind "trunk" along the pad, which the
    router reaches with a Via3 and a Metal4 riser anywhere on it (every 5 nm, so that it can
    share a riser with a terminal at nearly the same x), over the Via2 first. PCELL_OF: each instance's PCell. The
    router that holds the pads."""
    router = gate.Router(wiring, height, {})
    trapped = [t for ts in terms.values() for t in ts
               if t.kind == "pin" and t.name.split(".")[1] in TRAPPED.get(pcell_of[t.name.split(".")[0]], ())]
    trapped.sort(key=lambda t: TRAPPED[pcell_of[t.name.split(".")[0]]].index(t.name.split(".")[1]))
    for ts in terms.values():
        for t in ts:
            if t.kind == "pin":
                wiring.expect(t)
    for t in trapped:
        found = next((way for p in t.points for way in _pads(p)
                      if router._fits(way, t.net) and not router._commit(t.net, way)), None)
        if found is None:
            raise CounterError(f"cnt73: pin {t.name} has no room for a pad")
        pad = found[-1][1]                                      # the Metal3 line
        cap = _d(gate.VIA) // 2 + _d(gate.ENDCAP)
        x, y = found[0][1].center().x, pad.center().y
        points = sorted(((px, y) for px in range(pad.left + cap, pad.right - cap + 1, 5)),
                        key=lambda q: (abs(q[0] - x), q[0]))
        terms[t.net][terms[t.net].index(t)] = gate.Terminal(t.net, "trunk", points,
                                                            name=f"{t.name} pad")
    wiring.pending = []
    return router


# ---------------------------------------------------------------- drawing

def label_trunks(work: db.Cell, routes: dict, nets) -> None:
    """A label on the longest Metal3 trunk of each of NETS (the summing nodes), as its name;
    the sense amplifiers' pads and lifted pins are Metal3 too, but short."""
    for net in nets:
        trunks = [box for name, box in routes.get(net, ()) if name == "Metal3"]
        if not trunks:
            raise CounterError(f"cnt73: the summing node {net} has no Metal3 trunk to label")
        trunk = max(trunks, key=lambda b: (b.width(), -b.bottom, -b.left))
        work.shapes(work.layout().layer(*tech.LAYERS["Metal3"])).insert(
            db.Text(net, db.Trans(trunk.center().x, trunk.center().y)))


def draw_rows(work: db.Cell, sites: int, rows: int) -> None:
    """The template's row frame in ROWS rows of SITES (odd rows flipped), its NWell and pSD cut
    at the outline's sides and its tap strips TAP_INSET inside them, with the contacts that
    their Activ no longer encloses left out: nothing of the frame lies past the sides."""
    layout = work.layout()
    frame = layout.create_cell("row_frame")
    draw_row_frame(frame, sites)
    width = _d(template.width(sites))
    inset, enclosure = _d(TAP_INSET), _d(RULES["Cnt.c"])
    inside = db.Region(db.Box(0, -_d(2 * template.ROW_H), width, _d(2 * template.ROW_H)))
    taps = db.Region(db.Box(inset, -_d(2 * template.ROW_H), width - inset, _d(2 * template.ROW_H)))
    kept = taps.sized(-enclosure)
    for name, keep in (("NWell", inside), ("pSD", inside), ("Activ", taps)):
        index = layout.layer(*tech.LAYERS[name])
        region = db.Region(frame.shapes(index)) & keep
        frame.shapes(index).clear()
        frame.shapes(index).insert(region)
    index = layout.layer(*tech.LAYERS["Cont"])
    contacts = db.Region(frame.shapes(index)).inside(kept)
    frame.shapes(index).clear()
    frame.shapes(index).insert(contacts)
    row_h = _d(template.ROW_H)
    for r in range(rows):
        _copy(work, frame, db.Trans(db.Trans.M0, 0, (r + 1) * row_h) if r % 2 else db.Trans(0, r * row_h))


def draw(cell: db.Cell, sites: int = 0, rows: int = 0) -> gate.Drawn:
    """Draw cnt73 into CELL (empty, dbu 0.001), at SITES x ROWS where given (else the least
    outline that holds it). All is drawn in a scratch layout first, so that a counter that
    cannot be drawn leaves CELL empty."""
    table = leaves()
    networks = counter73.networks()
    scratch = db.Layout()
    scratch.dbu = cell.layout().dbu
    variants = {}
    kinds = {}
    for name, (pcell, params, nets) in table.items():
        key = (pcell, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = Leaf(scratch, pcell, (pcell, params, nets))
        kinds[name] = variants[key]
    for name, (_, _, nets) in table.items():
        missing = sorted(set(nets) - set(kinds[name].pins))
        if missing:
            raise CounterError(f"cnt73: leaf {name} has no pin {', '.join(missing)}")
    sites, rows, places, spots = floorplan(kinds, table, networks, sites, rows)
    width, height = template.width(sites), round(rows * template.ROW_H, 3)
    columns = {n: plates(networks[n]) for n in networks}
    plans = {n: _plan(networks[n], spots[n][0]) for n in networks}
    origin = {n: spots[n][1] for n in networks}

    work = scratch.create_cell("cnt73")
    draw_rows(work, sites, rows)
    for place in places:
        _copy(work, place.leaf.cell, place.trans)
    for name in networks:
        _copy(work, capnet_cell(scratch, networks[name], spots[name][0]),
              db.Trans(*(_d(v) for v in origin[name])))

    wiring = gate.obstacles(work)
    w_dbu, h_dbu = _d(width), _d(height)
    terms = gate.gather(gate.pin_terminals(places) + gate.capnet_terminals(columns, plans, origin)
                        + gate.rail_terminals(rows, w_dbu))
    for term in gate.port_terminals(SIGNALS, terms, w_dbu, h_dbu):
        terms.setdefault(term.net, []).append(term)
    terms = {net: ts for net, ts in terms.items() if len(ts) > 1}
    pads = escape(wiring, terms, h_dbu, {name: spec[0] for name, spec in table.items()})
    router = gate.route_all(wiring, terms, h_dbu, order=order(terms), shielded={}, joins=True,
                            tries=ROUTE_TRIES)
    for net, shapes in pads.routes.items():
        router.routes.setdefault(net, [])[:0] = shapes
    gate.draw_routes(work, router)
    gate.draw_pins(work, SIGNALS, terms, rows, width, height)
    label_trunks(work, router.routes, list(networks))
    rect(work, "prBoundary", 0, 0, width, height)
    _copy_all(cell, work)
    return gate.Drawn(width=width, height=height, sites=sites, rows=rows, places=places,
                      origin=origin, plans=plans, networks=columns, routes=router.routes,
                      terminals=terms)


def parse_count(name: str, text) -> int:
    """SITES or ROWS as a whole number, 0 for the least that holds the counter."""
    value = str(text).strip() if text is not None else ""
    if not value.isdigit():
        raise CounterError(f"cnt73: {name} {text!r} is not a whole number (0: the least that fits)")
    return int(value)


class Cnt73(db.PCellDeclarationHelper):
    """cnt73: inputs X0..X6 and E, outputs Y2 Y1 Y0, the count of ones on X0..X6."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeString, "Width in sites (0: the least that fits)", default="0")
        self.param("rows", self.TypeString, "Height in rows (0: the least that fits)", default="0")

    @staticmethod
    def validate(params: dict) -> None:
        """CounterError (a ValueError) for sites or rows that are not whole numbers."""
        parse_count("sites", params.get("sites"))
        parse_count("rows", params.get("rows"))

    def display_text_impl(self):
        return f"cnt73({self.sites} sites x {self.rows} rows)"

    def produce_impl(self):
        draw(self.cell, parse_count("sites", self.sites), parse_count("rows", self.rows))
