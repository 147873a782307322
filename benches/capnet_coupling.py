"""capnet_coupling: the coupling of each plate of capnet to its summing node T, against the weights.

A command bench of signoff/ratioweight.toml, run at each corner. It writes one ngspice deck
into $SIGNOFF_DIR/capnet/ holding capnet from $SIGNOFF_NETLIST (sign-off's extraction, wiring
parasitics included), every plate P0..P{K-1} and T driven by its own voltage source, and prints

    P{k}_ff = x            coupling of plate Pk to T (its MIM and wiring together), fF
    unit_ff = x            sum of the couplings over the sum of the weights: the realised Cu
    node_ff = x            T's node capacitance in the cell (every coupling and T to substrate), fF
    sum_error_units = x    half of sum_k |C_k - w_k unit_ff|, over unit_ff: the largest shift of
                           the weighted sum on T, over all input vectors, from the weights' ideal
    plate_error_pct = x    the largest |C_k / (w_k unit_ff) - 1| x 100 over plates with w_k > 0

and "# " lines naming the plates furthest above and below their weight.

Method: T is held at 0 V by its source. In window k plate Pk alone ramps 0 -> VDD (a straight
ramp of RAMP_PS), is held, and returns to 0 in the second half of the window, outside the
measured interval; every other plate stays at 0. The charge through T's source over the first
half of window k, over VDD, is C(Pk, T). In a last window every plate is at 0 and T itself ramps
0 -> VDD; the charge from T's source over VDD is node_ff. The charges are ngspice's
`meas tran ... integ i(vt)`, with time steps of at most TMAX_PS.

The weights are the specification's (WEIGHTS), not the layout's: for capnet, the (7,3)
counter's shared input network I1 of ratioweight/minnick.py, plates X0..X6 of one unit each
on P0..P6. The cell must have exactly the ports P0..P{K-1} and T for its K weights.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/capnet_coupling.py [CELL]     default: capnet
Exit 0 only when the cell was simulated and measured; otherwise one line on stderr.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere

from ratioweight.benchio import (BenchError, parse_echoes, run_ngspice,  # noqa: E402,F401
                                 signoff_env, spiceinit, subckt_ports)
from ratioweight.minnick import input_weights  # noqa: E402

WINDOW_PS = 200.0       # one window: a plate (or T) steps up, then returns to 0, ps
RISE_AT_PS = 10.0       # the step starts this long after its window starts, ps
RAMP_PS = 20.0          # 0-100 % time of the straight ramp, ps
RETURN_AT_PS = 100.0    # the plate falls back to 0 from here; the charge is measured before, ps
TMAX_PS = 1.0           # largest time step, ps
MAX_POINTS = 20_000     # a run with more accepted time points fails
SUMMING_PORT = "T"
PLATE = re.compile(r"^P(0|[1-9][0-9]*)$")



def shared_input_weights() -> list:
    """Weights (units) of the (7,3) counter's shared input network: I1's plates X0..X6, in order."""
    return list(input_weights(7))


# Cell -> the function giving its plates' weights in units, P0 first.
WEIGHTS = {"capnet": shared_input_weights}


def check_ports(cell: str, ports: list, weights: list) -> None:
    """CELL's ports must be exactly P0..P{K-1} and T, K the number of weights (any order)."""
    want = {f"P{k}" for k in range(len(weights))} | {SUMMING_PORT}
    if len(ports) != len(set(ports)) or set(ports) != want:
        extra = [p for p in ports if p not in want]
        missing = sorted(want - set(ports), key=lambda p: (p != SUMMING_PORT, len(p), p))
        raise BenchError(f"{cell} has ports {' '.join(ports)}; its {len(weights)} weights need "
                         f"P0..P{len(weights) - 1} and {SUMMING_PORT}"
                         + (f" (missing {' '.join(missing)})" if missing else "")
                         + (f" (not expected {' '.join(extra)})" if extra else ""))


def window_start_s(k: int) -> float:
    return k * WINDOW_PS * 1e-12


def pwl_step(k: int, vdd: float, back: bool) -> str:
    """PWL of a source ramping 0 -> VDD in window k and, when BACK, back to 0 at RETURN_AT_PS."""
    t0 = window_start_s(k)
    rise, ramp, ret = RISE_AT_PS * 1e-12, RAMP_PS * 1e-12, RETURN_AT_PS * 1e-12
    points = [(0.0, 0.0), (t0 + rise, 0.0), (t0 + rise + ramp, vdd)]
    if back:
        points += [(t0 + ret, vdd), (t0 + ret + ramp, 0.0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def measure_names(plates: int) -> list:
    """Names of every value the deck echoes, in order."""
    return ["points"] + [f"q_P{k}" for k in range(plates)] + ["q_T"]


def deck(cell: str, ports: list, plates: int, header: str, netlist: str, vdd: float,
         tmax_ps: float = TMAX_PS) -> str:
    """The ngspice deck: CELL with a source on every plate and on T; a window a plate, one for T."""
    stop = window_start_s(plates + 1)
    nets = {p: p.lower() for p in ports}
    lines = [
        f"* capnet_coupling: {cell}, one plate stepped a window; "
        "written by benches/capnet_coupling.py",
        f".include {header}",
        f".include {netlist}",
        f"x{cell} " + " ".join(nets[p] for p in ports) + f" {cell}",
    ]
    lines += [f"vp{k} p{k} 0 pwl({pwl_step(k, vdd, back=True)})" for k in range(plates)]
    lines.append(f"vt t 0 pwl({pwl_step(plates, vdd, back=False)})")
    lines += [".control", "set num_threads=1",
              f"tran {tmax_ps:g}p {stop:.6g} 0 {tmax_ps:g}p",
              "let points = length(time)"]
    for k in range(plates + 1):
        name = f"q_P{k}" if k < plates else "q_T"
        t0 = window_start_s(k)
        lines.append(f"meas tran {name} integ i(vt) from={t0:.6g} "
                     f"to={t0 + RETURN_AT_PS * 1e-12:.6g}")
    lines += [f'echo "capnet_coupling {n} $&{n}"' for n in measure_names(plates)]
    lines += ['echo "capnet_coupling end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_results(text: str, names: list) -> dict:
    """The echoed values of a run: name -> float (ratioweight.benchio.parse_echoes)."""
    return parse_echoes(text, "capnet_coupling", names, MAX_POINTS)


def capacitances(values: dict, plates: int, vdd: float) -> tuple:
    """(couplings C_k in fF, P0 first; node_ff) from the echoed charges. A plate stepping up
    pushes charge into T's source (positive i(vt)); T stepping up draws it (negative)."""
    couplings = [values[f"q_P{k}"] / vdd * 1e15 for k in range(plates)]
    node_ff = -values["q_T"] / vdd * 1e15
    for k, c in enumerate(couplings):
        if not c > 0:
            raise BenchError(f"coupling of P{k} to T is {c:.4g} fF, not positive")
    if not node_ff > 0:
        raise BenchError(f"node capacitance of T is {node_ff:.4g} fF, not positive")
    return couplings, node_ff


def figures(couplings: list, weights: list) -> dict:
    """unit_ff, sum_error_units, plate_error_pct and each plate's deviation d_k in units, from the
    couplings (fF) and the weights (units) of the same plates in the same order."""
    if len(couplings) != len(weights) or not couplings:
        raise BenchError(f"{len(couplings)} couplings against {len(weights)} weights")
    for k, c in enumerate(couplings):
        if not (math.isfinite(c) and c > 0):
            raise BenchError(f"coupling of P{k} to T is {c} fF, not positive")
    total_w = math.fsum(weights)
    if not total_w > 0 or any(not (math.isfinite(w) and w >= 0) for w in weights):
        raise BenchError(f"weights {weights} are not non-negative with a positive sum")
    unit = math.fsum(couplings) / total_w
    if not unit > 0:
        raise BenchError(f"unit_ff is {unit:.4g}, not positive")
    deviation = [(c - w * unit) / unit for c, w in zip(couplings, weights)]
    sum_error = math.fsum(abs(d) for d in deviation) / 2
    plate_error = max(abs(c / (w * unit) - 1) * 100
                      for c, w in zip(couplings, weights) if w > 0)
    return {"unit_ff": unit, "sum_error_units": sum_error, "plate_error_pct": plate_error,
            "deviation_units": deviation}


def run_cell(cell: str, env: dict, ports: dict, tmax_ps: float = TMAX_PS) -> tuple:
    """Write, run and measure CELL's deck in $SIGNOFF_DIR/CELL; (weights, couplings, node_ff)."""
    if cell not in ports:
        raise BenchError(f"no .subckt {cell} in {env['SIGNOFF_NETLIST']}: list {cell} in the "
                         "cell list of [[bench]] capnet_coupling in signoff/ratioweight.toml")
    weights = WEIGHTS[cell]()
    check_ports(cell, ports[cell], weights)
    vdd = float(env["SIGNOFF_VDD"])
    values = run_ngspice(Path(env["SIGNOFF_DIR"]) / cell, "capnet_coupling.sp",
                         deck(cell, ports[cell], len(weights), env["SIGNOFF_HEADER"],
                              env["SIGNOFF_NETLIST"], vdd, tmax_ps),
                         env["PDK_ROOT"], "capnet_coupling", measure_names(len(weights)), MAX_POINTS)
    couplings, node_ff = capacitances(values, len(weights), vdd)
    return weights, couplings, node_ff


def report(cell: str, corner: str, weights: list, couplings: list, node_ff: float) -> list:
    """The lines that the bench prints."""
    got = figures(couplings, weights)
    dev = got["deviation_units"]
    high = max(range(len(dev)), key=lambda k: dev[k])
    low = min(range(len(dev)), key=lambda k: dev[k])
    lines = [
        f"# {cell} at {corner}: weights " + " ".join(f"P{k}={w:g}" for k, w in enumerate(weights))
        + " units",
        f"# furthest above its weight: P{high} {dev[high]:+.4f} units; "
        f"furthest below: P{low} {dev[low]:+.4f} units",
    ]
    lines += [f"P{k}_ff = {c:.4f}" for k, c in enumerate(couplings)]
    lines += [
        f"unit_ff = {got['unit_ff']:.4f}",
        f"node_ff = {node_ff:.4f}",
        f"sum_error_units = {got['sum_error_units']:.5f}",
        f"plate_error_pct = {got['plate_error_pct']:.3f}",
    ]
    return lines


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1 or (args and args[0] not in WEIGHTS):
        print(f"capnet_coupling: usage: capnet_coupling.py [CELL]; cells: {', '.join(WEIGHTS)}",
              file=sys.stderr)
        return 2
    cell = args[0] if args else "capnet"
    try:
        env, ports = signoff_env(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"))
    except BenchError as e:
        print(f"capnet_coupling: {e}", file=sys.stderr)
        return 2
    try:
        lines = report(cell, env["SIGNOFF_CORNER"], *run_cell(cell, env, ports))
    except (BenchError, ValueError) as e:
        print(f"capnet_coupling: {cell}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
