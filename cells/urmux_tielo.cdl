* urmux_tielo: constant 0, no gate on a rail
.SUBCKT urmux_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
* diode-connected PMOS holds the pull-down gate high
MP0 hold hold VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN0 LO hold VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ENDS
