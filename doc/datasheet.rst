FARL kernel-weight reference
============================

FARL gives the six distinct weights of a 5x5 Laplacian-of-Gaussian kernel
(sigma = 1.0) as voltages, for the analog multipliers of an image sensor's
column processor. It runs on SKY130 from one supply of 1.62 to 1.98 V over -20
to 85 C. Each tap sits at V0 + w x 400 mV / 0.318310, with V0 = 0.9 V, so the
multipliers see a weight as a voltage above or below the zero tap w_0.

A current-mode (Banba) bandgap sets a leg current that is flat in temperature.
A PMOS source and a matched NMOS sink pass copies of it through a string of 184
identical res_high_po units, and a two-stage buffer holds w_0 at 0.9 V. The
span (w_0 against w_n318) is the sink current times 162 units. Because the
bandgap's resistors are the same unit, neither the unit's value nor its
temperature coefficient appears in the span, and the kernel's shape rests on
whole unit counts.

::

    vdd ─┬───────────────┬──────────────────────┬──────────────┐
     ┌───┴─────┐   ┌─────┴──────┐   pg   ┌──────┴──────┐ v0ref ┌┴─────────┐
     │ start-up├──►│ bandgap    │◄───────┤ mirrors     ├──────►│ V0 buffer├─► w_0
     └─────────┘   │ core + amp │        │ source, sink│       └──────────┘
                   └────────────┘        └──┬───────┬──┘
                                            │ladder │
      w_p043 ─[2]─ w_p039 ─[11]─ w_p017 ─[9]─ w_0 ─[49]─ w_n097 ─[113]─ w_n318

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - weight w
     - nominal (V)
     - output resistance at tt (kOhm)
   * - w_p043
     - 0.043079
     - 0.9541
     - 27.2
   * - w_p039
     - 0.039193
     - 0.9493
     - 24.7
   * - w_p017
     - 0.017490
     - 0.9220
     - 11.1
   * - w_0
     - 0
     - 0.9000
     - 0.0286
   * - w_n097
     - -0.096532
     - 0.7787
     - 60.5
   * - w_n318
     - -0.318310
     - 0.5000
     - 200
   * - vdd
     - supply
     - 1.62 to 1.98
     -
   * - vss
     - ground
     - 0
     -

The output resistances are the fitted model card's values at tt (ro_p043 to
ro_n318 in model/farl_model_tt.inc, fitted by ``make model`` and committed in
9ac8a9d).

The taps other than w_0 are points on the ladder, so they must drive gates only.
A DC load of 20 nA on w_n318 moves it by 4 mV. Each tap was simulated with a load
of its own: two nfet_01v8 gates of l=6.7, w=16.8 on w_n318 and w=10.1 to 10.5
on the others, at least 1 pF over the tap's own range at every corner (tap
load record).

The control pins are CMOS inputs that draw no current. They are static levels
from the column processor, read high above half the supply.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - en
     - high runs the reference, low turns every branch off and pulls the taps to vss
   * - span_b5 to span_b0
     - span trim code, MSB first, mid-scale 100000
   * - v0_b5 to v0_b0
     - V0 trim code, MSB first, mid-scale 100000

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.62 to 1.98 V, driven through 10 ohm in every testbench
   * - temperature
     - -20 to 85 C
   * - tap load
     - 1 pF of MOS gates a tap, no DC current
   * - corners
     - tt (27 C, 1.8 V), ss_cold (slow, -20 C, 1.62 V, high resistors),
       ff_hot (fast, 85 C, 1.98 V, low resistors)

At typical, with both trim codes at mid-scale, the settled taps are 0.9568,
0.9519, 0.9245, 0.9021, 0.7801 and 0.4987 V (function bench at tt, in the run
named under Results). The supply current, the V0 buffer and the trim DACs
included, is 74.2 uA at tt, 66.5 uA at ss_cold and 83.9 uA at ff_hot. The span
is 403.3 mV at tt, 0.8 % above 400 mV, because whole units can't centre it
without moving the drift. The span trim takes it to 400 mV (see Trim and
enable).

Results
-------

The table below comes from ``.ci/run`` on a clean clone of commit 396f4a6, with
an empty HOME, on 2026-12-23. It lists every row of ``signoff/farl.toml`` and
``signoff/farl_core.toml``, with the limit, the worst value (or the range, for
two-sided and 3-sigma rows) and its corner. Mismatch rows are the mean plus or
minus 3 sigma of 30 fixed-seed samples at tt, ss_cold and ff_hot.

Every testbench of ``signoff/farl.toml`` runs the extracted farl_core (C-only
extraction of the drawn core) with the start-up, the V0 buffer, the enable
switches and the trim DACs as schematic. The sign-off tool's own table calls
these rows "on the schematic", because five of the six cells it lists are
schematic. core_span and the layout checks come from
``signoff/farl_core.toml``, which extracts and simulates the drawn core
alone. The model rows compare the compiled Verilog-A
model with that extracted core. snr is an estimate from .noise.

.. include:: results.rst

Every row after model_agree and the three stretch rows (from v0 on) is the
project's own, added for cases found after the plan was fixed; they gate like
the specification's rows.

The planted faults are caught in the same run. One Q2 left open takes the
drift to 104.9 to 107.6 ppm/C (spec:drift), w_p017 one ladder unit low takes
the model's tap error to 0.556 to 0.558 % (spec:model_tap), and the register
faults trim_bit_order and trim_short_word fail 555 and 20 of its testbench
checks (spec:logic_failures). The layout fault of farl_core, a ladder unit
strapped into the wrong segment, fails LVS.

Layout
------

.. image:: farl_core_layout.png

The drawn core (bandgap core, error amplifier, mirrors and ladder) is
338.2 x 674.8 um as ``make layout`` prints it, and signoff reports
farl_core.area_um2 = 228,289 um2 in the run named under Results. The
start-up and the V0 buffer stay schematic, so they are not in that figure.
The layout and its matching are described in the layout document.

Curves
------

All plots come from ``python3 -m farl.plots build/signoff/farl LABEL``, run in the
clean clone of the CI run named under Results.

.. image:: plot_span_temp.png

Span over temperature at each corner's own supply, from the model testbench's
sweep of the extracted core (solid) and the fitted model (dashed). The curve is
a bandgap's parabola, with its top near 25 C.

.. image:: plot_tap_errors.png

Signed tap errors of the four taps whose error is not zero by construction.
The bars are the mean plus or minus 3 sigma of 30 samples of the dc testbench,
and the dots the function testbench's nominal run.

.. image:: plot_startup.png

Span after the supply ramp starts, for 10 and 100 us ramps at -20 and 85 C.
The taps are not valid during the ramp, and every tap is within 1 % of span
of its final value by 21.0 us after the supply reaches 1.62 V in the worst
case (the startup row, ss_cold, 10 us ramp, -20 C). Before the core starts, the ladder has no sink and
every tap floats up to about 0.15 V below vdd. When the core starts, the kick
can hold pg low for about 2 us after va passes its release point, every
mirror then runs near twice its current for several us, and the taps swing
before they settle. The ranges below were measured at commit 5a0b0d8, before
the V0 buffer's compensation changed (start-up and step tail record), with
each tap's lowest value taken after it first came within 1 % of span of its
final value.

.. list-table::
   :header-rows: 1

   * - corner, temperature, ramp
     - highest tap (V)
     - lowest tap (V)
     - supply current peak
   * - ss_cold, -20 C, 10 us
     - 1.347
     - 0.360 (w_0)
     - 125.5 uA
   * - ss_cold, -20 C, 100 us
     - 1.227 (w_p043)
     - 0.147 (w_n318)
     - 151.3 uA
   * - ff_hot, -20 C, 10 us
     - 1.628
     - 0.383
     - 159.9 uA
   * - ff_hot, 85 C, 100 us
     - 0.954
     - 0.217 (w_p017, w_0)
     - 74.8 uA

No junction is forward-biased by more than 84 mV in any of these runs. A
multiplier that must not see a tap above 1.0 V during power-up should hold
its inputs until the taps are valid. On the schematic core a power-up at
ss_cold shows the NMOS string tops (nds, nss) at about 5 V for 0.3 us. That is
the kit's quasi-static charge partition on nodes held only by off junctions,
not the circuit, and the extracted core stays under 0.9 V there (failure note
13).

.. image:: plot_psrr_noise.png

Rejection of the supply by the span, and the span's noise density. Rejection
is 69 to 79 dB at DC and falls to its least, 24.9 to 27.6 dB, at 10 MHz (the
shaded band runs from 100 kHz to 10 MHz, the dotted line is the psrr_hf row's
20 dB).

.. image:: plot_record.png

The record at ff_hot, its worst corner: the shift of each row's zero crossing
between the realised and the ideal kernel.

In use
------

The column processor moves the supply and kicks the taps while the reference
runs. Three testbenches show what the taps do then. Each runs the extracted
core with the start-up, the V0 buffer, the enable switches and the trim DACs
as schematic, each tap's own load (at least 1 pF of gates over its range) and
the supply behind 10 ohm, at tt, ss_cold and ff_hot. The figures
come from the CI run named under Results.

.. list-table::
   :header-rows: 1

   * - stimulus
     - figure
     - tt
     - ss_cold
     - ff_hot
     - project row
   * - ac on the supply, 100 kHz to 10 MHz
     - least span rejection (psrr_hf)
     - 28.2 dB
     - 26.4 dB
     - 28.2 dB
     - at least 20 dB
   * - 50 mV supply step up and down, 1 ns edges
     - largest span excursion (step_span)
     - 1.53 mV
     - 1.94 mV
     - 1.47 mV
     - at most 8 mV
   * - the same
     - last tap within 0.1 % of span (step_settle)
     - 3.18 us
     - 4.72 us
     - 2.00 us
     - at most 2 us, open
   * - 2.5 V step through 20 fF into every tap
     - last tap within 0.1 % of span (kick_settle)
     - 1496 ns
     - 1578 ns
     - 1378 ns
     - at most 2000 ns

The V0 buffer has cascode compensation, so the gate of its output device
keeps following the supply above the loop's crossover, and a supply step moves
the span by about 2 mV for tens of ns. The buffer itself is back within 0.1 %
of span in under 30 ns. What remains is a slow tail of the core current. At
tt and ss_cold it follows the step up: every tap and v0ref sit up to 1.3 mV
low at ss_cold and come back with the core loop's time constant (about 2.4
us), while the step down settles in under 0.11 us. At ff_hot the tail follows
the step down instead: inside the supply range, a step from 1.98 V down to
1.93 V is the slow one and the step back up settles quickly. The testbench
steps up from the corner's supply and back, so its ff_hot figure, 2.00 us
(1.998 us, inside the row), is for a step from 1.98 V up to 2.03 V, above the
supply range; the trim DACs' feed and switch rail add a little to pg there,
as does each tap's own load. The tail comes from the error amplifier's input
pair, whose well is on vdd, and from pg's wiring capacitance to the
substrate. The attempts to remove it are in the start-up and step tail record,
and the row step_settle stays open.

.. image:: plot_step.png

The kick is settled by the ladder's own RC. The 113-unit segment against the
taps' loads has a slow mode of a few hundred ns, and w_n318, the kernel's centre
weight, takes the longest. Each tap's peak (the larger of the rising and the
falling kick, signed) and its settling time to 0.1 % of span:

.. list-table::
   :header-rows: 1

   * - tap
     - peak, tt
     - settling, tt
     - settling, ss_cold
     - settling, ff_hot
   * - w_p043
     - -44.6 mV
     - 243 ns
     - 282 ns
     - 299 ns
   * - w_p039
     - -46.3 mV
     - 239 ns
     - 277 ns
     - 291 ns
   * - w_p017
     - -46.0 mV
     - 192 ns
     - 225 ns
     - 272 ns
   * - w_0
     - +32.4 mV
     - 280 ns
     - 293 ns
     - 262 ns
   * - w_n097
     - -45.2 mV
     - 1156 ns
     - 1235 ns
     - 1057 ns
   * - w_n318
     - -36.7 mV
     - 1496 ns
     - 1578 ns
     - 1378 ns

.. image:: plot_kick.png

Trim and enable
---------------

Two 6-bit DACs trim the span and V0 once at test, with the codes on pins
(span_b5 to span_b0 and v0_b5 to v0_b0). Each DAC adds a signed current beside
one of the core's mirrors: the span DAC at the diode that sets the ladder's
source and sink, so no tap ratio moves, and the V0 DAC into Rv0, so every tap
moves with V0 while the span stays. The net current is (2 code - 64) units, so
mid-scale (100000) adds nothing and each code step is a fixed fraction of the
core current. Both DACs are NMOS units on a gate node of their own, fed from
pg; the top three bits are thermometer coded into seven segments of 8 units,
and the switches swing between vss and a rail (vc) held by one core unit of
current and 1 pF, so a one-step change, even through the MSB carry where the
most switches change over, moves every tap from its old value towards its new
one, leaving the band between them by at most 0.027 % of span (trim record;
the table below, row trim_load_excursion). A change of both codes by many
steps does not: V0 settles before the span, which first moves the wrong way,
so a tap can pass its new value before it settles (w_n318, by far the most,
when both codes move the same way), and such a change settles more slowly
than the carry.

The steps below come from the trim_steps testbench: both DACs stepped
together through all 64 codes in one sweep of the whole circuit, 30 mismatch
samples at tt, each step in % of the sample's mid-scale value, judged as 3
sigma about the mean (CI run named under Results). Without mismatch (trim record) the span
step is 0.137 % and the V0 step 0.102 % at tt.

.. list-table::
   :header-rows: 1

   * - trim, 3 sigma of 30 samples at tt
     - largest step (high end)
     - smallest step (low end)
     - code 000000 (high end)
     - code 111111 (low end)
     - project rows
   * - span
     - 0.192 %
     - 0.075 %
     - -4.24 %
     - +4.10 %
     - steps at most 0.3 % and above 0.01 %, ends beyond -4 and +4 %
   * - V0
     - 0.149 %
     - 0.058 %
     - -3.15 %
     - +3.04 %
     - steps at most 0.2 % and above 0.01 %, ends beyond -3 and +3 %

Every sample is monotonic: the smallest step of any of the 30 samples is
0.079 % (span) and 0.061 % (V0), from each sample's post output in the same run.
At ss_cold and ff_hot the steps are within -1.9 and +1.4 % of their tt
value (trim record), so the trimmed rows below hold at every corner.

To trim a part, measure its span and V0 at 27 C and 1.8 V with both codes at
mid-scale, then move each code by the rounded ratio of its error to its step.
For example, a part that reads a span of 404.6 mV is 1.15 % high, which is
8.4 steps of 0.137 %, so its span code is 32 - 8 = 24 (011000) and its span
becomes about 400.2 mV. If it reads V0 = 894.5 mV, that is 0.61 % low, 6.0
steps of 0.102 %, so its V0 code is 32 + 6 = 38 (100110) and V0 becomes about
900.0 mV. The trim bench does exactly this for 30 mismatch samples at each
process corner (with each sample's own measured steps) and judges the result
there and at the corner's own temperature and supply.

Trimmed figures, 3-sigma ranges of 30 mismatch samples at each process corner
(trim testbench, CI run named under Results):

.. list-table::
   :header-rows: 1

   * - corner
     - span at 27 C, 1.8 V
     - V0 at 27 C, 1.8 V
     - span at the corner
     - V0 at the corner
   * - tt
     - 399.5 to 400.5 mV
     - 899.0 to 901.0 mV
     - as at 27 C
     - as at 27 C
   * - ss_cold
     - 399.5 to 400.6 mV
     - 899.1 to 901.1 mV
     - 398.7 to 400.8 mV
     - 897.0 to 902.3 mV
   * - ff_hot
     - 399.4 to 400.5 mV
     - 899.4 to 900.9 mV
     - 398.3 to 400.1 mV
     - 896.1 to 900.6 mV
   * - project row
     - 398 to 402 mV
     - 895.5 to 904.5 mV
     - 396 to 404 mV
     - 891 to 909 mV

Before trim the same 90 samples ranged from 395.6 to 409.5 mV (span) and 886.4
to 915.4 mV (V0), lowest to highest, and the picked codes from 15 to 40
(span) and 16 to 47 (V0). At the end codes the source, the sink and the
buffer keep their room (trim_ends testbench): vdd - w_p043 is at least
0.632 V (ss_cold, both codes 111111), w_n318 at least 0.451 V (ff_hot, span
111111 with V0 000000, where the sink's cascodes were biased for 0.45 V) and
vdd - w_0 at least 0.689 V (ss_cold), while Isrc/Isink stays within 0.064 %.
At the two end pairs (span 000000 with V0 111111, and span 111111 with V0
000000) the drift is at most 25.0 ppm/C and psrr_dc at least 61.4 dB (rows
drift_ends and psrr_dc_ends, both at ss_cold with span 000000).

A code change on a running circuit, both codes 100000 to 011111 (the MSB
carry, where the most switches change over) with 1 ns edges and back
(trim_load testbench):

.. list-table::
   :header-rows: 1

   * - corner
     - furthest any tap leaves the band between its old and new value
     - every tap within 0.1 % of span of its final value
   * - tt
     - 0.023 % of span
     - 1.47 us
   * - ss_cold
     - 0.018 %
     - 1.56 us
   * - ff_hot
     - 0.027 %
     - 1.36 us
   * - project row
     - at most 0.05 %
     - at most 10 us

.. image:: plot_trim_load.png

With en low, pg is held at vdd, which turns off every mirror, the error
amplifier, the buffer's bias and both DACs. The buffer's output device is held
off, w_0 is pulled to vss, and every tap follows through the ladder, which
then carries no current. The start-up is gated too, so that it does not kick
pg while va and its replica sit at vss. When en rises on a settled supply the
start-up is released and starts the core.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current with en low (idd_off)
     - en rising to every tap within 1 % of span, mid-scale (enable_start)
     - the same, span 000000 with V0 111111
     - the same, span 111111 with V0 000000
   * - tt
     - 0.51 nA
     - 15.9 us
     - 15.8 us
     - 15.3 us
   * - ss_cold
     - 0.18 nA
     - 17.9 us
     - 14.2 us
     - 16.3 us
   * - ff_hot
     - 51.6 nA
     - 15.1 us
     - 15.5 us
     - 15.0 us
   * - project row
     - at most 1 uA
     - at most 50 us
     - at most 50 us
     - at most 50 us

The figures come from the enable testbench in the CI run named under Results:
vdd settled from the start, en low for 50 us (idd_off is the mean from 30 to
50 us), then en rising in 5 ns behind 1 kOhm, and the same again at the two
end pairs, where the DACs' gate node g must charge before their current is
right. At ff_hot most of idd_off is the buffer's output device leaking at VSG
0 into the w_0 pull-down. The start-up on a supply ramp is unchanged by en,
which is then tied high.

Trim register
-------------

The codes are held by a small register beside the macro (rtl/farl_trim.sv),
which the column processor loads over a three-wire serial port. Its outputs
drive span_b5 to span_b0 and v0_b5 to v0_b0 directly, and they change only
on a load edge or at reset. en is not in the register.

The codes are volatile. rst_n, from the column processor's power-on reset,
puts both codes at mid-scale (100000), the untrimmed circuit. The column
processor keeps each part's trimmed codes in its own storage and loads them
again after every reset, and the taps run at mid-scale until then. rst_n
must be held low through the supply ramp, so that the register starts from
its reset and not from whatever its flops powered up in. The taps follow a
load edge at once: after a one-step change through the MSB carry, where the
most switches change over, every tap is within 0.1 % of span of its final
value 1.56 us after the code pins change at the worst corner (ss_cold,
trim_load testbench, table in the trim section). Larger code changes are
not timed by a testbench of their own. Such a change carries the taps out of
the band between their old and new values, w_n318 past its new value when
both codes move the same way, by more than the tolerance that the carry
meets, and it settles more slowly than the carry, so the taps are to be used
only once they have settled. The co-simulation loads the example word below
and judges the taps about 59 us after its load edge (row cosim_step).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - timing
   * - rst_n
     - in
     - asynchronous reset, active low; both codes to 100000
     - low through the supply ramp; released while trim_clk is low, at
       least 40 ns before the next rising edge (a release 1 to 10 ns after
       a falling edge gives that)
   * - trim_clk
     - in
     - serial clock, rising edge active
     - 10 MHz at most, 50 % duty cycle, idle low between words
   * - trim_data
     - in
     - serial data, shifted in on a rising trim_clk with trim_load low
     - launched 1 to 10 ns after the falling trim_clk
   * - trim_load
     - in
     - high on a rising trim_clk copies a whole word to the codes
     - launched 1 to 10 ns after the falling trim_clk
   * - span_code, v0_code
     - out
     - 6 bits each, to the code pins
     - static between loads

A word is twelve bits, span_code[5] first and v0_code[0] last, followed by
one clock with trim_load high. For example, span code 011000 (8 steps below
mid-scale) and V0 code 100110 (6 steps above), the worked example of the trim
section, go in as 0, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0 on twelve rising edges of trim_clk with trim_load low, and
trim_load is then raised for a thirteenth edge. A load edge is taken only
when a whole word has come in since the last load edge or reset:

.. list-table::
   :header-rows: 1

   * - before the load edge
     - codes after it
   * - no bit since the last load edge or reset
     - unchanged
   * - a short word (1 to 11 bits)
     - unchanged
   * - a long word (13 bits or more)
     - the last twelve bits sent
   * - any of these, with trim_data high or low on the load edge itself
     - as above; trim_data is not used on a load edge

The logic testbenches load every code this way, and check reset, short,
long and back-to-back words and that no output moves away from a load edge
or reset (row logic_failures). The planted faults trim_bit_order (a shift
that takes its bits in the wrong order) and trim_short_word (a load taken
after eleven bits) each fail them. The cosim testbench runs the register in
ngspice's d_cosim beside the whole circuit (rows cosim_reset_span,
cosim_reset_v0, cosim_load, cosim_step, cosim_step_v0).

The register is hardened by the kit's stock OpenROAD flow on sky130_fd_sc_hd
(``python3 -m farl.flow_bench``, flow/), timed at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) corners with a 5 % derate and a 100 ns trim_clk.
The fast Liberty view is at 1.95 V, under the 1.98 V supply limit, because
the kit has none above it. The same bench runs the flow's KLayout DRC and
the logic testbenches on the routed netlist with the kit's cell models.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - project row
   * - routing violations, KLayout DRC markers, antenna violations
     - 0, 0, 0
     - at most 0
   * - unconstrained endpoints and ports
     - 0
     - at most 0
   * - worst setup slack, slow / fast
     - 37.52 / 38.99 ns
     - at least 0
   * - worst hold slack, slow / fast
     - 0.84 / 0.24 ns
     - at least 0
   * - failed checks of the logic testbenches on the routed netlist
     - 0
     - at most 0
   * - block area (die), cell area
     - 2,310 um2, 1,338 um2
     - reported

These figures are from the flow bench in the CI run named under Results (its
command log gives the cell area), and equal those of commit 4cf9205 in the
flow record. LVS of the routed block is open, since the flow's own
LVS fails as installed, and the gate-level testbenches stand in for it.

Model
-----

``model/farl_model.va`` is a DC model for system simulation. Each tap is a
voltage source behind its own output resistance:

    v_tap = V0(T, vdd) + r_tap x span(T, vdd)

    span(T, vdd) = s0 (1 + a dT + b dT^2)(1 + p (vdd - 1.8))(1 + ks (span_code - 32))

    V0(T, vdd) = v00 (1 + v0a dT + v0b dT^2)(1 + v0p (vdd - 1.8))(1 + kv (v0_code - 32))

with dT = T - 27 C, and each code read as a number from 0 to 63, so that
mid-scale (100000) is 32 and leaves both factors at 1. The supply draws
idd0 + gdd (vdd - 1.8). The en and code pins are inputs that draw no current
and read high above half the supply.
With en low every tap goes to vss and the model draws no supply current. The
model holds no noise, no dynamics and no start-up, and is valid only inside
the operating conditions above.

The model testbench (``python3 -m farl.model_bench``, the command bench model
of ``signoff/farl.toml``) makes the parameters at each corner from the
extracted core. It sweeps -20 to 85 C in 7.5 C steps at 1.62 V, 1.98 V and the
corner's own supply, fits s0, a, b (and v00, v0a, v0b) through -20, 32.5 and
85 C, takes r_tap at 27 C, p and v0p from 10 mV supply steps, and each output
resistance from a small load current (20 nA on the ladder taps, 1 uA on w_0).
ks and kv, the relative change a code step, come from both trims at codes
000000 and 111111 at 27 C; the DACs are linear in the code (see Trim and enable).
It then runs the compiled model in ngspice at the same other points, 12
temperatures at each supply: 36 points at tt, and 24 at ss_cold and ff_hot,
whose own supply is one of the two ends. It prints the model's worst span error, the
gap between the model's and the transistors' box drift, the model's worst tap
error at 27 C and the record's zero-crossing shift.

.. list-table::
   :header-rows: 1

   * - corner
     - parameter card
     - s0 (mV)
     - a (1/C)
     - b (1/C2)
     - p (1/V)
   * - tt
     - model/farl_model_tt.inc
     - 403.33
     - -2.81e-6
     - -5.38e-7
     - -4.40e-4
   * - ss_cold
     - model/farl_model_ss_cold.inc
     - 403.71
     - -4.59e-6
     - -5.37e-7
     - -7.06e-4
   * - ff_hot
     - model/farl_model_ff_hot.inc
     - 403.00
     - -1.21e-6
     - -5.37e-7
     - -2.53e-4

The cards are written by ``make model`` into build/model/ and copied into
model/ by ``make params``. The sign-off run checks that the committed cards
equal the ones just fitted. To use the model in ngspice:

::

    openvaf model/farl_model.va -o farl_model.osdi

    * in the deck
    .include model/farl_model_tt.inc
    * en high, both codes at mid-scale (100000)
    Nref vdd 0 w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vdd vdd 0 0 0 0 0 vdd 0 0 0 0 0 farl_tt

    * in .control, before the first analysis
    pre_osdi farl_model.osdi

The card's model name is farl_<corner>. Use the card of the process corner
being simulated, and let the simulator's temperature and the supply node drive
the rest.

Record
------

The record (``python3 -m farl.record TAPFILE`` from the repository's root)
shows what the realised kernel does to an image. It builds a
128 x 128 step edge tilted 5 degrees from vertical, so that the rows sample
every sub-pixel phase, and convolves it with the ideal kernel and with the
kernel that the model's taps give at each corner (weight = (v_tap - v_w_0) x
0.318310 / 400 mV). The figure zc_shift_px is the largest shift of a row's zero
crossing between the two. A kernel scaled as a whole has the same crossings, so
the record sees only ratio errors, not the span's own error. The realised
kernels move the crossings by 0.0091 to 0.0099 px. Each of the four taps
whose error is not zero (0.03 to 0.08 % of span, from whole units and the
source-to-sink ratio) adds 0.002 to 0.003 px at ff_hot. One unit off on w_p017
would shift them by 0.026 px.

The tap file holds one line per tap, ``NAME = VOLTS``, for all six taps in any
order (lines starting with ``*`` or ``#`` are comments). An example with the
nominal taps:

.. code-block:: text

    w_p043 = 0.954134649
    w_p039 = 0.949251359
    w_p017 = 0.921978574
    w_0 = 0.900000000
    w_n097 = 0.778694355
    w_n318 = 0.500000000

The record prints ``zc_shift_px = ...`` and exits 1, with the reason on stderr,
when a tap is missing, repeated, unknown or not a finite number.

Sign-off
--------

The specification itself has no logic. The trim register's testbenches and
flow are command testbenches of ``signoff/farl.toml`` (logic, cosim, flow), and
its planted fault is trim_bit_order. In the CI run named under Results, ``signoff/farl_core.toml``
ended SIGNOFF PASS and ``signoff/farl.toml`` SIGNOFF OPEN, because the project
rows step_settle and v0_hi miss and stand in ``signoff/pending``. Every other
row of both configurations is met, and all four planted faults are caught. No
release run was made, since a release needs nothing open.

.. list-table::
   :header-rows: 1

   * - configuration
     - checks passed
     - not applicable
     - faults caught
   * - signoff/farl.toml
     - lock, rebuilt (three model cards), spec (53 of 55 items, step_settle
       and v0_hi open)
     - logic, liberty, arcs, reference (no Liberty, the rows judge the
       transistors and the model), goals (none bounded)
     - q2_open (spec:drift), w_p017_low (spec:model_tap), trim_bit_order
       (spec:logic_failures)
   * - signoff/farl_core.toml
     - lock, pex, lvs, spec (core_span), drc (Magic and KLayout)
     - lef, rebuilt, goals
     - ladder_unit_misstrapped (lvs)

The rows step_settle (see In use) and v0_hi (see Trim and enable) stay in
``signoff/pending``, and so does one listed miss of the start-up test with a
planted offset, whose span ends 0.03 mV over 420 mV. V0's spread under mismatch, about 7 mV sigma, misses the
3 mV we aimed at, while its row v0_mismatch is met. That spread comes from
v0ref, the core current into Rv0, which follows the span, and the cascode
compensated buffer adds 2.3 to 2.7 mV sigma of its own offset. The stretch row
psrr_100k, missed before the buses were reordered, is now met at every
corner.
