lewleak reset switch testbench

vdd vdd 0 {vdd}
vss vss 0 0

* rest supply, one for each copy
vrest rest 0 0.2
rrestdc rest vrest_dc 100
rresttr rest vrest_tr 100

* dc copy with the membrane forced
vgate gate_dc 0 {vdd}
rgate gate_dc gate_dc_r 1k
xflopdc mem_rst_dc gate_dc_r vdd vss sg13g2_buf_1
xdc vdd vss mem_rst_dc vmem_dc vrest_dc lewleak_reset
vmem vmem_dc 0 0.3

* transient copy on the 2 pF membrane
* mem_rst is high from 10 ns to 170 ns, the eight-cycle reset
vpulse pulse 0 pulse(0 {vdd} 10n 1n 1n 159n 1)
rpulse pulse pulse_r 50
xfloptr mem_rst pulse_r vdd vss sg13g2_buf_1
xtr vdd vss mem_rst vmem vrest_tr lewleak_reset
cmem vmem 0 2p
.ic v(vmem)=0.3

.save v(vdd) v(vmem) v(vrest_tr) v(mem_rst) v(vmem_dc) v(vrest_dc) i(vmem)

.control
* on resistance over the membrane range, gate high
dc vmem 0.205 0.3 0.005
let ron = (v(vmem_dc) - v(vrest_dc)) / (-i(vmem))
let ron_kohm = vecmax(ron) / 1k
echo "ron_kohm = $&ron_kohm"

* leakage with the gate low
alter vgate dc = 0
op
let leak_pa = abs(i(vmem)) / 1p
echo "leak_pa = $&leak_pa"

tran 0.05n 200n
meas tran vdd_level find v(vdd) at=1n > /dev/null
let half = vdd_level / 2
meas tran t_on when v(mem_rst) = half rise=1 > /dev/null
let error = v(vmem) - v(vrest_tr)
meas tran t_settle when error = 1m fall=1 > /dev/null
let settle_ns = (t_settle - t_on) / 1n
echo "settle_ns = $&settle_ns"

* injected charge, taken as a magnitude because the nmos pulls vmem down
meas tran v_before find v(vmem) at=169n > /dev/null
meas tran v_after find v(vmem) at=180n > /dev/null
let release_fc = abs(v_after - v_before) * 2p / 1f
echo "release_fc = $&release_fc"
.endc

.end
