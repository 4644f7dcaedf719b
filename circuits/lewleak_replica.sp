.include lewleak_leak_unit.sp
.subckt lewleak_replica vtop vrest vg m mid vss

* eight units, one per array unit
xu1 m vg vrest vss lewleak_leak_unit
xu2 m vg vrest vss lewleak_leak_unit
xu3 m vg vrest vss lewleak_leak_unit
xu4 m vg vrest vss lewleak_leak_unit
xu5 m vg vrest vss lewleak_leak_unit
xu6 m vg vrest vss lewleak_leak_unit
xu7 m vg vrest vss lewleak_leak_unit
xu8 m vg vrest vss lewleak_leak_unit

* r_ref and the divider from one segment, interleaved ref, top, bottom
* ten 0.5 x 98 um segments make 500 kohm at 27 C
xra1 vtop ra1 vss rppd w=0.5u l=98u b=0
xrb1 vtop rb1 vss rppd w=0.5u l=98u b=0
xrc1 mid rc1 vss rppd w=0.5u l=98u b=0
xra2 ra1 ra2 vss rppd w=0.5u l=98u b=0
xrb2 rb1 rb2 vss rppd w=0.5u l=98u b=0
xrc2 rc1 rc2 vss rppd w=0.5u l=98u b=0
xra3 ra2 ra3 vss rppd w=0.5u l=98u b=0
xrb3 rb2 rb3 vss rppd w=0.5u l=98u b=0
xrc3 rc2 rc3 vss rppd w=0.5u l=98u b=0
xra4 ra3 ra4 vss rppd w=0.5u l=98u b=0
xrb4 rb3 rb4 vss rppd w=0.5u l=98u b=0
xrc4 rc3 rc4 vss rppd w=0.5u l=98u b=0
xra5 ra4 ra5 vss rppd w=0.5u l=98u b=0
xrb5 rb4 rb5 vss rppd w=0.5u l=98u b=0
xrc5 rc4 rc5 vss rppd w=0.5u l=98u b=0
xra6 ra5 ra6 vss rppd w=0.5u l=98u b=0
xrb6 rb5 rb6 vss rppd w=0.5u l=98u b=0
xrc6 rc5 rc6 vss rppd w=0.5u l=98u b=0
xra7 ra6 ra7 vss rppd w=0.5u l=98u b=0
xrb7 rb6 rb7 vss rppd w=0.5u l=98u b=0
xrc7 rc6 rc7 vss rppd w=0.5u l=98u b=0
xra8 ra7 ra8 vss rppd w=0.5u l=98u b=0
xrb8 rb7 rb8 vss rppd w=0.5u l=98u b=0
xrc8 rc7 rc8 vss rppd w=0.5u l=98u b=0
xra9 ra8 ra9 vss rppd w=0.5u l=98u b=0
xrb9 rb8 rb9 vss rppd w=0.5u l=98u b=0
xrc9 rc8 rc9 vss rppd w=0.5u l=98u b=0
xra10 ra9 m vss rppd w=0.5u l=98u b=0
xrb10 rb9 mid vss rppd w=0.5u l=98u b=0
xrc10 rc9 vrest vss rppd w=0.5u l=98u b=0

* gate dummies on mid, half the replica's gate area with drain and source tied
* they match the replica's channel capacitance from vg to m, so the coupling is
* common mode at the servo input (no rhp zero), and its gate tunnelling into m,
* which would otherwise lift the locked conductance by 7 % at ff, 125 c
xd1 mid vg mid vss lewleak_leak_unit
xd2 mid vg mid vss lewleak_leak_unit
xd3 mid vg mid vss lewleak_leak_unit
xd4 mid vg mid vss lewleak_leak_unit

* about 100 fF more from vg to mid sets a left-half-plane zero near 750 kHz,
* which buys about 18 deg of phase at the slow corner's 250 khz crossover
xcz vg mid cap_cmim w=8u l=8u
.ends
