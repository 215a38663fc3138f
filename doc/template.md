# Row template

Every Urmux row cell sits on the site `urmux_site` and is a whole number of sites wide. The values
below are frozen in `urmux/template.py`, which is the only place that holds them. They were fixed
after the kit's KLayout DRC, including its extra rules, passed on each cell and on the abutment
array of `signoff run signoff/urmux.toml` (36 side-by-side junctions in 10 rows sharing rails, every
flip), at the commit that added this file.

## Site and rails

| Quantity | Value |
|---|---|
| Site | `urmux_site`, 0.48 um by 4.62 um, CLASS CORE, SYMMETRY Y |
| Cell height | 4.62 um, eleven Metal1 tracks of 0.42 um |
| Cell width | a whole number of 0.48 um sites |
| VSS rail | Metal1, 0.44 um wide, centred on y = 0 |
| VDD rail | Metal1, 0.44 um wide, centred on y = 4.62 um |
| Metal1 tracks | horizontal, pitch 0.42 um, offset 0.21 um, nine of them clear of the rails |
| Metal2 tracks | vertical, pitch 0.48 um, offset 0.24 um, one on each site centre |

Rows are flipped in the usual way, so that neighbouring rows share a rail.

## Wells and implants

| Layer | Extent in every row cell |
|---|---|
| NWell | full cell width, from y = 2.10 um to 4.93 um (0.31 um above the top edge) |
| pSD | full cell width, from y = 2.28 um to the top edge at 4.62 um |

Two rows that share VDD therefore have one merged NWell, and rows that share VSS leave 4.20 um of
PWell between their NWells. The tap cell is the only cell whose upper half is not wholly pSD.
Its NWell tie is N+ diffusion there, so its pSD is a full-width band from y = 4.31 um to the top edge
(pSD.a, 0.31 um), and the tie stays 0.03 um below the band (pSD.d1). Every cell therefore has pSD
along the whole of its VDD edge, and two rows that share VDD have one unbroken pSD strip across
the rail, whichever cells meet at a corner.

Every site of a row must hold a cell. The fill cells `urmux_fill_1`, `urmux_fill_2` and
`urmux_fill_4` carry the rails, NWell and pSD of the frame above and nothing else. An empty site
would leave a 0.48 um NWell space, which breaks NW.b (0.62 um). The tap's band and the fill cells
came in at commit 392352e, whose `signoff run signoff/urmux.toml` passed drc on all nine cells and
abutment on 171 side-by-side junctions in 17 rows. How the band was shown on taps that meet corner
to corner is described in the section Tap and fill cells of the Cells document.

## Device regions

| Region | Rule |
|---|---|
| NMOS diffusion | y from 0.30 um to 1.79 um (NW.d, 0.31 um from the NWell) |
| PMOS diffusion | y from 2.58 um to 4.32 um (pSD.i, gates 0.30 um inside pSD at both ends) |
| N+ diffusion to a side edge | at least 0.12 um (Act.b across an abutment) |
| P+ diffusion to a side edge | at least 0.31 um (NW.c where a lone cell's NWell ends at its edge) |
| GatPoly to any cell edge | at least 0.09 um (Gat.b across an abutment) |

## Metal1 and pins

Every Metal1 shape but the rails stays at least 0.09 um from the cell's left and right edges, which
is half the Metal1 spacing M1.b. Two pins on the end columns of abutted cells are then 0.32 um
apart, so a pin may sit on the first or the last Metal2 track of a cell. Inside the cell, signal
Metal1 stays 0.18 um clear of the rails, between y = 0.40 um and 4.22 um.

A signal pin is a Metal1 shape at least 0.16 um wide, centred on a Metal2 track, that spans at
least two Metal1 track centres. The generator and the LEF writer both refuse any other pin.

The drawn Metal1 around a pin must also leave room for a Via1 on the pin's Metal2 track. Every
signal pin needs at least one Metal1 track centre where one of the kit's Via1 Metal1 pads (0.21 by
0.29 um or 0.29 by 0.21 um) keeps M1.b to all other Metal1 of the cell, and the library aims at
two. The Pin access section of the cell descriptions gives the rule in full and the points of
every pin.

## Gate pitch

The kit's contacted poly pitch is 0.51 um (GatPoly 0.13 um, Cont 0.16 um and Cont to GatPoly
0.11 um on each side), which is wider than the 0.48 um site. Gates are therefore placed at the
contacted pitch where a contact separates them and at the GatPoly spacing of 0.18 um where two
devices share an uncontacted diffusion, and the cell is rounded up to whole sites. A single gate
with contacts on both sides needs 0.81 um of diffusion, so even the inverter takes three sites.

## Tap placement

Row cells carry no well ties. The cell `urmux_tap` (two sites) carries an N+ NWell tie to VDD
under its pSD band and a P+ substrate tie to VSS and serves as both tap and endcap. Place it in a
block with

```
tapcell -distance 15 -tapcell_master urmux_tap -endcap_master urmux_tap
```

which ties both ends of every row and puts taps 30 um apart in a row, offset by 15 um in the next
row. The kit's latch-up rules LU.a and LU.b allow 20 um from any P+ diffusion in NWell to an NWell
tie and from any N+ diffusion in the substrate to a substrate tie. On the probe floorplan of
`tests/test_taps.py` (12 rows, 100 um wide) no point of a row lay more than 14.40 um from a tap in
its own row. Every block of the project, the routability study included, must use this exact
line, with `-distance 15` and the endcap, and not a wider distance.

## Cell sizes

| Cell | Sites | Width (um) | Area (um2) |
|---|---|---|---|
| `urmux_inv_1` | 3 | 1.44 | 6.6528 |
| `urmux_tiehi` | 3 | 1.44 | 6.6528 |
| `urmux_tielo` | 3 | 1.44 | 6.6528 |
| `urmux_tap` | 2 | 0.96 | 4.4352 |
| `urmux_fill_1` | 1 | 0.48 | 2.2176 |
| `urmux_fill_2` | 2 | 0.96 | 4.4352 |
| `urmux_fill_4` | 4 | 1.92 | 8.8704 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/urmux.toml`.
