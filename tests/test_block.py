"""Routed block netlists, master counts and simulation"""

import json
import pathlib
import re
import shutil
import subprocess

import pytest

from urmux import block
from urmux import template as t

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
LIBERTY = ROOT / "lib/urmux_typ_1p20V_25C.lib"
PAIR = CASES / "f_pair.toml"
TRIO = CASES / "f_trio.toml"
TRIO_ROUTED = CASES / "f_trio_routed.v"


def pair():
    return block.load(PAIR)


def trio():
    return block.load(TRIO)


def test_central_netlists_hold_every_row_cell_with_logic(tmp_path):
    central = block.load(ROOT / "flow/bdd_central/block.toml")
    files = block.write_netlists(central, tmp_path)
    print(", ".join(path.name for path in files))
    text = "".join(path.read_text() for path in files)
    for cell in ("urmux_inv_1", "urmux_tiehi", "urmux_tielo", "urmux_mux2_1", "urmux_mux2ptl_1"):
        assert re.search(rf"^  {cell} ", text, re.M), cell
    top = (tmp_path / "bdd_central.v").read_text()
    assert len(re.findall(r"^  (input|output) ", top, re.M)) == 2 * (9 + 5) + 2 * (6 + 1)


def test_demo_netlists_hold_every_row_cell_with_logic(tmp_path):
    demo = block.load(ROOT / "flow/bdd_demo/block.toml")
    files = block.write_netlists(demo, tmp_path)
    print(", ".join(path.name for path in files))
    text = "".join(path.read_text() for path in files)
    for cell in ("urmux_inv_1", "urmux_tiehi", "urmux_tielo", "urmux_mux2_1", "urmux_mux2ptl_1", "urmux_mux2_2",
                 "urmux_mux2ptl_2", "urmux_inv_4", "urmux_buf_2", "urmux_mux2tg_1", "urmux_ebufn_2", "urmux_mux2cpl_1"):
        assert re.search(rf"^  {cell} ", text, re.M), cell
    listed = set(re.search(r"cells = \[(.*?)\]", (ROOT / "signoff/urmux.toml").read_text(), re.S).group(1).replace('"', "").replace(",", " ").split())
    placed_by_flow = {"urmux_tap", "urmux_fill_1", "urmux_fill_2", "urmux_fill_4"}
    logic = set(re.findall(r"^  (urmux_\w+) ", text, re.M))
    assert listed - placed_by_flow <= logic, sorted(listed - placed_by_flow - logic)


def test_the_demo_brings_out_the_dual_rail_f_and_its_complement(tmp_path):
    demo = block.load(ROOT / "flow/bdd_demo/block.toml")
    part = next(part for part in demo.parts if part.style == "cpl")
    equations = part.read()
    print(part.name, part.outputs(equations))
    assert (part.name, part.equations.name, part.outputs(equations)) == ("f_cpl", "f3_interleaved.eqn", ["F", "F_n"])
    top = block.top_verilog(demo)
    assert "  output f_cpl_F;\n  output f_cpl_F_n;\n" in top
    assert ".F(f_cpl_F), .F_n(f_cpl_F_n));" in top


def dual_rail_block(tmp_path, testable=False):
    """A block of the dual-rail F alone, plain or testable, its mapped netlists joined into one file."""
    description = tmp_path / "f_dual.toml"
    description.write_text('name = "f_dual"\n[[part]]\nname = "f_cpl"\n'
                           'equations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "cpl"\n'
                           + ("testable = true\n" if testable else ""))
    dual = block.load(description)
    flat = tmp_path / "f_dual_flat.v"
    flat.write_text("".join(path.read_text() for path in block.write_netlists(dual, tmp_path / "netlist")))
    return dual, flat


def test_a_dual_rail_part_simulates_on_both_rails_and_fails_with_its_complement_tied(tmp_path, capsys):
    dual, flat = dual_rail_block(tmp_path)
    capsys.readouterr()
    assert block.simulate_parts(dual, flat, tmp_path / "right") == [("f_cpl", 64, 0)]
    assert "f_cpl: 64 vectors, 0 mismatches, each output against the function and its complement against the " \
           "complement (F and F_n)" in capsys.readouterr().out
    text = flat.read_text()
    tied = tmp_path / "tied.v"
    tied.write_text(text.replace("  assign F_n = n0_5_n;", "  assign F_n = tie_hi;"))
    assert tied.read_text() != text
    results = block.simulate_parts(dual, tied, tmp_path / "tied")
    print(results)
    assert results[0][:2] == ("f_cpl", 64) and results[0][2] > 0


def test_a_testable_dual_rail_part_is_its_function_and_its_complement(tmp_path):
    dual, flat = dual_rail_block(tmp_path, testable=True)
    top = (tmp_path / "netlist/f_dual.v").read_text()
    print(top)
    assert ".t(f_cpl_t)" in top and ".F_n(f_cpl_F_n)" in top
    assert block.simulate_parts(dual, flat, tmp_path / "sim") == [("f_cpl", 128, 0)]


def test_a_complement_port_named_like_another_part_s_port_is_refused(tmp_path):
    # the dual-rail part f_x brings out F's complement as f_x_F_n, and the part f brings out x_F_n as f_x_F_n too
    (tmp_path / "n.eqn").write_text("INORDER = a;\nOUTORDER = x_F_n;\nx_F_n = !a;\n")
    (tmp_path / "b.toml").write_text('name = "b"\n[[part]]\nname = "f_x"\nequations = "f.eqn"\nstyle = "cpl"\n'
                                     '[[part]]\nname = "f"\nequations = "n.eqn"\nstyle = "cmos"\n')
    shutil.copy(ROOT / "tests/cases/bdd/f3_interleaved.eqn", tmp_path / "f.eqn")
    clash = block.load(tmp_path / "b.toml", root=tmp_path)
    with pytest.raises(block.BlockError, match="port f_x_F_n of the top would carry F_n of the part f_x and x_F_n of "
                                               "the part f"):
        block.write_netlists(clash, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_dual_rail_part_whose_complements_differ_from_the_top_is_refused(tmp_path, monkeypatch):
    dual, _ = dual_rail_block(tmp_path)
    monkeypatch.setattr(block.netlist, "complement_outputs", lambda equations, module: {"F": "F_b"})
    with pytest.raises(block.BlockError, match="the complement outputs F_n are not those of the top \\(F_b\\)"):
        block.write_netlists(dual, tmp_path / "other")


def test_the_routed_pair_passes(tmp_path):
    faults = block.check(pair(), CASES / "f_pair_routed.v", LIBERTY, tmp_path)
    assert faults == []


def test_a_foreign_style_is_caught_where_simulation_passes(tmp_path):
    netlist = CASES / "f_pair_wrong_style.v"
    results = block.simulate_parts(pair(), netlist, tmp_path)
    assert results == [("f_cmos", 64, 0), ("f_ptl", 64, 0)]
    faults = block.check(pair(), netlist, LIBERTY, tmp_path / "check")
    print(faults)
    assert faults == ["part f_cmos (cmos): 1 x urmux_mux2ptl_1, a MUX2 of the style ptl"]


def test_a_foreign_style_is_caught_in_either_part(tmp_path):
    text = (CASES / "f_pair_routed.v").read_text()
    swapped = text.replace(r"urmux_mux2ptl_1 \f_ptl/u0_4 ", r"urmux_mux2_1 \f_ptl/u0_4 ")
    assert swapped != text
    placed = block.instances(swapped)
    faults = block.style_faults(pair(), block.count_masters(pair(), placed), block.footprints(LIBERTY))
    assert faults == ["part f_ptl (ptl): 1 x urmux_mux2_1, a MUX2 of the style cmos"]


def test_one_mux_outside_the_parts_fails():
    placed = block.instances((CASES / "f_pair_routed.v").read_text())
    counts = block.count_masters(pair(), placed + [("urmux_mux2_1", "spare_mux")])
    faults = block.style_faults(pair(), counts, block.footprints(LIBERTY))
    assert faults == ["the top, outside every part: 1 x urmux_mux2_1, a MUX2 of the style cmos"]
    counts = block.count_masters(pair(), placed + [("urmux_inv_1", "spare_inverter")])
    assert block.style_faults(pair(), counts, block.footprints(LIBERTY)) == []


def test_a_master_without_liberty_fails():
    placed = block.instances((CASES / "f_pair_routed.v").read_text()) + [("urmux_mux4ptl_1", "f_cmos/u9")]
    faults = block.style_faults(pair(), block.count_masters(pair(), placed), block.footprints(LIBERTY))
    assert faults == ["f_cmos: 1 x urmux_mux4ptl_1, which has no Liberty cell_footprint"]


def test_a_style_missing_from_the_liberty_fails(tmp_path):
    text = LIBERTY.read_text().replace('cell_footprint : "urmux_mux2ptl";', "")
    liberty = tmp_path / "no_ptl_footprint.lib"
    liberty.write_text(text)
    faults = block.style_faults(pair(), block.count_masters(pair(), block.instances(
        (CASES / "f_pair_routed.v").read_text())), block.footprints(liberty))
    print(faults)
    assert "f_ptl: 6 x urmux_mux2ptl_1, which has no Liberty cell_footprint" in faults


def test_a_swapped_mux_fails_the_simulation(tmp_path):
    text = (CASES / "f_pair_routed.v").read_text()
    wrong = text.replace(r".A(\f_ptl/n0_3 ),", r".A(\f_ptl/n0_4 ),", 1)
    assert wrong != text
    netlist = tmp_path / "swapped.v"
    netlist.write_text(wrong)
    faults = block.check(pair(), netlist, LIBERTY, tmp_path / "check")
    print(faults)
    assert len(faults) == 1 and re.match(r"f_ptl: 64 of 64 vectors checked, [1-9]\d* mismatches", faults[0])


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    ("module m (a);\n input a;\nendmodule\n", "no instance"),
    ("module m (a);\n input a;\n urmux_inv_1 \\u/1  (.A(a), .Y(\n", "no module"),
    ("module m (a);\n input a;\n urmux_inv_1 (.A(a));\nendmodule\n", "not an instance"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.instances(text)


def test_a_truncated_netlist_fails(tmp_path):
    text = (CASES / "f_pair_routed.v").read_text()
    netlist = tmp_path / "truncated.v"
    netlist.write_text(text[:text.index(r"urmux_mux2_1 \f_cmos/u0_3") + 40])
    with pytest.raises(block.BlockError, match="no module"):
        block.check(pair(), netlist, LIBERTY, tmp_path / "check")


def test_missing_files_fail(tmp_path):
    with pytest.raises(block.BlockError, match="absent.v"):
        block.check(pair(), tmp_path / "absent.v", LIBERTY, tmp_path)
    with pytest.raises(block.BlockError, match="absent.lib"):
        block.footprints(tmp_path / "absent.lib")
    with pytest.raises(block.BlockError, match="absent.toml"):
        block.load(tmp_path / "absent.toml")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n}\n")
    with pytest.raises(block.BlockError, match="no cell with a cell_footprint"):
        block.footprints(empty)


@pytest.mark.parametrize("text, message", [
    ('name = "b"\n', "needs a name"),
    ('name = "b"\n[[part]]\nname = "p"\nstyle = "cmos"\n', "needs name, equations and style"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "nmos"\n', "unknown style"),
    ('name = "b"\n[[part]]\nname = "p q"\nequations = "x.eqn"\nstyle = "cmos"\n', "no plain Verilog name"),
    ('name = "b"\n[[part]]\nname = "wire"\nequations = "x.eqn"\nstyle = "cmos"\n', "part's name 'wire' is a reserved"),
    ('name = "b"\n[[part]]\nname = "urmux_mux2_1"\nequations = "x.eqn"\nstyle = "cmos"\n', "name of a cell"),
    ('name = "module"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\n', "block's name 'module' is a"),
    ('name = "8bit"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\n', "block's name '8bit' is no plain"),
    ('name = "b"\n[[part]]\nname = "b"\nequations = "x.eqn"\nstyle = "cmos"\n', "same name"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\n'
     '[[part]]\nname = "p"\nequations = "y.eqn"\nstyle = "ptl"\n', "same name"),
    ('name = "b"\nextra = 1\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\n', "nothing else"),
    ('name = "b\n', "b.toml"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\nsimplify = 1\n', "simplify must be true or false"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\nstrong_roots = "yes"\n', "strong_roots must be true"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\nbuffer_selects = true\n', "buffer_selects must be a whole"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\nbuffer_selects = -1\n', "buffer_selects must be a whole"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "x.eqn"\nstyle = "cmos"\nbuffer_select = 2\n', "may set simplify"),
])
def test_a_garbled_block_description_fails(text, message, tmp_path):
    path = tmp_path / "b.toml"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.load(path)


def test_parts_whose_ports_would_share_a_name_are_refused(tmp_path):
    # the part a brings out b_c as a_b_c, and the part a_b brings out c as a_b_c too
    (tmp_path / "one.eqn").write_text("INORDER = b_c;\nOUTORDER = f;\nf = !b_c;\n")
    (tmp_path / "two.eqn").write_text("INORDER = c;\nOUTORDER = g;\ng = !c;\n")
    (tmp_path / "b.toml").write_text('name = "b"\n[[part]]\nname = "a"\nequations = "one.eqn"\nstyle = "cmos"\n'
                                     '[[part]]\nname = "a_b"\nequations = "two.eqn"\nstyle = "cmos"\n')
    clash = block.load(tmp_path / "b.toml", root=tmp_path)
    with pytest.raises(block.BlockError, match="port a_b_c of the top would carry b_c of the part a and c of the part a_b"):
        block.write_netlists(clash, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def fake_run(folder, iterations=(15, 5, 3, 0), components=None, elapsed=True):
    """An ORFS run folder with the files that figures reads."""
    logs = folder / "logs/urmux/f_pair/base"
    results = folder / "results/urmux/f_pair/base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for step in block.STEPS:
        tail = "Elapsed time: 0:01.50[h:]min:sec. CPU time: user 1 sys 0 (99%). Peak memory: 90000KB.\n"
        (logs / f"{step}.log").write_text("Elapsed time: 0:00.20[h:]min:sec.\n" + (tail if elapsed else ""))
    route = {f"detailedroute__route__drc_errors__iter:{i}": v for i, v in enumerate(iterations)}
    route.update({"detailedroute__route__drc_errors": iterations[-1], "detailedroute__route__wirelength": 100,
                  "detailedroute__antenna__violating__nets": 0})
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__core__area": 100.0, "finish__design__instance__area": 70.0,
        "finish__design__instance__utilization": 0.7, "finish__design__rows": 2, "finish__design__sites": 40}))
    rows = components or ["- a urmux_tap + FIXED ( 0 0 ) N ;", "- b urmux_mux2_1 + PLACED ( 0 0 ) N ;"]
    (results / "6_final.def").write_text(f"COMPONENTS {len(rows)} ;\n" + "\n".join(rows) + "\nEND COMPONENTS\n")
    (folder / "flow.log").write_text("ORFS flow of f_pair took 61 s on 2 cores\n")


def test_figures_of_a_run(tmp_path):
    fake_run(tmp_path)
    rows, times = block.figures(pair(), tmp_path)
    figures = dict(rows)
    print(figures)
    assert figures["detailed-route iterations"] == "4"
    assert figures["violations after each iteration"] == "15 5 3 0"
    assert figures["utilisation, taps included"] == "70.0%"
    assert figures["flow wall time"] == "61 s on 2 cores"
    assert figures["instances of urmux_tap"] == "1" and figures["instances of urmux_mux2_1"] == "1"
    assert times["5_2_route"] == pytest.approx(1.5)


def test_figures_refuse_a_broken_run(tmp_path):
    fake_run(tmp_path / "no_time", elapsed=True)
    (tmp_path / "no_time/logs/urmux/f_pair/base/5_2_route.log").write_text("crashed\n")
    with pytest.raises(block.BlockError, match="no elapsed time"):
        block.figures(pair(), tmp_path / "no_time")
    fake_run(tmp_path / "short_def", components=["- a urmux_tap + FIXED ( 0 0 ) N ;"])
    text = (tmp_path / "short_def/results/urmux/f_pair/base/6_final.def").read_text()
    (tmp_path / "short_def/results/urmux/f_pair/base/6_final.def").write_text(text.replace("COMPONENTS 1", "COMPONENTS 2"))
    with pytest.raises(block.BlockError, match="1 components read, 2 declared"):
        block.figures(pair(), tmp_path / "short_def")
    fake_run(tmp_path / "no_iteration", iterations=(0,))
    route = tmp_path / "no_iteration/logs/urmux/f_pair/base/5_2_route.json"
    route.write_text(json.dumps({k: v for k, v in json.loads(route.read_text()).items() if "iter" not in k}))
    with pytest.raises(block.BlockError, match="no detailed-route iteration"):
        block.figures(pair(), tmp_path / "no_iteration")
    fake_run(tmp_path / "garbled_json")
    (tmp_path / "garbled_json/logs/urmux/f_pair/base/6_report.json").write_text("{")
    with pytest.raises(block.BlockError, match="6_report.json"):
        block.figures(pair(), tmp_path / "garbled_json")
    fake_run(tmp_path / "missing_metric")
    (tmp_path / "missing_metric/logs/urmux/f_pair/base/6_report.json").write_text("{}")
    with pytest.raises(block.BlockError, match="no metric"):
        block.figures(pair(), tmp_path / "missing_metric")
    fake_run(tmp_path / "no_wall")
    (tmp_path / "no_wall/flow.log").write_text("make: error\n")
    with pytest.raises(block.BlockError, match="no wall time"):
        block.figures(pair(), tmp_path / "no_wall")


def test_the_platform_places_taps_with_the_template_line():
    lines = (ROOT / "flow/platform/tapcell.tcl").read_text().splitlines()
    commands = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    assert commands == [t.TAPCELL_COMMAND]


@pytest.mark.parametrize("command, endcaps", [(t.TAPCELL_COMMAND, True),
                                              ("tapcell -distance 30 -tapcell_master urmux_tap", False)])
def test_tap_distance_of_a_database(command, endcaps, tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = tmp_path / "make_db.tcl"
    script.write_text(
        f"read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef\n"
        f"read_lef {ROOT / 'lef/urmux.lef'}\nread_verilog {ROOT / 'tests/cases/tap_probe.v'}\n"
        "link_design probe\n"
        "initialize_floorplan -site urmux_site -die_area {0 0 120 80} -core_area {10 10 110 70}\n"
        f"{command}\nwrite_db {tmp_path / 'taps.odb'}\n")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    if endcaps:
        distance, row = block.tap_distance(tmp_path / "taps.odb")
        print(f"{distance:.2f} um in {row}")
        assert distance == pytest.approx(14.4)
    else:
        with pytest.raises(block.BlockError, match="does not end in a tap"):
            block.tap_distance(tmp_path / "taps.odb")


def test_a_missing_database_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no such file"):
        block.tap_distance(tmp_path / "absent.odb")


# shared output bus

def test_the_bus_drivers_are_written_into_the_top(tmp_path):
    files = block.write_netlists(trio(), tmp_path)
    top = (tmp_path / "f_trio.v").read_text()
    print(top)
    assert [path.name for path in files] == ["f_cmos.v", "f_ptl.v", "f_tg.v", "f_trio.v"]
    drivers = re.findall(r"^  urmux_ebufn_2 (\w+) \(\.A\((\w+)\), \.TE_B\((\w+)\), \.Z\((\w+)\)\);$", top, re.M)
    assert drivers == [(f"f_bus_driver_{part}", f"{part}_F", f"f_bus_te_b_{part}", "f_bus")
                       for part in ("f_cmos", "f_ptl", "f_tg")]
    inputs = re.findall(r"^  input (\w+);", top, re.M)
    outputs = re.findall(r"^  output (\w+);", top, re.M)
    assert len(inputs) == 3 * 6 + 3 and outputs == ["f_cmos_F", "f_ptl_F", "f_tg_F", "f_bus"]
    assert {"f_bus_te_b_f_cmos", "f_bus_te_b_f_ptl", "f_bus_te_b_f_tg"} <= set(inputs)


def test_the_demo_block_drives_one_bus_from_the_three_parts_of_f():
    demo = block.load(ROOT / "flow/bdd_demo/block.toml")
    print(demo.buses)
    assert demo.buses == [block.Bus("f_bus", ["f_cmos", "f_ptl", "f_tg"], "F")]


def test_the_routed_bus_passes(tmp_path):
    faults = block.check(trio(), TRIO_ROUTED, LIBERTY, tmp_path)
    print(faults)
    assert faults == []


def test_the_routed_bus_simulates_in_every_state(tmp_path):
    results = block.simulate_buses(trio(), TRIO_ROUTED, tmp_path)
    assert results == [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 0), ("f_bus", "f_tg", 64, 0),
                       ("f_bus", None, 64, 0)]
    counts = block.count_masters(trio(), block.instances(TRIO_ROUTED.read_text()))
    assert block.bus_faults(trio(), counts, results) == []
    assert block.simulate_parts(trio(), TRIO_ROUTED, tmp_path) == [("f_cmos", 64, 0), ("f_ptl", 64, 0),
                                                                   ("f_tg", 64, 0)]
    bench = (tmp_path / "f_bus.bus/bench.v").read_text()
    assert ".f_bus_te_b_f_cmos(disabled[0])" in bench and ".f_tg_b3(vector[0])" in bench


def edited(tmp_path, old, new, name):
    """The routed trio with one connection changed, and the results of its bus."""
    text = TRIO_ROUTED.read_text()
    wrong = text.replace(old, new)
    assert wrong != text and text.count(old) == 1
    netlist = tmp_path / f"{name}.v"
    netlist.write_text(wrong)
    results = block.simulate_buses(trio(), netlist, tmp_path / name)
    counts = block.count_masters(trio(), block.instances(wrong))
    return netlist, results, block.bus_faults(trio(), counts, results)


def test_a_driver_on_the_wrong_enable_fails(tmp_path, capsys):
    # the f_tg driver takes the f_cmos enable, so the bus floats when f_tg alone is enabled
    netlist, results, faults = edited(tmp_path, ".TE_B(net3)", ".TE_B(net1)", "wrong_enable")
    print(faults)
    assert results == [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 0), ("f_bus", "f_tg", 64, 64),
                       ("f_bus", None, 64, 0)]
    assert faults == ["bus f_bus driven by f_tg: 64 of 64 vectors checked, 64 mismatches"]
    status = block.main(["check", str(TRIO), "--netlist", str(netlist), "--lib", str(LIBERTY),
                         "--work", str(tmp_path / "command")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "FAIL bus f_bus driven by f_tg: 64 of 64 vectors checked, 64 mismatches" in printed


def test_a_driver_fed_from_another_net_fails(tmp_path):
    # n0_3 is a2 b2 + a3 b3, which differs from F where a1 = b1 = 1 and n0_3 = 0: 9 of 64 vectors
    _, results, faults = edited(tmp_path, "f_bus_driver_f_ptl (.A(net24)", r"f_bus_driver_f_ptl (.A(\f_ptl/n0_3 )",
                                 "other_net")
    print(faults)
    assert results == [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 9), ("f_bus", "f_tg", 64, 0),
                       ("f_bus", None, 64, 0)]
    assert faults == ["bus f_bus driven by f_ptl: 64 of 64 vectors checked, 9 mismatches"]


def test_a_missing_driver_fails(tmp_path):
    driver = " urmux_ebufn_2 f_bus_driver_f_tg (.A(net25),\n    .TE_B(net3),\n    .Z(net22));\n"
    _, results, faults = edited(tmp_path, driver, "", "missing_driver")
    print(faults)
    assert results[2] == ("f_bus", "f_tg", 64, 64) and [r[3] for r in results] == [0, 0, 64, 0]
    assert faults == ["the block holds 2 x urmux_ebufn_2, and its buses have 3 drivers",
                      "bus f_bus driven by f_tg: 64 of 64 vectors checked, 64 mismatches"]


def test_a_driver_that_never_turns_off_fails_with_every_driver_off(tmp_path):
    # f_tg drives F whatever the others do, which goes unseen while one driver is on
    _, results, faults = edited(tmp_path, ".TE_B(net3)", r".TE_B(\f_tg/tie_lo )", "always_on")
    print(faults)
    assert results == [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 0), ("f_bus", "f_tg", 64, 0),
                       ("f_bus", None, 64, 64)]
    assert faults == ["bus f_bus with every driver off: 64 of 64 vectors checked, 64 mismatches"]


def test_a_state_not_simulated_fails():
    counts = block.count_masters(trio(), block.instances(TRIO_ROUTED.read_text()))
    results = [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 0), ("f_bus", "f_tg", 64, 0)]
    assert block.bus_faults(trio(), counts, results) == ["bus f_bus with every driver off: not simulated"]
    short = [("f_bus", "f_cmos", 63, 0)] + results[1:] + [("f_bus", None, 64, 0)]
    assert block.bus_faults(trio(), counts, short) == [
        "bus f_bus driven by f_cmos: 63 of 64 vectors checked, 0 mismatches"]
    assert block.bus_faults(trio(), counts, []) == [f"bus f_bus {state}: not simulated" for state in
                                                    ("driven by f_cmos", "driven by f_ptl", "driven by f_tg",
                                                     "with every driver off")]


def test_a_bus_that_cannot_be_simulated_fails(tmp_path, monkeypatch):
    text = TRIO_ROUTED.read_text()
    unknown = tmp_path / "unknown_cell.v"
    unknown.write_text(text.replace("urmux_ebufn_2 f_bus_driver_f_ptl", "urmux_ebufn_9 f_bus_driver_f_ptl"))
    with pytest.raises(block.BlockError, match="bus f_bus: iverilog failed"):
        block.simulate_buses(trio(), unknown, tmp_path / "unknown")
    with pytest.raises(block.BlockError, match="absent.v"):
        block.simulate_buses(trio(), tmp_path / "absent.v", tmp_path / "absent")
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    with pytest.raises(block.BlockError, match="iverilog is not on PATH"):
        block.simulate_buses(trio(), TRIO_ROUTED, tmp_path / "no_tools")


def test_drivers_of_other_input_orders_share_a_bus(tmp_path):
    # f_ptl reads F in the blocked order a1 a2 a3 b1 b2 b3
    text = TRIO.read_text().replace('equations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "ptl"',
                                    'equations = "tests/cases/bdd/f3_blocked.eqn"\nstyle = "ptl"')
    assert "f3_blocked" in text
    (tmp_path / "mixed.toml").write_text(text)
    mixed = block.load(tmp_path / "mixed.toml")
    files = block.write_netlists(mixed, tmp_path / "netlist")
    flat = tmp_path / "flat.v"
    flat.write_text("".join(path.read_text() for path in files))
    results = block.simulate_buses(mixed, flat, tmp_path / "sim")
    assert [(driver, checked, wrong) for _, driver, checked, wrong in results] == [
        ("f_cmos", 64, 0), ("f_ptl", 64, 0), ("f_tg", 64, 0), (None, 64, 0)]


PARTS = ('name = "b"\n[[part]]\nname = "f_cmos"\nequations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "cmos"\n'
         '[[part]]\nname = "f_ptl"\nequations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "ptl"\n')


def bus_entry(name='"f_bus"', drivers='["f_cmos", "f_ptl"]', output='"F"', extra=""):
    return f"[[bus]]\nname = {name}\ndrivers = {drivers}\noutput = {output}\n{extra}"


def load_text(text, tmp_path):
    path = tmp_path / "b.toml"
    path.write_text(text)
    return block.load(path)


def test_a_bus_of_two_drivers_is_read(tmp_path):
    loaded = load_text(PARTS + bus_entry(), tmp_path)
    assert loaded.buses == [block.Bus("f_bus", ["f_cmos", "f_ptl"], "F")]


@pytest.mark.parametrize("text, message", [
    (PARTS + bus_entry(extra="enable = 1\n"), "bus 1 needs name, drivers and output, and nothing else"),
    (PARTS + "[[bus]]\nname = \"f_bus\"\ndrivers = [\"f_cmos\", \"f_ptl\"]\n", "bus 1 needs name, drivers and output"),
    ("bus = 3\n" + PARTS, "bus must be \\[\\[bus\\]\\] entries"),
    (PARTS + bus_entry(name="7"), "name of bus 1 must be a string"),
    (PARTS + bus_entry(name='"wire"'), "bus's name 'wire' is a reserved word"),
    (PARTS + bus_entry(name='"f bus"'), "bus's name 'f bus' is no plain Verilog name"),
    (PARTS + bus_entry(name='"urmux_ebufn_2"'), "bus's name 'urmux_ebufn_2' is the name of a cell"),
    (PARTS + bus_entry(name='"f_cmos"'), "same name"),
    (PARTS + bus_entry(name='"b"'), "same name"),
    (PARTS + bus_entry() + bus_entry(), "same name"),
    (PARTS + bus_entry(drivers='"f_cmos"'), "drivers of the bus f_bus must be a list of part names"),
    (PARTS + bus_entry(drivers='["f_cmos", 2]'), "drivers of the bus f_bus must be a list of part names"),
    (PARTS + bus_entry(drivers='["f_cmos"]'), "the bus f_bus has 1 drivers, and a bus needs at least two"),
    (PARTS + bus_entry(drivers="[]"), "the bus f_bus has 0 drivers"),
    (PARTS + bus_entry(drivers='["f_cmos", "f_ptl", "f_cmos"]'), "names the driver f_cmos twice"),
    (PARTS + bus_entry(drivers='["f_cmos", "f_tg"]'), "the driver f_tg of the bus f_bus is no part of the block"),
    (PARTS + bus_entry(output='"G"'), "the part f_cmos has no output G to drive the bus f_bus"),
    (PARTS + bus_entry(output='["F"]'), "output of the bus f_bus must be the name of a signal"),
    (PARTS + bus_entry(name='"f_cmos_F"'), "the port f_cmos_F of the top would carry F of the part f_cmos and the "
                                           "output of the bus f_cmos_F"),
])
def test_a_garbled_bus_entry_fails(text, message, tmp_path):
    with pytest.raises(block.BlockError, match=message):
        load_text(text, tmp_path)


def test_a_bus_name_clash_with_an_enable_or_instance_fails(tmp_path):
    (tmp_path / "enable.eqn").write_text("INORDER = b_f_cmos;\nOUTORDER = y;\ny = !b_f_cmos;\n")
    part = f'[[part]]\nname = "f_bus_te"\nequations = "{tmp_path / "enable.eqn"}"\nstyle = "cmos"\n'
    with pytest.raises(block.BlockError, match="the port f_bus_te_b_f_cmos of the top would carry b_f_cmos of the "
                                               "part f_bus_te and the enable of f_cmos on the bus f_bus"):
        load_text(PARTS + part + bus_entry(), tmp_path)
    part = '[[part]]\nname = "f_bus_driver_f_ptl"\nequations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "tg"\n'
    with pytest.raises(block.BlockError, match="the name f_bus_driver_f_ptl of the top would stand for the "
                                               "instance of the part f_bus_driver_f_ptl and for the driver of "
                                               "f_ptl on the bus f_bus"):
        load_text(PARTS + part + bus_entry(), tmp_path)


def test_a_part_named_like_a_port_of_another_is_refused(tmp_path):
    part = '[[part]]\nname = "f_cmos_a1"\nequations = "tests/cases/bdd/f3_interleaved.eqn"\nstyle = "tg"\n'
    clash = load_text(PARTS + part, tmp_path)
    with pytest.raises(block.BlockError, match="the name f_cmos_a1 of the top would stand for the instance of the "
                                               "part f_cmos_a1 and for a1 of the part f_cmos"):
        block.top_verilog(clash)


@pytest.mark.parametrize("drivers", [("f_cmos", "f_odd"), ("f_odd", "f_cmos")])
def test_drivers_that_differ_on_one_vector_are_refused(drivers, tmp_path):
    odd = '[[part]]\nname = "f_odd"\nequations = "tests/cases/block/f3_one_vector.eqn"\nstyle = "tg"\n'
    with pytest.raises(block.BlockError, match=f"the drivers {drivers[0]} and {drivers[1]} of the bus f_bus differ "
                                               "in F at a1=1 b1=0 a2=1 b2=0 a3=1 b3=0$"):
        load_text(PARTS + odd + bus_entry(drivers=f'["{drivers[0]}", "{drivers[1]}"]'), tmp_path)


def test_drivers_that_read_other_inputs_are_refused(tmp_path):
    renamed = '[[part]]\nname = "f_renamed"\nequations = "tests/cases/block/f3_renamed.eqn"\nstyle = "tg"\n'
    with pytest.raises(block.BlockError, match="the drivers f_cmos and f_renamed of the bus f_bus read different "
                                               "inputs"):
        load_text(PARTS + renamed + bus_entry(drivers='["f_cmos", "f_renamed"]'), tmp_path)


@pytest.mark.parametrize("inputs, refused", [(16, False), (17, True)])
def test_drivers_of_more_than_16_inputs_are_refused(inputs, refused, tmp_path):
    parts = "".join(f'[[part]]\nname = "p{i}"\nequations = "tests/cases/block/parity{inputs}.eqn"\nstyle = "cmos"\n'
                    for i in (1, 2))
    text = 'name = "b"\n' + parts + bus_entry(drivers='["p1", "p2"]')
    if refused:
        with pytest.raises(block.BlockError, match="read 17 inputs, over the 16 whose every vector"):
            load_text(text, tmp_path)
    else:
        assert load_text(text, tmp_path).buses[0].drivers == ["p1", "p2"]


def test_a_missing_or_garbled_driver_equation_fails(tmp_path):
    (tmp_path / "garbled.eqn").write_text("INORDER = a1;\nOUTORDER = F;\nF = a1 *;\n")
    for equations, message in ((tmp_path / "absent.eqn", "absent.eqn"), (tmp_path / "garbled.eqn", "garbled.eqn")):
        part = f'[[part]]\nname = "f_bad"\nequations = "{equations}"\nstyle = "tg"\n'
        with pytest.raises(block.BlockError, match=message):
            load_text(PARTS + part + bus_entry(drivers='["f_cmos", "f_bad"]'), tmp_path)
