# Urmux

Urmux is a library of 2:1 multiplexer cells and their companions for the IHP SG13G2 process. It
is drawn on a tall row (4.62 um, eleven Metal1 tracks) by a Python generator and serves logic that
is mapped from a binary decision diagram, one MUX2 cell per node. Every signal pin sits on a
Metal2 track so that select lines and constants stay easy to reach.

The library so far holds the two central MUX2 cells, `urmux_mux2_1` (static CMOS) and
`urmux_mux2ptl_1` (NMOS pass pair with a restoring output stage), the inverter `urmux_inv_1`, the
tie cells `urmux_tiehi` and `urmux_tielo`, the tap and endcap cell `urmux_tap`, and the fill cells
`urmux_fill_1`, `urmux_fill_2` and `urmux_fill_4`. Beside these central cells it holds the
stronger drives `urmux_mux2_2` (static CMOS, output two fingers), `urmux_mux2ptl_2`
(pass-transistor, the NMOS of the restoring inverter and the output two fingers), `urmux_inv_4`
and the buffer `urmux_buf_2`, the transmission-gate MUX2 `urmux_mux2tg_1`, whose output is
buffered by two inverters, and the tri-state buffer `urmux_ebufn_2`, which drives Z = A while
TE_B is low and leaves Z floating while TE_B is high. The dual-rail MUX2 `urmux_mux2cpl_1` takes
each input with its complement and drives Y and Y_N; its inputs are legal only in complementary
pairs. The template is
described in [doc/template.md](doc/template.md) and the cells in [doc/cells.md](doc/cells.md). The
command `urmux cell` draws a variant of any circuit family that the library lacks, with its LEF and
a schematic from the family's template, and the sweep `signoff/sweep.toml` judges a fixed set of
such variants at the corners of the parameter ranges ([doc/generator.md](doc/generator.md)). Each
cell has a one-page datasheet beside the kit cell of the same function and drive in `doc/cells/`.
The command `urmux bdd` turns logic equations, or combinational Verilog through Yosys and ABC, into
a netlist of MUX2 cells, one per node of a reduced ordered BDD that all outputs share, and `urmux
map` maps it onto a cell style, with `--mux4` onto MUX4 cells where a node's children have no other
reader ([doc/bdd.md](doc/bdd.md)).
`urmux bdd --testable` adds a test input that makes the netlist testable for stuck-at faults, and
`urmux faults` simulates every single stuck-at fault of a netlist ([doc/testability.md](doc/testability.md)). Mapped
netlists are placed and routed by OpenROAD-flow-scripts on the platform in `flow/platform/`. The
block `bdd_central` uses every central row cell and the block `bdd_demo` every row cell of the
library, with three `urmux_ebufn_2` driving one shared output ([doc/blocks.md](doc/blocks.md)). A
routability study routes the same netlists in each style beside the kit's `sg13g2_mux2_1` at a
series of core widths ([doc/routability.md](doc/routability.md)). What is not built or not met yet is
listed, one row each, in `signoff/pending`.

## Set-up

You need the tools listed below on your PATH, `PDK_ROOT` pointing at the folder that holds
`ihp-sg13g2` and `FLOW_HOME` at the `flow` folder of OpenROAD-flow-scripts. Then two commands do everything:

```
make          # draws the cells, writes LEF, characterises Liberty, writes Verilog and datasheets, all into build/
make check    # central cells and their routed block bdd_central first, then the other cells, four routability points, the tests, the restorer margins, bdd_demo, the sign-off, the kit reference's sign-off and the generator sweep's sign-off
```

To place and route a netlist of your own, map it with `urmux map` and give it to `make route`
(`make route NETLIST=mine_ptl.v DESIGN=mine EQN=mine.eqn`), which routes it at 70% utilisation on
two cores, simulates it against the equations and judges it with `signoff` in
`build/block/mine/` ([doc/blocks.md](doc/blocks.md)).

The whole routability sweep is not part of `make check`. Run it with `make study-routability`
(about an hour with three flows at a time, `STUDY_JOBS=3`).

`make` sets up everything it needs on first use. It installs uv into `build/tools` with the
pip of Python 3.12, so no uv is needed on your PATH, and then creates the Python environment
`.venv` with that uv. After a change to the
generator or the schematics, `make views` copies the freshly built views over the committed
`lef/urmux.lef`, `lib/*.lib` and `verilog/urmux.v`, and then writes the datasheets
`doc/cells/*.md` from those committed views. The sign-off compares all of them with a fresh build.

## Sign-off

The library is judged by `signoff`, the sign-off command of the machine, which must be installed
for `make check`. It runs the kit's KLayout DRC, Magic and Netgen LVS, extraction and the view
checks against `signoff/urmux.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` passed everything except the items in `signoff/pending`.

## Tools and packages

| Tool or package | Version used | Note |
|---|---|---|
| signoff | 1.6c | required for `make check` |
| KLayout | 0.30.8 | kit DRC deck, run by signoff |
| Magic | 8.3.629 | extraction for LVS, run by signoff |
| Netgen | 1.5.321 | LVS, run by signoff |
| ngspice | 45, with the kit's `.spiceinit` | |
| OpenROAD | 26Q2 | tap placement probe, second count of the pin access points, and ORFS |
| OpenROAD-flow-scripts | as installed in `FLOW_HOME` | place and route of `bdd_central` |
| Yosys | 0.69 | run by ORFS, which reads the mapped netlist as it is, and by `urmux bdd` for Verilog input (`read_slang` built in) |
| Yosys ABC (`yosys-abc`) | comes with Yosys 0.69 | `cec` equivalence proof of the routed 32-bit adder, and the equations of Verilog input |
| Icarus Verilog | 13.0 | exhaustive simulation of the BDD netlists |
| uv | 0.13.15 | makes the venv; `make` installs it into `build/tools` |
| Python | 3.12.1 | venv made with uv |
| gdsfactory | 9.51.0 | |
| gplugins[sax] | 2.1.5 | |
| pdk-schema | 0.3.0 | |
| scikit-rf | 1.13.0 | |
| ihp-gdsfactory | 2.0.1 | installed with `--no-deps` after the packages above; its layer table names the kit layers |
| klayout (Python) | 0.30.12 | comes with gdsfactory |
| networkx | 3.7 | |
| pytest | 9.2.0 | |
| PyYAML | 6.0.5 | |
| matplotlib | 3.11.2 | plot of the routability study |

The process kit is IHP SG13G2 0.3.0 with its ngspice models. The Makefile looks for Python 3.12
through pyenv and otherwise on PATH, and you can name it with `PYTHON312=/path/to/python3.12`.

## Layout of the repository

| Path | Contents |
|---|---|
| `urmux/template.py` | row template numbers and kit layer names |
| `urmux/draw.py` | drawing primitives on the template |
| `urmux/cells/` | one module per circuit family |
| `urmux/library.py` | the named cells as family and parameters |
| `urmux/lef.py` | LEF abstract from the drawn GDS |
| `urmux/characterize/` | ngspice decks, measurements and Liberty writer; `kitref.py` characterises the kit cells of the datasheets the same way (`make kit-reference`), `midpoints.py` the between-point study (`make study-midpoints`) |
| `urmux/verilog.py` | Verilog models from the typical Liberty |
| `urmux/datasheet.py` | one-page datasheets from the committed views and the kit's Liberty (`make datasheets`) |
| `urmux/bdd/`, `urmux/cli.py` | equation reader, ROBDD, MUX2 netlist writer, style mapper, Icarus harness, stuck-at fault simulation and its coverage study |
| `urmux/taps.py`, `flow/tapcell_probe.tcl` | tap placement probe in OpenROAD |
| `flow/platform/` | ORFS platform `urmux` for the library ([doc/blocks.md](doc/blocks.md)) |
| `flow/bdd_central/`, `urmux/block.py`, `flow/routed_taps.tcl` | the routed block `bdd_central`, its netlists and its checks after routing |
| `urmux/route.py`, `flow/route/` | `make route`: floorplan, ORFS, checks after routing and the sign-off of a mapped netlist |
| `flow/study/`, `urmux/study.py`, `urmux/equivalence.py` | routability study: points, kit platform overrides, measures, equivalence proof (`make study-routability`) |
| `urmux/pinaccess.py`, `flow/pinaccess_probe.tcl` | Via1 access points of every pin, from the GDS and in OpenROAD (`make pinaccess`) |
| `urmux/restorer.py`, `benches/ptl_restorer.sp` | restore and fight margins of the pass-transistor MUX2 |
| `benches/ptl_swing.sp`, `benches/cpl_swing.sp`, `benches/chain.sp` | benches that `signoff` runs for the `ptl_swing` and `cpl_swing` rows and the chain rows (Liberty timing against ngspice on chains of cells, `urmux/chain.py`) |
| `cells/*.cdl` | schematics, written from the circuit |
| `lef/urmux.lef` | committed LEF, generated |
| `lib/*.lib` | committed Liberty at tt, ss and ss at -40 C, and the kit reference at tt and ss, generated |
| `verilog/urmux.v` | committed Verilog models, generated |
| `doc/cells/*.md` | committed datasheets, generated |
| `benches/tap_supply.sp`, `benches/fill_supply.sp` | stated benches of the tap and fill cells |
| `benches/sweep_swing.sp` | swing bench of the generator sweep's variants |
| `urmux/cpl_sizing.py`, `urmux/mux4_sizing.py`, `benches/cpl_sizing.sp`, `benches/mux4_sizing.sp` | schematic sizing runs of the dual-rail MUX2 and of the MUX4 tree |
| `signoff/` | sign-off configurations (`urmux.toml` for the library, `central.toml` for the central stage, `study_cmos.toml`, `study_ptl.toml` and `study_tg.toml` for the study's points, `kitref.toml` for the kit reference, `sweep.toml` for the generator sweep), the locked limits copy and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | template, cells, swing results, BDD tool, testable netlists, routed blocks, routability study, design review, CI times |
