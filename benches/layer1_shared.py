"""layer1_shared: cnt73's layer 1 on one shared I1, every input vector, with each gate's margin.

A command bench of signoff/ratioweight.toml, run at each corner. Its deck holds layer 1 of the
(7,3) counter as cnt73 will have it (architecture sections 6 and 7), every cell from
$SIGNOFF_NETLIST:

    sttl_phase         E -> RB, R, ES
    sttl_drv x7        Xk, R -> Pk
    capnet             P0..P6 -> I1, the shared input network
    sttl_sense         gate 2+ (resets I1 and its I2); sttl_sense_i2 for 4+ and 6+; each with
                       E = ES, EB = RB (the tail conducts from the moment the resets open)
    sttl_sense_i2 x2   layer 2's y1 and y0 on I1, held in precharge (E = VDD, EB = RB)
    I2 networks        cap_cmim from minnick.capacitor_table on R, on VSS and on the Q of the
                       layer-1 gates, plus a ballast on VSS that brings C(I2) to C(I1)
    sttl_en3           watching 2+, 4+ and 6+: EN, the completion output

with 2 fF on each watched Q and QB and on EN. The ballast (design review S2, T4) is chosen by
measurement: a first ngspice run holds I1 and every I2 with sources in the plate-step state
(resets open, tails as the deck has them, sense amplifiers in precharge, plates driven low) and
steps them together down a staircase; the charge of each step gives each node's capacitance
against its voltage. At each gate's deepest critical common mode (its half-unit vectors, from
minnick.margins, at U = VDD Cu / C(I1) solved with the measured curve) the ballast in halves of
a unit is the count nearest to C(I1) - C(I2). A second run measures the trimmed nodes. Then one
transient through the warm-up and all 128 vectors (ratioweight/sttl_vectors.py: its schedule,
with PERIOD_NS and PRECHARGE_NS below, and its judging) is judged for 2+, 4+ and 6+, each with
its own I2, SA, SB, Q and QB, the shared I1, ES and the shared EN. It prints

    GATE_c_i1_ff = x        C(I1) at GATE's deepest critical common mode, fF (GATE: g2 g4 g6 y1 y0)
    GATE_c_i2_ff = x        C(I2) of GATE with its ballast, at the same level, fF
    GATE_ballast_units = x  the ballast on GATE's I2, units (halves of a unit)
    g2_wrong = N, g2_margin_mv = x, and the same for g4 and g6 (sttl_vectors.gate_lines)
    unit_mv = x             U: I1's step for each input at 0, from the first vector (all zeros)
    wrong = N               the sum over the three gates
    margin_mv = x           the least margin over the three gates, mV

with "# " lines giving each level and untrimmed C(I2), each popcount class's least margin and
common mode, each wrong vector and each least margin.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/layer1_shared.py
Exit 0 only when every run was simulated, read and judged; otherwise one line on stderr.
"""

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Mapping, Sequence

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere
sys.path.insert(0, str(ROOT / "benches"))

import gate_vectors as gv  # noqa: E402  the cycle of the single-gate bench
from ratioweight import minnick  # noqa: E402
from ratioweight import sttl_vectors as sv  # noqa: E402
from ratioweight.benchio import BenchError, run_ngspice, signoff_env  # noqa: E402
from ratioweight.pcells.capnet import DEFAULT_UNIT, half_side  # noqa: E402

PREFIX = "layer1_shared"

# The cycle: gate_vectors' edges, samples and loads, with the evaluation that the gates on the
# shared I1 need at slow (the sense enable falls about 0.9 ns after E starts to fall, EN up to
# about 3.6 ns after it) and a precharge in which the reset switch brings I1 back after R has
# pushed it over VDD (at slow it is still 4 to 7 mV over at the end of 3 ns).
PERIOD_NS = 8.0                 # one cycle, ns
PRECHARGE_NS = 3.0              # E high from the cycle's start, ns
TMAX_PS = 50.0                  # largest time step of the transient, ps (at 20 ps ngspice stopped on
                                # an input edge with "timestep too small" on the extracted cells;
                                # gate_vectors compares 50 ps with 5 ps)
MAX_POINTS = 2_000_000          # a transient with more accepted time points fails

# The MIMs of the I2 networks: capnet's unit and its half.
UNIT_UM = DEFAULT_UNIT
HALF_UM = half_side(UNIT_UM)

# The capacitance staircase: every summing node steps down together from VDD.
STAIR_STEP_MV = 20.0            # one step, mV
STAIR_FLOOR_V = 0.10            # the staircase stops at the last level above this, V
STAIR_WINDOW_PS = 200.0         # one step's window: a ramp, then the node settles, ps
STAIR_RAMP_AT_PS = 20.0         # each step starts this long into its window, ps
STAIR_RAMP_PS = 10.0            # 0-100 % of each step, ps
STAIR_TMAX_PS = 5.0             # largest time step of the staircase run, ps
STAIR_MAX_POINTS = 200_000
SOLVE_STEPS = 50                # iterations of the common-mode solve, at most
SOLVE_TOLERANCE_V = 1e-5        # the solve stops when the level moves less than this, V

# The cells, each with its ports (any order in the netlist; instances connect them by name).
PORTS = {
    "sttl_phase": ("E", "RB", "R", "ES", "VDD", "VSS"),
    "sttl_drv": ("X", "R", "P", "VDD", "VSS"),
    "sttl_sense": ("I1", "I2", "E", "EB", "RB", "Q", "QB", "VDD", "VSS"),
    "sttl_sense_i2": ("I1", "I2", "E", "EB", "RB", "Q", "QB", "VDD", "VSS"),
    "sttl_en1": ("Q0", "QB0", "EN", "ENB", "VDD", "VSS"),
    "sttl_en3": ("Q0", "QB0", "Q1", "QB1", "Q2", "QB2", "EN", "ENB", "VDD", "VSS"),
    "capnet": tuple(f"P{k}" for k in range(sv.INPUTS)) + ("T",),
}
CELLS = ("sttl_phase", "sttl_drv", "sttl_sense", "sttl_sense_i2", "sttl_en3", "capnet")

COUNTER = minnick.counter(sv.INPUTS)
# Deck labels of the counter's gates: layer 1 by threshold (g2 for 2+), layer 2 by name.
LABELS = {g.name: (f"g{g.threshold}" if g.layer == 1 else g.name) for g in COUNTER.gates}
GATE_OF = {label: name for name, label in LABELS.items()}
LAYER1 = tuple(LABELS[g.name] for g in COUNTER.layer1())        # g2 g4 g6
LAYER2 = tuple(LABELS[g.name] for g in COUNTER.layer2())        # y1 y0
TAILS = ("reset", "sense")


class Ballast(ValueError):
    """Capacitances from which no ballast can be chosen."""


def ballast_halves(c_i1_ff, c_i2_ff, unit_ff) -> int:
    """The number of half-unit MIMs on VSS that brings C(I2) nearest to C(I1): the difference
    over half a unit, rounded (half-way goes up). C(I2) above C(I1) by more than a quarter of a
    unit cannot be trimmed by ballast on I2 and fails, as does a missing or non-positive C."""
    for name, value in (("C(I1)", c_i1_ff), ("C(I2)", c_i2_ff), ("the unit", unit_ff)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) and value > 0):
            raise Ballast(f"{name} {value!r} fF is not a positive capacitance")
    halves = (c_i1_ff - c_i2_ff) / (unit_ff / 2)
    if halves < -0.5:
        raise Ballast(f"C(I2) {c_i2_ff:.3f} fF is over C(I1) {c_i1_ff:.3f} fF by "
                      f"{-halves / 2:.2f} units; ballast on I2 cannot trim it")
    return max(0, math.floor(halves + 0.5))


# --- the circuit --------------------------------------------------------------------------

@dataclass(frozen=True)
class Build:
    """What one deck holds. gates: the layer-1 gates, in the completion detector's order;
    layer2: y1 and y0 on I1, held in precharge; tail: "reset" (every EB = RB) or "sense"
    (each EB = !E of its sense amplifier: the review S1 alternative); i1_reset: the layer-1
    gate whose sttl_sense resets I1; ballast: halves of a unit on each gate's I2, by label;
    i1_ballast: halves of a unit on I1 (a deck with fewer pairs than cnt73 brought to its
    C(I1)); offsets_mv: a DC source in series between I1 and a gate's I1 port, V(port) -
    V(I1), mV."""

    gates: tuple = LAYER1
    layer2: bool = True
    tail: str = "reset"
    i1_reset: str = "g2"
    ballast: Mapping[str, int] = field(default_factory=dict, hash=False)
    i1_ballast: int = 0
    offsets_mv: Mapping[str, float] = field(default_factory=dict, hash=False)

    def __post_init__(self):
        if not self.gates or len(set(self.gates)) != len(self.gates) or any(
                g not in LAYER1 for g in self.gates):
            raise ValueError(f"build: gates {self.gates!r} are not distinct of {', '.join(LAYER1)}")
        if len(self.gates) not in (1, 3):
            raise ValueError(f"build: {len(self.gates)} gates; a completion detector watches 1 or 3")
        if self.tail not in TAILS:
            raise ValueError(f"build: tail {self.tail!r} is not one of {', '.join(TAILS)}")
        if self.i1_reset not in self.gates:
            raise ValueError(f"build: i1_reset {self.i1_reset!r} is not one of the gates")
        for label, n in self.ballast.items():
            if label not in self.labels:
                raise ValueError(f"build: ballast on {label!r}, which is not in the deck")
            if not (isinstance(n, int) and not isinstance(n, bool) and n >= 0):
                raise ValueError(f"build: ballast {n!r} on {label} is not a count of halves")
        if not (isinstance(self.i1_ballast, int) and not isinstance(self.i1_ballast, bool)
                and self.i1_ballast >= 0):
            raise ValueError(f"build: ballast {self.i1_ballast!r} on I1 is not a count of halves")
        for label, mv in self.offsets_mv.items():
            if label not in self.gates:
                raise ValueError(f"build: offset on {label!r}, which is not a layer-1 gate here")
            if not (isinstance(mv, (int, float)) and math.isfinite(mv)):
                raise ValueError(f"build: offset {mv!r} on {label} is not a voltage")
            if label == self.i1_reset and mv:
                raise ValueError(f"build: an offset on {label}'s I1 port would shift the reset "
                                 "of I1 with it; reset I1 in another gate")
        if self.layer2 and self.gates != LAYER1:
            raise ValueError("build: layer 2's networks need every layer-1 gate")

    @property
    def labels(self) -> tuple:
        """Every gate with a sense amplifier and an I2 network, layer 1 first."""
        return self.gates + (LAYER2 if self.layer2 else ())

    @property
    def cells(self) -> tuple:
        en = "sttl_en3" if len(self.gates) == 3 else "sttl_en1"
        return ("sttl_phase", "sttl_drv", "sttl_sense", "sttl_sense_i2", en, "capnet")


def check_ports(cell: str, ports: Sequence[str]) -> None:
    """CELL's ports must be exactly PORTS[cell], in any order."""
    sv.check_ports(cell, ports, PORTS[cell])


def instance(name: str, cell: str, ports: Mapping[str, Sequence[str]], conn: Mapping[str, str]) -> str:
    """An instance line of CELL with its nets in the netlist's port order (CONN: port -> net)."""
    if cell not in ports:
        raise BenchError(f"no .subckt {cell} in the netlist")
    check_ports(cell, ports[cell])
    return f"{name} " + " ".join(conn[p.upper()] for p in ports[cell]) + f" {cell}"


def mim_sides(units: float) -> list:
    """The cap_cmim sides (um) of UNITS: whole unit MIMs, then one half, as capnet draws them."""
    if not (isinstance(units, (int, float)) and math.isfinite(units) and units >= 0):
        raise ValueError(f"{units!r} units is not a capacitor weight")
    halves = round(units * 2)
    if abs(units * 2 - halves) > 1e-9:
        raise ValueError(f"{units!r} units is not whole units or halves")
    return [UNIT_UM] * (halves // 2) + [HALF_UM] * (halves % 2)


def networks() -> dict:
    """Each gate's I2 network from minnick.capacitor_table: label -> [(plate, units)], the plate
    "R", "VSS" or "Q:<gate>" as the table names it."""
    out = {label: [] for label in LABELS.values()}
    for cap in minnick.capacitor_table(COUNTER):
        if cap.node.startswith("I2:"):
            out[LABELS[cap.node[3:]]].append((cap.plate, cap.units))
    return out


def plate_net(plate: str) -> str:
    if plate == "R":
        return "r"
    if plate == "VSS":
        return "vss"
    if plate.startswith("Q:") and plate[2:] in LABELS:
        return f"q_{LABELS[plate[2:]]}"
    raise ValueError(f"no net for plate {plate!r}")


def network_lines(label: str, halves: int) -> list:
    """The MIMs of LABEL's I2: its table's plates (the VSS trim with HALVES more half units of
    ballast, drawn as one plate), top plate on the node as capnet.spice writes it."""
    plates = dict()
    for plate, units in networks()[label]:
        plates[plate] = plates.get(plate, 0.0) + units
    if halves:
        plates["VSS"] = plates.get("VSS", 0.0) + halves / 2
    lines = []
    for plate, units in plates.items():
        tag = plate.replace("Q:", "q").replace("+", "p").lower()
        for k, side in enumerate(mim_sides(units)):
            lines.append(f"xc_{label}_{tag}_{k} i2_{label} {plate_net(plate)} cap_cmim "
                         f"w={side:g}u l={side:g}u")
    return lines


def circuit(build: Build, ports: Mapping[str, Sequence[str]], phase: bool = True) -> list:
    """The instance lines of BUILD: with PHASE the sttl_phase that makes RB, R and ES from E;
    without it those nets are left for the caller's sources."""
    lines = []
    if phase:
        lines.append(instance("xphase", "sttl_phase", ports,
                              {"E": "e", "RB": "rb", "R": "r", "ES": "es", "VDD": "vdd", "VSS": "vss"}))
    for k in range(sv.INPUTS):
        lines.append(instance(f"xdrv{k}", "sttl_drv", ports,
                              {"X": f"x{k}", "R": "r", "P": f"p{k}", "VDD": "vdd", "VSS": "vss"}))
    lines.append(instance("xi1", "capnet", ports,
                          {**{f"P{k}": f"p{k}" for k in range(sv.INPUTS)}, "T": "i1"}))
    lines += [f"xc_i1_vss_{k} i1 vss cap_cmim w={side:g}u l={side:g}u"
              for k, side in enumerate(mim_sides(build.i1_ballast / 2))]
    if build.tail == "sense":
        lines.append("* the review S1 alternative: each tail on the inverse of its sense enable")
        lines.append("beb_es eb_es 0 v = v(vdd) - v(es)")
    for label in build.labels:
        layer1 = label in build.gates
        cell = "sttl_sense" if label == build.i1_reset else "sttl_sense_i2"
        port_i1 = "i1"
        if label in build.offsets_mv:
            port_i1 = f"i1_{label}"
            lines.append(f"vos_{label} {port_i1} i1 dc {build.offsets_mv[label] * 1e-3:.6g}")
        enable = "es" if layer1 else "vdd"
        if build.tail == "reset":
            tail = "rb"
        else:
            tail = "eb_es" if layer1 else "vss"
        lines.append(instance(f"x{label}", cell, ports,
                              {"I1": port_i1, "I2": f"i2_{label}", "E": enable, "EB": tail,
                               "RB": "rb", "Q": f"q_{label}", "QB": f"qb_{label}",
                               "VDD": "vdd", "VSS": "vss"}))
        lines += network_lines(label, build.ballast.get(label, 0))
    watch = {"EN": "en", "ENB": "enb", "VDD": "vdd", "VSS": "vss"}
    for k, label in enumerate(build.gates):
        watch[f"Q{k}"], watch[f"QB{k}"] = f"q_{label}", f"qb_{label}"
    lines.append(instance("xen", build.cells[4], ports, watch))
    return lines


def watched(build: Build, label: str) -> sv.Watched:
    """The nets of one layer-1 gate, as v() reads them: its own Q, QB, I2, SA and SB, the I1
    that its pair sees, and the shared ES and EN."""
    i1 = f"i1_{label}" if label in build.offsets_mv else "i1"
    return sv.Watched(label, COUNTER.gate(GATE_OF[label]).threshold,
                      {"Q": f"q_{label}", "QB": f"qb_{label}", "EN": "en", "I1": i1,
                       "I2": f"i2_{label}", "SA": f"x{label}.sa", "SB": f"x{label}.sb",
                       "ES": "es"})


def supply_lines(vdd: float) -> list:
    return [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]


def transient_deck(build: Build, ports, header: str, netlist: str, vdd: float,
                   plan: sv.Schedule, labels: Sequence[str], waves: str,
                   inputs: Mapping[int, str] | None = None, extra: Sequence[str] = ()) -> str:
    """The deck of one transient: BUILD, E and X0..X6 from PLAN's PWL (INPUTS replaces an
    input's PWL text), 2 fF on the watched gates' Q and QB and on EN, the nets of LABELS' gates
    written to WAVES, EXTRA columns after them."""
    columns = sv.nets([watched(build, g) for g in labels]) + [n for n in extra]
    inputs = dict(inputs or {})
    lines = [f"* {PREFIX}: cnt73's layer 1 on one shared I1, {len(plan.vectors)} vectors; "
             "written by benches/layer1_shared.py",
             f".include {header}", f".include {netlist}"]
    lines += circuit(build, ports)
    lines += supply_lines(vdd)
    lines.append(f"ve e 0 pwl({sv.pwl_enable(plan, vdd)})")
    lines += [f"vx{i} x{i} 0 pwl({inputs.get(i) or sv.pwl_input(plan, i, vdd)})"
              for i in range(sv.INPUTS)]
    loads = [n for g in build.gates for n in (f"q_{g}", f"qb_{g}")] + ["en"]
    lines += [f"cl_{net} {net} 0 {gv.LOAD_FF:g}f" for net in loads]
    lines += [".control", "set num_threads=1"]
    lines += sv.control_lines(plan, columns, waves, gv.SAMPLE_PS, TMAX_PS, PREFIX)
    lines += [f'echo "{PREFIX} end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --- the node capacitances -----------------------------------------------------------------

def stair_levels(vdd: float) -> list:
    """The staircase's levels, V: VDD, then STAIR_STEP_MV lower each step down to the floor."""
    step = STAIR_STEP_MV * 1e-3
    count = math.floor((vdd - STAIR_FLOOR_V) / step + 1e-9)
    if count < 2:
        raise BenchError(f"VDD {vdd:g} V leaves no staircase above {STAIR_FLOOR_V:g} V")
    return [vdd - k * step for k in range(count + 1)]


def stair_pwl(levels: Sequence[float]) -> str:
    """Level k from STAIR_RAMP_AT_PS into window k, after a straight ramp; window 0 holds VDD.
    Each window's charge is integrated from its start to its end, both away from a ramp."""
    window, ramp = STAIR_WINDOW_PS * 1e-12, STAIR_RAMP_PS * 1e-12
    at = STAIR_RAMP_AT_PS * 1e-12
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        points += [(k * window + at, levels[k - 1]), (k * window + at + ramp, levels[k])]
    points.append((len(levels) * window, levels[-1]))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


UNIT_NODE, HALF_NODE = "cu_unit", "cu_half"


def cap_nodes(build: Build) -> list:
    """The nodes the staircase measures: I1, each I2, and one unit and one half MIM alone."""
    return ["i1"] + [f"i2_{g}" for g in build.labels] + [UNIT_NODE, HALF_NODE]


def cap_deck(build: Build, ports, header: str, netlist: str, vdd: float) -> str:
    """BUILD in the plate-step state (RB high, R and every X low, ES high) with every summing
    node, and a lone unit and half MIM, on one staircase source each; each step's charge
    echoed as "PREFIX q_<node>_<k> <coulomb>"."""
    if build.offsets_mv:
        raise BenchError("the capacitances are measured without planted offsets")
    levels = stair_levels(vdd)
    stair = stair_pwl(levels)
    lines = [f"* {PREFIX}: capacitance of I1 and every I2 against their level; "
             "written by benches/layer1_shared.py",
             f".include {header}", f".include {netlist}"]
    lines += circuit(build, ports, phase=False)
    lines += supply_lines(vdd)
    lines += [f"vrb rb 0 {vdd:g}", "vr r 0 0", f"ves es 0 {vdd:g}"]
    lines += [f"vx{i} x{i} 0 0" for i in range(sv.INPUTS)]
    lines += [f"xc_{UNIT_NODE} {UNIT_NODE} vss cap_cmim w={UNIT_UM:g}u l={UNIT_UM:g}u",
              f"xc_{HALF_NODE} {HALF_NODE} vss cap_cmim w={HALF_UM:g}u l={HALF_UM:g}u"]
    lines += [f"vn_{node} {node} 0 pwl({stair})" for node in cap_nodes(build)]
    window = STAIR_WINDOW_PS * 1e-12
    stop = len(levels) * window
    lines += [".control", "set num_threads=1",
              f"tran {STAIR_TMAX_PS:g}p {stop:.9g} 0 {STAIR_TMAX_PS:g}p",
              "let points = length(time)", f'echo "{PREFIX} points $&points"']
    for node in cap_nodes(build):
        for k in range(1, len(levels)):
            name = f"q_{node}_{k}"
            lines.append(f"meas tran {name} integ i(vn_{node}) from={k * window:.9g} "
                         f"to={(k + 1) * window:.9g}")
            lines.append(f'echo "{PREFIX} {name} $&{name}"')
    lines += [f'echo "{PREFIX} end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_names(build: Build, vdd: float) -> list:
    steps = len(stair_levels(vdd))
    return ["points"] + [f"q_{n}_{k}" for n in cap_nodes(build) for k in range(1, steps)]


@dataclass(frozen=True)
class Curve:
    """A node's capacitance (fF) at the middle of each staircase step (V), levels falling."""

    node: str
    levels: tuple
    ff: tuple

    def at(self, level: float) -> float:
        """The capacitance at LEVEL, linear between steps; a level off the curve fails."""
        lv, ff = self.levels, self.ff
        if not lv[-1] <= level <= lv[0]:
            raise BenchError(f"{self.node}: level {level:.4f} V is off the measured "
                             f"{lv[-1]:.3f} to {lv[0]:.3f} V")
        for k in range(1, len(lv)):
            if level >= lv[k]:
                return ff[k] + (ff[k - 1] - ff[k]) * (level - lv[k]) / (lv[k - 1] - lv[k])
        return ff[-1]


def curves(values: Mapping[str, float], build: Build, vdd: float) -> dict:
    """node -> Curve from the echoed charges; a charge that is not a positive capacitance fails."""
    levels = stair_levels(vdd)
    step = STAIR_STEP_MV * 1e-3
    mids = tuple((levels[k - 1] + levels[k]) / 2 for k in range(1, len(levels)))
    out = {}
    for node in cap_nodes(build):
        ff = []
        for k in range(1, len(levels)):
            c = values[f"q_{node}_{k}"] / step * 1e15
            if not c > 0:
                raise BenchError(f"{node}: the step to {levels[k]:.3f} V drew {c:.4g} fF")
            ff.append(c)
        out[node] = Curve(node, mids, tuple(ff))
    return out


def depth_units() -> dict:
    """Each gate's deepest critical common mode, in units of U below VDD: the lowest (I1 + I2)/2
    over its vector classes with the least |I1 - I2| (half a unit), from minnick.margins."""
    table = minnick.capacitor_table(COUNTER)
    i1_units = math.fsum(c.units for c in table if c.node == "I1")
    out = {}
    records = minnick.margins(COUNTER, table, 1.0)
    for gate in COUNTER.gates:
        mine = [r for r in records if r["gate"] == gate.name]
        least = min(abs(r["signed_margin"]) for r in mine)
        critical = [r for r in mine if abs(r["signed_margin"]) <= least + 1e-9]
        out[LABELS[gate.name]] = max((1.0 - r["common_mode"]) * i1_units for r in critical)
    return out


def critical_level(depth: float, i1: Curve, unit: Curve, vdd: float) -> float:
    """The level VDD - DEPTH U with U = VDD Cu / C(I1) at that level: solved by iteration on the
    measured curves."""
    level = i1.levels[0]
    for _ in range(SOLVE_STEPS):
        u = vdd * unit.at(level) / i1.at(level)
        nxt = vdd - depth * u
        if abs(nxt - level) < SOLVE_TOLERANCE_V:
            return nxt
        level = nxt
    raise BenchError(f"the common mode {depth:g} U below VDD did not settle in {SOLVE_STEPS} steps")


@dataclass(frozen=True)
class NodeFigures:
    """One gate's summing-node figures at its deepest critical common mode."""

    label: str
    level_v: float
    u_mv: float
    c_i1_ff: float
    c_i2_ff: float


def node_figures(build: Build, cs: Mapping[str, Curve], vdd: float) -> dict:
    """label -> NodeFigures for every gate of BUILD."""
    depth = depth_units()
    out = {}
    for label in build.labels:
        level = critical_level(depth[label], cs["i1"], cs[UNIT_NODE], vdd)
        c1 = cs["i1"].at(level)
        out[label] = NodeFigures(label, level, vdd * cs[UNIT_NODE].at(level) / c1 * 1e3, c1,
                                 cs[f"i2_{label}"].at(level))
    return out


def measure(build: Build, env: Mapping[str, str], ports, folder: Path) -> tuple:
    """(node figures, the unit MIM's capacitance at each gate's level, the curves) of BUILD,
    from one staircase run in FOLDER."""
    vdd = float(env["SIGNOFF_VDD"])
    values = run_ngspice(folder, "capacitance.sp",
                         cap_deck(build, ports, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd),
                         env["PDK_ROOT"], PREFIX, cap_names(build, vdd), STAIR_MAX_POINTS)
    cs = curves(values, build, vdd)
    figures = node_figures(build, cs, vdd)
    return figures, {g: cs[UNIT_NODE].at(f.level_v) for g, f in figures.items()}, cs


def trim(build: Build, env: Mapping[str, str], ports, folder: Path) -> tuple:
    """BUILD with the ballast that the staircase chooses, its node figures before and after,
    and the "# " and figure lines that say them."""
    bare, unit, _ = measure(replace(build, ballast={}), env, ports, folder / "bare")
    ballast = {}
    for g, f in bare.items():
        try:
            ballast[g] = ballast_halves(f.c_i1_ff, f.c_i2_ff, unit[g])
        except Ballast as e:
            raise BenchError(f"{g}: {e}") from None
    trimmed_build = replace(build, ballast=ballast)
    trimmed, _, _ = measure(trimmed_build, env, ports, folder / "trimmed")
    lines = []
    for g in build.labels:
        b, t = bare[g], trimmed[g]
        lines += [f"# {g}: deepest critical common mode {b.level_v:.4f} V (U = {b.u_mv:.2f} mV, "
                  f"unit {unit[g]:.3f} fF); C(I2) {b.c_i2_ff:.3f} fF bare, "
                  f"{t.c_i2_ff:.3f} fF with {ballast[g] / 2:g} units, "
                  f"{(t.c_i2_ff / t.c_i1_ff - 1) * 100:+.2f} % of C(I1)",
                  f"{g}_c_i1_ff = {t.c_i1_ff:.3f}",
                  f"{g}_c_i2_ff = {t.c_i2_ff:.3f}",
                  f"{g}_ballast_units = {ballast[g] / 2:g}"]
    return trimmed_build, bare, trimmed, lines


# --- the vectors ---------------------------------------------------------------------------

def simulate(build: Build, env: Mapping[str, str], ports, folder: Path, plan: sv.Schedule,
             labels: Sequence[str], inputs: Mapping[int, str] | None = None,
             extra: Sequence[str] = ()) -> dict:
    """One transient of BUILD through PLAN in FOLDER; its waveforms (sv.read_waves)."""
    vdd = float(env["SIGNOFF_VDD"])
    waves = "waves.txt"
    (folder / waves).unlink(missing_ok=True)
    run_ngspice(folder, "layer1.sp",
                transient_deck(build, ports, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                               plan, labels, waves, inputs, extra),
                env["PDK_ROOT"], PREFIX, ["points"], MAX_POINTS)
    columns = sv.nets([watched(build, g) for g in labels]) + list(extra)
    return sv.read_waves(folder / waves, columns, plan.stop_s, sv.sample_rows(plan, gv.SAMPLE_PS))


def schedule(vectors: Sequence[int] = sv.VECTORS, period_ns: float = PERIOD_NS) -> sv.Schedule:
    """The warm-up and VECTORS in this bench's cycle (or one of PERIOD_NS)."""
    return sv.Schedule(period_ns, PRECHARGE_NS, gv.EDGE_PS, vectors=tuple(vectors))


def run_vectors(build: Build, env: Mapping[str, str], ports, folder: Path,
                plan: sv.Schedule | None = None) -> tuple:
    """Every vector of PLAN (default: the warm-up and all 128) on BUILD: (label -> verdicts,
    U in mV from the first vector, or None when that vector moves no plate)."""
    plan = plan or schedule()
    vdd = float(env["SIGNOFF_VDD"])
    waves = simulate(build, env, ports, folder, plan, build.gates)
    gates = [watched(build, g) for g in build.gates]
    unit = None
    if sv.popcount(plan.vectors[0]) < sv.INPUTS:
        unit = sv.unit_step_mv(waves, plan, 1, gates[0], vdd)
    return sv.judge(waves, plan, gates, vdd), unit


def layer1_lines(verdicts: Mapping[str, list], unit_mv: float | None) -> list:
    """Each gate's popcount classes and figures (sttl_vectors.class_lines and gate_lines),
    I1's unit step, then the figures over the gates."""
    figures = sv.pick(verdicts)
    lines = []
    for g in figures.gates:
        lines += sv.class_lines(g.gate, verdicts[g.gate]) + sv.gate_lines(g)
    if unit_mv is not None:
        lines.append(f"unit_mv = {unit_mv:.3f}")
    return lines + sv.total_lines(figures)


ENV_KEYS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "PDK_ROOT")


def check_cells(cells: Sequence[str], env: Mapping[str, str], ports) -> None:
    """Every one of CELLS must be in the netlist, with its ports."""
    absent = [c for c in cells if c not in ports]
    if absent:
        raise BenchError(f"no .subckt {', '.join(absent)} in {env['SIGNOFF_NETLIST']}")
    for cell in cells:
        check_ports(cell, ports[cell])


def run(build: Build, env: Mapping[str, str], ports, folder: Path,
        plan: sv.Schedule | None = None) -> tuple:
    """BUILD trimmed and run through every vector: (the lines it prints, the verdicts)."""
    trimmed, _, _, lines = trim(build, env, ports, folder)
    verdicts, unit = run_vectors(trimmed, env, ports, folder / "vectors", plan)
    return lines + layer1_lines(verdicts, unit), verdicts


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"{PREFIX}: usage: layer1_shared.py (no arguments)", file=sys.stderr)
        return 2
    try:
        env, ports = signoff_env(ENV_KEYS)
    except BenchError as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 2
    try:
        check_cells(CELLS, env, ports)
        lines, _ = run(Build(), env, ports, Path(env["SIGNOFF_DIR"]) / "layer1")
    except (BenchError, ValueError) as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
