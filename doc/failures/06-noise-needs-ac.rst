Noise analysis that would not converge
======================================

**Seen.** The first noise bench at tt aborted with "Too many iterations without
convergence" and no noise plot, although the ``op`` before it had converged.

**Cause.** The input source named in ``noise`` (Vsrc) had no ac value. ngspice
warns about that and, in this circuit, then failed the operating point that
``noise`` computes for itself.

**Fix.** Vsrc in benches/noise.sp carries ``ac 1``. The output noise does not
depend on it.
