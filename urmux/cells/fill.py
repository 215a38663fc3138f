"""Fill family"""

from urmux.cells import MOST_SITES, TAP_RULE, bounded, parameters
from urmux.draw import CellDrawing

DEFAULTS = {"sites": 1, "footprint": "fill"}
LIMITS = {"sites": (1, MOST_SITES, None, TAP_RULE)}


def draw(name, params):
    p = parameters("fill", params, DEFAULTS)
    bounded(name, p, LIMITS)
    d = CellDrawing(name, p["sites"])

    # continue the rails, NWell and pSD
    d.frame()
    return d
