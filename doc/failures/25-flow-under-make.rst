Flow stopping halfway under make check
======================================

**Seen.** In the clean-clone CI run of commit bbd28b6 the flow bench stopped
with "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc", and its six rows could not be judged. The same bench run
alone with ``signoff sim`` had routed the block.

**Cause.** CI runs ``make check``, whose ``-j 2`` and jobserver reach the flow's
own make through MAKEFLAGS. ORFS's Makefile is not safe in parallel, so
floorplan started before synthesis had written its outputs.

**Fix.** The flow bench drops MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEOVERRIDES and
GNUMAKEFLAGS from the flow's environment. Under a ``make -j 2 -O`` of its own
the bench then routed the block with the figures of the flow record (scratch
folder /tmp/w/flowtest, 73 s).
