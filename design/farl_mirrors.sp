* farl_mirrors: ladder source and sink, V0 reference leg, cascode bias
.subckt farl_mirrors vdd vss pg pcas ltop lbot v0ref nd

* Psrc, nine strings of two source units mirrored from Pdio, cascoded into the ladder top
XPS_1A ps psg ps_1a vdd farl_mirrors_srcunit
XPS_1B ps_1a psg vdd vdd farl_mirrors_srcunit
XPS_2A ps psg ps_2a vdd farl_mirrors_srcunit
XPS_2B ps_2a psg vdd vdd farl_mirrors_srcunit
XPS_3A ps psg ps_3a vdd farl_mirrors_srcunit
XPS_3B ps_3a psg vdd vdd farl_mirrors_srcunit
XPS_4A ps psg ps_4a vdd farl_mirrors_srcunit
XPS_4B ps_4a psg vdd vdd farl_mirrors_srcunit
XPS_5A ps psg ps_5a vdd farl_mirrors_srcunit
XPS_5B ps_5a psg vdd vdd farl_mirrors_srcunit
XPS_6A ps psg ps_6a vdd farl_mirrors_srcunit
XPS_6B ps_6a psg vdd vdd farl_mirrors_srcunit
XPS_7A ps psg ps_7a vdd farl_mirrors_srcunit
XPS_7B ps_7a psg vdd vdd farl_mirrors_srcunit
XPS_8A ps psg ps_8a vdd farl_mirrors_srcunit
XPS_8B ps_8a psg vdd vdd farl_mirrors_srcunit
XPS_9A ps psg ps_9a vdd farl_mirrors_srcunit
XPS_9B ps_9a psg vdd vdd farl_mirrors_srcunit
XPSC ltop pcas ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pref, 3 core units (3/16 of a leg) into Ndio
* The core units sit only 0.1 V above vdsat, so Pref must see the VSD of M1 or the span moves
* (0.42 % high with the old w=4 l=1). w=8 l=2 puts pr within 7 mV of m1 at every corner, with 16 um2
* against the cascode's own mismatch; 0.25 uA/um, gm/ID 11.4, table pfet_01v8_lvt tt L=2 VDS=0.6
XPR_1 pr pg vdd vdd farl_mirrors_punit
XPR_2 pr pg vdd vdd farl_mirrors_punit
XPR_3 pr pg vdd vdd farl_mirrors_punit
XPRC nd pcas pr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ndio and Nsnk, 9 units each as three strings of three (w=15 l=60 in all), cascoded alike
* 0.40 uA/um at the L=20 equivalent, gm/ID 7.6 and vdsat 0.23 V (table nfet_01v8 tt L=20 VDS=0.6),
* 0.18 % of Isrc/Isink sigma at ss -20 C. A string is not quite one long device in the model, so
* strings are only ever mirrored into strings.
XND_1A nds nd nd_1a vss farl_mirrors_nunit
XND_1B nd_1a nd nd_1b vss farl_mirrors_nunit
XND_1C nd_1b nd vss vss farl_mirrors_nunit
XND_2A nds nd nd_2a vss farl_mirrors_nunit
XND_2B nd_2a nd nd_2b vss farl_mirrors_nunit
XND_2C nd_2b nd vss vss farl_mirrors_nunit
XND_3A nds nd nd_3a vss farl_mirrors_nunit
XND_3B nd_3a nd nd_3b vss farl_mirrors_nunit
XND_3C nd_3b nd vss vss farl_mirrors_nunit
* cascodes, 2 x w=5 l=2 at 0.2 uA/um, gm/ID 20.8, table nfet_01v8 tt L=2 VDS=0.6
XNDC_1 nd ncas nds vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNDC_2 nd ncas nds vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNS_1A nss nd ns_1a vss farl_mirrors_nunit
XNS_1B ns_1a nd ns_1b vss farl_mirrors_nunit
XNS_1C ns_1b nd vss vss farl_mirrors_nunit
XNS_2A nss nd ns_2a vss farl_mirrors_nunit
XNS_2B ns_2a nd ns_2b vss farl_mirrors_nunit
XNS_2C ns_2b nd vss vss farl_mirrors_nunit
XNS_3A nss nd ns_3a vss farl_mirrors_nunit
XNS_3B ns_3a nd ns_3b vss farl_mirrors_nunit
XNS_3C ns_3b nd vss vss farl_mirrors_nunit
XNSC_1 lbot ncas nss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNSC_2 lbot ncas nss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Nfeed, a third copy of Ndio, into the source diode
XNF_1A nfs nd nf_1a vss farl_mirrors_nunit
XNF_1B nf_1a nd nf_1b vss farl_mirrors_nunit
XNF_1C nf_1b nd vss vss farl_mirrors_nunit
XNF_2A nfs nd nf_2a vss farl_mirrors_nunit
XNF_2B nf_2a nd nf_2b vss farl_mirrors_nunit
XNF_2C nf_2b nd vss vss farl_mirrors_nunit
XNF_3A nfs nd nf_3a vss farl_mirrors_nunit
XNF_3B nf_3a nd nf_3b vss farl_mirrors_nunit
XNF_3C nf_3b nd vss vss farl_mirrors_nunit
XNFC_1 psg ncas nfs vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNFC_2 psg ncas nfs vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pdio, the same strings as Psrc, cascoded alike, gates taken below the cascode
* Isrc/Isink is then Psrc/Pdio times Nfeed/Nsnk, so Pref and Ndio drop out of it.
* Regular-Vt units because the diode must hold the strings and the cascode in saturation on one
* VSG: with core units the cascode kept only 0.24 V at ff 85 C and the ratio moved +0.1 to 0.2 %.
* Nine strings rather than six lower the VSG enough to keep psg 85 mV over nfs at ss -20 C, where
* six left Nfeed's cascode in triode and the ratio 0.13 % low.
* 0.056 uA/um at the L=20 equivalent, gm/ID 10.5, table pfet_01v8 tt L=20 VDS=0.6
XPD_1A pds psg pd_1a vdd farl_mirrors_srcunit
XPD_1B pd_1a psg vdd vdd farl_mirrors_srcunit
XPD_2A pds psg pd_2a vdd farl_mirrors_srcunit
XPD_2B pd_2a psg vdd vdd farl_mirrors_srcunit
XPD_3A pds psg pd_3a vdd farl_mirrors_srcunit
XPD_3B pd_3a psg vdd vdd farl_mirrors_srcunit
XPD_4A pds psg pd_4a vdd farl_mirrors_srcunit
XPD_4B pd_4a psg vdd vdd farl_mirrors_srcunit
XPD_5A pds psg pd_5a vdd farl_mirrors_srcunit
XPD_5B pd_5a psg vdd vdd farl_mirrors_srcunit
XPD_6A pds psg pd_6a vdd farl_mirrors_srcunit
XPD_6B pd_6a psg vdd vdd farl_mirrors_srcunit
XPD_7A pds psg pd_7a vdd farl_mirrors_srcunit
XPD_7B pd_7a psg vdd vdd farl_mirrors_srcunit
XPD_8A pds psg pd_8a vdd farl_mirrors_srcunit
XPD_8B pd_8a psg vdd vdd farl_mirrors_srcunit
XPD_9A pds psg pd_9a vdd farl_mirrors_srcunit
XPD_9B pd_9a psg vdd vdd farl_mirrors_srcunit
XPDC psg pcas pds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode bias, one unit into a strongly inverted diode (gm/ID 5 at 0.9 uA/um, table
* nfet_01v8 tt L=20 VDS=0.6), so that nds sits 0.26 to 0.36 V over the corners, at least 60 mV
* above the strings' vdsat, and the cascodes keep 0.1 V with w_n318 at 0.45 V
XPB_1 ncas pg vdd vdd farl_mirrors_punit
XNCB_1 ncas ncas ncb vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNCB_2 ncb ncas vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS cascode bias, one unit mirrored down into an lvt diode, pcas about vdd - 1.1 V
* kept off the cascoded branches, because a pcas made from Ndio never starts: with pcas high
* the cascodes are off and no current reaches Ndio
XPB_2 nbp pg vdd vdd farl_mirrors_punit
XNPD nbp nbp vss vss farl_mirrors_nunit
XNPB pcas nbp vss vss farl_mirrors_nunit
* diode VSG 1.0 V at 0.34 uA/um, table pfet_01v8_lvt tt L=20 VDS=0.6
XPCB pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pv0, 8 units (5.4 uA) into Rv0 (136 units), filtered by 4 pF
XPV_1 pv pg vdd vdd farl_mirrors_punit
XPV_2 pv pg vdd vdd farl_mirrors_punit
XPV_3 pv pg vdd vdd farl_mirrors_punit
XPV_4 pv pg vdd vdd farl_mirrors_punit
XPV_5 pv pg vdd vdd farl_mirrors_punit
XPV_6 pv pg vdd vdd farl_mirrors_punit
XPV_7 pv pg vdd vdd farl_mirrors_punit
XPV_8 pv pg vdd vdd farl_mirrors_punit
* gm/ID 10.8 at 0.68 uA/um, table pfet_01v8_lvt tt L=1 VDS=0.6
XPVC v0ref pcas pv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRV_1 v0ref rv_1 vss farl_mirrors_r17
XRV_2 rv_1 rv_2 vss farl_mirrors_r17
XRV_3 rv_2 rv_3 vss farl_mirrors_r17
XRV_4 rv_3 rv_4 vss farl_mirrors_r17
XRV_5 rv_4 rv_5 vss farl_mirrors_r17
XRV_6 rv_5 rv_6 vss farl_mirrors_r17
XRV_7 rv_6 rv_7 vss farl_mirrors_r17
XRV_8 rv_7 vss vss farl_mirrors_r17
* 40 x 50 um MIM, corner near 240 kHz with Rv0
XCV v0ref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50
.ends farl_mirrors

.subckt farl_mirrors_punit d g s b
XM d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_mirrors_punit

.subckt farl_mirrors_srcunit d g s b
XM d g s b sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends farl_mirrors_srcunit

.subckt farl_mirrors_nunit d g s b
XM d g s b sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends farl_mirrors_nunit

.subckt farl_mirrors_r17 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=4.15
XR17 n16 b vss sky130_fd_pr__res_high_po w=1.41 l=4.15
.ends farl_mirrors_r17
