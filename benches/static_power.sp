static_power: whole neuron, clock running, no input
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 1u
vrest_src vrest_s 0 0.2
rrest vrest_s vrest 100
vtop_src vtop_s 0 0.3
rtop vtop_s vtop 100
vth_src vth_s 0 0.3
rth vth_s vth 1k
vcode0 code0_s 0 {vdd}
rcode0 code0_s code0 1k
vcode1 code1_s 0 0
rcode1 code1_s code1 1k
vcode2 code2_s 0 0
rcode2 code2_s code2 1k
* 50 MHz, 1 ns edges drawn as four segments so that the simulator steps through each edge
vclk_src clk_s 0 pwl(0n 0 5n 0 5.25n {0.25*vdd} 5.5n {0.5*vdd} 5.75n {0.75*vdd} 6n {vdd} 15n {vdd}
+ 15.25n {0.75*vdd} 15.5n {0.5*vdd} 15.75n {0.25*vdd} 16n 0 25n 0) r=5n
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_s rst_n 1k
vin_src in_s 0 0
rin in_s in 50
xspike_load spike_n spike vdd vss sg13g2_inv_1
.include circuits/lewleak_neuron.sp
xneuron vdd vss iref vrest vtop vth clk in code0 code1 code2 rst_n spike lewleak_neuron
* reltol=1e-3 and a 1 ns step limit keep the flip-flops from jumping state (see the pulse train)
.option reltol=1e-3
.control
save vdd#branch vdd
tran 0.5n 2.6u 0 1n
meas tran idd avg vdd#branch from=0.6u to=2.6u
meas tran vsupply avg v(vdd) from=0.6u to=2.6u
let power = -idd * vsupply * 1e6
echo "power_uw = $&power"
.endc
.end
