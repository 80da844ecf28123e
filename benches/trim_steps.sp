FARL trim steps, every span code and every V0 code with the other code at mid-scale
.include $ROOT/benches/tapload.sp
.include $ROOT/design/farl.sp

* code bits, MSB first; each tie follows vdd with a gain of 1 or vss with a gain of 0
.param sb5=1 sb4=0 sb3=0 sb2=0 sb1=0 sb0=0
.param vb5=1 vb4=0 vb3=0 vb2=0 vb1=0 vb0=0
Es5 span_b5 0 vdd 0 {sb5}
Es4 span_b4 0 vdd 0 {sb4}
Es3 span_b3 0 vdd 0 {sb3}
Es2 span_b2 0 vdd 0 {sb2}
Es1 span_b1 0 vdd 0 {sb1}
Es0 span_b0 0 vdd 0 {sb0}
Ev5 v0_b5 0 vdd 0 {vb5}
Ev4 v0_b4 0 vdd 0 {vb4}
Ev3 v0_b3 0 vdd 0 {vb3}
Ev2 v0_b2 0 vdd 0 {vb2}
Ev1 v0_b1 0 vdd 0 {vb1}
Ev0 v0_b0 0 vdd 0 {vb0}

Vsrc src 0 {vdd}
Rsrc src vdd 10

Xdut vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd span_b5 span_b4 span_b3 span_b2 span_b1
+ span_b0 v0_b5 v0_b4 v0_b3 v0_b2 v0_b1 v0_b0 farl
Xl1 w_p043 0 farl_tapload
Xl2 w_p039 0 farl_tapload
Xl3 w_p017 0 farl_tapload
Xl4 w_0 0 farl_tapload
Xl5 w_n097 0 farl_tapload
Xl6 w_n318 0 farl_tapload

.control
set num_threads=1
set numdgt=10

* span codes, V0 at mid-scale
let code = 0
while code < 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam sb5 = $&bit5
  alterparam sb4 = $&bit4
  alterparam sb3 = $&bit3
  alterparam sb2 = $&bit2
  alterparam sb1 = $&bit1
  alterparam sb0 = $&bit0
  reset
  op
  let span_code{$&code}_span_mv = (v(w_0) - v(w_n318))*1e3
  let span_code{$&code}_v0_mv = v(w_0)*1e3
  let span_code{$&code}_va_v = v(xdut.va)
  let span_code{$&code}_idd_ua = -i(Vsrc)*1e6
  print span_code{$&code}_span_mv span_code{$&code}_v0_mv
  print span_code{$&code}_va_v span_code{$&code}_idd_ua
  let code = code + 1
end

* V0 codes, span at mid-scale
alterparam sb5 = 1
alterparam sb4 = 0
alterparam sb3 = 0
alterparam sb2 = 0
alterparam sb1 = 0
alterparam sb0 = 0
let code = 0
while code < 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam vb5 = $&bit5
  alterparam vb4 = $&bit4
  alterparam vb3 = $&bit3
  alterparam vb2 = $&bit2
  alterparam vb1 = $&bit1
  alterparam vb0 = $&bit0
  reset
  op
  let v0_code{$&code}_span_mv = (v(w_0) - v(w_n318))*1e3
  let v0_code{$&code}_v0_mv = v(w_0)*1e3
  let v0_code{$&code}_va_v = v(xdut.va)
  let v0_code{$&code}_idd_ua = -i(Vsrc)*1e6
  print v0_code{$&code}_span_mv v0_code{$&code}_v0_mv
  print v0_code{$&code}_va_v v0_code{$&code}_idd_ua
  let code = code + 1
end
.endc
.end
