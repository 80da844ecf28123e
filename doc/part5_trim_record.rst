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

A pfet from pg feeds a diode of 20 NMOS units, so each unit on that gate node
(g) carries 1/20 of the feed: 2.3 nA in the span DAC and 4.2 nA in the V0 DAC
at tt. The bits own 16, 8, 4, 2 and 1 units, and one more unit always sinks
from out. A bit high sends its units to the complement, whose pfet diode and
1:1 mirror source that current into out. A bit low sinks its units from out.
With code k the net current into out is k units in, 32 - k units out, so it is
(2k - 32) units: zero at mid-scale (10000), one step is two units, and the
range is -16 to +15 steps. A step is a ratio of currents that follows the core
current, because the feed sits on pg.

The switches are nfets whose gates swing between vss and vc, a rail about 1 V
above vss made by two stacked diodes fed from pg. An on switch is then a
cascode and holds its units' drains at one level whichever way the bit goes,
and each switch is as wide as its group has units, so every group's drains sit
at the same level. With en low pg is at vdd, so the feed, vc and the complement
carry nothing.

The bit pins are static levels. In the benches each one is an E source that
follows vdd with a gain of 1 or vss with a gain of 0 (``Es4 span_b4 0 vdd 0
{sb4}``), so a code is a supply tie, set by ``alterparam``.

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
     - 2.3 nA (span), 4.2 nA (V0)
     - gm/ID 24, nfet_01v8 tt L=8 VDS=0.6
   * - feed, span
     - pfet_01v8_lvt w=0.525 l=20
     - 46 nA
     - the core unit's 0.085 uA/um, pfet_01v8_lvt tt L=20 VDS=0.6
   * - feed, V0
     - pfet_01v8_lvt w=1 l=20
     - 83 nA
     - as above
   * - switches
     - nfet_01v8 l=1, w=0.42 a unit of their group
     - 2.3 to 67 nA
     - gate on vc, VGS about 0.55 V
   * - complement diode and mirror
     - pfet_01v8_lvt w=8 l=20, each
     - 0 to 71 nA (span), 0 to 130 nA (V0)
     - VSG 0.54 V at tt, 0.71 V at ss, at 11 nA/um (L=20 VDS=0.6)
   * - vc diodes and feed
     - nfet_01v8 w=0.42 l=8, two; pfet_01v8_lvt w=0.42 l=20
     - about 40 nA
     - none
   * - switch drivers
     - two inverters a bit on vc, w=0.42 l=0.5
     - static
     - none

pg carries the feed and the vc pfet, 19 um2 (span) and 29 um2 (V0) of gate,
beside the core's 5,100 um2 of M1 and M2.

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

Calibration
-----------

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
-------------------------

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

Headroom at the end codes
-------------------------

The trim moves the ladder's ends. V0 moves every tap, and the span moves
w_p043 up and w_n318 down about w_0. The trim_ends bench runs three code pairs
at every corner: up (both 11111, the highest w_p043 and w_0), down (both
00000) and cross (span 11111 with V0 00000, the lowest w_n318). Its rows are
Isrc/Isink within +-0.1 % at each pair, vdd - w_p043 at least 0.45 V (up),
w_n318 at least 0.45 V (cross) and vdd - w_0 at least 0.3 V (up). The sink's
cascodes were biased to keep 0.1 V down to w_n318 = 0.45 V at the worst
corner. Figures are in the datasheet from the CI run named there.
