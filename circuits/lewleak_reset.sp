.subckt lewleak_reset vdd vss mem_rst vmem vrest

* gate driver
xdrive gate mem_rst vdd vss sg13g2_buf_1

* switch
* w/l of 1 meets ron, small area keeps the release charge near 1 fC
xm1 vmem gate vrest vss sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends
