"""Between-point study of the library's tables"""

import argparse
import os
import pathlib
import sys
import time

from urmux import verilog
from urmux.characterize import run, spice
from urmux.characterize.cells import CELLS

ROOT = pathlib.Path(__file__).resolve().parents[2]
# a table misses between its points as the sign-off's models check judges one: by more than 5%
# and more than 2 ps
BOUND_PERCENT = 5.0
BOUND_NS = 0.002
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(values):
    return tuple(round((a + b) / 2, 6) for a, b in zip(values, values[1:]))


def bilinear(table, slew, load):
    """A table's value between its index points, as a table lookup interpolates it."""
    slews, loads, rows = verilog.table_axes(table)
    i = next(k for k in range(len(slews) - 1) if slews[k] <= slew <= slews[k + 1])
    j = next(k for k in range(len(loads) - 1) if loads[k] <= load <= loads[k + 1])
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j] + (1 - x) * y * rows[i][j + 1]
            + x * y * rows[i + 1][j + 1])


def misses(simulated, interpolated):
    """(error in percent, error in ns, missed) of one figure."""
    error = abs(simulated - interpolated)
    percent = 100 * error / abs(simulated) if simulated else float("inf")
    return percent, error, error > BOUND_NS and percent > BOUND_PERCENT


def liberty_tables(path, name):
    """{(arc key pieces): {kind: table}} of a cell in a Liberty file."""
    library = verilog.parse(pathlib.Path(path).read_text())
    cell = next((g for g in library["groups"] if g["type"] == "cell" and g["name"] == name), None)
    if cell is None:
        raise verilog.LibertyError(f"{path} has no cell {name}")
    found = {}
    for pin, timing, tables in verilog.timing_groups(cell):
        key = (timing["attrs"]["related_pin"], pin["name"], timing["attrs"].get("timing_sense"),
               timing["attrs"].get("when", ""), timing["attrs"].get("timing_type", "combinational"))
        found[key] = tables
    return found


def arc_of(arc):
    return (arc.pin, arc.output, arc.sense, arc.when, arc.timing)


def study(corner_names, names, workdir, workers, lib_dir):
    grid = run.GRID
    sample = run.Grid(midpoints(grid.slews), midpoints(grid.loads), tuple(grid.corners))
    cells = run.Library(grids={(c, n): sample for c in corner_names for n in names})
    known = run.corners()
    chosen = [known[c] for c in corner_names]
    rows = []
    for corner, results in zip(chosen, run.characterize(chosen, names, workdir, workers, cells)):
        libname = run.liberty.library_name(corner)
        for name in names:
            tables = liberty_tables(lib_dir / f"{libname}.lib", name)
            for arc in CELLS[name].arcs:
                simulated = results[name]["tables"][arc.key]
                for kind in KINDS:
                    if kind not in simulated:
                        continue
                    worst = None
                    for i, slew in enumerate(sample.slews):
                        for j, load in enumerate(sample.loads):
                            value = simulated[kind][i][j]
                            percent, error, missed = misses(value, bilinear(tables[arc_of(arc)][kind], slew, load))
                            if worst is None or (missed, percent) > (worst[2], worst[0]):
                                worst = (percent, error, missed, slew, load)
                    rows.append((corner["name"], name, arc.key, kind) + worst)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the midpoints between the index points of every "
                                                 "table and compare them with the tables' interpolation.")
    parser.add_argument("--corners", default="tt,ss,ss_cold")
    parser.add_argument("--cells", default=",".join(n for n, spec in CELLS.items() if spec.arcs))
    parser.add_argument("--lib-dir", type=pathlib.Path, default=ROOT / "lib")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build/midpoints")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/midpoints/table.md")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    names = [n for n in args.cells.split(",") if n]
    began = time.monotonic()
    rows = study(args.corners.split(","), names, args.workdir, args.workers, args.lib_dir)
    lines = ["| Corner | Cell | Arc | Table | Worst midpoint error | At slew, load | Over the bound |",
             "|---|---|---|---|---|---|---|"]
    for corner, name, key, kind, percent, error, missed, slew, load in rows:
        lines.append(f"| {corner} | `{name}` | {key} | {kind} | {percent:.2f}% ({1000 * error:.2f} ps) | "
                     f"{slew} ns, {1000 * load:.1f} fF | {'yes' if missed else 'no'} |")
    over = [r for r in rows if r[6]]
    text = "\n".join(lines) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")
    print(f"{len(rows)} tables, 16 midpoints each, {len(over)} over {BOUND_PERCENT:g}% and {1000 * BOUND_NS:g} ps, "
          f"in {time.monotonic() - began:.0f} s; wrote {args.out}")
    return 1 if over else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, verilog.LibertyError) as error:
        print(f"midpoints: {error}", file=sys.stderr)
        sys.exit(2)
