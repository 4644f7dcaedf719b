.subckt lewleak_mirror vdd vss iref ib_in ib_srv ib_pre

* reference
* w/l 1/8 lifts the gate enough to keep xm1c out of deep triode at ff, 125 C
xm1 n1 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
* wide cascode for a low saturation voltage, l=2u against dibl
xm1c iref vcn n1 vss sg13_lv_nmos w=4u l=2u ng=1

* cascode bias, 0.5 uA a branch
* xm6 has no cascode so that vcn comes up from iref alone at power-up
xm6 nbp iref vss vss sg13_lv_nmos w=0.5u l=8u ng=1
xm7 nbp nbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xm8 vcn nbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* narrow and long, puts 0.2 to 0.3 V across the sink devices
xm5 vcn vcn vss vss sg13_lv_nmos w=0.3u l=10u ng=1

* ib_in sink
xm10 n10 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
xm10c ib_in vcn n10 vss sg13_lv_nmos w=4u l=2u ng=1

* ib_srv sink
xm11 n11 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
xm11c ib_srv vcn n11 vss sg13_lv_nmos w=4u l=2u ng=1

* ib_pre sink, one unit for the preamp's 1 uA diode
xm12 n12 iref vss vss sg13_lv_nmos w=1u l=8u ng=1
xm12c ib_pre vcn n12 vss sg13_lv_nmos w=4u l=2u ng=1
* Three dummy units keep the gate load of the four sinks that ib_pre had before. With iref
* lighter by their 0.2 pF, a comparator_offset sample and a clocked run stopped on a timestep
* failure at iref.
xm12d1 vss iref vss vss sg13_lv_nmos w=1u l=8u ng=1
xm12d2 vss iref vss vss sg13_lv_nmos w=1u l=8u ng=1
xm12d3 vss iref vss vss sg13_lv_nmos w=1u l=8u ng=1

* wire estimates
cwiref iref vss 5f
cwvcn vcn vss 5f

.ends
