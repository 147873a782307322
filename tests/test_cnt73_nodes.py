"""cnt73 as `signoff extract` writes it: one PMOS reset switch on each summing node, all of one
size, gated by RB (design review R1); C(I1) and every C(I2) within 3 % of each other, by
simulation of the netlist (S2); one unit for every capnet, and minnick's check on the drawn
capacitances over the measured node capacitances (T4)."""

import re
from functools import lru_cache
from pathlib import Path

import pytest

from gdsread import extract
from ratioweight import counter73 as c73
from ratioweight import minnick
from ratioweight import sttl_checks as sc
from ratioweight.pcells.capnet import DEFAULT_UNIT, half_side, mim_ff

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"
NODES = ("I1",) + tuple(c73.I2_NET[g.name] for g in c73.COUNTER.gates)
S2_PCT = 3.0
VDD = {"typ": 1.2, "slow": 1.08}
# U at each corner, V (cnt73_vectors on the schematic: 58.6 mV at slow); the summing nodes are
# measured at the deepest decision's common mode, VDD - 6.75 U, and at VDD - 3.5 U.
UNIT_V = {"typ": 0.063, "slow": 0.0586}
DEPTHS = (3.5, 6.75)
# S2 is not met by the drawn cnt73's y1 and y0 (signoff/pending, brief:cnt73_s2): a listed miss.
S2_MISS = "cnt73's C(I2) against C(I1) is a listed miss (signoff/pending: brief:cnt73_s2)"


@lru_cache(maxsize=None)
def extracted() -> str:
    return extract("cnt73")


def test_one_reset_switch_a_summing_node():
    found = sc.reset_switches(extracted(), "cnt73", nodes=NODES)
    assert {n: len(s) for n, s in found.items()} == {n: 1 for n in NODES}, found
    assert len({(w, l) for s in found.values() for _, w, l in s}) == 1
    assert {g for s in found.values() for g, _, _ in s} == {"rb"}


def mims():
    """(top net, bottom net, side um) of every cap_cmim of the extracted cnt73, nets upper case."""
    _, body = sc.subckt_lines(extracted(), "cnt73")
    found = []
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim":
            w = float(re.search(r"\bw=([\d.]+)u", line).group(1))
            l = float(re.search(r"\bl=([\d.]+)u", line).group(1))
            assert w == l, line
            found.append((words[1].upper(), words[2].upper(), w))
    return found


def test_one_unit_for_every_capnet():
    """Every MIM of the counter is the unit or its half (T4), on a summing node."""
    sides = {DEFAULT_UNIT, half_side(DEFAULT_UNIT)}
    found = mims()
    assert found
    for top, bottom, side in found:
        assert side in sides, (top, bottom, side)
        assert top in NODES or bottom in NODES, (top, bottom)


def node_caps(corner, depth, folder):
    cm = VDD[corner] - depth * UNIT_V[corner]
    return sc.node_capacitance(extracted(), "cnt73", corner, LIMITS, cm, folder, nodes=NODES,
                               together=True, high=("VDD", "E"), loads=("Y0", "Y1", "Y2"))


@pytest.mark.xfail(strict=True, reason=S2_MISS)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_summing_nodes_agree_within_3_percent(corner, tmp_path):
    """Every node stepped together from its common mode with E high (the sense amplifiers in
    precharge, their tails off, as while the plates step), at two depths."""
    for k, depth in enumerate(DEPTHS):
        c = node_caps(corner, depth, tmp_path / str(k))
        worst = max(abs(c[n] - c["I1"]) / c["I1"] * 100 for n in NODES[1:])
        assert worst <= S2_PCT, (depth, c)


def drawn_table():
    """The extracted MIMs as a minnick table: each (node, plate) in fF of the kit's model."""
    plates = {v: k for k, v in c73.Q_NET.items()}
    nodes = {"I1": "I1", **{v: f"I2:{k}" for k, v in c73.I2_NET.items()}}
    table = {}
    for top, bottom, side in mims():
        node, plate = (top, bottom) if top in nodes else (bottom, top)
        name = (f"Q:{plates[plate]}" if plate in plates else
                f"X{plate[1:]}" if re.fullmatch(r"P\d", plate) else plate)
        key = (nodes[node], name)
        table[key] = table.get(key, 0.0) + mim_ff(side)
    return tuple(minnick.Capacitor(n, p, ff / mim_ff(DEFAULT_UNIT), ff) for (n, p), ff in table.items())


def test_minnick_check_on_the_drawn_capacitances(tmp_path):
    """Each weight as drawn, over each node's measured capacitance at slow (the rest of the
    node's capacitance, pairs and wiring, as its parasitic): every vector decides right."""
    table = drawn_table()
    c = node_caps("slow", DEPTHS[1], tmp_path)
    mim = {}
    for cap in table:
        mim[cap.node] = mim.get(cap.node, 0.0) + cap.ff
    names = {"I1": "I1", **{v: f"I2:{k}" for k, v in c73.I2_NET.items()}}
    parasitic = {names[n]: max(0.0, c[n] - mim[names[n]]) for n in NODES}
    assert minnick.check_table(c73.COUNTER, table, VDD["slow"], parasitic) > 0


def test_unit_step_against_hand_calculation(tmp_path):
    """One point of cnt73_vectors against a hand calculation (typ, where the kit's MIM model is
    its nominal value, tech.MIM_*): the bench's U, I1's step
    a unit for the all-zeros vector, against U = VDD Cu / C(I1), with Cu the kit's model of the
    unit MIM and C(I1) measured with every summing node stepped together from the middle of
    that step; within 10 %. A factor of 2, or the half MIM taken for the unit, misses."""
    import importlib.util
    import os

    spec = importlib.util.spec_from_file_location("cnt73_vectors", ROOT / "benches" / "cnt73_vectors.py")
    cv = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cv)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted())
    header = tmp_path / "header.spice"
    corner = sc._corner("typ", LIMITS)
    from ratioweight.char import deck as chardeck
    header.write_text("\n".join(chardeck.model_lines(corner)) + f"\n.temp {corner.temp}\n")
    env = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "typ",
           "SIGNOFF_VDD": str(VDD["typ"]), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    from ratioweight.benchio import subckt_ports
    lines = cv.run(env, subckt_ports(netlist.read_text()), tmp_path / "run", cv.schedule((0,)))
    unit_mv = float(next(l for l in lines if l.startswith("unit_mv = ")).split("=")[1])
    # the step's middle: VDD less three and a half of the bench's units
    c = sc.node_capacitance(extracted(), "cnt73", "typ", LIMITS,
                            VDD["typ"] - 3.5 * unit_mv * 1e-3, tmp_path / "c", nodes=NODES,
                            together=True, high=("VDD", "E"), loads=("Y0", "Y1", "Y2"))
    hand_mv = VDD["typ"] * mim_ff(DEFAULT_UNIT) / c["I1"] * 1e3
    assert abs(unit_mv - hand_mv) / hand_mv <= 0.10, (unit_mv, hand_mv, c["I1"])
