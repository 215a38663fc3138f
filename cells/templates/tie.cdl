* {name}: tie family, a diode-connected device holds the gate of the output device, so no gate meets a rail
* The output HI is the PMOS drain and LO the NMOS drain, and the other device's drain is hold.
.SUBCKT {name} {output} VDD VSS
*.PININFO {output}:O VDD:B VSS:B
MN0 {nmos_drain} hold VSS VSS sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1
MP0 {pmos_drain} hold VDD VDD sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1
.ENDS
