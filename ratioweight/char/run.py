"""Characterise cells at corners: stimuli from arcs.py, decks from deck.py, runs in pool.py,
figures from measure.py, one results file build/char/CORNER/CELL.json a cell and corner.

Each ngspice run has its folder build/char/CORNER/CELL/RUN/: arc_PIN_EDGE and
enable_PIN_EDGE (timing tables, every side state and table point), hold (disable arcs and
the three-state output's capacitance), pins (pin capacitance and input power), leakage.
"""

import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import arcs, deck, grids, measure
from .pool import Job, run_all

NS = 1e-9
PF = 1e-12


class CharError(RuntimeError):
    """A cell, corner or result that cannot be characterised."""


@dataclass
class Target:
    """A cell to characterise: its logic, port order, netlist and LEF area."""
    cell: arcs.Cell
    ports: list
    netlist: Path
    area_um2: float


def load_corners(limits: Path) -> dict:
    """The [[corner]] tables of the limits file by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CharError(f"{limits}: {err}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = deck.Corner(
                entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as err:
            raise CharError(f"{limits}: a [[corner]] lacks {err}") from None
    if not corners:
        raise CharError(f"{limits}: no [[corner]]")
    return corners


def catalogue_target(name: str, netlists: Path, lef: Path) -> Target:
    """A catalogue cell with its extracted netlist and LEF area."""
    from .. import catalogue
    from ..area import AreaError, lef_size

    entry = catalogue.lookup(name)
    ports = entry["ports"]
    inputs = [p for p, d in ports.items() if d == "INPUT"]
    outputs = [p for p, d in ports.items() if d == "OUTPUT"]
    try:
        cell = arcs.Cell(name, inputs, outputs, dict(entry["function"]),
                         {o: entry.get("three_state", {}).get(o) for o in outputs})
    except KeyError as err:
        raise CharError(f"{name}: the catalogue lacks {err}") from None
    try:
        width, height = lef_size(lef, name)
    except AreaError as err:
        raise CharError(str(err)) from None
    return make_target(cell, Path(netlists) / f"{name}.spice", width * height)


def make_target(cell: arcs.Cell, netlist: Path, area_um2: float) -> Target:
    """A target whose ports are read from the netlist's .subckt line."""
    ports = deck.subckt_ports(netlist, cell.name)
    missing = [p for p in cell.inputs + cell.outputs + ["VDD", "VSS"] if p not in ports]
    extra = [p for p in ports if p not in cell.inputs + cell.outputs + ["VDD", "VSS"]]
    if missing or extra:
        raise CharError(f"{netlist}: .subckt {cell.name} {' '.join(ports)} lacks "
                        f"{missing or 'nothing'} and has unknown {extra or 'nothing'}")
    return Target(cell, ports, Path(netlist), round(area_um2, 6))


# --- stimuli to transients --------------------------------------------------------------------

@dataclass
class Point:
    """One transient of a deck and what its measure needs."""
    stim: arcs.Stim
    slew_ns: float
    load_pf: float
    tran: deck.Tran
    edge_at: float          # s, the ramp's start
    plan: dict              # output -> (start, final, pull)
    held: str | None        # the output a source holds (disable, offcap)


def _ramp(v0: float, v1: float, t0: float, full: float) -> list:
    return [(0.0, v0), (t0, v0), (t0 + full, v1), (1.0, v1)]


def _flat(v: float) -> list:
    return [(0.0, v), (1.0, v)]


def make_point(target: Target, corner: deck.Corner, stim: arcs.Stim, slew_ns: float,
               load_pf: float, data: str) -> Point:
    """The transient of one stimulus at one table point."""
    cell, vdd = target.cell, corner.vdd
    plan = arcs.output_plan(cell, stim)
    released = any(p[2] is not None and p[2][1] for p in plan.values())
    full = grids.full_swing_ns(slew_ns) * NS
    if released:
        t0 = (grids.PULL_END_NS + grids.PULL_GAP_NS) * NS + full / 2
    else:
        t0 = grids.EDGE_AT_NS * NS
    stop = t0 + full + grids.settle_ns(cell.name, load_pf) * NS
    tstep, tmax = (s * NS for s in grids.steps(stop / NS))
    held = stim.pin if stim.kind == "offcap" else None
    before, after = stim.values(after=False), stim.values(after=True)
    sources = {}
    for pin in cell.inputs:
        a, b = before[pin] * vdd, after[pin] * vdd
        sources[f"vi_{deck.node(pin)}"] = _ramp(a, b, t0, full) if a != b else _flat(a)
    if stim.kind == "disable":
        held = _only_output(cell, stim)
        level = plan[held][0]
        hold_volts = grids.DISABLE_HOLD * vdd if level == 0 else vdd - grids.DISABLE_HOLD * vdd
    loads = {}
    for out in cell.outputs:
        n = deck.node(out)
        if out == held:
            if stim.kind == "offcap":
                low, high = (0.0, vdd) if stim.edge == "rise" else (vdd, 0.0)
                sources[f"vh_{n}"] = _ramp(low, high, t0, full)
            else:
                sources[f"vh_{n}"] = _flat(hold_volts)
            continue
        loads[out] = load_pf * PF
        pull = plan[out][2]
        g = grids.PULL_SIEMENS
        if pull is None:
            wave = _flat(0.0)
        elif pull[1]:
            on, end, fade = (x * NS for x in (grids.PULL_ON_NS, grids.PULL_END_NS,
                                              grids.PULL_FADE_NS))
            wave = [(0.0, 0.0), (on, 0.0), (on + fade, g), (end - fade, g), (end, 0.0),
                    (1.0, 0.0)]
        else:
            wave = _flat(g)
        rail = pull[0] if pull is not None else 0
        sources[f"vp0_{n}"] = wave if rail == 0 else _flat(0.0)
        sources[f"vp1_{n}"] = wave if rail == 1 else _flat(0.0)
    tran = deck.Tran(data, sources, loads, tstep, stop, tmax)
    return Point(stim, slew_ns, load_pf, tran, t0, plan, held)


def _only_output(cell: arcs.Cell, stim: arcs.Stim) -> str:
    outs = [o for o in cell.outputs if cell.trees[o][1] is not None
            and stim.pin in arcs.names(cell.trees[o][1])]
    if len(outs) != 1:
        raise CharError(f"{cell.name}: {stim.pin} controls {len(outs)} three-state outputs")
    return outs[0]


def measure_point(target: Target, corner: deck.Corner, point: Point, folder: Path) -> dict:
    """Figures of one transient: delay and slew (s) of each output that changes, energy (J),
    charge over swing of the moving source (F), or a disable arc's delay and transition (s)."""
    cell, vdd, stim = target.cell, corner.vdd, point.stim
    held = [point.held] if point.held else []
    columns = deck.vectors(cell.inputs, cell.outputs, held)
    where = f"{folder / point.tran.data} ({stim.kind} {stim.pin} {stim.edge} "\
            f"when {stim.when or '1'}, slew {point.slew_ns} ns, load {point.load_pf} pF)"
    try:
        data = measure.read_wrdata(folder / point.tran.data, columns)
        measure.check_stop(data, point.tran.tstop, where)
        t = data["time"]
        out = {}
        if stim.kind == "offcap":
            n = deck.node(point.held)
            out["cap"] = measure.charge_capacitance(t, data[f"i(vh_{n})"], vdd, stim.edge == "rise")
            return out
        v_in = data[f"v({deck.node(stim.pin)})"]
        if stim.kind == "disable":
            n = deck.node(point.held)
            t_in = measure.last_crossing(t, v_in, grids.DELAY_AT * vdd, stim.edge == "rise")
            t_off, turn_off = measure.current_turn_off(
                t, data[f"i(vh_{n})"], point.edge_at, grids.DISABLE_MIN_CURRENT_A,
                grids.DISABLE_OFF, grids.SLEW_HIGH, grids.SLEW_LOW)
            out["delay"] = {point.held: t_off - t_in}
            out["slew"] = {point.held: turn_off}
            return out
        charged = 0.0
        out["delay"], out["slew"] = {}, {}
        for o in cell.outputs:
            start, final, _ = point.plan[o]
            v = data[f"v({deck.node(o)})"]
            measure.check_level(t, v, point.edge_at, start * vdd, grids.STARTS_WITHIN * vdd,
                                f"{o} at the edge")
            floats = cell.level(o, stim.values(after=True)) == arcs.Z and \
                (point.plan[o][2] is None or point.plan[o][2][1])
            within = grids.FLOATING_WITHIN if floats else grids.SETTLED_WITHIN
            measure.check_level(t, v, t[-1], final * vdd, within * vdd,
                                f"{o} at the end of the run" + (" (floating)" if floats else ""))
            if start != final:
                rising = final == 1
                if rising:
                    charged += point.tran.loads[o]
                if stim.kind in ("arc", "enable"):
                    out["delay"][o] = measure.delay(t, v_in, v, vdd, stim.edge == "rise",
                                                    rising, grids.DELAY_AT)
                    out["slew"][o] = measure.transition(t, v, vdd, rising, grids.SLEW_LOW,
                                                        grids.SLEW_HIGH)
        if stim.kind in ("arc", "enable") and not out["delay"]:
            raise measure.MeasureError("no output changed")
        if stim.kind == "cap":
            out["cap"] = measure.charge_capacitance(
                t, data[f"i(vi_{deck.node(stim.pin)})"], vdd, stim.edge == "rise")
        else:
            out["energy"] = measure.supply_energy(t, data["i(vvdd)"], vdd, point.edge_at, charged)
        return out
    except measure.MeasureError as err:
        raise measure.MeasureError(f"{where}: {err}") from None


# --- jobs -----------------------------------------------------------------------------------

def build_jobs(target: Target, corner: deck.Corner, out_dir: Path):
    """The ngspice runs of one cell at one corner, and the plan that reads their results."""
    cell = target.cell
    plan = arcs.plan(cell)
    slews = list(grids.SLEWS_NS)
    loads = grids.loads_pf(cell.name)
    root = Path(out_dir) / corner.name / cell.name
    groups = {}      # run name -> list of (stim, slew, load)

    def add(name, stim, slew, load):
        groups.setdefault(name, [])
        if (stim, slew, load) not in groups[name]:
            groups[name].append((stim, slew, load))

    for arc in plan.timing:
        for stim in arc.rise + arc.fall:
            if stim.kind == "disable":
                for slew in slews:
                    add("hold", stim, slew, loads[0])
            else:
                for slew in slews:
                    for load in loads:
                        add(f"{stim.kind}_{stim.pin}_{stim.edge}", stim, slew, load)
    for group in plan.input_power:
        for stim in group.rise + group.fall:
            for slew in slews:
                add("pins", stim, slew, loads[0])
    for pin, edges in plan.caps.items():
        for stim in edges["rise"] + edges["fall"]:
            add("pins", stim, grids.CAP_SLEW_NS, loads[0])
    for out, stims in plan.offcaps.items():
        for stim in stims:
            add("hold", stim, grids.CAP_SLEW_NS, loads[0])

    jobs = []
    for name, items in groups.items():
        folder = root / name
        pts = [make_point(target, corner, s, slew, load, f"r{k:03d}.txt")
               for k, (s, slew, load) in enumerate(items)]
        held = sorted({p.held for p in pts if p.held})
        if len(held) > 1 or (held and any(p.held is None for p in pts)):
            raise CharError(f"{cell.name}: run {name} must hold one output in every transient")
        text = deck.tran_deck(f"{cell.name} {name}", corner, cell.name, target.ports,
                              target.netlist, cell.inputs, cell.outputs, held,
                              [p.tran for p in pts])
        deck.prepare(folder, text)
        cost = sum(p.tran.tstop / p.tran.tmax for p in pts)
        jobs.append(Job(f"{corner.name}/{cell.name}/{name}", folder,
                        _reader(target, corner, pts), cost))
    folder = root / "leakage"
    deck.prepare(folder, deck.op_deck(f"{cell.name} leakage", corner, cell.name, target.ports,
                                      target.netlist, cell.inputs, plan.leakage))
    jobs.append(Job(f"{corner.name}/{cell.name}/leakage", folder,
                    _leak_reader(target, corner, plan.leakage), 1.0))
    return jobs, plan


def _reader(target, corner, pts):
    def read(folder):
        return {(p.stim, p.slew_ns, p.load_pf): measure_point(target, corner, p, folder)
                for p in pts}
    return read


def _leak_reader(target, corner, states):
    inputs = target.cell.inputs

    def read(folder):
        names = ["i(vvdd)", "i(vvss)"] + [f"i(vi_{deck.node(p)})" for p in inputs]
        printed = measure.read_op(folder / "ngspice.log", len(states), names)
        powers = []
        for state, currents in zip(states, printed):
            volts = {"i(vvdd)": corner.vdd, "i(vvss)": 0.0}
            volts.update({f"i(vi_{deck.node(p)})": v * corner.vdd for p, v in state})
            powers.append((state, measure.leakage_power(currents, volts)))
        return powers
    return read


# --- results ----------------------------------------------------------------------------------

def _r(x: float) -> float:
    if not math.isfinite(x):
        raise CharError(f"a figure is {x}")
    return float(f"{x:.7g}")


def assemble(target: Target, corner: deck.Corner, plan: arcs.Plan, results: dict,
             leakage: list, runs: int) -> dict:
    """The results file of one cell and corner (ns, pF, pJ, pW, V, C)."""
    cell = target.cell
    slews = list(grids.SLEWS_NS)
    loads = grids.loads_pf(cell.name)

    def get(stim, slew, load):
        key = (stim, slew, load)
        if key not in results:
            raise CharError(f"{cell.name} {corner.name}: no result for {stim} at {slew} ns, {load} pF")
        return results[key]

    def worst(stims, what, out, slew, load):
        if not stims:
            raise CharError(f"{cell.name}: an empty table")
        values = []
        for s in stims:
            at = loads[0] if s.kind == "disable" else load
            values.append(get(s, slew, at)[what][out])
        return _r(max(values) / NS)

    def mean_energy(stims, slew, load):
        if not stims:
            raise CharError(f"{cell.name}: an empty power table")
        return _r(sum(get(s, slew, load)["energy"] for s in stims) / len(stims) / PF)

    timing = []
    for arc in plan.timing:
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when}
        for table, stims, what in (("cell_rise", arc.rise, "delay"),
                                   ("rise_transition", arc.rise, "slew"),
                                   ("cell_fall", arc.fall, "delay"),
                                   ("fall_transition", arc.fall, "slew")):
            entry[table] = [[worst(stims, what, arc.pin, s, c) for c in loads] for s in slews]
        timing.append(entry)
    internal = [{"pin": g.pin, "related_pin": g.related_pin, "when": g.when,
                 "rise_power": [[mean_energy(g.rise, s, c) for c in loads] for s in slews],
                 "fall_power": [[mean_energy(g.fall, s, c) for c in loads] for s in slews]}
                for g in plan.internal_power]
    input_power = [{"pin": g.pin, "when": g.when,
                    "rise_power": [mean_energy(g.rise, s, loads[0]) for s in slews],
                    "fall_power": [mean_energy(g.fall, s, loads[0]) for s in slews]}
                   for g in plan.input_power]
    inputs = {}
    for pin, edges in plan.caps.items():
        inputs[pin] = {f"{edge}_capacitance_pf": _r(sum(get(s, grids.CAP_SLEW_NS, loads[0])["cap"]
                                                        for s in stims) / len(stims) / PF)
                       for edge, stims in edges.items()}
    outputs = {}
    for out in cell.outputs:
        off = None
        if out in plan.offcaps:
            stims = plan.offcaps[out]
            off = _r(sum(get(s, grids.CAP_SLEW_NS, loads[0])["cap"] for s in stims)
                     / len(stims) / PF)
        outputs[out] = {"function": cell.function[out], "three_state": cell.three_state.get(out),
                        "max_capacitance_pf": loads[-1], "off_capacitance_pf": off}
    return {
        "cell": cell.name, "corner": corner.name, "process": corner.process,
        "vdd": corner.vdd, "temp": corner.temp, "netlist": str(target.netlist),
        "area_um2": target.area_um2, "slews_ns": slews, "loads_pf": loads,
        "inputs": inputs, "outputs": outputs, "timing": timing,
        "internal_power": internal, "input_power": input_power,
        "leakage_pw": [{"when": arcs.minterm(state), "value": _r(power * 1e12)}
                       for state, power in leakage],
        "runs": runs,
    }


def characterise(targets: list, corners: list, out_dir: Path, workers: int,
                 report=print) -> list[Path]:
    """Run every cell at every corner in one pool and write build/char/CORNER/CELL.json."""
    jobs, plans = [], {}
    for corner in corners:
        for target in targets:
            some, plan = build_jobs(target, corner, out_dir)
            jobs += some
            plans[(corner.name, target.cell.name)] = (plan, [j.name for j in some])
    results = run_all(jobs, workers, report)
    written = []
    for corner in corners:
        for target in targets:
            plan, names = plans[(corner.name, target.cell.name)]
            merged, leakage = {}, None
            for name in names:
                if name.endswith("/leakage"):
                    leakage = results[name]
                else:
                    merged.update(results[name])
            data = assemble(target, corner, plan, merged, leakage, len(names))
            path = Path(out_dir) / corner.name / f"{target.cell.name}.json"
            tmp = path.with_suffix(".json.tmp")
            tmp.write_text(json.dumps(data, indent=1) + "\n")
            os.replace(tmp, path)
            report(f"wrote {path}")
            written.append(path)
    return written
