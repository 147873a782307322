"""Measures on ngspice output: delay, slew, energy, charge and leakage.

Waveforms are read from wrdata files (wr_singlescale, wr_vecnames: a header of names, then
time and one column a vector); operating points from the `print` lines of an op deck. Every
function raises MeasureError when its input is missing or garbled or a level is never reached:
nothing is ever returned as zero or skipped. SI units throughout (s, V, A, F, J, W).
"""

import math
from bisect import bisect_left
from pathlib import Path


class MeasureError(ValueError):
    """A waveform or log that does not give the figure asked for."""


def read_wrdata(path, columns: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata file by name ("time" too); the header must name exactly
    time + columns, every row must hold that many numbers, and time must not decrease."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such ngspice output")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    expected = ["time"] + [c.lower() for c in columns]
    if [w.lower() for w in lines[0]] != expected:
        raise MeasureError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(expected)!r}")
    data = {name: [] for name in expected}
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(expected):
            raise MeasureError(f"{path}:{k}: {len(row)} values, expected {len(expected)}")
        try:
            values = [float(w) for w in row]
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number in {' '.join(row)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{k}: a value is not finite")
        for name, value in zip(expected, values):
            data[name].append(value)
    t = data["time"]
    if len(t) < 2:
        raise MeasureError(f"{path}: {len(t)} time points")
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time decreases")
    return data


def check_stop(data: dict, tstop: float, where: str) -> None:
    """The run reached its stop time (ngspice leaves a shorter plot when a tran aborts)."""
    end = data["time"][-1]
    if not math.isclose(end, tstop, rel_tol=1e-6):
        raise MeasureError(f"{where}: the run ends at {end:.6g} s, not at its stop time "
                           f"{tstop:.6g} s (the transient did not converge)")


def value_at(t: list[float], y: list[float], at: float) -> float:
    """y linearly interpolated at time `at`, which must lie within the run."""
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:.6g} s is outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    k = bisect_left(t, at)
    if t[k] == at or k == 0:
        return y[k]
    t0, t1, y0, y1 = t[k - 1], t[k], y[k - 1], y[k]
    return y0 + (y1 - y0) * (at - t0) / (t1 - t0)


def last_crossing(t: list[float], y: list[float], level: float, rising: bool,
                  before: float | None = None) -> float:
    """Time of the last crossing of `level` in the given direction (at or before `before`),
    linearly interpolated; MeasureError if y never crosses it that way."""
    found = None
    for k in range(1, len(t)):
        if before is not None and t[k - 1] > before:
            break
        y0, y1 = y[k - 1], y[k]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            at = t[k - 1] + (t[k] - t[k - 1]) * (level - y0) / (y1 - y0)
            if before is None or at <= before:
                found = at
    if found is None:
        way = "rising" if rising else "falling"
        raise MeasureError(f"the waveform never crosses {level:.6g} {way}"
                           + (f" before {before:.6g} s" if before is not None else ""))
    return found


def check_level(t, v, at: float, level: float, within: float, what: str) -> None:
    """v at time `at` lies within `within` (V) of `level` (V)."""
    got = value_at(t, v, at)
    if abs(got - level) > within:
        raise MeasureError(f"{what}: {got:.4g} V at {at:.6g} s, expected {level:.4g} V "
                           f"within {within:.3g} V")


def delay(t, v_in, v_out, vdd: float, in_rising: bool, out_rising: bool,
          at: float = 0.5) -> float:
    """Output's last crossing of at x vdd minus the input's, each in its own direction."""
    t_in = last_crossing(t, v_in, at * vdd, in_rising)
    t_out = last_crossing(t, v_out, at * vdd, out_rising)
    return t_out - t_in


def transition(t, v, vdd: float, rising: bool, low: float = 0.2, high: float = 0.8) -> float:
    """low-to-high (rising) or high-to-low (falling) share of vdd: the output's last pass."""
    if rising:
        t_high = last_crossing(t, v, high * vdd, True)
        return t_high - last_crossing(t, v, low * vdd, True, before=t_high)
    t_low = last_crossing(t, v, low * vdd, False)
    return t_low - last_crossing(t, v, high * vdd, False, before=t_low)


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y from t0 to t1 (both within the run)."""
    if not t0 <= t1:
        raise MeasureError(f"integral from {t0:.6g} to {t1:.6g} s")
    y0, y1 = value_at(t, y, t0), value_at(t, y, t1)
    inner = [(ti, yi) for ti, yi in zip(t, y) if t0 < ti < t1]
    points = [(t0, y0)] + inner + [(t1, y1)]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def supply_energy(t, i_vdd, vdd: float, t0: float, charged_f: float) -> float:
    """Energy drawn from VDD from t0 to the run's end, less leakage, less the load's C vdd^2.

    Subtracted: the VDD power at t0 (the state before the edge, at rest) times the window
    t0 to the end, and charged_f x vdd^2, where charged_f is the load that the supply charges
    (the outputs that rise; 0 when none does). VDD's power is -vdd x i(vvdd), ngspice's
    source current flowing into its + terminal."""
    power = [-vdd * i for i in i_vdd]
    t1 = t[-1]
    leak = value_at(t, power, t0)
    return integral(t, power, t0, t1) - leak * (t1 - t0) - charged_f * vdd * vdd


def charge_capacitance(t, i_source, vdd: float, rising: bool) -> float:
    """Charge that a ramping source moves over the whole run, over vdd (F), less its DC
    current at the start times the run; a charge of the wrong sign or zero fails."""
    total = integral(t, i_source, t[0], t[-1]) - i_source[0] * (t[-1] - t[0])
    charge = -total if rising else total
    if not charge > 0:
        way = "rising" if rising else "falling"
        raise MeasureError(f"a {way} source moved {charge:.4g} C: no capacitance")
    return charge / vdd


def current_turn_off(t, i_hold, t0: float, least: float, off: float = 0.1,
                     high: float = 0.8, low: float = 0.2) -> tuple[float, float]:
    """(time |i| last falls through off x |i(t0)|, time from its high to its low share) of a
    driver that turns off: |i(t0)| must be `least` A or more, and |i| end under off x |i(t0)|."""
    magnitude = [abs(i) for i in i_hold]
    start = value_at(t, magnitude, t0)
    if start < least:
        raise MeasureError(f"the held output draws {start:.4g} A at the edge, under {least:.3g} A:"
                           f" its driver is not on")
    if magnitude[-1] >= off * start:
        raise MeasureError(f"the held output still draws {magnitude[-1]:.4g} A at the end "
                           f"(start {start:.4g} A): the driver did not turn off")
    t_off = last_crossing(t, magnitude, off * start, False)
    t_low = last_crossing(t, magnitude, low * start, False)
    t_high = last_crossing(t, magnitude, high * start, False, before=t_low)
    return t_off, t_low - t_high


def read_op(path, count: int, names: list[str]) -> list[dict[str, float]]:
    """Per state 0..count-1 the values that an op deck printed after 'state K' as
    'name = value'; every name exactly once in every state, states in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such ngspice log")
    wanted = [n.lower() for n in names]
    states, current = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "state":
            if words[1] != str(len(states)):
                raise MeasureError(f"{path}: 'state {words[1]}' after {len(states)} states")
            current = {}
            states.append(current)
        elif current is not None and len(words) == 3 and words[1] == "=" \
                and words[0].lower() in wanted:
            if words[0].lower() in current:
                raise MeasureError(f"{path}: {words[0]} twice in state {len(states) - 1}")
            try:
                current[words[0].lower()] = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    if len(states) != count:
        raise MeasureError(f"{path}: {len(states)} states printed, expected {count}")
    for k, values in enumerate(states):
        missing = [n for n in wanted if n not in values]
        if missing:
            raise MeasureError(f"{path}: state {k} lacks {', '.join(missing)}")
    return states


def leakage_power(currents: dict[str, float], volts: dict[str, float]) -> float:
    """Power delivered by all sources, sum of -V x I (W); zero or negative fails."""
    if set(currents) != set(volts):
        raise MeasureError(f"currents of {sorted(currents)} against voltages of {sorted(volts)}")
    power = sum(-volts[name] * currents[name] for name in currents)
    if not power > 0:
        raise MeasureError(f"the sources deliver {power:.4g} W in a static state")
    return power
