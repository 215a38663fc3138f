# Core, rows and instances of a placed block
read_db $::env(URMUX_ODB)
set block [ord::get_db_block]

# list the core, the rows and every instance with its master's class
puts "dbu [$block getDefUnits]"
set core [$block getCoreArea]
puts "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach row [$block getRows] {
  set box [$row getBBox]
  puts "row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  puts "inst [$inst getName] [$master getName] [$master getType] [$master getWidth] [$master getHeight]"
}
puts "end"
