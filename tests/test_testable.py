"""Testable netlists of urmux bdd --testable"""

import pathlib
import re

import pytest

from urmux import block, cli
from urmux.bdd import coverage, netlist, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib/urmux_typ_1p20V_25C.lib"
CASES = ROOT / "tests/cases/bdd"
FAULT_CASES = ROOT / "tests/cases/faults"
BUILT_STYLES = ("cmos", "ptl", "tg", "kit")
STRONG_STYLES = tuple(style for style in BUILT_STYLES if "strong_cell" in netlist.STYLES[style])
DRIVES = ("--simplify", "--strong-roots", "--buffer-selects", "1")


def readable_cases():
    """Every case of tests/cases/bdd that urmux bdd reads and whose every vector Icarus can run."""
    found = []
    for case in sorted(CASES.glob("*.eqn")):
        equations = coverage.read_case(case)
        if equations is not None and len(equations.inputs) <= 16:
            found.append(case.name)
    return found


def build(case, tmp_path, *extra, folder=CASES):
    output = tmp_path / f"{pathlib.Path(case).stem}.v"
    status = cli.main(["bdd", str(folder / case), "-o", str(output), *extra])
    return status, output


def equations_of(case, folder=CASES):
    equations = coverage.read_case(folder / case)
    assert equations is not None, case
    return equations


def mapped(generic, style, tmp_path, *options):
    output = tmp_path / f"{generic.stem}_{style}{'_driven' if options else ''}.v"
    assert cli.main(["map", "--style", style, *options, str(generic), "-o", str(output)]) == 0
    return output


def both_passes(equations, path, folder, style=None, test_input=netlist.TEST_INPUT):
    """(vectors, mismatches) with the test input at 0 and at 1."""
    return simulate.run_passes(equations, path, folder, style=style, test_input=test_input)


def test_and2_becomes_the_circuit_of_the_paper(tmp_path):
    # the 0-terminal is t and the 1-terminal !t through one inverter, every node as before
    status, generic = build("and2.eqn", tmp_path, "--testable")
    assert status == 0
    text = generic.read_text()
    print(text)
    assert text.startswith(f"{netlist.HEADER} --testable from and2.eqn; do not edit.\n")
    assert "module and2 (x0, x1, t, f);" in text and "  input t;" in text
    assert "  urmux_bdd_inv t_inverter (.A(t), .Y(t_n));" in text
    assert "  urmux_bdd_mux2 u0_0 (.A(t), .B(t_n), .S(x1), .Y(n0_0));" in text
    assert "  urmux_bdd_mux2 u0_1 (.A(t), .B(n0_0), .S(x0), .Y(n0_1));" in text
    assert "1'b0" not in text and "1'b1" not in text
    assert text.endswith(netlist.GENERIC_MODEL + "\n" + netlist.INVERTER_MODEL)
    report = generic.with_suffix(".txt").read_text()
    assert "testable: test input t; the 0-terminal is t, the 1-terminal t_n, through the inverter t_inverter" in report
    assert "total: 2 nodes" in report


def test_a_plain_netlist_keeps_its_form(tmp_path):
    status, generic = build("and2.eqn", tmp_path)
    text = generic.read_text()
    assert text.startswith(f"{netlist.HEADER} from and2.eqn; do not edit.\n")
    assert netlist.GENERIC_INVERTER not in text and "  input t;" not in text
    assert "testable" not in generic.with_suffix(".txt").read_text()


@pytest.mark.parametrize("case", readable_cases())
def test_every_case_is_its_function_at_0_and_its_complement_at_1_in_every_style(case, tmp_path):
    equations = equations_of(case)
    status, generic = build(case, tmp_path, "--testable")
    assert status == 0
    netlists = [("generic", generic, None)]
    netlists += [(style, mapped(generic, style, tmp_path), style) for style in BUILT_STYLES]
    netlists += [(f"{style} driven", mapped(generic, style, tmp_path, *DRIVES), style) for style in STRONG_STYLES]
    # the dual-rail netlist, with the complement of every output checked beside it
    netlists += [("cpl", mapped(generic, "cpl", tmp_path), "cpl")]
    vectors = 2 ** len(equations.inputs)
    for label, path, style in netlists:
        passes = both_passes(equations, path, tmp_path / label.replace(" ", "_"), style)
        print(f"{case} {label}: t = 0 {passes[0]}, t = 1 {passes[1]} (vectors, mismatches)")
        assert passes == [(vectors, 0), (vectors, 0)], label


def test_a_read_signal_is_restored_while_t_is_1(tmp_path):
    # the carries are variables of the next bit, and carry their complement while t is 1
    equations = equations_of("adder4.eqn")
    status, generic = build("adder4.eqn", tmp_path, "--testable")
    text = generic.read_text()
    for carry in ("c1", "c2", "c3"):
        assert f"  urmux_bdd_inv {carry}_inverter (.A({carry}), .Y({carry}_n));" in text
        assert f"  urmux_bdd_mux2 {carry}_restore (.A({carry}), .B({carry}_n), .S(t), .Y({carry}_select));" in text
    assert "restored: c1 c2 c3;" in generic.with_suffix(".txt").read_text()

    # without the restoring MUX2, the function holds and its complement fails
    unrestored = tmp_path / "unrestored.v"
    unrestored.write_text(re.sub(r"\.S\((c\d)_select\)", r".S(\1)", text))
    passes = both_passes(equations, unrestored, tmp_path / "unrestored")
    print(f"adder4 without restoring: t = 0 {passes[0]}, t = 1 {passes[1]}")
    assert passes[0] == (512, 0) and passes[1][0] == 512 and passes[1][1] > 0


def test_the_mapper_counts_the_restoring_mux2_apart(tmp_path, capsys):
    status, generic = build("adder4.eqn", tmp_path, "--testable")
    capsys.readouterr()
    mapped(generic, "cmos", tmp_path)
    summary = capsys.readouterr().out.splitlines()[0]
    print(summary)
    assert summary == ("cmos: 32 nodes, 3 restoring MUX2; 39 cells (35 x urmux_mux2_1, 4 x urmux_inv_1, 0 tie cells); "
                       "428 transistors")


@pytest.mark.parametrize("style", BUILT_STYLES)
def test_the_generic_inverter_becomes_the_inverter_of_the_style(style, tmp_path):
    status, generic = build("f3_interleaved.eqn", tmp_path, "--testable")
    text = mapped(generic, style, tmp_path).read_text()
    cell, pin_in, pin_out = netlist.STYLES[style]["inverter"]
    print(text)
    assert f"  {cell} t_inverter (.{pin_in}(t), .{pin_out}(t_n));" in text
    assert netlist.GENERIC_INVERTER not in text and "tie" not in text
    assert len(re.findall(rf"^  {netlist.STYLES[style]['cell']} ", text, re.M)) == 6


def test_a_dual_rail_testable_netlist_swaps_the_rails_of_its_inverters(tmp_path, capsys):
    # the test input's inverter is a cell, whose output is the complement rail of t; the inverter
    # of a read signal is no cell, because its output's rails are the signal's, swapped
    status, generic = build("adder4.eqn", tmp_path, "--testable")
    capsys.readouterr()
    text = mapped(generic, "cpl", tmp_path).read_text()
    summary = capsys.readouterr().out.splitlines()[0]
    print(summary)
    assert summary == ("cpl: 32 nodes, 3 restoring MUX2; 45 cells (35 x urmux_mux2cpl_1, 10 x urmux_inv_1, "
                       "0 tie cells); 370 transistors")
    assert "  urmux_inv_1 t_inverter (.A(t), .Y(t_n));" in text
    for carry in ("c1", "c2", "c3"):
        assert f"{carry}_inverter" not in text and f"wire {carry}_n;" not in text
        restore = re.search(rf"^  urmux_mux2cpl_1 {carry}_restore \(\.A\((\S+)\), \.A_N\((\S+)\), \.B\((\S+)\), "
                            rf"\.B_N\((\S+)\), \.S\(t\), \.S_N\(t_n\)", text, re.M)
        a, a_n, b, b_n = restore.groups()
        print(carry, a, a_n, b, b_n)
        assert a == carry and (b, b_n) == (a_n, a)


def test_a_dual_rail_rail_that_is_wrong_is_caught(tmp_path):
    # the complement rail B_N of and2's first node takes t_n, the net of its true rail
    equations = equations_of("and2.eqn")
    status, generic = build("and2.eqn", tmp_path, "--testable")
    path = mapped(generic, "cpl", tmp_path)
    text = path.read_text()
    assert both_passes(equations, path, tmp_path / "right", "cpl") == [(4, 0), (4, 0)]
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(".B(t_n), .B_N(t),", ".B(t_n), .B_N(t_n),", 1))
    assert wrong.read_text() != text
    passes = both_passes(equations, wrong, tmp_path / "wrong", "cpl")
    print(f"and2 cpl with B_N on the true rail: t = 0 {passes[0]}, t = 1 {passes[1]}")
    assert passes[0][1] + passes[1][1] > 0


def test_a_broken_complement_is_caught(tmp_path):
    # the 1-terminal of one node tied to t instead of t_n: one of the passes must fail
    equations = equations_of("f3_interleaved.eqn")
    status, generic = build("f3_interleaved.eqn", tmp_path, "--testable")
    text = generic.read_text()
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(".B(t_n), .S(b3)", ".B(t), .S(b3)", 1))
    assert wrong.read_text() != text
    passes = both_passes(equations, wrong, tmp_path / "wrong")
    print(f"one 1-terminal on t: t = 0 {passes[0]}, t = 1 {passes[1]}")
    assert passes[0][1] > 0 and passes[1][1] > 0


def test_a_plain_netlist_fails_the_testable_bench(tmp_path):
    # the plain netlist has no port t, so the bench can't be built
    equations = equations_of("and2.eqn")
    status, generic = build("and2.eqn", tmp_path)
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        both_passes(equations, generic, tmp_path / "plain")


@pytest.mark.parametrize("case, outputs", [("constants.eqn", {"f": "t", "g": "t_n"}), ("zero.eqn", {"f": "t", "g": "t"})])
def test_constant_outputs_are_the_terminals(case, outputs, tmp_path):
    equations = equations_of(case, FAULT_CASES)
    status, generic = build(case, tmp_path, "--testable", folder=FAULT_CASES)
    text = generic.read_text()
    print(text)
    for signal, net in outputs.items():
        assert f"  assign {signal} = {net};" in text
    # no node or output of zero.eqn reaches the 1-terminal, so it has no inverter and no model
    assert (netlist.GENERIC_INVERTER in text) == (case == "constants.eqn")
    for label, path, style in [("generic", generic, None)] + [(s, mapped(generic, s, tmp_path), s) for s in BUILT_STYLES]:
        passes = both_passes(equations, path, tmp_path / label, style)
        print(f"{case} {label}: {passes}")
        assert passes == [(2 ** len(equations.inputs), 0)] * 2


def test_signals_named_like_the_added_nets_keep_their_function(tmp_path):
    equations = equations_of("clash_testable.eqn", FAULT_CASES)
    status, generic = build("clash_testable.eqn", tmp_path, "--testable", folder=FAULT_CASES)
    text = generic.read_text()
    print(text)
    assert "  urmux_bdd_inv t_inverter_ (.A(t), .Y(t_n_));" in text
    assert "  urmux_bdd_mux2 c_restore (.A(c), .B(c_n_), .S(t), .Y(c_select_));" in text
    for label, path, style in [("generic", generic, None)] + [(s, mapped(generic, s, tmp_path), s) for s in BUILT_STYLES]:
        passes = both_passes(equations, path, tmp_path / label, style)
        print(f"clash_testable {label}: {passes}")
        assert passes == [(8, 0), (8, 0)]


def test_another_test_input_is_taken(tmp_path):
    equations = equations_of("signal_t.eqn", FAULT_CASES)
    status, generic = build("signal_t.eqn", tmp_path, "--testable", "--test-input", "test", folder=FAULT_CASES)
    assert status == 0
    text = generic.read_text()
    assert text.startswith(f"{netlist.HEADER} --testable --test-input test from signal_t.eqn; do not edit.\n")
    assert "module signal_t (t, u, test, f);" in text
    cmos = mapped(generic, "cmos", tmp_path)
    for label, path, style in (("generic", generic, None), ("cmos", cmos, "cmos")):
        passes = both_passes(equations, path, tmp_path / label, style, test_input="test")
        print(f"signal_t {label} with the test input test: {passes}")
        assert passes == [(4, 0), (4, 0)]


@pytest.mark.parametrize("case, extra, message", [
    ("signal_t.eqn", [], "--test-input 't' is a signal of the equations; name another with --test-input"),
    ("signal_t.eqn", ["--test-input", "u"], "--test-input 'u' is a signal of the equations"),
    ("../bdd/buses.eqn", ["--test-input", "a"], "--test-input 'a' is a bus of the equations"),
    ("../bdd/buses.eqn", ["--test-input", "t[0]"], "--test-input 't\\[0\\]' is no plain Verilog name"),
    ("signal_t.eqn", ["--test-input", "9t"], "--test-input '9t' is no plain Verilog name"),
    ("signal_t.eqn", ["--test-input", "a b"], "--test-input 'a b' is no plain Verilog name"),
    ("signal_t.eqn", ["--test-input", ""], "--test-input '' is no plain Verilog name"),
    ("signal_t.eqn", ["--test-input", "wire"], "--test-input 'wire' is a reserved word"),
    ("signal_t.eqn", ["--test-input", "urmux_bdd_inv"], "--test-input 'urmux_bdd_inv' is the name of a cell"),
])
def test_a_test_input_that_clashes_or_is_no_plain_name_is_refused(case, extra, message, tmp_path, capsys):
    status, output = build(case, tmp_path, "--testable", *extra, folder=FAULT_CASES)
    error = capsys.readouterr().err
    print(f"{case} {extra}: status {status}, {error.strip()}")
    assert status == 2 and re.search(message, error) and len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_a_test_input_without_testable_is_refused(tmp_path, capsys):
    status, output = build("and2.eqn", tmp_path, "--test-input", "q")
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2 and "--test-input needs --testable" in error
    assert list(tmp_path.iterdir()) == []


def test_a_test_input_just_past_the_names_of_the_file_is_taken(tmp_path):
    # t_ and tt are names that no signal of signal_t.eqn has
    for name in ("t_", "tt", "T"):
        status, generic = build("signal_t.eqn", tmp_path, "--testable", "--test-input", name, folder=FAULT_CASES)
        assert status == 0 and f"  input {name};" in generic.read_text(), name


@pytest.mark.parametrize("case, message", [
    ("netlist_edited_inverter_model.v", r"netlist_edited_inverter_model\.v: the urmux_bdd_inv model differs"),
    ("netlist_inverter_without_model.v", r"netlist_inverter_without_model\.v:10: not a line that urmux bdd writes"),
    ("netlist_test_input.v", r"netlist_test_input\.v: the test input q of its first line is no input"),
])
def test_map_refuses_a_testable_netlist_it_did_not_expect(case, message, tmp_path, capsys):
    output = tmp_path / "mapped.v"
    status = cli.main(["map", "--style", "cmos", str(FAULT_CASES / case), "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{case}: status {status}, {error.strip()}")
    assert status == 2 and re.search(message, error) and len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


# the testable part of bdd_demo

def demo():
    return block.load(ROOT / "flow/bdd_demo/block.toml")


def test_the_demo_holds_one_testable_part():
    parts = [part for part in demo().parts if part.testable]
    print(parts)
    assert [(part.name, part.equations.name, part.style) for part in parts] == [
        ("f_testable", "f3_interleaved.eqn", "cmos")]


def test_the_testable_part_brings_its_test_input_out(tmp_path):
    files = block.write_netlists(demo(), tmp_path)
    top = (tmp_path / "bdd_demo.v").read_text()
    part = (tmp_path / "f_testable.v").read_text()
    print(part)
    assert "  input f_testable_t;" in top and ".t(f_testable_t)" in top
    assert "  urmux_inv_1 t_inverter (.A(t), .Y(t_n));" in part
    assert len(re.findall(r"^  urmux_mux2_1 ", part, re.M)) == 6 and "tie" not in part
    assert tmp_path / "f_testable.v" in files
    config = (ROOT / "flow/bdd_demo/config.mk").read_text()
    listed = re.search(r"SYNTH_NETLIST_FILES = .*,(.*)\)$", config, re.M).group(1).split()
    assert sorted(listed) == sorted(path.name for path in files)


def unrouted(tmp_path):
    """The netlists of bdd_demo in one file, as the block's simulation reads a routed one."""
    files = block.write_netlists(demo(), tmp_path / "netlist")
    flat = tmp_path / "flat.v"
    flat.write_text("".join(path.read_text() for path in files))
    return flat


def test_the_block_runs_the_testable_part_both_ways(tmp_path, capsys):
    flat = unrouted(tmp_path)
    results = block.simulate_parts(demo(), flat, tmp_path / "sim")
    printed = capsys.readouterr().out
    print(printed)
    assert results == [("adder_cmos", 512, 0), ("adder_ptl", 512, 0), ("f_cmos", 64, 0), ("f_ptl", 64, 0),
                       ("f_tg", 64, 0), ("f_testable", 128, 0), ("f_cpl", 64, 0)]
    assert ("f_testable: 64 vectors at t = 0 against the function, 0 mismatches; 64 at t = 1 against its "
            "complement, 0 mismatches") in printed
    buses = block.simulate_buses(demo(), flat, tmp_path / "sim")
    assert buses == [("f_bus", "f_cmos", 64, 0), ("f_bus", "f_ptl", 64, 0), ("f_bus", "f_tg", 64, 0),
                     ("f_bus", None, 64, 0)]
    assert ".f_testable_t(1'b0)" in (tmp_path / "sim/f_bus.bus/bench.v").read_text()


@pytest.mark.parametrize("old, new, line", [
    # the 1-terminal of u0_4 read from t: F is wrong where a1 = b1 = 1, in both passes
    ("urmux_mux2_1 u0_4 (.A(n0_3), .B(t_n), .S(b1)", "urmux_mux2_1 u0_4 (.A(n0_3), .B(t), .S(b1)",
     "16 mismatches; 64 at t = 1 against its complement, 16 mismatches"),
    # t held at 0 inside the block: the function holds and the complement fails on every vector
    (".t(f_testable_t)", ".t(1'b0)", "0 mismatches; 64 at t = 1 against its complement, 64 mismatches"),
])
def test_a_testable_part_that_fails_a_pass_fails_the_block(old, new, line, tmp_path, capsys):
    flat = unrouted(tmp_path)
    text = flat.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "broken.v"
    broken.write_text(text.replace(old, new))
    capsys.readouterr()
    faults = block.check(demo(), broken, LIBERTY, tmp_path / "check")
    printed = capsys.readouterr().out
    mine = [fault for fault in faults if fault.startswith("f_testable: ")]
    print(mine, [row for row in printed.splitlines() if row.startswith("f_testable: ")])
    assert f"f_testable: 64 vectors at t = 0 against the function, {line}" in printed
    wrong = int(line.split()[0]) + int(line.split()[-2])
    assert mine == [f"f_testable: 128 of 128 vectors checked, {wrong} mismatches"]


@pytest.mark.parametrize("results, expected", [
    ([("f_testable", 128, 0)], []),
    ([("f_testable", 64, 0)], ["f_testable: 64 of 128 vectors checked, 0 mismatches"]),
    ([("f_testable", 129, 0)], ["f_testable: 129 of 128 vectors checked, 0 mismatches"]),
])
def test_a_testable_part_needs_both_passes(results, expected, tmp_path, monkeypatch):
    # the check counts 2 x 64 vectors for the testable part, and one short or over fails
    flat = unrouted(tmp_path)
    others = [("adder_cmos", 512, 0), ("adder_ptl", 512, 0), ("f_cmos", 64, 0), ("f_ptl", 64, 0), ("f_tg", 64, 0)]
    monkeypatch.setattr(block, "simulate_parts", lambda *args: others + results)
    faults = block.check(demo(), flat, LIBERTY, tmp_path / "check")
    mine = [fault for fault in faults if fault.startswith("f_")]
    print(results, mine)
    assert mine == expected


@pytest.mark.parametrize("text, message", [
    ('name = "b"\n[[part]]\nname = "p"\nequations = "tests/cases/bdd/and2.eqn"\nstyle = "cmos"\ntestable = 1\n',
     "testable must be true or false"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "tests/cases/bdd/and2.eqn"\nstyle = "cmos"\ntestable = "yes"\n',
     "testable must be true or false"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "tests/cases/faults/signal_t.eqn"\nstyle = "cmos"\n'
     'testable = true\n', "the testable part p: --test-input 't' is a signal of the equations"),
    ('name = "b"\n[[part]]\nname = "p"\nequations = "tests/cases/faults/absent.eqn"\nstyle = "cmos"\n'
     'testable = true\n', "absent.eqn"),
])
def test_a_garbled_testable_part_fails(text, message, tmp_path):
    path = tmp_path / "b.toml"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.load(path)


def test_a_testable_part_whose_test_port_clashes_is_refused(tmp_path):
    # the part p brings out t as p_t, and the part p_t would be named the same
    (tmp_path / "b.toml").write_text(
        'name = "b"\n[[part]]\nname = "p"\nequations = "tests/cases/bdd/and2.eqn"\nstyle = "cmos"\ntestable = true\n'
        '[[part]]\nname = "p_t"\nequations = "tests/cases/bdd/and2.eqn"\nstyle = "cmos"\n')
    clash = block.load(tmp_path / "b.toml")
    with pytest.raises(block.BlockError, match="the name p_t of the top would stand for the instance of the part p_t "
                                               "and for t of the part p"):
        block.top_verilog(clash)


# Verilog cases: file, top, vectors of the source, and the test input where t is a port of the source
VERILOG = {"adder3": ("adder3.v", "adder3", 128, "t"), "mux4": ("mux4.sv", "mux4", 64, "t"),
           "bus_ranges": ("bus_ranges.v", "bus_ranges", 64, "tst")}


@pytest.mark.parametrize("case", sorted(VERILOG))
def test_a_testable_netlist_of_verilog_matches_its_source_both_ways(case, tmp_path):
    file, top, vectors, test_input = VERILOG[case]
    generic = tmp_path / f"{case}_bdd.v"
    extra = ["--test-input", test_input] if test_input != netlist.TEST_INPUT else []
    assert cli.main(["bdd", str(CASES / file), "--top", top, "-o", str(generic), "--module", f"{top}_bdd",
                     "--testable", *extra]) == 0
    netlists = [("generic", generic, None)] + [(style, mapped(generic, style, tmp_path), style) for style in BUILT_STYLES]
    for label, path, style in netlists:
        checked, wrong = simulate.run_source(CASES / file, top, path, tmp_path / label, style=style,
                                             test_input=test_input)
        print(f"{case} {label}: {checked} vectors with {test_input} at 0 and 1, {wrong} mismatches")
        assert (checked, wrong) == (2 * vectors, 0)


def test_the_source_bench_needs_the_test_input_it_is_given(tmp_path):
    generic = tmp_path / "mux4_bdd.v"
    assert cli.main(["bdd", str(CASES / "mux4.sv"), "--top", "mux4", "-o", str(generic), "--module", "mux4_bdd",
                     "--testable"]) == 0
    with pytest.raises(simulate.SimulationError, match="the netlist has no input q"):
        simulate.run_source(CASES / "mux4.sv", "mux4", generic, tmp_path / "q", test_input="q")
    # read as a plain netlist, the test input has no port of the source to join
    with pytest.raises(simulate.SimulationError, match="iverilog failed"):
        simulate.run_source(CASES / "mux4.sv", "mux4", generic, tmp_path / "plain")

