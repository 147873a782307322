"""capcount: MIM capacitors of the counter as the paper counts them, and the drawn units.

A command bench of signoff/ratioweight.toml ("A COMPACT (M,N) PARALLEL COUNTER CIRCUIT BASED
ON SELF TIMED THRESHOLD LOGIC", section 4.2: 22 capacitors shared against 39 unshared). It
reads the cap_cmim instances of each cell's .subckt in $SIGNOFF_NETLIST (sign-off's extraction
of the cells in the bench's cell list) and prints, for each cell counted,

    CELL_devices = N    weighted connections: cap_cmim merged by net pair, parallel units
                        and either orientation (top plate on either net) one device
    CELL_units = M      cap_cmim as drawn, before merging, each counted m= times

and for cnt73 alone the locked row's figures `devices = N` and `units = M`. While the bench
runs on capnet alone it prints no `devices` line, so the row cnt73_capacitors finds no
figure: it is cnt73's count, not capnet's.

Before each cell's figures, one "# " line a connection, sorted by net pair, gives its units
and plate area (w x l x m), e.g. `# capnet: T-P0 1 device, 1 unit, 2.7225 um2`, and one "# "
line names each cap_cmim with both plates on one net (counted in neither figure).
Only cap_cmim counts: not cap_rfcmim, not the extraction's C parasitics, no other device.

Usage (from the project's root, with sign-off's SIGNOFF_NETLIST set; no corner bears on a
count, so SIGNOFF_VDD and SIGNOFF_HEADER are not read):
    python3 benches/capcount.py [CELL ...]     default: capnet and cnt73, those present
Exit 0 only when every cell asked for was counted; otherwise the cells that were print their
figures, and each failure is one line on stderr. A cell with no cap_cmim fails.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package, as a script

from ratioweight.benchio import BenchError, print_each  # noqa: E402
from ratioweight.dev import InputError, length_um  # noqa: E402

DEFAULT_CELLS = ("capnet", "cnt73")
LOCKED_CELL = "cnt73"   # the cell whose count the locked row cnt73_capacitors reads
DEVICE = "cap_cmim"

def natural_key(text: str) -> list:
    """Sort key that orders P2 before P10, letters without regard to case."""
    return [(0, int(part), "") if part.isdigit() else (1, 0, part.lower())
            for part in re.split(r"(\d+)", text) if part]


def statements(text: str) -> list:
    """(line number, words) of each statement: "*" lines and " $ " or " ; " tails dropped, "+"
    lines joined to the statement before."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s[$;](\s.*)?$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise BenchError(f"line {number}: a '+' continuation with nothing before it")
            result[-1][1].extend(line[1:].split())
        else:
            result.append((number, line.split()))
    return result


def subckts(text: str) -> dict:
    """Each .subckt: lower-case name -> (name as written, ports, [(line, words)] of its body).
    An unterminated, nested or wrongly closed .subckt fails."""
    cells, open_cell = {}, None
    for number, words in statements(text):
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            if open_cell:
                raise BenchError(f"line {number}: .subckt {words[1]} inside .subckt "
                                 f"{open_cell[0]}, which has no .ends")
            ports = [w for w in words[2:] if "=" not in w]
            open_cell = (words[1], ports, [], number)
        elif head == ".ends":
            if not open_cell:
                raise BenchError(f"line {number}: .ends outside any .subckt")
            name, ports, body, _ = open_cell
            if len(words) > 1 and words[1].lower() != name.lower():
                raise BenchError(f"line {number}: .ends {words[1]} closes .subckt {name}")
            key = name.lower()
            cells.setdefault(key, []).append((name, ports, body))
            open_cell = None
        elif open_cell:
            open_cell[2].append((number, words))
    if open_cell:
        raise BenchError(f".subckt {open_cell[0]} (line {open_cell[3]}) has no .ends")
    return cells


def cap_instance(number: int, words: list) -> tuple:
    """(instance, top net, bottom net, units, area um2) of one cap_cmim line; fails on fewer
    or more than two nets, a missing or unparsable w or l, or an m that is not a positive
    integer."""
    where = f"line {number} ({words[0]})"
    joined = re.sub(r"\s*=\s*", "=", " ".join(words)).split()
    model_at = [i for i, w in enumerate(joined) if w.lower() == DEVICE]
    if joined[0][0].lower() != "x":
        raise BenchError(f"{where}: {DEVICE} on a line that is not an X instance")
    if len(model_at) != 1:
        raise BenchError(f"{where}: {DEVICE} named {len(model_at)} times")
    nets, rest = joined[1:model_at[0]], joined[model_at[0] + 1:]
    if len(nets) != 2 or any("=" in n for n in nets):
        raise BenchError(f"{where}: {DEVICE} takes two nets, found {len(nets)}: {' '.join(nets)}")
    params = {}
    for word in rest:
        key, eq, value = word.partition("=")
        if not eq or not key or not value:
            raise BenchError(f"{where}: stray word {word!r} after {DEVICE}")
        if key.lower() in params:
            raise BenchError(f"{where}: {key} given twice")
        params[key.lower()] = value
    size = {}
    for key in ("w", "l"):
        if key not in params:
            raise BenchError(f"{where}: {DEVICE} without {key}=")
        try:
            size[key] = length_um(key, params[key].lower())   # um, read as dev.py reads lengths
        except InputError:
            raise BenchError(f"{where}: {key}={params[key]} is not a number") from None
        if not size[key] > 0:
            raise BenchError(f"{where}: {key}={params[key]} is not positive")
    units = 1
    if "m" in params:
        try:
            m = float(params["m"])
        except ValueError:
            m = None
        if m is None or m != int(m) or m < 1:
            raise BenchError(f"{where}: m={params['m']} is not a positive integer")
        units = int(m)
    area_um2 = size["w"] * size["l"] * units
    return words[0], nets[0], nets[1], units, area_um2


def count(cell: str, cells: dict, netlist: str) -> dict:
    """Connections of one cell: {(net, net) lower-case, sorted: {"units", "area", "drawn":
    {(top, bottom) as written: units}}}, and the instances with both plates on one net."""
    found = cells.get(cell.lower())
    if not found:
        raise BenchError(f"no .subckt {cell} in {netlist}")
    if len(found) > 1:
        raise BenchError(f".subckt {cell} is defined {len(found)} times in {netlist}")
    _, _, body = found[0]
    connections, shorted = {}, []
    for number, words in body:
        if not any(w.lower() == DEVICE for w in re.sub(r"=", " ", " ".join(words)).split()):
            continue
        name, top, bottom, units, area = cap_instance(number, words)
        if top.lower() == bottom.lower():
            shorted.append((name, top))
            continue
        key = tuple(sorted((top.lower(), bottom.lower())))
        c = connections.setdefault(key, {"units": 0, "area": 0.0, "drawn": {}})
        c["units"] += units
        c["area"] += area
        c["drawn"][(top, bottom)] = c["drawn"].get((top, bottom), 0) + units
    if not connections:
        what = (f"only {len(shorted)} {DEVICE} with both plates on one net" if shorted
                else f"no {DEVICE}")
        raise BenchError(f"{what} in {cell}")
    return {"connections": connections, "shorted": shorted}


def label(drawn: dict) -> str:
    """A connection's name, top plate first: the orientation drawn with the most units, the
    lesser name on a tie, so the name does not depend on the netlist's order."""
    top, bottom = min(drawn, key=lambda tb: (-drawn[tb], natural_key(f"{tb[0]}-{tb[1]}")))
    return f"{top}-{bottom}"


def report(cell: str, counted: dict) -> list:
    """The lines that the bench prints for one cell."""
    rows = []
    for c in counted["connections"].values():
        name = label(c["drawn"])
        others = sorted((f"{t}-{b}", u) for (t, b), u in c["drawn"].items() if f"{t}-{b}" != name)
        note = "".join(f" ({u} unit{'s' * (u != 1)} drawn {tb})" for tb, u in others)
        units = c["units"]
        rows.append((natural_key(name), f"# {cell}: {name} 1 device, {units} "
                     f"unit{'s' * (units != 1)}, {c['area']:.4f} um2{note}"))
    lines = [line for _, line in sorted(rows)]
    lines += [f"# {cell}: {name} {DEVICE} with both plates on {net}: not a connection, "
              "counted in neither devices nor units"
              for name, net in sorted(counted["shorted"], key=lambda s: natural_key(s[0]))]
    devices = len(counted["connections"])
    units = sum(c["units"] for c in counted["connections"].values())
    lines += [f"{cell}_devices = {devices}", f"{cell}_units = {units}"]
    if cell.lower() == LOCKED_CELL:
        lines += [f"devices = {devices}", f"units = {units}"]
    return lines


def main(argv=None) -> int:
    asked = sys.argv[1:] if argv is None else argv
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        print("capcount: SIGNOFF_NETLIST not set (run by `signoff run` or `signoff sim`)",
              file=sys.stderr)
        return 2
    try:
        cells = subckts(Path(netlist).read_text())
    except (OSError, UnicodeDecodeError) as e:
        print(f"capcount: {e}", file=sys.stderr)
        return 2
    except BenchError as e:
        print(f"capcount: {netlist}: {e}", file=sys.stderr)
        return 2
    if not asked:
        asked = [c for c in DEFAULT_CELLS if c in cells]
        if not asked:
            print(f"capcount: none of {', '.join(DEFAULT_CELLS)} in {netlist}", file=sys.stderr)
            return 1
    return print_each("capcount", asked, lambda cell: report(cell, count(cell, cells, netlist)))


if __name__ == "__main__":
    sys.exit(main())
