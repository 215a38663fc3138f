"""Routability study of the mapped BDD netlists"""

import argparse
import collections
import concurrent.futures
import csv
import io
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

from urmux import block as blocks
from urmux import equivalence, route
from urmux import template as t
from urmux.bdd import benchmark

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = ROOT / "flow/study/study.toml"
RESULTS = ROOT / "flow/study/results.csv"
PLOT = ROOT / "doc/routability.png"
PENDING = ROOT / "signoff/pending"
SITE_UM = 0.48
STYLES = ("cmos", "ptl", "tg", "kit")
PENDING_PREFIX = "plan:study:"
SPACER = "CORE_SPACER"
# the recorded utilisation is rounded to 0.01 points, so a CI point may differ by that much
DRIFT_PCT = 0.01
# a hang guard only: the route is bounded by ORFS's 64 detailed-route iterations
FLOW_LIMIT_S = 3 * 3600
COLUMNS = ("point", "netlist", "style", "sites", "core_width_um", "core_area_um2", "cell_area_um2",
           "utilisation_pct", "legalised", "density", "iterations", "violations", "wall_s", "function",
           "error", "clean")
LIBERTY = {"urmux": "build/lib/urmux_typ_1p20V_25C.lib",
           "kit": "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}


class StudyError(ValueError):
    """A study description, flow output or record that can't be read."""


@dataclass
class Platform:
    name: str
    platform: str
    platform_dir: str
    row_height: float
    core_origin: tuple
    overrides: list


@dataclass
class Netlist:
    name: str
    rows: int
    die: tuple
    check: str
    parts: list
    ripple_adder: int
    widths: dict


@dataclass
class Study:
    density_addon: float
    ci_target: float
    ci_netlist: str
    platforms: dict
    netlists: list

    def netlist(self, name):
        for netlist in self.netlists:
            if netlist.name == name:
                return netlist
        raise StudyError(f"no netlist {name!r} in the study")


@dataclass(frozen=True)
class Point:
    netlist: str
    style: str
    sites: int

    @property
    def name(self):
        return f"study_{self.netlist}_{self.style}_w{self.sites:03d}"

    @property
    def design(self):
        return f"study_{self.netlist}_{self.style}"


def platform_of(style):
    return "kit" if style == "kit" else "urmux"


def expand(path):
    """A path of the study file: $FLOW_HOME expanded, a relative one taken from the project's root."""
    if "$FLOW_HOME" in path:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise StudyError("FLOW_HOME is not set")
        path = path.replace("$FLOW_HOME", home)
    path = pathlib.Path(path)
    return path if path.is_absolute() else ROOT / path


def keys(table, required, optional, where):
    if not isinstance(table, dict):
        raise StudyError(f"{where} is not a table")
    missing = set(required) - set(table)
    unknown = set(table) - set(required) - set(optional)
    if missing or unknown:
        raise StudyError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{where} is not a number")
    return float(value)


def load(path=STUDY):
    """Read the study file and check every entry."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    keys(data, ("density_addon", "ci_target", "ci_netlist", "platform", "netlist"), (), str(path))
    addon = number(data["density_addon"], "density_addon")
    target = number(data["ci_target"], "ci_target")
    if not 0 <= addon < 1 or not 0 < target < 1:
        raise StudyError(f"{path}: density_addon must lie in [0, 1) and ci_target in (0, 1)")
    keys(data["platform"], ("urmux", "kit"), (), "[platform]")
    platforms = {}
    for name, entry in data["platform"].items():
        where = f"[platform.{name}]"
        keys(entry, ("platform", "platform_dir", "row_height", "core_origin"), ("override",), where)
        overrides = []
        for override in entry.get("override", []):
            keys(override, ("name", "reason"), ("value", "file"), f"{where} override")
            if ("value" in override) == ("file" in override):
                raise StudyError(f"{where} override {override['name']}: give a value or a file")
            value = str(expand(override["file"])) if "file" in override else str(override["value"])
            overrides.append((override["name"], value, override["reason"]))
        origin = entry["core_origin"]
        if not isinstance(origin, list) or len(origin) != 2:
            raise StudyError(f"{where}: core_origin needs two numbers")
        platforms[name] = Platform(name, entry["platform"], entry["platform_dir"],
                                   number(entry["row_height"], f"{where} row_height"),
                                   tuple(number(v, f"{where} core_origin") for v in origin), overrides)
    netlists = []
    for entry in data["netlist"]:
        where = f"netlist {entry.get('name', '?')}"
        keys(entry, ("name", "rows", "die", "check", "widths"), ("parts", "ripple_adder"), where)
        if ("parts" in entry) == ("ripple_adder" in entry):
            raise StudyError(f"{where}: give parts or ripple_adder")
        if entry["check"] not in ("simulation", "proof"):
            raise StudyError(f"{where}: check must be simulation or proof")
        if not isinstance(entry["rows"], int) or entry["rows"] < 1:
            raise StudyError(f"{where}: rows must be a whole number")
        parts = []
        for part in entry.get("parts", []):
            keys(part, ("name", "equations"), (), f"{where} part")
            parts.append((part["name"], ROOT / part["equations"]))
        keys(entry["widths"], STYLES, (), f"{where} widths")
        widths = {}
        for style, span in entry["widths"].items():
            if (not isinstance(span, list) or len(span) != 3 or not all(isinstance(v, int) for v in span)
                    or span[2] < 1 or span[0] > span[1] or span[0] < 1):
                raise StudyError(f"{where} widths {style}: needs [first, last, step] in whole sites")
            widths[style] = tuple(span)
        die = entry["die"]
        if not isinstance(die, list) or len(die) != 2:
            raise StudyError(f"{where}: die needs a width and a height")
        netlists.append(Netlist(entry["name"], entry["rows"], tuple(number(v, f"{where} die") for v in die),
                                entry["check"], parts, int(entry.get("ripple_adder", 0)), widths))
    study = Study(addon, target, data["ci_netlist"], platforms, netlists)
    study.netlist(study.ci_netlist)
    for point in points(study):
        core_area(study, point)
    return study


def points(study, netlists=None, styles=None):
    """Every point of the sweep, the larger netlists first."""
    found = []
    for netlist in sorted(study.netlists, key=lambda n: -n.rows):
        if netlists and netlist.name not in netlists:
            continue
        for style in STYLES:
            if styles and style not in styles:
                continue
            first, last, step = netlist.widths[style]
            found += [Point(netlist.name, style, sites) for sites in range(first, last + 1, step)]
    return found


def core_area(study, point):
    """(x0, y0, x1, y1) of the point's core in um, which must leave the die's margin on every side."""
    netlist = study.netlist(point.netlist)
    platform = study.platforms[platform_of(point.style)]
    x0, y0 = platform.core_origin
    x1 = round(x0 + point.sites * SITE_UM, 4)
    y1 = round(y0 + netlist.rows * platform.row_height, 4)
    width, height = netlist.die
    if x1 > width - x0 + 1e-6 or y1 > height - y0 + 1e-6:
        raise StudyError(f"{point.name}: the core ({x1} by {y1} um) leaves less margin than {x0} by {y0} um "
                         f"in the die of {width} by {height} um")
    return x0, y0, x1, y1


def equations_file(netlist):
    """The ripple adder's equations, written from the BDD benchmark."""
    path = ROOT / "build/study" / f"adder{netlist.ripple_adder}.eqn"
    text = f"# {netlist.ripple_adder}-bit ripple adder of urmux.bdd.benchmark\n"
    text += benchmark.ripple_adder(netlist.ripple_adder)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def block_of(study, netlist_name, style):
    netlist = study.netlist(netlist_name)
    if netlist.ripple_adder:
        parts = [(f"adder{netlist.ripple_adder}", equations_file(netlist))]
    else:
        parts = netlist.parts
    return blocks.Block(f"study_{netlist_name}_{style}",
                        [blocks.Part(name, equations, style) for name, equations in parts])


def netlist_folder(netlist_name, style):
    return ROOT / "build/study/netlists" / f"{netlist_name}_{style}"


def write_netlists(study, netlist_name, style):
    """Map the netlist to the style; return the files for ORFS."""
    block = block_of(study, netlist_name, style)
    folder = netlist_folder(netlist_name, style)
    shutil.rmtree(folder, ignore_errors=True)
    return blocks.write_netlists(block, folder)


def study_config(style):
    """The sign-off configuration that judges a routed point of one Urmux style."""
    return ROOT / f"signoff/study_{style}.toml"


def route_command(study, point, judged):
    """The make route command of one point, single-threaded; judged by the style's sign-off
    configuration, or not judged."""
    platform = study.platforms[platform_of(point.style)]
    netlist = study.netlist(point.netlist)
    files = sorted(netlist_folder(point.netlist, point.style).glob("*.v"))
    if not files:
        raise StudyError(f"{point.name}: no mapped netlist in {netlist_folder(point.netlist, point.style)}")
    core = " ".join(f"{v:.2f}" for v in core_area(study, point))
    config = study_config(point.style).relative_to(ROOT) if judged and point.style != "kit" else "none"
    command = ["make", "--no-print-directory", "route", f"NETLIST={' '.join(str(f) for f in files)}",
               f"DESIGN={point.design}", f"NAME={point.name}", f"CORE={core}",
               f"DIE={netlist.die[0]:.2f} {netlist.die[1]:.2f}", f"DENSITY_ADDON={study.density_addon}",
               f"ROUTE_PLATFORM={platform_of(point.style)}", f"CONFIG={config}", "NUM_CORES=1"]
    if platform.overrides:
        command.append("ROUTE_SET=" + " ".join(f"{name}={value}" for name, value, _ in platform.overrides))
    return command


def folder_of(point):
    return ROOT / "build/block" / point.name


def flow_paths(study, point):
    platform = study.platforms[platform_of(point.style)]
    work = folder_of(point) / "work"
    results = work / "results" / platform.platform / point.design / "base"
    logs = work / "logs" / platform.platform / point.design / "base"
    return work, results, logs


def run_flow(study, point, judged=False):
    """Run make route on one point; return (its exit status, wall time in s, its summary)."""
    command = route_command(study, point, judged)
    folder = folder_of(point)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{point.name}.route.log"
    began = time.monotonic()
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_LIMIT_S).returncode
        except subprocess.TimeoutExpired:
            status = "time-out"
    wall = time.monotonic() - began
    try:
        summary = json.loads((folder / "route.json").read_text())
    except (OSError, json.JSONDecodeError):
        summary = {"flow_status": None, "faults": [f"make route exited {status} with no summary, see {log}"]}
    if isinstance(status, int) and status == 0 and summary.get("faults"):
        raise StudyError(f"{point.name}: make route passed with faults in its summary")
    if folder.is_dir():
        shutil.move(log, folder / "route.log")
    return status, wall, summary


def parse_measure(text):
    """Core area, rows and non-fill cell area (um2) and masters from the output of measure.tcl."""
    dbu, core, rows, area, masters, ended = None, None, 0, 0, collections.Counter(), False
    for number_, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("dbu", "core", "row", "inst", "end"):
            continue
        try:
            if fields[0] == "dbu" and len(fields) == 2:
                dbu = int(fields[1])
            elif fields[0] == "core" and len(fields) == 5:
                core = [int(v) for v in fields[1:]]
            elif fields[0] == "row" and len(fields) == 6:
                [int(v) for v in fields[2:]]
                rows += 1
            elif fields[0] == "inst" and len(fields) == 6:
                width, height = int(fields[4]), int(fields[5])
                if fields[3] != SPACER:
                    area += width * height
                    masters[fields[2]] += 1
            elif fields[0] == "end" and len(fields) == 1:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise StudyError(f"measure line {number_} is garbled: {line!r}") from None
    if not dbu or core is None or not rows or not ended:
        raise StudyError("the measure printed no units, core, rows or end")
    core_um2 = (core[2] - core[0]) * (core[3] - core[1]) / dbu ** 2
    if core_um2 <= 0:
        raise StudyError("the core has no area")
    return {"core_area_um2": core_um2, "cell_area_um2": area / dbu ** 2, "rows": rows, "masters": masters}


def measure(odb):
    odb = pathlib.Path(odb).resolve()
    if not odb.is_file():
        raise StudyError(f"{odb}: no such file")
    env = dict(os.environ, URMUX_ODB=str(odb))
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow/study/measure.tcl")],
                                env=env, cwd=odb.parent, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"openroad on {odb}: {error}") from None
    if result.returncode:
        raise StudyError(f"openroad failed on {odb}: {result.stderr.strip()[-400:]}")
    return parse_measure(result.stdout)


def route_figures(route):
    """(iterations, violations after the last) of a detailed route's metrics."""
    prefix = "detailedroute__route__drc_errors__iter:"
    iterations = sorted(int(key[len(prefix):]) for key in route if key.startswith(prefix))
    if not iterations or "detailedroute__route__drc_errors" not in route:
        raise StudyError("the route metrics hold no detailed-route iteration")
    if iterations != list(range(len(iterations))):
        raise StudyError(f"the route metrics skip iterations: {iterations}")
    last = route[f"{prefix}{iterations[-1]}"]
    if last != route["detailedroute__route__drc_errors"]:
        raise StudyError(f"the last iteration has {last} violations and the total {route['detailedroute__route__drc_errors']}")
    return len(iterations), int(last)


def first_error(log):
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError:
        return "no flow log"
    found = re.search(r"^\[ERROR ([A-Z]+-\d+)\] ?(.*)$", text, re.M)
    return f"{found.group(1)} {found.group(2)[:90]}".strip() if found else ""


def ripple_slices(bits):
    """Vectors that drive every bit slice of the ripple adder through all 8 of its local inputs.

    A slice's carry-in is an internal net, so it is set through the lower bits: either carried
    from c0 along a chain of propagating bits, or made by the bit below (generate or kill). The
    bits above take two fixed patterns.
    """
    inputs = ["c0"] + [f"{v}{i}" for i in range(bits) for v in ("a", "b")]
    vectors, seen = [], set()
    for i in range(bits):
        for a in (0, 1):
            for b in (0, 1):
                for carry in (0, 1):
                    for chain in ("propagate", "generate"):
                        for above in (0, 1):
                            values = {"c0": carry, f"a{i}": a, f"b{i}": b}
                            for j in range(i):
                                if chain == "propagate":
                                    values[f"a{j}"], values[f"b{j}"] = 1, 0
                                else:
                                    values[f"a{j}"] = values[f"b{j}"] = carry
                                    values["c0"] = 1 - carry if j == 0 else values["c0"]
                            for j in range(i + 1, bits):
                                values[f"a{j}"] = above * (j % 2)
                                values[f"b{j}"] = above * (1 - j % 2)
                            if benchmark.adder_reference(f"c{i}", values) != carry:
                                raise StudyError(f"slice {i}: the vector does not carry {carry} in")
                            key = tuple(values[name] for name in inputs)
                            if key not in seen:
                                seen.add(key)
                                vectors.append(values)
    return vectors


def mapped_masters(study, netlist_name, style):
    """Count the masters of the mapped parts, the top module left out."""
    counter = collections.Counter()
    for part in block_of(study, netlist_name, style).parts:
        path = netlist_folder(netlist_name, style) / f"{part.name}.v"
        try:
            counter.update(master for master, _ in blocks.instances(path.read_text(), path))
        except OSError as error:
            raise StudyError(f"{path}: {error.strerror}") from None
    return counter


def check_function(study, point, measured):
    """Check the routed netlist of one point; return (what was checked, faults)."""
    netlist = study.netlist(point.netlist)
    block = block_of(study, point.netlist, point.style)
    folder = folder_of(point)
    routed = folder / "6_final.v"
    liberty = expand(LIBERTY[platform_of(point.style)])
    faults = []
    try:
        placed = blocks.instances(routed.read_text(), routed)
    except OSError as error:
        return "not run", [f"{routed}: {error.strerror}"]
    except blocks.BlockError as error:
        return "not run", [str(error)]

    # the same netlist as mapped, in the mapped style
    logic = collections.Counter(master for master, _ in placed)
    mapped = mapped_masters(study, point.netlist, point.style)
    if logic != mapped:
        faults.append(f"the routed netlist holds {dict(logic)}, the mapped one {dict(mapped)}")
    placed_logic = collections.Counter({m: n for m, n in measured["masters"].items() if m in mapped})
    if placed_logic != mapped:
        faults.append(f"the placed block holds {dict(placed_logic)} of the mapped masters {dict(mapped)}")
    faults += blocks.style_faults(block, blocks.count_masters(block, placed), blocks.footprints(liberty))

    # simulate every vector, or prove and simulate the slices
    workdir = folder / "function"
    if netlist.check == "simulation":
        for part, checked, wrong in blocks.simulate_parts(block, routed, workdir):
            expected = 2 ** len(next(p for p in block.parts if p.name == part).read().inputs)
            if checked != expected or wrong:
                faults.append(f"{part}: {checked} of {expected} vectors checked, {wrong} mismatches")
        what = "Icarus, every vector"
    else:
        try:
            equal, _ = equivalence.prove(block, routed, liberty, workdir / "proof")
        except equivalence.ProofError as error:
            equal = False
            faults.append(f"proof: {error}")
        else:
            if not equal:
                faults.append("proof: the routed netlist differs from the equations")
        vectors = ripple_slices(netlist.ripple_adder)
        part = block.parts[0].name
        for name, checked, wrong in blocks.simulate_parts(block, routed, workdir / "slices", {part: vectors}):
            if checked != len(vectors) or wrong:
                faults.append(f"{name}: {checked} of {len(vectors)} slice vectors checked, {wrong} mismatches")
        what = f"cec proof, {len(vectors)} slice vectors"

    # taps of the Urmux rows
    if platform_of(point.style) == "urmux":
        distance, row = blocks.tap_distance(folder / "6_final.odb")
        if distance > t.TAP_DISTANCE_UM:
            faults.append(f"row {row} reaches {distance:.2f} um from a tap")
    return what, faults


def run_point(study, point, judged=False):
    """Route one point and measure it; return its record."""
    status, wall, routed = run_flow(study, point, judged)
    work, results, logs = flow_paths(study, point)
    finished = routed.get("flow_status") == 0 and (folder_of(point) / "6_final.gds").is_file()
    record = {"point": point.name, "netlist": point.netlist, "style": point.style, "sites": point.sites,
              "core_width_um": round(point.sites * SITE_UM, 2), "wall_s": round(wall), "legalised": "no",
              "density": "", "iterations": "", "violations": "", "function": "not run",
              "error": "" if finished else first_error(work / "flow.log") or "; ".join(routed.get("faults", [])),
              "clean": False, "signoff": routed.get("signoff", "not run")}
    try:
        odb = folder_of(point) / "6_final.odb" if finished else results / "2_floorplan.odb"
        measured = measure(odb)
        if measured["rows"] != study.netlist(point.netlist).rows:
            raise StudyError(f"{measured['rows']} rows placed, {study.netlist(point.netlist).rows} asked")
        record["core_area_um2"] = round(measured["core_area_um2"], 2)
        record["cell_area_um2"] = round(measured["cell_area_um2"], 2)
        record["utilisation_pct"] = round(100 * measured["cell_area_um2"] / measured["core_area_um2"], 2)
        if (results / "3_5_place_dp.odb").is_file():
            record["legalised"] = "yes"
        density = re.search(r"Placement density is ([\d.]+)", (logs / "3_3_place_gp.log").read_text()) \
            if (logs / "3_3_place_gp.log").is_file() else None
        record["density"] = f"{float(density.group(1)):.3f}" if density else ""
        if (logs / "5_2_route.json").is_file():
            route = json.loads((logs / "5_2_route.json").read_text())
            record["iterations"], record["violations"] = route_figures(route)
        if finished:
            record["function"], faults = check_function(study, point, measured)
            faults += routed.get("faults", [])
            if faults:
                record["function"] = "FAIL: " + "; ".join(faults)[:300]
            else:
                record["function"] += ", pass"
            record["clean"] = record["violations"] == 0 and not faults
    except (StudyError, blocks.BlockError, OSError, json.JSONDecodeError) as error:
        record["error"] = (record["error"] + "; " if record["error"] else "") + str(error)[:300]
        record.setdefault("core_area_um2", "")
        record.setdefault("cell_area_um2", "")
        record.setdefault("utilisation_pct", "")
        record["clean"] = False
    (folder_of(point) / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def summary(record):
    if record["legalised"] != "yes":
        outcome = f"not legalised {record['error']}".strip()
    elif record["violations"] == "":
        outcome = f"not routed {record['error']}".strip()
    else:
        outcome = f"{record['violations']} violations in {record['iterations']} iterations, {record['function']}"
    return f"{record['point']}: {record['utilisation_pct']}%, {outcome}, {record['wall_s']} s"


def run_points(study, selected, jobs, judged=False):
    """Route the points, jobs at a time, judged by signoff or not; return their records in the
    given order."""
    for netlist_name, style in sorted({(p.netlist, p.style) for p in selected}):
        print(f"mapping {netlist_name} to {style}", flush=True)
        write_netlists(study, netlist_name, style)
    records = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, study, point, judged): point for point in selected}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            point = futures[future]
            records[point] = future.result()
            print(f"[{done}/{len(selected)}] {summary(records[point])}", flush=True)
    return [records[point] for point in selected]


def utilisation(record):
    value = record["utilisation_pct"]
    if value == "" or value is None:
        raise StudyError(f"{record['point']}: no achieved utilisation")
    return float(value)


def highest_clean(records):
    """The clean record with the highest achieved utilisation, or None."""
    clean = [r for r in records if r["clean"]]
    return max(clean, key=utilisation) if clean else None


def nearest(records, target_pct):
    """The record whose achieved utilisation lies nearest the target; the higher one on a tie."""
    measured = [r for r in records if r["utilisation_pct"] not in ("", None)]
    if not measured:
        raise StudyError("no record with an achieved utilisation")
    return min(measured, key=lambda r: (abs(utilisation(r) - target_pct), -utilisation(r)))


def refinement(records):
    """Points between each style's highest clean point and the least utilised failing point above it,
    at every whole site, which the sweep's step skipped."""
    found = []
    groups = dict.fromkeys((r["netlist"], r["style"]) for r in records)
    for netlist_name, style in groups:
        mine = [r for r in records if (r["netlist"], r["style"]) == (netlist_name, style)]
        best = highest_clean(mine)
        if best is None:
            continue
        above = [r for r in mine if not r["clean"] and r["utilisation_pct"] not in ("", None)
                 and utilisation(r) > utilisation(best)]
        if not above:
            continue
        failing = min(above, key=utilisation)
        done = {int(r["sites"]) for r in mine}
        low, high = sorted((int(best["sites"]), int(failing["sites"])))
        found += [Point(netlist_name, style, sites) for sites in range(low + 1, high) if sites not in done]
    return found


def commit():
    """The commit of the working tree, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if dirty else head


def provenance(command, made_at, selection=None):
    """The header line of a results file that names the run of its rows."""
    if selection is None:
        return f"Generated by {command} at commit {made_at}; do not edit."
    return f"The rows of {selection} were generated by {command} at commit {made_at}; do not edit."


def selection_of(groups):
    """The netlists and styles of a partial sweep, in words."""
    styles = [style for style in STYLES if style in {style for _, style in groups}]
    names = sorted({name for name, _ in groups})
    return (f"the style{'s' if len(styles) > 1 else ''} {', '.join(styles)} on the "
            f"netlist{'s' if len(names) > 1 else ''} {', '.join(names)}")


def write_results(records, path, command, made_at, header=None):
    """Write the records under one header line, or under the given lines of a merged file."""
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for record in records:
        writer.writerow({key: record.get(key, "") for key in COLUMNS})
    lines = header if header is not None else [provenance(command, made_at)]
    pathlib.Path(path).write_text("".join(f"# {line}\n" for line in lines) + out.getvalue())


def results_header(path=RESULTS):
    """The header lines of a results file, without their marks."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    if not header or not header[0].startswith("Generated by "):
        raise StudyError(f"{path}: the first line does not name the run that generated it")
    return header


def merge(earlier, header, records, command, made_at):
    """(records, header) of a partial sweep written into an earlier record.

    The earlier rows of every netlist and style outside the sweep stay as they were and in their
    order, the sweep's own groups are replaced, and its header line replaces an earlier one of the
    same selection.
    """
    groups = {(r["netlist"], r["style"]) for r in records}
    if not groups:
        raise StudyError("the partial sweep has no record to merge")
    selection = selection_of(groups)
    line = provenance(command, made_at, selection)
    kept = [r for r in earlier if (r["netlist"], r["style"]) not in groups]
    lines = [h for h in header if not (selection_groups(h) and selection_groups(h) <= groups)] + [line]
    return kept + list(records), lines


def selection_groups(line):
    """The (netlist, style) groups that a header line of a partial sweep names, or an empty set."""
    found = re.match(r"The rows of the styles? (.+?) on the netlists? (.+?) were generated by ", line)
    if not found:
        return set()
    return {(name, style) for style in found.group(1).split(", ") for name in found.group(2).split(", ")}


def read_results(path=RESULTS):
    """The records of the last sweep, as written by write_results."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise StudyError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    records = []
    for number_, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise StudyError(f"{path}: line {number_} has the wrong number of fields")
        try:
            row["sites"] = int(row["sites"])
            if row["utilisation_pct"] != "":
                float(row["utilisation_pct"])
            if row["style"] not in STYLES or row["clean"] not in ("True", "False"):
                raise ValueError
        except ValueError:
            raise StudyError(f"{path}: line {number_} is garbled") from None
        row["clean"] = row["clean"] == "True"
        records.append(row)
    if not records:
        raise StudyError(f"{path}: no record")
    return records


def table(records, best=None, signoff_results=None):
    """Markdown tables: every point, then the highest clean point per netlist and style."""
    lines = []
    for netlist_name in dict.fromkeys(r["netlist"] for r in records):
        lines += [f"Netlist `{netlist_name}`", "",
                  "| Style | Sites | Core width (um) | Achieved utilisation | Legalised | Density | "
                  "Iterations | Violations | Wall time (s) | Function |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for record in sorted((r for r in records if r["netlist"] == netlist_name),
                             key=lambda r: (STYLES.index(r["style"]), r["sites"])):
            legal = record["legalised"] if record["legalised"] == "yes" else f"no {record['error']}".strip()
            lines.append(f"| {record['style']} | {record['sites']} | {record['core_width_um']} | "
                         f"{record['utilisation_pct']}% | {legal} | {record['density']} | "
                         f"{record['iterations']} | {record['violations']} | {record['wall_s']} | "
                         f"{record['function']} |")
        lines.append("")
    if best is None:
        return "\n".join(lines)
    lines += ["| Netlist | Style | Highest clean point | Achieved utilisation | Function | Routed check |",
              "|---|---|---|---|---|---|"]
    for (netlist_name, style), record in best.items():
        if record is None:
            lines.append(f"| {netlist_name} | {style} | none | | | |")
            continue
        routed = "none for the kit style" if style == "kit" else \
            (signoff_results or {}).get(record["point"], "not run")
        lines.append(f"| {netlist_name} | {style} | {record['point']} | {record['utilisation_pct']}% | "
                     f"{record['function']} | {routed} |")
    return "\n".join(lines) + "\n"


def plot(records, path, header):
    """Violations against achieved utilisation, one panel per style and netlist, titled with the
    header lines of the record."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = list(dict.fromkeys(r["netlist"] for r in records))
    figure, axes = pyplot.subplots(len(STYLES), len(names), figsize=(6 * len(names), 2.6 * len(STYLES)),
                                   squeeze=False)
    colours = {"cmos": "tab:blue", "ptl": "tab:orange", "tg": "tab:red", "kit": "tab:green"}
    routed_top = max([int(r["violations"]) for r in records if r["violations"] not in ("", None)] + [1])
    band = 10 ** (len(str(routed_top)) + 1)
    for column, name in enumerate(names):
        span = [utilisation(r) for r in records if r["netlist"] == name and r["utilisation_pct"] not in ("", None)]
        for row, style in enumerate(STYLES):
            axis = axes[row][column]
            mine = sorted((r for r in records if r["netlist"] == name and r["style"] == style
                           and r["utilisation_pct"] not in ("", None)), key=utilisation)
            routed = [r for r in mine if r["violations"] not in ("", None)]
            clean = [r for r in routed if r["clean"]]
            axis.plot([utilisation(r) for r in routed], [int(r["violations"]) for r in routed], marker="o",
                      color=colours[style], linestyle="-", label="routed")
            axis.plot([utilisation(r) for r in clean], [0] * len(clean), marker="o", color="black",
                      markersize=3, linestyle="none", label="clean")
            unrouted = [r for r in mine if r["violations"] in ("", None)]
            axis.plot([utilisation(r) for r in unrouted], [band] * len(unrouted), marker="x",
                      color=colours[style], linestyle="none", label="not legalised or not routed")
            axis.set_yscale("symlog", linthresh=1)
            axis.set_yticks([0, 1, 10, band], ["0", "1", "10", "no route"])
            axis.set_ylim(-0.5, band * 3)
            axis.set_xlim(min(span) - 1, max(span) + 1)
            axis.axvline(70, color="grey", linestyle=":", linewidth=0.8)
            axis.set_title(f"{style}, netlist {name}", fontsize=9)
            axis.set_ylabel("violations", fontsize=8)
            if row == len(STYLES) - 1:
                axis.set_xlabel("achieved utilisation, taps and ties included (%)", fontsize=8)
            axis.legend(fontsize=6, loc="center left")
    made = "\n".join(line.removesuffix("; do not edit.") for line in header)
    figure.suptitle(f"Detailed-route violations after the last iteration\n{made}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": made.replace("\n", ". ")})
    pyplot.close(figure)


def judge_point(point):
    """Judge one routed point with its style's sign-off configuration; return (passed, what it said)."""
    faults = route.judge(study_config(point.style), point.name, folder_of(point), 1)
    return not faults, "; ".join(faults) or "routed passed"


def sweep(study, jobs, netlists=None, styles=None, routed_check=True, command="make study-routability"):
    made_at = commit()
    selected = points(study, netlists, styles)
    partial = len(selected) != len(points(study))

    # read the earlier record first, so that a partial sweep can't end without one to merge into
    if partial:
        earlier, header = read_results(RESULTS), results_header(RESULTS)
    print(f"routability sweep: {len(selected)} points, {jobs} at a time, commit {made_at}", flush=True)
    began = time.monotonic()
    records = run_points(study, selected, jobs)

    # route every site between the highest clean point and the next failing one
    finer = refinement(records)
    if finer:
        print(f"refining: {len(finer)} points between the highest clean and the next failing width", flush=True)
        records += run_points(study, finer, jobs)
    best = {}
    for netlist in study.netlists:
        for style in STYLES:
            mine = [r for r in records if r["netlist"] == netlist.name and r["style"] == style]
            if mine:
                best[(netlist.name, style)] = highest_clean(mine)
    verdicts, failures = {}, []
    if routed_check:
        for (netlist_name, style), record in best.items():
            if record is not None and style != "kit":
                passed, said = judge_point(Point(netlist_name, style, int(record["sites"])))
                verdicts[record["point"]] = ("pass: " if passed else "FAIL: ") + said
                if not passed:
                    failures.append(f"{record['point']}: {said}")
    if partial:
        every, header = merge(earlier, header, records, command, made_at)
    else:
        every, header = records, [provenance(command, made_at)]
    write_results(every, RESULTS, command, made_at, header)
    plot(every, PLOT, header)
    text = table(records, best, verdicts)
    out = ROOT / "build/study/table.md"
    out.write_text(f"Routability study, {command} at commit {made_at}\n\n" + text)
    print(f"\nRoutability study, {command} at commit {made_at}, {time.monotonic() - began:.0f} s\n")
    print(text, end="")
    print(f"\nwrote {RESULTS.relative_to(ROOT)}, {PLOT.relative_to(ROOT)} and {out.relative_to(ROOT)}")
    for failure in failures:
        print(f"FAIL routed check of {failure}")
    return 1 if failures else 0


def pending_points(text):
    """The study's rows of a pending list, as {point: reason}."""
    rows = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PENDING_PREFIX):
            continue
        name = fields[0][len(PENDING_PREFIX):]
        if name.startswith("study_"):
            rows[name] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def judge(records, recorded, listed):
    """Faults of the CI points: a route that is not clean and not listed, a listed one that is
    clean, and an achieved utilisation that differs from the sweep's record."""
    faults, misses = [], []
    for record in records:
        name = record["point"]
        old = recorded[name]
        if record["utilisation_pct"] in ("", None) or old["utilisation_pct"] in ("", None) or \
                round(abs(float(record["utilisation_pct"]) - float(old["utilisation_pct"])), 6) > DRIFT_PCT:
            faults.append(f"{name}: {record['utilisation_pct']}% achieved, the sweep recorded "
                          f"{old['utilisation_pct']}%; run make study-routability")
        if record["clean"] and name in listed:
            faults.append(f"{name} is clean; remove its row {PENDING_PREFIX}{name} from signoff/pending")
        elif not record["clean"] and name in listed:
            misses.append(f"{name}: listed miss ({listed[name]})")
        elif not record["clean"]:
            faults.append(f"{name}: {summary(record)}")
    return faults, misses


def ci(study, jobs, results=RESULTS, pending=PENDING):
    """Route the small netlist's point nearest the CI target in every style."""
    recorded = {r["point"]: r for r in read_results(results)}
    try:
        listed = pending_points(pathlib.Path(pending).read_text())
    except OSError as error:
        raise StudyError(f"{pending}: {error.strerror}") from None
    netlist = study.ci_netlist
    chosen = []
    for style in STYLES:
        mine = [r for r in recorded.values() if r["netlist"] == netlist and r["style"] == style]
        if not mine:
            raise StudyError(f"{results}: no {netlist} point in the {style} style")
        record = nearest(mine, 100 * study.ci_target)
        chosen.append(Point(netlist, style, int(record["sites"])))
        print(f"{style}: {record['point']}, {record['utilisation_pct']}% achieved in the sweep", flush=True)
    records = run_points(study, chosen, jobs, judged=True)
    faults, misses = judge(records, recorded, listed)
    print(table(records))
    for record in records:
        print(f"{record['point']}: signoff routed check: {record['signoff']}")
    for miss in misses:
        print(miss)
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"routability CI points: {'FAIL' if faults else 'PASS'}, {len(faults)} faults, {len(misses)} listed misses")
    return 1 if faults else 0


def signoff_best(study, jobs, netlists=None, styles=None, results=RESULTS):
    """Route the highest clean point of every Urmux style and netlist of the record again with
    make route, and judge it whole with the style's sign-off configuration."""
    made_at = commit()
    recorded = read_results(results)
    chosen = []
    for netlist in study.netlists:
        for style in STYLES:
            if style == "kit" or (netlists and netlist.name not in netlists) or (styles and style not in styles):
                continue
            best = highest_clean([r for r in recorded if r["netlist"] == netlist.name and r["style"] == style])
            if best is None:
                raise StudyError(f"{results}: no clean {netlist.name} point in the {style} style")
            chosen.append(Point(netlist.name, style, int(best["sites"])))
    print(f"judging {len(chosen)} highest clean points, {jobs} at a time, commit {made_at}", flush=True)
    records = run_points(study, chosen, jobs, judged=True)
    faults, _ = judge(records, {r["point"]: r for r in recorded}, {})
    lines = [f"Highest clean points judged by python -m urmux.study signoff at commit {made_at}", "",
             "| Point | Achieved utilisation | Violations | Function | Routed check |", "|---|---|---|---|---|"]
    lines += [f"| {r['point']} | {r['utilisation_pct']}% | {r['violations']} | {r['function']} | {r['signoff']} |"
              for r in records]
    text = "\n".join(lines) + "\n"
    out = ROOT / "build/study/signoff.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"wrote {out.relative_to(ROOT)}; highest clean points: {'FAIL' if faults else 'PASS'}, {len(faults)} faults")
    return 1 if faults else 0


def check_selection(study, netlists, styles):
    """Refuse a netlist that the study does not hold."""
    names = [netlist.name for netlist in study.netlists]
    for name in netlists or ():
        if name not in names:
            raise StudyError(f"no netlist {name!r} in {STUDY.relative_to(ROOT)}; it has {', '.join(names)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urmux.study", description=__doc__)
    parser.add_argument("--study", default=str(STUDY))
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sweep", help="route every point and write the table and the plot")
    one.add_argument("--jobs", type=int, default=3)
    one.add_argument("--netlist", action="append", help="only this netlist (repeatable)")
    one.add_argument("--style", action="append", choices=STYLES, help="only this style (repeatable)")
    one.add_argument("--no-routed-check", action="store_true", help="skip signoff's routed check")
    two = commands.add_parser("ci", help="route the small netlist's point nearest the target per style")
    two.add_argument("--jobs", type=int, default=2)
    two.add_argument("--results", default=str(RESULTS))
    two.add_argument("--pending", default=str(PENDING))
    four = commands.add_parser("signoff", help="route the highest clean point of each Urmux style and netlist "
                                               "again and judge it with the style's sign-off configuration")
    four.add_argument("--jobs", type=int, default=2)
    four.add_argument("--netlist", action="append", help="only this netlist (repeatable)")
    four.add_argument("--style", action="append", choices=[s for s in STYLES if s != "kit"],
                      help="only this style (repeatable)")
    four.add_argument("--results", default=str(RESULTS))
    three = commands.add_parser("plot", help="draw the plot again from the record of the sweeps")
    three.add_argument("--results", default=str(RESULTS))
    three.add_argument("--out", default=str(PLOT))
    args = parser.parse_args(argv)
    try:
        study = load(args.study)
        if args.command == "plot":
            plot(read_results(args.results), args.out, results_header(args.results))
            print(f"wrote {args.out} from {args.results}")
            return 0
        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        if args.command in ("sweep", "signoff"):
            check_selection(study, args.netlist, args.style)
        if args.command == "signoff":
            return signoff_best(study, args.jobs, args.netlist, args.style, args.results)
        if args.command == "sweep":
            command = "make study-routability" if not (args.netlist or args.style) else \
                "python -m urmux.study " + " ".join(argv if argv is not None else sys.argv[1:])
            return sweep(study, args.jobs, args.netlist, args.style, not args.no_routed_check, command)
        return ci(study, args.jobs, args.results, args.pending)
    except (StudyError, blocks.BlockError, route.RouteError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
