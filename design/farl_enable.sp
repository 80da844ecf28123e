* farl_enable: en low holds pg at vdd and pulls w_0 to vss; en_b gates the start-up (DR18)
.subckt farl_enable vdd vss en en_b pg w_0

* en_b
* Static, so l=0.5 for leakage at ff 85 C (a few pA either way). It drives about 0.15 pF, mostly
* MS1 and MS7, down at 50 uA/um (table nfet_01v8 ss L=0.5 VDS=0.2 at VGS 1.2 V) and up at
* 1.4 uA/um (table pfet_01v8 ss L=0.5 VDS=0.2 at VGS 1.2 V), tens of ns either way.
XPI en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pg to vdd with en low
* Once the start-up is gated nothing else pulls on pg, but with en falling this device must beat
* the amplifier's fold sinks (2.7 uA) until pg has cut their bias; it passes 0.52 uA/um already at
* VSG 1.2 V (table pfet_01v8 ss L=1 VDS=0.2) and several uA at the full supply. Off, it leaks about
* 1 pA into pg at ff_hot, and its 1 fF of drain lands on a node that the amplifier drives.
XPG pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* w_0 to vss with en low; the taps follow through the ladder, which then carries no current
* It sinks what still leaks into the ladder, mostly M6 at VSG 0 (tens of nA at ff_hot), at
* 22 uA/um (table nfet_01v8 ff L=1 VDS=0.2 at VGS 1.2 V), so every tap stays under 1 mV. Off, it
* leaks 4 pA out of w_0 at ff_hot, and its drain adds about 1 fF to the 1 pF tap load.
XNW w_0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends farl_enable
