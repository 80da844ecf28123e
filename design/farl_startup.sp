* farl_startup: kicks pg low until va passes a pnp replica biased from pg
.subckt farl_startup vdd vss pg va en en_b
* gated by en (DR18): with en low, pg at vdd leaves va and the replica at vss, which is the state
* that asks for a kick, so en_b turns off the always-on pfets, holds sx low, and en opens the kick

* replica: one core unit from pg into four pnp, so vrep sits near VBE1 - VT ln 26 (85 mV down)
XPR vrep pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQR1 vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQR2 vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQR3 vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQR4 vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40

* tail: a core unit once running, a long always-on pfet (some nA to 0.3 uA) at zero current
* the unit keeps every node of the comparator at a well-defined current, which the
* operating point needs to converge at ss -20 C
XPT tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 tail en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator, va side twice as wide: with both inputs equal, as at zero current, it asks for a kick
* the release point is then about vrep + 25 mV, 60 mV under a running va and 50 mV over a
* false state held by 3-sigma offset
* weak inversion at 0.05 uA/um, gm/ID 14, table pfet_01v8_lvt tt L=4 VDS=0.6
XMS4A d1 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4B d1 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 d2 vrep tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverter, loaded like the tail; sx high asks for the kick
XPI sx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS7 sx en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS6 sx d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick, a few uA at most: enough to beat the amplifier in the low-current state, where its
* bias is halved, and weak enough that the amplifier wins in any high-current state
XMS3 pg sx ks vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en in series with the kick
* In triode at 29 uA/um (table nfet_01v8 ss L=1 VDS=0.2 at VGS 1.2 V), it drops 24 to 40 mV under
* the kick's 5.7 to 9 uA over the corners, which takes only a few percent off the kick.
XMSE ks en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sx held low with en low, against leakage alone once MS7 and XPI are off; l=1 so that its off
* leakage, a few pA at ff_hot, stays far under MS7's current
XMSX sx en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads, drop once drawn
Cw_sx sx vss 5f
Cw_d2 d2 vss 5f
Cw_vrep vrep vss 5f
.ends farl_startup
