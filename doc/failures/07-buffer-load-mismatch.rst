V0 spread from the buffer's mirror load
=======================================

**Seen.** In the CI run's dc samples (commit bcd569a) V0 had a sigma of 8.5 to
9.9 mV at every corner, so its 3-sigma range (870 to 930 mV at tt) left the
0.9 V +-3 % that the headroom budget assumes. ``signoff sim signoff/farl.toml dc
--corner tt --samples 30`` at commit cd4b62a split it up: v0ref had a sigma of
6.65 mV and the buffer's own offset (w_0 less v0ref) 5.6 mV.

**Cause.** The mirror load was pfet_01v8_lvt w=2 l=1 at gm/ID 11.7. Its 2 um2 gives
a threshold sigma near 7.7 mV a device, and the load's mismatch reaches the input
times gm3 / gm1, about half. The 16 second-stage copies had to share that unit
to keep the systematic offset near zero, which is why it was kept small.

**Fix.** The load is w=4 l=8 at gm/ID 6.8. The second stage no longer copies it
but uses 3 units of w=2 l=1 at 2.7 uA/um, where an l=1 unit has the load's VSG
within 10 mV at tt, ss -20 C and ff 85 C, so the systematic offset stays under
0.2 mV. The lower gm2 cost phase margin, and the nulling resistor went from 8 to
32 units to win it back (68 degrees at ff_hot). The buffer's offset sigma is now
0.8 to 0.9 mV over the three corners. V0's sigma (6.4 to 6.9 mV) is then nearly
all v0ref, which follows the core current through Rv0 and is not the buffer's
to mend.
