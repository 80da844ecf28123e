V0 buffer under mismatch
========================

The V0 buffer (``design/farl_buffer.sp``) is an NMOS-input two-stage Miller
amplifier wired as a follower, so w_0 sits at v0ref plus the buffer's offset.
In the first circuit that offset had a sigma of 5.6 mV, and V0's 3-sigma range
at tt (870 to 930 mV) left the 0.9 V +-3 % that the headroom budget assumes.
Almost all of it came from the small pfet_01v8_lvt mirror load. The load was
resized, and the project row ``v0_mismatch`` now holds V0's 3-sigma range to
873 to 927 mV at tt, ss_cold and ff_hot.

Sizes
-----

The load now runs long and strongly inverted, because its threshold mismatch
reaches the input scaled by gm3 / gm1. The second stage used to be 16 copies of
the load unit, which kept the two stage-one nodes at one voltage but tied the
load to a small device. It is now 3 units of w=2 l=1 at 2.7 uA/um. At that
density an l=1 unit has the load's VSG within 10 mV at tt, ss -20 C and ff
85 C, so the systematic offset stays near zero. The second stage's gm dropped
from about 180 to 105 uS, and a larger nulling resistor wins the phase margin
back.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - was
     - operating point (tt)
   * - M1, M2 (pair)
     - nfet_01v8 w=20 l=4
     - same
     - 1 uA, gm/ID 22
   * - M3, M4 (mirror load)
     - pfet_01v8_lvt w=4 l=8
     - w=2 l=1
     - 0.25 uA/um, gm/ID 6.8, VSG 0.77 V
   * - M6A to M6C (second stage)
     - 3 x pfet_01v8_lvt w=2 l=1
     - 16 x w=2 l=1
     - 16 uA, gm/ID 6.6, VSG 0.77 V
   * - M7A to M7P (output sink)
     - 16 x nfet_01v8 w=4 l=4
     - same
     - 16 uA
   * - tail, bias
     - 2 + 2 x nfet_01v8 w=4 l=4, 3 core units from pg
     - same
     - 2 uA each
   * - Rz
     - 32 res_high_po units (39.6 kOhm)
     - 8 units
     - zero near 3 MHz, left half plane
   * - Cc
     - MIM 28 x 28 um (1.58 pF)
     - same
     -

Supply current is unchanged (64.0 uA at tt, 72.5 uA at ff_hot).

Results
-------

Every figure below is from the schematic at commit cd4b62a with uncommitted
changes (this buffer, and the mirrors, ladder, dc testbench and measurement as
they stood in the working tree). The dc testbench prints v0ref and w_0 for
every sample, so the buffer's offset (w_0 less v0ref) and v0ref's own spread
were split out of the same 30 samples.

.. list-table:: V0 with 30 fixed-seed mismatch samples
   :header-rows: 1

   * - corner
     - V0 sigma (mV)
     - 3-sigma range (mV)
     - samples (mV)
     - buffer offset (mV)
     - v0ref sigma (mV)
   * - tt
     - 6.46
     - 881.7 to 920.5
     - 888.6 to 913.8
     - 0.08 +- 0.85
     - 6.10
   * - ss_cold
     - 6.89
     - 880.7 to 922.0
     - 887.2 to 913.2
     - 0.00 +- 0.89
     - 6.53
   * - ff_hot
     - 6.38
     - 879.3 to 917.6
     - 887.2 to 912.5
     - 0.16 +- 0.81
     - 6.04

The command was ``signoff sim signoff/farl.toml dc --corner C --samples 30 -j 2
--out build/work/buffer/final2_dc_C`` for each corner C. With the old buffer the
same run at tt gave V0 a sigma of 9.90 mV and the buffer an offset of
-1.45 +- 5.62 mV.

.. list-table:: Other rows at the three corners, no mismatch
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - stab_buf (deg)
     - 77.7
     - 87.3
     - 68.4
   * - stab_buf with the old buffer (deg)
     - 75.6
     - 79.3
     - 72.3
   * - buffer loop crossover (kHz)
     - 1712
     - 1733
     - 1720
   * - function (worst tap, %)
     - 0.80
     - 0.83
     - 0.50
   * - startup, 10 us ramp, -20 and 85 C (us)
     - 9.0, 13.1
     - 8.8, 13.7
     - 9.3, 12.5
   * - startup, 100 us ramp (us)
     - 0, 0
     - 0, 0
     - 0, 0

These came from ``signoff sim signoff/farl.toml stab_buf function startup
--corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/work/buffer/final2_checks``.
The old buffer's margins are from the same stab_buf testbench with the buffer
netlist of commit cd4b62a. A start-up time of 0 means the span was already
within 1 % of final when the supply reached 1.62 V. ``signoff sim signoff/farl.toml noise psrr dc --corner tt,ss_cold,ff_hot
--samples 0 -j 2`` gave snr 67.4 dB, psrr_dc 63.3 dB and the stretch psrr_100k
28.9 dB, all at ss_cold. The same run's operating points put the systematic
offset (w_0 less v0ref) at +41 uV (tt), -27 uV (ss_cold) and +117 uV (ff_hot).
On the tree at the start of this work, psrr_100k at ss_cold was 28.30 dB with
the old buffer and 28.35 dB with the new one.

What is not met
---------------

The aim was a V0 sigma of at most 3 mV. That can't come from the buffer. Its
offset is now 0.8 to 0.9 mV sigma, and v0ref alone has 6.0 to 6.5 mV, because
v0ref is the core current times Rv0 and carries the core's spread (its
correlation with the span over the samples is 0.8 to 0.9). A smaller V0 spread
needs a v0ref that does not follow the core current's mismatch. That is a
change to the core and mirrors, outside the buffer. The row ``v0_mismatch``
holds with at least 5 mV of room at either end.

Two other shapes were tried on the way, with the same testbenches. An l=20 load cut the
offset to 0.7 mV but its gate capacitance put a mirror pole near 500 kHz and the
margin fell to 45 degrees at tt. Doubling Cc instead of raising Rz kept 68
degrees but halved the crossover and took psrr_100k at ss_cold from 28.3 to
27.1 dB.
