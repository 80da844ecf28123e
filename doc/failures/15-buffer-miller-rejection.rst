Span rejection lost above the buffer's crossover
================================================

**Seen.** The new psrr bench, swept to 100 MHz (``signoff sim
signoff/farl.toml psrr --corner tt,ss_cold,ff_hot``, commit 5a0b0d8), gave a
least span rejection from 100 kHz to 10 MHz of 3.5, 4.0 and 2.7 dB, near 2.5
MHz. The step bench on the same commit moved the span by 24 to 27 mV for a
50 mV supply step.

**Cause.** The V0 buffer had Miller compensation, Cc and Rz from the gate of
its PMOS output device (``first``) to w_0. Above the 1.7 MHz crossover they
tie ``first`` to w_0, so ``first`` stops following vdd and the supply ripple
appears as the output device's VSG. Ripple on M6's sources alone gave -3.4 dB
at 2.8 MHz, and ripple on everything but M6 gave -29.8 dB.

**Fix.** Cascode compensation: the first stage is telescopic and Cc returns
from w_0 to the cascode's source, a low-impedance node, so ``first`` keeps its
own capacitance to vdd at high frequency. The cascode's bias node needed a
1 pF MIM to keep w_0's ripple off ``first``, and a 0.5 pF MIM from ``first`` to
vdd damps the inner loop. The least rejection is now 24.8 to 27.6 dB and the
step moves the span by 1.6 to 2.3 mV (psrr and step benches at tt, ss_cold and
ff_hot in the clean-clone CI run of efcae0e). The attempts are in the V0 buffer compensation record.
