* Sizing of the dual-rail pass-transistor MUX2 on its schematic
.lib {models} {section}
.temp {temp}
.option seed={seed}
.include dut.inc
vvdd vdd 0 {vdd}

* Every input comes from an urmux_inv_1 and the sources give the inverse of the level wanted, in
* the order of ptl_swing, 12 ns a step. The first cell gets both rails of a pair from sources that
* switch together. The second gets each complement from the true rail through one more
* urmux_inv_1, as a primary input of a dual-rail netlist does, so the complement lags.
va ina 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0 144n 0 144.05n {vdd})
van inan 0 pwl(0n 0 12n 0 12.05n {vdd} 60n {vdd} 60.05n 0 120n 0 120.05n {vdd} 144n {vdd} 144.05n 0)
vb inb 0 pwl(0n {vdd} 24n {vdd} 24.05n 0 48n 0 48.05n {vdd} 72n {vdd} 72.05n 0 96n 0 96.05n {vdd})
vbn inbn 0 pwl(0n 0 24n 0 24.05n {vdd} 48n {vdd} 48.05n 0 72n 0 72.05n {vdd} 96n {vdd} 96.05n 0)
vs ins 0 pwl(0n {vdd} 36n {vdd} 36.05n 0 84n 0 84.05n {vdd} 108n {vdd} 108.05n 0 132n 0 132.05n {vdd})
vsn insn 0 pwl(0n 0 36n 0 36.05n {vdd} 84n {vdd} 84.05n 0 108n 0 108.05n {vdd} 132n {vdd} 132.05n 0)

* drive the pairs together
xpa ina xpair_a vdd 0 urmux_inv_1
xpan inan xpair_a_n vdd 0 urmux_inv_1
xpb inb xpair_b vdd 0 urmux_inv_1
xpbn inbn xpair_b_n vdd 0 urmux_inv_1
xps ins xpair_s vdd 0 urmux_inv_1
xpsn insn xpair_s_n vdd 0 urmux_inv_1
xpair xpair_a xpair_a_n xpair_b xpair_b_n xpair_s xpair_s_n xpair_y xpair_y_n vdd 0 urmux_mux2cpl_1
cpy xpair_y 0 10f
cpyn xpair_y_n 0 10f

* make each complement from its true rail
xka ina xskew_a vdd 0 urmux_inv_1
xkan xskew_a xskew_a_n vdd 0 urmux_inv_1
xkb inb xskew_b vdd 0 urmux_inv_1
xkbn xskew_b xskew_b_n vdd 0 urmux_inv_1
xks ins xskew_s vdd 0 urmux_inv_1
xksn xskew_s xskew_s_n vdd 0 urmux_inv_1
xskew xskew_a xskew_a_n xskew_b xskew_b_n xskew_s xskew_s_n xskew_y xskew_y_n vdd 0 urmux_mux2cpl_1
cky xskew_y 0 10f
ckyn xskew_y_n 0 10f

* switching point of the inverter that reads X, input tied to output
xself xself xself vdd 0 cpl_reader

* fight: an inverter pulls A low through MA while A_N holds X_N low, so the PMOS on X is fully on
xfd vdd fight_a vdd 0 urmux_inv_1
xfight fight_a 0 0 0 0 vdd fight_y fight_y_n vdd 0 urmux_mux2cpl_1

.control
set num_threads=1
define least(p, q) p * (p le q) + q * (q lt p)
define most(p, q) p * (p ge q) + q * (q gt p)

op
let switching = v(xself)
let fought = v(xfight.x)
echo "switching_v = $&switching"
echo "fight_x_v = $&fought"

* Steps follow the truncation error, with tolerances tight enough for the femtofarad nodes of the
* cell, and are at most 50 ps, so the quiet 12 ns steps cost few time points.
option reltol=1e-4 trtol=0.4 chgtol=1e-17
tran 10p 156n 0 50p
let vd = v(vdd)[0]
let half = vd / 2
let restored = 0.95 * vd

let x_high = 10
let x_low = -10
let y_high = 10
let y_low = -10
foreach d xpair xskew
  * sample every node at the end of each step where X is high, then where X is low
  foreach t 23.7n 35.7n 47.7n 83.7n 143.7n
    meas tran level_x find v({$d}.x) at=$t
    meas tran level_xn find v({$d}.x_n) at=$t
    meas tran level_y find v({$d}_y) at=$t
    meas tran level_yn find v({$d}_y_n) at=$t
    let x_high = least(x_high, level_x)
    let x_low = most(x_low, level_xn)
    let y_high = least(y_high, level_y)
    let y_low = most(y_low, level_yn)
  end
  foreach t 11.7n 59.7n 71.7n 95.7n 107.7n 119.7n 131.7n 155.7n
    meas tran level_x find v({$d}.x) at=$t
    meas tran level_xn find v({$d}.x_n) at=$t
    meas tran level_y find v({$d}_y) at=$t
    meas tran level_yn find v({$d}_y_n) at=$t
    let x_high = least(x_high, level_xn)
    let x_low = most(x_low, level_x)
    let y_high = least(y_high, level_yn)
    let y_low = most(y_low, level_y)
  end

  * time from the selected input rising through VDD/2 to its node at 0.95 VDD
  meas tran edge_a when v({$d}_a)=$&half rise=1 td=12n
  meas tran done_a when v({$d}.x)=$&restored rise=1 td=12n
  meas tran edge_b when v({$d}_b)=$&half rise=1 td=72n
  meas tran done_b when v({$d}.x)=$&restored rise=1 td=72n
  meas tran edge_bn when v({$d}_b_n)=$&half rise=1 td=48n
  meas tran done_bn when v({$d}.x_n)=$&restored rise=1 td=48n
  meas tran edge_an when v({$d}_a_n)=$&half rise=1 td=144n
  meas tran done_an when v({$d}.x_n)=$&restored rise=1 td=144n
  let data = most(most(done_a - edge_a, done_b - edge_b), most(done_bn - edge_bn, done_an - edge_an)) * 1e9
  echo "restore_ns_{$d} = $&data"

  * the same after S falls, with the select's complement rising
  meas tran edge_sx when v({$d}_s_n)=$&half rise=1 td=84n
  meas tran done_sx when v({$d}.x_n)=$&restored rise=1 td=84n
  meas tran edge_s when v({$d}_s_n)=$&half rise=1 td=132n
  meas tran done_s when v({$d}.x)=$&restored rise=1 td=132n
  let select = most(done_sx - edge_sx, done_s - edge_s) * 1e9
  echo "select_restore_ns_{$d} = $&select"
end

let x_high_frac = x_high / vd
let x_low_frac = x_low / vd
let y_high_frac = y_high / vd
let y_low_frac = y_low / vd
echo "x_high_frac = $&x_high_frac"
echo "x_low_frac = $&x_low_frac"
echo "y_high_frac = $&y_high_frac"
echo "y_low_frac = $&y_low_frac"
.endc
.end
