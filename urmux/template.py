"""Urmux row template"""

import functools
import importlib.util
import pathlib

import yaml

# Every length is in nanometres, the database unit of the drawn GDS.
DBU_UM = 0.001
GRID = 5

# site and rows
SITE_NAME = "urmux_site"
SITE_WIDTH = 480
CELL_HEIGHT = 4620
RAIL_WIDTH = 440

# routing tracks
M1_PITCH = 420
M1_OFFSET = 210
M2_PITCH = 480
M2_OFFSET = 240

# wells and implants
NWELL_BOTTOM = 2100
NWELL_OVER_TOP = 310
PSD_BOTTOM = 2280

# device regions
NMOS_BOTTOM = 300
NMOS_TOP = 1790
PMOS_BOTTOM = 2580
PMOS_TOP = 4320
NACTIV_SIDE_KEEPOUT = 120
PACTIV_SIDE_KEEPOUT = 310
POLY_KEEPOUT = 90

# Metal1 keep-out from the side edges and from the rails
M1_EDGE_KEEPOUT = 90
M1_SPACE = 180
SIGNAL_M1_BOTTOM = RAIL_WIDTH // 2 + M1_SPACE
SIGNAL_M1_TOP = CELL_HEIGHT - RAIL_WIDTH // 2 - M1_SPACE

# pins
PIN_MIN_WIDTH = 160
PIN_MIN_TRACKS = 2

# kit rules that the generator places by
GATE_LENGTH = 130
GATE_ENDCAP = 180
CONT_SIZE = 160
CONT_SPACE = 180
ACTIV_ENCLOSES_CONT = 70
POLY_ENCLOSES_CONT = 70
M1_ENDCAP_ON_CONT = 50
CONT_TO_GATE = 110
POLY_CONT_TO_ACTIV = 140
CONTACTED_PITCH = GATE_LENGTH + CONT_SIZE + 2 * CONT_TO_GATE
M1_MIN_WIDTH = 160
# half the long side of the kit's Via1 Metal1 pads
VIA1_PAD_HALF = 145

# tap placement in blocks
TAP_CELL = "urmux_tap"
TAP_DISTANCE_UM = 15
TAPCELL_COMMAND = (
    f"tapcell -distance {TAP_DISTANCE_UM} -tapcell_master {TAP_CELL} -endcap_master {TAP_CELL}"
)

# kit layer names
LAYER_NAMES = {
    "activ": "Activdrawing",
    "gatpoly": "GatPolydrawing",
    "cont": "Contdrawing",
    "metal1": "Metal1drawing",
    "metal1_pin": "Metal1pin",
    "metal1_text": "Metal1text",
    "nwell": "NWelldrawing",
    "psd": "pSDdrawing",
    "boundary": "prBoundarydrawing",
}


class TemplateError(ValueError):
    """A shape or a number that breaks the row template."""


def um(nm):
    return nm * DBU_UM


def nm(value_um):
    value = round(value_um / DBU_UM)
    if abs(value * DBU_UM - value_um) > 1e-9:
        raise TemplateError(f"{value_um} um is not on the 1 nm database grid")
    return value


def layer_map():
    """Return the kit layer numbers from ihp-gdsfactory's layer table."""
    return dict(read_layer_map())


@functools.cache
def read_layer_map():
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise TemplateError("ihp-gdsfactory is not installed")
    path = pathlib.Path(list(spec.submodule_search_locations)[0]) / "layers.yaml"
    views = yaml.safe_load(path.read_text())["LayerViews"]
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in views:
            raise TemplateError(f"layer {name} missing from {path}")
        layer, datatype = views[name]["layer"]
        layers[key] = (int(layer), int(datatype))
    return layers


def sites_of(width):
    """Return the width in whole sites, refusing any other width."""
    if not isinstance(width, int) or width <= 0 or width % SITE_WIDTH:
        raise TemplateError(f"cell width {width} nm is not a whole number of {SITE_WIDTH} nm sites")
    return width // SITE_WIDTH


def m2_track(x):
    """Return the index of the Metal2 track at x, refusing an x off the grid."""
    if (x - M2_OFFSET) % M2_PITCH:
        raise TemplateError(f"x = {x} nm is not on a Metal2 track")
    return (x - M2_OFFSET) // M2_PITCH


def m1_tracks_within(y0, y1):
    """Return the Metal1 track centres that lie inside [y0, y1]."""
    first = -(-(y0 - M1_OFFSET) // M1_PITCH)
    last = (y1 - M1_OFFSET) // M1_PITCH
    return [M1_OFFSET + k * M1_PITCH for k in range(first, last + 1)]


def check_pin(name, box, width):
    """Refuse a signal pin rectangle (x0, y0, x1, y1) that breaks the template."""
    x0, y0, x1, y1 = box
    if x1 - x0 < PIN_MIN_WIDTH:
        raise TemplateError(f"pin {name} is {x1 - x0} nm wide, under {PIN_MIN_WIDTH} nm")
    if (x0 + x1) % 2:
        raise TemplateError(f"pin {name} has no centre on the database grid")
    m2_track((x0 + x1) // 2)
    if x0 < M1_EDGE_KEEPOUT or x1 > width - M1_EDGE_KEEPOUT:
        raise TemplateError(f"pin {name} lies inside the {M1_EDGE_KEEPOUT} nm edge keep-out")
    tracks = m1_tracks_within(y0, y1)
    if len(tracks) < PIN_MIN_TRACKS:
        raise TemplateError(f"pin {name} spans {len(tracks)} Metal1 tracks, under {PIN_MIN_TRACKS}")


def check_metal1(box, width):
    """Refuse a non-rail Metal1 rectangle inside the edge keep-out."""
    x0, _, x1, _ = box
    if x0 < M1_EDGE_KEEPOUT or x1 > width - M1_EDGE_KEEPOUT:
        raise TemplateError(f"Metal1 {box} lies inside the {M1_EDGE_KEEPOUT} nm edge keep-out")


def rail_boxes(width):
    """Return the VSS and VDD rail rectangles of a cell."""
    half = RAIL_WIDTH // 2
    return {
        "VSS": (0, -half, width, half),
        "VDD": (0, CELL_HEIGHT - half, width, CELL_HEIGHT + half),
    }
