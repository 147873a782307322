"""ratioweight.benchio: the netlist's ports and the printed figures, read or refused."""

import pytest

from ratioweight.benchio import BenchError, printed_figures, subckt_ports


def test_ports_across_continuation_lines():
    text = ".subckt cnt73 X0 X1 X2\n+ X3 E\n+ Y0 VDD VSS\nX0 a b c\n.ends cnt73\n.subckt inv A Y\n.ends\n"
    assert subckt_ports(text) == {"cnt73": ["X0", "X1", "X2", "X3", "E", "Y0", "VDD", "VSS"],
                                  "inv": ["A", "Y"]}


def test_printed_figures_with_notes():
    assert printed_figures("# a note\n\nunit_ff = 4.5\nnode_ff = 33\n") == {"unit_ff": 4.5,
                                                                           "node_ff": 33.0}


@pytest.mark.parametrize("text, message", [
    ("unit_ff = 4.5\nunit_ff = 4.6\n", "printed twice"),
    ("unit_ff = abc\n", "is not a number"),
    ("unit_ff = nan\n", "unit_ff is nan"),
    ("unit_ff: 4.5\n", "not a figure"),
    ("Warning: model\n", "not a figure"),
])
def test_printed_figures_refuse(text, message):
    with pytest.raises(BenchError, match=message):
        printed_figures(text)
