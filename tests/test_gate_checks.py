"""The STTL gates as `signoff extract` writes them: one PMOS reset switch on each summing node,
all of one size, gated by RB (design review R1); C(I1) and C(I2) within 3 % of each other at
each gate's critical common modes, at typ and slow (S2), by simulation of the netlist
(ratioweight/sttl_checks.py)."""

from functools import lru_cache
from pathlib import Path

import pytest

from gdsread import extract
from ratioweight import sttl_checks as sc

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"
GATES = {"gate2p": 2, "gate4p": 4, "gate6p": 6}
S2_PCT = 3.0
# U at each corner for the critical common modes, V (doc/study.md: 70 mV at slow by design,
# 74.1 mV at typ); the critical decisions of threshold T sit at VDD - (7.25 - T) U (v = T) and
# VDD - (7.75 - T) U (v = T - 1).
UNIT_V = {"typ": 0.0741, "slow": 0.070}
VDD = {"typ": 1.2, "slow": 1.08}


@lru_cache(maxsize=None)
def extracted(cell: str) -> str:
    return extract(cell)


@pytest.mark.parametrize("gate", sorted(GATES))
def test_one_reset_switch_a_summing_node(gate):
    found = sc.reset_switches(extracted(gate), gate)
    assert {n: len(s) for n, s in found.items()} == {"I1": 1, "I2": 1}, found
    sizes = {(w, l) for s in found.values() for _, w, l in s}
    gates = {g for s in found.values() for g, _, _ in s}
    assert len(sizes) == 1, sizes
    assert gates == {"rb"}, gates


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("gate", sorted(GATES))
def test_summing_nodes_agree_within_3_percent(gate, corner, tmp_path):
    t = GATES[gate]
    for k, steps in enumerate((7.25 - t, 7.75 - t)):
        cm = VDD[corner] - steps * UNIT_V[corner]
        c = sc.node_capacitance(extracted(gate), gate, corner, LIMITS, cm, tmp_path / str(k))
        assert abs(c["I2"] - c["I1"]) / c["I1"] * 100 <= S2_PCT, (cm, c)
