"""benches/vs_kit.py: the parser, the worst-of picks, the ratios, its failures, and two
simulations against a second calculation (ideal switch cells; the kit's cell beside itself)."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures as printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "vs_kit.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_SPICE = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

_spec = importlib.util.spec_from_file_location("vs_kit", BENCH)
vs_kit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vs_kit)

EBUFN = vs_kit.measure_names("ebufn_x2")


def good_log():
    return (CASES / "vs_kit_ebufn.txt").read_text()


def run_bench(tmp_path, netlist, header, *cells, **env):
    """benches/vs_kit.py as sign-off runs it, in tmp_path; returns the finished process."""
    full = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ",
            "PDK_ROOT": PDK_ROOT, **env}
    return subprocess.run([sys.executable, str(BENCH), *cells], cwd=ROOT, env=full,
                          capture_output=True, text=True)


# --- parser ----------------------------------------------------------------------------

def test_good_output_parses_to_the_hand_figures():
    values = vs_kit.parse_results(good_log(), EBUFN)
    result = vs_kit.figures("ebufn_x2", values, 1.2)
    (d_arc, d_ours), (_, e_ours) = result["ours"]
    (k_arc, d_kit), (_, e_kit) = result["kit"]
    assert d_arc.endswith("rise") and k_arc.endswith("fall")
    assert d_ours == pytest.approx(120e-12) and d_kit == pytest.approx(110e-12)
    assert e_ours == pytest.approx(36e-15) and e_kit == pytest.approx(30e-15)
    lines = vs_kit.report("ebufn_x2", result)
    assert "ebufn_x2_delay_ratio = 1.0909" in lines
    assert "ebufn_x2_energy_ratio = 1.2000" in lines


def test_failed_measure_fails():
    with pytest.raises(vs_kit.BenchError, match="kit_0_dfall"):
        vs_kit.parse_results((CASES / "vs_kit_failed_meas.txt").read_text(), EBUFN)


def test_missing_measure_fails():
    text = good_log().replace("vs_kit kit_0_q -2.5E-14\n", "")
    with pytest.raises(vs_kit.BenchError, match="no value for measure kit_0_q"):
        vs_kit.parse_results(text, EBUFN)


@pytest.mark.parametrize("bad, match", [
    ("vs_kit ours_0_drise 1.2E-10", "vs_kit ours_0_drise 1.2.E-10"),
    ("vs_kit ours_0_drise 1.2E-10", "vs_kit ours_0_drise nan"),
    ("vs_kit ours_0_drise 1.2E-10", "vs_kit ours_0_drise 1.2E-10 ps"),
    ("vs_kit ours_0_dfall 1E-10", "vs_kit ours_0_drise 1E-10"),
])
def test_garbled_value_fails(bad, match):
    with pytest.raises(vs_kit.BenchError):
        vs_kit.parse_results(good_log().replace(bad, match), EBUFN)


def test_empty_or_truncated_output_fails():
    with pytest.raises(vs_kit.BenchError, match="did not reach the end"):
        vs_kit.parse_results("", EBUFN)
    with pytest.raises(vs_kit.BenchError, match="did not reach the end"):
        vs_kit.parse_results(good_log().replace("vs_kit end 1\n", ""), EBUFN)


def test_ngspice_error_fails_even_with_every_value():
    text = good_log() + "doAnalyses: TRAN:  Timestep too small; time = 4.05e-09\n"
    with pytest.raises(vs_kit.BenchError, match="Timestep too small"):
        vs_kit.parse_results(text, EBUFN)


def test_time_points_just_past_the_limit_fail():
    at = good_log().replace("vs_kit points 4074", f"vs_kit points {vs_kit.MAX_POINTS}")
    vs_kit.parse_results(at, EBUFN)
    past = good_log().replace("vs_kit points 4074", f"vs_kit points {vs_kit.MAX_POINTS + 1}")
    with pytest.raises(vs_kit.BenchError, match="time points"):
        vs_kit.parse_results(past, EBUFN)


# --- worst-of picks and ratios -----------------------------------------------------------

@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_worst_picks_the_greatest_in_either_order(values, key):
    assert vs_kit.worst(values) == (key, 2.0)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": 0.0}, {"a": -1.0}, {"a": float("nan")}])
def test_worst_of_nothing_or_a_non_positive_figure_fails(values):
    with pytest.raises(vs_kit.BenchError):
        vs_kit.worst(values)


@pytest.mark.parametrize("rise, fall, edge", [("1.3E-10", "1E-10", "rise"), ("1E-10", "1.3E-10", "fall")])
def test_worst_edge_in_either_order(rise, fall, edge):
    text = good_log().replace("ours_0_drise 1.2E-10", f"ours_0_drise {rise}")
    text = text.replace("ours_0_dfall 1E-10", f"ours_0_dfall {fall}")
    (arc, delay), _ = vs_kit.figures("ebufn_x2", vs_kit.parse_results(text, EBUFN), 1.2)["ours"]
    assert arc.endswith(edge) and delay == pytest.approx(1.3e-10)


def test_ratio_arithmetic():
    assert vs_kit.ratio(3.0, 2.0) == 1.5
    assert vs_kit.ratio(2.0, 3.0) == pytest.approx(2 / 3)
    with pytest.raises(vs_kit.BenchError):
        vs_kit.ratio(1.0, 0.0)


@pytest.mark.parametrize("name, value", [("ours_0_hi", "1.07"), ("kit_0_lo0", "0.13"),
                                          ("ours_0_lo1", "0.6")])
def test_output_not_at_its_rail_fails(name, value):
    # At 1.2 V a rail is within 0.12 V: 1.07 V is no high, 0.13 V no low.
    text = "\n".join(f"vs_kit {name} {value}" if line.startswith(f"vs_kit {name} ") else line
                     for line in good_log().splitlines())
    with pytest.raises(vs_kit.BenchError, match="not (high|low)"):
        vs_kit.figures("ebufn_x2", vs_kit.parse_results(text, EBUFN), 1.2)


# --- the deck's inputs --------------------------------------------------------------------

def test_ports_that_the_arcs_do_not_drive_fail():
    with pytest.raises(vs_kit.BenchError, match="no port Z"):
        vs_kit.input_pins("ebufn_x2", ["A", "TE_B", "Y", "VDD", "VSS"])
    with pytest.raises(vs_kit.BenchError, match="inputs A TE_B EN"):
        vs_kit.input_pins("ebufn_x2", ["A", "TE_B", "EN", "Z", "VDD", "VSS"])
    assert vs_kit.input_pins("ebufn_x2", ["Z", "A", "TE_B", "VDD", "VSS"]) == ["A", "TE_B"]


def test_ramp_is_the_stated_slew():
    # A straight 0-100 % ramp of SLEW_PS / 0.6: its 20-80 % part lasts SLEW_PS.
    points = [float(w) for w in vs_kit.pwl("A", vs_kit.levels_by_phase("ebufn_x2"), 1.2).split()]
    t, v = points[0::2], points[1::2]
    rise = [(t[i], t[i + 1]) for i in range(len(v) - 1) if v[i] == 0 and v[i + 1] == 1.2][0]
    assert (rise[1] - rise[0]) * 0.6 == pytest.approx(vs_kit.SLEW_PS * 1e-12)


def test_spiceinit_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(vs_kit.BenchError, match="nokit"):
        vs_kit.spiceinit(str(tmp_path / "nokit"))


# --- the command --------------------------------------------------------------------------

def test_missing_environment_fails(tmp_path):
    done = run_bench(tmp_path, CASES / "vs_kit_switch_cells.spice", tmp_path / "h.spice",
                     SIGNOFF_HEADER="")
    assert done.returncode == 2 and "SIGNOFF_HEADER not set" in done.stderr


def test_missing_netlist_file_fails(tmp_path):
    (tmp_path / "h.spice").write_text(".param vdd=1.2\n")
    done = run_bench(tmp_path, tmp_path / "none.spice", tmp_path / "h.spice")
    assert done.returncode == 2 and "none.spice" in done.stderr


def test_missing_cell_fails_clearly_and_prints_no_figure(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "vs_kit_switch_cells.spice").read_text()
    netlist.write_text(text[:text.index(".subckt ebufn_x2")])
    (tmp_path / "h.spice").write_text(".param vdd=1.2 r_up_ours=4k r_dn_ours=2k r_kit=2k\n")
    done = run_bench(tmp_path, netlist, tmp_path / "h.spice", "ebufn_x2")
    assert done.returncode == 1
    assert "no .subckt ebufn_x2" in done.stderr and "ebufn_x2_delay_ratio" not in done.stdout


def test_unknown_pair_fails(tmp_path):
    done = run_bench(tmp_path, CASES / "vs_kit_switch_cells.spice", tmp_path / "h.spice", "nokit_x1")
    assert done.returncode == 2 and "no pair for nokit_x1" in done.stderr


def test_ngspice_missing_fails(tmp_path):
    (tmp_path / "h.spice").write_text(".param vdd=1.2 r_up_ours=4k r_dn_ours=2k r_kit=2k\n")
    done = run_bench(tmp_path, CASES / "vs_kit_switch_cells.spice", tmp_path / "h.spice",
                     "ebufn_x2", PATH=str(tmp_path))
    assert done.returncode == 1 and "ngspice is not on PATH" in done.stderr


def test_ngspice_error_fails_the_command(tmp_path):
    # A model name that no file defines: ngspice stops, and so must the bench.
    (tmp_path / "h.spice").write_text(".param vdd=1.2 r_up_ours=4k r_dn_ours=2k r_kit=2k\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "vs_kit_switch_cells.spice").read_text()
                       .replace("sup VDD Z d VSS up_kit", "sup VDD Z d VSS nomodel"))
    done = run_bench(tmp_path, netlist, tmp_path / "h.spice", "ebufn_x2")
    assert done.returncode == 1 and "vs_kit: ebufn_x2: ngspice" in done.stderr
    assert "ebufn_x2_delay_ratio" not in done.stdout


# --- second calculations ------------------------------------------------------------------

@pytest.mark.parametrize("r_up, r_dn, edge", [("4k", "2k", "rise"), ("2k", "4k", "fall")])
def test_ideal_switch_cells_against_hand_calculation(tmp_path, r_up, r_dn, edge):
    # Ours switches its output through 4 kOhm on one edge and 2 kOhm on the other, the kit's
    # through 2 kOhm: worst delays ln2 x 4k x 10 fF and ln2 x 2k x 10 fF, ratio 2. Energy
    # from VDD over a cycle: (10 + 5) fF x 1.2^2 = 21.6 fJ against 10 fF x 1.2^2 = 14.4 fJ.
    header = tmp_path / "h.spice"
    header.write_text(f".param vdd=1.2 r_up_ours={r_up} r_dn_ours={r_dn} r_kit=2k\n.temp 25\n")
    done = run_bench(tmp_path, CASES / "vs_kit_switch_cells.spice", header)
    assert done.returncode == 0, done.stderr
    got = printed(done.stdout)
    for cell, kit in vs_kit.PAIRS.items():
        assert got[f"{cell}_delay_ps"] == pytest.approx(math.log(2) * 4e3 * 10e-15 * 1e12, rel=0.02)
        assert got[f"{kit}_delay_ps"] == pytest.approx(math.log(2) * 2e3 * 10e-15 * 1e12, rel=0.02)
        assert got[f"{cell}_energy_fj"] == pytest.approx(21.6, rel=0.02)
        assert got[f"{kit}_energy_fj"] == pytest.approx(14.4, rel=0.02)
        assert got[f"{cell}_delay_ratio"] == pytest.approx(2.0, rel=0.02)
        assert got[f"{cell}_energy_ratio"] == pytest.approx(1.5, rel=0.02)
        assert f"# {cell}: worst delay" in done.stdout
    worst_lines = [l for l in done.stdout.splitlines() if l.startswith("# mux2_x1:")]
    assert worst_lines[0].split(";")[0].endswith(edge)


def kit_subckt(name):
    """The kit's schematic subcircuit NAME from sg13g2_stdcell.spice."""
    lines, inside = [], False
    for line in KIT_SPICE.read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
            if line.startswith(".ends"):
                return lines
    raise AssertionError(f"no {name} in {KIT_SPICE}")


def test_kit_cell_beside_itself_gives_ratio_one(tmp_path):
    # The kit's sg13g2_ebufn_2 schematic, once under its name and once as ebufn_x2 with its
    # ports in our order: both ratios are 1 and the delay is a real gate's.
    body = kit_subckt("sg13g2_ebufn_2")
    ours = [".subckt ebufn_x2 A TE_B Z VDD VSS", *body[1:]]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(body + ours) + "\n")
    header = tmp_path / "h.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    done = run_bench(tmp_path, netlist, header, "ebufn_x2")
    assert done.returncode == 0, done.stderr
    got = printed(done.stdout)
    assert got["ebufn_x2_delay_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert got["ebufn_x2_energy_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert 20 < got["ebufn_x2_delay_ps"] < 500
    # More than the load's 14.4 fJ, less than four times it.
    assert 14.4 < got["ebufn_x2_energy_fj"] < 4 * 14.4
