"""ratioweight/offset.py: the kit's mismatch parameters, the devices of a schematic, each
device's sigma and the threshold shift that the budget plants."""

import math
import shutil
from pathlib import Path

import pytest

from ratioweight import offset

CASES = Path(__file__).parent / "cases" / "offset"

SUBCKT = """.subckt sttl_sense i1 i2 e eb rb q qb vdd vss
XM10_0 n8 i1 cs vss sg13_lv_nmos w=0.75u l=0.5u
XM10_1 n8 i1 cs vss sg13_lv_nmos w=0.75u l=0.5u
XM8 n8 n8 vdd vdd sg13_lv_pmos w=8u l=0.25u
XMR1 i1 rb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends sttl_sense"""


def mismatch_dir(tmp_path, text):
    (tmp_path / offset.MISMATCH_FILE).write_text(text)
    return tmp_path


def test_mismatch_params_read_the_kit_values(tmp_path):
    d = mismatch_dir(tmp_path, (CASES / "mismatch.lib").read_text())
    assert offset.mismatch_params(d) == {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}


@pytest.mark.parametrize("text", ["", ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = x\n"
                                  ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = -1\n"
                                  ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n"])
def test_mismatch_params_missing_or_garbled_fail(tmp_path, text):
    with pytest.raises(offset.OffsetError):
        offset.mismatch_params(mismatch_dir(tmp_path, text))


def test_mismatch_file_missing_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="no such file"):
        offset.mismatch_params(tmp_path)


def test_fingers_are_one_device_and_sigma_is_pelgrom():
    devs = offset.devices(SUBCKT)
    assert sorted(devs) == ["XM10", "XM8", "XMR1"]
    assert devs["XM10"]["w"] == pytest.approx(1.5) and devs["XM10"]["l"] == 0.5
    params = {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
    # by hand: 3.9 mV um / sqrt(1.5 um x 0.5 um) = 4.503 mV; 2.2 / sqrt(2) = 1.556 mV
    assert offset.sigma_v(devs["XM10"], params) * 1e3 == pytest.approx(4.5033, abs=1e-3)
    assert offset.sigma_v(devs["XM8"], params) * 1e3 == pytest.approx(1.5556, abs=1e-3)


@pytest.mark.parametrize("line", ["XM1 a b c sg13_lv_nmos w=1u l=0.13u",          # four nodes
                                  "XM1 a b c d nokit_nmos w=1u l=0.13u",          # unknown model
                                  "XM1 a b c d sg13_lv_nmos w=wide l=0.13u",
                                  "XM1 a b c d sg13_lv_nmos l=0.13u"])
def test_unread_transistor_line_fails(line):
    with pytest.raises(offset.OffsetError):
        offset.devices(f".subckt x a b c d\n{line}\n.ends")


def test_fingers_that_differ_fail():
    text = SUBCKT.replace("XM10_1 n8 i1 cs vss sg13_lv_nmos w=0.75u l=0.5u",
                          "XM10_1 n8 i2 cs vss sg13_lv_nmos w=0.75u l=0.5u")
    with pytest.raises(offset.OffsetError, match="differ"):
        offset.devices(text)


@pytest.mark.parametrize("name, sign", [("XM10", -1), ("XM8", 1)])
def test_shift_raises_the_threshold_in_the_right_sense(name, sign):
    dev = offset.devices(SUBCKT)[name]
    text = offset.shifted_subckt(SUBCKT, name, dev, 0.002)
    inner = f"g_{name.lower()}"
    source = [ln for ln in text.splitlines() if ln.startswith(f"V{name}_shift")]
    assert source == [f"V{name}_shift {inner} {dev['gate']} {sign * 0.002:.6g}"]
    moved = [ln for ln in text.splitlines() if ln.split()[:1] and ln.split()[0].startswith(name)]
    assert moved and all(ln.split()[2] == inner for ln in moved)
    assert text.splitlines()[-1].startswith(".ends")


def test_no_subckt_fails():
    with pytest.raises(offset.OffsetError, match="no .subckt"):
        offset.subckt_text("* nothing\n", "sttl_sense")


def test_decision_point_by_simulation(tmp_path):
    """A whole budget point at typ on the schematic: the base decision point lies within the
    bisection's resolution of 0 (the schematic is symmetric); ngspice must be on PATH."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    b = offset.Budget("typ", work=tmp_path)
    base = b.decision_point(0.75, b.subckt)
    assert abs(base) * 1e3 < 2 * offset.SEARCH_MV / 2 ** offset.STEPS + offset.SKEW_MV
