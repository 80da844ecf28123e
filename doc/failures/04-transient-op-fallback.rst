Operating points from ngspice's transient fallback
==================================================

**Seen.** With the first replica start-up (before commit 1d4b842), sample 30 of
the ss_cold dc run gave V0 = 966 mV, va - vb = 2.6 mV and a w_p043 error of
1.54 % of span, while the ladder currents were equal. Every run's log showed
"Transient op started": Newton, gmin stepping and source stepping had all
failed, and ngspice had quietly taken a short transient as the operating point.

**Cause.** The start-up comparator ran on a tail of a few nA from an always-on
pfet. At -20 C its nodes are so weakly held that the DC solver could not settle
them, and a transient of a few microseconds does not settle the core's pg node
(about 70 pF behind the amplifier's output resistance) either.

**Fix.** The comparator's tail and its inverter's load now each add a core unit
from pg, so every start-up node carries a defined current in the running state.
The operating point converges in DC at every corner and sample. The measurement
now voids any run whose log shows the transient fallback (farl.measure,
``converged_in_dc``), so an unsettled operating point can't pass a row again.
