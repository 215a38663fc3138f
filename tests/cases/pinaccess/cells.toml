# Synthetic cells of the pin-access tests, lengths in nm. Every cell is four sites (1.92 um)
# wide with the rails of the template. Pin A lies on the Metal2 track x = 720 and spans the
# Metal1 tracks y = 1890 and 2310. The narrowest kit Via1 pad is 210 nm wide, so its right edge
# on that track is at x = 825.

[just_clear]
about = "a Metal1 bar of another net exactly 180 nm right of the narrow pad"
pins = { A = [640, 1810, 800, 2400] }
others = [[1005, 1500, 1165, 2700]]

[one_step_close]
about = "the same bar one 5 nm grid step closer, 175 nm from the narrow pad"
pins = { A = [640, 1810, 800, 2400] }
others = [[1000, 1500, 1160, 2700]]

[notch]
about = "the pin's own Metal1 leaves a 90 nm notch above a pad on its lower track"
pins = { A = [640, 1810, 800, 2400] }
own = [[545, 2125, 640, 2400]]

[two_pins]
about = "pin A clear of everything, pin B beside a bar that blocks its upper track only"
pins = { A = [640, 1810, 800, 2400], B = [1120, 1810, 1280, 2400] }
others = [[1460, 2310, 1620, 2700]]

[no_metal]
about = "a pin label and pin shape with no Metal1 drawn under them"
markers = { A = [640, 1810, 800, 2400] }

# Boxes for the Euclidean spacing test: a pad and one other box at a corner distance of exactly
# 180 nm (108 by 144) and one grid step closer.
[corner]
pad = [0, 0, 210, 290]
clear = [318, 434, 500, 600]
close = [313, 434, 500, 600]
