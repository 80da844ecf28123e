Enable, switches and runs
=========================

The enable pin (en, active high) acts directly on the analog part. With en low,
XPG pulls pg to vdd, which turns off every core unit and with them every
mirror, the error amplifier's tail and bias, the buffer's bias and both trim
DACs. XNW pulls w_0 to vss, and the ladder, which then carries no current,
takes every tap with it. XEN holds the buffer's ``first`` at vdd, so the
output device M6 sits at VSG 0 instead of at a level set by leakage. The
start-up is gated as well: MSE opens the kick, MS1 and MS7 turn off, and MSX
holds sx low, so the comparator cannot kick pg even though va and its replica
both sit at vss.

When en rises, en_b falls, XPG lets go of pg and MS1 and MS7 turn on. The
comparator sees va and the replica equal, asks for the kick, and MSE is
already on, so the kick pulls pg down and the core starts as it does at
power-up. The kick is released 3.3 to 5.3 us after en crosses half the supply.

Switches
--------

Every switch is a regular-Vt device of the kit, chosen for leakage at ff_hot.
The comments beside each device give its table point.

.. list-table::
   :header-rows: 1

   * - device
     - block
     - size
     - en low
     - en high
   * - XPI, XNI
     - farl_enable
     - pfet_01v8 w=0.84 l=0.5, nfet_01v8 w=0.42 l=0.5
     - en_b at vdd
     - en_b at vss
   * - XPG
     - farl_enable
     - pfet_01v8 w=0.42 l=1
     - pg to vdd
     - off, about 1 pA into pg at ff_hot
   * - XNW
     - farl_enable
     - nfet_01v8 w=0.42 l=1
     - w_0 to vss, sinking 36 nA at ff_hot
     - off, 4 pA out of w_0 at ff_hot
   * - XEN
     - farl_buffer
     - pfet_01v8 w=0.42 l=1
     - first to vdd
     - off, about 1 pA into first at ff_hot
   * - MSE
     - farl_startup
     - nfet_01v8 w=1 l=1
     - kick open
     - in series with the kick, 24 to 40 mV under 5.7 to 9 uA
   * - MSX
     - farl_startup
     - nfet_01v8 w=0.42 l=1
     - sx to vss
     - off
   * - MS1, MS7
     - farl_startup
     - pfet_01v8 w=0.42 l=20, gates on en_b
     - off
     - on, as before the gating

XEN is the only device added to the first cut. farl_buffer gains the port en
for it, farl ties it to its own en, and stab_buf, stab_core and buffer_block
tie it to vdd. Failure note 20 tells how ``first`` was found floating.

What en low does to each branch
-------------------------------

.. list-table::
   :header-rows: 1

   * - branch
     - with en low
   * - bandgap core, M1 and M2 legs
     - off, pg at vdd
   * - error amplifier
     - tail and bias off; its output is pg, held at vdd by XPG
   * - mirrors (Pref, Pdio, Psrc, Pv0, cascode bias)
     - off; Ndio, Nsnk and Nfeed carry only what leaks into them
   * - ladder and taps
     - no current; every tap within 0.39 mV of vss at ff_hot
   * - buffer
     - bias, tail and sink off; M6 at VSG 0 through XEN
   * - start-up
     - replica, tail and inverter off through pg; MS1 and MS7 off through
       en_b; sx held low by MSX; kick open at MSE
   * - trim DACs
     - ladders off through pg; inner nodes float (see below)

Runs
----

Every run below is on the drawn core, extracted with ``make layout`` first,
and the start-up, buffer, enable switches and trim DACs as schematic. The
signoff runs were made on this branch with ``--samples 0`` and keep their
folders under build/runs, which is not part of the repository. startup at
ss_cold and ff_hot ran on commit d41eade, the others on 1f043d0, and the
circuit is the same in both.

The enable bench (benches/enable.sp) starts from the operating point with en
low and the supply at the corner's value behind 10 ohm, holds en low for 50 us
and takes the supply current as the mean from 30 to 50 us. en then rises in
5 ns behind 1 kOhm, and the run ends 150 us later. en_start is the time from
en crossing half the supply until every tap stays within 1 % of span of its
own final value (the mean over the last 20 us), and the post checks that the
core is in its running state at the end.

.. list-table::
   :header-rows: 1

   * - corner
     - idd_off
     - en_start
     - last tap
     - highest tap, en low
     - final span
     - run folder
   * - tt
     - 0.46 nA
     - 65.3 us
     - w_p043
     - 2.6 uV
     - 402.6 mV
     - build/runs/enable_tt
   * - ss_cold
     - 0.16 nA
     - 70.6 us
     - w_p043
     - 0.3 uV
     - 402.7 mV
     - build/runs/enable_ss_cold
   * - ff_hot
     - 49.6 nA
     - 12.5 us
     - w_0
     - 0.39 mV
     - 401.5 mV
     - build/runs/enable_ff_hot

idd_off is met at every corner by a factor of 20 or more. At ff_hot 36 nA of
it is M6, six pfet_01v8_lvt w=2 l=1 at VSG 0, which XNW then sinks from w_0
(scratch detail_ff_hot). pg sat within 8.2 uV of the supply with en low at
every corner.

These figures are from the trim DACs' first designs, pfet ladders on pg, and
enable_start was missed at tt and ss_cold. The enable switches were not the
cause: the same bench without the two trim DACs gave 14.6, 14.4 and 14.6 us
(scratch notrim_tt, notrim_ss_cold, notrim_ff_hot). While en was low the DACs'
inner ladder nodes floated to levels set by leakage, and the drop of pg at the
kick coupled the deepest of them below ground (a0 of the V0 DAC at -0.25 V at
tt and -0.29 V at ss_cold, scratch detail_tt and detail_ss_cold). They
recharged at a few nA, and their gate charge flowed into pg on the way, 94 nA
10 us after en at tt (scratch dacpg_tt). The error amplifier held that off
only with va up to 2.4 mV above vb, so the core current and every tap ran 1
to 3 % of span low until about 120 us (failure note 21). With the DACs rebuilt
as NMOS units on a gate of their own (failure note 19), the same bench gave
15.8 us at tt, 18.7 us at ss_cold and 14.6 us at ff_hot, with idd_off 0.45 nA,
0.15 nA and 50.5 nA (commit bf435b2). The datasheet gives the figures of the
CI run.

The existing rows on this branch:

.. list-table::
   :header-rows: 1

   * - row
     - figures
     - run folder
   * - startup, ramp 10 us at -20 and 85 C, then 100 us at -20 and 85 C
     - tt 13.6, 15.0, 0, 0 us; ss_cold 16.3, 17.1, 0, 0 us; ff_hot 11.6,
       13.6, 0, 0 us, every one met
     - build/runs/startup_tt, startup_ss_cold, startup_ff_hot
   * - function_tt, function, idd, v0 at tt
     - func_err 0.647 %, idd 72.1 uA, V0 901.0 mV, all met
     - build/runs/function_tt
   * - stab_core, stab_buf at tt
     - 79.8 and 72.5 deg, met
     - build/runs/stab_tt
   * - buffer_pm, buffer_offset at ss_cold (crossings/crossings.toml)
     - 65.3 deg and 159 uV, met
     - build/runs/buffer_block_ss_cold

Scratch runs
------------

Scratch decks were made from the signoff run folders above (run.sp and
cells.spice, with signoff's start-up settings in a .spiceinit) and edited as
listed. They live under /tmp/farl_scratch/final and are not part of the
repository.

.. list-table::
   :header-rows: 1

   * - folder
     - edit
   * - dr18_tt, dr18_ss_cold, dr18_ff_hot
     - start-up as before the gating (MS1 and MS7 gates on vss, kick source
       on vss through an ammeter, no MSE or MSX), en low, 50 us
   * - noxen_tt, noxen_ss_cold, noxen_ff_hot
     - farl_buffer without XEN, en low, 50 us
   * - notrim_tt, notrim_ss_cold, notrim_ff_hot
     - farl without the two trim DACs, whole enable bench
   * - detail_tt, detail_ss_cold, detail_ff_hot
     - ammeter between MS3 and MSE; M6A and XNW currents; the trim DACs'
       inner nodes
   * - dacpg_tt
     - ammeters in series with the pg ports of both trim DACs
   * - enfall_ss_cold, enfall_ff_hot
     - en high from the start, falling at 20 us, 150 us
   * - poweruptaps_tt
     - startup bench at tt, -20 C, 10 us ramp, every tap saved

The switches' off leakage in the table above comes from a deck of its own,
each device alone at its off bias at ff, 85 C and 1.98 V
(/tmp/farl_scratch/leak/leak_ff.sp).

The kick's ammeter shows trapezoidal ringing after the kick is released, a
current that alternates sign from one time step to the next and averages to
zero. It comes from the 0 V source and is not in the product.

en falling, which no row judges, turns everything off. At ss_cold the supply
current falls from 64.6 uA to 0.6 uA within 5 us of en and pg is back at
1.58 V, so XPG overcomes the amplifier. 110 us later the supply current is
still 20 nA at ss_cold and 81 nA at ff_hot, falling towards the values of
the table as the last nodes discharge.

The DR18 case
-------------

Before the gating, the start-up's always-on pfets held sx high with pg at vdd,
because va and the replica both sit at vss there, and the kick pulled on pg
against XPG. The scratch copy with the old start-up and en low shows it:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current
     - kick current
     - pg
     - gated (enable bench)
   * - tt
     - 7.87 uA
     - 7.14 uA
     - 1.463 V
     - 0.46 nA
   * - ss_cold
     - 6.66 uA
     - 5.87 uA
     - 1.052 V
     - 0.16 nA
   * - ff_hot
     - 11.18 uA
     - 7.99 uA
     - 1.696 V
     - 49.6 nA

Every corner would miss idd_off by a factor of 6 to 11, and at ss_cold the
kick drags pg 0.57 V under the supply, where the core units begin to conduct.

What was not run
----------------

The new rows were run at the nominal corners only, without mismatch samples
and without the crossings. en was driven with one edge (5 ns behind 1 kOhm);
slower edges, en toggling during a start, and en rising during the supply
ramp were not run. startup, function and the stability rows were run at the
corners named above and no others.
