"""Dual-rail pass-transistor MUX2 family"""

from urmux import template as t
from urmux.cells import parameters, pin_columns
from urmux.draw import END, GATE_HALF, HALF, PAD, SPACE, CellDrawing

DEFAULTS = {
    "fingers": 1,
    "footprint": "urmux_mux2cpl",
    "pass_width": 0.50,
    "keeper_width": 0.30,
    "keeper_length": 0.13,
    "wn_out": 0.60,
    "wp_out": 0.88,
    "pin_column": {"A": None, "A_N": None, "S_N": None, "B": None, "S": None, "B_N": None, "Y_N": None, "Y": None},
}
SITES = 11
FINGERS = 1

# The pass pairs are stacked on two gate columns, S_N and S: A | S_N | X | S | B over
# A_N | S_N | X_N | S | B_N. X rises from the upper pair, and X_N leaves the lower pair by a run
# between the pairs to its own riser. A_N and B_N are pinned low on their contact columns or
# beside them, A and B high, and S_N and S above the risers of X and X_N.
# The output strip Y_N | X | V | X_N | Y carries the keepers above its PMOS, on the same gates, so
# the keeper drains lie on the outer columns: X_N on the left, reached from the left, and X on
# the right, reached by a riser right of Y.
# X and X_N both come in from the left in poly under Y_N. X joins the X gate and passes a gap in
# the X_N gate on its way to the right riser, and X_N passes a gap in the X gate. Each gate's
# other half is joined to it by Metal1 between the gate and the middle column.
TRACK = [t.M2_OFFSET + k * t.M2_PITCH for k in range(SITES)]
PIN_TRACK = {"A": 0, "A_N": 1, "S_N": 2, "B": 3, "S": 4, "B_N": 5, "Y_N": 7, "Y": 9}
X_C0, X_G0, X_C1, X_G1, X_C2 = 720, 975, 1230, 1485, 1740
X_XN_RISE = TRACK[4]
X_XN_DROP = TRACK[6]
X_X_PAD = TRACK[5]
X_X_RISE = TRACK[10]
X_O0, X_GX, X_O1, X_GXN, X_O2 = 3600, 3855, 4110, 4365, 4620
# the pads of a gate's two halves sit between the gate and the middle column, so that their
# covers keep M1.b to the outer drain columns
JOIN_SHIFT = 85

WING = HALF + t.ACTIV_ENCLOSES_CONT
N_CONTACT_LOW = t.SIGNAL_M1_BOTTOM + END
P_CONTACT_HIGH = t.SIGNAL_M1_TOP - END
LEAST_NMOS = N_CONTACT_LOW - t.NMOS_BOTTOM + t.ACTIV_ENCLOSES_CONT + t.CONT_SIZE
LEAST_WIDTH = t.CONT_SIZE + 2 * t.ACTIV_ENCLOSES_CONT
POLY_SPACE = 180
ACTIV_SPACE = 210
GATE_TO_ACTIV = 70
# Two pads side by side between a gate and the middle column are 40 nm apart, so they keep the
# GatPoly space Gat.b only when this far apart in height.
PAD_STEP = 2 * PAD + POLY_SPACE
# half the short side of the kit's Via1 Metal1 pads
VIA1_PAD_SHORT_HALF = 105
# B_N runs over 1 um beside VSS, so it keeps the kit's spacing to wide Metal1 (M1.e, 0.22 um)
LONG_RUN_LOW = t.RAIL_WIDTH // 2 + 220
# the keeper drains are the highest signal contacts
KEEPER_TOP = P_CONTACT_HIGH + t.ACTIV_ENCLOSES_CONT
# A_N and B_N reach past the Metal1 track at 1.05 um, so that they span two tracks
LOW_PIN_TRACK = t.M1_OFFSET + 2 * t.M1_PITCH
LOW_PIN_TOP = LOW_PIN_TRACK + HALF
# A and B reach past the Metal1 track at 1.89 um
HIGH_PIN_TOP = t.M1_OFFSET + 4 * t.M1_PITCH + HALF
# heights of the X and X_N lines above the pass pairs and of the select pads and pins
X_N_LINE = 1470
X_LINE = 2295
SELECT_RUN = 2100
SELECT_PAD = 2900
UPPER_PIN_LOW, UPPER_PIN_HIGH = 2555, 3230


def grid_up(value):
    return -(-value // t.GRID) * t.GRID


def um(value):
    return f"{t.um(value):.3f}"


def contact_span(d, y0, y1):
    """Return the Metal1 extent of a contact column placed in [y0, y1]."""
    centres = d.contact_centres(y0, y1)
    return centres[0] - HALF - END, centres[-1] + HALF + END


def check(name, p):
    """Refuse a parameter set that the family can't draw, naming the parameter and the rule."""
    if p["fingers"] != FINGERS:
        raise t.TemplateError(f"{name}: fingers = {p['fingers']}, but the mux2cpl family draws each output "
                              f"inverter in {FINGERS} finger only")
    if p["keeper_length"] < t.GATE_LENGTH:
        raise t.TemplateError(f"{name}: keeper_length = {um(p['keeper_length'])} um is under the kit's least "
                              f"gate length of {um(t.GATE_LENGTH)} um (Gat.a2)")
    if p["keeper_length"] > t.GATE_LENGTH:
        raise t.TemplateError(f"{name}: keeper_length = {um(p['keeper_length'])} um: the keepers continue the "
                              "output gates between contacts at the contacted pitch, so a longer gate comes "
                              f"nearer than {um(t.CONT_TO_GATE)} um to them (Cnt.f)")
    for key in ("pass_width", "wn_out"):
        if p[key] < LEAST_NMOS:
            raise t.TemplateError(f"{name}: {key} = {um(p[key])} um leaves no room for a contact whose Metal1 "
                                  f"keeps M1.b (0.18 um) to VSS, which needs {um(LEAST_NMOS)} um")
    for key in ("keeper_width", "wp_out"):
        if p[key] < LEAST_WIDTH:
            raise t.TemplateError(f"{name}: {key} = {um(p[key])} um is narrower than a contact and its Activ "
                                  f"enclosure (Cnt.a, Cnt.c), {um(LEAST_WIDTH)} um")


def pass_plan(d, p):
    """Heights of the stacked pass pairs and of the X_N run between them."""
    width = p["pass_width"]
    enc = t.ACTIV_ENCLOSES_CONT
    lower_top = t.NMOS_BOTTOM + width
    upper_bottom = t.NMOS_TOP - width
    lower = contact_span(d, N_CONTACT_LOW, lower_top - enc)
    upper = contact_span(d, upper_bottom + enc, t.NMOS_TOP - enc)
    run = (lower[1] + SPACE, lower[1] + SPACE + t.M1_MIN_WIDTH)
    # the upper contacts keep M1.b to the run and to a Via1 pad on the second track of A_N
    clear = max(run[1], LOW_PIN_TRACK + VIA1_PAD_SHORT_HALF) + SPACE
    if upper[0] < clear or upper_bottom - lower_top < ACTIV_SPACE:
        raise t.TemplateError(f"{d.name}: pass_width = {um(width)} um brings the upper pair's contact Metal1 "
                              f"down to {um(upper[0])} um, under the {um(clear)} um that M1.b (0.18 um) leaves "
                              "above the run of X_N and the second Via1 point of A_N and B_N")
    return {"lower_top": lower_top, "upper_bottom": upper_bottom, "lower": lower, "upper": upper, "run": run}


def output_plan(d, p):
    """Heights of the output strip, its keepers and the gaps in its gates."""
    enc = t.ACTIV_ENCLOSES_CONT
    n_top = t.NMOS_BOTTOM + p["wn_out"]
    n_span = contact_span(d, N_CONTACT_LOW, n_top - enc)
    keeper_bottom = KEEPER_TOP - p["keeper_width"]
    p_top = keeper_bottom - ACTIV_SPACE
    p_bottom = p_top - p["wp_out"]
    # The gate joins run 10 nm beside the rail straps of the middle column, so they end 0.18 um
    # short of them.
    low_pad = grid_up(max(n_span[1] + SPACE + HALF + END, n_top + t.POLY_CONT_TO_ACTIV + HALF,
                          n_top + GATE_TO_ACTIV + PAD))
    x_line = low_pad + PAD_STEP
    xn_line = x_line + PAD_STEP
    high_pad = xn_line + PAD_STEP
    p_span = contact_span(d, p_bottom + enc, p_top - enc)
    need = max(high_pad + HALF + t.POLY_CONT_TO_ACTIV, high_pad + PAD + GATE_TO_ACTIV,
               p_bottom + high_pad + HALF + END + SPACE - p_span[0])
    if p_bottom < need:
        raise t.TemplateError(f"{d.name}: wn_out = {um(p['wn_out'])} um, wp_out = {um(p['wp_out'])} um and "
                              f"keeper_width = {um(p['keeper_width'])} um start the output PMOS at "
                              f"{um(p_bottom)} um, under the {um(need)} um that the gaps in the output gates "
                              "need (Gat.b 0.18 um, Cnt.e 0.14 um, M1.b 0.18 um)")
    return {"n_top": n_top, "n_span": n_span, "p_top": p_top, "p_bottom": p_bottom, "p_span": p_span,
            "keeper_bottom": keeper_bottom, "low_pad": low_pad, "x_line": x_line, "xn_line": xn_line,
            "high_pad": high_pad}


def draw(name, params):
    p = parameters("mux2cpl", params, DEFAULTS)
    check(name, p)
    d = CellDrawing(name, SITES)
    column = pin_columns(name, p["pin_column"], PIN_TRACK, SITES)
    passes = pass_plan(d, p)
    out = output_plan(d, p)
    d.frame()
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    enc = t.ACTIV_ENCLOSES_CONT
    low, high = passes["lower"], passes["upper"]

    # draw the stacked pass pairs
    d.activ("n", X_C0 - WING, n0, X_C2 + WING, passes["lower_top"])
    d.activ("n", X_C0 - WING, passes["upper_bottom"], X_C2 + WING, t.NMOS_TOP)
    for x in (X_C0, X_C1, X_C2):
        d.diff_column(x, N_CONTACT_LOW, passes["lower_top"] - enc)
        d.diff_column(x, passes["upper_bottom"] + enc, t.NMOS_TOP - enc)

    # bring A_N out on its column and A out to the first track
    # A and B are as wide as the narrow Via1 pad, which would otherwise leave a notch beside the
    # wider contact Metal1 below their upper point.
    a_n = TRACK[PIN_TRACK["A_N"]]
    d.place_pin("A_N", column["A_N"], PIN_TRACK["A_N"], (a_n - HALF, low[0], a_n + HALF, LOW_PIN_TOP))
    a = TRACK[PIN_TRACK["A"]]
    d.metal1(a - HALF, high[0], X_C0 + HALF, high[1])
    d.place_pin("A", column["A"], PIN_TRACK["A"], (a - VIA1_PAD_SHORT_HALF, high[0], a + VIA1_PAD_SHORT_HALF, HIGH_PIN_TOP))

    # bring B out above its column and B_N out under the X_N riser
    b = TRACK[PIN_TRACK["B"]]
    d.metal1(X_C2 - HALF, high[0], X_C2 + HALF, high[1])
    d.place_pin("B", column["B"], PIN_TRACK["B"], (b - VIA1_PAD_SHORT_HALF, high[0], b + VIA1_PAD_SHORT_HALF, HIGH_PIN_TOP))
    b_n = TRACK[PIN_TRACK["B_N"]]
    d.metal1(X_C2 - HALF, low[0], X_C2 + HALF, low[1])
    d.metal1(X_C2 - HALF, max(low[0], LONG_RUN_LOW), b_n + HALF, low[1])
    d.place_pin("B_N", column["B_N"], PIN_TRACK["B_N"], (b_n - HALF, low[0], b_n + HALF, LOW_PIN_TOP))

    # run X_N out between the pairs and up beside B
    run_low, run_high = passes["run"]
    d.metal1(X_C1 - HALF, low[0], X_C1 + HALF, run_high)
    d.metal1(X_C1 - HALF, run_low, X_XN_RISE + HALF, run_high)
    d.metal1(X_XN_RISE - HALF, run_low, X_XN_RISE + HALF, X_N_LINE + HALF)
    d.metal1(X_XN_RISE - HALF, X_N_LINE - HALF, X_XN_DROP + HALF, X_N_LINE + HALF)

    # raise X from the upper pair and run it right above the pins
    d.metal1(X_C1 - HALF, high[0], X_C1 + HALF, X_LINE + HALF)
    d.metal1(X_C1 - HALF, X_LINE - HALF, X_X_PAD + HALF, X_LINE + HALF)

    # draw the select gates and bring them up to their pins
    d.gate(X_G0, n0 - t.GATE_ENDCAP, SELECT_PAD + PAD)
    d.gate(X_G1, n0 - t.GATE_ENDCAP, SELECT_RUN + GATE_HALF)
    s_n = TRACK[PIN_TRACK["S_N"]]
    d.poly_pad(s_n, SELECT_PAD, column=X_G0)
    d.place_pin("S_N", column["S_N"], PIN_TRACK["S_N"], (s_n - HALF, UPPER_PIN_LOW, s_n + HALF, UPPER_PIN_HIGH))
    s = TRACK[PIN_TRACK["S"]]
    d.poly(X_G1 - GATE_HALF, SELECT_RUN - GATE_HALF, s + GATE_HALF, SELECT_RUN + GATE_HALF)
    d.poly(s - GATE_HALF, SELECT_RUN - GATE_HALF, s + GATE_HALF, SELECT_PAD)
    d.poly_pad(s, SELECT_PAD)
    d.place_pin("S", column["S"], PIN_TRACK["S"], (s - HALF, UPPER_PIN_LOW, s + HALF, UPPER_PIN_HIGH))

    # draw the output strip with the keepers above its PMOS
    o_n, o_p = out["n_top"], out["p_bottom"]
    d.activ("n", X_O0 - WING, n0, X_O2 + WING, o_n)
    d.activ("p", X_O0 - WING, o_p, X_O2 + WING, out["p_top"])
    d.activ("p", X_O0 - WING, out["keeper_bottom"], X_O2 + WING, KEEPER_TOP)
    n_span = out["n_span"]
    for x in (X_O0, X_O1, X_O2):
        d.diff_column(x, N_CONTACT_LOW, o_n - enc)
        d.diff_column(x, o_p + enc, out["p_top"] - enc)
        d.diff_column(x, out["keeper_bottom"] + enc, KEEPER_TOP - enc)
    p_span = out["p_span"]
    k_span = contact_span(d, out["keeper_bottom"] + enc, KEEPER_TOP - enc)
    d.rail_strap(X_O1, 0, n_span[1], "VSS")
    d.rail_strap(X_O1, p_span[0], top, "VDD")

    # join the drains into Y_N and Y
    y_n = TRACK[PIN_TRACK["Y_N"]]
    y = TRACK[PIN_TRACK["Y"]]
    d.metal1(X_O0 - HALF, n_span[0], X_O0 + HALF, p_span[1])
    d.place_pin("Y_N", column["Y_N"], PIN_TRACK["Y_N"], (y_n - HALF, n_span[0], y_n + HALF, p_span[1]))
    d.metal1(X_O2 - HALF, n_span[0], X_O2 + HALF, p_span[1])
    # Y's track lies 60 nm left of its drain column, so the pin keeps to the PMOS half, clear
    # of the join of the X_N gate.
    d.place_pin("Y", column["Y"], PIN_TRACK["Y"], (y - HALF, out["xn_line"] + HALF + END + SPACE, y + HALF, p_span[1]))

    # draw the output gates in halves around the X and X_N lines
    x_line, xn_line = out["x_line"], out["xn_line"]
    low_pad, high_pad = out["low_pad"], out["high_pad"]
    gate_top = KEEPER_TOP + t.GATE_ENDCAP
    d.gate(X_GX, n0 - t.GATE_ENDCAP, x_line + GATE_HALF)
    d.gate(X_GX, high_pad - PAD, gate_top)
    d.gate(X_GXN, n0 - t.GATE_ENDCAP, low_pad + PAD)
    d.gate(X_GXN, xn_line - GATE_HALF, gate_top)
    for x, y_pad, column in ((X_GX + JOIN_SHIFT, x_line, X_GX), (X_GX + JOIN_SHIFT, high_pad, X_GX),
                             (X_GXN - JOIN_SHIFT, low_pad, X_GXN), (X_GXN - JOIN_SHIFT, xn_line, X_GXN)):
        d.poly_pad(x, y_pad, column=column)
    d.metal1(X_GX + JOIN_SHIFT - HALF, x_line - HALF - END, X_GX + JOIN_SHIFT + HALF, high_pad + HALF + END)
    d.metal1(X_GXN - JOIN_SHIFT - HALF, low_pad - HALF - END, X_GXN - JOIN_SHIFT + HALF, xn_line + HALF + END)

    # carry X in poly from its pad under Y_N and the gap in X_N's gate to the right riser
    d.poly_pad(X_X_PAD, X_LINE)
    d.metal1(X_X_PAD - HALF, X_LINE - HALF - END, X_X_PAD + HALF, X_LINE + HALF + END)
    d.poly(X_X_PAD - GATE_HALF, x_line - GATE_HALF, X_X_PAD + GATE_HALF, X_LINE)
    d.poly(X_X_PAD - GATE_HALF, x_line - GATE_HALF, X_X_RISE, x_line + GATE_HALF)
    d.poly_pad(X_X_RISE, x_line)

    # carry X_N in poly from its drop under Y_N and the gap in X's gate to its gate
    d.poly_pad(X_XN_DROP, xn_line)
    d.poly(X_XN_DROP, xn_line - GATE_HALF, X_GXN, xn_line + GATE_HALF)

    # tie X_N to its keeper drain on the left and X to its keeper drain on the right
    k_low, k_high = (k_span[0] + k_span[1]) // 2 - HALF, (k_span[0] + k_span[1]) // 2 + HALF
    d.metal1(X_XN_DROP - HALF, X_N_LINE - HALF, X_XN_DROP + HALF, k_high)
    d.metal1(X_XN_DROP - HALF, k_low, X_O0 + HALF, k_high)
    d.metal1(X_O0 - HALF, k_span[0], X_O0 + HALF, k_span[1])
    d.metal1(X_X_RISE - HALF, x_line - HALF - END, X_X_RISE + HALF, k_high)
    d.metal1(X_O2 - HALF, k_low, X_X_RISE + HALF, k_high)
    d.metal1(X_O2 - HALF, k_span[0], X_O2 + HALF, k_span[1])
    return d
