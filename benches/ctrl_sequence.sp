lewleak control logic testbench

vdd vdd 0 {vdd}
vss vss 0 0

* 50 MHz clock, rising edges at 0.5 ns + k 20 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 9n 20n)
rclk clk_src clk 50

* reset released on the rising edge at 100.5 ns, which the synchroniser may take at that edge
* or the next, so mem_rst falls at 140.5 or 160.5 ns
vrst rst_src 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
rrst rst_src rst_n 1k

* comparator stand-in, switching near the falling clock edges
* one cycle high over the edge at 220.5 ns, after the two ignored edges, then high from 590 ns
* for 40 cycles
vcmp cmp_src 0 pwl(0 0 210n 0 211n {vdd} 230n {vdd} 231n 0 590n 0 591n {vdd} 1390n {vdd} 1391n 0)
rcmp cmp_src cmp_in 50
xlatch cmp cmp_in vdd vss sg13g2_buf_1

xdut vdd vss clk rst_n cmp spike mem_rst lewleak_ctrl

* loads: the spike pin inverter and the reset switch driver
xspikeload spike_b spike vdd vss sg13g2_inv_1
xresetload mem_rst_buf mem_rst vdd vss sg13g2_buf_1

.save v(vdd) v(spike) v(mem_rst)

.control
tran 0.1n 1450n

meas tran vdd_level find v(vdd) at=1n > /dev/null
let half = vdd_level / 2

* outputs at a rail when reset ends
meas tran spike_end find v(spike) at=99n > /dev/null
meas tran reset_end find v(mem_rst) at=99n > /dev/null
let spike_rail = abs(spike_end - half) gt 0.4 * vdd_level
let reset_rail = abs(reset_end - half) gt 0.4 * vdd_level
let reset_unknowns = 1 - (spike_rail and reset_rail)
echo "reset_unknowns = $&reset_unknowns"

* the reset switch must be closed while rst_n is low
let reset_open = reset_end lt half
echo "reset_open = $&reset_open"

* spike rising edges in each window
let last = length(time) - 1
let high = v(spike) gt half
let edge = high[1, last] - high[0, last - 1]
let stamp = time[1, last]
let rising = edge gt 0.5
let single = rising * (stamp lt 500n)
let held = rising * (stamp gt 500n)
let spikes_single = mean(single) * length(single)
let spikes_held = mean(held) * length(held)
echo "spikes_single = $&spikes_single"
echo "spikes_held = $&spikes_held"

* widths and gaps over every spike
let total = spikes_single + spikes_held
let spike_width_ns = 0
let mem_rst_width_ns = 0
let min_spike_gap_ns = 1e6
let count = 1
while count le total
  meas tran width trig v(spike) val=$&half rise=$&count targ v(spike) val=$&half fall=$&count > /dev/null
  let spike_width_ns = max(spike_width_ns, width / 1n)
  * mem_rst starts high in reset, so its first fall is the release
  let next = count + 1
  meas tran width trig v(mem_rst) val=$&half rise=$&count targ v(mem_rst) val=$&half fall=$&next > /dev/null
  let mem_rst_width_ns = max(mem_rst_width_ns, width / 1n)
  if count gt 1
    let previous = count - 1
    meas tran gap trig v(spike) val=$&half rise=$&previous targ v(spike) val=$&half rise=$&count > /dev/null
    let min_spike_gap_ns = min(min_spike_gap_ns, gap / 1n)
  end
  let count = count + 1
end
echo "spike_width_ns = $&spike_width_ns"
echo "mem_rst_width_ns = $&mem_rst_width_ns"
echo "min_spike_gap_ns = $&min_spike_gap_ns"
.endc

.end
