"""The I2 ballast of cnt73 from its extracted netlist (design review S2): C(I1) and every C(I2)
by simulation, each node stepped together with the others from its common mode with E high (the
sense amplifiers in precharge, their tails off, as while the plates step), at typ and slow and at
two depths; and for each I2 the ballast in halves of a unit that brings it nearest to C(I1), on
the mean of the four measurements; counter73.BALLAST_UNITS takes the ballast it prints.

    python3 scripts/cnt73_trim.py [NETLIST]      default: build/extracted/cnt73.spice
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ratioweight import counter73 as c73  # noqa: E402
from ratioweight import sttl_checks as sc  # noqa: E402
from ratioweight.pcells.capnet import DEFAULT_UNIT, mim_ff  # noqa: E402

LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"
NODES = ("I1",) + tuple(c73.I2_NET[g.name] for g in c73.COUNTER.gates)
VDD = {"typ": 1.2, "slow": 1.08}
UNIT_V = {"typ": 0.055, "slow": 0.0515}   # U of the extracted cnt73 (cnt73_vectors), V
DEPTHS = (3.5, 6.75)                      # the common modes, units of U under VDD


def measure(netlist: str, folder: Path) -> dict:
    """{(corner, depth): {node: fF}}."""
    out = {}
    for corner in VDD:
        for depth in DEPTHS:
            out[(corner, depth)] = sc.node_capacitance(
                netlist, "cnt73", corner, LIMITS, VDD[corner] - depth * UNIT_V[corner],
                folder / f"{corner}_{depth}", nodes=NODES, together=True, high=("VDD", "E"),
                loads=("Y0", "Y1", "Y2"))
    return out


def ballast_after(now: float, short_units: float) -> float:
    """The ballast in halves of a unit, at least 0, that adds SHORT_UNITS (C(I1) - C(I2) in
    units, negative where I2 is over) to NOW."""
    return max(0, round((now + short_units) * 2)) / 2


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else ROOT / "build" / "extracted" / "cnt73.spice"
    caps = measure(path.read_text(), ROOT / "build" / "cnt73_trim")
    unit = mim_ff(DEFAULT_UNIT)
    for key, c in caps.items():
        print(f"# {key[0]} at VDD - {key[1]} U: " + ", ".join(f"{n} {v:.2f} fF" for n, v in c.items()))
    gate_of = {v: k for k, v in c73.I2_NET.items()}
    for node in NODES[1:]:
        short = sum(c["I1"] - c[node] for c in caps.values()) / len(caps) / unit
        now = c73.BALLAST_UNITS[gate_of[node]]
        print(f"{gate_of[node]}: C(I1) - C({node}) = {short:+.2f} units on average; ballast "
              f"{now:g} -> {ballast_after(now, short):g} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
