.subckt lewleak_latch vdd vss inp inn clk out

* clock phase
* The strongarm evaluates while phase is low, which is the clk-low half.
x1 clkb clk vdd vss sg13g2_inv_1
x2 phase clkb vdd vss sg13g2_inv_1

* strongarm
* 1 um2 input pair for matching, the rest small for clock power
xm0 tail phase vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1 p inp tail vdd sg13_lv_pmos w=2u l=0.5u ng=2
xm2 q inn tail vdd sg13_lv_pmos w=2u l=0.5u ng=2
xm3 outa outb p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm4 outb outa q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm5 outa outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6 outb outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset to vss
* minimum width, the nodes are a few fF
xm7 p phase vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8 q phase vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm9 outa phase vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 outb phase vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* sr latch
* It holds the decision through the reset half and across the rising clk edge.
x3 setb outb vdd vss sg13g2_inv_1
x4 resetb outa vdd vss sg13g2_inv_1
x5 out outn setb vdd vss sg13g2_nand2_1
x6 outn out resetb vdd vss sg13g2_nand2_1
.ends
