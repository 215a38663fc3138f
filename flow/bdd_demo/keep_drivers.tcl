# Keep the select-line drivers of bdd_demo

# urmux map drives every busy select line with urmux_buf_2 or urmux_inv_4. Timing-driven global
# placement removes every buffer of the netlist before it places, so each driver that the
# netlist holds at the floorplan, before port buffering adds its own, is set dont-touch.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact {urmux_buf_2 urmux_inv_4} [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "Urmux: $kept select-line drivers set dont-touch"
