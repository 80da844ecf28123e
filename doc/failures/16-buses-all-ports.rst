Every bus of the drawn core drawn as a port
===========================================

**Seen.** The extracted netlist of farl_core (commit e0d3a02) gave vb 79.7 fF
to vdd against 5.2 fF on va, and x1, the error amplifier's load gate that
follows vdd, 48.7 fF into w_p043 and 20.2 fF into w_n318. About 60 internal
nets (nd_1a, ps_3a and so on) carried a met3 label like a port.

**Cause.** ``build()`` passed the whole net list as the ports argument of
``buses()``, so the bus order stayed alphabetical, every bus ran to the top
edge and every one was labelled. The channels' tracks followed the same
alphabetical order, which put vb beside vdd in the input pair's and the
cascodes' channels.

**Fix.** Only the twelve ports are labelled and reach the top. One order,
from ``shielded()``, serves the buses and the tracks of every channel: va and
vb each between two vss, then the quiet nets, then a vss shield, then the nets
that follow vdd. vb now has 6.0 fF to vdd and x1 0.3 fF to w_p043, and
psrr_100k at ss_cold went from 29.3 to 34.5 dB with the old buffer. The test
on the built GDS's labels and bus order is ``tests/test_layout_ports.py``.
