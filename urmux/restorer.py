"""Restore and fight margins of the pass-transistor MUX2 cells"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

from urmux.characterize import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMIT_MV = 50.0
CELLS = ("urmux_mux2ptl_1", "urmux_mux2ptl_2")
# process, VDD and the model section of each corner; sf is slow NMOS with fast PMOS
CORNERS = {"tt": (1.20, "mos_tt"), "ss": (1.08, "mos_ss"), "sf": (1.08, "mos_sf")}
TEMPERATURES = (-40, 25, 125)
FIGURES = ("v(xself)", "v(xf)", "vm_swept", "x_level")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A bench that could not run or whose output could not be read."""


def read_subckt(path, name):
    """Return (ports, device lines) of one subcircuit of a CDL file."""
    if not path.is_file():
        raise BenchError(f"{path}: no such schematic")
    lines, ports, inside = [], None, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].upper() == ".SUBCKT" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].upper() == ".ENDS" and inside:
            return ports, lines
        elif inside:
            if not words[0].upper().startswith("M") or len(words) < 6:
                raise BenchError(f"{path}: cannot read device line {raw!r}")
            lines.append(words)
    raise BenchError(f"{path}: no complete subcircuit {name}")


def device(words):
    """Write a CDL MOS line as an instance of the kit's subcircuit model."""
    return "X" + " ".join(words)


def subckt(name, ports, devices):
    body = "\n".join(device(d) for d in devices)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"


def dut_include(cells=ROOT / "cells", cell=CELLS[0]):
    """Build the bench's subcircuits from the schematic of one cell."""
    ports, devices = read_subckt(cells / f"{cell}.cdl", cell)
    gate = {tuple(d): d[2].upper() for d in devices}
    keeper = [d for d in devices if d[5].endswith("pmos") and d[2].upper() == "XB" and "X" in (d[1].upper(), d[3].upper())]
    i1 = [d for d in devices if gate[tuple(d)] == "X"]
    nmos = [d for d in i1 if d[5].endswith("nmos")]
    pmos = [d for d in i1 if d[5].endswith("pmos")]
    if len(keeper) != 1 or not nmos or not pmos or len(nmos) + len(pmos) != len(i1):
        raise BenchError(f"{cell}: the schematic has no single keeper on X and XB or no I1 of NMOS and PMOS")
    probe_ports = ports[:4] + ["X", "XB"] + ports[4:]
    inv_ports, inv_devices = read_subckt(cells / "urmux_inv_1.cdl", "urmux_inv_1")
    return (subckt("restorer_probe", probe_ports, devices)
            + subckt("restorer_nokeeper", probe_ports, [d for d in devices if d not in keeper])
            + subckt("restorer_i1", ["X", "XB", "VDD", "VSS"], i1)
            + subckt("urmux_inv_1", inv_ports, inv_devices))


def parse(text):
    """Read the bench's figures from ngspice output, refusing a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(v\(\w+\)|\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in FIGURES:
            value = match.group(2)
            if not re.fullmatch(NUMBER, value):
                raise BenchError(f"garbled value for {match.group(1)}: {value!r}")
            found[match.group(1).lower()] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def margins(figures):
    """Return the restore and fight margins in mV from the bench figures."""
    vm = figures["vm_swept"]
    return {
        "switching_v": vm,
        "self_biased_v": figures["v(xself)"],
        "level_v": figures["x_level"],
        "fight_x_v": figures["v(xf)"],
        "restore_mv": round((figures["x_level"] - vm) * 1000, 3),
        "fight_mv": round((vm - figures["v(xf)"]) * 1000, 3),
    }


def misses(rows, limit=LIMIT_MV):
    """Return every (cell, corner, temperature, margin, value) below the limit."""
    found = []
    for (cell, corner, temp), values in rows.items():
        for margin in ("restore_mv", "fight_mv"):
            if values[margin] < limit:
                found.append((cell, corner, temp, margin, values[margin]))
    return found


def run_one(corner, temp, workdir, include):
    vdd, section = CORNERS[corner]
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    deck = (ROOT / "benches/ptl_restorer.sp").read_text()
    models = pdk / "libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = deck.replace("{models}", str(models)).replace("{section}", section)
    deck = deck.replace("{temp}", str(temp)).replace("{vdd}", f"{vdd:g}")
    try:
        output = spice.run(deck, workdir / f"{corner}_{temp}", extra={"dut.inc": include})
    except spice.SpiceError as error:
        raise BenchError(f"{corner} {temp} C: {error}") from None
    return margins(parse(output))


def run_all(workdir, cells=CELLS, corners=tuple(CORNERS), temperatures=TEMPERATURES, workers=None):
    includes = {cell: dut_include(cell=cell) for cell in cells}
    jobs = [(cell, c, t) for cell in cells for c in corners for t in temperatures]
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_one, job[1], job[2], workdir / job[0], includes[job[0]]) for job in jobs}
        return {job: futures[job].result() for job in jobs}


def table(rows):
    lines = ["| Cell | Corner | VDD (V) | T (C) | I1 switching point (V) | X at 1 ns (V) | X in the fight (V) "
             "| Restore margin (mV) | Fight margin (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (cell, corner, temp), v in rows.items():
        lines.append(f"| `{cell}` | {corner} | {CORNERS[corner][0]:.2f} | {temp} | {v['switching_v']:.3f} "
                     f"| {v['level_v']:.3f} | {v['fight_x_v']:.3f} | {v['restore_mv']:.0f} | {v['fight_mv']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the restore and fight margins of the pass-transistor MUX2 cells.")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build/restorer")
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    cells = [name for name in args.cells.split(",") if name]
    if not cells:
        raise BenchError("no cell given")
    print(f"running {len(cells) * len(CORNERS) * len(TEMPERATURES)} ngspice benches in {args.workdir}")
    rows = run_all(args.workdir, cells, workers=args.workers)
    print(table(rows))
    found = misses(rows)
    for cell, corner, temp, margin, value in found:
        print(f"miss: {cell} {margin} {value:.1f} mV at {corner} {temp} C, under {LIMIT_MV:.0f} mV")
    print("every margin is at least 50 mV" if not found else f"{len(found)} margins under 50 mV")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"restorer: {error}", file=sys.stderr)
        sys.exit(2)
