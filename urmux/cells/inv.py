"""Inverter family"""

from urmux import template as t
from urmux.cells import (CONTACT_RULE, NMOS_ROOM, NMOS_ROOM_RULE, PMOS_ROOM, PMOS_ROOM_RULE, between_taps, bounded,
                         parameters, pin_columns)
from urmux.draw import CellDrawing

DEFAULTS = {"wn": 0.80, "wp": 1.20, "fingers": 1, "footprint": "inv", "pin_column": {"A": None, "Y": None}}
SITES = 3
GATE_X = 720
SOURCE_X = GATE_X - t.CONTACTED_PITCH // 2
DRAIN_X = GATE_X + t.CONTACTED_PITCH // 2
ACTIV_X0 = SOURCE_X - t.CONT_SIZE // 2 - t.ACTIV_ENCLOSES_CONT
ACTIV_X1 = DRAIN_X + t.CONT_SIZE // 2 + t.ACTIV_ENCLOSES_CONT
GATE_CONTACT_Y = 2100
# a drain contact stays this far in so that its Metal1 clears the rail
DRAIN_M1_LOW = t.SIGNAL_M1_BOTTOM + t.M1_ENDCAP_ON_CONT
DRAIN_M1_HIGH = t.SIGNAL_M1_TOP - t.M1_ENDCAP_ON_CONT
# Metal1 corners that face each other across 95 nm in x need this much in y
CORNER_CLEAR = 170
# With more than one finger, A comes in on the first Metal2 track, left of the devices, and the
# first drain column sits on the third track, where Y is pinned.
A_TRACK = t.M2_OFFSET
FIRST_DRAIN_X = t.M2_OFFSET + 2 * t.M2_PITCH
GATE_BAR_Y = GATE_CONTACT_Y
# The input pin spans the four Metal1 tracks around the gate bar, as A of urmux_inv_1 does. A
# full-height pin coupled 0.63 fF to the inner node of the buffer, which counts twice in A's
# capacitance.
INPUT_PIN_LOW, INPUT_PIN_HIGH = 1235, 3015
# the drain contacts start 0.05 um above the Metal1 keep-out of the rail
LEAST_WIDTH = DRAIN_M1_LOW + t.M1_ENDCAP_ON_CONT + t.CONT_SIZE + t.ACTIV_ENCLOSES_CONT - t.NMOS_BOTTOM
LIMITS = {"wn": (LEAST_WIDTH, NMOS_ROOM, CONTACT_RULE, NMOS_ROOM_RULE),
          "wp": (LEAST_WIDTH, PMOS_ROOM, CONTACT_RULE, PMOS_ROOM_RULE)}


def single_gate_pair(d, wn, wp):
    """Draw an NMOS and a PMOS under one gate column and return their extents."""
    n0, n1 = t.NMOS_BOTTOM, t.NMOS_BOTTOM + wn
    p0, p1 = t.PMOS_TOP - wp, t.PMOS_TOP
    d.activ("n", ACTIV_X0, n0, ACTIV_X1, n1)
    d.activ("p", ACTIV_X0, p0, ACTIV_X1, p1)
    d.gate(GATE_X, n0 - t.GATE_ENDCAP, p1 + t.GATE_ENDCAP)
    d.poly_contact(GATE_X, GATE_CONTACT_Y)
    inner = t.ACTIV_ENCLOSES_CONT
    return (n0 + inner, n1 - inner), (p0 + inner, p1 - inner)


def draw(name, params):
    p = parameters("inv", params, DEFAULTS)
    bounded(name, p, LIMITS)
    if p["fingers"] > 1:
        return draw_fingers(name, p)
    d = CellDrawing(name, SITES)
    column = pin_columns(name, p["pin_column"], {"A": 1, "Y": 2}, SITES)
    d.frame()
    (n0, n1), (p0, p1) = single_gate_pair(d, p["wn"], p["wp"])

    # tie the sources to the rails
    _, n_source_top = d.diff_contacts(SOURCE_X, n0, n1, to_rail="VSS")
    p_source_bottom, _ = d.diff_contacts(SOURCE_X, p0, p1, to_rail="VDD")

    # join the drains into Y
    nb, nt = d.diff_contacts(DRAIN_X, max(n0, DRAIN_M1_LOW + t.M1_ENDCAP_ON_CONT), n1)
    pb, pt = d.diff_contacts(DRAIN_X, p0, min(p1, DRAIN_M1_HIGH - t.M1_ENDCAP_ON_CONT))
    y_x0, y_x1 = 1120, 1280
    d.metal1(DRAIN_X - t.CONT_SIZE // 2, nb, y_x1, nt)
    d.metal1(DRAIN_X - t.CONT_SIZE // 2, pb, y_x1, pt)
    d.place_pin("Y", column["Y"], 2, (y_x0, nb, y_x1, pt))

    # bring A out over the gate contact
    a0 = max(n_source_top, nt) + CORNER_CLEAR
    a1 = min(p_source_bottom, pb) - CORNER_CLEAR
    d.place_pin("A", column["A"], 1, (GATE_X - t.CONT_SIZE // 2, a0, GATE_X + t.CONT_SIZE // 2, a1))
    return d


def sites_for(last_column):
    """Return the sites that hold diffusion up to a contact column at last_column."""
    right = last_column + t.CONT_SIZE // 2 + t.ACTIV_ENCLOSES_CONT + t.PACTIV_SIDE_KEEPOUT
    return -(-right // t.SITE_WIDTH)


def finger_strip(d, columns, wn, wp):
    """Draw one diffusion strip of alternating source and drain columns with a gate between each."""
    n0, n1 = t.NMOS_BOTTOM, t.NMOS_BOTTOM + wn
    p0, p1 = t.PMOS_TOP - wp, t.PMOS_TOP
    x0 = columns[0] - t.CONT_SIZE // 2 - t.ACTIV_ENCLOSES_CONT
    x1 = columns[-1] + t.CONT_SIZE // 2 + t.ACTIV_ENCLOSES_CONT
    d.activ("n", x0, n0, x1, n1)
    d.activ("p", x0, p0, x1, p1)
    gates = [(a + b) // 2 for a, b in zip(columns, columns[1:])]
    for x in gates:
        d.gate(x, n0 - t.GATE_ENDCAP, p1 + t.GATE_ENDCAP)
    return gates


def tie_sources(d, columns, wn, wp):
    """Strap source columns to the rails."""
    inner = t.ACTIV_ENCLOSES_CONT
    for x in columns:
        _, top = d.diff_column(x, t.NMOS_BOTTOM + inner, t.NMOS_BOTTOM + wn - inner)
        d.rail_strap(x, 0, top, "VSS")
        bottom, _ = d.diff_column(x, t.PMOS_TOP - wp + inner, t.PMOS_TOP - inner)
        d.rail_strap(x, bottom, t.CELL_HEIGHT, "VDD")


def drain_column(d, x, wn, wp):
    """Place the contacts of a drain column and return its Metal1 extent from NMOS to PMOS."""
    inner = t.ACTIV_ENCLOSES_CONT
    bottom, _ = d.diff_column(x, max(t.NMOS_BOTTOM + inner, DRAIN_M1_LOW + t.M1_ENDCAP_ON_CONT),
                              t.NMOS_BOTTOM + wn - inner)
    _, top = d.diff_column(x, t.PMOS_TOP - wp + inner, min(t.PMOS_TOP - inner, DRAIN_M1_HIGH - t.M1_ENDCAP_ON_CONT))
    return bottom, top


def gate_bar(d, gates, y):
    """Join gate columns with a poly bar between the diffusions."""
    half = t.GATE_LENGTH // 2
    d.poly(gates[0] - half, y - half, gates[-1] - half + t.GATE_LENGTH, y - half + t.GATE_LENGTH)


def input_pin(d, name, x, bar_right, y, column=None):
    """Bring a pin out on a Metal1 column, joined by poly to a gate bar, or led from that column
    to another."""
    half = t.GATE_LENGTH // 2
    d.poly_pad(x, y)
    d.poly(x, y - half, bar_right, y - half + t.GATE_LENGTH)
    default = t.m2_track(x)
    d.place_pin(name, default if column is None else column, default,
              (x - t.CONT_SIZE // 2, INPUT_PIN_LOW, x + t.CONT_SIZE // 2, INPUT_PIN_HIGH))


def draw_fingers(name, p):
    fingers = p["fingers"]
    columns = [FIRST_DRAIN_X - t.CONTACTED_PITCH + k * t.CONTACTED_PITCH for k in range(fingers + 1)]
    between_taps(name, sites_for(columns[-1]), f"fingers = {fingers}")
    d = CellDrawing(name, sites_for(columns[-1]))
    column = pin_columns(name, p["pin_column"], {"A": 0, "Y": 2}, t.sites_of(d.width))
    d.frame()
    wn, wp = p["wn"], p["wp"]
    gates = finger_strip(d, columns, wn, wp)
    tie_sources(d, columns[0::2], wn, wp)

    # join the drains into Y through the band between the diffusions
    drains = columns[1::2]
    half = t.CONT_SIZE // 2
    extents = [drain_column(d, x, wn, wp) for x in drains]
    for x, (low, high) in zip(drains[1:], extents[1:]):
        d.metal1(x - half, low, x + half, high)
    if len(drains) > 1:
        d.metal1(drains[0] - half, GATE_BAR_Y - half, drains[-1] + half, GATE_BAR_Y + half)
    d.place_pin("Y", column["Y"], 2, (drains[0] - half, extents[0][0], drains[0] + half, extents[0][1]),
              heights=by_track(GATE_BAR_Y))

    # tie the gates together and bring A out on the left
    gate_bar(d, gates, GATE_BAR_Y)
    input_pin(d, "A", A_TRACK, gates[0], GATE_BAR_Y, column["A"])
    return d


def by_track(y):
    """The height y, then every Metal1 track."""
    return [y] + t.m1_tracks_within(t.SIGNAL_M1_BOTTOM, t.SIGNAL_M1_TOP)
