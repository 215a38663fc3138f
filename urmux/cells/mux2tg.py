"""Transmission-gate MUX2 family"""

from urmux import template as t
from urmux.cells import (CONTACT_RULE, NMOS_ROOM, NMOS_ROOM_RULE, PMOS_ROOM, PMOS_ROOM_RULE, between_taps, bounded,
                         parameters, pin_columns)
from urmux.cells.inv import sites_for
from urmux.draw import END, GATE_HALF, HALF, PAD, SHIFT, SPACE, CellDrawing

DEFAULTS = {
    "fingers": 1,
    "footprint": "urmux_mux2tg",
    "pass_width": 0.80,
    "wn_select": 0.50,
    "wp_select": 0.75,
    "wn_first": 0.50,
    "wp_first": 0.75,
    "wn_out": 0.80,
    "wp_out": 1.20,
    "pin_column": {"S": None, "A": None, "B": None, "Y": None},
}
PIN_COLUMN = {"S": 1, "A": 3, "B": 5, "Y": 9}
GATE_TO_ACTIV = 70

# Three strips, left to right: the select inverter V | S | nS, the gate pair A | nS/S | X | S/nS | B
# and the buffer XB | X | V | XB | Y. The pair's gates cross as in the CMOS MUX2: S reaches the
# PMOS of the A gate and the NMOS of the B gate by one poly line, nS reaches the NMOS of the A gate
# by poly from the left and the PMOS of the B gate by a Metal1 run above the pair's PMOS. X leaves
# the pair below its NMOS and enters the first inverter's gate below that inverter's NMOS.
X_VS, X_S, X_NS = 465, 720, 975
X_A, X_C1, X_X, X_C2, X_B = 1680, 1935, 2190, 2445, 2700
X_XB, X_XG, X_V, X_XBG, X_Y = 3210, 3465, 3720, 3975, 4230
# start of the output stage's diffusion and end of the first inverter's
STEP = X_XG + GATE_HALF + GATE_TO_ACTIV
I1_END = X_XBG - GATE_HALF - GATE_TO_ACTIV

# X runs along the VSS rail and nS along the VDD rail, each over 1 um, so they keep the kit's
# spacing for long parallel Metal1 (M1.e, 0.22 um) from the rail. Each meets a gate pad whose
# cover lies on the run.
WIDE_SPACE = 220
RUN_LOW = t.RAIL_WIDTH // 2 + WIDE_SPACE
RUN_HIGH = t.CELL_HEIGHT - t.RAIL_WIDTH // 2 - WIDE_SPACE
X_RUN = RUN_LOW + HALF
X_PAD = RUN_LOW + END + HALF
NS_RUN = RUN_HIGH - HALF
NS_PAD = RUN_HIGH - END - HALF
LEAST_DRAIN = t.SIGNAL_M1_BOTTOM + END + t.CONT_SIZE + t.ACTIV_ENCLOSES_CONT - t.NMOS_BOTTOM
GATE_CONTACT_RULE = "the contacts of the transmission gates and their Activ enclosure need this much (Cnt.a, Cnt.c)"
FIRST_LOW_RULE = ("the first inverter's drain contact keeps M1.b to the cover of X's gate contact, below which its "
                  "diffusion starts")
FIRST_HIGH_RULE = ("the first inverter's diffusion starts 0.79 um up, above X's gate contact, and the NMOS region "
                   "ends 0.31 um below the NWell (NW.d)")
SHARED_RULE = ("the output NMOS shares its rail contacts with the first inverter, whose diffusion starts 0.79 um up "
               "(Cnt.a, Cnt.c)")
LIMITS = {"pass_width": (300, None, GATE_CONTACT_RULE, None),
          "wn_select": (LEAST_DRAIN, NMOS_ROOM, CONTACT_RULE, NMOS_ROOM_RULE),
          "wp_select": (LEAST_DRAIN, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE),
          "wn_first": (370, 1000, FIRST_LOW_RULE, FIRST_HIGH_RULE),
          "wp_first": (LEAST_DRAIN, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE),
          "wn_out": (790, NMOS_ROOM, SHARED_RULE, NMOS_ROOM_RULE),
          "wp_out": (LEAST_DRAIN, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE)}


def grid(value):
    return -(-value // t.GRID) * t.GRID


def draw(name, params):
    p = parameters("mux2tg", params, DEFAULTS)
    bounded(name, p, LIMITS)
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    enc = t.ACTIV_ENCLOSES_CONT
    n_lo = t.SIGNAL_M1_BOTTOM + END
    p_hi = t.SIGNAL_M1_TOP - END
    columns = [X_Y + k * t.CONTACTED_PITCH for k in range(p["fingers"])]
    between_taps(name, sites_for(columns[-1]), f"fingers = {p['fingers']}")
    d = CellDrawing(name, sites_for(columns[-1]))
    column = pin_columns(name, p["pin_column"], PIN_COLUMN, t.sites_of(d.width))
    d.frame()

    # clear the X and nS runs
    # Metal1 over a contact column keeps M1.b to the X run, and one beside the X pad keeps it
    # to the pad's cover, so the contacts above them start this high.
    run_clear = X_RUN + HALF + SPACE + END
    pad_clear = X_PAD + HALF + END + SPACE + END
    tg_n0 = run_clear - enc
    tg_n1 = tg_n0 + p["pass_width"]
    tg_p1 = NS_PAD - HALF - END - SPACE - END + enc
    tg_p0 = tg_p1 - p["pass_width"]
    i1_n0 = X_PAD + HALF + t.POLY_CONT_TO_ACTIV
    i1_n1 = i1_n0 + p["wn_first"]
    out_n = n0 + p["wn_out"]
    sel_n, sel_p = n0 + p["wn_select"], top - p["wp_select"]
    i1_p, out_p = top - p["wp_first"], top - p["wp_out"]
    if min(out_n, i1_n1) - enc < max(i1_n0, n0) + enc + t.CONT_SIZE:
        raise t.TemplateError(f"{name}: the output NMOS is too narrow to share a source contact "
                              "with the first inverter")

    # place the select lines
    h_ns = grid(max(tg_n1 + GATE_TO_ACTIV + GATE_HALF, sel_n + t.POLY_CONT_TO_ACTIV + HALF))
    h_s = h_ns + PAD + 180 + GATE_HALF
    if tg_p0 - t.GATE_ENDCAP < h_s + GATE_HALF + 180:
        raise t.TemplateError(f"{name}: pass_width = {t.um(p['pass_width']):.3f} um leaves no room for the select "
                              f"lines with wn_select = {t.um(p['wn_select']):.3f} um: the nS and S lines run between the "
                              "pair's diffusions, 0.18 um apart (Gat.b) and 0.07 um from Activ (Gat.d)")
    h_xb = grid((out_n + out_p) // 2)

    # draw the diffusions
    wing = HALF + enc
    d.activ("n", X_VS - wing, n0, X_NS + wing, sel_n)
    d.activ("p", X_VS - wing, sel_p, X_NS + wing, top)
    d.activ("n", X_A - wing, tg_n0, X_B + wing, tg_n1)
    d.activ("p", X_A - wing, tg_p0, X_B + wing, tg_p1)
    # The first inverter's diffusion runs on to the output gate, so that its source keeps the
    # kit's extension (Act.c) where it is wider than the output stage.
    d.activ("n", X_XB - wing, i1_n0, I1_END, i1_n1)
    d.activ("n", STEP, n0, columns[-1] + wing, out_n)
    d.activ("p", X_XB - wing, i1_p, I1_END, top)
    d.activ("p", STEP, out_p, columns[-1] + wing, top)

    # draw the gates
    low, high = n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP
    d.gate(X_S, low, high)
    d.gate(X_C1, tg_n0 - t.GATE_ENDCAP, h_ns + GATE_HALF)
    d.gate(X_C1, h_s - GATE_HALF, tg_p1 + t.GATE_ENDCAP)
    d.gate(X_C2, tg_n0 - t.GATE_ENDCAP, h_s + GATE_HALF)
    d.gate(X_C2, tg_p0 - t.GATE_ENDCAP, NS_PAD)
    d.gate(X_XG, X_PAD, high)
    d.gate(X_XBG, low, high)

    # tie the sources to the rails
    # The shared source contacts stay where both widths overlap, so the step keeps its enclosure.
    for x, n_bottom, n_top, p_bottom in ((X_VS, n0, sel_n, sel_p), (X_V, i1_n0, min(out_n, i1_n1), max(out_p, i1_p))):
        _, y1 = d.diff_column(x, n_bottom + enc, n_top - enc)
        d.rail_strap(x, 0, y1, "VSS")
        y0, _ = d.diff_column(x, p_bottom + enc, top - enc)
        d.rail_strap(x, y0, top, "VDD")

    # contact the signal diffusions
    ns_n = d.diff_column(X_NS, max(n0 + enc, n_lo), sel_n - enc)
    ns_p = d.diff_column(X_NS, sel_p + enc, min(top - enc, p_hi))
    a_n = d.diff_column(X_A, tg_n0 + enc, tg_n1 - enc)
    a_p = d.diff_column(X_A, tg_p0 + enc, tg_p1 - enc)
    d.diff_column(X_X, tg_n0 + enc, tg_n1 - enc)
    x_p = d.diff_column(X_X, tg_p0 + enc, tg_p1 - enc)
    b_n = d.diff_column(X_B, tg_n0 + enc, tg_n1 - enc)
    b_p = d.diff_column(X_B, tg_p0 + enc, tg_p1 - enc)
    xb_n = d.diff_column(X_XB, max(i1_n0 + enc, pad_clear), i1_n1 - enc)
    xb_p = d.diff_column(X_XB, i1_p + enc, min(top - enc, p_hi))
    y_n = d.diff_column(columns[0], max(n0 + enc, n_lo), out_n - enc)
    y_p = d.diff_column(columns[0], out_p + enc, min(top - enc, p_hi))

    # join nS beside the S track
    # The link keeps M1.b to a Via1 pad on the track of S.
    s_track = t.M2_OFFSET + PIN_COLUMN["S"] * t.M2_PITCH
    link0 = s_track + t.VIA1_PAD_HALF + SPACE
    link1 = link0 + t.M1_MIN_WIDTH
    d.metal1(X_NS - HALF, ns_n[0], link1, ns_n[1])
    d.metal1(X_NS - HALF, ns_p[0], link1, ns_p[1])
    d.metal1(link0, ns_n[0], link1, RUN_HIGH)

    # drive the A gate's NMOS
    x_ns_pad = (link0 + link1) // 2
    if x_ns_pad - PAD < X_S + GATE_HALF + 180:
        raise t.TemplateError(f"{name}: the nS gate pad does not clear the select gate")
    d.poly_pad(x_ns_pad, h_ns)
    d.poly(x_ns_pad, h_ns - GATE_HALF, X_C1 + GATE_HALF, h_ns + GATE_HALF)

    # drive the B gate's PMOS
    d.metal1(link0, NS_RUN - HALF, X_C2 - SHIFT + HALF, NS_RUN + HALF)
    d.metal1(X_C2 - SHIFT - HALF, NS_PAD - HALF - END, X_C2 - SHIFT + HALF, RUN_HIGH)
    d.poly_pad(X_C2 - SHIFT, NS_PAD, column=X_C2)

    # carry S to both gates
    d.poly(X_S - GATE_HALF, h_s - GATE_HALF, X_C2 + GATE_HALF, h_s + GATE_HALF)
    d.poly_pad(X_S - SHIFT, h_s, column=X_S)
    d.metal1(X_S - SHIFT - HALF, h_s - HALF - END, X_S + HALF, h_s + HALF + END)
    below = [y for y in t.m1_tracks_within(h_s - t.M1_PITCH, h_s) if y <= h_s][-1]
    d.place_pin("S", column["S"], PIN_COLUMN["S"], (s_track - HALF, below - HALF, s_track + HALF, below + t.M1_PITCH + HALF))

    # bring out A and B
    a_track = t.M2_OFFSET + PIN_COLUMN["A"] * t.M2_PITCH
    b_track = t.M2_OFFSET + PIN_COLUMN["B"] * t.M2_PITCH
    if a_track != X_A or not X_B - HALF <= b_track + HALF <= X_B + HALF:
        raise t.TemplateError(f"{name}: the A and B columns left their tracks")
    d.place_pin("A", column["A"], PIN_COLUMN["A"], (a_track - HALF, a_n[0], a_track + HALF, a_p[1]))
    d.metal1(b_track - HALF, b_n[0], X_B + HALF, b_p[1])
    d.place_pin("B", column["B"], PIN_COLUMN["B"], (b_track - HALF, b_n[0], b_track + HALF, b_p[1]))

    # join X below the NMOS
    d.metal1(X_X - HALF, RUN_LOW, X_X + HALF, x_p[1])
    d.metal1(X_X - HALF, RUN_LOW, X_XG - SHIFT + HALF, X_RUN + HALF)
    d.metal1(X_XG - SHIFT - HALF, RUN_LOW, X_XG - SHIFT + HALF, X_PAD + HALF + END)
    d.poly_pad(X_XG - SHIFT, X_PAD, column=X_XG)

    # join XB to the output gate
    d.metal1(X_XB - HALF, xb_n[0], X_XB + HALF, xb_p[1])
    d.metal1(X_XB - HALF, h_xb - HALF, X_XBG + HALF + END, h_xb + HALF)
    d.poly_pad(X_XBG, h_xb, column=X_XBG)

    # join the output drains into Y
    y_track = t.M2_OFFSET + PIN_COLUMN["Y"] * t.M2_PITCH
    if p["fingers"] == 1:
        d.metal1(columns[0] - HALF, y_n[0], y_track + HALF, y_n[1])
        d.metal1(columns[0] - HALF, y_p[0], y_track + HALF, y_p[1])
        d.place_pin("Y", column["Y"], PIN_COLUMN["Y"], (y_track - HALF, y_n[0], y_track + HALF, y_p[1]))
        return d
    d.output_fingers(name, columns, X_XBG, h_xb, out_n, out_p, y_n, y_p, y_track, column["Y"])
    return d
