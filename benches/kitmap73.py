"""kitmap73: the (7,3) counter's function mapped by Yosys and ABC to the kit's standard cells.

A command bench of signoff/ratioweight.toml: the yardstick of the locked row cnt73_area and of
the goal cnt73_area_over_kitmap (cnt73.area_um2 / kitmap73.area_um2), and the kit's delay
beside cnt73's. It synthesises benches/kitmap73/popcount73.v (Y2 Y1 Y0 = the number of ones
on X0..X6, combinational) once for each ABC script of SCRIPTS, each in a folder of its own,

    yosys -q: read_verilog; synth -flatten -top popcount73; abc -liberty KIT -script FILE;
              opt_clean; stat -liberty KIT; write_verilog

with KIT the kit's typ Liberty (KIT_LIBERTY under $PDK_ROOT/ihp-sg13g2), and prints

    area_um2 = X      the least chip area over the scripts, as stat -liberty gives it
    cells = N         the cell count of that mapping
    delay_ns = X      that mapping's worst input-to-output delay at typ: OpenSTA's
                      report_checks -unconstrained -path_delay max (no clock and no
                      set_max_delay; every input arrives at 0 with a 0 ns transition, every
                      output unloaded (set_load 0), no wire load model)
    sim_delay_ns = X  that mapping's largest delay at transistor level at the run's corner:
                      ngspice on the kit's cells as $SIGNOFF_NETLIST holds them (below)

with a "# " line for each script (its area, cells and cell types), one naming the script
chosen (the least area; on a tie, the first listed), one naming OpenSTA's worst path's input
and output, and two for the transistor-level run (what it drove; the edge, vector pair and
output of the largest delay). The mapping, area_um2, cells and delay_ns are the typ Liberty's
at every corner; sim_delay_ns alone is the corner's.

Every mapping, not only the chosen one, is simulated in Icarus Verilog with the kit's Verilog
models on all 128 input vectors against a count of ones that the testbench
(benches/kitmap73/popcount73_tb.v) makes itself: a mapping that is not a counter gives no
area.

The transistor-level run: the chosen netlist becomes an ngspice deck, each instance the kit's
subckt from $SIGNOFF_NETLIST (sign-off's extraction of the cells of the bench's cell list,
from the kit's GDS) with its ports matched by name to the .subckt line, VDD on a VDD source
of $SIGNOFF_VDD and VSS on ground, under $SIGNOFF_HEADER (the corner's models and
temperature). Each input is driven by a PWL source whose every edge is a straight 0-100 % ramp
of EDGE_PS (50 ps); each output carries LOAD_FF (2 fF, a light load near OpenSTA's unloaded
outputs, so that the two delays compare; less than one sg13g2_inv_1 input, and not cnt73's
Y load, counter73.MAX_LOAD_PF). The inputs step through all 128 vectors in reflected Gray
order from 0 and back to 0: 128 edges of one input each, every input both ways, holding each
vector HOLD_NS (2 ns). After each edge, each output whose count bit changes is measured from
the input's 50 % to the output's last 50 % crossing before the next edge (a glitch that
crosses 50 % counts), and every output must be within 10 % of VDD of its count's rail at the
end of every vector, the first included. One ngspice thread; step TSTEP_PS, largest step
TMAX_PS, trtol TRTOL.

Each script of SCRIPTS is expected to map; the least area is taken over the whole list, so
one that fails (Yosys or ABC stops, a cell that is not the kit's, a stat line or a netlist
that cannot be read, a wrong vector) fails the bench rather than shrinking the list. The
bench also fails when Yosys cannot read the Liberty, when OpenSTA's report cannot be read,
when STA or Icarus reports an error, when a mapped cell has no .subckt in $SIGNOFF_NETLIST
(the bench's cell list and the mapping disagree) or its ports are not the mapped pins, on an
ngspice error, on waves or a value that cannot be read, on more than MAX_POINTS time points,
and when an output does not settle to the count. Every run of Yosys, ABC, Icarus, OpenSTA and
ngspice keeps its script and log in the run folder, DIR/kitmap73/ (emptied first).

Usage (from the project's root, with sign-off's SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD,
SIGNOFF_CORNER and PDK_ROOT set):
    python3 benches/kitmap73.py [--dir DIR] [--liberty FILE] [--script ABC ...]
DIR defaults to $SIGNOFF_DIR, FILE to the kit's typ Liberty; --script (repeated) replaces
SCRIPTS, for tests. Exit 0 when every script mapped, simulated right and the chosen one was
timed and simulated at transistor level; 1 on any failure, as one line on stderr; 2 when
neither --dir nor SIGNOFF_DIR is given, a variable above is unset or its netlist or header
cannot be read, or on a wrong argument.
"""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package, as a script

from ratioweight.benchio import BenchError, run_ngspice, signoff_env  # noqa: E402
from ratioweight.tech import pdk_root  # noqa: E402

HERE = Path(__file__).resolve().parent / "kitmap73"
SOURCE = HERE / "popcount73.v"
TESTBENCH = HERE / "popcount73_tb.v"
TOP = "popcount73"
RUN_FOLDER = "kitmap73"

# The kit's standard cells under $PDK_ROOT/ihp-sg13g2: the typ Liberty (1.20 V, 25 C) and the
# Verilog models with their primitives.
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_MODELS = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
              "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
KIT_CELL_PREFIX = "sg13g2_"

# ABC scripts, in order; no script draws a random seed. The first is the one that gave the
# locked row's figure, 168.6 um2.
SCRIPTS = (
    "strash; dc2; dch -f; amap; topo",            # choices, then the area-oriented mapper amap
    "strash; dc2; dch -f; map -a; topo",          # the same choices, the standard mapper for area
    "strash; dch; map; topo",                     # the standard mapper for delay
    "&get -n; &dch; &nf; &put",                   # the &nf mapper
    # Yosys's own script for abc -liberty without -D or -constr:
    "strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; &get -n; &dch -f; &nf; &put",
)

VECTORS = 128   # every input vector of X0..X6
INPUTS = tuple(f"X{k}" for k in range(7))
OUTPUTS = ("Y0", "Y1", "Y2")

# The transistor-level run of the chosen mapping (the kit's cells from $SIGNOFF_NETLIST).
EDGE_PS = 50.0          # every input edge: a straight 0-100 % ramp of this length, ps
LOAD_FF = 2.0           # capacitor on each of Y0..Y2, fF (sg13g2_inv_1's A is 2.9 fF)
HOLD_NS = 2.0           # each vector is held this long before the next edge, ns (an output
                        # not settled to the count by then fails the run)
FIRST_EDGE_NS = 1.0     # the first edge (vector 0 held from the operating point before it), ns
TSTEP_PS = 5.0          # the transient's step, ps
TMAX_PS = 20.0          # largest time step, ps
TRTOL = 1               # ngspice's truncation-error factor: with TMAX_PS, 90 % of the delays
                        # lie within 3.3 ps of a run at 10 ps steps; at its default, 7, the
                        # typ run stopped on 'timestep too small'
MAX_POINTS = 50_000     # a run with more accepted time points fails
RAIL_SHARE = 0.1        # an output has settled within this share of VDD of its rail
SUPPLY_PORTS = ("VDD", "VSS")
WAVES = "waves.txt"     # ngspice's wrdata of v(y0) v(y1) v(y2), in the run folder
SPICE_PREFIX = "kitmap73"
ENV_KEYS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")

# Icarus's only message on the kit's models: it skips their specify blocks' ifnone paths,
# whose delays are all 0 (the bench reads function, not delay). Any other message fails.
ICARUS_MODEL_NOTE = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive "
                               r"path is not supported\.$")

CHIP_AREA = re.compile(r"^\s*Chip area for (?:top )?module '\\?([^']+)':\s*(\S+)\s*$", re.M)
CELL_COUNT = re.compile(r"^\s*(\d+)(?:\s+\S+)?\s+cells\s*$"       # Yosys 0.5x on
                        r"|^\s*Number of cells:\s*(\d+)\s*$", re.M)  # older Yosys
UNKNOWN_AREA = re.compile(r"Area for cell type (\S+) is unknown")
INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_$][^\s(#]*)\s+(?:#\(.*)?([^\s(]*)\s*\($", re.M)


@dataclass
class Mapping:
    """One script's mapping: its area and cells from stat, its cell types from the netlist."""
    number: int
    script: str
    area_um2: float
    cells: int
    types: Counter
    netlist: Path


def parse_stat(text: str) -> tuple[float, int]:
    """(chip area in um2, cell count) of one module's `stat -liberty` output; fails on a
    missing, repeated or unreadable figure, a cell type the Liberty has no area for, an area
    that is not positive or no cell."""
    unknown = UNKNOWN_AREA.findall(text)
    if unknown:
        raise BenchError(f"stat: no area in the Liberty for cell type {', '.join(unknown)}")
    areas = CHIP_AREA.findall(text)
    if len(areas) != 1:
        raise BenchError(f"stat: {len(areas)} 'Chip area' lines, not one")
    try:
        area = float(areas[0][1])
    except ValueError:
        raise BenchError(f"stat: chip area {areas[0][1]!r} is not a number") from None
    if not (math.isfinite(area) and area > 0):
        raise BenchError(f"stat: chip area {areas[0][1]} is not a positive area")
    counts = CELL_COUNT.findall(text)
    if len(counts) != 1:
        raise BenchError(f"stat: {len(counts)} cell-count lines, not one")
    cells = int(counts[0][0] or counts[0][1])
    if cells < 1:
        raise BenchError("stat: no cell")
    return area, cells


def parse_netlist(text: str) -> Counter:
    """Instances of each cell type in Yosys's write_verilog netlist of TOP; fails on no module
    TOP or no instance."""
    if not re.search(rf"^module {TOP}\s*\(", text, re.M):
        raise BenchError(f"netlist: no module {TOP}")
    types = Counter(cell for cell, _ in INSTANCE.findall(text) if cell != "module")
    if not types:
        raise BenchError("netlist: no cell instance")
    return types


def parse_sim(text: str) -> None:
    """Fails unless the testbench's output says it checked all VECTORS vectors, none wrong."""
    checked = re.findall(r"^popcount73_tb checked (\d+)\s*$", text, re.M)
    wrong = re.findall(r"^popcount73_tb wrong (\d+)\s*$", text, re.M)
    if len(checked) != 1 or len(wrong) != 1:
        raise BenchError("simulation: the testbench did not print one 'checked' and one "
                         "'wrong' line")
    if int(checked[0]) != VECTORS:
        raise BenchError(f"simulation: {checked[0]} vectors checked, not {VECTORS}")
    if int(wrong[0]):
        first = re.search(r"^popcount73_tb mismatch (.*)$", text, re.M)
        raise BenchError(f"not a (7,3) counter: {wrong[0]} of {VECTORS} vectors wrong"
                         + (f" (first: {first.group(1).strip()})" if first else ""))


def parse_sta(text: str) -> tuple[float, str, str]:
    """(worst delay in ns, its input, its output) from report_units and one full
    report_checks path; fails on an error line, a time unit that is not 1ns, or a path
    start, end or arrival that is missing, repeated or not an input-to-output figure."""
    error = re.search(r"^Error\b.*$", text, re.M)
    if error:
        raise BenchError(f"OpenSTA: {error.group(0).strip()}")
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if units != ["1ns"]:
        raise BenchError(f"OpenSTA: time unit {' '.join(units) or 'not reported'}, not 1ns")
    starts = re.findall(r"^Startpoint: (\S+) \(input port\)\s*$", text, re.M)
    ends = re.findall(r"^Endpoint: (\S+) \(output port\)\s*$", text, re.M)
    arrivals = re.findall(r"^\s*(\S+)\s+data arrival time\s*$", text, re.M)
    if len(starts) != 1 or len(ends) != 1 or len(arrivals) != 1:
        raise BenchError(f"OpenSTA: {len(starts)} input startpoints, {len(ends)} output "
                         f"endpoints and {len(arrivals)} arrival times, not one each")
    try:
        delay = float(arrivals[0])
    except ValueError:
        raise BenchError(f"OpenSTA: arrival time {arrivals[0]!r} is not a number") from None
    if not (math.isfinite(delay) and delay > 0):
        raise BenchError(f"OpenSTA: arrival time {arrivals[0]} is not a positive delay")
    return delay, starts[0], ends[0]


def least(mappings: list) -> Mapping:
    """The mapping of least area; on a tie, the first listed."""
    if not mappings:
        raise BenchError("no script mapped")
    return min(mappings, key=lambda m: (m.area_um2, m.number))


def plain(path: Path) -> str:
    """PATH as a word for a Yosys or Tcl script: absolute, with no space or brace."""
    text = str(Path(path).resolve())
    if re.search(r"[\s{}\"]", text):
        raise BenchError(f"path {text!r} holds a space, brace or quote")
    return text


def first_error(text: str) -> str:
    """The first ERROR or error line of a tool's output, else its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    hits = [line for line in lines if re.match(r"(ERROR|Error|error)\b", line)]
    return (hits or lines or ["no output"])[0 if hits else -1]


def run_tool(args: list, folder: Path, log_name: str) -> str:
    """Run a tool in FOLDER, keep stdout and stderr in LOG_NAME, return them; a tool that is
    missing or exits non-zero fails, naming its first error and the log."""
    try:
        done = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{args[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    log = folder / log_name
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{args[0]} exited {done.returncode}: {first_error(text)}; see {log}")
    return text


def check_liberty(folder: Path, liberty: Path) -> None:
    """Yosys reads the Liberty on its own (read_liberty -lib), before any mapping."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read_liberty.ys").write_text(f"read_liberty -lib {plain(liberty)}\n")
    try:
        run_tool(["yosys", "-q", "-l", "read_liberty.log", "-s", "read_liberty.ys"],
                 folder, "read_liberty.out")
    except BenchError as e:
        raise BenchError(f"Yosys cannot read the Liberty {liberty}: {e}") from None


def simulate(folder: Path, netlist: Path, models: list) -> None:
    """The mapped netlist on all VECTORS vectors in Icarus Verilog with the kit's models."""
    run_tool(["iverilog", "-g2005", "-o", "popcount73_tb.vvp", str(TESTBENCH), str(netlist),
              *map(str, models)], folder, "iverilog.log")
    notes = [line for line in (folder / "iverilog.log").read_text().splitlines()
             if line.strip() and not ICARUS_MODEL_NOTE.search(line)]
    if notes:
        raise BenchError(f"iverilog: {notes[0].strip()}; see {folder / 'iverilog.log'}")
    parse_sim(run_tool(["vvp", "-n", "popcount73_tb.vvp"], folder, "vvp.log"))


def map_script(folder: Path, number: int, script: str, liberty: Path, models: list) -> Mapping:
    """One ABC script's mapping of SOURCE in FOLDER: Yosys, its stat and netlist, and the
    simulation on every vector."""
    folder.mkdir(parents=True)
    (folder / "map.abc").write_text(script + "\n")
    lib = plain(liberty)
    (folder / "map.ys").write_text(
        f"read_verilog {plain(SOURCE)}\n"
        f"synth -flatten -top {TOP}\n"
        f"abc -liberty {lib} -script {plain(folder / 'map.abc')}\n"
        "opt_clean\n"
        f"tee -q -o stat.txt stat -liberty {lib}\n"
        f"write_verilog -noattr {TOP}_mapped.v\n")
    try:
        run_tool(["yosys", "-q", "-l", "yosys.log", "-s", "map.ys"], folder, "yosys.out")
        netlist = folder / f"{TOP}_mapped.v"
        area, cells = parse_stat((folder / "stat.txt").read_text())
        types = parse_netlist(netlist.read_text())
        foreign = sorted(t for t in types if not t.startswith(KIT_CELL_PREFIX))
        if foreign:
            raise BenchError(f"maps to cells that are not the kit's: {', '.join(foreign)}")
        if sum(types.values()) != cells:
            raise BenchError(f"stat counts {cells} cells, the netlist {sum(types.values())}")
        simulate(folder, netlist, models)
    except (BenchError, OSError) as e:
        raise BenchError(f"script {number} ({script}): {e}") from None
    return Mapping(number, script, area, cells, types, netlist)


def time_path(folder: Path, mapping: Mapping, liberty: Path) -> tuple[float, str, str]:
    """OpenSTA on the chosen netlist: the worst input-to-output path at typ."""
    folder.mkdir(parents=True)
    (folder / "sta.tcl").write_text(
        f"read_liberty {plain(liberty)}\n"
        f"read_verilog {plain(mapping.netlist)}\n"
        f"link_design {TOP}\n"
        "report_units\n"
        "set_input_transition 0 [all_inputs]\n"
        "set_load 0 [all_outputs]\n"
        "report_checks -unconstrained -path_delay max -format full -digits 4\n")
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], folder, "sta.log")
    try:
        return parse_sta(text)
    except BenchError as e:
        raise BenchError(f"{e}; see {folder / 'sta.log'}") from None


# --- the chosen mapping at transistor level ---------------------------------------------

VERILOG_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
DECLARATION = re.compile(rf"^(input|output|wire)\s+({VERILOG_NAME})$")
CELL_INSTANCE = re.compile(rf"^({VERILOG_NAME})\s+({VERILOG_NAME})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({VERILOG_NAME})\s*\(\s*({VERILOG_NAME})\s*\)$")
RESERVED_NETS = ("0", "vdd", "vss", "gnd")   # the deck's own supply nodes


@dataclass
class Instance:
    """One cell of the mapped netlist: its kit cell, its name and its pins' nets."""
    cell: str
    name: str
    pins: dict


@dataclass
class Delay:
    """One output's 50 % crossing after one input edge: input 50 % to the output's last
    50 % crossing before the next edge, s."""
    delay_s: float
    edge: int
    output: str
    before: int
    after: int


def ones(vector: int) -> int:
    """The count of ones on X0..X6 in VECTOR (bit k is Xk)."""
    return bin(vector).count("1")


def gray_sequence() -> list:
    """The vectors in driving order: every vector of X0..X6 in reflected Gray order from 0,
    then 0 again: VECTORS edges of one input each, every input both ways (X0 32 times each
    way, X6 once each way)."""
    return [k ^ (k >> 1) for k in range(VECTORS)] + [0]


def edge_start_s(edge: int) -> float:
    """The start of EDGE's input ramp (edge 0 leaves the first vector), s."""
    return (FIRST_EDGE_NS + edge * HOLD_NS) * 1e-9


def stop_s(sequence: list) -> float:
    """The end of the transient: the last vector held HOLD_NS, s."""
    return edge_start_s(len(sequence) - 1)


def bits(vector: int) -> str:
    """VECTOR as X6..X0."""
    return format(vector, "07b")


def read_instances(text: str) -> list:
    """The cell instances of TOP in Yosys's write_verilog -noattr netlist; fails on ports
    other than X0..X6 and Y0..Y2, on an assign or on any statement that is not a
    declaration or an instance with named plain-net pins."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    body = re.search(rf"\bmodule\s+{TOP}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise BenchError(f"netlist: no module {TOP}")
    declared = {"input": [], "output": [], "wire": []}
    found = []
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        hit = DECLARATION.match(statement)
        if hit:
            declared[hit.group(1)].append(hit.group(2))
            continue
        hit = CELL_INSTANCE.match(statement)
        if not hit or hit.group(1) in ("assign", "module"):
            raise BenchError(f"netlist: cannot simulate the statement {statement[:60]!r}")
        pins = {}
        for part in hit.group(3).split(","):
            connection = CONNECTION.match(part.strip())
            if not connection:
                raise BenchError(f"netlist: instance {hit.group(2)}: cannot read the pin "
                                 f"{part.strip()!r}")
            pin, net = connection.groups()
            if pin in pins:
                raise BenchError(f"netlist: instance {hit.group(2)}: pin {pin} twice")
            if net.lower() in RESERVED_NETS:
                raise BenchError(f"netlist: net {net} is a name the deck keeps for a supply")
            pins[pin] = net
        found.append(Instance(hit.group(1), hit.group(2), pins))
    if sorted(declared["input"]) != list(INPUTS) or sorted(declared["output"]) != list(OUTPUTS):
        raise BenchError(f"netlist: ports {' '.join(declared['input'] + declared['output'])}, "
                         f"not {' '.join(INPUTS + OUTPUTS)}")
    if not found:
        raise BenchError("netlist: no cell instance")
    return found


def pwl(k: int, sequence: list, vdd: float) -> str:
    """PWL points of Xk: its level in the first vector, and an EDGE_PS ramp at each edge that
    changes it."""
    edge_s = EDGE_PS * 1e-12
    level = sequence[0] >> k & 1
    points = [(0.0, level)]
    for edge, vector in enumerate(sequence[1:]):
        to = vector >> k & 1
        if to != level:
            t = edge_start_s(edge)
            points += [(t, level), (t + edge_s, to)]
            level = to
    return " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points)


def deck(found: list, ports: dict, header: str, netlist: str, vdd: float,
         sequence: list) -> str:
    """The ngspice deck of the mapped netlist: each instance a kit subckt from NETLIST with
    its ports matched by name, VDD on vdd and VSS on 0, a PWL source on each input, LOAD_FF
    on each output, the transient written to WAVES."""
    lines = [f"* kitmap73: the mapped (7,3) counter from the kit's cells; written by "
             "benches/kitmap73.py",
             f".include {header}",
             f".include {netlist}",
             f"vdd vdd 0 {vdd:.6g}"]
    for item in found:
        if item.cell not in ports:
            raise BenchError(f"no .subckt {item.cell} in {netlist}: the cell list of [[bench]] "
                             "kitmap73 and the mapping disagree")
        order = ports[item.cell]
        missing = [p for p in SUPPLY_PORTS if p not in order]
        if missing:
            raise BenchError(f"{item.cell} has no port {', '.join(missing)}")
        signal = [p for p in order if p not in SUPPLY_PORTS]
        if sorted(signal) != sorted(item.pins):
            raise BenchError(f"{item.name}: {item.cell} has ports {' '.join(signal)}, the "
                             f"mapping connects {' '.join(item.pins)}")
        nets = {"VDD": "vdd", "VSS": "0", **item.pins}
        lines.append(f"x{item.name} " + " ".join(nets[p] for p in order) + f" {item.cell}")
    lines += [f"v{x.lower()} {x} 0 pwl({pwl(k, sequence, vdd)})" for k, x in enumerate(INPUTS)]
    lines += [f"cload_{y.lower()} {y} 0 {LOAD_FF:g}f" for y in OUTPUTS]
    lines += [f".options trtol={TRTOL}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"tran {TSTEP_PS:g}p {stop_s(sequence):.6g} 0 {TMAX_PS:g}p",
              "let points = length(time)",
              f"wrdata {WAVES} " + " ".join(f"v({y.lower()})" for y in OUTPUTS),
              f'echo "{SPICE_PREFIX} points $&points"',
              f'echo "{SPICE_PREFIX} end 1"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_waves(text: str, stop: float) -> tuple:
    """(times, {output: volts}) from WAVES; fails on a header that is not time and v(y0..y2),
    a row that is short or not numbers, time going back, or a run that ends before STOP."""
    rows = text.splitlines()
    want = ["time", *(f"v({y.lower()})" for y in OUTPUTS)]
    if not rows or [w.lower() for w in rows[0].split()] != want:
        raise BenchError(f"waves: header {rows[0].strip() if rows else ''!r}, not "
                         f"{' '.join(want)!r}")
    times, columns = [], [[] for _ in OUTPUTS]
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            values = []
        if len(values) != len(want) or not all(map(math.isfinite, values)):
            raise BenchError(f"waves: line {number} {row.strip()[:60]!r} is not {len(want)} "
                             "numbers")
        if times and values[0] < times[-1]:
            raise BenchError(f"waves: line {number} goes back in time")
        times.append(values[0])
        for column, v in zip(columns, values[1:]):
            column.append(v)
    if len(times) < 2 or times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"waves: end at {times[-1] if times else 0:.6g} s, before the "
                         f"transient's stop {stop:.6g} s")
    return times, dict(zip(OUTPUTS, columns))


def value_at(times: list, values: list, t: float) -> float:
    """VALUES at time T, interpolated."""
    i = min(max(bisect.bisect_left(times, t), 1), len(times) - 1)
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def last_crossing(times: list, values: list, level: float, start: float, stop: float):
    """The time of the last crossing of LEVEL by VALUES between START and STOP, interpolated;
    None when it does not cross there."""
    lo = max(bisect.bisect_left(times, start), 1)
    hi = min(bisect.bisect_right(times, stop), len(times) - 1)
    for i in range(hi, lo - 1, -1):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) or (b <= 0 < a):
            t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
            if start <= t <= stop:
                return t
    return None


def output_delays(times: list, waves: dict, sequence: list, vdd: float) -> list:
    """Each output's delay after each edge that changes it (its last 50 % crossing before the
    next edge, from the input's 50 %); fails when an output is not within RAIL_SHARE of the
    count's rail at the end of any vector, or a changed output does not cross after its edge."""
    half, low, high = vdd / 2, RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd

    def settled(vector: int, at: float) -> None:
        for j, y in enumerate(OUTPUTS):
            v = value_at(times, waves[y], at)
            want = ones(vector) >> j & 1
            if (v < high) if want else (v > low):
                raise BenchError(f"{y} is {v:.3f} V at {at * 1e9:.3f} ns, at the end of X6..X0 ="
                                 f" {bits(vector)}: not the count {ones(vector)}'s "
                                 f"{'high' if want else 'low'}")

    settled(sequence[0], edge_start_s(0))
    found = []
    for edge, (before, after) in enumerate(zip(sequence, sequence[1:])):
        start = edge_start_s(edge)
        end = edge_start_s(edge + 1)
        settled(after, end)
        mid = start + EDGE_PS * 1e-12 / 2
        for j, y in enumerate(OUTPUTS):
            if (ones(before) ^ ones(after)) >> j & 1:
                t = last_crossing(times, waves[y], half, start, end)
                edge_name = f"from X6..X0 = {bits(before)} to {bits(after)}"
                if t is None:
                    raise BenchError(f"{y} does not cross {half:.3f} V {edge_name}")
                if t <= mid:
                    raise BenchError(f"{y} crosses {half:.3f} V before the input's 50 % "
                                     f"{edge_name}")
                found.append(Delay(t - mid, edge, y, before, after))
    return found


def largest(delays: list) -> Delay:
    """The largest delay; on a tie, the first."""
    if not delays:
        raise BenchError("no output delay measured")
    return max(delays, key=lambda d: (d.delay_s, -d.edge))


def toggled(before: int, after: int) -> str:
    """The input that changes from BEFORE to AFTER, and which way."""
    k = (before ^ after).bit_length() - 1
    return f"X{k} {'rises' if after >> k & 1 else 'falls'}"


def simulate_mapping(folder: Path, netlist: Path, env: dict, ports: dict) -> list:
    """The chosen mapping at transistor level in ngspice at the corner of ENV: the "# " lines
    and sim_delay_ns."""
    found = read_instances(netlist.read_text())
    vdd = float(env["SIGNOFF_VDD"])
    sequence = gray_sequence()
    text = deck(found, ports, str(Path(env["SIGNOFF_HEADER"]).resolve()),
                str(Path(env["SIGNOFF_NETLIST"]).resolve()), vdd, sequence)
    run_ngspice(folder, "kitmap73.sp", text, env["PDK_ROOT"], SPICE_PREFIX, ["points"],
                MAX_POINTS)
    try:
        times, waves = read_waves((folder / WAVES).read_text(), stop_s(sequence))
    except OSError as e:
        raise BenchError(f"no waves from ngspice: {e}") from None
    except BenchError as e:
        raise BenchError(f"{e}; see {folder / WAVES}") from None
    delays = output_delays(times, waves, sequence, vdd)
    worst = largest(delays)
    return [f"# transistor level at {env['SIGNOFF_CORNER']}: the {len(found)} cells from "
            f"{env['SIGNOFF_NETLIST']}, {len(sequence) - 1} edges (every vector in Gray order "
            f"and back to 0), {EDGE_PS:g} ps input ramps, {LOAD_FF:g} fF on each output; "
            f"{len(delays)} output transitions, every vector settled to its count",
            f"# sim worst: {toggled(worst.before, worst.after)}, X6..X0 = {bits(worst.before)}"
            f" -> {bits(worst.after)}, {worst.output} "
            f"{'rises' if ones(worst.after) >> OUTPUTS.index(worst.output) & 1 else 'falls'}",
            f"sim_delay_ns = {worst.delay_s * 1e9:.4f}"]


def describe(m: Mapping) -> str:
    """A script's "# " line: its area, cells and cell types, most used first."""
    types = ", ".join(f"{n} {t}" for t, n in sorted(m.types.items(), key=lambda i: (-i[1], i[0])))
    return (f"# script {m.number} [{m.script}]: {m.area_um2:.4f} um2, {m.cells} cells "
            f"({types}), {VECTORS} vectors right")


def run(folder: Path, liberty: Path, scripts: list, kit: Path, env: dict, ports: dict) -> list:
    """Every script's mapping in FOLDER, the least one chosen, timed and simulated at
    transistor level; the lines to print."""
    if not scripts:
        raise BenchError("no ABC script to run")
    if not liberty.is_file():
        raise BenchError(f"no Liberty {liberty}")
    models = [kit / m for m in KIT_MODELS]
    missing = [str(m) for m in models if not m.is_file()]
    if missing:
        raise BenchError(f"no kit Verilog model {', '.join(missing)}")
    if folder.exists():
        shutil.rmtree(folder)
    check_liberty(folder, liberty)
    mappings = [map_script(folder / f"script{n}", n, script, liberty, models)
                for n, script in enumerate(scripts, 1)]
    chosen = least(mappings)
    delay, start, end = time_path(folder / "sta", chosen, liberty)
    simulated = simulate_mapping(folder / "spice", chosen.netlist, env, ports)
    return [*map(describe, mappings),
            f"# chosen: script {chosen.number} [{chosen.script}], the least area "
            f"(on a tie, the first listed); Liberty {liberty.name}",
            f"area_um2 = {chosen.area_um2:.4f}",
            f"cells = {chosen.cells}",
            f"# worst path: {start} -> {end}, OpenSTA report_checks -unconstrained at typ "
            "(inputs at 0 ns with 0 ns transition, outputs unloaded, no wire load)",
            f"delay_ns = {delay:.4f}",
            *simulated]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="kitmap73", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="folder of the run (default $SIGNOFF_DIR)")
    parser.add_argument("--liberty", help="Liberty to map to (default the kit's typ)")
    parser.add_argument("--script", action="append", help="an ABC script, in place of SCRIPTS")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    base = args.dir or os.environ.get("SIGNOFF_DIR", "")
    if not base:
        print("kitmap73: neither --dir nor SIGNOFF_DIR given (run by `signoff run` or "
              "`signoff sim`)", file=sys.stderr)
        return 2
    try:
        kit = pdk_root()
        env, ports = signoff_env(ENV_KEYS)
    except (RuntimeError, BenchError) as e:
        print(f"kitmap73: {e}", file=sys.stderr)
        return 2
    liberty = Path(args.liberty) if args.liberty else kit / KIT_LIBERTY
    try:
        lines = run(Path(base) / RUN_FOLDER, liberty, args.script or list(SCRIPTS), kit,
                    env, ports)
    except (BenchError, OSError) as e:
        print(f"kitmap73: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
