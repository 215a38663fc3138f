"""Named cells of the library"""

import argparse
import pathlib
import sys

from urmux import template as t
from urmux.cells import buf, ebufn, fill, inv, mux2, mux2cpl, mux2ptl, mux2tg, tap, tie

MODULES = {"inv": inv, "tie": tie, "tap": tap, "mux2": mux2, "mux2ptl": mux2ptl, "fill": fill, "buf": buf,
           "mux2tg": mux2tg, "ebufn": ebufn, "mux2cpl": mux2cpl}
FAMILIES = {family: module.draw for family, module in MODULES.items()}

CELLS = {
    "urmux_inv_1": ("inv", {"wn": 0.80, "wp": 1.20}),
    "urmux_tiehi": ("tie", {"output": "HI", "wn": 0.50, "wp": 1.00}),
    "urmux_tielo": ("tie", {"output": "LO", "wn": 0.80, "wp": 0.50}),
    "urmux_tap": ("tap", {"sites": 2}),
    "urmux_mux2_1": ("mux2", {}),
    "urmux_mux2ptl_1": ("mux2ptl", {}),
    "urmux_fill_1": ("fill", {"sites": 1}),
    "urmux_fill_2": ("fill", {"sites": 2}),
    "urmux_fill_4": ("fill", {"sites": 4}),
    "urmux_mux2_2": ("mux2", {"fingers": 2}),
    "urmux_inv_4": ("inv", {"wn": 0.80, "wp": 1.20, "fingers": 4}),
    "urmux_buf_2": ("buf", {"fingers": 2}),
    "urmux_mux2ptl_2": ("mux2ptl", {"fingers": 2, "wn_out": 0.75, "wp_out": 1.10,
                                     "restorer": {"nmos_fingers": 2, "lp": 0.13, "wk": 0.45}}),
    "urmux_mux2tg_1": ("mux2tg", {}),
    "urmux_ebufn_2": ("ebufn", {"fingers": 2}),
    "urmux_mux2cpl_1": ("mux2cpl", {}),
}


def draw(name, cells=None):
    cells = CELLS if cells is None else cells
    if name not in cells:
        raise t.TemplateError(f"no cell named {name}")
    family, params = cells[name]
    if family not in FAMILIES:
        raise t.TemplateError(f"{name}: unknown family {family!r}")
    drawing = FAMILIES[family](name, params)
    drawing.draw_leads()
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the library cells into GDS files.")
    parser.add_argument("outdir", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    args = parser.parse_args(argv)
    args.outdir.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        drawing = draw(name)
        path = args.outdir / f"{name}.gds"
        drawing.write(path)
        print(f"drew {name}: {drawing.width / 1000:.2f} um wide, {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
