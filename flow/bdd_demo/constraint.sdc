# Constraints of bdd_demo
# The block is combinational and has no clock. Its function is checked by simulation after
# routing, and its timing is not signed off here.
