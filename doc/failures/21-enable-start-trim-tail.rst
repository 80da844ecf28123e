Enable start held back by the trim DACs
=======================================

**Seen.** ``signoff sim signoff/farl.toml enable --corner tt --samples 0``
(commit 1f043d0, build/runs/enable_tt) gave en_start_us 65.3 against 50, and
ss_cold 70.6 (build/runs/enable_ss_cold). ff_hot gave 12.5. The kick is
released within 6 us of en at every corner, but every tap then stays 1 to 3 %
of span low and comes up in steps. At tt w_0 is 888 mV 15 us after en and 901
mV from 130 us on.

**Cause.** The M-2M ladders of both trim DACs hang from pg. While en is low
their inner nodes float to levels set by leakage (0.58 to 1.32 V at tt, 0.63 to
1.15 V at ss_cold). When the kick takes pg from vdd to about 1 V, the gates of
the l=20 units couple those nodes down, and the deepest go below ground (a0 of
the V0 DAC reaches -0.25 V at tt and -0.29 V at ss_cold). The ladder's own
current, a few nA in the last legs, then charges them one after the other from
a3 to a0, and while it does, their gate charge flows into pg. With ammeters in
series with the two DACs' pg ports (scratch dacpg_tt), the DACs push 94 nA into
pg 10 us after en, 33 nA at 30 us and almost nothing from 120 us on. The error
amplifier holds that off only with va up to 2.4 mV above vb, so the core
current, v0ref and the ladder's source and sink all run low until the last node
has recovered. At ff_hot the same nodes rest at 1.85 to 1.95 V with en low and
recover at once. A power-up does not show it: every tap was within 1 % 18 us
after the supply reached 1.62 V at tt and -20 C (scratch poweruptaps_tt).
Without the two DACs the enable bench gives 14.6, 14.4 and 14.6 us (scratch
notrim_tt, notrim_ss_cold, notrim_ff_hot).

**Fix.** Not in the enable switches, whose part of the start takes under 15 us
at every corner, but in the trim DACs. They were rebuilt as NMOS units on a
gate node of their own, fed from pg by one small pfet, so no ladder hangs on
pg and nothing has to recharge through a few nA (failure note 19). The enable
bench then gave 15.8 us at tt, 18.7 us at ss_cold and 14.6 us at ff_hot
(commit bf435b2).
