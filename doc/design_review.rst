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
     - rows tap_err and tap_err_n097 at ss_cold; the forced case in the
       crossings record (doc/crossings.rst)
     - met; forced to V0 3 % low and span 5 % high at ss_cold, the tap error
       stays at 0.080 % and the sink cascode keeps 197 mV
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
     - The source is now mirrored from its own diode, which a third copy of
       Ndio feeds, so I_src / I_sink is two pairs of identical strings (see RV1
       below). The dc bench prints the ratio as isrc_isnk_pct: sigma 0.249 % in
       300 ss_cold samples, under the plan's 0.45 %.
     - rows tap_err, tap_err_p043 and tap_err_p039 at every corner
     - met
   * - DR7
     - Headroom was taken from nominal taps.
     - risks span, tap_err
     - Source cascode and pcas sized at ss_cold (M1 VSD 0.4 V, Psrc cascode with
       0.63 V in all).
     - crossings record (doc/crossings.rst)
     - met; the worst source cascode keeps 271 mV (104 mV over vdsat) at ss
       with low resistors, 85 C and 1.62 V, and the worst sink cascode 87 mV in
       the forced case there, with the tap error unchanged
   * - DR8
     - A C-only extraction shows no link resistance between segments.
     - risks tap_err unseen
     - Every link drawn alike, reported by the layout script.
     - ``tests/test_links.py``; extracted tap_err
     - met; every link of every string is the same met2 bar (2.113 ohm), see
       DR15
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
     - area reported by signoff (README)
     - met; Rv0 is 136 units in the core resistor array, and farl_core's area is
       reported with every figure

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
     - Every unit's link is drawn alike, and the layout script reports the
       link and end wiring resistance of each string (DR15). The first plan, to
       add link resistance to the extracted netlist, could not match the
       schematic.
     - ``tests/test_links.py``
     - fixed
   * - R5
     - The 3-sigma of a worst-tap magnitude understates a zero-mean tap error.
     - risks tap_err
     - Each tap's signed error is printed.
     - project rows tap_err_p043, _p039, _p017, _n097 (3-sigma range within
       +-0.5 %, every corner); the locked row stays
     - fixed

Findings on the drawing plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - DR11
     - Once the core runs extracted, a fault patched into a schematic alone
       changes nothing that is simulated, and can break LVS.
     - fault not caught
     - The circuit fault patches design/farl_bgcore.sp and the layout script
       alike (one Q2 emitter left open), and its build step redraws the GDS. The
       layout fault patches the script alone (the w_p017 tap strapped one link
       early).
     - faults q2_open (spec:drift, signoff/farl.toml) and
       ladder_unit_misstrapped (lvs, signoff/farl_core.toml), each run alone
       with ``signoff run --only``
     - met; q2_open takes the drift to 105.6 to 108.9 ppm/C at the three
       corners, and the misstrapped unit fails LVS on the 11- and 9-unit
       segments
   * - DR12
     - The span moves only about 0.2 % over -20 to 85 C, so a model with no
       temperature term, or one that never sees $temperature, meets
       model_agree's 0.3 % at every corner.
     - false pass
     - Project row model_drift: the model's box drift within 3 ppm/C of the
       transistors', worst over both supply ends and the corner's own supply.
       The compiled model runs at every check temperature of the bench.
     - row model_drift; ``tests/test_model.py`` runs the compiled model against
       a recorded tt sweep with a and b forced to zero (model_err_pct 0.158 %,
       a pass, drift gap 19.6 ppm/C, a fail) and a patched copy of the model
       that never sees the temperature (also a fail)
     - met; 0.23 to 0.38 ppm/C at the three corners (CI run of 582eae6)
   * - DR13
     - w_p017 one unit low leaves the span, and so model_err_pct, unchanged,
       and the model copies r_k from the faulty transistors.
     - fault not caught
     - Project row model_tap: the model's worst tap error against
       w / 0.318310 x span at 27 C, at most 0.2 % of span. The fault
       w_p017_low patches farl/ladder.py, which the ladder's netlist and the
       layout script both read, so LVS still matches.
     - fault w_p017_low (spec:model_tap, signoff/farl.toml)
     - met in the CI run of 582eae6; the clean design reads 0.080 % at
       every corner (w_n097's whole units), the fault 0.556 to 0.558 %
       (caught at all three corners)
   * - DR14
     - An extraction that merged parallel units into one device with m would
       give them one mismatch draw.
     - false pass or fail
     - Counted once in the netlist that signoff simulates
       (build/signoff/farl_core/netlists/farl_core.spice after ``signoff run
       signoff/farl_core.toml``): 859 devices and no m=. That is 680
       res_high_po units (184 ladder and 330 core units, 166 dummies), 75 core
       unit pfets (59 active, 16 dummies), 22 pair fingers (20 active), 27
       nfet_01v8 w=5 l=20 (20 active), 25 pnp (9 active) and one MIM. Every
       unit is its own device.
     - the count above
     - met, no merge
   * - DR15
     - Link resistance added to a C-only extracted netlist cannot match the
       schematic.
     - blocks release
     - Every link between units of every string is the same met2 bar between
       two head stacks, along a row or across a row gap, 2.113 ohm from the
       kit's sheet and contact values. The script prints each string's link per
       unit and its end wiring, counting the straps, tracks and buses that carry
       the string's current. R0's end wiring is the largest share, 9.1 ohm or
       0.074 % of R0, because vq runs straight from R0 into the pnp array.
     - ``tests/test_links.py`` (links within 0.01 % of a unit, end wiring within
       0.1 % of each string, a planted long link and a missing string both fail)
     - met

Findings from the first circuit's results
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - id
     - finding
     - fix, or reason for none
     - covered by
     - state
   * - RV1
     - sigma(I_src / I_sink) near 0.74 % with a systematic part near +0.4 %.
     - Attempt 1: the sink's cascode bias had put both NMOS bottom devices in
       triode (failure note "Ladder sink in triode behind its cascode"). With the
       bias fixed and Ndio and Nsnk at 9 units each (three strings of three), the
       mean is +0.04 % and sigma 0.49 % in 300 ss_cold samples, most of it from
       Psrc against Pref (3 core units a side). Attempt 2: a third copy of Ndio
       (Nfeed) feeds a cascoded PMOS diode (Pdio), and Psrc mirrors Pdio, both
       nine strings of two regular-Vt units (failure note "Source diode out of
       headroom at ff_hot"). sigma is 0.249 % in 300 ss_cold samples, and the
       systematic part is -0.054, 0.000 and +0.024 % at ss_cold, tt and ff_hot.
     - dc bench figure isrc_isnk_pct; doc/part1_record.rst
     - fixed
   * - RV2
     - V0's sigma under mismatch is 8.5 to 9.9 mV.
     - The buffer's load is now pfet_01v8_lvt w=4 l=8 and its offset sigma
       0.85 mV, against 5.6 mV before. V0's sigma is still 6.4 to 6.9 mV,
       because v0ref itself (the core current into Rv0) carries 6.0 to 6.5 mV
       and follows the span.
     - project row v0_mismatch; doc/part1_buffer_record.rst
     - row met; the 3 mV target is missed (pending ``v0_sigma``)
   * - RV3
     - snr has 4.7 dB of margin and psrr_100k (stretch) misses at ss_cold.
     - The resized sink lifted snr to 67.4 dB. A 20 pF MIM from pg to vdd gave
       30.8 dB at 100 kHz in a scratch run but takes 100 x 100 um, so it was not
       kept. At 100 kHz the span's ripple is mostly the V0 buffer's own.
     - rows snr and psrr_100k; doc/part1_record.rst
     - snr met with 7.5 dB of margin; psrr_100k still missed (stretch)
   * - RV4
     - benches/buffer_block.sp is used by nothing.
     - It is the buffer's bench in the crossings, with its pg stand-in corrected
       to one core unit.
     - ``make crossings``; doc/crossings.rst
     - fixed
   * - RV5
     - The nominal span is 403 mV, 0.8 % high.
     - Whole units do not allow centring within 0.3 % without moving the drift:
       k steps in sixteenths, one unit of n1 moves the drift about 12 ppm/C, and
       PMOS strings make k move with temperature. The options and their results
       are in doc/part1_record.rst.
     - row span
     - not changed, 403.2 mV at tt

Findings on the steps beyond the specification
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 15 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - DR16
     - Trim picked at 27 C and 1.8 V cannot hold the span within 0.5 % at
       every corner's own temperature and supply, and the steps row
       contradicted the stated step.
     - breaks the trim rows
     - The trim rows judge 0.5 % at 27 C and 1.8 V and 1 % at each corner.
       Span steps are at most 0.3 %, V0 steps at most 0.2 %, every step above
       zero, and end-code rows give the range. The trim bench picks both codes
       from the sample's mid-scale point and the known step at tt.
     - trim bench (rows trim_span, trim_v0, trim_span_corner, trim_v0_corner,
       30 samples at every corner); trim_steps bench (eight rows at tt)
     - met, but for v0_hi: 15 steps of at most 0.2 % reach +3 % only if every
       one is exactly 0.2 % (``signoff/pending``, trim record)
   * - DR17
     - The register's reset had no source, and en as a register bit would hold
       the taps at vss after the start-up ramp.
     - breaks span, startup
     - rst_n and en are pins, and reset gives the mid-scale codes.
     - the logic bench's reset testbench (row logic_failures); the cosim
       bench's power-up with rst_n low and the serial port idle (rows
       cosim_reset_span and cosim_reset_v0)
     - met
   * - DR18
     - With en low the start-up still kicks pg and pulls about 10 uA.
     - breaks idd_off
     - The start-up is gated by en: an en nfet in series with the kick, the
       always-on pfets on en_b, and sx held low with en low. The buffer's
       output device is held off too (failure note 20).
     - enable bench (rows idd_off and enable_start at every corner); the
       ungated case on a scratch copy pulls 5.9 to 8.0 uA (enable record)
     - met
   * - DR19
     - A kick row at 1000 ns would fail from the start, because the passive
       ladder (113 units against 1 pF taps) has a slow mode of about 220 ns.
     - false fail
     - The row is set at 2000 ns. A lower-impedance ladder comes with the drawn
       macro, aiming at 500 ns.
     - project row kick_settle (every corner, extracted core)
     - met; see Results in the README for the figures of the CI run
   * - DR20
     - On the macro drawn whole and extracted flat, pg_amp merges with pg and
       out and fb with w_0, so the stability probes cannot go in.
     - blocks the macro's stability rows
     - Each loop's join stays a named two-terminal strap in both views.
     - stab_core and stab_buf on the extracted macro
     - open, belongs to the drawn macro

Findings from the drawn core, the model and the datasheet
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - id
     - finding
     - fix, or reason for none
     - covered by
     - state
   * - RV6
     - ``make`` fails on a fresh clone, because ``function`` simulates the
       extracted core without drawing it. The README did not say what
       ``$PYTHON_EXE`` is, the datasheet did not give the record's command
       line, and a descending drift sweep was reported as not reaching the
       temperature ends.
     - ``function`` and ``crossings`` depend on ``layout``. The README says
       what ``$PYTHON_EXE`` is, the datasheet gives ``python3 -m farl.record
       TAPFILE`` with the tap file's format, and the drift post names a
       descending sweep.
     - the CI run, which starts with ``make check`` on a clean clone;
       ``tests/test_measure.py`` (descending sweep)
     - fixed
   * - RV7
     - Every bus of the drawn core was drawn and labelled as a port, in
       alphabetical order, so vb had 79.7 fF to vdd and x1 48.7 fF into
       w_p043.
     - Only the ports are labelled and reach the top edge. Buses and tracks
       follow one order with vss shields between the nets that follow vdd and
       the quiet ones, and va and vb have identical neighbours (failure note
       "Every bus of the drawn core drawn as a port").
     - ``tests/test_layout_ports.py``; rows stab_core and psrr_100k
     - fixed; vb 6.0 fF to vdd, x1 0.3 fF to w_p043
   * - RV8
     - Span rejection fell to 2.8 dB near 2.5 MHz and a 50 mV supply step
       moved the span by 26 to 28 mV for 3.4 to 5.6 us.
     - Cascode compensation in the V0 buffer (failure note "Span rejection
       lost above the buffer's crossover", V0 buffer compensation record).
       The slow tail is the core's: the pair's well couples the supply edge
       into va and vb, and pg's wiring capacitance to the substrate leaves pg
       behind the supply. Moving the pair's well to its tail, vdd-led buses,
       a compensating cap into vb, two convergence devices and a faster core
       loop were tried (start-up and step tail record) and none was kept.
     - project rows psrr_hf, step_span, step_settle
     - psrr_hf and step_span met; step_settle open (``signoff/pending``)
   * - RV9
     - At ss_cold with a 100 us ramp the kick holds pg about 2 us too long and
       the taps swing from 0.14 to 1.23 V before vdd reaches 1.62 V, unstated;
       nds and nss read 5.5 V for 0.3 us.
     - The datasheet gives every tap's range during power-up and the time
       from which the taps are valid. The 5 V readings are the kit's
       quasi-static charge partition on nodes held only by off junctions,
       not the circuit (failure note "Start-up overshoot and the 5 V reading
       on the NMOS string tops").
     - the start-up and step tail record; row startup
     - stated
   * - RV10
     - Pref and Pv0 sit far from the M1 and M2 centroid, the span's resistor
       ratio spans two arrays, va and vb are sensed at bus junctions, and vdd
       reaches each row through 111 ohm.
     - Fixed in the drawn macro.
     - the drawn macro
     - open, belongs to the drawn macro
   * - RV11
     - The drawn core is 0.221 mm2 for about 0.054 mm2 of devices.
     - The macro aims at 0.10 mm2 for the whole reference.
     - the drawn macro's area
     - open, belongs to the drawn macro
   * - RV12
     - The model holds the taps at 0 V supply, has flat rejection, no noise,
       and a supply current fitted at 27 C alone.
     - Model views come with the macro.
     - the model bench
     - open, belongs to the drawn macro
   * - RV13
     - A code change through the MSB carry collapsed vc and moved every tap
       4.6 mV the wrong way.
     - vc on one core unit of feed with 1 pF, drivers with balanced edges.
     - trim_load (rows trim_load_excursion, trim_load_settle)
     - met: at most 0.027 % of span beyond the band, settled in 1.56 us
       (CI run of commit 396f4a6)
   * - RV14
     - Steps under unit mismatch exceeded their limits in 13 and 28 of 30 DACs.
     - Six bits, top three thermometer coded, steps judged as 3 sigma of 30
       samples.
     - trim_steps with samples = 30
     - met at 3 sigma: span steps 0.075 to 0.192 %, ends -4.24 and +4.10 %;
       V0 steps 0.058 to 0.149 %, ends -3.15 and +3.04 % (CI run of commit
       396f4a6)
   * - RV15
     - Drift and DC rejection were judged at mid-scale only.
     - Drift and psrr_dc at the end-code pairs.
     - rows drift_ends and psrr_dc_ends (the drift and psrr decks with ends = -1, span 000000 with V0 111111, and ends = +1, span 111111 with V0 000000, at every corner)
     - met: at most 25.0 ppm/C and at least 61.4 dB (ss_cold, span 000000;
       CI run of commit 396f4a6)
   * - RV16
     - The out-side switches were not cascodes.
     - vc near 0.9 V puts 0.34 to 0.54 V across them.
     - trim_ends, trim record
     - built
   * - RV17
     - The tap load was 1 pF only near 0.9 V.
     - One load a tap, at least 1 pF over its own range at every corner.
     - tests/test_tapload.py
     - built
   * - RV18
     - Benches that did not measure what they said.
     - Taps model dropped, counts pinned, cosim against the same sample's
       operating points, guard after the reset, both edge orders, one runner,
       each row's source.
     - tests of the logic, cosim, trim, ngspice, measure and results modules
     - built
   * - RV19 to RV21
     - The register reset its shift stage to 0, took short words, and was not
       checked after routing.
     - Twelve bits, mid-scale shift reset, whole-word loads, quarter-period
       launch, gate-level testbenches, flow DRC, antenna and unconstrained
       endpoint counts, fault trim_short_word.
     - logic and flow benches
     - built; the routed block's LVS stays open (flow_lvs)
   * - DR24
     - 3,840 re-parsed operating points would take 24 to 48 minutes of CI.
     - One dc sweep of a decoded code through all 64 codes of both DACs.
     - trim_steps, CI time
     - built; every code step still falls back to gmin stepping (about 50
       to 60 s a sample with KLU, noopiter and itl2=10), and CI stays over
       its 20 minutes (pending ci_time, failure note 36)
   * - RV22
     - Datasheet: model codes centred at 16, all code changes monotonic,
       ff_hot step tail on the up step.
     - Centred at 32; monotonic for one step; ff_hot tail on the down step.
     - model source; scratch step and trim_load runs (commit d2294a7)
     - corrected
