Trim ladders slowing the core through pg
========================================

**Seen.** With the trim DACs as pfet M-2M ladders on pg (four l=20 devices a
unit, commit 69db93b), the startup bench's worst time at ss_cold rose from
17.3 us to 43.7 us (10 us ramp, 85 C), the core loop's unity-gain frequency
at tt fell from 66 kHz to 39 kHz (stab_core), and the enable bench missed its
row at tt (65.3 us) and ss_cold (70.6 us) against 50 us (runs pg_load_corners
in the wt-dac worktree and enable_tt, enable_ss_cold in the enable record).

**Cause.** The ladders hung 16,000 um2 of strongly inverted gate on pg, more
than the core's own M1 and M2 (5,100 um2). When en rises and pg falls, the
channels of those devices need their charge, and it can only come through the
ladders' own 92 and 167 nA. Their inner nodes are coupled below ground and
recharge for 50 to 120 us, and their gate charge pushes about 94 nA into pg
meanwhile (failure note 21). The error amplifier holds that off only with an
input error, so the core current runs low until the last node has recovered.

**Fix.** The DACs were rebuilt as binary-weighted NMOS units (w=1 l=8) on a
gate node g of their own, fed from pg by one pfet of w=0.525 (span) or w=1
(V0) into a diode of 20 units. pg now carries 19 um2 (span) and 29 um2 (V0)
of DAC gate, the feed and the pfet of the switch rail, beside the core's
5,100 um2, and g charges from the feed. Equal units
split exactly, so the series-length error of the M-2M ladder (failure note 18)
is gone too. The enable bench now gives 15.8, 18.7 and 14.6 us at tt, ss_cold
and ff_hot, and the startup bench's worst is 23.5 us at ss_cold (scratch runs
en_* and su_ss of the rebuild, commit bf435b2).
