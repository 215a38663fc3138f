* urmux_tiehi: constant 1, no gate on a rail
.SUBCKT urmux_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
* diode-connected NMOS holds the pull-up gate low
MN0 hold hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 HI hold VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ENDS
