.include lewleak_preamp.sp
.include lewleak_latch.sp

.subckt lewleak_comparator vdd vss inp inn clk ib cmp
xpre vdd vss inp inn ib outp outn lewleak_preamp
xlat vdd vss outp outn clk cmp lewleak_latch
.ends
