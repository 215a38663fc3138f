"""Via1 access points of the signal pins"""

import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from urmux import lef, library, pinaccess
from urmux import template as t
from urmux.draw import CellDrawing

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pinaccess"
CELLS = tomllib.loads((CASES / "cells.toml").read_text())
BUILT = ROOT / "build" / "gds"
SIGNAL_CELLS = list(library.CELLS)


@pytest.fixture(scope="module")
def pads():
    return pinaccess.via_pads(pinaccess.default_tech())


def draw_case(tmp_path, name):
    """Draw a synthetic cell of cells.toml with its schematic and return their folder."""
    case = CELLS[name]
    d = CellDrawing(name, 4)
    d.frame()
    for pin, box in case.get("pins", {}).items():
        d.pin(pin, *box)
    for pin, box in case.get("markers", {}).items():
        d.rect("metal1_pin", *box)
        d.label("metal1_text", pin, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    for box in case.get("others", []) + case.get("own", []):
        d.rect("metal1", *box)
    d.write(tmp_path / f"{name}.gds")
    names = sorted({**case.get("pins", {}), **case.get("markers", {})})
    pininfo = " ".join(f"{pin}:I" for pin in names)
    (tmp_path / f"{name}.cdl").write_text(
        f".SUBCKT {name} {' '.join(names)} VDD VSS\n*.PININFO {pininfo} VDD:B VSS:B\n.ENDS\n")
    return tmp_path


def points_of(tmp_path, name, pads, orient="N"):
    folder = draw_case(tmp_path, name)
    _, _, result = pinaccess.cell_access(folder / f"{name}.gds", folder / f"{name}.cdl", pads)
    return {pin: [(x, y) for x, y, _ in by_orient[orient]] for pin, by_orient in result.items()}


def test_kit_pads_read_from_the_tech_lef(pads):
    print(pads)
    assert pads[(-105, -145, 105, 145)] == ["Via1_YX", "Via1_YX_s", "Via1_YY", "Via1_YY_s"]
    assert (-145, -105, 145, 105) in pads
    # double-cut vias are left out
    assert all("DC" not in name for names in pads.values() for name in names)


def test_pad_exactly_m1b_clear_is_counted(tmp_path, pads):
    points = points_of(tmp_path, "just_clear", pads)
    print(points)
    assert points["A"] == [(720, 1890), (720, 2310)]


def test_pad_one_grid_step_too_close_is_not(tmp_path, pads):
    points = points_of(tmp_path, "one_step_close", pads)
    print(points)
    assert points["A"] == []


def test_notch_in_the_own_net_blocks_a_point(tmp_path, pads):
    points = points_of(tmp_path, "notch", pads)
    print(points)
    assert points["A"] == [(720, 2310)]


def test_corner_spacing_is_euclidean():
    corner = CELLS["corner"]
    assert pinaccess.clear_of(corner["pad"], [corner["clear"]], t.M1_SPACE)
    assert not pinaccess.clear_of(corner["pad"], [corner["close"]], t.M1_SPACE)


def test_every_orientation_moves_the_points(tmp_path, pads):
    folder = draw_case(tmp_path, "just_clear")
    _, width, result = pinaccess.cell_access(folder / "just_clear.gds", folder / "just_clear.cdl", pads)
    found = {orient: sorted((x, y) for x, y, _ in points) for orient, points in result["A"].items()}
    print(found)
    assert width == 1920
    assert found["N"] == [(720, 1890), (720, 2310)]
    assert found["FN"] == [(1200, 1890), (1200, 2310)]
    assert found["FS"] == [(720, 2310), (720, 2730)]
    assert found["S"] == [(1200, 2310), (1200, 2730)]


def test_least_in_either_order():
    few = {"N": 3, "FN": 1, "FS": 3, "S": 3}
    many = {"N": 2, "FN": 2, "FS": 2, "S": 2}
    table = {("c", "A"): few, ("c", "B"): many}
    assert pinaccess.least(table) == (1, "c", "A", "FN")
    table = {("c", "B"): many, ("c", "A"): few}
    assert pinaccess.least(table) == (1, "c", "A", "FN")
    table = {("c", "A"): many, ("c", "B"): {"S": 1, "N": 3, "FN": 3, "FS": 3}}
    assert pinaccess.least(table) == (1, "c", "B", "S")
    with pytest.raises(pinaccess.PinAccessError, match="no signal pin"):
        pinaccess.least({})


def test_least_of_two_drawn_pins(tmp_path, pads):
    folder = draw_case(tmp_path, "two_pins")
    name, _, result = pinaccess.cell_access(folder / "two_pins.gds", folder / "two_pins.cdl", pads)
    table = pinaccess.counts({name: result})
    print(table)
    assert table[(name, "A")] == {"N": 2, "FN": 2, "FS": 2, "S": 2}
    assert table[(name, "B")] == {"N": 1, "FN": 1, "FS": 1, "S": 1}
    assert pinaccess.least(table)[:3] == (1, name, "B")
    assert pinaccess.least(dict(reversed(list(table.items()))))[:3] == (1, name, "B")


def test_pending_rows_match_pins_under_two():
    table = {("c", "A"): {"N": 1, "FN": 1}, ("c", "B"): {"N": 2, "FN": 2}}
    rows = pinaccess.pending_rows("# comment\nplan:access:c.A  1 point\nurmux:routed  not built\n")
    assert pinaccess.pending_mismatch(table, rows) == ([], [])
    assert pinaccess.pending_mismatch(table, {}) == ([("c", "A")], [])
    assert pinaccess.pending_mismatch(table, {**rows, ("c", "B"): ""}) == ([], [("c", "B")])
    with pytest.raises(pinaccess.PinAccessError, match="garbled access row"):
        pinaccess.pending_rows("plan:access:cA  no dot\n")


def test_pending_rows_of_cells_not_counted_are_left_alone():
    # the central stage counts the central cells only, so a row of another cell is no stale row
    table = {("c", "A"): {"N": 1, "FN": 1}, ("c", "B"): {"N": 2, "FN": 2}}
    rows = {("c", "A"): "", ("d", "Y"): ""}
    assert pinaccess.pending_mismatch(table, rows, ["c"]) == ([], [])
    assert pinaccess.pending_mismatch(table, rows, ["c", "d"]) == ([], [("d", "Y")])
    assert pinaccess.pending_mismatch(table, rows) == ([], [("d", "Y")])
    # a row of a counted cell's missing pin is still stale
    assert pinaccess.pending_mismatch(table, {**rows, ("c", "Q"): ""}, ["c"]) == ([], [("c", "Q")])
    assert pinaccess.pending_mismatch(table, {}, ["c"]) == ([("c", "A")], [])


def run_probe(tmp_path, cells, tech=None, pending=None):
    lines = []
    status = pinaccess.run(cells, tmp_path, tmp_path, tech or pinaccess.default_tech(), pending, out=lines.append,
                           table_md=True)
    print("\n".join(lines))
    return status, "\n".join(lines)


def test_probe_fails_on_a_blocked_pin(tmp_path):
    draw_case(tmp_path, "one_step_close")
    draw_case(tmp_path, "just_clear")
    status, text = run_probe(tmp_path, ["just_clear"])
    assert status == 0
    status, text = run_probe(tmp_path, ["just_clear", "one_step_close"])
    assert status == 1
    assert "FAIL one_step_close pin A has no Via1 access point in N, FN, FS, S" in text
    assert "least: 0 points, one_step_close pin A in N" in text
    assert "| `one_step_close` | A | none | 0 | 0 | 0 | 0 |" in text
    assert "| `just_clear` | A | (0.72, 1.89), (0.72, 2.31) | 2 | 2 | 2 | 2 |" in text


def test_probe_checks_the_pending_list(tmp_path):
    draw_case(tmp_path, "two_pins")
    pending = tmp_path / "pending"
    pending.write_text("plan:access:two_pins.B  1 access point\n")
    assert run_probe(tmp_path, ["two_pins"], pending=pending)[0] == 0
    pending.write_text("plan:access:two_pins.A  stale\nplan:access:two_pins.B  1 access point\n")
    status, text = run_probe(tmp_path, ["two_pins"], pending=pending)
    assert status == 1 and "lists plan:access:two_pins.A" in text
    pending.write_text("")
    status, text = run_probe(tmp_path, ["two_pins"], pending=pending)
    assert status == 1 and "no plan:access:two_pins.B row" in text
    with pytest.raises(pinaccess.PinAccessError, match="no pending list"):
        run_probe(tmp_path, ["two_pins"], pending=tmp_path / "absent")


def test_missing_and_garbled_inputs_fail(tmp_path, pads):
    with pytest.raises(lef.LefError, match="no layout"):
        run_probe(tmp_path, ["absent"])
    draw_case(tmp_path, "no_metal")
    with pytest.raises(lef.LefError, match="has no Metal1 under it"):
        run_probe(tmp_path, ["no_metal"])
    with pytest.raises(pinaccess.PinAccessError, match="garbled RECT"):
        pinaccess.via_pads(CASES / "garbled_tech.lef")
    with pytest.raises(pinaccess.PinAccessError, match="no Via1 via"):
        pinaccess.via_pads(CASES / "no_via1_tech.lef")
    with pytest.raises(pinaccess.PinAccessError, match="has no END"):
        pinaccess.via_pads(CASES / "unterminated_tech.lef")
    with pytest.raises(pinaccess.PinAccessError, match="no technology LEF"):
        pinaccess.via_pads(tmp_path / "absent.lef")


def test_command_line_exit_and_message(tmp_path):
    env = dict(os.environ)
    result = subprocess.run([sys.executable, "-m", "urmux.pinaccess", "--gds", str(tmp_path), "--cdl", str(tmp_path),
                             "absent"], cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "pinaccess: no layout at" in result.stderr
    result = subprocess.run([sys.executable, "-m", "urmux.pinaccess", "--tech", str(CASES / "garbled_tech.lef"),
                             "urmux_inv_1"], cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "garbled RECT" in result.stderr


def library_results(pads, gds=BUILT, cdl=ROOT / "cells"):
    results = {}
    for cell in SIGNAL_CELLS:
        name, _, result = pinaccess.cell_access(gds / f"{cell}.gds", cdl / f"{cell}.cdl", pads)
        results[name] = result
    return results


def test_library_pins_and_pending_rows(pads):
    table = pinaccess.counts(library_results(pads))
    print("\n".join(pinaccess.report(table)))
    assert min(count for by_orient in table.values() for count in by_orient.values()) >= 1
    rows = pinaccess.pending_rows((ROOT / "signoff" / "pending").read_text())
    assert pinaccess.pending_mismatch(table, rows) == ([], [])


def test_openroad_agrees_on_every_pin(tmp_path, pads):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    ours = library_results(pads)
    theirs = pinaccess.openroad_access(ROOT / "build" / "lef" / "urmux.lef", SIGNAL_CELLS, ROOT / "cells", tmp_path)
    checked = sum(len(by_orient) for pins in theirs.values() for by_orient in pins.values())
    print(f"OpenROAD pin access compared on {checked} pins and orientations")
    assert checked == 4 * sum(len(pins) for pins in ours.values())
    assert pinaccess.compare(ours, theirs) == []


def test_kept_s_layout_is_caught_by_both_methods(tmp_path, pads):
    # draw the faulty cell in a copy of the generator
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    shutil.copytree(ROOT / "urmux", tmp_path / "urmux")
    patch = ROOT / "tests" / "faults" / "ptl_s_access_blocked.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    cell = "urmux_mux2ptl_1"
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    subprocess.run([sys.executable, "-m", "urmux.library", "build/gds", cell], cwd=tmp_path, env=env, check=True)
    subprocess.run([sys.executable, "-m", "urmux.lef", "--cdl", str(ROOT / "cells"), "--out", "build/lef/urmux.lef",
                    cell], cwd=tmp_path, env=env, check=True)

    # count with the probe and with OpenROAD
    _, _, result = pinaccess.cell_access(tmp_path / "build" / "gds" / f"{cell}.gds", ROOT / "cells" / f"{cell}.cdl", pads)
    assert {orient: len(points) for orient, points in result["S"].items()} == {"N": 0, "FN": 0, "FS": 0, "S": 0}
    with pytest.raises(pinaccess.NoAccess) as caught:
        pinaccess.openroad_access(tmp_path / "build" / "lef" / "urmux.lef", [cell], ROOT / "cells", tmp_path / "or")
    print(caught.value)
    assert (caught.value.cell, caught.value.pin) == (cell, "S")


def test_garbled_openroad_output_fails():
    with pytest.raises(pinaccess.PinAccessError, match="garbled"):
        pinaccess.parse_probe("inst u_c c R0 0 0 1440\n", "R0")
    with pytest.raises(pinaccess.PinAccessError, match="garbled"):
        pinaccess.parse_probe("inst u_c c R0 0 0 1440 4620\nap c A 720 x Metal1 1\n", "R0")
    with pytest.raises(pinaccess.PinAccessError, match="listed no instance"):
        pinaccess.parse_probe("", "R0")
    with pytest.raises(pinaccess.PinAccessError, match="outside the cell"):
        pinaccess.parse_probe("inst u_c c R0 0 0 1440 4620\nap c A 1920 1890 Metal1 1\n", "R0")
    with pytest.raises(pinaccess.PinAccessError, match="not R0"):
        pinaccess.parse_probe("inst u_c c MX 0 0 1440 4620\nap c A 720 1890 Metal1 1\n", "R0")
