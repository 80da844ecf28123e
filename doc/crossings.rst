Crossings
=========

CI judges FARL at tt, ss_cold and ff_hot, where process, temperature, supply
and the passives move together. The specification's ranges also allow them to
move apart, so each block's shortest testbench is run once at those crossings,
outside CI, on the schematic and without mismatch. ``make crossings`` runs
``crossings/crossings.toml``, which sits outside ``signoff/`` so that CI's loop
over ``signoff/*.toml`` never picks it up::

    signoff sim crossings/crossings.toml dc startup stab_core stab_buf buffer_block forced -j 2 --out build/crossings

The configuration holds the specification's limits at every crossing (span 380
to 420 mV, tap error at most 0.5 % of span, V0 873 to 927 mV, start-up at most
50 us, phase margin at least 45 degrees). It adds rows of its own for the
buffer alone (phase margin at least 45 degrees, systematic offset within
+-1 mV) and for the forced cases below (tap error at most 0.5 % of span).

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - supply (V)
     - resistors and capacitors
   * - ss_cold (CI's, for reference)
     - ss
     - -20
     - 1.62
     - high
   * - ss_hot_1v62
     - ss
     - 85
     - 1.62
     - typical
   * - ff_cold_1v98
     - ff
     - -20
     - 1.98
     - typical
   * - ff_cold_1v62
     - ff
     - -20
     - 1.62
     - typical
   * - ff_hot_1v62
     - ff
     - 85
     - 1.62
     - typical
   * - ss_lowrc_cold
     - ss
     - -20
     - 1.62
     - low
   * - ss_lowrc_hot
     - ss
     - 85
     - 1.62
     - low
   * - ff_highrc_cold_1v98
     - ff
     - -20
     - 1.98
     - high
   * - ff_highrc_hot_1v98
     - ff
     - 85
     - 1.98
     - high
   * - ff_highrc_cold_1v62
     - ff
     - -20
     - 1.62
     - high
   * - ff_highrc_hot_1v62
     - ff
     - 85
     - 1.62
     - high

The slow corners with low passives are run at 1.62 V only, where a slow corner
has the least headroom. The fast ones with high passives are run at both supply
ends.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - block
     - testbench
     - figures
   * - core, mirrors and ladder
     - ``benches/dc.sp``
     - span, worst tap error, V0
   * - start-up
     - ``benches/startup.sp``, 10 and 100 us ramps
     - time to within 1 % of the final span
   * - core loop
     - ``benches/stab_core.sp``
     - phase margin
   * - buffer loop
     - ``benches/stab_buf.sp``
     - phase margin
   * - buffer alone
     - ``benches/buffer_block.sp``
     - phase margin, systematic offset
   * - mirrors' headroom
     - ``crossings/dc_forced.sp``
     - tap error and the VDS of the source and sink with V0 and the span forced

``benches/buffer_block.sp`` drives the buffer from a v0ref stand-in behind
100 kOhm and loads it with the ladder, ideal 2 uA end currents and the tap
loads. Its pg stand-in used to be a w=5 l=20 diode on 1 uA, which biased the
buffer 2.4 times too high (4.8 uA of bias and 38 uA in the second stage). It
is now one core unit (w=8 l=20) on its 0.68 uA.

Forced headroom cases
---------------------

The headroom budget assumes V0 within 3 % and the span within 5 %. The worst
of those are forced in ``crossings/dc_forced.sp``, a copy of the dc testbench
that instantiates farl's three blocks itself. A bench source between v0ref and
the buffer's input sets V0, and equal extra currents into the top and out of
the bottom of the ladder set the span without moving the tap ratios. A few
operating points, with one secant step on the extra current, bring V0 to
0.9 V x (1 + v0_pct / 100) and the span to 400 mV x (1 + span_pct / 100). The
product netlist is not touched.

- V0 3 % low with the span 5 % high puts w_n318 at 453 mV, the least room for
  the sink (the open case of DR3, which asked for it at ss_cold).
- V0 3 % high with the span 5 % high puts w_p043 at 984 mV, the least room for
  the source (DR7).

The testbench prints the VSD of the source's units and cascode and the VDS of
the sink's units and cascode. The sink's units are strings of three devices,
whose saturation edge the model does not give, so each unit is printed beside
its twin in the reference branch (Pref for the source, Ndio for the sink),
which it must follow. Each cascode is printed with its margin over the model's
vdsat.

Results
-------

Every figure below is from one run on the schematic at commit cd4b62a with
uncommitted changes (this buffer and the mirrors, ladder, dc testbench and
measurement as they stood in the working tree), made with::

    signoff sim crossings/crossings.toml dc startup stab_core stab_buf buffer_block forced -j 2 --out build/work/buffer/crossings_final2

which is ``make crossings`` with its own output folder. Every row was met at
every crossing, and no testbench failed to run.

.. list-table:: Each block at each crossing
   :header-rows: 1

   * - corner
     - span (mV)
     - tap error (% of span)
     - V0 (mV)
     - Isrc / Isink - 1 (%)
     - start-up, 10 us ramp (us)
     - stab_core (deg)
     - stab_buf (deg)
     - buffer alone (deg)
     - buffer offset (uV)
   * - ss_cold
     - 403.3
     - 0.079
     - 901.9
     - 0.001
     - 8.8
     - 78.5
     - 87.3
     - 81.0
     - -34
   * - ss_hot_1v62
     - 402.8
     - 0.079
     - 899.6
     - 0.001
     - 13.2
     - 80.0
     - 74.9
     - 68.9
     - -13
   * - ff_cold_1v98
     - 402.3
     - 0.079
     - 901.0
     - 0.005
     - 9.6
     - 79.3
     - 80.4
     - 71.5
     - 85
   * - ff_cold_1v62
     - 402.5
     - 0.079
     - 900.9
     - -0.001
     - 9.5
     - 79.3
     - 80.2
     - 71.3
     - 67
   * - ff_hot_1v62
     - 402.1
     - 0.080
     - 898.8
     - -0.004
     - 12.8
     - 80.4
     - 73.5
     - 67.9
     - 101
   * - ss_lowrc_cold
     - 403.2
     - 0.080
     - 901.6
     - 0.004
     - 9.1
     - 78.9
     - 76.5
     - 63.7
     - -34
   * - ss_lowrc_hot
     - 402.8
     - 0.080
     - 899.8
     - 0.008
     - 12.2
     - 80.1
     - 69.6
     - 60.7
     - -13
   * - ff_highrc_cold_1v98
     - 402.4
     - 0.079
     - 901.3
     - 0.004
     - 9.6
     - 79.2
     - 85.4
     - 79.8
     - 85
   * - ff_highrc_hot_1v98
     - 402.0
     - 0.079
     - 899.1
     - 0.005
     - 14.0
     - 80.3
     - 78.3
     - 75.8
     - 125
   * - ff_highrc_cold_1v62
     - 402.6
     - 0.079
     - 901.1
     - -0.003
     - 9.5
     - 79.2
     - 85.2
     - 79.6
     - 67
   * - ff_highrc_hot_1v62
     - 402.2
     - 0.080
     - 898.9
     - -0.005
     - 13.7
     - 80.3
     - 78.1
     - 75.6
     - 101

With the 100 us ramp the span was already within 1 % of final when the supply
reached 1.62 V, at every crossing, so that start-up time reads 0.

.. list-table:: Forced cases: V0 3 % low (sink) or high (source), span 5 % high, volts unless marked
   :header-rows: 1

   * - corner
     - sink case tap error (%)
     - sink cascode VDS
     - its margin
     - sink / Ndio unit VDS
     - source case tap error (%)
     - source cascode VSD
     - its margin
     - source / Pref unit VSD
   * - ss_cold
     - 0.080
     - 0.197
     - 0.137
     - 0.256 / 0.258
     - 0.080
     - 0.372
     - 0.255
     - 0.264 / 0.265
   * - ss_hot_1v62
     - 0.079
     - 0.109
     - 0.022
     - 0.344 / 0.348
     - 0.080
     - 0.292
     - 0.136
     - 0.343 / 0.345
   * - ff_cold_1v98
     - 0.080
     - 0.196
     - 0.135
     - 0.257 / 0.259
     - 0.080
     - 0.695
     - 0.562
     - 0.300 / 0.301
   * - ff_cold_1v62
     - 0.080
     - 0.197
     - 0.135
     - 0.256 / 0.258
     - 0.080
     - 0.341
     - 0.206
     - 0.295 / 0.296
   * - ff_hot_1v62
     - 0.080
     - 0.126
     - 0.041
     - 0.327 / 0.330
     - 0.080
     - 0.275
     - 0.106
     - 0.360 / 0.363
   * - ss_lowrc_cold
     - 0.080
     - 0.163
     - 0.097
     - 0.290 / 0.293
     - 0.080
     - 0.339
     - 0.209
     - 0.296 / 0.297
   * - ss_lowrc_hot
     - 0.080
     - 0.087
     - -0.007
     - 0.366 / 0.374
     - 0.080
     - 0.271
     - 0.104
     - 0.365 / 0.367
   * - ff_highrc_cold_1v98
     - 0.080
     - 0.210
     - 0.151
     - 0.243 / 0.245
     - 0.080
     - 0.710
     - 0.583
     - 0.286 / 0.287
   * - ff_highrc_hot_1v98
     - 0.080
     - 0.143
     - 0.061
     - 0.310 / 0.313
     - 0.080
     - 0.646
     - 0.488
     - 0.349 / 0.351
   * - ff_highrc_cold_1v62
     - 0.080
     - 0.211
     - 0.152
     - 0.242 / 0.244
     - 0.080
     - 0.355
     - 0.227
     - 0.281 / 0.282
   * - ff_highrc_hot_1v62
     - 0.080
     - 0.143
     - 0.061
     - 0.310 / 0.312
     - 0.080
     - 0.292
     - 0.131
     - 0.343 / 0.346

What the crossings show
-----------------------

The tap error is 0.079 to 0.080 % of span everywhere, forced cases included.
That is w_n097's rounding to whole units, so the source and sink ratio adds
nothing that shows (Isrc / Isink is within 0.01 % of 1 at every crossing).

DR3's open case, ss_cold with V0 at 873 mV and the span at 420 mV, gives a tap
error of 0.080 %, the same as centred. The sink's cascode keeps 197 mV, 137 mV
over its vdsat. The least room for the sink is not at ss_cold but at slow and
hot with low resistors (ss_lowrc_hot). There the cascode has 87 mV, 7 mV under
the model's vdsat, and the sink's strings sit 8 mV below Ndio's. The tap error
does not move, so no row is missed, but the sink cascode is at its edge there.

DR7's case puts the ladder top at 984 mV. The source cascode has the least
room at hot and low supply: 104 mV over its vdsat at ss_lowrc_hot and 106 mV at
ff_hot_1v62. The source's units stay within 3 mV of their Pref twins, and
the tap error does not move.

The buffer loop's least margin is 69.6 degrees (stab_buf) and 60.7 degrees
alone, both at ss_lowrc_hot, where low resistors shrink Rz and move the
compensation zero up. The buffer's systematic offset stays within -34 to
+125 uV.

What was not run
----------------

Mismatch was not run at the crossings, and neither were the drift, psrr, noise
and function testbenches. The core is not drawn yet, so every figure is from
the schematic with estimated wire loads.

Rerun with the source mirrored from its own diode
-------------------------------------------------

The ladder source was changed after the runs above (Psrc mirrored from a
regular-Vt diode fed by a third copy of Ndio, see the record of the source and
sink sizing). ``make crossings`` was run again on commit 0947d2d, on the
schematic and without mismatch. Every row is met at every crossing. The
buffer's own rows did not move, because the buffer did not change.

.. list-table::
   :header-rows: 1

   * - corner
     - span (mV)
     - tap error (%)
     - V0 (mV)
     - Isrc/Isink - 1 (%)
     - start-up, 10 us ramp (us)
     - stab_core (deg)
     - stab_buf (deg)
   * - ss_cold (CI's)
     - 403.3
     - 0.079
     - 901.9
     - -0.054
     - 7.6
     - 78.0
     - 87.3
   * - ss_hot_1v62
     - 402.7
     - 0.079
     - 899.7
     - -0.019
     - 13.2
     - 79.5
     - 74.9
   * - ff_cold_1v98
     - 402.3
     - 0.079
     - 901.0
     - +0.012
     - 10.0
     - 78.8
     - 80.4
   * - ff_cold_1v62
     - 402.5
     - 0.079
     - 900.9
     - -0.046
     - 9.6
     - 78.8
     - 80.2
   * - ff_hot_1v62
     - 402.1
     - 0.080
     - 898.8
     - -0.011
     - 13.2
     - 79.9
     - 73.5
   * - ss_lowrc_cold
     - 403.2
     - 0.080
     - 901.6
     - -0.200
     - 8.8
     - 78.3
     - 76.5
   * - ss_lowrc_hot
     - 402.8
     - 0.080
     - 899.8
     - -0.040
     - 12.1
     - 79.7
     - 69.6
   * - ff_highrc_cold_1v98
     - 402.4
     - 0.079
     - 901.3
     - +0.013
     - 10.2
     - 78.7
     - 85.4
   * - ff_highrc_hot_1v98
     - 402.0
     - 0.079
     - 899.1
     - +0.027
     - 14.2
     - 79.8
     - 78.3
   * - ff_highrc_cold_1v62
     - 402.6
     - 0.079
     - 901.1
     - -0.039
     - 9.8
     - 78.7
     - 85.2
   * - ff_highrc_hot_1v62
     - 402.2
     - 0.080
     - 898.9
     - -0.008
     - 13.9
     - 79.8
     - 78.1

With the 100 us ramp the span was within 1 % of final when the supply reached
1.62 V at every crossing, so that start-up time reads 0. The forced cases (V0
3 % off and the span 5 % high) give 0.080 % of tap error at the worst crossing.

The ratio reads -0.20 % at ss_lowrc_cold. There the low resistors raise the
core current, the diode node psg falls to 0.31 V, and the Nfeed cascode runs
near triode. That moves w_p043 by about 0.03 % of span, well inside the tap
rows, so nine strings were kept (twelve gave -0.09 % in a scratch operating
point). It is recorded here rather than kept as a row.
