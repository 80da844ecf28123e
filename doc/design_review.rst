Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later reading
of both. Every finding that held is below with its fix and the test or run that
covers it. "Open" means the covering test or part does not exist yet and the
item stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - DR1
     - With k = 1/5 and whole units, no (n1, n0) gives both span and drift.
     - breaks span or drift
     - n1/n0 sets the drift and k the span. A tt sweep of the kit's pnp in an
       ideal loop (``python3 -m farl.banba_sweep``) gave n1 = 92, n0 = 10 as the
       flattest (25 ppm/C, 403 mV with k = 3/16). k is 3 core units of Pref over
       16 of a leg, with Nsnk and Ndio equal.
     - rows drift and span at every corner
     - met
   * - DR2
     - An lvt pair of 300 um2 gives 2.2 % of span at 3 sigma.
     - breaks span
     - Pair of 1000 um2 a side (10 x w=50 l=2), 8 pF on va and vb in the
       stability run. The forced-offset test measured dspan/dVos at 3.76, not
       3.2, so a 4.5 mV offset alone takes ss_cold to 419.9 mV. The 30 samples
       hold with room (3 sigma at 414.8 mV).
     - rows span (30 samples, every corner), stab_core
     - met
   * - DR3
     - An uncascoded sink runs 0.7 to 1 % low against its diode at ss_cold.
     - risks tap_err, span
     - Ndio and Nsnk cascoded alike, bottom devices at 0.2 uA/um.
     - rows tap_err and tap_err_n097 at ss_cold
     - met; the run with V0 3 % low and span 5 % high is not done (pending
       ``crossings``)
   * - DR4
     - A "vdd reaches 1.62 V" trigger never fires at ss_cold, and the final span
       is read at the deadline.
     - breaks startup
     - t0 where the source ramp reaches min(vdd, 1.62 V), run to t0 + 170 us,
       final span the mean of the last 20 us, flat within 0.1 %, 380 to 420 mV
       and within 1 % of the operating point of the same corner.
     - row startup (12 cases), ``tests/test_measure.py``
     - met
   * - DR5
     - An operating point in the zero-current state passes psrr and snr.
     - risks psrr_dc, snr
     - Every operating-point deck prints va, the supply current and the span,
       and the measurement voids the run unless they show a running core. An
       operating point from ngspice's transient fallback is void too.
     - ``tests/test_dead_core.py`` (the core held at zero current in a copy,
       every bench)
     - met
   * - DR6
     - sigma(I_src / I_sink) of 0.285 % per side leaves w_p043 at 0.46 % and one
       unlucky seed set fails.
     - risks tap_err
     - Psrc and Pref are 3 core units each (pfet_01v8_lvt w=8 l=20, strong
       inversion), Ndio and Nsnk 2 x nfet_01v8 w=5 l=20. In the CI run's 30
       ss_cold samples w_p043's error has a sigma of 0.072 % of span, which
       bounds sigma(I_src / I_sink) at 0.53 %, above the plan's 0.45 %. The
       tap rows hold with mismatch all the same (w_p043 reaches 0.29 %).
     - rows tap_err, tap_err_p043 and tap_err_p039 at every corner
     - met; the ratio itself is not printed
   * - DR7
     - Headroom was taken from nominal taps.
     - risks span, tap_err
     - Source cascode and pcas sized at ss_cold (M1 VSD 0.4 V, Psrc cascode with
       0.63 V in all).
     - crossings
     - open (pending ``crossings``)
   * - DR8
     - A C-only extraction shows no link resistance between segments.
     - risks tap_err unseen
     - Every link drawn alike, reported by the layout script.
     - layout script test, extracted tap_err
     - open, the core is not drawn (pending ``drawn_core``)
   * - DR9
     - V0's noise reaches the span above 300 kHz through the ladder.
     - risks snr
     - v0ref is filtered by a 4 pF MIM on Rv0 (corner near 240 kHz).
     - row snr at every corner
     - met
   * - DR10
     - Rv0 was left out of the unit count and the area.
     - cosmetic
     - Rv0 is 136 units, counted with the core's.
     - area in the datasheet
     - open (pending ``datasheet``)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - R1
     - Amplifier offset holds the core in its low-current state above a release
       point of 0.60 V, and no power-up includes mismatch.
     - breaks function
     - It held: sample 8 at ss_cold sat at va = 0.649 V. The start-up now
       compares va with a pnp replica and tracks VBE1 (doc/failures).
     - project row function_mismatch (power-up, 30 samples, every corner);
       ``tests/test_offset_startup.py`` (power-up with +-4.5 mV forced on the
       pair, both temperature ends, every corner)
     - fixed; all 12 forced cases start within 13.2 us
   * - R2
     - The start-up bench passes a core that settles in a false state.
     - breaks startup
     - The post voids the run unless the final span is 380 to 420 mV and within
       1 % of the operating point, and va within 5 mV of it.
     - row startup, ``tests/test_measure.py``
     - fixed
   * - R3
     - No figure checks that V0 is 0.9 V.
     - risks every tap's level
     - The function bench prints v0_mv.
     - project row v0, 873 to 927 mV at every corner
     - fixed
   * - R4
     - C-only extraction hides link resistance in R1, R0 and Rv0 too.
     - risks span, drift
     - The layout must draw every unit's link alike and add link resistance to
       the extracted netlist.
     - extracted rows
     - not built yet (pending ``link_resistance``)
   * - R5
     - The 3-sigma of a worst-tap magnitude understates a zero-mean tap error.
     - risks tap_err
     - Each tap's signed error is printed.
     - project rows tap_err_p043, _p039, _p017, _n097 (3-sigma range within
       +-0.5 %, every corner); the locked row stays
     - fixed
