Ladder sink in triode behind its cascode
========================================

**Seen.** A 300-sample run at ss_cold (``signoff sim signoff/farl.toml dc
--corner ss_cold --samples 300``) showed w_p017 and w_p043 high beyond their
rounding, about +0.4 % of Isrc/Isink, while w_n097 showed its rounding only. A
scratch operating point of the schematic that reads the cascodes' drain
currents found Nsnk 0.42 % (tt), 0.45 % (ss_cold) and 0.41 % (ff_hot) under
Ndio, with Psrc within 0.05 % of Pref.

**Cause.** The cascode bias (one unit into an nfet w=1 l=8 diode) put ncas only
one cascode VGS above 0.11 V, so both bottom devices ran at VDS 0.11 to 0.14 V
against a vdsat of 0.15 to 0.24 V. In triode the bottom device follows its
cascode's source, and the cascodes see drains of 0.75 V (Ndio) and 0.5 V
(Nsnk). The sink's output resistance was 24 MOhm, so 0.25 V of drain
difference took 0.45 % of its current.

**Fix.** The cascode bias diode is now two nfet w=1.5 l=20 in series, which
puts the bottom strings at 0.26 V (ss_cold), 0.30 V (tt) and 0.36 V (ff_hot),
60 mV or more above their vdsat. Nsnk now sits 0.02 % under Ndio, and 0.05 %
with w_n318 pulled 45 mV low at ff_hot. The sink's output resistance is about
500 MOhm at tt. The dc bench prints the ratio itself as ``isrc_isnk_pct``.
