"""Checks of the colbus block (block/) before and after the flow.

views:   every row cell of the catalogue has its GDS, LEF and a Liberty cell at each corner
         in the build folder, which the flow reads; `make block` stops here when one is not.
netlist: a Yosys JSON netlist of the block (block/elaborate.tcl) instantiates every row cell,
         and a net with two or more drivers is driven only by three-state outputs.
check:   Yosys's `check` report of the same run warns of nothing but those three-state nets.
report:  doc/block.md's text from the routed block's OpenSTA reports (block/sta.tcl) and its
         size (block/size.tcl); a report missing its corner, slack line or a row cell's path fails.

    python -m ratioweight.block views --build build [--corners typ slow]
    python -m ratioweight.block netlist build/block/colbus_elab.json [--check build/block/colbus_check.txt]
    python -m ratioweight.block report --block build/block [--corners typ slow] --out build/block/block.md
"""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

from .catalogue import CELLS
from .char.liberty import LibertySyntaxError, read_liberty


class BlockError(Exception):
    """A block input that cannot be judged: missing file, garbled netlist or report."""


def row_cells() -> list[str]:
    """The catalogue's row cells, sorted."""
    return sorted(name for name, entry in CELLS.items() if entry["row"])


def three_state_pins() -> dict[str, set[str]]:
    """Cell -> its output pins that have a high-impedance state (catalogue three_state)."""
    return {name: set(entry["three_state"]) for name, entry in CELLS.items() if entry["three_state"]}


def _liberty_cells(path: Path) -> set[str] | str:
    """The cell names of a Liberty file (the project's reader), or why it cannot be read."""
    try:
        return {cell.args[0] for cell in read_liberty(path).sub("cell") if cell.args}
    except LibertySyntaxError as err:
        return str(err)


def missing_views(build, cells, corners) -> list[str]:
    """One line for each view of CELLS that the build folder lacks; empty when all are there."""
    build = Path(build)
    lines = []
    libs = {}
    for corner in corners:
        lib = build / "lib" / f"ratioweight_{corner}.lib"
        libs[corner] = _liberty_cells(lib) if lib.is_file() else None
    for cell in cells:
        for kind, path, maker in (("GDS", build / "gds" / f"{cell}.gds", "make cells"),
                                  ("LEF", build / "lef" / f"{cell}.lef", "make lef")):
            if not path.is_file() or path.stat().st_size == 0:
                lines.append(f"row cell {cell}: no {kind} {path} (run {maker})")
        for corner, names in libs.items():
            lib = build / "lib" / f"ratioweight_{corner}.lib"
            if names is None:
                lines.append(f"row cell {cell}: no Liberty {lib} (run make lib)")
            elif isinstance(names, str):
                lines.append(f"row cell {cell}: Liberty that cannot be read: {names} (run make lib)")
            elif cell not in names:
                lines.append(f"row cell {cell}: {lib} has no cell ({cell}) (run make lib)")
    return lines


def read_netlist(path, top: str) -> dict:
    """The module TOP of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    try:
        modules = json.loads(path.read_text())["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise BlockError(f"{path}: not a Yosys JSON netlist ({err})") from None
    if not isinstance(modules, dict) or top not in modules:
        raise BlockError(f"{path}: no module {top}")
    module = modules[top]
    if (not isinstance(module, dict) or not isinstance(module.get("cells"), dict)
            or not isinstance(module.get("ports"), dict)):
        raise BlockError(f"{path}: module {top} has no cells or ports")
    for name, port in module["ports"].items():
        if not isinstance(port, dict) or not isinstance(port.get("bits"), list) or "direction" not in port:
            raise BlockError(f"{path}: port {name} has no bits or direction")
    for name, cell in module["cells"].items():
        if (not isinstance(cell, dict) or "type" not in cell
                or not isinstance(cell.get("connections"), dict)):
            raise BlockError(f"{path}: instance {name} has no type or connections")
    return module


def netlist_faults(module: dict, cells, tristate: dict[str, set[str]]) -> list[str]:
    """What is wrong with a block netlist: a row cell of CELLS with no instance; a net bit
    with two or more drivers of which one is not a three-state output; a bit that an input
    pin reads and nothing drives. Empty when none."""
    faults = []
    used = {c["type"] for c in module["cells"].values()}
    for cell in cells:
        if cell not in used:
            faults.append(f"row cell {cell} has no instance in the block")

    drivers: dict[int, list[tuple[str, bool]]] = {}
    readers: dict[int, list[str]] = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if port["direction"] in ("input", "inout") and isinstance(bit, int):
                drivers.setdefault(bit, []).append((f"port {name}", False))
    for inst, cell in module["cells"].items():
        dirs = cell.get("port_directions")
        if not dirs:
            raise BlockError(f"instance {inst} ({cell['type']}) has no port directions")
        for pin, bits in cell["connections"].items():
            if pin not in dirs:
                raise BlockError(f"instance {inst} ({cell['type']}): pin {pin} has no direction")
            for bit in bits:
                if not isinstance(bit, int):
                    continue  # a constant
                where = f"{inst}.{pin} ({cell['type']})"
                if dirs[pin] == "output":
                    drivers.setdefault(bit, []).append((where, pin in tristate.get(cell["type"], ())))
                else:
                    readers.setdefault(bit, []).append(where)
    for bit, ds in sorted(drivers.items()):
        if len(ds) > 1 and not all(ts for _, ts in ds):
            faults.append("net bit %d has drivers that are not all three-state: %s"
                          % (bit, ", ".join(w for w, _ in ds)))
    for bit, rs in sorted(readers.items()):
        if bit not in drivers:
            faults.append("net bit %d is read by %s and driven by nothing" % (bit, ", ".join(rs)))
    return faults


_CHECK_DONE = re.compile(r"^Found and reported (\d+) problems\.$", re.M)
_MULTI = re.compile(r"^multiple conflicting drivers for \S+?\.\\?(\S+)(?: \[(\d+)\])?:$")
_DRIVER = re.compile(r"^\s+port (\S+)\[\d+\] of cell (\S+) \((\S+)\)$")
_INPUT_DRIVER = re.compile(r"^\s+module input (\S+)$")


def check_faults(text: str, tristate: dict[str, set[str]]) -> list[str]:
    """What Yosys's `check` reported beyond nets whose every listed driver is a three-state
    output. A report without its closing count, or whose count differs from its warnings,
    is garbled."""
    done = _CHECK_DONE.findall(text)
    if len(done) != 1:
        raise BlockError("check report: no single 'Found and reported N problems.' line")
    lines = text.splitlines()
    warnings = [i for i, line in enumerate(lines) if line.startswith("Warning: ")]
    if len(warnings) != int(done[0]):
        raise BlockError(f"check report: {len(warnings)} warnings against {done[0]} problems counted")
    faults = []
    for i in warnings:
        body = lines[i][len("Warning: "):]
        if not _MULTI.match(body):
            faults.append(body)
            continue
        listed = []
        for line in lines[i + 1:]:
            m = _DRIVER.match(line)
            if m:
                listed.append(m.groups())
            elif _INPUT_DRIVER.match(line):
                listed.append(("input", _INPUT_DRIVER.match(line).group(1), "module"))
            else:
                break
        if len(listed) < 2:
            raise BlockError(f"check report: '{body}' lists {len(listed)} drivers")
        if not all(pin in tristate.get(ctype, ()) for pin, _, ctype in listed):
            faults.append(body + " " + ", ".join(f"{inst}.{pin} ({ctype})" for pin, inst, ctype in listed))
    return faults


# --- the block's report ------------------------------------------------------------------

_NUM = r"(-?\d+(?:\.\d+)?)"
_STAGE = re.compile(r"^\s*" + r"\s+".join([_NUM] * 3) + r"(?:\s+" + _NUM + r")?\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
_SLACK = re.compile(r"^slack (\S+) setup " + _NUM + " hold " + _NUM + "$", re.M)


def parse_stages(lines) -> list[dict]:
    """The pin lines of one OpenSTA path (fields slew cap input_pins): pin, cell, edge, and
    slew, delay, time in ns, with cap in pF on driver lines."""
    stages = []
    for line in lines:
        m = _STAGE.match(line)
        if not m:
            continue
        nums = [float(x) for x in m.groups()[:4] if x is not None]
        cap = nums.pop(0) if len(nums) == 4 else None
        slew, delay, time = nums
        stages.append({"pin": m.group(6), "cell": m.group(7), "edge": "rise" if m.group(5) == "^" else "fall",
                       "cap": cap, "slew": slew, "delay": delay, "time": time})
    return stages


def parse_sta(text: str, cells) -> dict:
    """One corner's report of block/sta.tcl: corner, worst setup and hold slack (ns), and for
    each of CELLS the stages of the worst setup path through its first instance."""
    corner = re.findall(r"^corner (\S+)$", text, re.M)
    if len(corner) != 1:
        raise BlockError("STA report: no single 'corner NAME' line")
    slack = _SLACK.findall(text)
    if len(slack) != 1 or slack[0][0] != corner[0]:
        raise BlockError(f"STA report of {corner[0]}: no single 'slack {corner[0]} setup S hold H' line")
    periods = re.findall(r"^period (\S+) " + _NUM + "$", text, re.M)
    if not periods:
        raise BlockError(f"STA report of {corner[0]}: no 'period CLOCK NS' line")
    if "violators:" not in text:
        raise BlockError(f"STA report of {corner[0]}: no 'violators:' section")
    violators = text.split("violators:", 1)[1].split("\nslack ", 1)[0].strip()
    sections = re.split(r"^through (\S+) (\S+)$", text, flags=re.M)
    through = {}
    for i in range(1, len(sections) - 2, 3):
        cell, inst, body = sections[i], sections[i + 1], sections[i + 2]
        if "slack (" not in body:
            raise BlockError(f"STA report of {corner[0]}: the path through {inst} has no slack")
        body = body.split("data arrival time", 1)[0]
        through[cell] = {"inst": inst, "stages": parse_stages(body.splitlines()),
                         "slack": float(re.search(_NUM + r"\s+slack \(", sections[i + 2]).group(1))}
    for cell in cells:
        if cell not in through:
            raise BlockError(f"STA report of {corner[0]}: no path through row cell {cell}")
    paths = [{"start": m.group(1), "end": m.group(2), "type": m.group(3), "slack": float(m.group(4))}
             for m in re.finditer(r"^Startpoint: (.+?)\n^Endpoint: (.+?)\n(?:^.*\n)*?^Path Type: (max|min)\n"
                                  r"(?:^.*\n)*?^\s*" + _NUM + r"\s+slack \(", text, re.M)]
    worst = {}
    for kind, figure in (("max", float(slack[0][1])), ("min", float(slack[0][2]))):
        match = [p for p in paths if p["type"] == kind and p["slack"] == figure]
        if not match:
            raise BlockError(f"STA report of {corner[0]}: no {kind} path with the slack line's {figure}")
        worst[kind] = match[0]
    return {"corner": corner[0], "setup": float(slack[0][1]), "hold": float(slack[0][2]),
            "periods": {name: float(ns) for name, ns in periods},
            "violators": violators, "through": through, "worst": worst}


def parse_size(text: str) -> dict:
    """block/size.tcl's output: die and core (um) and each master's count and area (um2)."""
    die = re.search(r"^die " + _NUM + " " + _NUM + "$", text, re.M)
    core = re.search(r"^core " + _NUM + " " + _NUM + "$", text, re.M)
    masters = {m.group(1): (int(m.group(2)), float(m.group(3)))
               for m in re.finditer(r"^master (\S+) (\d+) " + _NUM + "$", text, re.M)}
    if not die or not core or not masters:
        raise BlockError("size report: no die, core or master lines")
    return {"die": (float(die.group(1)), float(die.group(2))),
            "core": (float(core.group(1)), float(core.group(2))), "masters": masters}


def _flow_time(log: str, wall: str) -> str:
    """The flow's wall time (make block's 'time flow: N s' line) and the step total and peak
    memory of the flow's closing table ('Total  SECONDS  MB')."""
    steps = re.findall(r"^Total\s+(\d+)\s+(\d+)\s*$", log, re.M)
    w = re.search(r"^time flow: (\d+) s, exit 0, NUM_CORES (\d+)$", wall, re.M)
    if not steps or not w:
        raise BlockError("flow log: no closing 'Total' line, or no 'time flow: N s, exit 0, NUM_CORES J' line")
    return (f"{w.group(1)} s of wall time with NUM_CORES {w.group(2)}, of which its steps "
            f"{steps[-1][0]} s; peak memory of a step {steps[-1][1]} MB")


def render_report(size: dict, stas: list[dict], cells, run: str, flow_time: str) -> str:
    """doc/block.md: the block's size, its instances and the OpenSTA figures of each corner."""
    die, core = size["die"], size["core"]
    fill = {n for n in size["masters"] if n.startswith("sg13g2_fill")}
    logic = {n: v for n, v in size["masters"].items() if n not in fill}
    area = sum(c * a for c, a in logic.values())
    lines = [
        "# The colbus block",
        "",
        "<!-- Generated by `python -m ratioweight.block report` (make block); make block-commit",
        "     copies it here. Do not edit. -->",
        "",
        f"Run: {run}. The flow: {flow_time}.",
        "",
        "block/colbus.v is a column-bus slice: kit flip-flops hold two operand pairs of three bits,",
        "mux2_x1 picks one of each pair, two ebufn_x2 a bit put source a or b on the three-bit bus,",
        "and kit flip-flops capture it. OpenROAD-flow-scripts (ihp-sg13g2 platform, block/config.mk)",
        "placed and routed it with the row cells' GDS, LEF and typ Liberty from build/.",
        "",
        "## Size",
        "",
        f"Die {die[0]:.2f} x {die[1]:.2f} um, core {core[0]:.2f} x {core[1]:.2f} um "
        f"({core[0] * core[1]:.1f} um2); cells other than fill {area:.1f} um2, "
        f"{100 * area / (core[0] * core[1]):.1f} % of the core.",
        "",
        "| master | instances | area each (um2) |",
        "|---|---:|---:|",
    ]
    for name in sorted(size["masters"]):
        count, each = size["masters"][name]
        mark = " (row cell)" if name in cells else ""
        lines.append(f"| {name}{mark} | {count} | {each:.4f} |")
    clocks = ", ".join(f"{name} {ns:g} ns" for name, ns in sorted(stas[0]["periods"].items()))
    lines += ["", "## Timing (OpenSTA)", "",
              f"Clock period: {clocks} (block/colbus.sdc). The routed netlist with the flow's SPEF, one",
              "extraction for both corners; the kit's and the project's Liberty of each corner.",
              "Slack in ns; a row cell's path is the worst setup path through its first instance.",
              "",
              "| corner | worst setup slack | worst hold slack | "
              + " | ".join(f"setup slack through {c}" for c in cells) + " |",
              "|---|---:|---:|" + "---:|" * len(cells)]
    for sta in stas:
        lines.append(f"| {sta['corner']} | {sta['setup']:.4f} | {sta['hold']:.4f} | "
                     + " | ".join(f"{sta['through'][c]['slack']:.4f} ({sta['through'][c]['inst']})"
                                  for c in cells) + " |")
    lines += ["", "The worst paths:", ""]
    for sta in stas:
        for kind, name in (("max", "setup"), ("min", "hold")):
            w = sta["worst"][kind]
            lines.append(f"- {sta['corner']}, {name}: from {w['start']} to {w['end']}, slack {w['slack']:.4f} ns.")
    lines += [""]
    for sta in stas:
        lines.append(f"Slew and capacitance violators at {sta['corner']}: "
                     + (sta["violators"] if sta["violators"] else "none") + ".")
    lines += ["", "Stages of the row cells on those paths (ns, pF):", "",
              "| corner | pin | edge | input slew | load | delay |", "|---|---|---|---:|---:|---:|"]
    for sta in stas:
        for c in cells:
            st = sta["through"][c]["stages"]
            for k, s in enumerate(st):
                if s["cell"] == c and s["cap"] is not None and k > 0:
                    lines.append(f"| {sta['corner']} | {st[k - 1]['pin']} to {s['pin']} | {s['edge']} | "
                                 f"{st[k - 1]['slew']:.4f} | {s['cap']:.4f} | {s['delay']:.4f} |")
    return "\n".join(lines) + "\n"


def _run_name(root: Path) -> str:
    try:
        rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        rev = "no git revision"
    return f"`make block` at {rev}, {datetime.date.today().isoformat()}"


def write_report(block_dir, corners, out) -> Path:
    block_dir = Path(block_dir)
    cells = row_cells()
    paths = [block_dir / "size.txt"] + [block_dir / f"sta_{c}.txt" for c in corners]
    for path in paths:
        if not path.is_file():
            raise BlockError(f"{path}: no such report")
    size = parse_size(paths[0].read_text())
    stas = [parse_sta(p.read_text(), cells) for p in paths[1:]]
    for corner, sta in zip(corners, stas):
        if sta["corner"] != corner:
            raise BlockError(f"sta_{corner}.txt reports corner {sta['corner']}")
    log, wall = block_dir / "flow.log", block_dir / "flow_time.txt"
    if not log.is_file() or not wall.is_file():
        raise BlockError(f"{block_dir}: no flow.log or flow_time.txt")
    flow_time = _flow_time(log.read_text(), wall.read_text())
    text = render_report(size, stas, cells, _run_name(Path(__file__).resolve().parent.parent), flow_time)
    out = Path(out)
    out.write_text(text)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ratioweight.block", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    v = sub.add_parser("views", help="the row cells' views in the build folder")
    v.add_argument("--build", default="build")
    v.add_argument("--corners", nargs="+", default=["typ", "slow"])
    n = sub.add_parser("netlist", help="a Yosys JSON netlist of the block")
    n.add_argument("json")
    n.add_argument("--top", default="colbus")
    n.add_argument("--check", help="Yosys check report of the same run")
    r = sub.add_parser("report", help="doc/block.md from the block's STA and size reports")
    r.add_argument("--block", default="build/block")
    r.add_argument("--corners", nargs="+", default=["typ", "slow"])
    r.add_argument("--out", required=True)
    args = ap.parse_args(argv)

    try:
        if args.what == "report":
            print(f"block report: {write_report(args.block, args.corners, args.out)}")
            return 0
        if args.what == "views":
            lines = missing_views(args.build, row_cells(), args.corners)
            if lines:
                for line in lines:
                    print(f"make block: {line}", file=sys.stderr)
                print("make block: stopped before the flow; the block needs every row cell's views",
                      file=sys.stderr)
                return 1
            print(f"block views: {len(row_cells())} row cells with GDS, LEF and Liberty at "
                  + ", ".join(args.corners))
            return 0
        tristate = three_state_pins()
        faults = netlist_faults(read_netlist(args.json, args.top), row_cells(), tristate)
        if args.check:
            path = Path(args.check)
            if not path.is_file():
                raise BlockError(f"{path}: no such check report")
            faults += check_faults(path.read_text(), tristate)
    except BlockError as err:
        print(f"block: {err}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"block netlist: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"block netlist {args.json}: every row cell instantiated ({', '.join(row_cells())}); "
          "multiple drivers only on three-state outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
