.subckt lewleak_servo_amp vdd vss inp inn out ib

* bias, ib sinks 1 uA into the mirror
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xpt tail ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xpl out ib vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* input pair, large area for a sub-mV offset, weak inversion for gm
* inp drives the side that feeds the second stage, so out rises when inp > inn
xp1 x1 inp tail vdd sg13_lv_pmos w=5u l=5u ng=4
xp2 x2 inn tail vdd sg13_lv_pmos w=5u l=5u ng=4

* long nmos load keeps its share of the offset small
xn3 x2 x2 vss vss sg13_lv_nmos w=2u l=10u ng=1
xn4 x1 x2 vss vss sg13_lv_nmos w=2u l=10u ng=1

* second stage, twice the load for zero systematic offset at 1 uA
xn6a out x1 vss vss sg13_lv_nmos w=2u l=10u ng=1
xn6b out x1 vss vss sg13_lv_nmos w=2u l=10u ng=1

* miller compensation with a nulling resistor near 1/gm2
xrz out rz vss rppd w=0.5u l=10u b=0
xcc rz x1 cap_cmim w=22u l=22u

* estimated wire loads
cwx1 x1 vss 5f
cwout out vss 10f
.ends
