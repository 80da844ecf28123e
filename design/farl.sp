* farl: the reference, core with start-up and V0 buffer
.subckt farl vdd vss w_p043 w_p039 w_p017 w_0 w_n097 w_n318
Xcore vdd vss pg pg va v0ref w_p043 w_p039 w_p017 w_0 w_n097 w_n318 farl_core
Xstart vdd vss pg va farl_startup
Xbuf vdd vss v0ref w_0 w_0 pg farl_buffer
.ends farl
