"""doc/study.md. First part: the unit U, the common mode and the half-unit margin of every gate
of the (7,3) counter at every vector class, at each corner, and the capacitor footprint budget.
Second part (ratioweight/study_gate.py): the STTL gate as drawn. Third part
(ratioweight/study_cnt73.py): cnt73 as drawn.

    python -m ratioweight.study [--signoff build/signoff/ratioweight] [--out doc/study.md]

Figures come from ratioweight/minnick.py (the gates and the capacitor table), the
capnet_coupling bench of a `signoff run` (capnet's extracted unit and node capacitance at each
corner, read from its command.log in the sign-off folder), the corners of the locked limits
file, and capnet's footprint budget (ratioweight/pcells/capnet.py) beside its drawn GDS.
A missing or garbled figure stops it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import area, minnick, study_cnt73, study_gate, tech
from .benchio import BenchError, printed_figures
from .pcells import capnet

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"
BENCH = "capnet_coupling"
M = 7

# U at the slow corner: the middle of the 60 to 80 mV that the architecture's section 6
# (review R2) allows for the deepest decision, y0 at v = 0 with I1 = VDD - 7U.
U_TARGET_SLOW_V = 0.070
SLOW = "slow"

# The weights' share of the half-unit margin: I1's network and an I2's network each shift
# their node by at most a twentieth of it, a tenth together (the spec row capnet_coupling).
WEIGHT_SHARE_EACH = 1 / 20

class StudyError(Exception):
    """A figure that the study needs and cannot read."""


def corners(limits: Path = LIMITS) -> dict[str, dict]:
    """name -> corner table of the locked limits file (vdd, temp, process)."""
    data = tomllib.loads(limits.read_text())
    found = {c["name"]: c for c in data.get("corner", [])}
    if SLOW not in found or len(found) < 2:
        raise StudyError(f"{limits}: corners {sorted(found)}; the study needs typ and {SLOW}")
    return found


def area_bar(limits: Path = LIMITS) -> float:
    """The binding cnt73_area row's bar, um2."""
    try:
        return area.limit(limits, "cnt73_area")
    except area.AreaError as err:
        raise StudyError(str(err)) from None


def bench_figures(log: Path) -> dict[str, float]:
    """The figures of one bench run's log (benchio.printed_figures); a missing one stops."""
    if not log.is_file():
        raise StudyError(f"{log}: missing; run `signoff run signoff/ratioweight.toml` first")
    try:
        figures = printed_figures(log.read_text())
    except BenchError as err:
        raise StudyError(f"{log}: {err}") from None
    for name in ("unit_ff", "node_ff", "sum_error_units", "plate_error_pct"):
        if name not in figures or not math.isfinite(figures[name]):
            raise StudyError(f"{log}: no figure {name}")
    plates = [k for k in figures if re.fullmatch(r"P\d+_ff", k)]
    if len(plates) != M:
        raise StudyError(f"{log}: {len(plates)} plate couplings, expected {M}")
    if figures["unit_ff"] <= 0:
        raise StudyError(f"{log}: unit_ff {figures['unit_ff']} is not positive")
    return figures


def capnet_figures(signoff_dir: Path, names) -> dict[str, dict[str, float]]:
    """corner -> figures of the capnet_coupling bench in a sign-off folder."""
    return {c: bench_figures(signoff_dir / "spec" / BENCH / c / "command.log") for c in names}


def sizing(figs: dict[str, dict[str, float]], corner_table: dict[str, dict]) -> dict[str, dict]:
    """Per corner: Cu, T's wiring beyond its couplings, the node capacitance and U.

    The ballast B (fF) is chosen at the slow corner for U_TARGET_SLOW_V and held in fF at the
    other corners (a fixed capacitance); every summing node carries 7 Cu + wiring + B."""
    slow = figs[SLOW]
    wiring = {c: f["node_ff"] - sum(v for k, v in f.items() if re.fullmatch(r"P\d+_ff", k))
              for c, f in figs.items()}
    node_slow = corner_table[SLOW]["vdd"] * slow["unit_ff"] / U_TARGET_SLOW_V
    ballast = node_slow - M * slow["unit_ff"] - wiring[SLOW]
    if ballast < 0:
        raise StudyError(f"the seven inputs and wiring ({M * slow['unit_ff'] + wiring[SLOW]:.2f} fF) "
                         f"already exceed the node {node_slow:.2f} fF that U = {U_TARGET_SLOW_V} V needs")
    out = {}
    for name, f in figs.items():
        node = M * f["unit_ff"] + wiring[name] + ballast
        vdd = corner_table[name]["vdd"]
        out[name] = {"vdd": vdd, "cu": f["unit_ff"], "wiring": wiring[name], "ballast": ballast,
                     "node": node, "u": vdd * f["unit_ff"] / node}
    return out


def level_records(size: dict) -> list[dict]:
    """minnick.margins at one corner: the table at the measured unit, the ballast, and T's
    wiring on every node (C(I2) trimmed to C(I1), review S2)."""
    c = minnick.counter(M)
    table = minnick.capacitor_table(c, unit_ff=size["cu"], ballast_ff=size["ballast"])
    nodes = {cap.node for cap in table}
    return minnick.margins(c, table, size["vdd"], parasitic_ff={n: size["wiring"] for n in nodes})


def counter_networks(unit_ff: float, ballast_ff: float, with_ballast: bool) -> dict[str, tuple]:
    """node -> capnet weights of the (7,3) counter's networks, in units: without ballast the
    trims are gate capacitance (16 MIMs); with it every trim and the ballast are MIM plates,
    rounded up to a half unit."""
    c = minnick.counter(M)
    table = minnick.capacitor_table(c, unit_ff=unit_ff, ballast_ff=ballast_ff)
    nets: dict[str, list] = {}
    for cap in table:
        if cap.plate == "VSS":
            if not with_ballast:
                continue
            units = math.ceil(cap.units * 2 - 1e-9) / 2
        else:
            units = cap.units
        nets.setdefault(cap.node, []).append(units)
    return {node: tuple(w for w in ws if w > 0) for node, ws in nets.items()}


def drawn_capnet(gds: Path) -> tuple[float, float]:
    """(width, height) of capnet's drawn GDS: the box of every layer, as sign-off's area."""
    import klayout.db as db

    if not gds.is_file():
        raise StudyError(f"{gds}: missing; run `make cells` first")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("capnet")
    if cell is None:
        raise StudyError(f"{gds}: no cell capnet")
    box = cell.dbbox()
    return round(box.width(), 3), round(box.height(), 3)


def commit() -> str:
    """The checkout's commit, with "+ changes" when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise StudyError(f"git: {exc}") from None
    return head + (" + changes" if dirty else "")


def _v(x):
    return f"{x:.4f}"


def _mv(x):
    return f"{x * 1000:+.1f}"


def render(figs, size, records, drawn, budget_shared, networks, bar, run) -> str:
    corner_names = list(size)
    c = minnick.counter(M)
    table = minnick.capacitor_table(c)
    lines = [
        "# Study of the (7,3) counter: unit, common mode, margins, capacitor footprint",
        "",
        "Generated by `python -m ratioweight.study` (ratioweight/study.py); do not edit. First",
        "part: the unit U, the common mode and the half-unit margin of every gate of the (7,3)",
        "counter at every vector class (review R2), and the capacitor footprint budget (R3).",
        "",
        f"Run: the capnet_coupling bench of `signoff run signoff/ratioweight.toml` on commit {run}",
        "(capnet extracted by sign-off, simulated at each corner of signoff/ratioweight.limits.toml);",
        "the gates and capacitor table from ratioweight/minnick.py; capnet's footprint from",
        "build/gds/capnet.gds beside ratioweight/pcells/capnet.py's budget.",
        "",
        "## 1. The counter and its capacitor table",
        "",
        "Gate k is true when I1 > I2. Every summing node starts at VDD (reset); input plates fall",
        "when their X is 0, threshold plates (R) all fall, and a negative weight's plate is the Q of",
        "a layer-1 gate, which falls only when that gate decides false. With t_k = 7 - T_k + 1/2 -",
        "sum w_kj units on R, gate k is true exactly when v > T_k - 1/2 + sum_j w_kj g_j, half a",
        "unit from every integer threshold (\"A COMPACT (M,N) PARALLEL COUNTER CIRCUIT BASED ON SELF",
        "TIMED THRESHOLD LOGIC\", section 4.1, equations (3)). The table in units of Cu; VSS plates",
        "are the trims that bring every node to 7 units (ballast beyond that is added alike):",
        "",
        "| node | gate threshold | plates (units) |",
        "|---|---|---|",
    ]
    by_node: dict[str, list] = {}
    for cap in table:
        by_node.setdefault(cap.node, []).append(f"{cap.plate} {cap.units:g}")
    for node, plates in by_node.items():
        gate = node.split(":", 1)[1] if ":" in node else None
        threshold = "shared" if gate is None else str(c.gate(gate).threshold)
        lines.append(f"| {node} | {threshold} | {', '.join(plates)} |")
    lines += [
        "",
        f"minnick.py checks every input vector of the (7,3) and (15,4) counters ({2 ** 7} and",
        f"{2 ** 15}) against the binary count, and the table by charge sharing; tests/test_minnick.py",
        "also holds the gates to the papers' equations.",
        "",
        "## 2. The unit U and the node capacitance",
        "",
        "U = VDD Cu / C(node): the step that one unit's plate gives its node. Cu is capnet's",
        "coupling per unit as extracted and simulated (capnet_coupling.unit_ff, MIM and wiring);",
        "T's wiring is its node capacitance in capnet beyond the seven couplings (node_ff less the",
        "couplings, mostly TopMetal1 to substrate). The deepest decision is y0 at v = 0, I1 = VDD -",
        f"7U against I2 = VDD - 6.5U, so U is chosen at the slow corner, {U_TARGET_SLOW_V * 1000:.0f} mV:",
        "the middle of the 60 to 80 mV of the architecture's section 6 (review R2). The ballast B is",
        "what every node needs",
        "beyond its seven units and wiring to reach that; it is held in fF at typ. Where it comes",
        "from (the sense amplifier's pair and reset switch, dummy gates of review S1, or MIM at the",
        "area of section 5) is the STTL gate's sizing; this part counts none of it yet, so every",
        "node's B here is the whole of it.",
        "",
        "| corner | VDD (V) | Cu (fF) | T wiring (fF) | ballast B (fF) | C(node) (fF) | U (mV) | half unit (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in corner_names:
        s = size[name]
        lines.append(f"| {name} | {s['vdd']:g} | {s['cu']:.4f} | {s['wiring']:.4f} | {s['ballast']:.2f} "
                     f"| {s['node']:.2f} | {s['u'] * 1000:.2f} | {s['u'] * 500:.2f} |")
    lines += [
        "",
        "## 3. Levels, common mode and margin at every vector class",
        "",
        "Each gate at each v = 0..7 (the function depends on v alone; the vector has its v lowest",
        "inputs at 1), after the plate step: I1, I2, the common mode (I1 + I2)/2 that the sense",
        "pair sees, and the signed margin I1 - I2 (positive when the gate is true; an odd number",
        "of half units). Every node carries the same capacitance (C(I2) trimmed to C(I1)).",
        "",
    ]
    for name in corner_names:
        recs = records[name]
        deepest = min(recs, key=lambda r: (r["common_mode"], r["gate"], r["v"]))
        lines += [
            f"### {name} ({size[name]['vdd']:g} V)",
            "",
            "| gate | v | true | I1 (V) | I2 (V) | common mode (V) | I1 - I2 (mV) |",
            "|---|---|---|---|---|---|---|",
        ]
        for r in recs:
            mark = " (deepest)" if r is deepest else ""
            lines.append(f"| {r['gate']} | {r['v']} | {r['expected']} | {_v(r['i1'])} | {_v(r['i2'])} "
                         f"| {_v(r['common_mode'])}{mark} | {_mv(r['signed_margin'])} |")
        lines.append("")
    lines += [
        "Least margin and lowest common mode of each gate:",
        "",
        "| gate | " + " | ".join(f"least margin {n} (mV) | lowest common mode {n} (V), at v"
                                  for n in corner_names) + " |",
        "|---|" + "---|---|" * len(corner_names),
    ]
    for g in c.gates:
        cells = []
        for name in corner_names:
            recs = [r for r in records[name] if r["gate"] == g.name]
            least = min(abs(r["signed_margin"]) for r in recs)
            low = min(recs, key=lambda r: (r["common_mode"], r["v"]))
            cells += [f"{least * 1000:.1f}", f"{low['common_mode']:.4f} at v = {low['v']}"]
        lines.append(f"| {g.name} | " + " | ".join(cells) + " |")
    slow = size[SLOW]
    share_v = WEIGHT_SHARE_EACH * slow["u"] / 2
    lines += [
        "",
        "## 4. The weights' share of the half-unit margin",
        "",
        "Every decision sees at least half a unit. That margin must hold the sense amplifier's",
        "offset (5 sigma, the STTL gate's budget), the kickback of its pair and the error of the",
        f"weights. The weights get a tenth of it: I1's network and an I2's network each shift their",
        f"node by at most {WEIGHT_SHARE_EACH:g} of the half unit ({WEIGHT_SHARE_EACH / 2:g} U) over all",
        f"input vectors, {share_v * 1000:.2f} mV at the slow corner. The figure is capnet_coupling's",
        "sum_error_units: half the sum over plates of |C_k - w_k Cu| over Cu, the largest shift any",
        "vector sees. The spec row capnet_coupling bounds it at 0.025 units at every corner.",
        "",
        "| corner | Cu (fF) | sum_error_units | in mV | largest plate error (%) | couplings P0..P6 (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for name in corner_names:
        f = figs[name]
        plates = ", ".join(f"{f[f'P{k}_ff']:.4f}" for k in range(M))
        lines.append(f"| {name} | {f['unit_ff']:.4f} | {f['sum_error_units']:.5f} "
                     f"| {f['sum_error_units'] * size[name]['u'] * 1000:.3f} | {f['plate_error_pct']:.3f} "
                     f"| {plates} |")
    unit = capnet.DEFAULT_UNIT
    shared_w, shared_h = budget_shared
    lines += [
        "",
        "## 5. Capacitor footprint budget (review R3)",
        "",
        f"capnet draws each plate as a column of unit MIMs ({unit:g} um square, {capnet.mim_ff(unit):.4f} fF by",
        f"the kit's model at typ, the least unit whose half is a drawable MIM, review T4; the half unit",
        f"{capnet.half_side(unit):g} um, {capnet.mim_ff(capnet.half_side(unit)):.4f} fF),",
        f"MIM.b {tech.RULES['MIM.b']:g} um apart, in MIM.c {tech.RULES['MIM.c']:g} um of Metal5, columns M5.e"
        f" {tech.RULES['M5.e']:g} um apart, under one TopMetal1 node (TM1.a {tech.RULES['TM1.a']:g} um). The",
        "budget is that arithmetic (capnet.footprint_budget); tests/test_capnet.py holds every",
        "drawing to it.",
        "",
        "| cell | budget (um) | drawn (um) | area (um2) |",
        "|---|---|---|---|",
        f"| capnet 1,1,1,1,1,1,1 | {shared_w:g} x {shared_h:g} | {drawn[0]:g} x {drawn[1]:g} "
        f"| {drawn[0] * drawn[1]:.2f} |",
        "",
        f"The counter's networks at this unit, each as one capnet, against the binding cnt73_area bar"
        f" of {bar:g} um2. Without ballast MIMs the trims are gate capacitance; with them every trim",
        f"and the ballast B ({slow['ballast']:.2f} fF, {slow['ballast'] / slow['cu']:.2f} units at slow) are MIM plates.",
        "",
    ]
    for label, nets in networks.items():
        total = 0.0
        units = 0.0
        devices = 0
        lines += [f"{label}:", "", "| node | weights (units) | budget (um) | area (um2) |", "|---|---|---|---|"]
        for node, weights in nets.items():
            w, h = capnet.footprint_budget(weights, unit)
            total += w * h
            units += sum(weights)
            devices += len(weights)
            lines.append(f"| {node} | {','.join(f'{x:g}' for x in weights)} | {w:g} x {h:g} | {w * h:.2f} |")
        mim_area = sum(int(x) * unit ** 2 + (x - int(x)) * 2 * capnet.half_side(unit) ** 2
                       for ws in nets.values() for x in ws)
        lines += ["", f"{devices} MIM devices after merging, {units:g} units, MIM plate area {mim_area:.2f} um2,"
                      f" footprint {total:.2f} um2: {total / bar:.2f} of the bar.", ""]
    lines += [
        "The capacitors alone exceed the bar in either form, as R3 foresaw: the binding cnt73_area",
        "row stays on signoff/pending until cnt73 is drawn and measured. The gap is the enclosure",
        "and spacing of small MIMs (MIM.b and MIM.c cost more than the MIM itself at this size),",
        "so the counter's floorplan packs plates of one net together and stacks the networks over",
        "its rows; ballast comes from gate capacitance, not MIM.",
        "",
    ]
    return "\n".join(lines)


def build(signoff_dir: Path, gds: Path, limits: Path = LIMITS, run: str | None = None,
          part2: bool = True, cnt73_gds: Path = ROOT / "build" / "gds" / "cnt73.gds") -> str:
    """doc/study.md's text; PART2 False gives the first part alone (no second or third)."""
    corner_table = corners(limits)
    figs = capnet_figures(signoff_dir, list(corner_table))
    size = sizing(figs, corner_table)
    records = {name: level_records(s) for name, s in size.items()}
    unit = capnet.DEFAULT_UNIT
    budget_shared = capnet.footprint_budget(capnet.parse_weights(capnet.DEFAULT_WEIGHTS), unit)
    slow = size[SLOW]
    networks = {
        "Trims by gate capacitance": counter_networks(slow["cu"], 0.0, with_ballast=False),
        "Trims and ballast by MIM": counter_networks(slow["cu"], slow["ballast"], with_ballast=True),
    }
    run = run if run is not None else commit()
    part1 = render(figs, size, records, drawn_capnet(gds), budget_shared, networks,
                   area_bar(limits), run)
    if not part2:
        return part1
    try:
        part2 = study_gate.build(signoff_dir, corner_table,
                                 {c: f["unit_ff"] for c, f in figs.items()}, limits, run,
                                 ROOT / "build" / "study", os.cpu_count() or 1)
        part3 = study_cnt73.build(signoff_dir, cnt73_gds, run)
    except (study_gate.GateStudyError, study_cnt73.CounterStudyError) as err:
        raise StudyError(str(err)) from None
    return part1 + "\n" + part2 + "\n" + part3


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "ratioweight"),
                        help="the sign-off run folder holding spec/capnet_coupling/CORNER/command.log")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "capnet.gds"))
    parser.add_argument("--out", default="-", help="the file to write, or - for standard output")
    parser.add_argument("--run", help="the commit the sign-off run was made on (default: the "
                                      "checkout's, with \"+ changes\" when the tree differs)")
    args = parser.parse_args(argv)
    try:
        text = build(Path(args.signoff), Path(args.gds), run=args.run)
    except (StudyError, OSError, tomllib.TOMLDecodeError, ValueError) as exc:
        print(f"study: {exc}", file=sys.stderr)
        return 1
    if args.out == "-":
        sys.stdout.write(text)
    else:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
