"""Fill family"""

from urmux.cells import parameters
from urmux.draw import CellDrawing

DEFAULTS = {"sites": 1, "footprint": "fill"}


def draw(name, params):
    p = parameters("fill", params, DEFAULTS)
    d = CellDrawing(name, p["sites"])

    # continue the rails, NWell and pSD
    d.frame()
    return d
