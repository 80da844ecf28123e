* farl_trim_span: 5-bit span trim, (2 code - 32) steps of I/16 into nd
.subckt farl_trim_span vdd vss pg out b4 b3 b2 b1 b0

* M-2M ladder on pg, I = 92 nA in all
* Every body is on vdd. The division is exact only while all devices share one gate and one body.
XL4A vdd pg n4 vdd farl_trim_span_unit
XL4B n4 pg d4 vdd farl_trim_span_unit
XS4 vdd pg a3 vdd farl_trim_span_unit
XL3A a3 pg n3 vdd farl_trim_span_unit
XL3B n3 pg d3 vdd farl_trim_span_unit
XS3 a3 pg a2 vdd farl_trim_span_unit
XL2A a2 pg n2 vdd farl_trim_span_unit
XL2B n2 pg d2 vdd farl_trim_span_unit
XS2 a2 pg a1 vdd farl_trim_span_unit
XL1A a1 pg n1 vdd farl_trim_span_unit
XL1B n1 pg d1 vdd farl_trim_span_unit
XS1 a1 pg a0 vdd farl_trim_span_unit
XL0A a0 pg n0 vdd farl_trim_span_unit
XL0B n0 pg d0 vdd farl_trim_span_unit

* termination, I/32, always to the complement
XLTA a0 pg nt vdd farl_trim_span_unit
XLTB nt pg cmp vdd farl_trim_span_unit

* steering
XW4 vdd vss d4 out cmp b4 farl_trim_span_steer
XW3 vdd vss d3 out cmp b3 farl_trim_span_steer
XW2 vdd vss d2 out cmp b2 farl_trim_span_steer
XW1 vdd vss d1 out cmp b1 farl_trim_span_steer
XW0 vdd vss d0 out cmp b0 farl_trim_span_steer

* complement diode and its mirror, 3 to 92 nA
XNC cmp cmp vss vss farl_trim_span_nstring
XNM out cmp vss vss farl_trim_span_nstring
.ends farl_trim_span

* Four devices in series, because a single l=20 device splits the MSB 1 % off and makes the step
* into mid-scale 30 % large. 0.084 uA/um at the L=20 equivalent, gm/ID 7.2, table pfet_01v8_lvt tt
* L=20 VDS=0.6
.subckt farl_trim_span_unit s g d b
XM1 m1 g s b sky130_fd_pr__pfet_01v8_lvt w=4.34 l=20 ad=1.259 as=1.259 pd=9.26 ps=9.26
XM2 m2 g m1 b sky130_fd_pr__pfet_01v8_lvt w=4.34 l=20 ad=1.259 as=1.259 pd=9.26 ps=9.26
XM3 m3 g m2 b sky130_fd_pr__pfet_01v8_lvt w=4.34 l=20 ad=1.259 as=1.259 pd=9.26 ps=9.26
XM4 d g m3 b sky130_fd_pr__pfet_01v8_lvt w=4.34 l=20 ad=1.259 as=1.259 pd=9.26 ps=9.26
.ends farl_trim_span_unit

* Four w=2 l=20 nfet_01v8 in series, so that the diode sits nearer nd and the mirror's drain moves
* it by little. At most 0.18 uA/um at the L=20 equivalent, gm/ID 11, table nfet_01v8 tt L=20 VDS=0.6
.subckt farl_trim_span_nstring d g s b
XM1 d g m1 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 m1 g m2 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 m2 g m3 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 m3 g s b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends farl_trim_span_nstring

* A bit's two switches and the inverter for the one to out
* The switch's source (d) sits one VSG above its grounded gate whichever way the bit goes, so the
* leg's drain does not follow nd or cmp. Switches at most 0.11 uA/um, gm/ID 17, table pfet_01v8 tt
* L=1 VDS=0.2. The inverter is static, l=0.5 for leakage.
.subckt farl_trim_span_steer vdd vss d out cmp b
XPI bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSO out bb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC cmp b d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends farl_trim_span_steer
