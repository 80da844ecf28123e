Trim register through the stock flow
====================================

The trim register (rtl/farl_trim.sv) is hardened by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on the sky130hd platform
(sky130_fd_sc_hd), from the RTL to a routed, filled block with its GDS. The
block is 38.745 um square and the macro will place it as one cell. We keep
only our own configuration in flow/ and point the flow at it, so no file of
the flow is copied into the repository.

``python3 -m farl.flow_bench`` runs the flow in ``$SIGNOFF_DIR`` if set, else
in build/flow, and prints its figures. It runs ``make -C $FLOW_HOME
DESIGN_CONFIG=flow/farl_trim.mk WORK_HOME=<run folder> NUM_CORES=2 finish``,
so every product (logs/, reports/, results/, objects/ and flow.log) lands in
the run folder. ORFS skips a stage whose outputs exist, so the bench empties
those four folders before each run. ``--read FOLDER`` reads a finished run
again without running it. In signoff/farl.toml it is the command bench flow,
with ``no_corners``, because the flow runs its own two corners.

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
       reports/.../6_corners.rpt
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
   * - slack_slow_ns, hold_slack_slow_ns, slack_fast_ns, hold_slack_fast_ns
     - reports/.../6_corners.rpt, one line a corner
   * - area_um2
     - logs/.../6_report.json, finish__design__die__area
   * - cell_area_um2
     - logs/.../6_report.json, finish__design__instance__area__stdcell

The stock metrics give only the worst slack over all corners, so corners.tcl
asks OpenSTA for each corner (``worst_slack -corner``) in the final report's
own session, on the extracted parasitics. The bench also checks that the
worst of the two corners equals the stock finish__timing__setup__ws and
finish__timing__hold__ws within 1 ps. Any tool failure, missing file,
unparsed figure or disagreement ends the bench with exit 1 and no figures.
The GDS (results/.../6_final.gds) must exist as well.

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

Constraints
-----------

trim_clk is a 100 ns clock (10 MHz). The column processor launches
trim_data and trim_load on the falling edge, so they have half a period to
arrive. rst_n is released by the column processor the same way, and we time
it with recovery and removal checks rather than as a false path. That keeps
the reset net bounded and repaired like the data. The register record asks
for a release with trim_clk idle, 75 ns or more before the next rising edge,
which leaves more room than this budget, so the checks hold under that rule
too.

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
   * - trim_data, trim_load, rst_n
     - input delay from the falling edge, 1.0 ns min and 10.0 ns max
     - clock-to-output and wire from the column processor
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
at the register nearest the tree's mean arrival after it (v0_code[4]'s CLK in
the run below). A budget then counts from the registers' clock, as signoff
counts it, and does not move with the tree.

Results
-------

The run below is ``signoff sim signoff/farl.toml flow --corner tt`` at commit
3db9d5d, run folder build/signoff/farl.sim.flow/spec/flow/tt. The flow took
81 s on 2 threads (82 s for the whole command), of which the stages
themselves took 51 s: 10 s for the clock tree and its repair, 8 s for global
routing with its repair, 16 s for detailed routing, and one or two seconds
for each other stage.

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
   * - slack_slow_ns
     - 37.467
     - flow_slack_slow
     - at least 0
   * - slack_fast_ns
     - 38.944
     - flow_slack_fast
     - at least 0
   * - hold_slack_slow_ns
     - 0.8494
     - flow_hold_slow
     - at least 0
   * - hold_slack_fast_ns
     - 0.2267
     - flow_hold_fast
     - at least 0
   * - area_um2
     - 1501.18
     - flow_area
     - stretch, no limit
   * - cell_area_um2
     - 899.61
     - none
     -

The detailed router started with 6 violations and had none after its third
iteration. The final report counts no slew, capacitance or fanout violation.
repair_timing, after the floorplan, after the tree and after global routing,
found no setup or hold violation to fix at either corner.

The worst setup path at both corners runs from trim_load into shift[8]. It
arrives 62.74 ns into the cycle at the slow corner, 60 ns of that being the
falling edge and the input budget, so the serial port could run several
times faster. Recovery of rst_n comes next, 38.96 ns at the slow corner, and
removal has about 51 ns. The worst hold is the shift register's own chain
(shift[0] into shift[1]), 0.23 ns at the fast corner, which needs no delay
cell. These paths come from a scratch OpenSTA session on the run's final
block, SDC and SPEF, which gave the same worst slacks as the bench.

The cells are 18 sky130_fd_sc_hd__dfrtp_1 and 2 dfstp_1 (the two code MSBs,
which reset to 1), 50 nand2_1 and an inv_1 as the load multiplexers, a
buffer on each of the 13 ports other than trim_clk, one more on rst_n's
fanout of 20, three clock buffers, one dummy clock load from the tree
builder, and 14 tap cells. The flops alone are 503 um2, so the block cannot
go much below its 900 um2 of cells. Fill takes the rest of the 1111 um2 core.
The first run, at 40 % and with the speed mapping (build/flow_try, since
removed), had a die of 2444 um2 and 1013 um2 of cells.

Limits of this run
------------------

The block is judged by the flow alone. The GDS has not been through Magic
or KLayout DRC or LVS, and signoff does not time it, since logic gets no
configuration of kind block here. Both corners use the one set of OpenRCX
rules that the platform gives. The fast view is at 1.95 V, under the
project's 1.98 V, because the kit has no faster one. The pins are where the
flow's pin placer put them, which the macro's floorplan will fix.
