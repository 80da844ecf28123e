FARL enable, en low on a settled supply, then en rising through 1 kOhm
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

* en low for 50 us, then up in 5 ns behind 1 kOhm, as from a logic output
Ven en_drive 0 pwl(0 0 50u 0 50.005u {vdd})
Ren en_drive en 1k

* trim codes, each bit a tie to vdd with a gain of 1 or to vss with a gain of 0; mid-scale first
.param span_top=1 span_rest=0 v0_top=1 v0_rest=0
Es5 span_b5 0 vdd 0 {span_top}
Es4 span_b4 0 vdd 0 {span_rest}
Es3 span_b3 0 vdd 0 {span_rest}
Es2 span_b2 0 vdd 0 {span_rest}
Es1 span_b1 0 vdd 0 {span_rest}
Es0 span_b0 0 vdd 0 {span_rest}
Ev5 v0_b5 0 vdd 0 {v0_top}
Ev4 v0_b4 0 vdd 0 {v0_rest}
Ev3 v0_b3 0 vdd 0 {v0_rest}
Ev2 v0_b2 0 vdd 0 {v0_rest}
Ev1 v0_b1 0 vdd 0 {v0_rest}
Ev0 v0_b0 0 vdd 0 {v0_rest}

Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 en span_b5 span_b4 span_b3 span_b2 span_b1
+ span_b0 v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0 farl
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

save v(vdd) v(en) v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318) v(xdut.va) v(xdut.pg) i(Vsrc)
+ v(xdut.xbuf.first)
* 100 ns print step: en_start moves by under 0.1 us against a 20 ns step (15.87 against 15.81 us at
* tt) in a third of the time
tran 100n 200u

* supply current over the last 20 us with en low, and M6 held off
echo "off_from_us = 30"
echo "off_to_us = 50"
meas tran idd_off avg i(Vsrc) from=30u to=50u
meas tran first_off avg v(xdut.xbuf.first) from=30u to=50u
let off_supply_ua = -idd_off*1e6
let off_m6_vsg_mv = (v(vdd)[0] - first_off)*1e3
echo "off_supply_ua = $&off_supply_ua"
echo "off_m6_vsg_mv = $&off_m6_vsg_mv"

let en = v(en)
let vsupply = v(vdd)
let va = v(xdut.va)
let pg = v(xdut.pg)
let idd = -i(Vsrc)
wrdata enable.dat en vsupply w_p043 w_p039 w_p017 w_0 w_n097 w_n318 va pg idd

* the end pairs, where the DACs' net current is largest and their gate node g must be charged

* span 000000 with V0 111111
alterparam span_top = 0
alterparam span_rest = 0
alterparam v0_top = 1
alterparam v0_rest = 1
reset
tran 100n 200u
let en = v(en)
let vsupply = v(vdd)
let va = v(xdut.va)
let pg = v(xdut.pg)
let idd = -i(Vsrc)
wrdata enable_span_lo.dat en vsupply w_p043 w_p039 w_p017 w_0 w_n097 w_n318 va pg idd

* span 111111 with V0 000000
alterparam span_top = 1
alterparam span_rest = 1
alterparam v0_top = 0
alterparam v0_rest = 0
reset
tran 100n 200u
let en = v(en)
let vsupply = v(vdd)
let va = v(xdut.va)
let pg = v(xdut.pg)
let idd = -i(Vsrc)
wrdata enable_span_hi.dat en vsupply w_p043 w_p039 w_p017 w_0 w_n097 w_n318 va pg idd
.endc
.end
