"""ratioweight/study_cnt73.py, doc/study.md's third part: its readers fail on a missing or
garbled log, the bounding box of a drawn GDS, and the text it writes from made-up figures."""

from pathlib import Path

import klayout.db as db
import pytest

from ratioweight import study_cnt73 as sc

GATES = sc.GATES


def write_log(root: Path, bench: str, corner: str, text: str) -> None:
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_bench_figures_reads_names(tmp_path):
    write_log(tmp_path, "capcount", "typ", "# a note\ndevices = 21\nunits = 77\n")
    assert sc.bench_figures(tmp_path, "capcount", None, ["devices", "units"]) == {"devices": 21.0, "units": 77.0}


def test_bench_figures_missing_log_and_name_fail(tmp_path):
    with pytest.raises(sc.CounterStudyError, match="missing"):
        sc.bench_figures(tmp_path, "cnt73_vectors", "slow", ["wrong"])
    write_log(tmp_path, "cnt73_vectors", "slow", "wrong = 3\n")
    with pytest.raises(sc.CounterStudyError, match="no margin_mv"):
        sc.bench_figures(tmp_path, "cnt73_vectors", "slow", ["wrong", "margin_mv"])


def test_bench_figures_garbled_fails(tmp_path):
    write_log(tmp_path, "cnt73_vectors", "typ", "wrong = 3\nthis is not a figure\n")
    with pytest.raises(sc.CounterStudyError, match="not a figure"):
        sc.bench_figures(tmp_path, "cnt73_vectors", "typ", ["wrong"])


def test_bbox_area_of_every_layer(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cnt73")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 5000))
    top.shapes(layout.layer(31, 0)).insert(db.Box(-240, -220, 2000, 2000))   # NWell past the edge
    path = tmp_path / "x.gds"
    layout.write(str(path))
    w, h, area = sc.bbox_area(path)
    assert (round(w, 3), round(h, 3)) == (10.24, 5.22)
    assert area == pytest.approx(10.24 * 5.22)
    empty = db.Layout()
    empty.create_cell("cnt73")
    empty.write(str(tmp_path / "e.gds"))
    with pytest.raises(sc.CounterStudyError, match="nothing drawn"):
        sc.bbox_area(tmp_path / "e.gds")


def test_render_from_made_up_figures():
    per_corner = {c: {"wrong": w, "unit_mv": 52.0,
                      **{f"{g}_wrong": 1.0 for g in GATES},
                      **{f"{g}_margin_mv": -2.5 for g in GATES}}
                  for c, w in (("typ", 191.0), ("slow", 87.0))}
    figures = {"cnt73_vectors": per_corner, "capcount": {"devices": 21.0, "units": 77.0},
               "kitmap73": {"area_um2": 168.6258, "cells": 14.0}}
    plan = (97, 5, {"sttl_sense(i2)": 200, "sttl_drv": 55},
            {"I1": (7.0, 0.0, 20.0, 3.0), "I2_G2": (7.0, 8.5, 10.0, 6.0)}, 74)
    text = sc.render((46.56, 19.51, 908.39), plan, figures, "abc1234")
    assert "cnt73 is 97 sites x 5 rows" in text
    assert "908.4 um2" in text and "5.39 times the kit's counter" in text
    assert "| sttl_sense(i2) | 200 | 362.9 |" in text
    assert "| I2_G2 | 7 | 8.5 | 10.00 x 6.00 | 60.0 |" in text
    assert "| slow | 87 | 52.0 |" in text
    assert "capcount: 21 MIM devices" in text
    assert "the leaves alone fit 74 sites; the capnets' shelves take 97" in text
    assert "`signoff run` of abc1234" in text
