"""Place and route of a mapped netlist"""

import argparse
import collections
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

from urmux import block as blocks
from urmux import equivalence
from urmux import template as t
from urmux.bdd import eqn, mux4, netlist, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY_CONFIG = ROOT / "signoff/urmux.toml"
SDC = ROOT / "flow/route/constraint.sdc"
PLATFORMS = {"urmux": ("urmux", "flow/platform", "build/lib/urmux_typ_1p20V_25C.lib"),
             "kit": ("ihp-sg13g2", "$FLOW_HOME/platforms/ihp-sg13g2",
                     "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")}
# Icarus runs every vector up to this many inputs; a wider netlist is proven equal instead.
SIMULATED_INPUTS = 16
# a hang guard only: the route is bounded by ORFS's 64 detailed-route iterations
FLOW_LIMIT_S = 3 * 3600
SIGNOFF_LIMIT_S = 3600
# masters without logic, which a routed netlist holds but no mapped one
PHYSICAL = ("urmux_tap", "urmux_fill_1", "urmux_fill_2", "urmux_fill_4")
# Timing-driven global placement removes the buffers of the netlist, the select-line drivers of
# urmux map among them, and the blocks have no timing constraint.
ROUTE_SETTINGS = (("GPL_TIMING_DRIVEN", "0"),)


# the floorplan's margins: whole sites and rows, clear of the supply ring's via stacks
MARGIN_UM = (20.16, 23.10)
SITE_UM = 0.48
ROW_UM = 4.62
PORT_BUFFER = "urmux_buf_2"


class RouteError(ValueError):
    """A netlist, option or flow result that can't be used, or a routed block that fails."""


def expand(path):
    """A path with $FLOW_HOME expanded, a relative one taken from the project's root."""
    if "$FLOW_HOME" in path:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise RouteError("FLOW_HOME is not set")
        path = path.replace("$FLOW_HOME", home)
    path = pathlib.Path(path)
    return path if path.is_absolute() else ROOT / path


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise RouteError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise RouteError(f"{path}: {error}") from None


def modules(text, source):
    """{name: (ports in order, statements text)} of every module of a structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found = {}
    for match in re.finditer(r"\bmodule\s+(\\\S+\s|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name = match.group(1).strip().lstrip("\\")
        if name in found:
            raise RouteError(f"{source}: the module {name} is defined twice")
        ports = [port.strip().lstrip("\\") for port in match.group(2).split(",") if port.strip()]
        found[name] = (ports, match.group(3))
    if not found:
        raise RouteError(f"{source}: no module in the netlist")
    return found


# a statement that computes: an assign whose right side is more than one net, bit or constant, or a
# process
LOGIC = re.compile(r"(?<![\\\w$])assign\s+[^=;]+=(?!\s*(?:\\\S+ |[A-Za-z_][\w$]*(?:\[\d+\])?|1'b[01])\s*;)[^;]*;"
                   r"|(?<![\\\w$])(?:always(?:_comb|_ff|_latch)?|initial)\b[^;]*")
GENERIC_MODELS = (netlist.GENERIC, mux4.GENERIC_MUX4)


def flat_masters(texts, top):
    """Count the cell masters under the top module, every submodule of the files flattened."""
    defined = {}
    for source, text in texts:
        for name, value in modules(text, source).items():
            if name in defined:
                raise RouteError(f"{source}: the module {name} is defined twice")
            defined[name] = (source, value)
    if top not in defined:
        raise RouteError(f"no module {top} in {', '.join(str(s) for s, _ in texts)}")
    counted = {}

    def count(name, trail):
        if name in trail:
            raise RouteError(f"the module {name} instantiates itself")
        if name in counted:
            return counted[name]
        source, (_, body) = defined[name]
        logic = LOGIC.search(body)
        if logic:
            generic = " (the generic models of urmux bdd and urmux map --mux4 have no layout)" \
                if name in GENERIC_MODELS else ""
            raise RouteError(f"{source}: the module {name} holds logic that is no cell instance, "
                             f"{' '.join(logic.group(0).split())[:60]!r}{generic}; a netlist to route holds cells only")
        total = collections.Counter()
        statements = f"module {name} (x);\n{body}\nendmodule\n"
        try:
            found = blocks.instances(statements, source)
        except blocks.BlockError as error:
            if "holds no instance" in str(error):
                found = []
            else:
                raise RouteError(str(error)) from None
        for master, _ in found:
            if master in defined:
                total.update(count(master, trail | {name}))
            else:
                total[master] += 1
        counted[name] = total
        return total

    return count(top, frozenset())


def design_module(texts, design):
    """(ports in order, statements text) of the design's module."""
    for source, text in texts:
        found = modules(text, source)
        if design in found:
            return found[design]
    raise RouteError(f"no module {design} in {', '.join(str(s) for s, _ in texts)}")


def design_ports(texts, design):
    """The ports of the design's module, in order."""
    return design_module(texts, design)[0]


DECLARED = re.compile(r"\b(?:input|output|inout)\b\s*(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]*);")


def port_bits(texts, design):
    """The number of port bits of the design's module: a bus declared [m:n] counts |m - n| + 1."""
    ports, body = design_module(texts, design)
    widths = {}
    for match in DECLARED.finditer(body):
        width = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
        for name in match.group(3).split(","):
            widths[name.strip().lstrip("\\")] = width
    return sum(widths.get(port, 1) for port in ports)


def style_counts(masters, footprint):
    """{style: MUX2 instances} of a master count, each MUX2 placed by its Liberty footprint."""
    families = {footprint[info["cell"]]: style for style, info in netlist.STYLES.items()
                if info["cell"] in footprint}
    counts = collections.Counter()
    for master, number in masters.items():
        family = families.get(footprint.get(master))
        if family is not None:
            counts[family] += number
    return counts


def style_faults(mapped, routed):
    """Faults of a routed block whose MUX2 cells per style differ from the mapped netlist's."""
    faults = []
    for style in sorted(set(mapped) | set(routed)):
        if mapped.get(style, 0) != routed.get(style, 0):
            faults.append(f"{routed.get(style, 0)} MUX2 cells of the style {style} after routing, "
                          f"{mapped.get(style, 0)} in the mapped netlist")
    return faults


def check_ports(equations, ports, design, dual_rail=False):
    """Refuse equations whose inputs and outputs are not exactly the ports of the design, where the
    bits of a bus are one port. A dual-rail design has the complement of every output as well."""
    buses = netlist.buses(equations)
    complements = list(netlist.complement_outputs(equations, design).values()) if dual_rail else []
    signals = set()
    for signal in equations.inputs + equations.outputs + complements:
        bit = netlist.BIT.fullmatch(signal)
        signals.add(bit.group(1) if bit and (bit.group(1) in buses or signal in complements) else signal)
    if set(ports) != signals:
        missing = sorted(signals - set(ports))
        extra = sorted(set(ports) - signals)
        raise RouteError(f"the ports of {design} are not the signals of the equations "
                         f"(not ports: {', '.join(missing) or 'none'}; not signals: {', '.join(extra) or 'none'})")


def cell_areas(lef):
    """{cell: area in um2} of the MACROs of a LEF file."""
    areas, cell = {}, None
    for line in read_text(lef).splitlines():
        fields = line.split()
        if fields[:1] == ["MACRO"] and len(fields) == 2:
            cell = fields[1]
        elif fields[:1] == ["SIZE"] and cell and len(fields) >= 4 and fields[2] == "BY":
            try:
                areas[cell] = float(fields[1]) * float(fields[3])
            except ValueError:
                raise RouteError(f"{lef}: a garbled SIZE of {cell}: {line.strip()!r}") from None
            cell = None
    if not areas:
        raise RouteError(f"{lef}: no MACRO with a SIZE")
    return areas


def taps_per_row(width_um):
    """Taps and endcaps of one row on average: one at each end, and one every two tap distances
    between, offset by one tap distance in every other row."""
    return 2 + width_um / (2 * t.TAP_DISTANCE_UM)


def floorplan(masters, ports, util, areas, buffered=True):
    """(core, die) in um whose utilisation, with taps and port buffers, is at most util percent.

    The core takes whole rows and sites, the row count that brings it nearest to a square, and
    sits the platform's margins from the die's edges."""
    missing = sorted(master for master in masters if master not in areas)
    if missing:
        raise RouteError(f"the LEF has no size for {', '.join(missing)}")
    logic = sum(areas[master] * number for master, number in masters.items())
    if buffered:
        logic += areas[PORT_BUFFER] * ports
    tap = areas[t.TAP_CELL] / ROW_UM
    best = None
    for rows in range(1, 200):
        sites = 1
        while True:
            width = sites * SITE_UM
            used = logic + rows * taps_per_row(width) * tap * ROW_UM
            if used <= util / 100 * width * rows * ROW_UM:
                break
            sites += 1
        height = rows * ROW_UM
        score = abs(width / height - 1)
        if best is None or score < best[0]:
            best = (score, rows, sites)
        if height > width:
            break
    _, rows, sites = best
    x0, y0 = MARGIN_UM
    core = (x0, y0, round(x0 + sites * SITE_UM, 2), round(y0 + rows * ROW_UM, 2))
    die = (round(core[2] + x0, 2), round(core[3] + y0, 2))
    return core, die


def config_text(options, netlists):
    """The ORFS design configuration of one route."""
    lines = [f"# Generated by python -m urmux.route for {options.name}; do not edit.",
             f"export DESIGN_NAME = {options.design}",
             f"export PLATFORM = {PLATFORMS[options.platform][0]}",
             f"export SYNTH_NETLIST_FILES = {' '.join(str(path) for path in netlists)}",
             f"export SDC_FILE = {SDC}"]
    lines.append(f"export CORE_AREA = {' '.join(f'{v:.2f}' for v in options.core)}")
    lines.append(f"export DIE_AREA = 0 0 {options.die[0]:.2f} {options.die[1]:.2f}")
    lines.append(f"export PLACE_DENSITY_LB_ADDON = {options.density_addon:g}")
    settings = dict(ROUTE_SETTINGS)
    settings.update(options.settings)
    lines += [f"export {name} = {value}" for name, value in settings.items()]
    return "\n".join(lines) + "\n"


def flow_environment():
    """The environment less the machine's PDK variable and the calling make's flags."""
    return {key: value for key, value in os.environ.items()
            if key not in ("PDK", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}


def run_flow(options, netlists, folder):
    """Run ORFS to the end; return (exit status, wall time in s, results folder, work folder)."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise RouteError("FLOW_HOME has no ORFS Makefile")
    platform, platform_dir, _ = PLATFORMS[options.platform]
    work = folder / "work"
    work.mkdir(parents=True)
    config = folder / "config.mk"
    config.write_text(config_text(options, netlists))
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={config}", f"PLATFORM={platform}",
               f"PLATFORM_DIR={expand(platform_dir)}", f"WORK_HOME={work}", f"FLOW_HOME={home}",
               f"NUM_CORES={options.cores}", "finish"]
    print(f"route: ORFS on {options.design}, {options.cores} core{'s' if options.cores > 1 else ''}, "
          f"log in {work / 'flow.log'}", flush=True)
    began = time.monotonic()
    with open(work / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        try:
            status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                    env=flow_environment(), timeout=FLOW_LIMIT_S).returncode
        except subprocess.TimeoutExpired:
            status = "time-out"
    results = work / "results" / platform / options.design / "base"
    return status, time.monotonic() - began, results, work


def first_error(log):
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError:
        return "no flow log"
    found = re.search(r"^\[ERROR ([A-Z]+-\d+)\] ?(.*)$", text, re.M)
    return f"{found.group(1)} {found.group(2)[:90]}".strip() if found else ""


def library_table():
    """The [library] table of the library's sign-off configuration."""
    try:
        data = tomllib.loads(read_text(LIBRARY_CONFIG))
    except tomllib.TOMLDecodeError as error:
        raise RouteError(f"{LIBRARY_CONFIG}: {error}") from None
    table = data.get("library")
    if not isinstance(table, dict) or not isinstance(table.get("cells"), list):
        raise RouteError(f"{LIBRARY_CONFIG}: no [library] with cells")
    return table


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    raise RouteError(f"{LIBRARY_CONFIG}: a [library] value of an unexpected kind: {value!r}")


def own_config(name, placed):
    """A sign-off configuration for one routed block: the library's cells that the block holds."""
    table = library_table()
    cells = [cell for cell in table["cells"] if cell in placed]
    if not cells:
        raise RouteError(f"the block {name} holds no cell of the library")
    lines = [f"# Generated by python -m urmux.route for {name}; do not edit.",
             "# The block is judged on the library's cells that it holds.",
             'include = "signoff/urmux.limits.toml"', f'name = "route_{name}"', "",
             "[vars]", f'point = "{name}"', "", "[library]", f"cells = {toml_value(cells)}"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items() if key != "cells"]
    lines += ["", "[routed]", 'odb = "build/block/$point/6_final.odb"', 'gds = "build/block/$point/6_final.gds"']
    return "\n".join(lines) + "\n"


def routed_status(report):
    """(status, items that did not pass) of the routed check in signoff's report."""
    try:
        data = json.loads(pathlib.Path(report).read_text())
        checks = data["checks"]
        routed = checks["routed"] if isinstance(checks, dict) else next(c for c in checks if c["name"] == "routed")
        items = [f"{item['name']} {item['status']}: {item['text']}" for item in routed["items"]
                 if item["status"] != "pass"]
        return routed["status"], items
    except OSError as error:
        raise RouteError(f"{report}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, StopIteration) as error:
        raise RouteError(f"{report}: no routed check with a status ({error!r})") from None


def judge(config, name, folder, cores):
    """Run signoff's routed check on the block; return its faults."""
    out = folder / "signoff"
    command = ["signoff", "run", str(config), "-D", f"point={name}", "--only", "routed", "-v",
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    if shutil.which("signoff") is None:
        return ["signoff is not on PATH, so the block was not judged"]
    print(f"route: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_LIMIT_S)
    except subprocess.TimeoutExpired:
        return [f"signoff ran over {SIGNOFF_LIMIT_S} s"]
    output = result.stdout + result.stderr
    print(output, end="", flush=True)
    (folder / "signoff.log").write_text(output)
    try:
        status, failed = routed_status(out / "report.json")
    except RouteError as error:
        return [f"signoff exit {result.returncode}: {error}"]
    if status != "pass":
        return [f"signoff routed check {status}: {'; '.join(failed) or 'no item failed'}"]
    return []


def simulate_design(equations, routed, design, workdir, style, liberty):
    """Compare the routed netlist with the equations; return (what was run, faults)."""
    if len(equations.inputs) <= SIMULATED_INPUTS:
        try:
            checked, wrong = simulate.run(equations, routed, workdir, style=style, module=design)
        except simulate.SimulationError as error:
            return "Icarus", [f"simulation: {error}"]
        expected = 2 ** len(equations.inputs)
        faults = [] if checked == expected and not wrong else \
            [f"{checked} of {expected} vectors checked, {wrong} mismatches"]
        return f"Icarus, {checked} vectors", faults
    try:
        equal, _ = equivalence.prove_equations(equations, design, routed, liberty, workdir, PHYSICAL,
                                               simulate.dual_rail(style))
    except equivalence.ProofError as error:
        return "cec proof", [f"proof: {error}"]
    return "cec equivalence proof, not a simulation", [] if equal else \
        ["proof: the routed netlist differs from the equations"]


def route(options):
    """Place, route and check one netlist; return the faults."""
    netlists = [pathlib.Path(path).resolve() for path in options.netlists]
    texts = [(path, read_text(path)) for path in netlists]
    mapped = flat_masters(texts, options.design)
    ports = design_ports(texts, options.design)
    equations = None
    if options.eqn:
        source = pathlib.Path(options.eqn)
        try:
            equations = eqn.read(eqn.decode(source.read_bytes(), source), str(source))
        except OSError as error:
            raise RouteError(f"{source}: {error.strerror}") from None
        except eqn.EqnError as error:
            raise RouteError(str(error)) from None
    liberty = expand(PLATFORMS[options.platform][2])
    footprint = blocks.footprints(liberty)
    mapped_styles = style_counts(mapped, footprint)
    dual_rail = [style for style in mapped_styles if simulate.dual_rail(style)]
    if equations is not None:
        check_ports(equations, ports, options.design, bool(dual_rail))
    listed = ", ".join(f"{number} x {style}" for style, number in sorted(mapped_styles.items())) or "none"
    print(f"route: {options.design} holds {sum(mapped.values())} cells, MUX2 per style: {listed}", flush=True)

    # choose the floorplan
    if options.core is None:
        if options.platform != "urmux":
            raise RouteError("--util needs the urmux platform; give --core and --die on the kit's")
        buffered = ("DONT_BUFFER_PORTS", "1") not in options.settings
        options.core, options.die = floorplan(mapped, port_bits(texts, options.design), options.util,
                                              cell_areas(ROOT / "build/lef/urmux.lef"), buffered)
        rows = round((options.core[3] - options.core[1]) / ROW_UM)
        sites = round((options.core[2] - options.core[0]) / SITE_UM)
        print(f"route: core of {rows} rows of {sites} sites for at most {options.util:g}% with taps"
              f"{' and port buffers' if buffered else ''}, die {options.die[0]:.2f} by {options.die[1]:.2f} um",
              flush=True)

    # place and route
    folder = ROOT / "build/block" / options.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    status, wall, results, work = run_flow(options, netlists, folder)
    summary = {"name": options.name, "design": options.design, "flow_status": status, "wall_s": round(wall)}
    if status != 0 or not (results / "6_final.gds").is_file():
        error = first_error(work / "flow.log") or f"make exited {status}"
        (folder / "route.json").write_text(json.dumps(summary | {"faults": [error]}, indent=1) + "\n")
        return [f"ORFS did not finish: {error} (see {work / 'flow.log'})"]
    for suffix in ("odb", "gds", "def", "v"):
        shutil.copy(results / f"6_final.{suffix}", folder / f"6_final.{suffix}")
    print(f"route: ORFS took {wall:.0f} s", flush=True)
    logs = work / "logs" / PLATFORMS[options.platform][0] / options.design / "base"
    try:
        final = json.loads(read_text(logs / "6_report.json"))
        summary["utilisation_pct"] = round(100 * final["finish__design__instance__utilization"], 2)
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RouteError(f"{logs / '6_report.json'}: no utilisation ({error!r})") from None
    print(f"route: achieved utilisation {summary['utilisation_pct']}%, taps and port buffers included", flush=True)

    # count the masters per style
    faults = []
    routed_masters = flat_masters([(folder / "6_final.v", read_text(folder / "6_final.v"))], options.design)
    placed = blocks.components(folder / "6_final.def")
    routed_styles = style_counts(routed_masters, footprint)
    for master, number in sorted(placed.items()):
        print(f"  {master}: {number}")
    faults += style_faults(mapped_styles, routed_styles)

    # simulate or prove the function
    if equations is not None:
        what, wrong = simulate_design(equations, folder / "6_final.v", options.design, folder / "function",
                                      "kit" if options.platform == "kit" else (dual_rail or ["cmos"])[0], liberty)
        print(f"route: {what}: {'; '.join(wrong) or 'no mismatch'}", flush=True)
        faults += wrong
        summary["function"] = what

    # taps of the Urmux rows, and the sign-off of the block
    if options.platform == "urmux":
        try:
            distance, row = blocks.tap_distance(folder / "6_final.odb")
        except blocks.BlockError as error:
            faults.append(str(error))
        else:
            print(f"route: farthest point of a row from a tap in it: {distance:.2f} um ({row})", flush=True)
            if distance > t.TAP_DISTANCE_UM:
                faults.append(f"row {row} reaches {distance:.2f} um from a tap, over {t.TAP_DISTANCE_UM} um")
        if options.config == "none":
            print("route: not judged by signoff (--config none)", flush=True)
            summary["signoff"] = "not run"
        else:
            config = options.config
            if config is None:
                config = folder / "signoff.toml"
                config.write_text(own_config(options.name, placed))
                print(f"route: wrote {config.relative_to(ROOT)} with the library cells that the block holds", flush=True)
            judged = judge(pathlib.Path(config).resolve(), options.name, folder, options.cores)
            summary["signoff"] = "; ".join(judged) or "routed passed"
            faults += judged
    else:
        print("route: the kit platform's block holds no Urmux cell, so signoff does not judge it", flush=True)
        summary["signoff"] = "not run on the kit platform"
    (folder / "route.json").write_text(json.dumps(summary | {"faults": faults}, indent=1) + "\n")
    return faults


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m urmux.route", description=__doc__)
    parser.add_argument("netlists", nargs="+", help="the mapped netlist files")
    parser.add_argument("--design", required=True, help="the top module")
    parser.add_argument("--name", help="the block's folder in build/block (default: the design)")
    parser.add_argument("--eqn", help="equations whose inputs and outputs are the design's ports")
    parser.add_argument("--util", type=float, default=70, help="core utilisation in percent (default 70)")
    parser.add_argument("--core", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="the core in um, instead of --util")
    parser.add_argument("--die", type=float, nargs=2, metavar=("WIDTH", "HEIGHT"), help="the die in um, with --core")
    parser.add_argument("--density-addon", type=float, default=0.1,
                        help="ORFS's PLACE_DENSITY_LB_ADDON (default 0.1)")
    parser.add_argument("--platform", choices=sorted(PLATFORMS), default="urmux")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a further ORFS variable (repeatable)")
    parser.add_argument("--config", help="the sign-off configuration that judges the block, or none "
                                         "(default: one written for the block's cells)")
    parser.add_argument("--cores", type=int, default=2, help="cores for ORFS and signoff (default 2)")
    options = parser.parse_args(argv)
    options.name = options.name or options.design
    for value, what in ((options.design, "--design"), (options.name, "--name")):
        if not re.fullmatch(r"[A-Za-z_]\w*", value):
            raise RouteError(f"{what} {value!r} is no plain name")
    if (options.core is None) != (options.die is None):
        raise RouteError("--core and --die go together")
    if options.core is None and not 5 <= options.util <= 95:
        raise RouteError(f"--util {options.util:g} lies outside 5 to 95 percent")
    if not 0 <= options.density_addon < 1:
        raise RouteError("--density-addon must lie in [0, 1)")
    if options.cores < 1:
        raise RouteError("--cores must be at least 1")
    settings = []
    for entry in options.set:
        name, sep, value = entry.partition("=")
        if not sep or not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise RouteError(f"--set {entry!r} is not NAME=VALUE")
        settings.append((name, value))
    options.settings = settings
    return options


def main(argv=None):
    try:
        options = parse(argv)
        faults = route(options)
    except (RouteError, blocks.BlockError) as error:
        print(f"route: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"route {options.name}: {'FAIL' if faults else 'PASS'}, {len(faults)} faults, in build/block/{options.name}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
