"""One-page datasheets of the library cells, beside the kit cells, from the committed views"""

import argparse
import bisect
import os
import pathlib
import re
import sys

from urmux import library
from urmux.cli import write_atomic
from urmux.verilog import LibertyError, parse, table_axes, timing_groups

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMAND = "python -m urmux.datasheet (make datasheets)"
# the point of the plan's comparisons: an index of both grids in slew, of ours in load
SLEW, LOAD = 0.0966, 0.0234
SITE_WIDTH = 0.48
# corner, our Liberty file, the kit's at the same corner where it ships one
CORNERS = (
    ("tt, 1.20 V, 25 C", "urmux_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
    ("ss, 1.08 V, 125 C", "urmux_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C"),
    ("ss, 1.08 V, -40 C", "urmux_slow_1p08V_m40C", None),
)
KIT_LIB = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
# the kit cell of the same function and drive, and its pins by ours
MUX_PINS = {"A": "A0", "B": "A1", "S": "S", "Y": "X"}
KIT = {
    "urmux_mux2_1": ("sg13g2_mux2_1", MUX_PINS),
    "urmux_mux2ptl_1": ("sg13g2_mux2_1", MUX_PINS),
    "urmux_mux2tg_1": ("sg13g2_mux2_1", MUX_PINS),
    "urmux_mux2_2": ("sg13g2_mux2_2", MUX_PINS),
    "urmux_mux2ptl_2": ("sg13g2_mux2_2", MUX_PINS),
    "urmux_inv_1": ("sg13g2_inv_1", {"A": "A", "Y": "Y"}),
    "urmux_inv_4": ("sg13g2_inv_4", {"A": "A", "Y": "Y"}),
    "urmux_buf_2": ("sg13g2_buf_2", {"A": "A", "Y": "X"}),
    "urmux_tiehi": ("sg13g2_tiehi", {"HI": "L_HI"}),
    "urmux_tielo": ("sg13g2_tielo", {"LO": "L_LO"}),
    "urmux_fill_1": ("sg13g2_fill_1", {}),
    "urmux_fill_2": ("sg13g2_fill_2", {}),
    "urmux_fill_4": ("sg13g2_fill_4", {}),
    "urmux_ebufn_2": ("sg13g2_ebufn_2", {"A": "A", "TE_B": "TE_B", "Z (driver off)": "Z (driver off)"}),
}
CIRCUIT = {
    "mux2": "static CMOS complex gate (AOI22) with an internal select inverter and an output inverter",
    "mux2ptl": "NMOS pass pair onto X (gates S and an internal nS), restorer I1 with keeper MK, "
               "output inverter I2",
    "mux2tg": "internal select inverter, two transmission gates, two-inverter output buffer",
    "inv": "inverter",
    "buf": "two inverters",
    "tie": "a diode-connected transistor holds the gate of the output transistor; no gate on a rail",
    "tap": "N+ NWell tie to VDD and P+ substrate tie to VSS, also the row's end cap",
    "fill": "rails, NWell and pSD only, no devices",
    "ebufn": "an inverter makes TE from TE_B and another A_B from A, and a PMOS pair (gates A_B and TE_B) "
             "over an NMOS pair (gates A_B and TE) drives Z, which floats while TE_B is high",
}
# how the disable arcs were timed, for the pages of cells that have them
DISABLE_METHOD = ("The disable delay runs from TE_B crossing half VDD to Z moving 10% of VDD from the rail it "
                  "was driven to, with 10 kOhm from Z to the other rail beside the load. The resistor's far end "
                  "steps from the driven rail to the other one as TE_B crosses half VDD, so that the driver "
                  "holds Z at its rail before the edge. The disable slew is Z's 20% to 80% time on its way "
                  "through the resistor. The enable delay starts with Z at the other rail. The kit's figures come from its own Liberty, whose method "
                  "is not stated.")


def read_library(path):
    """Parse a Liberty file, refusing a missing or garbled one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        return parse(path.read_text())
    except (LibertyError, IndexError) as error:
        raise LibertyError(f"{path}: {error}") from None


def cell_group(lib, name):
    for group in lib["groups"]:
        if group["type"] == "cell" and group["name"] == name:
            return group
    raise LibertyError(f"library {lib['name']} has no cell {name}")


def number(group, key):
    try:
        return float(group["attrs"][key])
    except (KeyError, TypeError, ValueError):
        raise LibertyError(f"{group['type']} {group['name']}: no number {key}") from None


def at_point(table, slew=SLEW, load=LOAD):
    """A table's value at an index slew, interpolated linearly in load where load is no index."""
    index_1, index_2, rows = table_axes(table)
    if slew not in index_1:
        raise LibertyError(f"table {table['type']}: slew {slew} ns is no index point")
    row = rows[index_1.index(slew)]
    if load in index_2:
        return row[index_2.index(load)]
    if not index_2[0] < load < index_2[-1]:
        raise LibertyError(f"table {table['type']}: load {load} pF lies outside its index")
    right = bisect.bisect(index_2, load)
    x0, x1, y0, y1 = index_2[right - 1], index_2[right], row[right - 1], row[right]
    return y0 + (y1 - y0) * (load - x0) / (x1 - x0)


def arcs(cell):
    """Every arc of a cell, with its four figures at the point (ns). A disable arc may lack the
    slews; every other arc needs all four."""
    found = []
    for pin, timing, tables in timing_groups(cell):
        kind_of_arc = timing["attrs"].get("timing_type", "combinational")
        figures = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if kind not in tables:
                if kind.endswith("transition") and kind_of_arc == "three_state_disable":
                    figures[kind] = None
                    continue
                raise LibertyError(f"cell {cell['name']}: arc to {pin['name']} has no {kind}")
            figures[kind] = at_point(tables[kind])
        found.append({"from": timing["attrs"].get("related_pin", "?"), "to": pin["name"],
                      "sense": timing["attrs"].get("timing_sense", ""), "type": kind_of_arc,
                      "when": timing["attrs"].get("when", ""), **figures})
    return found


def off_state_pins(cell):
    """{pin: (rise, fall) capacitance in fF} of a cell's three-state outputs, driver off."""
    pins = {}
    for pin in cell["groups"]:
        if pin["type"] == "pin" and "three_state" in pin["attrs"] and "capacitance" in pin["attrs"]:
            rise = number(pin, "rise_capacitance") if "rise_capacitance" in pin["attrs"] else number(pin, "capacitance")
            fall = number(pin, "fall_capacitance") if "fall_capacitance" in pin["attrs"] else number(pin, "capacitance")
            pins[f"{pin['name']} (driver off)"] = (rise * 1e3, fall * 1e3)
    return pins


def input_pins(cell):
    """{pin: (rise, fall) capacitance in fF} of a cell's inputs."""
    pins = {}
    for pin in cell["groups"]:
        if pin["type"] == "pin" and pin["attrs"].get("direction") == "input":
            if "rise_capacitance" in pin["attrs"]:
                pins[pin["name"]] = (number(pin, "rise_capacitance") * 1e3, number(pin, "fall_capacitance") * 1e3)
            else:
                value = number(pin, "capacitance") * 1e3
                pins[pin["name"]] = (value, value)
    return pins


def leakage(cell):
    """The cell's leakage in pW and the least and greatest over its states."""
    states = []
    for group in cell["groups"]:
        if group["type"] == "leakage_power":
            states.append(number(group, "value"))
    total = number(cell, "cell_leakage_power") if "cell_leakage_power" in cell["attrs"] else None
    return total, (min(states), max(states)) if states else None


def devices(cdl_path, name):
    """(instance, model, W, L) of each device line of a cell's schematic."""
    text = pathlib.Path(cdl_path).read_text()
    match = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{cdl_path}: no subcircuit {name}")
    found = []
    for line in match.group(0).splitlines():
        if line[:1].upper() != "M":
            continue
        fields = line.split()
        sizes = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
        if len(fields) < 6 or "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{cdl_path}: can't read the device line {line!r}")
        found.append((fields[0], fields[5], sizes["w"].rstrip("u"), sizes["l"].rstrip("u")))
    return found


def lef_size(lef_text, name):
    match = re.search(rf"^MACRO {name}\n(?:.*\n)*?\s+SIZE (\S+) BY (\S+) ;", lef_text, re.M)
    if not match:
        raise ValueError(f"the LEF has no SIZE for {name}")
    return float(match.group(1)), float(match.group(2))


def fmt(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def circuit_text(name):
    family, params = library.CELLS[name]
    text = CIRCUIT[family]
    fingers = params.get("fingers", 1)
    if family in ("mux2", "mux2ptl", "mux2tg", "buf") and fingers > 1:
        text += f", output stage in {fingers} fingers"
    elif family == "inv" and fingers > 1:
        text += f" in {fingers} fingers"
    return text


def page(name, libs, kit_libs, lef_text, cdl_path):
    """The datasheet of one cell as Markdown."""
    ours = [(corner, cell_group(lib, name)) for corner, lib in libs]
    kit_name, kit_pins = KIT.get(name, (None, {}))
    kit = [(corner, cell_group(lib, kit_name)) for corner, lib in kit_libs] if kit_name else []
    width, height = lef_size(lef_text, name)
    first = ours[0][1]
    outputs = [p for p in first["groups"] if p["type"] == "pin" and p["attrs"].get("direction") == "output"]
    function = "; ".join(f"{p['name']} = {p['attrs']['function']}" for p in outputs if "function" in p["attrs"])
    lines = [
        f"<!-- generated by {COMMAND} from lib/, lef/urmux.lef and cells/; do not edit -->",
        f"# {name}", "",
        f"{function or 'No logic function'}. {circuit_text(name)[:1].upper()}{circuit_text(name)[1:]}.", "",
        "| | Urmux | Kit |", "|---|---|---|",
        f"| Cell | `{name}` | {f'`{kit_name}`' if kit_name else 'none'} |",
        f"| Size (um) | {width:.2f} x {height:.2f}, {round(width / SITE_WIDTH)} sites | |",
        f"| Area (um2) | {fmt(number(first, 'area'), 4)} | {fmt(number(kit[0][1], 'area'), 4) if kit else ''} |",
        f"| Footprint | {first['attrs'].get('cell_footprint', '')} | "
        f"{kit[0][1]['attrs'].get('cell_footprint', '') if kit else ''} |",
        f"| Transistors | {len(devices(cdl_path, name))} | |", "",
    ]
    pins = {corner: {**input_pins(cell), **off_state_pins(cell)} for corner, cell in ours}
    if pins[ours[0][0]]:
        heading = "Pin" if any("driver off" in pin for pin in pins[ours[0][0]]) else "Input"
        lines += [f"## {heading} capacitance (fF), rise / fall", "",
                  "| Pin | " + " | ".join(c for c, _ in ours) + " | Kit pin | " + " | ".join(f"kit {c}" for c, _ in kit) + " |",
                  "|---" * (2 + len(ours) + len(kit)) + "|"]
        kit_caps = {corner: {**input_pins(cell), **off_state_pins(cell)} for corner, cell in kit}
        for pin in pins[ours[0][0]]:
            row = [f"{fmt(pins[c][pin][0], 2)} / {fmt(pins[c][pin][1], 2)}" for c, _ in ours]
            kit_pin = kit_pins.get(pin, "")
            kit_row = [f"{fmt(kit_caps[c][kit_pin][0], 2)} / {fmt(kit_caps[c][kit_pin][1], 2)}"
                       if kit_pin in kit_caps[c] else "" for c, _ in kit]
            lines.append(f"| {pin} | " + " | ".join(row) + f" | {kit_pin} | " + " | ".join(kit_row) + " |")
        lines.append("")
    timing = [(corner, arcs(cell)) for corner, cell in ours] + [(f"kit {c}", arcs(cell)) for c, cell in kit]
    if any(found for _, found in timing):
        three_state = any(arc["type"] != "combinational" for _, found in timing for arc in found)
        lines += [f"## Timing at {SLEW} ns input slew and {LOAD * 1000:.1f} fF load (ns)", "",
                  "| Corner | Arc | " + ("Type | " if three_state else "") + "Sense | When | Delay rise | Delay fall | "
                  "Slew rise | Slew fall |", "|---" * (8 + three_state) + "|"]
        for corner, found in timing:
            for arc in found:
                kind = f"{arc['type'].replace('_', ' ')} | " if three_state else ""
                lines.append(f"| {corner} | {arc['from']} to {arc['to']} | {kind}{arc['sense'].replace('_', ' ')} | "
                             f"{arc['when']} | {fmt(arc['cell_rise'])} | {fmt(arc['cell_fall'])} | "
                             f"{fmt(arc['rise_transition'])} | {fmt(arc['fall_transition'])} |")
        lines += ["", "Slews are 20% to 80%. The kit's X2 and X4 tables have no 23.4 fF index, so their figures "
                  "are interpolated linearly in load, as a table lookup does."]
        if three_state:
            lines += ["", "The enable delay's rise is Z leaving the floating state for a high A, its fall for a low "
                      "A. The disable delay's rise is Z leaving a low level, its fall Z leaving a high one. "
                      + DISABLE_METHOD]
        lines.append("")
    ours_leak = [(corner, leakage(cell)) for corner, cell in ours]
    if any(total is not None for _, (total, _) in ours_leak):
        lines += ["## Leakage (pW)", "", "| Corner | Urmux | least and greatest state | Kit |", "|---|---|---|---|"]
        kit_leak = dict((c, leakage(cell)) for c, cell in kit)
        for corner, (total, spread) in ours_leak:
            kit_total = kit_leak.get(corner, (None, None))[0]
            span = f"{fmt(spread[0], 1)} to {fmt(spread[1], 1)}" if spread else ""
            lines.append(f"| {corner} | {fmt(total, 1)} | {span} | {fmt(kit_total, 1)} |")
        lines.append("")
    groups = {}
    for device, model, w, l in devices(cdl_path, name):
        groups.setdefault((model, w, l), []).append(device)
    if groups:
        lines += ["## Devices", "", "| Devices | Model | W/L (um) |", "|---|---|---|"]
        lines += [f"| {', '.join(d)} | {m} | {w}/{l} |" for (m, w, l), d in groups.items()]
        lines.append("")
    lines += ["Sources: the committed Liberty files " + ", ".join(f"`lib/{f}.lib`" for _, f, _ in CORNERS)
              + " (written by `python -m urmux.characterize` on the extracted cells), `lef/urmux.lef`, "
              f"`cells/{name}.cdl`; the kit's `sg13g2_stdcell` Liberty files at tt, 1.20 V, 25 C and ss, "
              "1.08 V, 125 C. The kit ships none at ss, 1.08 V, -40 C.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a one-page datasheet per cell.")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/doc/cells")
    parser.add_argument("--lib-dir", type=pathlib.Path, default=ROOT / "lib")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "lef/urmux.lef")
    parser.add_argument("--cdl-dir", type=pathlib.Path, default=ROOT / "cells")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    args = parser.parse_args(argv)
    names = args.cells or list(library.CELLS)
    unknown = [n for n in names if n not in library.CELLS]
    if unknown:
        raise ValueError(f"no cell named {', '.join(unknown)}")
    kit_dir = pathlib.Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB
    libs = [(corner, read_library(args.lib_dir / f"{ours}.lib")) for corner, ours, _ in CORNERS]
    kit_libs = [(corner, read_library(kit_dir / f"{kit}.lib")) for corner, _, kit in CORNERS if kit]
    lef_text = args.lef.read_text()

    # compose every page before writing any, so that a failure leaves none
    pages = [(args.out / f"{name}.md", page(name, libs, kit_libs, lef_text, args.cdl_dir / f"{name}.cdl"))
             for name in names]
    write_atomic(pages)
    for path, _ in pages:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LibertyError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(2)
