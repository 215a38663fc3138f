# Urmux hook before the floorplan

# ORFS's eliminate_dead_logic keeps one driver of a net that has several and removes the others,
# which would take all but one three-state driver off a shared bus. The hook marks those drivers
# dont-touch for that command alone and clears the mark after it, because a mark that stays keeps
# global_connect from joining the supply pins of the marked instances.
rename eliminate_dead_logic urmux_eliminate_dead_logic

proc eliminate_dead_logic { args } {
  set drivers [get_cells -of_objects [get_pins -hierarchical * -filter "direction == tristate"]]
  foreach driver $drivers {
    set_dont_touch $driver
  }
  urmux_eliminate_dead_logic {*}$args
  foreach driver $drivers {
    unset_dont_touch $driver
  }
}
