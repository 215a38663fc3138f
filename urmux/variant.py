"""Unnamed cells of a circuit family"""

import hashlib
import json
import pathlib
import re
import shutil
import tempfile

from urmux import lef, library, pinaccess
from urmux import template as t
from urmux.cells import COLUMNS, parameters

TEMPLATES = pathlib.Path(__file__).resolve().parents[1] / "cells/templates"
PLACEHOLDER = re.compile(r"\{([A-Za-z_][\w.]*)\}")
DIGEST_LENGTH = 8
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TIE_CLASSES = {"HI": "CORE TIEHIGH", "LO": "CORE TIELOW"}
SETTING = re.compile(r"([A-Za-z_]\w*(?:\.[A-Za-z_]\w*)?)=(.*)")


class VariantError(ValueError):
    """A family, a parameter set or a template from which no variant can be written."""


class Variant:
    """One drawn variant: its family, its parameters with every default and pin column filled in,
    its name and its layout."""

    def __init__(self, family, given):
        if family not in library.MODULES:
            raise VariantError(f"no family named {family!r} (the families are {', '.join(sorted(library.MODULES))})")
        self.family = family
        self.module = library.MODULES[family]
        try:
            self.params = parameters(family, given, self.module.DEFAULTS)
            self.drawing = library.draw(f"urmux_{family}", {f"urmux_{family}": (family, given)})
        except t.TemplateError as error:
            raise VariantError(str(error)) from None

        # record the column that each pin took
        if COLUMNS in self.params:
            pins = self.drawing.pins
            self.params[COLUMNS] = {pin: t.m2_track((pins[pin][0] + pins[pin][2]) // 2)
                                    for pin in self.params[COLUMNS] if pin in pins}
        self.name = name_of(family, self.params)
        self.drawing.cell.name = self.name
        self.drawing.name = self.name

    def schematic(self):
        return schematic(self.family, self.name, self.params)

    def lef_class(self):
        if self.family == "tie":
            return TIE_CLASSES[self.params["output"]]
        return CLASSES.get(self.family, "CORE")


def name_of(family, params):
    """The variant's name: its family and a short hash of its parameters."""
    text = json.dumps({"family": family, "parameters": params}, sort_keys=True)
    return f"urmux_{family}_{hashlib.sha256(text.encode()).hexdigest()[:DIGEST_LENGTH]}"


def values(defaults, params, prefix=""):
    """Yield every parameter as (KEY, text), lengths in um, nested keys joined by a dot."""
    for key, default in defaults.items():
        if key == COLUMNS:
            continue
        value = params[key]
        if isinstance(default, dict):
            yield from values(default, value, f"{prefix}{key}.")
        elif isinstance(default, float):
            yield f"{prefix}{key}", format(t.um(value), "g")
        else:
            yield f"{prefix}{key}", str(value)


def schematic(family, name, params, templates=TEMPLATES):
    """Fill the family's template with the name and the parameters."""
    path = pathlib.Path(templates) / f"{family}.cdl"
    if not path.exists():
        raise VariantError(f"no schematic template at {path}")
    module = library.MODULES[family]
    table = dict(values(module.DEFAULTS, params), name=name)
    if hasattr(module, "schematic_values"):
        table.update(module.schematic_values(params))

    def fill(match):
        if match.group(1) not in table:
            raise VariantError(f"{path} names {{{match.group(1)}}}, which is no parameter of the {family} family")
        return table[match.group(1)]

    return PLACEHOLDER.sub(fill, path.read_text())


def settings(pairs):
    """Turn KEY=VALUE pairs into a parameter table; a dotted key sets a nested parameter."""
    given = {}
    for pair in pairs:
        match = SETTING.fullmatch(pair)
        if not match:
            raise VariantError(f"--set {pair!r} is not KEY=VALUE")
        key, text = match.groups()
        if re.fullmatch(r"[+-]?[0-9]+", text):
            value = int(text)
        elif re.fullmatch(r"[+-]?([0-9]+\.[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?", text):
            value = float(text)
        else:
            value = text
        outer, _, inner = key.partition(".")
        table = given.setdefault(outer, {}) if inner else given
        if inner and not isinstance(table, dict):
            raise VariantError(f"--set {pair!r}: {outer} is given as a value and as a table")
        leaf = inner or outer
        if leaf in table:
            raise VariantError(f"--set {pair!r}: {key} is given twice")
        table[leaf] = value
    return given


def check_access(variant, gds, cdl):
    """Refuse a variant with a signal pin that no Via1 on its Metal2 track can reach."""
    pads = pinaccess.via_pads(pinaccess.default_tech())
    _, _, result = pinaccess.cell_access(gds, cdl, pads)
    for pin, by_orient in result.items():
        for orient, points in by_orient.items():
            if not points:
                columns = ", ".join(f"{key} = {value}" for key, value in variant.params.get(COLUMNS, {}).items())
                raise VariantError(f"{variant.name}: pin {pin} has no Via1 access point on its Metal2 track in "
                                   f"{orient} with M1.b (0.18 um) to the cell's other Metal1 ({COLUMNS} {columns})")


def write(variant, outdir, command):
    """Write the variant's GDS, LEF and schematic into outdir, or nothing if any of them fails."""
    outdir = pathlib.Path(outdir)
    with tempfile.TemporaryDirectory(prefix="urmux-cell-") as work:
        work = pathlib.Path(work)
        gds, cdl, lef_path = (work / f"{variant.name}.{suffix}" for suffix in ("gds", "cdl", "lef"))
        cdl.write_text(variant.schematic())
        variant.drawing.write(gds)
        try:
            abstract = lef.Abstract(gds, cdl)
            if variant.drawing.pins.keys() - lef.SUPPLIES.keys():
                check_access(variant, gds, cdl)
        except (lef.LefError, t.TemplateError, pinaccess.PinAccessError) as error:
            raise VariantError(str(error)) from None
        lef_path.write_text(lef.library([abstract], command, {variant.name: variant.lef_class()}))
        outdir.mkdir(parents=True, exist_ok=True)
        written = []
        for path in (gds, lef_path, cdl):
            shutil.copyfile(path, outdir / path.name)
            written.append(outdir / path.name)
    return written
