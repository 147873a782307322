"""ratioweight/study_gate.py: what it reads from gate_vectors' log and the offset budget, the
nearest budget point in both orders, the critical common modes by hand, and its failures."""

import json
import re
from pathlib import Path

import pytest

from ratioweight import study_gate as sg

STUDY = Path(__file__).resolve().parents[1] / "doc" / "study.md"   # the committed study

LOG = "\n".join(
    [f"# gate2p: class v = {v}: least margin {30 + v:.3f} mV at {format((1 << v) - 1, '07b')}, "
     f"common mode {1.2 - (7 - v) * 0.07:.4f} V, 0 of 1 wrong" for v in range(8)]
    + ["gate2p_wrong = 0", "gate2p_margin_mv = 30.000", "gate2p_unit_mv = 70.000"])


def test_classes_and_figures_are_read():
    cls = sg.classes(LOG, "gate2p")
    assert sorted(cls) == list(range(8))
    assert cls[3] == {"margin_mv": 33.0, "vector": "0000111", "cm_v": 0.92, "wrong": 0, "count": 1}
    assert sg.figures(LOG, ["gate2p_unit_mv"]) == {"gate2p_unit_mv": 70.0}


def test_a_missing_class_stops():
    text = "\n".join(ln for ln in LOG.splitlines() if "class v = 5" not in ln)
    with pytest.raises(sg.GateStudyError, match="not 0..7"):
        sg.classes(text, "gate2p")


def test_a_garbled_class_line_stops():
    with pytest.raises(sg.GateStudyError, match="garbled"):
        sg.classes(LOG.replace("common mode 0.9200 V", "common mode x V"), "gate2p")


def test_a_repeated_class_stops():
    line = LOG.splitlines()[2]
    with pytest.raises(sg.GateStudyError, match="twice"):
        sg.classes(LOG + "\n" + line, "gate2p")


def test_a_missing_figure_stops():
    with pytest.raises(sg.GateStudyError, match="gate4p_unit_mv"):
        sg.figures(LOG, ["gate4p_unit_mv"])


def test_offsets_missing_or_garbled_stop(tmp_path):
    with pytest.raises(sg.GateStudyError, match="missing"):
        sg.offsets(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps([{"corner": "slow", "cm_v": 0.6}]))
    with pytest.raises(sg.GateStudyError):
        sg.offsets(bad)
    bad.write_text("[")
    with pytest.raises(sg.GateStudyError):
        sg.offsets(bad)


@pytest.mark.parametrize("points", [
    [{"cm_v": 0.6, "total_mv": 4.0}, {"cm_v": 0.9, "total_mv": 7.0}],
    [{"cm_v": 0.9, "total_mv": 7.0}, {"cm_v": 0.6, "total_mv": 4.0}]])
def test_nearest_budget_point_in_both_orders(points):
    assert sg.offset_at(points, 0.64)["total_mv"] == 4.0
    assert sg.offset_at(points, 0.80)["total_mv"] == 7.0


def test_critical_common_modes_by_hand():
    # T = 6, U = 70 mV at 1.08 V: v = 6 at VDD - 1.25 U = 0.9925 V, v = 5 at VDD - 1.75 U = 0.9575 V
    hi, lo = sg.critical_cms(1.08, 0.070, 6)
    assert hi == pytest.approx(0.9925) and lo == pytest.approx(0.9575)


def test_device_groups_add_in_quadrature():
    point = {"devices": {"XM10": {"shift_mv": 3.0}, "XM11": {"shift_mv": -4.0},
                         "XM5": {"shift_mv": 1.0}}}
    g = sg.device_groups(point)
    assert g["pair (M10, M11)"] == pytest.approx(5.0)
    assert g["the rest"] == pytest.approx(1.0)
    assert g["latch (M3, M4)"] == 0.0


def test_budget_points_simulated_only_where_none_is_near(tmp_path, monkeypatch):
    from ratioweight import offset
    cache = tmp_path / "offset_slow.json"
    cache.write_text(json.dumps([{"corner": "slow", "cm_v": 0.60, "total_mv": 4.6, "devices": {}}]))
    asked = []

    class FakeBudget:
        def __init__(self, corner):
            assert corner == "slow"

        def at(self, cm, workers):
            asked.append(cm)
            return {"corner": "slow", "cm_v": cm, "total_mv": 5.0, "devices": {}}

    monkeypatch.setattr(offset, "Budget", FakeBudget)
    # 0.62 is within 30 mV of the cached 0.60; 0.95 and 0.96 are one new point
    points = sg.offset_points("slow", [0.62, 0.96, 0.95], cache, 1)
    assert asked == [0.95]
    assert [p["cm_v"] for p in points] == [0.60, 0.95]
    assert [p["cm_v"] for p in sg.offsets(cache)] == [0.60, 0.95]
    # a second call finds both in the cache
    sg.offset_points("slow", [0.62, 0.96], cache, 1)
    assert asked == [0.95]


def test_committed_study_holds_u_within_10_percent_of_the_hand_calculation():
    """Review R2: the hand calculation of U in doc/study.md part 2 against the simulated step."""
    text = STUDY.read_text()
    hit = re.search(r"measured ([\d.]+) mV \(([+-][\d.]+) %\)", text)
    assert hit, "doc/study.md has no hand calculation of U"
    assert abs(float(hit.group(2))) <= 10.0


def test_committed_study_says_whose_hold_it_gives():
    """Review W21: the words under layer1_cases' hold in doc/study.md part 2 are the generator's
    for the figure in its table, and they deny the figure to the gate2p block."""
    text = STUDY.read_text()
    hit = re.search(r"^\| hold_ps \| ([\d.]+) \|$", text, re.M)
    assert hit, "doc/study.md has no hold_ps row"
    words = "\n".join(sg.hold_lines(float(hit.group(1))))
    assert words in text
    assert "not the gate2p block's hold" in words


def test_hold_words_round_the_figure():
    words = "\n".join(sg.hold_lines(900.6))
    assert "up to 901 ps after E falls" in words and "later than\n901 ps" in words
