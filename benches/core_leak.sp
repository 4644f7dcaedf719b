lewleak core leak conductance at code 1

vdd vdd 0 {vdd}
vss vss 0 0

* references through their source impedances
vrestsrc rest 0 0.2
rrest rest vrest 100
vtopsrc top 0 0.3
rtop top vtop 100
vthsrc th 0 0.3
rth th vth 1k
vclk clksrc 0 0
rclk clksrc clk 50

* code 1 connects one unit
vcode codesrc 0 0
rcode0 codesrc code0 1k
rcode1 codesrc code1 1k
rcode2 codesrc code2 1k

* bias currents drawn from the pmos diodes
isrv ib_srv 0 1u
ipre ib_pre 0 1u

* membrane forced through 100 ohm
vforce force 0 0.2
rforce force vmem 100

xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 ib_srv ib_pre cmp lewleak_core
ccmp cmp 0 2f

.save v(vmem) i(vforce)

.control
* vmem at rest and 50 mV above it
dc vforce 0.2 0.25 0.05
let ileak = -i(vforce)
let vmem = v(vmem)
let g_code1_ns = (ileak[1] - ileak[0]) / (vmem[1] - vmem[0]) / 1n
echo "g_code1_ns = $&g_code1_ns"
.endc

.end
