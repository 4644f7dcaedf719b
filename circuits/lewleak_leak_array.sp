.include lewleak_leak_unit.sp
.subckt lewleak_leak_array vdd vss vmem vrest vg code0 code1 code2

* code buffers
xi0a n0 code0 vdd vss sg13g2_inv_1
xi0b e0 n0 vdd vss sg13g2_inv_1
xi1a n1 code1 vdd vss sg13g2_inv_1
xi1b e1 n1 vdd vss sg13g2_inv_1
xi2a n2 code2 vdd vss sg13g2_inv_1
xi2b e2 n2 vdd vss sg13g2_inv_1

* gate switches, vg passed by the pmos at every corner
xt0n vg e0 g0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt0p vg n0 g0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xd0 g0 n0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xt1n vg e1 g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt1p vg n1 g1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xd1 g1 n1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xt2n vg e2 g2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xt2p vg n2 g2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xd2 g2 n2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* units
xu0 vmem vg vrest vss lewleak_leak_unit
xu1 vmem g0 vrest vss lewleak_leak_unit
xu2 vmem g1 vrest vss lewleak_leak_unit
xu3 vmem g1 vrest vss lewleak_leak_unit
xu4 vmem g2 vrest vss lewleak_leak_unit
xu5 vmem g2 vrest vss lewleak_leak_unit
xu6 vmem g2 vrest vss lewleak_leak_unit
xu7 vmem g2 vrest vss lewleak_leak_unit

* dummies, each stands in for the channel charge of one unit while it is off
* cap_cmim rather than mos: a mos dummy would tunnel nA into vmem
xc1 vmem p1 cap_cmim w=6.15u l=6.15u
xc2 vmem p2 cap_cmim w=6.15u l=6.15u
xc3 vmem p3 cap_cmim w=6.15u l=6.15u
xc4 vmem p4 cap_cmim w=6.15u l=6.15u
xc5 vmem p5 cap_cmim w=6.15u l=6.15u
xc6 vmem p6 cap_cmim w=6.15u l=6.15u
xc7 vmem p7 cap_cmim w=6.15u l=6.15u
xs1 p1 n0 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2 p2 n1 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs3 p3 n1 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs4 p4 n2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs5 p5 n2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs6 p6 n2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs7 p7 n2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
