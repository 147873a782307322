"""Output drive of a row cell beside the kit's cell of the same function (architecture
section 5: an _x2 matches the kit's _2 in output current at typ within 20 %).

    python3 benches/drive.py ebufn_x2 sg13g2_ebufn_2 [--corner typ]

Both cells as `signoff extract` writes them (build/extracted/CELL.spice). With the output
held at vdd/2 by a voltage source and the cell driving (three-state enable low), one
ngspice operating point gives the current that each cell sources (input high) and sinks
(input low). Prints "CELL_up_ratio = x" and "CELL_down_ratio = x" (ours over the kit's)
and exits 1 when either lies outside 1 -+ LIMIT, or when a run or a figure is missing.
"""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere
LIMIT = 0.20            # largest relative difference of either current from the kit's
# Each cell's driving state: its inputs and the output that is held (input high, then low).
STATES = {
    "ebufn": {"inputs": {"TE_B": 0.0}, "data": "A", "output": "Z"},
}
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"   # its [[corner]] tables


def corner_of(name: str):
    """The corner NAME of the limits file (ratioweight.char reads it the same way)."""
    from ratioweight.char.run import load_corners

    corners = load_corners(LIMITS)
    if name not in corners:
        raise ValueError(f"no corner {name!r} in {LIMITS}; corners: {', '.join(corners)}")
    return corners[name]


def ports(netlist: Path, cell: str) -> list[str]:
    """The port order of CELL's .subckt line in NETLIST; an error if it is not there."""
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def deck(cells: dict[str, Path], family: str, corner: str) -> str:
    """An ngspice deck that prints the held output's current of each cell, input high and low."""
    from ratioweight.char.deck import model_lines

    c = corner_of(corner)
    state = STATES[family]
    lines = [f"* drive: {' '.join(cells)} at {corner}", *model_lines(c),
             f".temp {c.temp}", f"vdd VDD 0 {c.vdd}", "vss VSS 0 0"]
    for name, path in cells.items():
        lines.append(f".include {path}")
    probes = []
    for name, path in cells.items():
        order = ports(path, name)
        for level, tag in ((c.vdd, "up"), (0.0, "down")):
            nets = {"VDD": "VDD", "VSS": "VSS"}
            for pin, value in state["inputs"].items():
                nets[pin] = f"{name}_{tag}_{pin}"
                lines.append(f"v{name}_{tag}_{pin} {nets[pin]} 0 {value}")
            nets[state["data"]] = f"{name}_{tag}_{state['data']}"
            lines.append(f"v{name}_{tag}_{state['data']} {nets[state['data']]} 0 {level}")
            out = f"{name}_{tag}_{state['output']}"
            nets[state["output"]] = out
            lines.append(f"vz_{name}_{tag} {out} 0 {c.vdd / 2}")
            missing = [p for p in order if p not in nets]
            if missing:
                raise ValueError(f"{name}: ports {missing} have no net in the drive deck")
            lines.append(f"x{name}_{tag} {' '.join(nets[p] for p in order)} {name}")
            probes.append(f"vz_{name}_{tag}")
    lines += [".control", "op"]
    lines += [f"print i({p})" for p in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CURRENT = re.compile(r"^i\((\S+)\)\s*=\s*(\S+)\s*$")


def parse(text: str, probes: list[str]) -> dict[str, float]:
    """The current of each probe from ngspice's output; an error for a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        m = CURRENT.match(line.strip().lower())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"garbled current line: {line.strip()}") from None
    for p in probes:
        if p.lower() not in found or not math.isfinite(found[p.lower()]):
            raise ValueError(f"ngspice printed no current for {p}")
    return {p: found[p.lower()] for p in probes}


def ratios(currents: dict[str, float], ours: str, kit: str) -> dict[str, float]:
    """Ours over the kit's, sourced (up) and sunk (down) current; an error for a zero current."""
    out = {}
    for tag in ("up", "down"):
        a, b = abs(currents[f"vz_{ours}_{tag}"]), abs(currents[f"vz_{kit}_{tag}"])
        if a == 0 or b == 0:
            raise ValueError(f"{tag}: a cell drives no current (ours {a}, kit {b})")
        out[tag] = a / b
    return out


def within(ratio: float, limit: float = LIMIT) -> bool:
    """True when RATIO lies within 1 -+ LIMIT."""
    return abs(ratio - 1.0) <= limit + 1e-12


def run(ours: str, kit: str, corner: str, netlists: Path) -> dict[str, float]:
    family = re.sub(r"_x?\d+$", "", ours)
    if family not in STATES:
        raise ValueError(f"{ours}: no drive state for the family '{family}'")
    cells = {}
    for name in (ours, kit):
        path = netlists / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run `signoff extract signoff/ratioweight.toml {name}`")
        cells[name] = path.resolve()
    text = deck(cells, family, corner)
    from ratioweight.char.deck import prepare
    from ratioweight.char.pool import ngspice_env

    with tempfile.TemporaryDirectory(prefix="drive_") as folder:
        prepare(Path(folder) / "run", text)          # the deck and the kit's .spiceinit
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=Path(folder) / "run",
                              capture_output=True, text=True, env=ngspice_env())
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed ({done.returncode}): {done.stderr[-400:]}")
    probes = [f"vz_{n}_{t}" for n in (ours, kit) for t in ("up", "down")]
    return ratios(parse(done.stdout, probes), ours, kit)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("ours")
    ap.add_argument("kit")
    ap.add_argument("--corner", default="typ", help="a corner of signoff/ratioweight.limits.toml")
    ap.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    args = ap.parse_args(argv)
    try:
        result = run(args.ours, args.kit, args.corner, Path(args.netlists))
    except (OSError, ValueError, RuntimeError) as err:
        print(f"drive: {err}", file=sys.stderr)
        return 1
    ok = True
    for tag, value in result.items():
        print(f"{args.ours}_{tag}_ratio = {value:.4f}")
        ok &= within(value)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
