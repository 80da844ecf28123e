FARL whole circuit, power-up transient, settled taps and supply current
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* supply: 10 us ramp behind 10 ohm
Vsrc vsrc 0 pwl(0 0 10u {vdd})
Rsrc vsrc vdd 10

* en high, both trim codes at mid-scale (100000), tied to the supply
Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 farl

* multiplier gates on every tap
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
save v(vdd) v(xdut.va) v(w_p043) v(w_p039) v(w_p017) v(w_0) v(w_n097) v(w_n318) i(Vsrc)
* 1 us print step: ngspice's own step control takes the power-up; 0.2 us held it to 1059 points
* for the same settled taps (within 1 uV at tt) in 2.7 times the time
tran 1u 200u

* settled values, mean of the last 20 us
meas tran va_v avg v(xdut.va) from=180u to=200u
meas tran idd avg i(Vsrc) from=180u to=200u
meas tran p043 avg v(w_p043) from=180u to=200u
meas tran p039 avg v(w_p039) from=180u to=200u
meas tran p017 avg v(w_p017) from=180u to=200u
meas tran z0 avg v(w_0) from=180u to=200u
meas tran n097 avg v(w_n097) from=180u to=200u
meas tran n318 avg v(w_n318) from=180u to=200u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
echo "v_w_p043 = $&p043"
echo "v_w_p039 = $&p039"
echo "v_w_p017 = $&p017"
echo "v_w_0 = $&z0"
echo "v_w_n097 = $&n097"
echo "v_w_n318 = $&n318"
.endc
.end
