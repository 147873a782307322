"""benches/kitmap73.py: the readers of Yosys's stat and netlist, of OpenSTA's path and of the
testbench's count, the pick of the least area, runs that must fail (a script that maps
nothing, an ABC error, a Liberty Yosys cannot read, a mapping that is not a counter), and one
real run of the first script against the figure of the locked row, 168.6 um2."""

import importlib.util
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures as printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitmap73"
BENCH = ROOT / "benches" / "kitmap73.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"

_spec = importlib.util.spec_from_file_location("kitmap73", BENCH)
kitmap73 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kitmap73)

PLAN_AREA_UM2 = 168.6   # the first script's figure that the locked row cnt73_area took


def run_bench(tmp_path, *args, **env):
    """benches/kitmap73.py as sign-off runs it, its run folder under tmp_path."""
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": PDK_ROOT, **env})
    return subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT, env=full,
                          capture_output=True, text=True)


def failed_once(done, *words):
    """The bench exited 1 with one line on stderr holding WORDS, and printed no figure."""
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    for word in words:
        assert word in lines[0], lines[0]
    assert printed(done.stdout) == {}


def mapping(number, area):
    return kitmap73.Mapping(number, f"script {number}", area, 10, Counter(), Path("x.v"))


# --- stat and netlist ------------------------------------------------------------------

def test_stat_of_the_first_script_reads_area_and_cells():
    assert kitmap73.parse_stat((CASES / "stat_amap.txt").read_text()) == (168.6258, 14)


def test_stat_of_older_yosys_reads_too():
    text = "   Number of cells:                 3\n   Chip area for module '\\popcount73': 12.5\n"
    assert kitmap73.parse_stat(text) == (12.5, 3)


STAT = (CASES / "stat_amap.txt").read_text()
AREA_LINE = "   Chip area for module '\\popcount73': 168.625800"


@pytest.mark.parametrize("text, says", [
    (STAT.replace(AREA_LINE, ""), "0 'Chip area' lines"),
    (STAT + AREA_LINE + "\n", "2 'Chip area' lines"),
    (STAT.replace("168.625800", "168,6258"), "not a number"),
    (STAT.replace("168.625800", "nan"), "not a positive area"),
    (STAT.replace("168.625800", "0.0"), "not a positive area"),
    (STAT.replace("14  168.626 cells", ""), "0 cell-count lines"),
    (STAT.replace("14  168.626 cells", "0  0.0 cells"), "no cell"),
    ((CASES / "stat_strash_lut.txt").read_text(), "cell type $lut"),
    ("", "0 'Chip area' lines"),
])
def test_garbled_stat_fails(text, says):
    with pytest.raises(kitmap73.BenchError, match=says.replace("$", r"\$")):
        kitmap73.parse_stat(text)


def test_netlist_of_the_first_script_counts_its_cells():
    types = kitmap73.parse_netlist((CASES / "popcount73_amap.v").read_text())
    assert types == Counter({"sg13g2_xor2_1": 7, "sg13g2_a22oi_1": 3, "sg13g2_a21o_1": 1,
                             "sg13g2_inv_1": 1, "sg13g2_nor2_1": 1, "sg13g2_o21ai_1": 1})


def test_netlist_without_the_module_or_a_cell_fails():
    text = (CASES / "popcount73_amap.v").read_text()
    with pytest.raises(kitmap73.BenchError, match="no module popcount73"):
        kitmap73.parse_netlist(text.replace("module popcount73(", "module other("))
    with pytest.raises(kitmap73.BenchError, match="no cell instance"):
        kitmap73.parse_netlist("module popcount73(X0, Y0);\n  assign Y0 = X0;\nendmodule\n")


# --- the least area --------------------------------------------------------------------

def test_least_area_in_both_orders():
    small, large = mapping(1, 168.6258), mapping(2, 199.584)
    assert kitmap73.least([small, large]) is small
    assert kitmap73.least([large, small]) is small


def test_least_area_on_a_tie_is_the_first_listed():
    first, second = mapping(1, 170.0), mapping(2, 170.0)
    assert kitmap73.least([second, first]) is first


def test_least_of_nothing_fails():
    with pytest.raises(kitmap73.BenchError, match="no script mapped"):
        kitmap73.least([])


# --- OpenSTA's path --------------------------------------------------------------------

STA = (CASES / "sta_amap.txt").read_text()


def test_sta_of_the_first_script_reads_the_worst_path():
    assert kitmap73.parse_sta(STA) == (0.9681, "X1", "Y1")


@pytest.mark.parametrize("text, says", [
    (STA.replace("             0.9681   data arrival time\n", ""), "0 arrival times"),
    (STA + STA.split(" distance 1um\n")[1], "2 input startpoints"),
    (STA.replace("0.9681   data arrival", "0.9x81   data arrival"), "not a number"),
    (STA.replace("0.9681   data arrival", "-0.9681   data arrival"), "not a positive delay"),
    (STA.replace(" time 1ns", " time 1ps"), "time unit 1ps"),
    (STA.replace(" time 1ns\n", ""), "not reported"),
    (STA.replace("X1 (input port)", "_11_/A (internal pin)"), "0 input startpoints"),
    ("Error: popcount73_mapped.v line 3, syntax error\n" + STA, "syntax error"),
    ("", "not reported"),
])
def test_garbled_sta_fails(text, says):
    with pytest.raises(kitmap73.BenchError, match=says):
        kitmap73.parse_sta(text)


# --- the count of ones -----------------------------------------------------------------

GOOD_SIM = "popcount73_tb checked 128\npopcount73_tb wrong 0\n"


def test_sim_with_every_vector_right_passes():
    kitmap73.parse_sim(GOOD_SIM)


@pytest.mark.parametrize("text, says", [
    ("popcount73_tb mismatch X6..X0=0000001 Y2Y1Y0=010 ones=1\n"
     "popcount73_tb checked 128\npopcount73_tb wrong 1\n", "1 of 128 vectors wrong"),
    ("popcount73_tb checked 127\npopcount73_tb wrong 0\n", "127 vectors checked"),
    ("popcount73_tb checked 128\n", "one 'checked' and one 'wrong'"),
    (GOOD_SIM + GOOD_SIM, "one 'checked' and one 'wrong'"),
    ("", "one 'checked' and one 'wrong'"),
])
def test_sim_wrong_or_garbled_fails(text, says):
    with pytest.raises(kitmap73.BenchError, match=says):
        kitmap73.parse_sim(text)


def kit_models():
    return [KIT / m for m in kitmap73.KIT_MODELS]


def test_the_first_script_netlist_simulates_right(tmp_path):
    kitmap73.simulate(tmp_path, CASES / "popcount73_amap.v", kit_models())


def test_a_netlist_with_y0_and_y1_swapped_is_no_counter(tmp_path):
    # Y0 and Y1 differ where the count is 1, 2, 5 or 6: 7 + 21 + 21 + 7 = 56 vectors.
    with pytest.raises(kitmap73.BenchError, match="not a \\(7,3\\) counter: 56 of 128"):
        kitmap73.simulate(tmp_path, CASES / "popcount73_y0_y1_swapped.v", kit_models())


# --- runs that must fail ---------------------------------------------------------------

def test_a_script_that_maps_nothing_fails(tmp_path):
    failed_once(run_bench(tmp_path, "--script", "strash"), "script 1 (strash)", "$lut")


def test_one_failing_script_among_good_ones_fails_the_bench(tmp_path):
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0], "--script", "strash; dch")
    failed_once(done, "script 2 (strash; dch)")


def test_an_abc_error_fails(tmp_path):
    failed_once(run_bench(tmp_path, "--script", "strash; no_such_command"), "yosys exited 1")


def test_a_liberty_yosys_cannot_read_fails(tmp_path):
    kit_lib = (KIT / kitmap73.KIT_LIBERTY).read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(kit_lib[:len(kit_lib) // 2])   # cut in the middle of a cell
    done = run_bench(tmp_path, "--liberty", str(garbled), "--script", kitmap73.SCRIPTS[0])
    failed_once(done, "Yosys cannot read the Liberty", "garbled.lib")


def test_a_missing_liberty_fails(tmp_path):
    failed_once(run_bench(tmp_path, "--liberty", str(tmp_path / "nokit.lib")), "no Liberty")


def test_no_run_folder_is_a_usage_error(tmp_path):
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=full,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


# --- one real run ----------------------------------------------------------------------

def test_first_script_maps_to_the_locked_figure(tmp_path):
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0])
    assert done.returncode == 0 and done.stderr == "", done.stderr
    figures = printed(done.stdout)
    print(f"kitmap73, first script: area_um2 = {figures['area_um2']}, cells = "
          f"{figures['cells']:.0f}, delay_ns = {figures['delay_ns']}")
    assert set(figures) == {"area_um2", "cells", "delay_ns"}
    assert abs(figures["area_um2"] - PLAN_AREA_UM2) <= 1.0
    assert figures["cells"] >= 1 and figures["delay_ns"] > 0
    notes = [line for line in done.stdout.splitlines() if line.startswith("# ")]
    assert notes[0].startswith(f"# script 1 [{kitmap73.SCRIPTS[0]}]: ")
    assert any(line.startswith("# chosen: script 1 ") for line in notes)
    assert any(line.startswith("# worst path: X") and " -> Y" in line for line in notes)
