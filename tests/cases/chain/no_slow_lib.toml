# A test input: sf_cold has no Liberty, and no slow corner has one to stand in.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25
lib = ["lib/urmux_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.08
temp = -40
