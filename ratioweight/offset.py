"""The input-referred offset of sttl_sense, device by device (design review S4).

Each transistor's threshold is shifted by its one-sigma mismatch from the kit's parameters
(sg13g2_moslv_mismatch.lib: sigma(delvto) = A / sqrt(W L), A = sg13g2_lv_*_delvto_mm), one
device at a time, as a DC source in series with its gate; the input-referred offset of that
device is how far the decision point (the I1 - I2 at which Q and QB swap) moves. The total is
the root sum of squares over the devices. It is measured on the schematic cells/sttl_sense.spice
at a given corner and common mode, with I1 and I2 held by ideal sources, the tail enabled from
the start (EB = RB = VDD, as the gate drives it) and the sense enable E falling at EDGE_AT_NS.
The current-factor mismatch (the kit's factuo) is not included.

    python -m ratioweight.offset --corner slow --cm 0.61,0.99 [--out build/study/offset_slow.json]
"""

import argparse
import json
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .benchio import BenchError, run_ngspice
from .char import deck as chardeck
from .char.run import load_corners

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sttl_sense.spice"
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"
CELL = "sttl_sense"
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_PARAM = {"sg13_lv_nmos": "sg13g2_lv_nmos_delvto_mm", "sg13_lv_pmos": "sg13g2_lv_pmos_delvto_mm"}

EDGE_AT_NS = 1.0        # the sense enable E falls here (after the tail has settled)
EDGE_NS = 0.05          # its fall time
STOP_NS = 6.0           # the decision is read here: Q against QB
LOAD_FF = 2.0           # on Q and QB
SEARCH_MV = 100.0       # the decision point is looked for within +-SEARCH_MV of 0
SKEW_MV = 0.037         # the upper end is moved by this, so that no step lands on 0, where the
                        # symmetric schematic has no decision at all
STEPS = 10              # bisection steps: 2 * SEARCH_MV / 2**STEPS, 0.2 mV
PREFIX = "offset"
MAX_POINTS = 100_000
# Reset switches are left out of the sum: with RB high they are off, and in the gate they
# are common to both nodes.
LEFT_OUT = re.compile(r"^XMR", re.I)


class OffsetError(Exception):
    """A schematic, parameter or run that the offset budget cannot use."""


def mismatch_params(model_dir: Path) -> dict[str, float]:
    """device model -> Pelgrom coefficient of delvto, V um, from the kit's mismatch file."""
    path = Path(model_dir) / MISMATCH_FILE
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    text = path.read_text()
    found = {}
    for model, param in MISMATCH_PARAM.items():
        hit = re.search(rf"^\.param\s+{param}\s*=\s*(\S+)", text, re.M)
        if not hit:
            raise OffsetError(f"{path}: no .param {param}")
        try:
            value = float(hit.group(1))
        except ValueError:
            raise OffsetError(f"{path}: {param} = {hit.group(1)!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise OffsetError(f"{path}: {param} = {value} is not a positive number")
        found[model] = value
    return found


def _um(word: str, what: str) -> float:
    """A device length in um, read as the device cache reads one (dev.length_um)."""
    from . import dev
    try:
        return dev.length_um(what, word)
    except dev.InputError as err:
        raise OffsetError(str(err)) from None


def subckt_text(netlist: str, cell: str) -> str:
    """The .subckt CELL ... .ends block of a netlist."""
    hit = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not hit:
        raise OffsetError(f"no .subckt {cell}")
    return hit.group(0)


def devices(subckt: str) -> dict[str, dict]:
    """device -> {model, gate, w (total, um), l (um), lines}; the fingers of a device (names
    ending _0, _1, ...) are one device. An unread transistor line fails."""
    found = {}
    for line in re.sub(r"\n\+", " ", subckt).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(nodes) != 5 or nodes[4] not in MISMATCH_PARAM:
            raise OffsetError(f"not a transistor line: {line.strip()!r}")
        name = re.sub(r"_\d+$", "", words[0])
        try:
            w = _um(params["w"], f"{words[0]} w") * float(params.get("m", 1))
            l = _um(params["l"], f"{words[0]} l")
        except KeyError as err:
            raise OffsetError(f"{words[0]}: no {err}") from None
        dev = found.setdefault(name, {"model": nodes[4], "gate": nodes[1], "w": 0.0, "l": l,
                                      "lines": []})
        if (dev["model"], dev["gate"], dev["l"]) != (nodes[4], nodes[1], l):
            raise OffsetError(f"{words[0]}: fingers of {name} differ in model, gate or length")
        dev["w"] += w
        dev["lines"].append(line)
    if not found:
        raise OffsetError("no transistor in the subckt")
    return found


def sigma_v(dev: dict, params: dict) -> float:
    """One sigma of the device's threshold, V: A / sqrt(W L) with W and L in um."""
    return params[dev["model"]] / math.sqrt(dev["w"] * dev["l"])


def shifted_subckt(subckt: str, name: str, dev: dict, shift_v: float) -> str:
    """The subckt with DEV's threshold raised by SHIFT_V: its gate behind a source (NMOS: the
    gate sees less; PMOS: more)."""
    sign = -1.0 if dev["model"].endswith("nmos") else 1.0
    inner = f"g_{name.lower()}"
    out = []
    for line in subckt.splitlines():
        if line in dev["lines"]:
            words = line.split()
            words[2] = inner
            line = " ".join(words)
        out.append(line)
    out.insert(-1, f"V{name}_shift {inner} {dev['gate']} {sign * shift_v:.6g}")
    return "\n".join(out)


def deck_text(models: list, subckt: str, vdd: float, cm: float, diff: float) -> str:
    """One decision: I1 = cm + diff/2, I2 = cm - diff/2; echoes Q - QB at STOP_NS."""
    e0, e1 = EDGE_AT_NS, EDGE_AT_NS + EDGE_NS
    return "\n".join([
        f"* {CELL} offset: one decision", *models, subckt,
        f"xdut i1 i2 e eb rb q qb vdd vss {CELL}",
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"veb eb 0 {vdd}", f"vrb rb 0 {vdd}",
        f"ve e 0 pwl(0 {vdd} {e0}n {vdd} {e1}n 0)",
        f"vi1 i1 0 {cm + diff / 2:.6f}", f"vi2 i2 0 {cm - diff / 2:.6f}",
        f"cq q 0 {LOAD_FF}f", f"cqb qb 0 {LOAD_FF}f",
        f".tran 2p {STOP_NS}n",
        ".control", "set num_threads=1", "run",
        "let dq = v(q) - v(qb)",
        f"meas tran qd find dq at={STOP_NS - 0.01}n",
        "let pts = length(time)",
        f"echo {PREFIX} qd $&qd", f"echo {PREFIX} points $&pts", f"echo {PREFIX} end 1",
        ".endc", ".end", ""])


class Budget:
    """Decisions of one corner and schematic, each in its own run folder."""

    def __init__(self, corner: str, schematic: Path = SCHEMATIC, limits: Path = LIMITS,
                 work: Path | None = None):
        self.corner = load_corners(limits).get(corner)
        if self.corner is None:
            raise OffsetError(f"{limits}: no corner {corner}")
        self.models = chardeck.model_lines(self.corner)
        self.models += [f".temp {self.corner.temp}"]
        if not Path(schematic).is_file():
            raise OffsetError(f"{schematic}: no such schematic")
        self.subckt = subckt_text(Path(schematic).read_text(), CELL)
        self.devices = devices(self.subckt)
        self.params = mismatch_params(chardeck.model_dir())
        self.pdk_root = str(chardeck.pdk_root())
        self.work = Path(work or tempfile.mkdtemp(prefix="offset_"))
        self._n = 0

    def q_high(self, cm: float, diff: float, subckt: str) -> bool:
        """True when Q stays high (the amplifier read I1 above I2)."""
        self._n += 1
        folder = self.work / f"run{self._n}_{os.getpid()}_{id(subckt) % 10000}_{diff:+.6f}"
        values = run_ngspice(folder, "deck.sp",
                             deck_text(self.models, subckt, self.corner.vdd, cm, diff),
                             self.pdk_root, PREFIX, ["qd", "points"], MAX_POINTS)
        if abs(values["qd"]) < 0.5 * self.corner.vdd:
            raise OffsetError(f"{folder}: no decision at {STOP_NS} ns (Q - QB = {values['qd']:.3f} V)")
        return values["qd"] > 0

    def decision_point(self, cm: float, subckt: str) -> float:
        """The I1 - I2 (V) at which the decision changes, by bisection; fails when the
        decision does not change within +-SEARCH_MV."""
        lo, hi = -SEARCH_MV * 1e-3, (SEARCH_MV + SKEW_MV) * 1e-3
        if not self.q_high(cm, hi, subckt) or self.q_high(cm, lo, subckt):
            raise OffsetError(f"{self.corner.name}, common mode {cm} V: the decision does not "
                              f"change within +-{SEARCH_MV} mV")
        for _ in range(STEPS):
            mid = (lo + hi) / 2
            if self.q_high(cm, mid, subckt):
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2

    def at(self, cm: float, workers: int = 1) -> dict:
        """The budget at one common mode: base point, each device's sigma and shift (mV) and
        the total (root sum of squares, mV)."""
        base = self.decision_point(cm, self.subckt)
        names = sorted(n for n in self.devices if not LEFT_OUT.match(n))

        def one(name):
            dev = self.devices[name]
            s = sigma_v(dev, self.params)
            moved = self.decision_point(cm, shifted_subckt(self.subckt, name, dev, s))
            return name, {"sigma_mv": s * 1e3, "shift_mv": (moved - base) * 1e3,
                          "w_um": dev["w"], "l_um": dev["l"], "model": dev["model"]}

        with ThreadPoolExecutor(max(1, workers)) as pool:
            each = dict(pool.map(one, names))
        total = math.sqrt(sum(d["shift_mv"] ** 2 for d in each.values()))
        return {"corner": self.corner.name, "cm_v": cm, "base_mv": base * 1e3,
                "devices": each, "total_mv": total}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cm", required=True, help="common modes in V, comma separated")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out")
    args = ap.parse_args(argv)
    try:
        cms = [float(x) for x in args.cm.split(",")]
        budget = Budget(args.corner)
        result = [budget.at(cm, args.jobs) for cm in cms]
    except (OffsetError, BenchError, chardeck.DeckError, ValueError) as err:
        print(f"offset: {err}", file=sys.stderr)
        return 1
    text = json.dumps(result, indent=1)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text + "\n")
    for r in result:
        print(f"{r['corner']} cm {r['cm_v']:.3f} V: total {r['total_mv']:.2f} mV; "
              + " ".join(f"{n} {d['shift_mv']:+.1f}" for n, d in r["devices"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
