Trim register through the stock flow
====================================

The trim register (rtl/farl_trim.sv) is hardened by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on the sky130hd platform
(sky130_fd_sc_hd), from the RTL to a routed, filled block with its GDS. The
block is 48.06 um square and the macro will place it as one cell. We keep
only our own configuration in flow/ and point the flow at it, so no file of
the flow is copied into the repository.

``python3 -m farl.flow_bench`` runs the flow in ``$SIGNOFF_DIR`` if set, else
in build/flow, checks the routed block, and prints its figures. It runs three
steps, one after the other:

1. ``make -C $FLOW_HOME DESIGN_CONFIG=flow/farl_trim.mk WORK_HOME=<run
   folder> NUM_CORES=2 finish``, so every product (logs/, reports/, results/,
   objects/ and flow.log) lands in the run folder.
2. ``make ... drc``, the flow's own KLayout DRC of the final GDS, with
   KLAYOUT_DRC_FILE pointed at a copy of the platform's deck in objects/ whose
   ``threads(4)`` is made ``threads(1)`` (drc.log).
3. The register's two logic testbenches on the flow's final netlist
   (results/.../6_final.v) with the kit's cell models, in gates/.

ORFS skips a stage whose outputs exist, so the bench empties those folders
before each run. A make above the bench (make check) would pass its -j down
into ORFS, whose Makefile is not safe in parallel, so the bench clears
MAKEFLAGS and its relatives for every make it starts (failure note 25).
``--read FOLDER`` reads a finished run again without running it. In
signoff/farl.toml it is the command bench flow, with ``no_corners``, because
the flow runs its own two corners. Benches share no results, so the
gate-level run belongs to this bench and not to the logic bench.

Flow
----

The flow synthesises with Yosys (read_slang), floorplans from a utilisation,
places tap cells and the stock power grid, places the pins and the cells,
buffers every port, builds the clock tree, repairs timing, routes globally and
in detail, fills, and extracts the routed block with OpenRCX for its final
timing. The files in flow/ are:

.. list-table::
   :header-rows: 1

   * - file
     - role
   * - farl_trim.mk
     - the design configuration (DESIGN_CONFIG)
   * - farl_trim.sdc
     - clock, derate, drive, load and port budgets
   * - post_cts.tcl
     - POST_CTS_TCL: the SDC again against the built tree, repair_timing and
       detailed placement
   * - corners.tcl
     - POST_FINAL_REPORT_TCL: worst setup and hold slack at each corner into
       reports/.../6_corners.rpt, and OpenSTA's ``check_setup -verbose
       -unconstrained_endpoints -no_input_delay -no_output_delay`` into
       reports/.../6_unconstrained.rpt
   * - padding.tcl
     - conb_1 padding, run ahead of detailed placement, the clock tree and
       global routing

The bench reads its figures from the flow's own files under
``<run folder>/{logs,reports}/sky130hd/farl_trim/base``:

.. list-table::
   :header-rows: 1

   * - figure
     - file and key
   * - routing_violations
     - logs/.../5_2_route.json, detailedroute__route__drc_errors (the count
       after the router's last iteration), which must equal the number of
       entries in reports/.../5_route_drc.rpt
   * - drc_errors
     - reports/.../6_drc.lyrdb, the markers (item elements) of KLayout's
       report database, each of a category the report defines
   * - antenna_violations
     - logs/.../5_2_route.json, detailedroute__antenna__violating__nets (the
       router's last antenna check), which must equal the nets named in
       reports/.../drt_antennas.log (empty when there are none)
   * - unconstrained_endpoints
     - reports/.../6_unconstrained.rpt, the sum of the counts check_setup
       states, each of which must match the items it lists below it
   * - slack_slow_ns, hold_slack_slow_ns, slack_fast_ns, hold_slack_fast_ns
     - reports/.../6_corners.rpt, one line a corner
   * - gate_failures
     - gates/farl_trim_tb.log and gates/farl_trim_reset_tb.log, read as the
       logic bench reads its own, pinned counts included
   * - area_um2
     - logs/.../6_report.json, finish__design__die__area
   * - cell_area_um2
     - logs/.../6_report.json, finish__design__instance__area__stdcell

The stock metrics give only the worst slack over all corners, so corners.tcl
asks OpenSTA for each corner (``worst_slack -corner``) in the final report's
own session, on the extracted parasitics. The bench also checks that the
worst of the two corners equals the stock finish__timing__setup__ws and
finish__timing__hold__ws within 1 ps. A slack of 1e29 ns or more at
either corner means no path was timed (OpenSTA gives about 1e39 then), and
fails the bench. Any tool failure, missing file, unparsed figure or
disagreement ends the bench with exit 1 and no figures. The GDS and the
netlist (results/.../6_final.gds, 6_final.v) must exist as well.

check_setup writes nothing when everything is constrained, so corners.tcl
closes the report with the line ``end of check_setup``, and the bench fails
a report without it. A port left out of set_input_delay still leaves the
other paths with their slack and gives no warning of its own: in a scratch
OpenSTA session on the routed block of an earlier run with the same
netlist (build/scratch/flow1), with trim_data's input
delay deleted from its SDC, the slow corner's worst setup slack was
37.81 ns, and check_setup listed trim_data as an input port missing
set_input_delay, which the bench counts. The same block read with no SDC at
all gave a worst slack of 1e39 ns and 56 unconstrained items (4 inputs, 12
outputs and 40 endpoints). Both reports are test cases of the bench.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - CORNERS
     - slow fast
     - the stock flow repairs only the corners it loads
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - the slowest standard view that covers 85 C and 1.62 V
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the fastest standard view; it covers -20 C, and the kit has no view at
       1.98 V
   * - SYNTH_HDL_FRONTEND
     - slang
     - the register is SystemVerilog
   * - ABC_AREA
     - 1
     - at 10 MHz the speed mapping only buys larger cells (20 mux2_4 in place
       of 50 nand2_1 and an inv_1), 110 um2 more of cells (scratch runs
       build/flow_u60 and build/flow_area, since removed)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 60, 0.75
     - a small die, which the router still clears in three iterations
   * - CORE_MARGIN
     - 2 um
     - a strip between the rows and the die edge, where the pins sit
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with margin against the difference between the
       flow's estimate and the extracted block
   * - SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the port budgets must follow the built tree, so the repair after CTS is
       ours
   * - FARL_SDC
     - flow/farl_trim.sdc
     - the flow erases SDC_FILE before CTS, so post_cts.tcl finds the SDC
       under this name
   * - NUM_CORES
     - 2
     - CI shares its cores with the ngspice runs

post_cts.tcl sets ``::clock_tree_built 1``, sources the SDC again, sets the
clock propagated, estimates the placement parasitics, runs the stock
``repair_timing_helper`` (setup and hold, with the margin above) and
legalises with ``detailed_placement``. The conb_1 padding (one site each
side) keeps a tie cell from abutting cells that break npc.2 in the GDS. The
router does not see that rule. The present netlist has no tie cell, so the
padding is a guard for a later RTL change.

Checks of the routed block
--------------------------

The platform's KLayout deck (platforms/sky130hd/drc/sky130hd.lydrc) has its
back-end and grid rule groups on and its front-end group off, as installed.
The transistor layers are the kit's own cells, and the deck's front-end
rules are left as the flow sets them. We run the deck on one thread because
the machine's cores go to the ngspice runs. On a scratch copy of the routed
GDS with a 0.1 um met1 strip and two met2 shapes 0.1 um apart added by
gdstk, the deck gave one m1.1 and one m2.2 marker (scratch folder
build/scratch, drc_case.lyrdb, kept as a test case).

The flow's ``make lvs`` fails as installed. On a copy of an earlier run at commit
c9183d7, whose block is the same as the one below (/tmp/reg_lvs), KLayout
stopped while reading the platform's cell CDL, at
sky130_fd_sc_hd__macro_sparecell, with "Pin count mismatch between circuit
definition and circuit call: 6 expected, got 7", before any comparison. In
its place the gate-level run checks that the routed netlist does what the
RTL does. The netlist is compiled with the kit's sky130_fd_sc_hd.v and
primitives.v, with FUNCTIONAL (the cells' UDP models, without the specify
blocks whose delayed nets Icarus would leave undriven) and UNIT_DELAY=#1 (one
nanosecond from clock to output in every flop), and without USE_POWER_PINS,
since the flow's netlist has no supply pins. It runs both logic testbenches
unchanged, so the gate-level run checks exactly what the RTL run checks. On
a scratch copy of the netlist with the output buffers of span_code[0] and
span_code[1] exchanged, the two testbenches found 128 and 6 failures
(/tmp/reg_mut/gates_swapped). That shows the netlist against the RTL, not
the GDS against the netlist, so LVS of the block stays open until the
drawn macro is checked by signoff's own Magic and netgen.

Constraints
-----------

trim_clk is a 100 ns clock (10 MHz), idle low. The column processor
launches trim_data and trim_load 1 to 10 ns after the falling edge, so they
have 40 ns or more to arrive. rst_n is released by the column processor the
same way, and we time it with recovery and removal checks rather than as a
false path. That keeps the reset net bounded and repaired like the data.
Every input but the clock takes the budget (``all_inputs -no_clocks``), so
a port added later cannot go untimed.

The 5 % derate is in the SDC, as ``set_timing_derate -early 0.95`` and
``-late 1.05`` with no further options, so it applies to cell and net delays,
on data and clock paths, at both corners. write_sdc carries it into every
later stage's SDC. To see that it is in force, a scratch OpenROAD session
read one routed block (an earlier run in build/flow_u60, at 60 % with the
speed mapping, since removed) and took the derate off: the fast corner's hold
slack rose from 0.268 to 0.284 ns and the slow corner's setup slack from
37.489 to 37.642 ns. With the derate on, that session gave exactly the
flow's own figures.

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - trim_clk
     - period 100 ns, uncertainty 0.25 ns setup and 0.05 ns hold
     - the serial port's clock from the column processor
   * - trim_data, trim_load, rst_n (every input but trim_clk)
     - input delay from the falling edge, 1.0 ns min and 10.0 ns max
     - the column processor's launch window
   * - span_code, v0_code
     - output delay 0 ns min and 50 ns max
     - static levels into the trim DACs' drivers, settled within half a
       period of the load edge
   * - every input
     - driving cell sky130_fd_sc_hd__buf_2
     - a small on-chip driver
   * - every output
     - load 0.02 pF
     - one DAC driver inverter (about 4 fF) and up to about 150 um of wire in
       the macro

The budgets are written with ``at_mean_arrival`` from /opt/signoff/sdc.tcl,
which gives ``-clock trim_clk`` before the tree and adds a ``-reference_pin``
at the register nearest the tree's mean arrival after it. A budget then counts from the registers' clock, as signoff
counts it, and does not move with the tree.

Results
-------

The run below is ``signoff sim signoff/farl.toml flow --out
build/scratch/flow`` at commit 4cf9205, run folder
build/scratch/flow/spec/flow/tt. The whole bench took 80 s (80 s for the
command): 72 s for the flow on 2 threads, 7 s for the KLayout DRC on one
thread, and under a second for the gate-level testbenches. Of the flow's
stages, the clock tree took 4 s, global routing with its repair 9 s,
detailed routing 18 s, and each other stage one or two seconds.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - row
     - limit
   * - routing_violations
     - 0
     - flow_drc
     - at most 0
   * - drc_errors
     - 0
     - flow_klayout_drc
     - at most 0
   * - antenna_violations
     - 0
     - flow_antenna
     - at most 0
   * - unconstrained_endpoints
     - 0
     - flow_unconstrained
     - at most 0
   * - slack_slow_ns
     - 37.520
     - flow_slack_slow
     - at least 0
   * - slack_fast_ns
     - 38.993
     - flow_slack_fast
     - at least 0
   * - hold_slack_slow_ns
     - 0.8378
     - flow_hold_slow
     - at least 0
   * - hold_slack_fast_ns
     - 0.2388
     - flow_hold_fast
     - at least 0
   * - gate_failures
     - 0 (769 and 60 checks)
     - flow_gate_failures
     - at most 0
   * - area_um2
     - 2309.76
     - flow_area
     - stretch, no limit
   * - cell_area_um2
     - 1337.53
     - none
     -

The final report counts no slew, capacitance or fanout violation, and
repair_timing found no setup or hold violation to fix at either corner.

From the run's final report (reports/.../6_finish.rpt), the worst setup
path runs from trim_load into v0_code[4] at the slow corner, so the serial
port could run several times faster. Recovery of rst_n comes next, 38.80 ns
at the slow corner, and removal has 50.51 ns. The worst hold is a code
flop's own hold loop (v0_code[2] into itself), 0.24 ns at the fast corner.

The netlist has 24 sky130_fd_sc_hd__dfrtp_1 and 4 dfstp_1 (the bits that
reset to 1: shift bits 11 and 5 and the two code MSBs), 60 nand2_1, 12
nand4_1 and 19 other gates for the load multiplexers and the counter, a
clkdlybuf4s15_1 on trim_data, trim_load and each of the 12 outputs, two
buf_2 for rst_n and its fanout of 28 flops, one more on trim_load's fanout,
and three clkbuf_8 in the clock tree.
The block grew from 1501 um2 (900 um2 of cells) with the five-bit register
to 2310 um2 (1338 um2 of cells) with the twelve-bit one and its counter.

Limits of this run
------------------

The block is judged by the flow and its own KLayout deck. The GDS has not
been through Magic DRC or any LVS, and signoff does not time it, since logic
gets no configuration of kind block here. The gate-level run uses unit
delays, not the Liberty timing, which the flow's slack figures cover. Both
corners use the one set of OpenRCX rules that the platform gives. The fast
view is at 1.95 V, under the project's 1.98 V, because the kit has no faster
one. The pins are where the flow's pin placer put them, which the macro's
floorplan will fix.
