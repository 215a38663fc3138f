* fill_supply: current that each fill cell draws between its rails
* A fill cell only continues the rails, NWell and pSD, so at the corner's supply and at 10% above
* it no current may flow from VDD to VSS through urmux_fill_1, urmux_fill_2 or urmux_fill_4.
vvdd1 vdd1 0 {vdd}
vhigh1 vddhigh1 0 {vdd * 1.1}
vvdd2 vdd2 0 {vdd}
vhigh2 vddhigh2 0 {vdd * 1.1}
vvdd4 vdd4 0 {vdd}
vhigh4 vddhigh4 0 {vdd * 1.1}
xfill1 vdd1 0 urmux_fill_1
xfill1high vddhigh1 0 urmux_fill_1
xfill2 vdd2 0 urmux_fill_2
xfill2high vddhigh2 0 urmux_fill_2
xfill4 vdd4 0 urmux_fill_4
xfill4high vddhigh4 0 urmux_fill_4

.control
set num_threads=1
op
let fill1 = abs(i(vvdd1)) * 1e9
let fill1high = abs(i(vhigh1)) * 1e9
let fill2 = abs(i(vvdd2)) * 1e9
let fill2high = abs(i(vhigh2)) * 1e9
let fill4 = abs(i(vvdd4)) * 1e9
let fill4high = abs(i(vhigh4)) * 1e9
echo "fill1_vdd_current_na = $&fill1"
echo "fill1_vdd_current_high_na = $&fill1high"
echo "fill2_vdd_current_na = $&fill2"
echo "fill2_vdd_current_high_na = $&fill2high"
echo "fill4_vdd_current_na = $&fill4"
echo "fill4_vdd_current_high_na = $&fill4high"
.endc
.end
