* chain: urmux_inv_1 into chains of MUX2 cells, each into 10 fF (cpl2: both rails, each 10 fF)
* Each chain starts at an urmux_inv_1 whose input is a straight ramp of 100 ps from 20% to 80% of
* VDD, so 166.667 ps from rail to rail, the slew that STA is given. B and S of every MUX2 are low,
* so each passes A to Y. The input rises at 1 ns (the inverter's output falls, and so does every
* net after it but in cpl2, whose stages invert) and falls at 21 ns (the other way). Net k of a
* chain is the output of its stage k, net 0 the inverter input.
* Arc k runs from net k-1 to net k, 50% to 50%, and the path from net 0 to the last net.
vvdd vdd 0 {vdd}
vptl2 ptl2_0 0 pwl(0 0 1n 0 1.166667n {vdd} 21n {vdd} 21.166667n 0)
vptl4 ptl4_0 0 pwl(0 0 1n 0 1.166667n {vdd} 21n {vdd} 21.166667n 0)
vcmos2 cmos2_0 0 pwl(0 0 1n 0 1.166667n {vdd} 21n {vdd} 21.166667n 0)
vtg2 tg2_0 0 pwl(0 0 1n 0 1.166667n {vdd} 21n {vdd} 21.166667n 0)
vcpl2 cpl2_0 0 pwl(0 0 1n 0 1.166667n {vdd} 21n {vdd} 21.166667n 0)
vcpl2n cpl2_0n 0 pwl(0 {vdd} 1n {vdd} 1.166667n 0 21n 0 21.166667n {vdd})

* ptl2: two pass-transistor MUX2
xptl2_1 ptl2_0 ptl2_1 vdd 0 urmux_inv_1
xptl2_2 ptl2_1 0 0 ptl2_2 vdd 0 urmux_mux2ptl_1
xptl2_3 ptl2_2 0 0 ptl2_3 vdd 0 urmux_mux2ptl_1
cptl2 ptl2_3 0 10f

* ptl4: four pass-transistor MUX2
xptl4_1 ptl4_0 ptl4_1 vdd 0 urmux_inv_1
xptl4_2 ptl4_1 0 0 ptl4_2 vdd 0 urmux_mux2ptl_1
xptl4_3 ptl4_2 0 0 ptl4_3 vdd 0 urmux_mux2ptl_1
xptl4_4 ptl4_3 0 0 ptl4_4 vdd 0 urmux_mux2ptl_1
xptl4_5 ptl4_4 0 0 ptl4_5 vdd 0 urmux_mux2ptl_1
cptl4 ptl4_5 0 10f

* cmos2: two static CMOS MUX2
xcmos2_1 cmos2_0 cmos2_1 vdd 0 urmux_inv_1
xcmos2_2 cmos2_1 0 0 cmos2_2 vdd 0 urmux_mux2_1
xcmos2_3 cmos2_2 0 0 cmos2_3 vdd 0 urmux_mux2_1
ccmos2 cmos2_3 0 10f

* tg2: two transmission-gate MUX2, whose A is a diffusion input like that of the pass pair
xtg2_1 tg2_0 tg2_1 vdd 0 urmux_inv_1
xtg2_2 tg2_1 0 0 tg2_2 vdd 0 urmux_mux2tg_1
xtg2_3 tg2_2 0 0 tg2_3 vdd 0 urmux_mux2tg_1
ctg2 tg2_3 0 10f

* cpl2: two dual-rail MUX2, each rail from its own urmux_inv_1 as a primary input of a dual-rail
* netlist; B, S low and B_N, S_N high, so Y_N = !A and Y = !A_N. The chain alternates the rails:
* A of the first into its Y_N, which is A_N of the second, into its Y. Every net nK has the
* complement nKn beside it, and both outputs of the last stage get 10 fF.
xcpl2_1 cpl2_0 cpl2_1 vdd 0 urmux_inv_1
xcpl2_1n cpl2_0n cpl2_1n vdd 0 urmux_inv_1
xcpl2_2 cpl2_1 cpl2_1n 0 vdd 0 vdd cpl2_2n cpl2_2 vdd 0 urmux_mux2cpl_1
xcpl2_3 cpl2_2n cpl2_2 0 vdd 0 vdd cpl2_3 cpl2_3n vdd 0 urmux_mux2cpl_1
ccpl2 cpl2_3 0 10f
ccpl2n cpl2_3n 0 10f

.control
set num_threads=1
* steps follow the truncation error with tolerances fit for femtofarad nodes, at most 50 ps
option reltol=1e-4 trtol=0.4 chgtol=1e-17
tran 1p 41n 0 50p
let half = v(vdd)[0] / 2

* measure the falling chain: input rises at 1 ns
meas tran ptl2_fall_arc1 trig v(ptl2_0) val=$&half rise=1 td=0.5n targ v(ptl2_1) val=$&half fall=1 td=0.5n
meas tran ptl2_fall_arc2 trig v(ptl2_1) val=$&half fall=1 td=0.5n targ v(ptl2_2) val=$&half fall=1 td=0.5n
meas tran ptl2_fall_arc3 trig v(ptl2_2) val=$&half fall=1 td=0.5n targ v(ptl2_3) val=$&half fall=1 td=0.5n
meas tran ptl2_fall_path trig v(ptl2_0) val=$&half rise=1 td=0.5n targ v(ptl2_3) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_arc1 trig v(ptl4_0) val=$&half rise=1 td=0.5n targ v(ptl4_1) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_arc2 trig v(ptl4_1) val=$&half fall=1 td=0.5n targ v(ptl4_2) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_arc3 trig v(ptl4_2) val=$&half fall=1 td=0.5n targ v(ptl4_3) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_arc4 trig v(ptl4_3) val=$&half fall=1 td=0.5n targ v(ptl4_4) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_arc5 trig v(ptl4_4) val=$&half fall=1 td=0.5n targ v(ptl4_5) val=$&half fall=1 td=0.5n
meas tran ptl4_fall_path trig v(ptl4_0) val=$&half rise=1 td=0.5n targ v(ptl4_5) val=$&half fall=1 td=0.5n
meas tran cmos2_fall_arc1 trig v(cmos2_0) val=$&half rise=1 td=0.5n targ v(cmos2_1) val=$&half fall=1 td=0.5n
meas tran cmos2_fall_arc2 trig v(cmos2_1) val=$&half fall=1 td=0.5n targ v(cmos2_2) val=$&half fall=1 td=0.5n
meas tran cmos2_fall_arc3 trig v(cmos2_2) val=$&half fall=1 td=0.5n targ v(cmos2_3) val=$&half fall=1 td=0.5n
meas tran cmos2_fall_path trig v(cmos2_0) val=$&half rise=1 td=0.5n targ v(cmos2_3) val=$&half fall=1 td=0.5n
meas tran tg2_fall_arc1 trig v(tg2_0) val=$&half rise=1 td=0.5n targ v(tg2_1) val=$&half fall=1 td=0.5n
meas tran tg2_fall_arc2 trig v(tg2_1) val=$&half fall=1 td=0.5n targ v(tg2_2) val=$&half fall=1 td=0.5n
meas tran tg2_fall_arc3 trig v(tg2_2) val=$&half fall=1 td=0.5n targ v(tg2_3) val=$&half fall=1 td=0.5n
meas tran tg2_fall_path trig v(tg2_0) val=$&half rise=1 td=0.5n targ v(tg2_3) val=$&half fall=1 td=0.5n
* each dual-rail stage inverts: net 1 falls, net 2 rises, net 3 falls
meas tran cpl2_fall_arc1 trig v(cpl2_0) val=$&half rise=1 td=0.5n targ v(cpl2_1) val=$&half fall=1 td=0.5n
meas tran cpl2_fall_arc2 trig v(cpl2_1) val=$&half fall=1 td=0.5n targ v(cpl2_2) val=$&half rise=1 td=0.5n
meas tran cpl2_fall_arc3 trig v(cpl2_2) val=$&half rise=1 td=0.5n targ v(cpl2_3) val=$&half fall=1 td=0.5n
meas tran cpl2_fall_path trig v(cpl2_0) val=$&half rise=1 td=0.5n targ v(cpl2_3) val=$&half fall=1 td=0.5n

* measure the rising chain: input falls at 21 ns
meas tran ptl2_rise_arc1 trig v(ptl2_0) val=$&half fall=1 td=20.5n targ v(ptl2_1) val=$&half rise=1 td=20.5n
meas tran ptl2_rise_arc2 trig v(ptl2_1) val=$&half rise=1 td=20.5n targ v(ptl2_2) val=$&half rise=1 td=20.5n
meas tran ptl2_rise_arc3 trig v(ptl2_2) val=$&half rise=1 td=20.5n targ v(ptl2_3) val=$&half rise=1 td=20.5n
meas tran ptl2_rise_path trig v(ptl2_0) val=$&half fall=1 td=20.5n targ v(ptl2_3) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_arc1 trig v(ptl4_0) val=$&half fall=1 td=20.5n targ v(ptl4_1) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_arc2 trig v(ptl4_1) val=$&half rise=1 td=20.5n targ v(ptl4_2) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_arc3 trig v(ptl4_2) val=$&half rise=1 td=20.5n targ v(ptl4_3) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_arc4 trig v(ptl4_3) val=$&half rise=1 td=20.5n targ v(ptl4_4) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_arc5 trig v(ptl4_4) val=$&half rise=1 td=20.5n targ v(ptl4_5) val=$&half rise=1 td=20.5n
meas tran ptl4_rise_path trig v(ptl4_0) val=$&half fall=1 td=20.5n targ v(ptl4_5) val=$&half rise=1 td=20.5n
meas tran cmos2_rise_arc1 trig v(cmos2_0) val=$&half fall=1 td=20.5n targ v(cmos2_1) val=$&half rise=1 td=20.5n
meas tran cmos2_rise_arc2 trig v(cmos2_1) val=$&half rise=1 td=20.5n targ v(cmos2_2) val=$&half rise=1 td=20.5n
meas tran cmos2_rise_arc3 trig v(cmos2_2) val=$&half rise=1 td=20.5n targ v(cmos2_3) val=$&half rise=1 td=20.5n
meas tran cmos2_rise_path trig v(cmos2_0) val=$&half fall=1 td=20.5n targ v(cmos2_3) val=$&half rise=1 td=20.5n
meas tran tg2_rise_arc1 trig v(tg2_0) val=$&half fall=1 td=20.5n targ v(tg2_1) val=$&half rise=1 td=20.5n
meas tran tg2_rise_arc2 trig v(tg2_1) val=$&half rise=1 td=20.5n targ v(tg2_2) val=$&half rise=1 td=20.5n
meas tran tg2_rise_arc3 trig v(tg2_2) val=$&half rise=1 td=20.5n targ v(tg2_3) val=$&half rise=1 td=20.5n
meas tran tg2_rise_path trig v(tg2_0) val=$&half fall=1 td=20.5n targ v(tg2_3) val=$&half rise=1 td=20.5n
meas tran cpl2_rise_arc1 trig v(cpl2_0) val=$&half fall=1 td=20.5n targ v(cpl2_1) val=$&half rise=1 td=20.5n
meas tran cpl2_rise_arc2 trig v(cpl2_1) val=$&half rise=1 td=20.5n targ v(cpl2_2) val=$&half fall=1 td=20.5n
meas tran cpl2_rise_arc3 trig v(cpl2_2) val=$&half fall=1 td=20.5n targ v(cpl2_3) val=$&half rise=1 td=20.5n
meas tran cpl2_rise_path trig v(cpl2_0) val=$&half fall=1 td=20.5n targ v(cpl2_3) val=$&half rise=1 td=20.5n

* print every delay in ps; the index ends the variable's name, so the unit can follow it, and
* a failed measure prints an empty value because ps is cleared after each
foreach name ptl2_fall_arc1 ptl2_fall_arc2 ptl2_fall_arc3 ptl2_fall_path ptl4_fall_arc1 ptl4_fall_arc2 ptl4_fall_arc3 ptl4_fall_arc4 ptl4_fall_arc5 ptl4_fall_path cmos2_fall_arc1 cmos2_fall_arc2 cmos2_fall_arc3 cmos2_fall_path tg2_fall_arc1 tg2_fall_arc2 tg2_fall_arc3 tg2_fall_path cpl2_fall_arc1 cpl2_fall_arc2 cpl2_fall_arc3 cpl2_fall_path ptl2_rise_arc1 ptl2_rise_arc2 ptl2_rise_arc3 ptl2_rise_path ptl4_rise_arc1 ptl4_rise_arc2 ptl4_rise_arc3 ptl4_rise_arc4 ptl4_rise_arc5 ptl4_rise_path cmos2_rise_arc1 cmos2_rise_arc2 cmos2_rise_arc3 cmos2_rise_path tg2_rise_arc1 tg2_rise_arc2 tg2_rise_arc3 tg2_rise_path cpl2_rise_arc1 cpl2_rise_arc2 cpl2_rise_arc3 cpl2_rise_path
  let ps = $name * 1e12
  echo $name[0]_ps = $&ps
  unlet ps
end
.endc
.end
