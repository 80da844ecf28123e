Kit pnp cells abutted in the array
==================================

**Seen.** The first 5 x 5 pnp array, drawn alone with a three-line schematic and
checked with ``signoff run`` on a scratch configuration (``--only drc,lvs``),
gave 40 KLayout and 660 Magic errors of diff/tap.3, diffusion spacing under
0.27 um.

**Cause.** The kit's sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 is 6.7 um square with
its collector tap ring 0.13 um inside the edge. Placed at a 6.7 um pitch, two
neighbouring rings sit 0.26 um apart. Covering the whole array with psdm to close
the gaps then turned the base rings' ntap into ptap (diff/tap.11, licon.7).

**Fix.** The pitch is 6.84 um, which leaves the rings 0.4 um apart, and psdm is
drawn only in the 0.14 um gaps between the cells' own psdm, short of the array's
outer edge, where a sliver would break psdm.2.
