"""Static CMOS MUX2 family"""

import math

from urmux import template as t
from urmux.cells import CONTACT_RULE, between_taps, bounded, parameters, pin_columns
from urmux.cells.inv import sites_for
from urmux.draw import END, GATE_HALF, HALF, PAD, SHIFT, SPACE, CellDrawing

DEFAULTS = {
    "fingers": 1,
    "footprint": "urmux_mux2",
    "wn_select": 0.50,
    "wp_select": 0.75,
    "wn": 0.74,
    "wp": 0.92,
    "pin_column": {"S": None, "A": None, "B": None, "Y": None},
}
PIN_COLUMN = {"S": 1, "A": 2, "B": 5, "Y": 7}

# One diffusion strip, left to right: SB | S | V | A | . | SB/S | Z | S/SB | . | B | V | Z | Y.
# The two columns next to Z cross over: NMOS SB and PMOS S on the left, NMOS S and PMOS SB
# on the right, so the strip needs no second diffusion.
X_SB, X_S, X_V1, X_A, X_C2, X_Z, X_C3, X_B, X_V2, X_ZG, X_Y = (
    465, 720, 975, 1230, 1625, 1880, 2135, 2530, 2785, 3040, 3295)
ACTIV_X0 = X_SB - 150
# a contact 95 nm in x from Metal1 of another net needs this much in y
CORNER = 170
POLY_SPACE = 180
LEAST_WIDTH = t.SIGNAL_M1_BOTTOM + END + t.CONT_SIZE + t.ACTIV_ENCLOSES_CONT - t.NMOS_BOTTOM
# The select inverter's diffusion ends 0.04 um from the A gate, which is legal only where the core
# diffusion beside it is as wide, so that the edge lies inside diffusion.
SELECT_RULE = "the select inverter's diffusion would end 0.04 um from the A gate, under Gat.d (0.07 um)"
A_RULE = ("wn sets the heights of the SB and S routes between the diffusions, and A's gate contact fits between "
          "them with M1.b (0.18 um) and keeps Gat.b (0.18 um) to S's gate contact only for wn from 0.715 to 0.750 um")
LIMITS = {"wn": (715, 750, A_RULE, A_RULE),
          "wp": (LEAST_WIDTH, None, CONTACT_RULE, None),
          "wn_select": (LEAST_WIDTH, "wn", CONTACT_RULE, SELECT_RULE),
          "wp_select": (LEAST_WIDTH, "wp", CONTACT_RULE, SELECT_RULE)}


def levels(n_top, core_p_bottom, select_p_bottom, out_p_bottom, name="urmux_mux2"):
    """Return the heights of the routing levels in the band between the diffusions."""
    z_low = n_top + t.POLY_CONT_TO_ACTIV + HALF
    sb_low = z_low + HALF + SPACE + HALF
    jog = sb_low + PAD + 180 + HALF
    sb_high = jog + HALF + 180 + PAD
    s_level = sb_high + HALF + CORNER + HALF + END
    z_high = s_level + HALF + END + 160 + HALF
    need = {
        "wp": (out_p_bottom, z_high + HALF + t.POLY_CONT_TO_ACTIV),
        "wp_select": (select_p_bottom, s_level + HALF + t.POLY_CONT_TO_ACTIV),
    }
    for key, (bottom, least) in need.items():
        if bottom < least:
            raise t.TemplateError(f"{name}: {key} = {t.um(t.PMOS_TOP - bottom):.3f} um is over "
                                  f"{t.um(t.PMOS_TOP - least):.3f} um: with wn = {t.um(n_top - t.NMOS_BOTTOM):.3f} um "
                                  f"the Z, SB and S routes between the diffusions need the PMOS to start "
                                  f"{t.um(least):.3f} um up, with their gate contacts 0.14 um from Activ (Cnt.e)")
    return z_low, sb_low, jog, sb_high, s_level, z_high


def output_columns(fingers):
    """Contact columns right of the output gate: Y, then V and Y in turn for each further finger."""
    return [X_Y + k * t.CONTACTED_PITCH for k in range(fingers)]


def draw(name, params):
    p = parameters("mux2", params, DEFAULTS)
    bounded(name, p, LIMITS)
    columns = output_columns(p["fingers"])
    between_taps(name, sites_for(columns[-1]), f"fingers = {p['fingers']}")
    d = CellDrawing(name, sites_for(columns[-1]))
    column = pin_columns(name, p["pin_column"], PIN_COLUMN, t.sites_of(d.width))
    d.frame()
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    # the core and the output inverter share one width, so their strip has no step by Zg
    sel_n, core_n = n0 + p["wn_select"], n0 + p["wn"]
    sel_p, core_p = top - p["wp_select"], top - p["wp"]
    z_low, sb_low, jog, sb_high, s_level, z_high = levels(core_n, core_p, sel_p, core_p, name)
    enc = t.ACTIV_ENCLOSES_CONT

    # draw the stepped diffusion strip
    d.activ("n", ACTIV_X0, n0, X_V1 + 150, sel_n)
    activ_x1 = columns[-1] + 150
    d.activ("n", X_S + GATE_HALF + 70, n0, activ_x1, core_n)
    d.activ("p", ACTIV_X0, sel_p, X_V1 + 150, top)
    d.activ("p", X_S + GATE_HALF + 70, core_p, activ_x1, top)

    # run SB below A's first track, so that a Via1 pad there keeps M1.b to it
    a_first = t.m1_tracks_within(sb_low + HALF + SPACE, s_level - HALF - SPACE)[0]
    sb_run = min(sb_low, a_first - t.VIA1_PAD_HALF - SPACE - HALF)
    if sb_run - HALF < core_n + t.POLY_CONT_TO_ACTIV:
        raise t.TemplateError(f"{name}: SB at {sb_run} nm leaves its contact too close to the NMOS")

    # draw the gates, full height and crossed
    low, high = n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP
    for x in (X_S, X_A, X_B, X_ZG):
        d.gate(x, low, high)
    d.gate(X_C2, low, sb_run + PAD)
    d.gate(X_C2, jog - HALF, high)
    d.poly(X_C2 - GATE_HALF, jog - HALF, X_C3 + GATE_HALF, jog + HALF)
    d.gate(X_C3, low, jog + HALF)
    d.gate(X_C3, sb_high - PAD, high)

    # tie the shared sources to the rails
    for x, n_top_here, p_bottom_here in ((X_V1, sel_n, sel_p), (X_V2, core_n, core_p)):
        _, y1 = d.diff_column(x, n0 + enc, n_top_here - enc)
        d.rail_strap(x, 0, y1, "VSS")
        y0, _ = d.diff_column(x, p_bottom_here + enc, top - enc)
        d.rail_strap(x, y0, top, "VDD")

    # contact the signal diffusions
    n_lo = t.SIGNAL_M1_BOTTOM + END
    p_hi = t.SIGNAL_M1_TOP - END
    sb_n = d.diff_column(X_SB, max(n0 + enc, n_lo), sel_n - enc)
    sb_p = d.diff_column(X_SB, sel_p + enc, min(top - enc, p_hi))
    z_n = d.diff_column(X_Z, max(n0 + enc, n_lo), core_n - enc)
    z_p = d.diff_column(X_Z, core_p + enc, min(top - enc, p_hi))
    y_n = d.diff_column(X_Y, max(n0 + enc, n_lo), core_n - enc)
    y_p = d.diff_column(X_Y, core_p + enc, min(top - enc, p_hi))

    # route SB from the select inverter to both crossed columns
    left = t.M1_EDGE_KEEPOUT
    d.metal1(X_SB - HALF, sb_n[0], X_SB + HALF, sb_run + HALF)
    d.metal1(left, sb_run - HALF, X_Z + HALF, sb_run + HALF)
    d.metal1(left, sb_run - HALF, left + t.M1_MIN_WIDTH, sb_p[1])
    d.metal1(left, sb_p[0], X_SB + HALF, sb_p[1])
    d.poly_pad(X_C2, sb_run, column=X_C2)
    d.metal1(X_Z - HALF, sb_run - HALF, X_Z + HALF, sb_high + HALF)
    d.metal1(X_Z - HALF, sb_high - HALF, X_C3 + HALF + END, sb_high + HALF)
    d.poly_pad(X_C3, sb_high, column=X_C3)

    # route S from its pin to the select gate and the crossed column
    d.poly_pad(X_S, s_level, column=X_S)
    d.poly_pad(X_C2, s_level, column=X_C2)
    d.metal1(X_S - HALF, s_level - HALF, X_C2 + HALF, s_level + HALF)
    d.metal1(X_C2 - HALF, s_level - HALF - END, X_C2 + HALF, s_level + HALF + END)
    s_track = t.M2_OFFSET + PIN_COLUMN["S"] * t.M2_PITCH
    d.place_pin("S", column["S"], PIN_COLUMN["S"], (s_track - HALF, sb_low + HALF + SPACE, s_track + HALF, s_level + HALF + END))

    # bring A out between the SB and S routes
    a_track = t.M2_OFFSET + PIN_COLUMN["A"] * t.M2_PITCH
    # The gate contact sits high enough that its cover leaves no notch above a Via1 pad on A's
    # first track.
    a_y = a_first + t.VIA1_PAD_HALF + SPACE + HALF + END
    if a_y + HALF + END > s_level - HALF - SPACE:
        raise t.TemplateError(f"{name}: the A gate contact does not fit under the S route")
    # A's gate contact stands 0.125 um right of S's, so the two keep Gat.b (0.18 um) by height
    apart = X_A - SHIFT - PAD - (X_S + PAD)
    rise = -(-(math.isqrt(POLY_SPACE * POLY_SPACE - apart * apart - 1) + 1) // t.GRID) * t.GRID
    if s_level - PAD - (a_y + PAD) < rise:
        raise t.TemplateError(f"{name}: wn = {t.um(p['wn']):.3f} um: A's gate contact comes within 0.18 um of S's (Gat.b)")
    d.poly_pad(X_A - SHIFT, a_y, column=X_A)
    d.metal1(X_A - SHIFT - HALF, a_y - HALF - END, X_A - SHIFT + HALF, a_y + HALF + END)
    d.metal1(X_A - SHIFT - HALF, a_y - HALF, a_track + HALF, a_y + HALF)
    d.place_pin("A", column["A"], PIN_COLUMN["A"], (a_track - HALF, sb_low + HALF + SPACE, a_track + HALF, s_level - HALF - SPACE))

    # bring B out between the two Z branches
    b_track = t.M2_OFFSET + PIN_COLUMN["B"] * t.M2_PITCH
    b_y = (z_low + z_high) // 2 // t.GRID * t.GRID
    d.poly_pad(X_B + SHIFT, b_y, column=X_B)
    d.metal1(X_B + SHIFT - HALF, b_y - HALF - END, X_B + SHIFT + HALF, b_y + HALF + END)
    d.metal1(X_B + SHIFT - HALF, b_y - HALF, b_track + HALF, b_y + HALF)
    d.place_pin("B", column["B"], PIN_COLUMN["B"], (b_track - HALF, z_low + HALF + SPACE, b_track + HALF, z_high - HALF - SPACE))

    # join Z through the output gate, low and high
    # The low branch leaves the drain column at its contacts and climbs to the gate level only
    # past the lower corner of SB, which runs close above the drain.
    rise_dy = sb_run - HALF - (z_low + HALF)
    need = SPACE * SPACE - rise_dy * rise_dy
    rise_dx = math.isqrt(need - 1) + 1 if need > 0 else 0
    rise = X_Z + HALF + -(-rise_dx // t.GRID) * t.GRID
    if z_n[1] + SPACE > sb_run - HALF or rise + t.M1_MIN_WIDTH + SPACE > X_V2 - HALF:
        raise t.TemplateError(f"{name}: the low Z branch does not fit between SB and the rail contact")
    d.metal1(X_Z - HALF, z_n[0], X_Z + HALF, z_n[1])
    d.metal1(X_Z - HALF, z_n[1] - t.M1_MIN_WIDTH, rise + t.M1_MIN_WIDTH, z_n[1])
    d.metal1(rise, z_n[1] - t.M1_MIN_WIDTH, rise + t.M1_MIN_WIDTH, z_low + HALF)
    d.metal1(rise, z_low - HALF, X_ZG - SHIFT + HALF + END, z_low + HALF)
    d.metal1(X_Z - HALF, z_high - HALF, X_Z + HALF, z_p[1])
    d.metal1(X_Z - HALF, z_high - HALF, X_ZG - SHIFT + HALF + END, z_high + HALF)
    for y in (z_low, z_high):
        d.poly_pad(X_ZG - SHIFT, y, column=X_ZG)

    # join the output drains into Y
    y_track = t.M2_OFFSET + PIN_COLUMN["Y"] * t.M2_PITCH
    if p["fingers"] == 1:
        d.metal1(X_Y - HALF, y_n[0], y_track + HALF, y_n[1])
        d.metal1(X_Y - HALF, y_p[0], y_track + HALF, y_p[1])
        d.place_pin("Y", column["Y"], PIN_COLUMN["Y"], (y_track - HALF, y_n[0], y_track + HALF, y_p[1]))
        return d
    more_fingers(d, name, columns, core_n, core_p, y_n, y_p, z_low, column["Y"])
    return d


def more_fingers(d, name, columns, core_n, core_p, y_n, y_p, z_low, y_column):
    """Draw the output fingers after the first and pin Y between the diffusions."""
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    gates = [x + t.CONTACTED_PITCH // 2 for x in [X_V2] + columns[:-1]]
    low, high = n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP
    for x in gates[1:]:
        d.gate(x, low, high)
    d.poly(X_ZG, z_low - GATE_HALF, gates[-1] + GATE_HALF, z_low + GATE_HALF)

    # tie the new sources to the rails
    straps = d.source_straps(columns[1::2], core_n, core_p)

    # The drain column of the first finger passes the two Z branches at 0.13 um, so Y rises
    # beside it, clear of their ends, and widens to its pin between the rail straps.
    z_end = X_ZG - SHIFT + HALF + END
    rise = z_end + SPACE
    y_track = t.M2_OFFSET + PIN_COLUMN["Y"] * t.M2_PITCH
    if rise >= y_track - HALF:
        raise t.TemplateError(f"{name}: pin Y does not fit between the output gate and the rail strap")
    pin_low, pin_high = d.pin_between_straps(name, straps, y_track)
    d.metal1(X_Y - HALF, y_n[0], X_Y + HALF, y_n[1])
    d.metal1(X_Y - HALF, y_p[0], X_Y + HALF, y_p[1])
    d.metal1(rise, y_n[0], rise + t.M1_MIN_WIDTH, y_p[1])
    d.metal1(rise, pin_low, y_track + HALF, pin_high)
    bar = (pin_low + pin_high) // 2 // t.GRID * t.GRID
    d.place_pin("Y", y_column, PIN_COLUMN["Y"], (y_track - HALF, pin_low, y_track + HALF, pin_high), [bar] + d.tracks())

    # join the drains of the further fingers between the diffusions
    d.join_drains(columns[2::2], core_n, core_p, y_track, bar)
