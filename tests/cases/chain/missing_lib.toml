# A test input: the corner names a Liberty file that does not exist.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25
lib = ["lib/urmux_typ_1p20V_26C.lib"]
