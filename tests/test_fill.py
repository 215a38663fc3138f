"""Fill cells and the tap's implants"""

import pathlib

import klayout.db as db
import pytest

from urmux import lef, library, verilog
from urmux import template as t
from urmux.cells import tap
from urmux.characterize import liberty, run
from urmux.characterize.cells import CELLS
from urmux.draw import CellDrawing

CDL = pathlib.Path(__file__).resolve().parents[1] / "cells"
FILLS = {"urmux_fill_1": 1, "urmux_fill_2": 2, "urmux_fill_4": 4}


def regions(drawing):
    return {key: db.Region(drawing.cell.begin_shapes_rec(index)).merged()
            for key, index in drawing.index.items()}


@pytest.mark.parametrize("sites", [0, -1, 1.0, True, "1"])
def test_fill_refuses_garbled_sites(sites):
    with pytest.raises(t.TemplateError, match="sites must be a positive whole number"):
        library.draw("x", {"x": ("fill", {"sites": sites})})


def test_one_site_is_the_narrowest_fill():
    assert library.draw("x", {"x": ("fill", {"sites": 1})}).width == t.SITE_WIDTH
    with pytest.raises(t.TemplateError, match="unknown parameter"):
        library.draw("x", {"x": ("fill", {"width": 1})})


def test_fill_is_the_row_frame_alone():
    for name, sites in FILLS.items():
        print(f"comparing {name} with a bare frame of {sites} sites")
        drawing = library.draw(name)
        frame = CellDrawing(name, sites)
        frame.frame()
        drawn, wanted = regions(drawing), regions(frame)
        for key in wanted:
            assert (drawn[key] ^ wanted[key]).is_empty(), f"{name} {key}"
        for key in ("activ", "gatpoly", "cont"):
            assert drawn[key].is_empty()
        assert set(drawing.pins) == {"VDD", "VSS"}


def test_lef_class_of_fill_and_tap(tmp_path):
    for name in [*FILLS, "urmux_tap", "urmux_inv_1"]:
        gds = tmp_path / f"{name}.gds"
        library.draw(name).write(gds)
        text = lef.macro(lef.Abstract(gds, CDL / f"{name}.cdl"))
        wanted = {"urmux_tap": "CORE WELLTAP", "urmux_inv_1": "CORE"}.get(name, "CORE SPACER")
        print(f"{name}: CLASS {wanted}")
        assert f"  CLASS {wanted} ;\n" in text
        if name in FILLS:
            assert "USE SIGNAL" not in text and "OBS" not in text


def test_fill_liberty_and_verilog_hold_rails_only():
    spec = CELLS["urmux_fill_2"]
    text = liberty.cell_group(spec, 0.96 * 4.62, {"leakage": [], "capacitance": {}, "tables": {}, "grid": run.GRID})
    assert "    area : 4.4352;" in text
    assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
    assert " pin (" not in text and "leakage" not in text
    assert verilog.module(spec, None) == "`celldefine\nmodule urmux_fill_2 ();\nendmodule\n`endcelldefine"


def test_every_cell_has_psd_along_the_vdd_edge():
    # pSD across the whole VDD edge of every cell keeps two rows that share VDD from meeting in
    # pSD at a corner only, whatever the flips.
    for name in library.CELLS:
        drawing = library.draw(name)
        band = db.Region(db.Box(0, t.CELL_HEIGHT - tap.PSD_BAND, drawing.width, t.CELL_HEIGHT))
        print(f"{name}: pSD band along VDD")
        assert (band - regions(drawing)["psd"]).is_empty(), name


def test_tap_tie_stays_under_the_psd_band():
    drawing = library.draw("urmux_tap")
    shapes = regions(drawing)
    upper = shapes["activ"] & db.Region(db.Box(0, t.CELL_HEIGHT // 2, drawing.width, t.CELL_HEIGHT))
    assert upper.count() == 1
    assert (upper & shapes["psd"]).is_empty()
    band = shapes["psd"] & db.Region(db.Box(0, t.CELL_HEIGHT // 2, drawing.width, t.CELL_HEIGHT))
    assert band.bbox() == db.Box(0, t.CELL_HEIGHT - tap.PSD_BAND, drawing.width, t.CELL_HEIGHT)
    assert band.bbox().bottom - upper.bbox().top == tap.PSD_TO_NTIE
