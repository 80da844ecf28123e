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

**Fix.** Not yet found. Tying the pair's well to its own tail removes the
coupling, and on the schematic core the step then settles in 0.88 us at tt.
Drawn and extracted, it does not: pg has about 300 fF of wiring capacitance to
vss against 50 pF of gate capacitance to vdd, so a supply step leaves pg
0.3 mV behind and the mirrors 0.2 % high, and the core loop takes that back
just as slowly (5.1 us, the other sign). The well change also leaves ngspice
without a DC operating point at ss_cold. With the well on vdd the two errors
partly cancel, and after the bus order change (only ports labelled, vss
shields) the up step settles in 3.5 us and the down step in 0.9 us at tt. The
attempts are in the start-up and step tail record, and step_settle stays
open in ``signoff/pending``.
