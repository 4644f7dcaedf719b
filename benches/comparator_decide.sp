comparator decision time and preamp gain at 1 mV overdrive, through the core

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

* membrane forced through 100 kohm, threshold steps 1 mV either side of it
* The leak divides the forced level, so the steps are set about the node's operating point.
vmem mems 0 0.25125
rmem mems vmem 100k
vth ths 0 pwl(0 0.251 500n 0.251 501n 0.249 900n 0.249 901n 0.251 1300n 0.251 1301n 0.249)
rth ths vth 1k

* single evaluations 400 ns apart so the preamp settles, then 50 MHz for the power figure
vclk clks 0 pwl(0 {vdd} 400n {vdd} 401n 0 410n 0 411n {vdd} 800n {vdd} 801n 0 810n 0 811n {vdd}
+ 1200n {vdd} 1201n 0 1210n 0 1211n {vdd} 1600n {vdd} 1601n 0 1610n 0 1611n {vdd}
+ 1700n {vdd} 1701n 0 1710n 0 1711n {vdd} 1720n {vdd}) r=1700n
rclk clks clk 50

xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv ib_pre cmp
+ lewleak_core
xff q qn clk cmp vddf vddf vss sg13g2_dfrbp_1

.control
save v(clk) v(cmp) v(q) v(xcore.xcmp.outp) v(xcore.xcmp.outn) v(vdd) i(vdd) i(vclk) v(clks) v(vmem)
op
let vm = v(vmem)
let up = vm + 1m
let down = vm - 1m
echo "vmem_v = $&vm"
alter @vth[pwl] = [ 0 $&up 500n $&up 501n $&down 900n $&down 901n $&up 1300n $&up 1301n $&down ]
tran 0.05n 1960n 0 0.5n

meas tran supply find v(vdd) at=100n
let vhalf = supply / 2
let vhigh = 0.9 * supply
let vlow = 0.1 * supply

* rise, fall and rise again
meas tran tclk1 when v(clk)=$&vhalf fall=1 td=700n
meas tran tcmp1 when v(cmp)=$&vhigh rise=1 td=700n
meas tran tclk2 when v(clk)=$&vhalf fall=1 td=1100n
meas tran tcmp2 when v(cmp)=$&vlow fall=1 td=1100n
meas tran tclk3 when v(clk)=$&vhalf fall=1 td=1500n
meas tran tcmp3 when v(cmp)=$&vhigh rise=1 td=1500n
let delays = vector(3)
let delays[0] = tcmp1 - tclk1
let delays[1] = tcmp2 - tclk2
let delays[2] = tcmp3 - tclk3
let decide = vecmax(delays) * 1e9

* settled preamp output just before an evaluation
meas tran upos find v(xcore.xcmp.outp) at=795n
meas tran uneg find v(xcore.xcmp.outn) at=795n
meas tran dpos find v(xcore.xcmp.outp) at=1195n
meas tran dneg find v(xcore.xcmp.outn) at=1195n
let gain = ((upos - uneg) - (dpos - dneg)) / 2m
let cm = (upos + uneg) / 2

* clocked supply and clock drive, less the static preamp
meas tran istatic avg i(vdd) from=1620n to=1690n
meas tran iclocked avg i(vdd) from=1720n to=1960n
let pclk = i(vclk) * v(clks)
meas tran pclock avg pclk from=1720n to=1960n
let power = ((istatic - iclocked) * supply - pclock) * 1e6

echo "decide_ns = $&decide"
echo "preamp_gain = $&gain"
echo "preamp_cm_v = $&cm"
echo "latch_power_uw = $&power"
.endc
.end
