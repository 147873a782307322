"""doc/study.md, second part: the STTL gate as drawn. For each of gate2p, gate4p and gate6p at
each corner: U from the first vector's step, C(I1) and C(I2) of the extracted netlist, and per
popcount class the common mode and least margin that gate_vectors measured; the sense
amplifier's input-referred offset device by device at the critical common modes
(ratioweight/offset.py) beside the half-unit margin; one hand calculation of U; and the planted
offset and input hold of layer1_cases. The counter itself is the third part's
(ratioweight/study_cnt73.py).

Inputs, all from one `signoff run` and `make study`: the command.log of gate_vectors at each
corner and of layer1_cases at slow (build/signoff/ratioweight/spec/BENCH/CORNER/), the netlists that
sign-off extracted (build/signoff/ratioweight/netlists/GATE.spice), the capnet_coupling unit,
and build/study/offset_CORNER.json. A missing or garbled input stops it.
"""

import json
import math
import re
from pathlib import Path

from . import sttl_checks
from .benchio import BenchError, printed_figures

GATES = {"gate2p": 2, "gate4p": 4, "gate6p": 6}
INPUTS = 7
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CLASS = re.compile(rf"^# (\w+): class v = (\d): least margin {NUMBER} mV at ([01]{{7}}), "
                   rf"common mode {NUMBER} V, (\d+) of (\d+) wrong$")
SIGMAS = 5                      # the margin a decision must keep, in sigma of the offset (S4)


class GateStudyError(Exception):
    """An input of the study's second part that is missing or cannot be read."""


def bench_log(signoff_dir: Path, bench: str, corner: str) -> str:
    log = Path(signoff_dir) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise GateStudyError(f"{log}: missing; run `signoff run signoff/ratioweight.toml` first")
    return log.read_text()


def classes(text: str, gate: str) -> dict[int, dict]:
    """popcount -> {margin_mv, vector, cm_v, wrong, count} of GATE's class lines."""
    found = {}
    for line in text.splitlines():
        hit = CLASS.match(line.strip())
        if hit and hit.group(1) == gate:
            v = int(hit.group(2))
            if v in found:
                raise GateStudyError(f"{gate}: class v = {v} given twice")
            found[v] = {"margin_mv": float(hit.group(3)), "vector": hit.group(4),
                        "cm_v": float(hit.group(5)), "wrong": int(hit.group(6)),
                        "count": int(hit.group(7))}
        elif line.startswith(f"# {gate}: class"):
            raise GateStudyError(f"garbled class line: {line.strip()!r}")
    if sorted(found) != list(range(INPUTS + 1)):
        raise GateStudyError(f"{gate}: classes {sorted(found)}, not 0..{INPUTS}")
    return found


def figures(text: str, names) -> dict[str, float]:
    """The named "name = number" figures of a bench log ("# " notes skipped)."""
    lines = [ln for ln in text.splitlines() if not ln.startswith(("#", " ")) and " = " in ln]
    try:
        got = printed_figures("\n".join(lines))
    except BenchError as err:
        raise GateStudyError(str(err)) from None
    missing = [n for n in names if n not in got or not math.isfinite(got[n])]
    if missing:
        raise GateStudyError(f"no figure {', '.join(missing)}")
    return {n: got[n] for n in names}


def case_figures(text: str) -> tuple[dict, list]:
    """Every figure that layer1_cases printed, and its error lines (a case that failed)."""
    lines = [ln for ln in text.splitlines() if " = " in ln and not ln.startswith("#")]
    try:
        got = printed_figures("\n".join(lines))
    except BenchError as err:
        raise GateStudyError(str(err)) from None
    return got, [ln.strip() for ln in text.splitlines() if ln.startswith("layer1_cases:")]


def offsets(path: Path) -> list[dict]:
    """The budget points of ratioweight/offset.py's JSON, each with its corner, cm_v and total_mv."""
    if not Path(path).is_file():
        raise GateStudyError(f"{path}: missing; run `make study`")
    try:
        data = json.loads(Path(path).read_text())
        for point in data:
            for key in ("corner", "cm_v", "total_mv", "devices"):
                point[key]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise GateStudyError(f"{path}: {err}") from None
    if not data:
        raise GateStudyError(f"{path}: no budget point")
    return data


def offset_at(points: list[dict], cm: float) -> dict:
    """The budget point nearest to common mode CM."""
    return min(points, key=lambda p: abs(p["cm_v"] - cm))


def critical_cms(vdd: float, unit_v: float, threshold: int) -> tuple[float, float]:
    """Common modes of the two decisions next to the threshold: v = T (I1 - I2 = +U/2) and
    v = T - 1 (-U/2)."""
    return vdd - (INPUTS + 0.25 - threshold) * unit_v, vdd - (INPUTS + 0.75 - threshold) * unit_v


def node_caps(netlist: Path, gate: str, corner: str, limits: Path, cm: float, work: Path,
              together: bool = False) -> dict:
    if not Path(netlist).is_file():
        raise GateStudyError(f"{netlist}: missing")
    try:
        return sttl_checks.node_capacitance(Path(netlist).read_text(), gate, corner, limits, cm,
                                            work, together=together)
    except (sttl_checks.CheckError, BenchError) as err:
        raise GateStudyError(f"{gate} at {corner}: {err}") from None


def device_groups(point: dict) -> dict[str, float]:
    """Root sum of squares of the shifts by part of the amplifier, mV."""
    parts = {"pair (M10, M11)": ("XM10", "XM11"), "loads (M8, M9)": ("XM8", "XM9"),
             "mirrors (M1, M2)": ("XM1", "XM2"), "latch (M3, M4)": ("XM3", "XM4")}
    out, used = {}, set()
    for label, names in parts.items():
        out[label] = math.sqrt(sum(point["devices"].get(n, {"shift_mv": 0})["shift_mv"] ** 2
                                   for n in names))
        used.update(names)
    rest = [d["shift_mv"] for n, d in point["devices"].items() if n not in used]
    out["the rest"] = math.sqrt(sum(x * x for x in rest))
    return out


def render(per_corner: dict, offsets_by_corner: dict, hand: dict, run: str,
           cases: tuple = ({}, [])) -> str:
    """The second part's text. PER_CORNER: corner -> {vdd, gates: gate -> {unit_mv, c1, c2,
    classes, wrong, margin_mv}}."""
    lines = [
        "## Part 2: the STTL gate as drawn",
        "",
        f"Generated by ratioweight/study_gate.py (`make study`) from the `signoff run` of {run}:",
        "gate_vectors at each corner on sign-off's extracted netlists, C(I1) and",
        "C(I2) simulated on those netlists (ratioweight/sttl_checks.py: the charge a small AC step",
        "on the node draws at the critical common mode, with every pair, switch and driver in",
        "place), and the sense amplifier's offset budget (ratioweight/offset.py on",
        "cells/sttl_sense.spice). Do not edit by hand.",
        "",
        "### The offset budget (review S4)",
        "",
        "Each transistor's threshold is shifted by one sigma of the kit's mismatch model",
        "(SG13G2 ngspice models, sg13g2_moslv_mismatch.lib: sigma = A / sqrt(W L), A = 3.9 mV um",
        "for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos), one device at a time, and the shift of",
        "the decision point is its input-referred offset; the total is their root sum of squares.",
        "The current-factor mismatch (the kit's factuo) is not in it.",
        "",
        "| corner | common mode (V) | pair | loads | mirrors | latch | the rest | total sigma (mV) |"
        f" {SIGMAS} sigma (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, points in offsets_by_corner.items():
        for p in sorted(points, key=lambda x: x["cm_v"]):
            g = device_groups(p)
            lines.append(f"| {corner} | {p['cm_v']:.4f} | " + " | ".join(f"{v:.2f}" for v in g.values())
                         + f" | {p['total_mv']:.2f} | {SIGMAS * p['total_mv']:.1f} |")
    lines += ["", "### Each gate at each vector class", ""]
    for corner, data in per_corner.items():
        lines += [f"At {corner} (VDD {data['vdd']:g} V):", "",
                  "| gate | U (mV) | C(I1) (fF) | C(I2) (fF) | C(I2)/C(I1) - 1 | wrong | least margin (mV) |",
                  "|---|---|---|---|---|---|---|"]
        for gate, g in data["gates"].items():
            lines.append(f"| {gate} | {g['unit_mv']:.1f} | {g['c1']:.2f} | {g['c2']:.2f} | "
                         f"{(g['c2'] / g['c1'] - 1) * 100:+.2f} % | {g['wrong']:.0f} | {g['margin_mv']:.1f} |")
        lines += ["", "| gate | v | expected | common mode (V) | least margin (mV) | offset sigma there (mV) |"
                      f" margin / sigma | wrong |", "|---|---|---|---|---|---|---|---|"]
        for gate, g in data["gates"].items():
            t = GATES[gate]
            for v, c in sorted(g["classes"].items()):
                sig = offset_at(offsets_by_corner[corner], c["cm_v"])["total_mv"] if corner in offsets_by_corner else math.nan
                lines.append(f"| {gate} | {v} | {int(v >= t)} | {c['cm_v']:.4f} | {c['margin_mv']:.1f} | "
                             f"{sig:.2f} | {c['margin_mv'] / sig:.1f} | {c['wrong']} of {c['count']} |")
        lines.append("")
    lines += [
        "### One hand calculation of U (review R2)",
        "",
        f"gate2p at {hand['corner']}: U = VDD Cu / C(I1) = {hand['vdd']:g} V x {hand['cu']:.3f} fF / "
        f"{hand['c1']:.2f} fF = {hand['u_calc']:.1f} mV, with Cu capnet_coupling's plate-to-T coupling and",
        f"C(I1) simulated at {hand['cm']:.3f} V, the middle of the first vector's step, with I1 and I2",
        "stepped together as the plates move them (the pair's channel and the I1 - I2 coupling then",
        "carry no charge; with I2 held, C(I1) reads as in the table above); gate_vectors",
        f"measured {hand['u_sim']:.1f} mV ({(hand['u_sim'] / hand['u_calc'] - 1) * 100:+.1f} %).",
        "",
        "The three gates on one shared I1 are cnt73's layer 1: part 3 gives what cnt73_vectors",
        "measured on the counter itself, and doc/s1_layer1.md the comparison that chose how its",
        "sense amplifiers switch their tails (review S1).",
    ]
    got, errors = cases
    lines += ["", "### The planted offset (S4) and the input hold (R9), at slow (layer1_cases)", ""]
    if got:
        lines += ["| figure | value |", "|---|---|"]
        lines += [f"| {k} | {v:g} |" for k, v in got.items()]
    for e in errors:
        lines.append(f"- failed: {e}")
    if "hold_ps" in got:
        lines += [""] + hold_lines(got["hold_ps"])
    lines.append("")
    return "\n".join(lines)


def hold_lines(hold_ps: float) -> list[str]:
    """The words under layer1_cases' figures on its hold (review R9), HOLD_PS its hold_ps: whose
    gate the figure is, and that it is not the gate2p block's."""
    return [
        f"The hold: on layer1_cases' gate 2+ an input that moves up to {hold_ps:.0f} ps after E falls",
        "(through VDD/2) can still change the decision, and a move after the decision changes no",
        "output until E rises. That gate 2+ is the bench's own: its leaf cells (sttl_phase, seven",
        "sttl_drv, capnet, sttl_sense, sttl_en1) wired by the bench, I1 ballasted to the shared",
        "layer-1 deck's C(I1) so that U is cnt73's, E and every input driven by ideal ramps. The",
        "figure is not the gate2p block's hold: on gate2p at slow an input that moves later than",
        f"{hold_ps:.0f} ps after E falls can still change the decision. No bench here measures gate2p's",
        "own hold, so this study gives none.",
    ]


NEAR_V = 0.030      # a budget point this near a measured common mode stands for it


def offset_points(corner: str, cms: list[float], cache: Path, workers: int) -> list[dict]:
    """Budget points (ratioweight/offset.py) within NEAR_V of every common mode of CMS, kept in
    CACHE as JSON: a point is simulated only where the cache has none that near, so that
    `make study` on a later run does not simulate again."""
    from . import offset
    cache = Path(cache)
    known = [p for p in (offsets(cache) if cache.is_file() else []) if p["corner"] == corner]
    todo = []
    for cm in sorted(cms):
        if all(abs(p["cm_v"] - cm) > NEAR_V for p in known + todo):
            todo.append({"cm_v": round(cm, 4)})
    if todo:
        budget = offset.Budget(corner)
        known += [budget.at(p["cm_v"], workers) for p in todo]
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps(sorted(known, key=lambda p: p["cm_v"]), indent=1) + "\n")
    return sorted(known, key=lambda p: p["cm_v"])


def build(signoff_dir: Path, corner_table: dict, unit_ff: dict, limits: Path, run: str,
          work: Path, workers: int) -> str:
    """The second part from a sign-off folder: corner_table maps corner -> {vdd}, unit_ff
    corner -> capnet_coupling's unit (fF)."""
    signoff_dir = Path(signoff_dir)
    per_corner, offsets_by_corner = {}, {}
    for corner, c in corner_table.items():
        text = bench_log(signoff_dir, "gate_vectors", corner)
        gates = {}
        crit = []
        for gate, t in GATES.items():
            f = figures(text, [f"{gate}_wrong", f"{gate}_margin_mv", f"{gate}_unit_mv"])
            cls = classes(text, gate)
            crit += [cls[t]["cm_v"], cls[t - 1]["cm_v"]]
            u = f[f"{gate}_unit_mv"] * 1e-3
            cm_mid = c["vdd"] - (INPUTS - t + 0.5) * u
            caps = node_caps(signoff_dir / "netlists" / f"{gate}.spice", gate, corner, limits,
                             cm_mid, Path(work) / f"caps_{gate}_{corner}")
            gates[gate] = {"unit_mv": f[f"{gate}_unit_mv"], "c1": caps["I1"], "c2": caps["I2"],
                           "classes": cls, "wrong": f[f"{gate}_wrong"],
                           "margin_mv": f[f"{gate}_margin_mv"]}
        per_corner[corner] = {"vdd": c["vdd"], "gates": gates}
        offsets_by_corner[corner] = offset_points(corner, crit, Path(work) / f"offset_{corner}.json",
                                                  workers)
    corner = "typ" if "typ" in per_corner else next(iter(per_corner))
    g = per_corner[corner]["gates"]["gate2p"]
    vdd = per_corner[corner]["vdd"]
    cm = vdd - 3.5 * g["unit_mv"] * 1e-3
    c1 = node_caps(signoff_dir / "netlists" / "gate2p.spice", "gate2p", corner, limits, cm,
                   Path(work) / "caps_hand", together=True)["I1"]
    hand = {"corner": corner, "vdd": vdd, "cu": unit_ff[corner], "c1": c1, "cm": cm,
            "u_calc": vdd * unit_ff[corner] / c1 * 1e3, "u_sim": g["unit_mv"]}
    cases = case_figures(bench_log(signoff_dir, "layer1_cases", "slow"))
    return render(per_corner, offsets_by_corner, hand, run, cases)
