"""Datasheet reader: table points, interpolation, least and greatest, and refused inputs"""

import os
import pathlib
import subprocess
import sys

import pytest

from urmux import datasheet, library
from urmux.verilog import LibertyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests/cases/datasheet/small.lib"
KIT_TT = pathlib.Path(os.environ["PDK_ROOT"]) / datasheet.KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"


def small_cell():
    return datasheet.cell_group(datasheet.read_library(SMALL), "cell_x")


def table(index_2, row):
    return {"type": "cell_rise", "attrs": {"index_1": [["0.0966"]], "index_2": [[index_2]],
                                           "values": [[row]]}}


def test_index_point_is_read_as_written():
    arc = datasheet.arcs(small_cell())[0]
    assert (arc["from"], arc["to"], arc["sense"]) == ("A", "Y", "negative_unate")
    assert arc["cell_fall"] == 0.25
    assert arc["fall_transition"] == 0.07


def test_load_between_index_points_by_hand():
    # 0.1 + (0.5 - 0.1) * (23.4 - 1) / (46.8 - 1)
    assert datasheet.arcs(small_cell())[0]["cell_rise"] == pytest.approx(0.295633, abs=1e-6)


def test_kit_interpolation_beside_a_hand_calculation():
    # sg13g2_mux2_2 A0 to X rising at tt: the 0.0966 ns row holds 0.127689 at 1 fF and 0.205887
    # at 46.8 fF, so 23.4 fF gives 0.127689 + 0.078198 * 22.4 / 45.8 = 0.165934 ns
    cell = datasheet.cell_group(datasheet.read_library(KIT_TT), "sg13g2_mux2_2")
    arc = next(a for a in datasheet.arcs(cell) if a["from"] == "A0")
    assert arc["cell_rise"] == pytest.approx(0.165934, abs=2e-6)


def test_energy_per_output_edge_by_hand():
    # rise: 4 fJ at 1 fF and 6 fJ at 46.8 fF on the 0.0966 ns row, so 23.4 fF gives
    # 4 + 2 * 22.4 / 45.8 = 4.978166 fJ; fall: the 23.4 fF index holds 7 fJ
    energy = datasheet.energies(small_cell())
    assert len(energy) == 1 and (energy[0]["from"], energy[0]["to"]) == ("A", "Y")
    assert energy[0]["rise"] == pytest.approx(4.978166, abs=1e-6)
    assert energy[0]["fall"] == pytest.approx(7.0)


def test_an_energy_without_its_fall_table_fails(tmp_path):
    text = SMALL.read_text()
    cut = text[:text.index("        fall_power (e)")] + "      }\n    }\n  }\n}\n"
    path = tmp_path / "cut.lib"
    path.write_text(cut)
    with pytest.raises(LibertyError, match="lacks a rise or fall table"):
        datasheet.energies(datasheet.cell_group(datasheet.read_library(path), "cell_x"))


def test_conditions_match_in_either_spelling_and_not_across_pins():
    pins = {"A": "A0", "B": "A1", "S": "S", "Y": "X"}
    ours = {"from": "S", "to": "Y", "type": "combinational", "when": "!A&B"}
    kit_style = {"from": "S", "to": "X", "type": "combinational", "when": "(!A0 * A1)"}
    own_style = {"from": "S", "to": "X", "type": "combinational", "when": "!A0&A1"}
    other = {"from": "S", "to": "X", "type": "combinational", "when": "(A0 * !A1)"}
    assert datasheet.matching(ours, [other, kit_style], pins) is kit_style
    assert datasheet.matching(ours, [own_style, other], pins) is own_style
    assert datasheet.matching(ours, [other], pins) is None
    assert datasheet.matching({**ours, "when": ""}, [kit_style], pins) is None
    assert datasheet.matching({**ours, "type": "three_state_enable"}, [own_style], pins) is None


def test_load_just_past_the_index_fails():
    assert datasheet.at_point(table("0.001, 0.0234", "1, 2"), load=0.0234) == 2
    with pytest.raises(LibertyError, match="outside"):
        datasheet.at_point(table("0.001, 0.0233", "1, 2"), load=0.0234)
    with pytest.raises(LibertyError, match="outside"):
        datasheet.at_point(table("0.0235, 0.05", "1, 2"), load=0.0234)


def test_slew_off_the_index_fails():
    with pytest.raises(LibertyError, match="no index point"):
        datasheet.at_point(table("0.001, 0.05", "1, 2"), slew=0.0967)


def test_table_that_does_not_match_its_index_fails():
    with pytest.raises(LibertyError, match="does not match"):
        datasheet.at_point(table("0.001, 0.05, 0.1", "1, 2"))


def test_least_and_greatest_leakage_in_both_orders():
    cell = small_cell()
    assert datasheet.leakage(cell) == (2.0, (1.0, 3.0))
    states = [g for g in cell["groups"] if g["type"] == "leakage_power"]
    cell["groups"] = [g for g in cell["groups"] if g["type"] != "leakage_power"] + states[::-1]
    assert datasheet.leakage(cell) == (2.0, (1.0, 3.0))


def test_pin_capacitance_in_ff_rise_then_fall():
    assert datasheet.input_pins(small_cell()) == {"A": (2.0, 1.5)}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        datasheet.read_library(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(SMALL.read_text().rsplit("}", 3)[0])
    with pytest.raises(LibertyError):
        datasheet.read_library(path)


def test_missing_cell_and_missing_table_fail():
    lib = datasheet.read_library(SMALL)
    with pytest.raises(LibertyError, match="no cell"):
        datasheet.cell_group(lib, "cell_y")
    cell = small_cell()
    output = next(g for g in cell["groups"] if g["name"] == "Y")
    output["groups"][0]["groups"] = output["groups"][0]["groups"][1:]
    with pytest.raises(LibertyError, match="no cell_rise"):
        datasheet.arcs(cell)


def test_device_count_is_the_schematic_device_lines():
    # the plan's Cells table gives twelve transistors for urmux_mux2_1 and nine for urmux_mux2ptl_1
    assert len(datasheet.devices(ROOT / "cells/urmux_mux2_1.cdl", "urmux_mux2_1")) == 12
    assert len(datasheet.devices(ROOT / "cells/urmux_mux2ptl_1.cdl", "urmux_mux2ptl_1")) == 9


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "x.cdl"
    path.write_text(".SUBCKT x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos l=0.13u\n.ENDS\n")
    with pytest.raises(ValueError, match="device line"):
        datasheet.devices(path, "x")


def test_missing_view_ends_with_status_2_and_no_page(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "urmux.datasheet", "--lib-dir", str(tmp_path), "--out",
                             str(out), "urmux_inv_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such Liberty file" in result.stderr
    assert not list(out.glob("*.md"))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell named"):
        datasheet.main(["--out", str(tmp_path / "out"), "urmux_nokit_9"])


def test_cut_lef_ends_with_status_2_and_no_page(tmp_path):
    lef = tmp_path / "cut.lef"
    text = (ROOT / "lef/urmux.lef").read_text()
    lef.write_text(text[:len(text) // 2])
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "urmux.datasheet", "--lef", str(lef), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    left = sorted(path.name for path in out.iterdir()) if out.exists() else []
    print(f"cut LEF: status {result.returncode}, {result.stderr.strip()}, {len(left)} pages left")
    assert result.returncode == 2
    assert "the LEF has no SIZE" in result.stderr
    assert left == []


def test_whole_lef_writes_every_page(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "urmux.datasheet", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    pages = sorted(path.name for path in out.iterdir())
    print(f"whole LEF: status {result.returncode}, {len(pages)} pages")
    assert result.returncode == 0 and pages == sorted(f"{name}.md" for name in library.CELLS)
    assert all((out / page).stat().st_size > 0 for page in pages)


def test_a_complement_pin_stands_for_the_other_level_of_the_kit_pin():
    pins = datasheet.KIT["urmux_mux2cpl_1"][1]
    # A_N high and B_N low is A low and B high: the kit's !A0&A1, in either spelling
    assert datasheet.literals("A_N&!B_N", pins) == datasheet.literals("!A0&A1")
    assert datasheet.literals("!A_N&B_N", pins) == datasheet.literals("A0&!A1")
    assert datasheet.literals("A&!B", pins) == datasheet.literals("!A0&A1")
    kit = [{"from": "S", "to": "X", "type": "combinational", "when": "A0&!A1", "name": "negative"},
           {"from": "S", "to": "X", "type": "combinational", "when": "!A0&A1", "name": "positive"}]
    for order in (kit, kit[::-1]):
        ours = {"from": "S_N", "to": "Y", "type": "combinational", "when": "A_N&!B_N"}
        assert datasheet.matching(ours, order, pins)["name"] == "positive"
        ours = {"from": "S", "to": "Y_N", "type": "combinational", "when": "!A&B"}
        assert datasheet.matching(ours, order, pins)["name"] == "negative"
    assert datasheet.kit_pin(pins, "A_N") == "A0" and datasheet.kit_pin(pins, "Y_N") == "X"
