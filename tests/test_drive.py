"""benches/drive.py: the output current of ebufn_x2 beside sg13g2_ebufn_2 (architecture
section 5, within 20 % at typ), its limit and parser, and one figure against a second
simulation (the slope of a large load's discharge through the cell)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drive  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drive"
PROBES = [f"vz_{n}_{t}" for n in ("ebufn_x2", "sg13g2_ebufn_2") for t in ("up", "down")]


def printed(values):
    return "\n".join(f"i({p}) = {v:e}" for p, v in zip(PROBES, values)) + "\n"


@pytest.mark.parametrize("ratio, ok", [(1.0, True), (0.80, True), (1.20, True),
                                       (0.7999, False), (1.2001, False)])
def test_limit_is_twenty_percent_either_side(ratio, ok):
    assert drive.within(ratio) is ok


def test_ratios_take_ours_over_the_kits_in_either_sense():
    # Unequal currents in both orders: ours stronger up, weaker down.
    got = drive.ratios(drive.parse(printed([-3e-4, 1e-4, -2e-4, 2e-4]), PROBES),
                       "ebufn_x2", "sg13g2_ebufn_2")
    assert got == {"up": pytest.approx(1.5), "down": pytest.approx(0.5)}
    got = drive.ratios(drive.parse(printed([-1e-4, 3e-4, -2e-4, 2e-4]), PROBES),
                       "ebufn_x2", "sg13g2_ebufn_2")
    assert got == {"up": pytest.approx(0.5), "down": pytest.approx(1.5)}


def test_a_cell_that_drives_nothing_fails():
    with pytest.raises(ValueError, match="drives no current"):
        drive.ratios(drive.parse(printed([0.0, 1e-4, -2e-4, 2e-4]), PROBES),
                     "ebufn_x2", "sg13g2_ebufn_2")


def test_missing_and_garbled_output_fail():
    with pytest.raises(ValueError, match="no current for vz_sg13g2_ebufn_2_down"):
        drive.parse(printed([1, 2, 3, 4]).rsplit("\n", 2)[0], PROBES)
    with pytest.raises(ValueError, match="garbled current line"):
        drive.parse((CASES / "garbled.out").read_text(), PROBES)
    with pytest.raises(ValueError, match="no current"):
        drive.parse("", PROBES)


def test_missing_netlist_fails(tmp_path):
    assert drive.main(["ebufn_x2", "sg13g2_ebufn_2", "--netlists", str(tmp_path)]) == 1


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner 'nokit'"):
        drive.corner_of("nokit")


def test_unknown_family_fails(tmp_path):
    with pytest.raises(ValueError, match="no drive state"):
        drive.run("nokit_x1", "sg13g2_ebufn_2", "typ", tmp_path)


@pytest.fixture(scope="module")
def extracted():
    """ebufn_x2 (built now) and the kit's ebufn_2, as `signoff extract` writes them."""
    made = subprocess.run([sys.executable, "scripts/make_cell.py", "ebufn_x2", "build"],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    done = subprocess.run(["signoff", "extract", "signoff/ratioweight.toml", "ebufn_x2",
                           "sg13g2_ebufn_2"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted"


def test_ebufn_x2_drives_within_twenty_percent_of_the_kit_at_typ(extracted):
    got = drive.run("ebufn_x2", "sg13g2_ebufn_2", "typ", extracted)
    assert drive.within(got["up"]) and drive.within(got["down"]), got


def test_sunk_current_against_a_discharge_slope(extracted, tmp_path):
    """Second simulation: a 1 pF load precharged to vdd discharges through ebufn_x2 (A = 0,
    TE_B = 0); C dV/dt as the load passes vdd/2 equals the operating-point current at vdd/2
    within 5 %, which a factor of 2 or the sourced current in its place would miss."""
    path = extracted / "ebufn_x2.spice"
    cells = {"ebufn_x2": path.resolve()}
    text = drive.deck(cells, "ebufn", "typ")
    op = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=_folder(tmp_path / "op", text),
                        capture_output=True, text=True)
    current = abs(drive.parse(op.stdout, ["vz_ebufn_x2_down"])["vz_ebufn_x2_down"])

    order = drive.ports(path, "ebufn_x2")
    nets = {"A": "0", "TE_B": "0", "Z": "z", "VDD": "VDD", "VSS": "VSS"}
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    slope = "\n".join([
        "* discharge of 1 pF through ebufn_x2", f".lib {models} mos_tt", ".temp 25",
        f".include {path.resolve()}", "vdd VDD 0 1.2", "vss VSS 0 0",
        f"x1 {' '.join(nets[p] for p in order)} ebufn_x2", "cl z 0 1p", ".ic v(z)=1.2",
        ".control", "tran 1p 5n uic",
        "meas tran t1 when v(z)=0.62 fall=1", "meas tran t2 when v(z)=0.58 fall=1",
        "let i_slope = 1e-12 * 0.04 / (t2 - t1)", "print i_slope", ".endc", ".end", ""])
    tr = subprocess.run(["ngspice", "-b", "slope.sp"], cwd=_folder(tmp_path / "tr", slope, "slope.sp"),
                        capture_output=True, text=True)
    line = [x for x in tr.stdout.splitlines() if x.strip().startswith("i_slope")]
    assert line, tr.stdout + tr.stderr
    by_slope = float(line[0].split("=")[1])
    assert by_slope == pytest.approx(current, rel=0.05)


def _folder(path: Path, text: str, name: str = "drive.sp") -> Path:
    path.mkdir(parents=True)
    (path / name).write_text(text)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
    (path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return path
