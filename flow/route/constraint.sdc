# Constraints of a routed netlist
# The mapped netlists are combinational and have no clock. Their function is checked after
# routing, and their timing is not signed off on this platform.
