* urmux_fill_2: rails, NWell and pSD of two sites, no devices
.SUBCKT urmux_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
