"""Exhaustive Icarus simulation of a netlist against its equations"""

import os
import pathlib
import re
import shutil
import subprocess

from urmux.bdd.eqn import verilog_expression
from urmux.bdd.netlist import BIT, COMPLEMENT_SUFFIX, STYLES, bare, fresh_name, span_of, vname

ROOT = pathlib.Path(__file__).resolve().parents[2]
PERIOD_NS = 20


class SimulationError(RuntimeError):
    """A simulation that could not be built, run or read."""


def models(style):
    """Verilog models that a mapped netlist of this style needs."""
    if style in (None, "generic"):
        return []
    if style == "kit":
        base = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        return [base / "sg13g2_udp.v", base / "sg13g2_stdcell.v"]
    return [ROOT / "verilog/urmux.v"]


def dual_rail(style):
    """Whether a netlist of the style drives the complement of every output beside it."""
    return "complement_pins" in STYLES.get(style, {})


def complement_of(name, other):
    """Whether other is named as the complement of the output name: the name with the suffix, and
    for a bit of a bus the bit of the bus with the suffix."""
    suffix = re.escape(COMPLEMENT_SUFFIX) + "_*"
    if re.fullmatch(re.escape(name) + suffix, other):
        return True
    bit = BIT.fullmatch(name)
    return bool(bit and re.fullmatch(re.escape(bit.group(1)) + suffix + re.escape(f"[{bit.group(2)}]"), other))


def rails(ports):
    """(output port, complement port, width) of every output of a dual-rail netlist, in which each
    output port is followed by its complement port of the same width."""
    outputs = [(name, width) for direction, name, width in ports if direction == "output"]
    pairs = []
    for i in range(0, len(outputs), 2):
        port, width = outputs[i]
        if i + 1 == len(outputs):
            raise SimulationError(f"the output {bare(port)} has no complement port after it")
        complement, other = outputs[i + 1]
        if other != width or not complement_of(bare(port), bare(complement)):
            raise SimulationError(f"the output {bare(port)} is followed by {bare(complement)}, not by its complement "
                                  f"port {bare(port)}{COMPLEMENT_SUFFIX} of the same width")
        pairs.append((port, complement, width))
    return pairs


def complement_signals(eq, ports, declared):
    """The complement signal of every output of the equations in a dual-rail netlist, in their order."""
    pairs = {port: complement for port, complement, _ in rails(ports)}
    signals, seen = [], set()
    for signal in eq.outputs:
        bit = BIT.fullmatch(signal)
        port = bit.group(1) if bit and bit.group(1) in declared else vname(signal)
        if port not in pairs:
            raise SimulationError(f"the output {bare(port)} of the equations is no output of the netlist with a "
                                  "complement port")
        seen.add(port)
        complement = bare(pairs[port])
        if port in declared:
            if declared.get(complement) != declared[port]:
                raise SimulationError(f"the complement {complement} of the bus {port} is no bus of the same range")
            signals.append(f"{complement}[{bit.group(2)}]")
        else:
            signals.append(complement)
    extra = sorted(bare(port) for port in set(pairs) - seen)
    if extra:
        raise SimulationError(f"the netlist has outputs that the equations do not have: {', '.join(extra)}")
    return signals


def declared_buses(text, module):
    """The bus ports that a module of the netlist declares: {name: (left, right)}."""
    found = re.search(rf"^module {re.escape(module)} \(.*?^endmodule", text, re.M | re.S)
    body = found.group(0) if found else ""
    return {name: (int(left), int(right))
            for left, right, name in re.findall(r"^\s*(?:input|output) \[(\d+):(\d+)\] (\w+);", body, re.M)}


def connections(signals, vector, declared):
    """Named connections of signals to the bits of vector, the first signal its highest bit, with the
    bits of a declared bus joined in the bus's order."""
    n = len(signals)
    place = {signal: n - 1 - i for i, signal in enumerate(signals)}
    found, done = [], set()
    for signal in signals:
        match = BIT.fullmatch(signal)
        if match and match.group(1) in declared:
            base = match.group(1)
            if base not in done:
                done.add(base)
                bits = [f"{vector}[{place[f'{base}[{i}]']}]" for i in span_of(*declared[base])]
                found.append(f".{base}({{{', '.join(bits)}}})")
            continue
        found.append(f".{vname(signal)}({vector}[{place[signal]}])")
    return found


def testbench(eq, module, count=None, modules=(), declared=None, test_input=None, complements=None):
    """A bench that compares the outputs with the equations on every input vector.

    With a count, the bench reads that many vectors from vectors.mem beside it instead. The bench
    and the reference module take names that none of the netlist's modules has. Declared maps each
    bus port of the module to its range. With a test input, the bench runs every vector with the
    test input at 0 against the equations and then at 1 against their complement, and prints the
    count of each pass. With complements, the signals that carry the complement of each output of a
    dual-rail netlist, a vector matches only where every one of them is the complement of its output.
    """
    n, m = len(eq.inputs), len(eq.outputs)
    declared = declared or {}
    taken = {module, *modules}
    golden = fresh_name(f"reference_{module}", taken)
    top = fresh_name("bench", taken)
    dut = connections(eq.inputs, "vector", declared) + connections(eq.outputs, "got", declared)
    if complements is not None:
        dut += connections(complements, "got_n", declared)
    wanted = f"(want ^ {{{m}{{test}}}})"
    wrong = f"got !== {wanted}" + (f" || got_n !== ~{wanted}" if complements is not None else "")
    if test_input is not None:
        dut.append(f".{vname(test_input)}(test)")
    passes = 2 if test_input is not None else 1
    total = count or 2 ** n
    bench = [
        "`timescale 1ns/1ps",
        f"module {top};",
        f"  reg [{n - 1}:0] vector;",
        "  reg test;",
        f"  wire [{m - 1}:0] got, want{', got_n' if complements is not None else ''};",
        "  integer mismatches, checked, pass, pass_mismatches, pass_checked;",
        f"  {module} dut ({', '.join(dut)});",
        f"  {golden} golden ({', '.join(f'.{vname(p)}(vector[{n - 1 - i}])' for i, p in enumerate(eq.inputs))}, "
        f"{', '.join(f'.{vname(p)}(want[{m - 1 - i}])' for i, p in enumerate(eq.outputs))});",
        *([f"  reg [{n - 1}:0] listed [0:{count - 1}];"] if count else []),
        "  initial begin",
        "    mismatches = 0;",
        "    checked = 0;",
        *(['    $readmemb("vectors.mem", listed);'] if count else []),
        f"    for (pass = 0; pass < {passes}; pass = pass + 1) begin",
        "      test = pass;",
        "      pass_mismatches = 0;",
        "      pass_checked = 0;",
        (f"      for (vector = listed[0]; pass_checked < {count}; vector = listed[pass_checked]) begin" if count else
         f"      for (vector = 0; pass_checked < {total}; vector = vector + 1) begin"),
        f"        #{PERIOD_NS - 1};",
        f"        if ({wrong}) begin",
        "          pass_mismatches = pass_mismatches + 1;",
        "          if (mismatches + pass_mismatches <= 10)",
        *([f'            $display("mismatch at %b with test input %0d: got %b, complement %b, want %b", vector, '
           f"test, got, got_n, {wanted});"] if complements is not None else
          ['            $display("mismatch at %b with test input %0d: got %b, want %b", vector, test, got, '
           f"{wanted});"]),
        "        end",
        "        pass_checked = pass_checked + 1;",
        "        #1;",
        "      end",
        *(['      $display("test input %0d: checked %0d vectors, %0d mismatches", pass, pass_checked, '
           'pass_mismatches);'] if test_input is not None else []),
        "      mismatches = mismatches + pass_mismatches;",
        "      checked = checked + pass_checked;",
        "    end",
        '    $display("checked %0d vectors, %0d mismatches", checked, mismatches);',
        "    $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(reference(eq, golden) + [""] + bench) + "\n"


def reference(eq, golden):
    """Lines of a module named golden that computes the equations."""
    lines = [f"module {golden} ({', '.join(vname(p) for p in eq.inputs + eq.outputs)});"]
    lines += [f"  input {vname(p)};" for p in eq.inputs] + [f"  output {vname(p)};" for p in eq.outputs]
    lines += [f"  wire {vname(p)};" for p in eq.definitions if p not in eq.outputs]
    lines += [f"  assign {vname(p)} = {verilog_expression(e, vname)};" for p, e in eq.definitions.items()]
    return lines + ["endmodule"]


def execute(files, workdir):
    """Build the files with iverilog and run them in workdir; return what vvp printed and its status."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "sim"), *map(str, files)],
                           capture_output=True, text=True)
    if build.returncode:
        raise SimulationError(f"iverilog failed: {build.stderr.strip()[:600]}")
    return subprocess.run(["vvp", "-n", str(workdir / "sim")], capture_output=True, text=True, timeout=600,
                          cwd=workdir)


def run(eq, netlist, workdir, style=None, module=None, vectors=None, test_input=None):
    """Return (vectors checked, mismatches) of one netlist.

    Vectors, if given, are dicts of input values, and only they are driven. With a test input,
    every vector is checked twice, at 0 against the equations and at 1 against their complement,
    and the counts are those of both passes together.
    """
    passes = run_passes(eq, netlist, workdir, style, module, vectors, test_input)
    return sum(checked for checked, _ in passes), sum(wrong for _, wrong in passes)


def run_passes(eq, netlist, workdir, style=None, module=None, vectors=None, test_input=None):
    """Return (vectors checked, mismatches) of each pass: one without a test input, and with one
    the pass at 0 and the pass at 1. A netlist of a dual-rail style must also give the complement
    of every output on the port that follows it."""
    text = pathlib.Path(netlist).read_text()
    module = module or re.search(r"^module (\w+)", text, re.M).group(1)
    modules = set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", text, re.M))
    # the bench reads vectors.mem from the folder that vvp runs in
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if vectors is not None:
        if not vectors:
            raise SimulationError("an empty list of vectors")
        rows = []
        for values in vectors:
            if set(values) != set(eq.inputs) or set(values.values()) - {0, 1}:
                raise SimulationError(f"a vector that does not set every input to 0 or 1: {values}")
            rows.append("".join(str(values[name]) for name in eq.inputs))
        (workdir / "vectors.mem").write_text("\n".join(rows) + "\n")
    declared = declared_buses(text, module)
    complements = complement_signals(eq, declared_ports(text, module), declared) if dual_rail(style) else None
    (workdir / "bench.v").write_text(testbench(eq, module, len(vectors) if vectors else None, modules, declared,
                                               test_input, complements))
    result = execute([workdir / "bench.v", netlist, *models(style)], workdir)
    match = re.search(r"^checked (\d+) vectors, (\d+) mismatches$", result.stdout, re.M)
    if result.returncode or not match:
        raise SimulationError(f"the simulation printed no result: {result.stdout[-400:]} {result.stderr[-400:]}")
    if test_input is None:
        return [(int(match.group(1)), int(match.group(2)))]
    found = {int(value): (int(checked), int(wrong)) for value, checked, wrong in
             re.findall(r"^test input ([01]): checked (\d+) vectors, (\d+) mismatches$", result.stdout, re.M)}
    if sorted(found) != [0, 1] or sum(c for c, _ in found.values()) != int(match.group(1)):
        raise SimulationError(f"the simulation printed no result for each value of {test_input}: "
                              f"{result.stdout[-400:]}")
    return [found[0], found[1]]


def declared_ports(text, module):
    """(direction, name, width) of every port that a module of the netlist declares, in order."""
    found = re.search(rf"^module {re.escape(module)} \(.*?^endmodule", text, re.M | re.S)
    if not found:
        raise SimulationError(f"no module {module} in the netlist")
    ports = []
    for direction, left, right, name in re.findall(r"^\s*(input|output) (?:\[(\d+):(\d+)\] )?(\\\S+ |\w+);",
                                                    found.group(0), re.M):
        width = abs(int(left) - int(right)) + 1 if left else 1
        ports.append((direction, name, width))
    return ports


def run_source(source, top, netlist, workdir, style=None, module=None, test_input=None):
    """Return (vectors checked, mismatches) of one netlist against the Verilog source it came from.

    Icarus runs the source's module top beside the netlist on every input vector, each port joined
    by name to the same bits of one vector. A test input of the netlist is a bit of the vector that
    the source does not read, and the netlist must give the complement of the source's outputs
    wherever it is 1. A netlist of a dual-rail style must also give the complement of every output
    on the port that follows it."""
    text = pathlib.Path(netlist).read_text()
    module = module or re.search(r"^module (\w+)", text, re.M).group(1)
    source_text = pathlib.Path(source).read_text()
    modules = set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", text + "\n" + source_text, re.M))
    if module == top:
        raise SimulationError(f"the netlist's module and the source's top are both named {top}")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ports = declared_ports(text, module)
    complements = {port: complement for port, complement, _ in rails(ports)} if dual_rail(style) else {}
    ports = [port for port in ports if port[1] not in complements.values()]
    n = sum(width for direction, _, width in ports if direction == "input")
    m = sum(width for direction, _, width in ports if direction == "output")
    connections = {"input": [], "output": []}
    position = {"input": n, "output": m}
    for direction, name, width in ports:
        high = position[direction] - 1
        position[direction] -= width
        connections[direction].append((name, f"{high}:{position[direction]}"))

    test = next((bits for name, bits in connections["input"] if name == test_input), None)
    if test_input is not None and test is None:
        raise SimulationError(f"the netlist has no input {test_input}")

    def joined(outputs):
        inputs = [(name, bits) for name, bits in connections["input"] if outputs == "got" or name != test_input]
        joined = [f".{name}(vector[{bits}])" for name, bits in inputs]
        joined += [f".{name}({outputs}[{bits}])" for name, bits in connections["output"]]
        if outputs == "got":
            joined += [f".{complements[name]}(got_n[{bits}])" for name, bits in connections["output"] if name in complements]
        return ", ".join(joined)

    bench = fresh_name("bench", modules)
    expected = "want" if test is None else f"(want ^ {{{m}{{vector[{test.split(':')[0]}]}}}})"
    wrong = f"got !== {expected}" + (f" || got_n !== ~{expected}" if complements else "")
    lines = [
        "`timescale 1ns/1ps",
        f"module {bench};",
        f"  reg [{n}:0] vector;",
        f"  wire [{m - 1}:0] got, want{', got_n' if complements else ''};",
        "  integer mismatches;",
        f"  {module} dut ({joined('got')});",
        f"  {top} source ({joined('want')});",
        "  initial begin",
        "    mismatches = 0;",
        f"    for (vector = 0; vector < {2 ** n}; vector = vector + 1) begin",
        f"      #{PERIOD_NS - 1};",
        f"      if ({wrong}) begin",
        "        mismatches = mismatches + 1;",
        (f'        if (mismatches <= 10) $display("mismatch at %b: got %b, complement %b, want %b", vector, got, '
         f'got_n, {expected});' if complements else
         f'        if (mismatches <= 10) $display("mismatch at %b: got %b, want %b", vector, got, {expected});'),
        "      end",
        "      #1;",
        "    end",
        f'    $display("checked %0d vectors, %0d mismatches", vector, mismatches);',
        "    $finish;",
        "  end",
        "endmodule",
    ]
    (workdir / "bench.v").write_text("\n".join(lines) + "\n")
    result = execute([workdir / "bench.v", source, netlist, *models(style)], workdir)
    match = re.search(r"checked (\d+) vectors, (\d+) mismatches", result.stdout)
    if result.returncode or not match:
        raise SimulationError(f"the simulation printed no result: {result.stdout[-400:]} {result.stderr[-400:]}")
    return int(match.group(1)), int(match.group(2))
