"""Routed blocks of mapped BDD netlists"""

import argparse
import collections
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

from urmux import cli, taps
from urmux import template as t
from urmux.bdd import eqn, netlist, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]


class BlockError(ValueError):
    """A block description, netlist or Liberty file that can't be read, or a block that fails."""


@dataclass
class Part:
    name: str
    equations: pathlib.Path
    style: str
    simplify: bool = False
    strong_roots: bool = False
    buffer_selects: int = 0
    testable: bool = False

    def inputs(self, equations):
        """The part's inputs: those of its equations, and the test input after them if it is testable."""
        return equations.inputs + ([netlist.TEST_INPUT] if self.testable else [])

    def complements(self, equations):
        """{output: its complement signal} of a dual-rail part, and nothing for a part of another style."""
        if "complement_pins" not in netlist.STYLES[self.style]:
            return {}
        return netlist.complement_outputs(equations, self.name)

    def outputs(self, equations):
        """The part's outputs, in a dual-rail part each followed by its complement."""
        complements = self.complements(equations)
        return [name for signal in equations.outputs for name in (signal, complements.get(signal)) if name]

    def read(self):
        try:
            return eqn.read(eqn.decode(self.equations.read_bytes(), self.equations), str(self.equations))
        except OSError as error:
            raise BlockError(f"{self.equations}: {error.strerror}") from None
        except eqn.EqnError as error:
            raise BlockError(str(error)) from None


@dataclass
class Bus:
    name: str
    drivers: list
    output: str

    def enable(self, driver):
        return f"{self.name}_te_b_{driver}"

    def instance(self, driver):
        return f"{self.name}_driver_{driver}"


@dataclass
class Block:
    name: str
    parts: list
    buses: list = field(default_factory=list)


# options of a part, passed to urmux map, and testable, passed to urmux bdd
OPTIONS = {"simplify": bool, "strong_roots": bool, "buffer_selects": int, "testable": bool}
# the tri-state driver of every bus
BUS_CELL = "urmux_ebufn_2"
# the most inputs whose every vector a bus is compared and simulated on
MAX_BUS_INPUTS = 16


def load(path, root=ROOT):
    """Read a block description: its name and the parts, each an equation file in one style."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: {error}") from None
    unknown = set(data) - {"name", "part", "bus"}
    if unknown or not isinstance(data.get("name"), str) or not data.get("part"):
        raise BlockError(f"{path}: needs a name and [[part]] entries, may have [[bus]] entries, and nothing else")
    if not isinstance(data.get("bus", []), list) or not all(isinstance(entry, dict) for entry in data.get("bus", [])):
        raise BlockError(f"{path}: bus must be [[bus]] entries")
    check_name(data["name"], f"{path}: the block's name")
    parts = []
    for number, entry in enumerate(data["part"], 1):
        keys = set(entry)
        if not {"name", "equations", "style"} <= keys or keys - {"name", "equations", "style", *OPTIONS}:
            raise BlockError(f"{path}: part {number} needs name, equations and style (and may set "
                             f"{', '.join(OPTIONS)})")
        for option, kind in OPTIONS.items():
            value = entry.get(option)
            if option in entry and (type(value) is not kind or kind is int and value < 0):
                raise BlockError(f"{path}: part {number}: {option} must be {'true or false' if kind is bool else 'a whole number'}")
        if entry["style"] not in netlist.STYLES:
            raise BlockError(f"{path}: part {entry['name']} has the unknown style {entry['style']!r}")
        check_name(entry["name"], f"{path}: the part's name")
        parts.append(Part(entry["name"], root / entry["equations"], entry["style"],
                          entry.get("simplify", False), entry.get("strong_roots", False),
                          entry.get("buffer_selects", 0), entry.get("testable", False)))
    for part in parts:
        if part.testable:
            try:
                netlist.check_test_input(part.read(), netlist.TEST_INPUT)
            except eqn.EqnError as error:
                raise BlockError(f"{path}: the testable part {part.name}: {error}") from None
    buses = [read_bus(entry, number, path) for number, entry in enumerate(data.get("bus", []), 1)]
    names = [part.name for part in parts] + [bus.name for bus in buses] + [data["name"]]
    if len(set(names)) != len(names):
        raise BlockError(f"{path}: two parts or buses, or one of them and the block, have the same name")
    block = Block(data["name"], parts, buses)
    if buses:
        equations = {part.name: part.read() for part in parts}
        for bus in buses:
            check_bus(bus, block, equations, path)
        check_ports(block, equations)
    return block


def read_bus(entry, number, path):
    """One [[bus]] entry, checked on its own."""
    if set(entry) != {"name", "drivers", "output"}:
        raise BlockError(f"{path}: bus {number} needs name, drivers and output, and nothing else")
    if not isinstance(entry["name"], str):
        raise BlockError(f"{path}: the name of bus {number} must be a string")
    check_name(entry["name"], f"{path}: the bus's name")
    name, drivers, output = entry["name"], entry["drivers"], entry["output"]
    if not isinstance(drivers, list) or not all(isinstance(driver, str) for driver in drivers):
        raise BlockError(f"{path}: the drivers of the bus {name} must be a list of part names")
    if len(drivers) < 2:
        raise BlockError(f"{path}: the bus {name} has {len(drivers)} drivers, and a bus needs at least two")
    if len(set(drivers)) != len(drivers):
        twice = next(driver for driver in drivers if drivers.count(driver) > 1)
        raise BlockError(f"{path}: the bus {name} names the driver {twice} twice")
    if not isinstance(output, str):
        raise BlockError(f"{path}: the output of the bus {name} must be the name of a signal")
    return Bus(name, drivers, output)


def check_bus(bus, block, equations, path):
    """Refuse a bus whose drivers are no parts, lack the output or compute different functions."""
    names = {part.name for part in block.parts}
    for driver in bus.drivers:
        if driver not in names:
            raise BlockError(f"{path}: the driver {driver} of the bus {bus.name} is no part of the block")
        if bus.output not in equations[driver].outputs:
            raise BlockError(f"{path}: the part {driver} has no output {bus.output} to drive the bus {bus.name}")
    first = bus.drivers[0]
    order = equations[first].inputs
    if len(order) > MAX_BUS_INPUTS:
        raise BlockError(f"{path}: the drivers of the bus {bus.name} read {len(order)} inputs, over the "
                         f"{MAX_BUS_INPUTS} whose every vector is compared and simulated")
    wanted = truth_table(equations[first], bus.output, order)
    for driver in bus.drivers[1:]:
        if set(equations[driver].inputs) != set(order):
            raise BlockError(f"{path}: the drivers {first} and {driver} of the bus {bus.name} read different "
                             f"inputs ({' '.join(order)} against {' '.join(equations[driver].inputs)})")
        table = truth_table(equations[driver], bus.output, order)
        if table != wanted:
            vector = ((table ^ wanted) & -(table ^ wanted)).bit_length() - 1
            values = " ".join(f"{name}={vector >> (len(order) - 1 - i) & 1}" for i, name in enumerate(order))
            raise BlockError(f"{path}: the drivers {first} and {driver} of the bus {bus.name} differ in "
                             f"{bus.output} at {values}")


def truth_table(equations, output, order):
    """The output's value on every input vector as the bits of one integer.

    Bit v holds the value at vector v, whose first input is its highest bit, as the bench drives it.
    """
    width = 1 << len(order)
    full = (1 << width) - 1
    known = {}
    for i, name in enumerate(order):
        period = 1 << (len(order) - 1 - i)
        pattern, span = ((1 << period) - 1) << period, 2 * period
        while span < width:
            pattern |= pattern << span
            span *= 2
        known[name] = pattern

    # resolve each defined signal once
    def value(name):
        if name not in known:
            for used in eqn.variables(equations.definitions[name]):
                value(used)
            known[name] = table_of(equations.definitions[name])
        return known[name]

    def table_of(expression):
        kind = expression[0]
        if kind == "var":
            return known[expression[1]]
        if kind == "const":
            return full if expression[1] else 0
        if kind == "not":
            return full ^ table_of(expression[1])
        a, b = table_of(expression[1]), table_of(expression[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]

    return value(output)


def check_name(name, what):
    """Refuse a module name that is no plain Verilog name, a reserved word or a cell's name."""
    if name == BUS_CELL:
        raise BlockError(f"{what} {name!r} is the name of a cell that the netlists instantiate")
    try:
        netlist.check_module(name)
    except eqn.EqnError as error:
        raise BlockError(f"{what} {str(error).removeprefix('--module ')}") from None


def check_ports(block, equations):
    """Refuse a block whose top would use one name for two ports, instances or a port and an instance."""
    owner, ports = {}, set()
    named = [(part.name, f"the instance of the part {part.name}", False) for part in block.parts]
    for part in block.parts:
        for signal in part.inputs(equations[part.name]) + part.outputs(equations[part.name]):
            named.append((f"{part.name}_{signal}", f"{signal} of the part {part.name}", True))
    for bus in block.buses:
        for driver in bus.drivers:
            named.append((bus.enable(driver), f"the enable of {driver} on the bus {bus.name}", True))
            named.append((bus.instance(driver), f"the driver of {driver} on the bus {bus.name}", False))
        named.append((bus.name, f"the output of the bus {bus.name}", True))
    for name, what, is_port in named:
        if name in owner:
            if is_port and name in ports:
                raise BlockError(f"the port {name} of the top would carry {owner[name]} and {what}")
            raise BlockError(f"the name {name} of the top would stand for {owner[name]} and for {what}")
        owner[name] = what
        if is_port:
            ports.add(name)


def port(part, signal):
    return netlist.vname(f"{part}_{signal}")


def top_verilog(block):
    """The top module: every part's ports brought out under the part's name."""
    ports, body = [], []
    read = {part.name: part.read() for part in block.parts}
    check_ports(block, read)
    for part in block.parts:
        equations = read[part.name]
        buses = netlist.buses(equations)
        # a complement bus takes the range of the bus it complements
        for signal, complement in part.complements(equations).items():
            bit, other = netlist.BIT.fullmatch(signal), netlist.BIT.fullmatch(complement)
            if bit and other and bit.group(1) in buses:
                buses[other.group(1)] = buses[bit.group(1)]
        inner, joined = [], set()
        for direction, signals in (("input", part.inputs(equations)), ("output", part.outputs(equations))):
            for signal in signals:
                ports.append((direction, port(part.name, signal)))
                bit = netlist.BIT.fullmatch(signal)
                if not bit or bit.group(1) not in buses:
                    inner.append(f".{netlist.vname(signal)}({port(part.name, signal)})")
                elif bit.group(1) not in joined:
                    # join the bits of a bus port of the part in its declared order
                    base = bit.group(1)
                    joined.add(base)
                    bits = [port(part.name, f"{base}[{i}]") for i in netlist.span_of(*buses[base][1:])]
                    inner.append(f".{base}({{{', '.join(bits)}}})")
        body.append(f"  {part.name} {part.name} ({', '.join(inner)});")
    for bus in block.buses:
        for driver in bus.drivers:
            ports.append(("input", bus.enable(driver)))
            body.append(f"  {BUS_CELL} {bus.instance(driver)} (.A({port(driver, bus.output)}), "
                        f".TE_B({bus.enable(driver)}), .Z({bus.name}));")
        ports.append(("output", bus.name))
    lines = [f"module {block.name} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction} {name};" for direction, name in ports]
    return "\n".join(lines + body + ["endmodule"]) + "\n"


def write_netlists(block, out):
    """Build the generic and mapped netlist of every part and the top; return the files for ORFS."""
    out = pathlib.Path(out)
    files = []
    top_text = top_verilog(block)
    for part in block.parts:
        generic = out / "generic" / f"{part.name}.v"
        mapped = out / f"{part.name}.v"
        testable = ["--testable"] if part.testable else []
        if cli.main(["bdd", str(part.equations), "-o", str(generic), "--module", part.name, *testable]):
            raise BlockError(f"urmux bdd failed on {part.equations}")
        command = ["map", "--style", part.style, str(generic), "-o", str(mapped)]
        command += ["--simplify"] if part.simplify else []
        command += ["--strong-roots"] if part.strong_roots else []
        command += ["--buffer-selects", str(part.buffer_selects)] if part.buffer_selects else []
        if cli.main(command):
            raise BlockError(f"urmux map failed on {generic}")
        check_complements(part, mapped)
        files.append(mapped)
    top = out / f"{block.name}.v"
    top.write_text(f"// Generated by python -m urmux.block netlists; do not edit.\n{top_text}")
    return files + [top]


def check_complements(part, mapped):
    """Refuse a mapped dual-rail part whose complement ports are not those that the top joins."""
    equations = part.read()
    wanted = part.complements(equations)
    if not wanted:
        return
    text = mapped.read_text()
    try:
        ports = simulate.declared_ports(text, part.name)
        declared = simulate.declared_buses(text, part.name)
        found = simulate.complement_signals(equations, ports, declared)
    except simulate.SimulationError as error:
        raise BlockError(f"{mapped}: {error}") from None
    if found != [wanted[signal] for signal in equations.outputs]:
        raise BlockError(f"{mapped}: the complement outputs {' '.join(found)} are not those of the top "
                         f"({' '.join(wanted.values())})")


# statements of a structural netlist that are no instances
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1"}
NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)


def instances(text, source="<netlist>"):
    """Return (master, instance name) of every cell instance in a flat structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise BlockError(f"{source}: no module in the netlist")
    found = []
    for statement in text.split(";"):
        statement = statement.strip()
        if statement.startswith("endmodule"):
            statement = statement[len("endmodule"):].strip()
        if not statement or statement.split()[0] in KEYWORDS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise BlockError(f"{source}: not an instance: {statement[:60]!r}")
        found.append((match.group(1), match.group(2).lstrip("\\")))
    if not found:
        raise BlockError(f"{source}: the netlist holds no instance")
    return found


def footprints(liberty):
    """Return {cell: footprint} of a Liberty file."""
    try:
        text = pathlib.Path(liberty).read_text()
    except OSError as error:
        raise BlockError(f"{liberty}: {error.strerror}") from None
    result, cell = {}, None
    for line in text.splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            continue
        match = re.match(r"\s*cell_footprint\s*:\s*\"?([\w$]+)\"?\s*;", line)
        if match and cell:
            result[cell] = match.group(1)
    if not result:
        raise BlockError(f"{liberty}: no cell with a cell_footprint")
    return result


def part_of(instance, block):
    """The part an instance of the flattened block belongs to, or None."""
    head = re.split(r"[/.]", instance, maxsplit=1)
    return head[0] if len(head) == 2 and head[0] in {part.name for part in block.parts} else None


def count_masters(block, placed):
    """Count the masters of every part; instances outside the parts count under None."""
    counts = {part.name: collections.Counter() for part in block.parts}
    counts[None] = collections.Counter()
    for master, name in placed:
        counts[part_of(name, block)][master] += 1
    return counts


def style_faults(block, counts, footprint):
    """Every MUX2 that sits in a part of another style, or outside the parts."""
    families = {}
    for style, info in netlist.STYLES.items():
        if info["cell"] in footprint:
            families[footprint[info["cell"]]] = style
    faults = []
    for part in block.parts:
        cell = netlist.STYLES[part.style]["cell"]
        if cell not in footprint:
            faults.append(f"{part.name}: the Liberty file has no {cell}, so its style can't be counted")
    for name, counter in counts.items():
        style = next((part.style for part in block.parts if part.name == name), None)
        for master, number in sorted(counter.items()):
            if master not in footprint:
                faults.append(f"{name or 'top'}: {number} x {master}, which has no Liberty cell_footprint")
                continue
            family = families.get(footprint[master])
            if family is not None and family != style:
                where = f"part {name} ({style})" if name else "the top, outside every part"
                faults.append(f"{where}: {number} x {master}, a MUX2 of the style {family}")
    return faults


def wrapper(block, part, equations):
    """A module with the part's own ports around the routed top, other inputs held at 0 and every bus off."""
    connections = []
    for other in block.parts:
        theirs = equations[other.name]
        for signal in other.inputs(theirs):
            net = netlist.vname(signal) if other is part else "1'b0"
            connections.append(f".{port(other.name, signal)}({net})")
        for signal in other.outputs(theirs):
            net = netlist.vname(signal) if other is part else ""
            connections.append(f".{port(other.name, signal)}({net})")
    for bus in block.buses:
        connections += [f".{bus.enable(driver)}(1'b1)" for driver in bus.drivers] + [f".{bus.name}()"]
    mine = equations[part.name]
    names = [netlist.vname(n) for n in part.inputs(mine) + part.outputs(mine)]
    lines = [f"module view_{part.name} ({', '.join(names)});"]
    lines += [f"  input {netlist.vname(n)};" for n in part.inputs(mine)]
    lines += [f"  output {netlist.vname(n)};" for n in part.outputs(mine)]
    lines += [f"  {block.name} routed ({', '.join(connections)});", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate_parts(block, routed, workdir, vectors=None):
    """Run every input vector of every part through the routed netlist; return (part, checked, wrong).

    Vectors, if given, maps a part's name to the only vectors that are run on it. A testable part
    runs each vector with its test input at 0 against its equations and at 1 against their
    complement, and its counts hold both passes.
    """
    routed = pathlib.Path(routed)
    try:
        text = routed.read_text()
    except OSError as error:
        raise BlockError(f"{routed}: {error.strerror}") from None
    equations = {part.name: part.read() for part in block.parts}
    results = []
    for part in block.parts:
        folder = pathlib.Path(workdir) / part.name
        folder.mkdir(parents=True, exist_ok=True)
        combined = folder / "netlist.v"
        combined.write_text(text + "\n" + wrapper(block, part, equations))
        try:
            passes = simulate.run_passes(equations[part.name], combined, folder, style=part.style,
                                         module=f"view_{part.name}",
                                         vectors=vectors[part.name] if vectors else None,
                                         test_input=netlist.TEST_INPUT if part.testable else None)
        except simulate.SimulationError as error:
            raise BlockError(f"{part.name}: {error}") from None
        checked, wrong = sum(c for c, _ in passes), sum(w for _, w in passes)
        if part.testable:
            (function, function_wrong), (complement, complement_wrong) = passes
            print(f"{part.name}: {function} vectors at {netlist.TEST_INPUT} = 0 against the function, "
                  f"{function_wrong} mismatches; {complement} at {netlist.TEST_INPUT} = 1 against its complement, "
                  f"{complement_wrong} mismatches")
        elif part.complements(equations[part.name]):
            pairs = ", ".join(f"{signal} and {complement}" for signal, complement in
                              part.complements(equations[part.name]).items())
            print(f"{part.name}: {checked} vectors, {wrong} mismatches, each output against the function and its "
                  f"complement against the complement ({pairs})")
        else:
            print(f"{part.name}: {checked} vectors, {wrong} mismatches")
        results.append((part.name, checked, wrong))
    return results


def bus_bench(block, bus, equations, modules):
    """A bench that runs every vector of the drivers' inputs under each driver alone and under none.

    Every driver part reads the same vector, other parts' inputs are held at 0 and other buses
    are off. With a driver on, the bus must equal the drivers' output; with none on, it must read
    neither 0 nor 1. Each state prints its own count.
    """
    eq = equations[bus.drivers[0]]
    order = eq.inputs
    n, k = len(order), len(bus.drivers)
    golden = netlist.fresh_name(f"reference_{bus.name}", {block.name, *modules})
    top = netlist.fresh_name("bench", {block.name, golden, *modules})
    connections = []
    for part in block.parts:
        for signal in part.inputs(equations[part.name]):
            # a testable driver computes the function with its test input at 0
            driven = part.name in bus.drivers and signal in equations[part.name].inputs
            net = f"vector[{n - 1 - order.index(signal)}]" if driven else "1'b0"
            connections.append(f".{port(part.name, signal)}({net})")
        connections += [f".{port(part.name, signal)}()" for signal in part.outputs(equations[part.name])]
    for other in block.buses:
        if other is bus:
            connections += [f".{bus.enable(driver)}(disabled[{i}])" for i, driver in enumerate(bus.drivers)]
            connections.append(f".{bus.name}(got)")
        else:
            connections += [f".{other.enable(driver)}(1'b1)" for driver in other.drivers] + [f".{other.name}()"]
    reference = [f".{netlist.vname(signal)}(vector[{n - 1 - i}])" for i, signal in enumerate(order)]
    reference.append(f".{netlist.vname(bus.output)}(want)")
    lines = simulate.reference(eq, golden) + [
        "",
        "`timescale 1ns/1ps",
        f"module {top};",
        f"  reg [{n - 1}:0] vector;",
        f"  reg [0:{k - 1}] disabled;",
        "  wire got, want;",
        "  integer mismatches, checked;",
        f"  {block.name} dut ({', '.join(connections)});",
        f"  {golden} golden ({', '.join(reference)});",
        "  task sweep;",
        "    input integer state;",
        "    input floating;",
        "    begin",
        "      mismatches = 0;",
        "      checked = 0;",
        f"      for (vector = 0; checked < {2 ** n}; vector = vector + 1) begin",
        f"        #{simulate.PERIOD_NS - 1};",
        "        if (floating ? (got === 1'b0 || got === 1'b1) : (got !== want)) begin",
        "          mismatches = mismatches + 1;",
        "          if (mismatches <= 10)",
        '            $display("state %0d, mismatch at %b: got %b, want %b", state, vector, got, '
        "floating ? 1'bz : want);",
        "        end",
        "        checked = checked + 1;",
        "        #1;",
        "      end",
        '      $display("state %0d: checked %0d vectors, %0d mismatches", state, checked, mismatches);',
        "    end",
        "  endtask",
        "  initial begin",
    ]
    for state in range(k + 1):
        bits = "".join("0" if i == state else "1" for i in range(k))
        lines += [f"    disabled = {k}'b{bits};", f"    sweep({state}, {int(state == k)});"]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def bus_models(block):
    """The Verilog models of every part's style and of the library's own cells, each once."""
    files = []
    for style in [part.style for part in block.parts] + ["cmos"]:
        files += [model for model in simulate.models(style) if model not in files]
    return files


def simulate_buses(block, routed, workdir):
    """Run every bus of the routed netlist under each legal enable state; return (bus, driver, checked, wrong).

    Driver is the part whose driver is on, or None for the state with every driver off. A state
    that the simulation did not finish is missing from the result.
    """
    routed = pathlib.Path(routed)
    try:
        text = routed.read_text()
    except OSError as error:
        raise BlockError(f"{routed}: {error.strerror}") from None
    modules = set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", text, re.M))
    equations = {part.name: part.read() for part in block.parts}
    results = []
    for bus in block.buses:
        # a dot keeps the folder apart from every part's
        folder = (pathlib.Path(workdir) / f"{bus.name}.bus").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bench.v").write_text(bus_bench(block, bus, equations, modules))
        try:
            result = simulate.execute([folder / "bench.v", routed, *bus_models(block)], folder)
        except simulate.SimulationError as error:
            raise BlockError(f"bus {bus.name}: {error}") from None
        states = {int(state): (int(checked), int(wrong)) for state, checked, wrong in
                  re.findall(r"^state (\d+): checked (\d+) vectors, (\d+) mismatches$", result.stdout, re.M)}
        for line in re.findall(r"^state \d+, mismatch .*$", result.stdout, re.M):
            print(f"bus {bus.name}: {line}")
        if result.returncode:
            raise BlockError(f"bus {bus.name}: the simulation ended with status {result.returncode}: "
                             f"{result.stdout[-400:]} {result.stderr[-400:]}")
        for state, driver in enumerate(bus.drivers + [None]):
            if state in states:
                checked, wrong = states[state]
                print(f"bus {bus.name} {bus_state(driver)}: {checked} vectors, {wrong} mismatches")
                results.append((bus.name, driver, checked, wrong))
    return results


def check(block, routed, liberty, workdir, odb=None):
    """Count the masters per part, simulate every part and bus and measure the taps; return the faults."""
    try:
        text = pathlib.Path(routed).read_text()
    except OSError as error:
        raise BlockError(f"{routed}: {error.strerror}") from None
    counts = count_masters(block, instances(text, routed))
    for name, counter in counts.items():
        if counter:
            listed = ", ".join(f"{number} x {master}" for master, number in sorted(counter.items()))
            print(f"{name or 'top'}: {listed}")
    faults = style_faults(block, counts, footprints(liberty))
    for name, checked, wrong in simulate_parts(block, routed, workdir):
        part = next(p for p in block.parts if p.name == name)
        # a testable part runs every vector twice, with its test input at 0 and at 1
        expected = 2 ** len(part.inputs(part.read()))
        if checked != expected or wrong:
            faults.append(f"{name}: {checked} of {expected} vectors checked, {wrong} mismatches")
    faults += bus_faults(block, counts, simulate_buses(block, routed, workdir))
    if odb is not None:
        distance, row = tap_distance(odb)
        print(f"farthest point of a row from a tap in it: {distance:.2f} um ({row})")
        if distance > t.TAP_DISTANCE_UM:
            faults.append(f"row {row} reaches {distance:.2f} um from a tap, over {t.TAP_DISTANCE_UM} um")
    return faults


def bus_faults(block, counts, results):
    """Faults of the buses: a driver count other than the bus entries', a state not run or a mismatch."""
    faults = []
    drivers = sum(len(bus.drivers) for bus in block.buses)
    placed = sum(counter[BUS_CELL] for counter in counts.values())
    if placed != drivers:
        faults.append(f"the block holds {placed} x {BUS_CELL}, and its buses have {drivers} drivers")
    run = {(bus, driver): (checked, wrong) for bus, driver, checked, wrong in results}
    for bus in block.buses:
        expected = 2 ** len(next(part for part in block.parts if part.name == bus.drivers[0]).read().inputs)
        for driver in bus.drivers + [None]:
            if (bus.name, driver) not in run:
                faults.append(f"bus {bus.name} {bus_state(driver)}: not simulated")
                continue
            checked, wrong = run[bus.name, driver]
            if checked != expected or wrong:
                faults.append(f"bus {bus.name} {bus_state(driver)}: {checked} of {expected} vectors checked, "
                              f"{wrong} mismatches")
    return faults


def bus_state(driver):
    return f"driven by {driver}" if driver else "with every driver off"


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: {error}") from None


def elapsed_seconds(log):
    """The wall time of one ORFS step: the last 'Elapsed time' line of its log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise BlockError(f"{log}: {error.strerror}") from None
    found = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec", text, re.M)
    if not found:
        raise BlockError(f"{log}: no elapsed time")
    hours, minutes, seconds = found[-1]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def components(def_path):
    """Count the masters of a DEF's COMPONENTS section."""
    try:
        text = pathlib.Path(def_path).read_text()
    except OSError as error:
        raise BlockError(f"{def_path}: {error.strerror}") from None
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError(f"{def_path}: no COMPONENTS section")
    masters = re.findall(r"^\s*- \S+ (\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise BlockError(f"{def_path}: {len(masters)} components read, {section.group(1)} declared")
    return collections.Counter(masters)


STEPS = ("1_synth", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
         "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
         "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_1_merge", "6_report")


def figures(block, work):
    """Times, route iterations and violations, utilisation and masters of one ORFS run, as rows."""
    work = pathlib.Path(work)
    logs = work / "logs" / "urmux" / block.name / "base"
    results = work / "results" / "urmux" / block.name / "base"
    times = {step: elapsed_seconds(logs / f"{step}.log") for step in STEPS}
    route = read_json(logs / "5_2_route.json")
    final = read_json(logs / "6_report.json")
    iterations = sorted(int(key.rsplit(":", 1)[1]) for key in route if key.startswith("detailedroute__route__drc_errors__iter:"))
    if not iterations:
        raise BlockError(f"{logs / '5_2_route.json'}: no detailed-route iteration")
    per_iteration = [route[f"detailedroute__route__drc_errors__iter:{i}"] for i in iterations]
    try:
        wall = re.findall(r"ORFS flow of \S+ took (\d+) s on (\d+) cores", (work / "flow.log").read_text())
    except OSError as error:
        raise BlockError(f"{work / 'flow.log'}: {error.strerror}") from None
    if not wall:
        raise BlockError(f"{work / 'flow.log'}: no wall time of the flow")
    try:
        rows = figure_rows(wall[-1], times, route, final, iterations, per_iteration)
    except KeyError as error:
        raise BlockError(f"{logs}: no metric {error}") from None
    for master, number in sorted(components(results / "6_final.def").items()):
        rows.append((f"instances of {master}", str(number)))
    return rows, times


def figure_rows(wall, times, route, final, iterations, per_iteration):
    return [("flow wall time", f"{wall[0]} s on {wall[1]} cores"),
            ("sum of the step times", f"{sum(times.values()):.1f} s"),
            ("global route", f"{times['5_1_grt']:.1f} s"),
            ("detailed route", f"{times['5_2_route']:.1f} s"),
            ("detailed-route iterations", str(len(iterations))),
            ("violations after each iteration", " ".join(str(v) for v in per_iteration)),
            ("violations at the end", str(route["detailedroute__route__drc_errors"])),
            ("antenna violations (nets)", str(route["detailedroute__antenna__violating__nets"])),
            ("wire length", f"{route['detailedroute__route__wirelength']} um"),
            ("core area", f"{final['finish__design__core__area']:.1f} um2"),
            ("instance area, taps included", f"{final['finish__design__instance__area']:.1f} um2"),
            ("utilisation, taps included", f"{100 * final['finish__design__instance__utilization']:.1f}%"),
            ("rows and sites", f"{final['finish__design__rows']} rows, {final['finish__design__sites']} sites")]


def tap_distance(odb):
    """(distance in um, row): the farthest any point of a row of the routed block lies from a tap in it."""
    odb = pathlib.Path(odb).resolve()
    if not odb.is_file():
        raise BlockError(f"{odb}: no such file")
    env = dict(os.environ, URMUX_ODB=str(odb))
    script = ROOT / "flow" / "routed_taps.tcl"
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=env, cwd=odb.parent,
                                capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"openroad on {odb}: {error}") from None
    if result.returncode:
        raise BlockError(f"openroad failed on {odb}: {result.stderr.strip()[-400:]}")
    try:
        return taps.worst_distance(*taps.parse(result.stdout))
    except taps.TapError as error:
        raise BlockError(f"{odb}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urmux.block", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlists", help="map every part and write the top")
    one.add_argument("block")
    one.add_argument("--out", required=True)
    two = commands.add_parser("check", help="count masters per style and simulate every part and bus")
    two.add_argument("block")
    two.add_argument("--netlist", required=True)
    two.add_argument("--lib", default=str(ROOT / "lib/urmux_typ_1p20V_25C.lib"))
    two.add_argument("--work", required=True)
    two.add_argument("--odb", help="the routed database, whose taps are measured")
    three = commands.add_parser("figures", help="times, route and utilisation of one ORFS run")
    three.add_argument("block")
    three.add_argument("--work", required=True)
    three.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        block = load(args.block)
        if args.command == "netlists":
            for path in write_netlists(block, args.out):
                print(f"wrote {path}")
            return 0
        if args.command == "figures":
            rows, times = figures(block, args.work)
            table = ["| Figure | Value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
            table += ["", "| Step | Wall time (s) |", "|---|---|"]
            table += [f"| {step} | {seconds:.1f} |" for step, seconds in times.items()]
            text = "\n".join(table) + "\n"
            pathlib.Path(args.out).write_text(f"Figures of {block.name}, written by python -m urmux.block figures\n\n" + text)
            print(text, end="")
            return 0
        faults = check(block, args.netlist, args.lib, args.work, args.odb)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"{block.name}: {'FAIL' if faults else 'PASS'}, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
