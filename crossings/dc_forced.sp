FARL operating point with V0 and the span forced off centre, and the mirrors' headroom
.include $ROOT/benches/tapload.sp

* V0 off 0.9 V and the span off 400 mV, in %
.param v0_pct=0 span_pct=0

Vsrc src 0 {vdd}
Rsrc src vdd 10

* the top level of farl, with a bench source between v0ref and the buffer's input
Xcore vdd 0 pg pg va v0ref w_p043 w_p039 w_p017 w_0 w_n097 w_n318 nd farl_core
Xstart vdd 0 pg va vdd en_b farl_startup
Xbuf vdd 0 v0ref_forced w_0 w_0 pg vdd farl_buffer
* en high and both trim codes at mid-scale (100000), tied to the supply
Xen vdd 0 vdd en_b pg w_0 farl_enable
Xspan vdd 0 pg nd vdd 0 0 0 0 0 farl_trim_span
Xv0 vdd 0 pg v0ref vdd 0 0 0 0 0 farl_trim_v0
Vshift v0ref_forced v0ref dc 0

* equal extra currents at both ends of the ladder raise the span and leave the tap ratios
Iboost_top 0 w_p043 dc 0
Iboost_bottom w_n318 0 dc 0

Xl1 w_p043 0 farl_tapload_p043
Xl2 w_p039 0 farl_tapload_p039
Xl3 w_p017 0 farl_tapload_p017
Xl4 w_0 0 farl_tapload_0
Xl5 w_n097 0 farl_tapload_n097
Xl6 w_n318 0 farl_tapload_n318

* parameter values for the control block
Vv0_pct v0_pct 0 {v0_pct}
Vspan_pct span_pct 0 {span_pct}

.control
set num_threads=1

* Each op starts a new plot, so the values carried between them are kept in variables.
op
let target = 0.9 * (1 + v(v0_pct) / 100)
set v0_target = $&target
let target = 0.4 * (1 + v(span_pct) / 100)
set span_target = $&target

* V0 first, then the span
let shift = $v0_target - v(v0ref)
set shift = $&shift
alter vshift dc = $shift
op
let span = v(w_0) - v(w_n318)
set span_before = $&span
set trial = 0.1e-6
alter iboost_top dc = $trial
alter iboost_bottom dc = $trial
op
* The span is linear in the extra current, so one secant step lands on the target.
let slope = (v(w_0) - v(w_n318) - $span_before) / $trial
let boost = $trial + ($span_target - (v(w_0) - v(w_n318))) / slope
set boost = $&boost
alter iboost_top dc = $boost
alter iboost_bottom dc = $boost
op
let shift = $shift + $v0_target - v(w_0)
set shift = $&shift
alter vshift dc = $shift
op

* the post voids the run unless va, idd and the span show a running core
let va_v = v(va)
let idd_ua = -i(Vsrc)*1e6
let boost_ua = $boost * 1e6
let shift_mv = $shift * 1e3
echo "va_v = $&va_v"
echo "idd_ua = $&idd_ua"
echo "boost_ua = $&boost_ua"
echo "shift_mv = $&shift_mv"
echo "v_w_p043 = $&v(w_p043)"
echo "v_w_p039 = $&v(w_p039)"
echo "v_w_p017 = $&v(w_p017)"
echo "v_w_0 = $&v(w_0)"
echo "v_w_n097 = $&v(w_n097)"
echo "v_w_n318 = $&v(w_n318)"

* headroom of the ladder's source and sink
* The sink's units are strings of three, whose vdsat the model does not give, so each unit is
* printed beside its twin in the reference branch, which it must follow. The cascodes get a
* margin over the model's vdsat.
let source_unit_vsd = v(vdd) - v(xcore.xmir.ps)
let reference_unit_vsd = v(vdd) - v(xcore.xmir.pr)
let source_cascode_vsd = v(xcore.xmir.ps) - v(w_p043)
let source_cascode_margin = source_cascode_vsd - abs(@m.xcore.xmir.xpsc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_unit_vds = v(xcore.xmir.nss)
let diode_unit_vds = v(xcore.xmir.nds)
let sink_cascode_vds = v(w_n318) - v(xcore.xmir.nss)
let sink_cascode_margin = sink_cascode_vds - abs(@m.xcore.xmir.xnsc_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "source_unit_vsd = $&source_unit_vsd"
echo "reference_unit_vsd = $&reference_unit_vsd"
echo "source_cascode_vsd = $&source_cascode_vsd"
echo "source_cascode_margin = $&source_cascode_margin"
echo "sink_unit_vds = $&sink_unit_vds"
echo "diode_unit_vds = $&diode_unit_vds"
echo "sink_cascode_vds = $&sink_cascode_vds"
echo "sink_cascode_margin = $&sink_cascode_margin"
.endc
.end
