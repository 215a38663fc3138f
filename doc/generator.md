# Generator

Every cell of the library is a circuit family and a set of parameters, listed in
`urmux/library.py`. The same families draw cells that the library lacks. You give the family and
the parameters that differ from its defaults:

```
urmux cell mux2ptl --set fingers=4 --set restorer.wk=0.45 --set pin_column.Y=13 -o build/mine
```

The command writes three files into the folder: the layout `NAME.gds`, the abstract `NAME.lef`
(the site `urmux_site` and one macro) and the schematic `NAME.cdl`. NAME is `urmux_`, the family,
and the first eight hexadecimal digits of the SHA-256 of the parameters with every default and
every pin column filled in, so that two commands that draw the same cell give it the same name
(`urmux_mux2ptl_b62ce8df` above). Lengths are in um on the 5 nm grid, and a dotted key sets one
entry of a table (`restorer.wn`, `pin_column.S`).

The schematic is filled in from the family's template `cells/templates/FAMILY.cdl`, which is
written by hand from the circuit with the parameters as placeholders (`{wn}`, `{restorer.lk}`).
It never reads the layout, so LVS compares two independent views. Output fingers are one device
with `m` set to the finger count, which LVS compares with the parallel devices of the layout. For
every named cell the template gives the devices and sizes of the cell's own schematic in
`cells/`, which `tests/test_generator.py` holds.

A parameter set that the family can't draw within the kit's rules is refused. The command then
prints a message that names the parameter and the rule, exits with status 2 and writes no file.
For example:

```
$ urmux cell mux2 --set fingers=3 --set wn=0.745 --set wn_select=1.285 --set wp=0.685 -o build/mine
urmux cell: urmux_mux2: wn_select = 1.285 um is over wn = 0.745 um: the select inverter's diffusion would end 0.04 um from the A gate, under Gat.d (0.07 um)
```

The command also refuses a variant with a signal pin that has no Via1 access point on its
Metal2 track (the rule of the Pin access section of `doc/cells.md`).

## Parameters

The ranges below hold with the other parameters at their defaults. A bound written as a parameter
moves with that parameter, and the last two columns name what sets each bound. Every cell must fit
between two taps of a row, which `tapcell -distance 15` places 30 um apart, so no cell is wider
than 60 sites. That bound sets the most fingers of every family and the longest restorer PMOS.

### inv

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 1 | 1 | 54 | | the room between taps |
| `wn` | um | 0.80 | 0.43 | 1.49 | a drain contact clear of the rail's keep-out (Cnt.c, M1.b) | the NMOS region (NW.d) |
| `wp` | um | 1.20 | 0.43 | 1.74 | a drain contact clear of the rail's keep-out | the PMOS region (pSD.i) |

### tie

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `output` | | HI | | | HI or LO | |
| `wn` | um | 0.50 | 0.43 | 1.49 | as in inv | as in inv |
| `wp` | um | 1.00 | 0.43 | 1.74 | as in inv | as in inv |

### tap

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `sites` | count | 2 | 2 | 60 | a tie 0.24 um from each side edge | the room between taps |

### fill

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `sites` | count | 1 | 1 | 60 | | the room between taps |

### buf

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 2 | 1 | 53 | | the room between taps |
| `wn_in` | um | 0.64 | 0.43 | `wn` | a drain contact | the strip, which steps down from the output fingers only |
| `wp_in` | um | 0.96 | 0.43 | `wp` | a drain contact | the strip, which steps down from the output fingers only |
| `wn` | um | 0.80 | `wn_in` | 1.49 | the step of the strip | the NMOS region |
| `wp` | um | 1.20 | `wp_in` | 1.74 | the step of the strip | the PMOS region |

### ebufn

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 2 | 2 | 2 | the output stack in two fingers only | the output stack in two fingers only |
| `wn_in` | um | 0.64 | 0.38 | `wn` | a drain contact | the strip, which steps down to the inverters only |
| `wp_in` | um | 1.00 | 0.38 | `wp` | a drain contact | the strip, which steps down to the inverters only |
| `wn` | um | 0.74 | `wn_in` | 1.49 | the step of the strip | the NMOS region, and with `wp` the room for the TE, A_B and TE_B lines (Gat.b) |
| `wp` | um | 1.12 | `wp_in` | 1.74 | the step of the strip | the PMOS region, and with `wn` the room for the three gate lines |

### mux2

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 1 | 1 | 50 | | the room between taps |
| `wn` | um | 0.74 | 0.715 | 0.75 | A's gate contact keeps Gat.b to S's gate contact | A's gate contact keeps M1.b to the SB and S routes, whose heights `wn` sets |
| `wp` | um | 0.92 | `wp_select` | 0.93 | the select diffusion (Gat.d) | the Z, SB and S routes between the diffusions (Cnt.e, M1.b), so that `wn` and `wp` add up to 1.67 um at most |
| `wn_select` | um | 0.50 | 0.38 | `wn` | a drain contact | a wider select NMOS ends 0.04 um from the A gate (Gat.d) |
| `wp_select` | um | 0.75 | 0.38 | `wp` | a drain contact | a wider select PMOS ends 0.04 um from the A gate (Gat.d) |

### mux2ptl

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 1 | 1 | 48 | | the room between taps |
| `pass_width` | um | 1.45 | 0.82 | 1.49 | pins A and B span two Metal1 tracks on their contact columns | the NMOS region |
| `wn_select` | um | 0.50 | 0.38 | 1.49 | a drain contact | the NMOS region |
| `wp_select` | um | 0.75 | 0.38 | 1.375 | a drain contact | pin S and S's gate contact below the select PMOS, at a height that `pass_width` and `restorer.wn` set (M1.b, Cnt.e) |
| `wn_out` | um | 1.20 | 0.38 | `restorer.wn` | a drain contact | I1's NMOS strip, which steps down to I2 only |
| `wp_out` | um | 1.60 | 0.38 | 1.74 | a drain contact, and 0.08 um more than `restorer.wp` | the PMOS region, and I2's gate contact 0.14 um below it (Cnt.e) |
| `restorer.nmos_fingers` | count | 1 | 1 | 2 | | I1's NMOS in one or two fingers only |
| `restorer.wn` | um | 1.45 | `wn_out` | 1.49 | the step to I2 | the NMOS region |
| `restorer.wp` | um | 0.15 | 0.15 | 1.395 | the kit's least Activ width (Act.a) | a notch between I1's wider PMOS gate and X's poly jog (Gat.b) |
| `restorer.lp` | um | 0.26 | 0.13 | 24.31 | the kit's least gate length (Gat.a1, Gat.a2) | the room between taps |
| `restorer.wk` | um | 0.30 | 0.30 | 1.185 | the keeper's contacts (Cnt.a, Cnt.c) | the XB gate contact below the keeper (Cnt.e) |
| `restorer.lk` | um | 0.25 | 0.13 | 0.64 | the kit's least gate length | the keeper's diffusion 0.21 um from the restorer strip (Act.b) |

### mux2tg

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 1 | 1 | 48 | | the room between taps |
| `pass_width` | um | 0.80 | 0.30 | 1.02 | the gates' contacts (Cnt.a, Cnt.c) | with `wn_select`, the nS and S lines between the pair's diffusions (Gat.b, Gat.d) |
| `wn_select` | um | 0.50 | 0.38 | 1.49 | a drain contact | the NMOS region |
| `wp_select` | um | 0.75 | 0.38 | 1.74 | a drain contact | the PMOS region |
| `wn_first` | um | 0.50 | 0.37 | 1.00 | the drain contact keeps M1.b to the cover of X's gate contact | the diffusion, which starts 0.79 um up |
| `wp_first` | um | 0.75 | 0.38 | 1.74 | a drain contact | the PMOS region |
| `wn_out` | um | 0.80 | 0.79 | 1.49 | the rail contacts shared with the first inverter (Cnt.a, Cnt.c) | the NMOS region |
| `wp_out` | um | 1.20 | 0.38 | 1.74 | a drain contact | the PMOS region |

### mux2cpl

| Parameter | Unit | Default | Least | Most | Least set by | Most set by |
|---|---|---|---|---|---|---|
| `fingers` | count | 1 | 1 | 1 | each output inverter in one finger only | each output inverter in one finger only |
| `pass_width` | um | 0.50 | 0.38 | 0.635 | a contact whose Metal1 keeps M1.b to VSS | the upper pair's contacts keep M1.b to the run of X_N |
| `keeper_width` | um | 0.30 | 0.30 | 0.37 | a contact and its enclosure (Cnt.a, Cnt.c) | with `wn_out` and `wp_out`, the gaps in the output gates (Gat.b, Cnt.e, M1.b) |
| `keeper_length` | um | 0.13 | 0.13 | 0.13 | the kit's least gate length (Gat.a2) | the keepers continue the output gates between contacts (Cnt.f) |
| `wn_out` | um | 0.60 | 0.38 | 0.67 | a contact clear of VSS | the gaps in the output gates, so that `wn_out`, `wp_out` and `keeper_width` add up to 1.85 um at most |
| `wp_out` | um | 0.88 | 0.30 | 0.95 | a contact and its enclosure | the gaps in the output gates |

`footprint` is a parameter of every family too. It is any name, and only the Liberty file reads
it.

## Pin columns

`pin_column` gives the site index of each signal pin, counted from 0 at the left edge. A pin that
is not given stays where the family draws it. A column must lie inside the cell and no two pins
may share one. A pin given another column keeps its own Metal1 and is led from it by a Metal1 bar
to a pin on the new track, once the rest of the cell is drawn. The bar runs on a Metal1 track, or
at the height of a bar of the same net, and the pin spans up to two tracks on either side of it.
The lead keeps M1.b (0.18 um) to every other net, M1.e (0.22 um) to Metal1 wider than 0.30 um such
as the rails, and either overlaps each shape of its own net or keeps M1.b to it, so that it leaves
no notch. A column that no lead reaches is refused, and so is a pin that ends without two Metal1
tracks or without a Via1 access point.

The columns that each pin can take with the other parameters at their defaults are these. A cell
with more fingers is wider, and its output pin can then also take the columns to the right.

| Family | Sites | Pin | Columns |
|---|---|---|---|
| inv | 3 | A | 0, 1 |
| inv | 3 | Y | 2 |
| tie | 3 | HI | 0, 2 |
| tie, output LO | 3 | LO | 0, 1, 2 |
| buf | 6 | A | 0 |
| buf | 6 | Y | 2, 3, 4, 5 |
| ebufn | 8 | A | 0 |
| ebufn | 8 | Z | 3, 4, 5 |
| ebufn | 8 | TE_B | 4, 5, 6 |
| mux2 | 8 | S | 1 |
| mux2 | 8 | A | 2 |
| mux2 | 8 | B | 5, 6 |
| mux2 | 8 | Y | 6, 7 |
| mux2ptl | 10 | S | 0, 1 |
| mux2ptl | 10 | A | 3 |
| mux2ptl | 10 | B | 5 |
| mux2ptl | 10 | Y | 9 |
| mux2tg | 10 | S | 0, 1 |
| mux2tg | 10 | A | 3 |
| mux2tg | 10 | B | 5 |
| mux2tg | 10 | Y | 7, 8, 9 |
| mux2cpl | 11 | A | 0 |
| mux2cpl | 11 | A_N | 1 |
| mux2cpl | 11 | S_N | 2 |
| mux2cpl | 11 | B | 3 |
| mux2cpl | 11 | S | 4 |
| mux2cpl | 11 | B_N | 5, 6 |
| mux2cpl | 11 | Y_N | 6, 7 |
| mux2cpl | 11 | Y | 9 |

A pin left at its default takes the column of the Pins table of `doc/cells.md`. Two moved pins
are led one after the other, so a pair that each fits alone can still be refused together.

## Sweep

`signoff/sweep.toml` judges a fixed set of variants at the corners of the parameter ranges, so
that a parameter which breaks a rule is found by the same command that signs off the library.
`make sweep-views` draws them into `build/sweep/` with their LEF and schematics from the corners
in `urmux/sweep.py`, and `make check` runs `signoff run signoff/sweep.toml` after the library's
sign-off. The configuration is of kind "analog" with `row = true`, because kind "cells" would
demand Liberty, arcs and a routed block for every variant. Its row cells are placed between
copies of the library's `urmux_tap`, which it lists as a cell of its own. Kind "analog" has no
abutment check, so no variant is abutted, and the pins on the end columns are held by the
template's 0.09 um keep-out, which `drc` and `lef` judge.

| Corner | Variant | Sites | Parameters |
|---|---|---|---|
| `inv_one_finger` | `urmux_inv_11d44c3c` | 3 | the defaults, drawn as `urmux_inv_1`; drives the swing bench |
| `inv_a_left` | `urmux_inv_301725ed` | 3 | A on column 0 |
| `inv_four_fingers` | `urmux_inv_de27c259` | 7 | four fingers, Y on column 6, the last |
| `buf_one_finger` | `urmux_buf_339d15eb` | 5 | one finger, Y on column 4, the last |
| `buf_four_fingers` | `urmux_buf_181f240e` | 8 | four fingers, Y on column 7, the last |
| `tiehi_left` | `urmux_tie_408b0b38` | 3 | HI on column 0 |
| `tielo_left` | `urmux_tie_fa7e6a57` | 3 | as `urmux_tielo`, LO on column 0 |
| `ebufn_least` | `urmux_ebufn_16025a61` | 8 | every width 0.38 um, the least |
| `mux2cpl_least` | `urmux_mux2cpl_62e4746c` | 11 | every width at its least |
| `mux2_four_fingers` | `urmux_mux2_9439cc54` | 12 | four fingers, Y on column 11, the last |
| `mux2tg_four_fingers` | `urmux_mux2tg_156839ea` | 13 | four fingers, S on column 0, Y on column 12, the last |
| `ptl_s_left` | `urmux_mux2ptl_11f49fff` | 10 | S on column 0 |
| `ptl_four_fingers` | `urmux_mux2ptl_23868566` | 14 | four fingers, Y on column 13, the last |
| `pass_least` | `urmux_mux2ptl_f4fa6ae8` | 10 | `pass_width` 0.82 um, the least |
| `pass_most` | `urmux_mux2ptl_1c2d2bed` | 10 | `pass_width` 1.49 um, the most |
| `restorer_weakest` | `urmux_mux2ptl_64d6d709` | 10 | keeper 0.30/0.64 um and I1's NMOS 1.20 um, the weakest beside the default I2 |
| `restorer_strongest` | `urmux_mux2ptl_31981c51` | 11 | keeper 1.185/0.13 um and I1's NMOS in two fingers of 1.49 um, the strongest |

The restorer corners move the devices that set how hard the restorer pulls X up, the keeper and
I1's NMOS, and keep I1's PMOS (0.15/0.26 um) and I2 of `urmux_mux2ptl_1`. The own bench
`benches/sweep_swing.sp` drives the four pass-width and restorer corners as `ptl_swing` drives
`urmux_mux2ptl_1`: every input from the one-finger inverter and 10 fF on Y. Its stimulus is six
steps of 12 ns, in which X rises and falls through each pass device once, where `ptl_swing` takes
thirteen. Its rows are those of the library's swing rows with mismatch at ss_cold (levels at
least 0.95 or at most 0.05 of VDD, restore at most 3.0 ns), with the same 30 samples, at ss_cold
only.

`taskset -c 4,5 signoff run signoff/sweep.toml -j 2` at commit f218b7f took 110 s on two cores.
Drc, lvs, pex and lef passed on all seventeen variants and the tap, but for lvs of the tap, which
kind "analog" refuses because its schematic holds no device (a `tool:` row of `signoff/pending`;
the tap passes lvs in `signoff/urmux.toml`). The swing rows gave these worst figures of the 30
samples.

| Corner | X high | X low | Y high | Y low | X restore (ns) |
|---|---|---|---|---|---|
| `pass_least` | 1.000 | 0.000 | 1.000 | 0.000 | 3.611, over 3.0 in 11 samples |
| `pass_most` | 1.000 | 0.000 | 1.000 | 0.000 | 2.976 |
| `restorer_weakest` | 1.000 | 0.000 | 1.000 | 0.000 | 3.908, over 3.0 in 12 samples |
| `restorer_strongest` | 1.000 | 0.682, over 0.05 in every sample | 1.000 | 1.000, over 0.05 in every sample | 1.717 |

The family therefore draws more than the swing rows allow. At ss, 1.08 V and -40 C the least pass
width and the weakest restorer restore X too slowly with mismatch, and the strongest keeper holds
X high against a driving inverter, so that Y never falls. These misses are rows of
`signoff/pending`. A pass-transistor variant for a block should therefore stay near the sizes of
`urmux_mux2ptl_1` and `urmux_mux2ptl_2`, whose rows hold at every corner.
