.include lewleak_preamp.sp
.include lewleak_latch.sp

.subckt lewleak_comparator vdd vss inp inn clk ib cmp
xpre vdd vss inp inn ib outp outn lewleak_preamp
xlat vdd vss outp outn clk cmp lewleak_latch

* wire loads
cwoutp outp vss 4f
cwoutn outn vss 4f
cwclk clk vss 5f
.ends
