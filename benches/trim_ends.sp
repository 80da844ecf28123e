FARL trim ends, both DACs at their end codes, taps, source over sink and headroom
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* code bits, MSB first; each tie follows vdd with a gain of 1 or vss with a gain of 0
.param span_bit=1 v0_bit=1
Es5 span_b5 0 vdd 0 {span_bit}
Es4 span_b4 0 vdd 0 {span_bit}
Es3 span_b3 0 vdd 0 {span_bit}
Es2 span_b2 0 vdd 0 {span_bit}
Es1 span_b1 0 vdd 0 {span_bit}
Es0 span_b0 0 vdd 0 {span_bit}
Ev5 v0_b5 0 vdd 0 {v0_bit}
Ev4 v0_b4 0 vdd 0 {v0_bit}
Ev3 v0_b3 0 vdd 0 {v0_bit}
Ev2 v0_b2 0 vdd 0 {v0_bit}
Ev1 v0_b1 0 vdd 0 {v0_bit}
Ev0 v0_b0 0 vdd 0 {v0_bit}

Vsrc src 0 {vdd}
Rsrc src vdd 10

Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd span_b5 span_b4 span_b3 span_b2 span_b1
+ span_b0 v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0 farl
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
set numdgt=10

* up: both codes 111111; down: both 000000; cross: span 111111 and V0 000000, the lowest w_n318
set span_bits = ( 1 0 1 )
set v0_bits = ( 1 0 0 )
let index = 0
foreach extreme up down cross
  let index = index + 1
  alterparam span_bit = $span_bits[$&index]
  alterparam v0_bit = $v0_bits[$&index]
  reset
  op

  let {$extreme}_va_v = v(xdut.va)
  let {$extreme}_idd_ua = -i(Vsrc)*1e6
  let {$extreme}_v_w_p043 = v(w_p043)
  let {$extreme}_v_w_p039 = v(w_p039)
  let {$extreme}_v_w_p017 = v(w_p017)
  let {$extreme}_v_w_0 = v(w_0)
  let {$extreme}_v_w_n097 = v(w_n097)
  let {$extreme}_v_w_n318 = v(w_n318)
  print {$extreme}_va_v {$extreme}_idd_ua
  print {$extreme}_v_w_p043 {$extreme}_v_w_p039 {$extreme}_v_w_p017
  print {$extreme}_v_w_0 {$extreme}_v_w_n097 {$extreme}_v_w_n318

  * headroom: the source and sink stacks, the buffer's output device, tail and cascodes, and each
  * DAC's ladder at its most loaded leg. The core's inner nets are left out, because their names
  * differ between the schematic and the extracted core.
  let {$extreme}_src_room_v = v(vdd) - v(w_p043)
  let {$extreme}_snk_room_v = v(w_n318)
  let {$extreme}_buf_room_v = v(vdd) - v(w_0)
  let {$extreme}_buf_tail_v = v(xdut.xbuf.tail)
  let {$extreme}_buf_first_casc_v = v(xdut.xbuf.first) - v(xdut.xbuf.xa)
  let {$extreme}_buf_mirror_casc_v = v(xdut.xbuf.mirror) - v(xdut.xbuf.xb)
  let {$extreme}_buf_err_mv = (v(w_0) - v(xdut.v0ref))*1e3
  let {$extreme}_span_unit_vds_v = v(xdut.xspan.s4)
  let {$extreme}_v0_unit_vds_v = v(xdut.xv0.s4)
  print {$extreme}_src_room_v {$extreme}_snk_room_v
  print {$extreme}_buf_room_v {$extreme}_buf_tail_v
  print {$extreme}_buf_first_casc_v {$extreme}_buf_mirror_casc_v
  print {$extreme}_buf_err_mv {$extreme}_span_unit_vds_v {$extreme}_v0_unit_vds_v

  * each string's resistance, as in the dc bench
  alter Iend_top acmag = 1
  ac lin 1 1 1
  let {$extreme}_top_end_near_ohm = real(v(w_p017) - v(w_0))
  let {$extreme}_top_end_far_ohm = real(v(w_p043) - v(w_p017))
  print {$extreme}_top_end_near_ohm {$extreme}_top_end_far_ohm
  alter Iend_top acmag = 0
  alter Imid_top acmag = 1
  ac lin 1 1 1
  let {$extreme}_top_mid_near_ohm = real(v(w_p017) - v(w_0))
  let {$extreme}_top_mid_far_ohm = real(v(w_p043) - v(w_p017))
  print {$extreme}_top_mid_near_ohm {$extreme}_top_mid_far_ohm
  alter Imid_top acmag = 0
  alter Iend_bottom acmag = 1
  ac lin 1 1 1
  let {$extreme}_bottom_end_near_ohm = real(v(w_0) - v(w_n097))
  let {$extreme}_bottom_end_far_ohm = real(v(w_n097) - v(w_n318))
  print {$extreme}_bottom_end_near_ohm {$extreme}_bottom_end_far_ohm
  alter Iend_bottom acmag = 0
  alter Imid_bottom acmag = 1
  ac lin 1 1 1
  let {$extreme}_bottom_mid_near_ohm = real(v(w_0) - v(w_n097))
  let {$extreme}_bottom_mid_far_ohm = real(v(w_n097) - v(w_n318))
  print {$extreme}_bottom_mid_near_ohm {$extreme}_bottom_mid_far_ohm
  alter Imid_bottom acmag = 0
end
.endc
.end
