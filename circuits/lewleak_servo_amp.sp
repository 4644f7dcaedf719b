.subckt lewleak_servo_amp vdd vss inp inn out ib

* bias, ib sinks 1 uA into the mirror
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xpt tail ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xpl out ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* input pair, w/l 8 puts it in weak inversion (gm/id 26 /V at tt), 50 um2 each for offset
* inp drives the side that feeds the second stage, so out rises when inp > inn
xp1 x1 inp tail vdd sg13_lv_pmos w=20u l=2.5u ng=4
xp2 x2 inn tail vdd sg13_lv_pmos w=20u l=2.5u ng=4

* load, two 10 um segments in strong inversion, so its vth mismatch reaches the input
* at about 0.4 of its value
xn3a x2 x2 n3 vss sg13_lv_nmos w=2u l=10u ng=1
xn3b n3 x2 vss vss sg13_lv_nmos w=2u l=10u ng=1
xn4a x1 x2 n4 vss sg13_lv_nmos w=2u l=10u ng=1
xn4b n4 x2 vss vss sg13_lv_nmos w=2u l=10u ng=1

* second stage, two copies of the load for zero systematic offset at 1 uA
xn6a out x1 n6a vss sg13_lv_nmos w=2u l=10u ng=1
xn6b n6a x1 vss vss sg13_lv_nmos w=2u l=10u ng=1
xn6c out x1 n6c vss sg13_lv_nmos w=2u l=10u ng=1
xn6d n6c x1 vss vss sg13_lv_nmos w=2u l=10u ng=1

* miller compensation
* rz is about 360 kohm, several times 1/gm2 (near 100 kohm at tt), so the zero lies in the
* left half plane near 0.4 MHz and offsets the pole of the gate line's 4 to 5 pF
xrz1 out rz1 vss rppd w=0.5u l=100u b=0
xrz2 rz1 rz2 vss rppd w=0.5u l=100u b=0
xrz3 rz2 rz3 vss rppd w=0.5u l=100u b=0
xrz4 rz3 rz4 vss rppd w=0.5u l=100u b=0
xrz5 rz4 rz5 vss rppd w=0.5u l=100u b=0
xrz6 rz5 rz6 vss rppd w=0.5u l=100u b=0
xrz7 rz6 rz vss rppd w=0.5u l=100u b=0
xcc rz x1 cap_cmim w=30u l=30u

.ends
