* {name}: tap family, NWell tie to VDD and substrate tie to VSS over {sites} sites
.SUBCKT {name} VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
