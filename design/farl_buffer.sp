* farl_buffer: V0 buffer, two-stage Miller amplifier wired as a follower one level up
.subckt farl_buffer vdd vss inp out fb pg

* bias, three core units from pg (0.68 uA each, the core's pfet_01v8_lvt w=8 l=20), 2 uA
XMB1 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS diode, 2 units of 1 uA at gm/ID 17.6, table nfet_01v8 tt L=4 VDS=0.6
XMD1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 2 units, with 0.26 V across it at ss -20 C against a vdsat of 0.08 V
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, gm/ID 22.2 at 0.05 uA/um, table nfet_01v8 tt L=4 VDS=0.6
* gm1 of 22 uS over Cc sets the GBW near 2 MHz, and weak inversion keeps VGS low for the tail
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 mirror fb tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, gm/ID 6.8 at 0.25 uA/um, table pfet_01v8_lvt tt L=8 VDS=0.6
* The load's threshold mismatch reaches the input times its gm over the pair's, so it runs long
* and strongly inverted. At w=2 l=1 it gave the buffer 5.6 mV of offset sigma, now about 1 mV.
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 3 units for 16 uA, gm/ID 6.6 at 2.7 uA/um and gm2 near 105 uS, table pfet_01v8_lvt tt L=1 VDS=0.6
* At that density an l=1 unit has the load's VSG within 10 mV at every corner, so first sits where
* mirror does and the systematic offset stays near zero. The short L keeps the Miller node light.
XM6A out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6C out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sink, 16 NMOS units, also the limit on the current the buffer can sink
XM7A out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7C out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7D out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7E out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7F out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7G out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7H out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7I out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7J out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7K out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7L out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7M out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7N out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7O out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7P out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, Cc 1.58 pF
* Rz is 32 units (39.6 kOhm), about four times 1/gm2, which puts the zero in the left half plane
* near 3 MHz, just above the 1.7 MHz crossover. It lifts the margin from 55 to 68 degrees at ff_hot.
XRZ1 first zero1 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ2 zero1 zero2 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ3 zero2 zero3 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ4 zero3 zero4 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ5 zero4 zero5 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ6 zero5 zero6 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ7 zero6 zero7 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ8 zero7 zero8 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ9 zero8 zero9 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ10 zero9 zero10 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ11 zero10 zero11 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ12 zero11 zero12 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ13 zero12 zero13 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ14 zero13 zero14 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ15 zero14 zero15 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ16 zero15 zero16 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ17 zero16 zero17 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ18 zero17 zero18 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ19 zero18 zero19 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ20 zero19 zero20 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ21 zero20 zero21 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ22 zero21 zero22 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ23 zero22 zero23 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ24 zero23 zero24 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ25 zero24 zero25 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ26 zero25 zero26 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ27 zero26 zero27 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ28 zero27 zero28 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ29 zero28 zero29 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ30 zero29 zero30 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ31 zero30 zero31 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ32 zero31 comp vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wire loads, drop once drawn
CW1 nbias vss 5f
CW2 tail vss 5f
CW3 first vss 5f
CW4 mirror vss 5f
CW5 comp vss 5f
CW6 out vss 10f
.ends farl_buffer
