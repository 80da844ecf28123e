FARL V0 buffer alone, operating point and loop gain at the out-fb break
.include $ROOT/design/farl_buffer.sp
.include $ROOT/design/farl_ladder.sp
.include $ROOT/benches/tapload.sp

.param unbalance=0

* supply with 10 ohm and a 10 us edge
Vsupply source 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply source vdd 10
Vbuffer vdd vdd_buffer 0

* pg stand-in, one core unit as a diode on its 0.68 uA
XMG pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ipg pg 0 dc 0.68u

* v0ref stand-in, 0.9 V behind the real Rv0 impedance
Vreference reference 0 dc 0.9
Rreference reference inp 100k

XBUF vdd_buffer 0 inp out fb pg vdd farl_buffer

* loop-gain probe, voltage run (Vinj) then current run (Iinj)
Vinj fb out dc 0 ac 1
Iinj 0 out dc 0 ac 0

* ladder with its end currents and tap loads
XLADDER w_p043 w_p039 w_p017 out w_n097 w_n318 0 farl_ladder
Itop 0 w_p043 dc {2u + unbalance}
Ibottom w_n318 0 dc 2u
XT1 w_p043 0 farl_tapload_p043
XT2 w_p039 0 farl_tapload_p039
XT3 w_p017 0 farl_tapload_p017
XT4 out 0 farl_tapload_0
XT5 w_n097 0 farl_tapload_n097
XT6 w_n318 0 farl_tapload_n318

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
* The stage currents read device probes, which keep their names only in a schematic run.
op
let out_v = v(out)
let offset_uv = (v(out) - v(inp)) * 1e6
let ibuffer_ua = i(vbuffer) * 1e6
let itail_ua = (@m.xbuf.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmt2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let ibias_ua = (@m.xbuf.xmd1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmd2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let istage2_ua = ibuffer_ua - itail_ua - ibias_ua
let tail_v = v(xbuf.tail)
let first_v = v(xbuf.first)
print out_v offset_uv ibuffer_ua ibias_ua itail_ua istage2_ua tail_v first_v

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
ac dec 20 1 1g
let tv = -v(out) / v(fb)
set voltage_run = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let forward = -i(vinj)
let ti = (1 - forward) / forward
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
wrdata stab.dat loop

* quick margin for design work
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = db(loop_mag[0])
print ugf pm_deg dc_gain_db
.endc
.end
