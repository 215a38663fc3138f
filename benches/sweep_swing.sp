* sweep_swing: settled levels and restore time of the extreme pass-transistor MUX2 variants
* Every input is driven by the sweep's one-finger inverter, drawn as urmux_inv_1, and Y carries
* 10 fF, as in ptl_swing. The sources give the inverse of the level wanted on the cell input. A
* rises with S low, S rises with B low, B rises with S high, S falls with A high and A falls with
* S low, 12 ns a step, so that X rises and falls through each pass device in turn.
vvdd vdd 0 {vdd}
va ina 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd})
vb inb 0 pwl(0n {vdd} 36n {vdd} 36.05n 0)
vs ins 0 pwl(0n {vdd} 24n {vdd} 24.05n 0 48n 0 48.05n {vdd})
* pass_least
xda1 ina a1 vdd 0 urmux_inv_11d44c3c
xdb1 inb b1 vdd 0 urmux_inv_11d44c3c
xds1 ins s1 vdd 0 urmux_inv_11d44c3c
xdut1 a1 b1 s1 y1 vdd 0 urmux_mux2ptl_f4fa6ae8
cy1 y1 0 10f
* pass_most
xda2 ina a2 vdd 0 urmux_inv_11d44c3c
xdb2 inb b2 vdd 0 urmux_inv_11d44c3c
xds2 ins s2 vdd 0 urmux_inv_11d44c3c
xdut2 a2 b2 s2 y2 vdd 0 urmux_mux2ptl_1c2d2bed
cy2 y2 0 10f
* restorer_weakest
xda3 ina a3 vdd 0 urmux_inv_11d44c3c
xdb3 inb b3 vdd 0 urmux_inv_11d44c3c
xds3 ins s3 vdd 0 urmux_inv_11d44c3c
xdut3 a3 b3 s3 y3 vdd 0 urmux_mux2ptl_64d6d709
cy3 y3 0 10f
* restorer_strongest
xda4 ina a4 vdd 0 urmux_inv_11d44c3c
xdb4 inb b4 vdd 0 urmux_inv_11d44c3c
xds4 ins s4 vdd 0 urmux_inv_11d44c3c
xdut4 a4 b4 s4 y4 vdd 0 urmux_mux2ptl_31981c51
cy4 y4 0 10f

.control
set num_threads=1
* Steps follow the truncation error, as in ptl_swing, and are at most 50 ps.
option reltol=1e-4 trtol=0.4 chgtol=1e-17
tran 10p 72n 0 50p
let vd = v(vdd)[0]
let half = vd / 2
let restored = 0.95 * vd

* pass_least: X and Y at the end of each step, high after 12, 36 and 48 ns and low after 0, 24 and 60 ns
meas tran xh1_1 find v(xdut1.x) at=23.7n
meas tran xh3_1 find v(xdut1.x) at=47.7n
meas tran xh4_1 find v(xdut1.x) at=59.7n
meas tran yh1_1 find v(y1) at=23.7n
meas tran yh3_1 find v(y1) at=47.7n
meas tran yh4_1 find v(y1) at=59.7n
meas tran xl0_1 find v(xdut1.x) at=11.7n
meas tran xl2_1 find v(xdut1.x) at=35.7n
meas tran xl5_1 find v(xdut1.x) at=71.7n
meas tran yl0_1 find v(y1) at=11.7n
meas tran yl2_1 find v(y1) at=35.7n
meas tran yl5_1 find v(y1) at=71.7n
* time X takes to restore after the selected input rises: A at 12 ns, B at 36 ns
meas tran ta_1 when v(a1)=$&half rise=1 td=12n
meas tran txa_1 when v(xdut1.x)=$&restored rise=1 td=12n
meas tran tb_1 when v(b1)=$&half rise=1 td=36n
meas tran txb_1 when v(xdut1.x)=$&restored rise=1 td=36n
compose xhigh_1 values $&xh1_1 $&xh3_1 $&xh4_1
compose yhigh_1 values $&yh1_1 $&yh3_1 $&yh4_1
compose xlow_1 values $&xl0_1 $&xl2_1 $&xl5_1
compose ylow_1 values $&yl0_1 $&yl2_1 $&yl5_1
let ra_1 = txa_1 - ta_1
let rb_1 = txb_1 - tb_1
compose restore_1 values $&ra_1 $&rb_1
let x_high_frac_pass_least = vecmin(xhigh_1) / vd
let x_low_frac_pass_least = vecmax(xlow_1) / vd
let y_high_frac_pass_least = vecmin(yhigh_1) / vd
let y_low_frac_pass_least = vecmax(ylow_1) / vd
let x_restore_ns_pass_least = vecmax(restore_1) * 1e9
echo "x_high_frac_pass_least = $&x_high_frac_pass_least"
echo "x_low_frac_pass_least = $&x_low_frac_pass_least"
echo "y_high_frac_pass_least = $&y_high_frac_pass_least"
echo "y_low_frac_pass_least = $&y_low_frac_pass_least"
echo "x_restore_ns_pass_least = $&x_restore_ns_pass_least"

* pass_most: X and Y at the end of each step, high after 12, 36 and 48 ns and low after 0, 24 and 60 ns
meas tran xh1_2 find v(xdut2.x) at=23.7n
meas tran xh3_2 find v(xdut2.x) at=47.7n
meas tran xh4_2 find v(xdut2.x) at=59.7n
meas tran yh1_2 find v(y2) at=23.7n
meas tran yh3_2 find v(y2) at=47.7n
meas tran yh4_2 find v(y2) at=59.7n
meas tran xl0_2 find v(xdut2.x) at=11.7n
meas tran xl2_2 find v(xdut2.x) at=35.7n
meas tran xl5_2 find v(xdut2.x) at=71.7n
meas tran yl0_2 find v(y2) at=11.7n
meas tran yl2_2 find v(y2) at=35.7n
meas tran yl5_2 find v(y2) at=71.7n
* time X takes to restore after the selected input rises: A at 12 ns, B at 36 ns
meas tran ta_2 when v(a2)=$&half rise=1 td=12n
meas tran txa_2 when v(xdut2.x)=$&restored rise=1 td=12n
meas tran tb_2 when v(b2)=$&half rise=1 td=36n
meas tran txb_2 when v(xdut2.x)=$&restored rise=1 td=36n
compose xhigh_2 values $&xh1_2 $&xh3_2 $&xh4_2
compose yhigh_2 values $&yh1_2 $&yh3_2 $&yh4_2
compose xlow_2 values $&xl0_2 $&xl2_2 $&xl5_2
compose ylow_2 values $&yl0_2 $&yl2_2 $&yl5_2
let ra_2 = txa_2 - ta_2
let rb_2 = txb_2 - tb_2
compose restore_2 values $&ra_2 $&rb_2
let x_high_frac_pass_most = vecmin(xhigh_2) / vd
let x_low_frac_pass_most = vecmax(xlow_2) / vd
let y_high_frac_pass_most = vecmin(yhigh_2) / vd
let y_low_frac_pass_most = vecmax(ylow_2) / vd
let x_restore_ns_pass_most = vecmax(restore_2) * 1e9
echo "x_high_frac_pass_most = $&x_high_frac_pass_most"
echo "x_low_frac_pass_most = $&x_low_frac_pass_most"
echo "y_high_frac_pass_most = $&y_high_frac_pass_most"
echo "y_low_frac_pass_most = $&y_low_frac_pass_most"
echo "x_restore_ns_pass_most = $&x_restore_ns_pass_most"

* restorer_weakest: X and Y at the end of each step, high after 12, 36 and 48 ns and low after 0, 24 and 60 ns
meas tran xh1_3 find v(xdut3.x) at=23.7n
meas tran xh3_3 find v(xdut3.x) at=47.7n
meas tran xh4_3 find v(xdut3.x) at=59.7n
meas tran yh1_3 find v(y3) at=23.7n
meas tran yh3_3 find v(y3) at=47.7n
meas tran yh4_3 find v(y3) at=59.7n
meas tran xl0_3 find v(xdut3.x) at=11.7n
meas tran xl2_3 find v(xdut3.x) at=35.7n
meas tran xl5_3 find v(xdut3.x) at=71.7n
meas tran yl0_3 find v(y3) at=11.7n
meas tran yl2_3 find v(y3) at=35.7n
meas tran yl5_3 find v(y3) at=71.7n
* time X takes to restore after the selected input rises: A at 12 ns, B at 36 ns
meas tran ta_3 when v(a3)=$&half rise=1 td=12n
meas tran txa_3 when v(xdut3.x)=$&restored rise=1 td=12n
meas tran tb_3 when v(b3)=$&half rise=1 td=36n
meas tran txb_3 when v(xdut3.x)=$&restored rise=1 td=36n
compose xhigh_3 values $&xh1_3 $&xh3_3 $&xh4_3
compose yhigh_3 values $&yh1_3 $&yh3_3 $&yh4_3
compose xlow_3 values $&xl0_3 $&xl2_3 $&xl5_3
compose ylow_3 values $&yl0_3 $&yl2_3 $&yl5_3
let ra_3 = txa_3 - ta_3
let rb_3 = txb_3 - tb_3
compose restore_3 values $&ra_3 $&rb_3
let x_high_frac_restorer_weakest = vecmin(xhigh_3) / vd
let x_low_frac_restorer_weakest = vecmax(xlow_3) / vd
let y_high_frac_restorer_weakest = vecmin(yhigh_3) / vd
let y_low_frac_restorer_weakest = vecmax(ylow_3) / vd
let x_restore_ns_restorer_weakest = vecmax(restore_3) * 1e9
echo "x_high_frac_restorer_weakest = $&x_high_frac_restorer_weakest"
echo "x_low_frac_restorer_weakest = $&x_low_frac_restorer_weakest"
echo "y_high_frac_restorer_weakest = $&y_high_frac_restorer_weakest"
echo "y_low_frac_restorer_weakest = $&y_low_frac_restorer_weakest"
echo "x_restore_ns_restorer_weakest = $&x_restore_ns_restorer_weakest"

* restorer_strongest: X and Y at the end of each step, high after 12, 36 and 48 ns and low after 0, 24 and 60 ns
meas tran xh1_4 find v(xdut4.x) at=23.7n
meas tran xh3_4 find v(xdut4.x) at=47.7n
meas tran xh4_4 find v(xdut4.x) at=59.7n
meas tran yh1_4 find v(y4) at=23.7n
meas tran yh3_4 find v(y4) at=47.7n
meas tran yh4_4 find v(y4) at=59.7n
meas tran xl0_4 find v(xdut4.x) at=11.7n
meas tran xl2_4 find v(xdut4.x) at=35.7n
meas tran xl5_4 find v(xdut4.x) at=71.7n
meas tran yl0_4 find v(y4) at=11.7n
meas tran yl2_4 find v(y4) at=35.7n
meas tran yl5_4 find v(y4) at=71.7n
* time X takes to restore after the selected input rises: A at 12 ns, B at 36 ns
meas tran ta_4 when v(a4)=$&half rise=1 td=12n
meas tran txa_4 when v(xdut4.x)=$&restored rise=1 td=12n
meas tran tb_4 when v(b4)=$&half rise=1 td=36n
meas tran txb_4 when v(xdut4.x)=$&restored rise=1 td=36n
compose xhigh_4 values $&xh1_4 $&xh3_4 $&xh4_4
compose yhigh_4 values $&yh1_4 $&yh3_4 $&yh4_4
compose xlow_4 values $&xl0_4 $&xl2_4 $&xl5_4
compose ylow_4 values $&yl0_4 $&yl2_4 $&yl5_4
let ra_4 = txa_4 - ta_4
let rb_4 = txb_4 - tb_4
compose restore_4 values $&ra_4 $&rb_4
let x_high_frac_restorer_strongest = vecmin(xhigh_4) / vd
let x_low_frac_restorer_strongest = vecmax(xlow_4) / vd
let y_high_frac_restorer_strongest = vecmin(yhigh_4) / vd
let y_low_frac_restorer_strongest = vecmax(ylow_4) / vd
let x_restore_ns_restorer_strongest = vecmax(restore_4) * 1e9
echo "x_high_frac_restorer_strongest = $&x_high_frac_restorer_strongest"
echo "x_low_frac_restorer_strongest = $&x_low_frac_restorer_strongest"
echo "y_high_frac_restorer_strongest = $&y_high_frac_restorer_strongest"
echo "y_low_frac_restorer_strongest = $&y_low_frac_restorer_strongest"
echo "x_restore_ns_restorer_strongest = $&x_restore_ns_restorer_strongest"
.endc
.end
