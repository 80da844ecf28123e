Ladder of single devices splits the MSB off
===========================================

**Seen.** With the bodies on vdd, a scratch deck of the span ladder alone (pg
and the drains held at their tt operating points, 1.051 V and 1.06 V) still
gave the MSB leg 0.96 % more than half of the ladder's current with one w=1.1
l=20 device per element. The step into mid-scale (code 15 to 16) came out 1.30
times the mean step at tt, 1.24 at ss_cold and 1.39 at ff_hot, which alone
would take a 0.283 % span step to 0.37 %.

**Cause.** The ladder divides exactly only if two devices in series act as one
device of twice the length. In strong inversion the kit's BSIM4 model does
not quite do that. The error falls as the elements get longer: with two
devices in series per element the step into mid-scale was 1.16 times the mean
at tt, with three 1.08 and with four 1.02. With five it was 0.97, the other
sign. A single longer device is not possible because the model ends at l=20.

**Fix.** Every element is four l=20 devices in series. The span ladder's steps
now run from 0.96 to 1.02 times their mean at tt (1.06 at ff_hot, into
mid-scale), and the V0 ladder's from 0.93 to 1.03.

The pfet ladders were later replaced by binary-weighted NMOS units on a gate
node of their own, because of their load on pg (failure note 19).
