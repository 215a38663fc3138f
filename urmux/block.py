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
from dataclasses import dataclass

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

    def read(self):
        try:
            return eqn.read(eqn.decode(self.equations.read_bytes(), self.equations), str(self.equations))
        except OSError as error:
            raise BlockError(f"{self.equations}: {error.strerror}") from None
        except eqn.EqnError as error:
            raise BlockError(str(error)) from None


@dataclass
class Block:
    name: str
    parts: list


# options of a part, passed to urmux map
OPTIONS = {"simplify": bool, "strong_roots": bool, "buffer_selects": int}


def load(path, root=ROOT):
    """Read a block description: its name and the parts, each an equation file in one style."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: {error}") from None
    unknown = set(data) - {"name", "part"}
    if unknown or not isinstance(data.get("name"), str) or not data.get("part"):
        raise BlockError(f"{path}: needs a name and [[part]] entries, and nothing else")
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
                          entry.get("buffer_selects", 0)))
    names = [part.name for part in parts] + [data["name"]]
    if len(set(names)) != len(names):
        raise BlockError(f"{path}: two parts, or a part and the block, have the same name")
    return Block(data["name"], parts)


def check_name(name, what):
    """Refuse a module name that is no plain Verilog name, a reserved word or a cell's name."""
    try:
        netlist.check_module(name)
    except eqn.EqnError as error:
        raise BlockError(f"{what} {str(error).removeprefix('--module ')}") from None


def check_ports(block, equations):
    """Refuse a block whose parts would bring two signals out under one port name."""
    owner = {}
    for part in block.parts:
        for signal in equations[part.name].inputs + equations[part.name].outputs:
            name = f"{part.name}_{signal}"
            if name in owner:
                raise BlockError(f"the port {name} of the top would carry {owner[name]} and "
                                 f"{signal} of the part {part.name}")
            owner[name] = f"{signal} of the part {part.name}"


def port(part, signal):
    return netlist.vname(f"{part}_{signal}")


def top_verilog(block):
    """The top module: every part's ports brought out under the part's name."""
    ports, body = [], []
    read = {part.name: part.read() for part in block.parts}
    check_ports(block, read)
    for part in block.parts:
        equations = read[part.name]
        inner = []
        for direction, signals in (("input", equations.inputs), ("output", equations.outputs)):
            for signal in signals:
                ports.append((direction, port(part.name, signal)))
                inner.append(f".{netlist.vname(signal)}({port(part.name, signal)})")
        body.append(f"  {part.name} {part.name} ({', '.join(inner)});")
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
        if cli.main(["bdd", str(part.equations), "-o", str(generic), "--module", part.name]):
            raise BlockError(f"urmux bdd failed on {part.equations}")
        command = ["map", "--style", part.style, str(generic), "-o", str(mapped)]
        command += ["--simplify"] if part.simplify else []
        command += ["--strong-roots"] if part.strong_roots else []
        command += ["--buffer-selects", str(part.buffer_selects)] if part.buffer_selects else []
        if cli.main(command):
            raise BlockError(f"urmux map failed on {generic}")
        files.append(mapped)
    top = out / f"{block.name}.v"
    top.write_text(f"// Generated by python -m urmux.block netlists; do not edit.\n{top_text}")
    return files + [top]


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
    """A module with the part's own ports around the routed top, other inputs held at 0."""
    connections = []
    for other in block.parts:
        theirs = equations[other.name]
        for signal in theirs.inputs:
            net = netlist.vname(signal) if other is part else "1'b0"
            connections.append(f".{port(other.name, signal)}({net})")
        for signal in theirs.outputs:
            net = netlist.vname(signal) if other is part else ""
            connections.append(f".{port(other.name, signal)}({net})")
    mine = equations[part.name]
    names = [netlist.vname(n) for n in mine.inputs + mine.outputs]
    lines = [f"module view_{part.name} ({', '.join(names)});"]
    lines += [f"  input {netlist.vname(n)};" for n in mine.inputs]
    lines += [f"  output {netlist.vname(n)};" for n in mine.outputs]
    lines += [f"  {block.name} routed ({', '.join(connections)});", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate_parts(block, routed, workdir, vectors=None):
    """Run every input vector of every part through the routed netlist; return (part, checked, wrong).

    Vectors, if given, maps a part's name to the only vectors that are run on it.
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
            checked, wrong = simulate.run(equations[part.name], combined, folder, style=part.style,
                                          module=f"view_{part.name}",
                                          vectors=vectors[part.name] if vectors else None)
        except simulate.SimulationError as error:
            raise BlockError(f"{part.name}: {error}") from None
        print(f"{part.name}: {checked} vectors, {wrong} mismatches")
        results.append((part.name, checked, wrong))
    return results


def check(block, routed, liberty, workdir, odb=None):
    """Count the masters per part, simulate every part and measure the taps; return the faults."""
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
    for part, checked, wrong in simulate_parts(block, routed, workdir):
        expected = 2 ** len(next(p for p in block.parts if p.name == part).read().inputs)
        if checked != expected or wrong:
            faults.append(f"{part}: {checked} of {expected} vectors checked, {wrong} mismatches")
    if odb is not None:
        distance, row = tap_distance(odb)
        print(f"farthest point of a row from a tap in it: {distance:.2f} um ({row})")
        if distance > t.TAP_DISTANCE_UM:
            faults.append(f"row {row} reaches {distance:.2f} um from a tap, over {t.TAP_DISTANCE_UM} um")
    return faults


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
    two = commands.add_parser("check", help="count masters per style and simulate the routed netlist")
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
