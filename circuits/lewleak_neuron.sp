* the leaf cells are supplied by the deck, so nothing is included here
.subckt lewleak_neuron vdd vss iref vrest vtop vth clk in code0 code1 code2 trim0 trim1
+ trim2 trim3 trim4 trim5 rst_n spike
xmirror vdd vss iref ib_in ib_srv ib_pre lewleak_mirror
xinput vdd vss in ib_in vmem vrest lewleak_input
xcore vdd vss vmem vrest vtop vth clk code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 ib_srv
+ ib_pre cmp lewleak_core
xreset vdd vss mem_rst vmem vrest lewleak_reset
xctrl vdd vss clk rst_n cmp spike mem_rst lewleak_ctrl

* estimated wire loads between blocks
cwvmem vmem vss 15f
cwcmp cmp vss 5f
cwclk clk vss 5f
cwrst mem_rst vss 5f
cwibin ib_in vss 5f
cwibsrv ib_srv vss 5f
cwibpre ib_pre vss 5f
.ends
