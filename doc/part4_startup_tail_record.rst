Start-up excursion and step tail, runs and figures
==================================================

Every run below is on commit 5a0b0d8 with ``make layout`` run first, so the
core is extracted and the start-up and buffer are schematic unless marked.
Scratch decks were made from the run folder's run.sp and cells.spice with its
spice/.spiceinit, with more nodes saved and otherwise unchanged. They live
under /tmp/startup and are not part of the repository.

Power-up
--------

Made with ``signoff sim signoff/farl.toml startup --corner ss_cold,ff_hot --at
temp=-20,85 --at ramp_us=10,100 -j 2 --out /tmp/startup/s2`` and each deck
rerun with ``save all`` and a 50 ns maximum step. The signoff row printed
t_start_us 16.1, 17.1, 0, 0 (ss_cold) and 11.7, 13.6, 0, 0 (ff_hot) in the
order of the table.

Each tap's highest value is over the whole run. Its lowest is taken after it
first comes within 1 % of span of its final value, so it is the dip below a
tap that had already arrived. Settling is the time from the source reaching
1.62 V (ss_cold, and 8.2 us or 81.9 us into the ff_hot ramps) after which
every tap stays within 1 % of span of its final value. Zero means every tap
was settled before that point.

.. list-table::
   :header-rows: 1

   * - corner, temp, ramp
     - w_p043
     - w_p039
     - w_p017
     - w_0
     - w_n097
     - w_n318
     - idd peak
     - settling
   * - ss, -20 C, 10 us
     - 1.346 / 0.367
     - 1.346 / 0.367
     - 1.346 / 0.365
     - 1.347 / 0.360
     - 1.335 / 0.387
     - 1.317 / 0.427
     - 125.5 uA
     - 18.8 us
   * - ss, 85 C, 10 us
     - 1.303 / 0.334
     - 1.303 / 0.334
     - 1.304 / 0.332
     - 1.304 / 0.329
     - 1.300 / 0.364
     - 1.297 / 0.402
     - 71.5 uA
     - 19.8 us
   * - ss, -20 C, 100 us
     - 1.227 / 0.954
     - 1.220 / 0.929
     - 1.187 / 0.921
     - 1.159 / 0.882
     - 0.977 / 0.669
     - 0.892 / 0.147
     - 151.3 uA
     - 0
   * - ss, 85 C, 100 us
     - 0.955 / 0.950
     - 0.950 / 0.946
     - 0.922 / 0.918
     - 0.905 / 0.896
     - 0.850 / 0.268
     - 0.849 / 0.275
     - 57.1 uA
     - 0
   * - ff, -20 C, 10 us
     - 1.625 / 0.400
     - 1.625 / 0.401
     - 1.626 / 0.396
     - 1.628 / 0.383
     - 1.603 / 0.489
     - 1.560 / 0.495
     - 159.9 uA
     - 13.6 us
   * - ff, 85 C, 10 us
     - 1.545 / 0.432
     - 1.544 / 0.432
     - 1.545 / 0.915
     - 1.546 / 0.897
     - 1.535 / 0.778
     - 1.525 / 0.497
     - 93.6 uA
     - 14.1 us
   * - ff, -20 C, 100 us
     - 1.025 / 0.901
     - 1.025 / 0.901
     - 1.025 / 0.902
     - 1.025 / 0.899
     - 1.020 / 0.309
     - 1.012 / 0.316
     - 90.3 uA
     - 0
   * - ff, 85 C, 100 us
     - 0.954 / 0.950
     - 0.949 / 0.945
     - 0.922 / 0.217
     - 0.921 / 0.217
     - 0.920 / 0.220
     - 0.920 / 0.226
     - 74.8 uA
     - 0

Tap voltages are highest / lowest in volts. Before the core starts, the
ladder has no sink and every tap floats up to about 0.15 V under vdd, which
gives the highest values on the 10 us ramps. The lowest values come when the
core starts and the sink takes hold before the loop settles. The settled
supply currents are 59 uA (ss, -20 C) and 74 uA (ff, 85 C).

The most forward-biased junctions in these runs were 84 mV (xamp_tail, f1 and
f2 above vdd, ss -20 C 100 us), 47 mV (the same nodes, ss -20 C 10 us) and
35 mV (sx below vss, ff 85 C 10 us).

The 5 V question was settled on the schematic copy of the ss_cold, -20 C,
100 us run (``--schematic``), where it shows:

.. list-table::
   :header-rows: 1

   * - deck
     - nds
     - nfs
     - nd_1a
     - ncb
   * - extracted core, 0.1 us step
     - 0.82 V
     - 0.90 V
     - 0.51 V
     - 0.39 V
   * - schematic, 0.1 us step
     - 5.19 V
     - 5.29 V
     - 4.09 V
     - 3.52 V
   * - schematic, 5 ns maximum step
     - 5.42 V
     - 5.52 V
     - 4.20 V
     - 3.60 V
   * - schematic, method=gear
     - 5.26 V
     - 5.34 V
     - 4.00 V
     - 3.41 V
   * - schematic, reltol 1e-5
     - 5.48 V
     - 5.58 V
     - 4.24 V
     - 3.64 V
   * - schematic, xpart 0.5 in a model copy
     - 6.45 V
     - 6.51 V
     - 5.47 V
     - 4.68 V
   * - schematic, xpart 1 in a model copy
     - 0.57 V
     - 0.61 V
     - 0.40 V
     - 0.28 V

With xpart 1 the rest of the run barely moves (w_p043 peaks at 1.25 V
against 1.23 V, 0.7 us later).

Supply step
-----------

Baselines from ``signoff sim signoff/farl.toml step psrr noise stab_core
--corner tt,ss_cold -j 2 --out /tmp/startup/b1``:

.. list-table::
   :header-rows: 1

   * - corner
     - step_settle_us
     - psrr_dc_db
     - psrr_100k_db
     - snr_db
     - stab_core pm, ugf
   * - tt
     - 5.63 (up), 4.26 (down)
     - 66.7
     - 32.7
     - 68.17
     - 77.6 deg, 68.5 kHz
   * - ss_cold
     - 5.80 (up), 4.71 (down)
     - 63.3
     - 29.3
     - 67.96
     - 76.4 deg, 84.1 kHz

With pg, pcas, x1, m1, va, vb, nd, psg and the taps saved (tt), the edge
moves vb by +41 mV and va - vb by -17 mV within 10 ns, pg ends up 0.38 mV
above the supply's step at 6 us, and va - vb holds +0.3 mV while the taps
and v0ref sit 1.8 mV low. pcas and x1 lag the supply by 11 mV and 2.4 mV at
the edge and are within 0.5 mV of it by 6 us. psg and nd move by 0.2 to 0.5 mV.

Each scratch change below was added to the extracted core's netlist in a copy
of the step deck at tt. "Settling" is the 0.1 % of span figure of the step
post (both edges), "at 2 us" the largest tap error left 2 us after the edge.

.. list-table::
   :header-rows: 1

   * - change
     - settling, up / down
     - at 2 us, up / down
   * - none
     - 5.63 / 4.26 us
     - 1.82 / 0.88 mV
   * - MIM pg to vdd, w=20 l=20
     - 5.67 / 4.27 us
     - 1.80 / 0.86 mV
   * - MIM pcas to vdd, w=20 l=20
     - 5.64 / 4.31 us
     - 1.78 / 0.85 mV
   * - both of those
     - 5.69 / 4.32 us
     - 1.75 / 0.83 mV
   * - MIM x1 to vdd, w=20 l=20
     - 5.60 / 4.29 us
     - 1.83 / 0.88 mV
   * - MIM va to vb, w=20 l=20
     - 5.65 / 4.24 us
     - 1.87 / 0.86 mV
   * - pair well on tail
     - 2.29 / 2.38 us
     - 0.51 / 0.54 mV
   * - well on tail, MIM pg to vdd w=20 l=20
     - 2.29 / 2.38 us
     - 0.51 / 0.54 mV
   * - well on tail, MIM pg to vdd w=40 l=40
     - 2.30 / 2.39 us
     - 0.51 / 0.54 mV
   * - well on tail, MIM pcas to vdd w=20 l=20
     - 2.39 / 2.46 us
     - 0.55 / 0.59 mV
   * - well on tail, MIM psg to vdd w=20 l=20
     - 2.29 / 2.37 us
     - 0.51 / 0.54 mV

The smaller v0ref filter cap, a faster cascode bias and a different Pv0
cascode were not tried, because v0ref and the ladder taps carry the same tail
and v0ref settles in 1.8 us once the pair's well is moved.

The well change was run through the psrr, noise and stab_core decks at tt and
ss_cold. At tt it gives psrr_dc 66.7 dB, psrr_100k 46.3 dB, snr 68.14 dB and
stab_core 78.3 deg at 65.8 kHz. At ss_cold ngspice's DC operating point fails
in every deck (the baseline already needs gmin and source stepping there), and
itl1, gminsteps, rshunt, gmin, gear and a nodeset on the tail did not rescue
it. A power-up transient of the same netlist at ss_cold, -20 C settles to a
span of 403.34 mV (403.32 mV without the change) with the tail at 1.299 V, so
the circuit is in its running state and the failure is the solver's. With the
step edges moved to 105 and 125 us so that the run starts settled, the ss_cold
step settles in 2.38 us (up) and 2.50 us (down), with 0.56 and 0.62 mV left at
2 us.

The change tried in ``design/farl_erramp.sp`` is the body
terminal of the twenty pair devices, for example::

    * well on tail: a vdd well couples the supply into va and vb and leaves a 5 us tail after a step
    XMP1_1 f1 vb tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
    XMP2_1 f2 va tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

and likewise for XMP1_2 to XMP1_10 and XMP2_2 to XMP2_10. In
``layout/farl_core.py`` the pair's row needs its own nwell with its taps on
tail, kept the well spacing away from the neighbouring rows' wells. Its end
dummies must also go to tail, because p+ diffusion at vdd in a well at about
1.2 V would forward-bias. The pair row is the only row to change.

The well change drawn
---------------------

The well change was then drawn on top of the new bus order (the pair's row in
its own well on tail, its taps and end dummies on tail, a ``well`` argument to
the script's row). It passed ``signoff run signoff/farl_core.toml --only
drc,lvs`` first time. These runs are on the merged tree after the bus order
change, with the old buffer.

.. list-table::
   :header-rows: 1

   * - attempt (tt, step bench)
     - settling, up / down
     - v0ref 2 us after the rise
   * - bus order alone, pair well on vdd (``signoff sim ... step --corner tt``)
     - 3.48 / 0.92 us
     - -0.68 mV
   * - 1: pair well on tail, schematic core (``--schematic``)
     - 0.88 / 0.86 us
     - +0.17 mV
   * - 1: pair well on tail, extracted core
     - 5.11 / 5.03 us
     - +1.37 mV
   * - 2: and vdd leading the supply-following buses and tracks
     - 4.11 / 4.01 us
     - not taken
   * - 3: and 200, 400 or 800 fF from vdd into vb (scratch netlist)
     - 2.91, 1.52, 3.80 us (up)
     - not taken

On the extracted core the tail changes sign once the well moves. Removing the
extracted capacitors in groups from a scratch copy of the netlist found the
cause in one of them: pg's 301 fF to vss (1.02 us without it, 0.88 us without
any extracted capacitor). pg carries about 50 pF of gate capacitance to vdd,
so when vdd steps by 50 mV, pg lags by 50 mV x 0.3 / 50 = 0.3 mV, every
pg-driven mirror gains about 0.2 % of current, and the core loop (UGF 66 kHz,
2.4 us) takes that back slowly. With the well on vdd the two errors have
opposite signs, which is why the bus order change alone already shortened the
up step to 3.5 us. Most of pg's capacitance to vss is its met2 tracks and
poly heads over the substrate, 197 fF of it still there with vdd beside every
pg track, so it cannot be shielded away. Cancelling it by charge into vb works
at one corner and one value only, and the well change still leaves ngspice
without a DC operating point at ss_cold (a 1 TOhm bleed from tail to vdd in a
scratch deck makes it converge, so the tail node is what the solver loses).

A faster core loop was tried on the schematic at tt, with the amplifier's
tail, fold sinks and load doubled (idd about +6 uA): the error decayed faster,
but the pair's well coupling scales with its gm, so it started twice as large
and the up step settled in 4.30 us against 5.34 us.

Two kit devices were tried for the solver's sake. An off core unit with its
drain on tail (the tail row's end dummy) let the psrr and step decks converge
at ss_cold, but not stab_core. An always-on pfet_01v8 w=0.42 l=20 from vdd
into tail let stab_core converge in a scratch deck, and with it the vb
compensation moved (300 fF gave 3.20 us at tt and 4.44 us at ff_hot, 450 fF
4.21 and 4.91 us) while the step deck at ss_cold lost its operating point
again.

None of these was kept. The drawn core keeps the pair's well on vdd, and
step_settle stays open with its best figure.
