"""layer1_cases: two cases on the deck of benches/layer1_shared.py, the planted offset (design
review S4) and the input hold (review R9).

A command bench of signoff/ratioweight.toml, run at each corner (the review asks for slow). A
bench rather than a test, so that it reads sign-off's corner and the netlist it is given,
schematic or extracted, as layer1_shared does.

S4. layer1_shared's deck, trimmed as that bench trims it, with an input-referred offset of
SIGMAS x SIGMA_MV planted against the answer: a DC source in series between the capnet node
I1 and one gate's I1 port, +5 sigma on the vectors with popcount T - 1 (the answer is 0) and
-5 sigma on those with popcount T (the answer is 1). One run each side of each gate's threshold
holds every vector of that popcount. When the planted gate is 2+, I1's reset switch is taken by
4+'s sense amplifier (sttl_sense there, sttl_sense_i2 on 2+), since a reset on the offset's far
side would pull the offset out of I1. Each vector is judged as layer1_shared judges it, its
margin read on the I1 that the pair sees (the offset included). A planted case that is wrong is
a listed miss: it is counted and named, and the bench still exits 0.

R9. Gate 2+ alone (sttl_phase, seven sttl_drv, capnet, sttl_sense, its trimmed I2 network,
sttl_en1 for EN; I1 ballasted to the shared deck's C(I1), so that U is cnt73's), one cycle of
R9_PERIOD_NS after the warm-up, input X1 moving in the evaluation, both ways (v 1 -> 2 and
2 -> 1). A first run without the move gives E's, R's and ES's fall through VDD/2 and the
decision (|SA - SB| reaching VDD/2). (a) X1 moving AFTER_PS after the decision must leave Q,
QB and EN where they were until E rises (the output that stays high within RAIL_BAND of VDD,
the falling one and EN never turning back); (b) X1 moving half-way from R's fall to ES's must
give the new vector's answer. Between the two, a bisection of at most BISECT_STEPS runs on the
move time finds the latest move, after E falls through VDD/2, that still changes the decision
(anything but the old answer, cleanly): the hold.

It prints

    s4_GATE_vK_wrong = N        planted vectors of popcount K on GATE judged wrong
    s4_GATE_vK_margin_mv = x    their least margin with the offset, mV
    s4_wrong = N                the sum over the six cases
    r9_DIR_unmoved_wrong = 0|1  1 when the cycle without a move is wrong (no hold is measured)
    r9_DIR_after_wrong = 0|1    (a), DIR rise or fall: 1 when the late move changed an output
    r9_DIR_before_wrong = 0|1   (b): 1 when the early move did not give the new answer (the
                                bisection then starts from a move an edge after E's fall)
    hold_DIR_ps = x             the latest move after E that still changes the decision, ps
    hold_ps = x                 the later of the two

with "# " lines for every planted vector's verdict, each run's times and the bracket.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/layer1_cases.py [s4] [r9]     default: both
Exit 0 when every run was simulated, read and judged and both holds were measured; otherwise
one line on stderr (after the lines of what was measured). A wrong planted case is no failure.
"""

import sys
from dataclasses import replace
from pathlib import Path
from typing import Mapping

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere
sys.path.insert(0, str(ROOT / "benches"))

import layer1_shared as l1  # noqa: E402
from ratioweight import sttl_vectors as sv  # noqa: E402
from ratioweight.benchio import BenchError, signoff_env  # noqa: E402

PREFIX = "layer1_cases"

# The sense amplifier's offset, one sigma (ratioweight/offset.py on cells/sttl_sense.spice)
SIGMA_MV = 5.29                 # doc/study.md part 2: the largest total at slow (0.967 V)
SIGMAS = 5                      # the planted offset, in sigmas

R9_GATE = "g2"
R9_INPUT = 1                    # X1 moves
R9_MOVES = {"rise": (0b0000001, 0b0000011), "fall": (0b0000011, 0b0000001)}
AFTER_PS = 100.0                # (a): the move's middle this long after the decision, ps
# R9's cycle: layer1_shared's precharge with a longer evaluation, so that case (a)'s move
# after the slowest decision (2+ alone at v = 1 decides about 2.8 ns after E falls at slow)
# and any turn of the outputs after it lie inside the evaluation.
R9_PERIOD_NS = 12.0
BISECT_STEPS = 12               # runs of the bisection, at most
BISECT_RESOLUTION_PS = 1.0      # the bisection stops once the bracket is this narrow, ps
R9_CELLS = ("sttl_phase", "sttl_drv", "sttl_sense", "sttl_en1", "capnet")
CASES = ("s4", "r9")
CORNERS = ("slow",)             # where the cases run (review S4 plants the slow corner's offset)


class CaseError(BenchError):
    """A case that could not be finished, with the lines it had to print."""

    def __init__(self, message: str, lines: list):
        super().__init__(message)
        self.lines = lines


# --- S4 ------------------------------------------------------------------------------------

def planted(label: str, side: int) -> tuple:
    """(popcount, offset in mV) of LABEL's critical side: 0 is T - 1 (answer 0, offset +),
    1 is T (answer 1, offset -), each SIGMAS x SIGMA_MV against the answer."""
    threshold = l1.COUNTER.gate(l1.GATE_OF[label]).threshold
    popcount = threshold - 1 + side
    return popcount, (-1 if side else 1) * SIGMAS * SIGMA_MV


def s4_build(trimmed: l1.Build, label: str, offset_mv: float) -> l1.Build:
    """TRIMMED with OFFSET_MV in series with LABEL's I1 port; I1's reset in another gate when
    LABEL holds it."""
    reset = trimmed.i1_reset
    if reset == label:
        reset = next(g for g in trimmed.gates if g != label)
    return replace(trimmed, i1_reset=reset, offsets_mv={label: offset_mv})


def s4_lines(label: str, popcount: int, offset_mv: float, verdicts) -> list:
    """Each planted vector's verdict, then the case's figures."""
    lines = []
    for v in verdicts:
        said = "wrong: " + "; ".join(v.reasons) if v.wrong else "right"
        lines.append(f"# s4 {label} {v.named()} with {offset_mv:+.2f} mV on I1: {said}, "
                     f"margin {v.margin_mv:.3f} mV")
    least = min(verdicts, key=lambda v: v.margin_mv)
    return lines + [f"s4_{label}_v{popcount}_wrong = {sum(v.wrong for v in verdicts)}",
                    f"s4_{label}_v{popcount}_margin_mv = {least.margin_mv:.3f}"]


def s4(env: Mapping[str, str], ports, folder: Path) -> list:
    """The six planted cases on the trimmed layer1_shared deck."""
    trimmed, _, _, trim_lines = l1.trim(l1.Build(), env, ports, folder / "trim")
    lines = [line if line.startswith("#") else f"# layer1_shared deck: {line}"
             for line in trim_lines]
    wrong = 0
    for label in l1.LAYER1:
        for side in (0, 1):
            popcount, offset = planted(label, side)
            vectors = [k for k in sv.VECTORS if sv.popcount(k) == popcount]
            build = s4_build(trimmed, label, offset)
            verdicts = l1.run_vectors(build, env, ports, folder / f"{label}_v{popcount}",
                                      l1.schedule(vectors))[0][label]
            lines += s4_lines(label, popcount, offset, verdicts)
            wrong += sum(v.wrong for v in verdicts)
    return lines + [f"s4_wrong = {wrong}"]


# --- R9 ------------------------------------------------------------------------------------

def crossing(waves: Mapping, net: str, t0: float, t1: float, level: float, rising: bool) -> float:
    """The first time from T0 to T1 at which NET is at or past LEVEL; a net that never gets
    there fails."""
    ts, vs = sv._window(waves["time"], waves[net], t0, t1)
    t = sv._first(ts, vs, level, rising)
    if t is None:
        raise BenchError(f"{net} does not {'rise' if rising else 'fall'} through "
                         f"{level:.3f} V between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    return t


def decision_s(waves: Mapping, gate: sv.Watched, t0: float, t1: float, vdd: float) -> float:
    """The first time from T0 to T1 at which |SA - SB| reaches VDD/2."""
    ts, sa = sv._window(waves["time"], waves[gate.nodes["SA"]], t0, t1)
    _, sb = sv._window(waves["time"], waves[gate.nodes["SB"]], t0, t1)
    t = sv._first(ts, [abs(a - b) for a, b in zip(sa, sb)], sv.LEVEL * vdd, rising=True)
    if t is None:
        raise BenchError(f"{gate.name}: |SA - SB| never reaches VDD/2")
    return t


def moving_input(plan: sv.Schedule, before: int, after: int, move_s: float | None,
                 vdd: float) -> str:
    """PWL text of X<R9_INPUT>: the schedule's levels, then from the middle of the move (a
    ramp of the schedule's edge centred on MOVE_S) the AFTER vector's bit; no move when None."""
    text = sv.pwl_input(plan, R9_INPUT, vdd)
    if move_s is None:
        return text
    old, new = [vdd * ((v >> R9_INPUT) & 1) for v in (before, after)]
    if old == new:
        raise ValueError(f"X{R9_INPUT} is the same in {sv.bits(before)} and {sv.bits(after)}")
    half = plan.edge_ps * 0.5e-12
    if not (plan.evaluate_s(1) < move_s - half and move_s + half < plan.end_s(1)):
        raise ValueError(f"a move at {move_s * 1e9:.4f} ns is outside the evaluation")
    points = [(float(t), float(v)) for t, v in zip(*[iter(text.split())] * 2)]
    points = [p for p in points if p[0] < move_s - half]
    points += [(move_s - half, old), (move_s + half, new), (plan.stop_s, new)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


class Hold:
    """The R9 runs of one direction on the trimmed single-gate deck."""

    def __init__(self, build: l1.Build, env: Mapping[str, str], ports, folder: Path,
                 direction: str):
        self.build, self.env, self.ports, self.folder = build, env, ports, folder
        self.before, self.after = R9_MOVES[direction]
        self.direction = direction
        self.vdd = float(env["SIGNOFF_VDD"])
        self.gate = l1.watched(build, R9_GATE)
        self.runs = 0

    def waves(self, move_s: float | None) -> tuple:
        """(waveforms, plan) of one run with the move at MOVE_S (None: no move)."""
        plan = l1.schedule([self.before], R9_PERIOD_NS)
        self.runs += 1
        pwl = moving_input(plan, self.before, self.after, move_s, self.vdd)
        waves = l1.simulate(self.build, self.env, self.ports,
                            self.folder / f"{self.direction}_{self.runs:02d}", plan, [R9_GATE],
                            {R9_INPUT: pwl}, extra=("e", "r"))
        return waves, plan

    def verdict(self, waves: Mapping, plan: sv.Schedule, vector: int) -> sv.Verdict:
        """The cycle judged as if VECTOR had been applied in the precharge."""
        return sv.judge_cycle(waves, replace(plan, vectors=(vector,)), 1, self.gate, self.vdd)

    def turned(self, waves: Mapping, t0: float, t1: float) -> list:
        """From T0 to T1: the output that stays high (the before vector's) must stay within
        RAIL_BAND of VDD, and the one that falls and EN must never rise more than RAIL_BAND
        over their lowest so far (they may still be falling, never turn back)."""
        y = 1 if sv.popcount(self.before) >= self.gate.threshold else 0
        stays, falls = ("Q", "QB") if y else ("QB", "Q")
        band = sv.RAIL_BAND * self.vdd
        reasons = []
        _, vs = sv._window(waves["time"], waves[self.gate.nodes[stays]], t0, t1)
        if min(vs) < self.vdd - band:
            reasons.append(f"{stays} drops to {min(vs):.3f} V after the move")
        for role in (falls, "EN"):
            _, vs = sv._window(waves["time"], waves[self.gate.nodes[role]], t0, t1)
            low, back = vs[0], 0.0
            for v in vs:
                low = min(low, v)
                back = max(back, v - low)
            if back > band:
                reasons.append(f"{role} rises {back * 1e3:.0f} mV again after the move")
        return reasons

    def unchanged(self, waves: Mapping, plan: sv.Schedule, move_s: float) -> list:
        """Why a move at MOVE_S did not leave the decision as the before vector's: the cycle
        judged as that vector, and any output turning after the move; [] when it did."""
        judged = self.verdict(waves, plan, self.before)
        return list(judged.reasons) + self.turned(waves, move_s, plan.end_s(1))

    def changes(self, move_s: float) -> bool:
        """Whether a move at MOVE_S still changes the decision: anything but the before
        vector's answer, cleanly, counts."""
        waves, plan = self.waves(move_s)
        return bool(self.unchanged(waves, plan, move_s))

    def measure(self) -> tuple:
        """Case (a), case (b) and the bisection: (the lines this direction prints, the hold in
        ps, or None when (a) or (b) is wrong and leaves no bracket)."""
        d, vdd, half = self.direction, self.vdd, sv.LEVEL * self.vdd
        waves, plan = self.waves(None)
        still = self.verdict(waves, plan, self.before)
        if still.wrong:
            return [f"# r9 {d}: without a move {sv.bits(self.before)} is wrong: "
                    + "; ".join(still.reasons), f"r9_{d}_unmoved_wrong = 1"], None
        tp, te = plan.evaluate_s(1), plan.end_s(1)
        t_e = crossing(waves, "e", tp, te, half, rising=False)
        t_r = crossing(waves, "r", tp, te, half, rising=False)
        t_es = crossing(waves, self.gate.nodes["ES"], tp, te, half, rising=False)
        t_dec = decision_s(waves, self.gate, t_es, te, vdd)
        lines = [f"r9_{d}_unmoved_wrong = 0",
                 f"# r9 {d}: {sv.bits(self.before)} -> {sv.bits(self.after)} on X{R9_INPUT}; "
                 f"after E falls: R {(t_r - t_e) * 1e12:.1f} ps, ES {(t_es - t_e) * 1e12:.1f} ps, "
                 f"decision {(t_dec - t_e) * 1e12:.1f} ps"]

        late = t_dec + AFTER_PS * 1e-12
        waves, plan = self.waves(late)
        reasons = self.unchanged(waves, plan, late)
        lines.append(f"# r9 {d} (a): move {(late - t_e) * 1e12:.1f} ps after E: "
                     + ("outputs unchanged" if not reasons else "; ".join(reasons)))

        early = (t_r + t_es) / 2
        waves, plan = self.waves(early)
        judged = self.verdict(waves, plan, self.after)
        lines.append(f"# r9 {d} (b): move {(early - t_e) * 1e12:.1f} ps after E: "
                     + ("new answer" if not judged.wrong else "; ".join(judged.reasons)))
        lines += [f"r9_{d}_after_wrong = {int(bool(reasons))}",
                  f"r9_{d}_before_wrong = {int(judged.wrong)}"]
        if reasons:
            return lines, None
        lo = early
        if judged.wrong:
            # No bracket from (b): a move an edge after E's fall, before R's, may still change
            # the decision, and the bisection starts there.
            lo = t_e + plan.edge_ps * 1e-12
            if not self.changes(lo):
                lines.append(f"# r9 {d}: a move {(lo - t_e) * 1e12:.1f} ps after E does not "
                             "change the decision either: no hold")
                return lines, None
            lines.append(f"# r9 {d}: a move {(lo - t_e) * 1e12:.1f} ps after E changes the "
                         "decision; the bisection starts there")

        hi, steps = late, 0
        while steps < BISECT_STEPS and hi - lo > BISECT_RESOLUTION_PS * 1e-12:
            mid = (lo + hi) / 2
            if self.changes(mid):
                lo = mid
            else:
                hi = mid
            steps += 1
        lines.append(f"# r9 {d}: the hold lies between {(lo - t_e) * 1e12:.1f} and "
                     f"{(hi - t_e) * 1e12:.1f} ps after E ({steps} bisection steps)")
        lines.append(f"hold_{d}_ps = {(lo - t_e) * 1e12:.1f}")
        return lines, (lo - t_e) * 1e12


def alone(env: Mapping[str, str], ports, folder: Path) -> tuple:
    """Gate 2+ alone with I1 ballasted to the C(I1) of layer1_shared's deck at 2+'s deepest
    critical common mode, so that its unit step U is cnt73's: (the build, its lines)."""
    shared, unit, _ = l1.measure(l1.Build(), env, ports, folder / "shared")
    level = shared[R9_GATE].level_v
    build = l1.Build(gates=(R9_GATE,), layer2=False)
    _, _, curves = l1.measure(build, env, ports, folder / "bare")
    try:
        halves = l1.ballast_halves(shared[R9_GATE].c_i1_ff, curves["i1"].at(level),
                                   unit[R9_GATE])
    except l1.Ballast as e:
        raise BenchError(f"I1 of 2+ alone: {e}") from None
    build, _, _, trim_lines = l1.trim(replace(build, i1_ballast=halves), env, ports,
                                      folder / "trim")
    lines = [f"# gate 2+ alone: {halves / 2:g} units on I1 bring it to the shared deck's "
             f"C(I1) {shared[R9_GATE].c_i1_ff:.3f} fF at {level:.4f} V"]
    return build, lines + [line if line.startswith("#") else f"# gate 2+ alone: {line}"
                           for line in trim_lines]


def r9(env: Mapping[str, str], ports, folder: Path) -> list:
    """Both directions on gate 2+ alone; the hold is the later."""
    trimmed, lines = alone(env, ports, folder / "trim")
    holds = {}
    for direction in R9_MOVES:
        more, holds[direction] = Hold(trimmed, env, ports, folder, direction).measure()
        lines += more
    open_ = [d for d, h in holds.items() if h is None]
    if open_:
        raise CaseError(f"no hold for the {' and '.join(open_)} move: the cycle without a "
                        "move or the late move is wrong, or no early move changes the decision",
                        lines)
    worst = max(holds, key=holds.get)
    return lines + [f"# the hold is the {worst} move's", f"hold_ps = {holds[worst]:.1f}"]


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if any(a not in CASES for a in args) or len(set(args)) != len(args):
        print(f"{PREFIX}: usage: layer1_cases.py [s4] [r9]", file=sys.stderr)
        return 2
    cases = args or list(CASES)
    try:
        env, ports = signoff_env(l1.ENV_KEYS)
    except BenchError as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 2
    if env["SIGNOFF_CORNER"] not in CORNERS:
        try:                    # the netlist must hold every cell, at every corner
            for case, cells in (("s4", l1.CELLS), ("r9", R9_CELLS)):
                if case in cases:
                    l1.check_cells(cells, env, ports)
        except (BenchError, ValueError) as e:
            print(f"{PREFIX}: {e}", file=sys.stderr)
            return 1
        print(f"# {PREFIX}: not run at {env['SIGNOFF_CORNER']}: the cases are the slow corner's "
              f"(design review S4 and R9); its rows bound {', '.join(CORNERS)} alone", flush=True)
        return 0
    folder = Path(env["SIGNOFF_DIR"])
    failed = 0
    for case, cells, run in (("s4", l1.CELLS, s4), ("r9", R9_CELLS, r9)):
        if case not in cases:
            continue
        try:
            l1.check_cells(cells, env, ports)
            print("\n".join(run(env, ports, folder / case)), flush=True)
        except CaseError as e:
            print("\n".join(e.lines), flush=True)
            print(f"{PREFIX}: {case}: {e}", file=sys.stderr)
            failed += 1
        except (BenchError, ValueError) as e:
            print(f"{PREFIX}: {case}: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
