membrane noise at rest, codes 1 and 8, against kT/C, through the core

vdd vdd 0 {vdd}
vss vss 0 0

* the blocks of the neuron that touch vmem, with the reset switch held open
* Bench resistors carry noisy=0, so that only the IP's own devices make noise.
iref vdd iref dc 1u
xmirror vdd vss iref ib_in ib_srv ib_pre lewleak_mirror
xinput vdd vss in ib_in vmem vrest lewleak_input
xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv ib_pre cmp
+ lewleak_core
xreset vdd vss mem_rst vmem vrest lewleak_reset

vrest_src vrest_s 0 0.2
rrest vrest_s vrest 100 noisy=0
vtop_src vtop_s 0 0.3
rtop vtop_s vtop 100 noisy=0
vth_src vth_s 0 0.3
rth vth_s vth 1k noisy=0
vin in_s 0 0
rin in_s in 50 noisy=0
vrst rst_s 0 0
rrst rst_s mem_rst 1k noisy=0

* clock high holds the latch in reset
vclk clks 0 {vdd}
rclk clks clk 50 noisy=0

* code 1 first, code 8 by alter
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

* wiring between the blocks, as estimated in the neuron
cwvmem vmem vss 15f
cwcmp cmp vss 5f
cwibin ib_in vss 5f
cwibsrv ib_srv vss 5f
cwibpre ib_pre vss 5f

* ac probe for the membrane capacitance, open at dc
iprobe 0 vmem dc 0 ac 1

* the corner's temperature in kelvin, for kT/C
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg noisy=0

.control
* KLU returns wrong noise, so the sparse solver is taken
option sparse
save all
op
let supply = v(vdd)
let kelvin = v(kelvin)
let rest_mv = (v(vmem) - v(vrest)) * 1e3

ac lin 1 10k 10k
let cmem_pf = real(imag(1 / v(vmem)) / (2 * pi * 10k)) * 1e12

noise v(vmem) iprobe dec 20 100 1g
let noise_code1_uv = onoise_total * 1e6

alter vcode dc = op1.supply
noise v(vmem) iprobe dec 20 100 1g
let noise_code8_uv = onoise_total * 1e6

let cmem_pf = ac1.cmem_pf
let ktc_uv = sqrt(boltz * op1.kelvin / (cmem_pf * 1e-12)) * 1e6
let noise_code1_uv = noise2.noise_code1_uv
let ratio_code1 = noise_code1_uv / ktc_uv
let ratio_code8 = noise_code8_uv / ktc_uv
let rest_mv = op1.rest_mv
echo "cmem_pf = $&cmem_pf"
echo "ktc_uv = $&ktc_uv"
echo "noise_code1_uv = $&noise_code1_uv"
echo "noise_code8_uv = $&noise_code8_uv"
echo "ktc_ratio_code1 = $&ratio_code1"
echo "ktc_ratio_code8 = $&ratio_code8"
echo "rest_offset_mv = $&rest_mv"
.endc
.end
