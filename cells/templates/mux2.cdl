* {name}: mux2 family, Y = S ? B : A, static CMOS, fingers = {fingers}
.SUBCKT {name} A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 SB S VSS VSS sg13_lv_nmos w={wn_select}u l=0.13u ng=1 m=1
MP0 SB S VDD VDD sg13_lv_pmos w={wp_select}u l=0.13u ng=1 m=1
* Z = !(A.SB + B.S), pull-down stacks
MN1 n1 A VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MN2 Z SB n1 VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MN3 Z S n2 VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MN4 n2 B VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
* pull-up stacks, A with S and B with SB
MP1 p1 A VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
MP2 Z S p1 VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
MP3 Z SB p2 VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
MP4 p2 B VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
* output inverter
MN5 Y Z VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m={fingers}
MP5 Y Z VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m={fingers}
.ENDS
