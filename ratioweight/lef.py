"""LEF abstracts from a cell's GDS: SIZE from prBoundary, pins from labelled metal, antenna
areas, OBS.

A pin is a text on a metal's .text layer (Metal1.text 8/25, ...) in the top cell; its port
is every merged polygon of that metal touched by the text's point or by a .pin shape
(Metal1.pin 8/2, ...) that holds the point. The PIN PORT lists that metal so a router can
reach any of it; every other shape of every metal in tech.METALS goes under OBS. Metal is
read through the hierarchy, labels from the top cell only.

Antenna areas come from the pin's whole net, traced along the kit's LVS connections: GatPoly
and source/drain Activ through Cont to Metal1, and up the metals through Via1 ... TopVia1.
ANTENNAGATEAREA is GatPoly over Activ on the net, ANTENNADIFFAREA the Activ outside
GatPoly on the net (um2, per port layer); a signal pin gets each only where it is not
zero, supply pins get none, as in the kit's LEF. Two labels on one traced net are a short.

    python -m ratioweight.lef GDS CELL OUT [--row | --block] [--dir A0=INPUT,X=OUTPUT]
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .tech import DBU, LAYERS, METALS, VIAS
from .template import ROW_H, SITE_NAME, SITE_W

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "OUTPUT TRISTATE", "FEEDTHRU")
# Supply pins: USE by name; their DIRECTION is INOUT unless given.
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
ROW_SYMMETRY = "X Y"


class LefError(Exception):
    """A layout that cannot give a correct abstract."""


def um(value: int) -> str:
    """A length in database units (0.001 um) as um with at most 3 decimals, no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, frac = divmod(abs(int(value)), 1000)
    if frac == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{frac:03d}".rstrip("0")


def _dbu(length_um: float) -> int:
    return int(round(length_um / DBU))


def _layer(layout: db.Layout, key: str) -> int | None:
    """Layer index of tech.LAYERS[key] in the layout, or None if the layout lacks it."""
    lay, dt = LAYERS[key]
    return layout.find_layer(lay, dt)


def _region(cell: db.Cell, index: int | None) -> db.Region:
    """Merged shapes of one layer through the hierarchy below cell."""
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _labels(cell: db.Cell, index: int | None) -> list[tuple[str, db.Point]]:
    """Texts of one layer in the top cell itself (not its subcells), as (name, point)."""
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        found.append((text.string.strip(), text.trans.disp.to_p()))
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def _parts(polygons: list[db.Polygon]) -> list[tuple[str, tuple[int, ...]]]:
    """Polygons cut into convex parts: ("RECT", (x1, y1, x2, y2)) or ("POLYGON", (x, y, ...)), sorted."""
    parts = set()
    for polygon in polygons:
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if piece.is_box():
                box = piece.bbox()
                parts.add(("RECT", (box.left, box.bottom, box.right, box.top)))
            else:
                points = [(p.x, p.y) for p in piece.each_point()]
                start = points.index(min(points))
                points = points[start:] + points[:start]
                parts.add(("POLYGON", tuple(c for p in points for c in p)))
    return sorted(parts, key=lambda part: (part[0] != "RECT", part[1]))


def _where(point: db.Point) -> str:
    return f"({um(point.x)}, {um(point.y)})"


def um2(area: int) -> str:
    """An area in square database units as um2, exact (at most 6 decimals), no trailing zeros."""
    whole, frac = divmod(int(area), 1_000_000)
    if frac == 0:
        return f"{whole}"
    return f"{whole}.{frac:06d}".rstrip("0")


def read_cell(gds_path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise LefError(f"{path}: cannot read as a layout: {exc}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{path}: database unit is {layout.dbu} um, expected {DBU} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell named {cell_name}")
    return layout, cell


def boundary(layout: db.Layout, cell: db.Cell, row: bool) -> db.Box:
    """The cell box from prBoundary: one rectangle with its lower left at the origin."""
    region = _region(cell, _layer(layout, "prBoundary"))
    if region.is_empty():
        raise LefError(f"{cell.name}: no prBoundary {LAYERS['prBoundary']} shape")
    box = region.bbox()
    index = _layer(layout, "prBoundary")
    drawn = sum(1 for shape in cell.shapes(index).each() if not shape.is_text())
    if drawn != 1 or region.count() != 1 or not region.is_box():
        raise LefError(f"{cell.name}: prBoundary is not one rectangle ({drawn} shapes, bbox {box})")
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{cell.name}: prBoundary lower left is {_where(box.p1)}, expected the origin")
    if row:
        site_w, row_h = _dbu(SITE_W), _dbu(ROW_H)
        if box.width() % site_w != 0:
            raise LefError(
                f"{cell.name}: width {um(box.width())} um is not a multiple of the "
                f"{SITE_NAME} width {SITE_W} um")
        if box.height() != row_h:
            raise LefError(
                f"{cell.name}: height {um(box.height())} um is not the row height {ROW_H} um")
    return box


def _pins(layout: db.Layout, cell: db.Cell):
    """Pin ports and the remaining metal, per metal layer.

    Returns (pins, obs, anchors): pins maps name -> {metal: [polygons]}, obs maps metal ->
    [polygons], anchors maps name -> [(metal, label point)].
    """
    pins: dict[str, dict[str, list[db.Polygon]]] = {}
    obs: dict[str, list[db.Polygon]] = {}
    anchors: dict[str, list[tuple[str, db.Point]]] = {}
    for metal in METALS:
        polygons = list(_region(cell, _layer(layout, metal)).each())
        owner: dict[int, str] = {}  # polygon index -> label name
        if f"{metal}.text" in LAYERS:
            pin_index = _layer(layout, f"{metal}.pin")
            pin_shapes = list(_region(cell, pin_index).each())
            claimed_pin_shapes = set()
            for name, point in _labels(cell, _layer(layout, f"{metal}.text")):
                if not name or any(ch.isspace() for ch in name) or ";" in name:
                    raise LefError(
                        f"{cell.name}: label {name!r} at {_where(point)} on {metal}.text "
                        "is not a usable pin name")
                touched = {i for i, p in enumerate(polygons) if p.inside(point)}
                if not touched:
                    raise LefError(
                        f"{cell.name}: label {name} at {_where(point)} touches no {metal} "
                        f"{LAYERS[metal]}")
                anchors.setdefault(name, []).append((metal, point))
                for k, pin_shape in enumerate(pin_shapes):
                    if pin_shape.inside(point):
                        claimed_pin_shapes.add(k)
                        pin_region = db.Region(pin_shape)
                        touched |= {i for i, p in enumerate(polygons)
                                    if not db.Region(p).interacting(pin_region).is_empty()}
                for i in sorted(touched):
                    other = owner.get(i)
                    if other is not None and other != name:
                        first, second = sorted((other, name))
                        raise LefError(
                            f"{cell.name}: labels {first} and {second} are on one {metal} "
                            f"net (short) at {_where(polygons[i].bbox().center())}")
                    owner[i] = name
            for k, pin_shape in enumerate(pin_shapes):
                if k not in claimed_pin_shapes:
                    box = pin_shape.bbox()
                    raise LefError(
                        f"{cell.name}: {metal}.pin shape {_where(box.p1)}..{_where(box.p2)} "
                        f"holds no {metal}.text label")
        for i, polygon in enumerate(polygons):
            name = owner.get(i)
            if name is None:
                obs.setdefault(metal, []).append(polygon)
            else:
                pins.setdefault(name, {}).setdefault(metal, []).append(polygon)
    return pins, obs, anchors


class _Nets:
    """The cell's nets, flat, traced as the kit's LVS connects its layers (see the module)."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        activ = _region(cell, _layer(layout, "Activ"))
        self.gatpoly = _region(cell, _layer(layout, "GatPoly"))
        self.gate = activ & self.gatpoly
        self.diffusion = activ - self.gatpoly
        cont = _region(cell, _layer(layout, "Cont"))
        self.metal = {m: _region(cell, _layer(layout, m)) for m in METALS}
        vias = [_region(cell, _layer(layout, v)) for v in VIAS]
        self.name = cell.name
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        stack = [self.gatpoly, self.diffusion, cont, *self.metal.values(), *vias]
        for k, region in enumerate(stack):
            self.l2n.register(region, f"l{k}")
            self.l2n.connect(region)
        self.l2n.connect(self.gatpoly, cont)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(cont, self.metal["Metal1"])
        for lower, via, upper in zip(METALS, vias, METALS[1:]):
            self.l2n.connect(self.metal[lower], via)
            self.l2n.connect(via, self.metal[upper])
        self.l2n.extract_netlist()

    def at(self, metal: str, point: db.Point):
        """The net of the metal under point (a label's anchor)."""
        net = self.l2n.probe_net(self.metal[metal], point)
        if net is None:
            raise LefError(f"{self.name}: no {metal} net at {_where(point)}")
        return net

    def areas(self, nets) -> tuple[int, int]:
        """(gate area, diffusion area) of the given nets together, in square database units."""
        gate, diffusion = db.Region(), db.Region()
        for net in nets:
            gate += self.l2n.shapes_of_net(net, self.gatpoly, True) & self.gate
            diffusion += self.l2n.shapes_of_net(net, self.diffusion, True)
        return gate.merged().area(), diffusion.merged().area()


def antenna(layout: db.Layout, cell: db.Cell, anchors: dict) -> dict[str, tuple[int, int]]:
    """Gate and diffusion area (square database units) on each labelled pin's net.

    Raises LefError when two different labels lie on one net traced through Cont and vias.
    """
    nets = _Nets(layout, cell)
    owner: dict[int, str] = {}
    result = {}
    for name in sorted(anchors):
        found = {}
        for metal, point in anchors[name]:
            net = nets.at(metal, point)
            other = owner.setdefault(net.cluster_id, name)
            if other != name:
                raise LefError(
                    f"{cell.name}: labels {other} and {name} are on one net through Cont or "
                    f"vias (short), {name}'s label at {_where(point)} on {metal}")
            found[net.cluster_id] = net
        result[name] = nets.areas(found.values())
    return result


def _geometry(lines: list[str], by_metal: dict[str, list[db.Polygon]], indent: str) -> None:
    for metal in METALS:
        if metal not in by_metal:
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for kind, coords in _parts(by_metal[metal]):
            lines.append(f"{indent}  {kind} {' '.join(um(c) for c in coords)} ;")


def _antenna_lines(lines: list[str], areas: tuple[int, int], layers: list[str]) -> None:
    """The kit's antenna statements of one pin: diffusion, then the OXIDE1 gate area."""
    gate, diffusion = areas
    if diffusion:
        lines += [f"    ANTENNADIFFAREA {um2(diffusion)} LAYER {m} ;" for m in layers]
    if gate:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {um2(gate)} LAYER {m} ;" for m in layers]


def abstract(gds_path, cell: str, directions: dict, row: bool = True, site: str = SITE_NAME,
             symmetry: str | None = None) -> str:
    """The LEF text of one cell (see write_lef)."""
    layout, top = read_cell(gds_path, cell)
    box = boundary(layout, top, row)
    pins, obs, anchors = _pins(layout, top)
    areas = antenna(layout, top, anchors)

    given = {}
    for port, direction in directions.items():
        norm = " ".join(str(direction).upper().split())
        if norm not in DIRECTIONS:
            raise LefError(f"{cell}: direction {direction!r} of {port} is not one of "
                           f"{', '.join(DIRECTIONS)}")
        given[port] = norm
    missing = sorted(set(given) - set(pins))
    if missing:
        raise LefError(f"{cell}: no label in the layout for port(s) {', '.join(missing)}")
    undirected = sorted(set(pins) - set(given) - set(SUPPLIES))
    if undirected:
        raise LefError(f"{cell}: label(s) {', '.join(undirected)} have no direction given")

    if symmetry is None:
        symmetry = ROW_SYMMETRY if row else ""
    lines = [
        f"# {cell}: generated by ratioweight/lef.py (make lef) from the cell's GDS; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {'CORE' if row else 'BLOCK'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]
    if symmetry:
        lines.append(f"  SYMMETRY {symmetry} ;")
    if row:
        lines.append(f"  SITE {site} ;")
    for name in sorted(pins):
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {given.get(name, 'INOUT')} ;")
        lines.append(f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;")
        if row and name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        if name not in SUPPLIES:
            _antenna_lines(lines, areas[name], [m for m in METALS if m in pins[name]])
        lines.append("    PORT")
        _geometry(lines, pins[name], "      ")
        lines.append("    END")
        lines.append(f"  END {name}")
    if obs:
        lines.append("  OBS")
        _geometry(lines, obs, "    ")
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell: str, out_path, directions: dict, row: bool = True,
              site: str = SITE_NAME, symmetry: str | None = None) -> Path:
    """Write the LEF abstract of cell from gds_path to out_path (atomic); raises LefError.

    directions maps port -> INPUT, OUTPUT, INOUT (VDD and VSS default to INOUT); row True
    gives CLASS CORE on site with SYMMETRY X Y, False CLASS BLOCK with no SITE or SYMMETRY.
    """
    text = abstract(gds_path, cell, directions, row=row, site=site, symmetry=symmetry)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        with os.fdopen(fd, "w", newline="\n") as handle:
            handle.write(text)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return out


def parse_directions(items: list[str]) -> dict:
    """["A0=INPUT,A1=INPUT", "X=OUTPUT"] -> {"A0": "INPUT", "A1": "INPUT", "X": "OUTPUT"}."""
    result = {}
    for item in items:
        for pair in item.split(","):
            if not pair.strip():
                continue
            port, sep, direction = pair.partition("=")
            if not sep or not port.strip() or not direction.strip():
                raise LefError(f"--dir {pair!r} is not PORT=DIRECTION")
            result[port.strip()] = direction.strip()
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ratioweight.lef", description="Write a LEF abstract from a cell's GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--row", dest="row", action="store_true", default=True,
                      help="row cell: CLASS CORE, SITE, SYMMETRY X Y (default)")
    kind.add_argument("--block", dest="row", action="store_false",
                      help="CLASS BLOCK, no SITE, no SYMMETRY")
    parser.add_argument("--dir", action="append", default=[], metavar="PORT=DIR,...",
                        help="port directions (INPUT, OUTPUT, INOUT); VDD and VSS default to INOUT")
    parser.add_argument("--site", default=SITE_NAME)
    parser.add_argument("--symmetry", default=None, help='e.g. "X Y"; default X Y for row cells')
    args = parser.parse_args(argv)
    try:
        directions = parse_directions(args.dir)
        out = write_lef(args.gds, args.cell, args.out, directions, row=args.row,
                        site=args.site, symmetry=args.symmetry)
    except LefError as exc:
        print(f"lef: error: {exc}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
