"""Exhaustive Icarus simulation of a netlist against its equations"""

import os
import pathlib
import re
import shutil
import subprocess

from urmux.bdd.eqn import verilog_expression
from urmux.bdd.netlist import fresh_name, vname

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


def testbench(eq, module, count=None, modules=()):
    """A bench that compares the outputs with the equations on every input vector.

    With a count, the bench reads that many vectors from vectors.mem beside it instead. The bench
    and the reference module take names that none of the netlist's modules has.
    """
    n = len(eq.inputs)
    taken = {module, *modules}
    golden = fresh_name(f"reference_{module}", taken)
    top = fresh_name("bench", taken)
    bench = [
        "`timescale 1ns/1ps",
        f"module {top};",
        f"  reg [{n - 1}:0] vector;",
        f"  wire [{len(eq.outputs) - 1}:0] got, want;",
        f"  integer mismatches, checked;",
        f"  {module} dut ({', '.join(f'.{vname(p)}(vector[{n - 1 - i}])' for i, p in enumerate(eq.inputs))}, "
        f"{', '.join(f'.{vname(p)}(got[{len(eq.outputs) - 1 - i}])' for i, p in enumerate(eq.outputs))});",
        f"  {golden} golden ({', '.join(f'.{vname(p)}(vector[{n - 1 - i}])' for i, p in enumerate(eq.inputs))}, "
        f"{', '.join(f'.{vname(p)}(want[{len(eq.outputs) - 1 - i}])' for i, p in enumerate(eq.outputs))});",
        *([f"  reg [{n - 1}:0] listed [0:{count - 1}];"] if count else []),
        "  initial begin",
        "    mismatches = 0;",
        "    checked = 0;",
        *(['    $readmemb("vectors.mem", listed);'] if count else []),
        (f"    for (vector = listed[0]; checked < {count}; vector = listed[checked]) begin" if count else
         f"    for (vector = 0; checked < {2 ** n}; vector = vector + 1) begin"),
        f"      #{PERIOD_NS - 1};",
        "      if (got !== want) begin",
        "        mismatches = mismatches + 1;",
        '        if (mismatches <= 10) $display("mismatch at %b: got %b, want %b", vector, got, want);',
        "      end",
        "      checked = checked + 1;",
        "      #1;",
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


def run(eq, netlist, workdir, style=None, module=None, vectors=None):
    """Return (vectors checked, mismatches) of one netlist.

    Vectors, if given, are dicts of input values, and only they are driven.
    """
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
    (workdir / "bench.v").write_text(testbench(eq, module, len(vectors) if vectors else None, modules))
    result = execute([workdir / "bench.v", netlist, *models(style)], workdir)
    match = re.search(r"checked (\d+) vectors, (\d+) mismatches", result.stdout)
    if result.returncode or not match:
        raise SimulationError(f"the simulation printed no result: {result.stdout[-400:]} {result.stderr[-400:]}")
    return int(match.group(1)), int(match.group(2))
