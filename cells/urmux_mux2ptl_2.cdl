* urmux_mux2ptl_2: Y = S ? B : A, NMOS pass pair with a restoring output stage, I1 NMOS and I2 two fingers
.SUBCKT urmux_mux2ptl_2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 nS S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 nS S VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* pass pair onto X
MA X nS A VSS sg13_lv_nmos w=1.45u l=0.13u ng=1 m=1
MB X S B VSS sg13_lv_nmos w=1.45u l=0.13u ng=1 m=1
* restorer I1, NMOS two fingers, and keeper MK
MN1 XB X VSS VSS sg13_lv_nmos w=1.45u l=0.13u ng=1 m=1
MN4 XB X VSS VSS sg13_lv_nmos w=1.45u l=0.13u ng=1 m=1
MP1 XB X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MK X XB VDD VDD sg13_lv_pmos w=0.45u l=0.25u ng=1 m=1
* output inverter I2, two fingers
MN2 Y XB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MP2 Y XB VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MN3 Y XB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
MP3 Y XB VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
.ENDS
