"""benches/capnet_coupling.py: the figures' arithmetic, the parser and its failures, and whole runs
on the sample extraction of capnet against the hand calculation of the kit's cap_cmim."""

import importlib.util
import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures as printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capnet_coupling"
BENCH = ROOT / "benches" / "capnet_coupling.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETLIST = CASES / "capnet.spice"

_spec = importlib.util.spec_from_file_location("capnet_coupling", BENCH)
cc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cc)

NAMES = cc.measure_names(7)

# The kit's cap_cmim: C = cap_carea w l + 40 aF/um x perimeter; cap_carea 1.5 fF/um2 at cap_typ,
# 1.1 times that at cap_wcs. One unit of capnet is 1.65 um x 1.65 um.
AREA_UM2 = 1.65 ** 2
PERIMETER_FF = 0.04 * 4 * 1.65
MIM_TYP_FF = 1.5 * AREA_UM2 + PERIMETER_FF        # 4.3478 fF
MIM_SLOW_FF = 1.1 * 1.5 * AREA_UM2 + PERIMETER_FF
# Wiring from each plate to T in capnet.spice (Cw1, Cw4, ... Cw18), and T to substrate (Cw20).
WIRING_FF = [0.20547, 0.21319, 0.21319, 0.21319, 0.21319, 0.21319, 0.20547]
T_SUBSTRATE_FF = 1.67176


def header(tmp_path, corner):
    """The case header of CORNER with the kit's path filled in from PDK_ROOT."""
    path = tmp_path / f"{corner}_header.spice"
    path.write_text((CASES / f"{corner}_header.spice").read_text().replace("$PDK_ROOT", PDK_ROOT))
    return path


def bench_env(tmp_path, netlist, head, corner="typ", vdd="1.2", **env):
    return {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(head),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": vdd, "SIGNOFF_CORNER": corner,
            "PDK_ROOT": PDK_ROOT, **env}


def run_bench(tmp_path, netlist, head, *args, **env):
    """benches/capnet_coupling.py as sign-off runs it, from the project's root."""
    return subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT,
                          env=bench_env(tmp_path, netlist, head, **env),
                          capture_output=True, text=True)


def good_log():
    return (CASES / "log_good.txt").read_text()


# --- the figures' arithmetic --------------------------------------------------------------

def largest_shift(couplings, weights):
    """Brute force: the largest |sum of d_k over the plates that fall| over every input vector."""
    unit = sum(couplings) / sum(weights)
    d = [(c - w * unit) / unit for c, w in zip(couplings, weights)]
    return max(abs(sum(d[k] for k in range(len(d)) if falls[k]))
               for falls in itertools.product((0, 1), repeat=len(d)))


@pytest.mark.parametrize("couplings, weights, sum_error, plate_error", [
    # Sum 7, unit 1: d = +0.03 -0.10 +0.02 +0.05; the worst plate is the one below its weight.
    ([1.03, 0.90, 1.02, 1.05, 1.0, 1.0, 1.0], [1] * 7, 0.10, 10.0),
    # Sum 4, unit 1: d = +0.3 -0.2 -0.1; P0 deviates most in units, P1 most in per cent (20 %).
    ([2.3, 0.8, 0.9], [2, 1, 1], 0.3, 20.0),
])
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_deviations_in_both_orders(couplings, weights, sum_error, plate_error, order):
    couplings, weights = couplings[::order], weights[::order]
    got = cc.figures(couplings, weights)
    assert got["unit_ff"] == pytest.approx(1.0)
    assert got["sum_error_units"] == pytest.approx(sum_error)
    assert got["sum_error_units"] == pytest.approx(largest_shift(couplings, weights))
    assert got["plate_error_pct"] == pytest.approx(plate_error)


@pytest.mark.parametrize("at", [0, 6])
def test_one_plate_at_two_units(at):
    # Seven plates of weight 1, one coupling 2 units: unit = 8/7, d = 2 - 8/7 = 6/7 against
    # -1/7 on each other plate, so the shift is (6/7) / (8/7) = 3/4 = 1 - 1/4 unit; that plate
    # is 2 x 7/8 - 1 = 75 % over.
    couplings = [1.0] * 7
    couplings[at] = 2.0
    got = cc.figures(couplings, [1] * 7)
    assert got["unit_ff"] == pytest.approx(8 / 7)
    assert got["sum_error_units"] == pytest.approx(0.75)
    assert got["sum_error_units"] == pytest.approx(largest_shift(couplings, [1] * 7))
    assert got["plate_error_pct"] == pytest.approx(75.0)


@pytest.mark.parametrize("couplings", [[1.0, 0.0, 1.0], [1.0, -0.2, 1.2], [1.0, float("nan"), 1.0]])
def test_a_coupling_that_is_not_positive_fails(couplings):
    with pytest.raises(cc.BenchError, match="P1 .*not positive"):
        cc.figures(couplings, [1, 1, 1])


def test_charges_of_the_wrong_sign_fail():
    values = cc.parse_results(good_log(), NAMES)
    assert cc.capacitances(values, 7, 1.2)[1] == pytest.approx(40.3007 / 1.2)
    with pytest.raises(cc.BenchError, match="P3 to T is -0.1 fF"):
        cc.capacitances({**values, "q_P3": -0.12e-15}, 7, 1.2)
    with pytest.raises(cc.BenchError, match="node capacitance of T"):
        cc.capacitances({**values, "q_T": 4e-14}, 7, 1.2)


def test_weights_are_the_shared_input_network():
    assert cc.WEIGHTS["capnet"]() == [1.0] * 7


@pytest.mark.parametrize("ports", [
    "P0 P1 P2 P3 P4 P5 T",                # one plate short
    "P0 P1 P2 P3 P4 P5 P6 P7 T",          # one plate over
    "P0 P1 P2 P3 P4 P5 P6",               # no T
    "P0 P1 P2 P3 P4 P5 P6 T VSS",         # a port the bench does not drive
    "P0 P1 P2 P3 P4 P5 P5 T",             # a port twice
])
def test_ports_that_do_not_match_the_weights_fail(ports):
    with pytest.raises(cc.BenchError, match="ports"):
        cc.check_ports("capnet", ports.split(), [1.0] * 7)


def test_ports_in_any_order_pass():
    cc.check_ports("capnet", "T P6 P5 P4 P3 P2 P1 P0".split(), [1.0] * 7)


# --- the parser -----------------------------------------------------------------------------

def test_good_log_parses():
    values = cc.parse_results(good_log(), NAMES)
    assert values["q_P0"] == pytest.approx(5.46418e-15) and values["points"] == 1698


def test_log_with_an_error_line_fails_though_every_value_is_there():
    with pytest.raises(cc.BenchError, match="Timestep too small"):
        cc.parse_results((CASES / "log_error.txt").read_text(), NAMES)


def test_log_with_a_missing_value_fails():
    with pytest.raises(cc.BenchError, match="no value for measure q_P3"):
        cc.parse_results((CASES / "log_missing_value.txt").read_text(), NAMES)


@pytest.mark.parametrize("good, bad, match", [
    ("capnet_coupling q_P2 5.47347E-15", "capnet_coupling q_P2 ", "garbled"),
    ("capnet_coupling q_P2 5.47347E-15", "capnet_coupling q_P2 5.47.347E-15", "not a number"),
    ("capnet_coupling q_P2 5.47347E-15", "capnet_coupling q_P2 nan", "q_P2 is nan"),
    ("capnet_coupling q_P2 5.47347E-15", "capnet_coupling q_P3 5.47347E-15", "q_P3 printed twice"),
    ("capnet_coupling end 1\n", "", "did not reach the end"),
    ("capnet_coupling points 1698", f"capnet_coupling points {cc.MAX_POINTS + 1}", "time points"),
])
def test_garbled_output_fails(good, bad, match):
    assert good in good_log()
    with pytest.raises(cc.BenchError, match=match):
        cc.parse_results(good_log().replace(good, bad), NAMES)


def test_points_at_the_limit_pass():
    cc.parse_results(good_log().replace("points 1698", f"points {cc.MAX_POINTS}"), NAMES)


# --- whole runs against the hand calculation -----------------------------------------------

def test_typ_run_against_hand_calculation(tmp_path):
    done = run_bench(tmp_path, NETLIST, header(tmp_path, "typ"))
    assert done.returncode == 0, done.stderr
    got = printed(done.stdout)
    assert set(got) == {f"P{k}_ff" for k in range(7)} | {
        "unit_ff", "node_ff", "sum_error_units", "plate_error_pct"}
    assert got["P0_ff"] == pytest.approx(4.5533, rel=0.005)
    assert got["P0_ff"] == pytest.approx(MIM_TYP_FF + WIRING_FF[0], rel=0.005)
    assert got["P3_ff"] == pytest.approx(4.3478 + 0.21319, rel=0.005)
    hand = [MIM_TYP_FF + w for w in WIRING_FF]
    for k in range(7):
        assert got[f"P{k}_ff"] == pytest.approx(hand[k], rel=0.005)
    couplings = [got[f"P{k}_ff"] for k in range(7)]
    assert got["node_ff"] == pytest.approx(sum(couplings) + T_SUBSTRATE_FF, rel=0.005)
    assert got["node_ff"] == pytest.approx(sum(hand) + T_SUBSTRATE_FF, rel=0.005)
    assert got["unit_ff"] == pytest.approx(sum(couplings) / 7, rel=1e-3)
    # Plates at the ends have 0.0077 fF less wiring to T than the five inner ones.
    unit = sum(hand) / 7
    want = sum(max(0.0, h - unit) for h in hand) / unit
    assert got["sum_error_units"] == pytest.approx(want, abs=5e-4)
    assert got["sum_error_units"] < 0.025


def test_slow_run_has_the_larger_mim(tmp_path):
    done = run_bench(tmp_path, NETLIST, header(tmp_path, "slow"), corner="slow", vdd="1.08")
    assert done.returncode == 0, done.stderr
    got = printed(done.stdout)
    assert got["P0_ff"] == pytest.approx(1.65 * 2.7225 + 0.264 + 0.20547, rel=0.005)
    assert got["P3_ff"] == pytest.approx(MIM_SLOW_FF + 0.21319, rel=0.005)
    assert got["node_ff"] == pytest.approx(7 * MIM_SLOW_FF + sum(WIRING_FF) + T_SUBSTRATE_FF,
                                           rel=0.005)
    assert "# capnet at slow" in done.stdout


def test_halving_the_time_step_changes_nothing(tmp_path):
    head = header(tmp_path, "typ")
    ports = cc.subckt_ports(NETLIST.read_text())
    runs = []
    for tmax in (cc.TMAX_PS, cc.TMAX_PS / 2):
        env = bench_env(tmp_path / f"t{tmax:g}", NETLIST, head)
        weights, couplings, node_ff = cc.run_cell("capnet", env, ports, tmax)
        runs.append((couplings, node_ff, cc.figures(couplings, weights)["sum_error_units"]))
    (c1, n1, s1), (c2, n2, s2) = runs
    for a, b in zip(c1, c2):
        assert a == pytest.approx(b, rel=5e-4)
    assert n1 == pytest.approx(n2, rel=5e-4)
    assert s1 == pytest.approx(s2, abs=1e-3)


def test_moved_unit_is_about_one_unit_off(tmp_path):
    # P0 has two MIMs, P1 none (its wiring alone): unit = 31.911 / 7 = 4.5587 fF and the
    # positive deviations sum to 4.3511 fF, 0.9545 units.
    done = run_bench(tmp_path, CASES / "capnet_moved_unit.spice", header(tmp_path, "typ"))
    assert done.returncode == 0, done.stderr
    got = printed(done.stdout)
    assert got["P0_ff"] == pytest.approx(2 * MIM_TYP_FF + WIRING_FF[0], rel=0.005)
    assert got["P1_ff"] == pytest.approx(WIRING_FF[1], rel=0.005)
    assert got["sum_error_units"] == pytest.approx(0.9545, abs=0.005)
    assert got["sum_error_units"] > 0.025 * 30
    log = [line for line in done.stdout.splitlines() if line.startswith("# furthest")]
    assert len(log) == 1 and "above its weight: P0 " in log[0] and "below: P1 " in log[0]


# --- the command's failures -----------------------------------------------------------------

@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"])
def test_unset_variable_fails(tmp_path, unset):
    done = run_bench(tmp_path, NETLIST, tmp_path / "h.spice", **{unset: ""})
    assert done.returncode == 2 and f"{unset} not set" in done.stderr
    assert done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "none.spice", header(tmp_path, "typ"))
    assert done.returncode == 2 and "none.spice" in done.stderr and done.stdout == ""


def test_missing_header_fails(tmp_path):
    done = run_bench(tmp_path, NETLIST, tmp_path / "nohead.spice")
    assert done.returncode == 2 and "nohead.spice" in done.stderr and done.stdout == ""


def test_no_capnet_subckt_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("capnet", "capnet2"))
    done = run_bench(tmp_path, netlist, header(tmp_path, "typ"))
    assert done.returncode == 1 and "no .subckt capnet" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1 and done.stdout == ""


def test_wrong_port_count_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt capnet P0 P1 P2 P3 P4 P5 P6 T",
                                                   ".subckt capnet P0 P1 P2 P3 P4 P5 T"))
    done = run_bench(tmp_path, netlist, header(tmp_path, "typ"))
    assert done.returncode == 1 and "missing P6" in done.stderr and done.stdout == ""


def test_ngspice_error_fails_the_command(tmp_path):
    # A model that no file defines: ngspice stops, and so must the bench.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("X6 T P6 cap_cmim", "X6 T P6 nomodel"))
    done = run_bench(tmp_path, netlist, header(tmp_path, "typ"))
    assert done.returncode == 1 and "capnet_coupling: capnet: ngspice" in done.stderr
    assert done.stdout == ""


def test_ngspice_missing_fails(tmp_path):
    done = run_bench(tmp_path, NETLIST, header(tmp_path, "typ"), PATH=str(tmp_path))
    assert done.returncode == 1 and "ngspice is not on PATH" in done.stderr


def test_missing_kit_fails(tmp_path):
    done = run_bench(tmp_path, NETLIST, header(tmp_path, "typ"), PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode == 1 and "nokit" in done.stderr


def test_unknown_cell_fails(tmp_path):
    done = run_bench(tmp_path, NETLIST, header(tmp_path, "typ"), "nocell")
    assert done.returncode == 2 and "cells: capnet" in done.stderr
