* urmux_tap: NWell tie to VDD and substrate tie to VSS, tap and endcap
.SUBCKT urmux_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
