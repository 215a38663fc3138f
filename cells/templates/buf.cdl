* {name}: buf family, Y = A, fingers = {fingers}
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* input inverter
MN0 YB A VSS VSS sg13_lv_nmos w={wn_in}u l=0.13u ng=1 m=1
MP0 YB A VDD VDD sg13_lv_pmos w={wp_in}u l=0.13u ng=1 m=1
* output inverter
MN1 Y YB VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m={fingers}
MP1 Y YB VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m={fingers}
.ENDS
