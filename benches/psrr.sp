FARL span rejection of the supply
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

Vsrc src 0 dc {vdd} ac 1
Rsrc src vdd 10

* trim codes at mid-scale, or at an end pair with the parameter ends (RV15)
.include $ROOT/benches/code_ends.sp

* en high
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd span_b5 span_b4 span_b3 span_b2 span_b1
+ span_b0 v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0 farl
Xl1 w_p043 0 farl_tapload_p043
Xl2 w_p039 0 farl_tapload_p039
Xl3 w_p017 0 farl_tapload_p017
Xl4 w_0 0 farl_tapload_0
Xl5 w_n097 0 farl_tapload_n097
Xl6 w_n318 0 farl_tapload_n318

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let va_v = v(xdut.va)
let idd_ua = -i(Vsrc)*1e6
let span_op_mv = (v(w_0) - v(w_n318))*1e3
echo "va_v = $&va_v"
echo "idd_ua = $&idd_ua"
echo "span_op_mv = $&span_op_mv"

ac dec 40 1 100meg
let span = v(w_0) - v(w_n318)
wrdata psrr.dat span
.endc
.end
