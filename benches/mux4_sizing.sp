* MUX4 sizing: restore time and margins of a two-level NMOS pass tree on its schematic
.lib {models} {section}
.temp {temp}
.option seed={seed}
.param wp={wp} wn1={wn1} wp1={wp1} lp1={lp1} wk={wk} lk={lk}
vvdd vdd 0 {vdd}

.subckt tree a0 a1 a2 a3 s0 s1 y x xb kg vdd vss
xn0 ns0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0 ns0 s0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xn1 ns1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 ns1 s1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xa0 n0 ns0 a0 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xa1 n0 s0 a1 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xa2 n1 ns0 a2 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xa3 n1 s0 a3 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xb0 x ns1 n0 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xb1 x s1 n1 vss sg13_lv_nmos w={wp*1e-6} l=0.13u
xi1n xb x vss vss sg13_lv_nmos w={wn1*1e-6} l=0.13u
xi1p xb x vdd vdd sg13_lv_pmos w={wp1*1e-6} l={lp1*1e-6}
xk x kg vdd vdd sg13_lv_pmos w={wk*1e-6} l={lk*1e-6}
xi2n y xb vss vss sg13_lv_nmos w=1.2u l=0.13u
xi2p y xb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
.ends

* the driver: urmux_inv_1 as drawn
.subckt drv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.8u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* I1 switching point, input tied to output
xself xs xs vdd 0 i1
.subckt i1 x xb vdd vss
xi1n xb x vss vss sg13_lv_nmos w={wn1*1e-6} l=0.13u
xi1p xb x vdd vdd sg13_lv_pmos w={wp1*1e-6} l={lp1*1e-6}
.ends

* restore: an inverter drives A0 high with S0 and S1 low
vin ina 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrv ina a0 vdd 0 drv
xr a0 0 0 0 0 0 yr xr xbr xbr vdd 0 tree
cyr yr 0 10f

* pass level: A0 steps up, keeper gate held at VDD, off
vstep a0l 0 pwl(0 0 1n 0 1.01n {vdd})
xl a0l 0 0 0 0 0 yl xl xbl vdd vdd 0 tree
cyl yl 0 10f

* fight: an inverter driver holds A0 low against the keeper held on
xdrvf vdd a0f vdd 0 drv
xf a0f 0 0 0 0 0 yf xf xbf 0 vdd 0 tree
cyf yf 0 10f

.control
set num_threads=1
option reltol=1e-4 trtol=0.4 chgtol=1e-17
op
let vm = v(xs)
let fight = v(xf)
echo "op $&vm $&fight"
tran 1p 12n 0 20p
meas tran ta when v(a0)={vdd/2} rise=1
meas tran tx when v(xr)={0.95*vdd} rise=1
meas tran level find v(xl) at=2.01n
let restore = tx - ta
echo "tran $&level $&restore"
.endc
.end
