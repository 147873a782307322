"""cnt73's schematic against ratioweight/counter73.py, its Verilog model, and the judging of
benches/cnt73_vectors.py on made-up waveforms (no ngspice)."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratioweight import counter73 as c73
from ratioweight import minnick
from ratioweight import sttl_vectors as sv
from ratioweight.benchio import BenchError
from ratioweight.pcells.capnet import DEFAULT_UNIT, half_side

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "cnt73.spice"
MODEL = ROOT / "cells" / "models" / "cnt73.v"
CASES = ROOT / "tests" / "cases" / "cnt73"

_spec = importlib.util.spec_from_file_location("cnt73_vectors", ROOT / "benches" / "cnt73_vectors.py")
cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cv)


def schematic_lines():
    body = SCHEMATIC.read_text().split(".subckt cnt73", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]


# --- the schematic ---------------------------------------------------------------------------

def test_schematic_capacitors_are_counter73s_networks():
    """Every cap_cmim of cells/cnt73.spice, as units (a 1.65 um side one, 1.15 um a half),
    adds up to counter73.networks() node by node and plate by plate."""
    sides = {DEFAULT_UNIT: 1.0, half_side(DEFAULT_UNIT): 0.5}
    drawn = {}
    for words in schematic_lines():
        if words[-3] != "cap_cmim" and "cap_cmim" not in words:
            continue
        top, bottom = words[1], words[2]
        w = float(re.search(r"w=([\d.]+)u", " ".join(words)).group(1))
        l = float(re.search(r"l=([\d.]+)u", " ".join(words)).group(1))
        assert w == l and w in sides, words
        plates = drawn.setdefault(top, {})
        plates[bottom] = plates.get(bottom, 0.0) + sides[w]
    assert drawn == c73.networks()


def test_schematic_senses_and_resets():
    """One sense amplifier a gate with its own I2, Q and QB; the one named by I1_RESET is the
    only sttl_sense (switches on I1 and I2), the others sttl_sense_i2 (review R1); layer 1 on
    ES and ESB, layer 2 on EN and ENB; every one reset by RB."""
    senses = {w[0]: w for w in schematic_lines() if w[-1] in ("sttl_sense", "sttl_sense_i2")}
    assert set(senses) == set(c73.INSTANCE.values())
    for gate in c73.COUNTER.gates:
        w = senses[c73.INSTANCE[gate.name]]
        i1, i2, e, eb, rb, q, qb = w[1:8]
        assert (i1, i2, rb, q, qb) == ("I1", c73.I2_NET[gate.name], "RB", c73.Q_NET[gate.name],
                                       c73.QB_NET[gate.name])
        assert (e, eb) == (("ESE", "ESB") if gate.layer == 1 else ("EN", "ENB"))
        assert (e, eb) == c73.ENABLES[gate.layer]
        assert w[-1] == ("sttl_sense" if gate.name == c73.I1_RESET else "sttl_sense_i2")


def test_schematic_outputs_are_buffered_from_q():
    """Y0..Y2 each from a buffer whose input is its gate's Q (case C1)."""
    buffers = {w[3]: w for w in schematic_lines() if w[-1] == "sttl_drv" and w[2] == "VSS"}
    assert set(buffers) == {"Y0", "Y1", "Y2"}
    assert set(buffers) == set(c73.OUTPUT_OF)
    for out, gate in c73.OUTPUT_OF.items():
        assert buffers[out][1] == c73.Q_NET[gate]


def table_of_networks():
    """counter73.networks() as a minnick capacitor table, one fF a unit."""
    table = []
    for node, plates in c73.networks().items():
        name = "I1" if node == "I1" else "I2:" + next(g for g, n in c73.I2_NET.items() if n == node)
        for net, units in plates.items():
            plate = {v: k for k, v in c73.Q_NET.items()}.get(net)
            plate = f"Q:{plate}" if plate else ("X" + net[1:] if net.startswith("P") else net)
            table.append(minnick.Capacitor(name, plate, units, units))
    return tuple(table)


def test_networks_count_right_on_every_vector():
    """minnick's check of the networks in units (T4: one unit for every capnet), each node
    brought to the same capacitance by what its ballast stands for (I1's pairs and wiring,
    measured on the extracted cnt73 by scripts/cnt73_trim.py): every vector decides every gate
    the right way."""
    units = {node: c73.node_units(node) for node in c73.networks()}
    top = max(units.values())
    names = {"I1": "I1", **{v: f"I2:{k}" for k, v in c73.I2_NET.items()}}
    rest = {names[n]: top - u for n, u in units.items()}
    assert minnick.check_table(c73.COUNTER, table_of_networks(), 1.0, rest) > 0


def test_networks_without_i1s_share_count_wrong():
    """The same table with the pairs' share left off I1 (a unit per capnet from its own MIMs,
    review T4's failing case) decides some vector wrong."""
    with pytest.raises(ValueError, match="decides"):
        minnick.check_table(c73.COUNTER, table_of_networks(), 1.0)


def test_every_i2_is_ballasted_over_the_table():
    """Every I2 network holds the table's seven units and its ballast on VSS; I1 the seven
    inputs alone (its pairs and wiring are its ballast)."""
    for gate, node in c73.I2_NET.items():
        assert c73.node_units(node) == 7.0 + c73.BALLAST_UNITS[gate]
    assert c73.node_units("I1") == 7.0 + c73.BALLAST_UNITS["I1"] == 7.0


# --- the model -----------------------------------------------------------------------------

def test_model_counts_every_vector(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    sim = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(CASES / "tb_cnt73.v"), str(MODEL)],
                   check=True)
    out = subprocess.run(["vvp", str(sim)], capture_output=True, text=True, check=True).stdout
    assert "bad=0" in out


# --- the bench's judging -------------------------------------------------------------------

def test_expected_bits():
    assert cv.expected_bits(0) == {"Y0": 0, "Y1": 0, "Y2": 0}
    assert cv.expected_bits(0b1011001) == {"Y0": 0, "Y1": 0, "Y2": 1}     # four ones
    assert cv.expected_bits(0b0000111) == {"Y0": 1, "Y1": 1, "Y2": 0}     # three ones
    assert cv.expected_bits(127) == {"Y0": 1, "Y1": 1, "Y2": 1}


def waves_for(plan, vdd, override=None):
    """Made-up Y0..Y2 waveforms at 10 ps: high in every precharge, the count in every
    evaluation; OVERRIDE {(cycle, "Y1"): volts} puts one output's evaluation level elsewhere."""
    override = override or {}
    step = 10e-12
    n = int(plan.stop_s / step) + 1
    time = [k * step for k in range(n)]
    out = {"time": time}
    for y in cv.OUTPUTS:
        trace = []
        for t in time:
            cycle = min(int(t // (plan.period_ns * 1e-9)), plan.cycles - 1)
            evaluating = t >= plan.evaluate_s(cycle) + plan.edge_ps * 1e-12 * 4
            if cycle == 0 or not evaluating:
                trace.append(vdd)
            else:
                level = cv.expected_bits(plan.vector_of(cycle))[y] * vdd
                trace.append(override.get((cycle, y), level))
        out[y.lower()] = trace
    return out


def test_output_wrongs_right_waves():
    plan = sv.Schedule(4.0, 1.0, 50.0, vectors=(3, 100))
    assert cv.output_wrongs(waves_for(plan, 1.2), plan, 1.2) == []


def test_output_wrongs_one_bit_just_past_the_band():
    """A 0 bit that ends just over RAIL_BAND of VDD counts as wrong; just under, not."""
    plan = sv.Schedule(4.0, 1.0, 50.0, vectors=(3, 100))   # 3: Y2 = 0
    vdd = 1.2
    past = cv.output_wrongs(waves_for(plan, vdd, {(1, "Y2"): sv.RAIL_BAND * vdd + 0.002}), plan, vdd)
    assert [(v, o) for v, o, _ in past] == [(3, "Y2")]
    within = cv.output_wrongs(waves_for(plan, vdd, {(1, "Y2"): sv.RAIL_BAND * vdd - 0.002}), plan, vdd)
    assert within == []


def test_wrong_counts_bits_not_vectors():
    """Two wrong bits of one vector count two."""
    plan = sv.Schedule(4.0, 1.0, 50.0, vectors=(0,))
    found = cv.output_wrongs(waves_for(plan, 1.2, {(1, "Y0"): 1.2, (1, "Y1"): 1.2}), plan, 1.2)
    assert len(found) == 2


def verdict(gate, vector, margin, wrong=False):
    return sv.Verdict(gate, vector, 1, margin, ("made-up",) if wrong else ())


@pytest.mark.parametrize("order", [("g2", "y0"), ("y0", "g2")])
def test_result_lines_pick_the_least_margin_in_either_order(order):
    margins = {"g2": 12.5, "y0": -3.25}
    verdicts = {g: [verdict(g, 1, margins[g]), verdict(g, 2, margins[g] + 5)] for g in order}
    lines = cv.result_lines([], verdicts, 60.0)
    assert "margin_mv = -3.250" in lines and "wrong = 0" in lines
    assert "# least margin of all: y0 at 0000001 (v = 1)" in lines


def test_result_lines_wrong_is_output_bits():
    verdicts = {"g2": [verdict("g2", 1, 5.0, wrong=True)]}
    lines = cv.result_lines([(5, "Y0", "x"), (5, "Y1", "y"), (9, "Y2", "z")], verdicts, None)
    assert "wrong = 3" in lines and "g2_wrong = 1" in lines
    assert not any(line.startswith("unit_mv") for line in lines)


def test_missing_and_garbled_waves_fail(tmp_path):
    plan = cv.schedule((0,))
    with pytest.raises(BenchError):
        sv.read_waves(tmp_path / "none.txt", cv.columns(False), plan.stop_s, 10)
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time " + " ".join(f"v({c})" for c in cv.columns(False)) + "\n0 x\n")
    with pytest.raises(BenchError):
        sv.read_waves(garbled, cv.columns(False), plan.stop_s, 1)


# --- names and netlists --------------------------------------------------------------------

def test_inner_names_flat_and_hierarchical():
    assert cv.inner("xg2/SA", hier=False) == "xdut.xg2_sa"
    assert cv.inner("xg2/SA", hier=True) == "xdut.xg2.sa"
    assert cv.inner("I2_Y0", hier=False) == "xdut.i2_y0"


def test_hierarchical_reads_the_schematic_and_a_flat_netlist():
    assert cv.hierarchical(SCHEMATIC.read_text()) is True
    flat = ".subckt cnt73 X0 E Y0 VDD VSS\nX0 a b c VSS sg13_lv_nmos w=1u l=1u\n.ends cnt73\n"
    assert cv.hierarchical(flat) is False
    with pytest.raises(BenchError):
        cv.hierarchical(".subckt gate2p A\n.ends\n")


def test_layer2_gates_judged_by_minnick():
    gates = {g.name: g for g in cv.watched(False)}
    assert gates["y1"].expect(0b0000011) == 1 and gates["y1"].expect(0b0001111) == 0
    assert gates["y0"].expect(0) == 0 and gates["y0"].expect(1) == 1
    assert gates["y1"].nodes["EN"] == "" and gates["y1"].nodes["ES"] == "xdut.en"
    assert gates["g2"].nodes["ES"] == "xdut.ese"
    assert gates["g4"].expect is None and gates["g4"].nodes["EN"] == "xdut.en"


def test_bench_refuses_the_clean_extraction(tmp_path):
    env = {"SIGNOFF_NETLIST": str(ROOT / "build" / "extracted" / "cnt73.spice")}
    with pytest.raises(BenchError, match="clean extraction"):
        cv.check_netlist(env)
    cv.check_netlist({"SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})


def test_bench_takes_no_arguments(capsys):
    assert cv.main(["build/extracted/cnt73.spice"]) == 2
    assert "no arguments" in capsys.readouterr().err


def test_capacitor_lines_are_the_schematics():
    """counter73.capacitor_lines writes cells/cnt73.spice's cap_cmim lines, in its order; a
    weight that is no whole number of halves fails."""
    drawn = [" ".join(w) for w in schematic_lines() if "cap_cmim" in w]
    assert c73.capacitor_lines(c73.networks()) == drawn
    with pytest.raises(ValueError, match="halves"):
        c73.capacitor_lines({"I1": {"P0": 1.25}})
