FARL trim steps, both DACs stepped together through every code
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* One dc sweep of a code source steps both DACs without parsing the circuit again for each code.
* The B sources decode it into the six bit ties, MSB first, each at vdd or vss.
Vcode code 0 32
Bb5 b5 0 V = v(vdd) * (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
Bb4 b4 0 V = v(vdd) * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bb3 b3 0 V = v(vdd) * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bb2 b2 0 V = v(vdd) * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bb1 b1 0 V = v(vdd) * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bb0 b0 0 V = v(vdd) * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))

Vsrc src 0 {vdd}
Rsrc src vdd 10

Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd b5 b4 b3 b2 b1 b0 b5 b4 b3 b2 b1 b0 farl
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
set numdgt=10

* A code change defeats the sweep's warm start (the bit ties flip the DAC's decoder and switches in
* one step), so nearly every point falls back to gmin stepping. noopiter skips the cold Newton try
* before it and itl2=10 gives up the warm start sooner: the same taps to 1e-9 V, 50 s against 80 s
* of analysis for a tt sweep.
option klu noopiter itl2=10
dc Vcode 0 63 1
let code = v(code)
let span = v(w_0) - v(w_n318)
let v0 = v(w_0)
let va = v(xdut.va)
let idd = -i(Vsrc)
wrdata trim_steps.dat code span v0 va idd
.endc
.end
