"""Inverter family"""

from urmux import template as t
from urmux.cells import parameters
from urmux.draw import CellDrawing

DEFAULTS = {"wn": 0.80, "wp": 1.20, "fingers": 1, "footprint": "inv"}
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
    if p["fingers"] != 1:
        raise t.TemplateError(f"{name}: the inverter is drawn with one finger only so far")
    d = CellDrawing(name, SITES)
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
    d.pin("Y", y_x0, nb, y_x1, pt)

    # bring A out over the gate contact
    a0 = max(n_source_top, nt) + CORNER_CLEAR
    a1 = min(p_source_bottom, pb) - CORNER_CLEAR
    d.pin("A", GATE_X - t.CONT_SIZE // 2, a0, GATE_X + t.CONT_SIZE // 2, a1)
    return d
