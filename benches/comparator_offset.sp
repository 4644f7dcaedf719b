comparator input offset and hysteresis on a slow membrane ramp, through the core

vdd vdd 0 {vdd}
vdff vddf 0 {vdd}
vss vss 0 0

* bias from the mirror bank, as in the neuron
iref vdd iref dc 1u
xmirror vdd vss iref ib_in ib_srv ib_pre lewleak_mirror
* the input stage's sink is not needed here
vibin ib_in vdd 0

* rest and replica reference, code 1
vrest_src vrest_s 0 0.2
rrest vrest_s vrest 100
vtop_src vtop_s 0 0.3
rtop vtop_s vtop 100
vcode code_s 0 0
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k

* trim at the default code
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 {vdd}
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 {vdd}
rtrim3 trim3_s trim3 1k
vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k
vtrim5 trim5_s 0 0
rtrim5 trim5_s trim5 1k

* membrane ramp 5 mV either side of vth at 15 mV/us, up and down: the offset's sigma is below
* 1 mV, so a sample would need a 5-sigma offset to miss a trip point, and a missed trip point
* fails the row. Every 20 ns cycle costs the same, so the span sets the bench's CPU time.
* The membrane is forced through 20 kohm against the core's own 2 pF and leak, so it lags the
* source and the levels are read at the node.
vmem mems 0 pwl(0 0.245 0.2u 0.245 0.867u 0.255 0.967u 0.255 1.633u 0.245)
rmem mems vmem 20k
vth ths 0 0.25
rth ths vth 1k

* clock held high for 200 ns so the latch starts in reset
* Each edge is four linear segments, so that every segment end is a breakpoint and the
* simulator steps through the latch's reset instead of over it.
vclk clks 0 pwl(0 {vdd} 200n {vdd} 200.25n {0.75*vdd} 200.5n {0.5*vdd} 200.75n {0.25*vdd} 201n 0
+ 210n 0 210.25n {0.25*vdd} 210.5n {0.5*vdd} 210.75n {0.75*vdd} 211n {vdd} 220n {vdd}) r=200n
rclk clks clk 50

* sampling flip-flop, reset at power-up
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rstb 1k
xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv ib_pre cmp
+ lewleak_core
xff q qn clk cmp rstb vddf vss sg13g2_dfrbp_1

* wiring between the blocks, as estimated in the neuron
cwibpre ib_pre vss 5f
cwibsrv ib_srv vss 5f
cwcmp cmp vss 5f

* the run stops once q has fallen below 0.3 V, under half the lowest supply, because no figure
* reads past the downward trip. The 0.5 ns step limit stays, because under a 2 ns limit 3 of 30
* samples stopped with a timestep failure at the reset's release or at a clock edge.
.control
save v(vmem) v(q) v(vdd)
stop when time > 0.967u when v(q) < 0.3
tran 0.05n 1.633u 0 0.5n
meas tran supply find v(vdd) at=100n
let vhalf = supply / 2
meas tran tup when v(q)=$&vhalf rise=1 td=0.2u
meas tran tdown when v(q)=$&vhalf fall=1 td=0.967u
let tevalup = tup - 10.5n
let tevaldown = tdown - 10.5n
meas tran vup find v(vmem) at=$&tevalup
meas tran vdown find v(vmem) at=$&tevaldown

let offset = ((vup + vdown) / 2 - 0.25) * 1e3
let hysteresis = (vup - vdown) * 1e3
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
