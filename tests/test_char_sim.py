"""The characteriser against second, independent simulations written here (ngspice .meas and
.op decks with other sources and methods) on tbuf_x1, a three-state buffer written by hand in
tests/cases/char: one delay and slew point, one internal energy, one leakage state, an input's
capacitance and the output's capacitance with its driver off (RC time constants through a
known resistor), the three-state disable arc's delay and transition (.meas on the current of
a source holding Z) and TE_B's input energy (.meas integ). Each bound is tight enough to catch
a factor of 2 or a swapped edge."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ratioweight.char import arcs, deck, grids, run

CASES = Path(__file__).resolve().parent / "cases" / "char"
NETLIST = CASES / "tbuf_x1.spice"
TYP = deck.Corner("typ", "tt", 1.2, 25.0)
VDD = TYP.vdd
SLEWS_NS = [0.05, 0.5]
LOADS_PF = [0.005, 0.05]
R_OHM = 50e3


@pytest.fixture(scope="module")
def tbuf(tmp_path_factory):
    """tbuf_x1 characterised at typ on a 2 x 2 grid: its results file as a dict."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path_factory.mktemp("char")
    cell = arcs.Cell("tbuf_x1", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"})
    target = run.make_target(cell, NETLIST, 1.0)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(grids, "SLEWS_NS", SLEWS_NS)
        mp.setattr(grids, "LOADS_PF", {1: LOADS_PF})
        run.characterise([target], [TYP], out, 2, report=lambda line: None)
    return json.loads((out / "typ" / "tbuf_x1.json").read_text())


def spice(tmp_path, name, body):
    """Run a deck of the kit's typ models and tbuf_x1 in batch; its output text."""
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(deck.spiceinit(), folder / ".spiceinit")
    lines = [f"* {name}"] + deck.model_lines(TYP) + [
        f".temp {TYP.temp}", f'.include "{NETLIST}"', "x1 z a te_b vdd vss tbuf_x1",
        f"vdd vdd 0 {VDD}", "vss vss 0 0"] + body + [".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, env=env)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def meas(text, name):
    found = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    assert found, f"{name} not measured:\n{text[-2000:]}"
    return float(found.group(1))


def arc(data, kind, related="A"):
    return next(t for t in data["timing"] if t["related_pin"] == related
                and t["timing_type"] == kind)


def test_delay_and_slew_against_meas_deck(tbuf, tmp_path):
    # A rises and falls through a PULSE of 20-80 % slew 0.05 ns, 5 fF on Z, TE_B = 0
    full = SLEWS_NS[0] / 0.6
    text = spice(tmp_path, "delay", [
        "vte te_b 0 0", f"va a 0 pulse(0 {VDD} 1n {full}n {full}n 3n 10n)",
        f"cl z 0 {LOADS_PF[0]}p", ".option reltol=1e-4", ".tran 0.1p 6n 0 2p",
        f".meas tran rise_delay trig v(a) val={VDD / 2} rise=1 targ v(z) val={VDD / 2} rise=1",
        f".meas tran rise_slew trig v(z) val={0.2 * VDD} rise=1 targ v(z) val={0.8 * VDD} rise=1",
        f".meas tran fall_delay trig v(a) val={VDD / 2} fall=1 targ v(z) val={VDD / 2} fall=1",
        f".meas tran fall_slew trig v(z) val={0.8 * VDD} fall=1 targ v(z) val={0.2 * VDD} fall=1"])
    table = arc(tbuf, "combinational")
    for ours, name in ((table["cell_rise"], "rise_delay"), (table["rise_transition"], "rise_slew"),
                       (table["cell_fall"], "fall_delay"), (table["fall_transition"], "fall_slew")):
        theirs = meas(text, name) * 1e9
        assert ours[0][0] == pytest.approx(theirs, rel=0.03, abs=0.002), name
    # the rising and falling slews differ by more than the bound, so a swapped edge fails
    rise, fall = table["rise_transition"][0][0], table["fall_transition"][0][0]
    assert abs(rise - fall) > 0.002 + 0.03 * max(rise, fall)


def test_rise_energy_against_meas_integral(tbuf, tmp_path):
    # energy from VDD for A rising (Z charges 5 fF), leakage and C vdd^2 taken off by hand
    full, t0, stop = SLEWS_NS[0] / 0.6, 1.0, 4.0
    text = spice(tmp_path, "energy", [
        "vte te_b 0 0", f"va a 0 pwl(0 0 {t0}n 0 {t0 + full}n {VDD})", f"cl z 0 {LOADS_PF[0]}p",
        ".option reltol=1e-4", f".tran 0.1p {stop}n 0 2p",
        f".meas tran q integ i(vdd) from={t0}n to={stop}n",
        f".meas tran i0 find i(vdd) at={t0}n"])
    q, i0 = meas(text, "q"), meas(text, "i0")
    window = (stop - t0) * 1e-9
    energy_pj = (-VDD * q + VDD * i0 * window - LOADS_PF[0] * 1e-12 * VDD ** 2) * 1e12
    ours = next(g for g in tbuf["internal_power"] if g["related_pin"] == "A")["rise_power"][0][0]
    assert ours == pytest.approx(energy_pj, rel=0.03)


def test_leakage_state_against_op_deck(tbuf, tmp_path):
    # A = 1, TE_B = 0: power of every source, -V x I, from one .op
    text = spice(tmp_path, "leak", [
        f"vte te_b 0 0", f"va a 0 {VDD}", ".op", ".control", "run",
        "print i(vdd) i(vss) i(va) i(vte)", ".endc"])
    i = {n: meas(text, re.escape(f"i({n})")) for n in ("vdd", "vss", "va", "vte")}
    power_pw = -(VDD * i["vdd"] + VDD * i["va"]) * 1e12
    ours = next(s["value"] for s in tbuf["leakage_pw"] if s["when"] == "A&!TE_B")
    assert ours == pytest.approx(power_pw, rel=0.005)


def rc_capacitance(tmp_path, name, lines, node):
    """C = t63 / R: a 0 -> vdd step through R_OHM into node; the time to 63.2 % of vdd."""
    text = spice(tmp_path, name, lines + [
        f"vstep s 0 pulse(0 {VDD} 0.1n 1p 1p 10n 20n)", f"rr s {node} {R_OHM}",
        ".option reltol=1e-4", ".tran 0.1p 3n 0 1p",
        f".meas tran t63 when v({node})={0.632 * VDD} rise=1"])
    return (meas(text, "t63") - 0.1e-9) / R_OHM


def test_input_capacitance_against_rc_time_constant(tbuf, tmp_path):
    c_rc = rc_capacitance(tmp_path, "cin", ["vte te_b 0 0", f"cl z 0 {LOADS_PF[0]}p"], "a")
    ours = tbuf["inputs"]["A"]["rise_capacitance_pf"] * 1e-12
    assert ours == pytest.approx(c_rc, rel=0.3)


def test_off_capacitance_against_rc_time_constant(tbuf, tmp_path):
    c_rc = rc_capacitance(tmp_path, "coff", [f"vte te_b 0 {VDD}", "va a 0 0"], "z")
    ours = tbuf["outputs"]["Z"]["off_capacitance_pf"] * 1e-12
    assert ours == pytest.approx(c_rc, rel=0.3)


def test_results_file_holds_every_group(tbuf):
    kinds = sorted((t["related_pin"], t["timing_type"]) for t in tbuf["timing"])
    assert kinds == [("A", "combinational"), ("TE_B", "three_state_disable"),
                     ("TE_B", "three_state_enable")]
    assert sorted(s["when"] for s in tbuf["leakage_pw"]) == ["!A&!TE_B", "!A&TE_B", "A&!TE_B",
                                                            "A&TE_B"]
    assert [len(r) for r in arc(tbuf, "three_state_enable", "TE_B")["cell_rise"]] == [2, 2]
    assert tbuf["slews_ns"] == SLEWS_NS and tbuf["loads_pf"] == LOADS_PF
    assert tbuf["runs"] == 6


def held_current(tmp_path, name, a_volts):
    """i(vhold) from an .op with TE_B = 0 and a DC source holding Z at vdd/2: the current of
    the driver that the disable turns off (< 0 when it pulls Z down, > 0 when up)."""
    text = spice(tmp_path, name, [
        "vte te_b 0 0", f"va a 0 {a_volts}", f"vhold z 0 {VDD / 2}", ".op", ".control", "run",
        "print i(vhold)", ".endc"])
    return meas(text, re.escape("i(vhold)"))


def test_disable_delay_and_transition_against_meas_deck(tbuf, tmp_path):
    # TE_B rises through a PULSE while a DC source holds Z at vdd/2; A = 0 gives 0 -> Z
    # (cell_rise), A = 1 gives 1 -> Z (cell_fall), both slews at the first load. The current
    # at rest comes from an .op; a B source gives |i| in uA, whose last falls through 10 %,
    # 80 % and 20 % of it .meas takes in a finer tran. At 0.05 ns the current through the
    # gate capacitances of TE_B and of the inner enable into Z outlasts the driver's (its last
    # fall comes just after the ramp ends, for both edges); at 0.5 ns the driver's sets it.
    table = arc(tbuf, "three_state_disable", "TE_B")
    for row, slew in enumerate(SLEWS_NS):
        full = slew / 0.6
        for a_volts, delay_name, slew_name in ((0, "cell_rise", "rise_transition"),
                                               (VDD, "cell_fall", "fall_transition")):
            at_rest = abs(held_current(tmp_path, f"rest_{row}_{delay_name}", a_volts)) * 1e6
            text = spice(tmp_path, f"{row}_{delay_name}", [
                f"vte te_b 0 pulse(0 {VDD} 1n {full}n {full}n 5n 10n)", f"va a 0 {a_volts}",
                f"vhold z 0 {VDD / 2}", "bmag mag 0 v=abs(i(vhold))*1e6",
                ".option reltol=1e-4", ".tran 0.1p 4n 0 2p",
                f".meas tran t_off trig v(te_b) val={VDD / 2} rise=1 "
                f"targ v(mag) val={0.1 * at_rest} fall=last",
                f".meas tran turn_off trig v(mag) val={0.8 * at_rest} fall=last "
                f"targ v(mag) val={0.2 * at_rest} fall=last"])
            for ours, name in ((table[delay_name][row][0], "t_off"),
                               (table[slew_name][row][0], "turn_off")):
                theirs = meas(text, name) * 1e9
                assert ours == pytest.approx(theirs, rel=0.03), (slew, delay_name, name)
    # at 0.5 ns the two edges differ by far more than the bound, so a swapped edge fails
    for rise, fall in ((table["cell_rise"][1][0], table["cell_fall"][1][0]),
                       (table["rise_transition"][1][0], table["fall_transition"][1][0])):
        assert abs(rise - fall) > 0.03 * max(rise, fall)


def te_b_energy(tmp_path, name, t0, te_b, pull):
    """Energy (pJ) from VDD from t0 to the end of the engine's run (A = 1, 5 fF on Z, TE_B a
    PWL of points te_b), less VDD's power at t0 over the window; `pull` (PWL points, ns and
    0 or 1) closes a 100 ohm switch from Z to a source at vdd while it is 1."""
    stop = t0 + grids.full_swing_ns(SLEWS_NS[0]) + grids.settle_ns("tbuf_x1", LOADS_PF[0])
    body = [f"vte te_b 0 pwl({' '.join(f'{t}n {v}' for t, v in te_b)})", f"va a 0 {VDD}",
            f"cl z 0 {LOADS_PF[0]}p"]
    if pull:
        body += [f"vpz pz 0 {VDD}", "spull z pz ctl 0 pullsw",
                 f"vctl ctl 0 pwl({' '.join(f'{t}n {v}' for t, v in pull)})",
                 ".model pullsw sw vt=0.5 vh=0.1 ron=100 roff=1e15"]
    text = spice(tmp_path, name, body + [
        ".option reltol=1e-4", f".tran 0.1p {stop}n 0 2p",
        f".meas tran q integ i(vdd) from={t0}n to={stop}n", f".meas tran i0 find i(vdd) at={t0}n"])
    q, i0 = meas(text, "q"), meas(text, "i0")
    return (-VDD * q + VDD * i0 * (stop - t0) * 1e-9) * 1e12


def test_te_b_input_energy_against_meas_integral(tbuf, tmp_path):
    # input_power of TE_B when A, slew 0.05 ns: rise_power is the disable (Z starts driven at
    # 1 and floats on 5 fF), fall_power enables onto the 1 that Z holds after a pull to vdd
    # (on 0.4 to 1.95 ns) and the engine's gap before the ramp; nothing rises, so no C vdd^2.
    full = grids.full_swing_ns(SLEWS_NS[0])
    rise_t0 = grids.EDGE_AT_NS
    fall_t0 = grids.PULL_END_NS + grids.PULL_GAP_NS + full / 2
    rise = te_b_energy(tmp_path, "te_b_rise", rise_t0,
                       [(0, 0), (rise_t0, 0), (rise_t0 + full, VDD)], None)
    fall = te_b_energy(tmp_path, "te_b_fall", fall_t0,
                       [(0, VDD), (fall_t0, VDD), (fall_t0 + full, 0)],
                       [(0, 0), (0.4, 0), (0.45, 1), (1.9, 1), (1.95, 0)])
    group = next(g for g in tbuf["input_power"] if g["pin"] == "TE_B" and g["when"] == "A")
    assert group["rise_power"][0] == pytest.approx(rise, rel=0.03)
    assert group["fall_power"][0] == pytest.approx(fall, rel=0.03)
    # the disable's energy is negative and the enable's positive: a swapped edge fails
    assert rise < 0 < fall
