# Constraints of the routability points
# The netlists are combinational and have no clock. Their function is checked after routing, and
# their timing is not part of the study.
