"""ratioweight/sttl_vectors.py: the schedule and its PWL, the waveform reader and its failures,
each vector's verdict just inside and just past every limit, the S3 margin's window, and the
picker with unequal values in both orders. Waveforms are drawn here as straight segments."""

import math

import pytest

from ratioweight import sttl_vectors as sv
from ratioweight.benchio import BenchError

VDD = 1.2
UNIT = 0.07                     # one input's step on I1, V
SHORT = (0b0000011, 0b0001111, 0b0000111, 0b1111111)   # v = 2, 4, 3, 7
NODES = {"Q": "q", "QB": "qb", "EN": "en", "I1": "x.i1", "I2": "x.i2", "SA": "x.sa",
         "SB": "x.sb", "ES": "x.es"}


def plan(vectors=SHORT):
    return sv.Schedule(4.0, 2.0, 50.0, vectors=tuple(vectors))


class Trace:
    """A waveform as breakpoints; ramp() holds the last level, then goes straight to V."""

    def __init__(self, v):
        self.points = [(0.0, v)]

    def ramp(self, t0, t1, v):
        self.points += [(t0, self.points[-1][1]), (t1, v)]

    def at(self, t):
        pts = self.points
        if t <= pts[0][0]:
            return pts[0][1]
        for (a, va), (b, vb) in zip(pts, pts[1:]):
            if a <= t <= b:
                return va if b == a else va + (vb - va) * (t - a) / (b - a)
        return pts[-1][1]


def draw(schedule, threshold, tweaks=None, vdd=VDD):
    """Every role's trace of a gate that is right on every vector: ES falls 70 ps after E
    starts falling, SA or SB reaches VDD/2 at 120 ps, the falling output crosses VDD/2 at
    170 ps and EN at 270 ps; I1 - I2 = (v - T + 1/2) UNIT. TWEAKS: cycle -> changes:
    pre/end {role: level}, dip (level of the output that stays), fall_ps, en_ps (None: EN
    stays), es (False: ES stays high), split (the peak of SA or SB), margin [(ps, mV)]."""
    tweaks = tweaks or {}
    ps = 1e-12
    i2 = vdd - (7 - threshold + 0.5) * UNIT
    tr = {"Q": Trace(vdd), "QB": Trace(vdd), "EN": Trace(vdd), "I1": Trace(vdd),
          "I2": Trace(i2), "SA": Trace(0.0), "SB": Trace(0.0), "ES": Trace(vdd)}
    for k in range(schedule.cycles):
        t0, tm, tp = schedule.start_s(k), schedule.inputs_s(k), schedule.evaluate_s(k)
        vector = schedule.vector_of(k)
        y = sv.popcount(vector) >= threshold
        tw = tweaks.get(k, {})
        pre = {"Q": vdd, "QB": vdd, "EN": vdd, **tw.get("pre", {})}
        stays, falls = ("Q", "QB") if y else ("QB", "Q")
        end = {stays: vdd, falls: 0.0, "EN": 0.0, **tw.get("end", {})}
        # precharge
        tr["ES"].ramp(t0 + 20 * ps, t0 + 40 * ps, vdd)
        for role in ("SA", "SB"):
            tr[role].ramp(t0 + 40 * ps, t0 + 80 * ps, 0.0)
        for role in ("Q", "QB"):
            tr[role].ramp(t0 + 100 * ps, t0 + 140 * ps, pre[role])
        tr["EN"].ramp(t0 + 160 * ps, t0 + 200 * ps, pre["EN"])
        tr["I1"].ramp(tm, tm + 50 * ps, vdd - (7 - sv.popcount(vector)) * UNIT)
        # evaluation
        sign = 1 if y else -1
        for at, mv in tw.get("margin", []):
            tr["I1"].ramp(tp + (at - 1) * ps, tp + at * ps, i2 + sign * mv * 1e-3)
        if tw.get("es", True):
            tr["ES"].ramp(tp + 60 * ps, tp + 80 * ps, 0.0)
        tr["SA" if y else "SB"].ramp(tp + 100 * ps, tp + 140 * ps, tw.get("split", vdd))
        tr[stays].ramp(tp + 10 * ps, tp + 20 * ps, vdd)
        if "dip" in tw:
            tr[stays].ramp(tp + 300 * ps, tp + 320 * ps, tw["dip"])
            tr[stays].ramp(tp + 340 * ps, tp + 360 * ps, vdd)
        tr[stays].ramp(tp + 500 * ps, tp + 540 * ps, end[stays])
        fall = tw.get("fall_ps", 150)
        tr[falls].ramp(tp + fall * ps, tp + (fall + 40) * ps, end[falls])
        en = tw.get("en_ps", fall + 100)
        if en is not None:
            tr["EN"].ramp(tp + en * ps, tp + (en + 40) * ps, end["EN"])
    return tr


def waves_of(traces_by_net, stop_s):
    """Every trace sampled at the union of all breakpoints: exact for straight segments."""
    times = sorted({t for tr in traces_by_net.values() for t, _ in tr.points} | {0.0, stop_s})
    times = [t for t in times if t <= stop_s]
    return {"time": times, **{net: [tr.at(t) for t in times] for net, tr in traces_by_net.items()}}


def gate_waves(schedule, threshold=4, tweaks=None, nodes=NODES):
    tr = draw(schedule, threshold, tweaks)
    return waves_of({nodes[role]: tr[role] for role in sv.ROLES}, schedule.stop_s)


def verdicts(schedule, threshold=4, tweaks=None):
    gate = sv.Watched("gate", threshold, NODES)
    return sv.judge(gate_waves(schedule, threshold, tweaks), schedule, [gate], VDD)["gate"]


def wrong(schedule, threshold=4, tweaks=None):
    return [v for v in verdicts(schedule, threshold, tweaks) if v.wrong]


# --- vectors, schedule and sources ---------------------------------------------------------

def test_vectors_are_every_input_once_after_a_warm_up():
    assert sv.VECTORS == tuple(range(128))
    s = sv.Schedule(4.0, 2.0, 50.0)
    assert s.cycles == 129 and s.vector_of(0) == sv.WARMUP_VECTOR and s.vector_of(1) == 0
    assert s.stop_s == pytest.approx(129 * 4e-9 + sv.TAIL_NS * 1e-9)
    assert sv.bits(0b0000001) == "0000001" and sv.bits(0b1000000) == "1000000"


def test_schedule_times():
    s = sv.Schedule(4.0, 2.0, 50.0)
    assert s.start_s(3) == pytest.approx(12e-9)
    assert s.inputs_s(3) == pytest.approx(13e-9)
    assert s.evaluate_s(3) == pytest.approx(14e-9)
    assert s.end_s(3) == pytest.approx(16e-9)


def pwl_points(text):
    words = [float(w) for w in text.split()]
    return list(zip(words[::2], words[1::2]))


def level_at(points, t):
    tr = Trace(points[0][1])
    tr.points = points
    return tr.at(t)


def test_pwl_enable_high_in_precharge_low_in_evaluation():
    s = plan()
    pts = pwl_points(sv.pwl_enable(s, VDD))
    assert [t for t, _ in pts] == sorted(t for t, _ in pts)
    for k in range(s.cycles):
        assert level_at(pts, s.start_s(k) + 60e-12) == pytest.approx(VDD)
        assert level_at(pts, s.evaluate_s(k) - 1e-12) == pytest.approx(VDD)
        assert level_at(pts, s.evaluate_s(k) + 50e-12) == pytest.approx(0.0)
        assert level_at(pts, s.end_s(k) - 1e-12) == pytest.approx(0.0)
    assert pts[-1][0] == pytest.approx(s.stop_s)


@pytest.mark.parametrize("index", range(7))
def test_pwl_inputs_move_in_the_middle_of_the_precharge(index):
    s = plan()
    pts = pwl_points(sv.pwl_input(s, index, VDD))
    for k in range(s.cycles):
        want = VDD * ((s.vector_of(k) >> index) & 1)
        before = VDD * ((s.vector_of(k - 1) >> index) & 1) if k else want
        assert level_at(pts, s.inputs_s(k) - 1e-12) == pytest.approx(before)
        assert level_at(pts, s.inputs_s(k) + 50e-12) == pytest.approx(want)
        assert level_at(pts, s.end_s(k)) == pytest.approx(want)


@pytest.mark.parametrize("args", [(4.0, 2.0, 1001.0), (4.0, 4.0, 50.0), (4.0, 0.0, 50.0),
                                  (float("nan"), 2.0, 50.0)])
def test_a_schedule_that_does_not_fit_fails(args):
    with pytest.raises(ValueError, match="schedule"):
        sv.Schedule(*args)


def test_a_vector_out_of_range_fails():
    with pytest.raises(ValueError, match="128"):
        sv.Schedule(4.0, 2.0, 50.0, vectors=(0, 128))


def test_watched_needs_every_role():
    with pytest.raises(ValueError, match="missing ES"):
        sv.Watched("g", 4, {r: n for r, n in NODES.items() if r != "ES"})
    with pytest.raises(ValueError, match="not a role: X"):
        sv.Watched("g", 4, {**NODES, "X": "x"})


def test_shared_nets_are_one_column():
    a = sv.Watched("a", 2, {**NODES, "Q": "qa", "QB": "qba"})
    b = sv.Watched("b", 4, {**NODES, "Q": "qb2", "QB": "qbb"})
    assert sv.nets([a, b]) == ["qa", "qba", "en", "x.i1", "x.i2", "x.sa", "x.sb", "x.es",
                               "qb2", "qbb"]


# --- a right gate, and one wrong vector ----------------------------------------------------

def test_right_gate_has_no_wrong_vector_and_the_half_unit_margin():
    s = sv.Schedule(4.0, 2.0, 50.0)
    got = verdicts(s, 4)
    assert len(got) == 128 and not [v for v in got if v.wrong]
    assert min(v.margin_mv for v in got) == pytest.approx(35.0)
    figures = sv.pick({"gate": got})
    assert figures.wrong == 0 and figures.least.popcount in (3, 4)


def test_exactly_one_wrong_vector_counts_one():
    s = sv.Schedule(4.0, 2.0, 50.0)
    cycle = 1 + 0b0101101                       # v = 4: QB falls, Q stays
    got = wrong(s, 4, {cycle: {"end": {"QB": 0.3 * VDD}}})
    assert [v.vector for v in got] == [0b0101101]
    assert "QB is 0.36 V at the end of the evaluation, not 0" in got[0].reasons
    assert sv.pick({"gate": verdicts(s, 4, {cycle: {"end": {"QB": 0.3 * VDD}}})}).wrong == 1


# --- each limit, just inside and just past -------------------------------------------------

@pytest.mark.parametrize("tweak, inside, outside", [
    # Q, QB and EN at the end of the precharge: within 10 % of VDD of VDD
    ("pre", {"Q": 0.901 * VDD}, {"Q": 0.899 * VDD}),
    ("pre", {"QB": 0.901 * VDD}, {"QB": 0.899 * VDD}),
    ("pre", {"EN": 0.901 * VDD}, {"EN": 0.899 * VDD}),
    ("pre", {"Q": 1.099 * VDD}, {"Q": 1.101 * VDD}),
    # at the end of the evaluation (vector v = 4 on T = 4: y = 1, so Q high, QB and EN low)
    ("end", {"Q": 0.901 * VDD}, {"Q": 0.899 * VDD}),
    ("end", {"QB": 0.099 * VDD}, {"QB": 0.101 * VDD}),
    ("end", {"EN": 0.099 * VDD}, {"EN": 0.101 * VDD}),
    ("end", {"EN": -0.099 * VDD}, {"EN": -0.101 * VDD}),
    # the output that stays high, against VDD/2
    ("dip", 0.501 * VDD, 0.499 * VDD),
    # |SA - SB| against VDD/2
    ("split", 0.501 * VDD, 0.499 * VDD),
    # EN's VDD/2 crossing against the falling output's (150 ps + 20 ps)
    ("en_ps", 151, 149),
])
def test_just_inside_passes_and_just_past_fails(tweak, inside, outside):
    s = plan()
    cycle = 2                                   # 0b0001111, v = 4
    assert wrong(s, 4, {cycle: {tweak: inside}}) == []
    got = wrong(s, 4, {cycle: {tweak: outside}})
    assert [v.vector for v in got] == [0b0001111]


def test_en_at_the_same_time_as_the_output_is_not_before_it():
    assert wrong(plan(), 4, {2: {"en_ps": 150}}) == []


def test_en_that_falls_while_the_output_does_not():
    got = wrong(plan(), 4, {2: {"end": {"QB": VDD}}})
    assert len(got) == 1 and any("which does not fall" in r for r in got[0].reasons)


def test_false_vector_limits_use_the_other_output():
    s = plan()
    cycle = 3                                   # 0b0000111, v = 3: false, Q falls
    assert wrong(s, 4, {cycle: {"end": {"Q": 0.099 * VDD}, "dip": 0.501 * VDD}}) == []
    got = wrong(s, 4, {cycle: {"end": {"Q": 0.101 * VDD}}})
    assert [v.vector for v in got] == [0b0000111]
    got = wrong(s, 4, {cycle: {"dip": 0.499 * VDD}})
    assert got and "QB dips to" in got[0].reasons[0]


def test_es_that_does_not_fall_is_wrong():
    got = wrong(plan(), 4, {1: {"es": False}})
    assert [v.vector for v in got] == [0b0000011] and "ES does not fall" in got[0].reasons


# --- the S3 margin ---------------------------------------------------------------------------

def margin_of(tweak, cycle=2, threshold=4):
    return verdicts(plan(), threshold, {cycle: tweak})[cycle - 1].margin_mv


def test_margin_is_the_least_between_the_enable_and_the_resolution():
    # ES crosses VDD/2 at 70 ps, |SA - SB| reaches VDD/2 at 120 ps. 34.7 mV at the enable and
    # 25 mV at 100 ps give 25 mV, not the enable's value.
    assert margin_of({"margin": [(60, 34.7), (100, 25.0), (110, 40.0)]}) == pytest.approx(25.0)


def test_margin_ignores_before_the_enable_and_after_the_resolution():
    assert margin_of({"margin": [(30, 5.0), (50, 40.0), (200, -50.0), (220, 40.0)]}) \
        == pytest.approx(40.0)


def test_margin_at_the_window_edges():
    # Linear between 69 and 70 ps: -10 mV reached exactly at the enable counts.
    assert margin_of({"margin": [(66, 40.0), (70, -10.0), (74, 40.0)]}) == pytest.approx(-10.0)
    # The same dip ending at 69 ps is before the enable (70 ps): the window reads 40 mV.
    assert margin_of({"margin": [(60, 40.0), (65, -10.0), (69, 40.0)]}) == pytest.approx(40.0)


def test_margin_of_a_false_vector_is_positive_when_i1_is_under_i2():
    # v = 3 on T = 4 is false: I1 - I2 = -35 mV gives +35 mV.
    assert margin_of({}, cycle=3) == pytest.approx(35.0)
    assert margin_of({"margin": [(90, 12.0)]}, cycle=3) == pytest.approx(12.0)


def test_margin_without_resolution_runs_to_the_end_of_the_evaluation():
    # Without resolution, the dip at 1000 ps is inside the window and the vector is wrong.
    got = verdicts(plan(), 4, {2: {"split": 0.3 * VDD, "margin": [(990, 35.0), (1000, 3.0),
                                                                    (1010, 35.0)]}})[1]
    assert got.wrong and "|SA - SB| never reaches VDD/2" in got.reasons
    assert got.margin_mv == pytest.approx(3.0)


# --- the picker, unequal values in both orders --------------------------------------------

def test_least_margin_first_and_last_in_the_vectors():
    for vectors in (SHORT, SHORT[::-1]):
        s = plan(vectors)
        at = {1 + vectors.index(0b0001111): {"margin": [(90, 20.0)]},
              1 + vectors.index(0b1111111): {"margin": [(90, 25.0)]}}
        figures = sv.pick({"gate": verdicts(s, 4, at)})
        assert figures.margin_mv == pytest.approx(20.0)
        assert figures.least.vector == 0b0001111 and figures.least.popcount == 4


def V(gate, vector, margin, reasons=()):
    return sv.Verdict(gate, vector, 1, margin, tuple(reasons))


@pytest.mark.parametrize("order", [1, -1])
def test_picker_per_gate_and_over_gates_in_both_orders(order):
    a = [V("a", 1, 30.0), V("a", 2, 12.5, ["Q is 0.6 V"]), V("a", 3, 40.0)][::order]
    b = [V("b", 5, 18.0, ["EN"]), V("b", 6, 9.0, ["QB"]), V("b", 7, 22.0)][::order]
    items = [("a", a), ("b", b)][::order]
    figures = sv.pick(dict(items))
    by_gate = {g.gate: g for g in figures.gates}
    assert len(by_gate["a"].wrong) == 1 and by_gate["a"].margin_mv == 12.5
    assert by_gate["a"].least.vector == 2
    assert len(by_gate["b"].wrong) == 2 and by_gate["b"].margin_mv == 9.0
    assert figures.wrong == 3 and figures.margin_mv == 9.0
    assert figures.least.gate == "b" and figures.least.vector == 6


def test_printed_lines():
    figures = sv.pick({"gate4p": [V("gate4p", 0b0001111, 20.0, ["EN falls early"]),
                                  V("gate4p", 0b0000111, 35.0)]})
    lines = sv.gate_lines(figures.gates[0]) + sv.total_lines(figures)
    assert lines == ["# gate4p: 0001111 (v = 4) wrong: EN falls early",
                     "# gate4p: least margin 20.000 mV at 0001111 (v = 4)",
                     "gate4p_wrong = 1", "gate4p_margin_mv = 20.000",
                     "# least margin of all: gate4p at 0001111 (v = 4)",
                     "wrong = 1", "margin_mv = 20.000"]


def test_picker_without_vectors_fails():
    with pytest.raises(BenchError, match="no gate"):
        sv.pick({})
    with pytest.raises(BenchError, match="a: no vector"):
        sv.pick({"a": []})


# --- one completion detector watching several gates ---------------------------------------

def shared_waves(en_ps):
    """Gates a (T = 2, output at 170 ps) and b (T = 4, output at 420 ps) on one I1 and one
    EN, whose VDD/2 crossing is at EN_PS + 20 ps."""
    s = plan()
    a_nodes = {**NODES, "Q": "qa", "QB": "qba", "I2": "x.i2a", "SA": "x.saa", "SB": "x.sba"}
    b_nodes = {**NODES, "Q": "qb_", "QB": "qbb", "I2": "x.i2b", "SA": "x.sab", "SB": "x.sbb"}
    every = range(s.cycles)
    ta = draw(s, 2, {k: {"en_ps": en_ps} for k in every})
    tb = draw(s, 4, {k: {"fall_ps": 400} for k in every})
    nets = {a_nodes[r]: ta[r] for r in sv.ROLES}
    nets.update({b_nodes[r]: tb[r] for r in sv.ROLES if r not in ("EN", "I1", "ES")})
    gates = [sv.Watched("a", 2, a_nodes), sv.Watched("b", 4, b_nodes)]
    return s, gates, waves_of(nets, s.stop_s)


def test_shared_en_must_fall_after_every_watched_gate():
    s, gates, waves = shared_waves(en_ps=250)          # after a's output, before b's
    got = sv.judge(waves, s, gates, VDD)
    assert not [v for v in got["a"] if v.wrong]
    assert all(v.wrong and "before Q" in v.reasons[0] for v in got["b"])
    assert sv.pick(got).wrong == len(SHORT)
    s, gates, waves = shared_waves(en_ps=401)          # just after b's output
    assert sv.pick(sv.judge(waves, s, gates, VDD)).wrong == 0


# --- the waveform file -----------------------------------------------------------------------

def write_waves(path, waves, columns, header=None, fmt="{:.8e}"):
    header = header or ["time"] + [f"v({n})" for n in columns]
    rows = [" ".join(header)]
    for i in range(len(waves["time"])):
        rows.append(" ".join(fmt.format(waves[c][i]) for c in ["time", *columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def good_file(tmp_path):
    s = plan()
    waves = gate_waves(s)
    columns = sv.nets([sv.Watched("gate", 4, NODES)])
    return s, columns, waves, write_waves(tmp_path / "waves.txt", waves, columns)


def test_read_waves_round_trip(tmp_path):
    s, columns, waves, path = good_file(tmp_path)
    got = sv.read_waves(path, columns, s.stop_s, len(waves["time"]))
    assert got["time"] == pytest.approx(waves["time"])
    assert got["x.i1"] == pytest.approx(waves["x.i1"])
    gate = sv.Watched("gate", 4, NODES)
    assert sv.pick(sv.judge(got, s, [gate], VDD)).margin_mv == pytest.approx(35.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveforms"):
        sv.read_waves(tmp_path / "none.txt", ["q"], 1e-9, 2)


def test_empty_file_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(BenchError, match="empty"):
        sv.read_waves(tmp_path / "w.txt", ["q"], 1e-9, 2)


@pytest.mark.parametrize("bad", ["1.2.3e-1", "nan", "inf", "-"])
def test_garbled_number_fails(tmp_path, bad):
    s, columns, waves, path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    words = lines[40].split()
    words[3] = bad
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="line 41"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_missing_column_fails(tmp_path):
    s = plan()
    waves = gate_waves(s)
    columns = sv.nets([sv.Watched("gate", 4, NODES)])
    path = write_waves(tmp_path / "w.txt", waves, [c for c in columns if c != "x.sb"])
    with pytest.raises(BenchError, match=r"missing v\(x.sb\)"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_extra_column_fails(tmp_path):
    s = plan()
    waves = gate_waves(s)
    columns = sv.nets([sv.Watched("gate", 4, NODES)])
    waves["e"] = waves["q"]
    path = write_waves(tmp_path / "w.txt", waves, columns + ["e"])
    with pytest.raises(BenchError, match=r"not expected v\(e\)"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_row_with_a_value_missing_fails(tmp_path):
    s, columns, waves, path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="line 8: 8 values, not 9"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_short_time_axis_fails(tmp_path):
    s, columns, waves, path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(BenchError, match="before the last cycle's end at 20.1000 ns"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_too_few_rows_fail(tmp_path):
    s, columns, waves, path = good_file(tmp_path)
    rows = len(waves["time"])
    sv.read_waves(path, columns, s.stop_s, rows)
    with pytest.raises(BenchError, match=f"{rows} rows, fewer than {rows + 1}"):
        sv.read_waves(path, columns, s.stop_s, rows + 1)


def test_time_that_does_not_rise_fails(tmp_path):
    s, columns, waves, path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="does not rise"):
        sv.read_waves(path, columns, s.stop_s, 10)


def test_sample_rows_of_the_bench_schedule():
    assert sv.sample_rows(sv.Schedule(4.0, 2.0, 50.0), 5.0) == 103220
    assert math.isclose(sv.Schedule(4.0, 2.0, 50.0).stop_s / 5e-12, 103220)


def test_control_lines_write_every_column():
    lines = sv.control_lines(plan(), ["q", "x.i1"], "w.txt", 5.0, 5.0, "bench")
    assert lines[-1] == "wrdata w.txt v(q) v(x.i1)"
    assert lines[-2] == "linearize v(q) v(x.i1)"
    assert "tran 5p 2.01e-08 0 5p" in lines and 'echo "bench points $&points"' in lines


# --- U from the first vector's step ---------------------------------------------------------

def step_waves(schedule, cycle, drop_v, es_falls=True):
    """I1 at VDD until E falls, then DROP_V lower from 50 ps on; ES falls at 100 ps."""
    tp = schedule.evaluate_s(cycle)
    i1, es = Trace(VDD), Trace(VDD)
    i1.ramp(tp + 20e-12, tp + 50e-12, VDD - drop_v)
    if es_falls:
        es.ramp(tp + 90e-12, tp + 110e-12, 0.0)
    nets = {"x.i1": i1, "x.es": es}
    return waves_of(nets, schedule.stop_s)


def test_unit_step_is_the_drop_over_the_inputs_at_zero():
    s = plan((0b0000011,))                       # v = 2: five plates fall
    gate = sv.Watched("gate", 4, NODES)
    assert sv.unit_step_mv(step_waves(s, 1, 5 * UNIT), s, 1, gate, VDD) == pytest.approx(70.0)
    # a factor of two in the drop is a factor of two in U
    assert sv.unit_step_mv(step_waves(s, 1, 10 * UNIT), s, 1, gate, VDD) == pytest.approx(140.0)


def test_unit_step_of_a_vector_that_moves_no_plate_fails():
    s = plan((0b1111111,))
    with pytest.raises(BenchError, match="moves no plate"):
        sv.unit_step_mv(step_waves(s, 1, 0.0), s, 1, sv.Watched("gate", 4, NODES), VDD)


def test_unit_step_without_a_sense_enable_fails():
    s = plan((0,))
    with pytest.raises(BenchError, match="ES does not fall"):
        sv.unit_step_mv(step_waves(s, 1, 7 * UNIT, es_falls=False), s, 1,
                        sv.Watched("gate", 4, NODES), VDD)
