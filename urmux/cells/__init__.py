"""Circuit families of the library"""

from urmux import template as t

COLUMNS = "pin_column"


def columns(family, given, pins):
    """Merge given pin columns over the family's pins, refusing unknown pins or garbled columns."""
    if not isinstance(given, dict):
        raise t.TemplateError(f"{family}: {COLUMNS} must be a table of pins, not {given!r}")
    unknown = sorted(set(given) - set(pins))
    if unknown:
        raise t.TemplateError(f"{family}: {COLUMNS} names no pin {', '.join(unknown)} of the family "
                              f"(its pins are {', '.join(pins)})")
    merged = {}
    for pin, default in pins.items():
        value = given.get(pin, default)
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
            raise t.TemplateError(f"{family}: {COLUMNS}.{pin} must be a site index from 0, not {value!r}")
        merged[pin] = value
    return merged


def parameters(family, given, defaults):
    """Merge given parameters over a family's defaults, refusing unknown or garbled ones."""
    if not isinstance(given, dict):
        raise t.TemplateError(f"{family}: parameters must be a table, not {given!r}")
    unknown = sorted(set(given) - set(defaults))
    if unknown:
        raise t.TemplateError(f"{family}: unknown parameter {', '.join(unknown)}")
    merged = {}
    for key, default in defaults.items():
        value = given.get(key, default)
        if key == COLUMNS:
            merged[key] = columns(family, value, default)
            continue
        if isinstance(default, dict):
            merged[key] = parameters(f"{family}.{key}", value, default)
            continue
        if isinstance(default, float):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise t.TemplateError(f"{family}: {key} must be a positive length in um, not {value!r}")
            value = t.nm(float(value))
            if value % t.GRID:
                raise t.TemplateError(f"{family}: {key} = {value} nm is off the {t.GRID} nm grid")
        elif isinstance(default, int):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise t.TemplateError(f"{family}: {key} must be a positive whole number, not {value!r}")
        elif isinstance(default, str):
            if not isinstance(value, str) or not value.isidentifier():
                raise t.TemplateError(f"{family}: {key} must be a name, not {value!r}")
        merged[key] = value
    return merged


def pin_columns(name, given, defaults, sites):
    """Resolve the site index of every signal pin, the family's own where none is given, and
    refuse a column outside the cell or one that another pin takes."""
    resolved = {pin: default if given.get(pin) is None else given[pin] for pin, default in defaults.items()}
    taken = {}
    # a clash names the pin that was given a column
    for pin, column in sorted(resolved.items(), key=lambda item: given.get(item[0]) is not None):
        if column >= sites:
            raise t.TemplateError(f"{name}: {COLUMNS}.{pin} = {column} lies outside the cell, whose {sites} sites "
                                  f"are the columns 0 to {sites - 1}")
        if column in taken:
            raise t.TemplateError(f"{name}: {COLUMNS}.{pin} = {column} is the column of pin {taken[column]}, and "
                                  "two pins can't share a Metal2 track")
        taken[column] = pin
    return resolved



# kit rules every family keeps
LEAST_LENGTH = 130
LEAST_LENGTH_RULE = "the kit's least gate length (Gat.a1, Gat.a2)"
LEAST_WIDTH = 150
LEAST_WIDTH_RULE = "the kit's least Activ width (Act.a)"
NMOS_ROOM = t.NMOS_TOP - t.NMOS_BOTTOM
NMOS_ROOM_RULE = "the NMOS region ends 0.31 um below the NWell (NW.d)"
PMOS_ROOM = t.PMOS_TOP - t.PMOS_BOTTOM
PMOS_ROOM_RULE = "the PMOS region ends where its gates are 0.30 um inside pSD (pSD.i)"
CONTACT_RULE = ("a drain contact and its Activ enclosure need this much diffusion beside the Metal1 keep-out "
                "of the rail (Cnt.c, M1.b)")
COUNTS = ("fingers", "sites", "restorer.nmos_fingers")
# A row places taps 30 um apart (tapcell -distance 15), so a cell must fit between two of them.
MOST_SITES = (2 * t.TAP_DISTANCE_UM * 1000 - 2 * t.SITE_WIDTH) // t.SITE_WIDTH
TAP_RULE = (f"a row has room for {MOST_SITES} sites between two taps, which {t.TAP_CELL} places 30 um apart "
            f"(tapcell -distance {t.TAP_DISTANCE_UM}, for LU.a and LU.b)")


def value_of(p, key):
    for part in key.split("."):
        p = p[part]
    return p


def shown(value, length):
    return f"{t.um(value):.3f} um" if length else str(value)


def bounded(name, p, limits):
    """Refuse a parameter outside its range, naming it and the rule that sets the bound. Each
    limit is (least, most, rule of the least, rule of the most), lengths in nm, and a bound given
    as the key of another parameter takes that parameter's value."""
    for key, (least, most, least_rule, most_rule) in limits.items():
        value = value_of(p, key)
        length = key not in COUNTS
        for bound, rule, below in ((least, least_rule, True), (most, most_rule, False)):
            if bound is None:
                continue
            limit = value_of(p, bound) if isinstance(bound, str) else bound
            if (value < limit) if below else (value > limit):
                named = f"{bound} = {shown(limit, length)}" if isinstance(bound, str) else shown(limit, length)
                raise t.TemplateError(f"{name}: {key} = {shown(value, length)} is {'under' if below else 'over'} "
                                      f"{named}: {rule}")


def between_taps(name, sites, cause):
    """Refuse a cell too wide for the room between two taps of a row, naming what widened it."""
    if sites > MOST_SITES:
        raise t.TemplateError(f"{name}: {cause} makes the cell {sites} sites wide, over {MOST_SITES}: {TAP_RULE}")
