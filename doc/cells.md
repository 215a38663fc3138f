# Cells

Every cell is drawn by the generator on the row template of `doc/template.md`. The schematics in
`cells/` are written from the circuit and are what LVS compares the layout with.

## Drawn cells

| Cell | Function | Circuit | Devices (W/L in um) | Sites | Area (um2) |
|---|---|---|---|---|---|
| `urmux_inv_1` | Y = !A | inverter | N 0.80/0.13, P 1.20/0.13 | 3 | 6.6528 |
| `urmux_tiehi` | HI = 1 | diode-connected NMOS holds the gate of a PMOS pull-up | N 0.50/0.13, P 1.00/0.13 | 3 | 6.6528 |
| `urmux_tielo` | LO = 0 | diode-connected PMOS holds the gate of an NMOS pull-down | P 0.50/0.13, N 0.80/0.13 | 3 | 6.6528 |
| `urmux_tap` | none | N+ NWell tie to VDD, P+ substrate tie to VSS | none | 2 | 4.4352 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/urmux.toml`. For comparison, the
kit's `sg13g2_inv_1` is 1.44 um by 3.78 um (5.4432 um2). The Urmux inverter has the same width on
the taller row.

## Pins

| Cell | Pin | Direction | Metal2 track (x in um) |
|---|---|---|---|
| `urmux_inv_1` | A | input | 0.72 |
| `urmux_inv_1` | Y | output | 1.20 |
| `urmux_tiehi` | HI | output | 1.20 |
| `urmux_tielo` | LO | output | 1.20 |

VDD and VSS are the rails of every cell. Neither tie cell connects a gate to a rail, so a gate that
the tie cell drives is protected by the pull-up or pull-down device.

## Restoring pass-transistor MUX2, rules for the drawing to come

`urmux_mux2ptl_1` is not drawn yet. Besides the restore and fight margins of the plan at tt and ss
from -40 C to 125 C, its sizing must meet both margins at the kit's slow-NMOS, fast-PMOS corner
(`mos_sf`) at 1.08 V and -40 C, where the pass level stays low while I1's stronger PMOS raises its
switching point. The `ptl_swing` rows must also hold there, and their mismatch samples are taken at
`ss_cold` as well as at the typical corner.
