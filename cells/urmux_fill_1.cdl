* urmux_fill_1: rails, NWell and pSD of one site, no devices
.SUBCKT urmux_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
