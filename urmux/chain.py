"""Chain delays of ngspice against OpenSTA"""

import argparse
import glob
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Stage:
    """One cell of a chain: the pin that the chain enters and the one it leaves by, and whether
    the stage inverts."""
    cell: str
    pin_in: str = "A"
    pin_out: str = "Y"
    inverts: bool = False


INV = Stage("urmux_inv_1", inverts=True)
DUAL_RAIL = "urmux_mux2cpl_1"
# the dual-rail MUX2 passes A to Y_N and A_N to Y, each inverted; its chain alternates the two
CPL_TRUE = Stage(DUAL_RAIL, "A", "Y_N", True)
CPL_COMPLEMENT = Stage(DUAL_RAIL, "A_N", "Y", True)
# the cells of each chain, the driving inverter first, as in benches/chain.sp
CHAINS = {
    "ptl2": (INV,) + (Stage("urmux_mux2ptl_1"),) * 2,
    "ptl4": (INV,) + (Stage("urmux_mux2ptl_1"),) * 4,
    "cmos2": (INV,) + (Stage("urmux_mux2_1"),) * 2,
    "tg2": (INV,) + (Stage("urmux_mux2tg_1"),) * 2,
    "cpl2": (INV, CPL_TRUE, CPL_COMPLEMENT),
}
# the edge of the driving inverter's output, which names the chain's edge; the chain input moves
# the other way, and every inverting stage after the first turns the edge again
EDGES = ("fall", "rise")


def net_edges(chain, edge):
    """The edge of every net of a chain from its input (net 0) to its last net."""
    other = {"fall": "rise", "rise": "fall"}
    edges = [other[edge], edge]
    for stage in CHAINS[chain][1:]:
        edges.append(other[edges[-1]] if stage.inverts else edges[-1])
    return edges


def dual(chain):
    """Whether the chain carries both rails: a complement net beside every net after the input."""
    return any(stage.cell == DUAL_RAIL for stage in CHAINS[chain])
INPUT_SLEW_NS = 0.1
LOAD_PF = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


class ChainError(RuntimeError):
    """A missing Liberty, measure or STA report, or one that can't be read."""


def keys():
    """Every (chain, edge, stage) arc and (chain, edge, "path") of the bench."""
    for chain, cells in CHAINS.items():
        for edge in EDGES:
            for stage in range(1, len(cells) + 1):
                yield chain, edge, stage
            yield chain, edge, "path"


def figure_name(key):
    chain, edge, stage = key
    return f"{chain}_{edge}_{'path' if stage == 'path' else f'arc{stage}'}_ps"


def read_spice(text):
    """Read the deck's delays in ps, refusing a missing, repeated or garbled one."""
    wanted = {figure_name(key): key for key in keys()}
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+_ps)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise ChainError(f"garbled measure {name}: {value!r}")
        if wanted[name] in found:
            raise ChainError(f"measure {name} printed twice")
        found[wanted[name]] = float(value)
    missing = [name for name, key in wanted.items() if key not in found]
    if missing:
        raise ChainError(f"the deck printed no {', '.join(missing)}")
    for key, value in found.items():
        if value <= 0:
            raise ChainError(f"{figure_name(key)} is {value} ps, not a delay")
    return found


def read_corners(config):
    """Merge the corners of a sign-off configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    files = [ROOT / data["include"], config] if "include" in data else [config]
    corners = {}
    for path in files:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            corners.setdefault(corner["name"], {}).update(corner)
    return corners


def liberty_files(corner_name, corners, root=ROOT):
    """Return the corner's Liberty, or every slow one where the corner has none."""
    if corner_name not in corners:
        raise ChainError(f"no corner named {corner_name}")
    corner = corners[corner_name]
    if "lib" in corner:
        sources = [corner]
    else:
        sources = [c for c in corners.values() if c.get("process") == "ss" and "lib" in c]
        if not sources:
            raise ChainError(f"corner {corner_name} has no Liberty and no slow corner has one")
    files = []
    for source in sources:
        for pattern in source["lib"]:
            matches = sorted(glob.glob(str(root / os.path.expandvars(pattern))))
            if not matches:
                raise ChainError(f"no Liberty file {pattern} for corner {source['name']}")
            files += [pathlib.Path(m) for m in matches]
    return files


def liberty_conditions(path):
    """Return the nominal voltage and temperature of a Liberty file."""
    text = path.read_text()
    found = {}
    for key in ("nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{key}\s*:\s*({NUMBER})\s*;", text, re.M)
        if not match:
            raise ChainError(f"{path} has no {key}")
        found[key] = float(match.group(1))
    return found["nom_voltage"], found["nom_temperature"]


def connections(stage, net_in, net_out, complement_in=None, complement_out=None):
    """The pins of one stage: B and S low for a MUX2, and for the dual-rail MUX2 B, S low and B_N,
    S_N high, with the other rail on the partner pins."""
    if stage.cell == "urmux_inv_1":
        return f".A({net_in}), .Y({net_out})"
    if stage.cell != DUAL_RAIL:
        return f".A({net_in}), .B(1'b0), .S(1'b0), .Y({net_out})"
    partner = {"A": "A_N", "A_N": "A", "Y": "Y_N", "Y_N": "Y"}
    pins = {stage.pin_in: net_in, partner[stage.pin_in]: complement_in,
            stage.pin_out: net_out, partner[stage.pin_out]: complement_out}
    return (f".A({pins['A']}), .A_N({pins['A_N']}), .B(1'b0), .B_N(1'b1), .S(1'b0), .S_N(1'b1), "
            f".Y({pins['Y']}), .Y_N({pins['Y_N']})")


def verilog():
    """The chains as one netlist, each from its own input port to its own output port. A
    dual-rail chain also has a complement input and output, each net a complement beside it."""
    ins = [p for c in CHAINS for p in ([f"in_{c}"] + ([f"in_{c}_n"] if dual(c) else []))]
    outs = [p for c in CHAINS for p in ([f"out_{c}"] + ([f"out_{c}_n"] if dual(c) else []))]
    lines = [f"module chains ({', '.join(ins + outs)});"]
    lines.append(f"  input {', '.join(ins)};")
    lines.append(f"  output {', '.join(outs)};")
    for chain, cells in CHAINS.items():
        nets = [f"in_{chain}"] + [f"{chain}_{k}" for k in range(1, len(cells))] + [f"out_{chain}"]
        wires = nets[1:-1]
        complements = [f"in_{chain}_n"] + [f"{chain}_{k}n" for k in range(1, len(cells))] + [f"out_{chain}_n"]
        if dual(chain):
            wires += complements[1:-1]
        lines.append(f"  wire {', '.join(wires)};")
        for number, stage in enumerate(cells, 1):
            pins = connections(stage, nets[number - 1], nets[number],
                               complements[number - 1], complements[number])
            lines.append(f"  {stage.cell} {chain}_u{number} ({pins});")
            if dual(chain) and stage.cell == "urmux_inv_1":
                # the complement rail's own inverter, as a primary input of a dual-rail netlist has
                pins = connections(stage, complements[number - 1], complements[number])
                lines.append(f"  {stage.cell} {chain}_u{number}n ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberty):
    lines = [f"read_liberty {{{liberty}}}", "read_verilog chains.v", "link_design chains",
             f"set_input_transition {INPUT_SLEW_NS} [all_inputs]", f"set_load {LOAD_PF} [all_outputs]"]
    for chain in CHAINS:
        for edge in EDGES:
            # the falling chain starts with a rising input
            start = "-rise_from" if edge == "fall" else "-fall_from"
            lines += [f'puts "chain {chain} {edge}"',
                      f"report_checks -unconstrained {start} [get_ports in_{chain}] -to [get_ports out_{chain}] "
                      "-fields {input_pin} -digits 5"]
    lines.append('puts "chain end"')
    return "\n".join(lines) + "\n"


def read_sta(text):
    """Read the arc delays in ps from the reports, checking every pin and its edge."""
    blocks = re.split(r"^chain (\w+) (\w+)\s*$", text, flags=re.M)
    if not re.search(r"^chain end\s*$", text, re.M):
        raise ChainError("the STA run ended before its last report")
    reports = {(blocks[i], blocks[i + 1]): blocks[i + 2] for i in range(1, len(blocks) - 2, 3)}
    found = {}
    for chain, cells in CHAINS.items():
        for edge in EDGES:
            if (chain, edge) not in reports:
                raise ChainError(f"STA printed no report for {chain} {edge}")
            times = {}
            for line in reports[(chain, edge)].splitlines():
                match = STA_LINE.match(line)
                if match:
                    times[match.group(4)] = (float(match.group(2)), match.group(3))
            marks = ["^" if net == "rise" else "v" for net in net_edges(chain, edge)]
            arrival = 0.0
            for stage in range(1, len(cells) + 1):
                cell = cells[stage - 1]
                pin_in, pin_out = f"{chain}_u{stage}/{cell.pin_in}", f"{chain}_u{stage}/{cell.pin_out}"
                for pin, expected in ((pin_in, marks[stage - 1]), (pin_out, marks[stage])):
                    if pin not in times:
                        raise ChainError(f"STA report for {chain} {edge} has no pin {pin}")
                    if times[pin][1] != expected:
                        raise ChainError(f"STA report for {chain} {edge}: {pin} moves the wrong way")
                found[(chain, edge, stage)] = (times[pin_out][0] - times[pin_in][0]) * 1000
                arrival = times[pin_out][0]
            if f"out_{chain}" not in times:
                raise ChainError(f"STA report for {chain} {edge} does not reach out_{chain}")
            if abs(times[f"out_{chain}"][0] - arrival) > 1e-5:
                raise ChainError(f"STA report for {chain} {edge} has a wire delay at the output")
            found[(chain, edge, "path")] = times[f"out_{chain}"][0] * 1000
    return found


def run_sta(liberty, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chains.v").write_text(verilog())
    (folder / "chains.tcl").write_text(sta_script(liberty))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chains.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ChainError(f"OpenSTA did not run: {error}") from None
    output = result.stdout + result.stderr
    (folder / "sta.out").write_text(output)
    if result.returncode or re.search(r"^Error", output, re.M):
        raise ChainError(f"OpenSTA failed on {liberty}, see {folder / 'sta.out'}")
    return read_sta(output)


def slower(runs):
    """Take each arc from the run that gives it the longer delay; the path is the sum of the picks.

    runs maps a name (a Liberty file) to its delays. Returns the delays and the name picked per arc.
    """
    names = list(runs)
    delays, picks = {}, {}
    for key in keys():
        if key[2] == "path":
            continue
        best = names[0]
        for name in names[1:]:
            if runs[name][key] > runs[best][key]:
                best = name
        delays[key], picks[key] = runs[best][key], best
    for chain, cells in CHAINS.items():
        for edge in EDGES:
            delays[(chain, edge, "path")] = sum(delays[(chain, edge, k)] for k in range(1, len(cells) + 1))
    return delays, picks


def errors(spice, sta):
    """Return the rows of the table and the figures chain_path_error and chain_arc_error in %."""
    rows = []
    for key in keys():
        if key not in spice or key not in sta:
            raise ChainError(f"no delay for {figure_name(key)}")
        rows.append((key, spice[key], sta[key], (sta[key] - spice[key]) / spice[key] * 100))
    path_error = min(error for key, _, _, error in rows if key[2] == "path")
    arc_error = max(abs(error) for key, _, _, error in rows if key[2] != "path")
    return rows, path_error, arc_error


def figure_lines(path_error, arc_error):
    return [f"chain_path_error = {path_error:.3f}", f"chain_arc_error = {arc_error:.3f}"]


def table(rows, picks=None):
    head = "| Chain | Edge | Arc | Cell | SPICE (ps) | STA (ps) | Error (%) |"
    rule = "|---|---|---|---|---|---|---|"
    if picks is not None:
        head, rule = head + " Liberty |", rule + "---|"
    lines = [head, rule]
    for (chain, edge, stage), spice, sta, error in rows:
        cell = "path" if stage == "path" else CHAINS[chain][stage - 1].cell
        arc = "path" if stage == "path" else str(stage)
        line = f"| {chain} | {edge} | {arc} | {cell} | {spice:.1f} | {sta:.1f} | {error:+.2f} |"
        if picks is not None:
            line += f" {pathlib.Path(picks[(chain, edge, stage)]).stem if stage != 'path' else 'picked arcs'} |"
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the chains of benches/chain.sp with OpenSTA and print the errors.")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff/urmux.toml")
    parser.add_argument("--log", type=pathlib.Path, help="the deck's output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--workdir", type=pathlib.Path, help="STA folder (default: $SIGNOFF_DIR/sta)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = args.log or folder / "run.log"
    workdir = args.workdir or folder / "sta"
    if not args.corner:
        raise ChainError("no corner given and SIGNOFF_CORNER is not set")

    # read the deck's delays
    if not log.is_file():
        raise ChainError(f"no deck output {log}")
    spice = read_spice(log.read_text(errors="replace"))
    print(f"chain: read {len(spice)} delays from {log}", flush=True)

    # time the chains with the corner's Liberty
    files = liberty_files(args.corner, read_corners(args.config))
    vdd, corner_temp = os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_TEMP")
    runs = {}
    for path in files:
        volts, temp = liberty_conditions(path)
        if vdd is not None and abs(volts - float(vdd)) > 1e-6:
            raise ChainError(f"{path} is at {volts} V, the corner at {vdd} V")
        if len(files) == 1 and corner_temp is not None and abs(temp - float(corner_temp)) > 1e-6:
            raise ChainError(f"{path} is at {temp} C, the corner at {corner_temp} C")
        print(f"chain: OpenSTA on {path.name} ({volts} V, {temp} C)", flush=True)
        runs[str(path)] = run_sta(path, workdir / path.stem)
    if len(runs) == 1:
        sta, picks = next(iter(runs.values())), None
    else:
        sta, picks = slower(runs)
        print(f"chain: corner {args.corner} has no Liberty; each arc takes the slower of "
              f"{', '.join(p.name for p in files)}")

    rows, path_error, arc_error = errors(spice, sta)
    print(table(rows, picks))
    print("\n".join(figure_lines(path_error, arc_error)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChainError, OSError, ValueError, KeyError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
