"""BDD-to-netlist tool"""

import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from urmux import block, cli
from urmux.bdd import eqn, netlist, robdd, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bdd"
# the hand counts of the plan's BDD table
HAND_COUNTS = {"and2": 2, "f3_blocked": 14, "f3_interleaved": 6, "adder4": 32}
VECTORS = {"and2": 4, "f3_blocked": 64, "f3_interleaved": 64, "adder4": 512}
BUILT_STYLES = ("cmos", "ptl", "tg", "kit", "cpl")
# the styles with an X2 MUX2, a four-finger inverter and a buffer
STRONG_STYLES = tuple(style for style in BUILT_STYLES if "strong_cell" in netlist.STYLES[style])
# the styles of one rail, which take --simplify; the dual-rail style refuses it
SINGLE_RAIL_STYLES = tuple(style for style in BUILT_STYLES if "complement_pins" not in netlist.STYLES[style])


def build(case, tmp_path, *extra):
    output = tmp_path / f"{case}.v"
    status = cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(output), *extra])
    return status, output


@pytest.mark.parametrize("case", sorted(HAND_COUNTS))
def test_hand_counts(case, tmp_path):
    status, output = build(case, tmp_path)
    assert status == 0
    report = output.with_suffix(".txt").read_text()
    total = int(re.search(r"^total: (\d+) nodes", report, re.M).group(1))
    print(f"{case}: {total} nodes")
    assert total == HAND_COUNTS[case]


def test_interleaved_order_from_the_command_line(tmp_path):
    status, output = build("f3_blocked", tmp_path, "--order", "a1,b1,a2,b2,a3,b3")
    assert status == 0
    assert "total: 6 nodes" in output.with_suffix(".txt").read_text()


def test_adder_reads_each_carry_as_a_variable(tmp_path):
    status, output = build("adder4", tmp_path)
    report = output.with_suffix(".txt").read_text()
    assert "group 1: outputs s1 c2; order c1 a1 b1; 8 nodes" in report


@pytest.mark.parametrize("text, message", [
    ("INORDER = a;\nOUTORDER = f;\nf = a * ;\n", "bad.eqn:3: expected a signal"),
    ("INORDER = a;\nOUTORDER = f;\nf = a $ b;\n", "bad.eqn:3: cannot read"),
    ("INORDER = a;\nOUTORDER = f;\nf = (a;\n", "bad.eqn:3: expected \\)"),
    ("INORDER = a;\nOUTORDER = f;\nf = a\n", "statement without a closing"),
    ("INORDER = a;\nOUTORDER = f;\nf = a * b;\n", "b is not an input and has no equation"),
    ("INORDER = a;\nOUTORDER = f;\nf = a;\nf = !a;\n", "f is defined twice"),
    ("INORDER = a;\nOUTORDER = f;\nf = a * g;\ng = h;\nh = g;\n", "form a cycle"),
    ("INORDER = a a;\nOUTORDER = f;\nf = a;\n", "names a signal twice"),
    ("INORDER = a;\nf = a;\n", "INORDER and OUTORDER"),
    ("INORDER = a;\nOUTORDER = f g;\nf = a;\n", "output g has no equation"),
])
def test_garbled_input_is_refused(text, message, tmp_path, capsys):
    source = tmp_path / "bad.eqn"
    source.write_text(text)
    output = tmp_path / "out.v"
    assert cli.main(["bdd", str(source), "-o", str(output)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert re.search(message, error)
    assert not output.exists() and not output.with_suffix(".txt").exists()
    assert list(tmp_path.iterdir()) == [source]


@pytest.mark.parametrize("order, message", [
    ("a1,a2,a3,b1,b2", "omits the input b3"),
    ("a1,a2,a3,b1,b2,b3,a1", "names a1 twice"),
    ("a1,a2,a3,b1,b2,b3,z", "names z, which is neither"),
])
def test_bad_order_is_refused(order, message, tmp_path, capsys):
    status, output = build("f3_blocked", tmp_path, "--order", order)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_is_refused(tmp_path, capsys):
    assert cli.main(["bdd", str(tmp_path / "absent.eqn"), "-o", str(tmp_path / "x.v")]) == 2
    assert "absent.eqn" in capsys.readouterr().err


def test_map_refuses_other_netlists(tmp_path, capsys):
    other = tmp_path / "other.v"
    other.write_text("module m (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    assert cli.main(["map", "--style", "cmos", str(other), "-o", str(tmp_path / "o.v")]) == 2
    assert "no generic netlist" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["map", "--style", "nokit", str(other), "-o", str(tmp_path / "o.v")])


@pytest.mark.parametrize("case", sorted(HAND_COUNTS))
def test_every_vector_on_every_built_style(case, tmp_path):
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    status, generic = build(case, tmp_path)
    checked, wrong = simulate.run(equations, generic, tmp_path / "generic")
    print(f"{case} generic: {checked} vectors, {wrong} mismatches")
    assert (checked, wrong) == (VECTORS[case], 0)
    for style in BUILT_STYLES:
        mapped = tmp_path / f"{case}_{style}.v"
        assert cli.main(["map", "--style", style, str(generic), "-o", str(mapped)]) == 0
        checked, wrong = simulate.run(equations, mapped, tmp_path / style, style=style)
        print(f"{case} {style}: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (VECTORS[case], 0)


def test_a_swapped_mux_is_caught(tmp_path):
    equations = eqn.read((CASES / "f3_interleaved.eqn").read_text())
    status, generic = build("f3_interleaved", tmp_path)
    text = generic.read_text()
    first = re.search(r"\.A\((\S+?)\), \.B\((\S+?)\)", text)
    swapped = text[:first.start()] + f".A({first.group(2)}), .B({first.group(1)})" + text[first.end():]
    generic.write_text(swapped)
    checked, wrong = simulate.run(equations, generic, tmp_path / "swapped")
    assert checked == 64 and wrong > 0


def test_unbuilt_style_is_a_pending_row():
    built = {style for style in netlist.STYLES if style in BUILT_STYLES}
    pending = (ROOT / "signoff/pending").read_text()
    for style, info in netlist.STYLES.items():
        if style not in built:
            assert re.search(rf"^plan:cell:{info['cell']}\s", pending, re.M), style
            assert re.search(rf"^plan:bdd:style_{style}\s", pending, re.M), style
        else:
            assert not re.search(rf"^plan:bdd:style_{style}\s", pending, re.M), style


def test_shared_nodes_agree_with_the_equations():
    equations = eqn.read((CASES / "adder4.eqn").read_text())
    diagram = robdd.build(equations, equations.inputs)
    manager = diagram.manager
    for number in range(2 ** len(manager.order)):
        values = {v: (number >> i) & 1 for i, v in enumerate(manager.order)}
        for name, root in diagram.roots.items():
            assert manager.evaluate(root, values) == eqn.evaluate(equations.definitions[name], values)
    print(f"adder4: {2 ** len(manager.order)} vectors of {len(manager.order)} variables on {len(diagram.roots)} roots")


@pytest.mark.parametrize("case, message", [
    ("not_utf8.eqn", r"not_utf8\.eqn:4: not UTF-8 text \(byte 0xe9\)"),
    ("nesting_3000.eqn", r"nesting_3000\.eqn:4: parentheses nested deeper than 500 levels"),
    ("nesting_501.eqn", r"nesting_501\.eqn:4: parentheses nested deeper than 500 levels"),
    ("empty_outorder.eqn", r"empty_outorder\.eqn:3: OUTORDER names no signal"),
    ("output_twice.eqn", r"output_twice\.eqn:3: OUTORDER names a signal twice"),
    ("not_ascii_name.eqn", r"not_ascii_name\.eqn:2: INORDER holds 'b.', which is no signal name"),
])
def test_malformed_file_is_refused(case, message, tmp_path, capsys):
    output = tmp_path / "out.v"
    status = cli.main(["bdd", str(CASES / case), "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{case}: status {status}, {error.strip()}")
    assert status == 2
    assert len(error.strip().splitlines()) == 1 and re.search(message, error)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, nodes", [
    ("nesting_500.eqn", 1), ("long_line.eqn", 3000), ("bom.eqn", 2), ("nots_4001.eqn", 1),
])
def test_edge_of_the_reader_is_accepted(case, nodes, tmp_path):
    output = tmp_path / "out.v"
    assert cli.main(["bdd", str(CASES / case), "-o", str(output)]) == 0
    report = output.with_suffix(".txt").read_text()
    print(f"{case}: {report.splitlines()[-1]}")
    assert f"total: {nodes} nodes" in report


def test_an_odd_run_of_not_inverts():
    equations = eqn.read((CASES / "nots_4001.eqn").read_text())
    assert [eqn.evaluate(equations.definitions["f"], {"a": a}) for a in (0, 1)] == [1, 0]


def test_recursion_past_the_limit_is_a_message(tmp_path, capsys, monkeypatch):
    # with the command's own limit taken away, 500 levels of parentheses overflow the stack
    monkeypatch.setattr(cli, "RECURSION_LIMIT", 0)
    monkeypatch.setattr(eqn, "MAX_NESTING", 10**6)
    output = tmp_path / "out.v"
    status = cli.main(["bdd", str(CASES / "nesting_500.eqn"), "-o", str(output)])
    error = capsys.readouterr().err
    assert status == 2 and "nesting_500.eqn: nested too deeply for the reader" in error
    assert list(tmp_path.iterdir()) == []


def test_unwritable_output_is_a_message(tmp_path, capsys):
    (tmp_path / "taken.v").mkdir()
    status = cli.main(["bdd", str(CASES / "and2.eqn"), "-o", str(tmp_path / "taken.v")])
    error = capsys.readouterr().err
    assert status == 2 and "taken.v" in error
    assert sorted(p.name for p in tmp_path.iterdir()) == ["taken.v"]


@pytest.mark.parametrize("case, message", [
    ("map_not_utf8.v", r"map_not_utf8\.v:8: not UTF-8 text \(byte 0xff\)"),
    ("map_other_tool.v", r"map_other_tool\.v: no generic netlist of urmux bdd"),
    ("map_garbled_instance.v", r"map_garbled_instance\.v:8: not a line that urmux bdd writes"),
    ("map_truncated.v", r"map_truncated\.v: no generic netlist of urmux bdd"),
    ("map_edited_model.v", r"map_edited_model\.v: the urmux_bdd_mux2 model differs"),
])
def test_map_refuses_a_malformed_netlist(case, message, tmp_path, capsys):
    output = tmp_path / "mapped.v"
    status = cli.main(["map", "--style", "ptl", str(CASES / case), "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{case}: status {status}, {error.strip()}")
    assert status == 2
    assert len(error.strip().splitlines()) == 1 and re.search(message, error)
    assert list(tmp_path.iterdir()) == []


# nodes, MUX2 cells, inverters, wires and tie cells after urmux map --simplify. In simplify.eqn the
# high child of h = a b is the node b, which is g's root in the shared diagram, so g and h share it.
SIMPLIFIED = {"and2": (2, 1, 0, 1, 1), "f3_interleaved": (6, 5, 0, 1, 2), "adder4": (32, 24, 4, 4, 2),
              "simplify": (3, 1, 1, 1, 1)}
SIMPLIFY_VECTORS = {**VECTORS, "simplify": 4}


@pytest.mark.parametrize("case", sorted(SIMPLIFIED))
def test_simplify_counts_and_every_vector(case, tmp_path, capsys):
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    status, generic = build(case, tmp_path)
    assert status == 0
    nodes, muxes, inverters, wires, ties = SIMPLIFIED[case]
    for style in SINGLE_RAIL_STYLES:
        capsys.readouterr()
        mapped = tmp_path / f"{case}_{style}_simplified.v"
        assert cli.main(["map", "--simplify", "--style", style, str(generic), "-o", str(mapped)]) == 0
        summary = capsys.readouterr().out.splitlines()[0]
        print(summary)
        info = netlist.STYLES[style]
        assert summary.startswith(f"{style}: {nodes} nodes; {muxes + inverters + ties} cells ")
        text = mapped.read_text()
        assert text.startswith(f"// Generated by urmux map --style {style} --simplify ")
        assert len(re.findall(rf"^  {info['cell']} ", text, re.M)) == muxes
        assert len(re.findall(rf"^  {info['inverter'][0]} ", text, re.M)) == inverters
        assert (f"{wires} wire" in summary) == bool(wires)
        checked, wrong = simulate.run(equations, mapped, tmp_path / f"{style}_simplified", style=style)
        print(f"{case} {style} --simplify: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (SIMPLIFY_VECTORS[case], 0)


def test_simplify_is_off_by_default(tmp_path, capsys):
    status, generic = build("adder4", tmp_path)
    capsys.readouterr()
    mapped = tmp_path / "adder4_cmos.v"
    assert cli.main(["map", "--style", "cmos", str(generic), "-o", str(mapped)]) == 0
    summary = capsys.readouterr().out.splitlines()[0]
    assert summary == "cmos: 32 nodes; 34 cells (32 x urmux_mux2_1, 2 tie cells); 388 transistors"
    assert "urmux_inv_1" not in mapped.read_text()


@pytest.mark.parametrize("low, high, shape", [
    ("1'b1", "1'b0", "inverter"), ("1'b0", "1'b1", "wire"),
    ("1'b0", "1'b0", None), ("1'b1", "1'b1", None), ("n0_1", "1'b0", None), ("1'b1", "n0_1", None),
])
def test_only_terminal_children_simplify(low, high, shape):
    assert netlist.simplified(low, high) == shape


def test_a_wire_chain_reaches_the_select(tmp_path):
    # a wire node that selects on the output of another wire node still ends at an input
    generic = tmp_path / "chain.v"
    generic.write_text(
        f"{netlist.HEADER} from chain.eqn; do not edit.\n"
        "module chain (a, f);\n  input a;\n  output f;\n  wire n0_0;\n  wire n0_1;\n"
        f"  {netlist.GENERIC} u0_0 (.A(1'b0), .B(1'b1), .S(a), .Y(n0_0));\n"
        f"  {netlist.GENERIC} u0_1 (.A(1'b0), .B(1'b1), .S(n0_0), .Y(n0_1));\n"
        "  assign f = n0_1;\nendmodule\n\n" + netlist.GENERIC_MODEL)
    mapping = netlist.map_style(generic.read_text(), "cmos", simplify=True)
    print(mapping.text)
    assert (mapping.nodes, mapping.muxes, mapping.wires, mapping.ties) == (2, 0, 2, 0)
    assert "assign f = a;" in mapping.text and "n0_" not in mapping.text


# select fanout threshold N: (inverted selects on urmux_inv_4, buffered selects on urmux_buf_2) of
# the adder mapped with --simplify, whose a lines select four MUX2 cells and carry lines two
DRIVEN = {1: (8, 0), 2: (4, 4), 3: (0, 4), 4: (0, 4), 5: (0, 0)}


@pytest.mark.parametrize("threshold", sorted(DRIVEN))
def test_select_drivers_just_at_and_past_each_fanout(threshold, tmp_path, capsys):
    equations = eqn.read((CASES / "adder4.eqn").read_text())
    status, generic = build("adder4", tmp_path)
    mapped = tmp_path / "adder4_cmos.v"
    capsys.readouterr()
    assert cli.main(["map", "--simplify", "--strong-roots", "--buffer-selects", str(threshold), "--style", "cmos",
                     str(generic), "-o", str(mapped)]) == 0
    print(capsys.readouterr().out.splitlines()[0])
    text = mapped.read_text()
    assert text.startswith(f"// Generated by urmux map --style cmos --simplify --strong-roots --buffer-selects {threshold} ")
    inverted, buffered = DRIVEN[threshold]
    assert len(re.findall(r"^  urmux_inv_4 select\d+_n_cell ", text, re.M)) == inverted
    assert len(re.findall(r"^  urmux_buf_2 select\d+_b_cell ", text, re.M)) == buffered
    assert len(re.findall(r"^  urmux_mux2_2 ", text, re.M)) == 8
    checked, wrong = simulate.run(equations, mapped, tmp_path / "sim", style="cmos")
    print(f"--buffer-selects {threshold}: {checked} vectors, {wrong} mismatches")
    assert (checked, wrong) == (512, 0)


@pytest.mark.parametrize("style", STRONG_STYLES)
def test_strong_roots_and_select_drivers_on_every_built_style(style, tmp_path, capsys):
    equations = eqn.read((CASES / "adder4.eqn").read_text())
    status, generic = build("adder4", tmp_path)
    mapped = tmp_path / f"adder4_{style}.v"
    capsys.readouterr()
    assert cli.main(["map", "--strong-roots", "--buffer-selects", "2", "--style", style, str(generic),
                     "-o", str(mapped)]) == 0
    summary = capsys.readouterr().out.splitlines()[0]
    print(summary)
    info = netlist.STYLES[style]
    text = mapped.read_text()
    # every sum and carry is a root; outputs are driven by no weaker MUX2
    roots = re.findall(r"^  assign \S+ = (\S+);", text, re.M)
    strong = re.findall(rf"^  {info['strong_cell']} \S+ \(.*\.{info['pins'][3]}\((\S+)\)\);", text, re.M)
    assert sorted(roots) == sorted(strong) and len(strong) == 8
    assert f"{info['buffer'][0]}" in summary and f"{info['strong_inverter'][0]}" in summary
    checked, wrong = simulate.run(equations, mapped, tmp_path / "sim", style=style)
    print(f"{style} strong: {checked} vectors, {wrong} mismatches")
    assert (checked, wrong) == (512, 0)


def test_an_inverted_select_swaps_the_children():
    text = (f"{netlist.HEADER} from one.eqn; do not edit.\nmodule one (a, b, s, f, g);\n  input a;\n  input b;\n"
            "  input s;\n  output f;\n  output g;\n  wire n0_0;\n  wire n0_1;\n"
            f"  {netlist.GENERIC} u0_0 (.A(a), .B(b), .S(s), .Y(n0_0));\n"
            f"  {netlist.GENERIC} u0_1 (.A(b), .B(a), .S(s), .Y(n0_1));\n"
            "  assign f = n0_0;\n  assign g = n0_1;\nendmodule\n\n" + netlist.GENERIC_MODEL)
    mapping = netlist.map_style(text, "cmos", buffer_selects=1)
    print(mapping.text)
    assert "urmux_inv_4 select0_n_cell (.A(s), .Y(select0_n));" in mapping.text
    assert "urmux_mux2_1 u0_0 (.A(b), .B(a), .S(select0_n), .Y(n0_0));" in mapping.text
    assert "urmux_mux2_1 u0_1 (.A(a), .B(b), .S(select0_n), .Y(n0_1));" in mapping.text
    assert mapping.transistors == 2 * 12 + 8


def test_a_driver_name_never_takes_a_signal_name():
    text = (f"{netlist.HEADER} from one.eqn; do not edit.\nmodule one (a, b, select0_b, f);\n  input a;\n"
            "  input b;\n  input select0_b;\n  output f;\n  wire n0_0;\n"
            f"  {netlist.GENERIC} u0_0 (.A(a), .B(b), .S(select0_b), .Y(n0_0));\n"
            "  assign f = n0_0;\nendmodule\n\n" + netlist.GENERIC_MODEL)
    mapping = netlist.map_style(text, "ptl", buffer_selects=1, strong_roots=True)
    print(mapping.text)
    assert "urmux_buf_2 select0_b__cell (.A(select0_b), .Y(select0_b_));" in mapping.text
    assert "urmux_mux2ptl_2 u0_0 (.A(a), .B(b), .S(select0_b_), .Y(n0_0));" in mapping.text


@pytest.mark.parametrize("arguments, message", [
    (["--style", "tg", "--strong-roots"], "the style tg has no stronger cells"),
    (["--style", "tg", "--buffer-selects", "2"], "the style tg has no stronger cells"),
    (["--style", "cmos", "--buffer-selects", "-1"], "must be a whole number, not -1"),
])
def test_map_refuses_drivers_it_cannot_make(arguments, message, tmp_path, capsys):
    status, generic = build("and2", tmp_path)
    output = tmp_path / "mapped.v"
    capsys.readouterr()
    status = cli.main(["map", *arguments, str(generic), "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{arguments}: status {status}, {error.strip()}")
    assert status == 2 and message in error and not output.exists()


def test_transistor_counts_are_the_schematics_device_lines():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    for style, info in netlist.STYLES.items():
        if style not in BUILT_STYLES:
            continue
        cells = {"transistors": info["cell"], "inverter_transistors": info["inverter"][0]}
        if style in STRONG_STYLES:
            cells.update({"strong_cell_transistors": info["strong_cell"],
                          "strong_inverter_transistors": info["strong_inverter"][0],
                          "buffer_transistors": info["buffer"][0]})
        for key, cell in cells.items():
            source = kit if style == "kit" else ROOT / f"cells/{cell}.cdl"
            text = source.read_text()
            body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I)
            assert body, f"{cell} not in {source}"
            devices = len(re.findall(r"^M", body.group(0), re.M | re.I))
            print(f"{style} {cell}: {devices} device lines")
            assert devices == info[key], (style, cell)


def declared_twice(text):
    """Names that a netlist declares or instantiates more than once in its module."""
    module = text[:text.index(f"module {netlist.GENERIC} ")] if f"module {netlist.GENERIC} " in text else text
    names = re.findall(r"^  (?:input|output|wire) (\\\S+|\S+?) ?;", module, re.M)
    names += re.findall(r"^  \w+ (\\\S+|\w+) \(", module, re.M)
    names = [name.lstrip("\\") for name in names]
    return sorted({name for name in names if names.count(name) > 1})


def simulate_every_style(case, tmp_path, vectors, *options):
    """Build a case with the options, map it onto every built style, and simulate each netlist on
    every vector."""
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    status, generic = build(case, tmp_path, *options)
    assert status == 0
    netlists = [("generic", generic, None)]
    for style in BUILT_STYLES:
        mapped = tmp_path / f"{case}_{style}.v"
        assert cli.main(["map", "--style", style, str(generic), "-o", str(mapped)]) == 0
        netlists.append((style, mapped, style))
    for style in STRONG_STYLES:
        mapped = tmp_path / f"{case}_{style}_driven.v"
        assert cli.main(["map", "--simplify", "--strong-roots", "--buffer-selects", "1", "--style", style,
                         str(generic), "-o", str(mapped)]) == 0
        netlists.append((f"{style} driven", mapped, style))
    for label, path, style in netlists:
        clashes = declared_twice(path.read_text())
        checked, wrong = simulate.run(equations, path, tmp_path / label.replace(" ", "_"), style=style)
        print(f"{case} {label}: {checked} vectors, {wrong} mismatches, names declared twice {clashes}")
        assert clashes == []
        assert (checked, wrong) == (vectors, 0)


# cases whose signals are named like the wires, instances, tie nets and drivers of the tool
CLASHES = {"clash_wires": 4, "clash_instances": 4, "clash_ties": 4, "clash_selects": 8}


@pytest.mark.parametrize("case", sorted(CLASHES))
def test_signals_named_like_internal_names_keep_their_function(case, tmp_path):
    simulate_every_style(case, tmp_path, CLASHES[case])


def test_internal_names_stay_as_they_were_without_a_clash(tmp_path):
    status, generic = build("adder4", tmp_path)
    text = generic.read_text()
    assert "urmux_bdd_mux2 u0_0 (.A(1'b0), .B(1'b1), .S(b0), .Y(n0_0));" in text
    assert "  wire n3_7;" in text
    mapped = netlist.map_style(text, "cmos").text
    assert "  urmux_tiehi tie_hi_cell (.HI(tie_hi));" in mapped
    assert "  urmux_tielo tie_lo_cell (.LO(tie_lo));" in mapped


def test_fresh_names_change_only_the_clashing_name(tmp_path):
    status, generic = build("clash_wires", tmp_path)
    text = generic.read_text()
    print(text)
    assert "urmux_bdd_mux2 u0_0 (.A(1'b1), .B(1'b0), .S(n0_1), .Y(n0_0_));" in text
    assert "urmux_bdd_mux2 u0_1 (.A(1'b0), .B(n0_0_), .S(n0_0), .Y(n0_1_));" in text
    status, generic = build("clash_ties", tmp_path)
    mapped = netlist.map_style(generic.read_text(), "cmos").text
    print(mapped)
    assert "  urmux_tielo tie_lo__cell (.LO(tie_lo_));" in mapped
    assert "  urmux_tiehi tie_hi__cell (.HI(tie_hi_));" in mapped


# cases with signals named like reserved words of Verilog, SystemVerilog and Icarus
KEYWORDS = {"keywords": 4, "keywords_wide": 16}


@pytest.mark.parametrize("case", sorted(KEYWORDS))
def test_signals_named_like_keywords_are_escaped(case, tmp_path):
    simulate_every_style(case, tmp_path, KEYWORDS[case])
    text = (tmp_path / f"{case}.v").read_text()
    for word in ("module", "wire", "output") if case == "keywords" else ("logic", "bool", "cmos", "endmodule"):
        assert f"\\{word} " in text


def test_every_reserved_word_is_escaped():
    assert len(netlist.RESERVED) == 248 + 2
    for word in ("module", "wire", "output", "logic", "cmos", "interconnect", "nettype", "bool", "wreal"):
        assert netlist.vname(word) == f"\\{word} "
    for word in ("modules", "Wire", "a", "n0_0", "urmux_bdd_mux2"):
        assert netlist.vname(word) == word
    assert netlist.vname("a[0]") == "\\a[0] "


# files whose stem is no plain Verilog name, and the module names derived from them
STEMS = {"9sym": ("_9sym", 512), "8bit-and": ("_8bit_and", 256)}


@pytest.mark.parametrize("case", sorted(STEMS))
def test_module_name_from_an_illegal_stem(case, tmp_path):
    module, vectors = STEMS[case]
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    status, generic = build(case, tmp_path)
    assert status == 0
    assert f"\nmodule {module} (" in generic.read_text()
    checked, wrong = simulate.run(equations, generic, tmp_path / "generic")
    print(f"{case} as {module} generic: {checked} vectors, {wrong} mismatches")
    assert (checked, wrong) == (vectors, 0)
    for style in BUILT_STYLES:
        mapped = tmp_path / f"{style}.v"
        assert cli.main(["map", "--style", style, str(generic), "-o", str(mapped)]) == 0
        checked, wrong = simulate.run(equations, mapped, tmp_path / style, style=style)
        print(f"{case} as {module} {style}: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (vectors, 0)


@pytest.mark.parametrize("stem, module", [
    ("9sym", "_9sym"), ("8bit-and", "_8bit_and"), ("and2", "and2"), ("_x", "_x"), ("a.b", "a_b"),
    ("b\u00e4r", "b_r"), ("module", "module_"), ("logic", "logic_"), ("urmux_mux2_1", "urmux_mux2_1_"),
    ("urmux_bdd_mux2", "urmux_bdd_mux2_"), ("sg13g2_tiehi", "sg13g2_tiehi_"), ("", "_"),
])
def test_module_name_rule(stem, module):
    assert netlist.module_name(stem) == module


@pytest.mark.parametrize("module, message", [
    ("9sym", "no plain Verilog name"), ("8bit-and", "no plain Verilog name"), ("", "no plain Verilog name"),
    ("a b", "no plain Verilog name"), ("\\esc", "no plain Verilog name"), ("a$b", "no plain Verilog name"),
    ("b\u00e4r", "no plain Verilog name"),
    ("module", "reserved word"), ("wire", "reserved word"), ("logic", "reserved word"), ("bool", "reserved word"),
    ("urmux_bdd_mux2", "name of a cell"), ("urmux_mux2_1", "name of a cell"), ("urmux_tielo", "name of a cell"),
    ("sg13g2_mux2_1", "name of a cell"), ("sg13g2_buf_2", "name of a cell"), ("urmux_inv_4", "name of a cell"),
])
def test_bad_module_name_is_refused(module, message, tmp_path, capsys):
    status, output = build("and2", tmp_path, "--module", module)
    error = capsys.readouterr().err
    print(f"--module {module!r}: status {status}, {error.strip()}")
    assert status == 2 and "--module" in error and message in error
    assert len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("module", ["_", "a", "Module", "wire_", "urmux_mux2_3", "x" * 300])
def test_plain_module_name_is_taken(module, tmp_path):
    status, output = build("and2", tmp_path, "--module", module)
    assert status == 0 and f"\nmodule {module} (" in output.read_text()


def test_a_module_named_like_the_bench_simulates(tmp_path):
    equations = eqn.read((CASES / "and2.eqn").read_text())
    status, generic = build("and2", tmp_path, "--module", "bench")
    assert status == 0
    checked, wrong = simulate.run(equations, generic, tmp_path / "generic")
    print(f"and2 as bench: {checked} vectors, {wrong} mismatches")
    assert (checked, wrong) == (4, 0)


def multiplier(bits):
    """Equations of a bits x bits multiplier written flat, every product bit over the inputs only.

    The partial products go through a carry-save tree of full adders and then through an adder whose
    carries are nested, so the text grows polynomially with the width."""
    columns = [[f"a{i}*b{k - i}" for i in range(bits) if 0 <= k - i < bits] for k in range(2 * bits)]

    # compress every column to two terms
    while max(len(column) for column in columns) > 2:
        compressed = [[] for _ in range(2 * bits + 1)]
        for k, terms in enumerate(columns):
            while len(terms) >= 3:
                x, y, z = terms[:3]
                terms = terms[3:]
                compressed[k].append(f"({x}^{y}^{z})")
                compressed[k + 1].append(f"({x}*{y}+({x}^{y})*{z})")
            compressed[k].extend(terms)
        columns = compressed[:2 * bits]

    # add the two rows
    first = [column[0] if column else "0" for column in columns]
    second = [column[1] if len(column) > 1 else "0" for column in columns]
    lines = [f"INORDER = {' '.join(f'a{i}' for i in range(bits))} {' '.join(f'b{i}' for i in range(bits))};",
             f"OUTORDER = {' '.join(f'p{k}' for k in range(2 * bits))};"]
    for k in range(2 * bits):
        carry = "0"
        for j in range(k):
            carry = f"({first[j]}*{second[j]})+({first[j]}^{second[j]})*({carry})"
        lines.append(f"p{k} = ({first[k]}^{second[k]})^({carry});")
    return "\n".join(lines) + "\n"


def test_the_multiplier_multiplies():
    for bits in (1, 2, 3, 4):
        equations = eqn.read(multiplier(bits))
        for a in range(2 ** bits):
            for b in range(2 ** bits):
                values = {f"a{i}": (a >> i) & 1 for i in range(bits)} | {f"b{i}": (b >> i) & 1 for i in range(bits)}
                product = sum(eqn.evaluate(equations.definitions[f"p{k}"], values) << k for k in range(2 * bits))
                assert product == a * b, (bits, a, b)
        print(f"{bits} x {bits} multiplier: {4 ** bits} products right")


def nodes_made(equations):
    return len(robdd.build(equations, equations.inputs).manager.nodes) - 2


# nodes that the manager makes for each case: every node, reduced or not. The multiplier's product
# bits read different inputs, and one manager for all of them makes 639 nodes where one per
# group of equations made 693, because a result that one bit built is found again by the next.
MADE = {"multiplier 4 x 4": 639, "adder4": 56}


@pytest.mark.parametrize("case", sorted(MADE))
def test_node_bound_just_at_and_past_the_count(case, tmp_path, capsys):
    if case.startswith("multiplier"):
        source = tmp_path / "multiplier4.eqn"
        source.write_text(multiplier(4))
    else:
        source = CASES / f"{case}.eqn"
    made = nodes_made(eqn.read(source.read_text()))
    print(f"{case}: the managers make {made} nodes")
    assert made == MADE[case]
    output = tmp_path / "out" / "net.v"
    status = cli.main(["bdd", str(source), "-o", str(output), "--max-nodes", str(made - 1)])
    error = capsys.readouterr().err
    print(f"--max-nodes {made - 1}: status {status}, {error.strip()}")
    assert status == 2 and f"reached {made} nodes" in error and f"--max-nodes {made - 1}" in error
    assert len(error.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()
    assert cli.main(["bdd", str(source), "-o", str(output), "--max-nodes", str(made)]) == 0
    print(f"--max-nodes {made}: {output.with_suffix('.txt').read_text().splitlines()[-1]}")
    assert output.exists()


def test_the_bound_keeps_the_diagrams():
    # a computed table emptied at every node changes neither the diagrams nor the count
    equations = eqn.read(multiplier(3))
    free = robdd.build(equations, equations.inputs)
    bound = robdd.build(equations, equations.inputs, robdd.Budget(10**6, table=1))
    assert free.manager.nodes == bound.manager.nodes
    assert free.roots == bound.roots


@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5", "", "1e3", " 7", "\u0664"])
def test_bad_node_bound_is_refused(value, tmp_path, capsys):
    status, output = build("and2", tmp_path, "--max-nodes", value)
    error = capsys.readouterr().err
    print(f"--max-nodes {value!r}: status {status}, {error.strip()}")
    assert status == 2 and f"--max-nodes must be a whole number above 0, not {value!r}" in error
    assert list(tmp_path.iterdir()) == []


def test_least_node_bound_is_taken(tmp_path, capsys):
    status, output = build("and2", tmp_path, "--max-nodes", "1")
    error = capsys.readouterr().err
    print(f"--max-nodes 1: status {status}, {error.strip()}")
    assert status == 2 and "reached 2 nodes while building f, past --max-nodes 1" in error
    assert list(tmp_path.iterdir()) == []


def test_help_states_the_bound_and_the_module_rule(capsys):
    with pytest.raises(SystemExit):
        cli.main(["bdd", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    print(text)
    assert "--max-nodes N" in text and f"default: {cli.MAX_NODES:,}" in text
    assert "a name that begins with a digit gets a leading _" in text


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600)])
def test_written_files_follow_the_umask(mask, mode, tmp_path):
    old = os.umask(mask)
    try:
        status, generic = build("and2", tmp_path)
        mapped = tmp_path / "and2_cmos.v"
        assert cli.main(["map", "--style", "cmos", str(generic), "-o", str(mapped)]) == 0
    finally:
        os.umask(old)
    for path in (generic, generic.with_suffix(".txt"), mapped):
        print(f"umask {mask:03o}: {path.name} {path.stat().st_mode & 0o777:03o}")
        assert path.stat().st_mode & 0o777 == mode


def test_a_file_that_cant_be_written_leaves_the_earlier_files_as_they_were(tmp_path):
    # urmux bdd writes the netlist and then the report: a report whose folder can't be made must
    # leave the netlist of an earlier run in place, not delete it
    netlist, blocker = tmp_path / "f.v", tmp_path / "blocker"
    netlist.write_text("the earlier netlist\n")
    blocker.write_text("a file where a folder should be\n")
    with pytest.raises(eqn.EqnError, match="blocker"):
        cli.write_atomic([(netlist, "new netlist\n"), (blocker / "f.txt", "report\n")])
    assert netlist.read_text() == "the earlier netlist\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker", "f.v"]
    # and with both writable, both are replaced
    cli.write_atomic([(netlist, "new netlist\n"), (tmp_path / "f.txt", "report\n")])
    assert netlist.read_text() == "new netlist\n" and (tmp_path / "f.txt").read_text() == "report\n"


def test_map_into_a_folder_names_the_folder(tmp_path, capsys):
    status, generic = build("and2", tmp_path)
    folder = tmp_path / "folder"
    folder.mkdir()
    capsys.readouterr()
    status = cli.main(["map", "--style", "cmos", str(generic), "-o", str(folder)])
    error = capsys.readouterr().err
    print(f"map -o folder: status {status}, {error.strip()}")
    assert status == 2 and error.startswith(f"urmux map: {folder}: ")
    assert ".folder." not in error
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("arguments", [["-o", "{tmp}/net.txt"], ["-o", "{tmp}/net.v", "--report", "{tmp}/net.v"]])
def test_report_over_the_netlist_is_refused(arguments, tmp_path, capsys):
    arguments = [argument.format(tmp=tmp_path) for argument in arguments]
    status = cli.main(["bdd", str(CASES / "and2.eqn"), *arguments])
    error = capsys.readouterr().err
    print(f"{arguments}: status {status}, {error.strip()}")
    assert status == 2 and "the same file" in error
    assert list(tmp_path.iterdir()) == []


# shared diagrams, --collapse and --order sift

def full_order(equations, order, collapse):
    """The order with every read signal that it does not name first, unless collapsed."""
    if collapse:
        return list(order)
    read = set().union(*(eqn.variables(expression) for expression in equations.definitions.values()))
    return [name for name in equations.definitions if name in read and name not in order] + list(order)


def root_tables(equations, order, collapse):
    """Each root's (support in the order, truth table), the first variable the table's top bit.

    Without collapse every defined signal is a root over the signals it reads; with collapse every
    output is a root over all the inputs, evaluated through the definitions."""
    place = {name: i for i, name in enumerate(order)}
    tables = {}
    if collapse:
        pending, ranked = list(equations.definitions), []
        while pending:
            ready = [n for n in pending if all(u in ranked or u not in equations.definitions
                                               for u in eqn.variables(equations.definitions[n]))]
            ranked += ready
            pending = [n for n in pending if n not in ready]
        roots = [(name, list(order)) for name in equations.definitions if name in equations.outputs]
    else:
        roots = [(name, sorted(eqn.variables(expression), key=place.get))
                 for name, expression in equations.definitions.items()]
    for name, support in roots:
        table = 0
        for index in range(2 ** len(support)):
            values = {v: (index >> (len(support) - 1 - j)) & 1 for j, v in enumerate(support)}
            if collapse:
                for signal in ranked:
                    values[signal] = eqn.evaluate(equations.definitions[signal], values)
                bit = values[name]
            else:
                bit = eqn.evaluate(equations.definitions[name], values)
            table |= bit << index
        tables[name] = (support, table)
    return tables


def essential(support, table):
    """The function with every variable it does not depend on removed: (variables, table)."""
    support = list(support)
    j = 0
    while j < len(support):
        width = len(support)
        low = high = 0
        for index in range(2 ** (width - 1)):
            # put bit j of the full index back, the variables before it above it
            above, below = index >> (width - 1 - j), index & ((1 << (width - 1 - j)) - 1)
            zero = (above << (width - j)) | below
            one = zero | (1 << (width - 1 - j))
            low |= ((table >> zero) & 1) << index
            high |= ((table >> one) & 1) << index
        if low == high:
            support.pop(j)
            table = low
        else:
            j += 1
    return tuple(support), table


def subfunctions(support, table):
    """Every distinct function that fixing the first m variables of the support leaves, for every m,
    constants left out: the nodes of the function's ROBDD in that order."""
    found = set()
    k = len(support)
    for m in range(k + 1):
        width = 2 ** (k - m)
        for value in range(2 ** m):
            piece = (table >> (value * width)) & ((1 << width) - 1)
            key = essential(support[m:], piece)
            if key[0]:
                found.add(key)
    return found


def enumerated_counts(equations, order, collapse=False):
    """Nodes of the shared diagram and of each root alone, by brute force over truth tables."""
    tables = root_tables(equations, full_order(equations, order, collapse), collapse)
    alone = {name: subfunctions(*tables[name]) for name in tables}
    return len(set().union(*alone.values())), {name: len(nodes) for name, nodes in alone.items()}


def report_counts(report):
    """(shared, unshared, each signal alone) of a report."""
    alone = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(?:output|signal) (\S+): (\d+) nodes alone$",
                                                              report, re.M)}
    shared = int(re.search(r"^shared: (\d+) nodes$", report, re.M).group(1))
    unshared = int(re.search(r"^unshared: (\d+) nodes", report, re.M).group(1))
    assert int(re.search(r"^total: (\d+) nodes$", report, re.M).group(1)) == shared
    return shared, unshared, alone


CMP_GOOD = "a3,b3,a2,b2,a1,b1,a0,b0"
# case, options: shared and unshared count by hand, vectors. shared_xor: f = a (c ^ d) and g = b + (c ^ d)
# need a, b, c and the two d nodes, four each alone. sym7 collapsed: per level 1, 2, 3, 4, 5, 4, 2
# distinct counts of ones that still decide. sym7 with its signals as variables: four full adders of 8
# nodes and f over b0, b1, b2 in 5. cmp4 in the order of A then B: 3, 6, 12 and 24 nodes on a3 to a0,
# then 44, 20, 8 and 2 on b3 to b0 (gt, eq, lt over the rest of B, less [B < 1] = [B = 0] and
# [B > top] = [B = top]). cmp4 interleaved from the top bit: 9 nodes per bit and 5 on a0, b0 shared, 11,
# 12 and 11 alone. sift_passes in its own order: f in 1, 2, 2, 2 and 2 nodes on x0 to x4, and g in 4 of
# its own; in the order that sifting finds, x4 x1 x0 x3 x2, f in 5 nodes and g's x0 node over f's x3
# and x2 nodes.
HAND_SHARED = {
    ("shared_xor", ()): (5, 8, 16),
    ("sym7", ("--collapse",)): (21, 21, 128),
    ("sym7", ()): (37, None, 128),
    ("cmp4", ()): (119, None, 256),
    ("cmp4", ("--collapse",)): (119, None, 256),
    ("cmp4", ("--order", CMP_GOOD)): (32, 34, 256),
    ("sift_passes", ()): (13, 13, 32),
    ("sift_passes", ("--order", "x4,x1,x0,x3,x2")): (6, None, 32),
}
# every option set whose netlists are simulated: those above and the sifted ones
SIMULATED = {**{key: value[2] for key, value in HAND_SHARED.items()},
             **{(case, ("--order", "sift", *options)): HAND_SHARED[case, options][2]
                for case, options in HAND_SHARED if options[:1] != ("--order",)}}


@pytest.mark.parametrize("case, options", sorted(HAND_SHARED))
def test_shared_counts_by_hand_and_by_enumeration(case, options, tmp_path):
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    status, output = build(case, tmp_path, *options)
    assert status == 0
    shared, unshared, alone = report_counts(output.with_suffix(".txt").read_text())
    order = options[1].split(",") if options[:1] == ("--order",) else equations.inputs
    enumerated, enumerated_alone = enumerated_counts(equations, order, "--collapse" in options)
    print(f"{case} {' '.join(options)}: shared {shared}, unshared {unshared}; enumerated {enumerated}, "
          f"alone {enumerated_alone}")
    hand_shared, hand_unshared, _ = HAND_SHARED[case, options]
    assert shared == enumerated == hand_shared
    assert alone == enumerated_alone and unshared == sum(alone.values())
    assert hand_unshared is None or unshared == hand_unshared
    assert len(re.findall(rf"^  {netlist.GENERIC} u", output.read_text(), re.M)) == shared


# every case that the reader takes, but long_line.eqn, whose 3000 inputs no truth table holds
ENUMERATED = sorted(path.stem for path in CASES.glob("*.eqn")
                    if path.stem not in ("long_line", "empty_outorder", "nesting_3000", "nesting_501",
                                         "not_ascii_name", "not_utf8", "output_twice"))


@pytest.mark.parametrize("case", ENUMERATED)
def test_every_case_counts_as_its_enumeration(case, tmp_path):
    # the reader recurses once per level of parentheses, as under the command's own limit
    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(max(limit, cli.RECURSION_LIMIT))
    try:
        equations = eqn.read(eqn.decode((CASES / f"{case}.eqn").read_bytes(), case))
    finally:
        sys.setrecursionlimit(limit)
    for options in ((), ("--collapse",)):
        status, output = build(case, tmp_path, *options)
        assert status == 0
        shared, unshared, alone = report_counts(output.with_suffix(".txt").read_text())
        enumerated, enumerated_alone = enumerated_counts(equations, equations.inputs, bool(options))
        print(f"{case} {' '.join(options)}: shared {shared}, enumerated {enumerated}; unshared {unshared}")
        assert (shared, alone) == (enumerated, enumerated_alone)


def test_the_enumeration_gives_the_hand_counts_and_catches_another_function():
    for case, count in HAND_COUNTS.items():
        equations = eqn.read((CASES / f"{case}.eqn").read_text())
        assert enumerated_counts(equations, equations.inputs)[0] == count, case

    # the enumeration of a function that is not the file's must not give the file's count
    equations = eqn.read((CASES / "shared_xor.eqn").read_text())
    assert enumerated_counts(equations, equations.inputs)[0] == 5
    equations.definitions["g"] = eqn.read("INORDER = b c d;\nOUTORDER = g;\ng = b + (c ^ !d);\n").definitions["g"]
    assert enumerated_counts(equations, equations.inputs)[0] == 6
    equations.definitions["g"] = ("var", "b")
    assert enumerated_counts(equations, equations.inputs) == (5, {"f": 4, "g": 1})


def test_outputs_of_different_supports_share_a_node(tmp_path):
    status, output = build("shared_xor", tmp_path)
    report = output.with_suffix(".txt").read_text()
    print(report)
    assert "group 0: outputs f; order a c d; 4 nodes" in report
    assert "group 1: outputs g; order b c d; 4 nodes" in report
    assert report_counts(report)[:2] == (5, 8)
    # g's b node reads the c node that f's a node made
    text = output.read_text()
    assert re.search(r"\.A\((n0_\d+)\), \.B\(1'b1\), \.S\(b\)", text)


@pytest.mark.parametrize("case, options", sorted(SIMULATED))
def test_every_vector_of_the_shared_cases_on_every_built_style(case, options, tmp_path):
    simulate_every_style(case, tmp_path, SIMULATED[case, options], *options)


def test_collapse_writes_no_internal_signal(tmp_path):
    status, output = build("sym7", tmp_path, "--collapse")
    text = output.read_text()
    report = output.with_suffix(".txt").read_text()
    print(report)
    assert "collapsed into the inputs" in report
    assert "group 0: outputs f; order x1 x2 x3 x4 x5 x6 x7; 21 nodes" in report
    assert not re.search(r"^  wire (s1|c1|b0|k1|b2);", text, re.M)
    assert set(re.findall(r"\.S\((\w+)\)", text)) == {f"x{i}" for i in range(1, 8)}


@pytest.mark.parametrize("options, message", [
    (["--collapse", "--order", "s1,x1,x2,x3,x4,x5,x6,x7"], "the order names the signal s1, which --collapse expands"),
    (["--order", "sift:x1,x2,x3,x4,x5,x6"], "the order omits the input x7"),
    (["--order", "sift:x1,x2,x3,x4,x5,x6,x7,x1"], "the order names x1 twice"),
    (["--sift-passes", "2"], "--sift-passes needs --order sift"),
    (["--order", "x1,x2,x3,x4,x5,x6,x7", "--sift-passes", "2"], "--sift-passes needs --order sift"),
    (["--order", "sift", "--sift-passes", "0"], "--sift-passes must be a whole number above 0, not '0'"),
    (["--order", "sift", "--sift-passes", "-1"], "--sift-passes must be a whole number above 0, not '-1'"),
    (["--order", "sift", "--sift-passes", "two"], "--sift-passes must be a whole number above 0, not 'two'"),
    (["--order", "sift", "--sift-passes", ""], "--sift-passes must be a whole number above 0, not ''"),
    (["--order", "sifts"], "the order names sifts, which is neither"),
    (["--order", "sift;x1"], "the order names sift;x1, which is neither"),
])
def test_bad_collapse_and_sift_options_are_refused(options, message, tmp_path, capsys):
    status, output = build("sym7", tmp_path, *options)
    error = capsys.readouterr().err
    print(f"{options}: status {status}, {error.strip()}")
    assert status == 2 and message in error
    assert len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def sifted(case, tmp_path, *options):
    """Build a case with --order sift and the options; return the report, the order given and found with
    their counts, and the netlist."""
    status, output = build(case, tmp_path, *options)
    assert status == 0
    report = output.with_suffix(".txt").read_text()
    given = re.search(r"^order given: (.*); (\d+) nodes$", report, re.M)
    found = re.search(r"^order found: (.*); (\d+) nodes after (\d+) pass", report, re.M)
    return (report, given.group(1).split(), int(given.group(2)), found.group(1).split(), int(found.group(2)),
            int(found.group(3)), output)


# case, options: the count of the order given and the least count that sifting must reach
SIFT_CASES = {
    ("cmp4", ()): (119, 32), ("cmp4", ("--collapse",)): (119, 32), ("sym7", ("--collapse",)): (21, 21),
    ("sym7", ()): (37, 36), ("shared_xor", ()): (5, 5), ("f3_blocked", ()): (14, 6), ("adder4", ()): (32, 32),
    ("sift_passes", ()): (13, 6), ("9sym", ()): (53, 53),
}


@pytest.mark.parametrize("case, options", sorted(SIFT_CASES))
def test_sifting_is_never_worse_and_its_order_counts_afresh(case, options, tmp_path):
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    collapse = "--collapse" in options
    report, given, given_nodes, found, found_nodes, passes, output = sifted(case, tmp_path / "sift", "--order", "sift",
                                                                            *options)
    print(report)
    start, least = SIFT_CASES[case, options]
    assert given_nodes == start == enumerated_counts(equations, equations.inputs, collapse)[0]
    assert found_nodes <= given_nodes and found_nodes <= least
    assert sorted(found) == sorted(given) and f"order: {' '.join(found)}\n" in report

    # count the order found again, by the tool and by enumeration
    status, fresh = build(case, tmp_path / "fresh", "--order", ",".join(found), *options)
    assert status == 0
    assert report_counts(fresh.with_suffix(".txt").read_text())[0] == found_nodes
    assert enumerated_counts(equations, found, collapse)[0] == found_nodes
    assert report_counts(report)[0] == found_nodes

    # the same input and bound give the same order and netlist
    again = sifted(case, tmp_path / "again", "--order", "sift", *options)
    assert again[0] == report and again[-1].read_text() == output.read_text()


def test_sifting_from_a_given_order(tmp_path):
    report, given, given_nodes, found, found_nodes, _, _ = sifted("cmp4", tmp_path, "--order", "sift:" + CMP_GOOD)
    print(report)
    assert "order by sifting from --order" in report
    assert given == CMP_GOOD.split(",") and given_nodes == found_nodes == 32


def test_the_sifted_order_of_sift_passes_is_the_least_of_all():
    # every one of the 120 orders of sift_passes, counted by enumeration
    equations = eqn.read((CASES / "sift_passes.eqn").read_text())
    counts = {order: enumerated_counts(equations, list(order))[0] for order in itertools.permutations(equations.inputs)}
    best = min(counts.values())
    print(f"sift_passes: {len(counts)} orders, {best} to {max(counts.values())} nodes")
    assert best == 6 and counts[("x4", "x1", "x0", "x3", "x2")] == 6 and counts[tuple(equations.inputs)] == 13


# --sift-passes N on sift_passes.eqn: nodes found, passes run, and how sifting stopped
PASSES = {1: (7, 1, "stopped by the bound"), 2: (6, 2, "stopped by the bound"),
          3: (6, 3, "the last of which gained nothing"), 4: (6, 3, "the last of which gained nothing")}


@pytest.mark.parametrize("bound", sorted(PASSES))
def test_pass_bound_just_at_and_past_each_pass(bound, tmp_path):
    report, *_, found_nodes, passes, _ = sifted("sift_passes", tmp_path, "--order", "sift", "--sift-passes", str(bound))
    print(report.splitlines()[2])
    nodes, runs, stop = PASSES[bound]
    assert (found_nodes, passes) == (nodes, runs)
    assert report.splitlines()[2].endswith(f"pass{'es' if runs > 1 else ''}, {stop}")
    assert f"at most {bound} pass{'es' if bound > 1 else ''}" in report.splitlines()[0]


def test_the_default_pass_bound_is_stated(tmp_path, capsys):
    report, *_ = sifted("cmp4", tmp_path, "--order", "sift")
    assert f"at most {cli.sift.PASSES} passes" in report
    with pytest.raises(SystemExit):
        cli.main(["bdd", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    print(text)
    assert f"--sift-passes N" in text and f"(default: {cli.sift.PASSES})" in text and "--collapse" in text


def test_sifting_unequal_variables_in_both_orders():
    # a variable of many nodes and one of few, given in both orders: sifting ends in the same count
    for order in (["a1", "a2", "a3", "b1", "b2", "b3"], ["b3", "b2", "b1", "a3", "a2", "a1"]):
        equations = eqn.read((CASES / "f3_blocked.eqn").read_text())
        diagram, found = cli.diagram_of(equations, order, passes=4)
        print(f"{order}: {found.start_nodes} -> {found.nodes} nodes, {found.order}")
        assert found.start_nodes == 14 and found.nodes == 6 == diagram.size()


@pytest.mark.parametrize("case, options", [("cmp4", ("--order", "sift")), ("cmp4", ("--order", "sift", "--collapse"))])
def test_node_bound_with_sifting_just_at_and_past_the_count(case, options, tmp_path, capsys):
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    budget = robdd.Budget(10**9)
    cli.diagram_of(equations, equations.inputs, budget, "--collapse" in options, cli.sift.PASSES)
    made = budget.made
    print(f"{case} {' '.join(options)}: the managers and sifting make {made} nodes")
    output = tmp_path / "out" / "net.v"
    status = cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(output), "--max-nodes", str(made - 1), *options])
    error = capsys.readouterr().err
    assert status == 2 and f"reached {made} nodes" in error and not (tmp_path / "out").exists()
    assert cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(output), "--max-nodes", str(made), *options]) == 0

    # a bound just past the first diagram stops inside the sifting, and says so
    first = robdd.Budget(10**9)
    robdd.build(equations, equations.inputs, first, "--collapse" in options)
    status = cli.main(["bdd", str(CASES / f"{case}.eqn"), "-o", str(output), "--max-nodes", str(first.made + 1),
                       *options])
    error = capsys.readouterr().err
    print(f"--max-nodes {first.made + 1}: {error.strip()}")
    assert status == 2 and f"reached {first.made + 2} nodes while building the levels that sifting swaps" in error


# Verilog input through Yosys and ABC, and buses

# case: file, top, input vectors, and the port declarations of every netlist
VERILOG = {
    "adder3": ("adder3.v", "adder3", 128,
               ["input [2:0] a;", "input [2:0] b;", "input cin;", "output [2:0] sum;", "output cout;"]),
    "mux4": ("mux4.sv", "mux4", 64, ["input [3:0] d;", "input [1:0] s;", "output y;"]),
    "bus_ranges": ("bus_ranges.v", "bus_ranges", 64,
                   ["input [0:1] p;", "input [4:2] q;", "input unused;", "output [0:2] r;", "output [3:1] t;"]),
}


def build_verilog(case, tmp_path, *extra):
    file, top, _, _ = VERILOG[case]
    output = tmp_path / f"{case}_bdd.v"
    status = cli.main(["bdd", str(CASES / file), "--top", top, "-o", str(output), "--module", f"{top}_bdd", *extra])
    return status, output


def verilog_netlists(case, tmp_path, *extra):
    """The generic netlist of a Verilog case and its mappings onto every built style, plain and driven."""
    status, generic = build_verilog(case, tmp_path, *extra)
    assert status == 0
    netlists = [("generic", generic, None)]
    for style in BUILT_STYLES:
        mapped = tmp_path / f"{case}_{style}.v"
        assert cli.main(["map", "--style", style, str(generic), "-o", str(mapped)]) == 0
        netlists.append((style, mapped, style))
    for style in STRONG_STYLES:
        mapped = tmp_path / f"{case}_{style}_driven.v"
        assert cli.main(["map", "--simplify", "--strong-roots", "--buffer-selects", "1", "--style", style,
                         str(generic), "-o", str(mapped)]) == 0
        netlists.append((f"{style} driven", mapped, style))
    return generic, netlists


@pytest.mark.parametrize("order", [(), ("--order", "sift")])
@pytest.mark.parametrize("case", sorted(VERILOG))
def test_verilog_netlists_match_their_source_on_every_vector(case, order, tmp_path):
    file, top, vectors, declarations = VERILOG[case]
    generic, netlists = verilog_netlists(case, tmp_path, *order)
    equations = eqn.read((tmp_path / f"{case}_bdd.synth/abc.eqn").read_text())
    for label, path, style in netlists:
        text = path.read_text()
        for line in declarations:
            assert f"\n  {line}\n" in text, (label, line)
        work = tmp_path / label.replace(" ", "_")
        checked, wrong = simulate.run_source(CASES / file, top, path, work / "source", style=style)
        print(f"{case} {' '.join(order)} {label}: {checked} vectors against {file}, {wrong} mismatches")
        assert (checked, wrong) == (vectors, 0)
        checked, wrong = simulate.run(equations, path, work / "equations", style=style)
        assert (checked, wrong) == (vectors, 0)


# nodes of the Verilog cases in ABC's input order, and sifted. mux4 with the selects last: 1, 2, 4, 8,
# then 12 functions of the selects that read s[0] and 2 of s[1]; sifted, s[0], the two s[1] nodes and
# the four data inputs. bus_ranges: r[1] = p[1] + q[2] in 2, r[0] = p[0] q[4] in 2, t[1] = p[0] and
# t[2] = !q[2] in 1 each, t[3] = q[3] ^ p[1] in 3, and r[2] = 1 in none; sifted, q[4] before p[0] and
# q[2] before p[1], so that r[0] and t[1] share the node p[0], and r[1] and t[3] the node p[1].
VERILOG_COUNTS = {"mux4": (29, 7), "adder3": (64, 33), "bus_ranges": (9, 7)}


@pytest.mark.parametrize("case", sorted(VERILOG_COUNTS))
def test_verilog_counts_and_report(case, tmp_path):
    file, top, _, _ = VERILOG[case]
    status, output = build_verilog(case, tmp_path, "--order", "sift")
    assert status == 0
    report = output.with_suffix(".txt").read_text()
    print(report)
    given = int(re.search(r"^order given: .*; (\d+) nodes$", report, re.M).group(1))
    found = int(re.search(r"^order found: .*; (\d+) nodes", report, re.M).group(1))
    assert (given, found) == VERILOG_COUNTS[case]
    equations = eqn.read((tmp_path / f"{case}_bdd.synth/abc.eqn").read_text())
    assert enumerated_counts(equations, equations.inputs)[0] == given
    order = re.search(r"^order found: (.*);", report, re.M).group(1).split()
    assert enumerated_counts(equations, order)[0] == found

    # the tools, their versions, the commands and the logs
    lines = report.splitlines()
    assert re.fullmatch(rf"Verilog {re.escape(file)}, top {top}, through Yosys \S+ .* and ABC \S+.*", lines[0])
    reader = "read_slang" if file.endswith(".sv") else "read_verilog"
    assert lines[1].startswith(f"ran yosys -s synth.ys: {reader} {CASES / file}")
    assert f"synth -flatten -top {top}" in lines[1]
    assert lines[2] == "ran yosys-abc -f abc.script: read_blif synth.blif; strash; collapse; write_eqn abc.eqn"
    assert lines[3] == f"logs: {case}_bdd.synth/yosys.log, {case}_bdd.synth/abc.log"
    for log in ("yosys.log", "abc.log"):
        assert (tmp_path / f"{case}_bdd.synth" / log).stat().st_size > 0


def test_a_reversed_bus_is_caught(tmp_path):
    # the source declares p as [0:1]; the same bits declared [1:0] swap p[0] and p[1]
    _, netlists = verilog_netlists("bus_ranges", tmp_path)
    generic = netlists[0][1]
    generic.write_text(generic.read_text().replace("  input [0:1] p;", "  input [1:0] p;"))
    checked, wrong = simulate.run_source(CASES / "bus_ranges.v", "bus_ranges", generic, tmp_path / "reversed")
    print(f"bus_ranges with p reversed: {checked} vectors, {wrong} mismatches")
    assert checked == 64 and wrong > 0


def test_a_swapped_mux_is_caught_against_the_source(tmp_path):
    status, generic = build_verilog("mux4", tmp_path)
    text = generic.read_text()
    first = re.search(r"\.A\((\S+?)\), \.B\((\S+?)\)", text)
    generic.write_text(text[:first.start()] + f".A({first.group(2)}), .B({first.group(1)})" + text[first.end():])
    checked, wrong = simulate.run_source(CASES / "mux4.sv", "mux4", generic, tmp_path / "swapped")
    print(f"mux4 with a swapped MUX2: {checked} vectors, {wrong} mismatches")
    assert checked == 64 and wrong > 0


@pytest.mark.parametrize("file, top, message", [
    ("flipflop.v", "flipflop", r"flipflop\.v: the design holds a flip-flop, \S+ \(\$_DFF_P_, flipflop\.v:\S+\), "
                               r"driving q; urmux bdd takes combinational logic only"),
    ("latch.v", "latch", r"latch\.v: the design holds a latch, \S+ \(\$_DLATCH_P_, latch\.v:\S+\), driving q"),
    ("tristate.v", "tristate", r"tristate\.v: the design holds a tri-state, \S+ \(\$_TBUF_, tristate\.v:\S+\), "
                               r"driving y"),
    ("loop.v", "loop", r"loop\.v: the cells \S+ \(\$_OR_\), \S+ \(\$_AND_\) form a combinational loop through p, q"),
    ("garbled.v", "garbled", r"garbled\.v: yosys failed: garbled\.v:5: ERROR: syntax error"),
    ("garbled.sv", "garbled_sv", r"garbled\.sv: yosys failed: garbled\.sv:6:\d+: error: expected expression"),
    ("undefined.v", "undefined", r"undefined\.v: the output z is an undefined value \(x\)"),
    ("inout.v", "inout_port", r"inout\.v: the port a is inout, a tri-state; urmux bdd takes combinational logic"),
    ("adder3.v", "adder4", r"adder3\.v: yosys failed: ERROR: Module `adder4' not found"),
    ("adder3.v", "adder 3", r"--top 'adder 3' is no plain Verilog module name"),
    ("adder4.eqn", "adder4", r"adder4\.eqn: --top takes Verilog \(\.v\) or SystemVerilog \(\.sv\), not \.eqn"),
    ("absent.v", "absent", r"absent\.v: no such file"),
])
def test_verilog_that_is_not_combinational_or_not_read_is_refused(file, top, message, tmp_path, capsys):
    output = tmp_path / "out" / "net.v"
    status = cli.main(["bdd", str(CASES / file), "--top", top, "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{file} --top {top}: status {status}, {error.strip()}")
    assert status == 2 and re.search(message, error)
    assert len(error.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_verilog_without_top_is_refused(tmp_path, capsys):
    status = cli.main(["bdd", str(CASES / "adder3.v"), "-o", str(tmp_path / "net.v")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2 and "adder3.v: Verilog input needs --top NAME" in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("present, missing", [((), "yosys"), (("yosys",), "yosys-abc"), (("yosys-abc",), "yosys")])
def test_a_missing_tool_is_a_message(present, missing, tmp_path, capsys, monkeypatch):
    # a PATH that holds only the tools present
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in present:
        (tools / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools))
    output = tmp_path / "out" / "net.v"
    status = cli.main(["bdd", str(CASES / "adder3.v"), "--top", "adder3", "-o", str(output)])
    error = capsys.readouterr().err
    print(f"PATH with {present}: status {status}, {error.strip()}")
    assert status == 2
    assert f"{missing} is not on PATH; Verilog input needs Yosys and yosys-abc" in error
    assert not (tmp_path / "out").exists()


def test_equations_that_name_bits_get_buses(tmp_path):
    equations = eqn.read((CASES / "buses.eqn").read_text())
    status, generic = build("buses", tmp_path)
    assert status == 0
    netlists = [("generic", generic, None)]
    for style in BUILT_STYLES:
        mapped = tmp_path / f"buses_{style}.v"
        simplify = ["--simplify"] if style in SINGLE_RAIL_STYLES else []
        assert cli.main(["map", *simplify, "--style", style, str(generic), "-o", str(mapped)]) == 0
        netlists.append((style, mapped, style))
    for label, path, style in netlists:
        text = path.read_text()
        print(f"{label}: {re.search(r'^module .*$', text, re.M).group(0)}")
        # the dual-rail netlist has the complement bus y_n beside y
        dual = style not in (None, *SINGLE_RAIL_STYLES)
        assert ("module buses (a, \\x[1] , y, y_n);" if dual else "module buses (a, \\x[1] , y);") in text
        lines = ["  input [2:0] a;", "  input \\x[1] ;", "  output [1:0] y;", "  wire \\t[0] ;"]
        for line in lines + (["  output [1:0] y_n;"] if dual else []):
            assert f"\n{line}\n" in text, (label, line)
        checked, wrong = simulate.run(equations, path, tmp_path / label, style=style)
        print(f"buses {label}: {checked} vectors, {wrong} mismatches")
        assert (checked, wrong) == (16, 0)


@pytest.mark.parametrize("names, found", [
    (("a[0] a[1] a[2]", "y"), {"a": ("input", 2, 0)}),
    (("a[1] a[2]", "y"), {}),
    (("a[0] a[2]", "y"), {}),
    (("a[0]", "a[1]"), {}),
    (("a[0] a", "y"), {}),
    (("wire[0] wire[1]", "y"), {}),
    (("x", "y[1] y[0]"), {"y": ("output", 1, 0)}),
    (("a[00] a[1]", "y"), {}),
])
def test_a_bus_needs_every_bit_and_one_direction(names, found):
    inputs, outputs = names
    text = f"INORDER = {inputs};\nOUTORDER = {outputs};\n" + "".join(
        f"{name} = {inputs.split()[0]};\n" for name in outputs.split())
    equations = eqn.read(text)
    print(f"{names}: {netlist.buses(equations)}")
    assert netlist.buses(equations) == found


def test_a_block_part_with_buses_keeps_its_function(tmp_path):
    description = tmp_path / "buses_block.toml"
    description.write_text('name = "buses_block"\n\n[[part]]\nname = "part_cmos"\n'
                           f'equations = "{CASES / "buses.eqn"}"\nstyle = "cmos"\n\n[[part]]\nname = "part_cpl"\n'
                           f'equations = "{CASES / "buses.eqn"}"\nstyle = "cpl"\n')
    loaded = block.load(description, root=pathlib.Path("/"))
    files = block.write_netlists(loaded, tmp_path / "netlists")
    combined = tmp_path / "combined.v"
    combined.write_text("\n".join(path.read_text() for path in files))
    top = (tmp_path / "netlists/buses_block.v").read_text()
    print(top)
    assert r".a({\part_cmos_a[2] , \part_cmos_a[1] , \part_cmos_a[0] })" in top
    # the complement bus of the dual-rail part is joined in the order of its bus
    assert r".y({\part_cpl_y[1] , \part_cpl_y[0] }), .y_n({\part_cpl_y_n[1] , \part_cpl_y_n[0] })" in top
    results = block.simulate_parts(loaded, combined, tmp_path / "sim")
    assert results == [("part_cmos", 16, 0), ("part_cpl", 16, 0)]


# dual-rail netlists

CPL_CASES = ROOT / "tests/cases/cpl"


def cells_of(text):
    """(cell, instance, {pin: net}) of every instance of a mapped module."""
    return [(cell, name, dict(re.findall(r"\.(\w+)\(([^)]*?) ?\)", pins)))
            for cell, name, pins in re.findall(r"^  (\w+) (\S+) \((.*)\);$", text, re.M)]


# case: nodes, inverters and transistors of the dual-rail mapping; every case uses both terminals
CPL_COUNTS = {"and2": (2, 2, 28), "f3_interleaved": (6, 6, 76), "adder4": (32, 9, 342)}


@pytest.mark.parametrize("case", sorted(CPL_COUNTS))
def test_every_rail_pair_is_a_net_and_its_complement(case, tmp_path, capsys):
    status, generic = build(case, tmp_path)
    mapped = tmp_path / f"{case}_cpl.v"
    capsys.readouterr()
    assert cli.main(["map", "--style", "cpl", str(generic), "-o", str(mapped)]) == 0
    summary = capsys.readouterr().out.splitlines()[0]
    print(summary)
    nodes, inverters, transistors = CPL_COUNTS[case]
    # 10 devices a cell, 2 an inverter and 2 a tie cell
    assert transistors == 10 * nodes + 2 * inverters + 2 * 2
    assert summary == (f"cpl: {nodes} nodes; {nodes + inverters + 2} cells ({nodes} x urmux_mux2cpl_1, "
                       f"{inverters} x urmux_inv_1, 2 tie cells); {transistors} transistors")
    text = mapped.read_text()
    found = cells_of(text)
    complement = {"tie_lo": "tie_hi", "tie_hi": "tie_lo"}
    complement.update({pins["Y"]: pins["Y_N"] for cell, _, pins in found if cell == "urmux_mux2cpl_1"})
    complement.update({pins["A"]: pins["Y"] for cell, _, pins in found if cell == "urmux_inv_1"})
    # a read signal selects with the complement rail of its own node
    assigned = dict(re.findall(r"^  assign (\S+) = (\S+);$", text, re.M))
    read = {name: complement[net] for name, net in assigned.items() if not name.endswith("_n")}
    for cell, name, pins in found:
        if cell != "urmux_mux2cpl_1":
            continue
        for pin in ("A", "B"):
            assert pins[f"{pin}_N"] == complement[pins[pin]], (name, pin)
        assert pins["S_N"] == read.get(pins["S"], complement.get(pins["S"])), name
    equations = eqn.read((CASES / f"{case}.eqn").read_text())
    inverted = sorted(pins["A"] for cell, _, pins in found if cell == "urmux_inv_1")
    assert inverted == sorted(equations.inputs)
    for output in equations.outputs:
        assert f"  assign {output}_n = {complement[assigned[output]]};" in text


def test_the_carries_take_their_complement_from_their_node(tmp_path):
    status, generic = build("adder4", tmp_path)
    text = netlist.map_style(generic.read_text(), "cpl").text
    for carry, node in (("c1", "n0_7"), ("c2", "n1_7"), ("c3", "n2_7")):
        assert f"  assign {carry} = {node};" in text
        selects = re.findall(rf"\.S\({carry}\), \.S_N\((\S+?)\)", text)
        print(f"{carry}: S_N {selects}")
        assert selects and set(selects) == {f"{node}_n"}
        assert not re.search(rf"urmux_inv_1 \S+ \(\.A\({carry}\)", text)


@pytest.mark.parametrize("options, message", [
    ((), None),
    (("--buffer-selects", "0"), None),
    (("--buffer-selects", "1"), "the dual-rail style cpl takes no --buffer-selects"),
    (("--simplify",), "the dual-rail style cpl takes no --simplify"),
    (("--strong-roots",), "the dual-rail style cpl takes no --strong-roots"),
    (("--mux4",), "the dual-rail style cpl takes no --mux4"),
    (("--testable",), None),
])
def test_dual_rail_options_just_past_each(options, message, tmp_path, capsys):
    status, generic = build("and2", tmp_path, *[option for option in options if option == "--testable"])
    output = tmp_path / "mapped.v"
    capsys.readouterr()
    status = cli.main(["map", "--style", "cpl", *[option for option in options if option != "--testable"],
                       str(generic), "-o", str(output)])
    error = capsys.readouterr().err
    print(f"{options}: status {status}, {error.strip()}")
    if message is None:
        assert status == 0 and output.exists()
    else:
        assert status == 2 and message in error and not output.exists()
        assert len(error.strip().splitlines()) == 1


def mapped_cpl(case, tmp_path, cases=CASES):
    generic = tmp_path / f"{case}.v"
    assert cli.main(["bdd", str(cases / f"{case}.eqn"), "-o", str(generic)]) == 0
    mapped = tmp_path / f"{case}_cpl.v"
    assert cli.main(["map", "--style", "cpl", str(generic), "-o", str(mapped)]) == 0
    return mapped


def test_a_rail_of_the_wrong_polarity_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    equations = eqn.read((CASES / "f3_interleaved.eqn").read_text())
    copy = tmp_path / "wrong.v"
    shutil.copy(mapped_cpl("f3_interleaved", tmp_path), copy)
    patch = CPL_CASES / "root_true_rail_inverted.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    subprocess.run(["patch", "-s", "--no-backup-if-mismatch", str(copy), str(patch)], check=True)
    assert ".A(n0_3_n), .A_N(n0_3_n)" in copy.read_text()
    # the true output alone is right, so only the check of both rails finds the bug
    true_only = simulate.run(equations, copy, tmp_path / "true_rail", style="cmos")
    both = simulate.run(equations, copy, tmp_path / "both_rails", style="cpl")
    print(f"root true rail inverted: {true_only} on the true output alone, {both} on both rails")
    assert true_only == (64, 0)
    assert both[0] == 64 and both[1] > 0


@pytest.mark.parametrize("label, old, new", [
    ("unconnected", "  assign F_n = n0_5_n;\n", ""),
    ("tied low", "  assign F_n = n0_5_n;", "  assign F_n = tie_lo;"),
    ("tied high", "  assign F_n = n0_5_n;", "  assign F_n = tie_hi;"),
    ("true output", "  assign F_n = n0_5_n;", "  assign F_n = n0_5;"),
])
def test_a_complement_output_left_open_or_tied_fails(label, old, new, tmp_path):
    equations = eqn.read((CASES / "f3_interleaved.eqn").read_text())
    path = mapped_cpl("f3_interleaved", tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    checked, wrong = simulate.run(equations, path, tmp_path / "sim", style="cpl")
    print(f"F_n {label}: {checked} vectors, {wrong} mismatches")
    assert checked == 64 and wrong > 0


@pytest.mark.parametrize("old, new, message", [
    ("(a1, b1, a2, b2, a3, b3, F, F_n);", "(a1, b1, a2, b2, a3, b3, F);", "the output F has no complement port"),
    ("(a1, b1, a2, b2, a3, b3, F, F_n);", "(a1, b1, a2, b2, a3, b3, F_n, F);", "the output F_n is followed by F"),
])
def test_a_complement_port_missing_or_out_of_place_fails(old, new, message, tmp_path):
    equations = eqn.read((CASES / "f3_interleaved.eqn").read_text())
    path = mapped_cpl("f3_interleaved", tmp_path)
    text = path.read_text().replace(old, new)
    if "F_n" not in new:
        text = text.replace("  output F_n;\n", "").replace("  assign F_n = n0_5_n;\n", "")
    else:
        text = text.replace("  output F;\n  output F_n;\n", "  output F_n;\n  output F;\n")
    path.write_text(text)
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.run(equations, path, tmp_path / "sim", style="cpl")


def test_complements_named_like_signals_move_aside(tmp_path, capsys):
    equations = eqn.read((CPL_CASES / "clash_complements.eqn").read_text())
    path = mapped_cpl("clash_complements", tmp_path, CPL_CASES)
    text = path.read_text()
    print(text.splitlines()[1])
    assert "module clash_complements (a, b, y_n, F, F_n_, F_n, F_n_n, y, y_n_);" in text
    assert "\n  output [1:0] y_n_;\n" in text and "urmux_inv_1 y_n_n_cell (.A(y_n), .Y(y_n_n));" in text
    assert netlist.complement_outputs(equations, "clash_complements") == {
        "F": "F_n_", "F_n": "F_n_n", "y[0]": "y_n_[0]", "y[1]": "y_n_[1]"}
    assert declared_twice(text) == []
    assert simulate.run(equations, path, tmp_path / "sim", style="cpl") == (8, 0)


def test_faults_of_a_dual_rail_netlist_by_hand(tmp_path, capsys):
    # and2 in cpl: stems x0, x1, their complements, the two ties and both rails of the two nodes
    # (10); pins A of the two inverters and the six of each MUX2 (14). Undetected: each tie stuck at
    # its own value, and each pin that a tie drives stuck at the tie's value (u0_0: A, A_N, B,
    # B_N; u0_1: A, A_N), 8 of 48
    path = mapped_cpl("and2", tmp_path)
    capsys.readouterr()
    assert cli.main(["faults", str(path)]) == 0
    report = capsys.readouterr().out
    print(report)
    assert "faults: 48 (10 stems and 14 input pins, each stuck at 0 and at 1)" in report
    assert "detected: 40 of 48 (83.3%)" in report
    assert sorted(report.split("undetected: 8\n")[1].splitlines()) == sorted([
        "  net tie_hi stuck-at-1", "  net tie_lo stuck-at-0",
        "  pin u0_0.A_N (tie_hi) stuck-at-1", "  pin u0_0.B_N (tie_lo) stuck-at-0",
        "  pin u0_0.A (tie_lo) stuck-at-0", "  pin u0_0.B (tie_hi) stuck-at-1",
        "  pin u0_1.A_N (tie_hi) stuck-at-1", "  pin u0_1.A (tie_lo) stuck-at-0"])
