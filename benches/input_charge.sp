lewleak input charge
vdd vdd 0 {vdd}
vss vss 0 0
vrest0 vrest0 0 0.2

* pulse train into the membrane
* a 19 ns flat top with 1 ns edges is 20 ns wide at half swing
iref vdd iref dc 1u
xmir vdd vss iref ib ib_srv ib_pre lewleak_mirror
vsrv ib_srv vdd {-0.5}
vpre ib_pre vdd {-0.5}
vin in0 0 pulse(0 {vdd} 100n 1n 1n 19n 100n)
rin in0 in 50
rrest vrest0 vrest 100
xdut vdd vss in ib vmem vrest lewleak_input
cmem vmem 0 2p
.ic v(vmem)=0.2

* held on, membrane forced
irefb vdd irefb dc 1u
xmirb vdd vss irefb ibb ibb_srv ibb_pre lewleak_mirror
vsrvb ibb_srv vdd {-0.5}
vpreb ibb_pre vdd {-0.5}
vinb inb0 0 {vdd}
rinb inb0 inb 50
rrestb vrest0 vrestb 100
xdutb vdd vss inb ibb vmemb vrestb lewleak_input
vmemb vmemb 0 0.25

* held off, membrane forced
irefc vdd irefc dc 1u
xmirc vdd vss irefc ibc ibc_srv ibc_pre lewleak_mirror
vsrvc ibc_srv vdd {-0.5}
vprec ibc_pre vdd {-0.5}
vinc inc0 0 0
rinc inc0 inc 50
rrestc vrest0 vrestc 100
xdutc vdd vss inc ibc vmemc vrestc lewleak_input
vmemc vmemc 0 0.3

.save v(vdd) v(vmem) v(in) i(vmemb) i(vmemc)

.control
* held-on current and off leakage
op
let i_on = i(vmemb)
let half = v(vdd)/2
let leak_pa = i(vmemc)*1e12
set i_on = $&i_on
set half = $&half
echo "leak_pa = $&leak_pa"

* output resistance over the membrane range
dc vmemb 0.2 0.3 0.01
let i_sweep = i(vmemb)
let rout_mohm = 0.1/(i_sweep[0] - i_sweep[10])/1e6
echo "rout_mohm = $&rout_mohm"

* ten pulses, charge from the membrane step
tran 0.1n 1.1u
meas tran v_start find v(vmem) at=95n
meas tran v_end find v(vmem) at=1.09u
meas tran t_on trig v(in) val=$half rise=1 targ v(in) val=$half fall=1
let q_fc = 2e-12*(v_end - v_start)/10*1e15
let q_error_pct = abs(q_fc/20 - 1)*100
* injection is the charge beyond the held-on current times the pulse width
let injection_fc = abs(q_fc - $i_on*t_on*1e15)
echo "q_fc = $&q_fc"
echo "q_error_pct = $&q_error_pct"
echo "injection_fc = $&injection_fc"
.endc
.end
