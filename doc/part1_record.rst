Source and sink, span centring, noise and rejection
===================================================

The ladder's top taps rest on Isrc/Isink, the ratio of the PMOS source that
feeds the top of the ladder to the NMOS sink that draws from its bottom. Psrc
and Pref are core units on pg, so the span's scale k = (Pref/Pleg) x
(Nsnk/Ndio) stays a count of identical devices. Every figure below is on the
schematic and names the run that made it. Runs marked "scratch" are ngspice
operating points outside signoff that read device currents of the schematic
(``@m`` probes). They are not kept in the repository.

Mirrors as built
----------------

.. list-table::
   :header-rows: 1

   * - device
     - unit
     - count and arrangement
   * - Psrc, Pref
     - pfet_01v8_lvt w=8 l=20 (core unit)
     - 3 each, in parallel (unchanged)
   * - Psrc, Pref cascodes
     - pfet_01v8_lvt w=8 l=2
     - 1 each (was w=4 l=1)
   * - Ndio, Nsnk
     - nfet_01v8 w=5 l=20
     - 9 each, three parallel strings of three in series (was 2 in parallel)
   * - Ndio, Nsnk cascodes
     - nfet_01v8 w=5 l=2
     - 2 each, in parallel (was 1)
   * - ncas bias diode
     - nfet_01v8 w=1.5 l=20
     - 2 in series, fed by one core unit (was one w=1 l=8)

k is unchanged at 3/16, and nothing in ``farl_bgcore`` or ``farl_core`` changed.
The NMOS unit is the same w=5 l=20 device that the pcas bias already used. A
string of units is not exactly one long device in the BSIM model (a PMOS string
of two core units gave 1.4 % less current than its equivalent at tt, moving 0.9 %
from -20 to 85 C), so strings are only ever mirrored into identical strings.

How the ratio is measured
-------------------------

The dc bench prints ``isrc_isnk_pct``, Isrc/Isink - 1 in %. The currents are
the DC drops across the ladder above and below w_0 divided by each string's own
resistance, so unit mismatch cancels. The resistances come from four 1 Hz AC
runs with zero-DC current probes on the taps. 1 A injected at the end tap alone
reads the string in parallel with the source's or sink's output resistance, so a
second injection at a middle tap (w_p017 above, w_n097 below) gives that share
and ``farl.measure`` removes it. Only tap nets are used, so the figure survives
extraction. On three ss_cold samples it agreed with the devices' own drain
currents within 0.002 %, where the tap-voltage ratio is off by about 0.2 %.

Systematic part
---------------

The old sink sat 0.42 to 0.45 % under its diode at every corner because both
bottom devices ran in triode behind their cascodes (failure note "Ladder sink
in triode behind its cascode"). The new cascode bias puts the strings
60 mV or more above vdsat. Pref's cascode now also matches the VSD of M1, which
brings a flat +0.42 % error of k down to +0.08 %. The scratch operating points give Isrc/Isink -
1 of +0.005 % (tt), +0.000 % (ss_cold) and +0.014 % (ff_hot), and k within
0.08 % of 3/16. With w_n318 pulled 45 mV low, the sink stays within 0.05 % of
its diode at ff_hot.

Ratio under mismatch
--------------------

.. list-table::
   :header-rows: 1

   * - run (ss_cold unless stated)
     - mean
     - sigma
   * - old mirrors, 300 samples, scratch (device currents)
     - +0.43 %
     - 0.69 %
   * - new, 30 samples: ``signoff sim signoff/farl.toml dc --corner ss_cold --samples 30 -j 3 --out build/work/mirrors/dc30``
     - -0.03 %
     - 0.41 %
   * - new, 300 samples: the same with ``--samples 300 --out build/work/mirrors/dc300``
     - +0.04 %
     - 0.49 %
   * - new, tt, 30 samples: ``signoff sim signoff/farl.toml dc --corner tt -j 3 --out build/work/mirrors/check_dc_tt``
     - -0.02 %
     - 0.33 %

The systematic part is gone, but the sigma misses the 0.35 % target. In 100
scratch samples at ss_cold the Nsnk/Ndio pair gives 0.18 % and the Psrc/Pref
pair 0.44 %. The PMOS pair cannot grow while it stays single core units on pg
(pfet_01v8_lvt has 10.89 mV um of threshold mismatch, and the core unit runs
at gm/ID near 8.8 at ss_cold). More units would change k, and strings would
move k with temperature.

One way through was simulated and is not in the netlist, because it changes
the block's architecture and needs review first. A third NMOS string copy of
Ndio feeds a cascoded PMOS diode of 12 core units (six strings of two), and an
identical 12-unit Psrc mirrors it into the ladder top. Pref stays three single
units, so k is unchanged. In 100 scratch samples at ss_cold it gave 0.28 %. It
costs 2 uA, 21 more PMOS units and 9 more NMOS units, and it still carries a
+0.20 % systematic at ff_hot, where the diode's cascode has only 0.25 V.

Span centring
-------------

The span at tt is 403.18 mV (``signoff sim signoff/farl.toml function
--corner tt -j 3 --out build/work/mirrors/check_function_tt``), 0.8 % high.
Removing the two systematic errors moved it by +0.05 % in all. Whole units do
not allow centring within 0.3 % without moving the drift:

.. list-table::
   :header-rows: 1

   * - option
     - span at tt
     - why not
   * - k = Psrc/16 with Psrc = 2 or 4
     - 269 or 538 mV
     - k can only step in sixteenths with Pleg = 16
   * - Pleg = 43, Psrc = Pref = 8 (k = 8/43)
     - 400.1 mV
     - every block biased from pg by core units would carry 16/43 of its current
   * - n1 = 93, n0 = 10
     - about 400.8 mV
     - moves the drift about 12 ppm/C
   * - n1 and n0 scaled together at 9.2 (n0 = 15, 20, 25 and so on)
     - 358 to 448 mV, or 403 mV again
     - no whole Psrc gives k/n0 within 0.3 %
   * - R0 as two strings (n0 = 10.5) and n1 = 97
     - about 383 mV, so k would have to change too
     - n1/n0 becomes 9.24, which moves the drift about 5 ppm/C
   * - PMOS strings for Psrc and Pref (scratch)
     - about 397 mV
     - k then moves 0.9 % over temperature

Noise and supply rejection
--------------------------

The noise bench now writes every device's integrated noise to
``noise_parts.txt``, and the post lists the five largest on stderr. At ss_cold
(``signoff sim signoff/farl.toml noise --corner ss_cold -j 3 --out
build/work/mirrors/noise_after``) they are the three top units of the Nsnk
strings (40.3 uV rms each, mostly thermal) and the error amplifier's two fold
sinks on the output side (33.8 uV rms each). The next are the other fold sinks
(32.7 uV) and the three Pref units (30.1 uV).

.. list-table::
   :header-rows: 1

   * - attempt, ss_cold
     - snr
     - psrr_100k
   * - old mirrors (snr from a scratch noise deck, psrr from the CI run in the README)
     - 64.7 dB
     - 28.3 dB
   * - mirrors as built (``noise_after`` above, and ``signoff sim signoff/farl.toml psrr --corner ss_cold -j 3 --out build/work/mirrors/psrr_before``)
     - 67.4 dB
     - 28.9 dB
   * - plus 5 pF MIM from pg to vdd (scratch)
     - not run
     - 29.4 dB
   * - plus 20 pF MIM from pg to vdd, 100 x 100 um (scratch)
     - 67.8 dB
     - 30.8 dB
   * - v0ref MIM doubled to 8 pF (scratch)
     - not run
     - 28.6 dB

The resized sink is what lifted snr, because its strings run at a lower gm for
the same current. The pg capacitor was not kept: 20 pF takes a quarter of the
core's area budget for 1.9 dB. At 100 kHz w_0 itself moves at -23.6 dB and
w_n318 at -24.8 dB, while pg moves only -41.6 dB against vdd. The span's ripple
is then mostly the V0 buffer's own rejection, which the ladder's RC lets through
to the span, and a doubled v0ref capacitor did not change w_0. psrr_100k stays
a stretch row, missed at ss_cold.

Rows after the change
---------------------

Each bench was run at each corner with ``signoff sim signoff/farl.toml BENCH
--corner C -j 3 --out build/work/mirrors/check_BENCH_C``, with 30 samples where
the row has samples. Every row below is met on the schematic. The stretch row
psrr_100k still misses at ss_cold (28.9 dB), and stab_buf was not run.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - span, 3 sigma (mV)
     - 394.9 to 411.3
     - 394.8 to 411.8
     - 393.6 to 410.2
   * - tap_err, 3 sigma (%)
     - 0.189
     - 0.203
     - 0.182
   * - tap_err_p043, 3 sigma (%)
     - -0.160 to 0.240
     - -0.191 to 0.268
     - -0.136 to 0.220
   * - tap_err_p039, 3 sigma (%)
     - -0.161 to 0.213
     - -0.189 to 0.238
     - -0.139 to 0.195
   * - tap_err_p017, 3 sigma (%)
     - -0.020 to 0.141
     - -0.031 to 0.151
     - -0.011 to 0.134
   * - tap_err_n097, 3 sigma (%)
     - -0.037 to 0.192
     - -0.037 to 0.193
     - -0.036 to 0.192
   * - function (%)
     - 0.796
     - 0.829
     - 0.501
   * - drift (ppm/C)
     - 19.5
     - 20.7
     - 18.5
   * - psrr_dc (dB)
     - 66.7
     - 63.3
     - 69.0
   * - snr (dB)
     - 67.7
     - 67.4
     - 67.9
   * - stab_core (deg)
     - 79.5
     - 78.5
     - 80.5
   * - startup, worst of 4 (us)
     - 13.1
     - 13.7
     - 12.5
   * - isrc_isnk_pct, 30 samples, mean and sigma (%)
     - -0.02, 0.33
     - -0.03, 0.41
     - -0.01, 0.26

Attempt 2: source mirrored from its own diode
---------------------------------------------

Psrc is no longer on pg. A third copy of Ndio (Nfeed) draws the same current
from a cascoded PMOS diode (Pdio), and Psrc mirrors Pdio into the ladder top.
Isrc/Isink is then (Psrc/Pdio) x (Nfeed/Nsnk), two pairs of identical strings,
so Pref and Ndio drop out of the ratio. They still set the span through k =
(Pref/Pleg) x (Nsnk/Ndio) = 3/16, and nothing on pg changed except that Psrc's
three units left it.

.. list-table::
   :header-rows: 1

   * - device
     - unit
     - count
     - purpose
   * - Psrc
     - pfet_01v8 w=8 l=20 (source unit)
     - 18, nine strings of two
     - ladder top, mirrors Pdio (was 3 core units on pg)
   * - Pdio
     - pfet_01v8 w=8 l=20 (source unit)
     - 18, nine strings of two
     - diode of the source mirror, gates on psg below its cascode
   * - Psrc and Pdio cascodes
     - pfet_01v8_lvt w=8 l=2
     - 1 each, gates on pcas
     - equal VSD on both string sets
   * - Nfeed
     - nfet_01v8 w=5 l=20
     - 9, three strings of three
     - copy of Ndio that feeds Pdio
   * - Nfeed cascodes
     - nfet_01v8 w=5 l=2
     - 2, gates on ncas
     - same as those of Ndio and Nsnk
   * - Pref, Ndio, Nsnk and their cascodes, biases, Pv0, Rv0
     - as in attempt 1
     - unchanged
     - k and V0

The new branch draws 2 uA, so idd at tt is 66.1 uA. The mirrors gain 33 PMOS
units, 9 NMOS units, one PMOS cascode and two NMOS cascodes. Note that the
unit sizes are the same as before, but Psrc and Pdio are regular-Vt.

Why regular-Vt units
~~~~~~~~~~~~~~~~~~~~

A cascoded diode holds its strings and its cascode on one VSG. With core units
that VSG is only 0.625 V at ff_hot, and with the cascode gate on pcas the split
left the cascode 0.24 V and the strings 0.38 V. Both ran near the edge of
saturation, and the ratio sat at +0.10 % (w=8 l=2 cascodes) or +0.20 %
(w=2.5 l=1, the first build). A longer cascode took more of the VSG and made
it worse. The regular-Vt strings run 0.4 to 0.5 V more VSG than the core
units, so the diode's cascode now has 0.75 V or more at every corner, and
Pdio's strings see the same VSD as Psrc's within 4 mV. It also has about half
the threshold mismatch of pfet_01v8_lvt, which is where most of the gain in
sigma comes from. See the failure note "Source diode out of headroom at
ff_hot".

The cost is the low end of psg. Nfeed's cascode drains into psg, which sits
only 0.34 V above ground at ss_cold, and its source (nfs) must stay with nss.
Six strings put psg 0.05 V over nfs and read -0.13 % at ss_cold, nine read
-0.05 % and twelve -0.04 %. Nine strings were kept.

Results
~~~~~~~

The systematic part is the nominal dc bench (``signoff sim signoff/farl.toml
dc --corner C --samples 0 -j 2 --out build/work/mirrors2/dcnom_C``). The
mismatch runs are the same bench with ``--samples 300`` or the default 30
samples (``--out build/work/mirrors2/dc300_ss_cold`` and ``dc30_C``). Mean
and sigma are taken over the samples' ``isrc_isnk_pct``.

.. list-table::
   :header-rows: 1

   * - corner
     - systematic
     - mean
     - sigma
     - samples
   * - ss_cold
     - -0.054 %
     - -0.05 %
     - 0.249 %
     - 300
   * - ss_cold
     -
     - -0.07 %
     - 0.233 %
     - 30
   * - tt
     - -0.000 %
     - -0.01 %
     - 0.198 %
     - 30
   * - ff_hot
     - +0.024 %
     - +0.02 %
     - 0.167 %
     - 30

In 40 scratch samples at ss_cold (operating points that read the cascodes'
drain currents) the Psrc/Pdio pair gave 0.14 % and the
Nfeed/Nsnk pair 0.17 %, so the NMOS pair now leads. The scheme with core units
gave 0.31 % in the same scratch run.

Crossings
~~~~~~~~~

The dc bench was also run at the crossings, without mismatch (``signoff sim
crossings/crossings.toml dc -j 2 --out build/work/mirrors2/crossings_dc``).
Span, tap_err and V0 are met at all eleven. isrc_isnk_pct stays within 0.06 %
at ten of them, but reads -0.20 % at ss_lowrc_cold. There the low core
resistors raise the current, psg falls to 0.31 V and Nfeed's cascode runs in
triode again (nfs 16 mV under nss). Twelve strings instead of nine give
-0.09 % there in a scratch operating point, for 12 more units. Nine were kept,
because the -0.20 % moves w_p043 by only 0.03 % of span and the CI corners
are within 0.06 %.

Rows after the change
~~~~~~~~~~~~~~~~~~~~~

Each bench was run with ``signoff sim signoff/farl.toml BENCH --corner C -j 2
--out build/work/mirrors2/BENCH_C``, with the row's default samples (30 for dc,
function_mismatch and drift_mismatch). Every row below is met on the schematic.
The stretch row psrr_100k still misses at ss_cold, by 0.3 dB. Adding devices
shifts the mismatch draws of every later instance, so rows that the mirrors do
not touch (w_n097, V0) moved within their 30-sample uncertainty.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - span, 3 sigma (mV)
     - 393.5 to 412.7
     - 392.8 to 413.8
     - 392.7 to 411.1
   * - tap_err, 3 sigma (%)
     - 0.216
     - 0.217
     - 0.215
   * - tap_err_p043, 3 sigma (%)
     - -0.094 to 0.196
     - -0.111 to 0.199
     - -0.083 to 0.192
   * - tap_err_p039, 3 sigma (%)
     - -0.100 to 0.174
     - -0.116 to 0.176
     - -0.090 to 0.171
   * - tap_err_p017, 3 sigma (%)
     - -0.012 to 0.144
     - -0.018 to 0.145
     - -0.007 to 0.143
   * - tap_err_n097, 3 sigma (%)
     - -0.040 to 0.223
     - -0.040 to 0.224
     - -0.039 to 0.222
   * - v0_mismatch, 3 sigma (mV)
     - 880.7 to 921.1
     - 879.6 to 922.7
     - 878.4 to 918.2
   * - function (%)
     - 0.796
     - 0.829
     - 0.501
   * - function_mismatch, worst of 30 (%)
     - 1.96
     - 2.30
     - 1.83
   * - drift (ppm/C)
     - 19.5
     - 20.7
     - 18.5
   * - drift_mismatch, 3 sigma (ppm/C)
     - 40.7
     - 43.7
     - 38.9
   * - psrr_dc (dB)
     - 66.7
     - 63.2
     - 69.0
   * - psrr_100k, stretch (dB)
     - 32.7
     - 29.7
     - 35.8
   * - snr (dB)
     - 68.1
     - 67.9
     - 68.2
   * - stab_core (deg)
     - 79.0
     - 78.0
     - 80.0
   * - stab_buf (deg)
     - 77.7
     - 87.3
     - 68.4
   * - startup, worst of 4 (us)
     - 13.1
     - 13.7
     - 12.7
   * - idd (uA)
     - 66.1
     - 59.1
     - 74.8

At 300 samples the ss_cold rows were span 393.9 to 413.0 mV, tap_err 0.195 %
and w_p043 -0.107 to 0.192 %. The largest noise parts at ss_cold are still
the top units of the Nsnk strings (38.4 uV rms each). The layout script still
draws the three Psrc core units and has no Pdio or Nfeed, so the drawn core
must follow this netlist before it is extracted.
