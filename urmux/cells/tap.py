"""Tap and endcap family"""

from urmux import template as t
from urmux.cells import MOST_SITES, TAP_RULE, bounded, parameters
from urmux.draw import CellDrawing

DEFAULTS = {"sites": 2, "footprint": "tap"}
TIE_SIDE_KEEPOUT = 240
TIE_HEIGHT = 980
# pSD band along the VDD edge (pSD.a) and its space to the N+ tie (pSD.d1)
PSD_BAND = 310
PSD_TO_NTIE = 30
NTIE_TOP = t.CELL_HEIGHT - PSD_BAND - PSD_TO_NTIE
NTIE_BOTTOM = NTIE_TOP - TIE_HEIGHT
PTIE_BOTTOM = 190
PTIE_TOP = PTIE_BOTTOM + TIE_HEIGHT
PSD_OVER_TIE = 30
LIMITS = {"sites": (2, MOST_SITES, "one site leaves no room for a tie 0.24 um from each side edge", TAP_RULE)}


def draw(name, params):
    p = parameters("tap", params, DEFAULTS)
    bounded(name, p, LIMITS)
    d = CellDrawing(name, p["sites"])
    # The upper half carries pSD only in a band along the VDD edge, so the NWell tie below it is
    # N+ while pSD still runs along the edge as in every row cell and meets no other at a corner.
    d.frame(psd=False)
    x0, x1 = TIE_SIDE_KEEPOUT, d.width - TIE_SIDE_KEEPOUT
    if x1 - x0 < t.CONT_SIZE + 2 * t.ACTIV_ENCLOSES_CONT:
        raise t.TemplateError(f"{name}: {p['sites']} sites leave no room for a tie")
    x = d.width // 2
    inner = t.ACTIV_ENCLOSES_CONT

    # tie the NWell to VDD under the pSD band
    d.rect("psd", 0, t.CELL_HEIGHT - PSD_BAND, d.width, t.CELL_HEIGHT)
    d.rect("activ", x0, NTIE_BOTTOM, x1, NTIE_TOP)
    d.diff_contacts(x, NTIE_BOTTOM + inner, NTIE_TOP - inner, to_rail="VDD")

    # tie the substrate to VSS
    d.rect("activ", x0, PTIE_BOTTOM, x1, PTIE_TOP)
    d.rect("psd", x0 - PSD_OVER_TIE, PTIE_BOTTOM - PSD_OVER_TIE, x1 + PSD_OVER_TIE, PTIE_TOP + PSD_OVER_TIE)
    d.diff_contacts(x, PTIE_BOTTOM + inner, PTIE_TOP - inner, to_rail="VSS")
    return d
