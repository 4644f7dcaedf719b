comparator input offset and hysteresis on a slow membrane ramp

vdd vdd 0 {vdd}
vdff vddf 0 {vdd}
vss vss 0 0
* mirror bank output, a sink and its drain capacitance
iib ib vss dc 4u
cib ib vss 50f

* coarse membrane ramp, 15 mV either side of vth at 40 mV/us
vmem mems 0 pwl(0 0.235 0.2u 0.235 0.95u 0.265 1.15u 0.265 1.9u 0.235)
rmem mems inp 100k
cmem inp 0 2p
vth ths 0 0.25
rth ths inn 1k

* clock held high for 200 ns so the latch starts in reset
vclk clks 0 pulse({vdd} 0 200n 1n 1n 9n 20n)
rclk clks clk 50

* sampling flip-flop, reset at power-up
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rstb 1k
* the comparator sits inside the core cell, so its own file is read here
.include circuits/lewleak_comparator.sp
xdut vdd vss inp inn clk ib cmp lewleak_comparator
xff q qn clk cmp rstb vddf vss sg13g2_dfrbp_1

.control
save v(inp) v(q) v(vdd)

* coarse pass
tran 0.05n 1.9u 0 0.2n
meas tran supply find v(vdd) at=100n
let vhalf = supply / 2
meas tran tup when v(q)=$&vhalf rise=1 td=0.2u
meas tran tdown when v(q)=$&vhalf fall=1 td=1u
let tevalup = tup - 10.5n
let tevaldown = tdown - 10.5n
meas tran vup find v(inp) at=$&tevalup
meas tran vdown find v(inp) at=$&tevaldown

* fine pass, 3 mV either side of the coarse threshold at 5 mV/us
* The membrane lags the source by 1 mV at this rate, so the levels are read at the node.
let low = (vup + vdown) / 2 - 3m
let high = low + 6m
alter @vmem[pwl] = [ 0 $&low 0.4u $&low 1.6u $&high 1.9u $&high 3.1u $&low ]
tran 0.05n 3.1u 0 0.2n
meas tran supply find v(vdd) at=100n
let vhalf = supply / 2
meas tran tup when v(q)=$&vhalf rise=1 td=0.4u
meas tran tdown when v(q)=$&vhalf fall=1 td=1.7u
let tevalup = tup - 10.5n
let tevaldown = tdown - 10.5n
meas tran vup find v(inp) at=$&tevalup
meas tran vdown find v(inp) at=$&tevaldown

let offset = ((vup + vdown) / 2 - 0.25) * 1e3
let hysteresis = (vup - vdown) * 1e3
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
