FARL operating point, span and tap errors
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl_core.sp
.include $ROOT/design/farl.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 farl
Xl1 w_p043 0 farl_tapload
Xl2 w_p039 0 farl_tapload
Xl3 w_p017 0 farl_tapload
Xl4 w_0 0 farl_tapload
Xl5 w_n097 0 farl_tapload
Xl6 w_n318 0 farl_tapload

.control
set num_threads=1
op

* the post voids the run unless va, idd and the span show a running core
let va_v = v(xdut.va)
let idd_ua = -i(Vsrc)*1e6
echo "va_v = $&va_v"
echo "idd_ua = $&idd_ua"
echo "v0ref_v = $&v(xdut.v0ref)"
echo "v_w_p043 = $&v(w_p043)"
echo "v_w_p039 = $&v(w_p039)"
echo "v_w_p017 = $&v(w_p017)"
echo "v_w_0 = $&v(w_0)"
echo "v_w_n097 = $&v(w_n097)"
echo "v_w_n318 = $&v(w_n318)"
.endc
.end
