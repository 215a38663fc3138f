"""MUX2 netlists from ROBDDs and their mapping onto cell styles"""

import re

from urmux.bdd.eqn import EqnError

GENERIC = "urmux_bdd_mux2"
GENERIC_MODEL = f"""module {GENERIC} (A, B, S, Y);
  input A, B, S;
  output Y;
  assign Y = S ? B : A;
endmodule
"""

# cell, pins for (low child, high child, select, output), tie-high and tie-low cells and pins,
# and the transistors of the MUX2 cell and of one tie cell
STYLES = {
    "cmos": {"cell": "urmux_mux2_1", "pins": ("A", "B", "S", "Y"), "tiehi": ("urmux_tiehi", "HI"),
             "tielo": ("urmux_tielo", "LO"), "transistors": 12, "tie_transistors": 2},
    "ptl": {"cell": "urmux_mux2ptl_1", "pins": ("A", "B", "S", "Y"), "tiehi": ("urmux_tiehi", "HI"),
            "tielo": ("urmux_tielo", "LO"), "transistors": 9, "tie_transistors": 2},
    "tg": {"cell": "urmux_mux2tg_1", "pins": ("A", "B", "S", "Y"), "tiehi": ("urmux_tiehi", "HI"),
           "tielo": ("urmux_tielo", "LO"), "transistors": 10, "tie_transistors": 2},
    "kit": {"cell": "sg13g2_mux2_1", "pins": ("A0", "A1", "S", "X"), "tiehi": ("sg13g2_tiehi", "L_HI"),
            "tielo": ("sg13g2_tielo", "L_LO"), "transistors": 12, "tie_transistors": 4},
}

# relative transistor counts of the first reference paper (Table III): BCPL < CPL = EEPL < STD
PAPER_ORDERING = "BCPL < CPL = EEPL < STD (An Efficient Physical Design of Fully-testable BDD-based Circuits, Table III)"


def vname(name):
    """A Verilog identifier for a signal, escaped where it holds brackets or dots."""
    return name if re.fullmatch(r"[A-Za-z_]\w*", name) else f"\\{name} "


def generic(eq, groups, module):
    """Write the generic MUX2 netlist and return it with the node-count report rows."""
    nets = {0: "1'b0", 1: "1'b1"}
    body, rows, total = [], [], 0
    wires = []
    for g, (manager, roots) in enumerate(groups):
        inner = manager.reachable(roots.values())
        names = {**nets, **{u: f"n{g}_{k}" for k, u in enumerate(inner)}}
        for k, u in enumerate(inner):
            level, low, high = manager.nodes[u]
            wires.append(names[u])
            body.append(f"  {GENERIC} u{g}_{k} (.A({names[low]}), .B({names[high]}), "
                        f".S({vname(manager.order[level])}), .Y({names[u]}));")
        for name, root in roots.items():
            source = nets[root] if root <= 1 else names[root]
            body.append(f"  assign {vname(name)} = {source};")
        rows.append({"outputs": list(roots), "order": list(manager.order), "nodes": len(inner)})
        total += len(inner)
    ports = [vname(n) for n in eq.inputs + eq.outputs]
    signals = [n for n in eq.definitions if n not in eq.outputs]
    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  input {vname(n)};" for n in eq.inputs]
    lines += [f"  output {vname(n)};" for n in eq.outputs]
    lines += [f"  wire {vname(n)};" for n in signals]
    lines += [f"  wire {w};" for w in wires]
    lines += body + ["endmodule", "", GENERIC_MODEL]
    return "\n".join(lines), rows, total


def report(rows, total, source, order_from):
    out = [f"ROBDD of {source}, order from {order_from}"]
    for g, row in enumerate(rows):
        out.append(f"group {g}: outputs {' '.join(row['outputs'])}; order {' '.join(row['order'])}; "
                   f"{row['nodes']} nodes")
    out.append(f"total: {total} nodes")
    return "\n".join(out) + "\n"


INSTANCE = re.compile(rf"^\s*{GENERIC} (\S+) \(\.A\((.+?)\), \.B\((.+?)\), \.S\((.+?)\), \.Y\((.+?)\)\);\s*$")


def map_style(text, style):
    """Map a generic netlist onto one style and return it with the count of MUX2 and tie cells."""
    if style not in STYLES:
        raise EqnError(f"unknown style {style!r}; choose one of {', '.join(STYLES)}")
    info = STYLES[style]
    if f"module {GENERIC} " not in text:
        raise EqnError(f"the netlist holds no {GENERIC} model, so it is no generic netlist of urmux bdd")
    text = text[:text.index(f"module {GENERIC} ")].rstrip() + "\n"
    declarations, body, count, ties = [], [], 0, set()
    low, high, select, output = info["pins"]
    for line in text.splitlines():
        out = declarations if re.match(r"^(module |  (input|output|wire) )", line) else body
        match = INSTANCE.match(line)
        if match:
            name, a, b, s, y = match.groups()
            pins = []
            for pin, net in ((low, a), (high, b), (select, s), (output, y)):
                if net in ("1'b0", "1'b1"):
                    ties.add(net)
                    net = "tie_lo" if net == "1'b0" else "tie_hi"
                pins.append(f".{pin}({net})")
            out.append(f"  {info['cell']} {name} ({', '.join(pins)});")
            count += 1
            continue
        assign = re.match(r"^\s*assign (.+?) = 1'b([01]);\s*$", line)
        if assign:
            ties.add(f"1'b{assign.group(2)}")
            out.append(f"  assign {assign.group(1)} = {'tie_hi' if assign.group(2) == '1' else 'tie_lo'};")
            continue
        if line.startswith(f"  {GENERIC}"):
            raise EqnError(f"cannot read the instance line {line.strip()!r}")
        out.append(line)
    for net, (cell, pin), label in (("1'b1", info["tiehi"], "tie_hi"), ("1'b0", info["tielo"], "tie_lo")):
        if net in ties:
            declarations.append(f"  wire {label};")
            declarations.append(f"  {cell} {label}_cell (.{pin}({label}));")
    transistors = count * info["transistors"] + len(ties) * info["tie_transistors"]
    return "\n".join(declarations + body) + "\n", count, len(ties), transistors
