Trim DACs, sizing record
========================

Each trim is a current DAC at the farl level that adds a signed current beside
one of the core's mirrors. The span DAC's output is nd, the Ndio diode node,
beside the 2.04 uA that Pref (3 units) feeds in. Ndio sets the sink and,
through Nfeed and Pdio, the source, so both scale alike and no tap ratio
moves. The V0 DAC's output is v0ref, beside the 5.44 uA that Pv0 (8 units)
feeds into Rv0, so V0 and every tap move together while the span stays. The
drawn core gains only the port nd, labelled on its bus.


How the DACs work
-----------------

A pfet from pg feeds a diode of NMOS units on a gate node of its own (g), so
each unit on g carries a fixed fraction of the feed: 1/264 in the span DAC
(1.38 nA at tt) and 1/132 in the V0 DAC (2.76 nA). Sixty-four units on g
belong to the code. The top three bits (b5..b3) are thermometer coded into
seven segments of 8 units, and b2, b1 and b0 own 4, 2 and 1 units. One more
unit always sinks from out. A segment or bit that is on sends its units to the
complement, whose pfet diode and 1:1 mirror source that current into out. One
that is off sinks its units from out. With code k the net current into out is
k units in and 64 - k units out, so it is (2k - 64) units: zero at mid-scale
(100000), one step is two units, and the range is -32 to +31 steps. A step is
a ratio of currents that follows the core current, because the feed sits on
pg.

Segment k is on when the code's top three bits are k or more, so going from
011111 to 100000 hands one segment of 8 units over from the seven binary
units. The segments are decoded by static gates at each DAC (NOR3, NOR2, OAI,
an inverter, AOI, NAND2 and NAND3, each followed by an inverter for its
complement switch).

The switches are nfets whose gates swing between vss and vc, a rail made by
one core unit of current (pfet_01v8_lvt w=8 l=20 on pg, 0.68 uA at tt) into a
diode-connected nfet w=0.42 l=8, with 1 pF of MIM capacitance on it. vc sits
one switch VGS above the units' drains, so an on switch holds its units'
drains at one level whichever way it steers, and the out-side switch keeps
enough VDS to be a cascode:

.. list-table::
   :header-rows: 1

   * - corner
     - vc
     - units' drains (span, V0)
     - out-side switch VDS (span, V0)
   * - tt
     - 0.904 V
     - 0.410, 0.389 V
     - 0.39, 0.51 V
   * - ss_cold
     - 0.932 V
     - 0.377, 0.359 V
     - 0.43, 0.54 V
   * - ff_hot
     - 0.883 V
     - 0.456, 0.431 V
     - 0.34, 0.47 V

The drains are the trim_ends bench's unit_vds figures (scratch run
build/scratch/ends1, commit 0f4156b) and vc is from the code sweeps below. The
switches run at about 3 to 7 nA/um, in weak inversion, where 0.1 V of VDS
saturates them. With en low pg is at vdd, so the feed, vc and the complement
carry nothing.

The bit pins are static levels. In the benches each one is an E source that
follows vdd with a gain of 1 or vss with a gain of 0 (``Es5 span_b5 0 vdd 0
{sb5}``), so a code is a supply tie, set by ``alterparam``.

Sizes
-----

Every table point is from ``python3 -m farl.gmid lookup``.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current at tt
     - table point
   * - unit, both DACs
     - nfet_01v8 w=1 l=8
     - 1.38 nA (span), 2.76 nA (V0)
     - gm/ID 25, nfet_01v8 tt L=8 VDS=0.6
   * - diode
     - 264 units (span), 132 units (V0)
     - 365 nA
     - as the unit
   * - feed, both DACs
     - pfet_01v8_lvt w=4 l=20
     - 365 nA
     - 0.09 uA/um, gm/ID 7.1, pfet_01v8_lvt tt L=20 VDS=0.6
   * - switches
     - nfet_01v8 l=1, w=0.42 a unit of their segment or bit
     - 1.4 to 22 nA
     - gm/ID 25, nfet_01v8 tt L=1 VDS=0.2
   * - complement diode and mirror
     - pfet_01v8_lvt w=8 l=20, each
     - 0 to 87 nA (span), 0 to 174 nA (V0)
     - gm/ID 14 to 16 at mid-scale, pfet_01v8_lvt tt L=20 VDS=0.6
   * - vc feed, diode and cap
     - pfet_01v8_lvt w=8 l=20; nfet_01v8 w=0.42 l=8; cap_mim_m3_1 22 x 22 um
     - 0.68 uA
     - diode gm/ID 5.9, VGS 0.85 V, nfet_01v8 tt L=8 VDS=0.6
   * - decoder and switch drivers
     - pfet_01v8_lvt w=0.84 l=0.5 up, nfet_01v8 w=0.42 l=1 down, on vc
     - static
     - none

pg carries the two feeds and the two vc feeds, 2 x (80 + 160) um2 of gate,
beside the core's 5,100 um2 of M1 and M2. Each DAC adds about 1.04 uA to the
supply current.

Unit mismatch and sizing
------------------------

The unit's current sigma was measured in a seeded scratch deck at tt (27 C,
1.8 V, kit mismatch on, ``.option seed=11``): 150 units on one gate, set by a
diode of 20 units fed from an ideal current, their drains at 0.6 V
(build/scratch/hand/mm.py in the wt-dac worktree).

.. list-table::
   :header-rows: 1

   * - unit (nfet_01v8)
     - at 1.15 nA
     - at 2.1 nA
   * - w=1 l=8
     - 3.92 %
     - 3.84 %
   * - w=2 l=8
     - 2.26 %
     - 2.22 %
   * - w=1 l=16
     - 2.56 %
     - 2.51 %

With unit sigma s, a plain binary MSB carry has a sigma of sqrt(63) s in
units of a unit, and the worst step of a sample is usually that one. A
seeded model of the DAC in numpy (3,000 draws of 64 units and a 1 % mirror
error, build/scratch/hand/mcsize.py) gave the largest step of a sample over
its mean step, as mean + 3 sigma over the draws, and the smallest as mean - 3
sigma:

.. list-table::
   :header-rows: 1

   * - coding, unit w=1 l=8 (s = 3.9 %)
     - largest step / mean
     - smallest step / mean
   * - binary
     - 1.685
     - 0.289
   * - top two bits thermometer
     - 1.568
     - 0.406
   * - top three bits thermometer
     - 1.463
     - 0.538

At the V0 DAC's mean step of about 0.10 %, binary would put the 3-sigma step
at 0.169 %, 84 % of its 0.2 % limit, against the 80 % we aim at. Units of w=2
would fix that with twice the gate area on g; three thermometer bits fix it
with the same 64 units, 14 transistors of decoder and four more switch pairs.
Both DACs use the same segmented structure.

The ends then set the step. A sample's end (code 111111 or 000000) moves
with the feed, the diode and the complement mirror. A first seeded run of
the standalone DACs (30 samples) gave a sigma of 0.3 to 0.42 steps at the
ends. Code 111111 is 31 steps up, so the span DAC needs a mean step of at least
(4.0 + 3 x 0.42 x step) / 31 to pass +4 % at 3 sigma, which is 0.1345 %, and
the V0 DAC at least 0.0997 % for +3 %. The 0.15 % margin past each end that we aimed at
would need 0.1395 % and 0.1047 %, which takes w_n318 under its 0.45 V at
ff_hot (see the headroom section). The steps were set at 0.137 % and 0.102 %,
which leaves 0.055 to 0.25 % past each end at 3 sigma (table below) and 1.0 mV
in trim_snk_room.

The feed was also moved from a narrow device (w=0.525 span, w=1 V0) to w=4.
Its current per um against the w=8 core unit at the core's VSG is 1.169 at
w=0.525, 1.007 at ss_cold and 1.328 at ff_hot, so the old span step moved by
-14 to +14 % over the corners. At w=4 it is 1.064, 1.052 and 1.074, -1.1 to
+0.9 % (scratch deck build/scratch/hand/feed.py). The price is a larger diode,
264 and 132 units, on a feed that is 8 and 4 times larger, so g still charges
quickly after en.

Steps and ends
--------------

The whole circuit at its operating point, all 64 codes of one DAC with the
other at mid-scale, in one ``.dc`` sweep of a code voltage that B sources
decode into the bit ties (scratch decks build/scratch/hand/sw_tt2 and sw_ss2
on commit 141cc8b, sw_ff1 on commit 0f4156b, whose DACs differ from the final
ones only in the driver transistors):

.. list-table::
   :header-rows: 1

   * - corner
     - span step mean / largest / smallest
     - span code 000000 / 111111
     - V0 step mean / largest / smallest
     - V0 code 000000 / 111111
   * - tt
     - 0.1370 / 0.1396 / 0.1361 %
     - -4.395 / +4.237 %
     - 0.1019 / 0.1035 / 0.1013 %
     - -3.266 / +3.152 %
   * - ss_cold
     - 0.1344 / 0.1358 / 0.1341 %
     - -4.307 / +4.160 %
     - 0.0999 / 0.1008 / 0.0998 %
     - -3.202 / +3.095 %
   * - ff_hot
     - 0.1389 / 0.1412 / 0.1368 %
     - -4.456 / +4.292 %
     - 0.1033 / 0.1046 / 0.1024 %
     - -3.311 / +3.195 %

The corner spread of the step is now -1.9 % (ss_cold) to +1.4 % (ff_hot), where it was -13 to +11 %.

Under mismatch, both DACs alone at tt (pg and out held at their operating
points, kit mismatch on, seeds 1 to 30, one ``.dc`` code sweep each,
build/scratch/hand/mc.py) give the figures below, in mean steps of their own
nominal DAC. The percent columns scale them by the whole circuit's mean step
and ends at tt above. The core's own mismatch, which moves the mid-scale span
and V0 that every step is a percent of, is not in these runs.

.. list-table::
   :header-rows: 1

   * - 30 samples, tt
     - span DAC
     - V0 DAC
   * - largest step, mean + 3 sigma
     - 1.321 steps, 0.181 % (limit 0.3 %)
     - 1.387 steps, 0.141 % (limit 0.2 %)
   * - smallest step, mean - 3 sigma
     - 0.537 steps, 0.074 %
     - 0.566 steps, 0.058 %
   * - code 000000, sigma; at 3 sigma
     - 0.356 steps; -4.249 %
     - 0.409 steps; -3.141 %
   * - code 111111, sigma; at 3 sigma
     - 0.299 steps; +4.114 %
     - 0.316 steps; +3.055 %

All 60 samples are monotonic. The largest step lands on the segment carries
(codes 7 to 8, 31 to 32 and so on), as the sizing expected.

The switch rail and a code change
---------------------------------

A code change charges the newly selected switch gates from vc, about 0.1 pF
of them. With 1 pF on vc and one core unit to recharge it, vc falls by 10 mV
at most and is back within 1 mV in about 1 us (it fell from 1.34 to 0.79 V
with the old 36 nA rail).

A switch that turns on must do so as quickly as its partner turns off, or its
units float for that time and out misses their current. The first cut's
drivers (pfet_01v8 w=0.42 pull-ups on vc, nfet pull-downs driven from vdd)
turned switches off in a few ns and on in hundreds of ns at ss_cold, and the
carry moved the taps the wrong way by 0.185 % of span (failure note 26). The
drivers now pull up through pfet_01v8_lvt w=0.84 and down through nfet_01v8
l=1.

Scratch transient of the whole circuit (build/scratch/hand/load.py): settled
at mid-scale, both codes changed 100000 to 011111 at 20 us with 1 ns edges at
the pins, and back at 60 us. The excursion is how far any tap goes beyond the
band between its old and new value, and the settling time is until every tap
stays within 0.1 % of span of its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - 100000 to 011111: excursion, settling
     - 011111 to 100000: excursion, settling
   * - tt
     - 0.024 %, 1.36 us
     - 0.009 %, 1.45 us
   * - ss_cold
     - 0.018 %, 1.44 us
     - 0.007 %, 1.54 us
   * - ff_hot
     - 0.027 %, 1.18 us
     - 0.015 %, 1.31 us

The limits we check against are 0.05 % of span (0.2 mV) and 10 us. The tt and
ff_hot runs are load_tt_final and load_ff_hot_final, the ss_cold run is
load_ss_cold_d3 with the same netlist, all on the drivers of commit
141cc8b. Every tap moves with the code; the excursion left is the charge
the switch gates inject onto out in the first few ns and the complement
mirror's lag of about 1 us.

Enable at the end codes
-----------------------

g now holds 328 units (span) or 196 units (V0), a few pF, but its feed is
365 nA, so it charges within a few microseconds of pg. The enable bench runs
three transients in one deck: mid-scale (``enable.dat``), span 000000 with V0
111111 (``enable_span_lo.dat``) and span 111111 with V0 000000
(``enable_span_hi.dat``). Its post prints en_start_us, en_start_span_lo_us and
en_start_span_hi_us (``signoff sim signoff/farl.toml enable --corner
tt,ss_cold,ff_hot --samples 0``, scratch run build/scratch/en3, commit
141cc8b):

.. list-table::
   :header-rows: 1

   * - corner
     - mid-scale
     - span 000000, V0 111111
     - span 111111, V0 000000
   * - tt
     - 15.69 us
     - 15.81 us
     - 15.31 us
   * - ss_cold
     - 17.76 us
     - 14.21 us
     - 16.18 us
   * - ff_hot
     - 15.20 us
     - 15.60 us
     - 15.09 us

Mid-scale and supply current
----------------------------

At mid-scale the six-bit DACs give the same taps as the five-bit ones to
within 5 uV: span 403.329 mV and V0 902.080 mV at tt (function bench, scratch
run build/scratch/fn_tt2), 403.370 mV and 902.049 mV at ss_cold (dc bench,
scratch run build/scratch/dc_ss2), both on commit 141cc8b. Against the circuit without DACs below that
is +0.036 % (tt) and +0.013 % (ss_cold) of span. The supply current at tt is
74.19 uA (72.3 uA before), func_err_pct 0.832 %, and the startup bench's worst
time is 16.06 us at tt (scratch run build/scratch/fn_tt, commit 0f4156b) and
20.89 us at ss_cold (dc_ss2).

Headroom at the end codes
-------------------------

The trim moves the ladder's ends. V0 moves every tap, and the span moves
w_p043 up and w_n318 down about w_0. The trim_ends bench runs three code pairs
at every corner: up (both 111111, the highest w_p043 and w_0), down (both
000000) and cross (span 111111 with V0 000000, the lowest w_n318). Its rows are
Isrc/Isink within +-0.1 % at each pair, vdd - w_p043 at least 0.45 V (up),
w_n318 at least 0.45 V (cross) and vdd - w_0 at least 0.3 V (up). The sink's
cascodes were biased to keep 0.1 V down to w_n318 = 0.45 V at the worst
corner, and they sit in the drawn core, so the ends have to fit that.

w_n318 falls by about 0.9 V x (V0 end) + 0.4 V x (span end). At ff_hot the
five-bit ends (-3.255 % and +4.490 %) gave 0.4505 V. The six-bit ends at
ff_hot are -3.311 % and +4.292 %, which gives 0.4510 V (``signoff sim
signoff/farl.toml trim_ends --corner tt,ss_cold,ff_hot --samples 0``,
scratch run build/scratch/ends2, commit 141cc8b):

.. list-table::
   :header-rows: 1

   * - corner
     - trim_snk_room
     - trim_src_room
     - trim_buf_room
     - Isrc/Isink, worst pair
   * - tt
     - 0.4522 V
     - 0.811 V
     - 0.870 V
     - within +-0.065 %
   * - ss_cold
     - 0.4530 V
     - 0.632 V
     - 0.689 V
     - -0.064 %
   * - ff_hot
     - 0.4510 V
     - 0.993 V
     - 1.050 V
     - +0.056 %

A larger reach at either end costs w_n318 directly, which is why the ends
keep only 0.06 to 0.14 % of margin past their rows at 3 sigma.

Designs before this one
-----------------------


The first two designs were pfet M-2M ladders with their gates on pg (failure
notes 17 and 18). Single l=20 units split the MSB 1 % off and made the step
into mid-scale 1.3 times the mean; four l=20 units in series fixed the split
but hung 16,000 um2 of strongly inverted gate on pg. The core loop's
unity-gain frequency at tt fell from 66 to 39 kHz, the worst start-up time rose
to 43.7 us, and after en the ladders' gate charge held the core current low
for 50 to 70 us (failure notes 19 and 21). The NMOS units on a gate of their
own remove both faults, and equal units in parallel need no series division.

The five-bit design
~~~~~~~~~~~~~~~~~~~

The five-bit DACs had a diode of 20 units, feeds of w=0.525 (span) and w=1
(V0), 16, 8, 4, 2 and 1 units on the bits, and vc from two stacked nfet diodes
on 36 nA. That vc sat at 1.34 V, so the span DAC's out-side switches ran at a
VDS of 40 mV and were not cascodes. Its calibration follows.


A scratch copy of the trim_steps deck that steps both DACs together over the
32 codes (scratch runs b1 to b4, not part of the repository) set the sizes at
tt. With a diode of 16 units and feeds of w=0.55 and w=1.0 the mean steps were
0.353 % and 0.242 %, and the groups' drains, each behind a w=0.42 switch,
made the step into mid-scale 7 % small (run b1). Switches as wide as their
groups brought the steps within 1.2 % of their mean (run b2). A diode of 20
units and the feeds above then gave the figures in the table below (run b4).
The span feed was set so that code 11111 still reaches +4 % at tt while
w_n318 stays above 0.45 V at ff_hot with the span at 11111 and V0 at 00000.

.. list-table::
   :header-rows: 1

   * - corner
     - span step mean / largest / smallest
     - span code 00000 / 11111
     - V0 step mean / largest / smallest
     - V0 code 00000 / 11111
   * - tt
     - 0.2698 / 0.2741 / 0.2677 %
     - -4.325 / +4.037 %
     - 0.1956 / 0.1983 / 0.1943 %
     - -3.135 / +2.929 %
   * - ss_cold
     - 0.2351 / 0.2373 / 0.2336 %
     - -3.766 / +3.522 %
     - 0.1854 / 0.1867 / 0.1846 %
     - -2.970 / +2.779 %
   * - ff_hot
     - 0.3000 / 0.3033 / 0.2974 %
     - -4.811 / +4.490 %
     - 0.2031 / 0.2048 / 0.2015 %
     - -3.255 / +3.040 %

The steps are judged at tt, where they are made. At the other corners the feed
carries more or less than its share against the core unit, because the feed is
a narrow device and the core unit a wide one, so the span step moves by -13 %
to +11 % and the V0 step by -5 % to +4 % (mean steps in the table). The trim bench picks codes at 27 C and 1.8 V with the known step of tt
(0.270 % and 0.1956 %), and its rows include that error.

Mid-scale against the circuit without DACs (dc bench without the two DAC
instances, run by the earlier trim work, against run b4):

.. list-table::
   :header-rows: 1

   * - corner
     - span with / without
     - V0 with / without
   * - tt
     - 403.329 / 403.183 mV (+0.036 %)
     - 902.075 / 901.944 mV (+0.015 %)
   * - ss_cold
     - 403.370 / 403.317 mV (+0.013 %)
     - 902.047 / 902.040 mV (+0.001 %)
   * - ff_hot
     - 402.234 / 402.005 mV (+0.057 %)
     - 899.971 / 899.737 mV (+0.026 %)

The offset is the complement mirror's, whose drain sits 0.3 to 0.5 V below its
diode, times the 16 units that cross it at mid-scale.

V0 range against its step
~~~~~~~~~~~~~~~~~~~~~~~~~

Code 11111 is 15 steps above mid-scale. With every step at most 0.2 %, it can
reach 15 x 0.2 = 3.0 % only if all 15 steps are exactly 0.2 %, because a step
under 0.2 % must be made up by one over it, which the step row forbids. The
two rows can therefore be met together only by a DAC without any
nonlinearity, and then with no margin at all. Three designs were recorded:
single-unit and four-unit pfet ladders reached +2.861 % and +2.900 % with the
largest step just under 0.2 %, and the NMOS units reach +2.929 % with a
largest step of 0.1983 %. Code 00000 is 16 steps down and meets its row. Meeting
+3 % needs a step limit near 0.2035 % (1.0138 x 3.0 / 15 at the present ratio
of largest to mean step) or a sixth bit. The row v0_hi stays in
``signoff/pending``.

