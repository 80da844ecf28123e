Tap load short at the low taps
==============================

**Seen.** The tap load, two nfet_01v8 gates (w=10 l=6.7) on every tap, gave
1.0 pF at 0.9 V but 0.767 pF at w_n318's 0.5 V at tt and 0.604 pF at 0.448 V
at ss_cold (``python3 -m farl.tapload --subckt farl_tapload``). Every bench
loaded the lower taps more lightly than the multipliers will, so the kick
and step settling figures were optimistic.

**Cause.** The load was sized at 0.9 V. A gate with its channel on vss loses
its inversion charge as the gate voltage nears threshold, and w_n318 sits only
about 0.1 V above it at ss_cold.

**Fix.** Each tap has its own load, sized over the tap's own range at every
corner (tap load record). w_n318 now has 2 x w=16.8, the other taps 2 x w=10.1
to 10.5. kick_settle at tt rose from 1104 to 1496 ns.
