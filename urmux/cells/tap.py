"""Tap and endcap family"""

from urmux import template as t
from urmux.cells import parameters
from urmux.draw import CellDrawing

DEFAULTS = {"sites": 2, "footprint": "tap"}
TIE_SIDE_KEEPOUT = 240
NTIE_BOTTOM = 3530
NTIE_TOP = 4510
PTIE_BOTTOM = 190
PTIE_TOP = 1170
PSD_OVER_TIE = 30


def draw(name, params):
    p = parameters("tap", params, DEFAULTS)
    d = CellDrawing(name, p["sites"])
    # The upper half carries no pSD, so the NWell tie is N+ there.
    d.frame(psd=False)
    x0, x1 = TIE_SIDE_KEEPOUT, d.width - TIE_SIDE_KEEPOUT
    if x1 - x0 < t.CONT_SIZE + 2 * t.ACTIV_ENCLOSES_CONT:
        raise t.TemplateError(f"{name}: {p['sites']} sites leave no room for a tie")
    x = d.width // 2
    inner = t.ACTIV_ENCLOSES_CONT

    # tie the NWell to VDD
    d.rect("activ", x0, NTIE_BOTTOM, x1, NTIE_TOP)
    d.diff_contacts(x, NTIE_BOTTOM + inner, NTIE_TOP - inner, to_rail="VDD")

    # tie the substrate to VSS
    d.rect("activ", x0, PTIE_BOTTOM, x1, PTIE_TOP)
    d.rect("psd", x0 - PSD_OVER_TIE, PTIE_BOTTOM - PSD_OVER_TIE, x1 + PSD_OVER_TIE, PTIE_TOP + PSD_OVER_TIE)
    d.diff_contacts(x, PTIE_BOTTOM + inner, PTIE_TOP - inner, to_rail="VSS")
    return d
