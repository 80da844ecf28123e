Untimed input not counted as an unconstrained endpoint
======================================================

**Seen.** In a scratch OpenSTA session on the routed register (an early run
in build/scratch/flow0), trim_data's input delay was removed and
``check_setup -verbose -unconstrained_endpoints`` printed nothing, while the
worst setup slack stayed near 39 ns. The routed block of a later run
(build/scratch/flow1) read with no SDC at all gave a worst slack of 1e39 ns.

**Cause.** An endpoint is unconstrained only when it has no required time.
trim_data reaches shift[0] through the multiplexer that also feeds the flop
its own output, so that D pin keeps a clocked path and a required time, and
only the path from the port goes untimed. check_setup names such a port
under a separate option.

**Fix.** corners.tcl runs ``check_setup -verbose -unconstrained_endpoints
-no_input_delay -no_output_delay`` and closes the report with a line of its
own, and the flow bench counts every item listed, so a port without a delay
shows in unconstrained_endpoints (trim_data alone gave 1). The bench also
fails a slack of 1e29 ns or more. The SDC now gives the budget to every
input but the clock.
