.subckt lewleak_input vdd vss in ib vmem vrest

* reference on ib
* w/l 1/2 keeps ib above 0.35 V at ss, -40 C
xm1 p1 ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* wide cascode for a low saturation voltage
xm1c ib vcp p1 vdd sg13_lv_pmos w=4u l=2u ng=1

* cascode bias, 0.25 uA a branch
* a quarter of xm1
xm6 n6 ib vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xm7 n6 n6 vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xm8 vcp n6 vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* narrow and long for about 0.25 V across xm1
xm5 vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1

* 1 uA source
xm2 p2 ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xm2c src vcp p2 vdd sg13_lv_pmos w=4u l=2u ng=1

* steering pair
* short and narrow for little channel charge
xm3 src on vmem vdd sg13_lv_pmos w=1u l=0.2u ng=1
xm4 src off vrest vdd sg13_lv_pmos w=1u l=0.2u ng=1

* gate drive
* off trails on by one inverter (50 to 70 ps), so the pair overlaps as in rises
* and both are open briefly as in falls, when the excess goes to vrest
x1 on in vdd vss sg13g2_inv_1
x2 off on vdd vss sg13g2_inv_1

* wire estimates
cwsrc src vss 3f
cwon on vss 1f
cwoff off vss 1f

.ends
