* FARL trim code ties for the drift and psrr decks, which take the end pairs as a parameter (RV15).
* Each tie follows vdd with a gain of 1 or vss with a gain of 0. ends = 0 is mid-scale (100000 and
* 100000), ends = -1 the pair span 000000 with V0 111111, ends = +1 span 111111 with V0 000000.
.param ends = 0
.param span_top = {ends > -0.5 ? 1 : 0} span_rest = {ends > 0.5 ? 1 : 0}
.param v0_top = {ends < 0.5 ? 1 : 0} v0_rest = {ends < -0.5 ? 1 : 0}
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
