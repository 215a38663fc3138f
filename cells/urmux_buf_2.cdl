* urmux_buf_2: buffer, Y = A, output inverter two fingers
.SUBCKT urmux_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* input inverter
MN0 YB A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 YB A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
* output inverter, two fingers
MN1 Y YB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2 Y YB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP1 Y YB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 Y YB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS
