FARL trim load, both codes through the MSB carry and back on a running circuit
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

* 100000 to 011111 at 10 us and back at 50 us, 1 ns edges from the register through 1 kOhm
Vmsb msb_drive 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 50u 0 50.001u {vdd})
Vlow low_drive 0 pwl(0 0 10u 0 10.001u {vdd} 50u {vdd} 50.001u 0)
Rmsb msb_drive msb 1k
Rlow low_drive low 1k

* both DACs take the same code
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd msb low low low low low msb low low low low low farl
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
echo "edge_1_us = 10"
echo "edge_2_us = 50"
echo "phase_us = 40"

save v(msb) v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318)
tran 5n 90u 0 20n
let msb = v(msb)
wrdata trim_load.dat msb w_p043 w_p039 w_p017 w_0 w_n097 w_n318
.endc
.end
