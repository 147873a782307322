"""Liberty boolean expressions (function, three_state, when): the tree of a string, the pins it
reads, its value at given pin values, and the same function as a Verilog expression.

Grammar, Liberty's precedence loosest first: | or +; & or * or a space; ^; ! before or ' after
an operand; pin names ([A-Za-z_][A-Za-z0-9_]*), 0, 1 and parentheses. Trees are tuples:
("var", name), ("const", 0|1), ("not", x), ("and"|"or"|"xor", a, b).
"""

import re
import string

OPERATORS = "!'&*|+^()"
WORD = re.compile(r"[A-Za-z0-9_]+")  # a pin name or a number; numbers other than 0, 1 are refused
VERILOG_OPS = {"and": "&", "or": "|", "xor": "^"}


class ExprError(ValueError):
    """An expression that does not parse, or pin values it cannot be evaluated at."""


def tokens(text: str) -> list[str]:
    """Operators and words of an expression, white space dropped; ExprError at any other
    character (bus brackets and non-ASCII letters included)."""
    if not isinstance(text, str):
        raise ExprError(f"expression {text!r}: empty or not a string")
    out, i = [], 0
    while i < len(text):
        c = text[i]
        if c in OPERATORS:
            out.append(c)
            i += 1
        elif c in string.whitespace:
            i += 1
        else:
            word = WORD.match(text, i)
            if word is None:
                raise ExprError(f"expression {text!r}: unexpected character {c!r}")
            out.append(word.group())
            i = word.end()
    return out


def parse(text: str) -> tuple:
    """The tree of a Liberty function, three_state or when string; ExprError if it does not
    parse."""
    toks = tokens(text)
    if not toks:
        raise ExprError(f"expression {text!r}: empty or not a string")
    pos = 0

    def fail(why):
        raise ExprError(f"expression {text!r}: {why}")

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def starts_operand(tok):
        return tok is not None and (tok in ("!", "(") or WORD.fullmatch(tok) is not None)

    def or_expr():
        node = and_expr()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, and_expr())
        return node

    def and_expr():
        node = xor_expr()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, xor_expr())
        return node

    def xor_expr():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def unary():
        tok = peek()
        if tok is None:
            fail(f"ends early: operand expected after {toks[-1]!r}")
        if not starts_operand(tok):
            fail(f"operand expected at {tok!r}")
        take()
        if tok == "!":
            node = ("not", unary())
        elif tok == "(":
            node = or_expr()
            if peek() != ")":
                fail("missing ')'" if peek() is None else f"')' expected at {peek()!r}")
            take()
        elif tok in ("0", "1"):
            node = ("const", int(tok))
        elif tok[0].isdigit():
            fail(f"{tok!r} is no pin name (the only numbers are 0 and 1)")
        else:
            node = ("var", tok)
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = or_expr()
    if pos != len(toks):
        fail("')' without '('" if toks[pos] == ")" else f"unexpected {toks[pos]!r}")
    return tree


def parse_over(text: str, pins) -> tuple:
    """The tree of an expression that reads only PINS; ExprError if it does not parse or
    names another pin."""
    tree = parse(text)
    unknown = names(tree) - set(pins)
    if unknown:
        raise ExprError(f"{text!r} names {', '.join(sorted(unknown))}, not an input of the cell")
    return tree

def names(tree: tuple) -> set[str]:
    """The pin names a tree reads."""
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(t) for t in tree[1:]))


def evaluate(tree: tuple, values: dict) -> int:
    """0 or 1: the tree at pin values 0 or 1; ExprError for a pin without a value or with
    another value."""
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise ExprError(f"no value for pin {tree[1]}")
        value = values[tree[1]]
        if value not in (0, 1):
            raise ExprError(f"pin {tree[1]} is {value!r}, expected 0 or 1")
        return int(value)
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def to_verilog(tree: tuple) -> str:
    """The tree as a Verilog expression (~ & | ^), each operation below the top in
    parentheses, so Verilog's precedence never decides."""
    def walk(node, top):
        kind = node[0]
        if kind == "var":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "not":
            inner = node[1]
            text = walk(inner, False)
            return f"~{text}" if inner[0] in ("var", "const", "not") or text.startswith("(") \
                else f"~({text})"
        text = f"{walk(node[1], False)} {VERILOG_OPS[kind]} {walk(node[2], False)}"
        return text if top else f"({text})"
    return walk(tree, True)
