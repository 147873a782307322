"""ratioweight.char.measure on waveforms built here and ngspice outputs in tests/cases/char:
each level just reached and just missed, hand arithmetic, missing and garbled input."""

from pathlib import Path

import pytest

from ratioweight.char import measure
from ratioweight.char.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "char"
VDD = 1.2
COLUMNS = ["v(a)", "v(z)", "i(vi_a)", "i(vvdd)"]


def ramp(t0, t1, v0, v1, end=1e-9):
    """Times and values of a straight ramp from (t0, v0) to (t1, v1), flat before and after."""
    return [0.0, t0, t1, end], [v0, v0, v1, v1]


# --- crossings, delay, transition ----------------------------------------------------------

def test_crossing_by_one_millivolt_is_found_and_one_short_fails():
    t = [0.0, 1e-10, 2e-10]
    assert measure.last_crossing(t, [0.0, 0.601, 0.601], 0.6, True) == pytest.approx(
        1e-10 * 0.6 / 0.601)
    with pytest.raises(MeasureError, match="never crosses 0.6 rising"):
        measure.last_crossing(t, [0.0, 0.599, 0.599], 0.6, True)
    with pytest.raises(MeasureError, match="falling"):
        measure.last_crossing(t, [1.2, 0.601, 0.601], 0.6, False)


def test_last_crossing_skips_a_glitch_either_way():
    # up, back down, then up for good: the last rising pass counts
    t = [0, 1, 2, 3, 4, 5]
    assert measure.last_crossing(t, [0, 1, 0, 0, 1, 1], 0.5, True) == pytest.approx(3.5)
    assert measure.last_crossing(t, [1, 0, 1, 1, 0, 0], 0.5, False) == pytest.approx(3.5)


def test_delay_of_two_ramps_by_hand():
    # input 50 % at 150 ps; output rises 200 to 400 ps, 50 % at 300 ps: 150 ps
    t = [0, 100e-12, 200e-12, 400e-12, 1e-9]
    v_in = [0, 0, VDD, VDD, VDD]
    v_out = [0, 0, 0, VDD, VDD]
    assert measure.delay(t, v_in, v_out, VDD, True, True) == pytest.approx(150e-12)
    # a falling output of a rising input: negative unate, 50 % at 300 ps too
    assert measure.delay(t, v_in, [VDD - v for v in v_out], VDD, True, False) == \
        pytest.approx(150e-12)
    # the wrong direction asked for never crosses
    with pytest.raises(MeasureError):
        measure.delay(t, v_in, v_out, VDD, True, False)


def test_transition_is_20_to_80_percent_of_a_ramp():
    t, v = ramp(100e-12, 200e-12, 0.0, VDD)
    assert measure.transition(t, v, VDD, True) == pytest.approx(60e-12)
    t, v = ramp(100e-12, 200e-12, VDD, 0.0)
    assert measure.transition(t, v, VDD, False) == pytest.approx(60e-12)


def test_transition_that_stops_short_of_80_percent_fails_and_just_past_passes():
    t, v = ramp(100e-12, 200e-12, 0.0, 0.8 * VDD - 0.001)
    with pytest.raises(MeasureError, match="never crosses 0.96"):
        measure.transition(t, v, VDD, True)
    t, v = ramp(100e-12, 200e-12, 0.0, 0.8 * VDD + 0.001)
    assert measure.transition(t, v, VDD, True) > 0
    t, v = ramp(100e-12, 200e-12, VDD, 0.2 * VDD + 0.001)
    with pytest.raises(MeasureError, match="never crosses 0.24"):
        measure.transition(t, v, VDD, False)


def test_level_just_outside_its_band_fails():
    t, v = [0.0, 1.0], [0.061, 0.061]
    measure.check_level(t, v, 1.0, 0.0, 0.062, "z")
    with pytest.raises(MeasureError, match="z: 0.061 V"):
        measure.check_level(t, v, 1.0, 0.0, 0.060, "z")
    with pytest.raises(MeasureError, match="outside the run"):
        measure.check_level(t, v, 1.5, 0.0, 0.1, "z")


# --- integrals: energy, charge, driver turn-off -------------------------------------------------

def test_supply_energy_by_hand():
    # 100 pW leakage before the edge; a 1 uA triangle of 100 ps (50 fC) on top
    t = [0.0, 1e-10, 1.5e-10, 2e-10, 1e-9]
    leak = -100e-12 / VDD
    i = [leak, leak, leak - 1e-6, leak, leak]
    charge = 1e-6 * 1e-10 / 2
    e = measure.supply_energy(t, i, VDD, 1e-10, 0.0)
    assert e == pytest.approx(VDD * charge, rel=1e-9)
    # the supply charged a 10 fF load: its C vdd^2 is taken off
    e_load = measure.supply_energy(t, i, VDD, 1e-10, 10e-15)
    assert e_load == pytest.approx(VDD * charge - 10e-15 * VDD ** 2, rel=1e-9)


def test_charge_over_swing_by_hand_and_wrong_sign_fails():
    # a rising input draws 3.6 fC from its source (ngspice: negative current): 3 fF at 1.2 V
    t = [0.0, 1e-10, 2e-10, 3e-10]
    i = [0.0, -36e-6, 0.0, 0.0]
    assert measure.charge_capacitance(t, i, VDD, rising=True) == pytest.approx(3e-15)
    with pytest.raises(MeasureError, match="no capacitance"):
        measure.charge_capacitance(t, i, VDD, rising=False)
    with pytest.raises(MeasureError, match="no capacitance"):
        measure.charge_capacitance(t, [0.0] * 4, VDD, rising=True)


def test_driver_turn_off_times_by_hand():
    # 100 uA falling linearly to 0 from 100 to 200 ps: 10 % at 190 ps, 80 to 20 % in 60 ps
    t, i = ramp(100e-12, 200e-12, 100e-6, 0.0)
    t_off, transition = measure.current_turn_off(t, i, 50e-12, 1e-6)
    assert t_off == pytest.approx(190e-12)
    assert transition == pytest.approx(60e-12)
    # a negative (sinking) current is the same by magnitude
    t_off, _ = measure.current_turn_off(t, [-x for x in i], 50e-12, 1e-6)
    assert t_off == pytest.approx(190e-12)


def test_driver_that_is_off_or_stays_on_fails():
    t, i = ramp(100e-12, 200e-12, 0.99e-6, 0.0)
    with pytest.raises(MeasureError, match="not on"):
        measure.current_turn_off(t, i, 50e-12, 1e-6)
    # ends just above 10 % of its start: not off; just below: off
    t, i = ramp(100e-12, 200e-12, 100e-6, 10.01e-6)
    with pytest.raises(MeasureError, match="did not turn off"):
        measure.current_turn_off(t, i, 50e-12, 1e-6)
    t, i = ramp(100e-12, 200e-12, 100e-6, 9.99e-6)
    measure.current_turn_off(t, i, 50e-12, 1e-6)


# --- ngspice output files -------------------------------------------------------------------------

def test_wrdata_case_reads_and_measures():
    data = measure.read_wrdata(CASES / "wrdata_ok.txt", COLUMNS)
    assert data["time"][-1] == pytest.approx(4e-10)
    # v(z) 0 -> 1.2 V from 200 to 300 ps, v(a) from 100 to 200 ps: 100 ps
    assert measure.delay(data["time"], data["v(a)"], data["v(z)"], VDD, True, True) == \
        pytest.approx(100e-12)
    measure.check_stop(data, 4e-10, "case")


def test_wrdata_missing_garbled_short_or_other_columns_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "none.txt", COLUMNS)
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", COLUMNS)
    with pytest.raises(MeasureError, match="4 values, expected 5"):
        measure.read_wrdata(CASES / "wrdata_short_row.txt", COLUMNS)
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "wrdata_ok.txt", ["v(z)", "v(a)", "i(vi_a)", "i(vvdd)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(empty, COLUMNS)
    back = tmp_path / "back.txt"
    lines = (CASES / "wrdata_ok.txt").read_text().splitlines()
    back.write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    with pytest.raises(MeasureError, match="time decreases"):
        measure.read_wrdata(back, COLUMNS)


def test_run_that_stopped_early_fails():
    data = measure.read_wrdata(CASES / "wrdata_ok.txt", COLUMNS)
    with pytest.raises(MeasureError, match="did not converge"):
        measure.check_stop(data, 5e-10, "case")


def test_op_log_case_and_leakage_by_hand():
    states = measure.read_op(CASES / "op_ok.log", 2, ["i(vvdd)", "i(vvss)", "i(vi_a)"])
    # state 1: A = 1.2 V; -1.2 x -2e-10 - 0 - 1.2 x -5e-12 = 246 pW
    volts = {"i(vvdd)": VDD, "i(vvss)": 0.0, "i(vi_a)": VDD}
    assert measure.leakage_power(states[1], volts) == pytest.approx(246e-12)
    volts0 = dict(volts, **{"i(vi_a)": 0.0})
    assert measure.leakage_power(states[0], volts0) == pytest.approx(120e-12)


@pytest.mark.parametrize("case, message", [
    ("op_missing_state.log", "1 states printed, expected 2"),
    ("op_garbled.log", "not a number"),
    ("op_missing_current.log", "state 1 lacks i\\(vi_a\\)"),
    ("no_such.log", "no such"),
])
def test_op_log_missing_or_garbled_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_op(CASES / case, 2, ["i(vvdd)", "i(vvss)", "i(vi_a)"])


def test_leakage_that_is_not_dissipated_or_unmatched_fails():
    with pytest.raises(MeasureError, match="static state"):
        measure.leakage_power({"i(vvdd)": 1e-10}, {"i(vvdd)": VDD})
    with pytest.raises(MeasureError, match="against"):
        measure.leakage_power({"i(vvdd)": -1e-10}, {"i(vvss)": 0.0})
