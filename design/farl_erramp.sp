* farl_erramp: PMOS-input folded cascode, lvt pair, output pg_amp
.subckt farl_erramp vdd vss va vb pg_amp pg pcas

* tail, 4 core units from pg, 2.7 uA
* tail VSD is about 0.25 V at ss -20 C 1.62 V with va at 0.79 V, so no cascode here
XMT_1 tail pg vdd vdd farl_erramp_punit
XMT_2 tail pg vdd vdd farl_erramp_punit
XMT_3 tail pg vdd vdd farl_erramp_punit
XMT_4 tail pg vdd vdd farl_erramp_punit

* input pair, 10 x w=50 l=2 a side, 1000 um2, deep weak inversion at 2.7 nA/um
* VSG 0.51 V at ss -20 C (table pfet_01v8_lvt ss L=2 VDS=0.6 at ID/W=3e-9, gm/ID 22), so the tail
* keeps 0.3 V with va at 0.79 V and vdd at 1.62 V; an l=20 pair needs 0.82 V there and starves the tail
* offset 0.34 mV sigma a side from 10.89 mV um; vb on the diode side makes pg_amp rise with vb
XMP1_1 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_2 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_3 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_4 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_5 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_6 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_7 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_8 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_9 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_10 f1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_1 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_2 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_3 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_4 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_5 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_6 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_7 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_8 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_9 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_10 f2 va tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* bias: 2 units into one NMOS diode (1.35 uA), 1 unit into the cascode diode
XMB_1 nb pg vdd vdd farl_erramp_punit
XMB_2 nb pg vdd vdd farl_erramp_punit
XMND nb nb vss vss farl_erramp_nunit
XMB_3 nc pg vdd vdd farl_erramp_punit
* long and narrow so ncas sits a threshold above the fold nodes' 0.2 V
* VGS 0.74 V at 0.68 uA/um, table nfet_01v8 tt L=8 VDS=0.6
XMNCD nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold sinks, 2 NMOS units a side (2.7 uA): half from the pair, half through the cascodes
XMN1_1 f1 nb vss vss farl_erramp_nunit
XMN1_2 f1 nb vss vss farl_erramp_nunit
XMN2_1 f2 nb vss vss farl_erramp_nunit
XMN2_2 f2 nb vss vss farl_erramp_nunit

* NMOS cascodes, gm/ID 19.9 at 0.27 uA/um, table nfet_01v8 tt L=2 VDS=0.6
XMNC1 x1 nc f1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 pg_amp nc f2 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS load, cascoded mirror with its gate on x1
* cascodes at gm/ID 12.9 and 0.34 uA/um, table pfet_01v8_lvt tt L=1 VDS=0.6
XML1_1 l1 x1 vdd vdd farl_erramp_punit
XML1_2 l1 x1 vdd vdd farl_erramp_punit
XML2_1 l2 x1 vdd vdd farl_erramp_punit
XML2_2 l2 x1 vdd vdd farl_erramp_punit
XMPC1 x1 pcas l1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 pg_amp pcas l2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends farl_erramp

.subckt farl_erramp_punit d g s b
XM d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_erramp_punit

* gm/ID 10.9 at 0.19 uA/um, table nfet_01v8 tt L=20 VDS=0.6; vdsat 0.16 V
.subckt farl_erramp_nunit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends farl_erramp_nunit
