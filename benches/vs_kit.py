"""vs_kit: delay and switching energy of each row cell over the kit's cell of the same function.

A command bench of signoff/ratioweight.toml. For each pair in PAIRS it writes one ngspice
deck into $SIGNOFF_DIR/CELL/ holding our cell and the kit's cell side by side, both from
$SIGNOFF_NETLIST (sign-off's extraction of the cells in the bench's cell list), driven by
the same input sources, each with LOAD_FF on its output and its own VDD source. It prints

    CELL_delay_ratio = x     worst data-arc delay of CELL over the same worst of the kit's
    CELL_energy_ratio = x    energy from VDD over one data cycle of CELL over the kit's

and, for the record, CELL_delay_ps, CELL_energy_fj and the same for the kit's cell.

Definitions:
- Input ramps are straight, 20-80 % slew SLEW_PS (0-100 % in SLEW_PS / 0.6).
- Delay: 50 % of the input to 50 % of the output. The worst is the greatest over the data
  arcs of ARCS (mux2: A0->X and A1->X, rise and fall, S selecting the data input and the
  other data input at 0 and at 1; ebufn: A->Z rise and fall with TE_B = 0).
- Energy: the integral of VDD x I(VDD) over one full cycle of the data input (output
  rises and falls, LOAD_FF charged once), from WINDOW_START_NS to WINDOW_END_NS after
  the arc's phase starts (the data rises at RISE_AT_NS); leakage over that window is
  included, the input sources' charge is not. The worst is the greatest over the same arcs' cycles.
Each edge is checked to start and end within 10 % of a rail; a cell that does not follow
its data input fails.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/vs_kit.py [CELL ...]     default: every cell of PAIRS
Exit 0 only when every pair asked for was simulated and measured; otherwise the pairs
that were print their figures, and each failure is one line on stderr.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package, as a script

from ratioweight.benchio import (BenchError, parse_echoes, print_each,  # noqa: E402,F401
                                 run_ngspice, signoff_env, spiceinit, subckt_ports)

# Our cell -> the kit's cell of the same function.
PAIRS = {"mux2_x1": "sg13g2_mux2_1", "ebufn_x2": "sg13g2_ebufn_2"}

# Cell -> (output pin, data arcs). An arc is (data input, levels of the other inputs);
# the levels are those that let the data through, and for mux2 both levels of the
# data input not selected.
ARCS = {
    "mux2_x1": ("X", [("A0", {"S": 0, "A1": 0}), ("A0", {"S": 0, "A1": 1}),
                      ("A1", {"S": 1, "A0": 0}), ("A1", {"S": 1, "A0": 1})]),
    "ebufn_x2": ("Z", [("A", {"TE_B": 0})]),
}

SLEW_PS = 60.0          # 20-80 % slew of every input ramp, ps
LOAD_FF = 10.0          # capacitor on each cell's output, fF
PHASE_NS = 2.0          # one arc's phase: side inputs settle, data rises, data falls, ns
RISE_AT_NS = 0.5        # data ramp starts this long after its phase starts, ns
FALL_AT_NS = 1.25       # data falls this long after its phase starts, ns
WINDOW_START_NS = 0.45  # energy window: from this long after the phase's start, ns
WINDOW_END_NS = 1.95    # to this long after it (the next phase's inputs move at 2.0), ns
TMAX_PS = 1.0           # largest time step, ps
MAX_POINTS = 100_000    # a run with more accepted time points fails
ITL = "itl1=200 itl2=100 itl4=20"   # Newton iteration limits (DC, DC sweep, per time point)
RAIL_SHARE = 0.1        # an output level counts as a rail within this share of VDD

SUPPLY_PORTS = ("VDD", "VSS")


def ramp_s() -> float:
    """0-100 % time of an input ramp whose 20-80 % slew is SLEW_PS, in seconds."""
    return SLEW_PS / 0.6 * 1e-12


def input_pins(cell: str, ports: list) -> list:
    """The ports of CELL that ARCS drives: all but its output and supplies; checks they match."""
    out, arcs = ARCS[cell]
    missing = [p for p in (out, *SUPPLY_PORTS) if p not in ports]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)} (ports: {' '.join(ports)})")
    pins = [p for p in ports if p not in (out, *SUPPLY_PORTS)]
    for data, side in arcs:
        driven = {data, *side}
        if driven != set(pins):
            raise BenchError(f"{cell}: inputs {' '.join(pins)} but the arc of {data} "
                             f"sets {' '.join(sorted(driven))}")
    return pins


def levels_by_phase(cell: str) -> list:
    """Each phase's starting level (0 or 1) of every input, and its data input."""
    _, arcs = ARCS[cell]
    return [({data: 0, **side}, data) for data, side in arcs]


def pwl(pin: str, phases: list, vdd: float) -> str:
    """PWL points of one input over all phases: side levels at each phase's start, and a
    0-1-0 pulse in the phases where it is the data input."""
    tr = ramp_s()
    level = phases[0][0][pin]
    points = [(0.0, level)]

    def move(t, to):
        nonlocal level
        if to != level:
            points.extend([(t, level), (t + tr, to)])
            level = to

    for k, (start, data) in enumerate(phases):
        t0 = k * PHASE_NS * 1e-9
        move(t0, start[pin])
        if pin == data:
            move(t0 + RISE_AT_NS * 1e-9, 1)
            move(t0 + FALL_AT_NS * 1e-9, 0)
    return " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points)


def measure_names(cell: str) -> list:
    """Names of every value the deck echoes, in order."""
    names = ["points"]
    for side in ("ours", "kit"):
        for k in range(len(ARCS[cell][1])):
            names += [f"{side}_{k}_{m}" for m in ("drise", "dfall", "q", "lo0", "hi", "lo1")]
    return names


def deck(cell: str, kit_cell: str, ports: dict, header: str, netlist: str, vdd: float) -> str:
    """The ngspice deck of one pair: both cells, shared input sources, loads, measures."""
    out, arcs = ARCS[cell]
    pins = input_pins(cell, ports[cell])
    if set(input_pins(cell, ports[kit_cell])) != set(pins):
        raise BenchError(f"{cell} and {kit_cell} have different inputs")
    phases = levels_by_phase(cell)
    half = vdd / 2
    stop = len(phases) * PHASE_NS * 1e-9
    lines = [
        f"* vs_kit: {cell} beside {kit_cell}; written by benches/vs_kit.py",
        f".include {header}",
        f".include {netlist}",
        f"vdd_ours vdd_ours 0 {vdd:.6g}",
        f"vdd_kit vdd_kit 0 {vdd:.6g}",
    ]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl({pwl(p, phases, vdd)})" for p in pins]
    for side, name in (("ours", cell), ("kit", kit_cell)):
        nets = {"VDD": f"vdd_{side}", "VSS": "0", out: f"out_{side}"}
        lines.append(f"x{side} " + " ".join(nets.get(p, p.lower()) for p in ports[name])
                     + f" {name}")
        lines.append(f"cload_{side} out_{side} 0 {LOAD_FF:g}f")
    lines += [f".options {ITL}", ".control", "set num_threads=1",
              f"tran {TMAX_PS:g}p {stop:.6g} 0 {TMAX_PS:g}p",
              "let points = length(time)"]
    for side in ("ours", "kit"):
        for k, (_, data) in enumerate(phases):
            t0 = k * PHASE_NS * 1e-9
            rise = t0 + RISE_AT_NS * 1e-9
            fall = t0 + FALL_AT_NS * 1e-9
            din, dout = f"v({data.lower()})", f"v(out_{side})"
            m = f"{side}_{k}"
            lines += [
                f"meas tran {m}_drise trig {din} val={half:.6g} rise=1 td={rise:.6g} "
                f"targ {dout} val={half:.6g} rise=1 td={rise:.6g}",
                f"meas tran {m}_dfall trig {din} val={half:.6g} fall=1 td={fall:.6g} "
                f"targ {dout} val={half:.6g} fall=1 td={fall:.6g}",
                f"meas tran {m}_q integ i(vdd_{side}) from={t0 + WINDOW_START_NS * 1e-9:.6g} "
                f"to={t0 + WINDOW_END_NS * 1e-9:.6g}",
                f"meas tran {m}_lo0 find {dout} at={rise:.6g}",
                f"meas tran {m}_hi find {dout} at={fall:.6g}",
                f"meas tran {m}_lo1 find {dout} at={t0 + WINDOW_END_NS * 1e-9:.6g}",
            ]
    lines += [f'echo "vs_kit {n} $&{n}"' for n in measure_names(cell)]
    lines += ['echo "vs_kit end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_results(text: str, names: list) -> dict:
    """The echoed values of a run: name -> float (ratioweight.benchio.parse_echoes)."""
    return parse_echoes(text, "vs_kit", names, MAX_POINTS)


def worst(values: dict) -> tuple:
    """(key, value) of the greatest value; every value must be a positive number."""
    if not values:
        raise BenchError("nothing to pick the worst of")
    for key, v in values.items():
        if not v > 0:
            raise BenchError(f"{key} is {v}, not a positive figure")
    key = max(values, key=values.get)
    return key, values[key]


def ratio(ours: float, kit: float) -> float:
    """ours / kit, both positive."""
    if not (ours > 0 and kit > 0):
        raise BenchError(f"ratio of {ours} over {kit}: both must be positive")
    return ours / kit


def figures(cell: str, values: dict, vdd: float) -> dict:
    """Worst delay (s) and energy (J) of each side, with the arc that gave them, from the
    echoed values; checks that each output followed its data input."""
    _, arcs = ARCS[cell]
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    result = {}
    for side in ("ours", "kit"):
        delays, energies = {}, {}
        for k, (data, levels) in enumerate(arcs):
            m = f"{side}_{k}"
            what = f"{data} with " + " ".join(f"{p}={v}" for p, v in levels.items())
            for name, want_high in (("lo0", False), ("hi", True), ("lo1", False)):
                v = values[f"{m}_{name}"]
                if (v < high) if want_high else (v > low):
                    raise BenchError(f"{side} output is {v:.3f} V at {name} of {what}: "
                                     f"not {'high' if want_high else 'low'}")
            delays[f"{what}, rise"] = values[f"{m}_drise"]
            delays[f"{what}, fall"] = values[f"{m}_dfall"]
            energies[what] = -values[f"{m}_q"] * vdd
        result[side] = (worst(delays), worst(energies))
    return result


def run_pair(cell: str, env: dict, ports: dict) -> dict:
    """Write, run and measure one pair's deck in $SIGNOFF_DIR/CELL; returns figures()."""
    kit_cell = PAIRS[cell]
    for name in (cell, kit_cell):
        if name not in ports:
            raise BenchError(f"no .subckt {name} in {env['SIGNOFF_NETLIST']}: list {name} in "
                             "the cell list of [[bench]] vs_kit in signoff/ratioweight.toml"
                             + (" once it is drawn" if name == cell else ""))
    vdd = float(env["SIGNOFF_VDD"])
    values = run_ngspice(Path(env["SIGNOFF_DIR"]) / cell, "vs_kit.sp",
                         deck(cell, kit_cell, ports, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd),
                         env["PDK_ROOT"], "vs_kit", measure_names(cell), MAX_POINTS)
    return figures(cell, values, vdd)


def report(cell: str, result: dict) -> list:
    """The lines that the bench prints for one pair."""
    kit_cell = PAIRS[cell]
    (d_arc, d_ours), (e_arc, e_ours) = result["ours"]
    (k_arc, d_kit), (ke_arc, e_kit) = result["kit"]
    return [
        f"# {cell}: worst delay {d_arc}; worst energy {e_arc}",
        f"# {kit_cell}: worst delay {k_arc}; worst energy {ke_arc}",
        f"{cell}_delay_ps = {d_ours * 1e12:.3f}",
        f"{kit_cell}_delay_ps = {d_kit * 1e12:.3f}",
        f"{cell}_energy_fj = {e_ours * 1e15:.3f}",
        f"{kit_cell}_energy_fj = {e_kit * 1e15:.3f}",
        f"{cell}_delay_ratio = {ratio(d_ours, d_kit):.4f}",
        f"{cell}_energy_ratio = {ratio(e_ours, e_kit):.4f}",
    ]


def main(argv=None) -> int:
    cells = (sys.argv[1:] if argv is None else argv) or list(PAIRS)
    unknown = [c for c in cells if c not in PAIRS]
    if unknown:
        print(f"vs_kit: no pair for {', '.join(unknown)}; pairs: {', '.join(PAIRS)}", file=sys.stderr)
        return 2
    try:
        env, ports = signoff_env(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_VDD", "PDK_ROOT"))
    except BenchError as e:
        print(f"vs_kit: {e}", file=sys.stderr)
        return 2
    return print_each("vs_kit", cells, lambda cell: report(cell, run_pair(cell, env, ports)))


if __name__ == "__main__":
    sys.exit(main())
