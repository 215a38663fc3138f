* tap_supply: current that urmux_tap draws between its rails
* The tap only ties the NWell to VDD and the substrate to VSS, so at the corner's supply and at
* 10% above it no current may flow from VDD to VSS through it.
vvdd vdd 0 {vdd}
vhigh vddhigh 0 {vdd * 1.1}
xdut vdd 0 urmux_tap
xhigh vddhigh 0 urmux_tap

.control
set num_threads=1
op
let nominal = abs(i(vvdd)) * 1e9
let high = abs(i(vhigh)) * 1e9
echo "vdd_current_na = $&nominal"
echo "vdd_current_high_na = $&high"
.endc
.end
