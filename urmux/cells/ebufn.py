"""Tri-state buffer family"""

from urmux import template as t
from urmux.cells import parameters, pin_columns
from urmux.cells.inv import GATE_BAR_Y, input_pin, sites_for
from urmux.draw import END, GATE_HALF, HALF, PAD, SPACE, CellDrawing

DEFAULTS = {"fingers": 2, "footprint": "urmux_ebufn", "wn_in": 0.64, "wp_in": 1.00, "wn": 0.74, "wp": 1.12,
            "pin_column": {"A": None, "TE_B": None, "Z": None}}
FINGERS = 2

# One strip, left to right: A_B | A | V | A_B | . | TE/TE_B | Z | TE/TE_B | . | A_B | V | TE_B | TE.
# The data inverter and the enable inverter share their source columns with the two output
# stacks, and the stacks share Z. The two gate columns beside Z are split, TE over the NMOS and
# TE_B over the PMOS, and each pair is joined by a poly bar with its contact above Z's drain. The
# A_B bar passes between those two bars, so Z leaves its drains to the left, round their contacts,
# onto its pin.
POLY_SPACE = 180
ACTIV_STEP = 70
WING = t.CONT_SIZE // 2 + t.ACTIV_ENCLOSES_CONT
HALF_PITCH = t.CONTACTED_PITCH // 2
SERIES_PITCH = t.GATE_LENGTH + POLY_SPACE

PIN_COLUMN = {"A": 0, "Z": 3, "TE_B": 6}
A_TRACK = t.M2_OFFSET + PIN_COLUMN["A"] * t.M2_PITCH
Z_TRACK = t.M2_OFFSET + PIN_COLUMN["Z"] * t.M2_PITCH
TE_B_TRACK = t.M2_OFFSET + PIN_COLUMN["TE_B"] * t.M2_PITCH
# A_B's column keeps M1.b to the widest Via1 pad on A's track
X_AB = A_TRACK + t.VIA1_PAD_HALF + SPACE + HALF
X_A = X_AB + HALF_PITCH
X_V1 = X_AB + t.CONTACTED_PITCH
X_G1 = X_V1 + HALF_PITCH
X_G2 = X_G1 + SERIES_PITCH
X_Z = X_G2 + HALF_PITCH
X_G3 = X_Z + HALF_PITCH
X_G4 = X_G3 + SERIES_PITCH
X_V2 = X_G4 + HALF_PITCH
X_TB = X_V2 + HALF_PITCH
X_TE = X_V2 + t.CONTACTED_PITCH
# The contacts of the TE and TE_B bars keep M1.b to the widest Via1 pad on Z's track, and the
# A_B contact stands as far from that track as the A gate's poly allows.
X_BAR_PAD = Z_TRACK + t.VIA1_PAD_HALF + SPACE + HALF
X_AB_PAD = X_A + GATE_HALF + POLY_SPACE + PAD
# TE joins its drains round the right end, clear of the widest Via1 pad on TE_B's track
X_TE_RUN = TE_B_TRACK + t.VIA1_PAD_HALF + SPACE + HALF
# the TE, A_B and TE_B gate lines stacked between the output diffusions
BAND_NEED = 2 * (PAD + POLY_SPACE + GATE_HALF)
# keep drain Metal1 clear of the rails
N_CONTACT_LOW = t.SIGNAL_M1_BOTTOM + END
P_CONTACT_HIGH = t.SIGNAL_M1_TOP - END
LEAST_WIDTH = N_CONTACT_LOW - t.NMOS_BOTTOM + t.ACTIV_ENCLOSES_CONT + t.CONT_SIZE


def grid_up(value):
    return -(-value // t.GRID) * t.GRID


def grid_down(value):
    return value // t.GRID * t.GRID


def check(name, p):
    """Refuse a parameter set that the family can't draw, naming the parameter."""
    if p["fingers"] != FINGERS:
        raise t.TemplateError(f"{name}: fingers = {p['fingers']}, but the ebufn family draws its output "
                              f"stack in {FINGERS} fingers only")
    regions = {"wn": t.NMOS_TOP - t.NMOS_BOTTOM, "wp": t.PMOS_TOP - t.PMOS_BOTTOM}
    for key in ("wn_in", "wp_in", "wn", "wp"):
        if p[key] < LEAST_WIDTH:
            raise t.TemplateError(f"{name}: {key} = {t.um(p[key]):.3f} um leaves no room for a drain contact "
                                  f"clear of the rail, which needs {t.um(LEAST_WIDTH):.2f} um")
        limit = regions[key[:2]]
        if p[key] > limit:
            raise t.TemplateError(f"{name}: {key} = {t.um(p[key]):.3f} um leaves its device region of "
                                  f"{t.um(limit):.2f} um")
    for inner, outer in (("wn_in", "wn"), ("wp_in", "wp")):
        if p[inner] > p[outer]:
            raise t.TemplateError(f"{name}: {inner} = {t.um(p[inner]):.3f} um is wider than the output stack's "
                                  f"{outer} = {t.um(p[outer]):.3f} um, and the strip only steps down to the inverters")


def contacts(d, x, n_top, p_bottom):
    """Contact a signal column on both diffusions and return the Metal1 extents (NMOS, PMOS)."""
    enc = t.ACTIV_ENCLOSES_CONT
    n = d.diff_column(x, max(t.NMOS_BOTTOM + enc, N_CONTACT_LOW), n_top - enc)
    p = d.diff_column(x, p_bottom + enc, min(t.PMOS_TOP - enc, P_CONTACT_HIGH))
    return n, p


def draw(name, params):
    p = parameters("ebufn", params, DEFAULTS)
    check(name, p)
    metal_sites = -(-(X_TE_RUN + HALF + t.M1_EDGE_KEEPOUT) // t.SITE_WIDTH)
    d = CellDrawing(name, max(sites_for(X_TE), metal_sites))
    column = pin_columns(name, p["pin_column"], PIN_COLUMN, t.sites_of(d.width))
    d.frame()
    n0, top = t.NMOS_BOTTOM, t.PMOS_TOP
    enc = t.ACTIV_ENCLOSES_CONT
    n_in, p_in = n0 + p["wn_in"], top - p["wp_in"]
    n_out, p_out = n0 + p["wn"], top - p["wp"]

    # draw the stepped strip, narrow under the inverters
    left_step = X_A + GATE_HALF + ACTIV_STEP
    right_step = X_TB - GATE_HALF - ACTIV_STEP
    for kind, inverter, stack in (("n", (n0, n_in), (n0, n_out)), ("p", (p_in, top), (p_out, top))):
        d.activ(kind, X_AB - WING, inverter[0], X_V1 + WING, inverter[1])
        d.activ(kind, left_step, stack[0], right_step, stack[1])
        d.activ(kind, X_V2 - WING, inverter[0], X_TE + WING, inverter[1])

    # tie the shared sources, within the inverters' width
    vss_top, vdd_bottom = 0, t.CELL_HEIGHT
    for x in (X_V1, X_V2):
        _, n_end = d.diff_column(x, n0 + enc, n_in - enc)
        d.rail_strap(x, 0, n_end, "VSS")
        p_end, _ = d.diff_column(x, p_in + enc, top - enc)
        d.rail_strap(x, p_end, top, "VDD")
        vss_top, vdd_bottom = max(vss_top, n_end), min(vdd_bottom, p_end)

    # contact the drains
    ab_n, ab_p = contacts(d, X_AB, n_in, p_in)
    z_n, z_p = contacts(d, X_Z, n_out, p_out)
    te_n, te_p = contacts(d, X_TE, n_in, p_in)

    # stack the TE, A_B and TE_B lines between the diffusions
    y_te = grid_up(max(z_n[1] + SPACE + HALF + END, n_out + t.POLY_CONT_TO_ACTIV + HALF, vss_top + SPACE + HALF))
    pin_high = min(te_p[0], vdd_bottom) - SPACE
    y_tb = grid_down(min(z_p[0] - SPACE - HALF - END, p_out - t.POLY_CONT_TO_ACTIV - HALF, pin_high - HALF - END))
    if y_tb - y_te < BAND_NEED:
        raise t.TemplateError(f"{name}: wn = {t.um(p['wn']):.3f} um and wp = {t.um(p['wp']):.3f} um leave "
                              f"{t.um(y_tb - y_te):.3f} um between the TE and TE_B contacts, and the A_B line "
                              f"between them needs {t.um(BAND_NEED):.2f} um (GatPoly spacing 0.18 um)")
    y_ab = grid_down((y_te + y_tb) // 2)
    pin_low = y_te + HALF + SPACE
    if len(t.m1_tracks_within(pin_low, pin_high)) < t.PIN_MIN_TRACKS:
        raise t.TemplateError(f"{name}: wn = {t.um(p['wn']):.3f} um and wp_in = {t.um(p['wp_in']):.3f} um "
                              "leave pin TE_B no two Metal1 tracks between the TE line and the enable inverter's PMOS")

    # draw the gates, the two beside Z split
    low, high = n0 - t.GATE_ENDCAP, top + t.GATE_ENDCAP
    for x in (X_A, X_G1, X_G4, X_TB):
        d.gate(x, low, high)
    for x in (X_G2, X_G3):
        d.gate(x, low, y_te + GATE_HALF)
        d.gate(x, y_tb - GATE_HALF, high)

    # join the split gates into TE and TE_B
    # Each bar is as tall as its contact pad, so that the pad leaves no GatPoly notch (Gat.b)
    # beside the gate column.
    for y in (y_te, y_tb):
        d.poly(X_G2 - GATE_HALF, y - PAD, X_G3 + GATE_HALF, y + PAD)
        d.contact(X_BAR_PAD, y)
        d.metal1(X_BAR_PAD - HALF, y - HALF - END, X_BAR_PAD + HALF, y + HALF + END)

    # join A_B from its drains to the outer gates
    d.metal1(X_AB - HALF, ab_n[0], X_AB + HALF, ab_p[1])
    d.poly(X_G1 - GATE_HALF, y_ab - GATE_HALF, X_G4 + GATE_HALF, y_ab + GATE_HALF)
    d.poly_pad(X_AB_PAD, y_ab, column=X_G1)
    d.metal1(X_AB_PAD - HALF, y_ab - HALF - END, X_AB_PAD + HALF, y_ab + HALF + END)
    d.metal1(X_AB - HALF, y_ab - HALF, X_AB_PAD + HALF, y_ab + HALF)

    # join TE round the right end and run it to its bar
    d.metal1(X_TE - HALF, te_n[0], X_TE_RUN + HALF, te_n[1])
    d.metal1(X_TE - HALF, te_p[0], X_TE_RUN + HALF, te_p[1])
    d.metal1(X_TE_RUN - HALF, te_n[0], X_TE_RUN + HALF, te_p[1])
    d.metal1(X_BAR_PAD - HALF, y_te - HALF, X_TE_RUN + HALF, y_te + HALF)

    # bring TE_B out over the enable gate and run it to its bar
    d.poly_pad(TE_B_TRACK, y_tb, column=X_TB)
    d.metal1(X_BAR_PAD - HALF, y_tb - HALF, TE_B_TRACK + HALF, y_tb + HALF)
    d.place_pin("TE_B", column["TE_B"], PIN_COLUMN["TE_B"], (TE_B_TRACK - HALF, pin_low, TE_B_TRACK + HALF, pin_high))

    # join Z round the bar contacts onto its track
    d.metal1(X_Z - HALF, z_n[0], X_Z + HALF, z_n[1])
    d.metal1(X_Z - HALF, z_p[0], X_Z + HALF, z_p[1])
    d.metal1(Z_TRACK - HALF, z_n[1] - t.M1_MIN_WIDTH, X_Z + HALF, z_n[1])
    d.metal1(Z_TRACK - HALF, z_p[0], X_Z + HALF, z_p[0] + t.M1_MIN_WIDTH)
    d.place_pin("Z", column["Z"], PIN_COLUMN["Z"], (Z_TRACK - HALF, z_n[1] - t.M1_MIN_WIDTH, Z_TRACK + HALF, z_p[0] + t.M1_MIN_WIDTH))

    # bring A out on the left
    input_pin(d, "A", A_TRACK, X_A, GATE_BAR_Y, column["A"])
    return d
