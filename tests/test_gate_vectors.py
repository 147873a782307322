"""benches/gate_vectors.py: whole runs on the behavioural stand-in gates of
tests/cases/sttl_standin.spice (right, and with one threshold a unit off), its deck, and the
command's failures."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ratioweight.benchio import printed_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "gate_vectors.py"
STANDIN = CASES / "sttl_standin.spice"

_spec = importlib.util.spec_from_file_location("gate_vectors", BENCH)
gv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gv)

GATES = ("gate2p", "gate4p", "gate6p")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is not set: the stand-in runs need the kit's models"
    return root


def header(tmp_path):
    """tests/cases/gate_vectors/typ_header.spice with the kit's path from PDK_ROOT."""
    path = tmp_path / "typ_header.spice"
    text = (CASES / "gate_vectors" / "typ_header.spice").read_text()
    path.write_text(text.replace("$PDK_ROOT", pdk_root()))
    return path


def run_bench(tmp_path, netlist, *args, **env):
    """benches/gate_vectors.py as sign-off runs it, from the project's root."""
    full = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(header(tmp_path)), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ", "PDK_ROOT": pdk_root(), **env}
    return subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT, env=full,
                          capture_output=True, text=True)


def standin_with(tmp_path, old, new):
    netlist = tmp_path / "cells.spice"
    text = STANDIN.read_text()
    assert text.count(old) == 1
    netlist.write_text(text.replace(old, new))
    return netlist


# --- whole runs ----------------------------------------------------------------------------

def test_standin_gates_are_right_with_half_a_unit_of_margin(tmp_path):
    done = run_bench(tmp_path, STANDIN)
    assert done.returncode == 0, done.stderr
    got = printed_figures(done.stdout)
    assert set(got) == {f"{g}_{f}" for g in GATES for f in ("wrong", "margin_mv", "unit_mv")} | {
        "wrong", "margin_mv"}
    for gate in GATES:
        assert got[f"{gate}_wrong"] == 0
        assert got[f"{gate}_margin_mv"] == pytest.approx(35.0, abs=0.5)
        # the stand-in steps I1 by 70 mV an input at 0: U = 70 mV
        assert got[f"{gate}_unit_mv"] == pytest.approx(70.0, abs=0.5)
    assert got["wrong"] == 0 and got["margin_mv"] == pytest.approx(35.0, abs=0.5)
    names = done.stdout.splitlines()
    order = [line.split(" = ")[0] for line in names if not line.startswith("#")]
    assert order == [f"{g}_{f}" for g in GATES for f in ("wrong", "margin_mv", "unit_mv")] + [
        "wrong", "margin_mv"]
    # Each gate's least margin is at v = T or v = T - 1, the vectors next to its threshold.
    for gate, t in gv.THRESHOLDS.items():
        line = next(x for x in names if x.startswith(f"# {gate}: least margin"))
        assert int(re.search(r"\(v = (\d)\)", line).group(1)) in (t - 1, t)


def test_threshold_a_unit_off_is_wrong_on_every_vector_at_v_equal_t(tmp_path):
    # gate4p at T = 5: the 35 vectors with four inputs at 1 decide false, -35 mV.
    netlist = standin_with(tmp_path, "sttl_standin t=4", "sttl_standin t=5")
    done = run_bench(tmp_path, netlist, "gate4p")
    assert done.returncode == 0, done.stderr
    got = printed_figures(done.stdout)
    assert got["gate4p_wrong"] == 35 and got["wrong"] == 35
    assert got["gate4p_margin_mv"] == pytest.approx(-35.0, abs=0.5)
    wrong = [x for x in done.stdout.splitlines() if " wrong: " in x]
    assert len(wrong) == 35 and all("(v = 4) wrong: Q is" in x for x in wrong)


# --- the deck --------------------------------------------------------------------------------

def test_deck_holds_the_gate_its_loads_and_every_column():
    ports = gv.PORTS
    text = gv.deck("gate4p", ports, "/h.spice", "/n.spice", 1.2, gv.schedule())
    lines = text.splitlines()
    assert "xdut x0 x1 x2 x3 x4 x5 x6 e q qb en vdd vss gate4p" in lines
    for net in ("q", "qb", "en"):
        assert f"cl{net} {net} 0 2f" in lines
    assert "set num_threads=1" in lines
    assert "tran 5p 6.451e-07 0 50p" in lines
    assert ("wrdata waves.txt v(q) v(qb) v(en) v(xdut.i1) v(xdut.i2) v(xdut.xsense_sa) v(xdut.xsense_sb) "
            "v(xdut.es)") in lines
    assert sum(line.startswith("vx") for line in lines) == 7


def test_deck_connects_ports_by_name_in_the_netlist_order():
    ports = ["VDD", "VSS"] + gv.PORTS[:-2]
    text = gv.deck("gate2p", ports, "/h.spice", "/n.spice", 1.2, gv.schedule())
    assert "xdut vdd vss x0 x1 x2 x3 x4 x5 x6 e q qb en gate2p" in text.splitlines()


@pytest.mark.parametrize("ports, match", [
    (gv.PORTS[:-1], "missing VSS"),
    (gv.PORTS + ["B"], "not expected B"),
    (gv.PORTS[:-1] + ["Q"], "ports"),
])
def test_wrong_ports_fail(ports, match):
    with pytest.raises(gv.BenchError, match=match):
        gv.check_ports("gate4p", ports)


# --- the command's failures ------------------------------------------------------------------

def test_missing_gate_fails(tmp_path):
    netlist = standin_with(tmp_path, ".subckt gate6p ", ".subckt gate6x ")
    done = run_bench(tmp_path, netlist)
    assert done.returncode == 1 and "no .subckt gate6p" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"])
def test_unset_variable_fails(tmp_path, unset):
    done = run_bench(tmp_path, STANDIN, **{unset: ""})
    assert done.returncode == 2 and f"{unset} not set" in done.stderr and done.stdout == ""


def test_ngspice_missing_fails(tmp_path):
    done = run_bench(tmp_path, STANDIN, "gate2p", PATH=str(tmp_path))
    assert done.returncode == 1 and "ngspice is not on PATH" in done.stderr
    assert "wrong =" not in done.stdout


def test_ngspice_error_fails(tmp_path):
    netlist = standin_with(tmp_path, "CSB SB VSS 20f", "CSB SB VSS nomodel")
    done = run_bench(tmp_path, netlist, "gate2p")
    assert done.returncode == 1 and "gate_vectors: gate2p: " in done.stderr
    assert "wrong =" not in done.stdout


def test_unknown_gate_fails(tmp_path):
    done = run_bench(tmp_path, STANDIN, "nogate")
    assert done.returncode == 2 and "gates: gate2p, gate4p, gate6p" in done.stderr
