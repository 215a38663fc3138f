"""Restorer margin bench of the pass-transistor MUX2"""

import pathlib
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


def rows(restore_mv, fight_mv):
    vm = 0.5
    figures = {"vm_swept": vm, "v(xself)": vm, "x_level": vm + restore_mv / 1000, "v(xf)": vm - fight_mv / 1000}
    return {("ss", -40): restorer.margins(figures)}


def test_margin_just_under_the_limit_is_a_miss():
    assert restorer.misses(rows(50.0, 50.0)) == []
    found = restorer.misses(rows(49.9, 60.0))
    assert [(m, round(v, 1)) for _, _, m, v in found] == [("restore_mv", 49.9)]
    found = restorer.misses(rows(60.0, 49.9))
    assert [(m, round(v, 1)) for _, _, m, v in found] == [("fight_mv", 49.9)]


def test_smaller_margin_found_in_either_order():
    both = {**rows(40.0, 80.0), ("tt", 25): rows(80.0, 30.0)[("ss", -40)]}
    names = {(c, m) for c, _, m, _ in restorer.misses(both)}
    assert names == {("ss", "restore_mv"), ("tt", "fight_mv")}
    reordered = dict(reversed(list(both.items())))
    assert {(c, m) for c, _, m, _ in restorer.misses(reordered)} == names


def test_garbled_schematic_fails(tmp_path):
    (tmp_path / "urmux_mux2ptl_1.cdl").write_text(".SUBCKT urmux_mux2ptl_1 A B S Y VDD VSS\nR1 A B 1k\n.ENDS\n")
    with pytest.raises(restorer.BenchError, match="cannot read"):
        restorer.dut_include(tmp_path)
    (tmp_path / "urmux_mux2ptl_1.cdl").write_text(".SUBCKT urmux_mux2ptl_1 A B S Y VDD VSS\n")
    with pytest.raises(restorer.BenchError, match="no complete"):
        restorer.dut_include(tmp_path)


def test_switching_point_by_two_methods(tmp_path):
    # the swept crossing of XB and X against I1 with its input tied to its output
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = restorer.run_one("ss", -40, tmp_path, restorer.dut_include())
    print(f"swept {values['switching_v']:.4f} V, self-biased {values['self_biased_v']:.4f} V")
    assert values["switching_v"] == pytest.approx(values["self_biased_v"], abs=0.002)
    assert 0.3 < values["switching_v"] < 0.7
