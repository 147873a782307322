"""ratioweight/sttl_checks.py on a small netlist of known values: the reset switches of each
summing node, and the node capacitance by simulation against the capacitors written in it."""

import shutil
from pathlib import Path

import pytest

from ratioweight import sttl_checks as sc

CASES = Path(__file__).parent / "cases" / "sttl_checks"
TINY = (CASES / "tiny_gate.spice").read_text()
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ratioweight.limits.toml"


def test_one_reset_switch_a_node_with_its_gate_and_size():
    found = sc.reset_switches(TINY, "tiny")
    assert found == {"I1": [("rb", 1.0, 0.13)], "I2": [("rb", 1.0, 0.13)]}


def test_a_second_switch_is_counted():
    text = TINY.replace("C0 I1", "X9 I1 RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u\nC0 I1")
    assert len(sc.reset_switches(text, "tiny")["I1"]) == 2


def test_a_missing_switch_is_counted():
    text = TINY.replace("X0 I1 RB VDD VDD", "X0 I1 RB VSS VDD")
    assert sc.reset_switches(text, "tiny")["I1"] == []


@pytest.mark.parametrize("bad", ["X7 I1 RB VDD sg13_lv_pmos w=1u l=0.13u",     # four nodes
                                 "X7 I1 RB VDD VDD sg13_lv_pmos w=wide l=0.13u",
                                 "X7 I1 RB VDD VDD sg13_lv_pmos l=0.13u",
                                 "X7 I1 RB VDD VDD nokit_pmos w=1u l=0.13u"])
def test_an_unparsed_device_line_fails(bad):
    with pytest.raises(sc.CheckError):
        sc.transistors(TINY.replace("C0 I1", bad + "\nC0 I1"), "tiny")


def test_a_missing_cell_fails():
    with pytest.raises(sc.CheckError, match="no .subckt"):
        sc.reset_switches(TINY, "gate2p")


def test_ports_added_only_for_nets_that_exist():
    text, ports = sc.with_ports(TINY, "tiny", ("I1", "I2"))
    assert ports == ["X0", "E", "Q", "VDD", "VSS", "I1", "I2"]
    assert ".subckt tiny X0 E Q VDD VSS I1 I2" in text
    # names compare in lower case, as sign-off writes inner nets
    lower, _ = sc.with_ports(TINY.replace("I1", "i1"), "tiny", ("I1", "I2"))
    assert ".subckt tiny X0 E Q VDD VSS i1 I2" in lower
    with pytest.raises(sc.CheckError, match="no net I3"):
        sc.with_ports(TINY, "tiny", ("I1", "I3"))


def test_node_capacitance_against_the_written_capacitors(tmp_path):
    """10 fF and 12 fF written in the netlist, plus the reset switch's drain and overlap
    (a few tenths of a fF): each node reads its own, not the other's."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    c = sc.node_capacitance(TINY, "tiny", "typ", LIMITS, 0.8, tmp_path)
    assert 10.0 < c["I1"] < 11.0
    assert 12.0 < c["I2"] < 13.0
    assert c["I2"] - c["I1"] == pytest.approx(2.0, abs=0.05)


def test_nodes_stepped_together_leave_out_their_coupling(tmp_path):
    """With a 3 fF capacitor between I1 and I2, each node alone reads it; stepped together it
    carries no charge."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = TINY.replace("C1 I2 VSS 12f", "C1 I2 VSS 12f\nC2 I1 I2 3f")
    alone = sc.node_capacitance(text, "tiny", "typ", LIMITS, 0.8, tmp_path / "a")
    together = sc.node_capacitance(text, "tiny", "typ", LIMITS, 0.8, tmp_path / "b", together=True)
    assert alone["I1"] - together["I1"] == pytest.approx(3.0, abs=0.05)
    assert alone["I2"] - together["I2"] == pytest.approx(3.0, abs=0.05)
