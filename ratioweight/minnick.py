"""Minnick (m, n) parallel counters in self-timed threshold logic, and their capacitor tables.

The gates follow "A COMPACT (M,N) PARALLEL COUNTER CIRCUIT BASED ON SELF TIMED THRESHOLD
LOGIC", section 4.1, equations (3), and "A COMPACT PARALLEL MULTIPLICATION SCHEME BASED ON
(7,3) AND (15,4) SELF-TIMED THRESHOLD LOGIC COUNTERS", section 4.1, equations (3) and (4).
The capacitor table is the reset-based transfer of architecture section 7: every summing
node starts at VDD and falls by charge sharing when the plates of its capacitors fall.

    sgn(x) = 1 if x >= 0 else 0;  "T+" = sgn(v - T), v = number of inputs at 1
"""

import math
from dataclasses import dataclass
from functools import lru_cache

# m -> n: the saturated counters drawn, m = 2**n - 1.
SUPPORTED: dict[int, int] = {7: 3, 15: 4}

# |I1 - I2| at or under this fraction of VDD is a tie, which no sense amplifier resolves.
TIE_FRACTION = 1e-9


def _sizes() -> str:
    return ", ".join(f"({m},{n})" for m, n in SUPPORTED.items())


@dataclass(frozen=True)
class Gate:
    """One threshold gate: 1 when v - threshold - sum(w * layer-1 output) >= 0."""

    name: str
    layer: int
    threshold: int
    negative: tuple[tuple[str, int], ...] = ()


@dataclass(frozen=True)
class Counter:
    """A two-layer Minnick counter: layer 1 at the even thresholds, layer 2 for the lower bits."""

    m: int
    n: int
    gates: tuple[Gate, ...]
    outputs: tuple[str, ...]

    def __post_init__(self):
        if not _is_int(self.m) or SUPPORTED.get(self.m) != self.n:
            raise ValueError(f"minnick: no counter ({self.m!r},{self.n!r}); supported: {_sizes()}")
        names = [g.name for g in self.gates]
        if len(set(names)) != len(names):
            raise ValueError(f"minnick: gate names repeat: {', '.join(names)}")
        layers = [g.layer for g in self.gates]
        if any(layer not in (1, 2) for layer in layers) or layers != sorted(layers):
            raise ValueError(f"minnick: gates must be layer 1, then layer 2: {', '.join(names)}")
        first = {g.name for g in self.gates if g.layer == 1}
        for g in self.gates:
            if g.layer == 1 and g.negative:
                raise ValueError(f"minnick: layer-1 gate {g.name} has negative weights")
            for source, weight in g.negative:
                if source not in first or not _is_int(weight) or weight <= 0:
                    raise ValueError(f"minnick: gate {g.name}: bad negative weight ({source!r}, {weight!r})")
        if len(self.outputs) != self.n or any(o not in names for o in self.outputs):
            raise ValueError(f"minnick: outputs {self.outputs!r} are not {self.n} of the gates {', '.join(names)}")

    def gate(self, name) -> Gate:
        for g in self.gates:
            if g.name == name:
                return g
        raise KeyError(f"minnick ({self.m},{self.n}): no gate {name!r}; gates: {', '.join(g.name for g in self.gates)}")

    def layer1(self) -> tuple[Gate, ...]:
        return tuple(g for g in self.gates if g.layer == 1)

    def layer2(self) -> tuple[Gate, ...]:
        return tuple(g for g in self.gates if g.layer == 2)

    def vector(self, bits) -> tuple[int, ...]:
        """BITS as a tuple of m values 0/1 (X0 first); a ValueError for anything else."""
        try:
            vec = tuple(bits)
        except TypeError:
            raise ValueError(f"minnick ({self.m},{self.n}): input vector {bits!r} is not a sequence") from None
        if len(vec) != self.m:
            raise ValueError(f"minnick ({self.m},{self.n}): input vector has {len(vec)} values, not {self.m}")
        for i, b in enumerate(vec):
            if not _is_int(b, bool_ok=True) or b not in (0, 1):
                raise ValueError(f"minnick ({self.m},{self.n}): X{i} = {b!r} is not 0 or 1")
        return vec

    def _decide_v(self, v: int) -> dict[str, int]:
        out = {}
        for g in self.gates:
            shift = sum(w * out[source] for source, w in g.negative)
            out[g.name] = 1 if v - g.threshold - shift >= 0 else 0
        return out

    def decide(self, bits) -> dict[str, int]:
        """Every gate's output for one input vector; each gate sees v, the number of 1s."""
        return self._decide_v(sum(self.vector(bits)))

    def count(self, bits) -> tuple[int, ...]:
        """The output bits, MSB first."""
        out = self.decide(bits)
        return tuple(out[name] for name in self.outputs)

    def check(self) -> int:
        """Count every one of the 2**m input vectors and compare with the binary of its popcount."""
        for k in range(2**self.m):
            bits = _bits(k, self.m)
            want = tuple((sum(bits) >> i) & 1 for i in range(self.n - 1, -1, -1))
            got = self.count(bits)
            if got != want:
                raise ValueError(
                    f"minnick ({self.m},{self.n}): vector {_show(bits)} (v = {sum(bits)}) "
                    f"counts {''.join(map(str, got))}, expected {''.join(map(str, want))}"
                )
        return 2**self.m


def _is_int(x, bool_ok=False) -> bool:
    return isinstance(x, int) and (bool_ok or not isinstance(x, bool))


def _bits(k: int, m: int) -> tuple[int, ...]:
    """Input vector number k: X_i is bit i of k."""
    return tuple((k >> i) & 1 for i in range(m))


def _show(bits) -> str:
    return f"X0..X{len(bits) - 1} = {''.join(map(str, bits))}"


def counter(m: int) -> Counter:
    """The (m, n) Minnick counter, m = 7 or 15; a ValueError naming the supported sizes otherwise."""
    if not _is_int(m) or m not in SUPPORTED:
        raise ValueError(f"minnick: no counter for m = {m!r}; supported: {_sizes()}")
    return _derive(m)


@lru_cache(maxsize=None)
def _derive(m: int) -> Counter:
    """Layer 1 at every even threshold; y_i (i < n-1) at 2**i with weight 2**(i+1) from each
    layer-1 gate at a multiple of 2**(i+1), so that v - 2**(i+1) * floor(v / 2**(i+1)) is v
    modulo 2**(i+1), whose bit i is y_i. The MSB y_(n-1) is the layer-1 gate 2**(n-1)+."""
    n = SUPPORTED[m]
    layer1 = tuple(Gate(f"{t}+", 1, t, ()) for t in range(2, m, 2))
    layer2 = []
    for i in range(n - 2, -1, -1):
        w = 2 ** (i + 1)
        negative = tuple((g.name, w) for g in layer1 if g.threshold % w == 0)
        layer2.append(Gate(f"y{i}", 2, 2**i, negative))
    outputs = (f"{2 ** (n - 1)}+",) + tuple(g.name for g in layer2)
    return Counter(m, n, layer1 + tuple(layer2), outputs)


@dataclass(frozen=True)
class Capacitor:
    """One capacitor of a summing node: its plate net, its value in units of Cu and in fF."""

    node: str
    plate: str
    units: float
    ff: float


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def capacitor_table(c: Counter, unit_ff: float = 1.0, ballast_ff: float = 0.0) -> tuple[Capacitor, ...]:
    """The reset-based capacitors of every summing node (architecture section 7): gate k is true
    when I1 > I2, i.e. v > T_k - 1/2 + sum_j w_kj g_j, with every node at m units + ballast_ff."""
    if not _number(unit_ff) or unit_ff <= 0:
        raise ValueError(f"minnick: unit_ff {unit_ff!r} must be a finite number > 0 fF")
    if not _number(ballast_ff) or ballast_ff < 0:
        raise ValueError(f"minnick: ballast_ff {ballast_ff!r} must be a finite number >= 0 fF")
    table = [Capacitor("I1", f"X{i}", 1.0, unit_ff) for i in range(c.m)]
    if ballast_ff > 0:
        table.append(Capacitor("I1", "VSS", ballast_ff / unit_ff, ballast_ff))
    for g in c.gates:
        node = f"I2:{g.name}"
        negative = sum(w for _, w in g.negative)
        t = c.m - g.threshold + 0.5 - negative
        if t <= 0:
            raise ValueError(f"minnick: gate {g.name} needs a threshold capacitor of {t} units")
        table.append(Capacitor(node, "R", t, t * unit_ff))
        for source, w in g.negative:
            table.append(Capacitor(node, f"Q:{source}", float(w), w * unit_ff))
        ballast = (c.m - t - negative) * unit_ff + ballast_ff
        if ballast > 0:
            table.append(Capacitor(node, "VSS", ballast / unit_ff, ballast))
    return tuple(table)


def input_weights(m: int) -> tuple[float, ...]:
    """The units of the (m, n) counter's shared input network I1, plate X0 first: the weights
    of the library's capnet."""
    plates = {int(cap.plate[1:]): cap.units for cap in capacitor_table(counter(m))
              if cap.node == "I1" and cap.plate.startswith("X")}
    return tuple(plates[k] for k in range(m))


class _Network:
    """The table as per-node voltage drops (V) for each falling plate, computed once."""

    def __init__(self, c: Counter, table, vdd: float, parasitic_ff=None):
        if not _number(vdd) or vdd <= 0:
            raise ValueError(f"minnick: vdd {vdd!r} must be a finite number > 0 V")
        self.c, self.vdd = c, float(vdd)
        first = {g.name for g in c.layer1()}
        nodes = ["I1"] + [f"I2:{g.name}" for g in c.gates]
        caps = {node: [] for node in nodes}
        try:
            entries = list(table)
        except TypeError:
            raise ValueError(f"minnick: capacitor table {table!r} is not a sequence") from None
        for cap in entries:
            if not isinstance(cap, Capacitor) or not isinstance(cap.node, str) or not isinstance(cap.plate, str):
                raise ValueError(f"minnick: {cap!r} in the capacitor table is not a Capacitor")
            if cap.node not in caps:
                raise ValueError(f"minnick: capacitor on unknown node {cap.node!r}; nodes: {', '.join(nodes)}")
            if not _number(cap.ff) or cap.ff < 0:
                raise ValueError(f"minnick: {cap.node} {cap.plate}: {cap.ff!r} fF is not a capacitance")
            plate = cap.plate
            if plate.startswith("X"):
                index = plate[1:]
                if not (index.isdigit() and str(int(index)) == index and int(index) < c.m):
                    raise ValueError(f"minnick: {cap.node}: no input {plate!r}; inputs X0..X{c.m - 1}")
            elif plate.startswith("Q:"):
                source = plate[2:]
                if source not in first:
                    raise ValueError(f"minnick: {cap.node}: {plate!r} is not the Q of a layer-1 gate")
                if cap.node == "I1" or cap.node[3:] in first:
                    raise ValueError(f"minnick: {cap.node}: {plate!r} would depend on its own layer")
            elif plate not in ("R", "VSS"):
                raise ValueError(f"minnick: {cap.node}: unknown plate {plate!r}")
            caps[cap.node].append(cap)
        if parasitic_ff is not None and not isinstance(parasitic_ff, dict):
            raise ValueError(f"minnick: parasitic_ff {parasitic_ff!r} is not a dict of node -> fF")
        extra = dict(parasitic_ff or {})
        for node, ff in extra.items():
            if node not in caps:
                raise ValueError(f"minnick: parasitic on unknown node {node!r}; nodes: {', '.join(nodes)}")
            if not _number(ff) or ff < 0:
                raise ValueError(f"minnick: parasitic {ff!r} fF on {node} is not a capacitance")
        self.fixed, self.inputs, self.q = {}, {}, {}
        for node in nodes:
            if not caps[node]:
                raise ValueError(f"minnick: the capacitor table has no capacitor on {node}")
            total = math.fsum(cap.ff for cap in caps[node]) + extra.get(node, 0.0)
            if total <= 0:
                raise ValueError(f"minnick: {node} has no capacitance")
            step = self.vdd / total
            self.fixed[node] = step * math.fsum(cap.ff for cap in caps[node] if cap.plate == "R")
            x = [0.0] * c.m
            for cap in caps[node]:
                if cap.plate.startswith("X"):
                    x[int(cap.plate[1:])] += cap.ff
            self.inputs[node] = [(i, step * ff) for i, ff in enumerate(x) if ff]
            q = {}
            for cap in caps[node]:
                if cap.plate.startswith("Q:"):
                    q[cap.plate[2:]] = q.get(cap.plate[2:], 0.0) + cap.ff
            self.q[node] = [(source, step * ff) for source, ff in q.items()]
        # A node without input or Q plates sits at one level for every vector.
        self.static = {node: self.vdd - self.fixed[node] for node in nodes if not self.inputs[node] and not self.q[node]}

    def level(self, node: str, bits, decided: dict[str, int]) -> float:
        if node in self.static:
            return self.static[node]
        drop = self.fixed[node]
        for i, d in self.inputs[node]:
            if not bits[i]:
                drop += d
        for source, d in self.q[node]:
            if not decided[source]:
                drop += d
        return self.vdd - drop

    def evaluate(self, bits):
        """Node levels and decisions: layer 1 from I1 against its I2, then layer 2 with the Q
        plates of the layer-1 gates that decided false."""
        i1 = self.level("I1", bits, {})
        levels, decided = {"I1": i1}, {}
        for g in self.c.gates:
            node = f"I2:{g.name}"
            levels[node] = self.level(node, bits, decided)
            decided[g.name] = 1 if i1 > levels[node] else 0
        return levels, decided


def node_levels(c: Counter, table, vdd: float, bits, parasitic_ff: dict[str, float] | None = None) -> dict[str, float]:
    """Summing-node voltages after the plate step for one input vector, by charge sharing from
    VDD; parasitic_ff adds capacitance (fF) to a node's total only."""
    bits = c.vector(bits)
    levels, _ = _Network(c, table, vdd, parasitic_ff).evaluate(bits)
    return levels


def margins(c: Counter, table, vdd: float, parasitic_ff=None) -> list[dict]:
    """I1, I2 and the signed margin I1 - I2 of every gate at every v = 0..m, on the vector with
    X0..X(v-1) at 1 (every input weighs one unit, so the vector class is v)."""
    network = _Network(c, table, vdd, parasitic_ff)
    runs = []
    for v in range(c.m + 1):
        bits = (1,) * v + (0,) * (c.m - v)
        levels, decided = network.evaluate(bits)
        runs.append((levels, decided, c._decide_v(v)))
    records = []
    for g in c.gates:
        for v, (levels, decided, ideal) in enumerate(runs):
            i1, i2 = levels["I1"], levels[f"I2:{g.name}"]
            records.append({
                "gate": g.name,
                "v": v,
                "i1": i1,
                "i2": i2,
                "common_mode": (i1 + i2) / 2,
                "signed_margin": i1 - i2,
                "decision": decided[g.name],
                "expected": ideal[g.name],
            })
    return records


def check_table(c: Counter, table, vdd: float = 1.0, parasitic_ff=None) -> float:
    """The least |I1 - I2| (V) over every gate and all 2**m vectors; a ValueError naming the first
    vector and gate that decides otherwise than the counter, or ties."""
    network = _Network(c, table, vdd, parasitic_ff)
    tie = TIE_FRACTION * network.vdd
    ideal = [c._decide_v(v) for v in range(c.m + 1)]
    least = math.inf
    for k in range(2**c.m):
        bits = _bits(k, c.m)
        levels, decided = network.evaluate(bits)
        want = ideal[sum(bits)]
        i1 = levels["I1"]
        for g in c.gates:
            diff = i1 - levels[f"I2:{g.name}"]
            if abs(diff) <= tie or decided[g.name] != want[g.name]:
                said = "ties" if abs(diff) <= tie else f"decides {decided[g.name]}"
                raise ValueError(
                    f"minnick ({c.m},{c.n}): vector {_show(bits)} (v = {sum(bits)}), gate {g.name}: "
                    f"{said}, expected {want[g.name]} (I1 - I2 = {diff * 1e3:+.4g} mV)"
                )
            if abs(diff) < least:
                least = abs(diff)
    return least
