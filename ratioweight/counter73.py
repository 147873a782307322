"""cnt73, the shared-capacitor (7,3) counter: its gates, nets and capacitor networks in one place.

Layer 1 is gates 2+, 4+ and 6+ on the shared input network I1; layer 2 is y1 and y0, whose
I2 networks hold the negative weights on the layer-1 gates' Q ("A Compact (m,n) Parallel
Counter Circuit Based on Self-Timed Threshold Logic" (Celinski et al.), sections 3 and 4).
Every capacitor comes from minnick.capacitor_table in units of one Cu for the whole counter
(design review T4); each I2 also carries BALLAST_UNITS on VSS, which stands in for the gate
capacitance of the four input pairs and the wiring that I1 carries and it does not, so that
C(I2) = C(I1) (review S2). The layout (pcells/cnt73.py), the schematic test and the benches read this
module; cells/cnt73.spice is written from it and tests/test_cnt73.py compares the two.
"""

from . import minnick
from .pcells.capnet import DEFAULT_UNIT, half_side

M = 7
COUNTER = minnick.counter(M)

# Units of Cu on VSS added to each I2 network (a half unit is the smallest MIM): they bring
# each C(I2) to C(I1), whose seven units carry besides the gate capacitance of the five input
# pairs and the longest wiring. Set from cnt73's extracted netlist by scripts/cnt73_trim.py
# (C(I1) less C(I2), each node stepped together with the others, mean of typ and slow at two
# depths); tests/test_cnt73_nodes.py holds the result within 3 %.
BALLAST_UNITS = {"I1": 0.0, "2+": 8.5, "4+": 8.5, "6+": 8.5, "y1": 8.0, "y0": 7.0}

# Instance and net names of each gate in cells/cnt73.spice; the extracted netlist names an
# inner net of instance xg2 as xg2_sa.
INSTANCE = {"2+": "xg2", "4+": "xg4", "6+": "xg6", "y1": "xy1", "y0": "xy0"}
I2_NET = {"2+": "I2_G2", "4+": "I2_G4", "6+": "I2_G6", "y1": "I2_Y1", "y0": "I2_Y0"}
Q_NET = {"2+": "Q_G2", "4+": "Q_G4", "6+": "Q_G6", "y1": "Q_Y1", "y0": "Q_Y0"}
QB_NET = {"2+": "QB_G2", "4+": "QB_G4", "6+": "QB_G6", "y1": "QB_Y1", "y0": "QB_Y0"}
# Each layer's sense enable and its inverse, the tails' enable (the tail switches with the
# sense enable, doc/s1_layer1.md): layer 1 on ESE = ES | E, which falls after ES (the last of
# sttl_phase's events) and rises with E, so that the layer-1 outputs, and with them the
# completion EN, return to 1 at the start of the precharge; layer 2 on sttl_en3's EN and ENB.
ENABLES = {1: ("ESE", "ESB"), 2: ("EN", "ENB")}

# The sense amplifier that resets the shared I1 (reset = "both"); the others reset I2 alone.
I1_RESET = "2+"
# Outputs: Y2 = 4+, Y1 = y1, Y0 = y0, each buffered from the gate's Q (case C1).
OUTPUT_OF = {"Y0": "y0", "Y1": "y1", "Y2": "4+"}

PORTS = tuple(f"X{k}" for k in range(M)) + ("E", "Y0", "Y1", "Y2", "VDD", "VSS")

# The largest load on each of Y0..Y2, pF: the buffers are sized for it, cnt73_vectors runs
# with it on every Y, and it is the max_capacitance that cnt73's Liberty carries.
MAX_LOAD_PF = 0.020


def plate_net(plate: str) -> str:
    """The cnt73 net of a capacitor_table plate: Xk -> Pk (sttl_drv's output), R, VSS, Q:g."""
    if plate.startswith("X") and plate[1:].isdigit():
        return f"P{plate[1:]}"
    if plate in ("R", "VSS"):
        return plate
    if plate.startswith("Q:") and plate[2:] in Q_NET:
        return Q_NET[plate[2:]]
    raise ValueError(f"counter73: no net for plate {plate!r}")


def node_net(node: str) -> str:
    """The cnt73 net of a capacitor_table node: I1, or I2:g -> I2_NET[g]."""
    if node == "I1":
        return "I1"
    if node.startswith("I2:") and node[3:] in I2_NET:
        return I2_NET[node[3:]]
    raise ValueError(f"counter73: no net for node {node!r}")


def networks() -> dict:
    """Each summing node's plates in units, {node net: {plate net: units}}, in table order:
    minnick.capacitor_table with BALLAST_UNITS added on VSS."""
    out = {}
    for cap in minnick.capacitor_table(COUNTER):
        plates = out.setdefault(node_net(cap.node), {})
        net = plate_net(cap.plate)
        plates[net] = plates.get(net, 0.0) + cap.units
    for gate, units in BALLAST_UNITS.items():
        node = "I1" if gate == "I1" else I2_NET[gate]
        if units:
            out[node]["VSS"] = out[node].get("VSS", 0.0) + units
    return out


def node_units(node: str) -> float:
    """The MIM units on one summing node."""
    return sum(networks()[node].values())


def capacitor_lines(networks: dict) -> list:
    """The cap_cmim instances of NETWORKS ({node: {plate net: units}}) as cells/cnt73.spice
    writes them, top plate first: whole units of capnet's unit, a half as one MIM of its half
    side. A weight that is no whole number of halves fails."""
    lines = []
    for node, plates in networks.items():
        for net, units in plates.items():
            if units < 0 or abs(units * 2 - round(units * 2)) > 1e-9:
                raise ValueError(f"counter73: {node} {net}: {units} units is no whole number of halves")
            whole, half = int(units), units - int(units)
            lines += [f"XC_{node}_{net}_{k} {node} {net} cap_cmim w={DEFAULT_UNIT:g}u "
                      f"l={DEFAULT_UNIT:g}u" for k in range(whole)]
            if half:
                side = half_side(DEFAULT_UNIT)
                lines.append(f"XC_{node}_{net}_h {node} {net} cap_cmim w={side:g}u l={side:g}u")
    return lines
