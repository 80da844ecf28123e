Source diode out of headroom at ff_hot
======================================

**Seen.** The first build of the source mirror fed from a third copy of Ndio
used core units for Psrc and its diode (six strings of two each). Scratch
operating points of the schematic that read the cascodes' drain currents gave
Isrc/Isink at +0.10 % (w=8 l=2 cascodes) and +0.20 % (w=2.5 l=1) at ff_hot,
against +0.05 % or less at tt and ss_cold. The cascodes' gates were on pcas in
both cases.

**Cause.** A cascoded diode holds its strings and its cascode on one VSG. The
core unit's VSG at ff 85 C is only 0.625 V, while vdd - pcas stays near 0.91
V, so the split left the cascode 0.24 V (vdsat 0.18 V) and the strings 0.38 V.
Both sides then ran close to the edge of saturation. A few mV between the
diode's string VSD and Psrc's moved the ratio by about 0.01 % a mV, and a
longer cascode that took more of the VSG made it worse (the PMOS pair alone
read +0.13 % with w=8 l=4).

**Fix.** Psrc and its diode Pdio are now regular-Vt pfet_01v8 w=8 l=20 units,
nine strings of two each. Their VSG is 0.4 to 0.5 V higher than the core
unit's, so the diode's cascode has 0.75 V or more at every corner while the
strings keep the same VSD as Psrc's. Nine strings rather than six keep psg
above Nfeed's cascode at ss_cold (six put it 0.05 V over nfs and the ratio
0.13 % low). The nominal dc bench now gives isrc_isnk_pct of -0.000 % (tt),
-0.054 % (ss_cold) and +0.024 % (ff_hot) with
``signoff sim signoff/farl.toml dc --corner C --samples 0 -j 2``.
