* Multiplier input gates on one tap, 1.0 pF at 0.9 V (0.76 pF at 0.5 V)
.subckt farl_tapload in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10 l=6.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10 l=6.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends farl_tapload
