# Kit supply grid for a small core

# The kit platform's grid with its TopMetal1 and TopMetal2 straps 20.16 um apart instead of
# 75.6 um, because at 13.6 um offset and 75.6 um pitch the grid needs a core over 80 um wide and
# stops with PDN-0185 on the small netlist. Rings, rails, widths and connections are the kit's.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

# one domain, the kit's ring and rails
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring

# straps at the closer pitch
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {20.16} -offset {5.04} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {20.16} -offset {5.04} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
