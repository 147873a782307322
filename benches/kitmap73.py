"""kitmap73: the (7,3) counter's function mapped by Yosys and ABC to the kit's standard cells.

A command bench of signoff/ratioweight.toml: the yardstick of the locked row cnt73_area and of
the goal cnt73_area_over_kitmap (cnt73.area_um2 / kitmap73.area_um2). It synthesises
benches/kitmap73/popcount73.v (Y2 Y1 Y0 = the number of ones on X0..X6, combinational) once
for each ABC script of SCRIPTS, each in a folder of its own,

    yosys -q: read_verilog; synth -flatten -top popcount73; abc -liberty KIT -script FILE;
              opt_clean; stat -liberty KIT; write_verilog

with KIT the kit's typ Liberty (KIT_LIBERTY under $PDK_ROOT/ihp-sg13g2), and prints

    area_um2 = X      the least chip area over the scripts, as stat -liberty gives it
    cells = N         the cell count of that mapping
    delay_ns = X      that mapping's worst input-to-output delay at typ: OpenSTA's
                      report_checks -unconstrained -path_delay max (no clock and no
                      set_max_delay; every input arrives at 0 with a 0 ns transition, every
                      output unloaded (set_load 0), no wire load model)

with a "# " line for each script (its area, cells and cell types), one naming the script
chosen (the least area; on a tie, the first listed) and one naming the worst path's input
and output. Every mapping, not only the chosen one, is simulated in Icarus Verilog with the
kit's Verilog models on all 128 input vectors against a count of ones that the testbench
(benches/kitmap73/popcount73_tb.v) makes itself: a mapping that is not a counter gives no
area.

Each script of SCRIPTS is expected to map; the least area is taken over the whole list, so
one that fails (Yosys or ABC stops, a cell that is not the kit's, a stat line or a netlist
that cannot be read, a wrong vector) fails the bench rather than shrinking the list. The
bench also fails when Yosys cannot read the Liberty, when OpenSTA's report cannot be read,
and when STA or Icarus reports an error. Every run of Yosys, ABC, Icarus and OpenSTA keeps its
script and log in the run folder, DIR/kitmap73/ (emptied first).

Usage (from the project's root; no corner bears on the mapping, which reads the typ Liberty
alone, so SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_NETLIST are not read):
    python3 benches/kitmap73.py [--dir DIR] [--liberty FILE] [--script ABC ...]
DIR defaults to $SIGNOFF_DIR, FILE to the kit's typ Liberty; --script (repeated) replaces
SCRIPTS, for tests. Exit 0 when every script mapped, simulated right and the chosen one was
timed; 1 on any failure, as one line on stderr; 2 when neither --dir nor SIGNOFF_DIR, or no
PDK_ROOT, is given, or on a wrong argument.
"""

import argparse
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

from ratioweight.benchio import BenchError  # noqa: E402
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


def describe(m: Mapping) -> str:
    """A script's "# " line: its area, cells and cell types, most used first."""
    types = ", ".join(f"{n} {t}" for t, n in sorted(m.types.items(), key=lambda i: (-i[1], i[0])))
    return (f"# script {m.number} [{m.script}]: {m.area_um2:.4f} um2, {m.cells} cells "
            f"({types}), {VECTORS} vectors right")


def run(folder: Path, liberty: Path, scripts: list, kit: Path) -> list:
    """Every script's mapping in FOLDER, the least one chosen and timed; the lines to print."""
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
    return [*map(describe, mappings),
            f"# chosen: script {chosen.number} [{chosen.script}], the least area "
            f"(on a tie, the first listed); Liberty {liberty.name}",
            f"area_um2 = {chosen.area_um2:.4f}",
            f"cells = {chosen.cells}",
            f"# worst path: {start} -> {end}, OpenSTA report_checks -unconstrained at typ "
            "(inputs at 0 ns with 0 ns transition, outputs unloaded, no wire load)",
            f"delay_ns = {delay:.4f}"]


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
    except RuntimeError as e:
        print(f"kitmap73: {e}", file=sys.stderr)
        return 2
    liberty = Path(args.liberty) if args.liberty else kit / KIT_LIBERTY
    try:
        lines = run(Path(base) / RUN_FOLDER, liberty, args.script or list(SCRIPTS), kit)
    except (BenchError, OSError) as e:
        print(f"kitmap73: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
