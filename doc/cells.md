# Cells

Every cell is drawn by the generator on the row template of `doc/template.md`. The schematics in
`cells/` are written from the circuit and are what LVS compares the layout with. Pins of every MUX2
are A (selected when S is low), B (selected when S is high), S and Y. The dual-rail MUX2 also has
the complement of each, A_N, B_N, S_N and Y_N.

Each cell also has a one-page datasheet, `doc/cells/CELL.md`: function, size, input capacitance,
the delays and slews of every arc at 0.0966 ns and 23.4 fF at the three corners, leakage and devices,
each beside the kit cell of the same function and drive. `python -m urmux.datasheet` (`make
datasheets`) writes them from the committed Liberty files, LEF and schematics, and the sign-off's
`rebuilt` check finds a datasheet that was not written again after the views changed.

## Drawn cells

| Cell | Function | Circuit | Sites | Width (um) | Area (um2) |
|---|---|---|---|---|---|
| `urmux_mux2_1` | Y = S ? B : A | static CMOS, select inverter, AOI core, output inverter, 12 devices | 8 | 3.84 | 17.741 |
| `urmux_mux2ptl_1` | Y = S ? B : A | NMOS pass pair, restoring output stage, 9 devices | 10 | 4.80 | 22.176 |
| `urmux_inv_1` | Y = !A | inverter | 3 | 1.44 | 6.6528 |
| `urmux_tiehi` | HI = 1 | diode-connected NMOS holds the gate of a PMOS pull-up | 3 | 1.44 | 6.6528 |
| `urmux_tielo` | LO = 0 | diode-connected PMOS holds the gate of an NMOS pull-down | 3 | 1.44 | 6.6528 |
| `urmux_tap` | none | N+ NWell tie to VDD under a pSD band, P+ substrate tie to VSS | 2 | 0.96 | 4.4352 |
| `urmux_fill_1` | none | rails, NWell and pSD, no devices | 1 | 0.48 | 2.2176 |
| `urmux_fill_2` | none | rails, NWell and pSD, no devices | 2 | 0.96 | 4.4352 |
| `urmux_fill_4` | none | rails, NWell and pSD, no devices | 4 | 1.92 | 8.8704 |
| `urmux_mux2_2` | Y = S ? B : A | as `urmux_mux2_1`, output inverter two fingers, 14 devices | 9 | 4.32 | 19.958 |
| `urmux_inv_4` | Y = !A | inverter, four fingers | 7 | 3.36 | 15.523 |
| `urmux_buf_2` | Y = A | input inverter, output inverter two fingers | 6 | 2.88 | 13.306 |
| `urmux_mux2ptl_2` | Y = S ? B : A | as `urmux_mux2ptl_1`, NMOS of I1 and output inverter two fingers, 12 devices | 12 | 5.76 | 26.611 |
| `urmux_mux2tg_1` | Y = S ? B : A | select inverter, two transmission gates, two-inverter output buffer, 10 devices | 10 | 4.80 | 22.176 |
| `urmux_ebufn_2` | Z = A while TE_B is low, floating while TE_B is high | enable inverter, data inverter, output stack two fingers, 12 devices | 8 | 3.84 | 17.741 |
| `urmux_mux2cpl_1` | Y = S ? B : A and Y_N = !Y on complementary inputs | four NMOS pass devices on two stacked gates, cross-coupled PMOS keepers, two output inverters, 10 devices | 11 | 5.28 | 24.394 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/urmux.toml` at commit 392352e,
which also passed drc, abutment, lvs, pex, lef and original for all nine cells, at commit
07304b7 for `urmux_mux2_2`, `urmux_inv_4` and `urmux_buf_2`, at commit 65fa095 for
`urmux_mux2ptl_2`, at commit 5bde415 (`signoff run signoff/urmux.toml -j 2`) for
`urmux_mux2tg_1`, and at commit bfdd0bf (`signoff run signoff/urmux.toml --only
drc,lvs,lef,abutment,original,pex -j 2`, all fifteen cells) for `urmux_ebufn_2`, and at commit
df991e5 (the same command, all sixteen cells) for `urmux_mux2cpl_1`. The kit's
`sg13g2_mux2_1` is 4.80 um by 3.78 um (18.144 um2). `urmux_mux2_1` is 2% smaller than it and
`urmux_mux2ptl_1` is 22% larger, so the pass-transistor cell misses its area goal (see below).
`urmux_mux2ptl_2` is 33% larger than the kit's `sg13g2_mux2_2` (19.958 um2) and misses its goal
too. `urmux_mux2tg_1` is 22% larger than `sg13g2_mux2_1`. The specification sets no area goal
for it, and its ten sites are the width that the plan gives it. `urmux_ebufn_2` is 2% smaller
than the kit's `sg13g2_ebufn_2` (4.80 um by 3.78 um, 18.144 um2) and meets its area goal. The
dual-rail `urmux_mux2cpl_1` is 34% larger than `sg13g2_mux2_1` and 10% larger than
`urmux_mux2ptl_1`, and it drives both Y and Y_N. The specification sets no area goal for it.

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
| `urmux_mux2ptl_1` | keeper MK | XB | 0.30/0.25 |
| `urmux_mux2ptl_1` | I2 N, P | XB | 1.20/0.13, 1.60/0.13 |
| `urmux_mux2_2` | as `urmux_mux2_1`, with the output N, P in two fingers | Z | 2 x 0.74/0.13, 2 x 0.92/0.13 |
| `urmux_inv_4` | N, P in four fingers | A | 4 x 0.80/0.13, 4 x 1.20/0.13 |
| `urmux_buf_2` | input inverter N, P | A | 0.64/0.13, 0.96/0.13 |
| `urmux_buf_2` | output inverter N, P in two fingers | YB | 2 x 0.80/0.13, 2 x 1.20/0.13 |
| `urmux_mux2ptl_2` | select inverter and pass devices as in `urmux_mux2ptl_1` | | |
| `urmux_mux2ptl_2` | I1 N in two fingers, P | X | 2 x 1.45/0.13, 0.15/0.13 |
| `urmux_mux2ptl_2` | keeper MK | XB | 0.45/0.25 |
| `urmux_mux2ptl_2` | I2 N, P in two fingers | XB | 2 x 0.75/0.13, 2 x 1.10/0.13 |
| `urmux_mux2tg_1` | select inverter N, P | S | 0.50/0.13, 0.75/0.13 |
| `urmux_mux2tg_1` | gate of A, N and P | nS, S | 0.80/0.13, 0.80/0.13 |
| `urmux_mux2tg_1` | gate of B, N and P | S, nS | 0.80/0.13, 0.80/0.13 |
| `urmux_mux2tg_1` | first buffer inverter N, P | X | 0.50/0.13, 0.75/0.13 |
| `urmux_mux2tg_1` | output inverter N, P | XB | 0.80/0.13, 1.20/0.13 |
| `urmux_ebufn_2` | enable inverter N, P | TE_B | 0.64/0.13, 1.00/0.13 |
| `urmux_ebufn_2` | data inverter N, P | A | 0.64/0.13, 1.00/0.13 |
| `urmux_ebufn_2` | stack N at VSS, P at VDD, two fingers | A_B | 2 x 0.74/0.13, 2 x 1.12/0.13 |
| `urmux_ebufn_2` | stack N, P beside Z, two fingers | TE, TE_B | 2 x 0.74/0.13, 2 x 1.12/0.13 |
| `urmux_mux2cpl_1` | pass devices MA, MB onto X | S_N, S | 0.50/0.13 |
| `urmux_mux2cpl_1` | pass devices MAN, MBN onto X_N | S_N, S | 0.50/0.13 |
| `urmux_mux2cpl_1` | keepers MPX on X, MPXN on X_N | X_N, X | 0.30/0.13 |
| `urmux_mux2cpl_1` | output inverter of Y N, P | X_N | 0.60/0.13, 0.88/0.13 |
| `urmux_mux2cpl_1` | output inverter of Y_N N, P | X | 0.60/0.13, 0.88/0.13 |

## Pins

| Cell | Metal2 tracks of the pins (x in um) |
|---|---|
| `urmux_mux2_1` | S 0.72, A 1.20, B 2.64, Y 3.60 |
| `urmux_mux2ptl_1` | S 0.72, A 1.68, B 2.64, Y 4.56 |
| `urmux_inv_1` | A 0.72, Y 1.20 |
| `urmux_mux2_2` | S 0.72, A 1.20, B 2.64, Y 3.60 |
| `urmux_inv_4` | A 0.24, Y 1.20 (its Metal1 also reaches the track at 2.16) |
| `urmux_buf_2` | A 0.24, Y 1.68 |
| `urmux_mux2ptl_2` | S 0.72, A 1.68, B 2.64, Y 5.04 |
| `urmux_mux2tg_1` | S 0.72, A 1.68, B 2.64, Y 4.56 |
| `urmux_ebufn_2` | A 0.24, Z 1.68, TE_B 3.12 |
| `urmux_mux2cpl_1` | A 0.24, A_N 0.72, S_N 1.20, B 1.68, S 2.16, B_N 2.64, Y_N 3.60, Y 4.56 |
| `urmux_tiehi`, `urmux_tielo` | HI or LO 1.20 |

VDD and VSS are the rails of every cell. Neither tie cell connects a gate to a rail. The tap and
fill cells have no other pins.

## Tap and fill cells

The tap ties the NWell to VDD with N+ diffusion in its upper half and the substrate to VSS with
P+ diffusion in its lower half. Every other row cell has pSD from y = 2.28 um to its top edge. The
tap once had no pSD in its upper half at all, so where `tapcell` put two taps in rows that share
VDD corner to corner, the pSD of the two rows met at that corner only, and the kit deck found
pSD.a and pSD.b there. The tap now carries a full-width pSD band along its VDD edge, and its N+
tie moved down below the band. Every cell then continues pSD along the whole VDD edge, whatever
meets it at a corner.

| Shape of `urmux_tap` (um) | Before (commit 5406ca3) | Now (commit 392352e) |
|---|---|---|
| pSD in the upper half | none | 0 to 0.96, y 4.31 to 4.62 (pSD.a 0.31) |
| N+ tie Activ | 0.24 to 0.72, y 3.53 to 4.51 | 0.24 to 0.72, y 3.30 to 4.28 (pSD.d1 0.03 below the band) |
| N+ tie contacts | three, y 3.60 to 4.44 | three, y 3.37 to 4.21 |
| pSD over the P+ tie | 0.21 to 0.75, y 0.16 to 1.20 | unchanged |
| P+ tie Activ | 0.24 to 0.72, y 0.19 to 1.17 | unchanged |

A fill cell is the frame of the row template and nothing else: the rails, NWell from y = 2.10 um to
4.93 um and pSD from y = 2.28 um to the top edge, over one, two or four sites. Its LEF class is
CORE SPACER, and each Liberty file gives its area and its two supply pins. An empty site between
two cells leaves a 0.48 um space between their NWells, which breaks NW.b (0.62 um), so every empty
site of a block must be filled. The stated bench `benches/fill_supply.sp` measures the current from
VDD to VSS through each fill cell at the corner's supply and 10% above it, and the rows
`fill1_vdd_current` to `fill4_vdd_current_high` bound it at 1 nA at every corner at -40, 25 and
125 C, as the rows of the tap do.

Until a routed block exists, both changes were shown on GDS arrays built outside the repository
and run through the kit deck (`run_drc.py --no_density`, KLayout 0.30.8), once with the tap of
commit 5406ca3 and once with the cells of commit 392352e. The corner array has four rows (N, FS,
N, FS) of 143 sites with 24 tap pairs meeting corner to corner, eight across each of the three
shared rails, among `urmux_inv_1`, `urmux_mux2_1`, `urmux_mux2ptl_1`, the tie cells and the fill
cells. Each pair has one tap N or FN in an unflipped row and one FS or S in a flipped row, in all
four combinations and on both diagonals. The probe array places cells
where OpenROAD's `tapcell` with the template's line and `filler_placement` put them on the
floorplan of `tests/test_taps.py`, which has one such corner. The gap array has four rows with
seven one-site holes each, empty or filled by `urmux_fill_1`.

| Array | Tap before | Tap now |
|---|---|---|
| corner, 24 pairs | 32 pSD.a, 32 pSD.b (two of each at the 16 corners on VDD, none at the 8 on VSS) | none |
| probe floorplan, filled | 2 pSD.a, 2 pSD.b (at x = 39.84 um on the VDD rail of rows 0 and 1) | none |

| Array | Holes empty | Holes filled |
|---|---|---|
| gap, 28 one-site holes | 8 NW.b, 10 NW.b1, 20 LU.a | none |

## Pin access

A router reaches a pin with a Via1 on the pin's Metal2 track. Such a via is legal where its Metal1
pad keeps M1.b (0.18 um) to every other Metal1 of the cell, rails included, leaves no notch or
sliver in the pin's own Metal1 and stays 0.09 um inside the cell's left and right edges. The kit's
technology LEF offers three single-cut Via1 pads (0.21 by 0.29 um, 0.29 by 0.21 um and 0.29 by
0.29 um). An access point is a crossing of a Metal2 track and a Metal1 track inside the pin where
at least one of them fits. Every signal pin must have one in every orientation, and a pin with
fewer than two is listed in `signoff/pending` as `plan:access:CELL.PIN`.

`make pinaccess` (run by `make check`) counts the points of every pin from the drawn GDS in the
orientations N, FN, FS and S, prints a table and fails when a pin has none or when the pending
list does not match the pins with fewer than two. The track grid is symmetric about both cell
axes, so every pin has the same count in all four orientations. `tests/test_pinaccess.py` places
every cell in every orientation in OpenROAD, runs the detailed router's own `pin_access` and
compares the on-track Via1 points that OpenROAD keeps with the probe's, pin by pin.

The table is the output of `python -m urmux.pinaccess --markdown` on the six cells at commit
98dac06. It lists the points of each pin in N, in um from the cell's lower left corner, and the
count in each orientation. No pin has fewer than two, so `signoff/pending` has no access row. At
the same commit, `tests/test_pinaccess.py` found exactly these points with OpenROAD on all 12
signal pins in all four orientations. The earlier layout of S, kept as the fault
`ptl_s_access_blocked`, gave S no point in the probe and `DRT-0073` in OpenROAD. The last eight
rows, of the cells with more than one finger, are the output of the same command at commit
07304b7, where `tests/test_pinaccess.py` again found the same points with OpenROAD on all 20
signal pins. The fewest points of a new pin are the two of A and B of `urmux_mux2_2`, which are
drawn as in `urmux_mux2_1`. The four rows of `urmux_mux2ptl_2` are the output of `make
pinaccess` at commit c659df5, which passed with no access row in `signoff/pending`, and
`.venv/bin/python -m pytest -q tests` at commit 65fa095 found the same points with OpenROAD in
`tests/test_pinaccess.py`. Its S has two points, as S of `urmux_mux2ptl_1`, and its Y four. The last four rows, of
`urmux_mux2tg_1`, are the output of the same command at commit 5bde415, where `make pinaccess`
passed with no access row in `signoff/pending`, and where `tests/test_pinaccess.py` at commit
238ea81, whose GDS is the same, found the same points with OpenROAD. Its S has two points, and A
and B, which are whole contact columns from the NMOS to the PMOS, have seven each. The three
rows of `urmux_ebufn_2` are the output of the same command at commit bfdd0bf, where `make
pinaccess` passed with no access row in `signoff/pending` and `tests/test_pinaccess.py` found the
same points with OpenROAD. Its fewest are the three of TE_B. The eight rows of `urmux_mux2cpl_1`
are the output of the same command at commit df991e5, where `make pinaccess` passed with no access
row in `signoff/pending` and `tests/test_pinaccess.py` found the same points with OpenROAD. A_N, B,
B_N, S and S_N have two points each. A also has a point on the track at x = 0.72 um, where its
Metal1 covers its contact column.

| Cell | Pin | Access points in N (x, y in um) | N | FN | FS | S |
|---|---|---|---|---|---|---|
| `urmux_inv_1` | A | (0.72, 1.47), (0.72, 1.89), (0.72, 2.31), (0.72, 2.73) | 4 | 4 | 4 | 4 |
| `urmux_inv_1` | Y | (1.20, 0.63), (1.20, 1.05), (1.20, 1.47), (1.20, 1.89), (1.20, 2.31), (1.20, 2.73), (1.20, 3.15), (1.20, 3.57), (1.20, 3.99) | 9 | 9 | 9 | 9 |
| `urmux_tiehi` | HI | (1.20, 2.73), (1.20, 3.15), (1.20, 3.57), (1.20, 3.99) | 4 | 4 | 4 | 4 |
| `urmux_tielo` | LO | (1.20, 0.63), (1.20, 1.05), (1.20, 1.47) | 3 | 3 | 3 | 3 |
| `urmux_mux2_1` | A | (1.20, 1.89), (1.20, 2.31) | 2 | 2 | 2 | 2 |
| `urmux_mux2_1` | B | (2.64, 2.31), (2.64, 2.73) | 2 | 2 | 2 | 2 |
| `urmux_mux2_1` | S | (0.72, 1.89), (0.72, 2.31), (0.72, 2.73) | 3 | 3 | 3 | 3 |
| `urmux_mux2_1` | Y | (3.60, 0.63), (3.60, 1.05), (3.60, 1.47), (3.60, 1.89), (3.60, 2.31), (3.60, 2.73), (3.60, 3.15), (3.60, 3.57), (3.60, 3.99) | 9 | 9 | 9 | 9 |
| `urmux_mux2ptl_1` | A | (1.68, 0.63), (1.68, 1.05), (1.68, 1.47) | 3 | 3 | 3 | 3 |
| `urmux_mux2ptl_1` | B | (2.64, 0.63), (2.64, 1.05), (2.64, 1.47) | 3 | 3 | 3 | 3 |
| `urmux_mux2ptl_1` | S | (0.72, 2.31), (0.72, 2.73) | 2 | 2 | 2 | 2 |
| `urmux_mux2ptl_1` | Y | (4.56, 0.63), (4.56, 1.05), (4.56, 1.47), (4.56, 1.89), (4.56, 2.31), (4.56, 2.73), (4.56, 3.15), (4.56, 3.57), (4.56, 3.99) | 9 | 9 | 9 | 9 |
| `urmux_mux2_2` | A | (1.20, 1.89), (1.20, 2.31) | 2 | 2 | 2 | 2 |
| `urmux_mux2_2` | B | (2.64, 2.31), (2.64, 2.73) | 2 | 2 | 2 | 2 |
| `urmux_mux2_2` | S | (0.72, 1.89), (0.72, 2.31), (0.72, 2.73) | 3 | 3 | 3 | 3 |
| `urmux_mux2_2` | Y | (3.60, 1.47), (3.60, 1.89), (3.60, 2.31), (3.60, 2.73), (3.60, 3.15) | 5 | 5 | 5 | 5 |
| `urmux_inv_4` | A | (0.24, 1.47), (0.24, 1.89), (0.24, 2.31), (0.24, 2.73) | 4 | 4 | 4 | 4 |
| `urmux_inv_4` | Y | (1.20, 0.63), (2.16, 0.63), (1.20, 1.05), (2.16, 1.05), (1.20, 1.47), (2.16, 1.47), (1.20, 1.89), (2.16, 1.89), (1.20, 2.31), (2.16, 2.31), (1.20, 2.73), (2.16, 2.73), (1.20, 3.15), (2.16, 3.15), (1.20, 3.57), (2.16, 3.57), (1.20, 3.99), (2.16, 3.99) | 18 | 18 | 18 | 18 |
| `urmux_buf_2` | A | (0.24, 1.47), (0.24, 1.89), (0.24, 2.31), (0.24, 2.73) | 4 | 4 | 4 | 4 |
| `urmux_buf_2` | Y | (1.68, 0.63), (1.68, 1.05), (1.68, 1.47), (1.68, 2.73), (1.68, 3.15), (1.68, 3.57), (1.68, 3.99) | 7 | 7 | 7 | 7 |
| `urmux_mux2ptl_2` | A | (1.68, 0.63), (1.68, 1.05), (1.68, 1.47) | 3 | 3 | 3 | 3 |
| `urmux_mux2ptl_2` | B | (2.64, 0.63), (2.64, 1.05), (2.64, 1.47) | 3 | 3 | 3 | 3 |
| `urmux_mux2ptl_2` | S | (0.72, 2.31), (0.72, 2.73) | 2 | 2 | 2 | 2 |
| `urmux_mux2ptl_2` | Y | (5.04, 1.47), (5.04, 1.89), (5.04, 2.31), (5.04, 2.73) | 4 | 4 | 4 | 4 |
| `urmux_mux2tg_1` | A | (1.68, 1.05), (1.68, 1.47), (1.68, 1.89), (1.68, 2.31), (1.68, 2.73), (1.68, 3.15), (1.68, 3.57) | 7 | 7 | 7 | 7 |
| `urmux_mux2tg_1` | B | (2.64, 1.05), (2.64, 1.47), (2.64, 1.89), (2.64, 2.31), (2.64, 2.73), (2.64, 3.15), (2.64, 3.57) | 7 | 7 | 7 | 7 |
| `urmux_mux2tg_1` | S | (0.72, 1.89), (0.72, 2.31) | 2 | 2 | 2 | 2 |
| `urmux_mux2tg_1` | Y | (4.56, 0.63), (4.56, 1.05), (4.56, 1.47), (4.56, 1.89), (4.56, 2.31), (4.56, 2.73), (4.56, 3.15), (4.56, 3.57), (4.56, 3.99) | 9 | 9 | 9 | 9 |
| `urmux_ebufn_2` | A | (0.24, 1.47), (0.24, 1.89), (0.24, 2.31), (0.24, 2.73) | 4 | 4 | 4 | 4 |
| `urmux_ebufn_2` | TE_B | (3.12, 1.89), (3.12, 2.31), (3.12, 2.73) | 3 | 3 | 3 | 3 |
| `urmux_ebufn_2` | Z | (1.68, 1.05), (1.68, 1.47), (1.68, 1.89), (1.68, 2.31), (1.68, 2.73), (1.68, 3.15) | 6 | 6 | 6 | 6 |
| `urmux_mux2cpl_1` | A | (0.24, 1.47), (0.72, 1.47), (0.24, 1.89) | 3 | 3 | 3 | 3 |
| `urmux_mux2cpl_1` | A_N | (0.72, 0.63), (0.72, 1.05) | 2 | 2 | 2 | 2 |
| `urmux_mux2cpl_1` | B | (1.68, 1.47), (1.68, 1.89) | 2 | 2 | 2 | 2 |
| `urmux_mux2cpl_1` | B_N | (2.64, 0.63), (2.64, 1.05) | 2 | 2 | 2 | 2 |
| `urmux_mux2cpl_1` | S | (2.16, 2.73), (2.16, 3.15) | 2 | 2 | 2 | 2 |
| `urmux_mux2cpl_1` | S_N | (1.20, 2.73), (1.20, 3.15) | 2 | 2 | 2 | 2 |
| `urmux_mux2cpl_1` | Y | (4.56, 0.63), (4.56, 2.73), (4.56, 3.15), (4.56, 3.57) | 4 | 4 | 4 | 4 |
| `urmux_mux2cpl_1` | Y_N | (3.60, 0.63), (3.60, 1.05), (3.60, 3.15), (3.60, 3.57) | 4 | 4 | 4 | 4 |

## Static CMOS MUX2

The cell is one diffusion strip: SB | S | V | A | . | SB/S | Z | S/SB | . | B | V | Z | Y, where V
is a shared rail contact and a dot an uncontacted series node. The core pulls Z down through A with
SB or B with S, and up through A with S or B with SB, so both networks are series stacks and the
two select columns next to Z cross over (NMOS SB and PMOS S on the left, NMOS S and PMOS SB on the
right). S crosses under Z in poly and SB over it in Metal1. Z reaches the output gate twice, once
from each drain, so Metal1 can pass between the two branches. This is what fits the cell into
eight sites.

SB runs from the select inverter to the crossed columns at y = 1.405 to 1.565 um, 0.115 um lower
than the crossing itself needs, so that a Via1 pad on the lowest Metal1 track of pin A (y = 1.89 um)
keeps M1.b to it. The low branch of Z therefore leaves its drain column at the contacts and climbs
to the output gate's level only 0.17 um past SB's lower corner. A's gate contact sits at
y = 2.345 um, high enough that its Metal1 cover leaves no notch above that pad. A thus has access
points on both of its Metal1 tracks.

## Cells with more than one finger

The inverter, buffer and both MUX2 families draw their output stage in as many fingers as the
parameter `fingers` asks. The fingers share one diffusion strip, whose contact columns take
turns as rail sources and as drains, with a gate at the contacted pitch (0.51 um) between each
pair. Every gate runs the full height of the cell, so each finger has an NMOS and a PMOS. An
inverter or MUX2 with one finger is drawn exactly as before.

An inverter with more than one finger is drawn as V | Y | V | Y | V with A on the first Metal2
track (x = 0.24 um), left of the diffusion. A poly bar at y = 2.10 um joins every gate to A's
contact, and the drain columns are joined in Metal1 at the same height, between the diffusions,
where the rail straps of the source columns leave room. The first drain column lies on the Metal2
track at x = 1.20 um and is pin Y. P+ diffusion stays 0.31 um from a side edge (NW.c), so four
fingers (five contact columns, 2.34 um of diffusion) need seven sites, where the kit's
`sg13g2_inv_4` takes 2.88 um on its own 3.78 um row.

The buffer is one strip YB | A | V | YB | Y | YB | V. The input inverter shares its source column
with the first output finger, and its diffusion is narrower (0.64 um NMOS and 0.96 um PMOS)
than that of the output fingers. YB leaves the input inverter's drain column in Metal1 between the
diffusions, crosses the shared source column there and reaches the output gates through a poly
contact beside the first of them. Y is pinned on its drain column, on the Metal2 track at
x = 1.68 um. Six sites hold the strip, and five would need the P+ diffusion 0.05 um nearer a side
edge. YB's drain column runs the full height of the cell 0.26 um from A's track, so a first
drawing with a full-height pin A coupled 0.63 fF to YB, which counts twice in A's capacitance. Pin
A therefore spans only the four Metal1 tracks around the poly bar, as A of `urmux_inv_1` does.
That cut the coupling to 0.38 fF and A's capacitance from 4.16 to 3.50 fF at tt (0.66 fF at each
corner).

`urmux_mux2_2` is `urmux_mux2_1` with a second output finger and a rail source column right of Y,
in nine sites (19.958 um2, the area of the kit's `sg13g2_mux2_2`). A poly bar at the height of
Z's low branch joins the second output gate to the first. The drain column of Y passes the ends
of Z's two branches at 0.13 um, so the Y wiring rises 0.18 um right of them (from x = 3.265 um)
and widens between the diffusions into pin Y on the track at x = 3.60 um. The pin spans
y = 1.145 to 3.385 um, the room that the rail straps of the new source column leave it, and has
five access points where `urmux_mux2_1` has nine. The pins S, A and B are drawn as in
`urmux_mux2_1`.

The pass-transistor MUX2 with two output fingers has a second finger of I2 and a rail source
column right of Y. A poly bar at the height of XB's route to I2 joins the second output gate to
the first. XB ends 0.045 um left of Y's drain column, so the Y wiring rises 0.18 um right of that
end and widens between the diffusions into pin Y on a Metal2 track, within the room that the rail
straps of the new source column leave it. Pin Y takes the first track that does not lie left of
the centre of the first output drain column, so that Y's Metal1 covers its contacts, which is the
track at x = 4.56 um unless I1 has a second NMOS finger. With
I1 as in `urmux_mux2ptl_1`, the diffusion of the second output finger would end 5.00 um from the
left edge, and with the side keep-out of P+ diffusion (0.31 um) the cell would need 5.31 um, 0.03
um more than eleven sites. The generator therefore slides the pass pair, the keeper and the
restorer strip left by the amount that the last site lacks, into the room beside the select
inverter. They can slide 0.055 um at most, and a cell that needs more takes another site. Pin A
stays on its Metal2 track while its contact column slides, so its Metal1 widens by the slide, and
at 0.30 um it would need the kit's wide-metal spacing (M1.e, 0.22 um) to X's column, which lies
0.27 um minus the slide from it. The keeper's diffusion alone would allow 0.115 um. In
`urmux_mux2ptl_1` and `urmux_mux2ptl_2` nothing slides. `urmux_mux2ptl_2` also has a second NMOS
finger in I1, whose layout is described under Two output fingers below. `tests/test_fingers.py` compares every
shape and label of `urmux_mux2ptl_1` with a listing written from the generator of commit 00842c5,
before the fingers, and they are equal. The pins S, A and B are drawn as in `urmux_mux2ptl_1`.

## Restoring pass-transistor MUX2

An inverter makes nS from S. NMOS MA (gate nS) passes A and MB (gate S) passes B onto X. I1 turns X
into XB, the keeper MK (gate XB) pulls X to VDD once XB is low, and I2 drives Y from XB. The pass
devices bring X only to about VDD minus a threshold, so I1 is skewed to switch low and the cell has
two margins, both of which must be at least 50 mV.

The Metal1 link that carries nS from the select inverter's drains to MA's gate contact runs at
x = 1.045 to 1.205 um. It is 0.18 um from the right edge of a 0.29 um wide Via1 pad on the Metal2
track of S (x = 0.72 um), so S has access points at y = 2.31 and 2.73 um with every kit pad.

| Margin | Definition |
|---|---|
| Restore | I1's switching point lies below the level that the pass device alone gives X 1 ns after a step on A, with the keeper removed |
| Fight | an `urmux_inv_1` driving A low through MA pulls X below I1's switching point while the keeper is held fully on |

`python -m urmux.restorer` runs `benches/ptl_restorer.sp` on the schematic of each
pass-transistor MUX2 at tt, ss and, for the second review's slow-NMOS fast-PMOS case, sf, each at
-40, 25 and 125 C, and names the cell in every row. Its benches, run at commit
d7d4689 with the sizes of the table above through the module's own functions with two workers,
printed:

| Corner | VDD (V) | T (C) | I1 switching point (V) | X at 1 ns (V) | X in the fight (V) | Restore margin (mV) | Fight margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 0.493 | 0.729 | 0.050 | 235 | 443 |
| tt | 1.20 | 25 | 0.461 | 0.775 | 0.048 | 314 | 413 |
| tt | 1.20 | 125 | 0.409 | 0.848 | 0.053 | 439 | 356 |
| ss | 1.08 | -40 | 0.483 | 0.544 | 0.041 | 60 | 442 |
| ss | 1.08 | 25 | 0.458 | 0.573 | 0.039 | 115 | 420 |
| ss | 1.08 | 125 | 0.413 | 0.672 | 0.042 | 259 | 370 |
| sf | 1.08 | -40 | 0.493 | 0.572 | 0.052 | 79 | 441 |
| sf | 1.08 | 25 | 0.465 | 0.616 | 0.050 | 151 | 415 |
| sf | 1.08 | 125 | 0.416 | 0.703 | 0.054 | 287 | 362 |

The restore margin is smallest at ss and -40 C (60 mV). I1's PMOS is 0.15 um wide, which is
narrower than a contact, so its diffusion widens at the contacts. I1's NMOS and the pass devices
are 1.45 um wide, as wide as the NMOS region allows, because narrower ones left the ss, -40 C
restore margin between 30 and 45 mV in the sizing runs. Those wide NMOS devices need three
separate diffusion strips (pass pair, I1 with I2, select inverter), which is why the cell takes ten
sites.

I2 (1.20/0.13 um and 1.60/0.13 um) and the keeper (0.30/0.25 um) were sized for the chain rows.
A stronger I2 brings the rising A to Y arcs closer to their tables and lets a MUX2 that drives the
next one's A win the keeper fight sooner, but it loads XB, which slows the restore of X at ss and
-40 C. The shorter keeper gives part of that time back. With the earlier sizes (I2 0.80/1.20 um,
keeper 0.30/0.30 um) the worst of 30 mismatch samples restored X in 2.715 ns, and with these it
takes 2.576 ns. The document Chain timing gives every attempt.

The cell's area is 22.176 um2 against the goal of 18.144 um2 (the kit's `sg13g2_mux2_1`), 22%
over. Eight sites would need the pass pair at one cell end, and then either nS or X would have to
cross two Metal1 walls, which the drawn topology does not do. The goal stays open in
`signoff/pending`.

### Two output fingers

`urmux_mux2ptl_2` keeps the select inverter and the pass devices of `urmux_mux2ptl_1`, which
already fill the NMOS region, and differs in I1, the keeper and I2. I2 has two fingers of
0.75/1.10 um, together about the output stage of the kit's `sg13g2_mux2_2` (1.48/2.24 um in two
fingers). I1 has its NMOS in two fingers of 1.45/0.13 um and one PMOS of 0.15/0.13 um, and the
keeper is 0.45/0.25 um.

XB carries both output gates. At ss and -40 C, where X sits only about 60 mV above I1's switching
point, the time X takes to restore is set by the current of I1's NMOS into the load of XB, and the
falling output waits for I1's PMOS to lift XB against the output fingers. The second NMOS finger
doubles the current that pulls XB down, and the short PMOS lifts XB sooner, so the cell drives
harder than `urmux_mux2ptl_1` on both edges (see Drive strengths beside the kit).

The restore margin decided the PMOS. The second gate on X lowers the level that the pass device
alone gives X 1 ns after a step on A at ss and -40 C, from 0.546 V in the cell of commit 7d8c839
to 0.527 V. With I1's PMOS also
in two fingers of 0.15/0.26 um, the switching point stays at 0.483 V and the restore margin is
44 mV, under the 50 mV limit. The PMOS is already as narrow as the kit allows, and a longer one
hardly moves the switching point (0.483, 0.482 and 0.481 V at 0.30, 0.34 and 0.38 um in two
fingers). One PMOS of 0.15/0.26 um lowers it to 0.470 V, a 57 mV margin, but then the falling
output is about 20% slower than that of `urmux_mux2ptl_1`. One PMOS of 0.15/0.13 um switches at
0.467 V at ss and -40 C and still lifts XB fast enough that the falling output is about 30% faster
than that of `urmux_mux2ptl_1` at tt. At sf, where the PMOS is fast, it switches at 0.494 V, 62 mV
under the level of X.

The keeper then sets the restore time with mismatch. A wider keeper closes the loop sooner once
XB starts to fall, but a falling A or B must pull X down against it, which slows the falling output
and raises the capacitance of A and B. The keeper of 0.45/0.25 um leaves the worst of 30 samples
0.49 ns under the 3.0 ns limit, more than the 0.3 ns by which the worst sample moves when the
extracted devices are renumbered (see below).

The sizes were chosen in runs that were not committed. The margins come from the restorer bench
on the schematic. The delays are A to Y at 0.0966 ns input slew and 23.4 fF, the slower of the two
side states, from the characteriser's table deck on the extracted netlists, as a ratio to
`urmux_mux2ptl_1` (below 1 is faster). The restore times come from `signoff sim signoff/urmux.toml
ptl_swing --corner ss_cold --samples 30 --at temp=-40 -j 2`. Where a size was tried without
redrawing, the extracted netlist was edited to it. Every run has I2 in two fingers of
0.75/1.10 um and I1's NMOS in two fingers of 1.45/0.13 um.

| I1 PMOS (um) | Keeper (um) | Netlist | Sites | Restore margin, ss / sf, -40 C (mV) | Rise, tt / ss_cold | Fall, tt / ss_cold | X restore, no mismatch (ns) | Worst of 30 samples (ns) |
|---|---|---|---|---|---|---|---|---|
| 2 x 0.15/0.26 | 0.30/0.25 | drawn, both devices of I1 in two fingers | 13 | 44 / 60 | 0.890 / 0.973 | 0.753 / 0.754 | not run | not run |
| 0.15/0.26 | 0.30/0.25 | first row's, one PMOS removed | not drawn | 57 / 80 | 0.867 / 0.945 | 1.202 / 1.218 | not run | not run |
| 0.15/0.13 | 0.30/0.25 | second row's, PMOS shortened | not drawn | 60 / 62 | 0.857 / 0.920 | 0.677 / 0.783 | not run | not run |
| 0.15/0.13 | 0.30/0.25 | drawn | 12 | 60 / 62 | 0.858 / 0.919 | 0.681 / 0.788 | 1.993 | 2.705 (sample 9) |
| 0.15/0.13 | 0.60/0.25 | drawn | 12 | 60 / 62 | 0.869 / 0.891 | 0.722 / 0.837 | 1.770 | 2.488 (sample 16) |
| 0.15/0.13 | 0.45/0.25 | drawn | 12 | 60 / 62 | 0.863 / 0.900 | 0.701 / 0.812 | 1.843 | 2.510 (sample 9) |

The first row was drawn by a generator that placed both devices of I1 in two fingers and was not
committed. The cell has the sizes of the last row. Its restore margins in the table below equal
those of the sizing runs.

The second NMOS finger of I1 lies left of XB, so the restorer strip reads
V | X | XB | X | V | XB | Y | XB | V. Its gate carries no PMOS and ends in the poly jog of X, which
runs on under XB to the gate of I1 that has one. The new rail column has only a VSS strap, so XB's
Metal1 route to the keeper crosses it between the diffusions. The finger adds one contacted pitch
(0.51 um) to the strip, and the PMOS of 0.13 um length takes 0.13 um less than one of 0.26 um, so
the diffusion ends 5.38 um from the left edge. With the side keep-out of P+ diffusion the cell
needs 5.69 um, which twelve sites hold without sliding. The first output drain column lies at
x = 4.72 um, so pin Y moves to the Metal2 track at x = 5.04 um. The pin spans y = 1.155 to
3.12 um between the rail straps of the second output finger's source column and has four access
points.

The restorer margins of both cells, printed by `python -m urmux.restorer --cells
urmux_mux2ptl_1,urmux_mux2ptl_2 --workers 1` at commit c659df5, are these for `urmux_mux2ptl_2`.
The rows of `urmux_mux2ptl_1` equal the table of the section above. The restore margin is
smallest at ss and -40 C (60 mV, as for `urmux_mux2ptl_1`), and at sf and -40 C it is 17 mV
smaller than that of `urmux_mux2ptl_1`, because the short PMOS is strong at sf.

| Corner | VDD (V) | T (C) | I1 switching point (V) | X at 1 ns (V) | X in the fight (V) | Restore margin (mV) | Fight margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 0.494 | 0.715 | 0.074 | 222 | 420 |
| tt | 1.20 | 25 | 0.466 | 0.761 | 0.071 | 296 | 394 |
| tt | 1.20 | 125 | 0.419 | 0.831 | 0.079 | 412 | 341 |
| ss | 1.08 | -40 | 0.467 | 0.527 | 0.062 | 60 | 405 |
| ss | 1.08 | 25 | 0.447 | 0.551 | 0.059 | 104 | 388 |
| ss | 1.08 | 125 | 0.409 | 0.655 | 0.064 | 247 | 344 |
| sf | 1.08 | -40 | 0.494 | 0.556 | 0.078 | 62 | 415 |
| sf | 1.08 | 25 | 0.469 | 0.598 | 0.074 | 129 | 394 |
| sf | 1.08 | 125 | 0.426 | 0.686 | 0.082 | 260 | 344 |

The cell's area is 26.611 um2 against the goal of 19.958 um2 (the kit's `sg13g2_mux2_2`), 33%
over, in twelve sites where the goal allows nine. Twelve sites are the fewest that hold the
second NMOS finger of I1. The goal stays open in `signoff/pending`.

#### Sizing of commit 7d8c839 (history)

The cell of commit 7d8c839 kept the select inverter, the pass devices and I1 of
`urmux_mux2ptl_1` and differed in I2 and the keeper. Its sizes were chosen with the deck of
`ptl_swing` at ss_cold as `signoff sim signoff/urmux.toml ptl_swing --corner ss_cold` writes it, on
the extracted cell, in runs that were not committed. Where a size was tried without redrawing, the
extracted netlist was edited to it.

| I2 fingers (um) | Keeper (um) | Netlist | X restore, no mismatch (ns) | Worst of 30 samples (ns) |
|---|---|---|---|---|
| 2 x 1.20/1.60 | 0.30/0.25 | drawn | 2.485 | 3.332 |
| 2 x 1.20/1.60 | 0.45/0.25 | first row's, edited | 2.336 | 3.145 (samples 9, 16 and 28 only) |
| 2 x 0.90/1.20 | 0.30/0.25 | first row's, edited | 2.281 | 3.053 (samples 9, 16 and 28 only) |
| 2 x 0.90/1.20 | 0.60/0.25 | first row's, edited | 2.098 | 2.831 |
| 2 x 0.90/1.20 | 0.60/0.25 | drawn | 2.108 | 3.008 |
| 2 x 0.75/1.10 | 0.60/0.25 | fifth row's, edited | 2.039 | 2.910 |
| 2 x 0.75/1.10 | 0.60/0.25 | drawn | 2.043 | 2.627 |
| 2 x 0.75/1.10 | 0.30/0.25 | seventh row's, edited | 2.219 | 2.832 |
| 2 x 0.75/1.10 | 0.45/0.25 | seventh row's, edited | 2.095 | 2.686 |

On the first drawn cell, a keeper 0.15 or 0.20 um long instead of 0.25 um moved the worst of
samples 9, 16 and 28 by less than 0.05 ns, and I1's PMOS 0.30 or 0.34 um long instead of 0.26 um
made it slower by up to 0.03 ns. Redrawing renumbers the extracted devices, and each device then
draws other mismatch, so the same sizes gave 2.910 ns on one netlist and 2.627 ns on the other.
The worst of 30 samples is therefore known only to about 0.3 ns. The cell of that commit had the
sizes of the seventh row and, of the cells drawn then, the shortest restore time, with and without
mismatch.

The wider keeper had a price. A falling A or B must pull X down against it, and with the keeper
twice as wide their capacitance, the charge that the driving ramp delivers, was 22.8 and 23.0 fF
at tt where `urmux_mux2ptl_1` has 14.7 and 14.9 fF. At the input slew of 0.0966 ns the falling
output was slower than that of `urmux_mux2ptl_1` at every load of the table, because the keeper
fights longer and I1, the same as in the one-finger cell, lifts XB with its 0.15 um PMOS against
two output fingers. The rising output was faster than that of `urmux_mux2ptl_1` only from about
65 fF at tt and 180 fF at ss and -40 C. An I1 with its NMOS in two fingers and a PMOS twice as
strong would lift XB faster at the same switching point. That cell was not drawn then.

The restorer margins of both cells, printed by `python -m urmux.restorer --workers 2` at commit
7d8c839, were these for that `urmux_mux2ptl_2`. The rows of `urmux_mux2ptl_1` equal the table
above. The fight margin was 41 to 56 mV smaller than that of `urmux_mux2ptl_1`, because of the
wider keeper, and the restore margin was again smallest at ss and -40 C.

| Corner | VDD (V) | T (C) | I1 switching point (V) | X at 1 ns (V) | X in the fight (V) | Restore margin (mV) | Fight margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 0.493 | 0.727 | 0.099 | 234 | 394 |
| tt | 1.20 | 25 | 0.461 | 0.774 | 0.095 | 313 | 366 |
| tt | 1.20 | 125 | 0.409 | 0.847 | 0.105 | 438 | 304 |
| ss | 1.08 | -40 | 0.483 | 0.546 | 0.085 | 63 | 399 |
| ss | 1.08 | 25 | 0.458 | 0.581 | 0.080 | 122 | 379 |
| ss | 1.08 | 125 | 0.413 | 0.669 | 0.087 | 256 | 326 |
| sf | 1.08 | -40 | 0.493 | 0.574 | 0.107 | 81 | 386 |
| sf | 1.08 | 25 | 0.465 | 0.608 | 0.100 | 144 | 364 |
| sf | 1.08 | 125 | 0.416 | 0.701 | 0.110 | 285 | 306 |

That cell's area was 24.394 um2, 22% over the goal of 19.958 um2, in eleven sites.

The swing bench `benches/ptl_swing.sp` and its results are described in `doc/ptl_swing.md`.

## Transmission-gate MUX2

An inverter makes nS from S inside the cell. The gate of A, an NMOS with gate nS beside a PMOS
with gate S, passes A onto the internal node X, and the gate of B (NMOS with gate S, PMOS with
gate nS) passes B. A first inverter turns X into XB and the output inverter drives Y from XB, so
Y = X. Both switches pass a full swing, so the cell needs no keeper, and the two inverters keep
the drive of Y independent of the cell that drives A or B.

The cell has three diffusion strips, V | S | nS for the select inverter, A | nS/S | X | S/nS | B
for the two gates and XB | X | V | XB | Y for the buffer. The two gate columns of the pair cross
over as in the static CMOS MUX2, with nS over the NMOS and S over the PMOS on the left and the
reverse on the right. S reaches the PMOS of the left column and the NMOS of the right one by one
poly line between the diffusions, which passes under the Metal1 of nS, A and X. Between the two
columns nS would have to cross both that line and the Metal1 of X, so it takes two other ways. It
reaches the NMOS of the left column by poly from a contact beside the select inverter, under A,
and the PMOS of the right column by a Metal1 run along the VDD rail, above the pair's PMOS. X
leaves the pair below its NMOS and runs along the VSS rail, under the contacts of B and XB, to a
gate contact below the first inverter's NMOS. The pair's NMOS therefore starts at y = 0.76 um,
its PMOS ends at 3.76 um, and the first inverter's NMOS starts at 0.79 um.

Each run is longer than 1 um beside a rail, so it keeps 0.22 um from the rail (M1.e) where other
signal Metal1 keeps 0.18 um. The first inverter's NMOS is wider than the output stage's at its top
and its diffusion runs on to the output gate, so that its source keeps the kit's extension past
the gate (Act.c). The output stage shares one source contact with the first inverter, which needs
an output NMOS of at least 0.79 um. The generator refuses a narrower one, and it refuses pass
widths above 1.02 um, which leave no room for the select lines between the pair's diffusions.

A and B are the outer contact columns of the pair, on the Metal2 tracks at x = 1.68 and 2.64 um,
and each joins the NMOS and PMOS diffusion of its own gate. While a pin is selected, X and the
first inverter's gate also hang on it, so its capacitance is about 2.5 times that of A0 of
`sg13g2_mux2_1`. Y is pinned as in `urmux_mux2ptl_1`, and with more than one finger the output
stage grows to the right as in that cell. The three strips and the spaces between them take
4.69 um, so the cell has ten sites.

The section Beside the kit, by one method sets the cell beside the kit's `sg13g2_mux2_1`. At tt
it is 5% faster from A rising and 21% faster falling than the kit cell measured by the same decks,
and it leaks 29% less. A and B take 2.2 times the kit's input capacitance by the same method, for
the reason given above. Unlike the pass-transistor MUX2, the cell is hardly slower at ss and -40 C
than at ss and 125 C, because neither switch has to climb to a threshold-limited level.

## Tri-state buffer

An inverter makes TE from TE_B and another makes A_B from A. The output stack pulls Z up through two
PMOS in series (gates A_B and TE_B) and down through two NMOS in series (gates A_B and TE), in two
fingers that share Z. While TE_B is low both enable devices conduct and Z = A. While TE_B is high
both are off and Z floats, so another driver or a keeper on the net sets its level. Every device has
the width of its counterpart in the kit's `sg13g2_ebufn_2`, whose stack devices are the same widths
in two fingers.

The cell is one diffusion strip, A_B | A | V | A_B | . | TE/TE_B | Z | TE/TE_B | . | A_B | V | TE_B
| TE, where V is a shared rail contact and a dot an uncontacted series node. The data inverter and
the enable inverter share their source columns with the two stacks, and the strip is narrower under
the inverters (0.64 um NMOS and 1.00 um PMOS against 0.74 um and 1.12 um in the stacks). The A_B
gates stand at the rails and the enable gates beside Z, the reverse of the kit cell's stack. A
disabled Z therefore sees no inner stack node when A changes.

The two gate columns beside Z are split. Their NMOS halves (TE) are joined by a poly bar at y = 1.32
um and their PMOS halves (TE_B) by one at y = 2.94 um, each with its contact just right of Z's drain
column. The A_B bar joins the two outer gates at y = 2.13 um and passes between the split halves. Z
leaves its drains to the left, round the two contacts, and rises on the Metal2 track at x = 1.68 um,
where it is pinned from y = 0.85 to 3.41 um. TE runs from its bar under pin TE_B to the right end of
the cell and joins its NMOS and PMOS drains there, 0.18 um clear of the widest Via1 pad on TE_B's
track. TE_B is pinned on the track at x = 3.12 um, over the enable gate's contact and between the TE
run and the enable inverter's PMOS, and reaches its bar by Metal1 at the bar's height. A is brought
out on the first track by a poly line under the A_B drain column, as A of `urmux_buf_2`.

The strip holds five contact columns and six gates. Each inverter gate lies between two contact
columns at the contacted pitch (0.51 um), and the two gates of each stack lie 0.31 um apart on an
uncontacted node, so the outer contact columns are 2.66 um apart and the diffusion is 2.96 um long.
With the side keep-out of P+ diffusion (0.31 um) it fits eight sites with 0.26 um to spare. The A_B
drain column keeps 0.18 um from the widest Via1 pad on A's track, which fixes the left end, and the
enable inverter's diffusion then ends 0.385 um from the right edge. The generator draws the family
in two fingers only and refuses any other `fingers`. It also refuses inverters wider than the stack,
widths under 0.38 um (no drain contact clear of the rail) or beyond the device regions, and a stack
so wide that the TE, A_B and TE_B lines no longer fit between the diffusions.

### Timing of the tri-state buffer

The characteriser times the data arc A to Z with TE_B low, and two arcs from TE_B. The enable arc
(`three_state_enable`) starts with Z at the other rail, held there by an initial condition while
the driver is off, and rises with A high and falls with A low. The disable arc
(`three_state_disable`) is timed into a 10 kOhm resistor to the other rail beside the table load. It
runs from TE_B crossing half VDD to Z moving 10% of VDD from the rail it was driven to, and its slew
is Z's 20% to 80% time on its way through the resistor. The resistor's far end steps from the
driven rail to the other one as TE_B crosses half VDD. A resistor held at the other rail
throughout kept Z 0.2 V off its rail at tt, beyond the 10% mark, before the edge. Pin Z carries the
capacitance of the output with the driver off. The signoff `arcs` check simulates the enable arcs
and not the disable arcs, so `tests/test_tristate.py` holds the disable arc to a hand RC value: at
0.18 and 0.3 pF both edges lie between RC ln(1/0.9) and 15% above it (0.198 to 0.328 ns against
0.193 and 0.319 ns by hand), and the slews within 5% of RC ln 4.

At tt, 0.0966 ns and 23.4 fF the Liberty gives 0.171 / 0.155 ns from A to Z (rise / fall), 0.112 /
0.120 ns on enable and 0.055 / 0.033 ns on disable. The kit's `sg13g2_ebufn_2`, measured by the same
decks on its extracted layout, gives 0.158 / 0.143 ns from A, 0.121 / 0.132 ns on enable and 0.056 /
0.036 ns on disable, so the Urmux cell is 8% slower from A and 7% to 9% faster on enable (datasheet
`doc/cells/urmux_ebufn_2.md`, committed views of the commit that adds this paragraph). The cause of
the slower data path is the stack order described above.

## Pass-transistor MUX4 tree, sizing

A MUX4 tree puts two NMOS pass devices in series between each input and X: S0 picks one input of
each pair (A0 or A1 onto N0, A2 or A3 onto N1) and S1 picks N0 or N1 onto X, behind one restorer
I1 with its keeper MK and one output inverter I2. The tree is sized on its schematic before any
drawing, in `benches/mux4_sizing.sp` run by `python -m urmux.mux4_sizing`. An `urmux_inv_1` drives
A0 high with S0 and S1 low and 10 fF on Y, and the run measures the restore time (A0 crossing half
VDD to X reaching 0.95 VDD), the restore margin (the pass level of X 1 ns after a step of A0, with
the keeper off, less I1's switching point) and the fight margin (I1's switching point less the
level to which an `urmux_inv_1` holds X low through both pass devices against the keeper on), at
tt, ss and sf from -40 to 125 C, and the restore time in 30 mismatch samples at ss and -40 C. The
select inverters, I1's PMOS (0.15/0.26 um) and I2 (1.20/1.60 um) are those of `urmux_mux2ptl_1`.
Its run at commit 1d7f531 gave:

| Pass devices (um) | I1 NMOS (um) | Keeper (um) | Least restore margin (mV) | Least fight margin (mV) | Longest restore, no mismatch (ns) | Longest restore, 30 samples at ss, -40 C (ns) | Holds |
|---|---|---|---|---|---|---|---|
| 1.45 | 1.45 | 0.30/0.25 | 31 | 337 | 3.153 | 4.745 | no |
| 2.0 | 1.45 | 0.30/0.25 | 40 | 348 | 2.751 | 3.981 | no |
| 2.9 | 1.45 | 0.30/0.25 | 51 | 357 | 2.404 | 3.349 | no |
| 2.0 | 2.2 | 0.30/0.25 | 41 | 324 | 2.531 | 3.435 | no |
| 2.9 | 2.2 | 0.30/0.25 | 52 | 332 | 2.191 | 2.872 | yes |
| 2.0 | 2.9 | 0.30/0.25 | 41 | 307 | 2.480 | 3.241 | no |
| 2.9 | 2.9 | 0.30/0.25 | 52 | 316 | 2.135 | 2.702 | yes |

With the sizes of `urmux_mux2ptl_1` the tree restores X in 3.153 ns at ss and -40 C, as the design
review found (3.19 ns), and misses the restore margin by 19 mV. Only 2.9 um pass devices bring the
restore margin to 50 mV, and only with a stronger I1 does the worst mismatch sample restore within
3.0 ns. Both holding sizings keep the restore margin at 52 mV, 2 mV above the limit. Six pass
devices of 2.9 um, each in two fingers on the 2.0 um NMOS region of the row, and an I1 NMOS of 2.2
to 2.9 um take about twenty gate columns, so the tree is not drawn yet, and the row
`plan:cell:urmux_mux4ptl_1` gives the sizes tried.

Beside the cells it would replace, the sized tree has 15 devices, against 26 in the kit's
sg13g2_mux4_1 (38.102 um2) and 27 in three `urmux_mux2ptl_1` (66.528 um2, three times the drawn
cell's 22.176 um2). Its area is not known until it is drawn. Until then `urmux map --mux4` maps
onto a generic MUX4 model counted at these 15 devices (BDD tool, section MUX4 cover).

## Dual-rail pass-transistor MUX2

`urmux_mux2cpl_1` is the complementary pass-transistor MUX2 (CPL) of An Efficient Physical Design
of Fully-testable BDD-based Circuits, Section III. It takes every input with its complement. NMOS
MA (gate S_N) and MB (gate S) pass A and B onto X, and MAN and MBN pass A_N and B_N onto X_N in the
same way. A cross-coupled PMOS pair restores the two nodes. MPX (gate X_N) pulls X up and MPXN
(gate X) pulls X_N up, so the higher node reaches VDD once a pass device has pulled the other one
low. Two inverters drive Y = !X_N and Y_N = !X. The select arrives with its complement, so the cell
has no select inverter, and it has ten devices.

| Pin | Direction | Function |
|---|---|---|
| A, A_N | input | data selected while S is low, and its complement |
| B, B_N | input | data selected while S is high, and its complement |
| S, S_N | input | select and its complement |
| Y | output | !(S·B_N + S_N·A_N), which is S ? B : A on legal inputs |
| Y_N | output | !(S·B + S_N·A), which is the complement of Y on legal inputs |

Only complementary pairs are legal inputs. `signoff/urmux.toml` states this with `legal = "(A ^
A_N) & (B ^ B_N) & (S ^ S_N)"` on the cell, so that the sign-off drives the cell with those vectors
only. A netlist that wires a true rail where a complement belongs leaves X and X_N at the same level,
and then Y equals Y_N.

The cell is characterised, has its datasheet (`doc/cells/urmux_mux2cpl_1.md`), its own bench
`cpl_swing` and the chain `cpl2` (section Timing and benches of the dual-rail MUX2 below). It is not
yet placed in a routed block, because `urmux map --style cpl` is not built (`plan:bdd:style_cpl` in
`signoff/pending`).

### Sizing of the dual-rail MUX2

The cell was sized on its schematic before it was drawn. Unlike `urmux_mux2ptl_1`, it does not wait
for X to climb through a pass device to an inverter's switching point. When A rises, A_N falls, the
pass device MAN pulls X_N low with its gate at VDD, and MPX then lifts X from the pass level to
VDD. The restore is therefore short at every corner, and the keepers are sized by the fight. A
driver that pulls a node low through a pass device must win against that node's keeper while the
other node still holds the keeper fully on, which is the case for as long as a lagging complement
has not switched.

`python -m urmux.cpl_sizing` runs `benches/cpl_sizing.sp` on the schematic in `cells/`, or on the
sizes given with `--set`. Every input is driven by an `urmux_inv_1`, Y and Y_N carry 10 fF each,
and A, B and S toggle with their complements in the order of `ptl_swing`. One copy of the cell gets
both rails of each pair from sources that switch together. A second copy gets each complement from
its true rail through one more `urmux_inv_1`, as a primary input of a dual-rail netlist will, so the
complement lags. The script runs four corners and, with `--samples N`, N mismatch samples with fixed
seeds at the corners named by `--sampled`.

| Figure | Definition | Limit |
|---|---|---|
| Levels of X | the lowest high level and the highest low level of X and X_N at the end of each 12 ns step, both copies, as fractions of VDD | at least 0.95 and at most 0.05 |
| Levels of Y | the same for Y and Y_N | at least 0.95 and at most 0.05 |
| Restore | from the selected input crossing VDD/2 upward to X or X_N reaching 0.95 VDD, over A and B rising (X) and A_N and B_N rising (X_N), in each copy | at most 3.0 ns |
| Restore after S | the same from S_N crossing VDD/2 upward, with A or A_N high | at most 3.0 ns |
| Fight margin | the switching point of the inverter that reads X, less the level of X while an `urmux_inv_1` pulls A low through MA and A_N = 0 holds X_N low, so that MPX is fully on | at least 50 mV |

The corners are tt (1.20 V, 25 C), ss (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and sf_cold (slow
NMOS, fast PMOS, 1.08 V, -40 C). The table gives the sizes that were tried, each as the worst value
over the four corners without mismatch. In every run, at every corner and in every sample, X, X_N, Y
and Y_N settled within 0.0001 VDD of their rails. The figures come from `python -m urmux.cpl_sizing` with the
sizes as `--set` options, at commit a5d2a8b.

| Pass devices (um) | Keepers (um) | Output N, P (um) | Restore, pairs together (ns) | Restore, complement lagging (ns) | Restore after S (ns) | Least fight margin (mV) | Result |
|---|---|---|---|---|---|---|---|
| 0.74/0.13 | 0.22/0.13 | 0.80, 1.20 | 0.337 | 0.388 | 0.366 | 470 (ss) | holds, first choice |
| 0.40/0.13 | 0.15/0.13 | 0.80, 1.20 | 0.366 | 0.405 | 0.386 | 442 (sf_cold) | holds |
| 1.00/0.13 | 0.22/0.13 | 0.80, 1.20 | 0.340 | 0.397 | 0.375 | 480 (ss) | holds |
| 0.50/0.13 | 0.15/0.13 | 0.60, 0.88 | 0.311 | 0.352 | 0.333 | 462 (ss) | holds |
| 0.50/0.13 | 0.15/0.26 | 0.60, 0.88 | 0.540 | 0.579 | 0.562 | 501 (ss_cold) | holds |
| 0.50/0.13 | 0.30/0.13 | 0.60, 0.88 | 0.259 | 0.302 | 0.281 | 416 (sf_cold) | holds, drawn |
| 0.50/0.13 | 0.45/0.13 | 0.60, 0.88 | 0.197 | 0.241 | 0.221 | 120 (sf_cold) | holds |
| 0.50/0.13 | 0.50/0.13 | 0.60, 0.88 | 0.188 | 0.231 | 0.212 | -28 (sf_cold) | keeper wins the fight |
| 0.50/0.13 | 0.60/0.13 | 0.60, 0.88 | 0.178 | 0.221 | 0.203 | -165 (sf_cold) | keeper wins at ss, ss_cold and sf_cold |
| 0.50/0.13 | 1.00/0.13 | 0.60, 0.88 | 0.184 | 0.222 | 0.212 | -319 (ss_cold) | keeper wins at tt, ss and ss_cold |
| 0.38/0.13 | 0.30/0.13 | 0.38, 0.30 | 0.141 | 0.182 | 0.160 | 340 (sf_cold) | holds, the smallest the family draws |

The restore time hardly depends on the pass devices (the first three rows, with pass devices from
0.40 to 1.00 um, lie within 0.03 ns of each other), and it falls as the keeper widens or the output
inverters shrink, since X then has less to charge.
The pass devices and the output inverters were therefore sized by the layout, and the keepers by the
fight. The keeper that wins against the driver is the PMOS that slow NMOS with fast PMOS favour, so
sf_cold sets the fight margin, and keepers of 0.50 um lose there. With keepers of 1.00 um at
sf_cold, MPXN lifted X_N to 0.33 V against A_N's pass device and so weakened MPX, which is not the
fight that the bench means, and that corner is left out of the row. The drawn keepers of 0.30/0.13 um are the narrowest that need no widened
diffusion at their contacts, and they keep 416 mV of fight margin.

The drawn sizes at each corner, from `python -m urmux.cpl_sizing` at commit a5d2a8b:

| Corner | Restore, pairs together (ns) | Restore, complement lagging (ns) | Restore after S (ns) | Switching point of the reader (V) | X in the fight (V) | Fight margin (mV) |
|---|---|---|---|---|---|---|
| tt | 0.165 | 0.193 | 0.181 | 0.605 | 0.145 | 460 |
| ss | 0.259 | 0.302 | 0.281 | 0.545 | 0.126 | 419 |
| ss_cold | 0.244 | 0.291 | 0.267 | 0.542 | 0.105 | 437 |
| sf_cold | 0.183 | 0.214 | 0.196 | 0.579 | 0.163 | 416 |

The cell is slowest at ss and 125 C, not at -40 C, because no node waits for a device near its
threshold. With mismatch, `python -m urmux.cpl_sizing --samples 30 --sampled ss_cold` and `python
-m urmux.cpl_sizing --samples 10 --sampled sf_cold` at commit a5d2a8b gave these worst samples.

| Corner | Samples | Restore, pairs together (ns) | Restore, complement lagging (ns) | Restore after S (ns) | Least fight margin (mV) |
|---|---|---|---|---|---|
| ss_cold | 30 | 0.273 (sample 25) | 0.307 (sample 23) | 0.292 (sample 25) | 415 (sample 11) |
| sf_cold | 10 | 0.198 (samples 1 and 7) | 0.225 (sample 10) | 0.207 (sample 9) | 392 (sample 8) |

The worst restore of the 30 samples at ss_cold is 2.69 ns under the 3.0 ns limit. The sign-off's
own bench will measure the extracted cell with its wiring, which these schematic runs lack.

### Timing and benches of the dual-rail MUX2

The characteriser drives each legal pair from two sources that switch together, one rising as the
other falls, as the sign-off's `legal` condition has them switch: a table of A_N to Y ramps A_N and
A at once, and every side state sets both pins of each other pair. Each output reads the select
pair and one rail of each data pair, so Y has arcs from A_N, B_N, S and S_N and Y_N from A, B, S and
S_N. S rising and S_N falling are one event, so the arc from S_N takes the tables of the arc from
S with the same condition, whose rising and falling outputs are the same edges (the sign-off's
`arcs` check simulates both). Pin capacitance is taken with the partner moving too, and leakage in
the 8 legal states only. Only the timed output carries the table load, and the other output has only
its own wiring, so the tables do not describe a load on the other output.

| Output | Arc | Side states tried | Liberty condition |
|---|---|---|---|
| Y | A_N to Y, negative unate | S low (S_N high), B low or high (B_N the other) | |
| Y | B_N to Y, negative unate | S high (S_N low), A low or high (A_N the other) | |
| Y | S to Y, positive unate; S_N to Y, negative unate | A low, B high (A_N high, B_N low) | `A_N&!B_N` |
| Y | S to Y, negative unate; S_N to Y, positive unate | A high, B low (A_N low, B_N high) | `!A_N&B_N` |
| Y_N | A to Y_N, B to Y_N, S and S_N to Y_N | the same, with the other rail of each data pair | `A&!B`, `!A&B` |

`signoff run signoff/urmux.toml --only logic,liberty,arcs,rebuilt,lef -j 4` on the views of commit
5f0ee2b passed every item, 1148 arcs items among them, with the note that logic ran with the
configured `legal`. The datasheet sets the cell beside two `sg13g2_mux2_1`, one per rail, whose
area, leakage and energy it doubles. At tt, 0.0966 ns and 23.4 fF from the committed views of that
commit:

| Figure | `urmux_mux2cpl_1` | two `sg13g2_mux2_1`, same method | two `sg13g2_mux2_1`, their Liberty |
|---|---|---|---|
| Area (um2) | 24.394 | 36.288 | 36.288 |
| A_N to Y (A0 to X), rise / fall (ns) | 0.177 / 0.212 | 0.173 / 0.191 | 0.183 / 0.204 |
| S to Y, `A_N&!B_N` (`!A0&A1`), rise / fall (ns) | 0.178 / 0.225 | 0.170 / 0.188 | 0.183 / 0.205 |
| Capacitance of A, rise / fall (fF) | 3.30 / 7.11 | 3.12 / 3.12 (A0, one cell) | 2.82 / 2.74 |
| Capacitance of S (fF) | 1.72 | 5.23 (one cell) | 5.10 |
| Leakage (pW) | 117.2 | 372.0 | 492.7 |

The cell has two thirds of the kit pair's area and a third of its leakage, and its delays are
within 11% of one kit MUX2's, the falling output the slower because the output inverters
(0.60/0.88 um) are narrower than `urmux_inv_1`'s. A data pin's fall capacitance is twice its rise
capacitance: as A falls, A_N rises beside it and X_N pulls the PMOS of X off, so A's driver also
discharges X through MA. The select pins drive gates only. Characterising the cell alone took
115 s on two workers for its three corners (`python -m urmux.characterize --cells
urmux_mux2cpl_1 --workers 2`, commit 5f0ee2b), against the plan's 30 s a cell: it has twelve arcs
against a MUX2's four, and sharing the S_N tables saved 12 of 42 table runs. That miss is listed
in the CI times.

`benches/cpl_swing.sp` drives the six inputs from `urmux_inv_1` cells, each pair together, through
the steps of `ptl_swing` with 10 fF on Y and on Y_N, and prints the least high and greatest low
level of X, X_N, Y and Y_N as a share of VDD and the restore time of each rail, from the selected
input (A or B for X, B_N or A_N for X_N) crossing half VDD to the rail reaching 0.95 VDD. Its rows
in `signoff/urmux.toml` hold at every corner without mismatch and with 30 mismatch samples at
ss_cold, under the limits of the pass-transistor rows (at least 0.95 VDD high, at most 0.05 VDD
low, at most 3.0 ns). `signoff sim signoff/urmux.toml cpl_swing --corner C` at commit 5f0ee2b gave:

| Corner | Least high, X, X_N, Y, Y_N (of VDD) | Greatest low, any (of VDD) | X restore (ns) | X_N restore (ns) |
|---|---|---|---|---|
| tt | 1.000 | 1.3e-07 | 0.195 | 0.195 |
| ss | 1.000 | 1.2e-06 | 0.313 | 0.313 |
| ss_cold | 1.000 | 8.9e-09 | 0.305 | 0.304 |
| sf_cold | 1.000 | 4.6e-08 | 0.228 | 0.228 |
| ss_cold, worst of 30 samples | 1.000 | 1.1e-08 | 0.320 | 0.325 |

The cross-coupled pair takes both rails to the supplies, so the levels have no margin to lose, and
the restore time is a tenth of the limit. The chain `cpl2` and its miss are in section Timing in a
chain.

### Layout of the dual-rail MUX2

The cell is eleven sites wide (5.28 um, 24.394 um2). The four pass devices are stacked on two gate
columns, S_N and S, with A | S_N | X | S | B (y = 1.29 to 1.79 um) above A_N | S_N | X_N | S | B_N
(y = 0.30 to 0.80 um), so one gate serves MA and MAN and the other MB and MBN. X rises in Metal1
from the upper pair at x = 1.23 um and turns right at y = 2.295 um. X_N is enclosed by
the contacts of the lower pair, so it leaves by a run between the two pairs (y = 0.90 to 1.06 um)
that passes over B_N's contact to a riser on the track at x = 2.16 um, and turns right at y = 1.47
um. A_N is pinned on its contact column up to y = 1.13 um. A is brought out from the upper pair to
the first track, B is pinned over its contact column, and B_N runs under the riser of X_N to the
track at x = 2.64 um. The upper pair's contacts keep 0.18 um above the X_N run and above a Via1 pad
at A_N's second point (y = 1.05 um), which bounds the pass width at 0.635 um. S_N and S are
brought up in poly to pins above the turns of X and X_N, on the tracks at x = 1.20 and 2.16 um. A
and B are 0.21 um wide, as wide as the narrow Via1 pad, because a 0.16 um pin left a notch between
the pad at y = 1.89 um and the wider contact Metal1 below it.

The output strip Y_N | X | V | X_N | Y carries the keepers above its PMOS on the same two gates, so
MPXN drains X_N into the left column and MPX drains X into the right column (keepers at y = 3.94 to
4.24 um, output PMOS at 2.85 to 3.73 um). X and X_N both reach the strip from the left in poly under
Y_N. X joins the gate of the Y_N inverter at y = 1.60 um and runs on through a gap in the gate of
the Y inverter and under Y to a Metal1 riser at x = 5.04 um, which reaches MPX. X_N runs at y = 2.08
um through a gap in the X gate to its own gate, and reaches MPXN by its riser at x = 3.12 um. The
halves of each output gate are joined by Metal1 between the gate and the middle column, 85 nm off
the gate so that their contact covers keep M1.b to the drain columns. The pads of the two joins
lie side by side, 40 nm apart, so they keep the GatPoly spacing only when they are 0.48 um apart in
height. Four such steps between the output NMOS and PMOS limit the output inverters to 0.60 um and
0.88 um beside 0.30 um keepers. Y's track lies 60 nm left of its drain column, so pin Y is drawn
above the join of the X_N gate, from y = 2.39 um.

No ten-site arrangement was found. The eight pins need eight Metal2 tracks of their own, and the
middle column of the output strip can hold none, because its rail straps leave room only in the
band. Three diffusion strips side by side (the two pass pairs and the output strip) need 4.81 um
with the side keep-outs, 10 nm more than ten sites, and leave S_N no track. The stacked pairs save
that width, but the drawn cell still spends the track left of Y_N on the riser of X_N and the track
right of Y on the riser of X, because the keepers' drains lie on the outer columns of the output
strip. Keepers in a strip of their own above the pass pairs would need X and X_N to cross both
there and at the output gates, and each crossing takes a track that S_N or S needs.

| Parameter | Default | Drawn from | Drawn to | Past the limit |
|---|---|---|---|---|
| `pass_width` | 0.50 um | 0.38 um | 0.635 um | Metal1 of a contact within 0.18 um of VSS (M1.b), or the upper pair's contacts within 0.18 um of the X_N run and of A_N's Via1 pad (M1.b) |
| `keeper_width` | 0.30 um | 0.30 um | 0.37 um | narrower than a contact and its enclosure (Cnt.a, Cnt.c), or too little height for the gate gaps (Gat.b, Cnt.e, M1.b) |
| `keeper_length` | 0.13 um | 0.13 um | 0.13 um | under the least gate length (Gat.a2), or a gate nearer than 0.11 um to the contacts at the contacted pitch (Cnt.f) |
| `wn_out` | 0.60 um | 0.38 um | 0.67 um | as `pass_width` below, and as `keeper_width` above |
| `wp_out` | 0.88 um | 0.30 um | 0.95 um | as `keeper_width` |
| `fingers` | 1 | 1 | 1 | the family draws each output inverter in one finger |

The upper limits of `keeper_width`, `wn_out` and `wp_out` are those with the other two at their
defaults. Each end of each range, and all three least widths together, were drawn as cells of their
own by the generator of commit df991e5. All eight passed drc, lvs and lef of `signoff run -j 2`, in
a configuration of kind analog in `build/` that is not committed because the plan's sweep
configuration is not built yet, and `python -m urmux.pinaccess` found at least two points on every
pin. B_N's run from its contact to its track is over 1 um long beside VSS, so it keeps 0.22 um
from the rail (M1.e), also at the least pass width, where the contact's own Metal1 comes to 0.18
um from it.

## Timing views

`python -m urmux.characterize` (run by `make`) characterises every cell on the netlist that
`signoff extract` writes, with the kit's models, at tt (1.20 V, 25 C), ss (1.08 V, 125 C) and
ss_cold (1.08 V, -40 C). Its tables use a 5 by 5 grid of input slews (0.0186, 0.0966, 0.3294,
1.263 and 2.5074 ns) and loads (0.001, 0.0234, 0.0648, 0.18 and 0.3 pF), all of them index points
of the kit's own tables. Delays are taken at 50% and slews from 20% to 80%, and the input is a
straight ramp whose 20% to 80% time is the table slew. A cell with two outputs has the table load on
the timed output only. One ngspice process runs each whole table in a loop. The arcs and their side
states are these.

| Cell | Arc | Side states tried | Liberty condition |
|---|---|---|---|
| `urmux_inv_1`, `urmux_inv_4` | A to Y, negative unate | none | |
| `urmux_buf_2` | A to Y, positive unate | none | |
| every MUX2 | A to Y, positive unate | S low, B low or high | |
| every MUX2 | B to Y, positive unate | S high, A low or high | |
| every MUX2 | S to Y, positive unate | A low, B high | `!A&B` |
| every MUX2 | S to Y, negative unate | A high, B low | `A&!B` |
| `urmux_mux2cpl_1` | twelve arcs to Y and Y_N, each pair switching together | section Timing and benches of the dual-rail MUX2 | |

Where two side states are possible, both are run at the four corners of the grid, and the one
whose delays add up longer is used for the whole table, separately for the rising and the falling
output. Pin capacitance is the charge that the driving ramp delivers, divided by VDD, in the worst
state of the other inputs, so A and B of the pass-transistor MUX2 carry their selected value.
Leakage is written for every input state, and the internal energy of each arc is the energy from
VDD less the static current and, for a rising output, the load's CV2.

The views are `lib/urmux_typ_1p20V_25C.lib`, `lib/urmux_slow_1p08V_125C.lib`,
`lib/urmux_slow_1p08V_m40C.lib` and `verilog/urmux.v`, whose specify delays are the typical
tables' values at 0.0966 ns and 23.4 fF. Each MUX2 family has its own `cell_footprint`
(`urmux_mux2`, `urmux_mux2ptl`, `urmux_mux2tg`), so that a repair step can't change the style of a node. The
inverters share `urmux_inv` and the buffer has `urmux_buf`, so a repair may resize
`urmux_inv_1` to `urmux_inv_4`, `urmux_mux2_1` to `urmux_mux2_2` and `urmux_mux2ptl_1` to
`urmux_mux2ptl_2`. The tap
and fill cells have no logic, so their Liberty cells hold the area and the two supply pins only,
and their Verilog modules have no ports.

The table gives the A to Y delay at 0.0966 ns and 23.4 fF from the committed Liberty files of the
commit that adds the kit reference, beside the kit's `sg13g2_mux2_1` (A0 to X) measured by the
same decks (section Beside the kit, by one method). The kit reference has no corner at ss, 1.08 V
and -40 C, as the kit ships no Liberty there.

| Corner | `urmux_inv_1` rise / fall (ns) | `urmux_mux2_1` rise / fall (ns) | `urmux_mux2ptl_1` rise / fall (ns) | `sg13g2_mux2_1`, same method, rise / fall (ns) |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.112 / 0.099 | 0.177 / 0.179 | 0.225 / 0.484 | 0.173 / 0.191 |
| ss, 1.08 V, 125 C | 0.154 / 0.138 | 0.266 / 0.272 | 0.408 / 0.812 | 0.257 / 0.287 |
| ss, 1.08 V, -40 C | 0.156 / 0.139 | 0.268 / 0.276 | 1.801 / 0.675 | none |

The pass-transistor MUX2 is slower than the static one at every corner. Its rising output waits
for X to climb through the pass device to I1's switching point, which takes longest at ss and
-40 C, and its falling output waits for A to pull X down against the keeper. Blocks of this style
must therefore be timed with the worse of the two slow Liberty files.

## Between grid points

A table lookup interpolates linearly between index points, so a table is only as good as its
points are dense where the delay bends. `python -m urmux.characterize.midpoints` (`make
study-midpoints`) simulates, for every table of every cell at every corner, the 16 midpoints
between neighbouring index points (slews 0.0576, 0.213, 0.7962 and 1.8852 ns, loads 12.2, 44.1,
122.4 and 240 fF), at the side state that the table was made with, and compares each with the
bilinear interpolation of the committed table. A midpoint misses as the sign-off's between-point
test of kind models judges one: by more than 5% and more than 2 ps. Its run at commit b6c180d
(134 s on four workers) found 113 of 312 tables with a miss.

| Cell | Tables | With a miss | Worst midpoint | Where |
|---|---|---|---|---|
| `urmux_inv_1` | 12 | 12 | 16.89% (52.36 ps) | ss, A to Y, cell_rise at 0.7962 ns, 12.2 fF |
| `urmux_inv_4` | 12 | 12 | 12.04% (19.79 ps) | ss, A to Y, cell_rise at 0.7962 ns, 12.2 fF |
| `urmux_buf_2` | 12 | 8 | 7.34% (25.28 ps) | ss, A to Y, cell_fall at 0.7962 ns, 12.2 fF |
| `urmux_mux2_1` | 48 | 15 | 7.09% (17.96 ps) | tt, S to Y (`!A&B`), cell_fall at 0.7962 ns, 12.2 fF |
| `urmux_mux2_2` | 48 | 16 | 7.54% (18.90 ps) | tt, S to Y (`!A&B`), cell_rise at 0.7962 ns, 12.2 fF |
| `urmux_mux2ptl_1` | 48 | 9 | 18.52% (16.08 ps) | tt, A to Y, cell_rise at 1.8852 ns, 12.2 fF |
| `urmux_mux2ptl_2` | 48 | 11 | 67.72% (13.35 ps) | tt, A to Y, cell_rise at 1.8852 ns, 12.2 fF |
| `urmux_mux2tg_1` | 48 | 12 | 7.26% (19.89 ps) | tt, B to Y, cell_fall at 0.7962 ns, 12.2 fF |
| `urmux_ebufn_2` | 36 | 18 | 68.76% (67.86 ps) | tt, TE_B to Z enable, cell_rise at 1.8852 ns, 12.2 fF |

Every miss lies at the load midpoint 12.2 fF, between the grid's 1 fF and 23.4 fF, and 79 of them
at the slew midpoint 0.7962 ns, between 0.3294 and 1.263 ns. The large relative errors of the
pass-transistor MUX2 and of the enable arc are on delays of a few tens of ps at slow input ramps,
where the output crosses half VDD near the middle of the ramp. A load index near 8 fF and the
kit's slew index 0.6408 ns would put points where the tables bend, but a 6 by 6 grid costs 1.44
times the characterisation, about 37 s a cell for its three corners on two cores against the
plan's 30 s, so the grid stays at 5 by 5 and the misses are a row of `signoff/pending`
(`plan:study:midpoint`). The kit reference is characterised on the kit's denser grids and passes
the sign-off's between-point test.

## Timing in a chain

The own bench `chain` times an `urmux_inv_1` driving two or four MUX2 cells in series, A to Y, in
ngspice on the extracted netlists and in OpenSTA on the corner's Liberty. The document Chain timing
describes it, gives every arc and lists the sizes that were tried. The chain bench of
`signoff run -j 2 signoff/urmux.toml` at commit d7d4689 gave these errors, (STA - SPICE) / SPICE,
for the pass-transistor chains (`ptl2` and `ptl4`) beside the static CMOS chain (`cmos2`). The arc
column is the arc with the largest error in size, inverter arcs included, and the path column the
least path error, both edges. The pass-transistor columns at commit 1d30fa1, with I2 0.80/1.20 um
and the keeper 0.30/0.30 um, are given for comparison.

| Corner | Pass-transistor arc (%) | Pass-transistor path (%) | CMOS arc (%) | CMOS path (%) | Pass-transistor arc at 1d30fa1 (%) | Pass-transistor path at 1d30fa1 (%) |
|---|---|---|---|---|---|---|
| tt | +78.56 | -6.16 | -5.40 | -3.75 | +72.69 | -6.54 |
| ss | +82.97 | -4.60 | -5.18 | -3.01 | +76.37 | -5.14 |
| ss_cold | +62.95 | -2.06 | -5.32 | -3.08 | +59.49 | -2.65 |
| sf_cold, slower slow file per arc | +88.40 | +48.48 | +33.97 | +24.89 | +85.91 | +47.17 |

On its own, the static CMOS chain is within both limits at tt, ss and ss_cold. The pass-transistor
chains miss the arc row at every corner and the path row at tt only, and both rows stay open. The
worst arc is the inverter's fall into A, whose Liberty capacitance is charge that mostly flows
after A's 50% point, and the circuit cannot bring it within 15% at any size that keeps the restore
margin.

The dual-rail chain `cpl2` drives A and A_N of an `urmux_mux2cpl_1` from two `urmux_inv_1`
whose inputs switch together, one rising as the other falls, and joins the second cell's A_N to
the first cell's Y_N and its A to the first cell's Y, so the path alternates the rails (A to Y_N,
then A_N to Y) and every stage inverts. Both outputs of the last cell carry 10 fF, and in OpenSTA
the complement rail has its own input and output ports. `signoff sim signoff/urmux.toml chain` at
each corner at commit 5f0ee2b gave for `cpl2`:

| Corner | Falling path (%) | Rising path (%) | Inverter into A, fall (%) | Second stage, falling output (%) |
|---|---|---|---|---|
| tt | -17.32 | -0.74 | +49.75 | -30.79 |
| ss | -19.16 | -0.81 | +48.82 | -32.18 |
| ss_cold | -22.41 | -1.83 | +37.14 | -35.60 |
| sf_cold, slower slow file per arc | -4.05 | +20.95 | +50.39 | -18.40 |

STA is 17% to 22% fast on the falling path at tt, ss and ss_cold, so `cpl2` now sets both chain
rows (`chain_path_error` at -22.41% at ss_cold). The second stage's Y falls when X_N rises, which
the pass device MAN starts from A_N and the PMOS MPXN finishes once X has fallen. X falls from A,
the first stage's Y, and that rail falls late, through the first stage's own slow rise of X_N. The
Liberty function reads only A_N for Y, as the circuit's logic does, so STA times the stage from A_N
alone, where the characteriser moved A and A_N together. No arc from A to Y can be written that
fits Y's function, so the miss stays open in `signoff/pending` with its figures. The inverter's
fall into A is 37% to 50% slow in STA for the reason the pass-transistor chains are: A's fall
capacitance (7.1 fF at tt) is charge that flows mostly after A's 50% point.

The transmission-gate chain `tg2`, two `urmux_mux2tg_1` after the inverter, was run by
`signoff sim signoff/urmux.toml chain` at each corner on the tree of commit 4da46b7. Its largest
arc error in size is 8.24% at tt, 10.34% at ss and 10.76% at ss_cold, and its least path error
-2.44%, -1.80% and -2.88%, so on its own it is within both limits there. At sf_cold, with the slower
slow file per arc, its arcs are 16.6% to 37.8% slow and its paths 22.6% and 28.6% slow. The
document Chain timing gives every arc.

## Beside the kit, by one method

The kit's Liberty files were made by another characteriser with other parasitics, so their
figures are not a fair comparison for ours. `python -m urmux.characterize.kitref` (`make
kit-reference`) therefore characterises the kit cells that the datasheets compare with
(`sg13g2_inv_1`, `sg13g2_inv_4`, `sg13g2_buf_2`, `sg13g2_mux2_1`, `sg13g2_mux2_2` and
`sg13g2_ebufn_2`) with the same decks on their layout extracted by `signoff extract`, at tt and
ss, on the kit's own index grids, into `lib/kit_reference_typ_1p20V_25C.lib` and
`lib/kit_reference_slow_1p08V_125C.lib`. The kit's X2 and X4 tables have no 23.4 fF index, where
the datasheets compare, and a linear interpolation there was 17% off a simulation of
`sg13g2_inv_4` at tt, so 23.4 fF, and for `sg13g2_inv_4` also 58.5 fF, join their loads.
`signoff run signoff/kitref.toml`, of kind models, judges the files: logic, liberty, arcs with the
test between grid points, and the median error against the kit's own tables, which is 2.4% at tt
and 2.0% at ss (`signoff run signoff/kitref.toml -j 4` on the files of the commit that adds this
section ended SIGNOFF PASS). Each datasheet gives every figure beside the
same-method kit figure and beside the kit's own Liberty.

The table gives the first data arc at 0.0966 ns and 23.4 fF (A to Y, A0 to X for the kit's
MUX2, A to Z for the tri-state buffers), the input capacitance of that pin and the cell leakage,
from the committed views of the commit that adds this section.

| Corner | Cell | Kit cell | Delay rise / fall (ns) | Kit, same method | Kit, its Liberty | Pin capacitance (fF) | Kit, same method | Leakage (pW) | Kit, same method |
|---|---|---|---|---|---|---|---|---|---|
| tt | `urmux_mux2_1` | `sg13g2_mux2_1` | 0.177 / 0.179 | 0.173 / 0.191 | 0.183 / 0.204 | 2.95 | 3.12 | 160 | 186 |
| tt | `urmux_mux2ptl_1` | `sg13g2_mux2_1` | 0.225 / 0.484 | 0.173 / 0.191 | 0.183 / 0.204 | 5.63 | 3.12 | 203 | 186 |
| tt | `urmux_mux2tg_1` | `sg13g2_mux2_1` | 0.165 / 0.152 | 0.173 / 0.191 | 0.183 / 0.204 | 6.92 | 3.12 | 132 | 186 |
| tt | `urmux_mux2_2` | `sg13g2_mux2_2` | 0.153 / 0.176 | 0.153 / 0.183 | 0.166 / 0.194 | 2.95 | 3.05 | 212 | 244 |
| tt | `urmux_mux2ptl_2` | `sg13g2_mux2_2` | 0.194 / 0.339 | 0.153 / 0.183 | 0.166 / 0.194 | 6.75 | 3.05 | 281 | 244 |
| tt | `urmux_inv_1` | `sg13g2_inv_1` | 0.112 / 0.099 | 0.115 / 0.103 | 0.127 / 0.118 | 3.69 | 3.10 | 49 | 46 |
| tt | `urmux_inv_4` | `sg13g2_inv_4` | 0.061 / 0.057 | 0.063 / 0.059 | 0.054 / 0.053 | 13.08 | 12.22 | 196 | 183 |
| tt | `urmux_buf_2` | `sg13g2_buf_2` | 0.117 / 0.120 | 0.121 / 0.122 | 0.128 / 0.128 | 3.50 | 3.04 | 165 | 157 |
| tt | `urmux_ebufn_2` | `sg13g2_ebufn_2` | 0.171 / 0.155 | 0.158 / 0.143 | 0.155 / 0.137 | 3.61 | 2.90 | 184 | 196 |
| ss | `urmux_mux2_1` | `sg13g2_mux2_1` | 0.266 / 0.272 | 0.257 / 0.287 | 0.269 / 0.302 | 2.84 | 3.00 | 963 | 1037 |
| ss | `urmux_mux2ptl_1` | `sg13g2_mux2_1` | 0.408 / 0.812 | 0.257 / 0.287 | 0.269 / 0.302 | 5.55 | 3.00 | 966 | 1037 |
| ss | `urmux_mux2tg_1` | `sg13g2_mux2_1` | 0.240 / 0.223 | 0.257 / 0.287 | 0.269 / 0.302 | 6.90 | 3.00 | 893 | 1037 |
| ss | `urmux_mux2_2` | `sg13g2_mux2_2` | 0.228 / 0.264 | 0.226 / 0.272 | 0.240 / 0.281 | 2.84 | 2.94 | 1224 | 1341 |
| ss | `urmux_mux2ptl_2` | `sg13g2_mux2_2` | 0.352 / 0.568 | 0.226 / 0.272 | 0.240 / 0.281 | 6.60 | 2.94 | 1288 | 1341 |
| ss | `urmux_inv_1` | `sg13g2_inv_1` | 0.154 / 0.138 | 0.160 / 0.144 | 0.172 / 0.162 | 3.57 | 2.98 | 325 | 301 |
| ss | `urmux_inv_4` | `sg13g2_inv_4` | 0.079 / 0.074 | 0.081 / 0.077 | 0.075 / 0.073 | 12.57 | 11.74 | 1300 | 1205 |
| ss | `urmux_buf_2` | `sg13g2_buf_2` | 0.165 / 0.170 | 0.170 / 0.173 | 0.182 / 0.180 | 3.40 | 2.93 | 911 | 871 |
| ss | `urmux_ebufn_2` | `sg13g2_ebufn_2` | 0.250 / 0.227 | 0.230 / 0.208 | 0.227 / 0.195 | 3.50 | 2.80 | 983 | 916 |

Measured the same way as ours, the kit cells are faster than their own Liberty gives on every arc
of the table but those of the X4 inverter and the tri-state buffer, so most comparisons with the
kit's Liberty flatter the Urmux cells. By the same method, `urmux_mux2_1` is 2% to 4% slower rising from A and 5% to 6% faster
falling, with 5% less capacitance on A and 7% to 14% less leakage. `urmux_mux2_2` is even to 1%
slower rising and 3% to 4% faster falling, with 9% to 13% less leakage. `urmux_inv_1` is 3% to 4% faster
than `sg13g2_inv_1` and `urmux_inv_4` 2% to 4% faster than `sg13g2_inv_4`, with 7% more input
capacitance, and `urmux_buf_2` is 2% to 3% faster than `sg13g2_buf_2` with 15% to 16% more. The
pass-transistor cells are 27% to 59% slower rising and 1.9 to 2.8 times slower falling from A,
and their A and B take 1.8 to 2.2 times the kit's input capacitance, for the reasons given under
Restoring pass-transistor MUX2. `urmux_inv_4` is 43% larger than `sg13g2_inv_4` and `urmux_buf_2`
47% larger than `sg13g2_buf_2`: their fingers are 0.80/1.20 um against the kit's 0.74/1.12 um, and
the side keep-out of P+ diffusion on the tall row costs each a further site.

`urmux_mux2ptl_2` drives harder than `urmux_mux2ptl_1` on both edges at every load of the table
and at all three corners. The next table gives its A to Y delay at 0.0966 ns input slew as a
ratio to that of `urmux_mux2ptl_1`, from the same Liberty files of commit b0bb8dd, in which the
cells other than `urmux_mux2ptl_2` are the same as in those of commit cdfb1a8. The gain is smallest on the rising
output at ss and -40 C, where both cells wait for X to climb through the pass device to I1's
switching point. There the rising output takes 1.620 ns into 23.4 fF, beside 1.801 ns for
`urmux_mux2ptl_1`. The price is 20% more area, 1.3 to 1.4 times the leakage and 15% to 26% more
fall capacitance on A and B, because of the second gate of I1 on X and the wider keeper.

| Corner | Edge | 1 fF | 23.4 fF | 64.8 fF | 180 fF | 300 fF |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | rise | 0.885 | 0.863 | 0.826 | 0.782 | 0.764 |
| tt, 1.20 V, 25 C | fall | 0.703 | 0.701 | 0.704 | 0.720 | 0.736 |
| ss, 1.08 V, 125 C | rise | 0.882 | 0.863 | 0.830 | 0.785 | 0.765 |
| ss, 1.08 V, 125 C | fall | 0.698 | 0.699 | 0.703 | 0.721 | 0.738 |
| ss, 1.08 V, -40 C | rise | 0.905 | 0.900 | 0.890 | 0.866 | 0.847 |
| ss, 1.08 V, -40 C | fall | 0.824 | 0.812 | 0.807 | 0.809 | 0.815 |
