"""Liberty library of one corner from the characteriser's results, and the Liberty syntax that
verilog.py reads back.

    python -m ratioweight.char.liberty --corner typ [--char build/char] [--cells CELL ...]
        [--limits signoff/ratioweight.limits.toml] --out build/lib/ratioweight_typ.lib

Reads build/char/CORNER/CELL.json, as `python -m ratioweight.char` writes them (ns, pF, pJ,
pW, V, C), and writes one library ratioweight_CORNER with the kit's units and thresholds: time
1ns, capacitance 1pF, voltage 1V, current 1uA, leakage power 1pW; delay at 50 %, slew 20-80 %.
Every figure is checked before anything is written: a null table, a missing field, a NaN, a
negative slew or capacitance, a table whose shape is not slews x loads, an index that does
not increase, or a corner that differs from the locked limits file stops the writer with
CharDataError. A delay may be negative (a slow input ramp, an output that crosses 50 % before
the input does) but not below the time from the ramp's start to its 50 % point, which no
output can precede. Numbers are printed with 6 significant digits, cells sorted by name, so a
rebuild from unchanged figures gives the same file.
"""

import argparse
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from itertools import product
from pathlib import Path

from . import expr
from .expr import ExprError
from .grids import DELAY_AT, SLEW_HIGH, SLEW_LOW, full_swing_ns

MODULE = "ratioweight/char/liberty.py"
LIMITS = "signoff/ratioweight.limits.toml"
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# Fields of each JSON object; extra fields of the top level are ignored, elsewhere refused.
TOP_FIELDS = ("cell", "corner", "process", "vdd", "temp", "netlist", "area_um2", "slews_ns",
              "loads_pf", "inputs", "outputs", "timing", "internal_power", "input_power",
              "leakage_pw", "runs")
INPUT_FIELDS = ("rise_capacitance_pf", "fall_capacitance_pf")
OUTPUT_FIELDS = ("function", "three_state", "max_capacitance_pf", "off_capacitance_pf")
TIMING_FIELDS = ("pin", "related_pin", "timing_type", "timing_sense", "when") + DELAY_TABLES
POWER_FIELDS = ("pin", "related_pin", "when", "rise_power", "fall_power")
INPUT_POWER_FIELDS = ("pin", "when", "rise_power", "fall_power")
LEAKAGE_FIELDS = ("when", "value")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class CharDataError(ValueError):
    """Characterisation results that cannot make a correct Liberty file."""


class LibertySyntaxError(ValueError):
    """A Liberty file or expression that does not parse."""


# --- Liberty boolean expressions (expr.py), with LibertySyntaxError for this module --------

def parse_expr(text: str) -> tuple:
    """The tree of a Liberty function or when string (expr.parse); LibertySyntaxError if it
    does not parse."""
    try:
        return expr.parse(text)
    except ExprError as exc:
        raise LibertySyntaxError(str(exc)) from None


# --- checks of the JSON ---------------------------------------------------------------

def _where(src, *path) -> str:
    return f"{src}: " + "".join(f"[{p!r}]" if isinstance(p, str) else f"[{p}]" for p in path)


def _fields(obj, fields, src, *path, extra_ok=False) -> dict:
    if not isinstance(obj, dict):
        raise CharDataError(f"{_where(src, *path)} is {type(obj).__name__}, expected an object")
    missing = [f for f in fields if f not in obj]
    if missing:
        raise CharDataError(f"{_where(src, *path)} lacks field(s) {', '.join(missing)}")
    unknown = [f for f in obj if f not in fields]
    if unknown and not extra_ok:
        raise CharDataError(f"{_where(src, *path)} has unknown field(s) {', '.join(unknown)}")
    return obj


def _number(value, src, *path, least=None, above=None) -> float:
    """A finite number; least: smallest allowed value; above: value it must exceed."""
    where = _where(src, *path)
    if value is None:
        raise CharDataError(f"{where} is null (not characterised)")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharDataError(f"{where} is {value!r}, expected a number")
    if not math.isfinite(value):
        raise CharDataError(f"{where} is {value}, expected a finite number")
    if least is not None and value < least:
        raise CharDataError(f"{where} is {value}, below {least}")
    if above is not None and value <= above:
        raise CharDataError(f"{where} is {value}, must be above {above}")
    return float(value)


def _string(value, src, *path, null_ok=False):
    if value is None and null_ok:
        return None
    if not isinstance(value, str) or not value.strip():
        raise CharDataError(f"{_where(src, *path)} is {value!r}, expected a non-empty string")
    return value


def _index(values, src, name, least, above=None) -> list[float]:
    if not isinstance(values, list) or len(values) < 2:
        raise CharDataError(f"{_where(src, name)} is {values!r}, expected a list of 2 or more numbers")
    out = [_number(v, src, name, i, least=least, above=above) for i, v in enumerate(values)]
    for i in range(1, len(out)):
        if out[i] <= out[i - 1]:
            raise CharDataError(f"{_where(src, name)} does not increase: {out[i - 1]} then {out[i]}")
    return out


def _table(values, rows, cols, src, *path, least=None) -> list[list[float]]:
    """A rows x cols table (rows over slews_ns, columns over loads_pf); least: the smallest
    value allowed, one figure or one a row."""
    where = _where(src, *path)
    if values is None:
        raise CharDataError(f"{where} is null (not characterised)")
    if not isinstance(values, list) or len(values) != rows:
        got = len(values) if isinstance(values, list) else type(values).__name__
        raise CharDataError(f"{where} has {got} rows, expected {rows} (slews_ns) x {cols} (loads_pf)")
    out = []
    for i, row in enumerate(values):
        if not isinstance(row, list) or len(row) != cols:
            got = len(row) if isinstance(row, list) else type(row).__name__
            raise CharDataError(f"{where}[{i}] has {got} values, expected {cols} (loads_pf)")
        floor = least[i] if isinstance(least, list) else least
        out.append([_number(v, src, *path, i, j, least=floor) for j, v in enumerate(row)])
    return out


def _vector(values, n, src, *path) -> list[float]:
    where = _where(src, *path)
    if values is None:
        raise CharDataError(f"{where} is null (not characterised)")
    if not isinstance(values, list) or len(values) != n:
        raise CharDataError(f"{where} is {values!r}, expected {n} values (slews_ns)")
    return [_number(v, src, *path, i) for i, v in enumerate(values)]


def _pin_name(pin, src, *path):
    if not PIN_NAME.fullmatch(pin):
        raise CharDataError(f"{_where(src, *path, pin)}: {pin!r} is not a pin name")


def _condition(text, pins, src, *path):
    """A Liberty when string over the given input pins, or None."""
    if text is None:
        return None
    _string(text, src, *path)
    try:
        expr.parse_over(text, pins)
    except expr.ExprError as exc:
        raise CharDataError(f"{_where(src, *path)}: {exc}") from None
    return text


def check_cell(data, src="<json>") -> dict:
    """The results of one cell and corner, every field checked; CharDataError on the first fault."""
    _fields(data, TOP_FIELDS, src, extra_ok=True)
    cell = _string(data["cell"], src, "cell")
    out = {"cell": cell, "corner": _string(data["corner"], src, "corner"),
           "process": _string(data["process"], src, "process"),
           "vdd": _number(data["vdd"], src, "vdd", above=0),
           "temp": _number(data["temp"], src, "temp"),
           "netlist": _string(data["netlist"], src, "netlist"),
           "area_um2": _number(data["area_um2"], src, "area_um2", above=0)}
    netlist = Path(out["netlist"])
    if netlist.name != f"{cell}.spice" or netlist.parent.name != "extracted":
        raise CharDataError(f"{_where(src, 'netlist')} is {out['netlist']!r}; only the extracted "
                            f"netlist .../extracted/{cell}.spice is characterised")
    runs = data["runs"]
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise CharDataError(f"{_where(src, 'runs')} is {runs!r}, expected at least 1 ngspice run")
    slews = out["slews_ns"] = _index(data["slews_ns"], src, "slews_ns", least=0, above=0)
    loads = out["loads_pf"] = _index(data["loads_pf"], src, "loads_pf", least=0)
    rows, cols = len(slews), len(loads)
    # Earliest delay a row allows: the output's 50 % can not precede the input ramp's start.
    earliest = [-round(DELAY_AT * full_swing_ns(slew), 9) for slew in slews]

    inputs = data["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise CharDataError(f"{_where(src, 'inputs')} is {inputs!r}, expected a non-empty object")
    out["inputs"] = {}
    for pin, caps in inputs.items():
        _pin_name(pin, src, "inputs")
        _fields(caps, INPUT_FIELDS, src, "inputs", pin)
        out["inputs"][pin] = {f: _number(caps[f], src, "inputs", pin, f, above=0)
                              for f in INPUT_FIELDS}
    names = list(inputs)

    outputs = data["outputs"]
    if not isinstance(outputs, dict) or not outputs:
        raise CharDataError(f"{_where(src, 'outputs')} is {outputs!r}, expected a non-empty object")
    out["outputs"] = {}
    for pin, spec in outputs.items():
        _pin_name(pin, src, "outputs")
        if pin in inputs:
            raise CharDataError(f"{_where(src, 'outputs', pin)}: {pin} is an input too")
        _fields(spec, OUTPUT_FIELDS, src, "outputs", pin)
        function = _string(spec["function"], src, "outputs", pin, "function")
        _condition(function, names, src, "outputs", pin, "function")
        three_state = _condition(_string(spec["three_state"], src, "outputs", pin, "three_state",
                                         null_ok=True), names, src, "outputs", pin, "three_state")
        max_cap = _number(spec["max_capacitance_pf"], src, "outputs", pin, "max_capacitance_pf",
                          above=0)
        if max_cap > loads[-1]:
            raise CharDataError(f"{_where(src, 'outputs', pin, 'max_capacitance_pf')} is {max_cap}, "
                                f"past the last load {loads[-1]} pF of the tables")
        off = spec["off_capacitance_pf"]
        if three_state is None:
            if off is not None:
                raise CharDataError(f"{_where(src, 'outputs', pin, 'off_capacitance_pf')} is {off!r}, "
                                    f"but {pin} has no three_state")
        else:
            off = _number(off, src, "outputs", pin, "off_capacitance_pf", above=0)
        out["outputs"][pin] = {"function": function, "three_state": three_state,
                               "max_capacitance_pf": max_cap, "off_capacitance_pf": off}

    timing = data["timing"]
    if not isinstance(timing, list) or not timing:
        raise CharDataError(f"{_where(src, 'timing')} is {timing!r}, expected a non-empty list")
    out["timing"], seen = [], set()
    for k, arc in enumerate(timing):
        _fields(arc, TIMING_FIELDS, src, "timing", k)
        pin = _string(arc["pin"], src, "timing", k, "pin")
        if pin not in outputs:
            raise CharDataError(f"{_where(src, 'timing', k, 'pin')} is {pin!r}, not an output")
        related = _string(arc["related_pin"], src, "timing", k, "related_pin")
        if related not in inputs:
            raise CharDataError(f"{_where(src, 'timing', k, 'related_pin')} is {related!r}, not an input")
        kind = _string(arc["timing_type"], src, "timing", k, "timing_type")
        sense = _string(arc["timing_sense"], src, "timing", k, "timing_sense")
        if kind not in TIMING_TYPES:
            raise CharDataError(f"{_where(src, 'timing', k, 'timing_type')} is {kind!r}, "
                                f"expected one of {', '.join(TIMING_TYPES)}")
        if sense not in TIMING_SENSES:
            raise CharDataError(f"{_where(src, 'timing', k, 'timing_sense')} is {sense!r}, "
                                f"expected one of {', '.join(TIMING_SENSES)}")
        if kind != "combinational" and out["outputs"][pin]["three_state"] is None:
            raise CharDataError(f"{_where(src, 'timing', k)}: a {kind} arc on {pin}, "
                                f"which has no three_state")
        when = _condition(arc["when"], names, src, "timing", k, "when")
        key = (pin, related, kind, when)
        if key in seen:
            raise CharDataError(f"{_where(src, 'timing', k)}: a second {kind} arc {related} -> {pin}"
                                f" when {when}")
        seen.add(key)
        entry = {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense,
                 "when": when}
        for name in DELAY_TABLES:
            least = 0 if name in TRANSITION_TABLES else earliest
            entry[name] = _table(arc[name], rows, cols, src, "timing", k, name, least=least)
        out["timing"].append(entry)

    out["internal_power"], seen = [], set()
    if not isinstance(data["internal_power"], list):
        raise CharDataError(f"{_where(src, 'internal_power')} is not a list")
    for k, group in enumerate(data["internal_power"]):
        _fields(group, POWER_FIELDS, src, "internal_power", k)
        _string(group["pin"], src, "internal_power", k, "pin")
        _string(group["related_pin"], src, "internal_power", k, "related_pin")
        if group["pin"] not in outputs or group["related_pin"] not in inputs:
            raise CharDataError(f"{_where(src, 'internal_power', k)}: {group['related_pin']!r} -> "
                                f"{group['pin']!r} is not an input to an output")
        when = _condition(group["when"], names, src, "internal_power", k, "when")
        key = (group["pin"], group["related_pin"], when)
        if key in seen:
            raise CharDataError(f"{_where(src, 'internal_power', k)}: a second group {key}")
        seen.add(key)
        out["internal_power"].append({
            "pin": group["pin"], "related_pin": group["related_pin"], "when": when,
            **{f: _table(group[f], rows, cols, src, "internal_power", k, f)
               for f in ("rise_power", "fall_power")}})

    out["input_power"], seen = [], set()
    if not isinstance(data["input_power"], list):
        raise CharDataError(f"{_where(src, 'input_power')} is not a list")
    for k, group in enumerate(data["input_power"]):
        _fields(group, INPUT_POWER_FIELDS, src, "input_power", k)
        _string(group["pin"], src, "input_power", k, "pin")
        if group["pin"] not in inputs:
            raise CharDataError(f"{_where(src, 'input_power', k, 'pin')} is {group['pin']!r}, not an input")
        when = _condition(group["when"], names, src, "input_power", k, "when")
        if (group["pin"], when) in seen:
            raise CharDataError(f"{_where(src, 'input_power', k)}: a second group for {group['pin']}"
                                f" when {when}")
        seen.add((group["pin"], when))
        out["input_power"].append({
            "pin": group["pin"], "when": when,
            **{f: _vector(group[f], rows, src, "input_power", k, f)
               for f in ("rise_power", "fall_power")}})

    leakage = data["leakage_pw"]
    if not isinstance(leakage, list) or not leakage:
        raise CharDataError(f"{_where(src, 'leakage_pw')} is {leakage!r}, expected a non-empty list")
    out["leakage_pw"] = []
    for k, state in enumerate(leakage):
        _fields(state, LEAKAGE_FIELDS, src, "leakage_pw", k)
        when = _string(state["when"], src, "leakage_pw", k, "when")
        _condition(when, names, src, "leakage_pw", k, "when")
        out["leakage_pw"].append({"when": when,
                                  "value": _number(state["value"], src, "leakage_pw", k, "value",
                                                   least=0)})
    _check_states(out["leakage_pw"], names, src)
    return out


def _check_states(states, pins, src):
    """Each input state is matched by exactly one leakage when, so their mean is the cell's."""
    trees = [parse_expr(s["when"]) for s in states]
    for bits in product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
        hits = [states[k]["when"] for k, t in enumerate(trees) if expr.evaluate(t, values)]
        if len(hits) != 1:
            state = "&".join(p if v else f"!{p}" for p, v in values.items())
            raise CharDataError(f"{_where(src, 'leakage_pw')}: input state {state} is matched by "
                                f"{len(hits)} entries {hits}, expected exactly 1")


# --- corner ---------------------------------------------------------------------------

def read_json(path) -> dict:
    """One results file; CharDataError if it is missing or not JSON."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise CharDataError(f"{path}: cannot read: {exc.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as exc:
        raise CharDataError(f"{path}: not JSON: {exc}") from None


def corner_conditions(corner: str, limits) -> dict:
    """process, vdd and temp of a [[corner]] in the limits file."""
    path = Path(limits)
    try:
        spec = tomllib.loads(path.read_text())
    except OSError as exc:
        raise CharDataError(f"{path}: cannot read: {exc.strerror}") from None
    except tomllib.TOMLDecodeError as exc:
        raise CharDataError(f"{path}: not TOML: {exc}") from None
    for entry in spec.get("corner", []):
        if entry.get("name") == corner:
            missing = [k for k in ("process", "vdd", "temp") if k not in entry]
            if missing:
                raise CharDataError(f"{path}: corner {corner} lacks {', '.join(missing)}")
            return {"process": entry["process"], "vdd": float(entry["vdd"]),
                    "temp": float(entry["temp"])}
    raise CharDataError(f"{path}: no [[corner]] named {corner!r}")


def load_corner(char_dir, corner: str, cells=None, limits=LIMITS) -> list[dict]:
    """Checked results of one corner, sorted by cell: CHAR_DIR/CORNER/CELL.json for each of
    cells (all such files when None). All must agree with each other and with the limits file."""
    folder = Path(char_dir) / corner
    if cells is None:
        paths = sorted(folder.glob("*.json"))
        if not paths:
            raise CharDataError(f"{folder}: no CELL.json results")
    else:
        if not cells:
            raise CharDataError("no cells given")
        paths = [folder / f"{c}.json" for c in sorted(set(cells))]
    conditions = corner_conditions(corner, limits) if limits is not None else None
    results = []
    for path in paths:
        data = check_cell(read_json(path), path)
        if data["cell"] != path.stem:
            raise CharDataError(f"{path}: cell is {data['cell']!r}, the file is named {path.stem}")
        if data["corner"] != corner:
            raise CharDataError(f"{path}: corner is {data['corner']!r}, expected {corner!r}")
        if conditions is not None:
            expected, origin = conditions, limits
        elif results:
            expected = {k: results[0][k] for k in ("process", "vdd", "temp")}
            origin = f"{results[0]['cell']}.json"
        else:
            expected = {}
        for key, want in expected.items():
            got = data[key]
            same = got == want if key == "process" else math.isclose(got, want, abs_tol=1e-9)
            if not same:
                raise CharDataError(f"{path}: {key} is {got}, {origin} has {want} for {corner}")
        results.append(data)
    return results


# --- writing --------------------------------------------------------------------------

def num(value: float) -> str:
    """A figure with 6 significant digits, the same text for the same value."""
    text = format(value, ".6g")
    return "0" if text == "-0" else text


def _nums(values) -> str:
    return ", ".join(num(v) for v in values)


def _condition_name(corner, vdd, temp) -> str:
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{corner}_{volts}V_{degrees}C"


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attr(self, name, value, quote=False):
        self.line(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def table(self, name, template, slews, loads, values):
        self.open(f"{name} ({template})")
        self.line(f'index_1 ("{_nums(slews)}");')
        if loads is None:
            self.line(f'values ("{_nums(values)}");')
        else:
            self.line(f'index_2 ("{_nums(loads)}");')
            self.line("values ( \\")
            for i, row in enumerate(values):
                end = ", \\" if i < len(values) - 1 else " \\"
                self.line(f'  "{_nums(row)}"{end}')
            self.line(");")
        self.close()


def _templates(cells):
    """Template names by table shape, each with the first cell's index of that shape."""
    delay, passive = {}, {}
    for c in cells:
        delay.setdefault((len(c["slews_ns"]), len(c["loads_pf"])), (c["slews_ns"], c["loads_pf"]))
        passive.setdefault(len(c["slews_ns"]), c["slews_ns"])
    return delay, passive


def render(cells: list[dict], corner: str) -> str:
    """Liberty text of checked results of one corner."""
    if not cells:
        raise CharDataError(f"corner {corner}: no cells to write")
    first = cells[0]
    vdd, temp = first["vdd"], first["temp"]
    conditions = _condition_name(corner, vdd, temp)
    w = _Writer()
    w.line(f"/* Generated by {MODULE} from the characterisation results CORNER/CELL.json")
    w.line(f"   (python -m ratioweight.char.liberty --corner {corner}); do not edit.")
    w.line(f"   Corner {corner}: process {first['process']}, {num(vdd)} V, {num(temp)} C. Straight input "
           f"ramps; delay at {num(100 * DELAY_AT)} %")
    w.line(f"   of the swing, slew from {num(100 * SLEW_LOW)} % to {num(100 * SLEW_HIGH)} %. "
           f"Netlists characterised:")
    for c in cells:
        w.line(f"   {c['cell']}: {c['netlist']}")
    w.line("*/")
    w.open(f"library (ratioweight_{corner})")
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", "1ns", quote=True)
    w.attr("voltage_unit", "1V", quote=True)
    w.attr("current_unit", "1uA", quote=True)
    w.attr("pulling_resistance_unit", "1kohm", quote=True)
    w.attr("leakage_power_unit", "1pW", quote=True)
    w.line("capacitive_load_unit (1, pf);")
    w.attr("nom_process", 1)
    w.attr("nom_voltage", num(vdd))
    w.attr("nom_temperature", num(temp))
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", num(100 * DELAY_AT))
        w.attr(f"output_threshold_pct_{edge}", num(100 * DELAY_AT))
        w.attr(f"slew_lower_threshold_pct_{edge}", num(100 * SLEW_LOW))
        w.attr(f"slew_upper_threshold_pct_{edge}", num(100 * SLEW_HIGH))
    w.attr("slew_derate_from_library", 1)
    w.attr("default_max_transition", num(max(c["slews_ns"][-1] for c in cells)))
    w.open(f"operating_conditions ({conditions})")
    w.attr("process", 1)
    w.attr("voltage", num(vdd))
    w.attr("temperature", num(temp))
    w.close()
    w.attr("default_operating_conditions", conditions)

    delay, passive = _templates(cells)
    for (n, m), (slews, loads) in delay.items():
        for group, name, var1 in (("lu_table_template", "delay_template", "input_net_transition"),
                                  ("power_lut_template", "power_template", "input_transition_time")):
            w.open(f"{group} ({name}_{n}x{m})")
            w.attr("variable_1", var1)
            w.attr("variable_2", "total_output_net_capacitance")
            w.line(f'index_1 ("{_nums(slews)}");')
            w.line(f'index_2 ("{_nums(loads)}");')
            w.close()
    for n, slews in passive.items():
        w.open(f"power_lut_template (passive_power_template_{n})")
        w.attr("variable_1", "input_transition_time")
        w.line(f'index_1 ("{_nums(slews)}");')
        w.close()

    for c in cells:
        _render_cell(w, c)
    w.close()
    return "\n".join(w.lines) + "\n"


def _render_cell(w, c):
    slews, loads = c["slews_ns"], c["loads_pf"]
    shape = f"{len(slews)}x{len(loads)}"
    w.open(f"cell ({c['cell']})")
    w.attr("area", num(c["area_um2"]))
    leakage = [s["value"] for s in c["leakage_pw"]]
    w.attr("cell_leakage_power", num(sum(leakage) / len(leakage)))
    for state in c["leakage_pw"]:
        w.open("leakage_power ()")
        w.attr("when", state["when"], quote=True)
        w.attr("value", num(state["value"]))
        w.close()
    for pin, spec in c["outputs"].items():
        w.open(f"pin ({pin})")
        w.attr("direction", "output")
        w.attr("function", spec["function"], quote=True)
        if spec["three_state"] is not None:
            w.attr("three_state", spec["three_state"], quote=True)
            w.attr("capacitance", num(spec["off_capacitance_pf"]))
        w.attr("max_capacitance", num(spec["max_capacitance_pf"]))
        arcs = [a for a in c["timing"] if a["pin"] == pin]
        arcs.sort(key=lambda a: (a["related_pin"], TIMING_TYPES.index(a["timing_type"]),
                                 a["when"] or ""))
        for arc in arcs:
            w.open("timing ()")
            w.attr("related_pin", arc["related_pin"], quote=True)
            w.attr("timing_sense", arc["timing_sense"])
            w.attr("timing_type", arc["timing_type"])
            if arc["when"] is not None:
                w.attr("when", arc["when"], quote=True)
            for name in DELAY_TABLES:
                w.table(name, f"delay_template_{shape}", slews, loads, arc[name])
            w.close()
        groups = [g for g in c["internal_power"] if g["pin"] == pin]
        groups.sort(key=lambda g: (g["related_pin"], g["when"] or ""))
        for group in groups:
            w.open("internal_power ()")
            w.attr("related_pin", group["related_pin"], quote=True)
            if group["when"] is not None:
                w.attr("when", group["when"], quote=True)
            for name in ("rise_power", "fall_power"):
                w.table(name, f"power_template_{shape}", slews, loads, group[name])
            w.close()
        w.close()
    for pin, caps in c["inputs"].items():
        w.open(f"pin ({pin})")
        w.attr("direction", "input")
        rise, fall = caps["rise_capacitance_pf"], caps["fall_capacitance_pf"]
        w.attr("capacitance", num((rise + fall) / 2))
        w.attr("rise_capacitance", num(rise))
        w.attr("fall_capacitance", num(fall))
        w.attr("max_transition", num(slews[-1]))
        groups = [g for g in c["input_power"] if g["pin"] == pin]
        groups.sort(key=lambda g: g["when"] or "")
        for group in groups:
            w.open("internal_power ()")
            if group["when"] is not None:
                w.attr("when", group["when"], quote=True)
            for name in ("rise_power", "fall_power"):
                w.table(name, f"passive_power_template_{len(slews)}", slews, None, group[name])
            w.close()
        w.close()
    w.close()


def write_library(char_dir, corner: str, out, cells=None, limits=LIMITS) -> Path:
    """Check every result of the corner, then write the library atomically; returns its path."""
    text = render(load_corner(char_dir, corner, cells, limits), corner)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return out


# --- reading Liberty ------------------------------------------------------------------

class Group:
    """A Liberty group: kind (args) { attributes, complex attributes, groups }."""

    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs: dict[str, str] = {}
        self.complex: dict[str, list[str]] = {}
        self.groups: list[Group] = []

    def sub(self, kind) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _lib_tokens(text: str):
    """(token, line) pairs: strings keep their quotes; comments and backslash-newlines go."""
    i, line, n = 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c.isspace():
            i += 1
        elif c == "\\" and text[i + 1:i + 2] == "\n":
            i += 1
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                raise LibertySyntaxError(f"line {line}: comment not closed")
            line += text.count("\n", i, end)
            i = end + 2
        elif c == '"':
            end = i + 1
            while end < n and text[end] != '"':
                if text[end] == "\\":
                    end += 1
                end += 1
            if end >= n:
                raise LibertySyntaxError(f"line {line}: string not closed")
            yield text[i:end + 1], line
            line += text.count("\n", i, end)
            i = end + 1
        elif c in "(){}:;,":
            yield c, line
            i += 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '(){}:;,"':
                if text[j] == "\\" and text[j + 1:j + 2] == "\n":
                    break
                j += 1
            if j == i:
                raise LibertySyntaxError(f"line {line}: unexpected {c!r}")
            yield text[i:j], line
            i = j


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text: str) -> Group:
    """The library group of a Liberty text; LibertySyntaxError where it does not parse."""
    tokens = list(_lib_tokens(text))
    pos = 0

    def peek(k=0):
        return tokens[pos + k][0] if pos + k < len(tokens) else None

    def where():
        return f"line {tokens[min(pos, len(tokens) - 1)][1]}" if tokens else "line 1"

    def expect(tok):
        nonlocal pos
        if peek() != tok:
            raise LibertySyntaxError(f"{where()}: expected {tok!r}, found {peek()!r}")
        pos += 1

    def word():
        nonlocal pos
        tok = peek()
        if tok is None or tok in "(){}:;,":
            raise LibertySyntaxError(f"{where()}: expected a name or value, found {tok!r}")
        pos += 1
        return tok

    def args():
        out = []
        expect("(")
        while peek() != ")":
            out.append(_unquote(word()))
            if peek() == ",":
                expect(",")
            elif peek() != ")":
                raise LibertySyntaxError(f"{where()}: expected ',' or ')', found {peek()!r}")
        expect(")")
        return out

    def body(group):
        nonlocal pos
        while peek() != "}":
            if peek() is None:
                raise LibertySyntaxError(f"group {group.kind} ({', '.join(group.args)}) "
                                         f"from line {group.line} is not closed")
            line = tokens[pos][1]
            name = word()
            if peek() == ":":
                expect(":")
                parts = [word()]
                while peek() not in (";", "}", None) and tokens[pos][1] == line:
                    parts.append(word())
                expect(";")
                group.attrs[name] = _unquote(" ".join(parts))
            elif peek() == "(":
                values = args()
                if peek() == "{":
                    expect("{")
                    child = Group(name, values, line)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex[name] = values
            else:
                raise LibertySyntaxError(f"{where()}: expected ':' or '(' after {name!r}, "
                                         f"found {peek()!r}")

    if peek() != "library":
        raise LibertySyntaxError(f"{where()}: a Liberty file starts with library (NAME), "
                                 f"found {peek()!r}")
    pos += 1
    lib = Group("library", args(), tokens[0][1])
    expect("{")
    body(lib)
    expect("}")
    if pos != len(tokens):
        raise LibertySyntaxError(f"{where()}: text after the library group")
    return lib


def read_liberty(path) -> Group:
    """The library group of a Liberty file; LibertySyntaxError if missing or not Liberty."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise LibertySyntaxError(f"{path}: cannot read: {exc.strerror}") from None
    try:
        return parse_liberty(text)
    except LibertySyntaxError as exc:
        raise LibertySyntaxError(f"{path}: {exc}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ratioweight.char.liberty",
        description="Write the Liberty library of one corner from build/char/CORNER/CELL.json.")
    parser.add_argument("--corner", required=True, help="corner name, as in the limits file")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL.json")
    parser.add_argument("--cells", nargs="+", default=None,
                        help="cells to write (default: every CELL.json of the corner)")
    parser.add_argument("--limits", default=LIMITS,
                        help="sign-off limits file whose [[corner]] the results must match")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    args = parser.parse_args(argv)
    cells = None if args.cells is None else [c for arg in args.cells for c in arg.split()]
    try:
        out = write_library(args.char, args.corner, args.out, cells, args.limits)
    except (CharDataError, LibertySyntaxError) as exc:
        print(f"liberty: error: {exc}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
