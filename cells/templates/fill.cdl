* {name}: fill family, rails, NWell and pSD over {sites} sites, no devices
.SUBCKT {name} VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
