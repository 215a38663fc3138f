"""Stuck-at fault simulation of urmux faults"""

import pathlib
import re
import subprocess
import sys

import pytest

from urmux import cli
from urmux.bdd import coverage, faults, netlist, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bdd"
FAULT_CASES = ROOT / "tests/cases/faults"
BUILT_STYLES = ("cmos", "ptl", "tg", "kit")
# random vectors that the Icarus cross-check runs of a case over the exhaustive bound
CROSS_CHECKED_RANDOM = 256

# The testable netlists whose every vector leaves faults undetected, by the site of each fault as in
# a generic netlist. 9sym.eqn reads its adder signals as variables: f's diagram reads b3 at u7_0
# only where b2 b1 b0 is 011, 100, 101 or 110, while b3 = 1 only for 8 and 9 ones (b2 b1 b0 = 000
# or 001), and b2's nodes differ on m2 = k2 = 1 only, where b3 = 1 and f is 0 whatever b2 is.
MISSES = {"9sym.eqn": [
    ("net b3_n", 0), ("net b3_select", 0), ("pin u6_1.B", 0), ("pin u6_1.B", 1), ("pin u6_1.S", 0),
    ("pin u6_3.S", 0), ("pin b3_inverter.A", 1), ("pin b3_restore.A", 0), ("pin b3_restore.B", 0),
    ("pin u7_0.B", 0), ("pin u7_0.B", 1), ("pin u7_0.S", 0)]}
# The same in the dual-rail style, where each node has both rails: the redundant faults of the
# generic netlist, on the rail that carries them, and b3's inverter is no cell but swapped rails.
MISSES_CPL = {"9sym.eqn": [
    ("net b3_select", 0), ("net b3_select_n", 1), ("pin u6_1.B_N", 0), ("pin u6_1.S", 0), ("pin u6_1.B", 0),
    ("pin u6_3.S_N", 1), ("pin b3_restore.A_N", 1), ("pin b3_restore.B_N", 1), ("pin b3_restore.A", 0),
    ("pin b3_restore.B", 0), ("pin u7_0.B_N", 0), ("pin u7_0.B_N", 1), ("pin u7_0.S", 0), ("pin u7_0.S_N", 1),
    ("pin u7_0.B", 0), ("pin u7_0.B", 1)]}


def write(case, tmp_path, *options, folder=CASES):
    output = tmp_path / f"{pathlib.Path(case).stem}{'_testable' if '--testable' in options else ''}.v"
    assert cli.main(["bdd", str(folder / case), "-o", str(output), *options]) == 0
    return output


def mapped(generic, style, tmp_path):
    output = tmp_path / f"{generic.stem}_{style}.v"
    assert cli.main(["map", "--style", style, str(generic), "-o", str(output)]) == 0
    return output


def simulated(path):
    return faults.simulate(faults.read(path.read_text(), path.name))


def test_and2_against_a_hand_count(tmp_path, capsys):
    # The plain and2 netlist holds u0_0 = x1 ? 1'b1 : 1'b0 and u0_1 = x0 ? n0_0 : 1'b0, and f = n0_1.
    # Stems: x0, x1, 1'b0, 1'b1, n0_0 and n0_1, so 6 x 2 = 12 faults. Pins: A, B and S of both
    # MUX2, so 6 x 2 = 12 faults, 24 in all. A fault is undetected where the pin or net already holds
    # the stuck value on every vector: 1'b0 stuck at 0, 1'b1 stuck at 1, u0_0.A and u0_1.A (on
    # 1'b0) stuck at 0 and u0_0.B (on 1'b1) stuck at 1, which leaves 19 of 24. Every other fault
    # changes f on at least one of the four vectors, 1'b0 stuck at 1 for instance makes f = 1 at x0 = 0.
    generic = write("and2.eqn", tmp_path)
    for label, path in (("generic", generic), ("cmos", mapped(generic, "cmos", tmp_path))):
        result = simulated(path)
        tie_lo, tie_hi = ("1'b0", "1'b1") if label == "generic" else ("tie_lo", "tie_hi")
        names = [fault.name for fault in result.faults]
        print(f"and2 plain {label}: {result.detected} of {len(names)}, undetected "
              f"{[fault.name for fault in result.undetected]}")
        assert (len(names), result.stems, result.pins, result.detected) == (24, 6, 6, 19)
        assert sorted(fault.name for fault in result.undetected) == sorted([
            f"net {tie_lo} stuck-at-0", f"net {tie_hi} stuck-at-1", f"pin u0_0.A ({tie_lo}) stuck-at-0",
            f"pin u0_0.B ({tie_hi}) stuck-at-1", f"pin u0_1.A ({tie_lo}) stuck-at-0"])
        assert result.share() == 79.1


def test_testable_and2_against_a_hand_count(tmp_path):
    # The testable netlist replaces the constants by t and t_n = !t from t_inverter. Stems: x0, x1,
    # t, t_n, n0_0 and n0_1, so 12 faults. Pins: t_inverter.A and the six MUX2 pins, 14 faults, 26 in
    # all. Every net and pin takes both values as t toggles, and with x0 = 1 (and x1 set to pass the
    # pin's node) it reaches f. A select stuck at the wrong value passes t for t_n or back, which
    # always differ, so u0_1.S stuck at 0 shows at x0 = x1 = 1, where f = !t turns to t. All 26
    # are detected.
    generic = write("and2.eqn", tmp_path, "--testable")
    for path in (generic, *(mapped(generic, style, tmp_path) for style in BUILT_STYLES)):
        result = simulated(path)
        print(f"and2 testable {path.name}: {result.detected} of {len(result.faults)}")
        assert (len(result.faults), result.stems, result.pins, result.detected) == (26, 6, 7, 26)
        assert result.undetected == [] and result.share() == 100.0


@pytest.mark.parametrize("style", ("generic",) + BUILT_STYLES)
def test_a_tie_stuck_at_its_own_value_is_undetected_in_a_plain_netlist(style, tmp_path, capsys):
    generic = write("f3_interleaved.eqn", tmp_path)
    path = generic if style == "generic" else mapped(generic, style, tmp_path)
    capsys.readouterr()
    assert cli.main(["faults", str(path)]) == 0
    report = capsys.readouterr().out
    print(report)
    tie_lo, tie_hi = ("1'b0", "1'b1") if style == "generic" else ("tie_lo", "tie_hi")
    listed = report.split("undetected:")[1].splitlines()[1:]
    assert f"  net {tie_lo} stuck-at-0" in listed and f"  net {tie_hi} stuck-at-1" in listed
    # stuck at the other value, each tie is detected
    assert f"  net {tie_lo} stuck-at-1" not in listed and f"  net {tie_hi} stuck-at-0" not in listed


@pytest.mark.parametrize("case, options, exhaustive, count", [
    ("parity16.eqn", (), True, 2 ** 16),
    ("parity17.eqn", (), False, faults.RANDOM_VECTORS),
    ("parity16.eqn", ("--testable",), False, faults.RANDOM_VECTORS),
])
def test_every_vector_up_to_16_inputs_and_a_random_set_past_them(case, options, exhaustive, count, tmp_path, capsys):
    # the testable parity16 has 17 inputs with t, one past the bound
    generic = write(case, tmp_path, *options, folder=FAULT_CASES)
    capsys.readouterr()
    assert cli.main(["faults", str(generic)]) == 0
    report = capsys.readouterr().out
    print(report)
    result = simulated(generic)
    assert (result.vector_set.exhaustive, result.vector_set.count) == (exhaustive, count)
    inputs = len(result.circuit.inputs)
    if exhaustive:
        assert f"vectors: every vector of {inputs} inputs: {count}\n" in report
    else:
        assert (f"vectors: a random set of {count} vectors, every input bit drawn from Python's "
                f"random.Random({faults.RANDOM_SEED}), because {inputs} inputs are more than the 16 whose every "
                f"vector is simulated\n") in report
    # a random draw is a score: printed, never held to a share
    print(f"{case} {' '.join(options)}: {result.detected} of {len(result.faults)} detected ({result.share():.1f}%)")


def test_the_random_set_is_fixed_by_its_seed():
    inputs = [f"x{i}" for i in range(17)]
    first, second = faults.vectors(inputs), faults.vectors(inputs)
    assert first.patterns == second.patterns and first.count == faults.RANDOM_VECTORS
    assert faults.vectors(inputs, seed=2).patterns != first.patterns
    assert faults.vectors(inputs[:16]).exhaustive and not first.exhaustive


@pytest.mark.parametrize("case, message", [
    ("netlist_other_tool.v", r"netlist_other_tool\.v: no netlist of urmux bdd or urmux map \(its first line\)"),
    ("netlist_unknown_style.v", r"netlist_unknown_style\.v: the style nmos of its first line is no style"),
    ("netlist_foreign_cell.v", r"netlist_foreign_cell\.v:12: urmux_mux2ptl_1 is no cell of the cmos netlists"),
    ("netlist_wrong_pins.v", r"netlist_wrong_pins\.v:12: urmux_mux2_1 u0_1 connects A B C Y, not A B S Y"),
    ("netlist_driven_twice.v", r"netlist_driven_twice\.v: n0_0 is driven twice"),
    ("netlist_undriven.v", r"netlist_undriven\.v: n0_9 is read but never driven"),
    ("netlist_undeclared.v", r"netlist_undeclared\.v: u0_1 uses n0_7, which is not declared"),
    ("netlist_loop.v", r"netlist_loop\.v: the cells form a loop through u0_0"),
    ("netlist_truncated.v", r"netlist_truncated\.v: the netlist's module is incomplete"),
    ("netlist_after_endmodule.v", r"netlist_after_endmodule\.v:15: text after endmodule"),
    ("netlist_garbled_line.v", r"netlist_garbled_line\.v:13: not a line that urmux bdd or urmux map writes"),
    ("netlist_ports.v", r"netlist_ports\.v: the ports of the module line \(x0 x1 t f g\) are not those it declares"),
    ("netlist_not_utf8.v", r"netlist_not_utf8\.v:4: not UTF-8 text \(byte 0xff\)"),
    ("netlist_edited_inverter_model.v", r"netlist_edited_inverter_model\.v: the urmux_bdd_inv model differs"),
    ("netlist_inverter_without_model.v", r"netlist_inverter_without_model\.v:10: urmux_bdd_inv is no cell of the "
                                         r"generic netlists"),
    ("netlist_test_input.v", r"netlist_test_input\.v: the test input q of its first line is no input"),
    ("absent.v", r"absent\.v: No such file"),
])
def test_a_netlist_it_cannot_read_is_refused(case, message, capsys):
    status = cli.main(["faults", str(FAULT_CASES / case)])
    captured = capsys.readouterr()
    print(f"{case}: status {status}, {captured.err.strip()}")
    assert status == 2 and captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1 and re.search(message, captured.err)


def test_the_readable_netlist_of_each_refused_one_is_read(tmp_path):
    # the refused netlists are edits of these two, which are read
    generic = write("and2.eqn", tmp_path, "--testable")
    for path in (generic, mapped(generic, "cmos", tmp_path)):
        assert simulated(path).undetected == []


def icarus_outputs(path, circuit, vector_set, count, workdir):
    """{output bit: pattern} of a netlist that Icarus ran on the first count vectors of the set."""
    text = path.read_text()
    n, m = len(circuit.inputs), len(circuit.outputs)
    position = {"input": n, "output": m}
    joined = []
    for direction, name, width in simulate.declared_ports(text, circuit.module):
        high = position[direction] - 1
        position[direction] -= width
        joined.append(f".{name}({'vector' if direction == 'input' else 'got'}[{high}:{position[direction]}])")
    workdir.mkdir(parents=True, exist_ok=True)
    # bit k of each pattern, from the lowest
    columns = [format(vector_set.patterns[name] & ((1 << count) - 1), f"0{count}b")[::-1] for name in circuit.inputs]
    rows = ["".join(bits) for bits in zip(*columns)]
    (workdir / "vectors.mem").write_text("\n".join(rows) + "\n")
    bench = netlist.fresh_name("cross_bench", {circuit.module})
    (workdir / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps", f"module {bench};", f"  reg [{n - 1}:0] listed [0:{count - 1}];",
        f"  reg [{n - 1}:0] vector;", f"  wire [{m - 1}:0] got;", "  integer k;",
        f"  {circuit.module} dut ({', '.join(joined)});", "  initial begin", '    $readmemb("vectors.mem", listed);',
        f"    for (k = 0; k < {count}; k = k + 1) begin", "      vector = listed[k];", "      #10;",
        '      $display("vector %0d: %b", k, got);', "    end", "    $finish;", "  end", "endmodule", ""]))
    style = None if circuit.style == "generic" else circuit.style
    result = simulate.execute([workdir / "bench.v", path, *simulate.models(style)], workdir)
    lines = re.findall(r"^vector (\d+): ([01xz]+)$", result.stdout, re.M)
    assert [int(k) for k, _ in lines] == list(range(count)), result.stdout[-400:] + result.stderr[-400:]
    patterns = {name: 0 for name in circuit.outputs}
    for k, bits in lines:
        for i, name in enumerate(circuit.outputs):
            assert bits[i] in "01", (path.name, k, bits)
            patterns[name] |= int(bits[i]) << int(k)
    return patterns


def study_cases():
    return [label for label, _, _ in coverage.entries(sorted(CASES.glob("*.eqn")))
            if coverage.read_case(CASES / label.split()[0]) is not None]


@pytest.mark.parametrize("label", study_cases())
def test_the_python_function_of_every_netlist_agrees_with_icarus(label, tmp_path):
    # the fault-free outputs of the gate-level model against the cells' Verilog models
    _, case, options = next(entry for entry in coverage.entries([CASES / label.split()[0]]) if entry[0] == label)
    written = coverage.netlists(case, options, tmp_path)
    assert not isinstance(written, str), written
    for (kind, column), path in written.items():
        circuit = faults.read(path.read_text(), path.name)
        vector_set = faults.vectors(circuit.inputs)
        count = vector_set.count if vector_set.exhaustive else CROSS_CHECKED_RANDOM
        want = {name: pattern & ((1 << count) - 1) for name, pattern in faults.output_values(circuit, vector_set).items()}
        got = icarus_outputs(path, circuit, vector_set, count, tmp_path / f"{kind}_{column.replace(' ', '_')}")
        print(f"{label} {kind} {column}: {count} vectors{'' if vector_set.exhaustive else ' of the random set'}, "
              f"{'agrees' if got == want else 'DIFFERS'}")
        assert got == want, (label, kind, column)


@pytest.mark.parametrize("label", study_cases())
def test_every_testable_netlist_detects_every_fault_but_the_listed_misses(label, tmp_path):
    _, case, options = next(entry for entry in coverage.entries([CASES / label.split()[0]]) if entry[0] == label)
    written = coverage.netlists(case, options, tmp_path)
    for column in coverage.STYLES + (coverage.DUAL,):
        circuit = faults.read(written["testable", column].read_text(), written["testable", column].name)
        if len(circuit.inputs) > faults.MAX_EXHAUSTIVE_INPUTS:
            # a random set gives a score, which doc/testability.md reports, and no verdict
            print(f"{label} {column}: {len(circuit.inputs)} inputs, on the random set, not held")
            continue
        result = faults.simulate(circuit)
        plain = simulated(written["plain", column])
        missed = [(fault.site, fault.value) for fault in result.undetected]
        print(f"{label} {column}: plain {plain.detected}/{len(plain.faults)}, testable "
              f"{result.detected}/{len(result.faults)} on every vector")
        assert missed == (MISSES_CPL if column == coverage.DUAL else MISSES).get(label, []), (label, column)


def test_every_miss_is_a_pending_row():
    pending = (ROOT / "signoff/pending").read_text()
    for case, missed in MISSES.items():
        row = re.search(rf"^plan:bdd:testable_{re.escape(pathlib.Path(case).stem)}\s+(.*)$", pending, re.M)
        assert row, case
        print(f"{case}: {row.group(1)[:120]}")
        assert f"{len(missed)} of " in row.group(1)
        if case in MISSES_CPL:
            assert f"{len(MISSES_CPL[case])} of " in row.group(1)


def test_a_stem_and_a_branch_are_apart(tmp_path):
    # in the testable adder t feeds many pins; one pin stuck differs from the stem stuck
    generic = write("adder4.eqn", tmp_path, "--testable")
    circuit = faults.read(generic.read_text(), generic.name)
    listed = faults.fault_list(circuit)
    stems = [fault for fault in listed if fault.site == "net t"]
    branches = [fault for fault in listed if fault.targets and fault.net == "t"]
    print(f"t: {len(stems)} stem faults, {len(branches)} branch faults")
    assert len(stems) == 2 and len(branches) == 2 * sum(gate.inputs.count("t") for gate in circuit.gates)
    assert len(branches) > 2


def test_the_report_states_the_model(tmp_path, capsys):
    generic = write("and2.eqn", tmp_path, "--testable")
    capsys.readouterr()
    assert cli.main(["faults", str(generic)]) == 0
    report = capsys.readouterr().out
    print(report)
    assert report.splitlines()[:6] == [
        "faults of and2_testable.v: generic netlist, module and2, test input t",
        f"model: {faults.MODEL}",
        "vectors: every vector of 3 inputs: 8",
        "faults: 26 (6 stems and 7 input pins, each stuck at 0 and at 1)",
        "detected: 26 of 26 (100.0%)",
        "undetected: 0"]


def test_the_cross_check_catches_a_model_that_differs(tmp_path, monkeypatch):
    # a gate-level MUX2 read as S ? A : B differs from the cells' Verilog models
    generic = write("f3_interleaved.eqn", tmp_path, "--testable")
    path = mapped(generic, "kit", tmp_path)
    circuit = faults.read(path.read_text(), path.name)
    vector_set = faults.vectors(circuit.inputs)
    got = icarus_outputs(path, circuit, vector_set, vector_set.count, tmp_path / "icarus")
    assert got == faults.output_values(circuit, vector_set)
    evaluate = faults.evaluate
    monkeypatch.setattr(faults, "evaluate", lambda kind, values, mask: evaluate(
        kind, [values[1], values[0], values[2]] if kind == "mux" else values, mask))
    swapped = faults.output_values(circuit, vector_set)
    print(f"f3_interleaved kit: Icarus {got}, swapped model {swapped}")
    assert got != swapped


def undetected_by_full_simulation(circuit, vector_set):
    """The undetected faults found by simulating the whole circuit again for each fault."""
    mask = (1 << vector_set.count) - 1
    good = faults.output_values(circuit, vector_set)
    missed = []
    for fault in faults.fault_list(circuit):
        forced = mask if fault.value else 0
        values = {name: vector_set.patterns[name] for name in circuit.inputs}
        values.update({"1'b0": 0, "1'b1": mask})
        if not fault.targets:
            values[fault.net] = forced
        for i, gate in enumerate(circuit.gates):
            inputs = [values[net] for net in gate.inputs]
            for target, pin in fault.targets:
                if target == i:
                    inputs[pin] = forced
            values[gate.output] = faults.evaluate(gate.kind, inputs, mask)
            if not fault.targets and gate.output == fault.net:
                values[gate.output] = forced
        if all(values[circuit.net(name)] == pattern for name, pattern in good.items()):
            missed.append(fault.name)
    return missed


@pytest.mark.parametrize("case, options, style", [
    ("and2.eqn", (), "generic"), ("f3_interleaved.eqn", (), "cmos"), ("adder4.eqn", ("--testable",), "kit"),
    ("9sym.eqn", (), "generic"), ("9sym.eqn", ("--testable",), "tg"), ("cmp4.eqn", ("--testable",), "ptl"),
    ("simplify.eqn", (), "cmos driven"), ("adder4.eqn", ("--testable",), "cmos driven"),
    ("f3_interleaved.eqn", (), "cpl"), ("9sym.eqn", (), "cpl"),
])
def test_the_event_driven_simulation_agrees_with_a_full_one(case, options, style, tmp_path):
    generic = write(case, tmp_path, *options)
    if style == "generic":
        path = generic
    else:
        path = tmp_path / f"{generic.stem}_{style.replace(' ', '_')}.v"
        flags = ["--simplify", "--strong-roots", "--buffer-selects", "1"] if style.endswith("driven") else []
        assert cli.main(["map", "--style", style.split()[0], *flags, str(generic), "-o", str(path)]) == 0
    circuit = faults.read(path.read_text(), path.name)
    result = faults.simulate(circuit)
    full = undetected_by_full_simulation(circuit, result.vector_set)
    print(f"{case} {' '.join(options)} {style}: {len(result.faults)} faults, {len(full)} undetected both ways")
    assert [fault.name for fault in result.undetected] == full


def test_a_reader_that_closes_the_pipe_ends_the_run_without_a_traceback(tmp_path):
    # urmux faults NETLIST | head -1: the report meets a closed pipe
    source = write("adder4.eqn", tmp_path)
    run = subprocess.Popen([sys.executable, "-m", "urmux", "faults", str(source)], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    run.stdout.close()
    error = run.stderr.read().decode()
    assert run.wait() == 1
    assert "Traceback" not in error and "BrokenPipeError" not in error
    assert error.startswith("simulating ")


def test_the_cross_check_catches_dual_rail_pins_read_from_the_wrong_rail(tmp_path, monkeypatch):
    # each output of a dual-rail MUX2 read from the other output's rails, which the cells'
    # Verilog model does not do
    generic = write("f3_interleaved.eqn", tmp_path)
    path = mapped(generic, "cpl", tmp_path)
    circuit = faults.read(path.read_text(), path.name)
    vector_set = faults.vectors(circuit.inputs)
    got = icarus_outputs(path, circuit, vector_set, vector_set.count, tmp_path / "icarus")
    assert got == faults.output_values(circuit, vector_set)
    assert set(got) == {"F", "F_n"} and got["F"] == ~got["F_n"] & ((1 << vector_set.count) - 1)
    evaluate = faults.evaluate
    monkeypatch.setattr(faults, "evaluate", lambda kind, values, mask: evaluate(
        kind, values, mask) ^ (mask if kind == "dual" else 0))
    wrong = faults.output_values(circuit, vector_set)
    print(f"f3_interleaved cpl: Icarus {got}, rails swapped {wrong}")
    assert got != wrong


def test_a_pin_that_both_gates_of_a_dual_rail_cell_read_is_one_fault_on_both(tmp_path):
    generic = write("and2.eqn", tmp_path)
    circuit = faults.read(mapped(generic, "cpl", tmp_path).read_text(), "and2_cpl.v")
    listed = faults.fault_list(circuit)
    select = [fault for fault in listed if fault.name.startswith("pin u0_1.S ")]
    rail = [fault for fault in listed if fault.name.startswith("pin u0_1.A_N ")]
    assert len(select) == 2 and all(len(fault.targets) == 2 for fault in select)
    assert {circuit.gates[i].output for i, _ in select[0].targets} == {"n0_1", "n0_1_n"}
    assert len(rail) == 2 and all(len(fault.targets) == 1 for fault in rail)
    assert circuit.gates[rail[0].targets[0][0]].output == "n0_1"


def test_the_study_lists_the_shorter_of_the_detected_and_the_undetected_faults():
    listed = [faults.Fault(f"net n{i} stuck-at-0", f"n{i}", 0) for i in range(5)]
    random_set = faults.VectorSet({}, 4096, False, 1)

    def result(undetected, vector_set=random_set):
        return faults.Result(None, vector_set, listed, [listed[i] for i in undetected], 5, 0)
    # two undetected of five: the two by name; three of five: the two detected
    assert coverage.listing(result([1, 3])) == "net n1 stuck-at-0, net n3 stuck-at-0"
    assert coverage.listing(result([0, 1, 3])) == ("every fault of the 5 but the 2 detected ones, which are "
                                                  "net n2 stuck-at-0, net n4 stuck-at-0")
    # on every vector the undetected ones are named, however many
    every = faults.VectorSet({}, 8, True)
    assert coverage.listing(result([0, 1, 3], every)) == "net n0 stuck-at-0, net n1 stuck-at-0, net n3 stuck-at-0"
