* farl_trim_v0: 5-bit V0 trim, a current that steps Pv0's current into Rv0 by 0.2 % a code
*
* A pfet M-2M ladder on pg divides one unit's current I into I/2 ... I/32 (and I/32 to its
* termination). Each bit steers its share into out (v0ref, beside Pv0's current) or into the
* complement diode, whose 1:1 mirror sinks the complement from out. The net current into out is
* (2 code - 32) I/32: zero at mid-scale (code 16, b4 alone), one step is I/16, and the range is
* -16 to +15 steps. Only v0ref, and through the buffer w_0, moves; the span and the ladder do not.
* With en low pg sits at vdd, and the ladder and the mirror carry nothing.
*
* Every ladder device has its gate on pg and its body on vdd, so the division is exact while each
* branch's last device stays saturated (drains at v0ref or at the complement diode, 0.2 V or more
* under pg plus |Vt|): it is the charge-sheet current's linearity in the source and drain terms.
.subckt farl_trim_v0 vdd vss pg out b4 b3 b2 b1 b0

* M-2M ladder, unit w=2 l=20 pfet_01v8_lvt, the core's device: I near 174 nA, 0.26 of a core unit
* (0.68 uA at w=8), so that I/16 is 0.2 % of Pv0's 5.44 uA. 0.087 uA/um, gm/ID 24 in weak
* inversion, table pfet_01v8_lvt tt L=20 VDS=0.6; long units keep the ratio free of length modulation.
* leg b4, I/2
XL4A vdd pg n4 farl_trim_v0_unit
XL4B n4 pg d4 farl_trim_v0_unit
XS4 vdd pg a3 farl_trim_v0_unit
* leg b3, I/4
XL3A a3 pg n3 farl_trim_v0_unit
XL3B n3 pg d3 farl_trim_v0_unit
XS3 a3 pg a2 farl_trim_v0_unit
* leg b2, I/8
XL2A a2 pg n2 farl_trim_v0_unit
XL2B n2 pg d2 farl_trim_v0_unit
XS2 a2 pg a1 farl_trim_v0_unit
* leg b1, I/16
XL1A a1 pg n1 farl_trim_v0_unit
XL1B n1 pg d1 farl_trim_v0_unit
XS1 a1 pg a0 farl_trim_v0_unit
* leg b0, I/32, and the termination, I/32, which always goes to the complement
XL0A a0 pg n0 farl_trim_v0_unit
XL0B n0 pg d0 farl_trim_v0_unit
XLTA a0 pg nt farl_trim_v0_unit
XLTB nt pg cmp farl_trim_v0_unit

* steering, one pair a bit: on to out with the bit high, on to the complement with it low
XW4 vdd vss d4 out cmp b4 farl_trim_v0_steer
XW3 vdd vss d3 out cmp b3 farl_trim_v0_steer
XW2 vdd vss d2 out cmp b2 farl_trim_v0_steer
XW1 vdd vss d1 out cmp b1 farl_trim_v0_steer
XW0 vdd vss d0 out cmp b0 farl_trim_v0_steer

* complement diode and its 1:1 mirror, 5 to 174 nA, w=4 l=20 nfet_01v8, 0.044 uA/um at most,
* weak inversion (gm/ID 25, table nfet_01v8 tt L=20 VDS=0.6); the diode sits near 0.4 V and the
* mirror's drain at v0ref, where length modulation at L=20 moves it by well under a step
XNC cmp cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM out cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends farl_trim_v0

.subckt farl_trim_v0_unit s g d
XM d g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends farl_trim_v0_unit

* A bit's pair of pfet switches and the inverter that drives the one to out. The switches pass at
* most 87 nA with their gates at vss and sources at 0.4 V or more, so they drop millivolts; l=1
* keeps the off one's leakage far under a step. The inverter is static, min width, l=0.5 for leakage.
.subckt farl_trim_v0_steer vdd vss d out cmp b
XPI bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSO out bb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC cmp b d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends farl_trim_v0_steer
