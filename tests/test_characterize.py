"""Characteriser measurements"""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from urmux import verilog
from urmux.characterize import run, spice
from urmux.characterize.cells import CELLS, evaluate

ROOT = pathlib.Path(__file__).resolve().parents[1]
GOOD_POINT = "point 0 1.8E-11 2.0E-11 9.3E-12 1.2E-11 5.7E-16 -4.8E-15 -4.7E-20 -3.4E-20"


def test_points_read_in_any_order():
    text = GOOD_POINT.replace("point 0", "point 1") + "\n" + GOOD_POINT + "\n"
    rows = spice.parse_points(text, 2)
    assert rows[0][0] == pytest.approx(1.8e-11)


def test_output_that_never_crosses_half_fails():
    # ngspice prints no value for a failed measure, and the echo keeps the literal name
    failed = "point 0 $&d1 2.0E-11 9.3E-12 1.2E-11 5.7E-16 -4.8E-15 -4.7E-20 -3.4E-20"
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_points(failed, 1)
    with pytest.raises(spice.SpiceError, match="no result"):
        spice.parse_points("d1 = failed\n", 1)


def test_missing_and_garbled_output_fail():
    with pytest.raises(spice.SpiceError, match="no result for points \\[1\\]"):
        spice.parse_points(GOOD_POINT, 2)
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_points(GOOD_POINT + "\n" + GOOD_POINT, 1)
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_points("point 0 1 2 3", 1)
    with pytest.raises(spice.SpiceError, match="garbled charge"):
        spice.parse_charges("charge 0 1e-15\n", 1.2, 1)
    with pytest.raises(spice.SpiceError, match="no charge for side states \\[1\\]"):
        spice.parse_charges("charge 0 -1e-15 1e-15\n", 1.2, 2)
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_charges("charge 0 -1e-15 1e-15\ncharge 0 -1e-15 1e-15\n", 1.2, 1)
    with pytest.raises(spice.SpiceError, match="garbled charge"):
        spice.parse_charges("charge 0 $&qr 1e-15\n", 1.2, 1)
    assert spice.parse_charges("charge 1 -2.4e-15 1.2e-15\ncharge 0 -1.2e-15 2.4e-15\n", 1.2, 2) == \
        [pytest.approx((0.001, 0.002)), pytest.approx((0.002, 0.001))]
    with pytest.raises(spice.SpiceError, match="no leakage"):
        spice.parse_leakage("leak 0 4e-11\n", 2)
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_leakage("leak 0 nan\n", 1)


def test_slower_side_state_in_either_order():
    fast = ({"B": 0}, [{"cell_rise": 1.0, "cell_fall": 3.0}] * 4)
    slow = ({"B": 1}, [{"cell_rise": 2.0, "cell_fall": 1.0}] * 4)
    assert run.slowest([fast, slow], "cell_rise") == {"B": 1}
    assert run.slowest([slow, fast], "cell_rise") == {"B": 1}
    assert run.slowest([fast, slow], "cell_fall") == {"B": 0}
    assert run.slowest([slow, fast], "cell_fall") == {"B": 0}


def test_point_figures_take_the_edges_by_sense():
    values = [1e-11, 2e-11, 3e-11, 4e-11, -1e-15, -2e-15, 0.0, 0.0]
    inverting = spice.point_figures(values, 0.0186, 0.001, 1.2, rises_with_input=False)
    assert inverting["cell_fall"] == pytest.approx(0.01)
    assert inverting["cell_rise"] == pytest.approx(0.02)
    assert inverting["rise_transition"] == pytest.approx(0.04)
    following = spice.point_figures(values, 0.0186, 0.001, 1.2, rises_with_input=True)
    assert following["cell_rise"] == pytest.approx(0.01)
    # the rising output's energy leaves out the load's C V^2: 1e-15 * 1.2 - 1e-15 * 1.44 (pJ)
    assert following["rise_power"] == pytest.approx(1.2e-3 - 1.44e-3)


def test_functions_match_the_mux():
    spec = CELLS["urmux_mux2ptl_1"]
    for state in ({"A": 1, "B": 0, "S": 0}, {"A": 0, "B": 1, "S": 1}, {"A": 1, "B": 0, "S": 1}):
        assert evaluate(spec.outputs["Y"], state) == (state["B"] if state["S"] else state["A"])


def typical_table(kind):
    library = verilog.parse((ROOT / "lib/urmux_typ_1p20V_25C.lib").read_text())
    cell = next(g for g in library["groups"] if g["type"] == "cell" and g["name"] == "urmux_inv_1")
    pin = next(g for g in cell["groups"] if g["type"] == "pin" and g["name"] == "Y")
    timing = next(g for g in pin["groups"] if g["type"] == "timing")
    return verilog.table_value(next(g for g in timing["groups"] if g["type"] == kind))


def crossing(time, values, level, rising):
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            return time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
    raise AssertionError(f"no crossing of {level}")


def test_inverter_delay_by_a_second_simulation(tmp_path):
    # an own deck: PWL edges, fixed step, waveforms read in Python
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["signoff", "extract", "signoff/urmux.toml", "urmux_inv_1"], cwd=ROOT, check=True,
                   capture_output=True)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    ramp = 0.0966e-9 / 0.6
    deck = f"""* inverter at 0.0966 ns and 23.4 fF
.lib {pdk / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt
.temp 25
.include {ROOT / 'build/extracted/urmux_inv_1.spice'}
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 {1e-9 + ramp} 1.2 6n 1.2 {6e-9 + ramp} 0)
x1 a y vdd 0 urmux_inv_1
c1 y 0 23.4f
.control
tran 0.5p 11n 0 0.5p
wrdata wave.txt v(a) v(y)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, check=True, capture_output=True)
    data = numpy.loadtxt(tmp_path / "wave.txt")
    time, a, y = data[:, 0], data[:, 1], data[:, 3]
    up = time < 5e-9
    fall = crossing(time[up], y[up], 0.6, False) - crossing(time[up], a[up], 0.6, True)
    down = time > 5e-9
    rise = crossing(time[down], y[down], 0.6, True) - crossing(time[down], a[down], 0.6, False)
    table_rise, table_fall = typical_table("cell_rise"), typical_table("cell_fall")
    print(f"own deck: rise {rise * 1e9:.4f} ns, fall {fall * 1e9:.4f} ns; "
          f"Liberty: rise {table_rise:.4f} ns, fall {table_fall:.4f} ns")
    assert table_rise == pytest.approx(rise * 1e9, rel=0.02, abs=0.001)
    assert table_fall == pytest.approx(fall * 1e9, rel=0.02, abs=0.001)


def test_inverter_pin_capacitance_by_hand():
    # oxide capacitance of both gates from the model's oxide thickness, plus the extracted
    # wiring on A; depletion and overlap move the real value by some tens of percent
    eps0, eps_ox = 8.854e-12, 3.9
    cox_n, cox_p = eps_ox * eps0 / 2.2404e-9, eps_ox * eps0 / 1.9704e-9
    gates = cox_n * 0.80e-6 * 0.13e-6 + cox_p * 1.20e-6 * 0.13e-6
    netlist = (ROOT / "build/extracted/urmux_inv_1.spice")
    if not netlist.exists():
        subprocess.run(["signoff", "extract", "signoff/urmux.toml", "urmux_inv_1"], cwd=ROOT, check=True,
                       capture_output=True)
    wiring = sum(float(m.group(1)) for m in re.finditer(r"^C\w+ (?:A \S+|\S+ A) (\S+)", netlist.read_text(), re.M))
    hand_pf = (gates + wiring) * 1e12
    text = (ROOT / "lib/urmux_typ_1p20V_25C.lib").read_text()
    block = text[text.index("cell (urmux_inv_1)"):]
    measured = float(re.search(r"pin \(A\) \{[^}]*?\bcapacitance : (\S+);", block).group(1))
    print(f"hand {hand_pf * 1000:.3f} fF (gates {gates * 1e15:.3f}, wiring {wiring * 1e15:.3f}), "
          f"Liberty {measured * 1000:.3f} fF")
    assert 0.7 < measured / hand_pf < 1.3


# the steps set by the truncation error against a reference at a quarter of the fine step

def reference_point(**changes):
    figures = {"cell_rise": 0.100, "cell_fall": 0.200, "rise_transition": 0.050, "fall_transition": 0.060,
               "rise_power": 0.0020, "fall_power": 0.0030}
    figures.update(changes)
    return figures


def test_agreement_holds_just_inside_either_bound_and_fails_just_past_both():
    reference = reference_point()
    # a 0.2 ns delay may move by 2 ps (1%), a 50 ps slew by 1 ps (2%), in either direction
    for sign in (1, -1):
        assert spice.disagreements(reference_point(cell_fall=0.200 + sign * 0.00199), reference) == []
        assert spice.disagreements(reference_point(rise_transition=0.050 + sign * 0.00099), reference) == []
        assert spice.disagreements(reference_point(fall_power=0.0030 + sign * 0.000099), reference) == []
        assert len(spice.disagreements(reference_point(cell_fall=0.200 + sign * 0.00201), reference)) == 1
        assert len(spice.disagreements(reference_point(rise_transition=0.050 + sign * 0.00101), reference)) == 1
        # 3 fJ may move by 0.1 fJ only, since 1% of it is less
        assert len(spice.disagreements(reference_point(fall_power=0.0030 + sign * 0.000101), reference)) == 1
    # a 20 ns delay may move by 1% but not by more
    assert spice.disagreements(reference_point(cell_rise=20.19), reference_point(cell_rise=20.0)) == []
    assert len(spice.disagreements(reference_point(cell_rise=20.21), reference_point(cell_rise=20.0))) == 1
    with pytest.raises(spice.SpiceError, match="no fall_power"):
        spice.disagreements({k: v for k, v in reference.items() if k != "fall_power"}, reference)


# slow and fast inputs into the least and a middle load, where the output edge is shortest
# against its input, and a fast input into the heaviest load on the strongest cell, whose supply
# current is largest
SAMPLE = ((0.0186, 0.001), (0.3294, 0.001), (1.263, 0.001), (0.0966, 0.0648), (2.5074, 0.0648))
SAMPLE_CELLS = (("urmux_inv_4", "tt", SAMPLE + ((0.0186, 0.3),)), ("urmux_mux2_1", "tt", SAMPLE),
                ("urmux_mux2ptl_1", "ss_cold", SAMPLE), ("urmux_mux2tg_1", "ss", SAMPLE))


def sample_misses(name, corner_name, points, folder):
    """Run the points of a cell's first arc both ways; return the disagreements."""
    netlist = ROOT / f"build/extracted/{name}.spice"
    corner = run.corners()[corner_name]
    cell = CELLS[name]
    arc = cell.arcs[0]
    ports = run.ports_of(netlist, name)
    figures = {}
    for reference in (False, True):
        deck = spice.table_deck(f"{name} sample", corner, netlist, ports, cell, arc, arc.sides[0], points, reference)
        text = spice.run(deck, folder / f"{name}_{'reference' if reference else 'production'}")
        raw = spice.parse_points(text, len(points))
        figures[reference] = [spice.point_figures(v, s, c, corner["vdd"], arc.sense == "positive_unate")
                              for v, (s, c) in zip(raw, points)]
    misses = []
    for (slew, load), production, reference in zip(points, figures[False], figures[True]):
        worst = max(abs(production[k] - reference[k]) / abs(reference[k]) for k in spice.TIMES + spice.ENERGIES)
        print(f"{name} {corner_name} {slew} ns {load} pF: worst {100 * worst:.3f}%", flush=True)
        misses += [f"{name} {corner_name} {slew} ns {load} pF: {miss}"
                   for miss in spice.disagreements(production, reference)]
    return misses


def test_a_sample_of_points_agrees_with_a_quarter_step_reference(tmp_path):
    missing = [name for name, _, _ in SAMPLE_CELLS if not (ROOT / f"build/extracted/{name}.spice").exists()]
    if missing:
        subprocess.run(["signoff", "extract", "signoff/urmux.toml", *missing], cwd=ROOT, check=True,
                       capture_output=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = pool.map(lambda job: sample_misses(*job, tmp_path), SAMPLE_CELLS)
        misses = [miss for cell in found for miss in cell]
    print("\n".join(misses))
    assert misses == []


def test_every_side_state_of_the_dual_rail_mux_is_legal_and_moves_its_output():
    cell = CELLS["urmux_mux2cpl_1"]
    for arc in cell.arcs:
        partner = cell.pairs[arc.pin]
        for side in arc.sides:
            assert set(side) | {arc.pin, partner} == set(cell.inputs), arc.key
            assert run.legal(cell, side), (arc.key, side)
            low = evaluate(cell.outputs[arc.output], {**side, arc.pin: 0, partner: 1})
            high = evaluate(cell.outputs[arc.output], {**side, arc.pin: 1, partner: 0})
            # the output follows the pin for a positive arc and opposes it for a negative one
            assert (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0)), (arc.key, side)
            if arc.when:
                assert evaluate(arc.when, side) == 1, (arc.key, side)
        if arc.same_as:
            first = next(a for a in cell.arcs if a.key == arc.same_as)
            # the same event from the other pin of the pair: the same condition and the other sense
            assert (first.pin, first.when, first.output, first.sides) == (partner, arc.when, arc.output, arc.sides)
            assert first.sense != arc.sense


def test_a_pair_moves_together_in_every_deck_and_leaks_in_legal_states_only():
    cell = CELLS["urmux_mux2cpl_1"]
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    ports = ["A", "A_N", "B", "B_N", "S", "S_N", "Y", "Y_N", "VDD", "VSS"]
    arc = cell.arcs[0]
    deck = spice.table_deck("t", corner, "n.spice", ports, cell, arc, arc.sides[0], [(0.0966, 0.0234)])
    # A_N rises from 0 while A falls from VDD over the same ramp; no other source drives either
    assert "vin a_n 0 pulse(0 1.2" in deck and "vinn a 0 pulse(1.2 0" in deck
    assert re.search(r"alter @vinn\[pulse\] = \[ 1.2 0 (\S+) (\S+) ", deck).groups() == \
        re.search(r"alter @vin\[pulse\] = \[ 0 1.2 (\S+) (\S+) ", deck).groups()
    assert not re.search(r"^va |^va_n ", deck, re.M)
    deck = spice.capacitance_deck("c", corner, "n.spice", ports, cell, "S", [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}])
    assert "vinn s_n 0 pulse(1.2 0" in deck
    deck, vectors = spice.leakage_deck("l", corner, "n.spice", ports, cell)
    assert len(vectors) == 8 and all(run.legal(cell, state) for state in vectors)
    # a cell without pairs keeps every state
    assert len(spice.leakage_deck("l", corner, "n.spice", ["A", "B", "S", "Y", "VDD", "VSS"],
                                  CELLS["urmux_mux2_1"])[1]) == 8
    assert not run.legal(cell, {"A": 1, "A_N": 1})


# a table run takes the points that the side-state search ran at the same side state from it

def test_a_table_read_puts_the_search_points_in_their_places():
    arc = CELLS["urmux_mux2_1"].arcs[0]
    points = [(0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001)]
    known = {(0.0186, 0.3): {"cell_rise": 9.0}}
    read = run.table_reader(arc, points, 1.2, known)
    text = GOOD_POINT + "\n" + GOOD_POINT.replace("point 0", "point 1").replace("1.8E-11", "2.8E-11") + "\n"
    figures = read(text)
    assert [round(f["cell_rise" if arc.sense == "positive_unate" else "cell_fall"], 4) for f in
            (figures[0], figures[2])] == [0.018, 0.028]
    assert figures[1] == {"cell_rise": 9.0}
    # the run must still hold every point that the search did not give
    with pytest.raises(spice.SpiceError, match="no result for points \\[1\\]"):
        read(GOOD_POINT)
    with pytest.raises(spice.SpiceError, match="garbled"):
        read(GOOD_POINT + "\npoint 1 1 2 3\n")


def test_a_search_point_is_the_same_after_other_points_of_the_loop(tmp_path):
    # the heaviest grid corner run alone, as the search runs it first of four, and after two other
    # points, as a whole table would run it
    name, netlist = "urmux_mux2_1", ROOT / "build/extracted/urmux_mux2_1.spice"
    if not netlist.exists():
        subprocess.run(["signoff", "extract", "signoff/urmux.toml", name], cwd=ROOT, check=True,
                       capture_output=True)
    corner, cell = run.corners()["tt"], CELLS[name]
    arc = next(a for a in cell.arcs if len(a.sides) > 1)
    ports = run.ports_of(netlist, name)
    corner_point = (spice.SLEWS[-1], spice.LOADS[-1])
    figures = []
    for points in ([corner_point], [(spice.SLEWS[0], spice.LOADS[0]), (spice.SLEWS[2], spice.LOADS[2]), corner_point]):
        deck = spice.table_deck(f"{name} loop", corner, netlist, ports, cell, arc, arc.sides[1], points)
        read = run.table_reader(arc, points, corner["vdd"])
        figures.append(read(spice.run(deck, tmp_path / f"run{len(points)}"))[-1])
    print(figures)
    assert spice.disagreements(figures[0], figures[1]) == []


def test_a_table_job_simulates_only_the_points_that_the_search_lacks(tmp_path):
    name = "urmux_mux2_1"
    if not (ROOT / f"build/extracted/{name}.spice").exists():
        subprocess.run(["signoff", "extract", "signoff/urmux.toml", name], cwd=ROOT, check=True,
                       capture_output=True)
    state = run.Corner(run.corners()["tt"], [name], tmp_path)
    arc = next(a for a in CELLS[name].arcs if len(a.sides) > 1)
    grid = state.grids[name]
    known = {point: {"cell_rise": 1.0} for point in grid.corners}
    full = state.table_job(name, arc, arc.sides[0])
    fewer = state.table_job(name, arc, arc.sides[0], known)
    assert full.deck.count('echo "point') == len(grid.points) == 25
    assert fewer.deck.count('echo "point') == 21 and fewer.cost < full.cost
    assert full.name == fewer.name
