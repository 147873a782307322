"""What the command benches of benches/ share: sign-off's variables and netlist, the run's
.spiceinit, one ngspice run of a deck with the values it echoes as "PREFIX NAME VALUE", the
printing of each cell's figures, and the reading of printed "name = number" figures.

A bench fails on anything it cannot read: a missing OSDI model, an ngspice error line, a
garbled, missing, repeated or unexpected value, a run that did not reach its end, or more
time points than its limit.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .tech import KIT

NGSPICE_FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|"
                             r"could not find|no such vector|not converge", re.I)


class BenchError(Exception):
    """A cell that could not be simulated or measured, or whose figures are not physical."""


def subckt_ports(netlist_text: str) -> dict:
    """Each .subckt of a netlist: name -> ports in order (names as written; "+" continuation
    lines joined, as Magic wraps a long port list)."""
    ports = {}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def signoff_env(keys) -> tuple[dict, dict]:
    """(the SIGNOFF_* and PDK_ROOT variables KEYS, the netlist's subckt ports) for a bench that
    sign-off runs; BenchError for one unset, a SIGNOFF_VDD that is no positive voltage, or a
    netlist or header that cannot be read."""
    env = {k: os.environ.get(k, "") for k in keys}
    unset = [k for k, v in env.items() if not v]
    if unset:
        raise BenchError(f"{', '.join(unset)} not set (run by `signoff run` or `signoff sim`)")
    try:
        if "SIGNOFF_VDD" in env:
            vdd = float(env["SIGNOFF_VDD"])
            if not (math.isfinite(vdd) and vdd > 0):
                raise ValueError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} is not a positive voltage")
        ports = subckt_ports(Path(env["SIGNOFF_NETLIST"]).read_text())
        if "SIGNOFF_HEADER" in env:
            Path(env["SIGNOFF_HEADER"]).read_text()
    except (OSError, ValueError) as e:
        raise BenchError(str(e)) from None
    return env, ports


def spiceinit(pdk_root: str) -> str:
    """The run's .spiceinit: one thread, and the OSDI models that the kit's .spiceinit loads."""
    kit_init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise BenchError(f"no {kit_init}")
    lines = ["set num_threads=1"]
    for line in kit_init.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == "osdi":
            path = words[1].strip().strip("'\"").replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
            if not Path(path).is_file():
                raise BenchError(f"{kit_init} loads {path}, which does not exist")
            lines.append(f"osdi {path}")
    if len(lines) == 1:
        raise BenchError(f"{kit_init} loads no OSDI model")
    return "\n".join(lines) + "\n"


def _add(values: dict, name: str, word: str, what: str) -> None:
    """values[name] = WORD as a finite number, given once; BenchError otherwise."""
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{what}{name} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}{name} is {word}")
    if name in values:
        raise BenchError(f"{what}{name} printed twice")
    values[name] = value


def parse_echoes(text: str, prefix: str, names: list, max_points: int) -> dict:
    """The values a run echoed as "PREFIX NAME VALUE": name -> float. Any ngspice error, a
    garbled, non-finite, repeated, missing or unexpected value, no "PREFIX end" line, or a
    "points" value over MAX_POINTS fails."""
    result = re.compile(rf"^{re.escape(prefix)} (\S+) (\S+)\s*$")
    bad = [line for line in text.splitlines()
           if NGSPICE_FAILURE.search(line) and not line.startswith(prefix + " ")]
    if bad:
        raise BenchError(f"ngspice: {bad[0].strip()}")
    values = {}
    for line in text.splitlines():
        if line.startswith(prefix):
            hit = result.match(line)
            if not hit:
                raise BenchError(f"garbled ngspice output line: {line.strip()!r}")
            _add(values, *hit.groups(), what="measure ")
    if "end" not in values:
        raise BenchError("the ngspice run did not reach the end of its control block")
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"no value for measure {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    unknown = [n for n in values if n not in names and n != "end"]
    if unknown:
        raise BenchError(f"unexpected measure {', '.join(unknown)}")
    if values["points"] > max_points:
        raise BenchError(f"{values['points']:.0f} time points, over the limit {max_points}")
    return values


def run_ngspice(folder: Path, deck_name: str, deck_text: str, pdk_root: str, prefix: str,
                names: list, max_points: int) -> dict:
    """Write DECK_TEXT and its .spiceinit into FOLDER, run ngspice on it in batch (one thread),
    keep its output in ngspice.log, and return what it echoed (parse_echoes); any failure
    names the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / deck_name).write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                              text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    try:
        values = parse_echoes(text, prefix, names, max_points)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited {done.returncode}")
    except BenchError as e:
        raise BenchError(f"{e}; see {folder / 'ngspice.log'}") from None
    return values


def print_each(bench: str, cells, lines_of) -> int:
    """Print the lines that LINES_OF(cell) gives for each cell; a cell that raises BenchError
    is one line on stderr. 1 when any cell failed, else 0."""
    failed = 0
    for cell in cells:
        try:
            lines = lines_of(cell)
        except BenchError as e:
            print(f"{bench}: {cell}: {e}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(lines), flush=True)
    return 1 if failed else 0


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed_figures(text: str) -> dict:
    """The "name = number" lines of a bench's output, as sign-off reads them; "# " lines and
    blank lines are notes. Any other line, a value that is no finite number, or a name
    printed twice fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        hit = FIGURE.match(line.strip())
        if not hit:
            raise BenchError(f"not a figure: {line.strip()!r}")
        _add(figures, *hit.groups(), what="")
    return figures
