farl.measure taps case, made-up operating point printed in ngspice's own format
* On an ideal 400 mV ladder with V0 at 0.9 V, w_p017 sits 1 mV high and w_n097 0.4 mV low.
* Regenerate with: ngspice -b measure_taps.sp > measure_taps.log

vsupply vdd 0 dc 1.8
rload vdd 0 29.3637k

.control
set num_threads=1
tran 0.1u 3u
meas tran idd avg i(vsupply) from=1u to=2u

let va_v = 0.6312
let idd_ua = -idd * 1e6
let v_w_p043 = 0.9 + 0.043079 * 0.4 / 0.318310
let v_w_p039 = 0.9 + 0.039193 * 0.4 / 0.318310
let v_w_p017 = 0.9 + 0.017490 * 0.4 / 0.318310 + 1e-3
let v_w_0 = 0.9
let v_w_n097 = 0.9 - 0.096532 * 0.4 / 0.318310 - 0.4e-3
let v_w_n318 = 0.5
print va_v idd_ua
print v_w_p043
print v_w_p039
print v_w_p017
print v_w_0
print v_w_n097
print v_w_n318
.endc
.end
