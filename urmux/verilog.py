"""Verilog models with specify blocks from the typical Liberty"""

import argparse
import pathlib
import re
import sys

from urmux.characterize.cells import CELLS

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMAND = "python -m urmux.verilog (make verilog)"
# the specify delays are the tables' values at this slew (ns) and load (pF)
SLEW, LOAD = 0.0966, 0.0234


class LibertyError(ValueError):
    """A Liberty file that can't be read."""


def parse(text):
    """Parse Liberty into nested groups: {"type", "name", "attrs", "groups"}."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[A-Za-z_][\w.\[\]]*|[-+]?[\d.]+(?:[eE][-+]?\d+)?|[(){};:,]', text)
    position = 0

    def group(kind, name):
        nonlocal position
        node = {"type": kind, "name": name, "attrs": {}, "groups": []}
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return node
            key = token
            position += 1
            if position >= len(tokens):
                break
            if tokens[position] == ":":
                position += 1
                node["attrs"][key] = tokens[position].strip('"')
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
            elif tokens[position] == "(":
                args = []
                position += 1
                while tokens[position] != ")":
                    if tokens[position] != ",":
                        args.append(tokens[position].strip('"'))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    node["groups"].append(group(key, ",".join(args)))
                else:
                    node["attrs"].setdefault(key, []).append(args)
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"unexpected token {tokens[position]!r} after {key!r}")
        raise LibertyError("unbalanced braces")

    if len(tokens) < 4 or tokens[0] != "library":
        raise LibertyError("no library group")
    position = 1
    if tokens[position] != "(":
        raise LibertyError("library has no name")
    name = tokens[position + 1]
    position += 4
    return group("library", name)


def timing_groups(cell):
    """Each timing group of a cell's pins as (pin, timing, {table kind: table})."""
    for pin in cell["groups"]:
        if pin["type"] != "pin":
            continue
        for timing in pin["groups"]:
            if timing["type"] == "timing":
                yield pin, timing, {g["type"]: g for g in timing["groups"]}


def table_axes(table):
    """A table's slew index, load index and rows of values, refusing one that doesn't match."""
    try:
        index_1 = [float(v) for v in table["attrs"]["index_1"][0][0].split(",")]
        index_2 = [float(v) for v in table["attrs"]["index_2"][0][0].split(",")]
        rows = [[float(v) for v in row.split(",")] for row in table["attrs"]["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"table {table['type']} has no readable index or values") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"table {table['type']} does not match its index")
    return index_1, index_2, rows


def table_value(table, slew=SLEW, load=LOAD):
    index_1, index_2, rows = table_axes(table)
    if slew not in index_1 or load not in index_2:
        raise LibertyError(f"the point {slew} ns, {load} pF is not on the grid")
    return rows[index_1.index(slew)][index_2.index(load)]


def verilog_condition(when):
    return " && ".join(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1" for t in when.split("&"))


def three_state_path(related, output, kinds):
    """A path with the six delays of Verilog (01, 10, 0z, z1, 1z, z0) from the enable and disable
    arcs. An enable pin never moves the output between 0 and 1, so those two take the enable's."""
    if set(kinds) != {"three_state_enable", "three_state_disable"}:
        raise LibertyError(f"{output} has {', '.join(sorted(kinds))} from {related}, not both the enable and the disable")
    enable_rise, enable_fall = kinds["three_state_enable"]
    off_from_low, off_from_high = kinds["three_state_disable"]
    delays = (enable_rise, enable_fall, off_from_low, enable_rise, off_from_high, enable_fall)
    return f"({related} => {output}) = ({', '.join(f'{d:.4f}' for d in delays)});"


def module(spec, cell):
    ports = list(spec.inputs) + list(spec.outputs)
    lines = ["`celldefine", f"module {spec.name} ({', '.join(ports)});" if ports else f"module {spec.name} ();"]
    lines += [f"  input {p};" for p in spec.inputs] + [f"  output {p};" for p in spec.outputs]
    for output, expression in spec.verilog.items():
        if output in spec.three_state:
            lines.append(f"  bufif0 ({output}, {expression}, {spec.three_state[output]});")
        else:
            lines.append(f"  assign {output} = {expression};")
    paths = []
    if cell is not None:
        enables = {}
        for pin, timing, tables in timing_groups(cell):
            rise = table_value(tables["cell_rise"])
            fall = table_value(tables["cell_fall"])
            kind = timing["attrs"].get("timing_type", "combinational")
            if kind in ("three_state_enable", "three_state_disable"):
                enables.setdefault((timing["attrs"]["related_pin"], pin["name"]), {})[kind] = (rise, fall)
                continue
            path = f"({timing['attrs']['related_pin']} => {pin['name']}) = ({rise:.4f}, {fall:.4f});"
            when = timing["attrs"].get("when")
            paths.append(f"    if ({verilog_condition(when)}) {path}" if when else f"    {path}")
        for (related, output), kinds in enables.items():
            paths.append(f"    {three_state_path(related, output, kinds)}")
    if paths:
        lines += ["  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines)


def write(liberty_path, names):
    library = parse(liberty_path.read_text())
    cells = {g["name"]: g for g in library["groups"] if g["type"] == "cell"}
    out = [f"// Generated by {COMMAND}; do not edit.", "`timescale 1ns/1ps", ""]
    for name in names:
        spec = CELLS[name]
        if spec.arcs and name not in cells:
            raise LibertyError(f"{liberty_path} has no cell {name}")
        out.append(module(spec, cells.get(name)))
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from the typical Liberty.")
    parser.add_argument("--lib", type=pathlib.Path, default=ROOT / "build/lib/urmux_typ_1p20V_25C.lib")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/verilog/urmux.v")
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write(args.lib, list(CELLS)))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LibertyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        sys.exit(1)
