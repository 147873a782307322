"""The block's OpenSTA figures against a hand calculation, and the report reader's failures.

Sign-off does not time the block, so one stage of each row cell in the committed OpenSTA
reports (tests/cases/block/sta_CORNER.txt, from `make block`) is recomputed from the
committed Liberty by bilinear interpolation at the stage's input slew and load: the delay
must agree within 1 %, and the other edge's table must miss by more than that, so that a
swapped edge, a swapped sense (mux2_x1's conditional arcs) or a factor of 2 shows. OpenSTA's
driver slew comes from its effective-capacitance model of the routed net and is not compared.
"""

import bisect
import re
from pathlib import Path

import pytest

from ratioweight.block import BlockError, parse_size, parse_sta
from ratioweight.char import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["ebufn_x2", "mux2_x1"]


def _floats(text):
    return [float(v) for v in text.split(",")]


def interpolate(table, slew, load):
    """Bilinear interpolation of a Liberty table (index_1 input slew, index_2 load)."""
    i1, i2 = _floats(table.complex["index_1"][0]), _floats(table.complex["index_2"][0])
    rows = [_floats(r) for r in table.complex["values"]]

    def segment(axis, v):
        k = max(0, min(len(axis) - 2, bisect.bisect_right(axis, v) - 1))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])

    i, t = segment(i1, slew)
    j, u = segment(i2, load)
    lo = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * u
    hi = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * u
    return lo + (hi - lo) * t


def stage_of(sta, cell):
    """(input pin line, output pin line) of CELL's stage on the path through it."""
    stages = sta["through"][cell]["stages"]
    for k, s in enumerate(stages):
        if s["cell"] == cell and s["cap"] is not None:
            return stages[k - 1], s
    raise AssertionError(f"no stage of {cell}")


def hand_delay(lib, cell, inp, out, edge):
    """The worst of CELL's arcs from inp to out for an output EDGE, as OpenSTA takes it on a
    max path without case analysis; and (sense, when) of the arc that gives it."""
    group = next(g for g in lib.sub("cell") if g.args[0] == cell)
    pin = next(g for g in group.sub("pin") if g.args[0] == out["pin"].split("/")[1])
    best = None
    for timing in pin.sub("timing"):
        if timing.attrs.get("related_pin") != inp["pin"].split("/")[1]:
            continue
        table = timing.sub(f"cell_{edge}")
        if not table:
            continue
        d = interpolate(table[0], inp["slew"], out["cap"])
        if best is None or d > best[0]:
            best = (d, timing.attrs.get("timing_sense"), timing.attrs.get("when"))
    assert best, f"no {edge} arc of {cell}"
    return best


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_row_cell_stage_delay_against_liberty_by_hand(corner, cell):
    lib = liberty.read_liberty(ROOT / "lib" / f"ratioweight_{corner}.lib")
    sta = parse_sta((CASES / f"sta_{corner}.txt").read_text(), CELLS)
    inp, out = stage_of(sta, cell)
    other = {"rise": "fall", "fall": "rise"}[out["edge"]]
    hand, _, _ = hand_delay(lib, cell, inp, out, out["edge"])
    wrong, _, _ = hand_delay(lib, cell, inp, out, other)
    assert out["delay"] == pytest.approx(hand, rel=0.01)
    assert abs(wrong - out["delay"]) > 0.01 * out["delay"], "the other edge cannot be told apart here"


def test_mux_select_stage_takes_the_worst_conditional_arc():
    # OpenSTA takes the negative-unate arc (A0&!A1) on the max path; the positive-unate one is
    # about a fifth faster, so a swapped sense would show.
    lib = liberty.read_liberty(ROOT / "lib" / "ratioweight_slow.lib")
    sta = parse_sta((CASES / "sta_slow.txt").read_text(), CELLS)
    inp, out = stage_of(sta, "mux2_x1")
    assert inp["pin"].endswith("/S")
    group = next(g for g in lib.sub("cell") if g.args[0] == "mux2_x1")
    pin = next(g for g in group.sub("pin") if g.args[0] == "X")
    arcs = {t.attrs.get("when"): interpolate(t.sub(f"cell_{out['edge']}")[0], inp["slew"], out["cap"])
            for t in pin.sub("timing") if t.attrs.get("related_pin") == "S"}
    assert out["delay"] == pytest.approx(arcs["A0&!A1"], rel=0.01)
    assert arcs["!A0&A1"] < 0.9 * out["delay"]


def test_slack_line_and_corner():
    text = (CASES / "sta_slow.txt").read_text()
    sta = parse_sta(text, CELLS)
    assert sta["corner"] == "slow" and sta["periods"] == {"clk": 2.0}
    last = text.strip().splitlines()[-1].split()
    assert last[:3] == ["slack", "slow", "setup"] and last[4] == "hold"
    assert (sta["setup"], sta["hold"]) == (float(last[3]), float(last[5]))
    # The worst paths that the report lists give the slack line's figures.
    listed = [float(line.split()[0]) for line in (CASES / "sta_slow.txt").read_text().splitlines()
              if line.strip().endswith("slack (MET)") or line.strip().endswith("slack (VIOLATED)")]
    assert min(listed) == pytest.approx(min(sta["setup"], sta["hold"]))
    assert sta["setup"] in listed and sta["hold"] in listed


@pytest.mark.parametrize("cut", ["corner slow\n", "period clk 2.000000\n", "violators:\n",
                                 "through mux2_x1 a_mux0\n"])
def test_report_without_a_section_fails(cut):
    text = (CASES / "sta_slow.txt").read_text().replace(cut, "", 1)
    with pytest.raises(BlockError):
        parse_sta(text, CELLS)


def test_report_slack_line_garbled_or_of_another_corner_fails():
    text = (CASES / "sta_slow.txt").read_text()
    with pytest.raises(BlockError):
        parse_sta(re.sub(r"slack slow setup \S+", "slack slow setup n/a", text), CELLS)
    with pytest.raises(BlockError):
        parse_sta(text.replace("slack slow setup", "slack typ setup"), CELLS)
    with pytest.raises(BlockError):
        parse_sta("", CELLS)


def test_size_report():
    size = parse_size("die 82.56 79.38\ncore 45.12 41.58\nmaster mux2_x1 6 14.5152\n")
    assert size["core"] == (45.12, 41.58) and size["masters"]["mux2_x1"] == (6, 14.5152)
    with pytest.raises(BlockError):
        parse_size("core 45.12 41.58\nmaster mux2_x1 6 14.5152\n")
    with pytest.raises(BlockError):
        parse_size("die 82.56 79.38\ncore 45.12 41.58\n")


def test_worst_paths_are_the_ones_the_slack_line_names():
    text = (CASES / "sta_slow.txt").read_text()
    sta = parse_sta(text, CELLS)
    assert sta["worst"]["max"]["slack"] == sta["setup"] and sta["worst"]["min"]["slack"] == sta["hold"]
    assert sta["worst"]["max"]["end"].startswith("q[0] ")
    # A slack line that no listed path gives is a garbled report.
    last = text.strip().splitlines()[-1]
    with pytest.raises(BlockError):
        parse_sta(text.replace(last, f"slack slow setup 0.0001 hold {sta['hold']}"), CELLS)
    with pytest.raises(BlockError):
        parse_sta(text.replace(last, f"slack slow setup {sta['setup']} hold 0.0001"), CELLS)
