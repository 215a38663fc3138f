"""LEF writer against drawn cells"""

import pathlib

import pytest

from urmux import lef, library
from urmux import template as t
from urmux.draw import CellDrawing

CDL = pathlib.Path(__file__).resolve().parents[1] / "cells"


def write_cell(tmp_path, name, sites, pin_box, pininfo="A:I VDD:B VSS:B"):
    """Draw a bare cell whose pin A bypasses the drawing checks."""
    d = CellDrawing(name, sites)
    d.frame()
    d.rect("metal1", *pin_box)
    d.rect("metal1_pin", *pin_box)
    d.label("metal1_text", "A", (pin_box[0] + pin_box[2]) // 2, (pin_box[1] + pin_box[3]) // 2)
    gds = tmp_path / f"{name}.gds"
    d.write(gds)
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(f".SUBCKT {name} A VDD VSS\n*.PININFO {pininfo}\n.ENDS\n")
    return gds, cdl


def test_inverter_size_and_pin_by_hand(tmp_path):
    gds = tmp_path / "urmux_inv_1.gds"
    library.draw("urmux_inv_1").write(gds)
    text = lef.macro(lef.Abstract(gds, CDL / "urmux_inv_1.cdl"))
    print(text)
    # three sites of 0.48 um on the 4.62 um row
    assert "  SIZE 1.44 BY 4.62 ;" in text
    # A is the gate contact column at x = 0.72 +- 0.08. Its bottom clears the NMOS
    # drain Metal1 (contacts from 0.515, two at 0.34 pitch, top 1.015 + 0.05) by 0.17,
    # and its top stays 0.17 under the PMOS drain Metal1 (first contact 3.235 - 0.05).
    a_block = text.split("  PIN A\n")[1].split("  END A")[0]
    assert "        RECT 0.64 1.235 0.8 3.015 ;" in a_block.splitlines()
    # the gate area under A is 0.13 um by (0.80 + 1.20) um
    assert "ANTENNAGATEAREA 0.2600" in a_block


def test_tristate_buffer_pins_by_hand(tmp_path):
    gds = tmp_path / "urmux_ebufn_2.gds"
    library.draw("urmux_ebufn_2").write(gds)
    text = lef.macro(lef.Abstract(gds, CDL / "urmux_ebufn_2.cdl"))
    print(text)
    # eight sites of 0.48 um
    assert "  SIZE 3.84 BY 4.62 ;" in text
    block = {name: text.split(f"  PIN {name}\n")[1].split(f"  END {name}")[0] for name in ("A", "TE_B", "Z")}
    assert "DIRECTION OUTPUT ;" in block["Z"]
    # A drives the data inverter, 0.13 um by (0.64 + 1.00) um
    assert "ANTENNAGATEAREA 0.2132" in block["A"]
    # TE_B drives the enable inverter and both PMOS fingers of its stack, 0.13 um by
    # (0.64 + 1.00 + 2 x 1.12) um
    assert "ANTENNAGATEAREA 0.5044" in block["TE_B"]
    # A is the input column on the first Metal2 track, as in urmux_buf_2
    assert "        RECT 0.16 1.235 0.32 3.015 ;" in block["A"].splitlines()


def test_dual_rail_mux2_pins_by_hand(tmp_path):
    gds = tmp_path / "urmux_mux2cpl_1.gds"
    library.draw("urmux_mux2cpl_1").write(gds)
    text = lef.macro(lef.Abstract(gds, CDL / "urmux_mux2cpl_1.cdl"))
    print(text)
    # eleven sites of 0.48 um
    assert "  SIZE 5.28 BY 4.62 ;" in text
    names = ("A", "A_N", "B", "B_N", "S", "S_N", "Y", "Y_N")
    block = {name: text.split(f"  PIN {name}\n")[1].split(f"  END {name}\n")[0] for name in names}
    # the data pins reach diffusion only, and each select drives two pass gates of 0.13 um by 0.50 um
    for name in ("A", "A_N", "B", "B_N"):
        assert "ANTENNAGATEAREA 0.0000" in block[name], name
    for name in ("S", "S_N"):
        assert "ANTENNAGATEAREA 0.1300" in block[name], name
    # each output drains 0.34 um of diffusion beside its gate, over 0.60 um of NMOS and 0.88 um of PMOS
    for name in ("Y", "Y_N"):
        assert "DIRECTION OUTPUT ;" in block[name]
        assert "ANTENNADIFFAREA 0.5032" in block[name], name
    # S is pinned on the Metal2 track at 2.16 um, over its gate contact
    assert "        RECT 2.08 2.555 2.24 3.23 ;" in block["S"].splitlines()
    # Y's track lies left of its drain column, so its pin is drawn above the join of the X_N gate
    assert "        RECT 4.48 2.39 4.7 3.59 ;" in block["Y"].splitlines()

def test_pin_grid_limits(tmp_path):
    good, cdl = write_cell(tmp_path, "good", 2, (160, 1800, 320, 2400))
    lef.Abstract(good, cdl)
    off, cdl = write_cell(tmp_path, "off_grid", 2, (165, 1800, 325, 2400))
    with pytest.raises(t.TemplateError, match="Metal2 track"):
        lef.Abstract(off, cdl)
    inside, cdl = write_cell(tmp_path, "inside", 2, (85, 1800, 395, 2400))
    with pytest.raises(t.TemplateError, match="keep-out"):
        lef.Abstract(inside, cdl)
    edge, cdl = write_cell(tmp_path, "edge", 2, (90, 1800, 390, 2400))
    lef.Abstract(edge, cdl)


def test_width_not_whole_sites(tmp_path):
    gds, cdl = write_cell(tmp_path, "wide", 2, (160, 1800, 320, 2400))
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    boundary = layout.find_layer(*t.layer_map()["boundary"])
    cell = layout.top_cells()[0]
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(db.Box(0, 0, 965, t.CELL_HEIGHT))
    layout.write(str(gds))
    with pytest.raises(t.TemplateError, match="whole number"):
        lef.Abstract(gds, cdl)


def test_missing_and_garbled_inputs(tmp_path):
    gds, cdl = write_cell(tmp_path, "cell", 2, (160, 1800, 320, 2400))
    with pytest.raises(lef.LefError, match="no schematic"):
        lef.Abstract(gds, tmp_path / "absent.cdl")
    with pytest.raises(lef.LefError, match="no layout"):
        lef.Abstract(tmp_path / "absent.gds", cdl)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        lef.Abstract(garbled, cdl)
    bad_gds, bad_cdl = write_cell(tmp_path, "garbled", 2, (160, 1800, 320, 2400), pininfo="A:Q VDD:B VSS:B")
    with pytest.raises(lef.LefError, match="garbled PININFO"):
        lef.Abstract(bad_gds, bad_cdl)
    short_gds, short_cdl = write_cell(tmp_path, "short", 2, (160, 1800, 320, 2400), pininfo="VDD:B VSS:B")
    with pytest.raises(lef.LefError, match="differ from the schematic"):
        lef.Abstract(short_gds, short_cdl)


def test_committed_lef_names_every_cell():
    text = (CDL.parent / "lef" / "urmux.lef").read_text()
    assert text.startswith("# Generated by")
    for name in library.CELLS:
        assert f"MACRO {name}\n" in text
