* farl_enable: the enable pin's switches. en high runs the reference; en low holds pg at vdd,
* which turns off every mirror, the amplifier and the buffer's bias, and pulls w_0, and through
* the ladder every tap, to vss. en_b gates the start-up (DR18).
.subckt farl_enable vdd vss en en_b pg w_0

* inverter for en_b, static; l=0.5 for leakage at ff 85 C
XPI en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pg to vdd with en low. It holds pg against nothing once the start-up is gated, so a small long
* device does; off (VSG 0) with en high, its leakage into pg is picoamps, and its 1 fF of drain
* lands on a node that the amplifier drives
XPG pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* w_0 to vss with en low; the taps follow through the ladder, which then carries no current.
* With en high its gate is at vss and its drain junction adds about 1 fF to the 1 pF tap load
XNW w_0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends farl_enable
