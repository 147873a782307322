"""Verilog models of the cells of a Liberty library: CELL.v for every cell.

    python -m ratioweight.char.verilog lib/ratioweight_typ.lib --out cells/ [--cells CELL ...]

Each model has the cell's Liberty function as a continuous assign (a three-state output is
1'bz while its three_state condition holds) and a specify block whose delays are the middle
entries of the library's tables: index_1[(n-1)/2] (input slew) and index_2[(m-1)/2] (load).
A path gets (rise, fall) from cell_rise and cell_fall; a three-state enable pin gets the
six-value form (01, 10, 0z, z1, 1z, z0). A `when` becomes an `if` with a flat sum of
products, the form that both Icarus Verilog and Yosys (with or without -specify) read.
"""

import argparse
import os
import sys
import tempfile
from itertools import product
from pathlib import Path

from . import expr
from .expr import ExprError
from .liberty import Group, LibertySyntaxError, num, read_liberty

MODULE = "ratioweight/char/verilog.py"
COMBINATIONAL = "combinational"
ENABLE, DISABLE = "three_state_enable", "three_state_disable"
LOAD_VARIABLES = ("total_output_net_capacitance",)
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")


class VerilogModelError(ValueError):
    """A Liberty cell that this generator cannot turn into a correct model."""


def _quoted_list(text: str, where: str) -> list[float]:
    try:
        return [float(v) for v in text.replace("\\", " ").split(",") if v.strip()]
    except ValueError:
        raise VerilogModelError(f"{where}: {text!r} is not a list of numbers") from None


def _templates(lib: Group) -> dict[str, Group]:
    return {g.args[0]: g for g in lib.groups
            if g.kind in ("lu_table_template", "power_lut_template") and g.args}


def middle_entry(table: Group, templates: dict, where: str) -> tuple[float, float, float]:
    """(value, slew, load) at the middle index of each axis of a 2-D delay table."""
    template = templates.get(table.args[0]) if table.args else None
    indexes = {}
    for k in ("index_1", "index_2"):
        source = table.complex.get(k) or (template.complex.get(k) if template else None)
        if not source:
            raise VerilogModelError(f"{where}: no {k} in the table or its template")
        indexes[k] = _quoted_list(source[0], f"{where} {k}")
    var1 = template.attrs.get("variable_1") if template else "input_net_transition"
    var2 = template.attrs.get("variable_2") if template else "total_output_net_capacitance"
    if {var1, var2} - set(LOAD_VARIABLES + SLEW_VARIABLES) or var1 == var2:
        raise VerilogModelError(f"{where}: template variables {var1}, {var2} are not slew and load")
    rows = [_quoted_list(r, f"{where} values") for r in table.complex.get("values", [])]
    n, m = len(indexes["index_1"]), len(indexes["index_2"])
    if len(rows) != n or any(len(r) != m for r in rows):
        shape = f"{len(rows)} rows of {sorted({len(r) for r in rows})}"
        raise VerilogModelError(f"{where}: values are {shape}, expected {n} x {m} by its index")
    i, j = (n - 1) // 2, (m - 1) // 2
    first, second = indexes["index_1"][i], indexes["index_2"][j]
    slew, load = (first, second) if var1 in SLEW_VARIABLES else (second, first)
    value = rows[i][j]
    if value < 0:
        raise VerilogModelError(f"{where}: middle entry {value} is negative; Verilog has no "
                                f"negative path delay")
    return value, slew, load


def flat_condition(text: str, order: list[str]) -> str | None:
    """A Liberty when over the pins of order as a Verilog sum of products with no parentheses
    (None: always true)."""
    tree = _expr(text, order, "when")
    names = [p for p in order if p in expr.names(tree)]
    terms = [bits for bits in product((0, 1), repeat=len(names))
             if expr.evaluate(tree, dict(zip(names, bits)))]
    if not terms:
        raise VerilogModelError(f"when {text!r} is never true")
    if len(terms) == 2 ** len(names):
        return None

    def literal(name, bit):
        return name if bit else f"~{name}"

    fixed = [k for k in range(len(names)) if len({t[k] for t in terms}) == 1]
    if len(terms) == 2 ** (len(names) - len(fixed)):
        return " & ".join(literal(names[k], terms[0][k]) for k in fixed)
    return " | ".join(" & ".join(literal(n, b) for n, b in zip(names, t)) for t in terms)


def _pins(cell: Group):
    for kind in ("bus", "bundle"):
        if cell.sub(kind):
            raise VerilogModelError(f"cell {cell.args[0]}: {kind} groups are not modelled")
    inputs, outputs = [], []
    for pin in cell.sub("pin"):
        if len(pin.args) != 1:
            raise VerilogModelError(f"cell {cell.args[0]}: pin group with names {pin.args}")
        direction = pin.attrs.get("direction")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise VerilogModelError(f"cell {cell.args[0]}: pin {pin.args[0]} has direction "
                                    f"{direction!r}; only input and output are modelled")
    if not outputs:
        raise VerilogModelError(f"cell {cell.args[0]}: no output pin")
    return inputs, outputs


def _expr(text: str, inputs: list[str], where: str) -> tuple:
    """The tree of a Liberty expression over the given inputs; VerilogModelError if it does not
    parse or names another pin."""
    try:
        return expr.parse_over(text, inputs)
    except ExprError as exc:
        raise VerilogModelError(f"{where}: {exc}") from None


def cell_model(cell: Group, lib: Group, source: str) -> str:
    """The Verilog text of one Liberty cell."""
    name = cell.args[0] if cell.args else None
    if not name:
        raise VerilogModelError("a cell group without a name")
    templates = _templates(lib)
    inputs, outputs = _pins(cell)
    in_names = [p.args[0] for p in inputs]
    out_names = [p.args[0] for p in outputs]
    lines = [f"// Generated by {MODULE} from {source}; do not edit."]
    assigns, paths = [], []
    for pin in outputs:
        out = pin.args[0]
        where = f"cell {name} pin {out}"
        function = pin.attrs.get("function")
        if function is None:
            raise VerilogModelError(f"{where}: no function")
        value = expr.to_verilog(_expr(function, in_names, f"{where} function"))
        three_state = pin.attrs.get("three_state")
        if three_state is None:
            lines.append(f"// {name}: {out} = {function} (Liberty function).")
            assigns.append(f"  assign {out} = {value};")
        else:
            enable = expr.to_verilog(_expr(three_state, in_names, f"{where} three_state"))
            lines.append(f"// {name}: {out} = {function} while !({three_state}), else high "
                         f"impedance (Liberty function and three_state).")
            guard = enable if enable.isidentifier() else f"({enable})"
            data = value if value.isidentifier() else f"({value})"
            assigns.append(f"  assign {out} = {guard} ? 1'bz : {data};")
        paths += _paths(pin, name, in_names, templates, three_state is not None)
    text = "\n".join(lines) + "\n`timescale 1ns / 1ps\n`celldefine\n"
    text += f"module {name} ({', '.join(in_names + out_names)});\n"
    if in_names:
        text += f"  input {', '.join(in_names)};\n"
    text += f"  output {', '.join(out_names)};\n\n" + "\n".join(assigns) + "\n"
    if paths:
        text += ("\n  // Path delays in ns, each the middle entry of its table in "
                 f"{source}:\n  // index_1[(n-1)/2] (input slew) and index_2[(m-1)/2] (load).\n"
                 "  specify\n" + "\n".join(paths) + "\n  endspecify\n")
    return text + "endmodule\n`endcelldefine\n"


def _paths(pin: Group, cell: str, in_names: list[str], templates: dict, tristate: bool):
    """Specify lines of one output pin, in input order."""
    out = pin.args[0]
    arcs = {}
    for t in pin.sub("timing"):
        where = f"cell {cell} pin {out} timing"
        kind = t.attrs.get("timing_type", COMBINATIONAL)
        if kind not in (COMBINATIONAL, ENABLE, DISABLE):
            raise VerilogModelError(f"{where}: timing_type {kind} is not modelled")
        if kind != COMBINATIONAL and not tristate:
            raise VerilogModelError(f"{where}: {kind} on an output without three_state")
        related = t.attrs.get("related_pin", "").split()
        if not related:
            raise VerilogModelError(f"{where}: no related_pin")
        when = t.attrs.get("when")
        if when is not None:
            _expr(when, in_names, f"{where} when")
        for r in related:
            if r not in in_names:
                raise VerilogModelError(f"{where}: related_pin {r} is not an input")
            key = (r, when, kind)
            if key in arcs:
                raise VerilogModelError(f"{where}: a second {kind} arc {r} -> {out} when {when}")
            tables = {}
            for table in ("cell_rise", "cell_fall"):
                groups = t.sub(table)
                if len(groups) != 1:
                    raise VerilogModelError(f"{where} {r} -> {out} ({kind}): {len(groups)} "
                                            f"{table} tables, expected 1")
                tables[table] = middle_entry(groups[0], templates,
                                             f"{where} {r} -> {out} ({kind}) {table}")
            arcs[key] = tables

    lines = []
    keys = sorted({(r, w) for r, w, _ in arcs},
                  key=lambda k: (in_names.index(k[0]), k[1] is not None, k[1] or ""))
    for related, when in keys:
        cond = flat_condition(when, in_names) if when is not None else None
        head = f"    if ({cond}) " if cond else "    "
        label = f"{related} -> {out}" + (f" when {when}" if when is not None else "")
        combinational = arcs.get((related, when, COMBINATIONAL))
        enable, disable = arcs.get((related, when, ENABLE)), arcs.get((related, when, DISABLE))
        if combinational:
            rise, fall = combinational["cell_rise"], combinational["cell_fall"]
            lines.append(f"    // {label}: cell_rise, cell_fall at slew {num(rise[1])} ns, "
                         f"load {num(rise[2])} pF")
            lines.append(f"{head}({related} => {out}) = ({num(rise[0])}, {num(fall[0])});")
        if enable or disable:
            if not (enable and disable):
                missing = ENABLE if disable else DISABLE
                raise VerilogModelError(f"cell {cell}: {label} has no {missing} "
                                        f"arc for the six-value path")
            if combinational:
                raise VerilogModelError(f"cell {cell}: {label} is both a "
                                        f"combinational and a three-state arc")
            z1, z0 = enable["cell_rise"], enable["cell_fall"]
            to_z0, to_z1 = disable["cell_rise"], disable["cell_fall"]
            lines.append(f"    // {label}: 0z, 1z from three_state_disable cell_rise, cell_fall;"
                         f" z1, z0 from")
            lines.append(f"    // three_state_enable cell_rise, cell_fall (slew {num(z1[1])} ns, "
                         f"load {num(z1[2])} pF); 01, 10 repeat z1, z0.")
            six = (z1, z0, to_z0, z1, to_z1, z0)
            lines.append(f"{head}({related} => {out}) = ({', '.join(num(d[0]) for d in six)});")
    return lines


def write_models(lib_path, out_dir, cells=None) -> list[Path]:
    """CELL.v in out_dir for each cell of the library (or the named ones); returns the paths."""
    lib = read_liberty(lib_path)
    unit = lib.attrs.get("time_unit")
    if unit != "1ns":
        raise VerilogModelError(f"{lib_path}: time_unit is {unit!r}; the models' timescale is 1ns")
    groups = {g.args[0]: g for g in lib.sub("cell") if g.args}
    if not groups:
        raise VerilogModelError(f"{lib_path}: no cells")
    names = sorted(groups) if cells is None else list(cells)
    missing = [c for c in names if c not in groups]
    if missing:
        raise VerilogModelError(f"{lib_path}: no cell {', '.join(missing)}")
    source = Path(lib_path).name
    texts = {c: cell_model(groups[c], lib, source) for c in names}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for c, text in texts.items():
        path = out_dir / f"{c}.v"
        fd, tmp = tempfile.mkstemp(dir=out_dir, prefix=f".{c}.v.")
        try:
            with os.fdopen(fd, "w") as f:
                f.write(text)
            os.replace(tmp, path)
        except BaseException:
            Path(tmp).unlink(missing_ok=True)
            raise
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ratioweight.char.verilog",
        description="Write CELL.v, a functional model with specify delays, for each Liberty cell.")
    parser.add_argument("liberty", help="Liberty file, e.g. lib/ratioweight_typ.lib")
    parser.add_argument("--out", required=True, help="folder of the CELL.v files")
    parser.add_argument("--cells", nargs="+", default=None, help="cells to write (default: all)")
    args = parser.parse_args(argv)
    cells = None if args.cells is None else [c for arg in args.cells for c in arg.split()]
    try:
        paths = write_models(args.liberty, args.out, cells)
    except (VerilogModelError, LibertySyntaxError) as exc:
        print(f"verilog: error: {exc}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
