"""LEF abstracts from the drawn GDS"""

import argparse
import pathlib
import re
import sys

import klayout.db as db

from urmux import template as t

CLASSES = {"urmux_tap": "CORE WELLTAP", "urmux_tiehi": "CORE TIEHIGH", "urmux_tielo": "CORE TIELOW",
           "urmux_fill_1": "CORE SPACER", "urmux_fill_2": "CORE SPACER", "urmux_fill_4": "CORE SPACER"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    """A layout or schematic from which no true abstract can be written."""


def pin_directions(cdl_path, cell):
    """Read the pin directions of a cell from the PININFO line of its schematic."""
    if not cdl_path.exists():
        raise LefError(f"{cell}: no schematic at {cdl_path}")
    text = cdl_path.read_text()
    match = re.search(r"^\*\.PININFO\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise LefError(f"{cell}: {cdl_path} has no *.PININFO line")
    directions = {}
    for item in match.group(1).split():
        name, _, code = item.partition(":")
        if code not in DIRECTIONS or not name:
            raise LefError(f"{cell}: garbled PININFO entry {item!r} in {cdl_path}")
        directions[name] = DIRECTIONS[code]
    return directions


def rectangles(region):
    """Split a Manhattan region into rectangles that cover it exactly."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_box() and any(
            edge.dx() and edge.dy() for edge in polygon.each_edge()
        ):
            raise LefError(f"non-Manhattan shape {polygon}")
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(part.bbox())
    check = db.Region()
    for box in boxes:
        check.insert(box)
    if not (check ^ region.merged()).is_empty():
        raise LefError("rectangles do not cover the shape exactly")
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


class Abstract:
    """The pins, obstructions and antenna areas of one drawn cell."""

    def __init__(self, gds_path, cdl_path, layers=None):
        self.layers = layers or t.layer_map()
        # keep the layout, which the regions below read lazily
        if not gds_path.exists():
            raise LefError(f"no layout at {gds_path}")
        self.layout = layout = db.Layout()
        layout.read(str(gds_path))
        if abs(layout.dbu - t.DBU_UM) > 1e-12:
            raise LefError(f"{gds_path}: database unit {layout.dbu} um, expected {t.DBU_UM}")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
        self.cell = tops[0]
        self.name = self.cell.name
        self.directions = pin_directions(cdl_path, self.name)

        def region(key):
            index = layout.find_layer(*self.layers[key])
            if index is None:
                return db.Region()
            return db.Region(self.cell.begin_shapes_rec(index))

        boundary = region("boundary").merged()
        if boundary.count() != 1 or not boundary[0].is_box():
            raise LefError(f"{self.name}: the boundary is not one rectangle")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            raise LefError(f"{self.name}: the boundary does not start at the origin")
        self.width = box.width()
        self.height = box.height()
        t.sites_of(self.width)
        if self.height != t.CELL_HEIGHT:
            raise LefError(f"{self.name}: height {self.height} nm, the row is {t.CELL_HEIGHT} nm")

        self.metal1 = region("metal1").merged()
        self.activ = region("activ")
        self.poly = region("gatpoly")
        self.cont = region("cont")
        self.pins = self._pins(layout, region("metal1_pin"))

    def _pins(self, layout, pin_shapes):
        text_index = layout.find_layer(*self.layers["metal1_text"])
        labels = []
        if text_index is not None:
            for shape in self.cell.shapes(text_index).each():
                if shape.is_text():
                    labels.append((shape.text_string, shape.text_pos))
        names = set()
        pins = {}
        for name, position in labels:
            if name in names:
                raise LefError(f"{self.name}: pin {name} is labelled twice")
            names.add(name)
            point = db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
            marked = pin_shapes.interacting(db.Region(point))
            if marked.is_empty():
                raise LefError(f"{self.name}: label {name} is on no pin shape")
            metal = self.metal1.interacting(marked)
            if metal.is_empty():
                raise LefError(f"{self.name}: pin {name} has no Metal1 under it")
            pins[name] = {"marked": marked, "metal": metal}
        missing = set(self.directions) - set(pins)
        extra = set(pins) - set(self.directions)
        if missing or extra:
            raise LefError(f"{self.name}: pins {sorted(pins)} differ from the schematic's {sorted(self.directions)}")
        nets = list(pins.items())
        for i, (a, pa) in enumerate(nets):
            for b, pb in nets[i + 1:]:
                if not (pa["metal"] & pb["metal"]).is_empty():
                    raise LefError(f"{self.name}: pins {a} and {b} share Metal1")

        # check each signal pin against the template
        for name, pin in pins.items():
            if name in SUPPLIES:
                rail = t.rail_boxes(self.width)[name]
                if not pin["metal"].interacting(db.Region(db.Box(*rail))).count():
                    raise LefError(f"{self.name}: {name} is not on its rail")
                continue
            for box in pin["marked"].merged().each():
                bb = box.bbox()
                t.check_pin(name, (bb.left, bb.bottom, bb.right, bb.top), self.width)
        return pins

    def obstruction(self):
        covered = db.Region()
        for pin in self.pins.values():
            covered += pin["metal"]
        return self.metal1 - covered

    def gate_area(self, metal):
        """Return the gate area in um2 that a Metal1 net reaches through poly contacts."""
        contacts = self.cont.interacting(metal) - self.activ
        poly = self.poly.merged().interacting(contacts)
        return (poly & self.activ).area() * t.DBU_UM ** 2

    def diff_area(self, metal):
        """Return the diffusion area in um2 that a Metal1 net reaches through contacts."""
        contacts = self.cont.interacting(metal) & self.activ
        diffusion = (self.activ - self.poly).merged().interacting(contacts)
        return diffusion.area() * t.DBU_UM ** 2


def _fmt(value_nm):
    return f"{value_nm * t.DBU_UM:.3f}".rstrip("0").rstrip(".")


def macro(abstract, klass=None):
    name = abstract.name
    lines = [
        f"MACRO {name}",
        f"  CLASS {klass or CLASSES.get(name, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_fmt(abstract.width)} BY {_fmt(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {t.SITE_NAME} ;",
    ]
    for pin_name in sorted(abstract.pins, key=lambda n: (n in SUPPLIES, n)):
        pin = abstract.pins[pin_name]
        direction = abstract.directions[pin_name]
        lines += [f"  PIN {pin_name}", f"    DIRECTION {direction} ;"]
        if pin_name in SUPPLIES:
            lines += [f"    USE {SUPPLIES[pin_name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            if direction == "INPUT":
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"    ANTENNAGATEAREA {abstract.gate_area(pin['metal']):.4f} LAYER Metal1 ;"]
            else:
                lines.append(f"    ANTENNADIFFAREA {abstract.diff_area(pin['metal']):.4f} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in rectangles(pin["metal"]):
            lines.append("        RECT " + " ".join(_fmt(v) for v in box) + " ;")
        lines += ["    END", f"  END {pin_name}"]
    obstruction = abstract.obstruction()
    if not obstruction.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for box in rectangles(obstruction):
            lines.append("      RECT " + " ".join(_fmt(v) for v in box) + " ;")
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def library(abstracts, command, classes=None):
    lines = [
        f"# Generated by {command}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {t.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_fmt(t.SITE_WIDTH)} BY {_fmt(t.CELL_HEIGHT)} ;",
        f"END {t.SITE_NAME}",
        "",
    ]
    text = "\n".join(lines) + "\n"
    for abstract in abstracts:
        text += macro(abstract, (classes or {}).get(abstract.name)) + "\n"
    return text + "END LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the library LEF from the drawn GDS.")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--cdl", type=pathlib.Path, default=pathlib.Path("cells"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("lef/urmux.lef"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    abstracts = []
    for name in args.cells:
        abstracts.append(Abstract(args.gds / f"{name}.gds", args.cdl / f"{name}.cdl"))
        print(f"abstracted {name}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    command = "python -m urmux.lef (make lef)"
    args.out.write_text(library(abstracts, command))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LefError, t.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
