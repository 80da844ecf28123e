* farl_trim_v0: 5-bit V0 trim, (2 code - 32) units of 4.2 nA into v0ref
.subckt farl_trim_v0 vdd vss pg out b4 b3 b2 b1 b0

* feed from pg into a diode of 20 units, so each unit carries 1/20 of it
* One small pfet is all the DAC hangs on pg, so the core loop keeps its speed and no DAC
* charge reaches pg when en rises.
* 83 nA, table pfet_01v8_lvt tt L=20 VDS=0.6
XF g pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1 g g vss vss farl_trim_v0_unit
XD2 g g vss vss farl_trim_v0_unit
XD3 g g vss vss farl_trim_v0_unit
XD4 g g vss vss farl_trim_v0_unit
XD5 g g vss vss farl_trim_v0_unit
XD6 g g vss vss farl_trim_v0_unit
XD7 g g vss vss farl_trim_v0_unit
XD8 g g vss vss farl_trim_v0_unit
XD9 g g vss vss farl_trim_v0_unit
XD10 g g vss vss farl_trim_v0_unit
XD11 g g vss vss farl_trim_v0_unit
XD12 g g vss vss farl_trim_v0_unit
XD13 g g vss vss farl_trim_v0_unit
XD14 g g vss vss farl_trim_v0_unit
XD15 g g vss vss farl_trim_v0_unit
XD16 g g vss vss farl_trim_v0_unit
XD17 g g vss vss farl_trim_v0_unit
XD18 g g vss vss farl_trim_v0_unit
XD19 g g vss vss farl_trim_v0_unit
XD20 g g vss vss farl_trim_v0_unit

* binary-weighted units on g: 16, 8, 4, 2 and 1 for the bits, one more always to out
XU4_1 d4 g vss vss farl_trim_v0_unit
XU4_2 d4 g vss vss farl_trim_v0_unit
XU4_3 d4 g vss vss farl_trim_v0_unit
XU4_4 d4 g vss vss farl_trim_v0_unit
XU4_5 d4 g vss vss farl_trim_v0_unit
XU4_6 d4 g vss vss farl_trim_v0_unit
XU4_7 d4 g vss vss farl_trim_v0_unit
XU4_8 d4 g vss vss farl_trim_v0_unit
XU4_9 d4 g vss vss farl_trim_v0_unit
XU4_10 d4 g vss vss farl_trim_v0_unit
XU4_11 d4 g vss vss farl_trim_v0_unit
XU4_12 d4 g vss vss farl_trim_v0_unit
XU4_13 d4 g vss vss farl_trim_v0_unit
XU4_14 d4 g vss vss farl_trim_v0_unit
XU4_15 d4 g vss vss farl_trim_v0_unit
XU4_16 d4 g vss vss farl_trim_v0_unit
XU3_1 d3 g vss vss farl_trim_v0_unit
XU3_2 d3 g vss vss farl_trim_v0_unit
XU3_3 d3 g vss vss farl_trim_v0_unit
XU3_4 d3 g vss vss farl_trim_v0_unit
XU3_5 d3 g vss vss farl_trim_v0_unit
XU3_6 d3 g vss vss farl_trim_v0_unit
XU3_7 d3 g vss vss farl_trim_v0_unit
XU3_8 d3 g vss vss farl_trim_v0_unit
XU2_1 d2 g vss vss farl_trim_v0_unit
XU2_2 d2 g vss vss farl_trim_v0_unit
XU2_3 d2 g vss vss farl_trim_v0_unit
XU2_4 d2 g vss vss farl_trim_v0_unit
XU1_1 d1 g vss vss farl_trim_v0_unit
XU1_2 d1 g vss vss farl_trim_v0_unit
XU0_1 d0 g vss vss farl_trim_v0_unit
XUX dx g vss vss farl_trim_v0_unit

* steering: a bit high sends its units to the complement, low to out
* The switches' gates swing to vc, so the on switch is a cascode that holds its units' drains
* at one level whichever way the bit goes. Each switch is as wide as its units are many, so
* every group's drains sit at the same level too.
XG4 vc vss b4 bb4 bc4 farl_trim_v0_drive
XSO4 out bb4 d4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XSC4 cmp bc4 d4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XG3 vc vss b3 bb3 bc3 farl_trim_v0_drive
XSO3 out bb3 d3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSC3 cmp bc3 d3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XG2 vc vss b2 bb2 bc2 farl_trim_v0_drive
XSO2 out bb2 d2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSC2 cmp bc2 d2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG1 vc vss b1 bb1 bc1 farl_trim_v0_drive
XSO1 out bb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSC1 cmp bc1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG0 vc vss b0 bb0 bc0 farl_trim_v0_drive
XSO0 out bb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC0 cmp bc0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSX out vc dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vc, two stacked diodes near 1 V fed from pg, off with en low
XPV vc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNV1 vc vc nv vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNV2 nv nv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* complement diode and its mirror into v0ref, 0 to 130 nA
* l=20 so that the mirror's drain, 0.3 to 0.5 V under the diode's, moves it by little;
* VSG 0.54 V at tt and 0.71 V at ss at 11 nA/um (table pfet_01v8_lvt L=20 VDS=0.6)
XPC cmp cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM out cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_trim_v0

* 4.2 nA a unit, gm/ID 24, table nfet_01v8 tt L=8 VDS=0.6
.subckt farl_trim_v0_unit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends farl_trim_v0_unit

* a bit's switch drivers on the vc rail, static, l=0.5 for leakage
.subckt farl_trim_v0_drive vc vss b bb bc
XP1 bb b vc vc sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 bc bb vc vc sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 bc bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends farl_trim_v0_drive
