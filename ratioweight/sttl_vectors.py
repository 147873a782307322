"""Vector benches of the self-timed threshold logic (STTL) gate: the input vectors and their
schedule, the PWL sources, the waveforms a deck writes, and each vector's verdict and margin.

A cycle starts with E rising (precharge: Q = QB = EN = 1); the inputs move in the middle of the
precharge; E falls after the precharge and the gate evaluates: the sense enable ES falls, SA
or SB rises (SA when I1 > I2), QB falls when popcount(X) >= T and Q when not, then EN falls.
Everything here is plain arithmetic on lists of numbers, so the tests run without ngspice;
a bench names the nets it probes for each gate (Watched.nodes), so several gates can share
I1 or one completion output EN.
"""

import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

from .benchio import BenchError

INPUTS = 7                      # X0..X6
# Binary count: every vector once, named in a log by its number, and its carries move one to
# all seven inputs at once (63 -> 64), so the precharge meets every size of input step.
VECTORS = tuple(range(2 ** INPUTS))
# The warm-up cycle's vector, not judged: all ones, so the first judged vector moves every input.
WARMUP_VECTOR = 2 ** INPUTS - 1

TAIL_NS = 0.1                   # the transient runs this far past the last cycle
RAIL_BAND = 0.10                # a level within this fraction of VDD of a rail is that rail
LEVEL = 0.5                     # crossings, dips and the SA - SB resolution, as a fraction of VDD

# The nets a bench probes for each gate, by role.
ROLES = ("Q", "QB", "EN", "I1", "I2", "SA", "SB", "ES")
OPTIONAL = ("EN",)              # roles a gate may leave without a net ("")


def check_ports(cell: str, ports, want) -> None:
    """CELL's ports (as a netlist gives them) must be exactly WANT, in any order, since the
    benches connect them by name; BenchError names the missing and the unexpected."""
    have = [p.upper() for p in ports]
    if len(have) != len(set(have)) or set(have) != set(want):
        missing = [p for p in want if p not in have]
        extra = [p for p in ports if p.upper() not in want]
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not {' '.join(want)}"
                         + (f" (missing {' '.join(missing)})" if missing else "")
                         + (f" (not expected {' '.join(extra)})" if extra else ""))


def bits(vector: int) -> str:
    """The vector as a 7-bit string, X6 first."""
    return format(vector, f"0{INPUTS}b")


def popcount(vector: int) -> int:
    return bin(vector).count("1")


@dataclass(frozen=True)
class Schedule:
    """The cycles of a bench: cycle 0 is the warm-up, cycle k >= 1 applies vectors[k - 1].
    Cycle k starts at k * period with E rising; the inputs move at precharge / 2 into it; E
    falls at precharge and rises again at the next cycle's start. Edges are straight ramps."""

    period_ns: float
    precharge_ns: float
    edge_ps: float
    vectors: tuple = VECTORS
    warmup: int = WARMUP_VECTOR

    def __post_init__(self):
        for name in ("period_ns", "precharge_ns", "edge_ps"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"schedule: {name} {value!r} is not a positive number")
        edge_ns = self.edge_ps * 1e-3
        if edge_ns > self.precharge_ns / 2:
            raise ValueError(f"schedule: an edge of {self.edge_ps:g} ps does not fit in half of "
                             f"the {self.precharge_ns:g} ns precharge")
        if self.precharge_ns + edge_ns >= self.period_ns:
            raise ValueError(f"schedule: precharge {self.precharge_ns:g} ns and an edge leave no "
                             f"evaluation in a {self.period_ns:g} ns period")
        if not self.vectors:
            raise ValueError("schedule: no vectors")
        for v in (*self.vectors, self.warmup):
            if not (isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 2 ** INPUTS):
                raise ValueError(f"schedule: {v!r} is no {INPUTS}-input vector")

    @property
    def cycles(self) -> int:
        """The warm-up and the judged cycles."""
        return len(self.vectors) + 1

    def vector_of(self, cycle: int) -> int:
        return self.warmup if cycle == 0 else self.vectors[cycle - 1]

    def start_s(self, cycle: int) -> float:
        """E starts rising: the cycle's precharge starts."""
        return cycle * self.period_ns * 1e-9

    def inputs_s(self, cycle: int) -> float:
        """The inputs start to move."""
        return self.start_s(cycle) + self.precharge_ns * 0.5e-9

    def evaluate_s(self, cycle: int) -> float:
        """E starts falling: the end of the precharge, the start of the evaluation."""
        return self.start_s(cycle) + self.precharge_ns * 1e-9

    def end_s(self, cycle: int) -> float:
        """The end of the evaluation: the next cycle's E starts rising."""
        return self.start_s(cycle + 1)

    @property
    def stop_s(self) -> float:
        """The transient's end: TAIL_NS past the last cycle's end, so that the end of the last
        evaluation lies inside the written waveforms whatever the rounding of the sample steps."""
        return self.end_s(self.cycles - 1) + TAIL_NS * 1e-9


def _pwl(points) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def pwl_enable(schedule: Schedule, vdd: float) -> str:
    """PWL text of E: high from t = 0 (the operating point sits in precharge), low in every
    evaluation."""
    edge = schedule.edge_ps * 1e-12
    points = [(0.0, vdd)]
    for k in range(schedule.cycles):
        tp = schedule.evaluate_s(k)
        points += [(tp, vdd), (tp + edge, 0.0)]
        if k + 1 < schedule.cycles:
            te = schedule.end_s(k)
            points += [(te, 0.0), (te + edge, vdd)]
    points.append((schedule.stop_s, 0.0))
    return _pwl(points)


def pwl_input(schedule: Schedule, index: int, vdd: float) -> str:
    """PWL text of input X<index>: the warm-up vector's bit from t = 0, each cycle's bit from
    the middle of its precharge."""
    if not 0 <= index < INPUTS:
        raise ValueError(f"no input X{index}; inputs X0..X{INPUTS - 1}")
    edge = schedule.edge_ps * 1e-12
    level = [vdd * ((schedule.vector_of(k) >> index) & 1) for k in range(schedule.cycles)]
    points = [(0.0, level[0])]
    for k in range(1, schedule.cycles):
        if level[k] != level[k - 1]:
            tm = schedule.inputs_s(k)
            points += [(tm, level[k - 1]), (tm + edge, level[k])]
    points.append((schedule.stop_s, level[-1]))
    return _pwl(points)


@dataclass(frozen=True)
class Watched:
    """One gate that a bench judges: its name, threshold T (true when popcount >= T) and the
    net the deck probes for each role of ROLES, as v(NET) reads it ("q", "xdut.i1"). A gate
    whose truth is not popcount >= T (a layer-2 gate of a counter) gives EXPECT, vector -> 0
    or 1; a gate that no completion output watches gives no EN net ("")."""

    name: str
    threshold: int
    nodes: Mapping[str, str] = field(hash=False)
    expect: Callable[[int], int] | None = field(default=None, hash=False, compare=False)

    def __post_init__(self):
        missing = [r for r in ROLES if r not in OPTIONAL and not self.nodes.get(r)]
        extra = [r for r in self.nodes if r not in ROLES]
        if missing or extra:
            raise ValueError(f"gate {self.name}: nets for {', '.join(ROLES)}"
                             + (f"; missing {', '.join(missing)}" if missing else "")
                             + (f"; not a role: {', '.join(extra)}" if extra else ""))
        if not (isinstance(self.threshold, int) and 0 <= self.threshold <= INPUTS):
            raise ValueError(f"gate {self.name}: threshold {self.threshold!r} is not 0..{INPUTS}")


def nets(gates: Sequence[Watched]) -> list:
    """Every net the gates name, once, in the order of the gates and ROLES: the columns."""
    seen = []
    for g in gates:
        for role in ROLES:
            net = g.nodes.get(role, "").lower()
            if net and net not in seen:
                seen.append(net)
    return seen


def sample_rows(schedule: Schedule, sample_ps: float) -> int:
    """Rows that `linearize` at SAMPLE_PS gives from 0 to the schedule's end, less one for
    rounding: the fewest a complete file has."""
    return round(schedule.stop_s / (sample_ps * 1e-12))


def control_lines(schedule: Schedule, columns: Sequence[str], waves_file: str,
                  sample_ps: float, tmax_ps: float, prefix: str) -> list:
    """The transient through every cycle with time steps of at most TMAX_PS, its accepted
    points echoed as "PREFIX points N", and the columns written by `wrdata` after `linearize`
    at SAMPLE_PS (one time column, a header of names)."""
    probes = " ".join(f"v({n})" for n in columns)
    return ["set wr_singlescale", "set wr_vecnames",
            f"tran {sample_ps:g}p {schedule.stop_s:.9g} 0 {tmax_ps:g}p",
            "let points = length(time)",
            f'echo "{prefix} points $&points"',
            f"linearize {probes}",
            f"wrdata {waves_file} {probes}"]


def read_waves(path, columns: Sequence[str], stop_s: float, min_rows: int) -> dict:
    """The waveforms a deck wrote with `wrdata` (header "time v(NET) ..."): "time" and each
    net -> list of floats. A missing file, a missing or extra column, a row of another length,
    a value that is no finite number, fewer than MIN_ROWS rows, a time axis that does not
    rise or does not run from 0 to STOP_S fail."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise BenchError(f"no waveforms: {e}") from None
    want = ["time"] + [f"v({n.lower()})" for n in columns]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [h.lower() for h in lines[0].split()]
    if header != want:
        missing = [w for w in want if w not in header]
        extra = [h for h in header if h not in want]
        raise BenchError(f"{path}: columns {' '.join(header) or '(none)'}, not "
                         f"{' '.join(want)}"
                         + (f"; missing {' '.join(missing)}" if missing else "")
                         + (f"; not expected {' '.join(extra)}" if extra else ""))
    data = [[] for _ in want]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(want):
            raise BenchError(f"{path} line {number}: {len(words)} values, not {len(want)}")
        for column, word in zip(data, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path} line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number}: {word}")
            column.append(value)
    time = data[0]
    if len(time) < min_rows:
        raise BenchError(f"{path}: {len(time)} rows, fewer than {min_rows}")
    for i in range(1, len(time)):
        if not time[i] > time[i - 1]:
            raise BenchError(f"{path} line {i + 2}: time {time[i]:.6g} s does not rise")
    tolerance = 1e-6 * stop_s
    if abs(time[0]) > tolerance:
        raise BenchError(f"{path}: time starts at {time[0]:.6g} s, not 0")
    if time[-1] < stop_s - tolerance:
        raise BenchError(f"{path}: time ends at {time[-1] * 1e9:.4f} ns, before the last "
                         f"cycle's end at {stop_s * 1e9:.4f} ns")
    return {"time": time, **{n.lower(): d for n, d in zip(columns, data[1:])}}


# --- one vector --------------------------------------------------------------------------

def _at(time, values, t) -> float:
    """VALUES at time T, linear between samples."""
    i = bisect_left(time, t)
    if i < len(time) and time[i] == t:
        return values[i]
    if i == 0 or i == len(time):
        raise BenchError(f"time {t:.6g} s is outside the waveforms")
    t0, t1 = time[i - 1], time[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def _window(time, values, t0, t1) -> tuple:
    """(times, values) from T0 to T1: the samples inside and the values at both ends."""
    i0, i1 = bisect_right(time, t0), bisect_left(time, t1)
    ts = [t0] + time[i0:i1] + [t1]
    vs = [_at(time, values, t0)] + values[i0:i1] + [_at(time, values, t1)]
    return ts, vs


def _first(ts, vs, level, rising) -> float | None:
    """The first time at which VS is at or past LEVEL (at or over when RISING, at or under
    otherwise), linear between samples; None when it never is."""
    def past(v):
        return v >= level if rising else v <= level
    if past(vs[0]):
        return ts[0]
    for j in range(1, len(vs)):
        if past(vs[j]):
            a, b = vs[j - 1], vs[j]
            return ts[j - 1] + (level - a) * (ts[j] - ts[j - 1]) / (b - a)
    return None


@dataclass(frozen=True)
class Verdict:
    """One vector on one gate: what it should give, its margin (mV) and why it is wrong."""

    gate: str
    vector: int
    expected: int
    margin_mv: float
    reasons: tuple = ()
    cm_v: float = math.nan          # (I1 + I2) / 2 as the sense enable falls

    @property
    def wrong(self) -> bool:
        return bool(self.reasons)

    @property
    def popcount(self) -> int:
        return popcount(self.vector)

    def named(self) -> str:
        return f"{bits(self.vector)} (v = {self.popcount})"


def judge_cycle(waves: Mapping, schedule: Schedule, cycle: int, gate: Watched,
                vdd: float) -> Verdict:
    """The verdict of one judged cycle on one gate. Wrong when Q, QB or EN is not high at the
    end of the precharge; Q, QB and EN are not y, !y and 0 at the end of the evaluation; the
    output that stays high dips under VDD/2; EN falls before the falling output (a shared EN
    is judged against each gate it watches); |SA - SB| never reaches VDD/2; or ES never falls.
    The margin (design review S3) is the least s (I1 - I2), s = +1 when true, -1 when false,
    from ES falling through VDD/2 until |SA - SB| first reaches VDD/2."""
    time = waves["time"]
    trace = {role: waves[gate.nodes[role].lower()] for role in ROLES if gate.nodes.get(role)}
    vector = schedule.vector_of(cycle)
    y = gate.expect(vector) if gate.expect else (1 if popcount(vector) >= gate.threshold else 0)
    if y not in (0, 1):
        raise ValueError(f"gate {gate.name}: expects {y!r} of {bits(vector)}, not 0 or 1")
    tp, te = schedule.evaluate_s(cycle), schedule.end_s(cycle)
    band, half = RAIL_BAND * vdd, LEVEL * vdd
    reasons = []

    outputs = [r for r in ("Q", "QB", "EN") if r in trace]
    for role in outputs:
        v = _at(time, trace[role], tp)
        if abs(v - vdd) > band:
            reasons.append(f"{role} is {v:.4g} V at the end of the precharge, not high")
    for role, rail in (("Q", y), ("QB", 1 - y), ("EN", 0)):
        if role not in trace:
            continue
        v = _at(time, trace[role], te)
        if abs(v - rail * vdd) > band:
            reasons.append(f"{role} is {v:.4g} V at the end of the evaluation, not {rail}")

    stays, falls = ("Q", "QB") if y else ("QB", "Q")
    ts, vs = _window(time, trace[stays], tp, te)
    if min(vs) < half:
        reasons.append(f"{stays} dips to {min(vs):.4g} V in the evaluation")
    t_fall = _first(ts, _window(time, trace[falls], tp, te)[1], half, rising=False)
    t_en = (_first(ts, _window(time, trace["EN"], tp, te)[1], half, rising=False)
            if "EN" in trace else None)
    if t_en is not None and (t_fall is None or t_en < t_fall):
        reasons.append(f"EN falls {(t_en - tp) * 1e12:.1f} ps after E, before {falls}"
                       + (f" ({(t_fall - tp) * 1e12:.1f} ps)" if t_fall is not None
                          else f", which does not fall"))

    split = [abs(a - b) for a, b in zip(_window(time, trace["SA"], tp, te)[1],
                                        _window(time, trace["SB"], tp, te)[1])]
    if _first(ts, split, half, rising=True) is None:
        reasons.append("|SA - SB| never reaches VDD/2")

    t_es = _first(ts, _window(time, trace["ES"], tp, te)[1], half, rising=False)
    if t_es is None:
        reasons.append("ES does not fall")
        t_es = tp
    ws = _window(time, trace["SA"], t_es, te)[0]
    split = [abs(a - b) for a, b in zip(_window(time, trace["SA"], t_es, te)[1],
                                        _window(time, trace["SB"], t_es, te)[1])]
    t_res = _first(ws, split, half, rising=True)
    t_res = te if t_res is None else t_res
    sign = 1 if y else -1
    _, i1 = _window(time, trace["I1"], t_es, t_res)
    _, i2 = _window(time, trace["I2"], t_es, t_res)
    margin = min(sign * (a - b) for a, b in zip(i1, i2)) * 1e3
    cm = (_at(time, trace["I1"], t_es) + _at(time, trace["I2"], t_es)) / 2
    return Verdict(gate.name, vector, y, margin, tuple(reasons), cm)


def unit_step_mv(waves: Mapping, schedule: Schedule, cycle: int, gate: Watched, vdd: float) -> float:
    """One unit's step of I1 in mV (U, design review R2): I1 as E falls less I1 as the sense
    enable falls, over the number of inputs at 0 in the cycle's vector (their plates fell)."""
    zeros = INPUTS - popcount(schedule.vector_of(cycle))
    if zeros == 0:
        raise BenchError(f"cycle {cycle}: vector {bits(schedule.vector_of(cycle))} moves no plate")
    time = waves["time"]
    tp, te = schedule.evaluate_s(cycle), schedule.end_s(cycle)
    ts, es = _window(time, waves[gate.nodes["ES"].lower()], tp, te)
    t_es = _first(ts, es, LEVEL * vdd, rising=False)
    if t_es is None:
        raise BenchError(f"cycle {cycle}: ES does not fall")
    i1 = waves[gate.nodes["I1"].lower()]
    return (_at(time, i1, tp) - _at(time, i1, t_es)) / zeros * 1e3


def judge(waves: Mapping, schedule: Schedule, gates: Sequence[Watched], vdd: float) -> dict:
    """Every judged cycle of every gate: gate name -> its verdicts, in the vectors' order."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive voltage")
    return {g.name: [judge_cycle(waves, schedule, k, g, vdd) for k in range(1, schedule.cycles)]
            for g in gates}


# --- the picker --------------------------------------------------------------------------

@dataclass(frozen=True)
class GateFigures:
    """One gate's figures: its wrong vectors, and its least margin with the vector that gave it."""

    gate: str
    wrong: tuple
    least: Verdict

    @property
    def margin_mv(self) -> float:
        return self.least.margin_mv


@dataclass(frozen=True)
class Figures:
    """Every gate's figures; over them all, the wrong vectors' sum and the least margin."""

    gates: tuple

    @property
    def wrong(self) -> int:
        return sum(len(g.wrong) for g in self.gates)

    @property
    def least(self) -> Verdict:
        return min((g.least for g in self.gates), key=lambda v: v.margin_mv)

    @property
    def margin_mv(self) -> float:
        return self.least.margin_mv


def pick(verdicts: Mapping[str, Sequence[Verdict]]) -> Figures:
    """Each gate's wrong vectors and least margin (the first vector of the least, in order),
    from judge()'s verdicts; a gate without verdicts fails."""
    if not verdicts:
        raise BenchError("no gate was judged")
    gates = []
    for name, each in verdicts.items():
        if not each:
            raise BenchError(f"{name}: no vector was judged")
        gates.append(GateFigures(name, tuple(v for v in each if v.wrong),
                                 min(each, key=lambda v: v.margin_mv)))
    return Figures(tuple(gates))


def class_lines(gate: str, verdicts: Sequence[Verdict]) -> list:
    """"# " lines, one a popcount class: its least margin, that vector's common mode at the
    sense enable, and how many of the class are wrong (doc/study.md reads them)."""
    lines = []
    for v in sorted({x.popcount for x in verdicts}):
        each = [x for x in verdicts if x.popcount == v]
        least = min(each, key=lambda x: x.margin_mv)
        lines.append(f"# {gate}: class v = {v}: least margin {least.margin_mv:.3f} mV at "
                     f"{bits(least.vector)}, common mode {least.cm_v:.4f} V, "
                     f"{sum(x.wrong for x in each)} of {len(each)} wrong")
    return lines


def gate_lines(g: GateFigures) -> list:
    """A gate's log ("# " lines: each wrong vector with its reasons, the least margin's
    vector) and its figures <gate>_wrong and <gate>_margin_mv."""
    lines = [f"# {g.gate}: {v.named()} wrong: {'; '.join(v.reasons)}" for v in g.wrong]
    lines += [f"# {g.gate}: least margin {g.margin_mv:.3f} mV at {g.least.named()}",
              f"{g.gate}_wrong = {len(g.wrong)}",
              f"{g.gate}_margin_mv = {g.margin_mv:.3f}"]
    return lines


def total_lines(f: Figures) -> list:
    """The figures over every gate: wrong and margin_mv, the least margin's gate and vector."""
    return [f"# least margin of all: {f.least.gate} at {f.least.named()}",
            f"wrong = {f.wrong}",
            f"margin_mv = {f.margin_mv:.3f}"]
