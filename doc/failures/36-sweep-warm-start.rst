Sweeps that start every point cold
==================================

**Seen.** The CI run of commit 022066d took 2906 s against 20 minutes, and
its farl spec took 2391 s. A whole ``signoff run signoff/farl.toml`` of commit
b5735bd on 8 cores gave, by run folder (summed wall time of the runs, with the
cores shared): trim_steps 46.7 min over 30 runs, function 44.2 over 93, drift
41.2 over 33, trim 31.6 over 90, dc 27.0 over 90, enable 17.7 over 3. Every
point of a trim_steps or drift sweep printed "Starting dynamic gmin stepping":
64 of 64 codes, 23 of 23 temperatures.

**Cause.** ngspice's dc sweep first tries Newton from the last point's
solution (ITL2 iterations) and, when that fails, runs a whole operating point
from cold: a direct Newton try of ITL1 iterations, then gmin stepping. Here
the warm start fails at every temperature point, even in 0.01 C steps (a
single nfet, resistor or pnp from the kit keeps it, so it is this circuit's),
and at every code step, where the bit ties flip the DAC's decoder and switches
at once. Each point then cost about 450 Newton iterations. The extracted
core's matrix was solved with Sparse 1.3, the default.

**Fix.** KLU in the decks that cost most (function, dc, drift, enable,
startup, step, kick, trim_load, trim_steps): the same iterations and figures,
14.5 s against 25.7 s of analysis for the function transient at tt, and the tt
figures of function, drift, enable, step, kick and trim_steps equal to those
of the run before. It is not set for every simulation: with ``[spice] options
= "klu"`` the model bench's deck stopped at tt and ff_hot on "Warning:
singular matrix: check node ...xstart.xqr2...#emitter" (the start-up
replica's pnp, in the deck's first temperature sweep, at 1.62 V, by the count of operating points before it), which the runner
rightly voids. In trim_steps and drift, ``option noopiter itl2=10``: no cold
direct try before gmin stepping, and ten warm tries instead of fifty; the
trim_steps taps agree to 1e-9 V and the tt sweep takes 50 s against 80 s. The
warm start itself is not repaired: which node defeats it was not found.
