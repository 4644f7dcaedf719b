.subckt lewleak_trim vss vmem vrest trim0 trim1 trim2 trim3 trim4 trim5

* segments, binary from 19 fF, each side sized with the cmim's 0.04 fF/um edge
xc0 vmem t0 cap_cmim w=3.51u l=3.51u
xc1 vmem t1 cap_cmim w=4.98u l=4.98u
xc2 vmem t2 cap_cmim w=7.06u l=7.06u
xc3 vmem t3 cap_cmim w=10.01u l=10.01u
xc4 vmem t4 cap_cmim w=14.18u l=14.18u
xc5 vmem t5 cap_cmim w=20.08u l=20.08u

* plate switches
* a clear bit leaves its plate floating near vrest on the off switch, so no dc path reaches vmem
* and the plate's displacement current is bounded by that switch's leakage
* 0.3/0.13 leaks less than 0.15 wide or 0.5 long at ff, 125 C, and keeps ron c of the largest
* segment under 3 ns
xs0 t0 trim0 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1 t1 trim1 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs2 t2 trim2 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs3 t3 trim3 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs4 t4 trim4 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs5 t5 trim5 vrest vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
