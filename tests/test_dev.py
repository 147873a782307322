"""The Magic device cache (ratioweight/dev.py) and the cap_cmim fallback drawer.

Devices from the cache are compared with Magic's own output by KLayout XOR; R4 (units,
w per finger) and R5 (fallback, Tcl error, missing layer, feedback, early exit) each get
a case; bad input must fail with one line on stderr and leave the cache as it was.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import dev, tech
from ratioweight.devices import DrawError
from ratioweight.devices import cap_cmim as cmim_drawer

ROOT = Path(__file__).resolve().parent.parent
STUBS = Path(__file__).resolve().parent / "cases"

# Parameters used inside cells (architecture section 4) and two more sets.
NMOS_SETS = [
    {"w": 0.74, "l": 0.13, "nf": 1, "guard": 0, "viasrc": 0, "viadrn": 0, "viagate": 0, "topc": 1, "botc": 0},
    {"w": 2.0, "l": 0.5, "nf": 3, "guard": 0, "viasrc": 0, "viadrn": 0, "viagate": 0, "topc": 0, "botc": 1},
]
PMOS_SETS = [
    {"w": 1.12, "l": 0.13, "nf": 2, "guard": 0, "viasrc": 0, "viadrn": 0, "viagate": 0, "topc": 1, "botc": 0},
    {"w": 0.6, "l": 0.15, "nf": 1, "guard": 1, "topc": 1, "botc": 1},
]


@pytest.fixture
def cache(tmp_path, monkeypatch):
    """A fresh cache folder for one test; no extra Tcl."""
    root = tmp_path / "devices"
    monkeypatch.setenv(dev.ENV_CACHE, str(root))
    monkeypatch.delenv(dev.ENV_EXTRA, raising=False)
    return root


def tree(root: Path) -> dict:
    """Every file under root with its bytes (empty when root does not exist)."""
    if not root.exists():
        return {}
    return {str(p.relative_to(root)): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def run_cli(*args, env_extra=None):
    env = dict(os.environ)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "ratioweight.dev", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def magic_direct(device: str, params: dict, cell: str, out: Path) -> Path:
    """Draw DEVICE with Magic by the plain recipe (defaults, check, draw, gds write)."""
    words = " ".join(f"{k} {v}" for k, v in params.items())
    script = out.parent / f"{cell}.tcl"
    script.write_text(
        f"set p [dict merge [sg13g2::{device}_defaults] {{{words}}}]\n"
        f"set p2 [sg13g2::{device}_check $p]\n"
        f"load {cell} -silent\n"
        "box values 0 0 0 0\n"
        f"sg13g2::{device}_draw $p2\n"
        'puts "FEEDBACK [feedback count]"\n'
        f"gds write {out}\n"
        "quit -noprompt\n")
    res = subprocess.run([tech.MAGIC, "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)],
                         cwd=out.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert "FEEDBACK 0" in res.stdout, res.stdout + res.stderr
    assert out.is_file(), res.stdout + res.stderr
    return out


def read(path: Path):
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1, [c.name for c in tops]
    return ly, tops[0]


def layer_regions(path: Path) -> dict:
    ly, top = read(path)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        region = db.Region(top.begin_shapes_rec(li))
        region.merge()
        out[(info.layer, info.datatype)] = region
    return out


def texts(path: Path) -> set:
    ly, top = read(path)
    found = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                t = shape.text.transformed(it.trans())
                found.add((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return found


def xor_layers(a: Path, b: Path) -> dict:
    """(layer, datatype) -> XOR area in dbu^2, for every layer with shapes in a or b."""
    ra, rb = layer_regions(a), layer_regions(b)
    diff = {}
    for key in set(ra) | set(rb):
        x = ra.get(key, db.Region()) ^ rb.get(key, db.Region())
        diff[key] = x.area()
    return diff


def assert_same_layout(a: Path, b: Path):
    diff = xor_layers(a, b)
    assert diff and all(v == 0 for v in diff.values()), diff
    ta, tb = texts(a), texts(b)
    assert ta == tb


# ------------------------------------------------------------------ against Magic

@pytest.mark.parametrize("device,params", [("sg13_lv_nmos", p) for p in NMOS_SETS]
                         + [("sg13_lv_pmos", p) for p in PMOS_SETS])
def test_cache_equals_magic(cache, tmp_path, device, params):
    res = dev.make(device, params)
    assert res.status == "magic" and res.reason is None
    assert res.path == cache / device / f"{res.key}.gds"
    direct = magic_direct(device, params, "direct", tmp_path / "direct.gds")
    assert_same_layout(res.path, direct)
    meta = json.loads((cache / device / f"{res.key}.json").read_text())
    assert meta["status"] == "magic" and meta["magic_version"] == dev.magic_version()
    assert meta["tech_sha256"] == dev.tech_hash()
    assert meta["params"]["w"] == params["w"]
    for name in tech.EXPECTED_LAYERS[device]:
        assert not layer_regions(res.path)[tech.LAYERS[name]].is_empty(), name


def test_cell_name_is_device_and_key(cache):
    res = dev.make("sg13_lv_nmos", NMOS_SETS[0])
    ly, top = read(res.path)
    assert top.name == f"sg13_lv_nmos_{res.key}" == res.cell
    assert dev.device("sg13_lv_nmos", **NMOS_SETS[0]) == res.path


# ------------------------------------------------------------------ R4: units

def test_units_give_one_key_and_one_layout(tmp_path, monkeypatch):
    monkeypatch.delenv(dev.ENV_EXTRA, raising=False)
    base = dict(NMOS_SETS[0])
    results = []
    for i, w in enumerate(["0.74u", "0.74e-6", "0.74"]):
        monkeypatch.setenv(dev.ENV_CACHE, str(tmp_path / f"c{i}"))
        results.append(dev.make("sg13_lv_nmos", dict(base, w=w)))
    assert len({r.key for r in results}) == 1
    assert all(r.params["w"] == 0.74 for r in results)
    assert_same_layout(results[0].path, results[1].path)
    assert_same_layout(results[0].path, results[2].path)


@pytest.mark.parametrize("value,um", [
    ("0.74u", 0.74), ("0.74e-6", 0.74), ("0.74", 0.74), (0.74, 0.74), ("740n", 0.74),
    ("0.74um", 0.74), ("1.5E-6", 1.5), ("2", 2.0), (2, 2.0), ("0.001", 0.001), ("0.00099", 990.0),
])
def test_length_um(value, um):
    assert dev.length_um("w", value) == um


@pytest.mark.parametrize("value", ["abc", "0.74x", "", "0.7405", "0.74uu", "nan", "inf", True])
def test_length_um_rejects(value):
    with pytest.raises(dev.InputError):
        dev.length_um("w", value)


def channels(path: Path) -> list:
    regions = layer_regions(path)
    gate = regions[tech.LAYERS["Activ"]] & regions[tech.LAYERS["GatPoly"]]
    return [p.bbox() for p in gate.each()]


@pytest.mark.parametrize("w,l,nf", [(0.74, 0.13, 2), (0.5, 0.2, 3)])
def test_finger_width_is_w(cache, w, l, nf):
    """Activ AND GatPoly: nf channels, each w across the poly and l along it."""
    res = dev.make("sg13_lv_nmos", dict(NMOS_SETS[0], w=w, l=l, nf=nf))
    dbu = tech.DBU
    boxes = channels(res.path)
    assert len(boxes) == nf
    for box in boxes:
        # GatPoly runs along y in Magic's generator: channel width is the y extent.
        assert round(box.height() * dbu, 3) == w
        assert round(box.width() * dbu, 3) == l


# ------------------------------------------------------------------ R5: limits and failures

def test_wmin_is_drawn_and_just_under_it_stops(cache):
    res = dev.make("sg13_lv_nmos", dict(NMOS_SETS[0], w=0.15))
    assert res.status == "magic"
    before = tree(cache)
    r = run_cli("sg13_lv_nmos", "w=0.149", "l=0.13", env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode != 0 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1
    assert "w from 0.149 to 0.15" in r.stderr
    assert tree(cache) == before


def test_unlisted_fallback_stops(cache):
    r = run_cli("sg13_lv_nmos", "w=0.1", env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode != 0 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and "w from 0.1 to 0.15" in r.stderr
    assert "no fallback is allowed" in r.stderr
    assert tree(cache) == {}


def test_cmim_under_2um_falls_back_with_reason(cache):
    r = run_cli("cap_cmim", "w=1.2", "l=1.2", env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("fallback: cap_cmim: ")
    assert "w from 1.2 to 2" in lines[0] and "l from 1.2 to 2" in lines[0]
    gds = Path(lines[0].rsplit(" -> ", 1)[1])
    if not gds.is_absolute():
        gds = ROOT / gds
    assert gds.is_file() and gds.parent == cache / "cap_cmim"
    meta = json.loads(gds.with_suffix(".json").read_text())
    assert meta["status"] == "fallback" and "w from 1.2 to 2" in meta["reason"]
    regions = layer_regions(gds)
    mim = regions[tech.LAYERS["MIM"]]
    assert mim.bbox() == db.Box(-600, -600, 600, 600)
    for name in tech.EXPECTED_LAYERS["cap_cmim"]:
        assert not regions[tech.LAYERS[name]].is_empty(), name
    # Vmim inside MIM by MIM.d, Metal5 round MIM by MIM.c, TopMetal1 at TM1.a.
    vmim = regions[tech.LAYERS["Vmim"]]
    assert (vmim - mim.sized(-int(round(tech.RULES["MIM.d"] / tech.DBU)))).is_empty()
    m5 = regions[tech.LAYERS["Metal5"]]
    assert (mim.sized(int(round(tech.RULES["MIM.c"] / tech.DBU))) - m5).is_empty()
    tm1 = regions[tech.LAYERS["TopMetal1"]].bbox()
    assert min(tm1.width(), tm1.height()) * tech.DBU >= tech.RULES["TM1.a"] - 1e-9
    # A second run is a cache hit and prints the same line.
    again = run_cli("cap_cmim", "w=1.2", "l=1.2", env_extra={dev.ENV_CACHE: str(cache)})
    assert again.stdout == r.stdout


def test_cmim_at_2um_is_magic_and_just_under_falls_back(cache):
    at = dev.make("cap_cmim", {"w": 2, "l": 2})
    assert at.status == "magic"
    under = dev.make("cap_cmim", {"w": "1.99", "l": 2})
    assert under.status == "fallback"
    assert "w from 1.99 to 2" in under.reason and "l from" not in under.reason


def test_cmim_drawer_at_2um_equals_magic(tmp_path):
    """The drawer at Magic's smallest size draws what Magic draws, layer by layer."""
    direct = magic_direct("cap_cmim", {"w": 2.0, "l": 2.0}, "direct", tmp_path / "direct.gds")
    drawn = cmim_drawer.write({"w": 2.0, "l": 2.0}, "drawn", tmp_path / "drawn.gds")
    assert_same_layout(direct, drawn)


def test_cmim_drawer_unequal_sides_both_orders(tmp_path):
    for w, l in ((1.9, 1.2), (1.2, 1.9)):
        path = cmim_drawer.write({"w": w, "l": l}, "c", tmp_path / f"c{w}_{l}.gds")
        mim = layer_regions(path)[tech.LAYERS["MIM"]].bbox()
        assert (mim.width() * tech.DBU, mim.height() * tech.DBU) == pytest.approx((w, l))


@pytest.mark.parametrize("w,l", [(1.13, 1.5), (1.5, 1.13), (1.14, 1.14), (1.145, 1.5), (1.5, 1.145)])
def test_cmim_drawer_refuses_below_the_rules(tmp_path, w, l):
    """Under MIM.a (1.14 um), under MIM.f (1.30 um2: 1.14 x 1.14 = 1.2996), off grid."""
    with pytest.raises(DrawError):
        cmim_drawer.write({"w": w, "l": l}, "c", tmp_path / "c.gds")


def test_cmim_drawer_just_inside_the_rules(tmp_path):
    path = cmim_drawer.write({"w": 1.14, "l": 1.15}, "c", tmp_path / "c.gds")
    assert layer_regions(path)[tech.LAYERS["MIM"]].area() * tech.DBU ** 2 == pytest.approx(1.311)


def test_cmim_too_small_for_any_drawer_stops(cache):
    r = run_cli("cap_cmim", "w=1.0", "l=1.5", env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode != 0 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and "MIM.a" in r.stderr
    assert tree(cache) == {}


@pytest.mark.parametrize("stub,message", [
    ("draw_error.tcl", "Tcl error: stub: sg13_lv_nmos_draw failed"),
    ("no_metal1.tcl", "expected layer(s) missing from the GDS: Cont, Metal1"),
    ("feedback.tcl", "feedback count 1 after drawing"),
    ("exit_early.tcl", "Magic ended without finishing the script"),
])
def test_failed_run_stops(cache, stub, message):
    r = run_cli("sg13_lv_nmos", "w=0.74", "l=0.13",
                env_extra={dev.ENV_CACHE: str(cache), dev.ENV_EXTRA: str(STUBS / stub)})
    assert r.returncode != 0 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and message in r.stderr, r.stderr
    assert tree(cache) == {}


def test_no_magic_output_fails(cache, monkeypatch):
    """A Magic that prints nothing (here `true`) is a failure, never a pass."""
    monkeypatch.setattr(dev, "magic_version", lambda: "8.3.629")
    monkeypatch.setattr(tech, "MAGIC", "true")
    with pytest.raises(dev.DeviceError, match="ended without finishing"):
        dev.make("sg13_lv_nmos", NMOS_SETS[0])
    assert tree(cache) == {}


def test_missing_extra_tcl_fails(cache, monkeypatch):
    monkeypatch.setenv(dev.ENV_EXTRA, str(STUBS / "nokit_missing.tcl"))
    with pytest.raises(dev.DeviceError, match="no such file"):
        dev.make("sg13_lv_nmos", NMOS_SETS[0])
    assert tree(cache) == {}


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("args", [
    ["nokit_fet", "w=0.74"],
    ["sg13_lv_nmos", "wdith=0.74"],
    ["sg13_lv_nmos", "w=abc"],
    ["sg13_lv_nmos", "w=-1"],
    ["sg13_lv_nmos", "w=0"],
    ["sg13_lv_nmos", "nf=1.5"],
    ["sg13_lv_nmos", "nf=0"],
    ["sg13_lv_nmos", "w"],
    ["sg13_lv_nmos", "w=0.74", "w=1"],
    ["sg13_lv_nmos", "wmin=0.1"],
    ["sg13_lv_nmos", "class=resistor"],
    ["cap_cmim", "l=-2u"],
    [],
])
def test_bad_input(cache, args):
    cache.mkdir(parents=True)
    (cache / "keep.txt").write_text("x")
    before = tree(cache)
    r = run_cli(*args, env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode != 0
    assert r.stdout == ""
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("error: "), r.stderr
    assert tree(cache) == before
    assert sorted(p.name for p in cache.rglob("*")) == ["keep.txt"]


# ------------------------------------------------------------------ cache key

def test_key_follows_tech_and_magic(monkeypatch):
    monkeypatch.delenv(dev.ENV_EXTRA, raising=False)
    _, merged = dev.normalise("sg13_lv_nmos", NMOS_SETS[0])
    key = dev.cache_key("sg13_lv_nmos", merged)
    assert key == dev.cache_key("sg13_lv_nmos", dict(merged))
    monkeypatch.setattr(dev, "tech_hash", lambda: "0" * 64)
    key_tech = dev.cache_key("sg13_lv_nmos", merged)
    monkeypatch.setattr(dev, "magic_version", lambda: "8.3.630")
    key_both = dev.cache_key("sg13_lv_nmos", merged)
    monkeypatch.undo()
    monkeypatch.setattr(dev, "magic_version", lambda: "8.3.630")
    key_magic = dev.cache_key("sg13_lv_nmos", merged)
    assert len({key, key_tech, key_magic, key_both}) == 4


def test_key_follows_parameters_and_extra_tcl(monkeypatch):
    monkeypatch.delenv(dev.ENV_EXTRA, raising=False)
    _, a = dev.normalise("sg13_lv_nmos", {"w": 0.74})
    _, b = dev.normalise("sg13_lv_nmos", {"w": 0.75})
    _, c = dev.normalise("sg13_lv_nmos", {"w": 0.74, "l": 0.13})
    assert dev.cache_key("sg13_lv_nmos", a) != dev.cache_key("sg13_lv_nmos", b)
    # l = 0.13 is the default: the same device, the same key.
    assert dev.cache_key("sg13_lv_nmos", a) == dev.cache_key("sg13_lv_nmos", c)
    plain = dev.cache_key("sg13_lv_nmos", a)
    monkeypatch.setenv(dev.ENV_EXTRA, str(STUBS / "draw_error.tcl"))
    assert dev.cache_key("sg13_lv_nmos", a) != plain


def test_new_magic_version_does_not_reuse(cache, monkeypatch):
    first = dev.make("sg13_lv_nmos", NMOS_SETS[0])
    monkeypatch.setattr(dev, "magic_version", lambda: "8.3.630")
    second = dev.make("sg13_lv_nmos", NMOS_SETS[0])
    assert second.key != first.key and second.path.is_file() and first.path.is_file()
    assert json.loads(second.path.with_suffix(".json").read_text())["magic_version"] == "8.3.630"


def test_atomic_write_leaves_no_temporaries(cache):
    dev.make("sg13_lv_nmos", NMOS_SETS[0])
    names = [p.name for p in (cache / "sg13_lv_nmos").iterdir()]
    assert len(names) == 2 and not any(n.startswith(".") or n.endswith(".tmp") for n in names)


# ------------------------------------------------------------------ report

def test_report_assembled_from_records(cache):
    dev.make("sg13_lv_nmos", NMOS_SETS[0])
    dev.make("cap_cmim", {"w": 1.2, "l": 1.3})
    out = dev.assemble_report()
    assert out == cache / "report.json"
    report = json.loads(out.read_text())
    assert report["count"] == 2
    assert {d["device"]: d["status"] for d in report["devices"]} == {"sg13_lv_nmos": "magic", "cap_cmim": "fallback"}
    assert [f["device"] for f in report["fallbacks"]] == ["cap_cmim"]
    r = run_cli("report", env_extra={dev.ENV_CACHE: str(cache)})
    assert r.returncode == 0 and r.stdout.strip().endswith("report.json")


def test_report_fails_on_garbled_record(cache):
    dev.make("sg13_lv_nmos", NMOS_SETS[0])
    (cache / "sg13_lv_nmos" / "bad.json").write_text("{not json")
    with pytest.raises(dev.DeviceError, match="bad.json"):
        dev.assemble_report()
    (cache / "sg13_lv_nmos" / "bad.json").write_text('{"device": "sg13_lv_nmos"}')
    with pytest.raises(dev.DeviceError, match="not a device record"):
        dev.assemble_report()


def test_key_follows_the_fallback_drawer(monkeypatch):
    monkeypatch.delenv(dev.ENV_EXTRA, raising=False)
    _, merged = dev.normalise("cap_cmim", {"w": 1.2, "l": 1.2})
    key = dev.cache_key("cap_cmim", merged)
    assert dev.drawer_hash("cap_cmim") is not None and dev.drawer_hash("sg13_lv_nmos") is None
    monkeypatch.setattr(dev, "drawer_hash", lambda device: "0" * 64)
    assert dev.cache_key("cap_cmim", merged) != key


def test_cached_fallback_no_longer_listed_stops(cache, monkeypatch):
    assert dev.make("cap_cmim", {"w": 1.2, "l": 1.2}).status == "fallback"
    monkeypatch.setattr(tech, "expected_fallback", lambda device, params: None)
    with pytest.raises(dev.DeviceError, match="no longer allowed"):
        dev.make("cap_cmim", {"w": 1.2, "l": 1.2})
