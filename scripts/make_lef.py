"""Write one catalogue cell's LEF abstract from its GDS.

    python3 scripts/make_lef.py CELL build/gds/CELL.gds build/lef/CELL.lef

Ports, their directions and row/block come from ratioweight/catalogue.py.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: make_lef.py CELL GDS LEF\n")
        return 2
    from ratioweight import catalogue, lef

    cell, gds, out = argv
    try:
        entry = catalogue.lookup(cell)
        lef.write_lef(gds, cell, out, entry["ports"], row=entry["row"])
    except (KeyError, lef.LefError) as err:
        sys.stderr.write(f"make_lef: {err.args[0] if err.args else err}\n")
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
