"""Equivalence proof of a routed block against its equations"""

import pathlib
import re
import shutil
import subprocess

from urmux import block as blocks
from urmux.bdd import eqn, netlist

# yosys-abc prints one of these after cec
EQUIVALENT = "Networks are equivalent"
NOT_EQUIVALENT = "Networks are NOT EQUIVALENT"
TIME_LIMIT_S = 600


class ProofError(RuntimeError):
    """A proof that could not be built, run or read, or that ended undecided."""


def renamed(expression, mapping):
    """The expression with every variable replaced by its name in the mapping."""
    kind = expression[0]
    if kind == "var":
        return ("var", mapping[expression[1]])
    if kind == "const":
        return expression
    return (kind, *(renamed(operand, mapping) for operand in expression[1:]))


def gold_verilog(block):
    """A module with the block's ports that computes every part's equations."""
    try:
        parts = [(part.read(), lambda signal, part=part: blocks.port(part.name, signal)) for part in block.parts]
    except blocks.BlockError as error:
        raise ProofError(str(error)) from None
    return gold_text(block.name, parts)


def gold_text(module, parts):
    """A module that computes every part's equations, each signal under the name that namer gives."""
    ports, declarations, body = [], [], []
    for equations, namer in parts:
        names = {signal: namer(signal) for signal in equations.inputs + list(equations.definitions)}
        for signal in equations.inputs:
            ports.append(names[signal])
            declarations.append(f"  input {names[signal]};")
        for signal in equations.outputs:
            ports.append(names[signal])
            declarations.append(f"  output {names[signal]};")
        for signal, expression in equations.definitions.items():
            if signal not in equations.outputs:
                declarations.append(f"  wire {names[signal]};")
            body.append(f"  assign {names[signal]} = {eqn.verilog_expression(renamed(expression, names))};")
    lines = [f"module {module} ({', '.join(ports)});"] + declarations + body + ["endmodule"]
    return "\n".join(lines) + "\n"


def verdict(text):
    """True for a proven equivalence, False for a disproven one; anything else raises."""
    if re.search(rf"^{re.escape(NOT_EQUIVALENT)}", text, re.M):
        return False
    if re.search(rf"^{re.escape(EQUIVALENT)}\b", text, re.M):
        return True
    last = [line for line in text.splitlines() if line.strip()][-3:]
    raise ProofError(f"cec gave no verdict (undecided or failed): {' | '.join(last)!r}")


def yosys(script, log, workdir):
    result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], cwd=workdir,
                            capture_output=True, text=True, timeout=TIME_LIMIT_S)
    if result.returncode:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ProofError(f"yosys failed on {script.name}: {' '.join(message[-3:])[:500]}")


def prove(block, routed, liberty, workdir, physical=()):
    """Prove the routed netlist equal to the block's equations; return (equal, cec output).

    The masters in physical (taps and fill) are deleted before the proof, because they have no
    logic. A cell whose Liberty entry has no function stays a black box, which fails the proof.
    """
    return prove_gold(lambda: gold_verilog(block), block.name, routed, liberty, workdir, physical)


def gold_module(module, equations, dual_rail=False):
    """A module with the ports of urmux bdd's netlist of the equations, buses included, that
    computes them. A dual-rail module also has the complement of every output, as urmux map
    --style cpl names it, and computes it as the output inverted."""
    found = netlist.buses(equations)
    name = netlist.namer(equations, found)
    ports, declarations = netlist.port_lines(equations, found)
    names = {signal: name(signal) for signal in equations.inputs + list(equations.definitions)}
    body = []
    for signal, expression in equations.definitions.items():
        if signal not in equations.outputs:
            declarations.append(f"  wire {names[signal]};")
        body.append(f"  assign {names[signal]} = {eqn.verilog_expression(renamed(expression, names))};")
    if dual_rail:
        for signal, complement in netlist.complement_outputs(equations, module).items():
            bit = netlist.BIT.fullmatch(signal)
            if bit and bit.group(1) in found:
                _, left, right = found[bit.group(1)]
                port, target = netlist.BIT.fullmatch(complement).group(1), complement
                declaration = f"  output [{left}:{right}] {port};"
            else:
                port = target = netlist.vname(complement)
                declaration = f"  output {port};"
            if port not in ports:
                ports.append(port)
                declarations.append(declaration)
            body.append(f"  assign {target} = ~{names[signal]};")
    lines = [f"module {module} ({', '.join(ports)});"] + declarations + body + ["endmodule"]
    return "\n".join(lines) + "\n"


def prove_equations(equations, module, routed, liberty, workdir, physical=(), dual_rail=False):
    """Prove a routed module whose ports are the signals of the equations equal to them, and for a
    dual-rail module each complement output equal to its output inverted."""
    return prove_gold(lambda: gold_module(module, equations, dual_rail), module, routed, liberty, workdir,
                      physical)


def prove_gold(gold_of, module, routed, liberty, workdir, physical):
    for tool in ("yosys", "yosys-abc"):
        if shutil.which(tool) is None:
            raise ProofError(f"{tool} is not on PATH")
    routed, liberty = pathlib.Path(routed).resolve(), pathlib.Path(liberty).resolve()
    for path in (routed, liberty):
        if not path.is_file():
            raise ProofError(f"{path}: no such file")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "gold.v").write_text(gold_of())

    # lower both sides to gates
    removal = "".join(f"delete t:{master}\n" for master in physical)
    (workdir / "gold.ys").write_text(
        f"read_verilog gold.v\nhierarchy -check -top {module}\nproc\nflatten -noscopeinfo\n"
        "techmap\nopt_clean\ncheck -assert\nwrite_blif gold.blif\n")
    (workdir / "gate.ys").write_text(
        f"read_liberty -ignore_miss_func {liberty}\nread_verilog {routed}\n"
        f"hierarchy -check -top {module}\n{removal}flatten -noscopeinfo\nhierarchy -top {module}\n"
        "techmap\nopt_clean\ncheck -assert\nselect -assert-none t:* t:$_* %d\nwrite_blif gate.blif\n")
    yosys(workdir / "gold.ys", workdir / "gold.log", workdir)
    yosys(workdir / "gate.ys", workdir / "gate.log", workdir)

    # prove with ABC
    try:
        result = subprocess.run(["yosys-abc", "-c", "cec gold.blif gate.blif"], cwd=workdir,
                                capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ProofError(f"cec ran over {TIME_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    (workdir / "cec.log").write_text(output)
    if result.returncode:
        raise ProofError(f"yosys-abc exited with {result.returncode}: {output.strip()[-300:]}")
    return verdict(output), output

