"""Place and route of a user's netlist"""

import collections
import json
import os
import pathlib
import shutil
import subprocess

import pytest

from urmux import block, cli, equivalence, route
from urmux.bdd import eqn

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIBERTY = ROOT / "lib/urmux_typ_1p20V_25C.lib"


def mapped(case, style, tmp_path, *options):
    """The generic and mapped netlists of one equation file."""
    source = case if isinstance(case, pathlib.Path) else CASES / "bdd" / f"{case}.eqn"
    generic = tmp_path / f"{source.stem}.v"
    assert cli.main(["bdd", str(source), "-o", str(generic)]) == 0
    out = tmp_path / f"{source.stem}_{style}.v"
    assert cli.main(["map", "--style", style, str(generic), "-o", str(out), *options]) == 0
    return source, out


def equations(source):
    return eqn.read(source.read_text(), str(source))


# master counts

def test_a_hierarchical_netlist_is_counted_flat(tmp_path):
    parts = block.load(CASES / "block/f_pair.toml")
    files = block.write_netlists(parts, tmp_path)
    texts = [(path, path.read_text()) for path in files]
    masters = route.flat_masters(texts, "f_pair")
    print(dict(masters))
    assert masters == collections.Counter({"urmux_mux2_1": 6, "urmux_mux2ptl_1": 6, "urmux_tiehi": 2,
                                           "urmux_tielo": 2})
    assert route.design_ports(texts, "f_cmos") == ["a1", "b1", "a2", "b2", "a3", "b3", "F"]


@pytest.mark.parametrize("text, top, message", [
    ("", "top", "no module"),
    ("module a (x);\n input x;\n b u (.y(x));\nendmodule\nmodule b (y);\n input y;\n a v (.x(y));\nendmodule\n",
     "a", "instantiates itself"),
    ("module a (x);\n input x;\nendmodule\nmodule a (x);\n input x;\nendmodule\n", "a", "defined twice"),
    ("module other (x);\n input x;\n urmux_inv_1 u (.A(x));\nendmodule\n", "top", "no module top"),
    ("module top (x);\n input x;\n urmux_inv_1 (.A(x));\nendmodule\n", "top", "not an instance"),
    # the generic MUX4 of urmux map --mux4 has no layout, and no other logic routes either
    ("module top (a, y);\n input a;\n output y;\n urmux_bdd_mux4 u (.A0(a), .A1(a), .A2(a), .A3(a), .S0(a), "
     ".S1(a), .Y(y));\nendmodule\nmodule urmux_bdd_mux4 (A0, A1, A2, A3, S0, S1, Y);\n input A0, A1, A2, A3, S0, S1;"
     "\n output Y;\n assign Y = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);\nendmodule\n", "top",
     "urmux_bdd_mux4 holds logic .* have no layout"),
    ("module top (a, y);\n input a;\n output y;\n assign y = ~a;\nendmodule\n", "top", "logic that is no cell"),
    ("module top (a, y);\n input a;\n output reg y;\n always @* y = a;\nendmodule\n", "top", "logic that is no cell"),
])
def test_a_garbled_netlist_is_refused(text, top, message):
    with pytest.raises(route.RouteError, match=message):
        route.flat_masters([("bad.v", text)], top)


def test_plain_assigns_and_escaped_keywords_are_no_logic():
    text = ("module top (a, \\always , y, z);\n input a, \\always ;\n output y, z;\n wire \\initial ;\n"
            " assign y = a;\n assign z = \\initial ;\n urmux_inv_1 u (.A(\\always ), .Y(\\initial ));\nendmodule\n")
    assert route.flat_masters([("ok.v", text)], "top") == collections.Counter({"urmux_inv_1": 1})


def test_the_styles_are_counted_by_footprint_in_either_order():
    footprint = block.footprints(LIBERTY)
    counts = route.style_counts(collections.Counter({"urmux_mux2_1": 3, "urmux_mux2_2": 2, "urmux_mux2ptl_1": 4,
                                                     "urmux_tiehi": 1, "urmux_buf_2": 5}), footprint)
    assert counts == {"cmos": 5, "ptl": 4}
    # a resize within the family keeps the count, a change of style fails either way round
    resized = route.style_counts(collections.Counter({"urmux_mux2_1": 5, "urmux_mux2ptl_2": 4}), footprint)
    assert route.style_faults(counts, resized) == []
    swapped = collections.Counter({"cmos": 6, "ptl": 3})
    assert len(route.style_faults(counts, swapped)) == 2
    assert len(route.style_faults(swapped, counts)) == 2
    assert route.style_faults({"cmos": 5}, {"cmos": 5, "tg": 1}) == \
        ["1 MUX2 cells of the style tg after routing, 0 in the mapped netlist"]


def test_the_ports_must_be_the_signals_of_the_equations():
    equations_ = equations(CASES / "bdd/and2.eqn")
    route.check_ports(equations_, equations_.outputs + equations_.inputs, "and2")
    with pytest.raises(route.RouteError, match="not ports: .*; not signals: none"):
        route.check_ports(equations_, equations_.inputs, "and2")
    with pytest.raises(route.RouteError, match="not signals: z"):
        route.check_ports(equations_, equations_.inputs + equations_.outputs + ["z"], "and2")


# options and configuration

@pytest.mark.parametrize("argv, message", [
    (["a.v", "--design", "top", "--util", "4.9"], "outside 5 to 95"),
    (["a.v", "--design", "top", "--util", "95.1"], "outside 5 to 95"),
    (["a.v", "--design", "top", "--core", "1", "2", "3", "4"], "go together"),
    (["a.v", "--design", "top", "--set", "lower=1"], "not NAME=VALUE"),
    (["a.v", "--design", "top", "--set", "NOVALUE"], "not NAME=VALUE"),
    (["a.v", "--design", "8bit"], "no plain name"),
    (["a.v", "--design", "top", "--name", "a/b"], "no plain name"),
    (["a.v", "--design", "top", "--cores", "0"], "at least 1"),
    (["a.v", "--design", "top", "--density-addon", "1"], r"\[0, 1\)"),
])
def test_bad_options_are_refused(argv, message):
    with pytest.raises(route.RouteError, match=message):
        route.parse(argv)


def test_the_limits_of_the_options_are_accepted():
    for util in ("5", "95"):
        options = route.parse(["a.v", "--design", "top", "--util", util])
        assert options.name == "top"
    options = route.parse(["a.v", "--design", "top", "--core", "20.16", "23.10", "66.24", "69.30",
                           "--die", "86.4", "92.4", "--set", "DONT_BUFFER_PORTS=1", "--name", "mine"])
    text = route.config_text(options, [pathlib.Path("/x/a.v")])
    print(text)
    assert "export CORE_AREA = 20.16 23.10 66.24 69.30\n" in text
    assert "export DIE_AREA = 0 0 86.40 92.40\n" in text
    assert "export DONT_BUFFER_PORTS = 1\n" in text and "export GPL_TIMING_DRIVEN = 0\n" in text
    assert route.parse(["a.v", "--design", "t"]).util == 70


def test_the_own_configuration_lists_the_cells_the_block_holds(tmp_path):
    placed = collections.Counter({"urmux_mux2ptl_1": 6, "urmux_tiehi": 1, "urmux_tielo": 1, "urmux_tap": 12,
                                  "urmux_fill_1": 3, "urmux_fill_4": 9, "sg13g2_inv_1": 1})
    text = route.own_config("mine", placed)
    print(text)
    assert 'cells = ["urmux_tiehi", "urmux_tielo", "urmux_tap", "urmux_mux2ptl_1", "urmux_fill_1", ' \
           '"urmux_fill_4"]' in text
    assert 'point = "mine"' in text and 'include = "signoff/urmux.limits.toml"' in text
    config = ROOT / "build/test_route_config.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(text)
    result = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    config.unlink()
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    with pytest.raises(route.RouteError, match="no cell of the library"):
        route.own_config("kit_only", collections.Counter({"sg13g2_inv_1": 1}))


def test_the_routed_check_is_read_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"routed": {"status": "pass", "items": [
        {"name": "lvs", "status": "pass", "text": "464 devices match"}]}}}))
    assert route.routed_status(report) == ("pass", [])
    report.write_text(json.dumps({"checks": [{"name": "routed", "status": "fail", "items": [
        {"name": "uses/urmux_inv_1", "status": "fail", "text": "no instance"},
        {"name": "lvs", "status": "pass", "text": "464 devices match"}]}]}))
    assert route.routed_status(report) == ("fail", ["uses/urmux_inv_1 fail: no instance"])
    for damaged in ('{"checks": {"drc": {"status": "pass", "items": []}}}', '{"checks": {"routed": ', ""):
        report.write_text(damaged)
        with pytest.raises(route.RouteError):
            route.routed_status(report)
    with pytest.raises(route.RouteError, match="absent.json"):
        route.routed_status(tmp_path / "absent.json")


# the function after routing

def test_a_mapped_netlist_simulates_and_a_wrong_one_fails(tmp_path):
    source, netlist = mapped("f3_blocked", "ptl", tmp_path)
    what, faults = route.simulate_design(equations(source), netlist, "f3_blocked", tmp_path / "sim", "ptl", LIBERTY)
    print(what, faults)
    assert what == "Icarus, 64 vectors" and faults == []
    text = netlist.read_text()
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(".A(tie_lo)", ".A(tie_hi)", 1))
    assert wrong.read_text() != text
    what, faults = route.simulate_design(equations(source), wrong, "f3_blocked", tmp_path / "wrong", "ptl", LIBERTY)
    print(what, faults)
    assert len(faults) == 1 and "of 64 vectors checked" in faults[0]


def wide_equations(tmp_path, inputs):
    names = [f"x{i}" for i in range(inputs)]
    source = tmp_path / f"wide{inputs}.eqn"
    source.write_text(f"INORDER = {' '.join(names)};\nOUTORDER = f;\nf = {' ^ '.join(names)};\n")
    return source


def test_sixteen_inputs_are_simulated_and_seventeen_proven(tmp_path):
    source, netlist = mapped(wide_equations(tmp_path, 16), "cmos", tmp_path)
    what, faults = route.simulate_design(equations(source), netlist, "wide16", tmp_path / "s16", "cmos", LIBERTY)
    print(what, faults)
    assert what == "Icarus, 65536 vectors" and not faults
    source, netlist = mapped(wide_equations(tmp_path, 17), "cmos", tmp_path)
    what, faults = route.simulate_design(equations(source), netlist, "wide17", tmp_path / "s17", "cmos", LIBERTY)
    print(what, faults)
    assert what == "cec equivalence proof, not a simulation" and not faults
    text = netlist.read_text()
    wrong = tmp_path / "wide17_wrong.v"
    wrong.write_text(text.replace(".S(x16)", ".S(x15)", 1))
    assert wrong.read_text() != text
    what, faults = route.simulate_design(equations(source), wrong, "wide17", tmp_path / "w17", "cmos", LIBERTY)
    print(what, faults)
    assert faults and faults[0].startswith("proof:")


@pytest.mark.parametrize("inputs, what", [(4, "Icarus, 16 vectors"), (17, "cec equivalence proof, not a simulation")])
def test_a_netlist_with_buses_is_checked_through_its_bus_ports(inputs, what, tmp_path):
    names = [f"x[{i}]" for i in range(inputs)]
    source = tmp_path / f"bus{inputs}.eqn"
    source.write_text(f"INORDER = {' '.join(names)};\nOUTORDER = y[0] y[1];\n"
                      f"y[0] = {' ^ '.join(names)};\ny[1] = x[0] * !x[{inputs - 1}];\n")
    source, netlist = mapped(source, "cmos", tmp_path)
    text = netlist.read_text()
    design = f"bus{inputs}"
    assert f"\n  input [{inputs - 1}:0] x;\n" in text and "\n  output [1:0] y;\n" in text
    route.check_ports(equations(source), route.design_ports([(netlist, text)], design), design)
    found, faults = route.simulate_design(equations(source), netlist, design, tmp_path / "right", "cmos", LIBERTY)
    print(found, faults)
    assert found == what and not faults

    # the high bit of x read where the next one should be
    wrong = tmp_path / f"{design}_wrong.v"
    wrong.write_text(text.replace(f".S(x[{inputs - 1}])", f".S(x[{inputs - 2}])", 1))
    assert wrong.read_text() != text
    found, faults = route.simulate_design(equations(source), wrong, design, tmp_path / "wrong", "cmos", LIBERTY)
    print(found, faults)
    assert found == what and faults


def test_a_dual_rail_netlist_is_checked_on_both_rails(tmp_path):
    source, netlist = mapped("buses", "cpl", tmp_path)
    text = netlist.read_text()
    ports = route.design_ports([(netlist, text)], "buses")
    print(ports)
    route.check_ports(equations(source), ports, "buses", dual_rail=True)
    with pytest.raises(route.RouteError, match="not signals: y_n"):
        route.check_ports(equations(source), ports, "buses")
    found, faults = route.simulate_design(equations(source), netlist, "buses", tmp_path / "right", "cpl", LIBERTY)
    print(found, faults)
    assert found == "Icarus, 16 vectors" and not faults

    # the complement bus tied low
    wrong = tmp_path / "buses_wrong.v"
    wrong.write_text(text.replace("assign y_n[1] = n2_1_n;", "assign y_n[1] = tie_lo;"))
    assert wrong.read_text() != text
    found, faults = route.simulate_design(equations(source), wrong, "buses", tmp_path / "wrong", "cpl", LIBERTY)
    print(found, faults)
    assert faults and "of 16 vectors checked" in faults[0]

    # more inputs than are simulated: both rails are proven, and a root whose true rail A takes the
    # complement net leaves f right and f_n wrong, which the proof must find
    source, netlist = mapped(wide_equations(tmp_path, 17), "cpl", tmp_path)
    found, faults = route.simulate_design(equations(source), netlist, "wide17", tmp_path / "r17", "cpl", LIBERTY)
    print(found, faults)
    assert found == "cec equivalence proof, not a simulation" and not faults
    text = netlist.read_text()
    wrong = tmp_path / "wide17_wrong.v"
    wrong.write_text(text.replace("u0_32 (.A(n0_30), ", "u0_32 (.A(n0_30_n), "))
    assert wrong.read_text() != text
    found, faults = route.simulate_design(equations(source), wrong, "wide17", tmp_path / "w17", "cpl", LIBERTY)
    print(found, faults)
    assert faults == ["proof: the routed netlist differs from the equations"]


def test_the_gold_of_a_dual_rail_module_has_every_complement_beside_its_output():
    gold = equivalence.gold_module("buses", equations(CASES / "bdd/buses.eqn"), dual_rail=True)
    print(gold)
    assert "  output [1:0] y_n;\n" in gold and "  assign y_n[0] = ~y[0];\n" in gold
    assert "  assign y_n[1] = ~y[1];\n" in gold
    assert "y_n" not in equivalence.gold_module("buses", equations(CASES / "bdd/buses.eqn"))


def test_a_missing_netlist_or_equation_file_is_refused(tmp_path, capsys):
    source, netlist = mapped("and2", "cmos", tmp_path)
    assert route.main([str(tmp_path / "absent.v"), "--design", "and2"]) == 2
    assert "absent.v" in capsys.readouterr().err
    assert route.main([str(netlist), "--design", "and2", "--eqn", str(tmp_path / "absent.eqn")]) == 2
    assert "absent.eqn" in capsys.readouterr().err
    assert route.main([str(netlist), "--design", "nosuch"]) == 2
    assert "no module nosuch" in capsys.readouterr().err
    garbled = tmp_path / "garbled.eqn"
    garbled.write_text("INORDER = a b;\nOUTORDER = f;\nf = a *;\n")
    assert route.main([str(netlist), "--design", "and2", "--eqn", str(garbled)]) == 2
    assert "expected a signal" in capsys.readouterr().err


# the floorplan for a stated utilisation

def estimated(masters, ports, core, areas):
    width, height = core[2] - core[0], core[3] - core[1]
    rows = round(height / route.ROW_UM)
    used = sum(areas[m] * n for m, n in masters.items()) + ports * areas[route.PORT_BUFFER]
    used += rows * route.taps_per_row(width) * areas["urmux_tap"]
    return used / (width * height)


def test_the_floorplan_meets_the_utilisation_one_site_inside(tmp_path):
    areas = route.cell_areas(ROOT / "lef/urmux.lef")
    masters = collections.Counter({"urmux_mux2ptl_1": 14, "urmux_tiehi": 1, "urmux_tielo": 1})
    for util in (50, 70, 85):
        core, die = route.floorplan(masters, 7, util, areas)
        rows = round((core[3] - core[1]) / route.ROW_UM)
        sites = round((core[2] - core[0]) / route.SITE_UM)
        narrower = (core[0], core[1], core[2] - route.SITE_UM, core[3])
        print(f"{util}%: {rows} rows of {sites} sites, {100 * estimated(masters, 7, core, areas):.2f}%, "
              f"one site less {100 * estimated(masters, 7, narrower, areas):.2f}%")
        assert estimated(masters, 7, core, areas) <= util / 100 < estimated(masters, 7, narrower, areas)
        assert core[:2] == route.MARGIN_UM and die == (round(core[2] + 20.16, 2), round(core[3] + 23.10, 2))
    # by hand: 14 x 4.8 x 4.62 + 2 x 1.44 x 4.62 + 7 x 2.88 x 4.62 = 416.9 um2 of cells, and 6 rows
    # of 53 sites (25.44 um) take 6 x (2 + 25.44 / 30) taps of 0.96 x 4.62 um, 75.8 um2 in a
    # core of 705.2 um2, so 69.9%
    core, _ = route.floorplan(masters, 7, 70, areas)
    assert round(estimated(masters, 7, core, areas), 3) == 0.699
    assert core == (20.16, 23.1, 45.6, 50.82)


def test_a_cell_without_a_size_or_a_garbled_lef_is_refused(tmp_path):
    areas = route.cell_areas(ROOT / "lef/urmux.lef")
    with pytest.raises(route.RouteError, match="no size for sg13g2_inv_1"):
        route.floorplan(collections.Counter({"sg13g2_inv_1": 1}), 2, 70, areas)
    lef = tmp_path / "garbled.lef"
    lef.write_text("MACRO urmux_inv_1\n  SIZE 1.44 BY x ;\nEND urmux_inv_1\n")
    with pytest.raises(route.RouteError, match="garbled SIZE"):
        route.cell_areas(lef)
    lef.write_text("VERSION 5.8 ;\n")
    with pytest.raises(route.RouteError, match="no MACRO"):
        route.cell_areas(lef)
    with pytest.raises(route.RouteError, match="absent.lef"):
        route.cell_areas(tmp_path / "absent.lef")


def test_the_flow_runs_without_the_machine_pdk_or_make_flags(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("MAKEFLAGS", "-j8")
    env = route.flow_environment()
    assert "PDK" not in env and "MAKEFLAGS" not in env and env["PATH"] == os.environ["PATH"]


def test_two_blocks_are_judged_into_folders_of_their_own(tmp_path, monkeypatch):
    commands = []

    def fake_run(command, cwd, capture_output, text, timeout):
        commands.append(command)
        out = ROOT / command[command.index("--out") + 1]
        out.mkdir(parents=True, exist_ok=True)
        status = "pass" if "first" in command[command.index("-D") + 1] else "fail"
        (out / "report.json").write_text(json.dumps({"checks": {"routed": {"status": status, "items": [
            {"name": "lvs", "status": status, "text": "as printed"}]}}}))
        return subprocess.CompletedProcess(command, 0 if status == "pass" else 1, "SIGNOFF PARTIAL\n", "")

    monkeypatch.setattr(route.subprocess, "run", fake_run)
    folders = {name: ROOT / "build/test_route_judge" / name for name in ("first", "second")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    try:
        assert route.judge(ROOT / "signoff/study_ptl.toml", "first", folders["first"], 1) == []
        faults = route.judge(ROOT / "signoff/study_ptl.toml", "second", folders["second"], 1)
        print(commands, faults)
        assert faults == ["signoff routed check fail: lvs fail: as printed"]
        assert [c[c.index("--out") + 1] for c in commands] == \
            ["build/test_route_judge/first/signoff", "build/test_route_judge/second/signoff"]
        assert all((folder / "signoff/report.json").is_file() for folder in folders.values())
    finally:
        shutil.rmtree(ROOT / "build/test_route_judge")


def test_the_port_buffers_are_counted_per_bit_of_a_bus():
    # the floorplan estimates one port buffer per bit; a bus counted as one port made the core of
    # mux4.sv in cpl (8 port bits, 4 port names) 79.6% full where 70% was asked for
    text = ("module m (d, \\s , y, y_n);\n  input [3:0] d;\n  input [0:1] \\s ;\n  output y;\n"
            "  output y_n; // output [7:0] y_n;\nendmodule\n")
    assert route.port_bits([("m.v", text)], "m") == 8
    assert route.port_bits([("m.v", text.replace("[3:0]", "[4:2]"))], "m") == 7
    with pytest.raises(route.RouteError, match="no module top"):
        route.port_bits([("m.v", text)], "top")
