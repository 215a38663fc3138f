# Urmux hook before global routing

# ORFS erases MATCH_CELL_FOOTPRINT before global routing, whose variable list does not name that
# stage, so the repairs after global routing would run without -match_cell_footprint and could
# turn a MUX2 into one of another style. The hook sets it again, as the platform does.
set ::env(MATCH_CELL_FOOTPRINT) 1
