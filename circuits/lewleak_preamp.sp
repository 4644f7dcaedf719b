.subckt lewleak_preamp vdd vss inp inn ib outp outn

* tail mirror, 1:4 from the ib diode, so that the 1 uA bias sets a 4 uA tail
* long l and low vdsat keep the tail saturated at ss, 1.08 V, -40 C
xmb ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmt tail ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* input pair
* weak inversion for gm, 20 um2 for matching
xm1 outn inp tail vdd sg13_lv_pmos w=20u l=1u ng=4
xm2 outp inn tail vdd sg13_lv_pmos w=20u l=1u ng=4

* loads
* The sinks take their gate from the midpoint of the resistors, so the output level is an nmos
* diode voltage and the differential gain is set by the resistors.
* w/l of 1/4 puts the level at 0.37 to 0.45 V, long l for matching
xm3 outp cm vss vss sg13_lv_nmos w=2.5u l=10u ng=1
xm4 outn cm vss vss sg13_lv_nmos w=2.5u l=10u ng=1
* 400 kohm each
xr1 outp cm vss rppd w=0.5u l=96u b=7
xr2 outn cm vss rppd w=0.5u l=96u b=7
.ends
