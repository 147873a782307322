"""Checks of an STTL gate's extracted netlist: its reset switches (design review R1) and the
capacitance of its summing nodes I1 and I2 (S2).

reset_switches reads the flat subckt that `signoff extract` writes: every PMOS with one end
on a summing node and the other on VDD is a reset switch. node_capacitance simulates the
extracted netlist with the summing nodes made ports of a copy of the subckt: at the DC point
of evaluation (E low: the resets open, the tails on, the plates low) each node is held at a
common mode by a source, and its capacitance is the charge that a small AC step on it draws,
with every pair, switch and driver in place (a sum of the netlist's capacitors would miss the
gate capacitance inside the transistor model).
"""

import math
import re
from pathlib import Path

from .benchio import BenchError, run_ngspice
from .char import deck as chardeck

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
AC_HZ = 1e6
PREFIX = "sttl"


class CheckError(Exception):
    """A netlist or run that a check cannot read."""


def subckt_lines(netlist: str, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of .subckt CELL in a netlist ("+" continuations joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    hit = re.search(rf"^\.subckt\s+{re.escape(cell)}\s([^\n]*)\n(.*?)^\.ends", text,
                    re.M | re.S | re.I)
    if not hit:
        raise CheckError(f"no .subckt {cell} in the netlist")
    ports = [w for w in hit.group(1).split() if "=" not in w]
    return ports, hit.group(2).splitlines()


def _um(value: str, line: str) -> float:
    """A device length in um, read as the device cache reads one (dev.length_um)."""
    from . import dev
    try:
        return dev.length_um("length", value)
    except dev.InputError:
        raise CheckError(f"unparsed length {value!r} in: {line}") from None


def transistors(netlist: str, cell: str) -> list[dict]:
    """Every transistor of CELL: name, d, g, s, b, model, w and l (um). A line that starts an
    instance (X...) and is no transistor of the kit, other than a cap_cmim, fails."""
    _, body = subckt_lines(netlist, cell)
    found = []
    for line in body:
        if not line.startswith("X"):
            continue
        if re.search(r"\scap_cmim(\s|$)", line):
            continue
        hit = TRANSISTOR.match(line)
        if not hit:
            raise CheckError(f"unparsed device line: {line}")
        params = dict(p.split("=", 1) for p in hit.group(7).split() if "=" in p)
        if "w" not in params or "l" not in params:
            raise CheckError(f"no w or l: {line}")
        name, d, g, s, b, model = hit.group(1, 2, 3, 4, 5, 6)
        found.append({"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                      "w": _um(params["w"], line), "l": _um(params["l"], line)})
    if not found:
        raise CheckError(f"{cell}: no transistor in the netlist")
    return found


def reset_switches(netlist: str, cell: str, nodes=("I1", "I2"), vdd="VDD") -> dict:
    """node -> [(gate net, w, l)] of each PMOS between NODE and VDD; net names compare in
    lower case (sign-off's extraction writes inner nets so), gate nets come in lower case."""
    found = {n: [] for n in nodes}
    for t in transistors(netlist, cell):
        if t["model"] != "sg13_lv_pmos":
            continue
        ends = {t["d"].lower(), t["s"].lower()}
        for n in nodes:
            if ends == {n.lower(), vdd.lower()}:
                found[n].append((t["g"].lower(), t["w"], t["l"]))
    return found


def with_ports(netlist: str, cell: str, nodes) -> tuple[str, list[str]]:
    """A copy of the netlist whose .subckt CELL also has NODES as ports (appended); the nodes
    must be nets of the subckt."""
    ports, body = subckt_lines(netlist, cell)
    nets = {w.lower(): w for line in body for w in line.split()[1:] if "=" not in w}
    missing = [n for n in nodes if n.lower() not in nets]
    if missing:
        raise CheckError(f"{cell}: no net {', '.join(missing)} in the netlist (are they labelled?)")
    joined = re.sub(r"\n\+", " ", netlist)
    head = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\s[^\n]*)$", re.M | re.I)
    added = " ".join(nets[n.lower()] for n in nodes)
    return head.sub(lambda m: m.group(1) + " " + added, joined, count=1), ports + list(nodes)


def _corner(name: str, limits: Path) -> chardeck.Corner:
    from .char.run import load_corners
    corner = load_corners(limits).get(name)
    if corner is None:
        raise CheckError(f"{limits}: no corner {name}")
    return corner


def node_capacitance(netlist: str, cell: str, corner_name: str, limits: Path, cm: float,
                     folder: Path, nodes=("I1", "I2"), together: bool = False,
                     high=("VDD",), loads=("Q", "QB", "EN")) -> dict:
    """node -> capacitance in fF at common mode CM (V), each node held by a source at CM
    with a 1 V AC step on the node measured and the others at AC ground; TOGETHER steps every
    node at once (the charge each draws when the summing nodes move together, as a plate step
    on both moves them). One copy of the cell a measured node, with its own sources. Ports in
    HIGH are held at VDD, ports in LOADS carry 2 fF, every other port is held at 0 V."""
    corner = _corner(corner_name, limits)
    text, ports = with_ports(netlist, cell, nodes)
    lines = [f"* {cell}: summing-node capacitance", *chardeck.model_lines(corner),
             f".temp {corner.temp}", text]
    for n in nodes:
        nets = [f"{p.lower()}_{n.lower()}" if p in nodes else p.lower() for p in ports]
        lines.append(f"x_{n.lower()} {' '.join(nets)} {cell}")
        for m in nodes:
            ac = 1 if (m == n or together) else 0
            lines.append(f"v_{m.lower()}_{n.lower()} {m.lower()}_{n.lower()} 0 dc {cm} ac {ac}")
    for p in ports:
        if p in nodes:
            continue
        if p in loads:
            lines.append(f"c_{p.lower()} {p.lower()} 0 2f")
        else:
            lines.append(f"v_{p.lower()} {p.lower()} 0 {corner.vdd if p in high else 0}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_HZ} {AC_HZ}"]
    for n in nodes:
        lines += [f"let c_{n.lower()} = -imag(i(v_{n.lower()}_{n.lower()}))/(2*pi*{AC_HZ})*1e15",
                  f"echo {PREFIX} {n} $&c_{n.lower()}"]
    lines += [f"echo {PREFIX} points 1", f"echo {PREFIX} end 1", ".endc", ".end", ""]
    values = run_ngspice(Path(folder), "deck.sp", "\n".join(lines), str(chardeck.pdk_root()),
                         PREFIX, list(nodes) + ["points"], 10)
    for n in nodes:
        if not (math.isfinite(values[n]) and values[n] > 0):
            raise CheckError(f"{cell}: C({n}) = {values[n]} fF is not positive")
    return {n: values[n] for n in nodes}
