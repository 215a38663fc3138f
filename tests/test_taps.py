"""Tap placement of the template"""

import pathlib
import shutil

import pytest

from urmux import taps
from urmux import template as t

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEIGHT = t.CELL_HEIGHT


def row(name, x1, y=0):
    return {name: (0, y, x1, y + HEIGHT)}


def tap(x, y=0):
    return (x, y, x + 960, y + HEIGHT)


def test_gap_just_past_the_limit():
    # a 30.00 um gap leaves 15.00 um, a 30.01 um gap leaves 15.005 um
    distance, _ = taps.worst_distance(row("r", 31920), [tap(0), tap(30960)])
    assert distance == pytest.approx(15.0)
    distance, _ = taps.worst_distance(row("r", 31930), [tap(0), tap(30970)])
    assert distance > 15.0


def test_worst_row_in_either_order():
    rows = {**row("a", 41920), **row("b", 41920, y=HEIGHT)}
    near = [tap(0), tap(20960), tap(40960)]
    far = [tap(0, HEIGHT), tap(40960, HEIGHT)]
    assert taps.worst_distance(rows, near + far)[1] == "b"
    assert taps.worst_distance(rows, list(reversed(far + near)))[1] == "b"
    rows_swapped = {**row("a", 41920, y=HEIGHT), **row("b", 41920)}
    assert taps.worst_distance(rows_swapped, near + far)[1] == "a"


def test_missing_endcap_fails():
    with pytest.raises(taps.TapError, match="both ends"):
        taps.worst_distance(row("r", 20000), [tap(0)])
    with pytest.raises(taps.TapError, match="no tap"):
        taps.worst_distance(row("r", 20000), [])


def test_garbled_probe_output_fails():
    with pytest.raises(taps.TapError, match="garbled"):
        taps.parse("row ROW_0 0 0 100\n")
    with pytest.raises(taps.TapError, match="garbled"):
        taps.parse("row ROW_0 0 0 100 x\n")
    with pytest.raises(taps.TapError, match="no rows"):
        taps.parse("")


def test_template_taps_on_a_floorplan(tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    output = taps.run_probe(ROOT / "lef" / "urmux.lef", ROOT / "tests" / "cases" / "tap_probe.v", tmp_path)
    rows, placed = taps.parse(output)
    distance, name = taps.worst_distance(rows, placed)
    print(f"{len(rows)} rows, farthest point {distance:.2f} um from a tap ({name})")
    assert len(rows) >= 10
    assert distance <= t.TAP_DISTANCE_UM


def test_open_row_ends_are_measured():
    # without endcaps a row end 16 um from its first tap is a 16 um point
    distance, _ = taps.worst_distance(row("r", 40960), [tap(16000), tap(40000)], endcaps=False)
    assert distance == pytest.approx(16.0)


def test_wider_block_line_breaks_latch_up(tmp_path):
    # the second review's case: a block line with -distance 30 and no endcap
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    output = taps.run_probe(ROOT / "lef" / "urmux.lef", ROOT / "tests" / "cases" / "tap_probe.v", tmp_path,
                            command="tapcell -distance 30 -tapcell_master urmux_tap")
    rows, placed = taps.parse(output)
    distance, name = taps.worst_distance(rows, placed, endcaps=False)
    print(f"-distance 30 without endcaps: farthest point {distance:.2f} um from a tap ({name})")
    assert distance > 20.0
