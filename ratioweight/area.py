"""Cell area from the outline: prBoundary (189/4) in the GDS, SIZE in the LEF.

A row cell's area is its footprint on the row, width x 3.78 um, as the kit's LEF SIZE
gives for its own cells; NWell past the sides and the rails' halves outside the row
belong to the neighbours' shared space. This check stands in for the spec rows
CELL_area while sign-off's spec takes the bounding box of every layer (signoff/pending).

    python -m ratioweight.area CELL build/gds/CELL.gds lef/CELL.lef   prints CELL.area_um2 = N
"""

import re
import sys
import tomllib
from pathlib import Path

from .tech import DBU


class AreaError(Exception):
    """An outline that cannot be measured: missing file, no or two boundaries, LEF disagreeing."""


def gds_outline(gds_path, cell: str) -> tuple[float, float]:
    """Width and height (um) of CELL's prBoundary: one rectangle at the origin (lef.boundary)."""
    from . import lef

    try:
        layout, top = lef.read_cell(gds_path, cell)
        box = lef.boundary(layout, top, row=False)
    except lef.LefError as err:
        raise AreaError(str(err)) from None
    return round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)


def lef_size(lef_path, cell: str) -> tuple[float, float]:
    """SIZE W BY H of MACRO CELL in a LEF file."""
    path = Path(lef_path)
    if not path.is_file():
        raise AreaError(f"{path}: no such LEF")
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise AreaError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise AreaError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def area_um2(gds_path, lef_path, cell: str) -> float:
    """Outline area in um2; the GDS boundary and the LEF SIZE must agree to the dbu."""
    gw, gh = gds_outline(gds_path, cell)
    lw, lh = lef_size(lef_path, cell)
    if abs(gw - lw) > DBU / 2 or abs(gh - lh) > DBU / 2:
        raise AreaError(f"{cell}: prBoundary {gw} x {gh} um but LEF SIZE {lw} BY {lh}")
    return round(gw * gh, 6)


def limit(limits_path, row: str) -> float:
    """The max of spec row ROW in a limits TOML file."""
    path = Path(limits_path)
    if not path.is_file():
        raise AreaError(f"{path}: no such limits file")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise AreaError(f"{path}: {err}") from None
    for entry in spec.get("spec", []):
        if entry.get("name") == row:
            if "max" not in entry:
                raise AreaError(f"{path}: row {row} has no max")
            return float(entry["max"])
    raise AreaError(f"{path}: no spec row {row}")


def check(cell: str, gds_path, lef_path, limits_path, row: str | None = None) -> tuple[bool, str]:
    """Whether CELL's outline area meets spec row ROW (default CELL_area); and the line saying so."""
    row = row or f"{cell}_area"
    area = area_um2(gds_path, lef_path, cell)
    bound = limit(limits_path, row)
    ok = area <= bound + 1e-9
    return ok, f"{cell}.area_um2 = {area:g} ({'meets' if ok else 'misses'} {row}: at most {bound:g})"


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (3, 4):
        sys.stderr.write("usage: python -m ratioweight.area CELL GDS LEF [LIMITS]\n")
        return 2
    cell, gds, lef = args[:3]
    limits = args[3] if len(args) == 4 else "signoff/ratioweight.limits.toml"
    try:
        ok, line = check(cell, gds, lef, limits)
    except AreaError as err:
        sys.stderr.write(f"area: error: {err}\n")
        return 1
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
