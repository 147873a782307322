"""Build one catalogue cell as a flat GDS with one top cell of its name.

    klayout -zz -r scripts/make_cell.py -rd cell=mux2_x1 -rd out=build/

writes OUT/gds/CELL.gds (dbu 0.001). Also runs as `python3 scripts/make_cell.py CELL OUT`.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def build(cell_name: str, out: str) -> str:
    import klayout.db as db

    import ratioweight
    from ratioweight import catalogue

    entry = catalogue.lookup(cell_name)
    layout = db.Layout()
    layout.dbu = 0.001
    variant = ratioweight.create_cell(layout, entry["pcell"], dict(entry["params"]))
    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(-1, True)
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(ci)
    top.name = cell_name          # a PCell named as the cell (capnet) took the name first
    if top.bbox().empty():
        raise RuntimeError(f"{cell_name}: the PCell drew nothing")
    path = os.path.join(out, "gds", cell_name + ".gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    tmp = path + ".tmp"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(tmp, options)
    os.replace(tmp, path)
    return path


def fail(message: str) -> None:
    """One line on stderr and exit 1; KLayout's -r runner ignores SystemExit."""
    sys.stderr.write(f"make_cell: {message}\n")
    sys.stderr.flush()
    os._exit(1)


def main(cell_name, out):
    if not cell_name:
        fail("no cell given (-rd cell=NAME)")
    try:
        print(build(cell_name, out or "build"))
    except KeyError as err:
        fail(err.args[0])
    except Exception as err:  # a failed device or drawing: the build stops
        fail(f"{cell_name}: {err}")
    sys.stdout.flush()


if __name__ == "__main__":
    if "cell" in globals():          # klayout -rd cell=... -rd out=...
        main(globals().get("cell"), globals().get("out", "build"))
    elif len(sys.argv) >= 2:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "build")
    else:
        fail("usage: klayout -zz -r scripts/make_cell.py -rd cell=NAME -rd out=DIR")
