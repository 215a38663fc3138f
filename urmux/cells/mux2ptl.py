"""Restoring pass-transistor MUX2 family"""

import math

from urmux import template as t
from urmux.cells import (CONTACT_RULE, LEAST_LENGTH, LEAST_LENGTH_RULE, LEAST_WIDTH, LEAST_WIDTH_RULE, NMOS_ROOM,
                         NMOS_ROOM_RULE, PMOS_ROOM, PMOS_ROOM_RULE, between_taps, bounded, parameters, pin_columns)
from urmux.draw import END, GATE_HALF, HALF, PAD, SHIFT, SPACE, CellDrawing

DEFAULTS = {
    "fingers": 1,
    "footprint": "urmux_mux2ptl",
    "pass_width": 1.45,
    "restorer": {"nmos_fingers": 1, "wn": 1.45, "wp": 0.15, "lp": 0.26, "wk": 0.30, "lk": 0.25},
    "wn_select": 0.50,
    "wp_select": 0.75,
    "wn_out": 1.20,
    "wp_out": 1.60,
    "pin_column": {"S": None, "A": None, "B": None, "Y": None},
}
PIN_COLUMN = {"S": 1, "A": 3, "B": 5, "Y": 9}
ACTIV_SPACE = 210
GATE_TO_ACTIV = 70
# a narrow PMOS keeps its signal contact under the Metal1 limit below the VDD rail
NARROW_P_TOP = t.SIGNAL_M1_TOP - END + t.ACTIV_ENCLOSES_CONT

# Three strips, left to right: the select inverter V | S | nS, the pass pair A | nS | X | S | B
# with the keeper X | XB | VDD above it, and the restorer XB | X | V | XB | Y. S reaches the
# pass gate MB by a poly jog under nS and X, and X reaches I1 by a poly jog under XB. Each further
# output finger adds a drain or rail column right of Y. A second NMOS finger of I1 goes left of
# XB, V | X | XB | X | V | XB | Y, with the PMOS on the right gate only, and the poly jog of X
# runs on under XB to that gate.
X_VS, X_S, X_NS = 465, 720, 975
PASS_COLUMNS = (1600, 1855, 2110, 2365, 2620, 3130)
# The pass pair and restorer may slide left into the room beside the select inverter, so a cell
# that overruns its last site by less keeps the count. The slide stops at 0.055 um: A's Metal1 runs
# from its sliding contact column to its fixed track, and one 0.005 um wider it is 0.30 um wide and
# would need M1.e (0.22 um) to X's column. The keeper's diffusion would allow 0.115 um.
SLIDE_MAX = 55
LEAST_DRAIN = t.SIGNAL_M1_BOTTOM + END + t.CONT_SIZE + t.ACTIV_ENCLOSES_CONT - t.NMOS_BOTTOM
# A and B are pinned on their contact columns, which reach two Metal1 tracks from this width.
LEAST_PASS = 820
PASS_RULE = "pins A and B on the pass pair's contact columns span two Metal1 tracks only from 0.82 um"
KEEPER_CONTACT_RULE = "the keeper's contacts and their Activ enclosure need this much (Cnt.a, Cnt.c)"
KEEPER_LENGTH_RULE = "a longer keeper leaves its diffusion under 0.21 um from the restorer strip (Act.b)"
STRIP_RULE = "I2 continues I1's NMOS strip, which steps down only"
LIMITS = {"pass_width": (LEAST_PASS, NMOS_ROOM, PASS_RULE, NMOS_ROOM_RULE),
          "wn_select": (LEAST_DRAIN, NMOS_ROOM, CONTACT_RULE, NMOS_ROOM_RULE),
          "wp_select": (LEAST_DRAIN, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE),
          "wn_out": (LEAST_DRAIN, "restorer.wn", CONTACT_RULE, STRIP_RULE),
          "wp_out": (LEAST_DRAIN, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE),
          "restorer.nmos_fingers": (1, 2, None, "I1's NMOS is drawn in one or two fingers"),
          "restorer.wn": (LEAST_DRAIN, NMOS_ROOM, CONTACT_RULE, NMOS_ROOM_RULE),
          "restorer.wp": (LEAST_WIDTH, None, LEAST_WIDTH_RULE, None),
          "restorer.lp": (LEAST_LENGTH, None, LEAST_LENGTH_RULE, None),
          "restorer.wk": (300, None, KEEPER_CONTACT_RULE, None),
          "restorer.lk": (LEAST_LENGTH, 640, LEAST_LENGTH_RULE, KEEPER_LENGTH_RULE)}


def s_track_x(column):
    return t.M2_OFFSET + column * t.M2_PITCH


def grid(value):
    return -(-value // t.GRID) * t.GRID


def draw(name, params):
    p = parameters("mux2ptl", params, DEFAULTS)
    bounded(name, p, LIMITS)
    r = p["restorer"]
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    enc = t.ACTIV_ENCLOSES_CONT
    n_lo = t.SIGNAL_M1_BOTTOM + END
    p_hi = t.SIGNAL_M1_TOP - END

    # size the cell from the restorer strip and the output fingers
    lp_half, lk_half = grid(r["lp"] // 2), grid(r["lk"] // 2)
    wing = t.CONT_SIZE + 2 * enc
    dogbone = r["wp"] < wing
    # A PMOS narrower than a contact gets wider diffusion at its contacts, which must stay
    # clear of the gate poly, so its contacts sit farther from the gate. I2's PMOS starts 0.07 um
    # from I1's gate, so the rail contacts they share sit that far too, or they would lack their
    # Activ enclosure (Cnt.c) below a wide I1.
    to_gate = HALF + enc + GATE_TO_ACTIV
    extra_nmos = (r["nmos_fingers"] - 1) * t.CONTACTED_PITCH
    strip_end = PASS_COLUMNS[-1] + extra_nmos + 2 * (to_gate + lp_half) + p["fingers"] * t.CONTACTED_PITCH
    need = strip_end + HALF + enc + t.PACTIV_SIDE_KEEPOUT
    sites = -(-(need - SLIDE_MAX) // t.SITE_WIDTH)
    between_taps(name, sites, f"fingers = {p['fingers']} with restorer.lp = {t.um(r['lp']):.3f} um and "
                              f"restorer.nmos_fingers = {r['nmos_fingers']}")
    slide = max(0, need - sites * t.SITE_WIDTH)
    X_A, X_MA, X_X, X_MB, X_B, x_first = (x - slide for x in PASS_COLUMNS)
    d = CellDrawing(name, sites)
    d.frame()

    # place the restorer strip from the keeper and I1 lengths
    X_XB = x_first + extra_nmos
    nmos_gate = x_first + t.CONTACTED_PITCH // 2
    x_i1 = X_XB + to_gate + lp_half
    x_vr = x_i1 + lp_half + to_gate
    x_i2 = x_vr + t.CONTACTED_PITCH // 2
    x_y = x_i2 + t.CONTACTED_PITCH // 2
    columns = [x_y + k * t.CONTACTED_PITCH for k in range(p["fingers"])]
    # move Y right past a two-finger restorer, so that its Metal1 covers the drain contacts
    y_default = PIN_COLUMN["Y"]
    while t.M2_OFFSET + y_default * t.M2_PITCH < x_y:
        y_default += 1
    column = pin_columns(name, p["pin_column"], dict(PIN_COLUMN, Y=y_default), sites)
    x_mk_x = X_A
    x_mk = x_mk_x + HALF + t.CONT_TO_GATE + lk_half
    x_mk_v = x_mk + lk_half + t.CONT_TO_GATE + HALF
    strip_r0 = x_first - HALF - enc
    if x_mk_v + HALF + enc > strip_r0 - ACTIV_SPACE:
        raise t.TemplateError(f"{name}: restorer.lk = {t.um(r['lk']):.3f} um does not fit over the pass pair: "
                              f"{KEEPER_LENGTH_RULE}")

    # draw the diffusions
    sel_n, pass_n, i1_n, out_n = n0 + p["wn_select"], n0 + p["pass_width"], n0 + r["wn"], n0 + p["wn_out"]
    sel_p, out_p = top - p["wp_select"], top - p["wp_out"]
    i1_p, mk_p = NARROW_P_TOP - r["wp"], NARROW_P_TOP - r["wk"]
    if out_p > i1_p:
        raise t.TemplateError(f"{name}: restorer.wp = {t.um(r['wp']):.3f} um is over "
                              f"{t.um(p['wp_out'] - (top - NARROW_P_TOP)):.3f} um with "
                              f"wp_out = {t.um(p['wp_out']):.3f} um: I2's PMOS must reach below I1's, whose strip it "
                              "continues")
    d.activ("n", X_VS - HALF - enc, n0, X_NS + HALF + enc, sel_n)
    d.activ("p", X_VS - HALF - enc, sel_p, X_NS + HALF + enc, top)
    d.activ("n", X_A - HALF - enc, n0, X_B + HALF + enc, pass_n)
    d.activ("p", x_mk_x - HALF - enc, mk_p, x_mk_v + HALF + enc, NARROW_P_TOP)
    d.activ("n", strip_r0, n0, x_i2 - GATE_HALF - GATE_TO_ACTIV, i1_n)
    d.activ("n", x_vr - HALF - enc, n0, columns[-1] + HALF + enc, out_n)
    if dogbone:
        d.activ("p", X_XB - HALF - enc, NARROW_P_TOP - wing, X_XB + HALF + enc, NARROW_P_TOP)
        d.activ("p", X_XB + HALF + enc, i1_p, x_vr - HALF - enc, NARROW_P_TOP)
    else:
        d.activ("p", X_XB - HALF - enc, i1_p, x_vr + HALF + enc, NARROW_P_TOP)
    d.activ("p", x_i1 + lp_half + GATE_TO_ACTIV, out_p, columns[-1] + HALF + enc, top)

    # route heights in the band between the diffusions
    a_col = d.contact_centres(max(n0 + enc, n_lo), pass_n - enc)
    a_top = a_col[-1] + HALF + END
    h_ns = grid(max(max(pass_n, i1_n) + t.POLY_CONT_TO_ACTIV + HALF, a_top + SPACE + HALF + END))
    h_s = h_ns + PAD + 180 + HALF
    h_x = h_ns + HALF + END + SPACE + HALF
    h_xb = max(h_x + HALF + END + SPACE + HALF, h_s + HALF + 180 + PAD)
    h_i2 = h_ns
    heights = (f"pass_width = {t.um(p['pass_width']):.3f} um and restorer.wn = {t.um(r['wn']):.3f} um set the nS, "
               "S, X and XB routes between the diffusions")
    if h_xb + HALF + t.POLY_CONT_TO_ACTIV > mk_p:
        raise t.TemplateError(f"{name}: restorer.wk = {t.um(r['wk']):.3f} um is over "
                              f"{t.um(NARROW_P_TOP - h_xb - HALF - t.POLY_CONT_TO_ACTIV):.3f} um: {heights}, and the "
                              "XB gate contact keeps 0.14 um from the keeper's diffusion (Cnt.e)")
    # the select PMOS stands above pin S, whose Metal1 passes 0.095 um beside its contact columns
    s_top = [y for y in t.m1_tracks_within(h_s - 2 * t.M1_PITCH, h_s) if y <= h_s][-1] + t.M1_PITCH + HALF
    beside = math.isqrt(SPACE * SPACE - (X_NS - HALF - s_track_x(1) - HALF) ** 2 - 1) + 1
    select_least = max(s_top + grid(beside) - enc + END, h_s + HALF + t.POLY_CONT_TO_ACTIV)
    if sel_p < select_least:
        raise t.TemplateError(f"{name}: wp_select = {t.um(p['wp_select']):.3f} um is over {t.um(top - select_least):.3f} um: "
                              f"{heights}, pin S and S's gate contact lie below the select PMOS, whose contacts keep "
                              "M1.b (0.18 um) to the pin and whose diffusion keeps 0.14 um from the gate contact (Cnt.e)")
    # I1's PMOS gate is wider than its NMOS gate, and X's poly jog meets the NMOS gate below it
    if r["lp"] > t.GATE_LENGTH and 0 < i1_p - t.GATE_ENDCAP - (h_x + HALF) < 180:
        raise t.TemplateError(f"{name}: restorer.wp = {t.um(r['wp']):.3f} um is over "
                              f"{t.um(NARROW_P_TOP - t.GATE_ENDCAP - 180 - h_x - HALF):.3f} um: {heights}, and the "
                              "end of I1's PMOS gate leaves a notch under 0.18 um above X's poly jog (Gat.b)")
    if h_i2 + HALF + t.POLY_CONT_TO_ACTIV > out_p:
        raise t.TemplateError(f"{name}: wp_out = {t.um(p['wp_out']):.3f} um is over "
                              f"{t.um(top - h_i2 - HALF - t.POLY_CONT_TO_ACTIV):.3f} um: {heights}, and I2's gate "
                              "contact keeps 0.14 um from I2's PMOS (Cnt.e)")

    # draw the gates
    low, high = n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP
    d.gate(X_S, low, high)
    d.gate(X_MA, low, h_ns + PAD)
    d.gate(X_MB, low, h_s + HALF)
    d.gate(x_i2, low, high)
    d.gate(x_i1, low, i1_p - t.GATE_ENDCAP)
    d.poly(x_i1 - lp_half, i1_p - t.GATE_ENDCAP, x_i1 + lp_half, NARROW_P_TOP + t.GATE_ENDCAP)
    if extra_nmos:
        d.gate(nmos_gate, low, h_x + HALF)
    d.poly(x_mk - lk_half, mk_p - t.GATE_ENDCAP, x_mk + lk_half, NARROW_P_TOP + t.GATE_ENDCAP)

    # tie the sources to the rails
    if extra_nmos:
        _, y1 = d.diff_column(x_first, n0 + enc, i1_n - enc)
        d.rail_strap(x_first, 0, y1, "VSS")
    for x, n_top_here, p_bottom_here, p_top_here in ((X_VS, sel_n, sel_p, top), (x_vr, out_n, out_p, top)):
        _, y1 = d.diff_column(x, n0 + enc, n_top_here - enc)
        d.rail_strap(x, 0, y1, "VSS")
        y0, _ = d.diff_column(x, p_bottom_here + enc, p_top_here - enc)
        d.rail_strap(x, y0, top, "VDD")
    y0, _ = d.diff_column(x_mk_v, mk_p + enc, NARROW_P_TOP - enc)
    d.rail_strap(x_mk_v, y0, top, "VDD")

    # contact the signal diffusions
    ns_n = d.diff_column(X_NS, max(n0 + enc, n_lo), sel_n - enc)
    ns_p = d.diff_column(X_NS, sel_p + enc, min(top - enc, p_hi))
    a_m1 = d.diff_column(X_A, max(n0 + enc, n_lo), pass_n - enc)
    x_m1 = d.diff_column(X_X, max(n0 + enc, n_lo), pass_n - enc)
    b_m1 = d.diff_column(X_B, max(n0 + enc, n_lo), pass_n - enc)
    xb_n = d.diff_column(X_XB, max(n0 + enc, n_lo), i1_n - enc)
    xb_p = d.diff_column(X_XB, min(i1_p, NARROW_P_TOP - wing) + enc, NARROW_P_TOP - enc)
    y_n = d.diff_column(x_y, max(n0 + enc, n_lo), out_n - enc)
    y_p = d.diff_column(x_y, out_p + enc, min(top - enc, p_hi))
    mk_x = d.diff_column(x_mk_x, mk_p + enc, NARROW_P_TOP - enc)

    # drive the A gate MA with nS from the select inverter, M1.b clear of a Via1 pad on S
    s_track = t.M2_OFFSET + PIN_COLUMN["S"] * t.M2_PITCH
    link0 = s_track + t.VIA1_PAD_HALF + SPACE
    link1 = link0 + t.M1_MIN_WIDTH
    d.metal1(X_NS - HALF, ns_n[0], link1, ns_n[1])
    d.metal1(X_NS - HALF, ns_p[0], link1, ns_p[1])
    d.metal1(link0, ns_n[0], link1, ns_p[1])
    d.metal1(link0, h_ns - HALF, X_MA - SHIFT + HALF, h_ns + HALF)
    d.metal1(X_MA - SHIFT - HALF, h_ns - HALF - END, X_MA - SHIFT + HALF, h_ns + HALF + END)
    d.poly_pad(X_MA - SHIFT, h_ns, column=X_MA)

    # carry S under nS and X to the B gate MB
    d.poly_pad(X_S, h_s, column=X_S)
    d.poly(X_S, h_s - HALF, X_MB + GATE_HALF, h_s + HALF)
    s_tracks = t.m1_tracks_within(h_s - 2 * t.M1_PITCH, h_s + 2 * t.M1_PITCH)
    below = [y for y in s_tracks if y <= h_s][-1]
    d.place_pin("S", column["S"], PIN_COLUMN["S"], (s_track - HALF, below - HALF, s_track + HALF, below + t.M1_PITCH + HALF))

    # join X from the pass pair to the keeper and, by a jog under XB, to I1
    x_jog = x_first - HALF - SPACE - HALF - 10
    d.metal1(X_X - HALF, x_m1[0], X_X + HALF, h_x + HALF)
    d.metal1(x_mk_x - HALF, h_x - HALF, x_jog + HALF, h_x + HALF)
    d.metal1(x_mk_x - HALF, h_x - HALF, x_mk_x + HALF, mk_x[1])
    d.metal1(x_jog - HALF, h_x - HALF - END, x_jog + HALF, h_x + HALF + END)
    d.poly_pad(x_jog, h_x)
    d.poly(x_jog, h_x - HALF, x_i1 + GATE_HALF, h_x + HALF)

    # join XB from I1's drains to the keeper gate and to I2
    x_k = max(x_mk + lk_half - PAD, x_mk_x + HALF + SPACE + HALF + END)
    d.metal1(X_XB - HALF, xb_n[0], X_XB + HALF, xb_p[1])
    d.metal1(x_k - HALF - END, h_xb - HALF, X_XB + HALF, h_xb + HALF)
    d.poly_pad(x_k, h_xb)
    # a short keeper's gate meets the rise from the XB contact over at least a gate length (Gat.a)
    d.poly(min(x_k - PAD, x_mk + lk_half - t.GATE_LENGTH), h_xb, x_k + PAD, mk_p - t.GATE_ENDCAP)
    d.metal1(X_XB - HALF, h_i2 - HALF, x_i2 + HALF + END, h_i2 + HALF)
    d.poly_pad(x_i2, h_i2, column=x_i2)

    # bring out A and B at the ends of the pass pair
    a_track = t.M2_OFFSET + PIN_COLUMN["A"] * t.M2_PITCH
    b_track = t.M2_OFFSET + PIN_COLUMN["B"] * t.M2_PITCH
    d.metal1(X_A - HALF, a_m1[0], a_track + HALF, a_m1[1])
    d.metal1(X_B - HALF, b_m1[0], b_track + HALF, b_m1[1])
    d.place_pin("A", column["A"], PIN_COLUMN["A"], (a_track - HALF, a_m1[0], a_track + HALF, a_m1[1]))
    d.place_pin("B", column["B"], PIN_COLUMN["B"], (b_track - HALF, b_m1[0], b_track + HALF, b_m1[1]))

    # join the output drains into Y
    y_track = t.M2_OFFSET + y_default * t.M2_PITCH
    if p["fingers"] == 1:
        d.metal1(x_y - HALF, y_n[0], y_track + HALF, y_n[1])
        d.metal1(x_y - HALF, y_p[0], y_track + HALF, y_p[1])
        d.place_pin("Y", column["Y"], y_default, (y_track - HALF, y_n[0], y_track + HALF, y_p[1]))
        return d
    d.output_fingers(name, columns, x_i2, h_i2, out_n, out_p, y_n, y_p, y_track, column["Y"],
                     f"restorer.lp = {t.um(r['lp']):.3f} um and restorer.nmos_fingers = {r['nmos_fingers']}")
    return d

