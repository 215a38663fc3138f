"""Restorer margin bench of the pass-transistor MUX2 cells"""

import shutil

import pytest

from urmux import restorer

GOOD = """
v(xself) = 4.784e-01
v(xf) = 2.10e-02
vm_swept            =  4.786e-01
x_level             =  5.42e-01
"""


def test_parse_reads_every_figure():
    figures = restorer.parse(GOOD)
    assert figures["vm_swept"] == pytest.approx(0.4786)
    assert figures["v(xf)"] == pytest.approx(0.021)


def test_missing_and_garbled_output_fail():
    with pytest.raises(restorer.BenchError, match="no x_level"):
        restorer.parse(GOOD.replace("x_level", "y_level"))
    with pytest.raises(restorer.BenchError, match="garbled"):
        restorer.parse(GOOD.replace("5.42e-01", "nan"))
    with pytest.raises(restorer.BenchError, match="no"):
        restorer.parse("")


def rows(restore_mv, fight_mv, cell="urmux_mux2ptl_1", corner="ss", temp=-40):
    vm = 0.5
    figures = {"vm_swept": vm, "v(xself)": vm, "x_level": vm + restore_mv / 1000, "v(xf)": vm - fight_mv / 1000}
    return {(cell, corner, temp): restorer.margins(figures)}


@pytest.mark.parametrize("cell", restorer.CELLS)
def test_margin_just_under_the_limit_is_a_miss(cell):
    print(f"checking the 50 mV limit on {cell}")
    assert restorer.misses(rows(50.0, 50.0, cell)) == []
    found = restorer.misses(rows(49.9, 60.0, cell))
    assert [(c, m, round(v, 1)) for c, _, _, m, v in found] == [(cell, "restore_mv", 49.9)]
    found = restorer.misses(rows(60.0, 49.9, cell))
    assert [(c, m, round(v, 1)) for c, _, _, m, v in found] == [(cell, "fight_mv", 49.9)]


def test_smaller_margin_found_in_either_order():
    both = {**rows(40.0, 80.0), **rows(80.0, 30.0, corner="tt", temp=25)}
    names = {(c, m) for _, c, _, m, _ in restorer.misses(both)}
    assert names == {("ss", "restore_mv"), ("tt", "fight_mv")}
    reordered = dict(reversed(list(both.items())))
    assert {(c, m) for _, c, _, m, _ in restorer.misses(reordered)} == names


def test_miss_names_the_cell_in_either_order():
    one, two = restorer.CELLS
    both = {**rows(45.0, 80.0, one), **rows(80.0, 60.0, two)}
    assert [(c, m) for c, _, _, m, _ in restorer.misses(both)] == [(one, "restore_mv")]
    swapped = {**rows(80.0, 60.0, one), **rows(45.0, 80.0, two)}
    assert [(c, m) for c, _, _, m, _ in restorer.misses(dict(reversed(list(swapped.items()))))] == [(two, "restore_mv")]


def test_table_names_the_cell():
    text = restorer.table({**rows(60.0, 70.0, "urmux_mux2ptl_1"), **rows(55.0, 65.0, "urmux_mux2ptl_2")})
    lines = text.splitlines()
    assert lines[2].startswith("| `urmux_mux2ptl_1` | ss |") and lines[2].endswith("| 60 | 70 |")
    assert lines[3].startswith("| `urmux_mux2ptl_2` | ss |") and lines[3].endswith("| 55 | 65 |")


@pytest.mark.parametrize("cell", restorer.CELLS)
def test_garbled_schematic_fails(tmp_path, cell):
    (tmp_path / f"{cell}.cdl").write_text(f".SUBCKT {cell} A B S Y VDD VSS\nR1 A B 1k\n.ENDS\n")
    with pytest.raises(restorer.BenchError, match="cannot read"):
        restorer.dut_include(tmp_path, cell)
    (tmp_path / f"{cell}.cdl").write_text(f".SUBCKT {cell} A B S Y VDD VSS\n")
    with pytest.raises(restorer.BenchError, match="no complete"):
        restorer.dut_include(tmp_path, cell)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(restorer.BenchError, match="no such schematic"):
        restorer.dut_include(tmp_path, "urmux_mux2ptl_2")


def test_schematic_of_another_cell_is_not_read(tmp_path):
    # a file that holds only the one-finger cell must not stand in for the two-finger one
    source = restorer.ROOT / "cells/urmux_mux2ptl_1.cdl"
    (tmp_path / "urmux_mux2ptl_2.cdl").write_text(source.read_text())
    with pytest.raises(restorer.BenchError, match="no complete subcircuit urmux_mux2ptl_2"):
        restorer.dut_include(tmp_path, "urmux_mux2ptl_2")


def test_two_finger_output_is_neither_keeper_nor_i1():
    include = restorer.dut_include(cell="urmux_mux2ptl_2")
    i1 = include.split(".subckt restorer_i1")[1].split(".ends")[0]
    print(i1)
    assert i1.count("XMN1 ") == 1 and i1.count("XMP1 ") == 1 and "XMN3" not in i1
    nokeeper = include.split(".subckt restorer_nokeeper")[1].split(".ends")[0]
    assert "XMK " not in nokeeper and "XMP3 " in nokeeper


def test_missing_cell_fails_before_any_run(tmp_path):
    with pytest.raises(restorer.BenchError, match="no such schematic"):
        restorer.run_all(tmp_path, cells=("urmux_mux2ptl_9",))


@pytest.mark.parametrize("cell", restorer.CELLS)
def test_switching_point_by_two_methods(tmp_path, cell):
    # the swept crossing of XB and X against I1 with its input tied to its output
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = restorer.run_one("ss", -40, tmp_path, restorer.dut_include(cell=cell))
    print(f"{cell}: swept {values['switching_v']:.4f} V, self-biased {values['self_biased_v']:.4f} V")
    assert values["switching_v"] == pytest.approx(values["self_biased_v"], abs=0.002)
    assert 0.3 < values["switching_v"] < 0.7


def test_both_nmos_fingers_of_i1_are_in_its_bench():
    include = restorer.dut_include(cell="urmux_mux2ptl_2")
    i1 = include.split(".subckt restorer_i1")[1].split(".ends")[0]
    print(i1)
    assert i1.count("sg13_lv_nmos") == 2 and i1.count("sg13_lv_pmos") == 1


def test_i1_without_its_pmos_fails(tmp_path):
    source = (restorer.ROOT / "cells/urmux_mux2ptl_2.cdl").read_text()
    cut = "\n".join(line for line in source.splitlines() if not line.startswith("MP1 "))
    (tmp_path / "urmux_mux2ptl_2.cdl").write_text(cut + "\n")
    with pytest.raises(restorer.BenchError, match="no I1 of NMOS and PMOS"):
        restorer.dut_include(tmp_path, "urmux_mux2ptl_2")
