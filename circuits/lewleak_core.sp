.include lewleak_leak_array.sp
.include lewleak_replica.sp
.include lewleak_servo_amp.sp
.include lewleak_comparator.sp
.include lewleak_trim.sp
.subckt lewleak_core vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3
+ trim4 trim5 ib_srv ib_pre cmp

* leak and its servo
xarray vdd vss vmem vrest vg code0 code1 code2 lewleak_leak_array
xreplica vtop vrest vg m mid vss lewleak_replica
xservo vdd vss m mid vg ib_srv lewleak_servo_amp

* gate-line decoupling against vmem steps through the array channels
xcd vg vss cap_cmim w=40u l=40u

* membrane, sized on the extracted core so that tau(1) and tau(8) clear their bounds by the same
* margin, because the wiring of vmem is known only after extraction
xcmem vmem vss cap_cmim w=22.01u l=22.01u
xtrim vdd vss vmem vrest trim0 trim1 trim2 trim3 trim4 trim5 lewleak_trim

xcmp vdd vss vmem vth clk ib_pre cmp lewleak_comparator
.ends
