# Tap placement probe on an empty floorplan
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(URMUX_LEF)
read_verilog $::env(URMUX_NETLIST)
link_design probe
initialize_floorplan -site urmux_site -die_area {0 0 120 80} -core_area {10 10 110 70}
eval $::env(URMUX_TAPCELL)

# list the rows and every placed tap
foreach row [[ord::get_db_block] getRows] {
  set box [$row getBBox]
  puts "row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach inst [[ord::get_db_block] getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
