"""R4 after extraction: every transistor of mux2_x1, ebufn_x2 and the STTL leaf cells, as
`signoff extract` writes it, has the width per finger that the cell asked Magic's generator
for (w is per finger)."""

import re

import pytest

from gdsread import extract
from ratioweight.pcells import mux, sttl_drv, sttl_en, tristate


def _row(w_n, w_p):
    """(model, w) of every transistor of a cell, sorted."""
    return sorted([("sg13_lv_nmos", w) for w in w_n] + [("sg13_lv_pmos", w) for w in w_p])


# Each cell's drawn transistors: six of one width a band in the row cells, the listed
# widths in the STTL leaf cells.
FAMILY = {
    "mux2_x1": _row([mux.W_N] * 6, [mux.W_P] * 6),
    "ebufn_x2": _row([tristate.W_N] * 6, [tristate.W_P] * 6),
    "sttl_drv": _row(sttl_drv.W_N, sttl_drv.W_P),
    "sttl_en1": _row(sttl_en.W1_N, sttl_en.W1_P),
    "sttl_en3": _row(sttl_en.W3_N, sttl_en.W3_P),
}

DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$")


def widths(netlist: str):
    """(model, w in um, l in um) of each transistor line; a garbled line fails."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        assert match, f"unparsed device line: {line}"
        params = dict(p.split("=", 1) for p in match.group(2).split())
        assert params["w"].endswith("u") and params["l"].endswith("u"), line
        found.append((match.group(1), float(params["w"][:-1]), float(params["l"][:-1])))
    return found



@pytest.mark.parametrize("cell", sorted(FAMILY))
def test_each_finger_has_the_asked_width(cell):
    found = widths(extract(cell))
    assert [m for m, _ in FAMILY[cell]] == sorted(m for m, _, _ in found)
    assert [(m, round(w, 6)) for m, w in FAMILY[cell]] == sorted((m, round(w, 6)) for m, w, _ in found)
    for model, w, l in found:
        assert l == pytest.approx(0.13, abs=1e-6)


def test_garbled_device_line_fails():
    with pytest.raises(AssertionError, match="unparsed"):
        widths("X0 a b sg13_lv_nmos w=0.6u\n")
