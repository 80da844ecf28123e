Start-up overshoot and the 5 V reading on the NMOS string tops
==============================================================

**Seen.** ``signoff sim signoff/farl.toml startup --corner ss_cold --at temp=-20
--at ramp_us=100`` (commit 5a0b0d8), rerun from its run.sp with more nodes
saved. Once va passes the kick's release point (about vrep + 25 mV, near
77.6 us), sx stays high until about 80.1 us and the kick holds pg at 0.285 V,
a VSG of 1.00 V against 0.87 V settled. Every mirror then runs near twice its
current. idd peaks at 151 uA, w_n318 falls to 0.147 V and w_p043 rises to
1.23 V, and all taps are back within 1 % of span before the source reaches
1.62 V. On the schematic core (``--schematic``) the same run reads nds and nss
at 5.2 V, nfs at 5.3 V, nd_1a at 4.1 V and ncb at 3.5 V for about 0.3 us each,
with no other node above 1.28 V. The extracted core stays under 0.9 V at these
nodes (nds 0.82 V).

**Cause.** The overshoot is the circuit. The comparator's output d2 takes about
2.5 us to rise with its tail fed from a low pg current, and the 2:1 skew's
offset grows once the pair leaves weak inversion, so the kick keeps pulling
after va is high enough. After the release, pg comes back at about 0.04 V/us,
because the amplifier's few uA charge the gate capacitance of every pg-driven
unit (estimated at 50 pF).

The 5 V readings are the transistor model, not the circuit. These nodes are
held only by NMOS terminals and reverse-biased junctions, and no node that
couples to them moves by more than 1.28 V, so nothing in the circuit can take
them to 5 V. The readings survive a 5 ns maximum step, ``method=gear`` and
reltol 1e-5. They disappear when the kit's charge partition (``xpart = 0``,
40/60) is changed to 0/100 in a scratch copy of the models, and nds then peaks
at 0.57 V; a 50/50 partition raises it to 6.4 V. A meter in series with the
string tops showed 0.24 uA leaving their drain terminal while their channel
current was 16 nA and the junctions carried pA. That is the quasi-static model
drawing 40 % of a forming channel's charge from a drain that sits volts above
it, into about 8 fF of node capacitance. In the extracted netlist the wiring
adds tens of fF to these nodes, which is why the extracted run stays low. (The
model's own non-quasi-static option, ``trnqsmod = 1``, was tried too, and it
put pcas at 1.81 V on a 1.62 V supply, so it is no better a reference.)

No junction is usefully forward-biased in any power-up run. The largest
forward biases were 84 mV (amplifier tail and fold nodes above vdd, ss -20 C,
100 us ramp), 35 mV (sx below vss) and 53 mV (pcas above vdd, schematic only).

**Fix.** None needed for the 5 V readings, which are a model artifact. The tap
excursion is real and meets the start-up row, so it is given in the
datasheet; the figures are in ``doc/part4_startup_tail_record.rst``. A faster
release (a comparator biased from its own start-up current rather than pg) or
a kick limited to the low-current state would shorten it. Neither was tried.
