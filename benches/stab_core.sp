FARL core loop gain, broken between pg_amp and pg
.include $ROOT/benches/tapload.sp

Vsrc src 0 {vdd}
Rsrc src vdd 10

* the top level opened at its pg_amp and pg ports
Xcore vdd 0 pg pg_amp va v0ref w_p043 w_p039 w_p017 w_0 w_n097 w_n318 nd farl_core
Xstart vdd 0 pg va vdd en_b farl_startup
Xbuf vdd 0 v0ref w_0 w_0 pg vdd farl_buffer
* en high and both trim codes at mid-scale (100000), tied to the supply
Xen vdd 0 vdd en_b pg w_0 farl_enable
Xspan vdd 0 pg nd vdd 0 0 0 0 0 farl_trim_span
Xv0 vdd 0 pg v0ref vdd 0 0 0 0 0 farl_trim_v0
Xl1 w_p043 0 farl_tapload_p043
Xl2 w_p039 0 farl_tapload_p039
Xl3 w_p017 0 farl_tapload_p017
Xl4 w_0 0 farl_tapload_0
Xl5 w_n097 0 farl_tapload_n097
Xl6 w_n318 0 farl_tapload_n318

* Middlebrook probe, voltage then current injection, amplifier side pg_amp
Vprobe pg pg_amp dc 0 ac 1
Iprobe 0 pg_amp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let va_v = v(va)
let idd_ua = -i(Vsrc)*1e6
let span_op_mv = (v(w_0) - v(w_n318))*1e3
echo "va_v = $&va_v"
echo "idd_ua = $&idd_ua"
echo "span_op_mv = $&span_op_mv"

ac dec 20 1 1g
let tv = -v(pg_amp)/v(pg)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 20 1 1g
let iy = -i(Vprobe)
let ti = (1 - iy)/iy
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata stab.dat loop
.endc
.end
