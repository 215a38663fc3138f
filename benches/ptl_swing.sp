* ptl_swing: settled levels and restore time of urmux_mux2ptl_1 and urmux_mux2ptl_2
* Every input is driven by an urmux_inv_1 and toggles in turn, 12 ns a step. The sources give
* the inverse of the level wanted on the cell input. Each cell has its own drivers.
vvdd vdd 0 {vdd}
va ina 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0 144n 0 144.05n {vdd})
vb inb 0 pwl(0n {vdd} 24n {vdd} 24.05n 0 48n 0 48.05n {vdd} 72n {vdd} 72.05n 0 96n 0 96.05n {vdd})
vs ins 0 pwl(0n {vdd} 36n {vdd} 36.05n 0 84n 0 84.05n {vdd} 108n {vdd} 108.05n 0 132n 0 132.05n {vdd})
xda ina a vdd 0 urmux_inv_1
xdb inb b vdd 0 urmux_inv_1
xds ins s vdd 0 urmux_inv_1
xdut a b s y vdd 0 urmux_mux2ptl_1
cy y 0 10f
xda2 ina a2 vdd 0 urmux_inv_1
xdb2 inb b2 vdd 0 urmux_inv_1
xds2 ins s2 vdd 0 urmux_inv_1
xdut2 a2 b2 s2 y2 vdd 0 urmux_mux2ptl_2
* X2 drives twice the load of X1, so that each of its two output fingers sees the 10 fF that
* the one finger of X1 sees and Y moves at the same rate.
cy2 y2 0 20f

.control
set num_threads=1
* Steps follow the truncation error, with tolerances tight enough for the femtofarad nodes of the
* cells, and are at most 50 ps, so the quiet 12 ns steps cost few time points.
option reltol=1e-4 trtol=0.4 chgtol=1e-17
tran 10p 156n 0 50p
let vd = v(vdd)[0]
let half = vd / 2
let restored = 0.95 * vd

* sample X and Y at the end of each step where they are high, then where they are low
meas tran xh1 find v(xdut.x) at=23.7n
meas tran xh2 find v(xdut.x) at=35.7n
meas tran xh3 find v(xdut.x) at=47.7n
meas tran xh6 find v(xdut.x) at=83.7n
meas tran xh11 find v(xdut.x) at=143.7n
meas tran yh1 find v(y) at=23.7n
meas tran yh2 find v(y) at=35.7n
meas tran yh3 find v(y) at=47.7n
meas tran yh6 find v(y) at=83.7n
meas tran yh11 find v(y) at=143.7n
meas tran xl0 find v(xdut.x) at=11.7n
meas tran xl4 find v(xdut.x) at=59.7n
meas tran xl5 find v(xdut.x) at=71.7n
meas tran xl7 find v(xdut.x) at=95.7n
meas tran xl8 find v(xdut.x) at=107.7n
meas tran xl9 find v(xdut.x) at=119.7n
meas tran xl10 find v(xdut.x) at=131.7n
meas tran xl12 find v(xdut.x) at=155.7n
meas tran yl0 find v(y) at=11.7n
meas tran yl4 find v(y) at=59.7n
meas tran yl5 find v(y) at=71.7n
meas tran yl7 find v(y) at=95.7n
meas tran yl8 find v(y) at=107.7n
meas tran yl9 find v(y) at=119.7n
meas tran yl10 find v(y) at=131.7n
meas tran yl12 find v(y) at=155.7n

* time X takes to restore after the selected input rises: A at 12 ns, B at 72 ns
meas tran ta when v(a)=$&half rise=1 td=12n
meas tran txa when v(xdut.x)=$&restored rise=1 td=12n
meas tran tb when v(b)=$&half rise=1 td=72n
meas tran txb when v(xdut.x)=$&restored rise=1 td=72n

compose xhigh values $&xh1 $&xh2 $&xh3 $&xh6 $&xh11
compose yhigh values $&yh1 $&yh2 $&yh3 $&yh6 $&yh11
compose xlow values $&xl0 $&xl4 $&xl5 $&xl7 $&xl8 $&xl9 $&xl10 $&xl12
compose ylow values $&yl0 $&yl4 $&yl5 $&yl7 $&yl8 $&yl9 $&yl10 $&yl12
let ra = txa - ta
let rb = txb - tb
compose restore values $&ra $&rb
let x_high_frac_1 = vecmin(xhigh) / vd
let x_low_frac_1 = vecmax(xlow) / vd
let y_high_frac_1 = vecmin(yhigh) / vd
let y_low_frac_1 = vecmax(ylow) / vd
let x_restore_ns_1 = vecmax(restore) * 1e9
echo "x_high_frac_1 = $&x_high_frac_1"
echo "x_low_frac_1 = $&x_low_frac_1"
echo "y_high_frac_1 = $&y_high_frac_1"
echo "y_low_frac_1 = $&y_low_frac_1"
echo "x_restore_ns_1 = $&x_restore_ns_1"
* the same figures of urmux_mux2ptl_2
meas tran xh1_2 find v(xdut2.x) at=23.7n
meas tran xh2_2 find v(xdut2.x) at=35.7n
meas tran xh3_2 find v(xdut2.x) at=47.7n
meas tran xh6_2 find v(xdut2.x) at=83.7n
meas tran xh11_2 find v(xdut2.x) at=143.7n
meas tran yh1_2 find v(y2) at=23.7n
meas tran yh2_2 find v(y2) at=35.7n
meas tran yh3_2 find v(y2) at=47.7n
meas tran yh6_2 find v(y2) at=83.7n
meas tran yh11_2 find v(y2) at=143.7n
meas tran xl0_2 find v(xdut2.x) at=11.7n
meas tran xl4_2 find v(xdut2.x) at=59.7n
meas tran xl5_2 find v(xdut2.x) at=71.7n
meas tran xl7_2 find v(xdut2.x) at=95.7n
meas tran xl8_2 find v(xdut2.x) at=107.7n
meas tran xl9_2 find v(xdut2.x) at=119.7n
meas tran xl10_2 find v(xdut2.x) at=131.7n
meas tran xl12_2 find v(xdut2.x) at=155.7n
meas tran yl0_2 find v(y2) at=11.7n
meas tran yl4_2 find v(y2) at=59.7n
meas tran yl5_2 find v(y2) at=71.7n
meas tran yl7_2 find v(y2) at=95.7n
meas tran yl8_2 find v(y2) at=107.7n
meas tran yl9_2 find v(y2) at=119.7n
meas tran yl10_2 find v(y2) at=131.7n
meas tran yl12_2 find v(y2) at=155.7n

* restore time of X of urmux_mux2ptl_2
meas tran ta_2 when v(a2)=$&half rise=1 td=12n
meas tran txa_2 when v(xdut2.x)=$&restored rise=1 td=12n
meas tran tb_2 when v(b2)=$&half rise=1 td=72n
meas tran txb_2 when v(xdut2.x)=$&restored rise=1 td=72n

compose xhigh_2 values $&xh1_2 $&xh2_2 $&xh3_2 $&xh6_2 $&xh11_2
compose yhigh_2 values $&yh1_2 $&yh2_2 $&yh3_2 $&yh6_2 $&yh11_2
compose xlow_2 values $&xl0_2 $&xl4_2 $&xl5_2 $&xl7_2 $&xl8_2 $&xl9_2 $&xl10_2 $&xl12_2
compose ylow_2 values $&yl0_2 $&yl4_2 $&yl5_2 $&yl7_2 $&yl8_2 $&yl9_2 $&yl10_2 $&yl12_2
let ra_2 = txa_2 - ta_2
let rb_2 = txb_2 - tb_2
compose restore_2 values $&ra_2 $&rb_2
let x_high_frac_2 = vecmin(xhigh_2) / vd
let x_low_frac_2 = vecmax(xlow_2) / vd
let y_high_frac_2 = vecmin(yhigh_2) / vd
let y_low_frac_2 = vecmax(ylow_2) / vd
let x_restore_ns_2 = vecmax(restore_2) * 1e9
echo "x_high_frac_2 = $&x_high_frac_2"
echo "x_low_frac_2 = $&x_low_frac_2"
echo "y_high_frac_2 = $&y_high_frac_2"
echo "y_low_frac_2 = $&y_low_frac_2"
echo "x_restore_ns_2 = $&x_restore_ns_2"
.endc
.end
