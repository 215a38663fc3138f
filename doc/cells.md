# Cells

Every cell is drawn by the generator on the row template of `doc/template.md`. The schematics in
`cells/` are written from the circuit and are what LVS compares the layout with. Pins of every MUX2
are A (selected when S is low), B (selected when S is high), S and Y.

## Drawn cells

| Cell | Function | Circuit | Sites | Width (um) | Area (um2) |
|---|---|---|---|---|---|
| `urmux_mux2_1` | Y = S ? B : A | static CMOS, select inverter, AOI core, output inverter, 12 devices | 8 | 3.84 | 17.741 |
| `urmux_mux2ptl_1` | Y = S ? B : A | NMOS pass pair, restoring output stage, 9 devices | 10 | 4.80 | 22.176 |
| `urmux_inv_1` | Y = !A | inverter | 3 | 1.44 | 6.6528 |
| `urmux_tiehi` | HI = 1 | diode-connected NMOS holds the gate of a PMOS pull-up | 3 | 1.44 | 6.6528 |
| `urmux_tielo` | LO = 0 | diode-connected PMOS holds the gate of an NMOS pull-down | 3 | 1.44 | 6.6528 |
| `urmux_tap` | none | N+ NWell tie to VDD, P+ substrate tie to VSS | 2 | 0.96 | 4.4352 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/urmux.toml` at commit 7806c63,
which also passed drc, abutment, lvs, pex, lef and original for all six cells. The kit's
`sg13g2_mux2_1` is 4.80 um by 3.78 um (18.144 um2). `urmux_mux2_1` is 2% smaller than it and
`urmux_mux2ptl_1` is 22% larger, so the pass-transistor cell misses its area goal (see below).

## Devices

| Cell | Device | Gate | W/L (um) |
|---|---|---|---|
| `urmux_inv_1` | N, P | A | 0.80/0.13, 1.20/0.13 |
| `urmux_tiehi` | diode N, pull-up P | hold | 0.50/0.13, 1.00/0.13 |
| `urmux_tielo` | diode P, pull-down N | hold | 0.50/0.13, 0.80/0.13 |
| `urmux_mux2_1` | select inverter N, P | S | 0.50/0.13, 0.75/0.13 |
| `urmux_mux2_1` | core N, four in two stacks | A, SB, S, B | 0.74/0.13 |
| `urmux_mux2_1` | core P, four in two stacks | A, S, SB, B | 0.92/0.13 |
| `urmux_mux2_1` | output N, P | Z | 0.74/0.13, 0.92/0.13 |
| `urmux_mux2ptl_1` | select inverter N, P | S | 0.50/0.13, 0.75/0.13 |
| `urmux_mux2ptl_1` | pass devices MA, MB | nS, S | 1.45/0.13 |
| `urmux_mux2ptl_1` | I1 N, P | X | 1.45/0.13, 0.15/0.26 |
| `urmux_mux2ptl_1` | keeper MK | XB | 0.30/0.30 |
| `urmux_mux2ptl_1` | I2 N, P | XB | 0.80/0.13, 1.20/0.13 |

## Pins

| Cell | Metal2 tracks of the pins (x in um) |
|---|---|
| `urmux_mux2_1` | S 0.72, A 1.20, B 2.64, Y 3.60 |
| `urmux_mux2ptl_1` | S 0.72, A 1.68, B 2.64, Y 4.56 |
| `urmux_inv_1` | A 0.72, Y 1.20 |
| `urmux_tiehi`, `urmux_tielo` | HI or LO 1.20 |

VDD and VSS are the rails of every cell. Neither tie cell connects a gate to a rail.

## Static CMOS MUX2

The cell is one diffusion strip: SB | S | V | A | . | SB/S | Z | S/SB | . | B | V | Z | Y, where V
is a shared rail contact and a dot an uncontacted series node. The core pulls Z down through A with
SB or B with S, and up through A with S or B with SB, so both networks are series stacks and the
two select columns next to Z cross over (NMOS SB and PMOS S on the left, NMOS S and PMOS SB on the
right). S crosses under Z in poly and SB over it in Metal1. Z reaches the output gate twice, once
from each drain, so Metal1 can pass between the two branches. This is what fits the cell into
eight sites.

## Restoring pass-transistor MUX2

An inverter makes nS from S. NMOS MA (gate nS) passes A and MB (gate S) passes B onto X. I1 turns X
into XB, the keeper MK (gate XB) pulls X to VDD once XB is low, and I2 drives Y from XB. The pass
devices bring X only to about VDD minus a threshold, so I1 is skewed to switch low and the cell has
two margins, both of which must be at least 50 mV.

| Margin | Definition |
|---|---|
| Restore | I1's switching point lies below the level that the pass device alone gives X 1 ns after a step on A, with the keeper removed |
| Fight | an `urmux_inv_1` driving A low through MA pulls X below I1's switching point while the keeper is held fully on |

`python -m urmux.restorer` runs `benches/ptl_restorer.sp` on the schematic at tt, ss and, for the
second review's slow-NMOS fast-PMOS case, sf, each at -40, 25 and 125 C. This run, at commit
7806c63 with the restorer sizes of the table above, printed:

| Corner | VDD (V) | T (C) | I1 switching point (V) | X at 1 ns (V) | X in the fight (V) | Restore margin (mV) | Fight margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 0.493 | 0.730 | 0.043 | 237 | 450 |
| tt | 1.20 | 25 | 0.461 | 0.777 | 0.041 | 315 | 420 |
| tt | 1.20 | 125 | 0.409 | 0.848 | 0.045 | 439 | 364 |
| ss | 1.08 | -40 | 0.483 | 0.542 | 0.036 | 58 | 447 |
| ss | 1.08 | 25 | 0.458 | 0.572 | 0.034 | 113 | 425 |
| ss | 1.08 | 125 | 0.413 | 0.675 | 0.036 | 262 | 377 |
| sf | 1.08 | -40 | 0.493 | 0.566 | 0.045 | 73 | 448 |
| sf | 1.08 | 25 | 0.465 | 0.622 | 0.043 | 157 | 422 |
| sf | 1.08 | 125 | 0.416 | 0.705 | 0.046 | 289 | 370 |

The restore margin is smallest at ss and -40 C (58 mV). I1's PMOS is 0.15 um wide, which is
narrower than a contact, so its diffusion widens at the contacts. I1's NMOS and the pass devices
are 1.45 um wide, as wide as the NMOS region allows, because narrower ones left the ss, -40 C
restore margin between 30 and 45 mV in the sizing runs. Those wide NMOS devices need three
separate diffusion strips (pass pair, I1 with I2, select inverter), which is why the cell takes ten
sites.

The cell's area is 22.176 um2 against the goal of 18.144 um2 (the kit's `sg13g2_mux2_1`), 22%
over. Eight sites would need the pass pair at one cell end, and then either nS or X would have to
cross two Metal1 walls, which the drawn topology does not do. The goal stays open in
`signoff/pending`.

The swing bench `benches/ptl_swing.sp` and its results are described in `doc/ptl_swing.md`.

## Timing views

`python -m urmux.characterize` (run by `make`) characterises every cell on the netlist that
`signoff extract` writes, with the kit's models, at tt (1.20 V, 25 C), ss (1.08 V, 125 C) and
ss_cold (1.08 V, -40 C). Its tables use a 5 by 5 grid of input slews (0.0186, 0.0966, 0.3294,
1.263 and 2.5074 ns) and loads (0.001, 0.0234, 0.0648, 0.18 and 0.3 pF), all of them index points
of the kit's own tables. Delays are taken at 50% and slews from 20% to 80%, and the input is a
straight ramp whose 20% to 80% time is the table slew. One ngspice process runs each whole table
in a loop. The arcs and their side states are these.

| Cell | Arc | Side states tried | Liberty condition |
|---|---|---|---|
| `urmux_inv_1` | A to Y, negative unate | none | |
| both MUX2 | A to Y, positive unate | S low, B low or high | |
| both MUX2 | B to Y, positive unate | S high, A low or high | |
| both MUX2 | S to Y, positive unate | A low, B high | `!A&B` |
| both MUX2 | S to Y, negative unate | A high, B low | `A&!B` |

Where two side states are possible, both are run at the four corners of the grid, and the one
whose delays add up longer is used for the whole table, separately for the rising and the falling
output. Pin capacitance is the charge that the driving ramp delivers, divided by VDD, in the worst
state of the other inputs, so A and B of the pass-transistor MUX2 carry their selected value.
Leakage is written for every input state, and the internal energy of each arc is the energy from
VDD less the static current and, for a rising output, the load's CV2.

The views are `lib/urmux_typ_1p20V_25C.lib`, `lib/urmux_slow_1p08V_125C.lib`,
`lib/urmux_slow_1p08V_m40C.lib` and `verilog/urmux.v`, whose specify delays are the typical
tables' values at 0.0966 ns and 23.4 fF. Each MUX2 family has its own `cell_footprint`
(`urmux_mux2`, `urmux_mux2ptl`), so that a repair step can't change the style of a node.

The table gives the A to Y delay at 0.0966 ns and 23.4 fF from the committed Liberty files of
commit 42ae0c6, beside the kit's `sg13g2_mux2_1` (A0 to X) at the same point of its own Liberty.
The kit ships no Liberty at ss, 1.08 V and -40 C.

| Corner | `urmux_inv_1` rise / fall (ns) | `urmux_mux2_1` rise / fall (ns) | `urmux_mux2ptl_1` rise / fall (ns) | `sg13g2_mux2_1` rise / fall (ns) |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.112 / 0.099 | 0.178 / 0.179 | 0.231 / 0.481 | 0.183 / 0.204 |
| ss, 1.08 V, 125 C | 0.154 / 0.138 | 0.266 / 0.272 | 0.415 / 0.810 | 0.269 / 0.302 |
| ss, 1.08 V, -40 C | 0.156 / 0.139 | 0.268 / 0.276 | 1.727 / 0.672 | none |

The pass-transistor MUX2 is slower than the static one at every corner. Its rising output waits
for X to climb through the pass device to I1's switching point, which takes longest at ss and
-40 C, and its falling output waits for A to pull X down against the keeper. Blocks of this style
must therefore be timed with the worse of the two slow Liberty files.

## Timing in a chain

The own bench `chain` times an `urmux_inv_1` driving two or four MUX2 cells in series, A to Y, in
ngspice on the extracted netlists and in OpenSTA on the corner's Liberty. The document Chain timing
describes it and gives every arc. `signoff sim signoff/urmux.toml chain --corner CORNER` at commit
1d30fa1 gave these errors, (STA - SPICE) / SPICE, for the pass-transistor chains (`ptl2` and
`ptl4`) beside the static CMOS chain (`cmos2`). The arc column is the arc with the largest error in
size, inverter arcs included, and the path column the least path error, both edges.

| Corner | Pass-transistor arc (%) | Pass-transistor path (%) | CMOS arc (%) | CMOS path (%) |
|---|---|---|---|---|
| tt | +72.69 | -6.54 | -5.41 | -3.77 |
| ss | +76.37 | -5.14 | -5.17 | -3.02 |
| ss_cold | +59.49 | -2.65 | -5.33 | -3.09 |
| sf_cold, slower slow file per arc | +85.91 | +47.17 | +33.97 | +24.84 |

On its own, the static CMOS chain is within both limits at tt, ss and ss_cold. The pass-transistor chains miss
the arc row at every corner and the path row at tt and ss, and both rows stay open.
