"""ratioweight.char.arcs (which edges make which Liberty group) and run.assemble (the slowest
side state of each table point, the mean energy), on made-up figures in both orders."""

import pytest

from ratioweight.char import arcs, grids, run
from ratioweight.char.arcs import ArcError, Cell, Stim
from ratioweight.char.deck import Corner

MUX = Cell("mux2_x1", ["A0", "A1", "S"], ["X"], {"X": "(!S&A0)|(S&A1)"}, {"X": None})
EBUF = Cell("ebufn_x2", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
TYP = Corner("typ", "tt", 1.2, 25.0)


def groups(plan):
    return {(t.related_pin, t.timing_type, t.when): t for t in plan.timing}


def test_expressions_by_hand():
    tree = arcs.parse("(!S&A0)|(S&A1)")
    table = {(s, a0, a1): arcs.evaluate(tree, {"S": s, "A0": a0, "A1": a1})
             for s in (0, 1) for a0 in (0, 1) for a1 in (0, 1)}
    assert table == {(s, a0, a1): (a1 if s else a0) for (s, a0, a1) in table}
    assert arcs.evaluate(arcs.parse("A' * B + C ^ 1"), {"A": 0, "B": 1, "C": 1}) == 1
    assert arcs.minterm((("A0", 0), ("A1", 1))) == "!A0&A1"


@pytest.mark.parametrize("text", ["(A&B", "A&", "A$B", "A B)"])
def test_garbled_expression_fails(text):
    with pytest.raises(ArcError):
        arcs.parse(text)


def test_unknown_pin_or_shared_enable_fails():
    with pytest.raises(ArcError, match="not inputs"):
        Cell("c", ["A"], ["Z"], {"Z": "A&B"}, {"Z": None})
    with pytest.raises(ArcError, match="share pins"):
        Cell("c", ["A", "E"], ["Z"], {"Z": "A&E"}, {"Z": "E"})


def test_mux_arcs_as_the_kit_writes_them():
    found = groups(arcs.plan(MUX))
    assert set(found) == {("A0", "combinational", None), ("A1", "combinational", None),
                          ("S", "combinational", "!A0&A1"), ("S", "combinational", "A0&!A1"),
                          ("S", "combinational", None)}
    a0 = found[("A0", "combinational", None)]
    assert a0.timing_sense == "positive_unate"
    # A0 moves X only while S = 0, with A1 either way: both side states are simulated
    assert sorted(s.when for s in a0.rise) == ["!A1&!S", "A1&!S"]
    assert all(s.edge == "rise" for s in a0.rise) and all(s.edge == "fall" for s in a0.fall)
    neg = found[("S", "combinational", "A0&!A1")]
    assert neg.timing_sense == "negative_unate"
    assert [s.edge for s in neg.rise] == ["fall"]      # X rises when S falls
    both = found[("S", "combinational", None)]
    assert both.timing_sense == "non_unate"
    assert sorted((s.edge, s.when) for s in both.rise) == [("fall", "A0&!A1"), ("rise", "!A0&A1")]


def test_three_state_arcs_start_at_the_other_rail():
    plan = arcs.plan(EBUF)
    found = groups(plan)
    enable = found[("TE_B", "three_state_enable", None)]
    disable = found[("TE_B", "three_state_disable", None)]
    assert (enable.timing_sense, disable.timing_sense) == ("negative_unate", "positive_unate")
    up = enable.rise[0]
    assert (up.edge, up.when) == ("fall", "A")
    # Z rises to 1 on enable, so it was pulled to 0 and released
    assert arcs.output_plan(EBUF, up)["Z"] == (0, 1, (0, True))
    # the passive enable onto the level Z holds starts at that level
    same = Stim("passive", "TE_B", "fall", (("A", 1),))
    assert arcs.output_plan(EBUF, same)["Z"] == (1, 1, (1, True))
    # disable: cell_rise is 0 -> Z (A = 0)
    assert [s.when for s in disable.rise] == ["!A"]
    assert [s.when for s in disable.fall] == ["A"]
    assert plan.offcaps["Z"] and all(dict(s.state)["TE_B"] == 1 for s in plan.offcaps["Z"])
    assert len(plan.leakage) == 4


def fake_results(cell, plan, delay_of):
    """Every stim at every point, delay_of(stim) ns; energy 1 fJ plus the same number of fJ."""
    results = {}
    slews, loads = grids.SLEWS_NS, grids.loads_pf(cell.name)
    stims = {s for t in plan.timing for s in t.rise + t.fall}
    stims |= {s for g in plan.input_power for s in g.rise + g.fall}
    for stim in stims:
        for slew in slews:
            for load in loads:
                d = delay_of(stim) * 1e-9
                results[(stim, slew, load)] = {"delay": {"X": d}, "slew": {"X": 2 * d},
                                               "energy": (1 + delay_of(stim)) * 1e-15}
    for edges in plan.caps.values():
        for stim in edges["rise"] + edges["fall"]:
            results[(stim, grids.CAP_SLEW_NS, loads[0])] = {"cap": 2e-15}
    return results


@pytest.mark.parametrize("slow_state", ["!A1&!S", "A1&!S"])
def test_slowest_side_state_is_taken_whichever_comes_first(slow_state):
    plan = arcs.plan(MUX)
    target = run.Target(MUX, ["A0", "A1", "S", "X", "VDD", "VSS"], "x/extracted/mux2_x1.spice", 1.0)
    results = fake_results(MUX, plan, lambda s: 0.3 if s.when == slow_state else 0.1)
    leakage = [(state, 1e-10) for state in plan.leakage]
    data = run.assemble(target, TYP, plan, results, leakage, 1)
    a0 = next(t for t in data["timing"] if t["related_pin"] == "A0")
    assert {v for row in a0["cell_rise"] for v in row} == {0.3}
    assert {v for row in a0["fall_transition"] for v in row} == {0.6}
    # internal power is the mean over the side states: (1.3 + 1.1) / 2 fJ in pJ
    power = next(g for g in data["internal_power"] if g["related_pin"] == "A0")
    assert power["rise_power"][0][0] == pytest.approx(1.2e-3)


@pytest.mark.parametrize("slow", [("rise", "!A0&A1"), ("fall", "A0&!A1")])
def test_non_unate_arc_takes_the_slower_of_both_senses(slow):
    plan = arcs.plan(MUX)
    target = run.Target(MUX, ["A0", "A1", "S", "X", "VDD", "VSS"], "x/extracted/mux2_x1.spice", 1.0)
    results = fake_results(MUX, plan, lambda s: 0.5 if (s.edge, s.when) == slow else 0.2)
    data = run.assemble(target, TYP, plan, results, [(s, 1e-10) for s in plan.leakage], 1)
    both = next(t for t in data["timing"] if t["related_pin"] == "S" and t["when"] is None)
    assert both["cell_rise"][0][0] == 0.5
    assert both["cell_fall"][0][0] == 0.2


def test_missing_result_fails():
    plan = arcs.plan(MUX)
    target = run.Target(MUX, ["A0", "A1", "S", "X", "VDD", "VSS"], "x/extracted/mux2_x1.spice", 1.0)
    results = fake_results(MUX, plan, lambda s: 0.1)
    results.pop(next(iter(results)))
    with pytest.raises(run.CharError, match="no result"):
        run.assemble(target, TYP, plan, results, [(s, 1e-10) for s in plan.leakage], 1)
