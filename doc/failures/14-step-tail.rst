Slow tail after a supply step
=============================

**Seen.** ``signoff sim signoff/farl.toml step --corner tt`` (commit 5a0b0d8)
gave step_settle_us 5.63 and ss_cold 5.80. After the buffer's fast part every
tap and v0ref sit 1.8 mV (0.45 % of span) low 2 us after the 50 mV rise, and
the error decays with the core loop's time constant (UGF 68 kHz at tt, about
2.3 us).

**Cause.** The input pair of the error amplifier (10 + 10 pfet_01v8_lvt w=50
l=2) has its well on vdd. Its gate-to-well capacitance couples the supply edge
into va and vb, which have different impedances, so the edge lifts vb by 41 mV
and puts up to 17 mV between va and vb for about 100 ns. The amplifier answers
by driving pg 0.38 mV above the supply's step, the pg-driven mirrors lose
0.2 to 0.3 % of their current, and the loop takes several microseconds to pull
pg back. va and vb show it (va - vb holds +0.3 mV and decays with the tail),
and v0ref shows it because Pv0 hangs from pg like the ladder's mirrors.

**Fix.** Tie the pair's well to its own source node (the amplifier's tail)
instead of vdd. On a scratch copy of the extracted core this brings
step_settle_us to 2.29 (up) and 2.38 (down) at tt, with 0.51 mV left at 2 us,
and raises psrr_100k from 32.7 to 46.3 dB. It falls short of 0.1 % of span in
2 us by about 0.3 us. It also needs a layout change (the pair's row in its own
well, its taps and dummies on tail) and it stops ngspice's DC operating point
from converging at ss_cold, which signoff voids, so it is not applied yet.
MIM caps from pg, pcas, psg or x1 to vdd, and between va and vb, did not help
(settling 5.60 to 5.69 us alone, 2.29 to 2.47 us with the well change).
