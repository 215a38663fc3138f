"""One-page datasheets of the library cells, beside the kit cells, from the committed views"""

import argparse
import bisect
import os
import pathlib
import re
import sys

from urmux import library
from urmux.characterize.cells import KIT_CELLS
from urmux.cli import write_atomic
from urmux.verilog import LibertyError, parse, table_axes, timing_groups

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMAND = "python -m urmux.datasheet (make datasheets)"
# the point of the plan's comparisons: an index of both grids in slew, of ours in load
SLEW, LOAD = 0.0966, 0.0234
SITE_WIDTH = 0.48
# corner, our Liberty file, the kit's at the same corner where it ships one, and the kit cells'
# Liberty file made by our characteriser on their extracted layout
CORNERS = (
    ("tt, 1.20 V, 25 C", "urmux_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C", "kit_reference_typ_1p20V_25C"),
    ("ss, 1.08 V, 125 C", "urmux_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C", "kit_reference_slow_1p08V_125C"),
    ("ss, 1.08 V, -40 C", "urmux_slow_1p08V_m40C", None, None),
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
    "urmux_ebufn_2": ("sg13g2_ebufn_2", {"A": "A", "TE_B": "TE_B", "Z": "Z", "Z (driver off)": "Z (driver off)"}),
    # The kit needs one MUX2 per rail: X = S ? A1 : A0 for Y and another for Y_N. Each of our pins
    # stands for the kit pin whose rise is the same event: A_N and B_N fall as A and B rise, so
    # Y's arcs from A_N match A0, and Y_N, which falls as X rises, matches the second cell's X fed
    # with the complements. A leading ! inverts the pin's level in a when condition.
    "urmux_mux2cpl_1": ("sg13g2_mux2_1", {"A": "!A0", "A_N": "!A0", "B": "!A1", "B_N": "!A1", "S": "S",
                                          "S_N": "!S", "Y": "X", "Y_N": "X"}),
}
# the kit cells that one of ours stands for, where more than one
KIT_COUNT = {"urmux_mux2cpl_1": 2}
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
    "mux2cpl": "four NMOS pass devices put S ? B : A on X and S ? B_N : A_N on X_N, a cross-coupled PMOS pair "
               "pulls the higher of the two to VDD, and two inverters drive Y = !X_N and Y_N = !X; no select "
               "inverter, and its inputs are legal only in complementary pairs",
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


def energies(cell):
    """Every internal energy of a cell's outputs at the point, in fJ per output edge."""
    found = []
    for pin in cell["groups"]:
        if pin["type"] != "pin" or pin["attrs"].get("direction") != "output":
            continue
        for group in pin["groups"]:
            if group["type"] != "internal_power":
                continue
            tables = {g["type"]: g for g in group["groups"]}
            if "rise_power" not in tables or "fall_power" not in tables:
                raise LibertyError(f"cell {cell['name']}: internal power of {pin['name']} lacks a rise or fall table")
            found.append({"from": group["attrs"].get("related_pin", "?"), "to": pin["name"],
                          "when": group["attrs"].get("when", ""),
                          "rise": at_point(tables["rise_power"]) * 1e3, "fall": at_point(tables["fall_power"]) * 1e3})
    return found


def literals(when, pins=None):
    """The pin levels of a when condition, in either spelling, with our pins renamed by pins; a
    name that pins gives with a leading ! takes the other level."""
    found = set()
    for term in re.findall(r"!?\s*[A-Za-z_]\w*", when or ""):
        name = term.lstrip("!").strip()
        renamed = (pins or {}).get(name, name)
        found.add((renamed.lstrip("!"), (not term.startswith("!")) != renamed.startswith("!")))
    return frozenset(found)


def kit_pin(pins, name):
    """The kit's name of one of our pins, without the ! of an inverted one."""
    return pins.get(name, "").lstrip("!")


def matching(ours, theirs, pins):
    """The entry of theirs that stands for one of ours: the same pins, kind and condition."""
    for entry in theirs:
        if (entry["from"], entry["to"]) == (kit_pin(pins, ours["from"]), kit_pin(pins, ours["to"])) and \
                entry.get("type", "") == ours.get("type", "") and \
                literals(entry["when"]) == literals(ours["when"], pins):
            return entry
    return None


def pair(first, second, digits=3):
    return "" if first is None else f"{fmt(first, digits)} / {fmt(second, digits)}"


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


def kit_cells(name, kit_name):
    """The kit cells that one of ours stands for, as the page's first table names them."""
    if not kit_name:
        return "none"
    count = KIT_COUNT.get(name, 1)
    return f"`{kit_name}`" if count == 1 else f"{count} x `{kit_name}`, one per rail"


def page(name, libs, kit_libs, ref_libs, lef_text, cdl_path):
    """The datasheet of one cell as Markdown."""
    ours = [(corner, cell_group(lib, name)) for corner, lib in libs]
    kit_name, kit_pins = KIT.get(name, (None, {}))
    count = KIT_COUNT.get(name, 1)
    kit = dict((corner, cell_group(lib, kit_name)) for corner, lib in kit_libs) if kit_name else {}
    ref = dict((corner, cell_group(lib, kit_name)) for corner, lib in ref_libs) if kit_name in KIT_CELLS else {}
    width, height = lef_size(lef_text, name)
    first = ours[0][1]
    outputs = [p for p in first["groups"] if p["type"] == "pin" and p["attrs"].get("direction") == "output"]
    function = "; ".join(f"{p['name']} = {p['attrs']['function']}" for p in outputs if "function" in p["attrs"])
    some_kit = next(iter(kit.values()), None)
    lines = [
        f"<!-- generated by {COMMAND} from lib/, lef/urmux.lef and cells/; do not edit -->",
        f"# {name}", "",
        f"{function or 'No logic function'}. {circuit_text(name)[:1].upper()}{circuit_text(name)[1:]}.", "",
        "| | Urmux | Kit |", "|---|---|---|",
        f"| Cell | `{name}` | {kit_cells(name, kit_name)} |",
        f"| Size (um) | {width:.2f} x {height:.2f}, {round(width / SITE_WIDTH)} sites | |",
        f"| Area (um2) | {fmt(number(first, 'area'), 4)} | "
        f"{fmt(count * number(some_kit, 'area'), 4) if some_kit else ''} |",
        f"| Footprint | {first['attrs'].get('cell_footprint', '')} | "
        f"{some_kit['attrs'].get('cell_footprint', '') if some_kit else ''} |",
        f"| Transistors | {len(devices(cdl_path, name))} | |", "",
    ]
    if count > 1:
        lines += [f"The kit needs {count} `{kit_name}` for this cell, one per rail, so its area, leakage and energy below "
                  f"are those of {count} cells, all of which switch on every edge of a pair. Its pin capacitances, "
                  "delays and slews are those of one cell, "
                  "the one whose input or output moves the same way as ours: a complement pin of ours stands for "
                  "the kit pin that rises as it falls, and a condition on it for the other level.", ""]
    kit_corners = [corner for corner, _ in ours if corner in kit or corner in ref]

    # pin capacitance
    pins = {corner: {**input_pins(cell), **off_state_pins(cell)} for corner, cell in ours}
    if pins[ours[0][0]]:
        heading = "Pin" if any("driver off" in pin for pin in pins[ours[0][0]]) else "Input"
        ref_caps = {c: {**input_pins(cell), **off_state_pins(cell)} for c, cell in ref.items()}
        kit_caps = {c: {**input_pins(cell), **off_state_pins(cell)} for c, cell in kit.items()}
        header = ["Pin"] + [c for c, _ in ours]
        if kit_pins:
            header += ["Kit pin"] + [f"kit {c}, same method" for c in kit_corners if c in ref]
            header += [f"kit {c}, its Liberty" for c in kit_corners if c in kit]
        lines += [f"## {heading} capacitance (fF), rise / fall", "", "| " + " | ".join(header) + " |",
                  "|---" * len(header) + "|"]
        for pin in pins[ours[0][0]]:
            row = [pin] + [pair(*pins[c][pin], 2) for c, _ in ours]
            if kit_pins:
                theirs = kit_pin(kit_pins, pin)
                row += [theirs] + [pair(*ref_caps[c][theirs], 2) if theirs in ref_caps[c] else ""
                                   for c in kit_corners if c in ref]
                row += [pair(*kit_caps[c][theirs], 2) if theirs in kit_caps[c] else ""
                        for c in kit_corners if c in kit]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    # timing beside the kit cell by both methods
    timing = [(corner, arcs(cell)) for corner, cell in ours]
    if any(found for _, found in timing):
        three_state = any(arc["type"] != "combinational" for _, found in timing for arc in found)
        header = ["Corner", "Arc"] + (["Type"] if three_state else []) + ["Sense", "When", "Delay", "Slew"]
        if kit_pins:
            header += ["Kit delay, same method", "Kit slew, same method", "Kit delay, its Liberty",
                       "Kit slew, its Liberty"]
        lines += [f"## Timing at {SLEW} ns input slew and {LOAD * 1000:.1f} fF load (ns), rise / fall", "",
                  "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for corner, found in timing:
            ref_arcs = arcs(ref[corner]) if corner in ref else []
            kit_arcs = arcs(kit[corner]) if corner in kit else []
            for arc in found:
                row = [corner, f"{arc['from']} to {arc['to']}"] + ([arc["type"].replace("_", " ")] if three_state else [])
                row += [arc["sense"].replace("_", " "), arc["when"], pair(arc["cell_rise"], arc["cell_fall"]),
                        pair(arc["rise_transition"], arc["fall_transition"])]
                if kit_pins:
                    for theirs in (matching(arc, ref_arcs, kit_pins), matching(arc, kit_arcs, kit_pins)):
                        row += [pair(theirs["cell_rise"], theirs["cell_fall"]) if theirs else "",
                                pair(theirs["rise_transition"], theirs["fall_transition"]) if theirs else ""]
                lines.append("| " + " | ".join(row) + " |")
        lines += ["", "Slews are 20% to 80%. The kit's own X2 and X4 tables have no 23.4 fF index, so their figures "
                  "are interpolated linearly in load, as a table lookup does. The same-method tables have that index."]
        if three_state:
            lines += ["", "The enable delay's rise is Z leaving the floating state for a high A, its fall for a low "
                      "A. The disable delay's rise is Z leaving a low level, its fall Z leaving a high one. "
                      + DISABLE_METHOD]
        lines.append("")

    # internal energy per output edge of each input
    energy = [(corner, energies(cell)) for corner, cell in ours]
    if any(found for _, found in energy):
        header = ["Corner", "Input", "Output", "When", "Urmux"]
        if kit_pins:
            header += ["Kit, same method", "Kit, its Liberty"]
        lines += [f"## Internal energy at {SLEW} ns input slew and {LOAD * 1000:.1f} fF load (fJ per output edge), "
                  "rise / fall", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for corner, found in energy:
            ref_energy = energies(ref[corner]) if corner in ref else []
            kit_energy = energies(kit[corner]) if corner in kit else []
            for entry in found:
                row = [corner, entry["from"], entry["to"], entry["when"], pair(entry["rise"], entry["fall"], 2)]
                if kit_pins:
                    for theirs in (matching(entry, ref_energy, kit_pins), matching(entry, kit_energy, kit_pins)):
                        row.append(pair(count * theirs["rise"], count * theirs["fall"], 2) if theirs else "")
                lines.append("| " + " | ".join(row) + " |")
        lines += ["", "The energy is the Liberty internal energy of one output edge, drawn from the supply less the "
                  "load's share and the leakage; the load's own C·V² of a rising edge comes on top.", ""]

    # leakage
    ours_leak = [(corner, leakage(cell)) for corner, cell in ours]
    if any(total is not None for _, (total, _) in ours_leak):
        header = ["Corner", "Urmux", "least and greatest state"] + (["Kit, same method"] if ref else []) + \
            (["Kit, its Liberty"] if kit else [])
        lines += ["## Leakage (pW)", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for corner, (total, spread) in ours_leak:
            span = f"{fmt(spread[0], 1)} to {fmt(spread[1], 1)}" if spread else ""
            row = [corner, fmt(total, 1), span]
            if ref:
                row.append(fmt(count * leakage(ref[corner])[0], 1) if corner in ref else "")
            if kit:
                row.append(fmt(count * leakage(kit[corner])[0], 1) if corner in kit else "")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    groups = {}
    for device, model, w, l in devices(cdl_path, name):
        groups.setdefault((model, w, l), []).append(device)
    if groups:
        lines += ["## Devices", "", "| Devices | Model | W/L (um) |", "|---|---|---|"]
        lines += [f"| {', '.join(d)} | {m} | {w}/{l} |" for (m, w, l), d in groups.items()]
        lines.append("")
    lines += ["Sources: the committed Liberty files " + ", ".join(f"`lib/{f}.lib`" for _, f, _, _ in CORNERS)
              + " (written by `python -m urmux.characterize` on the extracted cells), `lef/urmux.lef`, "
              f"`cells/{name}.cdl`. The kit's figures by the same method come from "
              + ", ".join(f"`lib/{f}.lib`" for _, _, _, f in CORNERS if f)
              + ", written by `python -m urmux.characterize.kitref` with the same decks on the kit cells' layout "
              "extracted by `signoff extract`, on the kit's own index grids. The kit's own figures come from its "
              "`sg13g2_stdcell` Liberty files at tt, 1.20 V, 25 C and ss, 1.08 V, 125 C, made by another "
              "characteriser. The kit ships none at ss, 1.08 V, -40 C.", ""]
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
    libs = [(corner, read_library(args.lib_dir / f"{ours}.lib")) for corner, ours, _, _ in CORNERS]
    kit_libs = [(corner, read_library(kit_dir / f"{kit}.lib")) for corner, _, kit, _ in CORNERS if kit]
    ref_libs = [(corner, read_library(args.lib_dir / f"{ref}.lib")) for corner, _, _, ref in CORNERS if ref]
    lef_text = args.lef.read_text()

    # compose every page before writing any, so that a failure leaves none
    pages = [(args.out / f"{name}.md", page(name, libs, kit_libs, ref_libs, lef_text, args.cdl_dir / f"{name}.cdl"))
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
