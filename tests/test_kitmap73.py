"""benches/kitmap73.py: the readers of Yosys's stat and netlist, of OpenSTA's path and of the
testbench's count, the pick of the least area, runs that must fail (a script that maps
nothing, an ABC error, a Liberty Yosys cannot read, a mapping that is not a counter); the
transistor-level run's deck writer, waves reader and crossing picker, and its failures (a
mapped cell missing from the netlist, garbled waves, an ngspice error); and one real run of
the first script at typ on the kit's cells as `signoff extract` writes them, against the
figure of the locked row, 168.6 um2, and OpenSTA's delay."""

import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures as printed
from ratioweight.benchio import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitmap73"
BENCH = ROOT / "benches" / "kitmap73.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_PORTS = CASES / "kit_ports.spice"   # the six kit cells' .subckt lines, no devices

_spec = importlib.util.spec_from_file_location("kitmap73", BENCH)
kitmap73 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kitmap73)

PLAN_AREA_UM2 = 168.6   # the first script's figure that the locked row cnt73_area took


def typ_header(folder: Path) -> Path:
    """A typ header as sign-off's: the kit's tt MOS models, 25 C, vdd = 1.2 V."""
    header = folder / "header.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    return header


def run_bench(tmp_path, *args, **env):
    """benches/kitmap73.py as sign-off runs it at typ, its run folder under tmp_path; the
    netlist defaults to the kit cells' ports alone (enough for runs that fail first)."""
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update({"SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": PDK_ROOT,
                 "SIGNOFF_NETLIST": str(KIT_PORTS), "SIGNOFF_HEADER": str(typ_header(tmp_path)),
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ", **env})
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


def test_no_netlist_is_a_usage_error(tmp_path):
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0], SIGNOFF_NETLIST="")
    assert done.returncode == 2 and "SIGNOFF_NETLIST not set" in done.stderr
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0],
                     SIGNOFF_NETLIST=str(tmp_path / "nokit.spice"))
    assert done.returncode == 2 and "nokit.spice" in done.stderr


# --- the transistor-level deck -----------------------------------------------------------

MAPPED = (CASES / "popcount73_amap.v").read_text()


def kit_ports():
    return subckt_ports(KIT_PORTS.read_text())


def amap_deck(ports=None):
    return kitmap73.deck(kitmap73.read_instances(MAPPED), ports or kit_ports(), "h.spice",
                         "cells.spice", 1.2, kitmap73.gray_sequence())


def test_the_bench_cell_list_is_the_mapping_cells():
    config = tomllib.loads((ROOT / "signoff" / "ratioweight.toml").read_text())
    bench = [b for b in config["bench"] if b["name"] == "kitmap73"]
    assert len(bench) == 1 and "no_corners" not in bench[0]
    assert sorted(bench[0]["cell"]) == sorted(kitmap73.parse_netlist(MAPPED))


def test_gray_sequence_steps_one_input_through_every_vector_and_back():
    sequence = kitmap73.gray_sequence()
    assert len(sequence) == kitmap73.VECTORS + 1
    assert sequence[0] == sequence[-1] == 0
    assert sorted(sequence[:-1]) == list(range(kitmap73.VECTORS))
    changes = [a ^ b for a, b in zip(sequence, sequence[1:])]
    assert all(bin(c).count("1") == 1 for c in changes)
    for k in range(7):
        rises = sum(1 for a, b in zip(sequence, sequence[1:]) if (b & ~a) >> k & 1)
        falls = sum(1 for a, b in zip(sequence, sequence[1:]) if (a & ~b) >> k & 1)
        assert rises == falls == max(2 ** (5 - k), 1)   # X0 32 times, X5 and X6 once


def test_instances_read_with_their_pins():
    found = kitmap73.read_instances(MAPPED)
    assert len(found) == 14
    assert found[0] == kitmap73.Instance("sg13g2_xor2_1", "_11_",
                                         {"A": "X0", "B": "X1", "X": "_00_"})
    assert Counter(i.cell for i in found) == kitmap73.parse_netlist(MAPPED)


@pytest.mark.parametrize("old, new, says", [
    ("  sg13g2_xor2_1 _23_ (", "  assign Y0 = X2;\n  sg13g2_xor2_1 _23_ (", "assign Y0"),
    (".A(X0),", "X0,", "cannot read the pin"),
    (".A(X0),", ".A(1'h0),", "cannot read the pin"),
    (".A(X0),", ".A(vdd),", "keeps for a supply"),
    (".A(X0),", ".A(X0),\n    .A(X0),", "pin A twice"),
    ("  input X6;", "  input X7;", "ports"),
    ("module popcount73(", "module other(", "no module popcount73"),
])
def test_a_netlist_the_deck_cannot_hold_fails(old, new, says):
    assert old in MAPPED
    with pytest.raises(kitmap73.BenchError, match=says):
        kitmap73.read_instances(MAPPED.replace(old, new, 1))


def test_deck_matches_ports_by_name():
    lines = amap_deck().splitlines()
    # .subckt sg13g2_xor2_1 X A B VDD VSS; .subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
    assert "x_11_ _00_ X0 X1 vdd 0 sg13g2_xor2_1" in lines
    assert "x_16_ _05_ X4 _03_ X2 _04_ vdd 0 sg13g2_a22oi_1" in lines
    assert "x_22_ Y2 _05_ _09_ _10_ vdd 0 sg13g2_o21ai_1" in lines
    assert sum(1 for line in lines if line.startswith("x")) == 14
    assert ".include h.spice" in lines and ".include cells.spice" in lines
    assert "vdd vdd 0 1.2" in lines and "set num_threads=1" in lines


def test_deck_loads_every_output():
    lines = amap_deck().splitlines()
    loads = [line for line in lines if line.startswith("cload")]
    assert loads == ["cload_y0 Y0 0 2f", "cload_y1 Y1 0 2f", "cload_y2 Y2 0 2f"]


def test_deck_sources_ramp_at_each_edge_that_changes_the_input():
    lines = amap_deck().splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vx")}
    assert sorted(sources) == [f"vx{k}" for k in range(7)]
    # X6 rises once (at edge 63, 1 + 63 * 2 = 127 ns) and falls once (edge 127, 255 ns).
    assert sources["vx6"] == ("vx6 X6 0 pwl(0 0 1.27e-07 0 1.2705e-07 1.2 2.55e-07 1.2 "
                              "2.5505e-07 0)")
    words = sources["vx0"].split("pwl(")[1].rstrip(")").split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert len(points) == 1 + 2 * 64
    ramps = [b[0] - a[0] for a, b in zip(points[1::2], points[2::2])]
    assert all(abs(r - kitmap73.EDGE_PS * 1e-12) < 1e-18 for r in ramps)


def test_a_mapped_cell_missing_from_the_netlist_fails():
    ports = kit_ports()
    del ports["sg13g2_o21ai_1"]
    with pytest.raises(kitmap73.BenchError, match="no .subckt sg13g2_o21ai_1 in cells.spice"):
        amap_deck(ports)


def test_a_cell_whose_ports_are_not_the_mapped_pins_fails():
    ports = kit_ports()
    ports["sg13g2_inv_1"] = ["Y", "I", "VDD", "VSS"]
    with pytest.raises(kitmap73.BenchError, match="_21_: sg13g2_inv_1 has ports Y I"):
        amap_deck(ports)
    ports["sg13g2_inv_1"] = ["Y", "A", "VDD"]
    with pytest.raises(kitmap73.BenchError, match="sg13g2_inv_1 has no port VSS"):
        amap_deck(ports)


def test_a_bench_run_with_a_mapped_cell_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(KIT_PORTS.read_text().replace(
        ".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\n.ends\n", ""))
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0], SIGNOFF_NETLIST=str(netlist))
    failed_once(done, "no .subckt sg13g2_o21ai_1", "cell list of [[bench]] kitmap73")


def test_an_ngspice_error_fails_the_bench(tmp_path):
    header = tmp_path / "bad_header.spice"
    header.write_text(f".lib {MODELS}/nokit.lib mos_tt\n")
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0], SIGNOFF_HEADER=str(header))
    failed_once(done, "ngspice")


# --- waves and crossings -----------------------------------------------------------------

SHORT = [0, 1, 3, 1]   # counts 0, 1, 2, 1


def edge_mid(edge):
    return kitmap73.edge_start_s(edge) + kitmap73.EDGE_PS * 1e-12 / 2


def ramps(level, *moves, vdd=1.2):
    """An output's (t, v) points: LEVEL (0/1) at 0, then each (crossing time, new level) a
    20 ps ramp whose 50 % is at the crossing time."""
    points = [(0.0, level * vdd)]
    for t, to in moves:
        points += [(t - 10e-12, level * vdd), (t + 10e-12, to * vdd)]
        level = to
    return points


def sample(points, times):
    return [kitmap73.value_at([t for t, _ in points], [v for _, v in points], t) for t in times]


def short_waves(y0=None, y1=None, y2=None):
    """Waves of SHORT on a 1 ps grid: by hand, Y0 crosses 300 ps after edge 0's input 50 %,
    200 ps after edge 1's and last 400 ps after edge 2's (a glitch at 100 and 200 ps); Y1
    crosses 500 ps after edge 1's and 300 ps after edge 2's; Y2 stays low."""
    stop = kitmap73.stop_s(SHORT)
    times = [i * 1e-12 for i in range(round(stop * 1e12) + 1)]
    y0 = y0 or ramps(0, (edge_mid(0) + 300e-12, 1), (edge_mid(1) + 200e-12, 0),
                     (edge_mid(2) + 100e-12, 1), (edge_mid(2) + 200e-12, 0),
                     (edge_mid(2) + 400e-12, 1))
    y1 = y1 or ramps(0, (edge_mid(1) + 500e-12, 1), (edge_mid(2) + 300e-12, 0))
    y2 = y2 or ramps(0)
    return times, {"Y0": sample(y0, times), "Y1": sample(y1, times), "Y2": sample(y2, times)}


def test_delays_of_short_waves_are_the_hand_figures():
    times, waves = short_waves()
    found = {(d.edge, d.output): round(d.delay_s * 1e12, 3)
             for d in kitmap73.output_delays(times, waves, SHORT, 1.2)}
    assert found == {(0, "Y0"): 300, (1, "Y0"): 200, (1, "Y1"): 500, (2, "Y0"): 400,
                     (2, "Y1"): 300}


def test_last_crossing_picks_the_last_of_a_glitch():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 0, 0, 1, 1, 1]
    assert kitmap73.last_crossing(times, values, 0.5, 0, 6) == 3.5
    assert kitmap73.last_crossing(times, values, 0.5, 0, 3) == 1.5
    assert kitmap73.last_crossing(times, values, 0.5, 4, 6) is None


def test_largest_delay_in_both_orders():
    small = kitmap73.Delay(0.4e-9, 2, "Y0", 3, 1)
    large = kitmap73.Delay(0.5e-9, 1, "Y1", 1, 3)
    assert kitmap73.largest([small, large]) is large
    assert kitmap73.largest([large, small]) is large
    with pytest.raises(kitmap73.BenchError, match="no output delay"):
        kitmap73.largest([])


def test_an_output_that_does_not_settle_to_the_count_fails():
    # Y1 stays low after edge 1 (count 2): not the count at the end of X6..X0 = 0000011.
    times, waves = short_waves(y1=ramps(0))
    with pytest.raises(kitmap73.BenchError, match="Y1 is 0.000 V .* 0000011: not the count 2"):
        kitmap73.output_delays(times, waves, SHORT, 1.2)


def test_an_output_wrong_before_the_first_edge_fails():
    times, waves = short_waves(y2=ramps(1, (edge_mid(0), 0)))
    with pytest.raises(kitmap73.BenchError, match="Y2 is 1.200 V .* 0000000"):
        kitmap73.output_delays(times, waves, SHORT, 1.2)


def test_an_output_that_moves_before_its_input_fails():
    y0 = ramps(0, (kitmap73.edge_start_s(0) + 12e-12, 1), (edge_mid(1) + 200e-12, 0),
               (edge_mid(2) + 400e-12, 1))
    times, waves = short_waves(y0=y0)
    with pytest.raises(kitmap73.BenchError, match="Y0 crosses 0.600 V before the input"):
        kitmap73.output_delays(times, waves, SHORT, 1.2)


def waves_text(rows):
    return " time v(y0) v(y1) v(y2)\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n"
                                                for row in rows)


GOOD_WAVES = waves_text([(0, 0, 0, 0), (1e-9, 1.2, 0, 0), (2e-9, 1.2, 1.2, 0)])


def test_waves_read_their_columns():
    times, waves = kitmap73.read_waves(GOOD_WAVES, 2e-9)
    assert times == [0, 1e-9, 2e-9] and waves["Y1"] == [0, 0, 1.2]


@pytest.mark.parametrize("text, says", [
    ("", "header ''"),
    (GOOD_WAVES.replace("v(y2)", "v(x2)"), "header"),
    (GOOD_WAVES.replace("1.200000000e+00", "1.2.0e+00", 1), "line 3 .* not 4 numbers"),
    (GOOD_WAVES + "3e-9 0 0\n", "line 5 .* not 4 numbers"),
    (GOOD_WAVES + "3e-9 0 nan 0\n", "line 5 .* not 4 numbers"),
    (GOOD_WAVES + "1.5e-9 0 0 0\n", "line 5 goes back in time"),
    (waves_text([(0, 0, 0, 0), (1e-9, 0, 0, 0)]), "before the transient's stop"),
    (waves_text([]), "before the transient's stop"),
])
def test_garbled_waves_fail(text, says):
    with pytest.raises(kitmap73.BenchError, match=says):
        kitmap73.read_waves(text, 2e-9)


# --- one real run ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    """The kit cells of the bench's cell list as `signoff extract` writes them, in one file."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("kit_cells")
    config = tomllib.loads((ROOT / "signoff" / "ratioweight.toml").read_text())
    cells = next(b["cell"] for b in config["bench"] if b["name"] == "kitmap73")
    done = subprocess.run([signoff, "extract", "-j", "2", "--out", str(folder / "out"),
                           "--to", str(folder / "cells"), "signoff/ratioweight.toml", *cells],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "cells.spice"
    netlist.write_text("".join((folder / "cells" / f"{c}.spice").read_text() for c in cells))
    return netlist


def test_first_script_at_typ_gives_the_locked_area_and_sim_beside_sta(tmp_path, kit_cells):
    # Measured (2026-12-20, this run): sim_delay_ns 0.7762 against OpenSTA's delay_ns 0.9681,
    # a ratio of 0.80; both name X1 -> Y1 (the sim's worst: X1 rises, 0001101 -> 0001111).
    # The bound [1/1.5, 1.5] holds that and fails a factor of 2 either way.
    done = run_bench(tmp_path, "--script", kitmap73.SCRIPTS[0], SIGNOFF_NETLIST=str(kit_cells))
    assert done.returncode == 0 and done.stderr == "", done.stderr
    figures = printed(done.stdout)
    print(f"kitmap73, first script at typ: area_um2 = {figures['area_um2']}, cells = "
          f"{figures['cells']:.0f}, delay_ns = {figures['delay_ns']}, sim_delay_ns = "
          f"{figures['sim_delay_ns']}")
    assert set(figures) == {"area_um2", "cells", "delay_ns", "sim_delay_ns"}
    assert abs(figures["area_um2"] - PLAN_AREA_UM2) <= 1.0
    assert figures["cells"] >= 1 and figures["delay_ns"] > 0
    assert 1 / 1.5 <= figures["sim_delay_ns"] / figures["delay_ns"] <= 1.5
    notes = [line for line in done.stdout.splitlines() if line.startswith("# ")]
    assert notes[0].startswith(f"# script 1 [{kitmap73.SCRIPTS[0]}]: ")
    assert any(line.startswith("# chosen: script 1 ") for line in notes)
    assert any(line.startswith("# worst path: X") and " -> Y" in line for line in notes)
    assert any(line.startswith("# transistor level at typ: the 14 cells") and
               "every vector settled to its count" in line for line in notes)
    assert any(line.startswith("# sim worst: X") for line in notes)
