"""Buffer family"""

from urmux import template as t
from urmux.cells import (CONTACT_RULE, NMOS_ROOM, NMOS_ROOM_RULE, PMOS_ROOM, PMOS_ROOM_RULE, between_taps, bounded,
                         parameters, pin_columns)
from urmux.cells.inv import (A_TRACK, GATE_BAR_Y, LEAST_WIDTH, drain_column, gate_bar, input_pin, sites_for,
                             tie_sources)
from urmux.draw import END, GATE_HALF, HALF, PAD, SHIFT, SPACE, CellDrawing

DEFAULTS = {"fingers": 2, "footprint": "urmux_buf", "wn_in": 0.64, "wp_in": 0.96, "wn": 0.80, "wp": 1.20,
            "pin_column": {"A": None, "Y": None}}
# One strip, left to right: YB | A | V | YB | Y | YB | V ..., so the input inverter shares its
# source with the first output finger. Y is pinned on the fourth Metal2 track.
PIN_COLUMN = {"A": 0, "Y": 3}
Y_X = t.M2_OFFSET + PIN_COLUMN["Y"] * t.M2_PITCH
YB_X = Y_X - 2 * t.CONTACTED_PITCH
ACTIV_STEP = 70
POLY_SPACE = 180
STEP_RULE = "the strip steps down from the output fingers to the input inverter only"
LIMITS = {"wn": (LEAST_WIDTH, NMOS_ROOM, CONTACT_RULE, NMOS_ROOM_RULE),
          "wp": (LEAST_WIDTH, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE),
          "wn_in": (LEAST_WIDTH, "wn", CONTACT_RULE, STEP_RULE),
          "wp_in": (LEAST_WIDTH, "wp", CONTACT_RULE, STEP_RULE)}


def draw(name, params):
    p = parameters("buf", params, DEFAULTS)
    bounded(name, p, LIMITS)
    fingers = p["fingers"]
    columns = [YB_X + k * t.CONTACTED_PITCH for k in range(fingers + 2)]
    between_taps(name, sites_for(columns[-1]), f"fingers = {fingers}")
    d = CellDrawing(name, sites_for(columns[-1]))
    column = pin_columns(name, p["pin_column"], PIN_COLUMN, t.sites_of(d.width))
    d.frame()
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    wing = t.CONT_SIZE // 2 + t.ACTIV_ENCLOSES_CONT
    gate_a = (columns[0] + columns[1]) // 2
    outputs = [(a + b) // 2 for a, b in zip(columns[1:], columns[2:])]

    # draw the stepped strip, narrow under the input inverter
    d.activ("n", columns[0] - wing, n0, columns[1] + wing, n0 + p["wn_in"])
    d.activ("p", columns[0] - wing, top - p["wp_in"], columns[1] + wing, top)
    step = gate_a + GATE_HALF + ACTIV_STEP
    d.activ("n", step, n0, columns[-1] + wing, n0 + p["wn"])
    d.activ("p", step, top - p["wp"], columns[-1] + wing, top)
    for x in [gate_a] + outputs:
        d.gate(x, n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP)

    # tie the sources, the shared one within the narrow part
    tie_sources(d, columns[1:2], p["wn_in"], p["wp_in"])
    tie_sources(d, columns[3::2], p["wn"], p["wp"])

    # join YB from the input drains to the output gates
    yb_low, yb_high = drain_column(d, columns[0], p["wn_in"], p["wp_in"])
    d.metal1(columns[0] - HALF, yb_low, columns[0] + HALF, yb_high)
    pad_x = outputs[0] - SHIFT
    d.poly_pad(pad_x, GATE_BAR_Y, column=outputs[0])
    d.metal1(pad_x - HALF, GATE_BAR_Y - HALF - END, pad_x + HALF, GATE_BAR_Y + HALF + END)
    d.metal1(columns[0] - HALF, GATE_BAR_Y - HALF, pad_x + HALF, GATE_BAR_Y + HALF)
    if pad_x + HALF + SPACE > Y_X - HALF or pad_x - PAD - POLY_SPACE < gate_a + GATE_HALF:
        raise t.TemplateError(f"{name}: the YB gate contact does not fit between A and Y")
    gate_bar(d, outputs, GATE_BAR_Y)

    # join the output drains into Y
    drains = columns[2::2]
    extents = [drain_column(d, x, p["wn"], p["wp"]) for x in drains]
    for x, (low, high) in zip(drains[1:], extents[1:]):
        d.metal1(x - HALF, low, x + HALF, high)
    if len(drains) > 1:
        d.metal1(drains[0] - HALF, GATE_BAR_Y - HALF, drains[-1] + HALF, GATE_BAR_Y + HALF)
    d.place_pin("Y", column["Y"], PIN_COLUMN["Y"], (Y_X - HALF, extents[0][0], Y_X + HALF, extents[0][1]),
                [GATE_BAR_Y] + d.tracks())

    # bring A out on the left
    input_pin(d, "A", A_TRACK, gate_a, GATE_BAR_Y, column["A"])
    return d
