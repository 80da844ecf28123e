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

* mirror load, gm/ID 11.7 at 0.5 uA/um, table pfet_01v8_lvt tt L=1 VDS=0.6
* Short L keeps the 16 copies in the second stage small, because their gates load the Miller node.
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 16 copies of the load unit for 16 uA and gm2 near 180 uS
* The same unit at the same density as M3 and M4 keeps the systematic offset near zero.
XM6A out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6C out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6D out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6E out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6F out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6G out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6H out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6I out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6J out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6K out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6L out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6M out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6O out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6P out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Rz is 8 units (9.9 kOhm), about twice 1/gm2, which moves the zero into the left half plane
* and lifts the phase margin from 58 to 68 degrees at tt.
XRZ1 first zero1 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ2 zero1 zero2 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ3 zero2 zero3 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ4 zero3 zero4 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ5 zero4 zero5 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ6 zero5 zero6 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ7 zero6 zero7 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XRZ8 zero7 comp vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wire loads, drop once drawn
CW1 nbias vss 5f
CW2 tail vss 5f
CW3 first vss 5f
CW4 mirror vss 5f
CW5 comp vss 5f
CW6 out vss 10f
.ends farl_buffer
