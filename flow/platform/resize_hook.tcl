# Urmux hook before resizing

# The library has no buffer, so repair_design stops with RSZ-0022 and ORFS has no variable that
# skips it. This hook replaces the flow's helper, and the resize step keeps every instance as
# placed.
proc repair_design_helper { } {
  puts "urmux platform: repair_design skipped, the library has no buffer cell"
}
