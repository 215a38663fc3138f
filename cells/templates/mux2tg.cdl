* {name}: mux2tg family, Y = S ? B : A, two transmission gates and a two-inverter buffer, fingers = {fingers}
.SUBCKT {name} A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 nS S VSS VSS sg13_lv_nmos w={wn_select}u l=0.13u ng=1 m=1
MP0 nS S VDD VDD sg13_lv_pmos w={wp_select}u l=0.13u ng=1 m=1
* transmission gate of A, on while S is low
MNA X nS A VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
MPA X S A VDD sg13_lv_pmos w={pass_width}u l=0.13u ng=1 m=1
* transmission gate of B, on while S is high
MNB X S B VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
MPB X nS B VDD sg13_lv_pmos w={pass_width}u l=0.13u ng=1 m=1
* first buffer inverter
MN1 XB X VSS VSS sg13_lv_nmos w={wn_first}u l=0.13u ng=1 m=1
MP1 XB X VDD VDD sg13_lv_pmos w={wp_first}u l=0.13u ng=1 m=1
* output inverter
MN2 Y XB VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1 m={fingers}
MP2 Y XB VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1 m={fingers}
.ENDS
