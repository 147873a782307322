"""benches/capcount.py: cap_cmim merged by net pair and drawn units, on the extracted capnet,
made-up cases counted by hand, and missing or garbled netlists, which must fail."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures as printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capcount"
BENCH = ROOT / "benches" / "capcount.py"

_spec = importlib.util.spec_from_file_location("capcount", BENCH)
capcount = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(capcount)


def run_bench(tmp_path, netlist, *cells, **env):
    """benches/capcount.py as sign-off runs it (no corner variables); the finished process."""
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ"})
    if netlist is not None:
        full["SIGNOFF_NETLIST"] = str(netlist)
    full.update(env)
    return subprocess.run([sys.executable, str(BENCH), *cells], cwd=ROOT, env=full,
                          capture_output=True, text=True)


def notes(stdout):
    return [line for line in stdout.splitlines() if line.startswith("# ")]


def counted(tmp_path, case, *cells):
    done = run_bench(tmp_path, CASES / case, *cells)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    return printed(done.stdout), notes(done.stdout)


# --- counts ----------------------------------------------------------------------------

def test_extracted_capnet_is_seven_devices_of_one_unit_and_no_locked_figure(tmp_path):
    figures, lines = counted(tmp_path, "capnet.spice")
    assert figures == {"capnet_devices": 7, "capnet_units": 7}
    assert lines == [f"# capnet: T-P{k} 1 device, 1 unit, 2.7225 um2" for k in range(7)]


def test_parallel_units_in_either_orientation_are_one_device(tmp_path):
    figures, lines = counted(tmp_path, "parallel.spice")
    assert figures == {"capnet_devices": 1, "capnet_units": 3}
    assert lines == ["# capnet: T-P0 1 device, 3 units, 8.1675 um2 (1 unit drawn P0-T)"]


def test_multiplier_counts_as_units(tmp_path):
    figures, lines = counted(tmp_path, "parallel_m2.spice")
    assert figures == {"capnet_devices": 1, "capnet_units": 4}
    assert lines == ["# capnet: T-P0 1 device, 4 units, 10.8900 um2 (1 unit drawn P0-T)"]


def test_other_nets_devices_and_shorted_cap(tmp_path):
    figures, lines = counted(tmp_path, "other_nets.spice")
    assert figures == {"capnet_devices": 2, "capnet_units": 2}
    assert lines == [
        "# capnet: P1-P2 1 device, 1 unit, 1.2996 um2",
        "# capnet: T-P0 1 device, 1 unit, 2.7225 um2",
        "# capnet: X5 cap_cmim with both plates on T: not a connection, "
        "counted in neither devices nor units",
    ]


def test_unequal_pairs_give_the_same_count_in_either_order(tmp_path):
    ab = counted(tmp_path, "order_ab.spice")
    ba = counted(tmp_path, "order_ba.spice")
    assert ab == ba
    figures, lines = ab
    assert figures == {"capnet_devices": 2, "capnet_units": 5}
    # B is drawn once each way: the tie names it by the lesser orientation, P1-T.
    assert lines == ["# capnet: P1-T 1 device, 2 units, 5.4450 um2 (1 unit drawn T-P1)",
                     "# capnet: T-P0 1 device, 3 units, 8.1675 um2 (1 unit drawn P0-T)"]


def test_cnt73_prints_the_locked_figures(tmp_path):
    figures, lines = counted(tmp_path, "cnt73.spice")
    assert figures == {"cnt73_devices": 5, "cnt73_units": 8, "devices": 5, "units": 8}
    assert [line.split(" 1 device")[0] for line in lines] == [
        "# cnt73: I1-X0", "# cnt73: I1-X1", "# cnt73: I1-X2", "# cnt73: I2-Q4", "# cnt73: I2-R"]


def test_default_counts_both_cells_when_both_are_present(tmp_path):
    netlist = tmp_path / "both.spice"
    netlist.write_text((CASES / "capnet.spice").read_text() + (CASES / "cnt73.spice").read_text())
    figures, _ = counted(tmp_path, netlist)
    assert figures == {"capnet_devices": 7, "capnet_units": 7, "cnt73_devices": 5,
                       "cnt73_units": 8, "devices": 5, "units": 8}


def test_cell_named_on_the_command_line_only(tmp_path):
    netlist = tmp_path / "both.spice"
    netlist.write_text((CASES / "capnet.spice").read_text() + (CASES / "cnt73.spice").read_text())
    figures, lines = counted(tmp_path, netlist, "capnet")
    assert figures == {"capnet_devices": 7, "capnet_units": 7}
    assert all(line.startswith("# capnet: ") for line in lines)


@pytest.mark.parametrize("word", ["1.65u", "1.65e-6", "1650n", "1.65U", "1.65um"])
def test_lengths_in_any_spice_notation(tmp_path, word):
    """w and l are read as dev.py reads lengths: each notation gives 2.7225 um2."""
    netlist = tmp_path / "notation.spice"
    netlist.write_text(f".subckt capnet P0 T\nX0 T P0 cap_cmim l=1.65u w={word}\n.ends capnet\n")
    figures, lines = counted(tmp_path, netlist, "capnet")
    assert figures == {"capnet_devices": 1, "capnet_units": 1}
    assert "2.7225 um2" in lines[0]


@pytest.mark.parametrize("word", ["abc", "u1", "1.6.5u", "1,65u"])
def test_garbled_lengths_fail(tmp_path, word):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt capnet P0 T\nX0 T P0 cap_cmim l=1.65u w={word}\n.ends capnet\n")
    failed(run_bench(tmp_path, netlist), f"w={word} is not a number")


@pytest.mark.parametrize("m, units", [("1", 1), ("3", 3), ("2.0", 2)])
def test_least_and_whole_multipliers_pass(m, units):
    words = f"X0 T P0 cap_cmim w=1u l=2u m={m}".split()
    assert capcount.cap_instance(1, words) == ("X0", "T", "P0", units, pytest.approx(2.0 * units))


# --- failures --------------------------------------------------------------------------

def failed(done, reason):
    assert done.returncode != 0
    errors = done.stderr.strip().splitlines()
    assert len(errors) == 1, done.stderr
    assert reason in errors[0], errors[0]
    assert "devices" not in printed(done.stdout)


def test_unset_netlist_fails(tmp_path):
    failed(run_bench(tmp_path, None), "SIGNOFF_NETLIST not set")


def test_missing_netlist_file_fails(tmp_path):
    failed(run_bench(tmp_path, tmp_path / "none.spice"), "none.spice")


@pytest.mark.parametrize("case, reason", [
    ("bad_no_w.spice", "line 4 (X1): cap_cmim without w="),
    ("bad_w_abc.spice", "line 4 (X1): w=abc is not a number"),
    ("bad_one_net.spice", "line 4 (X1): cap_cmim takes two nets, found 1"),
    ("bad_m0.spice", "line 4 (X1): m=0 is not a positive integer"),
    ("bad_unterminated.spice", ".subckt capnet (line 2) has no .ends"),
    ("no_cap.spice", "no cap_cmim in capnet"),
])
def test_garbled_netlist_fails(tmp_path, case, reason):
    failed(run_bench(tmp_path, CASES / case), reason)


@pytest.mark.parametrize("line, reason", [
    ("X1 T P1 cap_cmim l=1.65u w=1.65u m=1.5", "m=1.5 is not a positive integer"),
    ("X1 T P1 cap_cmim l=1.65u w=1.65u m=-1", "m=-1 is not a positive integer"),
    ("X1 T P1 cap_cmim l=0 w=1.65u", "l=0 is not positive"),
    ("X1 T P1 P0 cap_cmim l=1.65u w=1.65u", "takes two nets, found 3"),
    ("X1 T P1 cap_cmim l 1.65u w=1.65u", "stray word 'l'"),
    ("C1 T P1 cap_cmim l=1.65u w=1.65u", "not an X instance"),
])
def test_other_garbled_cap_lines_fail(tmp_path, line, reason):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt capnet P0 P1 T\nX0 T P0 cap_cmim l=1.65u w=1.65u\n"
                       f"{line}\n.ends capnet\n")
    failed(run_bench(tmp_path, netlist), reason)


def test_cell_not_in_the_netlist_fails_and_the_other_still_prints(tmp_path):
    done = run_bench(tmp_path, CASES / "capnet.spice", "capnet", "cnt73")
    assert done.returncode != 0
    assert done.stderr.strip() == f"capcount: cnt73: no .subckt cnt73 in {CASES / 'capnet.spice'}"
    assert printed(done.stdout) == {"capnet_devices": 7, "capnet_units": 7}


def test_no_default_cell_in_the_netlist_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text(".subckt nokit_cap A B\nX0 A B cap_cmim l=1u w=1u\n.ends nokit_cap\n")
    failed(run_bench(tmp_path, netlist), "none of capnet, cnt73 in")


def test_only_shorted_caps_fail(tmp_path):
    netlist = tmp_path / "shorted.spice"
    netlist.write_text(".subckt capnet T\nX0 T T cap_cmim l=1u w=1u\n.ends capnet\n")
    failed(run_bench(tmp_path, netlist), "only 1 cap_cmim with both plates on one net in capnet")


def test_cell_defined_twice_fails(tmp_path):
    netlist = tmp_path / "twice.spice"
    text = (CASES / "capnet.spice").read_text()
    netlist.write_text(text + text)
    failed(run_bench(tmp_path, netlist), ".subckt capnet is defined 2 times")


@pytest.mark.parametrize("text, reason", [
    (".subckt capnet P0 T\n.subckt cnt73 A\n.ends cnt73\n.ends capnet\n",
     "line 2: .subckt cnt73 inside .subckt capnet"),
    (".subckt capnet P0 T\nX0 T P0 cap_cmim l=1u w=1u\n.ends cnt73\n",
     "line 3: .ends cnt73 closes .subckt capnet"),
    ("+ T P0 cap_cmim l=1u w=1u\n.subckt capnet P0 T\n.ends capnet\n",
     "line 1: a '+' continuation with nothing before it"),
])
def test_garbled_subckt_structure_fails(tmp_path, text, reason):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    failed(run_bench(tmp_path, netlist), reason)
