Layout of farl_core
===================

``layout/farl_core.py`` draws the whole core in one gdstk cell. The transistors
sit in rows, each row between a channel of met2 tracks below (sources and
taps) and one above (drains and gates), and every net has a met3 bus at the
right of the block. Below the rows are the passives: the pnp array with the
core resistors above it on the left, and the V0 filter MIM with the ladder
above it on the right, with one channel of tracks between the two tiers.

Buses and ports
---------------

Only the twelve ports (vdd, vss, pg, pg_amp, va, v0ref and the six taps) run up
to the top edge, and each is labelled there once on met3. Every other bus stops
at its highest track.

The buses, and the tracks in every channel, follow one order set by
``shielded()`` in the script. va and vb come first, each between two vss
tracks, then the other quiet nets (v0ref, the taps and the NMOS side), and the
nets that follow vdd (pg, pg_amp, pcas, x1 and the PMOS mirror nodes) come last
behind a vss shield. The extra vss buses run the whole height, and every vss
track runs on to the last of them with a via at each. The order was chosen
because the alphabetical one left vb beside vdd in two channels and x1 beside
w_p043 and w_n318. The extracted coupling and the rejection at 100 kHz moved as
follows.

.. list-table::
   :header-rows: 1

   * - figure
     - alphabetical
     - shielded
   * - vb to vdd, va to vdd (fF)
     - 79.7, 5.2
     - 6.0, 4.9
   * - x1 to w_p043, x1 to w_n318 (fF)
     - 48.7, 20.2
     - 0.3, 0.2
   * - psrr_100k at tt, ss_cold, ff_hot (dB)
     - 32.7, 29.3, 36.3
     - 39.0, 34.5, 43.8

The shields cost 4.5 um of width and 12 um of height (338.2 x 674.8 um).

Matching
--------

.. list-table::
   :header-rows: 1

   * - group
     - arrangement
   * - M1 and M2 (16 units each)
     - four rows of ABBA, each row the mirror of the one below, dummies at the
       row ends
   * - input pair (10 fingers a side)
     - one row of ABBA, dummies at the ends; loads ABBA in their own row
   * - Psrc and Pdio (nine strings of two)
     - six rows of three strings, SDS and DSD, dummies at the ends
   * - Ndio, Nsnk and Nfeed (three strings of three)
     - three rows, one string of each in every row and in every place of a row
   * - Q1 and eight Q2
     - the kit's 3.4 x 3.4 um cell, 3 x 3 with Q1 at the centre and a ring of 16
       dummies, 6.84 um pitch
   * - ladder (184 units)
     - 8 x 24 places in a ring of dummies (76 dummies in all)
   * - R1a, R1b, R0, Rv0 (92, 92, 10 and 136 units)
     - 13 x 26 places in a ring of dummies (90 dummies): Rv0 on the two outer
       rings, R1a and R1b interleaved ring by ring, R0 on the middle row

A series string can only keep its links identical if each unit's neighbour in
the string is its neighbour in the array, so every string walks round the
array's centre. Segments of odd length cannot be exactly point-symmetric, and
the ladder's order is a table found by a search that weighed the centroids of
the tap sets (each tap against w_0), since those set the tap errors. The script
refuses a table that no longer fits the segments in farl/ladder.py.

The offsets below are computed from the unit places that the script draws
(``ladder_order()``, ``core_res_layout()`` and ``unit_xy()`` at commit 1054250).

.. list-table:: Centroid offsets from the array's centre (um, x and y)
   :header-rows: 1

   * - ladder set
     - units
     - offset
   * - w_p043 to w_0
     - 22
     - 0.34, 3.68
   * - w_p039 to w_0
     - 20
     - 0.09, 3.15
   * - w_p017 to w_0
     - 9
     - -4.09, 1.50
   * - w_0 to w_n097
     - 49
     - -1.79, -1.19
   * - w_0 to w_n318 (span)
     - 162
     - -0.05, -0.50

.. list-table::
   :header-rows: 1

   * - core string
     - offset
   * - R1a
     - -0.06, -0.29
   * - R1b
     - 0.06, 0.29
   * - R0
     - 0, 0
   * - Rv0
     - 0.61, 1.59

Links and end wiring
--------------------

Columns are 1.89 um apart and rows 8.99 um, so two facing heads across the gap
between rows are exactly one column pitch apart. A link along a row and a link
between rows are then the same met2 bar between two identical head stacks (mcon,
met1, a 3 x 3 via1 array), 2.113 ohm from the kit's sheet and contact values as
``make layout`` prints it. A two-dimensional solve of the drawn heads, a scratch
run during drawing that is not kept in the repository, gave 2.0171 and 2.0178
ohm for the two directions. Current stays off li1 except where it lands the head contacts.

The script prints each string's link resistance per unit and its end wiring
when it runs. The end wiring counts the wires that carry the string's current
beyond its own units: R0's end to the Q2 emitters (a met3 column straight from
R0's pin into the pnp array, then one eighth of an emitter branch), R1a's end
to Q1 (a 3 um met4 strap round the resistor array), and the tracks and buses
from Rv0's and the ladder's ends. R0 is the tightest, 9.1 ohm against its
12.3 kOhm, in the report that ``make layout`` prints at commit 1054250.

Extraction is capacitance only. The extracted netlist keeps one device per
unit (916 devices, no m), so every unit draws its own mismatch. The count is
from the extracted netlist of ``signoff sim signoff/farl.toml kick --corner tt``
at commit 2dec6ac (run build/scratch/kick).
