"""python -m ratioweight.char: characterise catalogue cells at the limits file's corners.

    python -m ratioweight.char --corners typ slow --cells mux2_x1 ebufn_x2 [--jobs N]
        [--netlists build/extracted] [--out build/char] [--lef 'lef/{cell}.lef']
        [--limits signoff/ratioweight.limits.toml]

Writes build/char/CORNER/CELL.json; exits 1 with the reason when any run or measure fails.
"""

import argparse
import os
import sys
import time
from pathlib import Path

from . import deck
from .arcs import ArcError
from .measure import MeasureError
from .pool import RunError
from .run import CharError, catalogue_target, characterise, load_corners


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ratioweight.char", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"], help="corner names (default: typ slow)")
    ap.add_argument("--cells", nargs="+", required=True, help="catalogue cell names")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="ngspice processes at a time (default: nproc)")
    ap.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from `signoff extract`")
    ap.add_argument("--out", default="build/char", help="results and run folders")
    ap.add_argument("--lef", default="lef/{cell}.lef", help="LEF of each cell, for its area")
    ap.add_argument("--limits", default="signoff/ratioweight.limits.toml", help="file with the [[corner]] tables")
    args = ap.parse_args(argv)
    started = time.monotonic()
    try:
        corners = load_corners(Path(args.limits))
        unknown = [c for c in args.corners if c not in corners]
        if unknown:
            raise CharError(f"{args.limits}: no corner {', '.join(unknown)}; it has {', '.join(corners)}")
        targets = [catalogue_target(c, Path(args.netlists), Path(args.lef.format(cell=c)))
                   for c in args.cells]
        characterise(targets, [corners[c] for c in args.corners], Path(args.out), args.jobs)
    except (CharError, ArcError, deck.DeckError, MeasureError, RunError, KeyError) as err:
        print(f"ratioweight.char: {err}", file=sys.stderr)
        return 1
    print(f"ratioweight.char: {len(args.cells)} cells x {len(args.corners)} corners in "
          f"{time.monotonic() - started:.1f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
