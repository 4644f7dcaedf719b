comparator preamp noise referred to its input, inputs at threshold, latch in reset, through the core

vdd vdd 0 {vdd}
vss vss 0 0

* bias from the mirror bank, as in the neuron
iref vdd iref dc 1u
xmirror vdd vss iref ib_in ib_srv ib_pre lewleak_mirror
vibin ib_in vdd 0

* rest and replica reference, code 1
* Bench resistors carry noisy=0, so that only the IP's own devices make noise.
vrest_src vrest_s 0 0.2
rrest vrest_s vrest 100 noisy=0
vtop_src vtop_s 0 0.3
rtop vtop_s vtop 100 noisy=0
vcode code_s 0 0
rcode0 code_s code0 1k noisy=0
rcode1 code_s code1 1k noisy=0
rcode2 code_s code2 1k noisy=0

* trim at the default code
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k noisy=0
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k noisy=0
vtrim2 trim2_s 0 {vdd}
rtrim2 trim2_s trim2 1k noisy=0
vtrim3 trim3_s 0 {vdd}
rtrim3 trim3_s trim3 1k noisy=0
vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k noisy=0
vtrim5 trim5_s 0 0
rtrim5 trim5_s trim5 1k noisy=0

* both inputs at rest + 100 mV
* vmem is held through 20 kohm against the leak's 4 Mohm, which shunts the leak's own noise
* current 200-fold, so the membrane's noise stays out of this figure.
vmem mems 0 0.3
rmem mems vmem 20k noisy=0
vth ths 0 0.3 ac 1
rth ths vth 1k noisy=0

* clock high holds the latch in reset, the state from which it samples at the falling edge
vclk clks 0 {vdd}
rclk clks clk 50 noisy=0

xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv ib_pre cmp
+ lewleak_core
xff q qn clk cmp rstb vdd vss sg13g2_dfrbp_1
vrst rsts 0 0
rrst rsts rstb 1k noisy=0

* wiring between the blocks, as estimated in the neuron
cwibpre ib_pre vss 5f
cwibsrv ib_srv vss 5f
cwcmp cmp vss 5f

.control
* KLU returns wrong noise, so the sparse solver is taken
option sparse
save all
noise v(xcore.xcmp.outp, xcore.xcmp.outn) vth dec 20 1k 1g
setplot noise1
let gain_spectrum = onoise_spectrum / inoise_spectrum
let gain = gain_spectrum[0]
let density = inoise_spectrum[60] * 1e9
setplot noise2
let noise_uv = onoise_total / noise1.gain * 1e6
let gain = noise1.gain
let density_nv = noise1.density
echo "preamp_gain = $&gain"
echo "noise_uv = $&noise_uv"
echo "density_1mhz_nv = $&density_nv"
.endc
.end
