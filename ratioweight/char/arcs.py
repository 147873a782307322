"""Which input edges a cell is simulated with, and which of them make each Liberty group.

Read from the catalogue's Liberty function and three_state condition of each output: a
combinational arc takes every side state in which the input moves the output (the slowest of
them at each table point); an input that moves the output both ways gets one arc per side state
(`when`) and one non_unate arc over all of them. Three-state enable and disable arcs come from
the pins of the three_state condition; an enabled output starts at the other rail.
"""

from dataclasses import dataclass, field
from itertools import product

from . import expr
from .expr import ExprError, names

Z = "z"  # the level of a three-state output in high impedance


class ArcError(ValueError):
    """A function or condition that does not parse, or a cell this planner cannot serve."""


# --- Liberty boolean expressions (expr.py), with ArcError for this module's callers -------

def parse(text: str) -> tuple:
    """Tree of a Liberty expression (expr.parse); ArcError if it does not parse."""
    try:
        return expr.parse(text)
    except ExprError as exc:
        raise ArcError(str(exc)) from None


def evaluate(tree, values: dict) -> int:
    """0 or 1 for pin values 0 or 1 (expr.evaluate); ArcError for a pin without such a value."""
    try:
        return expr.evaluate(tree, values)
    except ExprError as exc:
        raise ArcError(str(exc)) from None


def minterm(state: tuple) -> str:
    """Liberty condition of a side state, e.g. (("A0", 0), ("A1", 1)) -> "!A0&A1"."""
    return "&".join(name if value else f"!{name}" for name, value in state)


# --- The cell and its stimuli -----------------------------------------------------------------

@dataclass
class Cell:
    """A cell as the characteriser sees it: inputs and outputs in port order, each output's
    function and three_state condition (None if it has none)."""
    name: str
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    three_state: dict[str, str | None]
    trees: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.trees = {}
        for out in self.outputs:
            if out not in self.function:
                raise ArcError(f"{self.name}: output {out} has no function")
            f = parse(self.function[out])
            hz = parse(self.three_state[out]) if self.three_state.get(out) else None
            for tree in (f, hz):
                if tree is not None and not names(tree) <= set(self.inputs):
                    unknown = ", ".join(sorted(names(tree) - set(self.inputs)))
                    raise ArcError(f"{self.name}: {out} reads {unknown}, which are not inputs")
            if hz is not None and names(hz) & names(f):
                raise ArcError(f"{self.name}: {out}'s three_state and function share pins")
            self.trees[out] = (f, hz)

    def level(self, out: str, values: dict):
        """0, 1, or Z for high impedance."""
        f, hz = self.trees[out]
        if hz is not None and evaluate(hz, values):
            return Z
        return evaluate(f, values)


@dataclass(frozen=True)
class Stim:
    """One input edge in one side state. kind: arc (timing), enable, disable, passive (no
    output changes its value), cap (charge of the moving input), offcap (a source drives a
    three-state output in high impedance; pin is that output, state holds every input)."""
    kind: str
    pin: str
    edge: str
    state: tuple

    def values(self, after: bool) -> dict:
        """Input values before or after the edge (offcap: the inputs, which do not move)."""
        values = dict(self.state)
        if self.kind != "offcap":
            values[self.pin] = int((self.edge == "rise") == after)
        return values

    @property
    def when(self) -> str:
        return minterm(self.state)


def side_states(cell: Cell, pin: str):
    """Every assignment of the inputs other than pin, in port order."""
    others = [p for p in cell.inputs if p != pin]
    for bits in product((0, 1), repeat=len(others)):
        yield tuple(zip(others, bits))


def all_states(cell: Cell):
    """Every assignment of all inputs, in port order."""
    for bits in product((0, 1), repeat=len(cell.inputs)):
        yield tuple(zip(cell.inputs, bits))


def output_plan(cell: Cell, stim: Stim) -> dict:
    """For each output: (start level, final level, pull) where pull is None or (rail, released).

    An output in high impedance before the edge is pulled to a rail: for an enable run the
    other rail than it will be driven to, for other runs the rail it will be driven to, or
    ground when it stays in high impedance (that pull is never released)."""
    plan = {}
    for out in cell.outputs:
        before = cell.level(out, stim.values(after=False))
        after = cell.level(out, stim.values(after=True))
        if stim.kind == "offcap":
            plan[out] = (None, None, None)
            continue
        if before != Z:
            start, pull = before, None
        elif after == Z:
            start, pull = 0, (0, False)
        elif stim.kind == "enable":
            start, pull = 1 - after, (1 - after, True)
        else:
            start, pull = after, (after, True)
        final = start if after == Z else after
        plan[out] = (start, final, pull)
    return plan


@dataclass
class TimingArc:
    """One Liberty timing group: rise stims make cell_rise and rise_transition (for a disable
    arc: 0 to Z), fall stims cell_fall and fall_transition (1 to Z)."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    rise: list
    fall: list


@dataclass
class PowerGroup:
    """internal_power (pin an output, related_pin set) or input_power (related_pin None):
    rise_power from the rise stims, fall_power from the fall stims, the mean over them."""
    pin: str
    related_pin: str | None
    when: str | None
    rise: list
    fall: list


@dataclass
class Plan:
    timing: list
    internal_power: list
    input_power: list
    caps: dict          # input -> {"rise": [stims], "fall": [stims]}
    offcaps: dict       # three-state output -> [stims]
    leakage: list       # every input state


def plan(cell: Cell) -> Plan:
    """Every group the Liberty writer needs, each with the stims that make it."""
    timing, internal, inputs_power = [], [], []
    for out in cell.outputs:
        f, hz = cell.trees[out]
        controls = names(hz) if hz is not None else set()
        for pin in cell.inputs:
            if pin in controls:
                timing += _three_state_arcs(cell, out, pin)
                continue
            positive, negative = [], []
            for state in side_states(cell, pin):
                low = cell.level(out, {**dict(state), pin: 0})
                high = cell.level(out, {**dict(state), pin: 1})
                if Z in (low, high) or low == high:
                    continue
                (positive if high == 1 else negative).append(state)
            if not positive and not negative:
                continue

            def arc(sense, when, pos, neg):
                rise = [Stim("arc", pin, "rise", s) for s in pos] + \
                       [Stim("arc", pin, "fall", s) for s in neg]
                fall = [Stim("arc", pin, "fall", s) for s in pos] + \
                       [Stim("arc", pin, "rise", s) for s in neg]
                return TimingArc(out, pin, "combinational", sense, when, rise, fall)

            if positive and negative:
                for s in positive:
                    timing.append(arc("positive_unate", minterm(s), [s], []))
                for s in negative:
                    timing.append(arc("negative_unate", minterm(s), [], [s]))
                timing.append(arc("non_unate", None, positive, negative))
            elif positive:
                timing.append(arc("positive_unate", None, positive, []))
            else:
                timing.append(arc("negative_unate", None, [], negative))
    for t in timing:
        if t.timing_type != "three_state_disable":
            internal.append(PowerGroup(t.pin, t.related_pin, t.when, t.rise, t.fall))

    for pin in cell.inputs:
        for state in side_states(cell, pin):
            stims = {edge: Stim("passive", pin, edge, state) for edge in ("rise", "fall")}
            if all(_keeps_value(cell, stims["rise"], out) for out in cell.outputs):
                inputs_power.append(PowerGroup(pin, None, minterm(state),
                                               [stims["rise"]], [stims["fall"]]))

    caps = {pin: {edge: [Stim("cap", pin, edge, s) for s in side_states(cell, pin)]
                  for edge in ("rise", "fall")} for pin in cell.inputs}
    offcaps = {}
    for out in cell.outputs:
        if cell.trees[out][1] is None:
            continue
        offcaps[out] = [Stim("offcap", out, edge, s) for s in all_states(cell)
                        if cell.level(out, dict(s)) == Z for edge in ("rise", "fall")]
        if not offcaps[out]:
            raise ArcError(f"{cell.name}: {out} is never in high impedance")
    return Plan(timing, internal, inputs_power, caps, offcaps, list(all_states(cell)))


def _keeps_value(cell: Cell, stim: Stim, out: str) -> bool:
    before = cell.level(out, stim.values(after=False))
    after = cell.level(out, stim.values(after=True))
    return before == after or Z in (before, after)


def _three_state_arcs(cell: Cell, out: str, pin: str) -> list:
    """Enable and disable arcs of a three_state pin: rise tables from the side states that
    leave the output at 1 (enable) or take it from 0 (disable), fall tables the other way."""
    enable = {"rise": [], "fall": []}
    disable = {"rise": [], "fall": []}
    enabling_edges = set()
    for state in side_states(cell, pin):
        low = cell.level(out, {**dict(state), pin: 0})
        high = cell.level(out, {**dict(state), pin: 1})
        if (low == Z) == (high == Z):
            continue
        on_edge = "fall" if high == Z else "rise"      # the edge that enables
        off_edge = "rise" if on_edge == "fall" else "fall"
        enabling_edges.add(on_edge)
        value = low if high == Z else high
        enable["rise" if value == 1 else "fall"].append(Stim("enable", pin, on_edge, state))
        disable["fall" if value == 1 else "rise"].append(Stim("disable", pin, off_edge, state))
    if not enabling_edges:
        return []
    if len(enabling_edges) > 1:
        raise ArcError(f"{cell.name}: {pin} enables {out} on both edges")
    on_edge = enabling_edges.pop()
    for tables in (enable, disable):
        for name, stims in tables.items():
            if not stims:
                raise ArcError(f"{cell.name}: no side state gives the {name} table of {pin} -> {out}")
    # The kit's convention: an active-low enable is negative_unate for the enable arc and
    # positive_unate for the disable arc.
    enable_sense = "negative_unate" if on_edge == "fall" else "positive_unate"
    disable_sense = "positive_unate" if on_edge == "fall" else "negative_unate"
    return [TimingArc(out, pin, "three_state_enable", enable_sense, None,
                      enable["rise"], enable["fall"]),
            TimingArc(out, pin, "three_state_disable", disable_sense, None,
                      disable["rise"], disable["fall"])]
