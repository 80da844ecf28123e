FARL supply step, 50 mV up and then down with 1 ns edges, taps against time
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* 5 us settled, up at 5 us, down at 25 us, 20 us after each edge
Vsrc src 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.001u {vdd+0.05} 25u {vdd+0.05} 25.001u {vdd})
Rsrc src vdd 10

* en high, both trim codes at mid-scale (100000), tied to the supply
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 farl
Xl1 w_p043 0 farl_tapload_p043
Xl2 w_p039 0 farl_tapload_p039
Xl3 w_p017 0 farl_tapload_p017
Xl4 w_0 0 farl_tapload_0
Xl5 w_n097 0 farl_tapload_n097
Xl6 w_n318 0 farl_tapload_n318

.control
set num_threads=1
* KLU: the same iterations and figures as Sparse 1.3 in about half the time (failure note 36)
option klu
set wr_singlescale
set wr_vecnames
op
let va_v = v(xdut.va)
let idd_ua = -i(Vsrc)*1e6
let span_op_mv = (v(w_0) - v(w_n318))*1e3
echo "va_v = $&va_v"
echo "idd_ua = $&idd_ua"
echo "span_op_mv = $&span_op_mv"

* edges where the post looks for them
echo "edge_1_us = 5"
echo "edge_2_us = 25"
echo "phase_us = 20"

save v(src) v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318) v(xdut.v0ref)
tran 2n 45u 0 20n
let vsrc = v(src)
let v0ref = v(xdut.v0ref)
wrdata step.dat vsrc w_p043 w_p039 w_p017 w_0 w_n097 w_n318 v0ref
.endc
.end
