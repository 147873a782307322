"""gate_vectors: every input vector on each STTL gate, with its decision margin.

A command bench of signoff/ratioweight.toml, run at each corner. For each gate of its cell
list (gate2p, gate4p, gate6p: seven unit inputs, threshold T = 2, 4, 6) it writes one deck into
$SIGNOFF_DIR/GATE/ holding GATE from $SIGNOFF_NETLIST as xdut, 2 fF on Q, QB and EN, and
sources that run one warm-up cycle and then all 128 vectors (ratioweight/sttl_vectors.py:
binary count, E high for PRECHARGE_NS of each PERIOD_NS cycle, inputs moving in its middle).
One ngspice run a gate writes Q, QB, EN and the inner nets I1, I2, SA, SB and ES at a fixed
step; each vector is then judged (Q, QB and EN high at the end of the precharge; Q = y,
QB = !y and EN = 0 at the end of the evaluation, y = popcount >= T; no dip of the output that
stays high; EN falling after the output; SA and SB parting by VDD/2) and its margin taken: the
least signed I1 - I2 from the sense enable until |SA - SB| reaches VDD/2 (design review S3).
It prints

    GATE_wrong = N          vectors judged wrong on GATE
    GATE_margin_mv = x      GATE's least margin over all 128 vectors, mV
    GATE_unit_mv = x        U: I1's step for each input at 0, from the first vector (all zeros)
    wrong = N               the sum over the gates
    margin_mv = x           the least margin over the gates, mV

with "# " lines naming each wrong vector and its reasons, and the vector (X6..X0 and its
popcount) of each least margin.

Usage (from the project's root, with sign-off's SIGNOFF_* variables set):
    python3 benches/gate_vectors.py [GATE ...]     default: gate2p gate4p gate6p
Exit 0 only when every gate was simulated and judged; otherwise one line a failure on stderr.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))          # the package, when run as a script from anywhere

from ratioweight import sttl_vectors as sv  # noqa: E402
from ratioweight.benchio import BenchError, run_ngspice, signoff_env  # noqa: E402

# The cycle, in one place.
PERIOD_NS = 5.0         # one cycle: precharge, then evaluation, ns (the evaluation holds
                        # the slow corner's sense enable, about 0.7 ns, and decision, up to 1.4 ns)
PRECHARGE_NS = 2.0      # E high from the cycle's start, ns
EDGE_PS = 50.0          # 0-100 % of every E and input edge, ps
SAMPLE_PS = 5.0         # step of the written waveforms (ngspice linearize), ps
TMAX_PS = 50.0          # largest time step of the transient, ps: every class margin of the
                        # extracted gate2p at slow lies within 0.05 mV of a run at 5 ps, at a
                        # seventh of its time (129 cycles: 65 s against 480 s)
MAX_POINTS = 1_000_000  # a run with more accepted time points fails
LOAD_FF = 2.0           # on Q, QB and EN each, fF

THRESHOLDS = {"gate2p": 2, "gate4p": 4, "gate6p": 6}
PORTS = [f"X{i}" for i in range(sv.INPUTS)] + ["E", "Q", "QB", "EN", "VDD", "VSS"]
INSTANCE = "xdut"
# Each role's net: the outputs on the bench's own nets, the inner nets inside xdut as sign-off's
# extraction names them: I1, I2 and ES by the gate's labels, SA and SB after the sense
# amplifier's instance xsense in the gate's schematic (cells/gate2p.spice).
NODES = {"Q": "q", "QB": "qb", "EN": "en", "I1": f"{INSTANCE}.i1", "I2": f"{INSTANCE}.i2",
         "SA": f"{INSTANCE}.xsense_sa", "SB": f"{INSTANCE}.xsense_sb", "ES": f"{INSTANCE}.es"}
WAVES = "waves.txt"
PREFIX = "gate_vectors"


def schedule() -> sv.Schedule:
    return sv.Schedule(PERIOD_NS, PRECHARGE_NS, EDGE_PS)


def check_ports(gate: str, ports: list) -> None:
    """GATE's ports must be exactly PORTS, in any order (the instance connects them by name)."""
    sv.check_ports(gate, ports, PORTS)


def deck(gate: str, ports: list, header: str, netlist: str, vdd: float,
         plan: sv.Schedule) -> str:
    """The ngspice deck: GATE as xdut with its loads and sources, one transient through every
    cycle, and the probed nets written to WAVES."""
    columns = sv.nets([watched(gate)])
    lines = [
        f"* gate_vectors: {gate} through a warm-up and {len(plan.vectors)} vectors; "
        "written by benches/gate_vectors.py",
        f".include {header}",
        f".include {netlist}",
        f"{INSTANCE} " + " ".join(p.lower() for p in ports) + f" {gate}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"ve e 0 pwl({sv.pwl_enable(plan, vdd)})",
    ]
    lines += [f"vx{i} x{i} 0 pwl({sv.pwl_input(plan, i, vdd)})" for i in range(sv.INPUTS)]
    lines += [f"cl{net} {net} 0 {LOAD_FF:g}f" for net in ("q", "qb", "en")]
    lines += [".control", "set num_threads=1"]
    lines += sv.control_lines(plan, columns, WAVES, SAMPLE_PS, TMAX_PS, PREFIX)
    lines += [f'echo "{PREFIX} end 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def watched(gate: str) -> sv.Watched:
    return sv.Watched(gate, THRESHOLDS[gate], NODES)


def run_gate(gate: str, env: dict, ports: dict, plan: sv.Schedule) -> tuple:
    """Write, run and read GATE's deck in $SIGNOFF_DIR/GATE; its verdicts, one a vector, and
    U in mV from the first judged cycle."""
    if gate not in ports:
        raise BenchError(f"no .subckt {gate} in {env['SIGNOFF_NETLIST']}")
    check_ports(gate, ports[gate])
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"]) / gate
    (folder / WAVES).unlink(missing_ok=True)
    run_ngspice(folder, "gate_vectors.sp",
                deck(gate, ports[gate], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, plan),
                env["PDK_ROOT"], PREFIX, ["points"], MAX_POINTS)
    g = watched(gate)
    waves = sv.read_waves(folder / WAVES, sv.nets([g]), plan.stop_s,
                          sv.sample_rows(plan, SAMPLE_PS))
    return sv.judge(waves, plan, [g], vdd)[gate], sv.unit_step_mv(waves, plan, 1, g, vdd)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    unknown = [a for a in args if a not in THRESHOLDS]
    if unknown or len(set(args)) != len(args):
        print(f"{PREFIX}: usage: gate_vectors.py [GATE ...]; gates: {', '.join(THRESHOLDS)}",
              file=sys.stderr)
        return 2
    gates = args or list(THRESHOLDS)
    try:
        env, ports = signoff_env(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT"))
    except BenchError as e:
        print(f"{PREFIX}: {e}", file=sys.stderr)
        return 2
    absent = [g for g in gates if g not in ports]
    if absent:
        print(f"{PREFIX}: no .subckt {', '.join(absent)} in {env['SIGNOFF_NETLIST']}",
              file=sys.stderr)
        return 1
    plan = schedule()
    verdicts, failed = {}, 0
    for gate in gates:
        try:
            verdicts[gate], unit_mv = run_gate(gate, env, ports, plan)
            print("\n".join(sv.class_lines(gate, verdicts[gate])
                            + sv.gate_lines(sv.pick({gate: verdicts[gate]}).gates[0])
                            + [f"{gate}_unit_mv = {unit_mv:.3f}"]), flush=True)
        except (BenchError, ValueError) as e:
            print(f"{PREFIX}: {gate}: {e}", file=sys.stderr)
            failed += 1
    if failed:
        return 1
    print("\n".join(sv.total_lines(sv.pick(verdicts))), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
