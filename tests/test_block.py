"""ratioweight.block on stand-in build folders, on Yosys netlists and check reports of
block/colbus.v and the small blocks in tests/cases/block/, and `make block` stopping before
the flow when a row cell's view is missing."""

import contextlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ratioweight import block
from ratioweight.block import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# The Liberty files the Makefile's `block` target gives block/elaborate.tcl (RW_LIBS).
KIT_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIB = ROOT / "lib" / "ratioweight_typ.lib"
ROW = block.row_cells()
TRISTATE = block.three_state_pins()
CORNERS = ("typ", "slow")


def run(*args, **kw):
    return subprocess.run([*args], cwd=ROOT, capture_output=True, text=True, **kw)


def cli(*argv):
    """python -m ratioweight.block ARGV in this process: returncode, stdout, stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = block.main(list(argv))
    return SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def liberty(cells, quote=""):
    body = "".join(f"  cell ({quote}{c}{quote}) {{\n    area : 1.0 ;\n  }}\n" for c in cells)
    return f"library (ratioweight) {{\n{body}}}\n"


def stand_in_build(root, cells=ROW, corners=CORNERS, quote=""):
    """A build folder with a non-empty GDS and LEF of each cell and a Liberty file at each
    corner holding a `cell (NAME)` group of each."""
    for sub in ("gds", "lef", "lib"):
        (root / sub).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (root / "gds" / f"{cell}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58")
        (root / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\nEND {cell}\n")
    for corner in corners:
        (root / "lib" / f"ratioweight_{corner}.lib").write_text(liberty(cells, quote))
    return root


def views(build, corners=CORNERS):
    return cli("views", "--build", str(build), "--corners", *corners)


def fault_lines(stderr):
    return [line for line in stderr.splitlines() if line.startswith("make block: row cell ")]


# --- views ---------------------------------------------------------------------------------

def test_row_cells_are_the_makefile_list():
    listed = run(sys.executable, "-m", "ratioweight.catalogue", "--row")
    assert listed.returncode == 0, listed.stderr
    assert ROW and ROW == sorted(listed.stdout.split())


def test_views_command(tmp_path):
    """The command the Makefile runs, as a process: all views pass, then one LEF missing fails."""
    build = stand_in_build(tmp_path / "build")
    command = [sys.executable, "-m", "ratioweight.block", "views", "--build", str(build),
               "--corners", *CORNERS]
    got = run(*command)
    assert got.returncode == 0, got.stderr
    (build / "lef" / f"{ROW[0]}.lef").unlink()
    got = run(*command)
    assert got.returncode == 1
    assert f"make block: row cell {ROW[0]}: no LEF " in got.stderr


@pytest.mark.parametrize("quote", ["", '"'])
def test_views_all_present(tmp_path, quote):
    build = stand_in_build(tmp_path / "build", quote=quote)
    got = views(build)
    assert got.returncode == 0, got.stderr
    assert f"{len(ROW)} row cells" in got.stdout
    assert block.missing_views(build, ROW, CORNERS) == []


def test_views_one_byte_gds_is_enough(tmp_path):
    build = stand_in_build(tmp_path / "build")
    (build / "gds" / f"{ROW[0]}.gds").write_bytes(b"\x00")
    assert block.missing_views(build, ROW, CORNERS) == []


@pytest.mark.parametrize("cell", ROW)
def test_views_missing_lef(tmp_path, cell):
    build = stand_in_build(tmp_path / "build")
    (build / "lef" / f"{cell}.lef").unlink()
    got = views(build)
    assert got.returncode == 1
    assert fault_lines(got.stderr) == [
        f"make block: row cell {cell}: no LEF {build}/lef/{cell}.lef (run make lef)"]


@pytest.mark.parametrize("cell", ROW)
@pytest.mark.parametrize("kind", ["gds", "lef"])
def test_views_empty_file(tmp_path, cell, kind):
    build = stand_in_build(tmp_path / "build")
    (build / kind / f"{cell}.{kind}").write_bytes(b"")
    got = views(build)
    assert got.returncode == 1
    (line,) = fault_lines(got.stderr)
    assert line.startswith(f"make block: row cell {cell}: no {kind.upper()} ")


@pytest.mark.parametrize("cell", ROW)
@pytest.mark.parametrize("corner", CORNERS)
def test_views_liberty_lacks_a_cell(tmp_path, cell, corner):
    build = stand_in_build(tmp_path / "build")
    lib = build / "lib" / f"ratioweight_{corner}.lib"
    lib.write_text(liberty([c for c in ROW if c != cell]))
    got = views(build)
    assert got.returncode == 1
    assert fault_lines(got.stderr) == [
        f"make block: row cell {cell}: {lib} has no cell ({cell}) (run make lib)"]


def test_views_liberty_cell_name_must_match_whole(tmp_path):
    build = stand_in_build(tmp_path / "build")
    cell = ROW[0]
    lib = build / "lib" / "ratioweight_typ.lib"
    lib.write_text(liberty([c if c != cell else cell + "_old" for c in ROW]))
    assert block.missing_views(build, ROW, CORNERS) == [
        f"row cell {cell}: {lib} has no cell ({cell}) (run make lib)"]


@pytest.mark.parametrize("corner", CORNERS)
def test_views_liberty_corner_missing(tmp_path, corner):
    build = stand_in_build(tmp_path / "build")
    lib = build / "lib" / f"ratioweight_{corner}.lib"
    lib.unlink()
    got = views(build)
    assert got.returncode == 1
    assert fault_lines(got.stderr) == [
        f"make block: row cell {cell}: no Liberty {lib} (run make lib)" for cell in ROW]


def test_views_garbled_liberty(tmp_path):
    build = stand_in_build(tmp_path / "build")
    lib = build / "lib" / "ratioweight_slow.lib"
    lib.write_text(liberty(ROW).replace("area : 1.0 ;", "area : 1.0 ;\n  cell (", 1))
    got = views(build)
    assert got.returncode == 1
    lines = fault_lines(got.stderr)
    assert len(lines) == len(ROW) and all("Liberty that cannot be read" in line for line in lines)


def test_views_empty_build_folder(tmp_path):
    got = views(tmp_path / "nothing")
    assert got.returncode == 1
    assert len(fault_lines(got.stderr)) == len(ROW) * (2 + len(CORNERS))


# --- make block ----------------------------------------------------------------------------

def test_make_block_stops_before_the_flow(tmp_path):
    """`make block` with one row cell's LEF missing stops at the views check, before Yosys and the flow."""
    build = stand_in_build(tmp_path / "build")
    cell = ROW[-1]
    (build / "lef" / f"{cell}.lef").unlink()
    got = subprocess.run(["make", "-C", str(ROOT), "block", f"BUILD={build}", f"PYTHON={sys.executable}"],
                         capture_output=True, text=True)
    assert got.returncode != 0
    assert any(line.startswith(f"make block: row cell {cell}: no LEF ")
               for line in got.stderr.splitlines()), got.stderr
    assert not (build / "block" / "flow").exists()
    assert not (build / "block" / "colbus_elab.json").exists()


def test_makefile_block_subcommands_exist():
    """Every `python -m ratioweight.block WHAT` of the Makefile is a command of block.main."""
    uses = set(re.findall(r"-m ratioweight\.block (\w+)", (ROOT / "Makefile").read_text()))
    assert {"views", "netlist"} <= uses
    for what in sorted(uses):
        got = run(sys.executable, "-m", "ratioweight.block", what, "--help")
        assert got.returncode == 0, f"python -m ratioweight.block {what}: {got.stderr}"


# --- netlists from Yosys -------------------------------------------------------------------

def elaborate(verilog, out, top="colbus"):
    """block/elaborate.tcl on VERILOG with the Makefile's environment: (JSON netlist, check report)."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert KIT_LIB.is_file(), f"no kit Liberty {KIT_LIB} (FLOW_HOME={FLOW_HOME})"
    assert OUR_LIB.is_file(), f"no Liberty {OUR_LIB}"
    out.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "RW_LIBS": f"{KIT_LIB} {OUR_LIB}", "RW_VERILOG": str(verilog),
           "RW_TOP": top, "RW_OUT": str(out)}
    got = run("yosys", "-q", "-c", "block/elaborate.tcl", env=env)
    assert got.returncode == 0, got.stderr
    return out / f"{top}_elab.json", out / f"{top}_check.txt"


def faults_of(path, top="colbus"):
    return block.netlist_faults(block.read_netlist(path, top), ROW, TRISTATE)


def netlist_cli(path, check=None):
    return cli("netlist", str(path), *(["--check", str(check)] if check else []))


@pytest.fixture(scope="module")
def colbus(tmp_path_factory):
    """block/colbus.v elaborated once: (JSON netlist, check report)."""
    return elaborate(ROOT / "block" / "colbus.v", tmp_path_factory.mktemp("colbus"))


def test_colbus_passes(colbus):
    netlist, check = colbus
    module = block.read_netlist(netlist, "colbus")
    assert {c["type"] for c in module["cells"].values()} >= set(ROW)
    assert block.netlist_faults(module, ROW, TRISTATE) == []
    assert block.check_faults(check.read_text(), TRISTATE) == []
    got = netlist_cli(netlist, check)
    assert got.returncode == 0, got.stderr


def report_body(text):
    return [line for line in text.splitlines() if line.startswith(("Warning: ", "    ", "Found "))]


def test_colbus_check_report_is_the_kept_copy(colbus):
    _, check = colbus
    body = report_body(check.read_text())
    assert body and body == report_body((CASES / "check_colbus.txt").read_text())


def test_no_mux(tmp_path):
    netlist, check = elaborate(CASES / "no_mux.v", tmp_path)
    assert faults_of(netlist) == ["row cell mux2_x1 has no instance in the block"]
    assert block.check_faults(check.read_text(), TRISTATE) == []
    got = netlist_cli(netlist, check)
    assert got.returncode == 1
    assert "mux2_x1" in got.stderr


@pytest.mark.parametrize("case, mux, ebufn", [("mixed_ebufn_first", "z_mux", "a_drv"),
                                              ("mixed_mux_first", "a_mux", "z_drv")])
def test_mux_and_ebufn_on_one_net(tmp_path, case, mux, ebufn):
    netlist, check = elaborate(CASES / f"{case}.v", tmp_path)
    (fault,) = faults_of(netlist)
    assert "not all three-state" in fault
    assert f"{mux}.X (mux2_x1)" in fault and f"{ebufn}.Z (ebufn_x2)" in fault
    (fault,) = block.check_faults(check.read_text(), TRISTATE)
    assert f"{mux}.X (mux2_x1)" in fault and f"{ebufn}.Z (ebufn_x2)" in fault
    assert netlist_cli(netlist).returncode == 1


def test_undriven_input(tmp_path):
    netlist, check = elaborate(CASES / "undriven.v", tmp_path)
    (fault,) = faults_of(netlist)
    assert "read by a_mux.A1 (mux2_x1) and driven by nothing" in fault
    (fault,) = block.check_faults(check.read_text(), TRISTATE)
    assert "floating" in fault and "no driver" in fault
    assert netlist_cli(netlist, check).returncode == 1


def test_module_input_and_ebufn_on_one_net(tmp_path):
    netlist, check = elaborate(CASES / "input_and_ebufn.v", tmp_path)
    (fault,) = faults_of(netlist)
    assert "port a" in fault and "a_drv.Z (ebufn_x2)" in fault
    assert report_body(check.read_text()) == report_body((CASES / "check_input_and_ebufn.txt").read_text())
    # Yosys lists the module input as "module input a[0]": a fault of the block, not a garbled report.
    faults = block.check_faults(check.read_text(), TRISTATE)
    assert len(faults) == 1 and "a_drv" in faults[0]
    assert netlist_cli(netlist, check).returncode == 1


def test_no_module_colbus(tmp_path):
    netlist, _ = elaborate(CASES / "other_top.v", tmp_path, top="other_top")
    assert faults_of(netlist, top="other_top") == []
    with pytest.raises(BlockError, match="no module colbus"):
        block.read_netlist(netlist, "colbus")
    got = netlist_cli(netlist)
    assert got.returncode == 2 and "no module colbus" in got.stderr


def test_garbled_json():
    with pytest.raises(BlockError, match="not a Yosys JSON netlist"):
        block.read_netlist(CASES / "garbled.json", "colbus")
    got = netlist_cli(CASES / "garbled.json")
    assert got.returncode == 2 and got.stderr.startswith("block: ")


@pytest.mark.parametrize("netlist", [
    {"modules": 5},
    {"modules": {"colbus": []}},
    {"modules": {"colbus": {"cells": {}, "ports": {"a": {"direction": "input"}}}}},
])
def test_misshapen_json(tmp_path, netlist):
    """JSON that parses but is not shaped as a Yosys netlist is refused as garbled (exit 2)."""
    path = tmp_path / "colbus_elab.json"
    path.write_text(json.dumps(netlist))
    with pytest.raises(BlockError):
        faults_of(path)
    got = netlist_cli(path)
    assert got.returncode == 2, got.stderr


def test_missing_netlist_and_report(tmp_path, colbus):
    with pytest.raises(BlockError, match="no such netlist"):
        block.read_netlist(tmp_path / "none.json", "colbus")
    assert netlist_cli(tmp_path / "none.json").returncode == 2
    netlist, _ = colbus
    got = netlist_cli(netlist, tmp_path / "none.txt")
    assert got.returncode == 2 and "no such check report" in got.stderr


# --- check reports -------------------------------------------------------------------------

def test_check_three_state_only_passes():
    assert block.check_faults((CASES / "check_colbus.txt").read_text(), TRISTATE) == []


def test_check_no_problems_passes():
    text = "Checking module colbus...\nFound and reported 0 problems.\n"
    assert block.check_faults(text, TRISTATE) == []


def test_check_other_warning_fails():
    (fault,) = block.check_faults((CASES / "check_undriven.txt").read_text(), TRISTATE)
    assert fault == "Wire colbus.\\floating is used but has no driver."


@pytest.mark.parametrize("case", ["check_mixed_mux_listed_first", "check_mixed_ebufn_listed_first"])
def test_check_mux_among_drivers_fails(case):
    (fault,) = block.check_faults((CASES / f"{case}.txt").read_text(), TRISTATE)
    assert "(mux2_x1)" in fault and "(ebufn_x2)" in fault


# check_colbus.txt with its count one above and one below its three warnings, without its
# closing count, and with one of bus[1]'s two driver lines taken out.
@pytest.mark.parametrize("case, message", [
    ("check_count_high", "3 warnings against 4"),
    ("check_count_low", "3 warnings against 2"),
    ("check_no_count", "no single 'Found and reported N problems.' line"),
    ("check_one_driver", "lists 1 drivers"),
])
def test_check_garbled(case, message):
    with pytest.raises(BlockError, match=re.escape(message)):
        block.check_faults((CASES / f"{case}.txt").read_text(), TRISTATE)


def test_check_garbled_exits_2(colbus):
    netlist, _ = colbus
    got = netlist_cli(netlist, CASES / "check_count_high.txt")
    assert got.returncode == 2 and "3 warnings against 4" in got.stderr
