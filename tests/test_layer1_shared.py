"""benches/layer1_shared.py and benches/layer1_cases.py: the ballast chooser, the decks' text
(every instance, the I2 networks against minnick.capacitor_table), the capacitance solve,
the S4 and R9 helpers, the commands' failures, and one run of a short vector list on the
schematic netlists (a whole 128-vector run takes 10 to 15 minutes at one corner)."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight import minnick
from ratioweight import sttl_vectors as sv
from ratioweight.benchio import BenchError, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
HEADER = ROOT / "tests" / "cases" / "gate_vectors" / "typ_header.spice"
sys.path.insert(0, str(BENCHES))


def _load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


l1 = _load("layer1_shared")
cases = _load("layer1_cases")

UNIT_FF = 4.0                    # a made-up unit: half a unit is 2 fF


def ports(**reordered):
    """Each cell's ports as the brief lists them; REORDERED gives a cell another order."""
    return {cell: list(reordered.get(cell, p)) for cell, p in l1.PORTS.items()}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is not set: the runs need the kit's models"
    return root


def schematic_env(tmp_path, cells):
    """sign-off's variables for a run on the schematic netlists cells/CELL.spice at typ."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{c}.spice").read_text() for c in cells))
    header = tmp_path / "typ_header.spice"
    header.write_text(HEADER.read_text().replace("$PDK_ROOT", pdk_root()))
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2",
            "PDK_ROOT": pdk_root()}


# --- the ballast chooser ---------------------------------------------------------------------

@pytest.mark.parametrize("halves", [0, 1, 2, 7])
def test_ballast_just_past_each_half_unit_step(halves):
    step = UNIT_FF / 2
    # C(I1) - C(I2) just under and just over halves + 1/2 half-units: the nearest count.
    for eps, want in ((-1e-6, halves), (1e-6, halves + 1)):
        c_i1 = 50.0 + (halves + 0.5) * step + eps
        assert l1.ballast_halves(c_i1, 50.0, UNIT_FF) == want


def test_ballast_in_both_orders():
    step = UNIT_FF / 2
    assert l1.ballast_halves(60.0, 50.0, UNIT_FF) == 5
    # C(I2) over C(I1) by less than a quarter of a unit: no ballast; by more: no trim can help.
    assert l1.ballast_halves(50.0, 50.0 + 0.5 * step - 1e-6, UNIT_FF) == 0
    with pytest.raises(l1.Ballast, match="over C\\(I1\\)"):
        l1.ballast_halves(50.0, 50.0 + 0.5 * step + 1e-6, UNIT_FF)
    with pytest.raises(l1.Ballast):
        l1.ballast_halves(50.0, 60.0, UNIT_FF)


@pytest.mark.parametrize("c_i1, c_i2, unit", [
    (None, 50.0, UNIT_FF), (60.0, None, UNIT_FF), (60.0, 50.0, None),
    (0.0, 50.0, UNIT_FF), (60.0, -1.0, UNIT_FF), (60.0, 50.0, 0.0),
    (math.nan, 50.0, UNIT_FF), (60.0, math.inf, UNIT_FF), ("60", 50.0, UNIT_FF),
    (True, 50.0, UNIT_FF),
])
def test_ballast_of_a_missing_or_non_positive_c_fails(c_i1, c_i2, unit):
    with pytest.raises(l1.Ballast, match="not a positive capacitance"):
        l1.ballast_halves(c_i1, c_i2, unit)


# --- the deck ------------------------------------------------------------------------------

def deck(build=None, **kw):
    build = build or l1.Build()
    return l1.transient_deck(build, kw.pop("ports", ports()), "/h.spice", "/n.spice", 1.2,
                             l1.schedule(), build.gates, "waves.txt", **kw)


def instances(text):
    """instance name -> its line's words, for the X lines of a deck."""
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("x")}


def test_deck_holds_every_instance():
    got = instances(deck())
    assert got["xphase"][1:] == ["e", "rb", "r", "es", "vdd", "vss", "sttl_phase"]
    for k in range(7):
        assert got[f"xdrv{k}"][1:] == [f"x{k}", "r", f"p{k}", "vdd", "vss", "sttl_drv"]
    assert got["xi1"][1:] == [f"p{k}" for k in range(7)] + ["i1", "capnet"]
    # 2+ resets I1 and its I2; 4+ and 6+ their I2; the tails on RB, the sense enables on ES.
    assert got["xg2"][1:] == ["i1", "i2_g2", "es", "rb", "rb", "q_g2", "qb_g2", "vdd", "vss",
                              "sttl_sense"]
    for g in ("g4", "g6"):
        assert got[f"x{g}"][1:] == ["i1", f"i2_{g}", "es", "rb", "rb", f"q_{g}", f"qb_{g}",
                                    "vdd", "vss", "sttl_sense_i2"]
    # layer 2's pairs on I1, held in precharge: E at VDD, EB = RB.
    for g in ("y1", "y0"):
        assert got[f"x{g}"][1:] == ["i1", f"i2_{g}", "vdd", "rb", "rb", f"q_{g}", f"qb_{g}",
                                    "vdd", "vss", "sttl_sense_i2"]
    assert got["xen"][1:] == ["q_g2", "qb_g2", "q_g4", "qb_g4", "q_g6", "qb_g6", "en", "enb",
                              "vdd", "vss", "sttl_en3"]
    senses = [k for k, w in got.items() if w[-1].startswith("sttl_sense")]
    assert sorted(senses) == ["xg2", "xg4", "xg6", "xy0", "xy1"]


def test_deck_sources_loads_and_columns():
    lines = deck().splitlines()
    assert "vvdd vdd 0 1.2" in lines and "vvss vss 0 0" in lines
    assert sum(line.startswith("ve e 0 pwl(") for line in lines) == 1
    assert sum(line.startswith("vx") for line in lines) == 7
    for net in ("q_g2", "qb_g2", "q_g4", "qb_g4", "q_g6", "qb_g6", "en"):
        assert f"cl_{net} {net} 0 2f" in lines
    assert "set num_threads=1" in lines
    assert ("wrdata waves.txt v(q_g2) v(qb_g2) v(en) v(i1) v(i2_g2) v(xg2.sa) v(xg2.sb) "
            "v(es) v(q_g4) v(qb_g4) v(i2_g4) v(xg4.sa) v(xg4.sb) v(q_g6) v(qb_g6) v(i2_g6) "
            "v(xg6.sa) v(xg6.sb)") in lines


def test_deck_connects_ports_by_name_in_the_netlist_order():
    order = ["VSS", "VDD", "QB", "Q", "RB", "EB", "E", "I2", "I1"]
    got = instances(deck(ports=ports(sttl_sense=order)))
    assert got["xg2"][1:] == ["vss", "vdd", "qb_g2", "q_g2", "rb", "rb", "es", "i2_g2", "i1",
                              "sttl_sense"]


def network_units(text):
    """(node, plate net) -> units of the deck's cap_cmim lines on the I2 nets."""
    unit, half = f"w={l1.UNIT_UM:g}u", f"w={l1.HALF_UM:g}u"
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim" or not words[1].startswith("i2_"):
            continue
        size = {unit: 1.0, half: 0.5}[words[4]]
        key = (words[1], words[2])
        found[key] = found.get(key, 0.0) + size
    return found


def table_units(ballast=None):
    nets = {"R": "r", "VSS": "vss", "Q:2+": "q_g2", "Q:4+": "q_g4", "Q:6+": "q_g6"}
    labels = {"2+": "g2", "4+": "g4", "6+": "g6", "y1": "y1", "y0": "y0"}
    want = {}
    for cap in minnick.capacitor_table(minnick.counter(7)):
        if cap.node.startswith("I2:"):
            key = (f"i2_{labels[cap.node[3:]]}", nets[cap.plate])
            want[key] = want.get(key, 0.0) + cap.units
    for label, halves in (ballast or {}).items():
        key = (f"i2_{label}", "vss")
        want[key] = want.get(key, 0.0) + halves / 2
    return want


def test_networks_are_capacitor_tables_units():
    assert network_units(deck()) == table_units()
    # 5.5 units of 2+'s threshold: five unit MIMs and one half, as capnet draws them.
    lines = [x for x in deck().splitlines() if x.startswith("xc_g2_r_")]
    assert len(lines) == 6 and sum(f"w={l1.HALF_UM:g}u" in x for x in lines) == 1


def test_ballast_joins_the_vss_plate():
    ballast = {"g2": 13, "g4": 14, "g6": 1, "y1": 0, "y0": 3}
    text = deck(l1.Build(ballast=ballast))
    assert network_units(text) == table_units(ballast)


def test_i1_ballast_and_offsets():
    build = l1.Build(gates=("g2",), layer2=False, i1_ballast=3)
    text = deck(build)
    assert sum(x.startswith("xc_i1_vss_") for x in text.splitlines()) == 2
    assert instances(text)["xen"][-1] == "sttl_en1"
    planted = l1.Build(i1_reset="g4", offsets_mv={"g2": -36.7})
    got = deck(planted)
    assert "vos_g2 i1_g2 i1 dc -0.0367" in got.splitlines()
    assert instances(got)["xg2"][1] == "i1_g2" and instances(got)["xg2"][-1] == "sttl_sense_i2"
    assert instances(got)["xg4"][-1] == "sttl_sense"
    assert l1.watched(planted, "g2").nodes["I1"] == "i1_g2"


def test_tail_at_the_sense_enable():
    got = instances(deck(l1.Build(tail="sense")))
    assert "beb_es eb_es 0 v = v(vdd) - v(es)" in deck(l1.Build(tail="sense")).splitlines()
    for g in ("g2", "g4", "g6"):
        assert got[f"x{g}"][3:5] == ["es", "eb_es"]
    for g in ("y1", "y0"):
        assert got[f"x{g}"][3:5] == ["vdd", "vss"]


@pytest.mark.parametrize("kw, match", [
    ({"tail": "clock"}, "tail"),
    ({"gates": ("g2", "g4")}, "watches 1 or 3"),
    ({"gates": ("g2", "g2", "g4")}, "distinct"),
    ({"gates": ("g3",), "layer2": False}, "distinct"),
    ({"gates": ("g4",), "i1_reset": "g4"}, "layer 2"),
    ({"i1_reset": "g8"}, "i1_reset"),
    ({"ballast": {"g8": 1}}, "not in the deck"),
    ({"ballast": {"g2": -1}}, "count of halves"),
    ({"ballast": {"g2": 1.5}}, "count of halves"),
    ({"i1_ballast": -2}, "on I1"),
    ({"offsets_mv": {"g2": 30.0}}, "reset of I1"),
    ({"offsets_mv": {"y1": 30.0}}, "not a layer-1 gate"),
    ({"offsets_mv": {"g4": math.nan}}, "not a voltage"),
])
def test_bad_build_fails(kw, match):
    with pytest.raises(ValueError, match=match):
        l1.Build(**kw)


@pytest.mark.parametrize("cell, have, match", [
    ("sttl_sense", ["I1", "I2", "E", "EB", "RB", "Q", "QB", "VDD"], "missing VSS"),
    ("sttl_drv", ["X", "R", "P", "VDD", "VSS", "B"], "not expected B"),
    ("capnet", [f"P{k}" for k in range(6)] + ["T"], "missing P6"),
    ("sttl_en3", ["Q0", "QB0", "Q1", "QB1", "Q2", "Q2", "EN", "ENB", "VDD", "VSS"], "ports"),
])
def test_wrong_ports_fail(cell, have, match):
    with pytest.raises(BenchError, match=match):
        l1.check_ports(cell, have)


def test_missing_cell_fails():
    without = ports()
    del without["sttl_en3"]
    with pytest.raises(BenchError, match="no .subckt sttl_en3"):
        deck(ports=without)


def test_mim_sides():
    assert l1.mim_sides(0) == []
    assert l1.mim_sides(2.5) == [l1.UNIT_UM, l1.UNIT_UM, l1.HALF_UM]
    for bad in (0.25, -1.0, math.nan, "1"):
        with pytest.raises(ValueError):
            l1.mim_sides(bad)


# --- the capacitance deck and its solve --------------------------------------------------------

def test_cap_deck_holds_a_source_and_a_charge_a_step_on_every_node():
    build = l1.Build()
    text = l1.cap_deck(build, ports(), "/h.spice", "/n.spice", 1.2)
    lines = text.splitlines()
    assert not any(x.startswith("xphase") for x in lines)
    assert {"vrb rb 0 1.2", "vr r 0 0", "ves es 0 1.2"} <= set(lines)
    nodes = l1.cap_nodes(build)
    assert nodes == ["i1", "i2_g2", "i2_g4", "i2_g6", "i2_y1", "i2_y0", "cu_unit", "cu_half"]
    steps = len(l1.stair_levels(1.2)) - 1
    assert steps == 55
    for node in nodes:
        assert sum(x.startswith(f"vn_{node} {node} 0 pwl(") for x in lines) == 1
        assert sum(x.startswith(f"meas tran q_{node}_") for x in lines) == steps
    assert len(l1.cap_names(build, 1.2)) == 1 + steps * len(nodes)
    with pytest.raises(BenchError, match="without planted offsets"):
        l1.cap_deck(l1.Build(i1_reset="g4", offsets_mv={"g2": 1.0}), ports(), "/h", "/n", 1.2)


def test_stair_levels_and_pwl():
    levels = l1.stair_levels(1.08)
    assert levels[0] == 1.08 and levels[-1] > l1.STAIR_FLOOR_V
    assert levels[-1] - l1.STAIR_STEP_MV * 1e-3 < l1.STAIR_FLOOR_V
    with pytest.raises(BenchError, match="no staircase"):
        l1.stair_levels(l1.STAIR_FLOOR_V + 0.03)
    words = l1.stair_pwl([1.0, 0.98, 0.96]).split()
    times = [float(t) for t in words[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)


def fake_charges(build, vdd, ff_of):
    """The echoed charges of a staircase whose node NODE has FF_OF(node, level) fF."""
    levels = l1.stair_levels(vdd)
    step = l1.STAIR_STEP_MV * 1e-3
    values = {"points": 1.0}
    for node in l1.cap_nodes(build):
        for k in range(1, len(levels)):
            mid = (levels[k - 1] + levels[k]) / 2
            values[f"q_{node}_{k}"] = ff_of(node, mid) * 1e-15 * step
    return values


def test_curves_and_the_critical_level():
    build = l1.Build()

    def ff(node, level):
        return {"i1": 70.0 + 10.0 * level, "cu_unit": 4.0, "cu_half": 2.0}.get(node, 40.0)

    cs = l1.curves(fake_charges(build, 1.2, ff), build, 1.2)
    assert cs["i1"].at(0.8) == pytest.approx(78.0)
    with pytest.raises(BenchError, match="off the measured"):
        cs["i1"].at(1.2)
    depth = l1.depth_units()
    assert depth == pytest.approx({"g2": 5.75, "g4": 3.75, "g6": 1.75, "y1": 5.75, "y0": 6.75})
    level = l1.critical_level(depth["g2"], cs["i1"], cs["cu_unit"], 1.2)
    # the level is self-consistent: VDD - 5.75 x VDD Cu / C(I1) at that level
    assert level == pytest.approx(1.2 - 5.75 * 1.2 * 4.0 / (70.0 + 10.0 * level), abs=1e-4)
    figures = l1.node_figures(build, cs, 1.2)
    assert figures["g2"].c_i2_ff == pytest.approx(40.0)
    assert l1.ballast_halves(figures["g2"].c_i1_ff, figures["g2"].c_i2_ff, 4.0) == round(
        (figures["g2"].c_i1_ff - 40.0) / 2.0)


def test_a_charge_that_is_no_capacitance_fails():
    build = l1.Build()
    values = fake_charges(build, 1.2, lambda node, level: 10.0)
    values["q_i2_g4_3"] = -1e-18
    with pytest.raises(BenchError, match="i2_g4"):
        l1.curves(values, build, 1.2)


# --- S4 and R9 helpers ---------------------------------------------------------------------------

def test_planted_offsets_are_against_the_answer():
    assert cases.SIGMA_MV == 5.29
    assert cases.planted("g2", 0) == (1, pytest.approx(26.45))
    assert cases.planted("g2", 1) == (2, pytest.approx(-26.45))
    assert cases.planted("g6", 0) == (5, pytest.approx(26.45))
    assert cases.planted("g6", 1) == (6, pytest.approx(-26.45))


def test_s4_build_moves_the_reset_of_i1_off_the_planted_gate():
    trimmed = l1.Build(ballast={"g2": 4})
    on_g2 = cases.s4_build(trimmed, "g2", 36.7)
    assert on_g2.i1_reset == "g4" and on_g2.offsets_mv == {"g2": 36.7}
    assert on_g2.ballast == {"g2": 4}
    assert cases.s4_build(trimmed, "g6", -36.7).i1_reset == "g2"


def test_moving_input():
    plan = l1.schedule([0b0000001])
    t = plan.evaluate_s(1) + 1e-9
    words = cases.moving_input(plan, 0b0000001, 0b0000011, t, 1.2).split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    assert [p[0] for p in points] == sorted(p[0] for p in points)
    assert points[-1] == (pytest.approx(plan.stop_s), 1.2)
    assert (pytest.approx(t - 25e-12), 0.0) in points
    assert cases.moving_input(plan, 1, 3, None, 1.2) == sv.pwl_input(plan, cases.R9_INPUT, 1.2)
    with pytest.raises(ValueError, match="outside the evaluation"):
        cases.moving_input(plan, 1, 3, plan.evaluate_s(1), 1.2)
    with pytest.raises(ValueError, match="the same"):
        cases.moving_input(plan, 1, 5, t, 1.2)


def hold_waves(q, qb, en):
    """Waveforms of 2+ alone at 0, 1, 2 and 3 ns: Q, QB and EN as given, the rest at 0."""
    gate = l1.watched(l1.Build(gates=("g2",), layer2=False), "g2")
    waves = {"time": [0.0, 1e-9, 2e-9, 3e-9]}
    for role, net in gate.nodes.items():
        waves[net] = [0.0] * 4
    waves.update({gate.nodes["Q"]: q, gate.nodes["QB"]: qb, gate.nodes["EN"]: en})
    return waves


def test_outputs_that_turn_after_a_late_move():
    hold = cases.Hold(l1.Build(gates=("g2",), layer2=False), {"SIGNOFF_VDD": "1.2"}, {},
                      Path("/nonexistent"), "rise")
    # before 0000001 (v = 1) on 2+: Q falls and QB stays high.
    assert hold.turned(hold_waves([1.2, 0.6, 0.0, 0.0], [1.2] * 4, [1.2, 1.2, 0.3, 0.0]),
                       0.0, 3e-9) == []
    back = hold.turned(hold_waves([1.2, 0.2, 0.4, 0.0], [1.2] * 4, [1.2, 1.2, 0.3, 0.0]),
                       0.0, 3e-9)
    assert back == ["Q rises 200 mV again after the move"]
    drop = hold.turned(hold_waves([1.2, 0.6, 0.0, 0.0], [1.2, 1.2, 1.0, 1.2],
                                  [1.2, 1.2, 0.0, 0.119]), 0.0, 3e-9)
    assert drop == ["QB drops to 1.000 V after the move"]
    assert hold.turned(hold_waves([1.2, 0.6, 0.0, 0.0], [1.2] * 4, [1.2, 0.0, 0.0, 0.121]),
                       0.0, 3e-9) == ["EN rises 121 mV again after the move"]


def test_crossing_that_never_comes_fails():
    waves = {"time": [0.0, 1e-9, 2e-9], "es": [1.2, 1.0, 0.8]}
    assert cases.crossing(waves, "es", 0.0, 2e-9, 1.1, rising=False) == pytest.approx(0.5e-9)
    with pytest.raises(BenchError, match="does not fall"):
        cases.crossing(waves, "es", 0.0, 2e-9, 0.6, rising=False)


# --- the commands ------------------------------------------------------------------------------

def run_command(bench, tmp_path, *args, **env):
    full = {**os.environ, **schematic_env(tmp_path, l1.CELLS + ("sttl_en1",)), **env}
    return subprocess.run([sys.executable, str(BENCHES / f"{bench}.py"), *args], cwd=ROOT,
                          env=full, capture_output=True, text=True)


@pytest.mark.parametrize("bench", ["layer1_shared", "layer1_cases"])
@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_VDD", "PDK_ROOT"])
def test_unset_variable_fails(tmp_path, bench, unset):
    done = run_command(bench, tmp_path, **{unset: ""})
    assert done.returncode == 2 and f"{unset} not set" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("bench", ["layer1_shared", "layer1_cases"])
def test_missing_cell_command_fails(tmp_path, bench):
    netlist = tmp_path / "short.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{c}.spice").read_text()
                                 for c in l1.CELLS if c != "sttl_phase"))
    done = run_command(bench, tmp_path, SIGNOFF_NETLIST=str(netlist))
    assert done.returncode == 1 and "no .subckt sttl_phase" in done.stderr
    assert "wrong =" not in done.stdout and "hold_ps" not in done.stdout


def test_ngspice_missing_fails(tmp_path):
    done = run_command("layer1_shared", tmp_path, PATH=str(tmp_path))
    assert done.returncode == 1 and "ngspice is not on PATH" in done.stderr
    assert done.stdout == ""


def test_usage(tmp_path):
    assert run_command("layer1_shared", tmp_path, "g2").returncode == 2
    assert run_command("layer1_cases", tmp_path, "s5").returncode == 2


# --- a run on the schematic netlists ---------------------------------------------------------------

SHORT = (0b0000000, 0b0000001, 0b0000011, 0b0001111, 0b0111111, 0b1111111)


def test_short_vector_list_on_the_schematics(tmp_path):
    env = schematic_env(tmp_path, l1.CELLS)
    cells = subckt_ports(Path(env["SIGNOFF_NETLIST"]).read_text())
    l1.check_cells(l1.CELLS, env, cells)
    lines, verdicts = l1.run(l1.Build(), env, cells, tmp_path / "run", l1.schedule(SHORT))
    figures = {}
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    names = [f"{g}_{f}" for g in ("g2", "g4", "g6", "y1", "y0")
             for f in ("c_i1_ff", "c_i2_ff", "ballast_units")]
    names += [f"{g}_{f}" for g in ("g2", "g4", "g6") for f in ("wrong", "margin_mv")]
    assert set(figures) == set(names) | {"unit_mv", "wrong", "margin_mv"}
    # every trimmed I2 within a quarter of a unit of C(I1)
    for g in ("g2", "g4", "g6", "y1", "y0"):
        assert abs(figures[f"{g}_c_i2_ff"] - figures[f"{g}_c_i1_ff"]) <= 0.25 * 4.6
        assert figures[f"{g}_ballast_units"] > 0
    assert set(verdicts) == {"g2", "g4", "g6"}
    assert all(len(v) == len(SHORT) for v in verdicts.values())
    assert figures["wrong"] == sum(figures[f"{g}_wrong"] for g in ("g2", "g4", "g6"))
    assert 40.0 < figures["unit_mv"] < 120.0
    assert re.search(r"^# g2: class v = 0: ", "\n".join(lines), re.M)


def test_cases_at_typ_print_no_figure_and_check_the_cells(tmp_path):
    done = run_command("layer1_cases", tmp_path, SIGNOFF_CORNER="typ")
    assert done.returncode == 0, done.stderr
    assert [ln for ln in done.stdout.splitlines() if not ln.startswith("#")] == []
    assert "not run at typ" in done.stdout
