* farl: the reference, core with start-up, V0 buffer, the two trim DACs and the enable switches
* en high runs it; span_b5..b0 and v0_b5..v0_b0 are the trim codes, MSB first, mid-scale 100000
.subckt farl vdd vss w_p043 w_p039 w_p017 w_0 w_n097 w_n318 en span_b5 span_b4 span_b3 span_b2
+ span_b1 span_b0 v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0
Xcore vdd vss pg pg va v0ref w_p043 w_p039 w_p017 w_0 w_n097 w_n318 nd farl_core
Xstart vdd vss pg va en en_b farl_startup
Xbuf vdd vss v0ref w_0 w_0 pg en farl_buffer
Xen vdd vss en en_b pg w_0 farl_enable
Xspan vdd vss pg nd span_b5 span_b4 span_b3 span_b2 span_b1 span_b0 farl_trim_span
Xv0 vdd vss pg v0ref v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0 farl_trim_v0
.ends farl
