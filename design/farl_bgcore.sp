* farl_bgcore: Banba core, Q1 against eight Q2, unit-resistor R1a, R1b and R0
.subckt farl_bgcore vdd vss pg pcas va vb

* M1 leg, 16 units of pfet_01v8_lvt w=8 l=20 at 0.68 uA each
* gm/ID 7.2, table pfet_01v8_lvt tt L=20 VDS=0.6 at ID/W=8.4e-8; vdsat 0.23 V tt, 0.19 V ss
XM1_1 m1 pg vdd vdd farl_bgcore_punit
XM1_2 m1 pg vdd vdd farl_bgcore_punit
XM1_3 m1 pg vdd vdd farl_bgcore_punit
XM1_4 m1 pg vdd vdd farl_bgcore_punit
XM1_5 m1 pg vdd vdd farl_bgcore_punit
XM1_6 m1 pg vdd vdd farl_bgcore_punit
XM1_7 m1 pg vdd vdd farl_bgcore_punit
XM1_8 m1 pg vdd vdd farl_bgcore_punit
XM1_9 m1 pg vdd vdd farl_bgcore_punit
XM1_10 m1 pg vdd vdd farl_bgcore_punit
XM1_11 m1 pg vdd vdd farl_bgcore_punit
XM1_12 m1 pg vdd vdd farl_bgcore_punit
XM1_13 m1 pg vdd vdd farl_bgcore_punit
XM1_14 m1 pg vdd vdd farl_bgcore_punit
XM1_15 m1 pg vdd vdd farl_bgcore_punit
XM1_16 m1 pg vdd vdd farl_bgcore_punit
* cascode keeps M1 and M2 at equal VDS, so va = vb sets equal currents
* gm/ID 10.8 at 0.68 uA/um, table pfet_01v8_lvt tt L=1 VDS=0.6; VSG 0.61 V leaves M1 0.4 V
XMC1 va pcas m1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* M2 leg, same as M1
XM2_1 m2 pg vdd vdd farl_bgcore_punit
XM2_2 m2 pg vdd vdd farl_bgcore_punit
XM2_3 m2 pg vdd vdd farl_bgcore_punit
XM2_4 m2 pg vdd vdd farl_bgcore_punit
XM2_5 m2 pg vdd vdd farl_bgcore_punit
XM2_6 m2 pg vdd vdd farl_bgcore_punit
XM2_7 m2 pg vdd vdd farl_bgcore_punit
XM2_8 m2 pg vdd vdd farl_bgcore_punit
XM2_9 m2 pg vdd vdd farl_bgcore_punit
XM2_10 m2 pg vdd vdd farl_bgcore_punit
XM2_11 m2 pg vdd vdd farl_bgcore_punit
XM2_12 m2 pg vdd vdd farl_bgcore_punit
XM2_13 m2 pg vdd vdd farl_bgcore_punit
XM2_14 m2 pg vdd vdd farl_bgcore_punit
XM2_15 m2 pg vdd vdd farl_bgcore_punit
XM2_16 m2 pg vdd vdd farl_bgcore_punit
XMC2 vb pcas m2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Q1 and the eight Q2, collectors and bases on the substrate
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40

* R0, 10 units: VT ln 8 / R0 is the PTAT half of the leg current
XR0_1 vb r0_1 vss farl_bgcore_r5
XR0_2 r0_1 vq vss farl_bgcore_r5

* R1a and R1b, 92 units each: n1/n0 = 9.2 gave the flattest span in a tt sweep with an ideal loop
XR1A_1 va r1a_1 vss farl_bgcore_r23
XR1A_2 r1a_1 r1a_2 vss farl_bgcore_r23
XR1A_3 r1a_2 r1a_3 vss farl_bgcore_r23
XR1A_4 r1a_3 vss vss farl_bgcore_r23
XR1B_1 vb r1b_1 vss farl_bgcore_r23
XR1B_2 r1b_1 r1b_2 vss farl_bgcore_r23
XR1B_3 r1b_2 r1b_3 vss farl_bgcore_r23
XR1B_4 r1b_3 vss vss farl_bgcore_r23
.ends farl_bgcore

.subckt farl_bgcore_punit d g s b
XM d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_bgcore_punit

* res_high_po unit strings, w=1.41 l=4.15, about 1.23 kOhm a unit
.subckt farl_bgcore_r5 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR5 n4 b vss sky130_fd_pr__res_high_po w=1.41 l=4.15
.ends farl_bgcore_r5

.subckt farl_bgcore_r23 a b vss
X1 a n1 vss farl_bgcore_r5
X2 n1 n2 vss farl_bgcore_r5
X3 n2 n3 vss farl_bgcore_r5
X4 n3 n4 vss farl_bgcore_r5
XR1 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR2 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR3 n6 b vss sky130_fd_pr__res_high_po w=1.41 l=4.15
.ends farl_bgcore_r23
