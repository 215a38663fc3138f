"""The urmux command: bdd, map, faults and cell"""

import argparse
import os
import pathlib
import re
import shutil
import sys
import tempfile

from urmux.bdd import eqn, faults, netlist, robdd, sift, synthesis


# The reader and the BDD builder recurse once per nesting level and per variable.
RECURSION_LIMIT = 20000
MAX_NODES = 8_000_000
SIFT = "sift"
MODULE_RULE = ("every character other than an ASCII letter, digit or _ becomes _, a name that begins with a "
               "digit gets a leading _, and a reserved word or a cell name gets a trailing _")


def umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_atomic(files):
    """Write every (path, text) pair or none of them, with the modes that the umask gives. Every
    text goes to a temporary file beside its path first, and only then do the temporary files
    replace the paths, so a file that can't be written leaves every earlier file as it was."""
    temporaries = []
    # mkstemp makes its file 0600, and the mode would survive the rename
    mode = 0o666 & ~umask()
    given = None
    try:
        for given, text in files:
            path = pathlib.Path(given)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            temporaries.append((pathlib.Path(temporary), path))
            os.fchmod(handle, mode)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
        for temporary, path in temporaries:
            given = path
            os.replace(temporary, path)
    except OSError as error:
        for temporary, _ in temporaries:
            temporary.unlink(missing_ok=True)
        raise eqn.EqnError(f"{given}: {error.strerror}") from None


def node_bound(text):
    """The value of --max-nodes, a whole number above 0."""
    if text is None:
        return MAX_NODES
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise eqn.EqnError(f"--max-nodes must be a whole number above 0, not {text!r}")
    return int(text)


def read_source(path):
    source = pathlib.Path(path)
    try:
        data = source.read_bytes()
    except OSError as error:
        raise eqn.EqnError(f"{source}: {error.strerror}") from None
    return source, eqn.decode(data, source)


def pass_bound(text):
    """The value of --sift-passes, a whole number above 0."""
    if text is None:
        return sift.PASSES
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise eqn.EqnError(f"--sift-passes must be a whole number above 0, not {text!r}")
    return int(text)


def sifts(text):
    return text is not None and (text == SIFT or text.startswith(SIFT + ":"))


def order_of(text, equations):
    """(start order, where it came from, whether to sift) from the value of --order."""
    sifting = sifts(text)
    if sifting:
        text = text[len(SIFT) + 1:] or None
    if text is None:
        return list(equations.inputs), "INORDER", sifting
    return [name for name in text.replace(",", " ").split() if name], "--order", sifting


def diagram_of(equations, order, budget=None, collapse=False, passes=None):
    """The shared diagram in the order, or with passes in the order that sifting finds from it, and
    the result of sifting or None."""
    diagram = robdd.build(equations, order, budget, collapse)
    if passes is None:
        return diagram, None
    if budget is not None:
        budget.building = "the levels that sifting swaps"
    found = sift.sift(diagram.manager, list(diagram.roots.values()), passes, budget)
    del diagram

    # rebuild in the order found, and hold its count against the sifted one
    diagram = robdd.build(equations, found.order, budget, collapse)
    if diagram.size() != found.nodes:
        raise RuntimeError(f"sifting counted {found.nodes} nodes, the diagram in its order {diagram.size()}")
    return diagram, found


def test_input_of(args, equations):
    """The test input of a testable netlist, checked against the equations, or None."""
    if not args.testable:
        return None
    name = netlist.TEST_INPUT if args.test_input is None else args.test_input
    netlist.check_test_input(equations, name)
    return name


def bdd(args):
    node_bound(args.max_nodes)
    pass_bound(args.sift_passes)
    if args.sift_passes is not None and not sifts(args.order):
        raise eqn.EqnError("--sift-passes needs --order sift")
    if args.test_input is not None and not args.testable:
        raise eqn.EqnError("--test-input needs --testable")
    if args.module is not None:
        netlist.check_module(args.module)
    output = pathlib.Path(args.output)
    report_path = pathlib.Path(args.report) if args.report else output.with_suffix(".txt")
    if report_path.resolve() == output.resolve():
        raise eqn.EqnError(f"{output}: the report and the netlist would be the same file")
    source = pathlib.Path(args.equations)
    work = synthesized = None
    try:
        if args.top is not None or source.suffix in synthesis.SUFFIXES:
            if args.top is None:
                raise eqn.EqnError(f"{source}: Verilog input needs --top NAME")
            work = pathlib.Path(tempfile.mkdtemp(prefix="urmux-bdd-"))
            synthesized = synthesis.synthesize(source, args.top, work)
            equations = synthesized.equations
        else:
            source, text = read_source(args.equations)
            equations = eqn.read(text, str(source))
        return write_bdd(args, source, equations, output, report_path, work, synthesized)
    finally:
        if work is not None:
            shutil.rmtree(work, ignore_errors=True)


def write_bdd(args, source, equations, output, report_path, work, synthesized):
    budget = robdd.Budget(node_bound(args.max_nodes))
    order, order_from, sifting = order_of(args.order, equations)
    passes = pass_bound(args.sift_passes)
    robdd.check_order(equations, order, args.collapse)
    try:
        diagram, found = diagram_of(equations, order, budget, args.collapse, passes if sifting else None)
    except robdd.NodeLimit as error:
        raise eqn.EqnError(f"{source}: {error}") from None
    module = args.module or netlist.module_name(source.stem)
    test_input = test_input_of(args, equations)
    verilog, testable = netlist.generic(equations, diagram, module, test_input)
    summary = netlist.report(equations, diagram, source.name, order_from, found, passes)
    flags = ""
    if testable is not None:
        summary += testable.report()
        flags = " --testable" + (f" --test-input {test_input}" if args.test_input is not None else "")
    if synthesized:
        logs = report_path.parent / f"{report_path.stem}.synth"
        summary = synthesis.report(source, args.top, synthesized, logs.name) + summary
    write_atomic([(output, f"{netlist.HEADER}{flags} from {source.name}; do not edit.\n" + verilog),
                  (report_path, summary)])
    if synthesized:
        # keep every tool's log beside the report
        try:
            shutil.rmtree(logs, ignore_errors=True)
            shutil.copytree(work, logs)
        except OSError as error:
            raise eqn.EqnError(f"{logs}: {error.strerror}") from None
    print(summary, end="")
    return 0


def map_command(args):
    source, text = read_source(args.netlist)
    options = dict(simplify=args.simplify, strong_roots=args.strong_roots, buffer_selects=args.buffer_selects)
    mapping = netlist.map_style(text, args.style, source, mux4=args.mux4, **options)
    flags = " --simplify" if args.simplify else ""
    flags += " --strong-roots" if args.strong_roots else ""
    flags += f" --buffer-selects {args.buffer_selects}" if args.buffer_selects else ""
    flags += " --mux4" if args.mux4 else ""
    header = f"// Generated by urmux map --style {args.style}{flags} from {source.name}; do not edit.\n"
    write_atomic([(args.output, header + mapping.text)])
    print(mapping.summary(args.style))
    if args.mux4:
        # the same mapping with MUX2 cells only, for the counts beside it
        print(f"MUX2 only, {netlist.map_style(text, args.style, source, **options).summary(args.style)}")
    print(f"relative ordering of the reference: {netlist.PAPER_ORDERING}")
    return 0


def faults_command(args):
    source, text = read_source(args.netlist)
    circuit = faults.read(text, source)
    print(f"simulating {len(faults.fault_list(circuit))} faults of {source.name}", file=sys.stderr)
    result = faults.simulate(circuit)
    print(faults.report(result, source.name), end="")
    return 0


def cell_command(args):
    from urmux import variant

    command = " ".join(["urmux cell", args.family] + [f"--set {pair}" for pair in args.settings])
    try:
        drawn = variant.Variant(args.family, variant.settings(args.settings))
        written = variant.write(drawn, args.output, command)
    except variant.VariantError as error:
        print(f"urmux cell: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"urmux cell: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    print(f"drew {drawn.name}: {drawn.family}, {drawn.drawing.width / 1000:.2f} um wide")
    for path in written:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="urmux", description="BDD-to-netlist tool of the Urmux library.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("bdd", help="build a shared ROBDD from eqn equations or combinational Verilog and "
                                           "write a generic MUX2 netlist")
    one.add_argument("equations", help="equations in ABC's eqn form, or Verilog (.v) or SystemVerilog (.sv) "
                                       "with --top")
    one.add_argument("--top", metavar="NAME",
                     help="the top module of Verilog input, which Yosys and ABC turn into equations")
    one.add_argument("-o", "--output", required=True)
    one.add_argument("--order", help="variable order, comma or space separated (default: INORDER); sift to search "
                                     "an order by sifting from INORDER, or sift:ORDER to sift from ORDER")
    one.add_argument("--sift-passes", metavar="N",
                     help=f"sift every variable at most N times over, stopping after a pass that gains nothing "
                          f"(default: {sift.PASSES})")
    one.add_argument("--collapse", action="store_true",
                     help="expand every defined signal into the inputs, so that each output is a function of the "
                          "inputs alone")
    one.add_argument("--report", help="node-count report (default: the output with .txt)")
    one.add_argument("--module", help=f"module name, a plain Verilog name that is no reserved word and no cell "
                                      f"name (default: the equations file's stem, where {MODULE_RULE})")
    one.add_argument("--max-nodes", metavar="N",
                     help=f"stop with status 2 once the diagrams have made more than N nodes, counting those that "
                          f"drop out of the reduced diagrams too (default: {MAX_NODES:,})")
    one.add_argument("--testable", action="store_true",
                     help=f"make the netlist testable: the 0-terminal becomes a test input and the 1-terminal its "
                          f"complement through one inverter, so that the netlist computes the function while the "
                          f"test input is 0 and its complement while it is 1")
    one.add_argument("--test-input", metavar="NAME",
                     help=f"name of the test input of --testable, a plain Verilog name that no signal or bus of "
                          f"the equations has (default: {netlist.TEST_INPUT})")
    one.set_defaults(run=bdd)
    two = commands.add_parser("map", help="map a generic MUX2 netlist onto one cell style")
    two.add_argument("netlist")
    two.add_argument("--style", required=True, choices=sorted(netlist.STYLES))
    two.add_argument("-o", "--output", required=True)
    two.add_argument("--simplify", action="store_true",
                     help="map a node whose children are 1 and 0 to an inverter, and one with 0 and 1 to a wire")
    two.add_argument("--strong-roots", action="store_true",
                     help="map a node that drives an output to the style's stronger MUX2 or inverter")
    two.add_argument("--buffer-selects", type=int, default=0, metavar="N",
                     help="drive a select line of at least N MUX2 cells by the buffer, and one of at least 2N "
                          "by the stronger inverter with the children swapped (default: 0, none)")
    two.add_argument("--mux4", action="store_true",
                     help="map a node and each child that only it reads to one MUX4, and print the counts of the "
                          "MUX2-only mapping beside it (ptl, onto the generic MUX4 model while urmux_mux4ptl_1 is "
                          "not drawn, and kit)")
    two.set_defaults(run=map_command)
    three = commands.add_parser("faults", help="simulate every single stuck-at fault of a netlist that urmux bdd or "
                                                "urmux map wrote, and list the faults that no vector detects")
    three.add_argument("netlist")
    three.set_defaults(run=faults_command)
    four = commands.add_parser("cell", help="draw an unnamed variant of a circuit family with its LEF and schematic")
    four.add_argument("family", help="inv, tie, tap, fill, buf, ebufn, mux2, mux2ptl, mux2tg or mux2cpl")
    four.add_argument("--set", action="append", default=[], dest="settings", metavar="KEY=VALUE",
                       help="one parameter, lengths in um; restorer.wn or pin_column.S sets one entry of a table")
    four.add_argument("-o", "--output", required=True, metavar="DIR",
                       help="folder for NAME.gds, NAME.lef and NAME.cdl, where NAME states the family and a hash "
                            "of the parameters")
    four.set_defaults(run=cell_command)
    args = parser.parse_args(argv)
    limit = sys.getrecursionlimit()
    sys.setrecursionlimit(max(limit, RECURSION_LIMIT))
    try:
        return args.run(args)
    except eqn.EqnError as error:
        print(f"urmux {args.command}: {error}", file=sys.stderr)
        return 2
    except RecursionError:
        source = args.equations if args.command == "bdd" else getattr(args, "netlist", args.command)
        print(f"urmux {args.command}: {source}: nested too deeply for the reader", file=sys.stderr)
        return 2
    except BrokenPipeError:
        # the reader of the report closed its end (urmux faults NETLIST | head): end without a
        # traceback, and point stdout at the null device so that the flush at exit cannot fail again
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
        return 1
    finally:
        sys.setrecursionlimit(limit)


if __name__ == "__main__":
    sys.exit(main())
