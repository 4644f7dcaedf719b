.subckt lewleak_leak_unit d g s vss
* six 10 um segments, the model's longest, give 60 um at the narrowest width
* 60 um rather than 80 to 100 um keeps vg under vdd - 0.1 V at ss, 125 C
xm1 d  g n1 vss sg13_lv_nmos w=0.15u l=10u ng=1
xm2 n1 g n2 vss sg13_lv_nmos w=0.15u l=10u ng=1
xm3 n2 g n3 vss sg13_lv_nmos w=0.15u l=10u ng=1
xm4 n3 g n4 vss sg13_lv_nmos w=0.15u l=10u ng=1
xm5 n4 g n5 vss sg13_lv_nmos w=0.15u l=10u ng=1
xm6 n5 g s  vss sg13_lv_nmos w=0.15u l=10u ng=1
.ends
