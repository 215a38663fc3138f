"""Tap distance on a probe floorplan"""

import argparse
import os
import pathlib
import subprocess
import sys

from urmux import template as t


class TapError(ValueError):
    """A probe output that can't be read, or a row that breaks the tap rule."""


def parse(text):
    """Read rows and tap cells from the probe's output, in database units."""
    rows, taps = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("row", "inst"):
            continue
        try:
            if fields[0] == "row" and len(fields) == 6:
                rows[fields[1]] = tuple(int(v) for v in fields[2:])
            elif fields[0] == "inst" and len(fields) == 7:
                if fields[2] == t.TAP_CELL:
                    taps.append(tuple(int(v) for v in fields[3:]))
            else:
                raise ValueError
        except ValueError:
            raise TapError(f"line {number} is garbled: {line!r}") from None
    if not rows:
        raise TapError("the probe listed no rows")
    return rows, taps


def worst_distance(rows, taps, endcaps=True):
    """Return (distance in um, row name): the farthest any point of a row lies from a tap in it.

    With endcaps, a row that does not begin and end in a tap is refused; without, its open ends
    are measured to the nearest tap.
    """
    worst = None
    for name, (x0, y0, x1, y1) in sorted(rows.items()):
        spans = sorted((tx0, tx1) for tx0, ty0, tx1, ty1 in taps if (ty0, ty1) == (y0, y1))
        if not spans:
            raise TapError(f"row {name} has no tap")
        if endcaps and (spans[0][0] != x0 or spans[-1][1] != x1):
            raise TapError(f"row {name} does not end in a tap at both ends")
        farthest = max(spans[0][0] - x0, x1 - max(b for _, b in spans), 0)
        reach = spans[0][1]
        for a, b in spans[1:]:
            farthest = max(farthest, (a - reach) / 2)
            reach = max(reach, b)
        distance = farthest * t.DBU_UM
        if worst is None or distance > worst[0]:
            worst = (distance, name)
    return worst


def run_probe(lef, netlist, workdir, command=t.TAPCELL_COMMAND):
    env = dict(os.environ, URMUX_LEF=str(lef), URMUX_NETLIST=str(netlist), URMUX_TAPCELL=command)
    script = pathlib.Path(__file__).resolve().parents[1] / "flow" / "tapcell_probe.tcl"
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise TapError(f"openroad failed: {result.stderr.strip() or result.stdout[-400:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place taps on a probe floorplan and report their distance.")
    parser.add_argument("--lef", type=pathlib.Path, default=pathlib.Path("lef/urmux.lef"))
    parser.add_argument("--netlist", type=pathlib.Path, default=pathlib.Path("tests/cases/tap_probe.v"))
    parser.add_argument("--limit", type=float, default=t.TAP_DISTANCE_UM)
    args = parser.parse_args(argv)
    workdir = pathlib.Path("build/taps")
    workdir.mkdir(parents=True, exist_ok=True)
    rows, taps = parse(run_probe(args.lef.resolve(), args.netlist.resolve(), workdir))
    distance, row = worst_distance(rows, taps)
    print(f"{len(rows)} rows, {len(taps)} taps; farthest point from a tap in its row: {distance:.2f} um ({row})")
    return 0 if distance <= args.limit else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TapError as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
