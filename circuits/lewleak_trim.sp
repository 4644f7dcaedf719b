.subckt lewleak_trim vdd vss vmem vrest trim0 trim1 trim2 trim3 trim4 trim5

* segments, binary from 19 fF, each side sized with the cmim's 0.04 fF/um edge
xc0 vmem t0 cap_cmim w=3.51u l=3.51u
xc1 vmem t1 cap_cmim w=4.98u l=4.98u
xc2 vmem t2 cap_cmim w=7.06u l=7.06u
xc3 vmem t3 cap_cmim w=10.01u l=10.01u
xc4 vmem t4 cap_cmim w=14.18u l=14.18u
xc5 vmem t5 cap_cmim w=20.08u l=20.08u

* bit inverters
xi0 n0 trim0 vdd vss sg13g2_inv_1
xi1 n1 trim1 vdd vss sg13g2_inv_1
xi2 n2 trim2 vdd vss sg13g2_inv_1
xi3 n3 trim3 vdd vss sg13g2_inv_1
xi4 n4 trim4 vdd vss sg13g2_inv_1
xi5 n5 trim5 vdd vss sg13g2_inv_1

* plate switches to vrest
* 0.3/0.13 leaks less than 0.15 wide or 0.5 long at ff, 125 C, and keeps ron c of the largest
* segment under 3 ns
xs0 t0 trim0 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1 t1 trim1 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2 t2 trim2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs3 t3 trim3 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs4 t4 trim4 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs5 t5 trim5 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* plate shorts to vmem
* a clear segment's plate is held on vmem, not left floating: a floating plate settles near vrest
* and later returns the off switch's leakage into vmem as displacement current, about 60 pA a
* segment at ff, 125 C once vmem falls 100 mV below where the plate settled. Held on vmem, each
* off device sees only vmem - vrest, so its leakage is a conductance of under 0.1 nS.
xb0 t0 n0 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb1 t1 n1 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb2 t2 n2 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb3 t3 n3 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb4 t4 n4 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb5 t5 n5 vmem vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
