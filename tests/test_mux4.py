"""urmux map --mux4: the MUX4 cover, its counts, and every case simulated with and without it and in dual rail"""

import os
import pathlib
import re
import sys

import pytest

from urmux import cli
from urmux.bdd import eqn, faults, mux4, netlist, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bdd"
# the styles with a MUX4: ptl (the generic model while urmux_mux4ptl_1 is not drawn) and kit
MUX4_STYLES = tuple(style for style, info in netlist.STYLES.items() if "mux4" in info)
# every eqn case that the reader takes; long_line.eqn's 3000 inputs hold no truth table, so it runs
# on the vectors listed in test_the_long_product_on_listed_vectors
REFUSED = {"empty_outorder", "nesting_3000", "nesting_501", "not_ascii_name", "not_utf8", "output_twice"}
EQN_CASES = sorted(path.stem for path in CASES.glob("*.eqn") if path.stem not in REFUSED | {"long_line"})
VERILOG_CASES = {"adder3": ("adder3.v", "adder3", 128), "mux4": ("mux4.sv", "mux4", 64),
                 "bus_ranges": ("bus_ranges.v", "bus_ranges", 64)}
DRIVEN = ("--simplify", "--strong-roots", "--buffer-selects", "1")


def read(case):
    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(max(limit, cli.RECURSION_LIMIT))
    try:
        return eqn.read(eqn.decode((CASES / f"{case}.eqn").read_bytes(), case))
    finally:
        sys.setrecursionlimit(limit)


def generic_of(case, tmp_path):
    output = tmp_path / f"{case}.v"
    assert cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(output)]) == 0
    return output


def mapped(generic, style, tmp_path, *options):
    output = tmp_path / f"{generic.stem}_{style}{'_'.join(('',) + options).replace('-', '')}.v"
    assert cli.main(["map", "--style", style, *options, str(generic), "-o", str(output)]) == 0
    return output


def cells(path):
    """(cell, instance, {pin: net}) of every instance of the mapped module."""
    text = path.read_text().split("endmodule")[0]
    found = []
    for cell, name, pins in re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M):
        found.append((cell, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))))
    return found


def test_every_case_is_accepted_or_refused_as_listed(tmp_path):
    for path in sorted(CASES.glob("*.eqn")):
        status = cli.main(["bdd", str(path), "-o", str(tmp_path / f"{path.stem}.v")])
        assert (status == 0) == (path.stem not in REFUSED), path.name


@pytest.mark.parametrize("case", EQN_CASES)
def test_every_case_with_and_without_mux4_on_every_vector(case, tmp_path, capsys):
    equations = read(case)
    generic = generic_of(case, tmp_path)
    vectors = 2 ** len(equations.inputs)
    # the dual-rail style checks the complement of every output too
    runs = [("ptl", ()), ("ptl", ("--mux4",)), ("kit", ("--mux4",)), ("ptl", DRIVEN + ("--mux4",)), ("cpl", ())]
    for style, options in runs:
        path = mapped(generic, style, tmp_path, *options)
        checked, wrong = simulate.run(equations, path, tmp_path / path.stem, style=style)
        print(f"{case} {style} {' '.join(options)}: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (vectors, 0)
    printed = capsys.readouterr().out
    # a MUX4 mapping prints its own counts and those of the MUX2-only mapping beside them
    assert len(re.findall(r"^MUX2 only, ptl: ", printed, re.M)) == 2, printed


def test_the_long_product_on_listed_vectors(tmp_path):
    equations = read("long_line")
    generic = generic_of("long_line", tmp_path)
    names = equations.inputs
    rows = [dict.fromkeys(names, 1), dict.fromkeys(names, 0)]
    rows += [{**dict.fromkeys(names, 1), name: 0} for name in names[::97] + names[-1:]]
    for style, options in (("ptl", ()), ("cpl", ()), ("ptl", ("--mux4",))):
        path = mapped(generic, style, tmp_path, *options)
        checked, wrong = simulate.run(equations, path, tmp_path / path.stem, style=style, vectors=rows)
        print(f"long_line {style} {' '.join(options)}: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (len(rows), 0)
    # 3000 nodes in a chain, each the only reader of the next: 1500 MUX4 cells
    assert sum(cell == mux4.GENERIC_MUX4 for cell, _, _ in cells(path)) == 1500


@pytest.mark.parametrize("case", sorted(VERILOG_CASES))
def test_verilog_cases_with_mux4_match_their_source(case, tmp_path):
    file, top, vectors = VERILOG_CASES[case]
    generic = tmp_path / f"{case}_bdd.v"
    assert cli.main(["bdd", str(CASES / file), "--top", top, "-o", str(generic), "--module", f"{top}_bdd"]) == 0
    for style in MUX4_STYLES:
        for options in (("--mux4",), DRIVEN + ("--mux4",)):
            path = mapped(generic, style, tmp_path, *options)
            checked, wrong = simulate.run_source(CASES / file, top, path, tmp_path / path.stem, style=style)
            assert (checked, wrong) == (vectors, 0), (style, options)


def test_a_shared_child_stays_a_mux2(tmp_path, capsys):
    generic = generic_of("mux4_shared", tmp_path)
    found = cells(mapped(generic, "ptl", tmp_path, "--mux4"))
    mux2 = {pins["S"] for cell, _, pins in found if cell == "urmux_mux2ptl_1"}
    quad = [pins for cell, _, pins in found if cell == mux4.GENERIC_MUX4]
    # b is read by the roots of f and g, and d by both children of k's root
    assert mux2 == {"a", "b", "d", "e"}
    assert len(quad) == 1 and (quad[0]["S1"], quad[0]["S0"]) == ("e", "c")
    assert "ptl: 7 nodes; 7 cells (4 x urmux_mux2ptl_1, 1 x urmux_bdd_mux4, 2 tie cells); 55 transistors" in \
        capsys.readouterr().out


def test_one_reader_joins_and_two_do_not():
    # the node n with one reader joins its parent's MUX4; with a second reader it stays a MUX2
    instances = {"u": ("n", "1'b1", "a", "y"), "v": ("1'b0", "1'b1", "b", "n")}
    shapes = dict.fromkeys(instances)
    for readers, joined in ((1, True), (2, False)):
        heads, taken = mux4.cover(instances, shapes, lambda net: net, {"n": readers, "y": 1}, set())
        assert (taken == {"v"}) == joined
        assert ("u" in heads) == joined


@pytest.mark.parametrize("case, output, s0, inputs", [
    # f = a ? d : c: the low child tests c, the earlier variable, and is taken
    ("mux4_pick", "f", "c", ("1'b0", "1'b1", "d", "d")),
    # g = b ? x : y: the low child tests y, the later variable, and is taken
    ("mux4_pick", "g", "y", ("1'b0", "1'b1", "x", "x")),
])
def test_the_low_child_is_taken_where_the_children_test_different_variables(case, output, s0, inputs, tmp_path):
    generic = generic_of(case, tmp_path)
    text = generic.read_text()
    instances = {match.group(1): match.groups()[1:] for match in map(netlist.INSTANCE.match, text.splitlines())
                 if match}
    root = re.search(rf"assign {output} = (\S+);", text).group(1)
    readers = {}
    for low, high, _, _ in instances.values():
        for net in (low, high):
            readers[net] = readers.get(net, 0) + 1
    readers[root] = readers.get(root, 0) + 1
    heads, taken = mux4.cover(instances, dict.fromkeys(instances), lambda net: net, readers, set())
    name = next(name for name, fields in instances.items() if fields[3] == root)
    select = {fields[3]: fields[2] for fields in instances.values()}
    got = tuple(select.get(net, net) for net in heads[name].inputs)
    assert heads[name].s0 == s0 and got == inputs


@pytest.mark.parametrize("s1, s0, expected", [
    (False, False, ("a0", "a1", "a2", "a3")),
    (False, True, ("a1", "a0", "a3", "a2")),
    (True, False, ("a2", "a3", "a0", "a1")),
    (True, True, ("a3", "a2", "a1", "a0")),
])
def test_an_inverted_select_swaps_pairs_or_inputs(s1, s0, expected):
    head = mux4.Head("s1", "s0", ("a0", "a1", "a2", "a3"))
    assert mux4.inverted(head, s1, s0) == expected


def test_inverted_selects_on_every_vector(tmp_path):
    # --buffer-selects 1 drives the busiest selects of adder4 inverted, S1 and S0 of MUX4 cells among them
    equations = read("adder4")
    generic = generic_of("adder4", tmp_path)
    path = mapped(generic, "ptl", tmp_path, "--buffer-selects", "1", "--mux4")
    found = cells(path)
    inverted = {pins["Y"] for cell, _, pins in found if cell == "urmux_inv_4"}
    quad = [pins for cell, _, pins in found if cell == mux4.GENERIC_MUX4]
    assert any(pins["S1"] in inverted for pins in quad) and any(pins["S0"] in inverted for pins in quad)
    assert simulate.run(equations, path, tmp_path / "sim", style="ptl") == (512, 0)


def test_a_swapped_mux4_input_is_caught(tmp_path):
    equations = read("f3_blocked")
    path = mapped(generic_of("f3_blocked", tmp_path), "ptl", tmp_path, "--mux4")
    text = path.read_text()
    first = re.search(r"\.A1\((\S+?)\), \.A2\((\S+?)\)", text)
    path.write_text(text[:first.start()] + f".A1({first.group(2)}), .A2({first.group(1)})" + text[first.end():])
    checked, wrong = simulate.run(equations, path, tmp_path / "swapped", style="ptl")
    assert checked == 64 and wrong > 0


def test_hand_count_of_the_blocked_function(tmp_path, capsys):
    # f3_blocked (a1 a2 a3 b1 b2 b3): 14 nodes, 3 of which take 6 children into MUX4 cells, so
    # 5 MUX2 cells of 9 transistors, 3 MUX4 of 15 and two tie cells of 2: 45 + 45 + 4 = 94
    mapped(generic_of("f3_blocked", tmp_path), "ptl", tmp_path, "--mux4")
    out = capsys.readouterr().out
    assert "ptl: 14 nodes; 10 cells (5 x urmux_mux2ptl_1, 3 x urmux_bdd_mux4, 2 tie cells); 94 transistors" in out
    assert "MUX2 only, ptl: 14 nodes; 16 cells (14 x urmux_mux2ptl_1, 2 tie cells); 130 transistors" in out


def test_the_mux4_transistor_counts_are_device_lines():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    body = re.search(r"^\.SUBCKT sg13g2_mux4_1 .*?^\.ENDS", kit.read_text(), re.M | re.S | re.I).group(0)
    assert len(re.findall(r"^M", body, re.M)) == netlist.STYLES["kit"]["mux4_transistors"]
    # the generic MUX4 is counted as the tree that the sizing deck sizes
    deck = (ROOT / "benches/mux4_sizing.sp").read_text()
    tree = re.search(r"^\.subckt tree .*?^\.ends", deck, re.M | re.S).group(0)
    assert len(re.findall(r"^x", tree, re.M)) == netlist.STYLES["ptl"]["mux4_transistors"]


@pytest.mark.parametrize("style", ["cmos", "tg", "nokit"])
def test_a_style_without_mux4_is_refused(style, tmp_path, capsys):
    generic = generic_of("and2", tmp_path)
    if style == "nokit":
        with pytest.raises(SystemExit):
            cli.main(["map", "--style", style, "--mux4", str(generic), "-o", str(tmp_path / "o.v")])
        return
    status = cli.main(["map", "--style", style, "--mux4", str(generic), "-o", str(tmp_path / "o.v")])
    assert status == 2 and "has no MUX4" in capsys.readouterr().err
    assert not (tmp_path / "o.v").exists()


def test_a_loop_of_nodes_is_refused(tmp_path, capsys):
    generic = generic_of("f3_interleaved", tmp_path)
    text = generic.read_text()
    # make the first node read the net of the last one
    nets = re.findall(r"\.Y\((\S+?)\)", text)
    first = re.search(r"\.A\((\S+?)\)", text)
    generic.write_text(text[:first.start()] + f".A({nets[-1]})" + text[first.end():])
    status = cli.main(["map", "--style", "ptl", "--mux4", str(generic), "-o", str(tmp_path / "o.v")])
    assert status == 2 and "in a loop" in capsys.readouterr().err


def test_a_garbled_netlist_is_refused_with_mux4(tmp_path, capsys):
    generic = generic_of("and2", tmp_path)
    generic.write_text(generic.read_text().replace(".S(", ".Q(", 1))
    status = cli.main(["map", "--style", "ptl", "--mux4", str(generic), "-o", str(tmp_path / "o.v")])
    assert status == 2 and "not a line that urmux bdd writes" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["adder4", "f3_blocked"])
def test_a_testable_netlist_with_mux4_inverts_at_t(case, tmp_path, capsys):
    # the restoring MUX2 of the read signals stay MUX2; t = 0 gives the function, t = 1 its complement
    equations = read(case)
    generic = tmp_path / f"{case}.v"
    assert cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(generic), "--testable"]) == 0
    for style in MUX4_STYLES:
        path = mapped(generic, style, tmp_path, "--mux4")
        assert sum(cell == netlist.STYLES[style]["mux4"][0] for cell, _, _ in cells(path)) > 0
        passes = simulate.run_passes(equations, path, tmp_path / path.stem, style=style,
                                     test_input=netlist.TEST_INPUT)
        print(case, style, passes)
        assert passes == [(2 ** len(equations.inputs), 0)] * 2


def test_fault_simulation_of_a_mux4_netlist_by_hand(tmp_path, capsys):
    # and2 becomes one MUX4 (A0 = A1 = A2 = 0, A3 = 1, S0 = x1, S1 = x0) and two tie cells: stems x0,
    # x1, tie_hi, tie_lo and the output, and six MUX4 pins, each stuck at 0 and at 1, 22 faults. A tie
    # stuck at its own value and the four pins that read a tie stuck at its value change nothing.
    path = mapped(generic_of("and2", tmp_path), "ptl", tmp_path, "--mux4")
    assert cli.main(["faults", str(path)]) == 0
    out = capsys.readouterr().out
    assert "faults: 22 (5 stems and 6 input pins, each stuck at 0 and at 1)" in out
    assert "detected: 16 of 22" in out
    missed = sorted(line.strip() for line in out.splitlines() if line.startswith("  "))
    assert missed == ["net tie_hi stuck-at-1", "net tie_lo stuck-at-0", "pin u0_1.A0 (tie_lo) stuck-at-0",
                      "pin u0_1.A1 (tie_lo) stuck-at-0", "pin u0_1.A2 (tie_lo) stuck-at-0",
                      "pin u0_1.A3 (tie_hi) stuck-at-1"]


@pytest.mark.parametrize("case", ["f3_blocked", "adder4", "mux4_pick"])
def test_the_fault_simulators_mux4_is_the_function(case, tmp_path):
    # the gate-level MUX4 of urmux faults gives each output of the equations on every vector
    equations = read(case)
    for style in MUX4_STYLES:
        path = mapped(generic_of(case, tmp_path), style, tmp_path, *DRIVEN[2:], "--mux4")
        circuit = faults.read(path.read_text(), str(path))
        assert any(gate.kind == "mux4" for gate in circuit.gates)
        vector_set = faults.vectors(circuit.inputs)
        got = faults.output_values(circuit, vector_set)
        for k in range(vector_set.count):
            state = signals(equations, vector_set.vector(k, circuit.inputs))
            for name in equations.outputs:
                assert (got[name] >> k) & 1 == state[name], (style, name, k)


def signals(equations, state):
    """Every defined signal's value on one input vector, each after the signals that it reads."""
    state, waiting = dict(state), dict(equations.definitions)
    while waiting:
        ready = {name: expression for name, expression in waiting.items()
                 if eqn.variables(expression) <= set(state)}
        assert ready, "the definitions read each other in a loop"
        for name, expression in ready.items():
            state[name] = eqn.evaluate(expression, state)
            del waiting[name]
    return state


def test_a_mux4_netlist_with_its_model_edited_is_refused(tmp_path, capsys):
    path = mapped(generic_of("f3_blocked", tmp_path), "ptl", tmp_path, "--mux4")
    path.write_text(path.read_text().replace("(S0 ? A3 : A2)", "(S0 ? A2 : A3)"))
    assert cli.main(["faults", str(path)]) == 2
    assert "text after endmodule" in capsys.readouterr().err
