"""sttl_gate: one self-timed threshold gate as a block, Q = 1 when at least T of X0..X6 are 1
("A Compact (m,n) Parallel Counter Circuit Based on Self-Timed Threshold Logic", section 3 and
Fig. 2).

    E -> sttl_phase -> RB = !E, R (E delayed), ES (E delayed further)
    Xk -> sttl_drv k (P = Xk | R) -> plate Pk of the I1 capnet
    R -> the I2 capnet's threshold plates
    sttl_sense: I1, I2; its E from ES, EB and RB from RB -> Q, QB
    sttl_en1: Q0 = Q, QB0 = QB -> EN (ENB left open)

I1 holds one unit on each input plate and BALLAST units on VSS; I2 holds t = n - T + 1/2 units
on R and n - t + BALLAST on VSS, so the two summing nodes carry the same MIM. Every weight is
split into plates of one unit and at most one half, so that each capnet is one MIM row.

Layout: each leaf is its PCell's variant, placed in template rows (odd rows flipped, so that
neighbouring rows share a rail) and copied flat into the gate without its port labels (the
sense amplifier's SA and SB labels stay, as net names). The two capnets lie over the rows, I1
below I2, with their T taps at the right end over the sense amplifier. The wiring (Router,
route_all) is Metal2 from leaf pins and ports, Metal3 trunks, and Metal4 up to the plates and
T's landings; I1, I2 and ES carry labels on their trunks.
"""

import math

import klayout.db as db

from .. import tech, template
from ..place import draw_row_frame, layer, pin, rect
from . import capnet

RULES = tech.RULES

# Units of Cu on VSS beside the signal plates of each network: they bring each summing node to
# about 77 fF, so that one unit steps it by about 70 mV at the slow corner (doc/study.md).
BALLAST = 4.5
INPUTS = 7
DEFAULT_WEIGHTS = ",".join(["1"] * INPUTS)
DEFAULT_THRESHOLD = "4"
TAP = "right"

# Ports in schematic order (inputs, outputs, supplies); the inner nets that carry a label.
PORTS = [f"X{k}" for k in range(INPUTS)] + ["E", "Q", "QB", "EN", "VDD", "VSS"]
PROBES = ("I1", "I2", "ES")
# Labels of a leaf that stay in the gate, moved to their metal's drawing layer: net names only.
KEPT_LABELS = ("SA", "SB")

# The leaves: PCell, parameters, and each pin's net in the gate ({k} is the driver's index).
LEAVES = {
    "phase": ("sttl_phase", {}, {"E": "E", "RB": "RB", "R": "R", "ES": "ES"}),
    "sense": ("sttl_sense", {"reset": "both"},
              {"I1": "I1", "I2": "I2", "E": "ES", "EB": "RB", "RB": "RB", "Q": "Q", "QB": "QB"}),
    "drv": ("sttl_drv", {}, {"X": "X{k}", "R": "R", "P": "P{k}"}),
    "en": ("sttl_en", {"gates": "1"}, {"Q0": "Q", "QB0": "QB", "EN": "EN"}),
}

# Wiring rules of the kit (libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc), in um:
# Via1..Via4 are V*.a square and V*.b apart; Metal2..Metal4 M*.a wide and M*.b apart (M*.e
# beside a wide line), with M*.c1's endcap past a via and M*.d's least area.
VIA = RULES["V1.a"]                 # 0.19 (V2.a, V3.a, V4.a alike)
VIA_SPACE = RULES["V1.b"]           # 0.22 (V2.b, V3.b, V4.b alike)
WIRE = RULES["M2.a"]                # 0.20 (M3.a, M4.a alike)
WIRE_SPACE = RULES["M2.b"]          # 0.21 (M3.b, M4.b alike)
WIDE_SPACE = RULES["M5.e"]          # 0.24, M2.e..M5.e, kept to a leaf's line wider than WIDE_LINE
WIDE_LINE = 0.39                    # M2.e..M5.e: a line wider than this needs WIDE_SPACE
ENDCAP = 0.05                       # M2.c1..M5.c1, V1.c1..V4.c1
SIDE_ENCLOSURE = 0.01               # V1.c, Metal1 round Via1
MIN_AREA = 0.144                    # M2.d..M5.d, um2
PAD = 0.38                          # a via stack's landing where no wire passes: 0.38 x 0.38 > MIN_AREA
EDGE_TM1 = RULES["TM1.b"] / 2      # 0.82: a sheet's least distance to the block's edge
EDGE_M5 = RULES["M5.e"] / 2         # 0.12: a plate's least distance to the block's edge
TRACK = 0.105                       # step of the Metal3 trunks' candidate heights
# How far I2's T landing stands left of I1's: a Metal4 riser (WIRE) from I2's landing passes a
# PAD on I1's, WIRE_SPACE apart, with each via at its landing's far side (LANDING_SIDE less the
# via and its endcaps): 0.19 + 0.21 + 0.10 - 0.33 = 0.17 um.
STAGGER = round(PAD / 2 + WIRE_SPACE + WIRE / 2 - (capnet.LANDING_SIDE - VIA - 2 * ENDCAP), 3)
X_STEP = 0.10                       # step of the candidate via columns in a pin or a plate
Y_STEP = 0.025                      # step of the candidate via heights in a pin
MAX_POINTS = 200                    # candidate Via1 centres a leaf pin offers, in its box first
PORT_REACH = 3.0                    # a port lies at most this far along its edge from its pins

# The layers the router draws on.
ROUTED = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4")


class GateError(ValueError):
    """Weights, a threshold or a floorplan that sttl_gate cannot draw."""


class RouteError(GateError):
    """A net that found no route among those already drawn."""

    def __init__(self, net: str, message: str):
        super().__init__(message)
        self.net = net


# ---------------------------------------------------------------- parameters and networks

def parse_weights(text) -> tuple[int, ...]:
    """The input weights "1,1,1,1,1,1,1": seven inputs of weight 1 (the only ones drawn)."""
    if not isinstance(text, str) or not text.strip():
        raise GateError(f"sttl_gate: weights are empty; give {INPUTS} weights of 1 as \"1,1,...\"")
    words = [w.strip() for w in text.split(",")]
    if len(words) != INPUTS:
        raise GateError(f"sttl_gate: {len(words)} weights in {text!r}; the gate has {INPUTS} inputs")
    for k, word in enumerate(words):
        try:
            value = float(word)
        except ValueError:
            raise GateError(f"sttl_gate: weight {k} {word!r} is not a number") from None
        if value != 1:
            raise GateError(f"sttl_gate: weight {k} is {word}; only unit weights (1) are drawn")
    return (1,) * INPUTS


def parse_threshold(text, n: int = INPUTS) -> int:
    """The threshold T, an integer from 1 to n (the sum of the weights), given as a string."""
    value = text if isinstance(text, int) and not isinstance(text, bool) else None
    if isinstance(text, str) and text.strip().lstrip("+-").isdigit():
        value = int(text.strip())
    if value is None:
        raise GateError(f"sttl_gate: threshold {text!r} is not an integer")
    if value < 1 or value > n:
        raise GateError(f"sttl_gate: threshold {value} is outside 1..{n}")
    return value


def split_units(total: float) -> list[float]:
    """TOTAL units as plates of one unit, then one half where TOTAL has a half."""
    whole = int(total)
    return [1.0] * whole + ([0.5] if total - whole else [])


def networks(weights: str, threshold: str) -> dict:
    """Each summing node's plates as [(weight, net)]: I1 the inputs and BALLAST on VSS, I2
    t = n - T + 1/2 on R and n - t + BALLAST on VSS; both hold n + BALLAST units."""
    values = parse_weights(weights)
    n = sum(values)
    t = n - parse_threshold(threshold, n) + 0.5
    i1 = [(1.0, f"P{k}") for k in range(len(values))] + [(w, "VSS") for w in split_units(BALLAST)]
    i2 = [(w, "R") for w in split_units(t)] + [(w, "VSS") for w in split_units(n - t + BALLAST)]
    return {"I1": i1, "I2": i2}


def weights_text(plates) -> str:
    """A network's plates as capnet's weights string."""
    return ",".join(f"{w:g}" for w, _ in plates)


# ---------------------------------------------------------------- geometry helpers (dbu)

def _d(value: float) -> int:
    return int(round(value / tech.DBU))


def _centred(x: int, y: int, side: int) -> db.Box:
    h = side // 2
    return db.Box(x - h, y - h, x + side - h, y + side - h)


def _segment(x1: int, y1: int, x2: int, y2: int, fixed=None) -> db.Box:
    """A wire from (x1, y1) to (x2, y2) along one axis: WIRE wide, ENDCAP past the cuts at its
    ends, MIN_AREA at least (a point is a PAD square). FIXED: a y where a vertical wire stops
    short of any endcap and from which it may not grow (a port's edge)."""
    half, cap = _d(WIRE) // 2, _d(VIA) // 2 + _d(ENDCAP)
    least = math.ceil(MIN_AREA / WIRE / tech.DBU / 10) * 10         # 720 nm of a 0.20 wire
    if (x1, y1) == (x2, y2) and fixed is None:
        return _centred(x1, y1, _d(PAD))
    if x1 == x2:
        lo, hi = min(y1, y2) - cap, max(y1, y2) + cap
        if fixed is not None:
            lo, hi = (fixed, hi) if fixed <= min(y1, y2) else (lo, fixed)
        short = least - (hi - lo)
        if short > 0:
            if fixed is None:
                lo, hi = lo - short // 10 * 5, hi + short - short // 10 * 5
            elif fixed == lo:
                hi += short
            else:
                lo -= short
        return db.Box(x1 - half, lo, x1 + half, hi)
    lo, hi = min(x1, x2) - cap, max(x1, x2) + cap
    short = least - (hi - lo)
    if short > 0:
        lo, hi = lo - short // 10 * 5, hi + short - short // 10 * 5
    return db.Box(lo, y1 - half, hi, y1 + half)


def _gap(a: db.Box, b: db.Box) -> float:
    """Euclidean distance between two boxes in dbu (0 where they touch or overlap)."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


# ---------------------------------------------------------------- terminals

class Terminal:
    """Where a net reaches a leaf pin, a capnet plate, a T landing, a rail or a port: its kind,
    candidate via points in dbu (a port's: x and the edge's y), and the chosen one once routed.
    A pin or rail starts with Via1 on Metal1, a plate or landing with Via4 under Metal5, a port
    on Metal2 at the edge; EDGE marks a rail at the block's bottom or top."""

    def __init__(self, net: str, kind: str, points, edge=None, name="", box=None):
        self.net, self.kind, self.points, self.edge, self.name = net, kind, list(points), edge, name
        self.box = box
        if not self.points:
            raise GateError(f"sttl_gate: {name or kind} of net {net} has no room for a via")

    def __repr__(self):
        return f"<{self.kind} {self.name} {self.net}>"


def _spread(lo: int, hi: int, step: int) -> list[int]:
    """Grid positions (5 nm) from LO to HI, centre first, then outwards by STEP."""
    if hi < lo:
        return []
    mid = (lo + hi) // 10 * 5
    found = [mid]
    k = 1
    while mid - k * step >= lo or mid + k * step <= hi:
        for x in (mid - k * step, mid + k * step):
            if lo <= x <= hi:
                found.append(x)
        k += 1
    if lo not in found:
        found.append(lo - lo % 5 + (5 if lo % 5 else 0))
    if hi not in found:
        found.append(hi - hi % 5)
    return found


def pin_points(box: db.Box) -> list[tuple[int, int]]:
    """Via1 centres inside a Metal1 pin box: ENDCAP past the cut along one axis and the side
    enclosure along the other, centre first."""
    cap, side = _d(VIA) // 2 + _d(ENDCAP), _d(VIA) // 2 + _d(SIDE_ENCLOSURE)
    points = []
    for ex, ey in ((cap, side), (side, cap)):
        xs = _spread(box.left + ex, box.right - ex, _d(X_STEP))
        ys = _spread(box.bottom + ey, box.top - ey, _d(Y_STEP))
        points += [(x, y) for y in ys for x in xs]
    seen, ordered = set(), []
    centre = box.center()
    for p in sorted(points, key=lambda p: abs(p[0] - centre.x) + abs(p[1] - centre.y)):
        if p not in seen:
            seen.add(p)
            ordered.append(p)
    return ordered


def wire_points(wire: db.Region) -> list[tuple[int, int]]:
    """Via1 centres anywhere on a Metal1 shape: the columns and heights that pin_points gives
    each of its pieces, and the heights ENDCAP or V1.c inside each piece's ends, kept where
    _landing holds."""
    cap, side = _d(VIA) // 2 + _d(ENDCAP), _d(VIA) // 2 + _d(SIDE_ENCLOSURE)
    xs, ys = set(), set()
    for poly in wire.each():
        for piece in poly.decompose_trapezoids():
            b = piece.bbox()
            for x, y in pin_points(b):
                xs.add(x)
                ys.add(y)
            ys |= {b.bottom + cap, b.top - cap, b.bottom + side, b.top - side}
            xs |= {b.left + cap, b.right - cap, b.left + side, b.right - side}
    return [(x, y) for x in sorted(xs) for y in sorted(ys) if _landing(wire, (x, y))]


def _landing(metal1: db.Region, point) -> bool:
    """True when Metal1 holds a Via1 at POINT with ENDCAP along one axis and the side
    enclosure along the other."""
    x, y = point
    cap, side = _d(VIA) // 2 + _d(ENDCAP), _d(VIA) // 2 + _d(SIDE_ENCLOSURE)
    return any((db.Region(db.Box(x - a, y - b, x + a, y + b)) - metal1).is_empty()
               for a, b in ((cap, side), (side, cap)))


# ---------------------------------------------------------------- the router

class Wiring:
    """The drawn wires and cuts by layer, each with its net, in buckets of BUCKET um for the
    spacing checks; leaf shapes are obstacles of no net (WIDE_SPACE away where wide)."""

    SPACE = {"Metal2": WIRE_SPACE, "Metal3": WIRE_SPACE, "Metal4": WIRE_SPACE,
             "Via1": VIA_SPACE, "Via2": VIA_SPACE, "Via3": VIA_SPACE, "Via4": VIA_SPACE}
    BUCKET = 2.0

    def __init__(self):
        self.buckets = {name: {} for name in ROUTED}
        self.pending = []
        self.size = _d(self.BUCKET)
        self.reach = _d(WIDE_SPACE)

    def _keys(self, box: db.Box):
        s, r = self.size, self.reach
        for i in range((box.left - r) // s, (box.right + r) // s + 1):
            for j in range((box.bottom - r) // s, (box.top + r) // s + 1):
                yield i, j

    def obstacle(self, name: str, region: db.Region) -> None:
        """A leaf's shapes on layer NAME, as boxes of no net."""
        for poly in region.merged().each():
            for piece in poly.decompose_trapezoids():
                self.add(name, piece.bbox(), None)

    def near(self, name: str, box: db.Box):
        """The shapes on layer NAME in the buckets round BOX, each once."""
        seen = set()
        for key in self._keys(box):
            for item in self.buckets[name].get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def clear(self, name: str, box: db.Box, net: str) -> bool:
        """True when BOX of NET on layer NAME keeps its space to every other shape there, and
        leaves every other net's pin not yet wired a Via1 with its Metal2."""
        space, wide, wide_line = _d(self.SPACE[name]), _d(WIDE_SPACE), _d(WIDE_LINE)
        grown = box.enlarged(db.Vector(wide, wide))
        for other, owner in self.near(name, box):
            if not grown.overlaps(other):
                continue
            gap = _gap(box, other)
            if owner is None:
                if gap < (wide if min(other.width(), other.height()) > wide_line else space):
                    return False
            elif owner != net:
                if gap < space:
                    return False
            elif 0 < gap < space:
                return False                  # a notch in one net
            elif name.startswith("Via") and gap == 0 and other != box:
                return False                  # two cuts of one net that overlap
        if name in ("Via1", "Metal2"):
            grown = box.enlarged(db.Vector(space, space))
            for owner, reach, landings in self.pending:
                if owner == net or not grown.overlaps(reach) or _gap(box, reach) >= space:
                    continue
                if not any(_gap(box, via if name == "Via1" else wire) >= space
                           for via, wire in landings):
                    return False
        return True

    def expect(self, term: "Terminal") -> None:
        """Keep room for TERM's Via1 and the least Metal2 over it until its net is wired."""
        v, half, cap = _d(VIA), _d(WIRE) // 2, _d(VIA) // 2 + _d(ENDCAP)
        landings = [(_centred(x, y, v), db.Box(x - half, y - cap, x + half, y + cap))
                    for x, y in term.points]
        landings = [(via, wire) for via, wire in landings
                    if self._free_of_leaves("Via1", via) and self._free_of_leaves("Metal2", wire)]
        reach = db.Box()
        for _, wire in landings:
            reach += wire
        self.pending.append((term.net, reach, landings))

    def _free_of_leaves(self, name: str, box: db.Box) -> bool:
        """True when BOX on layer NAME keeps its space to every leaf shape."""
        space, wide, wide_line = _d(self.SPACE[name]), _d(WIDE_SPACE), _d(WIDE_LINE)
        return all(_gap(box, other) >= (wide if min(other.width(), other.height()) > wide_line else space)
                   for other, owner in self.near(name, box) if owner is None)

    def settle(self, net: str) -> None:
        """NET is wired: its pins need no more room kept."""
        self.pending = [item for item in self.pending if item[0] != net]

    def copy(self) -> "Wiring":
        """A copy to route on, so that a failed order leaves this one as it was."""
        other = Wiring()
        other.buckets = {name: {k: list(v) for k, v in b.items()} for name, b in self.buckets.items()}
        other.pending = list(self.pending)
        return other

    def add(self, name: str, box: db.Box, net) -> None:
        """BOX of NET (None: a leaf's) on layer NAME."""
        item = (box, net)
        for key in self._keys(box):
            bucket = self.buckets[name].setdefault(key, [])
            if net is None or item not in bucket:
                bucket.append(item)


def _branches(term: Terminal, point, trunk_y: int, height: int,
              lift: bool = False) -> list[list[tuple[str, db.Box]]]:
    """The ways from a terminal's via at POINT to the trunk at TRUNK_Y, each a list of shapes:
    Via1 and a Metal2 riser to a Via2 (pins, rails), a Metal2 riser from the edge (ports), or
    Via4 and a Metal4 riser to a Via3 (plates, landings). A pin on the trunk's own height may
    instead hold Via2 on its Via1 with a flat Metal2 landing to either side (MIN_AREA long),
    where a riser has no room. On an edge rail the riser starts from a flat Metal2 landing
    (ENDCAP to the sides), so that nothing crosses the block's edge. From a trunk already
    drawn (kind "trunk"), a Via3 and a Metal4 riser to a Via3, or nothing on its own height.
    With LIFT a pin may also stack Via1, Via2 and Via3 on PAD squares of Metal2 and Metal3 and
    rise on Metal4, over leaf Metal2 that no Metal2 riser crosses."""
    x, y = point
    v = _d(VIA)
    half, cap = _d(WIRE) // 2, v // 2 + _d(ENDCAP)
    if term.kind == "trunk":
        if trunk_y == y:
            return [[]]
        return [[("Via3", _centred(x, y, v)), ("Metal4", _segment(x, y, x, trunk_y)),
                 ("Via3", _centred(x, trunk_y, v))]]
    if term.kind == "port":                                 # y is the edge, 0 or the height
        return [[("Metal2", _segment(x, y, x, trunk_y, fixed=y)), ("Via2", _centred(x, trunk_y, v))]]
    if term.kind in ("pin", "rail"):
        via1, via2 = ("Via1", _centred(x, y, v)), ("Via2", _centred(x, trunk_y, v))
        if term.kind == "rail" and term.edge:
            stop = y - half if term.edge == "bottom" else y + half
            return [[via1, ("Metal2", db.Box(x - cap, y - half, x + cap, y + half)),
                     ("Metal2", _segment(x, y, x, trunk_y, fixed=stop)), via2]]
        ways = [[via1, ("Metal2", _segment(x, y, x, trunk_y)), via2]]
        if trunk_y == y and term.kind == "pin":
            least = math.ceil(MIN_AREA / WIRE / tech.DBU / 10) * 10
            ways.append([via1, ("Metal2", db.Box(x - cap, y - half, x - cap + least, y + half)), via2])
            ways.append([via1, ("Metal2", db.Box(x + cap - least, y - half, x + cap, y + half)), via2])
        if lift and trunk_y != y and term.kind == "pin":
            pad = _d(PAD)
            ways.append([via1, ("Metal2", _centred(x, y, pad)), ("Via2", _centred(x, y, v)),
                         ("Metal3", _centred(x, y, pad)), ("Via3", _centred(x, y, v)),
                         ("Metal4", _segment(x, y, x, trunk_y)), ("Via3", _centred(x, trunk_y, v))])
        return ways
    return [[("Via4", _centred(x, y, v)), ("Metal4", _segment(x, y, x, trunk_y)),
             ("Via3", _centred(x, trunk_y, v))]]


class Router:
    """Routes each net as one Metal3 trunk with a riser to each terminal (Metal2 below, Metal4
    above), trying trunk heights and via columns nearest first until every shape keeps its
    space; else as a tree of such trunks, one a terminal. A port with one pin goes straight
    along Metal2 where it can. With JOINS (a block of several rows) the tree also joins a
    terminal to the net's drawn Metal3 by a Metal4 riser, and a pin may rise on Metal4 (_grow,
    _branches). SHIELDED: which trunks get a VSS line beside them. A net that finds no route
    raises RouteError with its name."""

    def __init__(self, wiring: Wiring, height: int, shielded=None, joins=False):
        self.wiring, self.height = wiring, height
        self.shielded = SHIELDED if shielded is None else shielded
        self.joins = joins
        self.routes = {}
        self.shields = []

    def _fits(self, shapes, net) -> bool:
        """True when SHAPES of NET keep their space to all drawn and to each other."""
        for i, (name, box) in enumerate(shapes):
            if not self.wiring.clear(name, box, net):
                return False
            space = _d(Wiring.SPACE[name])
            for other_name, other in shapes[:i]:
                if other_name == name and box != other:
                    gap = _gap(box, other)
                    if 0 < gap < space or (name.startswith("Via") and gap == 0):
                        return False
        return True

    def _commit(self, net, shapes):
        """Draw SHAPES of NET; its pins need no more room kept."""
        for name, box in shapes:
            self.wiring.add(name, box, net)
        self.wiring.settle(net)
        self.routes.setdefault(net, []).extend(shapes)

    def shield(self, net: str) -> bool:
        """A VSS Metal3 line WIRE_SPACE beside NET's trunk (below or above, as SHIELDED says),
        as long as it fits from the trunk's right end, so that the nets routed after it pass
        beyond it and not beside the summing node, and each summing node gains alike."""
        trunk = next((box for name, box in self.routes.get(net, ()) if name == "Metal3"), None)
        if trunk is None:
            return False
        side = -1 if self.shielded[net] == "below" else 1
        for step in range(SHIELD_TRIES):
            edge = (trunk.bottom if side < 0 else trunk.top) + side * (_d(WIRE_SPACE) + step * _d(Y_STEP))
            lo, hi = sorted((edge, edge + side * _d(WIRE)))
            for left in range(trunk.left, trunk.right - _d(SHIELD_LEAST) + 1, _d(X_STEP)):
                line = db.Box(left, lo, trunk.right, hi)
                if self._fits([("Metal3", line)], "VSS"):
                    self.wiring.add("Metal3", line, "VSS")
                    self.shields.append(line)
                    return True
        return False

    def ground_shields(self) -> None:
        """Each shield joined by a Via3 to every VSS Metal4 riser that crosses it; a shield
        that no riser crosses is left out, so that nothing floats."""
        v = _d(VIA)
        for line in self.shields:
            vias = []
            for name, box in self.routes.get("VSS", ()):
                if name != "Metal4" or box.left < line.left or box.right > line.right \
                        or box.bottom > line.bottom or box.top < line.top:
                    continue
                via = ("Via3", _centred(box.center().x, line.center().y, v))
                if self._fits(vias + [via], "VSS"):
                    vias.append(via)
            if vias:
                self._commit("VSS", [("Metal3", line)] + vias)

    def _straight(self, net: str, port: Terminal, other: Terminal) -> bool:
        """The port's Metal2 straight from either edge onto the pin's Via1, if a column is free."""
        for edge in sorted({p[1] for p in port.points}, key=lambda e: abs(e - other.points[0][1])):
            for x, y in sorted(other.points, key=lambda p: abs(p[1] - edge)):
                shapes = [("Via1", _centred(x, y, _d(VIA))), ("Metal2", _segment(x, edge, x, y, fixed=edge))]
                if self._fits(shapes, net):
                    self._commit(net, shapes)
                    other.chosen, port.chosen = (x, y), (x, edge)
                    return True
        return False

    def route(self, net: str, terminals: list[Terminal]) -> None:
        ports = [t for t in terminals if t.kind == "port"]
        others = [t for t in terminals if t.kind != "port"]
        if len(ports) == 1 and len(others) == 1 and others[0].kind == "pin":
            if self._straight(net, ports[0], others[0]):
                return
        if self._trunk(net, terminals):
            return
        if self.joins:
            if self._grow(net, terminals):
                return
        elif len(terminals) > 2 and self._tree(net, terminals):
            return
        names = ", ".join(t.name for t in terminals)
        raise RouteError(net, f"sttl_gate: no route for net {net} ({names})")

    def _trunk(self, net: str, terminals: list[Terminal]) -> bool:
        """One Metal3 trunk with a riser to each terminal, if one fits."""
        ports = [t for t in terminals if t.kind == "port"]
        first = [t.points[0] for t in terminals if t.kind != "port"] or [p.points[0] for p in ports]
        centre_x = sum(p[0] for p in first) / len(first)
        lo, hi = _d(0.42), self.height - _d(0.42)
        tracks = set(range(lo, hi + 1, _d(TRACK)))
        tracks |= {p[1] for t in terminals if t.kind in ("pin", "trunk") for p in t.points}
        clear = _d(WIRE_SPACE) + _d(WIRE) // 2          # just clear of a Metal3 trunk drawn already
        for bucket in self.wiring.buckets["Metal3"].values():
            for box, _ in bucket:
                tracks |= {box.top + clear, box.bottom - clear}
        tracks = {y for y in tracks if lo <= y <= hi}

        def cost(y):
            return sum(abs(y - p[1]) for p in first) + sum(min(abs(y - p[1]) for p in t.points)
                                                           for t in ports)

        for trunk_y in sorted(tracks, key=lambda y: (cost(y), y)):
            chosen, shapes = [], []
            for term in terminals:
                points = term.points
                if term.kind in ("port", "rail"):
                    points = sorted(points, key=lambda p: abs(p[0] - centre_x) + abs(p[1] - trunk_y))
                found = next(((point, way) for point in points
                              for way in _branches(term, point, trunk_y, self.height, self.joins)
                              if self._fits(shapes + way, net)), None)
                if found is None:
                    break
                chosen.append(found[0])
                shapes += found[1]
            else:
                xs = [p[0] for p in chosen]
                trunk = ("Metal3", _segment(min(xs), trunk_y, max(xs), trunk_y))
                if self._fits(shapes + [trunk], net):
                    for term, point in zip(terminals, chosen):
                        term.chosen = point
                    self._commit(net, shapes + [trunk])
                    return True
        return False

    def _tree(self, net: str, terminals: list[Terminal]) -> bool:
        """The nearest pair that one trunk joins, then each terminal left, nearest first, by a
        trunk of its own to the nearest terminal already joined (at that one's via)."""

        def spot(t):
            return t.chosen if getattr(t, "chosen", None) and t in joined else t.points[0]

        def far(a, b):
            (ax, ay), (bx, by) = spot(a), spot(b)
            return abs(ax - bx) + abs(ay - by)

        joined = []
        pairs = sorted(((a, b) for i, a in enumerate(terminals) for b in terminals[i + 1:]),
                       key=lambda pair: far(*pair))
        for a, b in pairs:
            if self._trunk(net, [a, b]):
                joined = [a, b]
                break
        else:
            return False
        left = [t for t in terminals if t not in joined]
        while left:
            for term in sorted(left, key=lambda t: min(far(t, j) for j in joined)):
                for near in sorted(joined, key=lambda j: far(term, j)):
                    anchor = Terminal(net, near.kind, [near.chosen], edge=near.edge, name=near.name)
                    if self._trunk(net, [term, anchor]):
                        joined.append(term)
                        left.remove(term)
                        break
                else:
                    continue
                break
            else:
                return False
        return True

    def _anchor(self, net: str, near) -> Terminal:
        """The Metal3 that NET has drawn as a terminal of kind "trunk": Via3 centres along each
        piece's middle, ENDCAP inside its ends, nearest to the point NEAR first."""
        cap = _d(VIA) // 2 + _d(ENDCAP)
        points = []
        for name, box in self.routes.get(net, ()):
            if name == "Metal3" and box.height() <= box.width():
                y = box.center().y
                points += [(x, y) for x in _spread(box.left + cap, box.right - cap, _d(X_STEP))]
        points.sort(key=lambda p: abs(p[0] - near[0]) + abs(p[1] - near[1]))
        return Terminal(net, "trunk", points[:MAX_POINTS], name=f"{net} trunk")

    def _grow(self, net: str, terminals: list[Terminal]) -> bool:
        """The nearest pair that one trunk joins (else one terminal on a trunk of its own), then
        each terminal left, nearest first, by a trunk of its own to a terminal already joined
        or to a Metal4 riser from the Metal3 that the net has drawn, so that pins which no
        Metal2 riser leaves (a sense amplifier's I1, I2, RB) join at their own heights."""

        def spot(t):
            return t.chosen if getattr(t, "chosen", None) and t in joined else t.points[0]

        def far(a, b):
            (ax, ay), (bx, by) = spot(a), spot(b)
            return abs(ax - bx) + abs(ay - by)

        joined = []
        pairs = sorted(((a, b) for i, a in enumerate(terminals) for b in terminals[i + 1:]),
                       key=lambda pair: far(*pair))
        for a, b in pairs[:GROW_PAIRS]:
            if self._trunk(net, [a, b]):
                joined = [a, b]
                break
        else:
            for term in sorted(terminals, key=lambda t: (t.kind == "port", len(t.points))):
                if self._trunk(net, [term]):
                    joined = [term]
                    break
            else:
                return False
        left = [t for t in terminals if t not in joined]
        while left:
            for term in sorted(left, key=lambda t: min(far(t, j) for j in joined)):
                anchors = [Terminal(net, near.kind, [near.chosen], edge=near.edge, name=near.name)
                           for near in sorted(joined, key=lambda j: far(term, j))[:GROW_PAIRS]]
                anchors.append(self._anchor(net, term.points[0]))
                if any(self._trunk(net, [term, anchor]) for anchor in anchors if anchor.points):
                    joined.append(term)
                    left.remove(term)
                    break
            else:
                return False
        return True


# Pairs, and joined terminals, that _grow tries to join a terminal by, nearest first.
GROW_PAIRS = 6

# The side of each summing node's Metal3 trunk that gets a VSS line (ES runs below I1's trunk
# over the sense amplifier, RB above I2's), and how many heights, Y_STEP apart, it may try.
SHIELDED = {"I1": "below", "I2": "above"}
SHIELD_TRIES = 4
SHIELD_LEAST = 2.0                  # a shorter line is not drawn, um

# The sense amplifier's crowded pins first (RB between I2 and its Metal2), the summing nodes
# alike; then the ports that go straight, the plate nets, the rest.
ORDER = (["RB", "I2", "I1"] + [f"X{k}" for k in range(INPUTS)] + [f"P{k}" for k in range(INPUTS)]
         + ["R", "VSS", "VDD", "ES", "Q", "QB", "EN", "E"])


def route_all(wiring: Wiring, terms: dict, height: int, order=ORDER, shielded=None,
              joins=False, tries=None) -> Router:
    """Every net of TERMS in ORDER, with a VSS line beside each net that SHIELDED names (default
    the gate's), JOINS as Router takes it; a net that finds no route moves to the front and
    all are drawn again, until one order routes them all, an order comes back or TRIES
    orders (None: no limit) have failed."""
    shielded = SHIELDED if shielded is None else shielded
    order = [net for net in order if net in terms]
    extra = sorted(set(terms) - set(order))
    if extra:
        raise GateError(f"sttl_gate: nets {', '.join(extra)} have no place in the routing order")
    for pins in terms.values():
        for term in pins:
            if term.kind == "pin":
                wiring.expect(term)
    tried = {tuple(order)}
    while True:
        router = Router(wiring.copy(), height, shielded, joins)
        try:
            for net in order:
                router.route(net, terms[net])
                if net in shielded:
                    router.shield(net)
            router.ground_shields()
            return router
        except RouteError as err:
            order = [err.net] + [net for net in order if net != err.net]
            if tuple(order) in tried or (tries is not None and len(tried) >= tries):
                raise
            tried.add(tuple(order))


# ---------------------------------------------------------------- leaves and floorplan

GAP_SITES = 1                 # free sites between neighbouring leaves in a row
NAMES = {numbers: name for name, numbers in tech.LAYERS.items()}


class Leaf:
    """One leaf's variant, made in a scratch layout: its cell, its width in sites, its rows,
    its Metal1 pin boxes in dbu by label, and where a Via1 lands on each pin's Metal1 (inside
    the pin box first, then elsewhere on the same Metal1, nearest first). SPEC is (PCell,
    parameters, pin -> net); by default the gate's leaf of KIND in LEAVES."""

    def __init__(self, scratch: db.Layout, kind: str, spec=None):
        import ratioweight

        pcell, params, self.nets = LEAVES[kind] if spec is None else spec
        self.kind = kind
        try:
            self.cell = ratioweight.create_cell(scratch, pcell, dict(params))
        except ValueError as err:
            raise GateError(f"sttl_gate: leaf {pcell}: {err}") from None
        index = scratch.find_layer(*tech.LAYERS["prBoundary"])
        box = db.Region(self.cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
        site, row = _d(template.SITE_W), _d(template.ROW_H)
        if box.empty() or box.left or box.bottom or box.width() % site or box.height() % row:
            raise GateError(f"sttl_gate: leaf {pcell}'s prBoundary {box} is not whole sites and rows")
        self.sites, self.rows = box.width() // site, box.height() // row
        pins = scratch.find_layer(*tech.LAYERS["Metal1.pin"])
        texts = scratch.find_layer(*tech.LAYERS["Metal1.text"])
        shapes = [] if pins is None else [
            s.bbox() for s in db.Region(self.cell.begin_shapes_rec(pins)).each()]
        self.pins = {}
        for text in (db.Texts(self.cell.begin_shapes_rec(texts)).each() if texts is not None else ()):
            point = text.position()
            for box in shapes:
                if box.contains(point):
                    self.pins[text.string] = box
        missing = sorted(set(self.nets) - set(self.pins))
        if missing:
            raise GateError(f"sttl_gate: leaf {pcell} has no Metal1 pin {', '.join(missing)}")
        metal1 = db.Region(self.cell.begin_shapes_rec(scratch.find_layer(*tech.LAYERS["Metal1"])))
        metal1.merge()
        self.points = {}
        for name in self.nets:
            box = self.pins[name]
            wire = metal1.interacting(db.Region(box))             # the pin's whole Metal1
            landed = [p for p in pin_points(box) if _landing(metal1, p)]
            spread = wire_points(wire)
            centre = box.center()
            landed += sorted((p for p in spread if p not in landed and _landing(wire, p)),
                             key=lambda p: abs(p[0] - centre.x) + abs(p[1] - centre.y))
            if not landed:
                raise GateError(f"sttl_gate: leaf {pcell}'s pin {name} holds no Via1 on its Metal1")
            self.points[name] = landed[:MAX_POINTS]


class Place:
    """A leaf instance: its name, kind, first row and x in sites, its transformation (dbu), and
    each pin's net (NETS, by default the leaf's; {k} stands for a driver's index)."""

    def __init__(self, name: str, leaf: Leaf, row: int, x: int, nets=None):
        self.name, self.leaf, self.row, self.x = name, leaf, row, x
        self.nets = None if nets is None else dict(nets)
        dx, row_h = x * _d(template.SITE_W), _d(template.ROW_H)
        if leaf.rows == 1 and row % 2:
            self.trans = db.Trans(db.Trans.M0, dx, (row + 1) * row_h)
        else:
            self.trans = db.Trans(dx, row * row_h)


def floorplan(leaves: dict, sites: int) -> tuple[int, list[Place]]:
    """(rows, places): the sense amplifier at the right end of the bottom rows, under the T
    taps; the drivers from the left of row 0 on; the phase generator after them; the completion
    detector at the right end of the row above the sense amplifier. Rows grow until all fit."""
    sense, drv, phase, en = (leaves[k] for k in ("sense", "drv", "phase", "en"))
    for rows in range(max(2, sense.rows), 9):
        left, right = [0] * rows, [sites] * rows
        places = [Place("xsense", sense, 0, sites - sense.sites)]
        for r in range(sense.rows):
            right[r] = sites - sense.sites - GAP_SITES

        def from_left(name, leaf):
            for r in range(rows):
                if left[r] + leaf.sites <= right[r]:
                    places.append(Place(name, leaf, r, left[r]))
                    left[r] += leaf.sites + GAP_SITES
                    return True
            return False

        def from_right(name, leaf):
            for r in list(range(1, rows)) + [0]:
                if right[r] - leaf.sites >= left[r]:
                    places.append(Place(name, leaf, r, right[r] - leaf.sites))
                    right[r] -= leaf.sites + GAP_SITES
                    return True
            return False

        if sense.sites <= sites and all(from_left(f"xdrv{k}", drv) for k in range(INPUTS)) \
                and from_left("xphase", phase) and from_right("xen", en):
            return rows, places
    raise GateError(f"sttl_gate: the leaves do not fit {sites} sites in up to 8 rows")


# ---------------------------------------------------------------- drawing

def _copy(cell: db.Cell, source: db.Cell, trans: db.Trans, keep=()) -> None:
    """SOURCE's shapes into CELL under TRANS, without prBoundary, pin shapes or labels; labels
    named in KEEP go onto their metal's drawing layer, as net names only."""
    src, layout = source.layout(), cell.layout()
    for index in src.layer_indexes():
        info = src.get_info(index)
        name = NAMES.get((info.layer, info.datatype), "")
        if name == "prBoundary" or name.endswith(".pin"):
            continue
        target = layout.layer(info.layer, info.datatype)
        region = db.Region(source.begin_shapes_rec(index))
        if not region.is_empty():
            cell.shapes(target).insert(region.transformed(trans))
        metal = name.split(".")[0]
        for text in db.Texts(source.begin_shapes_rec(index)).each():
            if text.string in keep and metal in tech.METALS and name in (metal, metal + ".text"):
                cell.shapes(layer(layout, metal)).insert(text.transformed(trans))


def _capnet_cell(scratch: db.Layout, plates) -> db.Cell:
    import ratioweight

    return ratioweight.create_cell(scratch, "capnet", {"weights": weights_text(plates), "tap": TAP})


def stack(plans: list[dict]) -> list[float]:
    """The y of each capnet above the first (um): its plates M5.e above the one below, and its
    TopMetal1 sheet TM1.b above the sheet below."""
    ys = [0.0]
    for below, above in zip(plans, plans[1:]):
        y = max(ys[-1] + below["size"][1] + RULES["M5.e"],
                ys[-1] + below["sheet"][3] + RULES["TM1.b"] - above["sheet"][1])
        ys.append(round(math.ceil(y / 0.005 - 1e-9) * 0.005, 3))
    return ys


def spread(below: dict, above: dict, height: float) -> tuple[float, float]:
    """The y of the lower and the upper capnet (um) as far apart as the block's edges let them
    lie, so that the summing nodes' TopMetal1 sheets face each other across the widest gap: each
    sheet half of TM1.b inside its edge, each plate half of M5.e."""
    low = max(EDGE_M5 - below["columns"][0]["plate"][1], EDGE_TM1 - below["sheet"][1])
    high = height - max(EDGE_M5 + above["size"][1], EDGE_TM1 + above["sheet"][3])
    low = round(math.ceil(low / 0.005 - 1e-9) * 0.005, 3)
    high = round(math.floor(high / 0.005 + 1e-9) * 0.005, 3)
    if high < low + stack([below, above])[1] - 1e-9:
        raise GateError(f"sttl_gate: the capnets do not fit {height} um apart from its edges")
    return low, high


class Drawn:
    """What draw() made, for tests: sizes in um, the places, the capnets' origins, the routes."""

    def __init__(self, **fields):
        self.__dict__.update(fields)


def pin_terminals(places) -> list[Terminal]:
    """A terminal for each pin of each placed leaf, on the net its place gives it."""
    found = []
    for place in places:
        for pin_name, net in (place.leaf.nets if place.nets is None else place.nets).items():
            if place.leaf.kind == "drv":
                net = net.format(k=place.name[len("xdrv"):])
            box = place.leaf.pins[pin_name].transformed(place.trans)
            points = [place.trans * db.Point(*p) for p in place.leaf.points[pin_name]]
            found.append(Terminal(net, "pin", [(p.x, p.y) for p in points],
                                  name=f"{place.name}.{pin_name}", box=box))
    return found


def capnet_terminals(nets, plans, origin) -> list[Terminal]:
    """Each capnet's plates (on the net NETS gives each column) and its T landing (on the
    capnet's own name), where a Via4 lands, with the capnet's lower left at ORIGIN (um)."""
    found = []
    ring = _d(RULES["MIM.c"]) // 2                       # the middle of the plate's Metal5 ring
    cap = _d(VIA) // 2 + _d(ENDCAP)
    for name, plan in plans.items():
        dx, dy = (_d(v) for v in origin[name])
        for k, ((_, net), column) in enumerate(zip(nets[name], plan["columns"])):
            x1, y1, x2, y2 = (_d(v) for v in column["plate"])
            xs = _spread(x1 + cap + dx, x2 - cap + dx, _d(X_STEP))
            points = [(x, y1 + dy + ring) for x in xs] + [(x, y2 + dy - ring) for x in xs]
            found.append(Terminal(net, "plate", points, name=f"{name}.P{k}"))
        land = db.Box(*(_d(v) for v in plan["landing"])).moved(dx, dy)
        xs = _spread(land.left + cap, land.right - cap, _d(ENDCAP))
        ys = _spread(land.bottom + cap, land.top - cap, _d(ENDCAP))
        centre = land.center()
        points = sorted(((x, y) for x in xs for y in ys),
                        key=lambda p: (abs(p[1] - centre.y), abs(p[0] - centre.x)))
        found.append(Terminal(name, "landing", points, name=f"{name}.T"))
    return found


def rail_terminals(rows: int, width: int) -> list[Terminal]:
    """The rails that must be joined: every VSS rail, and the VDD rails where there are two."""
    found = []
    site, row_h = _d(template.SITE_W), _d(template.ROW_H)
    rail_xs = list(range(site // 2, width - site // 2 + 1, site))
    inset = _d(template.RAIL_HALF) - _d(SIDE_ENCLOSURE) - _d(VIA) // 2
    for r in range(rows + 1):
        net = "VSS" if r % 2 == 0 else "VDD"
        if net == "VDD" and rows < 3:
            continue                                      # the one VDD rail needs no wire
        y, edge = r * row_h, None
        if r == 0:
            y, edge = y + inset, "bottom"
        elif r == rows:
            y, edge = y - inset, "top"
        found.append(Terminal(net, "rail", [(x, y) for x in rail_xs], edge=edge, name=f"rail {r}"))
    return found


def port_terminals(ports, terms: dict, width: int, height: int) -> list[Terminal]:
    """A port on Metal2 at the block's edge for each net of PORTS, within PORT_REACH along the
    edge of its pins' mean x, the edge nearer its lowest pin first."""
    found = []
    for net in ports:
        pins = [t for t in terms.get(net, ()) if t.kind == "pin"]
        if not pins:
            raise GateError(f"sttl_gate: port {net} reaches no leaf pin")
        cx = sum(t.points[0][0] for t in pins) // len(pins)
        cy = min(t.points[0][1] for t in pins)
        lo, hi = max(_d(0.3), cx - _d(PORT_REACH)), min(width - _d(0.3), cx + _d(PORT_REACH))
        near, far = (0, height) if cy < height / 2 else (height, 0)
        xs = _spread(lo, hi, _d(X_STEP))
        found.append(Terminal(net, "port", [(x, near) for x in xs] + [(x, far) for x in xs],
                              name=f"port {net}"))
    return found


def gather(terminals) -> dict:
    """{net: [Terminal]} in the order given."""
    terms = {}
    for term in terminals:
        terms.setdefault(term.net, []).append(term)
    return terms


def _terminals(places, nets, plans, origin, rows, width, height) -> dict:
    """{net: [Terminal]}: the leaves' pins, the capnets' plates and T landings, the rails that
    must be joined (every VSS rail; the VDD rails where there are two), and the ports."""
    terms = gather(pin_terminals(places) + capnet_terminals(nets, plans, origin)
                   + rail_terminals(rows, width))
    for term in port_terminals(PORTS[:-2], terms, width, height):
        terms.setdefault(term.net, []).append(term)
    return terms


def draw_rows(work: db.Cell, sites: int, rows: int) -> None:
    """The template's row frame (rails, taps, wells) in ROWS rows of SITES, odd rows flipped."""
    frame = work.layout().create_cell("row_frame")
    draw_row_frame(frame, sites)
    row_h = _d(template.ROW_H)
    for r in range(rows):
        _copy(work, frame, db.Trans(db.Trans.M0, 0, (r + 1) * row_h) if r % 2 else db.Trans(0, r * row_h))


def obstacles(work: db.Cell) -> Wiring:
    """A Wiring that holds WORK's shapes on the routed layers as obstacles of no net."""
    wiring = Wiring()
    layout = work.layout()
    for name in ROUTED:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is not None:
            wiring.obstacle(name, db.Region(work.shapes(index)))
    return wiring


def draw_routes(work: db.Cell, router: Router) -> None:
    for net, shapes in router.routes.items():
        for name, box in shapes:
            work.shapes(layer(work.layout(), name)).insert(box)


def draw_pins(work: db.Cell, ports, terms: dict, rows: int, width: float, height: float) -> None:
    """Each port of PORTS a Metal2 pin 0.4 um long at the edge where its wire ends, and each rail
    a Metal1 pin across the whole width (VSS at even rows, VDD at odd)."""
    dbu = work.layout().dbu
    h_dbu = _d(height)
    for net in ports:
        x, edge = next(t for t in terms[net] if t.kind == "port").chosen
        reach = _d(0.4)
        y1, y2 = (0, reach) if edge == 0 else (h_dbu - reach, h_dbu)
        pin(work, net, ((x - _d(WIRE) // 2) * dbu, y1 * dbu, (x + _d(WIRE) // 2) * dbu, y2 * dbu),
            metal="Metal2")
    for r in range(rows + 1):
        y = round(r * template.ROW_H, 3)
        pin(work, "VSS" if r % 2 == 0 else "VDD",
            (0, y - template.RAIL_HALF, width, y + template.RAIL_HALF))


def label_trunks(work: db.Cell, router: Router, probes) -> None:
    """A label on the first Metal3 trunk of each net in PROBES, as the inner net's name."""
    for net in probes:
        trunk = next((box for name, box in router.routes.get(net, ()) if name == "Metal3"), None)
        if trunk is None:
            raise GateError(f"sttl_gate: the inner net {net} has no Metal3 trunk to label")
        label = db.Text(net, db.Trans(trunk.center().x, trunk.center().y))
        work.shapes(layer(work.layout(), "Metal3")).insert(label)


def draw(cell: db.Cell, weights: str, threshold: str) -> Drawn:
    """Draw sttl_gate of WEIGHTS and THRESHOLD (strings) into CELL (empty, dbu 0.001). All is
    drawn in a scratch layout first, so that a gate that cannot be drawn leaves CELL empty."""
    nets = networks(weights, threshold)
    scratch = db.Layout()
    scratch.dbu = cell.layout().dbu
    leaves = {kind: Leaf(scratch, kind) for kind in LEAVES}
    order = ("I1", "I2")
    plans = {n: capnet.plan(tuple(w for w, _ in nets[n]), capnet.DEFAULT_UNIT, TAP) for n in order}
    cap_w = max(plans[n]["size"][0] for n in order)
    sites = max(math.ceil((cap_w + STAGGER) / template.SITE_W - 1e-9),
                max(leaf.sites for leaf in leaves.values()))
    rows, places = floorplan(leaves, sites)
    width, height = template.width(sites), round(rows * template.ROW_H, 3)
    offsets = stack([plans[n] for n in order])
    cap_h = offsets[-1] + plans[order[-1]]["size"][1]
    if cap_h > height:
        raise GateError(f"sttl_gate: the capnets ({cap_h:.3f} um) are taller than {rows} rows")
    # I1 against the right edge, over the sense amplifier, and I2 against the left edge: their T
    # landings at least STAGGER apart, so that I2's Metal4 can pass I1's landing
    left = round(math.floor((width - cap_w) / 0.005) * 0.005, 3)
    low, high = spread(plans["I1"], plans["I2"], height)
    origin = {"I1": (left, low), "I2": (0.0, high)}

    work = scratch.create_cell("sttl_gate")
    draw_rows(work, sites, rows)
    for place in places:
        _copy(work, place.leaf.cell, place.trans, KEPT_LABELS)
    for name in order:
        _copy(work, _capnet_cell(scratch, nets[name]), db.Trans(*(_d(v) for v in origin[name])))

    wiring = obstacles(work)
    w_dbu, h_dbu = _d(width), _d(height)
    terms = _terminals(places, nets, plans, origin, rows, w_dbu, h_dbu)
    router = route_all(wiring, terms, h_dbu)
    draw_routes(work, router)
    draw_pins(work, PORTS[:-2], terms, rows, width, height)
    label_trunks(work, router, PROBES)
    rect(work, "prBoundary", 0, 0, width, height)
    _copy_all(cell, work)
    return Drawn(width=width, height=height, sites=sites, rows=rows, places=places,
                 origin=origin, plans=plans, networks=nets, routes=router.routes, terminals=terms)


def _copy_all(cell: db.Cell, source: db.Cell) -> None:
    """Every shape and label of SOURCE, flat, into CELL."""
    src, layout = source.layout(), cell.layout()
    for index in src.layer_indexes():
        info = src.get_info(index)
        target = layout.layer(info.layer, info.datatype)
        shapes = cell.shapes(target)
        for it in source.begin_shapes_rec(index):
            shapes.insert(it.shape(), it.trans())


class SttlGate(db.PCellDeclarationHelper):
    """sttl_gate: seven unit-weight inputs X0..X6, threshold T, outputs Q, QB and EN."""

    def __init__(self):
        super().__init__()
        self.param("weights", self.TypeString, "Input weights \"1,1,...\" (unit weights)",
                   default=DEFAULT_WEIGHTS)
        self.param("threshold", self.TypeString, "Threshold T (1..n)", default=DEFAULT_THRESHOLD)

    @staticmethod
    def validate(params: dict) -> None:
        """GateError (a ValueError) for weights or a threshold that sttl_gate cannot draw."""
        networks(params.get("weights"), params.get("threshold"))

    def display_text_impl(self):
        return f"sttl_gate({self.weights}; T = {self.threshold})"

    def produce_impl(self):
        draw(self.cell, str(self.weights), str(self.threshold))
