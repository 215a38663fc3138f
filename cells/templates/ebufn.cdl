* {name}: ebufn family, Z = A while TE_B is low, floating while TE_B is high, output stack in two fingers
.SUBCKT {name} A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
* enable inverter
MN0 TE TE_B VSS VSS sg13_lv_nmos w={wn_in}u l=0.13u ng=1 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w={wp_in}u l=0.13u ng=1 m=1
* data inverter
MN1 A_B A VSS VSS sg13_lv_nmos w={wn_in}u l=0.13u ng=1 m=1
MP1 A_B A VDD VDD sg13_lv_pmos w={wp_in}u l=0.13u ng=1 m=1
* output stack, first finger
MN2 NS1 A_B VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MN3 Z TE NS1 VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MP2 PS1 A_B VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
MP3 Z TE_B PS1 VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
* output stack, second finger
MN4 NS2 A_B VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MN5 Z TE NS2 VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MP4 PS2 A_B VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
MP5 Z TE_B PS2 VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
.ENDS
