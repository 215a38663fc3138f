* ptl_swing: settled levels and restore time of urmux_mux2ptl_1
* Every input is driven by an urmux_inv_1 and toggles in turn, 12 ns a step. The sources give
* the inverse of the level wanted on the cell input.
vvdd vdd 0 {vdd}
va ina 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0 144n 0 144.05n {vdd})
vb inb 0 pwl(0n {vdd} 24n {vdd} 24.05n 0 48n 0 48.05n {vdd} 72n {vdd} 72.05n 0 96n 0 96.05n {vdd})
vs ins 0 pwl(0n {vdd} 36n {vdd} 36.05n 0 84n 0 84.05n {vdd} 108n {vdd} 108.05n 0 132n 0 132.05n {vdd})
xda ina a vdd 0 urmux_inv_1
xdb inb b vdd 0 urmux_inv_1
xds ins s vdd 0 urmux_inv_1
xdut a b s y vdd 0 urmux_mux2ptl_1
cy y 0 10f

.control
set num_threads=1
tran 5p 156n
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
.endc
.end
