* urmux_fill_4: rails, NWell and pSD of four sites, no devices
.SUBCKT urmux_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
