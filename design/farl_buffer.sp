* farl_buffer: V0 buffer, two-stage amplifier with cascode compensation, wired as a follower one level up
.subckt farl_buffer vdd vss inp out fb pg en

* bias, three core units from pg (0.68 uA each, the core's pfet_01v8_lvt w=8 l=20), 2 uA
XMB1 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS diode, 2 units of 1 uA at gm/ID 17.6, table nfet_01v8 tt L=4 VDS=0.6
XMD1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias, one more core unit into a diode that stands on the tail
* At 0.68 uA/um the w=1 l=20 diode has a VGS near 0.86 V (table nfet_01v8 tt L=20 VDS=0.6) against
* the cascodes' 0.56 V, so M1 and M2 keep 0.25 to 0.33 V over the corners and follow the input level.
XMB4 vcas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDC vcas vcas tail vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The diode is a 280 kOhm node that follows the tail, and so w_0, at high frequency. Through the
* cascode and Cc that ripple lands on first (span rejection 21 dB at 10 MHz without this cap, 36 dB
* with it, tt). About 1 pF puts the node's pole near 600 kHz.
XCV vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail, 3 units, 2.4 uA of it for the pair once the cascode bias diode has taken its 0.68 uA
* 0.25 V across it at ss -20 C against a vdsat of 0.08 V
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, gm/ID 22.0 at 0.06 uA/um, table nfet_01v8 tt L=4 VDS=0.2
* gm1 of 26 uS over Cc sets the GBW near 2.3 MHz, and weak inversion keeps VGS low for the tail
XM1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 xb fb tail vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode current, its own bias, a fifth core unit into a long diode, mirrored 3 times on each side
* Cc returns to xa through 1/gm of the cascode, which puts a zero at gmc/Cc, where the loop gain
* flattens at about gm1/gmc. At the pair's own current that is near 0 dB. These 2 uA lift gmc to
* 2.8 times gm1, so the flat part sits near -10 dB.
* Their mismatch reaches the input as gm/gm1, so they run strongly inverted, gm/ID 5.7 at 0.68 uA/um,
* table nfet_01v8 tt L=20 VDS=0.6. Two units off nbias (gm/ID 17.6) per side gave the buffer 3.1 mV
* of offset sigma against 2.0 mV (20 samples, ss -20 C).
XMB5 ebias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDE ebias ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME1A xa ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME1B xa ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME1C xa ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2A xb ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2B xb ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2C xb ebias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, 3.2 uA at 0.16 uA/um, gm/ID 22.2 and gmc near 72 uS, table nfet_01v8 tt L=1 VDS=0.2
XMC1 first vcas xa vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 mirror vcas xb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, 3.2 uA at 0.4 uA/um, gm/ID 7.4, table pfet_01v8_lvt tt L=4 VDS=0.6
* It carries the cascode current too, so its mismatch counts 2.7 times more than the old load's.
* w=4 l=2 gave 4.0 mV of offset sigma and w=8 l=4 2.0 mV, for a mirror pole near 9 MHz and 5 degrees
* less margin. Longer would leave MC2 too little headroom at ss -20 C.
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 6 units for 16 uA, gm/ID 8.5 at 1.35 uA/um and gm2 near 135 uS, table pfet_01v8_lvt tt L=1 VDS=0.6
* Six units rather than three bring VSG at ss -20 C from 0.91 to 0.83 V, so first sits at 0.82 V
* and MC1 keeps 0.3 V.
XM6A out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6C out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6D out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6E out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6F out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* cascode compensation, Cc 1.58 pF from out to the cascode source
* Returning Cc to xa rather than to first leaves first free to follow vdd, so M6's VSG stays clean
* above the crossover. The Miller version tied first to w_0 there and rejected only 3.5 dB at 2.5 MHz.
XCC xa out sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* first to vdd, 0.5 pF
* It damps the inner loop (Cc, cascode, first, M6), which rang near 40 MHz and left 5 dB of gain
* margin, now about 12 dB. It also holds first to vdd against the 15 fF it has to ground.
XCF first vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* first to vdd with en low
* With pg at vdd nothing else drives first, which then sits wherever the leakage of M3 and MC1
* puts it (0.23 V under vdd at ss_cold, 16 mV at ff_hot), so M6 is held at VSG 0 instead. Off with
* en high, it leaks about 1 pA into first at ff_hot. On, at least 0.52 uA/um at VSG 1.2 V (table
* pfet_01v8 ss L=1 VDS=0.2), against the nanoamps that MC1 can pull.
XEN first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads, drop once drawn
CW1 nbias vss 5f
CW2 tail vss 5f
CW3 first vss 5f
CW4 mirror vss 5f
CW5 xa vss 5f
CW6 out vss 10f
CW7 xb vss 5f
CW8 vcas vss 5f
CW9 ebias vss 5f
.ends farl_buffer
