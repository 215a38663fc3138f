# Rows and taps of a routed block
read_db $::env(URMUX_ODB)

# list the rows and every placed instance
foreach row [[ord::get_db_block] getRows] {
  set box [$row getBBox]
  puts "row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach inst [[ord::get_db_block] getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
