"""Cells of the central stage and of the whole library"""

import pathlib
import re
import subprocess
import tomllib

from urmux import library
from urmux.characterize.cells import CELLS as SPECS

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make_list(name):
    """Read a cell list of the Makefile, with its continuation lines and the lists it names."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(rf"^{name} :=(.*)$", text, re.M)
    assert match, f"the Makefile sets no {name}"
    cells = []
    for word in match.group(1).split():
        named = re.fullmatch(r"\$\((\w+)\)", word)
        cells += make_list(named.group(1)) if named else [word]
    return cells


def make_value(name, *assignments):
    """A variable as make expands it, with the given assignments on the command line."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "--eval", f"urmux-show: ; @echo $({name})",
                             "urmux-show", *assignments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def configured(path):
    return tomllib.loads((ROOT / path).read_text())["library"]["cells"]


def test_central_stage_names_the_same_cells_everywhere():
    central = make_list("CENTRAL_CELLS")
    print(f"central cells: {' '.join(central)}")
    assert central == configured("signoff/central.toml")
    assert make_value("BLOCK_CELLS") == central


def test_demo_block_is_routed_with_every_cell():
    cells = make_value("BLOCK_CELLS", "BLOCK=bdd_demo")
    print(f"bdd_demo cells: {' '.join(cells)}")
    assert cells == make_list("CELLS")
    routed = tomllib.loads((ROOT / "signoff/urmux.toml").read_text())
    assert routed["vars"]["point"] == "bdd_demo"


def test_the_library_holds_the_central_cells_and_every_other():
    cells = make_list("CELLS")
    print(f"library cells: {' '.join(cells)}")
    assert cells == configured("signoff/urmux.toml")
    assert sorted(cells) == sorted(library.CELLS) == sorted(SPECS)
    assert set(make_list("CENTRAL_CELLS")) < set(cells)


def test_central_configuration_routes_the_central_block():
    central = tomllib.loads((ROOT / "signoff/central.toml").read_text())
    assert central["routed"]["odb"] == "build/block/bdd_central/6_final.odb"
    assert set(central["library"]) == set(tomllib.loads((ROOT / "signoff/urmux.toml").read_text())["library"])
