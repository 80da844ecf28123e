FARL kick, a 2.5 V step with 1 ns edges through 20 fF into every tap at once
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

* en high, both trim codes at mid-scale (100000), tied to the supply
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 farl
Xl1 w_p043 0 farl_tapload_p043
Xl2 w_p039 0 farl_tapload_p039
Xl3 w_p017 0 farl_tapload_p017
Xl4 w_0 0 farl_tapload_0
Xl5 w_n097 0 farl_tapload_n097
Xl6 w_n318 0 farl_tapload_n318

* multiplier clock edge, up at 1 us and down at 6 us, behind 50 ohm
Vkick kick 0 pwl(0 0 1u 0 1.001u 2.5 6u 2.5 6.001u 0)
Rkick kick kk 50
Ck1 kk w_p043 20f
Ck2 kk w_p039 20f
Ck3 kk w_p017 20f
Ck4 kk w_0 20f
Ck5 kk w_n097 20f
Ck6 kk w_n318 20f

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

echo "edge_1_us = 1"
echo "edge_2_us = 6"
echo "phase_us = 5"

save v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318)
tran 1n 11u 0 5n
wrdata kick.dat w_p043 w_p039 w_p017 w_0 w_n097 w_n318
.endc
.end
