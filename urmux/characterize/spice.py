"""ngspice decks and their measurements for characterisation"""

import os
import pathlib
import re
import shutil
import subprocess

SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)
# a straight ramp whose 20% to 80% time is the table slew
RAMP_OF_SLEW = 1 / 0.6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
START_NS = 0.2
# time left for the output to settle after each input ramp: a base and so much per pF of load
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 40.0
QUIET_NS = 1.0


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed something that can't be read."""


def model_lines(corner):
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
    ]


def header(title, corner, netlist):
    return "\n".join([f"* {title}"] + model_lines(corner) + [
        f".temp {corner['temp']}",
        f".include {netlist}",
        f"vvdd vdd 0 {corner['vdd']}",
        "vvss vss 0 0",
    ])


def instance(ports, name):
    """Connect a cell by its port order, each port to the net of its own name."""
    return "xdut " + " ".join(port.lower() for port in ports) + f" {name}"


def sources(inputs, levels, vdd, moving=None, partner=None):
    lines = []
    for pin in inputs:
        if pin in (moving, partner):
            continue
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if levels[pin] else 0}")
    return lines


def windows(slew_ns, load_pf=0.0):
    ramp = round(slew_ns * RAMP_OF_SLEW, 6)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    first = START_NS
    second = round(first + ramp + settle, 6)
    stop = round(second + ramp + settle, 6)
    return ramp, first, second, stop


# The step is set by the local truncation error. The default charge tolerance (1e-14 C) is larger
# than the femtofarad charges of a cell, so the error bound never cut a step and only a fine maximum
# step kept edges accurate. With these tolerances the quiet settling time costs few steps.
TOLERANCES = "reltol=1e-4 trtol=0.4 chgtol=1e-17"
MAX_STEP_PS = 50.0


def fine_step_ps(slew_ns):
    """The step bound of the earlier decks, which ran with ngspice's default tolerances: fine on
    fast edges, looser on slow ramps. A quarter of it gives the reference runs."""
    return min(20.0, max(2.0, slew_ns * RAMP_OF_SLEW * 1000 / 40))


def control(reference=False):
    """The first lines of a deck's control block: one thread, and the tolerances unless it is a
    reference run, which keeps ngspice's defaults."""
    return [".control", "set num_threads=1", "option noinit"] + ([] if reference else [f"option {TOLERANCES}"])


def tran(stop_ns, slew_ns, reference=False):
    """The transient of one point: bounded by the truncation error, or for a reference run by a
    quarter of the earlier fine step."""
    step = fine_step_ps(slew_ns) / 4 if reference else MAX_STEP_PS
    return f"tran {step / 2:g}e-12 {stop_ns}e-9 0 {step:g}e-12"


def partner_of(cell, pin):
    """The pin whose level is the complement of this one's on legal inputs, or None."""
    return dict(getattr(cell, "pairs", {})).get(pin)


def complement_pulse(name, partner, vdd):
    """The source of a pin's partner, which moves with the pin, from VDD to 0 where the pin rises."""
    return [f"v{name} {partner.lower()} 0 pulse({vdd} 0 {START_NS}n 0.1n 0.1n 10n 100n)"] if partner else []


def table_deck(title, corner, netlist, ports, cell, arc, side, points, reference=False):
    """One process for a list of (slew, load) points of one arc and side state, in a loop. The
    moving pin's partner in a legal pair moves with it, the other way."""
    vdd = corner["vdd"]
    pin, out = arc.pin.lower(), arc.output.lower()
    partner = partner_of(cell, arc.pin)
    rises_with_input = arc.sense == "positive_unate"
    lines = [header(title, corner, netlist)]
    lines += sources(cell.inputs, side, vdd, moving=arc.pin, partner=partner)
    lines.append(f"vin {pin} 0 pulse(0 {vdd} {START_NS}n 0.1n 0.1n 10n 100n)")
    lines += complement_pulse("inn", partner, vdd)
    lines.append(instance(ports, cell.name))
    lines.append(f"cload {out} 0 1f")
    lines += control(reference)
    mid, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    edge1 = "rise" if rises_with_input else "fall"
    edge2 = "fall" if rises_with_input else "rise"
    for index, (slew, load) in enumerate(points):
        ramp, first, second, stop = windows(slew, load)
        width = round(second - first - ramp, 6)
        if partner:
            lines.append(f"alter @vinn[pulse] = [ {vdd} 0 {first}e-9 {ramp}e-9 {ramp}e-9 {width}e-9 {2 * stop}e-9 ]")
        lines += [
            f"alter @vin[pulse] = [ 0 {vdd} {first}e-9 {ramp}e-9 {ramp}e-9 {width}e-9 {2 * stop}e-9 ]",
            f"alter cload {load}e-12",
            tran(stop, slew, reference),
            f"meas tran d1 trig v({pin}) val={mid} rise=1 targ v({out}) val={mid} {edge1}=1",
            f"meas tran d2 trig v({pin}) val={mid} fall=1 targ v({out}) val={mid} {edge2}=1",
            f"meas tran t1 trig v({out}) val={low if edge1 == 'rise' else high} {edge1}=1 "
            f"targ v({out}) val={high if edge1 == 'rise' else low} {edge1}=1",
            f"meas tran t2 trig v({out}) val={low if edge2 == 'rise' else high} {edge2}=1 "
            f"targ v({out}) val={high if edge2 == 'rise' else low} {edge2}=1",
            f"meas tran q1 integ i(vvdd) from={first - 0.1}e-9 to={second - 0.1}e-9",
            f"meas tran q2 integ i(vvdd) from={second - 0.1}e-9 to={stop}e-9",
            f"meas tran i1 integ i(vvdd) from={second - 0.1 - QUIET_NS:.6g}e-9 to={second - 0.1:.6g}e-9",
            f"meas tran i2 integ i(vvdd) from={stop - QUIET_NS:.6g}e-9 to={stop}e-9",
            f'echo "point {index} $&d1 $&d2 $&t1 $&t2 $&q1 $&q2 $&i1 $&i2"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The disable arc is timed into a pull resistor beside the table load, and ends when the output
# has moved this share of VDD from the rail it was driven to. The resistor's far end stays at that
# rail until the enable input crosses half VDD and then steps to the other rail, because a
# resistor held there throughout keeps the output about a sixth of VDD off its rail at tt.
PULL_OHM = 10e3
DISABLE_SHARE = 0.1


def enable_deck(title, corner, netlist, ports, cell, arc, side, points, rising, reference=False):
    """TE_B falls and the output leaves the floating state for the level of A. The output starts
    at the other rail, where an initial condition holds it during the operating point."""
    vdd = corner["vdd"]
    pin, out = arc.pin.lower(), arc.output.lower()
    edge = "rise" if rising else "fall"
    start, low, high, mid = (0 if rising else vdd), 0.2 * vdd, 0.8 * vdd, 0.5 * vdd
    lines = [header(title, corner, netlist)]
    lines += sources(cell.inputs, side, vdd, moving=arc.pin)
    lines.append(f"vin {pin} 0 pulse({vdd} 0 {START_NS}n 0.1n 0.1n 10n 100n)")
    lines.append(instance(ports, cell.name))
    lines.append(f"cload {out} 0 1f")
    lines.append(f".ic v({out})={start}")
    lines += control(reference)
    for index, (slew, load) in enumerate(points):
        ramp, first, second, _ = windows(slew, load)
        lines += [
            f"alter @vin[pulse] = [ {vdd} 0 {first}e-9 {ramp}e-9 {ramp}e-9 {2 * second}e-9 {4 * second}e-9 ]",
            f"alter cload {load}e-12",
            tran(second, slew, reference),
            f"meas tran d1 trig v({pin}) val={mid} fall=1 targ v({out}) val={mid} {edge}=1",
            f"meas tran t1 trig v({out}) val={low if rising else high} {edge}=1 "
            f"targ v({out}) val={high if rising else low} {edge}=1",
            f"meas tran q1 integ i(vvdd) from={first - 0.1}e-9 to={second}e-9",
            f"meas tran i1 integ i(vvdd) from={second - QUIET_NS:.6g}e-9 to={second:.6g}e-9",
            f'echo "point {index} $&d1 $&t1 $&q1 $&i1"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def enable_figures(values, slew, load, vdd, rising):
    """Delay, slew and internal energy of one enable point."""
    d1, t1, q1, i1 = values
    if t1 <= 0:
        raise SpiceError(f"the enable edge gives an output slew of {t1} s at {slew} ns, {load} pF")
    ramp, first, second, _ = windows(slew, load)
    window = (second - first + 0.1) * 1e-9
    energy = -vdd * (q1 - i1 / (QUIET_NS * 1e-9) * window)
    if rising:
        energy -= load * 1e-12 * vdd * vdd
    return {"delay": d1 * 1e9, "transition": t1 * 1e9, "power": energy * 1e12}


def disable_deck(title, corner, netlist, ports, cell, arc, side, points, rising, reference=False):
    """TE_B rises and a resistor pulls the output towards the other rail: rising is the output
    leaving a low level. The window's settling time is at least three times the resistor's time
    constant with the heaviest load, so the output passes 80% of its way."""
    vdd = corner["vdd"]
    pin, out = arc.pin.lower(), arc.output.lower()
    edge = "rise" if rising else "fall"
    mid, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    rail, other = (0, vdd) if rising else (vdd, 0)
    lines = [header(title, corner, netlist)]
    lines += sources(cell.inputs, side, vdd, moving=arc.pin)
    lines.append(f"vin {pin} 0 pulse(0 {vdd} {START_NS}n 0.1n 0.1n 10n 100n)")
    lines.append(instance(ports, cell.name))
    lines.append(f"cload {out} 0 1f")
    lines.append(f"vpull pull 0 pulse({rail} {other} {START_NS}n 1p 1p 10n 100n)")
    lines.append(f"rpull {out} pull {PULL_OHM:g}")
    lines += control(reference)
    target = rail + (DISABLE_SHARE * vdd if rising else -DISABLE_SHARE * vdd)
    for index, (slew, load) in enumerate(points):
        ramp, first, second, _ = windows(slew, load)
        crossing = round(first + ramp / 2, 6)
        lines += [
            f"alter @vin[pulse] = [ 0 {vdd} {first}e-9 {ramp}e-9 {ramp}e-9 {2 * second}e-9 {4 * second}e-9 ]",
            f"alter @vpull[pulse] = [ {rail} {other} {crossing}e-9 1e-12 1e-12 {2 * second}e-9 {4 * second}e-9 ]",
            f"alter cload {load}e-12",
            tran(second, slew, reference),
            f"meas tran held find v({out}) at={first}e-9",
            f"meas tran d1 trig v({pin}) val={mid} rise=1 targ v({out}) val={target:.6g} {edge}=1",
            f"meas tran t1 trig v({out}) val={low if rising else high} {edge}=1 "
            f"targ v({out}) val={high if rising else low} {edge}=1",
            f'echo "point {index} $&d1 $&t1 $&held"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def disable_figures(values, slew, load, vdd, rising):
    """Delay and slew of one disable point, refusing one whose output was not held near its rail.
    The slew is the output's 20% to 80% time on its way through the resistor."""
    d1, t1, held = values
    if t1 <= 0:
        raise SpiceError(f"the disable edge gives an output slew of {t1} s at {slew} ns, {load} pF")
    rail = 0 if rising else vdd
    if abs(held - rail) > DISABLE_SHARE * vdd:
        raise SpiceError(f"the output was held at {held:.4g} V, not within {DISABLE_SHARE:.0%} of VDD of "
                         f"its rail, at {slew} ns, {load} pF")
    return {"delay": d1 * 1e9, "transition": t1 * 1e9, "held": held}


POINT = re.compile(r"^point (\d+)((?: \S+)+?)\s*$")


def parse_points(text, count, fields=8):
    """Read the point lines of a table run, refusing a missing, repeated or garbled one."""
    rows = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match or len(match.group(2).split()) != fields:
            if line.startswith("point "):
                raise SpiceError(f"garbled point line: {line!r}")
            continue
        values = match.group(2).split()
        if not all(re.fullmatch(NUMBER, v) for v in values):
            raise SpiceError(f"a measurement failed or is garbled: {line!r}")
        index = int(match.group(1))
        if index in rows:
            raise SpiceError(f"point {index} printed twice")
        rows[index] = [float(v) for v in values]
    missing = [i for i in range(count) if i not in rows]
    if missing:
        raise SpiceError(f"no result for points {missing}")
    return [rows[i] for i in range(count)]


def point_figures(values, slew, load, vdd, rises_with_input):
    """Turn one point's raw measurements into delays, slews and internal energies."""
    d1, d2, t1, t2, q1, q2, i1, i2 = values
    # a slow input edge can let the output cross half VDD first, so a delay may be negative
    for name, slew_value in (("first", t1), ("second", t2)):
        if slew_value <= 0:
            raise SpiceError(f"{name} edge gives an output slew of {slew_value} s at {slew} ns, {load} pF")
    ramp, first, second, stop = windows(slew, load)
    window1 = (second - first) * 1e-9
    window2 = (stop - second + 0.1) * 1e-9
    # energy from the supply, less the static current (averaged over the quiet end of each
    # window) and the load's charge
    static1, static2 = i1 / (QUIET_NS * 1e-9), i2 / (QUIET_NS * 1e-9)
    energy1 = -vdd * (q1 - static1 * window1)
    energy2 = -vdd * (q2 - static2 * window2)
    load_energy = load * 1e-12 * vdd * vdd
    if rises_with_input:
        rise, fall = (d1, t1, energy1 - load_energy), (d2, t2, energy2)
    else:
        rise, fall = (d2, t2, energy2 - load_energy), (d1, t1, energy1)
    return {
        "cell_rise": rise[0] * 1e9, "rise_transition": rise[1] * 1e9, "rise_power": rise[2] * 1e12,
        "cell_fall": fall[0] * 1e9, "fall_transition": fall[1] * 1e9, "fall_power": fall[2] * 1e12,
    }


# a run agrees with its reference when every delay and slew is within 1% or 1 ps of it, and every
# energy within 1% or 0.1 fJ, which is far below the least energy step of a table
AGREE_PERCENT = 1.0
AGREE_NS = 0.001
AGREE_PJ = 0.0001
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


def disagreements(figures, reference):
    """The figures of one point that lie further from the reference than the bounds allow."""
    found = []
    for kinds, floor, unit in ((TIMES, AGREE_NS, "ns"), (ENERGIES, AGREE_PJ, "pJ")):
        for kind in kinds:
            if kind not in figures or kind not in reference:
                raise SpiceError(f"no {kind} to compare")
            value, wanted = figures[kind], reference[kind]
            difference = abs(value - wanted)
            if difference > floor and difference > AGREE_PERCENT / 100 * abs(wanted):
                found.append(f"{kind} {value:.6g} {unit} against {wanted:.6g} {unit}")
    return found


def run(deck, folder, extra=None):
    """Run one deck in its own folder with one thread and return ngspice's output."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=3600)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode or re.search(r"^Error|simulation\(s\) aborted|no such vector", output, re.M | re.I):
        raise SpiceError(f"ngspice failed in {folder}, see ngspice.out")
    return output


def capacitance_deck(title, corner, netlist, ports, cell, pin, sides, slew=0.0966, load=0.001):
    """Charge that a pin's driver delivers on a rising and a falling ramp, in each side state of
    the other inputs, all in one process. A three-state output is driven so with its driver off.
    The pin's partner in a legal pair moves with it, the other way, from a source of its own."""
    vdd = corner["vdd"]
    ramp, first, second, stop = windows(slew, load)
    width = round(second - first - ramp, 6)
    partner = partner_of(cell, pin)
    lines = [header(title, corner, netlist)]
    lines += sources(cell.inputs, sides[0], vdd, moving=pin, partner=partner)
    lines.append(f"vin {pin.lower()} 0 pulse(0 {vdd} {first}n {ramp}n {ramp}n {width}n {2 * stop}n)")
    if partner:
        lines.append(f"vinn {partner.lower()} 0 pulse({vdd} 0 {first}n {ramp}n {ramp}n {width}n {2 * stop}n)")
    lines.append(instance(ports, cell.name))
    for output in cell.outputs:
        if output != pin:
            lines.append(f"cload{output.lower()} {output.lower()} 0 {load}p")
    lines += control()
    for index, side in enumerate(sides):
        lines += [f"alter v{other.lower()} dc = {vdd if level else 0}" for other, level in side.items()]
        lines += [tran(stop, slew),
                  f"meas tran qr integ i(vin) from={first - 0.1}e-9 to={second - 0.1}e-9",
                  f"meas tran qf integ i(vin) from={second - 0.1}e-9 to={stop}e-9",
                  f'echo "charge {index} $&qr $&qf"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_charges(text, vdd, count):
    """Return the rise and fall capacitance in pF of every side state of a capacitance run."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("charge "):
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[1].isdigit() or not all(re.fullmatch(NUMBER, v) for v in fields[2:]):
            raise SpiceError(f"garbled charge line: {line!r}")
        index = int(fields[1])
        if index in found:
            raise SpiceError(f"the charge of side state {index} printed twice")
        # a source that drives charge into the pin shows a negative current
        found[index] = (-float(fields[2]) / vdd * 1e12, float(fields[3]) / vdd * 1e12)
    missing = [i for i in range(count) if i not in found]
    if missing:
        raise SpiceError(f"the capacitance run printed no charge for side states {missing}")
    return [found[i] for i in range(count)]


def leakage_deck(title, corner, netlist, ports, cell):
    """Supply current in every legal input state, each from an operating point."""
    vdd = corner["vdd"]
    vectors = [state for state in _states(cell.inputs)
               if all(state[pin] != state[other] for pin, other in dict(getattr(cell, "pairs", {})).items())]
    lines = [header(title, corner, netlist)]
    lines += sources(cell.inputs, vectors[0] if vectors else {}, vdd)
    lines.append(instance(ports, cell.name))
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(vectors):
        for pin in cell.inputs:
            lines.append(f"alter v{pin.lower()} dc = {vdd if state[pin] else 0}")
        lines += ["op", f"let lk = -i(vvdd) * {vdd}", f'echo "leak {index} $&lk"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def parse_leakage(text, count):
    found = {}
    for match in re.finditer(r"^leak (\d+) (\S+)\s*$", text, re.M):
        if not re.fullmatch(NUMBER, match.group(2)):
            raise SpiceError(f"garbled leakage line for state {match.group(1)}")
        found[int(match.group(1))] = float(match.group(2))
    missing = [i for i in range(count) if i not in found]
    if missing:
        raise SpiceError(f"no leakage for states {missing}")
    # leakage in pW
    return [found[i] * 1e12 for i in range(count)]


def _states(inputs):
    if not inputs:
        yield {}
        return
    for number in range(2 ** len(inputs)):
        yield {pin: (number >> (len(inputs) - 1 - i)) & 1 for i, pin in enumerate(inputs)}
