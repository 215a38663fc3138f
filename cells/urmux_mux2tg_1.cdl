* urmux_mux2tg_1: Y = S ? B : A, two transmission gates and a two-inverter output buffer
.SUBCKT urmux_mux2tg_1 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 nS S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 nS S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* transmission gate of A, on while S is low
MNA X nS A VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPA X S A VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
* transmission gate of B, on while S is high
MNB X S B VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPB X nS B VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
* first buffer inverter
MN1 XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 XB X VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* output inverter
MN2 Y XB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP2 Y XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS
