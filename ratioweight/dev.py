"""The Magic device cache: sg13g2 devices drawn by Magic's generators, cached as GDS.

    python -m ratioweight.dev DEVICE key=value...     one device, prints its GDS path
    python -m ratioweight.dev report                  build/devices/report.json

Values are converted to Magic's units (plain um; w is the width of one finger), the
generator's DEVICE_check runs on the merged values, and DEVICE_draw runs only when the
check leaves every given value as it was. A run fails on a Tcl error, a non-zero
`feedback count`, a missing expected layer (tech.EXPECTED_LAYERS) or missing output.
A device that Magic cannot draw comes from ratioweight/devices/ only where
tech.expected_fallback allows it; any other failure is an error.
"""

from __future__ import annotations

import functools
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tech

# Devices this cache draws, with the generator file that defines DEVICE_defaults.
GENERATORS = {
    "sg13_lv_nmos": "ihp-sg13g2-fet.tcl",
    "sg13_lv_pmos": "ihp-sg13g2-fet.tcl",
    "cap_cmim": "ihp-sg13g2-cap.tcl",
}

# Keys that are lengths in um (converted from SPICE notation); the others of a numeric
# default are integers or plain numbers as their default is.
LENGTH_KEYS = {"w", "l", "tabwidth"}
# Keys that must be greater than zero.
POSITIVE_KEYS = {"w", "l", "tabwidth", "nf", "m", "nx", "ny"}
# Defaults that are the generator's limits or labels, not device parameters.
FIXED_KEYS = {"lmin", "wmin", "lmax", "wmax", "class", "compatible"}

# Length values are kept on this grid (um); Magic rounds to 3 digits past the point.
LENGTH_GRID = 0.001

# Environment: cache root, and one extra Tcl file sourced after the magicrc.
ENV_CACHE = "RATIOWEIGHT_CACHE"
ENV_EXTRA = "RATIOWEIGHT_MAGIC_EXTRA"

MARK = "RW_"  # prefix of the lines our Magic script prints


class DeviceError(Exception):
    """A device that cannot be had: bad input, a failed run, or a fallback not allowed."""


class InputError(DeviceError):
    """Bad device name, key or value; nothing is run or written."""


@dataclass
class DeviceResult:
    device: str
    key: str
    cell: str
    path: Path
    status: str          # "magic" or "fallback"
    reason: str | None   # why it fell back
    params: dict         # normalised parameters (um, integers)

    def line(self) -> str:
        """The CLI's one line for this device."""
        if self.status == "fallback":
            return f"fallback: {self.device}: {self.reason} -> {display_path(self.path)}"
        return display_path(self.path)


# ---------------------------------------------------------------- paths and hashes

def project_root() -> Path:
    return Path(__file__).resolve().parent.parent


def cache_root() -> Path:
    env = os.environ.get(ENV_CACHE)
    return Path(env).resolve() if env else project_root() / "build" / "devices"


def display_path(path: Path) -> str:
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def tech_hash() -> str:
    """sha256 of Magic's tech file for the kit and of every file it includes, in order."""
    main = tech.magic_tech()
    digest = hashlib.sha256(main.read_bytes())
    for m in re.finditer(r"^\s*include\s+(\S+)", main.read_text(), re.MULTILINE):
        name = m.group(1)
        inc = main.parent / (name if name.endswith(".tech") else name + ".tech")
        if not inc.is_file():
            raise DeviceError(f"{main} includes {name}, which is missing")
        digest.update(inc.read_bytes())
    return digest.hexdigest()


def generator_hash(device: str) -> str:
    """sha256 of the generator Tcl file that draws DEVICE."""
    return _sha256(generator_file(device))


def drawer_hash(device: str) -> str | None:
    """sha256 of our fallback drawer for DEVICE (ratioweight/devices/), or None if it has none."""
    from .devices import DRAWERS

    if device not in DRAWERS:
        return None
    folder = Path(__file__).resolve().parent / "devices"
    digest = hashlib.sha256()
    for name in ("__init__.py", f"{DRAWERS[device]}.py"):
        digest.update((folder / name).read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def _magic_version(magic: str) -> str:
    try:
        out = subprocess.run([magic, "--version"], capture_output=True, text=True, check=False)
    except OSError as exc:
        raise DeviceError(f"cannot run Magic ({magic}): {exc}") from None
    version = out.stdout.strip()
    if out.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise DeviceError(f"cannot read Magic's version from `{magic} --version`: {out.stdout!r} {out.stderr!r}")
    return version


def magic_version() -> str:
    return _magic_version(tech.MAGIC)


def extra_tcl() -> Path | None:
    """The extra Tcl file named by RATIOWEIGHT_MAGIC_EXTRA, sourced after the magicrc."""
    env = os.environ.get(ENV_EXTRA)
    if not env:
        return None
    path = Path(env).resolve()
    if not path.is_file():
        raise DeviceError(f"{ENV_EXTRA}={env}: no such file")
    return path


# ---------------------------------------------------------------- generator defaults

def generator_file(device: str) -> Path:
    return tech.pdk_root() / "libs.tech" / "magic" / GENERATORS[device]


def _tcl_list(text: str) -> list[str]:
    """Split a Tcl list of words and {braced} words (no quotes or substitutions)."""
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace() or text[i] == "\\":
            i += 1
            continue
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise DeviceError("unbalanced braces in a generator's defaults")
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 1
            words.append(text[i:j])
            i = j
    return words


@functools.lru_cache(maxsize=None)
def _defaults(path: str, device: str) -> dict[str, str]:
    text = Path(path).read_text()
    m = re.search(r"proc\s+sg13g2::" + re.escape(device) + r"_defaults\s*\{\s*\}\s*\{\s*return\s*\{", text)
    if not m:
        raise DeviceError(f"{path} defines no sg13g2::{device}_defaults")
    depth, j = 1, m.end()
    while j < len(text) and depth:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        j += 1
    words = _tcl_list(text[m.end():j - 1])
    if len(words) % 2:
        raise DeviceError(f"sg13g2::{device}_defaults has an odd number of words")
    return dict(zip(words[::2], words[1::2]))


def defaults(device: str) -> dict[str, str]:
    """DEVICE_defaults as written in the kit's generator file (key -> Tcl word)."""
    if device not in GENERATORS:
        raise InputError(f"unknown device {device!r}; supported: {', '.join(GENERATORS)}")
    return dict(_defaults(str(generator_file(device)), device))


# ---------------------------------------------------------------- values

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def _is_int_word(word: str) -> bool:
    return re.fullmatch(r"[+-]?\d+", word) is not None


def _is_number_word(word: str) -> bool:
    return re.fullmatch(_NUMBER, word) is not None


def length_um(key: str, value) -> float:
    """A length in um from 0.74, "0.74", "0.74u", "0.74um", "740n" or "0.74e-6".

    A bare number below 1e-3 is taken as metres (SPICE style), any other bare number
    as um. The result lies on LENGTH_GRID.
    """
    if isinstance(value, bool):
        raise InputError(f"{key}={value!r} is not a length")
    if isinstance(value, (int, float)):
        number, scale = float(value), None
    else:
        text = str(value).strip()
        m = re.fullmatch(r"(" + _NUMBER + r")(um|[fpnum])?", text)
        if not m:
            raise InputError(f"{key}={value!r} is not a length (write 0.74, 0.74u or 0.74e-6)")
        number = float(m.group(1))
        scale = m.group(2)
    if not math.isfinite(number):
        raise InputError(f"{key}={value!r} is not a finite length")
    if scale == "um":
        um = number
    elif scale:
        um = number * _SI[scale] * 1e6
    elif abs(number) < 1e-3 and number != 0:
        um = number * 1e6
    else:
        um = number
    steps = um / LENGTH_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise InputError(f"{key}={value!r} is {um} um, off the {LENGTH_GRID} um grid")
    return round(round(steps) * LENGTH_GRID, 3)


def _integer(key: str, value) -> int:
    if isinstance(value, bool):
        raise InputError(f"{key}={value!r} is not an integer")
    if isinstance(value, int):
        return value
    text = str(value).strip()
    try:
        number = float(text)
    except ValueError:
        raise InputError(f"{key}={value!r} is not an integer") from None
    if not math.isfinite(number) or number != int(number):
        raise InputError(f"{key}={value!r} is not an integer")
    return int(number)


def _number(key: str, value) -> float:
    if isinstance(value, bool):
        raise InputError(f"{key}={value!r} is not a number")
    text = str(value).strip()
    m = re.fullmatch(r"(" + _NUMBER + r")([fpnum])?", text)
    if not m:
        raise InputError(f"{key}={value!r} is not a number")
    number = float(m.group(1)) * (_SI[m.group(2)] if m.group(2) else 1.0)
    if not math.isfinite(number):
        raise InputError(f"{key}={value!r} is not a finite number")
    return float(repr(number))


def normalise(device: str, params: dict) -> tuple[dict, dict]:
    """(given, merged): the given values in Magic's units, and the full parameter set.

    merged holds every numeric default of DEVICE_defaults with the given values over it.
    """
    base = defaults(device)
    given = {}
    for key, value in params.items():
        if key not in base:
            raise InputError(f"{device} has no parameter {key!r}")
        if key in FIXED_KEYS:
            raise InputError(f"{device}: {key!r} is the generator's limit or label, not a device parameter")
        word = base[key]
        if key in LENGTH_KEYS:
            v = length_um(key, value)
        elif _is_int_word(word):
            v = _integer(key, value)
        elif _is_number_word(word):
            v = _number(key, value)
        else:
            raise InputError(f"{device}: {key!r} is not a numeric parameter")
        if key in POSITIVE_KEYS and v <= 0:
            raise InputError(f"{device}: {key}={value!r} must be greater than zero")
        given[key] = v
    merged = {}
    for key, word in base.items():
        if key in FIXED_KEYS:
            continue
        if key in given:
            merged[key] = given[key]
        elif key in LENGTH_KEYS:
            merged[key] = length_um(key, word)
        elif _is_int_word(word):
            merged[key] = int(word)
        elif _is_number_word(word):
            merged[key] = float(word)
    return given, merged


def tcl_word(value) -> str:
    """A number as Magic reads it: integers plain, lengths as plain decimals."""
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def cache_key(device: str, merged: dict) -> str:
    """12 hex digits of sha256 over the device, its parameters, Magic and the tech file."""
    extra = extra_tcl()
    record = {
        "device": device,
        "params": {k: tcl_word(v) for k, v in sorted(merged.items())},
        "magic_version": magic_version(),
        "tech_sha256": tech_hash(),
        "generator_sha256": generator_hash(device),
        "drawer_sha256": drawer_hash(device),
        "extra_tcl_sha256": _sha256(extra) if extra else None,
    }
    blob = json.dumps(record, sort_keys=True).encode()
    return hashlib.sha256(blob).hexdigest()[:12]


def cell_name(device: str, key: str) -> str:
    return f"{device}_{key}"


# ---------------------------------------------------------------- Magic

SCRIPT = r"""
if {[catch {
    {EXTRA}
    set given [dict create {GIVEN}]
    set p [dict merge [sg13g2::{DEVICE}_defaults] $given]
    set p2 [sg13g2::{DEVICE}_check $p]
    set changed {}
    dict for {k v} $given {
        set c [dict get $p2 $k]
        if {[string is double -strict $c] && [string is double -strict $v]} {
            if {abs($c - $v) > 1e-9} {lappend changed $k $v $c}
        } elseif {$c ne $v} {lappend changed $k $v $c}
    }
    puts "RW_CHECKED"
    if {[llength $changed] > 0} {
        puts "RW_CHANGED [list $changed]"
    } else {
        load {CELL} -silent
        box values 0 0 0 0
        sg13g2::{DEVICE}_draw $p2
        puts "RW_FEEDBACK [feedback count]"
        gds write {GDS}
        puts "RW_WRITTEN"
    }
} err]} {
    puts "RW_ERROR [string map {"\n" " | "} $err]"
}
puts "RW_DONE"
quit -noprompt
"""


@dataclass
class MagicRun:
    changed: list[tuple[str, str, str]]   # (key, given, after the check)
    gds: Path | None
    error: str | None                     # why the run failed, or None
    log: str


def run_magic(device: str, given: dict, cell: str, workdir: Path) -> MagicRun:
    """Run DEVICE_check and, if it changes no given value, DEVICE_draw, in workdir."""
    gds = workdir / f"{cell}.gds"
    extra = extra_tcl()
    script = (SCRIPT.replace("{EXTRA}", f"source {{{extra}}}" if extra else "")
              .replace("{GIVEN}", " ".join(f"{k} {tcl_word(v)}" for k, v in given.items()))
              .replace("{DEVICE}", device)
              .replace("{CELL}", cell)
              .replace("{GDS}", "{" + str(gds) + "}"))
    path = workdir / "device.tcl"
    path.write_text(script)
    cmd = [tech.MAGIC, "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(path)]
    try:
        out = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, check=False)
    except OSError as exc:
        raise DeviceError(f"cannot run Magic ({tech.MAGIC}): {exc}") from None
    log = out.stdout + out.stderr
    lines = out.stdout.splitlines()
    marks = [ln for ln in lines if ln.startswith(MARK)]

    def first(tag):
        for ln in marks:
            if ln == MARK + tag or ln.startswith(MARK + tag + " "):
                return ln[len(MARK + tag):].strip()
        return None

    changed: list[tuple[str, str, str]] = []
    if first("DONE") is None:
        return MagicRun(changed, None, f"Magic ended without finishing the script (exit {out.returncode})", log)
    err = first("ERROR")
    if err is not None:
        return MagicRun(changed, None, f"Tcl error: {err}", log)
    if first("CHECKED") is None:
        return MagicRun(changed, None, "no check result from Magic", log)
    ch = first("CHANGED")
    if ch is not None:
        words = _tcl_list(ch)
        words = _tcl_list(words[0]) if len(words) == 1 else words
        changed = [tuple(words[i:i + 3]) for i in range(0, len(words) - 2, 3)]
        return MagicRun(changed, None, None, log)
    fb = first("FEEDBACK")
    if fb is None or not fb.isdigit():
        return MagicRun(changed, None, f"no feedback count from Magic ({fb!r})", log)
    if int(fb) != 0:
        return MagicRun(changed, None, f"feedback count {fb} after drawing", log)
    if first("WRITTEN") is None or not gds.is_file():
        return MagicRun(changed, None, "Magic wrote no GDS", log)
    return MagicRun(changed, gds, None, log)


def gds_layers(path: Path) -> tuple[set[tuple[int, int]], list[str]]:
    """((layer, datatype) pairs with shapes, top cell names) of a GDS file."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(path))
    tops = [c.name for c in ly.top_cells()]
    found = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for top in ly.top_cells():
            if not db.Region(top.begin_shapes_rec(li)).is_empty():
                found.add((info.layer, info.datatype))
    return found, tops


def check_gds(device: str, path: Path, cell: str) -> str | None:
    """Why the GDS is not a usable DEVICE, or None: one top cell, every expected layer."""
    found, tops = gds_layers(path)
    if tops != [cell]:
        return f"GDS top cells {tops}, expected [{cell!r}]"
    missing = [name for name in tech.EXPECTED_LAYERS[device] if tech.LAYERS[name] not in found]
    if missing:
        return f"expected layer(s) missing from the GDS: {', '.join(missing)}"
    return None


# ---------------------------------------------------------------- the cache

def _atomic_write(path: Path, data: bytes) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def _cached(device: str, key: str) -> DeviceResult | None:
    folder = cache_root() / device
    meta, gds = folder / f"{key}.json", folder / f"{key}.gds"
    if not (meta.is_file() and gds.is_file()):
        return None
    try:
        rec = json.loads(meta.read_text())
    except (OSError, ValueError):
        return None
    if rec.get("key") != key or rec.get("status") not in ("magic", "fallback"):
        return None
    return DeviceResult(device, key, rec["cell"], gds, rec["status"], rec.get("reason"), rec["params"])


def make(device: str, params: dict | None = None, **kw) -> DeviceResult:
    """The cached device for these parameters, drawn by Magic or by an allowed fallback."""
    params = dict(params or {}, **kw)
    if device not in GENERATORS:
        raise InputError(f"unknown device {device!r}; supported: {', '.join(GENERATORS)}")
    given, merged = normalise(device, params)
    key = cache_key(device, merged)
    hit = _cached(device, key)
    if hit:
        if hit.status == "fallback" and not tech.expected_fallback(device, merged):
            raise DeviceError(f"{device}: cached fallback ({hit.reason}) is no longer allowed by tech.py")
        return hit
    cell = cell_name(device, key)

    with tempfile.TemporaryDirectory(prefix=f"ratioweight-{device}-") as tmp:
        run = run_magic(device, given, cell, Path(tmp))
        reason = None
        if run.changed:
            reason = "check changed " + ", ".join(f"{k} from {a} to {b}" for k, a, b in run.changed)
        elif run.error:
            reason = run.error
        else:
            bad = check_gds(device, run.gds, cell)
            if bad:
                reason = bad
        if reason is None:
            data = run.gds.read_bytes()
            status = "magic"
        else:
            allowed = tech.expected_fallback(device, merged)
            if not allowed:
                raise DeviceError(f"{device}: {reason}; no fallback is allowed for {device} with "
                                  + " ".join(f"{k}={tcl_word(v)}" for k, v in given.items()))
            reason = f"{reason} ({allowed})"
            from .devices import DrawError, draw
            out = Path(tmp) / f"{cell}.fallback.gds"
            try:
                draw(device, merged, cell, out)
            except DrawError as exc:
                raise DeviceError(f"{device}: {reason}; the fallback drawer cannot draw it: {exc}") from None
            bad = check_gds(device, out, cell)
            if bad:
                raise DeviceError(f"{device}: fallback drawer: {bad}")
            data = out.read_bytes()
            status = "fallback"

    folder = cache_root() / device
    gds = folder / f"{key}.gds"
    record = {
        "device": device,
        "key": key,
        "cell": cell,
        "gds": gds.name,
        "params": merged,
        "given": given,
        "units": "um for w, l and tabwidth; integers as Magic's",
        "magic_version": magic_version(),
        "tech_file": str(tech.magic_tech()),
        "tech_sha256": tech_hash(),
        "generator_sha256": generator_hash(device),
        "drawer_sha256": drawer_hash(device),
        "extra_tcl": str(extra_tcl()) if extra_tcl() else None,
        "status": status,
        "reason": reason,
    }
    _atomic_write(gds, data)
    _atomic_write(folder / f"{key}.json", (json.dumps(record, indent=1, sort_keys=True) + "\n").encode())
    return DeviceResult(device, key, cell, gds, status, reason, merged)


def device(name: str, **params) -> Path:
    """Path of the cached GDS of one device; w per finger, lengths in um or SPICE notation."""
    return make(name, params).path


def assemble_report(root: Path | None = None) -> Path:
    """Write ROOT/report.json from every DEVICE/KEY.json under the cache root."""
    root = root or cache_root()
    devices = []
    for meta in sorted(root.glob("*/*.json")):
        try:
            rec = json.loads(meta.read_text())
        except ValueError as exc:
            raise DeviceError(f"{meta}: {exc}") from None
        if not isinstance(rec, dict) or not {"device", "key", "status"} <= rec.keys():
            raise DeviceError(f"{meta}: not a device record")
        devices.append(rec)
    report = {
        "devices": devices,
        "count": len(devices),
        "fallbacks": [{"device": r["device"], "key": r["key"], "reason": r["reason"]}
                      for r in devices if r["status"] == "fallback"],
    }
    out = root / "report.json"
    _atomic_write(out, (json.dumps(report, indent=1, sort_keys=True) + "\n").encode())
    return out


# ---------------------------------------------------------------- CLI

USAGE = "usage: python -m ratioweight.dev DEVICE key=value...  |  python -m ratioweight.dev report"


def parse_args(args: list[str]) -> tuple[str, dict]:
    if not args:
        raise InputError(USAGE)
    params = {}
    for word in args[1:]:
        key, eq, value = word.partition("=")
        if not eq or not key or not value:
            raise InputError(f"argument {word!r} is not key=value")
        if key in params:
            raise InputError(f"parameter {key!r} given twice")
        params[key] = value
    return args[0], params


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        if args[:1] == ["report"] and len(args) == 1:
            print(display_path(assemble_report()))
            return 0
        name, params = parse_args(args)
        print(make(name, params).line())
        return 0
    except InputError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    except (DeviceError, RuntimeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
