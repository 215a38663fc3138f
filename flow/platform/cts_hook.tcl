# Urmux hook before clock tree synthesis

# The library has no buffer, and clock_tree_synthesis stops with RSZ-0110 even in a block without
# a clock. This hook skips it where there is no clock, so a clocked block still stops.
rename clock_tree_synthesis urmux_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  if { [llength [all_clocks]] == 0 } {
    puts "urmux platform: clock_tree_synthesis skipped, the block has no clock"
    return
  }
  urmux_clock_tree_synthesis {*}$args
}
