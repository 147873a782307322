"""doc/study.md, third part: cnt73 as drawn. Its footprint beside the capacitor budget of
design review R3 redone at T4's one unit, split into the rows, the MIMs and the ballast; and
what cnt73_vectors, capcount and kitmap73 measured in one `signoff run`.

Inputs: cnt73's GDS (sign-off's area figure is the bounding box of every layer), the floorplan
that ratioweight/pcells/cnt73.py chooses (leaves, rows, capnet columns; no routing is redrawn),
and the command.log of cnt73_vectors (typ, slow), capcount and kitmap73 in the run folder. A
missing or garbled input stops it.
"""

import re
from pathlib import Path

import klayout.db as db

from . import catalogue, counter73, tech, template
from .benchio import BenchError, printed_figures
from .pcells import capnet

GATES = ("g2", "g4", "g6", "y1", "y0")
CORNERS = ("typ", "slow")


class CounterStudyError(Exception):
    """An input of the study's third part that is missing or cannot be read."""


def bench_figures(signoff_dir: Path, bench: str, corner: str, names) -> dict:
    """NAMES from BENCH's command.log at CORNER (a bench without corners: its only folder)."""
    folder = Path(signoff_dir) / "spec" / bench
    found = sorted(folder.glob("*/command.log"))
    log = folder / corner / "command.log" if corner else (found[0] if found else folder / "command.log")
    if not log.is_file():
        raise CounterStudyError(f"{log}: missing; run `signoff run signoff/ratioweight.toml` first")
    try:
        values = printed_figures(log.read_text())
    except BenchError as err:
        raise CounterStudyError(f"{log}: {err}") from None
    missing = [n for n in names if n not in values]
    if missing:
        raise CounterStudyError(f"{log}: no {', '.join(missing)}")
    return {n: values[n] for n in names}


def bbox_area(gds: Path) -> tuple[float, float, float]:
    """(width, height, area) of the bounding box of every layer of the GDS's top cell, um."""
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise CounterStudyError(f"{gds}: nothing drawn")
    return box.width(), box.height(), box.width() * box.height()


def floorplan():
    """(sites, rows, {leaf kind: sites}, {node: (units on signals, ballast units, w, h)}, the
    fewest sites at those rows that hold the leaves alone) of the floorplan that pcells/cnt73.py
    draws at the catalogue's sites and rows."""
    from .pcells import cnt73 as pc
    from .pcells.sttl_gate import Leaf

    table = pc.leaves()
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    kinds, variants = {}, {}
    for name, (pcell, params, nets) in table.items():
        key = (pcell, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = Leaf(scratch, pcell, (pcell, params, nets))
        kinds[name] = variants[key]
    networks = counter73.networks()
    params = catalogue.CELLS["cnt73"]["params"]
    sites, rows, _, spots = pc.floorplan(kinds, table, networks, int(params["sites"]),
                                         int(params["rows"]))
    widths = [kinds[name].sites for name in table]
    leaves_only = next(s for s in range(max(widths), sites + 1) if pc._fits_rows(widths, s, rows))
    leaf_sites = {}
    for name, (pcell, params, _) in table.items():
        kind = pcell + ("" if not params else "(" + ",".join(f"{v}" for v in params.values()) + ")")
        leaf_sites[kind] = leaf_sites.get(kind, 0) + kinds[name].sites
    nets = {}
    for node, plates in networks.items():
        gate = next((g for g, n in counter73.I2_NET.items() if n == node), "I1")
        ballast = counter73.BALLAST_UNITS[gate]
        plan = pc._plan(plates, spots[node][0])
        nets[node] = (sum(plates.values()) - ballast, ballast, *plan["size"])
    return sites, rows, leaf_sites, nets, leaves_only


def render(drawn, plan, figures, run: str) -> str:
    width, height, area = drawn
    sites, rows, leaf_sites, nets, leaves_only = plan
    row_area = template.SITE_W * template.ROW_H
    outline = template.width(sites) * rows * template.ROW_H
    leaves = sum(leaf_sites.values()) * row_area
    cap_area = sum(w * h for _, _, w, h in nets.values())
    unit_area = capnet.DEFAULT_UNIT ** 2
    signal = sum(s for s, _, _, _ in nets.values())
    ballast = sum(b for _, b, _, _ in nets.values())
    kit = figures["kitmap73"]
    lines = [
        "## Part 3: cnt73 as drawn",
        "",
        f"Run: `signoff run` of {run} (cnt73_vectors, capcount, kitmap73) and the floorplan of "
        "ratioweight/pcells/cnt73.py; written by `make study` (ratioweight/study_cnt73.py).",
        "",
        "### Footprint",
        "",
        f"cnt73 is {sites} sites x {rows} rows: an outline of {template.width(sites):.2f} x "
        f"{rows * template.ROW_H:.2f} um = {outline:.1f} um2. Sign-off's cnt73.area_um2 is the "
        f"bounding box of every layer, {width:.2f} x {height:.2f} um = {area:.1f} um2, against "
        f"the binding 168.63 um2 (cnt73_area) and kitmap73's {kit['area_um2']:.1f} um2 "
        f"({kit['cells']:.0f} kit cells): {area / kit['area_um2']:.2f} times the kit's counter.",
        "",
        "| part | sites | um2 | share of the outline |",
        "|---|---|---|---|",
    ]
    for kind, s in sorted(leaf_sites.items(), key=lambda kv: -kv[1]):
        lines.append(f"| {kind} | {s} | {s * row_area:.1f} | {s * row_area / outline * 100:.0f} % |")
    lines += [f"| all leaves | {sum(leaf_sites.values())} | {leaves:.1f} | "
              f"{leaves / outline * 100:.0f} % |",
              f"| gaps and empty sites | {sites * rows - sum(leaf_sites.values())} | "
              f"{outline - leaves:.1f} | {(outline - leaves) / outline * 100:.0f} % |", ""]
    lines += [
        "The capnets lie over the rows on Metal5 and TopMetal1 (R3: the footprint is the larger "
        "of the rows and the capnets). At T4's one unit (a cap_cmim of "
        f"{capnet.DEFAULT_UNIT:g} um, its half {capnet.half_side(capnet.DEFAULT_UNIT):g} um) "
        f"the six networks hold {signal:g} units of the counter's table and {ballast:g} units "
        "of ballast on VSS:",
        "",
        "| node | table units | ballast units | capnet w x h (um) | um2 |",
        "|---|---|---|---|---|",
    ]
    for node, (s, b, w, h) in nets.items():
        lines.append(f"| {node} | {s:g} | {b:g} | {w:.2f} x {h:.2f} | {w * h:.1f} |")
    lines += [
        f"| all | {signal:g} | {ballast:g} | | {cap_area:.1f} |",
        "",
        f"The MIMs alone (top plates) are {(signal + ballast) * unit_area:.1f} um2 at a unit's "
        f"{unit_area:.4g} um2 (halves counted as half); their enclosures, spacing and the "
        f"TopMetal1 sheets bring the capnets to {cap_area:.1f} um2, "
        f"{cap_area / outline * 100:.0f} % of the outline, of which the ballast is "
        f"{ballast / (signal + ballast) * 100:.0f} %. The rows' leaves take "
        f"{leaves:.1f} um2 ({leaves / outline * 100:.0f} %), five sense amplifiers of 50 sites "
        f"each {5 * 50 * row_area:.1f} um2 of it. At {rows} rows the leaves alone fit "
        f"{leaves_only} sites; the capnets' shelves take {sites}. The five sense amplifiers "
        f"alone are {5 * 50 * row_area / 168.63:.1f} times the bar of 168.63 um2.",
        "",
        "### The counter on every vector",
        "",
        "cnt73_vectors, extracted cnt73, all 128 vectors, every Y at "
        f"{counter73.MAX_LOAD_PF * 1e3:g} fF; wrong = output bits that differ from minnick.py's "
        "count (of 384); each gate's wrong vectors and least S3 margin:",
        "",
        "| corner | wrong bits | U (mV) | " + " | ".join(f"{g} wrong / margin (mV)" for g in GATES) + " |",
        "|---|---|---|" + "---|" * len(GATES),
    ]
    for corner in CORNERS:
        f = figures["cnt73_vectors"][corner]
        cells = " | ".join(f"{f[g + '_wrong']:.0f} / {f[g + '_margin_mv']:.1f}" for g in GATES)
        lines.append(f"| {corner} | {f['wrong']:.0f} | {f['unit_mv']:.1f} | {cells} |")
    cap = figures["capcount"]
    lines += [
        "",
        f"capcount: {cap['devices']:.0f} MIM devices merged by net pair (the bar is 22, the "
        f"paper's unshared counter 39), {cap['units']:.0f} drawn cap_cmim.",
        "",
    ]
    return "\n".join(lines)


def build(signoff_dir: Path, gds: Path, run: str) -> str:
    drawn = bbox_area(gds)
    figures = {
        "cnt73_vectors": {c: bench_figures(signoff_dir, "cnt73_vectors", c,
                                           ["wrong", "unit_mv"] + [f"{g}_{k}" for g in GATES
                                                                   for k in ("wrong", "margin_mv")])
                          for c in CORNERS},
        "capcount": bench_figures(signoff_dir, "capcount", None, ["devices", "units"]),
        "kitmap73": bench_figures(signoff_dir, "kitmap73", "typ", ["area_um2", "cells"]),
    }
    return render(drawn, floorplan(), figures, run)
