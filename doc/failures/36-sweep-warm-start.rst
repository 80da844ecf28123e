Sweeps that start every point cold, and CI over its time
========================================================

**Seen.** The CI run of commit 022066d took 2906 s against 20 minutes, and
its farl spec took 2391 s. A whole ``signoff run signoff/farl.toml`` of commit
b5735bd on 8 cores gave, by run folder (summed wall time of the runs, with the
cores shared): trim_steps 46.7 min over 30 runs, function 44.2 over 93, drift
41.2 over 33, trim 31.6 over 90, dc 27.0 over 90, enable 17.7 over 3. Every
point of a trim_steps or drift sweep printed "Starting dynamic gmin stepping":
64 of 64 codes, 23 of 23 temperatures.

**Cause.** ngspice's dc sweep first tries Newton from the last point's
solution (ITL2 iterations) and, when that fails, runs a whole operating point
from cold: a direct Newton try of ITL1 iterations, then gmin stepping, about
450 Newton iterations in all. In the temperature sweep the warm start fails at
every point, even in 0.01 C steps. A single nfet, resistor or pnp of the kit,
and the start-up's pfet into four pnp, keep it. The same drift deck run by
hand without the ``.spiceinit`` that signoff writes (so without
``ngbehavior=hsa``) needed gmin stepping only twice in seven points (1220
iterations against 3883), but that is no finding: without the mode the kit's
``.option scale`` is not applied (its "Scale is set to 1e-06" notes are
missing), so the devices are another circuit, and its span wanders by 25 uV
from point to point. The mode cannot be dropped anyway (the kit needs it at
ss_cold, where BSIM4 stops on a negative Pclm otherwise), and setting
``ngbehavior`` in the deck's control section changed nothing.
In the code sweep the warm start fails at every code step,
where the bit ties flip the DAC's decoder and switches at once (runs with
ramped bits were made without the mode, so they are left out here). In the
drift deck an ``rshunt`` of 1e13 ohm or ``bypass=0`` changed nothing.

**Fix, first attempt (commit 35b8093).** KLU in the decks that cost most
(function, dc, drift, enable, startup, step, kick, trim_load, trim_steps): the
same iterations and figures, 14.5 s against 25.7 s of analysis for the
function transient at tt. It is not set for every simulation: with
``[spice] options = "klu"`` the model bench's deck stopped at tt and ff_hot
on "Warning: singular matrix: check node ...xstart.xqr2...#emitter" (the
start-up replica's pnp, in the deck's first temperature sweep, at 1.62 V, by
the count of operating points before it), which its runner rightly voids. In
trim_steps and drift, ``option noopiter itl2=10``: no cold direct try before
gmin stepping and ten warm tries instead of fifty; the trim_steps taps agree
to 1e-9 V and the tt sweep took 50 s against 80 s. CI: 24 min 12 s.

**Fix, second attempt (commit 396f4a6).** The function transient prints
every 1 us instead of 0.2 us, which had capped ngspice's own step (282 points
against 1059, the settled taps within 1 uV at tt, 2.7 times faster). The
enable transients print every 100 ns instead of 20 ns (en_start 15.87 against
15.81 us at tt, a third of the time). The dc deck takes its four ladder
injections in two ac analyses, one at 0 and one at 90 degrees, since each
analysis costs a cold operating point (the string resistances agree to 0.3
ohm in 154 kohm at ss_cold). pytest runs beside the sign-off runs. CI: 28 min
37 s, on the same machine running slower: its four faults took 268 s against
187 s with the same work, and one fixed trim_steps deck took 61 s on an idle machine
after it against 50 s before it.

**Still open.** The CI time stays in ``signoff/pending`` (ci_time). KLU in the
trim bench's decks saved nothing (one trimmed deck took 12.4 s with and
without it). What is left is the warm start itself, whose cause was not
found, and the per-run cost of about 420 runs, each parsing the kit and the
extracted core.
