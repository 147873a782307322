"""ratioweight.area: outline area against the locked area rows (stands in for spec CELL_area)."""

from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import area

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ratioweight.limits.toml"


def outline_gds(path, cell, w_um, h_um, boundaries=1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    li = layout.layer(189, 4)
    for _ in range(boundaries):
        top.shapes(li).insert(db.DBox(0, 0, w_um, h_um))
    layout.write(str(path))
    return path


def lef(path, cell, w_um, h_um):
    path.write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\n  SIZE {w_um} BY {h_um} ;\nEND {cell}\n")
    return path


def limits(path, value):
    path.write_text(f'[[spec]]\nname = "c_area"\nfigure = "c.area_um2"\nmax = {value}\n')
    return path


@pytest.mark.parametrize("cell", ["mux2_x1", "ebufn_x2"])
def test_row_cell_meets_its_row(built, cell):
    gds, lef_path = built(cell)
    ok, line = area.check(cell, gds, lef_path, LIMITS)
    assert ok, line
    assert area.area_um2(gds, lef_path, cell) == pytest.approx(8 * 0.48 * 3.78)


def test_hand_arithmetic(tmp_path):
    # 10 sites x 3.78 um: 4.8 * 3.78 = 18.144 um2, the kit's mux2_1 outline.
    g = outline_gds(tmp_path / "c.gds", "c", 4.8, 3.78)
    l = lef(tmp_path / "c.lef", "c", 4.8, 3.78)
    assert area.area_um2(g, l, "c") == pytest.approx(18.144)


def test_just_past_the_limit_fails_and_at_it_passes(tmp_path):
    g = outline_gds(tmp_path / "c.gds", "c", 4.8, 3.78)
    l = lef(tmp_path / "c.lef", "c", 4.8, 3.78)
    assert area.check("c", g, l, limits(tmp_path / "a.toml", 18.144))[0]
    assert not area.check("c", g, l, limits(tmp_path / "b.toml", 18.1439))[0]


def test_gds_and_lef_disagree_in_either_dimension(tmp_path):
    g = outline_gds(tmp_path / "c.gds", "c", 4.8, 3.78)
    with pytest.raises(area.AreaError, match="LEF SIZE"):
        area.area_um2(g, lef(tmp_path / "w.lef", "c", 4.32, 3.78), "c")
    with pytest.raises(area.AreaError, match="LEF SIZE"):
        area.area_um2(g, lef(tmp_path / "h.lef", "c", 4.8, 3.79), "c")


@pytest.mark.parametrize("case", ["no_gds", "garbled_gds", "no_boundary", "two_boundaries",
                                  "no_lef", "no_size", "no_row", "garbled_limits"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    g = tmp_path / "c.gds"
    l = lef(tmp_path / "c.lef", "c", 4.8, 3.78)
    lim = limits(tmp_path / "l.toml", 20)
    if case == "no_gds":
        pass
    elif case == "garbled_gds":
        g.write_bytes(b"not a gds file")
    else:
        outline_gds(g, "c", 4.8, 3.78, boundaries=0 if case == "no_boundary" else
                    2 if case == "two_boundaries" else 1)
    if case == "no_lef":
        l.unlink()
    if case == "no_size":
        l.write_text("MACRO c\n  CLASS CORE ;\nEND c\n")
    if case == "no_row":
        lim.write_text('[[spec]]\nname = "other_area"\nmax = 1\n')
    if case == "garbled_limits":
        lim.write_text("[[spec\nname = ")
    with pytest.raises(area.AreaError):
        area.check("c", g, l, lim)


def test_cli_exit_codes(tmp_path, capsys):
    g = outline_gds(tmp_path / "c.gds", "c", 4.8, 3.78)
    l = lef(tmp_path / "c.lef", "c", 4.8, 3.78)
    assert area.main(["c", str(g), str(l), str(limits(tmp_path / "a.toml", 19))]) == 0
    assert area.main(["c", str(g), str(l), str(limits(tmp_path / "b.toml", 18))]) == 1
    assert area.main(["c", str(tmp_path / "none.gds"), str(l), str(tmp_path / "a.toml")]) == 1
    assert "c.area_um2 = 18.144" in capsys.readouterr().out
