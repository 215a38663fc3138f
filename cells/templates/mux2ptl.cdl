* {name}: mux2ptl family, Y = S ? B : A, NMOS pass pair with a restoring output stage, fingers = {fingers}
.SUBCKT {name} A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 nS S VSS VSS sg13_lv_nmos w={wn_select}u l=0.13u ng=1 m=1
MP0 nS S VDD VDD sg13_lv_pmos w={wp_select}u l=0.13u ng=1 m=1
* pass pair onto X
MA X nS A VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
MB X S B VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
* restorer I1 and keeper MK
MN1 XB X VSS VSS sg13_lv_nmos w={restorer.wn}u l=0.13u ng=1 m={restorer.nmos_fingers}
MP1 XB X VDD VDD sg13_lv_pmos w={restorer.wp}u l={restorer.lp}u ng=1 m=1
MK X XB VDD VDD sg13_lv_pmos w={restorer.wk}u l={restorer.lk}u ng=1 m=1
* output inverter I2
MN2 Y XB VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1 m={fingers}
MP2 Y XB VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1 m={fingers}
.ENDS
