"""OpenROAD's pin access on every row cell: each signal pin offers the detailed router at
least one access point, on the block's tracks (block/make_tracks.tcl), for the cell alone in
each of the four orientations and beside every row cell (itself too) in both flips of a row.
A pin without one stops the flow's global route (DRT-0073), as the routed block first showed.
"""

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratioweight.area import lef_size
from ratioweight.block import row_cells
from ratioweight.catalogue import CELLS

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "pin_access" / "probe.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
ROW_H = 3.78
ROW_CELLS = row_cells()


def _ports(cell):
    ports = CELLS[cell]["ports"]
    return ([p for p, d in ports.items() if d == "INPUT"], [p for p, d in ports.items() if d == "OUTPUT"])


def _probe(tmp_path):
    """Verilog and placement of the probe, one row per group and one row apart; returns the
    number of instances and of their signal pins, the die and the core."""
    width = {c: lef_size(ROOT / "lef" / f"{c}.lef", c)[0] for c in ROW_CELLS}
    groups = [[(c, o)] for c in ROW_CELLS for o in ("R0", "MX", "MY", "R180")]
    for a, b in itertools.product(ROW_CELLS, repeat=2):
        for flips in (("R0", "R0"), ("MY", "R0"), ("R0", "MY"), ("MY", "MY"),
                      ("MX", "MX"), ("R180", "MX"), ("MX", "R180"), ("R180", "R180")):
            groups.append([(a, flips[0]), (b, flips[1])])
    x0, y0, gap = 9.6, 7.56, 3.84
    inputs, outputs, insts, place, pins = set(), [], [], [], 0
    x, row = x0, 0
    for group in groups:
        span = sum(width[c] for c, _ in group)
        if x + span > x0 + 96.0:
            x, row = x0, row + 2
        for cell, orient in group:
            name = f"i{len(insts)}"
            ins, outs = _ports(cell)
            pins += len(ins) + len(outs)
            conns = [f".{p}({p.lower()})" for p in ins]
            inputs.update(p.lower() for p in ins)
            for p in outs:
                outputs.append(f"{name}_{p.lower()}")
                conns.append(f".{p}({name}_{p.lower()})")
            insts.append(f"  {cell} {name} ({', '.join(conns)});")
            place.append(f"{name} {x:.2f} {y0 + row * ROW_H:.2f} {orient}")
            x += width[cell]
        x += gap
    ports = sorted(inputs) + outputs
    verilog = (f"module probe ({', '.join(ports)});\n  input {', '.join(sorted(inputs))};\n"
               f"  output {', '.join(outputs)};\n" + "\n".join(insts) + "\nendmodule\n")
    (tmp_path / "probe.v").write_text(verilog)
    (tmp_path / "place.txt").write_text("\n".join(place) + "\n")
    top = y0 + (row + 2) * ROW_H
    return len(insts), pins, f"0 0 {x0 * 2 + 96.0:.2f} {top + y0:.2f}", f"{x0} {y0} {x0 + 96.0:.2f} {top:.2f}"


def test_every_row_cell_pin_has_an_access_point(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    n, pins, die, core = _probe(tmp_path)
    env = dict(os.environ,
               PA_TECH_LEF=str(PLATFORM / "lef" / "sg13g2_tech.lef"),
               PA_LEFS=" ".join([str(PLATFORM / "lef" / "sg13g2_stdcell.lef")]
                                + [str(ROOT / "lef" / f"{c}.lef") for c in ROW_CELLS]),
               PA_VERILOG=str(tmp_path / "probe.v"), PA_PLACE=str(tmp_path / "place.txt"),
               PA_TRACKS=str(ROOT / "block" / "make_tracks.tcl"), PA_DIE=die, PA_CORE=core)
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CASE)], env=env,
                         capture_output=True, text=True, cwd=tmp_path)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out[-3000:]
    assert "pin_access failed" not in out and "DRT-0073" not in out, \
        "\n".join(line for line in out.splitlines() if "DRT-0073" in line or "pin_access" in line)
    aps = re.findall(r"^ap (\S+) (\S+) (\S+) (\S+) (\d+)$", out, re.M)
    assert len(aps) == pins, f"{len(aps)} pins reported, {pins} in the probe"
    none = [f"{inst} ({cell} {orient}) {pin}" for inst, cell, orient, pin, k in aps if int(k) == 0]
    assert not none, "pins without an access point: " + ", ".join(none)
    assert len({inst for inst, *_ in aps}) == n
