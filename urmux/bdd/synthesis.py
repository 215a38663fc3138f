"""Combinational Verilog through Yosys and ABC"""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from urmux.bdd import eqn

SUFFIXES = {".v": "read_verilog", ".sv": "read_slang"}
TOOLS = ("yosys", "yosys-abc")
TIMEOUT_S = 600
# gates that synth leaves for combinational logic
GATES = frozenset("$_BUF_ $_NOT_ $_AND_ $_NAND_ $_OR_ $_NOR_ $_XOR_ $_XNOR_ $_ANDNOT_ $_ORNOT_ $_MUX_ $_NMUX_ "
                  "$_AOI3_ $_OAI3_ $_AOI4_ $_OAI4_".split())
KINDS = (("flip-flop", re.compile(r"DFF|\$_FF_|\$ff$|\$dff|\$adff|\$sdff|\$aldff")),
         ("latch", re.compile(r"DLATCH|\$dlatch|\$_SR_|\$sr$")),
         ("tri-state", re.compile(r"TBUF|tribuf", re.I)))


class ToolMissing(eqn.EqnError):
    """A tool that Verilog input needs is not on PATH."""


@dataclass
class Synthesis:
    equations: eqn.Equations
    versions: dict
    commands: list


def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise ToolMissing(f"{tool} is not on PATH; Verilog input needs Yosys and yosys-abc")


def environment():
    # abc can hang where TMPDIR is long, so the tools get a short one
    return {**os.environ, "TMPDIR": "/tmp"}


def run(command, folder, log, source):
    try:
        with open(folder / log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment(), timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise eqn.EqnError(f"{source}: {command[0]} ran past {TIMEOUT_S} s") from None
    if result.returncode:
        text = (folder / log).read_text(errors="replace")
        # prefer the diagnostic of read_slang, which follows Yosys's own summary
        lines = text.splitlines()
        errors = [line for line in lines if " error: " in line] + [line for line in lines if "ERROR" in line]
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        detail = re.sub(r"\S*/(?=[^/\s]+:\d)", "", detail)
        raise eqn.EqnError(f"{source}: {command[0]} failed: {detail[:300]}")


def versions():
    yosys = subprocess.run(["yosys", "-V"], capture_output=True, text=True, env=environment(), timeout=60)
    abc = subprocess.run(["yosys-abc", "-c", "version"], capture_output=True, text=True, env=environment(),
                         timeout=60)
    found = re.search(r"ABC \d[^\n]*", abc.stdout)
    return {"yosys": yosys.stdout.strip(), "abc": found.group(0).strip() if found else abc.stdout.strip()[-100:]}


def yosys_script(source, top):
    """The Yosys commands, which read the source where it lies so that its includes are found."""
    path = source.resolve()
    read = f"read_slang {path} --top {top}" if SUFFIXES[source.suffix] == "read_slang" else f"read_verilog {path}"
    # tribuf first, because synth alone turns a tri-state driver into a plain wire
    return [read, f"hierarchy -check -top {top}", "proc", "tribuf", f"synth -flatten -top {top}",
            "write_json synth.json", "write_blif synth.blif"]


ABC_SCRIPT = ["read_blif synth.blif", "strash", "collapse", "write_eqn abc.eqn"]


def describe(name, cell, folder=""):
    """A cell's name, type and place in the source, the source's folder left out."""
    place = cell.get("attributes", {}).get("src", "").replace(folder, "")
    return f"{name} ({cell['type']}{', ' + place if place else ''})"


def net_names(module):
    """A readable net name for each bit, from the source's own names where there are any."""
    names = {}
    for name, net in module["netnames"].items():
        for i, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}[{i}]"
            if bit not in names or (names[bit][0] and not net.get("hide_name")):
                names[bit] = (net.get("hide_name", 0), label)
    return {bit: label for bit, (_, label) in names.items()}


def check_combinational(module, source):
    """Refuse a flip-flop, latch, tri-state, undefined value or loop, naming the cell."""
    folder = f"{source.resolve().parent}/"
    names = net_names(module)
    for name, port in module["ports"].items():
        if port["direction"] == "inout":
            raise eqn.EqnError(f"{source}: the port {name} is inout, a tri-state; urmux bdd takes combinational "
                               "logic only")
    for name, cell in module["cells"].items():
        if cell["type"] in GATES:
            continue
        kind = next((kind for kind, pattern in KINDS if pattern.search(cell["type"])), "cell that is no gate")
        driven = [names.get(bit, str(bit)) for pin, bits in cell["connections"].items()
                  if cell.get("port_directions", {}).get(pin) == "output" for bit in bits]
        raise eqn.EqnError(f"{source}: the design holds a {kind}, {describe(name, cell, folder)}"
                           f"{', driving ' + ', '.join(driven) if driven else ''}; urmux bdd takes combinational "
                           "logic only")
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if bit in ("x", "z"):
                    what = "a tri-state value (z)" if bit == "z" else "an undefined value (x)"
                    raise eqn.EqnError(f"{source}: {describe(name, cell, folder)} reads {what} on {pin}")
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if bit in ("x", "z"):
                what = "a tri-state value (z)" if bit == "z" else "an undefined value (x)"
                raise eqn.EqnError(f"{source}: the output {name} is {what}")

    # find a loop among the gates
    driver = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                driver.update({bit: name for bit in bits})
    state, path = {}, []
    for start in module["cells"]:
        if start in state:
            continue
        stack = [(start, iter(reads(module["cells"][start], driver)))]
        state[start] = "open"
        path.append(start)
        while stack:
            name, pending = stack[-1]
            following = next(pending, None)
            if following is None:
                stack.pop()
                path.pop()
                state[name] = "done"
            elif state.get(following) == "open":
                loop = path[path.index(following):]
                cells = ", ".join(describe(n, module["cells"][n], folder) for n in loop)
                nets = sorted({names[bit] for n in loop for pin, bits in module["cells"][n]["connections"].items()
                               if module["cells"][n]["port_directions"][pin] == "output" for bit in bits
                               if bit in names})
                raise eqn.EqnError(f"{source}: the cells {cells} form a combinational loop through "
                                   f"{', '.join(nets)}; urmux bdd takes combinational logic only")
            elif following not in state:
                state[following] = "open"
                path.append(following)
                stack.append((following, iter(reads(module["cells"][following], driver))))


def reads(cell, driver):
    return [driver[bit] for pin, bits in cell["connections"].items() if cell["port_directions"][pin] == "input"
            for bit in bits if bit in driver]


def ports_of(module):
    """Each port's direction and, for one of several bits, its declared range (left, right)."""
    found = {}
    for name, port in module["ports"].items():
        width, offset = len(port["bits"]), port.get("offset", 0)
        if width == 1:
            found[name] = (port["direction"], None)
        elif port.get("upto"):
            found[name] = (port["direction"], (offset, offset + width - 1))
        else:
            found[name] = (port["direction"], (offset + width - 1, offset))
    return found


def bit_names(name, span):
    if span is None:
        return [name]
    left, right = span
    step = 1 if right >= left else -1
    return [f"{name}[{i}]" for i in range(left, right + step, step)]


def synthesize(source, top, folder):
    """Run Yosys and ABC on a Verilog file in folder; return its equations, with the source's buses."""
    if source.suffix not in SUFFIXES:
        raise eqn.EqnError(f"{source}: --top takes Verilog (.v) or SystemVerilog (.sv), not "
                           f"{source.suffix or 'a file without a suffix'}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise eqn.EqnError(f"--top {top!r} is no plain Verilog module name")
    check_tools()
    if not source.is_file():
        raise eqn.EqnError(f"{source}: no such file")
    script = yosys_script(source, top)
    (folder / "synth.ys").write_text("\n".join(script) + "\n")
    (folder / "abc.script").write_text("\n".join(ABC_SCRIPT) + "\n")
    commands = [f"yosys -s synth.ys: {'; '.join(script)}", f"yosys-abc -f abc.script: {'; '.join(ABC_SCRIPT)}"]
    found = versions()

    # synthesise, then refuse what is not combinational
    run(["yosys", "-s", "synth.ys"], folder, "yosys.log", source)
    design = json.loads((folder / "synth.json").read_text())
    if top not in design["modules"]:
        raise eqn.EqnError(f"{source}: Yosys wrote no module {top}")
    module = design["modules"][top]
    check_combinational(module, source)

    # collapse every output over the inputs
    run(["yosys-abc", "-f", "abc.script"], folder, "abc.log", source)
    written = folder / "abc.eqn"
    if not written.exists():
        last = (folder / "abc.log").read_text(errors="replace").strip().splitlines()[-1:]
        raise eqn.EqnError(f"{source}: ABC wrote no equations{': ' + last[0][:200] if last else ''}")
    try:
        equations = eqn.read(written.read_text(), written.name)
    except eqn.EqnError as error:
        raise eqn.EqnError(f"{source}: the equations that ABC wrote: {error}") from None

    # hold the ports against the equations and keep the source's ranges
    ports = ports_of(module)
    for direction, listed in (("input", equations.inputs), ("output", equations.outputs)):
        wanted = [bit for name, (way, span) in ports.items() if way == direction for bit in bit_names(name, span)]
        if sorted(wanted) != sorted(listed):
            missing = sorted(set(wanted) ^ set(listed))
            raise eqn.EqnError(f"{source}: the {direction}s of ABC's equations differ from the ports of {top} "
                               f"at {', '.join(missing[:5])}")
    equations.ranges = {name: span for name, (_, span) in ports.items() if span is not None}
    return Synthesis(equations, found, commands)


def report(source, top, synthesized, logs):
    """The lines of the report that name the tools, their versions and the commands run."""
    lines = [f"Verilog {source.name}, top {top}, through {synthesized.versions['yosys']} and "
             f"{synthesized.versions['abc']}"]
    lines += [f"ran {command}" for command in synthesized.commands]
    lines.append(f"logs: {logs}/yosys.log, {logs}/abc.log")
    return "\n".join(lines) + "\n"
