* Restorer margins of the pass-transistor MUX2 on its schematic
.lib {models} {section}
.temp {temp}
.include dut.inc
vvdd vdd 0 {vdd}

* I1 switching point, X swept
vxs xs 0 0
xsweep xs xbs vdd 0 restorer_i1

* I1 switching point, input tied to output
xself xself xself vdd 0 restorer_i1

* pass level: A steps up with S low, keeper removed
vstep a2 0 pwl(0 0 1n 0 1.01n {vdd})
xlevel a2 0 0 y2 x2 xb2 vdd 0 restorer_nokeeper
cy2 y2 0 10f

* fight: an inverter driver pulls A low through MA against the keeper held on
xdrv vdd af vdd 0 urmux_inv_1
xfight af 0 0 yf xf 0 vdd 0 restorer_probe
cyf yf 0 10f

.control
set num_threads=1
op
print v(xself) v(xf)
dc vxs 0 {vdd} 0.5m
let diff = v(xbs) - v(xs)
meas dc vm_swept find v(xs) when diff=0
tran 2p 2.1n
meas tran x_level find v(x2) at=2.005n
.endc
.end
