"""ratioweight.char.expr (Liberty boolean expressions): each operator and the precedence over
every input value, refused strings, and the Verilog text against hand-written expected
strings."""

from itertools import product

import pytest

from ratioweight.char import arcs, expr, liberty
from ratioweight.char.expr import ExprError


def table(text, pins):
    tree = expr.parse(text)
    return [expr.evaluate(tree, dict(zip(pins, bits))) for bits in product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("text,pins,truth", [
    ("!A", "A", lambda a: 1 - a),
    ("A'", "A", lambda a: 1 - a),
    ("A&B", "AB", lambda a, b: a & b),
    ("A*B", "AB", lambda a, b: a & b),
    ("A B", "AB", lambda a, b: a & b),
    ("A|B", "AB", lambda a, b: a | b),
    ("A+B", "AB", lambda a, b: a | b),
    ("A^B", "AB", lambda a, b: a ^ b),
    ("(A|B)&C", "ABC", lambda a, b, c: (a | b) & c),
    # precedence: | below & below ^ below ! and '
    ("A|B&C", "ABC", lambda a, b, c: a | (b & c)),
    ("A&B|C", "ABC", lambda a, b, c: (a & b) | c),
    ("A^B&C", "ABC", lambda a, b, c: (a ^ b) & c),
    ("A&B^C", "ABC", lambda a, b, c: a & (b ^ c)),
    ("A B+C'", "ABC", lambda a, b, c: (a & b) | (1 - c)),
    ("!A^B", "AB", lambda a, b: (1 - a) ^ b),
    ("(A+B)'", "AB", lambda a, b: 1 - (a | b)),
    ("!(A*B)^1", "AB", lambda a, b: (1 - (a & b)) ^ 1),
    ("(!S&A0)|(S&A1)", ["S", "A0", "A1"], lambda s, a0, a1: a1 if s else a0),
])
def test_operators_over_all_inputs(text, pins, truth):
    pins = list(pins)
    expected = [truth(*bits) for bits in product((0, 1), repeat=len(pins))]
    assert table(text, pins) == expected


def test_names_and_constants():
    assert expr.names(expr.parse("(!S&A0)|(S&A1)^0")) == {"S", "A0", "A1"}
    assert expr.parse("A*1") == ("and", ("var", "A"), ("const", 1))
    assert expr.tokens("A0 & !TE_B'") == ["A0", "&", "!", "TE_B", "'"]


@pytest.mark.parametrize("text,message", [
    ("(A&B", "missing '\\)'"),
    ("((A)", "missing '\\)'"),
    ("A&B)", "'\\)' without '\\('"),
    (")A(", "operand expected at '\\)'"),
    ("()", "operand expected at '\\)'"),
    ("A$B", "unexpected character '\\$'"),
    ("A[0]", "unexpected character '\\['"),
    ("Ä", "unexpected character"),
    ("", "empty"),
    ("   ", "empty"),
    (None, "empty or not a string"),
    ("A&", "ends early: operand expected after '&'"),
    ("A|", "ends early"),
    ("A+", "ends early"),
    ("A^", "ends early"),
    ("!", "ends early"),
    ("A & | B", "operand expected at '\\|'"),
    ("2", "no pin name"),
    ("A&2B", "no pin name"),
    ("01", "no pin name"),
])
def test_refused(text, message):
    with pytest.raises(ExprError, match=message):
        expr.parse(text)


def test_evaluate_refuses_missing_or_other_values():
    tree = expr.parse("A&B")
    with pytest.raises(ExprError, match="no value for pin B"):
        expr.evaluate(tree, {"A": 1})
    with pytest.raises(ExprError, match="pin A is 2"):
        expr.evaluate(tree, {"A": 2, "B": 1})


def test_callers_raise_their_own_error_with_the_same_text():
    with pytest.raises(ExprError) as own:
        expr.parse("(A&")
    with pytest.raises(arcs.ArcError) as arc:
        arcs.parse("(A&")
    with pytest.raises(liberty.LibertySyntaxError) as lib:
        liberty.parse_expr("(A&")
    assert str(arc.value) == str(lib.value) == str(own.value)
    with pytest.raises(arcs.ArcError, match="no value for pin B"):
        arcs.evaluate(expr.parse("A&B"), {"A": 1})


@pytest.mark.parametrize("text,verilog", [
    ("TE_B", "TE_B"),
    ("A'", "~A"),
    ("!!A", "~~A"),
    ("A^1", "A ^ 1'b1"),
    ("!(A|B)", "~(A | B)"),
    ("A B C", "(A & B) & C"),
    ("A|B&C", "A | (B & C)"),
    ("(!S&A0)|(S&A1)", "(~S & A0) | (S & A1)"),
    ("(A+B)'^0", "~(A | B) ^ 1'b0"),
])
def test_to_verilog(text, verilog):
    assert expr.to_verilog(expr.parse(text)) == verilog


def test_parse_over_refuses_a_pin_outside_the_inputs():
    assert expr.parse_over("A&!B", ["A", "B"]) == expr.parse("A&!B")
    with pytest.raises(expr.ExprError, match=r"'A&Q' names Q, not an input of the cell"):
        expr.parse_over("A&Q", ["A", "B"])
    with pytest.raises(expr.ExprError, match="unexpected character"):
        expr.parse_over("A[0]", ["A"])
