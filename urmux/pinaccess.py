"""Via1 access points of the signal pins"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

from urmux import lef
from urmux import template as t

CUT_LAYER = "Via1"
BOTTOM_LAYER = "Metal1"
TECH_LEF = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
PENDING_PREFIX = "plan:access:"
MIN_POINTS = 2

# placement orientations as LEF and odb name them, with the mirror in x and in y
ORIENTATIONS = (
    ("N", "R0", False, False),
    ("FN", "MY", True, False),
    ("FS", "MX", False, True),
    ("S", "R180", True, True),
)


class PinAccessError(ValueError):
    """An input the probe can't read, or a pin it can't judge."""


class NoAccess(PinAccessError):
    """OpenROAD's detailed router found no access point for a pin."""

    def __init__(self, cell, pin, orient):
        super().__init__(f"OpenROAD found no access point for {cell} pin {pin} in {orient} (DRT-0073)")
        self.cell, self.pin, self.orient = cell, pin, orient


def default_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PinAccessError("PDK_ROOT is not set, so the kit's technology LEF can't be found")
    return pathlib.Path(root) / TECH_LEF


def via_pads(path):
    """Return the Metal1 pads of the single-cut Via1 vias as {(x0, y0, x1, y1) about the cut: [via names]}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PinAccessError(f"no technology LEF at {path}")
    pads = {}
    via, layer, shapes = None, None, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        key = words[0].upper()
        if via is None:
            if key == "VIA":
                if len(words) < 2 or len(words) > 3 or (len(words) == 3 and words[2].upper() != "DEFAULT"):
                    raise PinAccessError(f"{path}:{number}: garbled VIA line {raw.strip()!r}")
                via, layer, shapes = words[1], None, {}
            continue
        if key == "END":
            if words[1:] != [via]:
                raise PinAccessError(f"{path}:{number}: {raw.strip()!r} does not close via {via}")
            # a single cut holds the access point, so double-cut vias don't count
            cuts, bottom = shapes.get(CUT_LAYER, []), shapes.get(BOTTOM_LAYER, [])
            if len(cuts) == 1 and len(bottom) == 1:
                (c0, d0, c1, d1), (x0, y0, x1, y1) = cuts[0], bottom[0]
                if (c0 + c1) % 2 or (d0 + d1) % 2:
                    raise PinAccessError(f"{path}:{number}: the cut of via {via} has no centre on the grid")
                cx, cy = (c0 + c1) // 2, (d0 + d1) // 2
                if not (x0 <= c0 and c1 <= x1 and y0 <= d0 and d1 <= y1):
                    raise PinAccessError(f"{path}:{number}: the {BOTTOM_LAYER} of via {via} does not cover its cut")
                pads.setdefault((x0 - cx, y0 - cy, x1 - cx, y1 - cy), []).append(via)
            via = None
        elif key == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise PinAccessError(f"{path}:{number}: garbled LAYER line in via {via}")
            layer = words[1]
            shapes.setdefault(layer, [])
        elif key == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise PinAccessError(f"{path}:{number}: garbled RECT line in via {via}")
            try:
                x0, y0, x1, y1 = (t.nm(float(value)) for value in words[1:5])
            except (ValueError, t.TemplateError):
                raise PinAccessError(f"{path}:{number}: garbled RECT line in via {via}") from None
            if x1 <= x0 or y1 <= y0:
                raise PinAccessError(f"{path}:{number}: empty rectangle in via {via}")
            shapes[layer].append((x0, y0, x1, y1))
    if via is not None:
        raise PinAccessError(f"{path}: via {via} has no END")
    if not pads:
        raise PinAccessError(f"{path}: no {CUT_LAYER} via with a {BOTTOM_LAYER} pad")
    return pads


def orientation_trans(name, width):
    """Return the transformation that places a cell of this width in an orientation at the origin."""
    for orient, _, flip_x, flip_y in ORIENTATIONS:
        if orient == name:
            shift = db.Vector(width if flip_x else 0, t.CELL_HEIGHT if flip_y else 0)
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                        (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]
            return db.Trans(rotation, shift)
    raise PinAccessError(f"unknown orientation {name!r}")


def clear_of(box, others, space):
    """Tell whether a box keeps the Euclidean distance space to every other box."""
    x0, y0, x1, y1 = box
    for a0, b0, a1, b1 in others:
        dx = max(a0 - x1, x0 - a1, 0)
        dy = max(b0 - y1, y0 - b1, 0)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def pad_fits(pad, pin_metal, others, width, space=t.M1_SPACE):
    """Tell whether a Metal1 pad joined to a pin keeps the Metal1 rules."""
    if pad[0] < t.M1_EDGE_KEEPOUT or pad[2] > width - t.M1_EDGE_KEEPOUT:
        return False
    if not clear_of(pad, others, space):
        return False
    # refuse a notch or a sliver in the pin's own net
    net = (pin_metal + db.Region(db.Box(*pad))).merged()
    if not net.space_check(space, False, db.Metrics.Euclidian).is_empty():
        return False
    return net.width_check(t.M1_MIN_WIDTH, False, db.Metrics.Euclidian).is_empty()


def access_points(pin_metal, other_metal, width, pads, space=t.M1_SPACE):
    """Return the on-track Via1 points of a pin as [(x, y, [pads that fit])]."""
    if pin_metal.is_empty():
        raise PinAccessError("the pin has no Metal1")
    others = lef.rectangles(other_metal) if not other_metal.is_empty() else []
    box = pin_metal.bbox()
    first = -(-(box.left - t.M2_OFFSET) // t.M2_PITCH)
    xs = [t.M2_OFFSET + k * t.M2_PITCH for k in range(first, (box.right - t.M2_OFFSET) // t.M2_PITCH + 1)]
    ys = t.m1_tracks_within(box.bottom, box.top)
    polygons = list(pin_metal.merged().each())
    points = []
    for y in ys:
        for x in xs:
            if not any(polygon.inside(db.Point(x, y)) for polygon in polygons):
                continue
            fitting = []
            for x0, y0, x1, y1 in sorted(pads):
                if pad_fits((x + x0, y + y0, x + x1, y + y1), pin_metal, others, width, space):
                    fitting.append((x0, y0, x1, y1))
            if fitting:
                points.append((x, y, fitting))
    return points


def cell_access(gds, cdl, pads):
    """Return the cell's name, its width and {pin: {orientation: points}} for every signal pin."""
    abstract = lef.Abstract(pathlib.Path(gds), pathlib.Path(cdl))
    result = {}
    for name in sorted(abstract.pins):
        if name in lef.SUPPLIES:
            continue
        metal = abstract.pins[name]["metal"]
        others = abstract.metal1 - metal
        result[name] = {}
        for orient, _, _, _ in ORIENTATIONS:
            trans = orientation_trans(orient, abstract.width)
            result[name][orient] = access_points(metal.transformed(trans), others.transformed(trans),
                                                 abstract.width, pads)
    return abstract.name, abstract.width, result


def counts(results):
    """Return {(cell, pin): {orientation: count}} from {cell: {pin: {orientation: points}}}."""
    return {(cell, pin): {orient: len(points) for orient, points in by_orient.items()}
            for cell, pins in results.items() for pin, by_orient in pins.items()}


def least(table):
    """Return (count, cell, pin, orientation) with the fewest points, first in order on a tie."""
    worst = None
    for (cell, pin), by_orient in table.items():
        for orient, count in by_orient.items():
            if worst is None or count < worst[0]:
                worst = (count, cell, pin, orient)
    if worst is None:
        raise PinAccessError("no signal pin to count")
    return worst


def pending_rows(text):
    """Return the access rows of a pending list as {(cell, pin): reason}."""
    rows = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(PENDING_PREFIX):
            continue
        cell, dot, pin = fields[0][len(PENDING_PREFIX):].partition(".")
        if not dot or not cell or not pin:
            raise PinAccessError(f"garbled access row {line.strip()!r}")
        rows[(cell, pin)] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def pending_mismatch(table, rows, cells=None):
    """Return (pins under MIN_POINTS with no row, rows of pins that have MIN_POINTS or more),
    judging only the rows of the given cells where cells are given."""
    few = {key for key, by_orient in table.items() if min(by_orient.values()) < MIN_POINTS}
    judged = set(rows) if cells is None else {key for key in rows if key[0] in set(cells)}
    missing = sorted(few - set(rows))
    stale = sorted(judged - few)
    return missing, stale


def report(table):
    """Return the table of counts as lines of text."""
    lines = [f"{'cell':<18} {'pin':<4} " + " ".join(f"{o:>3}" for o, *_ in ORIENTATIONS) + "  least"]
    for (cell, pin), by_orient in table.items():
        row = " ".join(f"{by_orient[o]:>3}" for o, *_ in ORIENTATIONS)
        lines.append(f"{cell:<18} {pin:<4} {row}  {min(by_orient.values()):>5}")
    return lines


def macro_widths(lef_path, cells):
    """Return the width in nm of each cell as the library LEF gives it."""
    lef_path = pathlib.Path(lef_path)
    if not lef_path.exists():
        raise PinAccessError(f"no library LEF at {lef_path}")
    text = lef_path.read_text()
    widths = {}
    for cell in cells:
        match = re.search(rf"^MACRO {re.escape(cell)}\n(?:(?!^END ).*\n)*?\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;",
                          text, re.MULTILINE)
        if not match:
            raise PinAccessError(f"{lef_path} has no SIZE for {cell}")
        try:
            widths[cell] = t.nm(float(match.group(1)))
        except ValueError:
            raise PinAccessError(f"{lef_path}: garbled SIZE of {cell}") from None
    return widths


def probe_inputs(cells, widths, cdl_dir, workdir):
    """Write the probe netlist and placement for the given cells, one instance each."""
    pins, lines, placement = {}, ["module probe ();"], []
    x = 0
    for cell in cells:
        directions = lef.pin_directions(pathlib.Path(cdl_dir) / f"{cell}.cdl", cell)
        pins[cell] = sorted(name for name in directions if name not in lef.SUPPLIES)
        wires = [f"{cell}_{pin}" for pin in pins[cell]]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
        ports = ", ".join(f".{pin}({cell}_{pin})" for pin in pins[cell])
        lines.append(f"  {cell} u_{cell} ({ports});")
        # leave a site of room between the cells
        placement.append(f"u_{cell} {x} 0")
        x += widths[cell] + t.SITE_WIDTH
    lines.append("endmodule")
    netlist = workdir / "pinaccess_probe.v"
    netlist.write_text("\n".join(lines) + "\n")
    places = workdir / "pinaccess_probe.place"
    places.write_text("\n".join(placement) + "\n")
    die = f"0 0 {x * t.DBU_UM:.3f} {t.CELL_HEIGHT * t.DBU_UM:.3f}"
    return pins, netlist, places, die


def parse_probe(text, orient):
    """Read the access points of the OpenROAD probe as {(cell, pin): [(x, y)]} in the placed cell."""
    points, boxes = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in ("inst", "ap"):
            continue
        try:
            if fields[0] == "inst" and len(fields) == 8:
                boxes[fields[2]] = (fields[3], *(int(v) for v in fields[4:]))
            elif fields[0] == "ap" and len(fields) == 7:
                cell, pin, layer, up = fields[1], fields[2], fields[5], fields[6]
                x, y = int(fields[3]), int(fields[4])
                if up not in ("0", "1"):
                    raise ValueError
                if up == "1" and layer == BOTTOM_LAYER:
                    points.setdefault((cell, pin), []).append((x, y))
            else:
                raise ValueError
        except ValueError:
            raise PinAccessError(f"line {number} of the OpenROAD probe is garbled: {line!r}") from None
    if not boxes:
        raise PinAccessError(f"the OpenROAD probe in {orient} listed no instance")
    for (cell, _), found in points.items():
        if cell not in boxes:
            raise PinAccessError(f"the OpenROAD probe lists access points of {cell}, which it did not place")
        placed, x0, y0, x1, y1 = boxes[cell]
        if placed != orient:
            raise PinAccessError(f"the OpenROAD probe placed {cell} in {placed}, not {orient}")
        for x, y in found:
            if not (0 <= x <= x1 - x0 and 0 <= y <= y1 - y0):
                raise PinAccessError(f"access point ({x}, {y}) of {cell} lies outside the cell")
    return points


def on_tracks(x, y):
    return (x - t.M2_OFFSET) % t.M2_PITCH == 0 and (y - t.M1_OFFSET) % t.M1_PITCH == 0


def openroad_access(lef_path, cells, cdl_dir, workdir):
    """Return {cell: {pin: {orientation: [(x, y)]}}}, the on-track Via1 points that OpenROAD finds."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    widths = macro_widths(lef_path, cells)
    pins, netlist, places, die = probe_inputs(cells, widths, cdl_dir, workdir)
    script = pathlib.Path(__file__).resolve().parents[1] / "flow" / "pinaccess_probe.tcl"
    results = {cell: {pin: {} for pin in names} for cell, names in pins.items()}
    for orient, odb_name, _, _ in ORIENTATIONS:
        env = dict(os.environ, URMUX_LEF=str(pathlib.Path(lef_path).resolve()), URMUX_NETLIST=str(netlist.resolve()),
                   URMUX_PLACEMENT=str(places.resolve()), URMUX_DIE=die, URMUX_ORIENT=odb_name,
                   URMUX_X_OFFSET=f"{t.M2_OFFSET * t.DBU_UM:.3f}", URMUX_X_PITCH=f"{t.M2_PITCH * t.DBU_UM:.3f}",
                   URMUX_Y_OFFSET=f"{t.M1_OFFSET * t.DBU_UM:.3f}", URMUX_Y_PITCH=f"{t.M1_PITCH * t.DBU_UM:.3f}")
        try:
            result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=workdir, env=env,
                                    capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise PinAccessError("openroad is not on PATH") from None
        (workdir / f"pinaccess_{orient}.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            blocked = re.search(r"DRT-0073\] No access point for \S+/(\S+) \((\S+)\)", result.stdout)
            if blocked:
                raise NoAccess(blocked.group(2), blocked.group(1), orient)
            raise PinAccessError(f"openroad failed in {orient}: {result.stderr.strip() or result.stdout[-400:]}")
        found = parse_probe(result.stdout, odb_name)
        for cell, names in pins.items():
            for pin in names:
                points = found.get((cell, pin), [])
                results[cell][pin][orient] = sorted((x, y) for x, y in points if on_tracks(x, y))
    return results


def compare(ours, theirs):
    """Return the pins whose on-track points differ as [(cell, pin, orientation, ours, theirs)]."""
    differences = []
    for cell in sorted(set(ours) | set(theirs)):
        pins = set(ours.get(cell, {})) | set(theirs.get(cell, {}))
        for pin in sorted(pins):
            for orient, _, _, _ in ORIENTATIONS:
                mine = sorted((x, y) for x, y, *_ in ours.get(cell, {}).get(pin, {}).get(orient, []))
                other = sorted(theirs.get(cell, {}).get(pin, {}).get(orient, []))
                if pin not in ours.get(cell, {}) or pin not in theirs.get(cell, {}) or mine != other:
                    differences.append((cell, pin, orient, mine, other))
    return differences


def markdown(results):
    """Return the points of every pin as a Markdown table."""
    lines = ["| Cell | Pin | Access points in N (x, y in um) | " + " | ".join(o for o, *_ in ORIENTATIONS) + " |",
             "|---|---|---|" + "---|" * len(ORIENTATIONS)]
    for cell, pins in results.items():
        for pin, by_orient in pins.items():
            points = ", ".join(f"({x * t.DBU_UM:.2f}, {y * t.DBU_UM:.2f})" for x, y, _ in by_orient["N"]) or "none"
            row = " | ".join(str(len(by_orient[o])) for o, *_ in ORIENTATIONS)
            lines.append(f"| `{cell}` | {pin} | {points} | {row} |")
    return lines


def run(cells, gds_dir, cdl_dir, tech, pending=None, out=print, table_md=False):
    """Count every pin of every cell, print the table and return the exit status."""
    pads = via_pads(tech)
    out(f"{CUT_LAYER} {BOTTOM_LAYER} pads from {tech}: " + ", ".join(
        f"{(x1 - x0) * t.DBU_UM:.3f} x {(y1 - y0) * t.DBU_UM:.3f} um ({' '.join(names)})"
        for (x0, y0, x1, y1), names in sorted(pads.items())))
    results = {}
    for cell in cells:
        name, _, result = cell_access(pathlib.Path(gds_dir) / f"{cell}.gds", pathlib.Path(cdl_dir) / f"{cell}.cdl", pads)
        results[name] = result
        out(f"counted {name}: {len(result)} signal pins")
    table = counts(results)
    for line in report(table):
        out(line)
    for (cell, pin), by_orient in table.items():
        points = results[cell][pin]["N"]
        out(f"{cell}.{pin} in N: " + " ".join(f"({x * t.DBU_UM:.2f}, {y * t.DBU_UM:.2f})" for x, y, _ in points))
    failed = False
    for (cell, pin), by_orient in table.items():
        blocked = [o for o, count in by_orient.items() if count == 0]
        if blocked:
            out(f"FAIL {cell} pin {pin} has no Via1 access point in {', '.join(blocked)}")
            failed = True
    if table:
        count, cell, pin, orient = least(table)
        out(f"least: {count} points, {cell} pin {pin} in {orient}")
    if table_md:
        for line in markdown(results):
            out(line)
    if pending is not None:
        path = pathlib.Path(pending)
        if not path.exists():
            raise PinAccessError(f"no pending list at {path}")
        missing, stale = pending_mismatch(table, pending_rows(path.read_text()), list(results))
        for cell, pin in missing:
            out(f"FAIL {cell} pin {pin} has fewer than {MIN_POINTS} access points and no {PENDING_PREFIX}{cell}.{pin} row in {path}")
        for cell, pin in stale:
            out(f"FAIL {path} lists {PENDING_PREFIX}{cell}.{pin}, which has {MIN_POINTS} or more access points or is no pin")
        failed = failed or bool(missing or stale)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the Via1 access points of every signal pin.")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--cdl", type=pathlib.Path, default=pathlib.Path("cells"))
    parser.add_argument("--tech", type=pathlib.Path, help="technology LEF (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--pending", type=pathlib.Path, help="pending list whose access rows must match")
    parser.add_argument("--markdown", action="store_true", help="also print the points as a Markdown table")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    return run(args.cells, args.gds, args.cdl, args.tech or default_tech(), args.pending, table_md=args.markdown)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PinAccessError, lef.LefError, t.TemplateError, RuntimeError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        sys.exit(1)
