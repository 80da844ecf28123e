FARL enable, en low on a settled supply, then en rising through 1 kOhm
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

* en low for 50 us, then up in 5 ns behind 1 kOhm, as from a logic output
Ven en_drive 0 pwl(0 0 50u 0 50.005u {vdd})
Ren en_drive en 1k

* both trim codes at mid-scale (10000), tied to the supply
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 en vdd 0 0 0 0 vdd 0 0 0 0 farl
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

save v(vdd) v(en) v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318) v(xdut.va) v(xdut.pg) i(Vsrc)
+ v(xdut.xbuf.first)
tran 20n 200u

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
.endc
.end
