"""Kit reference: the kit cells characterised on their extracted layout"""

import argparse
import os
import pathlib
import subprocess
import sys
import time

from urmux import verilog
from urmux.characterize import liberty, run, spice
from urmux.characterize.cells import KIT_CELLS

ROOT = pathlib.Path(__file__).resolve().parents[2]
COMMAND = "python -m urmux.characterize.kitref (make kit-reference)"
CONFIG = "signoff/kitref.toml"
KIT = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
# the corners of the reference and the kit's Liberty file at each
CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C", "ss": "sg13g2_stdcell_slow_1p08V_125C"}


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return pathlib.Path(root, KIT, *parts)


def library_name(corner):
    return "kit_reference_" + liberty.library_name(corner).removeprefix("urmux_")


# The datasheets compare at 23.4 fF, an index of our grid. The kit's X2 and X4 tables have no such
# index, and linear interpolation there was 17% off a simulation of sg13g2_inv_4, so the point is
# added to their loads. Where the next load is more than twice as heavy, the point between them is
# added too, because sg13g2_inv_4 missed the between-point test by 6.5% at 58.5 fF without it.
DATASHEET_LOAD = 0.0234


def kit_grid(cell):
    """The kit's own index of a cell, the slews and loads of its first timing table, with the
    datasheet load added where it is missing."""
    for pin, timing, tables in verilog.timing_groups(cell):
        if "cell_rise" in tables:
            slews, loads, _ = verilog.table_axes(tables["cell_rise"])
            added = set()
            if DATASHEET_LOAD not in loads:
                added.add(DATASHEET_LOAD)
                heavier = min(load for load in loads if load > DATASHEET_LOAD)
                if heavier > 2 * DATASHEET_LOAD:
                    added.add(round((DATASHEET_LOAD + heavier) / 2, 6))
            return run.Grid(tuple(slews), tuple(sorted(set(loads) | added)))
    raise verilog.LibertyError(f"cell {cell['name']} has no timing table")


def kit_areas(names):
    """{cell: area in um2} from the kit's LEF."""
    areas = {}
    for name in names:
        areas[name] = run.area_of(name, kit_path("lef", "sg13g2_stdcell.lef"))
    return areas


def grids(names, corners):
    """The kit's grid of every cell at every corner."""
    found = {}
    for corner in corners:
        library = verilog.parse(kit_path("lib", f"{CORNERS[corner['name']]}.lib").read_text())
        cells = {g["name"]: g for g in library["groups"] if g["type"] == "cell"}
        for name in names:
            if name not in cells:
                raise verilog.LibertyError(f"the kit's {CORNERS[corner['name']]} has no cell {name}")
            found[(corner["name"], name)] = kit_grid(cells[name])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the kit cells of the datasheets on their "
                                                 "extracted layout, on the kit's own grids.")
    parser.add_argument("--cells", default=",".join(KIT_CELLS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/kitref/lib")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build/kitref/characterize")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    names = [n for n in args.cells.split(",") if n]
    for name in names:
        if name not in KIT_CELLS:
            raise ValueError(f"no kit cell named {name}")
    known = run.corners()
    chosen = [known[name] for name in CORNERS]

    # extract the kit's layout as the sign-off does
    netlists = ROOT / "build/kitref/extracted"
    print(f"extracting {len(names)} kit cells with signoff extract", flush=True)
    subprocess.run(["signoff", "extract", CONFIG, *names, "--to", str(netlists.relative_to(ROOT))], cwd=ROOT,
                   check=True, stdout=subprocess.DEVNULL)
    cells = run.Library(KIT_CELLS, netlists, grids(names, chosen))
    areas = kit_areas(names)
    args.out.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    for corner, results in zip(chosen, run.characterize(chosen, names, args.workdir, args.workers, cells)):
        name = library_name(corner)
        path = args.out / f"{name}.lib"
        path.write_text(liberty.library(corner, [(KIT_CELLS[n], areas[n], results[n]) for n in names], COMMAND, name))
        print(f"{corner['name']}: wrote {path}", flush=True)
    print(f"{len(chosen)} corners of {len(names)} kit cells in {time.monotonic() - began:.0f} s on "
          f"{args.workers} workers", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, verilog.LibertyError, subprocess.CalledProcessError) as error:
        print(f"kitref: {error}", file=sys.stderr)
        sys.exit(1)
