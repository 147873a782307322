"""ngspice decks of the characterisation, written as sign-off's arcs decks are: the kit's corner
models, the extracted netlist, straight-ramp PWL inputs, a load capacitor on each output, and
one transient a stimulus (alter, tran, wrdata, destroy) in the deck's .control block.

A three-state output in high impedance is pulled to a rail by a behavioural conductance
(bp_OUT: i = g0 (v - 0) + g1 (v - vdd), g0 and g1 PWL sources), which fades before the edge.
"""

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import grids

KIT = "ihp-sg13g2"


class DeckError(ValueError):
    """A netlist, corner or stimulus that no deck can be written for."""


@dataclass(frozen=True)
class Corner:
    """A corner of signoff/ratioweight.limits.toml: process tt/ss/ff/sf/fs, vdd V, temp C,
    res and cap as the kit's cornerRES/cornerCAP sections (typ, bcs, wcs)."""
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root)


def model_dir() -> Path:
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit() -> Path:
    """The kit's .spiceinit, which loads the PSP103 OSDI; each run folder gets a copy."""
    return pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"


def model_lines(corner: Corner) -> list[str]:
    """.lib lines of the kit's models at a corner; a corner or file the kit lacks fails."""
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise DeckError(f"corner {corner.name}: process {corner.process!r} is not tt ss ff sf fs")
    for key, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in ("typ", "bcs", "wcs"):
            raise DeckError(f"corner {corner.name}: {key} {value!r} is not typ bcs wcs")
    lines = []
    for name, section in (("cornerMOSlv.lib", f"mos_{corner.process}"),
                          ("cornerRES.lib", f"res_{corner.res}"),
                          ("cornerCAP.lib", f"cap_{corner.cap}")):
        path = model_dir() / name
        if not path.is_file():
            raise DeckError(f"{path}: no such model file")
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(), re.I | re.M):
            raise DeckError(f"{path}: no section {section}")
        lines.append(f".lib {path} {section}")
    return lines


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of .subckt CELL in a netlist, in its order (continuation lines joined)."""
    if not Path(netlist).is_file():
        raise DeckError(f"{netlist}: no such netlist (run `signoff extract` for {cell})")
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            if not ports:
                raise DeckError(f"{netlist}: .subckt {cell} has no ports")
            return ports
    raise DeckError(f"{netlist}: no .subckt {cell}")


def node(pin: str) -> str:
    return pin.lower()


def fmt(x: float) -> str:
    return f"{x:.10g}"


def pwl(points) -> str:
    """ngspice PWL values: t1 v1 t2 v2 ..., times strictly increasing (s)."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise DeckError(f"PWL times do not increase: {t0} then {t1}")
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points)


@dataclass
class Tran:
    """One transient: every source's PWL (s, V or S), each output's load (F), its steps (s)."""
    data: str
    sources: dict
    loads: dict
    tstep: float
    tstop: float
    tmax: float


def _header(title: str, corner: Corner, cell: str, ports: list[str], netlist: Path,
            supplies: dict) -> list[str]:
    lines = [f"* {title} at {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C):"
             f" written by ratioweight/char/deck.py"]
    lines += model_lines(corner)
    lines += [f".temp {fmt(corner.temp)}", f".param vdd={fmt(corner.vdd)}",
              f'.include "{Path(netlist).resolve()}"',
              f"xdut {' '.join(node(p) for p in ports)} {cell}"]
    for pin, volts in supplies.items():
        lines.append(f"v{node(pin)} {node(pin)} 0 {fmt(volts)}")
    return lines


def supplies(ports: list[str], corner: Corner) -> dict:
    """VDD at the corner's vdd and VSS at 0; any other supply port is refused."""
    found = {p: (corner.vdd if p == "VDD" else 0.0) for p in ports if p in ("VDD", "VSS")}
    if set(found) != {"VDD", "VSS"}:
        raise DeckError(f"ports {' '.join(ports)}: need both VDD and VSS")
    return found


def tran_deck(title: str, corner: Corner, cell: str, ports: list[str], netlist: Path,
              inputs: list[str], outputs: list[str], held: list[str], trans: list[Tran]) -> str:
    """A deck of transients. Inputs are PWL sources vi_PIN; each output either has a load
    cl_OUT and pull sources (vp0_OUT, vp1_OUT), or, if in held, a PWL source vh_OUT."""
    if not trans:
        raise DeckError(f"{title}: no transients")
    missing = [p for p in inputs + outputs if p not in ports]
    if missing:
        raise DeckError(f"{title}: {', '.join(missing)} not among the ports {' '.join(ports)}")
    lines = _header(title, corner, cell, ports, netlist, supplies(ports, corner))
    first = trans[0]
    for pin in inputs:
        lines.append(f"vi_{node(pin)} {node(pin)} 0 pwl({pwl(first.sources[f'vi_{node(pin)}'])})")
    saved = vectors(inputs, outputs, held)
    for out in outputs:
        n = node(out)
        if out in held:
            lines.append(f"vh_{n} {n} 0 pwl({pwl(first.sources[f'vh_{n}'])})")
            continue
        lines += [f"cl_{n} {n} 0 {fmt(first.loads[out])}",
                  f"vp0_{n} pull0_{n} 0 pwl({pwl(first.sources[f'vp0_{n}'])})",
                  f"vp1_{n} pull1_{n} 0 pwl({pwl(first.sources[f'vp1_{n}'])})",
                  f"bp_{n} {n} 0 i=v(pull0_{n})*(v({n})-0)+v(pull1_{n})*(v({n})-{fmt(corner.vdd)})"]
    lines.append(f".option {grids.TRAN_OPTIONS} abstol={fmt(grids.ABSTOL_A_PER_V * corner.vdd)}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=10", "save " + " ".join(saved)]
    for t in trans:
        for name, points in t.sources.items():
            lines.append(f"alter @{name}[pwl] = [ {pwl(points)} ]")
        for out, farad in t.loads.items():
            lines.append(f"alter cl_{node(out)} = {fmt(farad)}")
        lines += [f"tran {fmt(t.tstep)} {fmt(t.tstop)} 0 {fmt(t.tmax)}",
                  f"wrdata {t.data} " + " ".join(saved), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def vectors(inputs: list[str], outputs: list[str], held: list[str]) -> list[str]:
    """The columns that tran_deck's wrdata writes after time, in order."""
    out = [f"v({node(p)})" for p in inputs + outputs]
    out += [f"i(vi_{node(p)})" for p in inputs] + ["i(vvdd)", "i(vvss)"]
    out += [f"i(vh_{node(p)})" for p in outputs if p in held]
    return out


def op_deck(title: str, corner: Corner, cell: str, ports: list[str], netlist: Path,
            inputs: list[str], states: list[tuple]) -> str:
    """Operating points of input states; each prints 'state K' and the current of every source."""
    lines = _header(title, corner, cell, ports, netlist, supplies(ports, corner))
    for pin in inputs:
        lines.append(f"vi_{node(pin)} {node(pin)} 0 dc 0")
    lines.append(f".option {grids.OP_OPTIONS}")
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    currents = " ".join(["i(vvdd)", "i(vvss)"] + [f"i(vi_{node(p)})" for p in inputs])
    for k, state in enumerate(states):
        for pin, value in state:
            lines.append(f"alter vi_{node(pin)} dc = {fmt(corner.vdd if value else 0.0)}")
        lines += ["op", f"echo state {k}", f"print {currents}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def prepare(folder: Path, deck_text: str) -> Path:
    """An empty run folder with the deck and a copy of the kit's .spiceinit."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = spiceinit()
    if not init.is_file():
        raise DeckError(f"{init}: no such file (the kit's .spiceinit loads the PSP103 OSDI)")
    shutil.copy(init, folder / ".spiceinit")
    path = folder / "deck.sp"
    path.write_text(deck_text)
    return path
