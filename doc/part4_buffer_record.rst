V0 buffer compensation
======================

The V0 buffer (``design/farl_buffer.sp``) now uses cascode compensation. The
first stage is telescopic: NMOS cascodes MC1 and MC2 sit between the input pair
and the pfet_01v8_lvt mirror load, and Cc (1.58 pF) runs from w_0 to xa, the
source of MC1, instead of to the gate of the output device. Above the loop's
crossover, the node ``first`` is then left to its own capacitance, most of which
goes to vdd, so M6's VSG stays clean when the supply moves. In the Miller
version Cc and Rz tied ``first`` to w_0 at those frequencies, and supply ripple
appeared as M6's VSG. The span rejected only 3.5 dB near 2.5 MHz, and a 50 mV
supply step moved it by 25 mV.

Three parts make it work, and each was found by a failed attempt below.

* The cascode gate (vcas) comes from a w=1 l=20 diode on a core unit that stands
  on the tail, so M1 and M2 keep 0.25 to 0.33 V over the corners. That node is
  280 kOhm and follows the input level, which at high frequency means w_0, and
  Cc carried its ripple into ``first``. A 1 pF MIM cap on vcas removes it.
* Cc returns through 1/gm of the cascode, so the loop gain flattens at about
  gm1/gmc above gmc/Cc. At the pair's own current that is 0 dB. Three more
  strongly inverted units on each side (2 uA, their own core unit and diode)
  lift gmc to 2.8 times gm1.
* The inner loop (Cc, cascode, ``first``, M6, w_0) rang near 40 MHz. A 0.5 pF
  MIM cap from ``first`` to vdd damps it and takes the gain margin from about
  5 to 12 dB.

The output stage keeps its 16 uA sink. M6 is six w=2 l=1 units instead of
three, which lowers VSG at ss -20 C from 0.91 to 0.83 V so MC1 keeps 0.3 V. The
nulling resistor is gone. Supply current rises by 5.8 uA at tt (66.1 to
71.8 uA).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - operating point (tt)
   * - M1, M2 (pair)
     - nfet_01v8 w=20 l=4
     - 1.2 uA, gm/ID 22, gm1 26 uS
   * - MC1, MC2 (cascodes)
     - nfet_01v8 w=20 l=1
     - 3.2 uA, gm/ID 22, gmc 74 uS
   * - ME1A to ME2C (cascode current)
     - 6 x nfet_01v8 w=1 l=20 on their own diode
     - 0.68 uA each, gm/ID 5.7
   * - M3, M4 (mirror load)
     - pfet_01v8_lvt w=8 l=4
     - 3.2 uA, gm/ID 7.4
   * - M6A to M6F (second stage)
     - 6 x pfet_01v8_lvt w=2 l=1
     - 16 uA, gm2 134 uS
   * - M7A to M7P (output sink)
     - 16 x nfet_01v8 w=4 l=4
     - 16 uA, unchanged
   * - tail
     - 3 x nfet_01v8 w=4 l=4
     - 3 uA, 0.68 uA of it the vcas diode's
   * - Cc, Cvcas, Cfirst
     - MIM 28 x 28, 22 x 22, 16 x 16 um
     - 1.58, 0.97, 0.51 pF

Attempts
--------

All attempts ran at tt on copies of ``signoff sim`` run folders (the extracted
core of commit 5a0b0d8, start-up and buffer as schematic) with only the buffer
subcircuit replaced. GM is read from the stab_buf loop gain where its phase
passes 180 degrees.

.. list-table::
   :header-rows: 1

   * - attempt
     - psrr_hf (dB at kHz)
     - pm_deg
     - step_span_mv
     - what was wrong
   * - Miller, Cc to ``first`` with Rz (start)
     - 3.5 at 2512
     - 77.4
     - 25.2
     - ``first`` tied to w_0 above the crossover
   * - telescopic cascodes at the pair's current, Cc to xa
     - 17.1 at 10000
     - 58.4
     - 6.6
     - inner loop rang near 20 MHz, gm1/gmc near 1
   * - the same with 0.2 pF from ``first`` to vdd
     - 12.5 at 8913
     - 51.1
     -
     - ringing moved into the band
   * - the same with 0.5 or 1 pF and a 20 or 40 kOhm series resistor
     - 15.0 to 18.1
     - 38.6 to 45.5
     -
     - less margin
   * - 3 or 6 nbias units of cascode current, load w=16 l=8
     - 18.1 at 4217
     - 51.0
     -
     - mirror pole near 3 MHz
   * - the same with load w=4 l=2
     - 22.1 at 5012
     - 69.6
     -
     - vcas followed w_0 (about -20 dB at 5 MHz), GM 4 dB
   * - Cc 20 x 20 instead of 28 x 28, with or without cap on ``first``
     - 20.3 to 22.1
     - 56.7 to 68.9
     -
     - same vcas ripple, crossover 4.2 MHz
   * - 1 pF on vcas
     - 36.1 at 106
     - 87.3
     - 1.5
     - GM 5 dB, inner loop near 40 MHz
   * - 1 pF on vcas and 0.5 pF from ``first`` to vdd
     - 36.0 at 106
     - 76.3
     - 0.8
     - GM 13.5 dB, 6 uA of cascode current

With both caps the worst rejection sits at the band's lower end, where the core
sets it. The cascode current was then swept at 0, 1 and 2 units a side (psrr_hf
29.6, 36.0 and 36.0 dB, GM about 6, 11 and 12.5 dB), and 2 uA was kept. On
nbias units with the w=4 l=2 load, that version had a buffer offset sigma of
3.7 mV over 30 samples at ss_cold, and v0_mismatch 877.5 to 923.7 mV.

The last shape tripled the buffer's offset, because the load now carries the
cascode current as well as the pair's and its gm is 0.9 times gm1 instead of 0.3
times. The offsets below are from 20 fixed-seed samples at ss_cold (w_0 less
v0ref in the dc testbench).

.. list-table::
   :header-rows: 1

   * - load
     - cascode current units
     - offset sigma (mV)
   * - w=4 l=8, old buffer
     - none
     - 0.63
   * - w=4 l=2
     - none
     - 2.14
   * - w=16 l=8
     - 2 on nbias
     - 2.00
   * - w=4 l=2
     - 3 strongly inverted
     - 4.01
   * - w=8 l=4
     - 2 on nbias
     - 3.08
   * - w=8 l=4 (kept)
     - 3 strongly inverted
     - 2.00

A longer load would leave MC2 too little headroom at ss -20 C (VSG near 1.09 V
at w=4 l=8), and a larger one at the same VSG puts the mirror pole back near
the crossover.

Results
-------

Every figure is from ``signoff sim signoff/farl.toml psrr step kick stab_buf
function noise --corner C -j 2`` on commit a99e89d, with the start-up and buffer
as schematic. The start-up bench ran with its own temperatures and ramps, and
v0_mismatch came from ``signoff sim signoff/farl.toml dc --corner C --samples
30 -j 2``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - before (tt, ss_cold, ff_hot)
   * - psrr_hf_db
     - 36.2 at 106 kHz
     - 31.0 at 10 MHz
     - 36.4 at 10 MHz
     - 3.5, 4.0, 2.7
   * - psrr_100k_db
     - 36.2
     - 31.9
     - 41.2
     - 32.7, 29.3, 36.3
   * - psrr_dc_db
     - 66.7
     - 63.2
     - 69.0
     - 66.7, 63.3, 69.0
   * - step_span_mv
     - 0.76
     - 1.28
     - 0.73
     - 25.2, 26.5, 24.4
   * - step_settle_us
     - 5.62
     - 5.81
     - 5.30
     - 5.63, 5.80, 5.35
   * - kick_settle_ns
     - 1154
     - 1234
     - 1056
     - 1106, 1184, 1015
   * - stab_buf pm_deg
     - 72.7
     - 75.8
     - 69.6
     - 77.4, 87.0, 68.2
   * - crossover (kHz)
     - 2245
     - 2070
     - 2414
     - 1695, 1716, 1704
   * - func_err_pct
     - 0.80
     - 0.83
     - 0.50
     -
   * - v0_mv
     - 901.9
     - 902.0
     - 899.7
     -
   * - idd_ua
     - 71.8
     - 64.3
     - 81.2
     - 66.1, 59.1, 74.8
   * - snr_db
     - 68.1
     - 67.9
     - 68.2
     -
   * - startup, 10 us ramp, -20 and 85 C (us)
     -
     - 16.4, 17.4
     - 11.8, 13.9
     -
   * - startup, 100 us ramp (us)
     -
     - 0, 0
     - 0, 0
     -
   * - v0_mismatch, 3 sigma (mV)
     - 880.6 to 920.8
     - 878.4 to 923.0
     - 879.8 to 917.4
     - ss_cold 881.1 to 920.6
   * - buffer offset sigma (mV)
     - 2.48
     - 2.74
     - 2.30
     -

The step's settling time is not the buffer's. After each edge, w_0 less v0ref
is back within the 0.4 mV band in 19 to 28 ns at every corner, and v0ref alone
takes 3.4 to 5.6 us to enter that band. That slow tail comes from the core and
v0ref leg, and w_0 follows it. The kick's settling is still set by w_n318
through the ladder.

What is not met
---------------

step_settle_us stays near 5.6 us against the 2 us aim, for the reason above. The
buffer's offset sigma rose from about 0.6 to 2.3 to 2.7 mV, which takes about
2 mV of room out of v0_mismatch (4 mV left at ss_cold's upper end).
