"""Tri-state buffer: enable and disable arcs, Liberty and Verilog"""

import math
import pathlib
import subprocess

import pytest

from urmux import verilog
from urmux.characterize import liberty, run, spice
from urmux.characterize.cells import CELLS

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAME = "urmux_ebufn_2"


def extracted():
    netlist = ROOT / f"build/extracted/{NAME}.spice"
    if not netlist.exists():
        print(f"extracting {NAME}")
        subprocess.run(["signoff", "extract", "signoff/urmux.toml", NAME], cwd=ROOT, check=True, capture_output=True)
    return netlist


def z_capacitance_pf():
    """The off-state capacitance of Z in the committed typical Liberty."""
    text = (ROOT / "lib/urmux_typ_1p20V_25C.lib").read_text()
    block = text[text.index(f"cell ({NAME})"):]
    block = block[block.index("pin (Z)"):]
    return float(block.split("capacitance : ", 1)[1].split(";", 1)[0])


# the disable arc against a hand RC value

def test_disable_delay_of_a_heavy_load_is_the_pull_resistor_rc(tmp_path):
    netlist = extracted()
    corner = run.corners()["tt"]
    cell = CELLS[NAME]
    arc = next(a for a in cell.arcs if a.timing == "three_state_disable")
    points = [(0.0966, 0.3), (0.0966, 0.18)]
    found = {}
    for rising, side in ((True, arc.sides[0]), (False, arc.sides[1])):
        deck = spice.disable_deck("disable by hand", corner, netlist, run.ports_of(netlist, NAME), cell, arc, side,
                                  points, rising)
        text = spice.run(deck, tmp_path / ("rise" if rising else "fall"))
        raw = spice.parse_points(text, len(points), 3)
        found[rising] = [spice.disable_figures(v, s, c, corner["vdd"], rising) for v, (s, c) in zip(raw, points)]
    # Z moves 10% of VDD towards the other rail through 10 kOhm into the load and the pin, and
    # from 20% to 80% of its way in RC ln 4
    for index, (slew, load) in enumerate(points):
        capacitance = load * 1e-12 + z_capacitance_pf() * 1e-12
        hand = spice.PULL_OHM * capacitance * math.log(1 / (1 - spice.DISABLE_SHARE)) * 1e9
        slew_by_hand = spice.PULL_OHM * capacitance * math.log(4) * 1e9
        for rising in (True, False):
            delay, transition = found[rising][index]["delay"], found[rising][index]["transition"]
            print(f"{load} pF, {'rise' if rising else 'fall'}: {delay:.4f} ns against {hand:.4f} ns by hand, "
                  f"slew {transition:.4f} ns against {slew_by_hand:.4f} ns")
            assert hand <= delay < 1.15 * hand
            assert transition == pytest.approx(slew_by_hand, rel=0.05)


def test_the_held_level_is_refused_just_past_its_bound():
    vdd = 1.08
    bound = spice.DISABLE_SHARE * vdd
    for rising, rail in ((True, 0.0), (False, vdd)):
        inward = 1 if rising else -1
        assert spice.disable_figures([1e-10, 4e-11, rail + inward * (bound - 0.001)], 0.0966, 0.001, vdd, rising)
        with pytest.raises(spice.SpiceError, match="held at"):
            spice.disable_figures([1e-10, 4e-11, rail + inward * (bound + 0.001)], 0.0966, 0.001, vdd, rising)
    # an output held at the other rail is refused in either direction
    with pytest.raises(spice.SpiceError):
        spice.disable_figures([1e-10, 4e-11, vdd], 0.0966, 0.001, vdd, True)
    with pytest.raises(spice.SpiceError):
        spice.disable_figures([1e-10, 4e-11, 0.0], 0.0966, 0.001, vdd, False)
    with pytest.raises(spice.SpiceError, match="slew"):
        spice.disable_figures([1e-10, 0.0, 0.0], 0.0966, 0.001, vdd, True)


def test_enable_figures_take_the_load_off_a_rising_edge_only():
    values = [1e-10, 5e-11, -2e-14, 0.0]
    rising = spice.enable_figures(values, 0.0966, 0.01, 1.2, True)
    falling = spice.enable_figures(values, 0.0966, 0.01, 1.2, False)
    assert rising["delay"] == pytest.approx(0.1) and rising["transition"] == pytest.approx(0.05)
    # 2e-14 C from 1.2 V is 24 fJ, of which the 10 fF load takes 14.4 fJ on a rising edge
    assert falling["power"] == pytest.approx(0.024)
    assert rising["power"] == pytest.approx(0.024 - 0.0144)
    with pytest.raises(spice.SpiceError, match="slew"):
        spice.enable_figures([1e-10, 0.0, -2e-14, 0.0], 0.0966, 0.01, 1.2, True)


@pytest.mark.parametrize("text, count, fields, message", [
    ("point 0 1e-10 5e-11 -2e-14\n", 1, 4, "garbled"),
    ("point 0 1e-10 $&t1 -2e-14 0\n", 1, 4, "garbled"),
    ("point 0 1e-10 4e-11 0.5\n", 2, 3, "no result for points \\[1\\]"),
    ("point 0 1e-10 0.5\n", 1, 3, "garbled"),
    ("", 1, 3, "no result"),
])
def test_garbled_three_state_runs_fail(text, count, fields, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_points(text, count, fields)


# Liberty and Verilog of a three-state output

def result_tables():
    table = [[0.1] * 5 for _ in range(5)]
    tables = {}
    for arc in CELLS[NAME].arcs:
        kinds = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        if arc.timing != "three_state_disable":
            kinds += ["rise_power", "fall_power"]
        tables[arc.key] = {kind: table for kind in kinds}
    return {"tables": tables, "capacitance": {"A": (0.003, 0.003), "TE_B": (0.006, 0.006), "Z": (0.0028, 0.0027)},
            "leakage": [], "grid": run.GRID}


def test_the_liberty_group_states_the_three_state_pin_and_arcs():
    text = liberty.cell_group(CELLS[NAME], 17.7408, result_tables())
    print(text[:400])
    z = text[text.index("pin (Z)"):]
    assert 'three_state : "TE_B";' in z and "capacitance : 0.0028;" in z
    assert "timing_type : three_state_enable;" in z and "timing_type : three_state_disable;" in z
    disable = z[z.index("three_state_disable"):]
    disable = disable[:disable.index("internal_power")]
    assert "cell_rise" in disable and "rise_transition" in disable and "rise_power" not in disable
    # internal power of the data and enable arcs only
    assert z.count("internal_power ()") == 2


def test_the_verilog_model_floats_z_with_six_delays(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    path = tmp_path / "tt.lib"
    path.write_text(liberty.library(corner, [(CELLS[NAME], 17.7408, result_tables())], "a test"))
    text = verilog.write(path, [NAME])
    print(text)
    assert "bufif0 (Z, A, TE_B);" in text
    assert "(TE_B => Z) = (0.1000, 0.1000, 0.1000, 0.1000, 0.1000, 0.1000);" in text
    # a disable arc without its enable is refused
    cut = path.read_text().replace("three_state_enable", "combinational_rise")
    path.write_text(cut)
    with pytest.raises(verilog.LibertyError):
        verilog.write(path, [NAME])
