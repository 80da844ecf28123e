Trim steps 30 % large and mid-scale low
=======================================

**Seen.** On commit 974d706, ``signoff sim signoff/farl.toml dc --corner tt
--samples 0`` (run folder build/dac/dc_firstcut) gave a span of 402.59 mV and
V0 of 900.99 mV at the mid-scale codes. A scratch deck made from that run's
run.sp, with codes 0, 16 and 31 of each DAC (build/dac/hand/first in the wt-dac
worktree), gave a span of 379.40, 402.59 and 425.13 mV and V0 of 867.53, 900.99
and 933.56 mV. The mean steps were 0.366 % and 0.236 % against the 0.283 % and
0.2 % intended. The dc deck with both DACs taken out gave 403.18 mV and
901.94 mV, so mid-scale sat 0.147 % (span) and 0.106 % (V0) low, more than the
0.1 % allowed.

**Cause.** The ladder's unit subcircuit tied each device's body to its own
source. The M-2M division holds only with one gate and one body for every
device, so the split was off and the total current was too high. At mid-scale
the span DAC sent 58.0 nA to nd against 60.4 nA into the complement diode (the
first cut's operating point at tt). Its complement mirror, a single nfet w=2
l=20 with the diode at 0.59 V and the mirror's drain at nd (0.80 V), sank 1.0 %
more than the diode, and 1.9 % in the V0 DAC with its drain at v0ref. The
ladder alone at tt (pg at 1.051 V, drains at 1.06 V) drew 118.9 nA with the
bodies on the sources and 106.5 nA with them on vdd, against the 92 nA
intended. The remaining 16 % comes from the w=1.1 unit itself, which carries
more per um than the w=8 core unit at the same bias (668 nA for w=8). Note
that the ladder runs at the core's VSG, gm/ID 7.2, and not in weak inversion.

**Fix.** Every ladder body is on vdd, the complement diode and its mirror are
strings of four nfets, and the unit widths are calibrated in simulation (see
the trim record). Mid-scale is now 0.006 % (span) and 0.014 % (V0) under the
circuit without DACs at tt.

The pfet ladders were later replaced by binary-weighted NMOS units on a gate
node of their own, because of their load on pg (failure note 19).
