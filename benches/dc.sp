FARL operating point, span and tap errors
.include $ROOT/benches/tapload.sp
* the start-up, buffer, enable switches and trim DACs stay schematic when the drawn core is
* signed off alone
.include $ROOT/design/farl_startup.sp
.include $ROOT/design/farl_buffer.sp
.include $ROOT/design/farl_enable.sp
.include $ROOT/design/farl_trim_span.sp
.include $ROOT/design/farl_trim_v0.sp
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

* ladder probes, no DC current
Iend_top 0 w_p043 dc 0 ac 0
Imid_top 0 w_p017 dc 0 ac 0
Iend_bottom w_n318 0 dc 0 ac 0
Imid_bottom w_n097 0 dc 0 ac 0

.control
set num_threads=1
* KLU: the same iterations and figures as Sparse 1.3 in about half the time (failure note 36)
option klu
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

* The post takes Isrc/Isink from the ladder currents above and below w_0, and needs each string's
* own resistance, because a ratio from tap voltages carries 0.2 % of unit mismatch. 1 A at 1 Hz is
* injected at each string's end tap and then at a middle tap. The first alone would read the
* string in parallel with the source's or sink's output resistance; the pair cancels it.
* Only tap nets are used, so this also runs on the extracted core.
* Two injections share an analysis: the end one at 0 degrees, the middle one at 90 degrees, so the
* real part of a tap difference is the end injection's and the imaginary part the middle one's. At
* 1 Hz every response is real to well under 1e-4, and each ac analysis costs a whole operating point.
alter Iend_top acmag = 1
alter Imid_top acmag = 1
alter Imid_top acphase = 90
ac lin 1 1 1
let top_end_near_ohm = real(v(w_p017) - v(w_0))
echo "top_end_near_ohm = $&top_end_near_ohm"
let top_end_far_ohm = real(v(w_p043) - v(w_p017))
echo "top_end_far_ohm = $&top_end_far_ohm"
let top_mid_near_ohm = imag(v(w_p017) - v(w_0))
echo "top_mid_near_ohm = $&top_mid_near_ohm"
let top_mid_far_ohm = imag(v(w_p043) - v(w_p017))
echo "top_mid_far_ohm = $&top_mid_far_ohm"
alter Iend_top acmag = 0
alter Imid_top acmag = 0
alter Iend_bottom acmag = 1
alter Imid_bottom acmag = 1
alter Imid_bottom acphase = 90
ac lin 1 1 1
let bottom_end_near_ohm = real(v(w_0) - v(w_n097))
echo "bottom_end_near_ohm = $&bottom_end_near_ohm"
let bottom_end_far_ohm = real(v(w_n097) - v(w_n318))
echo "bottom_end_far_ohm = $&bottom_end_far_ohm"
let bottom_mid_near_ohm = imag(v(w_0) - v(w_n097))
echo "bottom_mid_near_ohm = $&bottom_mid_near_ohm"
let bottom_mid_far_ohm = imag(v(w_n097) - v(w_n318))
echo "bottom_mid_far_ohm = $&bottom_mid_far_ohm"
.endc
.end
