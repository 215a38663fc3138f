"""Characterisation of the extracted cells"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

from urmux.characterize import liberty, spice
from urmux.characterize.cells import CELLS

ROOT = pathlib.Path(__file__).resolve().parents[2]
COMMAND = "python -m urmux.characterize (make liberty)"


@dataclass(frozen=True)
class Grid:
    """The index points of a cell's tables: input slews in ns and loads in pF."""
    slews: tuple = spice.SLEWS
    loads: tuple = spice.LOADS
    # the points where the slower side state is chosen, if not this grid's corners
    search: tuple = ()

    @property
    def points(self):
        return [(s, c) for s in self.slews for c in self.loads]

    @property
    def corners(self):
        return list(self.search) or [(self.slews[i], self.loads[j]) for i in (0, -1) for j in (0, -1)]

    def table(self, points, kind):
        """The table of one figure from the points of a grid run, a row per slew."""
        return [[points[i * len(self.loads) + j][kind] for j in range(len(self.loads))] for i in range(len(self.slews))]


GRID = Grid()


def corners(config=ROOT / "signoff/urmux.toml"):
    """Read the corners of the sign-off configuration and the file it includes."""
    found = {}
    data = tomllib.loads(config.read_text())
    files = [ROOT / data["include"], config] if "include" in data else [config]
    for path in files:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            entry = found.setdefault(corner["name"], {"name": corner["name"]})
            for key in ("process", "vdd", "temp"):
                if key in corner:
                    entry[key] = corner[key]
    for name, entry in found.items():
        if not {"process", "vdd", "temp"} <= set(entry):
            raise ValueError(f"corner {name} lacks a process, vdd or temp")
    return found


def ports_of(netlist, cell):
    match = re.search(rf"^\.subckt {cell} (.+)$", netlist.read_text(), re.M | re.I)
    if not match:
        raise spice.SpiceError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def area_of(cell, lef=ROOT / "build/lef/urmux.lef"):
    text = lef.read_text()
    match = re.search(rf"^MACRO {cell}\n(?:.*\n)*?\s+SIZE (\S+) BY (\S+) ;", text, re.M)
    if not match:
        raise ValueError(f"{lef} has no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def slowest(results, edge):
    """Pick the side state whose delays at the grid corners add up longest; ties keep the first."""
    best, best_sum = None, None
    for side, figures in results:
        total = sum(point[edge] for point in figures)
        if best_sum is None or total > best_sum:
            best, best_sum = side, total
    return best


def legal(cell, state):
    """Whether a state sets the two pins of every legal pair that it names to different levels."""
    return all(state[pin] != state[other] for pin, other in cell.pairs.items() if pin in state and other in state)


class Job:
    def __init__(self, name, deck, folder, read, cost=0):
        self.name, self.deck, self.folder, self.read, self.cost = name, deck, folder, read, cost

    def __call__(self):
        return self.read(spice.run(self.deck, self.folder))


def run_jobs(jobs, workers):
    """Run the jobs on a pool, the costliest first so that no core idles at the end."""
    results = {}
    ordered = sorted(jobs, key=lambda job: -job.cost)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): job for job in ordered}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            results[job.name] = future.result()
            print(f"  [{done}/{len(jobs)}] {job.name}", flush=True)
    return results


def table_reader(arc, points, vdd, known=None):
    """Read a table run of the points that known lacks, and give the figures of every point in
    order, those of known ({point: figures}, from the side-state search) where it has them."""
    known = known or {}
    simulated = [point for point in points if point not in known]

    def read(text):
        raw = spice.parse_points(text, len(simulated))
        found = {(s, c): spice.point_figures(v, s, c, vdd, arc.sense == "positive_unate")
                 for v, (s, c) in zip(raw, simulated)}
        return [known[point] if point in known else found[point] for point in points]
    return read


def point_cost(points, devices=1):
    """Simulated time of the points in ns times the transistors, a measure of a run's cost."""
    return devices * sum(spice.windows(slew, load)[3] for slew, load in points)


def device_count(netlist):
    return len(re.findall(r"^[XM]\S*\s", netlist.read_text(), re.M | re.I))


@dataclass
class Library:
    """The cells to characterise: their specifications, netlists and grids."""
    specs: dict = field(default_factory=lambda: CELLS)
    netlists: pathlib.Path = ROOT / "build/extracted"
    grids: dict = field(default_factory=dict)

    def grid(self, corner_name, name):
        return self.grids.get((corner_name, name), GRID)


class Corner:
    """The netlists, ports and results of one corner while it is characterised."""

    def __init__(self, corner, cell_names, workdir, cells=None):
        cells = cells or Library()
        self.corner, self.names, self.vdd = corner, cell_names, corner["vdd"]
        self.specs = cells.specs
        self.base = workdir / corner["name"]
        self.netlists = {name: cells.netlists / f"{name}.spice" for name in cell_names}
        self.ports = {name: ports_of(self.netlists[name], name) for name in cell_names}
        self.devices = {name: device_count(self.netlists[name]) for name in cell_names}
        self.grids = {name: cells.grid(corner["name"], name) for name in cell_names}
        self.results = {name: {"tables": {}, "capacitance": {}, "leakage": [], "grid": self.grids[name]}
                        for name in cell_names}
        self.chosen = {}

    def key(self, *parts):
        return (self.corner["name"], *parts)

    def first_jobs(self):
        """Side states at the grid corners, capacitance and leakage."""
        corner, jobs = self.corner, []
        for name in self.names:
            cell = self.specs[name]
            for arc in cell.arcs:
                if len(arc.sides) < 2 or arc.three_state:
                    continue
                for k, side in enumerate(arc.sides):
                    title = f"{name} {arc.key} side {k} at the grid corners, {corner['name']}"
                    points = self.grids[name].corners
                    deck = spice.table_deck(title, corner, self.netlists[name], self.ports[name], cell, arc, side,
                                            points)
                    jobs.append(Job(self.key(name, "side", arc.key, k), deck, self.base / name / f"side_{arc.key}_{k}",
                                    table_reader(arc, points, self.vdd), point_cost(points, self.devices[name])))
            for pin in cell.inputs:
                # the pin's partner in a legal pair moves with it; the other pins take every legal state
                partner = spice.partner_of(cell, pin)
                others = [p for p in cell.inputs if p not in (pin, partner)]
                sides = [side for side in (dict(zip(others, levels))
                                           for levels in itertools.product((0, 1), repeat=len(others)))
                         if legal(cell, side)]
                self.cap_job(jobs, name, pin, sides)
            for output, enable in cell.three_state.items():
                data = [p for p in cell.inputs if p != enable]
                sides = [dict(zip(data, levels), **{enable: 1}) for levels in itertools.product((0, 1), repeat=len(data))]
                self.cap_job(jobs, name, output, sides)
            if cell.inputs or cell.outputs:
                deck, vectors = spice.leakage_deck(f"{name} leakage", corner, self.netlists[name], self.ports[name], cell)
                jobs.append(Job(self.key(name, "leak"), deck, self.base / name / "leakage",
                                lambda text, n=len(vectors): spice.parse_leakage(text, n), 0))
                self.results[name]["vectors"] = vectors
        return jobs

    def cap_job(self, jobs, name, pin, sides):
        """The charge of one pin in every side state, in one run."""
        cell, corner = self.specs[name], self.corner
        deck = spice.capacitance_deck(f"{name} pin {pin} capacitance", corner, self.netlists[name],
                                      self.ports[name], cell, pin, sides)
        jobs.append(Job(self.key(name, "cap", pin), deck, self.base / name / f"cap_{pin}",
                        lambda text, n=len(sides): spice.parse_charges(text, self.vdd, n),
                        len(sides) * point_cost([(0.0966, 0.001)], self.devices[name])))

    def fixed_table_jobs(self):
        """The tables of the arcs with one side state, and of the enable and disable arcs, which
        need no search and so run beside it."""
        jobs = []
        for name in self.names:
            for arc in self.specs[name].arcs:
                if arc.same_as:
                    continue
                if arc.three_state:
                    self.chosen[(name, arc.key)] = {"cell_rise": arc.sides[0], "cell_fall": arc.sides[1]}
                    for rising, side in ((True, arc.sides[0]), (False, arc.sides[1])):
                        jobs.append(self.three_state_job(name, arc, side, rising))
                elif len(arc.sides) < 2:
                    self.chosen[(name, arc.key)] = {"cell_rise": arc.sides[0], "cell_fall": arc.sides[0]}
                    jobs.append(self.table_job(name, arc, arc.sides[0]))
        return jobs

    def table_jobs(self, first):
        """Each arc's whole table at its slowest side state. The points that the search ran at that
        side state are taken from it, since the table's deck runs every point the same way."""
        jobs = []
        for name in self.names:
            cell = self.specs[name]
            for pin in list(cell.inputs) + list(cell.three_state):
                caps = first[self.key(name, "cap", pin)]
                self.results[name]["capacitance"][pin] = (max(c[0] for c in caps), max(c[1] for c in caps))
            if self.key(name, "leak") in first:
                self.results[name]["leakage"] = list(zip(self.results[name]["vectors"], first[self.key(name, "leak")]))
            for arc in cell.arcs:
                if arc.same_as or arc.three_state or len(arc.sides) < 2:
                    continue
                probes = [(side, first[self.key(name, "side", arc.key, k)]) for k, side in enumerate(arc.sides)]
                picks = {edge: slowest(probes, edge) for edge in ("cell_rise", "cell_fall")}
                self.chosen[(name, arc.key)] = picks
                for side in {tuple(sorted(s.items())) for s in picks.values()}:
                    k = arc.sides.index(dict(side))
                    known = dict(zip(self.grids[name].corners, first[self.key(name, "side", arc.key, k)]))
                    jobs.append(self.table_job(name, arc, dict(side), known))
        return jobs

    def table_job(self, name, arc, side, known=None):
        """The run of one arc's table at one side state, less the points that known gives."""
        cell, corner = self.specs[name], self.corner
        label = "_".join(f"{p}{v}" for p, v in sorted(side.items())) or "none"
        points = self.grids[name].points
        known = {point: figures for point, figures in (known or {}).items() if point in points}
        simulated = [point for point in points if point not in known]
        deck = spice.table_deck(f"{name} {arc.key} table, side {label}, {corner['name']}", corner,
                                self.netlists[name], self.ports[name], cell, arc, side, simulated)
        return Job(self.key(name, "table", arc.key, tuple(sorted(side.items()))), deck,
                   self.base / name / f"table_{arc.key}_{label}", table_reader(arc, points, self.vdd, known),
                   point_cost(simulated, self.devices[name]))

    def three_state_tables(self, name, arc, tables):
        out = {"sides": self.chosen[(name, arc.key)]}
        for edge in ("rise", "fall"):
            points = tables[self.key(name, "three_state", arc.key, edge)]
            grid = self.grids[name]
            out[f"cell_{edge}"] = grid.table(points, "delay")
            out[f"{edge}_transition"] = grid.table(points, "transition")
            if arc.timing == "three_state_enable":
                out[f"{edge}_power"] = grid.table(points, "power")
        return out

    def three_state_job(self, name, arc, side, rising):
        """The table of one edge of an enable or disable arc."""
        cell, corner = self.specs[name], self.corner
        edge = "rise" if rising else "fall"
        make, read, fields = ((spice.enable_deck, spice.enable_figures, 4) if arc.timing == "three_state_enable"
                              else (spice.disable_deck, spice.disable_figures, 3))
        points = self.grids[name].points
        deck = make(f"{name} {arc.key} {edge} table, {corner['name']}", corner, self.netlists[name],
                    self.ports[name], cell, arc, side, points, rising)

        def parse(text):
            raw = spice.parse_points(text, len(points), fields)
            return [read(v, s, c, self.vdd, rising) for v, (s, c) in zip(raw, points)]

        return Job(self.key(name, "three_state", arc.key, edge), deck, self.base / name / f"table_{arc.key}_{edge}",
                   parse, point_cost(points, self.devices[name]) / 2)

    def collect(self, tables):
        for (name, key), picks in self.chosen.items():
            arc = next(a for a in self.specs[name].arcs if a.key == key)
            if arc.three_state:
                self.results[name]["tables"][key] = self.three_state_tables(name, arc, tables)
                continue
            out = {}
            for edge, kinds in (("cell_rise", ("cell_rise", "rise_transition", "rise_power")),
                                ("cell_fall", ("cell_fall", "fall_transition", "fall_power"))):
                points = tables[self.key(name, "table", key, tuple(sorted(picks[edge].items())))]
                for kind in kinds:
                    out[kind] = self.grids[name].table(points, kind)
            out["sides"] = {edge: picks[edge] for edge in picks}
            self.results[name]["tables"][key] = out
        for name in self.names:
            for arc in self.specs[name].arcs:
                if arc.same_as:
                    self.results[name]["tables"][arc.key] = self.results[name]["tables"][arc.same_as]
        return self.results


def characterize(corners_, cell_names, workdir, workers, cells=None):
    """Characterise the cells at every corner: the side states, capacitance and leakage of every
    corner and the tables that need no side state first, then the other tables, each stage on one
    pool."""
    states = [Corner(corner, cell_names, workdir, cells) for corner in corners_]
    jobs = [job for state in states for job in state.first_jobs()]
    fixed = [job for state in states for job in state.fixed_table_jobs()]
    print(f"{len(jobs)} side-state, capacitance and leakage runs and {len(fixed)} table runs of a fixed side "
          f"state at {len(states)} corners", flush=True)
    first = run_jobs(jobs + fixed, workers)
    jobs = [job for state in states for job in state.table_jobs(first)]
    print(f"{len(jobs)} table runs at {len(states)} corners, less the points of the search", flush=True)
    tables = {**first, **run_jobs(jobs, workers)}
    return [state.collect(tables) for state in states]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the library on its extracted netlists.")
    parser.add_argument("--corners", default="tt,ss,ss_cold")
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/lib")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build/characterize")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    known = corners()
    names = [n for n in args.cells.split(",") if n]
    for name in names:
        if name not in CELLS:
            raise ValueError(f"no cell named {name}")

    print(f"extracting {len(names)} cells with signoff extract", flush=True)
    subprocess.run(["signoff", "extract", "signoff/urmux.toml", *names], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    args.out.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    chosen = [known[name] for name in args.corners.split(",")]
    for corner, results in zip(chosen, characterize(chosen, names, args.workdir, args.workers)):
        cells = [(CELLS[n], area_of(n), results[n]) for n in names]
        path = args.out / f"{liberty.library_name(corner)}.lib"
        path.write_text(liberty.library(corner, cells, COMMAND))
        print(f"{corner['name']}: wrote {path}", flush=True)
    print(f"{len(chosen)} corners of {len(names)} cells in {time.monotonic() - began:.0f} s on "
          f"{args.workers} workers", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, subprocess.CalledProcessError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        sys.exit(1)
