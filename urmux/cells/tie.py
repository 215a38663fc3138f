"""Tie-high and tie-low family"""

from urmux import template as t
from urmux.cells import COLUMNS, bounded, parameters, pin_columns
from urmux.cells.inv import (CORNER_CLEAR, DRAIN_M1_HIGH, DRAIN_M1_LOW, DRAIN_X, GATE_CONTACT_Y,
                             GATE_X, LIMITS, SITES, SOURCE_X, single_gate_pair)
from urmux.draw import CellDrawing

DEFAULTS = {"output": "HI", "wn": 0.50, "wp": 1.00, "footprint": "tie", "pin_column": {"HI": None, "LO": None}}
OUTPUT_COLUMN = 2


def schematic_values(p):
    """The drains of the template: the output is the PMOS drain of a tie-high cell and the NMOS
    drain of a tie-low one, and the other drain is the held gate."""
    high = p["output"] == "HI"
    return {"nmos_drain": "hold" if high else "LO", "pmos_drain": "HI" if high else "hold"}


def draw(name, params):
    p = parameters("tie", params, DEFAULTS)
    if p["output"] not in ("HI", "LO"):
        raise t.TemplateError(f"{name}: output must be HI or LO, not {p['output']!r}")
    bounded(name, p, LIMITS)
    other = "LO" if p["output"] == "HI" else "HI"
    if p[COLUMNS][other] is not None:
        raise t.TemplateError(f"{name}: {COLUMNS}.{other} names no pin of a tie cell whose output is {p['output']}")
    column = pin_columns(name, {p["output"]: p[COLUMNS][p["output"]]}, {p["output"]: OUTPUT_COLUMN}, SITES)
    d = CellDrawing(name, SITES)
    d.frame()
    (n0, n1), (p0, p1) = single_gate_pair(d, p["wn"], p["wp"])
    half = t.CONT_SIZE // 2
    gate_m1 = (GATE_CONTACT_Y - half - t.M1_ENDCAP_ON_CONT, GATE_CONTACT_Y + half + t.M1_ENDCAP_ON_CONT)

    # tie the sources to the rails
    d.diff_contacts(SOURCE_X, n0, n1, to_rail="VSS")
    d.diff_contacts(SOURCE_X, p0, p1, to_rail="VDD")
    nb, nt = d.diff_contacts(DRAIN_X, max(n0, DRAIN_M1_LOW + t.M1_ENDCAP_ON_CONT), n1)
    pb, pt = d.diff_contacts(DRAIN_X, p0, min(p1, DRAIN_M1_HIGH - t.M1_ENDCAP_ON_CONT))
    out_x0, out_x1 = 1120, 1280

    if p["output"] == "HI":
        # hold the gate low through the diode-connected NMOS
        d.metal1(DRAIN_X - half, nb, DRAIN_X + half, gate_m1[1])
        d.metal1(GATE_X - half, gate_m1[0], DRAIN_X + half, gate_m1[1])
        d.metal1(DRAIN_X - half, pb, out_x1, pt)
        d.place_pin("HI", column["HI"], OUTPUT_COLUMN, (out_x0, gate_m1[1] + CORNER_CLEAR, out_x1, pt))
    else:
        # hold the gate high through the diode-connected PMOS
        d.metal1(DRAIN_X - half, gate_m1[0], DRAIN_X + half, pt)
        d.metal1(GATE_X - half, gate_m1[0], DRAIN_X + half, gate_m1[1])
        d.metal1(DRAIN_X - half, nb, out_x1, nt)
        d.place_pin("LO", column["LO"], OUTPUT_COLUMN, (out_x0, nb, out_x1, gate_m1[0] - CORNER_CLEAR))
    return d
