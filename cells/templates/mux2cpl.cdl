* {name}: mux2cpl family, dual-rail MUX2, Y = S ? B : A and Y_N = !Y on complementary inputs
.SUBCKT {name} A A_N B B_N S S_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I Y:O Y_N:O VDD:B VSS:B
* pass devices onto X
MA X S_N A VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
MB X S B VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
* pass devices onto X_N
MAN X_N S_N A_N VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
MBN X_N S B_N VSS sg13_lv_nmos w={pass_width}u l=0.13u ng=1 m=1
* cross-coupled restorer
MPX X X_N VDD VDD sg13_lv_pmos w={keeper_width}u l={keeper_length}u ng=1 m=1
MPXN X_N X VDD VDD sg13_lv_pmos w={keeper_width}u l={keeper_length}u ng=1 m=1
* output inverters
MN0 Y X_N VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1 m={fingers}
MP0 Y X_N VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1 m={fingers}
MN1 Y_N X VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1 m={fingers}
MP1 Y_N X VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1 m={fingers}
.ENDS
