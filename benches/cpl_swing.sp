* cpl_swing: settled levels of X, X_N, Y and Y_N of urmux_mux2cpl_1 and the restore time of each rail
* Every input comes from an urmux_inv_1, and the sources give the inverse of the level wanted. The
* inputs step as in ptl_swing, 12 ns a step, each pair switching together: A rises at 12 ns and
* falls at 60 and 144 ns, B rises at 24 and 72 ns, S rises at 36 and 108 ns. X = S ? B : A is high
* in steps 1, 2, 3, 6 and 11 and low in steps 0, 4, 5, 7, 8, 9, 10 and 12; X_N the other way, Y
* with X and Y_N with X_N.
vvdd vdd 0 {vdd}
va ina 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0 144n 0 144.05n {vdd})
van inan 0 pwl(0n 0 12n 0 12.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 144n {vdd} 144.05n 0)
vb inb 0 pwl(0n {vdd} 24n {vdd} 24.05n 0 48n 0 48.05n {vdd} 72n {vdd} 72.05n 0 96n 0 96.05n {vdd})
vbn inbn 0 pwl(0n 0 24n 0 24.05n {vdd} 48n {vdd} 48.05n 0 72n 0 72.05n {vdd} 96n {vdd} 96.05n 0)
vs ins 0 pwl(0n {vdd} 36n {vdd} 36.05n 0 84n 0 84.05n {vdd} 108n {vdd} 108.05n 0 132n 0 132.05n {vdd})
vsn insn 0 pwl(0n 0 36n 0 36.05n {vdd} 84n {vdd} 84.05n 0 108n 0 108.05n {vdd} 132n {vdd} 132.05n 0)
xda ina a vdd 0 urmux_inv_1
xdan inan a_n vdd 0 urmux_inv_1
xdb inb b vdd 0 urmux_inv_1
xdbn inbn b_n vdd 0 urmux_inv_1
xds ins s vdd 0 urmux_inv_1
xdsn insn s_n vdd 0 urmux_inv_1
xdut a a_n b b_n s s_n y y_n vdd 0 urmux_mux2cpl_1
cy y 0 10f
cyn y_n 0 10f

.control
set num_threads=1
* Steps follow the truncation error, with tolerances tight enough for the femtofarad nodes of the
* cell, and are at most 50 ps, so the quiet 12 ns steps cost few time points.
option reltol=1e-4 trtol=0.4 chgtol=1e-17
tran 10p 156n 0 50p
let vd = v(vdd)[0]
let half = vd / 2
let restored = 0.95 * vd

* sample each node at the end of every step where it is high, then where it is low
meas tran xh1 find v(xdut.x) at=23.7n
meas tran xh2 find v(xdut.x) at=35.7n
meas tran xh3 find v(xdut.x) at=47.7n
meas tran xh6 find v(xdut.x) at=83.7n
meas tran xh11 find v(xdut.x) at=143.7n
meas tran xl0 find v(xdut.x) at=11.7n
meas tran xl4 find v(xdut.x) at=59.7n
meas tran xl5 find v(xdut.x) at=71.7n
meas tran xl7 find v(xdut.x) at=95.7n
meas tran xl8 find v(xdut.x) at=107.7n
meas tran xl9 find v(xdut.x) at=119.7n
meas tran xl10 find v(xdut.x) at=131.7n
meas tran xl12 find v(xdut.x) at=155.7n
compose xhigh values $&xh1 $&xh2 $&xh3 $&xh6 $&xh11
compose xlow values $&xl0 $&xl4 $&xl5 $&xl7 $&xl8 $&xl9 $&xl10 $&xl12
let x_high_frac = vecmin(xhigh) / vd
let x_low_frac = vecmax(xlow) / vd
meas tran yh1 find v(y) at=23.7n
meas tran yh2 find v(y) at=35.7n
meas tran yh3 find v(y) at=47.7n
meas tran yh6 find v(y) at=83.7n
meas tran yh11 find v(y) at=143.7n
meas tran yl0 find v(y) at=11.7n
meas tran yl4 find v(y) at=59.7n
meas tran yl5 find v(y) at=71.7n
meas tran yl7 find v(y) at=95.7n
meas tran yl8 find v(y) at=107.7n
meas tran yl9 find v(y) at=119.7n
meas tran yl10 find v(y) at=131.7n
meas tran yl12 find v(y) at=155.7n
compose yhigh values $&yh1 $&yh2 $&yh3 $&yh6 $&yh11
compose ylow values $&yl0 $&yl4 $&yl5 $&yl7 $&yl8 $&yl9 $&yl10 $&yl12
let y_high_frac = vecmin(yhigh) / vd
let y_low_frac = vecmax(ylow) / vd
meas tran xnh0 find v(xdut.x_n) at=11.7n
meas tran xnh4 find v(xdut.x_n) at=59.7n
meas tran xnh5 find v(xdut.x_n) at=71.7n
meas tran xnh7 find v(xdut.x_n) at=95.7n
meas tran xnh8 find v(xdut.x_n) at=107.7n
meas tran xnh9 find v(xdut.x_n) at=119.7n
meas tran xnh10 find v(xdut.x_n) at=131.7n
meas tran xnh12 find v(xdut.x_n) at=155.7n
meas tran xnl1 find v(xdut.x_n) at=23.7n
meas tran xnl2 find v(xdut.x_n) at=35.7n
meas tran xnl3 find v(xdut.x_n) at=47.7n
meas tran xnl6 find v(xdut.x_n) at=83.7n
meas tran xnl11 find v(xdut.x_n) at=143.7n
compose xnhigh values $&xnh0 $&xnh4 $&xnh5 $&xnh7 $&xnh8 $&xnh9 $&xnh10 $&xnh12
compose xnlow values $&xnl1 $&xnl2 $&xnl3 $&xnl6 $&xnl11
let xn_high_frac = vecmin(xnhigh) / vd
let xn_low_frac = vecmax(xnlow) / vd
meas tran ynh0 find v(y_n) at=11.7n
meas tran ynh4 find v(y_n) at=59.7n
meas tran ynh5 find v(y_n) at=71.7n
meas tran ynh7 find v(y_n) at=95.7n
meas tran ynh8 find v(y_n) at=107.7n
meas tran ynh9 find v(y_n) at=119.7n
meas tran ynh10 find v(y_n) at=131.7n
meas tran ynh12 find v(y_n) at=155.7n
meas tran ynl1 find v(y_n) at=23.7n
meas tran ynl2 find v(y_n) at=35.7n
meas tran ynl3 find v(y_n) at=47.7n
meas tran ynl6 find v(y_n) at=83.7n
meas tran ynl11 find v(y_n) at=143.7n
compose ynhigh values $&ynh0 $&ynh4 $&ynh5 $&ynh7 $&ynh8 $&ynh9 $&ynh10 $&ynh12
compose ynlow values $&ynl1 $&ynl2 $&ynl3 $&ynl6 $&ynl11
let yn_high_frac = vecmin(ynhigh) / vd
let yn_low_frac = vecmax(ynlow) / vd

* time each rail takes to restore after its selected input rises: X after A at 12 ns and B at
* 72 ns, X_N after B_N at 48 ns and A_N at 144 ns
meas tran ta when v(a)=$&half rise=1 td=12n
meas tran txa when v(xdut.x)=$&restored rise=1 td=12n
meas tran tb when v(b)=$&half rise=1 td=72n
meas tran txb when v(xdut.x)=$&restored rise=1 td=72n
meas tran tbn when v(b_n)=$&half rise=1 td=48n
meas tran txbn when v(xdut.x_n)=$&restored rise=1 td=48n
meas tran tan when v(a_n)=$&half rise=1 td=144n
meas tran txan when v(xdut.x_n)=$&restored rise=1 td=144n
let ra = txa - ta
let rb = txb - tb
let rbn = txbn - tbn
let ran = txan - tan
compose restore values $&ra $&rb
compose restore_n values $&rbn $&ran
let x_restore_ns = vecmax(restore) * 1e9
let xn_restore_ns = vecmax(restore_n) * 1e9

echo "x_high_frac = $&x_high_frac"
echo "x_low_frac = $&x_low_frac"
echo "xn_high_frac = $&xn_high_frac"
echo "xn_low_frac = $&xn_low_frac"
echo "y_high_frac = $&y_high_frac"
echo "y_low_frac = $&y_low_frac"
echo "yn_high_frac = $&yn_high_frac"
echo "yn_low_frac = $&yn_low_frac"
echo "x_restore_ns = $&x_restore_ns"
echo "xn_restore_ns = $&xn_restore_ns"
.endc
.end
