A settling phase judged against the run's last point
====================================================

**Seen.** The trim_load post was the first to judge two phases of one run
whose final values differ (both codes 100000 to 011111, then back). Its test
of two phases with different final levels
(``tests/test_trim_code_sweep.py``,
``test_phase_settling_first_phase_ignores_the_runs_end``) fails on
``farl.measure.phase_settling`` with its older mask (checked on a copy with
that one line restored).

**Cause.** Each phase took the points from its edge to the next edge, and
also every point at the run's end (``(t < end) | (t >= t[-1])``). The last
clause was meant for the last phase, which ends with the run, so that its
final point is not lost to the strict ``t < end``. Every other phase also got
that point, and it belongs to the next phase: a first phase's settled value
and band could come from the other code's level. The step and kick benches
judge two phases in one run too (up, then down), but their two final levels
are the same circuit at the same supply, so their figures were not moved
far; this was not measured against the older code.

**Fix.** Only the phase that ends with the run keeps the run's last point
(commit 5c33b4f), and the test above stays in the suite.
