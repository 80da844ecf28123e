* Multiplier input gates, one load a tap, at least 1 pF over the tap's own range at every corner
* (python3 -m farl.tapload). The gates are capacitors and carry no current, so they have no gm/ID point.
* Their capacitance falls as the gate nears threshold, so the taps below w_0 need wider gates.

* w_p043, 0.920 to 0.988 V, least 1.013 pF at 0.920 V, ff_hot
.subckt farl_tapload_p043 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=6.7 ad=2.929 as=2.929 pd=20.78 ps=20.78
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=6.7 ad=2.929 as=2.929 pd=20.78 ps=20.78
.ends farl_tapload_p043

* w_p039, 0.915 to 0.983 V, least 1.012 pF at 0.915 V, ff_hot
.subckt farl_tapload_p039 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=6.7 ad=2.929 as=2.929 pd=20.78 ps=20.78
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.1 l=6.7 ad=2.929 as=2.929 pd=20.78 ps=20.78
.ends farl_tapload_p039

* w_p017, 0.889 to 0.955 V, least 1.018 pF at 0.889 V, ff_hot
.subckt farl_tapload_p017 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=6.7 ad=2.958 as=2.958 pd=20.98 ps=20.98
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=6.7 ad=2.958 as=2.958 pd=20.98 ps=20.98
.ends farl_tapload_p017

* w_0, 0.868 to 0.931 V, least 1.014 pF at 0.868 V, ff_hot
.subckt farl_tapload_0 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=6.7 ad=2.958 as=2.958 pd=20.98 ps=20.98
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=6.7 ad=2.958 as=2.958 pd=20.98 ps=20.98
.ends farl_tapload_0

* w_n097, 0.741 to 0.816 V, least 1.009 pF at 0.741 V, ss_cold
.subckt farl_tapload_n097 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=6.7 ad=3.045 as=3.045 pd=21.58 ps=21.58
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=6.7 ad=3.045 as=3.045 pd=21.58 ps=21.58
.ends farl_tapload_n097

* w_n318, 0.448 to 0.551 V, least 1.016 pF at 0.448 V, ss_cold
.subckt farl_tapload_n318 in vss
XM1 vss in vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=6.7 ad=4.872 as=4.872 pd=34.18 ps=34.18
XM2 vss in vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=6.7 ad=4.872 as=4.872 pd=34.18 ps=34.18
.ends farl_tapload_n318
