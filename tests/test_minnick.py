"""ratioweight.minnick: the (7,3) and (15,4) Minnick counters and their reset-based capacitor tables."""

import math
import re
from dataclasses import replace

import pytest

from ratioweight import minnick
from ratioweight.minnick import Capacitor, Counter, Gate, capacitor_table, check_table, counter, margins, node_levels

# The cnt73 design point of architecture sections 6 and 7: slow-corner VDD, unit, I1 ballast.
VDD, UNIT, BALLAST = 1.08, 4.35, 20.0


def sgn(x):
    return 1 if x >= 0 else 0


def plus(v, t):
    return sgn(v - t)


def paper_7_3(v):
    """Equations (3), section 4.1, of both papers. The parallel-counter paper prints the last line's
    output as y_2; it is y_0, as the multiplication paper prints it."""
    y2 = plus(v, 4)
    y1 = sgn(v - 2 - 4 * plus(v, 4))
    y0 = sgn(v - 1 - 2 * plus(v, 2) - 2 * plus(v, 4) - 2 * plus(v, 6))
    return (y2, y1, y0)


def paper_15_4(v):
    """Equations (4), section 4.1, of the multiplication paper."""
    y3 = plus(v, 8)
    y2 = sgn(v - 4 - 8 * plus(v, 8))
    y1 = sgn(v - 2 - 4 * plus(v, 4) - 4 * plus(v, 8) - 4 * plus(v, 12))
    y0 = sgn(v - 1 - 2 * plus(v, 2) - 2 * plus(v, 4) - 2 * plus(v, 6) - 2 * plus(v, 8)
             - 2 * plus(v, 10) - 2 * plus(v, 12) - 2 * plus(v, 14))
    return (y3, y2, y1, y0)


def vectors(m):
    return [tuple((k >> i) & 1 for i in range(m)) for k in range(2**m)]


def half_unit(unit, ballast, m=7, vdd=1.0):
    return vdd * 0.5 * unit / (m * unit + ballast)


def edit(table, node, plate, units, unit=UNIT):
    """TABLE with the capacitor (NODE, PLATE) set to UNITS and NODE's ballast taking up the difference."""
    old = next(c for c in table if c.node == node and c.plate == plate)
    moved = (units - old.units) * unit
    out = []
    for c in table:
        if c is old:
            c = replace(c, units=units, ff=units * unit)
        elif c.node == node and c.plate == "VSS":
            c = replace(c, ff=c.ff - moved, units=(c.ff - moved) / unit)
            assert c.ff >= 0
        out.append(c)
    return tuple(out)


@pytest.mark.parametrize("m, paper, vectors_checked", [(7, paper_7_3, 128), (15, paper_15_4, 32768)])
def test_counter_matches_the_papers_on_every_vector(m, paper, vectors_checked):
    c = counter(m)
    for bits in vectors(m):
        assert c.count(bits) == paper(sum(bits)), bits
    assert c.check() == vectors_checked


def test_gates_and_negative_weights_as_the_papers_give_them():
    assert counter(7).gates == (
        Gate("2+", 1, 2, ()), Gate("4+", 1, 4, ()), Gate("6+", 1, 6, ()),
        Gate("y1", 2, 2, (("4+", 4),)),
        Gate("y0", 2, 1, (("2+", 2), ("4+", 2), ("6+", 2))),
    )
    assert counter(7).outputs == ("4+", "y1", "y0")
    c15 = counter(15)
    assert [g.name for g in c15.layer1()] == [f"{t}+" for t in range(2, 15, 2)]
    assert all(g.negative == () and g.threshold == int(g.name[:-1]) for g in c15.layer1())
    assert c15.layer2() == (
        Gate("y2", 2, 4, (("8+", 8),)),
        Gate("y1", 2, 2, (("4+", 4), ("8+", 4), ("12+", 4))),
        Gate("y0", 2, 1, tuple((f"{t}+", 2) for t in range(2, 15, 2))),
    )
    assert c15.outputs == ("8+", "y2", "y1", "y0")
    assert minnick.SUPPORTED == {7: 3, 15: 4}


@pytest.mark.parametrize("m", [3, 5, 31, 0, -7, "7", 7.5, 7.0, None])
def test_unsupported_sizes_name_the_supported_ones(m):
    with pytest.raises(ValueError, match=r"supported: \(7,3\), \(15,4\)"):
        counter(m)


def test_unknown_gate_names_the_gates():
    with pytest.raises(KeyError, match="2\\+, 4\\+, 6\\+, y1, y0"):
        counter(7).gate("8+")
    assert counter(7).gate("y1").threshold == 2


@pytest.mark.parametrize("bits", [(0,) * 6, (0,) * 8, (0, 0, 0, 2, 0, 0, 0), (0, 0, 0, -1, 0, 0, 0),
                                  (1.0, 0, 0, 0, 0, 0, 0), "1010101", None, 127])
def test_decide_and_count_reject_a_wrong_vector(bits):
    c = counter(7)
    with pytest.raises(ValueError):
        c.decide(bits)
    with pytest.raises(ValueError):
        c.count(bits)


def test_check_names_the_first_wrong_vector():
    c = counter(7)
    wrong = Counter(7, 3, c.gates[:-1] + (replace(c.gate("y0"), threshold=2),), c.outputs)
    with pytest.raises(ValueError, match=r"X0\.\.X6 = 1000000 \(v = 1\) counts 000, expected 001"):
        wrong.check()


def test_capacitor_table_of_7_3():
    table = capacitor_table(counter(7))
    threshold = {c.node: c.units for c in table if c.plate == "R"}
    assert threshold == {"I2:2+": 5.5, "I2:4+": 3.5, "I2:6+": 1.5, "I2:y1": 1.5, "I2:y0": 0.5}
    negative = {(c.node, c.plate): c.units for c in table if c.plate.startswith("Q:")}
    assert negative == {("I2:y1", "Q:4+"): 4, ("I2:y0", "Q:2+"): 2, ("I2:y0", "Q:4+"): 2, ("I2:y0", "Q:6+"): 2}
    assert [c.plate for c in table if c.node == "I1"] == [f"X{i}" for i in range(7)]  # no 0 fF ballast
    assert all(c.units * 2 == int(c.units * 2) for c in table if c.plate != "VSS")


@pytest.mark.parametrize("unit, ballast", [(1.0, 0.0), (4.35, 20.0)])
def test_every_node_sums_to_m_units_and_ballast(unit, ballast):
    table = capacitor_table(counter(7), unit, ballast)
    nodes = {c.node for c in table}
    assert len(nodes) == 6
    for node in nodes:
        caps = [c for c in table if c.node == node]
        assert math.fsum(c.ff for c in caps) == pytest.approx(7 * unit + ballast)
        assert all(c.ff == pytest.approx(c.units * unit) for c in caps)
    assert any(c.node == "I1" and c.plate == "VSS" for c in table) == (ballast > 0)


@pytest.mark.parametrize("unit, ballast", [(0, 0.0), (-1, 0.0), (math.nan, 0.0), (math.inf, 0.0), ("4.35", 0.0),
                                           (1.0, -1), (1.0, -1e-9), (1.0, math.nan)])
def test_capacitor_table_rejects_a_bad_unit_or_ballast(unit, ballast):
    with pytest.raises(ValueError):
        capacitor_table(counter(7), unit, ballast)


def test_capacitor_table_takes_a_unit_just_above_zero():
    assert check_table(counter(7), capacitor_table(counter(7), 1e-9, 0.0)) == pytest.approx(half_unit(1, 0))


@pytest.mark.parametrize("m, unit, ballast", [(7, 1.0, 0.0), (7, UNIT, BALLAST), (15, UNIT, BALLAST)])
def test_check_table_passes_with_half_a_unit(m, unit, ballast):
    table = capacitor_table(counter(m), unit, ballast)
    assert check_table(counter(m), table) == pytest.approx(half_unit(unit, ballast, m), rel=1e-9)


def test_check_table_fails_on_an_input_unit_moved():
    """X0 at 2 units and X1 at 0: the vector with X0 alone reads as v = 2, and 2+ says so."""
    table = capacitor_table(counter(7), UNIT, BALLAST)
    table = tuple(replace(c, units=2.0, ff=2 * UNIT) if c.plate == "X0" else
                  replace(c, units=0.0, ff=0.0) if c.plate == "X1" else c for c in table)
    with pytest.raises(ValueError, match=r"vector X0\.\.X6 = 1000000 \(v = 1\), gate 2\+: decides 1, expected 0"):
        check_table(counter(7), table, VDD)


def test_check_table_fails_on_y0_threshold_one_unit_high():
    """y0's threshold capacitor at 1.5 units (the unit taken from its ballast): y0 reads 1 at v = 0."""
    table = edit(capacitor_table(counter(7), UNIT, BALLAST), "I2:y0", "R", 1.5)
    with pytest.raises(ValueError, match=r"vector X0\.\.X6 = 0000000 \(v = 0\), gate y0: decides 1, expected 0"):
        check_table(counter(7), table, VDD)


@pytest.mark.parametrize("gate, ballast, vector", [("2+", 0.0, "1000000"), ("2+", BALLAST, "1000000"),
                                                   ("y0", BALLAST, "0000000")])
def test_check_table_fails_on_a_node_one_unit_short(gate, ballast, vector):
    """I2 one unit short of I1 (a unit of its ballast left out, nothing trimmed): every step on I2
    grows by C(I1) / (C(I1) - Cu), which moves the gate's threshold by more than half a unit where
    its falling capacitance is large: 2+ reads 1 at v = 1, y0 at v = 0."""
    table = capacitor_table(counter(7), UNIT, ballast)
    short = tuple(replace(c, ff=c.ff - UNIT, units=c.units - 1) if (c.node, c.plate) == (f"I2:{gate}", "VSS")
                  else c for c in table)
    with pytest.raises(ValueError, match=rf"vector X0\.\.X6 = {vector} .*, gate {re.escape(gate)}: decides 1"):
        check_table(counter(7), short, VDD)


def test_a_scaled_node_decides_as_the_trimmed_one():
    """Every capacitor of y0's I2 scaled so that the node is one unit short of I1: this does not break
    the decisions. A node's level depends only on its capacitors' ratios, so the scaled node sits at
    the levels of the trimmed one; the failure of scaling (review S2) comes from pair and reset charge
    on unequal nodes, which this table does not carry."""
    c = counter(7)
    table = capacitor_table(c, UNIT, BALLAST)
    total = 7 * UNIT + BALLAST
    scale = (total - UNIT) / total
    scaled = tuple(replace(x, ff=x.ff * scale, units=x.units * scale) if x.node == "I2:y0" else x for x in table)
    assert math.fsum(x.ff for x in scaled if x.node == "I2:y0") == pytest.approx(total - UNIT)
    for bits in [(0,) * 7, (1,) * 7, (1, 1, 1, 0, 0, 0, 0)]:
        assert node_levels(c, scaled, VDD, bits) == pytest.approx(node_levels(c, table, VDD, bits), abs=1e-12)
    assert check_table(c, scaled, VDD) == pytest.approx(half_unit(UNIT, BALLAST, vdd=VDD))


def test_margins_are_half_units_and_y0_at_v0_is_deepest():
    """Each |I1 - I2| is an odd number of half units: half a unit on each side of every gate's
    threshold (every v for y0), more further away (2+ at v = 0: 1.5 units)."""
    c = counter(7)
    records = margins(c, capacitor_table(c, UNIT, BALLAST), VDD)
    assert len(records) == 5 * 8
    half = half_unit(UNIT, BALLAST, vdd=VDD)
    for r in records:
        halves = abs(r["signed_margin"]) / half
        assert halves == pytest.approx(round(halves), abs=1e-9) and round(halves) % 2 == 1, r
        assert (r["signed_margin"] > 0) == (r["expected"] == 1) and r["decision"] == r["expected"], r
        assert r["common_mode"] == pytest.approx((r["i1"] + r["i2"]) / 2)
    for g in c.gates:
        for side in (0, 1):
            near = min(abs(r["signed_margin"]) for r in records if r["gate"] == g.name and r["expected"] == side)
            assert near == pytest.approx(half, rel=1e-9), (g.name, side)
    assert all(abs(r["signed_margin"]) == pytest.approx(half) for r in records if r["gate"] == "y0")
    deepest = next(r for r in records if (r["gate"], r["v"]) == ("y0", 0))
    assert all(r["common_mode"] > deepest["common_mode"] for r in records if r is not deepest)
    assert deepest["common_mode"] == pytest.approx(VDD - 6.75 * VDD * UNIT / (7 * UNIT + BALLAST))


def test_a_parasitic_on_i1_alone_shows_in_the_margins():
    """5 fF on I1 alone (about 1.15 units) shrinks every step on I1: the margins spread, and y0 at
    v = 0, whose I2 falls by 6.5 units, decides 1."""
    c = counter(7)
    table = capacitor_table(c, UNIT, BALLAST)
    records = margins(c, table, VDD, parasitic_ff={"I1": 5.0})
    sizes = sorted(abs(r["signed_margin"]) for r in records)
    assert sizes[-1] - sizes[0] > 1e-3
    y0 = next(r for r in records if (r["gate"], r["v"]) == ("y0", 0))
    assert (y0["decision"], y0["expected"]) == (1, 0)
    with pytest.raises(ValueError, match=r"X0\.\.X6 = 0000000 \(v = 0\), gate y0: decides 1"):
        check_table(c, table, VDD, parasitic_ff={"I1": 5.0})


def test_least_margin_found_first_and_late():
    """The least |I1 - I2| at the first vector checked (1 fF on I1: y0 at v = 0), and first met at
    vector 63 after smaller-numbered vectors of larger margins (6+'s threshold capacitor at 1.4
    units, 0.1 unit moved to its ballast: 0.4 unit at v = 6)."""
    c = counter(7)
    table = capacitor_table(c, UNIT, BALLAST)
    records = margins(c, table, VDD, parasitic_ff={"I1": 1.0})
    first = min(records, key=lambda r: abs(r["signed_margin"]))
    assert (first["gate"], first["v"]) == ("y0", 0)
    least = check_table(c, table, VDD, parasitic_ff={"I1": 1.0})
    assert least == pytest.approx(abs(first["signed_margin"]))
    assert least < 0.9 * half_unit(UNIT, BALLAST, vdd=VDD)

    late = edit(table, "I2:6+", "R", 1.4)
    assert check_table(c, late, VDD) == pytest.approx(0.8 * half_unit(UNIT, BALLAST, vdd=VDD))
    records = margins(c, late, VDD)
    last = min(records, key=lambda r: abs(r["signed_margin"]))
    assert (last["gate"], last["v"]) == ("6+", 6)


def test_node_levels_by_charge_sharing():
    c = counter(7)
    table = capacitor_table(c, 1.0, 0.0)
    levels = node_levels(c, table, 1.0, (1, 1, 1, 0, 0, 0, 0))
    assert set(levels) == {"I1", "I2:2+", "I2:4+", "I2:6+", "I2:y1", "I2:y0"}
    assert levels["I1"] == pytest.approx(1 - 4 / 7)
    assert levels["I2:2+"] == pytest.approx(1 - 5.5 / 7)
    assert levels["I2:y1"] == pytest.approx(1 - (1.5 + 4) / 7)  # 4+ false: its Q plate falls
    assert levels["I2:y0"] == pytest.approx(1 - (0.5 + 2 + 2) / 7)  # 2+ true, 4+ and 6+ false
    with_parasitic = node_levels(c, table, 1.0, (1, 1, 1, 0, 0, 0, 0), parasitic_ff={"I2:y0": 1.0})
    assert with_parasitic["I2:y0"] == pytest.approx(1 - 4.5 / 8)


@pytest.mark.parametrize("garble", ["missing node", "unknown plate", "input past m", "Q of layer 2", "Q on I1",
                                    "negative ff", "not a capacitor", "unknown node"])
def test_check_table_rejects_a_garbled_table(garble):
    c = counter(7)
    table = list(capacitor_table(c))
    if garble == "missing node":
        table = [x for x in table if x.node != "I2:y0"]
    elif garble == "unknown plate":
        table.append(Capacitor("I2:y0", "VDD", 1.0, 1.0))
    elif garble == "input past m":
        table.append(Capacitor("I1", "X7", 1.0, 1.0))
    elif garble == "Q of layer 2":
        table.append(Capacitor("I2:y0", "Q:y1", 1.0, 1.0))
    elif garble == "Q on I1":
        table.append(Capacitor("I1", "Q:2+", 1.0, 1.0))
    elif garble == "negative ff":
        table.append(Capacitor("I1", "VSS", -1.0, -1.0))
    elif garble == "not a capacitor":
        table.append(("I1", "X0", 1.0, 1.0))
    elif garble == "unknown node":
        table.append(Capacitor("I2:8+", "R", 1.0, 1.0))
    with pytest.raises(ValueError):
        check_table(c, table)


@pytest.mark.parametrize("vdd, parasitic", [(0.0, None), (-1.0, None), (math.nan, None), (1.0, {"I3": 1.0}),
                                            (1.0, {"I1": -1.0}), (1.0, [("I1", 1.0)])])
def test_check_table_rejects_a_bad_supply_or_parasitic(vdd, parasitic):
    c = counter(7)
    with pytest.raises(ValueError):
        check_table(c, capacitor_table(c), vdd, parasitic_ff=parasitic)


def test_check_table_rejects_a_tie():
    """y0's threshold capacitor at 1.0 unit (half a unit from its ballast): I1 = I2 at v = 0."""
    table = edit(capacitor_table(counter(7), UNIT, BALLAST), "I2:y0", "R", 1.0)
    with pytest.raises(ValueError, match=r"0000000 \(v = 0\), gate y0: ties"):
        check_table(counter(7), table, VDD)


def test_input_weights_are_one_unit_an_input():
    """The shared input network I1: one unit on each of the m inputs, X0 first."""
    assert minnick.input_weights(7) == (1.0,) * 7
    assert minnick.input_weights(15) == (1.0,) * 15
    with pytest.raises(ValueError, match="supported"):
        minnick.input_weights(5)
