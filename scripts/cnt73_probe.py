"""Schematic probes of cnt73's sense amplifiers: cnt73_vectors' deck on the schematics of
cells/, as drawn, or with dummy input devices that give every summing node the same load in
every sense amplifier (design review S1's remedy), for doc/study.md part 3.

    python3 scripts/cnt73_probe.py --corner slow --header HEADER [--dummies F] [--vectors N]
        [--out FOLDER]

HEADER is a corner's model header as sign-off writes it (header.spice in a bench's run folder
of `signoff sim`). With --dummies F each sense amplifier gets, beside its pair, F fingers of the
pair's device (0.75 um / 0.5 um) on each of the four other I2 nodes, source and drain on its own
common source cs, and every I2 loses its MIM ballast (the dummies stand in for it). --vectors N
runs the first N of a fixed list (all zeros, one to seven ones, two more) or all 128 (N = 128).
Prints the bench's lines and the run's time. Nothing here is part of sign-off.
"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cnt73_vectors as cv  # noqa: E402
from ratioweight import counter73 as c73  # noqa: E402
from ratioweight.benchio import subckt_ports  # noqa: E402

LEAVES = ("sttl_phase", "sttl_en1", "sttl_en3", "sttl_drv", "sttl_sense", "sttl_sense_i2")
SHORT = (0, 1, 3, 7, 15, 31, 63, 127, 5, 42)
VDD = {"typ": 1.2, "slow": 1.08}


def with_dummies(fingers: int) -> str:
    """cells/cnt73.spice and its leaves with F dummy fingers a foreign I2 in every sense
    amplifier, and no I2 ballast."""
    saved = dict(c73.BALLAST_UNITS)
    try:
        for k in c73.BALLAST_UNITS:
            c73.BALLAST_UNITS[k] = 0.0
        caps = c73.capacitor_lines(c73.networks())
    finally:
        c73.BALLAST_UNITS.update(saved)
    src = (ROOT / "cells" / "cnt73.spice").read_text()
    body = [line for line in src.split(".ends cnt73")[0].splitlines() if not line.startswith("XC_")]
    i2s = [c73.I2_NET[g.name] for g in c73.COUNTER.gates]
    out = []
    for line in body:
        words = line.split()
        if words and words[-1] in ("sttl_sense", "sttl_sense_i2"):
            words = words[:3] + [n for n in i2s if n != words[2]] + words[3:]
        out.append(" ".join(words) if words else line)
    text = "\n".join(out + caps) + "\n.ends cnt73\n"
    for name in LEAVES:
        leaf = (ROOT / "cells" / f"{name}.spice").read_text()
        if name.startswith("sttl_sense"):
            leaf = leaf.replace(f".subckt {name} I1 I2 E", f".subckt {name} I1 I2 D1 D2 D3 D4 E")
            dummies = "\n".join(f"XMD{j}_{f} cs D{j} cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1"
                                for j in range(1, 5) for f in range(fingers))
            leaf = leaf.replace(f".ends {name}", dummies + f"\n.ends {name}")
        text += leaf
    return text


def as_drawn() -> str:
    return "".join((ROOT / "cells" / f"{n}.spice").read_text() for n in ("cnt73",) + LEAVES)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(VDD), required=True)
    ap.add_argument("--header", required=True)
    ap.add_argument("--dummies", type=int, default=0)
    ap.add_argument("--vectors", type=int, default=len(SHORT))
    ap.add_argument("--out", default=str(ROOT / "build" / "cnt73_probe"))
    args = ap.parse_args(argv)
    folder = Path(args.out) / f"{args.corner}_d{args.dummies}_{args.vectors}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_dummies(args.dummies) if args.dummies else as_drawn())
    vectors = tuple(range(128)) if args.vectors >= 128 else SHORT[:args.vectors]
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(Path(args.header).resolve()),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": args.corner,
           "SIGNOFF_VDD": str(VDD[args.corner]), "PDK_ROOT": str(Path("/opt/pdk"))}
    import os
    env["PDK_ROOT"] = os.environ.get("PDK_ROOT", env["PDK_ROOT"])
    start = time.time()
    lines = cv.run(env, subckt_ports(netlist.read_text()), folder, cv.schedule(vectors))
    print("\n".join(lines))
    print(f"# {time.time() - start:.0f} s, netlist {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
