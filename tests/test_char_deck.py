"""ratioweight.char.deck, grids and pool: port order from the .subckt line, the kit's corner
sections, the driver's ramp, step counts, and ngspice logs and runs that must fail."""

import shutil
from pathlib import Path

import pytest

from ratioweight.char import deck, grids, pool, run
from ratioweight.char.deck import Corner, DeckError

CASES = Path(__file__).resolve().parent / "cases" / "char"
ROOT = Path(__file__).resolve().parents[1]
TYP = Corner("typ", "tt", 1.2, 25.0)
SLOW = Corner("slow", "ss", 1.08, 125.0, "wcs", "wcs")


def test_ports_come_in_the_netlists_order(tmp_path):
    assert deck.subckt_ports(CASES / "tbuf_x1.spice", "tbuf_x1") == ["Z", "A", "TE_B", "VDD", "VSS"]
    split = tmp_path / "c.spice"
    split.write_text(".subckt c A\n+ B Y VDD\n+ VSS w=1\nM1 Y A VSS VSS n\n.ends\n")
    assert deck.subckt_ports(split, "c") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(DeckError, match="no .subckt d"):
        deck.subckt_ports(split, "d")
    with pytest.raises(DeckError, match="no such netlist"):
        deck.subckt_ports(tmp_path / "none.spice", "c")


def test_corner_sections_of_the_kit():
    assert [ln.split()[-1] for ln in deck.model_lines(TYP)] == ["mos_tt", "res_typ", "cap_typ"]
    assert [ln.split()[-1] for ln in deck.model_lines(SLOW)] == ["mos_ss", "res_wcs", "cap_wcs"]
    with pytest.raises(DeckError, match="process"):
        deck.model_lines(Corner("x", "nokit", 1.2, 25.0))
    with pytest.raises(DeckError, match="res"):
        deck.model_lines(Corner("x", "tt", 1.2, 25.0, "high"))


def test_corners_read_from_the_limits_file(tmp_path):
    corners = run.load_corners(ROOT / "signoff" / "ratioweight.limits.toml")
    assert corners["typ"] == TYP
    assert corners["slow"] == SLOW
    bad = tmp_path / "l.toml"
    bad.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(run.CharError, match="lacks 'process'"):
        run.load_corners(bad)
    bad.write_text('kind = "cells"\n')
    with pytest.raises(run.CharError, match="no \\[\\[corner\\]\\]"):
        run.load_corners(bad)


def test_ramp_full_swing_and_steps_by_hand():
    # 20-80 % in 60 ps: the full swing takes 100 ps
    assert grids.full_swing_ns(0.06) == pytest.approx(0.1)
    tstep, tmax = grids.steps(2.0)
    assert (tstep, tmax) == (pytest.approx(0.01), pytest.approx(0.1))
    assert grids.drive("mux2_x1") == 1 and grids.drive("sg13g2_ebufn_2") == 2
    with pytest.raises(ValueError, match="drive"):
        grids.drive("capnet")
    with pytest.raises(ValueError, match="no load grid"):
        grids.loads_pf("mux2_x9")


def test_pwl_times_must_increase():
    assert deck.pwl([(0, 0), (1e-10, 1.2)]) == "0 0 1e-10 1.2"
    with pytest.raises(DeckError, match="do not increase"):
        deck.pwl([(0, 0), (1e-10, 1.2), (1e-10, 0)])


def test_tran_deck_names_what_measure_reads():
    tran = deck.Tran("r000.txt", {"vi_a": [(0, 0), (1, 0)], "vi_te_b": [(0, 0), (1, 0)],
                                  "vp0_z": [(0, 0), (1, 0)], "vp1_z": [(0, 0), (1, 0)]},
                     {"Z": 1e-15}, 1e-11, 2e-9, 1e-10)
    text = deck.tran_deck("t", TYP, "tbuf_x1", ["Z", "A", "TE_B", "VDD", "VSS"],
                          CASES / "tbuf_x1.spice", ["A", "TE_B"], ["Z"], [], [tran])
    assert "xdut z a te_b vdd vss tbuf_x1" in text
    assert "set num_threads=1" in text and "tran 1e-11 2e-09 0 1e-10" in text
    assert "wrdata r000.txt " + " ".join(deck.vectors(["A", "TE_B"], ["Z"], [])) in text
    with pytest.raises(DeckError, match="not among the ports"):
        deck.tran_deck("t", TYP, "tbuf_x1", ["A", "VDD", "VSS"], CASES / "tbuf_x1.spice",
                       ["A", "TE_B"], ["Z"], [], [tran])


def test_log_with_an_error_fails_and_a_clean_one_passes():
    pool.check_log(CASES / "tran_ok.log")
    with pytest.raises(pool.RunError, match="Timestep too small"):
        pool.check_log(CASES / "tran_not_converged.log")


def test_ngspice_run_with_a_broken_deck_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path / "run"
    deck.prepare(folder, "* broken\n.include \"/nonexistent/nokit.lib\"\n.end\n")
    job = pool.Job("broken", folder, lambda f: pytest.fail("read after a failed run"))
    with pytest.raises(pool.RunError):
        pool.run_all([job], 1, report=lambda line: None)


def test_missing_ngspice_fails(tmp_path):
    folder = tmp_path / "run"
    deck.prepare(folder, "* empty\n.end\n")
    with pytest.raises(pool.RunError, match="cannot start"):
        pool.run_one(pool.Job("x", folder, lambda f: None), ngspice=str(tmp_path / "nongspice"))


def test_read_failure_names_the_run(tmp_path):
    folder = tmp_path / "run"
    deck.prepare(folder, "* a divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")

    def read(f):
        raise ValueError("no figure")

    with pytest.raises(pool.RunError, match="no figure"):
        pool.run_all([pool.Job("empty", folder, read)], 2, report=lambda line: None)


@pytest.mark.parametrize("args, message", [
    (["--cells", "nocell", "--corners", "typ"], "unknown cell 'nocell'"),
    (["--cells", "mux2_x1", "--corners", "nokit"], "no corner nokit"),
    (["--cells", "mux2_x1", "--corners", "typ", "--netlists", "/nonexistent"], "no such netlist"),
])
def test_cli_refuses_with_exit_1(args, message, capsys, tmp_path):
    from ratioweight.char.__main__ import main

    paths = ["--out", str(tmp_path), "--limits", str(ROOT / "signoff" / "ratioweight.limits.toml"),
             "--lef", str(ROOT / "lef" / "{cell}.lef")]
    assert main(args + paths) == 1
    assert message in capsys.readouterr().err
