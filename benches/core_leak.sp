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

* bias currents drawn from the pmos diodes
isrv ib_srv 0 1u
ipre ib_pre 0 1u

* membrane forced through 100 ohm
vforce force 0 0.2
rforce force vmem 100

xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv ib_pre cmp
+ lewleak_core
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
