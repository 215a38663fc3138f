"""Kit reference: the kit cells' specifications, grids and names"""

import itertools

import pytest

from urmux import verilog
from urmux.characterize import kitref, run
from urmux.characterize.cells import KIT_CELLS, evaluate


def kit_cells(corner="tt"):
    library = verilog.parse(kitref.kit_path("lib", f"{kitref.CORNERS[corner]}.lib").read_text())
    return {g["name"]: g for g in library["groups"] if g["type"] == "cell"}


def test_the_grids_are_the_kits_own():
    cells = kit_cells()
    grid = kitref.kit_grid(cells["sg13g2_buf_2"])
    print(grid)
    assert grid.slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    # the kit's loads, and the datasheets' 23.4 fF where the kit has no such index
    assert grid.loads == (0.001, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    assert kitref.kit_grid(cells["sg13g2_inv_1"]).loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    # 93.6 fF is more than twice 23.4 fF, so the point between them is added as well
    assert kitref.kit_grid(cells["sg13g2_inv_4"]).loads[:4] == (0.001, 0.0234, 0.0585, 0.0936)
    with pytest.raises(verilog.LibertyError, match="no timing table"):
        kitref.kit_grid(cells["sg13g2_tiehi"])
    with pytest.raises(verilog.LibertyError, match="has no cell sg13g2_nothing"):
        kitref.grids(["sg13g2_nothing"], [run.corners()["tt"]])


def kit_function(cell, output):
    pin = next(g for g in cell["groups"] if g["type"] == "pin" and g["name"] == output)
    return pin["attrs"]["function"].replace("*", "&").replace("+", "|").replace("'", "")


def test_each_specification_computes_the_kits_function():
    cells = kit_cells()
    for name, spec in KIT_CELLS.items():
        for output, function in spec.outputs.items():
            theirs = kit_function(cells[name], output)
            for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
                state = dict(zip(spec.inputs, levels))
                assert evaluate(function, state) == evaluate(theirs, state), (name, state)
        print(f"{name}: {', '.join(f'{o} = {f}' for o, f in spec.outputs.items())}")


def test_the_reference_files_are_named_after_our_corners():
    known = run.corners()
    assert kitref.library_name(known["tt"]) == "kit_reference_typ_1p20V_25C"
    assert kitref.library_name(known["ss"]) == "kit_reference_slow_1p08V_125C"
