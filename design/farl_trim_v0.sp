* farl_trim_v0: 6-bit V0 trim, (2 code - 64) units into v0ref, top three bits thermometer coded
.subckt farl_trim_v0 vdd vss pg out b5 b4 b3 b2 b1 b0

* feed from pg into a diode of 132 units, so each unit carries 1/132 of it
* w=4 and not a narrow device: the feed's current per um against the w=8 core unit moves
* by -1.1 to +0.9 % over the corners at w=4, and by -6 to +5 % at the old w=1, which moved
* every step with it and so the ends that trim_snk_room depends on.
* 365 nA, 0.09 uA/um, gm/ID 7.1, table pfet_01v8_lvt tt L=20 VDS=0.6
XF g pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The ratio sets 0.102 % of V0 a step at tt. The wider ends take the 3-sigma
* end rows past their limits and no further, because trim_snk_room has 1.0 mV left at ff_hot.
XD1 g g vss vss farl_trim_v0_group
XD2 g g vss vss farl_trim_v0_group
XD3 g g vss vss farl_trim_v0_group
XD4 g g vss vss farl_trim_v0_group
XD5 g g vss vss farl_trim_v0_group
XD6 g g vss vss farl_trim_v0_group
XD7 g g vss vss farl_trim_v0_group
XD8 g g vss vss farl_trim_v0_group
XD9 g g vss vss farl_trim_v0_group
XD10 g g vss vss farl_trim_v0_group
XD11 g g vss vss farl_trim_v0_group
XD12 g g vss vss farl_trim_v0_group
XD13 g g vss vss farl_trim_v0_group
XD14 g g vss vss farl_trim_v0_group
XD15 g g vss vss farl_trim_v0_group
XD16 g g vss vss farl_trim_v0_group
XDU1 g g vss vss farl_trim_v0_unit
XDU2 g g vss vss farl_trim_v0_unit
XDU3 g g vss vss farl_trim_v0_unit
XDU4 g g vss vss farl_trim_v0_unit

* 64 units on g: seven segments of 8 for b5..b3, then 4, 2 and 1 for b2..b0, and one always to out
* The largest step is where a segment takes over from the seven binary units, sigma sqrt(15)
* unit sigmas, against sqrt(63) for a plain binary MSB.
XU1 s1 g vss vss farl_trim_v0_group
XU2 s2 g vss vss farl_trim_v0_group
XU3 s3 g vss vss farl_trim_v0_group
XU4 s4 g vss vss farl_trim_v0_group
XU5 s5 g vss vss farl_trim_v0_group
XU6 s6 g vss vss farl_trim_v0_group
XU7 s7 g vss vss farl_trim_v0_group
XB2_1 d2 g vss vss farl_trim_v0_unit
XB2_2 d2 g vss vss farl_trim_v0_unit
XB2_3 d2 g vss vss farl_trim_v0_unit
XB2_4 d2 g vss vss farl_trim_v0_unit
XB1_1 d1 g vss vss farl_trim_v0_unit
XB1_2 d1 g vss vss farl_trim_v0_unit
XB0_1 d0 g vss vss farl_trim_v0_unit
XUX dx g vss vss farl_trim_v0_unit

* steering: a segment or bit high sends its units to the complement, low to out
* vc sits one VGS above the units' drains, so the on switch holds them at 0.36 to 0.46 V whichever
* way it steers, and the out-side switch keeps 0.3 V or more across it: a cascode. Each switch is
* 0.42 um a unit, gm/ID 25 at 6.6 nA/um, table nfet_01v8 tt L=1 VDS=0.2
XDEC vc vss b5 b4 b3 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sc1 sc2 sc3 sc4 sc5 sc6 sc7 farl_trim_v0_decode
XSO1 out sb1 s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC1 cmp sc1 s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO2 out sb2 s2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC2 cmp sc2 s2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO3 out sb3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC3 cmp sc3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO4 out sb4 s4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC4 cmp sc4 s4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO5 out sb5 s5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC5 cmp sc5 s5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO6 out sb6 s6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC6 cmp sc6 s6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSO7 out sb7 s7 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC7 cmp sc7 s7 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XG2 vc vss b2 bb2 bc2 farl_trim_v0_drive
XBO2 out bb2 d2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBC2 cmp bc2 d2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG1 vc vss b1 bb1 bc1 farl_trim_v0_drive
XBO1 out bb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBC1 cmp bc1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG0 vc vss b0 bb0 bc0 farl_trim_v0_drive
XBO0 out bb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBC0 cmp bc0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSX out vc dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vc, one core unit into a diode, about 0.9 V at tt, off with en low
* The cap holds vc while a code change charges the new switch gates (about 0.1 pF of them);
* one core unit recharges it in well under a microsecond.
* diode 1.6 uA/um, gm/ID 5.9, VGS 0.85 V, table nfet_01v8 tt L=8 VDS=0.6
XPV vc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNV vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCV vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* complement diode and its mirror into v0ref, 0 to 174 nA
* l=20 so that the mirror's drain, 0.3 to 0.5 V under the diode's, moves it by little
* gm/ID 14 at 11 nA/um at mid-scale, table pfet_01v8_lvt tt L=20 VDS=0.6
XPC cmp cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM out cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_trim_v0

* 2.76 nA a unit, gm/ID 24.6, table nfet_01v8 tt L=8 VDS=0.6
.subckt farl_trim_v0_unit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends farl_trim_v0_unit

* eight units, a segment or a diode group
.subckt farl_trim_v0_group d g s b
XU1 d g s b farl_trim_v0_unit
XU2 d g s b farl_trim_v0_unit
XU3 d g s b farl_trim_v0_unit
XU4 d g s b farl_trim_v0_unit
XU5 d g s b farl_trim_v0_unit
XU6 d g s b farl_trim_v0_unit
XU7 d g s b farl_trim_v0_unit
XU8 d g s b farl_trim_v0_unit
.ends farl_trim_v0_group

* a bit's switch drivers on the vc rail, static
* A switch that turns on must do so as fast as its partner turns off, or its units float for
* that time and out misses their current: with pfet_01v8 w=0.42 pull-ups on 0.93 V of vc the
* carry at ss_cold moved the taps 0.185 % of span the wrong way. lvt pull-ups twice as wide and
* l=1 pull-downs (inputs at vdd drive them hard) balance the edges to 0.018 %.
.subckt farl_trim_v0_drive vc vss b bb bc
XP1 bb b vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 bc bb vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 bc bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends farl_trim_v0_drive

* thermometer decode of b5..b3 on the vc rail, static, with the drivers' balanced edges
* Segment k is on when the code's top three bits are k or more. The inputs swing to vdd, above vc,
* which only turns the pfets off harder.
.subckt farl_trim_v0_decode vc vss b5 b4 b3 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sc1 sc2 sc3 sc4 sc5 sc6 sc7
* segment 1, b5 + b4 + b3
XP1A p1a b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1B p1b b4 p1a vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1C sb1 b3 p1b vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1A sb1 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1B sb1 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1C sb1 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 2, b5 + b4
XP2A p2a b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2B sb2 b4 p2a vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2A sb2 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2B sb2 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 3, b5 + b4 b3
XP3A p3a b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3B sb3 b4 p3a vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3C sb3 b3 p3a vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3A sb3 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3B sb3 b4 n3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3C n3b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 4, b5
XP4A sb4 b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4A sb4 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 5, b5 (b4 + b3)
XP5A sb5 b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5B p5b b4 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP5C sb5 b3 p5b vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN5A sb5 b5 n5a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5B n5a b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5C n5a b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 6, b5 b4
XP6A sb6 b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP6B sb6 b4 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN6A sb6 b5 n6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN6B n6a b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* segment 7, b5 b4 b3
XP7A sb7 b5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP7B sb7 b4 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP7C sb7 b3 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN7A sb7 b5 n7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN7B n7a b4 n7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN7C n7b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* complements
XPI1 sc1 sb1 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 sc1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 sc2 sb2 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI2 sc2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI3 sc3 sb3 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI3 sc3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI4 sc4 sb4 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI4 sc4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI5 sc5 sb5 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI5 sc5 sb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI6 sc6 sb6 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI6 sc6 sb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI7 sc7 sb7 vc vc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI7 sc7 sb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends farl_trim_v0_decode
