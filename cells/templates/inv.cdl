* {name}: inv family, Y = !A, fingers = {fingers}
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m={fingers}
MP0 Y A VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m={fingers}
.ENDS
