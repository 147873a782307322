"""cnt73_vectors: all 128 input vectors on cnt73, its output bits against minnick.py's count,
and each gate's decision margin.

A command bench of signoff/ratioweight.toml, run at each corner. Its deck holds cnt73 from
$SIGNOFF_NETLIST as xdut (sign-off's extraction, or the planted copy of a fault; never
build/extracted), counter73.MAX_LOAD_PF on each of Y0, Y1 and Y2, and sources that run one
warm-up cycle and then every vector in binary count (ratioweight/sttl_vectors.py: E high for
PRECHARGE_NS of each PERIOD_NS cycle, the inputs moving in its middle). One ngspice run writes
Y0..Y2 and the inner nets at a fixed step; then
- each output bit is judged: high at the end of the precharge, and at the end of the
  evaluation equal to its bit of the count (minnick.counter(7).count); a bit that is not
  within RAIL_BAND of its rail there counts as wrong;
- each gate (2+, 4+, 6+ against popcount >= T; y1 and y0 against minnick's decision) is judged
  by sttl_vectors.judge_cycle on its own Q, QB, I2, SA and SB, the shared I1, and its sense
  enable (ESE for layer 1, EN for layer 2), and its margin taken (design review S3): the least
  signed I1 - I2 from its sense enable until |SA - SB| reaches VDD/2. Layer 1's completion
  output EN is judged against each layer-1 gate.
It prints

    GATE_wrong = N          vectors that GATE decided wrong (GATE: g2 g4 g6 y1 y0)
    GATE_margin_mv = x      GATE's least margin over the vectors, mV
    unit_mv = x             U: I1's step for each input at 0, from the first vector (all zeros)
    wrong = N               output bits Y0..Y2 that differ from the count, over all vectors
    margin_mv = x           the least margin over the gates, mV

with "# " lines giving each wrong output bit, each gate's popcount classes and wrong vectors,
and each least margin's vector.

The inner nets are named as sign-off's extraction names them after the schematic
cells/cnt73.spice (I1, I2_G2, ESE, EN, and xg2_sa for net SA of instance xg2); a hierarchical
netlist (the schematic itself) is read with the same names as xdut.xg2.sa.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/cnt73_vectors.py
Exit 0 only when the run was simulated, read and judged; otherwise one line on stderr.
"""

import re
import sys
from pathlib import Path
from typing import Mapping, Sequence

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere

from ratioweight import counter73 as c73  # noqa: E402
from ratioweight import sttl_vectors as sv  # noqa: E402
from ratioweight.benchio import BenchError, run_ngspice, signoff_env  # noqa: E402

PREFIX = "cnt73_vectors"
CELL = "cnt73"
INSTANCE = "xdut"

# The cycle, in one place.
PERIOD_NS = 10.0        # one cycle, ns: extracted at slow, layer 1 decides up to about 4 ns after
                        # E falls and EN falls by 4.9 ns; layer 2 decides after it
PRECHARGE_NS = 3.0      # E high from the cycle's start, ns (layer1_shared's: the reset brings I1
                        # back after R has pushed it over VDD)
EDGE_PS = 50.0          # 0-100 % of every E and input edge, ps
SAMPLE_PS = 5.0         # step of the written waveforms (ngspice linearize), ps
TMAX_PS = 100.0         # largest time step of the transient, ps: on cnt73 extracted at 0ee790b at
                        # slow, 100 ps gave every gate's least margin within 0.5 mV of 50 ps and
                        # 185 wrong bits against 184 (one vector at a tie), in 216 s against 316 s
MAX_POINTS = 3_000_000  # a run with more accepted time points fails
LOAD_FF = c73.MAX_LOAD_PF * 1e3     # on each of Y0..Y2, fF
INNER_LOAD_FF = 0.0     # nothing added on inner nets: the netlist carries their wiring
WAVES = "waves.txt"

COUNTER = c73.COUNTER
# Deck labels of the gates: layer 1 by threshold, layer 2 by name.
LABELS = {"2+": "g2", "4+": "g4", "6+": "g6", "y1": "y1", "y0": "y0"}
OUTPUTS = ("Y0", "Y1", "Y2")
ENV_KEYS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "PDK_ROOT")


def schedule(vectors: Sequence[int] = sv.VECTORS) -> sv.Schedule:
    return sv.Schedule(PERIOD_NS, PRECHARGE_NS, EDGE_PS, vectors=tuple(vectors))


def expected_bits(vector: int) -> dict:
    """{"Y0": b, "Y1": b, "Y2": b}: the count of VECTOR (X0 is bit 0) by minnick's counter."""
    bits = tuple((vector >> i) & 1 for i in range(sv.INPUTS))
    msb_first = COUNTER.count(bits)
    return {f"Y{COUNTER.n - 1 - k}": b for k, b in enumerate(msb_first)}


def gate_truth(gate: str):
    """vector -> GATE's decision by minnick's counter."""
    def truth(vector: int) -> int:
        return COUNTER.decide(tuple((vector >> i) & 1 for i in range(sv.INPUTS)))[gate]
    return truth


def hierarchical(netlist_text: str) -> bool:
    """True when cnt73's .subckt in the netlist instantiates its leaves (the schematic), False
    when it is flat (an extraction); BenchError when there is no cnt73."""
    body = re.search(r"^\s*\.subckt\s+cnt73\b(.*?)^\s*\.ends", netlist_text, re.I | re.M | re.S)
    if body is None:
        raise BenchError(f"no .subckt {CELL} in the netlist")
    return re.search(r"^\s*x\S*\s.*\bsttl_sense(_i2)?\s*$", body.group(1), re.I | re.M) is not None


def inner(net: str, hier: bool) -> str:
    """NET of the schematic cnt73 ("I1", or "xg2/SA" inside a leaf instance) as v() reads it."""
    if "/" in net:
        inst, name = net.split("/")
        return f"{INSTANCE}.{inst}.{name}".lower() if hier else f"{INSTANCE}.{inst}_{name}".lower()
    return f"{INSTANCE}.{net}".lower()


def watched(hier: bool) -> list:
    """The five gates as sttl_vectors judges them."""
    out = []
    for gate in COUNTER.gates:
        label, inst = LABELS[gate.name], c73.INSTANCE[gate.name]
        layer1 = gate.layer == 1
        nodes = {"Q": inner(c73.Q_NET[gate.name], hier), "QB": inner(c73.QB_NET[gate.name], hier),
                 "EN": inner("EN", hier) if layer1 else "",
                 "I1": inner("I1", hier), "I2": inner(c73.I2_NET[gate.name], hier),
                 "SA": inner(f"{inst}/SA", hier), "SB": inner(f"{inst}/SB", hier),
                 "ES": inner(c73.ENABLES[gate.layer][0], hier)}
        out.append(sv.Watched(label, gate.threshold, nodes,
                              expect=None if layer1 else gate_truth(gate.name)))
    return out


def columns(hier: bool) -> list:
    return [o.lower() for o in OUTPUTS] + sv.nets(watched(hier))


def deck(ports: Sequence[str], header: str, netlist: str, vdd: float, plan: sv.Schedule,
         hier: bool) -> str:
    """The ngspice deck: cnt73 as xdut, LOAD_FF on each Y, E and X0..X6 from PLAN, one transient
    through every cycle, the probed nets written to WAVES."""
    conn = {**{f"X{i}": f"x{i}" for i in range(sv.INPUTS)}, "E": "e",
            **{o: o.lower() for o in OUTPUTS}, "VDD": "vdd", "VSS": "vss"}
    lines = [f"* {PREFIX}: cnt73 through a warm-up and {len(plan.vectors)} vectors; "
             "written by benches/cnt73_vectors.py",
             f".include {header}", f".include {netlist}",
             f"{INSTANCE} " + " ".join(conn[p.upper()] for p in ports) + f" {CELL}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"ve e 0 pwl({sv.pwl_enable(plan, vdd)})"]
    lines += [f"vx{i} x{i} 0 pwl({sv.pwl_input(plan, i, vdd)})" for i in range(sv.INPUTS)]
    lines += [f"cl_{o.lower()} {o.lower()} 0 {LOAD_FF:g}f" for o in OUTPUTS]
    lines += [".control", "set num_threads=1"]
    lines += sv.control_lines(plan, columns(hier), WAVES, SAMPLE_PS, TMAX_PS, PREFIX)
    lines += [f'echo "{PREFIX} end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --- judging ------------------------------------------------------------------------------

def output_wrongs(waves: Mapping, plan: sv.Schedule, vdd: float) -> list:
    """(cycle's vector, output, reason) for every output bit that is not high at the end of
    the precharge or not its count's bit at the end of the evaluation."""
    time = waves["time"]
    band = sv.RAIL_BAND * vdd
    found = []
    for k in range(1, plan.cycles):
        vector = plan.vector_of(k)
        want = expected_bits(vector)
        tp, te = plan.evaluate_s(k), plan.end_s(k)
        for out in OUTPUTS:
            trace = waves[out.lower()]
            high = sv._at(time, trace, tp)
            end = sv._at(time, trace, te)
            if abs(high - vdd) > band:
                found.append((vector, out, f"{out} is {high:.4g} V at the end of the precharge, "
                                           "not 1"))
            elif abs(end - want[out] * vdd) > band:
                found.append((vector, out, f"{out} is {end:.4g} V at the end of the evaluation, "
                                           f"not {want[out]}"))
    return found


def wrong_lines(wrongs: Sequence[tuple]) -> list:
    return [f"# output {out} at {sv.bits(v)} (v = {sv.popcount(v)}, count "
            f"{sv.popcount(v):03b}): {reason}" for v, out, reason in wrongs]


def result_lines(wrongs: Sequence[tuple], verdicts: Mapping[str, list],
                 unit_mv: float | None) -> list:
    """The printed lines: each gate's classes and figures, U, then wrong (output bits) and the
    least margin over the gates."""
    figures = sv.pick(verdicts)
    lines = wrong_lines(wrongs)
    for g in figures.gates:
        lines += sv.class_lines(g.gate, verdicts[g.gate]) + sv.gate_lines(g)
    if unit_mv is not None:
        lines.append(f"unit_mv = {unit_mv:.3f}")
    lines += [f"# least margin of all: {figures.least.gate} at {figures.least.named()}",
              f"wrong = {len(wrongs)}", f"margin_mv = {figures.margin_mv:.3f}"]
    return lines


# --- the run ------------------------------------------------------------------------------

def check_netlist(env: Mapping[str, str]) -> None:
    """The netlist must be sign-off's $SIGNOFF_NETLIST for this run, never the project's clean
    extraction build/extracted (a planted fault's copy would then go unsimulated)."""
    path = Path(env["SIGNOFF_NETLIST"]).resolve()
    clean = (ROOT / "build" / "extracted").resolve()
    if path == clean or clean in path.parents:
        raise BenchError(f"SIGNOFF_NETLIST {path} is the clean extraction {clean}; the bench "
                         "reads the netlist that sign-off wrote for this run")


def run(env: Mapping[str, str], ports: Mapping[str, Sequence[str]], folder: Path,
        plan: sv.Schedule | None = None) -> list:
    """One transient of every vector of PLAN (default: the warm-up and all 128); the lines the
    bench prints."""
    if CELL not in ports:
        raise BenchError(f"no .subckt {CELL} in {env['SIGNOFF_NETLIST']}")
    sv.check_ports(CELL, ports[CELL], c73.PORTS)
    plan = plan or schedule()
    vdd = float(env["SIGNOFF_VDD"])
    hier = hierarchical(Path(env["SIGNOFF_NETLIST"]).read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    run_ngspice(folder, "cnt73.sp",
                deck(ports[CELL], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, plan, hier),
                env["PDK_ROOT"], PREFIX, ["points"], MAX_POINTS)
    cols = columns(hier)
    waves = sv.read_waves(folder / WAVES, cols, plan.stop_s, sv.sample_rows(plan, SAMPLE_PS))
    gates = watched(hier)
    verdicts = sv.judge(waves, plan, gates, vdd)
    unit = None
    if sv.popcount(plan.vectors[0]) < sv.INPUTS:
        unit = sv.unit_step_mv(waves, plan, 1, gates[0], vdd)
    return result_lines(output_wrongs(waves, plan, vdd), verdicts, unit)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args:
        print(f"{PREFIX}: usage: cnt73_vectors.py (no arguments; the netlist is "
              "$SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        env, ports = signoff_env(ENV_KEYS)
        check_netlist(env)
    except BenchError as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 2
    try:
        lines = run(env, ports, Path(env["SIGNOFF_DIR"]) / "cnt73")
    except (BenchError, ValueError) as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
