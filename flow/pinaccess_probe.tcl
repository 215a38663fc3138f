# Pin access of placed cells in OpenROAD
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(URMUX_LEF)
read_verilog $::env(URMUX_NETLIST)
link_design probe
initialize_floorplan -site urmux_site -die_area $::env(URMUX_DIE) -core_area $::env(URMUX_DIE)

# draw the template's tracks
foreach layer {Metal1 Metal2 Metal3} {
  make_tracks $layer -x_offset $::env(URMUX_X_OFFSET) -x_pitch $::env(URMUX_X_PITCH) \
    -y_offset $::env(URMUX_Y_OFFSET) -y_pitch $::env(URMUX_Y_PITCH)
}

# place every instance in the probe's orientation
set block [ord::get_db_block]
set placement [open $::env(URMUX_PLACEMENT)]
while {[gets $placement line] >= 0} {
  lassign $line name x y
  set inst [$block findInst $name]
  $inst setOrient $::env(URMUX_ORIENT)
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
close $placement

# The router stops with DRT-0073 when a pin has no access point, so that error is passed on
# as a line of its own before the script fails.
set_routing_layers -signal Metal1-Metal3
if {[catch {pin_access} message]} {
  puts "pin_access failed: $message"
  exit 1
}

# list every instance and every access point of its pins
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach ap [$block getAccessPoints] {
  set mpin [$ap getMPin]
  if {$mpin == "NULL"} {
    continue
  }
  lassign [$ap getPoint] x y
  puts "ap [[[$mpin getMTerm] getMaster] getName] [[$mpin getMTerm] getName] $x $y [[$ap getLayer] getName] [$ap hasAccess UP]"
}
