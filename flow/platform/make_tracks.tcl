# Urmux routing tracks

# Metal1 to Metal5 follow the row template: horizontal tracks on the Metal1 pitch of the 4.62 um
# row and vertical tracks on the site centres, whatever the layer's preferred direction.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}

# carry no signal, used by the supply ring only
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
