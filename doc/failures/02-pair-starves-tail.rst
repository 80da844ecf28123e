Error amplifier tail starved at ss_cold
=======================================

**Seen.** At ss_cold the operating point (``signoff sim`` of a dev op deck, design
of commit c6081ea) came out with pg at 0.20 V, vb at 1.43 V, va at 0.88 V and
400 uA of supply current. The power-up transient landed in the same state.

**Cause.** The pfet_01v8_lvt pair was 4 x w=12.5 l=20 a side. At -20 C and the
slow corner it needs a VSG of 0.82 V at 2.7 nA/um (table pfet_01v8_lvt ss L=20),
so with va near 0.79 V the tail had 10 mV across it at vdd = 1.62 V. A starved
tail lets the pg-derived fold sinks win, the output falls, pg falls, the core
current rises, vb climbs further out of the input range, and the state holds.

**Fix.** The pair is 10 x w=50 l=2 a side (1000 um2, offset unchanged). It runs
in deep weak inversion at 2.7 nA/um with a VSG of 0.51 V at ss -20 C, which
leaves the tail 0.26 V.
