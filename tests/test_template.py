"""Measures the row template (ratioweight.template) again on the kit's sg13g2_stdcell GDS
and LEF, read in place, and derives the device bands from the rule values in tech.RULES.

Run with -s to see the notes on the kit's own gate extents and implant variants.
"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import tech
from ratioweight import template as T
from ratioweight.tech import LAYERS, RULES

STDCELL = Path("libs.ref") / "sg13g2_stdcell"
GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"

# Kit cells measured; the cells beside ours (architecture section 5) and a few plain ones.
SAMPLE = [
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_mux2_1",
    "sg13g2_mux2_2",
    "sg13g2_ebufn_2",
    "sg13g2_einvn_2",
    "sg13g2_einvn_4",
    "sg13g2_mux4_1",
    "sg13g2_dfrbp_1",
]

# Items that these kit cells draw otherwise than the template (their NWell and pSD reach
# further down, or the tap pSD further out). Printed as notes; every other item of every
# sampled cell must equal the template.
KIT_OWN = {
    "sg13g2_ebufn_2": {"tap_psd"},
    "sg13g2_mux4_1": {"nwell", "psd_pmos"},
    "sg13g2_dfrbp_1": {"nwell", "psd_pmos", "tap_psd"},
}

DBU = tech.DBU


def dbu(value):
    """um to database units (integers, so that comparisons are exact)."""
    return int(round(value / DBU))


def um(v):
    return round(v * DBU, 3)


# ---------------------------------------------------------------- reading the kit


def kit_files(root):
    """The kit's stdcell GDS, LEF and tech LEF under root; FileNotFoundError naming any missing."""
    root = Path(root)
    paths = [root / GDS, root / LEF, root / TECH_LEF]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise FileNotFoundError("kit file missing: " + ", ".join(missing))
    return paths


def read_lef(path):
    """CoreSite size and each MACRO's (width, height, site) from a cell LEF, in um."""
    text = Path(path).read_text()
    site = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite\b", text, re.M | re.S)
    if not site:
        raise ValueError(f"{path}: no SITE CoreSite")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", site.group(1))
    if not size:
        raise ValueError(f"{path}: SITE CoreSite has no SIZE")
    macros = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        msize = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
        msite = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        if not msize:
            raise ValueError(f"{path}: MACRO {name} has no SIZE")
        macros[name] = (float(msize.group(1)), float(msize.group(2)), msite.group(1) if msite else None)
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    return (float(size.group(1)), float(size.group(2))), macros


def read_layer_pitches(path):
    """Routing PITCH of each LAYER in a tech LEF, in um."""
    text = Path(path).read_text()
    pitches = {}
    for m in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        p = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", m.group(2), re.M)
        if p:
            pitches[m.group(1)] = float(p.group(1))
    if not pitches:
        raise ValueError(f"{path}: no LAYER with a PITCH")
    return pitches


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"{path}: dbu {layout.dbu}, expected {DBU}")
    return layout


@pytest.fixture(scope="module")
def kit():
    try:
        gds, lef, tech_lef = kit_files(tech.pdk_root())
    except (RuntimeError, FileNotFoundError) as e:
        pytest.fail(f"the template test needs the kit's sg13g2_stdcell: {e}")
    return {"layout": read_gds(gds), "lef": read_lef(lef), "pitches": read_layer_pitches(tech_lef)}


# ---------------------------------------------------------------- measuring a cell


def layer(layout, cell, name):
    """Merged shapes of one kit layer in cell (hierarchy flattened)."""
    l, d = LAYERS[name]
    li = layout.find_layer(l, d)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def full_width_span(region, width, y):
    """The y interval around y over which region covers x 0..width with no gap, or None."""
    ys = sorted({e.p1.y for e in region.edges()} | {e.p2.y for e in region.edges()})
    slabs = list(zip(ys, ys[1:]))
    full = [(db.Region(db.Box(0, lo, width, hi)) - region).is_empty() for lo, hi in slabs]
    at = [i for i, (lo, hi) in enumerate(slabs) if lo <= y < hi]
    if not at or not full[at[0]]:
        return None
    i = j = at[0]
    while i > 0 and full[i - 1]:
        i -= 1
    while j < len(slabs) - 1 and full[j + 1]:
        j += 1
    return (slabs[i][0], slabs[j][1])


def boxes(region):
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each()))


def bbox(region):
    if region.is_empty():
        return None
    b = region.bbox()
    return (b.left, b.bottom, b.right, b.top)


def outline(region):
    """(polygon count, bbox, whether the region is exactly its bbox)."""
    b = bbox(region)
    return (region.count(), b, b is not None and region.area() == region.bbox().area())


def measure(layout, name):
    """The template's items as drawn in one cell, in dbu, keyed as expected() keys them."""
    cell = layout.cell(name)
    if cell is None:
        raise KeyError(f"no cell {name} in the GDS")
    prb = layer(layout, cell, "prBoundary")
    if prb.is_empty():
        raise ValueError(f"{name}: no prBoundary (189/4)")
    w = prb.bbox().right
    h = dbu(T.ROW_H)
    m1, activ, cont = layer(layout, cell, "Metal1"), layer(layout, cell, "Activ"), layer(layout, cell, "Cont")
    psd, nwell = layer(layout, cell, "pSD"), layer(layout, cell, "NWell")

    sub = full_width_span(activ, w, 0)
    well = full_width_span(activ, w, h)
    sub_box = db.Region(db.Box(0, sub[0], w, sub[1])) if sub else db.Region()
    well_box = db.Region(db.Box(0, well[0], w, well[1])) if well else db.Region()
    tap_psd = psd.interacting(sub_box) if sub else db.Region()
    return {
        "box": (prb.count(), bbox(prb)),
        "vss_rail": full_width_span(m1, w, 0),
        "vdd_rail": full_width_span(m1, w, h),
        "metal1_y": (m1.bbox().bottom, m1.bbox().top) if not m1.is_empty() else None,
        "sub_tap": sub,
        "well_tap": well,
        "activ": bbox(activ),
        "sub_tap_cont": boxes(cont.inside(sub_box)),
        "well_tap_cont": boxes(cont.inside(well_box)),
        "tap_psd": outline(tap_psd),
        "well_tap_psd": (psd & well_box).area(),
        "psd_pmos": outline(psd.not_interacting(sub_box)),
        "nwell": outline(nwell),
        "well_tap_in_nwell": (well_box - nwell).is_empty() and not well_box.is_empty(),
    }


def expected(width):
    """The same items as the template gives them for a cell width in dbu."""
    h = dbu(T.ROW_H)
    sites = width // dbu(T.SITE_W)
    c = dbu(RULES["Cnt.a"])

    def conts(yc):
        return [
            (x, yc - c // 2, x + c, yc + c // 2)
            for x in (dbu(T.TAP_CONT_X0) + k * dbu(T.TAP_CONT_PITCH) for k in range(sites))
        ]

    return {
        "box": (1, (0, 0, width, h)),
        "vss_rail": tuple(dbu(v) for v in T.VSS_RAIL),
        "vdd_rail": tuple(dbu(v) for v in T.VDD_RAIL),
        "metal1_y": (dbu(T.VSS_RAIL[0]), dbu(T.VDD_RAIL[1])),
        "sub_tap": tuple(dbu(v) for v in T.SUB_TAP),
        "well_tap": tuple(dbu(v) for v in T.WELL_TAP),
        "activ": (0, dbu(T.SUB_TAP[0]), width, dbu(T.WELL_TAP[1])),
        "sub_tap_cont": conts(0),
        "well_tap_cont": conts(h),
        "tap_psd": (1, (-dbu(T.PSD_OVERHANG), dbu(T.TAP_PSD[0]), width + dbu(T.PSD_OVERHANG), dbu(T.TAP_PSD[1])), True),
        "well_tap_psd": 0,
        "psd_pmos": (1, (-dbu(T.PSD_OVERHANG), dbu(T.PSD_PMOS[0]), width + dbu(T.PSD_OVERHANG), dbu(T.PSD_PMOS[1])), True),
        "nwell": (1, (-dbu(T.NWELL_OVERHANG), dbu(T.NWELL[0]), width + dbu(T.NWELL_OVERHANG), dbu(T.NWELL[1])), True),
        "well_tap_in_nwell": True,
    }


def mismatches(measured, width):
    """Items whose measurement differs from the template, as {item: (measured, expected)}."""
    exp = expected(width)
    return {k: (measured[k], exp[k]) for k in exp if measured[k] != exp[k]}


# ---------------------------------------------------------------- band derivation


def check_bands(nmos, pmos, tap_psd_top, nwell_bottom, psd_pmos_top, sub_tap_top, well_tap_bottom, rules):
    """Each band edge against its rule limit: an edge past its limit breaks the rule, one short
    of it wastes height. Also the gate end caps (Gat.c) against tap Activ (Gat.d). Returns the
    problems found, empty when the bands are exactly the derived ones and the end caps clear."""
    eps = 1e-9
    edges = [
        ("NMOS bottom", nmos[0], tap_psd_top + rules["pSD.j"], +1, "pSD.j from the tap pSD"),
        ("NMOS top", nmos[1], nwell_bottom - rules["NW.d"], -1, "NW.d from the NWell"),
        ("PMOS bottom", pmos[0], nwell_bottom + rules["NW.c"], +1, "NW.c inside the NWell"),
        ("PMOS top", pmos[1], psd_pmos_top - rules["pSD.i"], -1, "pSD.i inside the pSD"),
    ]
    problems = []
    for what, value, limit, inward, rule in edges:
        past = (limit - value) * inward
        if past > eps:
            problems.append(f"{what} {value:.3f} past its limit {limit:.3f} ({rule})")
        elif past < -eps:
            problems.append(f"{what} {value:.3f} short of its limit {limit:.3f} ({rule})")
    cap = rules["Gat.c"] + rules["Gat.d"]
    if nmos[0] - cap < sub_tap_top - eps:
        problems.append(f"NMOS end cap at {nmos[0] - rules['Gat.c']:.3f} within Gat.d of tap Activ {sub_tap_top:.3f}")
    if pmos[1] + cap > well_tap_bottom + eps:
        problems.append(f"PMOS end cap at {pmos[1] + rules['Gat.c']:.3f} within Gat.d of tap Activ {well_tap_bottom:.3f}")
    return problems


def template_bands_args(**nudge):
    args = dict(
        nmos=T.NMOS_BAND,
        pmos=T.PMOS_BAND,
        tap_psd_top=T.TAP_PSD[1],
        nwell_bottom=T.NWELL[0],
        psd_pmos_top=T.PSD_PMOS[1],
        sub_tap_top=T.SUB_TAP[1],
        well_tap_bottom=T.WELL_TAP[0],
        rules=dict(RULES),
    )
    args.update(nudge)
    return args


def gate_extents(layout, name):
    """y extent (um) of NMOS gate Activ (Activ AND GatPoly outside NWell) and PMOS gate Activ."""
    cell = layout.cell(name)
    gates = layer(layout, cell, "Activ") & layer(layout, cell, "GatPoly")
    nwell = layer(layout, cell, "NWell")
    out = {}
    for kind, region in (("NMOS", gates - nwell), ("PMOS", gates & nwell)):
        if region.is_empty():
            raise ValueError(f"{name}: no {kind} gate found")
        b = region.bbox()
        out[kind] = (um(b.bottom), um(b.top))
    return out


# ---------------------------------------------------------------- tests: kit files


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="kit file missing"):
        kit_files(tmp_path / "nokit")
    root = tmp_path / "nokit"
    (root / GDS).parent.mkdir(parents=True)
    (root / GDS).write_bytes(b"")
    with pytest.raises(FileNotFoundError) as err:
        kit_files(root)
    assert "sg13g2_stdcell.lef" in str(err.value) and "sg13g2_stdcell.gds" not in str(err.value)


def test_garbled_lef_fails(tmp_path):
    bad = tmp_path / "garbled.lef"
    bad.write_text("SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\nMACRO x\nEND x\n")
    with pytest.raises(ValueError, match="no SIZE"):
        read_lef(bad)
    bad.write_text("VERSION 5.7 ;\n")
    with pytest.raises(ValueError, match="no SITE CoreSite"):
        read_lef(bad)


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    with pytest.raises(RuntimeError):
        read_gds(bad)


def test_cell_missing_from_gds_fails(kit):
    with pytest.raises(KeyError, match="nokit_inv_1"):
        measure(kit["layout"], "nokit_inv_1")


def test_garbled_tech_lef_fails(tmp_path):
    bad = tmp_path / "garbled_tech.lef"
    bad.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(ValueError, match="no LAYER with a PITCH"):
        read_layer_pitches(bad)


# ---------------------------------------------------------------- tests: site and pins


def test_site_from_lef(kit):
    site, macros = kit["lef"]
    assert T.SITE_NAME == "CoreSite"
    assert site == (T.SITE_W, T.ROW_H)
    for name in SAMPLE:
        w, h, s = macros[name]
        assert s == T.SITE_NAME, name
        assert h == T.ROW_H, name
        assert dbu(w) % dbu(T.SITE_W) == 0, name


def test_pin_grid_from_tech_lef(kit):
    pitches = kit["pitches"]
    assert T.PIN_Y_PITCH == pitches["Metal1"]  # Metal1 horizontal tracks
    assert T.PIN_X_PITCH == pitches["Metal2"] == T.SITE_W  # Metal2 vertical tracks


# ---------------------------------------------------------------- tests: rails, taps, wells


@pytest.mark.parametrize("name", SAMPLE)
def test_kit_cell_matches_template(kit, name):
    layout = kit["layout"]
    measured = measure(layout, name)
    width = measured["box"][1][2]
    assert width == dbu(kit["lef"][1][name][0]), f"{name}: prBoundary width differs from LEF SIZE"
    own = KIT_OWN.get(name, set())
    wrong = mismatches(measured, width)
    for item in sorted(own & wrong.keys()):
        got, exp = wrong[item]
        print(f"note: {name} {item} is the kit's own: {got} (template {exp}, dbu)")
    assert {k: v for k, v in wrong.items() if k not in own} == {}


def test_kit_library_note(kit):
    """How many of the kit's cells carry each template item: a note on the whole library."""
    layout = kit["layout"]
    names = sorted(kit["lef"][1])
    held = dict.fromkeys(expected(dbu(T.SITE_W)), 0)
    for name in names:
        measured = measure(layout, name)
        wrong = mismatches(measured, measured["box"][1][2])
        for item in held:
            held[item] += item not in wrong
    assert names and all(n in names for n in SAMPLE)
    print(f"note: of {len(names)} kit cells: " + ", ".join(f"{k} {v}" for k, v in held.items()))


def test_every_item_held_by_several_kit_cells():
    """No template item rests on fewer than four sampled cells after the kit's variants."""
    for item in expected(dbu(T.SITE_W)):
        holders = [n for n in SAMPLE if item not in KIT_OWN.get(n, set())]
        assert len(holders) >= 4, item


# ---------------------------------------------------------------- tests: the measurement itself


def draw_template_cell(sites, **nudge):
    """A cell drawn from the template numbers (dbu); nudge replaces one item's boxes."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("template_case")
    w, h = sites * dbu(T.SITE_W), dbu(T.ROW_H)
    e = expected(w)
    shapes = {
        "prBoundary": [e["box"][1]],
        "Metal1": [(0, e["vss_rail"][0], w, e["vss_rail"][1]), (0, e["vdd_rail"][0], w, e["vdd_rail"][1])],
        "Activ": [(0, e["sub_tap"][0], w, e["sub_tap"][1]), (0, e["well_tap"][0], w, e["well_tap"][1])],
        "Cont": e["sub_tap_cont"] + e["well_tap_cont"],
        "pSD": [e["tap_psd"][1], e["psd_pmos"][1]],
        "NWell": [e["nwell"][1]],
    }
    shapes.update(nudge)
    for name, bs in shapes.items():
        li = layout.layer(*LAYERS[name])
        for b in bs:
            cell.shapes(li).insert(db.Box(*b))
    return layout


def test_cell_without_prboundary_fails():
    with pytest.raises(ValueError, match="no prBoundary"):
        measure(draw_template_cell(3, prBoundary=[]), "template_case")


def test_cell_without_taps_is_caught():
    got = mismatches(measure(draw_template_cell(3, Activ=[], Cont=[]), "template_case"), 3 * dbu(T.SITE_W))
    assert {"sub_tap", "well_tap", "activ", "sub_tap_cont", "well_tap_cont", "well_tap_in_nwell"} <= got.keys()


def test_template_drawn_cell_measures_clean():
    for sites in (1, 3, 8):
        assert mismatches(measure(draw_template_cell(sites), "template_case"), sites * dbu(T.SITE_W)) == {}


def _nudges(w):
    """One edge of one item moved 5 dbu (0.005 um) past the template, item -> replaced shapes."""
    e = expected(w)
    h = dbu(T.ROW_H)
    sub, well = e["sub_tap"], e["well_tap"]
    m1 = [(0, e["vss_rail"][0], w, e["vss_rail"][1]), (0, e["vdd_rail"][0], w, e["vdd_rail"][1])]
    activ = [(0, sub[0], w, sub[1]), (0, well[0], w, well[1])]
    tp, pp, nw = e["tap_psd"][1], e["psd_pmos"][1], e["nwell"][1]
    sc, wc = e["sub_tap_cont"], e["well_tap_cont"]
    return {
        "vss_rail": {"Metal1": [(0, e["vss_rail"][0], w, e["vss_rail"][1] - 5), m1[1]]},
        "vdd_rail": {"Metal1": [m1[0], (0, e["vdd_rail"][0], w - 5, e["vdd_rail"][1])]},
        "metal1_y": {"Metal1": m1 + [(100, e["vdd_rail"][1], 300, e["vdd_rail"][1] + 5)]},
        "sub_tap": {"Activ": [(0, sub[0], w, sub[1] + 5), activ[1]]},
        "well_tap": {"Activ": [activ[0], (0, well[0] - 5, w, well[1])]},
        "activ": {"Activ": [activ[0], activ[1], (300, sub[0] - 5, 500, sub[0])]},
        "sub_tap_cont": {"Cont": [(sc[0][0] + 5, sc[0][1], sc[0][2] + 5, sc[0][3])] + sc[1:] + wc},
        "well_tap_cont": {"Cont": sc + wc[:-1]},
        "tap_psd": {"pSD": [(tp[0] + 5, tp[1], tp[2], tp[3]), pp]},
        "well_tap_psd": {"pSD": [tp, pp, (100, well[1] - 5, 300, well[1])]},
        "psd_pmos": {"pSD": [tp, (pp[0], pp[1], pp[2], pp[3] + 5)]},
        "nwell": {"NWell": [(nw[0], nw[1] + 5, nw[2], nw[3])]},
        "nwell notch": {"NWell": [(nw[0], nw[1], 300, nw[3]), (300, nw[1] + 5, nw[2], nw[3])]},
        "well_tap_in_nwell": {"NWell": [(nw[0], nw[1], nw[2], well[1] - 5)]},
        "box": {"prBoundary": [(0, 0, w + 5, h)]},
    }


@pytest.mark.parametrize("item", list(_nudges(3 * dbu(T.SITE_W))))
def test_item_nudged_past_template_is_caught(item):
    w = 3 * dbu(T.SITE_W)
    nudge = _nudges(w)[item]
    layout = draw_template_cell(3, **nudge)
    got = mismatches(measure(layout, "template_case"), w)
    assert item.split()[0] in got, f"{item} nudged 0.005 um was not caught: {got}"


# ---------------------------------------------------------------- tests: device bands


def test_bands_derived_from_rules():
    assert T.NMOS_BAND == pytest.approx((T.TAP_PSD[1] + RULES["pSD.j"], T.NWELL[0] - RULES["NW.d"]), abs=1e-9)
    assert T.PMOS_BAND == pytest.approx((T.NWELL[0] + RULES["NW.c"], T.PSD_PMOS[1] - RULES["pSD.i"]), abs=1e-9)
    assert T.NMOS_BAND == (0.48, 1.44)
    assert T.PMOS_BAND == (2.06, 3.30)
    assert check_bands(**template_bands_args()) == []


def test_gate_end_caps_clear_tap_activ():
    assert T.NMOS_BAND[0] - RULES["Gat.c"] - RULES["Gat.d"] >= T.SUB_TAP[1] - 1e-9
    assert T.PMOS_BAND[1] + RULES["Gat.c"] + RULES["Gat.d"] <= T.WELL_TAP[0] + 1e-9


NUDGE = 0.005


@pytest.mark.parametrize(
    "nudge, expect",
    [
        ({"nmos": (T.NMOS_BAND[0] - NUDGE, T.NMOS_BAND[1])}, "NMOS bottom 0.475 past"),
        ({"nmos": (T.NMOS_BAND[0] + NUDGE, T.NMOS_BAND[1])}, "NMOS bottom 0.485 short"),
        ({"nmos": (T.NMOS_BAND[0], T.NMOS_BAND[1] + NUDGE)}, "NMOS top 1.445 past"),
        ({"nmos": (T.NMOS_BAND[0], T.NMOS_BAND[1] - NUDGE)}, "NMOS top 1.435 short"),
        ({"pmos": (T.PMOS_BAND[0] - NUDGE, T.PMOS_BAND[1])}, "PMOS bottom 2.055 past"),
        ({"pmos": (T.PMOS_BAND[0] + NUDGE, T.PMOS_BAND[1])}, "PMOS bottom 2.065 short"),
        ({"pmos": (T.PMOS_BAND[0], T.PMOS_BAND[1] + NUDGE)}, "PMOS top 3.305 past"),
        ({"pmos": (T.PMOS_BAND[0], T.PMOS_BAND[1] - NUDGE)}, "PMOS top 3.295 short"),
    ],
)
def test_band_nudged_fails(nudge, expect):
    problems = check_bands(**template_bands_args(**nudge))
    assert len(problems) == 1 and problems[0].startswith(expect), problems


@pytest.mark.parametrize(
    "nudge, expect",
    [
        # tap Activ 0.005 past the point where the NMOS end cap keeps Gat.d
        ({"sub_tap_top": round(T.NMOS_BAND[0] - RULES["Gat.c"] - RULES["Gat.d"] + NUDGE, 3)}, "NMOS end cap"),
        ({"well_tap_bottom": round(T.PMOS_BAND[1] + RULES["Gat.c"] + RULES["Gat.d"] - NUDGE, 3)}, "PMOS end cap"),
    ],
)
def test_end_cap_nudged_fails(nudge, expect):
    problems = check_bands(**template_bands_args(**nudge))
    assert len(problems) == 1 and problems[0].startswith(expect), problems


@pytest.mark.parametrize(
    "nudge",
    [
        {"sub_tap_top": round(T.NMOS_BAND[0] - RULES["Gat.c"] - RULES["Gat.d"], 3)},
        {"well_tap_bottom": round(T.PMOS_BAND[1] + RULES["Gat.c"] + RULES["Gat.d"], 3)},
    ],
)
def test_end_cap_at_limit_passes(nudge):
    assert check_bands(**template_bands_args(**nudge)) == []


@pytest.mark.parametrize("name", SAMPLE)
def test_kit_gate_extents_note(kit, name):
    """The kit's own gate extents against our bands: a note, since the kit is not bound by them."""
    ext = gate_extents(kit["layout"], name)
    for kind, band in (("NMOS", T.NMOS_BAND), ("PMOS", T.PMOS_BAND)):
        lo, hi = ext[kind]
        below, above = round(band[0] - lo, 3), round(hi - band[1], 3)
        where = []
        if below > 0:
            where.append(f"{below} um below")
        if above > 0:
            where.append(f"{above} um above")
        print(f"note: {name} {kind} gate Activ y {lo}..{hi}, band {band[0]}..{band[1]}: "
              + (", ".join(where) if where else "inside"))


# ---------------------------------------------------------------- tests: width and area


def test_width_and_area():
    assert T.width(8) == 3.84
    assert T.area(8) == 14.5152
    assert T.width(1) == T.SITE_W


@pytest.mark.parametrize("sites", [0, -1, 2.5, 0.5])
def test_width_rejects_non_whole_sites(sites):
    with pytest.raises(ValueError):
        T.width(sites)
    with pytest.raises(ValueError):
        T.area(sites)
