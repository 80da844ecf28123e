FARL power-up, supply ramp of {ramp_us} us
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* the dc value serves the reference operating point, the ramp the transient
Vsrc src 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Rsrc src vdd 10

* corner values for the control block
Vcorner corner 0 {vdd}
Vramp ramp 0 {ramp_us}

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

* running operating point at this corner and temperature, for the post to compare
op
let span_op_mv = (v(w_0) - v(w_n318))*1e3
let va_op_v = v(xdut.va)
let vdd_corner = v(corner)
let tstop = v(ramp)*1e-6 + 170e-6
echo "span_op_mv = $&span_op_mv"
echo "va_op_v = $&va_op_v"
echo "vdd_corner = $&vdd_corner"

save v(src) v(w_0) v(w_n318) v(xdut.va)
tran 0.1u $&tstop
let vsrc = v(src)
let span = v(w_0) - v(w_n318)
let va = v(xdut.va)
wrdata startup.dat vsrc span va
.endc
.end
