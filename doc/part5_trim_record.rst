Trim DACs, sizing record
========================

Each trim is a current DAC at the farl level that adds a signed current beside
one of the core's mirrors. The span DAC's output is nd, the Ndio diode node,
beside the 2.04 uA that Pref (3 units) feeds in. Ndio sets the sink and,
through Nfeed and Pdio, the source, so both scale alike and no tap ratio
moves. The V0 DAC's output is v0ref, beside the 5.44 uA that Pv0 (8 units)
feeds into Rv0, so V0 and every tap move together while the span stays. The
drawn core gains only the port nd.

How the DACs work
-----------------

Each DAC is an M-2M ladder of identical pfet units with their gates on pg and
their bodies on vdd. Seen from vdd the whole ladder is one unit at the core's
VSG, so its current I follows the core current. The legs carry I/2, I/4, I/8,
I/16 and I/32, and the termination another I/32. Each bit has a pair of pfet
switches that sends its leg to out when the bit is high and to the complement
diode when it is low. The termination always goes to the complement. A 1:1
mirror of the complement diode sinks the complement's current from out.

With S the current sent to out, the net current into out is S - (I - S), and
S is code x I/32, so the net current is (2 code - 32) I/32. It is zero at
mid-scale (10000), one step is I/16, and the range is -16 to +15 steps. A step
is then a ratio of currents, (I/16) / 2.04 uA for the span and
(I/16) / 5.44 uA for V0, and it holds over temperature as far as the ladder's
current follows the core unit's.

A switch has its gate at vss, so its source (the leg's drain, d) sits one VSG
above vss whichever way the bit goes. It acts as a cascode, and the leg's
drain does not follow nd, v0ref or the complement diode. With en low pg sits
at vdd and the ladders and mirrors carry nothing.

The bit pins are static levels. In the benches each one is an E source that
follows vdd with a gain of 1 or vss with a gain of 0 (``Es4 span_b4 0 vdd 0
{sb4}``), so a code is a supply tie, set by ``alterparam``.

Sizes
-----

Every table point is from ``python3 -m farl.gmid lookup``. A string's current
density is given at the L=20 equivalent, as in farl_mirrors.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
     - table point
   * - span ladder unit
     - 4 x pfet_01v8_lvt w=4.34 l=20 in series
     - I = 92 nA for the ladder
     - 0.084 uA/um, gm/ID 7.2, pfet_01v8_lvt tt L=20 VDS=0.6
   * - V0 ladder unit
     - 4 x pfet_01v8_lvt w=8.1 l=20 in series
     - I = 167 nA for the ladder
     - 0.084 uA/um, gm/ID 7.2, pfet_01v8_lvt tt L=20 VDS=0.6
   * - span complement diode and mirror
     - 4 x nfet_01v8 w=2 l=20 in series, each
     - 3 to 92 nA
     - at most 0.18 uA/um, gm/ID 11, nfet_01v8 tt L=20 VDS=0.6
   * - V0 complement diode and mirror
     - 4 x nfet_01v8 w=4 l=20 in series, each
     - 5 to 167 nA
     - at most 0.17 uA/um, gm/ID 11, nfet_01v8 tt L=20 VDS=0.6
   * - switches, span
     - pfet_01v8 w=0.42 l=1
     - at most 46 nA
     - 0.11 uA/um, gm/ID 17, pfet_01v8 tt L=1 VDS=0.2
   * - switches, V0
     - pfet_01v8 w=0.42 l=1
     - at most 84 nA
     - 0.2 uA/um, gm/ID 16, pfet_01v8 tt L=1 VDS=0.2
   * - bit inverter
     - pfet_01v8 and nfet_01v8 w=0.42 l=0.5
     - static
     - none

The ladder units run at the core unit's current density (the table gives VGS
0.746 V at 0.084 uA/um, and pg sits 0.749 V under vdd at tt), so they are
strongly inverted. The two ladders take 5,555 um2 (span) and 10,368 um2 (V0)
of gate, and the complement strings 960 um2. Four devices in series is what
keeps the step into mid-scale within 2 % of the mean (failure note 18), and
the area follows from it.

Calibration
-----------

Scratch decks were made from the run folders' run.sp and cells.spice (the
extracted core, the start-up, buffer and enable switches) with signoff's
start-up settings in a .spiceinit. They live under build/dac/hand in the
wt-dac worktree and are not part of the repository. Everything is at tt
(27 C, 1.8 V) without mismatch unless marked.

The first cut (commit 974d706) gave a mean step of 0.366 % (span) and 0.236 %
(V0) with codes 0, 16 and 31 in a scratch deck (build/dac/hand/first). The
causes are in failure notes 17 and 18. With the bodies on vdd, scratch decks
of each ladder alone, its drains held at 1.06 V and pg at 1.051 V (tt), set
the number of devices in series. Each ladder's current was about 21 nA per um
of unit width with four in series (ladder_summary.log in build/dac/hand).

The first sizing in the whole circuit, units of w=4.4 (span) and w=8 (V0) with
the V0 complement strings still at w=2, gave the first row below with the
trim_steps deck (scratch, build/dac/hand/ts_tt.log). Each width was then
scaled by the ratio of the wanted largest step to the measured one:
4.4 x 0.288 / 0.2922 = 4.34 for the span and 8 x 0.1990 / 0.1967 = 8.1 for
V0. The second row is the final run below. The span's mean step is 0.283 %,
and its largest step leaves the step row about 4 % of margin and the +4 % row
about 6 %.

.. list-table::
   :header-rows: 1

   * - units
     - span step mean / largest / smallest
     - span code 0 / 31
     - V0 step mean / largest / smallest
     - V0 code 0 / 31
   * - w=4.4, w=8
     - 0.2864 / 0.2922 / 0.2757 %
     - -4.583 / +4.295 %
     - 0.1904 / 0.1967 / 0.1766 %
     - -3.040 / +2.861 %
   * - w=4.34, w=8.1
     - 0.2827 / 0.2885 / 0.2723 %
     - -4.525 / +4.240 %
     - 0.1929 / 0.1994 / 0.1790 %
     - -3.079 / +2.900 %

Steps at tt
-----------

``signoff sim signoff/farl.toml trim_steps --corner tt --samples 0 --out
build/dac/trim_steps_final`` on commit 96e333a gave these figures. Every step
is in % of the mid-scale value (code 10000).

.. list-table::
   :header-rows: 1

   * - figure
     - span
     - V0
     - row
   * - largest step
     - 0.288504 % (code 30 up)
     - 0.199374 % (code 30 up)
     - at most 0.3 % and 0.2 %
   * - smallest step
     - 0.272306 % (code 7 up)
     - 0.178996 % (code 7 up)
     - at least 0.01 %
   * - code 00000
     - -4.52469 %
     - -3.07929 %
     - at most -4 % and -3 %
   * - code 11111
     - +4.24021 %
     - +2.90006 %
     - at least 4 % and 3 %

Every row is met except v0_hi. The largest steps are those of bit 0 alone
(2 x I/32). The smallest is where bit 3 turns on, because the deep legs run at
a lower VSG and carry a little less than their binary share. The V0 sweep moved
the span by at most 0.0055 %, and the span sweep did not move V0.

V0 range against its step
-------------------------

Code 11111 is 15 steps above mid-scale. With every step at most 0.2 %, it can
reach 15 x 0.2 = 3.0 % only if all 15 steps are exactly 0.2 %, since a step
under 0.2 % has to be made up by one over it, which the step row forbids. The
two rows can therefore be met together only by a DAC without any
nonlinearity, and then with no margin at all.

Here the steps run from 0.93 to 1.03 times their mean. With the largest set
just under the limit (0.1994 %), the mean is 0.1929 % and code 11111 reaches
+2.900 %. Even a perfectly even DAC with 0.1994 % steps would reach
15 x 0.1994 = 2.991 %. Code 00000 is 16 steps down and reaches -3.079 %,
which meets its row. Reaching +3 % needs one of these: a step limit near
0.207 % (the +3 % end over 15 steps at the present ratio of largest to mean
step, 1.034 x 3.0 / 15) or a sixth bit. Putting the zero at code 15 instead
would give 16 steps up (+3.09 %) but only 15 down (-2.9 %), which moves the
shortfall to v0_lo.

Mid-scale against the circuit without DACs
------------------------------------------

The "with DACs" figures are from ``signoff sim signoff/farl.toml dc --corner
tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dac/dc_final`` on commit
96e333a. The "without" figures are scratch decks of the dc bench with the two
DAC instances taken out of farl (build/dac/hand/dc_nodac_CORNER.log).

.. list-table::
   :header-rows: 1

   * - corner
     - span with / without
     - difference
     - V0 with / without
     - difference
   * - tt
     - 403.161 / 403.183 mV
     - -0.0055 %
     - 901.817 / 901.944 mV
     - -0.0141 %
   * - ss_cold
     - 403.269 / 403.317 mV
     - -0.0119 %
     - 901.852 / 902.040 mV
     - -0.0208 %
   * - ff_hot
     - 402.014 / 402.005 mV
     - +0.0022 %
     - 899.681 / 899.737 mV
     - -0.0062 %

The same dc runs gave isrc_isnk_pct -0.0023 % (tt), -0.0527 % (ss_cold) and
+0.0247 % (ff_hot), against -0.0025, -0.0523 and +0.0249 % with the first cut
(build/dac/dc_firstcut3, commit 974d706).

Steps at the other corners
--------------------------

The trim_steps rows are judged at tt only. ``signoff sim signoff/farl.toml
trim_steps --corner ss_cold,ff_hot --samples 0 -j 2 --out
build/dac/trim_steps_corners`` on commit 96e333a shows how far the steps move
with the ladder's current per um against the core unit's. Every step stays
positive.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
   * - span steps, smallest / largest
     - 0.2691 / 0.2936 %
     - 0.2702 / 0.2950 % (code 15 up)
   * - span at code 00000 / 11111
     - -4.565 / +4.288 %
     - -4.445 / +4.150 %
   * - V0 steps, smallest / largest
     - 0.1759 / 0.2048 %
     - 0.1813 / 0.1924 %
   * - V0 at code 00000 / 11111
     - -3.124 / +2.952 %
     - -3.012 / +2.824 %

At ss_cold the ladders carry a little more than their share against the core
unit, so every step is 1.0 to 1.6 % larger and the largest V0 step is over
0.2 %. At ff_hot the span's step into mid-scale is the largest, 1.06 times the
mean, as the ladder study predicted (failure note 18).

Headroom at the end codes
-------------------------

The trim moves the ladder's ends. V0 moves every tap, and the span moves
w_p043 up and w_n318 down about w_0. The trim_ends bench runs three code pairs
at every corner: up (both 11111, the highest w_p043 and w_0), down (both
00000) and cross (span 11111 with V0 00000, the lowest w_n318). It prints the
taps post's figures for each pair and the headroom of the source stack
(vdd - w_p043), the sink stack (w_n318), the buffer's output device
(vdd - w_0), the buffer's tail and cascodes, and each ladder's VSD at its MSB
leg. ``signoff sim signoff/farl.toml trim_ends --corner tt,ss_cold,ff_hot
--samples 0 -j 2 --out build/dac/trim_ends_final`` on commit 96e333a gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - span, up / down
     - 420.27 / 384.91 mV
     - 420.57 / 384.85 mV
     - 418.73 / 384.12 mV
   * - V0, up / down
     - 927.97 / 874.05 mV
     - 928.48 / 873.68 mV
     - 925.09 / 872.58 mV
   * - isrc_isnk_pct, up / down / cross
     - -0.003 / -0.000 / +0.006 %
     - -0.064 / -0.044 / -0.056 %
     - +0.026 / +0.024 / +0.052 %
   * - worst tap error, every pair
     - 0.0795 %
     - 0.0795 %
     - 0.0795 %
   * - vdd - w_p043, up
     - 0.814 V
     - 0.634 V
     - 0.997 V
   * - w_n318, cross
     - 0.454 V
     - 0.453 V
     - 0.454 V
   * - vdd - w_0, up
     - 0.871 V
     - 0.691 V
     - 1.054 V
   * - buffer tail, down
     - 0.268 V
     - 0.230 V
     - 0.308 V
   * - buffer cascodes (first, mirror side), up
     - 0.547 / 0.476 V
     - 0.291 / 0.243 V
     - 0.800 / 0.705 V
   * - w_0 - v0ref, up / down
     - 0.264 / 0.268 mV
     - 0.159 / 0.163 mV
     - 0.697 / 0.707 mV
   * - ladder VSD, span / V0, up
     - 0.748 / 0.717 V
     - 0.516 / 0.489 V
     - 0.998 / 0.958 V

The worst tap error is w_n097's rounding at every pair and corner, and the
buffer's error does not move by more than 11 uV between the ends, so neither
the ladder nor the buffer notices the trim. Isrc/Isink moves by at most
0.027 % from its mid-scale value, at ff_hot with the cross codes.

The core's inner nets are named differently in the schematic and the extracted
core, so the bench leaves out its cascodes. Scratch decks of the same bench
(build/dac/hand/te_CORNER.log) read them from the extracted devices:

.. list-table::
   :header-rows: 1

   * - device, worst pair
     - tt
     - ss_cold
     - ff_hot
   * - source cascode (w_p043), up: VSD / vdsat
     - 0.497 / 0.145 V
     - 0.372 / 0.118 V
     - 0.612 / 0.179 V
   * - sink cascode (w_n318), cross: VDS / vdsat
     - 0.158 / 0.074 V
     - 0.199 / 0.061 V
     - 0.106 / 0.092 V
   * - Pv0 cascode (v0ref), up: VSD / vdsat
     - 0.558 / 0.151 V
     - 0.432 / 0.123 V
     - 0.675 / 0.186 V
   * - Pref cascode (nd), span at 11111: VSD / vdsat
     - 0.673 / 0.142 V
     - 0.540 / 0.115 V
     - 0.787 / 0.175 V
   * - buffer output device, up: VSD / vdsat
     - 0.871 / 0.214 V
     - 0.690 / 0.175 V
     - 1.053 / 0.263 V

The tightest is the sink cascode at ff_hot with the cross codes, 14 mV over its
vdsat with w_n318 at 0.454 V. farl_mirrors biases those cascodes to keep 0.1 V
down to w_n318 = 0.45 V, and the cross codes reach exactly that. Its effect is
the +0.027 % in Isrc/Isink above. The source needs 0.38 V at ss_cold (0.26 V
for its strings and the cascode's vdsat of 0.12 V) against the 0.634 V it has.

The rows proposed for trim_ends, at every corner, are Isrc/Isink within
+-0.1 % at each of the three pairs, vdd - w_p043 at least 0.45 V (up),
w_n318 at least 0.45 V (cross) and vdd - w_0 at least 0.3 V (up). The last
three are port voltages, so they read the same on the schematic and on any
extraction. The w_n318 row holds by 3 mV, because the cross codes take w_n318
down to the level the sink cascodes were biased for.

What was not run
----------------

No run here has mismatch, so the DACs' own mismatch (the MSB split above all)
is not in any figure. The trim, enable and trim_cosim benches are not part of
this work. The step, kick, psrr and noise benches were not rerun with the new
DACs, which add their gate capacitance to pg and the complement mirrors'
drains to nd and v0ref.
