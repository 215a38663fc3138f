"""Parameter corners of the generator sweep"""

import argparse
import pathlib
import sys

from urmux import variant

# Each corner is (label, family, parameters). The labels of the swing bench's cells are the
# suffixes of its figures.
CORNERS = [
    ("inv_one_finger", "inv", {}),
    ("inv_a_left", "inv", {"pin_column": {"A": 0}}),
    ("inv_four_fingers", "inv", {"fingers": 4, "pin_column": {"Y": 6}}),
    ("buf_one_finger", "buf", {"fingers": 1, "pin_column": {"Y": 4}}),
    ("buf_four_fingers", "buf", {"fingers": 4, "pin_column": {"Y": 7}}),
    ("tiehi_left", "tie", {"output": "HI", "pin_column": {"HI": 0}}),
    ("tielo_left", "tie", {"output": "LO", "wn": 0.80, "wp": 0.50, "pin_column": {"LO": 0}}),
    ("ebufn_least", "ebufn", {"wn_in": 0.38, "wp_in": 0.38, "wn": 0.38, "wp": 0.38}),
    ("mux2cpl_least", "mux2cpl", {"pass_width": 0.38, "keeper_width": 0.30, "wn_out": 0.38, "wp_out": 0.30}),
    ("mux2_four_fingers", "mux2", {"fingers": 4, "pin_column": {"Y": 11}}),
    ("mux2tg_four_fingers", "mux2tg", {"fingers": 4, "pin_column": {"S": 0, "Y": 12}}),
    ("ptl_s_left", "mux2ptl", {"pin_column": {"S": 0}}),
    ("ptl_four_fingers", "mux2ptl", {"fingers": 4, "pin_column": {"Y": 13}}),
    ("pass_least", "mux2ptl", {"pass_width": 0.82}),
    ("pass_most", "mux2ptl", {"pass_width": 1.49}),
    ("restorer_weakest", "mux2ptl", {"restorer": {"wn": 1.20, "wk": 0.30, "lk": 0.64}}),
    ("restorer_strongest", "mux2ptl", {"restorer": {"nmos_fingers": 2, "wn": 1.49, "wk": 1.185, "lk": 0.13}}),
]


def variants():
    """Draw every corner and return {label: variant}."""
    return {label: variant.Variant(family, params) for label, family, params in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the sweep's variants with their LEF and schematics.")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/sweep"))
    args = parser.parse_args(argv)
    for label, drawn in variants().items():
        variant.write(drawn, args.out, f"python -m urmux.sweep (make sweep-views), corner {label}")
        print(f"drew {drawn.name}: {label}, {drawn.drawing.width / 1000:.2f} um wide")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except variant.VariantError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
