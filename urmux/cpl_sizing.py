"""Sizing runs of the dual-rail pass-transistor MUX2"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

from urmux.characterize import spice
from urmux.restorer import NUMBER, BenchError, read_subckt, subckt

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "urmux_mux2cpl_1"
# process, VDD, temperature
CORNERS = {"tt": ("tt", 1.20, 25), "ss": ("ss", 1.08, 125), "ss_cold": ("ss", 1.08, -40),
           "sf_cold": ("sf", 1.08, -40)}
FIGURES = ("switching_v", "fight_x_v", "x_high_frac", "x_low_frac", "y_high_frac", "y_low_frac",
           "restore_ns_xpair", "restore_ns_xskew", "select_restore_ns_xpair", "select_restore_ns_xskew")
HIGH_LIMIT, LOW_LIMIT = 0.95, 0.05
RESTORE_LIMIT_NS = 3.0
FIGHT_LIMIT_MV = 50.0
# the family parameters that a sizing run may change, by the devices they size
SIZES = ("pass_width", "keeper_width", "keeper_length", "wn_out", "wp_out")


def roles(devices):
    """Sort the schematic's devices into pass devices, keepers and output inverters."""
    found = {"pass": [], "keeper": [], "n_out": [], "p_out": []}
    for words in devices:
        drain, gate, source = (net.upper() for net in words[1:4])
        model = words[5]
        if model.endswith("nmos") and gate in ("S", "S_N") and drain in ("X", "X_N"):
            found["pass"].append(words)
        elif model.endswith("pmos") and {drain, gate} == {"X", "X_N"} and source == "VDD":
            found["keeper"].append(words)
        elif drain in ("Y", "Y_N") and gate in ("X", "X_N"):
            found["n_out" if model.endswith("nmos") else "p_out"].append(words)
    counts = {key: len(value) for key, value in found.items()}
    if counts != {"pass": 4, "keeper": 2, "n_out": 2, "p_out": 2} or len(devices) != 10:
        raise BenchError(f"{CELL}: the schematic has not four pass devices, two keepers and two output inverters "
                         f"({counts}, {len(devices)} devices)")
    return found


def sized(words, width=None, length=None):
    """Return a device line with its width or length replaced, in um."""
    result = []
    for word in words:
        if width is not None and word.lower().startswith("w="):
            word = f"w={width:g}u"
        elif length is not None and word.lower().startswith("l="):
            word = f"l={length:g}u"
        result.append(word)
    return result


def resize(devices, sizes):
    """Apply family parameters (um) to the schematic's devices."""
    unknown = sorted(set(sizes) - set(SIZES))
    if unknown:
        raise BenchError(f"unknown size {', '.join(unknown)}; the sizes are {', '.join(SIZES)}")
    kinds = roles(devices)
    changes = {}
    for words in kinds["pass"]:
        changes[id(words)] = {"width": sizes.get("pass_width")}
    for words in kinds["keeper"]:
        changes[id(words)] = {"width": sizes.get("keeper_width"), "length": sizes.get("keeper_length")}
    for words in kinds["n_out"]:
        changes[id(words)] = {"width": sizes.get("wn_out")}
    for words in kinds["p_out"]:
        changes[id(words)] = {"width": sizes.get("wp_out")}
    return [sized(words, **changes[id(words)]) for words in devices]


def dut_include(cells=ROOT / "cells", sizes=None):
    """Build the bench's subcircuits from the schematic, resized where sizes are given."""
    ports, devices = read_subckt(cells / f"{CELL}.cdl", CELL)
    roles(devices)
    devices = resize(devices, sizes or {})
    reader = [d for d in devices if d[1].upper() == "Y_N"]
    inv_ports, inv_devices = read_subckt(cells / "urmux_inv_1.cdl", "urmux_inv_1")
    renamed = [[d[0], "XB" if d[1].upper() == "Y_N" else d[1], *d[2:]] for d in reader]
    return (subckt(CELL, ports, devices)
            + subckt("cpl_reader", ["X", "XB", "VDD", "VSS"], renamed)
            + subckt("urmux_inv_1", inv_ports, inv_devices))


def parse(text):
    """Read the bench's figures from ngspice output, refusing a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in FIGURES:
            value = match.group(2)
            if not re.fullmatch(NUMBER, value):
                raise BenchError(f"garbled value for {match.group(1)}: {value!r}")
            found[match.group(1).lower()] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def summary(figures):
    """Return the figures that the limits judge."""
    return {
        "x_high": figures["x_high_frac"],
        "x_low": figures["x_low_frac"],
        "y_high": figures["y_high_frac"],
        "y_low": figures["y_low_frac"],
        "restore_pair_ns": figures["restore_ns_xpair"],
        "restore_skew_ns": figures["restore_ns_xskew"],
        "select_restore_ns": max(figures["select_restore_ns_xpair"], figures["select_restore_ns_xskew"]),
        "switching_v": figures["switching_v"],
        "fight_x_v": figures["fight_x_v"],
        "fight_mv": round((figures["switching_v"] - figures["fight_x_v"]) * 1000, 3),
    }


def misses(rows):
    """Return every (corner, sample, figure, value) beyond its limit."""
    found = []
    for (corner, sample), values in rows.items():
        checks = [("x_high", values["x_high"] < HIGH_LIMIT), ("y_high", values["y_high"] < HIGH_LIMIT),
                  ("x_low", values["x_low"] > LOW_LIMIT), ("y_low", values["y_low"] > LOW_LIMIT),
                  ("fight_mv", values["fight_mv"] < FIGHT_LIMIT_MV)]
        checks += [(key, values[key] > RESTORE_LIMIT_NS)
                   for key in ("restore_pair_ns", "restore_skew_ns", "select_restore_ns")]
        found += [(corner, sample, key, values[key]) for key, missed in checks if missed]
    return found


def worst(rows, key):
    """Return (corner, sample, value) of the greatest figure."""
    corner, sample = max(rows, key=lambda job: rows[job][key])
    return corner, sample, rows[(corner, sample)][key]


def run_one(corner, sample, workdir, include):
    process, vdd, temp = CORNERS[corner]
    section = f"mos_{process}_mismatch" if sample else f"mos_{process}"
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    deck = (ROOT / "benches/cpl_sizing.sp").read_text()
    models = pdk / "libs.tech/ngspice/models/cornerMOSlv.lib"
    deck = deck.replace("{models}", str(models)).replace("{section}", section).replace("{seed}", str(sample or 1))
    deck = deck.replace("{temp}", str(temp)).replace("{vdd}", f"{vdd:g}")
    try:
        output = spice.run(deck, workdir / f"{corner}_{sample}", extra={"dut.inc": include})
    except spice.SpiceError as error:
        raise BenchError(f"{corner} sample {sample}: {error}") from None
    return summary(parse(output))


def run_all(workdir, include, corners=tuple(CORNERS), samples=0, sampled=("ss_cold",), workers=None):
    jobs = [(corner, 0) for corner in corners]
    jobs += [(corner, seed) for corner in sampled for seed in range(1, samples + 1)]
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_one, *job, workdir, include) for job in jobs}
        rows = {}
        for job in jobs:
            rows[job] = futures[job].result()
            print(f"  {job[0]} sample {job[1]}: restore {rows[job]['restore_pair_ns']:.3f} / "
                  f"{rows[job]['restore_skew_ns']:.3f} ns", flush=True)
        return rows


def table(rows):
    lines = ["| Corner | Sample | X high / low (of VDD) | Y high / low (of VDD) | Restore, pairs together (ns) "
             "| Restore, complement lagging (ns) | Restore after S (ns) | Reader switching point (V) "
             "| X in the fight (V) | Fight margin (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, sample), values in rows.items():
        lines.append(f"| {corner} | {sample or 'none'} | {values['x_high']:.4f} / {values['x_low']:.4f} "
                     f"| {values['y_high']:.4f} / {values['y_low']:.4f} | {values['restore_pair_ns']:.3f} "
                     f"| {values['restore_skew_ns']:.3f} | {values['select_restore_ns']:.3f} "
                     f"| {values['switching_v']:.3f} | {values['fight_x_v']:.3f} | {values['fight_mv']:.0f} |")
    return "\n".join(lines)


def parse_sizes(items):
    sizes = {}
    for item in items:
        key, _, value = item.partition("=")
        try:
            sizes[key] = float(value)
        except ValueError:
            raise BenchError(f"--set {item}: give KEY=LENGTH in um") from None
        if sizes[key] <= 0:
            raise BenchError(f"--set {item}: a size must be positive")
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the levels, restore times and fight margin of the "
                                                 "dual-rail MUX2 on its schematic.")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build/cpl_sizing")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=UM",
                        help=f"try another size ({', '.join(SIZES)})")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each sampled corner")
    parser.add_argument("--sampled", default="ss_cold", help="corners that take the mismatch samples")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    sampled = [name for name in args.sampled.split(",") if name]
    unknown = [name for name in sampled if name not in CORNERS]
    if unknown:
        raise BenchError(f"unknown corner {', '.join(unknown)}")
    sizes = parse_sizes(args.set)
    include = dut_include(sizes=sizes)
    count = len(CORNERS) + args.samples * len(sampled)
    print(f"running {count} ngspice benches of {CELL} in {args.workdir}"
          + (f" with {', '.join(f'{key}={value:g}' for key, value in sizes.items())}" if sizes else ""), flush=True)
    rows = run_all(args.workdir, include, samples=args.samples, sampled=sampled, workers=args.workers)
    print(table(rows))
    for key in ("restore_pair_ns", "restore_skew_ns", "select_restore_ns"):
        corner, sample, value = worst(rows, key)
        print(f"worst {key}: {value:.3f} ns at {corner}, sample {sample or 'none'}, "
              f"{RESTORE_LIMIT_NS - value:.3f} ns under {RESTORE_LIMIT_NS:.1f} ns")
    found = misses(rows)
    for corner, sample, key, value in found:
        print(f"miss: {key} = {value:.4g} at {corner}, sample {sample or 'none'}")
    print("every figure is within its limit" if not found else f"{len(found)} figures beyond their limits")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"cpl_sizing: {error}", file=sys.stderr)
        sys.exit(2)
