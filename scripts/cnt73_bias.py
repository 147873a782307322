"""Why cnt73's sense decisions are biased, measured on its schematic (doc/cnt73_bias.md).

cells/ in cnt73_vectors' deck with the inner nets probed, I1 - I2 at each decision split into
its causes, and the same deck on copies of the schematic that hold one cause ideal or try a fix.

    python3 scripts/cnt73_bias.py budget --header HEADER [--corner C] [--out FOLDER]
    python3 scripts/cnt73_bias.py fixes --header HEADER [--corner C] [--explore] [--detail]
                                        [--only NAME ...]
    python3 scripts/cnt73_bias.py full --header HEADER [--header HEADER] --only NAME ...

HEADER is a corner's model header as sign-off writes it (header.spice in a run folder of
`signoff sim`; its first line names the corner). `budget` runs the as-drawn schematic and
the isolating copies on the short vector list and prints the budget tables; `fixes` runs the
one-change candidates (or, with --explore, the combinations) on the short list, and with
--detail each gate's I1 - I2 at every vector; `full` runs the named variants on all 128
vectors at every corner given a header. At most three ngspice runs at once, one thread each;
a run whose netlist and deck are unchanged reads its earlier waves. Nothing here changes a
cell; nothing here is part of sign-off.
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cnt73_vectors as cv  # noqa: E402
from ratioweight import counter73 as c73  # noqa: E402
from ratioweight import sttl_vectors as sv  # noqa: E402
from ratioweight.benchio import run_ngspice, subckt_ports  # noqa: E402

LEAVES = ("sttl_phase", "sttl_en1", "sttl_en3", "sttl_drv", "sttl_sense", "sttl_sense_i2")
SENSE = ("sttl_sense", "sttl_sense_i2")
VDD = {"typ": 1.2, "slow": 1.08}
# The short vector list of scripts/cnt73_probe.py: every popcount class, after a warm-up of
# all ones.
SHORT = (0, 1, 3, 7, 15, 31, 63, 127, 5, 42)
PARALLEL = 3                    # ngspice runs at once, one thread each
WRONG_LINES = 6                 # wrong verdicts printed for each variant
GATES = tuple(g.name for g in c73.COUNTER.gates)            # 2+ 4+ 6+ y1 y0
LAYER1 = tuple(g.name for g in c73.COUNTER.layer1())
INST = c73.INSTANCE
# The decisions the budget splits (gate, vector): the five wrong or near-wrong cases of the
# 128-vector schematic run at slow.
CASES = (("2+", 0b0000001), ("6+", 0b0111111), ("y1", 0b0000011), ("y0", 0b0000001),
         ("y0", 0b0000111))
TAIL_NS = 0.6                   # a tail's turn-on: its common source settles within this, ns
SETTLED = 0.005                 # R and the plates have fallen when under this fraction of VDD

# Inner nets written beside the bench's own columns.
EXTRA = (["rb", "r", "es", "esb", "enb", "i2_y1", "q_y0", "qb_y0"]
         + [f"p{k}" for k in range(7)]
         + [f"{INST[g]}.{n}" for g in GATES for n in ("cs", "n8", "n9")])


# --- the schematic and its copies --------------------------------------------------------

@dataclass
class Variant:
    """A copy of the schematic: its networks edited, instance pins moved to other nets, leaf
    texts edited, lines added inside cnt73 (with extra ports that the deck drives), and the
    schedule's precharge."""

    name: str
    what: str
    networks: object = None          # networks dict -> networks dict
    pins: dict = field(default_factory=dict)     # (instance, pin) -> net
    leaves: dict = field(default_factory=dict)   # leaf -> (text -> text)
    body: tuple = ()                 # lines added inside cnt73
    ports: tuple = ()                # extra cnt73 ports, each driven by the deck
    sources: object = None           # (plan, vdd) -> deck lines driving the extra ports
    precharge_ns: float = cv.PRECHARGE_NS
    leaf_change: str = ""            # what a leaf cell's layout would have to change
    swap: dict = field(default_factory=dict)     # instance -> (new leaf, base leaf, edit)
    i1_of: dict = field(default_factory=dict)    # gate -> its I1 net, where not "I1"
    es_of: dict = field(default_factory=dict)    # gate -> its latch enable, where not its
                                                 # layer's sense enable

    def i1(self, gate: str) -> str:
        return self.i1_of.get(gate, "I1")

    def es(self, gate: str) -> str:
        layer = 1 if gate in LAYER1 else 2
        return self.es_of.get(gate, c73.ENABLES[layer][0])


def netlist(variant: Variant, vdd: float) -> str:
    """cells/cnt73.spice and its leaves, edited as VARIANT says."""
    nets = c73.networks()
    nets = {n: dict(p) for n, p in nets.items()}
    if variant.networks:
        nets = variant.networks(nets)
    src = (ROOT / "cells" / "cnt73.spice").read_text()
    head, tail = src.split(".ends cnt73")
    leaves = {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in LEAVES}
    leaves = {name: variant.leaves[name](text) if name in variant.leaves else text
              for name, text in leaves.items()}
    for inst, (new, old, edit) in variant.swap.items():
        if new not in leaves:
            leaves[new] = edit(re.sub(rf"\b{old}\b", new, leaves[old]))
    ports = {name: subckt_ports(text)[name] for name, text in leaves.items()}
    out, used = [], set()
    for line in head.splitlines():
        words = line.split()
        if line.startswith("XC_") or re.match(r"^\* I[12]\S*$", line):
            continue
        if words and words[0].lower() == ".subckt" and variant.ports:
            line = line + " " + " ".join(variant.ports)
        elif words and words[-1] in ports:
            inst, leaf = words[0], words[-1]
            if inst in variant.swap:
                leaf = variant.swap[inst][0]
            nodes = words[1:-1] + [None] * (len(ports[leaf]) - len(words[1:-1]))
            for (i, pin), net in variant.pins.items():
                if i == inst:
                    nodes[ports[leaf].index(pin)] = net
                    used.add((i, pin))
            if None in nodes:
                raise ValueError(f"{variant.name}: {inst} has no net on its pin "
                                 f"{ports[leaf][nodes.index(None)]}")
            line = " ".join([inst] + nodes + [leaf])
        out.append(line)
    missing = set(variant.pins) - used
    if missing:
        raise ValueError(f"{variant.name}: no instance pin {sorted(missing)}")
    body = [line.replace("{vdd}", f"{vdd:g}") for line in variant.body]
    text = "\n".join(out + body + c73.capacitor_lines(nets)) + "\n.ends cnt73\n"
    for text_of_leaf in leaves.values():
        text += text_of_leaf
    return text


def schedule(variant: Variant, vectors) -> sv.Schedule:
    period = cv.PERIOD_NS + variant.precharge_ns - cv.PRECHARGE_NS
    return sv.Schedule(period, variant.precharge_ns, cv.EDGE_PS, vectors=tuple(vectors))


def mask_pwl(plan: sv.Schedule, gate: str, vdd: float) -> str:
    """PWL text of a 0/1 level, 1 in each cycle where GATE is true by minnick's counter, moving
    with the inputs."""
    truth = cv.gate_truth(gate)
    edge = plan.edge_ps * 1e-12
    level = [truth(plan.vector_of(k)) for k in range(plan.cycles)]
    points = [(0.0, level[0])]
    for k in range(1, plan.cycles):
        if level[k] != level[k - 1]:
            tm = plan.inputs_s(k)
            points += [(tm, level[k - 1]), (tm + edge, level[k])]
    points.append((plan.stop_s, level[-1]))
    return " ".join(f"{t:.9g} {v:g}" for t, v in points)


# --- one run -----------------------------------------------------------------------------

def watched(variant: Variant) -> list:
    """The bench's five gates, each with its own I1 net."""
    out = []
    for w in cv.watched(True):
        gate = next(g for g, lab in cv.LABELS.items() if lab == w.name)
        nodes = dict(w.nodes)
        nodes["I1"] = cv.inner(variant.i1(gate), True)
        nodes["ES"] = cv.inner(variant.es(gate), True)
        out.append(sv.Watched(w.name, w.threshold, nodes, expect=w.expect))
    return out


def columns(full: bool, variant: Variant | None = None) -> list:
    cols = cv.columns(True)
    if variant is not None:
        cols += [cv.inner(variant.i1(g), True) for g in GATES]
        cols += [cv.inner(variant.es(g), True) for g in GATES]
    if full:
        cols += [cv.inner(n.split(".")[0] + "/" + n.split(".")[1], True) if "." in n
                 else cv.inner(n.upper(), True) for n in EXTRA]
    return list(dict.fromkeys(c.lower() for c in cols))


def deck(variant: Variant, corner: str, header: str, cells: Path, plan: sv.Schedule,
         full: bool) -> str:
    vdd = VDD[corner]
    text = cv.deck(c73.PORTS, header, str(cells), vdd, plan, True)
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith(f"{cv.INSTANCE} "):
            words = line.split()
            lines[i] = " ".join(words[:-1] + [p.lower() for p in variant.ports] + [words[-1]])
        if line == ".control" and variant.sources:
            lines[i:i] = variant.sources(plan, vdd)
            break
    text = "\n".join(lines) + "\n"
    probes = " ".join(f"v({c})" for c in columns(full, variant))
    text = re.sub(r"^linearize .*$", f"linearize {probes}", text, flags=re.M)
    return re.sub(r"^wrdata .*$", f"wrdata {cv.WAVES} {probes}", text, flags=re.M)


@dataclass
class Run:
    variant: Variant
    corner: str
    plan: sv.Schedule
    waves: dict                      # column -> np.ndarray, and "time"
    verdicts: dict                   # gate -> [Verdict]
    wrongs: list                     # output bits
    unit_mv: float
    seconds: float

    def margin(self, gate: str, vector: int) -> float:
        return next(v.margin_mv for v in self.verdicts[cv.LABELS[gate]] if v.vector == vector)

    def least(self, gate: str) -> float:
        return min(v.margin_mv for v in self.verdicts[cv.LABELS[gate]])

    def wrong(self, gate: str) -> int:
        return sum(v.wrong for v in self.verdicts[cv.LABELS[gate]])


def simulate(variant: Variant, corner: str, header: str, vectors, out: Path,
             full: bool = True) -> Run:
    """VARIANT through VECTORS at CORNER in cnt73_vectors' deck; waves, verdicts and output bits
    judged as the bench judges them."""
    vdd = VDD[corner]
    folder = out / f"{corner}_{variant.name}_{len(vectors)}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    plan = schedule(variant, vectors)
    text = netlist(variant, vdd)
    deck_text = deck(variant, corner, header, cells, plan, full)
    done = folder / "done"
    start = time.time()
    if not (done.is_file() and cells.is_file() and cells.read_text() == text
            and (folder / "cnt73.sp").read_text() == deck_text):
        done.unlink(missing_ok=True)
        cells.write_text(text)
        (folder / cv.WAVES).unlink(missing_ok=True)
        run_ngspice(folder, "cnt73.sp", deck_text, os.environ.get("PDK_ROOT", "/opt/pdk"),
                    cv.PREFIX, ["points"], cv.MAX_POINTS)
        done.write_text("")
    cols = columns(full, variant)
    with open(folder / cv.WAVES) as f:
        head = f.readline().split()
    if [h.lower() for h in head] != ["time"] + [f"v({c})" for c in cols]:
        raise RuntimeError(f"{folder / cv.WAVES}: unexpected columns")
    data = np.loadtxt(folder / cv.WAVES, skiprows=1)
    if not np.all(np.isfinite(data)) or data[-1, 0] < plan.stop_s * (1 - 1e-6):
        raise RuntimeError(f"{folder / cv.WAVES}: incomplete")
    waves = {"time": data[:, 0], **{c: data[:, i + 1] for i, c in enumerate(cols)}}
    gates = watched(variant)
    lists = {k: waves[k].tolist()
             for k in dict.fromkeys(["time"] + cv.columns(True) + sv.nets(gates))}
    verdicts = sv.judge(lists, plan, gates, vdd)
    unit = (sv.unit_step_mv(lists, plan, 1, gates[0], vdd)
            if sv.popcount(plan.vectors[0]) < sv.INPUTS else math.nan)
    return Run(variant, corner, plan, waves, verdicts, cv.output_wrongs(lists, plan, vdd), unit,
               time.time() - start)


def simulate_all(jobs, headers: dict, out: Path) -> list:
    """Each (variant, corner, vectors, full) of JOBS, PARALLEL at once, with the corner's
    header of HEADERS; Runs in JOBS' order."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(simulate, v, c, headers[c], vec, out, full)
                   for v, c, vec, full in jobs]
        return [f.result() for f in futures]


# --- the budget --------------------------------------------------------------------------

def at(w: dict, net: str, t: float) -> float:
    return float(np.interp(t, w["time"], w[net]))


def crossing(w: dict, net: str, t0: float, t1: float, level: float, rising: bool) -> float:
    """First time in [t0, t1] at which NET is at or past LEVEL; t1 when never."""
    tt, vv = w["time"], w[net]
    i0, i1 = np.searchsorted(tt, t0), np.searchsorted(tt, t1)
    seg = vv[i0:i1]
    hit = np.nonzero(seg >= level if rising else seg <= level)[0]
    if not len(hit):
        return t1
    j = i0 + hit[0]
    if j == 0:
        return tt[0]
    a, b = vv[j - 1], vv[j]
    return tt[j - 1] + (level - a) * (tt[j] - tt[j - 1]) / (b - a) if b != a else tt[j]


def n(name: str) -> str:
    """Column of a cnt73 net or of an instance's inner net ("xg2.cs")."""
    if "." in name:
        inst, net = name.split(".")
        return cv.inner(f"{inst}/{net}", True)
    return cv.inner(name.upper(), True)


@dataclass
class Row:
    what: str
    d_i1: float                     # mV
    d_i2: float                     # mV
    ideal: float                    # the ideal share of I1 - I2, mV

    @property
    def diff(self) -> float:
        return self.d_i1 - self.d_i2


def plates_falling(vector: int) -> list:
    return [f"p{k}" for k in range(7) if not (vector >> k) & 1]


def instants(run: Run, gate: str, vector: int) -> dict:
    """The event times of VECTOR's cycle that bound the budget's rows, s."""
    w, plan, vdd = run.waves, run.plan, VDD[run.corner]
    k = 1 + plan.vectors.index(vector)
    t_e, t_end = plan.evaluate_s(k), plan.end_s(k)
    r = n("R")
    # R first rises (the inverter's Miller step as E falls) and falls back through its level
    # at the end of the precharge: the reset switches are open by then.
    tt = w["time"]
    i0, i1 = np.searchsorted(tt, t_e), np.searchsorted(tt, t_e + 0.4e-9)
    t_peak = tt[i0 + int(np.argmax(w[r][i0:i1]))]
    t_a = crossing(w, r, t_peak, t_end, at(w, r, t_e), rising=False)
    t_p = max(crossing(w, n(p), t_a, t_end, SETTLED * vdd, rising=False)
              for p in ["R"] + plates_falling(vector))
    t_s1 = crossing(w, n("ESE"), t_a, t_end, 0.9 * vdd, rising=False)
    t_s2 = crossing(w, n("EN"), t_s1, t_end, 0.9 * vdd, rising=False)
    inst = INST[gate]
    sa, sb = w[n(f"{inst}.SA")], w[n(f"{inst}.SB")]
    split = {"time": tt, "split": np.abs(sa - sb)}
    t_s = t_s1 if gate in LAYER1 else t_s2
    t_res = crossing(split, "split", t_s, t_end, 0.5 * vdd, rising=True)
    return {"E": t_e, "A": t_a, "P": t_p, "S1": t_s1, "T1": min(t_s1 + TAIL_NS * 1e-9, t_s2),
            "S2": t_s2, "S": t_s, "T": min(t_s + TAIL_NS * 1e-9, t_res), "res": t_res,
            "end": t_end}


def held_for(runs, k: int) -> Run:
    """Of two held copies (odd, even), the one that holds cycle K."""
    return next(r for r in runs if r.variant.name.endswith("_odd" if k % 2 else "_even"))


def budget(base: Run, held_all: Run, held_l2: Run, gate: str, vector: int,
           unit_mv: float) -> tuple:
    """(rows, instants, facts) of I1 - I2 for GATE at VECTOR on BASE: each row's step of I1 and
    of I2 in its window and its ideal share (the plates at UNIT_MV a unit, the layer-1 gates'
    Q plates as minnick decides them, nothing else). The tails' steps are read on HELD_ALL
    (every latch held) and HELD_L2 (layer 2's latches held) over BASE's windows, the latches'
    coupling as BASE less those; each copy is BASE until its first held latch would move."""
    w, vdd = base.waves, VDD[base.corner]
    t = instants(base, gate, vector)
    i1, i2 = n(base.variant.i1(gate)), n(c73.I2_NET[gate])
    g = next(x for x in c73.COUNTER.gates if x.name == gate)
    nets = c73.networks()[c73.I2_NET[gate]]
    z = 7 - sv.popcount(vector)
    units_r = nets.get("R", 0.0)
    truth = c73.COUNTER.decide(tuple((vector >> i) & 1 for i in range(7)))
    q_ideal = sum(wt for src, wt in g.negative if not truth[src])
    k = 1 + base.plan.vectors.index(vector)
    held_all, held_l2 = held_for(held_all, k), held_for(held_l2, k)

    def step(run, a, b):
        # the same cycle of RUN, at BASE's instants
        if run.plan.vectors != base.plan.vectors:
            raise ValueError(f"{run.variant.name}: other vectors than {base.variant.name}")
        ww = run.waves
        return ((at(ww, i1, t[b]) - at(ww, i1, t[a])) * 1e3,
                (at(ww, i2, t[b]) - at(ww, i2, t[a])) * 1e3)

    def same_until(run, tb):
        # how far RUN has left BASE by TB, mV: the copy must still be BASE there
        return max(abs(at(run.waves, x, tb) - at(w, x, tb)) * 1e3 for x in (i1, i2))

    rows = [Row("level at the end of the precharge (V - VDD)", (at(w, i1, t["E"]) - vdd) * 1e3,
                (at(w, i2, t["E"]) - vdd) * 1e3, 0.0)]
    rows.append(Row("reset opens: RB rises, R's first bump", *step(base, "E", "A"), 0.0))
    rows.append(Row(f"plates fall: I1 {z} units, I2 {units_r:g} units on R",
                    *step(base, "A", "P"), (units_r - z) * unit_mv))
    rows.append(Row("plates settled, tails off, until ESE falls", *step(base, "P", "S1"), 0.0))
    diverged = same_until(held_all, t["S1"])
    if gate in LAYER1:
        held = step(held_all, "S1", "res")
        real = step(base, "S1", "res")
        rows.append(Row("ESE: the three layer-1 tails turn on (latches held)", *held, 0.0))
        rows.append(Row("latches resolve: coupling back through the pairs",
                        real[0] - held[0], real[1] - held[1], 0.0))
    else:
        held = step(held_all, "S1", "S2")
        real = step(base, "S1", "S2")
        fallen = sum(wt for src, wt in g.negative
                     if at(w, n(c73.Q_NET[src]), t["S2"]) < 0.5 * vdd)
        rows.append(Row("ESE: the three layer-1 tails turn on (latches held)", *held, 0.0))
        rows.append(Row("layer-1 latches resolve: coupling back into I1", real[0] - held[0],
                        0.0, 0.0))
        rows.append(Row(f"layer-1 Q plates fall: {fallen:g} units ({q_ideal:g} by minnick)",
                        0.0, real[1] - held[1], q_ideal * unit_mv))
        diverged = max(diverged, same_until(held_l2, t["S2"]))
        held = step(held_l2, "S2", "res")
        real = step(base, "S2", "res")
        rows.append(Row("EN: the two layer-2 tails turn on (latches held)", *held, 0.0))
        rows.append(Row("layer-2 latches resolve: coupling back through the pairs",
                        real[0] - held[0], real[1] - held[1], 0.0))
    sign = 1 if truth[gate] else -1
    dz = [(at(w, n(p), t["A"]) - at(w, n(p), t["P"])) * 1e3 for p in plates_falling(vector)]
    facts = {"sign": sign, "margin": base.margin(gate, vector), "diverged": diverged,
             "d_S": (at(w, i1, t["S"]) - at(w, i2, t["S"])) * 1e3,
             "d_res": (at(w, i1, t["res"]) - at(w, i2, t["res"])) * 1e3,
             "u1": (-rows[2].d_i1 / z if z else math.nan),
             "u2": (-rows[2].d_i2 / units_r if units_r else math.nan),
             "dr": (at(w, n("R"), t["A"]) - at(w, n("R"), t["P"])) * 1e3,
             "dp": sum(dz) / len(dz) if dz else math.nan}
    return rows, t, facts


# --- the variants ------------------------------------------------------------------------

def with_networks(edit) -> object:
    def apply(nets):
        edit(nets)
        return {k: {p: u for p, u in v.items() if u} for k, v in nets.items()}
    return apply


def add_units(node_plates: dict) -> object:
    """A networks edit adding units: {node net: {plate net: units}} (negative removes)."""
    def edit(nets):
        for node, plates in node_plates.items():
            for plate, units in plates.items():
                nets[node][plate] = nets[node].get(plate, 0.0) + units
                if nets[node][plate] < -1e-9:
                    raise ValueError(f"{node} {plate}: {nets[node][plate]} units")
    return with_networks(edit)


def ballast(units: float) -> object:
    return add_units({c73.I2_NET[g]: {"VSS": units - c73.BALLAST_UNITS[g]} for g in GATES})


def leaf_sizes(prefix: str, **params) -> object:
    """A leaf edit: every device named PREFIX_<finger> gets PARAMS (w, l) and, with ng, only
    that many fingers."""
    fingers = params.pop("fingers", None)

    def edit(text):
        out = []
        for line in text.splitlines():
            m = re.match(rf"^({re.escape(prefix)})(_(\d+))? ", line)
            if m:
                if fingers is not None and m.group(3) and int(m.group(3)) > fingers:
                    continue
                for key, value in params.items():
                    line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            out.append(line)
        return "\n".join(out) + "\n"
    return edit


def i1_copy_leaf(name: str) -> object:
    """A sense amplifier leaf whose pair device on I1 (M10) takes its gate from an extra last
    port I1G."""
    def edit(text):
        text = re.sub(rf"^(\.subckt {name} .*)$", r"\1 I1G", text, flags=re.M)
        return re.sub(r"^(XM10_\d+ n8) I1 ", r"\1 I1G ", text, flags=re.M)
    return edit


def one_pair_on_i1(gate: str) -> Variant:
    """I1 carries only GATE's pair; every other pair's I1 gate is on I1C, an ideal copy of I1
    (a VCVS), and I1 gets the I2 networks' 6.5 units of ballast for the four pairs it lost."""
    pins = {(INST[g], "I1G"): ("I1" if g == gate else "I1C") for g in GATES}
    return Variant(f"onepair_{gate.replace('+', 'p')}",
                   f"only {gate}'s pair on I1, the other four on an ideal copy of I1; "
                   "6.5 units of ballast on I1",
                   networks=add_units({"I1": {"VSS": c73.BALLAST_UNITS["2+"]}}),
                   pins=pins, leaves={s: i1_copy_leaf(s) for s in SENSE},
                   body=("EI1C I1C VSS I1 VSS 1",))


def ideal_q(extra: Variant | None = None, name: str = "idealq") -> Variant:
    """Layer 2's Q plates driven ideally, with minnick's decision: each falls to 0 as its
    layer-1 gate resolves (the first of Q, QB to fall) when the gate is false, else stays at
    VDD."""
    base = extra or Variant(name, "")
    ports = tuple(f"MQ_{INST[g][1:].upper()}" for g in LAYER1)
    body = tuple(f"BQI_{INST[g][1:].upper()} QI_{INST[g][1:].upper()} VSS "
                 f"V = v(MQ_{INST[g][1:].upper()})*{{vdd}} + (1 - v(MQ_{INST[g][1:].upper()}))"
                 f"*min(v({c73.Q_NET[g]}), v({c73.QB_NET[g]}))" for g in LAYER1)
    prior = base.networks

    def nets_edit(nets):
        if prior:
            nets = prior(nets)
        for g in ("y1", "y0"):
            plates = nets[c73.I2_NET[g]]
            for src in LAYER1:
                q = c73.Q_NET[src]
                if q in plates:
                    plates[f"QI_{INST[src][1:].upper()}"] = plates.pop(q)
        return nets

    def sources(plan, vdd):
        return [f"vmq_{INST[g][1:]} mq_{INST[g][1:]} 0 pwl({mask_pwl(plan, g, vdd)})"
                for g in LAYER1]

    return Variant(name if extra is None else extra.name + "_idealq",
                   (base.what + "; " if base.what else "") + "layer 2's Q plates ideal "
                   "(minnick's decision, falling as the layer-1 gate resolves)",
                   networks=nets_edit, pins=base.pins, leaves=base.leaves,
                   body=base.body + body, ports=base.ports + ports, sources=sources,
                   precharge_ns=base.precharge_ns)


AS_DRAWN = Variant("asdrawn", "cells/ as drawn")


def hold_latch(text: str) -> str:
    """A sense amplifier leaf with an extra last port HOLD: while HOLD is high, switches of 1
    ohm hold SA and SB at VSS, so its tail and pair work as drawn, its latch does not
    regenerate, and its enable pin keeps its load."""
    text = re.sub(r"^(\.subckt .*)$", r"\1 HOLD", text, flags=re.M)
    return re.sub(r"^(\.ends \S+)$", "SHOLD_SA SA VSS HOLD VSS swhold\n"
                  "SHOLD_SB SB VSS HOLD VSS swhold\n"
                  ".model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12\n\\1", text, flags=re.M)


def held_latches(gates, parity: int) -> Variant:
    """The latches of GATES held (hold_latch) through every cycle k (1 = the first judged) of
    k % 2 == PARITY: a held cycle follows one as drawn, so it is the as-drawn run until its
    first held latch would move."""
    swap, pins = {}, {}
    for g in GATES:
        if g in gates:
            leaf = "sttl_sense" if g == c73.I1_RESET else "sttl_sense_i2"
            swap[INST[g]] = (leaf + "_held", leaf, hold_latch)
            pins[(INST[g], "HOLD")] = "HOLD"

    def sources(plan, vdd):
        points = [(0.0, 0.0)]
        for k in range(1, plan.cycles):
            if k % 2 == parity:
                t0, t1 = plan.start_s(k) + 0.5e-9, plan.end_s(k)
                points += [(t0, 0.0), (t0 + 1e-11, 1.0), (t1, 1.0), (t1 + 1e-11, 0.0)]
        points.append((plan.stop_s + 1e-9, 0.0))
        return [f"vhold hold 0 pwl({' '.join(f'{t:.9g} {v:g}' for t, v in points)})"]

    label = "_".join(g.replace("+", "p") for g in gates)
    return Variant(f"held_{label}_{'odd' if parity else 'even'}",
                   f"latches of {', '.join(gates)} held (SA and SB switched to VSS) in the "
                   f"{'odd' if parity else 'even'} cycles", swap=swap, pins=pins,
                   ports=("HOLD",), sources=sources)


def isolating_variants() -> list:
    return ([held_latches(GATES, 1), held_latches(GATES, 0), held_latches(("y1", "y0"), 1),
             held_latches(("y1", "y0"), 0), ideal_q()]
            + [one_pair_on_i1(g) for g in ("2+", "6+")]
            + [ideal_q(one_pair_on_i1(g)) for g in ("y1", "y0")])


# --- the fixes ---------------------------------------------------------------------------

def compose(*edits):
    def apply(x):
        for e in edits:
            x = e(x)
        return x
    return apply


def merge(name: str, what: str, *parts: Variant, **more) -> Variant:
    """One variant doing every edit of PARTS (networks edits in order, pins, leaf edits
    composed per leaf)."""
    nets = [p.networks for p in parts if p.networks]
    leaves = {}
    for p in parts:
        for leaf, e in p.leaves.items():
            leaves[leaf] = compose(leaves[leaf], e) if leaf in leaves else e
    pins = {k: v for p in parts for k, v in p.pins.items()}
    changes = "; ".join(p.leaf_change for p in parts if p.leaf_change)
    merged = dict(swap={}, i1_of={}, es_of={})
    for p in parts:
        for key in merged:
            merged[key].update(getattr(p, key))
    return Variant(name, what, networks=compose(*nets) if nets else None, pins=pins,
                   leaves=leaves, body=sum((p.body for p in parts), ()),
                   leaf_change=changes, **merged, **more)


def dummies(fingers: int) -> Variant:
    """Every sense amplifier gets FINGERS devices of its pair's size on each of the four other
    gates' I2 nodes, source and drain on its own common source cs, so that each I2 carries a
    device in every sense amplifier as I1 does (design review S1's remedy); the I2 networks
    lose their MIM ballast (the devices stand in for it)."""
    i2s = [c73.I2_NET[g] for g in GATES]

    def leaf(text):
        text = re.sub(r"^(\.subckt .*)$", r"\1 D1 D2 D3 D4", text, flags=re.M)
        lines = "\n".join(f"XMD{j}_{f} cs D{j} cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1"
                          for j in range(1, 5) for f in range(1, fingers + 1))
        return re.sub(r"^(\.ends \S+)$", lines + "\n\\1", text, flags=re.M)

    pins = {}
    for g in GATES:
        others = [x for x in i2s if x != c73.I2_NET[g]]
        for j, net in enumerate(others, 1):
            pins[(INST[g], f"D{j}")] = net
    return Variant(f"dummies{fingers}", f"{fingers} dummy fingers (0.75 um / 0.5 um) on each "
                   "foreign I2 in every sense amplifier, S and D on its cs; no I2 ballast",
                   networks=add_units({c73.I2_NET[g]: {"VSS": -c73.BALLAST_UNITS[g]}
                                       for g in GATES}),
                   pins=pins, leaves={s: leaf for s in SENSE},
                   leaf_change=f"sttl_sense and sttl_sense_i2: 4 x {fingers} new devices and "
                               "four new pins")


def pair(what: str, **params) -> Variant:
    """The input pair M10, M11 resized (PARAMS of leaf_sizes)."""
    label = "_".join(f"{k}{v}" for k, v in params.items()).replace(".", "").replace("u", "")
    edit = compose(leaf_sizes("XM10", **dict(params)), leaf_sizes("XM11", **dict(params)))
    return Variant(f"pair_{label}", what, leaves={s: edit for s in SENSE},
                   leaf_change=f"sttl_sense and sttl_sense_i2: the pair M10, M11 {what}")


def ballast_v(units: float) -> Variant:
    return Variant(f"ballast{units:g}", f"{units:g} units of ballast on every I2 (as drawn "
                   f"{c73.BALLAST_UNITS['2+']:g})", networks=ballast(units))


def late_latch_l1() -> Variant:
    """Layer 1's latches released after their tails have turned on: their E pin on ESL, ESE
    delayed by the ES chain of an added sttl_phase instance (xesl); the tails stay on ESB."""
    return Variant("latelatch", "layer 1's latch enable (E pin) on ESL, ESE through an added "
                   "sttl_phase (its ES output); tails on ESB as drawn; margins from ESL",
                   pins={(INST[g], "E"): "ESL" for g in LAYER1},
                   body=("xesl ESE RB_L R_L ESL VDD VSS sttl_phase",),
                   es_of={g: "ESL" for g in LAYER1})


def late_latch_l2() -> Variant:
    """Layer 2's latches released after their tails have turned on: their E pin on ENL, EN
    delayed by the ES chain of an added sttl_phase instance (xenl); the tails stay on ENB."""
    return Variant("latelatch2", "layer 2's latch enable (E pin) on ENL, EN through an added "
                   "sttl_phase (its ES output); tails on ENB as drawn; margins from ENL",
                   pins={(INST[g], "E"): "ENL" for g in ("y1", "y0")},
                   body=("xenl EN RB_M R_M ENL VDD VSS sttl_phase",),
                   es_of={g: "ENL" for g in ("y1", "y0")})


def l2_tails_at_ese() -> Variant:
    return Variant("l2tails_ese", "layer 2's tails on ESB (with layer 1's); its latches on EN "
                   "as drawn", pins={(INST[g], "EB"): "ESB" for g in ("y1", "y0")})


def trims(name: str, what: str, units: dict) -> Variant:
    """Units moved on I2 nets: {gate: {plate: units}}; the same number leave VSS."""
    edits = {}
    for g, plates in units.items():
        node = c73.I2_NET[g]
        edits[node] = dict(plates)
        edits[node]["VSS"] = edits[node].get("VSS", 0.0) - sum(plates.values())
    return Variant(name, what, networks=add_units(edits))


def tails_on(name: str, what: str, nets: dict) -> Variant:
    """Each gate's tail (EB pin) on NETS[gate] instead of its sense enable's inverse."""
    return Variant(name, what, pins={(INST[g], "EB"): net for g, net in nets.items()})


def split_i1(name: str, what: str, groups: dict, ballast_units: dict) -> Variant:
    """Input networks of their own: GROUPS maps an I1 net to the gates whose M10 it drives
    (each a copy of I1's seven units on P0..P6; each group's first gate resets it, a
    sttl_sense); BALLAST_UNITS gives each gate's I2 ballast on VSS."""
    pins, swap, i1_of, adds = {}, {}, {}, {}
    for net, gates in groups.items():
        for j, g in enumerate(gates):
            if net != "I1":
                pins[(INST[g], "I1")] = net
                i1_of[g] = net
            if j == 0 and g != c73.I1_RESET:
                swap[INST[g]] = ("sttl_sense", "sttl_sense_i2", lambda t: t)
            if j > 0 and g == c73.I1_RESET:
                raise ValueError(f"{name}: {g} must come first in its group")
        if net != "I1":
            adds[net] = {f"P{k}": 1.0 for k in range(7)}
    for g, units in ballast_units.items():
        adds.setdefault(c73.I2_NET[g], {})["VSS"] = units - c73.BALLAST_UNITS[g]

    def edit(nets):
        for node, plates in adds.items():
            nets.setdefault(node, {})
            for plate, u in plates.items():
                nets[node][plate] = nets[node].get(plate, 0.0) + u
        return {k: {p: u for p, u in v.items() if u} for k, v in nets.items()}

    return Variant(name, what, networks=edit, pins=pins, swap=swap, i1_of=i1_of)


def by_layer(b1: float, b2: float, ese: dict | None = None, name: str | None = None,
             extra: tuple = (), b_l2: float = 0.0) -> Variant:
    """Layer 2 on an input network of its own (I1_L2, seven units on P0..P6, reset by y1 as a
    sttl_sense); B1 units of I2 ballast on layer 1, B2 on layer 2; ESE: {gate: units} of each
    I2's ballast moved from VSS onto ESE, so that I2 steps down as the layer-1 tails turn on."""
    ese = ese or {}
    label = name or (f"bylayer_{b1:g}_{b2:g}"
                     + "".join(f"_e{g.replace('+', 'p')}{u:g}" for g, u in ese.items()))
    what = (f"layer 2 on an input network of its own; I2 ballast {b1:g} units on layer 1, "
            f"{b2:g} on layer 2" + ("; ballast onto ESE: " + ", ".join(
                f"{g} {u:g}" for g, u in ese.items()) if ese else ""))
    v = split_i1(label, what, {"I1": ("2+", "4+", "6+"), "I1_L2": ("y1", "y0")},
                 {"2+": b1, "4+": b1, "6+": b1, "y1": b2, "y0": b2})
    parts = [v] + [trims("ese", "", {g: {"ESE": u}}) for g, u in ese.items()] + list(extra)
    if b_l2:
        parts.append(Variant("", "", networks=add_units({"I1_L2": {"VSS": b_l2}})))
        what += f"; {b_l2:g} units of ballast on I1_L2"
    return merge(label, what, *parts)


# Network trims, in units moved onto (+) or off (-) a plate, the same number off or onto VSS
# so that every node keeps its capacitance: chosen from the I1 - I2 tables of the latched-late
# copies at slow (TRIM_D) and at slow and typ (TRIM_E).
TRIM_D = {"2+": {"R": -0.5}, "6+": {"R": 0.5}, "y1": {"R": 1.0, "Q_G4": -0.5},
          "y0": {"R": 1.5, "Q_G2": -0.5, "Q_G4": -0.5, "Q_G6": -0.5}}
TRIM_E = {"2+": {"R": -0.5}, "6+": {"R": 0.5}, "y1": {"R": 1.5, "Q_G4": -1.0},
          "y0": {"R": 1.5, "Q_G2": -0.5, "Q_G4": -0.5, "Q_G6": -0.5}}

TRIM_F = {"2+": {"R": 0.5}, "4+": {"R": 1.0}, "6+": {"R": 1.0}, "y1": {"R": 0.5},
          "y0": {"R": 0.5}}


def candidate_fixes() -> list:
    """One change each."""
    return [
        ballast_v(7.5), ballast_v(8.0),
        dummies(8), dummies(5),
        merge("pair_l025_b4", "pair l = 0.25 um (half the gate area); ballast 4 units",
              pair("l = 0.25 um", l="0.25u"), ballast_v(4.0)),
        merge("pair_4f_b4", "pair of 4 fingers (half the gate area); ballast 4 units",
              pair("of 4 fingers", fingers=4), ballast_v(4.0)),
        Variant("tail_l1.2", "tail M12 l = 1.2 um (as drawn 0.6 um)",
                leaves={s: leaf_sizes("XM12", l="1.2u") for s in SENSE},
                leaf_change="sttl_sense and sttl_sense_i2: M12 l = 1.2 um"),
        Variant("precharge4", "precharge 4 ns (as drawn 3 ns), the same evaluation time",
                precharge_ns=4.0),
        late_latch_l1(), late_latch_l2(), l2_tails_at_ese(),
        tails_on("tails_vdd", "every tail always on (EB on VDD)", {g: "VDD" for g in GATES}),
        tails_on("tails_rb", "every tail on from the reset's opening (EB on RB)",
                 {g: "RB" for g in GATES}),
        merge("ese_4p05_6p1", "ballast moved onto ESE: 4+ 0.5 unit, 6+ 1 unit (I2 steps down "
              "as the layer-1 tails turn on)",
              trims("", "", {"4+": {"ESE": 0.5}, "6+": {"ESE": 1.0}})),
        by_layer(4.0, 2.0, name="bylayer"),
        split_i1("unshared", "an input network of its own for every gate (5 x 7 units), each "
                 "reset by its gate (sttl_sense); no I2 ballast",
                 {"I1": ("2+",), "I1_G4": ("4+",), "I1_G6": ("6+",), "I1_Y1": ("y1",),
                  "I1_Y0": ("y0",)}, {g: 0.0 for g in GATES}),
    ]


def explore() -> list:
    """Combinations: latches released after the tails, with network trims."""
    late, late2 = late_latch_l1(), late_latch_l2()
    tail = next(v for v in candidate_fixes() if v.name == "tail_l1.2")
    trim_d = ("R trims 2+ -0.5, 6+ +0.5, y1 +1, y0 +1.5; y1's Q_G4 4 -> 3.5, y0's Q weights "
              "2 -> 1.5")
    return [
        merge("latelatch_tail12", "latelatch and tail_l1.2", late, tail),
        merge("late_bylayer_trimA", "latelatch, bylayer; R trims 4+ +0.5, 6+ +1, y1 +0.5, "
              "y0 +0.5", late, by_layer(4.0, 2.0),
              trims("", "", {"4+": {"R": 0.5}, "6+": {"R": 1.0}, "y1": {"R": 0.5},
                             "y0": {"R": 0.5}})),
        merge("late12_bylayer_trimA", "latelatch, latelatch2, bylayer; R trims 4+ +0.5, "
              "6+ +1, y1 +0.5, y0 +0.5", late, late2, by_layer(4.0, 2.0),
              trims("", "", {"4+": {"R": 0.5}, "6+": {"R": 1.0}, "y1": {"R": 0.5},
                             "y0": {"R": 0.5}})),
        merge("late12_bylayer_trimF", "latelatch, latelatch2, bylayer; R trims 2+ +0.5, 4+ +1, "
              "6+ +1, y1 +0.5, y0 +0.5; 6+'s ballast -1 unit", late, late2, by_layer(4.0, 2.0),
              trims("", "", TRIM_F),
              Variant("", "", networks=add_units({"I2_G6": {"VSS": -1.0}}))),
        merge("late12_bylayer3_trimF", "latelatch, latelatch2, bylayer with 3 units of ballast "
              "on I1_L2 and 5 on layer 2's I2; R trims 2+ +0.5, 4+ +1, 6+ +1, y1 +0.5, y0 +0.5; "
              "6+'s ballast -1 unit", late, late2, by_layer(4.0, 5.0, b_l2=3.0),
              trims("", "", TRIM_F),
              Variant("", "", networks=add_units({"I2_G6": {"VSS": -1.0}}))),
        merge("late_trimD", "latelatch; " + trim_d, late, trims("", "", TRIM_D)),
        merge("late12_trimD", "latelatch, latelatch2; " + trim_d, late, late2,
              trims("", "", TRIM_D)),
        merge("late12_trimE", "latelatch, latelatch2; R trims 2+ -0.5, 6+ +0.5, y1 +1.5, "
              "y0 +1.5; y1's Q_G4 4 -> 3, y0's Q weights 2 -> 1.5; 6+'s ballast -1 unit",
              late, late2, trims("", "", TRIM_E),
              Variant("", "", networks=add_units({"I2_G6": {"VSS": -1.0}}))),
    ]


# --- tables ------------------------------------------------------------------------------

def budget_table(base: Run, held_all: Run, held_l2: Run, gate: str, vector: int,
                 unit_mv: float) -> list:
    rows, t, f = budget(base, held_all, held_l2, gate, vector, unit_mv)
    s = f["sign"]
    side = "true" if s > 0 else "false"
    lines = [f"#### {gate} at {sv.bits(vector)} (v = {sv.popcount(vector)}, {side})", "",
             f"Windows from E falling (ns): reset open {1e9 * (t['A'] - t['E']):.2f}, plates "
             f"settled {1e9 * (t['P'] - t['E']):.2f}, ESE 90 % {1e9 * (t['S1'] - t['E']):.2f}"
             + (f", EN 90 % {1e9 * (t['S2'] - t['E']):.2f}" if gate not in LAYER1 else "")
             + f", |SA - SB| = VDD/2 {1e9 * (t['res'] - t['E']):.2f}.", "",
             "| cause | I1 (mV) | I2 (mV) | I1 - I2 (mV) | ideal (mV) | toward the right side "
             "(mV) |", "|---|---|---|---|---|---|"]
    total = 0.0
    for r in rows:
        excess = s * (r.diff - r.ideal)
        total += r.diff
        lines.append(f"| {r.what} | {r.d_i1:+.1f} | {r.d_i2:+.1f} | {r.diff:+.1f} | "
                     f"{r.ideal:+.1f} | {excess:+.1f} |")
    ideal_total = sum(r.ideal for r in rows)
    lines.append(f"| **I1 - I2 at \\|SA - SB\\| = VDD/2** | | | **{total:+.1f}** | "
                 f"{ideal_total:+.1f} | **{s * (total - ideal_total):+.1f}** |")
    lines += ["", f"Per unit as the plates fall: I1 {f['u1']:.1f} mV, I2 {f['u2']:.1f} mV "
              f"(R fell {f['dr']:.0f} mV in the window). I1 - I2 as its sense enable falls "
              f"(90 %): {f['d_S']:+.1f} mV; the bench's margin (the least s (I1 - I2) from the "
              f"enable at VDD/2 to the resolution): {f['margin']:+.1f} mV. The held copies "
              f"differ from the as-drawn run by at most {f['diverged']:.2f} mV before their "
              "windows.", ""]
    return lines


def mim_ff(corner: str, header: str, out: Path) -> dict:
    """The unit and the half MIM of the networks (cap_cmim, top plate held at 0 V) in fF at
    CORNER: the charge its held plate takes as the other ramps 0 -> VDD, over VDD."""
    vdd = VDD[corner]
    folder = out / f"{corner}_mim"
    side = half_side(DEFAULT_UNIT)
    deck_text = "\n".join([
        "* the unit and the half MIM's capacitance", f".include {header}",
        f"XCU tu b cap_cmim w={DEFAULT_UNIT:g}u l={DEFAULT_UNIT:g}u",
        f"XCH th b cap_cmim w={side:g}u l={side:g}u",
        "vtu tu 0 0", "vth th 0 0", f"vb b 0 pwl(0 0 10p 0 60p {vdd:g} 1n {vdd:g})",
        ".control", "set num_threads=1", "tran 1p 1n 0 1p",
        "meas tran qu integ i(vtu) from=0 to=1n", "meas tran qh integ i(vth) from=0 to=1n",
        f'echo "mim unit_ff $&qu"', f'echo "mim half_ff $&qh"', 'echo "mim points 1"',
        'echo "mim end 1"', ".endc", ".end"]) + "\n"
    values = run_ngspice(folder, "mim.sp", deck_text, os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "mim", ["unit_ff", "half_ff", "points"], 10)
    return {k: abs(values[k]) / vdd * 1e15 for k in ("unit_ff", "half_ff")}


def levels_table(base: Run) -> list:
    """Each summing node's level at the end of every precharge, mV over VDD, and I1's highest
    level in that precharge (the plates rising push it over VDD)."""
    vdd = VDD[base.corner]
    nodes = ["I1"] + [c73.I2_NET[g] for g in GATES]
    lines = ["| vector (v) | I1's peak in the precharge | " + " | ".join(nodes) + " |",
             "|---" * (len(nodes) + 2) + "|"]
    w = base.waves
    for k, vec in enumerate(base.plan.vectors, 1):
        ts, te = base.plan.start_s(k), base.plan.evaluate_s(k)
        i0, i1 = np.searchsorted(w["time"], ts), np.searchsorted(w["time"], te)
        peak = (float(np.max(w[n("I1")][i0:i1])) - vdd) * 1e3
        lines.append(f"| {sv.bits(vec)} ({sv.popcount(vec)}) | {peak:+.1f} | " + " | ".join(
            f"{(at(w, n(x), te) - vdd) * 1e3:+.1f}" for x in nodes) + " |")
    return lines


def creep_table(base: Run, vector: int) -> list:
    """I1 over VDD and each pair's common source through the last 2 ns of VECTOR's precharge:
    with the tails off, the cs nodes charge up through the pairs and couple into I1."""
    vdd = VDD[base.corner]
    k = 1 + base.plan.vectors.index(vector)
    lines = ["| before E falls (ns) | I1 - VDD (mV) | " + " | ".join(
        f"{c73.I2_NET[g]} - VDD (mV)" for g in ("2+", "y0")) + " | " + " | ".join(
        f"cs of {g} (V)" for g in GATES) + " |", "|---" * (len(GATES) + 4) + "|"]
    for dt in (2.0, 1.5, 1.0, 0.5, 0.0):
        t = base.plan.evaluate_s(k) - dt * 1e-9
        lines.append(f"| {dt:.1f} | {(at(base.waves, n('I1'), t) - vdd) * 1e3:+.1f} | "
                     + " | ".join(f"{(at(base.waves, n(c73.I2_NET[g]), t) - vdd) * 1e3:+.1f}"
                                  for g in ("2+", "y0")) + " | "
                     + " | ".join(f"{at(base.waves, n(INST[g] + '.cs'), t):.3f}" for g in GATES)
                     + " |")
    return lines


def unit_table(base: Run, held_all: Run, cu_ff: float) -> list:
    """Each node's step for one unit whose plate falls the full VDD, as R and the plates fall
    (tails off) and, on layer 2's I2, as the Q plates fall; the node capacitance it implies."""
    vdd = VDD[base.corner]
    lines = ["| node | plates | step a unit (mV) | least .. greatest (mV) | C = Cu VDD / step "
             "(fF) | in units of Cu |", "|---|---|---|---|---|---|"]
    nets = c73.networks()

    def row(node, plates, steps):
        if not steps:
            return
        mean = sum(steps) / len(steps)
        c = cu_ff * vdd * 1e3 / mean
        lines.append(f"| {node} | {plates} | {mean:.1f} | {min(steps):.1f} .. {max(steps):.1f} |"
                     f" {c:.1f} | {c / cu_ff:.2f} |")

    steps = []
    for vec in base.plan.vectors:
        t = instants(base, "2+", vec)
        fall = plates_falling(vec)
        if not fall:
            continue
        dp = sum(at(base.waves, n(p), t["A"]) - at(base.waves, n(p), t["P"]) for p in fall)
        steps.append((at(base.waves, n("I1"), t["A"]) - at(base.waves, n("I1"), t["P"]))
                     / dp * vdd * 1e3)
    row("I1", "X (inputs at 0)", steps)
    for g in GATES:
        node = c73.I2_NET[g]
        units = nets[node].get("R", 0.0)
        steps = []
        for vec in base.plan.vectors:
            t = instants(base, "2+", vec)
            dr = at(base.waves, n("R"), t["A"]) - at(base.waves, n("R"), t["P"])
            steps.append((at(base.waves, n(node), t["A"]) - at(base.waves, n(node), t["P"]))
                         / (units * dr) * vdd * 1e3)
        row(node, f"R ({units:g} units)", steps)
    for g in ("y1", "y0"):
        node = c73.I2_NET[g]
        gate = next(x for x in c73.COUNTER.gates if x.name == g)
        steps = []
        for k, vec in enumerate(base.plan.vectors, 1):
            t = instants(base, g, vec)
            held = held_for(held_all, k)
            fallen = sum(wt for src, wt in gate.negative
                         if at(base.waves, n(c73.Q_NET[src]), t["S2"]) < 0.5 * vdd)
            if not fallen:
                continue
            real = at(base.waves, n(node), t["S1"]) - at(base.waves, n(node), t["S2"])
            still = at(held.waves, n(node), t["S1"]) - at(held.waves, n(node), t["S2"])
            steps.append((real - still) / fallen * 1e3)
        row(node, "Q of layer 1 (the units that fell)", steps)
    return lines


def tails_table(base: Run, held_all: Run, held_l2: Run) -> list:
    """The tails' steps with every latch held: I1 and each I2 in the first TAIL_NS after ESE
    (layer 1) and after EN (layer 2), with the common source's fall of each pair."""
    vdd = VDD[base.corner]
    lines = ["| vector (v) | layer-1 true | I1 at ESE | " + " | ".join(
        f"{c73.I2_NET[g]} (its cs)" for g in LAYER1) + " | I1 at EN | "
        + " | ".join(f"{c73.I2_NET[g]} (its cs)" for g in ("y1", "y0")) + " |",
        "|---" * 9 + "|"]
    for k, vec in enumerate(base.plan.vectors, 1):
        truth = c73.COUNTER.decide(tuple((vec >> i) & 1 for i in range(7)))
        t = instants(base, "y1", vec)
        a, b = t["S1"], t["S1"] + TAIL_NS * 1e-9
        w = held_for(held_all, k).waves
        cells = [f"{(at(w, n('I1'), b) - at(w, n('I1'), a)) * 1e3:+.1f}"]
        cells += [f"{(at(w, n(c73.I2_NET[g]), b) - at(w, n(c73.I2_NET[g]), a)) * 1e3:+.1f} "
                  f"({(at(w, n(INST[g] + '.cs'), b) - at(w, n(INST[g] + '.cs'), a)) * 1e3:+.0f})"
                  for g in LAYER1]
        a, b = t["S2"], t["S2"] + TAIL_NS * 1e-9
        w = held_for(held_l2, k).waves
        cells.append(f"{(at(w, n('I1'), b) - at(w, n('I1'), a)) * 1e3:+.1f}")
        cells += [f"{(at(w, n(c73.I2_NET[g]), b) - at(w, n(c73.I2_NET[g]), a)) * 1e3:+.1f} "
                  f"({(at(w, n(INST[g] + '.cs'), b) - at(w, n(INST[g] + '.cs'), a)) * 1e3:+.0f})"
                  for g in ("y1", "y0")]
        ntrue = "".join(g[0] for g in LAYER1 if truth[g]) or "-"
        lines.append(f"| {sv.bits(vec)} ({sv.popcount(vec)}) | {ntrue} | " + " | ".join(cells)
                     + " |")
    return lines


def isolation_table(runs: dict, cases) -> list:
    names = list(runs)
    lines = ["| case | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for gate, vector in cases:
        cells = []
        for name in names:
            r = runs[name]
            try:
                cells.append(f"{r.margin(gate, vector):+.1f}")
            except (StopIteration, KeyError):
                cells.append("")
        lines.append(f"| {gate} at {sv.bits(vector)} (v = {sv.popcount(vector)}) | "
                     + " | ".join(cells) + " |")
    return lines


def mim_units(variant: Variant) -> float:
    """The MIM units of every network of VARIANT (a half MIM counts as half a unit)."""
    nets = {n: dict(p) for n, p in c73.networks().items()}
    if variant.networks:
        nets = variant.networks(nets)
    return sum(sum(p.values()) for p in nets.values())


def summary_line(run: Run) -> str:
    wrong = {g: run.wrong(g) for g in GATES}
    return (f"| {run.variant.name} | {mim_units(run.variant):g} | {run.unit_mv:.1f} | "
            f"{len(run.wrongs)} | "
            + " | ".join(f"{wrong[g]} / {run.least(g):+.1f}" for g in GATES) + " |")


SUMMARY_HEAD = ["| variant | MIM units | U (mV) | wrong output bits | "
                + " | ".join(f"{g}: wrong / least (mV)" for g in GATES) + " |",
                "|---" * (len(GATES) + 4) + "|"]


# --- commands ----------------------------------------------------------------------------

def cmd_budget(args) -> int:
    out = Path(args.out)
    header = args.headers[args.corner]
    iso = isolating_variants()
    pre4 = next(v for v in candidate_fixes() if v.name == "precharge4")
    runs = simulate_all([(v, args.corner, SHORT, True) for v in [AS_DRAWN] + iso]
                        + [(pre4, args.corner, SHORT, False)], args.headers, out)
    runs, pre4_run = runs[:-1], runs[-1]
    base, held_all, held_l2 = runs[0], runs[1:3], runs[3:5]
    mim = mim_ff(args.corner, header, out)
    unit = base.unit_mv
    print(f"## Budget at {args.corner} (as drawn, the short list of {len(SHORT)} vectors, "
          f"U = {unit:.1f} mV, ideal half unit {unit / 2:.1f} mV)\n")
    for gate, vector in CASES:
        print("\n".join(budget_table(base, held_all, held_l2, gate, vector, unit)))
    print("### Levels at the end of the precharge (mV over VDD)\n")
    print("\n".join(levels_table(base)))
    print(f"\nThe same with a 4 ns precharge (copy {pre4.name}):\n")
    print("\n".join(levels_table(pre4_run)))
    print(f"\nThrough the end of the precharge of {sv.bits(CASES[0][1])} (as drawn):\n")
    print("\n".join(creep_table(base, CASES[0][1])))
    print(f"\n### Each node's step a unit (cap_cmim unit {mim['unit_ff']:.3f} fF, half "
          f"{mim['half_ff']:.3f} fF at {args.corner})\n")
    print("\n".join(unit_table(base, held_all, mim["unit_ff"])))
    print(f"\n### The tails' steps, latches held (mV in the first {TAIL_NS:g} ns; cs: the "
          "pair's common source)\n")
    print("\n".join(tails_table(base, held_all, held_l2)))
    # the held copies never decide in their held cycles: their margins say nothing
    judged = [r for r in runs if not r.variant.name.startswith("held_")]
    print("\n### The isolating copies: each case's margin (mV, the bench's)\n")
    print("\n".join(isolation_table({r.variant.name: r for r in judged}, CASES)))
    print("\n" + "\n".join(f"- {r.variant.name}: {r.variant.what}" for r in runs))
    print("\n### Every gate on the short list\n")
    print("\n".join(SUMMARY_HEAD + [summary_line(r) for r in judged]))
    print(f"\n# {len(runs)} runs, {sum(r.seconds for r in runs):.0f} s")
    return 0


def d_table(run: Run) -> list:
    """I1 - I2 of every gate at every vector as its enable falls through VDD/2 and as
    |SA - SB| reaches VDD/2 (mV), and the expected side; then each gate's latest resolution
    after E falls and its I1 at the enable at the lowest vector."""
    vdd = VDD[run.corner]
    lines = ["| vector (v) | " + " | ".join(f"{g}: enable / resolved" for g in GATES) + " |",
             "|---" * (len(GATES) + 1) + "|"]
    latest = {g: 0.0 for g in GATES}
    for k, vec in enumerate(run.plan.vectors, 1):
        truth = c73.COUNTER.decide(tuple((vec >> i) & 1 for i in range(7)))
        cells = []
        for g in GATES:
            t = instants(run, g, vec)
            enable = n(run.variant.es(g))
            te = crossing(run.waves, enable, t["A"], t["end"], 0.5 * vdd, rising=False)
            t_res = crossing({"time": run.waves["time"],
                              "split": np.abs(run.waves[n(INST[g] + ".SA")]
                                              - run.waves[n(INST[g] + ".SB")])},
                             "split", te, t["end"], 0.5 * vdd, rising=True)
            latest[g] = max(latest[g], t_res - t["E"])
            d = [(at(run.waves, n(run.variant.i1(g)), x) - at(run.waves, n(c73.I2_NET[g]), x))
                 * 1e3 for x in (te, t_res)]
            cells.append(f"{'+' if truth[g] else '-'} {d[0]:+.0f} / {d[1]:+.0f}")
        lines.append(f"| {sv.bits(vec)} ({sv.popcount(vec)}) | " + " | ".join(cells) + " |")
    low = min(run.plan.vectors, key=sv.popcount)
    cm = {g: next(x.cm_v for x in run.verdicts[cv.LABELS[g]] if x.vector == low) for g in GATES}
    lines += ["", "Latest |SA - SB| = VDD/2 after E falls (ns): " + ", ".join(
        f"{g} {latest[g] * 1e9:.2f}" for g in GATES) + f"; (I1 + I2) / 2 at the enable at "
        f"{sv.bits(low)} (V): " + ", ".join(f"{g} {cm[g]:.3f}" for g in GATES) + "."]
    return lines


def wrong_lines(run: Run) -> list:
    return [f"- {run.variant.name}: {g} at {x.named()}: {'; '.join(x.reasons)}"
            for g in GATES for x in run.verdicts[cv.LABELS[g]] if x.wrong]


def case_line(run: Run) -> str:
    return (f"| {run.variant.name} | " + " | ".join(f"{run.margin(g, v):+.1f}" for g, v in CASES)
            + " |")


def cmd_fixes(args) -> int:
    out = Path(args.out)
    pool = explore() if args.explore else candidate_fixes()
    variants = [AS_DRAWN] + [v for v in pool if not args.only or v.name in args.only]
    runs = simulate_all([(v, args.corner, SHORT, args.detail) for v in variants], args.headers,
                        out)
    print(f"## Candidate fixes at {args.corner}, the short list of {len(SHORT)} vectors\n")
    print("\n".join(SUMMARY_HEAD + [summary_line(r) for r in runs]))
    print("\n| variant | " + " | ".join(f"{g} at {sv.bits(v)}" for g, v in CASES) + " |")
    print("|---" * (len(CASES) + 1) + "|")
    print("\n".join(case_line(r) for r in runs))
    print("\n" + "\n".join(f"- {r.variant.name}: {r.variant.what}"
                            + (f" (leaf layout: {r.variant.leaf_change})"
                               if r.variant.leaf_change else "") for r in runs))
    wrongs = []
    for r in runs[1:]:
        each = wrong_lines(r)
        wrongs += each[:WRONG_LINES] + ([f"- {r.variant.name}: and {len(each) - WRONG_LINES} "
                                         "more"] if len(each) > WRONG_LINES else [])
    if wrongs:
        print("\nWrong verdicts of the variants:\n\n" + "\n".join(wrongs))
    if args.detail:
        for r in runs:
            print(f"\n### {r.variant.name}: I1 - I2 (mV), + and - the expected side\n")
            print("\n".join(d_table(r)))
    print(f"\n# {len(runs)} runs, {sum(r.seconds for r in runs):.0f} s")
    return 0


def cmd_full(args) -> int:
    out = Path(args.out)
    pool = {v.name: v for v in [AS_DRAWN] + candidate_fixes() + explore()}
    names = args.only or []
    if not names:
        raise SystemExit("full: name the variants with --only")
    missing = [x for x in names if x not in pool]
    if missing:
        raise SystemExit(f"no variant {', '.join(missing)}; variants: {', '.join(pool)}")
    jobs = [(pool[x], c, tuple(range(128)), False) for x in names for c in args.headers]
    runs = simulate_all(jobs, args.headers, out)
    print("## All 128 vectors\n")
    print("| corner | " + SUMMARY_HEAD[0][2:])
    print("|---" + SUMMARY_HEAD[1])
    for r in runs:
        print(f"| {r.corner} " + summary_line(r))
    for r in runs:
        print(f"\n### {r.variant.name} at {r.corner}: least margin of each class (mV)\n")
        print("| gate | " + " | ".join(f"v = {v}" for v in range(8)) + " |")
        print("|---" * 9 + "|")
        for g in GATES:
            cells = []
            for v in range(8):
                each = [x for x in r.verdicts[cv.LABELS[g]] if sv.popcount(x.vector) == v]
                least = min(each, key=lambda x: x.margin_mv)
                cells.append(f"{least.margin_mv:+.1f}" + (f" ({sum(x.wrong for x in each)} "
                                                          "wrong)" if any(x.wrong for x in each)
                                                          else ""))
            print(f"| {g} | " + " | ".join(cells) + " |")
    print(f"\n# {len(runs)} runs, {sum(r.seconds for r in runs):.0f} s")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("command", choices=("budget", "fixes", "full"))
    ap.add_argument("--corner", choices=sorted(VDD), default="slow")
    ap.add_argument("--header", required=True, action="append",
                    help="a corner's header.spice (its first line names the corner); repeat "
                         "for each corner used")
    ap.add_argument("--out", default=str(ROOT / "build" / "cnt73_bias"),
                    help="the run folders' parent")
    ap.add_argument("--only", nargs="*", help="the variants to run (the as-drawn one always)")
    ap.add_argument("--explore", action="store_true", help="the exploring set, not the "
                    "candidates")
    ap.add_argument("--detail", action="store_true", help="probe the inner nets and print "
                    "each gate's I1 - I2 at every vector")
    args = ap.parse_args(argv)
    args.headers = {}
    for h in args.header:
        path = Path(h).resolve()
        corner = path.read_text().splitlines()[0].lstrip("* ").strip()
        if corner not in VDD:
            ap.error(f"{h}: its first line names no corner of {sorted(VDD)}")
        args.headers[corner] = str(path)
    if args.command == "budget":
        return cmd_budget(args)
    if args.command == "fixes":
        return cmd_fixes(args)
    if args.command == "full":
        return cmd_full(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
