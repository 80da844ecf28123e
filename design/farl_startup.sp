* farl_startup: pulls pg low until va passes its release threshold
.subckt farl_startup vdd vss pg va

* always-on pull-up, about 0.2 uA; the only current left once released
XMS1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* va sense: the pull-up loses once va is near a running VBE
* an nfet threshold falls with temperature roughly as VBE does, so the release point tracks it
XMS2 sx va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* kick
XMS3 pg sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, drop once drawn
Cw_sx sx vss 5f
.ends farl_startup
